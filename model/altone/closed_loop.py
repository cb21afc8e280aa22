"""Closed-loop phase transfer T = L / (1 + L), its -3 dB bandwidth and the phase margin of L."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from altone import calibration
from altone.loop_response import open_loop
from altone.loopfilter import LoopFilter

SEARCH = (1e4, 3e9)      # frequency span searched for crossings
POINTS = 2000


class LoopError(ValueError):
    """Raised when the loop has no crossing to report."""


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float                  # Hz/V, negative for this ring
    loop_filter: LoopFilter
    n: int
    f_ref: float

    def gain(self, f):
        """L(j 2 pi f) = Icp Kvco Z / (2 pi N s) with half a reference period of delay."""
        return open_loop(2j * np.pi * np.asarray(f, dtype=float), self.icp, self.kvco, self.loop_filter,
                         self.n, self.f_ref)

    def transfer(self, f):
        """T = L / (1 + L), output phase over N times input phase."""
        gain = self.gain(f)
        return gain / (1 + gain)

    def error(self, f):
        """1 / (1 + L), the share of the oscillator's own phase that reaches the output."""
        return 1 / (1 + self.gain(f))


def phase_of_gain(loop, f):
    """Phase of L in degrees, summed from its factors so that it never wraps."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    network = loop.loop_filter
    divider = 1 / (1 + s * network.r3 * network.c3)
    radians = (np.angle(network.input_impedance(s)) + np.angle(divider) - np.pi / 2
               - s.imag / (2 * loop.f_ref))
    return np.degrees(radians)


def _last_crossing(function, what):
    grid = np.geomspace(*SEARCH, POINTS)
    values = function(grid)
    above = np.nonzero(values > 0)[0]
    if above.size == 0 or above[-1] == grid.size - 1:
        raise LoopError(f"no {what} between {SEARCH[0]:g} and {SEARCH[1]:g} Hz")
    index = above[-1]
    return brentq(lambda f: float(function(f)), grid[index], grid[index + 1], xtol=1e-3, rtol=1e-10)


def bandwidth_hz(loop):
    """Highest frequency at which |T| is still 1/sqrt(2)."""
    return _last_crossing(lambda f: np.abs(loop.transfer(f)) ** 2 - 0.5, "-3 dB point")


def crossover_hz(loop):
    return _last_crossing(lambda f: np.abs(loop.gain(f)) - 1.0, "unity-gain crossing")


def phase_margin_deg(loop):
    return 180.0 + float(phase_of_gain(loop, crossover_hz(loop)))


# OVER N

def calibrated_loop(parameters, n, icp_scale=1.0):
    """Loop at divide ratio n with the icp code that the gain calibration picks there.

    The Kvco and counts measured at n serve where the bench gave them, those of the lock point
    elsewhere. Counts taken at another ratio are moved by the difference of the two target counts,
    so the rule sees the same chord, curvature and lock point at n. icp_scale multiplies every
    pump current, as a mismatched bias and pump would. Returns the loop, the code, cal_fail and
    whether n had its own measurement.
    """
    point = parameters.point(n)
    measured = point is not None
    if not measured:
        point = parameters.point(parameters.n)
    shift = calibration.target_count(n) - calibration.target_count(point.n)
    code, failed = calibration.icp_code_from_counts(*(count + shift for count in point.cal_counts), n)
    loop = Loop(icp_scale * float(parameters.icp_table_a[code]), point.kvco_hz_per_v, parameters.filter, n,
                parameters.f_ref_hz)
    return loop, code, failed, measured


def over_n(parameters, ratios, icp_scale=1.0):
    """{n: (bandwidth Hz, phase margin deg, code, cal_fail, measured)} over the given ratios."""
    rows = {}
    for n in ratios:
        loop, code, failed, measured = calibrated_loop(parameters, n, icp_scale)
        rows[n] = (bandwidth_hz(loop), phase_margin_deg(loop), code, failed, measured)
    return rows


def nearer_limit(low, high, lower_limit, upper_limit):
    """The one of the lowest and highest value that lies nearer its own limit (lowest on a tie).

    Margins are in the unit of the limits, and a value beyond its limit has a negative margin.
    """
    if not low <= high:
        raise ValueError(f"lowest value {low} lies above the highest {high}")
    return low if low - lower_limit <= upper_limit - high else high
