* ==============================================================================
* loop_tau.sp  --  TDC tap delay for the loop bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
* vdd comes with the corner
.csparam supply = {vdd}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vss    vss   0     0
Vref   refs  0     pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)
Rref   refs  ref   200
Vfb    fbs   0     pulse(0 {vdd} 2n 60p 60p 3n 10n)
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
* Line nodes x3 and x27 keep the input's polarity (an even number of
* inversions), so 24 stages lie between them, each way. Tap i is node m, the
* line's input, delayed by i + 1 stages, and a tap is held when the sampling
* pulse p ends, so the 15/16 boundary, the lock point, reads FB at REF + (m
* after REF) + 16 stages less (p's end after FB).
.save v(xtdc.x3) v(xtdc.x27) v(ref) v(fb) v(xtdc.m) v(xtdc.p)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
let half = supply / 2
tran 2p 9n
meas tran a_rise when v(xtdc.x3)=$&half rise=1
meas tran b_rise when v(xtdc.x27)=$&half rise=1
meas tran a_fall when v(xtdc.x3)=$&half fall=1 td=5n
meas tran b_fall when v(xtdc.x27)=$&half fall=1 td=5n
let tau_ps = ((b_rise - a_rise) + (b_fall - a_fall)) / 48 * 1e12
meas tran ref_rise when v(ref)=$&half rise=1
meas tran m_rise when v(xtdc.m)=$&half rise=1
meas tran fb_rise when v(fb)=$&half rise=1
meas tran p_fall when v(xtdc.p)=$&half fall=1 td=$&fb_rise
let mux_ps = (m_rise - ref_rise) * 1e12
let sample_ps = (p_fall - fb_rise) * 1e12
print tau_ps mux_ps sample_ps
.endc
.end
