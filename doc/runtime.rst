.. ----------------------------------------------------------------------------
.. runtime.rst   CPU time of the benches and of a sign-off run
.. ----------------------------------------------------------------------------

=====================
spuram bench run time
=====================

1 Benches at tt
===============

The time of each bench's run at tt is given in the following table, with
the row extracted. It is the span from a run's first file to its last in
the folders of ``signoff run signoff/spuram.toml`` on the 8-core
development machine on 2026-12-20, with one ngspice thread per run and
eight runs at a time, so it stands for the run's CPU time. The store has
690 PSP devices and 2,220 extracted wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Time
   * - pattern
     - 1
     - 5 min 48 s
   * - line_fast (transient and .noise)
     - 1
     - 6 min 33 s
   * - line_slow (transient and .noise)
     - 1
     - 9 min 51 s
   * - pedestal
     - 30 mismatch samples
     - 34 min 23 s, 60 to 72 s each
   * - single_high
     - 1
     - 37 s
   * - reread
     - 1
     - 58 s
   * - droop
     - 1
     - 1 min 20 s
   * - loop
     - 2 (both modes)
     - 4 min 43 s
   * - startup
     - 2 (both modes)
     - 1 min 46 s
   * - startup_late
     - 2 (both modes)
     - 1 min 29 s

2 Whole run
===========

``signoff run signoff/spuram.toml`` over the three corners, with its planted
fault (single_high rerun at the three corners on a patched copy), took
17 min 33 s of wall time and 127 min 29 s of CPU on 8 cores (2026-12-20).
The row's own configuration adds DRC, LVS, extraction and three runs of
row_track of about 75 s each. The whole of .ci/run on a clean clone with an
empty HOME, both configurations and their faults included, took 23 min 3 s
of wall time and 154 min 48 s of CPU on 8 cores (2026-12-20). On 2 cores
that is about 80 minutes, within the 200 CPU minutes that the budget allows
and the 120 minutes of CI.

3 Where the time goes
=====================

The 30 pedestal samples, each writing and reading three cells, take more
than a quarter of the run. The clock is gated off during holds and ramps,
so the 20 us hold of droop and the 10 us ramp of startup cost little. Each
line bench adds two .noise runs whose operating points come from a 2 us
transient start.
