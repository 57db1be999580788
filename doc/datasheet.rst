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
offset and the capacitor value cancel. The sample is held on the bottom
plate at the common-mode level behind a bottom-plate switch, which opens
after the feedback switch and before the select switch.

The store is built from four blocks and a top level in hand-written SPICE,
with the access sequencer in SystemVerilog. The row is drawn and simulated
from its extraction, while the OTA, the CMFB amplifier and the bias stay
schematic.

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
     - write and read bursts of sixteen slots from an 80 MHz clock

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
   * - Full scale
     - 0.8 V pp differential
   * - Corners run
     - tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, 0 C, res and cap wcs),
       ff_hot (ff, 1.26 V, 85 C, res and cap bcs)

4 Access timing
===============

A slot is eight ticks of 12.5 ns at 10 MS/s and thirty-two at 2.5 MS/s,
where every position below is multiplied by four. The row's drivers add the
order fb opens, bot moves, sel and sout move, fb closes, in steps of at
least 0.36 ns at every corner (a row-level deck of the drivers, schematic,
tt, ss_cold and ff_hot). Every switch line leaves a flip-flop of the
sequencer with no logic after it.

.. list-table::
   :header-rows: 1

   * - Tick
     - Write slot k
     - Read slot k
   * - 0
     - sel_k rises (fb and sin closed)
     - fb falls, sel_k and sout rise
   * - 1 to 3
     - tracking
     - settling
   * - 4
     - tracking
     - settling, valid high
   * - 5
     - tracking
     - sel_k and sout fall, fb rises
   * - 6
     - sel_k and fb fall
     - reset in unity gain
   * - 7
     - fb rises
     - reset in unity gain

A read burst opens sin one tick (four ticks slow) before its first slot. A
request during a burst is ignored; if write and read are both high in idle,
the write is taken.

5 Electrical characteristics
============================

The figures below come from the whole store with the row extracted from
its layout (capacitance only) and the OTA, CMFB and bias as schematics, the
sequencer RTL in d_cosim, made by ``signoff run signoff/spuram.toml`` on
2026-12-20. The loop rows come from ``signoff sim signoff/spuram.toml loop``
at the same corners on the same day, after the loop measurement's test of a
positive loop was corrected. The noise estimate from .noise is included in
the error rows. Nothing here comes from the model, which does not exist
yet. The specification's rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - RMS error at 10 MS/s (% FS)
     - 0.4
     - 0.164
     - 0.167
     - 0.155
   * - RMS error at 2.5 MS/s (% FS)
     - 0.4
     - 0.285
     - 0.270
     - 0.313
   * - Worst cell of the DC pattern (mV)
     - 8
     - 3.44
     - 3.22
     - 3.53
   * - Droop over 20 us (mV)
     - 4
     - 0.23
     - 0.17
     - 0.81
   * - Differential phase margin, worst of write and read (deg), slow / fast
     - 55
     - 65.3 / 74.8
     - 65.5 / 74.1
     - 62.3 / 69.9
   * - Common-mode phase margin, worst of write and read (deg), slow / fast
     - 55
     - 64.9 / 71.9
     - 69.1 / 76.1
     - 57.5 / 62.8
   * - Output common mode after start-up (mV), slow / fast
     - 10
     - 0.9 / 1.4
     - 5.0 / 4.7
     - 4.5 / 4.8
   * - First read-back after start-up (mV), slow / fast
     - 8
     - 0.50 / 0.53
     - 0.67 / 0.72
     - 0.18 / 0.14
   * - Power at 10 MS/s (mW)
     - 1.2
     - 0.615
     -
     -
   * - Power at 2.5 MS/s (mW)
     - 0.4
     - 0.188
     -
     -

The pedestal, mean plus and minus three sigma over 30 fixed-seed mismatch
samples at tt, lies between -1.90 and -0.27 mV for a cell written at 0 V,
between -2.44 and -1.37 mV at +375 mV and between +2.80 and +4.04 mV at
-375 mV, against a limit of 6 mV.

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
     - 0.86
     - 0.26
   * - Change of a +375 mV cell from one read to the next (%)
     - 0.1
     - 0.094
     - 0.082
     - 0.044
   * - Gain error of the DC pattern, straight-line fit (%)
     - 0.15
     - -0.85
     - -0.81
     - -0.84
   * - Read-loop gain at 1 kHz (dB), slow / fast
     - 60
     - 68.1 / 65.8
     - 70.3 / 67.5
     - 57.2 / 57.7

The last two rows are not met and are listed in signoff/pending. The gain
error comes from charge that reaches the summing node during a read from
nets that move while it is read, above all the bit line, which starts each
read at the previous read's value (doc/notes, summing-line coupling). The
read-loop gain at ff_hot is taken at 1 kHz from an operating point in which
the floating summing nodes sit at 0.38 V (doc/notes, read-loop gain).

The noise estimate is 0.33 to 0.44 mV RMS differential: kT/C and switch
noise sampled in the write phase and OTA noise in the read phase, each
integrated from 100 kHz to 10 GHz. Below 100 kHz the write and the read of
one cell cancel the noise as a correlated double sample.

6 Layout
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

7 Typical curves
================

The read-back of a line at 10 MS/s at tt is shown below. The largest
errors follow a large change of the bit line between two reads, cell 0
above all, whose read starts with the bit line at the last written level.

.. image:: line_fast_tt.png

The loop gains at 10 MS/s at tt, from Middlebrook's double injection at the
OTA outputs, are shown below.

.. image:: loop_tt.png

Both figures are made by ``python3 doc/plots.py RUN_FOLDER LOOP_FOLDER`` from
the tt folders of line_fast (signoff run) and loop (speed 1, signoff sim)
named in section 5.

8 What was run and what was not
===============================

Run: every bench of signoff/spuram.toml at tt, ss_cold and ff_hot with the
extracted row, both modes where a row asks for them, 30 mismatch samples of
the pedestal at tt, the row's own configuration (DRC, LVS, extraction and
tracking at the three corners), and the planted faults. The crossed corners
and the mismatch runs outside CI are recorded in corners.rst and
mismatch.rst. At the twelve crossings every locked row was met, the row's
tracking too, and only the two open rows of the project's own missed; one
start-up read-back of 0.19 mV was refused there as a figure without its
unit, which the configuration now marks as printed in mV. Under mismatch
one of ten start-ups at tt ended 10.3 mV from vcm in each mode against
10 mV (doc/notes, output common mode under mismatch). Not run: trim codes other than 4, the model, the sequencer's
own bench, its reset test and its flow. The open rows are listed in
signoff/pending.
