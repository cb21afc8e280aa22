import numpy as np
import pytest

from altone import threshold_draws
from altone.measure import MeasureError

SIGMA = 0.015

NETLIST = """* test cells
.subckt pump a b vdd vss
nsink a b vss vss nmos_lvt l=20n nfin=4 $ comment that must go
nsource a b vdd vdd pmos_lvt l=20n
+ nfin=16
rload a b 1k
.ends
.subckt other a vss
nkeep a a vss vss nmos_lvt l=20n nfin=2
.ends
"""


# DRAWS

def test_draws_have_the_sigma_of_their_fin_count():
    for fins in (1, 4):
        values = [threshold_draws.draw(7, "cell", f"n{index}", SIGMA, fins) for index in range(4000)]
        assert np.std(values) == pytest.approx(SIGMA / np.sqrt(fins), rel=0.05)
        assert abs(np.mean(values)) < 4 * SIGMA / np.sqrt(fins) / np.sqrt(4000)


def test_a_seed_repeats_and_seeds_differ():
    first = [threshold_draws.draw(3, "cp", f"n{index}", SIGMA, 2) for index in range(50)]
    again = [threshold_draws.draw(3, "cp", f"n{index}", SIGMA, 2) for index in range(50)]
    other = [threshold_draws.draw(4, "cp", f"n{index}", SIGMA, 2) for index in range(50)]
    assert first == again
    assert not np.allclose(first, other)


def test_sigma_needs_positive_values():
    with pytest.raises(MeasureError):
        threshold_draws.sigma(SIGMA, 0)
    with pytest.raises(MeasureError):
        threshold_draws.sigma(-SIGMA, 2)


# NETLIST

def test_only_the_named_cells_are_seeded():
    text, counts = threshold_draws.seeded_netlist(NETLIST, ["pump"], 5, SIGMA)
    lines = text.split("\n")
    sink = next(line for line in lines if line.startswith("nsink"))
    source = next(line for line in lines if line.startswith("nsource"))
    keep = next(line for line in lines if line.startswith("nkeep"))
    assert counts == {"pump": 2}
    assert sink.endswith(f"delvtrand={threshold_draws.draw(5, 'pump', 'nsink', SIGMA, 4):.6g}")
    assert "comment" not in sink
    assert source.endswith(f"delvtrand={threshold_draws.draw(5, 'pump', 'nsource', SIGMA, 16):.6g}")
    assert "delvtrand" not in keep
    assert "delvtrand" not in next(line for line in lines if line.startswith("rload"))


def test_draws_do_not_move_when_devices_are_reordered():
    swapped = NETLIST.replace("nsink a b vss vss nmos_lvt l=20n nfin=4 $ comment that must go\n", "")
    swapped = swapped.replace("rload a b 1k", "rload a b 1k\nnsink a b vss vss nmos_lvt l=20n nfin=4")
    first, _ = threshold_draws.seeded_netlist(NETLIST, ["pump"], 5, SIGMA)
    second, _ = threshold_draws.seeded_netlist(swapped, ["pump"], 5, SIGMA)
    assert {line for line in first.split("\n") if line.startswith("n")} == \
        {line for line in second.split("\n") if line.startswith("n")}


def test_a_missing_cell_fails():
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(NETLIST, ["pump", "amplifier"], 5, SIGMA)


def test_a_device_without_fins_fails():
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(NETLIST.replace("nfin=4", ""), ["pump"], 5, SIGMA)


def test_a_netlist_already_seeded_fails():
    seeded, _ = threshold_draws.seeded_netlist(NETLIST, ["pump"], 5, SIGMA)
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(seeded, ["pump"], 6, SIGMA)


def test_command_writes_the_seeded_netlist(tmp_path, capsys):
    source = tmp_path / "cells.spice"
    target = tmp_path / "seeded.spice"
    source.write_text(NETLIST)
    threshold_draws.main([str(source), str(target), "5", str(SIGMA), "pump", "other"])
    assert "devices = 3" in capsys.readouterr().out
    assert target.read_text().count("delvtrand=") == 3


def test_command_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit):
        threshold_draws.main([str(tmp_path / "none.spice"), str(tmp_path / "out"), "5", str(SIGMA), "pump"])
