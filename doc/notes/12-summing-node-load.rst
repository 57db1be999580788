.. 12-summing-node-load.rst   summing node parasitic over budget

Summing node parasitic over budget
==================================

Cause: with 5.5 um bottom-plate switches the row alone put 82 fF on each
summing node, before the OTA gate and wiring.

Fix: bottom-plate switches of 4.5 um and select switches of 9.5/14.5 um
bring the row share to 68 fF with one cell selected, while R_bot stays
under 1 kohm at vcm and tau at 0.613 ns at ss_cold.

Figures: row-level AC decks at 1 MHz and a switch-resistance sweep,
schematic, ss_cold; design aids, not in the repository.
