import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_typical.json"
SAMPLES = str(1 << 18)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "altone.model", *map(str, arguments)], capture_output=True, text=True,
                          cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT / "model")), timeout=300)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    plot, table = folder / "noise.png", folder / "noise.txt"
    done = run(CASE, "--samples", SAMPLES, "--plot", plot, "--table", table)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", done.stdout)}
    return done.stdout, values, plot, table


def test_calibration_figures(printed):
    _, values, _, _ = printed
    assert values["cal_difference"] == 124
    assert values["icp_code"] == 2 and values["icp_ua"] == pytest.approx(24.9)
    assert values["loop_gain_ratio"] == pytest.approx(24.9e-6 * 2.41e9 / (30e-6 * 2.0e9), rel=1e-5)
    assert values["kvco_over_n_hz_per_v"] == pytest.approx(-124 * 1.2e9 / (512 * 0.12) / 16, rel=1e-5)


def test_bandwidth_row_takes_the_value_nearer_its_limit(printed):
    _, values, _, _ = printed
    bandwidths = [values[f"bandwidth_n{n}_mhz"] for n in range(11, 17)]
    assert values["bandwidth_min_mhz"] == min(bandwidths) and values["bandwidth_max_mhz"] == max(bandwidths)
    low, high = min(bandwidths), max(bandwidths)
    assert values["bandwidth_mhz"] == (low if low - 4 <= 14 - high else high)
    assert values["phase_margin_deg"] == min(values[f"phase_margin_n{n}_deg"] for n in range(11, 17))
    assert values["bandwidth_n_measured"] == 6


def test_every_noise_line_says_it_is_an_estimate(printed):
    text, values, _, _ = printed
    lines = [line for line in text.splitlines() if line.startswith(("jitter", "phase_noise"))]
    assert len(lines) == 12
    stated = [line for line in lines if line.startswith(("jitter_reference_ps", "jitter_divider_pfd_ps"))]
    assert len(stated) == 2 and all("stated floor" in line and "estimate" not in line for line in stated)
    assert all("estimate from simulated sensitivities and device noise" in line
               for line in lines if line not in stated)
    for source in ("pump", "vbh", "ring"):
        assert "BSIM-CMG" in next(line for line in lines if line.startswith(f"jitter_{source}_ps"))
    assert values["jitter_flicker_plus10db_ps"] > values["jitter_ps"] > values["jitter_ring_ps"]


def test_the_rule_one_count_off(printed):
    text, values, _, _ = printed
    assert "not counted" in next(line for line in text.splitlines() if line.startswith("cal_difference"))
    assert values["icp_code_count_off_max"] >= values["icp_code"] >= values["icp_code_count_off_min"]
    assert values["loop_gain_ratio_count_off_max"] >= values["loop_gain_ratio"] >= values["loop_gain_ratio_count_off_min"]


def test_no_seed_rows_without_seeds(printed):
    _, values, _, _ = printed
    assert not any(name.endswith("3sigma_mhz") or name.startswith("icp_seed") for name in values)


def test_pump_current_at_its_3_sigma_extremes(tmp_path, printed):
    _, nominal, _, _ = printed
    data = json.loads(CASE.read_text())
    data["icp_seeds_a"] = [30e-6 * (1 + 0.02 * sign) for sign in (-1, 1) * 10]
    path = tmp_path / "seeds.json"
    path.write_text(json.dumps(data))
    done = run(path, "--samples", SAMPLES)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", done.stdout)}
    assert values["icp_seeds"] == 20
    assert values["icp_seed_sigma_pct"] == pytest.approx(2 * (20 / 19) ** 0.5, rel=1e-5)
    assert values["bandwidth_3sigma_min_mhz"] < nominal["bandwidth_min_mhz"]
    assert values["bandwidth_3sigma_max_mhz"] > nominal["bandwidth_max_mhz"]
    low, high = values["bandwidth_3sigma_min_mhz"], values["bandwidth_3sigma_max_mhz"]
    assert values["bandwidth_3sigma_mhz"] == (low if low - 4 <= 14 - high else high)
    assert values["phase_margin_3sigma_deg"] <= nominal["phase_margin_deg"] + 1e-9


def test_self_test_and_lock_time(printed):
    _, values, _, _ = printed
    assert values["bist_error_pct"] == pytest.approx(abs(values["bist_error_signed_pct"]))
    assert values["bist_error_pct"] < 15
    assert values["bist_own_bandwidth_mhz"] == pytest.approx(values["bandwidth_n16_mhz"])
    assert values["lock_time_us"] == pytest.approx(7560 / 300 + 0.6451, abs=0.01)


def test_plot_is_small(printed):
    _, _, plot, _ = printed
    assert 0 < plot.stat().st_size < 60_000


def test_table_sums_the_sources(printed):
    _, values, _, table = printed
    rows = np.loadtxt(table)
    assert rows.shape[1] == 9
    total = 10 * np.log10(np.sum(10 ** (rows[:, 2:] / 10), axis=1))
    assert np.allclose(total, rows[:, 1], atol=1e-3)
    at_1mhz = rows[np.argmin(np.abs(rows[:, 0] - 1e6)), 1]
    assert at_1mhz == pytest.approx(values["phase_noise_1mhz_dbc_hz"], abs=0.01)


@pytest.mark.parametrize("change", [lambda data: data.pop("fvco_hz"),
                                    lambda data: data.update(icp_table_a="thirty"),
                                    lambda data: data["ring"]["nodes"][0].pop("noise_psd_a2_per_hz")])
def test_missing_or_garbled_key_fails(tmp_path, change):
    data = json.loads(CASE.read_text())
    change(data)
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(data))
    done = run(broken, "--samples", SAMPLES)
    assert done.returncode != 0
    assert "model:" in done.stderr and not done.stdout


def test_short_record_is_refused():
    done = run(CASE, "--samples", 1 << 12)
    assert done.returncode != 0 and "2^18" in done.stderr
