# ==============================================================================
# test_step_agreement.py  --  the model-agreement figure of the loop bench
# ==============================================================================
"""step_err_pct must tell copies of the model with plant errors from the loop.

The "loop" here is the model itself at a known gain, started in lock in the
wide gear as the split's REF-offset run is, with the bench's step and window,
so a model at the same gain and start agrees exactly and only the copied
error differs in the others. The bench's own model check (model_check, the
same as `python3 benches/loop.py --model-check`) covers seven start places,
four places of the DCO's edge in its period, perturbed starts and three
corners; its table is printed here.
"""
import numpy as np
import pytest

from benches import loop
from model import timeloop

TAU = 54.4e-12
KF = 48.2e-6
CENTER = 397.4e-12
DELAY = 29e-12                   # the DCO's edge behind FB at lock, after REF (model bench, typ)
FINE = 1326
HELD = 15


def loop_codes(kf=KF, phase_taps=-0.3, held=HELD, offset=loop.OFFSET_TAPS):
    """Reads after a REF offset of a loop at DCO gain kf, the bench's start beside them."""
    start = {"code": held, "fine": FINE, "phase_s": (phase_taps + offset) * TAU}
    codes = loop.from_offset(start, loop.STEP_READS + 1, TAU, kf, DELAY, loop.wide_registers(KF))
    return start, codes


def test_same_loop_agrees():
    start, codes = loop_codes()
    pct, model = loop.offset_agreement(start, codes, TAU, KF, DELAY)
    assert pct == 0.0 and list(model) == list(codes)
    assert loop.first_read(codes, model) == (codes[0], codes[0], 0)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_twice_and_half_the_dco_gain_fail_the_row(scale):
    for phase in (-0.9, -0.5, -0.1, 0.1, 0.5, 0.9):
        start, codes = loop_codes(phase_taps=phase, held=16 if phase > 0 else 15)
        pct, _ = loop.offset_agreement(start, codes, TAU, KF, DELAY, gain_scale=scale)
        assert pct > loop.CHECK_ROW, (phase, pct)


def test_a_loop_with_twice_the_gain_is_told_apart():
    start, codes = loop_codes(kf=2 * KF)
    pct, _ = loop.offset_agreement(start, codes, TAU, KF, DELAY)
    assert pct > loop.CHECK_ROW


def test_offset_reads_rise_undershoot_and_recover():
    # REF nine taps earlier: FB reads nine taps late, then the wide gear pulls
    # it back past the lock point, towards REF but not before it, and returns
    _, codes = loop_codes()
    assert codes[0] == 15 + loop.OFFSET_TAPS
    assert np.all(np.diff(codes[:5]) <= 0)
    assert codes.min() < 15 and codes.min() > loop.MID_CODE - CENTER / TAU
    assert codes[-1] > codes.min()


@pytest.mark.parametrize("code", [15, 16])
def test_no_step_is_refused(code):
    # 15 and 16 are the lock point's own toggle, half a tap either side of it
    start, _ = loop_codes()
    with pytest.raises(loop.LoopError):
        loop.offset_agreement(start, np.full(loop.STEP_READS + 1, code), TAU, KF, DELAY)


def test_step_is_read_from_the_tap_boundary():
    assert loop.read_taps(21) == 5.5 and loop.read_taps(15) == -0.5


def test_model_latency_puts_the_dco_edge_where_the_transistors_have_it():
    # the model's lock point is 16 taps after REF, so its FB sits that much
    # later than the chip's; its DCO's edge must fall at the loop delay after
    # REF, to within the DCO periods that the dividers' latencies cannot tell
    period = 1.0 / loop.F_DCO
    for delay in (-0.4e-9, 0.0, DELAY, 0.6e-9):
        latency = loop.model_latency(TAU, delay)
        assert 0.0 <= latency < period
        shift = (timeloop.lock_delay(TAU) - latency - delay) / period
        assert shift == pytest.approx(round(shift), abs=1e-9)


def test_the_loop_delay_moves_the_reads():
    # the same loop with its DCO's edge half a DCO period later reads other codes
    start, codes = loop_codes()
    later = loop.from_offset(start, loop.STEP_READS + 1, TAU, KF, DELAY - 0.5e-9,
                             loop.wide_registers(KF))
    assert list(later) != list(codes)


# ------------------------------------------------------------------------------
# Copies of the model against the model, at the bench's step and window
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def check():
    return loop.model_check()


def test_the_model_check_is_printed(check, capsys):
    with capsys.disabled():
        print(f"\nstep_err_pct of copies of the model against the model, REF {loop.OFFSET_TAPS} taps "
              f"earlier, {loop.STEP_READS} reads (row {loop.CHECK_ROW:.0f} %):")
        for line in loop.check_table(*check):
            print(line)
    assert set(loop.CHECK_MUST_FAIL) < set(loop.CHECK_COPIES)


def test_the_model_itself_passes_the_row(check):
    results, _ = check
    for corner in loop.CHECK_CORNERS:
        assert results[corner, "model"][1] <= loop.CHECK_ROW, corner


@pytest.mark.parametrize("copy", loop.CHECK_MUST_FAIL)
def test_a_plant_error_fails_the_row(check, copy):
    results, _ = check
    for corner in loop.CHECK_CORNERS:
        assert results[corner, copy][0] > loop.CHECK_ROW, (corner, results[corner, copy])


@pytest.mark.xfail(reason="listed miss: a DCO gain 0.7 times the model's reads 16 to 32 % over the "
                          "starts, under the row at some (README, section 3.4)")
def test_seven_tenths_of_the_gain_fails_the_row(check):
    results, _ = check
    for corner in loop.CHECK_CORNERS:
        assert results[corner, "gain x0.7"][0] > loop.CHECK_ROW, corner


@pytest.mark.xfail(reason="listed miss: a TDC step 1.2 times the model's reads 7 to 24 % over the "
                          "starts, under the row at most (README, section 3.4)")
def test_a_fifth_more_tau_fails_the_row(check):
    results, _ = check
    for corner in loop.CHECK_CORNERS:
        assert results[corner, "tau x1.2"][0] > loop.CHECK_ROW, corner


def test_the_undershoot_stays_after_ref(check):
    # the wide gear's undershoot must leave FB after REF's edge, where the
    # chip's TDC reads as the model's does (no stale read)
    _, margins = check
    for corner, margin in margins.items():
        assert margin > 0.5, (corner, margin)


# ------------------------------------------------------------------------------
# The start read off a run
# ------------------------------------------------------------------------------
def square(edges, t_end, high=5e-9):
    """A 0/1 waveform with rises at edges, each high for high seconds."""
    t = [0.0]
    v = [0.0]
    for e in edges:
        t += [e - 1e-12, e + 1e-12, e + high - 1e-12, e + high + 1e-12]
        v += [0.0, 1.0, 1.0, 0.0]
    t.append(t_end)
    v.append(0.0)
    return np.array(t), np.array(v)


def fake_run(reads=loop.STEP_READS + 1, offset_edge=300e-9, fb_after=0.33e-9):
    times = offset_edge + loop.T_REF * np.arange(-3, reads + 1)
    codes = np.array([16, 15, 16, 15] + [5] * reads)
    fines = np.array([1330, 1325, 1331, 1326] + [1240] * reads)
    trace = {"time_ns": times * 1e9, "code": codes, "fine": fines,
             "tracking": np.ones(len(times), dtype=int)}
    ref = square(times, times[-1] + 10e-9)
    fb = square(times + fb_after, times[-1] + 10e-9)
    return trace, {"ref": ref, "fb": fb}


def test_start_is_the_read_at_the_offset_edge():
    center = 0.4e-9
    trace, waves = fake_run()
    start, codes, hit = loop.offset_start(trace, waves, 0.5, center, 300e-9)
    assert (start["code"], start["fine"]) == (15, 1326)
    assert start["phase_s"] == pytest.approx(0.33e-9 - center, abs=2e-12)
    assert len(codes) == loop.STEP_READS + 1 and codes[0] == 5 and hit == 4


def test_fb_before_ref_is_the_one_sampled():
    # a REF offset can put FB before REF's own edge when the lock point is
    # only a few taps after it: that FB, not the next one, is the start
    center = 0.4e-9
    trace, waves = fake_run(fb_after=-0.15e-9)
    start, _, _ = loop.offset_start(trace, waves, 0.5, center, 300e-9)
    assert start["phase_s"] == pytest.approx(-0.15e-9 - center, abs=2e-12)


def test_reads_with_fb_before_ref_are_counted():
    _, waves = fake_run(fb_after=0.33e-9)
    before, least = loop.fb_before_ref(waves, 0.5, 300e-9)
    assert before == 0 and least == pytest.approx(0.33e-9, abs=2e-12)
    _, waves = fake_run(fb_after=-0.15e-9)
    before, least = loop.fb_before_ref(waves, 0.5, 300e-9)
    assert before == loop.STEP_READS + 1 and least == pytest.approx(-0.15e-9, abs=2e-12)


def test_too_few_reads_after_the_offset_fail():
    trace, waves = fake_run(reads=loop.STEP_READS - 1)
    with pytest.raises(loop.LoopError):
        loop.offset_start(trace, waves, 0.5, 0.4e-9, 300e-9)


def test_locked_writes_force_the_narrow_gear_and_leave_fine_to_the_trim():
    writes = loop.locked_writes(50, KF, TAU)
    regs = dict(writes)
    assert regs["CONTROL"] & 0b11 == 0b01 and regs["CONTROL"] & loop.BYPASS
    assert "FINE_PRESET" not in regs and "GAIN_P_WIDE" not in regs
    assert len(writes) <= loop.TRIM_AT < regs["SETTLE"]
    with pytest.raises(loop.LoopError):
        loop.locked_writes(50, KF, TAU, settle=loop.TRIM_AT)


def test_offset_writes_force_the_wide_gear_with_the_start_ups_wide_gains():
    writes = loop.locked_writes(50, KF, TAU, gear="wide")
    regs = dict(writes)
    assert regs["CONTROL"] & 0b11 == 0b11 and regs["CONTROL"] & loop.BYPASS
    assert (regs["GAIN_P_WIDE"], regs["GAIN_I_WIDE"]) == tuple(loop.wide_registers(KF).values())
    assert "GAIN_P_NARROW" not in regs and "FINE_PRESET" not in regs
    assert len(writes) <= loop.TRIM_AT < regs["SETTLE"]
    with pytest.raises(loop.LoopError):
        loop.locked_writes(50, KF, TAU, gear="medium")
