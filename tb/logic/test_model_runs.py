# ==============================================================================
# test_model_runs.py  --  cold starts and hops for the model bench
# ==============================================================================
"""The logic's own sequences around the plant, at a table the model bench measured.

The RTL runs under cocotb on Icarus; the plant (model/plant.py) is built from
the table in $MODEL_TABLE, with the DCO's white FM as its period jitter a REF
cycle in $MODEL_SIGMA_DCO (seconds) and its flicker FM as $MODEL_FLICKER_FM
at $MODEL_F_NOISE_HZ (L(f) = flicker_fm / f^3 there), both from the bench's
phase noise, and REF's jitter in $MODEL_SIGMA_REF. Each case appends one JSON
line to $MODEL_RESULTS.

Both figures are timed on the output's own edges, never on the commanded
frequency: a count of the output's cycles (the DCO's phase over 2, with its
fraction, as a reciprocal counter reads it) over a GATE of REF cycles, against
the GATE M f_REF that M wants. A gate is needed: in lock the proportional path
moves the DCO by about 430 ppm a TDC step and the read toggles about the 15/16
boundary, so a gate of W cycles resolves the phase no better than a tap,
tau / (W T_REF): 54 ppm at typ and 83 ppm at slow over 1 us.

Start-up: reset, DIVIDE = M written at once, until LOCK (band search,
normalisation and gain calibration included) and until every gate's count
that ends from there to HOLD cycles after lock is within PPM of its target;
the later of the two. Relock: from lock at M0, DIVIDE = M1; the time from the
write until every gate's count starting after the write and ending up to HOLD
cycles after the lock is declared again is within PPM of 2 M1 f_REF. The lock's
own cycles are recorded beside.

Each case also records where the logic left the loop in lock: the band, the
fine code (median over HOLD cycles after lock), the NORM register read back
(with the plant's exact tau/T_REF in the same unit beside it), the four gain
registers read back and the band of the latest gain calibration; and every
band the DCO ran in, split into those only at mid-scale fine (the searches'
windows) and those at other codes (tracking, normalisation and gain
calibration), so that the bench can see that its table measured them. The
model bench judges the loop's bandwidth there, at the gains the logic stored.

The sequences (tb/logic/sequence.py) step one loop through every one-step
hop and both extreme hops in turn from M = 5 (model_sequence), and through
hops with supply steps between them from M = 7 (model_sequence_supply, the DCO
and the TDC moved as the model bench measured them at the corner, given in
$MODEL_SUPPLY; without it the case fails). Each hop is timed as above from
its DIVIDE write, and relock_us is the later of LOCK and the count.
"""
import json
import os

import cocotb
import numpy as np

import sequence
from harness import GAINS, NORM_ONE, US, Harness, cycle_errors_ppm, settled_after
from model import plant as plant_model
from model.supply import Supply, SupplyError

START_LIMIT = 1500              # 30 us
RELOCK_LIMIT = 1000             # 20 us
HOLD = 100
PPM = 100
GATE = 50                       # 1 us frequency count
M_VALUES = range(5, 11)
ONE_STEP_HOPS = [(m, m + 1) for m in range(5, 10)] + [(m + 1, m) for m in range(5, 10)]


def harness(dut, name):
    table = plant_model.load_table(os.environ["MODEL_TABLE"])
    return Harness(dut, name, table=table, noise=False,
                   sigma_dco=float(os.environ.get("MODEL_SIGMA_DCO", "0")),
                   flicker_fm=float(os.environ.get("MODEL_FLICKER_FM", "0")),
                   f_noise_hz=float(os.environ.get("MODEL_F_NOISE_HZ", "1e9")),
                   sigma_ref=float(os.environ.get("MODEL_SIGMA_REF", "0")))


def report(entry):
    with open(os.environ["MODEL_RESULTS"], "a") as out:
        out.write(json.dumps(entry) + "\n")


async def lock_state(h, k0):
    """Band, median fine code from rise k0 on, NORM and the gains as read back, the exact tau/T_REF in
    NORM's unit, and the band of the latest gain calibration."""
    held = [r for r in h.records if r.k >= k0]
    gains = {name: await h.peek(name) for name in GAINS}
    return dict(band=held[-1].band, fine=int(np.median([r.fine for r in held])),
                norm=await h.peek("NORM"), norm_exact=h.plant.tau / plant_model.T_REF * NORM_ONE,
                gains=gains, gain_band=h.gain_band())


def bands_used(h):
    """Bands the DCO ran in: (only at mid-scale fine, at other codes), each sorted."""
    codes = {}
    for r in h.records:
        if r.en and r.band is not None and r.fine is not None:
            codes.setdefault(r.band, set()).add(r.fine)
    mid = sorted(b for b, fines in codes.items() if fines == {plant_model.FINE_MID})
    return mid, sorted(b for b in codes if b not in mid)


async def cold_start(h, m):
    await h.start()
    if m != 10:
        h.write("DIVIDE", m)
    return await h.run_until(lambda r: r.lock == 1, START_LIMIT)


def start_case(m):
    async def body(dut):
        name = f"model_start_m{m}"
        h = harness(dut, name)
        rec = await cold_start(h, m)
        entry = dict(name=name, kind="start", m=m, lock_us=None, count_us=None, startup_us=None,
                     failures=[])
        if rec is None:
            entry["failures"].append(f"no lock within {START_LIMIT} cycles")
        else:
            entry["lock_us"] = (rec.k - h.reset_cycle) * US
            await h.run(HOLD)
            entry.update(await lock_state(h, rec.k))
            entry["hold_ppm"] = h.frequency_ppm(rec.k, rec.k + HOLD, m)
            settled = settled_after(cycle_errors_ppm(h, h.reset_cycle, h.k, m), GATE, PPM)
            if settled is None:
                entry["failures"].append(f"a {GATE}-cycle count is off by over {PPM} ppm at the end")
            else:
                entry["count_us"] = settled * US
                entry["startup_us"] = max(entry["lock_us"], entry["count_us"])
        entry["bands_mid"], entry["bands_curve"] = bands_used(h)
        entry["failures"] += h.violations
        report(entry)
    body.__name__ = body.__qualname__ = f"model_start_m{m}"
    return cocotb.test()(body)


def hop_case(m0, m1):
    async def body(dut):
        name = f"model_hop_m{m0}_to_m{m1}"
        h = harness(dut, name)
        entry = dict(name=name, kind="hop", m0=m0, m1=m1, relock_us=None, lock_us=None, failures=[])
        rec = await cold_start(h, m0)
        if rec is None:
            entry["failures"].append(f"no cold-start lock at M = {m0}")
        else:
            await h.run(50)
            entry["start"] = await lock_state(h, rec.k)
            h.write("DIVIDE", m1)
            k_write = h.k + 1
            back = await h.run_until(lambda r: r.k > k_write and r.lock == 1, RELOCK_LIMIT)
            if back is None:
                entry["failures"].append(f"no lock within {RELOCK_LIMIT} cycles of the write")
            else:
                entry["lock_us"] = (back.k - k_write) * US
                await h.run(HOLD)
                entry.update(await lock_state(h, back.k))
                settled = settled_after(cycle_errors_ppm(h, k_write, h.k, m1), GATE, PPM)
                if settled is None:
                    entry["failures"].append(f"a {GATE}-cycle count is off by over {PPM} ppm at the end")
                else:
                    entry["relock_us"] = settled * US
        entry["bands_mid"], entry["bands_curve"] = bands_used(h)
        entry["failures"] += h.violations
        report(entry)
    body.__name__ = body.__qualname__ = f"model_hop_m{m0}_to_m{m1}"
    return cocotb.test()(body)


for _m in M_VALUES:
    globals()[f"model_start_m{_m}"] = start_case(_m)
for _m0, _m1 in ONE_STEP_HOPS:
    globals()[f"model_hop_m{_m0}_to_m{_m1}"] = hop_case(_m0, _m1)


# ------------------------------------------------------------------------------
# Hop sequences
# ------------------------------------------------------------------------------
def supply_of(h):
    """The supply's shifts that the model bench measured at this corner ($MODEL_SUPPLY), or None."""
    text = os.environ.get("MODEL_SUPPLY")
    return None if not text else Supply.from_json(text, f"{h.table.name} supply")


def sequence_case(name, m_start, plan, with_supply):
    """A cold start at m_start, then plan(supply)'s hops and supply steps (tb/logic/sequence.py).

    relock_us is the worst one-step hop's, extreme_relock_us the worst of 5 to 10
    and 10 to 5; each the later of LOCK and the output's 1 us count within 100 ppm.
    """
    async def body(dut):
        h = harness(dut, name)
        entry = dict(name=name, kind="sequence", m_start=m_start, relock_us=None, extreme_relock_us=None,
                     lock_us=None, events=[], failures=[])
        if with_supply:
            try:
                h.supply = supply_of(h)
            except SupplyError as err:
                entry["failures"].append(str(err))
            if h.supply is None and not entry["failures"]:
                entry["failures"].append("no supply measurement ($MODEL_SUPPLY) for the supply steps")
        if not entry["failures"]:
            events = plan(h.supply)
            start, done = await sequence.run(h, m_start, events)
            entry.update(start=start, events=done)
            entry["failures"] += start["failures"]
            for e in done:
                label = (f"hop {e['m0']} to {e['m1']}" if e["kind"] == "hop"
                         else f"supply {e['vdd0']:.2f} to {e['vdd1']:.2f} V")
                entry["failures"] += [f"{label}: {text}" for text in e["failures"]]
                if e["kind"] == "hop" and e.get("states"):
                    calibration = [s for s in e["states"] if s in sequence.CALIBRATION]
                    if calibration:
                        entry["failures"].append(f"{label}: {'>'.join(e['states'])}")
                    if e.get("reach") is False:
                        entry["failures"].append(f"{label}: locked in band {e['band1']}, which does not reach "
                                                 f"2 M f_REF")
                if e["kind"] == "supply" and e.get("f_error_pct") is not None \
                        and abs(e["f_error_pct"]) > sequence.SUPPLY_F_PCT:
                    entry["failures"].append(f"{label}: the code held puts the DCO {e['f_error_pct']:+.2f} % off "
                                             f"2 M f_REF as the supply moves it")
            if len(done) < len(events):
                entry["failures"].append(f"{len(done)} of {len(events)} events ran")
            hops = [e for e in done if e["kind"] == "hop"]
            one = [e.get("relock_us") for e in hops if abs(e["m1"] - e["m0"]) == 1]
            extreme = [e.get("relock_us") for e in hops if abs(e["m1"] - e["m0"]) > 1]
            if one and None not in one:
                entry["relock_us"] = max(one)
            if extreme and None not in extreme:
                entry["extreme_relock_us"] = max(extreme)
            if hops and None not in [e.get("lock_us") for e in hops]:
                entry["lock_us"] = max(e["lock_us"] for e in hops)
            if h.records:
                entry.update(await lock_state(h, max(h.k - HOLD, 1)))
        entry["bands_mid"], entry["bands_curve"] = bands_used(h)
        entry["failures"] += h.violations
        report(entry)
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


model_sequence = sequence_case("model_sequence", 5, lambda supply: [("hop", m) for m in sequence.SEQUENCE_HOPS],
                               False)
model_sequence_supply = sequence_case("model_sequence_supply", 7,
                                      lambda supply: sequence.supply_events(supply.vdd0), True)
