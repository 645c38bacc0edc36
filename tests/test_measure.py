# ==============================================================================
# test_measure.py  --  known-answer tests of the loop measurements
# ==============================================================================
import numpy as np
import pytest

from benches import measure


def clock(f, cycles, pm_amp=0.0, f_mod=50e6, dt_count=40):
    t = np.linspace(0, cycles / f, cycles * dt_count + 1)
    phase = 2 * np.pi * f * t + pm_amp * np.sin(2 * np.pi * f_mod * t)
    return t, np.sin(phase)


def test_crossings_count_and_direction():
    t, v = clock(500e6, 20)
    rise = measure.crossings(t, v, 0.0, rising=True)
    fall = measure.crossings(t, v, 0.0, rising=False)
    assert len(fall) == 20
    assert np.allclose(np.diff(rise), 2e-9, atol=1e-13)
    assert np.allclose(fall[:5] - 1e-9, np.arange(5) * 2e-9, atol=1e-12)


def test_frequency_error_catches_a_factor_of_two():
    t, v = clock(500e6 * (1 + 50e-6), 400)
    edges = measure.crossings(t, v, 0.0)
    assert measure.frequency_error_ppm(edges, 500e6) == pytest.approx(50, abs=2)
    assert abs(measure.frequency_error_ppm(edges, 250e6) - 1e6) < 1e3


def test_fitted_frequency_ignores_a_bounded_wander_at_the_ends():
    edges = np.arange(300) * 2e-9
    edges[-1] += 30e-12
    edges[0] -= 30e-12
    assert abs(measure.frequency_error_ppm(edges, 500e6)) < 2
    assert abs(measure.frequency_hz(edges) / 500e6 - 1) * 1e6 > 90


def test_spur_of_known_phase_modulation():
    beta = 2 * 10 ** (-30 / 20)
    t, v = clock(500e6, 1000, pm_amp=beta, dt_count=200)
    edges = measure.crossings(t, v, 0.0)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-30, abs=0.3)
    quiet = measure.crossings(*clock(500e6, 1000, dt_count=200), 0.0)
    assert measure.spur_dbc(quiet, 50e6) < -80


def test_spur_tells_half_the_modulation():
    beta = 2 * 10 ** (-30 / 20)
    edges = measure.crossings(*clock(500e6, 1000, pm_amp=beta / 2, dt_count=200), 0.0)
    assert measure.spur_dbc(edges, 50e6) == pytest.approx(-36, abs=0.3)


def test_average_of_a_known_current():
    t = np.linspace(0, 1e-6, 1001)
    v = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert measure.average(t, v, 0.25e-6, 0.75e-6) == pytest.approx(2e-3, rel=1e-3)
    assert measure.average(t, v, 0.6e-6, 0.9e-6) == pytest.approx(3e-3, rel=1e-6)


@pytest.mark.parametrize("t, v", [([], []), ([0, 1, 1], [0, 1, 0]), ([0, 1, 2], [0, np.nan, 1]),
                                  ([0, 1, 2, 3], [0, 1])])
def test_garbled_waveforms_fail(t, v):
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.frequency_hz([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(np.arange(10) * 2e-9, 50e6)
