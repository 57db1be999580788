.. 04-cm-offset.rst   output common mode 43 mV off

Output common mode 43 mV off
============================

Cause: the 9 um first-stage loads and the 3 um CMFB diode differed in
narrow-width threshold, and their drains sat at different voltages.

Fix: the loads are three 3 um fingers, like the diode, and the diode is
cascoded so both share one Vds. The rest of the offset came from the bias
block and the error amplifier's low gain (note 14).

Figures: block-level transient of the OTA with its CMFB, schematic, tt.
