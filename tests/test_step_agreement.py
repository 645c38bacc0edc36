# ==============================================================================
# test_step_agreement.py  --  the model-agreement figure of the loop bench
# ==============================================================================
"""step_err_pct must tell a model with twice or half the DCO gain from the loop.

The "loop" here is the model itself at a known gain, started in lock as the
split's transistor run is at its REF offset, so a model at the same gain and
start agrees exactly and only the gain differs in the others.
"""
import numpy as np
import pytest

from benches import loop
from model import timeloop

TAU = 54.4e-12
KF = 48.2e-6
FINE = 1326
HELD = 15


def loop_codes(kf=KF, phase_taps=-0.3, held=HELD, offset=loop.OFFSET_TAPS):
    """Reads after a REF offset of a loop at DCO gain kf, the bench's start beside them."""
    start = {"code": held, "fine": FINE, "phase_s": (phase_taps + offset) * TAU}
    norm = round(TAU / loop.T_REF * 2**20)
    codes = timeloop.from_lock(TAU, loop.F_DCO, kf, FINE, held, 2 * loop.M, norm,
                               loop.narrow_registers(KF), timeloop.lock_delay(TAU) + start["phase_s"],
                               loop.STEP_READS + 1)
    return start, codes


def test_same_loop_agrees():
    start, codes = loop_codes()
    pct, model = loop.offset_agreement(start, codes, TAU, KF)
    assert pct == 0.0 and list(model) == list(codes)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_twice_and_half_the_dco_gain_fail_the_row(scale):
    for phase in (-0.9, -0.5, -0.1, 0.1, 0.5, 0.9):
        start, codes = loop_codes(phase_taps=phase, held=16 if phase > 0 else 15)
        pct, _ = loop.offset_agreement(start, codes, TAU, KF, gain_scale=scale)
        assert pct > 20.0, (phase, pct)


def test_a_loop_with_twice_the_gain_is_told_apart():
    start, codes = loop_codes(kf=2 * KF)
    pct, _ = loop.offset_agreement(start, codes, TAU, KF)
    assert pct > 20.0


def test_seven_tenths_of_the_gain_is_seen_below_the_row():
    # a DCO gain 0.7 times the measured one moves the figure well clear of
    # the same loop's, but not past 20 %: the row cannot catch it
    start, codes = loop_codes(kf=0.7 * KF)
    pct, _ = loop.offset_agreement(start, codes, TAU, KF)
    assert 8.0 < pct < 20.0


def test_offset_reads_rise_and_recover():
    # REF ten taps earlier: FB reads ten taps late, then the loop pulls it back
    _, codes = loop_codes()
    assert codes[0] == 15 + loop.OFFSET_TAPS
    assert codes[-1] <= 17 and np.all(np.diff(codes[:4]) <= 0)


@pytest.mark.parametrize("code", [15, 16])
def test_no_step_is_refused(code):
    # 15 and 16 are the lock point's own toggle, half a tap either side of it
    start, _ = loop_codes()
    with pytest.raises(loop.LoopError):
        loop.offset_agreement(start, np.full(loop.STEP_READS + 1, code), TAU, KF)


def test_step_is_read_from_the_tap_boundary():
    assert loop.read_taps(21) == 5.5 and loop.read_taps(15) == -0.5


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
    # ten taps of REF offset put FB before REF's own edge when the lock point
    # is under ten taps after it: that FB, not the next one, is the start
    center = 0.4e-9
    trace, waves = fake_run(fb_after=-0.15e-9)
    start, _, _ = loop.offset_start(trace, waves, 0.5, center, 300e-9)
    assert start["phase_s"] == pytest.approx(-0.15e-9 - center, abs=2e-12)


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
