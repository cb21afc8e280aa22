import numpy as np
import pytest

from altone import measure

PERIOD = 1 / 300e6


def square(frequency, duty=0.5, delay=0.0, stop=20e-9, step=1e-12, high=0.7):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < duty) & (time >= delay), high, 0.0)


# EDGES

def test_crossings_rising_and_falling_are_not_swapped():
    time, value = square(1e9, duty=0.3, delay=0.25e-9)
    rising = measure.crossings(time, value, 0.35, rising=True)
    falling = measure.crossings(time, value, 0.35, rising=False)
    assert rising[0] == pytest.approx(0.25e-9, abs=1.5e-12)
    assert falling[0] == pytest.approx(0.55e-9, abs=1.5e-12)


def test_crossings_interpolate_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25) == pytest.approx([1.25])


def test_frequency_known_answer():
    time, value = square(4.8e9)
    edges = measure.crossings(time, value, 0.35)
    assert measure.frequency(edges, skip=2) == pytest.approx(4.8e9, rel=1e-3)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


def test_crossings_reject_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# PHASE ERROR

def test_phase_error_sign_late_feedback_is_positive():
    reference = np.arange(10) * PERIOD + 1e-9
    errors, counts = measure.phase_errors(reference, reference + 30e-12, PERIOD)
    assert np.all(counts == 1)
    assert errors == pytest.approx(np.full(10, 30e-12))
    errors, _ = measure.phase_errors(reference, reference - 30e-12, PERIOD)
    assert errors == pytest.approx(np.full(10, -30e-12))


def test_phase_error_counts_missing_and_extra_edges():
    reference = np.arange(6) * PERIOD + 1e-9
    feedback = np.delete(reference, 2) + 5e-12
    feedback = np.append(feedback, reference[4] + 1e-9)
    errors, counts = measure.phase_errors(reference, np.sort(feedback), PERIOD)
    assert list(counts) == [1, 1, 0, 1, 2, 1]
    assert np.isnan(errors[2])
    assert errors[4] == pytest.approx(5e-12)


def test_phase_error_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], PERIOD)


# LOCK

def settling(cycles=60, start=100e-12, decay=0.8, final=-3e-12):
    return final + (start - final) * decay ** np.arange(cycles)


def test_locked_cycles_counts_only_the_settled_tail():
    errors = settling()
    counts = np.ones(errors.size, dtype=int)
    expected = int(np.count_nonzero(np.abs(errors - errors[-8:].mean()) <= 10e-12))
    assert measure.locked_cycles(errors, counts, 10e-12) == expected
    assert 40 < expected < 60


def test_locked_cycles_stop_at_a_slipped_cycle():
    errors = np.full(50, 2e-12)
    counts = np.ones(50, dtype=int)
    counts[39] = 2
    assert measure.locked_cycles(errors, counts, 10e-12) == 10
    counts[39] = 1
    errors[44] = 30e-12
    assert measure.locked_cycles(errors, counts, 10e-12) == 5


def test_locked_cycles_zero_when_the_end_is_not_locked():
    errors = np.full(50, 2e-12)
    counts = np.ones(50, dtype=int)
    counts[-1] = 0
    errors[-1] = np.nan
    assert measure.locked_cycles(errors, counts, 10e-12) == 0


def test_static_error_known_answer_and_sign():
    errors = np.concatenate([np.full(20, 50e-12), np.full(8, -12e-12)])
    assert measure.static_error(errors) == pytest.approx(-12e-12)
    assert measure.static_error(-errors) == pytest.approx(12e-12)


# POWER

def test_average_power_from_supply_current():
    time = np.linspace(0, 10e-9, 1001)
    current = -2e-3 * (1 + np.sin(2 * np.pi * 1e9 * time))
    assert measure.average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-3)


def test_average_power_window_outside_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros(11), 0.7, 5e-9, 20e-9)


# FILES

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0, 1e-9, 5)
    rows = np.column_stack([time, time * 2, time, time * 3])
    np.savetxt(path, rows)
    columns = measure.read_wrdata(path, ["a", "b"])
    assert columns["b"] == pytest.approx(time * 3)
    assert columns["time"] == pytest.approx(time)


def test_read_wrdata_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-12 nonsense 1e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    np.savetxt(path, np.zeros((5, 3)))
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
