# ==============================================================================
# timeloop.py  --  time-domain loop with the quantised TDC
# ==============================================================================
"""The locked ADPLL one REF period at a time, for its jitter.

Times are in seconds, the DCO's phase p in DCO cycles. REF rises at
t[k] = k T + r[k], r ~ N(0, sigma_ref) (white phase). The logic sets fine[k]
at rise k, and over [t[k], t[k+1]) the DCO runs

    p[k+1] = p[k] + F(fine[k]) (t[k+1] - t[k] + a[k])

where a[k] is the DCO's own advance in period k, in seconds: white FM as
independent period jitter (variance white_fm T / f^2) plus flicker FM, the
fractional frequency y with S_y(f) = 2 flicker_fm / (f f_DCO^2) shaped by FFT,
times T. With L(f) = white_fm / f^2 + flicker_fm / f^3 at the DCO.

FB rises where p crosses a multiple of 2 M. The word read at rise k+1 is the
TDC's at the last FB in the period, d = t_FB - t[k] after REF k:

    code = min(floor(d / tau), 32),   0 when d >= T/2 (FB leads REF k+1)

and the filter is rtl/dumaq_filter.sv in integers (Filter). The logic reads
a tap boundary, e = (code - 16 + 1/2) tau/T_REF: readings +-1/2, +-3/2 taps
and no zero, so the loop locks on the 15/16 boundary (FB 16 tau after REF)
and its read toggles there. read="mid_tread" is the earlier read,
e = (code - 16) tau/T_REF, kept for comparison: code 16 reads as no error
over a whole tap, and inside it the phase wanders unseen.

Jitter is the output's time error on the ideal grid, x[k] = p(kT) / f_nom
- kT, with f_nom = 2 M f_REF; the output (DCO / 2) has the same time error.
Its PSD at the REF rate (Welch, Hann) holds, folded into 0..25 MHz, what the
continuous phase holds at all offsets. Between REF rises the model's phase
is linear, so in 0..f_REF/2 the continuous spectrum is the sampled one times
sinc^4(f/f_REF) (linear interpolation), which removes the fold. The DCO's
white FM also wanders inside each period about that line, a Brownian bridge
independent of the samples, which they cannot see; it is added from the
coefficient:

    S_bridge(f) = 2 white_fm / f^2 (1 - sinc^2(f/f_REF)) / (2 pi f_DCO)^2.

Both are integrated from 10 kHz to 25 MHz. Flicker FM inside a period is
negligible there and is not added.

linear_jitter_ps is the same integral of the linear loop (model.loop): DCO
noise and the fine code's rounding (white, LSB^2/12) through 1/(1 + L), REF
noise and the TDC's quantisation (white, tau^2/12) through T/(1 + d (z - 1)),
the output being read at REF and the detector at FB.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy import integrate, signal

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from model import loop, plant  # noqa: E402

F_REF = plant.F_REF
T_REF = plant.T_REF
NTAP = plant.NTAP
MID = plant.MID
FINE_MID = plant.FINE_MID
FINE_MAX = plant.FINE_MAX

# Filter formats (rtl/dumaq_filter.sv)
FRAC = 16                          # integral UQ11.16
SHIFT = 23 - FRAC                  # error SQ2.21 times gain UQ14.2
RAIL = FINE_MAX << FRAC
REG_MAX = 0xFFFF                   # NORM and the gains are 16-bit registers

# TDC reads: offset in half taps, 2 code - HALF_TAPS[read]
READS = ("boundary", "mid_tread")
HALF_TAPS = dict(boundary=2 * MID - 1, mid_tread=2 * MID)

# Lock window and gear shift (rtl/dumaq_lock.sv): codes LOCK_LOW..LOCK_HIGH,
# symmetric about the 15/16 boundary
LOCK_WINDOW = 2
LOCK_LOW = MID - LOCK_WINDOW
LOCK_HIGH = MID + LOCK_WINDOW - 1
SHIFT_CYCLES = 8
RAIL_CYCLES = 8

SEED = 20240611
BAND_HZ = (10e3, 25e6)             # the specification's integration band
WARMUP = 4096                      # REF cycles before the record
NPERSEG = 2**13                    # Welch segment: 6.1 kHz bins
LOCK_FRACTION = 0.25               # target above a fine code, in LSB (linear DCO)
WORDS = ROOT / "tests" / "tdc_words.txt"


# ------------------------------------------------------------------------------
# Logic: the loop filter in integers
# ------------------------------------------------------------------------------
class LockLost(ValueError):
    pass


class Filter:
    """rtl/dumaq_filter.sv: PI filter, one update a REF rise.

    error = (2 code - 31) norm             SQ2.21 (half taps)
    p     = (error gain_p) >>> 7           UQ11.16 fine
    i'    = clamp(i + (error gain_i) >>> 7, 0, 2047 << 16)
    fine  = clamp((i' + p + 2^15) >>> 16, 0, 2047)

    The RTL takes each term as (2 code - 31) (norm gain), with NORM x gain
    registered in rtl/dumaq_gains.sv: the same integers.
    """

    def __init__(self, norm, gain_p, gain_i, preset=FINE_MID):
        for name, value in (("norm", norm), ("gain_p", gain_p), ("gain_i", gain_i)):
            if not (isinstance(value, (int, np.integer)) and 0 <= value <= REG_MAX):
                raise ValueError(f"{name} = {value!r} is not a 16-bit register value")
        self.norm = int(norm)
        self.gain_p = int(gain_p)
        self.gain_i = int(gain_i)
        self.load(preset)

    def load(self, preset):
        if not 0 <= preset <= FINE_MAX:
            raise ValueError(f"preset {preset} is not a fine code")
        self.integral = int(preset) << FRAC
        self.fine = int(preset)

    def hold(self, fine, code, gain_p=None):
        """The state after the update that read code and gave fine.

        The integral is fine less the proportional part of that read, the
        middle of the integrals that round to fine.
        """
        self.load(fine)
        gain_p = self.gain_p if gain_p is None else int(gain_p)
        proportional = (self.error(code) * gain_p) >> SHIFT
        self.integral = min(max(self.integral - proportional, 0), RAIL)
        return self.integral / (1 << FRAC)

    def error(self, code, read="boundary"):
        """The error word of a code (SQ2.21 as an integer); read="mid_tread" is the earlier read."""
        if not 0 <= code <= NTAP:
            raise ValueError(f"code {code} is not a TDC code")
        return (2 * int(code) - HALF_TAPS[read]) * self.norm

    def update(self, code, gain_p=None, gain_i=None):
        return self.update_error(self.error(code), gain_p, gain_i)

    def update_error(self, error, gain_p=None, gain_i=None):
        """One update from the error word itself (SQ2.21 as an integer)."""
        gain_p = self.gain_p if gain_p is None else int(gain_p)
        gain_i = self.gain_i if gain_i is None else int(gain_i)
        proportional = (error * gain_p) >> SHIFT    # Python's >> floors: the RTL's >>>
        integral = min(max(self.integral + ((error * gain_i) >> SHIFT), 0), RAIL)
        rounded = (integral + proportional + (1 << (FRAC - 1))) >> FRAC
        self.integral = integral
        self.fine = min(max(rounded, 0), FINE_MAX)
        return self.fine


def replay(codes, wide, norm, narrow, wide_gains, preset=FINE_MID):
    """Fine codes the filter gives for recorded codes, gear by gear (wide[k] = 1: wide)."""
    filt = Filter(norm, narrow["gain_p"], narrow["gain_i"], preset)
    fines = []
    for code, w in zip(codes, wide):
        gains = wide_gains if w else narrow
        fines.append(filt.update(code, gains["gain_p"], gains["gain_i"]))
    return fines


# ------------------------------------------------------------------------------
# TDC
# ------------------------------------------------------------------------------
def tdc_code(d, tau_s):
    """The line: floor(d / tau) clipped to 0..32, 0 when FB leads the next REF rise."""
    if d < 0.0 or d >= T_REF / 2:
        return 0
    return min(int(d // tau_s), NTAP)


def reading(d, tau_s, read="boundary"):
    """The error the logic reads, in taps: code - 16 + 1/2 (boundary) or code - 16 (mid_tread)."""
    return (2 * tdc_code(d, tau_s) - HALF_TAPS[read]) / 2.0


def lock_delay(tau_s, read="boundary"):
    """FB after REF where the read's mean error is zero: the 15/16 boundary, or code 16's middle."""
    if read not in READS:
        raise ValueError(f"read {read!r} is neither of {READS}")
    return (MID if read == "boundary" else MID + 0.5) * tau_s


def in_window(code):
    """The code counts toward the gear shift and lock (rtl/dumaq_lock.sv)."""
    return LOCK_LOW <= code <= LOCK_HIGH


# ------------------------------------------------------------------------------
# DCO noise
# ------------------------------------------------------------------------------
def white_sigma(white_fm, f_dco_hz):
    """Period jitter of white FM over one REF period, seconds."""
    return math.sqrt(white_fm * T_REF) / f_dco_hz


def flicker_advance(rng, n, flicker_fm, f_dco_hz):
    """Flicker FM's advance a REF period, seconds: y with S_y = 2 flicker_fm / (f f_DCO^2), times T."""
    if flicker_fm <= 0.0:
        return np.zeros(n)
    return plant.flicker_fractional(rng, n, flicker_fm, f_dco_hz) * T_REF


def bridge_psd(f, white_fm, f_dco_hz):
    """Time-error PSD of white FM inside the REF periods, s^2/Hz (one-sided)."""
    return (2.0 * white_fm / f**2 * (1.0 - np.sinc(f / F_REF) ** 2)) / (2 * np.pi * f_dco_hz) ** 2


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
def dco_curve(f_dco_hz, kdco_rel=None, table=None, band=None, points=None):
    """F(fine) for all 2048 codes, the band (None for a linear DCO) and the code at f_dco_hz.

    points: a band's measured fine curve (codes, frequencies), taken as straight
    between the measured codes, at the given band (the one the logic locks in).
    """
    if points is not None:
        codes, freqs = (np.asarray(v, dtype=float) for v in points)
        if codes[0] != 0 or codes[-1] != FINE_MAX or np.any(np.diff(freqs) <= 0):
            raise ValueError("a measured fine curve must rise from code 0 to the top code")
        if not freqs[0] <= f_dco_hz <= freqs[-1]:
            raise ValueError(f"{f_dco_hz / 1e6:.3f} MHz lies outside the measured curve")
        curve = np.interp(np.arange(FINE_MAX + 1), codes, freqs)
        return curve, band, float(np.interp(f_dco_hz, freqs, codes))
    if table is not None:
        table = loop.as_table(table)
        band = loop.band_for(table, f_dco_hz)
        lock_fine = loop.fine_for(table, band, f_dco_hz)
        curve = np.array([table.frequency(band, c) for c in range(FINE_MAX + 1)])
        return curve, band, lock_fine
    if kdco_rel is None:
        raise ValueError("give kdco_rel or a table")
    lock_fine = FINE_MID + LOCK_FRACTION
    return f_dco_hz * (1.0 + kdco_rel * (np.arange(FINE_MAX + 1) - lock_fine)), None, lock_fine


def divide_ratio(f_dco_hz):
    """2 M for a DCO at 2 M f_REF."""
    m = round(f_dco_hz / (2 * F_REF))
    if m not in plant.M_RANGE or abs(f_dco_hz - 2 * m * F_REF) > 1.0:
        raise ValueError(f"{f_dco_hz:.6g} Hz is not 2 M f_REF with M = 5..10")
    return 2 * m


def run(tau_s, curve, two_m, norm, gains, advance, ref, read="boundary", preset=None,
        first_fb_s=None, wide_gains=None, held_code=None, latency_s=0.0):
    """The loop over len(advance) REF periods.

    Per period: the code and reading (taps) read at its end, the fine code
    and gear in force, and the DCO's cycles.

    curve: F(fine); advance: the DCO's own advance a period (s); ref: REF's
    phase noise at each rise (s, one more than the periods); read: the
    logic's read, "boundary" (the design) or "mid_tread" (the earlier one);
    first_fb_s: the first FB after REF 0 (default: the read's lock point).
    With wide_gains the wide gear runs first and shifts to gains (narrow) as
    rtl/dumaq_lock.sv does: after eight reads in a row in the lock window.
    held_code: the filter starts as the logic holds it after reading that
    code and setting preset, rather than loaded with preset. latency_s: the
    dividers' delay from the DCO's edge to FB (under a REF period); the
    fine code in force when the DCO's edge passes is the one that counts.
    """
    n = len(advance)
    fine = int(round(preset if preset is not None else FINE_MID))
    filt = Filter(norm, gains["gain_p"], gains["gain_i"], fine)
    if held_code is not None:
        filt.hold(fine, held_code, (wide_gains or gains)["gain_p"])
    period = T_REF + np.diff(ref)
    first = lock_delay(tau_s, read) if first_fb_s is None else first_fb_s
    if not 0.0 <= latency_s < T_REF:
        raise ValueError(f"a dividers' latency of {latency_s:.3g} s is not within a REF period")
    # the DCO's edge behind the first FB; pending: an FB due in the next period
    pending = None
    if first >= latency_s:
        p = two_m - curve[fine] * (first - latency_s)
    else:
        p = curve[fine] * (latency_s - first)
        pending = first
    code = tdc_code(first, tau_s)
    settled = wide_gains is None
    in_row = 0
    codes = np.empty(n, dtype=np.int64)
    readings = np.empty(n)
    fines = np.empty(n, dtype=np.int64)
    wide = np.zeros(n, dtype=np.int8)
    cycles = np.empty(n)
    delays = np.full(n, np.nan)                      # FB after REF k at the period's FB, s
    for k in range(n):
        t_k = period[k]
        cyc = curve[fine] * (t_k + advance[k])
        p_next = p + cyc
        fb, pending = pending, None
        if p_next >= two_m:
            j = math.floor(p_next / two_m)
            d = (j * two_m - p) / cyc * t_k + latency_s      # FB behind the DCO's edge
            p_next -= j * two_m
            if d < t_k:
                fb = d
            else:
                pending = d - t_k
        if fb is not None:
            delays[k] = fb
            code = tdc_code(fb, tau_s)
        # no FB in the period: the word holds
        error = filt.error(code, read)
        fines[k] = fine
        cycles[k] = cyc
        codes[k] = code
        readings[k] = error / (2.0 * filt.norm) if filt.norm else 0.0
        if settled:
            fine = filt.update_error(error)
        else:
            wide[k] = 1
            fine = filt.update_error(error, wide_gains["gain_p"], wide_gains["gain_i"])
            inside = in_window(code)
            if inside and in_row == SHIFT_CYCLES - 1:
                settled = True
            in_row = in_row + 1 if inside else 0
        p = p_next
    return dict(code=codes, reading=readings, fine=fines, wide=wide, cycles=cycles, delay=delays)


def phase_step(tau_s, f_dco_hz, kdco_rel, preset, two_m, norm, narrow, wide, phase0_s, cycles=50):
    """FB's phase error after a phase start, as the loop bench starts the loop (seconds a read).

    The DCO is F(fine) = f_dco_hz (1 + kdco_rel (fine - preset)), the filter
    starts at preset in the wide gear (narrow after eight reads in the lock
    window), and the first FB comes phase0_s after the lock point. The error
    is each period's FB less the lock point, the 15/16 boundary 16 tau after REF.
    """
    curve = f_dco_hz * (1.0 + kdco_rel * (np.arange(FINE_MAX + 1) - preset))
    center = lock_delay(tau_s)
    out = run(tau_s, curve, two_m, norm, narrow, np.zeros(cycles), np.zeros(cycles + 1),
              preset=preset, first_fb_s=center + phase0_s, wide_gains=wide)
    return out["delay"] - center


def from_lock(tau_s, f_dco_hz, kdco_rel, fine, held_code, two_m, norm, gains, first_fb_s, reads,
              latency_s=0.0):
    """Codes read after a REF offset, the loop started in lock in the gear whose gains are given.

    The filter holds fine after reading held_code, the last read before the
    offset, and the DCO runs at f_dco_hz (2 M f_REF) at the integral's code,
    where a locked loop holds it, with kdco_rel a fine LSB about it. The
    first FB comes first_fb_s after the first REF rise that carries the
    offset; the codes are the reads that follow, the first being that FB's.
    latency_s: FB behind the DCO's edge that makes it (run's latency_s).
    """
    integral = Filter(norm, gains["gain_p"], gains["gain_i"]).hold(fine, held_code)
    curve = f_dco_hz * (1.0 + kdco_rel * (np.arange(FINE_MAX + 1) - integral))
    if np.any(curve <= 0):
        raise ValueError(f"a DCO gain of {kdco_rel:.3g} a LSB leaves no frequency at some code")
    out = run(tau_s, curve, two_m, norm, gains, np.zeros(reads), np.zeros(reads + 1),
              preset=fine, first_fb_s=first_fb_s, held_code=held_code, latency_s=latency_s)
    return out["code"]


def time_error(cycles, ref, f_nom):
    """Output time error on the ideal grid at each REF rise after the first, seconds."""
    phase = np.cumsum(cycles)                          # at rises 1..n
    rate = cycles / (T_REF + np.diff(ref))
    r = ref[1:]
    # p(kT): back from t[k] along period k-1, or on along period k
    ahead = np.append(rate[1:], rate[-1])
    phase_grid = phase - r * np.where(r >= 0, rate, ahead)
    k = np.arange(1, len(cycles) + 1)
    return phase_grid / f_nom - k * T_REF


def held(flags, cycles=RAIL_CYCLES):
    """Whether flags holds for cycles in a row somewhere."""
    runs = np.convolve(flags.astype(int), np.ones(cycles, dtype=int), "valid")
    return bool(runs.size and runs.max() >= cycles)


def check_lock(fines, codes, x):
    """The record is of a locked loop: no fine rail and no code off the line for 8 cycles, no slip."""
    if held((fines == 0) | (fines == FINE_MAX)):
        raise LockLost(f"the fine code held a rail for {RAIL_CYCLES} cycles")
    if held((codes == 0) | (codes == NTAP)):
        raise LockLost(f"FB stayed off the TDC's line for {RAIL_CYCLES} cycles")
    if np.ptp(x) > T_REF / 2:
        raise LockLost(f"the output wandered {np.ptp(x) * 1e9:.2f} ns: FB slipped against REF")


def band_integral(f, s, lo=BAND_HZ[0], hi=BAND_HZ[1]):
    """Integral of s over lo..hi, log-log interpolated at the ends."""
    inside = (f > lo) & (f < hi)
    ends = np.exp(np.interp(np.log([lo, hi]), np.log(f[f > 0]), np.log(np.maximum(s[f > 0], 1e-300))))
    grid = np.concatenate([[lo], f[inside], [hi]])
    values = np.concatenate([[ends[0]], s[inside], [ends[1]]])
    return float(np.trapezoid(values, grid))


def linear_psd(f, g, k, delta, tau_s, kdco_rel, white_fm, flicker_fm, f_dco_hz, sigma_ref_s):
    """Output time-error PSD by source of the linear loop at the REF rate, s^2/Hz."""
    z = np.exp(2j * np.pi * f / F_REF)
    gain = loop.open_loop(z, g, k, delta)
    error = np.abs(1.0 / (1.0 + gain)) ** 2
    follow = np.abs(gain / (1.0 + gain) / (1.0 + delta * (z - 1.0))) ** 2
    walk = 1.0 / (4.0 * np.sin(np.pi * f / F_REF) ** 2)           # 1 / |1 - z^-1|^2
    white = 2.0 / F_REF                                            # a white sequence, per unit variance
    s_y = 2.0 * flicker_fm / (f * f_dco_hz**2)
    return dict(
        dco_white=error * walk * white * white_sigma(white_fm, f_dco_hz) ** 2,
        dco_flicker=error * walk * T_REF**2 * s_y,
        fine_rounding=error * walk * white * (kdco_rel * T_REF) ** 2 / 12.0,
        ref=follow * white * sigma_ref_s**2,
        tdc=follow * white * tau_s**2 / 12.0)


def dbc(s_time, f_out_hz):
    """L(f) of the output in dBc/Hz from its time-error PSD."""
    with np.errstate(divide="ignore"):                 # a source that is off: -inf
        return 10 * np.log10((2 * np.pi * f_out_hz) ** 2 * s_time / 2.0)


def jitter(tau_s=None, read="boundary", kdco_rel=None, gains=None, norm=None, white_fm=0.0, flicker_fm=0.0,
           f_dco_hz=1e9, sigma_ref_s=0.0, seed=SEED, cycles=2**16, table=None, f_osc_hz=None,
           warmup=WARMUP, nperseg=NPERSEG, band=None, points=None, loop_delay_s=None):
    """Integrated jitter 10 kHz to 25 MHz at the output (DCO / 2) in the narrow gear.

    tau_s: TDC step (default: the table's); read: the logic's read,
    "boundary" (the design) or "mid_tread" (the earlier read with its zero
    zone a tap wide); kdco_rel: DCO gain per
    fine LSB (linear DCO, target a quarter LSB above code 1024) or table: a
    corner's band table (band nearest f_dco_hz at mid-fine, as the search
    ends); gains: register values as model.loop.gear_gains takes them
    (default: narrow reset values); norm: NORM (default tau/T_REF); f_dco_hz:
    the locked DCO, 2 M f_REF (default 1 GHz, M = 10: the 500 MHz output);
    white_fm, flicker_fm: L(f) = white_fm/f^2 + flicker_fm/f^3 at f_osc_hz
    (default f_dco_hz), carried to f_dco_hz at equal time jitter (L as f^2);
    sigma_ref_s: REF's white phase noise; band and points: the band the
    logic locks in and its measured fine curve (codes, frequencies), which
    take the table's place for the DCO and set kdco_rel at the lock code.
    loop_delay_s: the DCO's edge behind FB at lock, after REF (the lock point
    less the dividers' latencies; default the read's lock point itself, no
    latency). The record is cycles REF periods after warmup, all in the
    narrow gear.
    """
    if tau_s is None:
        if table is None:
            raise ValueError("give tau_s or a table")
        tau_s = loop.as_table(table).tau
    if f_osc_hz is not None:
        white_fm *= (f_dco_hz / f_osc_hz) ** 2
        flicker_fm *= (f_dco_hz / f_osc_hz) ** 2
    gains = loop.reset_gains("narrow") if gains is None else loop.gear_gains(gains)
    norm = loop.norm_register(tau_s) if norm is None else int(norm)
    two_m = divide_ratio(f_dco_hz)
    curve, band, lock_fine = dco_curve(f_dco_hz, kdco_rel, table, band, points)
    if points is not None:
        kdco_rel = float(loop.local_gain(*points, lock_fine))
    elif table is not None:
        kdco_rel = loop.kdco_rel(loop.as_table(table), band, int(round(lock_fine)))
    if nperseg > cycles:
        raise ValueError(f"record of {cycles} cycles is shorter than a Welch segment ({nperseg})")

    # noise, one stream a source
    streams = [np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(3)]
    total = warmup + cycles
    ref = streams[0].normal(0.0, sigma_ref_s, total + 1) if sigma_ref_s > 0 else np.zeros(total + 1)
    advance = np.zeros(total)
    if white_fm > 0:
        advance = streams[1].normal(0.0, white_sigma(white_fm, f_dco_hz), total)
    advance = advance + flicker_advance(streams[2], total, flicker_fm, f_dco_hz)

    latency = 0.0 if loop_delay_s is None else lock_delay(tau_s, read) - loop_delay_s
    record = run(tau_s, curve, two_m, norm, gains, advance, ref, read,
                 preset=min(max(round(lock_fine), 0), FINE_MAX), latency_s=latency)
    x = time_error(record["cycles"], ref, f_dco_hz)[warmup:]
    check_lock(record["fine"][warmup:], record["code"][warmup:], x)
    f, s = signal.welch(x, fs=F_REF, window="hann", nperseg=nperseg, detrend="constant")
    f, s = f[1:], s[1:]
    s_cont = s * np.sinc(f / F_REF) ** 4 + bridge_psd(f, white_fm, f_dco_hz)

    # analytic: the bridge alone, and the linear loop
    bridge = integrate.quad(lambda v: bridge_psd(v, white_fm, f_dco_hz), *BAND_HZ, limit=200)[0]
    g, k = loop.loop_gains(gains, kdco_rel, norm, tau_s)
    delta = loop.fb_delay(tau_s) if loop_delay_s is None else loop_delay_s / T_REF
    f_lin = np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), 4000)
    sources = linear_psd(f_lin, g, k, delta, tau_s, kdco_rel, white_fm, flicker_fm, f_dco_hz, sigma_ref_s)
    sinc4 = np.sinc(f_lin / F_REF) ** 4
    lin_cont = sum(sources.values()) * sinc4 + bridge_psd(f_lin, white_fm, f_dco_hz)

    f_out = f_dco_hz / 2
    readings = record["reading"][warmup:]
    return dict(
        jitter_ps=math.sqrt(band_integral(f, s_cont)) * 1e12,
        linear_jitter_ps=math.sqrt(float(np.trapezoid(lin_cont, f_lin))) * 1e12,
        bridge_ps=math.sqrt(bridge) * 1e12,
        sources_ps={name: math.sqrt(float(np.trapezoid(v * sinc4, f_lin))) * 1e12
                    for name, v in sources.items()},
        f_hz=f, l_dbc=dbc(s_cont, f_out),
        linear_f_hz=f_lin, linear_l_dbc=dbc(lin_cont, f_out),
        linear_sources_dbc={name: dbc(v * sinc4, f_out) for name, v in sources.items()},
        f_out_hz=f_out, band=band, lock_fine=lock_fine, kdco_rel=kdco_rel, norm=norm, gains=dict(gains),
        g=g, k=k, delta=delta, read=read,
        reading_rms=float(np.std(readings)), fine_span=int(np.ptp(record["fine"][warmup:])),
        cycles=cycles, seed=seed)


def read_effect(tau_s=None, **kw):
    """Jitter with the boundary read (the design) and the earlier mid-tread read, same noise."""
    kw.pop("read", None)
    if tau_s is None:
        tau_s = loop.as_table(kw["table"]).tau
    boundary = jitter(tau_s, read="boundary", **kw)
    mid_tread = jitter(tau_s, read="mid_tread", **kw)
    return dict(boundary_ps=boundary["jitter_ps"], mid_tread_ps=mid_tread["jitter_ps"],
                linear_ps=boundary["linear_jitter_ps"], boundary=boundary, mid_tread=mid_tread)


# ------------------------------------------------------------------------------
# Recorded TDC words for the filter replay
# ------------------------------------------------------------------------------
RECORD = dict(words=200, tau_s=54e-12, kdco_rel=45e-6, f_dco_hz=1e9, white_fm=10**-8.5 * 1e12,
              first_fb_s=T_REF - 0.4e-9, preset_offset=40)


def record_words(path=WORDS, seed=SEED):
    """A seeded acquisition: FB 0.4 ns early, fine 40 LSB fast, wide gear then narrow.

    The DCO's noise is that of -85 dBc/Hz at 1 MHz, so that the locked codes
    keep moving.
    """
    s = RECORD
    two_m = divide_ratio(s["f_dco_hz"])
    curve, _, lock_fine = dco_curve(s["f_dco_hz"], s["kdco_rel"])
    norm = loop.norm_register(s["tau_s"])
    narrow, wide = loop.reset_gains("narrow"), loop.reset_gains("wide")
    preset = int(round(lock_fine)) + s["preset_offset"]
    rng = np.random.default_rng(seed)
    advance = rng.normal(0.0, white_sigma(s["white_fm"], s["f_dco_hz"]), s["words"])
    record = run(s["tau_s"], curve, two_m, norm, narrow, advance, np.zeros(s["words"] + 1),
                 preset=preset, first_fb_s=s["first_fb_s"], wide_gains=wide)
    lines = ["# " + "=" * 78,
             "# tdc_words.txt  --  recorded TDC codes for the filter replay",
             "# " + "=" * 78,
             "# made by: python3 model/timeloop.py --record tests/tdc_words.txt",
             f"# seed = {seed}, tau = {s['tau_s']:.4g} s, kdco_rel = {s['kdco_rel']:.4g},"
             f" DCO {s['f_dco_hz']:.4g} Hz, white_fm = {s['white_fm']:.4g}",
             f"norm = {norm}",
             f"preset = {preset}",
             f"narrow = {narrow['gain_p']} {narrow['gain_i']}",
             f"wide = {wide['gain_p']} {wide['gain_i']}",
             "# code wide"]
    lines += [f"{c} {w}" for c, w in zip(record["code"], record["wide"])]
    Path(path).write_text("\n".join(lines) + "\n")
    return record


def read_words(path=WORDS):
    """(settings, codes, wide) of a recorded file."""
    settings, codes, wide = {}, [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if "=" in line:
            name, value = (part.strip() for part in line.split("=", 1))
            settings[name] = [int(v) for v in value.split()]
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: not 'code wide': {line!r}")
        codes.append(int(fields[0]))
        wide.append(int(fields[1]))
    for name in ("norm", "preset", "narrow", "wide"):
        if name not in settings:
            raise ValueError(f"{path}: no {name} line")
    return settings, codes, wide


def main():
    parser = argparse.ArgumentParser(description="time-domain loop of DUMAQ")
    parser.add_argument("--record", type=Path, help="write the recorded TDC words here")
    parser.add_argument("--table", default="typ", help="corner table for the jitter figure")
    parser.add_argument("--l1m", type=float, default=-95.0, help="DCO L at 1 MHz, dBc/Hz (white FM)")
    parser.add_argument("--sigma-ref", type=float, default=1e-12, help="REF white phase noise, s")
    parser.add_argument("--cycles", type=int, default=2**16)
    args = parser.parse_args()
    if args.record:
        record_words(args.record)
        print(f"words = {RECORD['words']}")
        return
    table = loop.as_table(args.table)
    over = loop.bandwidth_over(table)
    print(f"bw_min_mhz = {over['bw_min_hz'] / 1e6:.3f}")
    print(f"bw_max_mhz = {over['bw_max_hz'] / 1e6:.3f}")
    print(f"peaking_db = {over['peaking_db']:.3f}")
    print(f"# at (M, fine): {over['bw_min_at']}, {over['bw_max_at']}, {over['peaking_at']}")
    reads = read_effect(table=table, white_fm=10 ** (args.l1m / 10) * 1e12, f_dco_hz=1e9,
                        sigma_ref_s=args.sigma_ref, cycles=args.cycles)
    print(f"jitter_ps = {reads['boundary_ps']:.3f}")
    print(f"linear_jitter_ps = {reads['linear_ps']:.3f}")
    print(f"jitter_mid_tread_ps = {reads['mid_tread_ps']:.3f}")


if __name__ == "__main__":
    main()
