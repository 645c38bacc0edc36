* ==============================================================================
* blocks.spice  --  behavioural DCO, dividers, counter and TDC
* ==============================================================================

* ------------------------------------------------------------------------------
* DCO: f = f0(band) * (1 + kf * (fine - fine0)), digital output
* ------------------------------------------------------------------------------
* f0(band) follows the band bank's capacitance, C_min + (63 - band) * C_unit,
* and equals fcenter at band0. cunit is C_unit / C_min.
.subckt dco_behav b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 osc
+ fcenter=1e9 kf=45e-6 fine0=1024 band0=32 cunit=0.0476
acode [b5 b4 b3 b2 b1 b0 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0]
+     [c5 c4 c3 c2 c1 c0 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] codebit
.model codebit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)
bband band 0 v = 32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)
bcode code 0 v = 1024*v(a10) + 512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6)
+              + 32*v(a5) + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)
bghz  ghz  0 v = fcenter / 1e9 * (1 + (63 - band0) * cunit) / (1 + (63 - v(band)) * cunit)
+              * (1 + kf * (v(code) - fine0))
rband band 0 1meg
rcode code 0 1meg
rghz  ghz  0 1meg
aosc ghz osc ring
.model ring d_osc(cntl_array=[0 10] freq_array=[0 10e9]
+                 duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)
.ends

* ------------------------------------------------------------------------------
* Divide by 2: toggle flip-flop held low by rst
* ------------------------------------------------------------------------------
.subckt div2_behav clk rst i delay=20p
aone one high
.model high d_pullup
atoggle one clk null rst i null toggle
.model toggle d_tff(clk_delay={delay} set_delay=20p reset_delay=20p ic=0)
.ends

* ------------------------------------------------------------------------------
* Divide by M: state machine from divm_state.txt, held in state 0 by rst
* ------------------------------------------------------------------------------
* The state file places the first FB rise M clk rises after the release. The
* default 1.2 ns latency puts the first FB edge 0.15 to 1.15 ns after REF, so
* a start can be set within +-0.3 ns of lock; a fitted run gives its own.
.subckt divm_behav clk rst fb latency=1.2n
aone one high
.model high d_pullup
acount [one] clk rst [fb] counter
.model counter d_state(clk_delay={latency} reset_delay=100p state_file="divm_state.txt" reset_state=0)
.ends

* ------------------------------------------------------------------------------
* Frequency counter: mod-10 Johnson count of clk, sampled on REF
* ------------------------------------------------------------------------------
.subckt count_behav clk rst ref c4 c3 c2 c1 c0
ainvert q4 q4b invert
.model invert d_inverter(rise_delay=20p fall_delay=20p)
aj0 q4b clk null rst q0 null stage
aj1 q0  clk null rst q1 null stage
aj2 q1  clk null rst q2 null stage
aj3 q2  clk null rst q3 null stage
aj4 q3  clk null rst q4 null stage
.model stage d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0)
as0 q0 ref null null c0 null stage
as1 q1 ref null null c1 null stage
as2 q2 ref null null c2 null stage
as3 q3 ref null null c3 null stage
as4 q4 ref null null c4 null stage
.ends

* ------------------------------------------------------------------------------
* TDC: REF down 32 stages of delay tau, sampled on FB's rise
* ------------------------------------------------------------------------------
* Stage 0 is a buffer and every later stage an inverter, so tap i carries REF
* delayed by (i+1)*tau and inverted on the odd taps, as the decode expects.
* It has no stale flag: its word settles 10 ps after FB, so a FB that leads
* REF reads code 0 from the settled word, as the flagged read does.
.subckt tdc_behav ref fb
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16
+ t15 t14 t13 t12 t11 t10 t9  t8  t7  t6  t5  t4  t3  t2  t1  t0
+ tau=45p
abuffer ref d0 first
.model first d_buffer(rise_delay={tau} fall_delay={tau})
.model stage d_inverter(rise_delay={tau} fall_delay={tau})
ad1  d0  d1  stage
ad2  d1  d2  stage
ad3  d2  d3  stage
ad4  d3  d4  stage
ad5  d4  d5  stage
ad6  d5  d6  stage
ad7  d6  d7  stage
ad8  d7  d8  stage
ad9  d8  d9  stage
ad10 d9  d10 stage
ad11 d10 d11 stage
ad12 d11 d12 stage
ad13 d12 d13 stage
ad14 d13 d14 stage
ad15 d14 d15 stage
ad16 d15 d16 stage
ad17 d16 d17 stage
ad18 d17 d18 stage
ad19 d18 d19 stage
ad20 d19 d20 stage
ad21 d20 d21 stage
ad22 d21 d22 stage
ad23 d22 d23 stage
ad24 d23 d24 stage
ad25 d24 d25 stage
ad26 d25 d26 stage
ad27 d26 d27 stage
ad28 d27 d28 stage
ad29 d28 d29 stage
ad30 d29 d30 stage
ad31 d30 d31 stage
.model sampler d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
as0  d0  fb null null t0  null sampler
as1  d1  fb null null t1  null sampler
as2  d2  fb null null t2  null sampler
as3  d3  fb null null t3  null sampler
as4  d4  fb null null t4  null sampler
as5  d5  fb null null t5  null sampler
as6  d6  fb null null t6  null sampler
as7  d7  fb null null t7  null sampler
as8  d8  fb null null t8  null sampler
as9  d9  fb null null t9  null sampler
as10 d10 fb null null t10 null sampler
as11 d11 fb null null t11 null sampler
as12 d12 fb null null t12 null sampler
as13 d13 fb null null t13 null sampler
as14 d14 fb null null t14 null sampler
as15 d15 fb null null t15 null sampler
as16 d16 fb null null t16 null sampler
as17 d17 fb null null t17 null sampler
as18 d18 fb null null t18 null sampler
as19 d19 fb null null t19 null sampler
as20 d20 fb null null t20 null sampler
as21 d21 fb null null t21 null sampler
as22 d22 fb null null t22 null sampler
as23 d23 fb null null t23 null sampler
as24 d24 fb null null t24 null sampler
as25 d25 fb null null t25 null sampler
as26 d26 fb null null t26 null sampler
as27 d27 fb null null t27 null sampler
as28 d28 fb null null t28 null sampler
as29 d29 fb null null t29 null sampler
as30 d30 fb null null t30 null sampler
as31 d31 fb null null t31 null sampler
.ends
