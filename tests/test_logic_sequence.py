import pathlib
import re
import shutil
import subprocess

import pytest

from altone import calibration

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["tb/logic_sequence_tb.sv", *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))]
REFERENCE_HZ = 300e6
SLIP_LIMIT = int(1.4e-6 * REFERENCE_HZ)  # a 0.5 % error must be flagged within 1.4 us


def parse(log):
    """Figures of one run as a dict of lists, in the order printed; the run must have reached DONE."""
    if "DONE" not in log.split():
        raise ValueError("run did not finish")
    figures = {}
    for line in log.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(int(match.group(2)))
    return figures


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    path = tmp_path_factory.mktemp("icarus") / "logic_sequence_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), *SOURCES], cwd=ROOT, check=True)
    return path


def run(image, scenario, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), f"+scenario={scenario}", *plusargs],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return parse(result.stdout)


def last(figures, name):
    return figures[name][-1]


def picked(figures, n):
    return calibration.icp_code_from_counts(last(figures, "cal_low"), last(figures, "cal_mid"), last(figures, "cal_high"), n)


def test_parse_needs_a_finished_run():
    with pytest.raises(ValueError):
        parse("lock_cycles = 2400\nband = 7\n")
    assert parse("band = 7\nband = -3\nDONE\n") == {"band": [7, -3]}


def test_parse_ignores_garbled_lines():
    figures = parse("band = seven\nicp = 3\nDONE\n")
    assert "band" not in figures
    assert figures["icp"] == [3]


def test_nominal_start_up(image):
    figures = run(image, "nominal")
    assert 3456 <= last(figures, "lock_cycles") <= 3712
    assert last(figures, "ready_cycles") - last(figures, "lock_cycles") >= 4096
    assert last(figures, "ready") == 1 and last(figures, "lock") == 1
    assert last(figures, "band") == 7
    difference = last(figures, "cal_count")
    assert 101 <= difference <= 104
    assert difference == last(figures, "cal_low") - last(figures, "cal_high")
    assert (last(figures, "icp"), last(figures, "cal_fail")) == tuple(map(int, picked(figures, 16)))
    assert last(figures, "trim_direct") == -10 and last(figures, "trim_swapped") == -3
    assert last(figures, "trim_applied") == -6
    assert (last(figures, "code_up"), last(figures, "code_dn")) == (0, 6)
    assert last(figures, "dcc_fail") == 0 and last(figures, "loss_of_lock") == 0


def test_divider_is_sixteen_during_the_gain_steps(image):
    figures = run(image, "nominal", "+n=11", "+top_hz=4.6e9")
    assert last(figures, "ready") == 1 and last(figures, "lock") == 1
    assert last(figures, "calibration_p_errors") == 0
    assert last(figures, "p") == 11
    assert last(figures, "icp") == picked(figures, 11)[0]


def test_slow_oscillator_gain_raises_the_pump_code(image):
    figures = run(image, "nominal", "+kvco=-0.97e9")
    difference = last(figures, "cal_count")
    assert 48 <= difference <= 51
    assert last(figures, "icp") == picked(figures, 16)[0]
    assert last(figures, "icp") >= 9


def test_gain_beyond_the_table_fails_calibration(image):
    figures = run(image, "nominal", "+kvco=-0.3e9")
    assert last(figures, "cal_count") <= 17
    assert (last(figures, "icp"), last(figures, "cal_fail")) == (15, 1)


def test_target_beyond_every_band_fails_calibration(image):
    figures = run(image, "nominal", "+top_hz=9e9")
    assert last(figures, "band") == 14
    assert last(figures, "cal_fail") == 1
    assert last(figures, "ready") == 0 and last(figures, "lock") == 0


@pytest.mark.parametrize("duty, comparator, direct, swapped, failed", [
    ("-2.9", "0", 14, 14, 0),   # crossing at +14.5
    ("-3.1", "0", 15, 15, 1),   # still below 50 % at +15
    ("3.1", "0", -15, -15, 1),  # still above 50 % at -15
    ("0", "2.9", -15, 14, 0),   # offset at the ends, mean at mid code
    ("0", "3.1", -15, 15, 1),   # offset beyond the direct search
])
def test_trim_ends(image, duty, comparator, direct, swapped, failed):
    figures = run(image, "nominal", f"+duty_offset={duty}", f"+comparator_offset={comparator}")
    assert (last(figures, "trim_direct"), last(figures, "trim_swapped")) == (direct, swapped)
    assert last(figures, "trim_applied") == (direct + swapped + 1) // 2
    assert last(figures, "dcc_fail") == failed


def test_mission_slip_restarts_the_sequence(image):
    figures = run(image, "slip")
    assert last(figures, "slip_cycles") <= SLIP_LIMIT
    assert last(figures, "ready_after_slip") == 0
    assert last(figures, "ready") == 1 and last(figures, "lock") == 1
    assert last(figures, "loss_of_lock") == 1


def test_test_mode_slip_is_flagged_only(image):
    figures = run(image, "test_slip")
    assert last(figures, "slip_cycles") <= SLIP_LIMIT
    assert last(figures, "loss_of_lock") == 1
    assert last(figures, "ready") == 1


def test_stopped_reference_clears_lock(image):
    figures = run(image, "reference_stop")
    assert last(figures, "stop_ns") <= 200
    assert last(figures, "lock") == 0 and last(figures, "loss_of_lock") == 1
    assert last(figures, "ready") == 0


def test_refused_writes_leave_the_loop_alone(image):
    figures = run(image, "refused")
    assert last(figures, "control") == 0x0010
    assert last(figures, "tone0_b") == 0x3D68
    assert last(figures, "tone1_b") == 0x8EAB
    assert last(figures, "tone1_shift") == 0x0093
    assert last(figures, "reg_error") == 1
    assert last(figures, "ready") == 1 and last(figures, "lock") == 1 and last(figures, "loss_of_lock") == 0
