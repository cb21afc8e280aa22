"""Net pump charge per reference cycle and the skew at which it is zero."""

import numpy as np

from altone.measure import MeasureError


# CHARGE

def integral(time, value, start, stop):
    """Integral of a piecewise-linear waveform from start to stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(values, points))


def cycle_charges(time, current, reference_edges, period):
    """Charge into the filter over each reference period centred on a reference edge.

    Returns (edges, charges) for every edge whose whole window lies inside the run. Centring the
    window on the edge keeps both pump pulses of that cycle inside it.
    """
    edges = [edge for edge in np.asarray(reference_edges, dtype=float)
             if edge - period / 2 >= time[0] and edge + period / 2 <= time[-1]]
    charges = [integral(time, current, edge - period / 2, edge + period / 2) for edge in edges]
    return np.array(edges), np.array(charges)


# ZERO CROSSING

def zero_skew(skew_a, charge_a, skew_b, charge_b):
    """Skew of zero net charge, interpolated linearly between two runs.

    Skew is the feedback edge less the reference edge. A leading reference (positive skew) must
    take charge from the filter, so the charge has to fall as the skew rises.
    """
    values = [skew_a, charge_a, skew_b, charge_b]
    if not all(np.isfinite(values)):
        raise MeasureError(f"skews and charges must be finite, got {values}")
    if skew_a == skew_b:
        raise MeasureError("the two runs have the same skew")
    slope = (charge_b - charge_a) / (skew_b - skew_a)
    if not slope < 0:
        raise MeasureError(f"the net charge rises with the skew ({slope:.3g} C/s), "
                           "so the detector or the pump has the wrong sign")
    return float(skew_a - charge_a / slope)


def next_skew(skew, charge, gain):
    """Skew at which the charge would be zero if it moved with the skew at the given gain (C/s)."""
    if not gain < 0:
        raise MeasureError(f"the charge gain must be negative, got {gain}")
    if not np.isfinite(skew) or not np.isfinite(charge):
        raise MeasureError(f"skew and charge must be finite, got {skew} and {charge}")
    return float(skew - charge / gain)


def interpolate(skew_a, value_a, skew_b, value_b, skew):
    """Linear interpolation of a real or complex quantity between two runs."""
    if skew_a == skew_b:
        raise MeasureError("the two runs have the same skew")
    share = (skew - skew_a) / (skew_b - skew_a)
    return value_a + share * (value_b - value_a)
