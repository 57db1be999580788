.. 11-row-timing.rst   sout late against sel in the row

sout late against sel in the row
================================

Cause: one weak long-channel stage drove both output-switch inverters, so
sout arrived about 0.2 ns after sel.

Fix: the last sout delay stage was widened and the first three shortened.
The order fb, bot, sel and sout, fb holds at tt, ss_cold and ff_hot with
steps of at least 0.36 ns; bot to sout reaches 0.63 ns at ss_cold.

Figures: a row-level deck driving the row's control inputs with 0.1 ns
edges, schematic, at the three corners; a design aid, not in the
repository.
