.. 29-pattern-and-levels.rst   the DC pattern and the random levels in one deck

The DC pattern and the random levels in one deck
================================================

The pattern bench writes sixteen DC levels as a line at 10 MS/s and reads
the line back in two bursts. The levels are the seeded random levels of
tests/cases/random_levels.spice (seed 25, uniform within +/-400 mV), with
cells 4 to 7 replaced by the DC pattern's full-scale extremes, +375, -375,
+375 and -375 mV. The reads of cells 5 to 7 therefore follow a full-scale
read of the other sign, which is the case that the DC pattern was made
for, and the other twelve cells keep the draws of the former levels bench.

The former pattern bench read its line once and the levels bench twice,
both through the same line deck, so one transient of the longer kind gives
both sets of figures. The deck has the length of the former levels deck,
so three runs of 15 and three of 26 CPU minutes become three of about 26.
The run at tt took 7.6 minutes on one core.

The extremes are kept to four cells because the error fit with the
previous read's value refuses regressors whose squared correlation is
above 0.9. In the DC pattern alone the previous read is within 50 mV of
minus the value, and the correlation of the first read's regressors is
-0.999, so the history term cannot be told from the gain there. With four
extremes among the seeded levels the correlation is -0.20 for the first
read and -0.21 for the second, against +0.16 and +0.14 for the random
levels alone.

Every figure is taken from the differential input at the pins when fb
opened for each cell and the differential output at each falling edge of
valid. The figures and the rows that read them are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken from
     - Row
   * - max_error_mv, error_worst_mv
     - largest error of a cell in the first read (both are the same
       figure)
     - function, function_typical
   * - gain_error_pct, offset_mv, residue_mv
     - straight line through the first read's sixteen errors against the
       written value
     - pattern_gain_error
   * - error_pct
     - RMS of the first read's sixteen errors in % of 800 mV, with no
       noise estimate
     - levels_error
   * - first_gain_pct, first_history_pct, first_offset_mv,
       first_residue_mv
     - fit of the first read's errors against the written value, the
       previous read's value and a constant, cells 1 to 15
     - none
   * - second_gain_pct, second_history_pct, second_offset_mv,
       second_residue_mv
     - the same fit of the second read, all sixteen cells, cell 0 taking
       the first burst's cell 15 as its previous read
     - none
   * - history_pct
     - the history term of larger magnitude of the two fits, with its sign
     - levels_history
   * - change_pct
     - largest change from the first read to the second, in % of the
       written value, over the cells of 100 mV or more
     - levels_read_change

The straight line's gain term is the fit's gain term plus the history
term times the slope of the previous read's value against the value. That
slope was near -1 in the DC pattern alone, where the gain error was the
gain less the history term, and is -0.20 with these levels. With a
history term of about -0.002 % the difference is under 0.001 %.

The figures at tt are given in the following table, against those of
the two former benches on the same tree.

.. list-table::
   :header-rows: 1

   * - Figure
     - One deck
     - Former benches
   * - Worst cell (mV)
     - 0.323
     - 0.32 (pattern)
   * - Gain error (%)
     - -0.096
     - -0.106 (pattern)
   * - First read's RMS error (% FS)
     - 0.035
     - 0.035 (levels)
   * - History term, worse read (%)
     - -0.003
     - -0.002 (levels)
   * - Largest change, first read to second (%)
     - +0.024
     - +0.026 (levels)

The worst cells are cells 4 and 6 at +375 mV, whose errors lie within
1 uV of each other although cell 4 follows a random level and cell 6 a
read at -375 mV. The gain error moves
because the error is not a straight line. A fit of the first read's
errors against the value, its sign and a constant gives -0.056 % and
-0.125 mV, and that error over the former pattern's levels makes a
straight line of -0.103 %, where the former bench gave -0.106 %.

Figures: signoff sim signoff/spuram.toml pattern --corner tt, extracted
row (capacitance only), OTA, CMFB and bias as schematics, 2026-12-20. The
run time is that of the deck's ngspice run from its folder's file times.
The fit with the sign term was made from that run's line.txt.
