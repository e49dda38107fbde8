# ---------------------------------------------------------------------------
# test_self_heating.py : unit heating from an operating point
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import self_heating  # noqa: E402

SHOW = """@q.xdut.xcore.xsq.xq1_0.qnpn13g2[ic] = 1e-05
@q.xdut.xcore.xsq.xq1_0.qnpn13g2[ib] = 0
@q.xdut.xcore.xsq.xq1_0.qnpn13g2[vbe] = 0.8
@q.xdut.xcore.xsq.xq1_0.qnpn13g2[vbc] = -0.2
@q.xdut.xpair.xqp_0.qnpn13g2[ic] = 2e-05
@q.xdut.xpair.xqp_0.qnpn13g2[ib] = 0
@q.xdut.xpair.xqp_0.qnpn13g2[vbe] = 0.8
@q.xdut.xpair.xqp_0.qnpn13g2[vbc] = -0.2
"""

SQUARER = """.subckt ishrms_squarer X K VSS
XQ1_0 C1 A VSS VSS npn13g2 nx=1 selft=0
.ends
"""


def test_known_rise():
    rises = self_heating.heating(self_heating.devices(SHOW))
    power, rise = rises["ishrms_squarer"]["xq1_0"]
    assert power == pytest.approx(10e-6)
    assert rise == pytest.approx(10e-6 * 3.26e3 * 4**0.9)
    assert rises["ishrms_pair"]["xqp_0"][0] == pytest.approx(20e-6)


def test_largest_in_either_order():
    swapped = SHOW.replace("1e-05", "X").replace("2e-05", "1e-05").replace("X", "2e-05")
    for text, leaf in ((SHOW, "ishrms_pair"), (swapped, "ishrms_squarer")):
        rows = self_heating.groups(self_heating.heating(self_heating.devices(text)))
        assert max(rows, key=lambda row: row[4])[0] == leaf


def test_netlist_takes_dtemp():
    text = self_heating.heated_netlist(SQUARER, {"xq1_0": (1e-5, 0.12345)}, "ishrms_squarer")
    assert "selft=0 dtemp=0.12345" in text


def test_unit_without_operating_point_fails():
    with pytest.raises(self_heating.HeatingError):
        self_heating.heated_netlist(SQUARER, {"xq9_0": (1e-5, 0.1)}, "ishrms_squarer")


def test_missing_quantity_fails():
    with pytest.raises(self_heating.HeatingError):
        self_heating.devices(SHOW.replace("xqp_0.qnpn13g2[vbc] = -0.2\n", ""))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        self_heating.devices(SHOW.replace("1e-05", "1e-05x"))


def test_empty_fails():
    with pytest.raises(self_heating.HeatingError):
        self_heating.devices("")


def test_garbled_line_fails():
    with pytest.raises(self_heating.HeatingError):
        self_heating.devices(SHOW + "Error: no such vector\n")


def test_probes_name_every_unit(tmp_path):
    for leaf in self_heating.LEAVES.values():
        (tmp_path / f"{leaf}.spice").write_text(SQUARER if leaf == "ishrms_squarer" else "")
    lines = self_heating.probes(self_heating.npn_units(tmp_path))
    assert lines == ["print " + " ".join(f"@q.xdut.xcore.xsq.xq1_0.qnpn13g2[{quantity}]"
                                         for quantity in ("ic", "ib", "vbe", "vbc")) + " >> devices"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(self_heating.HeatingError):
        self_heating.npn_units(tmp_path)
