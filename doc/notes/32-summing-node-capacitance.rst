.. 32-summing-node-capacitance.rst   what each part of the summing node costs

Summing-node capacitance
========================

1 Design
--------

In a read the selected cell's capacitor C lies between an OTA output and
its summing node. C is two cap_cmim units per side, 199.9 fF at tt,
219.6 fF at ss_cold and 180.2 fF at ff_hot. Everything else on the node is
Cs, and with the OTA's own gain A0 the read-loop gain is
T = A0 C / (C + Cs). Cs enters the error budget in four terms:

- the finite-gain share of the change per read, Cs vN / (C V), where vN is
  the summing nodes' difference when bot opens (vN = V / A0 once settled,
  which gives Cs / (A0 C)),
- the read-loop gain, which falls by 8.7 / (C + Cs) dB for each fF,
- the aperture term Cs / (C + Cs), the share of the input's move between
  fb and bot opening that a write keeps,
- the OTA noise gain (C + Cs) / C.

Capacitance from the node to a net that moves during the read is a
coupling, and moves the result by -Cx dVx / C. A read leaves its result
in the cell, so the finite-gain share and the couplings both appear in
the change per read. Figures for the change per read are given as the
reread bench prints them, positive where a read shrinks the value.

2 Parts
-------

The node of a read is the summing line together with the selected cell's
bottom plate, which the bottom-plate switch joins to it. The following
table gives the wire capacitance per side from the C-only extraction of
the row, for the summing line alone and with the selected bottom plate
added, and for the row as drawn before the Metal5 overlay and the wider
bit lines. sumn is within 0.15 fF of sump in every group. The wire
outside the row is the 6 fF estimate in spuram_core.

=========================================  ===========  ===============  =============
Net group (sump)                           Line (fF)    With the         Before the
                                                        selected plate   overlay, line
=========================================  ===========  ===============  =============
vss (Metal3 band, Metal5 overlay)          110.49       113.46           62.43
vdd                                        0.73         0.73             0.22
Idle cells' plates, own side               17.87        17.04            3.18
Idle cells' plates, opposite side          5.49         5.55             0.98
Bottom-plate, select and other controls    5.14         5.46             2.00
Other summing node                         0.28         2.95             0.05
Own bit line                               0.85         0.86             0.40
Own output                                 0.20         0.20             0.15
Selected cell's own top plate              0.31         0.31             0.08
Opposite output (neutralising line)        0.98         0.98             0.91
Selected cell's opposite top plate         0.09         0.09             0.01
Selected bottom plate to its own cell      none         2.21             none
Wire outside the row (estimate)            6.0          6.0              6.0
Total                                      148.4        155.8            76.4
=========================================  ===========  ===============  =============

The other summing node counts twice for a differential signal. The
selected bottom plate's 2.21 fF to its own top plates (1.80 fF to the own
side and 0.42 fF to the opposite side) is charged alike in the write and
the read, and acts as part of C.

The device capacitances come from the operating point of the loop deck's
read configuration in fast mode, as the PSP model's intrinsic capacitances,
overlaps and junctions seen from the node with every other net held. The
input device's Cgd to its cascode node also carries the 0.84 gain from the
summing node to that node at 1 MHz. The following table gives them per
side.

===========================================  ========  ========  ========
Device (sump)                                tt (fF)   ss_cold   ff_hot
===========================================  ========  ========  ========
OTA input device XM2, gate                   125.8     122.8     127.4
OTA input device XM2, Miller share of Cgd    11.9      11.5      12.5
Bottom-plate switch, selected cell           18.6      17.8      19.2
Bottom-plate switches, 15 idle cells         49.5      50.4      48.9
Feedback switch, off                         4.1       4.2       4.0
Feedback-switch copies, on                   22.1      22.7      21.7
Total                                        232.0     229.5     233.7
===========================================  ========  ========  ========

The idle cells' switches hold 31.2 fF of gate overlap to their bottom-plate
lines and 18.3 fF of junction at tt. The copies hold 7.3 fF of gate and
channel and 14.8 fF of junction, 11.6 fF of it in the one finger to which
the extraction gives the whole diffusion of the node (11.1 pm2 and
94.9 um). On sumn that finger is a PMOS copy with 10.3 fF, and the
copies' junctions come to 13.7 fF there.

The parts add up to Cs of 391, 388 and 393 fF at tt, ss_cold and ff_hot.
The same decks give the feedback factor as the ratio of the summing nodes'
difference to the outputs' at 1 MHz, from which Cs is 383, 380 and 385 fF,
so the parts account for the node within 8 fF. The following table sets
the feedback factor against the loop bench, with the write
configuration's gain taken as A0.

==========================================  ========  ========  ========
Figure                                      tt        ss_cold   ff_hot
==========================================  ========  ========  ========
C (fF)                                      199.9     219.6     180.2
Cs from the feedback factor (fF)            383       380       385
C / (C + Cs)                                0.343     0.366     0.319
Write-configuration gain A0 (dB)            76.4      77.4      72.9
A0 C / (C + Cs) (dB)                        67.2      68.8      63.1
Read-loop gain at the plateau (dB)          66.1      67.6      61.7
Feedback factor from the two gains          0.304     0.323     0.274
==========================================  ========  ========  ========

The loop bench takes the read gain at its plateau of 1 to 4 kHz, where
the idle cells' leakage still loads the node (doc/notes, read-loop
operating point). There the probe gives 0.29 at tt and the two gains'
ratio 0.30, and from 30 kHz up the feedback factor is within 2 % of its
value above 100 kHz. The bench's figure therefore stays 1.1 to 1.4 dB
below A0 C / (C + Cs). In slow mode the read gain at ff_hot is 60.3 dB,
0.3 dB above its limit.

3 Cost of each femtofarad
-------------------------

Copies of the reference runs' decks were run with ideal capacitors added
per side in spuram_wires. The loop deck's read configuration (fast mode)
took 20 fF to vss, or at tt 20 fF to the own output. The reread deck took
100 fF to vss, 2 fF to the own output, or at tt 2 fF to the opposite
output. 100 fF is used on the reread deck because 20 fF moves the change
per read by under 0.01 %. The following table gives the cost per fF per
side against the formulas of section 1, with the reference figures
first.

==================================================  =========  =========  =========
Figure                                              tt         ss_cold    ff_hot
==================================================  =========  =========  =========
Change per read at +375 mV, reference (%)           +0.447     +0.370     +0.481
Read-loop gain, fast mode, reference (dB)           66.07      67.61      61.68
**Capacitance to vss**
Read-loop gain, measured (dB/fF)                    -0.0124    -0.0119    -0.0130
Read-loop gain, bench's feedback factor (dB/fF)     -0.0129    -0.0125    -0.0129
Read-loop gain, feedback above 100 kHz (dB/fF)      -0.0149    -0.0145    -0.0154
Change per read, measured (%/fF)                    +0.00036   +0.00043   +0.00047
Change per read from A0 alone, 1 / (A0 C) (%/fF)    +0.00008   +0.00006   +0.00013
Aperture term Cs / (C + Cs)                         0.657      0.634      0.681
Aperture term, per fF                               +0.00059   +0.00061   +0.00056
OTA noise gain (C + Cs) / C                         2.92       2.73       3.13
OTA noise gain, per fF                              +0.0050    +0.0046    +0.0055
**Coupling to the own output**
Change per read, measured (%/fF)                    +0.478     +0.437     +0.527
Change per read, 1 / C (%/fF)                       +0.500     +0.455     +0.555
Read-loop gain, measured (dB/fF)                    +0.026     n/a        n/a
**Coupling to the opposite output**
Change per read, measured (%/fF)                    -0.503     n/a        n/a
==================================================  =========  =========  =========

With 20 fF the loop gain follows the feedback factor within 0.015 dB, and
20 fF to the own output raises it by 0.53 dB against 0.56 dB from the
bench's feedback factor. A coupling costs 1 / C for each fF within 5 %, a
shrink toward the own output and a growth toward the opposite one. The
mean of the two at tt, 0.49 %/fF, is the figure of the neutralisation
(doc/notes, neutralisation).

The change per read grows with capacitance to vss about five times faster
than A0 alone would give. At 10 MS/s the read instant comes 62 ns after fb
opens, about eight closed-loop time constants (7.9 ns at tt), and bot
opens just after the clock edge that ends valid. In a reread run at tt
with the summing nodes saved, their difference at the read instant was
83 uV against the 57 uV of V / A0, so the finite-gain share of a read is
0.042 % there.
More Cs raises both the static term and the settling tail, because the
loop slows with its feedback factor.

4 Couplings of the drawn row
----------------------------

On the version of the row with the Metal5 overlay a read shrank its value
by 0.37 to 0.48 %, beyond
the limit of 0.05 % at every corner, while the row before the Metal5
overlay and the wider bit lines gave -0.009 % at tt. At tt 0.042 % of it
is the finite-gain share and 0.405 % is coupling. The Metal5 overlay
couples each summing line to the fifteen idle cells' plates (22.6 fF per
side, 0.83 fF to each own bottom plate against 0.12 fF before). Those
plates float, and their 2.6 fF to the own bit line makes them follow it,
so every read moves them. With the summing nodes' couplings to
the idle plates split into loads to vss on both ends, the change per read
at tt fell from 0.447 to 0.133 %. That coupling is therefore 0.31 %, as
if 0.64 fF of the 11.5 fF by which the own plates exceed the opposite ones
moved with the output.
Most of the rest comes from the own bit line and the selected top plate,
which now exceed the neutralising line's 0.98 fF by 0.3 fF per side.

The idle-plate coupling had to be cut at its cause, by keeping summing
metal clear of the cells' plates, because it depends on how far floating plates
follow the bit line and would track poorly in a longer neutralising line.
Without it a read would still shrink by 0.13 % at tt, which is about
1.6 um more neutralising line at 0.165 fF/um and 0.08 % per um.
Capacitance to vss is cheap in the change per read (0.04 % per 100 fF)
but costs 0.013 dB of read-loop gain for each fF, so cutting it mainly
buys loop gain, aperture and noise. Once the read is back to the slight
over-correction of the earlier row, a cut makes the growth larger by
0.0004 % for each fF, which the line's length then trims.

5 Figures
---------

Reference figures: signoff sim signoff/spuram.toml loop and reread at tt,
ss_cold and ff_hot, row extracted (signoff extract signoff/spuram_row.toml
spuram_row, capacitance only), OTA, CMFB and bias as schematics,
2026-12-20. The wire capacitances are the C lines of that extraction
summed by net group, and the row before the overlay is the extraction of
the layout script as it stood before the overlay was drawn.

Design aids, not kept: the device capacitances, the feedback factor and
the 20 fF variants come from the loop_read deck of those loop runs (fast
mode) with operating-point and AC probes added, run again by ngspice. The
100 fF, 2 fF, idle-plate and earlier-row figures come from the reread
deck of those reread runs, run again by ngspice with the capacitor added
or the extracted row edited or swapped. The summing nodes' difference was
saved in the run with 2 fF to the opposite outputs, which does not change
vN / V.

6 The final row
---------------

The overlay was removed, and the summing line widened on Metal4 over the
band instead, with the bottom-plate switches' plate strips trimmed again
(doc/notes, wire resistance). The following table gives the couplings of
sump on the final row's extraction, beside those of the overlay version.

==========================================  ===============  =========
Net group (sump)                            Overlay version  Final row
==========================================  ===============  =========
vss                                         110.49           108.36
Idle and selected cells' plates, own side   18.18            8.10
Cells' plates, opposite side                5.85             2.32
Bottom-plate, select and other controls     5.14             3.85
Own bit line                                0.85             0.72
Own output                                  0.20             0.17
Opposite output (neutralising line)         0.98             1.36
==========================================  ===============  =========

With the neutralising line at 8.4 um (1.36 fF) the change per read at
+375 mV is +0.025, -0.015 and +0.014 % at tt, ss_cold and ff_hot, and
the read-loop gain at ff_hot is 60.4 dB in slow mode and 61.4 dB in fast
mode (signoff sim of reread and loop, extracted row, 2026-12-20). The
46 fF that the wider line adds to vss costs about 0.6 dB of read-loop
gain, so the slow mode at ff_hot keeps 0.4 dB over its 60 dB bound. The
sections above are from the overlay version and were not run again on
the final row.
