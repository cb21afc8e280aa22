import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_sweep_tcl(tmp_path, script):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b c\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    (tmp_path / "run.tcl").write_text(f"source {ROOT / 'benches' / 'osc_sweep.tcl'}\n{script}\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="0.7")
    return subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True, env=environment,
                          cwd=ROOT)


def point(band, vctrl, ghz, last, end):
    return f"point {band} {vctrl} {ghz} 1.2 {last} {end}"


# STEP SCALE
def test_step_scale_follows_the_slowest_point_in_either_order(tmp_path):
    slow, fast = "15 0.40 3.125 1.2", "15 0.15 3.6 1.4"
    run = run_sweep_tcl(tmp_path, f"""
        puts [osc_step_scale 2 [list {{{slow}}} {{{fast}}}]]
        puts [osc_step_scale 2 [list {{{fast}}} {{{slow}}}]]
        puts [osc_step_scale 0 [list {{{slow}}}]]
        puts [osc_step_scale 2 [list {{15 0.40 1.0 1.2}}]]
    """)
    assert run.returncode == 0, run.stderr
    scales = [float(line) for line in run.stdout.split()]
    # 1.25 * 0.32 ns against 0.48 ns of the table at the nominal step, and 1.45 times that at step 0
    assert scales[0] == pytest.approx(0.8333333, rel=1e-6)
    assert scales[1] == scales[0]
    assert scales[2] == pytest.approx(0.8333333 / 1.45, rel=1e-6)
    assert scales[3] == 1.0


@pytest.mark.parametrize("rows", ["{}", "{{15 0.40 nan 1.2}}", "{{15 0.40}}"])
def test_step_scale_without_a_frequency_fails(tmp_path, rows):
    run = run_sweep_tcl(tmp_path, f"osc_step_scale 2 {rows}")
    assert run.returncode != 0
    assert "no frequency to size the segments of step 2" in run.stderr


def test_segment_follows_the_step_scale(tmp_path):
    run = run_sweep_tcl(tmp_path, """
        puts [osc_segment 15 0 2]
        dict set period_scale 2 0.5
        puts [osc_segment 15 0 2]
        puts [osc_segment 0 1 2]
        puts [osc_segment 15 0 0]
    """)
    assert run.returncode == 0, run.stderr
    segments = [[float(word) for word in line.split()] for line in run.stdout.splitlines()]
    assert segments[0] == pytest.approx([0.5e-9, 0.5e-9 + 1.5 * 0.48e-9])
    assert segments[1] == pytest.approx([0.5e-9, 0.5e-9 + 1.5 * 0.24e-9])
    assert segments[2] == pytest.approx([0.95e-9, 0.95e-9 + 1.5 * 0.135e-9])
    assert segments[3] == pytest.approx([0.5e-9, 0.5e-9 + 1.5 * 1.45 * 0.48e-9])


# SEGMENT CHECK
def test_points_inside_their_segments_are_read(tmp_path):
    text = "\n".join([point(3, "0.40", 5.1, "1.2e-09", "1.3e-9"), point(3, "0.15", 5.6, "2.4e-09", "2.4e-9")])
    run = run_sweep_tcl(tmp_path, f"puts [join [osc_band_rows {{{text}}}] \\n]")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["3 0.40 5.1 1.2", "3 0.15 5.6 1.2"]


def test_a_period_past_its_segment_fails(tmp_path):
    text = "\n".join([point(3, "0.40", 5.1, "1.31e-09", "1.3e-9"), point(3, "0.15", 5.6, "2.4e-09", "2.4e-9")])
    run = run_sweep_tcl(tmp_path, f"osc_band_rows {{{text}}}")
    assert run.returncode != 0
    assert "band 3 at 0.40 V" in run.stderr and "slower than the segment allows" in run.stderr


def test_a_garbled_point_is_not_read(tmp_path):
    text = "\n".join(["point 3 0.40 5.1 1.2", point(3, "0.15", 5.6, "2.4e-09", "2.4e-9")])
    run = run_sweep_tcl(tmp_path, f"puts [llength [osc_band_rows {{{text}}}]]")
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == "1"
