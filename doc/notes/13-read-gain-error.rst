.. 13-read-gain-error.rst   read-back gain error of about -0.6 %

Read-back gain error of about -0.6 %
====================================

Cause: the read loop's finite gain. A straight-line fit of sixteen DC
levels written and read back at tt gave a gain error of -0.52 % (-0.81 %
at ff_hot) with 5 uV of residual, 96 % of the RMS error. The input pair's
Cgd, multiplied by the first-stage gain, loaded the summing nodes, so the
read feedback factor was about 0.14 and the read loop gain about 250 at
tt and 133 at ff_hot. 1/(1 + T) accounts for 0.40 % and 0.75 % of the
error. The select switch's charge, carried into the sample through the
bottom-plate switch's junction, was taken for the cause at first and is
not it. The 3 um bottom-plate switches that followed helped because they
took capacitance off the summing nodes, which raised the feedback factor.

Fix: PMOS cascodes on the input pair's drains (note 16), which bring the
read loop gain to 61 to 72 dB at every corner and mode. The same fit of
the pattern bench then gives -0.18 % at tt, -0.24 % at ss_cold and
-0.32 % at ff_hot, worst cells 0.65, 0.86 and 1.06 mV. The finite-gain
share of that is about 0.04 % at tt. Most of the rest is charge coupled
into the summing node during the read by the switches' own parasitics and,
in the drawn row, by its wiring (note 17). At ff_hot a step of about 1 mV
that keeps the sign of the stored value above 125 mV was also seen.

Figures: before the fix, the pattern bench at tt and ff_hot with the fit
done outside the repository, and the loop bench (signoff sim), schematic.
After the fix, signoff sim signoff/spuram.toml pattern at the three
corners with the same fit, and the loop bench, schematic.
