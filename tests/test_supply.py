"""The DCO's and the TDC's shifts from the supply, as the plant takes them."""
import json
import math

import pytest

from model import supply


def sample():
    return supply.Supply(1.20, [500e6, 1000e6], {1.14: [-80000, -100000], 1.26: [60000, 90000]},
                         {1.14: 100000, 1.26: -80000}, "sample")


def test_own_supply_moves_nothing():
    s = sample()
    assert s.dco_factor(1.20, 700e6) == 1.0
    assert s.tau_factor(1.20) == 1.0


def test_shift_at_the_measured_points_with_its_sign():
    s = sample()
    assert s.dco_factor(1.14, 500e6) == pytest.approx(0.92)
    assert s.dco_factor(1.26, 1000e6) == pytest.approx(1.09)
    assert s.tau_factor(1.14) == pytest.approx(1.10)
    assert s.tau_factor(1.26) == pytest.approx(0.92)


def test_linear_in_supply_and_in_log_frequency_held_beyond():
    s = sample()
    assert s.dco_factor(1.23, 500e6) == pytest.approx(1.03)
    assert s.dco_factor(1.17, 1000e6) == pytest.approx(0.95)
    mid = math.sqrt(500e6 * 1000e6)
    assert s.dco_factor(1.26, mid) == pytest.approx(1.075)
    assert s.dco_factor(1.26, 300e6) == pytest.approx(1.06)
    assert s.dco_factor(1.26, 2e9) == pytest.approx(1.09)


def test_outside_the_measured_supplies_or_malformed_fails():
    s = sample()
    with pytest.raises(supply.SupplyError):
        s.dco_factor(1.30, 700e6)
    with pytest.raises(supply.SupplyError):
        supply.Supply(1.20, [500e6, 1000e6], {1.14: [1.0]}, {1.14: 0.0})
    with pytest.raises(supply.SupplyError):
        supply.Supply(1.20, [1000e6, 500e6], {1.14: [1.0, 2.0]}, {1.14: 0.0})
    with pytest.raises(supply.SupplyError):
        supply.Supply.from_json("{not json")
    with pytest.raises(supply.SupplyError):
        supply.Supply.from_json(json.dumps({"vdd0": 1.2, "f_hz": [5e8]}))
    with pytest.raises(supply.SupplyError):
        supply.Supply.corner("nowhere")


def test_every_corner_measured_over_the_range():
    for name in ("typ", "slow", "fast"):
        s = supply.Supply.corner(name)
        assert s.supplies()[0] == 1.14 and s.supplies()[-1] == 1.26
        # a higher supply runs the ring faster and the line quicker at every corner
        assert s.dco_factor(1.26, 750e6) > s.dco_factor(1.14, 750e6)
        assert s.tau_factor(1.26) < s.tau_factor(1.14)
