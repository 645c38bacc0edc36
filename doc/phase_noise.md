# DCO phase noise by source

The specification judges jitter on a phase-domain model. Its DCO noise comes from the impulse sensitivity
function (ISF) of the ring and from `.noise` of the ring's devices and bias at points along the cycle. The
method follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal
of Solid-State Circuits, 1998), sections III to V. `benches/dco_noise.py` runs it, and `model/phase_noise.py`
holds the equations.

## What is run

The bench runs three ngspice jobs on the schematic: iref, dco and the clock buffer as its load (209
MOSFETs; the noise deck adds 48 in its stage copies), with `trap`. The code is held by DC bit sources.

1. **Unkicked ring** (`benches/decks/dco_isf.sp`, no charge): 25 ns of settling and 12 ns more, at 4 ps
   steps. This run gives the period, the swing of ring node n1 and twelve bias points of ring stage 1
   (input `osc`, output n1), spaced equally over one period.
2. **Kicked ring** (the same deck): 40 kicks of 2 fC into n1 in one transient, at 200 steps a period. Each
   kick is a 10 ps current pulse, about 0.5 % of q_max. They come every 5 + 1/40 periods, so they walk
   once through the cycle, and each phase step has settled before the next kick. Each of the ring's six
   crossing series (n1, n2, osc, rising and falling) gets a straight line between every two kicks. A
   kick's phase step is the jump between the lines on either side of it, taken at the kick, and averaged
   over the six series: delta_phi = -2 pi delta_t / T. The voltage step of each kick, against the same phase
   one period earlier, gives the node capacitance C. Then q_max = C V_swing and Gamma = delta_phi q_max / dq.
   A Fourier series of 8 harmonics is fitted through the 40 kicks.
3. **Noise** (`benches/decks/dco_noise.sp`, `.noise` from 10 kHz to 10 MHz): twelve copies of ring stage 1
   (the same four devices, sizes and junctions; the bench checks them against the DCO's netlist). Each
   copy's input and output are held at one bias point, and its sources sit on the DCO's own pgate and
   ngate through unity buffers. The current in the output's holding source is the noise that each device
   puts into n1 at that point. The DCO's own ring sits at its metastable operating point, which leaves
   its local bias where it is in oscillation (pgate 0.3870 V in oscillation, 0.3869 V held, at typ). A weighted sum of the
   copies' currents, with weights 3 Gamma(x_k) / (12 q_max omega_0), is the ring's relative frequency
   change. Its `.noise` gives each bias and fine-DAC device's frequency noise with the device's
   correlations kept.

The three ring nodes carry the same ISF shifted by a third of the cycle (the ring's symmetry), so stage 1
stands for all three stages, and the ring's sources count three times.

## Sources

| source | devices | counted as |
|---|---|---|
| ring NMOS | inverter NMOS and NMOS starving source, channel and other white noise | Gamma_eff,rms, white |
| ring PMOS | inverter PMOS and PMOS starving source, white | Gamma_eff,rms, white |
| ring flicker | flicker of the four ring devices | Gamma_eff,dc, 1/f^3 |
| bias thermal | iref (beta multiplier and its resistor), pgate/ngate diodes, main source, CTAT source, the fine DAC units' diode and its copy of pgate | relative frequency noise, white |
| bias flicker | the same devices' flicker | relative frequency noise, 1/f^3 |
| fine DAC | DAC units, steering switches, dump and lower-DAC bias (they carry current at every code) | relative frequency noise, both |

White noise is read at 1 MHz and flicker at 10 kHz (as K = S f). Every PSD is single-sided, and
L = S_phi / 2. The ring devices' PSDs at the twelve points are interpolated, as amplitudes, onto 240
phases of the cycle, where the fitted ISF is evaluated for Gamma_eff.

## Figures (schematic)

Run by hand on a work branch before its merge: `python3 benches/dco_noise.py --plot doc/phase_noise.png` at typ (`make dco-noise`),
and the same command at slow and fast (`DUMAQ_CORNER=slow`, `fast`), each at the code that its own search
(`find_code(1e9)`) gave. The circuit is the DCO with its starving sources and bias diodes at 0.52 um and
twice the width, and the fine DAC's units on a fixed share of pgate's current (doc/failures.md, section 1,
items 15 to 17). The PNG is the model's L(f) at typ from the coefficients below.

| L at 1 MHz (dBc/Hz) | typ | slow | fast | typ before |
|---|---|---|---|---|
| code (band, fine) | 50, 1311 | 58, 928 | 38, 1157 | 53, 1434 |
| ring NMOS | -111.3 | -108.6 | -113.7 | -111.3 |
| ring PMOS | -108.9 | -106.4 | -110.9 | -108.6 |
| ring flicker | -103.7 | -101.0 | -106.3 | -102.4 |
| bias thermal | -90.9 | -90.9 | -91.8 | -89.4 |
| bias flicker | -92.2 | -93.6 | -92.2 | -87.3 |
| fine DAC | -108.9 | -111.2 | -108.7 | -109.1 |
| **total** | **-88.3** | **-88.6** | **-88.8** | **-85.1** |

At typ white_fm = 8.47e2 Hz and flicker_fm = 6.43e8 Hz^2 (L(f) = white_fm / f^2 + flicker_fm / f^3),
q_max = 425 fC, Gamma_rms = 0.829, Gamma_dc = 0.018; measure() took 3.4 minutes of one core (3.2 and 3.5
at slow and fast). The right-hand column is the same command on the DCO before these changes (band 53,
fine 1434 given, by hand on a work branch before its merge). The model bench's own runs of that earlier DCO gave -84.5, -85.9
and -85.3 dBc/Hz at typ, slow and fast.

![phase noise by source](phase_noise.png)

The bias still sets the DCO's noise, 3.7 dB short of the plan's -92 dBc/Hz at typ. By device at typ (the
same run's `.noise` of the weighted sum, read one device at a time): the reference's beta multiplier gives
-91.3 in all (its two PMOS -96.6 and -96.7, its NMOS diode -98.2, its resistors -101.5), mirrored into
pgate by the main source; the pgate diode's flicker gives -94.6 and its thermal noise -102.8; the fine
DAC's copy of pgate -101.5; the ngate copy and diode -102.9 and -103.7; the main source -103.4. The
bias's white noise falls above about 14 MHz, through the reference's and the mirrors' poles; white_fm
holds it flat, which overstates the bias above that offset. An RC filter of the bias does not fit the
DCO's 50 ppm drift rows (doc/failures.md, section 6, item 8): the reference's own thermal noise is now
the largest share, and only a quieter reference or a filter that passes those rows removes it.

## Checks

- On the DCO before section 1, items 14 to 17, of doc/failures.md: a DC current of 1 uA drawn from pgate,
  in a hand copy of the two decks, moved the transient ring by
  +2560 ppm. The weighted sum of the noise deck predicted +2442 ppm (band 54, fine 620, typ), 5 % apart.
- The kicks' phase steps moved by less than 0.4 % of the largest step as the fit window started 1.5 to
  3 periods after each kick. The lines' residual is 0.2 fs rms, against steps of up to 1.0 ps.
- The ISF's rms, 0.83, is close to the estimate for a three-stage ring in the same paper (about 0.76).

## Not counted

- The ring devices' white noise is read at 1 MHz with the stage held. Near the harmonics of the
  oscillation, the capacitance at the internal source node shunts part of a starving source's noise,
  so this reading overstates it somewhat.
- Not counted: the noise of the band bank's switches (the on-resistance in series with each band
  capacitor) and of the plate holds and their vmid level (about 1 % of a ring device's noise current
  by hand, from 4kT/R of a 16 kohm hold against the ring's transconductance), the clock buffer's, and
  the supply's.
- Each kick leaves a small persistent change in the ring's period: about -7 fs a kick (7 ppm) at typ.
  Its slow state has not been located. The per-window lines take it out of the phase steps.
