"""Transfer of each noise source to the output phase, as |H(f)|^2 in rad^2 per unit of source density.

With T = L / (1 + L) and E = 1 / (1 + L):

    reference, divider and detector (rad at f_ref):   N^2 |T|^2
    pump current noise (A):                          (2 pi N / Icp)^2 |T|^2
    voltage at the oscillator's control (V):         (Kvco / f)^2 |E|^2
    vbh (V):                                         (Kvbh / f)^2 |E|^2
    oscillator phase (rad):                          |E|^2

A filter resistor's thermal noise 4kTR reaches vctrl through the network with the pump open,
and from there it acts as any control voltage.
"""

import numpy as np

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def reference(loop, f):
    return loop.n ** 2 * np.abs(loop.transfer(f)) ** 2


def pump(loop, f):
    return (2 * np.pi * loop.n / loop.icp) ** 2 * np.abs(loop.transfer(f)) ** 2


def control_voltage(loop, f):
    f = np.asarray(f, dtype=float)
    return (loop.kvco / f) ** 2 * np.abs(loop.error(f)) ** 2


def frequency_input(loop, gain_hz_per_v, f):
    """A voltage that moves the oscillator by gain_hz_per_v outside the loop's own control."""
    f = np.asarray(f, dtype=float)
    return (gain_hz_per_v / f) ** 2 * np.abs(loop.error(f)) ** 2


def oscillator(loop, f):
    return np.abs(loop.error(f)) ** 2


# FILTER RESISTORS

def r1_to_control(loop_filter, f):
    """vctrl per volt of a source in series with R1, the pump node left open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    network = loop_filter
    series = network.r1 + 1 / (s * network.c1)
    rest = 1 / (s * network.c2 + 1 / (network.r3 + 1 / (s * network.c3)))
    return rest / (series + rest) / (1 + s * network.r3 * network.c3)


def r3_to_control(loop_filter, f):
    """vctrl per volt of a source in series with R3, the pump node left open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    network = loop_filter
    source = 1 / (1 / (network.r1 + 1 / (s * network.c1)) + s * network.c2)
    shunt = 1 / (s * network.c3)
    return shunt / (source + network.r3 + shunt)


def thermal(resistance, temp_celsius):
    """4kTR, one-sided, in V^2/Hz."""
    return 4 * BOLTZMANN * (temp_celsius + ZERO_CELSIUS) * resistance
