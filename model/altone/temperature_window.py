"""Temperature that the locked loop absorbs in the control window, from vctrl's drift dv/dT = -(df/dT) / Kvco."""

import math
import sys

import numpy as np

from altone.oscillator import (TARGET_GHZ, WINDOW_HIGH, WINDOW_LOW, WINDOW_MID, OscillatorError, nearest_band,
                               parse_points)

WINDOW = (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH)


class WindowError(ValueError):
    """Raised when the runs cannot give the temperature window."""


# BAND CURVE

def curve(points, band):
    """Parabola f(vctrl) in GHz through the band's three window points."""
    missing = [vctrl for vctrl in WINDOW if (band, vctrl) not in points]
    if missing:
        raise WindowError(f"band {band} has no point at {', '.join(f'{vctrl} V' for vctrl in missing)}")
    return np.polyfit(WINDOW, [points[(band, vctrl)][0] for vctrl in WINDOW], 2)


def lock_vctrl(coefficients, target_ghz=TARGET_GHZ):
    """The one vctrl inside the window where the parabola gives the target."""
    shifted = np.array(coefficients, dtype=float)
    shifted[-1] -= target_ghz
    roots = [root.real for root in np.roots(shifted)
             if abs(root.imag) < 1e-12 and WINDOW_LOW - 1e-9 <= root.real <= WINDOW_HIGH + 1e-9]
    if len(roots) != 1:
        raise WindowError(f"the band gives {target_ghz} GHz at {len(roots)} points of the window, not one")
    return float(roots[0])


def gain(coefficients, vctrl):
    """Kvco in GHz/V at vctrl."""
    return float(np.polyval(np.polyder(coefficients), vctrl))


def margins(points, band, target_ghz=TARGET_GHZ):
    """(f(0.15 V) - target, target - f(0.40 V)) in GHz; both are positive while the lock point is inside."""
    for vctrl in (WINDOW_LOW, WINDOW_HIGH):
        if (band, vctrl) not in points:
            raise WindowError(f"band {band} has no point at {vctrl} V")
    return points[(band, WINDOW_LOW)][0] - target_ghz, target_ghz - points[(band, WINDOW_HIGH)][0]


# DRIFT

def edge_crossing(tables, temp, band, direction, target_ghz=TARGET_GHZ):
    """First temperature from temp in direction (+1 warmer, -1 colder) at which the lock point leaves the window.

    Each window edge's frequency is taken as linear in temperature between neighbouring runs, and
    the window is left where either margin falls through zero. Returns (temperature, edge) or
    (None, None) when no run in that direction is outside.
    """
    ordered = sorted((t for t in tables if (t - temp) * direction >= 0), key=lambda t: abs(t - temp))
    previous = margins(tables[temp], band, target_ghz)
    if min(previous) < 0:
        raise WindowError(f"the lock point lies outside the window at the calibration temperature {temp} C")
    for low_temp, high_temp in zip(ordered, ordered[1:]):
        current = margins(tables[high_temp], band, target_ghz)
        crossings = [(low_temp + before / (before - after) * (high_temp - low_temp), edge)
                     for before, after, edge in zip(previous, current, (WINDOW_LOW, WINDOW_HIGH)) if after < 0]
        if crossings:
            return min(crossings, key=lambda crossing: abs(crossing[0] - temp))
        previous = current
    return None, None


def drift(tables, temp, band, target_ghz=TARGET_GHZ):
    """Lock point at the calibration temperature, its drift toward the nearest run on each side, and the window.

    tables maps each run's temperature to its osc points; temp is the calibration temperature.
    """
    if temp not in tables or len(tables) < 2:
        raise WindowError("need the calibration temperature's run and at least one other")
    if not all(math.isfinite(t) for t in tables):
        raise WindowError("temperatures must be finite")
    here = curve(tables[temp], band)
    vctrl = lock_vctrl(here, target_ghz)
    kvco = gain(here, vctrl)
    if not kvco < 0:
        raise WindowError(f"Kvco at the lock point is {kvco:.4g} GHz/V, not negative")
    result = {"band": band, "lock_v": vctrl, "kvco_ghz_per_v": kvco}
    for name, direction in (("warmer", 1), ("colder", -1)):
        side = [t for t in tables if (t - temp) * direction > 0]
        if side:
            nearest = min(side, key=lambda t: abs(t - temp))
            there = curve(tables[nearest], band) if (band, WINDOW_MID) in tables[nearest] else None
            if there is not None:
                dfdt = (np.polyval(there, vctrl) - np.polyval(here, vctrl)) / (nearest - temp)
                result[f"{name}_dfdt_mhz_per_k"] = 1e3 * dfdt
                result[f"{name}_dvdt_mv_per_k"] = -1e3 * dfdt / kvco
        reached, edge = edge_crossing(tables, temp, band, direction, target_ghz)
        farthest = max((t for t in tables if (t - temp) * direction >= 0), key=lambda t: abs(t - temp))
        result[f"{name}_k"] = math.inf if reached is None else abs(reached - temp)
        result[f"{name}_limit_c"] = math.nan if reached is None else reached
        result[f"{name}_edge_v"] = math.nan if edge is None else edge
        result[f"{name}_span_c"] = farthest
    return result


def lock_points(tables, band, target_ghz=TARGET_GHZ):
    """Lock vctrl in the band at each run's temperature.

    None where the target lies outside the window, nan where the run has no vmid point in the band.
    """
    result = {}
    for temp in sorted(tables):
        if min(margins(tables[temp], band, target_ghz)) < 0:
            result[temp] = None
        elif (band, WINDOW_MID) in tables[temp]:
            result[temp] = lock_vctrl(curve(tables[temp], band), target_ghz)
        else:
            result[temp] = math.nan
    return result


# COMMAND

def read_points(path):
    try:
        with open(path) as handle:
            return parse_points(handle.read())
    except OSError as error:
        raise WindowError(f"cannot read {path}: {error}") from None
    except OscillatorError as error:
        raise WindowError(f"{path}: {error}") from None


def main(argv):
    arguments = argv[1:]
    band = None
    if arguments[:1] == ["--band"] and len(arguments) > 1:
        band, arguments = arguments[1], arguments[2:]
    if len(arguments) < 4 or len(arguments) % 2:
        print("usage: python -m altone.temperature_window [--band N] POINTS TEMP POINTS TEMP ...\n"
              "(the first pair is the calibration temperature's run)", file=sys.stderr)
        return 2
    try:
        tables = {}
        for path, text in zip(arguments[::2], arguments[1::2]):
            temp = float(text)
            if temp in tables:
                raise WindowError(f"two runs at {temp} C")
            tables[temp] = read_points(path)
        temp = float(arguments[1])
        band = int(band) if band is not None else nearest_band(tables[temp], sorted({key[0] for key in tables[temp]}))
        result = drift(tables, temp, band)
        points = lock_points(tables, band)
    except (ValueError, OscillatorError) as error:
        print(f"temperature_window: {error}", file=sys.stderr)
        return 1
    for other, vctrl in points.items():
        print(f"# band {band} at {other:g} C: " + ("4.8 GHz outside the window" if vctrl is None
                                                    else f"lock at {vctrl:.4f} V"))
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
