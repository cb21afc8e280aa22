import math

import numpy as np
import pytest

from altone import streams


def write_dump(path, rows, end=None):
    lines = [" ".join(str(value) for value in row) for row in rows]
    lines.append(f"end {len(rows) if end is None else end}")
    path.write_text("\n".join(lines) + "\n")
    return path


def sample_rows(count):
    return [(n % 100 - 50, n % 2, n % 4 - 1, 16 + n % 4 - 1, 16) for n in range(count)]


def test_read_dump_returns_every_field(tmp_path):
    dump = streams.read_dump(write_dump(tmp_path / "good.txt", sample_rows(40)), 40)
    assert list(dump) == list(streams.FIELDS)
    assert dump["tone"][3] == -47 and dump["y"][2] == 1 and dump["n"][2] == 17


@pytest.mark.parametrize("damage", ["short", "no_end", "bad_count", "text", "fields", "range"])
def test_read_dump_rejects_a_short_or_garbled_file(tmp_path, damage):
    rows = sample_rows(40)
    path = tmp_path / "bad.txt"
    if damage == "short":
        write_dump(path, rows[:39])
    elif damage == "no_end":
        path.write_text("\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    elif damage == "bad_count":
        write_dump(path, rows, end=41)
    elif damage == "text":
        rows[5] = (1, 0, "x", 16, 16)
        write_dump(path, rows)
    elif damage == "fields":
        rows[5] = (1, 0, 0, 16)
        write_dump(path, rows)
    else:
        rows[5] = (1, 0, 3, 16, 16)
        write_dump(path, rows)
    with pytest.raises(ValueError):
        streams.read_dump(path, 40)


def test_read_dump_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        streams.read_dump(tmp_path / "absent.txt", 1)


def test_mismatch_bits_counts_two_complement_bits_in_both_orders():
    widths = {"tone": 15, "y": 3}
    first = {"tone": np.array([0, 5, -1, 100]), "y": np.array([0, 2, -1, 1])}
    second = {"tone": np.array([0, 4, 0, 100]), "y": np.array([0, -1, -1, 1])}
    # 5 ^ 4 is one bit, -1 against 0 is all fifteen, 2 against -1 (010, 111) is two
    assert streams.mismatch_bits(first, second, widths) == 18
    assert streams.mismatch_bits(second, first, widths) == 18
    assert streams.mismatch_bits(first, first, widths) == 0


def test_mismatch_bits_rejects_unequal_lengths():
    with pytest.raises(ValueError):
        streams.mismatch_bits({"bit": np.array([0, 1])}, {"bit": np.array([0])}, {"bit": 1})


def sine_with_spur(spur_dbc, spur_frequency, samples=65536):
    n = np.arange(samples)
    tone = 8000 * np.sin(2 * np.pi * 0.0123 * n)
    return tone + 8000 * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_frequency * n)


@pytest.mark.parametrize("spur_frequency", [0.003, 0.21])
def test_sfdr_of_a_known_spur(spur_frequency):
    assert streams.sfdr_db(sine_with_spur(-70, spur_frequency)) == pytest.approx(70, abs=0.5)
    assert streams.sfdr_db(sine_with_spur(-35, spur_frequency)) == pytest.approx(35, abs=0.5)


def test_sfdr_rejects_short_or_constant_streams():
    with pytest.raises(ValueError):
        streams.sfdr_db(np.ones(100))
    with pytest.raises(ValueError):
        streams.sfdr_db(np.full(4096, 7))


def test_worst_picks_the_smaller_figure_in_both_orders():
    assert streams.worst({"1mhz": 71.0, "20mhz": 62.0}) == ("20mhz", 62.0)
    assert streams.worst({"1mhz": 62.0, "20mhz": 71.0}) == ("1mhz", 62.0)
    with pytest.raises(ValueError):
        streams.worst({"1mhz": math.nan, "20mhz": 70.0})
    with pytest.raises(ValueError):
        streams.worst({})


def test_tone_frequency_of_a_known_sine():
    n = np.arange(65536)
    f_sample = 300e6
    for frequency in (1.0003e6, 19.9966e6):
        measured = streams.tone_frequency(np.sin(2 * np.pi * frequency / f_sample * n), f_sample)
        assert measured == pytest.approx(frequency, rel=2e-4)
