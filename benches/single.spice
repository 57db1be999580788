* ----------------------------------------------------------------------------
* single.spice   a few cells written at e0 and read back
* ----------------------------------------------------------------------------
* The deck that includes this sets .param e0, m (1 fast, 4 slow), cells, the
* slots of each burst, reads, the number of read bursts, rst_release and
* t_cm, the time at which the output common mode is taken before any access,
* and seq_skew, the sequencer's output skew.
* It provides vdd, ibias, vcmsrc, srcp, srcn and speed, and runs .tran to
* tstop, with uic and e0 of 1.5 us where the supply is up from the start.
* e0 is a whole number of ticks. Every burst is cut after its last cell by
* stopping the clock and pulsing reset, so a read burst never reaches its
* tail, and the read bursts repeat every rperiod with the clock stopped
* between them.
.include $ROOT/benches/store.spice
.include $ROOT/benches/sequencer.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tick    = 12.5n
.param wticks  = {8*m*cells}
.param rticks  = {3*m + 8*m*cells}
.param cut     = {e0 + (wticks + 1)*tick}
.param r0      = {e0 + (wticks + 4)*tick}
.param rperiod = {(rticks + 4)*tick}
.param tstop   = {r0 + (reads - 1)*rperiod + (rticks + 2)*tick}

* ----------------------------------------------------------------------------
* Clock, reset and requests
* ----------------------------------------------------------------------------
* Each pair of sources in series adds the write burst's window to the
* repeating read windows.
Vclkw  clken   clkr   PWL(0 0 {e0 - 3n} 0 {e0 - 2.95n} {vdd}
+                         {e0 + (wticks - 1)*tick + 9n} {vdd} {e0 + (wticks - 1)*tick + 9.05n} 0)
Vclkr  clkr    0      PULSE(0 {vdd} {r0 - 3n} 50p 50p {(rticks - 1)*tick + 11.95n} {rperiod})
Vrstw  rst_n   rstr   PWL(0 {vdd} 1n {vdd} 1.05n 0 {rst_release} 0 {rst_release + 50p} {vdd}
+                         {cut} {vdd} {cut + 50p} 0 {cut + tick} 0 {cut + tick + 50p} {vdd})
Vrstr  rstr    0      PULSE(0 {-vdd} {r0 + (rticks + 1)*tick} 50p 50p {tick - 50p} {rperiod})
Vwr    write   0      PWL(0 0 {e0 - 10n} 0 {e0 - 9.95n} {vdd} {e0 + 5n} {vdd} {e0 + 5.05n} 0)
Vrd    read    0      PULSE(0 {vdd} {r0 - 10n} 50p 50p {15n - 50p} {rperiod})
Vtcm   tcm     0      {t_cm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.xrow.fbn) v(sin) v(valid) v(vcm) v(tcm) i(vdd)
run

* ----------------------------------------------------------------------------
* State before the access
* ----------------------------------------------------------------------------
let t_cm   = v(tcm)[0]
let t_idle = t_cm - 1u
let cm     = (v(voutp) + v(voutn)) / 2 - v(vcm)
meas tran cm_at find cm at=$&t_cm
meas tran idle_a avg i(vdd) from=$&t_idle to=$&t_cm
let cm_error_mv     = abs(cm_at) * 1000
let idle_current_ua = -idle_a * 1e6
echo "cm_error_mv = $&cm_error_mv"
echo "idle_current_ua = $&idle_current_ua"

* ----------------------------------------------------------------------------
* Access
* ----------------------------------------------------------------------------
let vinp   = v(vinp)
let vinn   = v(vinn)
let voutp  = v(voutp)
let voutn  = v(voutn)
let fbgate = v(xdut.xrow.fbn)
let sin    = v(sin)
let valid  = v(valid)
wrdata line.txt vinp vinn voutp voutn fbgate sin valid
.endc
