# ==============================================================================
# loop.py  --  phase-domain loop of DUMAQ in the REF-sampled domain
# ==============================================================================
"""Linear loop of the ADPLL, one sample a reference period.

Phases are in reference periods (UI of REF). The TDC reads phi[k] (FB late is
positive), the PI filter turns it into the DCO's relative frequency u, and
FB's phase integrates -u:

    u[k+1]   = u[k] + G*(e[k] - e[k-1]) + K*e[k]        (logic at REF k+1)
    phi[k+2] = phi[k+1] - (1 - d) u[k+1] - d u[k+2]       (DCO, FB k+2)

The word sampled at FB k is read at REF k+1 (rtl/dumaq_ctrl.sv: the filter's
fine register takes the code at the REF rise that reads it) and moves the DCO
from REF k+1 on. FB k+1 rises d REF periods after REF k+1 (d = 16 tau/T_REF
at lock, the 15/16 boundary that the read locks on), so the new frequency
already runs for the fraction d of the interval that ends at FB k+1 and for
1 - d of the one that ends at FB k+2:

    L(z) = ((G + K) z - G) (1 + d (z - 1)) / (z (z - 1)^2)

With d = 0 this is the delay of one whole cycle beyond the two integrators.

Gains in these units come from the logic's registers (UQ14.2 fine LSB per REF
period of error), the DCO's relative gain per fine LSB where the code sits,
and the TDC's normalisation (NORM, UQ0.20, against the true tau/T_REF):

    G = gain_p / 4 * kdco_rel * (norm / 2^20) / (tau / T_REF)
    K = gain_i / 4 * kdco_rel * (norm / 2^20) / (tau / T_REF)

M enters only through the band and fine code in use: the DCO runs at
2 M f_REF and FB is the DCO divided by 2 M, so a relative change u of the
DCO is the same relative change of FB, and FB's phase moves by -u a period.
"""
import re
from pathlib import Path

import numpy as np

from model import plant

F_REF = 50e6
T_REF = 1.0 / F_REF
MID = plant.MID
M_RANGE = plant.M_RANGE
NORM_ONE = 1 << 20                 # NORM, UQ0.20
GAIN_ONE = 4                       # gain registers, UQ14.2
RTL_CTRL = Path(__file__).resolve().parent.parent / "rtl" / "dumaq_ctrl.sv"

# ------------------------------------------------------------------------------
# Gears (relative frequency per reference period of phase error, per cycle)
# ------------------------------------------------------------------------------
NARROW = dict(g=0.16, k=0.004)
WIDE = dict(g=0.35, k=0.05)

# Fine codes where the gain is taken: the band's ends and its middle
FINE_POSITIONS = dict(low=0, mid=plant.FINE_MID, high=plant.FINE_MAX)


# ------------------------------------------------------------------------------
# z-domain loop
# ------------------------------------------------------------------------------
def open_loop(z, g, k, delta=0.0):
    return ((g + k) * z - g) * (1.0 + delta * (z - 1.0)) / (z * (z - 1.0) ** 2)


def closed_loop(z, g, k, delta=0.0):
    """Reference phase to FB phase."""
    gain = open_loop(z, g, k, delta)
    return gain / (1.0 + gain)


def poles(g, k, delta=0.0):
    """Roots of z (z - 1)^2 + ((g + k) z - g) (d z + 1 - d)."""
    return np.roots([1.0, -2.0 + (g + k) * delta, 1.0 + (g + k) * (1.0 - delta) - g * delta,
                     -g * (1.0 - delta)])


def response(g, k, f_ref=F_REF, points=20000, delta=0.0):
    """Closed-loop magnitude in dB from 10 kHz to f_ref/2."""
    freq = np.logspace(4, np.log10(f_ref / 2), points)
    z = np.exp(2j * np.pi * freq / f_ref)
    return freq, 20 * np.log10(np.abs(closed_loop(z, g, k, delta)))


def bandwidth_hz(g, k, f_ref=F_REF, delta=0.0):
    """Lowest frequency where the closed loop falls below -3 dB."""
    freq, mag = response(g, k, f_ref, delta=delta)
    below = np.nonzero(mag < -3.0)[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls below -3 dB")
    return float(freq[below[0]])


def peaking_db(g, k, f_ref=F_REF, delta=0.0):
    return float(max(0.0, response(g, k, f_ref, delta=delta)[1].max()))


def step(g, k, cycles, phase_step=1.0):
    """FB phase error after a REF phase step, cycle by cycle (linear, unquantised, d = 0).

    The error is e = phi_fb - phi_ref; a REF step of +phase_step makes FB look
    early, so e starts at -phase_step and decays to zero.
    """
    phi = np.zeros(cycles + 2)
    u = 0.0
    e_prev = -phase_step
    error = np.zeros(cycles)
    for n in range(cycles):
        e = phi[n] - phase_step
        error[n] = e
        u_next = u + g * (e - e_prev) + k * e
        e_prev = e
        phi[n + 1] = phi[n] - u
        u = u_next
    return error


# ------------------------------------------------------------------------------
# Registers to loop gains
# ------------------------------------------------------------------------------
def reset_registers(path=RTL_CTRL):
    """NORM and the four gain registers' reset values, read from the logic's parameters."""
    text = Path(path).read_text()
    values = {}
    for name in ("NORM", "GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW"):
        found = re.search(rf"\b{name}_RESET\s*=\s*16'd(\d+)", text)
        if not found:
            raise ValueError(f"{path}: no {name}_RESET parameter")
        values[name.lower()] = int(found.group(1))
    return values


def reset_gains(gear="narrow", path=RTL_CTRL):
    """dict(gain_p, gain_i) of one gear at the logic's reset values."""
    if gear not in ("narrow", "wide"):
        raise ValueError(f"gear {gear!r} is neither narrow nor wide")
    regs = reset_registers(path)
    return dict(gain_p=regs[f"gain_p_{gear}"], gain_i=regs[f"gain_i_{gear}"])


def gear_gains(gains, gear="narrow"):
    """dict(gain_p, gain_i) from either that form or the registers' names (GAIN_P_NARROW, ...)."""
    named = {key.lower(): int(value) for key, value in gains.items()}
    if "gain_p" in named and "gain_i" in named:
        return dict(gain_p=named["gain_p"], gain_i=named["gain_i"])
    try:
        return dict(gain_p=named[f"gain_p_{gear}"], gain_i=named[f"gain_i_{gear}"])
    except KeyError as err:
        raise ValueError(f"gains {sorted(gains)} hold no {gear} gear") from err


def norm_register(tau_s):
    """NORM as the normalisation stores it: tau/T_REF in UQ0.20."""
    return int(round(tau_s / T_REF * NORM_ONE))


def fb_delay(tau_s):
    """FB after REF at lock in REF periods: the 15/16 boundary that the read locks on."""
    return MID * tau_s / T_REF


def loop_gains(gains, kdco_rel, norm, tau_s):
    """(G, K) in relative frequency per REF period of phase error."""
    detector = (norm / NORM_ONE) / (tau_s / T_REF)
    scale = kdco_rel * detector / GAIN_ONE
    return gains["gain_p"] * scale, gains["gain_i"] * scale


# ------------------------------------------------------------------------------
# DCO gain from a corner's table
# ------------------------------------------------------------------------------
def as_table(table_like):
    """A plant.Table from a Table, a dict as in model/tables/, a corner name or a path."""
    if isinstance(table_like, plant.Table):
        return table_like
    return plant.load_table(table_like)


def kdco_rel(table, band, fine):
    """Relative DCO gain per fine LSB at (band, fine): the table's slope over F.

    The table is linear on each half, so the slope is that of the half the
    code is in; at 1024 itself the two halves' mean, since the proportional
    kicks move the code across the break.
    """
    lower = (table.f_mid[band] - table.f0[band]) / plant.FINE_MID
    upper = (table.f_max[band] - table.f_mid[band]) / (plant.FINE_MAX - plant.FINE_MID)
    if fine < plant.FINE_MID:
        slope = lower
    elif fine > plant.FINE_MID:
        slope = upper
    else:
        slope = 0.5 * (lower + upper)
    return float(slope / table.frequency(band, fine))


def band_for(table, f_target):
    """The band whose mid-fine frequency is nearest f_target.

    The search measures each band at mid-scale fine and stops when the
    refitted cap model predicts the band it just measured; the prediction is
    the nearer of the two bands around the target count (rtl/dumaq_predict.sv),
    so with the model exact the search ends here.
    """
    return int(np.argmin(np.abs(table.f_mid - f_target)))


def fine_for(table, band, f_target):
    """The fine code (unrounded, unclipped) where band reaches f_target."""
    if f_target <= table.f_mid[band]:
        return float((f_target - table.f0[band]) / (table.f_mid[band] - table.f0[band]) * plant.FINE_MID)
    return float(plant.FINE_MID + (f_target - table.f_mid[band]) / (table.f_max[band] - table.f_mid[band])
                 * (plant.FINE_MAX - plant.FINE_MID))


def bandwidth_over(table_like, gains=None, m_values=M_RANGE, fine_positions=None, norm=None,
                   tau_s=None, delta=None):
    """Narrow-gear bandwidth and peaking, worst over M and where the fine code sits.

    table_like: the corner's band table (plant.Table, dict or name) with its tau.
    gains: register values, dict(gain_p, gain_i) or the four registers by name
    (GAIN_P_NARROW, ...; the narrow gear is taken); default: the reset values.
    norm: NORM register (default: tau/T_REF exact, as the normalisation aims at).
    tau_s: the TDC step (default: the table's); delta: FB after REF at lock in REF
    periods (default: the 15/16 boundary).
    At each M the band is band_for(2 M f_REF); each fine position is a code
    in that band. Returns bw_min_hz, bw_max_hz, peaking_db, each with the
    (M, position) that gave it, and every case (with lock_fine, where 2 M f_REF
    falls in the band; the positions bound it, since the code drifts anywhere
    inside the band while the loop stays locked). An unstable case gives a
    bandwidth of nan and infinite peaking.
    """
    table = as_table(table_like)
    gains = reset_gains("narrow") if gains is None else gear_gains(gains)
    positions = FINE_POSITIONS if fine_positions is None else fine_positions
    tau_s = table.tau if tau_s is None else float(tau_s)
    norm = norm_register(tau_s) if norm is None else int(norm)
    delta = fb_delay(tau_s) if delta is None else float(delta)
    cases = []
    for m in m_values:
        f_target = 2 * m * F_REF
        band = band_for(table, f_target)
        lock_fine = fine_for(table, band, f_target)
        for name, fine in positions.items():
            gain = kdco_rel(table, band, fine)
            g, k = loop_gains(gains, gain, norm, tau_s)
            stable = bool(np.abs(poles(g, k, delta)).max() < 1.0)
            bw = bandwidth_hz(g, k, delta=delta) if stable else float("nan")
            peak = peaking_db(g, k, delta=delta) if stable else float("inf")
            cases.append(dict(m=m, position=name, band=band, fine=fine, lock_fine=lock_fine,
                              f_hz=table.frequency(band, fine),
                              kdco_rel=gain, g=g, k=k, stable=stable, bw_hz=bw, peaking_db=peak))
    if not cases:
        raise ValueError("no M and fine position to evaluate")
    unstable = [c for c in cases if not c["stable"]]
    low = min(cases, key=lambda c: -np.inf if not c["stable"] else c["bw_hz"])
    high = max(cases, key=lambda c: np.inf if not c["stable"] else c["bw_hz"])
    peak = max(cases, key=lambda c: c["peaking_db"])
    return dict(bw_min_hz=low["bw_hz"], bw_min_at=(low["m"], low["position"]),
                bw_max_hz=high["bw_hz"], bw_max_at=(high["m"], high["position"]),
                peaking_db=peak["peaking_db"], peaking_at=(peak["m"], peak["position"]),
                stable=not unstable, norm=norm, tau_s=tau_s, delta=delta, gains=dict(gains),
                cases=cases)
