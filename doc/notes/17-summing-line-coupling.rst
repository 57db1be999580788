.. 17-summing-line-coupling.rst   summing lines coupled to swinging nets in the drawn row

Summing lines coupled to swinging nets in the drawn row
=======================================================

Cause: in a read the summing node is a virtual ground, and its charge sets
the output. Any wire capacitance from it to a net whose voltage differs
between fb opening and the end of the read moves the result. The first
drawn row ran each summing line on Metal2 beside the top-plate straps and
the bit line and under every Metal3 plate link, about 43 fF per side to
such nets. The pattern bench gave a gain error of -5.04 % against -0.6 %
on the schematic.

Fix: each summing line runs on Metal4 of minimum width over a vss band on
Metal3, which is tied to the vss rail in every cell. The band is narrow
where the cell's driver columns cross it on Metal2, and open only around
the summing-node vias. A strip of the band also covers the bit line,
because the summing line's fringe reaches it two layers down. The plate
links reach their straps on Metal2 under the band, and the bottom-plate
strap runs below its switch so that no plate wire crosses a summing-node
strip. In the bottom-plate and feedback switches the summing-node strip
keeps its contacts at one end of the finger and its neighbours at the
other, because Metal1 strips side by side coupled about 0.3 fF in each
switch.

The table below gives the wire capacitance from sump to each group of nets
in the extraction (sumn is its mirror image within 0.1 fF).

========================================  ===========  ===========
Nets                                      Before (fF)  After (fF)
========================================  ===========  ===========
Own side's top plates, 16 cells           21.70        1.34
Own side's bottom plates, 16 cells        9.81         1.92
Other side's plates                       1.20         1.05
Bottom-plate and select lines             5.09         1.81
Bit line                                  2.00         0.35
Output                                    1.74         0.13
Other nets                                1.42         0.08
All nets but vss and vdd                  42.96        6.68
vss                                       21.84        61.69
========================================  ===========  ===========

With this row the pattern bench gives -1.19 %, and its worst cell 4.73 mV.
Row tracking is 0.609 ns at ss_cold. About 0.6 % of the gain error is still
over the schematic's. The bit line and the output weigh most per fF, and
the idle cells' plates and lines add up to 5 fF, so the next step is to move
the plate links and the cells' own switch strips further from the summing
lines.

Figures: couplings from signoff extract of the row, before and after,
extracted. Gain errors and worst cell from signoff sim of the pattern bench
at tt, extracted row. Tracking from signoff run of the row's configuration,
extracted.
