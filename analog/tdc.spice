* ==============================================================================
* tdc.spice  --  32-tap inverter-line TDC, stale flag, Johnson counter
* ==============================================================================
* Line taps t0..t31 are held from one sampling edge to the next;
* even taps carry the line's input polarity, odd taps are inverted.
* Sampling edge: FB rising (sel_ck low), REF falling (sel_ck high).
* c0..c4: five-stage Johnson count of clk, modulo 10, odd bits inverted,
* sampled on REF's rise. stale: the samplers' word may be changing.

* ------------------------------------------------------------------------------
* line cell: inverter, wire load, regenerative sampler
* ------------------------------------------------------------------------------
* The sampler is a transmission gate onto a small node s, an inverter from s
* to the output t, and a clocked inverter from t back to s that closes a latch.
* The feedback is off from before the gate opens (ke high, keb low) until
* 0.1 to 0.5 ns after it shuts, so a tap caught mid-swing regenerates to a
* rail from the level the gate left, not toward the previous word.
.subckt tdc_tap vdd vss in x p pb ke keb t
XM1     x      in     vss    vss  sg13_lv_nmos w=0.3u l=0.17u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long L sets tau: 1.2 ns span at fast
XM2     x      in     vdd    vdd  sg13_lv_pmos w=0.6u l=0.17u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ twice N: equal rise and fall
XC1     x      vss    cparasitic c=1f  $ about 10 um of Metal1/2 at 0.1 fF/um
XM3     s      p      x      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gate: p and pb loads as before
XM4     s      pb     x      vdd  sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XM5     t      s      vss    vss  sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ small: s shares little charge with x
XM6     t      s      vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ twice N: trip near VDD/2
XM7     k1     t      vdd    vdd  sg13_lv_pmos w=0.15u l=0.3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ long L: weak while pb opens and ke lags
XM8     s      ke     k1     vdd  sg13_lv_pmos w=0.15u l=0.3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XM9     s      keb    k2     vss  sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ minimum: feedback only
XM10    k2     t      vss    vss  sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
.ends tdc_tap

* ------------------------------------------------------------------------------
* true single-phase flip-flop, inverting: q = not d at clk's rise
* ------------------------------------------------------------------------------
.subckt tdc_tspc vdd vss d clk q
XM1     a      d      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ near minimum: 725 MHz at slow
XM2     x      clk    a      vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM3     x      d      vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4     y      clk    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XM5     y      x      b      vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XM6     b      clk    vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XM7     q      y      vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XM8     q      clk    e      vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XM9     e      y      vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
.ends tdc_tspc

* ------------------------------------------------------------------------------
* clocked-inverter latch and buffer: q follows d while rp is high
* ------------------------------------------------------------------------------
* A clocked inverter, not a transmission gate, so that the counter's dynamic
* node sees no charge sharing when the latch opens.
.subckt tdc_c2 vdd vss d rp rpb q
XM1     a      d      vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u  $ minimum: one read a REF period
XM2     s      rpb    a      vdd  sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XM3     s      rp     b      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM4     b      d      vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM5     q      s      vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XM6     q      s      vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends tdc_c2

* ------------------------------------------------------------------------------
* tdc
* ------------------------------------------------------------------------------
.subckt tdc vdd vss ref fb ck sel_ck clk
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ c0 c1 c2 c3 c4 stale
* input wires
XCref   ref    vss    cparasitic c=5f  $ about 50 um of Metal2 from the pin
XCfb    fb     vss    cparasitic c=5f  $ about 50 um of Metal2 from the pin
XCck    ck     vss    cparasitic c=5f  $ about 50 um of Metal2 from the pin
XCclk   clk    vss    cparasitic c=3f  $ about 30 um of Metal2 from the pin
* select inverter
XMs1    selb   sel_ck vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ static select
XMs2    selb   sel_ck vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* input mux: mb = not (ref and not sel_ck or ck and sel_ck)
XMm1    mb     ref    ma     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ stacked pairs at twice the width
XMm2    ma     selb   vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMm3    mb     ck     mc     vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMm4    mc     sel_ck vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMm5    md     ref    vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMm6    md     selb   vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMm7    mb     ck     md     vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMm8    mb     sel_ck md     vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMm9    m      mb     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ line input, input polarity
XMm10   m      mb     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* delay line and samplers
Xtap0   vdd vss m    x0   p  pb  ke keb t0   tdc_tap
Xtap1   vdd vss x0   x1   p  pb  ke keb t1   tdc_tap
Xtap2   vdd vss x1   x2   p  pb  ke keb t2   tdc_tap
Xtap3   vdd vss x2   x3   p  pb  ke keb t3   tdc_tap
Xtap4   vdd vss x3   x4   p  pb  ke keb t4   tdc_tap
Xtap5   vdd vss x4   x5   p  pb  ke keb t5   tdc_tap
Xtap6   vdd vss x5   x6   p  pb  ke keb t6   tdc_tap
Xtap7   vdd vss x6   x7   p  pb  ke keb t7   tdc_tap
Xtap8   vdd vss x7   x8   p  pb  ke keb t8   tdc_tap
Xtap9   vdd vss x8   x9   p  pb  ke keb t9   tdc_tap
Xtap10  vdd vss x9   x10  p  pb  ke keb t10  tdc_tap
Xtap11  vdd vss x10  x11  p  pb  ke keb t11  tdc_tap
Xtap12  vdd vss x11  x12  p  pb  ke keb t12  tdc_tap
Xtap13  vdd vss x12  x13  p  pb  ke keb t13  tdc_tap
Xtap14  vdd vss x13  x14  p  pb  ke keb t14  tdc_tap
Xtap15  vdd vss x14  x15  p  pb  ke keb t15  tdc_tap
Xtap16  vdd vss x15  x16  p  pb  ke keb t16  tdc_tap
Xtap17  vdd vss x16  x17  p  pb  ke keb t17  tdc_tap
Xtap18  vdd vss x17  x18  p  pb  ke keb t18  tdc_tap
Xtap19  vdd vss x18  x19  p  pb  ke keb t19  tdc_tap
Xtap20  vdd vss x19  x20  p  pb  ke keb t20  tdc_tap
Xtap21  vdd vss x20  x21  p  pb  ke keb t21  tdc_tap
Xtap22  vdd vss x21  x22  p  pb  ke keb t22  tdc_tap
Xtap23  vdd vss x22  x23  p  pb  ke keb t23  tdc_tap
Xtap24  vdd vss x23  x24  p  pb  ke keb t24  tdc_tap
Xtap25  vdd vss x24  x25  p  pb  ke keb t25  tdc_tap
Xtap26  vdd vss x25  x26  p  pb  ke keb t26  tdc_tap
Xtap27  vdd vss x26  x27  p  pb  ke keb t27  tdc_tap
Xtap28  vdd vss x27  x28  p  pb  ke keb t28  tdc_tap
Xtap29  vdd vss x28  x29  p  pb  ke keb t29  tdc_tap
Xtap30  vdd vss x29  x30  p  pb  ke keb t30  tdc_tap
Xtap31  vdd vss x30  x31  p  pb  ke keb t31  tdc_tap
XMd1    xd     x31    vss    vss  sg13_lv_nmos w=0.3u l=0.15u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ dummy: last tap loaded as the others
XMd2    xd     x31    vdd    vdd  sg13_lv_pmos w=0.6u l=0.15u as=0.174p ad=0.174p ps=1.78u pd=1.78u
* sampling clock: sb = not (fb and not sel_ck or not ref and sel_ck)
XMr1    refb   ref    vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum: light load on REF
XMr2    refb   ref    vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMk1    sb     fb     ka     vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ wide: sets the sampling latency
XMk2    ka     selb   vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk3    sb     refb   kc     vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk4    kc     sel_ck vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk5    kd     fb     vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMk6    kd     selb   vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMk7    sb     refb   kd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMk8    sb     sel_ck kd     vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* sampling pulse: p1 = s and not s delayed by three inverters
XMk9    k1     sb     vss    vss  sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ L sets the pulse, about 300 ps
XMk10   k1     sb     vdd    vdd  sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMk11   k2     k1     vss    vss  sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk12   k2     k1     vdd    vdd  sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMk13   k3     k2     vss    vss  sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMk14   k3     k2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMk15   p1     sb     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ drives 14 um of driver gate
XMk16   p1     k3     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMk17   k4     sb     vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMk18   p1     k3     k4     vdd  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
* sampling pulse drivers: pb and p shut the gate together
XMk19   n1     p1     vss    vss  sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ strong fall: p opens the gate with pb
XMk20   n1     p1     vdd    vdd  sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ sets when p shuts the gate
XMk21   p      n1     vss    vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 32 nmos gates and the net
XMk22   p      n1     vdd    vdd  sg13_lv_pmos w=8u l=0.13u as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMk23   pb     p1     vss    vss  sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ 32 pmos gates and the net
XMk24   pb     p1     vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ weak rise: pb shuts the gate with p, within 12 ps
XCp     p      vss    cparasitic c=35f  $ spans the line: about 350 um of Metal2 at 0.1 fF/um
XCpb    pb     vss    cparasitic c=35f  $ spans the line: about 350 um of Metal2 at 0.1 fF/um
* sampler feedback clocks: off before the gate opens, on after it shuts
XMk25   keb    p1     vss    vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ strong fall: off with pb
XMk26   keb    p1     vdd    vdd  sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ weak rise: on 0.1 ns or more after the gate shuts
XMk27   ke     keb    vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ weak fall: on after keb
XMk28   ke     keb    vdd    vdd  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ strong rise: off with p
XCke    ke     vss    cparasitic c=35f  $ spans the line: about 350 um of Metal2 at 0.1 fF/um
XCkeb   keb    vss    cparasitic c=35f  $ spans the line: about 350 um of Metal2 at 0.1 fF/um

* read pulse: rp = ref and not ref delayed by three inverters
XMq1    r1     refb   vss    vss  sg13_lv_nmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as the sampling pulse
XMq2    r1     refb   vdd    vdd  sg13_lv_pmos w=0.6u l=0.2u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMq3    r2     r1     vss    vss  sg13_lv_nmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMq4    r2     r1     vdd    vdd  sg13_lv_pmos w=0.6u l=0.2u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMq5    r3     r2     vss    vss  sg13_lv_nmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMq6    r3     r2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.2u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMq7    rp1    refb   vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMq8    rp1    r3     vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMq9    r4     refb   vdd    vdd  sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
XMq10   rp1    r3     r4     vdd  sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
XMq11   rpb    rp1    vss    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMq12   rpb    rp1    vdd    vdd  sg13_lv_pmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMq13   rp     rpb    vss    vss  sg13_lv_nmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ five latches and the net
XMq14   rp     rpb    vdd    vdd  sg13_lv_pmos w=1.8u l=0.13u as=0.522p ad=0.522p ps=4.18u pd=4.18u
XCrp    rp     vss    cparasitic c=4f  $ about 40 um of Metal2 over the counter
XCrpb   rpb    vss    cparasitic c=4f  $ about 40 um of Metal2 over the counter
* stale: high from one gate after sb falls until a replica of the samplers'
* regeneration ends, so the logic reads it with the word that it qualifies.
* sa is pulled low with the pulse, holds on its 20 fF until ke falls, and is
* then charged by a copy of a sampler's feedback stack, so the end follows the
* samplers' own devices: stale = not ((sb or k3) and sa).
XMf1    sa     p1     vss    vss  sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ empties 20 fF within the pulse at slow and cold, before k3 rises
XMf2    sg     vss    vdd    vdd  sg13_lv_pmos w=0.15u l=0.3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ as M7 with t low
XMf3    sa     ke     sg     vdd  sg13_lv_pmos w=0.15u l=0.3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ as M8: on with the samplers' feedback
XCsa    sa     vss    cap_cmim w=3.6u l=3.6u  $ about 20 fF: sets the window's end
XMf4    sn     sa     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ minimum: the end is not timed
XMf5    stale  sb     sn     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMf6    stale  k3     sn     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMf7    sp     sb     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ the start: one gate after sb
XMf8    stale  k3     sp     vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMf9    stale  sa     vdd    vdd  sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ holds stale past FB's fall
* Johnson counter: five inverting stages in a ring
* Stage 2 takes not q1 and (q0 or q2): the ten Johnson states are unchanged,
* and the other 22 states fall into them within ten clk edges.
Xj0     vdd vss q4 clk q0 tdc_tspc
Xj1     vdd vss q0 clk q1 tdc_tspc
XMj1    u0     q0     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMj2    u0     q0     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMj3    u2     q2     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMj4    u2     q2     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMj5    ja     q1     vdd    vdd  sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u  $ three in series: 1.5x
XMj6    jb     u0     ja     vdd  sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMj7    jb     u2     ja     vdd  sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMj8    jx     clk    jb     vdd  sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u
XMj9    jx     q1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMj10   jx     u0     jc     vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMj11   jc     u2     vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMj12   jy     clk    vdd    vdd  sg13_lv_pmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMj13   jy     jx     jd     vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMj14   jd     clk    vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMj15   q2     jy     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XMj16   q2     clk    je     vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
XMj17   je     jy     vss    vss  sg13_lv_nmos w=0.45u l=0.13u as=0.1305p ad=0.1305p ps=1.48u pd=1.48u
Xj3     vdd vss q2 clk q3 tdc_tspc
Xj4     vdd vss q3 clk q4 tdc_tspc
* count samplers
Xcs0    vdd vss q0 rp rpb c0 tdc_c2
Xcs1    vdd vss q1 rp rpb c1 tdc_c2
Xcs2    vdd vss q2 rp rpb c2 tdc_c2
Xcs3    vdd vss q3 rp rpb c3 tdc_c2
Xcs4    vdd vss q4 rp rpb c4 tdc_c2
.ends tdc
