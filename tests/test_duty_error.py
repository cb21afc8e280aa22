import pytest

from altone import duty_error
from altone.measure import MeasureError


def test_farthest_below_half_is_found_in_either_order():
    assert duty_error.farthest([50.4, 48.7, 51.1]) == 1
    assert duty_error.farthest([51.1, 48.7, 50.4]) == 1


def test_farthest_above_half_is_found_in_either_order():
    assert duty_error.farthest([49.6, 52.2, 48.9]) == 1
    assert duty_error.farthest([48.9, 52.2, 49.6]) == 1


def test_command_prints_the_signed_error(capsys):
    duty_error.main(["50.2", "47.5", "51.0"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed == {"index": "1", "duty_pct": "47.5000", "error_pct": "-2.5000"}


@pytest.mark.parametrize("words", [[], ["abc"], ["120"], ["nan"]])
def test_missing_or_garbled_duties_fail(words):
    with pytest.raises(MeasureError):
        duty_error.main(words)
