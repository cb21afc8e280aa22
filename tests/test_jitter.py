import json
from pathlib import Path

import numpy as np
import pytest

from altone import closed_loop, jitter, parameters

CASE = Path(__file__).resolve().parent / "cases" / "model_typical.json"


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


def case(data, change=None):
    data = json.loads(json.dumps(data))
    if change:
        change(data)
    values = parameters.parse(data)
    return values, closed_loop.calibrated_loop(values, values.n)[0]


def test_flat_density_gives_known_jitter():
    f = jitter.band_grid()
    sigma = jitter.rms_jitter_s(f, np.full(f.size, 1e-12), 4.8e9)
    assert sigma == pytest.approx(np.sqrt(1e-12 * (150e6 - 10e3)) / (2 * np.pi * 4.8e9), rel=1e-9)


def test_integrate_refuses_garbled_input():
    f = np.array([1.0, 2.0, 3.0])
    for density in (np.array([1.0, -1.0, 1.0]), np.array([1.0, np.nan, 1.0]), np.array([1.0, 1.0])):
        with pytest.raises(ValueError):
            jitter.integrate(f, density)
    with pytest.raises(ValueError):
        jitter.integrate(f[::-1], np.ones(3))


def test_reference_as_stated():
    assert 10 * np.log10(jitter.reference_ssb(10e3)) == pytest.approx(-130.0, abs=1e-6)
    assert 10 * np.log10(jitter.reference_ssb(100e6)) == pytest.approx(-149.957, abs=0.001)


def test_sources_add_in_power(data):
    values, loop = case(data)
    split = jitter.split(values, loop)
    assert split["total"] ** 2 == pytest.approx(sum(split[name] ** 2 for name in jitter.SOURCES), rel=1e-9)


def test_doubled_pump_noise_scales_its_share_only(data):
    values, loop = case(data)

    def double(changed):
        changed["pump_noise"]["psd_a2_per_hz"] = [2 * v for v in changed["pump_noise"]["psd_a2_per_hz"]]

    louder, louder_loop = case(data, double)
    before, after = jitter.split(values, loop), jitter.split(louder, louder_loop)
    assert after["pump"] == pytest.approx(np.sqrt(2) * before["pump"], rel=1e-9)
    assert after["ring"] == pytest.approx(before["ring"], rel=1e-12)


def test_hotter_filter_resistors_are_noisier(data):
    values, loop = case(data)
    hot, hot_loop = case(data, lambda changed: changed.update(temp=125.0))
    ratio = jitter.split(hot, hot_loop)["filter_r1"] / jitter.split(values, loop)["filter_r1"]
    assert ratio == pytest.approx(np.sqrt(398.15 / 298.15), rel=1e-9)


def test_flicker_plus_10db_touches_device_noise_only(data):
    values, loop = case(data)
    base, louder = jitter.split(values, loop), jitter.split(values, loop, 10.0)
    for name in ("reference", "divider_pfd", "filter_r1", "filter_r3"):
        assert louder[name] == pytest.approx(base[name], rel=1e-12)
    for name in ("pump", "vbh", "ring"):
        assert louder[name] > 1.05 * base[name]


def test_divider_floor_in_band(data):
    values, loop = case(data)
    density = jitter.output_densities(values, loop, np.array([1e3]))["divider_pfd"][0]
    assert 10 * np.log10(density / 2) == pytest.approx(-152.0 + 20 * np.log10(16), abs=0.05)
