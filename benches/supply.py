#!/usr/bin/env python3
# ==============================================================================
# supply.py  --  the DCO's frequency and the TDC's step against the supply
# ==============================================================================
"""The DCO at the band for each M and the TDC's tap delay, at the corner's own supply and at both ends of 1.2 V +- 5 %.

Bands 0 and 63 at mid-scale fine give the cap model, which picks the band
nearest 2 M f_REF for M = 5 to 10. Each of those bands is then run at fine
1024 at 1.14, 1.20 and 1.26 V (benches/decks/dco_code.sp: the current
reference, the DCO and its clock-buffer load, all on the one supply), at the
corner's process and temperature. Prints, for each M and supply, the
frequency's shift from the corner's own supply in ppm (supply_ppm_mM_vV),
the band's frequency (f_mM_mhz), and the worst slope in ppm per mV. The TDC's
tap delay comes from the loop bench's tap-delay deck (benches/decks/loop_tau.sp)
at the same three supplies (tau_ppm_vV, tau_ps).

    DUMAQ_CORNER=typ python3 benches/supply.py
"""
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import dco, measure, spicerun  # noqa: E402

F_REF = 50e6
M_RANGE = range(5, 11)
SUPPLIES = (1.14, 1.20, 1.26)          # the specification's 1.2 V +- 5 %


def frequency_at(folder, band, fine, expected, vdd, margin=1.15):
    """The DCO at (band, fine) with every source of the deck at vdd (the header's own supply overridden)."""
    period = 1.0 / expected
    params = dco.bit_levels(band, fine, vdd)
    params.update(vdd=vdd, tstep=period / dco.STEPS_PER_PERIOD / margin,
                  tstop=(dco.SETTLE_PERIODS + dco.MEASURE_PERIODS + 2) * period * margin,
                  tstart=dco.SETTLE_PERIODS * period * 0.5 / margin)
    folder = Path(folder)
    (folder / "dco_code.dat").unlink(missing_ok=True)
    spicerun.run_deck("dco_code.sp", folder, params, blocks=dco.blocks())
    t, v = dco.read_wave(folder / "dco_code.dat")
    return dco.oscillation_hz(t, v, vdd / 2, start=t[0] + dco.SETTLE_PERIODS * 0.5 * period / margin)


def shifts(folder, codes, vdd0, supplies=SUPPLIES, jobs=1):
    """{(band, fine): {vdd: f(vdd) / f(vdd0) - 1}} and {(band, fine): f(vdd0)}, every code at every supply.

    codes: (band, fine, expected_hz) at vdd0.
    """
    runs = [(band, fine, expected, v) for band, fine, expected in codes for v in sorted(set(supplies) | {vdd0})]

    def one(run):
        band, fine, expected, v = run
        return frequency_at(Path(folder) / f"b{band:02d}_f{fine:04d}_v{v:.3f}", band, fine, expected, v)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = dict(zip(runs, pool.map(one, runs)))
    base = {(b, f): found[(b, f, e, vdd0)] for b, f, e in codes}
    out = {(b, f): {v: found[(b, f, e, v)] / base[(b, f)] - 1.0 for v in supplies} for b, f, e in codes}
    return out, base


def tau_shifts(folder, vdd0, supplies=SUPPLIES):
    """{vdd: tau(vdd) / tau(vdd0) - 1} and tau(vdd0), s, from the tap-delay deck."""
    taus = {}
    for v in sorted(set(supplies) | {vdd0}):
        values, _ = spicerun.run_deck("loop_tau.sp", Path(folder) / f"tau_v{v:.3f}", {"vdd": v}, blocks=["tdc"])
        if "tau_ps" not in values or not 5 < values["tau_ps"] < 500:
            raise measure.MeasureError(f"the tap-delay deck at {v} V printed no plausible tau_ps")
        taus[v] = values["tau_ps"] * 1e-12
    return {v: taus[v] / taus[vdd0] - 1.0 for v in supplies}, taus[vdd0]


def measure_all(folder, vdd0, jobs=1):
    """Every figure of the bench: (the DCO's shifts at each M's band and supply, the bands' frequencies,
    the codes, the TDC's shifts, tau at vdd0)."""
    ends = dco.measure_codes([(dco.BANDS - 1, dco.FINE_MID, 1.6e9), (0, dco.FINE_MID, 0.35e9)],
                             folder, "ends", vdd0, dco.PROBE_MARGIN, workers=jobs)
    model = dco.cap_model(*ends)
    codes = []
    for m in M_RANGE:
        band = min(range(dco.BANDS), key=lambda b: abs(model(b) - 2 * m * F_REF))
        codes.append((band, dco.FINE_MID, model(band)))
    table, base = shifts(folder, codes, vdd0, jobs=jobs)
    tau, tau0 = tau_shifts(folder, vdd0)
    return table, base, codes, tau, tau0


def measure(folder, vdd0, jobs=1):
    """The supply's shifts as model/supply.py's Supply.from_json reads them (JSON text)."""
    table, base, codes, tau, _ = measure_all(folder, vdd0, jobs)
    keys = [(b, f) for b, f, _ in codes]
    others = [v for v in SUPPLIES if v != vdd0]
    return json.dumps(dict(vdd0=vdd0, f_hz=[base[k] for k in keys],
                           dco_ppm={str(v): [table[k][v] * 1e6 for k in keys] for v in others},
                           tau_ppm={str(v): tau[v] * 1e6 for v in others}))


def main():
    start = time.monotonic()
    corner = spicerun.corner()
    vdd0 = corner["vdd"]
    folder = spicerun.run_dir(f"supply_{corner['name']}")
    print(f"# corner {corner['name']}: {corner['process']}, {corner['temp']} C, own supply {vdd0} V; "
          f"schematic, benches/decks/dco_code.sp at fine {dco.FINE_MID}")
    table, base, codes, tau, tau0 = measure_all(folder, vdd0)
    worst = 0.0
    for m, (band, fine, _) in zip(M_RANGE, codes):
        print(f"band_m{m} = {band}")
        print(f"f_m{m}_mhz = {base[(band, fine)] / 1e6:.3f}")
        for v in SUPPLIES:
            ppm = table[(band, fine)][v] * 1e6
            print(f"supply_ppm_m{m}_v{round(v * 100)} = {ppm:.0f}")
            if v != vdd0:
                worst = max(worst, abs(ppm) / abs(v - vdd0) / 1e3)
    print(f"supply_ppm_per_mv_max = {worst:.2f}")
    print(f"tau_ps = {tau0 * 1e12:.2f}")
    for v in SUPPLIES:
        print(f"tau_ppm_v{round(v * 100)} = {tau[v] * 1e6:.0f}")
    print(f"minutes = {(time.monotonic() - start) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, dco.DcoError, OSError) as err:
        print(f"supply bench failed: {err}", file=sys.stderr)
        sys.exit(1)
