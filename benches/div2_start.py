#!/usr/bin/env python3
# ==============================================================================
# div2_start.py  --  the drawn duty corrector's settled nodes, as the benches' start
# ==============================================================================
"""Writes benches/decks/div2_start_drawn.json (make div2-start).

For each process, supply and temperature at which a bench runs the drawn
div2, the clock-buffer bench's deck (benches/decks/ckbuf.sp) runs without
mismatch for FIRST, its corrector started at the typical figures below, and
its integrator's nodes are averaged over the last 48 ns (the deck's own
.meas lines in div2_start_drawn.inc); a second run of SECOND started there
must move them by under DRIFT, or no table is written. Needs the extracted
div2 (DUMAQ_DIV2). The benches start every run there, so that a mismatch
sample's corrector settles from its own offset alone.
"""
import hashlib
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import div_check, spicerun  # noqa: E402

# (corner, supply, temperature): the three corners and the crossings at which
# the clock-buffer bench's rows run (signoff/dumaq.toml)
CONDITIONS = [("typ", 1.20, 27), ("slow", 1.14, 125), ("fast", 1.26, -40),
              ("slow", 1.14, -40), ("fast", 1.14, 125)]
TYPICAL = dict(div2_vc=0.68, div2_o1=0.616, div2_m=0.609)   # the first start, typical corner
FIRST = 240e-9            # the corrector settles within 180 ns at slow from the typical start
SECOND = 96e-9
DRIFT = 0.005             # V
SOURCES = ("layout/div2.py", "analog/div2.spice", "analog/ckbuf.spice", "analog/latch.spice")


def end_values(log):
    """The .meas lines 'div2_*_end = value from= ... to= ...' of a run's log."""
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"(?m)^(div2_\w+_end)\s*=\s*([-+0-9.eE]+)", log)}


def settle(args):
    """One condition: the first run from TYPICAL, the second from its end."""
    name, vdd, temp = args
    os.environ.update(DUMAQ_CORNER=name, DUMAQ_VDD=str(vdd), DUMAQ_TEMP=str(temp))
    os.environ.pop("SIGNOFF_CORNER", None)
    c = spicerun.corner()
    values = dict(TYPICAL)
    ends = []
    for k, stop in enumerate((FIRST, SECOND)):
        folder = spicerun.run_dir(f"div2_start/{name}_{vdd:g}_{temp:g}/run{k + 1}")
        spicerun.div2_start(folder, values)
        _, log = spicerun.run_deck(div_check.DECK, folder, dict(tstop=stop, tmax=div_check.BENCH_STEP),
                                   div_check.BLOCKS)
        found = end_values(log)
        missing = [n for n in spicerun.DIV2_START_NODES if f"{n}_end" not in found]
        if missing:
            raise spicerun.SimulationError(f"{folder}: the deck printed no {', '.join(missing)}_end")
        ends.append({n: found[f"{n}_end"] for n in spicerun.DIV2_START_NODES})
        values = ends[-1]
    drift = max(abs(ends[1][n] - ends[0][n]) for n in spicerun.DIV2_START_NODES)
    entry = dict(process=c["process"], vdd=vdd, temp=temp, **{n: round(v, 4) for n, v in ends[1].items()})
    return entry, drift


def source_hashes():
    """The drawing's and the schematics' hashes: the table belongs to these."""
    return {name: hashlib.sha1((ROOT / name).read_bytes()).hexdigest() for name in SOURCES}


def main():
    if not spicerun.div2_drawn():
        sys.exit("div2_start: DUMAQ_DIV2 must name the extracted div2 (make div2-start)")
    with ProcessPoolExecutor(max_workers=int(os.environ.get("DUMAQ_JOBS", "3"))) as pool:
        results = list(pool.map(settle, CONDITIONS))
    bad = [(e, d) for e, d in results if d > DRIFT]
    for entry, drift in results:
        print(f"{entry['process']} {entry['vdd']} V {entry['temp']} C: vc {entry['div2_vc']:.4f} "
              f"o1 {entry['div2_o1']:.4f} m {entry['div2_m']:.4f}, second run moved {drift * 1e3:.1f} mV")
    if bad:
        sys.exit(f"div2_start: {len(bad)} condition(s) still moved over {DRIFT * 1e3:.0f} mV; no table written")
    table = {"generated_by": "benches/div2_start.py (make div2-start); do not edit",
             "sources_sha1": source_hashes(),
             "entries": [entry for entry, _ in results]}
    spicerun.DIV2_START_TABLE.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {spicerun.DIV2_START_TABLE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
