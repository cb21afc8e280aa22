"""Duty cycle of a clock waveform from its crossings of a threshold."""

import argparse
import sys

import numpy as np

from altone.measure import MeasureError, read_wrdata


def edges(time, volts, level):
    """Rising and falling crossing times of level, found by linear interpolation."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or time.size < 2:
        raise MeasureError("time and voltage must be one-dimensional arrays of equal length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    above = volts > level
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    moments = time[index] + share * (time[index + 1] - time[index])
    rising = above[index + 1]
    return moments[rising], moments[~rising]


def duty_cycle(time, volts, level, start=0.0):
    """Mean duty cycle in percent and mean period in seconds, over the whole periods after start.

    A period runs from one rising crossing to the next, and its high time ends at the one
    falling crossing between them.
    """
    rises, falls = edges(time, volts, level)
    return duty_of_edges(rises[rises >= start], falls[falls >= start], level, start)


def duty_of_edges(rises, falls, level, start):
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level} V after {start:g} s")
    periods = np.diff(rises)
    highs = np.empty_like(periods)
    for number, (first, last) in enumerate(zip(rises[:-1], rises[1:])):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling crossings between the rising crossings at {first:.6g} s and {last:.6g} s")
        highs[number] = inside[0] - first
    if periods.max() > 1.05 * periods.min():
        raise MeasureError(f"periods run from {periods.min():.4g} to {periods.max():.4g} s, so this is no steady clock")
    return 100 * highs.sum() / periods.sum(), float(periods.mean())


def mean_level(time, volts, first, last):
    """Time average of the waveform from first to last, the ends interpolated."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError(f"the span {first:.6g} to {last:.6g} s does not lie within the waveform")
    inside = (time > first) & (time < last)
    span = np.concatenate(([first], time[inside], [last]))
    values = np.interp(span, time, volts)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(span)) / 2 / (last - first))


def peak_to_peak(time, volts, first, last):
    """Peak-to-peak swing of the waveform from first to last, the ends interpolated."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if not time[0] <= first < last <= time[-1]:
        raise MeasureError(f"the span {first:.6g} to {last:.6g} s does not lie within the waveform")
    inside = (time > first) & (time < last)
    values = np.concatenate((np.interp([first, last], time, volts), volts[inside]))
    return float(values.max() - values.min())


def window(time, volts, level, start, stop):
    """Duty cycle in percent and mean level in volts over the whole periods between start and stop.

    The mean runs from the first to the last rising crossing inside the window, so it is the
    average that a low-pass filter on the clock settles to.
    """
    rises, falls = edges(time, volts, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising crossings of {level} V between {start:g} and {stop:g} s")
    duty, _ = duty_of_edges(rises, falls, level, start)
    return duty, mean_level(time, volts, rises[0], rises[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the duty cycle of signals in an ngspice wrdata file.")
    parser.add_argument("path", help="wrdata file, one time column before each vector")
    parser.add_argument("signals", nargs="+", help="names of the vectors in the order written")
    parser.add_argument("--level", type=float, required=True, help="threshold in volts")
    parser.add_argument("--start", type=float, default=0.0, help="first time in seconds to measure from")
    parser.add_argument("--prefix", default="", help="put before each printed name")
    parser.add_argument("--window", nargs=3, action="append", default=[], metavar=("NAME", "START", "STOP"),
                        help="duty and mean level of the first signal over the whole periods of one window")
    parser.add_argument("--only", help="the one signal whose duty is printed, without windows")
    parser.add_argument("--ripple", help="a signal whose peak-to-peak swing over the last whole period of each window is printed")
    arguments = parser.parse_args(argv)

    columns = read_wrdata(arguments.path, arguments.signals)
    for name in (arguments.ripple, arguments.only):
        if name is not None and name not in arguments.signals:
            raise MeasureError(f"{name} is not among the signals read")
    if arguments.window:
        first = columns[arguments.signals[0]]
        for name, start, stop in arguments.window:
            duty, mean = window(columns["time"], first, arguments.level, float(start), float(stop))
            print(f"{arguments.prefix}{name}_duty_pct = {duty:.4f}")
            print(f"{arguments.prefix}{name}_mean_v = {mean:.6f}")
            if arguments.ripple is not None:
                rises, _ = edges(columns["time"], first, arguments.level)
                rises = rises[(rises >= float(start)) & (rises <= float(stop))]
                swing = peak_to_peak(columns["time"], columns[arguments.ripple], rises[-2], rises[-1])
                print(f"{arguments.prefix}{name}_ripple_v = {swing:.6g}")
        return 0
    for signal in [arguments.only] if arguments.only else arguments.signals:
        duty, period = duty_cycle(columns["time"], columns[signal], arguments.level, arguments.start)
        print(f"{arguments.prefix}{signal}_duty_pct = {duty:.4f}")
        print(f"{arguments.prefix}{signal}_period_ps = {1e12 * period:.4f}")


if __name__ == "__main__":
    sys.exit(main())
