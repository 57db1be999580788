.. 06-bias-filter-convergence.rst   rhigh in the bias filter stalled ngspice

rhigh in the bias filter stalled ngspice
========================================

Cause: the first bias block filtered nbias through a 27 kohm rhigh. With
the row and OTA joined, every operating point of the store ended with NaN
on every node and "trouble with node ibias"; with an ideal resistor in its
place, source stepping converged.

Fix: the filter resistor is a long NMOS in triode (0.3/4 um, about
130 kohm), which carries no DC current either.
