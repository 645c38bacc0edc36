* ==============================================================================
* latch.spice  --  differential static latch, transmission-gate data and feedback
* ==============================================================================
* k scales every width (and junction) of the cell: 1 in the divide-by-M, 6 in
* div2, whose phases it times under mismatch (the trip point of each
* inverter against its input slope) and whose drawn latch nets carry 18 to
* 34 fF of wire, which sets its delay and with it its random share.

.subckt latch vdd vss d db ck ckb q qb k=1

* data gates, open while ck is high
XMdatan  d      ck     a      vss  sg13_lv_nmos  w={0.8u*k}  l=0.13u as={0.232p*k}  ad={0.232p*k}  ps={0.58u+2*0.8u*k}  pd={0.58u+2*0.8u*k} $ sized for 1 GHz at ss and 125 C
XMdatap  d      ckb    a      vdd  sg13_lv_pmos  w={1.2u*k}  l=0.13u as={0.348p*k}  ad={0.348p*k}  ps={0.58u+2*1.2u*k}  pd={0.58u+2*1.2u*k}
XMdatbn  db     ck     ab     vss  sg13_lv_nmos  w={0.8u*k}  l=0.13u as={0.232p*k}  ad={0.232p*k}  ps={0.58u+2*0.8u*k}  pd={0.58u+2*0.8u*k}
XMdatbp  db     ckb    ab     vdd  sg13_lv_pmos  w={1.2u*k}  l=0.13u as={0.348p*k}  ad={0.348p*k}  ps={0.58u+2*1.2u*k}  pd={0.58u+2*1.2u*k}

* inverter pair
XMinvqn  q      ab     vss    vss  sg13_lv_nmos  w={1u*k}    l=0.13u as={0.29p*k}   ad={0.29p*k}   ps={0.58u+2*1u*k}    pd={0.58u+2*1u*k}     $ p/n 1.5 puts the trip point at VDD/2
XMinvqp  q      ab     vdd    vdd  sg13_lv_pmos  w={1.5u*k}  l=0.13u as={0.435p*k}  ad={0.435p*k}  ps={0.58u+2*1.5u*k}  pd={0.58u+2*1.5u*k}
XMinvbn  qb     a      vss    vss  sg13_lv_nmos  w={1u*k}    l=0.13u as={0.29p*k}   ad={0.29p*k}   ps={0.58u+2*1u*k}    pd={0.58u+2*1u*k}
XMinvbp  qb     a      vdd    vdd  sg13_lv_pmos  w={1.5u*k}  l=0.13u as={0.435p*k}  ad={0.435p*k}  ps={0.58u+2*1.5u*k}  pd={0.58u+2*1.5u*k}

* feedback gates, open while ck is low
XMholdn  q      ckb    a      vss  sg13_lv_nmos  w={0.5u*k}  l=0.13u as={0.145p*k}  ad={0.145p*k}  ps={0.58u+2*0.5u*k}  pd={0.58u+2*0.5u*k}   $ only holds state, so half the data gate
XMholdp  q      ck     a      vdd  sg13_lv_pmos  w={0.75u*k} l=0.13u as={0.2175p*k} ad={0.2175p*k} ps={0.58u+2*0.75u*k} pd={0.58u+2*0.75u*k}
XMholbn  qb     ckb    ab     vss  sg13_lv_nmos  w={0.5u*k}  l=0.13u as={0.145p*k}  ad={0.145p*k}  ps={0.58u+2*0.5u*k}  pd={0.58u+2*0.5u*k}
XMholbp  qb     ck     ab     vdd  sg13_lv_pmos  w={0.75u*k} l=0.13u as={0.2175p*k} ad={0.2175p*k} ps={0.58u+2*0.75u*k} pd={0.58u+2*0.75u*k}
.ends latch
