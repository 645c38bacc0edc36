# ==============================================================================
# phase_noise.py  --  ring oscillator phase noise from the ISF
# ==============================================================================
"""Phase noise of the DCO by source, after Hajimiri and Lee, "A General Theory of Phase
Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998), sections
III to V: the linear time-variant model.

x = omega_0 t is the phase of the cycle. A charge dq injected into a node at x
shifts the oscillator's phase by

    delta_phi = Gamma(x) dq / q_max                      Gamma: the ISF, q_max = C V_swing

A noise current whose PSD follows the cycle, i_n^2/df (x) = i_n0^2/df alpha(x)^2,
acts through the effective ISF

    Gamma_eff(x) = Gamma(x) alpha(x)                     alpha = sqrt(PSD(x) / PSD_max)

Every PSD here is single-sided (as .noise gives it), and L is half the single-sided
phase PSD: L(df) = S_phi(df) / 2 (the 1/2 convention). Then, for each source,

    white  L(df) = Gamma_eff,rms^2 (i_n0^2/df) / (2 q_max^2 (2 pi df)^2)
    flicker L(df) = Gamma_eff,dc^2 (i_n0^2/df)(df) / (2 q_max^2 (2 pi df)^2)

the second with the flicker PSD K/df taken at the offset (Hajimiri and Lee write it
with c_0 = 2 Gamma_dc and 8 in the denominator: the same). A ring has n_nodes
nodes with the same ISF shifted, and their devices' noise is independent, so a
source's L is n_nodes times one node's. Each source gives two coefficients at the
oscillator's frequency, L(f) = white_fm / f^2 + flicker_fm / f^3 (linear, 1/Hz).

A source that moves the frequency itself (the bias) is counted from its relative
frequency noise S_y(f): S_phi = f_osc^2 S_y / f^2, so L = f_osc^2 S_y / (2 f^2).
"""
import math

import numpy as np

TWO_PI = 2.0 * math.pi
F_REPORT = 1e6           # L is reported at 1 MHz offset
F_PLOT = (1e4, 1e8)      # plotted offsets


# ------------------------------------------------------------------------------
# The impulse sensitivity function
# ------------------------------------------------------------------------------
def isf_from_kicks(delta_phi, dq, q_max):
    """Gamma = delta_phi q_max / dq for each kick."""
    return np.asarray(delta_phi, dtype=float) * q_max / dq


def fourier_fit(x, values, harmonics):
    """Least-squares Fourier series through samples at phases x; returns a callable of x."""
    x = np.asarray(x, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(x) < 2 * harmonics + 1:
        raise ValueError("fewer samples than Fourier coefficients")

    def basis(phase):
        phase = np.asarray(phase, dtype=float)
        cols = [np.ones_like(phase)]
        for n in range(1, harmonics + 1):
            cols += [np.cos(n * phase), np.sin(n * phase)]
        return np.stack(cols, axis=-1)

    coef, *_ = np.linalg.lstsq(basis(x), values, rcond=None)
    return lambda phase: basis(phase) @ coef


def grid(points):
    """Equally spaced phases over one cycle."""
    return TWO_PI * np.arange(points) / points


def rms(f):
    """rms over a cycle of equally spaced samples."""
    return float(np.sqrt(np.mean(np.square(f))))


def dc(f):
    """Mean over a cycle of equally spaced samples."""
    return float(np.mean(f))


def alpha(psd):
    """Noise modulating function: sqrt(PSD(x) / PSD_max), and PSD_max."""
    psd = np.asarray(psd, dtype=float)
    peak = float(psd.max())
    if peak <= 0.0:
        return np.zeros_like(psd), 0.0
    return np.sqrt(psd / peak), peak


def gamma_eff(gamma, psd):
    """Gamma_eff(x) = Gamma(x) alpha(x), and i_n0^2/df."""
    a, peak = alpha(psd)
    return np.asarray(gamma, dtype=float) * a, peak


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
def white_fm(gamma, psd, q_max, n_nodes=1):
    """White coefficient of a device's current noise with PSD psd(x) at the node.

    L(df) = n Gamma_eff,rms^2 (i_n0^2/df) / (2 q_max^2 (2 pi df)^2) = white_fm / df^2.
    """
    g_eff, i_n0_sq = gamma_eff(gamma, psd)
    return n_nodes * rms(g_eff) ** 2 * i_n0_sq / (2.0 * q_max ** 2 * TWO_PI ** 2)


def flicker_fm(gamma, k_flicker, q_max, n_nodes=1):
    """Flicker coefficient of a device whose current noise at the node is K(x)/df.

    L(df) = n Gamma_eff,dc^2 (K_0/df) / (2 q_max^2 (2 pi df)^2) = flicker_fm / df^3.
    """
    g_eff, k0 = gamma_eff(gamma, k_flicker)
    return n_nodes * dc(g_eff) ** 2 * k0 / (2.0 * q_max ** 2 * TWO_PI ** 2)


def fm_weights(gamma, q_max, f_osc, n_nodes=1):
    """Weights w_k with dy = sum_k w_k i_k: relative frequency change from a slow current.

    d(omega)/omega_0 = n <Gamma(x) i(x)> / (q_max omega_0), the mean taken over the
    equally spaced points of gamma (i: the current into one node at each point).
    """
    gamma = np.asarray(gamma, dtype=float)
    return n_nodes * gamma / (len(gamma) * q_max * TWO_PI * f_osc)


def frequency_noise_fm(f_osc, s_y_white, k_y_flicker):
    """Coefficients of a source of relative frequency noise S_y(f) = s_y_white + k_y_flicker / f."""
    return f_osc ** 2 * s_y_white / 2.0, f_osc ** 2 * k_y_flicker / 2.0


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def ssb(white, flicker, f):
    """L(f) = white / f^2 + flicker / f^3, linear."""
    f = np.asarray(f, dtype=float)
    return white / f ** 2 + flicker / f ** 3


def dbc(value):
    return 10.0 * np.log10(value)


def summarise(f_osc, sources, f_report=F_REPORT):
    """Result dict: totals, L at f_report, each source's coefficients and L."""
    white = sum(s["white_fm"] for s in sources.values())
    flicker = sum(s["flicker_fm"] for s in sources.values())
    result = dict(f_osc_hz=float(f_osc), white_fm=float(white), flicker_fm=float(flicker),
                  l1m_dbc=float(dbc(ssb(white, flicker, f_report))), sources={})
    for name, s in sources.items():
        level = ssb(s["white_fm"], s["flicker_fm"], f_report)
        result["sources"][name] = dict(white_fm=float(s["white_fm"]), flicker_fm=float(s["flicker_fm"]),
                                       l1m_dbc=float(dbc(level)) if level > 0 else -math.inf)
    return result


def plot(result, path, title=None):
    """L(f) from 10 kHz to 100 MHz by source and in total, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(math.log10(F_PLOT[0]), math.log10(F_PLOT[1]), 200)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, s in result["sources"].items():
        level = ssb(s["white_fm"], s["flicker_fm"], f)
        if np.all(level > 0):
            ax.semilogx(f, dbc(level), lw=1.0, label=name.replace("_", " "))
    ax.semilogx(f, dbc(ssb(result["white_fm"], result["flicker_fm"], f)), "k", lw=2.0, label="total")
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(*F_PLOT)
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(title or f"DCO at {result['f_osc_hz'] / 1e9:.3f} GHz: "
                 f"{result['l1m_dbc']:.1f} dBc/Hz at 1 MHz", fontsize=10)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
