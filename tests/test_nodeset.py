import pytest

from altone import nodeset
from altone.measure import MeasureError

RAW = """Title: * test deck
Date: Mon Dec 21 01:31:01  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vctrl)\tvoltage
\t2\tv(xpfd.up_q)\tvoltage
\t3\tv(n.xcp.nsteer_up#di)\tvoltage
\t4\ti(vmeter)\tcurrent
Values:
 0\t0.000000000000000e+00
\t2.800000000000000e-01
\t7.350000000000000e-01
\t1.400000000000000e-01
\t-2.000000000000000e-09

 1\t1.000000000000000e-19
\t5.600000000000000e-01
\t3.675000000000000e-01
\t1.400000000000000e-01
\t-2.000000000000000e-09
"""


# RAW FILE

def test_the_first_point_is_read():
    point = nodeset.first_point(RAW)
    assert point["v(vctrl)"] == 0.28
    assert point["v(xpfd.up_q)"] == 0.735
    assert point["i(vmeter)"] == -2e-9
    assert point["time"] == 0.0


def test_a_garbled_raw_file_fails():
    with pytest.raises(MeasureError):
        nodeset.first_point(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(MeasureError):
        nodeset.first_point(RAW.replace("No. Variables: 5", "No. Variables: 6"))
    with pytest.raises(MeasureError):
        nodeset.first_point(RAW.replace("\t7.350000000000000e-01", "\tnan"))
    with pytest.raises(MeasureError):
        nodeset.first_point(RAW.split("Values:")[0])
    with pytest.raises(MeasureError):
        nodeset.first_point("")


# GUESS

def test_the_guess_holds_node_voltages_only():
    lines = nodeset.nodeset_lines(nodeset.first_point(RAW))
    assert lines == ".nodeset v(vctrl)=0.28 v(xpfd.up_q)=0.735\n"


def test_long_guesses_are_split_over_lines():
    point = {f"v(n{index})": index / 10 for index in range(7)}
    lines = nodeset.nodeset_lines(point, per_line=3).strip().split("\n")
    assert len(lines) == 3
    assert all(line.startswith(".nodeset ") for line in lines)
    assert lines[-1] == ".nodeset v(n6)=0.6"


def test_a_point_without_node_voltages_fails():
    with pytest.raises(MeasureError):
        nodeset.nodeset_lines({"time": 0.0, "i(vmeter)": 1e-9})
