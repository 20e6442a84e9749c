import pytest

from model.netlist import append_kit_cells, drawn_cell

EXTRACTED = """* NGSPICE file created from sky130_fd_sc_hd__buf_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__buf_1 X A VPWR VGND VPB VNB
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
C0 a_27_47# X 0.12f
C1 a_27_47# VNB 0.2f $ **FLOATING
.ends
"""
KIT = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "sky130_fd_sc_hd__buf_1.spice").write_text(EXTRACTED)
    return tmp_path


def test_ports_in_kit_order_and_nets_renamed(folder):
    block = drawn_cell("sky130_fd_sc_hd__buf_1", ["a", "vgnd", "vnb", "vpb", "vpwr", "x"], folder)
    lines = block.splitlines()
    assert lines[0] == ".subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x"
    assert "#" not in block and "$" not in block
    assert lines[1].split()[:2] == ["X0", "a_27_47_net"]
    assert lines[4] == "C1 a_27_47_net VNB 0.2f"
    assert lines[-1] == ".ends"


def test_other_ports_fail(folder):
    with pytest.raises(SystemExit, match="ports"):
        drawn_cell("sky130_fd_sc_hd__buf_1", ["a", "vgnd", "vnb", "vpb", "vpwr", "y"], folder)


def test_missing_or_empty_extraction_fails(folder):
    with pytest.raises(SystemExit, match="no extracted netlist"):
        drawn_cell("sky130_fd_sc_hd__inv_1", ["a", "y"], folder)
    (folder / "sky130_fd_sc_hd__buf_1.spice").write_text(".subckt sky130_fd_sc_hd__buf_1 X A VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(SystemExit, match="no devices"):
        drawn_cell("sky130_fd_sc_hd__buf_1", ["a", "vgnd", "vnb", "vpb", "vpwr", "x"], folder)


def test_renaming_that_merges_nets_fails(folder):
    clash = EXTRACTED.replace("C0 a_27_47# X 0.12f", "C0 a_27_47# a_27_47_net 0.12f")
    (folder / "sky130_fd_sc_hd__buf_1.spice").write_text(clash)
    with pytest.raises(SystemExit, match="merges"):
        drawn_cell("sky130_fd_sc_hd__buf_1", ["a", "vgnd", "vnb", "vpb", "vpwr", "x"], folder)


def test_append_adds_each_used_cell_once(folder, tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf in out vdd vss\n"
                    "x1 in vss vss vdd vdd mid sky130_fd_sc_hd__buf_1\n"
                    "x2 mid vss vss vdd vdd out sky130_fd_sc_hd__buf_1\n.ends\n")
    assert append_kit_cells(leaf, kit, folder) == ["sky130_fd_sc_hd__buf_1"]
    assert leaf.read_text().count(".subckt sky130_fd_sc_hd__buf_1 ") == 1


def test_cell_missing_from_kit_fails(folder, tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    leaf = tmp_path / "leaf.spice"
    leaf.write_text(".subckt leaf in out vdd vss\nx1 in vss vss vdd vdd out sky130_fd_sc_hd__inv_9\n.ends\n")
    with pytest.raises(SystemExit, match="no kit subcircuit"):
        append_kit_cells(leaf, kit, folder)
