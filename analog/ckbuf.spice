* ==============================================================================
* ckbuf.spice  --  ring node to CK and CKB, duty corrected
* ==============================================================================
* A continuous duty-cycle corrector holds CK's duty at 50 %: CK and CKB are
* averaged by RC, a two-stage amplifier integrates the difference onto vc, and
* vc sets the mid stage's extra pull-up and pull-down. A missing-edge detector
* holds the integrator while the clock is stopped, so that the first edges
* after a restart come at the duty of the last ones before the stop.

.subckt ckbuf vdd vss in ck ckb

* input stage
XMinn    x      in     vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u           $ trips at VDD/2 with the gate area of a 1u/2u inverter
XMinp    x      in     vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.595p   ad=0.595p   ps=4.18u   pd=4.18u

* mid stage with the corrector's shares
XMmidn   y      x      vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u           $ wide p centres vc in its range
XMmidp   y      x      vdd    vdd  sg13_lv_pmos  w=2.15u l=0.13u as=0.731p   ad=0.731p   ps=4.98u   pd=4.98u
XMcp     up     vc     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ extra pull-up, less as vc rises
XMap     y      x      up     vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ with XMan: 48 to 54 % over vc
XMan     y      x      dn     vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u
XMcn     dn     vc     vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u           $ extra pull-down, more as vc rises

* split by an inverter and an always-on gate
XMspln   p1     y      vss    vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u
XMsplp   p1     y      vdd    vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.595p   ad=0.595p   ps=4.18u   pd=4.18u
XMpassn  y      vdd    t1     vss  sg13_lv_nmos  w=1.2u  l=0.13u as=0.408p   ad=0.408p   ps=3.08u   pd=3.08u           $ matches the inverter's delay
XMpassp  y      vss    t1     vdd  sg13_lv_pmos  w=1.75u l=0.13u as=0.595p   ad=0.595p   ps=4.18u   pd=4.18u
XMkp1n   t1     p1     vss    vss  sg13_lv_nmos  w=0.4u  l=0.13u as=0.136p   ad=0.136p   ps=1.48u   pd=1.48u           $ weak pair holds the crossing
XMkp1p   t1     p1     vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u
XMkt1n   p1     t1     vss    vss  sg13_lv_nmos  w=0.4u  l=0.13u as=0.136p   ad=0.136p   ps=1.48u   pd=1.48u
XMkt1p   p1     t1     vdd    vdd  sg13_lv_pmos  w=0.6u  l=0.13u as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u

* drivers
XMdrkn   ck     p1     vss    vss  sg13_lv_nmos  w=3.6u  l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u  pd=4.28u $ about 40 fF of wire and the k = 6 latches' gates
XMdrkp   ck     p1     vdd    vdd  sg13_lv_pmos  w=5.2u  l=0.13u ng=2 as=1.768p ad=0.988p ps=11.76u pd=5.88u 
XMdrbn   ckb    t1     vss    vss  sg13_lv_nmos  w=3.6u  l=0.13u ng=2 as=1.224p ad=0.684p ps=8.56u  pd=4.28u 
XMdrbp   ckb    t1     vdd    vdd  sg13_lv_pmos  w=5.2u  l=0.13u ng=2 as=1.768p ad=0.988p ps=11.76u pd=5.88u 
XMkckn   ckb    ck     vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u           $ weak pair holds the crossing
XMkckp   ckb    ck     vdd    vdd  sg13_lv_pmos  w=0.9u  l=0.13u as=0.306p   ad=0.306p   ps=2.48u   pd=2.48u
XMkcbn   ck     ckb    vss    vss  sg13_lv_nmos  w=0.6u  l=0.13u as=0.204p   ad=0.204p   ps=1.88u   pd=1.88u
XMkcbp   ck     ckb    vdd    vdd  sg13_lv_pmos  w=0.9u  l=0.13u as=0.306p   ad=0.306p   ps=2.48u   pd=2.48u

* CK's and CKB's wires to the latches are drawn (layout/div2.py) and come
* with the extracted div2; a bench that loads the buffer alone adds its own.

* ---- duty-cycle corrector
* The filter's average drives the first stage, whose output oa feeds the Miller
* integrator (o1, Rz, Cc, second stage) through the hold switch (XMsw with
* XMswp). When CK or CKB stays high for longer than the detector's threshold
* (1.4 ns at fast, 1.7 at typ, 2.2 at slow, against the longest half period in
* lock of 1 ns), sn falls: rn and rb open the switch, and o1 with Rz, Cc and
* the second stage is left holding its charge, so vc keeps its value; XMsh and
* XMshg tie the filter's two sides, so that it waits at the average instead of
* running to the rails. The first edge after the stop resets the timers and
* opens the ties at once; the switch closes only after the release time (20 ns
* at fast, 33 at typ, 54 at slow), when the filter and the first stage are
* back at their balance. The threshold and release were measured on the
* schematic with 30 k and 50 fF timers; these timers are 20 k and 75 fF, the
* same RC, so that they lie in the filter's resistor stack. The second
* stage's current comes from a fixed reference, so that it holds while the
* pair is unbalanced. While stopped the ties carry about 28 uA through Rf1 and
* Rf2 and the detector under 1 uA; running, div2 draws about 50 uW more at typ.

* averaging filter: two poles near 3 ns, the ripple at 500 MHz down 34 dB
XRf1     ck     ckr    vss  rppd  w=0.5u l=38.46u       $ 20 k
XRf2     ckb    ckbr   vss  rppd  w=0.5u l=38.46u       $ 20 k
XCd1     ckr    ckbr   cap_cmim  w=5.77u l=5.77u        $ 50 fF across the pair
XRg1     ckr    ckf    vss  rppd  w=0.5u l=38.46u       $ 20 k into the input gates
XRg2     ckbr   ckbf   vss  rppd  w=0.5u l=38.46u       $ 20 k into the input gates
XMsh     ckr    sn     ckbr   vdd  sg13_lv_pmos  w=4u    l=0.13u as=1.36p    ad=1.36p    ps=8.68u   pd=8.68u           $ ties the sides while stopped: CK's load after a restart as before the stop
XMshg    ckf    sn     ckbf   vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ and the gates: the filter's slow mode starts near zero

* amplifier, first stage
XMo1     m      ckbf   tl     vss  sg13_lv_nmos  w=16u   l=2u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u       $ 16u/2u: 0.8 mV offset sigma, 0.04 % of duty
XMo2     oa     ckf    tl     vss  sg13_lv_nmos  w=16u   l=2u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMo3     m      m      vdd    vdd  sg13_lv_pmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ small gates keep the mirror pole fast
XMo4     oa     m      vdd    vdd  sg13_lv_pmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u
XMot     tl     nb     vss    vss  sg13_lv_nmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ twice XMob: about 5 uA (3.3 to 8.1 over the corners)
XMsw     o1     rn     oa     vss  sg13_lv_nmos  w=1u    l=0.13u as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u           $ hold switch, a pair: o1 sits 0.6 V up, so an NMOS alone is near cut-off at slow
XMswp    o1     rb     oa     vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ and the PMOS carries oa's high swing; their charges partly cancel

* bias: a fixed reference for the tail, the second stage and the release
XMor     nb     vss    vdd    vdd  sg13_lv_pmos  w=0.3u  l=4u    as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u           $ about 2.6 uA (1.7 to 4.0 over the corners)
XMob     nb     nb     vss    vss  sg13_lv_nmos  w=1u    l=2u    as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u

* amplifier, second stage
XMo6     vc     nb     vss    vss  sg13_lv_nmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ twice XMob, as the tail
XMo5     vc     o1     vdd    vdd  sg13_lv_pmos  w=2.5u  l=1u    as=0.85p    ad=0.85p    ps=5.68u   pd=5.68u           $ balances XMo6 with o1 within 13 mV of m: under 1 mV at the input
XCc      vc     cz     cap_cmim  w=8.94u l=8.94u        $ 120 fF integrator, crossover 12 to 23 MHz
XRz      cz     o1     vss  rppd  w=0.5u l=115.38u      $ 60 k: zero near 22 MHz, 58 to 69 degrees of margin

* missing-edge detector: two timers, a NOR and a slow release
XMtap    tap    ckb    vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u           $ ta charges while CK is high
XRta     tap    ta     vss  rppd  w=0.5u l=38.46u       $ 20 k into 75 fF: rppd and MIM, as the filter, so the threshold follows its RC; the filter's length, to lie in its stack
XCta     ta     vss    cap_cmim  w=7.07u l=7.07u
XMtan    ta     ckb    vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u           $ and resets within a half period while CK is low
XMtbp    tbp    ck     vdd    vdd  sg13_lv_pmos  w=0.5u  l=0.13u as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u           $ tb: the same while CKB is high
XRtb     tbp    tb     vss  rppd  w=0.5u l=38.46u
XCtb     tb     vss    cap_cmim  w=7.07u l=7.07u
XMtbn    tb     ck     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u
XMnp1    nx     ta     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ NOR: sn falls when a timer passes about 0.65 V
XMnp2    sn     tb     nx     vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u
XMnna    sn     ta     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u
XMnnb    sn     tb     vss    vss  sg13_lv_nmos  w=1u    l=0.13u as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u
XMrp     rb     sn     vdd    vdd  sg13_lv_pmos  w=2u    l=0.13u as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ holds at once
XMrn     rb     nb     vss    vss  sg13_lv_nmos  w=0.5u  l=4u    as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u           $ releases slowly: a quarter of XMob's current into 45 fF
XCr      rb     vss    cap_cmim  w=5.16u l=5.16u        $ 40 fF
XMip     rn     rb     vdd    vdd  sg13_lv_pmos  w=1u    l=0.13u as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u           $ sharp edges for XMsw
XMin     rn     rb     vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u as=0.17p    ad=0.17p    ps=1.68u   pd=1.68u
.ends ckbuf
