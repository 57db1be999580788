.. 24-neutralisation.rst   neutralisation of the read's gain term in the drawn row

Neutralisation of the read's gain term
======================================

1 Design
--------

A read holds the charge of each summing node from fb opening to the read
instant, so a net coupled to it by Cx that moves by dVx in that time moves
the result by -Cx dVx / C. With the bit line precharged, the own bit line
and the own output both move by the read value, and their coupling is one
gain term. Each output now runs a Metal4 line of 5.8 um beside the opposite
summing line, 0.3 um from it over the vss band. Because the two outputs move
by opposite values, its capacitance to the opposite summing node cancels the
own side's coupling. The line crosses the axis on Metal3 between the
feedback switches and the first cell, and the two halves are mirror images
apart from the two crossing columns.

Each summing node also carries a copy of the feedback switch (4/0.13 um NMOS
and 2/0.13 um PMOS) with both ends on the node and its gates on the opposite
fb lines. When fb opens, the copy turns on and takes back the channel charge
that the switch releases into the node.

The input and output drivers are break-before-make. Each drives its switch
through a NAND of its pin and the pin delayed by two units, as the feedback
driver does, so each switch opens at once and closes only after its delay.

2 Couplings
-----------

The following table gives the wire capacitance from sump to each group of
nets in the extraction, before and after. sumn is its mirror image within
0.05 fF.

.. list-table::
   :header-rows: 1

   * - Nets
     - Before (fF)
     - After (fF)
   * - Own side's top plates, 16 cells
     - 1.34
     - 1.34
   * - Own side's bottom plates, 16 cells
     - 1.92
     - 1.93
   * - Other side's plates
     - 1.05
     - 1.05
   * - Bottom-plate and select lines
     - 1.81
     - 1.84
   * - Own bit line
     - 0.35
     - 0.40
   * - Own output
     - 0.13
     - 0.15
   * - Opposite output
     - 0
     - 0.93 (1.00 with the 5.8 um line)
   * - Other nets, fb lines included
     - 0.08
     - 0.16
   * - All nets but vss and vdd
     - 6.68
     - 7.79
   * - vss
     - 61.70
     - 62.42

The neutralising line adds 0.165 fF for each micrometre of its length, and
its route 0.04 fF. The feedback switch copies and their vias add 0.05 fF to
the own bit line.

3 What the gain term holds
--------------------------

Without the neutralisation the DC pattern gave a gain error of -0.591 % at
tt, -0.631 % at ss_cold and -0.569 % at ff_hot on the extracted row.
Capacitance from each summing node to the opposite output moves it by 0.494
% per fF at tt. With every wire capacitance from the summing nodes to nets
other than vss and vdd moved to vss, it was -0.305 %, so the wiring held
about half of the term. The feedback switch's own coupling is not the rest:
a copy with its gates tied off, from each summing node to the opposite
output, moved the error by 0.001 % at tt on the extracted row and 0.004 % at
ff_hot on the schematic, so no such copy is drawn. On the schematic row the
pattern gave -0.291, -0.334 and -0.496 %, and -0.217 % at tt with an ideal
amplifier of 80 dB in place of the OTA.

A line sized on the pattern alone over-corrects every later read of the same
cell. With 1.16 fF to the opposite output the pattern gave -0.009, -0.060
and +0.062 %, but the loss per read was -0.135, -0.163 and -0.201 %, so each
read grew the stored value. The loss per read sees the read alone, while the
pattern also holds an error of the write. Most of that error is charge that
the feedback switch releases into the floating summing node as fb opens, of
which a share that depends on the level stays in the cell when bot opens.
Half-size copies of the switch on the summing nodes moved the pattern by
+0.047 % at tt and +0.108 % at ss_cold and the loss per read by less than
0.01 %. With the copies drawn at half size and a line of 5 um the pattern
gave -0.176, -0.194 and -0.132 % and the loss per read +0.020, -0.027 and
-0.029 %. Full-size copies moved the pattern by another +0.066, +0.123 and
+0.009 %. Each read also leaves its own offset of about 0.3 mV in the cell,
0.08 % of the +375 mV of the reread bench, which the loss per read counts
and the pattern's fit does not.

4 Sizes
-------

The copies have the feedback switch's own sizes, because at half size the
pattern stayed beyond -0.15 % at tt and ss_cold. The line's length is set
between the pattern, which needs more capacitance, and the loss per read,
which needs less. Over the three corners the pattern bounds it from about
5.0 um and the loss per read to about 5.7 um. 5.4 um leaves 0.037 % to the
pattern's limit and 0.028 % to the loss per read's. The write's share
spreads over the corners, so a line that takes the pattern toward zero takes
the loss per read past its limit at ff_hot.

Once the control pins' stubs took the read's offset out of the loss per
read (note 28), the line was lengthened to 5.8 um, 1.00 fF to the
opposite summing node. The pattern then gave -0.106, -0.029 and -0.051 %
and the loss per read -0.035, -0.055 and -0.070 % at tt, ss_cold and
ff_hot, which leaves 0.044 % to the pattern's limit and 0.030 % to the
loss per read's. The summing node gains 1.1 fF of
wire to switching nets and 0.7 fF to vss. The copies' gates, which are on
during a read, add about 14 fF, a few percent of the node's capacitance, by
hand from the kit's oxide capacitance.

Magic gives one copy finger on each summing node the whole diffusion area of
the node (as = 3.85 pm2, ps = 46.5 um) and the other two none, for which the
kit's model then computes its own. A design-aid run with the model's own
areas for all four copies gave the same pattern figure at tt (-0.177 %
against -0.176 %, half-size copies).

5 Results
---------

The following table gives the rows that the change bears on, on the
extracted row after the change, with the 5.4 um line and before the pins'
stubs of note 28. The datasheet gives the figures of the final row.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Pattern gain error (%)
     - -0.113
     - -0.087
     - -0.101
     - +/-0.15
   * - Worst cell of the pattern (mV)
     - 0.67
     - 0.52
     - 0.72
     - 8
   * - Pattern offset (mV)
     - 0.32
     - 0.25
     - 0.36
     - none
   * - Loss per read (%)
     - -0.020
     - -0.050
     - -0.072
     - +/-0.1
   * - One cell at +375 mV, read-back error (mV)
     - 0.29
     - 0.15
     - 0.03
     - 1.5
   * - Line at 10 MS/s, RMS error (% FS)
     - 0.070
     - 0.061
     - 0.080
     - 0.4
   * - Break-before-make, sout open to sin closing (ns)
     - 0.60
     - 0.68
     - 0.60
     - above 0
   * - Break-before-make, sin open to sout closing (ns)
     - 0.54
     - 0.60
     - 0.55
     - above 0

The break-before-make rows give the time from the opening switch's gates
reaching 10 % and 90 % of the supply to the closing switch's gates leaving
them, with the two pins driven on the same instant. Before the change a
reset, which raises sin and lowers sout together, closed the input switch
0.07 to 0.09 ns after the pin and opened the output switch 1.0 to 1.2 ns
after it. The feedback, bottom-plate and select drivers are unchanged, and
their steps stay at 0.39 to 0.55 ns.

Figures: pattern, reread, single_high and line_fast from signoff sim of each
bench at each corner, extracted row. The composition runs of section 3 are
the pattern and reread decks of those signoff sim runs, run again by ngspice
with the extracted netlist edited or with the row's extraction of another
stage swapped in, and the schematic ones from signoff sim --schematic; all
are design aids that are not kept. Couplings from signoff extract of the row
before and after. Break-before-make and edge steps from a row-level deck
with cell 0 only and 0.1 ns edges on the control pins, schematic, at the
three corners, a design aid that is not kept.