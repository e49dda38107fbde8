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


def test_parameter_names_are_plain():
    assert hints.parameter("xdut.xcore.xsq.a") == "hint_xdut_xcore_xsq_a"
