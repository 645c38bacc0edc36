#!/usr/bin/env python3
# ==============================================================================
# dco_noise.py  --  DCO phase noise by source, ISF and .noise
# ==============================================================================
"""The DCO's phase noise at one code, by source, at the corner in force.

Three runs of two committed decks:

  unkicked   benches/decks/dco_isf.sp with no charge: the period, the swing of
             ring node n1 and twelve bias points of ring stage 1 over one cycle.
  kicked     the same deck with KICKS charges of Q_KICK into n1, one every
             SPACING + 1/KICKS periods, so they walk once through the cycle.
             Each kick's phase step, from the ring's crossings of VDD/2 before
             and after it, gives the ISF Gamma(x) of n1; the voltage step it
             makes gives the node's capacitance and q_max.
  noise      benches/decks/dco_noise.sp: the current noise that each device of a
             held copy of stage 1 puts into n1 at each bias point, and the
             relative frequency noise from the bias and the fine DAC.

The three ring nodes carry the same ISF shifted by a third of the cycle (the
ring's symmetry), so stage 1's devices stand for all three stages. The model
(model/phase_noise.py) turns these into white_fm and flicker_fm per source.
"""
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import dco, measure, spicerun  # noqa: E402
from model import phase_noise as pn  # noqa: E402

waves = measure  # the helper module, as measure() below is the entry point

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
KICKS = 40               # kicks in the one kicked transient
SPACING = 5              # whole periods between kicks: the phase step settles in about two
SETTLE = 2.5             # periods after a kick whose crossings are left out of the fit
GUARD = 0.02             # and the part of a period before it
Q_KICK = 2e-15           # about 0.5 % of q_max
KICK_EDGE = 3e-12
KICK_TOP = 4e-12
LEAD = 25e-9             # bias and ring settle before the first kick
STEPS_PER_PERIOD = 200   # phase is measured
PRE_TMAX = 4e-12
PRE_SPAN = 12e-9         # unkicked run after the lead: eight periods down to 0.67 GHz
POINTS = 12              # bias points in the noise deck
HARMONICS = 8            # Fourier terms of the fitted ISF
FINE_GRID = 240          # phases the model's cycle averages are taken over
N_NODES = 3
RING = ("xmp1", "xmn1", "xmsp1", "xmsn1")
COPY = {"xmp": "xmp1", "xmn": "xmn1", "xmsp": "xmsp1", "xmsn": "xmsn1"}
BIAS_DEVICES = {"xmdp", "xmpn", "xmdn", "xmmain", "xmctat", "xmlc", "xmln",
                "xmei", "xmep", "xmpo", "xmno"}
DAC_DEVICES = re.compile(r"^xm(st|pd|lo|pl|plo|fu\d+|fs\d+|fd\d+|fx\d+|fl\d+|ft\d+|fe\d+|in\d+|ip\d+)$")
WAVE_COLUMNS = ["v(xdco.n1)", "v(xdco.n2)", "v(osc)", "v(xdco.top1)", "v(xdco.bot1)",
                "v(xdco.pgate)", "v(xdco.ngate)"]


class NoiseError(waves.MeasureError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_columns(path):
    """wrdata file with vector names: time and the saved vectors, by name."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise NoiseError(f"{path}: empty or truncated")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as err:
        raise NoiseError(f"{path}: a line is not numbers") from err
    if data.ndim != 2 or data.shape[1] != len(names):
        raise NoiseError(f"{path}: columns differ from its header")
    cols = {n.lower(): data[:, i] for i, n in enumerate(names)}
    for name in ["time"] + WAVE_COLUMNS:
        if name not in cols:
            raise NoiseError(f"{path}: no column {name}")
    return cols


def read_raw(path):
    """ASCII rawfile of real vectors: list of (name, values) in file order."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    try:
        nvar = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        npts = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1] for i in range(nvar)]
        values = [float(tok) for line in lines[lines.index("Values:") + 1:]
                  for tok in line.split()[-1:]]
    except (StopIteration, ValueError, IndexError) as err:
        raise NoiseError(f"{path}: not an ASCII rawfile of real vectors") from err
    if len(values) != nvar * npts:
        raise NoiseError(f"{path}: {len(values)} values for {nvar} vectors of {npts} points")
    table = np.array(values).reshape(npts, nvar)
    return [(names[i], table[:, i]) for i in range(nvar)]


GENERATOR = re.compile(r"^onoise_(?:[a-z]\.)?(?P<path>.+?)(?:\.n?sg13_lv_[np]mos)?(?:_(?P<gen>[a-z0-9]+))?$")


def generators(raw):
    """Noise generators of a .noise run: (device path, generator, PSD array), totals left out."""
    names = [n for n, _ in raw]
    out = []
    for name, psd in raw:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(other.startswith(name + "_") for other in names):
            continue  # a device's total
        m = GENERATOR.match(name)
        path = m.group("path") if m else name[len("onoise_"):]
        gen = (m.group("gen") if m else None) or ""
        out.append((path.lower(), gen.lower(), psd))
    if not out:
        raise NoiseError("a .noise run gave no device generators")
    return out


def is_flicker(gen, psd):
    """A MOSFET names its flicker generator; a resistor's shows only in its slope."""
    if "flicker" in gen:
        return True
    return bool(psd[1] > 0 and psd[0] / psd[1] > 3.0)


# ------------------------------------------------------------------------------
# Netlist check
# ------------------------------------------------------------------------------
def device_sizes(text, names):
    """Size tokens (w, l, as, ad, ps, pd, m) of named devices in a netlist."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in names:
            model = next((f for f in fields if f.startswith("sg13_lv_")), None)
            tokens = {f.split("=")[0].lower(): f.split("=")[1] for f in fields if "=" in f}
            tokens.setdefault("m", "1")
            sizes[fields[0].lower()] = (model, tuple(sorted(tokens.items())))
    return sizes


def check_copy():
    """The noise deck's stage copy has the DCO's stage-1 devices."""
    real = device_sizes((ROOT / "analog" / "dco.spice").read_text(), set(RING))
    copy = device_sizes((ROOT / "benches" / "decks" / "dco_noise.sp").read_text(), set(COPY))
    for c, r in COPY.items():
        if c not in copy or r not in real or copy[c] != real[r]:
            raise NoiseError(f"the noise deck's stage copy {c} differs from the DCO's {r}")


# ------------------------------------------------------------------------------
# ISF
# ------------------------------------------------------------------------------
def code_params(band, fine, vdd):
    return {k: f"{v:.3f}" for k, v in dco.bit_levels(band, fine, vdd).items()}


def isf_run(folder, params, qkick, tk0, tkp, tstop, tmax):
    p = dict(params, qkick=f"{qkick:.4g}", tk0=f"{tk0:.6g}", tkp=f"{tkp:.6g}",
             tke=f"{KICK_EDGE:.4g}", tkw=f"{KICK_TOP:.4g}", tstop=f"{tstop:.6g}", tmax=f"{tmax:.4g}")
    (Path(folder) / "dco_isf.dat").unlink(missing_ok=True)
    spicerun.run_deck("dco_isf.sp", folder, p, blocks=dco.blocks())
    return read_columns(Path(folder) / "dco_isf.dat")


def unkicked(folder, params, vdd):
    """Period, swing and bias points of stage 1 from the unkicked ring."""
    w = isf_run(folder, params, 0.0, LEAD, 5e-9, LEAD + PRE_SPAN, PRE_TMAX)
    t, n1 = w["time"], w["v(xdco.n1)"]
    rises = waves.window(waves.crossings(t, n1, vdd / 2, rising=True), LEAD, np.inf)
    if len(rises) < 5:
        raise NoiseError("fewer than five rising crossings of n1 after the lead: no oscillation")
    period = 1.0 / waves.frequency_fit_hz(rises)
    t0 = rises[-2]  # the last full period
    x = pn.grid(POINTS)
    times = t0 + x / pn.TWO_PI * period
    cycle = (t >= t0) & (t <= t0 + period)
    at = {name: np.interp(times, t, w[name]) for name in WAVE_COLUMNS}
    return dict(period=period, vmin=float(n1[cycle].min()), vmax=float(n1[cycle].max()),
                vin=at["v(osc)"], vout=at["v(xdco.n1)"], top=at["v(xdco.top1)"],
                bot=at["v(xdco.bot1)"], pgate=float(np.mean(w["v(xdco.pgate)"][cycle])),
                ngate=float(np.mean(w["v(xdco.ngate)"][cycle])))


def crossing_fit(w, vdd, centres, period):
    """Phase step of each kick, the mean over the ring's six crossing series.

    In each series the crossings between two kicks (from SETTLE periods after
    the first) lie on a line t = a + T n, n the crossing's count. Each window
    gets its own line, since every kick also leaves a trace in a slow state
    (the ring's period moves by a few ppm a kick). A kick's step is the jump
    between the lines on either side of it, taken at the kick. Returns the
    mean period, the steps and the lines' rms residual.
    """
    t = w["time"]
    bounds = np.concatenate([[centres[0] - 3 * period], centres, [t[-1]]])
    steps, slopes, resid = [], [], []
    for node in ("v(xdco.n1)", "v(xdco.n2)", "v(osc)"):
        for rising in (True, False):
            edges = waves.crossings(t, w[node], vdd / 2, rising=rising)
            n = np.arange(len(edges), dtype=float)
            lines = []
            for i in range(len(centres) + 1):
                lo = bounds[i] + (SETTLE * period if i else 0.0)
                hi = bounds[i + 1] - (GUARD * period if i < len(centres) else 0.0)
                pick = (edges > lo) & (edges < hi)
                if np.count_nonzero(pick) < 2:
                    raise NoiseError("too few crossings between two kicks for the phase steps")
                line = np.polyfit(n[pick], edges[pick], 1)
                resid.append(edges[pick] - np.polyval(line, n[pick]))
                lines.append(line)
            lines = np.array(lines)
            n_kick = (centres - lines[:-1, 1]) / lines[:-1, 0]
            steps.append(lines[1:, 0] * n_kick + lines[1:, 1] - centres)
            slopes.append(lines[:, 0])
    slope = np.concatenate(slopes)
    if np.any(np.abs(slope / period - 1.0) > 0.05):
        raise NoiseError("a window between kicks did not hold the ring's period")
    return float(np.mean(slope)), np.mean(steps, axis=0), float(np.std(np.concatenate(resid)))


def kicked(folder, params, vdd, pre):
    """ISF of n1 at each kick, and the node's capacitance from the kicks' voltage steps."""
    period = pre["period"]
    tkp = (SPACING + 1.0 / KICKS) * period
    tstop = LEAD + KICKS * tkp
    w = isf_run(folder, params, Q_KICK, LEAD, tkp, tstop, period / STEPS_PER_PERIOD)
    t, n1 = w["time"], w["v(xdco.n1)"]
    starts = LEAD + tkp * np.arange(KICKS)
    centres = starts + KICK_EDGE + KICK_TOP / 2
    t_fit, steps, resid = crossing_fit(w, vdd, centres, period)
    delta_phi = -pn.TWO_PI * steps / t_fit  # an earlier crossing is a phase advance

    rises = waves.crossings(t, n1, vdd / 2, rising=True)
    x = np.array([pn.TWO_PI * ((c - rises[rises <= c][-1]) / t_fit % 1.0) for c in centres])

    # voltage step of each kick against the same phase one period before
    spline = CubicSpline(t, n1)
    ends = starts + 2 * KICK_EDGE + KICK_TOP
    dv = (spline(ends) - spline(starts)) - (spline(ends - t_fit) - spline(starts - t_fit))
    if np.any(dv <= 0):
        raise NoiseError("a kick did not raise its node: the capacitance can't be read")
    c_node = float(np.median(Q_KICK / dv))
    return dict(period=t_fit, x=x, delta_phi=delta_phi, c_node=c_node, resid=resid,
                c_spread=float(np.std(Q_KICK / dv) / c_node))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def noise_run(folder, params, pre, weights):
    check_copy()
    p = dict(params)
    for k in range(POINTS):
        p[f"vin{k + 1}"] = f"{pre['vin'][k]:.5f}"
        p[f"vout{k + 1}"] = f"{pre['vout'][k]:.5f}"
        p[f"w{k + 1}"] = f"{weights[k]:.6e}"
    folder = Path(folder)
    for old in folder.glob("noise_*.raw"):
        old.unlink()
    spicerun.run_deck("dco_noise.sp", folder, p, blocks=dco.blocks())
    op = dict(read_raw(folder / "dco_noise_op.raw"))
    fm = read_raw(folder / "noise_fm.raw")
    copies = [read_raw(folder / f"noise_s{k + 1}.raw") for k in range(POINTS)]
    return op, fm, copies


def bias_source(path):
    """The source a bias-side device belongs to, or None (ring, band bank, load)."""
    parts = path.split(".")
    if parts[0] == "xiref":
        return "bias"
    if parts[0] == "xdco" and len(parts) >= 2:
        if parts[1] in BIAS_DEVICES:
            return "bias"
        if DAC_DEVICES.match(parts[1]):
            return "fine_dac"
    return None


def ring_psds(copies, freq_index):
    """PSD into n1 of each stage-1 device at each point: {device: (thermal, flicker)} arrays."""
    out = {d: (np.zeros(POINTS), np.zeros(POINTS)) for d in COPY}
    for k, raw in enumerate(copies):
        found = set()
        for path, gen, psd in generators(raw):
            parts = path.split(".")
            if parts[0] != f"xc{k + 1}" or len(parts) < 2 or parts[1] not in COPY:
                continue
            found.add(parts[1])
            slot = 1 if is_flicker(gen, psd) else 0
            out[parts[1]][slot][k] += psd[freq_index[slot]]
        if found != set(COPY):
            raise NoiseError(f"noise run s{k + 1} lacks devices {sorted(set(COPY) - found)}")
    return out


def periodic(values, points):
    """Values at POINTS equal phases, linearly interpolated onto `points` equal phases."""
    x = pn.grid(len(values))
    return np.interp(pn.grid(points), np.append(x, pn.TWO_PI), np.append(values, values[0]))


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------
def measure_noise(folder, band, fine, emit=None):
    """Phase noise of the DCO at (band, fine): the model bench's dict (see the module text)."""
    emit = emit or (lambda line: None)
    start = time.time()
    folder = Path(folder)
    vdd = spicerun.corner()["vdd"]
    params = code_params(band, fine, vdd)

    pre = unkicked(folder / "unkicked", params, vdd)
    isf = kicked(folder / "kicked", params, vdd, pre)
    f_osc = 1.0 / pre["period"]
    v_swing = pre["vmax"] - pre["vmin"]
    q_max = isf["c_node"] * v_swing
    gamma_kicks = pn.isf_from_kicks(isf["delta_phi"], Q_KICK, q_max)
    gamma_of = pn.fourier_fit(isf["x"], gamma_kicks, HARMONICS)
    x_fine = pn.grid(FINE_GRID)
    gamma = gamma_of(x_fine)

    weights = pn.fm_weights(gamma_of(pn.grid(POINTS)), q_max, f_osc, N_NODES)
    op, fm, copies = noise_run(folder / "noise", params, pre, weights)
    freq = dict(fm)["frequency"]
    # flicker read at the lowest frequency; white at the report offset, since the
    # bias's noise reaches the ring through poles of a few MHz
    i_fl, i_th = 0, int(np.argmin(np.abs(np.log(freq / pn.F_REPORT))))

    # ring: every stage-1 device at each point, for all three nodes
    psd = ring_psds(copies, (i_th, i_fl))
    sources = {"ring_nmos": dict(white_fm=0.0, flicker_fm=0.0),
               "ring_pmos": dict(white_fm=0.0, flicker_fm=0.0),
               "ring_flicker": dict(white_fm=0.0, flicker_fm=0.0)}
    for dev, (thermal, flicker) in psd.items():
        kind = "ring_pmos" if dev in ("xmp", "xmsp") else "ring_nmos"
        thermal_x = periodic(np.sqrt(thermal), FINE_GRID) ** 2
        k_x = periodic(np.sqrt(flicker * freq[i_fl]), FINE_GRID) ** 2
        sources[kind]["white_fm"] += pn.white_fm(gamma, thermal_x, q_max, N_NODES)
        sources["ring_flicker"]["flicker_fm"] += pn.flicker_fm(gamma, k_x, q_max, N_NODES)

    # bias and fine DAC: relative frequency noise at fm
    s_y = {"bias": [0.0, 0.0], "fine_dac": [0.0, 0.0]}
    bias_white = np.zeros(len(freq))
    for path, gen, spectrum in generators(fm):
        name = bias_source(path)
        if name is None:
            continue
        if is_flicker(gen, spectrum):
            s_y[name][1] += spectrum[i_fl] * freq[i_fl]
        else:
            s_y[name][0] += spectrum[i_th]
            if name == "bias":
                bias_white += spectrum
    # one pole through the bias's white noise at the lowest and highest frequency
    fall = bias_white[0] / bias_white[-1] - 1.0
    bias_pole = freq[-1] / math.sqrt(fall) if fall > 0.05 else math.inf
    white_b, _ = pn.frequency_noise_fm(f_osc, s_y["bias"][0], 0.0)
    _, flicker_b = pn.frequency_noise_fm(f_osc, 0.0, s_y["bias"][1])
    sources["bias_thermal"] = dict(white_fm=white_b, flicker_fm=0.0)
    sources["bias_flicker"] = dict(white_fm=0.0, flicker_fm=flicker_b)
    white_d, flicker_d = pn.frequency_noise_fm(f_osc, *s_y["fine_dac"])
    sources["fine_dac"] = dict(white_fm=white_d, flicker_fm=flicker_d)

    result = pn.summarise(f_osc, sources)
    minutes = (time.time() - start) / 60
    result.update(band=band, fine=fine, q_max_fc=q_max * 1e15, c_node_ff=isf["c_node"] * 1e15,
                  v_swing=v_swing, isf_rms=pn.rms(gamma), isf_dc=pn.dc(gamma),
                  isf_x=isf["x"].tolist(), isf_kicks=gamma_kicks.tolist(), minutes=minutes,
                  fit_resid_fs=isf["resid"] * 1e15, c_spread=isf["c_spread"],
                  pgate_op=float(op["v(xdco.pgate)"][0]), pgate_tran=pre["pgate"],
                  bias_pole_hz=bias_pole)
    for line in report_lines(result, prefix="noise_"):
        emit(line)
    return result


def measure(folder, band, fine, emit=None):
    """benches.dco_noise.measure(folder, band, fine, emit) for the model bench."""
    return measure_noise(folder, band, fine, emit)


def report_lines(r, prefix=""):
    lines = [f"{prefix}f_osc_hz = {r['f_osc_hz']:.6e}",
             f"{prefix}l1m_dbc = {r['l1m_dbc']:.2f}"]
    for name, s in r["sources"].items():
        lines.append(f"{prefix}l1m_dbc_{name} = {s['l1m_dbc']:.2f}")
    lines += [f"{prefix}white_fm = {r['white_fm']:.4e}",
              f"{prefix}flicker_fm = {r['flicker_fm']:.4e}",
              f"{prefix}q_max_fc = {r['q_max_fc']:.2f}",
              f"{prefix}isf_rms = {r['isf_rms']:.4f}",
              f"{prefix}isf_dc = {r['isf_dc']:.4f}",
              f"{prefix}minutes = {r['minutes']:.2f}",
              f"# c_node {r['c_node_ff']:.1f} fF (kick spread {r['c_spread'] * 100:.1f} %), "
              f"swing {r['v_swing']:.3f} V, crossing fit residual {r['fit_resid_fs']:.1f} fs rms",
              f"# pgate {r['pgate_op']:.4f} V at the noise deck's operating point, "
              f"{r['pgate_tran']:.4f} V mean in oscillation",
              f"# bias white noise falls above about {r['bias_pole_hz'] / 1e6:.1f} MHz "
              f"(white_fm holds it flat)"]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    dco.add_code_arguments(parser)
    parser.add_argument("--plot", help="PNG of L(f) by source")
    args = parser.parse_args()
    folder = spicerun.run_dir("dco_noise")
    band, fine = dco.chosen_code(args, folder)
    r = measure_noise(folder, band, fine)
    print(f"# band {band}, fine {fine}, corner {spicerun.corner()['name']}, schematic")
    for line in report_lines(r):
        print(line)
    if args.plot:
        pn.plot(r, args.plot, title=f"DCO {r['f_osc_hz'] / 1e9:.3f} GHz, band {band} fine {fine}, "
                f"{spicerun.corner()['name']}, schematic: {r['l1m_dbc']:.1f} dBc/Hz at 1 MHz")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, waves.MeasureError, dco.DcoError, OSError, ValueError) as err:
        print(f"dco_noise bench failed: {err}", file=sys.stderr)
        sys.exit(1)
