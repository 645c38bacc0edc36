#!/usr/bin/env python3
# ==============================================================================
# flow.py  --  the control logic through OpenROAD-flow-scripts
# ==============================================================================
"""Run rtl/*.sv through the kit's stock ORFS flow for ihp-sg13g2, then time,
count and measure the routed database in one OpenROAD session.

Prints name = value lines, minutes last. Any step that fails, any report that
is missing and any figure that cannot be read fails the run."""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
FLOW     = ROOT / "flow"
DESIGN   = "dumaq_ctrl"
PLATFORM = "ihp-sg13g2"
VARIANT  = "base"

# figures that flow/report.tcl prints
REPORTED = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
            "hold_slack_fast_ns", "cells", "cell_area_um2", "die_area_um2",
            "antenna_violations", "power_mw", "power_leakage_mw",
            "power_sequential_mw", "power_combinational_mw", "power_clock_mw")

# STA gives an unconstrained endpoint a slack of 1e30 s
LARGEST = 1e6


class FlowError(Exception):
    pass


def parse_figures(text, names):
    """name = value lines of text, each name exactly once, finite and bounded."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{name} unreadable: {found[0]!r}") from None
        if not math.isfinite(value) or abs(value) > LARGEST:
            raise FlowError(f"{name} out of range: {found[0]} (no constrained path?)")
        figures[name] = value
    return figures


def route_errors(metrics_file):
    """Violations that the detailed router left, from its own metrics."""
    if not metrics_file.is_file():
        raise FlowError(f"{metrics_file.name} missing")
    metrics = json.loads(metrics_file.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"{key} missing from {metrics_file.name}")
    return int(metrics[key])


def run(command, log, env, cwd, what):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=env, cwd=cwd)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{what} exited {result.returncode} (log {log})")
    return log.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    parser.add_argument("--work", type=Path, help="work folder (default build/flow)")
    args = parser.parse_args()
    start = time.time()

    # Tools
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")

    # Fresh work folder
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    work = work.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")

    # Verilog to GDS
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={args.cores}"],
        work / "make.log", env, work, "the flow")

    # Figures of the routed database
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs    = work / "logs" / PLATFORM / DESIGN / VARIANT
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"{name} missing")
    report_env = dict(env, RESULTS=str(results), REPORTS=str(reports),
                      SDC_FILE=str(FLOW / "constraint.sdc"))
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
               work / "report.log", report_env, work, "the report session")
    figures = parse_figures(text, REPORTED)
    drc = route_errors(logs / "5_2_route.json")

    # Worst over the flow's corners
    setup = min(figures["setup_slack_slow_ns"], figures["setup_slack_fast_ns"])
    hold  = min(figures["hold_slack_slow_ns"], figures["hold_slack_fast_ns"])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {drc + int(figures['antenna_violations'])}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {int(figures['antenna_violations'])}")
    print(f"cells = {int(figures['cells'])}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    for name in ("power_mw", "power_clock_mw", "power_sequential_mw", "power_combinational_mw",
                 "power_leakage_mw"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"cores = {args.cores}")
    print(f"minutes = {(time.time() - start) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
