.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the spuram plan and their cover
.. ----------------------------------------------------------------------------

==========================
spuram design review table
==========================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it, and
a second reading of the plan added two cases (D1 and D2). Each finding is
listed below with its failing case, severity, fix and the test or run that
covers it. Status gives the state of that cover in the current tree, from
the runs named in section 2 of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover and status
   * - R1
     - The select switch's channel charge stayed on the sample, 14 to 19 mV
       RMS on a line at ss_cold.
     - blocks rows 1, 2
     - Bottom-plate switch in each cell, opened after fb and before sel. The
       sample is held on the bottom plate at vcm.
     - line_fast, line_slow and pattern at every corner; pedestal_late
       (sel0 falling 2 ns late, shift at most 0.2 mV). All met on the
       schematic at tt, ss_cold and ff_hot.
   * - R2
     - A one-tick read reset after a tick of open loop left 3 mV RMS of the
       previous level in the next read.
     - blocks rows 1, 2
     - Cell released and fb closed on one tick, fb's edge skewed last; at
       least two reset ticks and four settling ticks per read.
     - pattern, which reads full-scale levels of alternating sign back to
       back; met at every corner. The sequencer keeps three reset ticks.
   * - R3
     - A minimum-width feedback switch put a 20 MHz pole into the write
       loop, 22 to 32 degrees of margin.
     - blocks row 5
     - Feedback switch of minimum length and the least width that holds
       55 degrees at ss_cold.
     - loop, write configuration, both modes, every corner (at least 66
       degrees); pedestal mismatch run for its charge. Both met.
   * - R4
     - Idle cells loaded the summing node with 270 to 320 fF.
     - costs margin
     - Bottom-plate switches keep idle cells off the summing node.
     - loop, read configuration, reports the loop's crossing and DC gain.
   * - R5
     - The tracking budget left out the bit line.
     - costs margin
     - tau = R_in (C_bl + C) + (R_sel + R_bot) C at most 0.62 ns.
     - line_fast and line_slow at ss_cold.
   * - R6
     - Benches with a running clock through holds and ramps cost 290 to 400
       CPU minutes.
     - blocks CI on 2 cores
     - Clock stopped during holds and ramps; bursts cut after the cells a
       bench needs; CPU time recorded per bench.
     - doc/runtime.rst, from the signoff report.
   * - R7
     - The droop bench held the bit line at the stored value, so select
       leakage never showed.
     - blocks row 4
     - Sample held at vcm behind the bottom-plate switch; the bench holds
       the bit line at the opposite full scale.
     - droop at every corner; 1.1 mV at ff_hot, met.
   * - R8
     - A resistor-defined bias raised the currents threefold at ff_hot and
       cut the gain to about 50 dB.
     - costs margin
     - Bias mirrored from a 10 uA reference at pin ibias.
     - loop prints the DC loop gain at every corner; line_fast at ff_hot.
   * - D1
     - fb, sel_k and sout change on one clock edge and the row orders them
       by 0.6 to 1.0 ns. A decoded or buffered sequencer output can arrive
       1 ns late after place and route and join the cell while fb is still
       closed.
     - blocks rows 1, 2
     - Every switch line leaves a flip-flop with no logic after it. The
       flow must bound the skew between these pins to a fraction of one
       row step at both corners, and the line benches must apply it.
     - Registered outputs in rtl/spuram_sequencer.sv, checked in the
       d_cosim runs. The flow and its skew check are not built yet and are
       listed in signoff/pending.
   * - D2
     - With outputs and summing nodes near vdd, the PMOS pair is off, the
       second stage is off and the OTA stays at the rail.
     - blocks row 5
     - A bleed of Iu/10 into each first-stage output, which wins once the
       CMFB has cut the loads and turns the second stage on.
     - startup_late: supply up first, outputs and summing nodes at vdd,
       ibias late, both modes, every corner; met.
