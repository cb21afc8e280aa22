import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from altone.loopfilter import LoopFilter

ROOT = Path(__file__).resolve().parents[1]
DECK = """lpf ac check
.param rscale={rscale} cscale={cscale} cwire=0.15e-15
.include {block}
iin 0 in dc 0 ac 1
xfilter in out 0 lpf
.ac lin 1 {frequency} {frequency}
.control
run
let magnitude = abs(v(out))
let angle = cphase(v(out))
print magnitude angle
.endc
.end
"""


def ngspice_transimpedance(tmp_path, frequency, rscale, cscale):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "lpf_ac.sp"
    deck.write_text(DECK.format(block=ROOT / "blocks" / "lpf.sp", frequency=frequency, rscale=rscale, cscale=cscale))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = dict(re.findall(r"(?m)^(magnitude|angle)\s*=\s*(\S+)", done.stdout))
    if done.returncode or len(found) != 2:
        pytest.fail(f"ngspice gave no result:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return float(found["magnitude"]) * np.exp(1j * float(found["angle"]))


@pytest.mark.parametrize("rscale, cscale", [(1.0, 1.0), (1.2, 0.8)])
def test_model_filter_matches_the_block(tmp_path, rscale, cscale):
    frequency = 5e6
    model = LoopFilter().scaled(rscale, cscale).transimpedance(2j * np.pi * frequency)
    spice = ngspice_transimpedance(tmp_path, frequency, rscale, cscale)
    assert abs(spice) == pytest.approx(abs(model), rel=0.01)
    assert np.angle(spice) == pytest.approx(np.angle(model), abs=0.01)


def test_model_filter_corner_frequencies():
    loop_filter = LoopFilter()
    zero = 1 / (2 * np.pi * loop_filter.r1 * loop_filter.c1)
    assert zero == pytest.approx(1.25e6, rel=0.01)
    low = abs(loop_filter.transimpedance(2j * np.pi * 1e3))
    assert low == pytest.approx(1 / (2 * np.pi * 1e3 * 15.4e-12), rel=0.01)
