* ==============================================================================
* div2.spice  --  static divide-by-2 with quadrature outputs
* ==============================================================================

.subckt div2 vdd vss in i q ib qb ck

* clock buffer
Xbuf    vdd vss in  ckp ckn  ckbuf

* toggle flip-flop
Xmaster vdd vss qb  q   ckp ckn i  ib  latch k=6
Xslave  vdd vss i   ib  ckn ckp q  qb  latch k=6

* clock copy and its dummy
XMckan   ck1    ckp    vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u as=0.174p   ad=0.174p   ps=1.78u   pd=1.78u           $ loads CK like a third of a latch
XMckap   ck1    ckp    vdd    vdd  sg13_lv_pmos  w=0.9u  l=0.13u as=0.261p   ad=0.261p   ps=2.38u   pd=2.38u
XMckcn   ck     ck1    vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u
XMckcp   ck     ck1    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.5075p  ad=0.5075p  ps=4.08u   pd=4.08u
XMdman   dm1    ckn    vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u as=0.174p   ad=0.174p   ps=1.78u   pd=1.78u           $ keeps CKB loaded as CK
XMdmap   dm1    ckn    vdd    vdd  sg13_lv_pmos  w=0.9u  l=0.13u as=0.261p   ad=0.261p   ps=2.38u   pd=2.38u
XMdmcn   dm2    dm1    vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u
XMdmcp   dm2    dm1    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.5075p  ad=0.5075p  ps=4.08u   pd=4.08u
XMdmln   dm3    dm2    vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.348p   ad=0.348p   ps=2.98u   pd=2.98u           $ stands for the TDC's ck input
XMdmlp   dm3    dm2    vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.5075p  ad=0.5075p  ps=4.08u   pd=4.08u

* The phases' wires to the output buffers lie outside the drawn block: the
* assembly carries them.
.ends div2
