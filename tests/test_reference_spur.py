import numpy as np
import pytest

from altone import reference_spur
from altone.measure import MeasureError

PERIOD = 1 / 300e6


def ripple(amplitude, phase=0.3, drift=0.0, harmonic=0.0, step=2e-12, stop=10e-9):
    time = np.arange(0, stop, step)
    angle = 2 * np.pi * time / PERIOD + phase
    return time, 0.29 + amplitude * np.cos(angle) + harmonic * np.cos(2 * angle) + drift * time


def test_first_harmonic_of_a_known_ripple():
    time, value = ripple(400e-6, harmonic=300e-6)
    phasor = reference_spur.first_harmonic(time, value, 2e-9, PERIOD)
    assert abs(phasor) == pytest.approx(400e-6, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.3 + 2 * np.pi * 2e-9 / PERIOD - 2 * np.pi, abs=1e-3)


def test_a_steady_drift_is_not_ripple():
    time, value = ripple(100e-6, drift=2e4)
    assert abs(reference_spur.first_harmonic(time, value, 2e-9, PERIOD)) == pytest.approx(100e-6, rel=1e-3)


def test_window_outside_the_run_fails():
    time, value = ripple(100e-6)
    with pytest.raises(MeasureError):
        reference_spur.first_harmonic(time, value, 8e-9, PERIOD)


def test_spur_known_answer():
    # 1 mV at -2.4 GHz/V moves the oscillator by 2.4 MHz peak, beta = 0.008 and a sideband of 0.004
    assert reference_spur.spur_dbc(-2.4e9, 1e-3, 300e6) == pytest.approx(20 * np.log10(0.004))
    assert reference_spur.spur_dbc(-2.4e9, 2e-3, 300e6) - reference_spur.spur_dbc(-2.4e9, 1e-3, 300e6) == \
        pytest.approx(6.02, abs=0.01)


def test_spur_rejects_garbage():
    for kvco, amplitude in [(0.0, 1e-3), (-2.4e9, 0.0), (-2.4e9, np.nan), (np.inf, 1e-3)]:
        with pytest.raises(MeasureError):
            reference_spur.spur_dbc(kvco, amplitude, 300e6)
