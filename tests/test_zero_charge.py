import numpy as np
import pytest

from altone import zero_charge
from altone.measure import MeasureError

PERIOD = 1 / 300e6


# CHARGE

def test_integral_of_a_known_pulse():
    time = np.array([0.0, 1e-9, 1.001e-9, 1.1e-9, 1.101e-9, 3e-9])
    current = np.array([0.0, 0.0, -30e-6, -30e-6, 0.0, 0.0])
    assert zero_charge.integral(time, current, 0.5e-9, 2e-9) == pytest.approx(-30e-6 * 100e-12, rel=1e-9)


def test_integral_cuts_a_window_inside_a_sample():
    time = np.array([0.0, 1.0])
    current = np.array([2.0, 2.0])
    assert zero_charge.integral(time, current, 0.25, 0.5) == pytest.approx(0.5)


def test_integral_outside_the_run_fails():
    with pytest.raises(MeasureError):
        zero_charge.integral([0.0, 1.0], [0.0, 0.0], 0.5, 1.5)


def test_cycle_charges_keep_whole_windows_only():
    time = np.linspace(0, 10e-9, 10001)
    current = np.full(time.size, 1e-6)
    edges, charges = zero_charge.cycle_charges(time, current, [1e-9, 4e-9, 7.5e-9, 9.5e-9], PERIOD)
    assert edges == pytest.approx([4e-9, 7.5e-9])
    assert charges == pytest.approx([1e-6 * PERIOD] * 2)


# ZERO CROSSING

def test_zero_skew_known_answer_in_both_orders():
    gain = -30e-6
    offset = -0.2e-15

    def charge(skew):
        return offset + gain * skew

    expected = -offset / gain
    assert zero_charge.zero_skew(-20e-12, charge(-20e-12), 10e-12, charge(10e-12)) == pytest.approx(expected)
    assert zero_charge.zero_skew(10e-12, charge(10e-12), -20e-12, charge(-20e-12)) == pytest.approx(expected)
    assert expected == pytest.approx(-6.667e-12, rel=1e-3)


def test_zero_skew_rejects_a_rising_charge():
    with pytest.raises(MeasureError):
        zero_charge.zero_skew(-20e-12, -1e-15, 10e-12, 1e-15)
    with pytest.raises(MeasureError):
        zero_charge.zero_skew(10e-12, 1e-15, -20e-12, -1e-15)


def test_zero_skew_rejects_equal_skews_and_garbage():
    with pytest.raises(MeasureError):
        zero_charge.zero_skew(5e-12, 1e-15, 5e-12, -1e-15)
    with pytest.raises(MeasureError):
        zero_charge.zero_skew(-5e-12, np.nan, 5e-12, -1e-15)


def test_next_skew_known_answer():
    assert zero_charge.next_skew(-3e-12, -0.6e-15, -30e-6) == pytest.approx(-23e-12)
    assert zero_charge.next_skew(-3e-12, 0.3e-15, -30e-6) == pytest.approx(7e-12)


def test_next_skew_needs_a_falling_gain():
    with pytest.raises(MeasureError):
        zero_charge.next_skew(-3e-12, -0.6e-15, 30e-6)
    with pytest.raises(MeasureError):
        zero_charge.next_skew(np.nan, -0.6e-15, -30e-6)


def test_interpolate_complex_values():
    assert zero_charge.interpolate(0.0, 1 + 1j, 2.0, 3 - 1j, 0.5) == pytest.approx(1.5 + 0.5j)
    assert zero_charge.interpolate(2.0, 3 - 1j, 0.0, 1 + 1j, 0.5) == pytest.approx(1.5 + 0.5j)
