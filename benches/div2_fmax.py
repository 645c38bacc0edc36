# ==============================================================================
# div2_fmax.py  --  highest input frequency that div2 divides
# ==============================================================================
"""The div2 bench: benches/decks/div2_fmax.sp at rising input frequencies.

The input steps up a fixed list (1.0 GHz in 0.1 GHz steps) and stops at the
first frequency where the four phases are not I, Q, IB, QB in that order at
half the input, each swinging rail to rail. Prints fmax_ghz, the last frequency
divided correctly, at the corner in force; 0 if even the first one fails; its
minutes last.
"""
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import div_check, measure, spicerun  # noqa: E402

DECK = "div2_fmax.sp"
BLOCKS = ["ckbuf", "latch", "div2", "outbuf"]
FREQS_GHZ = [round(1.0 + 0.1 * k, 1) for k in range(51)]   # 1.0 to 6.0 GHz
PHASES = ["i", "q", "ib", "qb"]
SETTLE_CYCLES = 10
MEASURE_CYCLES = 32
STEPS_PER_CYCLE = 50
PERIOD_TOL = 0.02                # share of the output period
LOW, HIGH = 0.2, 0.8             # logic levels, shares of VDD


# ------------------------------------------------------------------------------
# Edge measurement
# ------------------------------------------------------------------------------
def check_division(time_s, waves, f_in, vdd, settle):
    """Why the four phases are not a correct divide-by-2 after settle, or "" if they are.

    waves holds the I, Q, IB and QB voltages in that order. Raises
    measure.MeasureError when the waveform itself is unusable.
    """
    if len(waves) != 4:
        raise measure.MeasureError("need the waveforms of four phases")
    if not (f_in > 0 and vdd > 0):
        raise measure.MeasureError("input frequency and supply must be positive")
    time_s = np.asarray(time_s, dtype=float)
    keep = time_s >= settle
    t = time_s[keep]
    period = 2.0 / f_in
    if t.size < 3 or t[-1] - t[0] < 4 * period:
        raise measure.MeasureError("fewer than four output periods after the settling time")
    volts = [np.asarray(w, dtype=float)[keep] for w in waves]
    edges = [measure.crossings(t, v, vdd / 2) for v in volts]
    first = edges[0]
    expected = int(np.floor((t[-1] - t[0]) / period))
    if first.size < expected:
        return f"I has {first.size} rising edges, not {expected}"
    spacing = np.diff(first)
    if np.any(np.abs(spacing / period - 1) > PERIOD_TOL):
        worst = spacing[np.argmax(np.abs(spacing / period - 1))]
        return f"an I period of {worst * 1e12:.1f} ps, not {period * 1e12:.1f} ps"
    for start, stop in zip(first[:-1], first[1:]):
        last = start
        for name, phase in zip(PHASES[1:], edges[1:]):
            inside = phase[(phase > start) & (phase < stop)]
            if inside.size != 1:
                return f"{inside.size} rising edges of {name.upper()} in the I cycle at {start * 1e9:.3f} ns"
            if inside[0] <= last:
                return f"{name.upper()} out of order in the I cycle at {start * 1e9:.3f} ns"
            last = inside[0]
        cycle = (t >= start) & (t <= stop)
        for name, v in zip(PHASES, volts):
            if v[cycle].min() > LOW * vdd or v[cycle].max() < HIGH * vdd:
                return f"{name.upper()} does not swing rail to rail in the I cycle at {start * 1e9:.3f} ns"
    return ""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_point(f_ghz, vdd, base):
    """One run of the deck at f_ghz; returns the failure ("" for a correct divide)."""
    f_in = f_ghz * 1e9
    folder = base / f"f{f_ghz:.1f}"
    (folder / "div2_fmax.dat").unlink(missing_ok=True)
    params = dict(fin=f"{f_in:.6g}",
                  tstop=f"{(SETTLE_CYCLES + MEASURE_CYCLES) / f_in:.6g}",
                  tmax=f"{1 / (STEPS_PER_CYCLE * f_in):.6g}")
    spicerun.run_deck(DECK, folder, params, BLOCKS)
    columns = div_check.read_table(folder / "div2_fmax.dat")
    missing = [p for p in PHASES if f"v({p})" not in columns]
    if missing:
        raise measure.MeasureError(f"{folder}: no column for {', '.join(missing)}")
    waves = [columns[f"v({p})"] for p in PHASES]
    return check_division(columns["time"], waves, f_in, vdd, SETTLE_CYCLES / f_in)


def main():
    start = time.monotonic()
    corner = spicerun.corner()
    base = spicerun.run_dir(f"div2_fmax_{corner['name']}")
    fmax, runs = 0.0, 0
    try:
        for f_ghz in FREQS_GHZ:
            runs += 1
            failure = run_point(f_ghz, corner["vdd"], base)
            print(f"# {f_ghz:.1f} GHz: " + (failure or "divides"))
            if failure:
                break
            fmax = f_ghz
        else:
            print(f"# divides up to the list's top, {FREQS_GHZ[-1]:.1f} GHz: fmax is at least that")
        print(f"fmax_ghz = {fmax:.2f}")
    finally:
        print(f"# {runs} runs at {corner['name']}")
        print(f"minutes = {(time.monotonic() - start) / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except spicerun.SimulationError as err:
        print(f"div2 bench failed: {err}", file=sys.stderr)
        sys.exit(1)
    except (measure.MeasureError, ValueError) as err:
        print(f"div2 bench could not measure: {err}", file=sys.stderr)
        sys.exit(1)
