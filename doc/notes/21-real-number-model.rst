.. 21-real-number-model.rst   the real-number model and where its terms come from

The real-number model and where its terms come from
===================================================

spuram_model (model/spuram_model.sv) follows the sample-and-hold of
section 3.1 of Carmona et al., "A 0.5 um CMOS CNN Analog Random Access
Memory Chip for Massive Image Processing". A write stores the differential
input less the OTA offset, plus the pedestal and one draw of the sampled
noise, when fb opens with sin closed and the cell selected. A read joins
the cell when sel and sout are closed with fb open, and the output settles
toward the held value plus the offset, scaled by the read loop's finite
gain 1/(1 + 1/T), so the offset cancels. Settling is one pole at the
extracted bandwidth, with each 50 ps step held to the extracted slew rate.
The outputs sit at vcm plus and minus half the offset while fb is closed.
A held value moves toward zero at the droop rate, and each read takes the
loss per read from it. The supply, bias, speed and trim pins do nothing,
because every parameter is extracted at one corner and one speed.

Edges that the sequencer issues on one clock tick arrive in the model in
one time step. The model takes them in the order that the row's drivers
give them (fb opens, the cell switches move, fb closes), so a write takes
the cell that was selected before the step. A read with fb closed shorts
the pair and clears it, and two joined cells read back their mean, as
two equal capacitors in the loop would.

1 Read terms beyond the loop gain
---------------------------------

In a read the summing node is a virtual ground whose charge sets the
output, and charge coupled into it by wiring and switch parasitics from
nets that move during the read stays in the result. Two such nets move:

* the output, which moves from the reset level to the value read, so its
  share scales with that value (READ_GAIN_ERROR);
* the bit line, whose share scales with its step from where the read found
  it (BITLINE_SHARE). The model takes that level from the output while
  sout was closed, from the input while sin was closed, and otherwise from
  where the last of the two left it.

The sequencer precharges the bit line to the output's reset level through
sout before every join, so every step is the value less one constant and
the bit line's share acts as part of the read gain. Both terms and the
pedestal come from the pedestal deck, which writes 0, +375 and -375 mV
and reads them in that order, with the bit line's level taken as the
output as fb opens. Because the deck's steps follow its levels, it cannot
tell the two shares apart, and a fit of all three terms would split the
gain between them at random. The fit (read_terms in benches/model.py)
therefore folds the bit line's share into the gain error whenever the part
of the steps that the levels do not explain is under a tenth of the
levels' spread. It then fits the pedestal and gain error alone and reports
the share as zero, and the pedestal takes up the share times the reset
level, under a microvolt. Decks whose steps do not follow their levels are
fitted for all three terms. The fit's gain error holds the finite loop
gain, which the model applies on its own, so 1/T is added back to
READ_GAIN_ERROR.

Before the precharge the bit line started at the input for the first read
of a burst and at the previous read-back for the others. The pedestal
deck's steps of +375, +375 and -750 mV then separated the three terms, and
without them the model read the line at 0.053 % FS against 0.164 % FS on
the transistors at tt.

2 Parameters
------------

The parameters and the deck that gives each are listed in the following
table. All come from the store at the bench's corner with the row
extracted, in fast mode.

=================  ==========================  ======================================
Parameter          Deck                        Taken as
=================  ==========================  ======================================
LOOP_GAIN          model_loop (loop_read at    differential read-loop gain at 1 kHz,
                   speed 1)                    Middlebrook
BANDWIDTH_HZ       pedestal                    20 % to 5 % of the +375 mV read's step
                                               left, ln 4 time constants
SLEW_V_PER_S       pedestal                    steepest 1 ns slope between 10 % and
                                               90 % of the same step
OFFSET_V           pedestal                    output in reset before that read
PEDESTAL_V,        pedestal                    fit of the three read-backs against
READ_GAIN_ERROR                                the level, the bit line's share
                                               included
BITLINE_SHARE      pedestal                    0, folded into READ_GAIN_ERROR
LOSS_PER_READ      reread                      largest change between three reads of
                                               +375 mV
DROOP_V_PER_S      droop                       change over 20 us with the bit line at
                                               the opposite full scale
NOISE_V            noise_fast                  write and read .noise estimates in
                                               quadrature, drawn once at the write
=================  ==========================  ======================================

The loop gain at 1 kHz is lower than at a read's own time scale (doc/notes,
read-loop gain). The model's finite-gain term is therefore slightly too
large, and the fit takes up the difference in READ_GAIN_ERROR.

3 Bench
-------

benches/model.py runs the block decks and the transistor line
(benches/line_fast.spice) side by side, then the model on the same tone
through model/spuram_line_tb.sv, which holds the sequencer RTL and the
model with the line bench's request times. Both errors are RMS over the sixteen
cells. The transistors' error takes the .noise estimate in quadrature, as
the line_fast bench does, and the model's has its drawn noise in the
samples. The SNDR run writes and reads 64 bursts of a tone of 113 cycles
in 1024 samples (113 is prime). Its input runs on a time that stops
between write bursts, so every burst continues the phase of the one before
and the 1024 written samples are one tone sampled at 10 MS/s.

The figures at tt with the precharged read are given in the following
table, with the row extracted. The droop deck as committed cuts a read of
the cell it holds (doc/notes, droop deck), which makes its droop rate and
the model's error far too large. The second column takes the droop rate
from a copy of that deck with its clock stops corrected, and the bench's
other parameters and transistor line unchanged.

============================  ==============  ==============
Figure                        droop deck as   droop deck
                              committed       corrected
============================  ==============  ==============
agreement_pct (% FS)          0.1753          0.0054
sndr_db                       51.5            57.5
transistor_error_pct (% FS)   0.2174          0.2174
model_error_pct (% FS)        0.3926          0.2120
loop_gain_db                  65.8            65.8
bandwidth_mhz                 30.2            30.2
slew_v_per_us                 39.3            39.3
offset_mv                     -0.133          -0.133
pedestal_mv                   0.244           0.244
read_gain_error_pct           -0.576          -0.576
bitline_share_pct             0 (folded)      0 (folded)
loss_per_read_pct             0.429           0.429
droop_mv_per_us               0.972           0.0013
noise_mv                      0.382           0.382
============================  ==============  ==============

The read gain error of -0.576 % is close to the sum of the two shares
before the precharge, -0.246 % and -0.313 %. A read leaves its own error in
the cell, so the loss per read has grown with it, from 0.079 % to 0.429 %.

The figures at the three corners before the precharge are given in the
following table, with the row extracted, from the tree in which the line
and reread decks apply the sequencer's skew bound (doc/notes, sequencer
flow) and the CMFB tail hangs on pbias (doc/notes, output common mode
under mismatch).

============================  ==========  ==========  ==========
Figure                        tt          ss_cold     ff_hot
============================  ==========  ==========  ==========
agreement_pct (% FS)          0.0008      0.0200      0.0019
sndr_db                       56.1        57.0        54.9
transistor_error_pct (% FS)   0.1684      0.1852      0.1675
model_error_pct (% FS)        0.1676      0.1651      0.1656
loop_gain_db                  65.8        67.5        57.5
bandwidth_mhz                 30.2        27.7        32.1
slew_v_per_us                 39.3        36.7        39.8
offset_mv                     -0.109      -0.094      -0.127
pedestal_mv                   0.168       0.128       0.208
read_gain_error_pct           -0.246      -0.281      -0.160
bitline_share_pct             -0.313      -0.270      -0.356
loss_per_read_pct             0.079       0.069       0.055
droop_mv_per_us               0.0115      0.0083      0.0442
noise_mv                      0.382       0.349       0.442
============================  ==========  ==========  ==========

One bench run takes 10 to 10.5 min of CPU, of which the transistor line is
5.8 min and the five block decks 4.6 min (loop 74 s, noise 49 s,
pedestal 83 s, reread 78 s, droop 86 s). The line, the loop and noise
decks and the three cell decks run as three parallel chains, so the bench
takes about 6 min of wall time. The model runs take under 10 s.

4 Limits of the model
---------------------

Before the precharge, a second read burst of the pedestal deck's three
cells, run once as a design aid, moved their read-backs by -1.1, -1.6 and
+2.9 mV, which neither the loss per read (0.08 to 0.09 %) nor the bit
line's share explained. The model holds one loss per read for every read
and describes one read per write best. The model
has no tracking lag or aperture, because its input is sampled at the fb
edge itself, and no nonlinearity. Slow mode needs its own parameters, which
the bench does not extract.

Figures: with the precharge, signoff sim signoff/spuram.toml model
--corner tt, extracted row, with the other blocks as schematics, and for
the corrected droop deck the same decks' data with the model run by hand.
Before the precharge, signoff run signoff/spuram.toml (tt) and signoff sim
signoff/spuram.toml model (ss_cold, ff_hot), 2026-12-20, extracted row.
The figure without the read terms and the second read burst come from the
same decks' data with the model run by hand and a copy of the pedestal
deck with two read bursts, design aids that are not kept.
