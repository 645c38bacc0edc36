# ==============================================================================
# test_phase_noise.py  --  ISF phase-noise equations on made-up numbers
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import phase_noise as pn  # noqa: E402

Q_MAX = 300e-15
F_OSC = 1e9
X = pn.grid(360)


# ------------------------------------------------------------------------------
# ISF
# ------------------------------------------------------------------------------
def test_sinusoidal_isf_rms_and_dc():
    gamma = 0.1 + 0.8 * np.sin(X)
    assert pn.rms(gamma) == pytest.approx(math.sqrt(0.1 ** 2 + 0.8 ** 2 / 2), rel=1e-9)
    assert pn.dc(gamma) == pytest.approx(0.1, abs=1e-12)


def test_isf_from_kicks_normalises_by_q_max():
    assert pn.isf_from_kicks([0.01], 2e-15, Q_MAX)[0] == pytest.approx(1.5)


def test_fourier_fit_recovers_a_series_from_uneven_phases():
    rng = np.random.default_rng(3)
    x = np.sort(rng.uniform(0, 2 * math.pi, 40))
    f = lambda p: 0.05 + 0.7 * np.sin(p) - 0.2 * np.cos(3 * p)
    fit = pn.fourier_fit(x, f(x), harmonics=4)
    assert np.max(np.abs(fit(X) - f(X))) < 1e-9


def test_fourier_fit_refuses_too_few_samples():
    with pytest.raises(ValueError):
        pn.fourier_fit(pn.grid(5), np.zeros(5), harmonics=3)


def test_alpha_and_effective_isf():
    psd = 4e-22 * np.sin(X / 2) ** 2
    a, peak = pn.alpha(psd)
    assert peak == pytest.approx(4e-22, rel=1e-4)
    assert np.max(a) == pytest.approx(1.0)
    g_eff, _ = pn.gamma_eff(np.ones_like(X), psd)
    assert np.allclose(g_eff, a)


# ------------------------------------------------------------------------------
# White and flicker sources
# ------------------------------------------------------------------------------
def test_white_source_follows_hajimiri_lee():
    # stationary white source: Gamma_eff = Gamma, L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2)
    gamma = 0.8 * np.sin(X)
    s = 1e-22
    white = pn.white_fm(gamma, np.full_like(X, s), Q_MAX)
    f = 1e6
    expected = (0.8 ** 2 / 2) * s / (2 * Q_MAX ** 2 * (2 * math.pi * f) ** 2)
    assert pn.ssb(white, 0.0, f) == pytest.approx(expected, rel=1e-9)
    assert pn.white_fm(gamma, np.full_like(X, s), Q_MAX, n_nodes=3) == pytest.approx(3 * white)


def test_cyclostationary_white_source_uses_effective_rms():
    # noise on only while sin(x) > 0: Gamma_eff,rms^2 = mean(Gamma^2 alpha^2)
    gamma = np.sin(X)
    psd = np.where(np.sin(X) > 0, 2e-22, 0.0)
    expected = np.mean(gamma ** 2 * psd) / (2 * Q_MAX ** 2 * (2 * math.pi) ** 2)
    assert pn.white_fm(gamma, psd, Q_MAX) == pytest.approx(expected, rel=1e-9)
    assert pn.white_fm(gamma, psd, Q_MAX) == pytest.approx(
        pn.white_fm(gamma, np.full_like(X, 2e-22), Q_MAX) / 2, rel=1e-6)


def test_flicker_of_a_symmetric_isf_does_not_upconvert():
    gamma = np.sin(X)
    assert pn.flicker_fm(gamma, np.full_like(X, 1e-16), Q_MAX) == pytest.approx(0.0, abs=1e-30)


def test_flicker_upconverts_through_gamma_dc():
    # L(f) = Gamma_dc^2 (K/f) / (2 q_max^2 (2 pi f)^2): a 1/f^3 region
    gamma = 0.1 + np.sin(X)
    k = 1e-16
    flicker = pn.flicker_fm(gamma, np.full_like(X, k), Q_MAX)
    f = 1e5
    expected = 0.1 ** 2 * (k / f) / (2 * Q_MAX ** 2 * (2 * math.pi * f) ** 2)
    assert pn.ssb(0.0, flicker, f) == pytest.approx(expected, rel=1e-9)
    assert pn.ssb(0.0, flicker, 10 * f) == pytest.approx(expected / 1000, rel=1e-9)


def test_hajimiri_lee_flicker_form_with_c0():
    # c_0 = 2 Gamma_dc and 8 in the denominator give the same level
    gamma = 0.2 + 0.5 * np.cos(X)
    k, f = 3e-17, 2e5
    c0 = 2 * pn.dc(gamma)
    hl = c0 ** 2 / Q_MAX ** 2 * (k / f) / (8 * (2 * math.pi * f) ** 2)
    assert pn.ssb(0.0, pn.flicker_fm(gamma, np.full_like(X, k), Q_MAX), f) == pytest.approx(hl, rel=1e-9)


def test_frequency_noise_source():
    # S_y white 1e-16 /Hz at 1 GHz: L(f) = f0^2 S_y / (2 f^2)
    white, flicker = pn.frequency_noise_fm(F_OSC, 1e-16, 2e-12)
    assert pn.ssb(white, 0.0, 1e6) == pytest.approx(1e18 * 1e-16 / 2 / 1e12)
    assert flicker == pytest.approx(1e18 * 2e-12 / 2)


def test_fm_weights_give_the_frequency_shift_of_a_dc_current():
    # a DC current I into every node shifts omega by n Gamma_dc I / q_max
    gamma = 0.3 + np.sin(pn.grid(12))
    w = pn.fm_weights(gamma, Q_MAX, F_OSC, n_nodes=3)
    i = 1e-6
    dy = np.sum(w * i)
    assert dy == pytest.approx(3 * 0.3 * i / Q_MAX / (2 * math.pi * F_OSC), rel=1e-9)


# ------------------------------------------------------------------------------
# Summary and plot
# ------------------------------------------------------------------------------
def test_summary_adds_sources():
    sources = {"a": dict(white_fm=100.0, flicker_fm=0.0), "b": dict(white_fm=0.0, flicker_fm=1e8)}
    r = pn.summarise(F_OSC, sources)
    assert r["white_fm"] == 100.0 and r["flicker_fm"] == 1e8
    assert r["l1m_dbc"] == pytest.approx(10 * math.log10(100 / 1e12 + 1e8 / 1e18))
    assert r["sources"]["a"]["l1m_dbc"] == pytest.approx(-100.0)
    assert r["sources"]["b"]["l1m_dbc"] == pytest.approx(-100.0)


def test_plot_writes_a_png(tmp_path):
    r = pn.summarise(F_OSC, {"a": dict(white_fm=100.0, flicker_fm=1e8)})
    path = tmp_path / "pn.png"
    pn.plot(r, path)
    assert path.read_bytes()[:4] == b"\x89PNG"
