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
     - sixteen cells, input, output and feedback transmission gates, and
       every switch driver with its ordering delays, drawn as a unit array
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
on 2026-12-20. The noise estimate from .noise is included in the error
rows. Nothing in this section comes from the model. The specification's
rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - RMS error at 10 MS/s (% FS)
     - 0.4
     - 0.168
     - 0.185
     - 0.167
   * - RMS error at 2.5 MS/s (% FS)
     - 0.4
     - 0.286
     - 0.285
     - 0.322
   * - Worst cell of the DC pattern (mV)
     - 8
     - 3.51
     - 3.46
     - 3.69
   * - Droop over 20 us (mV)
     - 4
     - 0.23
     - 0.17
     - 0.88
   * - Differential phase margin, worst of write and read (deg), slow / fast
     - 55
     - 65.2 / 74.8
     - 65.2 / 73.9
     - 62.3 / 70.0
   * - Common-mode phase margin, worst of write and read (deg), slow / fast
     - 55
     - 67.0 / 75.1
     - 70.8 / 78.5
     - 59.6 / 65.6
   * - Output common mode after start-up (mV), slow / fast
     - 10
     - 0.7 / 1.1
     - 0.8 / 3.2
     - 1.5 / 0.1
   * - First read-back after start-up (mV), slow / fast
     - 8
     - 0.49 / 0.53
     - 0.65 / 0.71
     - 0.18 / 0.15

The pedestal, mean plus and minus three sigma over 30 fixed-seed mismatch
samples at tt, lies between -1.90 and -0.27 mV for a cell written at 0 V,
between -2.43 and -1.40 mV at +375 mV and between +2.82 and +4.03 mV at
-375 mV, against a limit of 6 mV.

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
     - 0.668
     - 1.2
     - 0.41
   * - 2.5 MS/s
     - 0.204
     - 0.4
     - 0.41

The rows of the project's own are given in the following table. The start
from outputs and summing nodes at vdd with ibias late gives the same
figures as the ramped start-up within 0.01 mV.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - One cell written at +375 mV and read back (mV)
     - 1.5
     - 0.67
     - 0.85
     - 0.28
   * - Change of a +375 mV cell from one read to the next (%)
     - 0.1
     - 0.079
     - 0.069
     - 0.055
   * - Gain error of the DC pattern, straight-line fit (%)
     - 0.15
     - -0.85
     - -0.86
     - -0.86
   * - Read-loop gain at 1 kHz (dB), slow / fast
     - 60
     - 68.1 / 65.8
     - 70.3 / 67.5
     - 57.2 / 57.5

The last two rows are not met and are listed in signoff/pending with the
three attempts behind each. The gain error comes from charge that reaches
the summing node during a read from nets that move while it is read, above
all the bit line, which starts each read at the previous read's value, and
the output (doc/notes, summing-line coupling). The read-loop gain at
ff_hot is taken at 1 kHz from an operating point in which the floating
summing nodes sit at 0.38 V (doc/notes, read-loop gain).

The noise estimate of the line benches is 0.33 to 0.44 mV RMS
differential (signoff run, extracted row): kT/C and switch
noise sampled in the write phase and OTA noise in the read phase, each
integrated from 100 kHz to 10 GHz. Below 100 kHz the write and the read of
one cell cancel the noise as a correlated double sample.

6 Model
=======

spuram_model (model/spuram_model.sv) is a real-number model of
spuram_core. A write stores the input less the OTA offset, with the
pedestal and one draw of the sampled noise. A read returns the held value
plus the offset through the read loop's finite gain 1/(1 + 1/T), with a
read gain error and a share of the bit line's step that the summing node
picks up during the read, the droop over the hold and the loss per read,
settling as one pole with a slew limit. The model bench (benches/model.py)
takes every parameter from short block decks of the store at the same
corner with the extracted row, in fast mode, then runs the transistor line
and the model on the same 1.1035 MHz tone and compares their RMS errors.
The parameters and figures are given in the following table (model bench
at each corner, 2026-12-20, extracted row). The row model_loop_gain of the
project's own holds T at tt to at least 60 dB.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Agreement with the transistors (% FS), limit 0.1 at tt
     - 0.0008
     - 0.0200
     - 0.0019
   * - SNDR over 1024 samples (dB), stretch 45 at tt
     - 56.1
     - 57.0
     - 54.9
   * - Transistor line error (% FS)
     - 0.168
     - 0.185
     - 0.167
   * - Model line error (% FS)
     - 0.168
     - 0.165
     - 0.166
   * - T, read-loop gain at 1 kHz (dB)
     - 65.8
     - 67.5
     - 57.5
   * - Bandwidth (MHz)
     - 30.2
     - 27.7
     - 32.1
   * - Slew rate (V/us)
     - 39.3
     - 36.7
     - 39.8
   * - Offset (mV)
     - -0.109
     - -0.094
     - -0.127
   * - Pedestal (mV)
     - 0.168
     - 0.128
     - 0.208
   * - Read gain error beyond 1/T (%)
     - -0.246
     - -0.281
     - -0.160
   * - Bit line's share of its step (%)
     - -0.313
     - -0.270
     - -0.356
   * - Loss per read (%)
     - 0.079
     - 0.069
     - 0.055
   * - Droop (mV/us)
     - 0.0115
     - 0.0083
     - 0.0442
   * - Noise, write and read (mV RMS)
     - 0.382
     - 0.349
     - 0.442

The tt column is the signoff run of section 5, and the ss_cold and ff_hot
columns are signoff sim runs of the same tree. The model describes one
read per write, in fast mode, and holds no tracking lag, aperture or
nonlinearity (doc/notes, real-number model).

7 Access sequencer
==================

rtl/spuram_sequencer.sv goes through the stock OpenROAD flow of the
ihp-sg13g2 platform at 80 MHz by flow/run_flow.py, with the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) libraries repaired together and a 5 %
on-chip-variation derate. Every figure below is read from the flow's own
reports (signoff run, 2026-12-20).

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
     - 0.008
     - 0.555
     - at least 0
   * - Worst hold slack (ns)
     - 0.214
     - 0.167
     - at least 0
   * - Derate read back (%)
     - 5
     - 5
     - at least 5
   * - Skew of fb, sin, sout and sel at the pins (ns)
     - 0.086
     - 0.035
     - 0.1
   * - Cell area (um2)
     - 3,531
     -
     -
   * - Power at 80 MHz, typical library (mW)
     - 0.41
     -
     -

The switch lines must reach the row within 1.05 ns of the clock edge,
which makes the flow size the late lines up and holds their skew, and that
bound is the binding setup path. The self-checking bench
(benches/sequencer_tb.sv) runs the sequencer with the model through both
speeds, requests inside bursts, back-to-back requests, reset inside bursts
and a stopped clock, and checks the tick table, the five invariants of the
access timing and every read-back: 50,644 checks, no failure. The reset
test in Icarus finds none of the 42 output bits unknown after reset.

8 Layout
========

The row is drawn by layout/spuram_row.py as a unit array of sixteen cells,
27.5 um apart, with the input, output and feedback switches at one end. It
measures 485.9 um by 55.1 um (26,770 um2) and carries 1.9 pF of wiring
capacitance in its extraction. Each cell's capacitor pair is four 100 fF
cap_cmim units in a common-centroid quad, p on one diagonal and n on the
other, and the two halves of every cell and of the switch end are mirror
images about the row's axis. No dummy units are drawn, because a value is
written and read on its own pair, so only p against n in one quad must
match. Each summing line runs on Metal4 of minimum width over a grounded
Metal3 band, which keeps its coupling to nets that move during a read to
6.7 fF per side. The row passes the kit's DRC with no error and matches its
schematic in LVS (``signoff run signoff/spuram_row.toml``). Its tracking
time constant from the pins into a held summing node, taken at 0.6 to
0.65 V per side, is 0.32 ns at tt, 0.61 ns at ss_cold and 0.23 ns at ff_hot
against a bound of 0.62 ns.

.. image:: spuram_row_layout.png

9 Typical curves
================

The read-back error of the line benches at every corner and in both modes
is shown below (signoff run, extracted row).

.. image:: error_corners.png

The read-back of a line at 10 MS/s at tt is shown below. The largest
errors follow a large change of the bit line between two reads, cell 0
above all, whose read starts with the bit line at the last written level.

.. image:: line_fast_tt.png

The loop gains at 10 MS/s at tt, in the write and the read configuration,
from Middlebrook's double injection at the OTA outputs, are shown below.

.. image:: loop_tt.png

The model's read-back errors against those of the transistors on the same
line at tt are shown below (model bench, extracted row).

.. image:: model_tt.png

The figures are made by ``python3 doc/plots.py LINE LOOP MODEL VALUES``
from the tt run folders of line_fast, loop (speed 1) and model and from
the values.csv of the signoff run named in section 5.

10 Limitations
==============

- Each read takes 0.06 to 0.08 % of the held value with it, because the
  summing node keeps its share of the output when the cell is released.
  A value read several times loses that share each time.
- Charge coupled into the summing node during a read from the output and
  the bit line takes about 0.25 % of the value read and 0.3 % of the bit
  line's step from its last level (section 6). The alternating full-scale
  pattern, whose bit-line steps are twice its levels, reads this as a gain
  error of about -0.8 %, against the project's own bound of 0.15 %. The
  line rows, with smaller steps, are met.
- At ff_hot the read-loop gain at 1 kHz is 57.2 dB in slow mode, under the
  project's own 60 dB.
- Under mismatch the output common mode after start-up sat up to 6.0 mV
  from vcm in ten fixed-seed samples at tt, against 10 mV (make mismatch,
  doc/mismatch.rst).
- A second read of the same cells does not repeat the first exactly, and
  the model covers one read per write.
- Noise is an estimate from .noise, because ngspice has no periodic noise
  analysis and its devices are silent in transient.
- Trim codes other than the nominal 4 were not run.

11 What was run and what was not
================================

Run: every bench of signoff/spuram.toml at tt, ss_cold and ff_hot with the
extracted row, both modes where a row asks for them, 30 mismatch samples of
the pedestal at tt, the model bench, the sequencer's bench, its reset test
and its flow at their one corner, the row's own configuration (DRC, LVS,
extraction and tracking at the three corners), and the four planted
faults. The mismatch sweep outside CI (``make mismatch``, ten samples) is
recorded in mismatch.rst. The crossed corners in corners.rst
(``make corners``) were run before the CMFB tail moved to pbias and before
the benches applied the sequencer's skew, and were not run again. Not run:
trim codes other than 4, the model in slow mode, and the sequencer's routed
netlist in the transistor benches, which run its RTL. The open rows are
listed in signoff/pending.
