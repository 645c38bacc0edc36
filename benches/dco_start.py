#!/usr/bin/env python3
# ==============================================================================
# dco_start.py  --  DCO frequency drift after enable and after a band change
# ==============================================================================
"""The DCO's drift at the code for 1 GHz, at the corner in force.

Two runs of benches/decks/dco_start.sp, side by side:

  enable  en low at the operating point, rising at T_EN; the code held.
  band    en high from the operating point, the band one below the code's
          until T_BAND, then the code's band (a hop's last band step).

Each run's frequency is read over AVERAGE periods ending at each rising edge
of CK. Its reference is the same run's own late window: the mean of the
readings that lie in the last LATE_NS. The drift is the worst |f/f_late - 1|
over the readings that start at least SKIP_NS after the event and end by
WINDOW_NS after it. Prints drift_enable_ppm, drift_band_ppm and minutes.
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import dco, measure, spicerun  # noqa: E402

T_EN = 5e-9              # en's edge in the enable run
T_BAND = 100e-9          # the band's edge in the band run
SKIP_NS = 200.0          # the drift is judged from here after the event
WINDOW_NS = 2000.0       # to here
LATE_NS = 200.0          # the reference: mean frequency over the run's last LATE_NS
STEPS_PER_PERIOD = 50
AVERAGE = 32             # periods in each frequency reading: ripple of a few ppm
TRACE_NS = (100, 200, 300, 500, 700, 1000, 1500, 1900)
COLUMNS = ("v(ck)", "v(xdco.pgate)", "v(xdco.ngate)", "v(xdco.vmid)", "v(xdco.p15)", "v(xdco.p14)")


def params(fine_bits, band_from, band_to, vdd, ven0, t_band, t_stop):
    p = {k: v for k, v in fine_bits.items() if k.startswith("vf")}
    before = dco.bit_levels(band_from, 0, vdd)
    after = dco.bit_levels(band_to, 0, vdd)
    p.update({f"vb{k}": before[f"vb{k}"] for k in range(6)})
    p.update({f"vc{k}": after[f"vb{k}"] for k in range(6)})
    p.update(ven0=ven0, ten=T_EN, tband=t_band, tstop=t_stop, tmax=1e-9 / STEPS_PER_PERIOD)
    return {k: f"{v:.6g}" for k, v in p.items()}


def read(path):
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = [n.lower() for n in lines[0].split()]
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise measure.MeasureError(f"{path}: empty or truncated waveform")
    w = {n: data[:, i] for i, n in enumerate(names)}
    missing = [c for c in ("time",) + COLUMNS if c not in w]
    if missing:
        raise measure.MeasureError(f"{path}: no column {missing[0]}")
    return w


def drift(w, vdd, t_event):
    """Readings (start, end, f) and the worst |f/f_late - 1| in ppm over the judged window."""
    edges = measure.crossings(w["time"], w["v(ck)"], vdd / 2, rising=True)
    if len(edges) < 10 * AVERAGE:
        raise measure.MeasureError("too few CK periods: the DCO did not run")
    start, end = edges[:-AVERAGE], edges[AVERAGE:]
    f = AVERAGE / (end - start)
    t_end = w["time"][-1]
    if edges[-1] < t_event + WINDOW_NS * 1e-9 - 5e-9:
        raise measure.MeasureError("the run ended before the judged window did")
    late = start >= t_end - LATE_NS * 1e-9
    judged = (start >= t_event + SKIP_NS * 1e-9) & (end <= t_event + WINDOW_NS * 1e-9)
    if np.count_nonzero(late) < 20 or np.count_nonzero(judged) < 100:
        raise measure.MeasureError("too few readings in the late or the judged window")
    f_late = float(np.mean(f[late]))
    err = (f / f_late - 1.0) * 1e6
    return start, err, f_late, float(np.max(np.abs(err[judged])))


def report(name, w, start, err, f_late, worst, t_event):
    print(f"# {name}: f_late {f_late / 1e6:.4f} MHz (mean over the last {LATE_NS:.0f} ns), "
          f"worst {worst:.1f} ppm from {SKIP_NS:.0f} to {WINDOW_NS:.0f} ns")
    for t_ns in TRACE_NS:
        k = np.searchsorted(start, t_event + t_ns * 1e-9)
        if k < len(start):
            print(f"#   {t_ns:5d} ns after  {err[k]:+8.1f} ppm")
    t = w["time"]
    for name_v in COLUMNS[1:]:
        at = []
        for lo in (t_event + 200e-9, t_event + 1000e-9, t[-1] - 50e-9):
            pick = (t >= lo) & (t < lo + 50e-9)
            at.append(np.trapezoid(w[name_v][pick], t[pick]) / (t[pick][-1] - t[pick][0]))
        print(f"#   {name_v} mean over 50 ns: {at[0]:.5f} V at 200 ns, {at[1]:.5f} V at 1 us, "
              f"{at[2]:.5f} V at the end")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    dco.add_code_arguments(parser)
    parser.add_argument("--from-band", type=int, help="band before the step (default: one below)")
    args = parser.parse_args()
    t0 = time.time()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir("dco_start")
    band, fine = dco.chosen_code(args, folder)
    band_from = band - 1 if args.from_band is None else args.from_band
    if not 0 <= band_from < dco.BANDS or band_from == band:
        raise dco.DcoError(f"no band step from {band_from} to {band}")
    bits = dco.bit_levels(band, fine, vdd)
    stop_en = T_EN + WINDOW_NS * 1e-9 + 10e-9
    stop_band = T_BAND + WINDOW_NS * 1e-9 + 10e-9
    jobs = {"enable": params(bits, band, band, vdd, 0.0, stop_en, stop_en),
            "band": params(bits, band_from, band, vdd, vdd, T_BAND, stop_band)}
    text = (ROOT / "benches" / "decks" / "dco_start.sp").read_text()
    for name, p in jobs.items():
        sub = folder / name
        sub.mkdir(parents=True, exist_ok=True)
        (sub / "dco_start.dat").unlink(missing_ok=True)
        spicerun.bench_include(sub, p, blocks=dco.blocks())
    default = "1" if "SIGNOFF_DIR" in os.environ else "2"
    spicerun.run_many([(text, folder / name, "dco_start") for name in jobs],
                      int(os.environ.get("DUMAQ_JOBS", default)))

    print(f"# band {band}, fine {fine} (band step from {band_from}), corner {c['name']}, schematic")
    figures = {}
    for name, t_event in (("enable", T_EN), ("band", T_BAND)):
        w = read(folder / name / "dco_start.dat")
        start, err, f_late, worst = drift(w, vdd, t_event)
        report(name, w, start, err, f_late, worst, t_event)
        figures[name] = worst
    print(f"drift_enable_ppm = {figures['enable']:.1f}")
    print(f"drift_band_ppm = {figures['band']:.1f}")
    print(f"minutes = {(time.time() - t0) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, OSError, ValueError) as err:
        print(f"dco_start bench failed: {err}", file=sys.stderr)
        sys.exit(1)
