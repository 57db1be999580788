* ----------------------------------------------------------------------------
* record.spice   transient run writing the read-back waveforms
* ----------------------------------------------------------------------------
* The deck that includes this holds the store and its sequencer and sets
* .tran. The columns are those that benches/measure.py reads.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vinp) v(vinn) v(voutp) v(voutn) v(xdut.xrow.fbn) v(sin) v(valid)
run
let vinp   = v(vinp)
let vinn   = v(vinn)
let voutp  = v(voutp)
let voutn  = v(voutn)
let fbgate = v(xdut.xrow.fbn)
let sin    = v(sin)
let valid  = v(valid)
wrdata line.txt vinp vinn voutp voutn fbgate sin valid
.endc
