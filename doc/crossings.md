# DUMAQ block benches at the crossings of supply, temperature and process

The sign-off corners hold each process at one end of the supply and temperature ranges and with its own
passive corner: slow is ss at 1.14 V and 125 °C with the kit's wcs resistors and capacitors, fast is ff at
1.26 V and −40 °C with bcs. The specification's ranges (1.2 V ± 5 %, −40 to 125 °C) also allow the
crossings below, and the kit's resistor and capacitor corners vary apart from its transistor corners. The
DCO, current-reference, TDC and clock-buffer benches were each run once at every crossing, by hand and
outside CI. Every figure in this document is from the schematic with estimated wire loads and without
mismatch. Nothing here is extracted.

## 1. Crossings and runs

The four crossings are set through the corner overrides of `benches/spicerun.py` (DUMAQ_TEMP, DUMAQ_VDD,
DUMAQ_RES and DUMAQ_CAP over DUMAQ_CORNER). The HBT and diode corners stay those of the named corner, and
no block uses either device.

| crossing | MOSFETs | supply, V | temperature, °C | resistors, capacitors | environment |
|---|---|---|---|---|---|
| (a) slow and cold | ss | 1.14 | −40 | wcs | `DUMAQ_CORNER=slow DUMAQ_TEMP=-40 DUMAQ_VDD=1.14` |
| (b) fast and hot at low supply | ff | 1.14 | 125 | bcs | `DUMAQ_CORNER=fast DUMAQ_TEMP=125 DUMAQ_VDD=1.14` |
| (c1) slow transistors, fast passives | ss | 1.14 | 125 | bcs | `DUMAQ_CORNER=slow DUMAQ_RES=bcs DUMAQ_CAP=bcs` |
| (c2) fast transistors, slow passives | ff | 1.26 | −40 | wcs | `DUMAQ_CORNER=fast DUMAQ_RES=wcs DUMAQ_CAP=wcs` |

Each bench was run as

    ENVIRONMENT DUMAQ_JOBS=1 DUMAQ_RUNS=/work/runs/h_cross/NAME python3 benches/BENCH.py

with NAME `a_ss_cold`, `b_ff_hot_low`, `c1_ss_bcs` or `c2_ff_wcs` and BENCH `dco`, `iref_check`,
`tdc_check` or `div_check`, two benches side by side and each ngspice on one thread. The typ, slow and fast
columns of the reference and divider tables were run the same way with DUMAQ_CORNER alone, in
`/work/runs/h_cross/ref_typ`, `ref_slow` and `ref_fast`. The other typ, slow and fast columns are the
figures of the results table in the DUMAQ overview (section 2, Results). Crossing (a) of the TDC, for
example, ran as

    DUMAQ_CORNER=slow DUMAQ_TEMP=-40 DUMAQ_VDD=1.14 DUMAQ_JOBS=1 \
        DUMAQ_RUNS=/work/runs/h_cross/a_ss_cold python3 benches/tdc_check.py

The runs used the working tree on commit 9b7c142 with the eight-unit current reference (88 µA a branch).
The TDC and divider benches hold no reference. The run times below are wall times of one core each.

| bench | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|
| dco, s | 484 | 497 | 439 | 507 |
| iref_check, s | 1 | 1 | 1 | 1 |
| tdc_check, s | 26 (failed), 859 | 935 | 826 | 866 |
| div_check, s | 20 | 21 | 20 | 21 |

## 2. DCO

The DCO bench measures every band at fine codes 0 and 2047 and five bands at 1024. The output figures are
the DCO's divided by two. The typ, slow and fast columns are each corner at its own temperature.

| figure | limit | typ | slow | fast | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|---|---|---|---|
| lowest output frequency, MHz | <= 250 | 157 | 116 | 225 | 105.5 | 209.9 | 148.4 | 177.6 |
| highest output frequency, MHz | >= 500 | 794 | 610 | 1056 | 558.0 | 971.8 | 681.4 | 938.2 |
| least band overlap, % | >= 10 | 60 | 42 | 70 | 28.97 | 69.01 | 44.78 | 58.41 |
| largest band step, % | | | | | 5.65 | 2.92 | 3.97 | 3.47 |
| fine gain near 1 GHz, ppm per LSB | | 45 | | | 36.95 | 43.75 | 33.61 | 38.95 |

Every crossing meets the range and overlap rows. Slow and cold (a) has the least margin on the highest
frequency (558 MHz against 500), as the results table's slow column at −40 °C already showed. The first
run at (a) straddled the change to the eight-unit reference. Its figures differed only in the last digit
(overlap 28.98 %, fine gain 36.94 ppm), and the table holds the rerun on the eight-unit reference.

## 3. Current reference

The reference bench (benches/decks/iref_op.sp, `benches/iref_check.py`) raises en through 200 Ω 10 ns into
the run and lets the reference settle for 2 µs, loaded by the DCO's two bias inputs (the local copy of two
16u/2u PMOS on pbias and the main source of 24 3.75u/2u NMOS on nbias). The unit current is that of one
16u/2u PMOS on pbias, which is what every mirror in the DCO copies. The specification holds no row on the
reference. The block's own design range is 8 to 17 µA a unit (64 to 136 µA a branch).

| figure | design range | typ | slow | fast | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|---|---|---|---|
| unit current, µA | 8 to 17 | 11.17 | 12.43 | 10.79 | 8.20 | 16.09 | 15.92 | 8.50 |
| DCO main source at fine 0, µA | | 107.9 | 119.1 | 107.7 | 69.2 | 165.0 | 150.5 | 85.8 |
| pbias, V | | 0.675 | 0.589 | 0.776 | 0.582 | 0.658 | 0.555 | 0.795 |
| nbias, V | | 0.324 | 0.337 | 0.307 | 0.368 | 0.286 | 0.364 | 0.293 |
| reference supply current, µA | | 178.4 | 198.8 | 172.0 | 131.3 | 256.8 | 254.9 | 135.6 |
| en to within 1 % of the final current, ns | | 50 | 122 | 66 | 85 | 103 | 122 | 75 |
| started | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

The reference starts at every crossing and stays inside its range. The unit current spans 8.2 µA (a) to
16.1 µA (b), a factor of two, and is lowest with cold transistors and wcs resistors. The current of the
last tenth of the run equals that of the tenth before the middle at every crossing.

## 4. TDC

The TDC bench sweeps FB across the line (run 1, 49 REF cycles) and then decodes CK near 1 GHz in sel_ck mode
(run 2). Tau is from the code fit, INL and DNL from the line's crossing times. The columns up to (c2) are
from the bench as it was, which read the word 40 ps and the stale flag 10 ns after REF. The last two
columns are runs at (a) on the bench that reads both at REF's rise, where the logic reads them: first on
the earlier circuit, whose flag the read pulse sampled, then on the circuit with the flag as a level
(section 6.2). That bench counts a read as meeting a changing word when its taps are neither all at the
word held before FB nor all at the word after it.

| figure | limit | typ | slow | fast | (a) as found | (a) | (b) | (c1) | (c2) | (a) earlier flag, read at REF | (a) level flag |
|---|---|---|---|---|---|---|---|---|---|---|---|
| TDC step, ps | | 58.3 | 82.8 | 39.8 | none | 73.47 | 55.21 | 80.67 | 42.62 | 73.47 | 74.14 |
| span, ns | >= 1.2 | 1.86 | 2.65 | 1.27 | none | 2.351 | 1.767 | 2.582 | 1.364 | 2.351 | 2.373 |
| line INL / DNL, taps | | 0.12 / 0.14 | 0.05 / 0.07 | 0.26 / 0.20 | none | 0.103 / 0.125 | 0.150 / 0.141 | 0.055 / 0.090 | 0.294 / 0.186 | 0.092 / 0.123 | 0.088 / 0.109 |
| sel_ck half-period error, % | <= 5 | 2.5 | 0.9 | 3.9 | none | 1.03 | 2.60 | 1.74 | 0.03 | 1.03 | 0.23 |
| held words that changed | 0 | 0 | 0 | 0 | none | 0 | 0 | 0 | 0 | 0 | 0 |
| counter errors | 0 | | | | none | 0 | 0 | 0 | 0 | 0 | 0 |
| reads of a changing word without stale | 0 | | | | none | **3** | 0 | 0 | 0 | **2** | 0 |
| stale flag, FB before REF (negative: after), ns | | | | | none | 0.40 to −0.10 | 0.55 to 0.00 | 0.70 to 0.00 | 0.30 to 0.00 | 0.20 to −1.00 | 0.90 to 0.30 |
| changing word at the read, FB before REF, ns | | | | | none | 0.55 to 0.05 | 0.45 to 0.05 | 0.60 to 0.05 | 0.30 to 0.05 | 0.55 to 0.50 | 0.55 to 0.50 |
| stale flag after FB's rise (latest rise, earliest fall), ns | | | | | | | | | | 1.15 to 20.5 | 0.26 to 3.55 |
| word's flux after FB's rise (first tap moving, last settled), ns | | | | | | | | | | 0.44 to 1.74 | 0.46 to 1.57 |
| bench time, minutes of a core | | | | | | | | | | 16.5 | 12.3 |

The typ, slow and fast columns are from the decks as they were, which solved an operating point at those
corners. The mended decks at typ (section 6.1) give a step of 58.19 ps, a span of 1.862 ns, INL and DNL of
0.117 and 0.143 taps, a sel_ck error of 2.41 % and no held, counter or stale errors.

At (a) the bench did not start as found: the operating point of the line deck failed ("timestep too small"
at node ref, every node NaN after gmin and source stepping). Once mended (section 6.1), every row holds at
(a) except the stale flag's: three reads, with FB 0.55, 0.50 and 0.45 ns before REF, met a word still
changing without the flag. The flag covers FB from 0.40 ns before REF to 0.10 ns after it, while the
samplers' word is still changing at the read for FB up to 0.55 ns before REF. Read where the logic reads
it, the earlier flag was worse: it reached the logic about 0.3 ns after REF's rise and stayed until the
next read, so it was up at only 2 of the 16 reads whose FB came before REF, and at 8 reads whose FB came
after REF. With the flag as a level (section 6.2) the row holds at (a): the flag rises
at least 0.21 ns before the first tap moves and falls at least 1.98 ns after the last one settles.

## 5. Clock buffer and divider

The clock-buffer bench drives div2 at 1 GHz with a 0.8 V swing through 200 Ω, and each phase drives an
output buffer into 0.5 pF. The figures are without mismatch. The results table's phase duty figures are
over 30 mismatch samples, so this table's typ, slow and fast columns are runs of the same bench without
mismatch.

| figure | limit | typ | slow | fast | (a) | (b) | (c1) | (c2) |
|---|---|---|---|---|---|---|---|---|
| CK duty at the divider, % | 49 to 51 | 49.965 | 49.947 | 49.978 | 49.976 | 49.951 | 49.957 | 49.976 |
| quadrature error at the outputs, ps | <= 15 | 0.642 | 0.694 | 0.664 | 1.733 | 0.217 | 0.715 | 0.667 |
| quadrature error at div2's ports, ps | | 0.613 | 0.663 | 0.626 | 1.675 | 0.180 | 0.670 | 0.625 |
| lowest phase duty, % | >= 48 | 50.116 | 50.120 | 50.009 | 50.488 | 49.764 | 50.282 | 49.933 |
| highest phase duty, % | <= 52 | 50.261 | 50.296 | 50.120 | 50.767 | 49.851 | 50.453 | 50.047 |
| power of div2 and four output buffers, µW | | 3039 | 2820 | 3274 | 2830 | 2698 | 2553 | 3600 |

Every row holds at every crossing. Slow and cold (a) has the largest systematic error (1.7 ps, the phases
at 50.5 to 50.8 %), which adds to the mismatch figures of the results table's crossing entries.

## 6. What broke and how it was mended

### 6.1 TDC bench at slow and cold: no operating point

The TDC bench failed at (a) before its first time point. The Johnson counter's TSPC outputs (while clk is
low), the count latches' inner nodes and the stale latch's input (while the read pulse is low) have no DC
path, so their operating point rests on junction leakage alone. At typ the same deck's operating point is
found only by source stepping, with those nodes at 0.98 to 1.15 V, and at −40 °C, where the leakage is
smallest, every method diverged (also with gmin raised to 1 nS). A copy of the TDC without the counter and
the stale latch (their outputs tied through 1 MΩ) solved at (a) by gmin stepping in 2 s, while a copy with
plain inverters in place of the samplers and the counter kept still failed. This is a property of the
circuit's dynamic nodes, not of a wrong connection, and the circuit was not changed.

Both TDC decks (benches/decks/tdc_line.sp and tdc_norm.sp) now solve no operating point. The supply ramps
from 0 V in 0.25 ns, before CK's first edge, every node starts at 0 V (`uic`) and every input starts low,
as the chip powers up. The counter's invalid states fall into its ten valid states within ten clk edges,
and the bench reads its first count more than 28 clk edges after the ramp. The figures at (a), (b), (c1)
and (c2) above are from the mended decks. At typ the mended decks moved the step from 58.3 to 58.19 ps and
the sel_ck error from 2.5 to 2.41 % (791 s, in `/work/runs/h_cross/ref_typ`), and every other figure agrees
to the digits of the results table.

### 6.2 Stale flag at slow and cold

At (a) the stale flag missed three reads of a changing word (stale_missed = 3 against 0), because the
samplers' word settled later after FB than the flag's window reached there (section 4), and the flag,
sampled by the read pulse after REF's rise, qualified the read after the one it was computed for. The flag
is now a level that rises one gate after the sampling clock falls and falls when a replica of a sampler's
feedback, clocked by the samplers' own feedback clock, has charged 20 fF; its end follows the samplers
over process, supply and temperature. The bench reads the word and the flag together at REF's rise. At
(a) no read is missed, and the crossing is its own row of the sign-off configuration,
tdc_stale_slow_cold. The run, on the schematic and by hand on a work branch before its merge, was

    DUMAQ_CORNER=slow DUMAQ_TEMP=-40 DUMAQ_JOBS=1 DUMAQ_RUNS=/work/runs/stale/slow_cold \
        python3 benches/tdc_check.py

### 6.3 Reference bench

The first reference bench ran with trapezoidal integration, which rang from step to step by 4 % on the
ammeters' currents once the bias had settled, so the settling measure failed at (a) and (c2). The deck
uses Gear integration. No figure of the reference failed.
