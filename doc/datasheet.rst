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

The sequencer's switch lines leave its routed layout within 0.068 ns of
each other at the slow corner and 0.031 ns at the fast one (section 7).
The store is held to a skew of 0.1 ns, a third of the row's smallest edge
step: the line and reread benches move fb's opening edge 0.1 ns late and
its closing edge 0.1 ns early against the other lines, the worse direction
at every edge step, and their rows are met.

5 Electrical characteristics
============================

The figures below come from the whole store with the row extracted from
its layout (capacitance only), the OTA, CMFB and bias as schematics, and
the sequencer RTL in d_cosim, made by ``signoff run signoff/spuram.toml``
in one ``.ci/run`` on a clean clone of commit ddc712a on 2026-12-20. The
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
     - 0.051
     - 0.059
     - 0.064
   * - RMS error at 2.5 MS/s (% FS)
     - 0.4
     - 0.049
     - 0.067
     - 0.071
   * - Worst cell of the DC pattern (mV)
     - 8
     - 0.17
     - 0.23
     - 0.37
   * - Droop over 20 us (mV)
     - 4
     - 0.061
     - 0.038
     - 0.69
   * - Differential phase margin, worst of write, read and reset (deg), slow / fast
     - 55
     - 62.1 / 71.8
     - 63.6 / 71.5
     - 58.2 / 65.7
   * - Common-mode phase margin, worst of write, read and reset (deg), slow / fast
     - 55
     - 66.3 / 74.1
     - 70.1 / 76.9
     - 58.8 / 64.6
   * - Output common mode after start-up (mV), slow / fast
     - 10
     - 0.7 / 1.1
     - 0.8 / 3.2
     - 1.5 / 0.1
   * - First read-back after start-up (mV), slow / fast
     - 8
     - 0.09 / 0.14
     - 0.20 / 0.12
     - 0.15 / 0.13

The worst phase margins at ff_hot are those of the reset configuration, in
which fb and sout are closed and the unity-gain loop carries the bit line
that it precharges. The pedestal, mean plus and minus three sigma over 30
fixed-seed mismatch samples at tt, lies between -0.88 and +0.78 mV for a
cell written at 0 V, between -0.89 and +0.71 mV at +375 mV and between
-0.71 and +0.70 mV at -375 mV, against a limit of 6 mV. The same 30
samples give -0.59 to +0.54 mV at ss_cold and -1.38 to +1.13 mV at ff_hot
for the 0 V cell, and within -1.34 and +1.06 mV at +375 and -375 mV at
every corner (make mismatch, doc/mismatch.rst).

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
figures as the ramped start-up within 0.01 mV. The pattern bench writes
sixteen DC levels as a line at 10 MS/s and reads the line twice: seeded
random levels (tests/cases/random_levels.spice) with the DC pattern's
full-scale extremes, +375 and -375 mV alternating, in cells 4 to 7. Its
levels rows take the transient's error alone, without the noise estimate.
The reread bench writes +375 mV into cell 0 at 10 MS/s and reads it three
times, each read burst cut by reset after its slot and the clock stopped
for under 0.1 us between bursts; its row is the largest change between
those three reads, and holds for those conditions alone (section 10).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - RMS error at 10 MS/s, aim of the error budget (% FS)
     - 0.1
     - 0.051
     - 0.059
     - 0.064
   * - RMS error at 2.5 MS/s, aim of the error budget (% FS)
     - 0.1
     - 0.049
     - 0.067
     - 0.071
   * - Gain error of the DC pattern, straight-line fit (%)
     - 0.15
     - -0.039
     - +0.042
     - -0.071
   * - RMS error of the first read of the sixteen levels (% FS)
     - 0.1
     - 0.014
     - 0.016
     - 0.026
   * - History term of the levels, worse read (%)
     - 0.02
     - -0.002
     - -0.002
     - +0.003
   * - Change of a level from its first read to its second (%), open
     - 0.05
     - -0.051
     - -0.018
     - +0.071
   * - One cell written at +375 mV and read back (mV)
     - 1.5
     - 0.14
     - 0.18
     - 0.17
   * - Change of a +375 mV cell from one read to the next (%), positive where it shrinks
     - 0.05
     - +0.025
     - -0.015
     - +0.014
   * - Read-loop gain at its plateau (dB), slow / fast
     - 60
     - 67.4 / 65.7
     - 69.5 / 67.3
     - 60.4 / 61.4

The fit of each read's error against its written value and the previous
read's value, on the first read of the levels, gives a gain term of
-0.039, +0.042 and -0.071 %, an offset of -0.037, -0.019 and -0.099 mV and
a residue of 0.023, 0.023 and 0.025 mV RMS at tt, ss_cold and ff_hot. A
read therefore carries nothing of the previous one. The feedback and
bottom-plate drivers remove the write's own gain error at its cause, and
the neutralising line is sized so that a read alone neither grows nor
shrinks a value (doc/notes, switch edges). The change of a level from its
first read to its second misses its 0.05 % at tt and ff_hot and is open
in signoff/pending: between the two reads of a line a cell at ff_hot
loses about 72 uV that does not follow its value, and at tt the change
follows the value's sign more than its size, which the single-cell bench
does not show. The read-loop gain is taken with the summing nodes at the
reset level, at the plateau between the leakage corner of the idle cells
and the OTA's dominant pole, 1 to 4.5 kHz; at ff_hot the gain at 1 kHz is
58.1 dB in slow mode and 58.7 dB in fast mode (doc/notes, read-loop
operating point).

The noise estimate of the line benches is 0.34 to 0.46 mV RMS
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
   * - Agreement with the transistors (% FS), limit 0.1
     - 0.0053
   * - SNDR over 1024 samples (dB), stretch 45
     - 57.3
   * - Transistor line error (% FS)
     - 0.051
   * - Model line error (% FS)
     - 0.046
   * - T, read-loop gain at its plateau (dB)
     - 65.7
   * - Bandwidth (MHz)
     - 25.2
   * - Slew rate (V/us)
     - 35.6
   * - Offset (mV)
     - 0.381
   * - Pedestal (mV)
     - -0.032
   * - Read gain error beyond 1/T, bit line's share folded in (%)
     - -0.035
   * - Loss per read (%), positive where the value shrinks
     - +0.025
   * - Droop (mV/us)
     - 0.0031
   * - Noise, write and read (mV RMS)
     - 0.392

The figures are the model bench of the signoff run of section 5. The model
bench was not run at ss_cold and ff_hot on this tree. The model describes
one read per write, in fast mode, and holds no tracking lag, aperture or
nonlinearity (doc/notes, real-number model). The planted cascode fault is
caught on the model's own loop-gain bench (model_loop), which runs the
deck that gives T alone.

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
end. It measures 497.8 um by 65.2 um (32,460 um2). Each cell's capacitor
pair is four 100 fF cap_cmim units in a common-centroid quad, p on one
diagonal and n on the other, and the two halves of every cell and of the
switch end are mirror images about the row's axis. No dummy units are
drawn, because a value is written and read on its own pair, so only p
against n in one quad must match. Each summing line runs on Metal4 over a
grounded Metal3 band, 1.8 um wide between the band's narrowings and 0.7 um
where the cells' gate columns cross it, and couples 16.7 fF per side to nets
other than the supplies, 1.36 fF of it the 8.4 um neutralising line from the
opposite output. The bit lines are 1.1 um of Metal2 along the cells under
a vss line on Metal4. The bottom-plate switches have contacts over the
whole of their summing-node strip. The fb, sin and sout pin columns are
mirrored across the axis by stubs, so that their edges couple to both
halves alike (doc/notes, pin stubs), and the PMOS copy of the feedback
switch is drawn farther out than the NMOS copy, so that the extraction
gives both summing nodes the same junction (doc/notes, copy order).

The row is extracted with capacitance only, so the resistance of the bit
and summing lines to the far cell is worked out by hand from the drawn
geometry, at the kit's worst sheet resistance of 103 mohm per square for
Metal2 to Metal5 and 20 ohm for each cut of Via1 to Via3 (the
high-resistance variants of Magic's extraction rules), and held under a
twentieth of the switch resistance in the same path at ss_cold. It is
given in the following table (doc/notes, wire resistance).

.. list-table::
   :header-rows: 1

   * - Line, to cell 15
     - Squares
     - Vias (ohm)
     - Resistance (ohm)
     - Switches in the path (kohm)
     - Bound (ohm)
   * - Bit line, input switch to select switch
     - 423 of Metal2
     - 5.3
     - 48.8
     - 1.12 (input and select)
     - 56
   * - Summing line, feedback tap to bottom-plate strip
     - 295 of Metal4
     - 10.7
     - 41.0
     - 0.85 (bottom-plate)
     - 42.5

The row passes the kit's DRC with no error and matches its schematic in
LVS (``signoff run signoff/spuram_row.toml``). Its tracking time constant
from the pins into a held summing node, taken at 0.6 to 0.65 V per side
for cell 0 and for cell 15, is 0.325 ns at tt, 0.614 ns at ss_cold and
0.236 ns at ff_hot for both cells against a bound of 0.62 ns. The
input and output switches break before make with a gap of 0.66, 0.78 and
0.64 ns at tt, ss_cold and ff_hot, taken
from one switch's gates reaching within 0.3 V of their off rails to the
other's leaving them, with 0.1 ns of pin skew against the gap
(row_switch).

.. image:: spuram_row_layout.png

9 Typical curves
================

The read-back error of the line benches at every corner and in both modes
is shown below (the signoff run of section 5, extracted row).

.. image:: error_corners.png

The read-back of a line at 10 MS/s at tt is shown below. Its error stays
within 0.21 mV at every cell and carries nothing of the previous
read.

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
  keeps the charge that the read's virtual ground left on it, so a value
  read n times carries n times the read's own error. In the reread
  bench's three reads, a read of a +375 mV cell changes it by -0.015 to
  +0.025 %, positive where it shrinks (section 5). At ss_cold a cell read
  more than three times has been seen to change by more per read than that
  figure, and the drift of many reads is not bounded here. In a line read
  twice the largest change of a level of 100 mV or more is -0.051 % at tt
  and +0.071 % at ff_hot, over the 0.05 % that the project holds it to:
  between the two reads of a line a cell at ff_hot loses about 72 uV
  whatever its value, and at tt the change follows the value's sign more
  than its size (signoff/pending).
- The neutralisation is a drawn wire of fixed size, 1.36 fF, sized so
  that a read alone neither grows nor shrinks a value at the three
  corners. It cancels coupling to the own output, bit line and idle
  cells' plates, which follow the bit line during a read, so its match
  depends on wiring that any redraw of the summing lines changes
  (doc/notes, wire resistance and summing-node capacitance).
- The tracking bound of 0.62 ns is met on the row extracted with
  capacitance only, with 6 ps of margin at ss_cold. A design-aid
  extraction with wire resistance, on a version of the row whose summing
  line carried a Metal5 overlay of similar resistance, gave 0.625 ns at
  cell 0 and 0.643 ns at cell 15 at ss_cold, because the row's wiring near
  the switches adds about 10 ps that no capacitance-only row shows
  (doc/notes, wire resistance).
- The read-loop gain at ff_hot in slow mode has 0.4 dB of margin over its
  60 dB, after the wider summing lines added 46 fF per side to vss.
- The extraction gives each summing node a lumped diffusion of 11.1 pm2
  on one copy of the feedback switch. Both nodes now carry it on the same
  kind of device (doc/notes, copy order), but its size follows Magic's
  bookkeeping, not the drawn diffusion.
- The crossed corners (make corners, doc/corners.rst) meet every row but
  the change of a level from its first read to its second, which is
  -0.057 to -0.107 % at fs at both supplies and temperatures and -0.055 %
  at ff_hot with wcs passives. Under ten fixed-seed mismatch samples at
  tt the line error is 0.077 % FS at most, and the output common mode
  after start-up 6.0 mV from vcm at most, against 10 mV (make mismatch).
- Noise is an estimate from .noise, because ngspice has no periodic noise
  analysis and its devices are silent in transient. Each mode integrates
  from 1/(2 pi T), T its write-to-read span.
- Trim codes other than the nominal 4 were not run.

11 What was run and what was not
================================

Run: every bench of signoff/spuram.toml at tt, ss_cold and ff_hot with the
extracted row, both modes where a row asks for them, 30 mismatch samples
of the pedestal at tt, the model bench and the model's loop-gain bench at
tt, the sequencer's bench, its reset test and its flow at their one
corner, the row's own configuration (DRC, LVS, extraction, tracking of
cells 0 and 15 and break-before-make at the three corners), and the four
planted faults, in one ``.ci/run`` on a clean clone with an empty HOME
(commit ddc712a, 2026-12-20, exit 0, 28 min 27 s of wall time and 193 CPU
min on 8 cores). It ends in SIGNOFF OPEN for the store, with the change of
a level from its first read to its second as the one open row, and in
SIGNOFF PASS for the row. The crossed corners (``make corners``,
doc/corners.rst) and the mismatch sweep (``make mismatch``, ten samples of
the line and start-up at tt and the pedestal's 30 samples at ss_cold and
ff_hot, doc/mismatch.rst) were run on the same tree after it. Not run: the
model bench at ss_cold and ff_hot, trim codes other than 4, the model in
slow mode, and the sequencer's routed netlist in the transistor benches,
which run its RTL.
