.. 26-droop-deck-cut-read.rst   a droop deck whose first burst cuts a read of the held cell

A droop deck whose first burst cuts a read of the held cell
===========================================================

Cause: with the precharged read, the model bench at tt read the line at
0.393 % FS against 0.217 % FS on the transistors, so model_agreement was
missed at 0.175 % FS. The droop deck gave 0.972 mV/us, where the tree
before the precharge gave 0.0115 mV/us. The deck stops the clock of its
first read burst after the edge of tick 11. The lead-in takes ticks 0 to
2 and cell 0's slot ticks 3 to 10, so tick 11 joins cell 1, and the reset
two ticks later cuts that read. Cell 1 is the cell that the deck then
holds for 20 us, and after the hold it read back 19.4 mV below cell 0's
first read. The last burst also runs one tick into cell 2. The stops were
moved by three ticks for a lead-in that grew by two, because the tail was
counted, and a cut burst never reaches the tail. single.spice makes the
same count (rticks of 4m + 8m cells rather than 3m + 8m cells), so every
single-cell deck joins the next cell just before its reset. The pedestal
and reread decks never read that cell again.

Fix: the droop deck's clock stops belong after the edges of tick 10 of
the first burst and tick 18 of the last, and single.spice's rticks at
3m + 8m cells. A copy of the droop deck with those stops gave
0.0013 mV/us, with cell 1 read 0.03 mV below cell 0. The model with that
droop rate and the bench's other parameters agreed with the transistors
within 0.0054 % FS (0.2120 against 0.2174 % FS), with an SNDR of 57.5 dB.
A copy of the reread deck with single.spice's count corrected gave a loss
per read of 0.436 %, against 0.429 % as committed, so the cut join does
not explain that figure. The model bench now counts the cells joined in
the droop deck and stops with an error when there are more than its three
reads, because a cut read leaves the held cell disturbed and the droop
figure wrong.

Figures: signoff sim signoff/spuram.toml model --corner tt, with the row
extracted and the other blocks as schematics, before the count was added
to the bench, and ngspice runs of the same droop and reread decks with the
corrected counts on the bench's netlist (design aids, not kept).
