* ----------------------------------------------------------------------------
* noise.spice   sampled noise of a write and a read, from .noise
* ----------------------------------------------------------------------------
* ngspice's devices are silent in transient, so the noise of a clocked
* store is estimated here with the switches held: cell 0 tracking for the
* write phase, cell 0 joined for the read phase. The including deck sets
* speed_level and m, the ticks of a slot position (1 fast, 4 slow).
.include $ROOT/benches/store.spice

* ----------------------------------------------------------------------------
* Lower end of the integration
* ----------------------------------------------------------------------------
* A write and the read of the same cell act as a correlated double sample of
* span T, which cancels noise below 1/(2 pi T), so the integration starts
* there. A cell is written when fb opens at position 6 of its write slot and
* read when valid falls at the end of position 4 of its read slot. The rest
* of the write burst and the read slots before the cell's hold 122 positions
* whatever the cell. With the idle tick, three positions of lead-in and five
* of the read slot, T is 130 positions and a tick (1.64 us fast, 6.51 us
* slow). ngspice's expressions know no pi.
.param tick = 12.5n
.param span = {(130*m + 1)*tick}
Vcds   fcds    0  {1/(6.283185307*span)}

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
Vdd    vdd     0  {vdd}
Iib    vdd     ibias  10u
Rib    vdd     ibias  10meg
Vcm    vcmsrc  0  0.45
Vspeed speed   0  {speed_level}
Vsrcp  srcp    0  dc 0.45 ac 1
Vsrcn  srcn    0  0.45

* ----------------------------------------------------------------------------
* Switches held, write phase
* ----------------------------------------------------------------------------
Vfb    fb      0  {vdd}
Vsin   sin     0  {vdd}
Vsout  sout    0  0
Vsel0  sel0    0  {vdd}
Vsel1  sel1    0  0
Vsel2  sel2    0  0
Vsel3  sel3    0  0
Vsel4  sel4    0  0
Vsel5  sel5    0  0
Vsel6  sel6    0  0
Vsel7  sel7    0  0
Vsel8  sel8    0  0
Vsel9  sel9    0  0
Vsel10 sel10   0  0
Vsel11 sel11   0  0
Vsel12 sel12   0  0
Vsel13 sel13   0  0
Vsel14 sel14   0  0
Vsel15 sel15   0  0

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Ewrite reads cell 0's two capacitor voltages. Rhold keeps the summing
* nodes defined in the read phase, where the held charge sets them on
* silicon; at 1 Tohm it is absent above DC. The operating points come from
* ngspice's transient start (optran), which settles the store from zero as
* a power-up does, because Newton iteration does not converge on the loop
* closed through the row.
Ewrite wnoise  0  poly(4) xdut.xrow.xcell0.topp 0 xdut.xrow.xcell0.botp 0
+                         xdut.xrow.xcell0.topn 0 xdut.xrow.xcell0.botn 0
+                         0 1 -1 -1 1
Rhold1 voutp   xdut.sump  1t
Rhold2 voutn   xdut.sumn  1t

.control
set num_threads=1
optran 0 0 0 2n 2u 0
let vsup = @vdd[dc]
let fcds = @vcds[dc]

* ----------------------------------------------------------------------------
* Write phase
* ----------------------------------------------------------------------------
noise v(wnoise) vsrcp dec 20 $&fcds 10g
setplot noise2
echo "noise_write_v $&onoise_total" > values.txt

* ----------------------------------------------------------------------------
* Read phase
* ----------------------------------------------------------------------------
alter vfb   dc = 0
alter vsin  dc = 0
alter vsout dc = $&vsup
noise v(voutp, voutn) vsrcp dec 20 $&fcds 10g
setplot noise4
echo "noise_read_v $&onoise_total" >> values.txt
.endc
