# DUMAQ design failures

Each note gives the symptom, its cause and the fix, in the order the failures were met in each block. All
of them were met on the schematic.

## 1. DCO and current reference

1. The ring ran at half the expected speed (1.5 GHz against 3.0 GHz unloaded). The kit's PSP models
   penalise single fingers of 40 to 80 um. Every wide device is now split into fingers of 4 um or less.
2. The ring sped up 30 to 45 % from -40 to 125 C, and the fine span fell from 7 % to 2 % when hot with
   light starving. The beta-multiplier's current rises with temperature. The fix is moderate starving plus
   a long NMOS on en beside the main source, whose current falls with temperature.
3. Thirty-one lower fine steps were worth more than one upper step (-660 ppm at every 32-code carry).
   Narrow-width effects in 0.28 to 0.56 um mirror units caused it. The lower PMOS units are now
   0.37 um times 2^k.
4. A DAC of equal narrow units cut the fine span by a third at slow and -40 C (overlap -11.5 %), because
   narrow units lose more current there than the wide main source. The DAC went back to binary widths, and
   a skip of about 65 LSB at the 1023 to 1024 carry is accepted.
5. The DCO bench's probe failed at slow and 125 C (fewer than four crossings). Its window was sized for
   0.6 GHz, but band 0 ran at 0.23 GHz. Probes now allow a 2.5 times margin on step and window.
6. A failed `meas` prints an error that the run helper treats as a failed run, although a probe's measure
   may fail by design. Frequencies are now computed in Python from `wrdata` files.

7. The first transistor loop did not lock: the TDC code wandered by up to six taps around 16. A step of
   40 LSB of the fine code (+0.18 % expected) moved the ring by +0.7 % within 10 ns and then rang for about
   100 ns. The lower fine units, switched at their drains, coupled about 10 mV into the reference's own
   pbias and nbias at every switch of f3 and f4, and the beta-multiplier passed it on, so within one REF
   period the DCO moved about three times the phase that the loop expects. The block-by-block swap runs
   showed the same wander with only the DCO on transistors, and a hand copy of that deck with 20 pF on
   pbias and nbias locked. Every fine unit now conducts all the time and is steered between pgate and a dump
   node held near the pgate level, the units mirror a local copy of the bias instead of nbias, and the
   pgate and ngate decaps were removed for poles of about 1 ns. A 40 LSB step now settles within 20 % in
   2.8 ns with under 2 % overshoot (benches/dco_step.py).
8. A single-LSB step at a 32-code carry of the lower sub-DAC glitched by about 250 % of the step, from the
   switch gates' charge on pgate. Half-width shorted dummies on the opposite phase cut it to 8 %.
9. The lower units carried 1.35 times their nominal current, because their drains sit at 0.83 V against
   the diode's 0.34 V, so 1407 to 1408 went the wrong way. The lower diode is now 48 units wide.
10. Open: the 1023 to 1024 carry still glitches by 125 % of its step for about 2 ns (about 1 ps of phase).
11. The DCO's phase noise was -79.8 dBc/Hz at 1 MHz at 1 GHz at typ (-80.5 at slow; benches/dco_noise.py,
   schematic), against about -95 that the specification's integrated jitter needs. The bias set it: the
   reference's two PMOS, its NMOS diode and its resistor at 11 uA, mirrored about eleven times into pgate
   (thermal -81.3), and the flicker of the 0.26 um pgate diode (-88.8) and of the ngate copy and diode
   (-95.6, -97.5). A low-pass filter between the reference and the DCO does not fit the start-up limit: the
   thin-oxide gates it would feed leak (0.37 nA for the main source at 0.5 V and 27 C, 0.67 nA at 125 C), so
   the filter resistor drops I_leak R, which appears only after the fast-settle switch opens and then
   decays with RC. Keeping that within 100 ppm of frequency (about 25 uV) while the resistor's own noise
   stays below the reference's needs about 45 pF of MIM capacitance. The fix taken: the reference is eight
   repeated units (88 uA a branch, the same node voltages), which moved the bias's thermal part to -89.4 and
   the total to -85.1 dBc/Hz (typ; -85.9 at slow). Open: the pgate and ngate diodes' flicker (-87.3 in all)
   needs about sixteen times their gate area, and a length above 0.26 um shifts the mirror into the ring
   (1.04 um at the same W/L gave 774 MHz against 1000 MHz at the same code).
12. After en rises, the DCO's frequency crept from +115 to +360 ppm between 200 and 800 ns
   at typ (+409 ppm left at 1 us; +649 at slow) against a run with en high from the start
   (benches/dco_start.py, schematic, by hand, before and after the eight-unit reference). The reference's
   pbias and nbias are within 0.2 mV of their final values by 300 ns; the ring's local pgate and ngate are
   still 8 to 10 mV off at the end of the run. Cause and fix: item 14. The loop bench's runs let the loop
   take it up before their windows (settling 16 REF cycles, then 12 more in lock), and the logic's
   acquisition and lock detection run long after it.
13. The reference bench's settling measure failed at ss and at ff at -40 C: with trapezoidal integration the
   ammeters' currents rang from step to step by 4 % once the bias had settled. The deck
   (benches/decks/iref_op.sp) uses Gear integration, and the reference settles within 1 % 50 to 122 ns
   after en at every corner and crossing (schematic; DUMAQ block benches at the crossings, section 3).
14. The DCO crept for microseconds after every band change and after enable: at typ, band 53, fine 1434
   it sat 293 ppm from its 1 us frequency 200 ns after en (item 12). An off band capacitor's switched plate
   floated, and its mean level climbed by leakage (0.287 V at 100 ns, 0.365 V at 990 ns), which moved the
   off switch's junction capacitance. Each switched plate is now held at a local level vmid (a PMOS and an
   NMOS diode in series, gated by en: 0.55 V and 19 uA at typ, 12 to 33 uA over the corners) by a small transmission gate that its bit turns on
   (R_hold C at most 16 ns at slow, bit 5), so the plate swings about vmid and its mean holds. The first
   vmid, at 1 um / 1 um, settled with about 50 ns from en and left 184 ppm at 200 ns (typ); the stack is
   now three times wider at half the length. At slow the lower fine DAC's diode (plow) then still slewed
   down from VDD on about 1 uA for some 300 ns (14 mV off at 200 ns, 76 ppm); it is held low while en is
   low and settles from below at the diode's own current. The DCO start bench now reads the drift from
   200 ns to 2 us after en and after a one-band step into the code for 1 GHz against the same run's last
   200 ns: 12.4 and 12.3 ppm at typ, 18.7 and 6.4 at slow, 19.1 and 10.7 at fast (benches/dco_start.py,
   schematic, by hand on a work branch before its merge), against the project's 50 ppm rows. Holding the plates at
   0.55 V instead of about 0.3 V lowers their junction capacitance, so the same code runs 2.2 % faster.
15. The DCO's phase noise was -85.1 dBc/Hz at 1 MHz at 1 GHz (typ, band 53, fine 1434) against the plan's
   -92: the reference's thermal noise mirrored into pgate (-89.4) and the flicker of the pgate diode (-88.8
   alone) and of the ngate copy and diode (-95.6, -97.5). Two fixes were weighed (section 6, item 8): an RC
   filter of the bias with a start-up bypass, which failed the drift rows by simulation, and the diodes and
   ring sources scaled in length together, which was taken. The starving sources and the pgate diode, the
   ngate copy and diode and the dump diode now run at 0.52 um and twice the width (the same ratios, four
   times the gate area), and with item 16's fine DAC and item 17's band bank the DCO gives -88.3 dBc/Hz
   at typ (band 50, fine 1311), -88.6 at slow and -88.8 at fast (benches/dco_noise.py, schematic, by
   hand on a work branch before its merge). The flicker of the bias fell 5 dB (-92.2); its thermal part is now the largest
   (-90.9, the reference alone -91.3), and no scaling inside the DCO removes it. Open: -92 is missed by
   3.7 dB at typ.
16. The fine DAC compressed near full scale: at slow the local gain per LSB fell from 50.9 to 32.1 ppm across
   the fine range at band 40 (M = 5), 23.8 % from its mean at worst (benches/dco_step.py --linearity,
   schematic, by hand on a work branch before its merge, on item 14's DCO). Its units mirrored a fixed current from the
   reference, so each LSB was a fixed current while the ring's current rose by a quarter over the range
   (the gain relative to f fell as 1/I), the ring's own sensitivity to current fell by about a tenth, and
   the last 128 codes lost a further 8 % to the dump node. The units' diode now takes a fixed share
   (0.15) of pgate's own current, so each LSB is a share of the ring current at every code (a positive
   loop of gain 0.23 at full code). The worst deviation of the local gain from its band's mean over the
   bands of M = 5, 7 and 10 is now 11.0 % at slow (the last 128 codes, still short by about a tenth at
   the dump node), 6.3 % at typ and 4.0 % at fast, with fine ranges of 7.5 to 8.8 % (slow), 10.5 to
   12.0 % (typ) and 13.4 to 15.2 % (fast) (`make dco-linearity`, 3.5 to 6 minutes). A copy of 0.18
   gave ranges of 9 to 10.5 % at slow but 13 to 15 % at typ. Half the copy with half the old reference unit held the
   gains at fast lower (44.5 to 60 ppm) but deviated by 14.2 % at slow, with 29.7 ppm at its lowest.
   Open: the gain now spreads more over the corners than before (31 ppm at slow and 125 C to
   72 ppm at fast, against 27 to 51 ppm over codes and corners before), because the ring's sensitivity
   to its current differs by corner and a share of the ring's own current no longer offsets it; the
   model bench's bandwidth over the corners has not been run on this DCO. The planted fault
   tests/faults/fine_dac_top_bit.patch (the top bit's unit at half its width) still applies, and on this
   DCO it takes the gain between fine 0 and 1024 from 34.9 to 16.4 ppm per LSB at slow, band 58 (fine 0,
   512, 1024, 1536, 2047: 967.6, 985.3, 984.1, 1002.3, 1020.4 MHz against 967.6, 985.3, 1003.5, 1022.0,
   1040.2 MHz; benches/decks/dco_code.sp on a patched copy, by hand on a work branch before its merge).
17. With the bias of items 15 and 16 the lowest band ran faster: the dco bench gave 249.1 MHz at fast and
   27 C against the specification's 250 MHz (schematic, by hand on a work branch before its merge). The band capacitors are
   now 10 % larger (bit 5 20.56 um square, R_hold C 18 ns at slow). The dco bench at 27, -40 and 125 C:
   typ 157.9 to 163.0 MHz lowest, 971.9 to 985.4 MHz highest, 57.6 to 64.5 % least overlap; slow 107.7
   to 112.9, 672.2 to 693.0, 29.3 to 39.1 %; fast 226.2 to 230.1, 1361.2 to 1391.6, 71.8 to 78.2 %
   (`signoff sim signoff/dumaq.toml dco --corner C`, and by hand for fast at -40 and 125 C). The band
   model's r, refitted to the typical corner's table (model/band_table.py --fit, bands up to 1.25 GHz),
   is 0.0785 (0.0584 before), within 1.3 % of every band. The drift rows on this final DCO: 11.1 and
   10.7 ppm at typ (band 50, fine 1311), 7.7 and 7.2 at slow (58, 928), 11.0 and 10.8 at fast (38, 1157)
   (`signoff sim signoff/dumaq.toml dco_start --corner C`, 14 to 15 minutes each on one core).
18. Open: the fine code's step is slower on this DCO. A 40 LSB step at band 53 (typ) settles within 20 %
   after 8.7 to 9.5 ns, against 2.8 ns before, and the 1023 to 1024 carry overshoots by 86 % for about
   14 ns (benches/dco_step.py, schematic, by hand on a work branch before its merge, 1.7 minutes on three cores). pgate now
   carries four times the sources' gate area, and the fine DAC's units follow pgate through nloc. The
   loop acts once a REF period (20 ns), so this adds a few nanoseconds to its delay; the model bench and
   the loop bench have not been run on this DCO.
19. The dco bench took about 10 minutes a corner (CI's runs of commit b970614), nine runs of it at the
   head of sign-off. It ran each of its 135 codes from its own operating point for 16 periods, and a run's
   time was the ring's own transient (about 0.9 s of ngspice's start against 4 to 5 s of simulation a
   code). The ring's first ten or so periods drift by 0.1 to 0.3 %: at the operating point, with one ring
   node held low, the plates switched out sit far from the level they keep in oscillation and settle
   through their hold gates (R_hold C of 10 to 30 ns), and the earlier bench counted across that drift.
   Stepping through the bands in one run saves those periods only if each step settles quickly: a step
   that switches a wide bit's plate out (bit 5 from band 31 to 32, bit 4 from 47 to 48) leaves the
   frequency 0.8 % low at first and 0.1 % low 15 periods later, while a plate switched in settles within
   a period and bit 0's or bit 1's plate switched out within two. The bench now runs eight bands a deck
   in reflected Gray order from the block's top band (one bit a step,
   bit 2's plate switched out only on the last step, back to the top band, which is counted there and
   not after the operating point), 17 runs a corner, 2.9 to 3.2 minutes by hand on a work branch before its merge, with the
   figures of README section 3.6. A first version counted the top band after the operating point; it
   read 0.1 % lower than the other bands against 120 ns runs of single codes, and as each block's top
   band meets the next block's lowest at the largest carries, the least overlap at fast came out 1.4 to
   1.7 points below the earlier bench's; counted 4 periods after the start, the next band read 0.24 %
   low at fast, -40 C, so the start now runs 10 periods. With the planted fault fine_dac_top_bit
   (patched copy of a work branch before its merge) the bench reads overlap_min_pct = 48.01 and kdco_ppm = 35.92 at typ and
   27 C (2.9 minutes), which band_overlap passes, and overlap_min_pct = 2.43 at slow and 125 C (2.9
   minutes), which it fails.

20. The narrow gear's bandwidth at M = 10 fell below 1.4 MHz at typ and slow while the bandwidth rows
   passed. In lock the fine code moves a few LSB inside one 32-code segment of the lower sub-DAC, and
   there the DCO's gain was 0.74 to 0.85 (typ) and 0.67 to 0.76 (slow) of the band's mean slope, which
   the gain calibration measures as (N2047 - N0) / 2047 and divides the gains by. The model read its gain
   from nine codes a band, each at a carry of the lower sub-DAC, so it averaged the carries in. The model
   bench now also runs benches/dco_segment.py inside segments of the bands of M = 10 and M = 5 (rows
   bandwidth_segment_low, bandwidth_segment_high, peaking_segment), and on the earlier DCO it read 1.381
   to 1.675 MHz at typ and 1.201 to 1.500 MHz at slow (by hand, div2 extracted, the bench of commit
   08b7df5 on a copy of the earlier DCO, 64-period counts at typ). The lower units mirrored one narrow upper unit (plow's
   sink, 0.28 um) into a diode of 48 units of 0.3 um, a width chosen to cancel the units' higher drain
   voltage (item 9). A DC copy of the mirrors at each corner's node voltages, which matched the
   transients to 0.02, showed why no diode width could serve: a narrow unit's share of the mean LSB moves
   with the corner (f5 0.94 / 1.03 / 1.18 at slow / typ / fast), and the 31 lower steps came to 0.72 /
   0.79 / 0.93 of 31 mean LSB. Diodes of 36, 38, 40 and 48 units were run in transient (bands 50 / 58 /
   38); at 38 units the segment's slope was 0.92 to 1.04 at typ but 0.84 to 0.91 at slow and 1.08 to
   1.20 at fast. plow now sinks eight upper units through a copy of f8's unit (2.24 um), and the lower
   units and their diode are all 0.6 um fingers at 2 um (f0 at 4 um), the diode 148 fingers, 1.15 times
   the nominal 128 for the units' drains 0.45 V lower. The DC copy gives the 31 lower steps 1.002 /
   1.010 / 1.000 of the mean LSB at typ / slow / fast. On this DCO the model bench read segment slopes of
   0.953 to 1.080 / 0.975 to 1.046 / 0.948 to 1.086 of the band's mean, bw_segment 1.855 to 2.285 / 1.816
   to 2.275 / 1.853 to 2.207 MHz and peaking 1.04 / 1.05 / 1.04 dB (by hand on commit 08b7df5's DCO,
   64-period counts, div2 extracted). Open: the 1023 to 1024 carry steps +2 / +3 / -12 LSB at typ / slow
   / fast (-10 at fast on the earlier DCO; benches/decks/dco_code.sp, 60 periods a code), from the narrow
   units f5 and f6, whose share the trimmed f9 and f10 meet at typ only.
21. CI's run of commit 0370291 on a clean clone took 123 minutes (dumaq's spec stage 96, its faults stage
   25.5; exit 0, every row met but the four pending), over CI's 90; by-hand segment runs shared the
   machine with it for about its last 40 minutes. The segment bench's first form ran seven runs a
   corner, one a segment, each of six slots (codes 0, 8, 16, 24, 31 and 0) after 300 ns of settling: about
   16 minutes of a core a corner. In that run the model bench took 51 minutes a corner against 26 in
   CI's run of commit 04bcd6d, the loop's transistor runs 33 to 43 against 20 to 25, dco_start 55
   against 30, and fine_dac_top_bit's model benches 19 to 25 minutes. The bench now runs one run a band, three
   segments in it after one settling, each of three slots (the first code, the last and the first
   again), and the M = 5 band at mid-scale alone: about 5 minutes of a core a corner. Its gains equal the
   first form's within 0.3 % at the twelve segments compared, three corners (by hand on commit
   0370291's DCO, against that CI run's figures).
22. The project's CI of commit 288d322 did not finish within its 120 minutes: dumaq's spec stage had
   printed its report and the faults stage was still running. A clean-clone run of the same commit here
   (started 21:44 UTC on 2026-12-26, nothing beside it) was stopped by hand after 27 minutes, as the
   machine ran about 1.5 times slower than for CI's run of commit 04bcd6d: the dco bench's nine runs took
   6.2 to 7.5 minutes (at most 4.5 then), the divider bench's runs 2.1 on average (1.5 then). By hand under
   fine_dac_top_bit at fast (two simulations at a time, four benches side by side) the model bench took
   19.4 minutes: the tap delay and the lock point's vernier ran 4.9 minutes before the first logic run,
   the phase noise 4 more, and a segment run in a band that only the last runs held added 3.5 at the
   end; the model bench runs six times in CI, three under that fault in a stage of its own. The bench
   now takes tau, the lock point and divm's latency from the corner's committed table where the same
   decks on the same netlists made them (their sha1s checked; none is the DCO's), as it took the TDC's
   line deck already, and asks for the segments of every band that the guess's runs held at M = 10 and 5
   when the guess ends. By hand at slow it printed the same figures as before, line for line, in 9.5
   minutes against 13.9, and under the fault at fast the same in 14.6 against 19.4 (commit 45e72a8).
   Open: CI's run of commit 45e72a8 still took 121 minutes (spec stage 105.9, faults 14.4; exit 0,
   the four pending rows failing): the benches unchanged since commit 04bcd6d but for the DCO summed 1.5
   to 2.5 times their minutes in that commit's 67-minute run; the model benches' sum rose 1.58 times
   against 1.82 for the spec stage.
23. The project's CI of commit c993aa5 did not finish within its 120 minutes either: dumaq's spec stage
   printed its report and the faults stage was cut. A clean-clone run of commit 9f52942 here the next
   morning, stopped by hand after 26 minutes, was slower still: the dco bench's nine runs took 7.4 to 9.2
   minutes (6.0 to 7.1 the evening before, at most 4.5 in
   CI's run of commit 04bcd6d) and `tdc_check.py --hold` at typ 5.49 minutes by hand against 2.4 earlier,
   with every core busy and no steal time in a 10 s sample of /proc/stat. Running more simulations side by side was not the
   cause: eight copies of the divider deck took 22 % more core time each than one alone and 24 copies 32 %,
   the same throughput on the eight cores. The faults stage ran six of the longest runs, the model bench
   and the whole TDC bench at three corners. Each planted fault is now aimed at a row at the typical
   corner alone (bandwidth_low_typical, and tdc_hold_typical on the TDC's hold deck, bench tdc_hold), and
   CI's run of commit d3c1167 took 128 minutes: faults stage 6.7 minutes against 14.4, spec stage 120
   against 105.9 the evening before on the same work, every figure unchanged. Open: at this machine's
   present speed the spec stage alone is over CI's 90 minutes and at its hard limit (pending ci_time).
24. The model bench has not simulated all of its parameters in CI's own run since the TDC's line deck was
   first taken from the committed table: tau, the lock point, the stale and flux windows, the counter's
   sampling instant and divm's latency come from the corner's committed table where the sha1s of their
   decks and netlists match. The specification asks that the model take its parameters from block
   simulations that CI makes at the same corner. Cause: the memo was added to hold CI's time, and its
   check leaves out the kit's model files, ngspice's version and the scripts that read the decks. Not
   fixed: simulating them would add about 5 minutes to each model run and the line deck 6 to 7 core
   minutes more, which CI cannot hold now; listed as model_inputs_committed in signoff/pending.

## 2. Clock buffer, divider and output buffers

1. CK duty was 56.8 %. The first inverter, sized for a VDD/2 trip point, drove the whole split and rose
   40 ps slower than it fell with a 0.8 V input swing. A second inverter with a wider PMOS (1.2/2.15 um)
   now follows it, giving 49.9 to 50.6 % at every corner.
2. Output duty was 45 % at the slow corner. The last stage rose in 217 ps and fell in 112 ps into 0.5 pF,
   because the PMOS is weaker under full drive than its trip-point ratio suggests. The last stage is now
   9.5/38 um and the third 8.5/8.5 um.
3. At ss and -40 C the divider's outputs sat at VDD/2 for 7 to 14 ns and then toggled with q equal to qb.
   The schematic is exactly symmetric, so the initial solution puts every latch node at VDD/2. The divider
   bench sets initial conditions on the outputs (`.nodeset` had no effect). In the loop deck the same
   initial conditions made the operating point fail (see 5.2), so the loop runs without them.
4. A first divide-by-M of a five-stage Johnson counter needed 170 MOSFETs. It was replaced by a four-stage
   shift register whose feedback picks a cycle of M states through 0000 for each M (150 MOSFETs).

Phase path under mismatch (doc/phase_path.md):

- The first phase path gave quadrature errors up to 22.8 ps at typ and 29.6 ps at slow over 30 samples.
  Causes, from mismatch in one block at a time: the output buffer's 38u single-finger PMOS (the kit's PSP
  models penalise single wide fingers: 130 ps to rise instead of 64 ps as ten fingers), a PMOS delay
  spread of about 2.4 % of each PMOS stage's delay that no width removes (the kit's per-instance length
  error), the latch inverters' trip point against a slow input edge, and CK's duty. Fix, attempt 1:
  output buffers rebuilt in fingers of 4u or less with every stage fast, latches in div2 at twice the width
  (a width scale on the one latch cell); CK's duty corrector is the next attempt.
- Widening only the latch's data gates left its share where it was (2.5 ps): the inverters' trip point
  set it. A longer L on the latch inverters (0.26u) pulled the phases' duty to 49 %.
- Output buffers skewed toward the rising edge reached 1.5 to 1.9 ps a buffer at slow, but the falling edge
  lagged by 400 to 700 ps; a longer L on the critical PMOS at 1.7 times the width gave nothing, since the
  extra gate load slowed the stage before.
- With CK's duty corrector in, the clock-buffer bench's 24 ns window showed CK at 53 to 56 %: the
  corrector starts from a stopped clock and takes about 120 ns to settle. The bench now starts its
  integrator at the typical operating point and measures after 48 ns; CK's duty is then 49.83 to 50.09 %
  over 30 samples at every corner and crossing.
- The clock-buffer bench took about an hour of CI's core time: 153 runs (three corners, and 30 samples at
  each of them and at both crossings) of 22 to 38 s each. Each run stepped 5 ps over 64 ns, 13 600 points
  of about 3.2 Newton iterations, of which the first 48 ns only let the duty corrector settle; ngspice's
  start and model loading take 0.6 s. The window cannot start earlier, since at slow the corrector still
  rings at 48 ns (a window 4 ns earlier moves quad_err_ps by up to 0.5 ps), and 20 ps steps moved
  quad_err_ps by 0.07 to 0.28 ps. The bench now steps at most 10 ps: 7 400 points, 0.24 to 0.29 minutes a
  run under signoff at typ against about 0.5, with quad_err_ps within 0.07 ps and the phases' duty within
  0.011 % of the 5 ps runs at typ and at sample 1 of every corner and crossing; the worst of 30 samples
  reads 0.02 to 0.09 ps low (README, section 4.1).

Divider bench (bench div) and div2 hold bench:

- Every run of both decks was refused by the benches' log check: ngspice reported the transient's first
  pause (the deck's own `stop when`) as "doAnalyses: Too many iterations without convergence", where later
  pauses say "pause requested". The operating point needs gmin stepping (as the dco_start deck's does), and
  the first pause reports the direct Newton attempt's stale code; the runs were whole. Neither more Newton
  iterations, source stepping nor a nodeset on the bias let the direct attempt converge. Fix: the two
  benches accept that one report at the first pause only, and only when the run printed its last line
  (div_bench.run_paused); any other error still fails the run.
- With the ring started from its output held low (div.sp), CK sat low at the operating point and the duty
  corrector took about 120 ns at typ and 160 ns at slow to settle. Held high, it settled about 40 ns sooner
  at both (--trace, no mismatch).
- A window from 96 ns, chosen on runs without mismatch (settled within 0.3 ps from 91 ns at slow), read
  slow's sample 29 at 15.9 ps and sample 1 at 15.8 ps, over the 15 ps limit. Under mismatch the corrector
  moves further and settles later: sample 29 read 14.0 to 14.2 ps from 131 to 183 ns. The window now starts
  at 132 ns, which costs about a third more time points.
- After every clock stop the buffered phases were tens of ps off quadrature (fifth review, N-3). Symptom,
  on the schematic at the base of this branch (commit 847fd8c; div2_hold.sp in a copy by hand with
  64-cycle running stretches, the corrector started from div2_start_schematic.inc, 20 ps steps): in the
  1 us stops vc ran to 1.200 V (stopped high) and 0.000 V (stopped low) at typ, 1.138 and 0.000 V at slow;
  over the first 20 ns after the restarts CK's duty was 48.1 and 53.6 % at typ, 47.5 and 55.1 % at slow,
  and the buffered phases 18.9 and 39.1 ps off quadrature at typ, 26.3 and 57.1 ps at slow. Cause: the
  integrator went on integrating the averaging filter, whose outputs run to the rails while CK stands
  still. Fix: a missing-edge detector in ckbuf (two rppd-MIM timers that charge while CK, or CKB, stays
  high, a NOR, a slow release) opens the first stage's output from the Miller node o1 through a switch;
  o1, Rz, Cc and the second stage then hold their charge. The second stage's current now comes from a
  fixed reference (XMor), since the copy of the first stage's mirror moved with the pair's balance and
  would have moved vc. Two tries failed on the way. With the switch alone, reclosed 33 ns after the
  restart at typ, vc ran 200 mV off after the reclosing: the filter's gates recover from the rails with
  a slow mode of about 10 ns (the 16u/2u pair's gate capacitance behind Rf and Rg), not the 3 ns of its
  small-signal poles, and the first stage was still railed. Tying the gates together while stopped
  fixed that, but left CK's first cycles after a restart up to 0.4 % off at slow (6.9 ps), because Rf1
  and Rf2, from ckr and ckbr at 0.9 and 0.3 V, loaded CK and CKB unevenly until the filter settled. Now
  both ckr-ckbr and the gates are tied while stopped (about 28 uA through Rf1 and Rf2 at typ), and the
  switch recloses 20 / 33 / 54 ns after the restart at fast / typ / slow. Same runs on this branch:
  the detector trips 1.38 to 1.42 / 1.74 to 1.80 / 2.20 to 2.28 ns after the last CK edge at fast /
  typ / slow (1.45 to 1.51 at fast, 1.14 V, 125 C; a 500 MHz clock lifts the timers to 0.58 V at fast
  against a trip near 0.70 V); vc held within 1.2 to 4.7 mV of its value before the stop and moved
  0.2 to 4.8 mV in a 1 us stop (4.8 at slow, stopped high); over the first 20 ns after the restarts
  the buffered phases were 0.43 and 0.62 / 0.75 and 0.83 / 1.39 and 1.01 ps off quadrature, and at most
  2.0 ps over the 44 ns after that. With mismatch (two seeds at slow, the hand header's) the first 20 ns
  read 4.7 and 4.3, and 3.3 and 4.0 ps, as the same samples read while running. Costs: div2 draws
  42 / 32 / 56 uA while stopped at typ / slow / fast (0.2 to 12 uA before, at typ and slow) and 44 uA
  more while running at typ; and from the operating point, where the clock is stopped, the corrector
  starts only after the release time: the divider bench at slow (--trace, no mismatch) settles to
  1.3 ps from 127 ns against 87 ns before. The clock-buffer bench's rows hold over 30 samples (signoff
  sim, ckbuf, typ / slow / fast with their crossings, schematic, this branch): CK's duty 49.80 to
  50.10 %, quadrature at worst 14.4 ps (slow, -40 C). The new devices change every later device's
  mismatch draw; the corrector before the hold with 15 inert devices in their places read 14.8 ps
  there on the same draws.

## 3. TDC

1. The samplers never opened. A 60 ps pulse was too short for drivers loaded with about 60 fF (the pulse
   peaked at 0.46 V). The pulse inverters are now at L = 0.2 um (about 150 ps) with 3/6 and 4/8 um drivers.
2. The counter froze because the read-pulse nodes q1 to q4 shorted onto the counter outputs of the same
   names. They were renamed r1 to r4.
3. The code was biased toward the previous code (INL 1.7 LSB at typ). The transmission-gate sampler's
   held charge kicked the tap when it opened. A clocked-inverter sampler of the same four MOSFETs a tap
   brought the INL to 0.77 LSB.
4. The stale flag missed FB at REF - 0.05 ns. Its window was a guess, but the real hazard follows the
   samplers' 0.45 ns latency. The stretch now starts about 0.35 ns after FB and lasts about 0.5 ns.
5. At the slow corner (125 C) two of 49 held words each flipped one bit during the hold, and 55 held taps
   sat within a quarter of VDD of VDD/2. The four-MOSFET clocked-inverter sampler does not regenerate, so a
   tap caught mid-swing stayed at a mid level and leakage carried it across. A keeper that is always on
   fights the write and pulls the decision toward the previous word. Each sampler is now a latch: a
   transmission gate onto a small node, an inverter to the output, and a clocked inverter back whose
   clocks turn it off before the gate opens and on 0.1 to 0.5 ns after it shuts. No held tap leaves its
   rail at typ, slow or fast (tdc bench, schematic), and the bench now also counts a word as changed when a
   held tap lies between 0.3 and 0.7 VDD. The TDC grew from 345 to 479 MOSFETs.
6. The first transmission-gate samplers paired their codes: p, one inverter behind pb, shut the gate's
   NMOS 50 to 65 ps after its PMOS, so rising taps were decided earlier than falling ones. pb now comes
   from p1 through its own inverter with a weak pull-up, and the two halves shut within 10 ps of each other
   at every corner. With the feedback still on while the gate opened, the held word drove the line and
   moved its edge by up to two taps; the feedback clocks now switch off before the gate opens.
7. At ss, 1.14 V and -40 C the TDC bench failed before its first time point ("timestep too small" at
   node ref, every node NaN after gmin and source stepping). The Johnson counter's TSPC outputs, the count
   latches' inner nodes and the stale latch's input have no DC path while clk and the read pulse are low,
   so the operating point rests on junction leakage. At typ it was found only by source stepping, and a
   copy without the counter and the stale latch solved at that crossing by gmin stepping. Both TDC decks
   now start from 0 V on every node (`uic`), with the supply ramping up in 0.25 ns and every input low,
   as the chip powers up. The circuit is unchanged. At typ the step moved from 58.3 to 58.19 ps and the
   sel_ck error from 2.5 to 2.41 %.
8. At ss, 1.14 V and -40 C three reads met a changing word without the stale flag (FB 0.45 to
   0.55 ns before REF, stale_missed = 3). There the flag covers FB up to 0.40 ns before REF, while the
   sampled word still changes at the read for FB up to 0.55 ns before. The stale window's long-channel
   delay chain must reach about 0.6 ns at that crossing. Closed by 9.
9. The stale flag qualified the read after the one it was computed for. Its window (0.4 to 0.9 ns after
   FB) was sampled by the read pulse, which rises about 0.25 ns after REF, so the flag reached the logic
   about 0.3 ns after REF's rise and stayed until the next read: the logic decoded a changing word with
   the last read's flag and zeroed the next, settled word. The bench hid it, reading the word 40 ps and the
   flag 10 ns after REF. The bench now reads both at REF's rise, as the logic does, and found 2 misses at
   typ and 2 at ss, 1.14 V, -40 C on the old circuit. The flag is now a level: one gate after the
   sampling clock sb falls (0.15 to 0.28 ns after FB, at least 0.1 ns before any sampler moves) until a
   replica of a sampler's feedback, clocked by ke and charging 20 fF, ends (1.9 to 4.8 ns after FB, at
   least 1.0 ns after the last tap settles). The read-pulse latch and the long-channel chain went: the
   TDC has 470 MOSFETs instead of 479, and no stale read is missed at typ, slow, fast or that crossing
   (bench `tdc`, schematic, by hand on a work branch before its merge).
10. The tdc bench took about 11 minutes a corner in CI, and the planted fault tdc_no_regeneration reran it
   at every corner. Each of its decks held its transient twice, in a `.tran` line and in the control
   section's `run`, and batch ngspice ran the deck again after the control section; nothing read the
   second run. The transient is now in the control section only: 9.6 minutes at typ by hand on this
   branch on a shared machine, with the same figures. Smoother clock sources and fewer REF cycles would
   cut it further but moved the code fit's step by 0.4 to 3.5 % (README section 3.6). The planted fault
   still fails its row: on a patched copy of a work branch before its merge the bench gives held_errors = 3 at typ (5.5
   minutes), all three within the sweep's first 21 REF cycles (`--hold`, 1.7 minutes).

## 4. Logic and co-simulation

1. Outputs of the co-simulated logic stayed unknown. A run-time "SORRY" of vvp (`$fstrobe` with an
   expression) stops the Verilog side while ngspice carries on. The construct is avoided, and the loop
   bench fails on a SORRY in the log.
2. The DCO stand-in ran at the bottom rail until the first REF edge, because fine was reset to 0. The
   asynchronous reset of fine is now FINE_RESET.
3. Ports wider than 32 bits are silently cut by the Icarus shim, which keeps one 32-bit word a port. The
   wrapper splits its one input vector and its one output vector into ports of at most 32 bits.
4. After a hop from M = 6 to 7 the logic bench saw lock declared 861 ppm off frequency. FB sat just before
   REF, so every read was stale, and the logic reused the last fresh code, which lay in the lock window, for
   29 cycles: no correction and a false lock. A stale read now counts as code 0 (FB early), which it is,
   because REF is low along the whole line when FB rises just before REF's edge.
5. The logic bench's normalisation case read a tau/T_REF half the true value when the DCO ran at half its
   speed during the normalisation. The logic divided by the count of the coarse search's last window, taken
   before. It now counts the divm clock over the same 64 words that it measures.
6. The jitter row missed at typ, and the model's time-domain loop gave 20.7 ps where its linear estimate
   gave 18.8 (CI's run of commit 5f45550). The logic read e = (code - 16) tau/T_REF, so code 16 read as no
   error over a whole tap: in lock the phase wandered across that zero zone unseen until it left it. The
   logic now reads a tap boundary, e = (code - 16 + 1/2) tau/T_REF, as (2 code - 31) NORM in half taps so
   that the half is exact. No code reads zero, the loop locks on the 15/16 boundary and its read toggles
   between 15 and 16 there; the lock window is codes 14 to 17, symmetric about it. Bench `model` at typ
   (by hand on a work branch before its merge, model on the schematic's figures, the DCO at -84.5 dBc/Hz at 1 MHz): jitter_ps
   16.3 with the boundary read against jitter_mid_tread_ps 20.7 with the earlier read (linear 18.8). The
   row still misses by 0.3 ps, which the DCO's bias noise sets (section 6, item 4). The loop bench now
   places FB at the 15/16 boundary from its sweep of the TDC alone. The split at typ (by hand on this
   branch, schematic): in the ten transistor cycles the reads are 15 and 16, spur_dbc -64.4 and
   spur_half_dbc (the sideband at f_REF/2) -54.2; in the behavioural settling run the 200 reads after lock
   are 15 and 16 with a mean error of +0.005 taps, and ferr_ppm is 0.11. At slow the same run gives -71.1
   and -50.4 dBc, reads 15 and 16 with a mean error of -0.035 taps, and 1.09 ppm. In both ten-cycle windows
   the loop was still taking up the DCO's offset from its sweep (a run of 16s, then of 15s), so the
   sideband at f_REF/2 there is that step's, not a toggle's.
7. CI's run of commit 12d527f failed two logic-bench cases: fb_just_before_ref (FB 0.1 ns early read 15
   as its first new code, not 0) and normalise_at_half_and_one_ghz (NORM 16 % apart between 0.49 and
   0.98 GHz). The plant's tables had been made on commit a52ef33, before the level stale flag and the DCO's
   held plates and longer bias devices, and nothing compared them with the netlists, so the logic was
   judged against blocks that no longer existed. The tables were made again on the new blocks
   (`make plant-tables`), and tests/test_plant.py now fails when a table's netlist hashes differ from
   analog/ as it stands. Both cases pass on the new tables (bench `logic`, by hand on a work branch before its merge).
8. One illegal counter read in lock dropped lock at M = 5 to 8 (design review M-8). Over the read the
   counter took the count expected but held its previous value, so the next legal read's step spanned two
   cycles, 2 M modulo 10, which the unwrap about M read as 2 M - 10: the window came out 10 - M counts
   short, at least 2 counts and over 1 % at M = 5 to 8. The previous value now advances by the count
   expected over an illegal read. Cases illegal_count_read_m5 to m10 pass; on a copy with the value held they
   fail at M = 5 to 9 (at 9 on the window alone) and pass at 10 (bench `logic`, by hand on a work branch before its merge).
9. DIVIDE took the low four bits of any write, so a write of 4 or 12 from lock started a search at that M,
   and 21 applied 5. The register now ignores a write outside 5 to 10 (case divide_ignores_out_of_range).
10. No case reached the acquisition timeout, FAILED's band or the fine-rail cause of loss of lock: copies of
   the RTL without each passed 40 of 40 cases (design review M-8), because the failure cases compared the band
   output in FAILED with BAND's read-back, which is the band in use, and no case drifted the DCO past the
   fine range in lock or kept it out of reach in acquisition. Cases for each were added, the failure cases
   now compare the band with the value that BAND holds, and every one fails on its copy (DUMAQ, section
   3.5).
11. The reset bench fed a counter state that is no Johnson state and stopped in the band search, so
   nothing after it was checked for unknown outputs. It now runs in bypass with a legal counter through
   lock, a hop and a sweep of every register address (DUMAQ, section 3.5).
12. With the plant's DCO noise taken from the tables (the phase-noise bench's white and flicker FM, -88.3
   dBc/Hz at typ, where the harness had typed -95 dBc/Hz as white FM), fb_just_before_ref fails again: at
   0.1 ns its first new code is 16, not 0. The RTL reads as it should. The word that FB samples is read
   at the next REF rise, so the first read after REF is moved holds the last FB from before the move, a
   lock read of 15 or 16 as the toggle falls, and only the next read holds the late FB's word (0). The
   case counts a code as new when it differs from the code in use before the move, so it passes when the
   last two lock reads are both 16 (as under the typed noise, bench `logic` on commit 1d36fe4) and fails
   when they read 15 then 16 (commit 73a7590, by hand on a work branch before its merge, its trace: codes 15, 16, then 0).
   The case's premise was wrong, not the logic. The case now judges the first read that takes a late FB's
   word, whole or in flux (the plant's log of each read's FB delay and newest word); the reads before it
   hold an earlier FB's settled word. It passes with the tables' noise (first codes at 0.1 ns: 16, 0, 0,
   the 16 being the word of the FB before, as FB came under the samplers' delay ahead of REF; bench
   `logic`, by hand on the merged tree).
13. The gain calibration's span limits and the acquisition's retries were untested or unbounded (design
   review N-6). A copy of the RTL without the span check passed every case: the one case that failed the
   step, a dead fine DAC, failed through the divider's overflow. TIMEOUT took any write, so with 20 no
   attempt could last the 33 cycles that lock needs, and the recovery ran COARSE and GAIN seven times in
   2000 cycles without lock or FAILED. TIMEOUT now ignores a write under 33, the shortest acquisition, the
   third timed-out attempt in a row stops in FAILED with step 6, and cases sit 2.5 counts inside and
   outside each span limit (DUMAQ, sections 3.2 and 3.5).
14. The reset bench printed lock_drops and sweep_changes and failed on neither, and no case read a
   register back after writing it (design review N-7): a copy that stores NORM writes halved passed both
   benches. The reset bench now fails on either figure, and a case writes every read-write register over
   its field and checks that the read-only addresses ignore writes (DUMAQ, section 3.5).
15. A supply step of 20 mV in 1 us drops lock, although the DCO's shift (2.6 to 3.4 %) lies inside the
   fine range (bench `logic`, hop_sequence_supply_*, by hand on commit 39b1c0b). Cause: the supply bench
   measured the DCO at 1250 to 1700 ppm a mV (17 to 20 % over 1.14 to 1.26 V, where the design review's
   S-1 took about 8 %), and in the narrow gear the loop cannot follow 3 % a microsecond. FB drifts ahead
   of REF, the line reads code 0 whenever FB leads (it only measures FB after REF), so the integrator
   slews at most k x 15.5 taps a REF cycle: 3.3 LSB, about 0.8 % a microsecond at typ (0.5 at fast, 1.2 at
   slow), about 5 mV a microsecond of supply. The count window then reads 1.5 % off and loss of lock
   recalibrates, 7.7 to 7.8 us. The same 20 mV drifting over 10 us is tracked in lock at every corner.
   Not fixed: the recovery is the designed answer to a supply change (S-1), and the specification sets no
   supply slew. A shift to the wide gear while the read sits at code 0 in lock would follow about 13
   times faster; that change to the logic is not made or reviewed here.

## 5. Loop bench

1. After the logic's enable the DCO started at 1.15 GHz and reached its preset 1 GHz only after about
   150 ns, while the bias decoupling charged. The loop deck now starts the bias nodes of the reference and
   the DCO from an operating point at the preset code (`.ic`).
2. With initial conditions on the divider's outputs as well, the operating point failed ("timestep too
   small"). Those conditions were dropped; the bias conditions alone converge by source stepping.
3. The first transistor run started with a phase error of 18 ns. The REF phase step was applied from the
   REF edge before the first FB edge, which was the divider's release edge itself, so the release moved
   with REF. The step now starts at the first REF edge after the release.
4. The MOSFET count of the assembly read 474 instead of 668, because trailing `$` comments were taken for
   subcircuit names. Comments are now stripped before the count.
5. With the first REF edge at 0.3 ns the logic missed it, so the enable came 20 ns late and the bias,
   pulled off meanwhile, left the DCO 4 % fast at the divider's release; the first reads saturated. The
   first REF edge is back at 1 ns, and the divider is released after eight REF cycles (160 ns) of settling.
6. The first clean-clone sign-off run ended in FAIL. The planted fault's message (`sign_errors`) was printed
   by the filter bench without the fault too; the fault now looks for "filter bench failed", which only a
   failing bench prints. The fast corner's loop errors were not yet on the pending list.
7. At the fast corner (ff, 1.26 V, -40 C) the loop deck's operating point failed ("timestep too small")
   with the bias nodes preset by `.ic`, so the loop bench failed there before its trial run. At the typical
   corner the same preset converged by source stepping. The loop deck now has no operating point: the supply
   ramps from 0 V in 1 ns and the transient starts from every node at 0 V (`uic`), as the chip powers up.
   The fast corner starts so, and no device was changed.
8. A 220 ns trial run found where the first FB edge fell, so that a second run could shift REF. The deck
   now pauses itself (`stop when`) 12 ns after the divider's release, predicts the first FB rise from the
   FB fall at the first clock and the clock period, and places the following REF edges with `alter`. The
   run helper took the pause messages ("doAnalyses: pause requested") for a failure; it now ignores them.
9. In the split's ten-cycle transistor run started at the fine code of the DCO sweep, the loop pulled by
   586 ppm over the window at the typical corner. The bias had not settled after ten REF cycles of SETTLE
   (see 10), and the band was switched at the release (see 11). With both mended, a run of the assembly up
   to the release (iref, DCO and every load, codes static) still put the DCO 0.21 % (typ) and 0.29 % (slow)
   below the sweep, and the loop itself ran another 0.08 % below that deck at the same code: at 50 steps a
   period the trapezoidal integration's own frequency error is of that order and depends on the other
   events of the deck. No other deck can give the loop's locked code to better than about 0.1 %, so the
   extra deck was dropped. The split's transistor run now starts at the swept code with FB at code 16, lets
   the loop take up the offset for 12 REF cycles, and measures the ten that follow.
10. The host's register writes take one REF cycle each, and CONTROL (bypass) is the ninth, so SETTLE must
   be at least 10 REF cycles. With 10 cycles the DCO was still 0.34 % fast at the divider's release at the
   typical corner: from the supply ramp the bias settles with a time constant of about 32 ns (1238 MHz at
   30 ns, 1026 MHz at 100 ns, 999.5 MHz at 190 ns). SETTLE is now 16 cycles (320 ns).
11. With the band at its reset value (32) during SETTLE and the preset band applied at the divider's
   release, the DCO ran 0.14 % slower after the switch than with the preset band from the start (996.4
   against 997.8 MHz at typ) and recovered by only 60 ppm in 100 ns, because the bias of the ring depends on
   the band it runs in. The loop bench now writes CONTROL with bypass and band_forced, so the band is the
   preset one from the CONTROL write on, eight REF cycles before the release.
12. The lock point CENTER x tau less an assumed 0.25 ns sampling latency was 130 ps off at typ, so the
   phase start was 0.43 ns instead of 0.3 ns. Computing it from the line input's delay and the sampling
   pulse's end was still 73 ps (typ) and 97 ps (slow) early. The bench now sweeps FB across the lock point
   on the TDC alone in quarter taps (benches/decks/loop_code.sp) and takes the middle of code 16's bin.

13. The run record took the commit at the end of a run, so runs of 20 to 60 minutes were filed under
   commits made while they ran. The loop bench now takes the commit and the state of the tree when it
   starts; the first three entries of doc/loop_runs.md were corrected to their start.
14. The split at the fast corner stopped after its transistor run: in the behavioural settling run the TDC
   code wandered by more than one tap within the last ten REF cycles, so the settling measure raised and
   the bench printed no lock figure. The settling time has no row, so a code that never stays within one
   tap is now printed as a plain line ("settle_us not measured: ...") and the lock figures stand.

15. The locked frequency missed 100 ppm at slow (270 ppm in the split's ten transistor cycles, 127 ppm in
   the whole loop stopped ten cycles after lock), a row met in the first loop over 23 cycles. Cause: in lock
   the phase wanders inside one TDC tap without a code change (the fine code sat still for ten cycles at
   slow), so a window of W REF periods resolves the mean frequency no better than tau / (W T_REF), 415 ppm
   over ten cycles. Fix: the split's settling runs hold lock for 200 REF cycles (3.3 ppm at slow) and the
   whole loop's phase start for 50 (0.97 ppm at slow); the ten-cycle figure is printed as ferr_ten_ppm with
   that bound beside it.
16. CI's run of commit 12d527f failed model_agreement at slow: step_err_pct 23.7 % against 20 (13.1 at
   typ, 7.9 at fast). With FB 0.3 ns late the slow corner's 83 ps taps give a first read only 3.6 taps
   from the lock point, and the codes are integers, so a single code's difference over the 20 reads is
   already a large share of that step: the figure had a floor set by quantisation, not by the model.
   The phase start now places FB 0.45 ns late (the first read then 4.5 taps from the boundary at slow, 7.5 at typ, 11.5 at fast, the split's step_taps). The split
   (by hand on commit 1bc4b62 with this change) gives 8.4 / 12.2 / 4.3 % at typ / slow / fast, and the
   model with twice the DCO gain still fails the row (41.7 / 42.2 / 40.2 %).
17. The same CI run took 96.6 minutes on a clean clone, over the 90 allowed: signoff's spec stage took
   70 minutes, led by the split's transistor run at fast (60 minutes of a core; 50 at typ and 43 at slow),
   and the faults 26. The host now writes CONTROL (bypass, band forced) second instead of ninth, so the
   preset band is in force from the second REF cycle; SETTLE is 10 REF cycles instead of 16, as the DCO
   with its band plates held is within about 11 ppm of its final frequency 200 ns after enable and after
   a band step (bench dco_start); and the transistor run holds 6 REF cycles before its window instead of
   12. The bench checks that SETTLE outlasts the host's writes. The split's transistor runs then took
   32.9 / 27.9 / 36.9 minutes at typ / slow / fast (one core each, three side by side with the model
   bench's three corners), with count_errors and correction_wrong 0, spur_dbc -62.4 / -57.8 / -73.5 and
   power_mw 6.55 / 5.45 / 8.13. At slow the ten-cycle window now reads codes 16 to 18, because after 6
   cycles the loop is still taking up the DCO's offset from its sweep (ferr_ten_ppm 1041, against the
   one-tap bound of 416): the window is in lock by the logic's rule but not yet settled.
18. Two clean-clone CI runs on this machine after those cuts: commit 1ef2c17 took 84.3 minutes (spec stage
   60.3, faults 23.6, but the top-bit fault's model bench stopped early, section 6, item 10) and commit
   b6aebec 94.8 minutes (spec 60.6, faults 30.2; a by-hand model bench at typ ran beside its first 16
   minutes), both over the 90 allowed or at its edge. The faults stage runs four benches at a time, so
   the model bench's three corners under the top-bit fault, 16 minutes each, came after the TDC bench's
   first two corners. Most of the model bench is its DCO survey, 112 short runs one after another (about
   10 minutes). The survey now runs four side by side, inside signoff too: under the fault at typ the
   bench printed the same figures and lines as the serial run of section 6, item 10 and took 8.7 minutes
   instead of 16 (survey 3.2 instead of 9.6), and the faults stage alone (`signoff run signoff/dumaq.toml
   --only faults` on a clean clone of commit cec1e09) ran its fault benches in 21.6 minutes, against
   30.2 in the run of b6aebec; the TDC bench's fast corner is now its last. (Run alone, that command then
   starts a clean baseline of every row at two cores, which was stopped.) A whole CI run on that commit
   was not made here; from the two stages it should take about 86 minutes.
19. In CI's queue the project's own rows ran the dco_start bench, 14.6 minutes a run at typ, after the
   clock-buffer bench's 153 runs, so its three runs could end after the loop's and lengthen the spec
   stage, and the div2 configuration ran only after the whole dumaq run, adding its slowest corner (33
   frequencies at fast). The project's rows now put the longest runs first (dco_start, tdc, divm, then the
   clock-buffer bench), unchanged but for their order, and `make check` runs the div2 configuration beside
   the dumaq one with each exit status kept. Coarser steps for dco_start and divm were refused: at 25
   steps a DCO period the drift after enable read 184 ppm at typ against 11.1 at 50, a numerical error and
   not a drift, and divm at 25 steps a clock moved its latency from 214 to 226 ps.

20. The model's agreement was judged against a behavioural copy of itself (design review M-6). CI's
   step_err_pct compared the model with the split's behavioural phase start, which is built from the same
   DCO gain, tau, NORM and gains, so a DCO gain measured twice too high halved the written gains in both
   and the figure did not move while the transistor loop ran at half its gain. The split's second
   transistor run now steps REF ten taps earlier two REF cycles after its first read and goes on for
   eleven reads (item 25 gives the direction). The model starts in lock from that run's own state at the offset (the fine code and code of the
   read at the offset's REF edge, and its first FB where the run's fell against the measured lock point),
   with the measured DCO gain, tau, NORM and the narrow gains the host wrote, and nothing is fitted.
   step_err_pct is the RMS difference of the two code sequences over the ten reads after the first, as a
   share of the step; the model at twice and at half the DCO gain is compared with the same reads.
21. The metric cannot fail a DCO gain 0.7 times the one the model takes. On the model alone (`python3
   benches/loop.py --model-check`, the model at the measured gain standing in for the transistors, seven
   start places across the lock point's two taps, each perturbed by a quarter tap, by 2 LSB off lock or by
   the DCO's white FM), the 0.7 times model reads 11.0 to 18.2 % with a ten-tap step and ten reads,
   against 0 to 6.7 % at the measured gain. Over steps of 3, 4, 5, 6, 8, 10 and 12 taps and windows of 4 to 20 reads
   (even, and 15) its lowest reading over those starts is always under 20 %. At three taps, the step
   before, one code of quantisation spreads the measured gain's own figure to 25 % and lets twice the gain
   read as little as 19.5 %, so the step is now ten taps and the window ten reads, where twice and half the
   gain read 21.6 to 33.8 %. This is open: a 30 % error in the DCO gain that the host's gains are built from
   passes the model_agreement row.
22. In its first version the new start read the model's first FB as the first FB after the offset's REF
   edge, 19.5 ns late at typ: after a ten-tap offset FB rises before REF's own edge, because the lock point
   is only about seven taps of line delay after it. The start now takes the FB edge within half a REF
   period of the lock point after that REF edge.
23. The split's transistor run took about 30 minutes of a core a corner and the bench about 40 inside
   signoff, against a CI that needs the bench near 28 minutes a corner: 8 minutes of preamble (the DCO
   sweep, the tap-delay deck and the lock-point vernier one after another) and 31 REF cycles on
   transistors at about 2 000 time points a cycle, of which 6 let the loop take up the DCO's offset from
   its sweep, the DCO in the loop running 0.1 to 0.3 % off the bare sweep. The transistor part is now two
   runs side by side, each started in lock: ten REF cycles in lock for count, frequency, spur and power,
   and the REF offset for the correction's sign and the model's agreement. Each forces the narrow gear, so
   the host writes six registers, and the deck writes FINE_PRESET itself in the last cycle of SETTLE from
   its own DCO at fine 1024 (the logic holds mid-scale during SETTLE), measured over the 30 ns before the
   write against the sweep's frequency at that code, so the assembly's loads and the integration's own
   error are in the preset. The window in lock now starts two REF cycles after the first read. The sweep
   runs beside the tap-delay deck and the lock-point vernier, which runs as two decks side by side (2.2
   minutes at typ against about 8). By hand on commit 90f6b16, one core a corner, the two runs took 20.6
   and 21.2 minutes at typ, 16.0 and 17.6 at slow and 23.1 and 23.9 at fast (48 665 to 55 302 time
   points each, about 25 ms a point with every core of the machine busy); side by side at typ (commit
   fd66dc5) the bench took 24.6 minutes of wall time. Its core time, 38 to 51 minutes a corner under that
   load, is still over the 35 wanted: each run repeats the ten REF cycles from power-up to the first read.
24. The trim's first window, 86 to 136 ns after power-up, read the DCO 0.57 % low at slow: the ring's bias
   there settles with a time constant of about 15 ns after the band is set at 22 ns (983, 996, 999, 999.7
   and 999.9 MHz in the 20 ns windows from 80 ns). The trimmed code, 1187 against the sweep's 928,
   left the loop running fast, and with the narrow gear forced its reads fell from 14 to 8 over 13 REF
   cycles. SETTLE is now ten REF cycles for these runs and the window is the 30 ns before the write at
   REF edge 9 (146 to 176 ns).

25. With REF ten taps later, the split at slow (by hand on commit fd66dc5) printed correction_wrong = 1:
   the read at the offset's REF edge was code 0 and set the fine code 270 LSB down, and the next read, 5,
   moved it back up, so the check saw a rise. The lock point is only about seven taps after REF's edge
   (397 ps at typ, 606 ps at slow, 262 ps at fast), so REF ten taps later comes 0.14 to 0.27 ns after FB,
   and the read at its edge met the stale flag that FB had just raised (it rises 0.15 to 0.28 ns after
   FB) and was taken as FB leading REF, as the logic takes a stale read. At typ the same edge read 16 and
   the figures held (step_err_pct 6.4, twice and half the gain 30.2 and 33.7 %). REF now moves ten taps
   earlier, which puts FB 26 taps down the line, about 1 ns after REF's edge and far from the next one;
   the check is that the code and the fine code both rise.

26. CI's clean-clone run of commit d27f859 ended in ERROR after 51.1 minutes: the loop bench stopped at slow
   and fast in its lock-point vernier ("the code does not rise with the delay across the sweep"). The
   vernier had been split into two decks side by side, checked at typ only; the second deck's first read
   came a code low (14 after part one's last 15 at slow), because each deck's first pair starts the line
   and samplers from the operating point. Each deck now runs one pair more and leaves its first out; the
   lock point reads 397.363 / 605.931 / 261.839 ps at typ / slow / fast, as the single deck did (by hand
   on the main line, 2.3 to 2.5 minutes each with the tap-delay deck).

27. CI's clean-clone run of commit 8eb88e9 ended in FAIL after 65 minutes (spec stage 55.1, faults 9.4,
   all three faults caught): the loop bench at fast and the div2 bench at fast passed their time-outs
   (50 and 8 minutes), which had been set at about twice each run's time on a lighter machine. With nine to
   eleven simulations on eight cores the runs took half as long again or more (loop 43.5 at slow and
   46.8 at typ, the two transistor runs 34.5 to 40.0 each side by side; div2 3.3 at typ). Every other row
   ran and passed or stood as pending. The time-outs are now over the minutes of that run (loop 80, model
   25, dco 12, dco_start 40, div2 20), as before this session for the loop and div2. The run also shows
   that CI's 50 minutes are out of reach with the loop at all three corners on this machine (README,
   section 4.1).

28. The model_agreement row could not fail for plant errors that move the bandwidth (design review N-5).
   With the model as the truth at the bench's own step and window (ten taps, ten reads, seven start
   places, three corners), a DCO gain 1.5 times the true one read 16 to 20 %, the integral path missing
   6 to 7 % and four times too large 12 to 16 %: the REF-offset run forced the narrow gear, whose ten
   reads after the offset show only the proportional descent, and the integral path and the loop's delay
   act later. The run now forces the wide gear with the wide gains that the logic's start-up stores, so
   the reads carry the undershoot that the integral path and the delay set; the model takes the loop
   delay from the measured lock point and dividers' latencies, and its first read is checked against the
   transistors' (rows loop_first_read and loop_step_after_ref). In the wide gear a ten-tap step carries the
   undershoot to REF's edge at typ and fast, where the chip reads a stale word, so the step is nine taps.
   On the model alone a DCO gain 0.5, 1.5 and 2 times the true one, no integral path and four times it now
   fail the row at every start; 0.7 times the gain (16 to 32 %) and tau 1.2 times (7 to 24 %) still do not
   (README, section 3.4). On transistors the row now reads 19.1 / 19.0 / 14.4 % at typ / slow / fast
   (extracted div2): the margin goes to two things the model lacks, the TDC reading a code above the
   vernier's lock point in the assembled loop (one or two more on the read after the largest update) and the
   DCO's lag of about 5 ns after a fine step. Both are open.

## 6. Model bench

1. The charge kicks' phase steps changed by up to 15 % with where the fit window started. Each kick leaves
   a persistent period change of about -7 ppm (not located in the DCO). Each gap between kicks now gets its
   own straight-line fit, and a kick's step is the jump between the lines either side of it.
2. One kick's step read about 10 % off its neighbours: a crossing 1 ps before the next kick fell inside
   that kick's pulse. Crossings in the 0.02 period before each kick are left out.
3. The bias's white noise read 6.7 dB low: it was read at 10 MHz, above the bias's cutoff near 5 MHz. It
   is read at 1 MHz, and the bench prints the cutoff.
4. The first jitter figure was 32.0 ps at typ against 16. The DCO's phase noise is -79.4 dBc/Hz at 1 MHz,
   and the bias sets it: the current reference's thermal noise, mirrored about eleven times into pgate
   (-80.7), and the flicker of the local bias diodes (-85.3), against about -101 from the ring itself.
   The same noise keeps four of the ten one-step hops from holding a 1 us frequency count within 100 ppm.
   Fix, attempt 2 (section 1, item 11): the reference as eight units, -84.5 dBc/Hz at typ; every hop then
   relocks within 3.82 us, but the jitter is still 20.7 ps (open). A bias filter does not fit the
   start-up limit with thin-oxide gates' leakage.
5. A relock measured on the DCO's frequency a REF cycle, or averaged over five, never settled within
   100 ppm: in lock the proportional path moves the DCO by about 430 ppm a TDC step. The integrator's code
   is no better, since the phase sits half a tap off in lock and the proportional path then carries a
   steady share. The relock is now a frequency count over a 1 us gate, which the phase's wander within a
   tap limits to 54 ppm at typ and 83 ppm at slow.
6. The model compared with itself read 7 % apart when the copy started in the middle of the first read's
   tap: the TDC cannot say where in that tap the loop's first FB fell, and the trajectories depend on it.
   The comparison takes the best of 16 places across that tap (under 5 % against itself).
7. The lowest bandwidth was read 1.47 MHz at slow, at fine 0, 1024 and 2047 with each half's mean DCO
   gain and NORM taken as exact, while the fine curve compresses toward its top: at slow, band 60, the gain
   per LSB falls from 50.9 ppm between fine 0 and 256 to 30.6 ppm between 1792 and 2047, and the local gain
   at fine 2046 is 28.2 ppm. The loop may hold any code from 1 to 2046 in lock (the logic drops lock only at
   a rail), so the mean hid the code where it is slowest. Fix: the model bench measures the curve at nine
   codes at each M's band, and judges bandwidth and peaking at the local gain over every code from 1 to 2046,
   at the band and the NORM that the logic's own runs stored. On the same DCO this reads 1.171 to 2.686 MHz
   at slow and 1.464 to 2.794 MHz at typ (model bench, schematic, by hand on a work branch before its merge; lowest at M = 10
   with fine at 2046, highest at M = 5 with fine at 1), which misses the limits at both corners (open: the
   fine DAC's compression).
8. The jitter, third attempt: the DCO's bias noise (section 1, items 11 and 15). The first choice, an RC
   filter where the ring sources take their bias, was checked against the DCO's 50 ppm drift rows. The
   frequency moves 1.22 ppm per microvolt on either source gate (typ, by simulation), far less than the
   source's gm/I suggests, so the resistor's own noise is small (R = 30 kohm with 20 pF would already sit
   near -106 dBc/Hz at 1 MHz a side). But the thin-oxide sources' gates leak (0.32 nA a stage on the PMOS
   side at typ, 0.85 nA at fast; about 1 nA in all on the NMOS side at fast), so once the bypass opens the
   filtered node ramps at I_leak / C whatever R is. With 400 kohm and 20 pF on both gates and the bypass
   opened 1 us after en (fast, band 42, fine 1033, a hand deck on a work branch) both nodes moved about 50 uV
   a microsecond and the DCO 120 ppm between 1.1 and 1.95 us. Meeting 50 ppm needs over 100 pF a side,
   or a total offset I_leak R under about 40 ppm, which leaves a corner near 300 kHz and still fails at
   fast by a few ppm with 40 pF a side. The static offset of that filter at slow and 125 C is I_leak R
   times 1.22 ppm/uV: about 0.34 nA through 400 kohm, 170 ppm, on the PMOS side. A filter at the main
   source's gate instead leaks less (57 pA, 1 Mohm, 20 pF: 57 uV, about 180 ppm, static at slow), but its
   capacitor must charge from the reference at enable: at slow (band 59, fine 1709, hand deck) the DCO was
   still -10 600 ppm off at 500 ns and -540 ppm at 800 ns. The diodes and ring sources scaled in length
   together were taken (section 1, item 15): -88.3 dBc/Hz at typ, 3.7 dB short of the plan's budget, now
   set by the reference's thermal noise (-91.3). Open: a quieter reference (more units), or a filter whose
   leakage ramp and start-up meet the drift rows.
9. CI's run of commit 12d527f, the first on the repaired DCO, failed both bandwidth rows: 1.30 MHz at
   slow and 4.13 MHz at fast, with the fixed gains of 48 ppm per LSB. The fine DAC's units now take a
   share of the ring's own current, so its gain per LSB follows the ring's speed: about 31 to 43 ppm at
   slow, 46 to 58 at typ and 61 to 73 at fast, and the bandwidth grows about as the 1.3th power of it.
   Fix: the logic calibrates the gain at start-up (step GAIN after NORMALISE: the divm clock counted at
   fine 0 and at fine 2047 over 64 REF cycles each at M = 10's band) and stores the four gains scaled by
   48 ppm over the gain measured; the narrow gear's design point is 1.85 MHz at the calibrated gain, so
   the spread over M and the fine code leaves margin at both limits (README, section 3). Bench model (by
   hand on commit 1bc4b62, model on the schematic's figures): 1.731 to 2.319 MHz and 1.07 dB at typ,
   1.527 to 2.364 and 1.15 at slow, 1.792 to 2.269 and 1.06 at fast; start-up 8.16 / 7.54 / 7.62 us,
   relock 2.94 / 2.58 / 2.70 us. The same runs give jitter_ps 8.80 / 8.62 / 9.20 ps, so the jitter row
   (16 ps, judged at typ) is met at the third attempt (items 4 and 8).
10. CI's run of commit 1ef2c17 failed the planted fault fine_dac_top_bit: with the fine DAC's top bit at
   half weight the model bench stopped with an error at every corner instead of printing a failing
   bandwidth. Since the jitter is timed at the logic's own band on its measured fine curve, the jitter
   part needs the curve to rise from code 0 to 2047 to find the code for 1 GHz, and it ran before the
   bandwidth, so the bench ended before the row that the fault aims at. A curve that falls back has no
   single code for the frequency and no loop to time: the jitter is now left unprinted with its reason,
   as an unstable bandwidth already was (its row then fails for want of a figure), and the start-up,
   relock and bandwidth parts run on and print what they find. With the fault at typ (model bench on a
   patched copy of commit b6aebec, by hand) the bench prints bw_min_mhz = 0.000 at M = 5, band 26, fine
   753, where the curve falls back, leaves peaking and jitter unprinted with their reasons, and ends.
11. Read once more at the end of the session: the model bench measured the jitter's fine curve inside the
   guard that leaves the jitter unprinted (item 10), so a failed DCO simulation there would have been
   reported as an unprinted jitter with the bench ending normally. The curve is now measured before the
   guard, and a failed simulation stops the bench as everywhere else in it. The loop bench's comment on
   the phase start gave 4.5 taps at slow for 0.45 ns, which is the first read's distance from the
   boundary; 0.45 ns is 5.4 of slow's taps, 8.3 of typ's and 11.9 of fast's, and the comment says so.
12. Relock was timed on the frequency that the logic commands, and the plant carried no flicker FM
   (design review M-7). In lock at typ the commanded frequency's 1 us means wander 34 to 37 ppm rms with
   white FM alone and 171 to 185 ppm with the DCO's flicker FM, over half of them past 100 ppm, while the
   output's own edges counted over the same gates wander 29 to 30 ppm: the relock figure judged a signal
   that no counter sees, and judged it without the noise that moves it most. Fix: the plant carries the
   DCO's flicker FM beside its white FM (y with S_y(f) = 2 flicker_fm / (f f_osc^2), seeded, its own
   stream), and start-up and relock are counted on the output's cycles over 1 us gates between REF's
   rises. Model bench, by hand on a work branch before its merge (commits 7339541 and e7ef5e3), schematic figures, at typ /
   slow / fast: relock 2.82 / 2.34 / 2.68 us, start-up 8.54 / 8.00 / 7.86 us (the count settles 0.32 to
   0.46 us after LOCK at every M, so the start-up is now the count's), all ten hops and six starts pass.
13. The model bench's plant took the typical corner's stale window at every corner: its table was written
   as table.json, and the plant picks the flag's and flux's window by the table's name, falling back to
   typ's. The bench's tables are now named for their corner.
14. The logic bench's plant had a typed DCO noise, -95 dBc/Hz at 1 MHz as white FM (2.5 ps a REF period),
   against the schematic's -88.3 dBc/Hz with flicker FM (4.1 ps a period of white FM alone at typ). The
   tables now carry the phase-noise bench's white and flicker FM at each corner and the harness uses them;
   the logic bench also fails when a table's recorded netlist hashes differ from analog/, as the plant
   tests already did.
15. The model bench took about 12 minutes a corner inside signoff, and the faults stage runs it at three
   corners for the top-bit fault. Most of it measured codes the model never reads: every band at mid-scale
   (64 runs) where the logic's searches visit three to five bands an M, and the six predicted bands' curves
   before the runs had shown which bands they lock in (16 more runs after them at typ and fast). The phase
   noise (3 to 4 minutes, three runs in a chain) waited for all of it. Fix: the bench measures bands 0 and
   63, then runs the logic and measures only the bands its runs used (mid-scale where they searched, the
   nine-code curve where they tracked or calibrated), repeating the runs until every band they use is
   measured; the noise starts as soon as the cold start at M = 10 stands and runs beside the rest, and a
   pass of the noisy runs at a guessed noise finds their bands meanwhile; every simulation, the logic's
   included, shares one queue of DUMAQ_JOBS places. The loop's bandwidth over 2046 codes takes one
   evaluation of the loop's shape per lock state (the -3 dB point solved per frequency as a quadratic in the
   DCO's gain), giving the same grid points. By hand with two places: 77 / 57 / 67 DCO runs, 5.50 / 4.83 /
   4.62 minutes at typ / slow / fast, against 112 to 128 runs and 16 to 17 minutes of one core before.
16. The logic bench's plant was timed by hand (design review N-8). It placed the lock point, the FB delay
   at which the code turns from 15 to 16, 16 taps after REF (870 ps at typ), where the loop bench's
   vernier reads about seven (397 / 606 / 262 ps at typ / slow / fast); it took divm's FB 250 ps after its
   I rise and the counter's sample 200 ps after REF, and carried the TDC bench's stale and flux windows as
   constants that no table check saw. Cause: the figures were typed into model/plant.py when the blocks
   were first measured; make_tables neither measured nor hashed them, so a TDC or divider change left them
   behind unseen. Fix: benches/plant_timing.py measures them at the corner (the loop bench's tap-delay
   deck and vernier, the TDC bench's line deck, which now also writes the read pulse and the counter's
   stages, and the divider bench's deck); make_tables and the model bench put each in their table with
   the sha1 of the decks and netlists that made it, and the plant reads them there. FB's word is held
   16 tau - t_lock after FB's rise (473 ps at typ), so FB up to a tap less than that before REF reads
   REF's edge in the line rather than code 0. A changed deck, netlist or figure fails pytest and the logic bench
   (check_sources, measured_sha1). Measured beside the typed figures: t_count 357 / 497 / 271 ps and t_fb
   214 / 291 / 164 ps at typ / slow / fast; the windows as typed (the same bench).
17. With the measured counter timing, the plant test that flicker FM leaves the white FM's draws alone
   failed: an I rise inside the counter's aperture throws the samplers' coin, and flicker moved one edge
   across it, so every later white draw shifted. Cause: the coin and the bits of a word in flux drew from
   the plant's main stream, which the white FM and REF's jitter share, as often as edges happened to fall
   there. Fix: the coin has a stream of its own beside the seed (as the flicker has); the white and REF
   draws no longer depend on where the edges fall.
18. The model bench timed relock on the output's counts alone, without LOCK (design review, minor), while
   start-up took the later of the two. A hop whose counts settled before the logic declared lock read
   short. Fix: relock_us is the later of LOCK asserted again and the last count off by over 100 ppm
   (relock_lock_us and relock_count_us print the parts).

## 7. Drawn divider

These were met on the drawn div2 (layout/div2.py), in DRC, LVS and the extraction.

1. The first extraction of the whole block did not end: Magic ran at full load for 10 minutes on its
   netlist and was stopped. The amplifier's NMOS row (its 4 um fingers of 2 um gates) was 51.4 um wide
   and ran about 0.1 um past both ends of the 51.2 um tap strips. Cut into pieces, only the pieces holding
   that row's ends hung. The block was widened to 52.8 um so that every row lies inside its strips; the
   extraction now takes seconds. What in the overhang held Magic was not found.
2. The extraction found vc and o1 open between the duty corrector's capacitor and resistor and the
   amplifier: their Metal3 legs ended under Metal4 lines with no via between. The script's own check of
   wire spacing cannot see a missing via; the vias were added, and the extraction matches.
3. The first drawn wires put each complement beside its partner: CK's and CKB's gate tracks side by side
   in the latches' channels, and I beside IB, Q beside QB. The extraction gave 15 fF between CK and CKB
   and 11 to 12 fF between each phase and its complement, a load that switching doubles, and the four
   phases' wiring differed by up to 7.6 fF. The tracks were reordered so that no signal runs beside its
   complement (CK beside the drivers' inputs that move with it), the latches' tracks so that their order
   maps onto itself mirrored about the axis, with the PMOS side's order reversed, at twice the track
   pitch; the CK and CKB lines were spread apart and moved clear of vc. Now CK to CKB is 6.0 fF, each
   phase to its complement 4.2 fF, the four phases' wiring 16.2 to 19.8 fF, CK's 32.6 fF and CKB's
   34.0 fF (signoff extract, capacitance only, each net's capacitors summed, by hand on a work branch before its merge).
4. On the extracted block the clock-buffer bench's quadrature error was 19.8 ps at typ, 30.5 at slow and
   13.9 at fast (21.8, 32.9 and 15.3 at div2's ports), against 0.6 ps on the schematic: the rising edges
   of IB and QB came 18 to 19 ps late at typ (spacings I->Q, Q->IB, IB->QB, QB->I +0.9, +19.5, -2.3,
   -18.1 ps; bench `ckbuf` without mismatch, extracted, commit 18396e7). The latches' channels had been
   ordered to map onto themselves mirrored from master to slave, not from each net to its complement.
   In both gate channels each latch's a lay beside its data clock and ab beside its hold clock (a 2.1 to
   2.8 fF to one clock, 0.4 to 0.6 fF to the other), so an edge of CK and CKB kicked a and ab apart, and
   in the source-drain channels a lay beside its own inverter's output (IB) while ab did not; the
   common-centroid rows also left the a and ab tracks, and the four phases' tracks, of unequal lengths
   (a 16.8 fF against ab 13.5 fF). Grounding every coupling capacitor between the latch nodes and the
   clocks in the extracted netlist took the error to 5.7 ps, and dropping all the latch nodes' wire
   capacitance to 2.0 ps (by hand on a work branch, extracted, typ). Each channel's order now maps onto
   itself reversed when every net is swapped for its complement, with the PMOS side's order the NMOS
   side's reversed; in the gate channels a lies beside its data clock on the NMOS side and its hold clock
   on the PMOS side, ab the other way round; the four phases' tracks run the latches' whole width, and
   a's and ab's tracks the same span. Now a and ab each carry 17.2 to 17.7 fF with 1.5 to 1.7 fF to
   each clock, and the phases 17.9 to 20.7 fF. The error is 8.0 ps at typ, 10.9 at slow and 5.7 at
   fast (7.3, 10.0 and 5.3 at the ports; spacings at typ +3.8, -5.2, +7.7, -6.4 ps; phase duty 50.52 to
   50.89 %; same bench, extracted, commit 6bafb60). What is left is Q and QB against I and IB: the
   slave's outputs have the inner tracks, beside the latches' nodes, and the master's the outer ones,
   so Q and QB carry about 2 fF more. toggle_fmax at slow fell from 1.4 to 1.3 GHz on the longer
   tracks (bench `div2`, extracted, commit 6bafb60). With 30 mismatch samples at typ the worst is still
   25.7 ps, 3 of 30 over the specification's 15 ps (24.9 at -40 C, 28.4 at 125 C and 1.14 V; same bench,
   extracted, by hand on a work branch before its merge), so the specification's row is not met yet.

5. div2's hold bench on the extracted block at slow. Symptom: hold_errors = 2; the outputs held
   within 0.02 mV of the rails through both 1 us stops, but the first change after each restart came
   681 and 676 ps after the first input edge, against 175 ps while running (signoff sim, by hand at
   commit 772871b; met at typ and fast, and on the schematic at all three; the same in CI's run of
   commit 80c21db). Cause: the bench, not the divider. It timed each output change from the last input
   edge of either sign, so it read the divider's delay less the 500 ps half period whenever the delay
   exceeded it: at slow the extracted block's delay is about 650 ps (an I change follows an input rise,
   a Q change an input fall, each about 650 ps later), which the bench read as 175 ps while running and
   in full after each restart, where it took the restart's first edge. Fix: the bench times I changes from
   input rises and Q changes from input falls, in the running delay and after each restart; its tests
   hold a synthetic divider of 650 ps delay at 1 GHz through both stops. hold_errors = 0 at typ, slow
   and fast, the delay 485.6 / 654.1 / 355.9 ps (signoff sim, extracted, on a work branch; README,
   section 3.8).

6. The drawn divider's quadrature, second attempt (the fifth review's N-1, N-2 and N-4; the first attempt
   is item 4). Symptom: on the first drawing the slave's outputs ran beside its own storage nodes
   (q-sab 1.56 fF against i-mab 0.37), every latch net carried 17 to 21 fF of wire, and the clock-buffer
   bench read 8.0 ps at typ without mismatch and 25.7 ps worst of 30 samples. Cause: the latch rows were
   drawn as one row over both latches, with tracks shared between master and slave, and the latches and
   output buffers were sized for the schematic's estimated loads. Fix, in steps, each measured on the
   clock-buffer bench on the extracted block by hand on this branch (typ without mismatch, worst of 30
   samples where given):
   - One latch drawn by one function over its own span and placed twice, mirrored, nets renamed, with the
     review's channel order; at first the two latches' source/drain tracks lay half a pitch apart so
     that all four phases could cross the gap on their own levels: 4.2 ps (worst 17.8, latches at k = 2). The half-pitch
     shift itself loaded the slave's and the master's outputs unlike (QB about 1.3 fF over the others).
   - Shields (vss and vdd tracks) between a and ab in the gate channels, and their lines further apart:
     a to ab fell from 4.9 to 1.4 fF.
   - Without the shift, a channel can take only two of the four crossings on their own levels (four
     would need each track past another's jumper). Splitting the crossings between the NMOS and PMOS
     sides treated either I and Q or true and complement unlike: 1.8 to 6.3 ps depending on the split.
     The inputs now step at each latch's edge onto levels that the storage nodes and shields leave free
     in the gap, so all four cross alike in both channels; with the inputs' tracks of one span and the
     exits started on the PMOS side's track: 3.9 ps (worst 18.8, latches at k = 3).
   - Sizing for the extracted load: with about 30 fF of wire on each output and 20 fF on each storage
     node the latch's delay, and with it its random share, is set by the wire. k = 3 / 4 / 6 gave a
     worst of 30 at typ of 13.4 (4 samples) / 11.1 / 10.8 ps; at slow k = 4 read 17.0 and k = 6 14.7
     (spacing RMS over the 30 samples 5.4 and 4.2 ps). A drawn length of 0.18 um in the latch did not
     help (15.1 at slow, spacing RMS 5.1) and was not kept.
   - Where the rest comes from, at slow, 30 samples (mismatch switched off by device group with the
     kit's mm_ok): spacing RMS 5.1 ps with everything, 3.9 without the latches' mismatch, 4.7 without
     the clock buffer's, and 3.4 with the output buffers' mismatch alone; one sample read 8.7 ps at the
     buffers and 2.1 at div2's ports. The kit's mismatch gives every device instance a 2 nm sigma on its
     drawn length whatever its width, so a wider device does not average it: doubling the output
     buffer's first two stages moved the worst of 30 at typ from 11.1 to 10.6 ps, and a length of
     0.16 um in its last two stages did not move it (10.6).
   - toggle_fmax at slow: 1.4 GHz with k = 6 (row 1.25); wider CK drivers (2x) gave 1.3 and 1.5x 1.4,
     so the latch's wire, not the clock, sets it; the 1.5 GHz aim is not reached.
   Kept: k = 6 latches, CK drivers 3.6u / 5.2u, the output buffer's first two stages doubled. The
   specification's rows are judged on the divider bench (section 3.7 of the README for its figures); a
   row still missed there stays in signoff/pending with its worst figure, on this second attempt.

7. CI's run of commit 2deba5b ended the div2 configuration with an error: at fast the hold bench printed
   "could not measure: waveform time does not increase". Cause: after the control section's stop and
   resume, ngspice wrote the stop's time point twice (2.442 us, at the restart from the stop low); the
   edge code refuses a repeated time, as it should for a broken table. The deck had not met it at fast
   before the corrector's start file and the 20 ps steps. Fix: the bench drops an exactly repeated time
   point, keeping the later sample, and still fails on time that runs backwards (two tests in
   tests/test_div2_hold.py); that run's waveform judged again reads hold_errors 0 and restart_quad_ps
   2.8 ps. CI has not been run again on the fix.

8. Read once more at the end of the session: the clock buffer's comment gives the detector's threshold
   (1.4 / 1.7 / 2.2 ns) and release (20 / 33 / 54 ns) as measured on the schematic with 30 k and 50 fF
   timers (section 2). The drawn block's timers are 20 k and 75 fF, the same RC, so that they lie in the
   resistor stack; the threshold was not measured again on them. The restart figures of the hold bench
   (README, section 3.8) are on the 20 k timers. The comment was left as it was because the plant tables
   hash analog/ckbuf.spice; with the hold switch's change (item 9), which remade the tables, it now says
   on which timers the figures were measured. They were not measured again on the drawn block.

9. The drawn divider's quadrature, third attempt: the duty corrector's hold switch. Symptom: at slow the
   divider bench's worst sample (5 of signoff's seeds, 18.16 ps in CI's run of commit 2deba5b) read
   17.8 ps over the window from 59 ns, 7.9 from 83 ns, 18.2 from 131 ns and 13.0 from 220 ns on: the
   corrector rang with a period of about 100 ns and settled only after about 220 ns, so the bench's
   window (132 to 148 ns) and the clock-buffer bench's (48 to 64 ns) read its transient, and where it
   settled CK's copy sat at 46.2 %. Cause: the hold switch between the first stage (oa) and the
   integrator (o1) was one 0.3u NMOS with its gate at VDD; o1 sits about 0.6 V up (the second stage's
   PMOS gate), so with the body effect at slow the switch was near cut-off: while the corrector slewed,
   oa stood at 1.04 V and o1 at 0.62 V, and vc moved at 2.3 mV/ns (0.28 uA into the 120 fF integrator,
   against the first stage's 3 uA). A 1 k resistor across the switch in the extracted netlist let vc
   settle within about 120 ns at slow (by hand, sample 5 and without mismatch). Fix: the switch is an
   NMOS of 1u and a PMOS of 2u side by side (the PMOS's gate on rb, low while running, high while
   held), drawn in the hold row (DRC, LVS and extraction pass). On the divider bench at slow (--trace,
   extracted, by hand) the figure then stays within 1.7 ps of where it settles from 103 ns and within
   0.6 ps from 132 ns, and settles at 4.8 / 6.2 / 6.4 ps without mismatch and in samples 5 and 29
   (13.0 and 14.0 ps in samples 5 and 29 before). The corrector still rings, CK's duty by about
   +-0.15 % with a period of about 65 ns at slow, for about 150 ns after its start; the clock-buffer
   bench's window moved from 48 to 64 ns, where it reads within 0.9 ps of the settled figure (three
   runs traced at slow), and every bench starts the integrator where it settles without mismatch at the
   run's process, supply and temperature (benches/div2_start.py, make div2-start), which moved little
   now that the switch conducts (vc 0.66 to 0.71 V over the five conditions, against 0.68 as the start
   before). Its ringing is not traced further. The wider switch moves more charge when it opens and
   closes: the hold bench at slow reads restart_quad_ps 12.6 ps against 10.0 with the narrow NMOS
   (hold_errors 0, running 4.2 ps, CK's copy 47.5 to 49.1 % over the first 20 ns after the restarts;
   signoff sim at commit bc0cb14, extracted), inside the project's 15 ps row with less margin.

10. The duty corrector rings, and doubling its integrator broke the DCO's drift row. Symptom: with --trace
   on the divider bench at slow, the worst sample of CI's run of commit 134fd6d (30 of signoff's seeds,
   16.64 ps there) read 31.9 ps from 55 ns, 10.1 from 83 ns, 17.0 from 115 ns, 14.6 from 159 ns and
   15.3 from 183 ns: the figure swings with a period of about 75 ns, and the window from 132 ns sits
   near a peak. The clock-buffer bench's ideal 1 GHz source shows the same at every corner without
   mismatch (slow: 2.6 ps from 52 ns, 4.9 from 76 ns, 3.8 from 112 ns, 3.96 settled after about
   200 ns). On a copy of the extracted netlist at slow without mismatch (300 ns traced, by hand): Rg at
   10 k or Rz at 120 k still rang; Rg at 0.5 k settled by about 110 ns; Cc at 180 fF overshot once and
   settled by about 130 ns; Cc at 240 fF, half the gain, settled within 0.05 ps from 64 ns without
   overshoot, from 52 ns at typ and 28 ns at fast. So the loop has too much gain for the phase lag of
   the averaging filter, whose second section drives the input pair's large gates.
   Tried: Cc at 240 fF (a 12.64 um MIM over the resistor stack; DRC, LVS and extraction passed; the
   corrector's start table and the plant tables made again), the divider bench's window from 104 ns and
   the clock-buffer bench's at 48 to 64 ns. By hand at commit 10d84bb the divider bench read worst of 30
   11.62 / 14.99 / 9.86 ps at typ / slow / fast (the quadrature row met, at slow by 0.01 ps), the hold
   bench restart_quad_ps 4.52 / 10.15 / 2.63 ps, and div2's release run passed. CI's run of commit
   b7fc122 (spec stage 56 minutes) then failed the project's row dco_drift_enable at slow: 127.6 ppm
   against 50 (7.7 before), the DCO -5412 ppm off its late frequency 100 ns after en and -127.6 ppm at
   200 ns, within 6 ppm from 300 ns; the drift after a band step, with the ring already running, read
   9.1 ppm. Not traced: the ring's load is the clock buffer, whose corrector at half the gain settles
   about twice as slowly once the ring starts, which would hold the ring's load moving for longer. Cc went back to
   120 fF with its windows, start table and plant tables (commit 04bcd6d). Next: add phase margin at the
   present gain instead of cutting the gain (the filter's second section, Rg at 0.5 k above), judged on
   dco_start at slow before the divider's benches.

## 8. The logic's flow

1. The first run (core utilisation 40 %, the flow's own arithmetic) read -0.80 ns of setup slack at slow
   after the clock tree's repair and -2.86 ns after global routing's, on paths from the TDC word into
   the fine code. The core was 750 um across with 17 % of its routing used, so wires cost about 2 ns.
   The run was stopped in detailed routing, and utilisation went to 55 %.
2. SWAP_ARITH_OPERATORS with OPENROAD_HIERARCHICAL (parallel-prefix adders and Booth multipliers chosen
   per operator, as in the platform's example) made it worse: -9.29 ns after the floorplan against
   -1.33, and -4.4 ns in the clock tree's repair. Booth multipliers alone (SYNTH_ARGS -booth) read
   -2.16 ns against -1.59 ns in a timing of the netlist after synthesis at slow, without wires. Neither
   was kept.
3. Vectorless power with the input activity propagated through the logic read 763 mW: the propagated
   transition density grows through the multipliers' XOR trees. The report sets one activity on every
   net instead (0.1 of the cycles), which reads 4.53 mW.
4. With 55 % and the flow's arithmetic, the routed logic misses setup at slow by 1.557 ns (commit
   304685e, README section 3.5). Cause: the RTL's one-cycle path from the TDC word through the decode,
   the filter's two products and its clamps takes 18.05 ns at slow with the derate; the netlist after
   synthesis reads -1.59 ns without wires, so the flow cannot recover it. Open: the fix is in the RTL. A
   copy of it outside the project whose filter registers NORM x gain and multiplies the offset by that
   product read +2.61 ns in the same timing after synthesis; that copy lags a change of NORM or the
   gains by one cycle, so it is not the product's arithmetic. Fixed: item 5.
5. Taking NORM x gain into registers alone was not enough. Symptom: with rtl/dumaq_gains.sv holding
   NORM times each gear's two gains, loaded from the registers' next values at the edge that loads the
   registers (so current in every cycle, and the same codes), the flow on commit 2bddcc2 read +0.55 ns
   after synthesis at slow without wires (not the copy's +2.61), +0.08 ns after the clock tree's repair
   and -0.17 ns after global routing's, still from the TDC word into the fine code (th[2] to
   filter.fine[6]); that run was stopped in detailed routing. Cause: the integrator's clamp stood in
   series between the integral's sum and the output's sum. Fix (commit 3dbf774): the output's sum takes
   the unclamped integral. The code is the same, because the integral passes a rail only on an offset
   of that rail's sign, whose proportional term carries the sum past the same rail, where the output's
   own clamp takes it (the gains bench: no mismatch in 200 000 random cycles against the earlier
   arithmetic, with both rails met; README section 3.5). The flow on commit 3dbf774 (`make flow` by hand,
   two cores, 56.4 minutes) reads +1.206 ns of setup slack at slow, on the register port's path through a
   gain write and its 16 by 16 product into loop_gains; the TDC word's path reads +1.214 ns. Hold 0.101 ns
   at fast, no router violations, 23 627 cells, 266 211 um2, 5.35 mW at typ (vectorless). The die grew
   from 457 030 to 646 384 um2: the floorplan is sized at 55 % from the netlist after synthesis, which
   read 325 231 um2 against about 225 000 on commit 304685e (its core of 409 049 um2 at 55 %), while the
   routed cells grew only from 253 474 to 266 211 um2. That difference was not traced.
