.. 08-icarus-reset.rst   sequencer unknown after a reset held from time zero

Sequencer unknown after a reset held from time zero
===================================================

Cause: Icarus runs the reset branch of an always_ff block only on an edge
of rst_n. A reset held low from time zero gives no edge, so every register
stayed unknown, and no burst ever started in the first line bench.

Fix: every bench starts rst_n high and pulls it low at 1 ns. The reset
test of the sequencer, still to come, must fail on any unknown output.
