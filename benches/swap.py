#!/usr/bin/env python3
# ==============================================================================
# swap.py  --  the loop closed with blocks swapped to transistors in turn
# ==============================================================================
"""Mixed loop decks: one more block on transistors at each step, the rest behavioural.

  step 1: iref and dco on transistors, ckbuf as the load on osc;
          div2, divm, counter and TDC behavioural (div2 clocked from osc)
  step 2: + div2 and four outbufs on 0.5 pF; divm, counter and TDC behavioural,
          clocked from the I buffer's tap
  step 3: + divm, clocked from the I buffer's tap; counter and TDC behavioural

The DCO code (find_code at 1 GHz), the TDC's tap delay and the bias point are
measured once in the run, and the logic is built with the presets of the
transistor loop. The behavioural TDC takes the measured tap delay, so the loop
gain is that of the transistor loop. Each step starts from a REF phase error
(a short trial run finds the first FB edge) and prints lock_us, the locked fine
range, ferr_ppm, its MOSFET count, time points and wall time.
Usage: swap.py [--folder DIR] [--steps 1 2 3] [--tstop 1.2e-6] [--phase 0.3e-9]
       swap.py --folder DIR --evaluate TAU_PS   (figures of finished steps again)
"""
import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco, loop, measure, spicerun  # noqa: E402
from benches.behav import run_behav  # noqa: E402

# ------------------------------------------------------------------------------
# Run settings
# ------------------------------------------------------------------------------
TSTOP   = 1.2e-6
TRIAL   = 220e-9
STEP    = 20e-12                 # 50 steps a DCO period
OPTIONS = "method=trap vntol=1e-4"
PHASE0  = 0.3e-9                 # REF phase error at the start (FB late)
NTAP    = loop.NTAP
CENTER  = NTAP / 2               # behavioural TDC: the lock point, the 15/16 boundary, at 16 taps
LOAD_F  = 0.5e-12                # tile clock tree on each output
TAIL    = 0.5e-6                 # closing window, locked or not

BLOCKS = {
    1: ["iref", "dco", "ckbuf"],
    2: ["iref", "dco", "ckbuf", "latch", "div2", "outbuf"],
    3: ["iref", "dco", "ckbuf", "latch", "div2", "outbuf", "divm"],
}
INSTANCES = {                    # top-level transistor instances of each step
    1: ["iref", "dco", "ckbuf"],
    2: ["iref", "dco", "div2", "outbuf", "outbuf", "outbuf", "outbuf"],
    3: ["iref", "dco", "div2", "outbuf", "outbuf", "outbuf", "outbuf", "divm"],
}
ON_TRANSISTORS = {
    1: "iref, dco (ckbuf as load)",
    2: "iref, dco, div2, 4 outbuf",
    3: "iref, dco, div2, 4 outbuf, divm",
}

DRIVEN = ["sel_ck", "rst_div", "en", "m3", "m2", "m1", "m0"] \
    + [f"f{n}" for n in range(10, -1, -1)] + [f"b{n}" for n in range(5, -1, -1)]
TAPS = [f"t{n}_d" for n in range(NTAP - 1, -1, -1)]
COUNT = [f"c{n}_d" for n in range(4, -1, -1)]
# The behavioural TDC has no stale flag: stale is held low.
BUS_IN = ["ref_d", "rst_n_d", "zero"] + COUNT + TAPS + ["zero"] * 21
BUS_OUT = ["lock_d", "sel_ck_d", "rst_div_d", "en_d", "m3_d", "m2_d", "m1_d", "m0_d"] \
    + [f"f{n}_d" for n in range(10, -1, -1)] + [f"b{n}_d" for n in range(5, -1, -1)] \
    + [f"r{n}" for n in range(15, -1, -1)]
WAVES = ("out", "fb", "ref", "lock", "rst_div", "idd")


class SwapError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def transistor_lines(step):
    """The transistor part of a step, its loads and the crossings into the digital part."""
    codes = " ".join(f"b{n}" for n in range(6)) + " " + " ".join(f"f{n}" for n in range(11))
    lines = [
        "* bias and oscillator",
        "xiref  vdd vss en pbias nbias iref",
        f"xdco   vdd vss en pbias nbias {codes} osc dco",
        "XCosc  osc vss cparasitic c=4f   $ the assembly's osc wire",
    ]
    if step == 1:
        lines += [
            "",
            "* the clock buffer as the ring's load",
            "xckbuf vdd vss osc ck ckb ckbuf",
            "XCck   ck  vss cparasitic c=20f  $ two latches' and the clock copy's gates, about 20 fF",
            "XCckb  ckb vss cparasitic c=20f  $ two latches' and the dummy's gates, about 20 fF",
            "",
            "* divider chain, behavioural, clocked from the ring",
            "aosc   [osc] [osc_d] sense",
            "xdiv2  osc_d zero i_d div2_behav",
            "xdivm  i_d rst_div_d fb_d divm_behav",
            f"xcount i_d rst_div_d ref_d {' '.join(COUNT)} count_behav",
        ]
        return lines
    lines += [
        "",
        "* quadrature divider and output buffers",
        "xdiv2  vdd vss osc di dq dib dqb ck div2",
        "xouti  vdd vss di  i  tapi  outbuf",
        "xoutq  vdd vss dq  q  tapq  outbuf",
        "xoutib vdd vss dib ib tapib outbuf",
        "xoutqb vdd vss dqb qb tapqb outbuf",
    ]
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"XCload_{phase:<2} {phase:<2} vss cparasitic c={LOAD_F:.3e}  $ tile clock tree")
    lines += [
        "XCdi   di    vss cparasitic c=6f   $ the assembly's divider-to-buffer wires",
        "XCdq   dq    vss cparasitic c=6f",
        "XCdib  dib   vss cparasitic c=6f",
        "XCdqb  dqb   vss cparasitic c=6f",
        "XCtapi tapi  vss cparasitic c=12f  $ the assembly's tap wire",
        "XCck   ck    vss cparasitic c=12f  $ the assembly's ck wire",
        "XCckt  ck    vss cparasitic c=7f   $ TDC ck pin: 5 fF of wire and about 2 fF of mux gates",
        "XCclkt tapi  vss cparasitic c=13f  $ TDC clk pin: 3 fF of wire and about 10 um of counter clock gates",
        "",
        "* the tap into the digital part",
        "atap   [tapi] [clk_d] sense",
        f"xcount clk_d rst_div_d ref_d {' '.join(COUNT)} count_behav",
    ]
    if step == 2:
        lines += [
            "XCclkm tapi  vss cparasitic c=6f   $ divm clock input: about 6 um of inverter gates",
            "xdivm  clk_d rst_div_d fb_d divm_behav",
        ]
    else:
        lines += [
            "",
            "* feedback divider",
            "xdivm  vdd vss tapi m0 m1 m2 m3 rst_div fb divm",
            "XCfb   fb    vss cparasitic c=8f   $ the assembly's fb wire",
            "XCfbt  fb    vss cparasitic c=8f   $ TDC fb pin: 5 fF of wire and about 3 um of gates",
            "afb    [fb] [fb_d] sense",
        ]
    return lines


def deck(step, vdd, tstop, ref, bias, tau, title):
    half = vdd / 2
    out = "osc" if step == 1 else "i"
    fb = "fb" if step == 3 else "fb_mon"
    lines = [f"* {title}"] + spicerun.header_lines() + spicerun.netlist_lines(BLOCKS[step]) + [
        ".include blocks.spice",
        "",
        "* supply and reference",
        f"vdd  vdd 0 {vdd}",
        "vss  vss 0 0",
        f"vref refs 0 {ref}",
        "rref refs ref 200",
        f"vrst rsts 0 pwl(0 0 0.4n 0 0.5n {vdd})",
        "",
        "* crossings",
        f".model sense adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        f".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p)",
        ".model monitor dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p)",
        "azero  zero low",
        ".model low d_pulldown",
        "asense [ref rsts] [ref_d rst_n_d] sense",
        "",
        "* logic, co-simulated",
        f"actrl  [{' '.join(BUS_IN)}] [{' '.join(BUS_OUT)}] logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["dumaq.vvp"] delay=10p',
        f"adrive [{' '.join(n + '_d' for n in DRIVEN)} lock_d] [{' '.join(DRIVEN)} lock] drive",
        "",
    ] + transistor_lines(step) + [
        "",
        "* TDC, behavioural, with the transistor line's tap delay",
        f"xtdc   ref_d fb_d {' '.join(TAPS)} tdc_behav tau={tau * 1e12:.3f}p",
    ]
    if step != 3:
        lines.append("amon   [fb_d] [fb_mon] monitor")
    lines += [
        "",
        "* preset voltages: the bias at its operating point",
        ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in sorted(bias.items())),
        f".option {OPTIONS}",
        f".save v({out}) v({fb}) v(ref) v(lock) v(rst_div) i(vdd)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {tstop:.5e} 0 {STEP:.3e}",
        f"wrdata wave.txt v({out}) v({fb}) v(ref) v(lock) v(rst_div) i(vdd)",
        "rusage traniter trantime",
        "print length(time)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Waves and figures
# ------------------------------------------------------------------------------
def read_waves(path):
    return loop.read_waves(path, WAVES)


def first_phase(waves, vdd, fb_level, tau):
    """First FB rise after the release against the first REF rise after it, less the lock point."""
    falls = measure.crossings(*waves["rst_div"], vdd / 2, rising=False)
    if len(falls) == 0:
        raise SwapError("the logic never released the divider")
    fb = measure.crossings(*waves["fb"], fb_level)
    ref = measure.crossings(*waves["ref"], vdd / 2)
    fb, ref = fb[fb > falls[0]], ref[ref > falls[0]]
    if len(fb) == 0 or len(ref) == 0:
        raise SwapError("no FB or REF edge after the divider's release")
    return fb[0] - ref[0] - CENTER * tau, loop.ref_number(ref[0])


def run_step(step, folder, vdd, ref, bias, tau, tstop, name):
    start = time.monotonic()
    try:
        _, log = spicerun.run(deck(step, vdd, tstop, ref, bias, tau, f"dumaq loop, swap step {step}"),
                              folder, name, timeout=4 * 3600)
    except subprocess.TimeoutExpired:
        raise SwapError(f"step {step} {name} ran past four hours") from None
    wall = time.monotonic() - start
    if "SORRY" in log:
        raise SwapError("the co-simulated logic stopped (vvp SORRY)")
    points = re.search(r"(?im)^\s*length\(time\)\s*=\s*([0-9.eE+]+)", log)
    waves = read_waves(Path(folder) / "wave.txt")
    return waves, (int(float(points.group(1))) if points else None), wall


def figures(step, waves, vdd, tstop):
    # step 1 has no transistor divider: the ring's own edges against 2 f_out
    f_nominal = loop.F_DCO if step == 1 else loop.F_OUT
    edges = measure.crossings(*waves["out"], vdd / 2)
    result = {"ferr_tail_ppm": measure.frequency_error_ppm(measure.window(edges, tstop - TAIL, tstop),
                                                            f_nominal)}
    t_lock, lock = waves["lock"]
    rises = measure.crossings(t_lock, lock, vdd / 2)
    if len(rises) == 0:
        return result
    lock_s = rises[0]
    lost = measure.crossings(t_lock, lock, vdd / 2, rising=False)
    result.update(lock_us=lock_s * 1e6, lock_lost=int(np.any(lost > lock_s)),
                  locked_window_us=(tstop - lock_s) * 1e6,
                  short_window=int(tstop - lock_s < 10 * loop.T_REF))
    result["ferr_ppm"] = measure.frequency_error_ppm(measure.window(edges, lock_s, tstop), f_nominal)
    return result


def trace_summary(folder, tstop):
    rows = [line.split() for line in (Path(folder) / "loop_trace.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    rows = [(float(r[0]), int(r[1]), int(r[2]), int(r[3]), int(r[4]), int(r[5])) for r in rows]
    out = {"trace_cycles": len(rows)}
    first = next((k for k, r in enumerate(rows) if r[5]), None)
    if first is not None:
        after = rows[first:]
        out["locked_fine_min"] = min(r[3] for r in after)
        out["locked_fine_max"] = max(r[3] for r in after)
        out["locked_err_max_taps"] = max(abs(r[2] - NTAP // 2 + 0.5) for r in after)
    tracking = [r for r in rows if r[1] == 3]
    if tracking:
        out["fine_min_tracking"] = min(r[3] for r in tracking)
        out["fine_max_tracking"] = max(r[3] for r in tracking)
    tail = [r for r in tracking if r[0] * 1e-9 >= tstop - TAIL]
    if tail:
        out["tail_code_min"] = min(r[2] for r in tail)
        out["tail_code_max"] = max(r[2] for r in tail)
        out["tail_fine_min"] = min(r[3] for r in tail)
        out["tail_fine_max"] = max(r[3] for r in tail)
        out["tail_narrow"] = int(all(r[4] == 0 for r in tail))
    return out


# ------------------------------------------------------------------------------
# One step
# ------------------------------------------------------------------------------
def one_step(step, base, vdd, values, bias, tau, tstop, phase, mosfets):
    folder = Path(base) / f"step{step}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(run_behav.HERE / "blocks.spice", folder / "blocks.spice")
    (folder / "divm_state.txt").write_text(run_behav.divm_states(loop.M))
    loop.build_logic(folder, values)
    fb_level = vdd / 2 if step == 3 else 0.5
    report = {"step": step, "folder": str(folder), "mosfets": mosfets}

    waves, _, wall = run_step(step, folder, vdd, loop.ref_wave(vdd, TRIAL), bias, tau, TRIAL, "trial")
    natural, first = first_phase(waves, vdd, fb_level, tau)
    shift = natural - phase
    report["trial_wall_s"] = wall
    report["ref_step_ps"] = shift * 1e12
    waves, points, wall = run_step(step, folder, vdd, loop.ref_wave(vdd, tstop, first, shift),
                                   bias, tau, tstop, "loop")
    phase0, _ = first_phase(waves, vdd, fb_level, tau)
    report.update(phase0_ps=phase0 * 1e12, wall_s=wall)
    if points is None:
        raise SwapError("ngspice printed no time-point count")
    report["timepoints"] = points
    report.update(trace_summary(folder, tstop))
    result = figures(step, waves, vdd, tstop)
    report["locked"] = int("lock_us" in result)
    report.update(result)
    return report


def evaluate(step, base, vdd, tau, tstop):
    """Figures of a finished step from its folder (no wall time: that is only known to the run)."""
    folder = Path(base) / f"step{step}"
    log = (folder / "loop.log").read_text()
    points = re.search(r"(?im)^\s*length\(time\)\s*=\s*([0-9.eE+]+)", log)
    waves = read_waves(folder / "wave.txt")
    phase0, _ = first_phase(waves, vdd, vdd / 2 if step == 3 else 0.5, tau)
    report = {"step": step, "folder": str(folder), "phase0_ps": phase0 * 1e12,
              "timepoints": int(float(points.group(1))) if points else None}
    report.update(trace_summary(folder, tstop))
    result = figures(step, waves, vdd, tstop)
    report["locked"] = int("lock_us" in result)
    report.update(result)
    return report


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=None, help="run folder (default build/runs/swap)")
    parser.add_argument("--steps", type=int, nargs="+", default=[1, 2, 3], choices=[1, 2, 3])
    parser.add_argument("--tstop", type=float, default=TSTOP)
    parser.add_argument("--phase", type=float, default=PHASE0, help="REF phase error at the start, s")
    parser.add_argument("--jobs", type=int, default=2, help="steps run side by side")
    parser.add_argument("--evaluate", type=float, metavar="TAU_PS",
                        help="only read the finished steps' folders, with the run's tap delay")
    args = parser.parse_args()

    c = spicerun.corner()
    vdd = c["vdd"]
    base = Path(args.folder) if args.folder else spicerun.run_dir("swap")
    base.mkdir(parents=True, exist_ok=True)
    print(f"corner {c['name']}: {c['process']} {vdd} V {c['temp']} C")
    if args.evaluate is not None:
        reports = [evaluate(step, base, vdd, args.evaluate * 1e-12, args.tstop) for step in args.steps]
        return show(reports, args.tstop)

    band, fine, kf, f_found = dco.find_code(loop.F_DCO, base / "sweep")
    tau = loop.tap_delay(base / "tau", vdd)
    bias = loop.bias_point(base / "bias", vdd, band, fine)
    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")
    print(f"dco_preset_mhz = {f_found / 1e6:.3f}")
    print(f"kdco_ppm = {kf * 1e6:.3f}")
    print(f"tau_ps = {tau * 1e12:.2f}")
    values = loop.presets(band, fine, kf, tau)

    text = loop.netlist_text()
    counts = {}
    for step in args.steps:
        counts[step] = sum(loop.mosfet_count(text, name) for name in INSTANCES[step])

    def job(step):
        try:
            return one_step(step, base, vdd, values, bias, tau, args.tstop, args.phase, counts[step])
        except (spicerun.SimulationError, measure.MeasureError, loop.LoopError, SwapError,
                subprocess.CalledProcessError, OSError) as err:
            return {"step": step, "error": str(err)}

    # the largest deck first, so the smaller ones share the other slot
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        reports = list(pool.map(job, sorted(args.steps, reverse=True)))

    return show(reports, args.tstop)


def show(reports, tstop):
    failed = 0
    for report in sorted(reports, key=lambda r: r["step"]):
        step = report["step"]
        print(f"# step {step}: {ON_TRANSISTORS[step]} on transistors")
        if "error" in report:
            failed += 1
            print(f"  failed: {report['error']}")
            continue
        if not report["locked"]:
            failed += 1
            print(f"  no lock within {tstop * 1e6:.2f} us")
        for name, value in report.items():
            if name in ("step",):
                continue
            shown = f"{value:.4f}" if isinstance(value, float) else value
            print(f"  step{step}_{name} = {shown}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, loop.LoopError,
            SwapError, subprocess.CalledProcessError, OSError) as err:
        print(f"swap bench failed: {err}", file=sys.stderr)
        sys.exit(1)
