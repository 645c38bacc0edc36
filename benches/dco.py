# ==============================================================================
# dco.py  --  DCO band table, range, overlap and gain
# ==============================================================================
"""The dco bench: every band at fine 0 and 2047, and the band nearest 1 GHz at 1024.

Run as a command it prints fout_lo_mhz, fout_hi_mhz, overlap_min_pct, step_max_pct,
kdco_ppm and mosfets, and writes band_table.csv in its run folder. The bands run
eight to a deck (benches/decks/dco_bands.sp): the ring starts once and steps from
band to band, each held for its settling and a short count. find_code() and
code_frequency() tune the DCO one code a run (benches/decks/dco_code.sp), for the
other benches.
"""
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BANDS = 64
FINE_MAX = 2047
FINE_MID = 1024
STEPS_PER_PERIOD = 50
SETTLE_PERIODS = 4
MEASURE_PERIODS = 8
PROBE_MARGIN = 2.5
RANGE_LO_HZ = 500e6
RANGE_HI_HZ = 1000e6

# The band sweep (dco_bands.sp): eight bands a run in reflected Gray order from
# the block's top band, so each step changes one band bit, and the top band
# again at the end: its first slot only starts the ring, whose held plates
# start off their level at the operating point. A capacitor switched in
# settles within a period; one switched out waits for its plate to reach vmid
# through the hold gate, longer for the wider bits. Settling in periods of the
# new band, the count over SWEEP_WINDOW periods after it.
SWEEP_SLOTS = 8
DECK_SLOTS = 9            # the block and its top band again
SWEEP_STEPS = 50          # time steps a period at the block's fastest band
SWEEP_MARGIN = 1.05       # on the estimated period, for the step
SWEEP_WINDOW = 3.1        # periods counted: at least three rising edges
SETTLE_START = 8          # periods after the operating point, before a count
SETTLE_WARM = 10          # periods after the operating point, in a slot not counted
SETTLE_MID = 30           # before the one count at mid-scale, from the operating point
SETTLE_IN = 1             # after a capacitor switched in
SETTLE_OUT = {0: 1, 1: 2, 2: 4}   # after bit k's capacitor switched out
SWEEP_TRIES = 3           # a block whose estimate missed runs again on its measured periods
FIRST_MARGIN = 1.3        # the first block's estimate is a guess from the process
GUESS_HZ = {"tt": (316e6, 1750e6), "ss": (216e6, 1150e6), "ff": (460e6, 2500e6)}   # bands 0 and 63 at fine 0
GUESS_SPAN = 1.12         # fine 2047 over fine 0
SPAN_MARGIN = 1.08        # on that guess, before a block at fine 2047 is measured


class DcoError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------
def read_wave(path):
    """Time and value columns of an ngspice wrdata file."""
    text = Path(path).read_text() if Path(path).exists() else ""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(x) for x in fields[:2]])
        except ValueError as err:
            raise measure.MeasureError(f"{path}: not a waveform line: {line[:60]!r}") from err
        if len(rows[-1]) < 2:
            raise measure.MeasureError(f"{path}: a line holds fewer than two columns")
    if len(rows) < 3:
        raise measure.MeasureError(f"{path}: empty or truncated waveform")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def oscillation_hz(t, v, level, start=0.0, periods=None):
    """Frequency from the rising crossings of level after start (all, or the first periods + 1)."""
    edges = measure.window(measure.crossings(t, v, level, rising=True), start, np.inf)
    if periods is not None:
        edges = edges[:periods + 1]
    if len(edges) < 4:
        raise measure.MeasureError("fewer than four rising crossings: no oscillation to measure")
    return measure.frequency_hz(edges)


def band_figures(f_low, f_high, lo_hz=RANGE_LO_HZ, hi_hz=RANGE_HI_HZ):
    """Overlap and step of adjacent bands whose hand-over lies in lo_hz..hi_hz.

    f_low[b] and f_high[b] are band b's frequencies at fine 0 and at full scale.
    A pair counts when the interval between f_low[b+1] and f_high[b] (their
    overlap, or their gap) touches the range. Overlap is (f_high[b] - f_low[b+1])
    over the narrower span, in percent (negative for a gap); step is
    f_low[b+1] / f_low[b] - 1, in percent. Returns (least overlap, largest step).
    """
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.ndim != 1 or f_low.shape != f_high.shape or len(f_low) < 2:
        raise measure.MeasureError("band table is empty or its columns differ")
    if not (np.all(np.isfinite(f_low)) and np.all(np.isfinite(f_high))):
        raise measure.MeasureError("band table holds values that are not numbers")
    if np.any(f_high <= f_low):
        raise measure.MeasureError("a band's full-scale frequency is not above its fine-0 frequency")
    overlaps, steps = [], []
    for b in range(len(f_low) - 1):
        edges = (f_high[b], f_low[b + 1])
        if max(edges) < lo_hz or min(edges) > hi_hz:
            continue
        narrower = min(f_high[b] - f_low[b], f_high[b + 1] - f_low[b + 1])
        overlaps.append((f_high[b] - f_low[b + 1]) / narrower * 100.0)
        steps.append((f_low[b + 1] / f_low[b] - 1.0) * 100.0)
    if not overlaps:
        raise measure.MeasureError("no band reaches the range")
    return min(overlaps), max(steps)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def blocks():
    return ["iref", "dco", "ckbuf"]


def bit_levels(band, fine, vdd):
    """The code's bits as levels for the DCO decks (vb0..vb5, vf0..vf10)."""
    levels = {f"vb{k}": vdd * ((band >> k) & 1) for k in range(6)}
    levels.update({f"vf{k}": vdd * ((fine >> k) & 1) for k in range(11)})
    return levels


def code_frequency(folder, band, fine, expected, vdd, margin=1.15):
    """The DCO at (band, fine) from benches/decks/dco_code.sp; step and length hold within margin."""
    period = 1.0 / expected
    params = bit_levels(band, fine, vdd)
    params.update(tstep=period / STEPS_PER_PERIOD / margin,
                  tstop=(SETTLE_PERIODS + MEASURE_PERIODS + 2) * period * margin,
                  tstart=SETTLE_PERIODS * period * 0.5 / margin)
    folder = Path(folder)
    (folder / "dco_code.dat").unlink(missing_ok=True)
    spicerun.run_deck("dco_code.sp", folder, params, blocks=blocks())
    t, v = read_wave(folder / "dco_code.dat")
    return oscillation_hz(t, v, vdd / 2, start=t[0] + SETTLE_PERIODS * 0.5 * period / margin)


def measure_codes(codes, folder, name, vdd, margin=1.15, workers=None):
    """(band, fine, expected_hz) codes, each in its own run folder; their measured frequencies."""
    # signoff already runs corners side by side, so a bench inside it stays on one core
    default = "1" if "SIGNOFF_DIR" in os.environ else "4"
    workers = workers or int(os.environ.get("DUMAQ_JOBS", default))
    folder = Path(folder)

    def one(job):
        k, (band, fine, expected) = job
        return code_frequency(folder / f"{name}_{k}", band, fine, expected, vdd, margin)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, enumerate(codes)))


def cap_model(f_fast, f_slow):
    """f(b) = 1 / (A + (63 - b) B) through band 63 and band 0."""
    a = 1.0 / f_fast
    b = (1.0 / f_slow - a) / (BANDS - 1)
    return lambda band: 1.0 / (a + (BANDS - 1 - band) * b)


def mosfet_count(path):
    text = Path(path).read_text()
    return len(re.findall(r"(?im)^\s*x\S*\s.*\bsg13_lv_(?:n|p)mos\b", text))


# ------------------------------------------------------------------------------
# Tuning for the other benches
# ------------------------------------------------------------------------------
def find_code(target_hz, folder):
    """(band, fine, K_DCO per LSB relative to f, measured Hz) near target_hz at this corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.corner()["vdd"]
    runs = [0]

    def run(codes, margin=1.15):
        runs[0] += 1
        return measure_codes(codes, folder, f"find{runs[0]}", vdd, margin)

    f_fast, f_slow = run([(BANDS - 1, FINE_MID, 1.6e9), (0, FINE_MID, 0.35e9)], PROBE_MARGIN)
    model = cap_model(f_fast, f_slow)
    if not (f_slow * 0.97 <= target_hz <= f_fast * 1.03):
        raise DcoError(f"target {target_hz:.4g} Hz lies outside {f_slow:.4g}..{f_fast:.4g} Hz")
    guess = min(range(BANDS), key=lambda b: abs(model(b) - target_hz))
    near = sorted({min(BANDS - 1, max(0, guess + d)) for d in (-1, 0, 1)})
    mids = run([(b, FINE_MID, model(b)) for b in near])
    band = near[int(np.argmin([abs(f - target_hz) for f in mids]))]
    f_mid = mids[near.index(band)]
    f0, f1 = run([(band, 0, f_mid), (band, FINE_MAX, f_mid)])
    for _ in range(2):
        if target_hz < f0 and band > 0:
            band -= 1
        elif target_hz > f1 and band < BANDS - 1:
            band += 1
        else:
            break
        f0, f1 = run([(band, 0, target_hz), (band, FINE_MAX, target_hz)])
    kdco = (f1 - f0) / FINE_MAX / target_hz

    # interpolation search inside the bracket; the code is monotonic, not linear
    lo, hi = (0, f0), (FINE_MAX, f1)
    fine, measured = (0, f0) if abs(f0 - target_hz) < abs(f1 - target_hz) else (FINE_MAX, f1)
    for _ in range(10):
        if hi[0] - lo[0] <= 1 or abs(measured / target_hz - 1.0) < kdco:
            break
        guess = lo[0] + (target_hz - lo[1]) / (hi[1] - lo[1]) * (hi[0] - lo[0])
        code = int(round(min(hi[0] - 1, max(lo[0] + 1, guess))))
        (f,) = run([(band, code, target_hz)])
        if abs(f - target_hz) < abs(measured - target_hz):
            fine, measured = code, f
        if f < target_hz:
            lo = (code, f)
        else:
            hi = (code, f)
    return band, fine, float(kdco), float(measured)


def add_code_arguments(parser):
    """--band and --fine for a bench that runs the DCO at one code."""
    parser.add_argument("--band", type=int, help="band code (default: the code nearest 1 GHz)")
    parser.add_argument("--fine", type=int, help="fine code (with --band)")


def chosen_code(args, folder):
    """The code the arguments name, or the code find_code() gives for 1 GHz (said in a comment line)."""
    if args.band is None:
        band, fine, _, f_meas = find_code(1e9, Path(folder) / "find")
        print(f"# code for 1 GHz: band {band}, fine {fine} ({f_meas / 1e6:.2f} MHz in the search)")
        return band, fine
    return args.band, FINE_MID if args.fine is None else args.fine


# ------------------------------------------------------------------------------
# Band sweep
# ------------------------------------------------------------------------------
def gray_block(base):
    """The eight bands of base..base+7 from the top one, one band bit changed a step."""
    return [base + ((SWEEP_SLOTS - 1) ^ (i ^ (i >> 1))) for i in range(SWEEP_SLOTS)]


def settle_periods(previous, band):
    """Periods to wait in band after previous (None: after the operating point)."""
    if previous is None:
        return SETTLE_START
    changed = previous ^ band
    if changed & (changed - 1):
        raise DcoError(f"bands {previous} and {band} differ in more than one bit")
    bit = changed.bit_length() - 1
    if band & changed:           # bit high: its capacitor switched out
        if bit not in SETTLE_OUT:
            raise DcoError(f"no settling time for band bit {bit} switched out")
        return SETTLE_OUT[bit]
    return SETTLE_IN


def sweep_plan(bands, periods, warm=False, first=None):
    """(start, count from, end) of each band's slot in seconds, from estimated periods.

    With warm the first slot only starts the ring and has no count; first sets
    the periods before the first slot's count.
    """
    slots, t, previous = [], 0.0, None
    for band, period in zip(bands, periods):
        if previous is None and warm:
            slots.append((t, t + SETTLE_WARM * period, t + SETTLE_WARM * period))
            t, previous = slots[-1][2], band
            continue
        periods_settle = first if previous is None and first else settle_periods(previous, band)
        settle = periods_settle * period
        end = t + settle + SWEEP_WINDOW * period
        slots.append((t, t + settle, end))
        t, previous = end, band
    return slots


def read_sweep_wave(path):
    """Time and CK of a sweep, keeping strictly increasing time (printed digits may tie)."""
    t, v = read_wave(path)
    keep = np.concatenate([[True], np.diff(t) > 0])
    return t[keep], v[keep]


def sweep_run(folder, bands, fine, periods, vdd, margin=SWEEP_MARGIN, warm=False, first=None):
    """One dco_bands.sp run through bands at fine; per band (frequency or None, rough period).

    A band's frequency is None when its estimate missed: fewer than three rising
    edges in its count, fewer than SWEEP_STEPS steps a period, or a settling
    shorter than planned by more than a tenth. With warm the first band is
    only the ring's start and its entry is (None, None).
    """
    if not 1 <= len(bands) <= DECK_SLOTS:
        raise DcoError(f"a sweep holds 1 to {DECK_SLOTS} bands, not {len(bands)}")
    slots = sweep_plan(bands, periods, warm, first)
    tstop = slots[-1][2]
    tstep = min(periods) / SWEEP_STEPS / margin
    params = {k: v for k, v in bit_levels(0, fine, vdd).items() if k.startswith("vf")}
    padded = list(bands) + [bands[-1]] * (DECK_SLOTS - len(bands))
    for i, band in enumerate(padded):
        for k in range(6):
            params[f"vb{k}_{i}"] = vdd * ((band >> k) & 1)
        if i:
            params[f"t{i}"] = slots[i][0] if i < len(bands) else tstop * (1 + i)
    params.update(tstep=tstep, tstop=tstop)
    folder = Path(folder)
    (folder / "dco_bands.dat").unlink(missing_ok=True)
    spicerun.run_deck("dco_bands.sp", folder, params, blocks=blocks())
    t, v = read_sweep_wave(folder / "dco_bands.dat")
    rising = measure.crossings(t, v, vdd / 2, rising=True)
    out = []
    for k, ((start, count, end), period) in enumerate(zip(slots, periods)):
        if warm and k == 0:
            out.append((None, None))
            continue
        edges = measure.window(rising, count, end)
        every = measure.window(rising, start, end)
        rough = float(np.median(np.diff(every))) if len(every) >= 3 else None
        if len(edges) < 3:
            out.append((None, rough))
            continue
        f = measure.frequency_hz(edges)
        ok = 1.0 / f >= SWEEP_STEPS * tstep * (1 - 1e-9) and f * period >= 0.9
        out.append((f if ok else None, rough))
    return out


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def guess_periods(bands, fine, table, process):
    """Estimated periods of bands at fine, from the bands measured so far or a guess."""
    low = {b: f for (b, k), f in table.items() if k == 0}
    if fine == 0 and len(low) >= 2:
        # 1/f is close to linear in the band: fit the nearest measured bands
        near = sorted(low, key=lambda b: min(abs(b - x) for x in bands))[:SWEEP_SLOTS]
        slope, offset = np.polyfit(near, [1.0 / low[b] for b in near], 1)
        return [offset + slope * b for b in bands], SWEEP_MARGIN
    if fine:
        high = {b: f for (b, k), f in table.items() if k == fine}
        span = float(np.median([high[b] / low[b] for b in high])) if high else GUESS_SPAN
        if all(b in low for b in bands):
            return [1.0 / (low[b] * span) for b in bands], SWEEP_MARGIN if high else SPAN_MARGIN
    f0, f63 = GUESS_HZ.get(process, GUESS_HZ["tt"])
    model = cap_model(f63, f0)
    return [1.0 / (model(b) * (GUESS_SPAN if fine else 1.0)) for b in bands], FIRST_MARGIN


def sweep(folder, name, bands, fine, table, vdd, process):
    """Frequencies of bands at fine into table, rerunning a block whose estimate missed."""
    periods, margin = guess_periods(bands, fine, table, process)
    # a guessed period may be long or short: step and windows take the margin both ways
    periods = [p * margin if margin > SWEEP_MARGIN else p for p in periods]
    step_margin = margin * margin if margin > SWEEP_MARGIN else margin
    # the top band first starts the ring and is counted at the end
    run_bands, periods = list(bands) + [bands[0]], list(periods) + [periods[0]]
    for attempt in range(SWEEP_TRIES):
        result = sweep_run(Path(folder) / f"{name}_{attempt}", run_bands, fine, periods, vdd, step_margin,
                           warm=True)[1:]
        if all(f is not None for f, _ in result):
            for band, (f, _) in zip(run_bands[1:], result):
                table[(band, fine)] = f
            return attempt + 1
        if any(rough is None for _, rough in result):
            raise DcoError(f"{name}: a band gave no oscillation to measure")
        periods = [periods[0]] + [rough if f is None else 1.0 / f for f, rough in result]
        periods[0] = periods[-1]
        step_margin = SWEEP_MARGIN
    raise DcoError(f"{name}: the estimated periods missed {SWEEP_TRIES} times")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    start = time.monotonic()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir("dco")

    # every band at both ends, eight bands a run, fine 0 first (its table guides fine 2047)
    table, runs = {}, 0
    for fine in (0, FINE_MAX):
        for base in range(0, BANDS, SWEEP_SLOTS):
            runs += sweep(folder, f"f{fine}_b{base:02d}", gray_block(base), fine, table, vdd, c["process"])
    f_low = np.array([table[(b, 0)] for b in range(BANDS)])
    f_high = np.array([table[(b, FINE_MAX)] for b in range(BANDS)])

    # mid-scale at the band nearest 1 GHz, for the gain
    near = int(np.argmin(np.abs(np.sqrt(f_low * f_high) - 1e9)))
    f_near = math.sqrt(f_low[near] * f_high[near])
    result = sweep_run(folder / "mid", [near], FINE_MID, [1.0 / f_near], vdd, first=SETTLE_MID)
    if result[0][0] is None:
        result = sweep_run(folder / "mid_1", [near], FINE_MID, [result[0][1] or 1.0 / f_near], vdd,
                           first=SETTLE_MID)
    runs += 1
    f_mid = {near: result[0][0]}
    if f_mid[near] is None:
        raise DcoError(f"band {near} at fine {FINE_MID}: the count missed twice")

    with open(folder / "band_table.csv", "w") as out:
        out.write("band,f_fine0_hz,f_fine1024_hz,f_fine2047_hz\n")
        for b in range(BANDS):
            mid = f"{f_mid[b]:.6e}" if b in f_mid else ""
            out.write(f"{b},{f_low[b]:.6e},{mid},{f_high[b]:.6e}\n")

    overlap, step = band_figures(f_low, f_high)
    kdco = (f_high[near] - f_low[near]) / FINE_MAX / f_mid[near] * 1e6
    print(f"# {runs} runs of benches/decks/dco_bands.sp; band {near} is nearest 1 GHz")
    print(f"fout_lo_mhz = {f_low.min() / 2e6:.2f}")
    print(f"fout_hi_mhz = {f_high.max() / 2e6:.2f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"step_max_pct = {step:.3f}")
    print(f"kdco_ppm = {kdco:.2f}")
    print(f"mosfets = {mosfet_count(ROOT / 'analog' / 'dco.spice')}")
    print(f"minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, DcoError, OSError) as err:
        print(f"dco bench failed: {err}", file=sys.stderr)
        sys.exit(1)
