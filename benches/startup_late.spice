* ----------------------------------------------------------------------------
* startup_late.spice   outputs and summing nodes at vdd, ibias late
* ----------------------------------------------------------------------------
* The supply is up from the start with both outputs and both summing nodes
* at vdd, the state in which the input pair is off. ibias arrives from 1 us
* to 2 us, reset is released at 5 us, the output common mode is taken at
* 7 us, and cell 0 is written and read from 8 us.
.param e0          = 8u
.param seq_skew    = 0
.param m           = {4 - 3*speed}
.param t_cm        = 7u
.param cells       = 1
.param reads       = 1
.param rst_release = 5u

Vdd    vdd     0  {vdd}
Iib    vdd     ibias  PWL(0 0 1u 0 2u 10u)
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {speed*vdd}
Vsrcp  srcp    0  PWL(0 0.45 {e0 - 50n} 0.45 {e0 - 49n} 0.6)
Vsrcn  srcn    0  PWL(0 0.45 {e0 - 50n} 0.45 {e0 - 49n} 0.3)

.include $ROOT/benches/single.spice
.ic v(voutp)={vdd} v(voutn)={vdd} v(xdut.sump)={vdd} v(xdut.sumn)={vdd}
.tran 0.1n {tstop} 0 20n uic
.end
