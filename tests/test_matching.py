# ---------------------------------------------------------------------------
# test_matching.py : slot plan of the pair's matched rsil row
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


def test_segment_counts_follow_the_schematic():
    # R_E is b=4 (five segments a side), R_REF b=79 (eighty)
    counts = Counter(matching.resistor_slots())
    assert counts["EP"] == 5 and counts["EN"] == 5
    assert counts["RREF"] == 80
    assert counts[None] == 2 * matching.END_DUMMIES + 1


def test_dummies_at_both_ends_and_centre():
    slots = matching.resistor_slots()
    ends = matching.END_DUMMIES
    assert slots[:ends] == [None] * ends and slots[-ends:] == [None] * ends
    assert slots[len(slots) // 2] is None


@pytest.mark.parametrize("name", ["EP", "EN", "RREF"])
def test_common_centroid(name):
    assert sum(places(matching.resistor_slots(), name)) == 0


def test_emitter_sides_share_second_moment():
    slots = matching.resistor_slots()
    assert sum(p * p for p in places(slots, "EP")) == sum(p * p for p in places(slots, "EN"))


def test_every_chain_is_one_series_path():
    slots = matching.resistor_slots()
    heads = matching.resistor_heads(slots)
    for name, (first, last, _) in matching.RESISTOR_CHAINS.items():
        members = [k for k, owner in enumerate(slots) if owner == name]
        nets = Counter(heads[(k, side)] for k in members for side in ("top", "bottom"))
        links = [net for net in nets if net not in (first, last)]
        assert nets[first] == 1 and nets[last] == 1, name
        assert len(links) == len(members) - 1 and all(nets[net] == 2 for net in links), name


def test_chain_ends_face_their_blocks():
    # the emitters meet the npn array above the row, TAIL and R_REF's ends the channel below
    slots = matching.resistor_slots()
    heads = matching.resistor_heads(slots)
    sides = {net: side for (_, side), net in heads.items() if net in ("EP", "EN", "TAIL", "RREF")}
    assert sides == {"EP": "top", "EN": "top", "TAIL": "bottom", "RREF": "bottom"}


def test_pack_keeps_tracks_apart():
    tracks = matching.pack([("a", 0, 10), ("b", 5, 20), ("c", 10.5, 12), ("d", 12, 30)], 0.6)
    assert [[net for net, _, _ in track] for track in tracks] == [["a", "d"], ["b"], ["c"]]


def test_pack_in_any_order():
    items = [("a", 0, 10), ("b", 11, 20), ("c", 5, 8)]
    assert matching.pack(items, 0.6) == matching.pack(items[::-1], 0.6)
