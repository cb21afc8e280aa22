import copy
import json
from pathlib import Path

import numpy as np
import pytest

from altone import parameters
from altone.parameters import Density, ParameterError

CASE = Path(__file__).resolve().parent / "cases" / "model_typical.json"


@pytest.fixture
def data():
    return json.loads(CASE.read_text())


def test_case_reads_back(data):
    values = parameters.parse(data)
    assert values.n == 16 and values.band == 4
    assert values.count_difference == 124
    assert values.icp_table_a.size == 16
    assert sorted(values.per_n) == [11, 12, 13, 14, 15, 16]
    assert values.ring_nodes[0].count == 8
    assert values.filter.r1 == pytest.approx(8.5e3)


def test_nominal_filter_undoes_the_corner_scales(data):
    data["rscale"], data["cscale"] = 1.2, 0.8
    data["filter"] = {"r1": 10.2e3, "c1": 12e-12, "c2": 0.24e-12, "r3": 6e3, "c3": 0.08e-12}
    nominal = parameters.parse(data).nominal_filter()
    assert (nominal.r1, nominal.c1, nominal.r3, nominal.c3) == pytest.approx((8.5e3, 15e-12, 5e3, 0.1e-12))


@pytest.mark.parametrize("path", [("vlock_v",), ("pump_noise", "f_hz"), ("filter", "c3"), ("ring", "fosc_hz"),
                                  ("ring", "nodes", 0, "h_rad_per_c"), ("cal_counts",), ("divider_pfd_floor_dbc_hz",)])
def test_missing_key_fails(data, path):
    table = data
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    with pytest.raises(ParameterError, match="missing"):
        parameters.parse(data)


@pytest.mark.parametrize("key, value", [("kvco_hz_per_v", "fast"), ("kvco_hz_per_v", 2.41e9), ("fvco_hz", float("nan")),
                                        ("n", 16.0), ("n", 18), ("cal_counts", [2130, 2006]), ("cal_counts", [2130, 2068.5, 2006]),
                                        ("icp_table_a", [30e-6] * 15), ("vbh_gain_hz_per_v", True),
                                        ("per_n", [{"n": 16, "kvco_hz_per_v": -2e9, "cal_counts": [3, 2, 1]}]),
                                        ("icp_seeds_a", [30e-6] * 9), ("icp_seeds_a", [30e-6] * 19 + [-1e-6]),
                                        ("speed", 1)])
def test_garbled_value_fails(data, key, value):
    data[key] = value
    with pytest.raises(ParameterError):
        parameters.parse(data)


def test_garbled_ring_node_fails(data):
    for change in (lambda node: node["noise_psd_a2_per_hz"].pop(),
                   lambda node: node["phase"].reverse(),
                   lambda node: node.__setitem__("phase", node["phase"][:10]),
                   lambda node: node["noise_psd_a2_per_hz"][3].__setitem__(0, -1e-22),
                   lambda node: node["noise_f_hz"].__setitem__(1, 1.0),
                   lambda node: node.__setitem__("count", 0)):
        broken = copy.deepcopy(data)
        change(broken["ring"]["nodes"][0])
        with pytest.raises(ParameterError):
            parameters.parse(broken)


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="No such file"):
        parameters.load(tmp_path / "absent.json")
    text = tmp_path / "cut.json"
    text.write_text(CASE.read_text()[:500])
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(text)


def test_density_interpolates_and_extends():
    density = Density(np.array([1e3, 1e5, 1e7]), np.array([1e-20, 1e-22, 1e-22]))
    assert density(1e4) == pytest.approx(1e-21, rel=1e-9)          # 1/f on log scales
    assert density(1e2) == pytest.approx(1e-19, rel=1e-9)          # continued as 1/f below
    assert density(1e9) == pytest.approx(1e-22, rel=1e-9)          # held above
    assert density.white == 1e-22
    assert density.flicker(1e4) == pytest.approx(0.9e-21, rel=1e-9)
    assert density.flicker_scaled(10)(1e4) == pytest.approx(1e-22 + 9e-21, rel=1e-9)
