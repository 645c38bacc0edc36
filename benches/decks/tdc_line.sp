* ==============================================================================
* tdc_line.sp  --  TDC sweep: FB moved across the line cycle by cycle
* ==============================================================================
* Set by the bench script in bench.inc: corner, the tdc cell, fb1 .. fb49
* (FB rise of each REF cycle), tcross (start of the crossing measures),
* tstop. vdd comes with the corner.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param edge=80p           $ FB, REF and clk edges as from a driving stage
.param rsrc=200           $ driving stage output resistance
.param tramp=0.25n        $ supply ramp, up before CK's first edge
.param fbwidth=2n         $ FB high time: one divider clock at 500 MHz, as at M = 10 in lock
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
Vfb    fbs   0     pwl(0 0
+      {fb1} 0 {fb1+edge} {vdd} {fb1+edge+fbwidth} {vdd} {fb1+2*edge+fbwidth} 0
+      {fb2} 0 {fb2+edge} {vdd} {fb2+edge+fbwidth} {vdd} {fb2+2*edge+fbwidth} 0
+      {fb3} 0 {fb3+edge} {vdd} {fb3+edge+fbwidth} {vdd} {fb3+2*edge+fbwidth} 0
+      {fb4} 0 {fb4+edge} {vdd} {fb4+edge+fbwidth} {vdd} {fb4+2*edge+fbwidth} 0
+      {fb5} 0 {fb5+edge} {vdd} {fb5+edge+fbwidth} {vdd} {fb5+2*edge+fbwidth} 0
+      {fb6} 0 {fb6+edge} {vdd} {fb6+edge+fbwidth} {vdd} {fb6+2*edge+fbwidth} 0
+      {fb7} 0 {fb7+edge} {vdd} {fb7+edge+fbwidth} {vdd} {fb7+2*edge+fbwidth} 0
+      {fb8} 0 {fb8+edge} {vdd} {fb8+edge+fbwidth} {vdd} {fb8+2*edge+fbwidth} 0
+      {fb9} 0 {fb9+edge} {vdd} {fb9+edge+fbwidth} {vdd} {fb9+2*edge+fbwidth} 0
+      {fb10} 0 {fb10+edge} {vdd} {fb10+edge+fbwidth} {vdd} {fb10+2*edge+fbwidth} 0
+      {fb11} 0 {fb11+edge} {vdd} {fb11+edge+fbwidth} {vdd} {fb11+2*edge+fbwidth} 0
+      {fb12} 0 {fb12+edge} {vdd} {fb12+edge+fbwidth} {vdd} {fb12+2*edge+fbwidth} 0
+      {fb13} 0 {fb13+edge} {vdd} {fb13+edge+fbwidth} {vdd} {fb13+2*edge+fbwidth} 0
+      {fb14} 0 {fb14+edge} {vdd} {fb14+edge+fbwidth} {vdd} {fb14+2*edge+fbwidth} 0
+      {fb15} 0 {fb15+edge} {vdd} {fb15+edge+fbwidth} {vdd} {fb15+2*edge+fbwidth} 0
+      {fb16} 0 {fb16+edge} {vdd} {fb16+edge+fbwidth} {vdd} {fb16+2*edge+fbwidth} 0
+      {fb17} 0 {fb17+edge} {vdd} {fb17+edge+fbwidth} {vdd} {fb17+2*edge+fbwidth} 0
+      {fb18} 0 {fb18+edge} {vdd} {fb18+edge+fbwidth} {vdd} {fb18+2*edge+fbwidth} 0
+      {fb19} 0 {fb19+edge} {vdd} {fb19+edge+fbwidth} {vdd} {fb19+2*edge+fbwidth} 0
+      {fb20} 0 {fb20+edge} {vdd} {fb20+edge+fbwidth} {vdd} {fb20+2*edge+fbwidth} 0
+      {fb21} 0 {fb21+edge} {vdd} {fb21+edge+fbwidth} {vdd} {fb21+2*edge+fbwidth} 0
+      {fb22} 0 {fb22+edge} {vdd} {fb22+edge+fbwidth} {vdd} {fb22+2*edge+fbwidth} 0
+      {fb23} 0 {fb23+edge} {vdd} {fb23+edge+fbwidth} {vdd} {fb23+2*edge+fbwidth} 0
+      {fb24} 0 {fb24+edge} {vdd} {fb24+edge+fbwidth} {vdd} {fb24+2*edge+fbwidth} 0
+      {fb25} 0 {fb25+edge} {vdd} {fb25+edge+fbwidth} {vdd} {fb25+2*edge+fbwidth} 0
+      {fb26} 0 {fb26+edge} {vdd} {fb26+edge+fbwidth} {vdd} {fb26+2*edge+fbwidth} 0
+      {fb27} 0 {fb27+edge} {vdd} {fb27+edge+fbwidth} {vdd} {fb27+2*edge+fbwidth} 0
+      {fb28} 0 {fb28+edge} {vdd} {fb28+edge+fbwidth} {vdd} {fb28+2*edge+fbwidth} 0
+      {fb29} 0 {fb29+edge} {vdd} {fb29+edge+fbwidth} {vdd} {fb29+2*edge+fbwidth} 0
+      {fb30} 0 {fb30+edge} {vdd} {fb30+edge+fbwidth} {vdd} {fb30+2*edge+fbwidth} 0
+      {fb31} 0 {fb31+edge} {vdd} {fb31+edge+fbwidth} {vdd} {fb31+2*edge+fbwidth} 0
+      {fb32} 0 {fb32+edge} {vdd} {fb32+edge+fbwidth} {vdd} {fb32+2*edge+fbwidth} 0
+      {fb33} 0 {fb33+edge} {vdd} {fb33+edge+fbwidth} {vdd} {fb33+2*edge+fbwidth} 0
+      {fb34} 0 {fb34+edge} {vdd} {fb34+edge+fbwidth} {vdd} {fb34+2*edge+fbwidth} 0
+      {fb35} 0 {fb35+edge} {vdd} {fb35+edge+fbwidth} {vdd} {fb35+2*edge+fbwidth} 0
+      {fb36} 0 {fb36+edge} {vdd} {fb36+edge+fbwidth} {vdd} {fb36+2*edge+fbwidth} 0
+      {fb37} 0 {fb37+edge} {vdd} {fb37+edge+fbwidth} {vdd} {fb37+2*edge+fbwidth} 0
+      {fb38} 0 {fb38+edge} {vdd} {fb38+edge+fbwidth} {vdd} {fb38+2*edge+fbwidth} 0
+      {fb39} 0 {fb39+edge} {vdd} {fb39+edge+fbwidth} {vdd} {fb39+2*edge+fbwidth} 0
+      {fb40} 0 {fb40+edge} {vdd} {fb40+edge+fbwidth} {vdd} {fb40+2*edge+fbwidth} 0
+      {fb41} 0 {fb41+edge} {vdd} {fb41+edge+fbwidth} {vdd} {fb41+2*edge+fbwidth} 0
+      {fb42} 0 {fb42+edge} {vdd} {fb42+edge+fbwidth} {vdd} {fb42+2*edge+fbwidth} 0
+      {fb43} 0 {fb43+edge} {vdd} {fb43+edge+fbwidth} {vdd} {fb43+2*edge+fbwidth} 0
+      {fb44} 0 {fb44+edge} {vdd} {fb44+edge+fbwidth} {vdd} {fb44+2*edge+fbwidth} 0
+      {fb45} 0 {fb45+edge} {vdd} {fb45+edge+fbwidth} {vdd} {fb45+2*edge+fbwidth} 0
+      {fb46} 0 {fb46+edge} {vdd} {fb46+edge+fbwidth} {vdd} {fb46+2*edge+fbwidth} 0
+      {fb47} 0 {fb47+edge} {vdd} {fb47+edge+fbwidth} {vdd} {fb47+2*edge+fbwidth} 0
+      {fb48} 0 {fb48+edge} {vdd} {fb48+edge+fbwidth} {vdd} {fb48+2*edge+fbwidth} 0
+      {fb49} 0 {fb49+edge} {vdd} {fb49+edge+fbwidth} {vdd} {fb49+2*edge+fbwidth} 0)
Rfb    fbs   fb    {rsrc}
* CK idles in this run; clk is the divider clock at 500 MHz
Vck    cks   0     pulse(0 {vdd} 0.3n 40p 40p 460p 1n)
Rck    cks   ck    {rsrc}
Vclk   clks  0     pulse(0 {vdd} 1.5n 40p 40p 960p 2n)
Rclk   clks  clk   {rsrc}
Vsel   sels  0     0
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
* Line crossings of REF's rise (r) and fall (f) past each tap, for the
* line's INL and DNL; tcross is set where no sampling pulse falls in the
* line's propagation.
.meas tran xr_0 when v(xtdc.x0)={vdd/2} cross=1 td={tcross}
.meas tran xr_1 when v(xtdc.x1)={vdd/2} cross=1 td={tcross}
.meas tran xr_2 when v(xtdc.x2)={vdd/2} cross=1 td={tcross}
.meas tran xr_3 when v(xtdc.x3)={vdd/2} cross=1 td={tcross}
.meas tran xr_4 when v(xtdc.x4)={vdd/2} cross=1 td={tcross}
.meas tran xr_5 when v(xtdc.x5)={vdd/2} cross=1 td={tcross}
.meas tran xr_6 when v(xtdc.x6)={vdd/2} cross=1 td={tcross}
.meas tran xr_7 when v(xtdc.x7)={vdd/2} cross=1 td={tcross}
.meas tran xr_8 when v(xtdc.x8)={vdd/2} cross=1 td={tcross}
.meas tran xr_9 when v(xtdc.x9)={vdd/2} cross=1 td={tcross}
.meas tran xr_10 when v(xtdc.x10)={vdd/2} cross=1 td={tcross}
.meas tran xr_11 when v(xtdc.x11)={vdd/2} cross=1 td={tcross}
.meas tran xr_12 when v(xtdc.x12)={vdd/2} cross=1 td={tcross}
.meas tran xr_13 when v(xtdc.x13)={vdd/2} cross=1 td={tcross}
.meas tran xr_14 when v(xtdc.x14)={vdd/2} cross=1 td={tcross}
.meas tran xr_15 when v(xtdc.x15)={vdd/2} cross=1 td={tcross}
.meas tran xr_16 when v(xtdc.x16)={vdd/2} cross=1 td={tcross}
.meas tran xr_17 when v(xtdc.x17)={vdd/2} cross=1 td={tcross}
.meas tran xr_18 when v(xtdc.x18)={vdd/2} cross=1 td={tcross}
.meas tran xr_19 when v(xtdc.x19)={vdd/2} cross=1 td={tcross}
.meas tran xr_20 when v(xtdc.x20)={vdd/2} cross=1 td={tcross}
.meas tran xr_21 when v(xtdc.x21)={vdd/2} cross=1 td={tcross}
.meas tran xr_22 when v(xtdc.x22)={vdd/2} cross=1 td={tcross}
.meas tran xr_23 when v(xtdc.x23)={vdd/2} cross=1 td={tcross}
.meas tran xr_24 when v(xtdc.x24)={vdd/2} cross=1 td={tcross}
.meas tran xr_25 when v(xtdc.x25)={vdd/2} cross=1 td={tcross}
.meas tran xr_26 when v(xtdc.x26)={vdd/2} cross=1 td={tcross}
.meas tran xr_27 when v(xtdc.x27)={vdd/2} cross=1 td={tcross}
.meas tran xr_28 when v(xtdc.x28)={vdd/2} cross=1 td={tcross}
.meas tran xr_29 when v(xtdc.x29)={vdd/2} cross=1 td={tcross}
.meas tran xr_30 when v(xtdc.x30)={vdd/2} cross=1 td={tcross}
.meas tran xr_31 when v(xtdc.x31)={vdd/2} cross=1 td={tcross}
.meas tran xf_0 when v(xtdc.x0)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_1 when v(xtdc.x1)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_2 when v(xtdc.x2)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_3 when v(xtdc.x3)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_4 when v(xtdc.x4)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_5 when v(xtdc.x5)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_6 when v(xtdc.x6)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_7 when v(xtdc.x7)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_8 when v(xtdc.x8)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_9 when v(xtdc.x9)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_10 when v(xtdc.x10)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_11 when v(xtdc.x11)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_12 when v(xtdc.x12)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_13 when v(xtdc.x13)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_14 when v(xtdc.x14)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_15 when v(xtdc.x15)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_16 when v(xtdc.x16)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_17 when v(xtdc.x17)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_18 when v(xtdc.x18)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_19 when v(xtdc.x19)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_20 when v(xtdc.x20)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_21 when v(xtdc.x21)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_22 when v(xtdc.x22)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_23 when v(xtdc.x23)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_24 when v(xtdc.x24)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_25 when v(xtdc.x25)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_26 when v(xtdc.x26)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_27 when v(xtdc.x27)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_28 when v(xtdc.x28)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_29 when v(xtdc.x29)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_30 when v(xtdc.x30)={vdd/2} cross=1 td={tcross+10n}
.meas tran xf_31 when v(xtdc.x31)={vdd/2} cross=1 td={tcross+10n}

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
* the analysis here only: a .tran line beside it would run a second time in batch mode
tran 0.1n $&tstop 0 50p uic
* the solver's own time points: the stale and flux windows want their edges
set wr_singlescale
set wr_vecnames
* the counter's timing after the outputs: the read pulse rp, whose fall holds
* the count, the clock, and the Johnson stages q0..q4 that it moves
wrdata waves.txt v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(c0) v(c1) v(c2) v(c3) v(c4) v(stale) v(ref) v(fb) v(xtdc.rp) v(clk) v(xtdc.q0) v(xtdc.q1) v(xtdc.q2) v(xtdc.q3) v(xtdc.q4)
.endc

.end
