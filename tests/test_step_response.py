import numpy as np
import pytest

from altone import loop_response, step_response
from altone.loopfilter import LoopFilter

VDD = 0.7
PERIOD = 1 / 300e6
CYCLES = 10
FIRST = 1e-9
STOP = FIRST + (CYCLES - 0.4) * PERIOD
STEP = 50e-12
REST = -3e-12
ICP, KVCO = 30e-6, -2.24e9
ARGUMENTS = ["0.7", "50e-12", "-3e-12", "0", "30e-6", "-2.24e9", "1", "1"]
DRIFT = 0.3e-12


def pulses(edges, high, ramp=10e-12):
    """Corners of trapezoid pulses that cross VDD / 2 exactly at the given rising edges."""
    edges = np.sort(edges)
    corners = np.column_stack([edges - ramp / 2, edges + ramp / 2, edges + high - ramp / 2, edges + high + ramp / 2])
    return corners.ravel(), np.tile([0.0, VDD, VDD, 0.0], edges.size)


def clock_edges(feedback):
    """Sixteen clock edges a feedback interval, each feedback edge 30 ps after its clock edge."""
    anchors = feedback - 30e-12
    inside = [np.linspace(a, b, 17)[:-1] for a, b in zip(anchors[:-1], anchors[1:])]
    period = PERIOD / 16
    before = anchors[0] - period * np.arange(1, int(anchors[0] / period))
    after = anchors[-1] + period * np.arange(0, int((STOP - anchors[-1]) / period))
    return np.concatenate([before, *inside, after])


def write_run(path, errors, current=-2e-3, clock_edit=None):
    reference = FIRST + PERIOD * np.arange(CYCLES)
    feedback = reference + np.asarray(errors)
    clock = clock_edges(feedback)
    if clock_edit is not None:
        clock = clock_edit(clock)
    supply = [0.0, FIRST / 2 - 1e-12, FIRST / 2, STOP], [5 * current, 5 * current, current, current]
    waves = [pulses(reference, PERIOD / 2), pulses(feedback, PERIOD / 2), ([0.0, STOP], [0.3, 0.3]), supply,
             pulses(clock, 40e-12)]

    # a shared time axis through every corner keeps each wave exact under linear interpolation
    time = np.unique(np.concatenate([corners for corners, _ in waves]).clip(0, STOP))
    columns = [np.interp(time, corners, levels) for corners, levels in waves]
    np.savetxt(path, np.column_stack([column for wave in columns for column in (time, wave)]))
    return str(path)


def run(tmp_path, response, **edits):
    """A run whose errors are the response to the step about the rest error."""
    return write_run(tmp_path / "run.txt", REST + np.asarray(response), **edits)


def figures(path, step=STEP, rest=REST, drift=0.0):
    waves = step_response.measure.read_wrdata(path, step_response.NAMES)
    return step_response.figures(waves, VDD, step, rest, drift, ICP, KVCO, 1.0, 1.0)


def model(step=STEP, drift=0.0, icp=ICP):
    return loop_response.cycle_response(CYCLES, step, icp, KVCO, LoopFilter(), drift=drift)


# KNOWN ANSWERS

def test_a_loop_that_follows_the_model(tmp_path):
    expected = model()
    result = figures(run(tmp_path, expected))
    assert result["reference_cycles"] == CYCLES
    assert result["miscounts"] == 0
    assert result["response_first_ps"] == pytest.approx(50.0, abs=1e-6)
    assert result["response_last_ps"] == pytest.approx(expected[-1] * 1e12, abs=1e-6)
    assert result["correction_pct"] == pytest.approx(100 * (1 - expected[-1] / STEP), abs=1e-4)
    assert result["model_error_pct"] < 1e-4
    assert result["rest_offset_ps"] == pytest.approx(0.0, abs=1e-6)
    assert "drift_ps_per_cycle" not in result


def test_a_negative_step(tmp_path):
    expected = model(-STEP, drift=DRIFT)
    result = figures(run(tmp_path, expected), step=-STEP, drift=DRIFT)
    assert result["response_first_ps"] == pytest.approx(-50.0, abs=1e-6)
    assert result["correction_pct"] == pytest.approx(100 * (1 - expected[-1] / -STEP), abs=1e-4)
    assert result["correction_pct"] > 30
    assert result["model_error_pct"] < 1e-4


@pytest.mark.parametrize("drift", [DRIFT, -DRIFT])
def test_the_measured_drift_goes_into_the_model(tmp_path, drift):
    path = run(tmp_path, model(drift=drift))
    growth = model(drift=drift) - model()
    assert np.max(np.abs(growth)) > 1e-12
    assert figures(path, drift=drift)["model_error_pct"] < 1e-4
    assert figures(path)["model_error_pct"] == pytest.approx(100 * np.max(np.abs(growth)) / STEP, abs=1e-4)
    assert figures(path, drift=-drift)["model_error_pct"] == pytest.approx(200 * np.max(np.abs(growth)) / STEP,
                                                                           abs=1e-4)


def test_half_the_gain_is_not_hidden_by_a_fast_preset(tmp_path):
    # A preset 0.05% fast brings the feedback edge 1.67 ps earlier a cycle, which with the loop's gain
    # halved would mimic the nominal response if the drift were not measured.
    drift = -0.0005 * PERIOD
    result = figures(run(tmp_path, model(drift=drift, icp=ICP / 2)), drift=drift)
    assert result["model_error_pct"] > 20


def test_an_offset_from_the_rest_error_is_left_in_the_residual(tmp_path):
    offset = 2e-12
    expected = model()
    result = figures(run(tmp_path, expected + offset))
    assert result["response_first_ps"] == pytest.approx(52.0, abs=1e-6)
    assert result["correction_pct"] == pytest.approx(100 * (STEP - expected[-1]) / (STEP + offset), abs=1e-4)
    assert result["rest_offset_ps"] == pytest.approx(2.0, abs=1e-6)
    assert result["model_error_pct"] == pytest.approx(100 * offset / STEP, abs=1e-4)
    assert figures(run(tmp_path, expected - offset))["rest_offset_ps"] == pytest.approx(-2.0, abs=1e-6)


def test_the_rest_error_is_taken_off_not_added(tmp_path):
    path = run(tmp_path, model())
    assert figures(path)["response_first_ps"] == pytest.approx(50.0, abs=1e-6)
    assert figures(path, rest=-REST)["response_first_ps"] == pytest.approx(44.0, abs=1e-6)


def test_a_dead_loop_corrects_nothing(tmp_path):
    expected = model()
    result = figures(run(tmp_path, np.full(CYCLES, STEP)))
    assert result["correction_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["model_error_pct"] == pytest.approx(100 * (1 - expected[-1] / STEP), abs=1e-4)
    assert result["model_error_pct"] > 30


def test_a_wrong_sign_loop_corrects_negatively(tmp_path):
    expected = model()
    result = figures(run(tmp_path, 2 * STEP - expected))
    assert result["correction_pct"] == pytest.approx(-100 * (1 - expected[-1] / STEP), abs=1e-4)
    assert result["correction_pct"] < -30


def test_power_is_taken_after_the_first_edge(tmp_path):
    # five times the current flows before the first reference edge and must be left out
    assert figures(run(tmp_path, model(), current=-2e-3))["power_mw"] == pytest.approx(0.7 * 2, rel=1e-6)
    assert figures(run(tmp_path, model(), current=-4e-3))["power_mw"] == pytest.approx(0.7 * 4, rel=1e-6)


# DIVIDER COUNTS

def swallow(clock):
    return np.delete(clock, np.searchsorted(clock, FIRST + 4.5 * PERIOD))


def extra(clock):
    index = np.searchsorted(clock, FIRST + 2.5 * PERIOD)
    return np.insert(clock, index, (clock[index - 1] + clock[index]) / 2)


def test_a_swallowed_or_extra_clock_edge_is_one_miscount(tmp_path):
    assert figures(run(tmp_path, model(), clock_edit=swallow))["miscounts"] == 1
    assert figures(run(tmp_path, model(), clock_edit=extra))["miscounts"] == 1
    assert figures(run(tmp_path, model(), clock_edit=lambda clock: extra(swallow(clock))))["miscounts"] == 2


def test_miscounts_known_answer():
    clock = np.arange(100.0)
    assert step_response.miscounts(clock, [0.5, 16.5, 32.5, 47.5, 64.5]) == 2
    assert step_response.miscounts(clock, [0.0, 16.0, 32.0]) == 0


# FAILURES

def test_a_missing_feedback_edge_leaves_too_few_cycles(tmp_path):
    errors = model()
    errors[6] = 0.6 * PERIOD
    with pytest.raises(step_response.measure.MeasureError, match="leading cycles"):
        figures(run(tmp_path, errors))


def test_a_step_of_the_wrong_sign_or_size_fails(tmp_path):
    with pytest.raises(step_response.measure.MeasureError, match="not applied"):
        figures(run(tmp_path, model()), step=-STEP)
    with pytest.raises(step_response.measure.MeasureError, match="not applied"):
        figures(run(tmp_path, 0.4 * model()))
    with pytest.raises(step_response.measure.MeasureError, match="not applied"):
        figures(run(tmp_path, 2 * model()))


def test_a_missing_rest_error_fails(tmp_path):
    with pytest.raises(step_response.measure.MeasureError, match="rest error"):
        figures(run(tmp_path, model()), rest=float("nan"))
    with pytest.raises(step_response.measure.MeasureError, match="drift"):
        figures(run(tmp_path, model()), drift=float("nan"))


def test_command_line_prints_figures(tmp_path, capsys):
    step_response.main([run(tmp_path, model()), *ARGUMENTS])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["miscounts"] == "0"
    assert printed["reference_cycles"] == "10"
    assert float(printed["response_first_ps"]) == pytest.approx(50.0, rel=1e-5)
    assert float(printed["power_mw"]) == pytest.approx(1.4, rel=1e-6)
    assert set(printed) >= {"correction_pct", "model_error_pct", "rest_offset_ps"}


def test_command_line_fails_on_bad_files(tmp_path):
    path = run(tmp_path, model())
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\nnot numbers\n")
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.zeros((10, 8)))
    for waves in (str(tmp_path / "absent.txt"), str(garbled), str(narrow)):
        with pytest.raises(SystemExit, match="step_response"):
            step_response.main([waves, *ARGUMENTS])
    with pytest.raises(SystemExit, match="usage"):
        step_response.main([path, "0.7"])
    with pytest.raises(SystemExit, match="step_response"):
        step_response.main([path, "0.7", "fifty", *ARGUMENTS[2:]])
