import numpy as np
import pytest

from altone.gain_fit import FitError, main, slope_at


def test_slope_of_a_parabola_at_its_point():
    vctrl = np.array([0.215, 0.275, 0.295, 0.3, 0.335])
    frequency = 4.8e9 - 2.4e9 * (vctrl - 0.295) + 6e9 * (vctrl - 0.295) ** 2
    assert slope_at(vctrl, frequency, 0.295) == pytest.approx(-2.4e9, rel=1e-9)
    # the slope at another voltage differs, so the point matters
    assert slope_at(vctrl, frequency, 0.215) == pytest.approx(-2.4e9 - 2 * 6e9 * 0.08, rel=1e-9)


def test_two_points_give_the_chord():
    assert slope_at([0.2, 0.3], [5.0e9, 4.8e9], 0.25) == pytest.approx(-2.0e9)
    assert slope_at([0.3, 0.2], [4.8e9, 5.0e9], 0.25) == pytest.approx(-2.0e9)


def test_too_few_or_garbled_points_fail():
    with pytest.raises(FitError):
        slope_at([0.3], [4.8e9], 0.3)
    with pytest.raises(FitError):
        slope_at([0.3, 0.3], [4.8e9, 4.9e9], 0.3)
    with pytest.raises(FitError):
        slope_at([0.2, 0.3], [4.8e9, np.nan], 0.3)
    with pytest.raises(SystemExit):
        main(["0.3", "0.2", "5e9", "0.3"])
    with pytest.raises(SystemExit):
        main(["0.3", "0.2", "5e9", "0.3", "x"])
