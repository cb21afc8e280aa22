import numpy as np
import pytest

from altone import pump_lock
from altone.measure import MeasureError

VDD = 0.7
PERIOD = 1 / 300e6
FIRST = 0.52e-9
STOP = 9.5e-9
CURRENT = 30e-6
RESET = 90e-12
KVCO = -2.4e9


def trapezoids(starts, stops, high, ramp=2e-12):
    """Corners of pulses whose level crosses high / 2 at each start and stop."""
    corners = np.column_stack([starts - ramp / 2, starts + ramp / 2, stops - ramp / 2, stops + ramp / 2])
    return corners.ravel(), np.tile([0.0, high, high, 0.0], len(starts))


def write_run(path, skew, mismatch, ripple, drift_cycles=0.0):
    """One run of the detector and pump: sink current (1 + mismatch) times the source current.

    The net charge of a cycle is then -I mismatch RESET - I skew for a leading feedback edge, so
    its zero lies at skew = -mismatch RESET. drift_cycles adds a charge that grows each cycle.
    """
    reference = FIRST + PERIOD * np.arange(3)
    feedback = reference + skew
    clear = np.maximum(reference, feedback) + RESET
    waves = [trapezoids(reference, reference + PERIOD / 2, VDD), trapezoids(feedback, feedback + PERIOD / 2, VDD)]
    up_corners, up = trapezoids(reference, clear, -CURRENT * (1 + mismatch))
    dn_corners, dn = trapezoids(feedback, clear, CURRENT)
    extra = drift_cycles * np.arange(3)
    extra_corners, extra_levels = trapezoids(reference + 1e-9, reference + 1.1e-9, 1.0)

    time = np.unique(np.concatenate([np.arange(0, STOP, 1e-12), up_corners, dn_corners,
                                     *[corners for corners, _ in waves], extra_corners]).clip(0, STOP))
    pump = (np.interp(time, up_corners, up) + np.interp(time, dn_corners, dn)
            + np.interp(time, extra_corners, np.repeat(extra, 4) * extra_levels) * 1e-15 / 100e-12)
    vctrl = 0.29 + ripple * np.cos(2 * np.pi * time / PERIOD + 0.4)
    columns = [np.interp(time, corners, levels) for corners, levels in waves] + [vctrl, pump]
    np.savetxt(path, np.column_stack([column for wave in columns for column in (time, wave)]))
    return str(path)


def pair(tmp_path, name, mismatch, ripple, skews=(-30e-12, -10e-12), **options):
    early = write_run(tmp_path / f"{name}_early.txt", skews[0], mismatch, ripple[0], **options)
    late = write_run(tmp_path / f"{name}_late.txt", skews[1], mismatch, ripple[1], **options)
    return early, late


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


# WORST SEED

def test_worst_error_is_the_largest_magnitude_in_either_order():
    assert pump_lock.worst_error([-9e-12, 4e-12]) == 0
    assert pump_lock.worst_error([4e-12, -9e-12]) == 1
    assert pump_lock.worst_error([3e-12, 12e-12, -11e-12]) == 1


def test_worst_spur_is_the_highest_in_either_order():
    assert pump_lock.worst_spur([-60.0, -45.0]) == 1
    assert pump_lock.worst_spur([-45.0, -60.0]) == 0


def test_worst_needs_finite_values():
    for pick in (pump_lock.worst_error, pump_lock.worst_spur):
        with pytest.raises(MeasureError):
            pick([])
        with pytest.raises(MeasureError):
            pick([1.0, np.nan])


# ONE SEED

def test_seed_known_answer(tmp_path):
    early, late = pair(tmp_path, "a", 0.1, (300e-6, 300e-6))
    for first, second in [(early, late), (late, early)]:
        runs = [pump_lock.measure.read_wrdata(path, pump_lock.NAMES) for path in (first, second)]
        result = pump_lock.seed_figures(*runs, VDD, KVCO)
        assert result["error"] == pytest.approx(-0.1 * RESET, abs=0.05e-12)
        assert result["gain"] == pytest.approx(-CURRENT, rel=0.01)
        assert result["ripple"] == pytest.approx(300e-6, rel=1e-3)
        assert result["spur"] == pytest.approx(20 * np.log10(2.4e9 * 300e-6 / 600e6), abs=0.01)


def test_ripple_is_taken_at_the_zero_charge_skew(tmp_path):
    early, late = pair(tmp_path, "a", 0.1, (200e-6, 600e-6))
    runs = [pump_lock.measure.read_wrdata(path, pump_lock.NAMES) for path in (early, late)]
    result = pump_lock.seed_figures(*runs, VDD, KVCO)
    # -9 ps lies 21 of the 20 ps between -30 and -10 ps
    assert result["ripple"] == pytest.approx(200e-6 + 400e-6 * 21 / 20, rel=2e-3)


def test_unsettled_runs_fail(tmp_path):
    early, late = pair(tmp_path, "a", 0.1, (300e-6, 300e-6), drift_cycles=0.3)
    runs = [pump_lock.measure.read_wrdata(path, pump_lock.NAMES) for path in (early, late)]
    with pytest.raises(MeasureError):
        pump_lock.seed_figures(*runs, VDD, KVCO)


def test_a_pump_of_the_wrong_sign_fails(tmp_path):
    early, late = pair(tmp_path, "a", 0.1, (300e-6, 300e-6))
    runs = [pump_lock.measure.read_wrdata(path, pump_lock.NAMES) for path in (early, late)]
    for run in runs:
        run["pump"] = -run["pump"]
    with pytest.raises(MeasureError):
        pump_lock.seed_figures(*runs, VDD, KVCO)


# SECOND RUN

def test_step_to_zero_charge_with_the_nominal_gain(tmp_path, capsys):
    first = write_run(tmp_path / "first.txt", -10e-12, 0.1, 300e-6)
    # the charge is -I (0.1 RESET - 10 ps), so 30 uA of gain puts zero charge at -9 ps
    pump_lock.main(["step", str(VDD), first])
    printed = figures(capsys.readouterr().out)
    assert printed["skew_s"] == pytest.approx(-10e-12, abs=0.05e-12)
    assert printed["next_skew_s"] == pytest.approx(-9e-12, abs=0.05e-12)


def test_step_from_two_runs_is_their_secant(tmp_path, capsys):
    # in both runs the feedback edge comes first, so the secant finds -0.2 RESET exactly
    first = write_run(tmp_path / "first.txt", -30e-12, 0.2, 300e-6)
    second = write_run(tmp_path / "second.txt", -5e-12, 0.2, 300e-6)
    for order, last in [((first, second), -5e-12), ((second, first), -30e-12)]:
        pump_lock.main(["step", str(VDD), *order])
        printed = figures(capsys.readouterr().out)
        assert printed["skew_s"] == pytest.approx(last, abs=0.05e-12)
        assert printed["next_skew_s"] == pytest.approx(-18e-12, abs=0.05e-12)


# COMMAND

def test_command_prints_the_worst_seed_of_each(tmp_path, capsys):
    arguments = ["seeds", str(VDD), str(KVCO)]
    for seed, mismatch, ripple in [(11, 0.1, 300e-6), (12, -0.2, 200e-6), (13, 0.05, 500e-6)]:
        arguments += [str(seed), *pair(tmp_path, str(seed), mismatch, (ripple, ripple))]
    pump_lock.main(arguments)
    printed = figures(capsys.readouterr().out)
    assert printed["phase_error_ps"] == pytest.approx(18.0, abs=0.1)
    assert printed["phase_error_seed"] == 12
    assert printed["spur_dbc"] == pytest.approx(20 * np.log10(2.4e9 * 500e-6 / 600e6), abs=0.01)
    assert printed["spur_seed"] == 13


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    early, late = pair(tmp_path, "a", 0.1, (300e-6, 300e-6))
    with pytest.raises(SystemExit):
        pump_lock.main(["seeds", str(VDD), str(KVCO), "1", early, str(tmp_path / "none.txt")])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.1\n")
    with pytest.raises(SystemExit):
        pump_lock.main(["seeds", str(VDD), str(KVCO), "1", early, str(garbled)])
    with pytest.raises(SystemExit):
        pump_lock.main(["seeds", str(VDD), "fast", "1", early, late])
    with pytest.raises(SystemExit):
        pump_lock.main(["step", str(VDD), str(garbled)])
