# ==============================================================================
# test_step_agreement.py  --  the model-agreement figure of the loop bench
# ==============================================================================
"""step_err_pct must tell a model with twice the DCO gain from the loop.

The "loop" here is the model itself at the nominal gain, started as the
loop bench starts the loop (preset fine code, FB 0.3 ns late), so the
nominal model agrees but for where in the first tap it starts, and only the
gain is wrong in the others.
"""
import numpy as np
import pytest

from benches import loop
from model import timeloop

TAU = 54.4e-12
KF = 43.6e-6
FINE = 1434
F_DCO = 999.99e6


def loop_codes(kf=KF, phase0=0.3e-9):
    regs = loop.gains(KF)
    narrow = dict(gain_p=regs["GAIN_P_NARROW"], gain_i=regs["GAIN_I_NARROW"])
    wide = dict(gain_p=regs["GAIN_P_WIDE"], gain_i=regs["GAIN_I_WIDE"])
    norm = round(TAU / loop.T_REF * 2**20)
    curve = F_DCO * (1.0 + kf * (np.arange(2048) - FINE))
    n = loop.STEP_READS + 1
    out = timeloop.run(TAU, curve, 2 * loop.M, norm, narrow, np.zeros(n), np.zeros(n + 1),
                       preset=FINE, first_fb_s=timeloop.lock_delay(TAU) + phase0, wide_gains=wide)
    return out["code"]


def test_same_loop_agrees():
    # the loop's first FB sits at 21.51 taps (0.3 ns after the 15/16 boundary), the
    # model's nearest start place at 21.53
    pct, _ = loop.step_agreement(loop_codes(), TAU, KF, FINE, F_DCO)
    assert pct < 5.0


def test_twice_the_dco_gain_fails_the_row():
    pct, _ = loop.step_agreement(loop_codes(), TAU, KF, FINE, F_DCO, gain_scale=2.0)
    assert pct > 20.0


def test_half_the_dco_gain_fails_the_row():
    pct, _ = loop.step_agreement(loop_codes(), TAU, KF, FINE, F_DCO, gain_scale=0.5)
    assert pct > 20.0


def test_a_loop_with_twice_the_gain_is_told_apart():
    pct, _ = loop.step_agreement(loop_codes(kf=2 * KF), TAU, KF, FINE, F_DCO)
    assert pct > 20.0


@pytest.mark.parametrize("code", [15, 16])
def test_no_step_is_refused(code):
    # 15 and 16 are the lock point's own toggle, half a tap either side of it
    codes = np.full(loop.STEP_READS + 1, code)
    with pytest.raises(loop.LoopError):
        loop.step_agreement(codes, TAU, KF, FINE, F_DCO)


def test_step_is_read_from_the_tap_boundary():
    assert loop.read_taps(21) == 5.5 and loop.read_taps(15) == -0.5
    assert loop_codes()[0] == 21
