* ----------------------------------------------------------------------------
* pedestal.spice   0 V differential written into cell 0 and read back
* ----------------------------------------------------------------------------
.param e0          = 1.5u
.param m           = 1
.param sel0_late   = 0
.param t_cm        = {e0 - 10n}
.param rst_release = 5n

Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {vdd}
Vsrcp  srcp    0  0.45
Vsrcn  srcn    0  0.45

.include $ROOT/benches/single.spice
.tran 0.1n {tstop} 0 5n uic
.end
