.. 23-sequencer-flow.rst   the access sequencer through the stock OpenROAD flow

The access sequencer through the stock OpenROAD flow
====================================================

Design: rtl/spuram_sequencer.sv is taken from RTL to a routed layout by
the stock OpenROAD flow of the ihp-sg13g2 platform (flow/config.mk), run
by flow/run_flow.py. The flow repairs timing at the slow corner (1.08 V,
125 C) and the fast corner (1.32 V, -40 C) together, with a hold margin
and setup margins of 0.1 ns and OR_SEED fixed. Once the design is routed, one OpenSTA
session for each corner reads the final database, the SDC that the flow
wrote out and the extracted parasitics, with that corner's library alone,
and writes the report from which every figure is taken. The derate is
read back from the constraints as that session holds them. A typical
session (1.2 V, 25 C) gives the power.

The constraints in flow/spuram_sequencer.sdc are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Reason
   * - Clock clk
     - 12.5 ns, uncertainty 0.1 ns setup, 0.05 ns hold
     - 80 MHz
   * - Derate, cell and net delays
     - 0.95 early, 1.05 late
     - on-chip variation
   * - rst_n, speed, write, read
     - 5.0 ns max, 0.2 ns min, driven by sg13g2_buf_2
     - chip-level registers on clk
   * - busy, valid
     - 5.0 ns max, 0 min, 10 fF
     - chip-level logic on clk
   * - fb, sin, sout, sel[15:0]
     - edge within 1.05 ns of the clock edge with the uncertainty
     - bounds the skew between the lines
   * - Loads fb, sin, sout, sel
     - 15, 37, 10 and 10 fF
     - row's first driver stage at tt plus 5 fF of wire

The loads were taken from the gate charge that each control pin of
spuram_row draws over a 0 to 1.2 V edge at tt (10.3, 31.4, 4.9 and
5.3 fF), with 5 fF added for the wire to the row.

Synthesis: the flow takes the clock period that it hands to ABC from a
line ``set clk_period`` in the SDC. The first SDC gave the period directly
to create_clock, and synthesis was run with a period of 0, so the SDC now
keeps that variable.

Skew: the row orders the edges that one clock tick issues in steps of 0.3
to 0.5 ns, so the switch lines must leave the sequencer together. The
skew is the spread of the arrival times at the block's pins over fb, sin,
sout and sel[15:0], rising and falling edges together, taken within the
late analysis and within the early one, and the larger of the two is
printed. Early and late arrivals are not mixed, because that would charge
the derate twice on the shared clock root (mixed, the final figures would
be 0.142 ns at the slow corner and 0.061 ns at the fast one). With the first constraints
(every switch edge within 2.4 ns) the lines spread over 0.163 ns at the
slow corner, sin (37 fF on a sg13g2_buf_1) being the last line and the
lines reset to one (fb and sin) carrying an inverter after the register.
A bound of 1.05 ns, just above the lines' own delay at the slow corner,
makes the flow size the late lines up, and the spread fell to 0.061 ns.
The bound is then the binding setup path. With the precharged read, whose
lead-in and tail widen the burst state, the spread is 0.068 ns at the slow
corner, with 0.027 ns of setup slack. A
maximum transition of 0.1 ns on the lines was tried first and was not
repaired by the flow, so it is not used.

Figures: python3 flow/run_flow.py (make flow), from the RTL with the
precharged read, whose figures meet the rows route_violations,
setup_slack, hold_slack, timing_derate and sequencer_skew. The route left
no violation, and the design holds 3,923 um2 of cells in a 140 um square
die. The power is at 80 MHz with the clock
running and every input toggling at 0.1 per cycle, the activity carried
through the logic by OpenSTA. The clock stops between bursts, so a line
pays it only while a burst runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Typical
   * - Worst setup slack (ns)
     - 0.027
     - 0.560
     -
   * - Worst hold slack (ns)
     - 0.165
     - 0.155
     -
   * - Derate read back (%)
     - 5
     - 5
     -
   * - Skew of the switch lines (ns)
     - 0.068
     - 0.031
     -
   * - Power (uW)
     -
     -
     - 426

The whole run took 2.4 minutes of wall time and 3.0 minutes of CPU on two
threads, which the script always uses, so that the result does not follow
the machine's size.

Bound: the row sequencer_skew of the project's own holds the skew to
0.1 ns, a third of the row's smallest edge step of 0.3 ns. The line benches
and the reread bench apply that bound through benches/sequencer.spice: fb's
opening edge arrives 0.1 ns late and its closing edge 0.1 ns early against
sel, sout and sin, which is the worse direction at each of the slot's edge
steps. With it, line_fast at tt gave 0.168 % FS (0.164 % FS without) and
reread 0.080 % per read (signoff sim, schematic OTA, CMFB and bias with the
extracted row, 2026-12-20).
