.. 01-first-stage-gain.rst   OTA gain short of 66 dB

OTA gain short of 66 dB
=======================

Cause: a plain two-stage OTA reached only 52 to 63 dB, because sg13_lv NMOS
gives a gm/gds of 16 to 28 at L = 0.3 to 1 um.

Fix: the first-stage NMOS loads are cascoded and the second stage uses
L = 1 um. The gain is then 65.6 dB at tt and 59.5 dB at ff_hot, slow mode,
in the block bench; the last 0.5 dB at both corners is still open.

Figures: block-level AC decks of the OTA with its CMFB, schematic, with ideal
bias current sources; these decks are design aids and are not in the
repository. The store-level figures are in the datasheet.
