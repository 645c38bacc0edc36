# ==============================================================================
# test_tdc_measure.py  --  TDC word decoding, spacing and line linearity
# ==============================================================================
import numpy as np
import pytest

from benches.tdc_check import (DecodeError, crossing, decode_word, flux_window,
                               johnson_value, line_linearity, normalise,
                               transition_spacing, word_changing, word_held)

TAPS = 32


def line_word(code, taps=TAPS):
    """Tap word after REF's edge passed `code` taps: odd taps inverted."""
    n = np.array([1 if k < code else 0 for k in range(taps)])
    return n ^ (np.arange(taps) & 1)


def clock_word(half_period, phase, taps=TAPS):
    """Tap word of a clock of the given half period (in taps) in the line."""
    n = np.array([int(np.floor((k + phase) / half_period)) % 2 for k in range(taps)])
    return n ^ (np.arange(taps) & 1)


# thermometer decoding
@pytest.mark.parametrize("code", [0, 1, 5, 16, 17, 31, 32])
def test_known_word_gives_its_code(code):
    assert decode_word(line_word(code)) == (code, 0)


def test_raw_word_alternates():
    assert "".join(map(str, line_word(3)[:8])) == "10110101"


def test_swapped_polarity_raises():
    word = 1 - line_word(12)
    with pytest.raises(DecodeError):
        decode_word(word)


def test_falling_edge_in_line_raises():
    n = np.array([0] * 10 + [1] * 22)
    with pytest.raises(DecodeError):
        decode_word(n ^ (np.arange(TAPS) & 1))


def test_garbled_word_raises():
    rng = np.random.default_rng(7)
    word = line_word(14)
    word[rng.choice(TAPS, 6, replace=False)] ^= 1
    with pytest.raises(DecodeError):
        decode_word(word)


def test_single_bubble_is_flagged():
    word = line_word(14)
    word[12] ^= 1
    code, bubbles = decode_word(word)
    assert bubbles == 1 and code == 13


def test_not_binary_raises():
    with pytest.raises(DecodeError):
        normalise([0, 2, 1])


# normalisation spacing
@pytest.mark.parametrize("half_period", [5.0, 7.3, 11.1])
def test_spacing_of_known_period(half_period):
    words = [clock_word(half_period, phase) for phase in np.linspace(0, 2 * half_period, 64,
                                                                    endpoint=False)]
    spacing, count = transition_spacing(words)
    assert count > 64
    assert spacing == pytest.approx(half_period, rel=0.05)


def test_spacing_counts_both_polarities():
    # counting one polarity alone would give the full period
    spacing, _ = transition_spacing([clock_word(6.0, 0.5)])
    assert spacing == pytest.approx(6.0, abs=0.01)


def test_spacing_needs_normalised_word():
    # reading the raw word as if it were normalised finds one-tap runs
    raw = normalise(clock_word(6.0, 0.5))
    with pytest.raises(DecodeError):
        transition_spacing([raw])


def test_spacing_without_two_transitions_raises():
    with pytest.raises(DecodeError):
        transition_spacing([line_word(10)])


# Johnson counter states
def test_johnson_states_count_up():
    values = []
    a = np.zeros(5, dtype=int)
    for _ in range(10):
        values.append(johnson_value(a ^ (np.arange(5) & 1)))
        a = np.concatenate(([1 - a[-1]], a[:-1]))
    assert values == list(range(10))


def test_invalid_johnson_state_raises():
    with pytest.raises(DecodeError):
        johnson_value(np.array([1, 0, 1, 0, 0]) ^ (np.arange(5) & 1))


# held words
def test_word_at_rails_is_held():
    w = 1.2 * line_word(9)
    assert word_held(w, w + 0.01, 1.2)


def test_flipped_bit_is_not_held():
    early = 1.2 * line_word(9).astype(float)
    late = early.copy()
    late[9] = 1.2 - late[9]
    assert not word_held(early, late, 1.2)


def test_mid_level_tap_is_not_held():
    early = 1.2 * line_word(9).astype(float)
    late = early.copy()
    early[9] = late[9] = 0.65
    assert not word_held(early, late, 1.2)


# line INL and DNL from crossing times
TAU = 50e-12


def test_uniform_line_has_no_error():
    inl, dnl, tau = line_linearity(1e-9 + TAU * np.arange(TAPS))
    assert tau == pytest.approx(TAU, rel=1e-9)
    assert np.max(np.abs(inl)) < 1e-6 and np.max(np.abs(dnl)) < 1e-6


def test_known_step_error():
    # tap 10 and all after it late by half a tap: one step of 1.5 taps
    times = TAU * np.arange(TAPS)
    times[10:] += TAU / 2
    inl, dnl, tau = line_linearity(times)
    k = np.arange(TAPS)
    fit_tau, fit_off = np.polyfit(k, times, 1)
    assert tau == pytest.approx(fit_tau)
    assert dnl[9] == pytest.approx(TAU * 1.5 / fit_tau - 1)
    assert inl == pytest.approx((times - fit_off - fit_tau * k) / fit_tau)
    # in taps, not in seconds or in halves: a step twice as long reads as DNL 1
    times2 = TAU * np.arange(TAPS)
    times2[16:] += TAU
    _, dnl2, _ = line_linearity(times2)
    assert np.max(dnl2) == pytest.approx(1.0, abs=0.1)
    assert np.max(dnl2) > 0.8


def test_inl_scales_with_the_error_not_the_tap_delay():
    times = TAU * np.arange(TAPS)
    times[20] += 0.25 * TAU
    inl1 = np.max(np.abs(line_linearity(times)[0]))
    inl2 = np.max(np.abs(line_linearity(2 * times)[0]))
    assert inl1 == pytest.approx(inl2)
    assert inl1 == pytest.approx(0.25, abs=0.03)


@pytest.mark.parametrize("times", [
    TAU * np.arange(TAPS)[::-1],                        # decreasing
    np.where(np.arange(TAPS) == 7, np.nan, TAU * np.arange(TAPS)),
    TAU * np.array([0.0, 1.0, 1.0, 2.0]),               # a repeated crossing
    [1e-9, 2e-9],                                       # too short
    np.zeros((4, 4)),                                   # not a vector
])
def test_garbled_crossings_raise(times):
    with pytest.raises(DecodeError):
        line_linearity(times)


# the stale check at the logic's read
VDD = 1.2


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.2, 1.2])
    assert crossing(t, v, 0.6, 0.0, 3.0) == pytest.approx(1.5)
    assert crossing(t, v, 0.6, 0.0, 3.0, rising=False) is None


def test_old_and_new_words_are_not_changing():
    old, new = np.array([0.0, 1.2, 0.0]), np.array([1.2, 1.2, 0.0])
    assert not word_changing(old + 0.05, old, new, VDD)
    assert not word_changing(new - 0.05, old, new, VDD)


def test_mixed_or_mid_level_word_is_changing():
    old, new = np.array([0.0, 0.0, 1.2]), np.array([1.2, 1.2, 0.0])
    assert word_changing(np.array([1.2, 0.0, 1.2]), old, new, VDD)
    assert word_changing(np.array([0.6, 0.0, 1.2]), old, new, VDD)


def test_flux_window_spans_the_first_move_to_the_last_settling():
    t = np.arange(0.0, 10.0, 1.0)
    a = np.array([0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2])      # moves between 2 and 3
    b = np.array([0, 0, 0, 0, 0, 0.6, 0.9, 1.2, 1.2, 1.2])          # settles between 6 and 7
    first, last = flux_window(t, np.stack([a, b], axis=1), [0, 0], [1.2, 1.2], 0.0, 9.0, VDD)
    assert first == pytest.approx(2.1)
    assert last == pytest.approx(6.6)
    assert flux_window(t, np.stack([a * 0, b * 0], axis=1), [0, 0], [0, 0], 0.0, 9.0, VDD) is None


# the counter's sampling instant (the plant's t_count)
def counter_waves(read_close, counter_cq, vdd=1.2):
    """REF, rp, clk and q0..q4 as the line deck writes them after the 32 taps and c0..c4, stale."""
    time = np.arange(0.0, 60e-9, 2e-12)
    table = np.zeros((time.size, TAPS + 15))
    ramp = lambda t0: np.clip((time - t0) / 40e-12, 0.0, 1.0) * vdd  # noqa: E731
    refs = [2e-9 + 20e-9 * k for k in range(3)]
    table[:, TAPS + 6] = sum(ramp(r) - ramp(r + 10e-9) for r in refs)          # REF, 10 ns high
    table[:, TAPS + 8] = sum(ramp(r) - ramp(r + read_close) for r in refs)     # rp falls read_close after REF
    clks = [1.5e-9 + 2e-9 * k for k in range(29)]
    table[:, TAPS + 9] = sum(ramp(c) - ramp(c + 1e-9) for c in clks)          # clk at 500 MHz
    for k, c in enumerate(clks):                                              # one stage moves a clk rise
        stage = TAPS + 10 + k % 5
        table[:, stage] = np.abs(table[:, stage] - (ramp(c + counter_cq) - ramp(60e-9)))
    return time, table, [r + 20e-12 for r in refs]


def test_counter_timing_reads_the_read_pulse_and_the_stages():
    from benches.tdc_check import counter_timing
    time, table, refs = counter_waves(0.41e-9, 48e-12)
    close, cq = counter_timing(time, table, 1.2, refs, 2e-9)
    assert close == pytest.approx(0.41e-9, abs=3e-12)
    assert cq == pytest.approx(48e-12, abs=3e-12)


def test_counter_timing_without_a_read_pulse_fails():
    from benches.tdc_check import counter_timing
    time, table, refs = counter_waves(0.41e-9, 48e-12)
    table[:, TAPS + 8] = 0.0
    with pytest.raises(SystemExit):
        counter_timing(time, table, 1.2, refs, 2e-9)
