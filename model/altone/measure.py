"""Edge, phase-error, lock and power figures from ngspice transient data."""

import numpy as np


class MeasureError(ValueError):
    """Raised when a waveform cannot give the figure asked for."""


# WAVEFORM FILES

def transform_file(source, target, transform, what):
    """Command-line frame: read source, write transform(text) to target, return its summary line.

    transform returns (text, summary). An unreadable source or a MeasureError or ValueError from
    transform ends the command with a message that names what failed.
    """
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise SystemExit(f"cannot read {source}: {error}")
    try:
        output, summary = transform(text)
    except (MeasureError, ValueError) as error:
        raise SystemExit(f"{what}: {error}")
    with open(target, "w") as handle:
        handle.write(output)
    return summary


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with the shared time axis as "time".

    wrdata writes a time column before every vector, so a file of k vectors has 2k columns.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read waveform data ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if data.shape[0] < 3:
        raise MeasureError(f"{path}: only {data.shape[0]} time points")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


# EDGES

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level, rising or falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges, skip=0):
    """Mean frequency from the rising edges after the first skip of them."""
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        raise MeasureError("fewer than two edges to take a frequency from")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE ERROR AND LOCK

def phase_errors(reference, feedback, period):
    """For each reference edge, the feedback edges within half a period of it and the error of the nearest.

    The error is feedback minus reference, so a positive error means the feedback edge is late.
    Returns (errors, counts); errors holds nan where a cycle has no feedback edge.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or no feedback edges")
    if period <= 0:
        raise MeasureError("the reference period must be positive")
    errors = np.full(reference.size, np.nan)
    counts = np.zeros(reference.size, dtype=int)
    for cycle, edge in enumerate(reference):
        near = feedback[(feedback >= edge - period / 2) & (feedback < edge + period / 2)]
        counts[cycle] = near.size
        if near.size:
            errors[cycle] = near[np.argmin(np.abs(near - edge))] - edge
    return errors, counts


def static_error(errors, last=8):
    """Mean phase error of the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last or np.any(np.isnan(errors[-last:])):
        raise MeasureError(f"the last {last} cycles do not all hold a feedback edge")
    return float(np.mean(errors[-last:]))


def locked_cycles(errors, counts, step, window=2e-12, still=0.5e-12, span=16, last=8):
    """Consecutive final reference cycles in lock after a phase step.

    A run that did not remove at least 0.9 of the step, measured from the settled error, has no
    locked cycles. Otherwise a cycle is in lock when it holds exactly one feedback edge, its error
    lies within window of the settled error and the error moves less than still over the span
    cycles around it.
    """
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    if errors.shape != counts.shape:
        raise MeasureError("errors and counts differ in length")
    if step == 0:
        raise MeasureError("the phase step must not be zero")
    if errors.size < span:
        return 0
    try:
        settled = static_error(errors, last)
    except MeasureError:
        return 0
    if not (errors[0] - settled) / step >= 0.9:
        return 0

    # spans stay whole at both ends of the run, and a cycle without an edge is left out of them
    locked = 0
    for cycle in range(errors.size - 1, -1, -1):
        if counts[cycle] != 1 or not abs(errors[cycle] - settled) <= window:
            break
        start = min(max(cycle - span // 2, 0), errors.size - span)
        around = errors[start:start + span]
        if not np.nanmax(around) - np.nanmin(around) < still:
            break
        locked += 1
    return locked


# POWER

def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop], from the current into its positive node.

    ngspice gives a voltage source's branch current flowing into its positive terminal, so a
    supply that delivers power shows a negative current.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the power window")
    charge = np.trapezoid(current[inside], time[inside])
    return -volts * charge / (time[inside][-1] - time[inside][0])
