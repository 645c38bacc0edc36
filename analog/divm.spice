* ==============================================================================
* divm.spice  --  programmable divide-by-M, M = 5 to 10
* ==============================================================================

.subckt divm vdd vss clk m0 m1 m2 m3 rst fb

* A four-stage shift register whose feedback picks one cycle of M states
* through 0000 for each M, with t the complement of the next first bit. rst
* clears the register while the clock runs (four clocks at least). fb marks
* 0000, so its first rise comes M clocks after the last clock that saw rst
* high. m3 is unused, because within 5 to 10 the other bits tell every M
* apart. Codes outside 5 to 10 are not supported.
*   t = /q1 q4 + q1 /q4 (m0 + q2) + q3 (m2 + /q2 /m0 /m1) + q2 m0 /m1

* clock phases
XMcknn   cn     clk    vss    vss  sg13_lv_nmos  w=2.4u  l=0.13u as=0.696p   ad=0.696p   ps=5.38u   pd=5.38u           $ drives eight latches' gates, about 40 fF
XMcknp   cn     clk    vdd    vdd  sg13_lv_pmos  w=3.5u  l=0.13u as=1.015p   ad=1.015p   ps=7.58u   pd=7.58u
XMckpn   cp     cn     vss    vss  sg13_lv_nmos  w=2.4u  l=0.13u as=0.696p   ad=0.696p   ps=5.38u   pd=5.38u
XMckpp   cp     cn     vdd    vdd  sg13_lv_pmos  w=3.5u  l=0.13u as=1.015p   ad=1.015p   ps=7.58u   pd=7.58u

* shift register
Xm1     vdd vss d1   db1  cn cp m1x  mb1x latch
Xs1     vdd vss m1x  mb1x cp cn q1   qb1  latch
Xm2     vdd vss q1   qb1  cn cp m2x  mb2x latch
Xs2     vdd vss m2x  mb2x cp cn q2   qb2  latch
Xm3     vdd vss q2   qb2  cn cp m3x  mb3x latch
Xs3     vdd vss m3x  mb3x cp cn q3   qb3  latch
Xm4     vdd vss q3   qb3  cn cp m4x  mb4x latch
Xs4     vdd vss m4x  mb4x cp cn q4   qb4  latch

* modulus bits
XMm0in   m0b    m0     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.145p   ad=0.145p   ps=1.58u   pd=1.58u           $ static, so minimum
XMm0ip   m0b    m0     vdd    vdd  sg13_lv_pmos  w=0.75u l=0.13u as=0.2175p  ad=0.2175p  ps=2.08u   pd=2.08u
XMm1in   m1b    m1     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.145p   ad=0.145p   ps=1.58u   pd=1.58u
XMm1ip   m1b    m1     vdd    vdd  sg13_lv_pmos  w=0.75u l=0.13u as=0.2175p  ad=0.2175p  ps=2.08u   pd=2.08u

* feedback terms with q4
XMan1    an     qb1    ax1    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u           $ stacks up to four high, so 1.5 times the latch's width
XMan2    ax1    q4     vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMan3    an     q1     ax2    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMan4    ax2    qb4    ax3    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMan5    ax3    m0     vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMan6    ax3    q2     vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMap1    ay1    qb1    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMap2    ay1    q4     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMap3    an     q1     ay1    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMap4    an     qb4    ay1    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMap5    ay2    m0     ay1    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMap6    an     q2     ay2    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u

* feedback terms without q4
XMbn1    bn     q3     bx1    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn2    bx1    m2     vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn3    bx1    qb2    bx2    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn4    bx2    m0b    bx3    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn5    bx3    m1b    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn6    bn     q2     bx4    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn7    bx4    m0     bx5    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbn8    bx5    m1b    vss    vss  sg13_lv_nmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u
XMbp1    by1    q3     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp2    by2    m2     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp3    by1    qb2    by2    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp4    by1    m0b    by2    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp5    by1    m1b    by2    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp6    bn     q2     by1    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp7    bn     m0     by1    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMbp8    bn     m1b    by1    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u

* first stage input
XMtn1    t      an     tx     vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u           $ t = NAND(an, bn)
XMtn2    tx     bn     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMtp1    t      an     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMtp2    t      bn     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMdn1    d1     t      vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u           $ d1 = NOR(rst, t)
XMdn2    d1     rst    vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMdp1    d1     t      dx     vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMdp2    dx     rst    vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.58p    ad=0.58p    ps=4.58u   pd=4.58u
XMdb1n   db1    d1     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMdb1p   db1    d1     vdd    vdd  sg13_lv_pmos  w=1.5u  l=0.13u as=0.435p   ad=0.435p   ps=3.58u   pd=3.58u

* output, high in state 0000
XMfn1    fb     q1     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u           $ NOR(q1, q2, q3, q4)
XMfn2    fb     q2     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMfn3    fb     q3     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMfn4    fb     q4     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.29p    ad=0.29p    ps=2.58u   pd=2.58u
XMfp1    fx1    q1     vdd    vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.16p    ad=1.16p    ps=8.58u   pd=8.58u
XMfp2    fx2    q2     fx1    vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.16p    ad=1.16p    ps=8.58u   pd=8.58u
XMfp3    fx3    q3     fx2    vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.16p    ad=1.16p    ps=8.58u   pd=8.58u
XMfp4    fb     q4     fx3    vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.16p    ad=1.16p    ps=8.58u   pd=8.58u           $ q4 falls last, so its device sits at the output

* wire loads
XCcp     cp     vss    cparasitic c=5f  $ about 50 um of Metal2 along eight latches at 0.1 fF/um
XCcn     cn     vss    cparasitic c=5f  $ about 50 um of Metal2 along eight latches at 0.1 fF/um
.ends divm
