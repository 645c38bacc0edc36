# ==============================================================================
# test_div_measure.py  --  divider bench measurements on synthetic edges
# ==============================================================================
import numpy as np
import pytest

from benches import div_check, divm_check, measure

VDD = 1.2
STEP = 1e-12


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
def square(time, period, duty, delay, edge=40e-12):
    """A trapezoid clock whose mid-level crossings sit at delay and delay + duty*period."""
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.select(
        [phase < edge / 2, phase > period - edge / 2, phase < high - edge / 2,
         phase < high + edge / 2],
        [0.5 + phase / edge, 0.5 + (phase - period) / edge, 1.0,
         0.5 - (phase - high) / edge],
        0.0)
    return VDD * value


def phases(offsets, period=2e-9, stop=20e-9, duty=0.5):
    """I, Q, IB and QB with each phase's delay from its ideal place (seconds)."""
    time = np.arange(0, stop, STEP)
    waves = [square(time, period, duty, 1e-9 + k * period / 4 + offset)
             for k, offset in enumerate(offsets)]
    return time, waves


# ------------------------------------------------------------------------------
# Crossings and duty
# ------------------------------------------------------------------------------
def test_crossings_interpolate_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(time, value, 0.25), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, value, 0.25, rising=False), [1.75])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_of_known_square(duty):
    time = np.arange(0, 20e-9, STEP)
    wave = square(time, 2e-9, duty, 0.5e-9)
    measured = div_check.duty_cycles(time, wave, VDD / 2)
    assert measured.size >= 8
    assert np.allclose(measured, duty, atol=1e-3)


def test_duty_needs_a_whole_cycle():
    time = np.arange(0, 1.5e-9, STEP)
    with pytest.raises(ValueError):
        div_check.duty_cycles(time, square(time, 2e-9, 0.5, 0.2e-9), VDD / 2)


# ------------------------------------------------------------------------------
# Quadrature
# ------------------------------------------------------------------------------
def quadrature(offsets):
    time, waves = phases(offsets)
    edges = [measure.crossings(time, w, VDD / 2) for w in waves]
    return div_check.quadrature_error(edges, 2e-9)


def test_quadrature_ideal_is_zero():
    assert quadrature([0, 0, 0, 0]) < 0.1e-12


def test_quadrature_one_late_phase():
    # Q late by 7 ps: I->Q grows and Q->IB shrinks by 7 ps
    assert quadrature([0, 7e-12, 0, 0]) == pytest.approx(7e-12, abs=0.2e-12)


def test_quadrature_worst_in_both_orders():
    assert quadrature([0, 3e-12, 0, 11e-12]) == pytest.approx(11e-12, abs=0.2e-12)
    assert quadrature([0, 11e-12, 0, 3e-12]) == pytest.approx(11e-12, abs=0.2e-12)


def test_quadrature_swapped_phases_are_caught():
    time, waves = phases([0, 0, 0, 0])
    edges = [measure.crossings(time, w, VDD / 2) for w in waves]
    swapped = [edges[0], edges[3], edges[2], edges[1]]
    with pytest.raises(ValueError):
        div_check.quadrature_error(swapped, 2e-9)
    late = [edges[0], edges[1] + 1e-9, edges[2], edges[3]]
    with pytest.raises(ValueError):
        div_check.quadrature_error(late, 2e-9)


def test_quadrature_rejects_missing_phase():
    time, waves = phases([0, 0, 0, 0])
    edges = [measure.crossings(time, w, VDD / 2) for w in waves]
    with pytest.raises(ValueError):
        div_check.quadrature_error(edges[:3], 2e-9)
    with pytest.raises(ValueError):
        div_check.quadrature_error([edges[0], np.array([]), edges[2], edges[3]], 2e-9)


# ------------------------------------------------------------------------------
# Whole measurement on a synthetic table
# ------------------------------------------------------------------------------
def table(period=2e-9, ck_duty=0.5, offsets=(0, 0, 0, 0), current=-1e-3):
    time = np.arange(0, div_check.STOP, STEP)
    columns = {"time": time}
    clock = square(time, period / 2, ck_duty, 1e-9)
    columns["v(xdut.ckp)"] = clock
    columns["v(xdut.ckn)"] = VDD - clock
    for phase, offset, k in zip(div_check.PHASES, offsets, range(4)):
        columns[f"v(o{phase})"] = square(time, period, 0.5, 1e-9 + k * period / 4 + offset)
        columns[f"v({phase})"] = square(time, period, 0.5, 0.9e-9 + k * period / 4)
    columns["i(vdiv)"] = np.full(time.size, current)
    columns["i(vout)"] = np.full(time.size, 2 * current)
    return columns


def test_measure_known_table():
    values = div_check.figures(table(ck_duty=0.49, offsets=(0, 5e-12, 0, 0)), VDD)
    assert values["ck_duty_pct"] == pytest.approx(49.0, abs=0.1)
    assert values["quad_err_ps"] == pytest.approx(5.0, abs=0.2)
    assert values["duty_min_pct"] == pytest.approx(50.0, abs=0.1)
    assert values["power_uw"] == pytest.approx(3 * 1e-3 * VDD * 1e6, rel=1e-6)
    # Q late by 5 ps at the buffers only: I->Q grows, Q->IB shrinks, the ports are clean
    assert values["spacing_iq_ps"] == pytest.approx(5.0, abs=0.2)
    assert values["spacing_qib_ps"] == pytest.approx(-5.0, abs=0.2)
    assert values["spacing_ibqb_ps"] == pytest.approx(0.0, abs=0.2)
    assert values["quad_ports_ps"] == pytest.approx(0.0, abs=0.2)


def test_measure_rejects_wrong_frequency():
    with pytest.raises(ValueError):
        div_check.figures(table(period=4e-9), VDD)


def test_read_table_rejects_garbled_and_truncated(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 0\n1e-9 1\n")
    assert div_check.read_table(good)["v(a)"][1] == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 0\n1e-9 x\n")
    with pytest.raises(ValueError):
        div_check.read_table(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 0\n1e-9\n")
    with pytest.raises(ValueError):
        div_check.read_table(short)
    with pytest.raises(FileNotFoundError):
        div_check.read_table(tmp_path / "missing.dat")


# ------------------------------------------------------------------------------
# Divide-by-M period check
# ------------------------------------------------------------------------------
CLOCK = 2e-9


def counter_edges(modulus, latency=300e-12, periods=5, wrong_at=None):
    clock_edges = np.arange(0, 80) * CLOCK
    release = 8.75 * CLOCK
    first = 8 * CLOCK + modulus * CLOCK + latency
    fb = first + np.arange(periods) * modulus * CLOCK
    if wrong_at is not None:
        fb[wrong_at:] += CLOCK
    return fb, clock_edges, release


@pytest.mark.parametrize("modulus", [5, 10])
def test_counter_right_periods(modulus):
    errors, latency = divm_check.check_periods(*counter_edges(modulus), modulus, 4)
    assert errors == 0
    assert latency == pytest.approx(300e-12)


def test_counter_period_off_by_one_clock():
    errors, _ = divm_check.check_periods(*counter_edges(6, wrong_at=2), 6, 4)
    assert errors == 1


def test_counter_half_rate_is_caught():
    fb, clock_edges, release = counter_edges(5)
    errors, _ = divm_check.check_periods(fb, clock_edges, release, 10, 4)
    assert errors > 0


def test_counter_missing_edges_count():
    fb, clock_edges, release = counter_edges(7, periods=2)
    errors, _ = divm_check.check_periods(fb, clock_edges, release, 7, 4)
    assert errors == 3
    errors, latency = divm_check.check_periods(np.array([]), clock_edges, release, 7, 4)
    assert errors == 5 and latency is None


def test_counter_edge_while_reset_is_caught():
    fb, clock_edges, release = counter_edges(8)
    errors, _ = divm_check.check_periods(np.concatenate([[8.2 * CLOCK], fb]), clock_edges, release, 8, 4)
    assert errors == 1


def test_counter_rejects_missing_clock():
    fb, _, release = counter_edges(5)
    with pytest.raises(ValueError):
        divm_check.check_periods(fb, np.array([0.0, CLOCK]), release, 5, 4)


# ------------------------------------------------------------------------------
# Printed minutes
# ------------------------------------------------------------------------------
def test_clock_buffer_bench_prints_minutes_last(monkeypatch, capsys):
    monkeypatch.setattr(div_check, "run_corner", lambda name=None: dict(quad_err_ps=1.0))
    div_check.main([])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "quad_err_ps = 1.000"
    assert lines[-1].startswith("minutes = ")


def test_divm_bench_prints_minutes_last(monkeypatch, capsys):
    monkeypatch.setattr(divm_check, "run_corner", lambda name=None: print("count_errors = 0"))
    divm_check.main([])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "count_errors = 0"
    assert lines[-1].startswith("minutes = ")


def test_clock_buffer_bench_step_apart_from_the_model_benchs():
    # 100 steps a period of the 1 GHz input or more; the model bench's delay run keeps 5 ps
    assert div_check.BENCH_STEP <= 0.01 / div_check.F_IN
    assert div_check.MAX_STEP == 5e-12
