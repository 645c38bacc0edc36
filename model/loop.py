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
from REF k+1 on. FB k+1 comes from the DCO edge that rose d REF periods after
REF k+1, so the new frequency already runs for the fraction d of the interval
that ends at FB k+1 and for 1 - d of the one that ends at FB k+2:

    L(z) = ((G + K) z - G) (1 + d (z - 1)) / (z (z - 1)^2)

With d = 0 this is the delay of one whole cycle beyond the two integrators.
FB reaches the TDC at the lock point, the 15/16 boundary, and the DCO edge
behind it rose div2's delay and divm's latency before, so (loop_delay)

    d = (t_lock - t_div2 - t_divm) / T_REF

from the model bench's measurements at the corner. An edge before REF
(d < 0) moves the frequency's first effect to the interval after: with
d = n + r, n = floor(d), the factor is z^n (1 + r (z - 1)). Where nothing is
measured, d defaults to the lock point's 16 taps alone (fb_delay).

Gains in these units come from the logic's registers (UQ14.2 fine LSB per REF
period of error), the DCO's relative gain per fine LSB where the code sits,
and the TDC's normalisation (NORM, UQ0.20, against the true tau/T_REF):

    G = gain_p / 4 * kdco_rel * (norm / 2^20) / (tau / T_REF)
    K = gain_i / 4 * kdco_rel * (norm / 2^20) / (tau / T_REF)

M enters only through the band and fine code in use: the DCO runs at
2 M f_REF and FB is the DCO divided by 2 M, so a relative change u of the
DCO is the same relative change of FB, and FB's phase moves by -u a period.

The DCO's gain is local: with F(fine) the band's measured fine curve (its
slope from second-order differences at the measured codes, local_gain),

    kdco_rel(fine) = F'(fine) / F(fine)

and the loop is judged at every fine code that it may hold in lock, at each
M's band and the NORM and gains that the logic stored (bandwidth_over_lock).

The registers' reset values are the gears' g and k at the design gain
DESIGN_GAIN. At start-up the logic measures the DCO's gain per LSB at
M = 10's band, (N2047 - N0) / (2047 x 64 x 10) from divm-clock counts over 64
REF cycles at fine 0 and at 2047, and stores each gain as its reset value x
DESIGN_GAIN / that gain (calibrated_gains, in the logic's own arithmetic).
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
RTL_LOCK = Path(__file__).resolve().parent.parent / "rtl" / "dumaq_lock.sv"

# ------------------------------------------------------------------------------
# Gears (relative frequency per reference period of phase error, per cycle)
# ------------------------------------------------------------------------------
# The narrow gear's bandwidth at the calibrated gain is 1.85 MHz, below the
# middle of 1.4 to 2.6 MHz: the local gain over M = 5 to 10 and every fine
# code held in lock runs from 0.88 to 1.23 of the gain measured at M = 10's
# band (the low bands that M = 5 uses have the larger gain), and the
# bandwidth grows about as the 1.3th power of the gain.
NARROW = dict(g=0.148, k=0.0037)
WIDE = dict(g=0.35, k=0.05)
DESIGN_GAIN = 48e-6                # relative DCO gain per fine LSB that the reset gains assume
GAIN_CAL_WINDOW = 64               # REF cycles of each count in the gain calibration
GAIN_CAL_M = 10                    # the band it counts at: the coarse search's, for M = 10
GAIN_CAL_FRAC = 14                 # the ratio DESIGN_GAIN / measured gain, UQ2.14

# Fine codes where the gain is taken: the band's ends and its middle
FINE_POSITIONS = dict(low=0, mid=plant.FINE_MID, high=plant.FINE_MAX)


# ------------------------------------------------------------------------------
# z-domain loop
# ------------------------------------------------------------------------------
def split_delay(delta):
    """d = n + r with n = floor(d) whole REF periods and 0 <= r < 1."""
    whole = int(np.floor(delta))
    return whole, float(delta) - whole


def open_loop(z, g, k, delta=0.0):
    whole, r = split_delay(delta)
    return ((g + k) * z - g) * z ** whole * (1.0 + r * (z - 1.0)) / (z * (z - 1.0) ** 2)


def closed_loop(z, g, k, delta=0.0):
    """Reference phase to FB phase."""
    gain = open_loop(z, g, k, delta)
    return gain / (1.0 + gain)


def characteristic(g, k, delta=0.0):
    """The loop's characteristic polynomial as (plant part, filter part), their sum the whole:
    z (z - 1)^2 + ((g + k) z - g) (r z + 1 - r) z^n, d = n + r (times z^-n for n < 0)."""
    whole, r = split_delay(delta)
    plant_part = np.polymul([1.0, 0.0], np.polymul([1.0, -1.0], [1.0, -1.0]))
    filter_part = np.polymul([g + k, -g], [r, 1.0 - r])
    if whole >= 0:
        filter_part = np.polymul(filter_part, [1.0] + [0.0] * whole)
    else:
        plant_part = np.polymul(plant_part, [1.0] + [0.0] * -whole)
    size = max(plant_part.size, filter_part.size)
    return (np.pad(plant_part, (size - plant_part.size, 0)), np.pad(filter_part, (size - filter_part.size, 0)))


def poles(g, k, delta=0.0):
    """The closed loop's poles: the roots of the characteristic polynomial."""
    return np.roots(np.sum(characteristic(g, k, delta), axis=0))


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


def gain_numerator(path=RTL_CTRL):
    """GAIN_NUMERATOR of the logic: DESIGN_GAIN x 2047 x 64 x 10 x 2^14, rounded."""
    found = re.search(r"\bGAIN_NUMERATOR\s*=\s*\d+'d(\d+)", Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no GAIN_NUMERATOR")
    return int(found.group(1))


def calibrated_gains(span, path=RTL_CTRL):
    """The four gain registers that the logic stores for a span of counts N2047 - N0.

    ratio = GAIN_NUMERATOR // span (the divider's quotient, UQ2.14), then each
    register = (reset x ratio + 2^13) >> 14, clamped to 16 bits.
    """
    if span <= 0:
        raise ValueError(f"span {span} is not a count of a working fine DAC")
    ratio = gain_numerator(path) // int(span)
    regs = reset_registers(path)
    half = 1 << (GAIN_CAL_FRAC - 1)
    return {name: min((regs[name.lower()] * ratio + half) >> GAIN_CAL_FRAC, 0xFFFF)
            for name in ("GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW")}


def calibration_gain(table, band, m=GAIN_CAL_M):
    """The DCO's gain per LSB that the calibration measures at band: (F(2047) - F(0)) / 2047 / (2 M f_REF)."""
    table = as_table(table)
    return float((table.f_max[band] - table.f0[band]) / plant.FINE_MAX / (2 * m * F_REF))


def ideal_gains(table, band, path=RTL_CTRL):
    """Each gain register at reset x DESIGN_GAIN / the band's true gain (unrounded)."""
    scale = DESIGN_GAIN / calibration_gain(table, band)
    regs = reset_registers(path)
    return {name: regs[name.lower()] * scale
            for name in ("GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW")}


def norm_register(tau_s):
    """NORM as the normalisation stores it: tau/T_REF in UQ0.20."""
    return int(round(tau_s / T_REF * NORM_ONE))


def fb_delay(tau_s):
    """The loop's delay d where nothing is measured: the 15/16 boundary's 16 taps, in REF periods."""
    return MID * tau_s / T_REF


def loop_delay(lock_point_s, div2_s, divm_s):
    """d in REF periods: the DCO edge behind FB at lock, after REF (lock point less both dividers)."""
    return (lock_point_s - div2_s - divm_s) / T_REF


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
    tau_s: the TDC step (default: the table's); delta: the loop's delay d in REF
    periods (default: fb_delay, the 15/16 boundary's taps alone).
    At each M the band is band_for(2 M f_REF); each fine position is a code
    in that band. Returns bw_min_hz, bw_max_hz, peaking_db, each with the
    (M, position) that gave it, and every case (with lock_fine, where 2 M f_REF
    falls in the band). An unstable case gives a bandwidth of nan and
    infinite peaking. The table's gain is each half's mean, which a
    compressed fine curve makes optimistic at the rails: the model bench
    judges the loop with bandwidth_over_lock at the measured local gain.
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


# ------------------------------------------------------------------------------
# Local DCO gain over the codes the loop may hold in lock
# ------------------------------------------------------------------------------
RAIL_TERM = re.compile(r"^\(?\s*fine\s*(==|<=|>=|<|>)\s*11'd(\d+)\s*\)?$")
COMPARE = {"==": lambda n, v: n == v, "<=": lambda n, v: n <= v, ">=": lambda n, v: n >= v,
           "<": lambda n, v: n < v, ">": lambda n, v: n > v}


def lock_fine_codes(path=RTL_LOCK):
    """The fine codes the loop may hold in lock: every code the logic's rail rule spares.

    In LOCKED the logic bounds the fine code only by the rail rule of
    rtl/dumaq_lock.sv (fine at a rail for RAIL_CYCLES reads drops lock);
    rtl/dumaq_ctrl.sv's count window watches the frequency, which is
    2 M f_REF wherever the code sits. A drift can carry the code to any code
    that is not a rail and the loop stays locked there. The rule is read
    from the RTL (terms "fine OP 11'dN" joined by ||), so that a narrower
    rule in the logic narrows the range; anything else is an error.
    """
    text = Path(path).read_text()
    found = re.search(r"assign\s+rail\s*=\s*(.+?);", text, re.S)
    if not found:
        raise ValueError(f"{path}: no rail rule (assign rail = ...)")
    terms = []
    for term in found.group(1).split("||"):
        term = term.strip()
        while term.startswith("(") and term.endswith(")") and term.count("(") == 1:
            term = term[1:-1].strip()
        match = RAIL_TERM.match(term)
        if not match:
            raise ValueError(f"{path}: rail term {term!r} is not fine OP 11'dN")
        terms.append((COMPARE[match.group(1)], int(match.group(2))))
    codes = np.array([n for n in range(plant.FINE_MAX + 1) if not any(op(n, v) for op, v in terms)])
    if codes.size == 0:
        raise ValueError(f"{path}: the rail rule leaves no fine code")
    return codes


def local_gain(codes, freqs, fine):
    """kdco_rel(fine) = F'(fine) / F(fine), relative per fine LSB, from one band's measured curve.

    F' at each measured code is the second-order difference of the curve
    there (one-sided at the ends; exact for a parabola), and F and F' are
    linear between the measured codes. A smooth compression shows at the
    ends, where the loop's code sits when it is worst, while a weight error
    of one DAC bit enters only as the difference it makes to the slopes.
    """
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if codes.size < 3 or np.any(np.diff(codes) <= 0):
        raise ValueError("a fine curve needs three or more codes in rising order")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError("a fine curve holds a frequency that is not a positive number")
    slope = np.gradient(freqs, codes, edge_order=2)
    fine = np.asarray(fine, dtype=float)
    if np.any(fine < codes[0]) or np.any(fine > codes[-1]):
        raise ValueError("a fine code lies outside the measured curve")
    return np.interp(fine, codes, slope) / np.interp(fine, codes, freqs)


def loop_figures(g, k, delta=0.0, f_ref=F_REF, points=20000, chunk=256):
    """Bandwidth (Hz), peaking (dB) and stability of each (g, k): as bandwidth_hz and peaking_db.

    g and k are arrays of one length; an unstable case gives nan and inf.
    """
    g = np.atleast_1d(np.asarray(g, dtype=float))
    k = np.atleast_1d(np.asarray(k, dtype=float))
    stable = np.array([np.abs(poles(gi, ki, delta)).max() < 1.0 for gi, ki in zip(g, k)], dtype=bool)
    freq = np.logspace(4, np.log10(f_ref / 2), points)
    z = np.exp(2j * np.pi * freq / f_ref)[None, :]
    bw = np.full(g.size, np.nan)
    peak = np.full(g.size, np.inf)
    for at in range(0, g.size, chunk):
        part = slice(at, at + chunk)
        mag = 20 * np.log10(np.abs(closed_loop(z, g[part, None], k[part, None], delta)))
        below = mag < -3.0
        first = np.where(below.any(axis=1), freq[below.argmax(axis=1)], np.nan)
        ok = stable[part]
        bw[part] = np.where(ok, first, np.nan)
        peak[part] = np.where(ok, np.maximum(0.0, mag.max(axis=1)), np.inf)
    return bw, peak, stable


def scaled_figures(g1, k1, scales, delta=0.0, f_ref=F_REF, points=20000, chunk=512):
    """loop_figures of (g1 s, k1 s) for each scale s, from one evaluation of the loop's shape.

    With L(z) = s B(z), |H|^2 = s^2 |B|^2 / (1 + 2 s Re B + s^2 |B|^2), so the
    closed loop is below -3 dB at a frequency exactly while s is under the
    positive root of (1 - c) |B|^2 s^2 - 2 c Re B s - c, c = 10^-0.3: the
    bandwidth is the first grid frequency whose root exceeds s, the same grid
    point that bandwidth_hz finds. Peaking is the largest |H| on that grid.
    """
    scales = np.atleast_1d(np.asarray(scales, dtype=float))
    plant_part, filter_part = characteristic(g1, k1, delta)
    polys = plant_part[None, :] + scales[:, None] * filter_part[None, :]
    if np.any(polys[:, 0] == 0.0):
        raise ValueError("the characteristic polynomial loses its degree at a scale")
    # the poles as the eigenvalues of each polynomial's companion matrix, all scales at once
    degree = polys.shape[1] - 1
    companion = np.zeros((scales.size, degree, degree))
    companion[:, 0, :] = -polys[:, 1:] / polys[:, :1]
    companion[:, np.arange(1, degree), np.arange(degree - 1)] = 1.0
    stable = np.abs(np.linalg.eigvals(companion)).max(axis=1) < 1.0
    freq = np.logspace(4, np.log10(f_ref / 2), points)
    shape = open_loop(np.exp(2j * np.pi * freq / f_ref), g1, k1, delta)
    b2, br = np.abs(shape) ** 2, shape.real
    c = 10.0 ** -0.3
    root = (c * br + np.sqrt(c * c * br * br + c * (1.0 - c) * b2)) / ((1.0 - c) * b2)
    first = np.searchsorted(np.maximum.accumulate(root), scales, side="right")
    bw = np.where(first < points, freq[np.minimum(first, points - 1)], np.nan)
    peak = np.empty(scales.size)
    for at in range(0, scales.size, chunk):
        s = scales[at:at + chunk, None]
        mag2 = s * s * b2 / (1.0 + 2.0 * s * br + s * s * b2)
        with np.errstate(divide="ignore"):            # a scale of 0: no loop, |H| = 0
            peak[at:at + chunk] = np.maximum(0.0, 10 * np.log10(mag2.max(axis=1)))
    bw = np.where(stable, bw, np.nan)
    peak = np.where(stable, peak, np.inf)
    return bw, peak, stable


def bandwidth_over_lock(states, curves, tau_s, gains=None, fines=None, delta=None):
    """Narrow-gear bandwidth and peaking at the DCO's local gain over every code held in lock.

    states: the lock states that the logic reached, dict(m, band, norm) each
    (the band it locked in at M and the NORM register it stored), and with
    gains (the four registers as read back) where the logic stored them;
    curves: {band: (codes, Hz)}, each band's measured fine curve; tau_s: the
    TDC step; gains: register values for a state without its own (default:
    narrow reset values); fines:
    the codes the loop may hold in lock (default: lock_fine_codes()); delta:
    the loop's delay d in REF periods (loop_delay from the measured lock point
    and dividers; default: fb_delay, the 15/16 boundary's taps alone).
    At each state and code

        kdco_rel = F'(fine) / F(fine)
        G, K     = loop_gains(gains, kdco_rel, norm, tau_s)

    Returns bw_min_hz, bw_max_hz and peaking_db, each with where it sits
    (m, band, fine, norm), stable, and per state its own extremes. A code
    where the DCO's gain is not positive has a bandwidth of 0 and infinite
    peaking; an unstable code with a positive gain a bandwidth of nan.
    """
    default = reset_gains("narrow") if gains is None else gear_gains(gains)
    fines = lock_fine_codes() if fines is None else np.asarray(fines, dtype=int)
    delta = fb_delay(tau_s) if delta is None else float(delta)
    if not states:
        raise ValueError("no lock state to evaluate")
    per_state = []
    for state in states:
        m, band, norm = int(state["m"]), int(state["band"]), int(state["norm"])
        if band not in curves:
            raise ValueError(f"no measured fine curve at band {band} (M = {m})")
        narrow = gear_gains(state["gains"]) if state.get("gains") else default
        gain = local_gain(*curves[band], fines)
        g1, k1 = loop_gains(narrow, 1.0, norm, tau_s)      # G and K per unit of DCO gain
        bw, peak, stable = scaled_figures(g1, k1, gain, delta)
        # where the DCO's gain is not positive the loop does not track: no bandwidth at all;
        # where a positive gain is unstable there is no bandwidth figure (nan), the worst of both
        tracks = gain > 0
        bw = np.where(tracks, bw, 0.0)
        runaway = tracks & ~stable
        bw[runaway] = np.nan
        low = int(np.argmin(np.where(runaway, -np.inf, bw)))
        high = int(np.argmax(np.where(runaway, np.inf, bw)))
        top = int(np.argmax(peak))
        per_state.append(dict(m=m, band=band, norm=norm, gains=dict(narrow), stable=bool(stable.all()),
                              kdco_min=float(gain.min()), kdco_max=float(gain.max()),
                              bw_min_hz=float(bw[low]), bw_min_fine=int(fines[low]),
                              bw_max_hz=float(bw[high]), bw_max_fine=int(fines[high]),
                              peaking_db=float(peak[top]), peaking_fine=int(fines[top])))

    def where(s, key):
        return dict(m=s["m"], band=s["band"], fine=s[f"{key}_fine"], norm=s["norm"], gains=s["gains"])

    low = min(per_state, key=lambda s: -np.inf if np.isnan(s["bw_min_hz"]) else s["bw_min_hz"])
    high = max(per_state, key=lambda s: np.inf if np.isnan(s["bw_max_hz"]) else s["bw_max_hz"])
    top = max(per_state, key=lambda s: s["peaking_db"])
    return dict(bw_min_hz=low["bw_min_hz"], bw_min_at=where(low, "bw_min"),
                bw_max_hz=high["bw_max_hz"], bw_max_at=where(high, "bw_max"),
                peaking_db=top["peaking_db"], peaking_at=where(top, "peaking"),
                stable=all(s["stable"] for s in per_state),
                fines=(int(fines.min()), int(fines.max()), int(fines.size)),
                tau_s=tau_s, delta=delta, gains=dict(default), states=per_state)
