* ==============================================================================
* loop_split.sp  --  DUMAQ settling run on fitted behavioural blocks
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* bench.inc holds this run's parameters; the behavioural blocks, the divider's
* state table and the compiled logic are copied beside the deck.
.include bench.inc
.include blocks.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
*   fcenter   DCO at the preset codes          kf        DCO gain per LSB, relative
*   fine0     preset fine code                 band0     preset band
*   cunit     band step of the cap model       tau       TDC tap delay
*   div2lat   divide-by-2 latency              divmlat   divide-by-M latency
*   trst      logic reset release              tref0     first REF rise
*   tref      REF period                       tedge     REF rise and fall
*   tstep     largest time step                tstop     longest run
*   mdiv      divide ratio M                   center    FB-after-REF delay, 15/16 boundary
*   phase0    FB phase at the first read against center (FB late positive)
*   extra     REF cycles after lock
.csparam tref0    = {tref0}
.csparam tref     = {tref}
.csparam tedge    = {tedge}
.csparam tstep    = {tstep}
.csparam tstop    = {tstop}
.csparam mdiv     = {mdiv}
.csparam center   = {center}
.csparam phase0   = {phase0}
.csparam extra    = {extra}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* REF as in the transistor deck: the control section ends the first train at
* the divider's release and places the second for the wanted first phase.
Vrefa  refa  0     pulse(0 1.2 {tref0}   {tedge} {tedge} {tref/2-tedge} {tref})
Vrefb  refs  refa  pulse(0 1.2 {2*tstop} {tedge} {tedge} {tref/2-tedge} {tref})
Vrst   rsts  0     pwl(0 0 {trst} 0 {trst+50p} 1.2)
aref   [refs rsts] [ref_d rst_n_d] threshold
.model threshold adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
azero  zero low
.model low d_pulldown

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* the logic, co-simulated
actrl  [ref_d rst_n_d zero c4 c3 c2 c1 c0
+       t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+       t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+       zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+      [lock_d sel_ck rst_div_d en m3 m2 m1 m0
+       f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0
+       r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+      logic
.model logic d_cosim simulation="ivlng" sim_args=["dumaq.vvp"] delay=10p

* the fitted blocks
xdco   b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 osc_d
+      dco_behav fcenter={fcenter} kf={kf} fine0={fine0} band0={band0} cunit={cunit}
xdiv2  osc_d rst_div_d i_d div2_behav delay={div2lat}
xdivm  i_d rst_div_d fb_d divm_behav latency={divmlat}
xcount i_d rst_div_d ref_d c4 c3 c2 c1 c0 count_behav
xtdc   ref_d fb_d
+      t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+      t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+      tdc_behav tau={tau}

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
amonitor [lock_d fb_d ref_d rst_div_d i_d] [lock fb ref rst_div tapi] monitor
.model monitor dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
.save v(lock) v(fb) v(ref) v(rst_div) v(tapi)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
let tclk0 = tref / mdiv

* out of reset: the divider is held from here until its release
let tup = tref0 + tref / 2
stop when time > $&tup
tran $&tstep $&tstop
delete all

* the divider's release
stop when v(rst_div) < 0.5
resume
delete all
meas tran release when v(rst_div)=0.5 fall=last

* Twelve nanoseconds later the clock has run a few periods at the band in
* use, and FB, high in state 0000, has fallen at the first clock; its first
* rise follows M - 1 clocks later at the same latency.
let tlook = release + 0.6 * tref
stop when time > $&tlook
resume
delete all
meas tran fbfall when v(fb)=0.5 fall=1 td=$&release
meas tran clklast when v(tapi)=0.5 rise=last
let back = clklast - 3.5 * tclk0
meas tran clkback when v(tapi)=0.5 rise=1 td=$&back
let periods = floor((clklast - clkback) / tclk0 + 0.5)
let tclk = (clklast - clkback) / periods
let fbfirst = fbfall + (mdiv - 1) * tclk
let kref = floor((release - tref0) / tref + 0.5)
let npa = kref + 1
let tfirst = fbfirst - center - phase0
let tshift = tfirst - (tref0 + npa * tref)
let tdb = tfirst - tedge / 2
let tpw = tref / 2 - tedge
alter @vrefa[pulse] = [ 0 1.2 $&tref0 $&tedge $&tedge $&tpw $&tref $&npa ]
alter @vrefb[pulse] = [ 0 1.2 $&tdb $&tedge $&tedge $&tpw $&tref ]
print release tlook fbfall tclk fbfirst kref tfirst tshift

* the stop: extra REF cycles after lock
stop when v(lock) > 0.5
resume
delete all
let now = time[length(time) - 1]
if now < tstop - tref
  let tend = now + extra * tref
  stop when time > $&tend
  resume
  delete all
end

let timepoints = length(time)
print timepoints
wrdata loop.txt v(fb) v(ref) v(lock) v(rst_div) v(tapi)
.endc
.end
