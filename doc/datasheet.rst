.. ----------------------------------------------------------------------------
.. datasheet.rst   spuram analog line store, first-cut datasheet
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
with the access sequencer in SystemVerilog.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - spuram_ota
     - two-stage fully differential Miller OTA, PMOS input pair, cascoded
       first-stage loads, 1 pF Miller capacitors with 1.5 kohm rppd
       nulling resistors, Iu/10 bleed into each first-stage output
   * - spuram_cmfb
     - 220 kohm rhigh sense resistors with 100 fF bypass, PMOS error pair
       at 4 Iu, cascoded diode output cmc
   * - spuram_bias
     - mirror of the 10 uA reference at pin ibias, four legs in slow mode,
       trimmed PMOS reference (12 + code)/16
   * - spuram_row
     - sixteen cells, input, output and feedback transmission gates, and
       every switch driver with its ordering delays
   * - spuram_core
     - the four blocks and the estimated wire loads
   * - spuram_sequencer
     - write and read bursts of sixteen slots from an 80 MHz clock

2 Pins
======

The pins of spuram_core and of the sequencer are listed in the following
table. The row also brings out its bit lines (blp, bln) so that the level
above holds their estimated wire load until the row is drawn.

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

The figures below come from the schematic (transistors with the kit's
resistors and capacitors and the estimated wire loads, the sequencer RTL in
d_cosim), made by ``signoff run signoff/spuram.toml`` on 2026-12-19. The
noise estimate from .noise is included in the error rows. Nothing here comes
from an extracted layout or from the model, neither of which exists yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - RMS error at 10 MS/s (% FS)
     - 0.4
     - 0.193
     - 0.204
     - 0.285
   * - RMS error at 2.5 MS/s (% FS)
     - 0.4
     - 0.167
     - 0.180
     - 0.367
   * - Worst cell of the DC pattern (mV)
     - 8
     - 1.93
     - 2.01
     - 2.60
   * - Droop over 20 us (mV)
     - 4
     - 0.022
     - 0.021
     - 1.12
   * - Differential phase margin, worst of write and read (deg), slow / fast
     - 55
     - 70.2 / 80.0
     - 70.8 / 80.2
     - 66.6 / 73.8
   * - Common-mode phase margin, worst of write and read (deg), slow / fast
     - 55
     - 66.2 / 73.3
     - 71.0 / 78.1
     - 60.2 / 66.2
   * - Output common mode after start-up (mV), slow / fast
     - 10
     - 1.0 / 0.1
     - 3.3 / 4.4
     - 5.1 / 4.7
   * - First read-back after start-up (mV), slow / fast
     - 8
     - 1.41 / 1.54
     - 1.51 / 1.63
     - 2.00 / 1.88
   * - Power at 10 MS/s (mW)
     - 1.2
     - 0.609
     - 
     - 
   * - Power at 2.5 MS/s (mW)
     - 0.4
     - 0.187
     - 
     - 

The pedestal, mean plus and minus three sigma over 30 fixed-seed mismatch
samples at tt, lies between -0.56 and +0.64 mV against a limit of 6 mV. The
own rows of the project hold too: a select edge 2 ns late moves the stored
value by less than 1 nV, and a start with both outputs and both summing
nodes at vdd and ibias arriving after the supply recovers to the same common
mode and read-back as the ramped start-up, at every corner and in both
modes.

The noise estimate is 0.35 to 0.42 mV RMS differential: kT/C and switch
noise sampled in the write phase and OTA noise in the read phase, each
integrated from 100 kHz to 10 GHz. Below 100 kHz the write and the read of
one cell cancel the noise as a correlated double sample.

6 Typical curves
================

The read-back of a line at 10 MS/s at tt is shown below. The error follows
the sample with the opposite sign, a gain error of about -0.4% that
dominates the error rows at every corner. It comes from the select switch's
charge moving the floating cell in hold, which the bottom-plate switch's
junction carries into the sample (doc/notes, read-back gain error).

.. image:: line_fast_tt.png

The loop gains at 10 MS/s at tt, from Middlebrook's double injection at the
OTA outputs, are shown below. Below about 50 kHz the read configuration
reads lower than the write, because its operating point comes from a
transient start with the summing nodes held only by the cell's charge.

.. image:: loop_tt.png

Both figures are made by ``python3 doc/plots.py RUN_FOLDER LOOP_FOLDER`` from
the tt folders of line_fast and loop (speed 1) of a sign-off run.

7 What was run and what was not
===============================

Run: every bench of signoff/spuram.toml at tt, ss_cold and ff_hot, both
modes where a row asks for them, and 30 mismatch samples of the pedestal at
tt. Not run: the sf and fs corners, mismatch beyond the pedestal, trim codes
other than 4, the model, the sequencer's own bench, its reset test and its
flow, and any layout. The open rows are listed in signoff/pending.
