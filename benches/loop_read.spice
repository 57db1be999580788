* ----------------------------------------------------------------------------
* loop_read.spice   loops in the read configuration
* ----------------------------------------------------------------------------
Vfb    fb     0      0
Vsin   sin    0      0
Vsout  sout   0      {vdd}
Vsel0  sel0   0      {vdd}
Vcfg   cfg    0      1

.include $ROOT/benches/loop.spice
.end
