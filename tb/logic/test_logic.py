# ==============================================================================
# test_logic.py  --  the logic bench's cases
# ==============================================================================
"""Each case runs the RTL closed around the plant and prints one line of figures.

Cycle limits bound every wait, so no case hangs: a cold start may take 1500
REF cycles (30 us), a relock 1000 (20 us), a failure 2000 (40 us).
"""
import cocotb

import sequence
from harness import (CONTROL_BYPASS, CONTROL_RESTART, F_REF, GAINS, ILLEGAL_COUNT, LOCK_HIGH, LOCK_LOW,
                     NORM_ONE, S, T_REF, US, Case, Harness, fmt_us, illegal_count_read, ordered_states,
                     write_ignored)
from model.loop import reset_registers
from model.plant import Table
from model.supply import Supply

START_LIMIT = 1500
RELOCK_LIMIT = 1000
FAIL_LIMIT = 2000
HOLD = 100                      # cycles of lock over which the frequency is averaged
HOLD_READS = 400                # reads in lock for the boundary read's statistics
PPM = 100
NORM_PCT = 5.0
ONE_STEP_HOPS = [(5, 6), (6, 7), (7, 8), (8, 9), (9, 10), (10, 9), (9, 8), (8, 7), (7, 6), (6, 5)]
EXTREME_HOPS = [(5, 10), (10, 5)]
TOGGLE = 0.5                    # the read in lock, +-1/2 tap about the 15/16 boundary
LOCK_CODES = range(14, 18)      # the lock window, two codes each side of the 15/16 boundary
FB_AHEAD_NS = (0.1, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)   # FB before REF after a REF step (typ: flux 0.33 to 1.01)
CK_HALF = 0.52e9                # CK at fine 0 in the normalisation's second start: the counter's unwrap about
                                # the coarse search's 10 counts a cycle reads 5 to 14, and CK at a multiple of
                                # f_REF would show the line every word at one phase
GAIN_COUNTS = 2                 # the span's quantisation: a count at the ends of each of its two windows
GAIN_ROUNDING = 0.005           # the ratio's and the registers' rounding, with margin
BAND_RESET = 32                 # BAND's reset value
FINE_RAILS = (0, 2047)
TIMEOUT_HOP = 200               # TIMEOUT written before the hop whose target the fine code cannot reach
DRIFT_OUT_OF_RANGE = 1.10       # the DCO 10 % fast from the hop's ACQUIRE on, twice the fine code's half range
FAILED_BAND = 20                # BAND written before a cold start that cannot succeed
RAIL_DRIFT = 0.06               # the DCO 6 % slower ...
RAIL_RAMP = 1000                # ... over 1000 REF cycles (20 us), slow beside the loop's 0.1 us
RAIL_DROP = 25                  # cycles from the fine code's first rail to lock's fall
# The gain calibration's span of counts, N2047 - N0 over 64 REF cycles at M = 10 (rtl/dumaq_ctrl.sv):
# 32 to 125 are calibrated, any other span fails the step. A span reads within 2 counts of the DCO's
# (a count at the ends of each window), so each case sits 2.5 counts from its limit.
SPAN_MIN, SPAN_MAX = 32, 125
SPAN_CASES = dict(inside_min=SPAN_MIN + 2.5, outside_min=SPAN_MIN - 2.5,
                  inside_max=SPAN_MAX - 2.5, outside_max=SPAN_MAX + 2.5)
TIMEOUT_RESET = 150             # TIMEOUT's reset value
TIMEOUT_MIN = 33                # the shortest acquisition: one blanked read and 32 in the lock window
TIMEOUT_SHORT = (20, 32, 0)     # writes under the floor, the first the design review's
MAX_ACQUIRE = 3                 # consecutive timed-out attempts that end in FAILED
FAIL_ACQUIRE = 6                # STATUS[6:4] for the acquisition


# ------------------------------------------------------------------------------
# Steps shared by the cases
# ------------------------------------------------------------------------------
async def cold_start(h, m=10, limit=START_LIMIT):
    """Reset, DIVIDE = m during start-up, run to lock; the lock record or None."""
    await h.start()
    if m != 10:
        h.write("DIVIDE", m)
    return await h.run_until(lambda r: r.lock == 1, limit)


async def hold_and_measure(h, case, m, label=""):
    """HOLD cycles after lock: the lock held, the mean frequency within PPM of 2 M f_REF."""
    k0 = h.last.k
    await h.run(HOLD)
    ppm = h.frequency_ppm(k0, k0 + HOLD, m)
    drops = sum(1 for r in h.since(k0 + 1) if r.lock != 1)
    case.check(abs(ppm) <= PPM, f"{label}f error {ppm:.1f} ppm at M = {m}")
    case.check(drops == 0, f"{label}lock dropped in {drops} of {HOLD} cycles after lock")
    case.check(h.last.m == m, f"{label}applied M {h.last.m}, register {m}")
    return ppm


async def norm_check(h, case, label=""):
    norm = await h.peek("NORM")
    if norm is None:
        case.check(False, "NORM unreadable")
        return None, None
    err = h.norm_error_pct(norm)
    case.check(abs(err) <= NORM_PCT, f"{label}NORM {norm} is {err:+.1f} % off tau/T_REF "
                                     f"{h.plant.tau / T_REF * NORM_ONE:.0f}")
    return norm, err


async def gain_check(h, case, label=""):
    """The gains read back against reset x design gain / the plant's gain at the calibration's band.

    The tolerance is the span's quantisation, GAIN_COUNTS over the counts expected
    there, and the rounding. Returns (gains, worst error %, tolerance %, band).
    """
    band = h.gain_band()
    gains = await h.gains()
    if band is None or gains is None:
        case.check(False, f"{label}no gain calibration seen" if band is None else f"{label}gains unreadable")
        return gains, None, None, band
    ideal = h.ideal_gains(band)
    tol = 100 * (GAIN_COUNTS / h.calibration_span(band) + GAIN_ROUNDING)
    errors = {name: (gains[name] / ideal[name] - 1) * 100 for name in GAINS}
    worst = max(errors.values(), key=abs)
    case.check(abs(worst) <= tol, f"{label}gains {[gains[n] for n in GAINS]} against ideal "
                                  f"{[round(ideal[n]) for n in GAINS]}: {worst:+.2f} %, over {tol:.1f} %")
    return gains, worst, tol, band


def gains_text(gains):
    return "/".join(str(gains[n]) for n in GAINS)


async def relock_after(h, case, limit=RELOCK_LIMIT):
    """Cycles from the write now queued to lock again (lock must fall first)."""
    k_write = h.k + 1
    fell = await h.run_until(lambda r: r.lock == 0, 3)
    case.check(fell is not None, "lock did not fall at the M write")
    rec = await h.run_until(lambda r: r.lock == 1, limit)
    case.check(rec is not None, f"no relock within {limit} cycles")
    return k_write, rec


async def wait_state(h, case, state, limit=START_LIMIT, extra=None):
    rec = await h.run_until(lambda r: r.state == S[state] and (extra is None or extra(r)), limit)
    case.check(rec is not None, f"state {state} never seen")
    return rec


def code_now(h):
    return h.plant.log["code"][-1]


def read(code):
    """The error the logic reads from a code, in taps: a tap boundary, code - 16 + 1/2."""
    return code - 16 + 0.5


def in_window(code):
    return LOCK_LOW <= code <= LOCK_HIGH


# ------------------------------------------------------------------------------
# Bypass from presets
# ------------------------------------------------------------------------------
@cocotb.test()
async def bypass_from_presets(dut):
    """CONTROL.bypass: tracking from BAND, FINE_PRESET and NORM after SETTLE."""
    h = Harness(dut, "bypass_from_presets", "typ")
    case = Case(h)
    m = 10
    band, fine = h.table.code_for(2 * m * F_REF)
    await h.start()
    h.write("BAND", band)
    h.write("FINE_PRESET", fine)
    h.write("NORM", round(h.plant.tau / T_REF * NORM_ONE))
    h.write("CONTROL", CONTROL_BYPASS)
    rec = await h.run_until(lambda r: r.lock == 1, 400)
    case.check(rec is not None, "no lock within 400 cycles")
    if rec:
        seen = h.states_between(h.reset_cycle, rec.k)
        case.check(not seen & {"COARSE", "NORMALISE", "GAIN"}, f"calibration ran in bypass: {sorted(seen)}")
        ppm = await hold_and_measure(h, case, m)
        case.figure(f"lock {fmt_us(rec.k - h.reset_cycle)} from reset, band {band} fine {fine} preset, "
                    f"f error {ppm:+.1f} ppm")
    case.done()


# ------------------------------------------------------------------------------
# Cold start at each corner, M = 10 and 5
# ------------------------------------------------------------------------------
def cold_start_case(corner, m):
    async def body(dut):
        name = f"cold_start_{corner}_m{m}"
        h = Harness(dut, name, corner)
        case = Case(h)
        rec = await cold_start(h, m)
        case.check(rec is not None, f"no lock within {START_LIMIT} cycles (state {h.last.state_name})")
        if rec:
            lock_cycles = rec.k - h.reset_cycle
            norm, err = await norm_check(h, case)
            ppm = await hold_and_measure(h, case, m)
            case.figure(f"lock {fmt_us(lock_cycles)}, f error {ppm:+.1f} ppm, NORM {norm} "
                        f"({err:+.2f} % of tau/T_REF), band {h.last.band} fine {h.last.fine}")
        else:
            case.figure(f"no lock; last state {h.last.state_name}, STATUS {h.last.status}")
        case.done()
    body.__name__ = body.__qualname__ = f"cold_start_{corner}_m{m}"
    return cocotb.test()(body)


cold_start_typ_m10 = cold_start_case("typ", 10)
cold_start_typ_m5 = cold_start_case("typ", 5)
cold_start_slow_m10 = cold_start_case("slow", 10)
cold_start_slow_m5 = cold_start_case("slow", 5)
cold_start_fast_m10 = cold_start_case("fast", 10)
cold_start_fast_m5 = cold_start_case("fast", 5)


# ------------------------------------------------------------------------------
# Hops over M = 5 to 10
# ------------------------------------------------------------------------------
def hop_case(m0, m1):
    one_step = abs(m1 - m0) == 1

    async def body(dut):
        name = f"hop_m{m0}_to_m{m1}"
        h = Harness(dut, name, "typ")
        case = Case(h)
        rec = await cold_start(h, m0)
        case.check(rec is not None, f"no cold-start lock at M = {m0}")
        if rec:
            await h.run(50)
            before = await h.gains()
            h.write("DIVIDE", m1)
            k_write, rec = await relock_after(h, case)
            if rec:
                seen = h.states_between(k_write, rec.k)
                if one_step:
                    case.check("COARSE" not in seen, f"coarse search during a one-step hop (L-1): {sorted(seen)}")
                    case.check("NORMALISE" not in seen, f"normalisation during a one-step hop: {sorted(seen)}")
                    case.check("GAIN" not in seen, f"gain calibration during a one-step hop: {sorted(seen)}")
                    after = await h.gains()
                    case.check(after == before, f"gains changed in the hop: {before} -> {after}")
                ppm = await hold_and_measure(h, case, m1)
                case.figure(f"relock {fmt_us(rec.k - k_write)}, f error {ppm:+.1f} ppm, "
                            f"states {'>'.join(s for s in ordered_states(h, k_write, rec.k))}")
            else:
                case.figure(f"no relock; last state {h.last.state_name}")
        case.done()
    body.__name__ = body.__qualname__ = f"hop_m{m0}_to_m{m1}"
    return cocotb.test()(body)


for _m0, _m1 in ONE_STEP_HOPS + EXTREME_HOPS:
    globals()[f"hop_m{_m0}_to_m{_m1}"] = hop_case(_m0, _m1)


@cocotb.test()
async def timeout_after_hop_out_of_range(dut):
    """Locked at 10, TIMEOUT = 200, hop to 9 with the DCO 10 % fast from the hop's ACQUIRE on.

    The fine code cannot reach the target, so COARSE must follow exactly TIMEOUT
    cycles after ACQUIRE began, and the recovery must lock at 9 in a new band.
    """
    h = Harness(dut, "timeout_after_hop_out_of_range", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock at M = 10")
    if rec:
        await h.run(50)
        h.write("TIMEOUT", TIMEOUT_HOP)
        await h.run(3)
        timeout = await h.peek("TIMEOUT")
        case.check(timeout == TIMEOUT_HOP, f"TIMEOUT reads {timeout}, {TIMEOUT_HOP} written")
        h.write("DIVIDE", 9)
        k_write = h.k + 1
        acquire = await h.run_until(lambda r: r.state == S["ACQUIRE"] and r.m == 9, 300)
        case.check(acquire is not None, "the hop's ACQUIRE at M = 9 not seen within 300 cycles")
        if acquire and timeout:
            band = acquire.band
            h.plant.drift = DRIFT_OUT_OF_RANGE
            left = await h.run_until(lambda r: r.state != S["ACQUIRE"], timeout + 50)
            case.check(left is not None, f"ACQUIRE still running {timeout + 50} cycles after it began")
            if left is None:
                case.figure(f"ACQUIRE at band {band} still running {h.k - acquire.k} cycles after it began "
                            f"(TIMEOUT {timeout}), fine {h.last.fine}, lock {h.last.lock}")
            else:
                cycles = left.k - acquire.k
                in_acquire = [r for r in h.records if acquire.k <= r.k < left.k]
                railed = sum(1 for r in in_acquire if r.fine in FINE_RAILS)
                case.check(left.state == S["COARSE"], f"ACQUIRE left for {left.state_name}, not COARSE")
                case.check(cycles == timeout, f"COARSE {cycles} cycles after ACQUIRE began, TIMEOUT is {timeout}")
                case.check(all(r.lock == 0 for r in in_acquire), "lock declared with the target out of reach")
                lock = await h.run_until(lambda r: r.lock == 1, START_LIMIT)
                case.check(lock is not None, f"no lock within {START_LIMIT} cycles of the recovery")
                ppm = None
                if lock:
                    ppm = await hold_and_measure(h, case, 9)
                case.figure(f"ACQUIRE at band {band} from {fmt_us(acquire.k - k_write)} after the write, "
                            f"{left.state_name} {cycles} cycles later (TIMEOUT {timeout}), fine at a rail "
                            f"{railed} of {cycles} cycles; recovery: "
                            + (f"lock at M = {h.last.m} in band {h.last.band} {fmt_us(lock.k - left.k)} later, "
                               f"f error {ppm:+.1f} ppm" if lock else "no lock"))
        else:
            case.figure(f"no hop ACQUIRE; last state {h.last.state_name}")
    case.done()


@cocotb.test()
async def timeout_ignores_short_writes(dut):
    """TIMEOUT written 20, 32 and 0 in SETTLE: each ignored, and the cold start runs COARSE and GAIN once.

    With 20 taken, every attempt ended before lock could be declared, and the
    sequencer ran COARSE and GAIN again and again. Once locked, 32 is ignored and
    33, the floor, is taken.
    """
    h = Harness(dut, "timeout_ignores_short_writes", "typ")
    case = Case(h)
    await h.start()
    reads = []
    for value in TIMEOUT_SHORT:
        await write_ignored(h, "TIMEOUT", value)
        reads.append(await h.peek("TIMEOUT"))
    case.check(reads == [TIMEOUT_RESET] * len(TIMEOUT_SHORT),
               f"TIMEOUT reads {reads} after writes of {list(TIMEOUT_SHORT)}, not {TIMEOUT_RESET}")
    lock = await h.run_until(lambda r: r.lock == 1, START_LIMIT)
    case.check(lock is not None, f"no lock within {START_LIMIT} cycles (last state {h.last.state_name})")
    await h.run(FAIL_LIMIT - (h.k - h.reset_cycle))
    order = ordered_states(h, h.reset_cycle, h.k)
    coarse, gain = order.count("COARSE"), order.count("GAIN")
    case.check(coarse == 1 and gain == 1, f"COARSE {coarse} and GAIN {gain} times in {FAIL_LIMIT} cycles, not once")
    case.check("FAILED" not in order, "FAILED reached")
    floor = []
    if lock:
        k0 = h.k + 1
        for value in (TIMEOUT_MIN - 1, TIMEOUT_MIN, TIMEOUT_RESET):
            await write_ignored(h, "TIMEOUT", value)
            floor.append(await h.peek("TIMEOUT"))
        case.check(floor == [TIMEOUT_RESET, TIMEOUT_MIN, TIMEOUT_RESET],
                   f"TIMEOUT reads {floor} after writes of {TIMEOUT_MIN - 1}, {TIMEOUT_MIN} and {TIMEOUT_RESET}")
        drops = sum(1 for r in h.since(k0) if r.lock != 1)
        case.check(drops == 0, f"lock low in {drops} cycles of the TIMEOUT writes")
    case.figure(f"TIMEOUT {reads} after writes of {list(TIMEOUT_SHORT)}; lock "
                f"{fmt_us(lock.k - h.reset_cycle) if lock else 'none'}, COARSE {coarse} and GAIN {gain} times in "
                f"{FAIL_LIMIT} cycles ({'>'.join(order)}); in lock TIMEOUT {floor} after writes of "
                f"{TIMEOUT_MIN - 1}, {TIMEOUT_MIN}, {TIMEOUT_RESET}")
    case.done()


def acquire_entries(h, k0, k1):
    """Records at which ACQUIRE began, from rise k0 to k1."""
    out = []
    for before, r in zip(h.records, h.records[1:]):
        if k0 <= r.k <= k1 and r.state == S["ACQUIRE"] and before.state != S["ACQUIRE"]:
            out.append(r)
    return out


@cocotb.test()
async def acquire_retries_end_in_failed(dut):
    """Cold start with the DCO 10 % fast whenever the divider runs: three timed-out attempts, then FAILED.

    COARSE, NORMALISE, GAIN and SEARCH see the DCO as it is and succeed; each
    ACQUIRE meets a target that the fine code cannot reach. The third timeout
    must end in FAILED with step 6 (acquisition) in STATUS[6:4], the DCO on at
    the band that BAND holds (the last search's), fine at mid-scale, the divider
    held; a restart with the fault gone must lock.
    """
    h = Harness(dut, "acquire_retries_end_in_failed", "typ")
    case = Case(h)
    await h.start()
    failed = None
    for _ in range(FAIL_LIMIT):
        h.plant.drift = DRIFT_OUT_OF_RANGE if h.last.rst_div == 0 else 1.0
        await h.cycle()
        if h.last.state == S["FAILED"]:
            failed = h.last
            break
    h.plant.drift = 1.0
    case.check(failed is not None, f"FAILED not reached within {FAIL_LIMIT} cycles (last state "
                                   f"{h.last.state_name}): the attempts do not end")
    entries = acquire_entries(h, h.reset_cycle, h.k)
    order = ordered_states(h, h.reset_cycle, h.k)
    case.check(all(r.lock == 0 for r in h.records), "lock declared with the target out of reach")
    if failed:
        lengths = []
        for r in entries:
            end = next((x for x in h.since(r.k) if x.state != S["ACQUIRE"]), None)
            lengths.append(None if end is None else end.k - r.k)
        case.check(len(entries) == MAX_ACQUIRE, f"{len(entries)} attempts before FAILED, not {MAX_ACQUIRE}")
        case.check(all(n == TIMEOUT_RESET for n in lengths), f"attempts of {lengths} cycles, TIMEOUT is "
                                                               f"{TIMEOUT_RESET}")
        case.check(order.count("GAIN") == MAX_ACQUIRE, f"{order.count('GAIN')} gain calibrations, one for each "
                                                       f"attempt expected")
        last_band = entries[-1].band if entries else None
        await h.run(20)
        held = h.since(failed.k + 1)
        r = h.last
        case.check(all(x.state == S["FAILED"] for x in held), f"left FAILED by itself ({r.state_name})")
        case.check(r.bit(3) == 1, "STATUS[3] (calibration failed) low in FAILED")
        case.check(r.failed_step == FAIL_ACQUIRE, f"STATUS step {r.failed_step}, expected {FAIL_ACQUIRE}")
        bands = sorted({x.band for x in held})
        case.check(bands == [last_band], f"band output {bands} in FAILED, BAND holds the last search's {last_band}")
        case.check(all(x.en == 1 and x.fine == 1024 and x.rst_div == 1 and x.lock == 0 for x in held),
                   "in FAILED the DCO is not on at mid-scale with the divider held and lock low")
        h.write("CONTROL", CONTROL_RESTART)
        k_restart = h.k + 1
        relock = await h.run_until(lambda x: x.k > k_restart + 2 and x.lock == 1, START_LIMIT)
        case.check(relock is not None, "no lock after the restart with the fault removed")
        ppm = await hold_and_measure(h, case, 10) if relock else None
        case.figure(f"{len(entries)} attempts of {lengths} cycles, FAILED {fmt_us(failed.k - h.reset_cycle)} "
                    f"after reset with step {r.failed_step}, band {bands} (the last search's {last_band}) fine "
                    f"{r.fine}; restart: lock {fmt_us((relock.k - k_restart) if relock else None)}"
                    + (f", f error {ppm:+.1f} ppm" if relock else ""))
    else:
        case.figure(f"no FAILED in {FAIL_LIMIT} cycles: {len(entries)} attempts, COARSE "
                    f"{order.count('COARSE')} and GAIN {order.count('GAIN')} times")
    case.done()


@cocotb.test()
async def acquire_timeouts_cleared_by_lock(dut):
    """Three hops in turn whose first acquisition times out (DCO 10 % fast in it): each recovery locks.

    A lock between them clears the count of timed-out attempts, so the third
    hop's timeout leads to a recovery, not to FAILED.
    """
    h = Harness(dut, "acquire_timeouts_cleared_by_lock", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock at M = 10")
    results = []
    if rec:
        m = 10
        for _ in range(MAX_ACQUIRE):
            await h.run(50)
            m = 9 if m == 10 else 10
            h.write("DIVIDE", m)
            acquire = await h.run_until(lambda r: r.state == S["ACQUIRE"] and r.m == m, 300)
            if acquire is None:
                case.check(False, f"the hop's ACQUIRE at M = {m} not seen within 300 cycles")
                break
            h.plant.drift = DRIFT_OUT_OF_RANGE
            left = await h.run_until(lambda r: r.state != S["ACQUIRE"], TIMEOUT_RESET + 50)
            h.plant.drift = 1.0
            if left is None or left.state != S["COARSE"]:
                case.check(False, f"the hop to {m}'s ACQUIRE ended in "
                                  f"{'nothing' if left is None else left.state_name}, not COARSE")
                break
            lock = await h.run_until(lambda r: r.lock == 1 or r.state == S["FAILED"], START_LIMIT)
            if lock is None or lock.lock != 1:
                case.check(False, f"no lock after the hop to {m}'s timeout "
                                  f"({'limit' if lock is None else lock.state_name})")
                break
            results.append(f"{m}: COARSE {left.k - acquire.k} cycles into ACQUIRE, lock "
                           f"{fmt_us(lock.k - left.k)} later")
        case.check(len(results) == MAX_ACQUIRE, f"{len(results)} of {MAX_ACQUIRE} hops relocked")
        if len(results) == MAX_ACQUIRE:
            await hold_and_measure(h, case, m)
    case.figure("hops " + "; ".join(results) if results else "no hop relocked")
    case.done()


# ------------------------------------------------------------------------------
# M writes in every state (S-2, L-2)
# ------------------------------------------------------------------------------
def m_write_case(state, m_new, m_start=10, extra=None, label=None):
    """M written at the first cycle of state (and extra); the loop must lock at m_new only."""
    name = f"m_write_in_{label or state.lower()}"

    async def body(dut):
        h = Harness(dut, name, "typ")
        case = Case(h)
        await h.start()
        if m_start != 10:
            h.write("DIVIDE", m_start)
        rec = await wait_state(h, case, state, extra=extra)
        if rec:
            h.write("DIVIDE", m_new)
            k_write = rec.k + 1
            startup = state in ("SETTLE", "COARSE", "NORMALISE", "GAIN")
            lock = await h.run_until(lambda r: r.lock == 1, START_LIMIT)
            case.check(lock is not None, f"no lock within {START_LIMIT} cycles of the write")
            if startup:
                # stored only: M = 10 applied until the search for the set M
                early = [r for r in h.since(k_write) if r.state in (S["COARSE"], S["NORMALISE"], S["GAIN"])]
                bad = [r for r in early if r.m != 10]
                case.check(not bad, f"M applied during start-up (S-2): m = {bad[0].m if bad else ''} "
                                    f"in {bad[0].state_name if bad else ''} at cycle {bad[0].k if bad else ''}")
            if lock:
                norm, err = await norm_check(h, case)
                ppm = await hold_and_measure(h, case, m_new)
                case.figure(f"written in {state} at {fmt_us(k_write - h.reset_cycle)}, lock at M = {h.last.m} "
                            f"after {fmt_us(lock.k - k_write)}, f error {ppm:+.1f} ppm, NORM {err:+.2f} %")
            else:
                case.figure(f"no lock; last state {h.last.state_name}, applied M {h.last.m}")
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


def wide(r):
    return r.bit(2) == 1 and r.bit(1) == 0


def narrow_unlocked(r):
    return r.bit(1) == 1 and r.lock == 0


m_write_in_settle = m_write_case("SETTLE", 6)
m_write_in_coarse = m_write_case("COARSE", 5)
m_write_in_normalise = m_write_case("NORMALISE", 5)
m_write_in_gain = m_write_case("GAIN", 6)
m_write_in_search = m_write_case("SEARCH", 7)
m_write_in_acquire_wide = m_write_case("ACQUIRE", 8, extra=wide, label="acquire_wide")
m_write_in_acquire_narrow = m_write_case("ACQUIRE", 6, extra=narrow_unlocked, label="acquire_narrow")


@cocotb.test()
async def m_write_in_hop(dut):
    """Locked at 8, hop to 9, then 6 written during the hop's acquisition: lock at 6 only (L-2)."""
    h = Harness(dut, "m_write_in_hop", "typ")
    case = Case(h)
    rec = await cold_start(h, 8)
    case.check(rec is not None, "no cold-start lock at M = 8")
    if rec:
        await h.run(50)
        h.write("DIVIDE", 9)
        k_hop = h.k + 1
        seen = await h.run_until(lambda r: r.state == S["ACQUIRE"] and r.m == 9, 300)
        if seen is None:
            seen = h.last
            case.figure("hop's ACQUIRE at M = 9 not seen; 6 written after 300 cycles")
        h.write("DIVIDE", 6)
        k_write = h.k + 1
        lock = await h.run_until(lambda r: r.lock == 1, RELOCK_LIMIT)
        case.check(lock is not None, f"no lock within {RELOCK_LIMIT} cycles")
        if lock:
            ppm = await hold_and_measure(h, case, 6)
            case.figure(f"6 written {fmt_us(k_write - k_hop)} into the hop to 9 ({seen.state_name}), "
                        f"lock at M = {h.last.m} after {fmt_us(lock.k - k_write)}, f error {ppm:+.1f} ppm")
    case.done()


@cocotb.test()
async def divide_ignores_out_of_range(dut):
    """Locked at 7: DIVIDE writes of 4, 12 and 21 are ignored (read-back, divider, lock); 8 then hops."""
    h = Harness(dut, "divide_ignores_out_of_range", "typ")
    case = Case(h)
    rec = await cold_start(h, 7)
    case.check(rec is not None, "no cold-start lock at M = 7")
    if rec:
        await h.run(50)
        seen = []
        for value in (4, 12, 21):
            taken = await write_ignored(h, "DIVIDE", value)
            await h.run(20)
            divide = await h.peek("DIVIDE")
            after = h.since(taken.k)
            moved = [r for r in after if r.m != 7 or r.rst_div != 0 or r.lock != 1 or r.state != S["LOCKED"]]
            case.check(divide == 7, f"DIVIDE reads {divide} after a write of {value}, not 7")
            case.check(not moved, f"after a write of {value}: M {moved[0].m}, rst_div {moved[0].rst_div}, "
                                  f"lock {moved[0].lock}, {moved[0].state_name} at cycle {moved[0].k}"
                       if moved else "")
            seen.append(f"{value}: DIVIDE {divide}, M {sorted({r.m for r in after})}, "
                        f"lock low {sum(1 for r in after if r.lock != 1)} of {len(after)}")
        h.write("DIVIDE", 8)
        k_write, lock = await relock_after(h, case)
        ppm = None
        if lock:
            ppm = await hold_and_measure(h, case, 8)
        case.figure("writes " + "; ".join(seen) + "; then 8: "
                    + (f"relock {fmt_us(lock.k - k_write)}, f error {ppm:+.1f} ppm" if lock else "no relock"))
    case.done()


# ------------------------------------------------------------------------------
# Drift while locked (S-1, L-4)
# ------------------------------------------------------------------------------
async def ramp(h, attr, start, stop, cycles):
    for n in range(1, cycles + 1):
        setattr(h.plant, attr, start + (stop - start) * n / cycles)
        await h.cycle()


async def wait_stable_lock(h, limit, stable=100):
    """Cycles until lock has held `stable` cycles; the record where that lock began, or None."""
    run = 0
    for _ in range(limit):
        await h.cycle()
        run = run + 1 if h.last.lock == 1 else 0
        if run >= stable:
            return h.records[-stable]
    return None


@cocotb.test()
async def drift_8pct_then_hop(dut):
    """Locked at M = 5, the DCO 8 % slower over 2 us (supply drop), then a hop to 6 (S-1)."""
    h = Harness(dut, "drift_8pct_then_hop", "typ")
    case = Case(h)
    rec = await cold_start(h, 5)
    case.check(rec is not None, "no cold-start lock at M = 5")
    if rec:
        await h.run(50)
        k_drift = h.k + 1
        fine_before = h.last.fine
        await ramp(h, "drift", 1.0, 0.92, 100)
        lost = any(r.lock == 0 for r in h.since(k_drift))
        back = await wait_stable_lock(h, START_LIMIT)
        case.check(back is not None, "no lock after the drift")
        if back:
            recovery = "held" if not lost else f"relock {fmt_us(back.k - k_drift)} from the drift's start"
            fine_drifted = h.last.fine
            h.write("DIVIDE", 6)
            k_write, rec = await relock_after(h, case)
            if rec:
                ppm = await hold_and_measure(h, case, 6)
                norm, err = await norm_check(h, case)
                case.figure(f"drift: lock {recovery}, fine {fine_before} -> {fine_drifted}; hop to 6: relock "
                            f"{fmt_us(rec.k - k_write)} ({'>'.join(ordered_states(h, k_write, rec.k))}), "
                            f"f error {ppm:+.1f} ppm")
    case.done()


@cocotb.test()
async def drift_tau_20pct(dut):
    """Locked at M = 10, DCO and TDC both 20 % faster: recovery renormalises (L-4), bandwidth kept."""
    h = Harness(dut, "drift_tau_20pct", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock")
    if rec:
        norm0 = await h.peek("NORM")
        await h.run(50)
        k_drift = h.k + 1
        for n in range(1, 101):
            h.plant.drift = 1.0 + 0.2 * n / 100
            h.plant.tau_scale = 1.0 / h.plant.drift
            await h.cycle()
        back = await wait_stable_lock(h, 3 * START_LIMIT)
        case.check(back is not None, "no stable lock after the drift")
        if back:
            seen = h.states_between(k_drift, back.k)
            case.check("NORMALISE" in seen, f"recovery without normalisation (L-4): {sorted(seen)}")
            case.check("GAIN" in seen, f"recovery without gain calibration: {sorted(seen)}")
            norm, err = await norm_check(h, case)
            gains, _, _, _ = await gain_check(h, case)
            ppm = await hold_and_measure(h, case, 10)
            if norm and gains:
                bw, scale = h.bandwidth_mhz(norm, gains, h.last.band, h.last.fine)
                case.check(1.4 <= bw <= 2.6, f"bandwidth {bw:.2f} MHz (g x{scale:.3f} of the design's) "
                                             "outside 1.4..2.6")
                case.figure(f"relock {fmt_us(back.k - k_drift)} ({'>'.join(ordered_states(h, k_drift, back.k))}), "
                            f"NORM {norm0} -> {norm} ({err:+.2f} % of the new tau/T_REF), "
                            f"bandwidth {bw:.2f} MHz, f error {ppm:+.1f} ppm")
    case.done()


@cocotb.test()
async def drift_rails_fine_in_lock(dut):
    """Locked at M = 10, the DCO 6 % slower over 1000 cycles: lock drops within 25 cycles of fine's rail."""
    h = Harness(dut, "drift_rails_fine_in_lock", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock at M = 10")
    if rec:
        await h.run(50)
        k0 = h.k + 1
        fine0 = h.last.fine
        for n in range(1, RAIL_RAMP + 1):
            h.plant.drift = 1.0 - RAIL_DRIFT * n / RAIL_RAMP
            await h.cycle()
            if h.last.lock != 1:
                break
        if h.last.lock == 1:
            await h.run_until(lambda r: r.lock != 1, 1000)
        rail = next((r for r in h.since(k0) if r.fine in FINE_RAILS), None)
        drop = next((r for r in h.since(k0) if r.lock != 1), None)
        case.check(rail is not None, "the fine code never reached a rail")
        case.check(drop is not None, f"lock held {h.k - k0} cycles of drift")
        if rail and drop:
            delay = drop.k - rail.k
            drift_pct = RAIL_DRIFT * min(rail.k - k0 + 1, RAIL_RAMP) / RAIL_RAMP * 100
            # the plant's entry k is cycle k; at the drop's rise the recovery's band is already out
            ppm = (h.plant.log["f"][drop.k - 1] / (2 * 10 * F_REF) - 1) * 1e6
            case.check(0 <= delay <= RAIL_DROP, f"lock fell {delay} cycles after the fine code's first rail, "
                                                f"not within {RAIL_DROP}")
            back = await wait_stable_lock(h, 3 * START_LIMIT)
            case.check(back is not None, "no stable lock after the recovery")
            case.figure(f"fine {fine0} to {rail.fine} at cycle {rail.k - k0} of the drift "
                        f"(the DCO {drift_pct:.2f} % slower), "
                        f"lock low {delay} cycles later with the DCO {ppm:+.0f} ppm off; "
                        + (f"relock {fmt_us(back.k - drop.k)} ({'>'.join(ordered_states(h, drop.k, back.k))})"
                           if back else "no relock"))
        else:
            case.figure(f"rail at {None if rail is None else rail.k - k0}, lock low at "
                        f"{None if drop is None else drop.k - k0} cycles into the drift")
    case.done()


# ------------------------------------------------------------------------------
# Lock at M = 5 with the counter's edge at the sampling instant (L-3)
# ------------------------------------------------------------------------------
@cocotb.test()
async def counter_edge_at_sampling_m5(dut):
    h = Harness(dut, "counter_edge_at_sampling_m5", "typ")
    case = Case(h)
    m = 5
    rec = await cold_start(h, m)
    case.check(rec is not None, "no cold-start lock at M = 5")
    if rec:
        await h.run(100)
        # the I rise that ends FB's count sits t_fb before FB; sample the counter there
        delays = [d for d in h.plant.log["fb_delay"][-50:] if d == d]
        t_i = T_REF / m                 # one I-tap period at lock
        edge = (sum(delays) / len(delays) - h.plant.t_fb) % t_i
        h.plant.t_count = edge
        k0 = h.k + 1
        await h.run(2000)
        counts = h.plant.log["count"][k0 - 1:]
        steps = [(b - a) for a, b in zip(counts, counts[1:])]
        off = sum(1 for s in steps if s != m)
        drops = sum(1 for r in h.since(k0) if r.lock != 1)
        case.check(off > 0, "the counter never read a count off M: the edge did not meet the sampling instant")
        case.check(drops == 0, f"lock dropped in {drops} of 2000 cycles (L-3)")
        case.figure(f"counter sampled {edge * 1e9:.3f} ns after REF: {off} of {len(steps)} steps off M, "
                    f"lock low in {drops} of 2000 cycles")
    case.done()


# ------------------------------------------------------------------------------
# One illegal counter read in lock
# ------------------------------------------------------------------------------
def illegal_count_case(m):
    name = f"illegal_count_read_m{m}"

    async def body(dut):
        """Locked at M: one read of a state no Johnson counter holds; lock holds and the windows read 16 M."""
        h = Harness(dut, name, "typ")
        case = Case(h)
        rec = await cold_start(h, m)
        case.check(rec is not None, f"no cold-start lock at M = {m}")
        if rec:
            await h.run(50)
            bad = await illegal_count_read(h)
            windows = []
            for _ in range(3 * 16):
                await h.cycle()
                windows.append(await h.peek("WINDOW"))
            await h.run(50)
            drops = sum(1 for r in h.since(bad.k) if r.lock != 1)
            sums = sorted({w for w in windows if w is not None})
            case.check(drops == 0, f"lock low in {drops} of {h.k - bad.k + 1} cycles after the illegal read")
            case.check(sums == [16 * m], f"windows {sums} after the illegal read, not {16 * m}")
            case.figure(f"c = {ILLEGAL_COUNT:05b} read at cycle {bad.k} in lock: windows after it {sums} "
                        f"(target {16 * m}), lock low in {drops} of {h.k - bad.k + 1} cycles")
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


for _m in range(5, 11):
    globals()[f"illegal_count_read_m{_m}"] = illegal_count_case(_m)


# ------------------------------------------------------------------------------
# A hop that must relock without a band search (L-1)
# ------------------------------------------------------------------------------
@cocotb.test()
async def hop_without_search_slow(dut):
    """Slow corner, locked at 5, the DCO 2 % faster than the start-up fit, hop to 6: no COARSE."""
    h = Harness(dut, "hop_without_search_slow", "slow")
    case = Case(h)
    rec = await cold_start(h, 5)
    case.check(rec is not None, "no cold-start lock at M = 5")
    if rec:
        await ramp(h, "drift", 1.0, 1.02, 50)
        back = await wait_stable_lock(h, START_LIMIT, stable=50)
        case.check(back is not None, "lock lost after a 2 % drift")
        h.write("DIVIDE", 6)
        k_write, rec = await relock_after(h, case)
        if rec:
            seen = h.states_between(k_write, rec.k)
            case.check("COARSE" not in seen, f"band search during the hop (L-1): {sorted(seen)}")
            ppm = await hold_and_measure(h, case, 6)
            case.figure(f"relock {fmt_us(rec.k - k_write)} ({'>'.join(ordered_states(h, k_write, rec.k))}), "
                        f"f error {ppm:+.1f} ppm")
    case.done()


# ------------------------------------------------------------------------------
# Phase steps (L-5, R-1)
# ------------------------------------------------------------------------------
@cocotb.test()
async def phase_step_across_gear_shift(dut):
    """Wide gear forced through acquisition; a step to the window's edge, then the shift to narrow (L-5)."""
    h = Harness(dut, "phase_step_across_gear_shift", "typ")
    case = Case(h)
    await h.start()
    h.write("CONTROL", 0b11)                       # gear forced, wide
    run, k_in = 0, None
    for _ in range(START_LIMIT):
        await h.cycle()
        fresh = h.plant.log["fresh"][-1]
        inside = h.last.state == S["ACQUIRE"] and in_window(fresh) and not h.plant.log["stale"][-1]
        run = run + 1 if inside else 0
        if run == 1:
            k_in = h.k + 1                         # first read of the in-window run
        if run >= 10 or h.last.lock:
            break
    case.check(run >= 10 and not h.last.lock, "no run of 10 in-window reads in the wide gear's ACQUIRE")
    if run >= 10 and not h.last.lock:
        # REF earlier: FB reads late, at code 17, the window's edge. In lock the
        # boundary read keeps FB moving by up to about half a tap a cycle, so the
        # next FB is placed from the last two, a quarter tap into code 17 (a tap
        # and a quarter past the lock point, which the plant takes from its table).
        delay, before = h.plant.log["fb_delay"][-1], h.plant.log["fb_delay"][-2]
        h.plant.shift_ref(-(h.plant.lock_point + 1.25 * h.plant.tau - (2 * delay - before)))
        k_step = h.k + 1
        await h.run(1)
        h.write("CONTROL", 0)                      # automatic gear: settled, so narrow
        k_shift = h.k + 1
        lock = await h.run_until(lambda r: r.lock == 1, 200)
        case.check(lock is not None, "no lock after the shift")
        narrow = [r for r in h.since(k_shift + 1) if r.bit(2) == 0]
        case.check(bool(narrow), "the gear stayed wide after the force was released")
        end = lock.k if lock else h.k
        codes = h.plant.log["fresh"][k_step - 1:end - 1]
        under = -read(min(codes))
        out = [c for c in codes if not in_window(c)]
        # no read below the lock point's own toggle (code 15): the wide gear's
        # proportional term left in fine reads 1.5 taps under
        case.check(under <= TOGGLE, f"undershoot of {under} taps after the shift (L-5)")
        case.check(not out, f"{len(out)} reads outside the lock window after the step: lock count restarted")
        if lock:
            case.check(lock.k - k_in <= 36, f"lock {lock.k - k_in} cycles after the in-window run began, "
                                            f"not 32: the count restarted")
        case.figure(f"step to code {max(codes)}, shift one cycle later, undershoot {max(under, 0):.1f} taps, "
                    f"lock {(lock.k - k_in) if lock else 'none'} cycles after the in-window run began")
    case.done()


@cocotb.test()
async def hop_first_fb_in_stale_window(dut):
    """Hop 8 to 9, the band 200 ppm fast, the first FB 0.45 ns before a REF rise (stale reads)."""
    h = Harness(dut, "hop_first_fb_in_stale_window", "typ")
    case = Case(h)
    rec = await cold_start(h, 8)
    case.check(rec is not None, "no cold-start lock at M = 8")
    if rec:
        await h.run(50)
        h.plant.first_fb_ahead = 0.45e-9
        h.plant.release_ppm = 200
        h.write("DIVIDE", 9)
        k_write, rec = await relock_after(h, case)
        stale = sum(h.plant.log["stale"][k_write - 1:h.k - 1])
        if rec:
            ppm = await hold_and_measure(h, case, 9)
            case.figure(f"relock {fmt_us(rec.k - k_write)}, {stale} stale reads before it, f error {ppm:+.1f} ppm")
        else:
            case.figure(f"no relock; {stale} stale reads")
    case.done()


@cocotb.test()
async def fb_just_before_ref(dut):
    """Locked at M = 10, REF moved so that FB comes 0.1 to 0.9 ns before it (old word, stale and flux reads).

    No read may use a code of a word in flux, the first read that takes a late FB's word must
    read FB early and slow the DCO (code 0 once FB leads REF by more than the samplers' hold,
    a code below the lock window within it), and the loop must return to the lock window.
    """
    h = Harness(dut, "fb_just_before_ref", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock at M = 10")
    flux_codes, stale_total, slowest, firsts = [], 0, 0, []
    if rec:
        for ahead in FB_AHEAD_NS:
            await h.run(50)
            delay = next(d for d in reversed(h.plant.log["fb_delay"]) if d == d)
            fine_before, code_before = h.last.fine, h.codes[-1]
            h.plant.shift_ref(delay + ahead * 1e-9)
            k0 = len(h.records) + 1                  # the first read after the step
            await h.run(150)
            codes = h.codes[k0:]
            flux = h.plant.log["flux"][k0:k0 + len(codes)]
            used = [c for c, x in zip(codes, flux) if x]
            flux_codes += used
            stale_total += sum(h.plant.log["stale"][k0:k0 + len(codes)])
            case.check(all(c == 0 for c in used),
                       f"FB {ahead} ns early: a code of a word in flux used ({used})")
            # The first read that takes a late FB's word, whole or in flux (the plant
            # logs the FB whose word each read carries). Reads before it hold an
            # earlier FB's settled word: the lock reads from before the move, or,
            # with FB under the samplers' delay ahead of REF, the word of the FB
            # before. FB's word is held t_hold after FB (the plant's, from its
            # table): FB further ahead than that finds the line at REF's low half,
            # code 0; nearer, REF's edge has entered the line, a code under the window.
            log = h.plant.log
            end = k0 + len(codes)
            late = [d == d and d > T_REF / 2 for d in log["word_fb_delay"][k0:end]]
            first = next((i for i, a in enumerate(late) if a), None)
            beyond = ahead * 1e-9 >= h.plant.t_hold
            early = first is not None and (codes[first] == 0 if beyond else codes[first] < LOCK_CODES.start)
            case.check(early, f"FB {ahead} ns early: the first read of a late FB's word is code "
                              f"{None if first is None else codes[first]}, not "
                              f"{'0' if beyond else f'under {LOCK_CODES.start}'}")
            fine_after = min(r.fine for r in h.records[k0:k0 + (first or 0) + 3])
            case.check(fine_after < fine_before, f"FB {ahead} ns early: fine {fine_before} -> {fine_after}, "
                                                 "not slowed")
            last = codes[-30:]
            case.check(all(c in LOCK_CODES for c in last),
                       f"FB {ahead} ns early: codes {last} after 120 cycles, not back in the lock window")
            back = next((i for i in range(len(codes)) if all(c in LOCK_CODES for c in codes[i:])),
                        len(codes))
            slowest = max(slowest, back)
            firsts.append(f"{ahead}: {' '.join(map(str, codes[:3]))}")
        case.check(flux_codes, "no read met a word in flux")
        case.figure(f"first codes {'; '.join(firsts)}; {stale_total} stale reads, {len(flux_codes)} in flux "
                    f"(codes used {sorted(set(flux_codes))}); back in the lock window within {fmt_us(slowest)}")
    case.done()


def phase_step_case(gear):
    name = f"phase_step_decays_{gear}"

    async def body(dut):
        h = Harness(dut, name, "typ")
        case = Case(h)
        rec = await cold_start(h, 10)
        case.check(rec is not None, "no cold-start lock")
        if rec:
            h.write("CONTROL", 0b01 | (0b10 if gear == "wide" else 0))
            await h.run(50)
            h.plant.shift_ref(-6 * h.plant.tau)
            k_step = h.k + 1
            await h.run(300)
            # the read in lock toggles +-1/2 tap; within one tap beyond that counts as settled
            errors = [read(c) for c in h.plant.log["code"][k_step - 1:]]
            first50 = max(abs(e) for e in errors[:50])
            last50 = max(abs(e) for e in errors[-50:])
            near = TOGGLE + 1
            settle = next((n for n in range(len(errors)) if all(abs(e) <= near for e in errors[n:])), None)
            case.check(last50 <= near, f"error still {last50} taps after 250 cycles in the {gear} gear (R-1)")
            case.check(last50 < first50, f"error did not decay: {first50} then {last50} taps")
            over = -min(errors) - TOGGLE
            case.figure(f"step +6 taps, peak {first50} taps read, within {near} after {fmt_us(settle)}, "
                        f"overshoot {max(over, 0)} taps beyond the toggle, last 50 cycles max {last50}")
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


phase_step_decays_wide = phase_step_case("wide")
phase_step_decays_narrow = phase_step_case("narrow")


# ------------------------------------------------------------------------------
# The read in lock: a tap boundary (design review M-2)
# ------------------------------------------------------------------------------
@cocotb.test()
async def boundary_read_in_lock(dut):
    """Locked at M = 10: the code toggles between 15 and 16 and the mean error is about zero."""
    h = Harness(dut, "boundary_read_in_lock", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock")
    if rec:
        await h.run(50)
        k0 = h.k + 1
        await h.run(HOLD_READS)
        codes = h.plant.log["code"][k0 - 1:h.k - 1]
        delays = [d for d in h.plant.log["fb_delay"][k0 - 1:h.k - 1] if d == d]
        share = {c: codes.count(c) / len(codes) for c in sorted(set(codes))}
        mean = sum(read(c) for c in codes) / len(codes)
        # FB's mean place against the lock point (the plant's, from its table), in taps
        phase = (sum(delays) / len(delays) - h.plant.lock_point) / h.plant.tau
        case.check(share.get(15, 0) >= 0.3 and share.get(16, 0) >= 0.3,
                   f"the code does not toggle between 15 and 16: shares {share}")
        case.check(all(in_window(c) for c in codes), f"a read left the lock window: {sorted(set(codes))}")
        case.check(abs(mean) <= 0.1, f"mean error {mean:+.3f} taps, not about zero")
        case.check(abs(phase) <= 0.25, f"FB sits {phase:+.2f} taps from the 15/16 boundary")
        case.figure(f"{len(codes)} reads in lock: "
                    + ", ".join(f"code {c} {100 * x:.0f} %" for c, x in share.items())
                    + f"; mean error {mean:+.3f} taps, FB {phase:+.2f} taps from the boundary")
    case.done()


# ------------------------------------------------------------------------------
# Calibration that cannot succeed
# ------------------------------------------------------------------------------
def spread(table, factor, anchor="mid"):
    """Each band's fine span times factor about its mid-scale frequency, or its fine-0 one."""
    at = table.f_mid if anchor == "mid" else table.f0
    return Table(at - factor * (at - table.f0), at - factor * (at - table.f_mid),
                 at - factor * (at - table.f_max), table.tau, f"{table.name} fine x{factor:g}")


def squeezed(table):
    """Bands from about 0.7 to 1.15 GHz: 1 GHz reachable, 0.5 GHz not; each band's fine gain kept."""
    f = lambda x: 1e9 * (x / 1e9) ** 0.3  # noqa: E731
    mid = f(table.f_mid)
    return Table(mid * table.f0 / table.f_mid, mid, mid * table.f_max / table.f_mid, table.tau, "squeezed")


def failure_case(name, step, fault, heal, m=10):
    async def body(dut):
        h = Harness(dut, name, "typ")
        case = Case(h)
        fault(h)
        rec = await cold_start(h, m, limit=FAIL_LIMIT)
        case.check(rec is None, "lock declared with a calibration that cannot succeed")
        failed = next((r for r in h.records if r.state == S["FAILED"]), None)
        case.check(failed is not None, f"FAILED not reached within {FAIL_LIMIT} cycles "
                                       f"(last state {h.last.state_name}): the sequencer hangs or loops")
        if failed:
            await h.run(20)
            r = h.last
            case.check(r.state == S["FAILED"], f"left FAILED by itself ({r.state_name})")
            case.check(r.bit(3) == 1, "STATUS[3] (calibration failed) low in FAILED")
            case.check(r.failed_step == step, f"STATUS step {r.failed_step}, expected {step}")
            case.check(r.en == 1, "DCO disabled in FAILED")
            # BAND's read-back is the band in use, so the check is against the value that
            # the register holds: its reset, as nothing wrote it
            bands = {x.band for x in h.since(failed.k + 1)}
            case.check(bands == {BAND_RESET}, f"band output {sorted(bands)} in FAILED, the BAND register holds "
                                              f"{BAND_RESET}")
            case.check(r.fine == 1024, f"fine {r.fine} in FAILED, expected 1024")
            case.check(r.rst_div == 1, "divider not held in FAILED")
            case.check(all(x.lock == 0 for x in h.records), "lock rose")
            heal(h)
            h.write("CONTROL", CONTROL_RESTART)
            k_restart = h.k + 1
            left = await h.run_until(lambda x: x.state != S["FAILED"], 5)
            case.check(left is not None, "CONTROL.restart did not leave FAILED")
            relock = await h.run_until(lambda x: x.lock == 1, START_LIMIT)
            case.check(relock is not None, "no lock after the restart with the fault removed")
            if relock:
                ppm = await hold_and_measure(h, case, m)
            case.figure(f"FAILED after {fmt_us(failed.k - h.reset_cycle)} with step {r.failed_step}, "
                        f"band {r.band} fine {r.fine} en {r.en}; restart: lock "
                        f"{fmt_us((relock.k - k_restart) if relock else None)}"
                        + (f", f error {ppm:+.1f} ppm" if relock else ""))
        else:
            case.figure(f"no FAILED; last state {h.last.state_name}, STATUS {h.last.status}")
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


def _slow_table(h):
    h.plant.table = h.table.scaled(0.5)


def _normal_table(h):
    h.plant.table = h.table


def _squeeze(h):
    h.plant.table = squeezed(h.table)


def _set(attr, value):
    return lambda h: setattr(h.plant, attr, value)


cal_fail_no_band = failure_case("cal_fail_no_band", 2, _slow_table, _normal_table)
cal_fail_ck_stuck = failure_case("cal_fail_ck_stuck", 3, _set("ck_stuck", True), _set("ck_stuck", False))
cal_fail_counter_stuck = failure_case("cal_fail_counter_stuck", 1, _set("counter_stuck", True),
                                      _set("counter_stuck", False))
cal_fail_search_m5 = failure_case("cal_fail_search_m5", 4, _squeeze, _normal_table, m=5)
cal_fail_dead_fine_dac = failure_case("cal_fail_dead_fine_dac", 5, _set("fine_dead", True), _set("fine_dead", False))


@cocotb.test()
async def failed_holds_band_register(dut):
    """BAND = 20 written before a cold start that cannot succeed (DCO at half speed): FAILED drives band 20."""
    h = Harness(dut, "failed_holds_band_register", "typ")
    case = Case(h)
    _slow_table(h)
    await h.start()
    h.write("BAND", FAILED_BAND)
    failed = await h.run_until(lambda r: r.state == S["FAILED"], FAIL_LIMIT)
    case.check(failed is not None, f"FAILED not reached within {FAIL_LIMIT} cycles (last state {h.last.state_name})")
    if failed:
        searched = failed.band
        await h.run(20)
        held = h.since(failed.k + 1)
        bands = sorted({r.band for r in held})
        case.check(bands == [FAILED_BAND], f"band output {bands} in FAILED, BAND written {FAILED_BAND}")
        case.check(all(r.state == S["FAILED"] for r in held), f"left FAILED by itself ({h.last.state_name})")
        case.check(h.last.failed_step == 2, f"STATUS step {h.last.failed_step}, expected 2 (coarse search)")
        case.check(all(r.en == 1 and r.fine == 1024 and r.rst_div == 1 and r.lock == 0 for r in held),
                   "in FAILED the DCO is not on at mid-scale with the divider held and lock low")
        case.figure(f"FAILED after {fmt_us(failed.k - h.reset_cycle)}, the search's last band {searched}, "
                    f"band {bands} over {len(held)} cycles in FAILED (BAND written {FAILED_BAND})")
    case.done()


# ------------------------------------------------------------------------------
# Reset in the middle of a hop
# ------------------------------------------------------------------------------
@cocotb.test()
async def reset_mid_hop(dut):
    h = Harness(dut, "reset_mid_hop", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock")
    if rec:
        await h.run(50)
        h.write("DIVIDE", 7)
        await h.run(6)
        in_hop = h.last.state_name
        outs = await h.reset_mid_cycle()
        case.check(None not in outs, "an output unknown in reset")
        divide = await h.peek("DIVIDE")
        case.check(divide == 10, f"DIVIDE reads {divide} after reset, not 10")
        lock = await h.run_until(lambda r: r.lock == 1, START_LIMIT)
        case.check(lock is not None, "no lock after the reset")
        if lock:
            seen = h.states_between(h.reset_cycle, lock.k)
            case.check({"COARSE", "NORMALISE", "GAIN"} <= seen, f"not a full cold start: {sorted(seen)}")
            norm, err = await norm_check(h, case)
            ppm = await hold_and_measure(h, case, 10)
            case.figure(f"reset in {in_hop} of the hop to 7: outputs in reset en={outs[0]} lock={outs[6]} "
                        f"rst_div={outs[4]}; cold start lock {fmt_us(lock.k - h.reset_cycle)} at M = {h.last.m}, "
                        f"f error {ppm:+.1f} ppm, NORM {err:+.2f} %")
    case.done()


# ------------------------------------------------------------------------------
# Normalisation with CK at 1 and 0.5 GHz
# ------------------------------------------------------------------------------
@cocotb.test()
async def normalise_at_half_and_one_ghz(dut):
    """Two cold starts: CK near 1 GHz in NORMALISE, then the DCO slowed to CK_HALF through NORMALISE."""
    h = Harness(dut, "normalise_at_half_and_one_ghz", "typ")
    case = Case(h)
    norms, f_ck = [], []
    for half in (False, True):
        await (h.start() if not h.records else h.reset_mid_cycle())
        rec = await wait_state(h, case, "NORMALISE")
        if rec is None:
            break
        # NORMALISE runs at fine 0. The gain calibration counts fine 0 over its
        # words and fine 2047 after them: the slowed DCO keeps its fine span in
        # Hz through both (fine 0's frequency as slowed), so that it reads the
        # span of counts that it reads at full speed.
        drift = CK_HALF / h.table.frequency(rec.band, 0) if half else 1.0
        h.plant.drift = drift
        h.plant.table = spread(h.table, 1.0 / drift, anchor="low")
        k0 = h.k + 1
        done = await h.run_until(lambda r: r.state != S["NORMALISE"], 400)
        case.check(done is not None, "NORMALISE did not end within 400 cycles")
        f_ck.append(h.plant.mean_frequency(k0 - 1, h.k - 1))
        done = await h.run_until(lambda r: r.state != S["GAIN"], 200)
        case.check(done is not None, "GAIN did not end within 200 cycles")
        h.plant.drift = 1.0
        h.plant.table = h.table
        lock = await h.run_until(lambda r: r.lock == 1, START_LIMIT)
        case.check(lock is not None, f"no lock after the normalisation with the DCO x{drift:.3f}")
        norms.append(await h.peek("NORM"))
    if len(norms) == 2 and None not in norms:
        ratio = (norms[1] / norms[0] - 1) * 100
        truth = h.plant.tau / T_REF * NORM_ONE
        case.check(abs(ratio) <= NORM_PCT, f"NORM {norms[1]} at {f_ck[1] / 1e9:.2f} GHz is {ratio:+.1f} % from "
                                           f"{norms[0]} at {f_ck[0] / 1e9:.2f} GHz (R-2)")
        case.figure(f"NORM {norms[0]} with CK at {f_ck[0] / 1e9:.3f} GHz, {norms[1]} at {f_ck[1] / 1e9:.3f} GHz: "
                    f"{ratio:+.2f} %; tau/T_REF is {truth:.0f}")
    case.done()


# ------------------------------------------------------------------------------
# Gain calibration at M = 10's band
# ------------------------------------------------------------------------------
def gain_calibration_case(corner):
    name = f"gain_calibration_{corner}"

    async def body(dut):
        """Cold start at M = 10: NORMALISE counts at fine 0, GAIN at 2047, then the gains stored."""
        h = Harness(dut, name, corner)
        case = Case(h)
        rec = await cold_start(h, 10)
        case.check(rec is not None, f"no lock within {START_LIMIT} cycles (state {h.last.state_name})")
        if rec:
            order = ordered_states(h, h.reset_cycle, rec.k)
            case.check(order[:6] == ["SETTLE", "COARSE", "NORMALISE", "GAIN", "SEARCH", "ACQUIRE"],
                       f"sequence {'>'.join(order)}")
            normalise = [r.fine for r in h.records if r.state == S["NORMALISE"]][1:]
            gain = [r.fine for r in h.records if r.state == S["GAIN"]][1:]
            case.check(set(normalise) == {0}, f"fine {sorted(set(normalise))} in NORMALISE, not 0")
            case.check(set(gain) == {2047}, f"fine {sorted(set(gain))} in GAIN, not 2047")
            coarse = next(r.band for r in reversed(h.records) if r.state == S["COARSE"])
            case.check(h.gain_band() == coarse, f"GAIN at band {h.gain_band()}, the coarse search's {coarse}")
            gains, worst, tol, band = await gain_check(h, case)
            norm = await h.peek("NORM")
            ppm = await hold_and_measure(h, case, 10)
            if gains and worst is not None:
                ideal = h.ideal_gains(band)
                kdco = h.calibration_span(band) / (2047 * 64 * 10)
                bw, _ = h.bandwidth_mhz(norm, gains, h.last.band, h.last.fine)
                case.figure(f"lock {fmt_us(rec.k - h.reset_cycle)}, GAIN at band {band} ({kdco * 1e6:.1f} ppm/LSB, "
                            f"{h.calibration_span(band):.1f} counts), gains {gains_text(gains)} against "
                            f"{'/'.join(f'{ideal[n]:.0f}' for n in GAINS)} ({worst:+.2f} %, within {tol:.1f} %), "
                            f"bandwidth {bw:.2f} MHz at fine {h.last.fine}, f error {ppm:+.1f} ppm")
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


gain_calibration_typ = gain_calibration_case("typ")
gain_calibration_slow = gain_calibration_case("slow")
gain_calibration_fast = gain_calibration_case("fast")


def gain_span_case(label, span):
    """Cold start at M = 10 with the fine span of every band set about its mid-scale so that the
    calibration's band reads span counts; inside 32 to 125 it must calibrate and lock, outside it
    must stop in FAILED with step 5 and store no gain."""
    name = f"gain_span_{label}"
    inside = SPAN_MIN <= span <= SPAN_MAX

    async def body(dut):
        h = Harness(dut, name, "typ")
        case = Case(h)
        await h.start()
        # the coarse search runs at mid-scale, which the spread leaves where it was
        rec = await wait_state(h, case, "NORMALISE")
        if rec is None:
            case.done()
            return
        band = rec.band
        factor = span / h.calibration_span(band)
        h.plant.table = spread(h.table, factor)
        expect = h.calibration_span(band)
        gain_ppm = expect / (2047 * 64 * 10) * 1e6
        if inside:
            lock = await h.run_until(lambda r: r.lock == 1 or r.state == S["FAILED"], START_LIMIT)
            case.check(lock is not None and lock.lock == 1,
                       f"no lock with a span of {expect:.1f} counts "
                       f"({'limit' if lock is None else lock.state_name}, step {h.last.failed_step})")
            if lock is not None and lock.lock == 1:
                case.check(h.gain_band() == band, f"GAIN at band {h.gain_band()}, the coarse search's {band}")
                gains, worst, tol, _ = await gain_check(h, case)
                ppm = await hold_and_measure(h, case, 10)
                if gains and worst is not None:
                    case.figure(f"band {band}, span {expect:.1f} counts ({gain_ppm:.1f} ppm/LSB, fine x{factor:.3f}): "
                                f"gains {gains_text(gains)} ({worst:+.2f} % of ideal, within {tol:.1f} %), lock "
                                f"{fmt_us(lock.k - h.reset_cycle)}, f error {ppm:+.1f} ppm")
        else:
            failed = await h.run_until(lambda r: r.lock == 1 or r.state == S["FAILED"], FAIL_LIMIT)
            case.check(failed is not None and failed.state == S["FAILED"],
                       f"no FAILED with a span of {expect:.1f} counts "
                       f"({'limit, ' + h.last.state_name if failed is None else 'lock'})")
            stored = await h.gains()
            if failed is not None and failed.state == S["FAILED"]:
                await h.run(20)
                r = h.last
                case.check(r.state == S["FAILED"], f"left FAILED by itself ({r.state_name})")
                case.check(r.bit(3) == 1 and r.failed_step == 5,
                           f"STATUS[3] {r.bit(3)}, step {r.failed_step}, expected 1 and 5 (gain calibration)")
                case.check("SEARCH" not in ordered_states(h, rec.k, h.k), "SEARCH ran after the gain calibration")
                reset = {name: value for name, value in reset_registers().items() if name.upper() in GAINS}
                reset = {name.upper(): value for name, value in reset.items()}
                case.check(stored == reset, f"gains {stored} stored by a failed calibration, reset {reset}")
                case.check(all(x.fine == 1024 and x.rst_div == 1 and x.lock == 0 for x in h.since(failed.k + 1)),
                           "in FAILED fine is not at mid-scale with the divider held and lock low")
                h.plant.table = h.table
                h.write("CONTROL", CONTROL_RESTART)
                k_restart = h.k + 1
                relock = await h.run_until(lambda x: x.k > k_restart + 2 and x.lock == 1, START_LIMIT)
                case.check(relock is not None, "no lock after the restart with the span restored")
                case.figure(f"band {band}, span {expect:.1f} counts ({gain_ppm:.1f} ppm/LSB, fine x{factor:.3f}): "
                            f"FAILED {fmt_us(failed.k - h.reset_cycle)} after reset, step {r.failed_step}, gains "
                            f"{gains_text(stored) if stored else 'unreadable'}; restart: lock "
                            f"{fmt_us((relock.k - k_restart) if relock else None)}")
            else:
                case.figure(f"band {band}, span {expect:.1f} counts ({gain_ppm:.1f} ppm/LSB): "
                            + ("lock" if failed is not None else f"no FAILED, state {h.last.state_name}")
                            + (f", gains {gains_text(stored)}" if stored else ""))
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


for _label, _span in SPAN_CASES.items():
    globals()[f"gain_span_{_label}"] = gain_span_case(_label, _span)


@cocotb.test()
async def bypass_keeps_host_gains(dut):
    """Slow corner: in bypass the host's gains stand; a restart without bypass calibrates them."""
    h = Harness(dut, "bypass_keeps_host_gains", "slow")
    case = Case(h)
    m = 10
    band, fine = h.table.code_for(2 * m * F_REF)
    host = {name: value for name, value in zip(GAINS, (30001, 4501, 13001, 331))}
    await h.start()
    h.write("BAND", band)
    h.write("FINE_PRESET", fine)
    h.write("NORM", round(h.plant.tau / T_REF * NORM_ONE))
    for name, value in host.items():
        h.write(name, value)
    h.write("CONTROL", CONTROL_BYPASS)
    rec = await h.run_until(lambda r: r.lock == 1, 400)
    case.check(rec is not None, "no lock in bypass within 400 cycles")
    kept = await h.gains()
    case.check(kept == host, f"gains {kept} in bypass, the host wrote {host}")
    seen = h.states_between(h.reset_cycle, h.k)
    case.check(not seen & {"COARSE", "NORMALISE", "GAIN"}, f"calibration ran in bypass: {sorted(seen)}")
    h.write("CONTROL", CONTROL_RESTART)
    k_restart = h.k + 1
    lock = await h.run_until(lambda r: r.k > k_restart + 2 and r.lock == 1, START_LIMIT)
    case.check(lock is not None, "no lock after the restart without bypass")
    if lock:
        case.check("GAIN" in h.states_between(k_restart, lock.k), "no gain calibration after the restart")
        gains, worst, tol, band = await gain_check(h, case, "after the restart: ")
        if gains and worst is not None:
            case.figure(f"bypass: gains {gains_text(kept)} kept; restart: {gains_text(gains)} at band {band} "
                        f"({worst:+.2f} % of ideal, within {tol:.1f} %)")
    case.done()


@cocotb.test()
async def lost_lock_recalibrates_gain(dut):
    """Locked at M = 10; the fine DAC's gain 30 % up and the DCO 8 % slower: recovery stores the new gains."""
    h = Harness(dut, "lost_lock_recalibrates_gain", "typ")
    case = Case(h)
    rec = await cold_start(h, 10)
    case.check(rec is not None, "no cold-start lock")
    if rec:
        before = await h.gains()
        await h.run(50)
        k_drift = h.k + 1
        h.plant.table = spread(h.table, 1.3)
        await ramp(h, "drift", 1.0, 0.92, 100)
        back = await wait_stable_lock(h, 3 * START_LIMIT)
        case.check(back is not None, "no stable lock after the change")
        if back:
            order = ordered_states(h, k_drift, back.k)
            case.check("GAIN" in order, f"recovery without gain calibration: {'>'.join(order)}")
            gains, worst, tol, band = await gain_check(h, case)
            ppm = await hold_and_measure(h, case, 10)
            if gains and before and worst is not None:
                case.figure(f"relock {fmt_us(back.k - k_drift)} ({'>'.join(order)}), gains {gains_text(before)} -> "
                            f"{gains_text(gains)} at band {band} ({worst:+.2f} % of ideal, within {tol:.1f} %), "
                            f"f error {ppm:+.1f} ppm")
    case.done()


# ------------------------------------------------------------------------------
# Registers: every read-write register written and read back
# ------------------------------------------------------------------------------
# Each read-write register with patterns over its whole field and what it must
# read after each (the README's register table): CONTROL stores bits [5:4] and
# [2:0] (restart is a strobe, never stored), DIVIDE takes 5 to 10 only, BAND
# reads the band in use, which is BAND itself while CONTROL.band_forced is set,
# TIMEOUT takes its floor (33) and over. SETTLE is held at 0xFFFF meanwhile, so
# the sequencer stays in SETTLE and nothing but the bus moves a register.
HOLD_SETTLE = 0xFFFF
CONTROL_BAND_FORCED = 1 << 5
RW_PATTERNS = [
    ("CONTROL", 0xFFF7, 0x0037), ("CONTROL", 0x0015, 0x0015), ("CONTROL", 0x0022, 0x0022),
    ("DIVIDE", 5, 5), ("DIVIDE", 6, 6), ("DIVIDE", 7, 7), ("DIVIDE", 8, 8), ("DIVIDE", 9, 9), ("DIVIDE", 10, 10),
    ("FINE_PRESET", 0x0555, 0x0555), ("FINE_PRESET", 0x02AA, 0x02AA), ("FINE_PRESET", 0xFFFF, 0x07FF),
    ("FINE_PRESET", 0x0001, 0x0001),
    ("SETTLE", 0x5555, 0x5555), ("SETTLE", 0xAAAA, 0xAAAA), ("SETTLE", HOLD_SETTLE, HOLD_SETTLE),
    ("TIMEOUT", 0x5555, 0x5555), ("TIMEOUT", 0xAAAA, 0xAAAA), ("TIMEOUT", 0xFFFF, 0xFFFF),
    ("TIMEOUT", TIMEOUT_MIN, TIMEOUT_MIN),
] + [(name, value, value) for name in ("NORM",) + GAINS for value in (0x5555, 0xAAAA, 0xFFFF, 0x0001)]
BAND_PATTERNS = [(0x002A, 0x2A), (0x0015, 0x15), (0xFFFF, 0x3F), (0x0000, 0x00)]
RO_ADDRESSES = dict(STATUS=0x9, FINE=0xA, CODE=0xB, WINDOW=0xD, UNUSED=0xF)
RW_NAMES = ("CONTROL", "DIVIDE", "BAND", "FINE_PRESET", "NORM") + GAINS + ("SETTLE", "TIMEOUT")


@cocotb.test()
async def registers_write_read_back(dut):
    """Every read-write register written over its field and read back; read-only addresses ignore writes.

    In SETTLE (held by SETTLE = 0xFFFF): each pattern of RW_PATTERNS and BAND's
    with the band forced, then BAND without it (the band in use), then every
    register back at its reset value and SETTLE 50: the cold start must lock.
    In lock at M = 10: each read-only address and the unused one written with
    its own value inverted; each must still read its source (STATUS the state,
    FINE the fine output, CODE the code of the word at the inputs, WINDOW 16 M,
    the unused address 0), every read-write register must read as before, and lock must hold.
    """
    h = Harness(dut, "registers_write_read_back", "typ")
    case = Case(h)
    await h.start()
    resets = {}
    for name in RW_NAMES:
        resets[name] = await h.peek(name)
    h.write("SETTLE", HOLD_SETTLE)
    await h.run(2)
    wrong = []

    async def write_read(name, value, expect):
        h.write(name, value)
        await h.run(2)
        got = await h.peek(name)
        if got != expect:
            wrong.append(f"{name} {got} after {value:#06x}, not {expect:#06x}")

    for name, value, expect in RW_PATTERNS:
        await write_read(name, value, expect)
    h.write("CONTROL", CONTROL_BAND_FORCED)
    await h.run(2)
    for value, expect in BAND_PATTERNS:
        await write_read("BAND", value, expect)
    h.write("BAND", 0x2A)
    h.write("CONTROL", 0)
    await h.run(3)
    band_read = await h.peek("BAND")
    if band_read != h.last.band:
        wrong.append(f"BAND reads {band_read} without band_forced, the band in use is {h.last.band}")
    left = [r.state_name for r in h.since(h.reset_cycle) if r.state != S["SETTLE"]]
    case.check(not left, f"the sequencer left SETTLE during the writes ({left[0] if left else ''})")
    written = len(RW_PATTERNS) + len(BAND_PATTERNS) + 1
    # back to the reset values, SETTLE last: a cold start from there
    for name in RW_NAMES:
        if name != "SETTLE":
            h.write(name, resets[name])
    h.write("SETTLE", resets["SETTLE"])
    await h.run(len(RW_NAMES) + 1)
    restored = {name: await h.peek(name) for name in RW_NAMES if name != "BAND"}
    case.check(restored == {n: v for n, v in resets.items() if n != "BAND"},
               f"registers {restored} after the writes of their reset values {resets}")
    lock = await h.run_until(lambda r: r.lock == 1, START_LIMIT)
    case.check(lock is not None, f"no lock after the register writes (last state {h.last.state_name})")
    ro_text = []
    if lock:
        await h.run(50)
        k0 = h.k + 1
        before = {name: await h.peek(name) for name in RW_NAMES}
        for label, addr in RO_ADDRESSES.items():
            was = await h.peek(addr)
            if was is None:
                wrong.append(f"{label} unreadable")
                continue
            h.write(addr, was ^ 0xFFFF)
            await h.run(2)
            got = await h.peek(addr)
            # CODE follows the word at the logic's inputs: the plant's next read (0 when stale)
            code_next = 0 if h.plant.log["stale"][-1] else h.plant.log["code"][-1]
            source = {"STATUS": h.last.status, "FINE": h.last.fine, "CODE": code_next, "WINDOW": 16 * 10,
                      "UNUSED": 0}[label]
            if got != source:
                wrong.append(f"{label} ({addr:#x}) reads {got} after a write of {was ^ 0xFFFF:#06x}, "
                             f"its source {source}")
            ro_text.append(f"{label} {got}")
        after = {name: await h.peek(name) for name in RW_NAMES}
        changed = {n: (before[n], after[n]) for n in RW_NAMES if before[n] != after[n]}
        case.check(not changed, f"read-write registers changed by writes to read-only addresses: {changed}")
        drops = sum(1 for r in h.since(k0) if r.lock != 1 or r.state != S["LOCKED"])
        case.check(drops == 0, f"lock low or LOCKED left in {drops} cycles of the read-only writes")
    case.check(not wrong, "; ".join(wrong[:6]) + (f"; {len(wrong)} in all" if len(wrong) > 6 else ""))
    case.figure(f"{written} writes to read-write registers, {len(wrong)} read back otherwise; "
                f"lock {fmt_us(lock.k - h.reset_cycle) if lock else 'none'} after the reset values; "
                f"in lock after writes to the read-only addresses: {', '.join(ro_text)}")
    case.done()


# ------------------------------------------------------------------------------
# Hop sequences: one-step and extreme hops in turn, with supply steps between
# ------------------------------------------------------------------------------
RELOCK_US = 4.0                 # the specification's relock limit, to 100 ppm


def check_hop(case, e, label):
    """A hop's checks: relock to 100 ppm and LOCK within the limit, a band search and no calibration,
    a band that reaches the target, NORM and the gains kept, lock held after it."""
    if e.get("lock_us") is None:
        case.check(False, f"{label}: {'; '.join(e['failures'])}")
        return f"{label} no relock"
    extreme = abs(e["m1"] - e["m0"]) > 1
    states = e["states"]
    case.check(not e["failures"], f"{label}: {'; '.join(e['failures'])}")
    if e["relock_us"] is not None:
        case.check(e["relock_us"] <= RELOCK_US, f"{label}: relock {e['relock_us']:.2f} us (lock "
                                                f"{e['lock_us']:.2f}, count {e['count_us']:.2f}), over {RELOCK_US}")
    calibration = [s for s in states if s in ("COARSE", "NORMALISE", "GAIN")]
    case.check(not calibration, f"{label}: {'>'.join(states)} in a {'extreme' if extreme else 'one-step'} hop")
    case.check("SEARCH" in states, f"{label}: no band search ({'>'.join(states)})")
    case.check(e["reach"], f"{label}: locked in band {e['band1']}, which does not reach {2 * e['m1'] * F_REF / 1e6:.0f} MHz")
    case.check(e["gains1"] == e["gains0"] and e["norm1"] == e["norm0"],
               f"{label}: NORM and gains {e['norm0']} {e['gains0']} -> {e['norm1']} {e['gains1']}")
    case.check(e["hold_drops"] == 0 and abs(e["hold_ppm"]) <= PPM,
               f"{label}: after lock {e['hold_drops']} drops, f error {e['hold_ppm']:+.1f} ppm")
    relock = "none" if e["relock_us"] is None else f"{e['relock_us']:.2f}"
    return (f"{label} {relock} us (lock {e['lock_us']:.2f}, band {e['band0']}>{e['band1']}"
            f"{', searched ' + '/'.join(map(str, e['search_bands'])) if extreme else ''})")


def check_supply(case, e, label):
    """A supply step's checks: lock again at the same M, held or after a recalibration, at a code that
    puts the DCO, moved by the supply as measured, at 2 M f_REF; after a recalibration NORM fits the
    TDC's new step."""
    text = f"{label} in {e['ramp_us']:.0f} us {e['shift_ppm'] / 1e4:+.2f} %"
    if e.get("recovery_us") is None:
        case.check(False, f"{label}: {'; '.join(e['failures'])}")
        return text + " no lock"
    case.check(not e["failures"], f"{label}: {'; '.join(e['failures'])}")
    calibrated = any(s in e["states"] for s in sequence.CALIBRATION)
    case.check(e["applied_m"] == e["m"] and abs(e["hold_ppm"]) <= PPM and e["hold_drops"] == 0,
               f"{label}: after the step M {e['applied_m']}, f error {e['hold_ppm']:+.1f} ppm, "
               f"{e['hold_drops']} lock drops")
    case.check(abs(e["f_error_pct"]) <= sequence.SUPPLY_F_PCT,
               f"{label}: band {e['band1']} fine {e['fine1']} at {e['vdd1']:.2f} V is {e['f_error_pct']:+.2f} % off "
               f"2 M f_REF as the supply moves the DCO")
    if calibrated:
        case.check(e["norm_error_pct"] is not None and abs(e["norm_error_pct"]) <= NORM_PCT,
                   f"{label}: NORM {e['norm1']} is {e['norm_error_pct']} % off the TDC's step at {e['vdd1']:.2f} V")
    expected = "beyond the fine range" if e["fine_expected"] is None else f"fine {e['fine_expected']} expected"
    if e["lost"]:
        text += (f" lost, relock {e['recovery_us']:.2f} us ({'>'.join(e['states'])}), band {e['band0']}>{e['band1']} "
                 f"({expected}), NORM {e['norm_error_pct']:+.2f} %")
    else:
        text += f" held, fine {e['fine0']}>{e['fine1']} ({expected}), band {e['band0']}>{e['band1']}"
    return text


def sequence_case(name, corner, m_start, plan):
    """plan(supply) gives the events: ("hop", M) and ("supply", V) in turn."""
    async def body(dut):
        h = Harness(dut, name, corner)
        h.supply = Supply.corner(corner)
        case = Case(h)
        events = plan(h.supply)
        start, done = await sequence.run(h, m_start, events)
        case.check(not start["failures"], "; ".join(start["failures"]))
        parts = []
        if not start["failures"]:
            parts.append(f"start M = {m_start} {start['lock_us']:.2f} us")
        for e in done:
            if e["kind"] == "hop":
                parts.append(check_hop(case, e, f"{e['m0']}>{e['m1']}"))
            else:
                parts.append(check_supply(case, e, f"{e['vdd0']:.2f}>{e['vdd1']:.2f} V"))
        case.check(len(done) == len(events), f"{len(done)} of {len(events)} events ran")
        relocks = [e["relock_us"] for e in done if e["kind"] == "hop" and e.get("relock_us") is not None]
        if relocks:
            parts.append(f"worst relock {max(relocks):.2f} us")
        case.figure("; ".join(parts))
        case.done()
    body.__name__ = body.__qualname__ = name
    return cocotb.test()(body)


for _corner in ("typ", "slow", "fast"):
    globals()[f"hop_sequence_{_corner}"] = sequence_case(
        f"hop_sequence_{_corner}", _corner, 5, lambda supply: [("hop", m) for m in sequence.SEQUENCE_HOPS])
    globals()[f"hop_sequence_supply_{_corner}"] = sequence_case(
        f"hop_sequence_supply_{_corner}", _corner, 7, lambda supply: sequence.supply_events(supply.vdd0))
