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

The summing line keeps its Metal4 line of 0.2 um and gains a Metal5
overlay inside the band's outline, 1.2 um wide where lines cross the band
and 2.1 um elsewhere, tied to the line by a Via4 every micrometre and by a
pad of 30 Via4 beside the feedback switches. Along the neutralising line
the overlay stops at the summing line's lower edge, so that the line's
gap and coupling stay as sized. The bottom-plate switches are the kit's
device with contacts over the whole of every strip. Their summing-node
strip reaches the line through five Via1, then two columns of three Via2
and Via3 in a window of the band above the line, so that the band stays
whole under the line, and four columns of three Via4 to the overlay. The
feedback switches keep their trimmed contacts.

The band and the Metal2 hops of the crossing columns are as before, and
no switching line comes nearer to summing-node metal than it did. For a
crossing column the nearest approach stays the Metal4 line, 1.57 um above
its hop with the band between. The overlay lies inside the band's
outline, so the band is also between it and every line below Metal3, and
it passes at least 1.6 um from the columns' Metal3, where the Metal4 line
passes 1.0 um from it (the kit's cross-section has 0.54 um from Metal3 to
Metal4 and 1.57 um to Metal5). For the bottom-plate gate the nearest
approach stays the switch's own gate beside the summing-node strip. The
tap's Metal2 comes within 0.45 um of that gate's Metal2 line, where it
came within 1.0 um before.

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
Metal4 line, with the Metal5 overlay after    222.0         24.0
Metal4 riser to the tap                       0.3           0
Via1 on the bottom-plate strip                20.0          4.0
Via2                                          20.0          3.3
Via3                                          20.0          3.3
Total                                         282.3         34.6
Share of the bottom-plate switch (0.85 kohm)  1/3.0         1/24.6
============================================  ============  ===========

The line was 2155 squares of 0.2 um Metal4. Its Metal4 and Metal5 make
207 squares in parallel after the change (21.3 ohm), and a two-layer
ladder with the Via4 ties as drawn gives the 24.0 ohm of the table, which
counts the Via4 at both ends. The riser is now part of the tap's Metal4
pad. The taps of the feedback switches keep one cut of Via1 to Via3 each,
60 ohm, in series with the 1.45 kohm switch, whose drop a write does not
see.

4 Capacitance
-------------

The following table gives the extracted capacitance of the four lines,
summed over the capacitors of each net, before and after.

====  =============  ============  ===============  ==============
Net   To vss before  To vss after  All nets before  All nets after
====  =============  ============  ===============  ==============
sump  62.41 fF       110.47 fF     70.48 fF         142.47 fF
sumn  62.40 fF       110.43 fF     70.53 fF         142.60 fF
blp   30.54 fF       44.77 fF      106.50 fF        132.38 fF
bln   30.52 fF       44.75 fF      106.50 fF        132.39 fF
====  =============  ============  ===============  ==============

The summing node's own wire capacitance doubles, mostly the overlay's
fringe to the band. The following table splits the coupling of sump
among the nets it reaches (sumn is its mirror image within 0.15 fF).

==================================  ===========  ==========
Nets                                Before (fF)  After (fF)
==================================  ===========  ==========
Own side's top plates, 16 cells     1.34         4.86
Own side's bottom plates, 16 cells  1.93         13.32
Other side's plates                 1.05         5.85
Bottom-plate and select lines       1.84         4.94
Own bit line                        0.40         0.85
Own output                          0.15         0.20
Opposite output                     1.00         1.06
Other nets but vss and vdd          0.16         0.20
vdd                                 0.22         0.73
==================================  ===========  ==========

The full contacts alone take the own bottom plates to 6.59 fF and the
bottom-plate and select lines to 2.46 fF, because the summing-node strip's
Metal1 now runs beside its neighbours and up to the gate contact. The rest
is fringe of the overlay and the taps, which Magic follows for 8 um, past
the band to the plates and gate lines. The read's gain term gains 0.5 fF
of own bit line and output against 0.06 fF on the neutralising line, so
the neutralising line is to be sized again.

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

The two cells agree, because the extraction has no resistance. It does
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
extraction rules, the squares of the summing line and its ladder from a
design-aid script over the GDS, not kept. Capacitance from signoff extract
of the row before and after. row_track from signoff sim at each corner,
the before column with the two-cell deck on the row as it was drawn. The
runs with resistance used a copy of the row's configuration with
parasitics = "rc" and a copy of the layout script with the moved summing
labels, neither kept.
