# ==============================================================================
# test_timeloop.py  --  time-domain loop, filter arithmetic and bandwidth
# ==============================================================================
import math
import os
import re
import shutil
import xml.etree.ElementTree as ET
from pathlib import Path

import cocotb
import numpy as np
import pytest
from cocotb.triggers import Timer
from scipy import signal

from model import loop, plant, timeloop

ROOT = Path(__file__).resolve().parent.parent
WORDS = Path(__file__).resolve().parent / "tdc_words.txt"
L_95 = 10 ** (-95 / 10) * 1e12      # white_fm of -95 dBc/Hz at 1 MHz
JITTER = dict(kdco_rel=45e-6, white_fm=L_95, f_dco_hz=1e9, sigma_ref_s=0.0)
PLAIN = dict(white_fm=L_95, f_dco_hz=1e9, sigma_ref_s=0.0)


def flat_table(kdco, tau=54e-12):
    """Bands spaced 3 %, each with the same relative gain per LSB on both halves."""
    f_mid = 300e6 * 1.03 ** np.arange(plant.BANDS)
    return plant.Table(f_mid * (1 - kdco * 1024), f_mid, f_mid * (1 + kdco * 1023), tau, "flat")


# ------------------------------------------------------------------------------
# (a) The filter's arithmetic against rtl/dumaq_filter.sv under Icarus
# ------------------------------------------------------------------------------
@cocotb.test()
async def filter_replay(dut):
    """Drives the recorded codes into dumaq_filter, one REF rise each; writes the fine codes.
    The filter takes NORM x gain, as dumaq_gains holds them; the model multiplies in turn."""
    settings, codes, wide = timeloop.read_words(os.environ["REPLAY_WORDS"])
    norm = settings["norm"][0]
    narrow = [norm * gain for gain in settings["narrow"]]
    fast = [norm * gain for gain in settings["wide"]]
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.load.value = 1
    dut.update.value = 0
    dut.preset.value = settings["preset"][0]
    dut.code.value = plant.MID
    dut.norm_gain_p.value, dut.norm_gain_i.value = narrow
    await Timer(5, "ns")
    dut.rst_n.value = 1
    await Timer(5, "ns")

    async def rise():
        dut.clk.value = 1
        await Timer(1, "ns")
        value = int(dut.fine.value)
        await Timer(9, "ns")
        dut.clk.value = 0
        await Timer(10, "ns")
        return value

    await rise()                                    # load the preset
    dut.load.value = 0
    dut.update.value = 1
    fines = []
    for code, w in zip(codes, wide):
        dut.code.value = code
        dut.norm_gain_p.value, dut.norm_gain_i.value = fast if w else narrow
        await Timer(1, "ns")
        fines.append(await rise())
    Path(os.environ["REPLAY_FINES"]).write_text(" ".join(map(str, fines)) + "\n")


def test_recorded_words_cover_the_filter():
    settings, codes, wide = timeloop.read_words(WORDS)
    assert len(codes) == timeloop.RECORD["words"]
    assert 0 in codes and max(codes) - min(codes) >= 20
    assert wide[0] == 1 and wide[-1] == 0


def test_filter_matches_rtl_under_icarus(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    from cocotb_tools.runner import get_runner

    settings, codes, wide = timeloop.read_words(WORDS)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "dumaq_filter.sv"], hdl_toplevel="dumaq_filter",
                 build_dir=tmp_path / "sim", always=True, log_file=tmp_path / "build.log")
    fines_file = tmp_path / "fines.txt"
    xml = tmp_path / "results.xml"
    runner.test(test_module="tests.test_timeloop", hdl_toplevel="dumaq_filter", testcase="filter_replay",
                build_dir=tmp_path / "sim", test_dir=tmp_path, seed=timeloop.SEED, results_xml=str(xml),
                extra_env=dict(REPLAY_WORDS=str(WORDS), REPLAY_FINES=str(fines_file)),
                log_file=tmp_path / "test.log")
    cases = list(ET.parse(xml).getroot().iter("testcase"))
    assert len(cases) == 1, "the replay did not run"
    assert cases[0].find("failure") is None and cases[0].find("error") is None, "the replay failed"
    rtl = [int(v) for v in fines_file.read_text().split()]
    model = timeloop.replay(codes, wide, settings["norm"][0],
                            dict(gain_p=settings["narrow"][0], gain_i=settings["narrow"][1]),
                            dict(gain_p=settings["wide"][0], gain_i=settings["wide"][1]),
                            settings["preset"][0])
    assert len(rtl) == len(codes)
    mismatched = [k for k, (a, b) in enumerate(zip(rtl, model)) if a != b]
    assert not mismatched, f"fine differs at {len(mismatched)} cycles, first {mismatched[0]}"
    assert len(set(rtl)) > 10


def test_filter_holds_its_rails():
    filt = timeloop.Filter(2831, 14222, 356, preset=2040)
    for _ in range(50):
        fine = filt.update(32)
    assert fine == 2047 and filt.integral == timeloop.RAIL
    for _ in range(600):
        fine = filt.update(0)
    assert fine == 0 and filt.integral == 0
    with pytest.raises(ValueError):
        timeloop.Filter(1 << 16, 14222, 356)


# ------------------------------------------------------------------------------
# (b) Bandwidth and peaking from the registers and the table
# ------------------------------------------------------------------------------
def test_reset_gains_are_the_narrow_gear():
    gains = loop.reset_gains("narrow")
    assert gains == dict(gain_p=12333, gain_i=308)
    g, k = loop.loop_gains(gains, loop.DESIGN_GAIN, loop.norm_register(54e-12), 54e-12)
    assert g == pytest.approx(loop.NARROW["g"], rel=2e-3)
    assert k == pytest.approx(loop.NARROW["k"], rel=2e-3)


def test_bandwidth_over_matches_the_nominal_narrow_gear():
    result = loop.bandwidth_over(flat_table(loop.DESIGN_GAIN), delta=0.0, fine_positions=dict(mid=1024))
    assert result["bw_min_hz"] == pytest.approx(loop.bandwidth_hz(**loop.NARROW), rel=0.01)
    assert result["peaking_db"] == pytest.approx(loop.peaking_db(**loop.NARROW), abs=0.05)
    assert result["bw_min_hz"] == pytest.approx(1.85e6, rel=0.03)


def test_fb_delay_inside_the_period_is_a_small_change():
    plain = loop.bandwidth_hz(**loop.NARROW)
    late = loop.bandwidth_hz(**loop.NARROW, delta=loop.fb_delay(54e-12))
    assert late != plain and late == pytest.approx(plain, rel=0.03)
    z = loop.poles(**loop.NARROW, delta=0.05)
    assert np.abs(1 + loop.open_loop(z, **loop.NARROW, delta=0.05)).max() < 1e-9


def test_twice_the_dco_gain_widens_the_loop():
    one = loop.bandwidth_over(flat_table(45e-6))
    two = loop.bandwidth_over(flat_table(90e-6))
    assert two["bw_min_hz"] > 1.5 * one["bw_min_hz"]
    assert one["stable"] and two["stable"]


def test_gain_is_not_flat_over_fine():
    result = loop.bandwidth_over("typ")
    assert len(result["cases"]) == 18
    # each M's bandwidth moves over its fine range (the DCO's gain at each fine
    # code, not one gain a band); where the extremes fall follows the table's
    # data (with the tables of commit e847dee, both at the low fine end)
    for m in {case["m"] for case in result["cases"]}:
        bws = [case["bw_hz"] for case in result["cases"] if case["m"] == m]
        assert max(bws) > 1.005 * min(bws)
    assert result["bw_max_hz"] > 1.2 * result["bw_min_hz"]
    for case in result["cases"]:
        f = 2 * case["m"] * plant.F_REF
        assert abs(plant.load_table("typ").f_mid[case["band"]] - f) < 0.03 * f


# ------------------------------------------------------------------------------
# (c) Jitter of the -95 dBc/Hz DCO at two TDC steps
# ------------------------------------------------------------------------------
def test_white_fm_period_jitter():
    # -95 dBc/Hz at 1 MHz at 1 GHz is 2.5 ps a REF period
    assert timeloop.white_sigma(L_95, 1e9) == pytest.approx(2.51e-12, rel=0.01)


def test_sampled_spectrum_with_the_bridge_is_the_continuous_one():
    rng = np.random.default_rng(timeloop.SEED)
    x = np.cumsum(rng.normal(0.0, timeloop.white_sigma(L_95, 1e9), 2**16))
    f, s = signal.welch(x, fs=plant.F_REF, window="hann", nperseg=2**12)
    pick = (f > 1e6) & (f < 24e6)
    cont = s[pick] * np.sinc(f[pick] / plant.F_REF) ** 4 + timeloop.bridge_psd(f[pick], L_95, 1e9)
    true = 2 * L_95 / f[pick] ** 2 / (2 * np.pi * 1e9) ** 2
    assert np.median(cont / true) == pytest.approx(1.0, abs=0.05)


def test_flicker_generator_falls_as_one_over_f():
    rng = np.random.default_rng(timeloop.SEED)
    a = timeloop.flicker_advance(rng, 2**16, 1e3, 1e9)
    f, s = signal.welch(a / plant.T_REF, fs=plant.F_REF, nperseg=2**12)
    want = 2 * 1e3 / (f[1:] * 1e18)
    ratio = s[1:] / want
    low = np.median(ratio[(f[1:] > 1e5) & (f[1:] < 1e6)])
    high = np.median(ratio[(f[1:] > 5e6) & (f[1:] < 2e7)])
    assert low == pytest.approx(1.0, abs=0.2) and high == pytest.approx(1.0, abs=0.2)


@pytest.mark.parametrize("tau, near", [(56e-12, 14.0), (40e-12, 10.5)])
def test_mid_tread_read_near_the_earlier_loop(tau, near):
    # the earlier quick estimate had the mid-tread read with its zero zone a tap wide
    result = timeloop.jitter(tau, read="mid_tread", **JITTER)
    assert result["jitter_ps"] == pytest.approx(near, rel=0.15)
    assert result["linear_jitter_ps"] < result["jitter_ps"]
    assert math.isfinite(result["linear_jitter_ps"])
    assert len(result["f_hz"]) == len(result["l_dbc"])


@pytest.mark.parametrize("tau", [56e-12, 40e-12])
def test_boundary_read_is_below_the_linear_estimate(tau):
    # in lock the read toggles about the boundary instead of adding white quantisation
    result = timeloop.jitter(tau, **JITTER)
    assert result["read"] == "boundary"
    assert 0.5 * result["linear_jitter_ps"] < result["jitter_ps"] < result["linear_jitter_ps"]


def test_fine_tdc_agrees_with_the_linear_loop():
    # with a step well under the noise the quantiser is dithered and the loop is linear
    result = timeloop.jitter(6e-12, kdco_rel=45e-6, white_fm=10 ** (-85 / 10) * 1e12, f_dco_hz=1e9,
                             flicker_fm=10 ** (-90 / 10) * 1e18, sigma_ref_s=5e-12, cycles=2**15)
    assert result["jitter_ps"] == pytest.approx(result["linear_jitter_ps"], rel=0.05)


def test_jitter_is_seeded():
    one = timeloop.jitter(56e-12, cycles=2**14, **JITTER)
    again = timeloop.jitter(56e-12, cycles=2**14, **JITTER)
    other = timeloop.jitter(56e-12, cycles=2**14, seed=timeloop.SEED + 1, **JITTER)
    assert one["jitter_ps"] == again["jitter_ps"] != other["jitter_ps"]


def test_jitter_from_the_typ_table():
    result = timeloop.jitter(54e-12, table="typ", white_fm=L_95, f_dco_hz=1e9, cycles=2**14)
    assert result["band"] == loop.band_for(plant.load_table("typ"), 1e9)
    assert 0 < result["lock_fine"] < plant.FINE_MAX
    assert 5 < result["jitter_ps"] < 30


def test_jitter_on_a_measured_curve_takes_its_local_gain():
    # a straight curve through nine codes runs as the linear DCO of the same gain;
    # the same codes compressed at the top give the lower gain where the loop locks
    codes = np.array(list(range(0, 2048, 256)) + [2047], dtype=float)
    straight = 1e9 * (1.0 + 45e-6 * (codes - 1280))
    result = timeloop.jitter(56e-12, band=40, points=(codes, straight), cycles=2**14, **PLAIN)
    linear = timeloop.jitter(56e-12, kdco_rel=45e-6 / (1 + 45e-6 * (1280 - 1024)), cycles=2**14, **PLAIN)
    assert result["band"] == 40
    assert result["lock_fine"] == pytest.approx(1280, abs=0.5)
    assert result["kdco_rel"] == pytest.approx(45e-6, rel=1e-3)
    assert result["jitter_ps"] == pytest.approx(linear["jitter_ps"], rel=0.1)
    bent = straight - 1e9 * 20e-6 * np.maximum(codes - 1024, 0) ** 2 / 1024
    squeezed = timeloop.jitter(56e-12, band=40, points=(codes, bent), cycles=2**14, **PLAIN)
    assert squeezed["kdco_rel"] < 0.8 * result["kdco_rel"]


def test_jitter_refuses_a_target_off_the_measured_curve():
    codes = np.array(list(range(0, 2048, 256)) + [2047], dtype=float)
    with pytest.raises(ValueError):
        timeloop.jitter(56e-12, band=40, points=(codes, 0.9e9 + codes), cycles=2**14, **PLAIN)
    with pytest.raises(ValueError):
        timeloop.jitter(56e-12, band=40, points=(codes[::-1], 1e9 + codes), cycles=2**14, **PLAIN)


def test_jitter_of_an_open_loop_is_refused():
    with pytest.raises(timeloop.LockLost):
        timeloop.jitter(56e-12, gains=dict(gain_p=0, gain_i=0), cycles=2**14, **JITTER)


def test_jitter_refuses_a_dco_off_the_grid():
    with pytest.raises(ValueError):
        timeloop.jitter(56e-12, kdco_rel=45e-6, f_dco_hz=1.01e9)


# ------------------------------------------------------------------------------
# (d) The read: a tap boundary against the earlier mid-tread read
# ------------------------------------------------------------------------------
def test_boundary_read_lowers_the_jitter():
    result = timeloop.read_effect(56e-12, cycles=2**15, **JITTER)
    assert result["mid_tread_ps"] > 2.0 * result["boundary_ps"]
    # the wander inside the mid-tread zone is what the linear estimate misses
    assert result["mid_tread_ps"] > 1.5 * result["linear_ps"]


def test_boundary_read_never_reads_zero():
    tau = 56e-12
    d = (14.0013 + np.arange(500) / 100) * tau           # off the tap edges
    codes = [timeloop.tdc_code(v, tau) for v in d]
    assert [timeloop.reading(v, tau) for v in d] == [c - plant.MID + 0.5 for c in codes]
    assert [timeloop.reading(v, tau, "mid_tread") for v in d] == [c - plant.MID for c in codes]
    assert all(timeloop.reading(v, tau) != 0 for v in d)
    # the sign turns at the 15/16 boundary, 16 tau after REF
    assert timeloop.reading(16 * tau - 1e-15, tau) == -0.5
    assert timeloop.reading(16 * tau + 1e-15, tau) == 0.5
    assert timeloop.lock_delay(tau) == pytest.approx(16 * tau)
    assert timeloop.reading(-1e-12, tau) == -plant.MID + 0.5


def test_filter_error_in_half_taps():
    filt = timeloop.Filter(2359, 14222, 356)
    assert filt.error(16) == 2359 and filt.error(15) == -2359
    assert filt.error(0) == -31 * 2359 and filt.error(32) == 33 * 2359
    assert filt.error(16, "mid_tread") == 0 and filt.error(17, "mid_tread") == 2 * 2359
    # the largest error word fits the RTL's 24 signed bits
    assert 33 * timeloop.REG_MAX < 2**23


def test_locked_read_toggles_about_the_boundary():
    # noiseless, the boundary read's limit cycle: codes 15 and 16, mean error zero
    # (four reads of each at these gains); the mid-tread read sits in code 16
    tau = 54e-12
    curve, _, lock_fine = timeloop.dco_curve(1e9, kdco_rel=45e-6)
    n = 400
    out = timeloop.run(tau, curve, 20, loop.norm_register(tau), loop.reset_gains("narrow"),
                       np.zeros(n), np.zeros(n + 1), preset=round(lock_fine))
    codes = out["code"][100:]
    assert set(codes) == {15, 16}
    assert abs(np.mean(out["reading"][100:])) < 0.1
    mid = timeloop.run(tau, curve, 20, loop.norm_register(tau), loop.reset_gains("narrow"),
                       np.zeros(n), np.zeros(n + 1), "mid_tread", preset=round(lock_fine))
    assert np.mean(mid["code"][100:] == 16) > 0.9


def test_lock_window_is_the_rtls():
    text = (ROOT / "rtl" / "dumaq_lock.sv").read_text()
    window = int(re.search(r"parameter int WINDOW\s*=\s*(\d+)", text).group(1))
    assert "NTAP / 2 - WINDOW)" in text and "NTAP / 2 + WINDOW - 1)" in text
    assert (timeloop.LOCK_LOW, timeloop.LOCK_HIGH) == (plant.MID - window, plant.MID + window - 1)
    assert [c for c in range(plant.NTAP + 1) if timeloop.in_window(c)] == [14, 15, 16, 17]


def test_held_filter_gives_the_fine_code_back():
    # the integral that hold() leaves, with that read's proportional part, rounds to fine
    filt = timeloop.Filter(2852, 12333, 308)
    for code, fine in ((15, 1326), (16, 1300), (5, 900)):
        integral = filt.hold(fine, code)
        p = (filt.error(code) * filt.gain_p) >> timeloop.SHIFT
        assert (filt.integral + p + (1 << (timeloop.FRAC - 1))) >> timeloop.FRAC == fine
        assert integral == pytest.approx(fine - p / 2**timeloop.FRAC)
    assert filt.hold(1326, 15) > 1326 > filt.hold(1326, 16)


def test_from_lock_holds_lock_without_an_offset():
    # started at the boundary, the read toggles 15/16 and the fine code stays about the integral
    tau = 54.4e-12
    codes = timeloop.from_lock(tau, 1e9, 48e-6, 1326, 15, 20, loop.norm_register(tau),
                               dict(gain_p=12333, gain_i=308), timeloop.lock_delay(tau) + 0.1 * tau, 40)
    assert set(codes) <= {15, 16}


def test_from_lock_follows_an_offset_back():
    # REF six taps later: the first read is six taps down and the loop pulls it back
    tau = 54.4e-12
    codes = timeloop.from_lock(tau, 1e9, 48e-6, 1326, 15, 20, loop.norm_register(tau),
                               dict(gain_p=12333, gain_i=308), timeloop.lock_delay(tau) - 5.7 * tau, 30)
    assert codes[0] == 10 and set(codes[-10:]) <= {15, 16}
    slow = timeloop.from_lock(tau, 1e9, 24e-6, 1326, 15, 20, loop.norm_register(tau),
                              dict(gain_p=12333, gain_i=308), timeloop.lock_delay(tau) - 5.7 * tau, 30)
    assert np.sum(slow[:8]) < np.sum(codes[:8]) - 4


# ------------------------------------------------------------------------------
# The dividers' latency between the DCO's edge and FB
# ------------------------------------------------------------------------------
def locked_run(latency_s, periods=400, tau=54e-12):
    curve = 1e9 * (1.0 + 45e-6 * (np.arange(timeloop.FINE_MAX + 1) - 1024))
    norm = loop.norm_register(tau)
    gains = loop.gear_gains(loop.reset_gains("narrow"))
    return timeloop.run(tau, curve, 20, norm, gains, np.zeros(periods), np.zeros(periods + 1),
                        preset=1030, latency_s=latency_s)


@pytest.mark.parametrize("latency", [0.0, 0.3e-9, 0.9e-9])
def test_latency_keeps_fb_at_the_lock_point(latency):
    # FB still settles at the 15/16 boundary whatever the latency, also when the DCO's edge
    # that makes it comes before REF (0.9 ns against a lock point of 0.86 ns)
    out = locked_run(latency)
    assert set(out["code"][-100:]) <= {15, 16}
    fb = out["delay"][-100:]
    assert np.nanmean(fb) == pytest.approx(timeloop.lock_delay(54e-12), abs=54e-12)


def test_latency_outside_a_period_fails():
    with pytest.raises(ValueError):
        locked_run(-1e-12)
    with pytest.raises(ValueError):
        locked_run(timeloop.T_REF)


def test_jitter_takes_the_measured_delay_in_its_linear_estimate():
    here = timeloop.jitter(54e-12, cycles=2**13, nperseg=2**11, loop_delay_s=30e-12, **JITTER)
    assert here["delta"] == pytest.approx(30e-12 / timeloop.T_REF)
    plain = timeloop.jitter(54e-12, cycles=2**13, nperseg=2**11, **JITTER)
    assert plain["delta"] == pytest.approx(loop.fb_delay(54e-12))


def test_latency_moves_the_settling():
    # the fine code in force when the DCO's edge passes counts, so FB's times from an off
    # preset differ with the latency (by under a picosecond here), though both lock
    plain, late = locked_run(0.0), locked_run(0.9e-9)
    moved = np.abs(plain["delay"][:60] - late["delay"][:60])
    assert np.nanmax(moved) > 1e-15
    assert np.nanmax(moved) < 54e-12
