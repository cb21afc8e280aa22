"""One period of a steady clock, cut from a waveform at two rising crossings, as a repeating
piecewise-linear source that plays the clock back."""

import argparse
import sys

import numpy as np

from altone.duty import edges
from altone.measure import MeasureError, read_wrdata


def one_period(time, volts, level, start):
    """Times from 0 to one period and the voltages between the last two rising crossings of level
    after start, shifted so that the period begins at time 0 on its rising crossing."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    rises, _ = edges(time, volts, level)
    rises = rises[rises >= start]
    if rises.size < 3:
        raise MeasureError(f"fewer than three rising crossings of {level} V after {start:g} s")
    first, last = rises[-2], rises[-1]
    previous = rises[-2] - rises[-3]
    if abs((last - first) - previous) > 0.01 * previous:
        raise MeasureError(f"the last two periods differ by more than 1 % ({previous:.4g} and {last - first:.4g} s)")
    inside = (time > first) & (time < last)
    times = np.concatenate(([first], time[inside], [last])) - first
    values = np.concatenate(([level], volts[inside], [level]))
    return times, values


def simplify(times, values, tolerance):
    """The fewest points, kept from the given ones, whose straight lines stay within tolerance volts
    of every dropped point (Douglas and Peucker). Each point of a source is a breakpoint of the
    simulator, so a recorded waveform at every time step would hold the step down."""
    keep = np.zeros(times.size, dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, times.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        line = values[first] + (values[last] - values[first]) * (times[inner] - times[first]) / (times[last] - times[first])
        errors = np.abs(values[inner] - line)
        worst = int(np.argmax(errors))
        if errors[worst] > tolerance:
            middle = int(inner[worst])
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return times[keep], values[keep]


def source_line(name, plus, minus, times, values):
    """An ngspice voltage source that repeats the period, in continuation lines."""
    pairs = [f"{moment:.6e} {value:.6f}" for moment, value in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ ) r=0")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one period of a clock as a repeating ngspice source.")
    parser.add_argument("path", help="wrdata file")
    parser.add_argument("signals", nargs="+", help="names of the vectors in the order written")
    parser.add_argument("--signal", required=True, help="the clock to record")
    parser.add_argument("--level", type=float, required=True, help="threshold in volts")
    parser.add_argument("--start", type=float, default=0.0, help="first time in seconds to look from")
    parser.add_argument("--source", required=True, help="NAME PLUS MINUS of the source", nargs=3)
    parser.add_argument("--tolerance", type=float, default=1e-3, help="volts a dropped point may lie off its line")
    parser.add_argument("--output", required=True, help="file to write the source line to")
    arguments = parser.parse_args(argv)

    columns = read_wrdata(arguments.path, arguments.signals)
    if arguments.signal not in columns:
        raise MeasureError(f"{arguments.signal} is not among the signals read")
    times, values = one_period(columns["time"], columns[arguments.signal], arguments.level, arguments.start)
    times, values = simplify(times, values, arguments.tolerance)
    with open(arguments.output, "w") as handle:
        handle.write(source_line(*arguments.source, times, values) + "\n")
    print(f"period_ps = {1e12 * times[-1]:.4f}")
    print(f"points = {times.size}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
