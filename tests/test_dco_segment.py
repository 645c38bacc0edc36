# ==============================================================================
# test_dco_segment.py  --  known-answer tests of the segment gain measurement
# ==============================================================================
import numpy as np
import pytest

from benches import dco_segment, measure


def edges_for(freqs, slots, drift=0.0):
    """Rising edges of a clock that runs at freqs[k] through slot k, times (1 + drift t)."""
    edges, t = [], 0.0
    for f, (start, _, end) in zip(freqs, slots):
        t = max(t, start)
        while t < end:
            edges.append(t)
            t += 1.0 / (f * (1.0 + drift * t))
    return np.array(edges)


def linear(gain, f0=1e9, codes=dco_segment.SLOT_CODES):
    """Frequencies F(c) = F(15.5) (1 + gain (c - 15.5)) at the slots' codes."""
    return [f0 * (1.0 + gain * (c - dco_segment.MIDDLE)) for c in codes]


def test_slot_frequencies_of_a_known_clock():
    slots = dco_segment.plan(1e-9)
    freqs = [1.00e9, 1.01e9, 0.99e9, 1.02e9, 1.005e9, 1.00e9]
    found, mids = dco_segment.slot_frequencies(edges_for(freqs, slots), slots)
    assert found == pytest.approx(freqs, rel=2e-3)
    assert np.all(np.diff(mids) > 0)


def test_gain_of_a_straight_segment():
    slots = dco_segment.plan(1e-9)
    found, mids = dco_segment.slot_frequencies(edges_for(linear(48e-6), slots), slots)
    r = dco_segment.segment_gain(dco_segment.SLOT_CODES, found, mids)
    assert r["gain"] == pytest.approx(48e-6, rel=0.03)
    assert r["f_hz"] == pytest.approx(1e9, rel=1e-4)
    assert r["steps"] == pytest.approx([48e-6] * 4, rel=0.1)


def test_half_the_gain_reads_half():
    codes = dco_segment.SLOT_CODES
    mids = np.arange(len(codes)) * 60e-9
    full = dco_segment.segment_gain(codes, linear(40e-6), mids)["gain"]
    half = dco_segment.segment_gain(codes, linear(20e-6), mids)["gain"]
    assert full == pytest.approx(40e-6, rel=1e-6)
    assert half == pytest.approx(20e-6, rel=1e-6)


def test_falling_segment_reads_negative():
    codes = dco_segment.SLOT_CODES
    mids = np.arange(len(codes)) * 60e-9
    assert dco_segment.segment_gain(codes, linear(-30e-6), mids)["gain"] == pytest.approx(-30e-6, rel=1e-6)


def test_linear_drift_is_taken_out():
    # a drift of 100 ppm a microsecond, over 2 % of the segment's span in a run
    codes = dco_segment.SLOT_CODES
    mids = np.array([140e-9, 200e-9, 260e-9, 320e-9, 380e-9, 440e-9])
    freqs = np.array(linear(40e-6)) * (1.0 + 100.0 * mids)
    r = dco_segment.segment_gain(codes, freqs, mids)
    assert r["gain"] == pytest.approx(40e-6, rel=1e-3)
    assert r["drift_ppm"] == pytest.approx(30.0, rel=0.02)
    # the same drift the other way, and none
    freqs = np.array(linear(40e-6)) * (1.0 - 100.0 * mids)
    assert dco_segment.segment_gain(codes, freqs, mids)["gain"] == pytest.approx(40e-6, rel=1e-3)


def test_light_lower_steps_show_in_the_steps():
    # the last step (codes 24 to 31) at 1.5 times the others, the first at 0.5 times
    codes = dco_segment.SLOT_CODES
    mids = np.arange(len(codes)) * 60e-9
    g = 40e-6
    f = [1e9, 1e9 * (1 + 0.5 * g * 8)]
    f += [f[-1] + 1e9 * g * 8, f[-1] + 2e9 * g * 8]
    f += [f[-1] + 1.5e9 * g * 7, f[0]]
    steps = np.array(dco_segment.segment_gain(codes, f, mids)["steps"]) / g
    assert steps[0] < 0.55 and steps[-1] > 1.4
    assert steps[0] < steps[1] < steps[-1]


def test_too_few_edges_in_a_slot_fail():
    slots = dco_segment.plan(1e-9)
    edges = edges_for([1e9] * len(slots), slots)
    edges = edges[(edges < slots[2][1]) | (edges > slots[2][1] + 5e-9)]
    edges = edges[(edges < slots[2][1] + 5e-9) | (edges > slots[2][2])]
    with pytest.raises(measure.MeasureError):
        dco_segment.slot_frequencies(edges, slots)


def test_garbled_slots_fail():
    mids = np.arange(6) * 60e-9
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain((0, 8, 16, 24, 31, 8), linear(40e-6), mids)       # no return to the first code
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain((0, 16, 8, 24, 31, 0), linear(40e-6), mids)       # codes out of order
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain(dco_segment.SLOT_CODES, [1e9, np.nan, 1e9, 1e9, 1e9, 1e9], mids)
    with pytest.raises(measure.MeasureError):
        dco_segment.segment_gain(dco_segment.SLOT_CODES, linear(40e-6)[:5], mids[:5])


def test_a_code_that_starts_no_segment_fails(tmp_path):
    with pytest.raises(ValueError):
        dco_segment.run(tmp_path, 50, 40, 1e9, 1.2)
    with pytest.raises(ValueError):
        dco_segment.run(tmp_path, 50, 2048, 1e9, 1.2)
