* ==============================================================================
* loop.sp  --  DUMAQ loop on transistors, logic co-simulated
* ==============================================================================

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
* bench.inc holds the corner, the leaf blocks and this run's parameters; the
* assembly and the compiled logic are copied beside the deck.
.include bench.inc
.include dumaq.spice

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
*   tramp     supply ramp from 0 V             tref0     first REF rise
*   trst      logic reset release              tref      REF period
*   tedge     REF rise and fall                tstep     largest time step
*   tstop     longest run                      mdiv      divide ratio M
*   center    FB-after-REF delay at the lock point, the 15/16 boundary
*   phase0    FB phase at the first read against center (FB late positive)
*   stopmode  1: stop extra REF cycles after lock, 0: cycles after the first read,
*             2: extra REF cycles after the lock that follows lock's first fall (a hop)
*   extra     REF cycles after lock            cycles    REF cycles after the first read
*   shiftat   REF cycles from the first read to the REF offset
*   shift     REF offset (REF later positive)
*   trim      1: the host writes FINE_PRESET at REF edge trimat, from the
*             DCO measured here at fine 1024 before it; 0: no such write
*   trimat    REF edge of that write (the first is 0)
*   fmid      the DCO sweep's frequency at fine 1024 in the preset band
*   ffound    the sweep's frequency at its code finefound, kf its gain a
*             fine LSB (relative), ftarget the frequency wanted
.csparam supply   = {vdd}
.csparam tref0    = {tref0}
.csparam tref     = {tref}
.csparam tedge    = {tedge}
.csparam tstep    = {tstep}
.csparam tstop    = {tstop}
.csparam mdiv     = {mdiv}
.csparam center   = {center}
.csparam phase0   = {phase0}
.csparam stopmode = {stopmode}
.csparam extra    = {extra}
.csparam cycles   = {cycles}
.csparam shiftat  = {shiftat}
.csparam shift    = {shift}
.csparam trim     = {trim}
.csparam trimat   = {trimat}
.csparam fmid     = {fmid}
.csparam ffound   = {ffound}
.csparam finefound = {finefound}
.csparam kf       = {kf}
.csparam ftarget  = {ftarget}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The supply ramps from 0 V and the transient starts from every node at 0 V
* (uic), as the chip powers up.
Vdd    vdd   0     pwl(0 0 {tramp} {vdd})
Vss    vss   0     0
Vrst   rsts  0     pwl(0 0 {trst} 0 {trst+50p} {vdd})

* REF is three pulse trains in series, the second and third idle at 0 V until
* the control section ends the first at the divider's release and places the
* others: the second so that the first read meets the wanted phase, the third
* shifted by the REF offset.
Vrefa  refa  0     pulse(0 {vdd} {tref0}   {tedge} {tedge} {tref/2-tedge} {tref})
Vrefb  refb  refa  pulse(0 {vdd} {2*tstop} {tedge} {tedge} {tref/2-tedge} {tref})
Vrefc  refs  refb  pulse(0 {vdd} {2*tstop} {tedge} {tedge} {tref/2-tedge} {tref})
Rref   refs  ref   200

* The host's late write on the register bus: write enable, address 3
* (FINE_PRESET) and the eleven data bits, idle at 0 V until the control
* section sets the code and the write's REF cycle.
Vbwe   bwe   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vba1   ba1   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vba0   ba0   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd10  bd10  0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd9   bd9   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd8   bd8   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd7   bd7   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd6   bd6   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd5   bd5   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd4   bd4   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd3   bd3   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd2   bd2   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd1   bd1   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)
Vbd0   bd0   0     pulse(0 0 {2*tstop} 50p 50p 1n 1)

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* the logic, co-simulated
azero  zero low
.model low d_pulldown
asense [ref rsts stale c4 c3 c2 c1 c0
+       t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+       t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0]
+      [ref_d rst_n_d stale_d c4_d c3_d c2_d c1_d c0_d
+       t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+       t15_d t14_d t13_d t12_d t11_d t10_d t9_d  t8_d  t7_d  t6_d  t5_d  t4_d  t3_d  t2_d  t1_d  t0_d]
+      sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
abus   [bwe ba1 ba0 bd10 bd9 bd8 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0]
+      [bwe_d ba1_d ba0_d bd10_d bd9_d bd8_d bd7_d bd6_d bd5_d bd4_d bd3_d bd2_d bd1_d bd0_d]
+      sense
actrl  [ref_d rst_n_d stale_d c4_d c3_d c2_d c1_d c0_d
+       t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+       t15_d t14_d t13_d t12_d t11_d t10_d t9_d  t8_d  t7_d  t6_d  t5_d  t4_d  t3_d  t2_d  t1_d  t0_d
+       bwe_d zero zero ba1_d ba0_d zero zero zero zero zero
+       bd10_d bd9_d bd8_d bd7_d bd6_d bd5_d bd4_d bd3_d bd2_d bd1_d bd0_d]
+      [lock_d sel_ck_d rst_div_d en_d m3_d m2_d m1_d m0_d
+       f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d b5_d b4_d b3_d b2_d b1_d b0_d
+       r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+      logic
.model logic d_cosim simulation="ivlng" sim_args=["dumaq.vvp"] delay=10p
adrive [sel_ck_d rst_div_d en_d m3_d m2_d m1_d m0_d
+       f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d b5_d b4_d b3_d b2_d b1_d b0_d lock_d]
+      [sel_ck rst_div en m3 m2 m1 m0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 b5 b4 b3 b2 b1 b0 lock]
+      drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* the assembly and its loads
xtop   vdd vss ref en b0 b1 b2 b3 b4 b5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10
+      m0 m1 m2 m3 rst_div sel_ck i q ib qb fb
+      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+      t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+      c0 c1 c2 c3 c4 stale dumaq
XCli   i     vss   cparasitic c=0.5p   $ tile clock tree on each output
XClq   q     vss   cparasitic c=0.5p
XClib  ib    vss   cparasitic c=0.5p
XClqb  qb    vss   cparasitic c=0.5p

.option method=trap vntol=1e-4

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.save v(i) v(fb) v(ref) v(lock) v(rst_div) i(vdd) v(xtop.osc) v(xtop.tapi)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
let half = supply / 2
let tclk0 = tref / mdiv

* out of reset: the divider is held from here until its release
let tup = tref0 + tref / 2
stop when time > $&tup
tran $&tstep $&tstop 0 $&tstep uic
delete all

* The fine trim: the DCO runs at fine 1024 in the preset band from REF edge
* 1 on. Over the 30 ns before the write its frequency against the sweep's
* at that code gives this deck's own offset (its loads and its integration),
* and the code for ftarget is the sweep's, moved by that offset. The window
* starts late because the ring's bias settles with a time constant of about
* 15 ns at slow: at 86 to 136 ns it still read 0.57 % low there.
if trim > 0.5
  let twrite = tref0 + trimat * tref
  let tm1 = twrite - 6n
  let tm0 = tm1 - 30n
  stop when time > $&tm1
  resume
  delete all
  meas tran osca when v(xtop.osc)=$&half rise=1 td=$&tm0
  meas tran oscb when v(xtop.osc)=$&half rise=last
  let crossings = floor((oscb - osca) * fmid + 0.5)
  let fdeck = crossings / (oscb - osca)
  let trimcode = floor(finefound + (ftarget * fmid / fdeck - ffound) / (kf * ftarget) + 0.5)
  if trimcode < 0
    let trimcode = 0
  end
  if trimcode > 2047
    let trimcode = 2047
  end
  let rest = trimcode
  let tpulse = twrite - 5n
  let wpulse = 10n
  let vwe = supply
  alter @vbwe[pulse] = [ 0 $&vwe $&tpulse 50p 50p $&wpulse 1 ]
  alter @vba1[pulse] = [ 0 $&vwe $&tpulse 50p 50p $&wpulse 1 ]
  alter @vba0[pulse] = [ 0 $&vwe $&tpulse 50p 50p $&wpulse 1 ]
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd0[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd1[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd2[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd3[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd4[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd5[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd6[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd7[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd8[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd9[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  let rest = floor(rest / 2)
  let bit = rest - 2 * floor(rest / 2)
  let level = bit * supply
  alter @vbd10[pulse] = [ 0 $&level $&tpulse 50p 50p $&wpulse 1 ]
  print fdeck trimcode
end

* the divider's release
stop when v(rst_div) < $&half
resume
delete all
meas tran release when v(rst_div)=$&half fall=last

* Twelve nanoseconds later the clock has run a few periods at the band in
* use, and FB, high in state 0000, has fallen at the first clock; its first
* rise follows M - 1 clocks later and is placed at the fall's latency.
let tlook = release + 0.6 * tref
stop when time > $&tlook
resume
delete all
meas tran fbfall when v(fb)=$&half fall=1 td=$&release
meas tran clklast when v(xtop.tapi)=$&half rise=last
let back = clklast - 3.5 * tclk0
meas tran clkback when v(xtop.tapi)=$&half rise=1 td=$&back
let periods = floor((clklast - clkback) / tclk0 + 0.5)
let tclk = (clklast - clkback) / periods
let fbfirst = fbfall + (mdiv - 1) * tclk
let kref = floor((release - tref0) / tref + 0.5)
let npa = kref + 1
let tfirst = fbfirst - center - phase0
let tshift = tfirst - (tref0 + npa * tref)
let tdb = tfirst - tedge / 2
let tdc = tdb + shiftat * tref + shift
let tpw = tref / 2 - tedge
alter @vrefa[pulse] = [ 0 $&supply $&tref0 $&tedge $&tedge $&tpw $&tref $&npa ]
alter @vrefb[pulse] = [ 0 $&supply $&tdb $&tedge $&tedge $&tpw $&tref $&shiftat ]
alter @vrefc[pulse] = [ 0 $&supply $&tdc $&tedge $&tedge $&tpw $&tref ]
print release tlook fbfall tclk fbfirst kref tfirst tshift

* the stop: extra REF cycles after lock (or after the relock that follows a
* DIVIDE write), or cycles after the first read
if stopmode > 0.5
  stop when v(lock) > $&half
  resume
  delete all
  if stopmode > 1.5
    stop when v(lock) < $&half
    resume
    delete all
    stop when v(lock) > $&half
    resume
    delete all
  end
  let now = time[length(time) - 1]
  if now < tstop - tref
    let tend = now + extra * tref
    stop when time > $&tend
    resume
    delete all
  end
else
  let tend = tfirst + cycles * tref + tref / 2
  stop when time > $&tend
  resume
  delete all
end

let timepoints = length(time)
print timepoints
wrdata loop.txt v(i) v(fb) v(ref) v(lock) v(rst_div) i(vdd) v(xtop.osc) v(xtop.tapi)
.endc
.end
