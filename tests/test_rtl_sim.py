# ==============================================================================
# test_rtl_sim.py  --  Icarus builds and benches of the control logic
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def figures(text):
    return {m.group(1): int(m.group(2))
            for m in re.finditer(r"(?m)^(\w+) = (-?\d+)$", text)}


def run_bench(top, folder):
    """Compile one bench of tb/ with the logic and run it; its printed figures."""
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, RTL),
                    str(ROOT / "tb" / f"{top}.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            check=True)
    return figures(result.stdout)


def test_icarus_present():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"


def test_cosim_builds(tmp_path):
    output = tmp_path / "dumaq.vvp"
    subprocess.run([str(ROOT / "tb" / "build_cosim.sh"), str(output), "TRACE=1"], check=True)
    assert output.stat().st_size > 0


def test_reset_leaves_no_unknown_output(tmp_path):
    """From reset through lock, a hop and the register sweep: every output known, lock held."""
    values = run_bench("reset_tb", tmp_path)
    for name in ("unknown_outputs", "cycles", "lock_cycle", "hop_lock_cycles", "lock_drops", "sweep_changes"):
        figures_or_fail(values, name)
    assert values["unknown_outputs"] == 0
    assert values["cycles"] >= 400
    assert values["lock_cycle"] < 200, "no lock before the hop at REF cycle 200"
    assert values["lock_drops"] == 0
    assert values["sweep_changes"] == 0


def test_filter_sign_rails_and_lock(tmp_path):
    values = run_bench("filter_tb", tmp_path)
    for name in ("decode_errors", "sign_errors", "wraps", "stale_errors", "boundary_errors",
                 "window_errors", "lock_cycles"):
        assert name in values, f"{name} not printed"
    assert values["decode_errors"] == 0
    assert values["sign_errors"] == 0
    assert values["boundary_errors"] == 0          # codes 16 and 15 read +-1/2 tap exactly
    assert values["window_errors"] == 0            # codes 13 and 18 never lock
    assert values["fine_late"] > 1024
    assert values["fine_rail_high"] == 2047
    assert values["fine_rail_low"] == 0
    assert values["wraps"] == 0
    assert values["stale_errors"] == 0
    assert values["lock_cycles"] == 32


def test_filter_on_registered_gains_is_bit_exact(tmp_path):
    """Random codes, NORM and gain writes and stores, loads and gear changes: the filter on
    registered NORM x gain matches (offset x norm) x gain in every cycle (tb/gains_check.sh)."""
    values = run_bench("gains_tb", tmp_path)
    for name in ("cycles", "updates", "loads", "updates_after_change", "updates_after_gear_change",
                 "clamps_low", "clamps_high", "mismatches"):
        figures_or_fail(values, name)
    assert values["cycles"] == 200000
    assert values["updates_after_change"] > 0      # an update right after NORM or a gain changed
    assert values["updates_after_gear_change"] > 0
    assert values["loads"] > 0
    assert values["clamps_low"] > 0 and values["clamps_high"] > 0   # both rails of the integrator
    assert values["mismatches"] == 0


def figures_or_fail(values, name):
    if name not in values:
        pytest.fail(f"{name} not printed")
    return values


def test_cosim_corrects_in_ngspice(tmp_path):
    """100 ns of the behavioural loop: d_cosim loads the logic and fine answers the first code."""
    from benches.behav import run_behav

    params = run_behav.prepare(tmp_path, 1e9, 45e-6, 45e-12, "wide", 10, 100e-9)
    params["tref0"] = "10.48n"
    values, _ = run_behav.spicerun.run(run_behav.trial_deck(params), tmp_path, "short")
    assert "phase0_ps" in values
    lines = (tmp_path / "loop_trace.txt").read_text().splitlines()
    columns = lines[0].lstrip("# ").split()
    rows = [dict(zip(columns, line.split())) for line in lines[1:]]
    tracking = [(int(r["code"]), int(r["fine"])) for r in rows if r["tracking"] == "1"][1:]
    assert tracking, "the logic never reached tracking"
    code, fine = tracking[0]
    # the read is a tap boundary: code - 16 + 1/2 is never zero
    assert (2 * code - 31) * (fine - 1024) > 0, "fine moved against the phase error"
