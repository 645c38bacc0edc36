* ==============================================================================
* divm.sp  --  divide-by-M clocked from a source, released from reset
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, the clock's period
* tclk and high time thigh, the release time trel, tstop, tmax and the
* modulus bits' levels vm0..vm3.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param edge=40p           $ clock edges from div2's tap
.param rsrc=200           $ source resistance of the clock and reset drivers
.csparam tstop={tstop}
.csparam tmax={tmax}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Two supplies, so that the divider's current reads apart from its load's.
Vdiv   vddd 0 {vdd}
Vload  vddl 0 {vdd}
Vclk   clks 0 pulse(0 {vdd} 0 {edge} {edge} {thigh} {tclk})
Rclk   clks clk {rsrc}
Vrst   rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
Rrst   rsts rst {rsrc}
Vm0    ms0  0 {vm0}
Rm0    ms0  m0 1k
Vm1    ms1  0 {vm1}
Rm1    ms1  m1 1k
Vm2    ms2  0 {vm2}
Rm2    ms2  m2 1k
Vm3    ms3  0 {vm3}
Rm3    ms3  m3 1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut   vddd 0 clk m0 m1 m2 m3 rst fb divm

* FB load: a clock input of the TDC's mux
XMfbn  fbo  fb   0    0    sg13_lv_nmos w=1.2u  l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMfbp  fbo  fb   vddl vddl sg13_lv_pmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The clock, the reset, FB and the divider's supply current, judged by the
* bench script.
.save v(clk) v(rst) v(fb) i(vdiv)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p $&tstop 0 $&tmax
wrdata divm.dat v(clk) v(rst) v(fb) i(vdiv)
.endc
.end
