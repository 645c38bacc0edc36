#!/usr/bin/env python3
# ==============================================================================
# make_tables.py  --  plant tables from the DCO bench and tap delay
# ==============================================================================
"""Writes model/tables/CORNER.json for the logic bench's plant.

At each corner: the dco bench (benches/dco.py) in its own run folder gives every
band at fine 0 and 2047 (band_table.csv); the bands it left without a mid-scale
point are measured at fine 1024 with the same bench's deck; the TDC step tau,
the lock point, the stale flag's and the word's flux windows, the counter's
sampling instant and divm's FB latency come from the TDC, loop and divider
benches' decks (benches/plant_timing.py); the DCO's white and flicker FM come
from the phase-noise bench (benches/dco_noise.py) at the band whose mid-scale
frequency is nearest 1 GHz, where the logic's search ends at M = 10, and the
fine code for 1 GHz in it. Each table names the command, the commit, the
hashes of the analog files it was made from, each timing figure's decks and
netlists with their hashes, and the digest of its figures (measured_sha1).
"""
import argparse
import csv
import hashlib
import json
import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco, dco_noise, loop, measure, plant_timing, spicerun  # noqa: E402
from model import loop as zloop  # noqa: E402
from model import plant  # noqa: E402

CORNERS = ("typ", "slow", "fast")
NOISE_HZ = 1e9                     # the DCO at M = 10, where the jitter row is judged
SOURCES = ("iref.spice", "dco.spice", "ckbuf.spice", "tdc.spice", "divm.spice", "latch.spice")
WATCHED = ("analog", "benches/decks")   # a table made with these changed since the commit fails its check


class TableError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Provenance
# ------------------------------------------------------------------------------
def git(*args):
    out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if out.returncode != 0:
        raise TableError(f"git {' '.join(args)} failed: {out.stderr.strip()}")
    return out.stdout.strip()


def provenance():
    changed = [line[3:] for line in git("status", "--porcelain", "--", *WATCHED).splitlines()]
    hashes = {name: hashlib.sha1((ROOT / "analog" / name).read_bytes()).hexdigest()
              for name in SOURCES if (ROOT / "analog" / name).exists()}
    decks = {str(path.relative_to(ROOT)): hashlib.sha1(path.read_bytes()).hexdigest()
             for path in sorted((ROOT / "benches" / "decks").glob("*"))}
    return dict(commit=git("rev-parse", "HEAD"), sources_changed_since_commit=changed,
                analog_sha1=hashes, decks=decks)


# ------------------------------------------------------------------------------
# Measurements at one corner
# ------------------------------------------------------------------------------
def run_dco_bench(folder, jobs):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), DUMAQ_JOBS=str(jobs))
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "dco.py")], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    (folder / "dco_bench.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise TableError(f"dco bench failed: see {folder / 'dco_bench.log'}")
    figures = spicerun.parse_values(proc.stdout)
    if "fout_lo_mhz" not in figures:
        raise TableError("dco bench printed no figures")
    return figures


def read_band_table(path):
    if not path.exists():
        raise TableError(f"{path} missing")
    rows = list(csv.DictReader(path.open()))
    if [int(r["band"]) for r in rows] != list(range(dco.BANDS)):
        raise TableError(f"{path}: bands are not 0..{dco.BANDS - 1}")
    f0 = [float(r["f_fine0_hz"]) for r in rows]
    f2 = [float(r["f_fine2047_hz"]) for r in rows]
    fm = [float(r["f_fine1024_hz"]) if r["f_fine1024_hz"] else None for r in rows]
    return f0, fm, f2


def fill_mid(folder, f0, fm, f2, vdd):
    """Mid-scale points of the bands the bench left out, with the bench's own deck."""
    missing = [b for b in range(dco.BANDS) if fm[b] is None]
    freqs = dco.measure_codes([(b, dco.FINE_MID, math.sqrt(f0[b] * f2[b])) for b in missing],
                              folder, "mid", vdd)
    for b, f in zip(missing, freqs):
        fm[b] = f
    return fm


def check(f0, fm, f2):
    for b in range(dco.BANDS):
        if not f0[b] < fm[b] < f2[b]:
            raise TableError(f"band {b}: fine 0, 1024, 2047 give {f0[b]:.4g}, {fm[b]:.4g}, {f2[b]:.4g} Hz")
    for b in range(dco.BANDS - 1):
        if not f0[b] < f0[b + 1]:
            raise TableError(f"band {b + 1} is not faster than band {b} at fine 0")


def dco_phase_noise(folder, f0, fm, f2, tau):
    """White and flicker FM at the band the search ends in for 1 GHz, at the fine code for 1 GHz."""
    table = plant.Table(f0, fm, f2, tau, "new")
    band = zloop.band_for(table, NOISE_HZ)
    fine = int(round(zloop.fine_for(table, band, NOISE_HZ)))
    if not 0 <= fine <= plant.FINE_MAX:
        raise TableError(f"band {band} does not reach {NOISE_HZ / 1e9:g} GHz (fine {fine})")
    r = dco_noise.measure(folder, band, fine)
    return dict(band=band, fine=fine, f_osc_hz=r["f_osc_hz"], white_fm=r["white_fm"],
                flicker_fm=r["flicker_fm"], l1m_dbc=round(r["l1m_dbc"], 2),
                source="benches/dco_noise.py (impulse sensitivity and .noise, schematic)")


def make(corner, run_root, jobs, command):
    os.environ["DUMAQ_CORNER"] = corner
    os.environ["DUMAQ_JOBS"] = str(jobs)
    os.environ.pop("SIGNOFF_DIR", None)
    c = spicerun.corner()
    folder = (run_root / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    before = provenance()

    # the timing first: its decks are the ones most often changed, so a failure shows early
    tau, timing = plant_timing.measure(folder / "timing", c["vdd"], jobs)
    figures = run_dco_bench(folder, jobs)
    f0, fm, f2 = read_band_table(folder / "dco" / "band_table.csv")
    fm = fill_mid(folder / "dco", f0, fm, f2, c["vdd"])
    check(f0, fm, f2)
    noise = dco_phase_noise(folder / "noise", f0, fm, f2, tau["value"])

    after = provenance()
    if after != before:
        raise TableError("the analog sources, the decks or the commit changed during the run; run again")
    del after["decks"]
    table = dict(
        corner=corner, process=c["process"], vdd=c["vdd"], temp=c["temp"],
        command=command, **after,
        made=time.strftime("%Y-%m-%d %H:%M", time.gmtime()) + " UTC",
        minutes=round((time.time() - start) / 60, 1),
        dco_bench={k: figures[k] for k in sorted(figures)},
        tau_s=tau["value"], tau_source=tau["made_by"], tau_sources=tau["sources"],
        timing=timing, dco_noise=noise, f_fine0_hz=f0, f_fine1024_hz=fm, f_fine2047_hz=f2)
    table["measured_sha1"] = plant.measured_digest(table)
    plant.load_table(table)                     # the plant takes it as it stands
    return table


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--out", default=str(ROOT / "model" / "tables"))
    parser.add_argument("--run", default=str(ROOT / "build" / "plant_tables"))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    command = " ".join(["python3", "model/make_tables.py", *sys.argv[1:]])
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corner:
        table = make(corner, Path(args.run), args.jobs, command)
        path = out / f"{corner}.json"
        path.write_text(json.dumps(table, indent=1) + "\n")
        print(f"{corner}: band 0 {table['f_fine0_hz'][0] / 1e6:.1f}..{table['f_fine2047_hz'][0] / 1e6:.1f} MHz, "
              f"band 63 {table['f_fine0_hz'][-1] / 1e6:.1f}..{table['f_fine2047_hz'][-1] / 1e6:.1f} MHz, "
              f"tau {table['tau_s'] * 1e12:.2f} ps, lock point "
              f"{table['timing']['lock_point_s']['value'] * 1e12:.1f} ps, "
              f"DCO {table['dco_noise']['l1m_dbc']:.2f} dBc/Hz at 1 MHz, "
              f"{table['minutes']} min -> {path}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (TableError, plant.TableError, spicerun.SimulationError, loop.LoopError, dco.DcoError,
            measure.MeasureError, plant_timing.TimingError, OSError) as err:
        print(f"plant tables failed: {err}", file=sys.stderr)
        sys.exit(1)
