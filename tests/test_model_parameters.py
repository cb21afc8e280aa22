import numpy as np
import pytest

from altone import model_parameters as parameters
from altone.measure import MeasureError


def test_pump_noise_is_weighted_by_the_pulse_duty():
    density = np.array([4e-24, 2e-24])
    # 60 ps of a 3.33 ns cycle is 1.8 %
    assert parameters.pump_noise(density, 60e-12, 300e6) == pytest.approx(density * 0.018)
    with pytest.raises(MeasureError):
        parameters.pump_noise(density, 4e-9, 300e6)
    with pytest.raises(MeasureError):
        parameters.pump_noise(density, -60e-12, 300e6)


def test_pull_up_sensitivity_is_node_less_return():
    table = {"outp0": {"phase": [0.0, 0.5], "h_rad_per_c": [5.0, -3.0]},
             "vv": {"phase": [0.25, 0.75], "h_rad_per_c": [1.0, 1.0]}}
    phase = np.array([0.0, 0.5])
    assert parameters.group_sensitivity(table, "outp0", "vv", phase) == pytest.approx([4.0, -4.0])
    assert parameters.group_sensitivity(table, "outp0", "vss", phase) == pytest.approx([5.0, -3.0])
    assert parameters.group_sensitivity(table, "vv", "vdd", np.array([0.25, 0.75])) == pytest.approx([1.0, 1.0])
    with pytest.raises(MeasureError):
        parameters.group_sensitivity(table, "outp0", "outn0", phase)


def test_spectrum_is_squared_and_checked(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-9\n1e4 1e-9\n1e5 1e-9\n")
    frequency, density = parameters.read_spectrum(str(path))
    assert density == pytest.approx([4e-18, 1e-18, 1e-18])
    path.write_text("1e4 2e-9\n1e3 1e-9\n1e5 1e-9\n")
    with pytest.raises(MeasureError):
        parameters.read_spectrum(str(path))
    path.write_text("1e3 2e-9\n1e4 nan\n1e5 1e-9\n")
    with pytest.raises(MeasureError):
        parameters.read_spectrum(str(path))
    with pytest.raises(MeasureError):
        parameters.read_spectrum(str(tmp_path / "missing.txt"))


def test_measured_values_must_be_whole(tmp_path):
    path = tmp_path / "measured.txt"
    path.write_text("vdd = 0.7\nfilter = 8500 1.5e-11 3e-13 5000\n")
    values = parameters.read_measured(str(path))
    assert parameters.number(values, "vdd") == 0.7
    with pytest.raises(MeasureError):
        parameters.number(values, "filter", 5)
    with pytest.raises(MeasureError):
        parameters.number(values, "temp")
    path.write_text("vdd 0.7\n")
    with pytest.raises(MeasureError):
        parameters.read_measured(str(path))
    path.write_text("vdd = x\n")
    with pytest.raises(MeasureError):
        parameters.number(parameters.read_measured(str(path)), "vdd")


def test_build_needs_every_file(tmp_path):
    (tmp_path / "measured.txt").write_text("corner = typical\nf_ref_hz = 3e8\nfilter = 1 1 1 1 1\n"
                                            "pump_noise_file = pump.txt\n")
    with pytest.raises(MeasureError):
        parameters.build(str(tmp_path / "measured.txt"))
