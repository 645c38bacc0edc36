# ==============================================================================
# measure.py  --  edge, frequency, spur and power measurements
# ==============================================================================
"""Measurements on simulated waveforms, shared by the loop bench and its tests."""
import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("waveform is empty or its time and value columns differ")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds values that are not numbers")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("waveform time does not increase")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    frac = (level - v[idx]) / (v[idx + 1] - v[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def window(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def frequency_hz(edges):
    """Mean frequency of a run of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError("fewer than three edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def frequency_fit_hz(edges):
    """Frequency from the least-squares slope of edge time against edge number.

    Less sensitive than frequency_hz to where a bounded phase wander happens to
    sit at the two ends of a short window.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError("fewer than three edges")
    slope = np.polyfit(np.arange(len(edges)), edges, 1)[0]
    if slope <= 0:
        raise MeasureError("edge times do not increase")
    return 1.0 / slope


def frequency_error_ppm(edges, f_nominal):
    return (frequency_fit_hz(edges) / f_nominal - 1.0) * 1e6


def time_interval_error(edges):
    """Edge times less the best straight line through them (frequency offset removed)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError("fewer than three edges")
    n = np.arange(len(edges))
    slope, offset = np.polyfit(n, edges, 1)
    return edges - (offset + slope * n), slope


def spur_dbc(edges, f_ref):
    """Sideband at offset f_ref (the reference spur, or f_REF/2) from the TIE of rising edges.

    The TIE is projected on f_ref over a whole number of its periods; the
    phase deviation beta = 2 pi f_out |TIE(f_ref)| gives sidebands of beta/2.
    """
    tie, period = time_interval_error(edges)
    span = edges[-1] - edges[0]
    cycles = int(np.floor(span * f_ref + 1e-6))
    if cycles < 4:
        raise MeasureError("fewer than four reference periods of edges")
    keep = edges <= edges[0] + cycles / f_ref + 0.5 * period
    t = np.asarray(edges)[keep]
    x = tie[keep]
    x = x - x.mean()
    amplitude = 2.0 * np.abs(np.sum(x * np.exp(-2j * np.pi * f_ref * t))) / len(x)
    beta = 2.0 * np.pi * amplitude / period
    return 20.0 * np.log10(max(beta, 1e-12) / 2.0)


def average(t, v, start, stop):
    """Time average of v over [start, stop] by the trapezoid rule."""
    t, v = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("averaging window lies outside the waveform")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    vv = np.interp(tt, t, v)
    return float(np.trapezoid(vv, tt) / (stop - start))


def settle_time(times, values, start, tolerance=1.0, tail=10):
    """Time after start from which values stay within tolerance of their final value.

    The final value is the median of the last tail samples. Samples before
    start are ignored; the answer is the time of the first sample of the run
    that stays inside, less start.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("settling record is empty or its time and value columns differ")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("settling record holds values that are not numbers")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("settling record's time does not increase")
    keep = times >= start
    times, values = times[keep], values[keep]
    if len(values) < tail + 1:
        raise MeasureError(f"fewer than {tail + 1} samples after the start")
    final = float(np.median(values[-tail:]))
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) and outside[-1] >= len(values) - tail:
        raise MeasureError("the record leaves the band within its last samples: not settled")
    first = outside[-1] + 1 if len(outside) else 0
    return float(times[first] - start)


def counts_between(edges, marks):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 1 or len(marks) < 2 or np.any(np.diff(marks) <= 0):
        raise MeasureError("fewer than two increasing marks")
    return np.diff(np.searchsorted(np.sort(edges), marks, side="left"))


def read_columns(text, need=()):
    """Columns of a text table whose first line is '# name name ...', by name."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise MeasureError("table has no '# name ...' header line")
    names = lines[0][1:].split()
    missing = [name for name in need if name not in names]
    if missing:
        raise MeasureError(f"table lacks the columns {missing}")
    rows = []
    for line in lines[1:]:
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"table line has {len(fields)} fields, not {len(names)}: {line[:60]!r}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as err:
            raise MeasureError(f"not a number in table line {line[:60]!r}") from err
    if not rows:
        raise MeasureError("table has no rows")
    data = np.array(rows)
    return {name: data[:, n] for n, name in enumerate(names)}


def code_delay(delays, codes, tau, code=16, lowest=2, highest=30):
    """FB-after-REF delay at the middle of a TDC code's bin, from a sweep of delays.

    Each read of code n places its delay within half a tap of the middle of
    bin n; over a sweep spread evenly across whole bins the offsets average
    out. Saturated reads (outside lowest..highest) are left out.
    """
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if delays.ndim != 1 or delays.shape != codes.shape:
        raise MeasureError("sweep is empty or its delay and code columns differ")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(codes))) or not tau > 0:
        raise MeasureError("sweep holds values that are not numbers, or the tap delay is not positive")
    keep = (codes >= lowest) & (codes <= highest)
    if np.count_nonzero(keep) < 8:
        raise MeasureError("fewer than eight unsaturated reads in the sweep")
    delays, codes = delays[keep], codes[keep]
    order = np.argsort(delays)
    if np.any(np.diff(codes[order]) < 0) or codes.max() - codes.min() < 2:
        raise MeasureError("the code does not rise with the delay across the sweep")
    middles = delays - (codes - code) * tau
    if np.ptp(middles) > 2.5 * tau:
        raise MeasureError("reads disagree on the lock point by more than two taps")
    return float(np.mean(middles))


def code_boundary(delays, codes, tau, code=16, lowest=2, highest=30):
    """FB-after-REF delay at the lower edge of a code's bin (its boundary with code - 1).

    From a sweep of delays: the straight line through every unsaturated read
    (each read of code n lies in [b_n, b_n + tau), so delay - (n - code + 1/2)
    tau averages to the line's b_code), held inside the bracket that the sweep
    itself gives, between the latest read below code and the earliest read at
    or above it. The bracket carries the bin's own offset from the line.
    """
    middle = code_delay(delays, codes, tau, code, lowest, highest)
    delays = np.asarray(delays, dtype=float)
    codes = np.asarray(codes, dtype=float)
    below = delays[codes < code]
    above = delays[codes >= code]
    if not len(below) or not len(above):
        raise MeasureError(f"the sweep does not cross the boundary below code {code}")
    low, high = below.max(), above.min()
    if low >= high:
        raise MeasureError(f"reads below code {code} lie after reads at or above it")
    return float(min(max(middle - tau / 2, low), high))
