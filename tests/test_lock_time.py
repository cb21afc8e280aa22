import numpy as np
import pytest

from altone import lock_time, loop_response
from altone.closed_loop import Loop
from altone.loopfilter import LoopFilter

LOOP = Loop(30e-6, -2.0e9, LoopFilter(), 16, 300e6)


def test_sequence_cycles():
    assert lock_time.search_cycles() == 5 * (4 + 256) == 1300
    assert lock_time.calibration_cycles() == 3 * (64 + 512) + 8 + 22 == 1758
    assert lock_time.sequence_cycles() == 150 + 1300 + 1758 + 4 * 64 + 4096 == 7560


def test_each_coarse_step_repeats_the_search():
    assert lock_time.sequence_cycles(1) - lock_time.sequence_cycles(0) == 1300
    assert lock_time.sequence_cycles(2) == 7560 + 2600
    assert lock_time.sequence_cycles(3) / 300e6 == pytest.approx(38.2e-6, abs=0.1e-6)
    for bad in (-1, 4, 1.5, True, "1"):
        with pytest.raises(ValueError):
            lock_time.sequence_cycles(bad)


class Parameters:
    kvco_hz_per_v = -2.0e9
    vmid_v = 0.275
    vlock_v = 0.275
    fvco_hz = 4.8e9
    f_ref_hz = 300e6


def test_lock_time_adds_the_steps_taken():
    base = lock_time.lock_time_s(Parameters(), LOOP)
    assert base == pytest.approx(7560 / 300e6 + lock_time.worst_settling(LOOP, 0.0))
    assert base == pytest.approx(25.8e-6, abs=0.2e-6)
    assert lock_time.lock_time_s(Parameters(), LOOP, 2) - base == pytest.approx(2600 / 300e6)


def test_phase_step_alone_matches_the_loop_response():
    step = 100e-12
    expected = loop_response.settling_time(step, 1e-12, LOOP.icp, LOOP.kvco, LOOP.loop_filter)
    assert lock_time.settling_time(LOOP, 0.0, step) == pytest.approx(expected, abs=0.2e-9)


def test_fast_oscillator_pulls_the_edges_early():
    times = np.arange(11) * 0.1e-9
    error = lock_time.closing_error(LOOP, 1e-3, 0.0, times)
    assert error[1:] == pytest.approx(-1e-3 * times[1:], rel=0.01)
    late = lock_time.closing_error(LOOP, 1e-3, 0.0, np.arange(40001) * 0.1e-9)
    assert abs(late[-1]) < 1e-15


def test_worst_sign_is_taken_in_both_orders():
    times = [lock_time.settling_time(LOOP, 0.01, sign * 0.5 / 300e6) for sign in (1, -1)]
    assert times[0] != pytest.approx(times[1], rel=0.01)
    assert lock_time.worst_settling(LOOP, 0.01) == max(times)
    mirrored = [lock_time.settling_time(LOOP, -0.01, sign * 0.5 / 300e6) for sign in (1, -1)]
    assert mirrored == pytest.approx(times[::-1])
    assert lock_time.worst_settling(LOOP, -0.01) == max(times)


def test_unsettled_loop_fails():
    with pytest.raises(loop_response.ModelError):
        lock_time.settling_time(Loop(1e-9, -2.0e9, LoopFilter(), 16, 300e6), 0.0, 1e-9, horizon=1e-6)
