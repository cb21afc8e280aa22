import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def unknown_outputs(tmp_path, *defines):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    image = tmp_path / "reset.vvp"
    flags = [f"-D{define}" for define in defines]
    subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image), str(ROOT / "tb" / "reset_tb.sv"),
                    str(ROOT / "tests" / "cases" / "reset_stand_in.sv")], check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    count = re.search(r"(?m)^unknown_outputs = (\d+)$", log)
    assert re.search(r"(?m)^checked 18 outputs over \d+ cycles$", log)
    return int(count.group(1)), sorted(set(re.findall(r"(?m)^unknown (\w+)", log)))


def test_every_output_reset(tmp_path):
    assert unknown_outputs(tmp_path) == (0, [])


def test_output_left_unreset_is_counted_once(tmp_path):
    assert unknown_outputs(tmp_path, "BAND_NOT_RESET") == (1, ["band"])


def test_unknown_comparator_reaching_an_output_is_counted(tmp_path):
    assert unknown_outputs(tmp_path, "SWAP_FROM_CMP") == (1, ["swap"])
