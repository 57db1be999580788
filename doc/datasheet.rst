.. ----------------------------------------------------------------------------
.. datasheet.rst   spuram analog line store datasheet
.. ----------------------------------------------------------------------------

=======================================
spuram analog line store for SG13G2
=======================================

1 Description
=============

spuram stores sixteen differential pixel samples from a column readout and
reads them back at 10 MS/s, or at 2.5 MS/s with a quarter of the bias. Each
cell holds two 200 fF cap_cmim capacitors, one per side, each made of two
100 fF units. A cell is written with the shared fully differential OTA
closed in unity gain through the feedback switch, and read with the same
capacitor placed between the OTA outputs and the summing nodes, so the OTA
offset and the capacitor value cancel (Carmona et al., "A 0.5 um CMOS CNN
Analog Random Access Memory Chip for Massive Image Processing", section
3.1). The sample is held on the bottom plate at the common-mode level
behind a bottom-plate switch, which opens after the feedback switch and
before the select switch.

A read holds the summing node's charge from the opening of the feedback
switch to the read instant, so every net coupled to the summing node that
moves in that time moves the result. Two measures make the read exact to
its coupling. The output precharges the bit line through the output switch
in every reset position, so a read carries nothing of the previous one.
Each output then runs a short Metal4 line beside the opposite summing
line, whose capacitance cancels the coupling of the own output and bit
line, and a copy of the feedback switch on each summing node takes back
the switch's channel charge when it opens.

The blocks and their connection are shown below.

::

   vinp/vinn --S_in--+-- bl_p/bl_n --+-- sel0 -- C0p/C0n -- bot0 --+
                     |               +-- sel1 -- C1p/C1n -- bot1 --+-- sum_p/sum_n --+
   voutp/voutn <-----+--- S_out -----+   ...     (16 cells)        |                 |
          ^                                                         +-- S_fb --+      |
          |                                                                    |      v
          +---------------------- OTA outputs <------------------------------ OTA (two-stage Miller)
                                   |  rhigh sense                              ^  tails, loads
                                   +-----> CMFB amplifier ---> cm control -----+
    ibias (10 uA), speed, trim[2:0] ---> bias mirror ---> OTA, CMFB
    clk, rst_n, speed, write, read ---> access sequencer ---> fb, sin, sout, sel[15:0]

The store is built from four blocks and a top level in hand-written SPICE,
with the access sequencer in SystemVerilog and a real-number model of the
store. The row is drawn and simulated from its extraction, while the OTA,
the CMFB amplifier and the bias stay schematic. The blocks are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - spuram_ota
     - two-stage fully differential Miller OTA, PMOS input pair with PMOS
       cascodes on its drains, cascoded first-stage loads, 1 pF Miller
       capacitors with 1.5 kohm rppd nulling resistors, Iu/10 bleed into
       each first-stage output
   * - spuram_cmfb
     - 220 kohm rhigh sense resistors with 100 fF bypass, PMOS error pair
       at 8 Iu with its tail on pbias, cascoded diode output cmc
   * - spuram_bias
     - mirror of the 10 uA reference at pin ibias, four legs in slow mode,
       trimmed PMOS reference (12 + code)/16
   * - spuram_row
     - sixteen cells, input, output and feedback transmission gates,
       feedback-switch copies and neutralising lines on the summing nodes,
       and every switch driver with its ordering delays, the input and
       output drivers break-before-make, drawn as a unit array
   * - spuram_core
     - the four blocks and the estimated wire loads outside the row
   * - spuram_sequencer
     - write and read bursts of sixteen slots from an 80 MHz clock,
       synthesised and routed by the stock OpenROAD flow
   * - spuram_model
     - real-number model of spuram_core, parameters taken from block
       benches at the same corner

2 Pins
======

The pins of spuram_core and of the sequencer are listed in the following
table. The row also brings out its bit lines (blp, bln), labelled on metal,
so that benches reach them on the extracted row.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - vinp, vinn
     - analog in
     - differential input, 0.8 V pp around vcm
   * - voutp, voutn
     - analog out
     - differential output, loaded by the next stage's 0.5 pF
   * - vcm
     - analog in
     - common-mode reference, 0.45 V
   * - ibias
     - current in
     - 10 uA reference into the pin
   * - speed
     - logic in
     - high for 10 MS/s, low for 2.5 MS/s and a quarter of the bias
   * - trim0 to trim2
     - logic in
     - first-stage tail (12 + code)/16 of nominal, nominal code 4
   * - fb, sin, sout, sel0 to sel15
     - logic in
     - switch lines from the sequencer, high closes the switch
   * - clk, rst_n, write, read
     - logic in
     - sequencer clock (80 MHz), reset (active low) and burst requests
   * - busy, valid
     - logic out
     - burst under way; read sample valid on the clock edge that ends it

3 Operating conditions
======================

The store is specified over the conditions in the following table. The
benches drive the input through 1 kohm per side with 1 ns edges and load each
output with a 0.5 pF cap_cmim.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - 0 to 85 C
   * - Input common mode
     - vcm, 0.45 V
   * - Full scale (FS)
     - 0.8 V pp differential
   * - Clock
     - 80 MHz, stopped between bursts
   * - Corners run
     - tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, res and cap wcs),
       ff_hot (ff, 1.26 V, 85 C, res and cap bcs)

4 Access timing
===============

A slot is eight ticks of 12.5 ns at 10 MS/s and thirty-two at 2.5 MS/s,
where every position below is multiplied by four. The table gives the
positions of rtl/spuram_sequencer.sv. Every switch line leaves a
flip-flop of the sequencer, and the row's drivers add the order fb opens,
bot moves, sel moves, fb closes, in steps of at least 0.36 ns at every
corner (a row-level deck of the drivers, schematic, tt, ss_cold and
ff_hot). sout stays closed through every position of a read slot, so the
output precharges the bit line to its reset level before each join.

.. list-table::
   :header-rows: 1

   * - Position
     - Write slot k
     - Read slot k
   * - 0
     - sel_k rises (fb and sin closed)
     - fb falls, sel_k rises (sout closed)
   * - 1 to 3
     - tracking
     - settling
   * - 4
     - tracking
     - settling, valid high
   * - 5
     - tracking
     - sel_k falls, fb rises
   * - 6
     - sel_k and fb fall
     - reset in unity gain, bit line precharged
   * - 7
     - fb rises
     - reset in unity gain, bit line precharged

A write burst starts on the clock edge after write is sampled high. A read
burst starts with a lead-in of three positions: sin opens, sout closes one
position later, and two positions of reset with sout closed follow before
the first join. It ends with a tail position in which sout opens, and sin
closes one position later as the sequencer returns to idle. A read burst
of sixteen cells therefore takes 132 positions. A request during a burst
is ignored; if write and read are both high in idle, the write is taken.
Between bursts every cell is released, fb and sin are closed and sout is
open, so the bit line follows the input.

The row's input and output drivers break before make by themselves: each
opens its switch at once and closes it only after a delay of two units,
longer than the other's opening. No sequencer state, and no reset, joins
the input to the output. The row's bench row_switch drives both orders
with 0.1 ns of pin skew against them and holds the gap between one switch
reaching its off state and the other leaving it above zero (section 8).

The sequencer's switch lines leave its routed layout within 0.086 ns of
each other at the slow corner and 0.035 ns at the fast one (section 7).
The store is held to a skew of 0.1 ns, a third of the row's smallest edge
step: the line and reread benches move fb's opening edge 0.1 ns late and
its closing edge 0.1 ns early against the other lines, the worse direction
at every edge step, and their rows are met.

5 Electrical characteristics
============================

The figures below come from the whole store with the row extracted from
its layout (capacitance only), the OTA, CMFB and bias as schematics, and
the sequencer RTL in d_cosim, made by ``signoff run signoff/spuram.toml``
in one ``.ci/run`` on a clean clone of commit 34139bd on 2026-12-20. The
noise estimate from .noise is included in the line rows. Nothing in this
section comes from the model. The specification's rows are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - RMS error at 10 MS/s (% FS)
     - 0.4
     - 0.058
     - 0.052
     - 0.059
   * - RMS error at 2.5 MS/s (% FS)
     - 0.4
     - 0.053
     - 0.055
     - 0.063
   * - Worst cell of the DC pattern (mV)
     - 8
     - 0.32
     - 0.10
     - 0.19
   * - Droop over 20 us (mV)
     - 4
     - 0.027
     - 0.015
     - 0.49
   * - Differential phase margin, worst of write, read and reset (deg), slow / fast
     - 55
     - 63.3 / 73.5
     - 64.8 / 73.3
     - 59.4 / 67.2
   * - Common-mode phase margin, worst of write, read and reset (deg), slow / fast
     - 55
     - 66.7 / 74.5
     - 70.5 / 77.1
     - 59.3 / 65.1
   * - Output common mode after start-up (mV), slow / fast
     - 10
     - 0.7 / 1.1
     - 0.8 / 3.2
     - 1.5 / 0.1
   * - First read-back after start-up (mV), slow / fast
     - 8
     - 0.36 / 0.39
     - 0.13 / 0.20
     - 0.18 / 0.15

The worst phase margins at ff_hot are those of the reset configuration, in
which fb and sout are closed and the unity-gain loop carries the bit line
that it precharges. The pedestal, mean plus and minus three sigma over 30
fixed-seed mismatch samples at tt, lies between -0.84 and +0.91 mV for a
cell written at 0 V, between -1.18 and +0.62 mV at +375 mV and between
-0.49 and +1.28 mV at -375 mV, against a limit of 6 mV.

The supply power of the store at tt is given in the following table,
beside that of the sequencer. The store's figure is the supply current of
the transistor line bench over a written and read line, and the
sequencer's comes from the OpenROAD flow's power report at 80 MHz with
every input toggling 0.1 times per cycle and the clock running (section 7),
which is not simulated as transistors. The sequencer's clock stops between
bursts, so over a line time it costs less than this figure.

.. list-table::
   :header-rows: 1

   * - Mode
     - Store, transistors (mW)
     - Limit (mW)
     - Sequencer, flow report (mW)
   * - 10 MS/s
     - 0.666
     - 1.2
     - 0.43
   * - 2.5 MS/s
     - 0.204
     - 0.4
     - 0.43

The rows of the project's own are given in the following table. The start
from outputs and summing nodes at vdd with ibias late gives the same
figures as the ramped start-up within 0.01 mV. The levels bench writes
sixteen seeded random levels (tests/cases/random_levels.spice) as a line
at 10 MS/s and reads the line twice; its error is the transient's alone,
without the noise estimate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Gain error of the DC pattern, straight-line fit (%)
     - 0.15
     - -0.106
     - -0.029
     - -0.051
   * - RMS error of the first read of the random levels (% FS)
     - 0.1
     - 0.035
     - 0.010
     - 0.017
   * - History term of the random levels, worse read (%)
     - 0.02
     - -0.002
     - -0.003
     - +0.001
   * - Change of a level from its first read to its second (%)
     - 0.1
     - +0.026
     - +0.048
     - +0.050
   * - One cell written at +375 mV and read back (mV)
     - 1.5
     - 0.41
     - 0.16
     - 0.16
   * - Change of a +375 mV cell from one read to the next (%), positive where it shrinks
     - 0.1
     - -0.035
     - -0.055
     - -0.070
   * - Read-loop gain at its plateau (dB), slow / fast
     - 60
     - 68.4 / 66.7
     - 70.5 / 68.3
     - 61.3 / 62.4

The fit of each read's error against its written value and the previous
read's value, on the first read of the random levels, gives a gain term of
-0.099, -0.021 and -0.051 %, an offset of -0.001, 0.000 and -0.033 mV and
a residue of 0.062, 0.050 and 0.017 mV RMS at tt, ss_cold and ff_hot. A
read therefore no longer carries the previous one, and the gain term left
is what the neutralisation does not cancel (doc/notes, neutralisation).
The read-loop gain is taken with the summing nodes at the reset level, at
the plateau between the leakage corner of the idle cells and the OTA's
dominant pole, 1 to 4.5 kHz; at ff_hot the gain at 1 kHz is 58.5 dB in
slow mode and 59.2 dB in fast mode (doc/notes, read-loop operating point).

The noise estimate of the line benches is 0.33 to 0.44 mV RMS
differential: kT/C and switch noise sampled in the write phase and OTA
noise in the read phase. Each mode's estimate is integrated from
1/(2 pi T) to 10 GHz, where T is the span between a cell's write and its
read (1.64 us fast, 97 kHz, and 6.51 us slow, 24 kHz), because below that
the write and the read of one cell cancel the noise as a correlated double
sample.

6 Model
=======

spuram_model (model/spuram_model.sv) is a real-number model of
spuram_core. A write stores the input less the OTA offset, with the
pedestal and one draw of the sampled noise. A read returns the held value
plus the offset through the read loop's finite gain 1/(1 + 1/T), with a
read gain error, the droop over the hold and the loss per read, settling
as one pole with a slew limit. The bit line follows the output while sout
is closed, so every read starts from the reset level, and the share of the
bit line's step that the summing node picks up during a read is part of
the read gain error: the pedestal deck's three levels cannot tell the two
apart, and the bench folds the share into the gain (doc/notes,
real-number model). The model bench (benches/model.py) takes every
parameter from short block decks of the store at the same corner with the
extracted row, in fast mode, then runs the transistor line and the model
on the same 1.1035 MHz tone and compares their RMS errors. The parameters
and figures are given in the following table, with the row extracted. The
row model_loop_gain of the project's own holds T at tt to at least 60 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Agreement with the transistors (% FS), limit 0.1 at tt
     - 0.0015
     - 0.0093
     - 0.0052
   * - SNDR over 1024 samples (dB), stretch 45 at tt
     - 57.5
     - 58.3
     - 56.2
   * - Transistor line error (% FS)
     - 0.058
     - 0.052
     - 0.059
   * - Model line error (% FS)
     - 0.057
     - 0.043
     - 0.053
   * - T, read-loop gain at its plateau (dB)
     - 66.7
     - 68.3
     - 62.4
   * - Bandwidth (MHz)
     - 29.0
     - 26.6
     - 30.3
   * - Slew rate (V/us)
     - 38.5
     - 35.8
     - 39.0
   * - Offset (mV)
     - 0.399
     - 0.354
     - 0.448
   * - Pedestal (mV)
     - -0.001
     - 0.003
     - -0.031
   * - Read gain error beyond 1/T, bit line's share folded in (%)
     - -0.110
     - -0.046
     - -0.043
   * - Loss per read (%), positive where the value shrinks
     - -0.035
     - -0.055
     - -0.070
   * - Droop (mV/us)
     - 0.0014
     - 0.0008
     - 0.0244
   * - Noise, write and read (mV RMS)
     - 0.384
     - 0.350
     - 0.444

The tt column is the model bench of the signoff run of section 5, and the
ss_cold and ff_hot columns are signoff sim runs of the model bench on the
same tree. The model describes one read per write, in fast mode, and holds
no tracking lag, aperture or nonlinearity (doc/notes, real-number model).

7 Access sequencer
==================

rtl/spuram_sequencer.sv goes through the stock OpenROAD flow of the
ihp-sg13g2 platform at 80 MHz by flow/run_flow.py, with the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) libraries repaired together and a 5 %
on-chip-variation derate. Every figure below is read from the flow's own
reports (the signoff run of section 5).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Detailed-route violations
     - 0
     -
     - 0
   * - Worst setup slack (ns)
     - 0.027
     - 0.560
     - at least 0
   * - Worst hold slack (ns)
     - 0.165
     - 0.155
     - at least 0
   * - Derate read back (%)
     - 5
     - 5
     - at least 5
   * - Skew of fb, sin, sout and sel at the pins (ns)
     - 0.068
     - 0.031
     - 0.1
   * - Cell area (um2)
     - 3,923
     -
     -
   * - Power at 80 MHz, typical library (mW)
     - 0.43
     -
     -

The switch lines must reach the row within 1.05 ns of the clock edge,
which makes the flow size the late lines up and holds their skew, and that
bound is the binding setup path. The self-checking bench
(benches/sequencer_tb.sv) runs the sequencer with the model through both
speeds, requests inside bursts, back-to-back requests, reset inside bursts,
lead-ins and tails, and a stopped clock, and checks the tick table, the
five invariants of the access timing and every read-back: 61,836 checks,
no failure. The reset
test in Icarus finds none of the 42 output bits unknown after reset.

8 Layout
========

The row is drawn by layout/spuram_row.py as a unit array of sixteen cells,
27.5 um apart, with the input, output and feedback switches, the
feedback-switch copies, the neutralising lines and every end driver at one
end. It measures 497.8 um by 65.2 um (32,460 um2) and carries 2.0 pF of
wiring capacitance in its extraction. Each cell's capacitor pair is four 100 fF
cap_cmim units in a common-centroid quad, p on one diagonal and n on the
other, and the two halves of every cell and of the switch end are mirror
images about the row's axis. No dummy units are drawn, because a value is
written and read on its own pair, so only p against n in one quad must
match. Each summing line runs on Metal4 of minimum width over a grounded
Metal3 band, which keeps its coupling to nets that move during a read to
7.8 fF per side, 1.00 fF of it the neutralising line from the opposite
output. The fb, sin and sout pin columns are mirrored across the axis by
stubs, so that their edges couple to both halves alike (doc/notes, pin
stubs). The row passes the kit's DRC with no error and matches its
schematic in LVS (``signoff run signoff/spuram_row.toml``). Its tracking
time constant from the pins into a held summing node, taken at 0.6 to
0.65 V per side, is 0.32 ns at tt, 0.61 ns at ss_cold and 0.23 ns at ff_hot
against a bound of 0.62 ns. The input and output switches break before make
with a gap of 0.66, 0.78 and 0.64 ns at tt, ss_cold and ff_hot, taken from
one switch's gates reaching within 0.3 V of their off rails to the other's
leaving them, with 0.1 ns of pin skew against the gap (row_switch).

.. image:: spuram_row_layout.png

9 Typical curves
================

The read-back error of the line benches at every corner and in both modes
is shown below (the signoff run of section 5, extracted row).

.. image:: error_corners.png

The read-back of a line at 10 MS/s at tt is shown below. The error
follows the value with the sign of the gain term left after the
neutralisation, -0.1 % at tt, and carries nothing of the previous read.

.. image:: line_fast_tt.png

The loop gains at 10 MS/s at tt, in the write, read and reset
configurations, from Middlebrook's double injection at the OTA outputs,
are shown below.

.. image:: loop_tt.png

The model's read-back errors against those of the transistors on the same
line at tt are shown below (model bench, extracted row).

.. image:: model_tt.png

The figures are made by ``python3 doc/plots.py LINE LOOP MODEL VALUES``
from the tt run folders of line_fast, loop (speed 1) and model and from
the values.csv of the signoff run named in section 5.

10 Limitations
==============

- A read leaves its own read-back in the cell, because the bottom plate
  keeps the charge that the read's virtual ground left on it. Each read
  of a +375 mV cell changes it by 0.035 to 0.070 % (it grows) of its value (reread), and a
  cell read four times may drift by four times that. The project's own
  bound is 0.1 % per read. A read that is exact to its coupling still
  leaves the summing node's share Cpar / (C T) behind.
- The neutralisation is a drawn wire of fixed size, set between the DC
  pattern's gain error and the loss per read. Over the three corners the
  pattern's gain error spreads from -0.106 % at tt to -0.029 % at ss_cold, because part of it
  comes from the write, while the loss per read comes from the read alone
  (doc/notes, neutralisation).
- Under mismatch the output common mode after start-up sat up to 6.0 mV
  from vcm in ten fixed-seed samples at tt, against 10 mV (make mismatch,
  doc/mismatch.rst, run before the precharge and the neutralisation).
- Noise is an estimate from .noise, because ngspice has no periodic noise
  analysis and its devices are silent in transient. Each mode integrates
  from 1/(2 pi T), T its write-to-read span.
- Trim codes other than the nominal 4 were not run.

11 What was run and what was not
================================

Run: every bench of signoff/spuram.toml at tt, ss_cold and ff_hot with the
extracted row, both modes where a row asks for them, 30 mismatch samples of
the pedestal at tt, the model bench at tt, the sequencer's bench, its
reset test and its flow at their one corner, the row's own configuration
(DRC, LVS, extraction, tracking and break-before-make at the three
corners), and the four planted faults, in one ``.ci/run`` on a clean clone
(commit 34139bd, 2026-12-20, exit 0, SIGNOFF PASS for both configurations, 33 min of wall time and 206 CPU min on 8 cores). The model bench at ss_cold and ff_hot was run on its own
(signoff sim of the model bench at ss_cold and ff_hot on the same tree). The mismatch sweep outside CI (``make mismatch``, ten
samples, mismatch.rst) and the crossed corners (``make corners``,
corners.rst) were run before the CMFB tail moved to pbias, the
sequencer's skew, the precharge and the neutralisation, and were not run
again. Not run: trim codes other than 4, the model in slow mode, and the
sequencer's routed netlist in the transistor benches, which run its RTL.
No row is open, and signoff/pending is empty.
