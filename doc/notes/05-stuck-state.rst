.. 05-stuck-state.rst   OTA held at the rail with outputs at vdd

OTA held at the rail with outputs at vdd
========================================

Cause: with fb closed and both outputs near vdd, the summing nodes are at
vdd and turn the PMOS pair off. The first-stage outputs fall, the NMOS
second stage turns off, and the CMFB can only cut the loads. A block run
confirmed the outputs staying at 1.2 V with 14 uA in the OTA.

Fix: a PMOS bleed of Iu/10 into each first-stage output. Once the CMFB has
cut the loads the bleed lifts the first-stage outputs, the second stage
turns on and pulls the outputs down, and the loop recovers. The
startup_late bench starts from this state at every corner and mode.

Figures: block-level transient of the OTA with its CMFB from outputs at
vdd, schematic, every corner; in the store, the startup_late rows of
signoff run (datasheet section 5).
