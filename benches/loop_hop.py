#!/usr/bin/env python3
# ==============================================================================
# loop_hop.py  --  the whole transistor loop through a hop or a cold start
# ==============================================================================
"""The whole transistor loop (benches/decks/loop.sp, logic co-simulated) through a hop or a cold start.

hop         The loop starts in bypass at M = 10 as a host restarting from
            stored codes would (the loop bench's host writes: preset band,
            the sweep's fine code for 1 GHz, NORM and gains from the measured
            tau and DCO gain), FB placed at the lock point at the first read.
            Once SETTLE has ended the host lifts the band's forcing, and
            after lock it writes DIVIDE = 9. The deck runs until EXTRA REF
            cycles after the relock.
cold-start  No host write at all: reset's SETTLE, the band search at M = 10,
            normalisation, gain calibration, the search for M and acquisition,
            until EXTRA REF cycles after lock.

The host writes one register a REF cycle from reset's release (tb/dumaq_cosim.sv);
the REF cycles between the wanted writes are filled with writes to the unused
address F, which the logic ignores. A hop's relock is timed from the DIVIDE
write to LOCK and, on the output's own edges, until every 1 us count of the
I phase's cycles from there to the run's end is within 100 ppm of M f_REF;
relock_us is the later of the two, against the specification's 4 us.

    python3 benches/loop_hop.py hop|cold-start [--record FILE] [--stop-us T]

--stop-us ends the run early (a short test of the target); its figures are
then those of the part that ran. Each run appends its lines, failures too,
to the record (benches/loop.py's record).
"""
import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco, loop, measure, spicerun  # noqa: E402

T_REF = loop.T_REF
M_FROM = loop.M                  # the deck's M: the locked start at 1 GHz
M_TO = 9
MAX_WRITES = 64                  # the co-simulation host's table (tb/dumaq_cosim.sv)
CONTROL_AT = 12                  # REF cycle of the write that lifts the band's forcing, after SETTLE's 10
DIVIDE_AT = 62                   # REF cycle of the DIVIDE write: lock comes at about 52 (logic bench)
EXTRA = 30                       # REF cycles run after the (re)lock
GATE = 50                        # 1 us count of the output's cycles
PPM = 100
RELOCK_US = 4.0                  # the specification's relock limit
HOP_TSTOP = (DIVIDE_AT + 1) * T_REF + loop.TREF0 + RELOCK_US * 1e-6 + EXTRA * T_REF
COLD_TSTOP = 12e-6               # 10 us to lock with margin
TRACE_NAMES = ("time_ns", "state", "code", "fine", "wide", "lock", "tracking", "band", "m")
CALIBRATION = {"COARSE", "NORMALISE", "GAIN"}


class HopError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Host writes
# ------------------------------------------------------------------------------
def padded(writes, at):
    """writes, then writes to the unused address up to REF cycle at (the next write's cycle)."""
    if len(writes) > at:
        raise HopError(f"{len(writes)} writes run past REF cycle {at}")
    return writes + [("UNUSED", 0)] * (at - len(writes))


def hop_writes(band, fine, kf, tau, m_to=M_TO, control_at=CONTROL_AT, divide_at=DIVIDE_AT):
    """The loop bench's bypass writes, CONTROL without the band's forcing, then DIVIDE at divide_at."""
    writes = loop.host_writes(band, fine, kf, tau)
    writes = padded(writes, control_at) + [("CONTROL", loop.BYPASS)]
    writes = padded(writes, divide_at) + [("DIVIDE", m_to)]
    if len(writes) > MAX_WRITES:
        raise HopError(f"{len(writes)} host writes, the host holds {MAX_WRITES}")
    return writes


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def read_trace(path):
    """The wrapper's per-cycle trace, every column."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise HopError(f"no trace {path}: {err}") from None
    return measure.read_columns(text, TRACE_NAMES)


def states_between(trace, t0, t1):
    """State names from t0 to t1, each run of one state once, in order."""
    out = []
    times = trace["time_ns"] * 1e-9
    for t, s in zip(times, trace["state"].astype(int)):
        name = loop.STATES[s] if s < len(loop.STATES) else str(s)
        if t0 <= t <= t1 and (not out or out[-1] != name):
            out.append(name)
    return out


def cycle_errors_ppm(out_edges, ref_edges, m):
    """Output cycles in each REF period between ref_edges, against m, in ppm.

    The count is reciprocal: the output's phase at each REF edge, interpolated
    between its own rising edges, so a period's count carries its fraction.
    """
    out_edges = np.asarray(out_edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if out_edges.size < 2 or ref_edges.size < 2:
        raise HopError("too few output or REF edges to count")
    if ref_edges[0] < out_edges[0] or ref_edges[-1] > out_edges[-1]:
        raise HopError("the REF edges reach beyond the output's edges")
    phase = np.interp(ref_edges, out_edges, np.arange(out_edges.size))
    return (np.diff(phase) / m - 1) * 1e6


def settled_after(errors_ppm, gate=GATE, limit=PPM):
    """REF periods until every gate's mean error ending there or later is within limit; None if never."""
    e = np.asarray(errors_ppm, dtype=float)
    if e.size < gate + 1:
        return None
    means = np.convolve(e, np.ones(gate) / gate, "valid")
    bad = np.nonzero(np.abs(means) > limit)[0]
    if bad.size and bad[-1] == means.size - 1:
        return None
    return gate + (int(bad[-1]) + 1 if bad.size else 0)


def lock_edges(trace):
    """(first lock, first fall after it, first relock after that) times, s, or None each."""
    times = trace["time_ns"] * 1e-9
    lock = trace["lock"] > 0.5
    out, want = [], True
    for t, high in zip(times, lock):
        if len(out) == 3:
            break
        if high == want:
            out.append(t)
            want = not want
    return tuple(out) + (None,) * (3 - len(out))


def trace_figures(trace, mode):
    """What the logic's own trace shows, with or without the waveforms: lock, the write and the relock."""
    locked, fall, relock = lock_edges(trace)
    times = trace["time_ns"] * 1e-9
    out = {"simulated_us": times[-1] * 1e6 if times.size else 0.0}
    if locked is not None:
        out["lock_at_us"] = locked * 1e6
    if mode == "hop" and fall is not None:
        out["write_at_us"] = fall * 1e6
        if relock is not None:
            out["relock_lock_trace_us"] = (relock - fall) * 1e6
    return out


def hop_figures(trace, waves, vdd, m_to=M_TO):
    """The hop's relock from the DIVIDE write: lock, count, states, bands."""
    locked, fall, relock = lock_edges(trace)
    if locked is None:
        raise HopError("no lock before the DIVIDE write")
    if fall is None:
        raise HopError("lock never fell: the DIVIDE write was not taken")
    level = vdd / 2
    ref = measure.crossings(*waves["ref"], level, rising=True)
    # the write is taken at the REF rise that the fall follows
    t_write = ref[ref <= fall + 1e-12][-1]
    times = trace["time_ns"] * 1e-9
    before = trace["band"][times < t_write][-1]
    out = {"lock_us_start": (locked - loop.TREF0) * 1e6, "write_us": (t_write - loop.TREF0) * 1e6,
           "band_before": int(before)}
    if relock is None:
        out["states"] = ">".join(states_between(trace, t_write, times[-1]))
        return out, [f"no relock by the run's end, {(times[-1] - t_write) * 1e6:.2f} us after the write"]
    out["lock_us"] = (relock - t_write) * 1e6
    states = states_between(trace, t_write, relock)
    out["states"] = ">".join(states)
    out["band_after"] = int(trace["band"][times >= relock][0])
    out["fine_after"] = int(trace["fine"][times >= relock][0])
    errors = cycle_errors_ppm(measure.crossings(*waves["i"], level, rising=True), ref[ref >= t_write], m_to)
    settled = settled_after(errors)
    failures = []
    if CALIBRATION & set(states):
        failures.append(f"calibration in a one-step hop: {out['states']}")
    if "SEARCH" not in states:
        failures.append(f"no band search in the hop: {out['states']}")
    if settled is None:
        failures.append(f"a {GATE}-cycle count is off by over {PPM} ppm at the run's end")
    else:
        out["count_us"] = settled * T_REF * 1e6
        out["relock_us"] = max(out["lock_us"], out["count_us"])
        if out["relock_us"] > RELOCK_US:
            failures.append(f"relock {out['relock_us']:.3f} us, over {RELOCK_US}")
    tail = errors[-GATE:] if errors.size >= GATE else errors
    out["ferr_last_gate_ppm"] = float(np.mean(tail))
    return out, failures


def cold_figures(trace, waves, vdd):
    """Lock from reset's release, the sequence of states, the band and fine code in lock."""
    locked, _, _ = lock_edges(trace)
    times = trace["time_ns"] * 1e-9
    out = {"states": ">".join(states_between(trace, 0.0, times[-1]))}
    if locked is None:
        return out, [f"no lock by the run's end, {times[-1] * 1e6:.2f} us"]
    out["lock_us"] = (locked - loop.TRST) * 1e6
    out["band_lock"] = int(trace["band"][times >= locked][0])
    out["fine_lock"] = int(trace["fine"][times >= locked][0])
    return out, []


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_deck(folder, vvp, writes, params):
    """The transistor deck with these host writes; its values, waveforms and trace.

    A run stopped short of the deck's own stop (--stop-us) may end before the
    divider's release, so the deck's later measures fail: the trace is still read.
    """
    folder = loop.prepare(folder, vvp, [], [ROOT / "analog" / "dumaq.spice"])
    loop.write_host(folder, writes)
    try:
        values = loop.timed_run("loop.sp", folder, params)
        waves = loop.read_waves(folder / "loop.txt", loop.WAVES)
        error = None
    except (spicerun.SimulationError, loop.LoopError) as err:
        values, waves, error = {}, None, err
    return values, waves, read_trace(folder / "loop_trace.txt"), error


def last_state(trace):
    s = int(trace["state"][-1])
    return (f"{trace['time_ns'][-1] / 1e3:.3f} us, {loop.STATES[s] if s < len(loop.STATES) else s}, "
            f"band {int(trace['band'][-1])}, fine {int(trace['fine'][-1])}, lock {int(trace['lock'][-1])}")


def bench(mode, stop_us, emit):
    started = time.monotonic()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir(f"loop_{c['name']}_{mode}")
    emit(f"corner {c['name']}: {c['process']} {vdd} V {c['temp']} C, whole transistor loop, {mode}"
         + (f", stopped at {stop_us} us (a short test)" if stop_us else ""))
    band, fine, kf, f_found, f_mid, tau, estimate, center = loop.preamble(folder)
    loop.PROGRESS.tau = tau
    loop.PROGRESS.stage = f"{mode} on transistors with the co-simulated logic"
    loop.emit_figures({"dco_band": band, "dco_fine": fine, "dco_preset_mhz": f_found / 1e6,
                       "kdco_ppm": kf * 1e6, "tau_ps": tau * 1e12, "center_ps": center * 1e12,
                       "mosfets": loop.mosfet_count(loop.netlist_text()),
                       "minutes_preamble": (time.monotonic() - started) / 60}, emit)
    vvp = loop.build_logic(folder)
    if mode == "hop":
        writes = hop_writes(band, fine, kf, tau)
        tstop = stop_us * 1e-6 if stop_us else HOP_TSTOP
        params = loop.loop_params(center, tstop, 0.0, 2, extra=EXTRA)
        emit(f"host writes: the loop bench's {len(loop.host_writes(band, fine, kf, tau))}, CONTROL "
             f"{loop.BYPASS:#x} at REF cycle {CONTROL_AT}, DIVIDE {M_TO} at {DIVIDE_AT}")
    else:
        writes = []
        tstop = stop_us * 1e-6 if stop_us else COLD_TSTOP
        params = loop.loop_params(center, tstop, loop.PHASE0, 1, extra=EXTRA)
        emit("host writes: none (reset values: SETTLE 50, M = 10)")
    values, waves, trace, error = run_deck(folder / mode, vvp, writes, params)
    figures = {key: values[key] for key in ("timepoints", "minutes") if key in values}
    emit(f"last REF cycle: {last_state(trace)}")
    figures.update(trace_figures(trace, mode))
    failures = []
    if error is not None:
        failures.append(f"the deck stopped short ({error})")
    elif waves is not None:
        more, failures = hop_figures(trace, waves, vdd) if mode == "hop" else cold_figures(trace, waves, vdd)
        figures.update(more)
    loop.emit_figures(figures, emit)
    emit(f"minutes = {(time.monotonic() - started) / 60:.4f}")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=("hop", "cold-start"))
    parser.add_argument("--record", help="append the run, failures too, to this file")
    parser.add_argument("--stop-us", type=float, help="end the run at this time (a short test)")
    args = parser.parse_args()
    lines = []

    def emit(line):
        print(line, flush=True)
        lines.append(line)

    corner = spicerun.corner()
    label = {"hop": f"hop from M = {M_FROM} to {M_TO}", "cold-start": "cold start"}[args.mode]
    mode = f"whole transistor loop, {label}" + (f", short test to {args.stop_us} us" if args.stop_us else "")
    started = loop.source_state()
    try:
        with loop.PROGRESS:
            failures = bench(args.mode, args.stop_us, emit)
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, loop.LoopError, HopError,
            subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as err:
        emit(f"loop hop bench failed: {err}")
        if args.record:
            loop.record(args.record, corner, mode, lines, "failed", started)
        return 1
    for text in failures:
        emit(f"loop hop bench failed: {text}")
    if args.record:
        loop.record(args.record, corner, mode, lines, "failed" if failures else "ran", started)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
