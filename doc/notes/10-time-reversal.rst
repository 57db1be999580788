.. 10-time-reversal.rst   time reversal in the Icarus shim

Time reversal in the Icarus shim
================================

Cause: with a digital oscillator feeding d_cosim directly, 8 of 30 pedestal
runs stopped with "time reversal in Icarus Shim VPI", because a clock event
reached Icarus before the analog solver had accepted that time point and
the solver then stepped back.

Fix: the gated digital clock goes out through a dac_bridge and back in
through the adc_bridge, so d_cosim sees its edges only at accepted analog
time points. All 30 pedestal runs then completed.

Figures: signoff sim signoff/spuram.toml pedestal --corner tt, schematic.
