import numpy as np
import pytest

from altone import pump

CASES = "tests/cases"
VOLTS = np.linspace(0.15, 0.40, 26)


# MATCHING

def test_match_known_answer():
    sink = -np.full(VOLTS.size, 90e-6)
    source = np.full(VOLTS.size, 90e-6)
    source[0] = 99e-6
    assert pump.match_pct(VOLTS, sink, source) == pytest.approx(9 / 94.5 * 100, rel=1e-9)


def test_match_takes_the_worst_in_both_orders():
    sink = -np.full(VOLTS.size, 90e-6)
    source = np.full(VOLTS.size, 90e-6)
    sink[3] = -93e-6
    source[20] = 85e-6
    forward = pump.match_pct(VOLTS, sink, source)
    backward = pump.match_pct(VOLTS[::-1], sink[::-1], source[::-1])
    assert forward == pytest.approx(5 / 87.5 * 100, rel=1e-9)
    assert backward == pytest.approx(forward)


def test_match_rejects_a_swapped_sign():
    current = np.full(VOLTS.size, 90e-6)
    with pytest.raises(pump.PumpError):
        pump.match_pct(VOLTS, current, current)


def test_code_currents_are_means_in_microamps():
    nominal = (15 + 5 * np.arange(16)) * 1e-6
    currents = pump.code_currents(-nominal * 1.02, nominal * 0.98)
    assert currents == pytest.approx(nominal * 1e6)


def test_code_currents_need_sixteen_codes():
    with pytest.raises(pump.PumpError):
        pump.code_currents(-np.ones(15), np.ones(15))


# OFFSET

def test_offset_step_in_both_orders():
    assert pump.offset_step_mv(0.0021, -0.0009) == pytest.approx(3.0)
    assert pump.offset_step_mv(-0.0009, 0.0021) == pytest.approx(3.0)


# SETTLING

def exponential(tau, step, start=20e-9, stop=800e-9, final=0.215):
    time = np.arange(0, stop, 0.2e-9)
    value = np.where(time < start, final + step, final + step * np.exp(-(time - start) / tau))
    return time, value


def test_settle_known_answer_from_above_and_below():
    for step in (0.12, -0.12):
        time, value = exponential(40e-9, step)
        assert pump.settle_time(time, value, 20e-9) == pytest.approx(40e-9 * np.log(120), rel=0.01)


def test_settle_scales_with_the_time_constant():
    fast = pump.settle_time(*exponential(30e-9, 0.12), 20e-9)
    slow = pump.settle_time(*exponential(60e-9, 0.12), 20e-9)
    assert slow / fast == pytest.approx(2.0, rel=0.01)


def test_settle_rejects_a_run_that_still_moves():
    time, value = exponential(300e-9, 0.12)
    with pytest.raises(pump.PumpError):
        pump.settle_time(time, value, 20e-9)


def test_settle_rejects_a_step_that_never_arrived():
    time = np.arange(0, 800e-9, 0.2e-9)
    with pytest.raises(pump.PumpError):
        pump.settle_time(time, np.full(time.size, 0.215), 20e-9)


# FILES

def test_garbled_sweep_fails():
    with pytest.raises(pump.PumpError):
        pump.read_columns(f"{CASES}/pump_sweep_garbled.txt", 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(pump.PumpError):
        pump.read_columns(tmp_path / "absent.txt", 1)


def test_missing_code_fails():
    log = f"{CASES}/pump_currents_missing_code.log"
    assert pump.one_value(log, "source_9") == pytest.approx(60e-6)
    with pytest.raises(pump.PumpError):
        pump.one_value(log, "sink_9")


def test_figures_from_written_files(tmp_path):
    np.savetxt(tmp_path / "match.txt",
               np.column_stack([VOLTS, -np.full(VOLTS.size, 90e-6), VOLTS, np.full(VOLTS.size, 88e-6)]))
    lines = [f"sink_{code} = {-(15 + 5 * code) * 1e-6}\nsource_{code} = {(15 + 5 * code) * 1e-6}" for code in range(16)]
    (tmp_path / "currents.log").write_text("\n".join(lines) + "\n")
    (tmp_path / "calibration.log").write_text(
        "offset_kv0 = 0.0012\nvctrl_kv0 = 0.3362\noffset_kv1 = 0.0004\nvctrl_kv1 = 0.2154\n")
    time, value = exponential(40e-9, 0.12)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, value]))
    result = pump.figures(tmp_path / "currents.log", tmp_path / "match.txt",
                          tmp_path / "calibration.log", tmp_path / "settle.txt", 20e-9)
    assert result["mismatch_pct"] == pytest.approx(2 / 89 * 100)
    assert result["icp_ua"][15] == pytest.approx(90.0)
    assert result["offset_step_mv"] == pytest.approx(0.8)
    assert result["step_mv"] == pytest.approx(120.8)
    assert result["settle_ns"] == pytest.approx(40 * np.log(120), rel=0.01)
    assert result["step_error_pct"] == pytest.approx(0.0, abs=1e-9)


# CODE STEPS

def test_even_steps_have_no_error():
    assert pump.step_error_pct(15 + 5 * np.arange(16)) == pytest.approx(0.0, abs=1e-12)


def test_one_uneven_step_is_found_either_way():
    currents = 15 + 5 * np.arange(16.0)
    currents[8:] += 2.5
    mean = (currents[-1] - currents[0]) / 15
    assert pump.step_error_pct(currents) == pytest.approx((7.5 / mean - 1) * 100)
    assert pump.step_error_pct(200 - currents[::-1]) == pytest.approx((7.5 / mean - 1) * 100)


def test_a_segment_on_the_wrong_bit_is_far_off():
    codes = np.arange(16)
    wrong = 15 + 5 * ((codes & 3) + 12 * ((codes >> 2) & 1))
    assert pump.step_error_pct(wrong) > 50


def test_falling_or_garbled_table_fails():
    with pytest.raises(pump.PumpError):
        pump.step_error_pct(100 - 5 * np.arange(16))
    with pytest.raises(pump.PumpError):
        pump.step_error_pct([15, np.nan, 25, 30])
    with pytest.raises(pump.PumpError):
        pump.step_error_pct([15, 20])


# TCL LIBRARY

def test_pump_checks_fail_without_inputs(tmp_path):
    import subprocess
    script = (f"source benches/pump_decks.tcl\n"
              f"pump_checks {tmp_path} {tmp_path}/header.spice {tmp_path}/cells.spice {tmp_path}/kit.sp\n")
    (tmp_path / "run.tcl").write_text(script)
    run = subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "is missing" in run.stderr


def test_pump_checks_fail_on_a_netlist_without_the_blocks(tmp_path):
    import subprocess
    script = (f"source benches/pump_decks.tcl\n"
              f"pump_checks {tmp_path} {CASES}/pump_header_no_models.spice "
              f"{CASES}/pump_cells_empty.spice {CASES}/pump_cells_empty.spice\n")
    (tmp_path / "run.tcl").write_text(script)
    run = subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "pump checks:" in run.stderr


# REFERENCE

def test_icp_r1_vdd_design_value():
    assert pump.icp_r1_vdd(30.0, 8.5e3, 0.7) == pytest.approx(0.3643, abs=1e-4)
    assert pump.icp_r1_vdd_error_pct(30.0, 8.5e3, 0.7) == pytest.approx(0.0, abs=1e-9)


def test_icp_r1_vdd_error_both_ways():
    # Icp follows vdd / R, so a part at 0.665 V and R at 1.2 with 30 * 0.95 / 1.2 uA is on target.
    assert pump.icp_r1_vdd_error_pct(30 * 0.95 / 1.2, 8.5e3 * 1.2, 0.665) == pytest.approx(0.0, abs=1e-9)
    assert pump.icp_r1_vdd_error_pct(33.0, 8.5e3, 0.7) == pytest.approx(10.0)
    assert pump.icp_r1_vdd_error_pct(27.0, 8.5e3, 0.7) == pytest.approx(10.0)
    assert pump.icp_r1_vdd_error_pct(60.0, 8.5e3, 0.7) == pytest.approx(100.0)


@pytest.mark.parametrize("arguments", [(0.0, 8.5e3, 0.7), (30.0, -8.5e3, 0.7), (30.0, 8.5e3, float("nan"))])
def test_icp_r1_vdd_rejects_bad_inputs(arguments):
    with pytest.raises(pump.PumpError):
        pump.icp_r1_vdd(*arguments)


def test_branches_not_started_counts_each_way():
    settled = {"icp_ua": 30.0, "header_ua": 1140.0, "ibias_cp_ua": 10.7, "ibias_amp_ua": 10.8}
    assert pump.branches_not_started(settled, dict(settled)) == 0
    final = dict(settled, header_ua=1140.0 * 0.9)
    assert pump.branches_not_started(settled, final) == 1
    final = dict(settled, header_ua=1140.0 * 1.1, icp_ua=0.0)
    assert pump.branches_not_started(settled, final) == 2
    assert pump.branches_not_started(dict(settled, icp_ua=30.0), dict(settled, icp_ua=30.5)) == 0


def test_branches_not_started_rejects_missing_or_dead_operating_point():
    settled = {"icp_ua": 30.0, "header_ua": 1140.0}
    with pytest.raises(pump.PumpError):
        pump.branches_not_started(settled, {"icp_ua": 30.0})
    with pytest.raises(pump.PumpError):
        pump.branches_not_started({"icp_ua": 0.0}, {"icp_ua": 0.0})
    with pytest.raises(pump.PumpError):
        pump.branches_not_started({}, {})


def test_reference_fails_on_a_log_without_a_branch(tmp_path):
    nominal = tmp_path / "nominal.log"
    nominal.write_text("icp_ua = 30\nheader_ua = 1140\nibias_cp_ua = 10.7\nibias_amp_ua = 10.8\nbias_uw = 75\npump_uw = 145\n")
    start = tmp_path / "start.log"
    start.write_text("icp_ua = 30\nheader_ua = 1140\nibias_cp_ua = 10.7\n")
    with pytest.raises(pump.PumpError, match="ibias_amp_ua"):
        pump.reference(str(nominal), str(start), 8.5e3, 0.7)
    start.write_text("icp_ua = 30\nheader_ua = 1140\nibias_cp_ua = 10.7\nibias_amp_ua = 10.8\n")
    result = pump.reference(str(nominal), str(start), 8.5e3, 0.7)
    assert result["not_started"] == 0
    assert result["icp_r1_vdd_error_pct"] == pytest.approx(0.0, abs=1e-9)
