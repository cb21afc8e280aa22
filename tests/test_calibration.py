import pytest

from altone import calibration


def test_design_point_gives_code_3():
    assert calibration.WINDOW == 512
    assert calibration.design_difference() == pytest.approx(102.4)
    assert calibration.icp_code(102, 16) == (3, False)
    assert calibration.icp_code(103, 16) == (3, False)
    assert calibration.icp_amps(3) == pytest.approx(30e-6)


def test_table_ends_at_n_16():
    assert calibration.icp_code(34, 16) == (15, False)
    assert calibration.icp_code(33, 16) == (15, True)
    assert calibration.icp_code(245, 16) == (0, False)
    assert calibration.icp_code(246, 16) == (0, True)


def test_slow_ring_asks_for_more_current():
    slow, _ = calibration.icp_code(50, 16)
    fast, _ = calibration.icp_code(170, 16)
    assert slow > fast
    assert calibration.icp_code(50, 16) == (9, False)
    assert calibration.icp_code(170, 16) == (1, False)


def test_lower_n_needs_less_current():
    assert calibration.icp_code(102, 11) == (1, False)


def test_dead_or_wrong_sign_ring_fails():
    assert calibration.icp_code(0, 16)[1]
    assert calibration.icp_code(-40, 16)[1]


def test_rule_scales_with_the_window():
    assert calibration.design_difference(256) == pytest.approx(51.2)
    assert calibration.icp_code(25, 16, window=256) == (9, False)
    assert calibration.icp_code(17, 16, window=256) == (15, False)
    assert calibration.icp_code(16, 16, window=256) == (15, True)
    for difference in range(20, 130):
        assert calibration.icp_code(2 * difference, 16) == calibration.icp_code(difference, 16, window=256)
    with pytest.raises(ValueError):
        calibration.icp_code(102, 16, window=510)


def test_two_counts_stay_within_5_percent_at_slow_hot():
    ideal = calibration.WINDOW * 0.97e9 * calibration.STEP_V / (4 * calibration.REFERENCE_HZ)
    assert ideal == pytest.approx(49.66, abs=0.01)
    assert 2 / ideal < 0.05
    assert 2 / (ideal / 2) > 0.05


def test_count_quarters_the_oscillator():
    assert calibration.count(4.8e9) == 2048
    assert calibration.count(4.8e9 + 4 * 300e6 / 512 * 0.5) == 2048
    assert calibration.count(4.8e9, window=256) == 1024
    with pytest.raises(ValueError):
        calibration.count(0)


def test_command_line_prints_the_window_and_code(capsys):
    calibration.main(["50", "16"])
    assert capsys.readouterr().out.split("\n")[:3] == ["window = 512", "icp_code = 9", "cal_fail = 0"]
    with pytest.raises(SystemExit):
        calibration.main(["50"])
    with pytest.raises(ValueError):
        calibration.main(["fifty", "16"])
