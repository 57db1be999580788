.. 15-tracking-lag.rst   tracking lag over the bound at ss_cold

Tracking lag over the bound at ss_cold
======================================

Cause: the 3 um bottom-plate switches of the earlier fix for the read gain
error, together with the kit's cap wcs (220 fF per side at ss_cold), gave a
tracking time constant of 0.78 ns at 0.65 V per side against the lag line's
0.62 ns. That gain error is now known to come from the OTA's read-loop gain,
so the narrow switches bought nothing there.

Fix: bottom-plate switches back to 4.5 um (0.67 ns), then input switches of
38/57 um in place of 22/33 um, because R_in (C_bl + C) was the largest term
and the input switch is a single device that adds little to the bit line.
The select switches stay at 9.5/14.5 um, where 50% more width bought only
0.02 ns against fifteen more junctions on the bit line. Tau is 0.57 ns on
the schematic and 0.61 ns on the extracted row at ss_cold.

Figures: row_track at ss_cold, the 0.78 ns and 0.67 ns from the bench's
deck run with the switch widths edited, schematic; 0.57 ns from signoff sim
--schematic; 0.61 ns from signoff sim on the extracted row.
