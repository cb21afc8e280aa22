import argparse
import itertools
import sys

import numpy as np

MISSION_COUNTS = range(11, 17)
TEST_COUNTS = range(15, 19)


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape:
        raise ValueError("time and voltage must be one-dimensional and of equal length")
    if time.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")
    return time, voltage


def crossings(time, voltage, threshold, rising=True):
    """Times where the voltage crosses the threshold, linearly interpolated."""
    time, voltage = _waveform(time, voltage)
    above = voltage > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (threshold - v0) / (v1 - v0) * (time[index + 1] - time[index])


def input_period(clock_edges):
    """Median period of a regular clock, which must not vary by more than 10%."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size < 3:
        raise ValueError("too few input clock edges")
    periods = np.diff(clock_edges)
    period = float(np.median(periods))
    if period <= 0 or np.any(np.abs(periods - period) > 0.1 * period):
        raise ValueError("input clock is not regular")
    return period


def trigger_indices(clock_edges, feedback_edges, guard=0.25):
    """Index of the input edge that launched each feedback edge.

    The launch delay is taken as the circular mean of the feedback phase, so it need not be
    shorter than one input period. Every feedback edge must lie within guard periods of that
    phase, otherwise the count would depend on where the period boundary is drawn.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if feedback_edges.size < 2:
        raise ValueError("too few feedback edges")
    period = input_period(clock_edges)
    phase = np.angle(np.mean(np.exp(2j * np.pi * (feedback_edges - clock_edges[0]) / period)))
    delay = (phase / (2 * np.pi) % 1.0) * period
    target = feedback_edges - delay
    index = np.clip(np.searchsorted(clock_edges, target), 1, clock_edges.size - 1)
    nearer = np.abs(clock_edges[index - 1] - target) < np.abs(clock_edges[index] - target)
    index = index - nearer
    error = np.abs(clock_edges[index] - target)
    if np.any(error > guard * period):
        worst = float(np.max(error) / period)
        raise ValueError(f"feedback phase wanders by {worst:.2f} input periods, or an edge lies outside the input record")
    return index


def period_counts(clock_edges, feedback_edges, guard=0.25):
    """Input periods in each feedback period."""
    return np.diff(trigger_indices(clock_edges, feedback_edges, guard))


def chain_delay(feedback_edges, *driver_edges):
    """Delay from the input to each feedback edge, following the chain of launching edges.

    driver_edges are given from the feedback end back to the input, and each edge is matched
    with the last driver edge before it.
    """
    start = np.asarray(feedback_edges, dtype=float)
    if not driver_edges:
        raise ValueError("no driver edges given")
    launch = start
    for edges in driver_edges:
        edges = np.asarray(edges, dtype=float)
        index = np.searchsorted(edges, launch) - 1
        if np.any(index < 0):
            raise ValueError("an edge has no earlier driver edge")
        launch = edges[index]
    return start - launch


def words(time, bits, sample_times, threshold):
    """Binary word read from the bit waveforms (least significant first) at each sample time."""
    value = np.zeros(len(sample_times), dtype=int)
    for weight, voltage in enumerate(bits):
        t, v = _waveform(time, voltage)
        if np.any(sample_times < t[0]) or np.any(sample_times > t[-1]):
            raise ValueError("sample time outside the record")
        level = np.interp(sample_times, t, v)
        if np.any(np.abs(level - threshold) < 0.3 * threshold):
            raise ValueError(f"bit {weight} is between levels at a sample time")
        value += (level > threshold).astype(int) << weight
    return value


def high_times(time, voltage, threshold):
    """Rising edges and durations of the complete high pulses."""
    rises = crossings(time, voltage, threshold, True)
    falls = crossings(time, voltage, threshold, False)
    if rises.size == 0:
        raise ValueError("no rising edge")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise ValueError("no complete high pulse")
    return rises[:count], falls[:count] - rises[:count]


def transitions(expected):
    """Ordered pairs of consecutive counts."""
    return set(zip(expected[:-1].tolist(), expected[1:].tolist()))


def missing_transitions(expected, counts=TEST_COUNTS):
    """Ordered pairs of the test counts, repeats included, that the sequence never played."""
    wanted = set(itertools.product(counts, counts))
    return sorted(wanted - transitions(np.asarray(expected)))


def missing_steady(expected, counts=MISSION_COUNTS):
    """Mission counts that were never held for two periods in a row."""
    seen = {a for a, b in transitions(np.asarray(expected)) if a == b}
    return sorted(set(counts) - seen)


def load(path, names):
    """Columns of an ngspice wrdata file, one time and one value column a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


SEQUENCE_COLUMNS = ["clk", "fb", "out0", "out1", "mod2", "p0", "p1", "p2", "p3", "p4"]


def _edges(time, wave, names, threshold, start):
    """Rising edges after start, which leaves out the supply ramp."""
    edges = {}
    for name in names:
        found = crossings(time, wave[name], threshold)
        edges[name] = found[found > start]
    return edges


def check_sequence(path, vdd, skip, start=0.0):
    """Figures of a word sequence run: every period's count against the registered word."""
    time, wave = load(path, SEQUENCE_COLUMNS)
    threshold = vdd / 2
    edge = _edges(time, wave, ("clk", "fb", "out0", "out1", "mod2"), threshold, start)
    feedback = edge["fb"][skip:]
    counts = period_counts(edge["clk"], feedback)
    period = input_period(edge["clk"])
    middle = 0.5 * (feedback[:-1] + feedback[1:])
    expected = words(time, [wave[f"p{bit}"] for bit in range(5)], middle, threshold)
    delay = chain_delay(feedback, edge["mod2"], edge["out1"], edge["out0"], edge["clk"])
    at_16 = np.nonzero(expected == 16)[0]
    if at_16.size == 0:
        raise ValueError("no period at N = 16")
    rises, highs = high_times(time, wave["fb"], threshold)
    highs = highs[rises >= feedback[0]]
    return {
        "counts_checked": int(counts.size),
        "miscounts": int(np.count_nonzero(counts != expected)),
        "transitions_missing": len(missing_transitions(expected)),
        "steady_missing": len(missing_steady(expected)),
        "delay_ps": float(np.mean(delay[at_16])) * 1e12,
        "fb_high_min_periods": float(np.min(highs) / period),
    }, counts, expected


def check_steady(path, vdd, skip, count, start=0.0):
    """Whether every checked period of a fixed-word run counts exactly count, the counts and the feedback edges."""
    time, wave = load(path, ["clk", "fb"])
    edge = _edges(time, wave, ("clk", "fb"), vdd / 2, start)
    counts = period_counts(edge["clk"], edge["fb"][skip:])
    return bool(counts.size >= 2 and np.all(counts == count)), counts, edge["fb"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altone.divider")
    sub = parser.add_subparsers(dest="command", required=True)
    sequence = sub.add_parser("sequence")
    sequence.add_argument("path")
    sequence.add_argument("--vdd", type=float, required=True)
    sequence.add_argument("--skip", type=int, default=2)
    sequence.add_argument("--start", type=float, default=0.0)
    steady = sub.add_parser("steady")
    steady.add_argument("path")
    steady.add_argument("--vdd", type=float, required=True)
    steady.add_argument("--skip", type=int, default=1)
    steady.add_argument("--count", type=int, default=16)
    steady.add_argument("--start", type=float, default=0.0)
    steady.add_argument("--edges", action="store_true")
    args = parser.parse_args(argv)

    if args.command == "sequence":
        figures, counts, expected = check_sequence(args.path, args.vdd, args.skip, args.start)
        print("counts " + " ".join(map(str, counts)), file=sys.stderr)
        print("words  " + " ".join(map(str, expected)), file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    else:
        ok, counts, edges = check_steady(args.path, args.vdd, args.skip, args.count, args.start)
        print("counts " + " ".join(map(str, counts)), file=sys.stderr)
        print(f"ok = {int(ok)}")
        if args.edges:
            print("edges = " + " ".join(f"{edge:.6e}" for edge in edges))


if __name__ == "__main__":
    main()
