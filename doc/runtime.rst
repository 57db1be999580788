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
eight runs at a time, so for a single deck it stands for the run's CPU
time. The store has 690 PSP devices and 2,220 extracted wiring capacitors.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - Time
   * - pattern
     - 1
     - 5 min 12 s
   * - line_fast (transient and .noise)
     - 1
     - 6 min 0 s
   * - line_slow (transient and .noise)
     - 1
     - 9 min 39 s
   * - pedestal
     - 30 mismatch samples
     - 36 min 29 s, 68 to 77 s each
   * - single_high
     - 1
     - 39 s
   * - reread
     - 1
     - 74 s
   * - droop
     - 1
     - 73 s
   * - loop
     - 2 (both modes)
     - 4 min 5 s
   * - startup
     - 2 (both modes)
     - 1 min 42 s
   * - startup_late
     - 2 (both modes)
     - 1 min 59 s
   * - model (block decks and transistor line side by side)
     - 1, tt only
     - 4 min 46 s of wall time (two decks at a time), about 10 min of CPU
   * - sequencer and reset (Icarus)
     - 1 each, no corner
     - 7 s
   * - flow (OpenROAD, two threads)
     - 1, no corner
     - 2 min 50 s of wall time, about 3.6 min of CPU

2 Whole run
===========

``make signoff`` (``signoff run`` on signoff/spuram.toml over the three
corners with its three planted faults, then on signoff/spuram_row.toml
with its own) took 25 min 17 s of wall time and 153 min 15 s of CPU on
8 cores (2026-12-20). The spec checks of the store took 19 min 25 s and
its faults 4 min 35 s, of which the model bench rerun on the patched OTA
is the longest. The whole of .ci/run on a clean clone with an empty HOME,
both configurations and their four faults included, was run four times on
8 cores on 2026-12-20, each with exit 0. The run times are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Tree
     - Wall time
     - CPU time
     - Spec checks of the store
   * - model bench with two chains
     - 29 min 8 s
     - 165 min 27 s
     - 20 min 56 s
   * - the same, logic runner without its wall-clock limit
     - 30 min 11 s
     - 176 min 18 s
     - 22 min 41 s
   * - model bench with three chains (the tree as it stands)
     - 30 min 21 s
     - 171 min 49 s
     - 22 min 2 s
   * - both configurations side by side (not kept)
     - 31 min 11 s
     - 185 min 32 s
     - 24 min 25 s

The whole run therefore sits at the 30 minutes that CI aims at, not
safely inside them: the spec checks alone vary by 1.5 minutes between
identical trees. signoff starts the model bench after the start-up runs,
because its rows follow theirs in the specification, so its transistor
line (about 6 minutes) ends the spec checks alone, and its rerun under
the planted cascode fault (about 6 minutes) is most of the faults. Running
the drawn row's configuration beside the store's did not shorten the run
and was taken out. On 2 cores the CPU time gives about 90 minutes, within
the 120 minutes of CI.

3 Where the time goes
=====================

The 30 pedestal samples, each writing and reading three cells, take more
than a quarter of the run. The clock is gated off during holds and ramps,
so the 20 us hold of droop and the 10 us ramp of startup cost little. Each
line bench adds two .noise runs whose operating points come from a 2 us
transient start.
