.. 19-cm-offset-mismatch.rst   output common mode over 10 mV under mismatch

Output common mode over 10 mV under mismatch
============================================

Cause: the output common mode is held by the CMFB amplifier, whose error
pair is 16/0.5 um and whose diode loads are 12/1 um. With fixed-seed
mismatch at tt the common-mode error after a ramp from zero supply spread
from 0.23 to 10.3 mV over ten samples in each mode, about 4 mV of sigma,
and one sample exceeded the 10 mV of the start-up row in both modes (10.30
and 10.29 mV). The nominal run gives 0.9 and 1.4 mV, so the spread is the
amplifier's offset and not its gain.

Fix: not made yet. The error pair and its loads at four times their area
would halve the spread, and the common-mode loop's margin at ff_hot, 57.5
degrees in slow mode, must then be checked again. The case is listed in
signoff/pending.

Figures: make mismatch (signoff sim signoff/sweeps/mismatch.toml line_fast
startup at tt, ten samples), extracted row, 2026-12-20, recorded in
doc/mismatch.rst.
