* ----------------------------------------------------------------------------
* row_switch.spice   input and output switches break before make
* ----------------------------------------------------------------------------
* A reset during a read closes sin and opens sout on one edge, and the
* reverse order is driven too. sout's pin edge comes 0.1 ns late on the
* first and early on the second, the sequencer's skew bound in the worse
* direction. Each switch counts as on from the moment either gate passes
* 0.3 V from its off rail, which is before it conducts at any signal level,
* and as off only once both gates are back within 0.3 V of it.

* ----------------------------------------------------------------------------
* Row in the reset positions of a read
* ----------------------------------------------------------------------------
xrow   vdd 0 inp inn outp outn sump sumn blp bln fb sin sout
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      spuram_row

Vdd    vdd     0  {vdd}
Vfb    fb      0  {vdd}
Vonp   onp     0  {vdd - 0.3}

* ----------------------------------------------------------------------------
* Source and OTA outputs at opposite ends of the range
* ----------------------------------------------------------------------------
Vsrcp  srcp    0      0.65
Vsrcn  srcn    0      0.25
Rsrcp  srcp    inp    1k
Rsrcn  srcn    inn    1k
Voutp  vop     0      0.25
Voutn  von     0      0.65
Rop    vop     outp   200
Ron    von     outn   200
XCLp   outp    0      cap_cmim w=18.2u l=18.2u
XCLn   outn    0      cap_cmim w=18.2u l=18.2u

* ----------------------------------------------------------------------------
* Switch lines, edges of the sequencer's output bridge
* ----------------------------------------------------------------------------
.param t1 = 10n
.param t2 = 20n
Vsin   sin     0  PWL(0 0 {t1} 0 {t1 + 90p} {vdd} {t2} {vdd} {t2 + 70p} 0)
Vsout  sout    0  PWL(0 {vdd} {t1 + 0.1n} {vdd} {t1 + 0.17n} 0 {t2 - 0.1n} 0 {t2 - 0.01n} {vdd})

.options reltol=1e-4 method=gear rshunt=1e12
.tran 10p 30n

.control
set num_threads=1
run
let on_n  = 0.3
let on_p  = v(onp)[0]

* reset: sout off, then sin on
meas tran out_off_n when v(xrow.soutn) = $&on_n fall=1 from=8n
meas tran out_off_p when v(xrow.soutp) = $&on_p rise=1 from=8n
meas tran in_on_n   when v(xrow.sinn)  = $&on_n rise=1 from=8n
meas tran in_on_p   when v(xrow.sinp)  = $&on_p fall=1 from=8n

* reverse: sin off, then sout on
meas tran in_off_n  when v(xrow.sinn)  = $&on_n fall=1 from=18n
meas tran in_off_p  when v(xrow.sinp)  = $&on_p rise=1 from=18n
meas tran out_on_n  when v(xrow.soutn) = $&on_n rise=1 from=18n
meas tran out_on_p  when v(xrow.soutp) = $&on_p fall=1 from=18n

let gap_reset   = min(in_on_n, in_on_p) - max(out_off_n, out_off_p)
let gap_reverse = min(out_on_n, out_on_p) - max(in_off_n, in_off_p)
let gap_ns      = min(gap_reset, gap_reverse) * 1e9
let reset_ns    = gap_reset * 1e9
let reverse_ns  = gap_reverse * 1e9
echo "gap_reset_ns = $&reset_ns"
echo "gap_reverse_ns = $&reverse_ns"
echo "bbm_gap_ns = $&gap_ns"
.endc
.end
