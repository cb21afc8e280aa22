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
.subckt load node vss
nload node node vss vss nmos_lvt l=20n nfin=1
.ends load
.subckt level a b vdd vss
xpump a b vdd vss pump
xload0 a vss load
xload1 b vss load m=1
.ends level
.subckt filter a vss
rfilter a vss 1k
.ends
"""


def device_lines(text, subcircuit):
    """{device: line} of one subcircuit of a seeded netlist."""
    cells = threshold_draws.read_cells(text)
    return {line.split()[0]: line for line in cells[subcircuit][1] if line.startswith("n")}


def shift(line):
    return float(line.split("delvtrand=")[1])


# DRAWS

def test_draws_have_the_sigma_of_their_fin_count():
    for fins in (1, 4):
        values = [threshold_draws.draw(7, "xcell", f"n{index}", SIGMA, fins) for index in range(4000)]
        assert np.std(values) == pytest.approx(SIGMA / np.sqrt(fins), rel=0.05)
        assert abs(np.mean(values)) < 4 * SIGMA / np.sqrt(fins) / np.sqrt(4000)


def test_sigma_known_answer():
    assert threshold_draws.sigma(SIGMA, 1) == pytest.approx(0.015)
    assert threshold_draws.sigma(SIGMA, 9) == pytest.approx(0.005)
    assert threshold_draws.draw(3, "xcp", "nsink", SIGMA, 4) == \
        pytest.approx(threshold_draws.draw(3, "xcp", "nsink", SIGMA, 1) / 2)


def test_a_seed_repeats_and_seeds_differ():
    first = [threshold_draws.draw(3, "xcp", f"n{index}", SIGMA, 2) for index in range(50)]
    again = [threshold_draws.draw(3, "xcp", f"n{index}", SIGMA, 2) for index in range(50)]
    other = [threshold_draws.draw(4, "xcp", f"n{index}", SIGMA, 2) for index in range(50)]
    assert first == again
    assert not np.allclose(first, other)


def test_sigma_needs_positive_values():
    with pytest.raises(MeasureError):
        threshold_draws.sigma(SIGMA, 0)
    with pytest.raises(MeasureError):
        threshold_draws.sigma(-SIGMA, 2)


# INSTANCES

def test_two_instances_of_one_cell_draw_differently():
    text, names, devices = threshold_draws.seeded_netlist(NETLIST, {"xa": "pump", "xb": "pump"}, 5, SIGMA)
    assert names == {"xa": "pump_xa", "xb": "pump_xb"}
    assert devices == 4
    first = device_lines(text, "pump_xa")
    second = device_lines(text, "pump_xb")
    assert shift(first["nsink"]) != shift(second["nsink"])
    assert shift(first["nsource"]) != shift(second["nsource"])


def test_instances_inside_a_level_draw_differently():
    text, names, devices = threshold_draws.seeded_netlist(NETLIST, {"xtop": "level"}, 5, SIGMA)
    assert names == {"xtop": "level_xtop"}
    assert devices == 4
    level = "\n".join(threshold_draws.read_cells(text)["level_xtop"][1])
    assert "xload0 a vss load_xtop_xload0" in level
    assert "xload1 b vss load_xtop_xload1 m=1" in level
    assert "xpump a b vdd vss pump_xtop_xpump" in level
    first = shift(device_lines(text, "load_xtop_xload0")["nload"])
    second = shift(device_lines(text, "load_xtop_xload1")["nload"])
    assert first == pytest.approx(threshold_draws.draw(5, "xtop.xload0", "nload", SIGMA, 1), rel=1e-5)
    assert second == pytest.approx(threshold_draws.draw(5, "xtop.xload1", "nload", SIGMA, 1), rel=1e-5)
    assert first != second


def test_one_instance_repeats_its_seed_and_another_seed_differs():
    paths = {"xtop.xload1": "level"}
    first, _, _ = threshold_draws.seeded_netlist(NETLIST, paths, 5, SIGMA)
    again, _, _ = threshold_draws.seeded_netlist(NETLIST, paths, 5, SIGMA)
    other, _, _ = threshold_draws.seeded_netlist(NETLIST, paths, 6, SIGMA)
    assert first == again
    line = device_lines(first, "load_xtop_xload1")["nload"]
    assert line != device_lines(other, "load_xtop_xload1")["nload"]


def test_a_path_through_a_level_copies_only_what_it_needs():
    text, names, devices = threshold_draws.seeded_netlist(NETLIST, {"xtop.xload1": "level"}, 5, SIGMA)
    cells = threshold_draws.read_cells(text)
    assert names == {"xtop": "level_xtop"}
    assert devices == 1
    assert set(cells) == {"pump", "other", "load", "level", "filter", "level_xtop", "load_xtop_xload1"}
    level = "\n".join(cells["level_xtop"][1])
    assert "xload0 a vss load\n" in level
    assert "xload1 b vss load_xtop_xload1 m=1" in level
    assert "xpump a b vdd vss pump\n" in level


def test_the_source_netlist_is_kept_whole():
    text, _, _ = threshold_draws.seeded_netlist(NETLIST, {"xa": "pump", "xtop": "level"}, 5, SIGMA)
    assert text.startswith(NETLIST.rstrip())
    source = device_lines(text, "pump")
    assert "delvtrand" not in source["nsink"] and "delvtrand" not in source["nsource"]
    seeded = device_lines(text, "pump_xa")
    assert seeded["nsink"].endswith(f"delvtrand={threshold_draws.draw(5, 'xa', 'nsink', SIGMA, 4):.6g}")
    assert "comment" not in seeded["nsink"]
    assert seeded["nsource"].endswith(f"delvtrand={threshold_draws.draw(5, 'xa', 'nsource', SIGMA, 16):.6g}")


def test_draws_do_not_move_when_the_netlist_grows():
    paths = {"xtop": "level"}
    grown = NETLIST.replace("xload1 b vss load m=1", "xload1 b vss load m=1\nxload2 a vss load")
    grown = grown.replace("nsink a b", "nextra a b vss vss nmos_lvt l=20n nfin=2\nnsink a b")
    grown = grown.replace("nkeep a a", "nmore a a vss vss nmos_lvt l=20n nfin=8\nnkeep a a")
    first, _, _ = threshold_draws.seeded_netlist(NETLIST, paths, 5, SIGMA)
    second, _, devices = threshold_draws.seeded_netlist(grown, {**paths, "xother": "other"}, 5, SIGMA)
    assert devices == 8
    for cell in ("load_xtop_xload0", "load_xtop_xload1", "pump_xtop_xpump"):
        lines = device_lines(first, cell)
        assert lines.items() <= device_lines(second, cell).items()


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("paths", [
    {"xa": "amplifier"},                       # unknown cell
    {"xtop.xload3": "level"},                  # no such instance
    {"xa.xload0": "pump"},                     # pump has no instances
    {"xf": "filter"},                          # no devices
    {"xtop": "level", "xtop.xload0": "level"},  # inside a path seeded whole
    {"xtop": "level", "xtop.xpump": "pump"},   # one instance as two cells
    {"ntop": "pump"},                          # not an instance name
    {"xtop..xload0": "level"},
    {},
])
def test_a_wrong_path_fails(paths):
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(NETLIST, paths, 5, SIGMA)


def test_a_device_without_fins_fails():
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(NETLIST.replace("nfin=4", ""), {"xa": "pump"}, 5, SIGMA)
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(NETLIST.replace("nfin=1", ""), {"xtop.xload0": "level"}, 5, SIGMA)


def test_a_netlist_already_seeded_fails():
    seeded = NETLIST.replace("nfin=4", "nfin=4 delvtrand=0.01")
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(seeded, {"xa": "pump"}, 6, SIGMA)


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends level", ""),
    NETLIST + ".ends\n",
    NETLIST.replace(".subckt filter a vss", ".subckt filter a vss\n.subckt inner a"),
    NETLIST + ".subckt pump a\n.ends\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        threshold_draws.seeded_netlist(text, {"xa": "pump"}, 5, SIGMA)


# COMMAND

def test_command_writes_the_seeded_netlist(tmp_path, capsys):
    source = tmp_path / "cells.spice"
    target = tmp_path / "seeded.spice"
    source.write_text(NETLIST)
    threshold_draws.main([str(source), str(target), "5", str(SIGMA), "xa=pump", "xtop.xload1=level", "xo=other"])
    assert capsys.readouterr().out.split("\n") == \
        ["devices = 4", "xa = pump_xa", "xtop = level_xtop", "xo = other_xo", ""]
    assert target.read_text().count("delvtrand=") == 4


@pytest.mark.parametrize("words", [
    ["5", str(SIGMA), "xa"],
    ["5", str(SIGMA), "xa=pump", "xa=pump"],
    ["5", str(SIGMA), "xa=pump cp"],
    ["five", str(SIGMA), "xa=pump"],
    ["-1", str(SIGMA), "xa=pump"],
    ["5", "0", "xa=pump"],
    ["5", "nan", "xa=pump"],
    ["5", str(SIGMA), "xa=amplifier"],
    ["5", str(SIGMA), "xa.xload3=level"],
    ["5", str(SIGMA)],
])
def test_command_fails_on_garbled_arguments(tmp_path, words):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    with pytest.raises(SystemExit):
        threshold_draws.main([str(source), str(tmp_path / "out"), *words])
    assert not (tmp_path / "out").exists()


def test_command_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(SystemExit):
        threshold_draws.main([str(tmp_path / "none.spice"), str(tmp_path / "out"), "5", str(SIGMA), "xa=pump"])
