* ==============================================================================
* ckbuf.spice  --  ring node to complementary rail-to-rail clocks
* ==============================================================================

.subckt ckbuf vdd vss in ck ckb

* input stage
XMinn    x      in     vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u           $ trips at VDD/2 with the gate area of a 1u/2u inverter
XMinp    x      in     vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.5075p  ad=0.5075p  ps=4.08u   pd=4.08u
XMmidn   y      x      vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u           $ wide p sets CK duty to 50 % at all corners
XMmidp   y      x      vdd    vdd  sg13_lv_pmos  w=2.15u l=0.13u as=0.6235p  ad=0.6235p  ps=4.88u   pd=4.88u

* split by an inverter and an always-on gate
XMspln   p1     y      vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u
XMsplp   p1     y      vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.5075p  ad=0.5075p  ps=4.08u   pd=4.08u
XMpassn  y      vdd    t1     vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u           $ matches the inverter's delay
XMpassp  y      vss    t1     vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.5075p  ad=0.5075p  ps=4.08u   pd=4.08u
XMkp1n   t1     p1     vss    vss  sg13_lv_nmos  w=0.4u  l=0.13u as=0.116p   ad=0.116p   ps=1.38u   pd=1.38u           $ weak pair holds the crossing
XMkp1p   t1     p1     vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u as=0.174p   ad=0.174p   ps=1.78u   pd=1.78u
XMkt1n   p1     t1     vss    vss  sg13_lv_nmos  w=0.4u  l=0.13u as=0.116p   ad=0.116p   ps=1.38u   pd=1.38u
XMkt1p   p1     t1     vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u as=0.174p   ad=0.174p   ps=1.78u   pd=1.78u

* drivers
XMdrkn   ck     p1     vss    vss  sg13_lv_nmos  w=2.4u  l=0.13u as=0.696p   ad=0.696p   ps=5.38u   pd=5.38u           $ about 20 fF of latch and buffer gates
XMdrkp   ck     p1     vdd    vdd  sg13_lv_pmos  w=3.5u  l=0.13u as=1.015p   ad=1.015p   ps=7.58u   pd=7.58u
XMdrbn   ckb    t1     vss    vss  sg13_lv_nmos  w=2.4u  l=0.13u as=0.696p   ad=0.696p   ps=5.38u   pd=5.38u
XMdrbp   ckb    t1     vdd    vdd  sg13_lv_pmos  w=3.5u  l=0.13u as=1.015p   ad=1.015p   ps=7.58u   pd=7.58u
XMkckn   ckb    ck     vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u as=0.174p   ad=0.174p   ps=1.78u   pd=1.78u           $ weak pair holds the crossing
XMkckp   ckb    ck     vdd    vdd  sg13_lv_pmos  w=0.9u  l=0.13u as=0.261p   ad=0.261p   ps=2.38u   pd=2.38u
XMkcbn   ck     ckb    vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u as=0.174p   ad=0.174p   ps=1.78u   pd=1.78u
XMkcbp   ck     ckb    vdd    vdd  sg13_lv_pmos  w=0.9u  l=0.13u as=0.261p   ad=0.261p   ps=2.38u   pd=2.38u

* wire loads
XCck     ck     vss    cparasitic c=3f  $ about 30 um of Metal2 to both latches at 0.1 fF/um
XCckb    ckb    vss    cparasitic c=3f  $ about 30 um of Metal2 to both latches at 0.1 fF/um
.ends ckbuf
