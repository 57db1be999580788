.. 02-tail-headroom.rst   OTA tail in triode at tt

OTA tail in triode at tt
========================

Cause: with the input pair bulks at vdd, the pair needed 0.49 V of Vsg at
vcm = 0.45 V, leaving 0.21 V across the tail, which then carried 55 uA
instead of 60 uA in triode.

Fix: the input pair bulks are tied to the tail node, which gives back about
60 mV of tail headroom. The CMFB pair has the same connection.

Figures: operating point of the OTA in a block-level deck, schematic, tt.
