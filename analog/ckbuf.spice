* ==============================================================================
* ckbuf.spice  --  ring node to CK and CKB, duty corrected
* ==============================================================================
* A continuous duty-cycle corrector holds CK's duty at 50 %: CK and CKB are
* averaged by RC, a two-stage amplifier integrates the difference onto vc, and
* vc sets the mid stage's extra pull-up and pull-down. From a stopped clock it
* settles within about 120 ns of the first CK edges, and until then CK's duty
* is up to about 56 %.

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
* averaging filter: two poles near 3 ns, the ripple at 500 MHz down 34 dB
XRf1     ck     ckr    vss  rppd  w=0.5u l=38.46u       $ 20 k
XRf2     ckb    ckbr   vss  rppd  w=0.5u l=38.46u       $ 20 k
XCd1     ckr    ckbr   cap_cmim  w=5.77u l=5.77u        $ 50 fF across the pair
XRg1     ckr    ckf    vss  rppd  w=0.5u l=38.46u       $ 20 k into the input gates
XRg2     ckbr   ckbf   vss  rppd  w=0.5u l=38.46u       $ 20 k into the input gates

* amplifier, first stage
XMo1     m      ckbf   tl     vss  sg13_lv_nmos  w=16u   l=2u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u       $ 16u/2u: 0.8 mV offset sigma, 0.04 % of duty
XMo2     o1     ckf    tl     vss  sg13_lv_nmos  w=16u   l=2u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMo3     m      m      vdd    vdd  sg13_lv_pmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ small gates keep the mirror pole fast
XMo4     o1     m      vdd    vdd  sg13_lv_pmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u
XMot     tl     vdd    vss    vss  sg13_lv_nmos  w=0.3u  l=6u    as=0.102p   ad=0.102p   ps=1.28u   pd=1.28u           $ about 4 uA with its gate on vdd

* amplifier, second stage
XMo7     nb     m      vdd    vdd  sg13_lv_pmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ copies XMo3's current
XMob     nb     nb     vss    vss  sg13_lv_nmos  w=1u    l=2u    as=0.34p    ad=0.34p    ps=2.68u   pd=2.68u
XMo6     vc     nb     vss    vss  sg13_lv_nmos  w=2u    l=2u    as=0.68p    ad=0.68p    ps=4.68u   pd=4.68u           $ twice XMob
XMo5     vc     o1     vdd    vdd  sg13_lv_pmos  w=2.5u  l=1u    as=0.85p    ad=0.85p    ps=5.68u   pd=5.68u           $ balances XMo6 with o1 at m: no offset
XCc      vc     cz     cap_cmim  w=8.94u l=8.94u        $ 120 fF integrator, crossover 12 to 23 MHz
XRz      cz     o1     vss  rppd  w=0.5u l=115.38u      $ 60 k: zero near 22 MHz, 58 to 69 degrees of margin
.ends ckbuf
