# ==============================================================================
# test_dco_start.py  --  known-answer tests of the DCO drift measurement
# ==============================================================================
import numpy as np
import pytest

from benches import dco_start, measure


def clock(freq_of_t, stop, points=50):
    """A square-ish CK whose frequency follows freq_of_t, sampled points times a period."""
    dt = 1e-9 / points
    t = np.arange(0.0, stop, dt)
    phase = np.cumsum(freq_of_t(t)) * dt
    v = 0.6 + 0.6 * np.tanh(5 * np.sin(2 * np.pi * phase))
    return {"time": t, "v(ck)": v}


def test_drift_of_a_steady_clock_is_nil():
    w = clock(lambda t: np.full_like(t, 1e9), 2.3e-6)
    _, _, f_late, worst = dco_start.drift(w, 1.2, 5e-9)
    assert f_late == pytest.approx(1e9, rel=1e-5)
    assert worst < 2.0


def test_drift_reads_a_decay_against_the_late_window():
    # 100 ppm decaying with 100 ns from the event: 13.5 ppm left at 200 ns
    w = clock(lambda t: 1e9 * (1 + 100e-6 * np.exp(-t / 100e-9)), 2.3e-6)
    _, _, _, worst = dco_start.drift(w, 1.2, 0.0)
    assert 8.0 < worst < 14.0


def test_a_short_run_fails():
    w = clock(lambda t: np.full_like(t, 1e9), 1.5e-6)
    with pytest.raises(measure.MeasureError):
        dco_start.drift(w, 1.2, 5e-9)
