import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from altone import noise_transfer
from altone.closed_loop import Loop
from altone.loopfilter import LoopFilter

ROOT = Path(__file__).resolve().parents[1]
NETWORK = LoopFilter()
LOOP = Loop(30e-6, -2.0e9, NETWORK, 16, 300e6)


def nodal_control(f, resistor):
    """vctrl for 1 V in series with the named resistor, by nodal analysis with the pump node open.

    Nodes: pump node a, the R1-C1 junction m, the control node o. The source raises the pump end
    of R1 or the control end of R3, the polarity the model takes.
    """
    s = 2j * np.pi * f
    g1, g3 = 1 / NETWORK.r1, 1 / NETWORK.r3
    y1, y2, y3 = s * NETWORK.c1, s * NETWORK.c2, s * NETWORK.c3
    matrix = np.array([[g1 + y2 + g3, -g1, -g3],
                       [-g1, g1 + y1, 0],
                       [-g3, 0, g3 + y3]], dtype=complex)
    current = np.zeros(3, dtype=complex)
    if resistor == "r1":
        current[:2] = [g1, -g1]
    else:
        current[[0, 2]] = [-g3, g3]
    return np.linalg.solve(matrix, current)[2]


@pytest.mark.parametrize("f", [1e3, 1e6, 5e6, 60e6, 1e9])
def test_resistor_transfers_match_nodal_analysis(f):
    assert noise_transfer.r1_to_control(NETWORK, f) == pytest.approx(nodal_control(f, "r1"), rel=1e-9)
    assert noise_transfer.r3_to_control(NETWORK, f) == pytest.approx(nodal_control(f, "r3"), rel=1e-9)


def test_resistor_transfers_at_low_frequency():
    total = NETWORK.c1 + NETWORK.c2 + NETWORK.c3
    assert noise_transfer.r1_to_control(NETWORK, 1.0) == pytest.approx(NETWORK.c1 / total, rel=1e-6)
    assert noise_transfer.r3_to_control(NETWORK, 1.0) == pytest.approx((NETWORK.c1 + NETWORK.c2) / total, rel=1e-6)


def test_pump_is_reference_scaled_by_its_gain():
    f = np.geomspace(1e4, 1e9, 30)
    ratio = noise_transfer.pump(LOOP, f) / noise_transfer.reference(LOOP, f)
    assert np.allclose(ratio, (2 * np.pi / 30e-6) ** 2)


def test_in_band_and_far_out_limits():
    assert noise_transfer.reference(LOOP, 1e3) == pytest.approx(256, rel=1e-3)
    assert noise_transfer.oscillator(LOOP, 1e9) == pytest.approx(1.0, rel=1e-3)
    assert noise_transfer.oscillator(LOOP, 1e3) < 1e-6
    far = 1e9
    assert noise_transfer.control_voltage(LOOP, far) == pytest.approx((2e9 / far) ** 2, rel=1e-3)
    assert noise_transfer.frequency_input(LOOP, 8e9, far) == pytest.approx(16 * (2e9 / far) ** 2, rel=1e-3)


def test_thermal_noise():
    assert noise_transfer.thermal(1e3, 25.0) == pytest.approx(1.6464e-17, rel=1e-4)
    assert noise_transfer.thermal(1e3, 125.0) / noise_transfer.thermal(1e3, -40.0) == pytest.approx(398.15 / 233.15)


NOISE_DECK = """lpf noise check
.param rscale={rscale} cscale={cscale} cwire=0
.temp {temp}
.include {block}
iin 0 in dc 0 ac 1
xfilter in out 0 lpf
.control
noise v(out) iin dec 1 {frequency} {frequency}
setplot noise1
print onoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("frequency, rscale, cscale, temp", [(1e4, 1.0, 1.0, 25.0), (1e6, 1.0, 1.0, 25.0),
                                                             (30e6, 1.2, 0.8, 125.0), (300e6, 0.8, 1.2, -40.0)])
def test_resistor_noise_matches_ngspice(tmp_path, frequency, rscale, cscale, temp):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "lpf_noise.sp"
    deck.write_text(NOISE_DECK.format(block=ROOT / "blocks" / "lpf.sp", frequency=frequency, rscale=rscale,
                                      cscale=cscale, temp=temp))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    found = re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)", done.stdout)
    if done.returncode or len(found) != 1:
        pytest.fail(f"ngspice gave no result:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")

    network = LoopFilter().scaled(rscale, cscale)
    model = (np.abs(noise_transfer.r1_to_control(network, frequency)) ** 2 * noise_transfer.thermal(network.r1, temp)
             + np.abs(noise_transfer.r3_to_control(network, frequency)) ** 2 * noise_transfer.thermal(network.r3, temp))
    assert float(found[0]) ** 2 == pytest.approx(model, rel=1e-3)
