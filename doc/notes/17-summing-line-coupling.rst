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
Row tracking is 0.609 ns at ss_cold. With the OTA's input cascodes (note
16) the gain error at tt is -0.85 % and the worst cell 3.44 mV, against
the project's own bound of 0.15 %, which is therefore still open.

Three design-aid runs of the extracted row at tt locate the rest. With the
0.35 fF to the bit line and the 0.13 fF to the output moved to vss, the
gain error is -0.42 %. With every wire capacitance from a summing node to a
net other than vss and vdd moved there, it is -0.31 %, which is the share
of the switches' own parasitics. The bit line starts each read at the
previous read's value, so its share is twice the output's in the
alternating pattern. Both shares are differential and cancel against
capacitance of the same size from each summing node to the opposite bit
line and output. With 0.35 fF from sump to bln and 0.75 fF from sump to
outn, mirrored on sumn, the gain error is -0.11 % and the worst cell
0.62 mV. That neutralizing capacitance is not drawn yet.

Figures: couplings from signoff extract of the row, before and after,
extracted. Gain errors and worst cell from signoff sim of the pattern bench
at tt, extracted row. The runs with capacitance moved or added are the
pattern deck of that signoff sim run again by ngspice with the extracted
netlist edited, design aids that are not kept. Tracking from signoff run of the row's configuration,
extracted.
