* ----------------------------------------------------------------------------
* line_fast.spice   line written and read at 10 MS/s
* ----------------------------------------------------------------------------
.param m           = 1
.param speed_level = {vdd}
.param reads       = 1

* 0.8 V pp differential tone, 113/1024 of 10 MHz
Vsrcp  srcp  0  SIN(0.45  0.2 1.1035meg)
Vsrcn  srcn  0  SIN(0.45 -0.2 1.1035meg)

.include $ROOT/benches/line.spice
.end
