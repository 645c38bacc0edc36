# ==============================================================================
# sequence.py  --  hops and supply steps in turn, around the plant
# ==============================================================================
"""Steps the logic between operating points, one event after another.

A sequence starts with a cold start at its first M and the corner's own
supply, holds lock for HOLD cycles, and then runs its events in order:

  hop     DIVIDE written. lock_us runs from the write to LOCK; count_us until
          every GATE-cycle count of the output's cycles (the DCO's phase over
          2, as a reciprocal counter reads it) that ends from there to HOLD
          cycles after LOCK is within PPM of M f_REF; relock_us is the later
          of the two.
  supply  the supply ramped linearly to a new value, over DRIFT cycles (2 mV/us
          for a 20 mV change) or STEP cycles (1 us), the DCO and the TDC moved
          as the supply bench measured them at the corner (model/supply.py,
          through the harness). The new supply is then held until LOCK has
          held for HOLD cycles in a row, tracked or after a recalibration.

Each event returns a dict of plain figures (JSON for the model bench); the
cases judge them. After a supply step the code that the loop holds must put
the DCO, moved as measured, at 2 M f_REF (f_error_pct). fine_expected is the
code that does so in the band locked in before the step, or None where the
fine range cannot reach it and only a new band can.
"""
import numpy as np

from harness import GAINS, US, cycle_errors_ppm, ordered_states, settled_after
from model import plant as plant_model

START_LIMIT = 1500              # 30 us
RELOCK_LIMIT = 1000             # 20 us
RECOVER_LIMIT = 3000            # 60 us: a recalibration after a supply step, with its retries
HOLD = 100
PPM = 100
GATE = 50                       # 1 us count of the output's cycles
SUPPLY_F_PCT = 0.5              # the held code's DCO against 2 M f_REF after a supply step, which moves
                                # it by 2.6 to 20 %
DRIFT = 500                     # a supply ramp of 10 us
STEP = 50                       # a supply ramp of 1 us
CALIBRATION = ("COARSE", "NORMALISE", "GAIN")
RANGE = (1.14, 1.26)            # the specification's supply, 1.2 V +- 5 %
SMALL_STEP = 0.02               # V
SEQUENCE_HOPS = (6, 7, 8, 9, 10, 5, 10, 9, 8, 7, 6, 5)     # from M = 5: up, 10 to 5, 5 to 10, down


def supply_steps(vdd0):
    """A small step in from the corner's own supply, the range's far end, its other end, a small step back in."""
    low, high = RANGE
    first = vdd0 + SMALL_STEP if vdd0 + SMALL_STEP <= high + 1e-9 else vdd0 - SMALL_STEP
    far = low if first - low > high - first else high
    other = high if far == low else low
    back = other + SMALL_STEP if other == low else other - SMALL_STEP
    return tuple(round(v, 3) for v in (first, far, other, back))


def supply_events(vdd0):
    """From M = 7: hops up, a small supply step, to 10, the far end, 10 to 5, the other end, 5 to 10, back in."""
    v1, v2, v3, v4 = supply_steps(vdd0)
    return [("hop", 8), ("supply", v1, DRIFT), ("hop", 9), ("hop", 10), ("supply", v2, STEP), ("hop", 5),
            ("hop", 6), ("supply", v3, STEP), ("hop", 5), ("hop", 10), ("supply", v4, STEP), ("hop", 9)]


async def cold_start(h, m):
    """Reset, DIVIDE = m during start-up, run to lock; the lock record or None."""
    await h.start()
    if m != 10:
        h.write("DIVIDE", m)
    return await h.run_until(lambda r: r.lock == 1, START_LIMIT)


async def snapshot(h, cycles=50):
    """Band, median fine code over the last cycles, NORM and the gains as read back."""
    held = h.records[-cycles:]
    gains = {name: await h.peek(name) for name in GAINS}
    return dict(band=h.last.band, fine=int(np.median([r.fine for r in held])), norm=await h.peek("NORM"),
                gains=gains)


def fine_for(h, band, f_hz):
    """The fine code that puts band at f_hz at the supply in force; None beyond 0..2047."""
    table = h.plant.table
    factor = h.supply.dco_factor(h.vdd, table.frequency(band, plant_model.FINE_MID)) if h.supply else h.plant.drift
    want = f_hz / factor
    lo, hi = table.frequency(band, 0), table.frequency(band, plant_model.FINE_MAX)
    if not lo <= want <= hi:
        return None
    codes = np.arange(plant_model.FINE_MAX + 1)
    freqs = np.array([table.frequency(band, c) for c in codes])
    return int(np.interp(want, freqs, codes))


def reaches(h, band, m):
    """The band at the supply in force reaches 2 M f_REF within the fine range."""
    return fine_for(h, band, 2 * m * plant_model.F_REF) is not None


async def hold(h, m, k_lock):
    """HOLD cycles on from the lock at k_lock: lock drops and the mean frequency error, ppm."""
    await h.run(max(0, k_lock + HOLD - h.k))
    drops = sum(1 for r in h.since(k_lock + 1) if r.k <= k_lock + HOLD and r.lock != 1)
    return drops, h.frequency_ppm(k_lock, k_lock + HOLD, m)


async def hop(h, m0, m1):
    """DIVIDE = m1 from lock at m0; the hop's figures."""
    before = await snapshot(h)
    h.write("DIVIDE", m1)
    k_write = h.k + 1
    event = dict(kind="hop", m0=m0, m1=m1, vdd=h.vdd, band0=before["band"], fine0=before["fine"],
                 norm0=before["norm"], gains0=before["gains"], lock_us=None, count_us=None, relock_us=None,
                 failures=[])
    back = await h.run_until(lambda r: r.k > k_write and r.lock == 1, RELOCK_LIMIT)
    if back is None:
        event["failures"].append(f"no lock within {RELOCK_LIMIT} cycles of the write of {m1}")
        event["states"] = ordered_states(h, k_write, h.k)
        return event
    drops, ppm = await hold(h, m1, back.k)
    after = await snapshot(h, HOLD)
    settled = settled_after(cycle_errors_ppm(h, k_write, h.k, m1), GATE, PPM)
    search = sorted({r.band for r in h.records if k_write <= r.k <= back.k and r.state_name == "SEARCH"})
    event.update(states=ordered_states(h, k_write, back.k), search_bands=search, band1=after["band"],
                 fine1=after["fine"], norm1=after["norm"], gains1=after["gains"], hold_drops=drops,
                 hold_ppm=ppm, reach=reaches(h, after["band"], m1), lock_us=(back.k - k_write) * US)
    if settled is None:
        event["failures"].append(f"a {GATE}-cycle count is off by over {PPM} ppm at the end")
    else:
        event["count_us"] = settled * US
        event["relock_us"] = max(event["lock_us"], event["count_us"])
    return event


async def supply(h, vdd1, m, ramp):
    """The supply ramped to vdd1 over ramp cycles while locked at m; the step's figures."""
    before = await snapshot(h)
    vdd0 = h.vdd
    target = 2 * m * plant_model.F_REF
    shift = (h.supply.dco_factor(vdd1, target) / h.supply.dco_factor(vdd0, target) - 1) * 1e6
    k0 = h.k + 1
    for n in range(1, ramp + 1):
        h.vdd = vdd0 + (vdd1 - vdd0) * n / ramp
        await h.cycle()
    h.vdd = vdd1
    expected = fine_for(h, before["band"], target)
    event = dict(kind="supply", m=m, vdd0=vdd0, vdd1=vdd1, ramp_us=ramp * US, shift_ppm=shift, band0=before["band"],
                 fine0=before["fine"], fine_expected=expected, norm0=before["norm"], gains0=before["gains"],
                 recovery_us=None, count_us=None, failures=[])
    run, back = 0, None
    for _ in range(RECOVER_LIMIT):
        await h.cycle()
        run = run + 1 if h.last.lock == 1 else 0
        if run >= HOLD:
            back = h.records[-HOLD]
            break
    lost = any(r.lock != 1 for r in h.since(k0))
    event.update(lost=lost, states=ordered_states(h, k0, h.k))
    if back is None:
        event["failures"].append(f"lock not held {HOLD} cycles in a row within {RECOVER_LIMIT} cycles "
                                 f"of the ramp's end")
        return event
    # the loop settles from the ramp's lag: its frequency is judged over the next HOLD cycles
    await h.run(HOLD)
    k_hold = h.k - HOLD
    after = await snapshot(h, HOLD)
    settled = settled_after(cycle_errors_ppm(h, k0, h.k, m), GATE, PPM)
    table = h.plant.table
    f_held = table.frequency(after["band"], after["fine"])
    f_held *= h.supply.dco_factor(vdd1, f_held)
    event.update(f_error_pct=(f_held / target - 1) * 100, norm_error_pct=h.norm_error_pct(after["norm"])
                 if after["norm"] is not None else None)
    event.update(band1=after["band"], fine1=after["fine"], norm1=after["norm"], gains1=after["gains"],
                 recovery_us=(back.k - k0) * US if lost else 0.0, hold_ppm=h.frequency_ppm(k_hold, h.k, m),
                 hold_drops=sum(1 for r in h.since(k_hold + 1) if r.lock != 1),
                 applied_m=h.last.m, count_us=None if settled is None else settled * US)
    if settled is None:
        event["failures"].append(f"a {GATE}-cycle count is off by over {PPM} ppm at the end")
    return event


async def run(h, m_start, events):
    """Cold start at m_start, then events [("hop", M) or ("supply", V, ramp)]; (start figures, event figures).

    The sequence stops at the first event that does not end in lock.
    """
    h.vdd = h.supply.vdd0 if h.supply else None
    rec = await cold_start(h, m_start)
    start = dict(m=m_start, lock_us=None, failures=[])
    if rec is None:
        start["failures"].append(f"no cold-start lock at M = {m_start}")
        return start, []
    start["lock_us"] = (rec.k - h.reset_cycle) * US
    drops, ppm = await hold(h, m_start, rec.k)
    start.update(hold_drops=drops, hold_ppm=ppm, band=h.last.band)
    out, m = [], m_start
    for kind, value, *ramp in events:
        if kind == "hop":
            event = await hop(h, m, value)
            m = value
            ended = event.get("lock_us") is not None
        else:
            event = await supply(h, value, m, *ramp)
            ended = event.get("recovery_us") is not None
        out.append(event)
        if not ended:
            break
    return start, out
