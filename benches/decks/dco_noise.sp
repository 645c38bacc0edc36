* ==============================================================================
* dco_noise.sp  --  ring stage and bias noise at points of the cycle
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the code's bit levels
* (vb0..vb5, vf0..vf10), the twelve bias points of ring stage 1 (vin1..vin12
* on its input, vout1..vout12 on its output, equally spaced over one period of
* the unkicked ring) and the ISF weights w1..w12 of those points.
*
* Each point is a copy of stage 1 with its input and output held at that
* instant's voltages and its sources on the DCO's own pgate and ngate. The
* current in the output's holding source is the noise that the stage puts
* into ring node n1 at that point. The DCO's ring itself sits at its
* metastable operating point, which leaves its local bias as in oscillation.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param fstart=10k         $ flicker read here
.param fstop=10meg        $ white read at 1 MHz; 10 MHz shows the bias's own poles
.csparam fstart={fstart}
.csparam fstop={fstop}

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Ven    en    0  {vdd}
Vbit0  b0    0  dc {vb0}
Vbit1  b1    0  dc {vb1}
Vbit2  b2    0  dc {vb2}
Vbit3  b3    0  dc {vb3}
Vbit4  b4    0  dc {vb4}
Vbit5  b5    0  dc {vb5}
Vfin0  f0    0  dc {vf0}
Vfin1  f1    0  dc {vf1}
Vfin2  f2    0  dc {vf2}
Vfin3  f3    0  dc {vf3}
Vfin4  f4    0  dc {vf4}
Vfin5  f5    0  dc {vf5}
Vfin6  f6    0  dc {vf6}
Vfin7  f7    0  dc {vf7}
Vfin8  f8    0  dc {vf8}
Vfin9  f9    0  dc {vf9}
Vfin10 f10   0  dc {vf10}

* .noise wants an input source; this one drives nothing.
Vref   ref   0  dc 0 ac 1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xiref  vdd 0 en pbias nbias iref
Xdco   vdd 0 en pbias nbias b0 b1 b2 b3 b4 b5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco
Xload  vdd 0 osc ck ckb ckbuf
Cck    ck    0  10f
Cckb   ckb   0  10f

* Copy of ring stage 1: same devices, sizes and junctions as in the DCO (the
* bench script checks them against the DCO's netlist).
.subckt ringcopy vdd vss in out pg ng
XMp    out  in   top  vdd  sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=10
XMn    out  in   bot  vss  sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=5
XMsp   top  pg   vdd  vdd  sg13_lv_pmos w=4u l=0.52u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=40
XMsn   bot  ng   vss  vss  sg13_lv_nmos w=4u l=0.52u as=1.16p ad=1.16p ps=8.58u pd=8.58u m=20
.ends ringcopy

* Unity buffers give the copies the DCO's pgate and ngate, with their noise,
* without loading those nodes with twelve more sets of source gates.
Epg    pgc   0  xdco.pgate 0 1
Eng    ngc   0  xdco.ngate 0 1

Vi1    i1    0  dc {vin1}
Vo1    o1    0  dc {vout1}
Xc1    vdd 0 i1 o1 pgc ngc ringcopy
Vi2    i2    0  dc {vin2}
Vo2    o2    0  dc {vout2}
Xc2    vdd 0 i2 o2 pgc ngc ringcopy
Vi3    i3    0  dc {vin3}
Vo3    o3    0  dc {vout3}
Xc3    vdd 0 i3 o3 pgc ngc ringcopy
Vi4    i4    0  dc {vin4}
Vo4    o4    0  dc {vout4}
Xc4    vdd 0 i4 o4 pgc ngc ringcopy
Vi5    i5    0  dc {vin5}
Vo5    o5    0  dc {vout5}
Xc5    vdd 0 i5 o5 pgc ngc ringcopy
Vi6    i6    0  dc {vin6}
Vo6    o6    0  dc {vout6}
Xc6    vdd 0 i6 o6 pgc ngc ringcopy
Vi7    i7    0  dc {vin7}
Vo7    o7    0  dc {vout7}
Xc7    vdd 0 i7 o7 pgc ngc ringcopy
Vi8    i8    0  dc {vin8}
Vo8    o8    0  dc {vout8}
Xc8    vdd 0 i8 o8 pgc ngc ringcopy
Vi9    i9    0  dc {vin9}
Vo9    o9    0  dc {vout9}
Xc9    vdd 0 i9 o9 pgc ngc ringcopy
Vi10   i10   0  dc {vin10}
Vo10   o10   0  dc {vout10}
Xc10   vdd 0 i10 o10 pgc ngc ringcopy
Vi11   i11   0  dc {vin11}
Vo11   o11   0  dc {vout11}
Xc11   vdd 0 i11 o11 pgc ngc ringcopy
Vi12   i12   0  dc {vin12}
Vo12   o12   0  dc {vout12}
Xc12   vdd 0 i12 o12 pgc ngc ringcopy

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* s1..s12: current into n1 at each point, 1 V per A.
Hs1    s1    0  Vo1  1
Hs2    s2    0  Vo2  1
Hs3    s3    0  Vo3  1
Hs4    s4    0  Vo4  1
Hs5    s5    0  Vo5  1
Hs6    s6    0  Vo6  1
Hs7    s7    0  Vo7  1
Hs8    s8    0  Vo8  1
Hs9    s9    0  Vo9  1
Hs10   s10   0  Vo10 1
Hs11   s11   0  Vo11 1
Hs12   s12   0  Vo12 1

* fm: the ring's relative frequency change, the ISF-weighted mean over the
* cycle of the currents that pgate and ngate drive into the three nodes,
* so that a bias device's noise reaches it with its correlations kept.
Bfm    fm    0  v = {w1}*i(Vo1) + {w2}*i(Vo2) + {w3}*i(Vo3) + {w4}*i(Vo4)
+                 + {w5}*i(Vo5) + {w6}*i(Vo6) + {w7}*i(Vo7) + {w8}*i(Vo8)
+                 + {w9}*i(Vo9) + {w10}*i(Vo10) + {w11}*i(Vo11) + {w12}*i(Vo12)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* KLU breaks .noise: the default sparse solver is used. Each analysis is
* written to its own file and its plots destroyed before the next.
.control
set num_threads=1
set filetype=ascii
set sqrnoise
op
write dco_noise_op.raw v(xdco.pgate) v(xdco.ngate) i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) i(vo6) i(vo7) i(vo8) i(vo9) i(vo10) i(vo11) i(vo12)
destroy all
noise v(fm) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_fm.raw
destroy all
noise v(s1) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s1.raw
destroy all
noise v(s2) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s2.raw
destroy all
noise v(s3) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s3.raw
destroy all
noise v(s4) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s4.raw
destroy all
noise v(s5) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s5.raw
destroy all
noise v(s6) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s6.raw
destroy all
noise v(s7) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s7.raw
destroy all
noise v(s8) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s8.raw
destroy all
noise v(s9) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s9.raw
destroy all
noise v(s10) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s10.raw
destroy all
noise v(s11) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s11.raw
destroy all
noise v(s12) Vref dec 1 $&fstart $&fstop 1
setplot noise1
write noise_s12.raw
destroy all
.endc
.end
