#!/usr/bin/env python3
# ==============================================================================
# dco_start.py  --  DCO frequency settling after en rises
# ==============================================================================
"""The DCO's start-up at the code for 1 GHz, at the corner in force.

Two runs of benches/decks/dco_start.sp: the start-up run (en low at the
operating point, rising at T_EN) and the settled run (en high throughout, so
the operating point holds every bias node at its final value). The frequency
of the start-up run, over AVERAGE periods ending at each rising edge of CK,
is compared with the settled run's. settle_100ppm_ns is the time from en's
edge after which it stays within 100 ppm; tail_ppm is its error over the last
TAIL_NS, so that a tail still moving at the end of the run shows.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import dco, measure, spicerun  # noqa: E402

T_EN = 5e-9              # en's edge in the start-up run
START_NS = 1000.0        # start-up run after the edge
SETTLED_NS = 100.0       # settled run
SETTLED_SKIP_NS = 10.0   # its first part, while the ring leaves the held node
STEPS_PER_PERIOD = 50
AVERAGE = 16             # periods in each frequency reading: ripple of a few ppm
TOLERANCE_PPM = 100.0
TAIL_NS = 100.0


def run(folder, params, ven0, stop):
    folder = Path(folder)
    (folder / "dco_start.dat").unlink(missing_ok=True)
    p = dict(params, ven0=f"{ven0:.3f}", ten=f"{T_EN:.4g}", tstop=f"{stop:.6g}",
             tmax=f"{1e-9 / STEPS_PER_PERIOD:.4g}")
    return folder, p


def read(path):
    path = Path(path)
    if not path.exists():
        raise measure.MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    names = [n.lower() for n in lines[0].split()]
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 100:
        raise measure.MeasureError(f"{path}: empty or truncated waveform")
    return {n: data[:, i] for i, n in enumerate(names)}


def running_frequency(w, vdd):
    edges = measure.crossings(w["time"], w["v(ck)"], vdd / 2, rising=True)
    if len(edges) < 3 * AVERAGE:
        raise measure.MeasureError("too few CK periods: the DCO did not start")
    return edges[AVERAGE:], AVERAGE / (edges[AVERAGE:] - edges[:-AVERAGE])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    dco.add_code_arguments(parser)
    args = parser.parse_args()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir("dco_start")
    band, fine = dco.chosen_code(args, folder)
    bits = {k: f"{v:.3f}" for k, v in dco.bit_levels(band, fine, vdd).items()}
    jobs = [run(folder / "start", bits, 0.0, T_EN + START_NS * 1e-9),
            run(folder / "settled", bits, vdd, SETTLED_NS * 1e-9)]
    text = (ROOT / "benches" / "decks" / "dco_start.sp").read_text()
    for sub, p in jobs:
        sub.mkdir(parents=True, exist_ok=True)
        spicerun.bench_include(sub, p, blocks=dco.blocks())
    spicerun.run_many([(text, sub, "dco_start") for sub, _ in jobs], 2)

    ws = read(folder / "settled" / "dco_start.dat")
    t_s, f_s = running_frequency(ws, vdd)
    f_final = float(np.mean(f_s[t_s > SETTLED_SKIP_NS * 1e-9]))
    w = read(folder / "start" / "dco_start.dat")
    t, f = running_frequency(w, vdd)
    err = (f / f_final - 1.0) * 1e6
    outside = np.abs(err) > TOLERANCE_PPM
    t_end = w["time"][-1]
    settle = (t[outside].max() - T_EN) * 1e9 if outside.any() else (t[0] - T_EN) * 1e9
    tail = err[t > t_end - TAIL_NS * 1e-9]
    print(f"# band {band}, fine {fine}, corner {c['name']}, schematic")
    print(f"# settled run: {f_final / 1e6:.4f} MHz; readings over {AVERAGE} periods")
    for t_ns in (50, 100, 150, 200, 250, 300, 400, 600, 800):
        k = np.searchsorted(t, T_EN + t_ns * 1e-9)
        if k < len(t):
            print(f"#   {t_ns:4d} ns after en  {err[k]:+9.1f} ppm")
    for name in ("v(pbias)", "v(nbias)", "v(xdco.pgate)", "v(xdco.ngate)"):
        print(f"# {name} {np.interp(T_EN + 300e-9, w['time'], w[name]):.5f} V at 300 ns, "
              f"{w[name][-1]:.5f} V at the end, {ws[name][-1]:.5f} V settled")
    print(f"f_final_mhz = {f_final / 1e6:.4f}")
    print(f"settle_100ppm_ns = {settle:.1f}")
    print(f"tail_ppm = {np.mean(tail):.1f}")
    if settle > START_NS - TAIL_NS:
        print("# not settled within the run", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, OSError) as err:
        print(f"dco_start bench failed: {err}", file=sys.stderr)
        sys.exit(1)
