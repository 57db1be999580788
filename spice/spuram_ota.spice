* ----------------------------------------------------------------------------
* spuram_ota.spice   two-stage fully differential Miller OTA
* ----------------------------------------------------------------------------

.subckt spuram_ota vdd vss inp inn outp outn cmc nbias pbias

* ----------------------------------------------------------------------------
* Local PMOS reference and cascode bias
* ----------------------------------------------------------------------------
XMR1  pref   nbias  vss   vss  sg13_lv_nmos w=2u    l=1u             ; Iu, copy of the nbias diode
XMR2  pref   pref   vdd   vdd  sg13_lv_pmos w=4.5u  l=1u             ; gm/ID 8, 2.2 uA/um
XMC1  vcasn  pref   vdd   vdd  sg13_lv_pmos w=1.1u  l=1u             ; Iu/4
XMC2  vcasn  vcasn  cstk  vss  sg13_lv_nmos w=2.4u  l=1u             ; cascode Vgs at the cascodes' 1 uA/um
XMC3  cstk   vcasn  vss   vss  sg13_lv_nmos w=0.6u  l=2u             ; triode foot, loads at 0.13 to 0.22 V
XMC4  vcasp  pref   vdd   vdd  sg13_lv_pmos w=1.1u  l=1u             ; Iu/4
XMC5  vcasp  vcasn  vss   vss  sg13_lv_nmos w=0.6u  l=2u             ; copy of XMC3, PMOS cascode gate 0.1 to 0.2 V

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* Input pair bulks sit on the tail node, which buys about 60 mV of tail
* headroom at ss_cold for a 0.45 V input common mode.
XMT   tail   pbias  vdd   vdd  sg13_lv_pmos w=24u   l=1u   ng=4      ; 6 Iu trimmed tail
XM1   dp     inp    tail  tail sg13_lv_pmos w=32u   l=0.5u ng=4      ; gm/ID 15, 30 uA, 0.43 mS
XM2   dn     inn    tail  tail sg13_lv_pmos w=32u   l=0.5u ng=4      ; gm/ID 15, 30 uA, 0.43 mS

* The PMOS cascodes hold the pair's drains still, so the pair's Cgd is no
* longer multiplied by the first-stage gain onto the summing nodes. They
* share the pair's well.
XMP1  xp     vcasp  dp    tail sg13_lv_pmos w=32u   l=0.5u ng=4      ; the pair's size, gm/ID 14, 0.25 V left on the pair
XMP2  xn     vcasp  dn    tail sg13_lv_pmos w=32u   l=0.5u ng=4      ; the pair's size, gm/ID 14, 0.25 V left on the pair
XM5   xn     vcasn  ln    vss  sg13_lv_nmos w=32u   l=1u   ng=4      ; cascode, 1 uA/um, Vdsat 0.14 to 0.16 V at ff_hot
XM6   xp     vcasn  lp    vss  sg13_lv_nmos w=32u   l=1u   ng=4      ; cascode, 1 uA/um, Vdsat 0.14 to 0.16 V at ff_hot
XM3   ln     cmc    vss   vss  sg13_lv_nmos w=19.2u l=1u   ng=6      ; 0.75 of the CMFB diode, tail/2 plus bleed
XM4   lp     cmc    vss   vss  sg13_lv_nmos w=19.2u l=1u   ng=6      ; 0.75 of the CMFB diode, tail/2 plus bleed

* Bleed currents lift the first-stage outputs once the CMFB has cut the loads,
* which frees a stage stuck with both outputs at vdd.
XMB1  xn     pref   vdd   vdd  sg13_lv_pmos w=0.45u l=1u             ; Iu/10 bleed
XMB2  xp     pref   vdd   vdd  sg13_lv_pmos w=0.45u l=1u             ; Iu/10 bleed

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* The second stage runs at gm/ID 10 with L = 0.5 um, which lifts its Vgs
* (the first-stage output) to 0.27 V at ff_hot in slow mode, enough for
* the NMOS cascode and load below it.
XM7   outn   xn     vss   vss  sg13_lv_nmos w=16u   l=0.5u ng=4      ; gm/ID 10, 160 uA, 1.6 mS
XM8   outp   xp     vss   vss  sg13_lv_nmos w=16u   l=0.5u ng=4      ; gm/ID 10, 160 uA, 1.6 mS
XM9   outn   pref   vdd   vdd  sg13_lv_pmos w=68u   l=1u   ng=8      ; 15 Iu load
XM10  outp   pref   vdd   vdd  sg13_lv_pmos w=68u   l=1u   ng=8      ; 15 Iu load

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
XRZ1  xn     zn     vss        rppd  w=0.5u  l=2.6u                  ; 1.5 kohm, zero near p2
XRZ2  xp     zp     vss        rppd  w=0.5u  l=2.6u                  ; 1.5 kohm, zero near p2
XCC1  zn     outn   cap_cmim   w=25.8u l=25.8u                        ; 1.0 pF, 65 MHz with 0.43 mS
XCC2  zp     outp   cap_cmim   w=25.8u l=25.8u                        ; 1.0 pF, 65 MHz with 0.43 mS

.ends spuram_ota
