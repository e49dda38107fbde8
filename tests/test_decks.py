# ---------------------------------------------------------------------------
# test_decks.py : netlists of the generators' decks
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import decks  # noqa: E402


def config(tmp_path, text):
    path = tmp_path / "detector.toml"
    path.write_text(text)
    return path


def test_generators_simulate_what_the_detector_signs_off():
    paths = decks.netlists()
    for name in ("ishrms_bias", "ishrms_atten", "ishrms_pair", "ishrms_squarer", "ishrms_averager", "ishrms_rooter"):
        assert paths[name] == ROOT / "build" / "extracted" / "own" / f"{name}.spice", name
    assert paths["ishrms_core"] == ROOT / "circuits" / "ishrms_core.sp"
    assert paths["ishrms_chain"] == ROOT / "circuits" / "ishrms_chain.sp"


def test_leaf_without_a_netlist_is_its_schematic(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["ishrms_pair", "ishrms_bias"]\n'
                            '[[cell]]\nname = "ishrms_pair"\nextracted = "build/own/ishrms_pair.spice"\n')
    paths = decks.netlists(path)
    assert paths["ishrms_pair"] == ROOT / "build" / "own" / "ishrms_pair.spice"
    assert paths["ishrms_bias"] == ROOT / "circuits" / "ishrms_bias.sp"


def test_library_pattern_names_each_cell(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["ishrms_pair"]\nextracted = "build/x/{cell}.spice"\n')
    paths = decks.netlists(path)
    assert paths["ishrms_pair"] == ROOT / "build" / "x" / "ishrms_pair.spice"
    assert paths["ishrms_squarer"] == ROOT / "circuits" / "ishrms_squarer.sp"


def test_variable_in_a_path_fails(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["ishrms_pair"]\nextracted = "$netlist"\n')
    with pytest.raises(SystemExit):
        decks.netlists(path)


def test_missing_netlist_fails(tmp_path):
    path = config(tmp_path, '[library]\ncells = ["ishrms_pair"]\nextracted = "build/nowhere/{cell}.spice"\n')
    with pytest.raises(SystemExit, match="make layout"):
        decks.cells(path)
