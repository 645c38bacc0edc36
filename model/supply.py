# ==============================================================================
# supply.py  --  the DCO and the TDC moved by the supply
# ==============================================================================
"""The DCO's frequency and the TDC's tap delay at a supply V, against the corner's own V0:

    f(V)   = f(V0) (1 + s(V, f(V0)))
    tau(V) = tau(V0) (1 + t(V))

s is measured at the band nearest 2 M f_REF for each M (fine 1024) and t on the
loop bench's tap-delay deck, both at 1.14, 1.20 and 1.26 V at the corner's
process and temperature (benches/supply.py, schematic). Between the measured
supplies both are linear in V, and s is linear over log f between the bands,
held at the outer bands' values beyond them. The fine DAC's own span is taken
to move with the band's frequency.
"""
import json
import math

import numpy as np

# benches/supply.py at each corner, schematic, by hand on commit 35c8148 (one core, beside other runs):
# ppm of frequency at 1.14 / 1.26 V against the corner's own supply for the bands of M = 5 to 10,
# those bands' frequencies at the own supply, and the tap delay's ppm
MEASURED = {
    "typ":  dict(vdd0=1.20, f_hz=[503.737e6, 610.664e6, 713.432e6, 827.875e6, 916.523e6, 1024.141e6],
                 dco_ppm={1.14: [-85715, -87260, -88753, -90350, -91574, -93047],
                          1.26: [84558, 86246, 87968, 90048, 91461, 93299]},
                 tau_ppm={1.14: 104440, 1.26: -84685}),
    "slow": dict(vdd0=1.14, f_hz=[504.491e6, 605.669e6, 726.543e6, 824.445e6, 907.481e6, 1003.265e6],
                 dco_ppm={1.20: [92260, 94035, 96305, 97884, 99319, 100632],
                          1.26: [182485, 186607, 191659, 195235, 198442, 201521]},
                 tau_ppm={1.20: -94891, 1.26: -191416}),
    "fast": dict(vdd0=1.26, f_hz=[500.246e6, 608.540e6, 713.153e6, 823.704e6, 919.562e6, 1018.576e6],
                 dco_ppm={1.14: [-152166, -154756, -157337, -159631, -161695, -163823],
                          1.20: [-75172, -76396, -78060, -79198, -80301, -81569]},
                 tau_ppm={1.14: 199976, 1.20: 89843}),
}


class SupplyError(ValueError):
    pass


class Supply:
    """The DCO's and the TDC's shifts from the supply, as measured at one corner."""

    def __init__(self, vdd0, f_hz, dco_ppm, tau_ppm, name="supply"):
        self.vdd0 = float(vdd0)
        self.name = name
        self.f_hz = np.asarray(f_hz, dtype=float)
        self.dco_ppm = {float(v): np.asarray(p, dtype=float) for v, p in dco_ppm.items()}
        self.tau_ppm = {float(v): float(p) for v, p in tau_ppm.items()}
        self.dco_ppm.setdefault(self.vdd0, np.zeros(self.f_hz.size))
        self.tau_ppm.setdefault(self.vdd0, 0.0)
        self.validate()

    def validate(self):
        if self.f_hz.size < 1 or not np.all(np.isfinite(self.f_hz)) or np.any(np.diff(self.f_hz) <= 0):
            raise SupplyError(f"{self.name}: the bands' frequencies are missing or out of order")
        for v, ppm in self.dco_ppm.items():
            if ppm.shape != self.f_hz.shape or not np.all(np.isfinite(ppm)):
                raise SupplyError(f"{self.name}: the DCO's shifts at {v} V do not match the bands")
        if sorted(self.dco_ppm) != sorted(self.tau_ppm):
            raise SupplyError(f"{self.name}: the DCO and the TDC were measured at different supplies")
        if len(self.dco_ppm) < 2:
            raise SupplyError(f"{self.name}: one supply measured, no shift to take")

    @classmethod
    def corner(cls, name):
        if name not in MEASURED:
            raise SupplyError(f"no supply measurement for corner {name}")
        return cls(name=name, **MEASURED[name])

    @classmethod
    def from_json(cls, text, name="supply"):
        """The model bench's own measurement: {"vdd0", "f_hz", "dco_ppm": {V: [...]}, "tau_ppm": {V: x}}."""
        try:
            data = json.loads(text)
            return cls(data["vdd0"], data["f_hz"], data["dco_ppm"], data["tau_ppm"], name)
        except (KeyError, TypeError, json.JSONDecodeError) as err:
            raise SupplyError(f"{name}: malformed supply measurement ({err})") from err

    def supplies(self):
        return sorted(self.dco_ppm)

    def _in_range(self, vdd):
        lo, hi = self.supplies()[0], self.supplies()[-1]
        if not lo - 1e-9 <= vdd <= hi + 1e-9:
            raise SupplyError(f"{self.name}: {vdd} V lies outside the measured {lo} to {hi} V")

    def dco_factor(self, vdd, f_hz):
        """f(V) / f(V0) at a DCO running at f_hz at the corner's own supply."""
        self._in_range(vdd)
        vs = self.supplies()
        at = np.array([np.interp(math.log(f_hz), np.log(self.f_hz), self.dco_ppm[v]) for v in vs])
        return 1.0 + float(np.interp(vdd, vs, at)) * 1e-6

    def tau_factor(self, vdd):
        """tau(V) / tau(V0)."""
        self._in_range(vdd)
        vs = self.supplies()
        return 1.0 + float(np.interp(vdd, vs, [self.tau_ppm[v] for v in vs])) * 1e-6
