"""Linear phase-error response of the closed loop to a phase step and to a frequency offset."""

import math
import sys

import numpy as np
from scipy.linalg import expm
from scipy.signal import tf2ss

from altone.loopfilter import LoopFilter

DIVIDE = 16
REFERENCE = 300e6
PADE_ORDER = 4
GRID = 0.1e-9            # settling search step
HORIZON = 5e-6           # settling search length
TAIL = 0.1               # share of the horizon that must be quiet


class ModelError(ValueError):
    """Raised when the loop has no answer to give, such as a loop that never settles."""


# OPEN LOOP

def open_loop(s, icp, kvco, loop_filter, divide=DIVIDE, reference=REFERENCE):
    """Loop gain with the exact sampling delay of half a reference period."""
    s = np.asarray(s, dtype=complex)
    gain = icp * abs(kvco) / divide
    return gain * loop_filter.transimpedance(s) / s * np.exp(-s / (2 * reference))


# CLOSED LOOP

def _polynomials(loop_filter, reference):
    """Z(s) = (1 + s r1 c1) / (s C D(s)) as (zero, D, C) with s in units of the reference frequency.

    D is scaled to D(0) = 1 and C is the total capacitance. Working in reference periods keeps
    every coefficient near unity, which the state matrices need.
    """
    period = 1 / reference
    f = loop_filter
    zero = np.array([f.r1 * f.c1 / period, 1.0])
    pole = np.array([f.r3 * f.c3 / period, 1.0])
    shunt = np.polyadd(f.c2 * pole, [f.c3])
    capacitance = np.polyadd(f.c1 * pole, np.polymul(shunt, zero))
    return zero, capacitance / capacitance[-1], capacitance[-1]


def _pade_delay(delay, order):
    """Numerator and denominator of the diagonal Pade approximant of exp(-s delay)."""
    weights = [math.factorial(2 * order - k) * math.factorial(order)
               / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k)) for k in range(order + 1)]
    denominator = np.array([w * delay ** k for k, w in enumerate(weights)])[::-1]
    numerator = np.array([w * (-delay) ** k for k, w in enumerate(weights)])[::-1]
    return numerator, denominator


def _error_system(icp, kvco, loop_filter, divide, reference, order):
    """State matrices (A, B, C) of the error after a unit step, the impulse response of 1 / (s (1 + L(s))).

    Time runs in reference periods.
    """
    if icp < 0 or divide <= 0 or reference <= 0:
        raise ModelError("icp must not be negative, divide and reference must be positive")
    if order < 1:
        raise ModelError("the Pade order must be one or more")
    zero, shape, total = _polynomials(loop_filter, reference)
    gain = icp * abs(kvco) / divide / (total * reference ** 2)

    # delay of half a period, exp(-x / 2) with x = s / reference
    delay_numerator, delay_denominator = _pade_delay(0.5, order)

    # E(s) / S = s D Q / (s^2 D Q + g (1 + s r1 c1) P)
    forward = np.polymul(np.polymul([1.0, 0.0], shape), delay_denominator)
    feedback = gain * np.polymul(zero, delay_numerator)
    denominator = np.polyadd(np.polymul([1.0, 0.0], forward), feedback)
    a, b, c, _ = tf2ss(forward, denominator)
    return a, b[:, 0], c[0]


def error_response(times, step, icp, kvco, loop_filter, divide=DIVIDE, reference=REFERENCE, order=PADE_ORDER):
    """Phase error (s) at the given times (s, from 0) after a phase step at t = 0."""
    times = np.asarray(times, dtype=float)
    if np.any(times < 0) or not np.all(np.isfinite(times)):
        raise ModelError("times must be finite and not negative")
    a, b, c = _error_system(icp, kvco, loop_filter, divide, reference, order)

    # march through the sorted times, reusing the transition while the spacing holds
    sequence = np.argsort(times.ravel(), kind="stable")
    intervals = np.diff(times.ravel()[sequence], prepend=0.0) * reference
    errors = np.empty(times.size)
    state, spacing, transition = b, None, None
    with np.errstate(over="ignore", invalid="ignore"):
        for index, interval in zip(sequence, intervals):
            if spacing is None or abs(interval - spacing) > 1e-9 * spacing:
                spacing, transition = interval, expm(a * interval)
            state = transition @ state
            errors[index] = c @ state
    return step * errors.reshape(times.shape)


def drift_response(times, drift, icp, kvco, loop_filter, divide=DIVIDE, reference=REFERENCE, order=PADE_ORDER):
    """Phase error (s) at the given times (s, from 0) of a feedback period off by drift (s a reference cycle).

    The open loop's error would grow by drift every cycle, a ramp whose closed-loop error is the
    integral of the step response. The integral comes from the exponential of the system bordered
    by its input, which holds for a loop without gain as well.
    """
    times = np.asarray(times, dtype=float)
    if np.any(times < 0) or not np.all(np.isfinite(times)):
        raise ModelError("times must be finite and not negative")
    a, b, c = _error_system(icp, kvco, loop_filter, divide, reference, order)
    size = a.shape[0]
    bordered = np.zeros((size + 1, size + 1))
    bordered[:size, :size] = a
    bordered[:size, size] = b
    errors = np.empty(times.size)
    with np.errstate(over="ignore", invalid="ignore"):
        for index, time in enumerate(times.ravel()):
            integral = expm(bordered * time * reference)[:size, size]
            errors[index] = c @ integral
    return drift * errors.reshape(times.shape)


def cycle_response(cycles, step, icp, kvco, loop_filter, divide=DIVIDE, reference=REFERENCE, drift=0.0):
    """Phase error at the reference edges t = k / reference, k = 0 .. cycles - 1, after a step at t = 0.

    A non-zero drift (s a reference cycle) adds the error of a feedback period off by that much.
    """
    """Phase error at the reference edges t = k / reference, k = 0 .. cycles - 1, after a step at t = 0."""
    if cycles < 1:
        raise ModelError("at least one cycle is needed")
    times = np.arange(int(cycles)) / reference
    errors = error_response(times, step, icp, kvco, loop_filter, divide, reference)
    if drift:
        errors = errors + drift_response(times, drift, icp, kvco, loop_filter, divide, reference)
    return errors


# SETTLING

def _settle(step, tolerance, icp, kvco, loop_filter, divide, reference, horizon):
    """Settling time and the error on the search grid."""
    if not tolerance > 0 or not horizon > 0:
        raise ModelError("tolerance and horizon must be positive")
    times = np.arange(int(np.ceil(horizon / GRID)) + 1) * GRID
    errors = error_response(times, step, icp, kvco, loop_filter, divide, reference)

    # an overflowed error is nan or inf here and counts as outside the band
    outside = np.nonzero(~(np.abs(errors) <= tolerance))[0]
    if outside.size == 0:
        return 0.0, errors
    last = times[outside[-1]]
    if last > (1 - TAIL) * horizon:
        raise ModelError(f"the error is still over {tolerance:g} s at {last:g} s, near the {horizon:g} s horizon")
    return float(last), errors


def settling_time(step, tolerance, icp, kvco, loop_filter, divide=DIVIDE, reference=REFERENCE, horizon=HORIZON):
    """Last time (s) at which the error after the step lies outside +-tolerance."""
    return _settle(step, tolerance, icp, kvco, loop_filter, divide, reference, horizon)[0]


def undershoot(errors, step):
    """Furthest excursion of the error past zero, signed as the error (0 if it never crosses)."""
    sign = np.sign(step)
    return float(sign * min(0.0, np.min(sign * np.asarray(errors))))


# COMMAND LINE

USAGE = "usage: python -m altone.loop_response ICP KVCO RSCALE CSCALE STEP TOLERANCE (A, Hz/V, -, -, s, s)"


def main(arguments):
    if len(arguments) != 6:
        raise SystemExit(USAGE)
    try:
        icp, kvco, rscale, cscale, step, tolerance = (float(argument) for argument in arguments)
    except ValueError as error:
        raise SystemExit(f"loop_response: {error}\n{USAGE}") from None
    if not np.all(np.isfinite([icp, kvco, rscale, cscale, step, tolerance])) or rscale <= 0 or cscale <= 0:
        raise SystemExit(f"loop_response: arguments must be finite and the scales positive\n{USAGE}")
    loop_filter = LoopFilter().scaled(rscale, cscale)
    try:
        settle, errors = _settle(step, tolerance, icp, kvco, loop_filter, DIVIDE, REFERENCE, HORIZON)
    except ModelError as error:
        raise SystemExit(f"loop_response: {error}") from None
    print(f"settle_s = {settle:.6g}")
    print(f"undershoot_s = {undershoot(errors, step):.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
