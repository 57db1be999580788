* ----------------------------------------------------------------------------
* pattern.spice   sixteen DC levels, extremes alternating, at 10 MS/s
* ----------------------------------------------------------------------------
.param m           = 1
.param speed_level = {vdd}
.param reads       = 1

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Half of each differential level, +375 mV to -25 mV. A level is applied one
* tick after the previous cell is released, so every read follows a
* full-scale level of the other sign.
.param h0 = +0.1875  h1 = -0.1875  h2 = +0.1625  h3 = -0.1625
.param h4 = +0.1375  h5 = -0.1375  h6 = +0.1125  h7 = -0.1125
.param h8 = +0.0875  h9 = -0.0875  h10= +0.0625  h11= -0.0625
.param h12= +0.0375  h13= -0.0375  h14= +0.0125  h15= -0.0125

Vsrcp  srcp  0  PWL(0                    {0.45 + h0}
+   {e0 +   7*tick + 2n} {0.45 + h0}  {e0 +   7*tick + 3n} {0.45 + h1}
+   {e0 +  15*tick + 2n} {0.45 + h1}  {e0 +  15*tick + 3n} {0.45 + h2}
+   {e0 +  23*tick + 2n} {0.45 + h2}  {e0 +  23*tick + 3n} {0.45 + h3}
+   {e0 +  31*tick + 2n} {0.45 + h3}  {e0 +  31*tick + 3n} {0.45 + h4}
+   {e0 +  39*tick + 2n} {0.45 + h4}  {e0 +  39*tick + 3n} {0.45 + h5}
+   {e0 +  47*tick + 2n} {0.45 + h5}  {e0 +  47*tick + 3n} {0.45 + h6}
+   {e0 +  55*tick + 2n} {0.45 + h6}  {e0 +  55*tick + 3n} {0.45 + h7}
+   {e0 +  63*tick + 2n} {0.45 + h7}  {e0 +  63*tick + 3n} {0.45 + h8}
+   {e0 +  71*tick + 2n} {0.45 + h8}  {e0 +  71*tick + 3n} {0.45 + h9}
+   {e0 +  79*tick + 2n} {0.45 + h9}  {e0 +  79*tick + 3n} {0.45 + h10}
+   {e0 +  87*tick + 2n} {0.45 + h10}  {e0 +  87*tick + 3n} {0.45 + h11}
+   {e0 +  95*tick + 2n} {0.45 + h11}  {e0 +  95*tick + 3n} {0.45 + h12}
+   {e0 + 103*tick + 2n} {0.45 + h12}  {e0 + 103*tick + 3n} {0.45 + h13}
+   {e0 + 111*tick + 2n} {0.45 + h13}  {e0 + 111*tick + 3n} {0.45 + h14}
+   {e0 + 119*tick + 2n} {0.45 + h14}  {e0 + 119*tick + 3n} {0.45 + h15})
Vsrcn  srcn  0  PWL(0                    {0.45 - h0}
+   {e0 +   7*tick + 2n} {0.45 - h0}  {e0 +   7*tick + 3n} {0.45 - h1}
+   {e0 +  15*tick + 2n} {0.45 - h1}  {e0 +  15*tick + 3n} {0.45 - h2}
+   {e0 +  23*tick + 2n} {0.45 - h2}  {e0 +  23*tick + 3n} {0.45 - h3}
+   {e0 +  31*tick + 2n} {0.45 - h3}  {e0 +  31*tick + 3n} {0.45 - h4}
+   {e0 +  39*tick + 2n} {0.45 - h4}  {e0 +  39*tick + 3n} {0.45 - h5}
+   {e0 +  47*tick + 2n} {0.45 - h5}  {e0 +  47*tick + 3n} {0.45 - h6}
+   {e0 +  55*tick + 2n} {0.45 - h6}  {e0 +  55*tick + 3n} {0.45 - h7}
+   {e0 +  63*tick + 2n} {0.45 - h7}  {e0 +  63*tick + 3n} {0.45 - h8}
+   {e0 +  71*tick + 2n} {0.45 - h8}  {e0 +  71*tick + 3n} {0.45 - h9}
+   {e0 +  79*tick + 2n} {0.45 - h9}  {e0 +  79*tick + 3n} {0.45 - h10}
+   {e0 +  87*tick + 2n} {0.45 - h10}  {e0 +  87*tick + 3n} {0.45 - h11}
+   {e0 +  95*tick + 2n} {0.45 - h11}  {e0 +  95*tick + 3n} {0.45 - h12}
+   {e0 + 103*tick + 2n} {0.45 - h12}  {e0 + 103*tick + 3n} {0.45 - h13}
+   {e0 + 111*tick + 2n} {0.45 - h13}  {e0 + 111*tick + 3n} {0.45 - h14}
+   {e0 + 119*tick + 2n} {0.45 - h14}  {e0 + 119*tick + 3n} {0.45 - h15})

.include $ROOT/benches/line.spice
.end
