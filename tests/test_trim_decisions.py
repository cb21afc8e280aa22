import pytest

from altone import trim_decisions as trim
from altone.measure import MeasureError

STEP = 3.5e-3


def staircase(offset=0.0, codes=range(-15, 16)):
    """A staircase of 3.5 mV a code that crosses zero between codes 2 and 3 less offset / step."""
    return {code: offset + (code - 2.5) * STEP for code in codes}


# DECISIONS

def test_measured_codes_decide_by_their_level():
    found = trim.decisions(staircase(), 0.0)
    assert [found[code] for code in (-15, 2, 3, 15)] == [False, False, True, True]


def test_threshold_moves_the_crossing_both_ways():
    up = trim.bits(trim.decisions(staircase(), 2.1 * STEP))
    down = trim.bits(trim.decisions(staircase(), -2.1 * STEP))
    assert up.index("1") == 15 + 5
    assert down.index("1") == 15 + 1


def test_gap_with_agreeing_ends_is_filled():
    levels = staircase(codes=[-15, 0, 1, 2, 3, 4, 15])
    found = trim.decisions(levels, 0.0)
    assert found[-7] is False and found[9] is True


def test_gap_across_the_crossing_stays_open():
    levels = staircase(codes=[-15, 0, 8, 15])
    found = trim.decisions(levels, 0.0)
    assert found[3] is None and found[0] is False and found[8] is True


def test_open_ends_are_left_open():
    levels = staircase(codes=[0, 1])
    found = trim.decisions(levels, 0.0)
    assert found[-15] is False and found[15] is None
    found = trim.decisions(staircase(codes=[5, 6]), 0.0)
    assert found[15] is True and found[-15] is None


def test_bits_refuse_an_open_decision():
    with pytest.raises(MeasureError):
        trim.bits(trim.decisions(staircase(codes=[0, 8]), 0.0))


# CODES TO MEASURE

def test_first_codes_bracket_each_threshold():
    nominal = staircase(codes=[-15, -8, 0, 8, 15])
    codes = trim.first_codes(nominal, [2 * STEP, -2 * STEP], margin=0)
    assert codes == [0, 1, 4, 5]


def test_first_codes_follow_the_seed_shift_both_ways():
    nominal = staircase(codes=[-15, -8, 0, 8, 15])
    assert trim.first_codes(nominal, [0.0], margin=0, shift=2 * STEP) == [0, 1]
    assert trim.first_codes(nominal, [0.0], margin=0, shift=-2 * STEP) == [4, 5]


def test_first_codes_margin_widens_both_sides():
    nominal = staircase(codes=[-15, -8, 0, 8, 15])
    assert trim.first_codes(nominal, [0.0], margin=1) == [1, 2, 3, 4]


def test_wanted_is_empty_once_every_decision_is_settled():
    levels = staircase(codes=[-15, 0, 1, 2, 3, 4, 15])
    assert trim.wanted(levels, [0.0, STEP], STEP) == []


def test_wanted_asks_for_the_pair_at_an_interpolated_crossing():
    levels = staircase(codes=[-15, 0, 8, 15])
    assert trim.wanted(levels, [0.0], STEP) == [2, 3]


def test_wanted_extrapolates_beyond_the_measured_codes():
    levels = staircase(codes=[-2, -1, 0])
    assert trim.wanted(levels, [0.0], STEP) == [2, 3]
    levels = staircase(codes=[6, 7])
    assert trim.wanted(levels, [0.0], STEP) == [2, 3]


def test_wanted_clamps_to_the_code_range():
    levels = staircase(codes=[10, 11])
    assert trim.wanted(levels, [-30 * STEP], STEP) == [-15, -14]


# COMMAND

def test_command_prints_both_searches(capsys):
    words = [f"{code}={level:.6f}" for code, level in staircase().items()]
    trim.main(["bits", "--threshold", str(2.1 * STEP), "--threshold", str(-2.1 * STEP), "--", *words])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["decisions0"].index("1") == 20
    assert printed["decisions1"].index("1") == 16


@pytest.mark.parametrize("word", ["3", "3=", "x=0.1", "16=0.1", "2=nan"])
def test_garbled_levels_fail(word):
    with pytest.raises(MeasureError):
        trim.parse_levels([word])


def test_a_code_given_twice_fails():
    with pytest.raises(MeasureError):
        trim.parse_levels(["1=0.1", "1=0.2"])
