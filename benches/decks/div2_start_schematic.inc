* ==============================================================================
* div2_start_schematic.inc  --  duty corrector's start, schematic div2 as xdut
* ==============================================================================
* The duty corrector's integrator starts at its typical operating point, so
* that a bench's window sees it settled after the sample's own offset, and its
* missing-edge detector starts released (timers reset, hold switch closed),
* so that it integrates from the first edge.
.ic v(xdut.xbuf.vc)=0.68 v(xdut.xbuf.o1)=0.616 v(xdut.xbuf.cz)=0.616 v(xdut.xbuf.oa)=0.616 v(xdut.xbuf.m)=0.609
.ic v(xdut.xbuf.ckr)={vdd/2} v(xdut.xbuf.ckbr)={vdd/2} v(xdut.xbuf.ckf)={vdd/2} v(xdut.xbuf.ckbf)={vdd/2}
.ic v(xdut.xbuf.ta)=0 v(xdut.xbuf.tb)=0 v(xdut.xbuf.sn)={vdd} v(xdut.xbuf.rb)=0 v(xdut.xbuf.rn)={vdd}
