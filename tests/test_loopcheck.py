import numpy as np
import pytest

from altone import loopcheck

VDD = 0.7
PERIOD = 1 / 300e6
CYCLES = 60
STEP = 100e-12


def pulses(edges, high, ramp=20e-12):
    """Corners of trapezoid pulses that cross VDD / 2 exactly at the given rising edges."""
    corners = np.column_stack([edges - ramp / 2, edges + ramp / 2, edges + high - ramp / 2, edges + high + ramp / 2])
    return corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], len(edges))


def settling_waves(sign=1.0):
    """A 30 ps static error reached by a linear fall from 130 ps over 20 cycles, with a 0.1 ps dither."""
    k = np.arange(CYCLES)
    errors = 30e-12 + STEP * np.clip(1 - k / 20, 0, None)
    errors[20:] += 0.1e-12 * (-1.0) ** k[20:]
    reference = 1e-9 + PERIOD * k
    stop = reference[-1] + PERIOD * 0.9
    vctrl = [0.0, 100e-9, 101e-9, stop], [0.35, 0.35, 0.3, 0.3]
    waves = [pulses(reference, PERIOD / 2), pulses(reference + sign * errors, PERIOD / 2), vctrl]
    time = np.unique(np.concatenate([corners for corners, _ in waves]).clip(0, stop))
    columns = {"time": time}
    for name, (corners, levels) in zip(loopcheck.NAMES, waves):
        columns[name] = np.interp(time, corners, levels)
    return columns


def test_figures_of_a_settled_run():
    result, reference, errors = loopcheck.figures(settling_waves(), VDD, STEP)
    assert result["locked_cycles"] == 32
    assert result["reference_cycles"] == CYCLES
    assert result["phase_error_ps"] == pytest.approx(30.0, abs=1e-6)
    assert result["first_error_ps"] == pytest.approx(130.0, abs=1e-6)
    assert result["removed_pct"] == pytest.approx(100.0, abs=1e-6)
    assert result["vctrl_final_v"] == pytest.approx(0.3)
    assert reference.size == errors.size == CYCLES


def test_figures_of_a_negative_step_mirror():
    result, _, _ = loopcheck.figures(settling_waves(-1.0), VDD, -STEP)
    assert result["locked_cycles"] == 32
    assert result["phase_error_ps"] == pytest.approx(-30.0, abs=1e-6)
    assert result["removed_pct"] == pytest.approx(100.0, abs=1e-6)


def test_start_growth_of_a_phase_step_is_zero():
    for sign in (1.0, -1.0):
        result, _, _ = loopcheck.figures(settling_waves(sign), VDD, sign * STEP)
        assert result["start_growth_pct"] == 0.0


def test_start_growth_of_a_frequency_ramp():
    ramp = 100e-12 + 5e-12 * np.arange(30)
    assert loopcheck.start_growth(ramp, STEP) == pytest.approx(55.0)
    assert loopcheck.start_growth(-ramp, -STEP) == pytest.approx(55.0)
    assert loopcheck.start_growth(-ramp, STEP) == 0.0
    falling_then_rising = 100e-12 - 2e-12 * np.arange(30)
    falling_then_rising[6] = 112e-12
    assert loopcheck.start_growth(falling_then_rising, STEP) == pytest.approx(12.0)


def test_a_step_only_partly_removed_is_not_locked():
    result, _, _ = loopcheck.figures(settling_waves(), VDD, 125e-12)
    assert result["removed_pct"] == pytest.approx(80.0, abs=1e-6)
    assert result["locked_cycles"] == 0


def test_command_line_writes_errors_and_plot(tmp_path, capsys):
    waves = settling_waves()
    path = tmp_path / "loop_waves.txt"
    np.savetxt(path, np.column_stack([column for name in loopcheck.NAMES for column in (waves["time"], waves[name])]))
    loopcheck.main([str(path), "0.7", "100e-12", str(tmp_path / "loop.png"), "test run"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["locked_cycles"]) == 32
    assert "power_mw" not in printed
    assert np.loadtxt(str(path) + ".errors").shape == (CYCLES, 2)
    assert (tmp_path / "loop.png").stat().st_size > 0


def test_command_line_fails_on_bad_input(tmp_path):
    waves = settling_waves()
    good = tmp_path / "loop_waves.txt"
    np.savetxt(good, np.column_stack([column for name in loopcheck.NAMES for column in (waves["time"], waves[name])]))
    wide = tmp_path / "wide.txt"
    np.savetxt(wide, np.column_stack([waves["time"], waves["ref"]] * 4))
    for arguments in ([str(wide), "0.7", "100e-12"], [str(tmp_path / "absent.txt"), "0.7", "100e-12"],
                      [str(good), "0.7"], [str(good), "0.7", "0"], [str(good), "0.7", "step"]):
        with pytest.raises(SystemExit) as raised:
            loopcheck.main(arguments)
        assert raised.value.code not in (0, None)
