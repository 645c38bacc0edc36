* ==============================================================================
* dco.spice  --  three-stage starved ring DCO with band bank
* ==============================================================================
* f = 1 / (C_min + (63 - band) * C_u): a band capacitor is switched in while
* its bit is low, so band 0 is the slowest. The fine code adds to the ring
* current through the local bias, so K_DCO / f is close to a ratio of
* currents and moves little over corners and bands.

.subckt dco vdd vss en pbias nbias b0 b1 b2 b3 b4 b5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc

* ---- ring
* Inverters at minimum length: at twice it the slowest corner misses 1 GHz.
* The starving sources run at twice minimum length and set the current at
* both rails, so the swing centres on VDD/2.
XMp1    n1      osc     top1    vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMn1    n1      osc     bot1    vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=5
XMsp1   top1    pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=20
XMsn1   bot1    ngate   vss     vss  sg13_lv_nmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMp2    n2      n1      top2    vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMn2    n2      n1      bot2    vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=5
XMsp2   top2    pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=20
XMsn2   bot2    ngate   vss     vss  sg13_lv_nmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMp3    osc     n2      top3    vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMn3    osc     n2      bot3    vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=5
XMsp3   top3    pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=20
XMsn3   bot3    ngate   vss     vss  sg13_lv_nmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10

* ---- local bias
* pgate carries the main current and the fine DAC, and ngate copies it.
* Ring sources are 27 times the diodes: the ring runs lightly starved.
XMdp    pgate   pgate   vdd     vdd  sg13_lv_pmos w=3u     l=0.26u  as=0.87p    ad=0.87p    ps=6.58u    pd=6.58u
XMpn    ngate   pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.26u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XMdn    ngate   ngate   vss     vss  sg13_lv_nmos w=1.5u   l=0.26u  as=0.435p   ad=0.435p   ps=3.58u    pd=3.58u
XMmain  pgate   nbias   vss     vss  sg13_lv_nmos w=3.75u  l=2u     as=1.087p   ad=1.087p   ps=8.08u    pd=8.08u    m=12  $ fine code 0 current, PTAT
* The reference current rises with temperature and would speed the ring
* by 30 % from -40 to 125 C. A long device with its gate on en adds a
* current that falls with temperature, and the sum is nearly flat.
XMctat  pgate   en      vss     vss  sg13_lv_nmos w=0.5u   l=2u     as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
* Decoupling holds the source gates against the ring's kicks.
XCdp    vdd     pgate   cap_cmim w=15u     l=15u
XCdn    ngate   vss     cap_cmim w=15u     l=15u

* ---- enable
* Low en shuts both source gates off, and the ring stops.
XMei    enb     en      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMep    enb     en      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMpo    pgate   en      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMno    ngate   enb     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u

* ---- fine DAC, upper bits f5..f10
* Binary widths of the nbias mirror, each behind its own switch. The
* full scale is about a quarter of the fine-0 current, and the lightly
* starved ring turns that into a span near 10 %. The narrow low bits
* carry less than their width says, so the code is monotonic with a
* wider step at the top bit's carry.
XMfu5   fu5     nbias   vss     vss  sg13_lv_nmos w=0.28u  l=2u     as=0.0812p  ad=0.0812p  ps=1.14u    pd=1.14u
XMfs5   pgate   f5      fu5     vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMfu6   fu6     nbias   vss     vss  sg13_lv_nmos w=0.56u  l=2u     as=0.1624p  ad=0.1624p  ps=1.7u     pd=1.7u
XMfs6   pgate   f6      fu6     vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMfu7   fu7     nbias   vss     vss  sg13_lv_nmos w=1.12u  l=2u     as=0.3248p  ad=0.3248p  ps=2.82u    pd=2.82u
XMfs7   pgate   f7      fu7     vss  sg13_lv_nmos w=0.6u   l=0.13u  as=0.174p   ad=0.174p   ps=1.78u    pd=1.78u
XMfu8   fu8     nbias   vss     vss  sg13_lv_nmos w=2.24u  l=2u     as=0.6496p  ad=0.6496p  ps=5.06u    pd=5.06u
XMfs8   pgate   f8      fu8     vss  sg13_lv_nmos w=0.6u   l=0.13u  as=0.174p   ad=0.174p   ps=1.78u    pd=1.78u
XMfu9   fu9     nbias   vss     vss  sg13_lv_nmos w=2.24u  l=2u     as=0.6496p  ad=0.6496p  ps=5.06u    pd=5.06u    m=2
XMfs9   pgate   f9      fu9     vss  sg13_lv_nmos w=1.2u   l=0.13u  as=0.348p   ad=0.348p   ps=2.98u    pd=2.98u
XMfu10  fu10    nbias   vss     vss  sg13_lv_nmos w=2.99u  l=2u     as=0.8671p  ad=0.8671p  ps=6.56u    pd=6.56u    m=3
XMfs10  pgate   f10     fu10    vss  sg13_lv_nmos w=1.2u   l=0.13u  as=0.348p   ad=0.348p   ps=2.98u    pd=2.98u

* ---- fine DAC, lower bits f0..f4
* pbias units summed into a diode and mirrored down by 32, because a unit
* of the upper DAC at minimum width is already 32 lower steps. The PMOS
* widths are cut so that the 31 lower steps stay below one upper step.
XMfl0   fl0     pbias   vdd     vdd  sg13_lv_pmos w=0.37u  l=2u     as=0.1073p  ad=0.1073p  ps=1.32u    pd=1.32u
XMft0   fl0     f0      nlow    vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMfl1   fl1     pbias   vdd     vdd  sg13_lv_pmos w=0.74u  l=2u     as=0.2146p  ad=0.2146p  ps=2.06u    pd=2.06u
XMft1   fl1     f1      nlow    vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMfl2   fl2     pbias   vdd     vdd  sg13_lv_pmos w=1.48u  l=2u     as=0.4292p  ad=0.4292p  ps=3.54u    pd=3.54u
XMft2   fl2     f2      nlow    vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMfl3   fl3     pbias   vdd     vdd  sg13_lv_pmos w=2.96u  l=2u     as=0.8584p  ad=0.8584p  ps=6.5u     pd=6.5u
XMft3   fl3     f3      nlow    vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMfl4   fl4     pbias   vdd     vdd  sg13_lv_pmos w=2.96u  l=2u     as=0.8584p  ad=0.8584p  ps=6.5u     pd=6.5u     m=2
XMft4   fl4     f4      nlow    vss  sg13_lv_nmos w=0.3u   l=0.13u  as=0.087p   ad=0.087p   ps=1.18u    pd=1.18u
XMdl    nlow    nlow    vss     vss  sg13_lv_nmos w=2.99u  l=2u     as=0.8671p  ad=0.8671p  ps=6.56u    pd=6.56u    m=3
XMlx    pgate   nlow    vss     vss  sg13_lv_nmos w=0.28u  l=2u     as=0.0812p  ad=0.0812p  ps=1.14u    pd=1.14u

* ---- band bank
* One inverter a bit drives the three switches of its bit. A capacitor's
* bottom plate floats while its switch is off. Switch widths keep R_on * C
* near 25 ps for every bit.
XMbn0   sw0     b0      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMbp0   sw0     b0      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMbn1   sw1     b1      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMbp1   sw1     b1      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMbn2   sw2     b2      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMbp2   sw2     b2      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMbn3   sw3     b3      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMbp3   sw3     b3      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMbn4   sw4     b4      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMbp4   sw4     b4      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMbn5   sw5     b5      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMbp5   sw5     b5      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XCb10   n1      p10     cap_cmim w=3.464u  l=3.464u
XMs10   p10     sw0     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XCb20   n2      p20     cap_cmim w=3.464u  l=3.464u
XMs20   p20     sw0     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XCb30   osc     p30     cap_cmim w=3.464u  l=3.464u
XMs30   p30     sw0     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XCb11   n1      p11     cap_cmim w=4.899u  l=4.899u
XMs11   p11     sw1     vss     vss  sg13_lv_nmos w=2u     l=0.13u  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
XCb21   n2      p21     cap_cmim w=4.899u  l=4.899u
XMs21   p21     sw1     vss     vss  sg13_lv_nmos w=2u     l=0.13u  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
XCb31   osc     p31     cap_cmim w=4.899u  l=4.899u
XMs31   p31     sw1     vss     vss  sg13_lv_nmos w=2u     l=0.13u  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
XCb12   n1      p12     cap_cmim w=6.928u  l=6.928u
XMs12   p12     sw2     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XCb22   n2      p22     cap_cmim w=6.928u  l=6.928u
XMs22   p22     sw2     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XCb32   osc     p32     cap_cmim w=6.928u  l=6.928u
XMs32   p32     sw2     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XCb13   n1      p13     cap_cmim w=9.798u  l=9.798u
XMs13   p13     sw3     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=2
XCb23   n2      p23     cap_cmim w=9.798u  l=9.798u
XMs23   p23     sw3     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=2
XCb33   osc     p33     cap_cmim w=9.798u  l=9.798u
XMs33   p33     sw3     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=2
XCb14   n1      p14     cap_cmim w=13.86u  l=13.86u
XMs14   p14     sw4     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XCb24   n2      p24     cap_cmim w=13.86u  l=13.86u
XMs24   p24     sw4     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XCb34   osc     p34     cap_cmim w=13.86u  l=13.86u
XMs34   p34     sw4     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XCb15   n1      p15     cap_cmim w=19.6u   l=19.6u
XMs15   p15     sw5     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=8
XCb25   n2      p25     cap_cmim w=19.6u   l=19.6u
XMs25   p25     sw5     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=8
XCb35   osc     p35     cap_cmim w=19.6u   l=19.6u
XMs35   p35     sw5     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=8
XCf1    n1      vss     cap_cmim w=7.071u  l=7.071u  $ sets C_min
XCf2    n2      vss     cap_cmim w=7.071u  l=7.071u  $ sets C_min
XCf3    osc     vss     cap_cmim w=7.071u  l=7.071u  $ sets C_min

* ---- wire loads
XCwn1   n1      vss     cparasitic c=8f  $ about 70 um of Metal2 along the bank at 0.11 fF/um
XCwn2   n2      vss     cparasitic c=8f  $ about 70 um of Metal2 along the bank at 0.11 fF/um
XCwosc  osc     vss     cparasitic c=8f  $ about 70 um of Metal2 along the bank at 0.11 fF/um
XCwsw0  sw0     vss     cparasitic c=5f  $ about 50 um of Metal1 to three switches at 0.1 fF/um
XCwsw1  sw1     vss     cparasitic c=5f  $ about 50 um of Metal1 to three switches at 0.1 fF/um
XCwsw2  sw2     vss     cparasitic c=5f  $ about 50 um of Metal1 to three switches at 0.1 fF/um
XCwsw3  sw3     vss     cparasitic c=5f  $ about 50 um of Metal1 to three switches at 0.1 fF/um
XCwsw4  sw4     vss     cparasitic c=5f  $ about 50 um of Metal1 to three switches at 0.1 fF/um
XCwsw5  sw5     vss     cparasitic c=5f  $ about 50 um of Metal1 to three switches at 0.1 fF/um
XCwpg   pgate   vss     cparasitic c=5f  $ about 50 um of Metal2 to the top sources at 0.1 fF/um
XCwng   ngate   vss     cparasitic c=5f  $ about 50 um of Metal2 to the bottom sources at 0.1 fF/um

.ends dco
