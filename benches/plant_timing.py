#!/usr/bin/env python3
# ==============================================================================
# plant_timing.py  --  the plant's timing, measured on the blocks' decks
# ==============================================================================
"""The timing that the logic's plant (model/plant.py) takes from its table.

At the corner in force, each figure from the decks named beside it:

  tau_s         the TDC's tap delay                    loop_tau.sp (the loop bench's)
  lock_point_s  FB after REF where the code turns      loop_code.sp, a vernier of FB delays
                from 15 to 16                          (the loop bench's lock point)
  stale_flag_s  the stale flag's latest rise and       tdc_line.sp (the TDC bench's run 1,
                earliest fall after FB's rise          benches/tdc_check.py --timing)
  flux_s        the word's first tap to move and       tdc_line.sp
                last to settle after FB's rise
  t_count_s     the counter's sampling instant after   tdc_line.sp: the read pulse's fall
                REF's rise, against the I rise         less the counter's clock-to-output
  t_fb_s        FB's rise after the I rise that        divm.sp at M = 10 (the divider
                ends its count                         bench's latency)

Every figure is recorded with the sha1 of each deck and netlist that made it,
so that a table made from them fails its check once one of them changes
(model/plant.py, check_sources). Used by model/make_tables.py for the
committed tables and by benches/model.py for its own run's table.
"""
import hashlib
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import divm_check, loop, spicerun  # noqa: E402

DECKS = "benches/decks"
# the files each figure comes from, from the project's root
SOURCES = {
    "tau_s": (f"{DECKS}/loop_tau.sp", "analog/tdc.spice"),
    "lock_point_s": (f"{DECKS}/loop_tau.sp", f"{DECKS}/loop_code.sp", "analog/tdc.spice"),
    "stale_flag_s": (f"{DECKS}/tdc_line.sp", "analog/tdc.spice"),
    "flux_s": (f"{DECKS}/tdc_line.sp", "analog/tdc.spice"),
    "t_count_s": (f"{DECKS}/tdc_line.sp", "analog/tdc.spice"),
    "t_fb_s": (f"{DECKS}/divm.sp", "analog/divm.spice", "analog/latch.spice"),
}
MADE_BY = {
    "tau_s": "benches/loop.py tap_delay: REF's rise and fall down taps 3 to 27",
    "lock_point_s": "benches/loop.py lock_point: 25 FB delays a quarter tap apart, decoded as the logic does",
    "stale_flag_s": "benches/tdc_check.py --timing: stale_start_ps, stale_end_ps over every FB edge",
    "flux_s": "benches/tdc_check.py --timing: flux_start_ps, flux_end_ps over every FB edge",
    "t_count_s": "benches/tdc_check.py --timing: count_sample_ps = read_close_ps - counter_cq_ps",
    "t_fb_s": "benches/divm_check.py at M = 10: the first FB beyond M clocks after the release",
}
TDC_FIGURES = ("stale_start_ps", "stale_end_ps", "flux_start_ps", "flux_end_ps", "count_sample_ps")


class TimingError(RuntimeError):
    pass


def sha1(name):
    return hashlib.sha1((ROOT / name).read_bytes()).hexdigest()


def hashes(key):
    """{file: sha1} of the decks and netlists that the figure key comes from."""
    return {name: sha1(name) for name in SOURCES[key]}


# ------------------------------------------------------------------------------
# The measurements
# ------------------------------------------------------------------------------
def tdc_line(folder):
    """The TDC bench's run 1 (benches/tdc_check.py --timing) in folder; its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "tdc_check.py"), "--timing"], cwd=ROOT,
                          env=env, capture_output=True, text=True)
    (folder / "tdc_check.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise TimingError(f"the TDC bench's line run failed: see {folder / 'tdc_check.log'}")
    figures = spicerun.parse_values(proc.stdout)
    missing = [name for name in TDC_FIGURES if name not in figures]
    if missing:
        raise TimingError(f"the TDC bench's line run printed no {', '.join(missing)}: "
                          f"see {folder / 'tdc_check.log'}")
    return figures


LINE_KEYS = ("stale_flag_s", "flux_s", "t_count_s")   # the figures of the TDC's line deck


def committed(keys, corner=None, tables=ROOT / "model" / "tables"):
    """The corner's committed table where it holds the figures keys as their decks make them now, or None.

    Only where the table was made at this corner's process, supply and
    temperature, its figures are those its runs wrote (measured_sha1), and
    each key's decks and netlists (SOURCES) are as they stand: the same deck
    on the same netlists gives the same figures, so the model bench need not
    run it again.
    """
    from model import plant
    c = corner or spicerun.corner()
    path = Path(tables) / f"{c['name']}.json"
    if not path.exists():
        return None
    data = json.loads(path.read_text())
    if (data.get("process"), data.get("vdd"), data.get("temp")) != (c["process"], c["vdd"], c["temp"]):
        return None
    if data.get("measured_sha1") != plant.measured_digest(data):
        return None
    timing = dict(data.get("timing") or {})
    if "tau_s" in data:
        timing["tau_s"] = dict(value=data["tau_s"], sources=data.get("tau_sources"))
    if any(key not in timing or timing[key].get("sources") != hashes(key) for key in keys):
        return None
    return timing


def committed_line(corner=None, tables=ROOT / "model" / "tables"):
    """The line deck's figures (tdc_line.sp, 6 to 7 minutes of a core) from the committed table, or None."""
    timing = committed(LINE_KEYS, corner, tables)
    if timing is None:
        return None
    ps = 1e12
    stale, flux = timing["stale_flag_s"]["value"], timing["flux_s"]["value"]
    return dict(stale_start_ps=stale[0] * ps, stale_end_ps=stale[1] * ps, flux_start_ps=flux[0] * ps,
                flux_end_ps=flux[1] * ps, count_sample_ps=timing["t_count_s"]["value"] * ps)


def committed_step(corner=None, tables=ROOT / "model" / "tables"):
    """(tau, lock point), s, from the committed table (loop_tau.sp and loop_code.sp's vernier, about
    5 minutes of a core), or None."""
    timing = committed(("tau_s", "lock_point_s"), corner, tables)
    return None if timing is None else (timing["tau_s"]["value"], timing["lock_point_s"]["value"])


def committed_fb(corner=None, tables=ROOT / "model" / "tables"):
    """t_fb, s, divm's latency at M = 10 (divm.sp), from the committed table, or None."""
    timing = committed(("t_fb_s",), corner, tables)
    return None if timing is None else timing["t_fb_s"]["value"]


def tdc_step(folder, vdd, parts=1):
    """(tau, lock point): the loop bench's tap-delay deck, then its vernier about the estimate."""
    tau, estimate = loop.tap_delay(Path(folder) / "tau")
    return tau, loop.lock_point(Path(folder) / "code", vdd, tau, estimate, parts=parts)


def divm_latency(folder, vdd):
    """divm's FB rise after the I rise that ends its count, at M = 10 (the divider bench's deck)."""
    clock = divm_check.CLOCK_HZ.get(spicerun.corner()["name"], 600e6)
    table = divm_check.run_modulus(folder, vdd, clock, 10)
    errors, latency, _ = divm_check.figures(table, vdd, 10)
    if errors or latency is None:
        raise TimingError(f"divm at M = 10: {errors} count errors, latency {latency}")
    return latency


def figure(key, value):
    return dict(value=value, made_by=MADE_BY[key], sources=hashes(key))


def assemble(tau, lock_point, line, t_fb):
    """(tau figure, timing) as a table records them, from the three measurements."""
    ps = 1e-12
    timing = dict(
        lock_point_s=figure("lock_point_s", lock_point),
        stale_flag_s=figure("stale_flag_s", [line["stale_start_ps"] * ps, line["stale_end_ps"] * ps]),
        flux_s=figure("flux_s", [line["flux_start_ps"] * ps, line["flux_end_ps"] * ps]),
        t_count_s=figure("t_count_s", line["count_sample_ps"] * ps),
        t_fb_s=figure("t_fb_s", t_fb))
    return figure("tau_s", tau), timing


def measure(folder, vdd, jobs=2):
    """Every figure at the corner in force, up to jobs simulations side by side.

    Returns (tau figure, timing): each figure as dict(value, made_by, sources).
    """
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=max(1, min(3, jobs))) as pool:
        line = pool.submit(tdc_line, folder / "tdc")
        step = pool.submit(tdc_step, folder / "step", vdd, 2 if jobs >= 3 else 1)
        divm = pool.submit(divm_latency, folder / "divm", vdd)
        tau, lock_point = step.result()
        return assemble(tau, lock_point, line.result(), divm.result())


def main():
    c = spicerun.corner()
    tau, timing = measure(spicerun.run_dir("plant_timing"), c["vdd"],
                          int(os.environ.get("DUMAQ_JOBS", "2")))
    print(f"corner: {c['name']} {c['process']} {c['vdd']} V {c['temp']} C")
    print(f"tau_ps = {tau['value'] * 1e12:.2f}")
    for key, fig in timing.items():
        value = fig["value"]
        if isinstance(value, list):
            print(f"{key[:-2]}_start_ps = {value[0] * 1e12:.1f}")
            print(f"{key[:-2]}_end_ps = {value[1] * 1e12:.1f}")
        else:
            print(f"{key[:-2]}_ps = {value * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
