# ---------------------------------------------------------------------------
# matching.py : slot plan of the pair's matched rsil row
# ---------------------------------------------------------------------------

# Slots of R_E's unit segments, counted from the row's centre slot, which is a
# dummy. Each side sums to zero, so that R_E+, R_E- and R_REF share one
# centroid, and both sides have the same second moment. Both chains start
# next to each other at the end under the pair, so that EP and EN are wired
# alike and short.
EMITTER_SLOTS = {"EP": (-44, -18, -3, 20, 45), "EN": (-43, -27, 6, 28, 36)}
RESISTOR_HALF = 45
END_DUMMIES   = 2

# chain: first net, last net, side of the first net
RESISTOR_CHAINS = {"EP": ("EP", "TAIL", "top"), "EN": ("EN", "TAIL", "top"), "RREF": ("RREF", "VSS", "bottom")}


def resistor_slots():
    """Chain name of each slot, left to right, None for a dummy."""
    slots = []
    for place in range(-RESISTOR_HALF - END_DUMMIES, RESISTOR_HALF + END_DUMMIES + 1):
        owner = next((name for name, places in EMITTER_SLOTS.items() if place in places), None)
        if owner is None and 0 < abs(place) <= RESISTOR_HALF:
            owner = "RREF"
        slots.append(owner)
    return slots


def resistor_heads(slots):
    """{(slot, side): net} for every head, with local nets for the links."""
    other = {"top": "bottom", "bottom": "top"}
    heads = {}
    for name, (first, last, side) in RESISTOR_CHAINS.items():
        members = [k for k, owner in enumerate(slots) if owner == name]
        heads[(members[0], side)] = first
        for k in range(len(members) - 1):
            link = other[side] if k % 2 == 0 else side
            net = f"{name}_{k}"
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
