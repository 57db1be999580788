* ----------------------------------------------------------------------------
* loop.spice   store opened for its differential and common-mode loops
* ----------------------------------------------------------------------------
* The deck that includes this sets the switch lines fb, sin, sout and sel0,
* and cfg to 0 for the write, 1 for the read and 2 for the reset
* configuration. It runs one AC analysis with both injections, which stay
* apart in the symmetric schematic: the differential one at the OTA inputs
* and the common one at cmc.
.include $ROOT/spice/spuram_core.spice

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Iib    vdd    ibias  10u
Rib    vdd    ibias  10meg
Vcm    vcmsrc 0      0.45
Rcm    vcmsrc vcm    1k
Vspeed speed  0      {speed*vdd}
Vtrim0 trim0  0      0
Vtrim1 trim1  0      0
Vtrim2 trim2  0      {vdd}

* ----------------------------------------------------------------------------
* Input and load
* ----------------------------------------------------------------------------
Vsrcp  srcp   0      0.45
Vsrcn  srcn   0      0.45
Rsrcp  srcp   vinp   1k
Rsrcn  srcn   vinn   1k
XCLp   voutp  0      cap_cmim w=18.2u l=18.2u
XCLn   voutn  0      cap_cmim w=18.2u l=18.2u

* ----------------------------------------------------------------------------
* Store opened at the OTA outputs
* ----------------------------------------------------------------------------
* Both loops pass the OTA outputs: the differential one through the row,
* the common-mode one through the CMFB and, with the summing nodes tied to
* the outputs, through the input pair and its tail. The loop gain comes from
* Middlebrook's double injection there, a voltage in series and a current
* into the load side, each run once with a differential and a common part
* that stay apart in the symmetric schematic.
* Read operating point: a read starts from the reset, in which fb holds each
* summing node at its output's level, and the cell then keeps that level by
* charge. The operating point comes from ngspice's transient start, where the
* 1 Tohm holds act far too slowly and the summing nodes would keep whatever
* charge the start-up left, 40 to 70 mV low. Bcmp and Bcmn therefore pull
* the summing nodes' common mode to the outputs' for the first 1.5 us of that
* start, as a reset does, and are cut by the 1 V/us ramp before the
* operating point is taken. They carry no differential current, and nothing
* in the AC analyses.
xbias  vdd 0 ibias speed trim0 trim1 trim2 nbias pbias spuram_bias
xota   vdd 0 sumn sump ap an cmc nbias pbias spuram_ota
xcmfb  vdd 0 voutp voutn vcm cmc nbias pbias spuram_cmfb
xrow   vdd 0 vinp vinn voutp voutn sump sumn blp bln fb sin sout
+      sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      spuram_row
xwire  0 sump sumn voutp voutn nbias pbias cmc spuram_wires

Vzp    ap     voutp  dc 0 ac 1.5
Vzn    an     voutn  dc 0 ac 0.5
Izp    0      voutp  dc 0 ac 0
Izn    0      voutn  dc 0 ac 0
Rholdp voutp  sump   1t
Rholdn voutn  sumn   1t

Iramp  0      ramp   1u
Cramp  ramp   0      1p
Rramp  ramp   0      1t
Bcmp   0      sump   I = 1e-5 * ((v(voutp) + v(voutn)) - (v(sump) + v(sumn))) / 2 * (v(ramp) < 1.5 ? 1 : 0)
Bcmn   0      sumn   I = 1e-5 * ((v(voutp) + v(voutn)) - (v(sump) + v(sumn))) / 2 * (v(ramp) < 1.5 ? 1 : 0)

.control
set num_threads=1
optran 0 0 0 2n 2u 0
set wr_singlescale
set wr_vecnames
let config = @vcfg[dc]

* ----------------------------------------------------------------------------
* Summing-node common mode
* ----------------------------------------------------------------------------
* The input pair and its cascodes need their headroom at this level, and
* sum_drop shows how far the summing nodes sit below their outputs.
op
let sum_cm = (v(sump) + v(sumn)) / 2
let sum_drop = (v(voutp) + v(voutn) - v(sump) - v(sumn)) / 2
if config > 1.5
  echo "sum_cm_reset_v $&sum_cm" > loop_reset_values.txt
  echo "sum_drop_reset_v $&sum_drop" >> loop_reset_values.txt
else
  if config > 0.5
    echo "sum_cm_read_v $&sum_cm" > loop_read_values.txt
    echo "sum_drop_read_v $&sum_drop" >> loop_read_values.txt
  else
    echo "sum_cm_write_v $&sum_cm" > loop_write_values.txt
    echo "sum_drop_write_v $&sum_drop" >> loop_write_values.txt
  end
end

* ----------------------------------------------------------------------------
* Voltage injection
* ----------------------------------------------------------------------------
ac dec 40 1k 10g
let ratio_dm = -(v(ap) - v(an)) / (v(voutp) - v(voutn))
let ratio_cm = -(v(ap) + v(an)) / (v(voutp) + v(voutn))
let dm_re = real(ratio_dm)
let dm_im = imag(ratio_dm)
let cm_re = real(ratio_cm)
let cm_im = imag(ratio_cm)
if config > 1.5
  wrdata loop_reset_v.txt dm_re dm_im cm_re cm_im
else
  if config > 0.5
    wrdata loop_read_v.txt dm_re dm_im cm_re cm_im
  else
    wrdata loop_write_v.txt dm_re dm_im cm_re cm_im
  end
end

* ----------------------------------------------------------------------------
* Current injection
* ----------------------------------------------------------------------------
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 1.5
alter izn acmag = 0.5
ac dec 40 1k 10g
let through_dm = i(vzp) - i(vzn)
let through_cm = i(vzp) + i(vzn)
let ratio_dm = -through_dm / (through_dm + 1)
let ratio_cm = -through_cm / (through_cm + 2)
let dm_re = real(ratio_dm)
let dm_im = imag(ratio_dm)
let cm_re = real(ratio_cm)
let cm_im = imag(ratio_cm)
if config > 1.5
  wrdata loop_reset_i.txt dm_re dm_im cm_re cm_im
else
  if config > 0.5
    wrdata loop_read_i.txt dm_re dm_im cm_re cm_im
  else
    wrdata loop_write_i.txt dm_re dm_im cm_re cm_im
  end
end
.endc
