* ==============================================================================
* div2_start_drawn.inc  --  duty corrector's start, extracted div2 as xdut
* ==============================================================================
* As div2_start_schematic.inc, on the extracted block's flat net names (the
* schematic's xbuf/vc becomes xbuf_vc). The integrator's nodes start where
* the corrector settles without mismatch at the run's process, supply and
* temperature (div2_vc, div2_o1, div2_m: benches/decks/div2_start_drawn.json,
* set by the bench script in this file's copy), so a run's corrector moves
* only by its own mismatch; the detector starts released and the timers
* reset.
.ic v(xdut.xbuf_vc)={div2_vc} v(xdut.xbuf_o1)={div2_o1} v(xdut.xbuf_cz)={div2_o1} v(xdut.xbuf_oa)={div2_o1} v(xdut.xbuf_m)={div2_m}
.ic v(xdut.xbuf_ckr)={vdd/2} v(xdut.xbuf_ckbr)={vdd/2} v(xdut.xbuf_ckf)={vdd/2} v(xdut.xbuf_ckbf)={vdd/2}
.ic v(xdut.xbuf_ta)=0 v(xdut.xbuf_tb)=0 v(xdut.xbuf_sn)={vdd} v(xdut.xbuf_rb)=0 v(xdut.xbuf_rn)={vdd}

* Where the integrator's nodes stand over the run's last 48 ns: the table's
* generator (benches/div2_start.py) reads them, and every run prints them.
.save v(xdut.xbuf_vc) v(xdut.xbuf_o1) v(xdut.xbuf_m)
.meas tran div2_vc_end avg v(xdut.xbuf_vc) from={tstop-48n} to={tstop}
.meas tran div2_o1_end avg v(xdut.xbuf_o1) from={tstop-48n} to={tstop}
.meas tran div2_m_end  avg v(xdut.xbuf_m)  from={tstop-48n} to={tstop}
