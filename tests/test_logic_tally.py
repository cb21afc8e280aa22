import json

import pytest

import run


def write_cases(work, entries):
    (work / "cases.jsonl").write_text("".join(json.dumps(entry) + "\n" for entry in entries))


def write_xml(work, failed=()):
    cases = "".join(f'<testcase name="{name}"><failure message="x"/></testcase>' for name in failed)
    (work / "results.xml").write_text(f'<testsuites><testsuite name="all">{cases}</testsuite></testsuites>')


def test_passing_cases_count_no_failure(tmp_path):
    write_cases(tmp_path, [{"case": "a", "checks": 4, "failed": []}, {"case": "b", "checks": 2, "failed": []}])
    write_xml(tmp_path)
    assert run.tally(tmp_path, ["a", "b"]) == (2, 0)


def test_each_failed_check_counts(tmp_path):
    write_cases(tmp_path, [{"case": "a", "checks": 4, "failed": ["x", "y"]}, {"case": "b", "checks": 2, "failed": []}])
    write_xml(tmp_path, ["a"])
    assert run.tally(tmp_path, ["b", "a"]) == (2, 2)


def test_case_without_record_is_a_failure(tmp_path):
    write_cases(tmp_path, [{"case": "a", "checks": 4, "failed": []}])
    assert run.tally(tmp_path, ["a", "b"]) == (1, 1)
    (tmp_path / "cases.jsonl").unlink()
    assert run.tally(tmp_path, ["a", "b"]) == (0, 2)


def test_simulator_failure_without_failed_check_counts(tmp_path):
    write_cases(tmp_path, [{"case": "a", "checks": 4, "failed": []}])
    write_xml(tmp_path, ["a"])
    assert run.tally(tmp_path, ["a"]) == (1, 1)


def test_garbled_record_stops_the_tally(tmp_path):
    (tmp_path / "cases.jsonl").write_text('{"case": "a", "checks": 4, "fail\n')
    with pytest.raises(ValueError):
        run.tally(tmp_path, ["a"])
