# ==============================================================================
# tdc_check.py  --  TDC line, samplers, stale flag and counter bench
# ==============================================================================
"""Bench of analog/tdc.spice at the corner in force.

Run 1 (deck tdc_line.sp, sel_ck low): REF at 50 MHz, FB delayed by a different
d each REF cycle, clk at 500 MHz. The word sampled on FB is decoded into a
code; tau comes from a linear fit of code against d, the line's INL and DNL in
taps from the crossing times of REF's edges at the taps.

Stale: the word and the flag are read together where the logic reads them,
at REF's rise (the ref pin crossing VDD/2). A read meets a changing word when
its taps are neither all at the word held before FB nor all at the word after
it; such a read without the flag is missed. The flag's window (its rise and
fall after FB's) and the word's flux window (the first tap leaving the old
word, the last reaching the new one) are measured on every FB edge.
Run 2 (deck tdc_norm.sp, sel_ck high): CK near 1 GHz runs down the line and
REF's fall samples it; the mean spacing of transitions is T_CK/2 in taps. clk
runs at 725 MHz.

With --hold only run 1's first FB and sweep run (21 REF cycles, no stale
probes) and only the held-word figures are printed. With --timing run 1 runs
whole and run 2 not: its figures are printed, the stale and flux windows and
the counter's sampling instant among them, for the plant's table
(benches/plant_timing.py).

Counter timing (run 1): the count is held where the read pulse rp falls after
REF's rise (read_close_ps), and a clk rise moves one Johnson stage
counter_cq_ps later, so an I rise up to count_sample_ps = read_close_ps -
counter_cq_ps after REF's rise is in the count read at the next REF rise.

Decode rule: odd taps are inverted; the normalised word is a thermometer,
ones first, and the code is its number of ones (taps REF passed before FB).
"""
import argparse
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402

TAPS = 32
FB_EDGES = 49          # FB edges in the line deck
MID_BAND = 0.2         # no logic level within 0.2 VDD of VDD/2
SETTLED = 0.1          # a tap within 0.1 VDD of a word's level has reached it
T_REF = 20e-9
CLK_DELAY = 1.5e-9


class DecodeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------
def normalise(word):
    """Undo the line's alternating polarity: odd bits are inverted."""
    bits = np.asarray(word, dtype=int)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise DecodeError("a word is a vector of 0 and 1")
    return bits ^ (np.arange(bits.size) & 1)


def decode_word(word, max_bubbles=1):
    """Code of a tap word: (ones after normalisation, bubbles).

    bubbles is the Hamming distance to the nearest thermometer 1..10..0.
    A word further than max_bubbles from every thermometer (a polarity
    swap, REF's falling edge in the line, a garbled word) raises.
    """
    n = normalise(word)
    size = n.size
    therms = np.tril(np.ones((size + 1, size), dtype=int), -1)  # row c: c ones
    distance = np.abs(therms - n).sum(axis=1)
    bubbles = int(distance.min())
    if bubbles > max_bubbles:
        raise DecodeError(f"not a thermometer word (distance {bubbles}): {''.join(map(str, n))}")
    return int(n.sum()), bubbles


def transition_positions(word):
    """Tap boundaries where the normalised word changes."""
    n = normalise(word)
    return np.nonzero(np.diff(n))[0] + 0.5


def transition_spacing(words):
    """Mean distance in taps between adjacent transitions, all polarities.

    Returns (mean spacing, number of spacings). A run of one tap between two
    transitions inside a word is a bubble, not a half period, and raises.
    """
    spacings = []
    for word in words:
        gaps = np.diff(transition_positions(word))
        if np.any(gaps < 2):
            raise DecodeError("a one-tap run inside a word: bubble")
        spacings.extend(gaps.tolist())
    if not spacings:
        raise DecodeError("no word holds two transitions")
    return float(np.mean(spacings)), len(spacings)


def johnson_value(bits):
    """Count 0..9 of a Johnson state (odd bits inverted); raises if invalid."""
    a = normalise(bits)
    size = a.size
    for value in range(2 * size):
        state = np.array([1 if (k < value if value <= size else k >= value - size) else 0
                          for k in range(size)])
        if np.array_equal(state, a):
            return value
    raise DecodeError(f"not a Johnson state: {''.join(map(str, a))}")


def line_linearity(times):
    """INL and DNL in taps of one edge's crossing times at successive taps.

    The tap delay is the least-squares slope of time against tap number;
    INL is each crossing's distance from that line and DNL each step's
    excess over it, both in taps. Returns (inl, dnl, tau).
    """
    t = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.size < 3:
        raise DecodeError("a line needs at least three crossing times")
    if not np.all(np.isfinite(t)):
        raise DecodeError("a crossing time is missing or not a number")
    if np.any(np.diff(t) <= 0):
        raise DecodeError("crossing times do not increase down the line")
    k = np.arange(t.size)
    tau, offset = np.polyfit(k, t, 1)
    inl = (t - (offset + tau * k)) / tau
    dnl = np.diff(t) / tau - 1
    return inl, dnl, float(tau)


# ------------------------------------------------------------------------------
# Runs and waveforms
# ------------------------------------------------------------------------------
def count_mosfets(lines):
    """MOSFETs of subcircuit tdc, through its own subcircuits."""
    text = []
    for line in lines:
        m = re.match(r"\.include\s+(\S+)", line)
        text.append(Path(m.group(1)).read_text() if m else line)
    subckts, name = {}, None
    for raw in "\n".join(text).splitlines():
        line = raw.split("$")[0].strip().lower()
        if line.startswith(".subckt"):
            name = line.split()[1]
            subckts[name] = []
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("x"):
            # the model is an instance's last word without '='
            subckts[name].append([w for w in line.split() if "=" not in w][-1])

    def count(cell):
        total = 0
        for model in subckts[cell]:
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                total += 1
            elif model in subckts:
                total += count(model)
        return total

    return count("tdc")


def read_waves(path):
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1:]


def sample(time, table, t):
    return np.array([np.interp(t, time, table[:, j]) for j in range(table.shape[1])])


def bits(volts, vdd):
    return (volts > vdd / 2).astype(int)


def level_margin(volts, vdd):
    """Smallest distance from VDD/2, as a fraction of VDD/2 (1 = at a rail)."""
    return float(np.min(np.abs(volts - vdd / 2)) / (vdd / 2))


def crossing(time, volts, level, t0, t1, rising=True):
    """First time in [t0, t1] at which volts crosses level upward (or downward); None if none."""
    i0, i1 = np.searchsorted(time, t0), np.searchsorted(time, t1, side="right")
    t, v = time[i0:i1], volts[i0:i1] - level
    hit = np.nonzero((v[:-1] < 0) & (v[1:] >= 0) if rising else (v[:-1] > 0) & (v[1:] <= 0))[0]
    if hit.size == 0:
        return None
    i = hit[0]
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def flux_window(time, taps, old, new, t0, t1, vdd):
    """(first, last) of a word's change between t0 and t1, or None if no tap moved.

    first: a tap leaves its level in the old word by more than SETTLED VDD;
    last: the last instant a tap is still that far from its level in the new word.
    """
    i0, i1 = np.searchsorted(time, t0), np.searchsorted(time, t1, side="right")
    t, w = time[i0:i1], taps[i0:i1]
    limit = SETTLED * vdd
    away_old = np.max(np.abs(w - np.asarray(old)), axis=1) - limit
    away_new = np.max(np.abs(w - np.asarray(new)), axis=1) - limit
    moved = np.nonzero(away_old > 0)[0]
    if moved.size == 0:
        return None
    i = moved[0]
    first = t[i] if i == 0 else t[i - 1] - away_old[i - 1] * (t[i] - t[i - 1]) / (away_old[i] - away_old[i - 1])
    late = np.nonzero(away_new > 0)[0]
    j = late[-1]
    if j + 1 >= t.size:
        last = t[j]
    else:
        last = t[j] - away_new[j] * (t[j + 1] - t[j]) / (away_new[j + 1] - away_new[j])
    return float(first), float(last)


def word_changing(read, old, new, vdd):
    """A read meets a changing word: its taps are neither all at the old word nor all at the new.

    A tap is at a word when within SETTLED VDD of that word's level on it. A read
    of the old word, before any sampler has moved, is the word of the FB before,
    and FB's own word waits for the next REF rise.
    """
    read = np.asarray(read, dtype=float)
    limit = SETTLED * vdd
    at_old = np.all(np.abs(read - np.asarray(old, dtype=float)) <= limit)
    at_new = np.all(np.abs(read - np.asarray(new, dtype=float)) <= limit)
    return not (at_old or at_new)


def counter_timing(time, table, vdd, ref_rises, clk_period):
    """(read_close, counter_cq): medians of rp's fall after each REF rise and of the
    first Johnson stage's move after each clk rise, both at VDD/2 on the pins.

    table's columns after the outputs: rp, clk, q0..q4.
    """
    v_ref, v_rp, v_clk = table[:, TAPS + 6], table[:, TAPS + 8], table[:, TAPS + 9]
    closes = []
    for r in ref_rises:
        t_ref = crossing(time, v_ref, vdd / 2, r - 0.2e-9, r + 0.5e-9)
        t_rp = None if t_ref is None else crossing(time, v_rp, vdd / 2, t_ref, t_ref + 2e-9, rising=False)
        if t_rp is not None:
            closes.append(t_rp - t_ref)
    moves = []
    clk_rises = measure.crossings(time, v_clk, vdd / 2)
    for c in clk_rises[2:]:
        stages = [crossing(time, table[:, TAPS + 10 + j], vdd / 2, c, c + clk_period / 2, rising=rise)
                  for j in range(5) for rise in (True, False)]
        stages = [x for x in stages if x is not None]
        if stages:
            moves.append(min(stages) - c)
    if len(closes) < len(ref_rises) // 2 or len(moves) < len(clk_rises) // 2:
        raise SystemExit(f"the counter's timing: {len(closes)} read pulses of {len(ref_rises)} REF rises, "
                         f"{len(moves)} counter moves of {len(clk_rises)} clk rises")
    return float(np.median(closes)), float(np.median(moves))


def meas_values(log):
    return {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def word_held(early, late, vdd):
    """A held word: no tap changes its bit and none sits between the logic levels.

    A tap between 0.3 and 0.7 VDD is read as either value by the logic's
    input register, so the word it reads may differ from the one held.
    """
    early, late = np.asarray(early, dtype=float), np.asarray(late, dtype=float)
    undefined = [np.any(np.abs(v - vdd / 2) < MID_BAND * vdd) for v in (early, late)]
    return np.array_equal(bits(early, vdd), bits(late, vdd)) and not any(undefined)


def clk_edges(t0, t1, clk_period, offset=None):
    """Rising clk edges (source midpoints) in (t0, t1], and the first edge."""
    first = (CLK_DELAY if offset is None else offset) + 20e-12
    k0 = max(np.floor((t0 - first) / clk_period) + 1, 0)
    k1 = np.floor((t1 - first) / clk_period)
    return int(max(0, k1 - k0 + 1)), first


def count_check(time, table, vdd, reads, clk_period, lag=0.2e-9):
    """Counter errors: invalid Johnson states and wrong steps between reads.

    A read at mid-period k sees the count sampled about lag after REF rise k.
    A clk edge within 0.3 ns of a sampling instant allows one count either way.
    """
    errors, values = 0, []
    for t in reads:
        word = bits(sample(time, table, t)[TAPS:TAPS + 5], vdd)
        try:
            values.append(johnson_value(word))
        except DecodeError:
            values.append(None)
            errors += 1
    for k in range(1, len(reads)):
        a, b = values[k - 1], values[k]
        if a is None or b is None:
            continue
        s0 = reads[k - 1] - T_REF / 2 + lag
        s1 = reads[k] - T_REF / 2 + lag
        n, first = clk_edges(s0, s1, clk_period)
        near = []
        for s in (s0, s1):
            frac = ((s - first) / clk_period) % 1
            near.append(min(frac, 1 - frac) * clk_period)
        slack = 1 if min(near) < 0.3e-9 else 0
        if all(((b - a) - (n + d)) % 10 for d in range(-slack, slack + 1)):
            errors += 1
    return errors, values


# run 2: CK near 1 GHz down the line in sel_ck mode, REF's fall sampling it
CK_PERIOD = 1.003125e-9
CLK_PERIOD = 1 / 725e6
NORM_PASSES = 10


def norm_refs():
    return [2e-9 + 20e-9 * (k + 1) for k in range(NORM_PASSES + 1)]


def norm_deck(folder):
    """Run 2's deck (tdc_norm.sp), clk at 725 MHz."""
    return spicerun.run_deck("tdc_norm.sp", folder,
                             dict(tck=f"{CK_PERIOD:.6e}", tclk=f"{CLK_PERIOD:.6e}",
                                  tstop=f"{norm_refs()[-1] + 12e-9:.5e}"), ["tdc"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--hold", action="store_true",
                        help="the first FB and the sweep only, for the held words: no stale probes, "
                             "no sel_ck run, and only the hold figures printed")
    parser.add_argument("--timing", action="store_true",
                        help="run 1 whole, no sel_ck run: the line's figures, the stale and flux windows "
                             "and the counter's sampling instant")
    args = parser.parse_args(argv)
    start = clock.monotonic()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir("tdc")
    mosfets = count_mosfets(spicerun.netlist_lines(["tdc"]))

    # run 1: FB sweep (deck tdc_line.sp holds one FB edge a REF cycle)
    sweep = [round(-0.3 + 0.1 * k, 3) for k in range(20)]
    # stale probes, each after a late FB so that the word it reads must change
    stale_probe = [-0.9, -0.8, -0.7, -0.65, -0.6, -0.55, -0.5, -0.45, -0.4, -0.35,
                   -0.25, -0.15, -0.05, 0.05]
    delays = [0.8] + sweep + ([] if args.hold else [x for d in stale_probe for x in (1.0, d)])
    if len(delays) != (1 + len(sweep) if args.hold else FB_EDGES):
        raise SystemExit(f"the line deck holds {FB_EDGES} FB edges, the sweep {len(delays)}")
    ref_rises = [2e-9 + 20e-9 * (k + 1) for k in range(len(delays))]
    fb_rises = [r + d * 1e-9 for r, d in zip(ref_rises, delays)]
    t_stop = ref_rises[-1] + 20e-9
    # crossings on the cycle of the earliest FB: its sampling pulse ends before
    # REF's edge enters the line, so no sampler is open while the edge runs
    t_cross = ref_rises[delays.index(min(delays))]
    params = {f"fb{k + 1}": f"{t:.5e}" for k, t in enumerate(fb_rises)}
    # FB edges of the deck past the run's end
    params.update({f"fb{k + 1}": f"{t_stop + 20e-9 * (k + 1):.5e}" for k in range(len(delays), FB_EDGES)})
    params.update(tcross=f"{t_cross - 1e-9:.5e}", tstop=f"{t_stop:.5e}")
    # run 2 (below) needs nothing from run 1, so its deck runs beside run 1's
    # in the full bench: two cores for the bench's length, the same core time
    pool = ThreadPoolExecutor(max_workers=1)
    norm_run = None if args.hold or args.timing else pool.submit(norm_deck, Path(folder) / "norm")
    sub1 = Path(folder) / "sweep"
    try:
        _, log = spicerun.run_deck("tdc_line.sp", sub1, params, ["tdc"])
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    mv = meas_values(log)
    time, table = read_waves(sub1 / "waves.txt")

    codes, bubbles, margins, held_errors, decode_errors = [], 0, [], 0, 0
    droop, soft, midlevel = 0.0, 0, 0
    v_ref, v_fb, v_stale = table[:, TAPS + 6], table[:, TAPS + 7], table[:, TAPS + 5]
    taps_v = table[:, :TAPS]
    rows, windows = [], []
    for k, (r, f, d) in enumerate(zip(ref_rises, fb_rises, delays)):
        t_next = (fb_rises[k + 1] if k + 1 < len(fb_rises) else t_stop) - 0.3e-9
        early = sample(time, table, f + 2e-9)
        late = sample(time, table, t_next)
        margins.append(level_margin(early[:TAPS], vdd))
        margins.append(level_margin(late[:TAPS], vdd))
        if not word_held(early[:TAPS], late[:TAPS], vdd):
            held_errors += 1
        at_rail = np.abs(early[:TAPS] - vdd / 2) > 0.4 * vdd
        droop = max(droop, float(np.max(np.abs(late[:TAPS] - early[:TAPS])[at_rail])))
        soft += int(np.sum(np.abs(late[:TAPS] - vdd / 2) < 0.4 * vdd))
        midlevel += int(np.sum(np.abs(late[:TAPS] - vdd / 2) < 0.25 * vdd))
        try:
            code, bub = decode_word(bits(late[:TAPS], vdd))
            bubbles += bub
        except DecodeError:
            code = None
            decode_errors += 1
        codes.append(code)
        # the logic's read: word and flag together at REF's rise on the ref pin
        t_ref = crossing(time, v_ref, vdd / 2, r - 0.2e-9, r + 0.5e-9)
        t_fb = crossing(time, v_fb, vdd / 2, f - 0.2e-9, f + 0.5e-9)
        if t_ref is None or t_fb is None:
            raise SystemExit(f"REF or FB edge {k} not found in the waves")
        read = sample(time, table, t_ref)
        old = sample(time, table, t_fb - 0.3e-9)[:TAPS]
        changing = word_changing(read[:TAPS], old, late[:TAPS], vdd)
        flagged = bool(read[TAPS + 5] > vdd / 2)
        on_old = (not changing and t_fb < t_ref
                  and not np.array_equal(bits(read[:TAPS], vdd), bits(late[:TAPS], vdd)))
        # the flag's window and the word's flux after this FB
        rise = crossing(time, v_stale, vdd / 2, t_fb - 0.1e-9, t_fb + 2e-9)
        fall = None if rise is None else crossing(time, v_stale, vdd / 2, rise, t_next, rising=False)
        flux = flux_window(time, taps_v, old, late[:TAPS], t_fb, t_next, vdd)
        windows.append((None if rise is None else rise - t_fb, None if fall is None else fall - t_fb,
                        None if flux is None else (flux[0] - t_fb, flux[1] - t_fb)))
        rows.append(dict(d=d, fb_before_ref=t_ref - t_fb, code=code, flagged=flagged,
                         changing=changing, on_old=on_old))
    stale_missed = sum(1 for x in rows if x["changing"] and not x["flagged"])
    # a flag on a read whose FB came after REF throws away a measured word
    stale_false = sum(1 for x in rows if x["flagged"] and x["fb_before_ref"] < 0)
    reads_old_word = sum(1 for x in rows if x["on_old"] and not x["flagged"])
    stale_window = [x["d"] for x in rows if x["flagged"]]
    hazard_window = [x["d"] for x in rows if x["changing"]]
    starts = [w[0] for w in windows if w[0] is not None]
    ends = [w[1] for w in windows if w[1] is not None]
    fluxes = [w[2] for w in windows if w[2] is not None]
    flag_absent = sum(1 for w in windows if w[0] is None or w[1] is None)
    leads = [w[2][0] - w[0] for w in windows if w[0] is not None and w[2] is not None]
    tails = [w[1] - w[2][1] for w in windows if w[1] is not None and w[2] is not None]

    held = [f"decode_errors = {decode_errors}", f"bubbles = {bubbles}", f"held_errors = {held_errors}",
            f"level_margin_min = {min(margins):.3f}", f"hold_droop_max_v = {droop:.4f}",
            f"soft_taps = {soft}", f"midlevel_taps = {midlevel}", f"words = {len(delays)}"]
    if args.hold:
        pool.shutdown(wait=True)
        print(f"corner: {c['name']} {c['process']} {vdd} V {c['temp']} C (hold only)")
        print("\n".join(held))
        print(f"minutes = {(clock.monotonic() - start) / 60:.2f}")
        return 0

    d_arr = np.array(delays)
    code_arr = np.array([np.nan if x is None else x for x in codes], dtype=float)
    inside = (code_arr > 0) & (code_arr < TAPS)
    if inside.sum() < 4:
        raise SystemExit("too few unsaturated codes for a fit")
    slope, intercept = np.polyfit(d_arr[inside], code_arr[inside], 1)
    tau_ps = 1e3 / slope
    inl = np.max(np.abs(code_arr[inside] - (slope * d_arr[inside] + intercept)))

    rise = np.array([mv[f"xr_{k}"] for k in range(TAPS)])
    fall = np.array([mv[f"xf_{k}"] for k in range(TAPS)])
    inl_r, dnl_r, tau_r = line_linearity(rise)
    inl_f, dnl_f, tau_f = line_linearity(fall)
    line_tau_ps = 1e12 * (tau_r + tau_f) / 2
    inl_taps = max(np.max(np.abs(inl_r)), np.max(np.abs(inl_f)))
    dnl_taps = max(np.max(np.abs(dnl_r)), np.max(np.abs(dnl_f)))

    count_reads = [r + 10e-9 for r in ref_rises[2:]]
    count_errors_1, _ = count_check(time, table, vdd, count_reads, 2e-9)

    print(f"corner: {c['name']} {c['process']} {vdd} V {c['temp']} C")
    print("d_ns  code  stale  changing  stale_ps  flux_ps  (at the read; after FB's rise)")
    for x, (st, en, fl) in zip(rows, windows):
        flag = "none" if st is None else f"{1e12 * st:.0f}..{'none' if en is None else f'{1e12 * en:.0f}'}"
        flux = "none" if fl is None else f"{1e12 * fl[0]:.0f}..{1e12 * fl[1]:.0f}"
        print(f"{x['d']:6.2f}  {x['code']}  {int(x['flagged'])}  {int(x['changing'])}  {flag}  {flux}")
    print(f"tau_ps = {tau_ps:.2f}")
    print(f"span_ns = {TAPS * tau_ps / 1e3:.4f}")
    print(f"line_tau_ps = {line_tau_ps:.2f}")
    print(f"inl_max_taps = {inl_taps:.3f}")
    print(f"dnl_max_taps = {dnl_taps:.3f}")
    print(f"inl_code_fit_max_lsb = {inl:.3f}")
    print(f"code_at_0p8ns = {codes[0]}")
    print(f"code_fit_at_0p8ns = {slope * 0.8 + intercept:.2f}")
    print(f"code_fit_at_0ns = {intercept:.2f}")
    print("\n".join(held))
    print(f"stale_missed = {stale_missed}")
    print(f"stale_false = {stale_false}")
    print(f"reads_old_word = {reads_old_word}")
    print(f"stale_flag_absent = {flag_absent}")
    if starts and ends:
        print(f"stale_start_ps = {1e12 * max(starts):.0f}")
        print(f"stale_end_ps = {1e12 * min(ends):.0f}")
    if fluxes:
        print(f"flux_start_ps = {1e12 * min(f[0] for f in fluxes):.0f}")
        print(f"flux_end_ps = {1e12 * max(f[1] for f in fluxes):.0f}")
    if leads and tails:
        print(f"stale_lead_ps = {1e12 * min(leads):.0f}")
        print(f"stale_tail_ps = {1e12 * min(tails):.0f}")
    if stale_window:
        print(f"stale_window_early_ns = {min(stale_window):.2f}")
        print(f"stale_window_late_ns = {max(stale_window):.2f}")
    if hazard_window:
        print(f"hazard_window_early_ns = {min(hazard_window):.2f}")
        print(f"hazard_window_late_ns = {max(hazard_window):.2f}")
    read_close, counter_cq = counter_timing(time, table, vdd, ref_rises, 2e-9)
    print(f"read_close_ps = {1e12 * read_close:.1f}")
    print(f"counter_cq_ps = {1e12 * counter_cq:.1f}")
    print(f"count_sample_ps = {1e12 * (read_close - counter_cq):.1f}")
    if args.timing:
        pool.shutdown(wait=True)
        print(f"mosfets = {mosfets}")
        print(f"minutes = {(clock.monotonic() - start) / 60:.2f}")
        return 0

    # run 2: normalisation with sel_ck, clk at 725 MHz (started beside run 1)
    norm_run.result()
    pool.shutdown(wait=True)
    ref2 = norm_refs()
    time2, table2 = read_waves(Path(folder) / "norm" / "waves.txt")
    words = [bits(sample(time2, table2, r + 15e-9)[:TAPS], vdd) for r in ref2]
    spacing, n_spacings = transition_spacing(words)
    count_reads2 = [r + 10e-9 for r in ref2[1:]]
    count_errors_2, counts2 = count_check(time2, table2, vdd, count_reads2, CLK_PERIOD)
    # REF's fall samples here, so the flag must be down again at each REF rise
    reads2 = [crossing(time2, table2[:, TAPS + 6], vdd / 2, r - 0.2e-9, r + 0.5e-9) for r in ref2[1:]]
    if None in reads2:
        raise SystemExit("a REF edge of the sel_ck run not found in the waves")
    stale_false_sel_ck = sum(int(sample(time2, table2, t)[TAPS + 5] > vdd / 2) for t in reads2)

    print(f"norm_spacing_taps = {spacing:.3f}")
    print(f"norm_spacings = {n_spacings}")
    print(f"norm_half_period_ps = {spacing * tau_ps:.1f}")
    print(f"ck_half_period_ps = {CK_PERIOD / 2 * 1e12:.1f}")
    print(f"norm_tau_ps = {CK_PERIOD / 2 * 1e12 / spacing:.2f}")
    print(f"norm_err_pct = {abs(spacing * tau_ps / (CK_PERIOD / 2 * 1e12) - 1) * 100:.2f}")
    print(f"count_errors = {count_errors_1 + count_errors_2}")
    print(f"count_errors_500mhz = {count_errors_1}")
    print(f"count_errors_725mhz = {count_errors_2}")
    print(f"counts_725mhz: {counts2}")
    print(f"stale_false_sel_ck = {stale_false_sel_ck}")
    print(f"mosfets = {mosfets}")
    print(f"minutes = {(clock.monotonic() - start) / 60:.2f}")
    # the figures are judged by their rows; only a failed simulation fails the run
    return 0


if __name__ == "__main__":
    sys.exit(main())
