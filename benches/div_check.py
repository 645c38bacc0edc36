# ==============================================================================
# div_check.py  --  divide-by-2 duty, quadrature and power bench
# ==============================================================================
"""The clock-buffer bench: benches/decks/ckbuf.sp, div2 driven at 1 GHz.

A ring-like source through 200 ohm drives div2 with its clock buffer, and each
phase drives an output buffer into 0.5 pF. Prints ck_duty_pct, quad_err_ps
(at the buffers' outputs), quad_ports_ps (at div2's ports), the mean error of
each spacing, duty_min_pct, duty_max_pct and power_uw for the corner in force,
or for each corner named on the command line, and its minutes last.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402

F_IN = 1.0e9
SWING = 0.8
EDGE = 60e-12
SOURCE_OHMS = 200
LOAD_F = 0.5e-12
# The window: the duty corrector rings after the start, CK's duty by +-0.15 %
# with a period of about 65 ns at slow; from 48 ns quad_err_ps read 2.1 ps
# under and 2.2 ps over the settled figure at slow (without mismatch and in
# signoff's samples 5 and 29, 200 ns runs by hand), from 64 ns within 0.9 ps.
STOP = 80e-9
SETTLE = 64e-9
MAX_STEP = 5e-12         # the model bench's div2 delay run
BENCH_STEP = 10e-12      # this bench: 100 steps an input period, 0.08 ps of quad_err_ps from 2.5 ps steps
PHASES = ["i", "q", "ib", "qb"]
TAP_WN, TAP_WP = 2.4, 3.5  # divm's clock input, carried on every tap


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: no waveform data")
    names = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: garbled row") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the header")
    return {name.lower(): rows[:, k] for k, name in enumerate(names)}


def duty_cycles(time, value, level):
    """High time over period for every whole cycle, rising edge to rising edge."""
    rises = measure.crossings(time, value, level, rising=True)
    falls = measure.crossings(time, value, level, rising=False)
    if rises.size < 2:
        raise ValueError("fewer than two rising edges: no whole cycle")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError("a cycle without exactly one falling edge")
        duties.append((inside[0] - start) / (stop - start))
    return np.array(duties)


def rounds(edges, period):
    """The four spacings I->Q->IB->QB->next I of every whole I cycle, less period/4.

    edges holds the rising-edge times of I, Q, IB and QB in that order; each I
    edge starts a round.
    """
    if len(edges) != 4:
        raise ValueError("need the rising edges of four phases")
    if not period > 0:
        raise ValueError("period must be positive")
    edges = [np.asarray(e, dtype=float) for e in edges]
    if edges[0].size < 2:
        raise ValueError("need two I edges or more")
    out = []
    for start, stop in zip(edges[0][:-1], edges[0][1:]):
        times = [start]
        for phase in edges[1:]:
            after = phase[(phase > times[-1]) & (phase < stop)]
            if after.size == 0:
                raise ValueError("a phase has no edge inside an I cycle")
            times.append(after[0])
        times.append(stop)
        out.append(np.diff(times) - period / 4)
    return np.array(out)


def quadrature_error(edges, period):
    """Worst deviation of successive phase spacings from period/4."""
    return float(np.max(np.abs(rounds(edges, period))))


def spacings(edges, period):
    """Mean deviation from period/4 of each spacing I->Q, Q->IB, IB->QB, QB->I."""
    return np.mean(rounds(edges, period), axis=0)


# ------------------------------------------------------------------------------
# Deck (benches/decks/ckbuf.sp)
# ------------------------------------------------------------------------------
DECK = "ckbuf.sp"
BLOCKS = ["ckbuf", "latch", "div2", "outbuf"]


def mos(name, d, g, s, b, kind, w):
    return (f"XM{name} {d} {g} {s} {b} sg13_lv_{kind} w={w}u l=0.13u "
            f"as={w * 0.29:.4g}p ad={w * 0.29:.4g}p ps={2 * (w + 0.29):.4g}u pd={2 * (w + 0.29):.4g}u")


def small_inverter(name, node, supply, wn=1.2, wp=1.75):
    """Next-stage load: an inverter, by default of 1.2u/1.75u, the size of a clock input."""
    return [mos(name + "n", name + "_o", node, "0", "0", "nmos", wn),
            mos(name + "p", name + "_o", node, supply, supply, "pmos", wp)]


def figures(columns, vdd):
    time = columns["time"]
    keep = time >= SETTLE
    t = time[keep]
    level = vdd / 2
    clock = columns["v(xdut.ckp)"][keep] - columns["v(xdut.ckn)"][keep]
    ck_duty = 100 * np.mean(duty_cycles(t, clock, 0.0))
    edges = [measure.crossings(t, columns[f"v(o{p})"][keep], level) for p in PHASES]
    period = np.mean(np.diff(edges[0]))
    if abs(period * F_IN / 2 - 1) > 0.01:
        raise ValueError(f"I runs at {1e-6 / period:.1f} MHz, not at half the input")
    quad = quadrature_error(edges, period)
    ports = [measure.crossings(t, columns[f"v({p})"][keep], level) for p in PHASES]
    quad_ports = quadrature_error(ports, period)
    spacing = spacings(edges, period)
    duties = np.concatenate([duty_cycles(t, columns[f"v(o{p})"][keep], level) for p in PHASES])
    stop = SETTLE + 14 / F_IN
    div = -vdd * measure.average(time, columns["i(vdiv)"], SETTLE, stop)
    out = -vdd * measure.average(time, columns["i(vout)"], SETTLE, stop)
    values = dict(ck_duty_pct=ck_duty, quad_err_ps=quad * 1e12, quad_ports_ps=quad_ports * 1e12,
                  duty_min_pct=100 * duties.min(), duty_max_pct=100 * duties.max())
    for name, value in zip(("iq", "qib", "ibqb", "qbi"), spacing):
        values[f"spacing_{name}_ps"] = value * 1e12
    values.update(power_uw=(div + out) * 1e6, div2_power_uw=div * 1e6, outbuf_power_uw=out * 1e6)
    return values


def run_deck(folder, tmax):
    """The deck in folder, with the duty corrector's start for the div2 in use."""
    spicerun.div2_start(folder)
    return spicerun.run_deck(DECK, folder, dict(tstop=STOP, tmax=tmax), BLOCKS)


def run_corner(name=None):
    if name:
        os.environ["DUMAQ_CORNER"] = name
    corner = spicerun.corner()
    folder = spicerun.run_dir(f"div_check_{corner['name']}")
    run_deck(folder, BENCH_STEP)
    return figures(read_table(folder / "ckbuf.dat"), corner["vdd"])


def main(argv):
    started = time.monotonic()
    names = argv or [None]
    for name in names:
        values = run_corner(name)
        if len(names) > 1:
            print(f"# corner {name}")
        for key, value in values.items():
            print(f"{key} = {value:.3f}")
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
