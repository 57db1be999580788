.. 03-cascode-ff-hot.rst   first-stage cascode in triode at ff_hot

First-stage cascode in triode at ff_hot
=======================================

Cause: the first-stage output sits at the second stage Vgs, only 0.31 V at
ff_hot, so the cascode had 86 mV across it.

Fix: a wider triode foot under the cascode bias diode holds the loads at
about 0.17 V, and the cascode uses L = 1 um.

Figures: operating point of the OTA in a block-level deck, schematic,
ff_hot.
