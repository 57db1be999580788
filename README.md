# spuram

spuram is an analog line store for IHP SG13G2 image-sensor chips. It holds
sixteen differential pixel samples between the column readout and the
processor, and reads them back within 0.4% of full scale at 10 MS/s, or at
2.5 MS/s with a quarter of the bias. The circuit is the offset-free
sample-and-hold of the analog RAM of CNN vision processors (Carmona et al.,
"A 0.5 um CMOS CNN Analog Random Access Memory Chip for Massive Image
Processing", section 3.1), built fully differential in 1.2 V sg13_lv devices.
Each cell's capacitor pair sits in the feedback loop of one shared OTA for
both the write and the read, so the OTA offset and the capacitor value
cancel.

```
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
```

## 1 Results

The figures below are from the whole store with the row extracted from its
layout (capacitance only), the OTA, CMFB and bias as schematics (kit
resistors and capacitors, estimated wire loads outside the row) and the
sequencer RTL in d_cosim, made by `signoff run signoff/spuram.toml` in one
`.ci/run` on a clean clone of commit ddc712a on 2026-12-20, and show
typical (tt, 1.2 V, 27 C). The model, sequencer and flow rows come from
the same run. The same run at ss_cold and ff_hot is in section 5 of
[doc/datasheet.rst](doc/datasheet.rst).

| Row | Figure at tt | Limit |
|---|---|---|
| Read-back error, 10 MS/s (line_fast) | 0.051 % FS | 0.4 % FS |
| Read-back error, 2.5 MS/s (line_slow) | 0.049 % FS | 0.4 % FS |
| Worst cell of the DC pattern (pattern) | 0.17 mV | 8 mV |
| Gain error of the DC pattern | -0.039 % | 0.15 % |
| First read of sixteen levels, seeded with four extremes (pattern) | 0.014 % FS | 0.1 % FS |
| History term, share of the previous read (pattern) | -0.002 % | 0.02 % |
| Change of a level from its first read to its second (pattern), open | -0.051 % | 0.05 % |
| Change of a +375 mV cell per read (reread), positive where it shrinks | +0.025 % | 0.05 % |
| Pedestal, mean plus and minus three sigma of 30 samples | -0.88 to +0.78 mV | 6 mV |
| Phase margin, differential loop, worst configuration and mode | 62.1 deg | 55 deg |
| Phase margin, common-mode loop, worst configuration and mode | 66.3 deg | 55 deg |
| Read-loop gain at its plateau, worst mode | 65.7 dB | 60 dB |
| Output common mode after start-up, worst mode | 1.1 mV | 10 mV |
| Power of the store at 10 MS/s (transistors) | 0.67 mW | 1.2 mW |
| Power of the store at 2.5 MS/s (transistors) | 0.20 mW | 0.4 mW |
| Model against transistors, RMS error at 10 MS/s | 0.0053 % FS | 0.1 % FS |
| Model SNDR over 1024 samples (stretch) | 57.3 dB | 45 dB |
| Sequencer bench failures, reset test unknown outputs | 0, 0 | 0, 0 |
| Sequencer flow: route violations, worst setup and hold slack | 0, 0.027 ns, 0.155 ns | 0, 0, 0 |
| Sequencer power at 80 MHz, clock running (flow report) | 0.43 mW | none |

The store's power is the supply current of the transistor line bench,
while the sequencer's comes from the flow's power report with every input
toggling 0.1 times per cycle, and is not simulated as transistors. Every
row of the specification is met at tt, ss_cold and ff_hot in that run,
with the row extracted, and the four planted faults are caught. One row of
the project's own is open: the change of a level from its first read to
its second, tightened to 0.05 % so that four reads move a value by 0.2 %
at most, is -0.051 % at tt and +0.071 % at ff_hot. It stands in
[signoff/pending](signoff/pending), which CI prints, so the store's
configuration ends in SIGNOFF OPEN and the drawn row's in SIGNOFF PASS.
In the reread bench's three reads, a read of a +375 mV cell changes it by
0.025 % at most: the feedback and bottom-plate drivers take the write's
and the read's level-dependent charge out at their cause, and a drawn
neutralising line on each summing node cancels the read's coupling. A
cell read more than three times is not bounded by that figure (section 10
of the datasheet). The drawn row passes DRC and LVS in its own
configuration, `signoff/spuram_row.toml`, where the tracking of its
nearest and farthest cells and the break-before-make of its input and
output switches are shown, and the resistance of its bit and summing
lines to the far cell is held under a twentieth of the switches' in the
same path.

## 2 Commands

The main job runs the line bench at typical and prints its error:

    make line

The tests, which CI runs (`.ci/run`), build everything, run the unit tests of
the measurements and then the whole sign-off on every configuration in
signoff/:

    make check

Both install what they need first (`tools/setup.sh`: Debian and PyPI
packages). The chip image provides ngspice 45 with d_cosim, Icarus Verilog,
KLayout, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, which no
registry serves.

## 3 Sign-off

`signoff` is a tool the project needs: it runs the benches at every corner
and holds each figure to the specification's limits, which are locked in
signoff/spuram.limits.toml. Its last line is the verdict. Only SIGNOFF PASS
is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

## 4 Layout of the repository

| Path | Contents |
|---|---|
| spice/ | the blocks: spuram_ota, spuram_cmfb, spuram_bias, spuram_row, and spuram_core above them |
| rtl/ | spuram_sequencer.sv, the access sequencer |
| flow/ | the sequencer's OpenROAD flow (`make flow`): settings, constraints, run script and report parser |
| model/ | spuram_model.sv, the real-number model of the store, with its one-cell and line testbenches |
| layout/ | spuram_row.py, which draws the row as a unit array, and the script of its picture |
| benches/ | ngspice decks of every row, the sequencer's Icarus testbenches, and the Python that runs and measures them |
| gmid/ | the gm/ID sweep and the script that makes its tables |
| signoff/ | the sign-off configurations of the store and of the drawn row, their locked limits, the pending list, and the crossed-corner and mismatch sweeps (signoff/sweeps/, run by `make corners` and `make mismatch`, outside CI) |
| doc/ | datasheet, design review table, sweep results, run times and design notes |
| tests/ | unit tests of the measurements, with their cases, and the planted faults (tests/faults/) |
