* ----------------------------------------------------------------------------
* droop.spice   two cells held 20 us apart, bit line at opposite full scale
* ----------------------------------------------------------------------------
* Cells 0 and 1 are written at +0.4 V differential. Cell 0 is read at once,
* the input and the bit line then go to -0.4 V for the hold with the clock
* stopped, and cell 1 is read 20 us after cell 0. Bursts are cut by
* stopping the clock and pulsing reset.
.include $ROOT/benches/store.spice
.include $ROOT/benches/sequencer.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tick      = 12.5n
.param seq_skew  = 0
.param e0        = 1.5u
.param cut1      = {e0 + 17*tick}
.param r1        = {e0 + 20*tick}
.param cut2      = {r1 + 12*tick}
.param r2        = {r1 + 20u}
.param cut3      = {r2 + 20*tick}
.param tstop     = {r2 + 21*tick}

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {vdd}
Vsrcp  srcp    0  PWL(0 0.65 {cut2 + tick} 0.65 {cut2 + tick + 1n} 0.25)
Vsrcn  srcn    0  PWL(0 0.25 {cut2 + tick} 0.25 {cut2 + tick + 1n} 0.65)

* ----------------------------------------------------------------------------
* Clock and requests
* ----------------------------------------------------------------------------
Vclken clken   0  PWL(0 0 {e0 - 3n} 0 {e0 - 2.95n} {vdd}
+                     {e0 + 15*tick + 9n} {vdd} {e0 + 15*tick + 9.05n} 0
+                     {r1 - 3n} 0 {r1 - 2.95n} {vdd}
+                     {r1 + 10*tick + 9n} {vdd} {r1 + 10*tick + 9.05n} 0
+                     {r2 - 3n} 0 {r2 - 2.95n} {vdd}
+                     {r2 + 18*tick + 9n} {vdd} {r2 + 18*tick + 9.05n} 0)
Vrst   rst_n   0  PWL(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
+                     {cut1} {vdd} {cut1 + 50p} 0 {cut1 + tick} 0 {cut1 + tick + 50p} {vdd}
+                     {cut2} {vdd} {cut2 + 50p} 0 {cut2 + tick} 0 {cut2 + tick + 50p} {vdd}
+                     {cut3} {vdd} {cut3 + 50p} 0)
Vwr    write   0  PWL(0 0 {e0 - 10n} 0 {e0 - 9.95n} {vdd} {e0 + 5n} {vdd} {e0 + 5.05n} 0)
Vrd    read    0  PWL(0 0 {r1 - 10n} 0 {r1 - 9.95n} {vdd} {r1 + 5n} {vdd} {r1 + 5.05n} 0
+                     {r2 - 10n} 0 {r2 - 9.95n} {vdd} {r2 + 5n} {vdd} {r2 + 5.05n} 0)

.tran 0.1n {tstop} 0 50n uic

.include $ROOT/benches/record.spice
.end
