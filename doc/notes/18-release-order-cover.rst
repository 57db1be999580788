.. 18-release-order-cover.rst   a cover of the release order that could not fail

A cover of the release order that could not fail
================================================

Cause: the bench that delayed sel0's falling edge by 2 ns wrote 0 V into a
symmetric circuit, so both read-backs were zero whatever the order of bot
and sel. The cell also makes bot and sel from its one sel pin, so a late
pin releases the whole cell later, still in the right order.

Fix: single_high writes +375 mV into one cell and holds its read-back
error to 1.5 mV at every corner. With the cell's chains exchanged, so that
the select switch opens one delay unit before the bottom-plate switch, the
figure at tt went from 1.93 mV to 20.8 mV, because the select switch's
signal-dependent charge is then stored with the sample. The planted
circuit fault makes the same exchange in the schematic and the layout, and
with the extracted row and the cascoded OTA it gives 16.7 to 19.2 mV at the
three corners (signoff run, 2026-12-20), against 0.26 to 0.86 mV without
it.

Figures: signoff sim single_high at tt, schematic, before the OTA's input
cascodes, on the tree as built and on a copy with the exchange (a design
aid, not kept).
