.. 09-cosim-second-analysis.rst   d_cosim dead in a second analysis

d_cosim dead in a second analysis
=================================

Cause: in a deck holding the sequencer, any analysis after the first one
starts d_cosim with no inputs or outputs ("mismatched XSPICE/co-simulator
input counts: 5/0"), even after reset, and the logic no longer moves.

Fix: a deck with the sequencer runs one transient only. The line benches
run their .noise estimate from a second deck, with the switches held by
sources, through benches/run_decks.py.
