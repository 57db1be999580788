* ----------------------------------------------------------------------------
* pattern.spice   sixteen DC levels at 10 MS/s, read back twice
* ----------------------------------------------------------------------------
* The levels come from tests/cases/random_levels.spice, which holds seeded
* random levels with the DC pattern's full-scale extremes (+375 and -375 mV,
* alternating) in cells 4 to 7. The transient run has no device noise, so the bench's error is the
* store's deterministic error alone and the .noise estimate stays with the
* line benches.
.param m           = 1
.param speed_level = {vdd}
.param reads       = 2
.include $ROOT/tests/cases/random_levels.spice

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* A level is applied one tick after the previous cell is released, and the
* last one stays at the pins through both read bursts. Reads of cells 5 to 7
* follow a full-scale read of the other sign.
Vsrcp  srcp  0  PWL(0                    {0.45 + level0/2}
+   {e0 +   7*tick + 2n} {0.45 + level0/2}   {e0 +   7*tick + 3n} {0.45 + level1/2}
+   {e0 +  15*tick + 2n} {0.45 + level1/2}   {e0 +  15*tick + 3n} {0.45 + level2/2}
+   {e0 +  23*tick + 2n} {0.45 + level2/2}   {e0 +  23*tick + 3n} {0.45 + level3/2}
+   {e0 +  31*tick + 2n} {0.45 + level3/2}   {e0 +  31*tick + 3n} {0.45 + level4/2}
+   {e0 +  39*tick + 2n} {0.45 + level4/2}   {e0 +  39*tick + 3n} {0.45 + level5/2}
+   {e0 +  47*tick + 2n} {0.45 + level5/2}   {e0 +  47*tick + 3n} {0.45 + level6/2}
+   {e0 +  55*tick + 2n} {0.45 + level6/2}   {e0 +  55*tick + 3n} {0.45 + level7/2}
+   {e0 +  63*tick + 2n} {0.45 + level7/2}   {e0 +  63*tick + 3n} {0.45 + level8/2}
+   {e0 +  71*tick + 2n} {0.45 + level8/2}   {e0 +  71*tick + 3n} {0.45 + level9/2}
+   {e0 +  79*tick + 2n} {0.45 + level9/2}   {e0 +  79*tick + 3n} {0.45 + level10/2}
+   {e0 +  87*tick + 2n} {0.45 + level10/2}  {e0 +  87*tick + 3n} {0.45 + level11/2}
+   {e0 +  95*tick + 2n} {0.45 + level11/2}  {e0 +  95*tick + 3n} {0.45 + level12/2}
+   {e0 + 103*tick + 2n} {0.45 + level12/2}  {e0 + 103*tick + 3n} {0.45 + level13/2}
+   {e0 + 111*tick + 2n} {0.45 + level13/2}  {e0 + 111*tick + 3n} {0.45 + level14/2}
+   {e0 + 119*tick + 2n} {0.45 + level14/2}  {e0 + 119*tick + 3n} {0.45 + level15/2})
Vsrcn  srcn  0  PWL(0                    {0.45 - level0/2}
+   {e0 +   7*tick + 2n} {0.45 - level0/2}   {e0 +   7*tick + 3n} {0.45 - level1/2}
+   {e0 +  15*tick + 2n} {0.45 - level1/2}   {e0 +  15*tick + 3n} {0.45 - level2/2}
+   {e0 +  23*tick + 2n} {0.45 - level2/2}   {e0 +  23*tick + 3n} {0.45 - level3/2}
+   {e0 +  31*tick + 2n} {0.45 - level3/2}   {e0 +  31*tick + 3n} {0.45 - level4/2}
+   {e0 +  39*tick + 2n} {0.45 - level4/2}   {e0 +  39*tick + 3n} {0.45 - level5/2}
+   {e0 +  47*tick + 2n} {0.45 - level5/2}   {e0 +  47*tick + 3n} {0.45 - level6/2}
+   {e0 +  55*tick + 2n} {0.45 - level6/2}   {e0 +  55*tick + 3n} {0.45 - level7/2}
+   {e0 +  63*tick + 2n} {0.45 - level7/2}   {e0 +  63*tick + 3n} {0.45 - level8/2}
+   {e0 +  71*tick + 2n} {0.45 - level8/2}   {e0 +  71*tick + 3n} {0.45 - level9/2}
+   {e0 +  79*tick + 2n} {0.45 - level9/2}   {e0 +  79*tick + 3n} {0.45 - level10/2}
+   {e0 +  87*tick + 2n} {0.45 - level10/2}  {e0 +  87*tick + 3n} {0.45 - level11/2}
+   {e0 +  95*tick + 2n} {0.45 - level11/2}  {e0 +  95*tick + 3n} {0.45 - level12/2}
+   {e0 + 103*tick + 2n} {0.45 - level12/2}  {e0 + 103*tick + 3n} {0.45 - level13/2}
+   {e0 + 111*tick + 2n} {0.45 - level13/2}  {e0 + 111*tick + 3n} {0.45 - level14/2}
+   {e0 + 119*tick + 2n} {0.45 - level14/2}  {e0 + 119*tick + 3n} {0.45 - level15/2})

.include $ROOT/benches/line.spice
.end
