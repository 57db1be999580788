* ----------------------------------------------------------------------------
* reread.spice   +375 mV written into cell 0 and read three times
* ----------------------------------------------------------------------------
* Each read leaves the summing node's share of the output behind when the
* cell is released. The clock stops for under 0.1 us between reads, so
* droop stays out of the figure.
.param e0          = 1.5u
.param m           = 1
.param cells       = 1
.param reads       = 3
.param t_cm        = {e0 - 10n}
.param rst_release = 5n
.param seq_skew    = 0.1n

Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {vdd}
Vsrcp  srcp    0  0.6375
Vsrcn  srcn    0  0.2625

.include $ROOT/benches/single.spice
.tran 0.1n {tstop} 0 5n uic
.end
