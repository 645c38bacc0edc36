# ==============================================================================
# test_model_loop.py  --  z-domain loop with its true delay
# ==============================================================================
import numpy as np
import pytest

from model import loop


def test_narrow_gear_meets_bandwidth_and_peaking():
    assert loop.bandwidth_hz(**loop.NARROW) == pytest.approx(2.0e6, rel=0.05)
    assert loop.peaking_db(**loop.NARROW) < 1.5


def test_wide_gear_is_stable_with_margin():
    assert np.abs(loop.poles(**loop.WIDE)).max() <= 0.8


def test_delay_is_in_the_loop():
    # a step moves nothing for two cycles: read at REF k+1, seen at FB k+2
    error = loop.step(**loop.WIDE, cycles=4, phase_step=1.0)
    assert error[0] == error[1] == -1.0
    assert error[2] > -1.0
    assert len(loop.poles(**loop.NARROW)) == 3


def test_step_settles_with_the_right_sign():
    error = loop.step(**loop.WIDE, cycles=60, phase_step=0.01)
    assert error[0] == pytest.approx(-0.01)
    assert abs(error[-1]) < 1e-4
    assert abs(loop.step(**loop.NARROW, cycles=200, phase_step=0.01)[-1]) < 2e-4


def test_unstable_gains_are_seen():
    assert np.abs(loop.poles(g=1.4, k=0.8)).max() > 1.0
