* ----------------------------------------------------------------------------
* row_track.spice   tracking lag of cell 0 at the top of the range
* ----------------------------------------------------------------------------
* Each side in turn ramps through 0.6 to 0.65 V while the other rests, so the
* differential lag in each phase is that side's lag alone.

* ----------------------------------------------------------------------------
* Row, selected cell 0 in a write
* ----------------------------------------------------------------------------
xrow   vdd 0 inp inn outp outn sump sumn blp bln fb sin sout
+      sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      spuram_row

Vdd    vdd     0  {vdd}
Vfb    fb      0  {vdd}
Vsin   sin     0  {vdd}
Vsout  sout    0  0
Vsel0  sel0    0  {vdd}

* ----------------------------------------------------------------------------
* OTA outputs held at vcm
* ----------------------------------------------------------------------------
* The closed write loop is about 200 ohm here, and the next stage's
* sampling capacitor stays on the outputs.
Vcm    vcmsrc  0      0.45
Rop    vcmsrc  outp   200
Ron    vcmsrc  outn   200
XCLp   outp    0      cap_cmim w=18.2u l=18.2u
XCLn   outn    0      cap_cmim w=18.2u l=18.2u

* ----------------------------------------------------------------------------
* Source, 1 V/us per side in turn
* ----------------------------------------------------------------------------
Vsrcp  srcp    0  PWL(0 0.45 20n 0.45 270n 0.70)
Vsrcn  srcn    0  PWL(0 0.45 320n 0.45 570n 0.70)
Rsrcp  srcp    inp    1k
Rsrcn  srcn    inn    1k

* The shunt lets the idle cells' floating plates find an operating point.
.options reltol=1e-4 method=gear rshunt=1e12
.tran 0.1n 600n 0 0.2n

.control
set num_threads=1
save v(inp) v(inn) v(sump) v(sumn) v(xrow.xcell0.topp) v(xrow.xcell0.botp) v(xrow.xcell0.topn) v(xrow.xcell0.botn)
run

* ----------------------------------------------------------------------------
* Lag per side at 0.6, 0.625 and 0.65 V
* ----------------------------------------------------------------------------
* The pins are taken against the summing pins, because in a write the OTA
* holds the summing node and the feedback switch's drop is not the cell's.
let drive = v(inp) - v(sump) - v(inn) + v(sumn)
let held  = v(xrow.xcell0.topp) - v(xrow.xcell0.botp) - v(xrow.xcell0.topn) + v(xrow.xcell0.botn)

let lag_p1 = -1
let lag_p2 = -1
let lag_p3 = -1
let lag_n1 = -1
let lag_n2 = -1
let lag_n3 = -1
meas tran lag_p1 trig drive val=0.15  rise=1 targ held val=0.15  rise=1
meas tran lag_p2 trig drive val=0.175 rise=1 targ held val=0.175 rise=1
meas tran lag_p3 trig drive val=0.2   rise=1 targ held val=0.2   rise=1
meas tran lag_n1 trig drive val=0.1   fall=1 targ held val=0.1   fall=1
meas tran lag_n2 trig drive val=0.075 fall=1 targ held val=0.075 fall=1
meas tran lag_n3 trig drive val=0.05  fall=1 targ held val=0.05  fall=1

* ----------------------------------------------------------------------------
* Worse side
* ----------------------------------------------------------------------------
let lags = vector(6)
let lags[0] = lag_p1
let lags[1] = lag_p2
let lags[2] = lag_p3
let lags[3] = lag_n1
let lags[4] = lag_n2
let lags[5] = lag_n3
if vecmin(lags) le 0
  echo "row_track: a lag measure failed"
  quit 1
end
let tau_p_ns = vecmax(lags[0,2]) * 1e9
let tau_n_ns = vecmax(lags[3,5]) * 1e9
let tau_ns   = vecmax(lags) * 1e9
echo "tau_p_ns = $&tau_p_ns"
echo "tau_n_ns = $&tau_n_ns"
echo "tau_ns = $&tau_ns"
.endc

.end
