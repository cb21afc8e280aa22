import numpy as np
import pytest

from altone import sideband_test
from altone.closed_loop import Loop, bandwidth_hz
from altone.loopfilter import LoopFilter
from altone.sideband_test import SelfTestError

F_LOW, F_HIGH = 1.0e6, 20.0e6
NOMINAL = sideband_test.nominal_loop(LoopFilter(), 300e6)


def corner_loop(scale, gain=1.0):
    return Loop(30e-6 * gain, -2.0e9, LoopFilter().scaled(scale, scale), 16, 300e6)


def responses(loop):
    return tuple(abs(loop.transfer(f)) for f in (F_LOW, F_HIGH))


def test_nominal_shape_gives_back_its_own_bandwidth():
    loop = corner_loop(1.0, gain=1.3)
    inferred = sideband_test.infer_bandwidth(*responses(loop), F_LOW, F_HIGH, NOMINAL)
    assert inferred == pytest.approx(bandwidth_hz(loop), rel=1e-4)
    assert sideband_test.fit_gain(*responses(loop), F_LOW, F_HIGH, NOMINAL) == pytest.approx(1.3, rel=1e-4)


@pytest.mark.parametrize("scale, truth_mhz", [(0.8, 6.345), (1.2, 9.068)])
def test_known_pair_at_the_filter_corners(scale, truth_mhz):
    loop = corner_loop(scale)
    truth = bandwidth_hz(loop)
    assert truth / 1e6 == pytest.approx(truth_mhz, rel=0.002)
    inferred = sideband_test.infer_bandwidth(*responses(loop), F_LOW, F_HIGH, NOMINAL)
    assert abs(inferred / truth - 1) < 0.07
    assert inferred / 1e6 == pytest.approx({0.8: 6.180, 1.2: 8.495}[scale], rel=0.002)


def test_swapped_or_garbled_pair_fails():
    low, high = responses(corner_loop(1.0))
    with pytest.raises(SelfTestError):
        sideband_test.fit_gain(high, low, F_LOW, F_HIGH, NOMINAL)
    with pytest.raises(SelfTestError):
        sideband_test.fit_gain(low, high, F_HIGH, F_LOW, NOMINAL)
    for bad in (0.0, -low, float("nan")):
        with pytest.raises(SelfTestError):
            sideband_test.fit_gain(bad, high, F_LOW, F_HIGH, NOMINAL)


def test_sampled_loop_follows_the_continuous_one():
    loop = corner_loop(1.0)
    assert abs(sideband_test.sampled_transfer(loop, 1.0)) == pytest.approx(1.0, abs=1e-9)
    for f, tolerance in ((1e6, 0.01), (F_HIGH, 0.05)):
        assert abs(sideband_test.sampled_transfer(loop, f)) == pytest.approx(abs(loop.transfer(f)), rel=tolerance)


def test_modulus_steps_accumulate_before_each_edge():
    assert np.allclose(sideband_test.modulus_phase([1, -1, 2, -2]), [0, 1, 0, 2])


def test_sideband_of_a_known_phase_tone():
    samples, f_ref = 1 << 16, 300e6
    f = 1234 * f_ref / samples + 0.3 * f_ref / samples
    theta = 0.01 * np.sin(2 * np.pi * f * np.arange(samples) / f_ref)      # cycles
    lobe, _ = sideband_test.lobe_power(theta, f, f_ref)
    assert sideband_test.sideband_dbc(lobe, samples) == pytest.approx(20 * np.log10(np.pi * 0.01), abs=0.05)
    with pytest.raises(SelfTestError):
        sideband_test.lobe_power(theta, f_ref / 2 - 2 * f_ref / samples, f_ref)


def test_tone_response_through_the_sampled_loop():
    loop = corner_loop(1.0)
    result = sideband_test.tone_response("1mhz", loop, samples=1 << 15)
    assert result["frequency"] == pytest.approx(1.0e6, rel=1e-3)
    assert result["response"] == pytest.approx(abs(sideband_test.sampled_transfer(loop, result["frequency"])), rel=0.02)
