#!/usr/bin/env python3
# ==============================================================================
# model.py  --  the model bench: block figures, then the loop model
# ==============================================================================
"""The phase-domain model of DUMAQ, fed by block benches run here at the corner.

Every figure comes from a simulation in this run (corner from signoff's
environment, or DUMAQ_CORNER, DUMAQ_TEMP, DUMAQ_VDD):

  DCO     every band at mid-scale fine (benches/decks/dco_code.sp), and the
          fine curve (0, 512, 1024, 1536, 2047) at the bands that M = 5, 7
          and 10 use; the other bands' curves are their mid-scale frequency
          times the measured curve's shape, interpolated over the band index.
  TDC     the tap delay tau and the lock point (the loop bench's decks).
  div     div2's delay (benches/decks/ckbuf.sp) and divm's FB latency at M = 10.
  noise   the DCO's phase noise at 1 GHz by source (impulse sensitivity and
          .noise, benches/dco_noise.py).

Then the model: bandwidth and peaking over M = 5..10 and the fine code's
place in its band (model/loop.py); integrated jitter at a 500 MHz output from
the time-domain loop with the quantised TDC and the logic's arithmetic
(model/timeloop.py); start-up and relock over every one-step hop from the
logic's RTL under Icarus around the plant at this run's table
(tb/logic/test_model_runs.py). Prints name = value lines and minutes.
"""
import json
import math
import os
import sys
import time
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
FINE_CURVE = (0, 512, 1024, 1536, 2047)
CURVE_M = (5, 7, 10)             # the bands these M use carry the measured fine curves
MARGIN = 1.15                    # step and length hold within this factor of the expected frequency
SIGMA_REF = 1e-12                # REF jitter, rms an edge, as in the logic bench's plant
JITTER_SEED = 20240611           # the logic bench's seed, named so in both
GAIN_REGISTERS = ("GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW")


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# DCO at a code
# ------------------------------------------------------------------------------
def dco_survey(folder, vdd, emit):
    """Mid-scale frequency of every band and the fine curves at three bands."""
    def run(band, fine, expected, margin=MARGIN):
        sub = Path(folder) / f"b{band:02d}_f{fine:04d}"
        return dco.code_frequency(sub, band, fine, expected, vdd, margin)

    f_top = run(BANDS - 1, 1024, 1.6e9, 2.5)
    f_bottom = run(0, 1024, 0.35e9, 2.5)
    guess = dco.cap_model(f_top, f_bottom)
    f_mid = np.array([f_bottom] + [run(b, 1024, guess(b)) for b in range(1, BANDS - 1)] + [f_top])
    if np.any(np.diff(f_mid) <= 0):
        raise ModelError("the bands' mid-scale frequencies are not in order")
    curves = {}
    for m in CURVE_M:
        band = int(np.argmin(np.abs(f_mid - 2 * m * F_REF)))
        if band in curves:
            continue
        curves[band] = np.array([f_mid[band] if fine == 1024 else run(band, fine, f_mid[band])
                                 for fine in FINE_CURVE])
        emit(f"dco_band_m{m} = {band}")
        lower = (curves[band][2] - curves[band][0]) / 1024 / curves[band][2]
        upper = (curves[band][4] - curves[band][2]) / 1023 / curves[band][2]
        emit(f"kdco_lower_ppm_band{band} = {lower * 1e6:.2f}")
        emit(f"kdco_upper_ppm_band{band} = {upper * 1e6:.2f}")
    emit(f"dco_band0_mid_mhz = {f_mid[0] / 1e6:.2f}")
    emit(f"dco_band63_mid_mhz = {f_mid[-1] / 1e6:.2f}")
    emit(f"dco_runs = {BANDS + sum(len(FINE_CURVE) - 1 for _ in curves)}")
    return f_mid, curves


def table_from_survey(f_mid, curves, tau, name):
    """The plant's table: each band's fine 0 and 2047 from the curves' shapes over the band index."""
    bands = sorted(curves)
    low = [curves[b][0] / curves[b][2] for b in bands]
    high = [curves[b][4] / curves[b][2] for b in bands]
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
# Logic's reset gains
# ------------------------------------------------------------------------------
def reset_gains():
    """The gain registers' reset values, read from rtl/dumaq_ctrl.sv."""
    text = (ROOT / "rtl" / "dumaq_ctrl.sv").read_text()
    gains = {}
    for name in GAIN_REGISTERS:
        key = f"{name}_RESET"
        at = text.find(key)
        if at < 0:
            raise ModelError(f"rtl/dumaq_ctrl.sv has no {key}")
        value = text[at:at + 80].split("=", 1)[1].split(",", 1)[0].strip()
        gains[name] = int(value.split("'d")[1]) if "'d" in value else int(value)
    return gains


# ------------------------------------------------------------------------------
# Relock and start-up through the RTL
# ------------------------------------------------------------------------------
def logic_runs(folder, table_path, sigma_dco, emit):
    """tb/logic/test_model_runs.py under cocotb on Icarus; the results' lines."""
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
               MODEL_SIGMA_REF=repr(SIGMA_REF), MODEL_RESULTS=str(results))
    runner.test(test_module="test_model_runs", hdl_toplevel="dumaq_ctrl", build_dir=folder / "sim",
                test_dir=folder, seed=JITTER_SEED, results_xml=str(folder / "results.xml"),
                extra_env=env, log_file=folder / "runs.log")
    if not results.exists():
        raise ModelError(f"the logic runs wrote no results; see {folder / 'runs.log'}")
    entries = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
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


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench(emit):
    start = time.time()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = spicerun.run_dir(f"model_{corner['name']}")
    emit(f"# corner {corner['name']}: {corner['process']} {vdd} V {corner['temp']} C, schematic")

    # block figures
    t0 = time.time()
    f_mid, curves = dco_survey(folder / "dco", vdd, emit)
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

    # DCO phase noise at 1 GHz
    t0 = time.time()
    from benches import dco_noise
    band, fine = table.code_for(1e9)
    noise = dco_noise.measure(folder / "noise", band, fine, emit)
    f_osc = noise["f_osc_hz"]
    # white FM: L(f) = white_fm / f^2 is a period jitter accumulating as c T, c = white_fm / f_osc^2
    sigma_dco = math.sqrt(noise["white_fm"] / f_osc ** 2 * T_REF)
    emit(f"l1m_dbc = {noise['l1m_dbc']:.2f}")
    emit(f"sigma_dco_ps = {sigma_dco * 1e12:.3f}")
    emit(f"minutes_noise = {(time.time() - t0) / 60:.2f}")

    # bandwidth and peaking
    gains = reset_gains()
    over = zloop.bandwidth_over(table, gains)
    emit(f"bw_min_mhz = {over['bw_min_hz'] / 1e6:.3f}")
    emit(f"bw_max_mhz = {over['bw_max_hz'] / 1e6:.3f}")
    emit(f"peaking_db = {over['peaking_db']:.3f}")
    for key in ("bw_min_at", "bw_max_at", "peaking_at"):
        if key in over:
            emit(f"# {key.replace('_', ' ')}: {over[key]}")

    # jitter at a 500 MHz output
    from model import timeloop
    t0 = time.time()
    reads = timeloop.read_effect(table=table, gains=gains, white_fm=noise["white_fm"],
                                 flicker_fm=noise["flicker_fm"], f_osc_hz=f_osc,
                                 sigma_ref_s=SIGMA_REF, seed=JITTER_SEED)
    emit(f"jitter_ps = {reads['boundary_ps']:.3f}")
    emit(f"linear_jitter_ps = {reads['linear_ps']:.3f}")
    # design review M-2: the earlier mid-tread read, code 16 as no error over a whole tap
    emit(f"jitter_mid_tread_ps = {reads['mid_tread_ps']:.3f}")
    emit("# jitter_ps: the logic's read of a tap boundary, e = (code - 16 + 1/2) tau/T_REF; "
         "jitter_mid_tread_ps: the same loop and noise with e = (code - 16) tau/T_REF")
    emit("# jitter: an estimate from simulated sensitivities and device noise (schematic)")
    emit(f"minutes_jitter = {(time.time() - t0) / 60:.2f}")

    # start-up and relock through the RTL
    t0 = time.time()
    starts, hops, failed = logic_runs(folder / "logic", table_path, sigma_dco, emit)
    if failed:
        emit(f"# start-up or relock cases that failed: {', '.join(failed)}")
    lock_times = [e["lock_us"] for e in starts]
    relock_times = [e["relock_us"] for e in hops]
    if None not in lock_times:
        emit(f"startup_us = {max(lock_times):.3f}")
    if None not in relock_times:
        emit(f"relock_us = {max(relock_times):.3f}")
    emit(f"minutes_logic = {(time.time() - t0) / 60:.2f}")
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
