"""Kit cells extracted from their layouts"""

import os

import pytest

from nemtrak import kit_cells
from nemtrak.kit_cells import ExtractionError

PLAIN = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

RAW = """* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 a_27_47# VNB 0.37657f $ **FLOATING
C1 Y VNB 0.23965f
.ends
"""

NAME = "sky130_fd_sc_hd__inv_1"


def plain_cell():
    return kit_cells.subcircuits(PLAIN)[NAME]


def test_used_cells_are_found_once_and_sorted():
    print("finding the kit cells that netlists use")
    texts = ["x1 a b sky130_fd_sc_hd__nand3_1\nx2 a b sky130_fd_sc_hd__inv_1",
             "x3 c d sky130_fd_sc_hd__inv_1 $ sky130_fd_pr__nfet_01v8"]
    assert kit_cells.used_cells(texts) == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1"]


def test_sizes_in_micrometres():
    assert kit_cells.micrometres("650000u") == pytest.approx(0.65)
    assert kit_cells.micrometres("0.42") == pytest.approx(0.42)


def test_cleaned_netlist_has_plain_names():
    print("cleaning Magic's netlist")
    text = kit_cells.cleaned(RAW, NAME)
    assert "#" not in text and "FLOATING" not in text and not text.startswith("*")
    assert "C0 a_27_47_h VNB 0.37657f" in text.splitlines()


def test_cleaned_netlist_needs_the_cell():
    with pytest.raises(ExtractionError):
        kit_cells.cleaned(RAW.replace("inv_1", "inv_2"), NAME)
    with pytest.raises(ExtractionError):
        kit_cells.cleaned(RAW.replace(".ends", ""), NAME)


def test_compare_passes_the_same_cell():
    kit_cells.compare(NAME, kit_cells.cleaned(RAW, NAME), plain_cell())


def test_compare_fails_swapped_ports():
    swapped = RAW.replace("A VGND VNB VPB VPWR Y", "Y VGND VNB VPB VPWR A")
    with pytest.raises(ExtractionError, match="ports"):
        kit_cells.compare(NAME, kit_cells.cleaned(swapped, NAME), plain_cell())


def test_compare_fails_another_device():
    wider = RAW.replace("w=0.65", "w=1.3")
    with pytest.raises(ExtractionError, match="devices"):
        kit_cells.compare(NAME, kit_cells.cleaned(wider, NAME), plain_cell())
    lvt = RAW.replace("pfet_01v8_hvt", "pfet_01v8")
    with pytest.raises(ExtractionError, match="devices"):
        kit_cells.compare(NAME, kit_cells.cleaned(lvt, NAME), plain_cell())


def test_compare_fails_without_capacitance():
    bare = "\n".join(line for line in RAW.splitlines() if not line.startswith("C"))
    with pytest.raises(ExtractionError, match="capacitance"):
        kit_cells.compare(NAME, kit_cells.cleaned(bare, NAME), plain_cell())


def test_with_cells_appends_what_the_netlist_uses(tmp_path):
    print("appending extracted cells to a leaf netlist")
    (tmp_path / f"{NAME}.spice").write_text(kit_cells.cleaned(RAW, NAME))
    (tmp_path / "sky130_fd_sc_hd__nand3_1.spice").write_text(".subckt sky130_fd_sc_hd__nand3_1\n.ends\n")
    leaf = f".subckt leaf a y vdd vss\nx1 a vss vss vdd vdd y {NAME}\n.ends\n"
    text = kit_cells.with_cells(leaf, tmp_path)
    assert text.startswith(leaf.rstrip("\n"))
    assert f".subckt {NAME} A VGND VNB VPB VPWR Y" in text
    assert "nand3_1" not in text


def test_with_cells_fails_on_a_missing_cell(tmp_path):
    leaf = f".subckt leaf a y vdd vss\nx1 a vss vss vdd vdd y {NAME}\n.ends\n"
    with pytest.raises(ExtractionError):
        kit_cells.with_cells(leaf, tmp_path)


def test_extract_refuses_a_cell_the_kit_lacks(tmp_path):
    with pytest.raises(ExtractionError, match="not in the kit"):
        kit_cells.extract(["sky130_fd_sc_hd__nokit_1"], tmp_path, os.environ.get("PDK_ROOT", "/opt/pdk"))


def test_extract_an_inverter_from_its_layout(tmp_path):
    print("extracting inv_1 from the kit's layout with Magic")
    found = kit_cells.extract([NAME], tmp_path, os.environ.get("PDK_ROOT", "/opt/pdk"))
    ports, body = kit_cells.subcircuits(found[NAME])[NAME]
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    nfet = next(line for line in body if "nfet_01v8" in line)
    assert "ad=0.169" in nfet and "w=0.65" in nfet
    capacitance = sum(float(line.split()[3].rstrip("f")) for line in body if line.startswith("C"))
    assert 0.5 < capacitance < 5
