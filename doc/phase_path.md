# DUMAQ phase path under mismatch

The four phases' spacing is set by CK's high time (clock buffer, I to Q), by the two latches of div2 and by
each phase's output buffer. The tables below split the quadrature error between them: the clock-buffer bench
(benches/decks/ckbuf.sp, div2 driven at 1 GHz through 200 ohm, each phase on an output buffer into 0.5 pF)
run by `benches/phase_shares.py` on the schematic with the kit's mismatch models at seeds 1 to 30 (signoff's
samples), with mismatch in one block at a time and the other blocks' MOSFETs at the kit's mm_ok=0. Each
spacing column is the sigma of that spacing's error over the 30 samples; quad_err is the median and the worst
sample; CK duty is the range over the samples.

## Before sizing for matching

Run of `benches/phase_shares.py --samples 30` on the circuits of commit a68c1d6 (schematic).

| corner | mismatch in | quad_err median / worst, ps | at div2's ports, ps | sigma I-Q / Q-IB / IB-QB / QB-I, ps | CK duty, % |
|---|---|---|---|---|---|
| typ | all | 8.6 / 22.8 | 4.0 / 12.2 | 7.50 / 8.79 / 7.99 / 6.82 | 49.32 to 50.93 |
| typ | ckbuf | 2.9 / 10.2 | 2.8 / 10.2 | 4.07 / 4.07 / 4.06 / 4.07 | 49.32 to 50.93 |
| typ | latch | 2.9 / 8.0 | 2.3 / 6.2 | 2.42 / 2.58 / 2.43 / 2.55 | 49.93 to 49.93 |
| typ | div2 | 0.3 / 0.5 | 0.0 / 0.1 | 0.17 / 0.21 / 0.20 / 0.24 | 49.93 to 49.93 |
| typ | outbuf | 7.4 / 16.4 | 0.2 / 0.4 | 5.84 / 5.31 / 5.64 / 5.86 | 49.93 to 49.93 |
| slow | all | 12.5 / 29.6 | 7.2 / 18.6 | 9.63 / 11.24 / 10.25 / 8.94 | 49.43 to 51.43 |
| slow | ckbuf | 4.9 / 15.2 | 4.6 / 15.2 | 5.15 / 5.14 / 5.13 / 5.14 | 49.43 to 51.43 |
| slow | latch | 6.9 / 14.5 | 5.9 / 12.1 | 3.29 / 3.52 / 3.34 / 3.47 | 50.26 to 50.26 |
| slow | div2 | 3.7 / 4.1 | 3.5 / 3.6 | 0.23 / 0.29 / 0.27 / 0.33 | 50.26 to 50.26 |
| slow | outbuf | 9.2 / 19.2 | 3.6 / 4.0 | 7.41 / 6.74 / 6.99 / 7.24 | 50.26 to 50.26 |
| fast | all | 6.0 / 17.6 | 3.6 / 11.2 | 5.37 / 6.33 / 5.76 / 4.87 | 49.67 to 50.89 |
| fast | ckbuf | 2.6 / 9.8 | 2.4 / 9.8 | 3.08 / 3.08 / 3.08 / 3.08 | 49.67 to 50.89 |
| fast | latch | 3.9 / 7.5 | 3.3 / 6.3 | 1.76 / 1.86 / 1.76 / 1.86 | 50.12 to 50.12 |
| fast | div2 | 2.1 / 2.3 | 2.0 / 2.0 | 0.12 / 0.16 / 0.15 / 0.18 | 50.12 to 50.12 |
| fast | outbuf | 5.5 / 10.9 | 2.0 / 2.3 | 4.10 / 3.71 / 4.00 / 4.20 | 50.12 to 50.12 |

At slow and fast the median quad_err with mismatch in one block only carries the systematic error that the
phase path has there without mismatch (3.5 ps at slow, 2.0 ps at fast, mostly CK's duty).

## What the shares say

- The output buffer was the largest share. Its 38u output PMOS was a single finger, which the kit's PSP
  models penalise (it rose in 130 ps; as ten fingers of 3.8u in 64 ps), and its four stages took 45 to 130 ps
  each.
- The kit's mismatch models draw a length error (2 nm sigma) for every instance that does not shrink with
  area. At L = 0.13u the PMOS current is very sensitive to it, so a PMOS-driven edge has a delay sigma of
  about 2.4 % of that stage's delay whatever its width (an FO4 inverter's rise: 1.1 to 1.2 ps sigma for
  W = 1 to 8u), while an NMOS-driven edge shrinks with area (0.68, 0.43, 0.28 ps for W = 2, 4, 8u). Longer L
  lowers the share but slows the stage by as much. A PMOS stage's timing spread therefore falls only with
  its delay. These figures are from a throwaway Monte Carlo of one inverter, not a committed bench.
- In the latch, the two inverters (trip point against the slow edge that the data gates give) set the share;
  widening the data gates alone did nothing, widening gates and inverters together by k lowered it about as
  one over the square root of k, with a floor from the inverters' PMOS.
- CK's duty (the clock buffer) sets I to Q directly: 1 % of duty is 10 ps at 1 GHz.

## Attempt 1: latches at twice the width, output buffers rebuilt

- latch: one cell with a width scale k, 1 in the divide-by-M (unchanged) and 2 in div2.
- outbuf: four stages in fingers of 4u or less, the input stage and the tap stage leaning to the rising
  edge, a wide output NMOS that gives the falling edge its time back, so rise and fall stay within 8 ps at
  every corner; input load 2.4u/2.6u.
- ckbuf: unchanged (no duty corrector yet).

Shares after attempt 1, `benches/phase_shares.py --samples 30` (schematic):

| corner | mismatch in | quad_err median / worst, ps | at div2's ports, ps | sigma I-Q / Q-IB / IB-QB / QB-I, ps | CK duty, % |
|---|---|---|---|---|---|
| typ | latch | 2.4 / 5.4 | 1.7 / 4.2 | 1.86 / 1.92 / 1.59 / 1.65 | 49.88 to 49.89 |
| typ | outbuf | 3.6 / 6.6 | 0.3 / 0.8 | 2.82 / 2.54 / 2.49 / 2.71 | 49.93 |
| slow | all | 8.4 / 23.2 | 6.5 / 17.8 | 6.61 / 7.75 / 7.33 / 6.37 | 49.39 to 51.40 |
| slow | ckbuf | 4.6 / 15.4 | 4.4 / 15.4 | 5.20 / 5.19 / 5.19 / 5.20 | 49.39 to 51.40 |
| slow | latch | 5.8 / 11.2 | 5.1 / 9.5 | 2.46 / 2.59 / 2.49 / 2.61 | 50.20 to 50.21 |
| slow | outbuf | 5.9 / 10.5 | 3.4 / 3.8 | 3.44 / 3.06 / 3.02 / 3.31 | 50.20 to 50.21 |
| fast | latch | 3.5 / 5.9 | 3.0 / 5.0 | 1.32 / 1.39 / 1.32 / 1.39 | 50.09 to 50.10 |
| fast | outbuf | 3.4 / 6.2 | 2.0 / 2.5 | 2.07 / 1.88 / 1.88 / 2.03 | 50.12 |

(The typ latch row is of 20 samples; the typ and fast outbuf rows are from the outbuf alone on its own copy of
the tree with the earlier latch, which does not move the outbuf's share.)

The phase path as a whole after attempt 1, `signoff sim signoff/dumaq.toml ckbuf --corner C --samples 30`
(schematic, all blocks with mismatch):

| corner | quadrature worst, ps | phases' duty, % | CK duty, % |
|---|---|---|---|
| typ | 16.4 | 49.81 to 50.64 | 49.28 to 50.90 |
| slow | 23.2 | 49.77 to 50.76 | 49.39 to 51.40 |
| fast | 14.5 | 49.76 to 50.41 | 49.66 to 50.88 |
| slow, 1.14 V, -40 C | 20.3 | 50.16 to 51.23 | 48.71 to 51.27 |
| fast, 1.14 V, 125 C | 24.9 | 49.39 to 50.26 | 50.03 to 51.68 |

Without mismatch (`benches/div_check.py`) the phases' duty at slow, 1.14 V, -40 C is now 50.55 to 50.77 %
(48.6 % before), and the quadrature error is 0.09 / 3.34 / 1.96 ps at typ / slow / fast and 0.42 and 6.57 ps
at the two crossings, of which CK's duty is all but about 1.2 ps.

So the quadrature rows still missed, with CK's duty the largest share at every corner and the cause of the
systematic error at fast and hot. The next attempt was the plan's continuous duty-cycle corrector on CK (a
loop, not a trim).

## Attempt 2: CK's duty-cycle corrector

- ckbuf: CK and CKB are each averaged by 20 k and 50 fF between them (two poles near 3 ns, the 500 MHz
  ripple 34 dB down); a two-stage amplifier with a 16u/2u input pair in four fingers (0.8 mV offset sigma,
  0.04 % of duty) integrates their difference onto vc through 120 fF with a 60 k zero (crossover 12 to
  23 MHz, 58 to 69 degrees of margin); vc moves an extra pull-up and pull-down on the mid stage, 48 to 54 %
  of CK duty over its range. 13 MOSFETs, two rppd resistors and two MIM capacitors. From a stopped clock it
  settles in about 120 ns; until then CK's duty is up to about 56 %, inside the start-up sequence's
  settling time.
- Clock-buffer bench: the corrector's integrator and filter nodes start at their typical operating point
  (an initial condition in benches/decks/ckbuf.sp), the run is 64 ns and the figures are taken over its
  last 16 ns (48 ns of settling: from the preset, CK's duty is within 0.05 % of its final value by 40 ns
  at all five conditions without mismatch, in throwaway runs of the same deck on a copy of the tree with
  the earlier latch and outbuf; the settling from a stopped clock is from the same runs).
- latch, div2 and outbuf: as in attempt 1.
- Cost: the corrector's series devices on the mid stage slow CK's edges, so the highest frequency div2
  divides fell from 3.9 / 2.7 / 5.4 to 3.0 / 2.1 / 4.1 GHz at typ / slow / fast (`signoff sim
  signoff/div2.toml div2`, limit 1.25 GHz); div2's power at typ rose from 384 to 452 uW (clock-buffer
  bench, typ, without mismatch).

Shares after attempt 2, `benches/phase_shares.py --samples 30` (schematic; latch and outbuf at slow only,
their circuits being those of attempt 1):

| corner | mismatch in | quad_err median / worst, ps | at div2's ports, ps | sigma I-Q / Q-IB / IB-QB / QB-I, ps | CK duty, % |
|---|---|---|---|---|---|
| typ | all | 4.1 / 9.5 | 2.6 / 6.6 | 3.50 / 3.11 / 3.18 / 2.97 | 49.85 to 50.07 |
| typ | ckbuf | 0.8 / 2.5 | 0.6 / 2.2 | 0.75 / 0.77 / 0.78 / 0.76 | 49.85 to 50.07 |
| slow | all | 5.4 / 12.0 | 3.4 / 7.5 | 4.44 / 4.00 / 4.24 / 3.73 | 49.85 to 50.09 |
| slow | ckbuf | 1.1 / 3.0 | 0.9 / 2.7 | 1.00 / 1.01 / 1.03 / 1.02 | 49.85 to 50.09 |
| slow | latch | 3.7 / 8.5 | 3.0 / 6.5 | 2.54 / 2.67 / 2.48 / 2.59 | 49.94 to 49.95 |
| slow | outbuf | 3.5 / 9.7 | 0.8 / 1.2 | 3.35 / 3.53 / 2.58 / 2.86 | 49.95 |
| fast | all | 3.1 / 7.8 | 2.0 / 5.5 | 2.66 / 2.41 / 2.38 / 2.28 | 49.86 to 50.07 |
| fast | ckbuf | 0.7 / 2.2 | 0.5 / 2.0 | 0.59 / 0.61 / 0.62 / 0.60 | 49.86 to 50.07 |

The clock buffer's share fell from 5.2 to 1.0 ps at slow; the latches (2.5 ps) and the output buffers
(2.6 to 3.5 ps) are now the larger shares.

The phase path as a whole after attempt 2, `signoff sim signoff/dumaq.toml ckbuf --corner C --samples 30`
(schematic, all blocks with mismatch; the crossings from the same command's crossing rows):

| corner | quadrature worst, ps | phases' duty, % | CK duty, % |
|---|---|---|---|
| typ | 9.5 | 49.79 to 50.58 | 49.85 to 50.07 |
| slow | 12.0 | 49.74 to 50.71 | 49.85 to 50.09 |
| fast | 7.8 | 49.75 to 50.36 | 49.86 to 50.07 |
| slow, 1.14 V, -40 C | 12.7 | 50.08 to 51.23 | 49.86 to 50.09 |
| fast, 1.14 V, 125 C | 10.3 | 49.41 to 50.14 | 49.83 to 50.06 |

Without mismatch (`benches/div_check.py`) the quadrature error is 0.64 / 0.69 / 0.66 ps at typ / slow /
fast and 1.73 and 0.22 ps at the two crossings; CK's duty is 49.95 to 49.98 % at all five.

Every sample now meets 15 ps at every corner and crossing, with the phases' duty within 48 to 52 %. The
stretch row's 8 ps is met at fast only (9.5 ps at typ, 12.0 at slow, the same sample each time); the
latches' inverter PMOS and the output buffers' PMOS set that floor, as attempt 1 found.
