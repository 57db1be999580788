* ----------------------------------------------------------------------------
* spuram_cmfb.spice   continuous-time common-mode feedback amplifier
* ----------------------------------------------------------------------------

.subckt spuram_cmfb vdd vss outp outn vcm cmc nbias pbias

* ----------------------------------------------------------------------------
* Output sense
* ----------------------------------------------------------------------------
XRS1  outp   sense  vss        rhigh w=0.5u  l=80u                   ; 220 kohm, light on the outputs
XRS2  outn   sense  vss        rhigh w=0.5u  l=80u                   ; 220 kohm, light on the outputs
XCS1  outp   sense  cap_cmim   w=8u    l=8u                           ; 100 fF bypass
XCS2  outn   sense  cap_cmim   w=8u    l=8u                           ; 100 fF bypass

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
XMR1  rfoot  nbias  vss   vss  sg13_lv_nmos w=2u    l=1u             ; Iu, copy of the nbias diode
XMR3  pref   pref   rfoot vss  sg13_lv_nmos w=4u    l=0.5u           ; stacked diode, holds XMR1 near the nbias Vds
XMR2  pref   pref   vdd   vdd  sg13_lv_pmos w=8u    l=1u             ; local PMOS reference
XMC1  vcasn  pref   vdd   vdd  sg13_lv_pmos w=2u    l=1u             ; Iu/4
XMC2  vcasn  vcasn  cstk  vss  sg13_lv_nmos w=2.4u  l=1u             ; OTA cascode bias copy
XMC3  cstk   vcasn  vss   vss  sg13_lv_nmos w=0.6u  l=2u             ; OTA cascode bias copy

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The tail hangs on pbias beside the OTA tail, so the two tails keep their
* ratio through the bias block and the trim. A tail of its own, mirrored
* from nbias, set most of the output CM spread under mismatch.
XMT   tail   pbias  vdd   vdd  sg13_lv_pmos w=32u   l=1u   ng=8      ; 8 Iu, eight 4u units of the pbias diode
XM1   cmc    sense  tail  tail sg13_lv_pmos w=32u   l=0.5u ng=4      ; gm/ID 20, 40 uA, sigma Vt 0.55 mV
XM2   dump   vcm    tail  tail sg13_lv_pmos w=32u   l=0.5u ng=4      ; gm/ID 20, 40 uA, sigma Vt 0.55 mV
XM5   cmc    vcasn  dcas  vss  sg13_lv_nmos w=40u   l=1u   ng=8      ; 1.25 of the OTA cascode, centres the output CM
XM3   dcas   cmc    vss   vss  sg13_lv_nmos w=25.6u l=1u   ng=8      ; diode, 4/3 of each OTA load in 3.2u fingers
XM4   dump   dump   vss   vss  sg13_lv_nmos w=25.6u l=1u   ng=8      ; matches XM3

.ends spuram_cmfb
