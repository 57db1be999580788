.. 25-levels-read-twice.rst   random levels miss their error and change rows

Random levels miss their error and change rows
==============================================

Cause: with the bit line precharged before every join, the error of a
read is a gain term and an offset, and the history term is gone. The
levels bench writes sixteen seeded random levels at 10 MS/s and reads the
line twice. The fit of each read's error against its written value and the
previous read's value gives the figures in the following table (tt,
extracted row).

.. list-table::
   :header-rows: 1

   * - Term
     - First read
     - Second read
   * - Gain (%)
     - -0.586
     - -1.067
   * - History, share of the previous read's value (%)
     - -0.0022
     - -0.0025
   * - Offset (mV)
     - 0.325
     - 0.464
   * - Residue (mV RMS)
     - 0.050
     - 0.074

The gain term alone gives the first read an RMS error of 0.213 % FS
(1.70 mV) against the project's own 0.1 %. When a read ends, the bottom
plate keeps the charge that the read's virtual ground left on it, so the
cell holds its read-back and a second read adds most of the first read's
error again. Every cell of 100 mV or more changed by -0.43 to -0.63 % of
its value from the first read to the second, against the project's own
0.1 %. A straight line through that change gives -0.481 % of the value
and 0.137 mV. The largest share is on the smallest cells (-0.63 % at
-106 mV), where the offset counts most.

The other corners behave alike. Their figures are given in the following
table, with the row extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - First read's RMS error (% FS)
     - 0.213
     - 0.222
     - 0.210
   * - First read's gain term (%)
     - -0.586
     - -0.624
     - -0.570
   * - History term, worse read (%)
     - -0.0025
     - -0.0041
     - +0.0007
   * - Largest change, first read to second (%)
     - -0.632
     - -0.505
     - -0.627

The pattern bench cannot separate the two terms, because the previous
read's value is within 50 mV of minus the value there. Its gain error of
-0.591 % is the gain less the history term, which agrees with the levels
bench's -0.586 % and -0.002 %.

Fix: both rows follow the read's gain term and offset, which are charge
coupled into the summing node during the read and kept by the cell. The
neutralising line and the feedback-switch copies of note 24 cancel most of
the gain term, and the control pins' stubs of note 28 take out the offset.
With both, the first read's RMS error is 0.035, 0.010 and 0.017 % FS, the
change from the first read to the second +0.026, +0.048 and +0.050 %, and
the history term -0.002, -0.003 and +0.001 % at tt, ss_cold and ff_hot,
all within the project's own bounds (the .ci/run of section 11 of the
datasheet, extracted row).

Figures before the fix: signoff sim signoff/spuram.toml levels at tt,
ss_cold and ff_hot and signoff sim signoff/spuram.toml pattern at tt, extracted row
(capacitance only), OTA, CMFB and bias as schematics, 2026-12-20. The
change per cell and its straight line were taken from the levels run's
line.txt with benches/measure.py.
