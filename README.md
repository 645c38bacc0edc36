# DUMAQ

DUMAQ is a per-tile clock generator for a many-tile accelerator, on IHP SG13G2 at 1.2 V. It is an
all-digital PLL built around a delay-line time-to-digital converter (TDC). A 50 MHz reference sets a
three-stage ring DCO between 500 MHz and 1 GHz, and a static differential divide-by-2 gives four
quadrature phases (I, Q, IB, QB) at 250 to 500 MHz. A programmable divide-by-M (M = 5 to 10) closes the
loop, and SystemVerilog control at the reference clock filters the TDC's phase error into the DCO's fine
code. The clock hops between operating points when its tile changes voltage and frequency.

The first divider is a differential static toggle flip-flop. Its two transfer-gate D-latches have their
inverters cross-coupled through clock-driven transmission gates, so it holds state statically and has no
complement inverter in its critical path. It sets where the four phases land.

## 1. Block diagram

```
 REF 50 MHz -->+-----+ th,c,stale +-------------------------+ band[5:0]  +-----+    +-------+ CK,CKB +------+ I,Q,IB,QB +-----------+
               | tdc |----------->| dumaq_ctrl (SV, at REF) |----------->| dco |--->| ckbuf |------->| div2 |---------->| outbuf x4 |--> 0.5 pF each
         FB -->+-----+            | decode, norm, PI, lock  | fine[10:0] +--^--+    +-------+        +------+           +-----+-----+
         ^      ^ sel_ck          |                         |               | pbias,nbias   ck (to the TDC)                   | I tap
         |      +-----------------+                         |---+        +--+---+                                            |
         |                        +-------------------------+   | m,rst  | iref |                                            v
         +------------------------------------------------------+--------+------+------------- FB <-- divm (M = 5..10) <------+
```

The blocks are hand-written SPICE subcircuits on `sg13_lv_nmos` and `sg13_lv_pmos`, one a file in
`analog/`, with the reason for each size beside the device. `analog/dumaq.spice` assembles them.

| block | file | MOSFETs | what it is |
|---|---|---|---|
| iref | analog/iref.spice | 12 | rppd-biased beta-multiplier with start-up, its core as eight repeated units (88 uA a branch) for the DCO's phase noise |
| dco | analog/dco.spice | 164 | three-stage ring starved at both rails by sources and bias diodes at 0.52 um for low flicker, 6-bit cap_cmim band bank whose off plates are held at a local mid level (vmid, about 19 uA), 11-bit steered current DAC whose units carry a fixed share of the ring's own bias current, its lower five bits mirrored from a wide upper unit through fingers matched to their diode, so its gain per LSB relative to f stays within 3 % across the code inside a band |
| ckbuf | analog/ckbuf.spice | 49 | complementary clock buffer, first stage trips at mid-swing; continuous duty-cycle corrector (integrator on the RC averages of CK and CKB moving the mid stage), held by a missing-edge detector while the clock is stopped |
| latch | analog/latch.spice | 12 | the differential static latch |
| div2 | analog/div2.spice | 83 | ckbuf and two latches as a toggle flip-flop, CK copy for the TDC with an equal dummy on CKB |
| divm | analog/divm.spice | 150 | divide-by-M of eight latches, M = 5 to 10 |
| tdc | analog/tdc.spice | 470 | 32-tap inverter line with regenerative latch samplers, stale flag as a level from FB's rise to the end of a replica of the samplers' regeneration, Johnson counter of the divider clock |
| outbuf | analog/outbuf.spice | 8 | tapered inverter chain for 0.5 pF of tile clock tree |
| logic | rtl/*.sv | | TDC decode, error in REF periods, PI filter with wide and narrow gears, lock detector, registers |

## 2. Results

The table below gives the figures measured so far against the specification's limits. Every analog figure
is from the schematic with estimated wire loads, except where a row says extracted: div2 (the clock
buffer, its duty corrector and the two latches) is drawn (layout/div2.py, doc/div2_layout.md) and every
bench that uses it in CI simulates its capacitance-only extraction; the divider's rows give the schematic's
figures and the extracted block's side by side. The run column names the bench that made each figure. Sign-off runs the same benches in CI and prints its own table in
`build/signoff/dumaq/`.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| lowest output frequency, MHz (-40 / 27 / 125 C) | <= 250 | 159 / 158 / 163 | 108 / 108 / 113 | 230 / 226 / 230 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| highest output frequency, MHz (-40 / 27 / 125 C) | >= 500 | 978 / 972 / 985 | 674 / 672 / 693 | 1392 / 1373 / 1361 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| least band overlap, % (-40 / 27 / 125 C) | >= 10 | 64 / 62 / 58 | 39 / 37 / 29 | 78 / 77 / 72 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| DCO drift from 200 ns to 2 us after enable / after a one-band step, ppm | <= 50 | 12.9 / 13.0 | 9.3 / 9.3 | 1.8 / 31.6 | schematic, bench `dco_start`, CI's run of commit 04bcd6d (clean clone, this machine); 11.1 / 10.7, 7.7 / 7.2 and 11.0 / 10.8 in CI's runs of commits 1ef2c17 and b6aebec (the fast band-step figure's rise not traced); 127.6 ppm after enable at slow with the 240 fF integrator (DUMAQ design failures, section 7, item 10) |
| lock from power-up, phase start, us (release at 0.20 us) | <= 2 | 1.04 | 0.92 | 1.10 | behavioural settling run of the split, bench `loop`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| lock from power-up, phase start, us | <= 2 | 1.061 | 1.08 | 1.040 | whole transistor loop, `make loop-all`, doc/loop_runs.md: slow on the regenerative TDC, typ and fast on the earlier TDC, all on the earlier DCO with the mid-tread read; not rerun since |
| lock from power-up, phase start, us, extracted div2 | <= 2 | 1.081 (frequency start 1.241) | | | whole transistor loop with div2 extracted, `make loop CORNER=typ` started on commit 48f99a4 (2026-12-25, doc/loop_runs.md, doc/lock_typ.png); in lock 3.6 ppm, spur -77.4 dBc, power 7.27 mW, 983 MOSFETs, 106 minutes of a core beside CI and other runs |
| settling to one TDC step after the first read, us (phase / frequency start) | | 0.30 / 0.28 | 0.86 / 0.86 | 0.26 / 0.54 | behavioural settling runs of the split, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| lock from a 2 % frequency error, us | | 1.12 | 1.10 | 1.38 | behavioural settling run of the split, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| locked frequency error, ppm | <= 100 | 0.50 | 5.67 | 0.08 | split's settling run, 200 REF cycles after lock, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures). Ten REF cycles on transistors give 486 / 67 / 192 ppm (ferr_ten_ppm; one tap over that window is 272 / 415 / 189 ppm), split, by hand on a work branch before its merge (commit 90f6b16, corners one after another, one core each), schematic |
| reference spur at 500 MHz, dBc | <= -35 | -95.7 | -57.2 | -80.4 | ten REF cycles on transistors in lock, split, by hand on a work branch before its merge (commit 90f6b16, corners one after another, one core each), schematic; the sideband at f_REF/2 -81.1 / -65.8 / -71.1 (no row); -62.4 / -57.8 / -73.5 in CI's runs of commits 1ef2c17 and b6aebec, whose window began six REF cycles after a wide-gear start |
| power at 500 MHz, four outputs on 0.5 pF, mW | <= 20 | 6.55 | 5.44 | 8.13 | ten REF cycles on transistors in lock, split, by hand on a work branch before its merge (commit 90f6b16, corners one after another, one core each), schematic (analog supply; the row is judged at typ). The logic adds 5.35 mW at typ (the flow's vectorless estimate on the routed logic, by hand at commit 3dbf774, section 3.5): 12.6 mW with the whole transistor loop's 7.27 at typ (div2 extracted, the rest schematic, `make loop` started on commit 48f99a4) |
| FB periods not 2 M DCO periods; corrections of the wrong sign | 0 | 0; 0 | 0; 0 | 0; 0 | split, by hand on a work branch before its merge (commit 90f6b16, corners one after another, one core each), schematic; the correction after REF ten taps earlier +86 / +178 / +43 LSB |
| CK duty at the divider, 1 GHz input, % | 50 +- 1 (budget) | 49.96 (49.84 to 50.04) | 49.91 (49.80 to 50.02) | 49.97 (49.86 to 50.05) | schematic as first sized (latches at k = 2, CK drivers 2.4u / 3.5u), bench `ckbuf` (10 ps steps) without mismatch and with 30 samples in brackets, `signoff sim signoff/dumaq.toml ckbuf --corner typ,slow,fast`, by hand on a work branch, with the duty corrector and its hold; at the crossings 49.85 to 50.03 (slow, 1.14 V, -40 C) and 49.83 to 50.10 (fast, 1.14 V, 125 C) |
| CK duty at the divider, 1 GHz input, %, extracted div2 | 50 +- 1 (budget) | 50.00 (49.90 to 50.10) | 49.88 (49.62 to 50.05) | 49.98 (49.89 to 50.07) | extracted div2 with the redrawn hold switch (third drawing), bench `ckbuf` without mismatch and with 30 samples in brackets, window 64 to 80 ns, CI's run of commit 134fd6d (clean clone, this machine); at slow, 1.14 V, -40 C 49.69 to 50.35 and at fast, 1.14 V, 125 C 49.82 to 50.09; the clock-buffer bench's quadrature 9.30 / 10.40 / 6.86 ps worst of 30 at typ / slow / fast and 13.10 / 8.44 at the two crossings, its phases' duty 49.58 to 51.29 % over all five (the second drawing read 18.4 at slow and 20.0 at slow, 1.14 V, -40 C in CI's run of commit 2deba5b, on the corrector's ringing) |
| quadrature error at 500 MHz, ps | <= 15 | 0.54 (worst of 30 samples 11.0) | 0.16 (13.6) | 0.57 (8.5) | schematic as first sized (latches at k = 2), bench `ckbuf` (10 ps steps) without mismatch and with 30 samples in brackets, `signoff sim signoff/dumaq.toml ckbuf --corner typ,slow,fast`, by hand on a work branch, with the duty corrector and its hold; crossings: 14.4 (slow, 1.14 V, -40 C) and 11.5 (fast, 1.14 V, 125 C) with samples; the hold's devices change every later device's mismatch draw, and the corrector before the hold with 15 inert devices in their places read 13.9 (slow) and 14.8 (slow, -40 C) on the same draws; stretch 8 ps missed; doc/phase_path.md |
| quadrature error at 500 MHz, ps, extracted div2 (the specification's row) | <= 15 | worst of 30 samples 11.92 | 16.63 (one sample of 30 over; the next 14.78) | 9.44 | extracted div2 with the redrawn hold switch (third drawing), bench `div` (the DCO tuned to 1 GHz drives div2, buffers on 0.5 pF), 30 samples, CI's run of commit d3c1167 (clean clone, this machine; 11.98 / 16.64 / 9.72 in CI's run of commit 134fd6d on the earlier DCO); missed at slow after the third attempt, pending (DUMAQ design failures, section 7, items 4, 6 and 9); the second drawing read 11.1 / 18.2 / 9.2 in CI's run of commit 2deba5b, on the corrector's ringing at slow; the first drawing 8.0 / 10.9 / 5.7 without mismatch and 25.7 worst of 30 at typ (clock-buffer bench) |
| duty of the four phases, % | 48 to 52 | 49.86 to 50.74 | 49.84 to 50.88 | 49.77 to 50.46 | schematic as first sized (latches at k = 2), bench `ckbuf` (10 ps steps) without mismatch and with 30 samples in brackets, `signoff sim signoff/dumaq.toml ckbuf --corner typ,slow,fast`, by hand on a work branch, with the duty corrector and its hold, 30 samples; crossings 50.23 to 51.39 and 49.35 to 50.30 |
| duty of the four phases, %, extracted div2 (the specification's rows) | 48 to 52 | 49.31 to 50.50 | 49.07 to 50.55 | 49.45 to 50.36 | extracted div2 (third drawing), bench `div`, 30 samples, CI's run of commit d3c1167 (clean clone, this machine); CK's copy for the TDC 47.78 to 48.94 / 46.85 to 48.46 / 48.63 to 49.40 % (no row) |
| divide-by-M wrong periods, M = 5 to 10 | 0 | 0 (500 MHz) | 0 (600 MHz) | 0 (600 MHz) | schematic, bench `divm` |
| TDC step, ps | | 56.9 | 83.0 | 40.3 | schematic, bench `tdc` with the level stale flag, `make tdc-check CORNER=C`, by hand on a work branch before its merge (58.2 at typ before it: the code fit moves by a tap's quantisation, the line's own step is 55.7 ps in both) |
| TDC span, ns | >= 1.2 | 1.82 | 2.66 | 1.29 | schematic, bench `tdc`, as above |
| TDC line INL / DNL, taps | | 0.12 / 0.14 | 0.06 / 0.08 | 0.25 / 0.20 | schematic, bench `tdc`, as above |
| decoded CK half period in sel_ck mode, error % | <= 5 | 0.18 | 1.14 | 2.71 | schematic, bench `tdc`, as above |
| held TDC words that changed before the read | 0 | 0 | 0 | 0 | schematic, bench `tdc`, as above (2 at slow with the earlier four-MOSFET samplers) |
| reads at REF's rise that meet a changing TDC word without the stale flag | 0 | 0 | 0 | 0 | schematic, bench `tdc`, as above; 0 at slow, 1.14 V, -40 C; the earlier flag sampled by the read pulse missed 2 at typ and 2 at that crossing on the same bench |
| stale flag's window / the word's flux after FB's rise, ns | | 0.20 to 2.95 / 0.33 to 1.01 | 0.28 to 4.82 / 0.47 to 1.61 | 0.15 to 1.90 / 0.24 to 0.88 | schematic, bench `tdc`, as above (latest rise and earliest fall of the flag over 49 FB edges; 0.26 to 3.55 / 0.46 to 1.57 at slow, 1.14 V, -40 C) |
| closed-loop bandwidth over M = 5 to 10 and the fine code's place, narrow gear, MHz | 1.4 to 2.6 | 1.807 to 2.360 | 1.649 to 2.318 | 1.803 to 2.269 | model, CI's run of commit 45e72a8 (div2 extracted, the rest schematic; the same figures by hand on the DCO of commit 08b7df5); at the DCO's local gain from nine codes of each band over fine 1 to 2046, NORM and gains that the logic's runs stored after the gain calibration, and the loop's delay from the measured lock point and dividers (1.788 to 2.325 / 1.627 to 2.270 / 1.790 to 2.245 with the lock point's 16 taps as the delay); the nine codes do not see the gain inside a segment of the lower sub-DAC (next row) |
| closed-loop peaking, narrow gear, worst, dB | <= 2 | 1.06 | 1.12 | 1.06 | model, CI's run of commit 45e72a8 (div2 extracted, the rest schematic) |
| closed-loop bandwidth at the DCO's gain inside 32-code segments (at M = 10's bands fine 32, 1984 and the lock's segment, at M = 5's fine 1024), narrow gear, MHz; peaking, dB (the project's rows) | 1.4 to 2.6; <= 2 | 1.850 to 2.284; 1.05 | 1.816 to 2.269; 1.05 | 1.855 to 2.191; 1.04 | model, CI's run of commit 45e72a8 (div2 extracted, the rest schematic), 32-period counts; the segment's slope 0.956 to 1.079 / 0.972 to 1.044 / 0.958 to 1.075 of its band's mean slope (N2047 - N0) / 2047 |
| integrated jitter 10 kHz to 25 MHz at 500 MHz, ps | <= 16 | 8.80 (linear estimate 12.44; mid-tread read 17.20) | 8.62 | 9.20 | model (time-domain loop, quantised TDC read at a tap boundary, the DCO's simulated white and flicker FM at the band the logic locks in, NORM and gains as the logic stored them, REF at 1 ps rms as an assumption of the system), model bench by hand on a work branch before its merge (commits 7339541 and e7ef5e3, two simulations side by side), schematic figures (the same figures as CI's runs of commits 1ef2c17 and b6aebec); the row is judged at typ; 20.7 ps on the earlier DCO and read (CI's run of commit 5f45550) |
| DCO phase noise at 1 GHz, 1 MHz offset, dBc/Hz | | -88.3 | -88.6 | -88.8 | schematic, the model bench's ISF and .noise runs, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) (doc/phase_noise.md): bias thermal -90.9 and bias flicker -92.2 at typ, ring about -103; -84.5 before the bias devices were lengthened; the plan's budget of -92 is missed by 3.7 dB |
| relock after a one-step hop to 100 ppm (the output's cycles counted over 1 us), worst, us | <= 4 | 2.82 | 2.34 | 2.68 | model with the RTL under Icarus, the DCO's white and flicker FM, model bench by hand on a work branch before its merge (commits 7339541 and e7ef5e3, two simulations side by side), schematic figures (2.94 / 2.58 / 2.70 timed on the commanded frequency with white FM only, CI's runs of commits 1ef2c17 and b6aebec) |
| relock in the hop sequences to 100 ppm and LOCK, worst one-step / worst extreme hop (5 to 10, 10 to 5), us | <= 4 (one-step) | 2.96 / 2.92 | 2.78 / 2.92 | 2.96 / 2.96 | model: the RTL under cocotb around model/plant.py at each corner's committed table with its DCO noise, bench `logic` (cases hop_sequence_* and hop_sequence_supply_*, section 3.5), by hand on commit 39b1c0b; the later of LOCK and the output's 1 us count within 100 ppm, from the DIVIDE write |
| DCO's frequency against its supply at the bands of M = 5 to 10, ppm per mV (TDC step, ppm per mV) | | +1409 to +1555 (-1741 down to 1.14 V, -1411 up to 1.26 V) | +1521 to +1679 (-1582 / -1595 up to 1.20 / 1.26 V) | +1253 to +1365 (-1666 / -1497 down to 1.14 / 1.20 V) | schematic, `make supply CORNER=C` (benches/supply.py: benches/decks/dco_code.sp at fine 1024 and the tap-delay deck, each at 1.14, 1.20 and 1.26 V, the current reference on the same supply), by hand on commit 35c8148; the slope from the corner's own supply to each other supply, the DCO's over the bands of M = 5 to 10 (model/supply.py holds the figures) |
| cold start to lock, worst over M = 5 to 10, us | <= 10 | 8.54 | 8.00 | 7.86 | model with the RTL under Icarus, gain calibration included, the later of LOCK and the output's 1 us count within 100 ppm, model bench by hand on a work branch before its merge (commits 7339541 and e7ef5e3, two simulations side by side), schematic figures (LOCK alone 8.18 / 7.56 / 7.54; 8.16 / 7.54 / 7.62 to LOCK with white FM only in CI's runs of commits 1ef2c17 and b6aebec) |
| model against the transistors after a REF offset, RMS of the code difference over 10 reads, % of the step | <= 20 | 19.1 | 19.0 | 14.4 | the split's transistor run in the wide gear with REF nine taps earlier against model/timeloop.py started in lock from that run's own state with the measured loop delay (section 3.4), div2 extracted, the other blocks schematic, `signoff sim signoff/dumaq.toml loop` by hand on a work branch before its merge (typ on commit 178aade, slow and fast on 7ec5e7b, one corner at a time, two cores); the model at twice the DCO gain 73.1 / 103.0 / 78.9 and at half 40.4 / 45.0 / 40.4; the first read after the offset 0 / 0 / 1 code apart (row loop_first_read); on the model alone a DCO gain 0.5, 1.5 or 2 times, no integral path or four times it fail the row, 0.7 times the gain and tau 1.2 times do not (section 3.4); 10.4 / 12.9 / 8.8 in the narrow gear with ten taps (commit 90f6b16, schematic), where those errors passed |
| MOSFETs in the loop deck | about 700 | 984 | | | as bench `loop` counts them with the extracted div2, its drawn dummies included (923 from analog/*.spice; DCO 164, TDC 470, clock buffer 49 with the hold switch's pair; 983 and 922 before its PMOS, 907 before the clock buffer's hold, 866 before the DCO's held plates and fine DAC switches; the whole-loop figures above ran on 728 at typ and fast and on 862 at slow) |
| highest frequency div2 divides, GHz | >= 1.25 | 3.0 | 2.1 | 4.1 | schematic as first sized (latches at k = 2), bench `div2` (configuration div2), `signoff sim signoff/div2.toml div2 --corner C` with the duty corrector (3.9 / 2.7 / 5.4 before it: its series devices on the mid stage slow CK's edges) |
| highest frequency div2 divides, GHz, extracted | >= 1.25 | 2.0 | 1.4 | 2.9 | extracted div2 (second drawing), bench `div2` (configuration div2), CI's run of commit 2deba5b (clean clone, this machine); 1.3 at slow on the first drawing; the 1.5 GHz aim at slow is not reached (doc/failures.md, section 7, item 6) |
| quadrature error over the first 20 ns after a 1 us clock stop, ps (the project's row) | <= 15 | 6.34 (running 3.16) | 12.62 (running 4.21) | 3.01 (running 2.22) | extracted div2 with the redrawn hold switch, bench `div2_hold` (configuration div2), the worse of the restarts after a stop high and a stop low, hold_errors 0 at every corner, CI's run of commit 134fd6d (clean clone, this machine); the narrow NMOS switch read 3.8 / 10.0 / 2.8 (CI's run of commit 2deba5b; section 3.8); 53 to 89 ps on the first drawing, whose duty corrector ran to a rail |
| failed cases of the logic bench (73 cases, each corner's table) | 0 | 0 | | | RTL against model/plant.py with each table's measured DCO noise, bench `logic`, by hand on a work branch at commits 39b1c0b and 4417d26 (1.6 to 1.8 minutes; the 67 cases run before them print the figures that they printed on commit 95940c2; 67 of 67 at commit e934f3c in 1.0 minutes, the 59 before it with the figures of commit 11c7524); fb_just_before_ref failed on the merged tables' noise until its check judged the first read that takes a late FB's word (doc/failures.md, section 4, item 12) |
| output bits unknown after reset | 0 | 0 | | | Icarus, bench `reset`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures); 0 by hand at commit e934f3c, where the bench also fails on a lock drop or a register sweep change (section 3.5) |
| the logic's worst setup slack at 20 ns, 5 % derate, ns | >= 0 | | 1.206 | 8.374 | routed and extracted logic, `make flow` (OpenROAD-flow-scripts, slow and fast corners in one run; not run in CI), by hand at commit 3dbf774, two cores (section 3.5); -1.557 at slow on the filter's path at commit 304685e, before the filter took NORM x gain registered |
| the logic's worst hold slack, 5 % derate, ns | >= 0 | | 0.316 | 0.101 | the same run |
| violations left by the router on the logic | 0 | 0 | | | the same run |

The loop bench powers the assembly up from a 1 ns supply ramp with every node at 0 V (`uic`), as the chip
starts, so no operating point is solved. The host in the co-simulation wrapper writes, one a REF cycle,
the preset band, then CONTROL with the calibration bypass and the band forced (so the DCO runs in the
preset band from the second REF cycle on), SETTLE (10 REF cycles), the preset fine code (the DCO sweep's
code at 1 GHz, M = 10), NORM from the measured tap delay and the gains from the measured DCO gain; the
logic releases the divider 0.20 us after power-up. The whole transistor loop runs from a REF phase error
of about +0.45 ns (5.4 taps at slow, 11.9 at fast) until 50 REF cycles
after lock, and from a fine code 2 % off in frequency until ten REF cycles after lock. Its last run at typ,
on the extracted div2 (`make loop`, started on commit 48f99a4, doc/loop_runs.md), took 108.6 minutes of
wall: the preamble 2.4, then the phase start's run 106.2 and the frequency start's 73.7 side by side, on a
machine that ran CI's eight cores of work beside it (doc/loop_runs.md gives every run's minutes). No run of `make loop` on an idle clean clone has been timed
since. It prints a progress line every minute of wall (the stage, and for each running deck the simulated
time, the sequencer's state, band, fine code, lock and the frequency error from the last eight reads).
Either way it is over the 30 minutes after which the specification's split applies, so CI runs the split at every
corner: the settling runs with the DCO, dividers and TDC behavioural and fitted at the corner (lock,
settling), and two runs on transistors side by side, each started in lock: ten REF cycles in lock (count,
frequency, spur and power) and a REF offset (the correction's sign and the model's agreement, section
3.4). The split figures above name their runs, and
the whole-loop runs are recorded in doc/loop_runs.md with their commits.

The split's transistor runs start as a host restarting from stored codes would, each with one gear
forced: the run in lock the narrow gear (CONTROL bit 0), so the loop tracks in its locked gear from the
first read, and the REF-offset run the wide gear (bits 0 and 1), whose undershoot the model's comparison
needs (section 3.4). The host writes six registers (BAND, CONTROL, SETTLE of ten REF cycles, NORM and the
forced gear's two gains, as the logic's start-up stores them for the measured DCO gain), and the deck
writes FINE_PRESET itself at the last REF edge of SETTLE. Before that write it measures its own DCO over 30 ns
at fine 1024, which the logic holds during SETTLE, and moves the sweep's code for 1 GHz by the ratio of
that frequency to the sweep's at fine 1024, so the assembly's loads and the integration's own frequency
error are in the preset (the DCO in the loop runs 0.1 to 0.3 % off the bare sweep). FB is placed at the
lock point at the first read, the window in lock starts two REF cycles later, and the REF offset (nine
taps, REF earlier) comes two REF cycles after the first read in the other run. The DCO sweep runs beside the tap-delay deck and
the lock-point vernier (two decks side by side unless DUMAQ_JOBS is lower), and the two transistor runs
side by side (DUMAQ_JOBS, default two, inside signoff too). The bench prints minutes_preamble,
minutes_locked, minutes_offset and minutes_behav, with their time points, and its whole time last as
minutes. By hand on commit 90f6b16, the three corners side by side on one core each (so each corner's
two runs one after the other), the preamble took 3.8 / 4.0 / 3.8 minutes at typ / slow / fast, the run
in lock 20.6 / 16.0 / 23.1 minutes (48 665 / 40 019 / 55 208 time points) and the offset run 21.2 /
17.6 / 23.9 (48 669 / 40 098 / 55 302): 45.9 / 37.8 / 51.1 minutes of a core a corner, about 25 ms of
a core a time point on a machine with every core busy. With the two runs side by side (typ, commit
fd66dc5, same decks and time points, preamble's vernier in one deck) the bench took 24.6 minutes. At
typ the deck trims FINE_PRESET to 1331 against the sweep's 1311, at slow to 1029 against 928 and at fast
to 1154 against 1157. Within lock the phase moves
by about a tap about the lock point, finer than any read resolves, so a window of W REF periods resolves
the mean frequency no better than one tap over W T_REF (415 ppm over ten cycles at slow). The locked
frequency is therefore measured over 200 REF cycles after lock in the split's settling run and over 50 in the whole loop's phase start; the ten-cycle
transistor window prints its own figure (ferr_ten_ppm) beside that bound. The band table is in
doc/tuning_typ.png (the dco bench at typ and 27 C on the DCO of commit 08b7df5, in model/make_tables.py, schematic) and a lock
transient in doc/lock_typ.png (the whole transistor loop at typ with the extracted div2, `make loop`, 2026-12-25, started on commit 48f99a4, doc/loop_runs.md; lock at 1.08 / 1.24 us from the phase / frequency start), both by doc/plots.py. The block-by-block swap
runs that led to this loop are recorded in doc/swap.md (their bench has since been removed).

The jitter, relock, start-up, bandwidth and peaking rows come from the model bench (section 3.4). The
jitter is met at typ with the logic's tap-boundary read (design review M-2) and the DCO's bias devices
scaled in length (M-4): its phase noise is now set by the reference's thermal noise, about 1.4 dB above the
bias flicker and 13 dB above the ring's own (doc/phase_noise.md). The bandwidth holds over the corners only
because the start-up calibrates the DCO's gain per LSB, which differs by corner by more than a factor of
two (section 3.1). The specification's quadrature and duty rows need the drawn divider with mismatch samples.
`signoff/pending` lists these with every other open item. The DCO, TDC, reference and clock-buffer
benches were run once at the crossings that the specification's ranges allow (doc/crossings.md): every
figure holds there. The TDC's stale flag, which missed 3 reads at slow, 1.14 V, -40 C, now holds there
too (its own row, tdc_stale_slow_cold; bench `tdc`, schematic, by hand on a work branch before its merge).

## 3. Loop and logic

The TDC measures the delay from a REF edge to the FB edge: REF runs down 32 inverter taps and FB's rise
samples them. The logic decodes the word into a code (odd taps inverted) and reads a tap boundary: it
expresses the error in REF periods as e = (code - 16 + 1/2) tau/T_REF, through the normalisation register
NORM, counting the offset in half taps (2 code - 31) so that the half is exact. No code reads zero, so the
loop locks on the boundary between codes 15 and 16, FB 16 tau after REF, and in lock its read toggles
between them with a mean error near zero. The earlier read, e = (code - 16) tau/T_REF, took a whole tap
as no error, and inside it the phase wandered unseen, which set the jitter (doc/failures.md, section 4,
item 6). The logic takes the word and the stale flag together at REF's rise. The flag rises 0.15 to
0.28 ns after FB, at least 0.1 ns before any sampler moves, and falls 1.9 to 4.8 ns after it, when a
replica of the samplers' regeneration ends, 1.0 ns or more after the last tap has settled (bench `tdc`).
A stale read is taken as code 0, because FB then leads REF, and REF is low along the whole line for 10 ns
before its rise. The
PI filter keeps the positional form

    I[k+1] = I[k] + k e[k],        fine[k+1] = I[k+1] + g e[k]

so a gear shift changes only g. It is designed in z with the loop's true delay, because the word sampled at
FB k is read at REF k+1 and moves FB k+2. Its gains per REF cycle are g = 0.35, k = 0.05 in the wide gear
(acquisition) and g = 0.148, k = 0.0037 in the narrow gear, which gives a closed-loop bandwidth of 1.81 MHz
with 1.05 dB of peaking at the DCO's gain that the logic measured (model/loop.py, with the typical
corner's FB delay). The registers hold the gains in LSB of the fine code: their reset values divide g and
k by a design gain of 48 ppm per LSB (the typical corner's at M = 10's band), and the start-up's gain
calibration (section 3.1) stores them divided by the DCO's own gain instead. The DCO's gain per LSB
differs by corner far more than the loop allows (about 31 to 43 ppm at slow, 46 to 58 at typ, 61 to 73
at fast), and at one corner it is higher at the low bands that M = 5 uses, about 15 % above M = 10's band.
The calibration measures it at M = 10's band only, so over M = 5 to 10 and every fine code held in lock
the local gain runs from 0.88 to 1.23 of the gain calibrated (the model bench's curves at the three
corners), and the bandwidth, which grows about as the 1.3th power of the gain, from 1.56 to 2.37 MHz.
Inside a 32-code segment of the lower sub-DAC, where the code sits in lock, the slope is 0.96 to 1.08 of
its band's mean slope (the model bench's segment runs in CI's run of commit 45e72a8, section 3.4).
The design point for the calibrated band is therefore below the middle of 1.4 to 2.6 MHz, with about
10 % of margin at each end for the calibration's quantisation and NORM. The integrator
saturates at the fine code's rails and never wraps. The error's scale is unchanged by the boundary read
(one tap is tau/T_REF), so are the gains; the lock point moves half a tap earlier, which moves the
bandwidth by less than 0.1 %. The wide gear shifts to the narrow one after 8 consecutive reads in the lock
window, codes 14 to 17 (within 1.5 taps of the boundary as read, the phase within two taps of it), and lock
is declared after 32, provided that the applied M equals the DIVIDE register. The window is symmetric
about the boundary; at the fast corner, where the tap is shortest (38 ps), the model's locked reads span
codes 14 to 17 at the DCO's simulated noise.

### 3.1 Start-up and calibration

After reset the sequencer enables the DCO and runs these steps, each a counted number of REF cycles:

1. SETTLE: the bias settles (SETTLE cycles, 1 us by default), the divider held.
2. COARSE: the band search at M = 10. The divm clock (the I tap, DCO/2) drives a Johnson counter modulo
   10, which the TDC samples on each REF rise. The logic differences it every cycle, unwraps each
   difference to within -5 to +4 of the count that it expects, and sums 16 cycles into a window, so the
   target at M is 16 M counts (160 at M = 10). Band 0 is measured first, where fewer than 10 counts a
   cycle are certain at every corner. The band model f(b) = f(0) (1 + 63 r) / (1 + (63 - b) r), with r
   fitted to the typical corner's band table (rtl/dumaq_band_table.sv, written by model/band_table.py),
   then predicts the band for the target from the latest window. Each prediction is measured in turn and
   refits the model's scale, until the prediction is the band just measured (at most six windows).
3. NORMALISE: the fine code goes to 0, and after a REF cycle for the DAC to settle (it settles in about
   10 ns), with sel_ck the TDC line sees CK near 1 GHz, and REF's fall samples it half a period before
   the read. Over 64 words the logic sums the distance from the first to the last transition and the
   number of gaps between transitions, and counts the divm clock over the same cycles (N0). Then
   tau/T_REF = 16 gaps / (N0 span), written to NORM.
4. GAIN: at the same band, the fine code goes to 2047 and, after the same settling, the divm clock is
   counted over 64 REF cycles (N2047). The DCO's gain per LSB against 2 M f_REF is
   (N2047 - N0) / (2047 x 64 x 10), so the divider gives ratio = 48 ppm x 2047 x 64 x 10 / (N2047 - N0)
   (UQ2.14), and one multiplier stores a gain a cycle: each register = its reset value x ratio, rounded
   and held to 16 bits, written as a host would write it. A span outside 32 to 125 counts, a gain under
   24 or over 96 ppm per LSB (a dead fine DAC reads about 0), fails the step. One count of quantisation
   at each window's ends is 2.2 % of the span at slow (about 46 counts), 1.6 % at typ and 1.2 % at fast;
   the fine-0 window is NORMALISE's own words, so the cold start grows by about 1.9 us rather than 3.2.
5. SEARCH: the latest M is applied, and the band for 16 M counts is predicted, measured and corrected by
   as many steps as the window's error needs (at most two windows).
6. ACQUIRE: the divider is released on a REF edge, the filter starts at mid-scale in the wide gear, then
   shifts to the narrow gear and locks.

In the logic bench the cold start locks in 7.4 to 7.6 us at the three corners' tables and M = 10 and 5,
and the gains stored lie within 1.4 % of reset x 48 ppm / the table's gain at the calibrated band
(bench `logic`, RTL against model/plant.py with each table's measured DCO noise, by hand on a work branch before its merge).

### 3.2 Hops, recovery and failures

- An M write during SETTLE, COARSE, NORMALISE or GAIN is only stored. From SEARCH on, a new M restarts the
  search with the latest value, so a write during the search, acquisition or a hop is never lost.
- A write in LOCKED is a hop: lock drops, the divider is held, and SEARCH runs from the band model that the
  last window fitted, then ACQUIRE. A hop runs no coarse search and no calibration: NORM and the gains stay.
- Loss of lock is armed only in LOCKED. Its causes are the fine code at a rail for 8 cycles, or a 16-cycle
  count window off 16 M by at least 2 counts and by more than 1 %. Either reruns COARSE, NORMALISE, GAIN
  and SEARCH, because a drift that outran the fine range has moved tau and the DCO's gain as well. Before lock, TIMEOUT cycles
  (150, 3 us) from the start of acquisition bound the attempt, and the same recovery follows.
- The supply moves the DCO by 1250 to 1700 ppm a mV and the TDC's step by 1400 to 1750 ppm a mV the
  other way (section 3.5), so the 1.2 V +- 5 % range spans 17 to 20 % of DCO frequency, three to four times
  the fine code's range. In lock the narrow gear follows a supply drift of 20 mV over 10 us, but its
  integrator slews at most about 0.5 to 1.2 % a microsecond: the read saturates at code 0 when FB leads
  REF, since the line only measures FB after REF. A faster change, or one beyond the fine range, drops lock
  through the count window or the fine code's rail, and the recovery recalibrates at the new supply (7.6 to
  8.5 us in the logic bench; doc/failures.md, section 4, item 15). A hop after a drift tracked in lock
  starts from a cap-model scale that the drift has made stale, and its search corrects the band.
- TIMEOUT ignores a write under 33, the shortest acquisition: ACQUIRE's first read is blanked and lock is
  declared on the 32nd consecutive read in the window, so lock comes at the earliest on ACQUIRE's 33rd REF
  cycle, the cycle on which a TIMEOUT of 33 ends the attempt. Under that no attempt could lock, and the
  recovery ran again and again (with TIMEOUT written 20, COARSE and GAIN seven times in 2000 cycles,
  section 3.5).
- The third timed-out attempt in a row, with no lock between them, stops in FAILED with step 6
  (acquisition): the first attempt and two recoveries, each from a fresh search, normalisation and gain
  calibration, have failed, so the fault outlasts calibration. A lock, a restart or a reset clears the count.
- A counter read that is no state of the Johnson counter (a sampler caught mid-swing) counts as the count
  expected, and the counter's previous value advances by that count, so the next read's step is one
  cycle's and one such read leaves the window at 16 M.
- A step that cannot succeed stops in FAILED: the DCO stays enabled at the BAND register's band (after an
  acquisition's failure, the band that the last search stored there), fine at mid-scale, the divider held
  and lock low, and STATUS names the step. CONTROL.restart retries.
- With CONTROL.bypass set when SETTLE ends, the sequencer skips calibration and starts ACQUIRE from BAND,
  FINE_PRESET, NORM and the gain registers as the host left them, as a host restarting from stored codes
  would. The transistor loop starts this way.

### 3.3 Registers

The register port takes one write a REF cycle. Addresses are in hex.

| addr | register | access | reset | contents |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 | [0] gear forced, [1] forced gear is wide, [2] sel_ck forced, [3] restart (write 1), [4] bypass calibration, [5] band forced |
| 1 | DIVIDE | rw | 10 | M, 5 to 10; a write of any other value is ignored |
| 2 | BAND | rw | 32 | write: preset or forced band; calibration stores its band here; read: the band in use |
| 3 | FINE_PRESET | rw | 1024 | fine code at the start of tracking in bypass |
| 4 | NORM | rw | 2359 | tau/T_REF, UQ0.20; calibration stores it here |
| 5 to 8 | GAIN_P_WIDE, GAIN_I_WIDE, GAIN_P_NARROW, GAIN_I_NARROW | rw | 29167, 4167, 12333, 308 | g and k in fine LSB per REF period of error, UQ14.2, the reset values at 48 ppm per LSB; calibration stores them here |
| 9 | STATUS | ro | | [0] lock, [1] narrow gear reached, [2] wide gear in use, [3] calibration failed (FAILED), [6:4] failed step (1 counter still, 2 coarse search, 3 normalisation, 4 search for M, 5 gain calibration, 6 acquisition: three timed-out attempts in a row), [10:7] state, [14:11] applied M, [15] tracking |
| A | FINE | ro | | fine code in use |
| B | CODE | ro | | TDC code in use |
| C | SETTLE | rw | 50 | REF cycles of SETTLE |
| D | WINDOW | ro | | last 16-cycle count window |
| E | TIMEOUT | rw | 150 | REF cycles from the start of acquisition to lock before recovery, 33 to 65535; a write under 33, the shortest acquisition (section 3.2), is ignored |

A read-write register reads what was last written to it over its field (CONTROL's restart, bit 3, is a
strobe and reads 0) or stored by calibration; a write that DIVIDE or TIMEOUT ignores leaves it as it was.
BAND reads the band in use, which is the register itself while CONTROL.band_forced is set. A read-only
address (9, A, B, D) and the unused F ignore writes; F reads 0.

The states in STATUS[10:7] are 0 IDLE, 1 SETTLE, 2 COARSE, 3 NORMALISE, 4 SEARCH, 5 ACQUIRE, 6 LOCKED,
7 FAILED and 8 GAIN (numbered after the others, so that the earlier codes keep their values).

### 3.4 The model bench

`benches/model.py` (bench `model`, `make model CORNER=...`) measures the blocks at the corner in the same
run and then runs the phase-domain model; nothing is read from another bench. It measures the DCO only at
the codes that the model uses (benches/decks/dco_code.sp): bands 0 and 63 at mid-scale fine, every band
that the logic's runs ran in at mid-scale (the searches' windows), and the fine curve at nine codes
(0, 256, ..., 1792, 2047) of every band that a run tracked in or calibrated its gain at. The plant's table
takes the bands that no run used from the band model through bands 0 and 63, corrected by the measured
bands and interpolated over the band index, and their ends from the measured curves' shape; each run
records the bands it used, and the runs are repeated until every one of them is measured, so no figure
rests on an estimated band (a run's band search is fixed once its mid-scale bands are measured, so a curve
is measured only then). The bench also takes the plant's timing, which its own table carries to the
logic's runs: the TDC step and lock point (the loop bench's tap-delay deck and its vernier of FB delays),
the stale flag's and the word's flux windows and the counter's sampling instant (the TDC bench's line deck,
`benches/tdc_check.py --timing`) and divm's latency (benches/decks/divm.sp) from the corner's committed
table, where model/make_tables.py made them at this process, supply and temperature by the same decks on
the same netlists (benches/plant_timing.py checks each figure's sha1s; none of them is the DCO's, so a
changed DCO leaves them standing), else measures them here, and it measures div2's delay
(benches/decks/ckbuf.sp). It measures the DCO's phase
noise by source (benches/dco_noise.py: the ring's impulse sensitivity function from 40 charge kicks in
one transient, and `.noise` of the ring's devices at twelve points of the cycle and of the bias;
doc/phase_noise.md) at the band and fine code where the logic locks at M = 10 in a noiseless cold start
around the plant. The noise starts as soon as that run stands on measured codes and runs beside the rest;
meanwhile the start-up and relock runs go once with a first guess of the noise (the typical corner's), only
to find the bands they will use, and are then run with the measured noise until every band they use is
measured. Up to DUMAQ_JOBS simulations run side by side (four when it is unset, inside signoff too), the
logic's Icarus runs among them. The figures it prints:

- bw_min_mhz, bw_max_mhz, peaking_db: the narrow gear's closed-loop response in the REF-sampled domain
  (model/loop.py, bandwidth_over_lock), at every lock state that the logic's runs reached (M, the band
  locked in, and NORM and the narrow gains as the logic stored them from its own decode and gain
  calibration, read back from the registers), over every fine code that the loop may hold in lock. The
  loop's delay is measured: the DCO edge behind FB at lock rises the lock point less div2's delay and
  divm's latency after REF (loop_delay_ps; 75.0 ps at typ with the lock point from the vernier, 397.4 ps;
  29 ps when it was the tap-delay deck's estimate, about 351 ps; the lock point's 16 taps alone would be
  870 ps); the logic's own clock-to-output and the fine DAC's settling are not in it. The logic bounds
  the fine code in lock only by its rail rule (fine at 0 or 2047 for 8 reads drops lock,
  rtl/dumaq_lock.sv, from which the model reads the rule), so the codes are 1 to 2046. The DCO's gain at
  each code is local, F'(fine)/F(fine), from the band's nine measured codes (second-order differences at
  the codes, linear between them). The bench prints where each figure sits (M, band, fine code, NORM,
  gains), the same figures with the lock point's 16 taps as the delay, NORM as stored at each M against
  the exact tau/T_REF (norm_exact, norm_stored_min, norm_stored_max), and each cold start's stored gains
  against reset x 48 ppm / the table's gain at the band it calibrated at (gain_stored_err_pct, the worst).
  A code where the DCO's gain is not positive does not track and reads a bandwidth of 0; an unstable code
  leaves its rows unprinted.
- bw_segment_min_mhz, bw_segment_max_mhz, peaking_segment_db: the same narrow gear at the DCO's gain
  inside a 32-code segment of the lower sub-DAC, where the code sits in lock (a whole-loop run at typ held
  fine 1334 to 1343). Each of a curve's nine codes lies at a carry of the lower sub-DAC, so the local gain
  from them, like the gain calibration's (N2047 - N0) / 2047, averages the lower bits' weight in.
  benches/dco_segment.py runs benches/decks/dco_segment.sp with the band held and the fine code driven
  through 200 ohm with 40 ps edges. In each of up to three segments a run holds the segment's first code,
  its last and its first again, each settled (300 ns after the operating point, 40 ns after a move to
  the next segment, 20 ns after a step inside one) and its frequency fitted to 32 periods' edges. The
  drift between the two counts at the first code is taken out as a line in time, and the gain is the
  slope over the 31 codes divided by the frequency at the segment's middle. The model bench runs it once
  in the band that M = 10 locks in (the calibration's band), at fine 32 and 1984, where the gain relative
  to f strays furthest from the band's mean, and at the segment of the noiseless cold start's lock, and
  once in the band that M = 5 locks in (the band of the largest gain, whose segment gain varies by about
  2 % over the range) at fine 1024: 3.6 to 3.8 and 1.2 to 1.6 minutes of a core by hand. It judges every
  lock state at those M with its own NORM and gains and the measured loop delay.
  segment_slope_ratio_min and segment_slope_ratio_max give each segment's slope against its band's mean
  slope. The project's rows bandwidth_segment_low, bandwidth_segment_high and peaking_segment hold them
  to 1.4 to 2.6 MHz and 2 dB.
- jitter_ps: the output's time error integrated from 10 kHz to 25 MHz at a 500 MHz output (M = 10), from
  the time-domain loop (model/timeloop.py: the TDC quantised at its measured step and read at a tap
  boundary as the logic reads it, the logic's filter in integers, the DCO's white and flicker FM from the
  phase-noise bench, REF at 1 ps rms, 2^16 REF cycles, a fixed seed), at the band the logic chose, its
  measured fine curve, and the NORM and gains that the logic stored in the noiseless cold start at M = 10.
  REF's 1 ps rms an edge (white) is an assumption of the system: the reference is not designed here, and
  the same figure enters the start-up and relock runs. linear_jitter_ps is the linear estimate beside it,
  and jitter_mid_tread_ps the same loop and noise with the earlier read, e = (code - 16) tau/T_REF, whose
  zero zone a tap wide the phase wandered across unseen (design review S-3 and M-2). Both take the DCO's edge behind
  FB at the measured loop delay (loop_delay_ps, the lock point less div2's and divm's latencies): the
  time-domain loop carries FB that latency behind the DCO's edge, so the fine code in force when that edge
  passes counts (the linear estimate moved from 12.44 to 12.49 ps at typ with it, model bench by hand at
  commit 7339541). It is an estimate from simulated sensitivities and device noise.
- startup_us: the logic's RTL under Icarus (tb/logic/test_model_runs.py) around the plant (model/plant.py)
  at this run's table and the DCO's white and flicker FM from this run, from reset, with the band search,
  normalisation and gain calibration, to the later of LOCK and the end of the last 1 us count of the
  output's cycles that is more than 100 ppm off its target, worst over M = 5 to 10 (startup_lock_us and
  startup_count_us are the two parts' worst).
- relock_us: the same, from the write of M1 = M0 +- 1 in lock at M0 (all ten one-step hops), to the later
  of LOCK asserted again and the end of the last 1 us count of the output's cycles that is more than
  100 ppm off M1 x 50 MHz x 1 us, every count until 100 REF cycles after the lock judged, as start-up
  takes the later of its two (relock_lock_us and relock_count_us are the two parts' worst; before, the
  count alone was timed and LOCK was not required). Both are timed on the output's own edges
  (the DCO's phase over 2, with its fraction, counted between REF's rises, as a reciprocal counter reads
  it), never on the frequency that the logic commands: in lock the commanded frequency wanders with the
  proportional path, which moves the DCO by about 430 ppm a TDC step while the read toggles about the lock
  point's tap boundary, and with the flicker FM that the plant now carries (design review M-7). The gate
  resolves the phase no better than a tap over 1 us (54 ppm at typ, 83 at slow).

The plant (model/plant.py) carries the DCO's noise as its own advance a REF period: white FM as period
jitter, sigma = sqrt(white_fm T_REF) / f_osc, and flicker FM as the fractional frequency y with
S_y(f) = 2 flicker_fm / (f f_osc^2), drawn by FFT in blocks of 2^16 REF periods from its own seeded stream
beside the plant's seed (as model/timeloop.py draws it). The logic bench's plant takes both from its
corner's table: model/make_tables.py runs the phase-noise bench at the band whose mid-scale frequency is
nearest 1 GHz and the fine code for 1 GHz in it, and stores white_fm, flicker_fm and f_osc with the table
(-88.20 / -88.62 / -88.79 dBc/Hz at 1 MHz at typ / slow / fast; the tables rebuilt on commit e847dee,
schematic, after the clock buffer's CK and CKB wire loads left its netlist for the drawn div2: the dco
bench's band frequencies moved by 0.42 % at most, the gain by 0.4 %, and tau not at all; rebuilt again
on commit 97a9b36 with the plant's timing, every frequency, tau and the noise came out the same to the
last digit; rebuilt on commit 08b7df5 for the lower sub-DAC's mirror, three corners side by side in 18.8
to 21.1 minutes: band frequencies moved by 0.14 % at most, the dco bench's gain to 49.23 / 35.61 / 61.82
ppm per LSB, the noise to -88.23 / -88.62 / -88.80 dBc/Hz, tau and the timing the same). The logic bench fails, as a check that cannot run, when a table carries no noise or timing,
when a netlist or deck hash it records differs from the file as it stands, or when its figures differ
from the digest its run wrote (model/plant.py, check_sources).

The plant's timing is measured too (design review N-8), by benches/plant_timing.py at the corner, and each
figure sits in the table with the sha1 of every deck and netlist that made it (`make plant-timing
CORNER=...` prints them alone). The TDC's word is the line as FB's samplers hold it, t_hold = 16 tau -
t_lock after FB's rise, so the code turns from 15 to 16 at the lock point t_lock, and FB less than
t_hold - tau before REF still reads REF's edge in the line (code 0 only beyond it). t_count is the instant after REF's
rise up to which an I rise is in the count (the read pulse's fall less the counter's clock-to-output);
t_fb is FB's rise after the I rise that ends divm's count. Two figures stay assumed: rst_div's release
0.3 ns after REF (the logic's clock-to-output, which no analog deck holds) and the counter samplers'
aperture, 5 ps. The tables of the present blocks (`model/make_tables.py --jobs 2`, by hand on commit
97a9b36, schematic; 18.3 / 17.9 / 18.8 minutes at typ / slow / fast with two places, the TDC's line deck
6.7 to 7.8 of them):

| corner | tau, ps | lock point, ps (taps) | t_hold, ps | stale flag, ps | flux, ps | t_count, ps | t_fb, ps |
|---|---|---|---|---|---|---|---|
| typ, 27 C | 54.40 | 397.4 (7.30) | 473 | 199 to 2948 | 328 to 1013 | 356.9 | 213.9 |
| slow, 125 C | 83.11 | 605.9 (7.29) | 724 | 279 to 4824 | 468 to 1613 | 496.7 | 291.0 |
| fast, -40 C | 37.80 | 261.8 (6.93) | 343 | 146 to 1898 | 236 to 879 | 270.6 | 163.8 |

Typed before: the lock point at 16 taps (870 / 1330 / 605 ps), t_count 200 ps and t_fb 250 ps at every
corner, the windows as the TDC bench printed them, which the measured ones equal. The lock point equals
the loop bench's (397.363 / 605.931 / 261.839 ps, doc/failures.md, section 5, item 26), from the
same decks.

The bench prints the core minutes of each kind of simulation (core_minutes_dco, core_minutes_blocks,
core_minutes_noise, core_minutes_logic, core_minutes_segment; they overlap in time), the wall minutes of its stages
(minutes_code from the start until the noise starts, minutes_noise, minutes_jitter, minutes_logic, minutes_bandwidth,
minutes_segment from the bandwidth's end to the segments' figures),
and its whole minutes last. By hand on a work branch before its merge with two places (DUMAQ_JOBS=2, commits 7339541 and
e7ef5e3) it took 5.50 / 4.83 / 4.62 minutes at typ / slow / fast, with 77 / 57 / 67 DCO runs (13 / 9 / 11
bands at mid-scale, 8 / 6 / 7 curves) and 10.3 / 9.0 / 8.7 core minutes in all, of which the noise took
3.1 / 3.4 / 3.0. The full survey took 112 runs and 16 more after the logic at typ, and the bench 15.9 to
17.4 minutes on one core (commit 1bc4b62), or 8.7 inside signoff's faults stage with four places (commit
cec1e09). With four places the noise, a chain of three runs, sets the length: it starts about a minute
after the bench (1.05 to 1.07 minutes at fast and at typ with the top-bit fault, with two places), so
about 5 minutes a corner are expected inside signoff with four; that figure is an estimate. Inside
signoff with one place (`signoff sim signoff/dumaq.toml model --corner typ` with DUMAQ_JOBS=1, on commit
e7ef5e3's bench) it printed the same figures at typ as by hand, every model row met, in 9.77 minutes.
With the plant's timing measured in the run (design review N-8) the logic's runs wait for the TDC's line
deck: `signoff sim signoff/dumaq.toml model --corner typ` with DUMAQ_JOBS=2 on commit 24fc689 took 11.05
minutes (minutes_timing 6.34, core_minutes_blocks 11.35, 20.6 minutes of user time in all), every
model row met but jitter_goal (the 5 ps aim), schematic. Its figures against the earlier run at typ (commits 7339541 and
e7ef5e3): jitter_ps 8.873 (8.80), linear_jitter_ps 12.498 (12.49), jitter_mid_tread_ps 17.164 (17.20),
bw_min_mhz 1.728 (1.720), bw_max_mhz 2.374 (2.397), peaking_db 1.088 (1.09), startup_us 8.480 (8.54;
LOCK 8.120), relock_us 2.980 (2.82), now the later of LOCK (relock_lock_us 2.600) and the count
(relock_count_us 2.980); the count came after LOCK in every hop, so the LOCK requirement moved no hop.
The rest moved with the plant's timing (FB locks 397 ps after REF, the counter samples 357 ps after REF,
divm's FB follows its I rise by 214 ps) and with the samplers' coin on its own stream, which changes
the noise's draws; the two were not run apart. Slow and fast were not run again.
With the planted top-bit fault (tests/faults/fine_dac_top_bit.patch on a copy of commit e7ef5e3, typ, by
hand) the bench prints bw_min_mhz = 0.000 at M = 5, band 26, fine 753, where the curve falls back, leaves
jitter_ps and peaking_db unprinted with their reasons (the curve does not rise; the loop is unstable at a
code held in lock), and ends in 4.64 minutes, so bandwidth_low fails.

Since commit 45e72a8 the bench takes tau, the lock point and divm's latency from the committed table, as
it took the TDC's line deck, where their sha1s match. By hand at slow (DUMAQ_JOBS=2, div2 extracted and the rest schematic, four
benches side by side) it printed the same figures as commit 288d322's bench, line for line, in 9.49
minutes against 13.89 (minutes_timing 0.40 against 4.88, core_minutes_blocks 0.86 against 6.12), and
under fine_dac_top_bit at fast the same figures in 14.56 minutes against 19.44. These figures are then not
simulated in CI's own run, which the specification asks of the model's parameters, and the sha1 check covers
the decks and netlists but not the kit's model files, ngspice's version or the scripts that read the decks'
output; `signoff/pending` lists this as model_inputs_committed.

Without noise the narrow gear settles into a limit cycle: the read toggles between codes 15 and 16 in a
pattern whose largest tone sits 7.1 to 7.6 MHz from the 500 MHz output at -41.4 dBc at typ and slow and
-47.6 dBc at fast (4.5 / 6.2 / 2.9 ps of jitter alone; model/timeloop.py's jitter with no noise sources, on
the committed plant tables with the gains scaled to each table's DCO gain as the calibration scales them,
by hand on commit 1ef2c17). With the DCO's noise from the model bench and REF at 1 ps rms, the same loop
shows no tone between 3 and 12 MHz above -100.5 dBc/Hz, so the noise dithers the cycle away. No row of the
specification holds tones away from f_REF; a DCO much quieter than this one would bring it back.

The loop bench prints step_err_pct for the model_agreement row from the split's REF-offset run on
transistors. That run forces the wide gear (CONTROL bits 0 and 1), and its host writes the two wide gains
that the logic's own start-up stores for the measured DCO gain (gains: the reset values times 48 ppm over
that gain) with NORM from the measured tau. Two REF cycles after its first read REF moves nine taps
earlier, and the run goes on for eleven reads, so they carry the undershoot that the integral path and the
loop's delay set and not only the proportional descent (design review N-5: in the narrow gear ten reads
could not fail a DCO gain 1.5 times the true one, the integral path missing or four times too large). REF
moves earlier because the lock point is only about seven taps after REF's edge: later would put FB before
REF, where the read at the offset's edge meets the stale flag (doc/failures.md, section 5, item 25). The
model (model/timeloop.py, from_lock: the logic's filter in integers, the TDC quantised at the measured tau,
the DCO linear at the measured gain a fine LSB) starts from that run's own state at the offset, and
nothing is fitted. The filter holds the fine code of the read at the offset's REF edge, its integral being
that code less the read's proportional part; the DCO runs at 2 M f_REF at the integral's code, as a locked
loop holds it; the model's first FB falls where the run's FB sampled by that edge fell against the
measured lock point; NORM and the wide gains are the ones the host wrote. The model's FB comes
step_latency_ps behind its DCO's edge, so that the edge falls where the transistors' does: at the loop
delay after REF (loop_delay_ps, the lock point less div2's and divm's latencies, which the bench measures
in its run in lock and prints; each is read from an edge to the last edge before it, so the sum is known to
a DCO period, and the latency is taken within one, which moves the DCO's edge that makes FB by a cycle and
not FB). Without it the model's DCO edge would sit at its own lock point, 16 taps after REF, about half a
nanosecond later than the chip's, and the reads move by a code where it matters.

step_err_pct is the RMS difference of the two code sequences over the ten reads after the offset's first,
as a share of the step as the logic read it (|code - 16 + 1/2| of that first read). step_err_gain2_pct and
step_err_gain05_pct are the model at twice and at half the DCO gain against the same reads, and the bench
prints both code sequences. The first read is checked apart: step_first_model against
step_first_transistors, with step_first_diff between them. Both come from the same FB, the model's placed
from the run's own FB against the measured lock point, so they differ only where the model's tap
boundaries sit against the line's (the lock point's vernier in quarter taps, the line's INL of 0.06 to
0.25 taps, tau as a mean over the line, over a nine-tap step): an FB within about a quarter tap of a
boundary may read the next code, two codes apart would mean the model does not start from the run's state.
The project's row loop_first_read holds the difference to one code. The comparison also holds only while
every compared FB rises after its REF edge: before it the chip reads a stale word as code 0, which the
model's TDC has no such read for. step_fb_before_ref counts such reads (row loop_step_after_ref, 0), and
step_fb_after_ref_min_ps is the least FB-after-REF delay over them. `make loop` prints the whole loop's
phase start against the model as phase_start_err_pct (best of 16 start places, no row).

The step and the window were chosen on the model alone (`python3 benches/loop.py --model-check`,
model_check): the model at the corners' tau, DCO gain and lock point stands in for the transistors,
started at seven places across the lock point's two taps and at four places of its DCO's edge across a
DCO period (the loop delay is known to a period only), and perturbed in turn by a quarter tap in its start,
by 2 LSB off lock or by the DCO's white FM at -88 dBc/Hz at 1 MHz (three seeds); copies of the model
with one plant error each start from the unperturbed state, as the bench's model starts from the run's.
With nine taps and ten reads (the bench's):

| copy of the model | typ | slow | fast | against the row (20 %) |
|---|---|---|---|---|
| the model itself | 0.0 to 9.1 | 0.0 to 9.1 | 0.0 to 18.2 | passes |
| DCO gain x0.5 | 30.7 to 40.8 | 30.9 to 37.2 | 30.5 to 49.6 | fails it at every start |
| DCO gain x0.7 | 16.2 to 29.5 | 16.0 to 22.9 | 16.2 to 32.3 | not separated (printed) |
| DCO gain x1.5 | 25.2 to 66.8 | 24.9 to 37.2 | 27.4 to 59.5 | fails it at every start |
| DCO gain x2 | 51.5 to 121.2 | 50.8 to 81.7 | 53.6 to 119.9 | fails it at every start |
| no integral path | 23.8 to 36.8 | 22.9 to 29.5 | 21.4 to 37.8 | fails it at every start |
| integral gain x4 | 57.2 to 113.4 | 53.8 to 97.6 | 57.3 to 114.9 | fails it at every start |
| TDC step x1.2 | 7.4 to 23.2 | 9.1 to 16.2 | 7.4 to 23.9 | not separated (printed) |

The truth's lowest read stays 1.31 / 2.29 / 0.93 taps after REF's edge at typ / slow / fast. At ten taps
it reaches REF's edge at typ and fast (-0.69 and -0.07 taps), where the chip would read a stale word, and
the model against itself reads up to 21.1 %; at seven taps the lowest read keeps about a tap more and the
model against itself reads up to 19.5 %, with DCO gain x1.5 down to 21.8 %; at eight the same margins as at
nine with the model up to 19.3 %. The same check in the narrow gear (run once on a scratch copy that
took the narrow gains in the wide gear's place, nine taps and the loop delay kept) reads DCO gain x1.5 13.9 to 26.0 %, no integral
path 0.0 to 11.8 % and integral gain x4 10.0 to 22.3 %, all passing the row somewhere. What the metric
cannot separate: a DCO gain 0.7 times the true one (16 to 32 %, under the row at some starts, as it was in
the narrow gear, doc/failures.md, section 5, item 21) and a TDC step 1.2 times the true one (7 to 24 %);
a DCO gain 30 % low or tau 20 % off can pass the model_agreement row. tests/test_step_agreement.py holds
the metric's cases: the bench's model check at its step and window, in which the five errors above fail
the row and the model itself passes it, with the table printed and 0.7x and tau 1.2x as listed misses
(xfail); on the scratch copy in the narrow gear its DCO gain x1.5, no-integral and integral x4 cases fail,
and on a copy without the loop delay its two loop-delay cases fail.

On transistors (the split, `signoff sim signoff/dumaq.toml loop --corner C` by hand with DUMAQ_JOBS=2, one
corner at a time, div2 extracted and the other blocks schematic; typ on commit 178aade, slow and fast on
commit 7ec5e7b, whose bench is the same):

| corner | step, taps | step_err_pct | twice / half the gain | first read, model / transistors | least FB after REF, ps | loop_delay_ps |
|---|---|---|---|---|---|---|
| typ | 9.5 | 19.1 | 73.1 / 40.4 | 25 / 25 | 17.3 | -441.2 |
| slow | 8.5 | 19.0 | 103.0 / 45.0 | 24 / 24 | 82.5 | -556.1 |
| fast | 8.5 | 14.4 | 78.9 / 40.4 | 25 / 24 | 31.5 | -346.0 |

The reads after the offset were, transistors against model: typ 25 26 22 18 14 11 9 9 10 12 14 against 25
24 20 17 14 12 12 12 12 13 14; slow 24 26 23 19 14 11 10 10 10 12 14 against 24 24 21 17 14 12 12 12 12 13 14;
fast 24 26 23 18 14 11 10 10 11 12 13 against 25 24 21 17 14 12 11 11 12 13 14. The row is met at every
corner, at typ and slow by less than a percentage point, and in the same way at each: the transistors'
second read is two codes above the model's and their undershoot two to three codes deeper. Two causes are
in the runs' waveforms, and the model has neither. First, in the assembled loop the TDC reads one code
above what the measured lock point and tau give over most of its range: the reads of the run in lock turn
from 15 to 16 at about 347 and 541 ps after REF at typ and slow and between 211 and 255 ps at fast,
against the vernier's 397.4 / 605.9 / 261.8 ps (0.9 and 0.8 taps earlier, 0.2 to 1.3 at fast; the
vernier's deck drives FB from a source with the TDC's CK input held and REF at 10 ns), and the second
read after the offset, the first FB after the wide gear's largest update (+185 / +419 / +100 LSB), reads
two codes above that mapping at typ and slow and one at fast, where the first read sits one below it.
Second, the
DCO follows a fine step with a lag: over the REF period after that update its frequency averaged 77 % of
the static step at typ (1008.3 against 1010.4 MHz) and 76 % at slow (1009.8 against 1013.4 MHz), about a
5 ns time constant (the dco_step bench times such settling as step_settle_ns; its figure was not
compared here). With the run in lock's own 15/16 boundary
(347 ps) in place of the vernier's the typ figure would read 13.7 % (offline, the same reads); the bench
keeps the vernier's lock point, a block measurement, and fits nothing to the transistor runs. The
undershoot came within 17 ps of REF's edge at typ (code 9), where the model alone predicted 1.3 taps: a
deeper transistor undershoot would put an FB before REF and fail loop_step_after_ref.

### 3.5 The logic bench and the reset bench

`python3 tb/logic_bench.py` (bench `logic`) runs the cases of tb/logic/test_logic.py with cocotb on Icarus:
the RTL closed around the plant (model/plant.py) at each corner's table, one line of figures a case, and
failures = N. `sh tb/reset_bench.sh` (bench `reset`) is a plain four-valued Icarus run of tb/reset_tb.sv.
`sh tb/filter_check.sh` checks the filter's decode, sign, rails and lock count.
`sh tb/gains_check.sh` (and `make test`) runs tb/gains_tb.sv, the register file, rtl/dumaq_gains.sv and the
filter as the controller wires them, against a reference in the bench that keeps its own NORM and gains and
computes each term as before, (2 code - 31) NORM, then times the gain, and clamps the integral before
the output's sum: 200 000 REF cycles from a fixed seed of random codes, host writes and calibration stores
of NORM and the four gains (a quarter of them 0 or 0xFFFF), loads, updates and gear changes. Every
cycle's integral and fine code must match; the bench also fails when no update follows a change of NORM,
a gain or the gear, or none meets either rail. It read mismatches = 0 over 163 863 updates, 63 993 of
them in the cycle after NORM or a gain changed, 27 118 after a gear change, 38 881 at the bottom rail and
43 740 at the top (by hand at commit 3dbf774). Run once on scratch copies outside the project, it read
mismatches = 47 158 on one whose products are taken from the registers as they stand, one cycle late (as
the copy in doc/failures.md, section 8, item 4), and 20 721 on one whose output's sum drops the half
LSB of rounding. The logic bench (73 cases), the reset bench and the filter bench print the same lines on
commit 3dbf774 as on commit aee9e4a, before the change, but for the minutes.

Besides the cold starts, hops, M writes, drifts, phase steps, calibration failures and gain calibration,
the logic bench holds these cases:

- timeout_after_hop_out_of_range: locked at M = 10, TIMEOUT written 200, a hop to 9 with the DCO made 10 %
  fast when the hop's ACQUIRE begins, twice the fine code's half range. COARSE must follow exactly TIMEOUT
  cycles after ACQUIRE began, without lock, and the recovery must lock at 9.
- failed_holds_band_register: BAND written 20 before a cold start with the DCO at half speed, which no band
  brings to 1 GHz. In FAILED the band output must be 20. BAND's read-back is the band in use, so the five
  cal_fail cases also compare the band output with the value that the register holds (its reset, 32), not
  with the read-back.
- drift_rails_fine_in_lock: locked at M = 10, the DCO 6 % slower over 1000 REF cycles. Lock must fall
  within 25 cycles of the fine code's first rail.
- illegal_count_read_m5 to m10: locked at each M, one read of a counter state that no Johnson counter holds.
  Lock must hold, and WINDOW must read 16 M over the 48 cycles after it.
- divide_ignores_out_of_range: locked at M = 7, DIVIDE written 4, 12 and 21. DIVIDE's read-back, the M
  output, the divider's release and lock must stay as they were; a write of 8 then hops.
- gain_span_inside_min, _outside_min, _inside_max, _outside_max: a cold start at M = 10 whose fine span in
  every band is scaled about its mid-scale code from NORMALISE on (the coarse search, at mid-scale, sees
  the DCO as it is), so that the calibration's band spans 34.5, 29.5, 122.5 and 127.5 counts against the
  limits of 32 and 125 (section 3.1). A span reads within 2 counts of the DCO's (a count at each end of
  each window), so each sits 2.5 counts from its limit. Inside, the gains stored must be within the
  quantisation of reset x 48 ppm / the DCO's gain, and the loop must lock at 2 M f_REF within 100 ppm;
  outside, FAILED with step 5, no gain stored (the four read their reset values), and a restart with the
  span restored must lock.
- timeout_ignores_short_writes: TIMEOUT written 20, 32 and 0 in SETTLE must each read 150, and the cold
  start must run COARSE and GAIN once in 2000 cycles and lock; in lock, 32 must be ignored and 33, the
  floor, taken, with lock held.
- acquire_retries_end_in_failed: a cold start with the DCO 10 % fast whenever the divider runs, so the
  search, normalisation and gain calibration succeed and no acquisition can. Three attempts of exactly
  TIMEOUT cycles, a gain calibration before each, then FAILED with step 6, the band that the last search
  stored in BAND, fine 1024, the divider held, lock never high; a restart with the fault gone must lock.
- acquire_timeouts_cleared_by_lock: locked at M = 10, three hops in turn (to 9, 10, 9) whose first
  acquisition meets the DCO 10 % fast; each must time out into COARSE and the recovery lock, because each
  lock clears the count of timed-out attempts.
- registers_write_read_back: SETTLE written 0xFFFF so that the sequencer stays in SETTLE, then 45 writes:
  every read-write register over its field (0x5555, 0xAAAA, 0xFFFF and 1 where the field is 16 bits,
  the field's mask where it is narrower, DIVIDE 5 to 10, CONTROL without its strobe, TIMEOUT's floor,
  BAND with the band forced and then without it), each read back against the register table (section
  3.3); the reset values written back, SETTLE 50, a cold start to lock. In lock each read-only address and
  the unused F written with its own value inverted must still read its source (STATUS, the fine output,
  the code of the word at the inputs, 16 M, 0), every read-write register as before, and lock must hold.

All 67 cases passed in 1.0 minutes (bench `logic`, RTL against model/plant.py, by hand at commit e934f3c on a
work branch); the 59 cases that ran before it print the figures that they printed on commit 11c7524, the
RTL without the timeout's floor and the retry limit. On the tables with the measured timing (section 3.4;
commit a710a06) three cases failed as they stood, because they placed FB by the lock point's 16 taps or
took a late FB's first word as code 0: boundary_read_in_lock (FB -8.71 taps from a boundary at 16 taps,
the reads toggling 15/16 at 51/49 %), phase_step_across_gear_shift (a step to code 25 where 17 was meant)
and fb_just_before_ref (code 6 for FB 0.1 ns early, REF's edge 0.37 ns down the line). They now read the
plant's lock point, its hold t_hold and the FB whose word each read carries (word_fb_delay): with them the
59 cases of that branch passed in 0.5 minutes (by hand, a copy of commit 24fc689 with those three cases so
changed): FB -0.02 taps from the boundary, a step to code 17 with 0.5 taps of undershoot, and the first
three reads after the REF step 16 6 6, 0 2 5 and 0 0 3 for FB 0.1, 0.3 and 0.4 ns early and 0 0 0 from
0.5 ns (t_hold is 0.47 ns at typ). The cases of the design review's M-8 were each run once against a copy
of the RTL with its feature removed (copies outside the project, no patch in tests/faults):

| case | the copy removes | what the case printed on the copy |
|---|---|---|
| timeout_after_hop_out_of_range | ACQUIRE's timeout | FAIL: ACQUIRE at band 47 still running 250 cycles after it began (TIMEOUT 200), fine 0, lock 0 |
| failed_holds_band_register | FAILED's load of BAND into the band in use | FAIL: band 63 (the search's last) over 20 cycles in FAILED, BAND written 20 |
| cal_fail_no_band, _ck_stuck, _counter_stuck, _search_m5, _dead_fine_dac | the same | FAIL: band 63, 50, 0, 0 and 50 in FAILED, BAND holds 32 |
| drift_rails_fine_in_lock | the fine-rail cause of loss of lock | FAIL: fine at 2047 after 587 cycles of drift, lock low 146 cycles later with the DCO 18739 ppm slow |
| illegal_count_read_m5 to m8 | the counter's previous value kept in step (held over the read, as before) | FAIL: lock low in 86 of 99 cycles after the read; the window after it 16 M - 5, - 4, - 3 and - 2 (75, 92, 109, 126) |
| illegal_count_read_m9 | the same | FAIL: lock held, windows 143 and 144 against 144 |
| illegal_count_read_m10 | the same | pass: two cycles' step at M = 10 is 20, 0 modulo 10, which the unwrap about 10 reads as 10, so the copy counts as the product does; this case cannot tell them apart |
| divide_ignores_out_of_range | DIVIDE's range (any write's low four bits applied, as before) | FAIL: DIVIDE reads 4 after a write of 4 and lock falls; 12 and 21 are applied too (21 as 5) |

On the product RTL the new cases print: COARSE 200 cycles after the hop's ACQUIRE began (TIMEOUT 200), the
fine code at a rail in 84 of them, and lock at M = 9 in band 45 6.58 us later; band 20 in FAILED after the
search ended in band 63; the fine code at 2047 after 587 cycles of drift (the DCO 3.53 % slow) and lock
low 9 cycles later; every window 16 M after the illegal read at each M, lock never low; DIVIDE 7, M 7 and
lock held after each of the three writes.

The cases of the design review's N-6 and N-7 were each run once, with the whole logic bench and the reset
bench, on a scratch copy of commit e934f3c whose RTL lacks one feature (copies outside the project, each
patch headed as a deliberate test bug; no patch in tests/faults). Every case named fails on its copy and
passes on the product; no case is a miss:

| copy: the RTL without | logic bench on the copy | reset bench on the copy |
|---|---|---|
| GAIN's span check (every span calibrated) | 2 of 67 fail: gain_span_outside_min and _max lock, gains 63246/9036/26743/668 and 14441/2063/6106/152 | passes |
| the span's limits where they are (36 to 121, 4 counts inside) | 2 of 67 fail: gain_span_inside_min and _max stop in FAILED with step 5 | passes |
| TIMEOUT's floor (any write taken) | 1 of 67 fails: timeout_ignores_short_writes, TIMEOUT reads 20, 32, 0; COARSE and GAIN three times, then FAILED with step 6, no lock | passes |
| the retry limit (every timeout reruns the recovery) | 1 of 67 fails: acquire_retries_end_in_failed, four attempts and COARSE and GAIN five times in 2000 cycles, no FAILED | passes |
| the count of timeouts cleared by lock | 1 of 67 fails: acquire_timeouts_cleared_by_lock, the third hop's timeout ends in FAILED | passes |
| NORM stored as written (a write stored halved, the loop gain of every bypass start) | 1 of 67 fails: registers_write_read_back, NORM reads 10922, 21845, 32767 and 0 after 0x5555, 0xAAAA, 0xFFFF and 1 | fails: sweep_changes = 1 (NORM 0x49B after the write-back of 0x937) |
| lock held in LOCKED (it drops one cycle in 16) | 59 of 67 fail, most with lock low in 6 of the 100 cycles held after lock; registers_write_read_back passes (its 12 cycles of read-only writes in lock fall between two drops), as do seven cases that judge no held lock | fails: lock_drops = 19 |
| read-only addresses ignoring writes (a write to any of them lands in NORM) | 1 of 67 fails: registers_write_read_back, NORM 2854 to 65535 after the writes to the read-only addresses | fails: sweep_changes = 1 |

On the RTL of commit 11c7524 the same new cases give: timeout_ignores_short_writes fails (TIMEOUT reads 20,
32 and 0; COARSE and GAIN seven times in 2000 cycles, no lock, no FAILED), acquire_retries_end_in_failed
fails (four attempts in 2000 cycles, no FAILED), the six others pass; that RTL passed the reset bench as it
stood before (lock_drops and sweep_changes were printed and not judged).

On the product the new cases print: spans of 34.5 and 122.5 counts calibrated within 1.53 and 0.70 % of
the ideal gains (tolerances 6.3 and 2.1 %) and locked in 7.44 and 7.48 us; spans of 29.5 and 127.5 counts
in FAILED with step 5 5.28 us after reset, the gains at their reset values; TIMEOUT 150 after each short
write, COARSE and GAIN once and lock in 8.08 us; three attempts of 150 cycles, then FAILED with step 6
27.22 us after reset at band 50, the last search's, and lock 7.50 us after the restart; three hops whose
first acquisition timed out, each relocked 6.50 to 7.72 us after its COARSE began; 45 writes read back as
the register table says, and the read-only addresses reading their sources in lock.

The reset bench holds reset for three REF rises, checking every output bit, releases it, and starts from
the reset codes in bypass at M = 7 (DIVIDE, CONTROL and TIMEOUT written during SETTLE, TIMEOUT at its
floor of 33). The counter steps each REF cycle by the count that the divider gives at the M in use, and
the TDC word toggles between codes 16 and 15, the lock point's two reads. Lock comes at REF cycle 84 after
reset's release (lock_cycle), on ACQUIRE's 33rd cycle, the last that the floor allows; at cycle 200 DIVIDE
is written 5, a hop that runs the search and locks again 64 cycles later (hop_lock_cycles), again on
ACQUIRE's 33rd cycle. On a copy that takes a TIMEOUT of 32 the same run never locks (no lock in 464 REF
cycles), so no TIMEOUT under 33 can end in lock. After 400 cycles every register address is read, written back with what it read (a read-only or unused address
ignores the write) and read again, one address a cycle, and the run goes on 32 cycles. Every output bit is
checked at each REF cycle and after each address is set: unknown_outputs = 0, lock_drops = 0 outside the
hop, sweep_changes = 0 (read-write registers that read otherwise after the write-back), 464 REF cycles
(bench `reset`, by hand at commit e934f3c on a work branch). The bench fails when it does not reach lock or
the hop's lock, and when lock_drops or sweep_changes is not 0 (until commit e934f3c it printed both and
judged neither); a copy of the RTL without the reset of the band in use read unknown_outputs = 6.

#### The flow

`python3 flow/flow.py` (`make flow`; a bench that signoff could run, but not listed in signoff/dumaq.toml: one run takes 56 to 74 minutes on two cores, which CI's 90 minutes cannot hold beside the rest, so its three rows stay in signoff/pending with the last run's figures) takes rtl/*.sv, top module dumaq_ctrl with its default
parameters (32 taps), through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2, from synthesis
(Yosys with its slang front end) to the routed, filled GDS, in build/flow (under signoff, in the bench's
own folder). flow/config.mk gives the flow its slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, so
that placement, the clock tree and routing repair both, with a hold margin of 0.1 ns, 55 % core
utilisation, routing tracks on the cells' grid, clock-tree clusters of 8 and fill cells without decaps.
flow/constraint.sdc puts REF's 20 ns on clk with 0.2 ns of setup and 0.05 ns of hold uncertainty, a
fifth of the period as input and output delay on every other port (from zero for hold), a buf_4 driver
and 10 fF loads, and a 5 % derate, early and late, on cells and nets. flow/report.tcl then opens the
final database in one OpenROAD session with the committed SDC, propagated clocks and the flow's own
extraction (OpenRCX at nominal RC, for both corners), and prints the worst setup and hold slack at each
corner, the cells (fill excluded), their area and the power at typ. route_violations is the detailed
router's final count from its metrics plus the antenna check's. A step that fails, a missing file or a
figure that cannot be read fails the bench.

The tables below give the flow's run on the RTL at commit 3dbf774 (`make flow FLOW_CORES=2`, by hand on a
work branch, two cores, OR_SEED 1), all from the routed and extracted layout.
doc/flow_layout.png is that run's routed layout (`make flow-png` on its GDS).

| figure | slow | fast |
|---|---|---|
| worst setup slack, ns | 1.206 | 8.374 |
| worst hold slack, ns | 0.316 | 0.101 |

| figure | value |
|---|---|
| violations left by the router (DRC, antenna) | 0 (0, 0) |
| cells, fill excluded | 23 627 |
| cell area | 266 211 um2 |
| die | 646 384 um2 (core 589 685 um2) |
| power at typ, 50 MHz, every net but the clock toggling in 0.1 of the cycles | 5.35 mW: clock tree 2.00, registers 1.89, combinational 1.47, leakage 0.007 |
| minutes, two cores | 56.4: synthesis 1.5, floorplan 0.2, placement 1.9, clock tree 0.7, global routing 3.1, detailed routing 47.0, finish 1.2; CPU time 106 minutes |

Setup, hold and routing meet the specification's rows. Two paths set setup at slow, 0.008 ns apart. The
worst (1.206 ns) runs from the register port (reg_we) through a write of a gain, rtl/dumaq_gains.sv's
product NORM x gain of 16 by 16 bits, into loop_gains.norm_gain_p_narrow[27]. The other (1.214 ns) is the
one that missed before: the TDC word (th[0]) through the decode, the offset's product with the registered
NORM x gain, the integrator's sum and the output's rounding and clamp into filter.fine[9], 15.41 ns from
the port at slow with the derate, where 16.62 ns are left after the input delay of 4 ns, the clock tree's
1.04 ns, the uncertainty and the setup time. Hold repair's delay cells sit on both paths (0.59 ns on
th[0], 2.23 ns in three cells on reg_we's path). The RTL that closed it (doc/failures.md, section 8, item
5) takes the filter's terms as the offset times NORM x gain, the products registered from the registers'
next values so that they are current in every cycle, and forms the output's sum from the unclamped
integral, beside the integrator's clamp; both give the same codes as before (section 3.5, the gains
bench). The die grew from 457 030 um2 on commit 304685e: the floorplan is sized at 55 % from the netlist
after synthesis, 325 231 um2 of cells here against about 225 000 then, while the routed cells grew only
from 253 474 um2 (not traced further). The input delay is not loose for the TDC word, because in lock FB
follows REF by 16 taps (about 0.9 ns at typ, more at slow) and the samplers settle after it. Outside lock,
FB can fall anywhere in the period, and a word that changes less than the path's delay before REF's rise
but before the stale window (1.9 to 4.8 ns after FB) is read before it has settled through the filter; no
timing check covers that case.

The run before it, on commit 304685e (`signoff sim signoff/dumaq.toml flow` by hand, two cores, 74.1
minutes), read -1.557 ns of setup slack at slow on the TDC word's path (18.05 ns where 16.50 were left),
hold 0.097 ns at fast, no router violations, 23 862 cells, 253 474 um2 and 4.53 mW.

The power is vectorless. The clock tree and the registers' clock pins, 3.9 mW of it, switch every cycle
whatever the data; the architecture's budget for the logic is 1 mW. The loop bench's power (the
transistor loop, 7.27 mW at typ with the extracted div2) does not contain the logic's.

#### Hop sequences and the supply

Six cases step one loop between operating points, each timing every hop from its DIVIDE write to the
later of LOCK and the output's own 1 us count within 100 ppm (tb/logic/sequence.py; the model runs time
their hops the same way). hop_sequence_typ, _slow and _fast start cold at M = 5 and hop to 6, 7, 8, 9 and
10, then 10 to 5, 5 to 10, and down by one to 5. hop_sequence_supply_typ, _slow and _fast start cold at
M = 7 and hop to 8; the supply then drifts 20 mV in from the corner's own over 10 us (typ 1.20 to 1.22 V,
slow 1.14 to 1.16 V, fast 1.26 to 1.24 V), the loop hops to 9 and 10, the supply steps to the range's far
end in 1 us, the loop hops to 5 and 6, the supply steps to the other end in 1 us, the loop hops to 5 and
10, the supply steps 20 mV back in over 1 us, and the loop hops to 9. Each hop must relock within the
specification's 4 us (the extreme hops are held to it too), run SEARCH and no COARSE, NORMALISE or GAIN,
lock in a band that reaches 2 M f_REF within the fine range at the supply in force, keep NORM and the four
gains, and hold lock within 100 ppm for the next 100 REF cycles. After each supply change the loop must
lock again at the same M within 60 us and hold it, the code that it holds must put the DCO, moved by the
supply, within 0.5 % of 2 M f_REF (the supply moves it by 2.6 to 20 %), and after a recalibration NORM must
be within 5 % of the TDC's step at the new supply.

The supply's effect comes from the supply bench (`make supply CORNER=C`, benches/supply.py), which runs
the dco bench's single-code deck at the bands for M = 5 to 10 and the loop bench's tap-delay deck at 1.14,
1.20 and 1.26 V with the corner's process and temperature, the current reference on the same supply. Its
figures are in model/supply.py and the results table (section 2). The harness applies them to the plant
each REF cycle: the DCO's frequency by the shift measured at its frequency (linear in the supply and over
log frequency between the bands), and the TDC's step. The fine DAC's span moves with the band's frequency,
and the supply's effect on the logic's timing is not modelled.

All 73 cases pass in 1.6 to 1.8 minutes (bench `logic`, by hand on commits 39b1c0b and 4417d26, the same
figures); the 67 earlier cases print the figures that they printed on commit 95940c2. The one-step hops
relock in 1.96 to 2.96 us; the extreme hops take 2.10 to 2.96 us, with one more window of search when the
cap model's prediction from the far band lands one band off (10 to 5 at typ: bands 24 and 25 measured
after 50). The hop from 8 to 9 after the 20 mV drift takes 2.68 to 2.78 us against 2.10 to 2.24 us in the
sequences without a drift: the drift, tracked in lock by the fine code (963 to 379 at typ, 380
expected), left the cap model's scale 3 % stale, and the search measured its way to the right band. Every
supply step of 1 us dropped lock and recalibrated, relocking in 7.58 to 8.48 us, the 20 mV steps
included, although their shift lay inside the fine range (doc/failures.md, section 4, item 15).

| case | worst one-step hop, us | extreme hops, us | supply changes |
|---|---|---|---|
| hop_sequence_typ | 2.90 | 2.92 (10 to 5), 2.16 (5 to 10) | |
| hop_sequence_slow | 2.30 | 2.12, 2.16 | |
| hop_sequence_fast | 2.96 | 2.16, 2.10 | |
| hop_sequence_supply_typ | 2.96 | 2.82, 2.22 | +2.99 % held; -12.00, +18.97, -2.83 %: lost, relock 7.58, 8.18, 7.82 us |
| hop_sequence_supply_slow | 2.78 | 2.92, 2.16 | +3.25 % held; +16.24, -15.71, +3.35 %: lost, relock 7.58, 7.72, 7.66 us |
| hop_sequence_supply_fast | 2.94 | 2.96, 2.10 | -2.63 % held; -14.01, +18.28, -2.71 %: lost, relock 8.48, 7.76, 7.66 us |

Each new case was run once on scratch copies of commit 5faf780 that lack one feature (copies outside the
project, each patch headed as a deliberate test bug; no patch in tests/faults), with the whole logic bench
and, for the model runs, tb/logic/test_model_runs.py at the typical corner's committed table and noise:

| copy: without | logic bench on the copy | model runs on the copy (typ) |
|---|---|---|
| band re-selection in a hop (a DIVIDE write in LOCKED goes straight to ACQUIRE in the band it was locked in) | 19 of 73 fail: the six sequences (one-step hops 9.8 to 10.7 us through a timeout, COARSE, NORMALISE and GAIN), the ten one-step hop_m cases, hop_m5_to_m10, acquire_timeouts_cleared_by_lock, hop_without_search_slow; hop_m10_to_m5 passes in 10.08 us, because no relock limit holds an extreme hop there | both fail: every hop runs the calibration, relock 10.56 / 10.58 us |
| the supply's effect on the plant (the harness leaves the DCO and the TDC where they are) | 3 of 73 fail: hop_sequence_supply_typ, _slow and _fast, the held code 2.7 to 20.2 % off 2 M f_REF at the new supply and bands that do not reach the target | model_sequence_supply fails the same way; model_sequence passes (it has no supply step) |
| the search's count window (SEARCH takes the cap model's first prediction unmeasured) | 1 of 73 fails, cal_fail_search_m5, an earlier case; every new case passes, with hops of 1.48 to 2.30 us | both pass, 1.66 / 1.64 us one-step, 1.62 / 1.70 us extreme |

The last copy is a miss of the cases, not of the product: on these tables the cap model's first prediction
lands in a band that reaches the target on every hop, the 20 mV drift's 3 % stale scale and the extreme
hops' far predictions included, so no case tells a measured search from an unmeasured one, and the
measured one spends 0.4 to 0.7 us more on each hop. On that copy the slow corner's 10 us drift dropped lock
and recalibrated twice (16.52 us), because the unmeasured band left the fine code nearer its rail; the case
accepts a recalibration after a supply change, so it passed.

The model bench runs the same two sequences as model_sequence and model_sequence_supply
(tb/logic/test_model_runs.py) at its own table and noise, the second with the supply's shifts in
$MODEL_SUPPLY, which the model bench does not yet measure (without them the case fails).
By hand on commit 5faf780 (tb/logic/test_model_runs.py through the model bench's logic_runs, the typical
corner's committed table and its DCO noise, REF at 1 ps rms, $MODEL_SUPPLY from model/supply.py), no case
failed: model_sequence's one-step hops relocked in 2.08 to 3.00 us (10 to 9 the worst) and its extreme hops
in 2.92 and 2.18 us; model_sequence_supply's in 2.24 to 2.74 us and 2.86 and 2.18 us, its 20 mV drift held
in lock and its three 1 us steps recalibrated in 7.40 to 7.82 us. These are not the model bench's figures:
the bench lists neither case yet. With lines proposed for it (the two cases in its lists, the supply bench's
measurement at its corner passed as $MODEL_SUPPLY, relock_us over the single hops and the sequences'
one-step hops, and extreme_relock_us), the model bench on a scratch copy of commit 2fb2b03 at typ
(DUMAQ_JOBS=1, schematic) printed relock_us = 2.940 (model_hop_m10_to_m9; the sequences' worst one-step
hops 2.92 and 2.88 us), extreme_relock_us = 2.820 and logic_run_failures = 0, with jitter (8.91 ps),
bandwidth (1.729 to 2.397 MHz), peaking (1.09 dB) and start-up (8.54 us) within their limits, in 20.93
minutes (134 DCO runs).

The whole transistor loop goes through a hop too (`make hop CORNER=typ`, benches/loop_hop.py, recorded in
doc/loop_runs.md). The loop bench's host starts the loop in bypass at M = 10, as the whole run's phase start
does (preset band forced during SETTLE, the DCO sweep's fine code for 1 GHz, NORM and the gains from the
measured tau and DCO gain, FB placed at the lock point at the first read); at REF cycle 12 it writes
CONTROL with the bypass alone, lifting the band's forcing so that the search's band applies, and at REF
cycle 62, after lock (about cycle 52 in the logic bench), DIVIDE = 9. The host takes one write a REF cycle
from reset and holds 64, so the cycles between are writes to the unused address F, which the logic ignores.
The split's start in lock is not used: its trim is the deck's own bus write at REF cycle 9, and the host's
writes hold the bus until their last, so no host write can follow it; its forced band and narrow gear
would also keep the hop's search and wide gear out. The deck (benches/decks/loop.sp, stop mode 2) stops 30
REF cycles after the relock; the bench times the relock from the logic's trace and, on the I phase's
edges, to 100 ppm. The hop's run spans about 4.2 us. At the whole loop's 104 000 time points a microsecond
(its phase start, 219 159 points in 2.1 us) and about 25 ms of a core a point for 983 MOSFETs that is about
3 core hours; on this machine with every core busy it ran at 57 to 80 minutes a simulated microsecond,
about 5 hours. The cold start (`make cold-start`, no host write, so reset's SETTLE of 1 us, the band search
at M = 10, normalisation, gain calibration, the search for M and acquisition) spans about 8 us, 6 to 10
core hours, over the 3 hours of wall that a run here may take, and was not started: it was run as a short
test only.

The hop at typ (`make hop CORNER=typ` with DUMAQ_JOBS=1, started on commit 39b1c0b at 09:09 UTC, the extracted div2, one core beside other
runs) ran at 57 to 80 minutes a simulated microsecond. Its ngspice was stopped by hand at 2.91 us simulated after
180 minutes of wall, to give CI's run its cores (its relock was then about an hour of wall away at that
rate); doc/loop_runs.md records it as failed, and no relock was reached. Its trace shows the loop locked at
0.98 us (REF cycle 49), DIVIDE taken at REF cycle 62 (1.241 us), SEARCH measuring band 50 and then band 48
for 0.6 us each, and ACQUIRE in band 47 from 2.461 us, 61 REF cycles after the write. The first four reads
of ACQUIRE were 0 (FB ahead of REF) and drew the fine code from 1024 down to 586, then eleven reads sat at
the line's end (code 32) while the wide gear ran it up to 1790, and the reads were coming back (31, 24, 17,
12, fine 1433) when the run ended, 1.67 us after the write. The logic bench's plant in the same hop from
lock (hop_m10_to_m9) enters ACQUIRE in band 47 after the same 61 cycles, reads 8, 0, 0 and 2, draws the fine
code to 636, sits at code 32 for eight reads with the fine code up to about 1650, and locks 2.44 us after
the write. The 100 ppm count on the I phase's edges needs the waveforms, which the deck writes only at its
end, so none was measured. A second run (about 4.5 hours at that rate) was not started.
The cold start's short test (`STOP_US=0.3`, started on commit 5faf780, 17 minutes) ran to 0.28 us in reset's
SETTLE, band 32, and stopped as a short test does, before the divider's release; doc/loop_runs.md records it
as failed. Neither the band search nor any later step of the cold start has run on transistors.

### 3.6 The dco and tdc benches

`benches/dco.py` (bench `dco`, `make dco CORNER=...`) measures every band at fine 0 and 2047 and the band
nearest 1 GHz at fine 1024. The bands run eight to a deck (benches/decks/dco_bands.sp): the ring starts
once from its operating point in the block's top band, runs 10 periods there uncounted, steps through the
block in reflected Gray order, so that each step changes one band bit, and ends on the top band again,
which is counted there: no count follows the operating point, where the plates switched out start off
their level. Each band is held for its settling, one period after a capacitor is switched in or bit 0's
is switched out, two after bit 1's and four after bit 2's (a plate switched out reaches vmid through its
hold gate), and its frequency is the count of CK's rising edges over the next 3.1 periods. The mid-scale
point has a run of its own, counted after 30 periods. The time step is a 50th of the block's shortest period, estimated from
the bands already measured; the first block starts from a guess with 30 % of margin both ways, and a block
whose estimate missed (fewer than three edges, fewer than 50 steps a period, or a settling shorter than
planned) runs again on its measured periods. That makes 17 runs a corner against 135 runs of one code
each from its own operating point, which spent most of their time in the ring's first periods. The band
table keeps the mid-scale point of that one band; model/make_tables.py measures the others itself. The
figures against the earlier bench's (schematic; earlier: CI's runs of commit b970614, clean clone, eight
runs side by side; new: by hand on a work branch before its merge, one core of a machine shared with other runs):

| corner | bench | fout_lo_mhz | fout_hi_mhz | overlap_min_pct | step_max_pct | kdco_ppm | minutes |
|---|---|---|---|---|---|---|---|
| typ, 27 C | earlier | 157.89 | 971.91 | 62.44 | 3.950 | 48.87 | 10.3 |
| typ, 27 C | new | 157.97 | 973.53 | 62.49 | 3.963 | 49.09 | 2.87 |
| slow, 125 C | earlier | 112.88 | 693.03 | 29.26 | 5.412 | 35.43 | 10.1 |
| slow, 125 C | new | 112.94 | 692.72 | 28.84 | 5.435 | 35.44 | 2.98 |
| fast, -40 C | earlier | 230.06 | 1391.60 | 78.21 | 2.905 | 61.70 | 10.2 |
| fast, -40 C | new | 230.20 | 1394.62 | 78.06 | 2.959 | 61.80 | 3.16 |

A band's frequency in simulation is defined to about 0.2 %: a plate switched out settles to vmid with
R_hold C of 10 to 30 ns, and it starts off its level at the operating point too. Against runs of single
codes held 120 ns (their last 12 periods; eight codes at typ, 27 C), the earlier bench read 0.02 to
0.17 % low, as it counted from about the fourth period after its operating point, and this one reads
0.00 to 0.13 % high; at fast, -40 C four codes around the least overlap read 0.13 to 0.21 % low on the
earlier bench and 0.08 % low to 0.13 % high on this one. Band by band the two benches differ by 0.05 to
0.18 % rms (0.41 % at most); the earlier bench's own count differs from its runs' last four periods by
nearly as much (0.05 to 0.12 % rms, 0.38 % at most). The least overlap and the largest step come from
the same pair of bands in both. Through a span of about 10 % such differences reach about half a point
of overlap and 1 % of K_DCO. The six other corner and temperature pairs were run on a version that
counted each block's top band after the operating point (2.3 to 2.6 minutes each); it read that band
0.1 % low, which took the least overlap at fast 1.4 to 1.7 points under the earlier bench's, and the
other figures within 0.7 points of overlap and 0.2 % of frequency.

`benches/tdc_check.py` (bench `tdc`, `make tdc-check CORNER=...`) runs its two decks once each. Their
transient used to sit both in a `.tran` line and in the control section's `run`, and batch ngspice then
ran each deck a second time after the control section, whose results nothing read: half the bench's time.
Its figures are those of the earlier runs, by construction and as run at typ (step 56.92 ps, span
1.8214 ns, sel_ck error 0.18 %, no held word changed, no counter error, no stale read missed; 9.6 minutes
by hand on a work branch before its merge on a shared machine). Two further cuts were run at typ and left out because they move the step: CK as a smooth
source instead of a pulse (7.1 or 6.4 minutes: the pulse's corners set a third of the line run's time
steps, and without them the line's own step read 1.5 to 1.7 % longer, three or four sweep codes one lower
and the fit's step 0.4 to 0.8 % longer), and with it the stale probes after the sweep's own late FBs
instead of a 1.0 ns FB each (35 REF cycles instead of 49, 5.9 minutes: sweep cycles that follow a probe,
whose word is near code 0, read up to one code lower than after their neighbouring sweep point, and the
fit's step came out 3.5 % longer). Both would need the step limit and the line's pattern dependence
looked at first. `python3 benches/tdc_check.py --hold` runs the first FB and the sweep only (21 REF
cycles, no stale probes, no sel_ck run) and prints the held-word figures: 2.4 minutes at typ with no held
word changed, and with the planted fault tdc_no_regeneration held_errors = 3 in 1.7 minutes (the whole
bench on the same patched copy: held_errors = 3, 5.5 minutes; by hand on a work branch before its merge). The bench
`tdc_hold` runs it at typ for the row tdc_hold_typical, the row that the planted fault tdc_no_regeneration
is aimed at, so that the faults stage runs this short deck once instead of the whole bench at three
corners. By hand at typ on commit d3c1167's tree it read held_errors = 0 in 5.49 minutes, and 3 in 3.03
minutes on a copy with the fault, on a day when this machine ran it about twice as slowly as above.

### 3.7 The divider bench

`benches/div_bench.py` (bench `div`) runs benches/decks/div.sp: the schematic reference and DCO drive div2
as in the assembly (its wire loads on the ring's output, the phases and the taps, each tap carrying divm's
clock input and the TDC counter's clock gates, CK's copy the TDC's input), and each phase drives an output
buffer into 0.5 pF; 308 MOSFETs (293 before the clock buffer's hold). Every run tunes its own DCO to 1 GHz inside its one transient, so a
mismatch sample is tuned on its own mismatch: the ring starts at once from an operating point with its
output held high, at the band that a rough guess by process gives (dco.GUESS_HZ) and fine 1024; over 8
periods from 2.3 ns the deck reads its frequency, picks the band by the band model and a fine code by the
design gain of 48 ppm per LSB, and writes them through the register's drivers at 15 ns; two more readings
(at 25 and 45 ns, each 10 ns after a write) move the fine code by the gain that the readings give, the last
write at 55 ns. The first reading is 2 to 4 % off the settled frequency (the band plates start off their
level at the operating point), so the band picked can be one from the nearest; the two corrections absorb
it. The duty corrector settles meanwhile, so the search costs no time of its own. The figures are taken over
132 to 148 ns at 20 ps steps: quad_err_ps at the output buffers (the clock-buffer bench's rounds,
div_check.quadrature_error), quad_ports_ps at div2's ports, duty_min_pct and duty_max_pct of the buffered
phases, ck_duty_pct at div2's CK copy port (after its two inverters, so about 1 % lower than the clock
buffer's own CK at slow; no row reads it), f_dco_mhz and f_err_pct over the window, and the search's three
readings. Only div2's ports and the deck's own nets are probed, so the extracted block runs unchanged. A run
tuned more than 0.5 % off 1 GHz fails.

The window's start was measured (`--trace NS` prints the figures over 16 ns windows every 4 ns): without
mismatch quad_err_ps came within the 0.3 ps that it wanders by later from 67 ns at typ, 75 ns at fast and
91 ns at slow, with the ring started from its output held low about 40 ns later; under mismatch slow's worst
sample read 15.9 ps from 96 ns and 14.0 to 14.2 ps from 131 to 183 ns, so the window starts at 132 ns. Since
the duty corrector's hold (doc/failures.md, section 2) the corrector starts only when its detector
releases, 20 to 54 ns after the ring runs: without mismatch at slow quad_err_ps came within 1.3 ps from
127 ns against 87 ns before (--trace, schematic, by hand on a work branch); the window has not been
measured again under mismatch. 10 ps
steps read quad_err_ps up to 0.4 ps lower than 20 ps steps at slow, the duties within 0.03 %, at twice the
time points. A run is about 7 900 time points (293 MOSFETs at about 16 us a MOSFET a step: 0.6 minutes of
a core, and the operating point): 0.75 to 1.07 minutes of a core at slow and 0.81 to 1.17 at typ under signoff with three runs side
by side on a machine shared with other runs (0.54 to 0.63 for the 112 ns runs alone). At the specification's 93 runs
that is about 80 to 90 core minutes on the schematic div2, and about 1.0 to 1.5 on the extracted block with the
duty corrector's hold (signoff sim at typ, by hand on the main line): the bench is listed in signoff/dumaq.toml
with 30 samples at every corner, and `make div-bench` runs it at one corner. On the schematic div2, by hand without
mismatch (96 ns window, on a work branch before its merge) quad_err_ps read 1.17 / 1.27 / 1.63 ps at typ / slow / fast,
the phases' duty 49.43 to 49.59 / 49.33 to 49.52 / 49.56 to 49.72 %, the DCO 0.075 / 0.017 / 0.038 % off
1 GHz, in 0.62 / 0.54 / 0.63 minutes of a core. Over 30 samples (`signoff sim signoff/dumaq.toml div
--corner C --samples 30`, schematic, this branch) the window from 132 ns gave at slow quad_err_ps 0.80
to 14.00 ps (sample 1; sample 29 14.0), the phases' duty 48.75 to 49.99 %, CK's copy 47.69 to 49.12 %, the
DCO within 0.15 % of 1 GHz; at typ 0.98 to 11.02 ps (sample 13), the duty 48.98 to 49.95 %, CK's copy 48.56 to
49.55 %, the DCO within 0.19 %. The earlier window from 96 ns gave at typ 0.79 to 10.97 ps (sample 29),
duty 48.98 to 49.95 %, and at fast 1.71 to 8.12 ps (sample 13), duty 49.20 to 49.96 %, the DCO within
0.19 % and 0.14 %; at slow it read 15.94 and 15.82 ps (samples 29 and 1), unsettled. The worst samples
differ from the clock-buffer bench's (its 9.5 / 12.0 / 7.8 ps): a seed need not draw the same mismatch
for div2 in a deck that holds other devices before it, and here the DCO's ring output drives it.

Since the duty corrector holds while the clock is stopped, the deck starts the corrector's integrator with its
detector released (benches/decks/div2_start_*.inc, as the clock-buffer bench does): from the operating point,
where CK is stopped, the detector held the integrator wherever the operating point had left it until its
release, 54 ns after the ring ran at slow, and at slow the window from 132 ns read 7.7 to 31.5 ps over 30
samples, CK's copy down to 45.5 % (extracted, by hand on the main line before its CI run). On the drawn
block the integrator starts where it settles without mismatch at the run's process, supply and
temperature (benches/decks/div2_start_drawn.json, written by benches/div2_start.py, `make div2-start`,
from 240 ns runs of the clock-buffer bench's deck and a second run of 96 ns from there that must move the
nodes by under 5 mV; the benches print where the nodes stand over each run's last 48 ns, div2_vc_end,
div2_o1_end and div2_m_end).

The hold switch's redrawing (DUMAQ design failures, section 7, item 9) changed what this bench reads at slow.
With the hold switch a single 0.3u NMOS, near cut-off at slow, the corrector settled only after about
220 ns and rang with a period of about 100 ns, so the window read its transient: sample 5 at slow read
17.8 ps from 59 ns, 7.9 from 83 ns, 18.2 from 131 ns and 13.0 from 220 ns on. With the NMOS and PMOS
pair the figure stays within 1.7 ps of where it settles from 103 ns and within 0.6 ps from 132 ns, and
settles at 4.8 / 6.2 / 6.4 ps without mismatch and in samples 5 and 29 (--trace 260, extracted, by hand
at commit c6d694a). Over 30 samples at slow (the window from 132 ns, extracted, by hand at commit bc0cb14,
benches/div_bench.py with signoff's seeds) quad_err_ps read 1.35 to 16.64 ps: sample 30 16.64 (9.99 at
div2's ports), sample 15 14.77, sample 27 13.84, the rest at most 13.0; the phases' duty 49.08 to
50.55 %. The quadrature row is still missed at slow after the third attempt; the output buffers add up
to 6.6 ps to div2's ports in those samples (DUMAQ design failures, section 7, item 6: the kit draws each
device instance's length with a 2 nm sigma whatever its width).

That corrector still rings, and the window from 132 ns reads its swing: sample 30 at slow read 31.9 ps
from 55 ns, 10.1 from 83 ns, 17.0 from 115 ns, 14.6 from 159 ns and 15.3 from 183 ns (--trace 200,
extracted, by hand at commit aee9e4a), a period of about 75 ns, and CI's 16.64 ps was near a peak. With
the integrator at 240 fF the same sample fell without a swing and read 14.9 to 15.1 ps from 107 ns on,
and the quadrature row was met over 30 samples at every corner by hand (11.62 / 14.99 / 9.86 ps), but
that integrator failed the DCO's drift row and was withdrawn (DUMAQ design failures, section 7, item 10).

The specification's rows are judged here on the extracted div2 (layout/div2.py, doc/div2_layout.md). The
first drawing missed quadrature (the clock-buffer bench read 8.0 / 10.9 / 5.7 ps at typ / slow / fast
without mismatch and 25.7 ps worst of 30 samples at typ); the second, with one latch drawn once and placed
twice, mirrored, and sized for its extracted load, reads 2.50 / 3.88 / 2.85 ps without mismatch on the
clock-buffer bench (by hand on the main line). The divider bench at slow read 3.2 to 18.2 ps over the first
20 of its 30 samples (signoff sim, extracted, by hand on the main line; the run was stopped there), sample
5's 18.2 ps being 10.8 ps at div2's ports and the rest in the output buffers, so the quadrature row is
missed at slow on this second attempt and stands in signoff/pending with the figure of CI's run; its
history is in doc/failures.md, section 7, items 4 and 6.

### 3.8 The div2 hold bench

`benches/div2_hold.py` (bench `div2_hold`, configuration div2) drives div2 as the div2 bench does (0.8 V
swing through 200 ohm, 60 ps edges, 1 GHz, the four phases on output buffers into 0.5 pF) and stops the
clock twice: after 200 cycles it stays high for 1 us, restarts with a fall, runs 200 cycles, stays low for 1
us and restarts with a rise for 200 more (benches/decks/div2_hold.sp; the control section stops the pulse and
restarts it by its next edge). CK follows the input; the master latch (I, IB) is transparent while CK is
high and the slave (Q, QB) while it is low, so an I change follows an input rise and a Q change an input
fall. The bench times each I change from the last input rise before it and each Q change from the last fall,
both for the running delay and for the first change after each restart (I from the first rise after the
restart, Q from the first fall). The delay may so exceed the 500 ps half period, as it does on the extracted
block at slow: paired with the last input edge of either sign, as the bench first did, it read 175 ps there
and counted both restarts late (hold_errors = 2, signoff sim at commit 772871b). hold_errors counts an
output more than 5 % of VDD from its rail during a stop (from 5 ns after it), a held state that is not two
complementary pairs, a first change after the restart that is not the next state of I, Q, IB, QB or does not
follow the first input edge of its sign by the divider's delay measured before the stops (within a quarter
input period), and a running stretch that is not a correct divide-by-2 (the div2 bench's check).
restart_quad_ps is the quadrature spacing error at the output buffers' outputs over the whole I cycles of
the first 20 ns after each restart, the worse of the two restarts, by the clock-buffer bench's edge code
(benches/div_check.py) against the 2 ns output period; restart_quad_ports_ps is the same at div2's ports,
and restart_ck_duty_min_pct and restart_ck_duty_max_pct give the duty of div2's CK copy port over the same
windows. The duty corrector starts where it settles without mismatch at the corner (div2_start.inc, as in the
clock-buffer bench, section 3.7) and its 200 running cycles before the first stop let it settle; running_quad_ps is the same figure over
the 20 ns before each stop, for reference. The deck's largest step is 20 ps, 50 a clock period, in the stops
too: with a 1 ns step the restart figures moved by up to 6 ps (at slow, 88.5 ps against 91.7 at 10 ps, on the
first drawing). A corner takes 5.6 to 6.2 minutes of a core.

On the first drawing, whose corrector ran to a rail while the clock was stopped, the restart figures were
53 to 89 ps (62.6 / 88.5 / 52.6 at typ / slow / fast, CK's copy 44.8 to 56.4 % after the restarts;
hold_errors = 0 with the present pairing and delays of 485.6 / 654.1 / 355.9 ps; signoff sim, on a work
branch before its merge, the bench's earlier 24-cycle stretches and 1 ns steps). With the corrector's
hold (doc/failures.md, section 2) on the second drawing, extracted, by hand on the main line before its CI
run (`signoff sim signoff/div2.toml div2_hold --corner C`):

| corner | hold_errors | delay_ps | restart_quad_ps (after the fall / the rise) | running before the stops | run |
|---|---|---|---|---|---|
| typ | 0 | 458.0 | 3.8 (2.65 / 3.82) | not printed | 200-cycle stretches, the corrector from the operating point |
| slow | 0 | 629.1 | 10.0 (3.53 / 9.99) | 4.00 / 4.21 | 200-cycle stretches, the corrector from div2_start.inc |
| fast | 0 | 330.4 | 3.2 (3.24 / 1.98) | not printed | 200-cycle stretches, the corrector from the operating point |

The outputs held within 0.002 mV of their rails through both stops. At slow the restart after the stop low
reads about 6 ps over the running figure, the restart after the stop high none; on the schematic (a copy of
the deck by hand, doc/failures.md, section 2) both restarts read as the running phases did. CI's run of commit 2deba5b read
restart_quad_ps 3.8 / 10.0 ps and running_quad_ps 3.1 / 4.2 ps at typ / slow; at fast its bench stopped with "waveform time
does not increase": the deck's resume after a stop may write the stop's time point twice, which the bench
now drops (benches/div2_hold.py, strictly_increasing, with two tests); that run's fast waveform judged by
the present code reads hold_errors 0, restart_quad_ps 2.8 and running_quad_ps 3.1 ps. Only div2's ports, the buffers' outputs and the
deck's own nets are probed. Its rows, hold_errors (max 0) and restart_quadrature (restart_quad_ps, max
15 ps), are the project's own in signoff/div2.toml.

## 4. Running it

The tools are the machine's: ngspice 45 with XSPICE `d_cosim` and Icarus Verilog (`ivlng`), the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off
command that this project needs. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Both commands below install the Python packages of `requirements.txt` first, once, on a fresh machine.
The main job, the whole transistor loop at the typical corner with its figures (its last run took 109 minutes
beside CI's load, section 3; it prints its progress every minute):

    make loop

The tests and sign-off, as continuous integration runs them (`make test` alone runs the quick tests):

    make check

It runs both sign-off configurations side by side (section 4.1); on this machine's 8 cores it took 67
minutes at commit 04bcd6d.

`make dco CORNER=slow`, `make div-check`, `make divm-check`, `make tdc-check`, `make iref-check`, `make dco-noise`,
`make dco-start`, `make dco-linearity`, `make supply` and `make model` run single benches at one corner.
`make hop CORNER=typ` and `make cold-start CORNER=typ` run the whole transistor loop through a hop and a
cold start (section 3.5; about 3 to 5 and 6 to 10 core hours), and `STOP_US=T` ends either early as a
short test. `make flow` takes the logic
through OpenROAD-flow-scripts (about 56 to 75 minutes on two cores, `FLOW_CORES` to change them) and `make
flow-png` draws doc/flow_layout.png from its GDS.

### 4.1 Continuous integration and its time

`.ci/run` checks the tools, installs the Python packages and calls `make check`: the quick tests, then
`signoff run -j 9 signoff/dumaq.toml` with `signoff run -j 2 signoff/div2.toml` beside it (`CORES` and
`DIV2_CORES`; `CORES` is the machine's cores and one more), so that CI's time is not the sum of the
two. Each planted fault is aimed at a row at the typical corner alone (bandwidth_low_typical,
tdc_hold_typical), so that the faults stage runs one model bench and one short TDC deck instead of six
of the longest runs. div2's output
follows dumaq's, both exit statuses are printed, and `make check` fails if either run fails. After it,
pass or fail, `.ci/run` lists the last `minutes = ` line of every bench run's log, or says that a run
printed none, and then each bench's runs, longest run and sum. Every bench prints its whole minutes last.

CI's run of commit d3c1167 on a clean clone beside ../shared (started 04:34 UTC on 2026-12-27, empty HOME,
the Python packages in build/venv, nothing else on the machine) took 128 minutes and exited 0: dumaq SIGNOFF
OPEN (spec stage 7200 s, 54 of 58 items passed, the four that failed all in signoff/pending; faults stage 3
of 3 in 402 s) and div2 SIGNOFF PASS (its spec stage 1961 s). Each of the 58 rows' figures in dumaq's
report.json, and each of div2's, equals that of the run of commit 45e72a8 below (the same circuits, decks
and seeds); the two new rows read 1.807 MHz and 0. The planted faults, now aimed at rows at
the typical corner, took 6.6 minutes (the model bench under fine_dac_top_bit) and 3.1 (the TDC's hold deck
under tdc_no_regeneration) against 14.3 and 12.3 for the longest of six runs before. The spec stage grew
from 105.9 to 120 minutes on the same work, with all eight cores busy throughout (user time 975 minutes):
the dco bench's nine runs took 8.2 to 9.5 minutes against 6.0 to 7.1 the evening before and at most 4.5 in
the run of commit 04bcd6d, and `tdc_check.py --hold` at typ by hand 5.49 minutes against 2.4 (section 3.6).
Side by side is not the cause: eight copies of the divider deck (60 ns) took 22 % more core time each than
one alone and 24 copies 32 %, the same throughput on the eight cores. The divider bench's 90 runs were
started by 36.8 minutes, the loop's three corners ran from 37.6 to 38.5 minutes to 80.2 / 85.0 / 93.1 at
slow / typ / fast, dco_start's runs from 45.5, 53.5 and 60.6 to 111.2 to 114.3 (under `nice -n 19` behind
the loop),
and the clock-buffer bench's 153 runs from 96.3 to 120. Sums of each bench's minutes: div 287.4, dco_start
177.4, loop 144.4, model 142.2, ckbuf 134.0, dco 79.4, tdc 77.6, div2_hold 41.1, logic 17.2, div2 16.1,
tdc_hold 9.8, divm 4.7.

CI's run of commit 45e72a8 on a clean clone beside ../shared (started 22:27 UTC on 2026-12-26, empty HOME,
the Python packages in build/venv, nothing else on the machine) took 121 minutes and exited 0: dumaq SIGNOFF
OPEN (spec stage 105.9 minutes, 6351 s, 52 of 56 items passed, the four that failed all in signoff/pending:
quadrature at slow, 16.63 ps in sample 30, and the flow's three rows; faults stage 3 of 3 in 861 s) and
div2 SIGNOFF PASS (its spec stage 1655 s). That is over CI's 90 minutes and its hard limit of 120. Every
bench but the model bench has the circuits and code of commit 04bcd6d's run below, the DCO aside (the dco
bench at typ took 4.01 minutes that day on this DCO and 4.12 on the earlier one, by hand, the two side by
side), and their sums came to 1.5 to 2.5 times that run's (the logic bench's 5.2). Each bench's runs, longest and sum of minutes, against that
run's sums: div 90, 9.50, 237.0 (139.0);
dco_start 3, 59.4, 166.2 (86.0); loop 3, 51.4, 131.5 (67.6); ckbuf 153, 1.05, 129.3 (75.3); model 3,
42.1, 123.7 (78.3); tdc 4, 20.3, 75.7 (30.9); dco 9, 7.09, 58.1 (36.5); div2_hold 3, 11.8, 33.9 (20.5);
logic 19.9; div2 3, 6.82, 12.5 (8.6); divm 7.1 (3.1); under the faults, the model bench 3, 14.3, 38.1
(25.3) and the tdc bench 3, 12.3, 36.9 (15.0). The dco bench alone at typ (by hand on commit 288d322,
nothing beside it) took 3.73 minutes that day against 2.87 to 3.16 by hand earlier (section 3.6). The loop's transistor runs took 31.7 to 47.8 minutes
at priority, its corners 36.4 / 43.6 / 51.4 minutes at slow / typ / fast against 19.6 / 22.6 / 25.4. The model bench's share fell (1.58 times its sum against 1.82 times for
the spec stage): it takes the plant's timing from the committed table (section 3.4). Before that commit,
CI's run of commit 0370291 took 123 minutes (spec 96.4, faults 25.5, exit 0, the same four pending rows
failing; by-hand segment runs shared the machine for about its last 40 minutes), a clean-clone run of
commit 288d322 was stopped by hand after 27 minutes, and the project's CI of commit 288d322 did not finish
within its 120 minutes (doc/failures.md, section 1, items 21 and 22).

CI's run of commit 04bcd6d on a clean clone beside ../shared (started 17:17 UTC on 2026-12-25, empty HOME,
the Python packages in build/venv, nothing else on the machine) took 67 minutes and exited 0: dumaq SIGNOFF
OPEN (spec stage 58.2 minutes, 3491 s, 49 of 53 items passed, the four that failed all in signoff/pending:
quadrature at slow, 16.645 ps in sample 30, and the flow's three rows; faults stage 3 of 3 in 517 s) and
div2 SIGNOFF PASS (its spec stage 991 s, two runs at a time beside dumaq). It differs from commit 134fd6d's
105-minute run in its scheduling alone: every bench but the loop under `nice -n 19` instead of 10, div2's
benches two at a time, and nothing beside it. The dco bench's nine runs ended 4.5 minutes in, the divider
bench's 90 runs were all started by 18 minutes, and the loop bench started at 18.2 minutes; its corners
took 19.6 / 22.6 / 25.4 minutes at slow / typ / fast (33 to 43 in the run of commit 134fd6d); dco_start's
three runs, started beside the loop, took 27 to 30 minutes each, and the clock-buffer bench's 153 runs
filled the cores at the end. Each bench's runs, longest and sum of minutes:
div 90, 6.04, 139.0; dco_start 3, 29.7, 86.0; model 3, 26.2, 78.3; ckbuf 153, 0.64, 75.3; loop 3, 25.4,
67.6; dco 9, 4.5, 36.5; tdc 4, 9.7, 30.9; div2_hold 3, 7.2, 20.5; div2 3, 4.7, 8.6; logic 3.8; divm 3.1;
under the faults, the model bench 3, 8.5, 25.3 and the tdc bench 3, 5.2, 15.0. Every figure of the
divider's, clock-buffer and hold benches equals that of the run of commit 134fd6d (the same circuits and
seeds).

CI's run of commit b7fc122 on a clean clone beside ../shared (started 16:14 UTC on 2026-12-25, nothing
else on the machine; the duty corrector's integrator at 240 fF, the divider bench's window from 104 ns,
the clock-buffer bench's at 48 to 64 ns, the niced benches at `nice -n 19`) ended dumaq's spec stage in
56 minutes (3339 s) with FAIL: 49 of 53 items passed, the flow's three pending rows and dco_drift_enable
at slow (127.6 ppm against 50; DUMAQ design failures, section 7, item 10). The dco bench's nine runs
ended 4.4 minutes in, the divider bench's 90 were all started by 15.3 minutes, and the loop bench started
at 15.7 to 16.9 minutes; its corners took 19.7 / 23.1 / 25.7 minutes at slow / typ / fast (against 33 to
43 under `nice -n 10`), and the clock-buffer bench's 153 short runs ended the stage. Sums of each bench's
minutes: div 114.3, dco_start 92.8 (31.9 the longest), model 79.8, loop 68.5, ckbuf 62.5, dco 37.3, tdc
35.0. The faults stage was stopped by hand after the spec stage had failed, so that run has no total.

CI's run of commit 134fd6d on a clean clone beside ../shared (started 11:17 UTC on 2026-12-25, empty HOME,
the Python packages in build/venv; a whole-loop hop ran on one core beside it for its first 52 minutes and
was then stopped) ended dumaq's spec stage OPEN after 96 minutes (5746 s, 49 of 53 items passed, the four
that failed all in signoff/pending: quadrature at slow and the flow's three rows), and the whole run took
105 minutes (exit 0; dumaq SIGNOFF OPEN, its faults stage 3 of 3 in 520 s; div2 SIGNOFF PASS), over CI's 90 minutes and far over the 75 of the drawn divider's plan. The loop bench started 31
minutes in, behind the dco bench's nine runs and the divider bench's 93 (the locked rows' order), and its
runs took 33 to 39 minutes a corner under the load; the clock-buffer bench's 153 runs, whose window now
ends at 80 ns instead of 64, ran last. The bench minutes are in the table that .ci/run prints after the run.

With div2 keyed as its extraction, the divider bench listed (93 runs of 1.0 to 1.5 minutes of a core) and
the hold bench at 20 ps steps (10 to 28 minutes a corner beside the rest), CI grew. Its run of commit
2deba5b on a clean clone (started 05:28 UTC on 2026-12-25, with `make loop` on one core beside it for its
first hour) ended the div2 configuration at 62 minutes with an error (the hold bench at fast, doc/failures.md,
section 7, item 7, fixed since without a new run), and ended dumaq's spec stage OPEN after 74 minutes (4438 s: every row met but those in signoff/pending),
its faults stage passing (3 of 3) for SIGNOFF OPEN; the whole run took 83 minutes, over the 75 that CI must keep to, and failed on div2.

signoff runs each bench at each corner and mismatch sample as one job, queued in the order of the rows
that first need it: the locked rows, then the project's own in file order. The project's rows put the
longest runs first (dco_start, tdc, divm, then the clock-buffer bench's 153 short runs), so the short runs
fill the cores at the end. The loop bench is the longest path (a preamble of 3 to 7 minutes, then two
transistor runs of about 21 minutes side by side), so it runs at the normal priority and every other bench
runs under `nice -n 19` (under `nice -n 10` until commit aee9e4a, when the loop's transistor runs took 33
to 39 minutes in CI against about 21 alone): the loop's runs keep a core each, and the others share what is
left and fill in after it. Each bench's `minutes` is its run's time-out, over the minutes that a run took
in CI, with room for a niced bench's wait behind the loop: time-outs of about twice a run's time on a
lighter machine stopped the loop bench at fast and the div2 bench at fast in CI's run of commit 8eb88e9,
and the logic bench (12 minutes of a core, queued just after the loop) and div2's benches now have 75.

| bench | runs in CI | minutes a run | run |
|---|---|---|---|
| `ckbuf` | 3 corners without mismatch, 30 samples at each corner and at both crossings (153) | 0.21 to 0.30 (0.4 to 0.6 with 5 ps steps) | `signoff sim signoff/dumaq.toml ckbuf` with 2 samples at typ and at both crossings, one core, on a work branch before its merge |
| `dco_start` | 3 | 14.6 at typ: the search for the code of 1 GHz 1.3 (11 runs), then the two 2 us runs, 6.3 each | by hand on a work branch before its merge, typ |
| `divm` | 3 | 0.76 to 0.94 at typ (six runs, M = 5 to 10) | by hand on a work branch before its merge, typ, twice |
| `div2` (configuration div2) | 3 | 2.0 to 2.2 at typ (22 frequencies of about 6 s each); 13 frequencies at slow and 33 at fast | by hand on a work branch before its merge, typ, twice |

CI's clean-clone run of commit d27f859 (this machine, 8 cores, empty HOME) ended in ERROR after 51.1
minutes: the loop bench stopped at slow and fast in its lock-point vernier (doc/failures.md, section 5,
item 26, mended since), so those two corners freed their cores early. Its stages: spec 42.9 minutes,
faults about 8 (fine_dac_top_bit's model benches 6.4 to 6.6 minutes, side by side; tdc_no_regeneration's
tdc benches 7.5 to 7.9). Each bench's minutes a run, with nine to eleven simulations on the eight cores:
dco 3.8 to 4.7; model 9.6 to 9.9; loop at typ 38.8 (preamble 6.3, the two transistor runs side by side
31.2 and 32.3, against about 21 with the machine less loaded); dco_start 21.9 to 22.3; tdc 12.3 to 13.3;
divm 1.0 to 1.3; ckbuf 0.30 to 0.50; logic 1.2; div2 up to 7.4. The loop bench at typ is the longest path,
and the cores are full for most of the spec stage, so the core time of dco_start (66 minutes), ckbuf (53)
and tdc (51) lengthens the loop's own runs.

CI's clean-clone run of commit 8eb88e9, with the vernier mended and the loop at all three corners, took 65
minutes and ended in FAIL: the loop bench at fast and div2 at fast passed their time-outs (doc/failures.md,
section 5, item 27). Its spec stage took 55.1 minutes and its faults 9.4 (3 of 3 caught). Longest run and
sum of minutes of each bench: loop 46.8 (typ; slow 43.5; fast over 50), 90.3 for the two that finished;
dco_start 27.2, 79.9; tdc 15.5, 60.2; ckbuf 0.52, 56.1 over 153 runs; dco 5.8, 45.0; model 11.4, 33.3.
The loop's transistor runs took 40 minutes there against about 21 alone, and it started 5 minutes late,
behind the dco bench's nine runs, so the spec stage ended with the loop alone on half the cores.

CI's clean-clone run of commit 7d241be, the first with the loop at priority, passed (SIGNOFF OPEN for both
configurations) in 58.5 minutes: spec stage 47.7, faults 10.5 (3 of 3 caught; tdc_no_regeneration's tdc
benches 10.1 to 10.5 minutes a run, fine_dac_top_bit's model benches 8.2 to 8.6). The loop bench took
23.3, 27.5 and 31.7 minutes at slow, typ and fast, its transistor runs 20.0 and 20.6 at slow, as alone.
The niced benches waited behind it: dco_start 36.7 to 38.7 minutes a run, model 25.5 to 25.9, tdc 12.9
to 14.2, dco up to 6.3, ckbuf at most 0.47, and div2 up to 21.1 beside the dumaq run; the clock-buffer
bench's short runs filled the last 12 minutes of the spec stage. Since then the tdc bench runs its
normalisation deck beside its line deck (the same core time), so that its three runs under
tdc_no_regeneration no longer end the faults stage 2 minutes after the model benches. By hand at typ with that change, the bench printed the same 42 figures as in CI's run of 7d241be, in
7.96 minutes (user CPU 10.2 minutes).

CI's time on 8 cores is now set by the core time of what it runs. User CPU minutes of one run at typ, by
hand at commit 5acd617 (five benches side by side): dco_start 14.6, model 12.2, tdc 8.8, dco 3.7, divm 0.9,
ckbuf 0.28, and about 48 for the loop at a corner (two transistor runs of about 21 and a preamble of about
6, from runs by hand). Over the runs CI makes, that is about 345 core minutes in the spec stage (loop 144,
dco_start 44, ckbuf 43, model 37, tdc 35, dco 33, div2 5, divm 3, logic 1) and about 63 under the faults
(three tdc and three model benches): 408 core minutes, or 51 minutes of 8 cores at full use before the
installation and the stages' tails. A CI within 50 minutes would need about a fifth of that work cut, and
with every row run at every corner where it runs today no such cut is left: the DCO's drift rows need
their 2 us at 50 steps a DCO period (at 25 steps dco_start read a drift after enable of 184 ppm at typ,
against 11.1); the clock-buffer bench's mismatch rows need their 150 samples, and a window starting at
32 ns instead of 48 moves a sample's quad_err_ps by up to 0.7 ps at slow; the loop's transistor runs
start in lock only once the DCO has settled after en and the band's setting, which the deck's trim of
the fine code waits for: at slow its frequency was still 360 ppm low 140 ns into the run and came within
100 ppm only after 160 ns (the locked run at slow in CI's run of commit 5acd617), so a trim three REF
cycles earlier would save about a tenth of those runs at typ and fast and nothing at slow. `signoff/pending` lists this as ci_time.

CI's clean-clone run of commit 80c21db, with div2 drawn by `make layout` before sign-off and its own
configuration running DRC, LVS, extraction, toggle_fmax and the hold bench on the drawn block, passed
(SIGNOFF OPEN for both configurations) in 56.4 minutes: dumaq's spec stage 48.5 minutes, its faults 7.4
(3 of 3 caught; the tdc benches under tdc_no_regeneration no longer end the stage), div2's checks 28
minutes beside it (its layout fault caught in 6 s). The loop bench took 25.8 to 34.2 minutes a corner. The clock-buffer bench, still on the schematic div2 and now without the clock
buffer's estimated CK and CKB loads, read at worst 11.06 ps over its 90 samples (slow, sample 16).

The split's REF-offset run now forces the wide gear with a nine-tap step (section 3.4); its length is
unchanged, eleven reads after the offset. By hand with DUMAQ_JOBS=2 and the extracted div2 (typ on commit
178aade, slow and fast on 7ec5e7b, one corner at a time on a machine whose other cores ran other work, a
load of 6 to 8 on 8 cores), the bench took 33.7 / 28.2 / 35.5 minutes at typ / slow / fast: preamble 3.6 /
4.4 / 3.3 (the lock-point vernier in one deck at two places), the run in lock 30.0 / 23.5 / 30.9 minutes
(50 580 / 43 096 / 56 852 time points) and the REF-offset run 30.0 / 23.7 / 32.0 (50 652 / 43 122 / 56 938),
side by side, and the behavioural runs 0.2. Within CI's time-out of 80 minutes for the bench, as before.

The clock-buffer bench steps at most 10 ps (100 steps a period of its 1 GHz input) instead of 5 ps.
Against 5 ps steps, in the nine runs compared (typ without mismatch, samples 1 and 2 at typ, and sample 1
at slow, fast, both crossings, and typ at -40 C and at 1.14 V, 125 C), quad_err_ps moved by 0.07 ps at
most, the phases' duty by 0.011 % and CK's duty by 0.002 % (0.628 against 0.642 ps at typ without
mismatch). With 30 samples (benches/phase_shares.py --groups all, seeds 1 to 30 as signoff's, by hand on
a work branch before its merge) the worst sample at typ, slow, fast, slow at 1.14 V, -40 C and fast at 1.14 V, 125 C, sample
16 at each, gave 9.50 / 11.95 / 7.81 / 12.67 / 10.18 ps against 9.52 / 12.02 / 7.83 / 12.75 / 10.27 ps
with 5 ps steps: the coarser step reads 0.02 to 0.09 ps low, and from 5 to 2.5 ps steps the figure rose
by 0.02 ps more (sample 1, fast, 1.14 V, 125 C). Over the 30 samples CK's duty was 49.85 to 50.07 / 49.85
to 50.09 / 49.87 to 50.07 / 49.86 to 50.09 / 49.84 to 50.06 % and the phases' duty 49.79 to 50.57 / 49.74
to 50.70 / 49.75 to 50.35 / 50.07 to 51.21 / 49.40 to 50.13 %, each within 0.02 % of the table's. The
window stayed 48 to 64 ns then: at slow the duty corrector still rang at 48 ns, and moving the window by 4 ns
moved quad_err_ps by up to 0.5 ps. It moved to 64 to 80 ns with the redrawn hold switch (DUMAQ design
failures, section 7, item 9). The other benches keep their steps: dco_start at 25 steps a DCO period
read a drift after enable of 184 ppm at typ (11.1 at 50 steps), and divm at 25 steps a clock moved its
latency by 12 ps.

### 4.2 Release runs

`signoff run --release -j 4 signoff/div2.toml` at commit 10d84bb (by hand, 2026-12-25, 4 cores, on the
duty corrector's 240 fF integrator, withdrawn since; not run again on the 120 fF one) ended SIGNOFF PASS: lock, extraction, LVS, DRC, the spec stage's four items in 448 s (its worst figures:
toggle_fmax 1.4 GHz, hold_errors 0, restart_quadrature 10.15 ps) and the layout fault. The dumaq configuration has not been run with
`--release`: a release run takes a whole CI run's time, and it allows nothing open, while
signoff/pending still holds rows of the specification.

## 5. Layout of the project

| folder | contents |
|---|---|
| analog/ | the blocks, one subcircuit a file, and the assembly |
| rtl/ | the control logic |
| tb/ | the co-simulation wrapper and the logic's small benches |
| benches/ | ngspice benches, the loop bench and the behavioural stand-ins (benches/behav) |
| model/ | the phase-domain loop model |
| signoff/ | the sign-off configuration, the specification's limits and the pending list |
| tests/ | pytest: measurements, model, logic |
| doc/ | the datasheet ([doc/datasheet.md](doc/datasheet.md)), review table, design failures, plots |
