import pytest

from altone import tuning_curves


def points_file(path, scale):
    lines = ["# band vctrl_v frequency_ghz vco_supply_mw"]
    for band in range(4):
        lines += [f"{band} 0.15 {scale * (6.0 - 0.5 * band):.4f} 1.3", f"{band} 0.40 {scale * (5.4 - 0.5 * band):.4f} 1.1"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_curve_runs_in_order_of_vctrl(tmp_path):
    points = tuning_curves.read_points(points_file(tmp_path / "points.txt", 1.0))
    vctrl, ghz = tuning_curves.curve(points, 1)
    assert vctrl == [0.15, 0.40]
    assert ghz == pytest.approx([5.5, 4.9])


def test_both_loads_make_one_small_picture(tmp_path):
    out = tmp_path / "curves.png"
    status = tuning_curves.main([str(out), "--points", "typical", "0.15 fF", points_file(tmp_path / "a.txt", 1.0),
                                 "--points", "typical", "0.3 fF", points_file(tmp_path / "b.txt", 0.95)])
    assert status == 0
    assert 0 < out.stat().st_size < 80_000


def test_a_garbled_or_missing_points_file_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.15 fast 1.3\n")
    out = tmp_path / "curves.png"
    for path in (str(garbled), str(tmp_path / "missing.txt")):
        assert tuning_curves.main([str(out), "--points", "typical", "0.15 fF", path]) == 2
    assert not out.exists()


def test_shift_is_the_second_load_against_the_first(tmp_path):
    first = tuning_curves.read_points(points_file(tmp_path / "a.txt", 1.0))
    second = tuning_curves.read_points(points_file(tmp_path / "b.txt", 0.99))
    bands, shares = tuning_curves.shift(first, second, 0.15)
    assert bands == [0, 1, 2, 3]
    assert shares == pytest.approx([-1.0] * 4, abs=2e-3)
