.. 20-benches-on-the-extracted-row.rst   two benches that failed on the extracted row

Two benches that failed on the extracted row
============================================

Cause: the extraction is flat, so cell 0's plates are xcell0_topp and its
kin, not xcell0.topp. Signoff renames such probes in plain decks, but the
noise decks of the line benches are run by benches/run_decks.py, and their
probes made new floating nodes, so .noise stopped on a singular matrix.
Separately, the loop measurement took a loop gain as positive only within
45 degrees of zero at 1 kHz. With the extracted row the read configuration
at ff_hot in slow mode has a leakage zero below 1 kHz and reads +49
degrees there, so the loop rows gave no value at that corner.

Fix: run_decks.py writes a probe of an inner net by its flat name wherever
the netlist holds that name, with a test for both netlists. A loop gain is
now positive when its real part is, within 90 degrees of zero, which still
refuses an inverted loop, with a test of a loop that has such a zero. The
margins at ff_hot are 62.3 and 57.5 degrees in slow mode.

Figures: signoff run signoff/spuram.toml and signoff sim of loop at the
three corners, extracted row, 2026-12-20.
