import numpy as np
import pytest

from altone import loop_response, steppair
from altone.loopfilter import LoopFilter

VDD = 0.7
PERIOD = 1 / 300e6
CYCLES = 10
FIRST = 1e-9
STOP = FIRST + (CYCLES - 0.4) * PERIOD
STEP = 50e-12
ICP, KVCO = 30e-6, -2.24e9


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


def run_pair(tmp_path, response, common=None, **edits):
    common = np.zeros(CYCLES) if common is None else common
    plus = write_run(tmp_path / "plus.txt", common + response, **edits.get("plus", {}))
    minus = write_run(tmp_path / "minus.txt", common - response, **edits.get("minus", {}))
    return plus, minus


def figures(plus, minus, step=STEP):
    waves = [steppair.measure.read_wrdata(path, steppair.NAMES) for path in (plus, minus)]
    return steppair.figures(*waves, VDD, step, ICP, KVCO, 1.0, 1.0)


def model():
    return loop_response.cycle_response(CYCLES, STEP, ICP, KVCO, LoopFilter())


# KNOWN ANSWERS

def test_a_loop_that_follows_the_model(tmp_path):
    expected = model()
    result = figures(*run_pair(tmp_path, expected, common=2e-12 + 0.3e-12 * np.arange(CYCLES)))
    assert result["reference_cycles"] == CYCLES
    assert result["miscounts"] == 0
    assert result["response_first_ps"] == pytest.approx(50.0, abs=1e-6)
    assert result["response_last_ps"] == pytest.approx(expected[-1] * 1e12, abs=1e-6)
    assert result["correction_pct"] == pytest.approx(100 * (1 - expected[-1] / STEP), abs=1e-4)
    assert result["model_error_pct"] < 1e-4
    assert result["drift_ps_per_cycle"] == pytest.approx(0.3, abs=1e-6)


def test_a_dead_loop_corrects_nothing(tmp_path):
    expected = model()
    result = figures(*run_pair(tmp_path, np.full(CYCLES, STEP)))
    assert result["correction_pct"] == pytest.approx(0.0, abs=1e-4)
    assert result["model_error_pct"] == pytest.approx(100 * (1 - expected[-1] / STEP), abs=1e-4)
    assert result["model_error_pct"] > 30


def test_a_wrong_sign_loop_corrects_negatively(tmp_path):
    expected = model()
    result = figures(*run_pair(tmp_path, 2 * STEP - expected))
    assert result["correction_pct"] == pytest.approx(-100 * (1 - expected[-1] / STEP), abs=1e-4)
    assert result["correction_pct"] < -30


@pytest.mark.parametrize("slope", [0.3e-12, -0.3e-12])
def test_drift_is_the_slope_of_the_half_sum(tmp_path, slope):
    result = figures(*run_pair(tmp_path, model(), common=-5e-12 + slope * np.arange(CYCLES)))
    assert result["drift_ps_per_cycle"] == pytest.approx(0.3, abs=1e-6)


def test_power_is_the_mean_of_both_runs_after_the_first_edge(tmp_path):
    # five times the current flows before the first reference edge and must be left out
    plus, minus = run_pair(tmp_path, model(), plus={"current": -2e-3}, minus={"current": -4e-3})
    assert figures(plus, minus)["power_mw"] == pytest.approx(0.7 * 3, rel=1e-6)


# DIVIDER COUNTS

def swallow(clock):
    return np.delete(clock, np.searchsorted(clock, FIRST + 4.5 * PERIOD))


def extra(clock):
    index = np.searchsorted(clock, FIRST + 2.5 * PERIOD)
    return np.insert(clock, index, (clock[index - 1] + clock[index]) / 2)


def test_a_swallowed_or_extra_clock_edge_is_one_miscount(tmp_path):
    assert figures(*run_pair(tmp_path, model(), plus={"clock_edit": swallow}))["miscounts"] == 1
    assert figures(*run_pair(tmp_path, model(), minus={"clock_edit": extra}))["miscounts"] == 1
    both = run_pair(tmp_path, model(), plus={"clock_edit": extra}, minus={"clock_edit": swallow})
    assert figures(*both)["miscounts"] == 2


def test_miscounts_known_answer():
    clock = np.arange(100.0)
    assert steppair.miscounts(clock, [0.5, 16.5, 32.5, 47.5, 64.5]) == 2
    assert steppair.miscounts(clock, [0.0, 16.0, 32.0]) == 0


# FAILURES

def test_a_missing_feedback_edge_leaves_too_few_cycles(tmp_path):
    plus, minus = run_pair(tmp_path, model())
    errors = model()
    errors[6] = 0.6 * PERIOD
    plus = write_run(tmp_path / "plus.txt", errors)
    with pytest.raises(steppair.measure.MeasureError, match="leading cycles"):
        figures(plus, minus)


def test_a_step_of_the_wrong_sign_or_size_fails(tmp_path):
    plus, minus = run_pair(tmp_path, model())
    with pytest.raises(steppair.measure.MeasureError, match="not applied"):
        figures(minus, plus)
    with pytest.raises(steppair.measure.MeasureError, match="not applied"):
        figures(*run_pair(tmp_path, 0.4 * model()))


def test_command_line_prints_figures(tmp_path, capsys):
    plus, minus = run_pair(tmp_path, model())
    steppair.main([plus, minus, "0.7", "50e-12", "30e-6", "-2.24e9", "1", "1"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["miscounts"] == "0"
    assert printed["reference_cycles"] == "10"
    assert float(printed["power_mw"]) == pytest.approx(1.4, rel=1e-6)


def test_command_line_fails_on_bad_files(tmp_path):
    plus, minus = run_pair(tmp_path, model())
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.2\nnot numbers\n")
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, np.zeros((10, 8)))
    for first in (str(tmp_path / "absent.txt"), str(garbled), str(narrow)):
        with pytest.raises(SystemExit, match="steppair"):
            steppair.main([first, minus, "0.7", "50e-12", "30e-6", "-2.24e9", "1", "1"])
    with pytest.raises(SystemExit, match="usage"):
        steppair.main([plus, minus, "0.7"])
    with pytest.raises(SystemExit, match="steppair"):
        steppair.main([plus, minus, "0.7", "fifty", "30e-6", "-2.24e9", "1", "1"])
