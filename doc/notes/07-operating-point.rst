.. 07-operating-point.rst   no operating point with the loop closed through the row

No operating point with the loop closed through the row
=======================================================

Cause: with the feedback switch closed and the row present, Newton
iteration, gmin stepping and source stepping all end in NaN, and the
default transient start of ngspice fails with "timestep too small". The
same store starts cleanly in a transient from zero node voltages.

Fix: transient benches start with uic and let the store power up with the
clock stopped. The .noise and AC benches take their operating point from
ngspice's transient start with every other method off
(optran 0 0 0 2n 2u 0). The loop bench injects its test voltage in series
at the OTA inputs and at cmc, instead of opening the loop with large
inductors, so that this transient start settles the closed loop.
