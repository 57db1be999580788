* ----------------------------------------------------------------------------
* loop_write.spice   loops in the write configuration
* ----------------------------------------------------------------------------
Vfb    fb     0      {vdd}
Vsin   sin    0      {vdd}
Vsout  sout   0      0
Vsel0  sel0   0      {vdd}
Vcfg   cfg    0      0

.include $ROOT/benches/loop.spice
.end
