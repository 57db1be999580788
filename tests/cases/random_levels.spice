* ----------------------------------------------------------------------------
* random_levels.spice   made by tests/cases/random_levels.py
* ----------------------------------------------------------------------------
* Differential levels in volts, seed 25, uniform within +/-0.4 V.
.param level0  = -0.2714
.param level1  = -0.3998
.param level2  = -0.2267
.param level3  = -0.1056
.param level4  = -0.3984
.param level5  = -0.2455
.param level6  = +0.3927
.param level7  = +0.2295
.param level8  = -0.3030
.param level9  = -0.2194
.param level10 = +0.2135
.param level11 = +0.3335
.param level12 = -0.1169
.param level13 = +0.2286
.param level14 = -0.2826
.param level15 = +0.0334
