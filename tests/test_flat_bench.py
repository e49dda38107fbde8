# ---------------------------------------------------------------------------
# test_flat_bench.py : bench includes with the flat chain's names
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import flat_bench  # noqa: E402


@pytest.mark.parametrize("before, after", [
    ("let vav  = v(xdut.xcore.av)", "let vav  = v(xdut.xcore_av)"),
    (".nodeset v(xdut.xcore.xsq.c1) = {hint_xdut_xcore_xsq_c1}", ".nodeset v(xdut.xcore_xsq_c1) = {hint_xdut_xcore_xsq_c1}"),
    ("let q6 = @q.xdut.xcore.xav.xq6_0.qnpn13g2[ic]", "let q6 = @q.xdut.xcore_xav_xq6_0.qnpn13g2[ic]"),
    ("save @q.xdut.xpair.xqp_0.qnpn13g2[ic] v(xdut.cp)", "save @q.xdut.xpair_xqp_0.qnpn13g2[ic] v(xdut.cp)"),
    ("let hint = v(xdut.vbn)[hintpoint]", "let hint = v(xdut.vbn)[hintpoint]"),
    ("alterparam hint_xdut_xpair_ep=$&hint", "alterparam hint_xdut_xpair_ep=$&hint"),
])
def test_names(before, after):
    assert flat_bench.flat_names(before) == after


def test_includes_point_at_the_copies(tmp_path):
    text = (".include circuits/ishrms_core.sp\n.include circuits/ishrms_chain.sp\n.include benches/drive.inc\n"
            ".include benches/fs_drive.inc\n.ic v(xdut.xcore.av)={vpre}\n")
    out = flat_bench.rewrite(text, "benches", tmp_path).splitlines()
    assert out == [f".include {tmp_path / 'drive.inc'}", ".include benches/fs_drive.inc", ".ic v(xdut.xcore_av)={vpre}"]


FLAT_CHAIN = """.subckt ishrms_chain RFP RFN IREF IOUT VDD VDDD VSS T0 T1 T2 T3 T4 T5
X0 xcore_xsq_a net_10_20_30_40 VSS rsil l=34u w=1u
C0 net_10_20_30_40 VSS 1.5f
Rfloat0 net_11_20_30_40 0 1e15
.ends
"""


def test_every_copy_is_written(tmp_path):
    benches = Path(__file__).resolve().parents[1] / "benches"
    netlist = tmp_path / "ishrms_chain.spice"
    netlist.write_text(FLAT_CHAIN)
    out = tmp_path / "chain"
    flat_bench.main(["--benches", str(benches), "--out", str(out), "--netlist", str(netlist)])
    for name in flat_bench.FILES + flat_bench.DRAWN:
        text = (out / name).read_text()
        assert "xdut.xcore." not in text and "xdut.xpair." not in text, name
    assert f".include {out / 'hints.inc'}" in (out / "drive.inc").read_text()
    assert f".include {out / 'hints_drawn.inc'}" in (out / "drive.inc").read_text()


def test_flat_nets_without_a_schematic_name_get_hints(tmp_path):
    netlist = tmp_path / "ishrms_chain.spice"
    netlist.write_text(FLAT_CHAIN)
    assert flat_bench.drawn_nets(netlist, {"xdut.xcore_xsq_a"}) == ["xdut.net_10_20_30_40", "xdut.net_11_20_30_40"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(SystemExit, match="flat_bench.py"):
        flat_bench.main(["--benches", str(tmp_path), "--out", str(tmp_path / "out")])


def test_start_takes_the_finer_sweep(tmp_path):
    benches = Path(__file__).resolve().parents[1] / "benches"
    flat_bench.main(["--benches", str(benches), "--out", str(tmp_path)])
    text = (tmp_path / "start.inc").read_text()
    assert flat_bench.SWEEP_STEP[2] in text and flat_bench.SWEEP_STEP[1] not in text


def test_start_without_its_sweep_step_fails(tmp_path):
    benches = Path(__file__).resolve().parents[1] / "benches"
    copy = tmp_path / "benches"
    copy.mkdir()
    for name in flat_bench.FILES:
        text = (benches / name).read_text()
        if name == "start.inc":
            text = text.replace(flat_bench.SWEEP_STEP[1], "ceil((vsupply - 1)/0.03)")
        (copy / name).write_text(text)
    with pytest.raises(SystemExit, match="no supply sweep step"):
        flat_bench.main(["--benches", str(copy), "--out", str(tmp_path / "out")])
