* ----------------------------------------------------------------------------
* loop_reset.spice   loops in the reset configuration, bit line attached
* ----------------------------------------------------------------------------
Vfb    fb     0      {vdd}
Vsin   sin    0      0
Vsout  sout   0      {vdd}
Vsel0  sel0   0      0
Vcfg   cfg    0      2

.include $ROOT/benches/loop.spice
.end
