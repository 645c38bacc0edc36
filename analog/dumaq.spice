* ==============================================================================
* dumaq.spice  --  DUMAQ analog assembly
* ==============================================================================
* Not a listed cell: decks include it after the leaf blocks.

.subckt dumaq vdd vss ref en
+ b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+ m0 m1 m2 m3 rst_div sel_ck
+ i q ib qb fb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 stale

* ---- bias and oscillator
xiref  vdd vss en pbias nbias iref
xdco   vdd vss en pbias nbias b0 b1 b2 b3 b4 b5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco

* ---- quadrature divider
xdiv2  vdd vss osc di dq dib dqb ck div2

* ---- output buffers
xouti  vdd vss di  i  tapi  outbuf
xoutq  vdd vss dq  q  tapq  outbuf
xoutib vdd vss dib ib tapib outbuf
xoutqb vdd vss dqb qb tapqb outbuf

* ---- feedback divider and TDC
xdivm  vdd vss tapi m0 m1 m2 m3 rst_div fb divm
xtdc   vdd vss ref fb ck sel_ck tapi
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+      c0 c1 c2 c3 c4 stale tdc

* ---- tap dummies
* The I tap clocks divm and the TDC's counter; the other three taps carry
* replicas of those clock inputs, so the four phases see equal loads.
* divm's clock inverter is 2.4/3.5 um; the counter's clk gates add up to
* 4.5 um of NMOS and 5.55 um of PMOS.
XMdq1n  dq1  tapq  vss vss sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMdq1p  dq1  tapq  vdd vdd sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMdq2n  dq2  tapq  vss vss sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMdq2p  dq2  tapq  vdd vdd sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u
XMdib1n dib1 tapib vss vss sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMdib1p dib1 tapib vdd vdd sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMdib2n dib2 tapib vss vss sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMdib2p dib2 tapib vdd vdd sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u
XMdqb1n dqb1 tapqb vss vss sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMdqb1p dqb1 tapqb vdd vdd sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMdqb2n dqb2 tapqb vss vss sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMdqb2p dqb2 tapqb vdd vdd sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u

* ---- wire loads
XCosc   osc   vss cparasitic c=4f    $ about 40 um of Metal2 from the ring to div2 at 0.1 fF/um
XCdi    di    vss cparasitic c=6f    $ about 60 um of Metal2 from div2 to each output buffer
XCdq    dq    vss cparasitic c=6f    $ as di
XCdib   dib   vss cparasitic c=6f    $ as di
XCdqb   dqb   vss cparasitic c=6f    $ as di
XCtapi  tapi  vss cparasitic c=12f   $ about 120 um of Metal2 to divm and the TDC's counter
XCtapq  tapq  vss cparasitic c=12f   $ equal to tapi
XCtapib tapib vss cparasitic c=12f   $ equal to tapi
XCtapqb tapqb vss cparasitic c=12f   $ equal to tapi
XCck    ck    vss cparasitic c=12f   $ about 120 um of Metal2 from div2 to the TDC's mux
XCfb    fb    vss cparasitic c=8f    $ about 80 um of Metal2 from divm to the TDC

.ends dumaq
