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
    """Reference spur from the TIE of an output's rising edges.

    The TIE is projected on f_ref over a whole number of reference periods; the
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
