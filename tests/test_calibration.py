import pytest

from altone import calibration


def test_design_point_gives_code_3():
    assert calibration.design_difference() == pytest.approx(51.2)
    assert calibration.icp_code(51, 16) == (3, False)
    assert calibration.icp_amps(3) == pytest.approx(30e-6)


def test_table_ends_at_n_16():
    assert calibration.icp_code(17, 16) == (15, False)
    assert calibration.icp_code(16, 16) == (15, True)
    assert calibration.icp_code(122, 16) == (0, False)
    assert calibration.icp_code(123, 16) == (0, True)


def test_slow_ring_asks_for_more_current():
    slow, _ = calibration.icp_code(25, 16)
    fast, _ = calibration.icp_code(85, 16)
    assert slow > fast
    assert calibration.icp_code(25, 16) == (9, False)
    assert calibration.icp_code(85, 16) == (1, False)


def test_lower_n_needs_less_current():
    assert calibration.icp_code(51, 11) == (1, False)


def test_dead_or_wrong_sign_ring_fails():
    assert calibration.icp_code(0, 16)[1]
    assert calibration.icp_code(-20, 16)[1]


def test_count_quarters_the_oscillator():
    assert calibration.count(4.8e9) == 1024
    assert calibration.count(4.8e9 + 4 * 300e6 / 256 * 0.5) == 1024
    with pytest.raises(ValueError):
        calibration.count(0)
