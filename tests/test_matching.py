# ---------------------------------------------------------------------------
# test_matching.py : slot plan of the pair's matched resistor rows
# ---------------------------------------------------------------------------

import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import matching  # noqa: E402


def places(slots, name):
    centre = len(slots) // 2
    return [k - centre for k, owner in enumerate(slots) if owner == name]


def test_piece_counts_follow_the_schematic():
    # R_E is rsil b=1 (two segments a side) and one rhigh piece, R_REF sixteen of each part
    rsil, rhigh = Counter(matching.resistor_slots("rsil")), Counter(matching.resistor_slots("rhigh"))
    assert rsil["EP"] == 2 and rsil["EN"] == 2 and rsil["RREF"] == 32
    assert rhigh["EP"] == 1 and rhigh["EN"] == 1 and rhigh["RREF"] == 16
    for counts in (rsil, rhigh):
        assert counts[None] == 2 * matching.END_DUMMIES + 1


@pytest.mark.parametrize("row", ["rsil", "rhigh"])
def test_dummies_at_both_ends_and_centre(row):
    slots = matching.resistor_slots(row)
    ends = matching.END_DUMMIES
    assert slots[:ends] == [None] * ends and slots[-ends:] == [None] * ends
    assert slots[len(slots) // 2] is None


@pytest.mark.parametrize("name", ["EP", "EN", "RREF"])
def test_rsil_common_centroid(name):
    assert sum(places(matching.resistor_slots("rsil"), name)) == 0


def test_rhigh_emitters_mirror_each_other_about_the_centre():
    slots = matching.resistor_slots("rhigh")
    assert places(slots, "EP") == [-p for p in places(slots, "EN")]
    assert sum(places(slots, "RREF")) == 0


@pytest.mark.parametrize("row", ["rsil", "rhigh"])
def test_every_chain_is_one_series_path(row):
    slots = matching.resistor_slots(row)
    heads = matching.resistor_heads(row, slots)
    for name, (first, last, _, _) in matching.CHAINS[row].items():
        members = [k for k, owner in enumerate(slots) if owner == name]
        nets = Counter(heads[(k, side)] for k in members for side in ("top", "bottom"))
        links = [net for net in nets if net not in (first, last)]
        assert nets[first] == 1 and nets[last] == 1, name
        assert len(links) == len(members) - 1 and all(nets[net] == 2 for net in links), name


def test_rows_join_in_the_schematic_order():
    # EP and EN into rhigh, on through JOINP and JOINN into rsil, to TAIL;
    # R_REF from RREF through rsil, REF16, then rhigh to VSS
    chains = {row: {name: (first, last) for name, (first, last, _, _) in matching.CHAINS[row].items()}
              for row in matching.CHAINS}
    assert chains["rhigh"]["EP"] == ("EP", "JOINP") and chains["rsil"]["EP"] == ("JOINP", "TAIL")
    assert chains["rhigh"]["EN"] == ("EN", "JOINN") and chains["rsil"]["EN"] == ("JOINN", "TAIL")
    assert chains["rsil"]["RREF"] == ("RREF", "REF16") and chains["rhigh"]["RREF"] == ("REF16", "VSS")


def test_chain_ends_face_their_neighbours():
    # the emitters meet the npn array above the rhigh row, and the nets that
    # join the rows face each other
    sides = {}
    for row in ("rsil", "rhigh"):
        for (_, side), net in matching.resistor_heads(row, matching.resistor_slots(row)).items():
            if net in ("EP", "EN", "TAIL", "RREF", "JOINP", "JOINN", "REF16"):
                sides.setdefault(net, set()).add((row, side))
    assert sides["EP"] == sides["EN"] == {("rhigh", "top")}
    for net in ("JOINP", "JOINN", "REF16"):
        assert sides[net] == {("rsil", "top"), ("rhigh", "bottom")}, net
    assert sides["TAIL"] == sides["RREF"] == {("rsil", "top")}


def test_rows_share_no_link_names():
    names = [set(matching.resistor_heads(row, matching.resistor_slots(row)).values()) for row in ("rsil", "rhigh")]
    shared = names[0] & names[1]
    assert shared == {"VSS", "JOINP", "JOINN", "REF16"}


def test_pack_keeps_tracks_apart():
    tracks = matching.pack([("a", 0, 10), ("b", 5, 20), ("c", 10.5, 12), ("d", 12, 30)], 0.6)
    assert [[net for net, _, _ in track] for track in tracks] == [["a", "d"], ["b"], ["c"]]


def test_pack_in_any_order():
    items = [("a", 0, 10), ("b", 11, 20), ("c", 5, 8)]
    assert matching.pack(items, 0.6) == matching.pack(items[::-1], 0.6)
