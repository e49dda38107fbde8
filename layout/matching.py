# ---------------------------------------------------------------------------
# matching.py : slot plan of the pair's matched resistor rows
# ---------------------------------------------------------------------------

# R_E and R_REF are drawn in two rows, one of 25 um rsil segments and one of
# rhigh pieces. Slots count from a row's centre slot, which is a dummy, and
# R_REF takes every slot that the emitters leave. In the rsil row each side's
# two segments sum to zero, so that R_E+, R_E- and R_REF share the row's
# centre. A side has a single rhigh piece, which cannot share a centroid with
# the other side's, so the two stand mirrored about the centre dummy, where
# their mean and R_REF's centroid meet.
ROWS = {
    "rsil":  {"half": 18, "emitters": {"EP": (-1, 1), "EN": (-2, 2)}},
    "rhigh": {"half": 9,  "emitters": {"EP": (-1,), "EN": (1,)}},
}
END_DUMMIES = 2

# Chains of each row: first net, last net, side of the first net, and whether
# the chain starts at its right end. EP and EN enter the rhigh pieces from the
# npn array above, JOINP and JOINN go down into the rsil row, and both rsil
# parts end at TAIL. R_REF runs through the rsil row from RREF to REF16, up
# into the rhigh row at its right end, and through it to VSS.
CHAINS = {
    "rsil":  {"EP": ("JOINP", "TAIL", "top", False), "EN": ("JOINN", "TAIL", "top", True),
              "RREF": ("RREF", "REF16", "top", False)},
    "rhigh": {"EP": ("EP", "JOINP", "top", False), "EN": ("EN", "JOINN", "top", False),
              "RREF": ("REF16", "VSS", "bottom", True)},
}


def resistor_slots(row):
    """Chain name of each slot of the row, left to right, None for a dummy."""
    half, emitters = ROWS[row]["half"], ROWS[row]["emitters"]
    slots = []
    for place in range(-half - END_DUMMIES, half + END_DUMMIES + 1):
        owner = next((name for name, places in emitters.items() if place in places), None)
        if owner is None and 0 < abs(place) <= half:
            owner = "RREF"
        slots.append(owner)
    return slots


def resistor_heads(row, slots):
    """{(slot, side): net} for every head, with local nets NAME_ROW_K for the links."""
    other = {"top": "bottom", "bottom": "top"}
    heads = {}
    for name, (first, last, side, from_right) in CHAINS[row].items():
        members = [k for k, owner in enumerate(slots) if owner == name]
        if from_right:
            members.reverse()
        heads[(members[0], side)] = first
        for k in range(len(members) - 1):
            link = other[side] if k % 2 == 0 else side
            net = f"{name}_{row}_{k}"
            heads[(members[k], link)] = net
            heads[(members[k + 1], link)] = net
        end = side if (len(members) - 2) % 2 == 0 else other[side]
        heads[(members[-1], end)] = last
    for k, owner in enumerate(slots):
        if owner is None:
            heads[(k, "top")] = heads[(k, "bottom")] = "VSS"
    return heads


def pack(intervals, space):
    """Tracks for (net, left, right) intervals, left edge first, ends at least space apart."""
    tracks = []
    for net, left, right in sorted(intervals, key=lambda item: item[1]):
        for track in tracks:
            if track[-1][2] + space < left:
                track.append((net, left, right))
                break
        else:
            tracks.append([(net, left, right)])
    return tracks
