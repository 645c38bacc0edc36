* ==============================================================================
* dco_isf.sp  --  DCO ring node kicked by small charges
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the code's bit levels
* (vb0..vb5, vf0..vf10), the kick (charge qkick, start tk0, period tkp, edge
* tke, top tkw) and tstop, tmax. With qkick = 0 the same deck gives the
* unkicked waveform.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param ikick={qkick/(tkw+tke)}  $ kick of edges tke and top tkw carries qkick
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap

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

* One kick every tkp into ring node n1. tkp is a few periods plus a small
* fraction of one, so the kicks walk through the phase of the cycle.
Ikick  0  xdco.n1  pulse(0 {ikick} {tk0} {tke} {tke} {tkw} {tkp})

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

* Holding one ring node low for the operating point starts the ring at once.
.ic v(xdco.n1)=0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The three ring nodes, for the phase of each kick; the stage's internal
* nodes and the source gates, for the bias points of the noise deck.
.save v(xdco.n1) v(xdco.n2) v(osc) v(xdco.top1) v(xdco.bot1) v(xdco.pgate) v(xdco.ngate)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata dco_isf.dat v(xdco.n1) v(xdco.n2) v(osc) v(xdco.top1) v(xdco.bot1) v(xdco.pgate) v(xdco.ngate)
.endc
.end
