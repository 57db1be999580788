* ----------------------------------------------------------------------------
* line.spice   sixteen cells written from srcp and srcn and read back
* ----------------------------------------------------------------------------
* The deck that includes this sets .param m, the ticks of a slot position
* (1 fast, 4 slow), speed_level and reads, the read bursts after the write,
* and drives srcp and srcn.
* The sequencer's outputs carry the skew bound of its flow (flow bench).
.param seq_skew = 0.1n
.include $ROOT/benches/store.spice
.include $ROOT/benches/sequencer.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The store powers up from zero node voltages (uic) and settles with the
* clock stopped until e0, where the write request is sampled. A read request
* held through a burst is taken at the first idle edge after it, one tick
* past its end, so the read bursts follow each other one tick apart. A read
* burst adds three positions of lead-in and one of tail to its sixteen
* slots.
.param tick      = 12.5n
.param e0        = {1u + m*0.5u}
.param read0     = {e0 + (128*m + 1)*tick}
.param read_last = {read0 + (reads - 1)*(132*m + 1)*tick}
.param line_end  = {read_last + 132*m*tick}
.param clkstop   = {line_end + (m + 2)*tick + 9n}
.param tstop     = {line_end + 2*tick}

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {speed_level}

* ----------------------------------------------------------------------------
* Clock and requests
* ----------------------------------------------------------------------------
Vclken clken   0  PWL(0 0 {e0 - 3n} 0 {e0 - 2.95n} {vdd} {clkstop} {vdd} {clkstop + 50p} 0)
Vrst   rst_n   0  PWL(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd})
Vwr    write   0  PWL(0 0 10n 0 10.05n {vdd} {e0 + 5n} {vdd} {e0 + 5.05n} 0)
Vrd    read    0  PWL(0 0 {e0 + 20n} 0 {e0 + 20.05n} {vdd} {read_last + 5n} {vdd}
+                     {read_last + 5.05n} 0)

.tran 0.1n {tstop} 0 5n uic

* KLU solves this transient faster with the same figures. It breaks .noise,
* so the noise decks keep the default solver.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.xrow.fbn) v(sin) v(valid) v(busy) i(vdd)
run
let vinp   = v(vinp)
let vinn   = v(vinn)
let voutp  = v(voutp)
let voutn  = v(voutn)
let fbgate = v(xdut.xrow.fbn)
let sin    = v(sin)
let valid  = v(valid)
let busy   = v(busy)
let supply = -i(vdd)
wrdata line.txt vinp vinn voutp voutn fbgate sin valid busy supply
.endc
