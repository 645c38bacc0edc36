# ==============================================================================
# loop.py  --  phase-domain loop of DUMAQ in the REF-sampled domain
# ==============================================================================
"""Linear loop of the ADPLL, one sample a reference period.

Phases are in reference periods (UI of REF). The TDC reads phi[k] (FB late is
positive), the PI filter turns it into the DCO's relative frequency u, and
FB's phase integrates -u:

    u[k+1]   = u[k] + G*(e[k] - e[k-1]) + K*e[k]        (logic at REF k+1)
    phi[k+2] = phi[k+1] - u[k+1]                          (DCO, FB k+2)

The word sampled at FB k is read at REF k+1 and moves FB k+2, so the open-loop
gain carries one cycle of delay beyond the two integrators:

    L(z) = ((G + K) z - G) / (z (z - 1)^2)
"""
import numpy as np

F_REF = 50e6

# ------------------------------------------------------------------------------
# Gears (relative frequency per reference period of phase error, per cycle)
# ------------------------------------------------------------------------------
NARROW = dict(g=0.16, k=0.004)
WIDE = dict(g=0.35, k=0.05)


def open_loop(z, g, k):
    return ((g + k) * z - g) / (z * (z - 1.0) ** 2)


def closed_loop(z, g, k):
    """Reference phase to FB phase."""
    gain = open_loop(z, g, k)
    return gain / (1.0 + gain)


def poles(g, k):
    """Roots of z (z - 1)^2 + (g + k) z - g."""
    return np.roots([1.0, -2.0, 1.0 + g + k, -g])


def response(g, k, f_ref=F_REF, points=20000):
    """Closed-loop magnitude in dB from 10 kHz to f_ref/2."""
    freq = np.logspace(4, np.log10(f_ref / 2), points)
    z = np.exp(2j * np.pi * freq / f_ref)
    return freq, 20 * np.log10(np.abs(closed_loop(z, g, k)))


def bandwidth_hz(g, k, f_ref=F_REF):
    """Lowest frequency where the closed loop falls below -3 dB."""
    freq, mag = response(g, k, f_ref)
    below = np.nonzero(mag < -3.0)[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls below -3 dB")
    return float(freq[below[0]])


def peaking_db(g, k, f_ref=F_REF):
    return float(max(0.0, response(g, k, f_ref)[1].max()))


def step(g, k, cycles, phase_step=1.0):
    """FB phase error after a REF phase step, cycle by cycle (linear, unquantised).

    The error is e = phi_fb - phi_ref; a REF step of +phase_step makes FB look
    early, so e starts at -phase_step and decays to zero.
    """
    phi = np.zeros(cycles + 2)
    u = 0.0
    e_prev = -phase_step
    error = np.zeros(cycles)
    for n in range(cycles):
        e = phi[n] - phase_step
        error[n] = e
        u_next = u + g * (e - e_prev) + k * e
        e_prev = e
        phi[n + 1] = phi[n] - u
        u = u_next
    return error
