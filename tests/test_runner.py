import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# A stand-in for ngspice: it stops on a tiny time step while the deck's largest step is 5p, ends
# with an error on a deck that says so, and otherwise prints the value the deck asks for.
FAKE_NGSPICE = """#!/usr/bin/env bash
deck="$2"
if grep -q 'tran 1p 10n 0 5p' "$deck"; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09, timestep = 1e-23: trouble with node \\"x\\""
    exit 0
fi
if grep -q 'broken' "$deck"; then
    echo "Error: unknown subckt: broken"
    exit 0
fi
grep -o 'answer [0-9.]*' "$deck" | sed 's/answer /value = /'
"""


def run_tcl(tmp_path, script, jobs="2"):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    (tmp_path / "run.tcl").write_text(f"source {ROOT / 'benches' / 'runner.tcl'}\n{script}\n")
    environment = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", ALTONE_SPICE_JOBS=jobs)
    environment.pop("OMP_NUM_THREADS", None)
    return subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True, env=environment,
                          cwd=tmp_path)


def deck(tmp_path, name, answer, tran="tran 1p 10n 0 @MAXSTEP@"):
    path = tmp_path / f"{name}.sp"
    path.write_text(f"* {name}\n.{tran}\n* answer {answer}\n.end\n")
    return path


def test_decks_run_in_order_and_retry_a_stopped_step(tmp_path):
    first, second = deck(tmp_path, "first", 1.5), deck(tmp_path, "second", 2.5)
    run = run_tcl(tmp_path, f"""
        set texts [spice_runs [list {first} {{5p 3p}} {second} {{2p}}]]
        puts "first = [log_value [lindex $texts 0] value]"
        puts "second = [log_value [lindex $texts 1] value]"
        puts "retries = $spice_retries"
        puts "cpu_ok = [expr {{[spice_cpu first] >= 0 && [spice_cpu] >= [spice_cpu second]}}]"
    """)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "first = 1.5" in lines and "second = 2.5" in lines
    assert "retries = 1" in lines and "cpu_ok = 1" in lines
    assert "3p" in first.read_text() and "@MAXSTEP@" not in first.read_text()
    assert any(line.startswith("# deck first stopped on a tiny time step at 2.5e-09 s") for line in lines)
    assert sum(line.startswith("# deck first ended: 10.0 ns in") for line in lines) == 1
    assert sum(line.startswith("# deck first started") for line in lines) == 2


def test_a_stopped_step_with_no_step_left_fails(tmp_path):
    only = deck(tmp_path, "only", 1.0)
    run = run_tcl(tmp_path, f"spice_runs [list {only} {{5p}}]")
    assert run.returncode != 0
    assert "Timestep too small" in run.stderr


def test_an_error_in_the_log_fails_even_with_exit_zero(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text("* broken\nx1 a b broken\n.end\n")
    good = deck(tmp_path, "good", 4.0, tran="tran 1p 1n")
    run = run_tcl(tmp_path, f"""
        set results [spice_outcomes [list {good} none {broken} none]]
        puts "ok = [lmap result $results {{dict get $result ok}}]"
        spice_runs [list {broken} none]
    """)
    assert run.returncode != 0
    assert "ok = 1 0" in run.stdout
    assert "reported 'Error: unknown subckt: broken'" in run.stderr


def test_jobs_follow_the_cores_given(tmp_path):
    run = run_tcl(tmp_path, "puts [spice_jobs]", jobs="1")
    assert run.stdout.strip() == "1"
    run = run_tcl(tmp_path, "puts [spice_jobs]", jobs="none")
    assert run.returncode != 0


@pytest.mark.parametrize("text, nanoseconds", [(".tran 1p 9n 0 2p", "9.0"), ("tran 1.5p 1.4e-09", "1.4"),
                                               (".tran 1p 9n\ntran 2p 3n", "12.0"), (".op", "")])
def test_span_of_a_deck(tmp_path, text, nanoseconds):
    run = run_tcl(tmp_path, f"puts \"span=[spice_span {{{text}}}]\"")
    assert run.stdout.strip() == f"span={nanoseconds}"


# A stand-in that fails the operating point of a deck marked "hard" while it carries the source
# stepping line, and fails a broken deck always.
STEPPING_NGSPICE = """#!/usr/bin/env bash
deck="$2"
if grep -q 'broken' "$deck"; then
    echo "Error: unknown subckt: broken"
    exit 0
fi
if grep -q 'gminsteps=0' "$deck" && grep -q 'hard' "$deck"; then
    echo "Warning: source stepping failed"
    echo "doAnalyses: iteration limit reached"
    exit 0
fi
if grep -q 'gminsteps=0' "$deck"; then
    echo "stepping = 0"
else
    echo "stepping = 1"
fi
grep -o 'answer [0-9.]*' "$deck" | sed 's/answer /value = /'
"""


def run_stepped(tmp_path, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "ngspice"
    fake.write_text(STEPPING_NGSPICE)
    fake.chmod(0o755)
    (tmp_path / "run.tcl").write_text(f"source {ROOT / 'benches' / 'runner.tcl'}\n{script}\n")
    environment = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", ALTONE_SPICE_JOBS="2")
    environment.pop("OMP_NUM_THREADS", None)
    return subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True, env=environment,
                          cwd=tmp_path)


def stepped_deck(tmp_path, name, answer, *marks):
    path = tmp_path / f"{name}.sp"
    lines = [f"* {name}", *marks, ".tran 1p 1n 0 @MAXSTEP@", f"* answer {answer}", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_a_failed_source_stepping_runs_again_with_gmin_stepping(tmp_path):
    easy = stepped_deck(tmp_path, "easy", 1.5, ".options gminsteps=0")
    hard = stepped_deck(tmp_path, "hard", 2.5, ".options gminsteps=0")
    plain = stepped_deck(tmp_path, "plain", 3.5)
    run = run_stepped(tmp_path, f"""
        set texts [spice_runs_stepped [list {easy} {{2p}} {hard} {{2p 1.5p}} {plain} none]]
        foreach text $texts {{
            puts "[log_value $text value] [log_value $text stepping]"
        }}
    """)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-3:] == ["1.5 0", "2.5 1", "3.5 1"]
    assert "# hard.sp failed with source stepping, run again with gmin stepping" in run.stdout
    assert "gminsteps=0" not in hard.read_text() and "2p" in hard.read_text()
    assert "gminsteps=0" in easy.read_text()


def test_a_deck_that_fails_either_way_stops_the_bench(tmp_path):
    plain = tmp_path / "plain.sp"
    plain.write_text("* plain\nx1 a b broken\n.end\n")
    run = run_stepped(tmp_path, f"spice_runs_stepped [list {plain} none]")
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr and "run again" not in run.stdout

    stepped = tmp_path / "stepped.sp"
    stepped.write_text("* stepped\n.options gminsteps=0\nx1 a b broken\n.end\n")
    run = run_stepped(tmp_path, f"spice_runs_stepped [list {stepped} none]")
    assert run.returncode != 0
    assert "unknown subckt" in run.stderr and "# stepped.sp failed with source stepping" in run.stdout


# A stand-in for the ring point decks: the twelfth edge comes at 2.4 ns, so a deck that stops
# earlier ends with the measure's error and prints no frequency.
RING_NGSPICE = """#!/usr/bin/env bash
deck="$2"
stop=$(sed -n 's/^\\.tran 1p \\([^ ]*\\) .*/\\1/p' "$deck")
if [ "$stop" != 3n ] && awk "BEGIN { exit !($stop < 2.4e-9) }"; then
    echo "Error: measure  clk_last  (WHEN) : out of interval"
    exit 0
fi
vctrl=$(sed -n 's/^vctrl vctrl 0 //p' "$deck")
echo "frequency_hz = $(awk "BEGIN { print 4.8e9 - 2e9 * ($vctrl - 0.3) }")"
echo "vco_current = -1.7e-03"
echo "vv_average = 0.44"
"""


def run_ring_points(tmp_path, script):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir(exist_ok=True)
    fake = bin_dir / "ngspice"
    fake.write_text(RING_NGSPICE)
    fake.chmod(0o755)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=0.7\n")
    netlist.write_text("* bench netlist\n")
    (tmp_path / "run.tcl").write_text(f"cd {ROOT}\nsource benches/corner_blocks.tcl\n{script}\n")
    environment = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", ALTONE_SPICE_JOBS="2",
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_VDD="0.7", SIGNOFF_CORNER="typical", SIGNOFF_TEMP="25", SIGNOFF_RSCALE="1.0",
                       SIGNOFF_CSCALE="1.0")
    environment.pop("OMP_NUM_THREADS", None)
    return subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True, env=environment)


@pytest.mark.skipif(not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "asap7")),
                    reason="the kit cells come from the PDK")
def test_ring_points_near_a_frequency_stop_early_and_run_again_when_short(tmp_path):
    run = run_ring_points(tmp_path, """
        foreach point [ring_points {{{0 1 1 0} 0.30} {{0 1 1 0} 0.36}} 4.8e9] {
            puts "near = [dict get $point frequency]"
        }
        foreach point [ring_points {{{0 1 1 0} 0.30}} 6.0e9] {
            puts "short = [dict get $point frequency]"
        }
        foreach point [ring_points {{{0 1 1 0} 0.30}}] {
            puts "full = [dict get $point frequency]"
        }
        puts "points = [llength $band_points]"
    """)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "near = 4800000000" in lines and "near = 4680000000" in lines
    assert "short = 4800000000" in lines and "full = 4800000000" in lines
    assert "points = 4" in lines
    # 12 periods of 95% of 4.8 GHz, then 2.1 ns for 6 GHz, which is too short and runs again
    assert "# deck ring_1 started: 2.6 ns, largest step 2p" in lines
    assert any(line.startswith("# ring_3.sp stopped before its edge 12 at 2.1053e-") and line.endswith("run again for 3n s")
               for line in lines), lines
    assert sum(line.startswith("# deck ring_3 started") for line in lines) == 2
    assert ".tran 1p 3n 0 2p" in (tmp_path / "ring_3.sp").read_text()
    assert ".tran 1p 3n 0 2p" in (tmp_path / "ring_4.sp").read_text()
