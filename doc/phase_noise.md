# DCO phase noise by source

The specification judges jitter on a phase-domain model. Its DCO noise comes from the impulse sensitivity
function (ISF) of the ring and from `.noise` of the ring's devices and bias at points along the cycle. The
method follows Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE Journal
of Solid-State Circuits, 1998), sections III to V. `benches/dco_noise.py` runs it, and `model/phase_noise.py`
holds the equations.

## What is run

The bench runs three ngspice jobs on the schematic: iref, dco and the clock buffer as its load (168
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
   its local bias where it is in oscillation (pgate 0.3670 V both ways at typ). A weighted sum of the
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
| bias thermal | iref (beta multiplier and its resistor), pgate/ngate diodes, main source, CTAT source, local copy of nbias | relative frequency noise, white |
| bias flicker | the same devices' flicker | relative frequency noise, 1/f^3 |
| fine DAC | DAC units, steering switches, dump and lower-DAC bias (they carry current at every code) | relative frequency noise, both |

White noise is read at 1 MHz and flicker at 10 kHz (as K = S f). Every PSD is single-sided, and
L = S_phi / 2. The ring devices' PSDs at the twelve points are interpolated, as amplitudes, onto 240
phases of the cycle, where the fitted ISF is evaluated for Gamma_eff.

## Figures at typ (schematic)

Run by hand: `python3 benches/dco_noise.py --plot doc/phase_noise.png` at typ (`make dco-noise`), on this
landing's circuits (the reference as eight units, the clock buffer with its duty corrector). Its code
search (`find_code(1e9)`) gave band 53, fine 1434. The PNG is the model's L(f) from the coefficients
below, at 1.000 GHz.

| | L at 1 MHz (dBc/Hz) | with the one-unit reference |
|---|---|---|
| ring NMOS | -111.3 | -111.3 |
| ring PMOS | -108.6 | -108.6 |
| ring flicker | -102.4 | -102.4 |
| bias thermal | -89.4 | -81.1 |
| bias flicker | -87.3 | -85.9 |
| fine DAC | -109.1 | -109.2 |
| **total** | **-85.1** | **-79.8** |

white_fm = 1.18e3 Hz, flicker_fm = 1.94e9 Hz^2 (L(f) = white_fm / f^2 + flicker_fm / f^3), q_max = 418 fC,
Gamma_rms = 0.820, Gamma_dc = 0.042. measure() took 2.6 minutes of one core (3.2 with the code search).
The right-hand column is the same command on the one-unit reference (11 uA a branch), before the fix in
doc/failures.md section 1, item 11. The model bench's own runs (by hand, this landing) gave -84.5, -85.9
and -85.3 dBc/Hz at typ, slow and fast.

![phase noise by source](phase_noise.png)

The bias still sets the DCO's noise. Its white part is the current reference (its two PMOS, its NMOS
diode and its resistor), mirrored into pgate, now at eight times the current; its flicker comes mostly
from the 0.26 um pgate diode (about -89 alone) and the ngate copy and diode in the DCO's local bias. The
bias's white noise falls above about 5 MHz, through the reference's and the mirrors' poles; white_fm
holds it flat, which overstates the bias above that offset. A low-pass filter between the reference and
the DCO does not fit the start-up limit (doc/failures.md section 1, item 11).

## Checks

- A DC current of 1 uA drawn from pgate, in a hand copy of the two decks, moved the transient ring by
  +2560 ppm. The weighted sum of the noise deck predicted +2442 ppm (band 54, fine 620, typ), 5 % apart.
- The kicks' phase steps moved by less than 0.4 % of the largest step as the fit window started 1.5 to
  3 periods after each kick. The lines' residual is 0.2 fs rms, against steps of up to 1.0 ps.
- The ISF's rms, 0.83, is close to the estimate for a three-stage ring in the same paper (about 0.76).

## Not counted

- The ring devices' white noise is read at 1 MHz with the stage held. Near the harmonics of the
  oscillation, the capacitance at the internal source node shunts part of a starving source's noise,
  so this reading overstates it somewhat.
- Not counted: the noise of the band bank's switches (the on-resistance in series with each band
  capacitor), the clock buffer's, and the supply's.
- Each kick leaves a small persistent change in the ring's period: about -7 fs a kick (7 ppm) at typ.
  Its slow state has not been located. The per-window lines take it out of the phase steps.
