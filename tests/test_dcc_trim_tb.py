import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["tb/dcc_trim_tb.sv", "rtl/dcc_trim.sv", "rtl/synchroniser.sv"]


def decisions(first_high):
    """Comparator decisions at codes -15 to 15, high from first_high up."""
    return "".join("1" if code >= first_high else "0" for code in range(-15, 16))


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")
    path = tmp_path_factory.mktemp("dcc_trim") / "dcc_trim_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def trim(image, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, printed


def test_searches_end_below_their_crossings_and_the_mean_is_applied(image):
    result, printed = trim(image, f"+direct={decisions(4)}", f"+swapped={decisions(0)}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert (printed["direct"], printed["swapped"], printed["applied"], printed["fail"]) == ("3", "-1", "1", "0")


def test_exchanged_offsets_give_the_same_mean(image):
    _, printed = trim(image, f"+direct={decisions(-3)}", f"+swapped={decisions(7)}")
    assert (printed["direct"], printed["swapped"], printed["applied"]) == ("-4", "6", "1")


def test_mean_is_rounded_up(image):
    _, printed = trim(image, f"+direct={decisions(5)}", f"+swapped={decisions(0)}")
    assert (printed["direct"], printed["swapped"], printed["applied"]) == ("4", "-1", "2")


def test_a_one_sided_search_sets_fail(image):
    _, printed = trim(image, f"+direct={decisions(-20)}", f"+swapped={decisions(0)}")
    assert printed["direct"] == "-15" and printed["fail"] == "1"


def test_missing_decisions_stop_the_bench(image):
    result, printed = trim(image, f"+direct={decisions(4)}")
    assert result.returncode != 0 or "applied" not in printed
