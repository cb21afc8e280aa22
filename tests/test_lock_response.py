import numpy as np
import pytest

from altone import lock_response, loop_response, measure
from altone.loopfilter import LoopFilter

VDD = 0.7
PERIOD = 1 / 300e6
CYCLES = 200
FIRST = 1e-9
STOP = FIRST + (CYCLES - 0.4) * PERIOD
STEP = 100e-12
REST = -3e-12
ICP, KVCO = 30e-6, -2.24e9
CURRENT = -2e-3


def pulses(edges, high, ramp=10e-12):
    """Corners of trapezoid pulses that cross VDD / 2 exactly at the given rising edges."""
    edges = np.sort(edges)
    corners = np.column_stack([edges - ramp / 2, edges + ramp / 2, edges + high - ramp / 2, edges + high + ramp / 2])
    return corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], edges.size)


def clock_edges(feedback):
    """Sixteen clock edges a feedback interval, each feedback edge 30 ps after its clock edge."""
    anchors = feedback - 30e-12
    inside = [np.linspace(a, b, 17)[:-1] for a, b in zip(anchors[:-1], anchors[1:])]
    before = anchors[0] - PERIOD / 16 * np.arange(1, 4)
    after = anchors[-1] + PERIOD / 16 * np.arange(0, 8)
    return np.concatenate([before, *inside, after])


def write_run(path, errors):
    reference = FIRST + PERIOD * np.arange(CYCLES)
    feedback = reference + np.asarray(errors)
    waves = [pulses(reference, PERIOD / 2), pulses(feedback, PERIOD / 2), ([0.0, STOP], [0.3, 0.3]),
             ([0.0, STOP], [CURRENT, CURRENT]), pulses(clock_edges(feedback), 40e-12)]
    time = np.unique(np.concatenate([corners for corners, _ in waves]).clip(0, STOP))
    columns = [np.interp(time, corners, levels) for corners, levels in waves]
    np.savetxt(path, np.column_stack([column for wave in columns for column in (time, wave)]))
    return str(path)


def model(step=STEP - REST, icp=ICP):
    return loop_response.cycle_response(CYCLES, step, icp, KVCO, LoopFilter())


def figures(path, step=STEP):
    waves = measure.read_wrdata(path, lock_response.step_response.NAMES)
    return lock_response.figures(waves, VDD, step, 0.0, ICP, KVCO, 1.0, 1.0)


@pytest.fixture(scope="module")
def healthy(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("healthy") / "run.txt", REST + model())


# KNOWN ANSWERS

def test_a_loop_that_follows_the_model_locks(healthy):
    result, record = figures(healthy)
    assert result["reference_cycles"] == CYCLES
    assert result["locked_cycles"] >= 60
    assert result["phase_error_ps"] == pytest.approx(REST * 1e12, abs=0.1)
    assert result["first_error_ps"] == pytest.approx(STEP * 1e12, abs=1e-6)
    assert result["miscounts"] == 0
    assert result["model_error_pct"] < 0.2
    assert abs(result["tail_drift_ps_per_cycle"]) < 0.01
    assert result["power_mw"] == pytest.approx(-CURRENT * VDD * 1e3, rel=1e-6)
    assert record.shape == (CYCLES, 4)
    assert record[0, 2] == pytest.approx(STEP - REST - (result["phase_error_ps"] * 1e-12 - REST), abs=1e-15)
    assert np.allclose(record[:, 2] - record[:, 3], record[0, 2] - record[0, 3], atol=0.2e-12)


def test_a_negative_step_mirrors(tmp_path):
    path = write_run(tmp_path / "run.txt", REST + model(-STEP - REST))
    result, _ = figures(path, -STEP)
    assert result["first_error_ps"] == pytest.approx(-100.0, abs=1e-6)
    assert result["locked_cycles"] >= 60
    assert result["model_error_pct"] < 0.2


def test_half_the_pump_current_shows_in_the_model_gap(tmp_path):
    path = write_run(tmp_path / "run.txt", REST + model(icp=ICP / 2))
    assert figures(path)[0]["model_error_pct"] > 10


def test_a_drifting_tail_is_measured_and_not_locked(tmp_path):
    ramp = 0.2e-12 * np.clip(np.arange(CYCLES) - (CYCLES - 40), 0, None)
    result, _ = figures(write_run(tmp_path / "run.txt", REST + model() + ramp))
    assert result["tail_drift_ps_per_cycle"] == pytest.approx(0.2, abs=0.01)
    assert result["locked_cycles"] == 0


@pytest.mark.parametrize("slope", [0.3e-12, -0.3e-12])
def test_tail_slope_of_a_ramp(slope):
    errors = np.concatenate([np.full(20, 5e-12), 5e-12 + slope * np.arange(16)])
    assert lock_response.tail_slope(errors) == pytest.approx(slope, rel=1e-9)


# MISSING OR GARBLED INPUT

def test_tail_slope_needs_whole_cycles():
    with pytest.raises(measure.MeasureError):
        lock_response.tail_slope(np.zeros(10))
    errors = np.zeros(30)
    errors[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        lock_response.tail_slope(errors)


def test_command_line_writes_the_record(healthy, tmp_path, capsys):
    record = tmp_path / "record.txt"
    lock_response.main([healthy, "0.7", "100e-12", "0", "30e-6", "-2.24e9", "1", "1", str(record)])
    printed = capsys.readouterr().out
    assert "locked_cycles = " in printed and "model_error_pct = " in printed
    assert np.loadtxt(record).shape == (CYCLES, 4)


@pytest.mark.parametrize("edit", ["missing", "columns", "arguments", "nan"])
def test_command_line_fails_on_bad_input(healthy, tmp_path, edit):
    arguments = [healthy, "0.7", "100e-12", "0", "30e-6", "-2.24e9", "1", "1", str(tmp_path / "record.txt")]
    if edit == "missing":
        arguments[0] = str(tmp_path / "none.txt")
    elif edit == "columns":
        data = np.loadtxt(healthy)[:, :8]
        np.savetxt(tmp_path / "short.txt", data)
        arguments[0] = str(tmp_path / "short.txt")
    elif edit == "arguments":
        arguments = arguments[:-1]
    else:
        arguments[3] = "nan"
    with pytest.raises(SystemExit):
        lock_response.main(arguments)
    assert not (tmp_path / "record.txt").exists()
