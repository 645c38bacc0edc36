* ==============================================================================
* iref_op.sp  --  current reference settled after an enable ramp
* ==============================================================================
* Set by the bench script in bench.inc: corner, the iref cell, ton (en rise),
* tstop and tmax. vdd comes with the corner.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param edge=80p           $ en edge from the sequencer's output stage
.param rsrc=200           $ driving stage output resistance
.csparam tstop={tstop}
.csparam tmax={tmax}
* Gear, because trap rings from step to step on the ammeters' currents once
* the bias has settled.
.option method=gear

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The reference has its own supply, so that its current reads apart.
Vref   vddr  0     {vdd}
Vload  vddl  0     {vdd}
Ven    ens   0     pwl(0 0 {ton} 0 {ton+edge} {vdd})
Ren    ens   en    {rsrc}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xiref  vddr 0 en pbias nbias iref

* The DCO's two bias inputs as its load. pbias feeds the local copy (two
* 16u/2u PMOS into an 8u/2u diode) and nbias the main source (24 of
* 3.75u/2u into the pgate diode). Vmir and Vmain read their currents.
XMlc   nlm   pbias vddl  vddl sg13_lv_pmos w=16u   l=2u    as=4.64p  ad=4.64p  ps=32.58u pd=32.58u m=2
Vmir   nlm   nloc  0
XMln   nloc  nloc  0     0    sg13_lv_nmos w=8u    l=2u    as=2.32p  ad=2.32p  ps=16.58u pd=16.58u
XMmain pgm   nbias 0     0    sg13_lv_nmos w=3.75u l=2u    as=1.087p ad=1.087p ps=8.08u  pd=8.08u  m=24
Vmain  pgate pgm   0
XMdp   pgate pgate vddl  vddl sg13_lv_pmos w=6u    l=0.26u as=1.74p  ad=1.74p  ps=12.58u pd=12.58u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Averages over the last tenth of the run and over a tenth before its
* middle, for the settled values and their drift.
.meas tran imir_end  avg i(vmir)   from={0.9*tstop} to={tstop}
.meas tran imir_mid  avg i(vmir)   from={0.4*tstop} to={0.5*tstop}
.meas tran imain_end avg i(vmain)  from={0.9*tstop} to={tstop}
.meas tran iref_supply_end avg i(vref) from={0.9*tstop} to={tstop}
.meas tran pbias_end avg v(pbias)  from={0.9*tstop} to={tstop}
.meas tran nbias_end avg v(nbias)  from={0.9*tstop} to={tstop}
.save v(pbias) v(nbias) i(vmir) i(vmain) i(vref)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&tstop 0 $&tmax
wrdata iref.dat i(vmir) v(pbias) v(nbias)
.endc
.end
