.. 16-read-loop-gain.rst   read-loop gain short of 60 dB

Read-loop gain short of 60 dB
=============================

Cause: the 32/0.5 um PMOS input pair drained straight into the
high-impedance first-stage outputs, so its Cgd was multiplied by the
first-stage gain onto the summing nodes. The read feedback factor fell to
about 0.14, and the read-configuration DC loop gain was 48 to 50 dB at tt
and ss_cold and 42.5 to 43.4 dB at ff_hot, against 58 to 70 dB in the
write configuration. More first-stage gain cannot reach 60 dB, because
the loop gain then tends to A2 C / Cgd.

Fix: PMOS cascodes of the pair's own size (XMP1, XMP2) are placed between
the pair's drains and the first-stage outputs, in the pair's well. Their
gate vcasp comes from a copy of the triode foot in the OTA's cascode bias
(XMC4, XMC5) and sits at 0.10 to 0.20 V. With the pair cascoded, the
NMOS cascode and load set the first-stage gain, and at ff_hot they had too
little room, because the first-stage output sat at 0.21 V in slow mode.
Three more changes were needed:

1. The second stage is 16/0.5 um at gm/ID 10 instead of 46/1 um, which
   lifts the first-stage output to 0.27 V at ff_hot in slow mode and
   0.39 V in fast mode.
2. The NMOS cascodes are 32/1 um at 1 uA/um and the loads 19.2/1 um in
   3.2 um fingers, both with a lower Vdsat. The CMFB's diode and its
   dump device were scaled with them, and its cascode copy was sized to
   centre the output common mode between ss_cold and ff_hot as in note
   14. When the CMFB's tail later moved to pbias and its pair and diodes
   were doubled (note 19), the loads became 0.75 of the CMFB diode
   (19.2 against 25.6 um) and the CMFB cascode 40/1 um, 1.25 of the OTA
   cascode.
3. Both copies of the NMOS cascode bias (OTA and CMFB) use a 2.4/1 um
   diode and a 0.6/2 um foot, which puts the loads at 0.13 to 0.22 V.

Longer loads were tried and dropped, because the larger gate load on cmc
took the common-mode phase margin at ff_hot down to 47.7 degrees. Wider
cascodes gained nothing.

The loop figures before and after the fix are given in the following
table, as slow / fast mode. The phase margins are the worst of the write
and read configurations.

========  ==================  ==================  ================  ================
Corner    Read DC gain, dB    Read DC gain, dB    DM margin, deg    CM margin, deg
          before              after               after             after
========  ==================  ==================  ================  ================
tt        49.2 / 48.3         69.6 / 68.0         66.5 / 76.6       65.3 / 72.0
ss_cold   50.6 / 49.5         71.6 / 69.5         67.0 / 76.5       69.4 / 75.5
ff_hot    42.5 / 43.4         61.2 / 62.5         63.4 / 71.5       57.9 / 62.8
========  ==================  ==================  ================  ================

The headroom of the first stage in the read configuration is given in the
following table, as Vds / Vdsat in mV from the PSP model's Vdsat.

====================  ==============  ==============  ==============  ==============
Device                ss_cold slow    ss_cold fast    ff_hot slow     ff_hot fast
====================  ==============  ==============  ==============  ==============
input pair XM1        280 / 109       252 / 133       275 / 141       245 / 169
PMOS cascode XMP1     189 / 110       214 / 135       204 / 143       236 / 171
NMOS cascode XM6      279 / 105       311 / 117       125 / 139       167 / 157
NMOS load XM4         127 / 110       189 / 130       146 / 144       219 / 170
====================  ==============  ==============  ==============  ==============

The store-level rows after the fix are given in the following table, as
tt / ss_cold / ff_hot. Start-up figures are the worst of both modes and of
the ramped and the late start.

==========================================  ========================  ==========
Row                                         After the fix             Limit
==========================================  ========================  ==========
Read-back error, 10 MS/s (% FS)             0.082 / 0.110 / 0.118     0.4
Read-back error, 2.5 MS/s (% FS)            0.075 / 0.107 / 0.212     0.4
Worst cell of the DC pattern (mV)           0.65 / 0.86 / 1.06        8
Output common mode after start-up (mV)      1.4 / 5.0 / 4.8           10
First read-back after start-up (mV)         0.52 / 0.73 / 0.44        8
Droop over 20 us (mV)                       0.027 / 0.019 / 1.12      4
Power at 10 and 2.5 MS/s, tt (mW)           0.613 and 0.188           1.2, 0.4
==========================================  ========================  ==========

ff_hot in slow mode is the tight case. Its NMOS cascode sits 14 mV under
Vdsat, and its read gain has 1.2 dB of margin.

Note that the loop bench takes its DC figure at 1 kHz, where the read
feedback factor is lower than at the read's own time scale. At ff_hot in
slow mode it is 0.31 at 1 kHz and 0.48 above 100 kHz. The OTA input
accounts for 39 fF of the 229 fF difference per side (the pair's Cgd still
sees the small swing left on the cascode source at 1 kHz). The rest comes
from the row side of the summing node. It is nearly the same at ff and
27 C (0.32 at 1 kHz), so it is not junction or channel leakage, and it was
not traced further.

Figures: the loop rows from signoff sim signoff/spuram.toml loop at tt,
ss_cold and ff_hot, schematic, before and after the change, and the
store-level rows from signoff sim of pattern, line_fast, line_slow,
startup, startup_late and droop at the same corners, schematic. The
headroom, the feedback factor and the OTA input capacitance come from
copies of the loop deck with operating-point and AC probes added,
schematic; these are design aids and are not in the repository.

With the drawn row the loop bench reads 57.2 dB in slow mode and 57.7 dB
in fast mode at ff_hot, against 60.1 and 62.0 dB with the same row's
schematic, and 65.8 dB or more at tt and ss_cold. In the read
configuration the summing nodes have no DC path but leakage, so their
level comes from the bench's transient start: 0.38 V with the extracted
row against 0.47 V with the schematic, and at ff_hot the loop's phase at
1 kHz is lifted to +49 degrees by a zero below it. In a read the summing
nodes start from the reset level near vcm. The bench now takes the read
configuration at that level and the gain at its plateau, where the row of
the project's own is met at every corner (note 27).

Figures, drawn row: signoff sim signoff/spuram.toml loop at tt, ss_cold
and ff_hot, extracted row, and at ff_hot with --schematic, 2026-12-20.
