import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from altone import streams, tone

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["tb/tone_tb.sv", "rtl/tone_gen.sv", "rtl/mash11.sv", "rtl/p_register.sv", "rtl/synchroniser.sv"]
SAMPLES = 65536
NOMINAL = {"1mhz": 1e6, "20mhz": 20e6}


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    image = tmp_path_factory.mktemp("icarus") / "tone_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT, check=True)
    return image


@pytest.fixture(scope="module")
def dumps(testbench):
    paths = {}
    for name in sorted(tone.TONES):
        paths[name] = testbench.parent / f"{name}.txt"
        result = subprocess.run(["vvp", "-n", str(testbench), *tone.plusargs(name, SAMPLES, str(paths[name]))],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        assert f"PASS {SAMPLES} samples" in result.stdout
    return paths


@pytest.mark.parametrize("name", sorted(tone.TONES))
def test_rtl_matches_the_reference_bit_for_bit(dumps, name):
    simulated = streams.read_dump(dumps[name], SAMPLES)
    expected = tone.reference(name, SAMPLES)
    assert len(simulated["tone"]) == SAMPLES
    for field in streams.FIELDS:
        differing = np.flatnonzero(simulated[field] != expected[field])
        assert differing.size == 0, f"{field} first differs at sample {differing[:1]}"
    assert streams.mismatch_bits(simulated, expected, streams.FIELD_BITS) == 0


def test_compare_counts_differences_and_rejects_short_dumps(dumps, tmp_path):
    swapped = tone.compare({"1mhz": dumps["20mhz"], "20mhz": dumps["1mhz"]}, SAMPLES)
    assert swapped["tone_mismatch_bits"] > 1000

    short = tmp_path / "short.txt"
    lines = dumps["1mhz"].read_text().splitlines()
    short.write_text("\n".join(lines[:1000]) + f"\nend 1000\n")
    with pytest.raises(ValueError):
        tone.compare({"1mhz": short, "20mhz": dumps["20mhz"]}, SAMPLES)


@pytest.mark.parametrize("name", sorted(tone.TONES))
def test_reference_tone_frequency(name):
    setting = tone.TONES[name]
    exact = tone.exact_frequency(setting["digits"], setting["coefficient_shift"])
    measured = streams.tone_frequency(tone.reference(name, SAMPLES)["tone"], tone.F_REF)
    assert exact == pytest.approx(NOMINAL[name], rel=1e-3)
    assert measured == pytest.approx(exact, rel=2e-4)


@pytest.mark.parametrize("name", sorted(tone.TONES))
def test_internal_words_stay_in_range(name):
    setting = tone.TONES[name]
    words, _, peaks = tone.biquad(setting["digits"], setting["coefficient_shift"], setting["amplitude"], SAMPLES)
    assert peaks["x_a"] < 2 ** (tone.WORD_BITS - 1)
    assert peaks["x_b"] < 2 ** (tone.WORD_BITS - 1)
    assert peaks["error"] < 2 ** (tone.ERROR_BITS - 1)
    # the tone holds its start amplitude, within the cos/sin skew of the integrators
    assert np.abs(words).max() == pytest.approx(setting["amplitude"], rel=0.03)


@pytest.mark.parametrize("name", sorted(tone.TONES))
def test_mash_range_and_mean(name):
    setting = tone.TONES[name]
    streams_of_tone = tone.reference(name, SAMPLES)
    y = streams_of_tone["y"]
    assert set(np.unique(y)) <= {-1, 0, 1, 2}
    assert set(np.unique(streams_of_tone["n"])) <= {15, 16, 17, 18}

    presented = np.concatenate(([setting["amplitude"]], streams_of_tone["tone"][:-1]))
    target = ((presented >> setting["mash_shift"]) + tone.MASH_OFFSET).sum() / 2 ** tone.MASH_BITS
    # a MASH 1-1 output sum tracks its input sum to within two counts
    assert abs(y.sum() - target) <= 2
    assert y.mean() == pytest.approx(tone.MASH_OFFSET / 2 ** tone.MASH_BITS, abs=2e-4)


def test_p_follows_the_divide_ratio_one_reference_cycle_later():
    reference = tone.reference("20mhz", 4096)
    assert reference["p"][0] == tone.N_CENTRE
    assert np.array_equal(reference["p"][1:], reference["n"][:-1])


def test_reference_rejects_a_mash_input_out_of_range():
    with pytest.raises(ValueError):
        tone.mash11(np.array([-30000, 0, 30000]), 0, offset=100)


# AMPLITUDE BOUND

def register_table():
    text = (ROOT / "rtl" / "control_registers.sv").read_text()
    block = text[text.index("AMPLITUDE_LIMIT = {"):]
    block = block[:block.index("};")]
    values = [int(value) for value in re.findall(r"15'd(\d+)", block)]
    assert len(values) == 8 * tone.B_CLASSES
    # shift 7 first, each row from the top class down
    rows = [values[i:i + tone.B_CLASSES][::-1] for i in range(0, len(values), tone.B_CLASSES)]
    return tuple(tuple(row) for row in rows[::-1])


def test_register_table_is_the_models():
    assert register_table() == tone.AMPLITUDE_LIMIT


def test_b_class_is_the_leading_one_and_two_bits_below():
    assert list(tone.b_class(np.array([1, 2, 3, 4, 7, 230, 2832, 4096, 8191]))) == [0, 4, 6, 8, 11, 31, 45, 48, 51]
    for index in (12, 31, 45, 51):
        low, high = tone.class_span(index)
        assert tone.b_class(low) == tone.b_class(high) == index
        assert tone.b_class(low - 1) == index - 1 and tone.b_class(high + 1) == index + 1


def test_limit_refuses_b_outside_the_classes_and_accepts_the_self_test_tones():
    assert tone.amplitude_limit(0, 0) == -1 and tone.amplitude_limit(-1, 3) == -1
    assert tone.amplitude_limit(tone.B_LIMIT, 0) == -1 and tone.amplitude_limit(tone.B_LIMIT - 1, 0) > 0
    for setting in tone.TONES.values():
        assert tone.accepted(setting["digits"], setting["coefficient_shift"], setting["amplitude"])
        assert not tone.accepted(setting["digits"], setting["coefficient_shift"], 1 << 14)
    assert not tone.accepted(((1, 13),), 0, 0)


def test_overflow_edge_at_known_words():
    # edges of x_b at shift 5 and of x_a at shift 0, given in both orders
    for b, shift, clean in ((2832, 5, 5229), (2832, 0, 9530), (8192, 5, 693)):
        first = tone.word_overflow(np.array([b, b]), shift, np.array([clean, clean + 1]), 6000)
        second = tone.word_overflow(np.array([b, b]), shift, np.array([clean + 1, clean]), 6000)
        assert list(first) == [False, True] and list(second) == [True, False]
    assert list(tone.largest_clean_amplitude(np.array([8192, 2832]), 5, 6000)) == [693, 5229]


@pytest.mark.parametrize("shift", [0, 5, 7])
def test_table_entries_run_clean_at_the_class_ends(shift):
    classes = [8, 31, 45, 49, 51]
    b = np.array([value for index in classes for value in tone.class_span(index)])
    entries = np.array([tone.AMPLITUDE_LIMIT[shift][index] for index in classes for _ in range(2)])
    assert not tone.word_overflow(b, shift, entries, 8192).any()
    # twice the entry overflows where x_b sets the bound
    assert tone.word_overflow(b[-2:], shift, np.minimum(2 * entries[-2:], (1 << 14) - 1), 8192).all()


# BOUNDARY WORDS IN THE REGISTER BLOCK

@pytest.fixture(scope="module")
def word_run(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    work = tmp_path_factory.mktemp("words")
    image = work / "tone_word_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "tb/tone_word_tb.sv", "rtl/control_registers.sv",
                    "rtl/tone_gen.sv"], cwd=ROOT, check=True)
    script, dump = work / "script.txt", work / "dump.txt"
    runs = tone.word_script(script)
    result = subprocess.run(["vvp", "-n", str(image), f"+script={script}", f"+dump={dump}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return runs, dump, result.stdout


def test_boundary_words_run_and_the_next_amplitude_is_refused(word_run):
    runs, dump, log = word_run
    failures, figures = tone.check_words(runs, dump, log)
    assert failures == []
    assert sorted(figures) == sorted(tone.BOUNDARY_WORDS)
    assert "mismatches 0" in log


def test_word_check_fails_on_a_failed_write_a_changed_tone_and_a_short_dump(word_run, tmp_path):
    runs, dump, log = word_run
    failed_write = "FAIL at 100 ps: write 38fc to 4: reg_error 0\n" + log.replace("failures 0", "failures 1")
    assert len(tone.check_words(runs, dump, failed_write)[0]) == 1
    assert len(tone.check_words(runs, dump, log.replace("mismatches 0", "mismatches 12"))[0]) == 1
    assert len(tone.check_words(runs, dump, "")[0]) == 1

    lines = dump.read_text().splitlines()
    changed = tmp_path / "changed.txt"
    first = lines.index("run 4096") + 100
    lines[first] = str(int(lines[first]) + 1)
    changed.write_text("\n".join(lines) + "\n")
    failures, _ = tone.check_words(runs, changed, log)
    assert len(failures) == 1 and "differs from the model" in failures[0]

    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:5000]) + "\n")
    with pytest.raises(ValueError):
        tone.check_words(runs, short, log)
