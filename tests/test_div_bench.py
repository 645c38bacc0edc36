# ==============================================================================
# test_div_bench.py  --  divider bench plan and figures on synthetic waves
# ==============================================================================
import numpy as np
import pytest

from benches import dco, div_bench, measure

VDD = 1.2
STEP = 2e-12


# ------------------------------------------------------------------------------
# Synthetic waves
# ------------------------------------------------------------------------------
def square(time, period, duty, delay, edge=40e-12):
    """A trapezoid clock whose mid-level crossings sit at delay + k period and duty period later."""
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.select(
        [phase < edge / 2, phase > period - edge / 2, phase < high - edge / 2, phase < high + edge / 2],
        [0.5 + phase / edge, 0.5 + (phase - period) / edge, 1.0, 0.5 - (phase - high) / edge],
        0.0)
    return VDD * value


def columns(stop=60e-9, f_dco=1e9, offsets=(0, 0, 0, 0), duty=0.5, ck_duty=0.5, drift=None):
    """A div.dat table: osc and CK at f_dco, the phases at half of it with given delays.

    drift(time) adds a slowly varying delay to Q (seconds), to test the settling.
    """
    time = np.arange(0, stop, STEP)
    out = {"time": time, "v(osc)": square(time, 1 / f_dco, 0.5, 0.3e-9),
           "v(ck)": square(time, 1 / f_dco, ck_duty, 0.3e-9)}
    period = 2 / f_dco
    for k, (name, port) in enumerate(zip(div_bench.PHASES, div_bench.PORTS)):
        delay = 1e-9 + k * period / 4 + offsets[k]
        if k == 1 and drift is not None:
            wave = np.array([square(np.array([t]), period, duty, delay + drift(t))[0] for t in time])
        else:
            wave = square(time, period, duty, delay)
        out[f"v({name})"] = wave
        out[f"v({port})"] = square(time, period, 0.5, 0.9e-9 + k * period / 4)
    return out


# ------------------------------------------------------------------------------
# Search plan
# ------------------------------------------------------------------------------
def test_first_band_orders_the_processes():
    bands = {p: div_bench.first_band(p) for p in ("ss", "tt", "ff")}
    assert bands["ff"] < bands["tt"] < bands["ss"]
    assert all(0 <= b < dco.BANDS for b in bands.values())


def test_search_readings_fit_before_each_write():
    plan = div_bench.search_times()
    assert len(plan) == 3
    for k, (read, fix) in enumerate(plan):
        slack = div_bench.FIRST_SLACK if k == 0 else div_bench.NEXT_SLACK
        assert read + (div_bench.NREAD + 1) / (slack * div_bench.F_TARGET) < fix
        if k:
            assert read - plan[k - 1][1] == pytest.approx(div_bench.CODE_SETTLE)
    assert plan[-1][1] + div_bench.CODE_SETTLE <= div_bench.SETTLE


def test_deck_params_hold_the_first_band():
    params = div_bench.deck_params(dict(process="tt", vdd=VDD))
    band = sum((float(params[f"vb{k}"]) > VDD / 2) << k for k in range(6))
    assert band == div_bench.first_band("tt")
    assert float(params["tfix3"]) < float(params["tstop"])


def test_deck_params_refuse_a_run_shorter_than_the_search():
    with pytest.raises(div_bench.DivError):
        div_bench.deck_params(dict(process="tt", vdd=VDD), stop=40e-9)


def test_search_report_reads_the_log_values():
    values = {f"search{k}_{n}": v for k in (1, 2, 3) for n, v in (("band", 50), ("fine", 1000), ("hz", 1.001e9))}
    lines = div_bench.search_report(values)
    assert len(lines) == 3 and "+0.100 %" in lines[0]
    del values["search3_hz"]
    with pytest.raises(div_bench.DivError):
        div_bench.search_report(values)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_ideal_phases_read_zero():
    values = div_bench.window_figures(columns(), VDD, 20e-9, 56e-9)
    assert values["quad_err_ps"] < 0.1
    assert values["quad_ports_ps"] < 0.1
    assert values["duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert values["duty_max_pct"] == pytest.approx(50, abs=0.01)
    assert values["ck_duty_pct"] == pytest.approx(50, abs=0.01)
    assert values["f_dco_mhz"] == pytest.approx(1000, abs=0.01)
    assert abs(values["f_err_pct"]) < 1e-3


def test_late_phase_and_duties_are_read():
    values = div_bench.window_figures(columns(offsets=(0, 6e-12, 0, 0), duty=0.51, ck_duty=0.495),
                                      VDD, 20e-9, 56e-9)
    assert values["quad_err_ps"] == pytest.approx(6, abs=0.2)
    assert values["spacing_iq_ps"] == pytest.approx(6, abs=0.2)
    assert values["spacing_qib_ps"] == pytest.approx(-6, abs=0.2)
    assert values["duty_max_pct"] == pytest.approx(51, abs=0.05)
    assert values["ck_duty_pct"] == pytest.approx(49.5, abs=0.05)


def test_off_frequency_is_read():
    values = div_bench.window_figures(columns(f_dco=1.002e9), VDD, 20e-9, 56e-9)
    assert values["f_err_pct"] == pytest.approx(0.2, abs=0.01)


def test_phases_not_at_half_the_dco_are_refused():
    table = columns()
    table["v(osc)"] = square(table["time"], 0.5e-9, 0.5, 0.3e-9)
    with pytest.raises(measure.MeasureError):
        div_bench.window_figures(table, VDD, 20e-9, 56e-9)


def test_empty_window_is_refused():
    with pytest.raises(measure.MeasureError):
        div_bench.window_figures(columns(), VDD, 70e-9, 80e-9)


def test_settling_of_a_decaying_error():
    table = columns(stop=100e-9, drift=lambda t: 10e-12 * np.exp(-t / 10e-9))
    starts, figures = div_bench.trace(table, VDD, 4e-9, span=8e-9, step=4e-9)
    settled = div_bench.settle_times(starts, figures, dict(quad_err_ps=0.1), tail=3)["quad_err_ps"]
    # 10 ps e^(-t/10 ns) falls under 0.1 ps at 46 ns: the window from 44 ns
    # reads 0.12 ps at its first edge, the one from 48 ns 0.08 ps
    assert settled == pytest.approx(48e-9, abs=1e-12)
