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


def test_spur_at_half_the_reference():
    # phase modulation at 25 MHz: seen at f_REF/2, not at f_REF, and the other way round
    beta = 2 * 10 ** (-40 / 20)
    half = measure.crossings(*clock(500e6, 1000, pm_amp=beta, f_mod=25e6, dt_count=200), 0.0)
    assert measure.spur_dbc(half, 25e6) == pytest.approx(-40, abs=0.3)
    assert measure.spur_dbc(half, 50e6) < -80
    full = measure.crossings(*clock(500e6, 1000, pm_amp=beta, dt_count=200), 0.0)
    assert measure.spur_dbc(full, 25e6) < -80
    # the split's window: ten REF cycles of edges hold four whole periods of 25 MHz
    ten = measure.window(half, 3e-9, 203e-9)
    assert measure.spur_dbc(ten, 25e6) == pytest.approx(-40, abs=0.5)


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


# ------------------------------------------------------------------------------
# Settling, counts and tables
# ------------------------------------------------------------------------------
def reads(codes, period=20e-9, start=0.0):
    return start + np.arange(len(codes)) * period, np.array(codes, dtype=float)


def test_settle_time_known_answer():
    t, code = reads([24, 21, 19, 18, 17, 18, 16, 15, 16, 17, 16, 16, 15, 16] + [16] * 10)
    # the last read two taps from 16 is number 5 (18), so the code stays within one tap from read 6
    assert measure.settle_time(t, code, 0.0) == pytest.approx(6 * 20e-9)
    assert measure.settle_time(t, code, 40e-9) == pytest.approx(4 * 20e-9)


def test_settle_time_catches_a_factor_of_two():
    slow = [24, 22, 20, 19, 18, 18, 18, 17] + [16] * 16
    fast = [24, 20, 18, 17] + [16] * 20
    t_slow = measure.settle_time(*reads(slow), 0.0)
    t_fast = measure.settle_time(*reads(fast), 0.0)
    assert t_slow == pytest.approx(7 * 20e-9)
    assert t_fast == pytest.approx(3 * 20e-9)
    assert measure.settle_time(*reads(fast, period=40e-9), 0.0) == pytest.approx(2 * t_fast)


def test_settle_time_takes_the_final_value_from_the_tail():
    t, code = reads([8, 10, 11, 12] + [12, 13, 12, 11, 12] * 3)
    assert measure.settle_time(t, code, 0.0) == pytest.approx(2 * 20e-9)


@pytest.mark.parametrize("t, v", [([], []), ([0, 1, 2], [1, 2]), ([0, 2, 1] + list(range(3, 20)), [16] * 20),
                                  (list(range(20)), [16] * 19 + [np.nan])])
def test_settle_time_garbled_input_fails(t, v):
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.array(t, dtype=float) * 20e-9, v, 0.0)


def test_settle_time_fails_when_not_settled():
    t, code = reads([16] * 20 + [20, 16, 16])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, code, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(*reads([16] * 5), 0.0)


def test_counts_between_marks():
    edges = np.arange(100) * 1e-9 + 0.3e-9
    marks = np.array([0.0, 20e-9, 40e-9, 59e-9])
    assert list(measure.counts_between(edges, marks)) == [20, 20, 19]
    with pytest.raises(measure.MeasureError):
        measure.counts_between(edges, [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.counts_between(edges, [2e-9, 1e-9])


def test_read_columns_by_header_name():
    text = "# time_ns state code fine\n20.001 5 16 1000\n40.001 5 15 998\n"
    table = measure.read_columns(text, ("code", "fine"))
    assert list(table["code"]) == [16, 15]
    assert list(table["fine"]) == [1000, 998]
    reordered = measure.read_columns("# fine code\n1000 16\n", ("code",))
    assert reordered["code"][0] == 16


@pytest.mark.parametrize("text", ["", "20 5 16\n", "# time_ns code\n20 16 3\n", "# time_ns code\n20 x\n",
                                  "# time_ns code\n", "# time_ns fine\n20 16\n"])
def test_read_columns_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(text, ("code",))


# ------------------------------------------------------------------------------
# Lock point of the TDC
# ------------------------------------------------------------------------------
def vernier(center, tau, start=-3.0, step=0.25, pairs=25):
    delays = center + (start + step * np.arange(pairs)) * tau
    codes = 16 + np.floor((delays - center) / tau + 0.5)
    return delays, codes


def test_code_delay_known_answer():
    delays, codes = vernier(600e-12, 54e-12)
    assert measure.code_delay(delays, codes, 54e-12) == pytest.approx(600e-12, abs=54e-12 / 8)
    delays, codes = vernier(410e-12, 38e-12, start=-2.0)
    assert measure.code_delay(delays, codes, 38e-12) == pytest.approx(410e-12, abs=38e-12 / 8)


def test_code_delay_catches_a_wrong_tap_delay():
    delays, codes = vernier(600e-12, 54e-12, start=-1.0)
    for wrong in (108e-12, 27e-12):
        with pytest.raises(measure.MeasureError):
            measure.code_delay(delays, codes, wrong)


def test_code_delay_other_code():
    delays, codes = vernier(600e-12, 54e-12)
    assert measure.code_delay(delays, codes, 54e-12, code=17) == pytest.approx(654e-12, abs=7e-12)


@pytest.mark.parametrize("case", ["short", "lengths", "nan", "falling", "saturated"])
def test_code_delay_garbled_input_fails(case):
    delays, codes = vernier(600e-12, 54e-12)
    if case == "short":
        delays, codes = delays[:5], codes[:5]
    elif case == "lengths":
        codes = codes[:-1]
    elif case == "nan":
        codes = codes.copy()
        codes[3] = np.nan
    elif case == "falling":
        codes = codes[::-1]
    elif case == "saturated":
        codes = np.where(codes > 0, 32, 0)
    with pytest.raises(measure.MeasureError):
        measure.code_delay(delays, codes, 54e-12)


def uneven_line(first_edge, tau, widths):
    """Bin edges from code 2 on: widths in taps (DNL), the 15/16 boundary at first_edge."""
    edges = np.concatenate(([0.0], np.cumsum(widths))) * tau
    return first_edge + edges - edges[14]


def read_line(edges, delays):
    return 2 + np.searchsorted(edges, delays, side="right") - 1


def test_code_boundary_known_answer():
    tau = 54e-12
    # an even line, boundary 600 ps: the line's estimate, held in the sweep's bracket
    delays = 600e-12 + (-3.0 + 0.25 * np.arange(25) + 0.1) * tau
    codes = 16 + np.floor((delays - 600e-12) / tau)
    assert measure.code_boundary(delays, codes, tau) == pytest.approx(600e-12, abs=tau / 16)
    # code 15's bin 0.3 taps narrow: the boundary moves 0.3 taps, the line far less
    widths = np.ones(30)
    widths[13] = 0.7
    edges = uneven_line(600e-12, tau, widths)
    delays = 590e-12 + (-3.0 + 0.125 * np.arange(49)) * tau
    codes = read_line(edges, delays)
    assert 16 in codes and 15 in codes
    found = measure.code_boundary(delays, codes, tau)
    assert found == pytest.approx(600e-12, abs=tau / 8)
    assert found < delays[codes >= 16].min() + 1e-18 and found > delays[codes < 16].max() - 1e-18


def test_code_boundary_is_half_a_tap_before_the_middle():
    delays, codes = vernier(600e-12, 54e-12)
    assert measure.code_boundary(delays, codes, 54e-12) == pytest.approx(573e-12, abs=54e-12 / 8)


def test_code_boundary_needs_both_sides():
    delays, codes = vernier(600e-12, 54e-12, start=0.6, pairs=20)
    assert codes.min() >= 16
    with pytest.raises(measure.MeasureError):
        measure.code_boundary(delays, codes, 54e-12)
