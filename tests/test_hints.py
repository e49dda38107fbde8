# ---------------------------------------------------------------------------
# test_hints.py : hinted nets of the detector
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import hints  # noqa: E402


def test_nets_named_at_their_highest_level():
    nets = hints.node_list()
    assert "xdut.xcore.av" in nets
    assert "xdut.xcore.xsq.a" in nets
    assert "xdut.cp" in nets
    assert "xdut.xcore.xsq.av" not in nets
    assert "xdut.xcore.xsq.x" not in nets


def test_supplies_and_ground_left_out():
    nets = hints.node_list()
    assert not {"0", "vdd", "vddd", "xdut.vdd", "xdut.vss"} & set(nets)
    assert len(nets) == len(set(nets))


def test_port_count_mismatch_fails():
    cells = {"top": (["a", "b"], [["X1", "a", "child"]]), "child": (["p", "q"], [])}
    with pytest.raises(SystemExit):
        hints.flatten(cells, "top", "x.", {}, [])


def test_extracted_leaf_nets_by_their_highest_name(tmp_path):
    netlist = tmp_path / "leaf.spice"
    netlist.write_text(".subckt leaf A B\nX0 A net_1_2_3_4 B rsil l=1u w=1u\n+ m=1\nC0 net_1_2_3_4 B 1f\n"
                       "Rfloat0 net_5_6_7_8 0 1e15\n.ends\n")
    cells = {"top": (["p"], [["XL", "p", "q", "leaf"]])} | hints.subcircuits_of(netlist)
    nets = []
    hints.flatten(cells, "top", "x.", {"p": "p"}, nets, hints.ground)
    assert nets == ["x.q", "x.xl.net_1_2_3_4", "x.xl.net_5_6_7_8"]


def test_parameter_names_are_plain():
    assert hints.parameter("xdut.xcore.xsq.a") == "hint_xdut_xcore_xsq_a"


def test_nets_inside_a_resistor_chain_left_out():
    # the layout checks merge like resistors in series, so those nets are not extracted
    lines = [["XR1", "rref", "ref1", "VSS", "rsil", "w=1u", "l=25u"],
             ["XR2", "ref1", "ref2", "VSS", "rsil", "w=1u", "l=25u"],
             ["XR3", "ref2", "ref3", "VSS", "rsil", "w=1u", "l=25u"],
             ["XR4", "ref3", "vss", "VSS", "rhigh", "w=1u", "l=2u"]]
    assert hints.chained(["rref", "vss"], [[word.lower() if "=" not in word else word for word in line]
                                           for line in lines]) == {"ref1", "ref2"}
    assert "xdut.xpair.ep" in hints.node_list()


def test_chain_needs_the_same_kind_and_width():
    lines = [["XR1", "a", "m", "VSS", "rsil", "w=1u", "l=25u"], ["XR2", "m", "b", "VSS", "rsil", "w=1u", "l=25u"],
             ["XR3", "b", "n", "VSS", "rsil", "w=1u", "l=25u"], ["XR4", "n", "c", "VSS", "rhigh", "w=1u", "l=2u"],
             ["XR5", "c", "p", "VSS", "rsil", "w=1u", "l=25u"], ["XR6", "p", "d", "VSS", "rsil", "w=2u", "l=25u"],
             ["XR7", "d", "q", "VSS", "rsil", "w=1u", "l=25u"], ["XR8", "q", "e", "VSS", "rsil", "w=1u", "l=25u"],
             ["XM1", "q", "g", "VSS", "VSS", "sg13_hv_nmos", "w=1u", "l=1u"]]
    assert hints.chained(["a", "e", "vss"], [[word.lower() if "=" not in word else word for word in line]
                                             for line in lines]) == {"m", "b"}
