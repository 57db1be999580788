* ----------------------------------------------------------------------------
* spuram_core.spice   line store top level with estimated wire loads
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Metal2 at 0.3 um, about 0.09 fF/um to substrate and neighbours, on the
* wires outside the drawn row. The row's bit lines and its share of the
* summing nodes come from its extraction.
.subckt spuram_wires vss sump sumn voutp voutn nbias pbias cmc
Cwsp   sump   vss  6f       ; 60 um from the row to the OTA
Cwsn   sumn   vss  6f       ; 60 um from the row to the OTA
Cwop   voutp  vss  25f      ; 200 um to the row, CMFB and pin
Cwon   voutn  vss  25f      ; 200 um to the row, CMFB and pin
Cwnb   nbias  vss  10f      ; bias line to OTA and CMFB
Cwpb   pbias  vss  10f      ; bias line to the OTA and CMFB tails
Cwcm   cmc    vss  5f       ; CMFB output to the OTA
.ends spuram_wires

* ----------------------------------------------------------------------------
* Store
* ----------------------------------------------------------------------------
.subckt spuram_core vdd vss vinp vinn voutp voutn vcm ibias speed trim0 trim1 trim2
+ fb sin sout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15

* sump is the OTA's inverting input for voutp, so it goes to pin inn.
xbias  vdd vss ibias speed trim0 trim1 trim2 nbias pbias spuram_bias
xota   vdd vss sumn sump voutp voutn cmc nbias pbias spuram_ota
xcmfb  vdd vss voutp voutn vcm cmc nbias pbias spuram_cmfb
xrow   vdd vss vinp vinn voutp voutn sump sumn blp bln fb sin sout
+      sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+      spuram_row
xwire  vss sump sumn voutp voutn nbias pbias cmc spuram_wires

.ends spuram_core
