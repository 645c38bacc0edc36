# Block swap: the loop closed with one more block on transistors at each step

The bench that made these runs, benches/swap.py, was removed after commit 771c44f: it wrote its
mixed decks in Python, and the loop bench's interfaces had moved on from it (it could no longer run
since commit 01cd421). The whole transistor loop and the split of the loop bench replaced it.

## 1. With the steered fine DAC

After the DCO's fine DAC was changed to steered units on a local bias copy, every step locks. The runs
below are `DUMAQ_JOBS=1 benches/swap.py --folder /work/runs/lead/swapfix2 --tstop 1.4e-6`, schematic, typical
corner, each from a +0.3 ns REF phase step after a 160 ns settle. The DCO code came from `dco.find_code`
at 1 GHz in the same run (band 53, fine 1439, 43.6 ppm per LSB) and the tap delay from `loop.tap_delay`
(53.98 ps). The fourth step, the whole transistor loop, is the loop bench itself.

| step | on transistors (rest behavioural) | MOSFETs | lock_us | locked fine range | ferr_ppm | time points | wall time |
|---|---|---|---|---|---|---|---|
| 1 | iref, dco, ckbuf as the load on osc | 155 | 0.961 | 1559 to 1572 | 34.3 | 83 700 | 242 s |
| 2 | + div2, four outbuf on 0.5 pF | 221 | 0.961 | 1555 to 1568 | 5.5 | 112 294 | 705 s |
| 3 | + divm | 371 | 0.959 | 1556 to 1569 | 77.4 | 111 994 | 1275 s |

The loop kept lock at each swap, settling to the same fine code within a few LSB. The locked fine code
sits about 120 LSB above the preset, because the ring is still drifting up while the bias and the
floating band plates settle after the enable. The frequency error is the least-squares slope of the
output's edges over the locked window (0.44 us), so a one-tap wander of the phase across that window is
worth about 120 ppm; the figures differ between the steps for that reason.

## 2. Before the fix: no step locked

The first runs below used the first DCO. `benches/swap.py` builds the mixed decks. Every figure here is from the schematic at the typical corner
(tt, 1.2 V, 27 °C), from the runs named. The DCO code (band 53, fine 1304, 999.968 MHz, 43.84 ppm/LSB, from
`dco.find_code` at 1 GHz) and the tap delay (53.98 ps, `loop.tap_delay`) were measured in the same run, and
the logic was built with `loop.presets`. The behavioural TDC uses that tap delay. Each step starts from a
REF phase error of +0.30 ns at the first read (set by a short trial run) and runs 1.2 µs with 20 ps steps.

Run: `DUMAQ_JOBS=1 benches/swap.py --folder /work/runs/swap/final` (steps 3 and 2 side by side, then 1).

| step | on transistors (rest behavioural) | MOSFETs | lock_us | locked fine range | ferr_ppm | time points | wall time | run folder |
|---|---|---|---|---|---|---|---|---|
| 1 | iref, dco, ckbuf as the load on osc | 107 | no lock in 1.2 µs | none | none | 71 556 | 153 s + 12 s trial | /work/runs/swap/final/step1 |
| 2 | + div2, four outbuf on 0.5 pF | 173 | no lock in 1.2 µs | none | none | 96 610 | 353 s + 29 s trial | /work/runs/swap/final/step2 |
| 3 | + divm | 323 | no lock in 1.2 µs | none | none | 96 490 | 720 s + 53 s trial | /work/runs/swap/final/step3 |

With no lock there is no locked window. Over the last 0.5 µs of each run the mean frequency error was −265,
−329 and −312 ppm (step 1 from the ring's edges against 1 GHz, steps 2 and 3 from I against 500 MHz).
In that window the TDC code ranged over 14 to 20, 12 to 22 and 10 to 25 (lock needs 14 to 18 for 32 cycles),
and the fine code over 1384 to 1449, 1298 to 1541 and 1292 to 1618.
An earlier run of the same script (/work/runs/swap/step1..3) gave the same outcome.

- Step 1: the transistor DCO was pulled in by the behavioural chain and reached the narrow gear at 0.60 µs,
  but its phase then wandered −3 to +4 taps and never held lock.
- Step 2: with div2 and the buffers added, the wander grew to −4 to +6 taps and the loop stayed in the
  wide gear.
- Step 3: with divm added, the wander grew to −6 to +9 taps, again in the wide gear, so the lock failure seen
  in step 1 carries through every step.

### Why no step locked: the DCO's lower fine bits kick the reference's bias

Per REF cycle the ring's frequency swings by ±1 % to ±1.5 % (step 1 after 0.6 µs: −9 400 to +7 200 ppm;
step 3: −14 900 to +14 600 ppm), while the fine code moves 10 to 40 LSB, worth 400 to 1 800 ppm.

- Bias nodes (/work/runs/swap/diag1: step 1's deck saving pbias, nbias, pgate, ngate and nlow, to 0.7 µs).
  At 601.8 ns the code went from 1406 to 1381, so f3 and f4 turned off. pbias jumped +11 mV (0.6737 to
  0.6848 V) and nbias fell 5 mV. Over the next 18 ns the ring went from +5 400 to −14 700 ppm, although the
  step's static weight is about −1 000 ppm. At 641.8 ns f3 and f4 turned on again (1382 to 1402):
  pbias fell 12 mV and the ring went from −8 000 to +9 400 ppm. Each kick starts 3 to 5 ns after the code
  changes and decays over 20 to 40 ns. At a carry the kick has the wrong sign: in step 2, 1406 to 1409 gave
  −8 000 ppm (/work/runs/swap/step2).
- Static code sweep (/work/runs/swap/static: the dco bench's deck, band 53, codes 1372 to 1444). The code
  is monotonic except for −189 ppm at the 1407 to 1408 carry, and the local slope is 38 ppm/LSB. The static
  DAC is not the cause.
- Diagnostic decks, step 1's deck by hand, not design changes:
  - diag4: en high from t = 0 only. Still wanders (codes 10 to 21), no lock.
  - diag2: 20 pF on pbias and nbias only. After 0.58 µs the per-cycle swing stays within ±1 400 ppm,
    but the bias drifts for microseconds and the code reaches 10. No lock.
  - diag3: en high from t = 0 plus 20 pF on pbias and nbias. Locks at 0.96 µs with fine 1395 to 1405,
    locked error ≤ 1 tap and −6.5 ppm over the 0.24 µs locked window.

Cause, in analog/dco.spice: the lower fine DAC (f0..f4) switches PMOS units whose gates sit on the iref's
own pbias. When a unit switches off, its drain floats to VDD, so each switch of f3 or f4 couples about
10 mV into pbias. The β-multiplier passes that to nbias, and XMmain, at low overdrive, turns 5 mV into a
1 to 2 % frequency step lasting tens of ns. The loop cannot lock on that. The block is not changed here.
Likely remedies for its owner:
- steer each lower unit between nlow and a dump, so that its drain never floats;
- or feed the lower DAC from a local pbias copy inside the DCO, so that no switching reaches the iref;
- and check the DCO's response to a code step in its own bench.

## Also seen: the start is a frequency step, not a phase step

The logic holds en low for the first nanosecond, which pulls pbias and nbias off their `.ic` values (pbias
0.675 to 0.758 V by 1.5 ns). The ring then starts 34 % slow in the first REF cycle. It is still 5 % slow in the
cycle after the divider's release at 61 ns, and 2.7 % slow in the next one. The first read shows the
set phase (code 21 for +0.3 ns), but the next four saturate at 32 as the slow ring falls behind. The
transistor loop deck (benches/loop.py) starts in the same way. diag4 shows that this start is not what
prevents lock.
