#!/usr/bin/env python3
# ==============================================================================
# loop.py  --  the whole DUMAQ loop on transistors
# ==============================================================================
"""The loop bench: the corner's DCO code and TDC step, then the transistor loop.

The DCO is tuned to 1 GHz (M = 10, 500 MHz outputs) by a short sweep, the TDC's
tap delay is measured, and the logic is compiled with those presets. The whole
transistor assembly then runs with the logic co-simulated from a REF phase
error until it has locked and held lock. Prints lock_us, ferr_ppm, spur_dbc and
power_mw, with the MOSFET and time-step counts of the loop deck.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco, measure, spicerun  # noqa: E402
from model import loop as model  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
F_REF  = 50e6
T_REF  = 1.0 / F_REF
M      = 10
F_DCO  = 2 * M * F_REF
F_OUT  = F_DCO / 2
NTAP   = 32
CENTER = NTAP / 2 + 0.5          # taps from REF to an FB edge read as code 16
LATENCY = 0.25e-9                # the samplers' delay after FB, less than a tap's worth of it
LOAD_F = 0.5e-12                 # tile clock tree on each output

PHASE0   = 0.3e-9                # REF phase error at the start (FB late)
SETTLE   = 8                     # REF cycles from enable to the divider's release: the bias,
                                 # pulled off during the reset's nanosecond, settles in 150 ns
BIAS_NODES = {"pbias", "nbias", "xiref.rs", "xiref.su", "xdco.pgate", "xdco.ngate", "xdco.pdump"}
TSTOP    = 1.4e-6
TRIAL    = 220e-9
STEP     = 20e-12                # 50 steps a DCO period
REF_START = 1e-9                 # first REF rise, after the logic's reset; the enable follows it
OPTIONS  = "method=trap vntol=1e-4"   # 1.4 times faster than 1 uV, edges within 0.3 ps

BUS_IN = ["ref_d", "rst_n_d", "stale_d", "c4_d", "c3_d", "c2_d", "c1_d", "c0_d"] \
    + [f"t{n}_d" for n in range(NTAP - 1, -1, -1)] + ["zero"] * 21
BUS_OUT = ["lock_d", "sel_ck_d", "rst_div_d", "en_d", "m3_d", "m2_d", "m1_d", "m0_d"] \
    + [f"f{n}_d" for n in range(10, -1, -1)] + [f"b{n}_d" for n in range(5, -1, -1)] \
    + [f"r{n}" for n in range(15, -1, -1)]
DRIVEN = ["sel_ck", "rst_div", "en", "m3", "m2", "m1", "m0"] \
    + [f"f{n}" for n in range(10, -1, -1)] + [f"b{n}" for n in range(5, -1, -1)]
SENSED = ["stale", "c4", "c3", "c2", "c1", "c0"] + [f"t{n}" for n in range(NTAP - 1, -1, -1)]


class LoopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Device count of the assembly
# ------------------------------------------------------------------------------
def subcircuits(text):
    """Body lines of every .subckt in a netlist, by name (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    bodies, name = {}, None
    for line in text.splitlines():
        word = re.split(r"[$;]", line, maxsplit=1)[0].split()
        if not word or word[0].startswith("*"):
            continue
        if word[0].lower() == ".subckt":
            name = word[1].lower()
            bodies[name] = []
        elif word[0].lower().startswith(".ends"):
            name = None
        elif name is not None:
            bodies[name].append(word)
    return bodies


def mosfet_count(text, top="dumaq"):
    bodies = subcircuits(text)

    def count(name):
        total = 0
        for word in bodies[name]:
            if not word[0].lower().startswith("x"):
                continue
            cell = [w for w in word[1:] if "=" not in w][-1].lower()
            if cell in ("sg13_lv_nmos", "sg13_lv_pmos"):
                total += 1
            elif cell in bodies:
                total += count(cell)
        return total

    if top not in bodies:
        raise LoopError(f"no subcircuit {top} in the netlist")
    return count(top)


def netlist_text():
    paths = [Path(line.split(None, 1)[1]) for line in spicerun.netlist_lines()]
    return "\n".join(p.read_text() for p in paths) + (ROOT / "analog" / "dumaq.spice").read_text()


# ------------------------------------------------------------------------------
# TDC step
# ------------------------------------------------------------------------------
def tap_delay(folder, vdd):
    """Mean tap delay of the TDC line, from REF's rise and fall down taps 3 to 27."""
    deck = ["* tdc tap delay"] + spicerun.header_lines() + spicerun.netlist_lines(["tdc"]) + [
        f"vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vref refs 0 pulse(0 {vdd} 0.5n 80p 80p 4.92n 10n)",
        "rref refs ref 200",
        "vfb fb 0 0",
        "vck ck 0 0",
        "vsel sel_ck 0 0",
        "vclk clk 0 0",
        "xtdc vdd vss ref fb ck sel_ck clk " + " ".join(f"t{n}" for n in range(NTAP))
        + " c0 c1 c2 c3 c4 stale tdc",
        ".option method=trap",
        ".control", "set num_threads=1", "tran 2p 9n",
        # line nodes x3 and x27 keep the input's polarity (an even number of inversions)
        f"meas tran a_rise when v(xtdc.x3)={vdd / 2} rise=1",
        f"meas tran b_rise when v(xtdc.x27)={vdd / 2} rise=1",
        f"meas tran a_fall when v(xtdc.x3)={vdd / 2} fall=1 td=5n",
        f"meas tran b_fall when v(xtdc.x27)={vdd / 2} fall=1 td=5n",
        "let tau_ps = ((b_rise - a_rise) + (b_fall - a_fall)) / 48 * 1e12",
        "print tau_ps", ".endc", ".end"]
    values, _ = spicerun.run("\n".join(deck) + "\n", folder, "tau")
    if "tau_ps" not in values or not 5 < values["tau_ps"] < 500:
        raise LoopError("tap delay not measured")
    return values["tau_ps"] * 1e-12


# ------------------------------------------------------------------------------
# Logic presets and build
# ------------------------------------------------------------------------------
def presets(band, fine, kf, tau):
    """Reset defaults of dumaq_ctrl: codes, tau/T_REF in UQ0.20, gains in UQ14.2 LSB per REF period."""
    gains = {"GAIN_P_WIDE_RESET": model.WIDE["g"], "GAIN_I_WIDE_RESET": model.WIDE["k"],
             "GAIN_P_NARROW_RESET": model.NARROW["g"], "GAIN_I_NARROW_RESET": model.NARROW["k"]}
    values = {name: round(gain / kf * 4) for name, gain in gains.items()}
    if max(values.values()) >= 2**16:
        raise LoopError(f"DCO gain {kf * 1e6:.1f} ppm per LSB is too small for the gain registers")
    values.update(M_RESET=M, BAND_RESET=band, FINE_RESET=fine, NORM_RESET=round(tau / T_REF * 2**20),
                  CONTROL_RESET=0, SETTLE_CYCLES=SETTLE, TRACE=1)
    return values


def build_logic(folder, values):
    args = ["sh", str(ROOT / "tb" / "build_cosim.sh"), str(Path(folder) / "dumaq.vvp")]
    args += [f"{name}={value}" for name, value in values.items()]
    subprocess.run(args, check=True)


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------
def ref_wave(vdd, tstop, shift_from=None, shift=0.0):
    """REF edges at T_REF/2 + k T_REF, 80 ps ramps; edges from number shift_from on move by shift."""
    points, edge, k = ["0 0"], REF_START, 0
    ramp = 80e-12
    while edge < tstop + T_REF:
        rise = edge + (shift if shift_from is not None and k >= shift_from else 0.0)
        fall = rise + T_REF / 2
        points += [f"{rise:.6e} 0", f"{rise + ramp:.6e} {vdd}", f"{fall:.6e} {vdd}", f"{fall + ramp:.6e} 0"]
        edge += T_REF
        k += 1
    return "pwl(" + " ".join(points) + ")"


def ref_number(t):
    """Index of the REF rise at (or just after) time t, by ref_wave's numbering."""
    return int(round((t - REF_START) / T_REF))


def bias_point(folder, vdd, band, fine):
    """Bias nodes of the reference and the DCO, running at the preset code.

    Taken as the mean over the last 20 ns of a 300 ns run of the reference and
    the DCO alone: an operating point would hold the ring at its metastable
    point, whose crowbar current sets a different bias. The loop deck starts
    from these voltages, so the DCO runs near its preset frequency a few
    nanoseconds after the logic's enable instead of 150 ns.
    """
    codes = {f"b{n}": (band >> n) & 1 for n in range(6)}
    codes.update({f"f{n}": (fine >> n) & 1 for n in range(11)})
    nodes = sorted(BIAS_NODES)
    lines = ["* bias point"] + spicerun.header_lines() + spicerun.netlist_lines(["iref", "dco", "ckbuf"]) + [
        f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven en 0 pwl(0 0 1n 0 1.05n {vdd})"]
    lines += [f"v{name} {name} 0 {vdd * level}" for name, level in codes.items()]
    lines += ["xiref vdd vss en pbias nbias iref",
              "xdco vdd vss en pbias nbias " + " ".join(f"b{n}" for n in range(6)) + " "
              + " ".join(f"f{n}" for n in range(11)) + " osc dco",
              "xload vdd vss osc ck ckb ckbuf",
              f".option {OPTIONS}",
              ".control", "set num_threads=1", f"tran {STEP:.3e} 300n 0 {STEP:.3e}"]
    lines += [f"meas tran bias_{n} avg v({node}) from=280n to=300n" for n, node in enumerate(nodes)]
    lines += ["print " + " ".join(f"bias_{n}" for n in range(len(nodes))), ".endc", ".end"]
    values, _ = spicerun.run("\n".join(lines) + "\n", folder, "bias")
    found = {node: values[f"bias_{n}"] for n, node in enumerate(nodes) if f"bias_{n}" in values}
    if set(found) != BIAS_NODES:
        raise LoopError(f"bias point lacks {sorted(BIAS_NODES - set(found))}")
    return found


def deck(vdd, tstop, ref, bias, title="dumaq loop on transistors"):
    half = vdd / 2
    lines = [f"* {title}"] + spicerun.header_lines() + spicerun.netlist_lines() + [
        f".include {ROOT / 'analog' / 'dumaq.spice'}",
        "",
        "* supply and reference",
        f"vdd  vdd 0 {vdd}",
        "vss  vss 0 0",
        f"vref refs 0 {ref}",
        "rref refs ref 200",
        f"vrst rsts 0 pwl(0 0 0.1n 0 0.15n {vdd})",
        "",
        "* logic, co-simulated",
        "azero zero low",
        ".model low d_pulldown",
        f"asense [ref rsts {' '.join(SENSED)}] [ref_d rst_n_d {' '.join(n + '_d' for n in SENSED)}] sense",
        f".model sense adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)",
        f"actrl [{' '.join(BUS_IN)}] [{' '.join(BUS_OUT)}] logic",
        '.model logic d_cosim simulation="ivlng" sim_args=["dumaq.vvp"] delay=10p',
        f"adrive [{' '.join(n + '_d' for n in DRIVEN)} lock_d] [{' '.join(DRIVEN)} lock] drive",
        f".model drive dac_bridge(out_low=0 out_high={vdd} out_undef={half} t_rise=50p t_fall=50p)",
        "",
        "* the assembly and its loads",
        "xtop vdd vss ref en " + " ".join(f"b{n}" for n in range(6)) + " "
        + " ".join(f"f{n}" for n in range(11)) + " m0 m1 m2 m3 rst_div sel_ck i q ib qb fb "
        + " ".join(f"t{n}" for n in range(NTAP)) + " c0 c1 c2 c3 c4 stale dumaq",
    ]
    for phase in ("i", "q", "ib", "qb"):
        lines.append(f"XCload_{phase} {phase} vss cparasitic c={LOAD_F:.3e}")
    lines += [
        "",
        "",
        "* preset voltages: the bias at its operating point",
        ".ic " + " ".join(f"v(xtop.{node})={value:.5f}" for node, value in sorted(bias.items())),
        f".option {OPTIONS}",
        ".save v(i) v(fb) v(ref) v(lock) v(rst_div) i(vdd)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.3e} {tstop:.5e} 0 {STEP:.3e}",
        "wrdata loop.txt v(i) v(fb) v(ref) v(lock) v(rst_div) i(vdd)",
        "rusage traniter trantime",
        "print length(time)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(path, names=("i", "fb", "ref", "lock", "rst_div", "idd")):
    """wrdata columns: time and value for each vector, by name."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as err:
        raise LoopError(f"unreadable waveforms {path}: {err}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or len(data) < 100:
        raise LoopError(f"waveform file {path} has the wrong shape {data.shape}")
    t = data[:, 0]
    keep = np.concatenate(([True], np.diff(t) > 0))
    return {name: (t[keep], data[keep, 2 * n + 1]) for n, name in enumerate(names)}


def release_time(waves, vdd):
    falls = measure.crossings(*waves["rst_div"], vdd / 2, rising=False)
    if len(falls) == 0:
        raise LoopError("the logic never released the divider")
    return falls[0]


def first_phase(waves, vdd, tau):
    """FB's first rise after the release against the first REF rise after the release.

    Less the estimated lock point, so a positive phase means FB late. Returns the
    phase and the number of that REF rise, the first that a shift may move
    without moving the release itself.
    """
    release = release_time(waves, vdd)
    fb = measure.crossings(*waves["fb"], vdd / 2)
    ref = measure.crossings(*waves["ref"], vdd / 2)
    fb = fb[fb > release]
    ref = ref[ref > release]
    if len(fb) == 0 or len(ref) == 0:
        raise LoopError("no FB or REF edge after the divider's release")
    return fb[0] - ref[0] - (CENTER * tau - LATENCY), ref_number(ref[0])


def locked_phase(waves, vdd, start, stop):
    """Mean FB-after-REF delay over a window: the loop's own lock point."""
    fb = measure.window(measure.crossings(*waves["fb"], vdd / 2), start, stop)
    ref = measure.crossings(*waves["ref"], vdd / 2)
    delays = [f - ref[ref < f][-1] for f in fb if np.any(ref < f)]
    if len(delays) < 5:
        raise LoopError("fewer than five FB edges in the locked window")
    return float(np.mean(delays)), float(np.std(delays))


def run_loop(folder, vdd, ref, bias, tstop, name):
    values, log = spicerun.run(deck(vdd, tstop, ref, bias), folder, name, timeout=4 * 3600)
    steps = re.search(r"(?im)^\s*Transient iterations\s*=\s*(\d+)", log)
    points = re.search(r"(?im)^\s*length\(time\)\s*=\s*([0-9.eE+]+)", log)
    if "SORRY" in log:
        raise LoopError("the co-simulated logic stopped (vvp SORRY)")
    waves = read_waves(Path(folder) / "loop.txt")
    return waves, (int(float(points.group(1))) if points else None), (int(steps.group(1)) if steps else None)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(waves, vdd, tstop):
    t_lock, lock = waves["lock"]
    rises = measure.crossings(t_lock, lock, vdd / 2)
    if len(rises) == 0:
        return None
    lock_s = rises[0]
    if np.any(measure.crossings(t_lock, lock, vdd / 2, rising=False) > lock_s):
        raise LoopError("lock was lost after it was first declared")
    if tstop - lock_s < 10 * T_REF:
        raise LoopError("fewer than ten REF cycles of locked window")
    edges = measure.window(measure.crossings(*waves["i"], vdd / 2), lock_s, tstop)
    ferr = measure.frequency_error_ppm(edges, F_OUT)
    spur = measure.spur_dbc(edges, F_REF)
    t, idd = waves["idd"]
    power = -measure.average(t, idd, lock_s, tstop) * vdd
    return dict(lock_us=lock_s * 1e6, ferr_ppm=abs(ferr), ferr_signed_ppm=ferr,
                spur_dbc=spur, power_mw=power * 1e3, locked_window_us=(tstop - lock_s) * 1e6)


def trace_summary(folder, tau):
    rows = [line.split() for line in (Path(folder) / "loop_trace.txt").read_text().splitlines()
            if line and not line.startswith("#")]
    rows = [(float(r[0]), int(r[1]), int(r[2]), int(r[3]), int(r[4]), int(r[5])) for r in rows]
    locked = [r for r in rows if r[5]]
    out = {"trace_cycles": len(rows)}
    if locked:
        out["locked_fine_min"] = min(r[3] for r in locked)
        out["locked_fine_max"] = max(r[3] for r in locked)
        out["locked_err_max_taps"] = max(abs(r[2] - NTAP // 2) for r in locked)
    return out


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tstop", type=float, default=TSTOP)
    parser.add_argument("--phase", type=float, default=PHASE0, help="REF phase error at the start, s")
    args = parser.parse_args()

    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir("loop")
    print(f"corner {c['name']}: {c['process']} {vdd} V {c['temp']} C")

    band, fine, kf, f_found = dco.find_code(F_DCO, folder / "sweep")
    tau = tap_delay(folder / "tau", vdd)
    print(f"dco_band = {band}")
    print(f"dco_fine = {fine}")
    print(f"dco_preset_mhz = {f_found / 1e6:.3f}")
    print(f"kdco_ppm = {kf * 1e6:.3f}")
    print(f"tau_ps = {tau * 1e12:.2f}")

    mosfets = mosfet_count(netlist_text())
    print(f"mosfets = {mosfets}")

    build_logic(folder, presets(band, fine, kf, tau))

    # The DCO starts on the logic's enable, itself on a REF edge, so moving REF
    # moves everything. Instead REF steps in phase at the first read: a short
    # run finds the first FB edge, and the full run shifts REF from that edge on.
    bias = bias_point(folder / "bias", vdd, band, fine)
    waves, _, _ = run_loop(folder, vdd, ref_wave(vdd, TRIAL), bias, TRIAL, "trial")
    natural, first = first_phase(waves, vdd, tau)
    shift = natural - args.phase
    waves, points, steps = run_loop(folder, vdd, ref_wave(vdd, args.tstop, first, shift), bias,
                                    args.tstop, "loop")
    phase0, _ = first_phase(waves, vdd, tau)
    print(f"ref_step_ps = {shift * 1e12:.1f}")
    if points is None:
        raise LoopError("ngspice printed no time-point count")
    print(f"timepoints = {points}")
    if steps is not None:
        print(f"iterations = {steps}")
    for name, value in trace_summary(folder, tau).items():
        print(f"{name} = {value}")

    result = figures(waves, vdd, args.tstop)
    if result is None:
        print(f"the loop did not lock within {args.tstop * 1e6:.2f} us; no lock figures", file=sys.stderr)
        return
    for name, value in result.items():
        print(f"{name} = {value:.4f}")

    # the phase error at the start, against the lock point the loop settled to
    delay, spread = locked_phase(waves, vdd, result["lock_us"] * 1e-6, args.tstop)
    print(f"locked_delay_ps = {delay * 1e12:.1f}")
    print(f"locked_delay_spread_ps = {spread * 1e12:.1f}")
    print(f"phase0_ps = {(phase0 + CENTER * tau - LATENCY - delay) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, LoopError,
            subprocess.CalledProcessError, OSError) as err:
        print(f"loop bench failed: {err}", file=sys.stderr)
        sys.exit(1)
