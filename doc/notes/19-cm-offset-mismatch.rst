.. 19-cm-offset-mismatch.rst   output common mode over 10 mV under mismatch

Output common mode over 10 mV under mismatch
============================================

Cause: the CMFB error amplifier has diode loads, so the output common mode
settles where the error pair's half tail current equals the current that
the CMFB diode must carry for the OTA loads to sink the first-stage tail
and bleed. Every ratio error between those currents is referred to the
sense node through the tail current over the pair's gm, about 1 mV for
each percent. The CMFB tail was mirrored from nbias through its own 2u/1u
NMOS copy and PMOS diode, while the OTA tail comes from the bias block's
trimmed pbias. The two tails drifted apart with each mismatched device in
both chains. With fixed-seed mismatch at tt the common-mode error after a
ramp from zero supply spread from 0.23 to 10.3 mV over ten samples in each
mode (4.2 mV of sigma), and one sample exceeded the 10 mV of the start-up
row in both modes (10.30 mV slow, 10.29 mV fast).

A design-aid DC run (not kept in the project) placed a 1 mV source in
series with each gate of the OTA, CMFB and bias, with the OTA closed in
unity gain at tt in slow mode, and weighted each output shift by the kit's threshold
and current-factor sigma for that device's area. It gave 5.4 mV of sigma
in total (5.4 mV in fast mode too), with the largest terms listed in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Sensitivity (mV/mV)
     - Sigma at the output (mV)
   * - CMFB XMR1, nbias copy of the CMFB tail reference
     - 1.34
     - 3.7
   * - CMFB XM3, diode against the OTA loads
     - -2.04
     - 2.3
   * - bias XMt and XMt2, trimmed pbias reference
     - -1.08, -0.36
     - 1.7, 1.0
   * - CMFB XMR2, local PMOS reference
     - 1.41
     - 1.1
   * - OTA XM3 and XM4, loads, each
     - 1.02
     - 0.9
   * - CMFB XM1 and XM2, error pair, each
     - -1.01, 1.00
     - 0.8
   * - CMFB XMT, OTA XMT and bias XMp, tails and pbias diode
     - -1.66, 1.18, -1.17
     - 0.7, 0.6, 0.7

The cascode XM5 adds 0.13 mV. By the same weights, four times the area of
the error pair and its diode alone would cut the sigma by less than a tenth,
because the reference chains dominate.

Fix: the CMFB tail is eight 4u/1u units on pbias, the size of the pbias
diode's own units, so the two tails share one reference and keep their
ratio through the bias block and the trim. The local PMOS reference stays for the cascode
bias only. The tail carries 8 Iu instead of 4 Iu, so that the pair and
the diodes could double in area at the same current density: the pair is
32u/0.5u and the diodes 25.6u/1u in 3.2u fingers (4/3 of each OTA load),
with XM5 at 40u to set the diode's Vds and centre the nominal point. The
design-aid run then gave 2.5 mV of sigma (2.7 mV in fast mode), led by the diode against the
OTA loads (1.6 mV and 0.9 mV for each load). The larger diode also raises
the pole at cmc, and the larger pair only lowers the sense divider's high
frequency gain, so the common-mode margin rose at every corner. The extra
tail current costs about 44 uA of idle current in fast mode and 13 uA in
slow mode at tt.

Figures: ten fixed-seed samples at tt from ``signoff sim
signoff/sweeps/mismatch.toml startup --corner tt``, extracted row with the
other blocks as schematics, before and after the fix, are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Worst, slow (mV)
     - Worst, fast (mV)
     - Sigma, slow / fast (mV)
     - Nominal, slow / fast (mV)
   * - before
     - 10.30 (sample 3)
     - 10.29 (sample 3)
     - 4.2 / 4.3
     - 0.95 / 1.39
   * - after
     - 5.98 (sample 5)
     - 4.69 (sample 5)
     - 2.2 / 2.4
     - 0.66 / 1.12

The locked rows that the change touches, from ``signoff sim
signoff/spuram.toml`` on the extracted row with the other blocks as
schematics, are given in the following table as slow / fast. The figures
before the fix are those of datasheet section 5, and the ff_hot loop was
run again before the change with the same result.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Common-mode phase margin (deg), loop, before
     - 55
     - 64.9 / 71.9
     - 69.1 / 76.1
     - 57.5 / 62.8
   * - Common-mode phase margin (deg), loop, after
     - 55
     - 67.0 / 75.1
     - 70.8 / 78.5
     - 59.6 / 65.6
   * - Output common mode after start-up (mV), startup, after
     - 10
     - 0.66 / 1.12
     - 0.76 / 3.23
     - 1.48 / 0.06
   * - Output common mode from outputs at vdd (mV), startup_late, after
     - 10
     - 0.66 / 1.12
     - 0.76 / 3.23
     - 1.48 / 0.06
   * - First read-back after start-up (mV), startup, after
     - 8
     - 0.49 / 0.53
     - 0.65 / 0.71
     - 0.18 / 0.14

At tt, ``signoff sim signoff/spuram.toml line_fast line_slow`` on the
extracted row gave the figures in the following table, with those before
the fix taken from datasheet section 5.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - After
   * - RMS error at 10 MS/s (% FS)
     - 0.4
     - 0.164
     - 0.164
   * - RMS error at 2.5 MS/s (% FS)
     - 0.4
     - 0.285
     - 0.284
   * - Power at 10 MS/s (mW)
     - 1.2
     - 0.615
     - 0.668
   * - Power at 2.5 MS/s (mW)
     - 0.4
     - 0.188
     - 0.204

The full ``make mismatch`` was run again after the fix (2026-12-20,
doc/mismatch.rst): the worst output common mode over ten samples is
5.98 mV in slow mode and 4.69 mV in fast mode, and the worst line error
0.178 % FS.
