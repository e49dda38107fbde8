# ---------------------------------------------------------------------------
# draw.py : gdstk layout of the squarer, averager and rooter
# ---------------------------------------------------------------------------
# Run with the Python that carries the klayout module ($PYTHON_EXE), because
# the MOS, MIM, resistor and tap devices come from the kit's KLayout PCells.

import argparse
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

from matching import RESISTOR_CHAINS, pack, resistor_heads, resistor_slots

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"
PCELL_PATH = KIT / "libs.tech" / "klayout" / "python"

# ---------------------------------------------------------------- layers
ACTIV       = (1, 0)
GATPOLY     = (5, 0)
CONT        = (6, 0)
NWELL       = (31, 0)
PSD         = (14, 0)
THICKOX     = (44, 0)
METAL       = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT         = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
TEXT        = 25

# ---------------------------------------------------------------- rules of this floor plan
CUT_SIZE    = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUT_SPACE   = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
CUT_MARGIN  = {1: 0.055, 2: 0.055, 3: 0.055, 4: 0.055, 5: 0.42}
CUT_SPACE_ARRAY = 0.29
WIRE        = 0.3       # tracks, stubs and spines
TRACK_PITCH = 0.6
LOOP_PITCH  = 1.6       # outer tracks of the squarer's loop arrays
LOOP_ROW_PITCH = 9.5    # rows of the loop arrays, room for six spread tracks
GRID        = 0.05      # step of a spread track pitch
SPINE_PITCH = 0.8
NPN_PITCH_X = 7.6       # leaves a ptap1 column between npn rings
NPN_PITCH_Y = 7.5
ROW_GAP     = 0.5
BLOCK_GAP   = 2.0
TAP_DROP    = 2.1       # from a row's active bottom to its tap line
TAP_PITCH   = 15.0


# ---------------------------------------------------------------- kit cells
class Kit:
    def __init__(self):
        library = gdstk.read_gds(str(KIT_GDS))
        cells = {cell.name: cell for cell in library.cells}
        self.npn = cells["npn13G2"]
        self.pcells = {}
        sys.path[:0] = [str(PCELL_PATH), str(PCELL_PATH / "pycell4klayout-api" / "source" / "python")]
        import klayout.db
        sys.modules["pya"] = klayout.db

        # The kit's PCell library writes its preprocessed modules under fixed
        # names in the temporary folder and removes them, so two layouts drawn
        # at once (the planted faults) delete each other's files. Each draw
        # loads the library through a folder of its own.
        previous = tempfile.tempdir
        scratch = tempfile.mkdtemp(prefix="ishrms-pcells-")
        tempfile.tempdir = scratch
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            tempfile.tempdir = previous
            shutil.rmtree(scratch, ignore_errors=True)
        self.db = klayout.db

    def pcell(self, name, **params):
        """One PCell variant as a flat gdstk cell, built once."""
        key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p")
        if key in self.pcells:
            return self.pcells[key]
        layout = self.db.Layout()
        layout.dbu = 0.001
        device = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        flat = layout.create_cell(key)
        flat.insert(self.db.CellInstArray(device.cell_index(), self.db.Trans()))
        flat.flatten(True)
        options = self.db.SaveLayoutOptions()
        options.add_cell(flat.cell_index())
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pcell.gds")
            layout.write(path, options)
            cell = [c for c in gdstk.read_gds(path).cells if c.name == key][0]
        self.pcells[key] = cell
        return cell


def shapes(cell, layer):
    return sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer),
                  key=lambda box: (box[0][0], box[0][1]))


# ---------------------------------------------------------------- routing channel
class Channel:
    """Horizontal Metal2 tracks, one per net, stacked upwards from bottom."""

    def __init__(self, nets, bottom, pitch=TRACK_PITCH):
        self.nets = list(dict.fromkeys(nets))
        self.bottom = bottom
        self.pitch = pitch
        self.reach = {}

    @property
    def top(self):
        return self.bottom + len(self.nets) * self.pitch - (self.pitch - WIRE)

    def y(self, net):
        return self.bottom + WIRE / 2 + self.nets.index(net) * self.pitch


# ---------------------------------------------------------------- leaf cell under construction
class Sheet:
    def __init__(self, kit, name, spines):
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.spines = list(spines)
        self.channels = []
        self.lifts = []
        self.origin = len(self.spines) * SPINE_PITCH + BLOCK_GAP
        self.spine_at = {}

    def spine_x(self, net):
        if net in self.spine_at:
            return self.spine_at[net]
        return (self.spines.index(net) + 0.5) * SPINE_PITCH

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, device, x, y, mirror=False):
        self.cell.add(gdstk.Reference(device, (x, y), x_reflection=mirror))

    def cuts(self, level, x0, y0, x1, y1):
        """Both metals over the box and as many cuts as fit inside it."""
        self.rect(METAL[level], x0, y0, x1, y1)
        self.rect(METAL[level + 1], x0, y0, x1, y1)
        size, space, margin = CUT_SIZE[level], CUT_SPACE[level], CUT_MARGIN[level]
        nx = max(1, int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6))
        ny = max(1, int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6))
        if level < 5 and nx > 3 and ny > 3:
            # arrays over three by three need the wider space (Vn.b1)
            space = CUT_SPACE_ARRAY
            nx = max(1, int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6))
            ny = max(1, int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6))
        sx = (x0 + x1 - nx * size - (nx - 1) * space) / 2
        sy = (y0 + y1 - ny * size - (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = sx + i * (size + space), sy + j * (size + space)
                self.rect(CUT[level], cx, cy, cx + size, cy + size)

    def stack(self, low, high, x0, y0, x1, y1):
        for level in range(low, high):
            self.cuts(level, x0, y0, x1, y1)

    def label(self, net, level, x, y):
        self.cell.add(gdstk.Label(net, (x, y), layer=METAL[level][0], texttype=TEXT))

    def channel(self, nets, bottom, pitch=TRACK_PITCH):
        chan = Channel(nets, bottom, pitch)
        self.channels.append(chan)
        return chan

    def stub(self, chan, net, x, y_from, level):
        """A vertical Metal1 or Metal3 wire from a terminal edge to its track."""
        y = chan.y(net)
        end = y + WIRE / 2 if y > y_from else y - WIRE / 2
        self.rect(METAL[level], x - WIRE / 2, y_from, x + WIRE / 2, end)
        self.cuts(1 if level == 1 else 2, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
        low, high = chan.reach.get(net, (x, x))
        chan.reach[net] = (min(low, x), max(high, x))

    def finish(self):
        """Tracks out to the spines, and the spines over their tracks."""
        extent = {}
        for chan in self.channels:
            for net, (low, high) in chan.reach.items():
                y = chan.y(net)
                xs = self.spine_x(net)
                # A track that ends at its own spine still needs the Metal2 area of M2.d.
                left, right = min(xs, low), max(xs, high)
                if right - left < 0.2:
                    left, right = (left + right) / 2 - 0.1, (left + right) / 2 + 0.1
                self.rect(METAL[2], left - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)
                self.cuts(2, xs - WIRE / 2, y - WIRE / 2, xs + WIRE / 2, y + WIRE / 2)
                bottom, top = extent.get(net, (y, y))
                extent[net] = (min(bottom, y), max(top, y))
        self.extent = extent
        for net, (bottom, top) in extent.items():
            xs = self.spine_x(net)
            self.rect(METAL[3], xs - WIRE / 2, bottom - 0.45, xs + WIRE / 2, top + 0.45)
        for args in self.lifts:
            lift(self, *args)

    def ports(self, nets):
        for net in nets:
            bottom, top = self.extent[net]
            self.label(net, 3, self.spine_x(net), top)


# ---------------------------------------------------------------- npn quads
def quads(groups, rows, columns):
    """Common-centroid grid: 2x2 quads mirrored about the grid's centre lines."""
    base = [[groups[0], groups[1]], [groups[2 % len(groups)], groups[3 % len(groups)]]]
    if len(groups) == 2:
        base = [[groups[0], groups[1]], [groups[1], groups[0]]]
    grid = []
    for r in range(rows):
        line = []
        for c in range(columns):
            quad_row, quad_col = r // 2, c // 2
            i = r % 2 if quad_row % 2 == 0 else 1 - r % 2
            j = c % 2 if quad_col % 2 == 0 else 1 - c % 2
            line.append(base[i][j])
        grid.append(line)
    return grid


def spread(nets, quiet):
    """Channel order with the quiet nets between the others, as far as they go."""
    nets = list(dict.fromkeys(nets))
    loud = [n for n in nets if n not in quiet]
    calm = [n for n in nets if n in quiet]
    order = []
    for k, net in enumerate(loud):
        if k > 0 and calm:
            order.append(calm.pop())
        order.append(net)
    return calm + order


def ordered(nets, under):
    """nets in their given order as far as the pairs (lower, upper) allow."""
    placed, left = [], list(nets)
    while left:
        net = next((n for n in left if all(low in placed for low, high in under if high == n)), None)
        assert net, "npn stubs from both sides of a channel cross"
        placed.append(net)
        left.remove(net)
    return placed


def npn_array(sheet, grid, terminals, bottom, pitch=TRACK_PITCH, row_pitch=NPN_PITCH_Y, quiet=None, tie=False,
              flip=(), against=(), shift=()):
    """npn13G2 units on a grid with a ptap1 column beside each column.

    grid holds a group name (or None) for each place, bottom row first, and
    terminals gives each group's (collector, base, emitter) nets. Tracks
    between rows spread over the room when pitch is wider than TRACK_PITCH.
    With quiet, each channel puts those nets between the others. With tie,
    a unit whose collector and base share a net has them joined on Metal1
    beside its emitter and wired from the base alone. The rows in flip are
    mirrored, so that two rows can share a channel's emitter and base nets
    or its collector nets, and the groups in against face the other way
    from their row. The rows in shift take their collector stubs on the base's
    side of the emitter, so that two rows can face one collector channel with
    different nets in a column. Returns the top of the array's last channel.
    """
    rows, columns = len(grid), max(len(line) for line in grid)
    x0 = sheet.origin + NPN_PITCH_X / 2
    tied = {g for g, (collector, base, _) in terminals.items() if tie and collector == base}

    def mirrored(r, group):
        return (r in flip) != (group in against)

    # A unit's collector faces one of its row's channels, its emitter and
    # base the other. Where units face one channel from both sides, the stub
    # from below must end under the stub from above in the same column and
    # place.
    channels = [[] for _ in range(rows + 1)]
    ends = [{} for _ in range(rows + 1)]
    for r, line in enumerate(grid):
        units = [(c, g) for c, g in enumerate(line) if g]
        for k, side in ((r, "above"), (r + 1, "below")):
            facing = [(c, g) for c, g in units if mirrored(r, g) == (k > r)]
            backing = [(c, g) for c, g in units if mirrored(r, g) != (k > r) and g not in tied]
            channels[k] += [terminals[g][2] for _, g in facing] + [terminals[g][1] for _, g in facing]
            channels[k] = [terminals[g][0] for _, g in backing] + channels[k]
            for c, g in facing:
                ends[k].setdefault((c, "base"), {})[side] = terminals[g][1]
                ends[k].setdefault((c, "emitter"), {})[side] = terminals[g][2]
            for c, g in backing:
                place = "base" if r in shift else "collector"
                ends[k].setdefault((c, place), {})[side] = terminals[g][0]
    channels[0] += ["VSS"]
    for k, nets in enumerate(channels):
        order = spread(nets, quiet) if quiet else list(dict.fromkeys(nets))
        under = {(pair["below"], pair["above"]) for pair in ends[k].values()
                 if len(pair) == 2 and pair["below"] != pair["above"]}
        channels[k] = ordered(order, under)

    # channel k lies below row k. The first one always carries VSS for the
    # taps.
    first = sheet.channel(channels[0], bottom, pitch)
    y0 = first.top + 1.5
    chans = [first]
    room = row_pitch - 3.0
    for r in range(1, rows):
        chan = Channel(channels[r], 0)
        if len(chan.nets) > 1 and pitch > TRACK_PITCH:
            chan.pitch = max(TRACK_PITCH, GRID * math.floor((room - WIRE) / (len(chan.nets) - 1) / GRID))
        chan.bottom = y0 + (r - 1) * row_pitch + 1.5 + (room - (chan.top - chan.bottom)) / 2
        sheet.channels.append(chan)
        chans.append(chan)
    chans.append(sheet.channel(channels[rows], y0 + (rows - 1) * row_pitch + 1.5, pitch))
    for r in range(1, rows):
        assert chans[r].top <= y0 + r * row_pitch - 1.5 + 1e-9, "too many nets between npn rows"

    for r, line in enumerate(grid):
        y = y0 + r * row_pitch
        for c, group in enumerate(line):
            if not group:
                continue
            x = x0 + c * NPN_PITCH_X
            sheet.place(sheet.kit.npn, x, y, mirrored(r, group))
            collector, base, emitter = terminals[group]
            up = -1 if mirrored(r, group) else 1
            base_side, collector_side = (chans[r + 1], chans[r]) if up < 0 else (chans[r], chans[r + 1])
            if group in tied:
                sheet.rect(METAL[1], x + 0.8, y - 1.26 * up, x + 1.1, y + 1.25 * up)
            else:
                sheet.stub(collector_side, collector, x + (-0.6 if r in shift else 0.6), y + 1.1 * up, 1)
            sheet.stub(base_side, base, x - 0.6, y - 1.1 * up, 1)
            sheet.cuts(2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            sheet.stub(base_side, emitter, x, y, 3)

    # substrate columns, tied wherever they cross a VSS track
    low, high = chans[0].bottom, chans[-1].top
    tap = sheet.kit.pcell("ptap1", w="0.78u", l=f"{high - low:.2f}u")
    for c in range(columns + 1):
        xt = x0 + (c - 0.5) * NPN_PITCH_X - 0.39
        sheet.place(tap, xt, low)
        sheet.rect(PSD, xt + 0.39 - 0.5, low - 0.03, xt + 0.39 + 0.5, high + 0.03)
        for chan in chans:
            if "VSS" in chan.nets:
                y = chan.y("VSS")
                sheet.cuts(1, xt + 0.24, y - WIRE / 2, xt + 0.54, y + WIRE / 2)
                lo, hi = chan.reach.get("VSS", (xt + 0.39, xt + 0.39))
                chan.reach["VSS"] = (min(lo, xt + 0.39), max(hi, xt + 0.39))
    # an empty last channel would put the next block over the top row
    if not chans[-1].nets:
        return y0 + (rows - 1) * row_pitch + 3.8
    return chans[-1].top


# ---------------------------------------------------------------- MOS rows
def mos(sheet, kind, w, l, ng, x, y):
    """One HV MOS PCell with source bar below, drain bar and gate pad above.

    Returns the device's right edge and the terminal points: source bar
    bottom, drain bar (a point on it) and gate pad top.
    """
    device = sheet.kit.pcell(kind, w=w, l=l, ng=ng)
    box = device.bounding_box()
    sheet.place(device, x - box[0][0], y)
    ox = x - box[0][0]
    strips = [b for b in shapes(device, METAL[1])]
    strips = sorted({(round(b[0][0], 3), round(b[1][0], 3), round(b[0][1], 3), round(b[1][1], 3)) for b in strips})
    gates = shapes(device, GATPOLY)
    active_top = max(b[1][1] for b in shapes(device, ACTIV))
    left, right = strips[0][0], strips[-1][1]

    for k, (sx0, sx1, sy0, sy1) in enumerate(strips):
        if k % 2 == 0:
            sheet.rect(METAL[1], ox + sx0, y - 0.55, ox + sx1, y + sy0 + 0.01)
        else:
            sheet.rect(METAL[1], ox + sx0, y + sy1 - 0.01, ox + sx1, y + active_top + 0.55)
    sheet.rect(METAL[1], ox + left, y - 0.55, ox + right, y - 0.25)
    sheet.rect(METAL[1], ox + left, y + active_top + 0.25, ox + right, y + active_top + 0.55)

    # The PCell leaves the gate uncontacted, so the fingers run on past the
    # drain bar into a poly bar with contacts.
    g0, g1 = gates[0][0][0], gates[-1][1][0]
    bar = active_top + 0.8
    for (gx0, _), (gx1, gy1) in gates:
        sheet.rect(GATPOLY, ox + gx0, y + gy1 - 0.01, ox + gx1, y + bar + 0.01)
    sheet.rect(GATPOLY, ox + g0, y + bar, ox + g1, y + bar + 0.3)
    count = max(1, int((g1 - g0 - 0.14 + 0.2) / 0.36))
    start = (g0 + g1 - count * 0.16 - (count - 1) * 0.2) / 2
    for i in range(count):
        cx = start + i * 0.36
        sheet.rect(CONT, ox + cx, y + bar + 0.07, ox + cx + 0.16, y + bar + 0.23)
    sheet.rect(METAL[1], ox + g0, y + bar + 0.02, ox + g1, y + bar + 0.28)
    right_edge = x + box[1][0] - box[0][0]
    return right_edge, {
        "S": (ox + (left + right) / 2, y - 0.55),
        "D": (ox + left + 0.4, y + active_top + 0.4),
        "G": (ox + (g0 + g1) / 2, y + bar + 0.28),
        "top": y + bar + 0.3,
    }


def mos_row(sheet, kind, devices, bottom, pitch=TRACK_PITCH, bulk=None):
    """A row of MOS PCells between a source channel and a drain/gate channel.

    devices: (D, G, S, w, l, ng) for each instance, left to right. A line of
    taps under the source bars ties the well or substrate to the row's bulk
    net, VDD or VSS unless bulk names another. Returns the top of the upper
    channel.
    """
    bulk = bulk or ("VDD" if kind == "pmosHV" else "VSS")
    below = sheet.channel([d[2] for d in devices] + [bulk], bottom, pitch)
    y = below.top + 0.5 + TAP_DROP + 1.0
    x = left = sheet.origin
    points = []
    for drain, gate, source, w, l, ng in devices:
        x, pins = mos(sheet, kind, w, l, ng, x, y)
        points.append((drain, gate, source, pins))
        x += ROW_GAP
    top = max(p[3]["top"] for p in points)
    above = sheet.channel([d[0] for d in devices] + [d[1] for d in devices], top + 0.5, pitch)
    for drain, gate, source, pins in points:
        sheet.stub(below, source, pins["S"][0], pins["S"][1], 1)
        sheet.stub(above, gate, pins["G"][0], pins["G"][1], 1)
        dx, dy = pins["D"]
        sheet.cuts(1, dx - 0.15, dy - 0.15, dx + 0.15, dy + 0.15)
        sheet.cuts(2, dx - 0.15, dy - 0.15, dx + 0.15, dy + 0.15)
        sheet.rect(METAL[2], dx - 0.15, dy - 0.45, dx + 0.15, dy + 0.15)
        sheet.stub(above, drain, dx, dy, 3)
    x = taps(sheet, kind, left, x, y - TAP_DROP, below, bulk, [p[3]["S"][0] for p in points])
    sheet.rect(THICKOX, left - 0.7, y - TAP_DROP - 0.7, x + 0.7, top + 0.2)
    if kind == "pmosHV":
        sheet.rect(NWELL, left - 0.7, y - TAP_DROP - 0.7, x + 0.7, top - 1.1 + 0.62)
    return above.top


def taps(sheet, kind, left, right, y, chan, bulk, stubs):
    """Taps of 2 by 1 um under a row, clear of its source stubs, 15 um apart.

    A well that finds no room under its devices gets one tap right of them,
    because nothing else ties it. Returns the right end of the row.
    """
    name = "ntap1" if kind == "pmosHV" else "ptap1"
    device = sheet.kit.pcell(name, w="2u", l="1u")
    x, placed = left, 0
    while x + 2.0 <= right:
        while any(abs(x + 1.0 - s) < 1.6 for s in stubs):
            x += 0.5
        if x + 2.0 > right:
            break
        sheet.place(device, x, y)
        sheet.stub(chan, bulk, x + 1.0, y + 0.3, 1)
        placed += 1
        x += TAP_PITCH
    if placed or kind != "pmosHV":
        return right
    sheet.place(device, right, y)
    sheet.stub(chan, bulk, right + 1.0, y + 0.3, 1)
    return right + 2.0 + ROW_GAP


# ---------------------------------------------------------------- resistor rows
def resistor_row(sheet, devices, bottom):
    """Resistor PCells side by side, both ends wired down to one channel.

    devices: (PCell, parameters, net at the left end, net at the right end).
    Returns the top of the row.
    """
    chan = sheet.channel([d[2] for d in devices] + [d[3] for d in devices], bottom)
    x = sheet.origin
    y = chan.top + 1.5
    top = y
    for name, params, left, right in devices:
        device = sheet.kit.pcell(name, **params)
        (bx0, by0), (bx1, by1) = device.bounding_box()
        ox, oy = x - bx0, y - by0
        sheet.place(device, ox, oy)
        ends = [b for b in shapes(device, METAL[1]) if b[1][1] < 0]
        for net, ((px0, py0), (px1, _)) in ((left, ends[0]), (right, max(ends, key=lambda b: b[1][0]))):
            sheet.stub(chan, net, ox + (px0 + px1) / 2, oy + py0, 1)
        x += bx1 - bx0 + 2.0
        top = max(top, oy + by1)
    return top


def resistor_bank(sheet, devices, bottom):
    """Resistor PCells side by side, each end wired to the channel on its side.

    devices: (PCell, parameters, net at the first end, net at the other end).
    A meander with an odd number of legs ends at the top, and that end goes
    up to a channel over the row. Returns the top of the bank.
    """
    x = sheet.origin
    placed = []
    for name, params, first, second in devices:
        device = sheet.kit.pcell(name, **params)
        (bx0, by0), (bx1, by1) = device.bounding_box()
        ends = sorted(shapes(device, METAL[1]), key=lambda box: box[0][0])
        sides = ["bottom" if (y0 + y1) / 2 < (by0 + by1) / 2 else "top" for (_, y0), (_, y1) in ends]
        placed.append((device, x - bx0, by0, by1, list(zip((first, second), (ends[0], ends[-1]), sides))))
        x += bx1 - bx0 + 2.0

    below = sheet.channel([net for *_, ends in placed for net, _, side in ends if side == "bottom"], bottom)
    y = below.top + 1.5
    top = y
    for device, ox, by0, by1, ends in placed:
        oy = y - by0
        sheet.place(device, ox, oy)
        top = max(top, oy + by1)
        for net, ((px0, py0), (px1, _)), side in ends:
            if side == "bottom":
                sheet.stub(below, net, ox + (px0 + px1) / 2, oy + py0, 1)

    nets = [net for *_, ends in placed for net, _, side in ends if side == "top"]
    if not nets:
        return top
    above = sheet.channel(nets, top + 1.0)
    for device, ox, by0, by1, ends in placed:
        oy = y - by0
        for net, ((px0, _), (px1, py1)), side in ends:
            if side == "top":
                sheet.stub(above, net, ox + (px0 + px1) / 2, oy + py1, 1)
    return above.top


# ---------------------------------------------------------------- MIM arrays
def lift(sheet, net, y, x, level, height=2.2):
    """The net's spine on to y, then Metal4 across to x and a via stack there."""
    xs = sheet.spine_x(net)
    bottom, top = sheet.extent[net]
    if y + 0.3 > top:
        sheet.rect(METAL[3], xs - WIRE / 2, top, xs + WIRE / 2, y + 0.3)
    if y - 0.3 < bottom:
        sheet.rect(METAL[3], xs - WIRE / 2, y - 0.3, xs + WIRE / 2, bottom)
    sheet.cuts(3, xs - WIRE / 2, y - 0.3, xs + WIRE / 2, y + 0.3)
    sheet.rect(METAL[4], xs - WIRE / 2, y - 0.3, x, y + 0.3)
    sheet.stack(4, level, x - 1.1, y - height / 2, x + 1.1, y + height / 2)


def mim_block(sheet, caps, bottom_net, y):
    """cap_cmim arrays on one Metal5 bottom sheet, each under its own TopMetal1.

    caps: (top net, unit size, count, columns) for each array, left to right.
    The lifts from the spines are drawn by finish(). Returns the top of the
    block.
    """
    x = sheet.origin
    feed_y = y
    y += 5.0 + 4.0 * len(caps)
    left, right, top = x, x, y
    plates = []
    for net, size, count, columns in caps:
        unit = sheet.kit.pcell("cmim", w=f"{size}u", l=f"{size}u")
        pitch = size + 2.0
        rows = (count + columns - 1) // columns
        for k in range(count):
            sheet.place(unit, x + (k % columns) * pitch, y + (k // columns) * pitch)
        # Plates go row by row, because a plate over an empty place is wider
        # than Slt.c allows without slits.
        for r in range(rows):
            length = min(columns, count - r * columns) * pitch - 2.0
            y0, y1 = y + r * pitch, y + r * pitch + size + (2.0 if r < rows - 1 else 0.0)
            sheet.rect(METAL[6], x - 0.04, y0 - 0.04, x + length + 0.04, y1 + 0.04)
            sheet.rect(METAL[5], x - 0.6, y0 - 0.6, x + length + 0.6, y1 + 0.6)
        width = min(count, columns) * pitch - 2.0
        plates.append((net, x))
        right, top = x + width, max(top, y + rows * pitch - 2.0)
        x += width + 6.0
    sheet.rect(METAL[5], left - 0.6, y - 0.6, right + 0.6, y + 0.6)

    sheet.lifts.append((bottom_net, feed_y + 1.1, left + 1.5, 5))
    sheet.rect(METAL[5], left + 0.4, feed_y, left + 2.6, y)
    for k, (net, x) in enumerate(plates):
        ym = feed_y + 5.0 + 4.0 * k
        sheet.lifts.append((net, ym, x + 5.0, 6))
        sheet.rect(METAL[6], x + 3.9, ym - 1.1, x + 6.1, y + 2.0)
    return top + 0.6


# ---------------------------------------------------------------- averager
def averager(kit):
    sheet = Sheet(kit, "ishrms_averager", ["AV", "Q7C", "VSS", "TD", "VCASN", "VDD", "IAV"])
    terminals = {"Q6": ("AV", "AV", "VSS"), "Q7": ("Q7C", "AV", "VSS")}
    top = npn_array(sheet, quads(["Q6", "Q7"], 4, 8), terminals, 0.0)
    top = mos_row(sheet, "nmosHV", [("TD", "VCASN", "Q7C", "2u", "1u", 1)], top + BLOCK_GAP)
    top = mos_row(sheet, "pmosHV", [("TD", "TD", "VDD", "10u", "2u", 1),
                                    ("IAV", "TD", "VDD", "10u", "2u", 1)], top + BLOCK_GAP)
    mim_block(sheet, [("AV", 57.7, 12, 4)], "VSS", top + BLOCK_GAP)
    sheet.finish()
    sheet.ports(["AV", "IAV", "VDD", "VSS", "VCASN"])
    return sheet.cell


# ---------------------------------------------------------------- rooter
def rooter(kit):
    sheet = Sheet(kit, "ishrms_rooter", ["IAV", "C8", "C8F", "A8", "X9", "C10", "Y10", "VSS", "VB", "VCOL", "NG10",
                                         "VBN", "VG10", "VGF", "OD", "VDD", "P9", "OS1", "OS2", "VBF", "VBPC", "IOUT"])
    terminals = {"Q8": ("C8", "A8", "VSS"), "Q9": ("X9", "X9", "A8"),
                 "Q10": ("C10", "X9", "Y10"), "Q11": ("Y10", "Y10", "VSS"),
                 "QC8": ("IAV", "VB", "C8"), "Q8F": ("C8F", "IAV", "A8"), "QG": ("NG10", "NG10", "A8")}
    grid = quads(["Q8", "Q9", "Q10", "Q11"], 8, 8)
    grid.append(["QC8", "QC8", "Q8F", "Q8F", "QG"])
    top = npn_array(sheet, grid, terminals, 0.0)
    top = mos_row(sheet, "nmosHV", [("A8", "VBN", "VSS", "10u", "1u", 2),
                                    ("VG10", "VG10", "NG10", "5u", "1u", 1),
                                    ("OD", "VG10", "C10", "5u", "1u", 1),
                                    ("VCOL", "VGF", "C8F", "10u", "1u", 2)], top + BLOCK_GAP)
    top = mos_row(sheet, "pmosHV", [("IAV", "VBF", "VDD", "0.15u", "10u", 1),
                                    ("VGF", "VBF", "VDD", "1u", "4u", 1),
                                    ("VSS", "IAV", "VGF", "1u", "1u", 1),
                                    ("P9", "VBF", "VDD", "10u", "1u", 1),
                                    ("X9", "VBPC", "P9", "10u", "1u", 1),
                                    ("VG10", "VBF", "VDD", "4u", "1u", 1),
                                    ("OS1", "OD", "VDD", "10u", "1u", 1),
                                    ("OD", "VBPC", "OS1", "10u", "1u", 1),
                                    ("OS2", "OD", "VDD", "10u", "1u", 1),
                                    ("OS2", "OD", "VDD", "10u", "1u", 1),
                                    ("IOUT", "VBPC", "OS2", "20u", "1u", 2)], top + BLOCK_GAP)
    mim_block(sheet, [("IAV", 36.5, 1, 1)], "VSS", top + BLOCK_GAP)
    sheet.finish()
    sheet.ports(["IAV", "IOUT", "VDD", "VCOL", "VSS", "VB", "VBN", "VBF", "VBPC"])
    return sheet.cell


# ---------------------------------------------------------------- squarer
# Each MOS group is (drain, gate, source, w, l, ng) per instance, drawn as
# one row, so a changed group is redrawn by editing its table.
FOLDS = [("X", "VBF", "VDD", "75u", "1u", 8), ("K", "VBF", "VDD", "75u", "1u", 8)]
SINKS = [("A", "VBN", "VSS", "45u", "1u", 9), ("Y", "VBN", "VSS", "20u", "1u", 4)]
REPLICA_FOLDS = [("RX", "VBF", "VDD", "18.75u", "1u", 2), ("RK", "VBF", "VDD", "18.75u", "1u", 2)]
REPLICA_SINKS = [("RTL", "VBN", "VSS", "10u", "1u", 2), ("RA", "VBN", "VSS", "11.25u", "1u", 2),
                 ("RY", "VBN", "VSS", "5u", "1u", 1)]
CASCODES = [("AV", "VCQ", "Q5C", "160u", "1u", 16), ("RD", "VCQ", "RO", "40u", "1u", 4)]
MIRROR = [("RD", "VBPC", "RS", "40u", "1u", 4), ("RS", "RD", "VDD", "40u", "1u", 4)] \
    + [("PS", "RD", "VDD", "40u", "1u", 4)] * 4 + [("AV", "VBPC", "PS", "160u", "1u", 16)]
KEEP_ALIVE_SOURCE = [("KC", "VBF", "VDD", "0.15u", "10u", 1)]
KEEP_ALIVE_MIRROR = [("KC", "KC", "VSS", "1u", "4u", 1), ("Q5C", "KC", "VSS", "1u", "4u", 1)]
TRIM_SOURCES = [("TS", "VBF", "VDD", "1.6u", "1u", 1), ("AV", "VBPC", "TS", "1.6u", "1u", 1),
                ("TR", "VBF", "VDD", "1.6u", "1u", 1), ("TG", "VBPC", "TR", "1.6u", "1u", 1)]
TRIM_REFERENCE = [("TG", "VCQ", "TD", "6u", "1u", 1), ("TD", "TG", "TW", "32u", "4u", 32)]
TRIM_SINKS = [("Q5C", "TG", f"TB{k}", f"{2 ** k}u", "4u", 2 ** k) for k in range(6)]
TRIM_SWITCHES = [("TW", "VDDD", "VSS", "64u", "0.45u", 32)] \
    + [(f"TB{k}", f"T{k}", "VSS", f"{2 ** (k + 1)}u", "0.45u", 2 ** k) for k in range(6)]

SQUARER_ROWS = [
    ("nmosHV", CASCODES),
    ("nmosHV", TRIM_REFERENCE + KEEP_ALIVE_MIRROR),
    ("nmosHV", TRIM_SINKS[5:]),
    ("nmosHV", TRIM_SINKS[:5]),
    ("nmosHV", TRIM_SWITCHES),
    ("pmosHV", MIRROR),
    ("pmosHV", TRIM_SOURCES + KEEP_ALIVE_SOURCE),
]

# Loop spines sit next to the devices, main and replica nets alternating.
# The two loops are stacked apart, so no loop spine runs beside another.
SQUARER_SPINES = [f"T{k}" for k in range(6)] + [f"TB{k}" for k in range(6)] + [
    "VDDD", "KC", "TW", "TD", "TG", "TR", "TS", "VBPC", "VBF", "VDD", "PS", "RS", "RD", "AV", "VCQ",
    "RO", "Q5C", "RIP", "RIN", "REP", "REN", "RTL", "VBN", "VB", "VCOL", "VSS",
    "RY", "Y", "RA", "A", "RC1", "C1", "RK", "K", "RX", "X"]

# nets that stay still at RF, put between the loop tracks of a channel
QUIET = {"VSS", "VCOL", "VB", "Q5C", "RO"}


def squarer(kit):
    sheet = Sheet(kit, "ishrms_squarer", SQUARER_SPINES)
    terminals = {"Q1": ("C1", "A", "VSS"), "Q2": ("X", "X", "A"), "Q4": ("VCOL", "X", "Y"),
                 "Q5": ("Q5C", "Y", "VSS"), "QR1": ("RC1", "RA", "VSS"), "QR2": ("RX", "RX", "RA"),
                 "QR4": ("VCOL", "RX", "RY"), "QR5": ("RO", "RY", "VSS"),
                 "QC1": ("K", "VB", "C1"), "Q3": ("VCOL", "K", "A"), "QRC1": ("RK", "VB", "RC1"),
                 "QR3": ("VCOL", "RK", "RA"), "QRP": ("RX", "RIP", "REP"), "QRN": ("RK", "RIN", "REN")}

    # Main loop. Q1 and Q2 take the middle rows with Qc1 and Q3 beside them,
    # and Qc1 faces the other way from its row, so that C1 runs in one
    # channel and A, X and Y in two each.
    loop = quads(["Q4", "Q5", "Q1", "Q2"], 4, 8)
    loop[1] += ["QC1", "QC1", "Q3", "Q3"]
    loop[2] += ["QC1", "QC1", "Q3", "Q3"]
    top = npn_array(sheet, loop, terminals, 0.0, LOOP_PITCH, LOOP_ROW_PITCH, QUIET, tie=True, flip={0, 2},
                    against={"QC1"})
    top = mos_row(sheet, "nmosHV", SINKS, top + BLOCK_GAP, LOOP_PITCH)
    top = mos_row(sheet, "pmosHV", FOLDS, top + BLOCK_GAP, LOOP_PITCH)

    # compensation, between the two loops' folds
    top = mim_block(sheet, [("K", 11.25, 1, 1), ("RK", 7, 1, 1)], "VSS", top + BLOCK_GAP)

    # replica loop: folds, sinks, then its pair and loop devices over its quads
    top = mos_row(sheet, "pmosHV", REPLICA_FOLDS, top + BLOCK_GAP, LOOP_PITCH)
    top = mos_row(sheet, "nmosHV", REPLICA_SINKS, top + BLOCK_GAP, LOOP_PITCH)
    replica = [["QRC1", "QR3", "QRP", "QRN"]] + quads(["QR1", "QR2", "QR4", "QR5"], 4, 2)
    top = npn_array(sheet, replica, terminals, top + BLOCK_GAP, LOOP_PITCH, LOOP_ROW_PITCH, QUIET, tie=True,
                    flip={1, 3})

    # replica pair's base and emitter resistors. The rsil PCell has no bends,
    # so b = 19 is drawn as 20 segments of l in series.
    rppd = {"w": "1u", "l": "30u", "b": 19}
    rsil = {"w": "1u", "l": "34u", "NumberOfSegments": 20}
    top = resistor_row(sheet, [("rppd", rppd, "VB", "RIP"), ("rppd", rppd, "VB", "RIN"),
                               ("rsil", rsil, "REP", "RTL"), ("rsil", rsil, "REN", "RTL")], top + BLOCK_GAP)

    for kind, group in SQUARER_ROWS:
        top = mos_row(sheet, kind, group, top + BLOCK_GAP)
    sheet.finish()
    sheet.ports(["X", "K", "AV", "VDD", "VDDD", "VCOL", "VSS", "VB", "VBN", "VBF", "VBPC", "VCQ"]
                + [f"T{k}" for k in range(6)])
    return sheet.cell


# ---------------------------------------------------------------- matched rsil row
SEGMENT_PITCH = 2.0
SEGMENT_L     = 34.0
EMITTER_PITCH = 1.6     # R_E link tracks
GROUP_GAP     = 2.0


def matched_resistors(sheet, bottom, quiet):
    """R_E+, R_E- and R_REF as one row of rsil unit segments with dummies.

    Neighbouring segments of one chain are joined on Metal1 at their heads,
    the other links run on local Metal2 tracks above and below the row, and
    the chains' ends and the dummies go out to sheet channels beyond those.
    Returns the top of the upper channel.
    """
    slots = resistor_slots()
    heads = resistor_heads(slots)
    x0 = sheet.origin
    centre = {k: x0 + k * SEGMENT_PITCH + 0.5 for k in range(len(slots))}

    local = {"top": [], "bottom": []}
    outer = {"top": [], "bottom": []}
    bridges = []
    for side in ("bottom", "top"):
        nets = {}
        for (k, where), net in heads.items():
            if where == side:
                nets.setdefault(net, []).append(k)
        for net, places in nets.items():
            if net in ("EP", "EN", "TAIL", "RREF", "VSS"):
                outer[side] += [(net, k) for k in places]
            elif max(places) - min(places) == 1:
                bridges.append((side, min(places)))
            else:
                local[side].append((net, centre[min(places)], centre[max(places)]))
    # R_E+ and R_E- links move in opposite phase, and any capacitance on
    # them bypasses part of R_E at 1 GHz, twice over between the two sides.
    # Their tracks are therefore spread out, each side in a group of its own.
    lanes = {}
    for side in local:
        placed, offset = [], 1.0 + WIRE / 2
        for name, pitch in (("RREF", TRACK_PITCH), ("EP", EMITTER_PITCH), ("EN", EMITTER_PITCH)):
            group = pack([item for item in local[side] if item[0].rsplit("_", 1)[0] == name], TRACK_PITCH)
            if group and placed:
                offset += GROUP_GAP
            for track in group:
                placed.append((offset, track))
                offset += pitch
            if group:
                offset -= pitch
        lanes[side] = placed
    depth = {side: max((offset for offset, _ in lanes[side]), default=0.0) + WIRE / 2 for side in lanes}

    below = sheet.channel(spread([net for net, _ in outer["bottom"]], quiet), bottom)
    row = below.top + GROUP_GAP + depth["bottom"] + 0.33
    device = sheet.kit.pcell("rsil", w="1u", l=f"{SEGMENT_L:g}u", NumberOfSegments=len(slots),
                             SegmentConnection="None", SegmentSpacing=f"{SEGMENT_PITCH:g}u")
    sheet.place(device, x0, row)
    edge = {"bottom": row - 0.33, "top": row + SEGMENT_L + 0.33}
    head_y = {"bottom": (row - 0.33, row - 0.07), "top": (row + SEGMENT_L + 0.07, row + SEGMENT_L + 0.33)}

    for side, k in bridges:
        y0, y1 = head_y[side]
        sheet.rect(METAL[1], x0 + k * SEGMENT_PITCH + 0.02, y0, x0 + (k + 1) * SEGMENT_PITCH + 0.98, y1)

    for side, sign in (("bottom", -1), ("top", 1)):
        for offset, track in lanes[side]:
            y = edge[side] + sign * offset
            for net, left, right in track:
                sheet.rect(METAL[2], left - WIRE / 2, y - WIRE / 2, right + WIRE / 2, y + WIRE / 2)
                for x in (left, right):
                    sheet.rect(METAL[1], x - WIRE / 2, min(edge[side], y), x + WIRE / 2, max(edge[side], y))
                    sheet.cuts(1, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)

    for net, k in outer["bottom"]:
        sheet.stub(below, net, centre[k], edge["bottom"], 1)
    reach = edge["top"] + depth["top"] + GROUP_GAP
    above = sheet.channel(spread([net for net, _ in outer["top"]], quiet), reach, LOOP_PITCH)
    for net, k in outer["top"]:
        sheet.stub(above, net, centre[k], edge["top"], 1)
    return above.top


# ---------------------------------------------------------------- attenuator
# The two sides are mirror images about the RF axis (x = 0), the positive
# side at negative x. Series caps sit at the RF end (bottom), the shunt caps
# above them, and the base resistors between the sides with their VB ends
# joined across the axis.
SERIES_CAP  = 17.0
SHUNT_CAP   = 26.0
CAP_X       = 10.0      # inner edge of the MIM areas
SHUNT_Y     = 23.0      # leaves TopMetal1 and Metal5 space between the plates
BASE_X      = 1.5       # inner edge of the base resistors
JOIN_Y      = (18.5, 20.5)
VB_PORT_X   = 2.0


def atten(kit):
    sheet = Sheet(kit, "ishrms_atten", [])
    series = kit.pcell("cmim", w=f"{SERIES_CAP:g}u", l=f"{SERIES_CAP:g}u")
    shunt = kit.pcell("cmim", w=f"{SHUNT_CAP:g}u", l=f"{SHUNT_CAP:g}u")
    base = kit.pcell("rppd", w="1u", l="30u", b=4)
    (_, _), (_, top_end) = [b for b in shapes(base, METAL[1])][-1]
    join = sum(JOIN_Y) / 2
    base_y = join - (top_end - 0.15)

    for sign, rf, node in ((-1, "RFP", "INP"), (1, "RFN", "INN")):
        def box(layer, x0, y0, x1, y1):
            sheet.rect(layer, sign * x0, y0, sign * x1, y1)

        def cut_stack(low, high, x0, y0, x1, y1):
            sheet.stack(low, high, min(sign * x0, sign * x1), y0, max(sign * x0, sign * x1), y1)

        # caps, top plate first: series RF over node, shunt node over VSS
        if sign > 0:
            sheet.place(series, CAP_X, 0.0)
            sheet.place(shunt, CAP_X, SHUNT_Y)
            sheet.place(base, BASE_X, base_y)
        else:
            sheet.cell.add(gdstk.Reference(series, (-CAP_X - SERIES_CAP, 0.0)))
            sheet.cell.add(gdstk.Reference(shunt, (-CAP_X - SHUNT_CAP, SHUNT_Y)))
            sheet.cell.add(gdstk.Reference(base, (-BASE_X, base_y), rotation=math.pi, x_reflection=True))

        # node: series bottom plate up to the shunt's top plate
        x0, x1 = CAP_X + 0.2, CAP_X + 3.8
        box(METAL[5], x0, SERIES_CAP, x1, JOIN_Y[1])
        cut_stack(5, 6, x0, JOIN_Y[0], x1, JOIN_Y[1])
        box(METAL[6], x0, JOIN_Y[0], x1, SHUNT_Y + 1.0)

        # node down to Metal1 for the base resistor, and out on Metal3
        cut_stack(1, 5, x0, JOIN_Y[0], x0 + 2.2, JOIN_Y[1])
        end_x = BASE_X + 4.74
        box(METAL[1], end_x, join - 0.15, x0 + 0.5, join + 0.15)
        out_x = CAP_X - 1.9
        box(METAL[3], out_x, JOIN_Y[0], x0 + 2.2, JOIN_Y[1])
        box(METAL[3], out_x, JOIN_Y[0], out_x + 0.6, SHUNT_Y + SHUNT_CAP + 1.0)
        sheet.label(node, 3, sign * (out_x + 0.3), SHUNT_Y + SHUNT_CAP + 0.7)
        sheet.label(rf, 6, sign * (CAP_X + SERIES_CAP / 2), SERIES_CAP / 2)

    # VB ends joined across the axis, port up on Metal3 beside the axis
    sheet.rect(METAL[1], -BASE_X - 0.98, base_y - 0.43, BASE_X + 0.98, base_y - 0.13)
    sheet.stack(1, 3, VB_PORT_X - 0.45, base_y - 0.43, VB_PORT_X + 0.45, base_y - 0.13)
    sheet.label("VB", 3, VB_PORT_X, base_y - 0.28)

    # shunt bottom plates joined across the axis and tied down to a ptap1
    strap = (SHUNT_Y + 15.0, SHUNT_Y + 17.2)
    sheet.rect(METAL[5], -CAP_X, strap[0], CAP_X, strap[1])
    sheet.stack(1, 5, -1.1, strap[0], 1.1, strap[1])
    tap = kit.pcell("ptap1", w="2u", l="1u")
    sheet.place(tap, -1.0, strap[0] - 4.0)
    sheet.rect(METAL[1], -0.15, strap[0] - 3.7, 0.15, strap[0])
    sheet.label("VSS", 3, 0.0, sum(strap) / 2)
    return sheet.cell


# ---------------------------------------------------------------- input pair
# Quiet spines lie between the RF ones, and CN and CP stand 1.6 um apart,
# as K and X do in the squarer, so that the chain joins them straight up. The
# emitters' spines stand over their chains' first segments, between the npn
# columns, so that EP and EN reach R_E without a run to the cell's edge.
PAIR_SPINES = ["VBN", "INN", "TAIL", "INP", "RREF", "CN", "VSS", "CP"]
PAIR_QUIET  = {"VSS", "TAIL", "RREF", "VBN"}


def pair(kit):
    sheet = Sheet(kit, "ishrms_pair", PAIR_SPINES)
    slots = resistor_slots()
    for net in ("EP", "EN"):
        first = slots.index(net)
        sheet.spine_at[net] = sheet.origin + first * SEGMENT_PITCH + 0.5
    top = mos_row(sheet, "nmosHV", [("TAIL", "VBN", "VSS", "40u", "1u", 8)], 0.0)
    top = matched_resistors(sheet, top + BLOCK_GAP, PAIR_QUIET)

    # Collectors of both rows face the middle channel, so that CP and CN run
    # side by side over one short stretch.
    terminals = {"QP": ("CP", "INP", "EP"), "QN": ("CN", "INN", "EN")}
    npn_array(sheet, quads(["QP", "QN"], 2, 4), terminals, top + BLOCK_GAP, LOOP_PITCH, quiet=PAIR_QUIET,
              flip={1}, shift={1})
    sheet.finish()
    sheet.ports(["INP", "INN", "CP", "CN", "VBN", "VSS", "RREF"])
    return sheet.cell


# ---------------------------------------------------------------- bias block
# Rows of (drain, gate, source, w, l, ng), as in the schematic
BIAS_PMOS_CORE = [("VBI", "VBI", "VDD", "4u", "2u", 1), ("A", "VBG", "VDD", "8u", "4u", 1),
                  ("VREF", "VBG", "VDD", "8u", "4u", 1), ("B", "VBG", "VDD", "8u", "4u", 1),
                  ("ST", "VBG", "VDD", "8u", "4u", 1), ("VBG", "VBG", "VDD", "2u", "4u", 1),
                  ("SK", "VBI", "VDD", "8u", "2u", 1), ("G1", "ST", "SK", "1u", "1u", 1)]
BIAS_PMOS_AMPS = [("T1", "VBI", "VDD", "4u", "2u", 1), ("D1", "A", "T1", "8u", "2u", 1),
                  ("G1", "B", "T1", "8u", "2u", 1), ("T2", "VBI", "VDD", "4u", "2u", 1),
                  ("D2", "VREF", "T2", "8u", "2u", 1), ("O2", "RREF", "T2", "8u", "2u", 1),
                  ("GR", "VBI", "VDD", "4u", "2u", 1)]
BIAS_PMOS_LINES = [("VBP", "VBP", "VDD", "4.65u", "1u", 1), ("VBD", "VBF", "VDD", "9.24u", "1u", 1),
                   ("VBPC", "VBPC", "VDD", "1u", "1u", 1), ("VB", "VBP", "VDD", "4u", "1u", 1),
                   ("VCASN", "VBP", "VDD", "4u", "1u", 1), ("VGCOL", "VBF", "VDD", "4u", "1u", 1),
                   ("VCQ", "VBP", "VDD", "4u", "1u", 1)]
BIAS_NMOS_AMPS = [("IREF", "IREF", "VSS", "20u", "1u", 4), ("VBI", "IREF", "VSS", "1u", "8u", 1),
                  ("ST", "IREF", "VSS", "0.5u", "16u", 1), ("D1", "D1", "VSS", "2u", "4u", 1),
                  ("G1", "D1", "VSS", "2u", "4u", 1), ("VBG", "G1", "VSS", "2u", "4u", 1),
                  ("D2", "D2", "VSS", "2u", "4u", 1), ("O2", "D2", "VSS", "2u", "4u", 1)]
BIAS_NMOS_LINES = [("VBP", "GR", "RREF", "10u", "1u", 1), ("VBD", "VBD", "VSS", "5u", "1u", 1),
                   ("VBPC", "VBN", "VSS", "2u", "1u", 1), ("VCASN", "VCASN", "NC1", "20u", "1u", 4),
                   ("VGCOL", "VGCOL", "NG2", "2u", "1u", 1), ("VCQ", "VCQ", "NQ", "20u", "1u", 2),
                   ("VDD", "VGCOL", "VCOL", "80u", "1u", 16)]

# fold line, VB charger and the NMOS master's threshold hold (XMPK)
BIAS_PMOS_FOLD = [("VR", "VBP", "VDD", "1u", "8u", 1), ("TT", "VBP", "VDD", "1u", "1u", 1),
                  ("VBF", "VBF", "VDD", "0.96u", "1u", 1), ("CE", "CE", "VDD", "1u", "1u", 1),
                  ("VB", "CE", "VDD", "32u", "1u", 4), ("VBD", "VBP", "VDD", "1u", "8u", 1)]
BIAS_NMOS_FOLD = [("TT", "TT", "VSS", "1u", "1u", 1), ("CS", "TT", "VSS", "1u", "1u", 1),
                  ("VBF", "VB", "CS", "8u", "1u", 2), ("CE", "VR", "CS", "2u", "1u", 1)]

# the reference follower XMLS, in a well of its own tied to its source GR
BIAS_FOLLOWER = [("VSS", "O2", "GR", "4u", "2u", 1)]

# first net, other net
BIAS_RESISTORS = [("rhigh", {"w": "1u", "l": "10u", "b": 75}, "A", "VSS"),
                  ("rhigh", {"w": "1u", "l": "9.5u", "b": 9}, "B", "B8"),
                  ("rhigh", {"w": "1u", "l": "10u", "b": 68}, "B", "VSS"),
                  ("rhigh", {"w": "1u", "l": "10.35u", "b": 14}, "VREF", "VSS"),
                  ("rhigh", {"w": "1u", "l": "10u", "b": 8}, "G1", "GZ")]
BIAS_RPPD = [("rppd", {"w": "1u", "l": "15u", "b": 4}, "VBD", "VBN"),
             ("rppd", {"w": "1u", "l": "77u", "b": 3}, "NG2", "NG1"),
             ("rppd", {"w": "1u", "l": "31u", "b": 3}, "NQ", "VSS")]

# top net, size, count, columns, over a VSS bottom plate
BIAS_CAPS = [("GZ", 30, 2, 1), ("VB", 30, 1, 1), ("VCOL", 40, 1, 1), ("VREF", 20, 1, 1), ("VBN", 20, 1, 1),
             ("VCASN", 20, 1, 1), ("VGCOL", 20, 1, 1), ("VCQ", 20, 1, 1)]

BIAS_SPINES = ["IREF", "VBI", "VBG", "A", "B", "B8", "T1", "D1", "G1", "GZ", "ST", "SK", "VREF", "T2", "D2",
               "O2", "GR", "RREF", "VBD", "NB1", "NC1", "NG1", "NG2", "NQ", "VSS", "VDD", "VBP", "VBPC", "VBN",
               "VB", "VCASN", "VGCOL", "VCOL", "VCQ", "VBF", "VR", "NV", "TT", "CS", "CE"]


def bias(kit):
    sheet = Sheet(kit, "ishrms_bias", BIAS_SPINES)

    # bandgap core: QA amid the eight QB units, then the line diodes
    terminals = {"QA": ("A", "A", "VSS"), "QB": ("B8", "B8", "VSS"), "QB1": ("VB", "VB", "NB1"),
                 "QB0": ("NB1", "NB1", "VSS"), "QC": ("NC1", "NC1", "VSS"), "QG": ("NG1", "NG1", "VSS"),
                 "QV1": ("VR", "VR", "NV"), "QV0": ("NV", "NV", "VSS")}
    core = [["QB", "QB", "QB"], ["QB", "QA", "QB"], ["QB", "QB", "QB"]]
    top = npn_array(sheet, core, terminals, 0.0, tie=True)
    lines = [["QB1", "QB0", "QB1", "QB0", "QC", "QG", "QV1"], ["QB0", "QB1", "QB0", "QB1", "QC", None, "QV0"]]
    top = npn_array(sheet, lines, terminals, top + BLOCK_GAP, tie=True)

    top = resistor_bank(sheet, BIAS_RESISTORS, top + BLOCK_GAP)
    top = resistor_bank(sheet, BIAS_RPPD, top + BLOCK_GAP)
    for kind, group in (("nmosHV", BIAS_NMOS_AMPS), ("nmosHV", BIAS_NMOS_LINES), ("pmosHV", BIAS_PMOS_CORE),
                        ("pmosHV", BIAS_PMOS_AMPS), ("pmosHV", BIAS_PMOS_LINES), ("nmosHV", BIAS_NMOS_FOLD),
                        ("pmosHV", BIAS_PMOS_FOLD)):
        top = mos_row(sheet, kind, group, top + BLOCK_GAP)
    top = mos_row(sheet, "pmosHV", BIAS_FOLLOWER, top + BLOCK_GAP, bulk="GR")

    top = mim_block(sheet, BIAS_CAPS, "VSS", top + BLOCK_GAP)
    top = mim_block(sheet, [("VDD", 20, 1, 1)], "VBP", top + BLOCK_GAP)
    top = mim_block(sheet, [("VDD", 20, 1, 1)], "VBF", top + BLOCK_GAP)
    # XCO2 on a sheet of its own, because one more cap in the row above
    # would widen the cell and with it the chain
    mim_block(sheet, [("O2", 20, 1, 1)], "VSS", top + BLOCK_GAP)
    sheet.finish()
    sheet.ports(["VDD", "VSS", "IREF", "VBN", "VBF", "VBPC", "VB", "VCASN", "VCOL", "VCQ", "RREF"])
    return sheet.cell


# ---------------------------------------------------------------- analog chain
# The leaves stand in one column with their spines on the left. Each leaf's
# ports run down their spines into a band of Metal4 tracks under the leaf and
# out to a bus of Metal3 lines left of the column. The RF path skips the
# bands: INP and INN go from the attenuator's outputs up into the band under
# the pair, and CP and CN run straight up from the pair into the squarer's X
# and K spines, which stand right above them.
CHAIN_PORTS = ["RFP", "RFN", "IREF", "IOUT", "VDD", "VDDD", "VSS"] + [f"T{k}" for k in range(6)]
CHAIN_DIRECTIONS = {"RFP": "INPUT", "RFN": "INPUT", "IREF": "INPUT", "IOUT": "OUTPUT", "VDD": "INOUT",
                    "VDDD": "INOUT", "VSS": "INOUT", **{f"T{k}": "INPUT" for k in range(6)}}
CHAIN_USES = {"VDD": "POWER", "VDDD": "POWER", "VSS": "GROUND", **{f"T{k}": "SIGNAL" for k in range(6)}}

# leaf, x of its spine origin, {leaf port: chain net}; bottom leaf first
CHAIN_LEAVES = [
    ("ishrms_bias", 0.0, {}),
    ("ishrms_atten", None, {}),
    ("ishrms_pair", None, {}),
    ("ishrms_squarer", 0.0, {"X": "CP", "K": "CN"}),
    ("ishrms_averager", 0.0, {}),
    ("ishrms_rooter", 0.0, {}),
]
# ports that the bands leave out: (leaf, port)
CHAIN_DIRECT = {("ishrms_atten", "RFP"), ("ishrms_atten", "RFN"), ("ishrms_atten", "INP"), ("ishrms_atten", "INN"),
                ("ishrms_pair", "CP"), ("ishrms_pair", "CN"), ("ishrms_squarer", "X"), ("ishrms_squarer", "K")}
LOCAL_NETS = {"INP", "INN"}
CHAIN_GAP = 2.0
BUS_PITCH = 0.8


def port_points(cell):
    """{port: (x, y, level)} of a leaf's labels on Metal1 to TopMetal1."""
    levels = {layer: level for level, (layer, _) in METAL.items()}
    return {label.text: (label.origin[0], label.origin[1], levels[label.layer])
            for label in cell.labels if label.texttype == TEXT and label.layer in levels}


def chain(kit, leaves):
    sheet = Sheet(kit, "ishrms_chain", [])
    points = {name: port_points(cell) for name, cell in leaves.items()}

    # x of each leaf: the pair under the squarer with CP under X, the
    # attenuator centred under the pair's INN and INP spines
    pair_x = points["ishrms_squarer"]["X"][0] - points["ishrms_pair"]["CP"][0]
    xs = {name: x for name, x, _ in CHAIN_LEAVES}
    xs["ishrms_pair"] = pair_x
    xs["ishrms_atten"] = pair_x + (points["ishrms_pair"]["INP"][0] + points["ishrms_pair"]["INN"][0]) / 2

    # nets of each band, in order of the leaves' spines
    bands = {}
    for name, _, rename in CHAIN_LEAVES:
        nets = []
        for port, (x, _, _) in sorted(points[name].items(), key=lambda item: item[1][0]):
            if (name, port) not in CHAIN_DIRECT:
                nets.append((rename.get(port, port), port))
        bands[name] = nets

    # stack: band, leaf, band, leaf, ...
    y = 0.0
    track_y, origin = {}, {}
    for name, _, _ in CHAIN_LEAVES:
        nets = list(dict.fromkeys(net for net, _ in bands[name]))
        for k, net in enumerate(nets):
            track_y[(name, net)] = y + WIRE / 2 + k * TRACK_PITCH
        y += len(nets) * TRACK_PITCH + CHAIN_GAP
        (x0, y0), (x1, y1) = leaves[name].bounding_box()
        origin[name] = (xs[name], y - y0)
        sheet.place(leaves[name], xs[name], y - y0)
        y += y1 - y0 + CHAIN_GAP
    top = y

    # bus lines left of the column, ports first so that their pins line the top edge
    bus_nets = list(dict.fromkeys([net for net in CHAIN_PORTS if net not in ("RFP", "RFN")]
                                  + [net for (_, net) in track_y if net not in LOCAL_NETS]))
    bus_x = {net: -CHAIN_GAP - (k + 0.5) * BUS_PITCH for k, net in enumerate(bus_nets)}
    reach = {}

    # leaf ports down to their band tracks
    for name, _, rename in CHAIN_LEAVES:
        ox, oy = origin[name]
        for net, port in bands[name]:
            px, py, level = points[name][port]
            x, ty = ox + px, track_y[(name, net)]
            if level != 3:
                raise ValueError(f"{name}: port {port} is not on Metal3")
            sheet.rect(METAL[3], x - WIRE / 2, ty - WIRE / 2, x + WIRE / 2, oy + py)
            sheet.cuts(3, x - WIRE / 2, ty - WIRE / 2, x + WIRE / 2, ty + WIRE / 2)
            low, high = reach.get((name, net), (x, x))
            reach[(name, net)] = (min(low, x), max(high, x))

    # attenuator outputs up into the pair's band
    ax, ay = origin["ishrms_atten"]
    for net in ("INP", "INN"):
        px, py, _ = points["ishrms_atten"][net]
        x, ty = ax + px, track_y[("ishrms_pair", net)]
        sheet.rect(METAL[3], x - WIRE / 2, ay + py, x + WIRE / 2, ty + WIRE / 2)
        sheet.cuts(3, x - WIRE / 2, ty - WIRE / 2, x + WIRE / 2, ty + WIRE / 2)
        low, high = reach[("ishrms_pair", net)]
        reach[("ishrms_pair", net)] = (min(low, x), max(high, x))

    # collectors straight up into X and K
    pair_ox, pair_oy = origin["ishrms_pair"]
    sx, sy = origin["ishrms_squarer"]
    spines = {net: [p for p in leaves["ishrms_squarer"].get_polygons(layer=METAL[3][0], datatype=METAL[3][1], depth=0)
                    if abs(p.bounding_box()[0][0] + WIRE / 2 - points["ishrms_squarer"][net][0]) < 1e-3]
              for net in ("X", "K")}
    for pair_port, squarer_port in (("CP", "X"), ("CN", "K")):
        x0, y0, _ = points["ishrms_pair"][pair_port]
        bottom = min(p.bounding_box()[0][1] for p in spines[squarer_port])
        x = pair_ox + x0
        if abs(x - (sx + points["ishrms_squarer"][squarer_port][0])) > 1e-6:
            raise ValueError(f"{pair_port} does not stand under {squarer_port}")
        sheet.rect(METAL[3], x - WIRE / 2, pair_oy + y0, x + WIRE / 2, sy + bottom + 0.3)

    # band tracks, out to the bus for the nets that leave their band
    extent = {}
    for (name, net), ty in track_y.items():
        low, high = reach[(name, net)]
        if net in bus_x:
            low = bus_x[net]
            sheet.cuts(3, low - WIRE / 2, ty - WIRE / 2, low + WIRE / 2, ty + WIRE / 2)
            bottom, upper = extent.get(net, (ty, ty))
            extent[net] = (min(bottom, ty), max(upper, ty))
        sheet.rect(METAL[4], low - WIRE / 2, ty - WIRE / 2, high + WIRE / 2, ty + WIRE / 2)

    # bus lines, the ports' run on to the top edge as pins
    pins = {}
    for net, x in bus_x.items():
        bottom, upper = extent[net]
        if net in CHAIN_PORTS:
            upper = top
            pins[net] = (3, (x - WIRE / 2, top - 1.0, x + WIRE / 2, top))
            sheet.label(net, 3, x, top - 0.5)
        sheet.rect(METAL[3], x - WIRE / 2, bottom - WIRE / 2, x + WIRE / 2, upper)

    # RF inputs on the series caps' top plates
    for net in ("RFP", "RFN"):
        px, py, level = points["ishrms_atten"][net]
        x, y = ax + px, ay + py
        pins[net] = (level, (x - 1.0, y - 1.0, x + 1.0, y + 1.0))
        sheet.rect(METAL[level], x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        sheet.label(net, level, x, y)

    # lower left corner to the origin, as the LEF has it
    (x0, y0), _ = sheet.cell.bounding_box()
    for polygon in sheet.cell.polygons:
        polygon.translate(-x0, -y0)
    for label in sheet.cell.labels:
        label.origin = (label.origin[0] - x0, label.origin[1] - y0)
    for reference in sheet.cell.references:
        reference.origin = (reference.origin[0] - x0, reference.origin[1] - y0)
    pins = {net: (level, (a - x0, b - y0, c - x0, d - y0)) for net, (level, (a, b, c, d)) in pins.items()}
    return sheet.cell, pins


# ---------------------------------------------------------------- abstract views
LEF_LAYERS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}


def write_lef(cell, pins, path):
    """Block abstract: the pins on their metal, every routing layer obstructed."""
    _, (width, height) = cell.bounding_box()
    lines = ["# Generated by layout/draw.py from the drawn chain.",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for net in CHAIN_PORTS:
        level, (x0, y0, x1, y1) = pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {CHAIN_DIRECTIONS[net]} ;", f"    USE {CHAIN_USES.get(net, 'ANALOG')} ;",
                  "    PORT", f"      LAYER {LEF_LAYERS[level]} ;", f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;",
                  "    END", f"  END {net}"]
    lines += ["  OBS"]
    for level in sorted(LEF_LAYERS):
        lines += [f"    LAYER {LEF_LAYERS[level]} ;", f"      RECT 0.000 0.000 {width:.3f} {height:.3f} ;"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    Path(path).write_text("\n".join(lines))


def write_verilog(cell, path):
    """Port-only view of the block."""
    kinds = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
    lines = ["// Generated by layout/draw.py from the drawn chain.", f"module {cell.name} ("]
    lines += [f"    {net}{',' if k < len(CHAIN_PORTS) - 1 else ''}" for k, net in enumerate(CHAIN_PORTS)]
    lines += [");"]
    lines += [f"    {kinds[CHAIN_DIRECTIONS[net]]} {net};" for net in CHAIN_PORTS]
    lines += ["endmodule", ""]
    Path(path).write_text("\n".join(lines))


# ---------------------------------------------------------------- main
CELLS = {"ishrms_averager": averager, "ishrms_rooter": rooter, "ishrms_squarer": squarer,
         "ishrms_atten": atten, "ishrms_pair": pair, "ishrms_bias": bias}


def main():
    parser = argparse.ArgumentParser(description="draw the leaf cells and the analog chain into GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(CELLS) + ["ishrms_chain"])
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    kit = Kit()
    drawn = {}

    def write(top):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        library.write_gds(str(Path(args.out) / f"{top.name}.gds"))
        print(f"{top.name}: {Path(args.out) / top.name}.gds")

    for name in args.cells:
        if name != "ishrms_chain":
            drawn[name] = CELLS[name](kit)
            write(drawn[name])
    if "ishrms_chain" in args.cells:
        for name in CELLS:
            if name not in drawn:
                drawn[name] = CELLS[name](kit)
        top, pins = chain(kit, drawn)
        write(top)
        write_lef(top, pins, Path(args.out) / "ishrms_chain.lef")
        write_verilog(top, Path(args.out) / "ishrms_chain.v")


if __name__ == "__main__":
    main()
