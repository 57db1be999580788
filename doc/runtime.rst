.. ----------------------------------------------------------------------------
.. runtime.rst   CPU time of the benches and of a sign-off run
.. ----------------------------------------------------------------------------

=====================
spuram bench run time
=====================

1 Benches
=========

The run time of each bench is given in the following table, with the row
extracted. It is the span from a run's deck or command file to its last
file in the folders of the ``signoff run signoff/spuram.toml`` of one
``.ci/run`` on a clean clone of commit ddc712a, on the 8-core development
machine on 2026-12-20, with one ngspice thread per run and up to eight runs
at a time, so for a single deck it stands for the run's CPU time on a
loaded machine. The store has about 700 PSP devices and 2,270 extracted
wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time at tt
     - Time of all runs
   * - pattern (DC pattern and seeded levels, two reads of the line)
     - 3
     - 7 min 53 s
     - 22.5 min
   * - line_fast (transient and .noise)
     - 3
     - 6 min 5 s
     - 18.0 min
   * - line_slow (transient and .noise)
     - 3
     - 9 min 55 s
     - 31.5 min
   * - pedestal
     - 30 mismatch samples at tt
     - 71 to 113 s each
     - 47.6 min
   * - single_high
     - 3
     - 63 s
     - 3.2 min
   * - reread
     - 3
     - 2 min 4 s
     - 5.8 min
   * - droop
     - 3
     - 1 min 47 s
     - 5.2 min
   * - loop (write, read and reset decks)
     - 6, both modes
     - 3 min 22 s and 3 min 13 s
     - 19.8 min
   * - startup
     - 6, both modes
     - 59 and 46 s
     - 6.2 min
   * - startup_late
     - 6, both modes
     - 93 and 74 s
     - 7.2 min
   * - model (block decks and transistor line in three chains)
     - 1, tt only
     - 5 min 47 s of wall time
     - more in CPU
   * - model_loop (the model's loop deck alone)
     - 1, tt only
     - 63 s
     - 1.0 min
   * - sequencer and reset (Icarus)
     - 1 each, no corner
     - 10 s
     - 0.2 min
   * - flow (OpenROAD, two threads)
     - 1, no corner
     - 3 min 34 s of wall time
     - about 5 min of CPU

The DC pattern and the seeded levels share one deck (doc/notes, pattern
and levels), which took out three runs of about 5 minutes. The planted
cascode fault now reruns the model's loop deck alone (model_loop) in place
of the whole model bench, because its row is the model's loop gain T.

KLU (``.options klu`` in the transient line decks) gives the same figures
to every printed digit and saves about 4 % of a run, because most of a
time point's cost is the evaluation of the PSP devices. It is not used in
the single-cell decks, where it saved nothing.

2 Whole run
===========

The whole of ``.ci/run`` on a clean clone with an empty HOME, both
configurations and their four planted faults included, took 28 min 27 s of
wall time and 192 min 40 s of CPU (user 191 min 24 s, system 1 min 16 s)
on 8 cores (commit ddc712a, 2026-12-20, exit 0, SIGNOFF OPEN for the store
with its one open row on the pending list, SIGNOFF PASS for the row). The
spec checks of the store took 24 min 16 s, its faults 80 s and the drawn
row's configuration about 2.5 min. A later ``.ci/run`` on a clean clone of
commit 2db0e89, which differs from ddc712a in documents, two unit tests
and a tidy-up of the row script whose extraction is unchanged, took 29 min
43 s of wall time and 195 min 17 s of CPU (user 193 min 59 s, system 1 min
17 s) on 8 cores on 2026-12-21, exit 0, with the same verdicts and the
same reread and levels figures.

The run is within the 200 CPU minutes that it must stay within and the 30
minutes that CI aims at on 8 cores. The same CPU time gives about 96
minutes on 2 cores, within the plan's 100 minutes there.

3 Where the time goes
=====================

The 30 pedestal samples, each writing and reading three cells, take a
quarter of the run, and the three line_slow runs a sixth. The clock is
gated off during holds and ramps, so the 20 us hold of droop and the 10 us
ramp of startup cost little. Each line bench adds two .noise runs whose
operating points come from a 2 us transient start. signoff starts the
model bench after the start-up runs, because its rows follow theirs in the
specification, so its transistor line ends the spec checks.
