* ----------------------------------------------------------------------------
* gmid_sweep.spice   gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.temp 27

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
.param vds = 0.45
vg   g   0  0
vdn  dn  0  {vds}
egp  gp  0  g  0  -1
vdp  dp  0  {-vds}

* ----------------------------------------------------------------------------
* Devices, width 5 um
* ----------------------------------------------------------------------------
XN1 dn g  0 0 sg13_lv_nmos w=5u l=0.13u ng=1
XN2 dn g  0 0 sg13_lv_nmos w=5u l=0.3u  ng=1
XN3 dn g  0 0 sg13_lv_nmos w=5u l=0.5u  ng=1
XN4 dn g  0 0 sg13_lv_nmos w=5u l=1u    ng=1
XN5 dn g  0 0 sg13_lv_nmos w=5u l=2u    ng=1
XP1 dp gp 0 0 sg13_lv_pmos w=5u l=0.13u ng=1
XP2 dp gp 0 0 sg13_lv_pmos w=5u l=0.3u  ng=1
XP3 dp gp 0 0 sg13_lv_pmos w=5u l=0.5u  ng=1
XP4 dp gp 0 0 sg13_lv_pmos w=5u l=1u    ng=1
XP5 dp gp 0 0 sg13_lv_pmos w=5u l=2u    ng=1

.control
set num_threads=1
save @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg]
save @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg]
save @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg]
save @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg]
save @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg]
save @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg]
save @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg]
save @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg]
save @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg]
save @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg]
dc vg 0 1.2 5m

wrdata sweep_n1.txt @n.xn1.nsg13_lv_nmos[ids] @n.xn1.nsg13_lv_nmos[gm] @n.xn1.nsg13_lv_nmos[gds] @n.xn1.nsg13_lv_nmos[cgg]
wrdata sweep_n2.txt @n.xn2.nsg13_lv_nmos[ids] @n.xn2.nsg13_lv_nmos[gm] @n.xn2.nsg13_lv_nmos[gds] @n.xn2.nsg13_lv_nmos[cgg]
wrdata sweep_n3.txt @n.xn3.nsg13_lv_nmos[ids] @n.xn3.nsg13_lv_nmos[gm] @n.xn3.nsg13_lv_nmos[gds] @n.xn3.nsg13_lv_nmos[cgg]
wrdata sweep_n4.txt @n.xn4.nsg13_lv_nmos[ids] @n.xn4.nsg13_lv_nmos[gm] @n.xn4.nsg13_lv_nmos[gds] @n.xn4.nsg13_lv_nmos[cgg]
wrdata sweep_n5.txt @n.xn5.nsg13_lv_nmos[ids] @n.xn5.nsg13_lv_nmos[gm] @n.xn5.nsg13_lv_nmos[gds] @n.xn5.nsg13_lv_nmos[cgg]
wrdata sweep_p1.txt @n.xp1.nsg13_lv_pmos[ids] @n.xp1.nsg13_lv_pmos[gm] @n.xp1.nsg13_lv_pmos[gds] @n.xp1.nsg13_lv_pmos[cgg]
wrdata sweep_p2.txt @n.xp2.nsg13_lv_pmos[ids] @n.xp2.nsg13_lv_pmos[gm] @n.xp2.nsg13_lv_pmos[gds] @n.xp2.nsg13_lv_pmos[cgg]
wrdata sweep_p3.txt @n.xp3.nsg13_lv_pmos[ids] @n.xp3.nsg13_lv_pmos[gm] @n.xp3.nsg13_lv_pmos[gds] @n.xp3.nsg13_lv_pmos[cgg]
wrdata sweep_p4.txt @n.xp4.nsg13_lv_pmos[ids] @n.xp4.nsg13_lv_pmos[gm] @n.xp4.nsg13_lv_pmos[gds] @n.xp4.nsg13_lv_pmos[cgg]
wrdata sweep_p5.txt @n.xp5.nsg13_lv_pmos[ids] @n.xp5.nsg13_lv_pmos[gm] @n.xp5.nsg13_lv_pmos[gds] @n.xp5.nsg13_lv_pmos[cgg]
quit
.endc
.end
