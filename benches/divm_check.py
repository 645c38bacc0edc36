# ==============================================================================
# divm_check.py  --  divide-by-M count and restart latency bench
# ==============================================================================
"""Clocks divm for every M, releases rst, and checks every FB period.

Prints count_errors (wrong or missing FB periods over all M), and the latency
of the first FB edge beyond M clocks, counted from the last clock edge that
still saw rst high; its minutes last.
"""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import div_check, measure, spicerun  # noqa: E402

CLOCK_HZ = {"typ": 500e6, "slow": 600e6, "fast": 600e6}
MODULI = range(5, 11)
EDGE = 40e-12                    # as the deck's edge
RESET_CLOCKS = 8
PERIODS = 4
STEPS_A_CLOCK = 50


# ------------------------------------------------------------------------------
# Period check
# ------------------------------------------------------------------------------
def check_periods(fb_edges, clock_edges, release, modulus, periods):
    """Count wrong FB periods after release and return (errors, latency).

    The first FB edge must come modulus clocks after the last clock edge before
    release plus a latency shorter than one clock, and each later edge modulus
    clocks after the one before. A missing edge counts as an error.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 3:
        raise ValueError("too few clock edges")
    if modulus < 1 or periods < 1:
        raise ValueError("modulus and periods must be positive")
    clock = np.median(np.diff(clock_edges))
    before = clock_edges[clock_edges < release]
    if before.size == 0:
        raise ValueError("no clock edge before release")
    start = before[-1]
    early = fb_edges[(fb_edges > start - clock) & (fb_edges < release)]
    errors = early.size
    edges = fb_edges[fb_edges > release]
    if edges.size == 0:
        return errors + periods + 1, None
    latency = edges[0] - start - modulus * clock
    if not 0 < latency < clock:
        errors += 1
    spacing = np.diff(edges[:periods + 1])
    errors += int(np.sum(np.abs(spacing - modulus * clock) > clock / 4))
    errors += max(0, periods - spacing.size)
    return errors, latency


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def run_modulus(folder, vdd, clock_hz, modulus):
    """benches/decks/divm.sp at one M; the waveform table's columns."""
    period = 1 / clock_hz
    release = (RESET_CLOCKS + 0.75) * period
    params = dict(tclk=period, thigh=period / 2 - EDGE, trel=release,
                  tstop=release + (modulus * (PERIODS + 1) + 2) * period,
                  tmax=period / STEPS_A_CLOCK)
    params.update({f"vm{k}": vdd * ((modulus >> k) & 1) for k in range(4)})
    spicerun.run_deck("divm.sp", folder, params, ["latch", "divm"])
    return div_check.read_table(Path(folder) / "divm.dat")


def figures(columns, vdd, modulus):
    time = columns["time"]
    level = vdd / 2
    clock_edges = measure.crossings(time, columns["v(clk)"], level, rising=True)
    release = measure.crossings(time, columns["v(rst)"], level, rising=False)
    if release.size != 1:
        raise ValueError("rst must fall exactly once")
    fb_edges = measure.crossings(time, columns["v(fb)"], level, rising=True)
    errors, latency = check_periods(fb_edges, clock_edges, release[0], modulus, PERIODS)
    power = None
    if fb_edges.size > PERIODS:
        power = -vdd * measure.average(time, columns["i(vdiv)"], fb_edges[0], fb_edges[PERIODS])
    return errors, latency, power


def run_corner(name=None):
    if name:
        os.environ["DUMAQ_CORNER"] = name
    corner = spicerun.corner()
    clock_hz = CLOCK_HZ.get(corner["name"], 600e6)
    folders = [spicerun.run_dir(f"divm_check_{corner['name']}_m{modulus}") for modulus in MODULI]
    default = "1" if "SIGNOFF_DIR" in os.environ else "4"
    with ThreadPoolExecutor(max_workers=int(os.environ.get("DUMAQ_JOBS", default))) as pool:
        tables = list(pool.map(lambda job: run_modulus(job[0], corner["vdd"], clock_hz, job[1]),
                               zip(folders, MODULI)))
    errors = 0
    latencies = []
    powers = []
    for modulus, table in zip(MODULI, tables):
        wrong, latency, power = figures(table, corner["vdd"], modulus)
        if power is not None:
            powers.append(power)
        errors += wrong
        if latency is not None:
            latencies.append(latency)
        print(f"count_errors_m{modulus} = {wrong}")
        if latency is not None:
            print(f"latency_m{modulus}_ps = {latency * 1e12:.1f}")
    print(f"clock_mhz = {clock_hz / 1e6:.1f}")
    print(f"count_errors = {errors}")
    if len(latencies) == len(MODULI):
        print(f"latency_min_ps = {min(latencies) * 1e12:.1f}")
        print(f"latency_max_ps = {max(latencies) * 1e12:.1f}")
    if len(powers) == len(MODULI):
        print(f"power_max_uw = {max(powers) * 1e6:.1f}")


def main(argv):
    started = time.monotonic()
    for name in argv or [None]:
        if len(argv) > 1:
            print(f"# corner {name}")
        run_corner(name)
    print(f"minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
