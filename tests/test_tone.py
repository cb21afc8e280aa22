import pathlib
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
