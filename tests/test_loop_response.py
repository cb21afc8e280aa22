import numpy as np
import pytest
from scipy.linalg import expm

from altone import loop_response
from altone.loopfilter import LoopFilter

PERIOD = 1 / 300e6
STEP = 100e-12
ICP, KVCO = 30e-6, -2.24e9
NOMINAL = LoopFilter()


def delay_line_loop(stop, step=STEP, icp=ICP, kvco=KVCO, network=NOMINAL, divide=16, per_period=400, drift=0.0):
    """Error of the linear loop stepped in time, the filter as its node equations and the delay as a line.

    drift (s a reference cycle) makes the open loop's error grow as a ramp.

    The pump current is the error half a period ago times icp / period. The filter states are
    advanced exactly over each step with the current taken as the mean of its two ends.
    """
    dt = PERIOD / per_period
    lag = per_period // 2
    f = network

    # states: C1 voltage, pump node, oscillator control, correction of the feedback edge
    a = np.array([
        [-1 / (f.r1 * f.c1), 1 / (f.r1 * f.c1), 0, 0],
        [1 / (f.r1 * f.c2), -1 / (f.r1 * f.c2) - 1 / (f.r3 * f.c2), 1 / (f.r3 * f.c2), 0],
        [0, 1 / (f.r3 * f.c3), -1 / (f.r3 * f.c3), 0],
        [0, 0, abs(kvco) * PERIOD / divide, 0]])
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a * dt
    augmented[1, 4] = dt / f.c2
    transition = expm(augmented)
    advance, drive = transition[:4, :4], transition[:4, 4]

    steps = int(round(stop / dt))
    errors = np.empty(steps + 1)
    errors[0] = step
    state = np.zeros(4)
    pump = np.zeros(steps + 1)
    for k in range(steps):
        if k + 1 >= lag:
            pump[k + 1] = icp * errors[k + 1 - lag] / PERIOD
        state = advance @ state + drive * (pump[k] + pump[k + 1]) / 2
        errors[k + 1] = step + drift * (k + 1) / per_period - state[3]
    return np.arange(steps + 1) * dt, errors


@pytest.fixture(scope="module")
def reference_run():
    return delay_line_loop(500e-9)


# KNOWN ANSWERS

def test_matches_the_delay_line_loop(reference_run):
    times, expected = (values[::20] for values in reference_run)
    errors = loop_response.error_response(times, STEP, ICP, KVCO, NOMINAL)
    assert np.max(np.abs(errors - expected)) < 0.05e-12
    assert errors[0] == pytest.approx(STEP, rel=0.01)


def test_nominal_crossing_and_undershoot(reference_run):
    times, expected = reference_run
    crossing = times[np.argmax(expected < 0)]
    times = np.arange(0, 500e-9, 0.1e-9)
    errors = loop_response.error_response(times, STEP, ICP, KVCO, NOMINAL)
    assert times[np.argmax(errors < 0)] == pytest.approx(crossing, abs=0.2e-9)
    assert loop_response.undershoot(errors, STEP) == pytest.approx(np.min(expected), abs=0.05e-12)
    assert 40e-9 < crossing < 70e-9
    assert -0.2 * STEP < np.min(expected) < -0.1 * STEP


def test_settling_time_matches_the_delay_line_loop(reference_run):
    times, expected = reference_run
    last = times[np.nonzero(np.abs(expected) > 1e-12)[0][-1]]
    assert loop_response.settling_time(STEP, 1e-12, ICP, KVCO, NOMINAL) == pytest.approx(last, abs=0.5e-9)
    assert 200e-9 < last < 500e-9


def test_error_falls_to_zero():
    late = loop_response.error_response([2e-6, 4e-6], STEP, ICP, KVCO, NOMINAL)
    assert np.all(np.abs(late) < 1e-4 * STEP)


def test_pade_order_does_not_matter():
    times = np.arange(0, 400e-9, 0.5e-9)
    errors = [loop_response.error_response(times, STEP, ICP, KVCO, NOMINAL, order=order) for order in (2, 4, 8)]
    assert np.max(np.abs(errors[0] - errors[1])) < 0.05e-12
    assert np.max(np.abs(errors[2] - errors[1])) < 0.01e-12


def test_cycles_are_the_response_at_the_reference_edges():
    cycles = loop_response.cycle_response(40, STEP, ICP, KVCO, NOMINAL)
    at_edges = loop_response.error_response(np.arange(40) * PERIOD, STEP, ICP, KVCO, NOMINAL)
    assert cycles == pytest.approx(at_edges, abs=1e-18)
    assert cycles[0] == pytest.approx(STEP)


def test_open_loop_is_a_double_integrator_at_low_frequency():
    s = 2j * np.pi * 100
    expected = -ICP * abs(KVCO) / 16 / (15.4e-12 * (2 * np.pi * 100) ** 2)
    assert loop_response.open_loop(s, ICP, KVCO, NOMINAL) == pytest.approx(expected, rel=1e-4)
    assert loop_response.open_loop(s, ICP, -KVCO, NOMINAL) == loop_response.open_loop(s, ICP, KVCO, NOMINAL)


def test_open_loop_delay_is_half_a_reference_period():
    # 60 degrees at 100 MHz
    s = 2j * np.pi * 100e6
    delayed = loop_response.open_loop(s, ICP, KVCO, NOMINAL)
    prompt = loop_response.open_loop(s, ICP, KVCO, NOMINAL, reference=1e30)
    assert np.angle(delayed / prompt) == pytest.approx(-np.pi / 3, abs=1e-9)
    assert abs(delayed / prompt) == pytest.approx(1.0)


# SIGNS AND SCALING

def test_the_sign_of_kvco_is_built_in_and_the_step_sign_carries_through():
    times = np.arange(0, 300e-9, 1e-9)
    errors = loop_response.error_response(times, STEP, ICP, KVCO, NOMINAL)
    assert loop_response.error_response(times, STEP, ICP, -KVCO, NOMINAL) == pytest.approx(errors, abs=1e-20)
    assert loop_response.error_response(times, -STEP, ICP, KVCO, NOMINAL) == pytest.approx(-errors, abs=1e-20)
    assert loop_response.undershoot(-errors, -STEP) == pytest.approx(-loop_response.undershoot(errors, STEP))


def test_double_pump_current_doubles_the_first_cycle_correction():
    single = loop_response.cycle_response(2, STEP, ICP, KVCO, NOMINAL)
    double = loop_response.cycle_response(2, STEP, 2 * ICP, KVCO, NOMINAL)
    assert STEP - single[1] > 0
    assert (STEP - double[1]) / (STEP - single[1]) == pytest.approx(2.0, rel=0.02)


# FREQUENCY OFFSET

DRIFT = 1e-12


def test_drift_matches_the_delay_line_loop():
    times, expected = (values[::20] for values in delay_line_loop(300e-9, step=0.0, drift=DRIFT))
    errors = loop_response.drift_response(times, DRIFT, ICP, KVCO, NOMINAL)
    assert np.max(np.abs(errors - expected)) < 0.05e-12
    assert np.max(np.abs(expected)) > 5e-12


def test_drift_without_gain_is_the_open_ramp():
    cycles = loop_response.cycle_response(10, STEP, 0.0, KVCO, NOMINAL, drift=DRIFT)
    assert cycles == pytest.approx(STEP + DRIFT * np.arange(10), abs=1e-18)


def test_drift_grows_first_and_then_falls_to_zero():
    early = loop_response.drift_response(np.arange(4) * PERIOD, DRIFT, ICP, KVCO, NOMINAL)
    assert early[0] == 0
    assert early[1] == pytest.approx(DRIFT, rel=0.02)
    assert np.all(np.diff(early) > 0)
    late = loop_response.drift_response([3e-6, 4e-6], DRIFT, ICP, KVCO, NOMINAL)
    assert np.all(np.abs(late) < 1e-3 * DRIFT)


def test_drift_sign_and_size_carry_through():
    times = np.arange(0, 100e-9, PERIOD)
    errors = loop_response.drift_response(times, DRIFT, ICP, KVCO, NOMINAL)
    assert loop_response.drift_response(times, -2 * DRIFT, ICP, KVCO, NOMINAL) == pytest.approx(-2 * errors, abs=1e-20)
    combined = loop_response.cycle_response(30, STEP, ICP, KVCO, NOMINAL, drift=DRIFT)
    assert combined == pytest.approx(loop_response.cycle_response(30, STEP, ICP, KVCO, NOMINAL) + errors, abs=1e-20)


def test_drift_rejects_negative_times():
    with pytest.raises(loop_response.ModelError):
        loop_response.drift_response([-1e-9], DRIFT, ICP, KVCO, NOMINAL)


# FAILURES

@pytest.mark.parametrize("icp", [100 * ICP, 0.0])
def test_settling_fails_for_an_unstable_or_dead_loop(icp):
    with pytest.raises(loop_response.ModelError):
        loop_response.settling_time(STEP, 1e-12, icp, KVCO, NOMINAL)


def test_command_line(capsys):
    loop_response.main(["30e-6", "-2.24e9", "1", "1", "100e-12", "1e-12"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"settle_s", "undershoot_s"}
    assert 200e-9 < float(printed["settle_s"]) < 500e-9
    assert -20e-12 < float(printed["undershoot_s"]) < -10e-12


@pytest.mark.parametrize("arguments", [
    [],
    ["30e-6", "-2.24e9", "1", "1", "100e-12"],
    ["30e-6", "-2.24e9", "one", "1", "100e-12", "1e-12"],
    ["30e-6", "-2.24e9", "1", "1", "100e-12", "0"],
    ["30e-6", "-2.24e9", "1", "-1", "100e-12", "1e-12"],
    ["3e-3", "-2.24e9", "1", "1", "100e-12", "1e-12"],
])
def test_command_line_fails_on_bad_input(arguments):
    with pytest.raises(SystemExit) as raised:
        loop_response.main(arguments)
    assert raised.value.code not in (0, None)
