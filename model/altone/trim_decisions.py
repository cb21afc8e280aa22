"""Comparator decisions of the duty trim at every signed code, from a staircase measured at some codes.

The sense filter settles to the mean of the corrector's output, so at code t the comparator sees
sensed(t) = mean(t) - vdd / 2 against its own threshold, and decides high (duty above 50 %) when
sensed(t) > threshold. The staircase rises with t, so a code that was not measured takes the
decision of its measured neighbours where they agree, and is asked for where they do not.
"""

import argparse
import math
import sys

from altone.measure import MeasureError

CODES = range(-15, 16)


def parse_levels(words):
    """{code: volts} from CODE=VOLTS words."""
    levels = {}
    for word in words:
        code, equals, value = word.partition("=")
        try:
            code, value = int(code), float(value)
        except ValueError:
            raise MeasureError(f"garbled level {word!r}, expected CODE=VOLTS") from None
        if not equals or code not in CODES or not math.isfinite(value):
            raise MeasureError(f"garbled level {word!r}, expected CODE=VOLTS with CODE from -15 to 15")
        if code in levels:
            raise MeasureError(f"code {code} is given twice")
        levels[code] = value
    return levels


def decisions(levels, threshold):
    """{code: True, False or None} at every code, None where the measured codes leave it open."""
    if not levels:
        raise MeasureError("no measured code")
    measured = sorted(levels)
    found = {}
    for code in CODES:
        if code in levels:
            found[code] = levels[code] > threshold
            continue
        below = [other for other in measured if other < code]
        above = [other for other in measured if other > code]
        low = levels[below[-1]] > threshold if below else None
        high = levels[above[0]] > threshold if above else None
        if below and above:
            found[code] = low if low == high else None
        elif below:
            found[code] = True if low else None
        else:
            found[code] = False if high is False else None
    return found


def crossing(levels, threshold, step):
    """Fractional code at which the staircase crosses the threshold, by interpolation between the
    measured codes that bracket it, or by extrapolation with step volts a code from the nearest end."""
    measured = sorted(levels)
    for lower, upper in zip(measured, measured[1:]):
        if levels[lower] <= threshold < levels[upper]:
            return lower + (threshold - levels[lower]) / (levels[upper] - levels[lower]) * (upper - lower)
    if not step > 0:
        raise MeasureError(f"a step of {step} V a code cannot extrapolate the staircase")
    end = measured[0] if threshold < levels[measured[0]] else measured[-1]
    return end + (threshold - levels[end]) / step


def wanted(levels, thresholds, step):
    """Codes still to be measured so that every decision of both searches is settled, nearest the
    crossing of each threshold first."""
    codes = set()
    for threshold in thresholds:
        found = decisions(levels, threshold)
        if all(value is not None for value in found.values()):
            continue
        centre = crossing(levels, threshold, step)
        nearest = max(-15, min(15, math.floor(centre)))
        for code in (nearest, nearest + 1):
            if code in CODES and code not in levels:
                codes.add(code)
        if not codes:
            open_codes = [code for code, value in found.items() if value is None]
            codes.add(min(open_codes, key=lambda code: abs(code - centre)))
    return sorted(codes)


def first_codes(nominal, thresholds, margin=1, shift=0.0):
    """Codes of a seed's first staircase: for each threshold the two codes on either side of where
    it crosses the nominal staircase moved by shift volts, with margin codes more on each side."""
    if len(nominal) < 2:
        raise MeasureError("the nominal staircase needs two codes or more")
    moved = {code: level + shift for code, level in nominal.items()}
    step = (moved[max(moved)] - moved[min(moved)]) / (max(moved) - min(moved))
    codes = set()
    for threshold in thresholds:
        nearest = math.floor(crossing(moved, threshold, step))
        codes.update(code for code in range(nearest - margin, nearest + margin + 2) if code in CODES)
    return sorted(codes)


def bits(found):
    """The decisions as a string of 0 and 1, code -15 first."""
    if any(found[code] is None for code in CODES):
        raise MeasureError("a decision is still open")
    return "".join("1" if found[code] else "0" for code in CODES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decisions of the duty trim from a measured staircase.")
    parser.add_argument("command", choices=["first", "wanted", "bits"])
    parser.add_argument("--threshold", type=float, action="append", required=True,
                        help="comparator threshold in volts of sense less ref, once for each search")
    parser.add_argument("--step", type=float, default=0.0, help="nominal volts a code, to extrapolate")
    parser.add_argument("--margin", type=int, default=1, help="codes beyond each bracketing pair, first run")
    parser.add_argument("--shift", type=float, default=0.0, help="volts by which the seed's staircase lies above the nominal one")
    parser.add_argument("levels", nargs="+", help="CODE=VOLTS, sense less ref at each measured code")
    arguments = parser.parse_args(argv)

    levels = parse_levels(arguments.levels)
    if arguments.command == "first":
        print("codes = " + " ".join(str(code) for code in first_codes(levels, arguments.threshold, arguments.margin, arguments.shift)))
    elif arguments.command == "wanted":
        print("codes = " + " ".join(str(code) for code in wanted(levels, arguments.threshold, arguments.step)))
    else:
        for number, threshold in enumerate(arguments.threshold):
            print(f"decisions{number} = {bits(decisions(levels, threshold))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
