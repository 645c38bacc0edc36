* ==============================================================================
* iref.spice  --  rppd beta-multiplier current reference with start-up
* ==============================================================================
* Reference current about 88 uA a branch at 27 C (64 to 136 uA over corners).
* nbias is the gate of eight 8u/2u NMOS and pbias the gate of eight 16u/2u
* PMOS at that current, about 11 uA a finger, and every source that mirrors
* them uses L = 2u. The DCO's phase noise at 1 MHz is set by this block's
* noise, mirrored into the ring: eight times the current (and the gate area)
* of one unit cuts its share by 9 dB, at the same node voltages.

.subckt iref vdd vss en pbias nbias

* ---- enable
XMei   enb   en    vss   vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMep   enb   en    vdd   vdd  sg13_lv_pmos w=1u    l=0.13u as=0.29p  ad=0.29p  ps=2.58u  pd=2.58u

* ---- beta multiplier
* Long channels keep the mirror ratio clean of channel-length modulation.
* Eight repeated units: the same current density and voltages as one.
XM1    nbias nbias vss   vss  sg13_lv_nmos w=8u    l=2u    as=2.32p  ad=2.32p  ps=16.58u pd=16.58u  m=8
XM2    pbias nbias rs    vss  sg13_lv_nmos w=32u   l=2u    as=9.28p  ad=9.28p  ps=64.58u pd=64.58u  m=8
XM3    nbias pbias vdd   vdd  sg13_lv_pmos w=16u   l=2u    as=4.64p  ad=4.64p  ps=32.58u pd=32.58u  m=8
XM4    pbias pbias vdd   vdd  sg13_lv_pmos w=16u   l=2u    as=4.64p  ad=4.64p  ps=32.58u pd=32.58u  m=8
XRs1   rs    vss   vss  rppd  w=1u    l=40u  $ eight in parallel: R / 8 for eight units
XRs2   rs    vss   vss  rppd  w=1u    l=40u
XRs3   rs    vss   vss  rppd  w=1u    l=40u
XRs4   rs    vss   vss  rppd  w=1u    l=40u
XRs5   rs    vss   vss  rppd  w=1u    l=40u
XRs6   rs    vss   vss  rppd  w=1u    l=40u
XRs7   rs    vss   vss  rppd  w=1u    l=40u
XRs8   rs    vss   vss  rppd  w=1u    l=40u

* ---- start-up
* The weak pull-up wins only while nbias is low, and the injector then
* pulls pbias down until the loop carries its own current.
XMsu   su    enb   vdd   vdd  sg13_lv_pmos w=0.15u l=10u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMsd   su    nbias vss   vss  sg13_lv_nmos w=2u    l=1u    as=0.58p  ad=0.58p  ps=4.58u  pd=4.58u
XMso   su    enb   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMsi   pbias su    vss   vss  sg13_lv_nmos w=0.5u  l=0.5u  as=0.145p ad=0.145p ps=1.58u  pd=1.58u

* ---- off rails
XMpo   pbias en    vdd   vdd  sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u  pd=1.58u
XMno   nbias enb   vss   vss  sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u  pd=1.58u

* ---- bias decoupling
XCp    vdd   pbias cap_cmim w=10u l=10u
XCn    nbias vss   cap_cmim w=10u l=10u

* ---- wire loads
XCwp   pbias vss   cparasitic c=10f  $ about 100 um of Metal2 to the DCO at 0.1 fF/um
XCwn   nbias vss   cparasitic c=10f  $ about 100 um of Metal2 to the DCO at 0.1 fF/um

.ends iref
