"""Range, band overlap and gain of the banded oscillator from a table of measured points."""

import math
import sys

WINDOW_LOW = 0.15
WINDOW_MID = 0.275
WINDOW_HIGH = 0.40
TARGET_GHZ = 4.8
TOLERANCE_V = 1e-6
STEP_CODES = ("00", "01", "10", "11")  # hr<1:0> of steps 0 to 3, slowest first
END_BANDS = (0, 15)


class OscillatorError(ValueError):
    """Raised when the table of points cannot give the figures."""


# READING

def parse_points(text):
    """Points of a table as {(band, vctrl): (frequency_ghz, supply_mw)}.

    Every line that is not blank or a # comment holds band, vctrl in V, frequency in GHz and
    the oscillator's supply power in mW.
    """
    points = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 4:
            raise OscillatorError(f"line {number}: expected 4 fields, found {len(fields)}")
        try:
            band = int(fields[0])
            vctrl, ghz, mw = (float(field) for field in fields[1:])
        except ValueError:
            raise OscillatorError(f"line {number}: cannot read '{line}'") from None
        if not all(math.isfinite(value) for value in (vctrl, ghz, mw)):
            raise OscillatorError(f"line {number}: non-finite value")
        if band < 0 or ghz <= 0 or mw < 0:
            raise OscillatorError(f"line {number}: band, frequency or power out of range")
        key = (band, _window_point(vctrl, number))
        if key in points:
            raise OscillatorError(f"line {number}: band {band} at {vctrl} V given twice")
        points[key] = (ghz, mw)
    if not points:
        raise OscillatorError("no points")
    return points


def _window_point(vctrl, number):
    for point in (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH):
        if abs(vctrl - point) < TOLERANCE_V:
            return point
    raise OscillatorError(f"line {number}: vctrl {vctrl} V is not {WINDOW_LOW}, {WINDOW_MID} or {WINDOW_HIGH}")


def bands_of(points):
    """Band numbers, checked to run from 0 without a gap and to hold both window ends.

    The point at vmid is needed only in the bands that the gain and lock figures use.
    """
    bands = sorted({band for band, _ in points})
    if len(bands) < 2 or bands != list(range(len(bands))):
        raise OscillatorError(f"bands must run 0, 1, 2 ... with at least two, found {bands}")
    for band in bands:
        for vctrl in (WINDOW_LOW, WINDOW_HIGH):
            if (band, vctrl) not in points:
                raise OscillatorError(f"band {band} has no point at {vctrl} V")
    return bands


# FIGURES

def span(points, band):
    """Tuning span of a band, f(0.15 V) - f(0.40 V), which is positive for the loop's negative Kvco."""
    value = points[(band, WINDOW_LOW)][0] - points[(band, WINDOW_HIGH)][0]
    if value <= 0:
        raise OscillatorError(f"band {band} does not tune with the loop's sign (span {value:.4g} GHz)")
    return value


def overlap_pct(points, lower, upper):
    """Shared frequency interval of two bands as a share of the larger of their spans, in %.

    A gap between the bands gives a negative share.
    """
    bottom = max(points[(lower, WINDOW_HIGH)][0], points[(upper, WINDOW_HIGH)][0])
    top = min(points[(lower, WINDOW_LOW)][0], points[(upper, WINDOW_LOW)][0])
    return 100 * (top - bottom) / max(span(points, lower), span(points, upper))


def kvco(points, band):
    """Kvco at vmid from the window ends, and its largest departure over the two half windows in %."""
    low, mid, high = (points[(band, vctrl)][0] for vctrl in (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH))
    centre = (high - low) / (WINDOW_HIGH - WINDOW_LOW)
    halves = ((mid - low) / (WINDOW_MID - WINDOW_LOW), (high - mid) / (WINDOW_HIGH - WINDOW_MID))
    spread = max(abs(half - centre) for half in halves) / abs(centre)
    return centre, 100 * spread


def candidate_bands(points, bands, count=2, target_ghz=TARGET_GHZ):
    """Bands whose window ends average nearest the target, nearest first, for the vmid runs."""
    def distance(band):
        middle = (points[(band, WINDOW_LOW)][0] + points[(band, WINDOW_HIGH)][0]) / 2
        return abs(middle - target_ghz)
    return sorted(bands, key=distance)[:count]


def nearest_band(points, bands, target_ghz=TARGET_GHZ):
    """Band whose frequency at vmid lies nearest the target, among the bands measured there."""
    measured = [band for band in bands if (band, WINDOW_MID) in points]
    if not measured:
        raise OscillatorError(f"no band has a point at {WINDOW_MID} V")
    return min(measured, key=lambda band: abs(points[(band, WINDOW_MID)][0] - target_ghz))


def vctrl_for(points, band, target_ghz=TARGET_GHZ):
    """vctrl that gives the target in a band, by linear interpolation between the window points.

    Raises when the band does not reach the target inside the window.
    """
    grid = [(vctrl, points[(band, vctrl)][0]) for vctrl in (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH)]
    for (v0, f0), (v1, f1) in zip(grid, grid[1:]):
        if min(f0, f1) <= target_ghz <= max(f0, f1) and f0 != f1:
            return v0 + (target_ghz - f0) * (v1 - v0) / (f1 - f0)
    raise OscillatorError(f"band {band} does not reach {target_ghz} GHz inside the window")


def figures(points):
    """All figures of the oscillator bench, as an ordered list of (name, value)."""
    bands = bands_of(points)
    frequencies = [ghz for ghz, _ in points.values()]
    pairs = [(overlap_pct(points, band, band + 1), band) for band in bands[:-1]]
    worst_overlap, worst_pair = min(pairs)
    band = nearest_band(points, bands)
    centre, spread = kvco(points, band)
    result = [
        ("low_ghz", min(frequencies)),
        ("high_ghz", max(frequencies)),
        ("overlap_pct", worst_overlap),
        ("overlap_worst_band", worst_pair),
        ("band_4g8", band),
        ("kvco_mid_ghz_per_v", centre),
        ("kvco_spread_pct", spread),
        ("vco_power_mw", points[(band, WINDOW_MID)][1]),
    ]
    try:
        result.append(("vctrl_4g8_v", vctrl_for(points, band)))
    except OscillatorError:
        pass
    result += [(f"f_mid_band{index}_ghz", points[(index, WINDOW_MID)][0]) for index in bands
               if (index, WINDOW_MID) in points]
    return result


# COARSE STEPS

def parse_step_points(text):
    """Points of a table of coarse steps as {step: {(band, vctrl): (frequency_ghz, supply_mw)}}.

    Each line holds the step (0 to 3 for hr = 00 to 11) ahead of the fields of parse_points.
    """
    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        step, _, rest = line.partition(" ")
        if step not in ("0", "1", "2", "3"):
            raise OscillatorError(f"line {number}: step '{step}' is not 0, 1, 2 or 3")
        rows.setdefault(int(step), []).append(rest)
    if not rows:
        raise OscillatorError("no points")
    steps = {}
    for step, lines in rows.items():
        try:
            steps[step] = parse_points("\n".join(lines))
        except OscillatorError as error:
            raise OscillatorError(f"step {step}: {error}") from None
    if sorted(steps) != [0, 1, 2, 3]:
        raise OscillatorError(f"steps must be 0 to 3, found {sorted(steps)}")
    for step, points in steps.items():
        for band in END_BANDS:
            for vctrl in (WINDOW_LOW, WINDOW_HIGH):
                if (band, vctrl) not in points:
                    raise OscillatorError(f"step {step} has no point for band {band} at {vctrl} V")
    return steps


def step_range(points):
    """Lowest and highest frequency of a step over its window-end points."""
    frequencies = [ghz for (_, vctrl), (ghz, _) in points.items() if vctrl != WINDOW_MID]
    return min(frequencies), max(frequencies)


def steps_overlap_pct(steps, lower, upper):
    """Shared interval of two steps' frequency ranges as a share of the widest end-band span of either, in %."""
    low_lower, high_lower = step_range(steps[lower])
    low_upper, high_upper = step_range(steps[upper])
    widest = max(span(steps[step], band) for step in (lower, upper) for band in END_BANDS)
    return 100 * (min(high_lower, high_upper) - max(low_lower, low_upper)) / widest


def step_ratio(steps, lower, upper):
    """Geometric mean of f(upper) / f(lower) over the end bands at both window ends."""
    ratios = [steps[upper][(band, vctrl)][0] / steps[lower][(band, vctrl)][0]
              for band in END_BANDS for vctrl in (WINDOW_LOW, WINDOW_HIGH)]
    return math.prod(ratios) ** (1 / len(ratios))


def full_steps(steps):
    """Steps whose table holds every band of band 15's bank at both window ends."""
    full = []
    for step, points in steps.items():
        if all((band, vctrl) in points for band in range(END_BANDS[-1] + 1) for vctrl in (WINDOW_LOW, WINDOW_HIGH)):
            full.append(step)
    return full


def step_figures(steps):
    """Figures over the four coarse steps, as an ordered list of (name, value).

    The least band overlap within a step is given only when every step holds all its bands.
    """
    ranges = [step_range(steps[step]) for step in sorted(steps)]
    pairs = [(steps_overlap_pct(steps, step, step + 1), step) for step in range(3)]
    worst, worst_pair = min(pairs)
    result = [
        ("low_steps_ghz", min(low for low, _ in ranges)),
        ("high_steps_ghz", max(high for _, high in ranges)),
        ("steps_overlap_pct", worst),
        ("steps_overlap_worst_step", worst_pair),
        ("top_ghz", steps[3][(0, WINDOW_LOW)][0]),
    ]
    result += [(f"step_ratio_{STEP_CODES[step]}_{STEP_CODES[step + 1]}", step_ratio(steps, step, step + 1))
               for step in range(3)]
    result += [(f"low_step{STEP_CODES[step]}_ghz", ranges[step][0]) for step in range(4)]
    result += [(f"high_step{STEP_CODES[step]}_ghz", ranges[step][1]) for step in range(4)]
    if full_steps(steps) == [0, 1, 2, 3]:
        within = []
        for step in range(4):
            bands = bands_of({key: value for key, value in steps[step].items() if key[1] != WINDOW_MID})
            within.append(min(overlap_pct(steps[step], band, band + 1) for band in bands[:-1]))
            result.append((f"overlap_step{STEP_CODES[step]}_pct", within[-1]))
        result.insert(2, ("overlap_steps_pct", min(within)))
    return result


def main(argv):
    arguments = argv[1:]
    mode = arguments[0] if arguments[:1] in (["--candidates"], ["--steps"]) else ""
    if mode:
        arguments = arguments[1:]
    if len(arguments) != 1:
        print("usage: python -m altone.oscillator [--candidates | --steps] POINTS", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            text = handle.read()
        if mode == "--steps":
            result = step_figures(parse_step_points(text))
        elif mode == "--candidates":
            points = parse_points(text)
            result = [("candidate_bands", " ".join(str(band) for band in candidate_bands(points, bands_of(points))))]
        else:
            result = figures(parse_points(text))
    except (OSError, OscillatorError) as error:
        print(f"oscillator: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}" if isinstance(value, (int, str)) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
