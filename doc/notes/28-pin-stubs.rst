.. 28-pin-stubs.rst   control pins coupled to one half of the row

Control pins coupled to one half of the row
===========================================

Cause: every read left about 0.14 mV in its cell at tt, so a cell read
three times grew by that much each time, and the DC pattern carried an
offset of 0.32 mV at tt, 0.25 mV at ss_cold and 0.36 mV at ff_hot. On
the schematic row the offset is zero. The fb, sin and sout pins enter the
row from its top edge, and each runs down a Metal3 column across the p
half to its driver near the axis. The extraction gives 0.097 fF from the
fb pin to outp and 0.073 fF to blp, and nothing to outn and bln. The fb
pin rises at position 5 of a read together with the fall of sel, and the
row's delay chains open bot only after that edge, so the edge kicks the
p half's output and bit line by about 0.2 mV while the cell is still
joined, and the cell keeps it.

Fix: each of the three pin columns continues from its driver down to the
bottom edge as a mirrored stub, so that the n half sees the same coupling
and the kick is common mode. The fb pin's coupling is then 0.146 and
0.158 fF to the two outputs and 0.073 fF to each bit line.

A design-aid deck wrote 0 V into cell 0 and read it three times, on the
extracted row with the bit line precharged and before the neutralisation
of note 24. The following table gives its read-backs against the input.

==========================================  ==========  ==============
Extracted row                               First read  Change per read
==========================================  ==========  ==============
As drawn                                    0.332 mV    +0.141 mV
Couplings of the fb pin made symmetric      0.001 mV    +0.001 mV
Stubs drawn                                 0.002 mV    +0.001 mV
==========================================  ==========  ==============

Making every coupling of the row symmetric between its halves gave zero
to the printed digit, and making only those of the outputs or of the bit
lines symmetric took out about two thirds and one third of the change.

With the neutralised row of note 24 the stubs take the pattern's offset to
-0.004, 0.000 and -0.025 mV and the loss per read at +375 mV from -0.020,
-0.050 and -0.072 % to +0.006, -0.025 and -0.033 % at tt, ss_cold and
ff_hot. The neutralising line was then lengthened from 5.4 to 5.8 um,
because the loss per read no longer carries the offset (note 24).

Figures: the design-aid deck is the reread deck of a signoff sim run at
tt with its input at 0 V differential, run again by ngspice with the
extracted netlist as extracted, edited, and extracted again with the
stubs; it is not kept. Couplings from signoff extract of the row. Pattern
and loss per read from signoff sim of each bench at each corner,
extracted row, 2026-12-20.
