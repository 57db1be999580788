.. 31-switch-edges.rst   the feedback and bottom-plate edges that steered charge

The feedback and bottom-plate edges that steered charge
=======================================================

Cause: two edges left a share of a switch's channel charge in the cell
that depended on the level, because the charge split between the cell's
side and the summing node's side through the select switch's resistance,
which is about three times higher at 0.65 V than at 0.25 V.

- The write. fbp, which turns off the PMOS feedback switch and turns on
  the NMOS copies, came one inverter (0.5/1 um) after fbn. The NMOS switch
  released its charge before the copies could take it back, and the
  summing node's share of it was steered by the cell's top-plate path.
  With the neutralising line of note 24 cancelling the read, the write
  alone gave a gain error of -0.110, -0.059 and -0.085 % at tt, ss_cold
  and ff_hot, which the line had hidden.
- The end of a read. bot opens while the cell is in the loop, and its
  1/2 um driver took about 0.2 ns to pull the gate below threshold, during
  which the OTA and the select switch carried part of the channel charge
  into the cell. Every read then moved a value toward zero by a nearly
  fixed 75 uV at tt, about 0.07 % of a 100 mV cell, which no line length
  can cancel, because it does not scale with the value.

Fix: fbp's inverter and driver are three times wider (1.5/3 um), so fbp
meets fbn. The bottom-plate driver pulls down through three 1 um fingers,
so bot is off before the OTA can respond, and its charge splits by the
capacitances alone. The driver's PMOS, which closes bot at the start of a
read, is unchanged. The neutralising line was then shortened from 5.8 to
5.3 um, because the write no longer needed the read's over-correction to
hide it, and set to 8.4 um once the summing lines were widened (doc/notes,
wire resistance).

1 Write
-------

A design-aid deck wrote +375 mV and -375 mV into cell 0 and read each
three times, on the extracted row with the 5.8 um line. The read's own
gain is the change from one read to the next, and the write's is the
first read's gain less it. The following table gives the figures at tt
for the drivers tried.

=====================================  ==========  ===========
Feedback drivers (fbn, fxb and fbp)    Write gain  Read gain
=====================================  ==========  ===========
As drawn (1/2, 0.5/1, 0.5/1 um)        -0.110 %    +0.027 %
All three at 0.3 times                 -0.077 %    +0.026 %
All three at 3 times                   -0.071 %    +0.027 %
fbn's driver alone at 3 times          -0.082 %    +0.027 %
fxb and fbp at 3 times                 -0.022 %    +0.027 %
fxb and fbp at 5 times                 +0.047 %    +0.027 %
=====================================  ==========  ===========

With fxb and fbp at three times the write's gain was -0.022, +0.049 and
-0.024 % at tt, ss_cold and ff_hot. A source of 100 ohm in place of the
1 kohm column buffer moved the write by +0.020 % at tt, which showed that
the cell's top-plate path steers the charge.

2 End of a read
---------------

The same deck with the 5.3 um line and the new feedback drivers read
cells at several levels. The following table gives the change from the
first read to the second at tt, in uV, for the bottom-plate driver's
NMOS tried.

============================  ========  ========  ======  ========  ========
bot pull-down                 -375 mV   -100 mV   0 mV    +100 mV   +375 mV
============================  ========  ========  ======  ========  ========
0.3 um                        +263      n/a       +18     -84       -227
0.5 um                        +246      n/a       +19     -77       -209
1 um, as drawn                +94       n/a       +20     -25       -55
2 um                          +74       n/a       +20     -17       -34
3 um, three fingers           +30       +45       +21     -4        +10
5 um                          -15       n/a       n/a     n/a       +56
============================  ========  ========  ======  ========  ========

The part that does not change sign with the value, about +20 uV, is the
same for every driver. It follows the extraction's junctions on the
summing nodes: with the lumped diffusion that Magic gives one copy on each
node (an NMOS copy on sump and a PMOS copy on sumn) replaced by the kit
model's own areas, it became -11 uV and the odd part did not move. A 3 um
pull-down leaves an odd part of -24 uV at 100 mV and -10 uV at 375 mV at
tt, against -45 and -75 uV before.

3 Results
---------

The following table gives the rows that the change bears on, with the
5.3 um line on the row before the wider bit and summing lines, from
signoff sim of the reread and pattern benches at each corner.

============================================  ========  ========  ========  ========
Row                                           tt        ss_cold   ff_hot    Limit
============================================  ========  ========  ========  ========
Change per read, +375 mV cell (%)             -0.009    -0.031    -0.035    +/-0.05
Change per read, -375 mV cell (%)             +0.011    -0.020    -0.020    none
Pattern gain error (%)                        -0.029    +0.018    -0.032    +/-0.15
Largest change, first to second read (%)      -0.041    -0.024    +0.025    +/-0.05
First read of the levels, RMS (% FS)          0.011     0.007     0.012     0.1
============================================  ========  ========  ========  ========

Figures: the write and read tables come from the reread deck of signoff
sim runs at each corner, run again by ngspice with the extracted netlist's
driver widths or the deck's levels edited, on 2026-12-20; these are design
aids and are not kept. Results from signoff sim of reread, a copy of it
at -375 mV, and pattern at tt, ss_cold and ff_hot, extracted row,
2026-12-20. The datasheet gives the figures of the final row.

4 A line read twice
-------------------

The single-cell deck's change per read does not carry over whole to a line
read twice. In the pattern bench of the .ci/run of ddc712a (extracted row,
2026-12-20), the largest change of a level of 100 mV or more from its
first read to its second is -0.051, -0.018 and +0.071 % at tt, ss_cold and
ff_hot, against the 0.05 % that the project holds it to. At ff_hot the fit
of the second read has an offset 72 uV below the first's, whatever the
value, close to the droop of a held cell over the 1.65 us between a line's
two reads (0.69 mV over 20 us in the droop bench). At tt the cells move by
about -110 uV when positive and +60 uV when negative, nearly whatever their
size, so the bottom-plate edge still leaves a part that follows the
value's sign in a line. The neutralising line trades one corner against
the other, so the row stays open in signoff/pending; the droop at ff_hot
and that part of the edge are the causes left to take out.
