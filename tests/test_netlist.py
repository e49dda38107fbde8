# ---------------------------------------------------------------------------
# test_netlist.py : selft restored in extracted netlists
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import netlist  # noqa: E402

SCHEMATIC = """\
.subckt cell A B VSS
XQ1_0    A    B    VSS  VSS  npn13G2 Nx=1 selft=0
XQ1_1    A    B    VSS  VSS  npn13G2 Nx=1 selft=0
XM1      A    B    VSS  VSS  sg13_hv_nmos w=1u l=1u
.ends cell
"""

EXTRACTED = """\
.subckt cell A B VSS
X0 A B VSS VSS npn13G2 Nx=1
X1 A B VSS VSS sg13_hv_nmos w=1u l=1u
X2 A B VSS VSS npn13G2 Nx=1
.ends
"""


def files(tmp_path, schematic=SCHEMATIC, extracted=EXTRACTED):
    (tmp_path / "cell.sp").write_text(schematic)
    (tmp_path / "cell.spice").write_text(extracted)
    return tmp_path / "cell.spice", tmp_path / "cell.sp", tmp_path / "out.spice"


def test_every_unit_gets_the_schematic_value(tmp_path):
    extracted, schematic, out = files(tmp_path)
    assert netlist.restore(extracted, schematic, out) == 2
    lines = out.read_text().splitlines()
    assert lines[1] == "XQ1_0 A B VSS VSS npn13G2 Nx=1 selft=0"
    assert lines[3] == "XQ1_1 A B VSS VSS npn13G2 Nx=1 selft=0"
    assert lines[2] == "XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u"


def test_names_follow_the_nets_not_the_order(tmp_path):
    schematic = SCHEMATIC.replace("XQ1_1    A    B    VSS  VSS", "XQ2_0    B    A    VSS  VSS")
    extracted = EXTRACTED.replace("X0 A B VSS", "X0 b a VSS")
    extracted, schematic, out = files(tmp_path, schematic, extracted)
    netlist.restore(extracted, schematic, out)
    lines = out.read_text().splitlines()
    assert lines[1].startswith("XQ2_0 b a VSS")
    assert lines[3].startswith("XQ1_0 A B VSS")


def test_unit_on_nets_the_schematic_lacks_fails(tmp_path):
    extracted, schematic, out = files(tmp_path, extracted=EXTRACTED.replace("X2 A B VSS", "X2 A A VSS"))
    with pytest.raises(ValueError, match="more npn13G2 units on A A VSS VSS"):
        netlist.restore(extracted, schematic, out)


def test_value_one_is_kept(tmp_path):
    extracted, schematic, out = files(tmp_path, SCHEMATIC.replace("selft=0", "selft=1"))
    netlist.restore(extracted, schematic, out)
    assert out.read_text().count("selft=1") == 2


def test_unit_count_mismatch_fails(tmp_path):
    extracted, schematic, out = files(tmp_path, extracted=EXTRACTED.replace("X2 A B VSS VSS npn13G2 Nx=1\n", ""))
    with pytest.raises(ValueError, match="1 npn13G2 units, the schematic has 2"):
        netlist.restore(extracted, schematic, out)


def test_mixed_schematic_values_fail(tmp_path):
    mixed = SCHEMATIC.replace("XQ1_1    A    B    VSS  VSS  npn13G2 Nx=1 selft=0",
                              "XQ1_1    A    B    VSS  VSS  npn13G2 Nx=1 selft=1")
    extracted, schematic, out = files(tmp_path, mixed)
    with pytest.raises(ValueError, match="differ in selft"):
        netlist.restore(extracted, schematic, out)


def test_value_already_present_fails(tmp_path):
    extracted, schematic, out = files(tmp_path, extracted=EXTRACTED.replace("X0 A B VSS VSS npn13G2 Nx=1",
                                                                            "X0 A B VSS VSS npn13G2 Nx=1 selft=1"))
    with pytest.raises(ValueError, match="already carries selft"):
        netlist.restore(extracted, schematic, out)


def test_missing_extracted_netlist_fails(tmp_path):
    _, schematic, out = files(tmp_path)
    with pytest.raises(OSError):
        netlist.restore(tmp_path / "absent.spice", schematic, out)


def test_cell_without_npn_is_copied(tmp_path):
    extracted = ".subckt cell A B VSS\nX0 A B cap_cmim l=17u w=17u\nCw0 A VSS 1e-15\n.ends\n"
    extracted, schematic, out = files(tmp_path, ".subckt cell A B VSS\nXC A B cap_cmim w=17u l=17u\n.ends cell\n",
                                      extracted)
    assert netlist.restore(extracted, schematic, out) == 0
    assert out.read_text() == extracted.read_text()


def test_npn_the_schematic_lacks_fails(tmp_path):
    extracted, schematic, out = files(tmp_path, ".subckt cell A B VSS\n.ends cell\n")
    with pytest.raises(ValueError, match="none in the schematic"):
        netlist.restore(extracted, schematic, out)


def test_dummy_without_npn_in_the_schematic_fails(tmp_path):
    extracted, schematic, out = files(tmp_path, ".subckt cell A B VSS\n.ends cell\n",
                                      ".subckt cell A B VSS\nX9 VSS VSS VSS VSS npn13G2 Nx=1\n.ends\n")
    with pytest.raises(ValueError, match="none in the schematic"):
        netlist.restore(extracted, schematic, out)


def test_mos_sharing_its_nets_keeps_magic_name(tmp_path):
    schematic = SCHEMATIC.replace("XM1      A    B    VSS  VSS  sg13_hv_nmos w=1u l=1u",
                                  "XM1      A    B    VSS  VSS  sg13_hv_nmos w=1u l=1u\n"
                                  "XM2      A    B    VSS  VSS  sg13_hv_nmos w=2u l=1u")
    extracted = EXTRACTED.replace("X1 A B VSS VSS sg13_hv_nmos w=1u l=1u",
                                  "X1 A B VSS VSS sg13_hv_nmos w=1u l=1u\nX3 A B VSS VSS sg13_hv_nmos w=2u l=1u")
    extracted, schematic, out = files(tmp_path, schematic, extracted)
    netlist.restore(extracted, schematic, out)
    text = out.read_text()
    assert "X1 A B VSS VSS sg13_hv_nmos" in text and "X3 A B VSS VSS sg13_hv_nmos" in text
    assert "XM1" not in text and "XM2" not in text


def test_shorted_dummy_is_left_out_of_the_count(tmp_path):
    extracted = EXTRACTED + "X9 VSS VSS VSS VSS npn13G2 Nx=1\n"
    extracted, schematic, out = files(tmp_path, extracted=extracted)
    assert netlist.restore(extracted, schematic, out) == 2
    assert "X9 VSS VSS VSS VSS npn13G2 Nx=1 selft=0" in out.read_text()


# ---------------------------------------------------------------- a cell built from cells
HIERARCHY = """\
.subckt top A VSS
XL1      A    M    VSS       leaf
XL2      M    A    VSS       leaf
XC       A    VSS            cap_cmim w=1u l=1u
.ends top
.subckt leaf P Q VSS
XQ_0     P    Q    E    VSS  npn13G2 Nx=1 selft=0
.ends leaf
"""


def test_flat_names_join_the_path(tmp_path):
    (tmp_path / "top.sp").write_text(HIERARCHY)
    cells = netlist.subcircuits(tmp_path)
    assert netlist.flatten(cells, "top") == [
        "xl1_xq_0 A m xl1_e VSS npn13G2 Nx=1 selft=0",
        "xl2_xq_0 m A xl2_e VSS npn13G2 Nx=1 selft=0",
        "xc A VSS cap_cmim w=1u l=1u",
    ]


def test_leaf_gets_no_flat_schematic(tmp_path):
    (tmp_path / "top.sp").write_text(HIERARCHY)
    assert netlist.flat_schematic(tmp_path, "leaf", tmp_path / "leaf.flat.sp") is None
    assert netlist.flat_schematic(tmp_path, "top", tmp_path / "top.flat.sp") == tmp_path / "top.flat.sp"


def test_flat_units_take_their_paths(tmp_path):
    (tmp_path / "top.sp").write_text(HIERARCHY)
    flat = netlist.flat_schematic(tmp_path, "top", tmp_path / "top.flat.sp")
    extracted = tmp_path / "top.spice"
    extracted.write_text(".subckt top A VSS\nX7 m A xl2_e VSS npn13g2 nx=1\nX8 A m xl1_e VSS npn13g2 nx=1\n.ends\n")
    assert netlist.restore(extracted, flat, tmp_path / "out.spice") == 2
    lines = (tmp_path / "out.spice").read_text().splitlines()
    assert lines[1].startswith("xl2_xq_0 m A xl2_e") and lines[2].startswith("xl1_xq_0 A m xl1_e")


def test_port_count_mismatch_fails(tmp_path):
    (tmp_path / "top.sp").write_text(HIERARCHY.replace("XL2      M    A    VSS", "XL2      M    A"))
    with pytest.raises(ValueError, match="2 nets for the 3 ports of leaf"):
        netlist.flatten(netlist.subcircuits(tmp_path), "top")
