* ----------------------------------------------------------------------------
* spuram_bias.spice   bias mirror with speed and tail-trim legs
* ----------------------------------------------------------------------------
*
* nbias is the gate of a 2u/1u NMOS carrying the unit current Iu, which is
* 10 uA with speed high and 2.5 uA with speed low. pbias is the gate of a
* 4u/1u PMOS carrying Iu (12 + trim)/16, Iu at the nominal code 4.

.subckt spuram_bias vdd vss ibias speed trim0 trim1 trim2 nbias pbias

* ----------------------------------------------------------------------------
* Speed decode
* ----------------------------------------------------------------------------
XMspn  slow  speed vss   vss  sg13_lv_nmos w=0.3u l=0.13u    ; static logic, minimum
XMspp  slow  speed vdd   vdd  sg13_lv_pmos w=0.6u l=0.13u    ; static logic, 2x for mobility

* ----------------------------------------------------------------------------
* Reference diode, one leg fast, four legs slow
* ----------------------------------------------------------------------------
* The switches sit in the drains, so the diode's gate sees the pin directly
* and a leg that is off has no current at all.
XMd0   leg0  ibias vss   vss  sg13_lv_nmos w=2u l=1u         ; unit device, Iu per leg
XMd1   leg1  ibias vss   vss  sg13_lv_nmos w=2u l=1u         ; slow leg
XMd2   leg2  ibias vss   vss  sg13_lv_nmos w=2u l=1u         ; slow leg
XMd3   leg3  ibias vss   vss  sg13_lv_nmos w=2u l=1u         ; slow leg
XMs0   ibias vdd   leg0  vss  sg13_lv_nmos w=1u l=0.13u      ; always on, matches the slow legs' drop
XMs1   ibias slow  leg1  vss  sg13_lv_nmos w=1u l=0.13u      ; 30 mV drop at 10 uA
XMs2   ibias slow  leg2  vss  sg13_lv_nmos w=1u l=0.13u      ; 30 mV drop at 10 uA
XMs3   ibias slow  leg3  vss  sg13_lv_nmos w=1u l=0.13u      ; 30 mV drop at 10 uA

* ----------------------------------------------------------------------------
* Gate line filter
* ----------------------------------------------------------------------------
* A MOS in triode stands in for a poly resistor here, because rhigh on
* this high-impedance node stalled ngspice's source stepping.
XMf    ibias vdd   nbias vss  sg13_lv_nmos w=0.3u l=4u       ; about 130 kohm, no DC current
XCf    nbias vss        cap_cmim w=25u l=25u                 ; 1 pF, pole near 1 MHz on diode noise

* ----------------------------------------------------------------------------
* Trimmed PMOS reference
* ----------------------------------------------------------------------------
* The PMOS diode is four 4u/1u units and carries 4 Iu (12 + trim)/16, Iu per
* unit at the nominal code. Base and trim2 legs are whole 2u units, so the
* nominal code copies the reference diode exactly; trim0 and trim1 are
* narrower and only move the off-nominal codes.
XMt    tbase nbias vss   vss  sg13_lv_nmos w=6u l=1u ng=3    ; base, 3 Iu
XMt0   tleg0 nbias vss   vss  sg13_lv_nmos w=0.5u l=1u       ; trim0, Iu/4
XMt1   tleg1 nbias vss   vss  sg13_lv_nmos w=1u l=1u         ; trim1, Iu/2
XMt2   tleg2 nbias vss   vss  sg13_lv_nmos w=2u l=1u         ; trim2, Iu
XMu    pbias vdd   tbase vss  sg13_lv_nmos w=6u l=0.13u      ; always on, matches the trim switches
XMu0   pbias trim0 tleg0 vss  sg13_lv_nmos w=2u l=0.13u      ; 10 mV drop
XMu1   pbias trim1 tleg1 vss  sg13_lv_nmos w=2u l=0.13u      ; 10 mV drop
XMu2   pbias trim2 tleg2 vss  sg13_lv_nmos w=2u l=0.13u      ; 10 mV drop
XMp    pbias pbias vdd   vdd  sg13_lv_pmos w=16u l=1u ng=4   ; four 4u/1u units, Iu each

.ends spuram_bias
