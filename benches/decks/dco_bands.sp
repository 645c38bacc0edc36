* ==============================================================================
* dco_bands.sp  --  the DCO through up to nine band codes in one run
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the fine code's bits
* (vf0..vf10, levels in volts, held for the run), the band bits of each of
* nine slots (vbK_I: bit K in slot I), the slots' starts t1..t8 (slot 0
* starts at 0; a slot past tstop is never reached), tstep and tstop.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param cck=10f            $ CK and CKB wiring to div2
.param edge=50p           $ band bits change as from a logic gate
.csparam tstep={tstep}
.csparam tstop={tstop}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Ven    en    0  {vdd}
* The band code of each slot; the fine code holds for the whole run.
Vb0    b0    0  pwl(0 {vb0_0}
+      {t1} {vb0_0} {t1+edge} {vb0_1}
+      {t2} {vb0_1} {t2+edge} {vb0_2}
+      {t3} {vb0_2} {t3+edge} {vb0_3}
+      {t4} {vb0_3} {t4+edge} {vb0_4}
+      {t5} {vb0_4} {t5+edge} {vb0_5}
+      {t6} {vb0_5} {t6+edge} {vb0_6}
+      {t7} {vb0_6} {t7+edge} {vb0_7}
+      {t8} {vb0_7} {t8+edge} {vb0_8})
Vb1    b1    0  pwl(0 {vb1_0}
+      {t1} {vb1_0} {t1+edge} {vb1_1}
+      {t2} {vb1_1} {t2+edge} {vb1_2}
+      {t3} {vb1_2} {t3+edge} {vb1_3}
+      {t4} {vb1_3} {t4+edge} {vb1_4}
+      {t5} {vb1_4} {t5+edge} {vb1_5}
+      {t6} {vb1_5} {t6+edge} {vb1_6}
+      {t7} {vb1_6} {t7+edge} {vb1_7}
+      {t8} {vb1_7} {t8+edge} {vb1_8})
Vb2    b2    0  pwl(0 {vb2_0}
+      {t1} {vb2_0} {t1+edge} {vb2_1}
+      {t2} {vb2_1} {t2+edge} {vb2_2}
+      {t3} {vb2_2} {t3+edge} {vb2_3}
+      {t4} {vb2_3} {t4+edge} {vb2_4}
+      {t5} {vb2_4} {t5+edge} {vb2_5}
+      {t6} {vb2_5} {t6+edge} {vb2_6}
+      {t7} {vb2_6} {t7+edge} {vb2_7}
+      {t8} {vb2_7} {t8+edge} {vb2_8})
Vb3    b3    0  pwl(0 {vb3_0}
+      {t1} {vb3_0} {t1+edge} {vb3_1}
+      {t2} {vb3_1} {t2+edge} {vb3_2}
+      {t3} {vb3_2} {t3+edge} {vb3_3}
+      {t4} {vb3_3} {t4+edge} {vb3_4}
+      {t5} {vb3_4} {t5+edge} {vb3_5}
+      {t6} {vb3_5} {t6+edge} {vb3_6}
+      {t7} {vb3_6} {t7+edge} {vb3_7}
+      {t8} {vb3_7} {t8+edge} {vb3_8})
Vb4    b4    0  pwl(0 {vb4_0}
+      {t1} {vb4_0} {t1+edge} {vb4_1}
+      {t2} {vb4_1} {t2+edge} {vb4_2}
+      {t3} {vb4_2} {t3+edge} {vb4_3}
+      {t4} {vb4_3} {t4+edge} {vb4_4}
+      {t5} {vb4_4} {t5+edge} {vb4_5}
+      {t6} {vb4_5} {t6+edge} {vb4_6}
+      {t7} {vb4_6} {t7+edge} {vb4_7}
+      {t8} {vb4_7} {t8+edge} {vb4_8})
Vb5    b5    0  pwl(0 {vb5_0}
+      {t1} {vb5_0} {t1+edge} {vb5_1}
+      {t2} {vb5_1} {t2+edge} {vb5_2}
+      {t3} {vb5_2} {t3+edge} {vb5_3}
+      {t4} {vb5_3} {t4+edge} {vb5_4}
+      {t5} {vb5_4} {t5+edge} {vb5_5}
+      {t6} {vb5_5} {t6+edge} {vb5_6}
+      {t7} {vb5_6} {t7+edge} {vb5_7}
+      {t8} {vb5_7} {t8+edge} {vb5_8})
Vf0     f0    0  {vf0}
Vf1     f1    0  {vf1}
Vf2     f2    0  {vf2}
Vf3     f3    0  {vf3}
Vf4     f4    0  {vf4}
Vf5     f5    0  {vf5}
Vf6     f6    0  {vf6}
Vf7     f7    0  {vf7}
Vf8     f8    0  {vf8}
Vf9     f9    0  {vf9}
Vf10    f10   0  {vf10}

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
wrdata dco_bands.dat v(ck)
.endc
.end
