"""Wire-load pass"""

import pytest

from nemtrak.wireload import estimate

NETLIST = """.subckt buffer in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)'
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def loads(lines):
    found = {}
    for line in lines:
        if line.startswith("Cwire_"):
            name, net, ground, value = line.split()
            assert ground == "vss"
            found[net] = float(value.rstrip("f"))
    return found


def test_leaf_rule_counts_terminals():
    print("checking leaf wire loads")
    found = loads(estimate(NETLIST.splitlines(True), "leaf"))
    assert found == {"in": 1.0, "mid": 1.25, "out": 0.75}


def test_top_rule_is_heavier():
    print("checking top-level wire loads")
    found = loads(estimate(NETLIST.splitlines(True), "top"))
    assert found["mid"] == pytest.approx(2.0 + 3 * 1.0)
    assert found["out"] == pytest.approx(3.0)


def test_supplies_get_no_load():
    found = loads(estimate(NETLIST.splitlines(True), "leaf"))
    assert "vdd" not in found and "vss" not in found


def test_unclosed_subckt_fails():
    with pytest.raises(ValueError):
        estimate(NETLIST.splitlines(True)[:-1], "leaf")


def test_unknown_element_fails():
    with pytest.raises(ValueError):
        estimate([".subckt odd a vss\n", "Z1 a vss thing\n", ".ends\n"], "leaf")
