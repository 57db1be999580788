.. 33-copy-order.rst   extracted junctions that differed between the summing nodes

Extracted junctions that differed between the summing nodes
===========================================================

Cause: Magic gives the lumped diffusion of each summing node to one device
whose source and drain are both on that node, and the feedback switch's
two copies are such devices. With the NMOS copy drawn farther out, the
lump went to the NMOS copy on sump and to the PMOS copy on sumn, so the
extraction gave sump an n+ junction to vss and sumn a p+ junction to vdd
of the same area, although the two halves are mirror images. Their
charge differs as the summing nodes' common mode rises during a read, and
each read left the difference in the cell as an offset. With contacts
over the whole of the bottom-plate switches' summing-node strips the lump
grew from 3.85 to 11.13 pm2 (94.9 um of perimeter), and the offset per
read grew with it.

Fix: the PMOS copy is drawn farther out than the NMOS copy. The
extraction then gives the lump to the NMOS copy on both summing nodes.
Their stacks to Metal4 sit 0.15 um away from the axis, clear of the
neutralising line, which now runs past them.

The following table gives the read's offset per read, the part of the
change from one read to the next that does not follow the value, from
cells written at +375 and -375 mV and read three times, on the row with
the widened summing lines and an 8.0 um neutralising line.

============================  =========  =========  =========
Copies                        tt         ss_cold    ff_hot
============================  =========  =========  =========
NMOS copy farther out         +0.131 mV  +0.095 mV  +0.181 mV
PMOS copy farther out         -0.012 mV  -0.001 mV  -0.044 mV
============================  =========  =========  =========

On the row before the wider lines a design-aid run with the lumps
replaced by the kit model's own areas moved the offset per read from +21
to -11 uV at tt (doc/notes, switch edges).

Figures: signoff sim of the reread bench and of a copy of it at -375 mV
at each corner, extracted row, 2026-12-20; the copy at -375 mV and the
edited extraction are design aids and are not kept. The lumps are read
from signoff extract of the row.
