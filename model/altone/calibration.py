"""Gain calibration: icp code from three clk4 counts at vmid - 60 mV, vmid and vmid + 60 mV.

Each count is of clk4 (oscillator / 4) over 512 reference cycles, taken after a 64-cycle settle
wait: c_low at kv1 (vmid - 60 mV), c_high at kv0 (vmid + 60 mV) and c_mid at vmid. The target
count is T = 128 N (2048 at N = 16, 4.8 GHz). In steps of 60 mV from vmid the parabola through
the counts and the chord's lock point x1 are

    D = c_low - c_high,   k = c_low + c_high - 2 c_mid,   e = c_mid - T,
    c(x) = c_mid - D x / 2 + k x^2 / 2,   x1 = 2 e / D,

and the slope over the full 120 mV span at a point x is D - 2 k x. The point x1 is one Newton
step from vmid, and it falls short of the root where the ring bends strongly (fast_cold,
see the failure note "Loop gain after the three-count calibration at fast_cold"). The rule takes
the slope after a second step,

    x2 = x1 + k x1^2 / (D - 2 k x1),   D_lock = D - 2 k x2.

The logic holds every term as an integer by carrying

    Q = D^2 - 4 k e,   R = Q^2 - 8 k^2 e^2 = D Q D_lock,

so the code, round(38.4 N / D_lock) - 3 with Icp = 15 uA + 5 uA code, is

    code = floor((384 N D Q + 5 R) / (10 R)) - 3.

cal_fail is set, with the code clamped to 0 or 15, when

    D <= 0, Q <= 0 or R <= 0                   (code 15)
    8 |k e| > D^2                              (|2 k x1| above D / 2, code kept)
    code < 0 or code > 15                      (D_lock outside the table)

With no curvature (k = 0) the rule is the chord's, floor((384 N + 5 D) / (10 D)) - 3, which
icp_code gives. The design loop (30 uA at -2.0 GHz/V, N = 16, 120 mV span) gives D = 102.4 and
code 3. Each count can be one clk4 edge above or below its true value, because the enable is
synchronised into clk4 at both ends of the window.
"""

import sys

WINDOW = 512
SETTLE = 64
COUNTS = 3
STEP_V = 0.12                # full span, vmid - 60 mV to vmid + 60 mV
REFERENCE_HZ = 300e6
DESIGN_ICP_A = 30e-6
DESIGN_KVCO_HZ_PER_V = -2.0e9
DESIGN_N = 16
CODES = 16
COUNT_BITS = 12
QUOTIENT_LIMIT = 19          # the divider in the logic stops one past the table


def count(frequency_hz, window=WINDOW, reference_hz=REFERENCE_HZ):
    """Rising clk4 edges in one window: the counter sees the oscillator over four."""
    if frequency_hz <= 0:
        raise ValueError("oscillator frequency must be positive")
    return int(frequency_hz / 4 * window / reference_hz)


def target_count(n, window=WINDOW):
    return window // 4 * n


def design_difference(window=WINDOW):
    return window * abs(DESIGN_KVCO_HZ_PER_V) * STEP_V / (4 * REFERENCE_HZ)


def _whole(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{what} {value} outside {low} to {high}")
    return value


def terms(count_low, count_mid, count_high, n, window=WINDOW):
    """(D, k, e, Q) of the three counts, as the logic holds them."""
    if window % 4:
        raise ValueError("the window must be a multiple of 4 reference cycles")
    top = (1 << COUNT_BITS) - 1
    low = _whole(count_low, "count_low", 0, top)
    mid = _whole(count_mid, "count_mid", 0, top)
    high = _whole(count_high, "count_high", 0, top)
    n = _whole(n, "N", 1, 31)
    chord = low - high
    curvature = low + high - 2 * mid
    offset = mid - target_count(n, window)
    return chord, curvature, offset, chord * chord - 4 * curvature * offset


def _code(chord, span, n, window):
    """(code, cal_fail) from D and Q > 0 by the logic's division."""
    quotient = min((3 * window // 4 * n * chord + 5 * span) // (10 * span), QUOTIENT_LIMIT)
    if quotient < 3:
        return 0, True
    if quotient == QUOTIENT_LIMIT:
        return CODES - 1, True
    return quotient - 3, False


def second_span(curvature, offset, span):
    """R = Q^2 - 8 k^2 e^2, the slope after the second Newton step times D Q."""
    return span * span - 8 * (curvature * offset) ** 2


def icp_code_from_counts(count_low, count_mid, count_high, n, window=WINDOW):
    """(code, cal_fail) exactly as the logic computes it."""
    chord, curvature, offset, span = terms(count_low, count_mid, count_high, n, window)
    second = second_span(curvature, offset, span)
    if chord <= 0 or span <= 0 or second <= 0:
        return CODES - 1, True
    code, failed = _code(chord * span, second, n, window)
    return code, failed or 8 * abs(curvature * offset) > chord * chord


def _steps(count_low, count_mid, count_high, n, window):
    chord, curvature, offset, span = terms(count_low, count_mid, count_high, n, window)
    if chord <= 0 or span <= 0:
        raise ValueError(f"no lock point with a chord of {chord} and Q of {span}")
    return chord, curvature, offset, span


def slope_counts(count_low, count_mid, count_high, n, window=WINDOW):
    """D_lock, the count difference over the full span after the second Newton step."""
    chord, curvature, offset, span = _steps(count_low, count_mid, count_high, n, window)
    return second_span(curvature, offset, span) / (chord * span)


def lock_point_steps(count_low, count_mid, count_high, n, window=WINDOW):
    """x2, the lock point in 60 mV steps from vmid after the second Newton step (positive above vmid)."""
    chord, curvature, offset, span = _steps(count_low, count_mid, count_high, n, window)
    return 2 * offset * (chord * chord - 2 * curvature * offset) / (chord * span)


def icp_code(difference, n, window=WINDOW):
    """(code, cal_fail) of the chord alone, the rule with no curvature."""
    difference = int(difference)
    n = int(n)
    if window % 4:
        raise ValueError("the window must be a multiple of 4 reference cycles")
    if difference <= 0:
        return CODES - 1, True
    return _code(difference, difference * difference, n, window)


def icp_amps(code):
    return 15e-6 + 5e-6 * code


def main(argv):
    if len(argv) == 2:
        difference, n = int(argv[0]), int(argv[1])
        code, failed = icp_code(difference, n)
        print(f"window = {WINDOW}")
        print(f"icp_code = {code}")
        print(f"cal_fail = {int(failed)}")
        print("note: chord rule, no curvature")
        return
    if len(argv) != 4:
        raise SystemExit("usage: python -m altone.calibration COUNT_LOW COUNT_MID COUNT_HIGH N")
    low, mid, high, n = (int(value) for value in argv)
    code, failed = icp_code_from_counts(low, mid, high, n)
    print(f"window = {WINDOW}")
    print(f"icp_code = {code}")
    print(f"cal_fail = {int(failed)}")
    if low - high > 0 and terms(low, mid, high, n)[3] > 0:
        print(f"slope_counts = {slope_counts(low, mid, high, n):.4f}")
        print(f"lock_point_steps = {lock_point_steps(low, mid, high, n):.4f}")
    else:
        print("slope_counts = nan")
        print("lock_point_steps = nan")


if __name__ == "__main__":
    main(sys.argv[1:])
