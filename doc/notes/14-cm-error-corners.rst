.. 14-cm-error-corners.rst   output common mode 39 mV off at ff_hot

Output common mode 39 mV off at ff_hot
======================================

Cause: the CMFB error amplifier has diode loads, so the output common mode
moves by the current it must correct divided by its transconductance. Three
currents did not match: the trimmed first-stage tail against the loads that
copy the CMFB diode, the Iu/10 bleed that the loads also sink, and, worst,
the bias block's trimmed PMOS reference, whose NMOS legs were 0.25 um
fingers against a 2 um reference diode. Narrow-width threshold shift made
that reference 40% high at ff_hot. The first whole run gave 18.6 mV at tt,
22 mV at ss_cold and 38.7 mV at ff_hot against 10 mV.

Fix, in three recorded steps, each checked with the startup bench:
1. Error pair at 4 Iu and 16 um (0.32 mS) with the diode ratio halved:
   18.6 to 12.2 mV at tt.
2. Bias legs of whole 2 um units at the nominal code, PMOS reference of four
   units: 38.7 to 0.7 mV at ff_hot, 10.0 mV at ss_cold.
3. OTA loads at 1.6 times the CMFB diode (3.2 um fingers), so that the
   nominal point carries tail/2 plus the bleed: at most 5.1 mV at every
   corner and mode.

Figures: signoff run for the first set and signoff sim of the startup
bench at each step, schematic.
