* ----------------------------------------------------------------------------
* pedestal_late.spice   cell 0 with sel0 falling 2 ns late, beside cell 1
* ----------------------------------------------------------------------------
* Cells 0 and 1 are written at 0 V differential and read back. Only cell 0's
* select edge is late, and its value sits on the bottom plate once bot0 has
* opened, so the two read-backs must agree.
.include $ROOT/benches/store.spice
.include $ROOT/benches/sequencer.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tick      = 12.5n
.param sel0_late = 2n
.param e0        = 1.5u
.param cut1      = {e0 + 17*tick}
.param r1        = {e0 + 20*tick}
.param cut2      = {r1 + 18*tick}
.param tstop     = {r1 + 19*tick}

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {vdd}
Vsrcp  srcp    0  0.45
Vsrcn  srcn    0  0.45

* ----------------------------------------------------------------------------
* Clock and requests
* ----------------------------------------------------------------------------
Vclken clken   0  PWL(0 0 {e0 - 3n} 0 {e0 - 2.95n} {vdd}
+                     {e0 + 15*tick + 9n} {vdd} {e0 + 15*tick + 9.05n} 0
+                     {r1 - 3n} 0 {r1 - 2.95n} {vdd}
+                     {r1 + 16*tick + 9n} {vdd} {r1 + 16*tick + 9.05n} 0)
Vrst   rst_n   0  PWL(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd}
+                     {cut1} {vdd} {cut1 + 50p} 0 {cut1 + tick} 0 {cut1 + tick + 50p} {vdd}
+                     {cut2} {vdd} {cut2 + 50p} 0)
Vwr    write   0  PWL(0 0 {e0 - 10n} 0 {e0 - 9.95n} {vdd} {e0 + 5n} {vdd} {e0 + 5.05n} 0)
Vrd    read    0  PWL(0 0 {r1 - 10n} 0 {r1 - 9.95n} {vdd} {r1 + 5n} {vdd} {r1 + 5.05n} 0)

.tran 0.1n {tstop} 0 5n uic

.include $ROOT/benches/record.spice
.end
