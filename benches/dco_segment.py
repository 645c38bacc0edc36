#!/usr/bin/env python3
# ==============================================================================
# dco_segment.py  --  DCO gain inside segments of the lower sub-DAC
# ==============================================================================
"""The DCO's gain per LSB across a 32-code segment, where the loop holds in lock.

One run of benches/decks/dco_segment.sp holds the band and visits up to three
segments of the fine range. In each it holds the segment's first code, its
last and its first again, each settled and then counted, so a slow drift is
taken out as a line in time before the slope is read:

    f_i'     = f_i - (f_last - f_first) (t_i - t_first) / (t_last - t_first)
    F(c)     = a + s c              (least squares over the slots before the last)
    kdco_rel = s / F(15.5)          (relative gain per LSB at the segment's middle)

The first 300 ns after the operating point let the held plates and the bias
settle once for the run. Run as a command it measures the band and segments
given (default: band 50 at PLACES) and prints each one's gain.
"""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import dco, measure, spicerun  # noqa: E402

SEGMENT = 32
SLOT_CODES = (0, 31, 0)                # the segment's ends, then back for the drift
PLACES = (32, 1024, 1984)              # segment bases: both ends of the fine range and its middle
DECK_SLOTS = 9                         # benches/decks/dco_segment.sp: three segments a run
FIRST_SETTLE_S = 300e-9                # after the operating point: held plates and bias settle
MOVE_SETTLE_S = 40e-9                  # after a move to the next segment (upper bits change)
SETTLE_S = 20e-9                       # after a step inside a segment (a 40-code step settles in about 10 ns)
COUNT_PERIODS = 32                     # a slot's count, fitted: within 0.5 % of a 64-period count
STEPS_PER_PERIOD = 50
MIDDLE = (SEGMENT - 1) / 2


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def plan(periods, codes=SLOT_CODES):
    """(start, count from, end) of each slot, seconds: codes at each segment, one DCO period a segment."""
    slots, t = [], 0.0
    for place, period in enumerate(periods):
        for k in range(len(codes)):
            settle = SETTLE_S if k else (MOVE_SETTLE_S if place else FIRST_SETTLE_S)
            slots.append((t, t + settle, t + settle + COUNT_PERIODS * period))
            t = slots[-1][2]
    return slots


def slot_frequencies(edges, slots):
    """Each slot's frequency fitted to the rising edges in its count window, and the window's middle time."""
    freqs, mids = [], []
    for k, (_, count, end) in enumerate(slots):
        inside = measure.window(edges, count, end)
        if len(inside) < 8:
            raise measure.MeasureError(f"slot {k}: {len(inside)} rising edges in its count, fewer than 8")
        freqs.append(measure.frequency_fit_hz(inside))
        mids.append(0.5 * (inside[0] + inside[-1]))
    return np.array(freqs), np.array(mids)


def segment_gain(codes, freqs, mids):
    """Relative gain per LSB at the segment's middle, drift taken out; dict(gain, f_hz, drift_ppm, steps).

    codes, freqs, mids: each slot's lower code, frequency and time; the last slot
    repeats the first one's code. steps: the gain of each step between
    neighbouring slots, relative per LSB.
    """
    codes = np.asarray(codes, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    mids = np.asarray(mids, dtype=float)
    if codes.size < 3 or codes.shape != freqs.shape or codes.shape != mids.shape:
        raise measure.MeasureError("a segment needs three or more slots, with a frequency and time each")
    if codes[-1] != codes[0] or np.any(np.diff(codes[:-1]) <= 0):
        raise measure.MeasureError("the slots' codes must rise and end on the first code again")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)) or np.any(np.diff(mids) <= 0):
        raise measure.MeasureError("a slot's frequency is not a positive number or its times do not rise")
    rate = (freqs[-1] - freqs[0]) / (mids[-1] - mids[0])
    level = freqs - rate * (mids - mids[0])
    slope, offset = np.polyfit(codes[:-1], level[:-1], 1)
    f_mid = offset + slope * MIDDLE
    steps = np.diff(level[:-1]) / np.diff(codes[:-1]) / f_mid
    return dict(gain=float(slope / f_mid), f_hz=float(f_mid),
                drift_ppm=float((freqs[-1] / freqs[0] - 1.0) * 1e6), steps=steps.tolist())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(folder, band, bases, expected_hz, vdd, margin=1.15):
    """Segments base..base+31 of band, in one run: segment_gain's dict for each, with its slots' frequencies.

    expected_hz: each segment's frequency, roughly (its count's length, and the
    time step from the fastest).
    """
    bases, expected_hz = list(bases), list(expected_hz)
    if not bases or len(bases) * len(SLOT_CODES) > DECK_SLOTS or len(expected_hz) != len(bases):
        raise ValueError(f"one to {DECK_SLOTS // len(SLOT_CODES)} segments a run, each with its frequency")
    for base in bases:
        if base % SEGMENT or not 0 <= base <= dco.FINE_MAX + 1 - SEGMENT:
            raise ValueError(f"fine {base} does not start a segment")
    slots = plan([1.0 / f for f in expected_hz])
    tstop = slots[-1][2]
    codes = [base + code for base in bases for code in SLOT_CODES]
    codes += [codes[-1]] * (DECK_SLOTS - len(codes))
    params = {k: v for k, v in dco.bit_levels(band, 0, vdd).items() if k.startswith("vb")}
    for i, code in enumerate(codes):
        for k in range(11):
            params[f"vf{k}_{i}"] = vdd * ((code >> k) & 1)
        if i:
            params[f"t{i}"] = slots[i][0] if i < len(slots) else tstop * (1 + i)
    params.update(tstep=1.0 / max(expected_hz) / STEPS_PER_PERIOD / margin, tstop=tstop)
    folder = Path(folder)
    (folder / "dco_segment.dat").unlink(missing_ok=True)
    spicerun.run_deck("dco_segment.sp", folder, params, blocks=dco.blocks())
    t, v = dco.read_wave(folder / "dco_segment.dat")
    freqs, mids = slot_frequencies(measure.crossings(t, v, vdd / 2, rising=True), slots)
    n = len(SLOT_CODES)
    results = []
    for j, base in enumerate(bases):
        part = slice(j * n, (j + 1) * n)
        result = segment_gain(SLOT_CODES, freqs[part], mids[part])
        result.update(band=band, base=base, freqs=freqs[part].tolist())
        results.append(result)
    return results


def describe(r):
    return (f"band {r['band']}, fine {r['base']} to {r['base'] + SEGMENT - 1}: {r['gain'] * 1e6:.2f} ppm/LSB "
            f"at {r['f_hz'] / 1e6:.2f} MHz (drift {r['drift_ppm']:+.1f} ppm)")


# ------------------------------------------------------------------------------
# By hand
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", type=int, default=50)
    parser.add_argument("--places", type=int, nargs="+", default=list(PLACES), help="segment bases, three at most")
    parser.add_argument("--expected", type=float, default=1e9, help="Hz, for the time step and the counts")
    args = parser.parse_args()
    start = time.time()
    c = spicerun.corner()
    folder = spicerun.run_dir(f"dco_segment_{c['name']}")
    print(f"# corner {c['name']}: {c['process']} {c['vdd']} V {c['temp']} C, schematic")
    results = run(folder / f"b{args.band:02d}", args.band, args.places, [args.expected] * len(args.places),
                  c["vdd"])
    for r in results:
        print(f"# {describe(r)}")
        print(f"segment_gain_ppm_f{r['base']} = {r['gain'] * 1e6:.3f}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, ValueError) as err:
        print(f"dco_segment bench failed: {err}", file=sys.stderr)
        sys.exit(1)
