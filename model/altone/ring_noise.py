"""Free-running phase noise of the ring from its impulse sensitivity.

A charge q injected into a node at cycle phase x moves the ring's phase by h(x) q, so a noise
current i(t) drives the phase as dphi/dt = h i. Each node's current density is split into a white
part S_w(x) and a flicker part S_e(f, x). Over the cycle mean < >:

    white, phase diffusion:         S_dphi = < h^2 S_w >
    flicker, up-converted by <h>:   S_dphi(f) = < h sqrt(S_e(f)) >^2
    ring phase:                     S_phi(f) = (f_out / f_osc)^2 sum(count S_dphi) / (2 pi f)^2
    single sideband:                L(f) = S_phi(f) / 2

These follow the impulse sensitivity function of "A General Theory of Phase Noise in Electrical
Oscillators" (Hajimiri and Lee, its treatment of white noise, 1/f up-conversion and cyclostationary
sources), with h = Gamma / q_max and the noise's cycle shape folded into h. A node whose h is nearly flat (vv, fed by the header) has its
flicker up-converted whole.
"""

import numpy as np


def cycle_mean(phase, values):
    """Mean over one cycle of samples at the given phases, trapezoidal and wrapped at the ends."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    closed = np.append(phase, phase[0] + 1.0)
    wrapped = np.concatenate([values, values[..., :1]], axis=-1)
    return np.sum(0.5 * (wrapped[..., 1:] + wrapped[..., :-1]) * np.diff(closed), axis=-1)


def white_rate(node):
    """<h^2 S_w> of one node, in rad^2/s^2 per Hz (one-sided density of dphi/dt)."""
    white = np.array([density.white for density in node.noise])
    return float(cycle_mean(node.phase, node.h_rad_per_c ** 2 * white))


def flicker_rate(node, f, factor=1.0):
    """<h sqrt(S_e(f))>^2 of one node at each offset f, with the flicker density times factor."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    excess = np.array([factor * density.flicker(f) for density in node.noise])   # phase points x offsets
    weighted = node.h_rad_per_c[:, None] * np.sqrt(excess)
    return cycle_mean(node.phase, weighted.T) ** 2


def phase_density(nodes, f, f_out, f_osc, flicker_factor=1.0):
    """One-sided S_phi(f) of the free-running ring at the output frequency, rad^2/Hz."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    rate = np.zeros_like(f)
    for node in nodes:
        rate += node.count * (white_rate(node) + flicker_rate(node, f, flicker_factor))
    return (f_out / f_osc) ** 2 * rate / (2 * np.pi * f) ** 2


def single_sideband(nodes, f, f_out, f_osc, flicker_factor=1.0):
    return phase_density(nodes, f, f_out, f_osc, flicker_factor) / 2
