import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path.relative_to(ROOT)) for path in (ROOT / "rtl").glob("*.sv"))
TOP = "altone_logic"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(*command, cwd=ROOT):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def test_every_module_is_listed():
    modules = {pathlib.Path(source).stem for source in SOURCES}
    assert TOP in modules
    assert {"tone_gen", "mash11", "p_register", "sequencer", "lock_detect"} <= modules


def test_verilator_lint_is_clean():
    result = run(tool("verilator"), "--lint-only", "-Wall", "--top-module", TOP, *SOURCES)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "%Warning" not in result.stderr


def test_verilator_lint_catches_a_width_slip(tmp_path):
    source = tmp_path / "slip.sv"
    source.write_text("module slip (input logic [3:0] a, output logic [2:0] y);\n  assign y = a;\nendmodule\n")
    result = run(tool("verilator"), "--lint-only", "-Wall", str(source))
    assert result.returncode != 0
    assert "WIDTH" in result.stderr


def test_yosys_reads_and_synthesises_the_top():
    script = f"read_slang {' '.join(SOURCES)} --top {TOP}; synth -top {TOP}; check -assert; stat"
    result = run(tool("yosys"), "-p", script)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert f"=== {TOP} ===" in result.stdout
    assert "$_DLATCH" not in result.stdout


def test_icarus_compiles_the_top(tmp_path):
    image = tmp_path / "altone_logic.vvp"
    result = run(tool("iverilog"), "-g2012", "-s", TOP, "-o", str(image), *SOURCES)
    assert result.returncode == 0, result.stdout + result.stderr
    assert image.exists()


def test_clk4_counter_counts_every_window(tmp_path):
    image = tmp_path / "clk4_counter_tb.vvp"
    compiled = run(tool("iverilog"), "-g2012", "-o", str(image), "tb/clk4_counter_tb.sv", "rtl/clk4_counter.sv",
                   "rtl/synchroniser.sv")
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = run(tool("vvp"), "-n", str(image))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS 40 windows" in result.stdout, result.stdout


def test_make_lint_fails_without_its_tools(tmp_path):
    make = tool("make")
    result = subprocess.run([make, "-s", "lint"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "not found" in result.stderr
