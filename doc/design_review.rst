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
S2). The specified store, with every locked row met on the extracted row,
was reviewed once more (X1 to X12), and so was the plan changed after it
(Y1 to Y5), and the exact reads once they landed (Z1 to Z5, of which Z3
and Z5 belong to later work). A run of four reads of one cell at ss_cold
added Z6. Each finding is listed below with its failing case, severity,
fix and the test or run that covers it. Status gives the state of that
cover in the current tree, from the runs named in section 11 of the
datasheet. A cover marked open belongs to later work on the store.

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
     - loop prints the read gain at a read's operating point and the
       summing nodes' common mode (note 27); reread; the pattern's
       straight-line fit. Read gain at its plateau 61.3 dB or more at every corner and mode, loss per read within 0.070 %, pattern gain error -0.106 % at worst, all met (the .ci/run of section 11 of the datasheet).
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
     - Every read burst now has a lead-in of three positions in its own
       speed, two of them reset with sout closed, which also covers this
       case.
     - sequencer bench, which runs that case; met (notes 22 and 26).
   * - S2
     - Reset asserted during a read closed the input switch at once, while
       the output switch opened two driver delays after sout fell, so the
       source and the OTA output were joined through the bit line for
       about 1 ns.
     - costs nothing in normal use
     - The row's input and output drivers break before make: each opens
       its switch at once and closes it only after a delay longer than the
       other's opening (note 24).
     - row_switch in signoff/spuram_row.toml, both orders with 0.1 ns of
       pin skew against them, gap above zero at every corner: 0.66, 0.78 and 0.64 ns at tt, ss_cold and ff_hot, met (the .ci/run of section 11 of the datasheet). The
       row before the change gave -1.26 ns at tt.
   * - X1
     - Every read carried the previous read's value and a fixed share of
       its own: a fit of the line benches' errors gave a gain term of
       -0.21 to -0.41 % and a term of -0.26 to -0.31 % of the bit line's
       step, with 0.01 to 0.08 mV left over. The bit line floated between
       reads, and about 0.6 fF per side from each of the output and the
       bit line reached the summing node.
     - blocks the error margin and random access
     - The output precharges the bit line through sout in every reset
       position, so a read no longer carries the previous one, and
       cross-coupled parasitics of the same kind cancel the gain term
       that is left (notes 24 and 27).
     - levels (history term within 0.02 %, RMS error within 0.1 % FS),
       pattern (gain error within 0.15 %), line_fast and line_slow, at
       every corner. History term -0.002, -0.003 and +0.001 %, first read of the levels 0.035, 0.010 and 0.017 % FS, pattern gain error -0.106, -0.029 and -0.051 % at tt, ss_cold and ff_hot, all met (the .ci/run of section 11 of the datasheet).
   * - X2
     - The 2.5 MS/s error was mostly X1's history term, because the tone
       at 0.44 of that rate nearly alternates. The sequencer's power came
       from the flow with a toggle rate of 0.1 on every input and the
       clock running, which put the slow mode over its 0.4 mW.
     - costs rows 2 and 7
     - X1's fix for the error. The sequencer's power per mode from the
       activity of real bursts, its flops on a clock gated to one edge in
       four in slow mode.
     - line_slow for the error, 0.053, 0.055 and 0.063 % FS at 2.5 MS/s against 0.058, 0.052 and 0.059 % FS at 10 MS/s, met. The power per mode is open, with
       the low-power work that carries it.
   * - X3
     - The loop bench's read configuration took its summing nodes from the
       transient start, 0.38 V with the extracted row against a reset
       level of 0.45 V, and its gain at 1 kHz, where leakage into the
       idle cells still lowers the feedback factor.
     - misreports an own row
     - The summing nodes' common mode is pulled to the outputs' during
       the transient start and released before the operating point, and
       the read-loop gain is taken at its plateau above the leakage corner
       (note 27).
     - loop, read_loop_gain at every corner and mode. 61.3 and 62.4 dB at ff_hot in slow and fast mode, 66.7 dB or more at tt and ss_cold, met (the .ci/run of section 11 of the datasheet).
   * - X4
     - Reset cleared the held speed, a speed change inside a burst reached
       the bias at once, and reset was released asynchronously.
     - blocks correct operation
     - Reset values that keep the lead-in rule, the bias's speed from the
       sequencer's held value, and a two-flop synchroniser.
     - Open, with the bursts by address that carry it.
   * - X5
     - row_track drives only the cell next to the switch end, and the far
       cell's bit and summing lines add resistance that a C-only
       extraction leaves out.
     - costs row 1 at ss_cold
     - Bench the farthest cell too and keep the lines' resistance under a
       twentieth of the switch resistance in the same path.
     - row_track drives cells 0 and 15: 0.325, 0.614 and 0.236 ns at tt,
       ss_cold and ff_hot for both, against 0.62 ns, met. Bit line 48.8 ohm
       (1/23 of the input and select switches) and summing line 41.0 ohm
       (1/20.7 of the bottom-plate switch) to cell 15, worked out per square
       in section 8 of the datasheet. A design-aid extraction with
       resistance gave 0.625 and 0.643 ns at ss_cold, listed in the
       datasheet's limitations.
   * - X6
     - The bottom-plate switches keep contacts over part of the
       summing-node strip only, about 13 ohm that the extraction cannot
       see.
     - costs margin
     - Full contacts on the bottom-plate switches' summing-node strips.
     - row_track, met as X5. The plate strips keep their trimmed contacts,
       because full contacts there coupled every idle cell's bottom plate
       to the summing node (doc/notes, wire resistance).
   * - X7
     - The slow mode's noise estimate started at 100 kHz, which holds for
       a write and read within about 2 us, while slow mode reads a cell up
       to 6.6 us after it was written.
     - costs row 2's honesty
     - Each mode's .noise integrates from 1/(2 pi T), T its write-to-read
       span (about 96 kHz fast, 24 kHz slow).
     - line_slow. The slow mode's estimate is 0.33 to 0.44 mV, and line_slow 0.053 to 0.063 % FS, met.
   * - X8
     - The OTA's load comment gave 1.6 times the CMFB diode where the
       ratio is 0.75, and note 16 gave an 18.4 um CMFB cascode where the
       netlist has 40 um.
     - costs review
     - Comment and note corrected.
     - Reading; done.
   * - X9
     - The flow's skew bound constrained only the late edge, inside one
       analysis where the derate cancels, with the lines loaded by 5 fF.
     - costs margin
     - Bound both edges, late against early with the derate, lines loaded
       with their wires, register-to-register slack reported apart.
     - Open, with the sequencer's flow work.
   * - X10
     - The model's read gain error absorbed 1/T, its three read terms came
       from three reads with no residue, and the agreement row compared
       two RMS totals.
     - costs the model's use
     - A model that reads like equation (2) of section 3.1, parameters
       from decks other than the compared line, a per-cell comparison
       with noise off.
     - Open, with the model work. The bit line's share is folded into the
       read gain since the precharge (note 21).
   * - X11
     - The wires between the blocks are estimated as capacitance to vss
       only, where 1 fF from a summing node to the opposite output moves
       the gain by about 0.5 %.
     - costs every error row once drawn
     - Draw the core with the summing lines shielded and simulate its
       extraction.
     - Open, with the drawn core.
   * - X12
     - A read leaves its read-back in the cell, so repeated reads drift by
       the read's whole error, about 0.27 % per read at tt.
     - blocks repeated reads
     - X1's fix, and a bench that reads a line twice with a row on the
       change from one read to the next.
     - pattern, change from the first read to the second within 0.05 %,
       and reread, change per read within 0.05 %, at every corner. Change
       per read +0.025, -0.015 and +0.014 % at tt, ss_cold and ff_hot,
       met; first to second read -0.051, -0.018 and +0.071 %, open in
       signoff/pending (the .ci/run of section 11 of the datasheet).
   * - Y1
     - A two-flop reset synchroniser swallows the benches' short requests.
     - blocks every transistor row
     - Requests held until busy rises, benches timed from busy, bursts
       ended by their count.
     - Open, with the synchroniser (X4).
   * - Y2
     - After the precharge the bit line's step is the value less a
       constant, so a fit against both splits the gain at random.
     - blocks the history row
     - The fit takes the written value and the previous read's value, and
       refuses collinear regressors.
     - Unit tests of the fit in tests/test_measure.py, including collinear
       inputs that must fail; levels and pattern print the fit. Done.
   * - Y3
     - A power-down that clamps the summing nodes to vcm puts half the
       offset across every bottom-plate switch.
     - costs row 4 in that mode
     - The low-power mode keeps the OTA in unity gain at a trickle bias.
     - Open, with the low-power mode.
   * - Y4
     - A power-down of the bias meets the reference current head-on.
     - blocks a low-power row
     - Only the mirrors' legs are cut to a trickle, and the benches'
       reference gets a real compliance.
     - Open, with the low-power mode.
   * - Y5
     - With sout closed in the reset positions the unity-gain loop drives
       the bit line too, and three reads at the old loss per read lose
       more than four are allowed.
     - costs row 5 and the repeated-read row
     - The loop bench shows the reset configuration with the bit line
       attached. The loss per read goes to 0.05 %.
     - loop, reset configuration in both modes at every corner, within
       the locked margin rows. The reset configuration's margins at ff_hot
       in slow mode are 58.2 degrees (differential) and 58.8 degrees
       (common mode), the worst of the three configurations, met. The
       0.05 % row on the change per read is met (X12).
   * - Z1
     - The neutralising line over-corrected a read by 0.08 to 0.15 % and
       hid a gain error of the write, -0.14 to -0.08 %.
     - costs the repeated-read and pattern gain rows
     - The write's error removed at its cause: fbp's stages widened so the
       copies meet the switch, and the bottom-plate driver's pull-down
       widened so bot's charge splits by capacitance; the line then sized
       for a neutral read (doc/notes, switch edges).
     - reread and pattern at every corner: change per read within
       0.025 %, pattern gain -0.039, +0.042 and -0.071 %, met.
   * - Z2
     - CI was over its time aim, and the levels bench did not pay for
       itself.
     - blocks the CI budget
     - The DC pattern and the seeded levels share one deck, and the
       planted cascode fault reruns the model's loop deck alone.
     - The .ci/run of section 11 of the datasheet: 28 min 27 s and
       193 CPU min on 8 cores, met.
   * - Z4
     - The extraction gave sump an n+ and sumn a p+ lumped junction on the
       feedback-switch copies.
     - costs the hold's symmetry and every read's offset
     - The PMOS copy drawn farther out, so both nodes carry the lump on
       the NMOS copy (doc/notes, copy order).
     - signoff extract of the row, both lumps on NMOS copies; offset per
       read -0.012, -0.001 and -0.044 mV against +0.131, +0.095 and
       +0.181 mV before. Droop at ff_hot 0.69 mV, met.
   * - Z6
     - At ss_cold, four separate read bursts change a cell by more per
       read than the reread figure.
     - costs repeated reads
     - Four-read bound withdrawn (datasheet section 10).
     - Open: no bench reads a cell four times.
