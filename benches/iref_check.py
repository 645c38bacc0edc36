# ==============================================================================
# iref_check.py  --  current reference bench after an enable ramp
# ==============================================================================
"""The reference bench: benches/decks/iref_op.sp at the corner in force.

en rises 10 ns into the run and the reference, loaded by the DCO's two bias
inputs, settles for 2 us. Prints iref_unit_ua (the current of one 16u/2u PMOS
on pbias, as the DCO's local copy of two mirrors it), imain_ua (the DCO's main
source at fine code 0), pbias_v, nbias_v, iref_supply_ua (both branches and
the start-up), drift_pct (last tenth against the tenth before the middle),
start_ns (en to within 1 % of the final current) and started (1 when the
unit current exceeds 1 uA).
"""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure, spicerun  # noqa: E402

T_ON = 10e-9
T_STOP = 2e-6
T_MAX = 1e-9
MIRROR_UNITS = 2     # the DCO's local copy is two 16u/2u PMOS
STARTED_A = 1e-6     # one unit
SETTLE_TOLERANCE = 0.01


def read_wave(path):
    """Time and the columns of a wrdata file written with wr_vecnames."""
    lines = Path(path).read_text().splitlines() if Path(path).exists() else []
    if len(lines) < 12:
        raise measure.MeasureError(f"{path}: empty or truncated waveform")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise measure.MeasureError(f"{path}: garbled row") from err
    if data.ndim != 2 or data.shape[1] != len(lines[0].split()):
        raise measure.MeasureError(f"{path}: rows do not match the header")
    return data[:, 0], data[:, 1:]


def meas_values(log):
    """The deck's measures, 'name = number from= .. to= ..' lines of the log."""
    return {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}


def figures(values, time, mirror):
    """The printed figures from the deck's measures and the mirror's current."""
    need = ["imir_end", "imir_mid", "imain_end", "iref_supply_end", "pbias_end", "nbias_end"]
    missing = [name for name in need if name not in values]
    if missing:
        raise measure.MeasureError(f"the deck printed no {', '.join(missing)}")
    final = values["imir_end"]
    start = measure.settle_time(time, mirror, T_ON, tolerance=SETTLE_TOLERANCE * abs(final))
    return dict(iref_unit_ua=final / MIRROR_UNITS * 1e6,
                imain_ua=values["imain_end"] * 1e6,
                pbias_v=values["pbias_end"],
                nbias_v=values["nbias_end"],
                iref_supply_ua=-values["iref_supply_end"] * 1e6,
                drift_pct=(final / values["imir_mid"] - 1) * 100,
                start_ns=start * 1e9,
                started=float(final / MIRROR_UNITS > STARTED_A))


def main():
    c = spicerun.corner()
    folder = spicerun.run_dir("iref")
    _, log = spicerun.run_deck("iref_op.sp", folder,
                               dict(ton=T_ON, tstop=T_STOP, tmax=T_MAX), ["iref"])
    values = meas_values(log)
    time, table = read_wave(folder / "iref.dat")
    print(f"corner: {c['name']} {c['process']} {c['vdd']} V {c['temp']} C "
          f"res {c['res']} cap {c['cap']}")
    for name, value in figures(values, time, table[:, 0]).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError, OSError) as err:
        print(f"iref bench failed: {err}", file=sys.stderr)
        sys.exit(1)
