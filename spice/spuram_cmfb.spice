* ----------------------------------------------------------------------------
* spuram_cmfb.spice   continuous-time common-mode feedback amplifier
* ----------------------------------------------------------------------------

.subckt spuram_cmfb vdd vss outp outn vcm cmc nbias

* ----------------------------------------------------------------------------
* Output sense
* ----------------------------------------------------------------------------
XRS1  outp   sense  vss        rhigh w=0.5u  l=80u                   ; 220 kohm, light on the outputs
XRS2  outn   sense  vss        rhigh w=0.5u  l=80u                   ; 220 kohm, light on the outputs
XCS1  outp   sense  cap_cmim   w=8u    l=8u                           ; 100 fF bypass
XCS2  outn   sense  cap_cmim   w=8u    l=8u                           ; 100 fF bypass

* ----------------------------------------------------------------------------
* Local PMOS reference
* ----------------------------------------------------------------------------
XMR1  rfoot  nbias  vss   vss  sg13_lv_nmos w=2u    l=1u             ; Iu, copy of the nbias diode
XMR3  pref   pref   rfoot vss  sg13_lv_nmos w=4u    l=0.5u           ; stacked diode, holds XMR1 near the nbias Vds
XMR2  pref   pref   vdd   vdd  sg13_lv_pmos w=8u    l=1u             ; gm/ID 11, low tail headroom
XMC1  vcasn  pref   vdd   vdd  sg13_lv_pmos w=2u    l=1u             ; Iu/4
XMC2  vcasn  vcasn  cstk  vss  sg13_lv_nmos w=2.4u  l=1u             ; OTA cascode bias copy
XMC3  cstk   vcasn  vss   vss  sg13_lv_nmos w=0.6u  l=2u             ; OTA cascode bias copy

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
XMT   tail   pref   vdd   vdd  sg13_lv_pmos w=32u   l=1u   ng=4      ; 4 Iu tail
XM1   cmc    sense  tail  tail sg13_lv_pmos w=16u   l=0.5u ng=2      ; gm/ID 16, 20 uA, 0.32 mS, sets the CM offset
XM2   dump   vcm    tail  tail sg13_lv_pmos w=16u   l=0.5u ng=2      ; gm/ID 16, 20 uA, 0.32 mS
XM5   cmc    vcasn  dcas  vss  sg13_lv_nmos w=18.4u l=1u   ng=4      ; 0.58 of the OTA cascode, centres the output CM
XM3   dcas   cmc    vss   vss  sg13_lv_nmos w=12u   l=1u   ng=4      ; diode, 1/1.6 of each OTA load
XM4   dump   dump   vss   vss  sg13_lv_nmos w=12u   l=1u   ng=4      ; matches XM3

.ends spuram_cmfb
