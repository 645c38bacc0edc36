* ==============================================================================
* loop_behav.sp  --  DUMAQ loop on behavioural blocks, logic co-simulated
* ==============================================================================

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param fref     = 50e6
.param fcenter  = 1e9
.param kf       = 45e-6
.param fine0    = 1024
.param band0    = 32
.param cunit    = 0.0476
.param tau      = 45p
.param tref0    = 10.48n
.param trst     = 5n
.param tstop    = 2.005u

.csparam fref  = {fref}
.csparam tau   = {tau}
.csparam tstop = {tstop}

.include blocks.spice

* ------------------------------------------------------------------------------
* Reference and reset
* ------------------------------------------------------------------------------
* Pulse corners are breakpoints, so the bridges' sampling error stays within
* the 10 ps edge.
vref   ref_a  0 pulse(0 1.2 {tref0} 10p 10p {0.5/fref-10p} {1/fref})
vrst   rst_a  0 pwl(0 0 {trst} 0 {trst+10p} 1.2)
aref   [ref_a rst_a] [ref rst_n] threshold
.model threshold adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
azero  zero low
.model low d_pulldown

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------
actrl [ ref rst_n zero c4 c3 c2 c1 c0
+       t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+       t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+       zero zero zero zero zero
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero ]
+     [ lock sel_ck rst_div en m3 m2 m1 m0
+       f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0
+       r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0 ] logic
.model logic d_cosim simulation="ivlng" sim_args=["dumaq.vvp"] delay=10p

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
xdco   b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 osc
+      dco_behav fcenter={fcenter} kf={kf} fine0={fine0} band0={band0} cunit={cunit}
xdiv2  osc rst_div i div2_behav
xdivm  i rst_div fb divm_behav
xcount i rst_div ref c4 c3 c2 c1 c0 count_behav
xtdc   ref fb
+      t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+      t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+      tdc_behav tau={tau}

* ------------------------------------------------------------------------------
* Monitors
* ------------------------------------------------------------------------------
amonitor [lock fb ref rst_div] [lock_a fb_a refd_a rst_div_a] monitor
.model monitor dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)

.control
set num_threads=1
tran 50p $&tstop
let tref_period = 1/fref
meas tran lock_s    when v(lock_a)=0.5 rise=1
meas tran release_s when v(rst_div_a)=0.5 fall=1
meas tran fb1_s     when v(fb_a)=0.5 rise=1
meas tran fbend_s   when v(fb_a)=0.5 rise=last
meas tran refend_s  when v(refd_a)=0.5 rise=last
meas tran fine_end  find v(xdco.code) at=$&tstop
meas tran band_end  find v(xdco.band) at=$&tstop
meas tran lock_end  find v(lock_a) at=$&tstop
meas tran fine_max  max v(xdco.code) from=$&release_s to=$&tstop
meas tran fine_min  min v(xdco.code) from=$&release_s to=$&tstop
let ref1_s = release_s + tref_period
let lock_us      = lock_s * 1e6
let release_us   = release_s * 1e6
let center_ps    = 16 * tau * 1e12
let phase0_ps    = (fb1_s - ref1_s) * 1e12 - center_ps
let phase_end_ps = (fbend_s - refend_s) * 1e12 - center_ps
print lock_us release_us phase0_ps phase_end_ps lock_end band_end fine_end fine_min fine_max
.endc
.end
