import numpy as np
import pytest

from altone import current_spread

CASES = "tests/cases"


def test_spread_of_known_values():
    values = [9.0, 10.0, 11.0, 10.0]
    result = current_spread.spread(values)
    sigma = np.sqrt(2 / 3)
    assert result["mean"] == pytest.approx(10.0)
    assert result["sigma"] == pytest.approx(sigma)
    assert result["sigma_pct"] == pytest.approx(sigma * 10)
    assert result["low"] == pytest.approx(10 - 3 * sigma)
    assert result["high"] == pytest.approx(10 + 3 * sigma)


def test_sigma_is_relative_to_the_mean():
    narrow = current_spread.spread([29.0, 31.0])["sigma_pct"]
    doubled = current_spread.spread([58.0, 62.0])["sigma_pct"]
    wide = current_spread.spread([28.0, 32.0])["sigma_pct"]
    assert doubled == pytest.approx(narrow)
    assert wide == pytest.approx(2 * narrow)


def test_extremes_found_in_both_orders():
    values = [30.0, 27.5, 31.0, 33.5, 29.0]
    forward = current_spread.spread(values)
    backward = current_spread.spread(values[::-1])
    assert (forward["lowest"], forward["highest"]) == (1, 3)
    assert (backward["lowest"], backward["highest"]) == (3, 1)
    assert forward["sigma"] == pytest.approx(backward["sigma"])


@pytest.mark.parametrize("values", [[30.0], [30.0, float("nan")], [-1.0, 1.0], []])
def test_bad_values_fail(values):
    with pytest.raises(current_spread.SpreadError):
        current_spread.spread(values)


def test_logs_read_in_order(tmp_path):
    paths = []
    for index, (icp, header) in enumerate([(29.5, 1100.0), (30.5, 1150.0)]):
        path = tmp_path / f"seed{index}.log"
        path.write_text(f"note\nicp_ua = {icp}\nheader_ua = {header}\nbias_uw = 70\n")
        paths.append(str(path))
    values = current_spread.read_logs(paths)
    assert values["icp_ua"].tolist() == [29.5, 30.5]
    assert values["header_ua"].tolist() == [1100.0, 1150.0]


def test_missing_value_fails():
    with pytest.raises(current_spread.SpreadError, match="header_ua"):
        current_spread.read_logs([f"{CASES}/bias_seed_no_header.log"])


def test_garbled_value_fails():
    with pytest.raises(current_spread.SpreadError, match="not a number"):
        current_spread.read_logs([f"{CASES}/bias_seed_garbled.log"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(current_spread.SpreadError):
        current_spread.read_logs([str(tmp_path / "absent.log")])
    with pytest.raises(current_spread.SpreadError):
        current_spread.read_logs([])


def test_command_fails_on_garbled_values(capsys):
    with pytest.raises(SystemExit, match="garbled"):
        current_spread.main(["spread", "30.1", "thirty"])
    current_spread.main(["spread", "29", "31"])
    assert "sigma_pct = " in capsys.readouterr().out
