#!/usr/bin/env python3
# ==============================================================================
# model.py  --  the model bench: block figures, then the loop model
# ==============================================================================
"""The phase-domain model of DUMAQ, fed by block benches run here at the corner.

Every figure comes from a simulation in this run (corner from signoff's
environment, or DUMAQ_CORNER, DUMAQ_TEMP, DUMAQ_VDD):

  DCO     every band at mid-scale fine (benches/decks/dco_code.sp), and the
          fine curve (0, 256, ..., 1792, 2047) at the band that the logic
          chooses at each M; the plant's table takes the other bands' ends
          from their mid-scale frequency times the measured curves' shape,
          interpolated over the band index.
  TDC     the tap delay tau and the lock point (the loop bench's decks).
  div     div2's delay (benches/decks/ckbuf.sp) and divm's FB latency at M = 10.
  noise   the DCO's phase noise by source (impulse sensitivity and .noise,
          benches/dco_noise.py) at the band and fine code where the logic
          locks at M = 10 in a noiseless cold start around the plant.

Then the model: integrated jitter at a 500 MHz output from the time-domain
loop with the quantised TDC and the logic's arithmetic (model/timeloop.py),
at the NORM and gains that the logic stored in the noiseless cold start;
start-up and relock over every one-step hop from the logic's RTL under
Icarus around the plant at this run's table (tb/logic/test_model_runs.py),
each run reading back the band it locked in and the NORM and gains it
stored; then bandwidth and peaking at the DCO's local gain over every fine
code the loop may hold in lock, at each of those bands with that NORM and
those gains (model/loop.py).
Prints name = value lines and minutes for each part.
"""
import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco, divm_check, div_check, loop, measure, spicerun  # noqa: E402
from model import loop as zloop  # noqa: E402
from model import plant  # noqa: E402

F_REF = plant.F_REF
T_REF = plant.T_REF
BANDS = plant.BANDS
FINE_CURVE = tuple(range(0, plant.FINE_MAX, 256)) + (plant.FINE_MAX,)   # nine codes: the compression shows
CURVE_M = tuple(plant.M_RANGE)   # the band each M uses carries a measured fine curve
MARGIN = 1.15                    # step and length hold within this factor of the expected frequency
SIGMA_REF = 1e-12                # REF jitter, rms an edge, as in the logic bench's plant
JITTER_SEED = 20240611           # the logic bench's seed, named so in both
SURVEY_JOBS = int(os.environ.get("DUMAQ_JOBS", "4"))   # DCO survey runs side by side (Survey)
GAIN_REGISTERS = ("GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# DCO at a code
# ------------------------------------------------------------------------------
class Survey:
    """The DCO at codes, one benches/decks/dco_code.sp run each, counted and timed.

    The runs are short, independent and one thread each, and they are most of
    the bench's time, so up to SURVEY_JOBS of them run side by side even
    inside signoff (DUMAQ_JOBS sets another number): the faults stage runs
    this bench at three corners with cores to spare. Each run has its own
    folder and the same inputs give the same frequency in any order.
    """

    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.runs = 0
        self.seconds = 0.0   # wall time of the runs
        self.f_mid = None
        self.curves = {}

    def run_many(self, jobs):
        """Frequencies at (band, fine, expected, margin) jobs, in their order."""
        def one(job):
            band, fine, expected, margin = job
            return dco.code_frequency(self.folder / f"b{band:02d}_f{fine:04d}", band, fine, expected,
                                      self.vdd, margin)
        t0 = time.time()
        with ThreadPoolExecutor(max_workers=max(1, min(SURVEY_JOBS, len(jobs)))) as pool:
            out = list(pool.map(one, jobs))
        self.runs += len(jobs)
        self.seconds += time.time() - t0
        return out

    def run(self, band, fine, expected, margin=MARGIN):
        return self.run_many([(band, fine, expected, margin)])[0]

    def mids(self):
        """Every band at mid-scale fine: the plant's band table and the logic's search read them."""
        f_top, f_bottom = self.run_many([(BANDS - 1, plant.FINE_MID, 1.6e9, 2.5),
                                         (0, plant.FINE_MID, 0.35e9, 2.5)])
        guess = dco.cap_model(f_top, f_bottom)
        inner = self.run_many([(b, plant.FINE_MID, guess(b), MARGIN) for b in range(1, BANDS - 1)])
        f_mid = [f_bottom] + inner + [f_top]
        self.f_mid = np.array(f_mid)
        if np.any(np.diff(self.f_mid) <= 0):
            raise ModelError("the bands' mid-scale frequencies are not in order")
        return self.f_mid

    def curve(self, band, emit):
        """The fine curve at FINE_CURVE of one band (its mid-scale from the survey); measured once."""
        if band not in self.curves:
            f = self.f_mid[band]
            others = self.run_many([(band, fine, f, MARGIN) for fine in FINE_CURVE if fine != plant.FINE_MID])
            it = iter(others)
            self.curves[band] = np.array([f if fine == plant.FINE_MID else next(it) for fine in FINE_CURVE])
            f = self.curves[band]
            per_lsb = np.diff(f) / np.diff(FINE_CURVE) / (0.5 * (f[1:] + f[:-1])) * 1e6
            emit(f"# band {band}: gain per LSB between the codes {FINE_CURVE[0]}, {FINE_CURVE[1]}, ..., "
                 f"{FINE_CURVE[-1]}, ppm: " + " ".join(f"{g:.1f}" for g in per_lsb))
        return self.curves[band]


def dco_survey(survey, emit):
    """Every band at mid-scale, then the fine curve at each M's band.

    The logic's search ends at the band whose mid-scale frequency is nearest
    2 M f_REF when its band model holds (model/loop.py band_for); a band that
    the logic's runs lock in without a curve gets one after them.
    """
    f_mid = survey.mids()
    for m in CURVE_M:
        band = int(np.argmin(np.abs(f_mid - 2 * m * F_REF)))
        emit(f"dco_band_m{m} = {band}")
        survey.curve(band, emit)
    emit(f"dco_band0_mid_mhz = {f_mid[0] / 1e6:.2f}")
    emit(f"dco_band63_mid_mhz = {f_mid[-1] / 1e6:.2f}")
    return f_mid, dict(survey.curves)


def table_from_survey(f_mid, curves, tau, name):
    """The plant's table: each band's fine 0 and 2047 from the curves' shapes over the band index."""
    bands = sorted(curves)
    mid = FINE_CURVE.index(plant.FINE_MID)
    low = [curves[b][0] / curves[b][mid] for b in bands]
    high = [curves[b][-1] / curves[b][mid] for b in bands]
    index = np.arange(BANDS)
    f0 = f_mid * np.interp(index, bands, low)
    f_max = f_mid * np.interp(index, bands, high)
    return plant.Table(f0, f_mid, f_max, tau, name)


def table_json(table, corner):
    return {"corner": corner["name"], "process": corner["process"], "vdd": corner["vdd"],
            "temp": corner["temp"], "made_by": "benches/model.py (this run's DCO survey and TDC step)",
            "tau_s": table.tau, "f_fine0_hz": table.f0.tolist(), "f_fine1024_hz": table.f_mid.tolist(),
            "f_fine2047_hz": table.f_max.tolist()}


# ------------------------------------------------------------------------------
# Dividers
# ------------------------------------------------------------------------------
def div2_delay(folder, vdd):
    """div2's delay from the ring node's rise to the I phase's edge, at 1 GHz."""
    spicerun.run_deck(div_check.DECK, folder, dict(tstop=div_check.STOP, tmax=div_check.MAX_STEP),
                      div_check.BLOCKS)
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


def divm_latency(folder, vdd):
    """divm's FB latency beyond M clocks at M = 10, from the divider bench's deck."""
    table = divm_check.run_modulus(folder, vdd, divm_check.CLOCK_HZ.get(spicerun.corner()["name"], 600e6), 10)
    errors, latency, _ = divm_check.figures(table, vdd, 10)
    if errors or latency is None:
        raise ModelError(f"divm at M = 10: {errors} count errors, latency {latency}")
    return latency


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
def logic_runs(folder, table_path, sigma_dco, sigma_ref, cases=None):
    """tb/logic/test_model_runs.py under cocotb on Icarus, every case or those named; its entries."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "runs.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="dumaq_ctrl",
                 build_dir=folder / "sim", always=True, log_file=folder / "build.log")
    sys.path.insert(0, str(ROOT / "tb" / "logic"))
    env = dict(MODEL_TABLE=str(table_path), MODEL_SIGMA_DCO=repr(sigma_dco),
               MODEL_SIGMA_REF=repr(sigma_ref), MODEL_RESULTS=str(results))
    runner.test(test_module="test_model_runs", hdl_toplevel="dumaq_ctrl", build_dir=folder / "sim",
                test_dir=folder, seed=JITTER_SEED, results_xml=str(folder / "results.xml"),
                extra_env=env, log_file=folder / "runs.log", testcase=cases)
    if not results.exists():
        raise ModelError(f"the logic runs wrote no results; see {folder / 'runs.log'}")
    return [json.loads(line) for line in results.read_text().splitlines() if line.strip()]


def report_runs(entries, emit):
    """Each start-up's and hop's figure and failures; (starts, hops, failed names)."""
    starts = [e for e in entries if e["kind"] == "start"]
    hops = [e for e in entries if e["kind"] == "hop"]
    if len(starts) != 6 or len(hops) != 10:
        raise ModelError(f"{len(starts)} start-ups and {len(hops)} hops ran, not 6 and 10")
    for e in entries:
        figure = e.get("lock_us") if e["kind"] == "start" else e.get("relock_us")
        emit(f"# {e['name']}: {'none' if figure is None else f'{figure:.2f} us'}"
             f"{'; ' + '; '.join(e['failures']) if e['failures'] else ''}")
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
def bench(emit):
    start = time.time()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.run_dir(f"model_{corner['name']}")
    emit(f"# corner {corner['name']}: {corner['process']} {vdd} V {corner['temp']} C, schematic")

    # DCO survey: every band at mid-scale and the fine curve at each M's band
    survey = Survey(folder / "dco", vdd)
    f_mid, curves = dco_survey(survey, emit)
    emit(f"dco_runs = {survey.runs}")
    emit(f"minutes_dco = {survey.seconds / 60:.2f}")

    # TDC and dividers
    t0 = time.time()
    tau, center = loop.tap_delay(folder / "tau")
    emit(f"tau_ps = {tau * 1e12:.2f}")
    emit(f"lock_point_ps = {center * 1e12:.1f}")
    table = table_from_survey(f_mid, curves, tau, f"model {corner['name']}")
    table_path = folder / "table.json"
    table_path.write_text(json.dumps(table_json(table, corner), indent=1) + "\n")
    d2 = div2_delay(folder / "div2", vdd)
    dm = divm_latency(folder / "divm", vdd)
    emit(f"div2_delay_ps = {d2 * 1e12:.1f}")
    emit(f"divm_latency_ps = {dm * 1e12:.1f}")
    emit(f"minutes_blocks = {(time.time() - t0) / 60:.2f}")

    # the logic's code for 1 GHz: a noiseless cold start at M = 10 around the plant
    t0 = time.time()
    ran = logic_runs(folder / "code", table_path, 0.0, 0.0, cases=["model_start_m10"])
    if len(ran) != 1:
        raise ModelError(f"the noiseless cold start wrote {len(ran)} results; see {folder / 'code' / 'runs.log'}")
    first = ran[0]
    if first["failures"] or "band" not in first:
        raise ModelError(f"the noiseless cold start at M = 10 failed: {'; '.join(first['failures'])}")
    band, fine = first["band"], first["fine"]
    first_gains = stored_gains(first, "the noiseless cold start at M = 10")
    emit(f"noise_band = {band}")
    emit(f"noise_fine = {fine}")
    emit(f"minutes_code = {(time.time() - t0) / 60:.2f}")

    # DCO phase noise there
    t0 = time.time()
    from benches import dco_noise
    noise = dco_noise.measure(folder / "noise", band, fine, emit)
    f_osc = noise["f_osc_hz"]
    # white FM: L(f) = white_fm / f^2 is a period jitter accumulating as c T, c = white_fm / f_osc^2
    sigma_dco = math.sqrt(noise["white_fm"] / f_osc ** 2 * T_REF)
    emit(f"l1m_dbc = {noise['l1m_dbc']:.2f}")
    emit(f"sigma_dco_ps = {sigma_dco * 1e12:.3f}")
    emit(f"minutes_noise = {(time.time() - t0) / 60:.2f}")

    # jitter at a 500 MHz output
    from model import timeloop
    t0 = time.time()
    # at the band, measured fine curve, NORM and gains of the logic's own noiseless lock at M = 10
    emit("# jitter at the gains stored at M = 10: " + "/".join(str(first_gains[g]) for g in GAIN_REGISTERS))
    # A fine curve that falls back somewhere (a weak DAC bit) has no single code for the frequency and
    # no loop to time: the jitter is left unprinted, like an unstable bandwidth below, and its row fails,
    # while the start-up, relock and bandwidth parts still run and print what they find.
    # the curve is measured outside the try: a failed simulation stops the bench, as everywhere here
    points = (FINE_CURVE, survey.curve(band, emit))
    try:
        reads = timeloop.read_effect(tau, band=band, points=points,
                                     norm=first.get("norm"), gains=first_gains, white_fm=noise["white_fm"],
                                     flicker_fm=noise["flicker_fm"], f_osc_hz=f_osc,
                                     sigma_ref_s=SIGMA_REF, seed=JITTER_SEED)
    except ValueError as err:   # timeloop.LockLost is one too
        emit(f"# jitter_ps unprinted: {err}")
        reads = None
    if reads is not None:
        emit(f"# jitter at band {band}, fine {reads['boundary']['lock_fine']:.0f}, "
             f"{reads['boundary']['kdco_rel'] * 1e6:.2f} ppm/LSB, NORM {reads['boundary']['norm']}")
        emit(f"jitter_ps = {reads['boundary_ps']:.3f}")
        emit(f"linear_jitter_ps = {reads['linear_ps']:.3f}")
        # design review M-2: the earlier mid-tread read, code 16 as no error over a whole tap
        emit(f"jitter_mid_tread_ps = {reads['mid_tread_ps']:.3f}")
        emit("# jitter_ps: the logic's read of a tap boundary, e = (code - 16 + 1/2) tau/T_REF; "
             "jitter_mid_tread_ps: the same loop and noise with e = (code - 16) tau/T_REF")
        emit("# jitter: an estimate from simulated sensitivities and device noise (schematic)")
    emit(f"minutes_jitter = {(time.time() - t0) / 60:.2f}")

    # start-up and relock through the RTL, with the DCO's white FM
    t0 = time.time()
    entries = logic_runs(folder / "logic", table_path, sigma_dco, SIGMA_REF)
    starts, hops, failed = report_runs(entries, emit)
    if failed:
        emit(f"# start-up or relock cases that failed: {', '.join(failed)}")
    lock_times = [e["lock_us"] for e in starts]
    relock_times = [e["relock_us"] for e in hops]
    if None not in lock_times:
        emit(f"startup_us = {max(lock_times):.3f}")
    if None not in relock_times:
        emit(f"relock_us = {max(relock_times):.3f}")
    emit(f"minutes_logic = {(time.time() - t0) / 60:.2f}")

    # NORM as the logic stored it, against the exact tau/T_REF
    exact = tau / T_REF * zloop.NORM_ONE
    for e in sorted(starts, key=lambda e: e["m"]):
        if e.get("norm") is not None:
            emit(f"# NORM stored at M = {e['m']}: {e['norm']} against tau/T_REF {exact:.1f} "
                 f"({(e['norm'] / exact - 1) * 100:+.2f} %)")
    report_gains(entries, table, emit)
    states = lock_states([first] + entries)
    norms = [s["norm"] for s in states]
    emit(f"norm_exact = {exact:.1f}")
    if norms:
        emit(f"norm_stored_min = {min(norms)}")
        emit(f"norm_stored_max = {max(norms)}")

    # bands the runs locked in without a measured curve
    runs_before, seconds_before = survey.runs, survey.seconds
    for s in states:
        survey.curve(s["band"], emit)
    if survey.runs > runs_before:
        emit(f"dco_runs_after_logic = {survey.runs - runs_before}")
        emit(f"minutes_dco_after_logic = {(survey.seconds - seconds_before) / 60:.2f}")

    # bandwidth and peaking at the local gain over every fine code held in lock
    t0 = time.time()
    missing = [m for m in plant.M_RANGE if m not in {s["m"] for s in states}]
    if missing:
        emit(f"# bandwidth not judged: no run held lock at M = {', '.join(map(str, missing))}")
    else:
        curves = {b: (FINE_CURVE, f) for b, f in survey.curves.items()}
        over = zloop.bandwidth_over_lock(states, curves, tau)
        low, high = over["fines"][0], over["fines"][1]
        emit(f"# fine codes held in lock: {low} to {high} (the logic's rail rule), "
             f"{len(states)} lock states (M, band, NORM, gains) from the runs")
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
        for key in ("bw_min_at", "bw_max_at", "peaking_at"):
            w = over[key]
            emit(f"# {key.replace('_', ' ')}: M = {w['m']}, band {w['band']}, fine {w['fine']}, NORM {w['norm']}, "
                 f"narrow gains {w['gains']['gain_p']}/{w['gains']['gain_i']}")
    emit(f"minutes_bandwidth = {(time.time() - t0) / 60:.2f}")
    emit(f"minutes = {(time.time() - start) / 60:.2f}")


def main():
    try:
        bench(lambda line: print(line, flush=True))
    except (ModelError, measure.MeasureError, spicerun.SimulationError, loop.LoopError,
            plant.TableError) as err:
        print(f"model bench failed: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
