.. ----------------------------------------------------------------------------
.. design_review.rst   review findings of the spuram plan and their cover
.. ----------------------------------------------------------------------------

==========================
spuram design review table
==========================

1 Findings
==========

The plan was reviewed before design by reviewers who had no part in it, and
a second reading of the plan added two cases (D1 and D2). The first store
was reviewed once it ran at every locked corner (V1 to V3), and the repairs
were reviewed once more before they were made (W1 to W5). The sequencer's
self-checking bench found two more cases in the logic and the row (S1 and
S2). Each finding is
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
     - line_fast, line_slow and pattern at every corner, and single_high
       (one cell at +375 mV, read-back error at most 1.5 mV, 0.26 to
       0.86 mV), which the planted fault with the cell's chains exchanged
       fails (16.7 to 19.2 mV, signoff run). Met with the extracted row.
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
     - loop, write configuration, both modes, every corner (at least 62
       degrees with the extracted row); pedestal mismatch run for its
       charge. Both met.
   * - R4
     - Idle cells loaded the summing node with 270 to 320 fF.
     - costs margin
     - Bottom-plate switches keep idle cells off the summing node.
     - loop, read configuration, reports the loop's crossing and DC gain.
   * - R5
     - The tracking budget left out the bit line.
     - costs margin
     - tau = R_in (C_bl + C) + (R_sel + R_bot) C at most 0.62 ns.
     - line_fast and line_slow at ss_cold, and row_track on the drawn row
       (0.61 ns at ss_cold, bound 0.62 ns).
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
     - droop at every corner; 0.81 mV at ff_hot with the extracted row,
       met.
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
     - The flow prints the skew at the slow and fast corners, held to
       0.1 ns (a third of the 0.3 ns step) by the row sequencer_skew; 0.086
       ns at the slow corner, met. line_fast, line_slow, pattern and reread
       move fb 0.1 ns against the other lines in the worse direction, and
       their rows are met (signoff run).
   * - D2
     - With outputs and summing nodes near vdd, the PMOS pair is off, the
       second stage is off and the OTA stays at the rail.
     - blocks row 5
     - A bleed of Iu/10 into each first-stage output, which wins once the
       CMFB has cut the loads and turns the second stage on.
     - startup_late: supply up first, outputs and summing nodes at vdd,
       ibias late, both modes, every corner; met.
   * - V1
     - The read loop had 48 to 50 dB of DC gain at tt and ss_cold and 43 dB
       at ff_hot, because the input pair's Cgd, multiplied by the
       first-stage gain, loaded the summing node. The read-back carried a
       gain error of -0.52 % at tt, and each read took 0.37 % of the value
       with it.
     - blocks rows 1, 2
     - PMOS cascodes on the input pair's drains. Read-loop DC gain of at
       least 60 dB at every corner and mode.
     - loop prints the read gain and the summing nodes' common mode, 65.8
       dB or more at tt and ss_cold, 57.2 dB at ff_hot with the extracted
       row (60.1 dB schematic), open; reread, 0.094 % per read at most,
       met; pattern's straight-line fit, -0.85 % against 0.15 %, open,
       from the summing node's coupling in the drawn row (doc/notes).
   * - V2
     - pedestal_late wrote 0 V into a symmetric circuit, so its figure was
       zero whatever the order of bot and sel, and a late sel pin released
       the whole cell later in the right order.
     - blocks R1's proof
     - A single-cell bench at +375 mV with a row of the project's own on its
       read-back error.
     - single_high at every corner, and the planted circuit fault that
       makes the cell's select chain shorter than its bottom-plate chain.
   * - V3
     - The pedestal was taken only at 0 V, where it is zero by symmetry.
     - costs row 3
     - Cells at -375, 0 and +375 mV in one run; the 0 V cell keeps the
       specification's row and the other two have rows of the project's
       own with the same limit and statistic.
     - pedestal over 30 fixed-seed samples at tt; every level within
       4.1 mV, met.
   * - W1
     - Without a cascode the read loop gain tends to A2 C / Cgd as the
       first-stage gain grows, about 51 dB at tt.
     - blocks V1
     - PMOS cascodes on the input pair's drains, gate near 0.15 to 0.2 V.
     - loop at every corner and mode.
   * - W2
     - A per-sample worst of three levels takes either sign, so its sigma
       fails the 6 mV limit though the true worst is about 2.6 mV.
     - blocks row 3
     - One fixed cell per figure, each with its own row.
     - pedestal, pedestal_high and pedestal_low.
   * - W3
     - At ss_cold the capacitor is 220 fF and the 3 um bottom-plate
       switches are about 1.25 kohm, so tau is about 0.70 ns against
       0.62 ns, and a step at vcm measures the switches where they conduct
       best.
     - costs margin
     - Bottom-plate switches back to their tracking width; tau measured at
       0.6 to 0.65 V per side.
     - row_track on the drawn row, at every corner, at most 0.62 ns; 0.61
       ns at ss_cold, met.
   * - W4
     - A late sel pin delays bot and sel together, a schematic-only patch
       breaks LVS once the row is drawn, and a probed inner net is lost
       under a layout fault unless it is labelled.
     - blocks a planted fault
     - The fault is caught on single_high's absolute figure, patches the
       schematic and the layout script together, and every probed inner
       net is labelled in the row's top cell.
     - the planted circuit fault in signoff/spuram.toml, caught by
       single_high; fbn and cell 0's plates are labelled in the row.
   * - W5
     - The agreement row cannot see a parameter fault, because the model
       follows the faulted circuit, and sel released in the tick in which
       fb closes is the design itself.
     - blocks two planted faults
     - A circuit slip that lowers an extracted model parameter, with its own
       row, and a logic slip that breaks invariant 1 or 4.
     - The input cascodes' gate taken from vcasn in place of vcasp lowers
       the model's T at tt from 65.8 to 44.6 dB, caught by the row
       model_loop_gain (at least 60 dB). A read reset of one tick gives
       3,322 failures in the sequencer's bench (note 22). Both are planted
       faults in signoff/spuram.toml.
   * - S1
     - A slow read held through a fast write joined its first cell after
       six ticks (75 ns) of reset, where slow mode needs two positions
       (100 ns), so the residue of the write's reset reached the first
       read-back.
     - costs rows 1, 2 in mixed use
     - A slow read that follows a fast write has a lead-in of two
       positions.
     - sequencer bench, which runs that case; met (note 22).
   * - S2
     - Reset asserted during a read closes the input switch at once, while
       the output switch opens two driver delays after sout falls, so the
       source and the OTA output are joined through the bit line for well
       under 1 ns.
     - costs nothing in normal use
     - None. Reset aborts the burst and discards the line being read, and
       the overlap is shorter than the OTA's settling.
     - Not simulated on transistors. The sequencer bench leaves the check
       that sin and sout switch apart out of a tick that holds a reset
       (note 22).
