.. 27-read-loop-operating-point.rst   read-loop gain taken away from a read's operating point

Read-loop gain taken away from a read's operating point
=======================================================

Cause: the loop bench's read configuration has no DC path to its summing
nodes but 1 Tohm holds from the outputs. Its operating point comes from
ngspice's transient start, in which those holds act far too slowly, so the
summing nodes kept the charge that the start-up left them: 0.377 V at
ff_hot in slow mode and 0.401 V in fast mode with the extracted row,
against a reset level of 0.451 V. A read starts from the reset, in which
fb holds each summing node at its output's level, and the cell keeps that
level by charge through the read. The figure was also taken at 1 kHz,
where leakage from the summing nodes into the fifteen idle cells still
lowers the feedback factor. At ff_hot in slow mode the loop gain climbs
from 59.4 dB at 1 kHz to 61.8 dB at 3 kHz, with its phase falling from
+40 degrees through zero, before the OTA's dominant pole takes it down.
A read settles in tens of nanoseconds, where that leakage does not act.

Fix: two behavioural current sources in the loop deck pull the summing
nodes' common mode to the outputs' during the first 1.5 us of the
transient start, as the reset does, and a ramp cuts them before the
operating point is taken. They carry no differential current and nothing
in the AC analyses. The read configuration's summing nodes then sit
within 0.8 mV of their outputs at every run, which the bench checks
(5 mV at most). The read-loop gain is taken at its plateau, the largest
gain below the first 0 dB crossing, which lies between the leakage corner
and the dominant pole. Both effects only lower it there, so the figure is
a lower bound of the gain that a read settles with. The gain at 1 kHz is
still printed. The model takes its T the same way.

The read-configuration loop gain at ff_hot is given in the following table
in dB, as slow / fast mode.

==========================================  ===============
Operating point and frequency               ff_hot
==========================================  ===============
Transient start, 1 kHz (before)             57.2 / 57.5
Transient start, plateau                    61.0 / 61.2
Reset level, 1 kHz                          59.4 / 59.8
Reset level, plateau (at 3.0 / 4.2 kHz)     61.8 / 62.6
==========================================  ===============

The bench also runs the reset configuration, fb and sout closed with no
cell joined, so that the unity-gain loop carries the bit line that it
precharges. Its differential phase margin at ff_hot is 59.7 degrees in
slow mode and 67.6 degrees in fast mode, against 62.3 and 70.0 degrees in
the write configuration, and its common-mode margin 59.4 and 65.1 degrees.

Figures: signoff sim signoff/spuram.toml loop --corner ff_hot, with the row
extracted and the other blocks as schematics and the bit line precharged,
before and after the change (2026-12-20). The plateau figures are those
runs' injection data measured again with the bench's plateau measurement.
