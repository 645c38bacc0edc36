#!/usr/bin/env python3
# ==============================================================================
# dco_segment.py  --  DCO gain inside a segment of the lower sub-DAC
# ==============================================================================
"""The DCO's gain per LSB over the codes of one 32-code segment, where the loop holds in lock.

One run of benches/decks/dco_segment.sp holds the band and the upper fine bits
and steps the lower sub-DAC through SLOT_CODES, each slot settled and then
counted. The last slot repeats the first code, so a slow drift of the run is
taken out as a line in time before the slope is fitted:

    f_i'     = f_i - (f_last - f_first) (t_i - t_first) / (t_last - t_first)
    F(c)     = a + s c              (least squares over the slots before the last)
    kdco_rel = s / F(15.5)          (relative gain per LSB at the segment's middle)

Run as a command it measures the band and places given (default: band 50 at
PLACES) and prints each place's gain.
"""
import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import dco, measure, spicerun  # noqa: E402

SEGMENT = 32
SLOT_CODES = (0, 8, 16, 24, 31, 0)     # four steps over the segment, then back for the drift
PLACES = (32, 1024, 1984)              # segment bases: both ends of the fine range and its middle
FIRST_SETTLE_S = 300e-9                # after the operating point: held plates and bias settle
SETTLE_S = 20e-9                       # after a code step (a 40-code step settles in about 10 ns)
COUNT_PERIODS = 32                     # a slot's count, fitted: within 0.5 % of a 64-period count
STEPS_PER_PERIOD = 50
MIDDLE = (SEGMENT - 1) / 2


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def plan(period, codes=SLOT_CODES):
    """(start, count from, end) of each slot, seconds, for a DCO period near period."""
    slots, t = [], 0.0
    for k in range(len(codes)):
        settle = FIRST_SETTLE_S if k == 0 else SETTLE_S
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
    if codes.size < 4 or codes.shape != freqs.shape or codes.shape != mids.shape:
        raise measure.MeasureError("a segment needs four or more slots, with a frequency and time each")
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
def run(folder, band, base, expected_hz, vdd, margin=1.15):
    """The segment of fine codes base..base+31 in band: segment_gain's dict, with the slots' frequencies."""
    if base % SEGMENT or not 0 <= base <= dco.FINE_MAX + 1 - SEGMENT:
        raise ValueError(f"fine {base} does not start a segment")
    slots = plan(1.0 / expected_hz)
    params = {k: v for k, v in dco.bit_levels(band, base, vdd).items() if not k.startswith("vf") or
              int(k[2:]) >= 5}
    for i, code in enumerate(SLOT_CODES):
        for k in range(5):
            params[f"vf{k}_{i}"] = vdd * ((code >> k) & 1)
        if i:
            params[f"t{i}"] = slots[i][0]
    params.update(tstep=1.0 / expected_hz / STEPS_PER_PERIOD / margin, tstop=slots[-1][2])
    folder = Path(folder)
    (folder / "dco_segment.dat").unlink(missing_ok=True)
    spicerun.run_deck("dco_segment.sp", folder, params, blocks=dco.blocks())
    t, v = dco.read_wave(folder / "dco_segment.dat")
    freqs, mids = slot_frequencies(measure.crossings(t, v, vdd / 2, rising=True), slots)
    result = segment_gain(SLOT_CODES, freqs, mids)
    result.update(band=band, base=base, freqs=freqs.tolist())
    return result


def describe(r):
    return (f"band {r['band']}, fine {r['base']} to {r['base'] + SEGMENT - 1}: {r['gain'] * 1e6:.2f} ppm/LSB "
            f"at {r['f_hz'] / 1e6:.2f} MHz (steps of the slots " + " ".join(f"{g * 1e6:.1f}" for g in r["steps"])
            + f"; drift {r['drift_ppm']:+.1f} ppm)")


# ------------------------------------------------------------------------------
# By hand
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--band", type=int, default=50)
    parser.add_argument("--places", type=int, nargs="+", default=list(PLACES), help="segment bases")
    parser.add_argument("--expected", type=float, default=1e9, help="Hz, for the time step")
    args = parser.parse_args()
    start = time.time()
    c = spicerun.corner()
    folder = spicerun.run_dir(f"dco_segment_{c['name']}")
    jobs = int(os.environ.get("DUMAQ_JOBS", "4"))
    print(f"# corner {c['name']}: {c['process']} {c['vdd']} V {c['temp']} C, schematic")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda base: run(folder / f"b{args.band:02d}_f{base:04d}", args.band, base,
                                                 args.expected, c["vdd"]), args.places))
    for r in results:
        print(f"# {describe(r)}")
        print(f"segment_gain_ppm_f{r['base']} = {r['gain'] * 1e6:.3f}")
    print(f"minutes = {(time.time() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as err:
        print(f"dco_segment bench failed: {err}", file=sys.stderr)
        sys.exit(1)
