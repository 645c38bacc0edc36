* ==============================================================================
* dco_start.sp  --  DCO after en rises or after a band change
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the fine code's bit
* levels (vf0..vf10), the band's bit levels before (vb0..vb5) and after
* (vc0..vc5) its edge at tband, en's level before its edge (ven0: 0 when the
* run starts the DCO, vdd when it starts enabled), en's edge time ten, tstop
* and tmax.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tedge=40p          $ en and band bits from a register
.param rdrv=200           $ its drivers' output resistance
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Vens   ens   0  pwl(0 {ven0} {ten} {ven0} {ten+tedge} {vdd})
Ren    ens   en {rdrv}
Vbs0   bs0   0  pwl(0 {vb0} {tband} {vb0} {tband+tedge} {vc0})
Vbs1   bs1   0  pwl(0 {vb1} {tband} {vb1} {tband+tedge} {vc1})
Vbs2   bs2   0  pwl(0 {vb2} {tband} {vb2} {tband+tedge} {vc2})
Vbs3   bs3   0  pwl(0 {vb3} {tband} {vb3} {tband+tedge} {vc3})
Vbs4   bs4   0  pwl(0 {vb4} {tband} {vb4} {tband+tedge} {vc4})
Vbs5   bs5   0  pwl(0 {vb5} {tband} {vb5} {tband+tedge} {vc5})
Rb0    bs0   b0 {rdrv}
Rb1    bs1   b1 {rdrv}
Rb2    bs2   b2 {rdrv}
Rb3    bs3   b3 {rdrv}
Rb4    bs4   b4 {rdrv}
Rb5    bs5   b5 {rdrv}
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
* CK for the frequency; the bias nodes and one plate of each of the two
* largest bits, to show how they settle.
.save v(ck) v(pbias) v(nbias) v(xdco.pgate) v(xdco.ngate) v(xdco.vmid) v(xdco.p15) v(xdco.p14)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata dco_start.dat v(ck) v(pbias) v(nbias) v(xdco.pgate) v(xdco.ngate) v(xdco.vmid) v(xdco.p15) v(xdco.p14)
.endc
.end
