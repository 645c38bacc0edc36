* ==============================================================================
* tdc_norm.sp  --  TDC normalisation: CK in the line, REF's fall samples it
* ==============================================================================
* Set by the bench script in bench.inc: corner, the tdc cell, tck (CK
* period), tclk (divider clock period), tstop. vdd comes with the corner.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param edge=80p           $ FB and REF edges as from a driving stage
.param ckedge=40p         $ CK and clk edges near 1 GHz
.param rsrc=200           $ driving stage output resistance
.param tramp=0.25n        $ supply ramp, up before CK's first edge
.csparam tstop={tstop}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The counter's TSPC outputs and its read latches have no DC path while
* clk and the read pulse are low, so an operating point rests
* on junction leakage and fails when cold (ss, -40 C). The run therefore
* starts from 0 V on every node (uic) with the supply ramping up, as the
* chip powers up; every input starts low.
Vdd    vdd   0     pwl(0 0 {tramp} {vdd})
Vss    vss   0     0
Vref   refs  0     pulse(0 {vdd} 2n {edge} {edge} {10n-edge} 20n)
Rref   refs  ref   {rsrc}
* FB rises 0.8 ns after REF, as in lock; sel_ck high, so it samples nothing
Vfb    fbs   0     pulse(0 {vdd} 22.8n {edge} {edge} 4n 20n)
Rfb    fbs   fb    {rsrc}
Vck    cks   0     pulse(0 {vdd} 0.3n {ckedge} {ckedge} {tck/2-ckedge} {tck})
Rck    cks   ck    {rsrc}
Vclk   clks  0     pulse(0 {vdd} 1.5n {ckedge} {ckedge} {tclk/2-ckedge} {tclk})
Rclk   clks  clk   {rsrc}
Vsel   sels  0     pwl(0 0 {tramp} {vdd})
Rsel   sels  sel_ck {rsrc}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xtdc   vdd vss ref fb ck sel_ck clk
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+      c0 c1 c2 c3 c4 stale tdc

* outputs: about 20 um of Metal2 each to the logic's input register
XCwt0     t0     vss cparasitic c=2f
XCwt1     t1     vss cparasitic c=2f
XCwt2     t2     vss cparasitic c=2f
XCwt3     t3     vss cparasitic c=2f
XCwt4     t4     vss cparasitic c=2f
XCwt5     t5     vss cparasitic c=2f
XCwt6     t6     vss cparasitic c=2f
XCwt7     t7     vss cparasitic c=2f
XCwt8     t8     vss cparasitic c=2f
XCwt9     t9     vss cparasitic c=2f
XCwt10    t10    vss cparasitic c=2f
XCwt11    t11    vss cparasitic c=2f
XCwt12    t12    vss cparasitic c=2f
XCwt13    t13    vss cparasitic c=2f
XCwt14    t14    vss cparasitic c=2f
XCwt15    t15    vss cparasitic c=2f
XCwt16    t16    vss cparasitic c=2f
XCwt17    t17    vss cparasitic c=2f
XCwt18    t18    vss cparasitic c=2f
XCwt19    t19    vss cparasitic c=2f
XCwt20    t20    vss cparasitic c=2f
XCwt21    t21    vss cparasitic c=2f
XCwt22    t22    vss cparasitic c=2f
XCwt23    t23    vss cparasitic c=2f
XCwt24    t24    vss cparasitic c=2f
XCwt25    t25    vss cparasitic c=2f
XCwt26    t26    vss cparasitic c=2f
XCwt27    t27    vss cparasitic c=2f
XCwt28    t28    vss cparasitic c=2f
XCwt29    t29    vss cparasitic c=2f
XCwt30    t30    vss cparasitic c=2f
XCwt31    t31    vss cparasitic c=2f
XCwc0     c0     vss cparasitic c=2f
XCwc1     c1     vss cparasitic c=2f
XCwc2     c2     vss cparasitic c=2f
XCwc3     c3     vss cparasitic c=2f
XCwc4     c4     vss cparasitic c=2f
XCwstale  stale  vss cparasitic c=2f

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* none in the deck: the bench decodes the words from waves.txt

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* the analysis here only: a .tran line beside it would run a second time in batch mode
tran 0.1n $&tstop 0 50p uic
linearize v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(c0) v(c1) v(c2) v(c3) v(c4) v(stale) v(ref) v(fb)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(c0) v(c1) v(c2) v(c3) v(c4) v(stale) v(ref) v(fb)
.endc

.end
