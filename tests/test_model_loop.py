# ==============================================================================
# test_model_loop.py  --  z-domain loop with its true delay
# ==============================================================================
import numpy as np
import pytest

from model import loop


def test_narrow_gear_meets_bandwidth_and_peaking():
    # 1.85 MHz at the calibrated gain: the local gain over M and the fine code spans 0.88 to 1.23 of it
    assert loop.bandwidth_hz(**loop.NARROW) == pytest.approx(1.85e6, rel=0.03)
    assert loop.peaking_db(**loop.NARROW) < 1.5


def test_wide_gear_is_stable_with_margin():
    assert np.abs(loop.poles(**loop.WIDE)).max() <= 0.8


def test_delay_is_in_the_loop():
    # a step moves nothing for two cycles: read at REF k+1, seen at FB k+2
    error = loop.step(**loop.WIDE, cycles=4, phase_step=1.0)
    assert error[0] == error[1] == -1.0
    assert error[2] > -1.0
    assert len(loop.poles(**loop.NARROW)) == 3


def test_step_settles_with_the_right_sign():
    error = loop.step(**loop.WIDE, cycles=60, phase_step=0.01)
    assert error[0] == pytest.approx(-0.01)
    assert abs(error[-1]) < 1e-4
    assert abs(loop.step(**loop.NARROW, cycles=200, phase_step=0.01)[-1]) < 2e-4


def test_unstable_gains_are_seen():
    assert np.abs(loop.poles(g=1.4, k=0.8)).max() > 1.0


# ------------------------------------------------------------------------------
# Local DCO gain over the codes held in lock
# ------------------------------------------------------------------------------
CODES = np.array([0, 256, 512, 768, 1024, 1280, 1536, 1792, 2047])
TAU = 80e-12


def quadratic(a, b, f0=1e9):
    """F(n) = f0 (1 + a (n - 1024) - b (n - 1024)^2): its local gain is known."""
    def f(n):
        x = np.asarray(n, dtype=float) - 1024
        return f0 * (1 + a * x - b * x * x)

    def gain(n):
        x = np.asarray(n, dtype=float) - 1024
        return f0 * (a - 2 * b * x) / f(n)
    return f, gain


def one_state(norm=None, m=10, band=60):
    return [dict(m=m, band=band, norm=loop.norm_register(TAU) if norm is None else norm)]


def test_a_known_local_gain_gives_its_bandwidth():
    f, gain = quadratic(40e-6, 6e-9)
    fines = [1, 700, 1024, 1900, 2046]
    assert loop.local_gain(CODES, f(CODES), fines) == pytest.approx(gain(fines), rel=1e-4)
    result = loop.bandwidth_over_lock(one_state(), {60: (CODES, f(CODES))}, TAU, fines=fines)
    low = result["bw_min_at"]["fine"]
    g, k = loop.loop_gains(loop.reset_gains("narrow"), gain(low), loop.norm_register(TAU), TAU)
    assert low == 2046 and result["bw_max_at"]["fine"] == 1
    assert result["bw_min_hz"] == pytest.approx(loop.bandwidth_hz(g, k, delta=loop.fb_delay(TAU)), rel=1e-3)


def test_a_compressed_curve_is_judged_below_its_mean_gain():
    f, _ = quadratic(40e-6, 6e-9)
    result = loop.bandwidth_over_lock(one_state(), {60: (CODES, f(CODES))}, TAU, fines=[1, 1024, 1800, 2046])
    mean = (f(2047) - f(1024)) / 1023 / f(2047)        # the upper half's mean gain at the top code
    g, k = loop.loop_gains(loop.reset_gains("narrow"), mean, loop.norm_register(TAU), TAU)
    assert result["bw_min_hz"] < 0.9 * loop.bandwidth_hz(g, k, delta=loop.fb_delay(TAU))


def test_the_stored_norm_scales_the_loop():
    f, _ = quadratic(40e-6, 0.0)
    exact = loop.norm_register(TAU)
    one = loop.bandwidth_over_lock(one_state(exact), {60: (CODES, f(CODES))}, TAU, fines=[1024])
    low = loop.bandwidth_over_lock(one_state(int(exact * 0.9)), {60: (CODES, f(CODES))}, TAU, fines=[1024])
    assert low["bw_min_hz"] < 0.95 * one["bw_min_hz"]
    with pytest.raises(ValueError):
        loop.bandwidth_over_lock(one_state(band=61), {60: (CODES, f(CODES))}, TAU, fines=[1024])


def test_lock_codes_follow_the_logics_rail_rule(tmp_path):
    codes = loop.lock_fine_codes()
    assert codes[0] == 1 and codes[-1] == 2046 and len(codes) == 2046
    narrow = tmp_path / "lock.sv"
    narrow.write_text("assign rail = (fine < 11'd128) || (fine > 11'd1919);\n")
    codes = loop.lock_fine_codes(narrow)
    assert codes[0] == 128 and codes[-1] == 1919
    narrow.write_text("assign rail = fine[10:4] == 7'd0;\n")
    with pytest.raises(ValueError):
        loop.lock_fine_codes(narrow)


def test_a_curve_that_steps_back_has_no_bandwidth_there():
    f, _ = quadratic(40e-6, 0.0)
    # the top bit under half its weight: from fine 1024 up the curve falls back by 600 codes
    freqs = np.where(CODES < 1024, f(CODES), f(CODES - 600))
    assert loop.local_gain(CODES, freqs, 900) < 0
    result = loop.bandwidth_over_lock(one_state(), {60: (CODES, freqs)}, TAU, fines=[1, 900, 2046])
    assert result["bw_min_hz"] == 0.0 and result["bw_min_at"]["fine"] == 900
    assert result["peaking_db"] == np.inf and not result["stable"]
    assert np.isfinite(result["bw_max_hz"])


# ------------------------------------------------------------------------------
# The loop's delay and the figures over many gains
# ------------------------------------------------------------------------------
def test_loop_delay_is_the_lock_point_less_the_dividers():
    # typ, by hand: lock point 325.7 ps, div2 82.3 ps, divm 213.9 ps: the DCO edge 29.5 ps after REF
    assert loop.loop_delay(325.7e-12, 82.3e-12, 213.9e-12) == pytest.approx(29.5e-12 / loop.T_REF)
    assert loop.fb_delay(54.4e-12) == pytest.approx(16 * 54.4e-12 / loop.T_REF)


def test_an_edge_before_ref_moves_the_first_effect_a_period_on():
    # d = -0.02: the new frequency first reaches FB k+2, for 0.98 of its interval
    z = np.exp(2j * np.pi * np.array([1e5, 2e6, 1.2e7]) / loop.F_REF)
    g, k = loop.NARROW["g"], loop.NARROW["k"]
    expected = ((g + k) * z - g) * (1 + 0.98 * (z - 1)) / (z * z * (z - 1) ** 2)
    assert loop.open_loop(z, g, k, -0.02) == pytest.approx(expected)
    assert len(loop.poles(g, k, -0.02)) == 4
    assert len(loop.poles(g, k, 0.3)) == 3
    # a small delay either side of REF gives nearly the same loop
    assert loop.bandwidth_hz(g, k, delta=-0.001) == pytest.approx(loop.bandwidth_hz(g, k, delta=0.001), rel=1e-3)


@pytest.mark.parametrize("delta", [0.0435, 0.0015, -0.02, 0.6])
def test_scaled_figures_match_the_direct_ones(delta):
    rng = np.random.default_rng(3)
    g1, k1 = loop.NARROW["g"] / 48e-6, loop.NARROW["k"] / 48e-6
    scales = np.concatenate([rng.uniform(20e-6, 80e-6, 60), [-5e-6, 0.0, 1e-3]])
    fast = loop.scaled_figures(g1, k1, scales, delta)
    with np.errstate(divide="ignore"):
        direct = loop.loop_figures(g1 * scales, k1 * scales, delta)
    for a, b in zip(fast, direct):
        assert np.allclose(a, b, rtol=1e-12, equal_nan=True)


def test_the_measured_delay_reaches_the_bandwidth():
    f, gain = quadratic(40e-6, 0.0)
    one = loop.bandwidth_over_lock(one_state(), {60: (CODES, f(CODES))}, TAU, fines=[1024], delta=0.0015)
    g, k = loop.loop_gains(loop.reset_gains("narrow"), gain(1024), loop.norm_register(TAU), TAU)
    assert one["bw_min_hz"] == pytest.approx(loop.bandwidth_hz(g, k, delta=0.0015), rel=1e-9)
    assert one["delta"] == 0.0015
