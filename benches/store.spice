* ----------------------------------------------------------------------------
* store.spice   store with its source, load and trim code
* ----------------------------------------------------------------------------
* The deck provides vdd, ibias, vcmsrc, srcp, srcn, speed and the switch
* lines fb, sin, sout and sel0 to sel15.
.include $ROOT/spice/spuram_core.spice

* ----------------------------------------------------------------------------
* Store with its source and load
* ----------------------------------------------------------------------------
xdut   vdd 0 vinp vinn voutp voutn vcm ibias speed trim0 trim1 trim2
+      fb sin sout sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+      sel12 sel13 sel14 sel15
+      spuram_core

Rsrcp  srcp    vinp   1k
Rsrcn  srcn    vinn   1k
Rcm    vcmsrc  vcm    1k
XCLp   voutp   0      cap_cmim w=18.2u l=18.2u       ; 0.5 pF next stage
XCLn   voutn   0      cap_cmim w=18.2u l=18.2u       ; 0.5 pF next stage
Vtrim0 trim0   0      0
Vtrim1 trim1   0      0
Vtrim2 trim2   0      {vdd}
