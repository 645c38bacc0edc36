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
| dco | analog/dco.spice | 164 | three-stage ring starved at both rails by sources and bias diodes at 0.52 um for low flicker, 6-bit cap_cmim band bank whose off plates are held at a local mid level (vmid, about 19 uA), 11-bit steered current DAC whose units carry a fixed share of the ring's own bias current, so its gain per LSB holds across the code |
| ckbuf | analog/ckbuf.spice | 33 | complementary clock buffer, first stage trips at mid-swing; continuous duty-cycle corrector (integrator on the RC averages of CK and CKB moving the mid stage) |
| latch | analog/latch.spice | 12 | the differential static latch |
| div2 | analog/div2.spice | 67 | ckbuf and two latches as a toggle flip-flop, CK copy for the TDC with an equal dummy on CKB |
| divm | analog/divm.spice | 150 | divide-by-M of eight latches, M = 5 to 10 |
| tdc | analog/tdc.spice | 470 | 32-tap inverter line with regenerative latch samplers, stale flag as a level from FB's rise to the end of a replica of the samplers' regeneration, Johnson counter of the divider clock |
| outbuf | analog/outbuf.spice | 8 | tapered inverter chain for 0.5 pF of tile clock tree |
| logic | rtl/*.sv | | TDC decode, error in REF periods, PI filter with wide and narrow gears, lock detector, registers |

## 2. Results

The table below gives the figures measured so far against the specification's limits. Every analog figure
is from the schematic with estimated wire loads; nothing is extracted yet. The run column names the bench
that made each figure. Sign-off runs the same benches in CI and prints its own table in
`build/signoff/dumaq/`.

| figure | limit | typ | slow | fast | source, run |
|---|---|---|---|---|---|
| lowest output frequency, MHz (-40 / 27 / 125 C) | <= 250 | 159 / 158 / 163 | 108 / 108 / 113 | 230 / 226 / 230 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| highest output frequency, MHz (-40 / 27 / 125 C) | >= 500 | 978 / 972 / 985 | 674 / 672 / 693 | 1392 / 1373 / 1361 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| least band overlap, % (-40 / 27 / 125 C) | >= 10 | 64 / 62 / 58 | 39 / 37 / 29 | 78 / 77 / 72 | schematic, bench `dco`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| DCO drift from 200 ns to 2 us after enable / after a one-band step, ppm | <= 50 | 11.1 / 10.7 | 7.7 / 7.2 | 11.0 / 10.8 | schematic, bench `dco_start`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| lock from power-up, phase start, us (release at 0.20 us) | <= 2 | 1.04 | 0.92 | 1.10 | behavioural settling run of the split, bench `loop`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| lock from power-up, phase start, us | <= 2 | 1.061 | 1.08 | 1.040 | whole transistor loop, `make loop-all`, doc/loop_runs.md: slow on the regenerative TDC, typ and fast on the earlier TDC, all on the earlier DCO with the mid-tread read; not rerun since |
| settling to one TDC step after the first read, us (phase / frequency start) | | 0.30 / 0.28 | 0.86 / 0.86 | 0.26 / 0.54 | behavioural settling runs of the split, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| lock from a 2 % frequency error, us | | 1.12 | 1.10 | 1.38 | behavioural settling run of the split, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| locked frequency error, ppm | <= 100 | 0.50 | 5.67 | 0.08 | split's settling run, 200 REF cycles after lock, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures). Ten REF cycles on transistors give 486 / 67 / 192 ppm (ferr_ten_ppm; one tap over that window is 272 / 415 / 189 ppm), split, by hand on this branch (commit 90f6b16, corners one after another, one core each), schematic |
| reference spur at 500 MHz, dBc | <= -35 | -95.7 | -57.2 | -80.4 | ten REF cycles on transistors in lock, split, by hand on this branch (commit 90f6b16, corners one after another, one core each), schematic; the sideband at f_REF/2 -81.1 / -65.8 / -71.1 (no row); -62.4 / -57.8 / -73.5 in CI's runs of commits 1ef2c17 and b6aebec, whose window began six REF cycles after a wide-gear start |
| power at 500 MHz, four outputs on 0.5 pF, mW | <= 20 | 6.55 | 5.44 | 8.13 | ten REF cycles on transistors in lock, split, by hand on this branch (commit 90f6b16, corners one after another, one core each), schematic (analog supply; the logic's power is not included; the row is judged at typ) |
| FB periods not 2 M DCO periods; corrections of the wrong sign | 0 | 0; 0 | 0; 0 | 0; 0 | split, by hand on this branch (commit 90f6b16, corners one after another, one core each), schematic; the correction after REF ten taps earlier +86 / +178 / +43 LSB |
| CK duty at the divider, 1 GHz input, % | 50 +- 1 (budget) | 49.97 (49.85 to 50.07) | 49.95 (49.85 to 50.09) | 49.98 (49.86 to 50.07) | schematic, bench `ckbuf` without mismatch (30 samples in brackets, `signoff sim signoff/dumaq.toml ckbuf --corner C --samples 30`, with the duty corrector); at the crossings 49.86 to 50.09 (slow, 1.14 V, -40 C) and 49.83 to 50.06 (fast, 1.14 V, 125 C) |
| quadrature error at 500 MHz, ps | <= 15 | 0.64 (worst of 30 samples 9.5) | 0.69 (12.0) | 0.66 (7.8) | schematic, bench `ckbuf` without mismatch and with 30 samples as above; crossings: 12.7 (slow, 1.14 V, -40 C) and 10.3 (fast, 1.14 V, 125 C) with samples; stretch 8 ps met at fast only; the specification's row needs the drawn divider; doc/phase_path.md |
| duty of the four phases, % | 48 to 52 | 49.79 to 50.58 | 49.74 to 50.71 | 49.75 to 50.36 | schematic, bench `ckbuf`, 30 samples; crossings 50.08 to 51.23 and 49.41 to 50.14 |
| divide-by-M wrong periods, M = 5 to 10 | 0 | 0 (500 MHz) | 0 (600 MHz) | 0 (600 MHz) | schematic, bench `divm` |
| TDC step, ps | | 56.9 | 83.0 | 40.3 | schematic, bench `tdc` with the level stale flag, `make tdc-check CORNER=C`, by hand on this branch (58.2 at typ before it: the code fit moves by a tap's quantisation, the line's own step is 55.7 ps in both) |
| TDC span, ns | >= 1.2 | 1.82 | 2.66 | 1.29 | schematic, bench `tdc`, as above |
| TDC line INL / DNL, taps | | 0.12 / 0.14 | 0.06 / 0.08 | 0.25 / 0.20 | schematic, bench `tdc`, as above |
| decoded CK half period in sel_ck mode, error % | <= 5 | 0.18 | 1.14 | 2.71 | schematic, bench `tdc`, as above |
| held TDC words that changed before the read | 0 | 0 | 0 | 0 | schematic, bench `tdc`, as above (2 at slow with the earlier four-MOSFET samplers) |
| reads at REF's rise that meet a changing TDC word without the stale flag | 0 | 0 | 0 | 0 | schematic, bench `tdc`, as above; 0 at slow, 1.14 V, -40 C; the earlier flag sampled by the read pulse missed 2 at typ and 2 at that crossing on the same bench |
| stale flag's window / the word's flux after FB's rise, ns | | 0.20 to 2.95 / 0.33 to 1.01 | 0.28 to 4.82 / 0.47 to 1.61 | 0.15 to 1.90 / 0.24 to 0.88 | schematic, bench `tdc`, as above (latest rise and earliest fall of the flag over 49 FB edges; 0.26 to 3.55 / 0.46 to 1.57 at slow, 1.14 V, -40 C) |
| closed-loop bandwidth over M = 5 to 10 and the fine code's place, narrow gear, MHz | 1.4 to 2.6 | 1.731 to 2.319 | 1.527 to 2.364 | 1.792 to 2.269 | model, bench `model`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures), schematic figures; at the DCO's local gain over fine 1 to 2046 at each band, NORM and gains that the logic's runs stored after the gain calibration (1.30 to 4.13 MHz with fixed gains in CI's run of commit 12d527f) |
| closed-loop peaking, narrow gear, worst, dB | <= 2 | 1.07 | 1.15 | 1.06 | model, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| integrated jitter 10 kHz to 25 MHz at 500 MHz, ps | <= 16 | 8.80 (linear estimate 12.44; mid-tread read 17.20) | 8.62 | 9.20 | model (time-domain loop, quantised TDC read at a tap boundary, the DCO's simulated phase noise, REF at 1 ps rms as an assumption of the system), CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures), schematic figures; the row is judged at typ; 20.7 ps on the earlier DCO and read (CI's run of commit 5f45550) |
| DCO phase noise at 1 GHz, 1 MHz offset, dBc/Hz | | -88.3 | -88.6 | -88.8 | schematic, the model bench's ISF and .noise runs, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) (doc/phase_noise.md): bias thermal -90.9 and bias flicker -92.2 at typ, ring about -103; -84.5 before the bias devices were lengthened; the plan's budget of -92 is missed by 3.7 dB |
| relock after a one-step hop to 100 ppm (1 us count), worst, us | <= 4 | 2.94 | 2.58 | 2.70 | model with the RTL under Icarus, the DCO's white FM only, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| cold start to lock, worst over M = 5 to 10, us | <= 10 | 8.16 | 7.54 | 7.62 | model with the RTL under Icarus, gain calibration included, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| model against the transistors after a REF offset, RMS of the code difference over 10 reads, % of the step | <= 20 | 10.4 | 12.9 | 8.8 | the split's transistor run with REF ten taps earlier against model/timeloop.py started in lock from that run's own state (section 3.4), split, by hand on this branch (commit 90f6b16, corners one after another, one core each), schematic; the model at twice the DCO gain 32.2 / 34.9 / 26.8 and at half 28.1 / 25.1 / 31.2; a DCO gain 0.7 times the model's cannot fail the row (doc/failures.md, section 5, item 20) |
| MOSFETs in the loop deck | about 700 | 907 | | | counted from analog/*.spice on this branch, as bench `loop` counts them (DCO 164, TDC 470; 866 before the DCO's held plates and fine DAC switches; the whole-loop figures above ran on 728 at typ and fast and on 862 at slow) |
| highest frequency div2 divides, GHz | >= 1.25 | 3.0 | 2.1 | 4.1 | schematic, bench `div2` (configuration div2), `signoff sim signoff/div2.toml div2 --corner C` with the duty corrector (3.9 / 2.7 / 5.4 before it: its series devices on the mid stage slow CK's edges) |
| failed cases of the logic bench (49 cases, each corner's table) | 0 | 0 | | | RTL against model/plant.py, bench `logic`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |
| output bits unknown after reset | 0 | 0 | | | Icarus, bench `reset`, CI's runs of commits 1ef2c17 and b6aebec (clean clones, this machine, the same figures) |

The loop bench powers the assembly up from a 1 ns supply ramp with every node at 0 V (`uic`), as the chip
starts, so no operating point is solved. The host in the co-simulation wrapper writes, one a REF cycle,
the preset band, then CONTROL with the calibration bypass and the band forced (so the DCO runs in the
preset band from the second REF cycle on), SETTLE (10 REF cycles), the preset fine code (the DCO sweep's
code at 1 GHz, M = 10), NORM from the measured tap delay and the gains from the measured DCO gain; the
logic releases the divider 0.20 us after power-up. The whole transistor loop runs from a REF phase error
of about +0.45 ns (5.4 taps at slow, 11.9 at fast) until 50 REF cycles
after lock, and from a fine code 2 % off in frequency until ten REF cycles after lock. It takes 24 to 36 minutes of a core a
corner, over the 30 minutes after which the specification's split applies, so CI runs the split at every
corner: the settling runs with the DCO, dividers and TDC behavioural and fitted at the corner (lock,
settling), and two runs on transistors side by side, each started in lock: ten REF cycles in lock (count,
frequency, spur and power) and a REF offset (the correction's sign and the model's agreement, section
3.4). The split figures above name their runs, and
the whole-loop runs are recorded in doc/loop_runs.md with their commits.

The split's transistor runs start as a host restarting from stored codes would, with the narrow gear
forced (CONTROL bit 0), so the loop tracks in its locked gear from the first read. The host writes six
registers (BAND, CONTROL, SETTLE of ten REF cycles, NORM and the two narrow gains), and the deck writes
FINE_PRESET itself at the last REF edge of SETTLE. Before that write it measures its own DCO over 30 ns
at fine 1024, which the logic holds during SETTLE, and moves the sweep's code for 1 GHz by the ratio of
that frequency to the sweep's at fine 1024, so the assembly's loads and the integration's own frequency
error are in the preset (the DCO in the loop runs 0.1 to 0.3 % off the bare sweep). FB is placed at the
lock point at the first read, the window in lock starts two REF cycles later, and the REF offset comes
two REF cycles after the first read in the other run. The DCO sweep runs beside the tap-delay deck and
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
doc/tuning_typ.png (the dco bench at typ and 27 C on the DCO of commit 8a8f4fb, schematic) and a lock
transient in doc/lock_typ.png (a whole transistor loop at typ drawn on 2026-12-22, on the first TDC and
DCO, with the mid-tread read; not redrawn since), both by doc/plots.py. The block-by-block swap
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
too (its own row, tdc_stale_slow_cold; bench `tdc`, schematic, by hand on this branch).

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

In the logic bench the cold start locks in 7.4 to 7.5 us at the three corners' tables and M = 10 and 5,
and the gains stored lie within 1.4 % of reset x 48 ppm / the table's gain at the calibrated band
(bench `logic`, RTL against model/plant.py, by hand on this branch).

### 3.2 Hops, recovery and failures

- An M write during SETTLE, COARSE, NORMALISE or GAIN is only stored. From SEARCH on, a new M restarts the
  search with the latest value, so a write during the search, acquisition or a hop is never lost.
- A write in LOCKED is a hop: lock drops, the divider is held, and SEARCH runs from the band model that the
  last window fitted, then ACQUIRE. A hop runs no coarse search and no calibration: NORM and the gains stay.
- Loss of lock is armed only in LOCKED. Its causes are the fine code at a rail for 8 cycles, or a 16-cycle
  count window off 16 M by at least 2 counts and by more than 1 %. Either reruns COARSE, NORMALISE, GAIN
  and SEARCH, because a drift that outran the fine range has moved tau and the DCO's gain as well. Before lock, TIMEOUT cycles
  (150, 3 us) from the start of acquisition bound the attempt, and the same recovery follows.
- A step that cannot succeed stops in FAILED: the DCO stays enabled at the BAND register's band, fine at
  mid-scale, the divider held and lock low, and STATUS names the step. CONTROL.restart retries.
- With CONTROL.bypass set when SETTLE ends, the sequencer skips calibration and starts ACQUIRE from BAND,
  FINE_PRESET, NORM and the gain registers as the host left them, as a host restarting from stored codes
  would. The transistor loop starts this way.

### 3.3 Registers

The register port takes one write a REF cycle. Addresses are in hex.

| addr | register | access | reset | contents |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 | [0] gear forced, [1] forced gear is wide, [2] sel_ck forced, [3] restart (write 1), [4] bypass calibration, [5] band forced |
| 1 | DIVIDE | rw | 10 | M, 5 to 10 |
| 2 | BAND | rw | 32 | write: preset or forced band; calibration stores its band here; read: the band in use |
| 3 | FINE_PRESET | rw | 1024 | fine code at the start of tracking in bypass |
| 4 | NORM | rw | 2359 | tau/T_REF, UQ0.20; calibration stores it here |
| 5 to 8 | GAIN_P_WIDE, GAIN_I_WIDE, GAIN_P_NARROW, GAIN_I_NARROW | rw | 29167, 4167, 12333, 308 | g and k in fine LSB per REF period of error, UQ14.2, the reset values at 48 ppm per LSB; calibration stores them here |
| 9 | STATUS | ro | | [0] lock, [1] narrow gear reached, [2] wide gear in use, [3] calibration failed, [6:4] failed step (1 counter still, 2 coarse search, 3 normalisation, 4 search for M, 5 gain calibration), [10:7] state, [14:11] applied M, [15] tracking |
| A | FINE | ro | | fine code in use |
| B | CODE | ro | | TDC code in use |
| C | SETTLE | rw | 50 | REF cycles of SETTLE |
| D | WINDOW | ro | | last 16-cycle count window |
| E | TIMEOUT | rw | 150 | REF cycles from the start of acquisition to lock before recovery |

The states in STATUS[10:7] are 0 IDLE, 1 SETTLE, 2 COARSE, 3 NORMALISE, 4 SEARCH, 5 ACQUIRE, 6 LOCKED,
7 FAILED and 8 GAIN (numbered after the others, so that the earlier codes keep their values).

### 3.4 The model bench

`benches/model.py` (bench `model`, `make model CORNER=...`) measures the blocks at the corner in the same
run and then runs the phase-domain model; nothing is read from another bench. Its block figures: every
band's frequency at mid-scale fine, and the fine curve at nine codes (0, 256, ..., 1792, 2047) at the band
whose mid-scale frequency is nearest 2 M f_REF for each M = 5 to 10, where the logic's search ends when
its band model holds (benches/decks/dco_code.sp, 112 runs when the six bands differ; the plant's table
takes the other bands' ends from their mid-scale frequency times the measured shape, interpolated over the
band index); the TDC step and lock point (the loop bench's decks), div2's delay (benches/decks/ckbuf.sp)
and divm's latency (benches/decks/divm.sp); and the DCO's phase noise by source (benches/dco_noise.py: the
ring's impulse sensitivity function from 40 charge kicks in one transient, and `.noise` of the ring's
devices at twelve points of the cycle and of the bias; doc/phase_noise.md) at the band and fine code where
the logic locks at M = 10 in a noiseless cold start around the plant. The start-up and relock runs follow
with the DCO's white FM from that noise, and the bandwidth comes last, at the lock states those runs
reached. The figures it prints:

- bw_min_mhz, bw_max_mhz, peaking_db: the narrow gear's closed-loop response in the REF-sampled domain with
  the loop's true delay (model/loop.py, bandwidth_over_lock), at every lock state that the logic's runs
  reached (M, the band locked in, and NORM and the narrow gains as the logic stored them, read back from
  the registers), over every fine code that the loop may hold in lock. The logic bounds the fine code
  in lock only by its rail rule (fine at 0 or 2047 for 8 reads drops lock, rtl/dumaq_lock.sv, from which the
  model reads the rule), so the codes are 1 to 2046. The DCO's gain at each code is local, F'(fine)/F(fine),
  from the band's nine measured codes (second-order differences at the codes, linear between them). The
  bench prints where each figure sits (M, band, fine code, NORM, gains) and, beside them, NORM as stored at
  each M against the exact tau/T_REF (norm_exact, norm_stored_min, norm_stored_max), and each cold start's
  stored gains against reset x 48 ppm / the table's gain at the band it calibrated at (gain_stored_err_pct,
  the worst). A band that a run locked in
  without a measured curve is measured after the runs (dco_runs_after_logic). A code where the DCO's gain
  is not positive does not track and reads a bandwidth of 0; an unstable code leaves its rows unprinted.
- jitter_ps: the output's time error integrated from 10 kHz to 25 MHz at a 500 MHz output (M = 10), from
  the time-domain loop (model/timeloop.py: the TDC quantised at its measured step and read at a tap
  boundary as the logic reads it, the logic's filter in integers, the DCO's white and flicker FM from the
  phase-noise bench, REF at 1 ps rms, 2^16 REF cycles, a fixed seed), at the NORM and gains that the logic
  stored in the noiseless cold start at M = 10. linear_jitter_ps is the linear
  estimate beside it, and jitter_mid_tread_ps the same loop and noise with the earlier read,
  e = (code - 16) tau/T_REF, whose zero zone a tap wide the phase wandered across unseen (design review
  S-3 and M-2). It is an estimate from simulated sensitivities and device noise.
- startup_us: the logic's RTL under Icarus (tb/logic/test_model_runs.py) around the plant (model/plant.py)
  at this run's table and the DCO's white FM from this run (the plant carries no flicker FM), from reset to
  LOCK with the band search, normalisation and gain calibration, worst over M = 5 to 10.
- relock_us: the same, from lock at M0 to the write of M1 = M0 +- 1 (all ten one-step hops), until a
  frequency count over a 1 us gate ending there reads within 100 ppm of 2 M1 f_REF, and every later count
  until 100 REF cycles after the lock is declared again. The gate is needed because in lock the
  proportional path moves the DCO by about 430 ppm a TDC step while the read toggles about the lock
  point's tap boundary.

The bench prints its minutes for each part (minutes_dco, minutes_blocks, minutes_code, minutes_noise,
minutes_jitter, minutes_logic, minutes_bandwidth and the whole). By hand on commit 1bc4b62, three
corners side by side with the split's three, it took 17.4 / 15.9 / 16.8 minutes of one core at typ / slow
/ fast, about 10 of them in the DCO survey's 112 runs and 3.6 to 3.8 in the phase noise; at typ and fast
the runs locked in bands besides the six predicted ones, whose curves took 16 and 8 runs more. The
survey's runs now go four side by side (DUMAQ_JOBS sets another number), inside signoff too: under
signoff's faults stage on a clean clone of commit cec1e09 the survey took 3.1 to 3.2 minutes and the
bench 8.7.

Without noise the narrow gear settles into a limit cycle: the read toggles between codes 15 and 16 in a
pattern whose largest tone sits 7.1 to 7.6 MHz from the 500 MHz output at -41.4 dBc at typ and slow and
-47.6 dBc at fast (4.5 / 6.2 / 2.9 ps of jitter alone; model/timeloop.py's jitter with no noise sources, on
the committed plant tables with the gains scaled to each table's DCO gain as the calibration scales them,
by hand on commit 1ef2c17). With the DCO's noise from the model bench and REF at 1 ps rms, the same loop
shows no tone between 3 and 12 MHz above -100.5 dBc/Hz, so the noise dithers the cycle away. No row of the
specification holds tones away from f_REF; a DCO much quieter than this one would bring it back.

The loop bench prints step_err_pct for the model_agreement row from the split's REF-offset run on
transistors. Two REF cycles after its first read REF moves ten taps earlier, and the run goes on for
eleven reads. REF moves earlier because the lock point is only about seven taps after REF's edge: ten
taps later would put FB before REF, where the read at the offset's edge meets the stale flag
(doc/failures.md, section 5, item 24). The model (model/timeloop.py, from_lock: the logic's filter in integers, the TDC quantised at the
measured tau, the DCO linear at the measured gain a fine LSB) starts from that run's own state at the
offset, and nothing is fitted. The filter holds the fine code of the read at the offset's REF edge, its
integral being that code less the read's proportional part; the DCO runs at 2 M f_REF at the integral's
code, as a locked loop holds it; and the model's first FB falls where the run's FB sampled by that edge
fell against the measured lock point. NORM and the narrow gains are the ones the host wrote. step_err_pct
is the RMS difference of the two code sequences over the ten reads after the offset's first, as a share
of the step as the logic read it (|code - 16 + 1/2| of that first read). step_err_gain2_pct and
step_err_gain05_pct are the model at twice and at half the DCO gain against the same reads, and the bench
prints both code sequences. `make loop` prints the whole loop's phase start against the model as
phase_start_err_pct (best of 16 start places, no row).

The step and the window were chosen on the model alone (`python3 benches/loop.py --model-check`), with
the model at the measured gain standing in for the transistors, started at seven places across the lock
point's two taps and perturbed in turn by a quarter tap in its start, by 2 LSB off lock or by the DCO's
white FM at -88 dBc/Hz at 1 MHz (three seeds), at the three corners' tau and DCO gain. With ten taps and
ten reads the figure reads 0 to 6.7 % at the measured gain, 21.6 to 29.5 % at half the gain and 24.5 to
33.8 % at twice the gain. At 0.7 times the gain it reads 11.0 to 18.2 %: the metric tells that gain from
the measured one but cannot fail the row with it, at any step from 3 to 12 taps and any window from 4 to
20 reads tried (doc/failures.md, section 5, item 20). A DCO gain 30 % off passes the model_agreement row.
tests/test_step_agreement.py holds the metric's cases.

## 4. Running it

The tools are the machine's: ngspice 45 with XSPICE `d_cosim` and Icarus Verilog (`ivlng`), the IHP SG13G2
kit under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off
command that this project needs. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A
last line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Both commands below install the Python packages of `requirements.txt` first, once, on a fresh machine.
The main job, the whole transistor loop at the typical corner with its figures (about an hour):

    make loop

The tests and sign-off, as continuous integration runs them (`make test` alone runs the quick tests):

    make check

`make dco CORNER=slow`, `make div-check`, `make divm-check`, `make tdc-check`, `make iref-check`, `make dco-noise`,
`make dco-start`, `make dco-linearity` and `make model` run single benches at one corner.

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
| doc/ | review table, design failures, plots |
