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
* The starving sources set the current at both rails, so the swing centres
* on VDD/2. They and the bias diodes run at four times minimum length, at
* twice the width, for a quarter of the flicker of their bias.
XMp1    n1      osc     top1    vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMn1    n1      osc     bot1    vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=5
XMsp1   top1    pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=40
XMsn1   bot1    ngate   vss     vss  sg13_lv_nmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=20
XMp2    n2      n1      top2    vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMn2    n2      n1      bot2    vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=5
XMsp2   top2    pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=40
XMsn2   bot2    ngate   vss     vss  sg13_lv_nmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=20
XMp3    osc     n2      top3    vdd  sg13_lv_pmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=10
XMn3    osc     n2      bot3    vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=5
XMsp3   top3    pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=40
XMsn3   bot3    ngate   vss     vss  sg13_lv_nmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=20

* ---- local bias
* pgate carries the main current and the fine DAC, and ngate copies it.
* Ring sources are 13 times the diodes: the ring runs lightly starved.
* The diodes' currents set how fast pgate and ngate follow the fine code
* (a few ns against the ring sources' gates, with no extra decoupling).
* No RC filter: the thin-oxide sources' gate leakage would move a filtered
* node for tens of microseconds after any bypass opened.
XMdp    pgate   pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=3
XMpn    ngate   pgate   vdd     vdd  sg13_lv_pmos w=4u     l=0.52u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XMdn    ngate   ngate   vss     vss  sg13_lv_nmos w=3u     l=0.52u  as=0.87p    ad=0.87p    ps=6.58u    pd=6.58u    m=2
XMmain  pgate   nbias   vss     vss  sg13_lv_nmos w=3.75u  l=2u     as=1.087p   ad=1.087p   ps=8.08u    pd=8.08u    m=24  $ fine code 0 current, PTAT
* The reference current rises with temperature and would speed the ring
* by 30 % from -40 to 125 C. A long device with its gate on en adds a
* current that falls with temperature, and the sum is nearly flat.
XMctat  pgate   en      vss     vss  sg13_lv_nmos w=1u     l=2u     as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u

* ---- enable
* Low en shuts both source gates off, and the ring stops.
XMei    enb     en      vss     vss  sg13_lv_nmos w=0.5u   l=0.13u  as=0.145p   ad=0.145p   ps=1.58u    pd=1.58u
XMep    enb     en      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMpo    pgate   en      vdd     vdd  sg13_lv_pmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMno    ngate   enb     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u

* ---- fine DAC bias
* The units mirror nloc, whose diode carries a fixed share of pgate's own
* current, so each LSB is a fixed share of the ring current at every code:
* inside a band the DCO's gain per LSB relative to f stays within 3 % from
* fine 32 to 1984, taken inside a 32-code segment (a unit current fixed by
* the reference fell by a third from code 0 to 2047). The
* loop this closes has a gain of about 0.23 at full code. The units' switching
* never reaches the reference's own loop. pdump takes the steered-off current
* at about the pgate level, so a unit's drain barely moves when it is
* steered. plow carries eight upper units through a copy of f8's unit, and
* the lower units and their diode share one finger, so a lower step follows
* the wide units that set the mean LSB at every corner (a narrow unit's
* share moves by a fifth between slow and fast). A half-width shorted dummy
* on the opposite phase beside each pgate switch takes back the charge the
* switch's gate puts on pgate.
XMlc    nloc    pgate   vdd     vdd  sg13_lv_pmos w=1.8u    l=0.52u  as=0.522p    ad=0.522p    ps=4.18u   pd=4.18u    $ 0.15 of pgate's diode current
XMln    nloc    nloc    vss     vss  sg13_lv_nmos w=8u      l=2u     as=2.32p     ad=2.32p     ps=16.58u  pd=16.58u   $ the units' diode
XMst    pdump   nloc    vss     vss  sg13_lv_nmos w=2.99u   l=2u     as=0.8671p   ad=0.8671p   ps=6.56u   pd=6.56u   m=3  $ standing current, keeps pdump biased at full code
XMpd    pdump   pdump   vdd     vdd  sg13_lv_pmos w=2u      l=0.52u  as=0.58p     ad=0.58p     ps=4.58u   pd=4.58u    $ near pgate at mid code
XMlo    plow    nloc    vss     vss  sg13_lv_nmos w=2.24u   l=2u     as=0.6496p   ad=0.6496p   ps=5.06u   pd=5.06u    $ eight upper units, f8's device
XMpl    plow    plow    vdd     vdd  sg13_lv_pmos w=0.6u    l=2u     as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u   m=148  $ 296 LSB for 256: the units' drains sit 0.45 V lower and carry 1.15 times as much
XCpl    vdd     plow    cap_cmim w=10u     l=10u  $ holds plow against the steering kicks
XMplo   plow    enb     vss     vss  sg13_lv_nmos w=0.5u    l=0.13u  as=0.145p    ad=0.145p    ps=1.58u   pd=1.58u    $ plow low while en is low: it settles from below, at the diode's own current

* ---- fine DAC, upper bits f5..f10
* Binary NMOS units steered between pgate (bit high) and pdump. Each unit
* always conducts, so no node swings when a bit changes. The full scale
* is about a quarter of the fine-0 current, and the lightly starved ring
* turns that into a span near 10 %. f5 and f6 are single narrow units,
* whose share of the mean LSB moves with the corner, so the carry into f10
* steps by +2, +3 and -12 LSB at typ, slow and fast.
XMfu5   fu5     nloc    vss     vss  sg13_lv_nmos w=0.28u   l=2u     as=0.0812p   ad=0.0812p   ps=1.14u   pd=1.14u  
XMfs5   pgate   f5      fu5     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfd5   pdump   fi5     fu5     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx5   pgate   fi5     pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate
XMfu6   fu6     nloc    vss     vss  sg13_lv_nmos w=0.56u   l=2u     as=0.1624p   ad=0.1624p   ps=1.7u    pd=1.7u   
XMfs6   pgate   f6      fu6     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfd6   pdump   fi6     fu6     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx6   pgate   fi6     pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate
XMfu7   fu7     nloc    vss     vss  sg13_lv_nmos w=1.12u   l=2u     as=0.3248p   ad=0.3248p   ps=2.82u   pd=2.82u  
XMfs7   pgate   f7      fu7     vss  sg13_lv_nmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMfd7   pdump   fi7     fu7     vss  sg13_lv_nmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMfx7   pgate   fi7     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u    $ cancels the switch's charge on pgate
XMfu8   fu8     nloc    vss     vss  sg13_lv_nmos w=2.24u   l=2u     as=0.6496p   ad=0.6496p   ps=5.06u   pd=5.06u  
XMfs8   pgate   f8      fu8     vss  sg13_lv_nmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMfd8   pdump   fi8     fu8     vss  sg13_lv_nmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMfx8   pgate   fi8     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u    $ cancels the switch's charge on pgate
XMfu9   fu9     nloc    vss     vss  sg13_lv_nmos w=2.19u   l=2u     as=0.6351p   ad=0.6351p   ps=4.96u   pd=4.96u   m=2  $ trimmed to the bits below it at typ
XMfs9   pgate   f9      fu9     vss  sg13_lv_nmos w=1.2u    l=0.13u  as=0.348p    ad=0.348p    ps=2.98u   pd=2.98u  
XMfd9   pdump   fi9     fu9     vss  sg13_lv_nmos w=1.2u    l=0.13u  as=0.348p    ad=0.348p    ps=2.98u   pd=2.98u  
XMfx9   pgate   fi9     pgate   vss  sg13_lv_nmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u    $ cancels the switch's charge on pgate
XMfu10  fu10    nloc    vss     vss  sg13_lv_nmos w=2.85u   l=2u     as=0.8265p   ad=0.8265p   ps=6.28u   pd=6.28u   m=3  $ trimmed to the bits below it at typ
XMfs10  pgate   f10     fu10    vss  sg13_lv_nmos w=1.2u    l=0.13u  as=0.348p    ad=0.348p    ps=2.98u   pd=2.98u  
XMfd10  pdump   fi10    fu10    vss  sg13_lv_nmos w=1.2u    l=0.13u  as=0.348p    ad=0.348p    ps=2.98u   pd=2.98u  
XMfx10  pgate   fi10    pgate   vss  sg13_lv_nmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u    $ cancels the switch's charge on pgate

* ---- fine DAC, lower bits f0..f4
* Binary PMOS units push into pgate while their bit is low and into pdump
* while it is high, so a high bit adds ring current. They act at once on
* pgate, with no mirror of their own between.
XMfl0   fl0     plow    vdd     vdd  sg13_lv_pmos w=0.6u    l=4u     as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u    $ half of f1's finger by length
XMft0   fl0     fi0     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfe0   fl0     f0      pdump   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx0   pgate   f0      pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate
XMfl1   fl1     plow    vdd     vdd  sg13_lv_pmos w=0.6u    l=2u     as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMft1   fl1     fi1     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfe1   fl1     f1      pdump   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx1   pgate   f1      pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate
XMfl2   fl2     plow    vdd     vdd  sg13_lv_pmos w=0.6u    l=2u     as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u   m=2
XMft2   fl2     fi2     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfe2   fl2     f2      pdump   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx2   pgate   f2      pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate
XMfl3   fl3     plow    vdd     vdd  sg13_lv_pmos w=0.6u    l=2u     as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u   m=4
XMft3   fl3     fi3     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfe3   fl3     f3      pdump   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx3   pgate   f3      pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate
XMfl4   fl4     plow    vdd     vdd  sg13_lv_pmos w=0.6u    l=2u     as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u   m=8
XMft4   fl4     fi4     pgate   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfe4   fl4     f4      pdump   vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMfx4   pgate   f4      pgate   vss  sg13_lv_nmos w=0.15u   l=0.13u  as=0.0435p   ad=0.0435p   ps=0.88u   pd=0.88u    $ cancels the switch's charge on pgate

* ---- fine bit inverters
* Each gives its bit's complement next to the steering pair.
XMin0   fi0     f0      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip0   fi0     f0      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin1   fi1     f1      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip1   fi1     f1      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin2   fi2     f2      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip2   fi2     f2      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin3   fi3     f3      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip3   fi3     f3      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin4   fi4     f4      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip4   fi4     f4      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin5   fi5     f5      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip5   fi5     f5      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin6   fi6     f6      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip6   fi6     f6      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin7   fi7     f7      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip7   fi7     f7      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin8   fi8     f8      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip8   fi8     f8      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin9   fi9     f9      vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip9   fi9     f9      vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  
XMin10  fi10    f10     vss     vss  sg13_lv_nmos w=0.3u    l=0.13u  as=0.087p    ad=0.087p    ps=1.18u   pd=1.18u  
XMip10  fi10    f10     vdd     vdd  sg13_lv_pmos w=0.6u    l=0.13u  as=0.174p    ad=0.174p    ps=1.78u   pd=1.78u  

* ---- band bank
* One inverter a bit drives the three switches of its bit. Switch widths
* keep R_on * C near 25 ps for every bit. While a switch is off, a small
* transmission gate that its bit turns on holds the plate at vmid, so the
* plate swings about VDD/2 and never creeps by leakage. Gate sizes keep
* R_hold * C under 30 ns at slow (bit 5: 27 kohm, 0.65 pF, 18 ns) with
* under 0.2 fF of junction on a plate.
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
XCb10   n1      p10     cap_cmim w=3.633u  l=3.633u
XMs10   p10     sw0     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMhn10  p10     b0      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp10  p10     sw0     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb20   n2      p20     cap_cmim w=3.633u  l=3.633u
XMs20   p20     sw0     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMhn20  p20     b0      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp20  p20     sw0     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb30   osc     p30     cap_cmim w=3.633u  l=3.633u
XMs30   p30     sw0     vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMhn30  p30     b0      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp30  p30     sw0     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb11   n1      p11     cap_cmim w=5.138u  l=5.138u
XMs11   p11     sw1     vss     vss  sg13_lv_nmos w=2u     l=0.13u  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
XMhn11  p11     b1      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp11  p11     sw1     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb21   n2      p21     cap_cmim w=5.138u  l=5.138u
XMs21   p21     sw1     vss     vss  sg13_lv_nmos w=2u     l=0.13u  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
XMhn21  p21     b1      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp21  p21     sw1     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb31   osc     p31     cap_cmim w=5.138u  l=5.138u
XMs31   p31     sw1     vss     vss  sg13_lv_nmos w=2u     l=0.13u  as=0.58p    ad=0.58p    ps=4.58u    pd=4.58u
XMhn31  p31     b1      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp31  p31     sw1     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb12   n1      p12     cap_cmim w=7.266u  l=7.266u
XMs12   p12     sw2     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XMhn12  p12     b2      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp12  p12     sw2     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb22   n2      p22     cap_cmim w=7.266u  l=7.266u
XMs22   p22     sw2     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XMhn22  p22     b2      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp22  p22     sw2     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb32   osc     p32     cap_cmim w=7.266u  l=7.266u
XMs32   p32     sw2     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u
XMhn32  p32     b2      vmid    vss  sg13_lv_nmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp32  p32     sw2     vmid    vdd  sg13_lv_pmos w=0.15u    l=1.2u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb13   n1      p13     cap_cmim w=10.28u  l=10.28u
XMs13   p13     sw3     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=2
XMhn13  p13     b3      vmid    vss  sg13_lv_nmos w=0.15u    l=0.6u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp13  p13     sw3     vmid    vdd  sg13_lv_pmos w=0.15u    l=0.6u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb23   n2      p23     cap_cmim w=10.28u  l=10.28u
XMs23   p23     sw3     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=2
XMhn23  p23     b3      vmid    vss  sg13_lv_nmos w=0.15u    l=0.6u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp23  p23     sw3     vmid    vdd  sg13_lv_pmos w=0.15u    l=0.6u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb33   osc     p33     cap_cmim w=10.28u  l=10.28u
XMs33   p33     sw3     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=2
XMhn33  p33     b3      vmid    vss  sg13_lv_nmos w=0.15u    l=0.6u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp33  p33     sw3     vmid    vdd  sg13_lv_pmos w=0.15u    l=0.6u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb14   n1      p14     cap_cmim w=14.54u  l=14.54u
XMs14   p14     sw4     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XMhn14  p14     b4      vmid    vss  sg13_lv_nmos w=0.15u    l=0.3u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp14  p14     sw4     vmid    vdd  sg13_lv_pmos w=0.15u    l=0.3u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb24   n2      p24     cap_cmim w=14.54u  l=14.54u
XMs24   p24     sw4     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XMhn24  p24     b4      vmid    vss  sg13_lv_nmos w=0.15u    l=0.3u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp24  p24     sw4     vmid    vdd  sg13_lv_pmos w=0.15u    l=0.3u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb34   osc     p34     cap_cmim w=14.54u  l=14.54u
XMs34   p34     sw4     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=4
XMhn34  p34     b4      vmid    vss  sg13_lv_nmos w=0.15u    l=0.3u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XMhp34  p34     sw4     vmid    vdd  sg13_lv_pmos w=0.15u    l=0.3u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
XCb15   n1      p15     cap_cmim w=20.56u  l=20.56u
XMs15   p15     sw5     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=8
XMhn15  p15     b5      vmid    vss  sg13_lv_nmos w=0.3u    l=0.3u   as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMhp15  p15     sw5     vmid    vdd  sg13_lv_pmos w=0.3u    l=0.3u   as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCb25   n2      p25     cap_cmim w=20.56u  l=20.56u
XMs25   p25     sw5     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=8
XMhn25  p25     b5      vmid    vss  sg13_lv_nmos w=0.3u    l=0.3u   as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMhp25  p25     sw5     vmid    vdd  sg13_lv_pmos w=0.3u    l=0.3u   as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCb35   osc     p35     cap_cmim w=20.56u  l=20.56u
XMs35   p35     sw5     vss     vss  sg13_lv_nmos w=4u     l=0.13u  as=1.16p    ad=1.16p    ps=8.58u    pd=8.58u    m=8
XMhn35  p35     b5      vmid    vss  sg13_lv_nmos w=0.3u    l=0.3u   as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMhp35  p35     sw5     vmid    vdd  sg13_lv_pmos w=0.3u    l=0.3u   as=0.087p ad=0.087p ps=1.18u pd=1.18u
XCf1    n1      vss     cap_cmim w=7.071u  l=7.071u  $ sets C_min
XCf2    n2      vss     cap_cmim w=7.071u  l=7.071u  $ sets C_min
XCf3    osc     vss     cap_cmim w=7.071u  l=7.071u  $ sets C_min

* ---- plate hold level
* vmid sits where a PMOS and an NMOS diode carry the same current, near
* VDD/2 at every corner, while en is high (none flows while it is low).
* Their output resistance, a few kohm, settles it within some 20 ns of en
* and keeps the plates' rectified currents from moving it; the decap takes
* their harmonic currents.
XMvs    vmt     enb     vdd     vdd  sg13_lv_pmos w=3u     l=0.13u  as=0.87p    ad=0.87p    ps=6.58u    pd=6.58u
XMvp    vmid    vmid    vmt     vdd  sg13_lv_pmos w=3u     l=0.5u   as=0.87p    ad=0.87p    ps=6.58u    pd=6.58u
XMvn    vmid    vmid    vmb     vss  sg13_lv_nmos w=1u     l=0.5u   as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XMve    vmb     en      vss     vss  sg13_lv_nmos w=1u     l=0.13u  as=0.29p    ad=0.29p    ps=2.58u    pd=2.58u
XCvm    vmid    vss     cap_cmim w=20u     l=20u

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
XCwpd   pdump   vss     cparasitic c=3f  $ about 30 um of Metal2 along the steering pairs at 0.1 fF/um
XCwnl   nloc    vss     cparasitic c=3f  $ about 30 um of Metal2 along the upper units at 0.1 fF/um

.ends dco
