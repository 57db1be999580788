.. 30-wire-resistance.rst   resistance of the bit and summing lines to the far cell

Resistance of the bit and summing lines to the far cell
=======================================================

1 Design
--------

The bit line and the summing line of each half run the length of the row,
and cell 15 sits about 450 um from the switches. The row is extracted with
capacitance only, so the resistance of these lines is in no bench. It is
kept under a twentieth of the switch resistance in the same path, worked
out per square at the kit's worst sheet resistance, 103 mohm per square
for Metal2 to Metal5 and 20 ohm for each cut of Via1 to Via4 (the
high-resistance variants of Magic's extraction rules). The bounds are
therefore 56 ohm for the bit line, a twentieth of the input and select
switches in series (0.22 and 0.9 kohm at 0.65 V), and 42.5 ohm for the
summing line, a twentieth of the bottom-plate switch (0.85 kohm at vcm),
all at ss_cold.

The bit line is 1.1 um of Metal2 along the cells, grown away from the
axis. At the end of the row it is 1.05 um, grown toward the axis because
the fb gate lines run 0.3 um above it there, and 0.75 um over the input
switches, where the inp line lies below it. Each select strip takes three
Via1. A vss line on Metal4 over the bit line takes the place of the band's
Metal3 strip, which shielded it from the summing line's fringe but loads
it three times as much for its area. The select NMOS gate line is lifted
0.6 um on Metal1, clear of the wider bit line.

The summing line is widened on Metal4 away from the axis, over the band:
1.8 um between the band's narrowings and 0.7 um where the cell's gate
columns cross the band, so that the band still reaches 0.1 um past it
there. Its edge toward the axis stays where it was, so the neutralising
line's gap is unchanged. The bottom-plate switches keep contacts over the
whole of their summing-node strip, which reaches the line through five
Via1 and then two columns of three Via2 and Via3 in a window of the band
above the line. Their bottom-plate strips keep the trimmed contacts at the
foot of the finger, because contacts over the whole finger put the two
strips' Metal1 side by side and coupled the summing node to every idle
cell's bottom plate. The feedback switches keep their trimmed contacts.

A first version carried a Metal5 overlay over the summing line in place
of the wider Metal4, with the plate strips also fully contacted. It met
the bound with 34.6 ohm, but its fringe and the contacts coupled each
summing node to the idle cells' floating plates (13.3 fF to its own
bottom plates against 1.9 fF before), which follow the bit line during a
read, and every read then shrank a value by 0.45 % at tt. It was removed.

The band and the Metal2 hops of the crossing columns are as before. The
wider Metal4 lies inside the band's outline, with the band reaching at
least 0.1 um past it where a column crosses and 0.1 um past it elsewhere,
so the band stays between it and every line below Metal3. For the
bottom-plate gate the nearest approach stays the switch's own gate beside
the summing-node strip. The tap's Metal2 comes within 0.45 um of that
gate's Metal2 line, where it came within 1.0 um before.

2 Bit line
----------

The following table gives the resistance from the middle of the input
switch (x = -35.4 um) to the select switch of cell 15 (x = 424.2 um).

==================================================  ============  ===========
Part                                                Before (ohm)  After (ohm)
==================================================  ============  ===========
Metal2 over the input switches                      3.0           1.2
Metal2 along the end of the row                     9.2           2.6
Metal2 along the cells                              145.6         39.7
Via1 on the select strips, n and p in parallel      10.0          3.3
Via1 on the input switch, ten strips                2.0           2.0
Total                                               169.8         48.8
Share of the input and select switches (1.12 kohm)  1/6.6         1/23
==================================================  ============  ===========

The Metal2 rows are 30, 89 and 1413 squares of 0.3 um before, and 12,
25 and 386 squares of 0.75, 1.05 and 1.1 um after. The select strips had
one Via1 each and have three.

3 Summing line
--------------

The following table gives the resistance from the tap of the feedback
NMOS, which carries most of the current at vcm, on the line (x = -13.1
um) to the bottom-plate strip of cell 15 (x = 417.9 um).

============================================  ============  ===========
Part                                          Before (ohm)  After (ohm)
============================================  ============  ===========
Metal4 at the end of the row                  6.7           1.2
Metal4 along the cells                        215.3         29.2
Metal4 riser to the tap                       0.3           0
Via1 on the bottom-plate strip                20.0          4.0
Via2                                          20.0          3.3
Via3                                          20.0          3.3
Total                                         282.3         41.0
Share of the bottom-plate switch (0.85 kohm)  1/3.0         1/20.7
============================================  ============  ===========

The line was 2155 squares of 0.2 um Metal4. After the change the end of
the row is 11.2 squares and the cells 283.6, of which 84.2 are the 0.7 um
crossings (59 um) and 199.4 the 1.8 um stretches (359 um). The riser is
now part of the tap's Metal4 pad. The taps of the feedback switches keep
one cut of Via1 to Via3 each, 60 ohm, in series with the 1.45 kohm
switch, whose drop a write does not see.

4 Capacitance
-------------

The following table gives the extracted capacitance of the four lines,
summed over the capacitors of each net, before and after.

====  =============  ============  ===============  ==============
Net   To vss before  To vss after  All nets before  All nets after
====  =============  ============  ===============  ==============
sump  62.41 fF       108.36 fF     70.48 fF         125.16 fF
sumn  62.40 fF       108.35 fF     70.53 fF         125.28 fF
blp   30.54 fF       44.81 fF      106.50 fF        132.01 fF
bln   30.52 fF       44.79 fF      106.50 fF        132.02 fF
====  =============  ============  ===============  ==============

The summing node's wire capacitance to vss grows by 46 fF, the wider line
over the band. The following table splits the coupling of sump among the
nets it reaches (sumn is its mirror image within 0.12 fF), with the
neutralising line at 5.8 um before and 8.4 um after.

==================================  ===========  ==========
Nets                                Before (fF)  After (fF)
==================================  ===========  ==========
Own side's top plates, 16 cells     1.34         2.95
Own side's bottom plates, 16 cells  1.93         5.15
Other side's plates                 1.05         2.32
Bottom-plate and select lines       1.84         3.85
Own bit line                        0.40         0.72
Own output                          0.15         0.17
Opposite output                     1.00         1.36
vdd                                 0.22         0.12
==================================  ===========  ==========

The full contacts and the five Via1 of the summing-node strip take most
of the rise to the own bottom plates, and the wider line the rise to the
top plates and gate lines, through the band's windows and beyond its
edges. The neutralising line is 8.4 um long to cancel the larger own-side
coupling (doc/notes, switch edges).

5 Tracking
----------

row_track writes cell 0 and then cell 15. The following table gives its
lag on the extracted row, whose limit is 0.62 ns at every corner.

=======  =============  ==============  ============  =============
Corner   Cell 0 before  Cell 15 before  Cell 0 after  Cell 15 after
=======  =============  ==============  ============  =============
tt       0.3225 ns      0.3225 ns       0.3252 ns     0.3253 ns
ss_cold  0.6092 ns      0.6092 ns       0.6146 ns     0.6146 ns
ff_hot   0.2345 ns      0.2345 ns       0.2364 ns     0.2364 ns
=======  =============  ==============  ============  =============

The after columns are those of the overlay version; the final row gives
0.3253, 0.6144 and 0.2363 ns for both cells (signoff run of the row's
configuration, 2026-12-20). The two cells agree, because the extraction has
no resistance. It does
see the bit line's 26 fF of extra wire, 5.4 ps of lag at ss_cold through
the input switch, and not the resistance taken out of the lines.

A design-aid run of the same deck on the row extracted with resistance,
with the summing pins labelled beside the feedback switches, where the
OTA holds the node, gave the lags in the following table at ss_cold.

======  ==============  ===============
Row     Cell 0          Cell 15
======  ==============  ===============
Before  0.634 ns        0.739 ns
After   0.625 ns        0.643 ns
======  ==============  ===============

The far cell's excess over the near cell falls from 105 ps to 18 ps.
Both cells remain over 0.62 ns once wire resistance is counted, because
the lag on the capacitance-only row left only 11 ps of margin before the
change, and the resistance that the extraction finds near the switches
adds about 10 ps even at cell 0.

Figures: resistances by hand from the drawn geometry and the kit's
extraction rules, the squares of the summing line from its Metal4 shapes
in the GDS, read by a design-aid script that is not kept. Capacitance from signoff extract
of the row before and after. row_track from signoff sim at each corner,
the before column with the two-cell deck on the row as it was drawn. The
runs with resistance used a copy of the row's configuration with
parasitics = "rc" and a copy of the layout script with the moved summing
labels, neither kept.
