# ==============================================================================
# test_dco_segment.py  --  known-answer tests of the segment gain measurement
# ==============================================================================
import numpy as np
import pytest

from benches import dco_segment, measure

CODES = dco_segment.SLOT_CODES
FIVE = (0, 8, 16, 24, 31, 0)


def edges_for(freqs, slots):
    """Rising edges of a clock that runs at freqs[k] through slot k."""
    edges, t = [], 0.0
    for f, (start, _, end) in zip(freqs, slots):
        t = max(t, start)
        while t < end:
            edges.append(t)
            t += 1.0 / f
    return np.array(edges)


def linear(gain, f0=1e9, codes=CODES):
    """Frequencies F(c) = F(15.5) (1 + gain (c - 15.5)) at the slots' codes."""
    return [f0 * (1.0 + gain * (c - dco_segment.MIDDLE)) for c in codes]


def test_plan_settles_once_and_after_each_move():
    slots = dco_segment.plan([1e-9, 2e-9])
    assert len(slots) == 2 * len(CODES)
    settles = [count - start for start, count, _ in slots]
    assert settles[0] == pytest.approx(dco_segment.FIRST_SETTLE_S)
    assert settles[len(CODES)] == pytest.approx(dco_segment.MOVE_SETTLE_S)
    assert settles[1] == pytest.approx(dco_segment.SETTLE_S)
    # each count runs COUNT_PERIODS of its own segment's period
    assert slots[0][2] - slots[0][1] == pytest.approx(dco_segment.COUNT_PERIODS * 1e-9)
    assert slots[-1][2] - slots[-1][1] == pytest.approx(dco_segment.COUNT_PERIODS * 2e-9)


def test_slot_frequencies_of_a_known_clock():
    slots = dco_segment.plan([1e-9, 1e-9])
    freqs = [1.00e9, 1.01e9, 0.99e9, 1.02e9, 1.005e9, 1.00e9]
    found, mids = dco_segment.slot_frequencies(edges_for(freqs, slots), slots)
    assert found == pytest.approx(freqs, rel=1e-4)
    assert np.all(np.diff(mids) > 0)


def test_gain_of_a_straight_segment():
    slots = dco_segment.plan([1e-9])
    found, mids = dco_segment.slot_frequencies(edges_for(linear(48e-6), slots), slots)
    r = dco_segment.segment_gain(CODES, found, mids)
    assert r["gain"] == pytest.approx(48e-6, rel=0.01)
    assert r["f_hz"] == pytest.approx(1e9, rel=1e-5)


def test_half_the_gain_reads_half():
    mids = np.arange(len(CODES)) * 60e-9
    full = dco_segment.segment_gain(CODES, linear(40e-6), mids)["gain"]
    half = dco_segment.segment_gain(CODES, linear(20e-6), mids)["gain"]
    assert full == pytest.approx(40e-6, rel=1e-6)
    assert half == pytest.approx(20e-6, rel=1e-6)


def test_falling_segment_reads_negative():
    mids = np.arange(len(CODES)) * 60e-9
    assert dco_segment.segment_gain(CODES, linear(-30e-6), mids)["gain"] == pytest.approx(-30e-6, rel=1e-6)


def test_linear_drift_is_taken_out_either_way():
    # 100 ppm a microsecond, as large as the segment's own span over the run
    mids = np.array([340e-9, 400e-9, 460e-9])
    for sign in (1.0, -1.0):
        freqs = np.array(linear(40e-6)) * (1.0 + sign * 100.0 * mids)
        r = dco_segment.segment_gain(CODES, freqs, mids)
        assert r["gain"] == pytest.approx(40e-6, rel=1e-3)
        assert r["drift_ppm"] == pytest.approx(sign * 12.0, rel=0.02)


def test_more_slots_give_each_step():
    # the last step (codes 24 to 31) at 1.5 times the others, the first at 0.5 times
    mids = np.arange(len(FIVE)) * 60e-9
    g = 40e-6
    f = [1e9, 1e9 * (1 + 0.5 * g * 8)]
    f += [f[-1] + 1e9 * g * 8, f[-1] + 2e9 * g * 8]
    f += [f[-1] + 1.5e9 * g * 7, f[0]]
    steps = np.array(dco_segment.segment_gain(FIVE, f, mids)["steps"]) / g
    assert steps[0] < 0.55 and steps[-1] > 1.4
    assert steps[0] < steps[1] < steps[-1]


def test_too_few_edges_in_a_slot_fail():
    slots = dco_segment.plan([1e-9])
    edges = edges_for([1e9] * len(slots), slots)
    edges = edges[(edges < slots[1][1] + 5e-9) | (edges > slots[1][2])]
    with pytest.raises(measure.MeasureError):
        dco_segment.slot_frequencies(edges, slots)


def test_garbled_slots_fail():
    mids = np.arange(3) * 60e-9
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain((0, 31, 8), linear(40e-6), mids)                    # no return to the first code
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain((0, 16, 8, 24, 31, 0), linear(40e-6, codes=FIVE), np.arange(6) * 60e-9)
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain(CODES, [1e9, np.nan, 1e9], mids)
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain(CODES, linear(40e-6)[:2], mids[:2])
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain(CODES, linear(40e-6), mids[::-1])                  # times that fall


def test_a_run_that_cannot_be_planned_fails(tmp_path):
    with pytest.raises(ValueError):
        dco_segment.run(tmp_path, 50, [40], [1e9], 1.2)                               # not a segment's start
    with pytest.raises(ValueError):
        dco_segment.run(tmp_path, 50, [2048], [1e9], 1.2)
    with pytest.raises(ValueError):
        dco_segment.run(tmp_path, 50, [0, 32, 64, 96], [1e9] * 4, 1.2)                # four segments
    with pytest.raises(ValueError):
        dco_segment.run(tmp_path, 50, [0, 32], [1e9], 1.2)                            # a frequency missing
