* ----------------------------------------------------------------------------
* model_cells.spice   0, +375 and -375 mV written, read twice
* ----------------------------------------------------------------------------
* The pedestal deck's levels and order, with a second read burst. Each
* cell's bit line starts at the same level in both bursts, so the change
* from the first read to the second is the loss per read.
.param e0          = 1.5u
.param m           = 1
.param cells       = 3
.param reads       = 2
.param t_cm        = {e0 - 10n}
.param rst_release = 5n

Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {vdd}

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Each level is applied one tick after the previous cell is released.
Vsrcp  srcp    0  PWL(0 0.45
+                     {e0 +  7*12.5n + 2n} 0.45    {e0 +  7*12.5n + 3n} 0.6375
+                     {e0 + 15*12.5n + 2n} 0.6375  {e0 + 15*12.5n + 3n} 0.2625)
Vsrcn  srcn    0  PWL(0 0.45
+                     {e0 +  7*12.5n + 2n} 0.45    {e0 +  7*12.5n + 3n} 0.2625
+                     {e0 + 15*12.5n + 2n} 0.2625  {e0 + 15*12.5n + 3n} 0.6375)

.include $ROOT/benches/single.spice
.tran 0.1n {tstop} 0 5n uic
.end
