* ==============================================================================
* dco_segment.sp  --  the DCO through nine fine codes in one band
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the band's bits
* (vb0..vb5, levels in volts, held for the run), the fine bits of each of
* nine slots (vfK_I: bit K in slot I), the slots' starts t1..t8 (slot 0
* starts at 0; a slot past tstop is never reached), tstep and tstop.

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
* The fine code of each slot.
Vf0    sf0   0  pwl(0 {vf0_0}
+      {t1} {vf0_0} {t1+edge} {vf0_1}
+      {t2} {vf0_1} {t2+edge} {vf0_2}
+      {t3} {vf0_2} {t3+edge} {vf0_3}
+      {t4} {vf0_3} {t4+edge} {vf0_4}
+      {t5} {vf0_4} {t5+edge} {vf0_5}
+      {t6} {vf0_5} {t6+edge} {vf0_6}
+      {t7} {vf0_6} {t7+edge} {vf0_7}
+      {t8} {vf0_7} {t8+edge} {vf0_8})
Rf0    sf0   f0    {rsrc}
Vf1    sf1   0  pwl(0 {vf1_0}
+      {t1} {vf1_0} {t1+edge} {vf1_1}
+      {t2} {vf1_1} {t2+edge} {vf1_2}
+      {t3} {vf1_2} {t3+edge} {vf1_3}
+      {t4} {vf1_3} {t4+edge} {vf1_4}
+      {t5} {vf1_4} {t5+edge} {vf1_5}
+      {t6} {vf1_5} {t6+edge} {vf1_6}
+      {t7} {vf1_6} {t7+edge} {vf1_7}
+      {t8} {vf1_7} {t8+edge} {vf1_8})
Rf1    sf1   f1    {rsrc}
Vf2    sf2   0  pwl(0 {vf2_0}
+      {t1} {vf2_0} {t1+edge} {vf2_1}
+      {t2} {vf2_1} {t2+edge} {vf2_2}
+      {t3} {vf2_2} {t3+edge} {vf2_3}
+      {t4} {vf2_3} {t4+edge} {vf2_4}
+      {t5} {vf2_4} {t5+edge} {vf2_5}
+      {t6} {vf2_5} {t6+edge} {vf2_6}
+      {t7} {vf2_6} {t7+edge} {vf2_7}
+      {t8} {vf2_7} {t8+edge} {vf2_8})
Rf2    sf2   f2    {rsrc}
Vf3    sf3   0  pwl(0 {vf3_0}
+      {t1} {vf3_0} {t1+edge} {vf3_1}
+      {t2} {vf3_1} {t2+edge} {vf3_2}
+      {t3} {vf3_2} {t3+edge} {vf3_3}
+      {t4} {vf3_3} {t4+edge} {vf3_4}
+      {t5} {vf3_4} {t5+edge} {vf3_5}
+      {t6} {vf3_5} {t6+edge} {vf3_6}
+      {t7} {vf3_6} {t7+edge} {vf3_7}
+      {t8} {vf3_7} {t8+edge} {vf3_8})
Rf3    sf3   f3    {rsrc}
Vf4    sf4   0  pwl(0 {vf4_0}
+      {t1} {vf4_0} {t1+edge} {vf4_1}
+      {t2} {vf4_1} {t2+edge} {vf4_2}
+      {t3} {vf4_2} {t3+edge} {vf4_3}
+      {t4} {vf4_3} {t4+edge} {vf4_4}
+      {t5} {vf4_4} {t5+edge} {vf4_5}
+      {t6} {vf4_5} {t6+edge} {vf4_6}
+      {t7} {vf4_6} {t7+edge} {vf4_7}
+      {t8} {vf4_7} {t8+edge} {vf4_8})
Rf4    sf4   f4    {rsrc}
Vf5    sf5   0  pwl(0 {vf5_0}
+      {t1} {vf5_0} {t1+edge} {vf5_1}
+      {t2} {vf5_1} {t2+edge} {vf5_2}
+      {t3} {vf5_2} {t3+edge} {vf5_3}
+      {t4} {vf5_3} {t4+edge} {vf5_4}
+      {t5} {vf5_4} {t5+edge} {vf5_5}
+      {t6} {vf5_5} {t6+edge} {vf5_6}
+      {t7} {vf5_6} {t7+edge} {vf5_7}
+      {t8} {vf5_7} {t8+edge} {vf5_8})
Rf5    sf5   f5    {rsrc}
Vf6    sf6   0  pwl(0 {vf6_0}
+      {t1} {vf6_0} {t1+edge} {vf6_1}
+      {t2} {vf6_1} {t2+edge} {vf6_2}
+      {t3} {vf6_2} {t3+edge} {vf6_3}
+      {t4} {vf6_3} {t4+edge} {vf6_4}
+      {t5} {vf6_4} {t5+edge} {vf6_5}
+      {t6} {vf6_5} {t6+edge} {vf6_6}
+      {t7} {vf6_6} {t7+edge} {vf6_7}
+      {t8} {vf6_7} {t8+edge} {vf6_8})
Rf6    sf6   f6    {rsrc}
Vf7    sf7   0  pwl(0 {vf7_0}
+      {t1} {vf7_0} {t1+edge} {vf7_1}
+      {t2} {vf7_1} {t2+edge} {vf7_2}
+      {t3} {vf7_2} {t3+edge} {vf7_3}
+      {t4} {vf7_3} {t4+edge} {vf7_4}
+      {t5} {vf7_4} {t5+edge} {vf7_5}
+      {t6} {vf7_5} {t6+edge} {vf7_6}
+      {t7} {vf7_6} {t7+edge} {vf7_7}
+      {t8} {vf7_7} {t8+edge} {vf7_8})
Rf7    sf7   f7    {rsrc}
Vf8    sf8   0  pwl(0 {vf8_0}
+      {t1} {vf8_0} {t1+edge} {vf8_1}
+      {t2} {vf8_1} {t2+edge} {vf8_2}
+      {t3} {vf8_2} {t3+edge} {vf8_3}
+      {t4} {vf8_3} {t4+edge} {vf8_4}
+      {t5} {vf8_4} {t5+edge} {vf8_5}
+      {t6} {vf8_5} {t6+edge} {vf8_6}
+      {t7} {vf8_6} {t7+edge} {vf8_7}
+      {t8} {vf8_7} {t8+edge} {vf8_8})
Rf8    sf8   f8    {rsrc}
Vf9    sf9   0  pwl(0 {vf9_0}
+      {t1} {vf9_0} {t1+edge} {vf9_1}
+      {t2} {vf9_1} {t2+edge} {vf9_2}
+      {t3} {vf9_2} {t3+edge} {vf9_3}
+      {t4} {vf9_3} {t4+edge} {vf9_4}
+      {t5} {vf9_4} {t5+edge} {vf9_5}
+      {t6} {vf9_5} {t6+edge} {vf9_6}
+      {t7} {vf9_6} {t7+edge} {vf9_7}
+      {t8} {vf9_7} {t8+edge} {vf9_8})
Rf9    sf9   f9    {rsrc}
Vf10   sf10  0  pwl(0 {vf10_0}
+      {t1} {vf10_0} {t1+edge} {vf10_1}
+      {t2} {vf10_1} {t2+edge} {vf10_2}
+      {t3} {vf10_2} {t3+edge} {vf10_3}
+      {t4} {vf10_3} {t4+edge} {vf10_4}
+      {t5} {vf10_4} {t5+edge} {vf10_5}
+      {t6} {vf10_5} {t6+edge} {vf10_6}
+      {t7} {vf10_6} {t7+edge} {vf10_7}
+      {t8} {vf10_7} {t8+edge} {vf10_8})
Rf10   sf10  f10   {rsrc}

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
