.. 13-read-gain-error.rst   read-back gain error of about -0.6 %

Read-back gain error of about -0.6 %
====================================

Cause: when sel_k opens at the end of a write, its channel charge lands on
the cell's floating top plate and bottom plate together, whose capacitance
to ground is only some 70 fF. The pair jumps by a signal-dependent amount,
90 mV differential for a 0.3 V sample at tt. The read then returns the
bottom plate to the summing node, and the bottom-plate switch's junction
and overlap (about 6 fF) carry that step into the sample, 3% of it, so the
output came back 0.56% small. This error dominated every read-back row and
took line_slow to 0.44 % FS at ff_hot.

Fix, in part: the bottom-plate switches are 3 um instead of 4.5 um, which
brought line_slow at ff_hot to 0.37 % FS and line_fast at tt from 0.22 to
0.19 % FS (signoff run, schematic), with every error row met at the three
corners. R_bot rises to about 1.25 kohm at
ss_cold, over the 1 kohm switch target. Swapping the switch's drain and source
changed nothing. A fuller fix would hold the top plate's jump down, with
capacitance of its own or dummy switches, or take it out of the bottom
plate's parasitic; both are still to be tried.

Figures: the 90 mV jump and the 3% share come from the startup bench at tt
with the cell's plates probed (signoff sim, schematic); the line figures
from signoff run, schematic.
