import pathlib
import shutil
import subprocess

import pytest

from altone import calibration

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN_GAIN = calibration.DESIGN_ICP_A * abs(calibration.DESIGN_KVCO_HZ_PER_V) / calibration.DESIGN_N


def counts_of(frequency):
    """Three counts of a ring whose frequency at v volts from vmid is frequency(v)."""
    half = calibration.STEP_V / 2
    return tuple(calibration.count(frequency(v)) for v in (-half, 0.0, half))


def test_design_point_gives_code_3():
    assert calibration.WINDOW == 512
    assert calibration.target_count(16) == 2048
    assert calibration.design_difference() == pytest.approx(102.4)
    assert calibration.icp_code_from_counts(2099, 2048, 1997, 16) == (3, False)
    assert calibration.icp_code_from_counts(2100, 2048, 1997, 16) == (3, False)
    assert calibration.icp_amps(3) == pytest.approx(30e-6)


def test_straight_line_is_the_chord_rule():
    for chord in range(20, 300, 7):
        for offset in (-50, 0, 31):
            mid = 2048 + offset
            low, high = mid + chord // 2, mid + chord // 2 - chord
            if low + high - 2 * mid == 0:
                assert calibration.icp_code_from_counts(low, mid, high, 16) == calibration.icp_code(chord, 16)
    assert calibration.icp_code(34, 16) == (15, False)
    assert calibration.icp_code(33, 16) == (15, True)
    assert calibration.icp_code(245, 16) == (0, False)
    assert calibration.icp_code(246, 16) == (0, True)


def test_known_parabola():
    # D = 58, k = 4, e = -36: Q = 3940, R = 15357712, D_lock = 67.21, x1 = -1.241, x2 = -1.151,
    # code floor(1480815440 / 153577120) - 3 = 6
    assert calibration.terms(2043, 2012, 1985, 16) == (58, 4, -36, 3940)
    assert calibration.second_span(4, -36, 3940) == 15357712
    assert calibration.slope_counts(2043, 2012, 1985, 16) == pytest.approx(67.205, abs=1e-3)
    assert calibration.lock_point_steps(2043, 2012, 1985, 16) == pytest.approx(-1.1506, abs=1e-4)
    assert calibration.icp_code_from_counts(2043, 2012, 1985, 16) == (6, False)
    # the chord alone asks for more current
    assert calibration.icp_code(58, 16) == (8, False)


def test_second_step_at_fast_cold():
    # counts of the loop bench at fast_cold in band 8: the first step's slope, Q / D = 85.2, gave code 4
    assert calibration.terms(2050, 2000, 1908, 16) == (142, -42, -48, 12100)
    assert 12100 / 142 == pytest.approx(85.211, abs=1e-3)
    assert calibration.slope_counts(2050, 2000, 1908, 16) == pytest.approx(66.288, abs=1e-3)
    assert calibration.lock_point_steps(2050, 2000, 1908, 16) == pytest.approx(-0.9013, abs=1e-4)
    assert calibration.icp_code_from_counts(2050, 2000, 1908, 16) == (6, False)
    # typical and slow_hot keep their codes
    assert calibration.icp_code_from_counts(2122, 2068, 1996, 16) == (1, False)
    assert calibration.icp_code_from_counts(2096, 2070, 2037, 16) == (6, False)


def test_lock_point_sign_and_slope_side():
    # a ring fast at vmid locks above vmid, where a bent ring's slope is smaller
    assert calibration.lock_point_steps(2150, 2100, 2050, 16) > 0
    assert calibration.lock_point_steps(2050, 2000, 1950, 16) < 0
    assert calibration.slope_counts(2160, 2100, 2060, 16) < 100
    assert calibration.slope_counts(2060, 2000, 1960, 16) > 100


def test_curvature_bound():
    # D = 100, e = -50: k = 24 gives 8 |k e| = 9600, inside D^2; k = 26 gives 10400, over it
    assert calibration.terms(2060, 1998, 1960, 16)[:3] == (100, 24, -50)
    assert calibration.icp_code_from_counts(2060, 1998, 1960, 16) == (1, False)
    assert calibration.terms(2061, 1998, 1961, 16)[:3] == (100, 26, -50)
    assert calibration.icp_code_from_counts(2061, 1998, 1961, 16) == (1, True)


def test_table_ends_and_dead_ring():
    assert calibration.icp_code_from_counts(2065, 2048, 2031, 16) == (15, False)   # D = 34
    assert calibration.icp_code_from_counts(2064, 2048, 2031, 16) == (15, True)    # D = 33
    assert calibration.icp_code_from_counts(2170, 2048, 1925, 16) == (0, False)    # D = 245
    assert calibration.icp_code_from_counts(2171, 2048, 1925, 16) == (0, True)     # D = 246
    assert calibration.icp_code_from_counts(2048, 2048, 2048, 16) == (15, True)
    # D = 100, k = 40, e = 50: Q = 2000 > 0 but R = -28000000
    assert calibration.terms(2168, 2098, 2068, 16) == (100, 40, 50, 2000)
    assert calibration.icp_code_from_counts(2168, 2098, 2068, 16) == (15, True)
    assert calibration.icp_code_from_counts(1997, 2048, 2099, 16) == (15, True)    # wrong sign of Kvco


def test_slow_ring_asks_for_more_current_and_lower_n_less():
    assert calibration.icp_code_from_counts(2073, 2048, 2023, 16)[0] > calibration.icp_code_from_counts(2133, 2048, 1963, 16)[0]
    assert calibration.icp_code_from_counts(1459, 1408, 1357, 11) == (1, False)


def test_each_count_one_off_at_slow_hot():
    # chord 1.15 GHz/V, 1.40 GHz/V at the lock point 0.1 V below vmid
    bend = 1.25e9

    def frequency(v):
        return 4.8e9 - 1.15e9 * (v + 0.1) + bend * (v * v - 0.01)

    slope = 1.15e9 + 2 * bend * 0.1
    counts = counts_of(frequency)
    gains = []
    for index in range(3):
        for delta in (-1, 1):
            shifted = list(counts)
            shifted[index] += delta
            code, failed = calibration.icp_code_from_counts(*shifted, 16)
            assert not failed
            gains.append(calibration.icp_amps(code) * slope / 16 / DESIGN_GAIN)
    assert min(gains) >= 0.85 and max(gains) <= 1.25
    # the chord alone set the gain well above the parabola's
    chord_code, _ = calibration.icp_code(counts[0] - counts[2], 16)
    code, _ = calibration.icp_code_from_counts(*counts, 16)
    assert chord_code > code


def test_garbled_inputs_fail():
    for bad in ((2099.5, 2048, 1997, 16), (-1, 2048, 1997, 16), (4096, 2048, 1997, 16), (2099, 2048, 1997, 0),
                (2099, 2048, 1997, 32), ("2099", 2048, 1997, 16), (True, 2048, 1997, 16)):
        with pytest.raises(ValueError):
            calibration.icp_code_from_counts(*bad)
    with pytest.raises(ValueError):
        calibration.icp_code_from_counts(2099, 2048, 1997, 16, window=510)
    with pytest.raises(ValueError):
        calibration.count(0)


def test_count_quarters_the_oscillator():
    assert calibration.count(4.8e9) == 2048
    assert calibration.count(4.8e9 + 4 * 300e6 / 512 * 0.5) == 2048
    assert calibration.count(4.8e9, window=256) == 1024


def test_command_line(capsys):
    calibration.main(["2043", "2012", "1985", "16"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["window = 512", "icp_code = 6", "cal_fail = 0"]
    assert "slope_counts = 67.2051" in lines
    assert "lock_point_steps = -1.1506" in lines
    calibration.main(["2178", "2098", "2078", "16"])   # Q = -2000
    assert capsys.readouterr().out.splitlines() == ["window = 512", "icp_code = 15", "cal_fail = 1",
                                                    "slope_counts = nan", "lock_point_steps = nan"]
    calibration.main(["50", "16"])
    assert capsys.readouterr().out.splitlines()[:3] == ["window = 512", "icp_code = 9", "cal_fail = 0"]
    with pytest.raises(SystemExit):
        calibration.main(["2043", "2012", "16"])
    with pytest.raises(ValueError):
        calibration.main(["fifty", "2012", "1985", "16"])


def test_logic_agrees_over_a_grid(tmp_path):
    """gain_cal in Icarus against the rule, at the counts the logic itself measured."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = tmp_path / "gain_cal_tb.vvp"
    sources = [ROOT / "tb" / "gain_cal_tb.sv"] + [ROOT / "rtl" / name for name in
                                                  ("gain_cal.sv", "clk4_counter.sv", "synchroniser.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    trials = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("trial ")]
    assert f"PASS {len(trials)} trials" in result.stdout
    assert len(trials) >= 100
    outcomes = set()
    for low, mid, high, n, code, failed, difference in (map(int, trial) for trial in trials):
        assert (code, bool(failed)) == calibration.icp_code_from_counts(low, mid, high, n), (low, mid, high, n)
        assert difference == low - high
        outcomes.add((code, bool(failed)))
    # the grid reaches both ends of the table, a pass inside it and the curvature bound
    assert (0, True) in outcomes and (15, True) in outcomes
    assert any(not failed for _, failed in outcomes)
    assert any(failed and 0 < code < 15 for code, failed in outcomes)
