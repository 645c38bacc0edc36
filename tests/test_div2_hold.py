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
HOLD = 20e-9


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
    for k in range(div2_hold.RUN + 1):
        edges += [(k * period, True), ((k + 0.5) * period, False)]
    edges = [e for e in edges if e[0] < times["thi"]]
    for k in range(div2_hold.RUN + 1):
        edges += [(times["tgo1"] + k * period, False), (times["tgo1"] + (k + 0.5) * period, True)]
    edges = [e for e in edges if e[0] < times["tlo"]]
    for k in range(div2_hold.RUN + 1):
        edges += [(times["tgo2"] + k * period, True), (times["tgo2"] + (k + 0.5) * period, False)]
    return [e for e in edges if e[0] < times["tstop"]]


def table(skip_after=None, extra_after=None):
    """div2_hold.dat of a static divider: a rise sets I to not Q, a fall sets Q to I.

    skip_after drops the first input edge after that time (a missed edge);
    extra_after adds a toggle of Q right after that time (a lost state).
    """
    times = div2_hold.plan(hold=HOLD)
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
            i_events.append((t + DELAY, i))
        else:
            q = i
            q_events.append((t + DELAY, q))
    if extra_after is not None:
        q_events.append((extra_after + 1e-9, 1 - [lv for tt, lv in q_events if tt < extra_after][-1]))
        q_events.sort()
    out = {"time": time, "v(in)": vin,
           "v(i)": ramp(time, i_events, 0), "v(q)": ramp(time, q_events, 0)}
    out["v(ib)"] = VDD - out["v(i)"]
    out["v(qb)"] = VDD - out["v(q)"]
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


def test_static_divider_passes():
    columns, times = table()
    errors, droop, delay, lines = div2_hold.judge(columns, VDD, times)
    assert errors == 0, lines
    assert droop < 1e-6
    assert delay == pytest.approx(DELAY, abs=2e-12)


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


def test_state_lost_in_a_stop_is_counted():
    columns, times = table(extra_after=times_of()["tlo"] + 6e-9)
    errors, _, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors >= 2, lines


def test_missed_edge_after_a_stop_is_counted():
    columns, times = table(skip_after=times_of()["tgo1"] - 1e-12)
    errors, _, _, lines = div2_hold.judge(columns, VDD, times)
    assert errors >= 1, lines
    assert any("after the first input edge" in line for line in lines), lines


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
    return div2_hold.plan(hold=HOLD)
