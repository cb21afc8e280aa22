"""Lock time from reset: the sequencer's windows in reference cycles plus the loop's settling.

    t_lock = (bias + (1 + s) 5 (band settle + 256) + 3 (64 + 512) + stop + division
              + 4 x 64 + 4096) / f_ref + t_settle

with s the coarse steps taken, each of which repeats the band search, and 4096 the proof of lock
(the accumulated edge difference held within one) that the trim and READY wait for.

The loop closes with vctrl at vmid, so it starts with a frequency error of Kvco (vmid - vlock) and
any phase error up to half a reference period. t_settle is the last time the model's error lies
more than 1 ps from zero, for either sign of the phase error. The windows are added one after
the other, although the lock detector's windows start when the loop closes, so the figure is
on the long side by up to four windows.
"""

import numpy as np

from altone import calibration, loop_response

BIAS_CYCLES = 150
BAND_WINDOWS = 5             # four binary steps and the neighbour
BAND_WINDOW = 256
BAND_SETTLE = 4              # cycles after each band change
CAL_WINDOWS = calibration.COUNTS
CAL_WINDOW = calibration.WINDOW
CAL_SETTLE = calibration.SETTLE
CAL_STOP = 8                 # counter stopped before its last read
CAL_DIVISION = 3 + calibration.QUOTIENT_LIMIT   # products, check and the longest division
LOCK_WINDOWS = 4
LOCK_WINDOW = 64
PROOF_CYCLES = 4096
COARSE_STEPS_MOST = 3        # hr moves one way from the nominal step, at most to an end
TOLERANCE = 1e-12
GRID = 0.1e-9
HORIZON = 8e-6


def search_cycles(coarse_steps=0):
    """Band search cycles, each coarse step taken repeating the whole search."""
    if isinstance(coarse_steps, bool) or not isinstance(coarse_steps, int):
        raise ValueError(f"coarse steps must be a whole number, not {coarse_steps!r}")
    if not 0 <= coarse_steps <= COARSE_STEPS_MOST:
        raise ValueError(f"{coarse_steps} coarse steps outside 0 to {COARSE_STEPS_MOST}")
    return (1 + coarse_steps) * BAND_WINDOWS * (BAND_SETTLE + BAND_WINDOW)


def calibration_cycles():
    return CAL_WINDOWS * (CAL_SETTLE + CAL_WINDOW) + CAL_STOP + CAL_DIVISION


def sequence_cycles(coarse_steps=0):
    """Reference cycles of the sequencer from reset to the end of the proof, loop settling left out."""
    return (BIAS_CYCLES + search_cycles(coarse_steps) + calibration_cycles() + LOCK_WINDOWS * LOCK_WINDOW
            + PROOF_CYCLES)


def closing_error(loop, frequency_error, phase_error, times):
    """Timing error at the detector after the loop closes with the given errors.

    frequency_error is the oscillator's fractional error; it ramps the feedback edges early, so the
    error it adds is the integral of the unit phase-step response.
    """
    unit = loop_response.error_response(times, 1.0, loop.icp, loop.kvco, loop.loop_filter, loop.n, loop.f_ref)
    ramp = np.concatenate(([0.0], np.cumsum(0.5 * (unit[1:] + unit[:-1]) * np.diff(times))))
    return phase_error * unit - frequency_error * ramp


def settling_time(loop, frequency_error, phase_error, tolerance=TOLERANCE, horizon=HORIZON):
    times = np.arange(int(np.ceil(horizon / GRID)) + 1) * GRID
    errors = closing_error(loop, frequency_error, phase_error, times)
    outside = np.nonzero(~(np.abs(errors) <= tolerance))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] >= times.size - 1 - times.size // 10:
        raise loop_response.ModelError(f"the loop has not settled within {tolerance:g} s at {horizon:g} s")
    return float(times[outside[-1]])


def worst_settling(loop, frequency_error, tolerance=TOLERANCE):
    """Settling time for the worse sign of a half-period phase error."""
    half = 0.5 / loop.f_ref
    return max(settling_time(loop, frequency_error, sign * half, tolerance) for sign in (1, -1))


def lock_time_s(parameters, loop, coarse_steps=0):
    frequency_error = parameters.kvco_hz_per_v * (parameters.vmid_v - parameters.vlock_v) / parameters.fvco_hz
    return sequence_cycles(coarse_steps) / parameters.f_ref_hz + worst_settling(loop, frequency_error)
