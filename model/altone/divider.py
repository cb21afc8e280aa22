import argparse
import itertools
import sys

import numpy as np

from altone.measure import average_power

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


def missing_transitions(pairs, counts=TEST_COUNTS):
    """Ordered pairs of the test counts, repeats included, that are not among the pairs played."""
    return sorted(set(itertools.product(counts, counts)) - set(pairs))


def missing_steady(pairs, counts=MISSION_COUNTS):
    """Mission counts that were never held for two periods in a row."""
    return sorted(set(counts) - {a for a, b in pairs if a == b})


def load(path, names):
    """Columns of an ngspice wrdata file, one time and one value column a vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


SEQUENCE_COLUMNS = ["clk", "fb", "out0", "clk4", "mod2", "p0", "p1", "p2", "p3", "p4", "supply"]


def _edges(time, wave, names, threshold, start, stop=np.inf):
    """Rising edges between start and stop, which leaves out the supply ramp and other clock frequencies."""
    if not stop > start:
        raise ValueError("stop must come after start")
    edges = {}
    for name in names:
        found = crossings(time, wave[name], threshold)
        edges[name] = found[(found > start) & (found < stop)]
    return edges


def covering_stretch(counts):
    """First and end index of the shortest stretch that holds every ordered pair of consecutive counts.

    Of stretches of equal length the earliest is taken.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size < 2:
        raise ValueError("a count stream of at least two values is needed")
    pairs = list(zip(counts[:-1].tolist(), counts[1:].tolist()))
    wanted = len(set(pairs))
    held = {}
    best = None
    end = 0
    for first in range(len(pairs)):
        while end < len(pairs) and len(held) < wanted:
            held[pairs[end]] = held.get(pairs[end], 0) + 1
            end += 1
        if len(held) < wanted:
            break
        if best is None or end - first < best[1] - best[0] - 1:
            best = (first, end + 1)
        held[pairs[first]] -= 1
        if held[pairs[first]] == 0:
            del held[pairs[first]]
    return best


def densest_stretch(counts, length):
    """First and end index of the stretch of length counts that holds the most distinct ordered pairs.

    Of stretches that hold as many the earliest is taken.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or length < 2 or counts.size < length:
        raise ValueError(f"a count stream of at least {max(length, 2)} values is needed")
    best = None
    for first in range(counts.size - length + 1):
        held = len(transitions(counts[first:first + length]))
        if best is None or held > best[0]:
            best = (held, first)
    return best[1], best[1] + length


def holds_run(words, run):
    """Whether run appears unbroken in words."""
    words = list(words)
    run = list(run)
    if not run:
        raise ValueError("empty run")
    return any(words[index:index + len(run)] == run for index in range(len(words) - len(run) + 1))


def check_sequence(path, vdd, skip, start=0.0, stop=np.inf, origin=None):
    """Counts, registered words and timing of one word-sequence run between start and stop, every
    period after skip checked.

    The first fb edge is timed from the clock start, which is start unless origin is given. With
    origin the clock may run at another frequency up to start, and that frequency sets the period.
    """
    time, wave = load(path, SEQUENCE_COLUMNS)
    threshold = vdd / 2
    edge = _edges(time, wave, ("clk", "fb", "out0", "clk4", "mod2"), threshold, start, stop)
    if edge["fb"].size <= skip:
        raise ValueError("too few feedback edges")
    if origin is None:
        first_edge = edge["fb"][0]
        origin, power_up_period = start, input_period(edge["clk"])
    else:
        power_up = _edges(time, wave, ("clk", "fb"), threshold, origin, start)
        if power_up["fb"].size == 0:
            raise ValueError("no feedback edge before the window")
        first_edge = power_up["fb"][0]
        power_up_period = input_period(power_up["clk"])
    feedback = edge["fb"][skip:]
    counts = period_counts(edge["clk"], feedback)
    period = input_period(edge["clk"])
    middle = 0.5 * (feedback[:-1] + feedback[1:])
    expected = words(time, [wave[f"p{bit}"] for bit in range(5)], middle, threshold)
    delay = chain_delay(feedback, edge["mod2"], edge["clk4"], edge["out0"], edge["clk"])
    rises, highs = high_times(time, wave["fb"], threshold)
    highs = highs[(rises >= feedback[0]) & (rises <= feedback[-1])]
    at_16 = np.nonzero((expected == 16) & (counts == 16))[0]
    power = [average_power(time, wave["supply"], vdd, feedback[k], feedback[k + 1]) for k in at_16]
    return {
        "counts": counts,
        "expected": expected,
        "delay_16": delay[at_16],
        "high_periods": highs / period,
        "power_16": np.asarray(power),
        "first_fb_periods": (first_edge - origin) / power_up_period,
    }


def sequence_figures(runs, played=None):
    """Figures over several sequence runs: every count against its registered word, and what was played.

    played, if given, holds for each run the words it was meant to register, which must appear
    unbroken among the words read back.
    """
    if not runs:
        raise ValueError("no sequence run")
    pairs = set().union(*(transitions(run["expected"]) for run in runs))
    delay = np.concatenate([run["delay_16"] for run in runs])
    power = np.concatenate([run["power_16"] for run in runs])
    figures = {
        "counts_checked": sum(run["counts"].size for run in runs),
        "miscounts": sum(int(np.count_nonzero(run["counts"] != run["expected"])) for run in runs),
        "transitions_missing": len(missing_transitions(pairs)),
        "steady_missing": len(missing_steady(pairs)),
        "fb_high_min_periods": float(min(np.min(run["high_periods"]) for run in runs)),
    }
    # A run with no right count at 16 still gives its miscounts, and leaves out the delay and power.
    if delay.size:
        figures["delay_ps"] = float(np.mean(delay)) * 1e12
    if power.size:
        figures["power_mw"] = float(np.mean(power)) * 1e3
    if played is not None:
        if len(played) != len(runs):
            raise ValueError(f"{len(played)} played lists for {len(runs)} runs")
        figures["played_missing"] = sum(not holds_run(run["expected"].tolist(), words)
                                        for run, words in zip(runs, played))
    return figures


def clock_figures(time, voltage, threshold, first, last):
    """Mean duty cycle and smallest swing of the complete cycles of a clock between first and last.

    The swing of a cycle is its highest less its lowest voltage.
    """
    time, voltage = _waveform(time, voltage)
    rises = crossings(time, voltage, threshold, True)
    falls = crossings(time, voltage, threshold, False)
    rises = rises[(rises >= first) & (rises <= last)]
    if rises.size < 3:
        raise ValueError("fewer than two complete clock cycles in the window")
    duty = []
    swing = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > begin) & (falls < end)]
        if fall.size != 1:
            raise ValueError(f"clock cycle at {begin:.4g} s has {fall.size} falling edges")
        duty.append((fall[0] - begin) / (end - begin))
        inside = (time >= begin) & (time <= end)
        swing.append(np.max(voltage[inside]) - np.min(voltage[inside]))
    return float(np.mean(duty)), float(np.min(swing))


def check_speed(path, vdd, start, stop=np.inf, skip=0, counts=(15, 16), least=2, clock4=False):
    """Whether every steady count between start and stop matches its registered word, with at least
    least steady periods of each of counts.

    A count is steady when the word before it was the same. The clock must hold one frequency between
    start and stop, and a change of frequency at start must fall well inside a count, so that the first
    fb edge after it is launched at the new frequency. The counts at a change of word are returned as
    switch_miscounts. With clock4 it also gives the mean duty cycle and smallest swing of clk4 over the
    periods at N = 16.
    """
    time, wave = load(path, SEQUENCE_COLUMNS)
    threshold = vdd / 2
    edge = _edges(time, wave, ("clk", "fb"), threshold, start, stop)
    feedback = edge["fb"][skip:]
    found = period_counts(edge["clk"], feedback)
    period = input_period(edge["clk"])
    bits = [wave[f"p{bit}"] for bit in range(5)]
    expected = words(time, bits, 0.5 * (feedback[:-1] + feedback[1:]), threshold)
    before = words(time, bits, np.array([feedback[0] - 0.5 * period]), threshold)
    steady = expected == np.concatenate([before, expected[:-1]])
    held = all(np.count_nonzero(steady & (expected == count)) >= least for count in counts)
    figures = {
        "ok": int(held and bool(np.all(found[steady] == expected[steady]))),
        "switch_miscounts": int(np.count_nonzero(found[~steady] != expected[~steady])),
    }
    if clock4:
        windows = np.nonzero(expected == 16)[0]
        if windows.size == 0:
            raise ValueError("no period at N = 16 for clk4")
        measured = [clock_figures(time, wave["clk4"], threshold, feedback[k], feedback[k + 1]) for k in windows]
        figures["clk4_duty_pct"] = 100 * float(np.mean([duty for duty, _ in measured]))
        figures["clk4_swing_pct"] = 100 * min(swing for _, swing in measured) / vdd
    return figures, found, expected


def highest_passing(points):
    """Highest frequency at which that point and every lower one passed.

    points holds (frequency, passed) pairs. A frequency given more than once passes only if every
    entry passed. None passed gives 0.
    """
    if not points:
        raise ValueError("no speed point")
    passed = {}
    for frequency, ok in points:
        if ok not in (0, 1, True, False):
            raise ValueError(f"pass flag {ok!r} at {frequency} GHz is not 0 or 1")
        passed[float(frequency)] = passed.get(float(frequency), True) and bool(ok)
    highest = 0.0
    for frequency in sorted(passed):
        if not passed[frequency]:
            break
        highest = frequency
    return highest


def mash_stretch(name, samples, length=None):
    """Stretch of a tone's MASH count stream: the shortest that holds every pair of counts the stream
    makes, or the one of the given length that holds the most of them."""
    from altone import tone
    stream = tone.reference(name, samples)["n"]
    first, end = covering_stretch(stream) if length is None else densest_stretch(stream, length)
    return first, stream[first:end]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altone.divider")
    sub = parser.add_subparsers(dest="command", required=True)
    sequence = sub.add_parser("sequence")
    sequence.add_argument("paths", nargs="+")
    sequence.add_argument("--vdd", type=float, required=True)
    sequence.add_argument("--skip", type=int, default=1)
    sequence.add_argument("--start", type=float, default=0.0)
    sequence.add_argument("--stop", type=float, default=np.inf)
    sequence.add_argument("--origin", type=float, help="clock start, where it lies before the window")
    sequence.add_argument("--played", action="append", help="comma-separated words, once for each path")
    speed = sub.add_parser("speed")
    speed.add_argument("path")
    speed.add_argument("--vdd", type=float, required=True)
    speed.add_argument("--start", type=float, required=True)
    speed.add_argument("--stop", type=float, default=np.inf)
    speed.add_argument("--clock4", action="store_true")
    fmax = sub.add_parser("fmax")
    fmax.add_argument("points", nargs="+", help="FREQUENCY:PASSED, passed 0 or 1")
    stretch = sub.add_parser("stretch")
    stretch.add_argument("tone")
    stretch.add_argument("--samples", type=int, default=65536)
    stretch.add_argument("--length", type=int)
    args = parser.parse_args(argv)

    if args.command == "sequence":
        runs = []
        for path in args.paths:
            run = check_sequence(path, args.vdd, args.skip, args.start, args.stop, args.origin)
            print(f"{path}: counts " + " ".join(map(str, run["counts"])), file=sys.stderr)
            print(f"{path}: words  " + " ".join(map(str, run["expected"])), file=sys.stderr)
            runs.append(run)
        played = None
        if args.played is not None:
            played = [[int(word) for word in item.split(",")] for item in args.played]
        for name, value in sequence_figures(runs, played).items():
            print(f"{name} = {value:.6g}")
        print(f"first_fb_periods = {runs[0]['first_fb_periods']:.6g}")
    elif args.command == "speed":
        figures, counts, expected = check_speed(args.path, args.vdd, args.start, args.stop, clock4=args.clock4)
        print("counts " + " ".join(map(str, counts)), file=sys.stderr)
        print("words  " + " ".join(map(str, expected)), file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    elif args.command == "fmax":
        points = []
        for item in args.points:
            frequency, separator, ok = item.partition(":")
            if separator != ":" or ok not in ("0", "1"):
                raise ValueError(f"speed point {item!r} is not FREQUENCY:0 or FREQUENCY:1")
            points.append((float(frequency), int(ok)))
        print(f"fmax_ok_ghz = {highest_passing(points):g}")
    else:
        first, words = mash_stretch(args.tone, args.samples, args.length)
        print(f"first = {first}")
        print("words = " + " ".join(map(str, words)))


if __name__ == "__main__":
    main()
