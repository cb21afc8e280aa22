"""Oscillator gain at the lock voltage: the slope b of the least-squares parabola

    f = a + b (v - v0) + c (v - v0)^2

through the points of one band, or of the line through them when there are only two.

    python -m altone.gain_fit V0 V1 F1 V2 F2 ...
"""

import sys

import numpy as np


class FitError(ValueError):
    """Raised when the points cannot give a slope."""


def slope_at(vctrl, frequency, v0):
    vctrl = np.asarray(vctrl, dtype=float) - v0
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.shape != frequency.shape or vctrl.size < 2:
        raise FitError("at least two points of equal voltage and frequency lists are needed")
    if not np.all(np.isfinite(vctrl)) or not np.all(np.isfinite(frequency)):
        raise FitError("the points must be finite")
    distinct = np.unique(np.round(vctrl, 9)).size
    if distinct < 2:
        raise FitError("the points must lie at two voltages or more")
    order = 2 if distinct >= 3 else 1
    return float(np.polyfit(vctrl, frequency, order)[-2])


def main(arguments):
    if len(arguments) < 5 or len(arguments) % 2 == 0:
        raise SystemExit("usage: python -m altone.gain_fit V0 V1 F1 V2 F2 ...")
    try:
        numbers = [float(word) for word in arguments]
        slope = slope_at(numbers[1::2], numbers[2::2], numbers[0])
    except ValueError as error:
        raise SystemExit(f"gain fit: {error}") from None
    print(f"kvco_hz_per_v = {slope:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
