#!/usr/bin/env python3
# ==============================================================================
# run_behav.py  --  behavioural loop runs with the logic co-simulated
# ==============================================================================
"""Lock of the DUMAQ loop on behavioural blocks.

Each case sets the stand-ins (f0, Kf, tau), the logic's presets and the initial
phase or frequency error, runs loop_behav.sp in its own folder and prints
'name = value' lines. Usage: run_behav.py FOLDER [CASE ...].
"""
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from benches import spicerun  # noqa: E402

T_REF = 20e-9
NTAP = 32

# ------------------------------------------------------------------------------
# Loop gains per REF cycle (relative frequency per REF period of error)
# ------------------------------------------------------------------------------
GAINS = {"wide": (0.35, 0.05), "narrow": (0.16, 0.004)}
GEAR_CONTROL = {"auto": 0b000, "narrow": 0b001, "wide": 0b011}


REGISTERS = {"CONTROL": 0x0, "DIVIDE": 0x1, "BAND": 0x2, "FINE_PRESET": 0x3, "NORM": 0x4,
             "GAIN_P_WIDE": 0x5, "GAIN_I_WIDE": 0x6, "GAIN_P_NARROW": 0x7, "GAIN_I_NARROW": 0x8,
             "SETTLE": 0xC}
BYPASS = 1 << 4

# Host writes take one REF cycle each, CONTROL the last, so SETTLE outlasts them.
SETTLE = 10


def presets(kf, tau, fine=1024, m=10, band=32, gear="auto", settle=SETTLE):
    """Register writes of the host for a DCO of gain kf and a TDC of step tau."""
    (p_wide, i_wide), (p_narrow, i_narrow) = GAINS["wide"], GAINS["narrow"]
    return [
        ("DIVIDE", m),
        ("BAND", band),
        ("FINE_PRESET", fine),
        ("NORM", round(tau / T_REF * 2**20)),
        ("GAIN_P_WIDE", round(p_wide / kf * 4)),
        ("GAIN_I_WIDE", round(i_wide / kf * 4)),
        ("GAIN_P_NARROW", round(p_narrow / kf * 4)),
        ("GAIN_I_NARROW", round(i_narrow / kf * 4)),
        ("SETTLE", settle),
        ("CONTROL", GEAR_CONTROL[gear] | BYPASS),
    ]


def divm_states(m):
    """State table of the divide-by-M stand-in: first FB rise M clocks after release."""
    high = m // 2
    lead = high
    lines = ["* state output input -> next"]
    for state in range(lead):
        following = state + 1 if state < lead - 1 else lead + high
        lines.append(f"{state} 0s 1 -> {following}")
    for step in range(m):
        level = "1s" if step < high else "0s"
        lines.append(f"{lead + step} {level} 1 -> {lead + (step + 1) % m}")
    return "\n".join(lines) + "\n"


def build_logic(folder, writes):
    """Compile the co-simulation wrapper and write its host's register writes."""
    lines = [f"{REGISTERS[name]:x} {value:04x}  # {name}" for name, value in writes]
    (Path(folder) / "host_writes.txt").write_text("\n".join(lines) + "\n")
    args = [str(ROOT / "tb" / "build_cosim.sh"), str(Path(folder) / "dumaq.vvp"), "TRACE=1"]
    subprocess.run(args, check=True)


def deck_text(params):
    """loop_behav.sp with its .param lines replaced."""
    text = (HERE / "loop_behav.sp").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param\s+{name}\s*=.*$", f".param {name:<8} = {value}", text)
        if count != 1:
            raise KeyError(name)
    return text


def run_case(folder, fcenter=1e9, kf=45e-6, tau=45e-12, phase=0.0, offset=0.0,
             gear="auto", m=10, band=32, tstop=2.005e-6, tref0=None):
    """One run: DCO at fcenter*(1+offset) for the logic's fcenter, REF shifted by phase."""
    folder = Path(folder)
    params = prepare(folder, fcenter * (1 + offset), kf, tau, gear, m, tstop, band)
    if tref0 is None:
        tref0 = calibrate(folder, params, phase)
    params["tref0"] = f"{tref0 * 1e9:.4f}n"
    try:
        values, _ = spicerun.run(deck_text(params), folder, "loop_behav")
    except spicerun.SimulationError:
        log = (folder / "loop_behav.log").read_text()
        if re.search(r"meas tran lock_s .* failed", log):
            raise spicerun.SimulationError(f"no lock before tstop in {folder}") from None
        raise
    values.update(trace_summary(folder / "loop_trace.txt", tau))
    values["tref0_ns"] = tref0 * 1e9
    return values


def prepare(folder, fcenter, kf, tau, gear, m, tstop, band=32):
    """Blocks, divider table and compiled logic in the run folder; the deck's parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(HERE / "blocks.spice", folder / "blocks.spice")
    (folder / "divm_state.txt").write_text(divm_states(m))
    build_logic(folder, presets(kf, tau, m=m, band=band, gear=gear))
    return {"fcenter": fcenter, "kf": kf, "fine0": 1024,
            "tau": f"{tau * 1e12:.3f}p", "tstop": tstop}


def calibrate(folder, params, phase, base=10.48e-9):
    """REF start giving the wanted first-edge phase, from one short run.

    Moving REF moves the release edge with it while the DCO's edges stay, so
    the first FB edge's phase moves by minus the shift, wrapping by one DCO
    period. A shift of whole DCO periods changes nothing, so one trial is
    enough when the wanted phase lies in the reachable period.
    """
    trial = dict(params, tref0=f"{base * 1e9:.4f}n")
    values, _ = spicerun.run(trial_deck(trial), Path(folder), "calibrate")
    return base + (values["phase0_ps"] - phase * 1e12) * 1e-12


def trial_deck(params):
    """Short deck: no lock is expected, so its measures are only the first edge.

    It runs at least to the first FB edge after the host's writes and SETTLE.
    """
    first_edge = 10.48e-9 + (SETTLE + 3) * T_REF
    text = deck_text(dict(params, tstop=max(float(params["tstop"]), first_edge)))
    keep = ("release_s", "fb1_s", "ref1_s", "center_ps", "phase0_ps")
    lines = []
    for line in text.splitlines():
        word = line.split()
        if word[:1] == ["meas"] and word[2] not in keep:
            continue
        if word[:1] == ["let"] and word[1] not in keep + ("tref_period",):
            continue
        if word[:1] == ["print"]:
            line = "print phase0_ps"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_trace(path):
    """Trace rows as dicts, by the header's column names."""
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise KeyError(f"{path} has no header line")
    names = lines[0][1:].split()
    for name in ("time_ns", "code", "fine", "wide", "lock", "tracking"):
        if name not in names:
            raise KeyError(f"{path} has no column {name}")
    return [dict(zip(names, (float(x) for x in line.split()))) for line in lines[1:]]


def trace_summary(path, tau):
    """Per-REF-cycle codes: cycles to lock, error and fine spread once locked."""
    rows = read_trace(path)
    tracking = [r for r in rows if r["tracking"]]
    locked = [r for r in tracking if r["lock"]]
    summary = {"trace_cycles": len(tracking)}
    if tracking:
        # the logic reads a tap boundary: code - 16 + 1/2 taps
        errors = [r["code"] - NTAP // 2 + 0.5 for r in tracking[1:]]
        summary["code_first"] = tracking[1]["code"] if errors else -1
        summary["err_max_taps"] = max(abs(e) for e in errors) if errors else -1
        narrow = [r["time_ns"] for r in tracking if r["wide"] == 0]
        if narrow:
            summary["narrow_us"] = narrow[0] / 1e3
    if locked:
        first = tracking.index(locked[0])
        after = tracking[first:]
        summary["lock_held"] = int(all(r["lock"] for r in after))
        summary["locked_err_max_taps"] = max(abs(r["code"] - NTAP // 2 + 0.5) for r in after)
        summary["locked_err_mean_taps"] = sum(r["code"] - NTAP // 2 + 0.5 for r in after) / len(after)
        summary["locked_fine_min"] = min(r["fine"] for r in after)
        summary["locked_fine_max"] = max(r["fine"] for r in after)
        summary["locked_err_rms_ps"] = (sum((r["code"] - NTAP // 2 + 0.5) ** 2 for r in after)
                                        / len(after)) ** 0.5 * tau * 1e12
    return summary


CASES = {
    "phase_plus": dict(phase=+0.3e-9),
    "phase_minus": dict(phase=-0.3e-9),
    "freq_plus": dict(offset=+0.005),
    "freq_minus": dict(offset=-0.005),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("cases", nargs="*",
                        help="CASE or CASE:GEAR, gear auto, wide or narrow (default: all)")
    parser.add_argument("--kf", type=float, default=45e-6)
    parser.add_argument("--tau", type=float, default=45e-12)
    parser.add_argument("--fcenter", type=float, default=1e9)
    parser.add_argument("--band", type=int, default=32, help="preset band (the DCO is fcenter at 32)")
    parser.add_argument("--tstop", type=float, default=2.005e-6)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_intermixed_args()

    names = args.cases or [f"{c}:{g}" for c in CASES for g in ("auto", "wide", "narrow")]
    jobs = []
    for name in names:
        case, _, gear = name.partition(":")
        jobs.append((name, dict(CASES[case], gear=gear or "auto")))

    def one(job):
        name, settings = job
        folder = Path(args.folder) / name.replace(":", "_")
        try:
            return name, folder, run_case(folder, fcenter=args.fcenter, kf=args.kf,
                                          tau=args.tau, band=args.band, tstop=args.tstop,
                                          **settings)
        except (spicerun.SimulationError, KeyError, subprocess.CalledProcessError) as error:
            return name, folder, {"error": str(error)}

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    failed = 0
    for name, folder, values in results:
        print(f"# {name}  ({folder})")
        if "error" in values or "lock_us" not in values:
            failed += 1
            print(f"  failed: {values.get('error', 'no lock')}")
            continue
        for key in ("lock_us", "release_us", "phase0_ps", "phase_end_ps", "lock_end", "fine_end",
                    "fine_min", "fine_max", "code_first", "err_max_taps", "narrow_us",
                    "lock_held", "locked_err_max_taps", "locked_fine_min",
                    "locked_fine_max", "locked_err_rms_ps"):
            if key in values:
                print(f"  {key} = {values[key]:.4g}")
    print(f"cases_failed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
