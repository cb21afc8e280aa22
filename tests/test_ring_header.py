import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def header_load(tmp_path, ring_text):
    (tmp_path / "ring.sp").write_text(ring_text)
    script = (f"source {ROOT / 'benches' / 'runner.tcl'}\nsource {ROOT / 'benches' / 'ring_header.tcl'}\n"
              f"puts [ring_header_load [read_file {tmp_path / 'ring.sp'}] ring vctrl_load vbh_load 400]\n")
    (tmp_path / "run.tcl").write_text(script)
    return subprocess.run(["tclsh", str(tmp_path / "run.tcl")], capture_output=True, text=True)


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("n")}


def test_header_load_holds_the_segments_at_the_nominal_step(tmp_path):
    result = header_load(tmp_path, (ROOT / "blocks" / "ring.sp").read_text())
    assert result.returncode == 0, result.stderr
    copied = devices(result.stdout)
    # Every header device and its gate network, and no inverter device of the ring.
    assert {"nmain_a_header", "nsegment0_b_header", "nsegment1_b_header", "nlimit_b_header", "nlimit_segment0_a_header",
            "nlimit_segment1_b_header", "nfine_header",
            "npass1_n_header", "ngate0_off_header", "ninvert1_up_header"} <= set(copied)
    assert not any(name.startswith("nout") or name.startswith("nstart") for name in copied)
    assert copied["nfine_header"][2] == "vctrl_load" and copied["nmain_a_header"][2] == "vbh_load"
    # hr0 low and hr1 high (hr = 10): an inverter from vdd drives hr0, one from vss drives hr1.
    drivers = [line.split() for line in result.stdout.splitlines() if line.startswith("x")]
    assert ["xhr0_header", "vss", "vdd", "vdd", "header_hr0", "INVx1_ASAP7_75t_R"] in drivers
    assert ["xhr1_header", "vss", "vdd", "vss", "header_hr1", "INVx1_ASAP7_75t_R"] in drivers
    # Each segment's gate bus is reached by its pass and pull-off, so no gate node floats.
    for bus in ("header_gate0", "header_gate1"):
        assert sum(bus in (fields[1], fields[3]) for fields in copied.values()) == 3


def test_header_gate_from_a_port_without_a_nominal_level_fails(tmp_path):
    text = (ROOT / "blocks" / "ring.sp").read_text().replace("npass1_n gate1 hr1 vbh", "npass1_n gate1 start vbh")
    result = header_load(tmp_path, text)
    assert result.returncode != 0 and "start" in result.stderr
