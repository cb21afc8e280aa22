"""Reference spur from the control-voltage ripple through the oscillator gain.

Narrow-band FM: a ripple of first-harmonic amplitude V1 at f_ref moves the oscillator by
Kvco V1 peak, so each first sideband sits at beta / 2 = |Kvco| V1 / (2 f_ref) of the carrier.
"""

import numpy as np

from altone.measure import MeasureError


def first_harmonic(time, value, start, period):
    """Complex amplitude (peak) of the first harmonic over one period from start.

    The straight line through both ends of the window is taken off first, so a steady drift of
    the waveform does not count as ripple.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + period
    if not period > 0 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"one period from {start:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    if points.size < 16:
        raise MeasureError(f"only {points.size} points in the ripple window")
    samples = samples - (samples[0] + (samples[-1] - samples[0]) * (points - start) / period)
    turn = np.exp(-2j * np.pi * (points - start) / period)
    return complex(2 / period * np.trapezoid(samples * turn, points))


def spur_dbc(kvco, amplitude, reference):
    """First reference sideband in dBc, from Kvco in Hz/V and the ripple's peak amplitude in V."""
    if not np.isfinite(kvco) or kvco == 0:
        raise MeasureError(f"Kvco must be finite and not zero, got {kvco}")
    if not np.isfinite(amplitude) or not amplitude > 0:
        raise MeasureError(f"the ripple amplitude must be positive, got {amplitude}")
    if not reference > 0:
        raise MeasureError("the reference frequency must be positive")
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * reference)))
