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

* ---- wire loads
XCosc  osc   vss cparasitic c=4f
XCdi   di    vss cparasitic c=6f
XCdq   dq    vss cparasitic c=6f
XCdib  dib   vss cparasitic c=6f
XCdqb  dqb   vss cparasitic c=6f
XCtapi tapi  vss cparasitic c=12f
XCck   ck    vss cparasitic c=12f
XCfb   fb    vss cparasitic c=8f

.ends dumaq
