# ==============================================================================
# plant.py  --  DCO, dividers, counter and TDC around the logic
# ==============================================================================
"""The analog plant that the logic controls, one REF cycle at a time.

Times are in seconds, the DCO's phase phi in DCO cycles. Between REF rises
t[k] and t[k+1] the logic's outputs hold, so

    f[k]        = F(band, fine) * drift                 (0 while en = 0)
    phi[k+1]    = phi[k] + f[k] (t[k+1] - t[k] + a[k])
    a[k]        = n[k] + y[k] T_REF                              n ~ N(0, sigma_dco)
    t[k]        = k T_REF + shift + r[k]                         r ~ N(0, sigma_ref)

a[k] is the DCO's own advance over period k, in seconds: white FM as
independent period jitter n (sigma_dco = sqrt(white_fm T_REF) / f_osc), and
flicker FM as the fractional frequency y with S_y(f) = 2 flicker_fm / (f f_osc^2),
drawn by FFT in blocks of FLICKER_BLOCK periods from its own seeded stream
(model/timeloop.py draws it the same way). white_fm and flicker_fm are the
coefficients of L(f) = white_fm / f^2 + flicker_fm / f^3 at f_osc; the time
jitter they give holds at every frequency the DCO runs at.

F is the corner's table: each band's frequency at fine 0, 1024 and 2047,
linear in fine on each half, so the divm clock's counts carry the band's fine
gain (the logic's gain calibration counts them at fine 0 and 2047). A dead
fine DAC (fine_dead) holds every code at mid-scale's frequency. The I tap (DCO / 2) rises where phi crosses an
even number. The Johnson counter counts I rises modulo 10; the value read at
REF rise k+1 was sampled at t[k] + t_count (an I rise within t_meta of that
instant is caught or missed at random). divm is held while rst_div = 1;
from its release (t_release after the REF rise) the M-th I rise, and every
M-th one after it, gives an FB rise t_fb later (M reloaded at each FB rise).

TDC: tap i is REF delayed by (i+1) tau, inverted on odd taps, and FB's word
is the line as its samplers hold it, t_hold after FB's rise:

    code = number of taps REF has passed at t_FB + t_hold,   t_hold = 16 tau - t_lock

clipped to 0..32, so with d = t_FB - t_REF the code turns from 15 to 16 at
d = t_lock, the lock point that the loop bench's vernier measures (about seven
taps after REF, not sixteen: the samplers hold the line well after FB's rise,
and REF enters it through the input mux). Code 0 is the line still holding
REF's low half at that instant: the line's dead zone, FB more than
15 tau - t_lock before REF. tau_scale scales tau and t_hold together (every
delay of the line). For FB a before the reading REF rise, the flag is up while
a lies in the flag's window and the word is in flux while a lies in the flux
window (the bits in flux then read at random); before the flux, the read takes
the word held before and the next read takes FB's.
With sel_ck = 1 the line carries CK (the DCO, duty 1/2) and REF's fall samples it.

Measured, from the corner's table (model/make_tables.py, benches/plant_timing.py):
tau, t_lock, the flag's and the flux's windows, t_count and t_fb. Assumed:
t_release (the logic's clock-to-output of rst_div, which no analog deck holds)
and t_meta (the counter samplers' aperture).
"""
import hashlib
import json
import math
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------
F_REF = 50e6
T_REF = 1.0 / F_REF
NTAP = 32
MID = NTAP // 2
BANDS = 64
FINE_MID = 1024
FINE_MAX = 2047
DIV2 = 2                          # DCO periods an I-tap period
M_RANGE = range(5, 11)
INVERTED_TAPS = int("10" * (NTAP // 2), 2)  # odd taps carry their input inverted
# The plant's timing as the corner's table records it: each figure measured on
# the decks and netlists whose hashes the table keeps with it
TIMING_FIELDS = ("lock_point_s", "stale_flag_s", "flux_s", "t_count_s", "t_fb_s")
# Assumed, not measured: rst_div's release after REF's rise (the logic's
# clock-to-output and divm's setup; no analog deck holds the logic), and the
# counter samplers' aperture, within which an I rise is caught or missed at random
T_RELEASE = 0.3e-9
T_META = 5e-12
ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "model" / "tables"
# a table's figures from its runs, covered by its digest (measured_sha1)
MEASURED_FIELDS = ("tau_s", "f_fine0_hz", "f_fine1024_hz", "f_fine2047_hz", "dco_noise", "timing")
# DCO noise: flicker FM drawn FLICKER_BLOCK REF periods at a time (1.3 ms, below
# 1 kHz, far under the loop's bandwidth), from a stream of its own beside the
# plant's seed, so that white-FM-only runs keep their random draws
FLICKER_BLOCK = 1 << 16
FLICKER_STREAM = 1
# The samplers' coin (an I rise inside the counter's aperture, the bits of a word
# in flux) draws from a stream of its own too: how often it is thrown depends on
# where the edges fall, so on the same stream it would shift every later draw of
# the DCO's and REF's noise whenever the flicker moved an edge across an aperture
COIN_STREAM = 2
NOISE_FIELDS = ("white_fm", "flicker_fm", "f_osc_hz")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corner table
# ------------------------------------------------------------------------------
class Table:
    """Band frequencies at fine 0, 1024 and 2047, the TDC step tau, the DCO's noise and the timing.

    noise: dict(white_fm, flicker_fm, f_osc_hz) as the phase-noise bench measured
    them at the corner, or None for a table without it.
    timing: dict of TIMING_FIELDS, seconds, as benches/plant_timing.py measured
    them at the corner, or None for a table without it (a plant needs it):
      lock_point_s  FB after REF where the code turns from 15 to 16
      stale_flag_s  (latest rise, earliest fall) of the stale flag after FB's rise
      flux_s        (first tap to leave the old word, last to reach the new) after FB's rise
      t_count_s     the counter's sampling instant after REF's rise, against the I rise
      t_fb_s        divm's FB rise after the I rise that ends its count
    """

    def __init__(self, f0, f_mid, f_max, tau, name="table", noise=None, timing=None):
        self.f0 = np.asarray(f0, dtype=float)
        self.f_mid = np.asarray(f_mid, dtype=float)
        self.f_max = np.asarray(f_max, dtype=float)
        self.tau = float(tau)
        self.name = name
        self.noise = None if noise is None else {key: float(noise[key]) for key in NOISE_FIELDS}
        self.timing = None if timing is None else {key: timing_value(timing[key]) for key in TIMING_FIELDS}
        self.validate()

    def validate(self):
        for column in (self.f0, self.f_mid, self.f_max):
            if column.shape != (BANDS,):
                raise TableError(f"{self.name}: a column holds {column.size} bands, not {BANDS}")
            if not np.all(np.isfinite(column)) or np.any(column <= 0):
                raise TableError(f"{self.name}: a frequency is not a positive number")
        if not (np.all(self.f0 < self.f_mid) and np.all(self.f_mid < self.f_max)):
            raise TableError(f"{self.name}: a band does not rise with its fine code")
        if np.any(np.diff(self.f0) <= 0) or np.any(np.diff(self.f_max) <= 0):
            raise TableError(f"{self.name}: the bands are not in order of frequency")
        if not (math.isfinite(self.tau) and 5e-12 < self.tau < 500e-12):
            raise TableError(f"{self.name}: tau {self.tau!r} s is not a TDC step")
        if self.noise is not None:
            n = self.noise
            if not all(math.isfinite(v) for v in n.values()) or n["white_fm"] <= 0 or n["flicker_fm"] < 0 \
                    or not 1e8 < n["f_osc_hz"] < 1e10:
                raise TableError(f"{self.name}: the DCO noise {n} is not white_fm > 0, flicker_fm >= 0 "
                                 f"at an oscillator frequency")
        if self.timing is not None:
            validate_timing(self.timing, self.tau, self.name)

    def frequency(self, band, fine):
        """F(band, fine): linear in fine from 0 to 1024 and from 1024 to 2047."""
        if fine <= FINE_MID:
            return self.f0[band] + (self.f_mid[band] - self.f0[band]) * fine / FINE_MID
        return self.f_mid[band] + (self.f_max[band] - self.f_mid[band]) * (fine - FINE_MID) / (FINE_MAX - FINE_MID)

    def scaled(self, factor):
        """The same table with every frequency times factor."""
        return Table(self.f0 * factor, self.f_mid * factor, self.f_max * factor, self.tau,
                     f"{self.name} x{factor:g}", self.noise, self.timing)

    def code_for(self, f_target):
        """(band, fine) nearest f_target, fine closest to mid-scale among the bands that reach it."""
        best = None
        for band in range(BANDS):
            if self.f0[band] <= f_target <= self.f_max[band]:
                if f_target <= self.f_mid[band]:
                    fine = (f_target - self.f0[band]) / (self.f_mid[band] - self.f0[band]) * FINE_MID
                else:
                    fine = FINE_MID + (f_target - self.f_mid[band]) / (self.f_max[band] - self.f_mid[band]) * (FINE_MAX - FINE_MID)
                if best is None or abs(fine - FINE_MID) < abs(best[1] - FINE_MID):
                    best = (band, int(round(fine)))
        if best is None:
            raise TableError(f"{self.name}: no band reaches {f_target:.4g} Hz")
        return best


def timing_value(value):
    """A timing figure: seconds, or a (start, end) window in seconds."""
    if isinstance(value, (list, tuple)):
        return tuple(float(v) for v in value)
    return float(value)


def validate_timing(t, tau, name):
    """Each figure a finite time of the right size; the windows ordered, the flux inside the flag."""
    flat = [v for key in TIMING_FIELDS for v in (t[key] if isinstance(t[key], tuple) else (t[key],))]
    if not all(math.isfinite(v) for v in flat):
        raise TableError(f"{name}: a timing figure is not a number: {t}")
    for key in ("stale_flag_s", "flux_s"):
        if not (isinstance(t[key], tuple) and len(t[key]) == 2 and 0 < t[key][0] < t[key][1] < 10e-9):
            raise TableError(f"{name}: {key} {t[key]} is not a window after FB's rise, in seconds")
    for key in ("lock_point_s", "t_count_s", "t_fb_s"):
        if isinstance(t[key], tuple) or not -2e-9 < t[key] < 2e-9:
            raise TableError(f"{name}: {key} {t[key]!r} is not a delay in seconds")
    if not 0 < t["lock_point_s"] < NTAP * tau:
        raise TableError(f"{name}: the lock point {t['lock_point_s']!r} s is not on the line")
    if t["t_fb_s"] <= 0:
        raise TableError(f"{name}: FB does not follow its I rise (t_fb_s {t['t_fb_s']!r})")


def load_table(source):
    """A corner's table: a name (typ, slow, fast), a path, or a dict as in model/tables/."""
    if isinstance(source, dict):
        data, name = source, source.get("corner", "table")
    else:
        path = Path(source)
        if not path.suffix:
            path = TABLES / f"{source}.json"
        if not path.exists():
            raise TableError(f"table {path} missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as err:
            raise TableError(f"{path}: not JSON ({err})") from err
        name = path.stem
    try:
        timing = data.get("timing")
        return Table(data["f_fine0_hz"], data["f_fine1024_hz"], data["f_fine2047_hz"],
                     data["tau_s"], name, data.get("dco_noise"),
                     None if timing is None else {key: timing[key]["value"] for key in TIMING_FIELDS})
    except (KeyError, TypeError, ValueError) as err:
        raise TableError(f"{name}: missing or malformed field {err}") from err


def measured_digest(data):
    """sha1 of the figures that a table holds from its runs (MEASURED_FIELDS), as JSON."""
    figures = {key: data.get(key) for key in MEASURED_FIELDS}
    return hashlib.sha1(json.dumps(figures, sort_keys=True).encode()).hexdigest()


def recorded_sources(data):
    """Every file a table records with its sha1: {path from the project's root: sha1}.

    The analog netlists that the DCO and noise runs simulated (analog_sha1, by
    name in analog/), and the decks and netlists of tau (tau_sources) and of
    each timing figure.
    """
    sources = {f"analog/{name}": sha1 for name, sha1 in (data.get("analog_sha1") or {}).items()}
    figures = [(data.get("timing") or {}).get(key) or {} for key in TIMING_FIELDS]
    for figure in figures + [dict(sources=data.get("tau_sources"))]:
        for name, sha1 in (figure.get("sources") or {}).items():
            if sources.setdefault(name, sha1) != sha1:
                raise TableError(f"{data.get('corner')} table: {name} recorded with two hashes")
    return sources


def check_sources(corner, root=ROOT, path=None):
    """A committed table holds what its runs gave, on the files as they stand.

    Raises TableError naming the first cause: the table records no netlists or
    no timing, a timing figure names no source, a recorded file is missing or
    its sha1 differs (the figure was made on another netlist or deck), the
    table was made with sources changed since its commit, or a figure was
    changed after the run (its digest differs).
    """
    path = Path(path) if path is not None else TABLES / f"{corner}.json"
    if not path.exists():
        raise TableError(f"table {path} missing")
    data = json.loads(path.read_text())
    changed = data.get("sources_changed_since_commit")
    if changed is None or changed:
        raise TableError(f"{corner} table: made with {changed or 'no record of'} sources changed "
                         f"since its commit")
    if not data.get("analog_sha1"):
        raise TableError(f"{corner} table names no netlists")
    timing = data.get("timing")
    if not timing or any(key not in timing for key in TIMING_FIELDS):
        raise TableError(f"{corner} table carries no measured timing ({', '.join(TIMING_FIELDS)}); "
                         f"run model/make_tables.py")
    figures = {key: timing[key].get("sources") for key in TIMING_FIELDS}
    figures["tau_s"] = data.get("tau_sources")
    for key, sources in figures.items():
        if not sources:
            raise TableError(f"{corner} table: {key} names no decks or netlists")
    for name, sha1 in sorted(recorded_sources(data).items()):
        source = Path(root) / name
        if not source.exists():
            raise TableError(f"{corner} table: {name} missing")
        if hashlib.sha1(source.read_bytes()).hexdigest() != sha1:
            raise TableError(f"{corner} table: {name} changed since the table was made; "
                             f"run model/make_tables.py")
    if data.get("measured_sha1") != measured_digest(data):
        raise TableError(f"{corner} table: its figures differ from those its runs wrote (measured_sha1); "
                         f"run model/make_tables.py")


def white_sigma(white_fm, f_osc_hz):
    """White FM's period jitter over one REF period, seconds: sqrt(white_fm T_REF) / f_osc."""
    return math.sqrt(white_fm * T_REF) / f_osc_hz


def noise_settings(table):
    """The plant's DCO noise settings from a table's measured noise; TableError without it."""
    if table.noise is None:
        raise TableError(f"{table.name}: the table carries no DCO noise (dco_noise); "
                         f"run model/make_tables.py")
    n = table.noise
    return dict(sigma_dco=white_sigma(n["white_fm"], n["f_osc_hz"]), flicker_fm=n["flicker_fm"],
                f_noise_hz=n["f_osc_hz"])


def flicker_fractional(rng, n, flicker_fm, f_osc_hz):
    """n REF periods of flicker FM's fractional frequency y, S_y(f) = 2 flicker_fm / (f f_osc^2)."""
    size = 1 << (n - 1).bit_length()
    f = np.fft.rfftfreq(size, T_REF)
    s_y = np.zeros_like(f)
    s_y[1:] = 2.0 * flicker_fm / (f[1:] * f_osc_hz ** 2)
    amplitude = np.sqrt(s_y * size * F_REF / 2.0)
    spectrum = amplitude * (rng.normal(size=f.size) + 1j * rng.normal(size=f.size)) / math.sqrt(2.0)
    spectrum[-1] = amplitude[-1] * rng.normal()          # the Nyquist bin is real
    return np.fft.irfft(spectrum, size)[:n]


# ------------------------------------------------------------------------------
# Encodings
# ------------------------------------------------------------------------------
def johnson(value):
    """c[4:0] of count value 0..9: Johnson state, odd bits inverted."""
    v = value % 10
    bits = 0
    for k in range(5):
        if (k < v) if v <= 5 else (k >= v - 5):
            bits |= 1 << k
    return bits ^ 0b01010


def johnson_value(c):
    for v in range(10):
        if johnson(v) == c:
            return v
    raise ValueError(f"c = {c:05b} is not a counter state")


def tdc_code(th):
    """The logic's decode: thermometer count of th ^ inverted taps, 0 when tap 0 reads low."""
    level = th ^ INVERTED_TAPS
    return bin(level).count("1") if level & 1 else 0


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------
class Plant:
    """DCO, div2, Johnson counter, divm and TDC, stepped from one REF rise to the next.

    The timing is the table's as it stands when the plant is built (a test may
    swap the table's frequencies later; the blocks' timing stays); t_count and
    t_fb given here replace the table's.

    log holds a value a REF rise: among them fb_delay, the latest FB's delay
    after its REF rise, and word_fb_delay, that of the FB whose word the read
    carries (the FB before it when the latest came too close to the read).

    Live settings a test may change between cycles: drift (DCO speed factor),
    tau_scale (TDC step factor), table, ck_stuck, counter_stuck, fine_dead, t_count,
    shift_ref() for a REF phase step, and for the next release of the divider
    only, first_fb_ahead (the DCO's phase chosen so that the first FB comes
    this long before a REF rise) and release_ppm (the DCO that far from
    2 M f_REF, as a band that happens to sit there).
    """

    def __init__(self, table, seed=1, sigma_dco=0.0, sigma_ref=0.0, flicker_fm=0.0, f_noise_hz=1e9,
                 t_release=T_RELEASE, t_fb=None, t_count=None, t_meta=T_META, duty=0.5):
        if table.timing is None:
            raise TableError(f"{table.name}: the table carries no measured timing; run model/make_tables.py")
        timing = table.timing
        self.table = table
        self.rng = np.random.default_rng(seed)
        self.sigma_dco = sigma_dco
        self.sigma_ref = sigma_ref
        self.flicker_fm = flicker_fm
        self.f_noise_hz = f_noise_hz
        self.flicker_rng = np.random.default_rng([seed, FLICKER_STREAM])
        self.coin_rng = np.random.default_rng([seed, COIN_STREAM])
        self.flicker_y = np.zeros(0)
        self.t_release = t_release
        self.t_fb = timing["t_fb_s"] if t_fb is None else t_fb
        self.t_count = timing["t_count_s"] if t_count is None else t_count
        self.t_meta = t_meta
        self.t_lock = timing["lock_point_s"]
        self.tau_lock = table.tau                 # the step at which t_lock was measured
        self.flag = timing["stale_flag_s"]
        self.flux = timing["flux_s"]
        self.duty = duty
        self.drift = 1.0
        self.tau_scale = 1.0
        self.ck_stuck = False
        self.counter_stuck = False
        self.fine_dead = False
        self.shift = 0.0

        self.k = 0
        self.ref = [0.0]                      # REF rises so far
        self.phi = self.rng.uniform(0.0, 2.0)  # DCO phase at ref[-1]
        self.i_edges = 0                      # I-tap rises since power-up
        self.remaining = None                 # divm: I rises to the next FB (None: held)
        self.held = True
        self.fb = []                          # FB rises not yet read
        self.fb_times = []                    # every FB rise
        self.last_fb = None
        self.word = 0                         # sampled line levels (before polarity)
        self.word_fb = None                   # the FB rise that made it (None: none yet, or CK's)
        self.count_sample = 0
        self.inputs = (INVERTED_TAPS ^ 0, johnson(0), 0)
        self.first_fb_ahead = None            # next release only
        self.release_ppm = None               # next release only
        self.log = dict(t=[0.0], phi=[self.phi], f=[0.0], code=[0], fresh=[0], stale=[0],
                        flux=[0], fb_delay=[math.nan], word_fb_delay=[math.nan], count=[0])

    # --------------------------------------------------------------------------
    @property
    def tau(self):
        return self.table.tau * self.tau_scale

    @property
    def t_hold(self):
        """FB's rise to the instant its word is held, as the line sees REF: 16 tau - t_lock."""
        return (MID * self.tau_lock - self.t_lock) * self.tau_scale

    @property
    def lock_point(self):
        """FB after REF where the code turns from 15 to 16, s."""
        return MID * self.tau - self.t_hold

    def flicker(self, k):
        """Flicker FM's fractional frequency over REF period k (0 without flicker)."""
        if self.flicker_fm <= 0.0:
            return 0.0
        while k >= self.flicker_y.size:
            block = flicker_fractional(self.flicker_rng, FLICKER_BLOCK, self.flicker_fm, self.f_noise_hz)
            self.flicker_y = np.concatenate([self.flicker_y, block])
        return float(self.flicker_y[k])

    def advance(self):
        """The DCO's own advance over this REF period, s: white FM's period jitter and flicker FM."""
        white = self.rng.normal(0.0, self.sigma_dco) if self.sigma_dco > 0 else 0.0
        return white + self.flicker(self.k) * T_REF

    def shift_ref(self, seconds):
        """REF phase step: every later REF edge moves by seconds (positive: later)."""
        self.shift += seconds

    def frequency(self, en, band, fine):
        if self.fine_dead:
            fine = FINE_MID
        return self.table.frequency(band, fine) * self.drift if en else 0.0

    def ref_level(self, t):
        """REF at time t: high for half a period after each rise."""
        j = np.searchsorted(self.ref, t, side="right") - 1
        return 1 if j >= 0 and t < self.ref[j] + T_REF / 2 else 0

    def line_levels(self, t_sample):
        """The line's levels sampled at t_sample (bit i: REF (i+1) tau earlier), before polarity."""
        return int(sum(self.ref_level(t_sample - (i + 1) * self.tau) << i for i in range(NTAP)))

    # --------------------------------------------------------------------------
    def step(self, en, band, fine, m, rst_div, sel_ck):
        """Hold the logic's outputs from REF rise k to k+1; return (th, c, stale) for rise k+1."""
        t0 = self.ref[-1]
        t1 = (self.k + 1) * T_REF + self.shift + self.rng.normal(0.0, self.sigma_ref)
        f = self.frequency(en, band, fine)
        phi0 = self.phi
        phi1 = phi0 + f * (t1 - t0)
        if f > 0:
            phi1 += f * self.advance()

        def time_of(phase):
            return t0 + (phase - phi0) / (phi1 - phi0) * (t1 - t0)

        def phase_at(t):
            return phi0 if phi1 == phi0 else phi0 + (phi1 - phi0) * (t - t0) / (t1 - t0)

        # divm: held from t_release after this rise while rst_div = 1
        m_now = min(max(int(m), M_RANGE.start), M_RANGE.stop - 1)
        switch = t0 + self.t_release
        if self.release_ppm is not None and self.held and not rst_div and f > 0:
            # a band that happens to sit release_ppm from 2 M f_REF at this fine code
            want = DIV2 * min(max(int(m), M_RANGE.start), M_RANGE.stop - 1) * F_REF * (1 + self.release_ppm * 1e-6)
            self.drift *= want / f
            f = want
            phi1 = phi0 + f * (t1 - t0 + self.advance())
            self.release_ppm = None
        if self.first_fb_ahead is not None and self.held and not rst_div and f > 0:
            # The DCO's phase against REF at a release is arbitrary; this one puts the M-th
            # I rise after the release t_fb before the wanted first FB (or as near as the
            # divider allows: within one I period of M of them).
            phi_sw = phi0 + f * (switch - t0)
            after = DIV2 * m_now - f * (t1 - self.first_fb_ahead - self.t_fb - switch)
            after = min(max(after, 0.0), DIV2 * (1 - 1e-9))
            move = DIV2 * math.floor(phi_sw / DIV2) + after - phi_sw
            if move > 0:
                move -= DIV2
            self.i_edges -= math.floor(phi0 / DIV2) - math.floor((phi0 + move) / DIV2)
            phi0 += move
            phi1 += move
            self.first_fb_ahead = None          # once

        # I-tap rises: phi crosses an even number
        first = math.floor(phi0 / DIV2) + 1
        last = math.floor(phi1 / DIV2)
        edges = [time_of(DIV2 * n) for n in range(first, last + 1)]
        for e in edges:
            held = self.held if e < switch else bool(rst_div)
            if held:
                self.remaining = None
                continue
            if self.remaining is None:
                self.remaining = m_now
            self.remaining -= 1
            if self.remaining == 0:
                self.fb.append(e + self.t_fb)
                self.fb_times.append(e + self.t_fb)
                self.remaining = m_now
        self.held = bool(rst_div)
        if self.held and self.remaining is not None and not edges:
            self.remaining = None

        # Johnson counter sampled t_count after this rise, read at the next
        t_s = t0 + self.t_count
        count = self.i_edges + sum(1 for e in edges if e <= t_s)
        if edges:
            near = min(edges, key=lambda e: abs(e - t_s))
            # an I rise inside the sampler's aperture is caught or missed at random
            if abs(near - t_s) < self.t_meta and self.coin_rng.random() < 0.5:
                count += -1 if near <= t_s else 1
        if not self.counter_stuck:
            self.count_sample = count
        self.i_edges += len(edges)

        # TDC word read at the next rise
        self.ref.append(t1)
        tau = self.tau
        taps = np.arange(1, NTAP + 1) * tau
        stale = flux = 0
        if sel_ck:
            t_fall = t0 + T_REF / 2
            if self.ck_stuck or f == 0:
                levels = np.zeros(NTAP, dtype=int)
            else:
                phases = np.array([phase_at(t_fall - d) for d in taps])
                levels = ((phases % 1.0) < self.duty).astype(int)
            self.word = int(sum(int(b) << i for i, b in enumerate(levels)))
            self.word_fb = None
            word, word_fb = self.word, None
            fb_delay = math.nan
            self.fb = [x for x in self.fb if x >= t1]
        else:
            ready = [x for x in self.fb if x < t1]
            self.fb = [x for x in self.fb if x >= t1]
            word, word_fb = self.word, self.word_fb
            fb_delay = math.nan
            if ready:
                t_fb = ready[-1]
                self.last_fb = t_fb
                new = self.line_levels(t_fb + self.t_hold)
                old = self.line_levels(ready[-2] + self.t_hold) if len(ready) > 1 else self.word
                old_fb = ready[-2] if len(ready) > 1 else self.word_fb
                ahead = t1 - t_fb
                stale = int(self.flag[0] <= ahead < self.flag[1])
                word_fb = t_fb
                if ahead < self.flux[0]:
                    word, word_fb = old, old_fb
                elif ahead < self.flux[1]:
                    flux = 1
                    moving = new ^ old
                    mask = int(sum(int(b) << i for i, b in enumerate(self.coin_rng.integers(0, 2, NTAP))))
                    word = (old & ~moving) | (new & moving & mask) | (old & moving & ~mask)
                else:
                    word = new
                self.word, self.word_fb = new, t_fb
                fb_delay = self.delay_after_ref(t_fb)
        th = word ^ INVERTED_TAPS
        self.inputs = (th, johnson(self.count_sample), stale)

        self.phi = phi1
        self.k += 1
        fresh = tdc_code(self.word ^ INVERTED_TAPS)
        for key, value in (("t", t1), ("phi", phi1), ("f", f), ("code", tdc_code(th)), ("fresh", fresh),
                           ("stale", stale), ("flux", flux), ("fb_delay", fb_delay),
                           ("word_fb_delay", math.nan if word_fb is None else self.delay_after_ref(word_fb)),
                           ("count", self.count_sample)):
            self.log[key].append(value)
        return self.inputs

    def delay_after_ref(self, t):
        """t after the last REF rise before it, s."""
        return t - self.ref[np.searchsorted(self.ref, t, side="right") - 1]

    # --------------------------------------------------------------------------
    def mean_frequency(self, k0, k1):
        """DCO frequency averaged from REF rise k0 to k1 (phase over time)."""
        t, phi = self.log["t"], self.log["phi"]
        return (phi[k1] - phi[k0]) / (t[k1] - t[k0])

    def phase_taps(self, k):
        """FB's delay after its REF rise, read at rise k, in taps from the lock point.

        The logic reads a tap boundary, e = (code - 16 + 1/2) tau/T_REF, so the
        lock point is the 15/16 boundary, t_lock after REF.
        """
        return (self.log["fb_delay"][k] - self.lock_point) / self.tau
