.. ----------------------------------------------------------------------------
.. runtime.rst   CPU time of the benches and of a sign-off run
.. ----------------------------------------------------------------------------

=====================
spuram bench run time
=====================

1 Benches
=========

The run time of each bench is given in the following table, with the row
extracted. It is the span from a run's start to its last file in the
folders of the ``signoff run signoff/spuram.toml`` of one ``.ci/run`` on a
clean clone of commit 34139bd, on the 8-core development machine on
2026-12-20, with one ngspice thread per run and up to eight runs at a time,
so for a single deck it stands for the run's CPU time on a loaded machine.
The store has about 700 PSP devices and 2,270 extracted wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time at tt
     - Time of all runs
   * - pattern
     - 3
     - 5 min 1 s
     - 15.0 min
   * - levels (two reads of the line)
     - 3
     - 8 min 40 s
     - 25.9 min
   * - line_fast (transient and .noise)
     - 3
     - 5 min 55 s
     - 17.8 min
   * - line_slow (transient and .noise)
     - 3
     - 10 min 10 s
     - 29.3 min
   * - pedestal
     - 30 mismatch samples at tt
     - 73 to 95 s each
     - 38.7 min
   * - single_high
     - 3
     - 59 s
     - 3.2 min
   * - reread
     - 3
     - 1 min 58 s
     - 5.6 min
   * - droop
     - 3
     - 1 min 19 s
     - 3.9 min
   * - loop (write, read and reset decks)
     - 6, both modes
     - 3 min 30 s and 2 min 58 s
     - 20.5 min
   * - startup
     - 6, both modes
     - 48 and 66 s
     - 6.3 min
   * - startup_late
     - 6, both modes
     - 63 and 82 s
     - 6.7 min
   * - model (block decks and transistor line in three chains)
     - 1, tt only
     - 6 min 17 s of wall time
     - more in CPU
   * - sequencer and reset (Icarus)
     - 1 each, no corner
     - 11 s
     - 0.2 min
   * - flow (OpenROAD, two threads)
     - 1, no corner
     - 4 min 12 s of wall time
     - about 5 min of CPU

KLU (``.options klu`` in the transient line decks) gives the same figures
to every printed digit and saves about 4 % of a run, because most of a
time point's cost is the evaluation of the PSP devices: its factor and
solve time fell from 26.4 s to 14.1 s in a 311 s pattern run (signoff sim
of the pattern at tt, both solvers side by side). It does not pay for the
levels bench. In the single-cell decks it saved nothing (single_high and
reread at tt, 38.5 and 67.5 s with either solver), and it is not used
there.

2 Whole run
===========

The whole of ``.ci/run`` on a clean clone with an empty HOME, both
configurations and their four planted faults included, took 33 min 2 s of
wall time and 205 min 42 s of CPU on 8 cores (commit 34139bd, 2026-12-20,
exit 0, SIGNOFF PASS for both configurations). The spec checks of the
store took 25 min 35 s, its faults 5 min 6 s and the drawn row's
configuration about 2 min.

The run is therefore over the 30 minutes that CI aims at on 8 cores and
the 200 CPU minutes that the run must stay within, by about 10 %. The
levels bench (26 min of CPU at three corners), the reset configuration of
the loop bench (about 7 min) and the row's break-before-make bench (about
1 min) came in, and KLU took out about 4 min. On 2 cores the CPU time gives
about 105 minutes, within the 120 minutes of CI.

3 Where the time goes
=====================

The 30 pedestal samples, each writing and reading three cells, and the
three levels runs take a third of the run. The clock is gated off during
holds and ramps, so the 20 us hold of droop and the 10 us ramp of startup
cost little. Each line bench adds two .noise runs whose operating points
come from a 2 us transient start. signoff starts the model bench after
the start-up runs, because its rows follow theirs in the specification,
so its transistor line ends the spec checks, and its rerun under the
planted cascode fault is most of the faults phase.
