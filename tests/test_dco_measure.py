# ==============================================================================
# test_dco_measure.py  --  known-answer tests of the DCO bench measurements
# ==============================================================================
import numpy as np
import pytest

from benches import dco, measure


def sine(f, cycles, offset=0.6, amplitude=0.5, points=50, phase=0.3):
    t = np.linspace(0.0, cycles / f, cycles * points + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + phase)


def test_frequency_of_a_sine():
    t, v = sine(1.234e9, 14)
    assert dco.oscillation_hz(t, v, 0.6) == pytest.approx(1.234e9, rel=1e-4)


def test_frequency_is_not_off_by_two():
    # both crossing directions at the level would read twice the frequency
    t, v = sine(700e6, 12)
    f = dco.oscillation_hz(t, v, 0.6, start=2e-9)
    assert 0.99 * 700e6 < f < 1.01 * 700e6


def test_frequency_after_settling_only():
    t1, v1 = sine(400e6, 4)
    t2, v2 = sine(800e6, 16)
    t = np.concatenate((t1, t1[-1] + t2[1:]))
    v = np.concatenate((v1, v2[1:]))
    assert dco.oscillation_hz(t, v, 0.6, start=t1[-1] + 0.1e-9) == pytest.approx(800e6, rel=1e-3)


def test_flat_waveform_raises():
    t = np.linspace(0, 10e-9, 501)
    with pytest.raises(measure.MeasureError):
        dco.oscillation_hz(t, np.full_like(t, 0.3), 0.6)


def test_overlap_with_unequal_bands_in_both_orders():
    # band 0 spans 600..660 MHz, band 1 spans 640..720 MHz: overlap 20 over the narrower 60
    f_low = [600e6, 640e6]
    f_high = [660e6, 720e6]
    overlap, step = dco.band_figures(f_low, f_high)
    assert overlap == pytest.approx(20 / 60 * 100)
    assert step == pytest.approx((640 / 600 - 1) * 100)
    # the wider band first: band 0 spans 600..680, band 1 spans 670..700
    overlap, _ = dco.band_figures([600e6, 670e6], [680e6, 700e6])
    assert overlap == pytest.approx(10 / 30 * 100)


def test_gap_is_negative():
    overlap, _ = dco.band_figures([600e6, 700e6], [650e6, 760e6])
    assert overlap == pytest.approx(-50 / 50 * 100)


def test_bands_outside_the_range_are_ignored():
    # gaps far below 500 MHz and far above 1 GHz do not count
    f_low = [100e6, 300e6, 480e6, 640e6, 700e6, 1500e6]
    f_high = [110e6, 320e6, 660e6, 720e6, 1100e6, 1600e6]
    overlap, _ = dco.band_figures(f_low, f_high)
    assert overlap == pytest.approx(20 / 80 * 100)


def test_gap_across_the_range_edge_counts():
    # band 0 ends at 490 MHz and band 1 starts at 510 MHz: a hole at 500 MHz
    overlap, _ = dco.band_figures([450e6, 510e6, 540e6], [490e6, 560e6, 600e6])
    assert overlap < 0


@pytest.mark.parametrize("f_low, f_high", [
    ([], []),
    ([600e6], [660e6]),
    ([600e6, 640e6], [660e6]),
    ([600e6, float("nan")], [660e6, 720e6]),
    ([600e6, 640e6], [590e6, 720e6]),
])
def test_garbled_band_table_raises(f_low, f_high):
    with pytest.raises(measure.MeasureError):
        dco.band_figures(f_low, f_high)


def test_wave_file_reading(tmp_path):
    t, v = sine(1e9, 10)
    path = tmp_path / "wave.txt"
    path.write_text("".join(f" {a:.8e} {b:.8e} \n" for a, b in zip(t, v)))
    tt, vv = dco.read_wave(path)
    assert dco.oscillation_hz(tt, vv, 0.6) == pytest.approx(1e9, rel=1e-4)


@pytest.mark.parametrize("text", ["", "1e-9 0.1\n", "1e-9 0.1\nnot a number\n2e-9 0.2\n3e-9 0.3\n",
                                  "1e-9\n2e-9\n3e-9\n"])
def test_garbled_wave_file_raises(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        dco.read_wave(path)


def test_missing_wave_file_raises(tmp_path):
    with pytest.raises(measure.MeasureError):
        dco.read_wave(tmp_path / "absent.txt")


def test_cap_model_passes_both_ends():
    model = dco.cap_model(2.0e9, 0.5e9)
    assert model(63) == pytest.approx(2.0e9)
    assert model(0) == pytest.approx(0.5e9)
    assert model(0) < model(31) < model(63)


def test_gray_block_visits_every_band_one_bit_a_step():
    for base in range(0, dco.BANDS, dco.SWEEP_SLOTS):
        bands = dco.gray_block(base)
        assert sorted(bands) == list(range(base, base + dco.SWEEP_SLOTS))
        assert bands[0] == base + dco.SWEEP_SLOTS - 1
        for a, b in zip(bands, bands[1:]):
            assert bin(a ^ b).count("1") == 1


def test_settling_waits_longer_for_a_plate_switched_out():
    assert dco.settle_periods(None, 7) == dco.SETTLE_START
    assert dco.settle_periods(7, 6) == dco.SETTLE_IN          # bit 0 low: capacitor in
    assert dco.settle_periods(0, 2) == dco.SETTLE_OUT[1]      # bit 1 high: capacitor out
    with pytest.raises(dco.DcoError):
        dco.settle_periods(1, 2)                              # two bits at once


def test_sweep_slots_follow_the_periods():
    bands = dco.gray_block(8)
    periods = [1e-9 * (1 + 0.01 * k) for k in range(len(bands))]
    slots = dco.sweep_plan(bands, periods)
    assert slots[0][0] == 0.0
    for (start, count, end), nxt in zip(slots, slots[1:] + [None]):
        assert start < count < end
        if nxt:
            assert nxt[0] == end
    for (start, count, end), p in zip(slots, periods):
        assert (end - count) == pytest.approx(dco.SWEEP_WINDOW * p)


def test_warm_slot_has_no_count_and_the_top_band_comes_back():
    bands = dco.gray_block(16) + [dco.gray_block(16)[0]]
    periods = [1e-9] * len(bands)
    slots = dco.sweep_plan(bands, periods, warm=True)
    assert slots[0][1] == slots[0][2]                        # no count after the operating point
    assert slots[0][2] == pytest.approx(dco.SETTLE_WARM * 1e-9)
    assert dco.settle_periods(bands[-2], bands[-1]) == dco.SETTLE_OUT[2]
    assert len(bands) == dco.DECK_SLOTS
