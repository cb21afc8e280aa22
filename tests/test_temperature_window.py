import math

import pytest

from altone import temperature_window as tw
from altone.temperature_window import WindowError

WINDOW = (0.15, 0.275, 0.40)


def linear_points(temp, centre_ghz=4.85, kvco=-2.0, rate_ghz_per_k=1e-3, band=3, curvature=0.0):
    """One band whose frequency is centre + kvco (v - 0.275) + curvature (v - 0.275)^2 + rate (T - 25)."""
    return {(band, v): (centre_ghz + kvco * (v - 0.275) + curvature * (v - 0.275) ** 2
                        + rate_ghz_per_k * (temp - 25), 1.0) for v in WINDOW}


# BAND CURVE

def test_lock_point_and_gain_on_a_known_parabola():
    coefficients = tw.curve(linear_points(25, curvature=4.0), 3)
    vctrl = tw.lock_vctrl(coefficients)
    assert 4.85 - 2.0 * (vctrl - 0.275) + 4.0 * (vctrl - 0.275) ** 2 == pytest.approx(4.8)
    assert tw.gain(coefficients, vctrl) == pytest.approx(-2.0 + 8.0 * (vctrl - 0.275))


def test_band_without_the_target_fails():
    with pytest.raises(WindowError):
        tw.lock_vctrl(tw.curve(linear_points(25, centre_ghz=5.5), 3))


def test_band_without_its_mid_point_fails():
    points = linear_points(25)
    del points[(3, 0.275)]
    with pytest.raises(WindowError, match="0.275"):
        tw.curve(points, 3)


# DRIFT

def test_known_window_in_both_orders():
    cool, warm = linear_points(25), linear_points(85)
    for points, temp, other, other_temp in ((cool, 25, warm, 85), (cool, 25, warm, -35)):
        if other_temp < 0:
            other = linear_points(-35)
        result = tw.window(points, temp, other, other_temp, 3)
        assert result["lock_v"] == pytest.approx(0.300)
        assert result["kvco_ghz_per_v"] == pytest.approx(-2.0)
        assert result["dfdt_mhz_per_k"] == pytest.approx(1.0)
        assert result["dvdt_mv_per_k"] == pytest.approx(0.5)
        assert result["edge_high_k"] == pytest.approx(200)
        assert result["edge_low_k"] == pytest.approx(-300)
        assert result["linear_high_k"] == pytest.approx(200)
        assert result["linear_low_k"] == pytest.approx(-300)
        assert (result["warmer_k"], result["colder_k"]) == pytest.approx((200, 300))
        assert (result["warmest_c"], result["coldest_c"]) == pytest.approx((225, -275))


def test_ring_slowing_when_hot_moves_vctrl_down():
    result = tw.window(linear_points(25, rate_ghz_per_k=-2e-3), 25, linear_points(85, rate_ghz_per_k=-2e-3), 85, 3)
    assert result["dvdt_mv_per_k"] == pytest.approx(-1.0)
    assert (result["warmer_k"], result["colder_k"]) == pytest.approx((150, 100))


def test_calibration_temperature_sets_the_lock_point():
    result = tw.window(linear_points(85), 85, linear_points(25), 25, 3)
    assert result["lock_v"] == pytest.approx(0.330)
    assert (result["warmer_k"], result["colder_k"]) == pytest.approx((140, 360))


def test_curved_band_edges_differ_from_the_linear_estimate():
    points = {key: (value[0] + (0.003 * 60 if key[1] == 0.40 else 0.0), 1.0)
              for key, value in linear_points(85).items()}
    result = tw.window(linear_points(25), 25, points, 85, 3)
    assert result["edge_high_k"] == pytest.approx(0.2 / 0.004)
    share_at_lock = (0.300 - 0.15) * (0.300 - 0.275) / ((0.40 - 0.15) * (0.40 - 0.275))
    dfdt = (0.06 + 0.18 * share_at_lock) / 60
    assert result["linear_high_k"] == pytest.approx(0.1 / (dfdt / 2.0))


def test_no_drift_never_reaches_an_edge():
    result = tw.window(linear_points(25), 25, linear_points(25), 85, 3)
    assert math.isinf(result["warmer_k"]) and math.isinf(result["colder_k"])


def test_same_temperature_or_wrong_sign_fails():
    with pytest.raises(WindowError):
        tw.window(linear_points(25), 25, linear_points(85), 25, 3)
    with pytest.raises(WindowError):
        tw.window(linear_points(25, kvco=2.0, centre_ghz=4.75), 25, linear_points(85, kvco=2.0, centre_ghz=4.75), 85, 3)


def test_command_reads_point_tables(tmp_path, capsys):
    def write(name, temp):
        lines = [f"3 {v:.3f} {ghz:.6f} {mw}" for (_, v), (ghz, mw) in linear_points(temp).items()]
        path = tmp_path / name
        path.write_text("# band vctrl_v frequency_ghz vco_supply_mw\n" + "\n".join(lines) + "\n")
        return str(path)
    assert tw.main(["tw", write("cal.txt", 25), "25", write("hot.txt", 85), "85"]) == 0
    assert "warmer_k = 200" in capsys.readouterr().out
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("3 0.15 4.9\n")
    assert tw.main(["tw", write("cal.txt", 25), "25", str(garbled), "85"]) == 1
    assert tw.main(["tw", write("cal.txt", 25), "warm", write("hot.txt", 85), "85"]) == 1
