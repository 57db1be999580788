* ----------------------------------------------------------------------------
* single_high.spice   +375 mV written into cell 0 and read back
* ----------------------------------------------------------------------------
* A select switch that opens before its bottom-plate switch leaves its
* signal-dependent charge in the sample, which only a level away from zero
* shows.
.param e0          = 1.5u
.param seq_skew    = 0
.param m           = 1
.param cells       = 1
.param reads       = 1
.param t_cm        = {e0 - 10n}
.param rst_release = 5n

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
