* ==============================================================================
* outbuf.spice  --  tapered inverter chain for 0.5 pF of clock tree
* ==============================================================================

.subckt outbuf vdd vss in out tap

* taper
XMs1n    n1     in     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u           $ light load on the divider
XMs1p    n1     in     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMs2n    tap    n1     vss    vss  sg13_lv_nmos  w=2.5u  l=0.13u as=0.725p   ad=0.725p   ps=5.58u   pd=5.58u
XMs2p    tap    n1     vdd    vdd  sg13_lv_pmos  w=3.75u l=0.13u as=1.087p   ad=1.087p   ps=8.08u   pd=8.08u
XMs3n    n3     tap    vss    vss  sg13_lv_nmos  w=8.5u  l=0.13u as=2.465p   ad=2.465p   ps=17.58u  pd=17.58u          $ strong n offsets the last stage's slow rise
XMs3p    n3     tap    vdd    vdd  sg13_lv_pmos  w=8.5u  l=0.13u as=2.465p   ad=2.465p   ps=17.58u  pd=17.58u
XMs4n    out    n3     vss    vss  sg13_lv_nmos  w=9.5u  l=0.13u as=2.755p   ad=2.755p   ps=19.58u  pd=19.58u          $ p/n 4 equalises the edges into 0.5 pF
XMs4p    out    n3     vdd    vdd  sg13_lv_pmos  w=38u   l=0.13u as=11.02p   ad=11.02p   ps=76.58u  pd=76.58u

* wire loads
XCtap    tap    vss    cparasitic c=3f  $ about 30 um of Metal2 at 0.1 fF/um
.ends outbuf
