.. ----------------------------------------------------------------------------
.. runtime.rst   CPU time of the benches and of a sign-off run
.. ----------------------------------------------------------------------------

=====================
spuram bench run time
=====================

1 Benches at tt
===============

The CPU time of each bench at tt is given in the following table, taken with
``time signoff sim signoff/spuram.toml BENCH --corner tt`` on the 8-core
development machine on 2026-12-19, one ngspice thread per run, before the
last changes to the bias block and the bottom-plate switches, which move
no bench's length. The store has
about 520 PSP devices and costs about 20 ms of CPU per time point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - CPU time
   * - pattern
     - 1
     - 3 min 46 s
   * - line_fast (transient and .noise)
     - 1
     - 4 min 52 s
   * - line_slow (transient and .noise)
     - 1
     - 6 min 32 s
   * - pedestal
     - 30 mismatch samples
     - 13 min 46 s
   * - pedestal_late
     - 1
     - 44 s
   * - droop
     - 1
     - 53 s
   * - loop
     - 2 (both modes)
     - 2 min 4 s
   * - startup
     - 2 (both modes)
     - 1 min 15 s
   * - startup_late
     - 2 (both modes)
     - 1 min 12 s

2 Whole run
===========

``signoff run signoff/spuram.toml`` over the three corners took 9 min 49 s
of wall time and 74 min 22 s of CPU on 8 cores (2026-12-19), and the whole
of .ci/run on a clean clone with an empty HOME took 13 min 5 s. On 2 cores
the simulations need about 38 minutes, within the 200 CPU minutes that
the budget allows and the 120 minutes of CI. No planted fault is run yet, so
the fault reruns are not in these figures.

3 Where the time goes
=====================

The clock is gated off during holds and ramps, so the 20 us hold of droop and
the 10 us ramp of startup cost little. A burst costs about 45 time points per
12.5 ns tick, most of them at the clock and switch edges. Each line bench
adds two .noise runs whose operating points come from a 2 us transient
start, about 40 s of CPU each.
