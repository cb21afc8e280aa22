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

STEP = 100e-12


def settled_run(cycles=60, static=30e-12, dither=0.1e-12, ramp=20):
    """The step falls off linearly over ramp cycles onto the static error, which then dithers by +-dither."""
    k = np.arange(cycles)
    errors = static + STEP * np.clip(1 - k / ramp, 0, None)
    errors[ramp:] += dither * (-1.0) ** k[ramp:]
    return errors, np.ones(cycles, dtype=int)


def test_locked_cycles_count_every_settled_cycle():
    # the ramp ends at cycle 20 and a span reaches 8 cycles back, so cycle 28 is the first one locked
    errors, counts = settled_run()
    assert measure.locked_cycles(errors, counts, STEP) == 60 - 28
    assert measure.locked_cycles(-errors, counts, -STEP) == 60 - 28


def test_locked_cycles_still_limit():
    errors, counts = settled_run(dither=0.2e-12)
    assert measure.locked_cycles(errors, counts, STEP) == 32
    errors, counts = settled_run(dither=0.3e-12)
    assert measure.locked_cycles(errors, counts, STEP) == 0


def test_locked_cycles_window_limit():
    # a plateau off the settled error by 1.5 ps is inside the 2 ps window and one off by 3 ps is not
    for offset, expected in ((1.5e-12, 40), (3e-12, 20)):
        errors, counts = settled_run(dither=0.0)
        errors[20:40] += offset
        assert measure.locked_cycles(errors, counts, STEP, still=1.0) == expected


def test_locked_cycles_zero_for_a_drifting_tail():
    errors, counts = settled_run()
    errors[40:] += 0.2e-12 * np.arange(20)
    assert measure.locked_cycles(errors, counts, STEP) == 0


def test_locked_cycles_zero_for_a_dead_loop():
    errors = np.full(60, STEP)
    assert measure.locked_cycles(errors, np.ones(60, dtype=int), STEP) == 0


def test_locked_cycles_zero_for_a_wrong_sign_loop():
    # the error grows from the step and comes to rest at the far end of the pump range
    errors = 250e-12 - 150e-12 * 0.8 ** np.arange(60)
    assert measure.locked_cycles(errors, np.ones(60, dtype=int), STEP) == 0


def test_locked_cycles_stop_at_a_missing_or_doubled_edge():
    errors, counts = settled_run()
    counts[50] = 2
    assert measure.locked_cycles(errors, counts, STEP) == 9
    counts[50] = 0
    errors[50] = np.nan
    assert measure.locked_cycles(errors, counts, STEP) == 9
    counts[-1] = 0
    errors[-1] = np.nan
    assert measure.locked_cycles(errors, counts, STEP) == 0


def test_locked_cycles_reject_bad_input():
    errors, counts = settled_run()
    with pytest.raises(measure.MeasureError):
        measure.locked_cycles(errors, counts[:-1], STEP)
    with pytest.raises(measure.MeasureError):
        measure.locked_cycles(errors, counts, 0.0)
    assert measure.locked_cycles(errors[:15], counts[:15], STEP) == 0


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


def test_transform_file_writes_and_fails_plainly(tmp_path):
    source = tmp_path / "in.txt"
    target = tmp_path / "out.txt"
    source.write_text("abc")
    summary = measure.transform_file(str(source), str(target), lambda text: (text.upper(), "letters = 3"), "upper")
    assert summary == "letters = 3"
    assert target.read_text() == "ABC"

    def garbled(text):
        raise measure.MeasureError("garbled")

    with pytest.raises(SystemExit, match="upper: garbled"):
        measure.transform_file(str(source), str(target), garbled, "upper")
    with pytest.raises(SystemExit, match="cannot read"):
        measure.transform_file(str(tmp_path / "missing.txt"), str(target), garbled, "upper")
