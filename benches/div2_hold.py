#!/usr/bin/env python3
# ==============================================================================
# div2_hold.py  --  div2 holds its state with the clock stopped
# ==============================================================================
"""The div2 hold bench: benches/decks/div2_hold.sp at 1 GHz.

div2 is driven as in the div2 bench (0.8 V swing through 200 ohm, 60 ps
edges), each phase on an output buffer into 0.5 pF. The clock runs RUN
cycles, stops high for HOLD, runs RUN cycles from a fall, stops low for HOLD
and runs RUN cycles from a rise. A static divider keeps its four outputs at
their rails through each stop and takes its next state at the first edge
after it.

CK follows the input, the master (I, IB) is transparent while CK is high and
the slave (Q, QB) while it is low: an I change follows an input rise and a Q
change an input fall. Each output change is timed from the last input edge
of its own sign, so a delay longer than half the input period reads whole.
Counted as hold_errors:

- an output more than MARGIN of VDD from its rail in a stop, or a stop whose
  state is not two complementary pairs (one error each);
- a stop whose first output change after the clock restarts is not the next
  state of the sequence I, Q, IB, QB, or does not follow the first input edge
  of its sign after the restart (a rise for I, a fall for Q) by the divider's
  delay before the stop within a quarter input period;
- a running stretch (before, between and after the stops) that is not a
  correct divide-by-2 (benches/div2_fmax.py's check).

restart_quad_ps is the worst quadrature spacing error at the output buffers'
outputs over the whole I cycles in the RESTART_WINDOW after each restart
(benches/div_check.py's rounds against the output period 2 / F_IN), the
worse of the two restarts; restart_quad_ports_ps is the same at div2's ports,
and restart_ck_duty_min_pct / _max_pct are the duties of the whole cycles of
div2's CK copy port in the same windows.

Prints hold_errors, hold_droop_mv (the worst distance from a rail in a stop),
the delay, the restart figures, and its minutes last, at the corner in force.
"""
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import div2_fmax, div_bench, div_check, measure, spicerun  # noqa: E402

DECK = "div2_hold.sp"
BLOCKS = ["ckbuf", "latch", "div2", "outbuf"]
PHASES = ["i", "q", "ib", "qb"]
F_IN = 1.0e9
RUN = 200                 # input cycles a running stretch: the duty corrector settles from its start
                          # (within about 130 ns at slow) before the first stop, and the restart window fits
HOLD = 1.0e-6             # each stop, from the stop's time to the next edge
HOLD_SETTLE = 5e-9        # from the stop's time to the start of its hold check
RUN_SETTLE = 1            # input cycles after a restart before the divide check
MARGIN = 0.05             # of VDD, from the rail an output holds
TMAX = 20e-12             # the largest step, 50 a clock period, as the divider bench: the restart window's
                          # edges need it (a 1 ns step read restart_quad_ps up to 6 ps off); the stops take as many
RESTART_WINDOW = 20e-9    # from each restart, where the restart figures are read
OUTPUTS = ["oi", "oq", "oib", "oqb"]   # the output buffers' outputs, in the order of PHASES


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def plan(f_in=F_IN, run=RUN, hold=HOLD):
    """Times of the stops: thi (in a high half), tgo1 (next edge, a fall), tlo, tgo2 (a rise), tstop."""
    period = 1.0 / f_in
    thi = (run + 0.25) * period
    tgo1 = thi + hold
    tlo = tgo1 + (run + 0.25) * period
    tgo2 = tlo + hold
    tstop = tgo2 + (run + 0.25) * period
    return dict(thi=thi, tgo1=tgo1, tlo=tlo, tgo2=tgo2, tstop=tstop)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
NEXT = {(0, 0): ("i", True), (1, 0): ("q", True), (1, 1): ("i", False), (0, 1): ("q", False)}
# The input edge that makes each output change: a rise for I (master transparent while CK is high), a fall
# for Q (slave transparent while CK is low).
TRIGGER = {"i": True, "q": False}


def sign(rising):
    return "rise" if rising else "fall"


def divider_delay(time_s, vin, waves, vdd, start, stop):
    """Median delay in [start, stop] from an input edge to the output change it makes.

    Each I change is timed from the last input rise before it and each Q
    change from the last input fall before it.
    """
    level = vdd / 2
    time_s = np.asarray(time_s, dtype=float)
    keep = (time_s >= start) & (time_s <= stop)
    t = time_s[keep]
    delays = []
    for name, wave in zip(PHASES[:2], waves[:2]):
        inputs = measure.crossings(t, np.asarray(vin)[keep], level, rising=TRIGGER[name])
        events = np.concatenate([measure.crossings(t, np.asarray(wave)[keep], level, rising=r)
                                 for r in (True, False)])
        delays += [e - inputs[inputs < e][-1] for e in events if np.any(inputs < e)]
    if len(delays) < 4:
        raise measure.MeasureError("fewer than four output changes after an input edge")
    return float(np.median(delays))


def hold_check(time_s, vin, waves, vdd, begin, end, delay, f_in=F_IN, margin=MARGIN):
    """(errors, droop in V, notes) for one stop: held from begin to end, the clock's next edge at end."""
    time_s = np.asarray(time_s, dtype=float)
    waves = [np.asarray(w, dtype=float) for w in waves]
    if not time_s[0] <= begin < end < time_s[-1]:
        raise measure.MeasureError("the stop lies outside the waveform")
    inside = (time_s >= begin) & (time_s <= end)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three points in the stop")
    errors, notes, droop = 0, [], 0.0
    state = []
    for name, wave in zip(PHASES, waves):
        held = wave[inside]
        high = held[0] > vdd / 2
        off = float(np.max(vdd - held) if high else np.max(held))
        droop = max(droop, off)
        state.append(int(high))
        if off > margin * vdd:
            errors += 1
            notes.append(f"{name.upper()} {off * 1e3:.0f} mV from its rail")
    if state[0] == state[2] or state[1] == state[3]:
        errors += 1
        notes.append(f"held state I Q IB QB = {state}: not two complementary pairs")
    # the first change of I or Q after the stop
    level = vdd / 2
    after = time_s >= begin
    t = time_s[after]
    changes = []
    for name, wave in zip(PHASES[:2], waves[:2]):
        for rising in (True, False):
            found = measure.crossings(t, wave[after], level, rising=rising)
            if found.size:
                changes.append((float(found[0]), name, rising))
    if not changes:
        return errors + 1, droop, notes + ["no output change after the stop"]
    when, name, rising = min(changes)
    expected = NEXT[(state[0], state[1])]
    if (name, rising) != expected:
        errors += 1
        notes.append(f"first change after the stop is {name.upper()} {'rising' if rising else 'falling'}, "
                     f"not {expected[0].upper()} {'rising' if expected[1] else 'falling'}")
    # timed from the first input edge of the sign that makes it; the next edge starts at end
    edges = measure.crossings(t, np.asarray(vin)[after], level, rising=TRIGGER[name])
    edges = edges[edges > end - 0.25 / f_in]
    if not edges.size:
        return errors + 1, droop, notes + [f"no input {sign(TRIGGER[name])} after the stop"]
    late = when - edges[0] - delay
    if abs(late) > 0.25 / f_in:
        errors += 1
        notes.append(f"first change {(when - edges[0]) * 1e12:.0f} ps after the first input "
                     f"{sign(TRIGGER[name])}, against the delay of {delay * 1e12:.0f} ps")
    return errors, droop, notes


def stretch_check(time_s, waves, vdd, start, stop, f_in=F_IN):
    """div2_fmax's divide check on [start, stop] alone ("" when it divides)."""
    time_s = np.asarray(time_s, dtype=float)
    keep = (time_s >= start) & (time_s <= stop)
    return div2_fmax.check_division(time_s[keep], [np.asarray(w)[keep] for w in waves], f_in, vdd, start)


def judge(columns, vdd, times, f_in=F_IN):
    """(hold_errors, worst droop in V, delay in s, comment lines) of a div2_hold.dat table."""
    t = columns["time"]
    vin = columns["v(in)"]
    waves = [columns[f"v({p})"] for p in PHASES]
    period = 1.0 / f_in
    stretches = [("before the stops", RUN_SETTLE * period, times["thi"]),
                 ("after the stop high", times["tgo1"] + RUN_SETTLE * period, times["tlo"]),
                 ("after the stop low", times["tgo2"] + RUN_SETTLE * period, times["tstop"])]
    errors, lines = 0, []
    for name, start, stop in stretches:
        failure = stretch_check(t, waves, vdd, start, stop, f_in)
        if failure:
            errors += 1
        lines.append(f"# running {name}: " + (failure or "divides"))
    delay = divider_delay(t, vin, waves, vdd, RUN_SETTLE * period, times["thi"])
    droop = 0.0
    for name, begin, end in (("high", times["thi"] + HOLD_SETTLE, times["tgo1"]),
                             ("low", times["tlo"] + HOLD_SETTLE, times["tgo2"])):
        found, off, notes = hold_check(t, vin, waves, vdd, begin, end, delay, f_in)
        errors += found
        droop = max(droop, off)
        lines.append(f"# stop {name} for {(end - begin + HOLD_SETTLE) * 1e9:.0f} ns: worst {off * 1e3:.2f} mV "
                     f"from a rail; " + ("; ".join(notes) or "held, and the next state at the first edge"))
    return errors, droop, delay, lines


def window_quadrature(columns, vdd, names, start, f_in=F_IN, window=RESTART_WINDOW):
    """Worst quadrature spacing error of the phases names (I, Q, IB, QB) over the whole I cycles in
    [start, start + window], against the output period 2 / f_in."""
    t = np.asarray(columns["time"], dtype=float)
    keep = (t >= start) & (t <= start + window)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError(f"no waveform in the window from {start * 1e9:.1f} ns")
    edges = [measure.crossings(t[keep], np.asarray(columns[f"v({n})"])[keep], vdd / 2) for n in names]
    return div_check.quadrature_error(edges, 2.0 / f_in)


def window_duties(columns, vdd, name, start, window=RESTART_WINDOW):
    """Duties of the whole cycles of v(name) in [start, start + window]."""
    t = np.asarray(columns["time"], dtype=float)
    keep = (t >= start) & (t <= start + window)
    return div_check.duty_cycles(t[keep], np.asarray(columns[f"v({name})"])[keep], vdd / 2)


def restart_figures(columns, vdd, times, f_in=F_IN, window=RESTART_WINDOW):
    """(figures, comment lines) over the window after each restart: the quadrature error at the output
    buffers and at the ports, and CK's duty, each the worse of the two restarts."""
    quad, ports, duties, lines = [], [], [], []
    for name, start in (("a fall", times["tgo1"]), ("a rise", times["tgo2"])):
        quad.append(window_quadrature(columns, vdd, OUTPUTS, start, f_in, window))
        ports.append(window_quadrature(columns, vdd, PHASES, start, f_in, window))
        duty = window_duties(columns, vdd, "ck", start, window)
        duties.append(duty)
        lines.append(f"# {window * 1e9:.0f} ns from the restart with {name}: quadrature error "
                     f"{quad[-1] * 1e12:.2f} ps at the buffers, {ports[-1] * 1e12:.2f} ps at the ports; "
                     f"CK duty {100 * duty.min():.2f} to {100 * duty.max():.2f} %")
    # the reference: the same window just before each stop, with the clock running
    before = [window_quadrature(columns, vdd, OUTPUTS, stop - window, f_in, window)
              for stop in (times["thi"], times["tlo"])]
    lines.append(f"# {window * 1e9:.0f} ns before each stop, running: quadrature error "
                 f"{before[0] * 1e12:.2f} and {before[1] * 1e12:.2f} ps at the buffers")
    duties = np.concatenate(duties)
    figures = dict(restart_quad_ps=max(quad) * 1e12, running_quad_ps=max(before) * 1e12,
                   restart_quad_ports_ps=max(ports) * 1e12,
                   restart_ck_duty_min_pct=100 * float(duties.min()),
                   restart_ck_duty_max_pct=100 * float(duties.max()))
    return figures, lines


def strictly_increasing(columns):
    """The table without the repeated time points that a resumed run may write where it stopped.

    Of points at one time, the last is kept: it is the state the run went on from."""
    t = np.asarray(columns["time"], dtype=float)
    if t.size < 2:
        raise measure.MeasureError("fewer than two time points")
    step = np.diff(t)
    if np.any(step < 0):
        raise measure.MeasureError("waveform time runs backwards")
    keep = np.append(step > 0, True)
    return {name: np.asarray(values)[keep] for name, values in columns.items()}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    started = time.monotonic()
    corner = spicerun.corner()
    folder = spicerun.run_dir(f"div2_hold_{corner['name']}")
    (folder / "div2_hold.dat").unlink(missing_ok=True)
    times = plan()
    params = {k: f"{v:.9g}" for k, v in times.items()}
    params.update(fin=f"{F_IN:.6g}", tmax=f"{TMAX:.6g}")
    spicerun.div2_start(folder)
    div_bench.run_paused(DECK, folder, params, BLOCKS, "stops_done = ")
    columns = strictly_increasing(div_check.read_table(folder / "div2_hold.dat"))
    errors, droop, delay, lines = judge(columns, corner["vdd"], times)
    restart, restart_lines = restart_figures(columns, corner["vdd"], times)
    print(f"# corner {corner['name']}, {columns['time'].size} time points, stops of {HOLD * 1e6:.2f} us, "
          f"margin {MARGIN * 100:.0f} % of VDD")
    for line in lines + restart_lines:
        print(line)
    print(f"delay_ps = {delay * 1e12:.1f}")
    print(f"hold_droop_mv = {droop * 1e3:.3f}")
    print(f"hold_errors = {errors}")
    for key, value in restart.items():
        print(f"{key} = {value:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as err:
        print(f"div2 hold bench failed: {err}", file=sys.stderr)
        sys.exit(1)
    except (measure.MeasureError, ValueError, OSError) as err:
        print(f"div2 hold bench could not measure: {err}", file=sys.stderr)
        sys.exit(1)
