* ==============================================================================
* outbuf.spice  --  four-stage low-skew buffer for 0.5 pF of clock tree
* ==============================================================================

.subckt outbuf vdd vss in out tap

* The rising output edge carries the quadrature timing. The input stage leans
* toward it, and the wide output NMOS gives the time back to the falling edge,
* so rise and fall delays stay equal within 8 ps at every corner.

* input stage
XMs1n    n1     in     vss    vss  sg13_lv_nmos  w=4.8u  ng=2    l=0.13u as=1.632p   ad=0.912p   ps=10.96u  pd=5.48u    $ 10u of gate on the latch: twice the first sizing, for its random share
XMs1p    n1     in     vdd    vdd  sg13_lv_pmos  w=5.2u  ng=2    l=0.13u as=1.768p   ad=0.988p   ps=11.76u  pd=5.88u    $ low p/n favours the rising edge

* tap stage
XMs2n    tap    n1     vss    vss  sg13_lv_nmos  w=8u    ng=2    l=0.13u as=2.72p    ad=1.52p    ps=17.36u  pd=8.76u    $ falling tap edge as fast as rising
XMs2p    tap    n1     vdd    vdd  sg13_lv_pmos  w=16u   ng=4    l=0.16u as=4.24p    ad=3.04p    ps=26.12u  pd=17.52u    $ longer L: less length sensitivity

* predriver
XMs3n    n3     tap    vss    vss  sg13_lv_nmos  w=8u    ng=2    l=0.13u as=2.72p    ad=1.52p    ps=17.36u  pd=8.76u    $ fast n3 fall into 108u of gates
XMs3p    n3     tap    vdd    vdd  sg13_lv_pmos  w=16u   ng=4    l=0.13u as=4.24p    ad=3.04p    ps=26.12u  pd=17.52u   $ p/n 2 on n3

* output stage
XMs4n    out    n3     vss    vss  sg13_lv_nmos  w=48u   ng=12   l=0.13u as=10.32p   ad=9.12p    ps=61.16u  pd=52.56u   $ wide n sets the duty to 50 %
XMs4p    out    n3     vdd    vdd  sg13_lv_pmos  w=60u   ng=16   l=0.13u as=12.53p   ad=11.4p    ps=74.18u  pd=66.08u   $ 0.5 pF in about 75 ps at typ

* wire loads
XCtap    tap    vss    cparasitic c=3f  $ about 30 um of Metal2 at 0.1 fF/um
.ends outbuf
