"""Temperature that the locked loop absorbs in the control window, from vctrl's drift dv/dT = -(df/dT) / Kvco."""

import math
import sys

import numpy as np

from altone.oscillator import (TARGET_GHZ, WINDOW_HIGH, WINDOW_LOW, WINDOW_MID, OscillatorError, nearest_band,
                               parse_points)

WINDOW = (WINDOW_LOW, WINDOW_MID, WINDOW_HIGH)


class WindowError(ValueError):
    """Raised when the two runs cannot give the temperature window."""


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


# DRIFT

def edge_temperature(low_temp, low_ghz, high_temp, high_ghz, target_ghz=TARGET_GHZ):
    """Temperature at which a fixed vctrl gives the target, with f linear in temperature; None if f holds."""
    if high_temp == low_temp:
        raise WindowError("the two runs are at the same temperature")
    rate = (high_ghz - low_ghz) / (high_temp - low_temp)
    if rate == 0:
        return None
    return low_temp + (target_ghz - low_ghz) / rate


def window(points, temp, other_points, other_temp, band, target_ghz=TARGET_GHZ):
    """Drift of the lock point with temperature and the kelvin it takes to reach each window edge.

    points are the osc bench's at the calibration temperature temp, other_points at other_temp.
    The edge figures come from the edges' own frequencies at both temperatures, the linear ones
    from the lock point's dv/dT carried to the edge.
    """
    if not math.isfinite(temp) or not math.isfinite(other_temp) or temp == other_temp:
        raise WindowError(f"temperatures {temp} and {other_temp} C do not give a slope")
    here, there = curve(points, band), curve(other_points, band)
    vctrl = lock_vctrl(here, target_ghz)
    kvco = gain(here, vctrl)
    if not kvco < 0:
        raise WindowError(f"Kvco at the lock point is {kvco:.4g} GHz/V, not negative")
    dfdt = (np.polyval(there, vctrl) - np.polyval(here, vctrl)) / (other_temp - temp)
    dvdt = -dfdt / kvco
    result = {"band": band, "lock_v": vctrl, "kvco_ghz_per_v": kvco, "dfdt_mhz_per_k": 1e3 * dfdt,
              "dvdt_mv_per_k": 1e3 * dvdt}
    warm, cold = math.inf, math.inf
    for name, edge in (("low", WINDOW_LOW), ("high", WINDOW_HIGH)):
        reached = edge_temperature(temp, points[(band, edge)][0], other_temp, other_points[(band, edge)][0],
                                   target_ghz)
        kelvin = math.inf if reached is None else reached - temp
        linear = math.inf if dvdt == 0 else (edge - vctrl) / dvdt
        result[f"edge_{name}_k"] = kelvin
        result[f"linear_{name}_k"] = linear
        if kelvin > 0:
            warm = min(warm, kelvin)
        elif kelvin < 0:
            cold = min(cold, -kelvin)
    result["warmer_k"], result["colder_k"] = warm, cold
    result["warmest_c"], result["coldest_c"] = temp + warm, temp - cold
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
    if len(argv) not in (5, 6):
        print("usage: python -m altone.temperature_window POINTS TEMP OTHER_POINTS OTHER_TEMP [BAND]", file=sys.stderr)
        return 2
    try:
        points, other = read_points(argv[1]), read_points(argv[3])
        temp, other_temp = float(argv[2]), float(argv[4])
        band = int(argv[5]) if len(argv) == 6 else nearest_band(points, sorted({key[0] for key in points}))
        result = window(points, temp, other, other_temp, band)
    except (ValueError, OscillatorError) as error:
        print(f"temperature_window: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
