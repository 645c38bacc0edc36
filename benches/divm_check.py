# ==============================================================================
# divm_check.py  --  divide-by-M count and restart latency bench
# ==============================================================================
"""Clocks divm for every M, releases rst, and checks every FB period.

Prints count_errors (wrong or missing FB periods over all M), and the latency
of the first FB edge beyond M clocks, counted from the last clock edge that
still saw rst high.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import div_check, measure, spicerun  # noqa: E402

CLOCK_HZ = {"typ": 500e6, "slow": 600e6, "fast": 600e6}
MODULI = range(5, 11)
EDGE = 40e-12
SOURCE_OHMS = 200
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
def deck(vdd, clock_hz, modulus, table):
    period = 1 / clock_hz
    release = (RESET_CLOCKS + 0.75) * period
    stop = release + (modulus * (PERIODS + 1) + 2) * period
    width = period / 2 - EDGE
    bits = [(modulus >> k) & 1 for k in range(4)]
    lines = [f"* divm at M = {modulus}"]
    lines += spicerun.header_lines()
    lines += spicerun.netlist_lines(["latch", "divm"])
    lines += [
        ".option method=trap",
        "Vdiv   vddd 0 {vdd}",
        "Vload  vddl 0 {vdd}",
        f"Vclk   clks 0 pulse(0 {vdd} 0 {EDGE} {EDGE} {width} {period})",
        f"Rclk   clks clk {SOURCE_OHMS}",
        f"Vrst   rsts 0 pwl(0 {vdd} {release} {vdd} {release + EDGE} 0)",
        f"Rrst   rsts rst {SOURCE_OHMS}",
    ]
    for k, bit in enumerate(bits):
        lines += [f"Vm{k}    ms{k} 0 {vdd * bit}", f"Rm{k}    ms{k} m{k} 1k"]
    lines += ["Xdut   vddd 0 clk m0 m1 m2 m3 rst fb divm"]
    lines += div_check.small_inverter("fbload", "fb", "vddl")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop} 0 {period / STEPS_A_CLOCK}",
        f"wrdata {table} v(clk) v(rst) v(fb) i(vdiv)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", release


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
    jobs = []
    for modulus in MODULI:
        folder = spicerun.run_dir(f"divm_check_{corner['name']}_m{modulus}")
        text, _ = deck(corner["vdd"], clock_hz, modulus, "divm.dat")
        jobs.append((text, folder, "divm"))
    spicerun.run_many(jobs)
    errors = 0
    latencies = []
    powers = []
    for modulus, (_, folder, _) in zip(MODULI, jobs):
        wrong, latency, power = figures(div_check.read_table(Path(folder) / "divm.dat"), corner["vdd"], modulus)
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
    for name in argv or [None]:
        if len(argv) > 1:
            print(f"# corner {name}")
        run_corner(name)


if __name__ == "__main__":
    main(sys.argv[1:])
