import math

import pytest

from altone import temperature_window as tw
from altone.temperature_window import WindowError

WINDOW = (0.15, 0.275, 0.40)


def band_points(temp, centre_ghz=4.85, kvco=-2.0, rate_ghz_per_k=1e-3, band=3, curvature=0.0):
    """One band whose frequency is centre + kvco (v - 0.275) + curvature (v - 0.275)^2 + rate (T - 25)."""
    return {(band, v): (centre_ghz + kvco * (v - 0.275) + curvature * (v - 0.275) ** 2
                        + rate_ghz_per_k * (temp - 25), 1.0) for v in WINDOW}


def runs(temps, **shape):
    return {temp: band_points(temp, **shape) for temp in temps}


# BAND CURVE

def test_lock_point_and_gain_on_a_known_parabola():
    coefficients = tw.curve(band_points(25, curvature=4.0), 3)
    vctrl = tw.lock_vctrl(coefficients)
    assert 4.85 - 2.0 * (vctrl - 0.275) + 4.0 * (vctrl - 0.275) ** 2 == pytest.approx(4.8)
    assert tw.gain(coefficients, vctrl) == pytest.approx(-2.0 + 8.0 * (vctrl - 0.275))


def test_band_without_the_target_fails():
    with pytest.raises(WindowError):
        tw.lock_vctrl(tw.curve(band_points(25, centre_ghz=5.5), 3))


def test_band_without_its_mid_point_fails():
    points = band_points(25)
    del points[(3, 0.275)]
    with pytest.raises(WindowError, match="0.275"):
        tw.curve(points, 3)


# DRIFT

def test_known_window_bracketed_on_both_sides():
    # lock at 0.300 V, 0.5 mV/K: 0.40 V is reached 200 K warmer and 0.15 V 300 K colder
    result = tw.drift(runs([-400, 25, 85, 300]), 25, 3)
    assert result["lock_v"] == pytest.approx(0.300)
    assert result["kvco_ghz_per_v"] == pytest.approx(-2.0)
    assert result["warmer_dfdt_mhz_per_k"] == pytest.approx(1.0)
    assert result["warmer_dvdt_mv_per_k"] == pytest.approx(0.5)
    assert result["colder_dvdt_mv_per_k"] == pytest.approx(0.5)
    assert (result["warmer_k"], result["colder_k"]) == pytest.approx((200, 300))
    assert (result["warmer_limit_c"], result["colder_limit_c"]) == pytest.approx((225, -275))
    assert (result["warmer_edge_v"], result["colder_edge_v"]) == (0.40, 0.15)


def test_run_order_does_not_matter():
    forward = tw.drift(runs([25, 85, 300, -400]), 25, 3)
    backward = tw.drift(dict(reversed(list(runs([25, 85, 300, -400]).items()))), 25, 3)
    assert forward == pytest.approx(backward)


def test_ring_slowing_when_hot_leaves_through_the_low_edge():
    result = tw.drift(runs([-200, 25, 200], rate_ghz_per_k=-2e-3), 25, 3)
    assert result["warmer_dvdt_mv_per_k"] == pytest.approx(-1.0)
    assert (result["warmer_k"], result["colder_k"]) == pytest.approx((150, 100))
    assert (result["warmer_edge_v"], result["colder_edge_v"]) == (0.15, 0.40)


def test_window_not_left_within_the_runs_is_unbounded():
    result = tw.drift(runs([-40, 25, 85]), 25, 3)
    assert math.isinf(result["warmer_k"]) and math.isinf(result["colder_k"])
    assert (result["warmer_span_c"], result["colder_span_c"]) == (85, -40)
    assert math.isnan(result["warmer_limit_c"])


def test_crossing_is_interpolated_between_the_bracketing_runs():
    # f(0.40 V) at 25 C is 4.60 GHz; +2 MHz/K to 85 C, then +10 MHz/K, so it reaches 4.8 GHz at 93 C
    tables = runs([25, 85, 125])
    tables[85] = {key: (value[0] + 0.06, 1.0) for key, value in tables[85].items()}
    tables[125] = {key: (value[0] + 0.06 + 0.36, 1.0) for key, value in tables[125].items()}
    result = tw.drift(tables, 25, 3)
    assert result["warmer_limit_c"] == pytest.approx(85 + (0.2 - 0.12) / 0.01)
    assert result["warmer_k"] == pytest.approx(60 + 8)


def test_lock_points_at_each_temperature():
    tables = runs([25, 85, 400])
    del tables[85][(3, 0.275)]
    points = tw.lock_points(tables, 3)
    assert points[25] == pytest.approx(0.300)
    assert math.isnan(points[85])
    assert points[400] is None


def test_bad_runs_fail():
    with pytest.raises(WindowError):
        tw.drift(runs([25]), 25, 3)
    with pytest.raises(WindowError):
        tw.drift(runs([25, 85]), 50, 3)
    with pytest.raises(WindowError):
        tw.drift(runs([25, 85], kvco=2.0, centre_ghz=4.75), 25, 3)
    with pytest.raises(WindowError):
        tw.drift(runs([25, 85]), 25, 4)


def test_command_reads_point_tables(tmp_path, capsys):
    def write(name, temp):
        lines = [f"3 {v:.3f} {ghz:.6f} {mw}" for (_, v), (ghz, mw) in band_points(temp).items()]
        path = tmp_path / name
        path.write_text("# band vctrl_v frequency_ghz vco_supply_mw\n" + "\n".join(lines) + "\n")
        return str(path)
    assert tw.main(["tw", write("cal.txt", 25), "25", write("hot.txt", 300), "300"]) == 0
    output = capsys.readouterr().out
    assert "warmer_k = 200" in output
    assert "# band 3 at 300 C: 4.8 GHz outside the window" in output
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("3 0.15 4.9\n")
    assert tw.main(["tw", write("cal.txt", 25), "25", str(garbled), "85"]) == 1
    assert tw.main(["tw", write("cal.txt", 25), "warm", write("hot.txt", 85), "85"]) == 1
    assert tw.main(["tw", write("cal.txt", 25), "25", write("hot.txt", 85), "25"]) == 1
