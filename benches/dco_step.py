# ==============================================================================
# dco_step.py  --  DCO frequency response to fine-code steps
# ==============================================================================
"""Steps of the fine code at band 53 (near 1 GHz at typ), at the corner in force.

With --linearity it measures the fine DAC's local gain instead (see linearity()).

Each step holds code A for HOLD_NS, then changes to code B with real edges, and
the DCO output is timed period by period. Printed for each step: the final
frequency change, the time after which the frequency stays within 20 % of it,
and the largest deviation after 3 ns and the overshoot, as shares of the step.
The figures step_settle_ns and step_overshoot_pct are the worst of the steps
the bench resolves. The period-by-period frequency carries a numerical ripple
of some 30 ppm (the time grid beating with the period); a step whose ripple,
three standard deviations in the settled tail, exceeds 20 % of its change is
printed as unresolved, with its mean over 3 to 13 ns, and counted in
step_unresolved instead.
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import dco, measure, spicerun  # noqa: E402

BAND = 53
STEPS = [("up40", 1393, 1433), ("down40", 1433, 1393),
         ("carry1024", 1023, 1024), ("carry1408", 1407, 1408)]
HOLD_NS = 30.0
AFTER_NS = 60.0
FINAL_NS = 15.0          # the final frequency: mean over the last FINAL_NS
BEFORE_NS = 15.0         # the starting frequency: mean over BEFORE_NS before the step
AVERAGE_PERIODS = 2      # frequency over this many periods ending at each edge
TOLERANCE = 0.2
STEP_PS = 10.0
EDGE_PS = 40.0
GAIN_CODES = tuple(range(0, 2048, 256)) + (2047,)   # the local gain is judged at these
GAIN_SPAN = 128                                     # over +-GAIN_SPAN codes about each
GAIN_M = (5, 7, 10)                                 # at the bands these M use
F_REF = 50e6


def deck(a, b, wave):
    vdd = spicerun.corner()["vdd"]
    t0 = HOLD_NS * 1e-9
    lines = ["* dco fine step", *spicerun.header_lines(),
             *spicerun.netlist_lines(["iref", "dco", "ckbuf"]),
             ".option method=trap", "",
             "Vdd    vdd   0  {vdd}",
             "Ven    en    0  {vdd}",
             "Xiref  vdd 0 en pbias nbias iref",
             "Xdco   vdd 0 en pbias nbias b0 b1 b2 b3 b4 b5",
             "+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 osc dco",
             "Xload  vdd 0 osc ck ckb ckbuf",
             "Cck    ck   0 10f",
             "Cckb   ckb  0 10f"]
    for k in range(6):
        lines.append(f"Vb{k}    b{k}  0  dc {vdd * ((BAND >> k) & 1):.3f}")
    # the code bits through 200 ohm with 40 ps edges, as from a register
    edge = EDGE_PS * 1e-12
    for k in range(11):
        va = vdd * ((a >> k) & 1)
        vb = vdd * ((b >> k) & 1)
        lines.append(f"Vf{k}    sf{k} 0  pwl(0 {va:.3f} {t0:.5g} {va:.3f} {t0 + edge:.5g} {vb:.3f})")
        lines.append(f"Rf{k}    sf{k} f{k} 200")
    stop = (HOLD_NS + AFTER_NS) * 1e-9
    step = STEP_PS * 1e-12
    lines += [".ic v(xdco.n1)=0", ".control", "set wr_singlescale", "set wr_vecnames=false",
              f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {wave} v(ck) v(xdco.pgate) v(xdco.ngate)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def period_frequency(path, vdd):
    """Edge times and the frequency over the AVERAGE_PERIODS ending at each."""
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 100:
        raise measure.MeasureError(f"{path}: empty or truncated waveform")
    edges = measure.crossings(data[:, 0], data[:, 1], vdd / 2, rising=True)
    n = AVERAGE_PERIODS
    if len(edges) < 4 * n + 10:
        raise measure.MeasureError(f"{path}: too few periods")
    return edges[n:], n / (edges[n:] - edges[:-n]), data[-1, 0]


def analyse(path, hold_path, vdd):
    times, freq, t_end = period_frequency(path, vdd)
    hold_times, hold_freq, _ = period_frequency(hold_path, vdd)
    t0 = HOLD_NS * 1e-9
    f_hold = np.interp(times, hold_times, hold_freq)
    freq = freq - f_hold + f_hold[times <= t0][-1]
    before = freq[(times > t0 - BEFORE_NS * 1e-9) & (times <= t0)]
    final = freq[times > t_end - FINAL_NS * 1e-9]
    if len(before) < 5 or len(final) < 5:
        raise measure.MeasureError(f"{path}: too few periods to average")
    f_a, f_b = before.mean(), final.mean()
    delta = f_b - f_a
    after = times > t0
    share = (freq[after] - f_b) / delta      # deviation from the final, in steps
    ta = times[after] - t0
    outside = np.abs(share) > TOLERANCE
    settle = ta[outside].max() * 1e9 if outside.any() else 0.0
    late = ta > 3e-9
    worst = np.abs(share[late]).max()
    overshoot = max(0.0, share.max())
    noise = np.std(share[times[after] > t_end - FINAL_NS * 1e-9])
    mean_early = share[(ta > 3e-9) & (ta <= 13e-9)].mean()
    return dict(f_a=f_a, delta=delta, settle=settle, worst=worst, overshoot=overshoot, noise=noise,
                mean_early=mean_early, series=(ta, freq[after]))


def local_gains(codes, freqs):
    """Gain per LSB relative to f at each of GAIN_CODES, over +-GAIN_SPAN (one-sided at the ends)."""
    f = dict(zip(codes, freqs))
    gains = []
    for c in GAIN_CODES:
        lo, hi = max(0, c - GAIN_SPAN), min(dco.FINE_MAX, c + GAIN_SPAN)
        if hi == c:
            lo = max(x for x in f if x < c)
        gains.append((f[hi] - f[lo]) / (hi - lo) / f[c])
    return np.array(gains)


def linearity():
    """The fine DAC's local gain per LSB at nine codes in the bands that M = 5, 7 and 10 use.

    Each band is the one whose mid-scale frequency lies nearest 2 M f_REF (the
    code search of benches/dco.py). The DCO runs at every GAIN_SPAN code of the
    band and at full scale (benches/decks/dco_code.sp); the gain at each judged
    code is the slope over +-GAIN_SPAN codes about it (one-sided at the ends),
    relative to its frequency. Prints each
    band's gains and their worst ratio to the band's mean, and the worst over
    the bands as fine_gain_dev_pct (|gain / mean - 1|, percent).
    """
    t0 = time.time()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir("dco_linearity")
    codes = sorted(set(range(0, 2048, GAIN_SPAN)) | {dco.FINE_MAX})
    worst = 0.0
    print(f"# corner {c['name']}, schematic; local gain over +-{GAIN_SPAN} codes, ppm per LSB")
    for m in GAIN_M:
        band, _, _, f_meas = dco.find_code(2 * m * F_REF, folder / f"find_m{m}")
        freqs = dco.measure_codes([(band, code, f_meas) for code in codes], folder, f"m{m}", vdd)
        if np.any(np.diff(freqs) <= 0):
            print(f"# M = {m}, band {band}: the fine curve is not monotonic over these codes")
        gains = local_gains(codes, freqs)
        dev = np.abs(gains / gains.mean() - 1.0) * 100
        worst = max(worst, float(dev.max()))
        print(f"# M = {m}, band {band}: f {freqs[0] / 1e6:.2f} to {freqs[-1] / 1e6:.2f} MHz "
              f"({(freqs[-1] / freqs[0] - 1) * 100:.2f} %), gains "
              + " ".join(f"{g * 1e6:.1f}" for g in gains) + f", mean {gains.mean() * 1e6:.2f}")
        print(f"fine_gain_dev_pct_m{m} = {dev.max():.1f}")
    print(f"fine_gain_dev_pct = {worst:.1f}")
    print(f"minutes = {(time.time() - t0) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--linearity", action="store_true", help="the fine DAC's local gain instead")
    if parser.parse_args().linearity:
        linearity()
        return
    vdd = spicerun.corner()["vdd"]
    folder = spicerun.run_dir("dco_step")
    jobs = []
    for name, a, b in STEPS:
        for run, code in ((name, b), (name + "_hold", a)):
            (folder / f"{run}.txt").unlink(missing_ok=True)
            jobs.append((deck(a, code, f"{run}.txt"), folder, run))
    spicerun.run_many(jobs, int(os.environ.get("DUMAQ_JOBS", "2")))
    settles, overshoots, unresolved = [], [], 0
    for name, a, b in STEPS:
        r = analyse(folder / f"{name}.txt", folder / f"{name}_hold.txt", vdd)
        resolved = 3 * r["noise"] <= TOLERANCE
        if resolved:
            settles.append(r["settle"])
            overshoots.append(r["overshoot"] * 100)
        else:
            unresolved += 1
        print(f"# {name:<10} {a}->{b}: f {r['f_a'] / 1e6:.3f} MHz, change {r['delta'] / 1e3:+.1f} kHz, "
              f"within 20 % after {r['settle']:.2f} ns, worst after 3 ns {r['worst'] * 100:.1f} %, "
              f"overshoot {r['overshoot'] * 100:.1f} %, ripple {r['noise'] * 100:.1f} % rms, "
              f"mean over 3 to 13 ns {r['mean_early'] * 100:.1f} %" + ("" if resolved else ", unresolved"))
        ta, f = r["series"]
        for t_ns in (1, 2, 3, 5, 10, 20, 40):
            k = np.searchsorted(ta, t_ns * 1e-9)
            if k < len(f):
                print(f"#   {t_ns:3d} ns  {(f[k] - r['f_a']) / r['delta'] * 100:7.1f} % of the step")
    if settles:
        print(f"step_settle_ns = {max(settles):.2f}")
        print(f"step_overshoot_pct = {max(overshoots):.1f}")
    print(f"step_unresolved = {unresolved}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, dco.DcoError) as err:
        print(f"dco_step bench failed: {err}", file=sys.stderr)
        sys.exit(1)
    except measure.MeasureError as err:
        print(f"dco_step bench could not measure: {err}", file=sys.stderr)
        sys.exit(1)
