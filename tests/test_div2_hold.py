# ==============================================================================
# test_div2_hold.py  --  div2 hold checks on a synthetic divider
# ==============================================================================
import numpy as np
import pytest

from benches import div2_hold

VDD = 1.2
STEP = 2e-12
EDGE = 30e-12
DELAY = 150e-12
LONG_DELAY = 650e-12      # over half the 1 ns input period, as the extracted block at slow
BUFFER = 40e-12           # the output buffers' delay
CK_DELAY = 100e-12        # from the input to the CK copy port
HOLD = 20e-9
RUN = 24                  # input cycles a running stretch: the restart window and 4 more (the bench runs longer)


# ------------------------------------------------------------------------------
# A synthetic divider
# ------------------------------------------------------------------------------
def ramp(time, events, start_level):
    """A wave from start_level (0 or 1) that moves to each (time, level) of events over EDGE."""
    wave = np.full(time.size, float(start_level))
    level = float(start_level)
    for when, new in events:
        share = np.clip((time - when) / EDGE + 0.5, 0.0, 1.0)
        wave = np.where(time >= when - EDGE / 2, level + (new - level) * share, wave)
        level = float(new)
    return VDD * wave


def input_edges(times):
    """The input's mid-level crossings, (time, rising), with the plan's two stops."""
    period = 1 / div2_hold.F_IN
    edges = []
    for k in range(RUN + 1):
        edges += [(k * period, True), ((k + 0.5) * period, False)]
    edges = [e for e in edges if e[0] < times["thi"]]
    for k in range(RUN + 1):
        edges += [(times["tgo1"] + k * period, False), (times["tgo1"] + (k + 0.5) * period, True)]
    edges = [e for e in edges if e[0] < times["tlo"]]
    for k in range(RUN + 1):
        edges += [(times["tgo2"] + k * period, True), (times["tgo2"] + (k + 0.5) * period, False)]
    return [e for e in edges if e[0] < times["tstop"]]


def table(skip_after=None, extra_after=None, delay=DELAY, q_skew=0.0, skew=(0.0, np.inf)):
    """div2_hold.dat of a static divider: a rise sets I to not Q, a fall sets Q to I.

    skip_after drops the first input edge after that time (a missed edge);
    extra_after adds a toggle of Q right after that time (a lost state).
    Each phase reaches its output buffer's output BUFFER later; q_skew delays
    the buffered Q and QB edges inside the span skew by that much (a spacing
    error). The CK copy port follows the input by CK_DELAY.
    """
    times = div2_hold.plan(run=RUN, hold=HOLD)
    time = np.arange(0, times["tstop"] + 1e-9, STEP)
    edges = input_edges(times)
    vin = ramp(time, [(t, int(r)) for t, r in edges], 0)
    i, q, i_events, q_events = 0, 0, [], []
    skipped = False
    for t, rising in edges:
        if skip_after is not None and t > skip_after and not skipped:
            skipped = True
            continue
        if rising:
            i = 1 - q
            i_events.append((t + delay, i))
        else:
            q = i
            q_events.append((t + delay, q))
    if extra_after is not None:
        q_events.append((extra_after + 1e-9, 1 - [lv for tt, lv in q_events if tt < extra_after][-1]))
        q_events.sort()
    out = {"time": time, "v(in)": vin,
           "v(i)": ramp(time, i_events, 0), "v(q)": ramp(time, q_events, 0)}
    out["v(ib)"] = VDD - out["v(i)"]
    out["v(qb)"] = VDD - out["v(q)"]
    skewed = [(t + BUFFER + (q_skew if skew[0] <= t < skew[1] else 0.0), lv) for t, lv in q_events]
    out["v(oi)"] = ramp(time, [(t + BUFFER, lv) for t, lv in i_events], 0)
    out["v(oq)"] = ramp(time, skewed, 0)
    out["v(oib)"] = VDD - out["v(oi)"]
    out["v(oqb)"] = VDD - out["v(oq)"]
    out["v(ck)"] = ramp(time, [(t + CK_DELAY, int(r)) for t, r in edges], 0)
    return out, times


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def test_plan_holds_each_stop_for_the_hold():
    times = div2_hold.plan()
    period = 1 / div2_hold.F_IN
    assert times["tgo1"] - times["thi"] == pytest.approx(div2_hold.HOLD)
    # the clock is stopped in a high half, then in a low half of the restarted clock
    assert (times["thi"] / period) % 1 == pytest.approx(0.25)
    assert ((times["tlo"] - times["tgo1"]) / period) % 1 == pytest.approx(0.25)
    assert times["tgo2"] - times["tlo"] >= 1e-6


@pytest.mark.parametrize("delay", [DELAY, LONG_DELAY])
def test_static_divider_passes(delay):
    columns, times = table(delay=delay)
    errors, droop, measured, lines = div2_hold.judge(columns, VDD, times)
    assert errors == 0, lines
    assert droop < 1e-6
    assert measured == pytest.approx(delay, abs=2e-12)


@pytest.mark.parametrize("stop", ["high", "low"])
def test_long_delay_restarts_at_the_first_edge_of_its_sign(stop):
    # stopped high, the restart's fall moves Q; stopped low, its rise moves I; each LONG_DELAY later
    columns, times = table(delay=LONG_DELAY)
    waves = [columns[f"v({p})"] for p in div2_hold.PHASES]
    begin, end = (times["thi"], times["tgo1"]) if stop == "high" else (times["tlo"], times["tgo2"])
    errors, _, notes = div2_hold.hold_check(columns["time"], columns["v(in)"], waves, VDD,
                                            begin + div2_hold.HOLD_SETTLE, end, LONG_DELAY)
    assert errors == 0, notes


def test_delay_pairs_i_with_rises_and_q_with_falls():
    # with the long delay, the last input edge of either sign before a change is the wrong one
    columns, times = table(delay=LONG_DELAY)
    waves = [columns[f"v({p})"] for p in div2_hold.PHASES]
    measured = div2_hold.divider_delay(columns["time"], columns["v(in)"], waves, VDD, 1e-9, times["thi"])
    assert measured == pytest.approx(LONG_DELAY, abs=2e-12)


def test_droop_in_a_stop_is_counted():
    columns, times = table()
    t = columns["time"]
    sag = (t > times["thi"] + 8e-9) & (t < times["tgo1"] - 2e-9)
    high = columns["v(ib)"][np.searchsorted(t, times["thi"] + 6e-9)] > VDD / 2
    name = "v(ib)" if high else "v(i)"
    columns[name] = np.where(sag, columns[name] - 0.1, columns[name])
    errors, droop, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors == 1, lines
    assert droop == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("delay", [DELAY, LONG_DELAY])
def test_state_lost_in_a_stop_is_counted(delay):
    columns, times = table(extra_after=times_of()["tlo"] + 6e-9, delay=delay)
    errors, _, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors >= 2, lines


@pytest.mark.parametrize("delay", [DELAY, LONG_DELAY])
@pytest.mark.parametrize("stop", ["tgo1", "tgo2"])
def test_missed_edge_after_a_stop_is_counted(delay, stop):
    columns, times = table(skip_after=times_of()[stop] - 1e-12, delay=delay)
    errors, _, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors >= 1, lines
    assert any("after the first input" in line for line in lines), lines


def test_flip_late_in_a_stop_is_counted():
    columns, times = table(extra_after=times_of()["tgo2"] - 2e-9)
    errors, _, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors >= 1, lines


def test_stuck_output_fails_the_divide_check():
    columns, times = table()
    t = columns["time"]
    after = t > times["tgo2"]
    columns["v(q)"] = np.where(after, columns["v(q)"][np.searchsorted(t, times["tgo2"])], columns["v(q)"])
    errors, _, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors >= 1
    assert any("after the stop low" in line and "divides" not in line for line in lines), lines


def times_of():
    return div2_hold.plan(run=RUN, hold=HOLD)


# ------------------------------------------------------------------------------
# Restart figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [DELAY, LONG_DELAY])
def test_restart_quadrature_of_a_clean_divider_is_nil(delay):
    columns, times = table(delay=delay)
    figures, lines = div2_hold.restart_figures(columns, VDD, times)
    assert figures["restart_quad_ps"] < 0.5, lines
    assert figures["restart_quad_ports_ps"] < 0.5, lines
    assert figures["restart_ck_duty_min_pct"] == pytest.approx(50, abs=0.1)
    assert figures["restart_ck_duty_max_pct"] == pytest.approx(50, abs=0.1)
    assert len(lines) == 3


@pytest.mark.parametrize("delay", [DELAY, LONG_DELAY])
def test_restart_quadrature_reads_a_known_spacing_error(delay):
    # Q and QB 12 ps late at the buffers after the second restart only: I->Q +12 ps, Q->IB -12 ps
    columns, times = table(delay=delay, q_skew=12e-12, skew=(times_of()["tgo2"], np.inf))
    figures, lines = div2_hold.restart_figures(columns, VDD, times)
    assert figures["restart_quad_ps"] == pytest.approx(12, abs=0.5), lines
    assert figures["restart_quad_ports_ps"] < 0.5, lines
    assert "error 0.00 ps at the buffers" in lines[0], lines
    assert "error 12.00 ps at the buffers" in lines[1], lines


def test_restart_quadrature_takes_the_worse_restart():
    # 20 ps after the first restart, 8 ps after the second
    first, second = times_of()["tgo1"], times_of()["tgo2"]
    columns, times = table(q_skew=20e-12, skew=(first, first + div2_hold.RESTART_WINDOW))
    figures, lines = div2_hold.restart_figures(columns, VDD, times)
    assert figures["restart_quad_ps"] == pytest.approx(20, abs=0.5), lines
    columns, times = table(q_skew=8e-12, skew=(second, np.inf))
    figures, lines = div2_hold.restart_figures(columns, VDD, times)
    assert figures["restart_quad_ps"] == pytest.approx(8, abs=0.5), lines


def test_restart_quadrature_leaves_out_what_follows_the_window():
    # a spacing error from 21 ns after the first restart to the second stop lies outside the windows
    start = times_of()["tgo1"] + div2_hold.RESTART_WINDOW + 1e-9
    columns, times = table(q_skew=30e-12, skew=(start, times_of()["tlo"]))
    figures, lines = div2_hold.restart_figures(columns, VDD, times)
    assert figures["restart_quad_ps"] < 0.5, lines


def test_restart_quadrature_of_a_stuck_phase_cannot_be_read():
    columns, times = table()
    t = columns["time"]
    columns["v(oq)"] = np.where(t > times["tgo2"], 0.0, columns["v(oq)"])
    with pytest.raises(ValueError):
        div2_hold.restart_figures(columns, VDD, times)


def test_restart_window_fits_before_the_next_stop():
    times = div2_hold.plan()
    assert times["tgo1"] + div2_hold.RESTART_WINDOW < times["tlo"]
    assert times["tgo2"] + div2_hold.RESTART_WINDOW < times["tstop"]


def test_repeated_time_points_of_a_resumed_run_are_dropped():
    columns = {"time": np.array([0.0, 1.0, 2.0, 2.0, 3.0]), "v(i)": np.array([0.0, 0.1, 0.2, 0.3, 0.4])}
    kept = div2_hold.strictly_increasing(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0, 3.0]
    assert list(kept["v(i)"]) == [0.0, 0.1, 0.3, 0.4]


def test_time_running_backwards_fails():
    with pytest.raises(div2_hold.measure.MeasureError):
        div2_hold.strictly_increasing({"time": np.array([0.0, 2.0, 1.0, 3.0])})
