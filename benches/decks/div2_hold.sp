* ==============================================================================
* div2_hold.sp  --  div2 with its clock stopped high, then low
* ==============================================================================
* Set by the bench script in bench.inc: corner, cells, fin, the stops' times
* (thi: the clock is in a high half and stays there; tgo1: its next edge, a
* fall; tlo: it is in a low half and stays there; tgo2: its next edge, a
* rise), tstop and tmax.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param swing=0.8          $ ring node swing at the clock buffer, as in the DCO
.param edge=60p           $ ring edge at 1 GHz
.param rsrc=200           $ ring stage output resistance
.param cload=0.5p         $ tile clock tree on each phase
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam thi={thi}
.csparam tgo1={tgo1}
.csparam tlo={tlo}
.csparam tgo2={tgo2}
.csparam vlow={vdd/2-swing/2}
.csparam vhigh={vdd/2+swing/2}
.csparam tedge={edge}
.csparam thalf={0.5/fin-edge}
.csparam tper={1/fin}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* As the div2 bench's. The control section stops the pulse in a level and
* starts it again by its next edge.
Vdiv   vddd 0 {vdd}
Vout   vddo 0 {vdd}
Vload  vddl 0 {vdd}
Vsrc   src  0 pulse({vdd/2-swing/2} {vdd/2+swing/2} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
Rsrc   src  in {rsrc}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdut   vddd 0 in i q ib qb ck div2

* The schematic is exactly symmetric, so its operating point can hold every
* latch node at VDD/2. The initial condition starts it in one real state.
.ic v(i)=0 v(ib)={vdd} v(q)=0 v(qb)={vdd}

* The duty corrector starts at its typical operating point, so that it has
* settled before the first stop (div2_start.inc: the bench copies the
* schematic's or the drawn block's).
.include div2_start.inc

* CK load: the TDC's clock input
XMckn  ckl  ck   0    0    sg13_lv_nmos w=1.2u  l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMckp  ckl  ck   vddl vddl sg13_lv_pmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u

* output buffers on 0.5 pF
Xobi   vddo 0 i  oi  ti  outbuf
Xobq   vddo 0 q  oq  tq  outbuf
Xobib  vddo 0 ib oib tib outbuf
Xobqb  vddo 0 qb oqb tqb outbuf
XCli   oi   0 cparasitic c={cload}
XClq   oq   0 cparasitic c={cload}
XClib  oib  0 cparasitic c={cload}
XClqb  oqb  0 cparasitic c={cload}

* tap loads: the divide-by-M clock input
XMtin  tli  ti   0    0    sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMtip  tli  ti   vddl vddl sg13_lv_pmos w=3.5u l=0.13u as=1.015p ad=1.015p ps=7.58u pd=7.58u
XMtqn  tlq  tq   0    0    sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMtqp  tlq  tq   vddl vddl sg13_lv_pmos w=3.5u l=0.13u as=1.015p ad=1.015p ps=7.58u pd=7.58u
XMtibn tlib tib  0    0    sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMtibp tlib tib  vddl vddl sg13_lv_pmos w=3.5u l=0.13u as=1.015p ad=1.015p ps=7.58u pd=7.58u
XMtqbn tlqb tqb  0    0    sg13_lv_nmos w=2.4u l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u
XMtqbp tlqb tqb  vddl vddl sg13_lv_pmos w=3.5u l=0.13u as=1.015p ad=1.015p ps=7.58u pd=7.58u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* The clock at div2's input, its four phases at its ports and at the output
* buffers' outputs, and its CK copy port, judged by the bench script.
.save v(in) v(i) v(q) v(ib) v(qb) v(oi) v(oq) v(oib) v(oqb) v(ck)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
* The largest step is long: the trapezoid's error control and the pulse's
* corners set the steps while the clock runs, and a stopped clock costs few.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when time > $&thi
tran $&tmax $&tstop 0 $&tmax
delete all
* stopped high until tgo1, then running from a fall
alter @vsrc[pulse] = [ $&vhigh $&vlow $&tgo1 $&tedge $&tedge $&thalf $&tper ]
stop when time > $&tlo
resume
delete all
* stopped low until tgo2, then running from a rise
alter @vsrc[pulse] = [ $&vlow $&vhigh $&tgo2 $&tedge $&tedge $&thalf $&tper ]
resume
wrdata div2_hold.dat v(in) v(i) v(q) v(ib) v(qb) v(oi) v(oq) v(oib) v(oqb) v(ck)
echo "stops_done = 2"
.endc
.end
