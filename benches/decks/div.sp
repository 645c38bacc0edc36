* ==============================================================================
* div.sp  --  DCO tuned to 1 GHz into div2 and four loaded output buffers
* ==============================================================================
* Set by the bench script in bench.inc: corner (with or without mismatch),
* cells, the first band's bit levels (vb0..vb5, fine at mid-scale), the band
* model's unit ratio (ratio), the design gain per fine LSB (kfine), the
* target (ftarget), the three search points (tfix1..tfix3) and the start of
* the reading before each (tread1..tread3), the periods each reading counts
* (nread), tstop and tmax.
*
* The search runs inside the one transient, on this run's own mismatch: at
* each search point the deck reads the DCO's frequency over the nread
* periods before it, and its register writes the next code with real edges.
* The first reading, at the first band and fine 1024, picks the band by the
* band model and a fine code by the design gain; the next two move the fine
* code by the gain that the readings themselves give. The duty corrector
* settles from the operating point meanwhile, so the search costs no extra
* time.

* ------------------------------------------------------------------------------
* Include
* ------------------------------------------------------------------------------
.include bench.inc

* ------------------------------------------------------------------------------
* Parameters
* ------------------------------------------------------------------------------
.param tedge=40p          $ code bits from a register
.param rdrv=200           $ its drivers' output resistance
.param cload=0.5p         $ tile clock tree on each phase
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam supply={vdd}
.csparam ratio={ratio}
.csparam kfine={kfine}
.csparam ftarget={ftarget}
.csparam nread={nread}
.csparam tfix1={tfix1}
.csparam tfix2={tfix2}
.csparam tfix3={tfix3}
.csparam tread1={tread1}
.csparam tread2={tread2}
.csparam tread3={tread3}
.csparam tedge={tedge}
.csparam vb0={vb0}
.csparam vb1={vb1}
.csparam vb2={vb2}
.csparam vb3={vb3}
.csparam vb4={vb4}
.csparam vb5={vb5}
.option method=trap

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The DCO and divider on one supply, the output buffers on another, the
* next stages' inputs on a third.
Vdd    vdd   0  {vdd}
Vout   vddo  0  {vdd}
Vload  vddl  0  {vdd}
Ven    en    0  {vdd}

* The code's bits: each a register output through its driver. A pulse holds
* its first level until the control section writes the next code.
Vbs0   bs0   0  pulse({vb0} {vb0} 1 {tedge} {tedge} 1 2)
Vbs1   bs1   0  pulse({vb1} {vb1} 1 {tedge} {tedge} 1 2)
Vbs2   bs2   0  pulse({vb2} {vb2} 1 {tedge} {tedge} 1 2)
Vbs3   bs3   0  pulse({vb3} {vb3} 1 {tedge} {tedge} 1 2)
Vbs4   bs4   0  pulse({vb4} {vb4} 1 {tedge} {tedge} 1 2)
Vbs5   bs5   0  pulse({vb5} {vb5} 1 {tedge} {tedge} 1 2)
Rb0    bs0   b0  {rdrv}
Rb1    bs1   b1  {rdrv}
Rb2    bs2   b2  {rdrv}
Rb3    bs3   b3  {rdrv}
Rb4    bs4   b4  {rdrv}
Rb5    bs5   b5  {rdrv}
Vfs0   fs0   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs1   fs1   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs2   fs2   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs3   fs3   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs4   fs4   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs5   fs5   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs6   fs6   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs7   fs7   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs8   fs8   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs9   fs9   0  pulse(0 0 1 {tedge} {tedge} 1 2)
Vfs10  fs10  0  pulse({vdd} {vdd} 1 {tedge} {tedge} 1 2)
Rf0    fs0   f0  {rdrv}
Rf1    fs1   f1  {rdrv}
Rf2    fs2   f2  {rdrv}
Rf3    fs3   f3  {rdrv}
Rf4    fs4   f4  {rdrv}
Rf5    fs5   f5  {rdrv}
Rf6    fs6   f6  {rdrv}
Rf7    fs7   f7  {rdrv}
Rf8    fs8   f8  {rdrv}
Rf9    fs9   f9  {rdrv}
Rf10   fs10  f10 {rdrv}

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* As in the assembly (analog/dumaq.spice), with its wire loads.
Xiref  vdd 0 en pbias nbias iref
Xdco   vdd 0 en pbias nbias b0 b1 b2 b3 b4 b5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco
XCosc  osc   0  cparasitic c=4f     $ about 40 um of Metal2 from the ring to div2
Xdut   vdd 0 osc di dq dib dqb ck div2

* The ring's output held high for the operating point starts the ring at once.
* div2's schematic is exactly symmetric: its ports start it in one real state.
.ic v(osc)={vdd} v(di)=0 v(dib)={vdd} v(dq)=0 v(dqb)={vdd}

* The duty corrector's integrator starts at its typical operating point and
* its missing-edge detector released (div2_start.inc: the bench copies the
* schematic's or the drawn block's); from the operating point, where CK is
* stopped, the detector would hold the integrator wherever the operating
* point left it until its release, 20 to 54 ns after the ring runs.
.include div2_start.inc

* output buffers on 0.5 pF of tile clock tree
XCdi   di    0  cparasitic c=6f     $ about 60 um of Metal2 from div2 to each output buffer
XCdq   dq    0  cparasitic c=6f
XCdib  dib   0  cparasitic c=6f
XCdqb  dqb   0  cparasitic c=6f
Xouti  vddo 0 di  i  tapi  outbuf
Xoutq  vddo 0 dq  q  tapq  outbuf
Xoutib vddo 0 dib ib tapib outbuf
Xoutqb vddo 0 dqb qb tapqb outbuf
XCli   i     0  cparasitic c={cload}
XClq   q     0  cparasitic c={cload}
XClib  ib    0  cparasitic c={cload}
XClqb  qb    0  cparasitic c={cload}

* Taps: divm's clock inverter and the TDC counter's clock gates on each, as
* the assembly's I tap carries them and its other taps' dummies copy them.
XCtapi  tapi  0 cparasitic c=12f    $ about 120 um of Metal2 to divm and the TDC's counter
XCtapq  tapq  0 cparasitic c=12f
XCtapib tapib 0 cparasitic c=12f
XCtapqb tapqb 0 cparasitic c=12f
XMti1n ti1  tapi  0    0    sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMti1p ti1  tapi  vddl vddl sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMti2n ti2  tapi  0    0    sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMti2p ti2  tapi  vddl vddl sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u
XMtq1n tq1  tapq  0    0    sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMtq1p tq1  tapq  vddl vddl sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMtq2n tq2  tapq  0    0    sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMtq2p tq2  tapq  vddl vddl sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u
XMtb1n tb1  tapib 0    0    sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMtb1p tb1  tapib vddl vddl sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMtb2n tb2  tapib 0    0    sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMtb2p tb2  tapib vddl vddl sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u
XMtd1n td1  tapqb 0    0    sg13_lv_nmos w=2.4u  l=0.13u as=0.696p  ad=0.696p  ps=5.38u  pd=5.38u
XMtd1p td1  tapqb vddl vddl sg13_lv_pmos w=3.5u  l=0.13u as=1.015p  ad=1.015p  ps=7.58u  pd=7.58u
XMtd2n td2  tapqb 0    0    sg13_lv_nmos w=4.5u  l=0.13u as=1.305p  ad=1.305p  ps=9.58u  pd=9.58u
XMtd2p td2  tapqb vddl vddl sg13_lv_pmos w=5.55u l=0.13u as=1.6095p ad=1.6095p ps=11.68u pd=11.68u

* CK copy: its wire to the TDC's input mux and that input
XCck   ck    0  cparasitic c=12f    $ about 120 um of Metal2 from div2 to the TDC's mux
XMckn  ckl   ck   0    0    sg13_lv_nmos w=1.2u  l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XMckp  ckl   ck   vddl vddl sg13_lv_pmos w=1.75u l=0.13u as=0.5075p ad=0.5075p ps=4.08u pd=4.08u

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Only the deck's own nets and div2's ports, so that the extracted block
* reads the same: the ring's output, CK's copy, div2's phases and the
* buffered phases, judged by the bench script.
.save v(osc) v(ck) v(di) v(dq) v(dib) v(dqb) v(i) v(q) v(ib) v(qb)

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = supply / 2
let band = 32 * vb5 / supply + 16 * vb4 / supply + 8 * vb3 / supply + 4 * vb2 / supply + 2 * vb1 / supply + vb0 / supply
let code = 1024
let step = 1
let tfix = tfix1
let tread = tread1
stop when time > $&tfix
tran $&tmax $&tstop 0 $&tmax
dowhile step < 4
  delete all
  * the frequency over nread periods from tread
  let last = nread + 1
  let ra = 0
  let rb = 0
  meas tran ra when v(osc)=$&half rise=1 td=$&tread
  meas tran rb when v(osc)=$&half rise=$&last td=$&tread
  if rb <= ra
    echo "Error: the search's reading at $&tfix s found no $&nread periods"
    quit 1
  end
  let fread = nread / (rb - ra)
  set s = "$&step"
  echo "search{$s}_band = $&band"
  echo "search{$s}_fine = $&code"
  echo "search{$s}_hz = $&fread"
  let newband = band
  if step = 1
    * the band model: f(b) (1 + (63 - b) ratio) is the same for every band
    let scaled = fread * (1 + (63 - band) * ratio) / ftarget
    let newband = floor(63 - (scaled - 1) / ratio + 0.5)
    if newband < 0
      let newband = 0
    end
    if newband > 63
      let newband = 63
    end
    let fpred = fread * (1 + (63 - band) * ratio) / (1 + (63 - newband) * ratio)
    let gain = kfine
  else
    let fpred = fread
    * the gain between the last two readings in one band, held near the design's
    if band = lastband
      if abs(code - lastcode) > 15
        let gain = ln(fread / lastf) / (code - lastcode)
      end
    end
    if gain < kfine / 2
      let gain = kfine / 2
    end
    if gain > kfine * 2
      let gain = kfine * 2
    end
  end
  let lastcode = code
  let lastf = fread
  let lastband = band
  let code = floor(code + ln(ftarget / fpred) / gain + 0.5)
  if code < 0
    let code = 0
  end
  if code > 2047
    let code = 2047
  end
  * the register writes the new code just after this point
  let twrite = tfix + 0.1n
  let rest = code
  let old = lastcode
  foreach k 0 1 2 3 4 5 6 7 8 9 10
    let bit = rest - 2 * floor(rest / 2)
    let was = old - 2 * floor(old / 2)
    let vnew = bit * supply
    let vold = was * supply
    alter @vfs{$k}[pulse] = [ $&vold $&vnew $&twrite $&tedge $&tedge 1 2 ]
    let rest = floor(rest / 2)
    let old = floor(old / 2)
  end
  if newband <> band
    let rest = newband
    let old = band
    foreach k 0 1 2 3 4 5
      let bit = rest - 2 * floor(rest / 2)
      let was = old - 2 * floor(old / 2)
      let vnew = bit * supply
      let vold = was * supply
      alter @vbs{$k}[pulse] = [ $&vold $&vnew $&twrite $&tedge $&tedge 1 2 ]
      let rest = floor(rest / 2)
      let old = floor(old / 2)
    end
    let band = newband
  end
  let step = step + 1
  if step = 2
    let tfix = tfix2
    let tread = tread2
  end
  if step = 3
    let tfix = tfix3
    let tread = tread3
  end
  if step < 4
    stop when time > $&tfix
  end
  resume
end
echo "search_band = $&band"
echo "search_fine = $&code"
wrdata div.dat v(osc) v(ck) v(di) v(dq) v(dib) v(dqb) v(i) v(q) v(ib) v(qb)
.endc
.end
