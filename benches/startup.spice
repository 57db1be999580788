* ----------------------------------------------------------------------------
* startup.spice   supply and ibias ramped from zero, then one access
* ----------------------------------------------------------------------------
* Supply, ibias, vcm and the input rise together over 10 us with reset held.
* The output common mode is taken at 14 us, before any access, and cell 0 is
* written and read from 15 us.
.param e0          = 15u
.param seq_skew    = 0
.param m           = {4 - 3*speed}
.param t_cm        = 14u
.param cells       = 1
.param reads       = 1
.param rst_release = 12u

Vdd    vdd     0  PWL(0 0 10u {vdd})
Iib    vdd     ibias  PWL(0 0 10u 10u)
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  PWL(0 0 10u 0.45)
Vspeed speed   0  PWL(0 0 10u {speed*vdd})
Vsrcp  srcp    0  PWL(0 0 10u 0.45 {e0 - 50n} 0.45 {e0 - 49n} 0.6)
Vsrcn  srcn    0  PWL(0 0 10u 0.45 {e0 - 50n} 0.45 {e0 - 49n} 0.3)

.include $ROOT/benches/single.spice
.tran 0.1n {tstop} 0 20n
.end
