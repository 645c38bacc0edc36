#!/usr/bin/env python3
# ==============================================================================
# div_bench.py  --  divider bench: DCO at 1 GHz, div2, four loaded phases
# ==============================================================================
"""The specification's divider bench (bench div): benches/decks/div.sp.

The schematic DCO and its reference drive div2 as in the assembly, and each
phase drives an output buffer into 0.5 pF. The deck tunes the DCO to 1 GHz
inside its one transient (three readings, each followed by a new code), on
the run's own mismatch, while the duty corrector settles; the figures are
taken over the last WINDOW of the run. Prints quad_err_ps (at the output
buffers), quad_ports_ps (at div2's ports), the mean error of each spacing,
duty_min_pct and duty_max_pct (the buffered phases, untrimmed), ck_duty_pct
(div2's CK copy port), the tuned frequency f_dco_mhz and its error
f_err_pct, the search's codes and readings, and its minutes last.

With --trace NS it runs NS nanoseconds instead and prints the figures over
windows of the same length starting every 4 ns, and when each settles.
"""
import argparse
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import dco, div_check, measure, spicerun  # noqa: E402
from model import band_table, loop  # noqa: E402

DECK = "div.sp"
BLOCKS = ["iref", "dco", "ckbuf", "latch", "div2", "outbuf"]
PHASES = ["i", "q", "ib", "qb"]
PORTS = ["di", "dq", "dib", "dqb"]

F_TARGET = 1.0e9
NREAD = 8                 # DCO periods in each reading of the search
FIRST_SLACK = 0.75        # the first reading fits down to this share of the target
NEXT_SLACK = 0.95         # the later ones, near the target already
READ_START = 2.3e-9       # the first reading starts after the ring's first periods
CODE_SETTLE = 10e-9       # from a code's write to its reading: fine DAC and band plates
TMAX = 20e-12             # 50 steps a DCO period
# The window: the duty corrector starts from the operating point, where CK is
# stopped, and settles with the DCO running; the search's last code is
# written at 55 ns. With --trace and no mismatch quad_err_ps came within the
# 0.3 ps that it wanders by later from windows starting at 67 ns at typ,
# 75 ns at fast and 91 ns at slow; under mismatch the corrector moves further
# and settles later: slow's worst sample (29 of signoff's seeds) read
# 15.9 ps from 96 ns and 14.0 to 14.2 ps from 131 to 183 ns, CK's copy's
# duty 48.95 % and then 49.12 to 49.13 %. The window starts at 132 ns and
# holds 8 output periods. 10 ps steps read quad_err_ps up to 0.4 ps lower
# than these 20 ps steps (slow, no mismatch and sample 29), the duties within
# 0.03 %, at twice the time points.
SETTLE = 132e-9
WINDOW = 16e-9
STOP = SETTLE + WINDOW
FREQ_TOL_PCT = 0.5        # a run tuned further off does not measure at 500 MHz
TRACE_STEP = 4e-9


class DivError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Search plan
# ------------------------------------------------------------------------------
def first_band(process, target=F_TARGET):
    """The band whose mid-scale code is nearest target by the process's rough guess (dco.GUESS_HZ)."""
    f0, f63 = dco.GUESS_HZ.get(process, dco.GUESS_HZ["tt"])
    model = dco.cap_model(f63, f0)
    middle = math.sqrt(dco.GUESS_SPAN)
    return min(range(dco.BANDS), key=lambda b: abs(math.log(model(b) * middle / target)))


def search_times(target=F_TARGET, nread=NREAD):
    """(tread, tfix) of the three readings: each reads nread periods from tread, its code is written at tfix."""
    times, start = [], READ_START
    for k in range(3):
        slack = FIRST_SLACK if k == 0 else NEXT_SLACK
        fix = start + (nread + 1.5) / (slack * target)
        times.append((start, fix))
        start = fix + CODE_SETTLE
    return times


def deck_params(corner, stop=STOP, tmax=TMAX):
    band = first_band(corner["process"])
    params = {k: v for k, v in dco.bit_levels(band, 0, corner["vdd"]).items() if k.startswith("vb")}
    plan = search_times()
    if plan[-1][1] + CODE_SETTLE > stop:
        raise DivError(f"the search ends at {plan[-1][1] * 1e9:.1f} ns, too close to the run's end")
    for k, (read, fix) in enumerate(plan, start=1):
        params[f"tread{k}"] = read
        params[f"tfix{k}"] = fix
    params.update(ratio=band_table.UNIT_RATIO, kfine=loop.DESIGN_GAIN, ftarget=F_TARGET, nread=NREAD,
                  tstop=stop, tmax=tmax)
    return {k: f"{v:.6g}" for k, v in params.items()}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def window_figures(columns, vdd, start, stop):
    """The bench's figures over [start, stop] of a div.dat table."""
    t = columns["time"]
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise measure.MeasureError(f"no waveform between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    t = t[keep]
    level = vdd / 2
    f_dco = measure.frequency_hz(measure.crossings(t, columns["v(osc)"][keep], level))
    edges = [measure.crossings(t, columns[f"v({p})"][keep], level) for p in PHASES]
    if edges[0].size < 3:
        raise measure.MeasureError("fewer than three rising edges of I in the window")
    period = float(np.mean(np.diff(edges[0])))
    if abs(period * f_dco / 2 - 1) > 0.01:
        raise measure.MeasureError(f"I runs at {1e-6 / period:.1f} MHz, not at half the DCO's "
                                   f"{f_dco / 1e6:.1f} MHz")
    ports = [measure.crossings(t, columns[f"v({p})"][keep], level) for p in PORTS]
    duties = np.concatenate([div_check.duty_cycles(t, columns[f"v({p})"][keep], level) for p in PHASES])
    values = dict(quad_err_ps=div_check.quadrature_error(edges, period) * 1e12,
                  quad_ports_ps=div_check.quadrature_error(ports, period) * 1e12,
                  duty_min_pct=100 * duties.min(), duty_max_pct=100 * duties.max(),
                  ck_duty_pct=100 * float(np.mean(div_check.duty_cycles(t, columns["v(ck)"][keep], level))))
    for name, value in zip(("iq", "qib", "ibqb", "qbi"), div_check.spacings(edges, period)):
        values[f"spacing_{name}_ps"] = value * 1e12
    values.update(f_dco_mhz=f_dco / 1e6, f_err_pct=(f_dco / F_TARGET - 1) * 100)
    return values


SETTLE_TOLERANCE = dict(quad_err_ps=0.1, duty_min_pct=0.02, duty_max_pct=0.02, ck_duty_pct=0.02,
                        f_err_pct=0.02)


def trace(columns, vdd, first, span=WINDOW, step=TRACE_STEP):
    """Window starts and each figure over [start, start + span], every step to the run's end.

    Windows that cannot be measured yet (the phases not yet at half the DCO)
    are left out; from the first one measured on, every window must measure.
    """
    end = columns["time"][-1]
    starts, rows = [], []
    for start in np.arange(first, end - span + 1e-15, step):
        try:
            rows.append(window_figures(columns, vdd, start, start + span))
        except measure.MeasureError:
            if rows:
                raise
            continue
        starts.append(start)
    if len(rows) < 4:
        raise measure.MeasureError("fewer than four windows measured")
    return np.array(starts), {name: np.array([row[name] for row in rows]) for name in rows[0]}


def settle_times(starts, figures, tolerance=SETTLE_TOLERANCE, tail=3):
    """For each figure in tolerance, the first window start from which it stays within it of its end value."""
    return {name: starts[0] + measure.settle_time(starts, figures[name], starts[0], tol, tail)
            for name, tol in tolerance.items()}


def search_report(values):
    """Comment lines on the search's readings and codes, from the deck's log values."""
    lines = []
    for k in (1, 2, 3):
        if f"search{k}_hz" not in values:
            raise DivError(f"the deck printed no reading {k} of its search")
        f = values[f"search{k}_hz"]
        lines.append(f"# search {k}: band {values[f'search{k}_band']:.0f}, fine {values[f'search{k}_fine']:.0f}, "
                     f"{f / 1e6:.3f} MHz ({(f / F_TARGET - 1) * 100:+.3f} %)")
    return lines


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# The operating point needs gmin stepping, and ngspice then reports the
# transient's first pause (the first search point's `stop when`) with the
# direct Newton attempt's stale code: "doAnalyses: Too many iterations without
# convergence" where later pauses say "pause requested". The run goes on and
# is whole; spicerun takes any such line for a failure.
STALE_PAUSE = re.compile(r"(?m)^\s*\d+\s*: condition met: stop\s+when time > \S+\n"
                         r"doAnalyses: Too many iterations without convergence\n")
FAILED = re.compile(r"(?m)^\s*Error|simulation\(s\) aborted|doAnalyses: (?!pause)")   # spicerun.run's test


def run_paused(deck, folder, params, blocks, marker):
    """Run a committed deck that pauses itself; its log values, accepting only the stale first-pause report.

    marker is a line start that the deck prints at its end, so that a run
    accepted this way is known to have finished.
    """
    try:
        values, _ = spicerun.run_deck(deck, folder, params, blocks)
        return values
    except spicerun.SimulationError:
        path = Path(folder) / (Path(deck).stem + ".log")
        log = path.read_text() if path.exists() else ""
        rest = STALE_PAUSE.sub("", log, count=1)
        if rest == log or FAILED.search(rest) or marker not in rest:
            raise
    return spicerun.parse_values(log)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trace", type=float, metavar="NS", help="run NS ns and print the figures' settling")
    parser.add_argument("--tmax", type=float, default=TMAX * 1e12, metavar="PS", help="largest time step")
    args = parser.parse_args(argv)
    started = time.monotonic()
    corner = spicerun.corner()
    stop = args.trace * 1e-9 if args.trace else STOP
    folder = spicerun.run_dir(f"div_{corner['name']}" + ("_trace" if args.trace else ""))
    (folder / "div.dat").unlink(missing_ok=True)
    params = deck_params(corner, stop, args.tmax * 1e-12)
    spicerun.div2_start(folder)
    values = run_paused(DECK, folder, params, BLOCKS, "search_fine = ")
    columns = div_check.read_table(folder / "div.dat")
    print(f"# corner {corner['name']}, first band {first_band(corner['process'])}, "
          f"{columns['time'].size} time points to {stop * 1e9:.0f} ns")
    for line in search_report(values):
        print(line)
    if args.trace:
        starts, figures = trace(columns, corner["vdd"], search_times()[-1][1])
        names = list(SETTLE_TOLERANCE)
        print("# start_ns " + " ".join(names))
        for k, s in enumerate(starts):
            print(f"# {s * 1e9:8.1f} " + " ".join(f"{figures[n][k]:.3f}" for n in names))
        for name, t in settle_times(starts, figures).items():
            print(f"settle_{name}_ns = {t * 1e9:.1f}")
    else:
        figures = window_figures(columns, corner["vdd"], SETTLE, STOP)
        if abs(figures["f_err_pct"]) > FREQ_TOL_PCT:
            raise DivError(f"the DCO runs at {figures['f_dco_mhz']:.2f} MHz, over {FREQ_TOL_PCT} % "
                           f"from {F_TARGET / 1e6:.0f} MHz")
        print(f"band = {values['search_band']:.0f}")
        print(f"fine = {values['search_fine']:.0f}")
        for key, value in figures.items():
            print(f"{key} = {value:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"core_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as err:
        print(f"div bench failed: {err}", file=sys.stderr)
        sys.exit(1)
    except (measure.MeasureError, DivError, ValueError, OSError) as err:
        print(f"div bench could not measure: {err}", file=sys.stderr)
        sys.exit(1)
