#!/usr/bin/env python3
# ==============================================================================
# phase_shares.py  --  quadrature error shared out by block
# ==============================================================================
"""The clock-buffer bench under mismatch, one block at a time.

Runs benches/decks/ckbuf.sp with the kit's mismatch models at fixed seeds
(1 to N, as signoff numbers its samples). In each group only the named
blocks' MOSFETs draw mismatch; the others carry the kit's own switch
mm_ok=0 in a copy of their netlist in the run folder. The circuit itself is
the committed one. Prints, for each group, the sigma and worst of the
quadrature error at the buffers and at div2's ports, of each spacing and of
the CK duty, as a Markdown table.

Usage: phase_shares.py [--samples 30] [--groups all ckbuf latch div2 outbuf outbuf:XMs1]
       (corner from DUMAQ_CORNER, DUMAQ_TEMP and DUMAQ_VDD; DUMAQ_JOBS runs)
"""
import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import div_check, spicerun  # noqa: E402

GROUPS = {
    "all":    ["ckbuf", "latch", "div2", "outbuf"],
    "ckbuf":  ["ckbuf"],
    "latch":  ["latch"],
    "div2":   ["div2"],          # div2's own devices: CK copy and its dummy
    "outbuf": ["outbuf"],
}
FIGURES = ["quad_err_ps", "quad_ports_ps", "spacing_iq_ps", "spacing_qib_ps",
           "spacing_ibqb_ps", "spacing_qbi_ps", "ck_duty_pct", "duty_min_pct", "duty_max_pct"]


def group_blocks(group):
    """A group's blocks, and the device-name pattern within them ("outbuf:XMs1" for one stage)."""
    name, _, pattern = group.partition(":")
    return GROUPS[name], re.compile(pattern or "XM")


def netlist_copy(folder, group):
    """The blocks' netlists, MOSFETs outside the group with mm_ok=0."""
    matched, pattern = group_blocks(group)
    lines = []
    for block in div_check.BLOCKS:
        for line in (ROOT / "analog" / f"{block}.spice").read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            if name.startswith("XM") and not (block in matched and pattern.match(name)):
                body, _, comment = line.partition("$")
                line = body.rstrip() + " mm_ok=0" + (f"  ${comment}" if comment else "")
            lines.append(line)
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return [f".include {path}"]


def sample(folder, group, seed):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spicerun.div2_start(folder)
    spicerun.run_deck(div_check.DECK, folder, dict(tstop=div_check.STOP, tmax=div_check.BENCH_STEP),
                      header=spicerun.header_lines(seed), netlist=netlist_copy(folder, group))
    return div_check.figures(div_check.read_table(folder / "ckbuf.dat"), spicerun.corner()["vdd"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--groups", nargs="+", default=list(GROUPS),
                        help="blocks, or BLOCK:PATTERN for the devices whose names start so")
    args = parser.parse_args()
    c = spicerun.corner()
    base = spicerun.run_dir(f"phase_shares_{c['name']}_{c['temp']:g}C_{c['vdd']:g}V")
    started = time.time()
    jobs = [(g, s) for g in args.groups for s in range(1, args.samples + 1)]
    workers = int(os.environ.get("DUMAQ_JOBS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: sample(base / f"{job[0].replace(':', '_')}_{job[1]}", job[0], job[1]),
                                jobs))
    print(f"# {c['name']}: {c['process']} {c['vdd']} V {c['temp']} C, seeds 1 to {args.samples}, "
          f"schematic, benches/phase_shares.py, {(time.time() - started) / 60:.1f} minutes")
    print("| mismatch in | " + " | ".join(FIGURES) + " |")
    print("|---|" + "---|" * len(FIGURES))
    for group in args.groups:
        rows = [r for (g, _), r in zip(jobs, results) if g == group]
        cells = []
        for name in FIGURES:
            v = np.array([r[name] for r in rows])
            if name.startswith("quad"):
                cells.append(f"{np.median(v):.1f} / {v.max():.1f}")
            elif name.startswith("spacing"):
                cells.append(f"{v.std():.2f}")
            elif name == "duty_min_pct":
                cells.append(f"{v.min():.2f}")
            elif name == "duty_max_pct":
                cells.append(f"{v.max():.2f}")
            else:
                cells.append(f"{v.min():.2f} to {v.max():.2f}")
        print(f"| {group} | " + " | ".join(cells) + " |")
    print("# quad: median / worst; spacing: sigma over the samples; duty: worst; CK duty: range")
    return 0


if __name__ == "__main__":
    sys.exit(main())
