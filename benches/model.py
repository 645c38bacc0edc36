#!/usr/bin/env python3
# ==============================================================================
# model.py  --  the model bench: block figures, then the loop model
# ==============================================================================
"""The phase-domain model of DUMAQ, fed by block benches run here at the corner.

Every figure comes from a simulation in this run, or for the plant's TDC
and divm timing from the committed table's runs of the same decks (below).
The corner comes from signoff's environment, or DUMAQ_CORNER, DUMAQ_TEMP
and DUMAQ_VDD. The ngspice runs go up to DUMAQ_JOBS side by side (4 unset),
in one queue:

  DCO     the codes the logic's runs use and no others (benches/decks/dco_code.sp):
          bands 0 and 63 at mid-scale fine, then every band that a run ran in at
          mid-scale, and the fine curve (0, 256, ..., 1792, 2047) of every band
          a run tracked in or calibrated at. The plant's table takes the bands
          no run used from the band model through bands 0 and 63, corrected by
          the measured bands, and their ends from the measured curves' shape
          over the band index; the runs are repeated until every band they use
          is measured, so no figure rests on an estimate.
  TDC     the tap delay tau and the lock point (the loop bench's decks), the
          stale flag's and the word's flux windows and the counter's sampling
          instant (the TDC bench's line deck), for the plant's table
          (benches/plant_timing.py, as model/make_tables.py measures them).
  div     div2's delay (benches/decks/ckbuf.sp) and divm's FB latency at M = 10
          (the plant's t_fb too).
          The TDC's figures and divm's latency are taken from the corner's
          committed table instead where it was made at this process, supply
          and temperature by the same decks on the same netlists (their sha1
          checked: none of them is the DCO's), else run here.
  noise   the DCO's phase noise by source (impulse sensitivity and .noise,
          benches/dco_noise.py) at the band and fine code where the logic
          locks at M = 10 in a noiseless cold start around the plant; it runs
          while the remaining codes are measured.

Then the model: integrated jitter at a 500 MHz output from the time-domain
loop with the quantised TDC and the logic's arithmetic (model/timeloop.py),
at the NORM and gains that the logic stored in the noiseless cold start;
start-up and relock over every one-step hop from the logic's RTL under
Icarus around the plant at this run's table with the DCO's white and flicker
FM (tb/logic/test_model_runs.py), timed on the output's own cycles counted
over 1 us gates, each run reading back the band it locked in and the NORM
and gains it stored; then bandwidth and peaking at the DCO's local gain over
every fine code the loop may hold in lock, at each of those bands with that
NORM and those gains and the loop's delay from the measured lock point and
dividers (model/loop.py). The nine-code curves average the lower sub-DAC's
carries in, so the narrow gear is judged again at the gain measured inside
32-code segments of the bands that M = 10 and M = 5 lock in (benches/dco_segment.py:
at M = 10 both ends of the fine range and the segment of its lock, at M = 5 mid-scale), with each
lock state's NORM and gains. REF's jitter, 1 ps rms an edge, is an assumption
of the system, not a simulation.
Prints name = value lines, core minutes for each kind of run, and the
bench's minutes last.
"""
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb" / "logic"))   # the simulator's Python path is this process's

from benches import dco, dco_segment, div_check, loop, measure, plant_timing, spicerun  # noqa: E402
from model import loop as zloop  # noqa: E402
from model import plant  # noqa: E402

F_REF = plant.F_REF
T_REF = plant.T_REF
BANDS = plant.BANDS
FINE_CURVE = tuple(range(0, plant.FINE_MAX, 256)) + (plant.FINE_MAX,)   # nine codes: the compression shows
MARGIN = 1.15                    # step and length hold within this factor of the expected frequency
END_MARGIN = 2.5                 # bands 0 and 63, before anything is known
END_GUESS_HZ = {0: 0.35e9, BANDS - 1: 1.6e9}
SHAPE_GUESS = (0.95, 1.05)       # fine 0 and 2047 against mid-scale before any curve is measured
# REF's jitter, rms an edge, white: an assumption of the system (the reference
# is not designed here), as in the logic bench's plant
SIGMA_REF = 1e-12
JITTER_SEED = 20240611           # the logic bench's seed, named so in both
JOBS = int(os.environ.get("DUMAQ_JOBS", "4"))   # ngspice runs side by side, inside signoff too
ROUNDS = 8                       # logic runs until every band they use is measured
START_CASES = [f"model_start_m{m}" for m in plant.M_RANGE]
HOP_CASES = ([f"model_hop_m{m}_to_m{m + 1}" for m in range(5, 10)]
             + [f"model_hop_m{m + 1}_to_m{m}" for m in range(5, 10)])
# A first guess of the DCO's noise (the typical corner's, -88.3 dBc/Hz at 1 GHz), used
# only while the noise is simulated, to find early the bands that the noisy runs will use;
# no figure comes from it: the runs are repeated with the measured noise
GUESS_NOISE = dict(sigma_dco=plant.white_sigma(850.0, 1e9), flicker_fm=6.4e8, f_noise_hz=1e9, sigma_ref=SIGMA_REF)
GAIN_REGISTERS = ("GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs side by side
# ------------------------------------------------------------------------------
class Queue:
    """Every simulation of the bench, at most JOBS at once, with each kind's core time.

    The runs are independent and one thread each, and each has its own folder,
    so the same inputs give the same figures in any order. The logic's runs
    (one Icarus process) take a place in the queue too.
    """

    def __init__(self, jobs):
        self.pool = ThreadPoolExecutor(max_workers=max(1, jobs))
        self.lock = threading.Lock()
        self.seconds = {}
        self.runs = {}

    def submit(self, kind, fn, *args):
        def timed():
            t0 = time.time()
            try:
                return fn(*args)
            finally:
                with self.lock:
                    self.seconds[kind] = self.seconds.get(kind, 0.0) + time.time() - t0
                    self.runs[kind] = self.runs.get(kind, 0) + 1
        return self.pool.submit(timed)

    def core_minutes(self, kind):
        return self.seconds.get(kind, 0.0) / 60

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


# ------------------------------------------------------------------------------
# DCO at the codes the logic uses
# ------------------------------------------------------------------------------
class Survey:
    """The DCO's mid-scale frequency at the bands measured, and the fine curves measured."""

    def __init__(self, queue, folder, vdd):
        self.queue = queue
        self.folder = Path(folder)
        self.vdd = vdd
        self.mid = {}
        self.curves = {}

    def run(self, band, fine, expected, margin):
        return dco.code_frequency(self.folder / f"b{band:02d}_f{fine:04d}", band, fine, expected, self.vdd, margin)

    def ends(self):
        """Bands 0 and 63 at mid-scale, before anything else is known."""
        jobs = {b: self.queue.submit("dco", self.run, b, plant.FINE_MID, f, END_MARGIN)
                for b, f in END_GUESS_HZ.items()}
        return jobs

    def estimate_mid(self):
        """Every band at mid-scale: measured, else the band model through bands 0 and 63
        times the measured bands' ratio to it, interpolated over the band index."""
        model = dco.cap_model(self.mid[BANDS - 1], self.mid[0])
        index = np.arange(BANDS)
        bands = sorted(self.mid)
        ratio = np.log([self.mid[b] / model(b) for b in bands])
        f = np.array([model(b) for b in index]) * np.exp(np.interp(index, bands, ratio))
        if np.any(np.diff(f) <= 0):
            raise ModelError("the bands' mid-scale frequencies are not in order")
        return f

    def measure(self, mids=(), curves=(), first=(), emit=None):
        """Missing mid-scale points (a curve's band's too), then missing curves, side by side.

        Bands in first go to the head of the queue.
        """
        def order(bands):
            return sorted(bands, key=lambda b: (b not in first, b))
        want_mid = order((set(mids) | set(curves)) - set(self.mid))
        if want_mid:
            # the run's time step and length follow the expected frequency, so it comes from bands
            # 0 and 63 alone: a band's figure does not depend on which bands were measured before it
            guess = dco.cap_model(self.mid[BANDS - 1], self.mid[0])
            jobs = {b: self.queue.submit("dco", self.run, b, plant.FINE_MID, guess(b), MARGIN) for b in want_mid}
            self.mid.update({b: job.result() for b, job in jobs.items()})
            self.estimate_mid()
        want_curve = order(set(curves) - set(self.curves))
        jobs = {(b, fine): self.queue.submit("dco", self.run, b, fine, self.mid[b], MARGIN)
                for b in want_curve for fine in FINE_CURVE if fine != plant.FINE_MID}
        for b in want_curve:
            f = np.array([self.mid[b] if fine == plant.FINE_MID else jobs[(b, fine)].result()
                          for fine in FINE_CURVE])
            self.curves[b] = f
            if emit:
                per_lsb = np.diff(f) / np.diff(FINE_CURVE) / (0.5 * (f[1:] + f[:-1])) * 1e6
                emit(f"# band {b}: gain per LSB between the codes {FINE_CURVE[0]}, {FINE_CURVE[1]}, ..., "
                     f"{FINE_CURVE[-1]}, ppm: " + " ".join(f"{g:.1f}" for g in per_lsb))

    def table(self, tau, name, timing=None):
        """The plant's table: measured bands as measured, the others estimated (no run uses them)."""
        f_mid = self.estimate_mid()
        index = np.arange(BANDS)
        if self.curves:
            bands = sorted(self.curves)
            mid = FINE_CURVE.index(plant.FINE_MID)
            low = np.interp(index, bands, [self.curves[b][0] / self.curves[b][mid] for b in bands])
            high = np.interp(index, bands, [self.curves[b][-1] / self.curves[b][mid] for b in bands])
        else:
            low, high = (np.full(BANDS, r) for r in SHAPE_GUESS)
        return plant.Table(f_mid * low, f_mid, f_mid * high, tau, name,
                           timing=None if timing is None else {k: f["value"] for k, f in timing.items()})


def table_json(table, corner, survey, timing):
    return {"corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
            "temp": corner["temp"], "made_by": "benches/model.py (this run's DCO codes, TDC and dividers)",
            "measured_mid_bands": sorted(survey.mid), "measured_curve_bands": sorted(survey.curves),
            "tau_s": table.tau, "timing": timing, "f_fine0_hz": table.f0.tolist(),
            "f_fine1024_hz": table.f_mid.tolist(), "f_fine2047_hz": table.f_max.tolist()}


# ------------------------------------------------------------------------------
# DCO gain inside segments of the lower sub-DAC
# ------------------------------------------------------------------------------
SEGMENT_M = (10, 5)              # the calibration's band, and the band with the largest gain
# Where the segments sit: at M = 10 both ends of the fine range, where its gain relative to f differs
# most from the mean, and the lock's own segment; at M = 5 mid-scale (its gain varies by about 2 % over
# the range). A band's run took 3.6 to 3.8 minutes of a core at M = 10 and 1.2 to 1.6 at M = 5 by hand.
SEGMENT_PLACES = {10: (32, 1984), 5: (1024,)}


class Segments:
    """Runs of benches/dco_segment.py in the queue, one a band with all its segments."""

    def __init__(self, queue, survey, folder, vdd):
        self.queue = queue
        self.survey = survey
        self.folder = Path(folder)
        self.vdd = vdd
        self.jobs = {}

    def want(self, band, bases):
        """The band's segments at bases, unless the band already has its run."""
        if band in self.jobs:
            return
        bases = sorted(set(bases))
        if band in self.survey.curves:
            expected = [float(np.interp(base + dco_segment.MIDDLE, FINE_CURVE, self.survey.curves[band]))
                        for base in bases]
        else:
            expected = [self.survey.mid[band]] * len(bases)
        self.jobs[band] = self.queue.submit("segment", dco_segment.run, self.folder / f"b{band:02d}", band,
                                            bases, expected, self.vdd)

    def results(self, band):
        return self.jobs[band].result() if band in self.jobs else []


def segment_bandwidth(states, segments, curves, tau, delta):
    """The narrow gear at each segment's gain, for every lock state at SEGMENT_M; per state and worst.

    curves: {band: (codes, Hz)}; each segment's slope is also given against its
    band's mean slope (F(2047) - F(0)) / 2047, what the gain calibration measures.
    """
    rows = []
    for s in states:
        if s["m"] not in SEGMENT_M:
            continue
        found = segments.results(s["band"])
        if not found:
            raise ModelError(f"no segment measured at band {s['band']} (M = {s['m']})")
        codes, freqs = curves[s["band"]]
        mean_slope = (freqs[-1] - freqs[0]) / (codes[-1] - codes[0])
        gains = np.array([r["gain"] for r in found])
        ratios = np.array([r["gain"] * r["f_hz"] / mean_slope for r in found])
        g1, k1 = zloop.loop_gains(zloop.gear_gains(s["gains"]), 1.0, s["norm"], tau)
        bw, peak, stable = zloop.scaled_figures(g1, k1, gains, delta)
        if np.any(gains <= 0):
            bw = np.where(gains > 0, bw, 0.0)
        rows.append(dict(m=s["m"], band=s["band"], norm=s["norm"], gains=zloop.gear_gains(s["gains"]),
                         places=[r["base"] for r in found], kdco=gains, ratios=ratios, bw=bw, peak=peak,
                         stable=bool(stable.all())))
    if not rows:
        raise ModelError(f"no lock state at M = {' or '.join(map(str, SEGMENT_M))}")
    return rows


# ------------------------------------------------------------------------------
# Dividers
# ------------------------------------------------------------------------------
def div2_delay(folder, vdd):
    """div2's delay from the ring node's rise to the I phase's edge, at 1 GHz."""
    div_check.run_deck(folder, div_check.MAX_STEP)
    columns = div_check.read_table(Path(folder) / "ckbuf.dat")
    time_s = columns["time"]
    ck = measure.crossings(time_s, columns["v(xdut.ckp)"] - columns["v(xdut.ckn)"], 0.0, rising=True)
    ck = ck[ck > div_check.SETTLE]
    i_edges = measure.crossings(time_s, columns["v(i)"], vdd / 2, rising=True)
    i_edges = i_edges[i_edges > div_check.SETTLE]
    delays = [e - ck[ck < e][-1] for e in i_edges if np.any(ck < e)]
    if len(delays) < 4:
        raise ModelError("fewer than four I edges after the settling window")
    return float(np.median(delays))


# ------------------------------------------------------------------------------
# Gains the logic stored
# ------------------------------------------------------------------------------
def stored_gains(entry, name):
    """The four gain registers that a run read back; every one must be known."""
    gains = entry.get("gains")
    if not gains or any(gains.get(g) is None for g in GAIN_REGISTERS):
        raise ModelError(f"{name}: the gains read back unknown ({gains})")
    return {g: int(gains[g]) for g in GAIN_REGISTERS}


def report_gains(entries, table, emit):
    """Each start's stored gains against reset x design gain / the table's gain at its calibration band."""
    worst = 0.0
    for e in sorted((e for e in entries if e["kind"] == "start" and "band" in e), key=lambda e: e["m"]):
        gains, band = stored_gains(e, e["name"]), e.get("gain_band")
        if band is None:
            raise ModelError(f"{e['name']}: no gain calibration seen")
        ideal = zloop.ideal_gains(table, band)
        errors = [(gains[g] / ideal[g] - 1) * 100 for g in GAIN_REGISTERS]
        err = max(errors, key=abs)
        worst = err if abs(err) > abs(worst) else worst
        emit(f"# gains stored at M = {e['m']}, calibrated at band {band} "
             f"({zloop.calibration_gain(table, band) * 1e6:.2f} ppm/LSB): "
             + "/".join(str(gains[g]) for g in GAIN_REGISTERS) + " against "
             + "/".join(f"{ideal[g]:.0f}" for g in GAIN_REGISTERS) + f" ({err:+.2f} %)")
    emit(f"gain_stored_err_pct = {worst:.2f}")


# ------------------------------------------------------------------------------
# Relock and start-up through the RTL
# ------------------------------------------------------------------------------
def logic_runs(folder, table_path, noise, cases=None):
    """tb/logic/test_model_runs.py under cocotb on Icarus, every case or those named; its entries.

    noise: dict(sigma_dco, flicker_fm, f_noise_hz, sigma_ref) for the plant (zeros: noiseless).
    """
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "runs.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="dumaq_ctrl",
                 build_dir=folder / "sim", always=True, log_file=folder / "build.log")
    env = dict(MODEL_TABLE=str(table_path), MODEL_SIGMA_DCO=repr(noise["sigma_dco"]),
               MODEL_FLICKER_FM=repr(noise["flicker_fm"]), MODEL_F_NOISE_HZ=repr(noise["f_noise_hz"]),
               MODEL_SIGMA_REF=repr(noise["sigma_ref"]), MODEL_RESULTS=str(results))
    runner.test(test_module="test_model_runs", hdl_toplevel="dumaq_ctrl", build_dir=folder / "sim",
                test_dir=folder, seed=JITTER_SEED, results_xml=str(folder / "results.xml"),
                extra_env=env, log_file=folder / "runs.log", testcase=cases)
    if not results.exists():
        raise ModelError(f"the logic runs wrote no results; see {folder / 'runs.log'}")
    entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    if cases is not None and sorted(e["name"] for e in entries) != sorted(cases):
        raise ModelError(f"the logic runs wrote {len(entries)} results for {len(cases)} cases; "
                         f"see {folder / 'runs.log'}")
    return entries


def bands_of(entry):
    """(every band the run's DCO ran in, the bands it ran in at other codes than mid-scale)."""
    for key in ("bands_mid", "bands_curve"):
        if key not in entry:
            raise ModelError(f"{entry['name']}: no record of the bands it ran in")
    return set(entry["bands_mid"]) | set(entry["bands_curve"]), set(entry["bands_curve"])


def logic_groups(queue, folder, table_path, noise, cases, groups):
    """The cases split into up to groups Icarus runs side by side in the queue; all entries."""
    parts = [cases[i::groups] for i in range(min(groups, len(cases)))]
    jobs = [queue.submit("logic", logic_runs, Path(folder) / f"g{i}", table_path, noise, part)
            for i, part in enumerate(parts)]
    return [e for job in jobs for e in job.result()]


def until_measured(queue, survey, tau, timing, corner, folder, name, noise, cases, emit, urgent=None,
                   on_final=None, groups=1, rounds=ROUNDS, stop=None):
    """The logic's runs, repeated until every band they ran in is measured; their entries.

    After each round the bands that the runs used and the survey lacks are
    measured: mid-scale first, and a band's curve once every band of that run
    is measured at mid-scale (the searches run at mid-scale, so the path is then
    the one that stands). on_final(entry) is called for each run as soon as all
    that it used is measured: its figures can no longer change. The bands of
    the run named urgent are measured first. With stop, the rounds end as soon
    as stop() holds, and the entries are None if the runs still used
    unmeasured bands then.
    """
    told = set()
    for round_ in range(1, rounds + 1):
        table = survey.table(tau, corner["name"], timing)
        path = folder / f"{name}{round_}" / f"{corner['name']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(table_json(table, corner, survey, timing), indent=1) + "\n")
        entries = logic_groups(queue, path.parent, path, noise, cases, groups)
        mids, curves, first, done = set(), set(), set(), True
        for e in entries:
            if e["name"] == urgent:
                first = bands_of(e)[0]
            used, tracked = bands_of(e)
            mids |= used
            if used <= set(survey.mid):
                curves |= tracked
                if tracked <= set(survey.curves):
                    if on_final and e["name"] not in told:
                        told.add(e["name"])
                        on_final(e, path)
                    continue
            done = False
        if done:
            emit(f"# {name}: {len(entries)} runs on measured codes only after {round_} round(s)")
            return entries, path
        survey.measure(mids, curves, first=first, emit=emit)
        if stop and stop():
            return None, path
    raise ModelError(f"{name}: the runs still used unmeasured bands after {rounds} rounds")


def relock_time(entry):
    """A hop's relock, us: the later of LOCK asserted again and the last 1 us count off by over
    100 ppm (the case's relock_us), as a start-up takes the later of its two; None if either is missing."""
    if entry.get("lock_us") is None or entry.get("relock_us") is None:
        return None
    return max(entry["lock_us"], entry["relock_us"])


def report_runs(entries, emit):
    """Each start-up's and hop's figure and failures; (starts, hops, failed names)."""
    starts = [e for e in entries if e["kind"] == "start"]
    hops = [e for e in entries if e["kind"] == "hop"]
    if len(starts) != 6 or len(hops) != 10:
        raise ModelError(f"{len(starts)} start-ups and {len(hops)} hops ran, not 6 and 10")

    def us(value):
        return "none" if value is None else f"{value:.2f} us"
    for e in entries:
        if e["kind"] == "start":
            text = f"{us(e.get('startup_us'))} (lock {us(e.get('lock_us'))}, count {us(e.get('count_us'))})"
        else:
            text = f"{us(relock_time(e))} (lock {us(e.get('lock_us'))}, count {us(e.get('relock_us'))})"
        emit(f"# {e['name']}: {text}{'; ' + '; '.join(e['failures']) if e['failures'] else ''}")
    failed = [e["name"] for e in entries if e["failures"]]
    emit(f"logic_run_failures = {len(failed)}")
    return starts, hops, failed


def lock_states(entries):
    """Every (M, band, NORM, gains) that a run held in lock, once each."""
    states = {}
    for e in entries:
        held = []
        if e["kind"] == "start" and "band" in e:
            held.append((e["m"], e))
        if e["kind"] == "hop":
            if "start" in e:
                held.append((e["m0"], e["start"]))
            if "band" in e:
                held.append((e["m1"], e))
        for m, where in held:
            if where.get("norm") is None:
                raise ModelError(f"{e['name']}: NORM read back unknown")
            gains = stored_gains(where, e["name"])
            key = (m, where["band"], where["norm"], tuple(gains[g] for g in GAIN_REGISTERS))
            states.setdefault(key, dict(m=m, band=where["band"], norm=where["norm"], gains=gains, runs=[]))
            states[key]["runs"].append(e["name"])
    return [states[key] for key in sorted(states)]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench(emit, queue):
    start = time.time()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.run_dir(f"model_{corner['name']}")
    emit(f"# corner {corner['name']}: {corner['process']} {vdd} V {corner['temp']} C, schematic; "
         f"up to {JOBS} simulations side by side")
    emit("# REF: 1 ps rms an edge, white, in the jitter, start-up and relock: an assumption of the system, "
         "not a simulation")

    # the TDC's line, tap delay and lock point and divm's latency come from the committed table where
    # it was made at this corner by the same decks on the same netlists (their sha1 checked); what is
    # not there runs side by side with div2's delay and the band ends, the TDC's line run first
    committed = plant_timing.committed_line(corner)
    step = plant_timing.committed_step(corner)
    t_fb = plant_timing.committed_fb(corner)
    line_job = None if committed else queue.submit("blocks", plant_timing.tdc_line, folder / "tdc")
    step_job = None if step else queue.submit("blocks", plant_timing.tdc_step, folder / "step", vdd)
    survey = Survey(queue, folder / "dco", vdd)
    ends = survey.ends()
    div2_job = queue.submit("blocks", div2_delay, folder / "div2", vdd)
    divm_job = (None if t_fb is not None
                else queue.submit("blocks", plant_timing.divm_latency, folder / "divm", vdd))
    survey.mid.update({b: job.result() for b, job in ends.items()})
    emit(f"dco_band0_mid_mhz = {survey.mid[0] / 1e6:.2f}")
    emit(f"dco_band63_mid_mhz = {survey.mid[BANDS - 1] / 1e6:.2f}")
    tau, center = step or step_job.result()
    emit(f"tau_ps = {tau * 1e12:.2f}")
    emit(f"lock_point_ps = {center * 1e12:.1f}")
    if t_fb is None:
        t_fb = divm_job.result()
    # the plant's timing, as the committed tables take it (benches/plant_timing.py)
    table_name = f"model/tables/{corner['name']}.json"
    for what, taken in (("TDC windows and t_count (the TDC's line deck, tdc.spice)", committed),
                        ("tau and lock point (loop_tau.sp, loop_code.sp's vernier, tdc.spice)", step),
                        ("divm's latency at M = 10 (divm.sp, divm.spice, latch.spice)", divm_job is None)):
        if taken:
            emit(f"# plant's {what}: the committed table {table_name}, made by the same decks on the same "
                 "netlists at this process, supply and temperature (their sha1 checked), so they are not "
                 "run again")
    _, timing = plant_timing.assemble(tau, center, committed or line_job.result(), t_fb)
    for key in plant.TIMING_FIELDS:
        value = timing[key]["value"]
        text = "..".join(f"{v * 1e12:.0f}" for v in value) if isinstance(value, list) else f"{value * 1e12:.1f}"
        emit(f"# plant {key[:-2]}: {text} ps ({timing[key]['made_by']})")
    emit(f"minutes_timing = {(time.time() - start) / 60:.2f}")

    # the noiseless cold start at M = 10 until every code it uses is measured; the DCO's noise
    # at its lock starts as soon as it stands
    noise_job, noise_lines, first_box = {}, [], {}

    def final(entry, path):
        if entry["name"] != "model_start_m10" or noise_job:
            return
        if entry["failures"] or "band" not in entry:
            raise ModelError(f"the noiseless cold start at M = 10 failed: {'; '.join(entry['failures'])}")
        from benches import dco_noise
        first_box["entry"] = entry
        noise_job["t0"] = time.time()
        noise_job["job"] = queue.submit("noise", dco_noise.measure, folder / "noise", entry["band"],
                                        entry["fine"], noise_lines.append)

    quiet = dict(sigma_dco=0.0, flicker_fm=0.0, f_noise_hz=1e9, sigma_ref=0.0)
    until_measured(queue, survey, tau, timing, corner, folder, "code_m10", quiet, ["model_start_m10"], emit,
                   on_final=final)
    if "job" not in noise_job:
        raise ModelError("the noiseless cold start at M = 10 never stood on measured codes")
    first = first_box["entry"]
    first_gains = stored_gains(first, "the noiseless cold start at M = 10")
    segments = Segments(queue, survey, folder / "segment", vdd)
    lock_segment = first["fine"] // dco_segment.SEGMENT * dco_segment.SEGMENT
    segments.want(first["band"], sorted(set(SEGMENT_PLACES[10]) | {lock_segment}))
    emit(f"noise_band = {first['band']}")
    emit(f"noise_fine = {first['fine']}")
    emit(f"minutes_code = {(time.time() - start) / 60:.2f}")
    # while the noise is simulated: the noisy runs at a guess of it, for the bands they will use
    guess, _ = until_measured(queue, survey, tau, timing, corner, folder, "guess", GUESS_NOISE,
                              START_CASES + HOP_CASES, emit, groups=JOBS, stop=noise_job["job"].done)
    # the bands that the guess's start-ups and hops held at M = 10 and 5, measured early; the runs
    # below may add others
    for e in guess or []:
        held = [(e["m"], e)] if e["kind"] == "start" else [(e["m0"], e.get("start") or {}), (e["m1"], e)]
        for m, where in held:
            if m in SEGMENT_M and where.get("band") in survey.mid:
                segments.want(where["band"], SEGMENT_PLACES[m])

    d2 = div2_job.result()
    dm = t_fb
    delta = zloop.loop_delay(center, d2, dm)
    emit(f"div2_delay_ps = {d2 * 1e12:.1f}")
    emit(f"divm_latency_ps = {dm * 1e12:.1f}")
    emit(f"loop_delay_ps = {delta * T_REF * 1e12:.1f}")
    emit(f"# loop delay: the DCO edge behind FB at lock comes lock point - div2 - divm = {delta * T_REF * 1e12:.1f} ps "
         f"after REF ({delta:.4f} REF periods; the lock point's 16 taps alone would be "
         f"{zloop.fb_delay(tau):.4f}); the logic's and the fine DAC's own delays are not in it")

    # DCO phase noise there
    noise = noise_job["job"].result()
    for line in noise_lines:
        emit(line)
    f_osc = noise["f_osc_hz"]
    # white FM: L(f) = white_fm / f^2 is a period jitter accumulating as c T, c = white_fm / f_osc^2
    sigma_dco = plant.white_sigma(noise["white_fm"], f_osc)
    emit(f"l1m_dbc = {noise['l1m_dbc']:.2f}")
    emit(f"sigma_dco_ps = {sigma_dco * 1e12:.3f}")
    emit(f"minutes_noise = {(time.time() - noise_job['t0']) / 60:.2f}")

    # jitter at a 500 MHz output
    from model import timeloop
    t0 = time.time()
    # at the band, measured fine curve, NORM and gains of the logic's own noiseless lock at M = 10
    emit("# jitter at the gains stored at M = 10: " + "/".join(str(first_gains[g]) for g in GAIN_REGISTERS))
    # A fine curve that falls back somewhere (a weak DAC bit) has no single code for the frequency and
    # no loop to time: the jitter is left unprinted, like an unstable bandwidth below, and its row fails,
    # while the start-up, relock and bandwidth parts still run and print what they find.
    points = (FINE_CURVE, survey.curves[first["band"]])
    try:
        reads = timeloop.read_effect(tau, band=first["band"], points=points,
                                     norm=first.get("norm"), gains=first_gains, white_fm=noise["white_fm"],
                                     flicker_fm=noise["flicker_fm"], f_osc_hz=f_osc,
                                     sigma_ref_s=SIGMA_REF, seed=JITTER_SEED, loop_delay_s=delta * T_REF)
    except ValueError as err:   # timeloop.LockLost is one too
        emit(f"# jitter_ps unprinted: {err}")
        reads = None
    if reads is not None:
        emit(f"# jitter at band {first['band']}, fine {reads['boundary']['lock_fine']:.0f}, "
             f"{reads['boundary']['kdco_rel'] * 1e6:.2f} ppm/LSB, NORM {reads['boundary']['norm']}")
        emit(f"jitter_ps = {reads['boundary_ps']:.3f}")
        emit(f"linear_jitter_ps = {reads['linear_ps']:.3f}")
        # design review M-2: the earlier mid-tread read, code 16 as no error over a whole tap
        emit(f"jitter_mid_tread_ps = {reads['mid_tread_ps']:.3f}")
        emit("# jitter_ps: the logic's read of a tap boundary, e = (code - 16 + 1/2) tau/T_REF; "
             "jitter_mid_tread_ps: the same loop and noise with e = (code - 16) tau/T_REF")
        emit("# jitter_ps and linear_jitter_ps take the DCO edge behind FB at the measured loop delay "
             "(loop_delay_ps: the lock point less div2's and divm's latencies)")
        emit("# jitter: an estimate from simulated sensitivities and device noise (schematic), "
             "with REF at 1 ps rms as an assumption of the system")
    emit(f"minutes_jitter = {(time.time() - t0) / 60:.2f}")

    # start-up and relock through the RTL, with the DCO's white and flicker FM
    t0 = time.time()
    noisy = dict(sigma_dco=sigma_dco, flicker_fm=noise["flicker_fm"], f_noise_hz=f_osc, sigma_ref=SIGMA_REF)
    entries, _ = until_measured(queue, survey, tau, timing, corner, folder, "logic", noisy,
                                START_CASES + HOP_CASES, emit, groups=JOBS)
    starts, hops, failed = report_runs(entries, emit)
    for e in sorted(starts, key=lambda e: e["m"]):
        if "band" in e:
            emit(f"dco_band_m{e['m']} = {e['band']}")
    if failed:
        emit(f"# start-up or relock cases that failed: {', '.join(failed)}")
    startup = [e.get("startup_us") for e in starts]
    relock = [relock_time(e) for e in hops]
    if None not in startup:
        emit(f"startup_us = {max(startup):.3f}")
        emit(f"startup_lock_us = {max(e['lock_us'] for e in starts):.3f}")
        emit(f"startup_count_us = {max(e['count_us'] for e in starts):.3f}")
    if None not in relock:
        emit(f"relock_us = {max(relock):.3f}")
        emit(f"relock_lock_us = {max(e['lock_us'] for e in hops):.3f}")
        emit(f"relock_count_us = {max(e['relock_us'] for e in hops):.3f}")
    emit("# startup_us: the later of LOCK and the last 1 us count of the output's cycles off its target by over "
         "100 ppm; relock_us: from the write of M, the later of LOCK asserted again and the last 1 us count "
         "off M1's target by over 100 ppm")
    emit(f"minutes_logic = {(time.time() - t0) / 60:.2f}")

    # NORM as the logic stored it, against the exact tau/T_REF
    exact = tau / T_REF * zloop.NORM_ONE
    for e in sorted(starts, key=lambda e: e["m"]):
        if e.get("norm") is not None:
            emit(f"# NORM stored at M = {e['m']}: {e['norm']} against tau/T_REF {exact:.1f} "
                 f"({(e['norm'] / exact - 1) * 100:+.2f} %)")
    table = survey.table(tau, corner["name"], timing)
    report_gains(entries, table, emit)
    states = lock_states([first] + entries)
    norms = [s["norm"] for s in states]
    emit(f"norm_exact = {exact:.1f}")
    if norms:
        emit(f"norm_stored_min = {min(norms)}")
        emit(f"norm_stored_max = {max(norms)}")
    emit(f"dco_runs = {queue.runs.get('dco', 0)}")
    emit(f"dco_mid_bands = {len(survey.mid)}")
    emit(f"dco_curve_bands = {len(survey.curves)}")

    # bandwidth and peaking at the local gain over every fine code held in lock
    t0 = time.time()
    missing = [m for m in plant.M_RANGE if m not in {s["m"] for s in states}]
    if missing:
        emit(f"# bandwidth not judged: no run held lock at M = {', '.join(map(str, missing))}")
    else:
        curves = {b: (FINE_CURVE, f) for b, f in survey.curves.items()}
        over = zloop.bandwidth_over_lock(states, curves, tau, delta=delta)
        low, high = over["fines"][0], over["fines"][1]
        emit(f"# fine codes held in lock: {low} to {high} (the logic's rail rule), "
             f"{len(states)} lock states (M, band, NORM, gains) from the runs, loop delay {delta:.4f} REF periods")
        for s in over["states"]:
            emit(f"# M = {s['m']}, band {s['band']}, NORM {s['norm']}, narrow gains {s['gains']['gain_p']}/"
                 f"{s['gains']['gain_i']}: gain {s['kdco_min'] * 1e6:.1f} to "
                 f"{s['kdco_max'] * 1e6:.1f} ppm/LSB, bandwidth {s['bw_min_hz'] / 1e6:.3f} MHz "
                 f"(fine {s['bw_min_fine']}) to {s['bw_max_hz'] / 1e6:.3f} MHz (fine {s['bw_max_fine']}), "
                 f"peaking {s['peaking_db']:.2f} dB (fine {s['peaking_fine']})")
        # a code where the DCO's gain is not positive reads a bandwidth of 0; an unstable code
        # leaves its figures unprinted, and their rows fail
        for name, value, scale in (("bw_min_mhz", over["bw_min_hz"], 1e-6),
                                   ("bw_max_mhz", over["bw_max_hz"], 1e-6),
                                   ("peaking_db", over["peaking_db"], 1.0)):
            if math.isfinite(value):
                emit(f"{name} = {value * scale:.3f}")
            else:
                emit(f"# {name} unprinted: the loop is unstable at a code held in lock")
        taps = zloop.bandwidth_over_lock(states, curves, tau)
        emit(f"# with the lock point's 16 taps alone as the loop's delay ({zloop.fb_delay(tau):.4f}): "
             f"bandwidth {taps['bw_min_hz'] / 1e6:.3f} to {taps['bw_max_hz'] / 1e6:.3f} MHz, "
             f"peaking {taps['peaking_db']:.3f} dB")
        (folder / "lock_states.json").write_text(json.dumps(dict(
            tau_s=tau, delta=delta, states=states, codes=FINE_CURVE,
            curves={str(b): f.tolist() for b, f in survey.curves.items()}), indent=1) + "\n")
        for key in ("bw_min_at", "bw_max_at", "peaking_at"):
            w = over[key]
            emit(f"# {key.replace('_', ' ')}: M = {w['m']}, band {w['band']}, fine {w['fine']}, NORM {w['norm']}, "
                 f"narrow gains {w['gains']['gain_p']}/{w['gains']['gain_i']}")
    emit(f"minutes_bandwidth = {(time.time() - t0) / 60:.2f}")

    # the narrow gear again at the gain inside segments of the lower sub-DAC
    t0 = time.time()
    for s in states:
        if s["m"] in SEGMENT_M:
            segments.want(s["band"], SEGMENT_PLACES[s["m"]])
    for band in sorted({s["band"] for s in states if s["m"] in SEGMENT_M}):
        for r in segments.results(band):
            emit(f"# segment: {dco_segment.describe(r)}")
    if missing:
        emit("# segment bandwidth not judged: not every M held lock")
    else:
        rows = segment_bandwidth(states, segments, {b: (FINE_CURVE, f) for b, f in survey.curves.items()},
                                 tau, delta)
        for r in rows:
            emit(f"# M = {r['m']}, band {r['band']}, NORM {r['norm']}, narrow gains {r['gains']['gain_p']}/"
                 f"{r['gains']['gain_i']}: segments at fine " + ", ".join(map(str, r["places"]))
                 + ": gain " + " ".join(f"{g * 1e6:.1f}" for g in r["kdco"]) + " ppm/LSB, "
                 + "against the band's mean slope " + " ".join(f"{x:.3f}" for x in r["ratios"])
                 + ", bandwidth " + " ".join(f"{b / 1e6:.3f}" for b in r["bw"]) + " MHz, peaking "
                 + " ".join(f"{p:.2f}" for p in r["peak"]) + " dB")
        bw = np.concatenate([r["bw"] for r in rows])
        peak = np.concatenate([r["peak"] for r in rows])
        ratios = np.concatenate([r["ratios"] for r in rows])
        emit(f"segment_slope_ratio_min = {ratios.min():.3f}")
        emit(f"segment_slope_ratio_max = {ratios.max():.3f}")
        if all(r["stable"] for r in rows):
            emit(f"bw_segment_min_mhz = {bw.min() / 1e6:.3f}")
            emit(f"bw_segment_max_mhz = {bw.max() / 1e6:.3f}")
            emit(f"peaking_segment_db = {peak.max():.2f}")
        else:
            emit("# bw_segment_min_mhz, bw_segment_max_mhz and peaking_segment_db unprinted: the loop is "
                 "unstable at a segment's gain")
    emit(f"minutes_segment = {(time.time() - t0) / 60:.2f}")
    for kind in ("dco", "blocks", "noise", "logic", "segment"):
        emit(f"core_minutes_{kind} = {queue.core_minutes(kind):.2f}")
    emit(f"minutes = {(time.time() - start) / 60:.2f}")


def main():
    queue = Queue(JOBS)
    try:
        bench(lambda line: print(line, flush=True), queue)
    except (ModelError, measure.MeasureError, spicerun.SimulationError, loop.LoopError,
            plant.TableError, plant_timing.TimingError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        return 1
    finally:
        queue.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
