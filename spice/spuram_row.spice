* ----------------------------------------------------------------------------
* spuram_row.spice   sixteen differential cells, switches and drivers
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* cell
* ----------------------------------------------------------------------------
.subckt spuram_cell vdd vss blp bln sump sumn sel

* bottom-plate delay, one unit
XMd1n   d1    sel   vss   vss   sg13_lv_nmos  w=0.3u   l=0.55u  ng=1        ; delay unit, long L tracks over corners
XMd1p   d1    sel   vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.55u  ng=1
XMd2n   d2    d1    vss   vss   sg13_lv_nmos  w=0.3u   l=0.55u  ng=1
XMd2p   d2    d1    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.55u  ng=1

* bottom-plate driver
XMb1n   d2b   d2    vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XMb1p   d2b   d2    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMb2n   bot   d2b   vss   vss   sg13_lv_nmos  w=3u     l=0.13u  ng=3        ; fast fall, so bot's charge splits by capacitance, not by the select switch
XMb2p   bot   d2b   vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1        ; two 4.5 um gates, rise near 0.1 ns

* select delay, one more unit
XMd3n   d3    d2    vss   vss   sg13_lv_nmos  w=0.3u   l=0.55u  ng=1
XMd3p   d3    d2    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.55u  ng=1
XMd4n   d4    d3    vss   vss   sg13_lv_nmos  w=0.3u   l=0.55u  ng=1
XMd4p   d4    d3    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.55u  ng=1

* select driver
XMs1n   d4b   d4    vss   vss   sg13_lv_nmos  w=0.5u   l=0.13u  ng=1
XMs1p   d4b   d4    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMs2n   seln  d4b   vss   vss   sg13_lv_nmos  w=2u     l=0.13u  ng=2
XMs2p   seln  d4b   vdd   vdd   sg13_lv_pmos  w=4u     l=0.13u  ng=2
XMs3n   selp  d4    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1        ; one stage less, sized to meet seln
XMs3p   selp  d4    vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1

* select switches
XMspn   blp   seln  topp  vss   sg13_lv_nmos  w=9.5u   l=0.45u  ng=2        ; 0.9 kohm at 0.65 V with the PMOS, ss_cold
XMspp   blp   selp  topp  vdd   sg13_lv_pmos  w=14.5u  l=0.2u   ng=2        ; PMOS carries 0.6 to 0.65 V
XMsnn   bln   seln  topn  vss   sg13_lv_nmos  w=9.5u   l=0.45u  ng=2
XMsnp   bln   selp  topn  vdd   sg13_lv_pmos  w=14.5u  l=0.2u   ng=2

* storage, two 100 fF units per side
XCp1    topp  botp  cap_cmim      w=8.11u  l=8.11u
XCp2    topp  botp  cap_cmim      w=8.11u  l=8.11u
XCn1    topn  botn  cap_cmim      w=8.11u  l=8.11u
XCn2    topn  botn  cap_cmim      w=8.11u  l=8.11u

* bottom-plate switches
XMbp    sump  bot   botp  vss   sg13_lv_nmos  w=4.5u   l=0.3u   ng=2        ; 0.85 kohm at vcm, ss_cold, for the tracking bound
XMbn    sumn  bot   botn  vss   sg13_lv_nmos  w=4.5u   l=0.3u   ng=2

.ends spuram_cell

* ----------------------------------------------------------------------------
* row
* ----------------------------------------------------------------------------
* The bit lines stay pins, labelled on metal, so that benches reach them on
* the extracted row.
.subckt spuram_row vdd vss inp inn outp outn sump sumn blp bln fb sin sout
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15

* cells
Xcell0   vdd vss blp bln sump sumn sel0    spuram_cell
Xcell1   vdd vss blp bln sump sumn sel1    spuram_cell
Xcell2   vdd vss blp bln sump sumn sel2    spuram_cell
Xcell3   vdd vss blp bln sump sumn sel3    spuram_cell
Xcell4   vdd vss blp bln sump sumn sel4    spuram_cell
Xcell5   vdd vss blp bln sump sumn sel5    spuram_cell
Xcell6   vdd vss blp bln sump sumn sel6    spuram_cell
Xcell7   vdd vss blp bln sump sumn sel7    spuram_cell
Xcell8   vdd vss blp bln sump sumn sel8    spuram_cell
Xcell9   vdd vss blp bln sump sumn sel9    spuram_cell
Xcell10  vdd vss blp bln sump sumn sel10   spuram_cell
Xcell11  vdd vss blp bln sump sumn sel11   spuram_cell
Xcell12  vdd vss blp bln sump sumn sel12   spuram_cell
Xcell13  vdd vss blp bln sump sumn sel13   spuram_cell
Xcell14  vdd vss blp bln sump sumn sel14   spuram_cell
Xcell15  vdd vss blp bln sump sumn sel15   spuram_cell

* input switches
XMinpn  blp   sinn  inp   vss   sg13_lv_nmos  w=38u    l=0.45u  ng=8        ; 0.22 kohm at 0.65 V with the PMOS, ss_cold; the lag's largest term
XMinpp  blp   sinp  inp   vdd   sg13_lv_pmos  w=57u    l=0.2u   ng=12       ; fingers of the select switch's height
XMinnn  bln   sinn  inn   vss   sg13_lv_nmos  w=38u    l=0.45u  ng=8
XMinnp  bln   sinp  inn   vdd   sg13_lv_pmos  w=57u    l=0.2u   ng=12

* output switches
XMoutpn blp   soutn outp  vss   sg13_lv_nmos  w=18u    l=0.45u  ng=4        ; 0.49 kohm at 0.65 V, ss_cold, bit-line pole near 1 GHz
XMoutpp blp   soutp outp  vdd   sg13_lv_pmos  w=27u    l=0.2u   ng=4
XMoutnn bln   soutn outn  vss   sg13_lv_nmos  w=18u    l=0.45u  ng=4
XMoutnp bln   soutp outn  vdd   sg13_lv_pmos  w=27u    l=0.2u   ng=4

* feedback switches
XMfbpn  sump  fbn   outp  vss   sg13_lv_nmos  w=4u     l=0.13u  ng=2        ; 1.45 kohm at vcm, ss_cold, write-loop pole near 350 MHz
XMfbpp  sump  fbp   outp  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1        ; conducts when the outputs start high
XMfbnn  sumn  fbn   outn  vss   sg13_lv_nmos  w=4u     l=0.13u  ng=2
XMfbnp  sumn  fbp   outn  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1

* feedback switch copies, both ends on the summing node, on the opposite fb line
XMfdpn  sump  fbp   sump  vss   sg13_lv_nmos  w=4u     l=0.13u  ng=2        ; XMfbpn's size, takes back its channel charge as fb opens
XMfdpp  sump  fbn   sump  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1        ; XMfbpp's size
XMfdnn  sumn  fbp   sumn  vss   sg13_lv_nmos  w=4u     l=0.13u  ng=2
XMfdnp  sumn  fbn   sumn  vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1

* The neutralising capacitance is drawn wire only: each output runs a
* Metal4 line of 8.0 um beside the opposite summing line, 1.36 fF in the
* extraction. It has no device, so schematic benches leave it out.

* input close delay, two units
XMi1n   i1    sin   vss   vss   sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
XMi1p   i1    sin   vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.5u   ng=1
XMi2n   i2    i1    vss   vss   sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
XMi2p   i2    i1    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.5u   ng=1
XMi3n   i3    i2    vss   vss   sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
XMi3p   i3    i2    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.5u   ng=1
XMi4n   i4    i3    vss   vss   sg13_lv_nmos  w=0.6u   l=0.55u  ng=1
XMi4p   i4    i3    vdd   vdd   sg13_lv_pmos  w=1.2u   l=0.55u  ng=1

* input driver, opens at once and closes after the delay
XMi5n   ix    sin   is    vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XMi6n   is    i4    vss   vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XMi5p   ix    sin   vdd   vdd   sg13_lv_pmos  w=3u     l=0.13u  ng=1
XMi6p   ix    i4    vdd   vdd   sg13_lv_pmos  w=3u     l=0.13u  ng=1
XMi7n   sinn  ix    vss   vss   sg13_lv_nmos  w=7u     l=0.13u  ng=4        ; edge kept with the wider input switches
XMi7p   sinn  ix    vdd   vdd   sg13_lv_pmos  w=14u    l=0.13u  ng=4
XMi8n   ixb   ix    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMi8p   ixb   ix    vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMi9n   sinp  ixb   vss   vss   sg13_lv_nmos  w=5u     l=0.13u  ng=4
XMi9p   sinp  ixb   vdd   vdd   sg13_lv_pmos  w=10u    l=0.13u  ng=4

* output close delay, two units
XMo1n   o1    sout  vss   vss   sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
XMo1p   o1    sout  vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.5u   ng=1
XMo2n   o2    o1    vss   vss   sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
XMo2p   o2    o1    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.5u   ng=1
XMo3n   o3    o2    vss   vss   sg13_lv_nmos  w=0.3u   l=0.5u   ng=1
XMo3p   o3    o2    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.5u   ng=1
XMo4n   o4    o3    vss   vss   sg13_lv_nmos  w=0.6u   l=0.55u  ng=1
XMo4p   o4    o3    vdd   vdd   sg13_lv_pmos  w=1.2u   l=0.55u  ng=1

* output driver, opens at once and closes after the delay
XMo5n   ox    sout  os    vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XMo6n   os    o4    vss   vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1
XMo5p   ox    sout  vdd   vdd   sg13_lv_pmos  w=3u     l=0.13u  ng=1
XMo6p   ox    o4    vdd   vdd   sg13_lv_pmos  w=3u     l=0.13u  ng=1
XMo7n   soutn ox    vss   vss   sg13_lv_nmos  w=6u     l=0.13u  ng=4
XMo7p   soutn ox    vdd   vdd   sg13_lv_pmos  w=12u    l=0.13u  ng=4
XMo8n   oxb   ox    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMo8p   oxb   ox    vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMo9n   soutp oxb   vss   vss   sg13_lv_nmos  w=3u     l=0.13u  ng=2
XMo9p   soutp oxb   vdd   vdd   sg13_lv_pmos  w=6u     l=0.13u  ng=2

* feedback close delay, three units
XMf1n   f1    fb    vss   vss   sg13_lv_nmos  w=0.3u   l=0.65u  ng=1
XMf1p   f1    fb    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.65u  ng=1
XMf2n   f2    f1    vss   vss   sg13_lv_nmos  w=0.3u   l=0.65u  ng=1
XMf2p   f2    f1    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.65u  ng=1
XMf3n   f3    f2    vss   vss   sg13_lv_nmos  w=0.3u   l=0.65u  ng=1
XMf3p   f3    f2    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.65u  ng=1
XMf4n   f4    f3    vss   vss   sg13_lv_nmos  w=0.3u   l=0.65u  ng=1
XMf4p   f4    f3    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.65u  ng=1
XMf5n   f5    f4    vss   vss   sg13_lv_nmos  w=0.3u   l=0.65u  ng=1
XMf5p   f5    f4    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.65u  ng=1
XMf6n   f6    f5    vss   vss   sg13_lv_nmos  w=0.3u   l=0.65u  ng=1
XMf6p   f6    f5    vdd   vdd   sg13_lv_pmos  w=0.6u   l=0.65u  ng=1

* feedback driver, opens at once and closes after the delay
XMf7n   fx    fb    fs    vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMf8n   fs    f6    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMf7p   fx    fb    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMf8p   fx    f6    vdd   vdd   sg13_lv_pmos  w=1u     l=0.13u  ng=1
XMf9n   fbn   fx    vss   vss   sg13_lv_nmos  w=1u     l=0.13u  ng=1
XMf9p   fbn   fx    vdd   vdd   sg13_lv_pmos  w=2u     l=0.13u  ng=1
XMf10n  fxb   fx    vss   vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1        ; fbp's extra stage kept fast, so fbp meets fbn
XMf10p  fxb   fx    vdd   vdd   sg13_lv_pmos  w=3u     l=0.13u  ng=1
XMf11n  fbp   fxb   vss   vss   sg13_lv_nmos  w=1.5u   l=0.13u  ng=1        ; NMOS copies turn on as the NMOS switch turns off
XMf11p  fbp   fxb   vdd   vdd   sg13_lv_pmos  w=3u     l=0.13u  ng=1

.ends spuram_row
