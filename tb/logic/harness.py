# ==============================================================================
# harness.py  --  closes the logic's loops around the plant model
# ==============================================================================
"""The logic bench's harness: dumaq_ctrl under cocotb, the plant in Python.

At each REF rise the RTL takes th, c and stale from the plant; after the rise
the harness reads en, band, fine, m, rst_div, sel_ck, lock and STATUS, and the
plant runs one REF period under those outputs. Register writes go one a cycle
through the RTL's bus. Every cycle is recorded and checked for unknown outputs,
lock at an M the register does not hold (one REF cycle after the write is
allowed for the answer), a running divider at a bad M, a stale read's word in
use (CODE must read 0, FB early), a word read while in flux in use (CODE
must read 0), and lock declared on reads that were stale or
outside the lock window.
"""
import json
import math
import os
import sys
import zlib
from collections import deque
from pathlib import Path

import numpy as np
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import loop as zloop  # noqa: E402
from model import plant as plant_model  # noqa: E402

F_REF = plant_model.F_REF
T_REF = plant_model.T_REF
US = 1e6 * T_REF                   # microseconds a REF cycle

REG = dict(CONTROL=0x0, DIVIDE=0x1, BAND=0x2, FINE_PRESET=0x3, NORM=0x4, GAIN_P_WIDE=0x5,
           GAIN_I_WIDE=0x6, GAIN_P_NARROW=0x7, GAIN_I_NARROW=0x8, STATUS=0x9, FINE=0xA,
           CODE=0xB, SETTLE=0xC, WINDOW=0xD, TIMEOUT=0xE)
STATES = ["IDLE", "SETTLE", "COARSE", "NORMALISE", "SEARCH", "ACQUIRE", "LOCKED", "FAILED", "GAIN"]
S = {name: n for n, name in enumerate(STATES)}
GAINS = ("GAIN_P_WIDE", "GAIN_I_WIDE", "GAIN_P_NARROW", "GAIN_I_NARROW")
CONTROL_RESTART = 1 << 3
CONTROL_BYPASS = 1 << 4
NORM_ONE = 1 << 20                 # NORM is tau/T_REF in UQ0.20
OUTPUTS = ("en", "band", "fine", "m", "rst_div", "sel_ck", "lock")
# Codes that count toward lock (rtl/dumaq_lock.sv): 14 to 17, symmetric about the
# 15/16 boundary that the logic's read locks on, e = (code - 16 + 1/2) tau/T_REF
LOCK_LOW, LOCK_HIGH = 14, 17

# Plant noise: the DCO's white and flicker FM as each corner's table records them
# (the phase-noise bench at that corner, model/make_tables.py); REF at 1 ps rms an
# edge, white, an assumption of the system (the reference is not designed here)
SIGMA_REF = 1e-12
BASE_SEED = 20240611


def seed_of(name):
    return (BASE_SEED + zlib.crc32(name.encode())) % 2**32



def divide_value(word, held):
    """DIVIDE after a write of word: M = 5 to 10 is taken, any other word is ignored."""
    return word if 5 <= word <= 10 else held

class Record:
    __slots__ = ("k", "en", "band", "fine", "m", "rst_div", "sel_ck", "lock", "status", "m_reg")

    def __init__(self, k, outs, status, m_reg):
        self.k = k
        self.en, self.band, self.fine, self.m, self.rst_div, self.sel_ck, self.lock = outs
        self.status = status
        self.m_reg = m_reg

    @property
    def state(self):
        return None if self.status is None else (self.status >> 7) & 0xF

    @property
    def state_name(self):
        s = self.state
        return "?" if s is None else (STATES[s] if s < len(STATES) else f"#{s}")

    @property
    def failed_step(self):
        return None if self.status is None else (self.status >> 4) & 0x7

    def bit(self, n):
        return None if self.status is None else (self.status >> n) & 1


def known(value):
    text = str(value)
    return all(ch in "01" for ch in text)


class Harness:
    def __init__(self, dut, name, corner="typ", table=None, noise=True, **plant_kw):
        self.dut = dut
        self.name = name
        self.table = table if table is not None else plant_model.load_table(corner)
        kw = dict(plant_model.noise_settings(self.table), sigma_ref=SIGMA_REF) if noise else {}
        kw.update(plant_kw)
        self.plant = plant_model.Plant(self.table, seed=seed_of(name), **kw)
        self.writes = deque()
        self.m_reg = 10
        self.records = []
        self.codes = []                  # CODE in use at each record's rise
        self.violations = []
        self.reset_cycle = None          # first REF rise after rst_n's release
        self.in_reset = True
        self.k = 0
        self.code_used = plant_model.MID
        # supply: the DCO and TDC moved from the corner's own supply (model/supply.py); vdd is
        # the supply in force, set by the case, and None leaves drift and tau_scale to the case
        self.supply = None
        self.vdd = None

    # --------------------------------------------------------------------------
    # Bus
    # --------------------------------------------------------------------------
    def write(self, name, value):
        self.writes.append((REG[name] if isinstance(name, str) else name, int(value) & 0xFFFF))

    async def peek(self, name):
        """Combinational read between REF rises; the pending write's address is restored."""
        addr = REG[name] if isinstance(name, str) else name
        saved = self.dut.reg_addr.value
        self.dut.reg_addr.value = addr
        await Timer(1, "ps")
        value = self.dut.reg_rdata.value
        self.dut.reg_addr.value = saved
        await Timer(1, "ps")
        if not known(value):
            self.violation(f"register {addr:#x} reads unknown ({value})")
            return None
        return int(value)

    # --------------------------------------------------------------------------
    # Cycles
    # --------------------------------------------------------------------------
    async def start(self, reset_cycles=2):
        """Clock low, reset asserted for reset_cycles REF rises, then released."""
        d = self.dut
        d.clk.value = 0
        d.rst_n.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = REG["STATUS"]
        d.reg_wdata.value = 0
        th, c, stale = self.plant.inputs
        d.th.value, d.c.value, d.stale.value = th, c, stale
        await Timer(10, "ns")
        self.in_reset = True
        for _ in range(reset_cycles):
            await self.cycle()
        d.rst_n.value = 1
        self.in_reset = False
        self.m_reg = 10
        self.reset_cycle = self.k + 1

    async def reset_mid_cycle(self, hold_cycles=2):
        """rst_n low 3 ns after a REF rise (asynchronous), held hold_cycles rises, released."""
        d = self.dut
        d.clk.value = 1
        await Timer(1, "ns")
        if d.reg_we.value == 1 and int(d.reg_addr.value) == REG["DIVIDE"]:
            self.m_reg = divide_value(int(d.reg_wdata.value), self.m_reg)
        d.reg_we.value = 0
        d.reg_addr.value = REG["STATUS"]
        await Timer(2, "ns")
        d.rst_n.value = 0
        self.in_reset = True
        self.writes.clear()
        await Timer(1, "ns")
        outs = self.outputs("in reset, 1 ns after rst_n fell")
        self.codes.append(None)
        await self._finish_cycle(outs, None)
        for _ in range(hold_cycles):
            await self.cycle()
        d.rst_n.value = 1
        self.in_reset = False
        self.m_reg = 10
        self.reset_cycle = self.k + 1
        return outs

    def outputs(self, where):
        values = []
        for port in OUTPUTS:
            v = getattr(self.dut, port).value
            if not known(v):
                self.violation(f"{port} unknown ({v}) {where}")
                values.append(None)
            else:
                values.append(int(v))
        return values

    async def cycle(self):
        d = self.dut
        d.clk.value = 1
        await Timer(1, "ns")
        if d.reg_we.value == 1 and int(d.reg_addr.value) == REG["DIVIDE"] and not self.in_reset:
            self.m_reg = divide_value(int(d.reg_wdata.value), self.m_reg)
        d.reg_we.value = 0
        d.reg_addr.value = REG["STATUS"]
        await Timer(1, "ps")
        outs = self.outputs(f"at cycle {self.k + 1}")
        value = d.reg_rdata.value
        status = int(value) if known(value) else None
        if status is None:
            self.violation(f"STATUS unknown at cycle {self.k + 1}")
        # the code in use at this rise, while th and stale still hold its read
        d.reg_addr.value = REG["CODE"]
        await Timer(1, "ps")
        value = d.reg_rdata.value
        code = int(value) & 0x3F if known(value) else None
        stale = int(d.stale.value)
        if stale and not self.in_reset and code != 0:
            self.violation(f"stale read used: CODE {code} at cycle {self.k + 1}, not 0")
        if self.plant.log["flux"][-1] and not self.in_reset and code != 0:
            self.violation(f"a word in flux used: CODE {code} at cycle {self.k + 1}")
        if not self.in_reset:
            self.code_used = code
        self.codes.append(code)
        await self._finish_cycle(outs, status)

    async def _finish_cycle(self, outs, status):
        d = self.dut
        self.k += 1
        rec = Record(self.k, outs, status, self.m_reg)
        self.records.append(rec)
        self.monitor(rec)
        en, band, fine, m, rst_div, sel_ck, _ = [0 if v is None else v for v in outs]
        if outs[0] is None:
            en = 0
        if outs[4] is None:
            rst_div = 1
        if self.supply is not None and self.vdd is not None:
            self.plant.drift = self.supply.dco_factor(self.vdd, self.plant.table.frequency(band, fine))
            self.plant.tau_scale = self.supply.tau_factor(self.vdd)
        th, c, stale = self.plant.step(en, band, fine, m, rst_div, sel_ck)
        d.th.value, d.c.value, d.stale.value = th, c, stale
        if self.writes and not self.in_reset:
            addr, data = self.writes.popleft()
            d.reg_we.value, d.reg_addr.value, d.reg_wdata.value = 1, addr, data
        await Timer(8, "ns")
        d.clk.value = 0
        await Timer(10, "ns")

    def monitor(self, rec):
        # the logic may answer a DIVIDE write at the next rise: lock is checked
        # against the register as it stood one cycle before
        held = self.records[-2].m_reg if len(self.records) > 1 else rec.m_reg
        if self.in_reset or rec.lock is None:
            return
        before = self.records[-2].lock if len(self.records) > 1 else 0
        if rec.lock and not before:
            self.check_lock_reads(rec.k)
        if rec.lock and rec.m != held:
            self.violation(f"lock at M = {rec.m} while DIVIDE holds {held}, cycle {rec.k}")
        if rec.rst_div == 0 and rec.m not in plant_model.M_RANGE:
            self.violation(f"divider running at M = {rec.m}, cycle {rec.k}")

    def check_lock_reads(self, k):
        """Lock declared at rise k: the reads before it were fresh and in the lock window.

        The read at rise j is the plant's entry j - 1; the 29 reads before lock are checked,
        which leaves the logic three cycles of pipeline in its count of 32.
        """
        log = self.plant.log
        reads = range(max(k - 30, 0), k - 1)
        stale = sum(log["stale"][j] for j in reads)
        out = [log["fresh"][j] for j in reads if not LOCK_LOW <= log["fresh"][j] <= LOCK_HIGH]
        if stale or out:
            self.violation(f"lock declared at cycle {k} on {stale} stale reads and {len(out)} fresh codes "
                           f"outside {LOCK_LOW} to {LOCK_HIGH} among the 29 before it")

    def violation(self, text):
        if len(self.violations) < 20:
            self.violations.append(text)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    async def run_until(self, predicate, limit):
        """Cycles until predicate(record) holds; the record, or None after limit cycles."""
        for _ in range(limit):
            await self.cycle()
            if predicate(self.records[-1]):
                return self.records[-1]
        return None

    # --------------------------------------------------------------------------
    # Figures
    # --------------------------------------------------------------------------
    @property
    def last(self):
        return self.records[-1]

    def since(self, k):
        return [r for r in self.records if r.k >= k]

    def frequency_ppm(self, k0, k1, m):
        """Mean DCO frequency from rise k0 to k1 against 2 M f_REF, in ppm."""
        f = self.plant.mean_frequency(k0 - 1, k1 - 1)    # the plant's rise 0 is the first cycle
        return (f / (2 * m * F_REF) - 1) * 1e6

    def norm_error_pct(self, norm):
        return (norm / NORM_ONE / (self.plant.tau / T_REF) - 1) * 100

    async def gains(self):
        """The four gain registers as read back, by name; None if one reads unknown."""
        values = {name: await self.peek(name) for name in GAINS}
        return None if None in values.values() else values

    def gain_band(self):
        """The band in use during the latest gain calibration (state GAIN), or None."""
        return next((r.band for r in reversed(self.records) if r.state == S["GAIN"]), None)

    def ideal_gains(self, band):
        """Each register at reset x design gain / the plant's gain per LSB at band (fine 0 to 2047, M = 10).

        The gain is measured against 2 M f_REF, so the plant's drift scales it.
        """
        return zloop.ideal_gains(self.plant.table.scaled(self.plant.drift), band)

    def calibration_span(self, band):
        """Counts N2047 - N0 that the calibration expects at band: the quantisation's scale."""
        table = self.plant.table.scaled(self.plant.drift)
        return zloop.calibration_gain(table, band) * plant_model.FINE_MAX * zloop.GAIN_CAL_WINDOW * zloop.GAIN_CAL_M

    def bandwidth_mhz(self, norm, gains, band, fine):
        """Narrow-gear bandwidth of the z-domain loop at the stored NORM and gains, the plant's gain at (band, fine)."""
        kdco = zloop.kdco_rel(self.plant.table, band, fine)
        g, k = zloop.loop_gains(zloop.gear_gains(gains), kdco, norm, self.plant.tau)
        return zloop.bandwidth_hz(g, k) / 1e6, g / zloop.NARROW["g"]

    def write_trace(self):
        """trace_CASE.txt in the run folder when LOGIC_TRACE is set: one line a REF cycle."""
        folder = os.environ.get("LOGIC_TRACE")
        if not folder:
            return
        log = self.plant.log
        with open(Path(folder) / f"trace_{self.name}.txt", "w") as out:
            out.write("# k state lock m m_reg en band fine rst_div sel_ck status code_next stale_next "
                      "count_next f_mhz fb_delay_ns\n")
            for r in self.records:
                i = r.k                       # plant entry made in cycle k: inputs for rise k+1
                if i >= len(log["code"]):
                    break
                fbd = log["fb_delay"][i]
                out.write(f"{r.k} {r.state_name} {r.lock} {r.m} {r.m_reg} {r.en} {r.band} {r.fine} "
                          f"{r.rst_div} {r.sel_ck} {r.status} {log['code'][i]} {log['stale'][i]} "
                          f"{log['count'][i]} {log['f'][i] / 1e6:.4f} "
                          f"{'nan' if fbd != fbd else f'{fbd * 1e9:.3f}'}\n")

    def states_between(self, k0, k1):
        return {r.state_name for r in self.records if k0 <= r.k <= k1}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
class Case:
    """One named case: checks, a figure line, and its entry in the results file."""

    def __init__(self, harness):
        self.h = harness
        self.name = harness.name
        self.failures = []
        self.figures = []

    def check(self, condition, text):
        if not condition:
            self.failures.append(text)
        return bool(condition)

    def figure(self, text):
        self.figures.append(text)

    def done(self):
        self.h.write_trace()
        failures = self.failures + self.h.violations
        line = "; ".join(self.figures) if self.figures else "no figure"
        path = os.environ.get("LOGIC_RESULTS")
        if path:
            with open(path, "a") as out:
                out.write(json.dumps(dict(name=self.name, passed=not failures, line=line,
                                          failures=failures)) + "\n")
        self.h.dut._log.info("%s: %s | %s", self.name, line, "; ".join(failures) or "pass")
        if failures:
            raise AssertionError("; ".join(failures))


def cycle_errors_ppm(h, k0, k1, m):
    """Output cycles over each REF period starting at rises k0 to k1, against M, in ppm.

    The output is the DCO over 2, so a period holds M of its cycles at
    2 M f_REF; the plant's phase counts DCO cycles with their fraction, between
    REF's own (jittered) rises, as a counter gated by REF reads them.
    """
    phi = np.asarray(h.plant.log["phi"][k0 - 1:k1 + 1], dtype=float)   # the plant's rise 0 is the first cycle
    return (np.diff(phi) / 2 / m - 1) * 1e6


def settled_after(errors_ppm, gate, limit):
    """Cycles until every gate's mean error ending there or later is within limit; None if never."""
    e = np.asarray(errors_ppm, dtype=float)
    if e.size < gate + 1:
        return None
    means = np.convolve(e, np.ones(gate) / gate, "valid")      # means[i] ends at cycle i + gate
    bad = np.nonzero(np.abs(means) > limit)[0]
    if bad.size and bad[-1] == means.size - 1:
        return None
    return gate + (int(bad[-1]) + 1 if bad.size else 0)


def ordered_states(h, k0, k1):
    """The states from rise k0 to k1, each run of one state once, in order."""
    out = []
    for r in h.records:
        if k0 <= r.k <= k1 and (not out or out[-1] != r.state_name):
            out.append(r.state_name)
    return out


def fmt_us(cycles):
    return "none" if cycles is None else f"{cycles * US:.2f} us"


def is_nan(x):
    return x is None or (isinstance(x, float) and math.isnan(x))


# ------------------------------------------------------------------------------
# Inputs and writes that the plant and the bus do not make by themselves
# ------------------------------------------------------------------------------
# c[4:0] whose state, after undoing the odd stages' inversion, is 00101: no
# state of the Johnson counter, as a sampler caught mid-swing may read
ILLEGAL_COUNT = 0b00101 ^ 0b01010


async def illegal_count_read(h):
    """The next REF rise reads ILLEGAL_COUNT in place of the plant's counter; that rise's record.

    c is set 1 ns before the rise, away from the clock's own edge; the plant's
    next value follows from the rise after it.
    """
    h.dut.c.value = ILLEGAL_COUNT
    await Timer(1, "ns")
    await h.cycle()
    return h.last


async def write_ignored(h, name, value):
    """A write that the register must ignore, through the bus; its rise's record.

    The write is taken at the second rise from now; the harness's copy of
    DIVIDE follows the register's range rule (divide_value).
    """
    if h.writes:
        raise RuntimeError("write_ignored needs an empty write queue")
    h.write(name, value)
    await h.run(2)
    return h.last
