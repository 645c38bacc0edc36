#!/usr/bin/env python3
# ==============================================================================
# loop.py  --  the DUMAQ loop on transistors, whole or split
# ==============================================================================
"""The loop bench: the corner's DCO code and TDC step, then the loop.

The DCO is tuned to 1 GHz (M = 10, 500 MHz outputs) by a short sweep and the
TDC's tap delay is measured. The logic starts from those presets, written to
its registers by the co-simulation wrapper's host, and the chip powers up from
a supply ramp.

Whole (the default): the transistor loop runs twice, from a phase error to
LOCKED_WHOLE REF cycles after lock and from a frequency error to ten. Split
(--split): two transistor runs side by side, started in lock, ten REF cycles
in lock in the narrow gear in one and a REF offset with the reads that follow
it in the wide gear in the other, whose codes the model follows from the same
start; then the settling runs on
behavioural blocks fitted at the corner, held LOCKED_BEHAV REF cycles after
lock for the locked frequency. Every figure is printed as 'name = number',
with a line naming the run that made it.
"""
import argparse
import datetime
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco, measure, spicerun  # noqa: E402
from model import loop as model  # noqa: E402
from model import timeloop  # noqa: E402

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
F_REF   = 50e6
T_REF   = 1.0 / F_REF
M       = 10
F_DCO   = 2 * M * F_REF
F_OUT   = F_DCO / 2
NTAP    = 32
CENTER  = NTAP / 2               # taps from REF to the lock point, the 15/16 boundary
BEHAV_LATENCY = 10e-12           # the behavioural samplers' clock delay

PHASE0    = 0.45e-9              # FB late at the first read, phase start: 8.3 taps at typ, 5.4 at slow, 11.9 at fast
FERR      = 0.02                 # preset fine code off in frequency, frequency start
EXTRA     = 10                   # REF cycles run after lock
# The locked frequency is a mean over a window: within lock the phase moves by
# about one TDC tap (83 ps at slow) as the read toggles about the lock point,
# so a window of W REF periods resolves no better than tau / (W T_REF), 415 ppm
# over ten. The settling runs
# hold lock for LOCKED_BEHAV cycles (21 ppm at slow) and the whole loop's
# phase start for LOCKED_WHOLE (83 ppm at slow).
LOCKED_BEHAV = 200               # REF cycles after lock, split settling runs
LOCKED_WHOLE = 50                # REF cycles after lock, whole loop, phase start
PHASE_READS = 20                 # reads of the whole loop's phase start compared with the model
MID_CODE  = NTAP // 2
STEP_PLACES = 16                 # start places across the whole loop's first read's tap
PRE       = 2                    # REF cycles before the window in lock, split transistor run
IN_LOCK   = 11                   # FB edges in that window (ten periods)
# The REF offset's run: PRE_OFFSET REF cycles in lock, the offset, then the
# reads compared with the model, all in the wide gear, whose undershoot the
# integral path and the loop's delay set. The model alone shows the choice
# (README, section 3.4; --model-check): with a step of nine taps and ten
# reads after the first, copies of the model at 0.5, 1.5 and 2 times the DCO
# gain, without the integral path and with four times it read above the row
# and the model itself below it, for any place of the phase in the tap and
# of the DCO's edge in its period. REF moves earlier, so FB reads late: the
# lock point is only about seven taps after REF's edge, and REF ten taps
# later would put FB before REF, where the read at the offset's edge meets
# the stale flag. The wide gear's undershoot then carries FB back towards
# REF: at nine taps the model's lowest read stays 0.9 taps after REF's edge
# at fast and 1.3 at typ, at ten it reaches REF at fast and typ; at seven the
# model against itself reads up to 19.5 %.
PRE_OFFSET  = 2                  # REF cycles from the first read to the REF offset
OFFSET_TAPS = 9                  # REF offset, in taps (REF earlier)
STEP_READS  = 10                 # reads compared after the offset's first read (0.2 us)

# Host writes take one REF cycle each from the first REF edge, nine in all,
# so SETTLE must outlast them. CONTROL goes second, so the preset band is in
# force from the second REF cycle on. The DCO, its band plates held, is
# within about 11 ppm of its final frequency 200 ns after enable and after a
# band step (bench dco_start).
SETTLE = 10
# The split's run in lock forces the narrow gear and its REF-offset run the
# wide gear, so each writes its own gear's two gains only, and the deck itself
# writes FINE_PRESET on the bus, trimmed
# from its own DCO, in the last REF cycle of SETTLE, as late as it can to
# let the DCO settle before it is measured (180 ns after enable).
SETTLE_LOCKED = 10
TRIM_AT = SETTLE_LOCKED - 1      # REF edge of that write, after the host's six

TRAMP  = 1e-9                    # supply ramp from 0 V
TRST   = 1.2e-9                  # logic reset release
TREF0  = 2e-9                    # first REF rise
TEDGE  = 80e-12                  # REF rise and fall
STEP   = 20e-12                  # 50 steps a DCO period
STEP_BEHAV = 50e-12
TSTOP  = 2.5e-6                  # longest whole run; the limit on lock is 2 us
TSTOP_BEHAV = TSTOP + LOCKED_BEHAV * T_REF   # lock limit and the locked window

REGISTERS = {"CONTROL": 0x0, "DIVIDE": 0x1, "BAND": 0x2, "FINE_PRESET": 0x3, "NORM": 0x4, "GAIN_P_WIDE": 0x5,
             "GAIN_I_WIDE": 0x6, "GAIN_P_NARROW": 0x7, "GAIN_I_NARROW": 0x8, "SETTLE": 0xC, "UNUSED": 0xF}
GEAR_FORCED = 1 << 0             # with bit 1 low: the narrow gear
GEAR_WIDE = 1 << 1               # with bit 0: the wide gear
BYPASS = 1 << 4
BAND_FORCED = 1 << 5
TRACE_COLUMNS = ("time_ns", "code", "fine", "lock", "tracking")
WAVES = ("i", "fb", "ref", "lock", "rst_div", "idd", "osc", "tapi")
WAVES_BEHAV = ("fb", "ref", "lock", "rst_div", "tapi")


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
def tap_delay(folder):
    """Tap delay of the TDC line, and an estimate of the lock point (the 15/16 boundary).

    The tap delay is the mean over REF's rise and fall down taps 3 to 27; the
    lock point adds the line input's delay and takes off the samplers' delay.
    """
    values, _ = spicerun.run_deck("loop_tau.sp", folder, blocks=["tdc"])
    for name in ("tau_ps", "mux_ps", "sample_ps"):
        if name not in values:
            raise LoopError(f"the tap delay deck printed no {name}")
    if not 5 < values["tau_ps"] < 500:
        raise LoopError(f"tap delay {values['tau_ps']} ps is not plausible")
    tau = values["tau_ps"] * 1e-12
    return tau, (values["mux_ps"] + CENTER * values["tau_ps"] - values["sample_ps"]) * 1e-12


def lock_point(folder, vdd, tau, estimate, pairs=25, parts=2):
    """FB-after-REF delay at the 15/16 boundary, from a vernier of FB delays.

    The logic reads e = (code - 16 + 1/2) tau/T_REF, so the loop locks where
    the code turns from 15 to 16. The sweep spans three taps either side of
    the estimate in quarter taps, in parts decks side by side; each word is
    read 4 ns after its FB edge and decoded as the logic does.
    """
    sizes = [len(chunk) for chunk in np.array_split(np.arange(pairs), parts)]
    firsts = np.concatenate(([0], np.cumsum(sizes)[:-1]))

    def part(k):
        # each deck's first pair only starts the line and samplers from the
        # operating point (it read a code low at slow and fast) and is left out
        sub = Path(folder) / f"part{k}"
        n = sizes[k] + 1
        params = dict(dstart=estimate + ((firsts[k] - 1) / 4 - 3) * tau, dstep=tau / 4, tstep=10e-12,
                      tstop=1e-9 + n * 10e-9)
        spicerun.run_deck("loop_code.sp", sub, params, blocks=["tdc"])
        waves = read_waves(sub / "code.txt", ["ref", "fb"] + [f"t{n}" for n in range(NTAP)])
        ref = measure.crossings(*waves["ref"], vdd / 2)
        fb = measure.crossings(*waves["fb"], vdd / 2)
        if len(fb) < n or len(ref) < n:
            raise LoopError(f"{len(fb)} FB and {len(ref)} REF edges in the lock-point sweep's part {k}, "
                            f"not {n}")
        delays, codes = [], []
        for edge in fb[1:n]:
            taps = np.array([np.interp(edge + 4e-9, *waves[f"t{n}"]) > vdd / 2 for n in range(NTAP)])
            codes.append(int(np.sum(taps ^ (np.arange(NTAP) % 2 == 1))))
            delays.append(edge - ref[ref < edge][-1])
        return delays, codes

    with ThreadPoolExecutor(max_workers=parts) as pool:
        results = list(pool.map(part, range(parts)))
    delays = [d for result in results for d in result[0]]
    codes = [c for result in results for c in result[1]]
    return measure.code_boundary(delays, codes, tau)


# ------------------------------------------------------------------------------
# Logic: register writes and build
# ------------------------------------------------------------------------------
def gains(kf):
    """The four gain registers, UQ14.2 fine LSB per REF period of error."""
    values = {"GAIN_P_WIDE": model.WIDE["g"], "GAIN_I_WIDE": model.WIDE["k"],
              "GAIN_P_NARROW": model.NARROW["g"], "GAIN_I_NARROW": model.NARROW["k"]}
    values = {name: round(gain / kf * 4) for name, gain in values.items()}
    if max(values.values()) >= 2**16:
        raise LoopError(f"DCO gain {kf * 1e6:.1f} ppm per LSB is too small for the gain registers")
    return values


def host_writes(band, fine, kf, tau, settle=SETTLE):
    """Register writes in the order the host makes them, CONTROL (bypass) second.

    CONTROL also forces the band from the BAND register, so the DCO settles at
    the preset band from the second REF cycle of SETTLE on. The bypass is read
    when SETTLE ends, after the last write.
    """
    if not 0 <= fine <= 2047 or not 0 <= band <= 63:
        raise LoopError(f"preset codes out of range: band {band}, fine {fine}")
    writes = [("BAND", band), ("CONTROL", BYPASS | BAND_FORCED), ("SETTLE", settle),
              ("FINE_PRESET", fine), ("NORM", round(tau / T_REF * 2**20))]
    writes += list(gains(kf).items())
    if settle <= len(writes):
        raise LoopError(f"SETTLE of {settle} REF cycles ends before the host's {len(writes)} writes")
    return writes


def locked_writes(band, kf, tau, settle=SETTLE_LOCKED, gear="narrow"):
    """Writes for a run started in lock: one gear forced, FINE_PRESET left to the deck.

    The gear's two gains are the ones the logic's own start-up stores for a
    DCO gain kf (gains). The deck writes the trimmed FINE_PRESET itself at
    REF edge TRIM_AT, after these, and SETTLE must outlast that write as well.
    """
    if not 0 <= band <= 63:
        raise LoopError(f"preset band {band} out of range")
    if gear not in ("narrow", "wide"):
        raise LoopError(f"gear {gear!r} is neither narrow nor wide")
    regs = gains(kf)
    control = BYPASS | BAND_FORCED | GEAR_FORCED | (GEAR_WIDE if gear == "wide" else 0)
    name = gear.upper()
    writes = [("BAND", band), ("CONTROL", control), ("SETTLE", settle),
              ("NORM", round(tau / T_REF * 2**20)),
              (f"GAIN_P_{name}", regs[f"GAIN_P_{name}"]), (f"GAIN_I_{name}", regs[f"GAIN_I_{name}"])]
    if not len(writes) <= TRIM_AT < settle:
        raise LoopError(f"SETTLE of {settle} REF cycles ends before the trim's write at REF edge "
                        f"{TRIM_AT}, or the host's {len(writes)} writes run into it")
    return writes


def write_host(folder, writes):
    lines = ["# register writes, one a REF cycle: ADDR DATA (hex)"]
    lines += [f"{REGISTERS[name]:x} {value:04x}  # {name}" for name, value in writes]
    (Path(folder) / "host_writes.txt").write_text("\n".join(lines) + "\n")


def build_logic(folder):
    """The co-simulation wrapper with its trace on; the presets come through the host."""
    wrapper = (ROOT / "tb" / "dumaq_cosim.sv").read_text()
    if "host_writes.txt" not in wrapper:
        raise LoopError("tb/dumaq_cosim.sv has no host reading host_writes.txt")
    output = Path(folder) / "dumaq.vvp"
    subprocess.run(["sh", str(ROOT / "tb" / "build_cosim.sh"), str(output), "TRACE=1"], check=True)
    return output


def read_trace(path):
    """The wrapper's per-cycle trace, by its header's column names."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise LoopError(f"no trace {path}: {err}") from None
    return measure.read_columns(text, TRACE_COLUMNS)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def prepare(folder, vvp, writes, extra_files=()):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(vvp, folder / "dumaq.vvp")
    write_host(folder, writes)
    for source in extra_files:
        shutil.copy(source, folder / Path(source).name)
    return folder


# ------------------------------------------------------------------------------
# Progress: a line a minute of wall time while the bench runs
# ------------------------------------------------------------------------------
STATES = ("IDLE", "SETTLE", "COARSE", "NORMALISE", "SEARCH", "ACQUIRE", "LOCKED", "FAILED", "GAIN")
PROGRESS_S = 60                  # wall seconds between progress lines
SLOPE_READS = 8                  # reads whose phase slope gives the frequency error


def trace_progress(path, tau):
    """One co-simulated run's last REF cycle: simulated time, state, band, fine, lock, error.

    The frequency error is the slope of the last SLOPE_READS tracked phase
    reads: a read one tap later each REF cycle is a DCO tau/T_REF slow.
    """
    try:
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        rows = [[float(x) for x in row] for row in rows if len(row) == 9]
    except (OSError, ValueError):
        rows = []
    if not rows:
        return f"{path.parent.name}: no REF cycle yet"
    time_ns, state, code, fine, _, lock, _, band, _ = rows[-1]
    name = STATES[int(state)] if int(state) < len(STATES) else str(int(state))
    text = (f"{path.parent.name}: {time_ns / 1e3:.3f} us simulated, {name}, band {int(band)}, "
            f"fine {int(fine)}, code {int(code)}, lock {int(lock)}")
    last = rows[-SLOPE_READS:]
    if tau and len(last) == SLOPE_READS and all(row[6] > 0 for row in last):
        slope = np.polyfit(np.arange(SLOPE_READS), [row[2] for row in last], 1)[0]
        text += f", frequency error {-slope * tau / T_REF * 1e6:+.0f} ppm"
    return text


class Progress:
    """Prints, once a minute of wall time, the bench's stage and each running deck's last REF cycle."""

    def __init__(self):
        self.started = time.monotonic()
        self.stage = "preamble (DCO code search, TDC tap delay and lock point)"
        self.runs = []
        self.tau = None
        self.done = threading.Event()
        self.thread = threading.Thread(target=self.run, daemon=True)

    def __enter__(self):
        self.thread.start()
        return self

    def __exit__(self, *exc):
        self.done.set()
        self.thread.join()

    def run(self):
        while not self.done.wait(PROGRESS_S):
            minutes = (time.monotonic() - self.started) / 60
            lines = [f"progress at {minutes:.1f} minutes: {self.stage}"]
            lines += [f"progress   {trace_progress(folder / 'loop_trace.txt', self.tau)}"
                      for folder in list(self.runs)]
            print("\n".join(lines), flush=True)


PROGRESS = Progress()


def timed_run(deck, folder, params, blocks=None):
    start = time.monotonic()
    PROGRESS.runs.append(Path(folder))
    try:
        values, log = spicerun.run_deck(deck, folder, params, blocks, timeout=5 * 3600)
    finally:
        PROGRESS.runs.remove(Path(folder))
    minutes = (time.monotonic() - start) / 60
    if "SORRY" in log:
        raise LoopError(f"the co-simulated logic stopped (vvp SORRY) in {folder}")
    for name in ("release", "tfirst", "tlook", "timepoints"):
        if name not in values:
            raise LoopError(f"{folder}: the deck printed no {name}")
    if values["tfirst"] < values["tlook"] + 1e-9:
        raise LoopError(f"{folder}: the first read's REF edge would fall before the deck placed it")
    values["minutes"] = minutes
    return values


def loop_params(center, tstop, phase, stopmode, cycles=0, shiftat=100000, shift=0.0,
                extra=EXTRA, trim=None):
    """The deck's parameters; trim: (trimat, fmid, ffound, finefound, kf) for the fine trim."""
    trimat, fmid, ffound, finefound, kf = trim or (0, F_DCO, F_DCO, 1024, 1e-4)
    return dict(tramp=TRAMP, trst=TRST, tref0=TREF0, tref=T_REF, tedge=TEDGE, tstep=STEP,
                tstop=tstop, mdiv=M, center=center, phase0=phase,
                stopmode=stopmode, extra=extra, cycles=cycles, shiftat=shiftat, shift=shift,
                trim=int(trim is not None), trimat=trimat, fmid=fmid, ffound=ffound,
                finefound=finefound, kf=kf, ftarget=F_DCO)


def transistor_run(folder, vvp, writes, params):
    """One run of the transistor deck; its values, waveforms and trace."""
    folder = prepare(folder, vvp, writes, [ROOT / "analog" / "dumaq.spice"])
    values = timed_run("loop.sp", folder, params)
    waves = read_waves(folder / "loop.txt", WAVES)
    return values, waves, read_trace(folder / "loop_trace.txt")


def read_waves(path, names):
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


def parallel(jobs):
    """Run callables side by side, one ngspice each ($DUMAQ_JOBS, else two).

    Inside signoff too: the split's two transistor runs set the bench's time.
    """
    workers = max(1, int(os.environ.get("DUMAQ_JOBS", "2")))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def first_phase(waves, level, center, first):
    """FB's first rise after the first read's REF edge, against it, less center."""
    fb = measure.crossings(*waves["fb"], level)
    ref = measure.crossings(*waves["ref"], level)
    ref = ref[ref > first - 1e-9]
    if len(ref) == 0:
        raise LoopError("no REF edge at the first read")
    fb = fb[fb > ref[0]]
    if len(fb) == 0:
        raise LoopError("no FB edge after the first read's REF edge")
    return fb[0] - ref[0] - center


def sampled_phase(waves, level, center, edge):
    """The FB edge that REF's edge at edge samples, against it, less center.

    After a REF offset FB may rise before REF itself (the line's input is
    later than REF's edge), so the FB taken is the one nearest center after
    the REF edge, not the first after it.
    """
    ref = measure.crossings(*waves["ref"], level)
    ref = ref[ref > edge - 1e-9]
    if len(ref) == 0:
        raise LoopError("no REF edge at the REF offset")
    fb = measure.crossings(*waves["fb"], level) - ref[0] - center
    fb = fb[np.abs(fb) < T_REF / 2]
    if len(fb) != 1:
        raise LoopError(f"{len(fb)} FB edges within half a REF period of the lock point at the offset")
    return float(fb[0])


def lock_time(waves, level, extra=EXTRA):
    t, lock = waves["lock"]
    rises = measure.crossings(t, lock, level)
    if len(rises) == 0:
        return None
    if np.any(measure.crossings(t, lock, level, rising=False) > rises[0]):
        raise LoopError("lock was lost after it was first declared")
    if t[-1] - rises[0] < extra * T_REF - 1e-9:
        raise LoopError(f"fewer than {extra} REF cycles after lock")
    return rises[0]


def settle(trace, start):
    """Settling of the TDC code to within one tap of its final value, after start.

    start is the first read's REF edge; the read at that edge is blank, so the
    record begins one REF period later.
    """
    times = trace["time_ns"] * 1e-9
    reads = (trace["tracking"] > 0) & (times > start + T_REF / 2)
    return measure.settle_time(times[reads], trace["code"][reads], start, tolerance=1.0, tail=EXTRA)


def output_figures(waves, vdd, start, stop, prefix="ferr"):
    """Frequency error, reference spur and supply power of the I output in [start, stop]."""
    edges = measure.window(measure.crossings(*waves["i"], vdd / 2), start, stop)
    ferr = measure.frequency_error_ppm(edges, F_OUT)
    t, idd = waves["idd"]
    return {f"{prefix}_ppm": abs(ferr), f"{prefix}_signed_ppm": ferr,
            "spur_dbc": measure.spur_dbc(edges, F_REF),
            "spur_half_dbc": measure.spur_dbc(edges, F_REF / 2),
            "power_mw": -measure.average(t, idd, start, stop) * vdd * 1e3}


def locked_frequency(edges, start, stop, tau):
    """Mean frequency error of the I output over [start, stop], and what one tap over it is."""
    edges = measure.window(edges, start, stop)
    ferr = measure.frequency_error_ppm(edges, F_OUT)
    return {"ferr_ppm": abs(ferr), "ferr_signed_ppm": ferr,
            "ferr_window_us": (edges[-1] - edges[0]) * 1e6,
            "ferr_one_tap_ppm": tau / (edges[-1] - edges[0]) * 1e6}


NOTES = []


def start_figures(values, waves, trace, level, center, suffix="", extra=EXTRA):
    """Lock and settling of one start, with the phase its first read met."""
    lock = lock_time(waves, level, extra)
    out = {f"release{suffix}_us": values["release"] * 1e6,
           f"phase0{suffix}_ps": first_phase(waves, level, center, values["tfirst"]) * 1e12}
    if lock is None:
        return out, None
    out[f"lock{suffix}_us"] = lock * 1e6
    # settle_us has no row: a code that never stays within one tap is said
    # plainly and leaves the lock figures standing
    try:
        out[f"settle{suffix}_us"] = settle(trace, values["tfirst"]) * 1e6
    except measure.MeasureError as err:
        NOTES.append(f"settle{suffix}_us not measured: {err}")
    return out, lock


# ------------------------------------------------------------------------------
# Agreement with the model
# ------------------------------------------------------------------------------
def read_taps(code):
    """The error the logic reads from a code, in taps: a tap boundary, code - 16 + 1/2."""
    return int(code) - MID_CODE + 0.5


def narrow_registers(kf):
    regs = gains(kf)
    return dict(gain_p=regs["GAIN_P_NARROW"], gain_i=regs["GAIN_I_NARROW"])


def wide_registers(kf):
    """The wide gear's two gains, as the REF-offset run's host writes them."""
    regs = gains(kf)
    return dict(gain_p=regs["GAIN_P_WIDE"], gain_i=regs["GAIN_I_WIDE"])


def loop_delay(center, div2_lat, divm_lat):
    """The DCO's edge behind FB at lock, after REF: the lock point less both dividers' latencies."""
    return center - div2_lat - divm_lat


def model_latency(tau, delay):
    """The model's FB behind the DCO's edge, for a loop delay (loop_delay) and TDC step tau.

    The model's lock point is the 15/16 boundary 16 tau after REF, the
    transistors' the measured one (center), so the model's FB is placed at
    16 tau + (FB - REF - center) and its DCO's edge at the transistors' own
    time after REF: 16 tau less the latency is the loop delay. The dividers'
    latencies are read from an edge to the last edge before it (latencies),
    so they are known to a DCO period, and the latency is taken in
    [0, 1 / F_DCO): a period more or less moves the DCO's edge that makes FB
    by one cycle, not FB.
    """
    return float(np.mod(timeloop.lock_delay(tau) - delay, 1.0 / F_DCO))


def from_offset(start, reads, tau, kf, delay, regs, tdc_tau=None):
    """The model's codes after the REF offset, started from the transistor run's state there.

    start: offset_start's state (the fine code and code of the read at the
    offset's REF edge, and the first FB after it against the lock point).
    The model (model/timeloop.py, from_lock: the logic's filter in integers,
    the TDC quantised) holds that fine code after that read, its DCO at
    2 M f_REF at the integral's code with kf a fine LSB about it, the gear's
    gains regs and NORM from tau as the host wrote them, and its DCO's edge
    delay after REF at lock. tdc_tau: the model's TDC step (default tau);
    a copy of the model with another step takes its lock point and latency
    from it, the host's NORM staying. Nothing is fitted.
    """
    tdc_tau = tau if tdc_tau is None else tdc_tau
    norm = round(tau / T_REF * 2**20)
    return timeloop.from_lock(tdc_tau, F_DCO, kf, start["fine"], start["code"], 2 * M, norm, regs,
                              timeloop.lock_delay(tdc_tau) + start["phase_s"], reads,
                              latency_s=model_latency(tdc_tau, delay))


def step_err(codes, model):
    """RMS difference of two code sequences over the reads after the first, % of the step.

    The step is the first read as the logic reads it, codes[0] - 16 + 1/2, in
    taps; the first read itself is checked apart (first_read).
    """
    codes = np.asarray(codes, dtype=int)
    model = np.asarray(model, dtype=int)
    step = read_taps(codes[0])
    if abs(step) < 1.0:
        raise LoopError(f"the first read after the REF offset was code {int(codes[0])}, "
                        "at the lock point: no step to compare")
    rms = float(np.sqrt(np.mean((model[1:] - codes[1:]).astype(float) ** 2)))
    return 100 * rms / abs(step)


def offset_agreement(start, codes, tau, kf, delay, gain_scale=1.0):
    """step_err_pct: the model against the transistors' reads after the REF offset.

    codes: the reads after the offset, the first being the first FB's. The
    model (from_offset) runs in the wide gear at the DCO's measured gain kf a
    fine LSB (times gain_scale), with the gains and NORM the host wrote and
    the measured loop delay. Returns the figure and the model's codes.
    """
    model = from_offset(start, len(codes), tau, kf * gain_scale, delay, wide_registers(kf))
    return step_err(codes, model), model


def first_read(codes, model):
    """The model's first read against the transistors': (model, transistors, difference).

    Both come from the same FB, the model's placed where the run's fell
    against the measured lock point, so they differ only by where the
    model's tap boundaries sit against the line's: the lock point's vernier
    (quarter taps), the line's INL (0.06 to 0.25 taps) and tau, a mean over
    the line, over the step. An FB within about a quarter tap of a boundary
    may so read the next code, never two codes off (FIRST_READ_CODES).
    """
    return int(model[0]), int(codes[0]), int(model[0]) - int(codes[0])


FIRST_READ_CODES = 1             # the first reads' largest difference that leaves the start the run's


def offset_start(trace, waves, level, center, offset_edge):
    """The state the model starts from, read off the transistor run at its REF offset.

    The read at the offset's REF edge (its word taken before the offset)
    gives the code and the fine code that the logic then holds; the first
    FB after that edge, against it, less center, places the model's first
    FB. Also the reads after the edge, the first being that FB's.
    """
    times = trace["time_ns"] * 1e-9
    tracked = trace["tracking"] > 0
    after = np.nonzero(tracked & (times > offset_edge + T_REF / 2))[0]
    if len(after) < STEP_READS + 1:
        raise LoopError(f"{len(after)} tracked reads after the REF offset, not {STEP_READS + 1}")
    hit = after[0]
    if not tracked[hit - 1] or abs(times[hit - 1] - offset_edge) > T_REF / 4:
        raise LoopError("no tracked read at the REF offset's edge")
    start = {"code": int(trace["code"][hit - 1]), "fine": int(trace["fine"][hit - 1]),
             "phase_s": sampled_phase(waves, level, center, offset_edge)}
    return start, trace["code"][after[:STEP_READS + 1]].astype(int), hit


def fb_before_ref(waves, level, offset_edge, reads=STEP_READS + 1):
    """FB edges of the compared reads that rose before their own REF edge.

    Each FB is paired with the REF edge nearest it; the model's TDC has no
    such read (a stale read, code 0, on the chip), so the comparison holds
    only where this is 0. Also the least FB-after-REF delay over the reads.
    """
    ref = measure.crossings(*waves["ref"], level)
    ref = ref[ref > offset_edge - 1e-9][:reads + 1]
    if len(ref) < reads + 1:
        raise LoopError(f"{len(ref)} REF edges after the REF offset, not {reads + 1}")
    fb = measure.crossings(*waves["fb"], level)
    fb = fb[(fb > ref[0] - T_REF / 2) & (fb < ref[-1] - T_REF / 2)]
    delays = np.array([f - ref[np.argmin(np.abs(ref - f))] for f in fb])
    if len(delays) < reads:
        raise LoopError(f"{len(delays)} FB edges in the reads after the REF offset, not {reads}")
    return int(np.sum(delays < 0)), float(delays.min())


def agreement(start, codes, tau, kf, delay):
    """step_err_pct for the model_agreement row, the model at twice and at half the DCO gain; the model's codes."""
    pct, model = offset_agreement(start, codes, tau, kf, delay)
    pct2, _ = offset_agreement(start, codes, tau, kf, delay, gain_scale=2.0)
    pct05, _ = offset_agreement(start, codes, tau, kf, delay, gain_scale=0.5)
    first_model, first_run, diff = first_read(codes, model)
    return {"step_err_pct": pct, "step_err_gain2_pct": pct2, "step_err_gain05_pct": pct05,
            "step_taps": read_taps(codes[0]), "step_start_taps": start["phase_s"] / tau,
            "step_fine_held": start["fine"], "step_code_held": start["code"],
            "step_first_model": first_model, "step_first_transistors": first_run,
            "step_first_diff": diff, "step_first_diff_abs": abs(diff),
            "step_latency_ps": model_latency(tau, delay) * 1e12}, model


def phase_start_codes(trace, first, reads=PHASE_READS):
    """The TDC codes the logic read from a phase start on, first read included."""
    times = trace["time_ns"] * 1e-9
    tracked = trace["code"][(trace["tracking"] > 0) & (times > first + T_REF / 2)]
    if len(tracked) < reads + 1:
        raise LoopError(f"{len(tracked)} tracked reads after the first, not {reads + 1}")
    return tracked[:reads + 1].astype(int)


def phase_start_agreement(codes, tau, kf, fine, f_dco, gain_scale=1.0):
    """The whole loop's phase start against the model, RMS code difference, % of the first step.

    The model starts as the loop did (preset fine code, wide gear) with its
    first FB at the best of STEP_PLACES places across the tap that codes[0]
    names, as the TDC cannot say where in it the loop's first FB fell. It
    has no row: the model_agreement row is judged on the split's REF offset.
    """
    step = read_taps(codes[0])
    if abs(step) < 1.0:
        raise LoopError(f"the phase start's first read was code {int(codes[0])}, at the lock point: "
                        "no step to compare")
    regs = gains(kf)
    narrow = dict(gain_p=regs["GAIN_P_NARROW"], gain_i=regs["GAIN_I_NARROW"])
    wide = dict(gain_p=regs["GAIN_P_WIDE"], gain_i=regs["GAIN_I_WIDE"])
    norm = round(tau / T_REF * 2**20)
    curve = f_dco * (1.0 + kf * gain_scale * (np.arange(2048) - fine))
    n = len(codes)
    best = None
    for place in (np.arange(STEP_PLACES) + 0.5) / STEP_PLACES:
        out = timeloop.run(tau, curve, 2 * M, norm, narrow, np.zeros(n), np.zeros(n + 1),
                           preset=fine, first_fb_s=(codes[0] + place) * tau, wide_gains=wide)
        model = out["code"]
        if model[0] != codes[0]:
            raise LoopError(f"the model's first read is {model[0]}, the loop's {codes[0]}")
        rms = float(np.sqrt(np.mean((model[1:] - codes[1:]).astype(float) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, model)
    return 100 * best[0] / abs(step), best[1]


# ------------------------------------------------------------------------------
# Whole transistor loop
# ------------------------------------------------------------------------------
def ferr_preset(fine, kf):
    """The preset fine code FERR off in frequency, towards mid-scale."""
    step = round(FERR / kf)
    code = fine + step if fine <= 1024 else fine - step
    if not 0 <= code <= 2047:
        raise LoopError(f"a {FERR:.0%} frequency error needs fine {code}, out of range")
    return code


def whole(folder, vvp, vdd, band, fine, kf, f_found, tau, center, emit):
    """Phase and frequency starts of the whole transistor loop, side by side."""
    fine_ferr = ferr_preset(fine, kf)
    emit(f"fine_ferr = {fine_ferr}")
    runs = parallel([
        lambda: transistor_run(folder / "phase", vvp, host_writes(band, fine, kf, tau),
                               loop_params(center, TSTOP + LOCKED_WHOLE * T_REF, PHASE0, 1,
                                           extra=LOCKED_WHOLE)),
        lambda: transistor_run(folder / "ferr", vvp, host_writes(band, fine_ferr, kf, tau),
                               loop_params(center, TSTOP, 0.0, 1)),
    ])
    (values, waves, trace), (values_f, waves_f, trace_f) = runs

    emit(f"the figures below are from the whole transistor loop ({netlist_kind()}, logic co-simulated)")
    figures = {"timepoints": values["timepoints"], "minutes_phase": values["minutes"],
               "timepoints_ferr": values_f["timepoints"], "minutes_ferr": values_f["minutes"]}
    phase, lock = start_figures(values, waves, trace, vdd / 2, center, extra=LOCKED_WHOLE)
    ferr, _ = start_figures(values_f, waves_f, trace_f, vdd / 2, center, "_ferr")
    figures.update(phase)
    figures.update(ferr)
    codes = phase_start_codes(trace, values["tfirst"])
    figures["phase_start_err_pct"], _ = phase_start_agreement(codes, tau, kf, fine, f_found)
    figures["phase_start_err_gain2_pct"], _ = phase_start_agreement(codes, tau, kf, fine, f_found,
                                                                    gain_scale=2.0)
    if lock is not None:
        figures.update(output_figures(waves, vdd, lock, waves["i"][0][-1]))
        figures.update(locked_frequency(measure.crossings(*waves["i"], vdd / 2),
                                        lock, waves["i"][0][-1], tau))
    missing = [name for name in ("lock_us", "lock_ferr_us") if name not in figures]
    return figures, missing


# ------------------------------------------------------------------------------
# Split: ten REF cycles on transistors in lock, settling on fitted blocks
# ------------------------------------------------------------------------------
def latencies(waves, level):
    """DCO to I tap and I tap to FB rising delays, from a running transistor loop."""
    osc = measure.crossings(*waves["osc"], level)
    tap = measure.crossings(*waves["tapi"], level)
    fb = measure.crossings(*waves["fb"], level)
    fb = fb[fb > tap[0] + 1e-9]
    tap = tap[tap > osc[0] + 1e-9]
    if len(fb) < 2 or len(tap) < 10:
        raise LoopError("too few FB or I-tap edges to fit the dividers' latencies")
    div2 = np.median([t - osc[osc < t][-1] for t in tap[-10:]])
    divm = np.median([f - tap[tap < f][-1] for f in fb])
    return float(div2), float(divm)


def locked_run(folder, vvp, vdd, band, kf, tau, center, trim, cycles, shiftat=100000, shift=0.0,
               gear="narrow"):
    """Transistors started in lock: one gear forced, the fine code trimmed in the deck.

    The DCO in the loop runs 0.1 to 0.3 % off the bare sweep (its loads and
    the integration's own error at 50 steps a period), so the deck measures
    its own DCO at fine 1024 before the release and writes FINE_PRESET from
    that (trim), and FB is placed at the lock point, the 15/16 boundary.
    """
    params = loop_params(center, 1.5e-6, 0.0, 0, cycles=cycles, shiftat=shiftat, shift=shift,
                         trim=trim)
    values, waves, trace = transistor_run(folder, vvp, locked_writes(band, kf, tau, gear=gear), params)
    for name in ("fdeck", "trimcode"):
        if name not in values:
            raise LoopError(f"{folder}: the deck printed no {name}")
    return values, waves, trace


def window_figures(values, waves, trace, vdd, tau, center):
    """Count, codes, frequency, spur and power over the ten REF cycles in lock."""
    level = vdd / 2
    first = values["tfirst"]
    start = first + PRE * T_REF
    stop = first + (PRE + IN_LOCK) * T_REF

    # count: DCO periods in each FB period of the window
    fb = measure.window(measure.crossings(*waves["fb"], level), start, stop)
    counts = measure.counts_between(measure.crossings(*waves["osc"], level), fb)
    out = {"timepoints_locked": values["timepoints"], "minutes_locked": values["minutes"],
           "fdeck_mhz": values["fdeck"] / 1e6, "fine_trimmed": int(values["trimcode"]),
           "fb_periods": len(counts), "count_errors": int(np.sum(counts != 2 * M)),
           "phase0_locked_ps": first_phase(waves, level, center, first) * 1e12}
    if len(counts) < IN_LOCK - 1:
        raise LoopError(f"only {len(counts)} FB periods in the window in lock")

    times = trace["time_ns"] * 1e-9
    reads = (trace["tracking"] > 0) & (times > start + T_REF / 2) & (times < stop + T_REF / 2)
    if not np.any(reads):
        raise LoopError("no tracked read in the window in lock")
    codes = trace["code"][reads]
    fines = trace["fine"][reads]
    out.update(code_min=int(codes.min()), code_max=int(codes.max()),
               fine_min=int(fines.min()), fine_max=int(fines.max()))

    # ten cycles cannot resolve the locked frequency to 100 ppm (one tap over
    # the window is printed beside it); the settling runs measure it
    out.update(output_figures(waves, vdd, fb[0], fb[-1], prefix="ferr_ten"))
    out["window_us"] = (fb[-1] - fb[0]) * 1e6
    out["ferr_ten_one_tap_ppm"] = tau / (fb[-1] - fb[0]) * 1e6
    return out


def offset_figures(values, waves, trace, vdd, tau, kf, center, shift, delay):
    """The correction's sign after the REF offset, and the model against those reads.

    delay: the loop delay (loop_delay) from the measured dividers' latencies.
    """
    level = vdd / 2
    offset_edge = values["tfirst"] + PRE_OFFSET * T_REF + shift
    start, codes, hit = offset_start(trace, waves, level, center, offset_edge)
    out = {"timepoints_offset": values["timepoints"], "minutes_offset": values["minutes"],
           "fine_trimmed_offset": int(values["trimcode"]),
           "phase0_offset_ps": first_phase(waves, level, center, values["tfirst"]) * 1e12}
    out["offset_code_step"] = int(trace["code"][hit] - trace["code"][hit - 1])
    out["correction_lsb"] = int(trace["fine"][hit] - trace["fine"][hit - 1])
    # REF earlier: FB reads late, the code rises and the fine code must rise
    out["correction_wrong"] = int(not (out["offset_code_step"] > 0 and out["correction_lsb"] > 0))
    before, least = fb_before_ref(waves, level, offset_edge)
    out["step_fb_before_ref"] = before
    out["step_fb_after_ref_min_ps"] = least * 1e12
    figures, model = agreement(start, codes, tau, kf, delay)
    out.update(figures)
    return out, codes, model


def divm_states(m):
    """State table of the behavioural divide-by-M: FB high in state 0, held there by reset."""
    lines = ["* state output input -> next"]
    lines += [f"{s} {'1s' if s == 0 else '0s'} 1 -> {(s + 1) % m}" for s in range(m)]
    return "\n".join(lines) + "\n"


def behavioural_run(folder, vvp, writes, params):
    folder = prepare(folder, vvp, writes, [ROOT / "benches" / "behav" / "blocks.spice"])
    (folder / "divm_state.txt").write_text(divm_states(M))
    values = timed_run("loop_split.sp", folder, params, blocks=[])
    waves = read_waves(folder / "loop.txt", WAVES_BEHAV)
    return values, waves, read_trace(folder / "loop_trace.txt")


def split(folder, vvp, vdd, band, fine, kf, f_found, f_mid, tau, center, emit):
    """Two transistor runs in lock side by side, then behavioural settling runs."""
    trim = (TRIM_AT, f_mid, f_found, fine, kf)
    shift = -OFFSET_TAPS * tau
    runs = parallel([
        lambda: locked_run(folder / "locked", vvp, vdd, band, kf, tau, center, trim, PRE + IN_LOCK),
        lambda: locked_run(folder / "offset", vvp, vdd, band, kf, tau, center, trim,
                           PRE_OFFSET + STEP_READS + 1, PRE_OFFSET, shift, gear="wide"),
    ])
    (values, waves, trace), (values_o, waves_o, trace_o) = runs
    emit("the figures below are from two runs on transistors started in lock, side by side "
         f"({netlist_kind()}, logic co-simulated, FINE_PRESET trimmed in the deck from its own DCO "
         "at fine 1024): ten REF cycles in lock in the narrow gear, forced, for count, code, "
         f"frequency, spur and power; REF {OFFSET_TAPS} taps earlier in the wide gear, forced, with "
         "the wide gains the logic's start-up stores for the measured DCO gain, for the correction "
         "and the model's agreement")
    figures = window_figures(values, waves, trace, vdd, tau, center)
    emit_figures(figures, emit)
    emit("spur_half_dbc is the sideband at f_REF/2, 25 MHz from the output, where a read that "
         "alternates 15 and 16 about the lock point's tap boundary each REF cycle would put its tone; "
         "no row holds it")

    # the dividers' latencies from the run in lock, each from an edge to the
    # last edge before it: the model's loop delay, and the behavioural runs'
    div2_lat, divm_lat = latencies(waves, vdd / 2)
    delay = loop_delay(center, div2_lat, divm_lat)
    emit(f"div2_latency_ps = {div2_lat * 1e12:.1f}")
    emit(f"divm_latency_ps = {divm_lat * 1e12:.1f}")
    emit(f"loop_delay_ps = {delay * 1e12:.1f}")
    emit("loop_delay_ps is the DCO's edge behind FB at lock, after REF: center_ps less div2's and "
         "divm's latencies, each read from an edge to the last edge before it, so known to a DCO "
         "period; the model takes FB step_latency_ps behind the DCO's edge, its lock point 16 taps "
         "after REF, so that its DCO's edge falls where the transistors' does")
    offset, codes, model = offset_figures(values_o, waves_o, trace_o, vdd, tau, kf, center, shift,
                                          delay)
    emit_figures(offset, emit)
    emit(f"codes after the REF offset, transistors: {' '.join(str(c) for c in codes)}")
    emit(f"codes after the REF offset, model:       {' '.join(str(c) for c in model)}")
    emit("step_err_pct compares the model (model/timeloop.py, the wide gear), started in lock from "
         "the transistor run's own state at the offset with the measured DCO gain, tau, loop delay "
         f"and the NORM and wide gains the host wrote, nothing fitted, with the {STEP_READS} reads "
         "after the offset's first; step_err_gain2_pct and step_err_gain05_pct are the model at "
         "twice and at half the DCO gain against the same reads")
    emit("step_first_model and step_first_transistors are the first read after the offset, which "
         "the model's start places from the run's own FB against the measured lock point: they may "
         f"differ by {FIRST_READ_CODES} code where that FB lies within about a quarter tap of a tap "
         "boundary (the vernier's quarter taps, the line's INL, tau a mean over the line), never more")
    emit("step_fb_before_ref counts the compared reads whose FB rose before its REF edge, where the "
         "chip reads a stale word as code 0 and the model has no such read; "
         "step_fb_after_ref_min_ps is the least FB-after-REF delay over them")
    behav_center = CENTER * tau - BEHAV_LATENCY
    base = dict(fcenter=f_found, kf=kf, fine0=fine, band0=band, cunit=0.0476,
                tau=tau, div2lat=div2_lat, divmlat=divm_lat, trst=TRST, tref0=TREF0,
                tref=T_REF, tedge=TEDGE, tstep=STEP_BEHAV, tstop=TSTOP_BEHAV, mdiv=M,
                center=behav_center, extra=LOCKED_BEHAV)
    fine_ferr = ferr_preset(fine, kf)
    emit(f"fine_ferr = {fine_ferr}")
    runs = parallel([
        lambda: behavioural_run(folder / "behav_phase", vvp, host_writes(band, fine, kf, tau),
                                dict(base, phase0=PHASE0)),
        lambda: behavioural_run(folder / "behav_ferr", vvp, host_writes(band, fine_ferr, kf, tau),
                                dict(base, phase0=0.0)),
    ])
    (values, waves_p, trace), (values_f, waves_f, trace_f) = runs
    emit("the figures below are from the behavioural settling runs (DCO, dividers and TDC "
         f"fitted at this corner, logic co-simulated); ferr_ppm over the phase start's "
         f"{LOCKED_BEHAV} REF cycles after lock")
    settling = {"minutes_behav": values["minutes"] + values_f["minutes"]}
    phase, lock = start_figures(values, waves_p, trace, 0.5, behav_center, extra=LOCKED_BEHAV)
    ferr, _ = start_figures(values_f, waves_f, trace_f, 0.5, behav_center, "_ferr",
                            extra=LOCKED_BEHAV)
    settling.update(phase)
    settling.update(ferr)
    if lock is not None:
        settling.update(locked_frequency(measure.crossings(*waves_p["tapi"], 0.5),
                                         lock, waves_p["tapi"][0][-1], tau))
        settling.update(locked_reads(trace, lock))
    missing = [name for name in ("lock_us", "lock_ferr_us") if name not in settling]
    return settling, missing


def locked_reads(trace, lock):
    """The codes read after lock and their mean error as the logic reads it, in taps."""
    times = trace["time_ns"] * 1e-9
    codes = trace["code"][(trace["tracking"] > 0) & (times > lock + T_REF / 2)].astype(int)
    if len(codes) < 2:
        raise LoopError("fewer than two reads after lock")
    return {"locked_code_min": int(codes.min()), "locked_code_max": int(codes.max()),
            "locked_read_mean_taps": float(np.mean([read_taps(c) for c in codes])),
            "locked_reads": len(codes)}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def source_state():
    """The commit the run starts on, and whether tracked files differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"commit {commit}{' with uncommitted changes' if dirty else ''}, {stamp}"


def netlist_kind():
    """What the run simulates: the schematics, or div2's extraction with the other blocks' schematics."""
    return ("div2 extracted (capacitance only), the other blocks schematic" if spicerun.div2_drawn()
            else "schematic")


def record(path, corner, mode, lines, verdict, started):
    """Append one run to the record of make targets, failures too."""
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    path = Path(path)
    text = "" if path.exists() else "# DUMAQ loop runs\n"
    text += (f"\n## {corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C), "
             f"{mode}: {verdict}\n\n"
             f"Started on {started}, ended {stamp}; {netlist_kind()}, bench `benches/loop.py`.\n\n```\n"
             + "\n".join(lines) + "\n```\n")
    # one append a run, so corners run side by side do not overwrite each other
    with open(path, "a") as out:
        out.write(text)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def emit_figures(figures, emit):
    for name, value in figures.items():
        emit(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def preamble(folder):
    """The corner's DCO code and TDC step: the sweep beside the tap delay and lock point decks.

    Returns band, fine, kf and the frequency found, the sweep's frequency at
    fine 1024 in that band (the deck's trim measures its own DCO there), tau
    and the lock point.
    """
    vdd = spicerun.corner()["vdd"]

    def dco_code():
        band, fine, kf, f_found = dco.find_code(F_DCO, folder / "sweep")
        f_mid = dco.code_frequency(folder / "sweep" / "mid", band, dco.FINE_MID, f_found, vdd)
        return band, fine, kf, f_found, f_mid

    def tdc_step():
        tau, estimate = tap_delay(folder / "tau")
        parts = 2 if jobs >= 3 else 1
        return tau, estimate, lock_point(folder / "code", vdd, tau, estimate, parts=parts)

    # three decks at a time for a few minutes, inside signoff too; fewer
    # when $DUMAQ_JOBS says so
    jobs = max(1, int(os.environ.get("DUMAQ_JOBS", "3")))
    with ThreadPoolExecutor(max_workers=min(2, jobs)) as pool:
        code_job, tdc_job = pool.submit(dco_code), pool.submit(tdc_step)
        return code_job.result() + tdc_job.result()


def bench(args, emit):
    started = time.monotonic()
    c = spicerun.corner()
    vdd = c["vdd"]
    folder = spicerun.run_dir(f"loop_{c['name']}_{'split' if args.split else 'whole'}")
    emit(f"corner {c['name']}: {c['process']} {vdd} V {c['temp']} C, "
         f"{'split' if args.split else 'whole transistor loop'}")

    band, fine, kf, f_found, f_mid, tau, estimate, center = preamble(folder)
    PROGRESS.tau = tau
    PROGRESS.stage = "loop runs with the co-simulated logic"
    emit_figures({"dco_band": band, "dco_fine": fine, "dco_preset_mhz": f_found / 1e6,
                  "dco_mid_mhz": f_mid / 1e6, "kdco_ppm": kf * 1e6, "tau_ps": tau * 1e12,
                  "center_estimate_ps": estimate * 1e12, "center_ps": center * 1e12,
                  "mosfets": mosfet_count(netlist_text()),
                  "minutes_preamble": (time.monotonic() - started) / 60}, emit)

    vvp = build_logic(folder)
    if args.split:
        figures, missing = split(folder, vvp, vdd, band, fine, kf, f_found, f_mid, tau, center, emit)
    else:
        figures, missing = whole(folder, vvp, vdd, band, fine, kf, f_found, tau, center, emit)
    emit_figures(figures, emit)
    for note in NOTES:
        emit(note)
    emit(f"minutes = {(time.monotonic() - started) / 60:.4f}")
    return missing


# ------------------------------------------------------------------------------
# The metric on the model alone
# ------------------------------------------------------------------------------
# tau and the DCO gain a fine LSB of the split's runs at typ, slow and fast
# (CI's runs of commits 1ef2c17 and b6aebec), and the lock point, FB after
# REF at the 15/16 boundary (the loop bench's vernier, by hand on the main
# line after doc/failures.md, section 5, item 26); the split with the
# extracted div2 measured the same to 0.1 % (by hand, commits 178aade and
# 7ec5e7b: 54.40 / 83.11 / 37.80 ps, 48.18 / 35.46 / 61.18 ppm, 397.4 /
# 605.9 / 261.8 ps)
CHECK_CORNERS = {"typ": (54.4e-12, 48.2e-6, 397.4e-12), "slow": (83.1e-12, 35.5e-6, 605.9e-12),
                 "fast": (37.8e-12, 61.2e-6, 261.8e-12)}
# Copies of the model judged against the model itself: (DCO gain, integral
# gain, TDC step) times the true ones. Those in CHECK_MUST_FAIL must read
# over the model_agreement row at every start; the others are printed.
CHECK_COPIES = {"model": (1.0, 1.0, 1.0), "gain x0.5": (0.5, 1.0, 1.0), "gain x0.7": (0.7, 1.0, 1.0),
                "gain x1.5": (1.5, 1.0, 1.0), "gain x2": (2.0, 1.0, 1.0),
                "no integral": (1.0, 0.0, 1.0), "integral x4": (1.0, 4.0, 1.0),
                "tau x1.2": (1.0, 1.0, 1.2)}
CHECK_MUST_FAIL = ("gain x0.5", "gain x1.5", "gain x2", "no integral", "integral x4")
CHECK_ROW = 20.0                 # the specification's model_agreement row, %
CHECK_LATENCIES = 4              # places of the DCO's edge across its period
CHECK_WHITE = -88.0              # the DCO's white FM at 1 MHz, dBc/Hz (the model bench's, about)


def model_check(offset_taps=OFFSET_TAPS, reads=STEP_READS, corners=CHECK_CORNERS):
    """step_err_pct of copies of the model against the model itself, at the bench's step and window.

    The "transistors" are the model (model/timeloop.py) at the true DCO
    gain, tau and wide gains, started in lock as the split's REF-offset run
    is, at seven places of the phase across the lock point's two taps and
    CHECK_LATENCIES places of its DCO's edge across a DCO period, and
    perturbed in turn: its start a quarter tap either way, its DCO 2 LSB off
    lock either way, or the DCO's white FM (three seeds). Each copy in
    CHECK_COPIES starts from the unperturbed state, as the bench's model
    starts from the run's (from_offset). Returns ({(corner, copy): (lowest,
    highest)}, {corner: the truth's lowest read against REF's edge, in taps}),
    the latter from the lock point: a read under 0 would be a stale read on
    the chip.
    """
    out, margins = {}, {}
    white = 10 ** (CHECK_WHITE / 10) * 1e12
    perturbations = ((0.25, 0, None), (-0.25, 0, None), (0, 2, None), (0, -2, None),
                     (0, 0, 1), (0, 0, 2), (0, 0, 3))
    for name, (tau, kf, center) in corners.items():
        norm = round(tau / T_REF * 2**20)
        regs = wide_registers(kf)
        ref_edge = MID_CODE - center / tau             # REF's edge on the model's line, in taps
        values = {copy: [] for copy in CHECK_COPIES}
        lowest = np.inf
        for place in np.arange(CHECK_LATENCIES) / CHECK_LATENCIES:
            delay = timeloop.lock_delay(tau) - place / F_DCO
            latency = model_latency(tau, delay)
            for phase in np.linspace(-0.9, 0.9, 7):
                held = MID_CODE if phase > 0 else MID_CODE - 1
                start = {"code": held, "fine": 1024, "phase_s": (phase + offset_taps) * tau}
                first = timeloop.lock_delay(tau) + start["phase_s"]
                integral = timeloop.Filter(norm, regs["gain_p"], regs["gain_i"]).hold(1024, held)
                for shift, off_lock, seed in perturbations:
                    curve = F_DCO * (1.0 + kf * (np.arange(2048) - integral - off_lock))
                    advance = np.zeros(reads + 1)
                    if seed is not None:
                        advance = np.random.default_rng(seed).normal(
                            0.0, timeloop.white_sigma(white, F_DCO), reads + 1)
                    codes = timeloop.run(tau, curve, 2 * M, norm, regs, advance, np.zeros(reads + 2),
                                         preset=1024, first_fb_s=first + shift * tau,
                                         held_code=held, latency_s=latency)["code"]
                    lowest = min(lowest, codes.min() - ref_edge)
                    for copy, (gain, integral_scale, tau_scale) in CHECK_COPIES.items():
                        copy_regs = dict(gain_p=regs["gain_p"],
                                         gain_i=int(round(regs["gain_i"] * integral_scale)))
                        model = from_offset(start, reads + 1, tau, kf * gain, delay, copy_regs,
                                            tdc_tau=tau * tau_scale)
                        values[copy].append(step_err(codes, model))
        for copy, figures in values.items():
            out[name, copy] = (min(figures), max(figures))
        margins[name] = float(lowest)
    return out, margins


def check_table(results, margins):
    """The model check's lines: each copy's range at each corner, and the verdict against the row."""
    corners = list(margins)
    lines = [f"{'copy':<12}" + "".join(f"{c:>16}" for c in corners) + "  against the row"]
    for copy in CHECK_COPIES:
        cells = "".join(f"{results[c, copy][0]:7.1f} to {results[c, copy][1]:5.1f}" for c in corners)
        lows = [results[c, copy][0] for c in corners]
        highs = [results[c, copy][1] for c in corners]
        if copy == "model":
            verdict = "passes" if max(highs) <= CHECK_ROW else "FAILS: the model misses its own row"
        elif copy in CHECK_MUST_FAIL:
            verdict = "fails it (caught)" if min(lows) > CHECK_ROW else "passes somewhere: MISSED"
        else:
            verdict = ("fails it" if min(lows) > CHECK_ROW else
                       "passes somewhere (printed only)")
        lines.append(f"{copy:<12}{cells}  {verdict}")
    lines.append("lowest read after REF's edge, taps:" + "".join(f" {c} {margins[c]:.2f}" for c in corners))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--split", action="store_true",
                        help="two transistor runs in lock and behavioural settling runs")
    parser.add_argument("--record", help="append the run, failures too, to this file")
    parser.add_argument("--model-check", action="store_true",
                        help="the agreement metric on the model alone, no simulation")
    parser.add_argument("--offset-taps", type=int, default=OFFSET_TAPS, help="with --model-check")
    parser.add_argument("--reads", type=int, default=STEP_READS, help="with --model-check")
    args = parser.parse_args()

    if args.model_check:
        print(f"step_err_pct of copies of the model against the model itself, REF {args.offset_taps} "
              f"taps earlier, {args.reads} reads after the first, wide gear (row {CHECK_ROW:.0f} %)")
        for line in check_table(*model_check(args.offset_taps, args.reads)):
            print(line)
        return 0

    lines = []

    def emit(line):
        print(line, flush=True)
        lines.append(line)

    corner = spicerun.corner()
    mode = "split" if args.split else "whole transistor loop"
    started = source_state()
    try:
        with PROGRESS:
            missing = bench(args, emit)
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, LoopError,
            subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as err:
        emit(f"loop bench failed: {err}")
        if args.record:
            record(args.record, corner, mode, lines, "failed", started)
        return 1
    if missing:
        emit(f"loop bench failed: no {', '.join(missing)}")
    if args.record:
        record(args.record, corner, mode, lines, "failed" if missing else "ran", started)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
