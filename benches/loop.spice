* ----------------------------------------------------------------------------
* loop.spice   differential and common-mode loop gain, write and read
* ----------------------------------------------------------------------------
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
* Store opened at the OTA inputs and at cmc
* ----------------------------------------------------------------------------
* The loops are broken where they enter a gate, so the break loads nothing.
* Ldc holds the summing nodes at DC in the read configuration, where the
* cell's charge sets them on silicon, and is open at the loop's frequencies.
xbias  vdd 0 ibias speed trim0 trim1 trim2 nbias pbias spuram_bias
xota   vdd 0 ainp ainn voutp voutn acmc nbias pbias spuram_ota
xcmfb  vdd 0 voutp voutn vcm fcmc nbias spuram_cmfb
xrow   vdd 0 vinp vinn voutp voutn sump sumn blp bln fb sin sout
+      sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      spuram_row
xwire  0 sump sumn blp bln voutp voutn nbias pbias fcmc spuram_wires

Lbrkp  sump   ainn   1e12
Lbrkn  sumn   ainp   1e12
Lbrkc  fcmc   acmc   1e12
Ldcp   voutp  sump   1e12
Ldcn   voutn  sumn   1e12
Cinjp  ainn   injp   1
Cinjn  ainp   injn   1
Cinjc  acmc   injc   1
Vinjp  injp   0      dc 0 ac 0
Vinjn  injn   0      dc 0 ac 0
Vinjc  injc   0      dc 0 ac 0

* ----------------------------------------------------------------------------
* Switch settings, write
* ----------------------------------------------------------------------------
Vfb    fb     0      {vdd}
Vsin   sin    0      {vdd}
Vsout  sout   0      0
Vsel0  sel0   0      {vdd}

* rshunt gives every node 100 Gohm to ground. The operating point of the
* loop closed through the row does not converge without it, and it is
* negligible at the frequencies analysed here.
.options rshunt=1e11

.control
set wr_singlescale
set wr_vecnames
let vsup = @vdd[dc]

* ----------------------------------------------------------------------------
* Write configuration
* ----------------------------------------------------------------------------
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 40 100 10g
let frequency = real(frequency)
let loop = -(v(sump) - v(sumn)) / (v(ainn) - v(ainp))
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_dm_write.txt gain_db phase_deg

alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 40 100 10g
let loop = -v(fcmc) / v(acmc)
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_cm_write.txt gain_db phase_deg

* ----------------------------------------------------------------------------
* Read configuration
* ----------------------------------------------------------------------------
alter vfb  dc = 0
alter vsin dc = 0
alter vsout dc = $&vsup
alter vinjc ac = 0
alter vinjp ac = 0.5
alter vinjn ac = -0.5
ac dec 40 100 10g
let loop = -(v(sump) - v(sumn)) / (v(ainn) - v(ainp))
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_dm_read.txt gain_db phase_deg

alter vinjp ac = 0
alter vinjn ac = 0
alter vinjc ac = 1
ac dec 40 100 10g
let loop = -v(fcmc) / v(acmc)
let gain_db = db(loop)
let phase_deg = cph(loop) * 180 / pi
wrdata loop_cm_read.txt gain_db phase_deg
.endc
.end
