* ==============================================================================
* dco_start.sp  --  DCO start-up from en rising
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the code's bit levels
* (vb0..vb5, vf0..vf10), en's level before the edge (ven0: 0 for the start-up
* run, vdd for the settled run), the edge time ten, tstop and tmax.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tedge=40p          $ en from a register
.param ren=200            $ its driver's output resistance
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vens   ens   0  pwl(0 {ven0} {ten} {ven0} {ten+tedge} {vdd})
Ren    ens   en {ren}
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

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xiref  vdd 0 en pbias nbias iref
Xdco   vdd 0 en pbias nbias b0 b1 b2 b3 b4 b5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco

* clock buffer on the ring output, its outputs on the divider's inputs
Xload  vdd 0 osc ck ckb ckbuf
Cck    ck    0  10f
Cckb   ckb   0  10f

* One ring node held low for the operating point: the ring leaves its
* metastable point at once when its sources turn on.
.ic v(xdco.n1)=0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* CK for the frequency; the bias nodes to show how they settle.
.save v(ck) v(pbias) v(nbias) v(xdco.pgate) v(xdco.ngate)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata dco_start.dat v(ck) v(pbias) v(nbias) v(xdco.pgate) v(xdco.ngate)
.endc
.end
