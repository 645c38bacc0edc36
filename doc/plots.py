#!/usr/bin/env python3
# ==============================================================================
# plots.py  --  datasheet plots from bench run folders
# ==============================================================================
"""Writes doc/tuning_typ.png from a dco bench run and doc/lock_typ.png from a loop bench run.

Usage: plots.py DCO_RUN_FOLDER LOOP_RUN_FOLDER
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent


def tuning(folder):
    table = np.genfromtxt(Path(folder) / "band_table.csv", delimiter=",", names=True)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for band, low, high in zip(table["band"], table["f_fine0_hz"], table["f_fine2047_hz"]):
        ax.plot([band, band], [low / 1e6, high / 1e6], color="tab:blue", lw=2)
    ax.axhspan(500, 1000, color="tab:green", alpha=0.12, label="DCO range 500-1000 MHz")
    ax.set_xlabel("band code")
    ax.set_ylabel("DCO frequency (MHz)")
    ax.set_title("DCO bands, fine 0 to 2047 (schematic, typical corner)")
    ax.legend(loc="upper left")
    fig.tight_layout()
    fig.savefig(HERE / "tuning_typ.png")


def trace(path):
    """The logic's per-cycle trace, by its header's column names."""
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    names = lines[0].lstrip("#").split()
    rows = np.array([line.split() for line in lines[1:] if not line.startswith("#")], dtype=float)
    return dict(zip(names, rows.T))


def lock(folder):
    """Code and fine code of the whole loop's two starts, from the run folders phase/ and ferr/."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for name, label, colour in (("phase", "phase start", "tab:blue"),
                                ("ferr", "frequency start", "tab:orange")):
        path = Path(folder) / name / "loop_trace.txt"
        if not path.exists():
            continue
        rows = trace(path)
        run = rows["tracking"] > 0
        time_us = rows["time_ns"] / 1e3
        top.step(time_us[run], rows["code"][run] - 15.5, where="post", color=colour, label=label)
        bottom.step(time_us[run], rows["fine"][run], where="post", color=colour)
        first = np.nonzero(rows["lock"] > 0)[0]
        if len(first):
            for axis in (top, bottom):
                axis.axvline(time_us[first[0]], color=colour, ls="--", lw=1)
    top.set_ylabel("read, code - 16 + 1/2 (taps)")
    top.set_title("Lock from phase and frequency errors (typ, div2 extracted)", fontsize=10)
    top.legend(loc="upper right")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(HERE / "lock_typ.png")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    tuning(sys.argv[1])
    lock(sys.argv[2])
