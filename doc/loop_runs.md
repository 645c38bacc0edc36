# DUMAQ loop runs

This record holds every run of the whole transistor loop made by `make loop CORNER=...` or `make loop-all`,
failed runs included, each with the commit it ran on and its date. Runs of the split made outside CI with
`benches/loop.py --split --record doc/loop_runs.md` are recorded here too. The figures are from the
schematic with estimated wire loads and the logic co-simulated in Icarus. CI runs the specification's split
instead (bench `loop` with `--split`), because the whole loop takes over 30 minutes a corner.

Each run powers the chip up from a 1 ns supply ramp with every node at 0 V. The host in the co-simulation
wrapper writes the preset band, then CONTROL with bypass and the band forced from its register, then
SETTLE (10 REF cycles), the preset fine code, NORM and the gains, and the logic releases the divider about
0.20 us after power-up (entries on commits up to efcd624: CONTROL last, SETTLE 16, release at 0.32 us). The preset codes are those of the DCO sweep at 1 GHz, so both starts also
carry the 0.1 to 0.3 % by which the DCO in the loop runs off the sweep. Two runs are made, side by side on
two cores. In the phase start, REF is placed so that the first read meets FB 0.45 ns late (0.3 ns in the
entries on commits up to efcd624). In the frequency
start, the preset fine code is 2 % off in frequency and the first read meets FB at the lock point. Each run
stops ten REF cycles after lock. Entries that print mosfets = 728 ran on the TDC with four-MOSFET clocked-
inverter samplers, and those that print 862 on the TDC with regenerative samplers.

The figures are read as follows:

| figure | meaning |
|---|---|
| lock_us, lock_ferr_us | lock flag from power-up, so the release time is included |
| release_us | divider release from power-up |
| settle_us, settle_ferr_us | from the first read's REF edge until the TDC code stays within one tap of its final value |
| phase0_ps | FB against REF at the first read, less the lock point (the middle of code 16, from a sweep of the TDC alone) |
| ferr_ppm, spur_dbc, power_mw | I output over the ten REF cycles after lock, phase start |
| timepoints, minutes | time points and wall time of each ngspice run (one core each) |

## slow (ss, 1.14 V, 125 C), split: ran

Started on commit a105c0a with uncommitted changes (the bench as committed in 01cd421), 2026-12-22 20:59 UTC,
ended 21:22 UTC; schematic, bench `benches/loop.py`.

```
corner slow: ss 1.14 V 125 C, split
dco_band = 60
dco_fine = 894
dco_preset_mhz = 999.9650
kdco_ppm = 40.4623
tau_ps = 78.7420
center_estimate_ps = 806.6705
center_ps = 904.1675
mosfets = 728
the figures below are from ten REF cycles on transistors started in lock (schematic, logic co-simulated): count, code, correction, frequency, spur, power
timepoints = 53461.0000
minutes = 19.3709
fb_periods = 10
count_errors = 0
phase0_locked_ps = -87.7923
code_min = 16
code_max = 17
offset_code_step = -3
correction_lsb = -47
correction_wrong = 0
ferr_ppm = 304.9586
ferr_signed_ppm = -304.9586
spur_dbc = -72.1023
power_mw = 4.5823
window_us = 0.2001
div2_latency_ps = 645.0
divm_latency_ps = 451.2
fine_ferr = 1388
the figures below are from the behavioural settling runs (DCO, dividers and TDC fitted at this corner, logic co-simulated)
minutes_behav = 0.0489
release_us = 0.3221
phase0_ps = 277.0687
lock_us = 1.0207
settle_us = 0.1600
release_ferr_us = 0.3221
phase0_ferr_ps = -17.7343
lock_ferr_us = 1.2011
settle_ferr_us = 0.3000
```

## slow (ss, 1.14 V, 125 C), whole transistor loop: ran

Started on commit a105c0a with uncommitted changes (the bench as committed in 01cd421), 2026-12-22 20:33 UTC,
ended 21:36 UTC; schematic, bench `benches/loop.py`.

```
corner slow: ss 1.14 V 125 C, whole transistor loop
dco_band = 60
dco_fine = 894
dco_preset_mhz = 999.9650
kdco_ppm = 40.4623
tau_ps = 78.7420
center_estimate_ps = 806.6705
center_ps = 904.1675
mosfets = 728
fine_ferr = 1388
the figures below are from the whole transistor loop (schematic, logic co-simulated)
timepoints = 77829.0000
minutes = 24.2560
timepoints_ferr = 85512.0000
minutes_ferr = 36.3057
release_us = 0.3221
phase0_ps = 213.1845
lock_us = 1.0599
settle_us = 0.1400
release_ferr_us = 0.3221
phase0_ferr_ps = -87.7471
lock_ferr_us = 1.1802
settle_ferr_us = 0.2200
ferr_ppm = 127.0243
ferr_signed_ppm = 127.0243
spur_dbc = -73.1137
power_mw = 4.5841
```

## typ (tt, 1.2 V, 27 C), whole transistor loop: ran

Started on commit a105c0a with uncommitted changes (the bench as committed in 01cd421), 2026-12-22 20:33 UTC,
ended 22:05 UTC; schematic, bench `benches/loop.py`.

```
corner typ: tt 1.2 V 27 C, whole transistor loop
dco_band = 53
dco_fine = 1439
dco_preset_mhz = 999.9018
kdco_ppm = 43.6229
tau_ps = 54.3401
center_estimate_ps = 536.2946
center_ps = 609.3358
mosfets = 728
fine_ferr = 981
the figures below are from the whole transistor loop (schematic, logic co-simulated)
timepoints = 94349.0000
minutes = 32.9223
timepoints_ferr = 118624.0000
minutes_ferr = 57.0860
release_us = 0.3221
phase0_ps = 240.8848
lock_us = 1.0609
settle_us = 0.1400
release_ferr_us = 0.3221
phase0_ferr_ps = -58.6086
lock_ferr_us = 1.3812
settle_ferr_us = 0.4800
ferr_ppm = 2.1866
ferr_signed_ppm = -2.1866
spur_dbc = -63.8251
power_mw = 5.4467
```

## fast (ff, 1.26 V, -40 C), whole transistor loop: ran

Started on commit a105c0a with uncommitted changes (the bench as committed in 01cd421), 2026-12-22 20:33 UTC,
ended 22:30 UTC; schematic, bench `benches/loop.py`.

```
corner fast: ff 1.26 V -40 C, whole transistor loop
dco_band = 43
dco_fine = 967
dco_preset_mhz = 1000.0168
kdco_ppm = 41.0950
tau_ps = 38.2257
center_estimate_ps = 364.4498
center_ps = 416.1022
mosfets = 728
fine_ferr = 1454
the figures below are from the whole transistor loop (schematic, logic co-simulated)
timepoints = 117991.0000
minutes = 44.4734
timepoints_ferr = 152703.0000
minutes_ferr = 70.5188
release_us = 0.3221
phase0_ps = 233.7194
lock_us = 1.0397
settle_us = 0.2200
release_ferr_us = 0.3221
phase0_ferr_ps = -66.7487
lock_ferr_us = 1.4000
settle_ferr_us = 0.4600
ferr_ppm = 2.3183
ferr_signed_ppm = -2.3183
spur_dbc = -62.8882
power_mw = 6.6080
```

## slow (ss, 1.14 V, 125 C), split: ran

Started on commit 07f91ce with uncommitted changes, 2026-12-23 01:14 UTC, ended 2026-12-23 01:42 UTC; schematic, bench `benches/loop.py`.

```
corner slow: ss 1.14 V 125 C, split
dco_band = 60
dco_fine = 894
dco_preset_mhz = 999.9650
kdco_ppm = 40.4623
tau_ps = 83.0670
center_estimate_ps = 648.2353
center_ps = 698.4512
mosfets = 862
the figures below are from ten REF cycles on transistors started in lock (schematic, logic co-simulated): count, code, correction, frequency, spur, power
timepoints = 53566.0000
minutes = 22.1697
fb_periods = 10
count_errors = 0
phase0_locked_ps = -86.5850
code_min = 16
code_max = 17
offset_code_step = -3
correction_lsb = -50
correction_wrong = 0
ferr_ten_ppm = 270.4535
ferr_ten_signed_ppm = -270.4535
spur_dbc = -72.1529
power_mw = 4.5917
window_us = 0.2000
ferr_ten_one_tap_ppm = 415.2398
div2_latency_ps = 644.9
divm_latency_ps = 451.2
fine_ferr = 1388
the figures below are from the behavioural settling runs (DCO, dividers and TDC fitted at this corner, logic co-simulated); ferr_ppm over the phase start's 200 REF cycles after lock
minutes_behav = 0.2163
release_us = 0.3221
phase0_ps = 255.6907
lock_us = 1.0207
settle_us = 0.0800
release_ferr_us = 0.3221
phase0_ferr_ps = -39.1113
lock_ferr_us = 1.2009
settle_ferr_us = 0.2800
ferr_ppm = 3.2929
ferr_signed_ppm = -3.2929
ferr_window_us = 3.9980
ferr_one_tap_ppm = 20.7771
```

## slow (ss, 1.14 V, 125 C), whole transistor loop: ran

Started on commit 07f91ce with uncommitted changes, 2026-12-23 01:14 UTC, ended 2026-12-23 02:13 UTC; schematic, bench `benches/loop.py`.

```
corner slow: ss 1.14 V 125 C, whole transistor loop
dco_band = 60
dco_fine = 894
dco_preset_mhz = 999.9650
kdco_ppm = 40.4623
tau_ps = 83.0670
center_estimate_ps = 648.2353
center_ps = 698.4512
mosfets = 862
fine_ferr = 1388
the figures below are from the whole transistor loop (schematic, logic co-simulated)
timepoints = 129544.0000
minutes = 53.5346
timepoints_ferr = 84435.0000
minutes_ferr = 35.6155
release_us = 0.3221
phase0_ps = 213.8703
lock_us = 1.0801
settle_us = 0.1400
release_ferr_us = 0.3221
phase0_ferr_ps = -86.5991
lock_ferr_us = 1.1604
settle_ferr_us = 0.2200
ferr_ppm = 0.9663
ferr_signed_ppm = 0.9663
spur_dbc = -77.0763
power_mw = 4.5926
ferr_window_us = 0.9980
ferr_one_tap_ppm = 83.2342
```

## typ (tt, 1.2 V, 27 C), whole transistor loop: ran

Started on commit 48f99a4 with uncommitted changes (the Makefile's and spicerun's DUMAQ_DIV2, no circuit or drawing), 2026-12-25 04:34 UTC, ended 2026-12-25 06:22 UTC; div2 extracted (capacitance only, `make loop` by DUMAQ_DIV2), the other blocks schematic, bench `benches/loop.py`; the line below that says schematic was printed before the bench named the extracted div2.

```
corner typ: tt 1.2 V 27 C, whole transistor loop
dco_band = 50
dco_fine = 1311
dco_preset_mhz = 999.9040
dco_mid_mhz = 985.9644
kdco_ppm = 48.1762
tau_ps = 54.4012
center_estimate_ps = 325.6804
center_ps = 397.3631
mosfets = 983
minutes_preamble = 2.3689
fine_ferr = 896
the figures below are from the whole transistor loop (schematic, logic co-simulated)
timepoints = 219159.0000
minutes_phase = 106.1762
timepoints_ferr = 151379.0000
minutes_ferr = 73.7111
release_us = 0.2021
phase0_ps = 387.0634
lock_us = 1.0807
settle_us = 0.7200
release_ferr_us = 0.2021
phase0_ferr_ps = -62.6888
lock_ferr_us = 1.2412
settle_ferr_us = 0.4000
phase_start_err_pct = 15.7840
phase_start_err_gain2_pct = 52.0846
ferr_ppm = 3.6083
ferr_signed_ppm = -3.6083
spur_dbc = -77.3707
spur_half_dbc = -71.9394
power_mw = 7.2737
ferr_window_us = 0.9980
ferr_one_tap_ppm = 54.5098
minutes = 108.5533
```

## typ (tt, 1.2 V, 27 C), whole transistor loop, cold start, short test to 0.3 us: failed

Started on commit 5faf780, 2026-12-25 09:31 UTC, ended 2026-12-25 09:48 UTC; div2 extracted (capacitance only), the other blocks schematic, bench `benches/loop.py`.

```
corner typ: tt 1.2 V 27 C, whole transistor loop, cold-start, stopped at 0.3 us (a short test)
dco_band = 50
dco_fine = 1311
dco_preset_mhz = 999.9040
kdco_ppm = 48.1762
tau_ps = 54.4012
center_ps = 397.3628
mosfets = 983
minutes_preamble = 4.8846
host writes: none (reset values: SETTLE 50, M = 10)
last REF cycle: 0.282 us, SETTLE, band 32, fine 1024, lock 0
minutes = 16.5886
loop hop bench failed: the deck stopped short (ngspice failed in /work/runs-hop/short/loop_typ_cold-start/cold-start/loop.sp: see loop.log)
```

## typ (tt, 1.2 V, 27 C), whole transistor loop, hop from M = 10 to 9: failed

Started on commit 39b1c0b, 2026-12-25 09:09 UTC, ended 2026-12-25 12:09 UTC; div2 extracted (capacitance only), the other blocks schematic, bench `benches/loop.py`.

Its ngspice was stopped by hand at 12:09 UTC, at 2.90 us simulated, to give CI's run its cores; the record below is the bench's own.

```
corner typ: tt 1.2 V 27 C, whole transistor loop, hop
dco_band = 50
dco_fine = 1311
dco_preset_mhz = 999.9040
kdco_ppm = 48.1762
tau_ps = 54.4012
center_ps = 397.3628
mosfets = 983
minutes_preamble = 5.4992
host writes: the loop bench's 9, CONTROL 0x10 at REF cycle 12, DIVIDE 9 at 62
last REF cycle: 2.901 us, ACQUIRE, band 47, fine 1433, lock 0
minutes = 180.4411
loop hop bench failed: the deck stopped short (ngspice failed in /work/runs-hop/loop_typ_hop/hop/loop.sp: see loop.log)
```
