from pathlib import Path

import pytest

from altone import area
from altone.area import AreaError

CASES = Path(__file__).parent / "cases"
SLOT = 0.027 * 0.054


def circuits():
    return area.parse_subcircuits((CASES / "area_blocks.sp").read_text(), "area_blocks.sp")


# NETLIST

def test_numbers_with_suffixes():
    assert area.number("20n") == pytest.approx(20e-9)
    assert area.number("8.5k") == pytest.approx(8500)
    assert area.number("2meg") == pytest.approx(2e6)
    assert area.number("1.5e-16") == pytest.approx(1.5e-16)
    assert area.number("125f") == pytest.approx(125e-15)
    with pytest.raises(AreaError):
        area.number("k20")


def test_known_netlist_fins_gates_and_passives():
    parsed = circuits()
    stage, pair = parsed["stage"], parsed["pair"]
    assert (stage["devices"], stage["fins"], stage["gates"]) == (3, 22, 6)
    assert stage["capacitors"] == pytest.approx([20e-15])
    assert stage["resistors"] == pytest.approx([1500])
    assert stage["wires"] == 1
    assert (pair["devices"], pair["fins"], pair["gates"]) == (1, 10, 1)
    assert pair["capacitors"] == pytest.approx([0.5e-12])
    assert parsed["top"]["instances"] == ["half", "half", "pair"]


def test_instances_multiply_through_the_levels():
    assert area.instance_counts(circuits(), "top", ["stage", "pair"]) == {"stage": 2, "pair": 5}


def test_known_areas():
    blocks = area.design_area(circuits(), ["stage", "pair"], "top", 5.0, 0.1e-15)
    stage, pair = blocks["stage"], blocks["pair"]
    assert stage["fins"] == 44
    assert stage["device_um2"] == pytest.approx(44 * SLOT * 5)
    assert stage["capacitance_pf"] == pytest.approx(0.04)
    assert stage["capacitor_um2"] == pytest.approx(400 * SLOT * 5)
    assert pair["device_um2"] == pytest.approx(50 * SLOT * 5)
    assert pair["capacitor_um2"] == pytest.approx(25000 * SLOT * 5)
    assert pair["total_um2"] == pytest.approx(25050 * SLOT * 5)
    _, total = area.table(blocks)
    assert total["total_um2"] == pytest.approx((44 + 400 + 25050) * SLOT * 5)
    assert total["resistors"] == 2


def test_garbled_netlist_fails():
    with pytest.raises(AreaError, match="line 3"):
        area.parse_subcircuits((CASES / "area_garbled.sp").read_text(), "area_garbled.sp")


@pytest.mark.parametrize("line", [
    "nbad y a vss vss nmos_rvt l=40n nfin=3",
    "nbad y a vss vss nokit_rvt l=20n nfin=3",
    "nbad y a vss vss nmos_rvt l=20n nfin=2.5",
    "nbad y a vss vss nmos_rvt l=20n nfin=0",
    "nbad y a vss nmos_rvt l=20n nfin=3",
    "cbad y vss {20f*rscale}",
    "cbad y vss {20f*cscale",
    "cbad y vss {c1*cscale}",
    "vbad y vss 0.7",
])
def test_unreadable_elements_fail(line):
    with pytest.raises(AreaError):
        area.parse_subcircuits(f".subckt stage a y vdd vss\n{line}\n.ends\n")


@pytest.mark.parametrize("text", [
    "",
    ".subckt stage a y\nnup y a vdd vdd pmos_rvt l=20n nfin=3\n",
    ".ends\n",
    "nup y a vdd vdd pmos_rvt l=20n nfin=3\n",
    ".subckt stage a\n.subckt inner b\n.ends\n.ends\n",
])
def test_broken_structure_fails(text):
    with pytest.raises(AreaError):
        area.parse_subcircuits(text)


def test_hierarchy_faults_fail():
    parsed = circuits()
    with pytest.raises(AreaError, match="not placed"):
        area.instance_counts(parsed, "half", ["stage", "pair", "top"])
    with pytest.raises(AreaError, match="not a leaf"):
        area.instance_counts(parsed, "top", ["stage"])
    del parsed["pair"]
    with pytest.raises(AreaError, match="no block file"):
        area.instance_counts(parsed, "top", ["stage"])
    holding = area.parse_subcircuits(".subckt lvl a\nxs a stage\ncextra a 0 {1p*cscale}\n.ends\n"
                                     ".subckt stage a\nnx a a 0 0 nmos_rvt l=20n nfin=1\n.ends\n")
    with pytest.raises(AreaError, match="not a leaf"):
        area.instance_counts(holding, "lvl", ["stage"])


# KIT

def kit():
    return (CASES / "area_kit.cdl").read_text(), (CASES / "area_kit.lef").read_text()


def test_kit_density_ratios():
    cdl, lef = kit()
    assert area.kit_site(lef) == (0.054, 0.270)
    assert area.density_ratio(cdl, lef, "TESTINV_nokit") == pytest.approx(5.0)
    assert area.density_ratio(cdl, lef, "TESTWIDE_nokit") == pytest.approx(0.378 * 0.27 / (24 * SLOT))


def test_kit_faults_fail():
    cdl, lef = kit()
    with pytest.raises(AreaError, match="a fin"):
        area.density_ratio(cdl, lef, "TESTBADWIDTH_nokit")
    with pytest.raises(AreaError, match="cannot read"):
        area.density_ratio(cdl, lef.replace("TESTBADWIDTH", "TESTNOWIDTH"), "TESTNOWIDTH_nokit")
    with pytest.raises(AreaError):
        area.density_ratio(cdl, lef, "MISSING_nokit")
    with pytest.raises(AreaError):
        area.kit_site(lef.replace("0.054 BY", "0.064 BY"))
    with pytest.raises(AreaError):
        area.kit_site("")


def test_command_without_the_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert area.main(["area", "signoff/altone.toml"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_command_with_a_missing_configuration_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert area.main(["area", str(tmp_path / "nokit.toml")]) == 1
