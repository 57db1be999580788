* ----------------------------------------------------------------------------
* random_levels.spice   made by tests/cases/random_levels.py
* ----------------------------------------------------------------------------
* Differential levels of the pattern bench in volts. Cells 4 to 7 hold
* +/-0.375 V alternating, positive first, and the others are seed 25
* draws, uniform within +/-0.4 V.
.param level0  = -0.2714
.param level1  = -0.3998
.param level2  = -0.2267
.param level3  = -0.1056
.param level4  = +0.3750
.param level5  = -0.3750
.param level6  = +0.3750
.param level7  = -0.3750
.param level8  = -0.3030
.param level9  = -0.2194
.param level10 = +0.2135
.param level11 = +0.3335
.param level12 = -0.1169
.param level13 = +0.2286
.param level14 = -0.2826
.param level15 = +0.0334
