import json
from pathlib import Path

import numpy as np
import pytest

from altone import closed_loop, parameters
from altone.closed_loop import Loop
from altone.loopfilter import LoopFilter

CASE = Path(__file__).resolve().parent / "cases" / "model_typical.json"


def design(gain=1.0, scale=1.0):
    return Loop(30e-6 * gain, -2.0e9, LoopFilter().scaled(scale, scale), 16, 300e6)


def test_design_loop_figures():
    loop = design()
    assert closed_loop.bandwidth_hz(loop) == pytest.approx(7.36e6, rel=0.005)
    assert closed_loop.phase_margin_deg(loop) == pytest.approx(66.2, abs=0.2)
    assert abs(loop.gain(closed_loop.crossover_hz(loop))) == pytest.approx(1.0, rel=1e-6)


def test_gain_window_corners():
    assert closed_loop.bandwidth_hz(design(0.75, 0.8)) == pytest.approx(5.04e6, rel=0.005)
    assert closed_loop.bandwidth_hz(design(1.33, 1.2)) == pytest.approx(12.77e6, rel=0.005)
    assert closed_loop.phase_margin_deg(design(0.75, 0.8)) == pytest.approx(55.2, abs=0.2)


def test_doubled_pump_current_moves_bandwidth():
    assert closed_loop.bandwidth_hz(design(2.0)) > 1.6 * closed_loop.bandwidth_hz(design())


def test_bandwidth_is_the_half_power_point():
    loop = design()
    bandwidth = closed_loop.bandwidth_hz(loop)
    assert abs(loop.transfer(bandwidth)) == pytest.approx(2 ** -0.5, rel=1e-6)
    f = np.geomspace(bandwidth * 1.001, 1e9, 500)
    assert np.all(np.abs(loop.transfer(f)) < 2 ** -0.5)


def test_unwrapped_phase_matches_the_gain():
    loop = design()
    f = np.geomspace(1e4, 1e9, 50)
    wrapped = np.degrees(np.angle(loop.gain(f)))
    difference = (closed_loop.phase_of_gain(loop, f) - wrapped + 180) % 360 - 180
    assert np.max(np.abs(difference)) < 1e-6
    assert np.all(np.diff(closed_loop.phase_of_gain(loop, np.geomspace(2e7, 1e9, 50))) < 0)


def test_transfer_and_error_add_to_one():
    loop = design()
    f = np.geomspace(1e4, 1e9, 20)
    assert np.allclose(loop.transfer(f) + loop.error(f), 1.0)


def test_loop_with_no_crossing_fails():
    with pytest.raises(closed_loop.LoopError):
        closed_loop.bandwidth_hz(design(1e-9))


@pytest.mark.parametrize("low, high, chosen", [(5.0, 13.5, 13.5), (4.2, 10.0, 4.2), (3.0, 13.9, 3.0),
                                               (6.0, 15.0, 15.0), (5.0, 13.0, 5.0)])
def test_nearer_limit(low, high, chosen):
    assert closed_loop.nearer_limit(low, high, 4.0, 14.0) == chosen


def test_nearer_limit_refuses_swapped_values():
    with pytest.raises(ValueError):
        closed_loop.nearer_limit(13.5, 5.0, 4.0, 14.0)


def test_calibrated_loop_uses_each_n_own_measurement():
    data = json.loads(CASE.read_text())
    values = parameters.parse(data)
    loop, code, failed, measured = closed_loop.calibrated_loop(values, 11)
    assert measured and not failed
    assert loop.kvco == -1.95e9 and code == 1 and loop.icp == pytest.approx(values.icp_table_a[1])

    data["per_n"] = []
    fallback = parameters.parse(data)
    loop, code, _, measured = closed_loop.calibrated_loop(fallback, 11)
    assert not measured and loop.kvco == -2.41e9
    assert code == 0                                              # floor((2112 + 310) / 620) - 3
