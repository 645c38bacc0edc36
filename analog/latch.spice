* ==============================================================================
* latch.spice  --  differential static latch, transmission-gate data and feedback
* ==============================================================================

.subckt latch vdd vss d db ck ckb q qb

* data gates, open while ck is high
XMdatan  d      ck     a      vss  sg13_lv_nmos  w=0.8u  l=0.13u as=0.232p   ad=0.232p   ps=2.18u   pd=2.18u           $ sized for 1 GHz at ss and 125 C
XMdatap  d      ckb    a      vdd  sg13_lv_pmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u
XMdatbn  db     ck     ab     vss  sg13_lv_nmos  w=0.8u  l=0.13u as=0.232p   ad=0.232p   ps=2.18u   pd=2.18u
XMdatbp  db     ckb    ab     vdd  sg13_lv_pmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u

* inverter pair
XMinvqn  q      ab     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u           $ p/n 1.5 puts the trip point at VDD/2
XMinvqp  q      ab     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMinvbn  qb     a      vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMinvbp  qb     a      vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u

* feedback gates, open while ck is low
XMholdn  q      ckb    a      vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.145p   ad=0.145p   ps=1.58u   pd=1.58u           $ only holds state, so half the data gate
XMholdp  q      ck     a      vdd  sg13_lv_pmos  w=0.75u l=0.13u as=0.2175p  ad=0.2175p  ps=2.08u   pd=2.08u
XMholbn  qb     ckb    ab     vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.145p   ad=0.145p   ps=1.58u   pd=1.58u
XMholbp  qb     ck     ab     vdd  sg13_lv_pmos  w=0.75u l=0.13u as=0.2175p  ad=0.2175p  ps=2.08u   pd=2.08u
.ends latch
