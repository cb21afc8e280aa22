import csv

import pytest

from altone import margin_table

AT_MOST = {"name": "osc_low", "figure": "osc.low_ghz", "max": 3.3, "unit": "GHz"}
AT_LEAST = {"name": "osc_high", "figure": "osc.high_ghz", "min": 4.9, "unit": "GHz"}
WINDOW = {"name": "static_phase_error", "figure": "loop.phase_error_ps", "min": -40, "max": 40, "unit": "ps"}


def values_file(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(margin_table.VALUE_COLUMNS)
        for row in rows:
            writer.writerow(row)
    return str(path)


def run_folder(root, bench, corner, status, rows=None, cpu="12.5"):
    folder = root / bench / corner
    log = folder / "spec" / bench / f"{corner}_cwire_3e-16"
    log.mkdir(parents=True)
    if cpu is not None:
        (log / "command.log").write_text(f"low_ghz = 3.2\ncpu_s = {cpu}\n")
    if rows is not None:
        values_file(folder / "spec" / "values.csv", rows)
    status_path = root / bench / f"{corner}.status"
    status_path.write_text(f"{status}\n")
    return str(status_path)


# MARGINS

def test_margin_against_a_max_and_a_min():
    assert margin_table.margin(AT_MOST, 3.2) == pytest.approx(0.1)
    assert margin_table.margin(AT_LEAST, 5.4) == pytest.approx(0.5)


def test_a_missed_limit_gives_a_negative_margin():
    assert margin_table.margin(AT_MOST, 3.5) == pytest.approx(-0.2)
    assert margin_table.margin(AT_LEAST, 4.4) == pytest.approx(-0.5)


def test_a_window_takes_the_nearer_limit_on_either_side():
    assert margin_table.margin(WINDOW, -30.0) == pytest.approx(10.0)
    assert margin_table.margin(WINDOW, 35.0) == pytest.approx(5.0)


def test_least_margin_picks_the_worst_corner_in_either_order():
    first = {"typical": 3.0, "slow_hot": 3.25}
    second = {"slow_hot": 3.25, "typical": 3.0}
    for values in (first, second):
        least, corner = margin_table.least_margin(AT_MOST, values)
        assert least == pytest.approx(0.05)
        assert corner == "slow_hot"


def test_least_margin_names_every_corner_on_a_tie():
    least, corner = margin_table.least_margin(AT_MOST, {"typical": 0.0, "slow_hot": 0.0, "fast_cold": 0.0})
    assert least == pytest.approx(3.3)
    assert corner == "every corner"


def test_moved_is_signed_and_shared_against_the_first_margin():
    change, share = margin_table.moved(2.0, 1.0)
    assert change == pytest.approx(-1.0)
    assert share == pytest.approx(-50.0)
    change, share = margin_table.moved(1.0, 2.0)
    assert share == pytest.approx(100.0)


def test_moved_has_no_share_of_a_zero_margin():
    assert margin_table.moved(0.0, 0.0) == (0.0, None)


def test_missed_rows_leave_stretch_rows_out():
    table = {("osc_low", "typical"): (3.4, "typical"), ("lock_time", "typical"): (25.0, "typical")}
    stretch = {"name": "lock_time", "figure": "model.lock_time_us", "max": 4, "stretch": True}
    assert margin_table.missed([AT_MOST, stretch], table) == [("osc_low", "typical", 3.4)]


# READING

def test_values_are_read_by_corner_with_the_wire_in_where(tmp_path):
    path = values_file(tmp_path / "values.csv", [("osc_low", "typical cwire=3e-16", "3.29", "GHz", "schematic"),
                                                 ("osc_low", "slow_hot cwire=3e-16", "3.26", "GHz", "schematic")])
    table = margin_table.by_corner(margin_table.read_values(path))
    assert table[("osc_low", "slow_hot")] == (pytest.approx(3.26), "slow_hot cwire=3e-16")


def test_a_row_given_twice_at_one_corner_is_an_error(tmp_path):
    path = values_file(tmp_path / "values.csv", [("osc_low", "typical", "3.29", "GHz", "schematic"),
                                                 ("osc_low", "typical cwire=3e-16", "3.3", "GHz", "schematic")])
    with pytest.raises(margin_table.MarginError):
        margin_table.by_corner(margin_table.read_values(path))


def test_a_garbled_value_is_an_error(tmp_path):
    path = values_file(tmp_path / "values.csv", [("osc_low", "typical", "fast", "GHz", "schematic")])
    with pytest.raises(margin_table.MarginError):
        margin_table.read_values(path)


def test_wrong_columns_are_an_error(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nosc_low,3.29\n")
    with pytest.raises(margin_table.MarginError):
        margin_table.read_values(str(path))


def test_a_missing_values_file_is_an_error(tmp_path):
    with pytest.raises(margin_table.MarginError):
        margin_table.read_values(str(tmp_path / "values.csv"))


# GATHERING

def test_gather_keeps_a_failed_run_and_its_rows(tmp_path):
    good = run_folder(tmp_path, "osc", "typical", 0, [("osc_low", "typical cwire=3e-16", "3.29", "GHz", "schematic")])
    bad = run_folder(tmp_path, "pump", "typical", 1, [("pump_match", "typical cwire=3e-16", "0.3", "%", "schematic")],
                     cpu=None)
    rows, runs = margin_table.gather([good, bad])
    assert [row["row"] for row in rows] == ["osc_low", "pump_match"]
    assert runs[0]["cpu_s"] == pytest.approx(12.5)
    assert [margin_table.failed(run) for run in runs] == [False, True]


def test_gather_fails_a_run_without_its_status_or_values(tmp_path):
    no_values = run_folder(tmp_path, "osc", "typical", 0)
    rows, runs = margin_table.gather([no_values, str(tmp_path / "mmd" / "typical.status")])
    assert rows == []
    assert all(margin_table.failed(run) for run in runs)


def test_gather_fails_a_garbled_status_or_cpu(tmp_path):
    garbled = run_folder(tmp_path, "osc", "typical", "done", [])
    no_cpu = run_folder(tmp_path, "osc", "slow_hot", 0, [], cpu="fast")
    _, runs = margin_table.gather([garbled, no_cpu])
    assert all(margin_table.failed(run) for run in runs)


def second_combination(root, bench, corner, text):
    """A second command.log in a run folder, as signoff sim leaves for a row with another at."""
    log = root / bench / corner / "spec" / bench / f"{corner}_rscale_0.8"
    log.mkdir(parents=True)
    (log / "command.log").write_text(text)


def test_cpu_adds_every_combination_of_a_run(tmp_path):
    status = run_folder(tmp_path, "osc_slowest", "fast_cold", 0, [], cpu="2.5")
    second_combination(tmp_path, "osc_slowest", "fast_cold", "low_steps_ghz = 3.0\ncpu_s = 4.0\n")
    _, runs = margin_table.gather([status])
    assert runs[0]["cpu_s"] == pytest.approx(6.5)
    assert not margin_table.failed(runs[0])


def test_cpu_fails_when_one_combination_has_no_figure(tmp_path):
    status = run_folder(tmp_path, "osc_slowest", "slow_hot", 0, [], cpu="2.5")
    second_combination(tmp_path, "osc_slowest", "slow_hot", "low_steps_ghz = 3.0\n")
    _, runs = margin_table.gather([status])
    assert margin_table.failed(runs[0])
    assert "expected one cpu_s line, found 0" in runs[0]["problem"]


def test_a_run_without_a_log_fails(tmp_path):
    status = run_folder(tmp_path, "osc", "typical", 0, [], cpu=None)
    _, runs = margin_table.gather([status])
    assert margin_table.failed(runs[0])
    assert "no command.log" in runs[0]["problem"]


def test_the_command_ends_non_zero_but_writes_the_table(tmp_path):
    good = run_folder(tmp_path, "osc", "typical", 0, [("osc_low", "typical cwire=3e-16", "3.29", "GHz", "schematic")])
    bad = run_folder(tmp_path, "loop", "typical", 2)
    out_csv, out_table = tmp_path / "values.csv", tmp_path / "table.md"
    status = margin_table.main(["gather", good, bad, "--no-wire", "logic", "--csv", str(out_csv),
                                "--table", str(out_table)])
    assert status == 1
    assert [row["row"] for row in margin_table.read_values(str(out_csv))] == ["osc_low"]
    assert "| loop | typical | 2 |" in out_table.read_text()
    assert "| logic |" in out_table.read_text()


# DATASHEET ROWS

def test_datasheet_row_shows_both_loads_and_the_moved_margin():
    reference = {("osc_low", corner): (value, corner) for corner, value in
                 (("typical", 3.2), ("slow_hot", 3.1), ("fast_cold", 3.0))}
    doubled = {("osc_low", corner): (value, corner + " cwire=3e-16") for corner, value in
               (("typical", 3.25), ("slow_hot", 3.1), ("fast_cold", 3.0))}
    text = margin_table.datasheet([AT_MOST], reference, doubled, {}, set())
    row = text.splitlines()[2]
    assert "3.2 / 3.1 / 3" in row and "3.25 / 3.1 / 3" in row
    assert "0.1 (typical)" in row and "0.05 (typical)" in row
    assert "-0.05" in row and "-50.0" in row


def test_a_row_held_to_one_corner_ignores_the_others():
    power = {"name": "power", "figure": "loop.power_mw", "max": 16, "corners": ["typical"]}
    table = {("power", "typical"): (1.7, "typical"), ("power", "fast_cold"): (17.0, "fast_cold")}
    assert margin_table.missed([power], table) == []
    row = margin_table.datasheet([power], table, table, {}, set()).splitlines()[2]
    assert "1.7 (typical)" in row and "17" not in row
