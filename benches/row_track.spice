* ----------------------------------------------------------------------------
* row_track.spice   tracking lag of the nearest and farthest cells
* ----------------------------------------------------------------------------
* Each side in turn ramps through 0.6 to 0.65 V while the other rests, so the
* differential lag in each phase is that side's lag alone. Cell 0, next to
* the switches, is written first, then cell 15 at the far end of the lines.

* ----------------------------------------------------------------------------
* Row, cell 0 and then cell 15 selected in a write
* ----------------------------------------------------------------------------
xrow   vdd 0 inp inn outp outn sump sumn blp bln fb sin sout
+      sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel15
+      spuram_row

Vdd    vdd     0  {vdd}
Vfb    fb      0  {vdd}
Vsin   sin     0  {vdd}
Vsout  sout    0  0
Vsel0  sel0    0  PWL(0 {vdd} 600n {vdd} 600.1n 0)
Vsel15 sel15   0  PWL(0 0 600n 0 600.1n {vdd})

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
* Source, 1 V/us per side in turn, both back to 0.45 V between the cells
* ----------------------------------------------------------------------------
Vsrcp  srcp    0  PWL(0 0.45 20n 0.45 270n 0.70 580n 0.70 600n 0.45 640n 0.45 890n 0.70)
Vsrcn  srcn    0  PWL(0 0.45 320n 0.45 570n 0.70 580n 0.70 600n 0.45 940n 0.45 1190n 0.70)
Rsrcp  srcp    inp    1k
Rsrcn  srcn    inn    1k

* The shunt lets the idle cells' floating plates find an operating point.
.options reltol=1e-4 method=gear rshunt=1e12
.tran 0.1n 1200n 0 0.2n

.control
set num_threads=1
save v(inp) v(inn) v(sump) v(sumn)
+    v(xrow.xcell0.topp) v(xrow.xcell0.botp) v(xrow.xcell0.topn) v(xrow.xcell0.botn)
+    v(xrow.xcell15.topp) v(xrow.xcell15.botp) v(xrow.xcell15.topn) v(xrow.xcell15.botn)
run

* ----------------------------------------------------------------------------
* Lag per side at 0.6, 0.625 and 0.65 V
* ----------------------------------------------------------------------------
* The pins are taken against the summing pins, because in a write the OTA
* holds the summing node and the feedback switch's drop is not the cell's.
* Cell 15's measures start 20 ns after its select, once its plates, which
* floated until then, have settled.
let drive  = v(inp) - v(sump) - v(inn) + v(sumn)
let held0  = v(xrow.xcell0.topp) - v(xrow.xcell0.botp) - v(xrow.xcell0.topn) + v(xrow.xcell0.botn)
let held15 = v(xrow.xcell15.topp) - v(xrow.xcell15.botp) - v(xrow.xcell15.topn) + v(xrow.xcell15.botn)

let lag0_p1 = -1
let lag0_p2 = -1
let lag0_p3 = -1
let lag0_n1 = -1
let lag0_n2 = -1
let lag0_n3 = -1
let lag15_p1 = -1
let lag15_p2 = -1
let lag15_p3 = -1
let lag15_n1 = -1
let lag15_n2 = -1
let lag15_n3 = -1
meas tran lag0_p1  trig drive val=0.15  rise=1 targ held0 val=0.15  rise=1
meas tran lag0_p2  trig drive val=0.175 rise=1 targ held0 val=0.175 rise=1
meas tran lag0_p3  trig drive val=0.2   rise=1 targ held0 val=0.2   rise=1
meas tran lag0_n1  trig drive val=0.1   fall=1 targ held0 val=0.1   fall=1
meas tran lag0_n2  trig drive val=0.075 fall=1 targ held0 val=0.075 fall=1
meas tran lag0_n3  trig drive val=0.05  fall=1 targ held0 val=0.05  fall=1
meas tran lag15_p1 trig drive val=0.15  rise=1 td=620n targ held15 val=0.15  rise=1 td=620n
meas tran lag15_p2 trig drive val=0.175 rise=1 td=620n targ held15 val=0.175 rise=1 td=620n
meas tran lag15_p3 trig drive val=0.2   rise=1 td=620n targ held15 val=0.2   rise=1 td=620n
meas tran lag15_n1 trig drive val=0.1   fall=1 td=620n targ held15 val=0.1   fall=1 td=620n
meas tran lag15_n2 trig drive val=0.075 fall=1 td=620n targ held15 val=0.075 fall=1 td=620n
meas tran lag15_n3 trig drive val=0.05  fall=1 td=620n targ held15 val=0.05  fall=1 td=620n

* ----------------------------------------------------------------------------
* Worse side of each cell, and the worse cell
* ----------------------------------------------------------------------------
let lags = vector(12)
let lags[0] = lag0_p1
let lags[1] = lag0_p2
let lags[2] = lag0_p3
let lags[3] = lag0_n1
let lags[4] = lag0_n2
let lags[5] = lag0_n3
let lags[6] = lag15_p1
let lags[7] = lag15_p2
let lags[8] = lag15_p3
let lags[9] = lag15_n1
let lags[10] = lag15_n2
let lags[11] = lag15_n3
if vecmin(lags) le 0
  echo "row_track: a lag measure failed"
  quit 1
end
let tau_cell0_ns  = vecmax(lags[0,5]) * 1e9
let tau_cell15_ns = vecmax(lags[6,11]) * 1e9
let tau_ns        = vecmax(lags) * 1e9
echo "tau_cell0_ns = $&tau_cell0_ns"
echo "tau_cell15_ns = $&tau_cell15_ns"
echo "tau_ns = $&tau_ns"
.endc

.end
