"""Gain calibration: icp code from the clk4 count difference at vmid +- 60 mV.

D = count(kv1) - count(kv0), each over 512 reference cycles of clk4 (oscillator / 4).
The design loop (30 uA at -2.0 GHz/V, N = 16, 120 mV step) gives D = 102.4, and

    code = round(38.4 N / D) - 3 = floor((384 N + 5 D) / (10 D)) - 3,   Icp = 15 uA + 5 uA code.

Each count can be one clk4 edge above or below the true count, so D is within two counts of its
true value, 4.0 % of the 49.7 counts at -0.97 GHz/V.
"""

import sys

WINDOW = 512
SETTLE = 64
STEP_V = 0.12
REFERENCE_HZ = 300e6
DESIGN_ICP_A = 30e-6
DESIGN_KVCO_HZ_PER_V = -2.0e9
DESIGN_N = 16
CODES = 16


def count(frequency_hz, window=WINDOW, reference_hz=REFERENCE_HZ):
    """Rising clk4 edges in one window: the counter sees the oscillator over four."""
    if frequency_hz <= 0:
        raise ValueError("oscillator frequency must be positive")
    return int(frequency_hz / 4 * window / reference_hz)


def design_difference(window=WINDOW):
    return window * abs(DESIGN_KVCO_HZ_PER_V) * STEP_V / (4 * REFERENCE_HZ)


def icp_code(difference, n, window=WINDOW):
    """(code, cal_fail) exactly as the logic computes it."""
    difference = int(difference)
    n = int(n)
    if window % 4:
        raise ValueError("the window must be a multiple of 4 reference cycles")
    if difference <= 0:
        return CODES - 1, True
    code = (3 * window // 4 * n + 5 * difference) // (10 * difference) - 3
    if code < 0:
        return 0, True
    if code > CODES - 1:
        return CODES - 1, True
    return code, False


def icp_amps(code):
    return 15e-6 + 5e-6 * code


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python -m altone.calibration DIFFERENCE N")
    code, failed = icp_code(int(argv[0]), int(argv[1]))
    print(f"window = {WINDOW}")
    print(f"icp_code = {code}")
    print(f"cal_fail = {int(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
