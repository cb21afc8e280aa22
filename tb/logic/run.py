import argparse
import json
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "tb" / "logic"), str(ROOT / "model")]

import cocotb  # noqa: E402
from cocotb_tools.runner import get_runner  # noqa: E402

import test_logic  # noqa: E402


def case_names():
    return [item.name for item in vars(test_logic).values() if isinstance(item, cocotb._decorators.TestGenerator)]


def simulate(work, names):
    results = work / "cases.jsonl"
    results.unlink(missing_ok=True)
    (work / "results.xml").unlink(missing_ok=True)
    sources = [ROOT / "tb" / "logic" / "logic_harness.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="logic_harness", build_dir=work / "sim_build", always=True,
                 timescale=("1ps", "1fs"), log_file=work / "build.log")
    try:
        runner.test(test_module="test_logic", hdl_toplevel="logic_harness", build_dir=work / "sim_build",
                    test_dir=work, results_xml=str(work / "results.xml"), testcase=names or None,
                    extra_env={"LOGIC_RESULTS": str(results), "COCOTB_ANSI_OUTPUT": "0"}, log_file=work / "cases.log")
    except SystemExit as stop:
        print(f"# simulation ended with {stop.code}")


def tally(work, names):
    """(cases run, failed checks) with a missing or crashed case counted as a failure."""
    recorded = {}
    path = work / "cases.jsonl"
    if path.exists():
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            recorded[entry["case"]] = entry
    crashed = set()
    xml = work / "results.xml"
    if xml.exists():
        for testcase in ElementTree.parse(xml).getroot().iter("testcase"):
            if testcase.find("failure") is not None or testcase.find("error") is not None:
                crashed.add(testcase.get("name"))
    failures = 0
    for name in names:
        entry = recorded.get(name)
        if entry is None:
            print(f"# {name}: did not run or left no record")
            failures += 1
            continue
        failed = entry["failed"]
        if name in crashed and not failed:
            failed = ["the simulator reported a failure that the case did not record"]
        failures += len(failed)
        figures = "".join(f", {key} {value}" for key, value in entry.get("figures", {}).items())
        print(f"# {name}: {entry['checks']} checks, {len(failed)} failed{figures}")
        for what in failed:
            print(f"#     {what}")
    return sum(name in recorded for name in names), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the cocotb cases of the logic bench and count failed checks.")
    parser.add_argument("work", type=Path, help="folder for the build and the records")
    parser.add_argument("cases", nargs="*", help="names of the cases to run, all when none is given")
    arguments = parser.parse_args(argv)

    names = case_names()
    unknown = set(arguments.cases) - set(names)
    if unknown:
        raise SystemExit(f"unknown cases: {sorted(unknown)}")
    names = arguments.cases or names
    arguments.work.mkdir(parents=True, exist_ok=True)
    try:
        simulate(arguments.work.resolve(), arguments.cases)
    except (Exception, SystemExit) as error:
        print(f"# the cases could not run: {type(error).__name__}: {error}")
    cases, failures = tally(arguments.work.resolve(), names)
    print(f"cases = {cases}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
