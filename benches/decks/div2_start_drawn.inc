* ==============================================================================
* div2_start_drawn.inc  --  duty corrector's start, extracted div2 as xdut
* ==============================================================================
* As div2_start_schematic.inc, on the extracted block's flat net names (the
* schematic's xbuf/vc becomes xbuf_vc).
.ic v(xdut.xbuf_vc)=0.68 v(xdut.xbuf_o1)=0.616 v(xdut.xbuf_cz)=0.616 v(xdut.xbuf_oa)=0.616 v(xdut.xbuf_m)=0.609
.ic v(xdut.xbuf_ckr)={vdd/2} v(xdut.xbuf_ckbr)={vdd/2} v(xdut.xbuf_ckf)={vdd/2} v(xdut.xbuf_ckbf)={vdd/2}
.ic v(xdut.xbuf_ta)=0 v(xdut.xbuf_tb)=0 v(xdut.xbuf_sn)={vdd} v(xdut.xbuf_rb)=0 v(xdut.xbuf_rn)={vdd}
