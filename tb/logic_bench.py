#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py  --  the logic bench: cocotb cases around the plant
# ==============================================================================
"""Builds rtl/*.sv with Icarus, runs the cases of tb/logic/ under cocotb with a
fixed seed, and prints each case's result and figure, failures = N and
minutes. Failed cases are counted; the run itself fails (non-zero exit) only
when it cannot run: a missing table, a table without the DCO's noise, a table
whose recorded netlist or deck hashes differ from the files as they stand (it
would judge the logic on blocks that are no longer there) or whose figures
differ from those its runs wrote (model/plant.py, check_sources), a build
error, a crash, or no case run.

    python3 tb/logic_bench.py [--out DIR] [--case NAME ...]
"""
import argparse
import json
import os
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import plant  # noqa: E402

SEED = 20240611
CORNERS = ("typ", "slow", "fast")


def fail(text):
    print(f"logic bench failed: {text}", file=sys.stderr)
    sys.exit(1)


def main():
    start = time.time()
    parser = argparse.ArgumentParser(description="the logic bench")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR/logic or build/logic)")
    parser.add_argument("--case", nargs="+", help="run only these cases")
    parser.add_argument("--trace", action="store_true", help="write trace_CASE.txt, a line a REF cycle")
    args = parser.parse_args()
    if args.out:
        folder = Path(args.out)
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    else:
        folder = ROOT / "build" / "logic"
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # tables: each made on the netlists and decks as they stand, with the DCO's measured noise and timing
    for corner in CORNERS:
        try:
            plant.noise_settings(plant.load_table(corner))
            plant.check_sources(corner)
        except (plant.TableError, OSError, ValueError) as err:
            fail(str(err))

    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no rtl/*.sv")
    runner = get_runner("icarus")
    log_build = folder / "build.log"
    try:
        runner.build(sources=sources, hdl_toplevel="dumaq_ctrl", build_dir=folder / "sim",
                     always=True, log_file=log_build)
    except (SystemExit, Exception) as err:  # noqa: BLE001
        fail(f"build failed ({err}); see {log_build}")

    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    xml = folder / "results.xml"
    env = dict(LOGIC_RESULTS=str(results))
    if args.trace:
        env["LOGIC_TRACE"] = str(folder)
    # the simulator's Python path is this process's
    sys.path.insert(0, str(ROOT / "tb" / "logic"))
    log_test = folder / "cases.log"
    try:
        runner.test(test_module="test_logic", hdl_toplevel="dumaq_ctrl", build_dir=folder / "sim",
                    test_dir=folder, seed=SEED, results_xml=str(xml), extra_env=env,
                    testcase=args.case, log_file=log_test)
    except SystemExit as err:
        fail(f"the simulation crashed (exit {err.code}); see {log_test}")
    except Exception as err:  # noqa: BLE001
        fail(f"the simulation did not run ({err}); see {log_test}")

    # results: cocotb's verdict per case, with the case's own line
    if not xml.exists():
        fail(f"no results file {xml}")
    lines = {}
    if results.exists():
        for text in results.read_text().splitlines():
            entry = json.loads(text)
            lines[entry["name"]] = entry
    cases = []
    for tc in ET.parse(xml).getroot().iter("testcase"):
        name = tc.get("name")
        bad = tc.find("failure") is not None or tc.find("error") is not None
        skipped = tc.find("skipped") is not None
        entry = lines.get(name)
        if entry:
            detail = entry["line"]
            why = "; ".join(entry["failures"])
        else:
            node = tc.find("failure") if tc.find("failure") is not None else tc.find("error")
            detail = "no figure (the case stopped early)"
            why = (node.get("message") or "") if node is not None else ""
            bad = True if not skipped else bad
        cases.append((name, "skip" if skipped else ("FAIL" if bad else "pass"), detail, why))
    if not cases:
        fail("no case ran")

    width = max(len(c[0]) for c in cases)
    print(f"{'case':<{width}}  result  figures")
    for name, verdict, detail, why in cases:
        print(f"{name:<{width}}  {verdict:<6}  {detail}")
        if verdict == "FAIL" and why:
            print(f"{'':<{width}}          why: {why}")
    failures = sum(1 for c in cases if c[1] != "pass")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"minutes = {(time.time() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
