* ==============================================================================
* dco_code.sp  --  the DCO at one band and fine code
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the code's bits
* (vb0..vb5, vf0..vf10 as levels in volts), tstep, tstop and tstart.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param cck=10f            $ CK and CKB wiring to div2
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam tstart={tstart}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
Vdd    vdd   0  {vdd}
Ven    en    0  {vdd}
Vb0    b0    0  {vb0}
Vb1    b1    0  {vb1}
Vb2    b2    0  {vb2}
Vb3    b3    0  {vb3}
Vb4    b4    0  {vb4}
Vb5    b5    0  {vb5}
Vf0    f0    0  {vf0}
Vf1    f1    0  {vf1}
Vf2    f2    0  {vf2}
Vf3    f3    0  {vf3}
Vf4    f4    0  {vf4}
Vf5    f5    0  {vf5}
Vf6    f6    0  {vf6}
Vf7    f7    0  {vf7}
Vf8    f8    0  {vf8}
Vf9    f9    0  {vf9}
Vf10   f10   0  {vf10}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xiref  vdd 0 en pbias nbias iref
Xdco   vdd 0 en pbias nbias b0 b1 b2 b3 b4 b5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco
* its load: the clock buffer in front of div2
Xload  vdd 0 osc ck ckb ckbuf
Cck    ck   0 {cck}
Cckb   ckb  0 {cck}

* Holding one ring node low for the operating point starts the ring at once.
.ic v(xdco.n1)=0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* CK after the buffer, judged by the bench script.
.save v(ck)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
tran $&tstep $&tstop $&tstart $&tstep
wrdata dco_code.dat v(ck)
.endc
.end
