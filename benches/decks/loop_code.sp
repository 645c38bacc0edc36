* ==============================================================================
* loop_code.sp  --  TDC code against the FB delay, for the lock point
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
*   dstart    FB after REF, first pair         dstep     added delay each pair
*   tstep     largest time step                tstop     end of the run
.csparam tstep = {tstep}
.csparam tstop = {tstop}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* FB's period is longer than REF's by dstep, so each pair meets FB later by
* dstep: a vernier across the lock point.
Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vref   refs  0     pulse(0 {vdd} 1n 80p 80p 4.92n 10n)
Rref   refs  ref   200
Vfb    fbs   0     pulse(0 {vdd} {1n+dstart} 60p 60p 3n {10n+dstep})
Rfb    fbs   fb    200
Vck    ck    0     0
Vsel   sel_ck 0    0
Vclk   clk   0     0

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
xtdc   vdd vss ref fb ck sel_ck clk
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+      c0 c1 c2 c3 c4 stale tdc

.option method=trap

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.save v(ref) v(fb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10)
+     v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21)
+     v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
let timepoints = length(time)
print timepoints
wrdata code.txt v(ref) v(fb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.endc
.end
