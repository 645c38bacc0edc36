* ==============================================================================
* dco_segment.sp  --  the DCO through six codes of one 32-code segment
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the band's bits and the
* upper fine bits (vb0..vb5, vf5..vf10, levels in volts, held for the run),
* the lower fine bits of each of six slots (vfK_I: bit K in slot I), the
* slots' starts t1..t5 (slot 0 starts at 0), tstep and tstop.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param cck=10f            $ CK and CKB wiring to div2
.param edge=40p           $ fine bits change as from a register
.param rsrc=200           $ the register's output resistance
.csparam tstep={tstep}
.csparam tstop={tstop}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Ven    en    0  {vdd}
Vb0    b0    0  {vb0}
Vb1    b1    0  {vb1}
Vb2    b2    0  {vb2}
Vb3    b3    0  {vb3}
Vb4    b4    0  {vb4}
Vb5    b5    0  {vb5}
* The lower sub-DAC's code of each slot; the upper bits hold for the run.
Vf0    sf0  0  pwl(0 {vf0_0}
+      {t1} {vf0_0} {t1+edge} {vf0_1}
+      {t2} {vf0_1} {t2+edge} {vf0_2}
+      {t3} {vf0_2} {t3+edge} {vf0_3}
+      {t4} {vf0_3} {t4+edge} {vf0_4}
+      {t5} {vf0_4} {t5+edge} {vf0_5})
Rf0    sf0  f0  {rsrc}
Vf1    sf1  0  pwl(0 {vf1_0}
+      {t1} {vf1_0} {t1+edge} {vf1_1}
+      {t2} {vf1_1} {t2+edge} {vf1_2}
+      {t3} {vf1_2} {t3+edge} {vf1_3}
+      {t4} {vf1_3} {t4+edge} {vf1_4}
+      {t5} {vf1_4} {t5+edge} {vf1_5})
Rf1    sf1  f1  {rsrc}
Vf2    sf2  0  pwl(0 {vf2_0}
+      {t1} {vf2_0} {t1+edge} {vf2_1}
+      {t2} {vf2_1} {t2+edge} {vf2_2}
+      {t3} {vf2_2} {t3+edge} {vf2_3}
+      {t4} {vf2_3} {t4+edge} {vf2_4}
+      {t5} {vf2_4} {t5+edge} {vf2_5})
Rf2    sf2  f2  {rsrc}
Vf3    sf3  0  pwl(0 {vf3_0}
+      {t1} {vf3_0} {t1+edge} {vf3_1}
+      {t2} {vf3_1} {t2+edge} {vf3_2}
+      {t3} {vf3_2} {t3+edge} {vf3_3}
+      {t4} {vf3_3} {t4+edge} {vf3_4}
+      {t5} {vf3_4} {t5+edge} {vf3_5})
Rf3    sf3  f3  {rsrc}
Vf4    sf4  0  pwl(0 {vf4_0}
+      {t1} {vf4_0} {t1+edge} {vf4_1}
+      {t2} {vf4_1} {t2+edge} {vf4_2}
+      {t3} {vf4_2} {t3+edge} {vf4_3}
+      {t4} {vf4_3} {t4+edge} {vf4_4}
+      {t5} {vf4_4} {t5+edge} {vf4_5})
Rf4    sf4  f4  {rsrc}
Vf5    f5    0  {vf5}
Vf6    f6    0  {vf6}
Vf7    f7    0  {vf7}
Vf8    f8    0  {vf8}
Vf9    f9    0  {vf9}
Vf10   f10   0  {vf10}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xiref  vdd 0 en pbias nbias iref
Xdco   vdd 0 en pbias nbias b0 b1 b2 b3 b4 b5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco
* its load: the clock buffer in front of div2
Xload  vdd 0 osc ck ckb ckbuf
Cck    ck   0 {cck}
Cckb   ckb  0 {cck}

* Holding one ring node low for the operating point starts the ring at once.
.ic v(xdco.n1)=0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* CK after the buffer, judged by the bench script slot by slot.
.save v(ck)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran $&tstep $&tstop 0 $&tstep
wrdata dco_segment.dat v(ck)
.endc
.end
