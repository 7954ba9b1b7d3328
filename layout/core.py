import math
import sys
from pathlib import Path

import gdstk

# SIZE TABLES
# device: (W, L, fingers or series segments, units); W is per side, as in the cell's netlist
OTA_FWD = {
    "XM1": (16, 4, 2, 1),  # input pair, fingers per side in ABBA
    "XM3": (42, 5.6, 2, 1),  # mirror load, fingers per side in ABBA
    "XMR": (0.42, 18, 2, 1),  # diffusor replicas, series segments, units per side
    "XMD": (0.65, 17.25, 4, 1),  # diffusors, series segments, units per side
    "XMP": (4, 20, 1, 2),  # replica feeds, series segments
}

OTA_FB = {
    "XM1": (16, 4, 2, 1),
    "XM3": (42, 5.6, 2, 1),
    "XMR": (0.42, 18, 2, 1),
    "XMD": (0.65, 13.9, 4, 2),
    "XMP": (4, 20, 1, 2),
}

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "npc": (95, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds"

# RULES
GRID = 0.005
CONTACT = 0.17  # licon and mcon square
PITCH = 0.36  # contact pitch
END = 0.36  # diffusion beyond an outer gate
GAP = 0.33  # diffusion between two gates
HEAD = 0.25  # diffusion to poly contact
CAP = 0.13  # poly beyond diffusion
STUB = 0.32  # met1 stub and met2 track width
VIA1 = 0.15
VIA2 = 0.2
SPINE = 0.4  # met3 spine width
TRACK = 0.6  # track pitch in a band
TAP = 0.41  # tap width
TAP_ROW = -0.55  # tap strip's top, below the diffusion
BAND = 1.0  # diffusion to the column band, over the tap strip
RING_CUT = 0.8  # tap strip contacts clear of the ring's own
TAP_CLEAR = 0.3  # poly to tap strip
TALL = 10  # rows taller than this get a tap strip on both sides, for latch-up
WIDEST = 28  # widest finger that two tap strips keep within 15 um
IMPLANT = 0.125
WELL = 0.18
STRIP_GAP = 0.4
ROW_GAP = 0.6
RING_GAP = 1.0
SPINE_PITCH = 1.2


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    layer, datatype = LAYER[layer]
    corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
    corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(corner0, corner1, layer=layer, datatype=datatype))


def fit(length, margin):
    """Count and first offset of contacts centred in a length."""
    count = int((length - 2 * margin - CONTACT) / PITCH + 1e-9) + 1
    span = CONTACT + (count - 1) * PITCH
    return count, snap((length - span) / 2)


# DEVICE PRIMITIVES

SIDES = [("ta", "tb"), ("ga", "gb"), ("pa", "pb"), ("da", "out"), ("inp", "inn"), ("ya", "yb"),
         ("xa1", "xb1"), ("xa2", "xb2"), ("xa3", "xb3")]  # innermost first
SIDE_B = dict(SIDES + [(b, a) for a, b in SIDES])


def strip(w, l, gates, columns):
    """One diffusion strip: gate nets left to right, column nets around them (None: no contact)."""
    assert len(columns) == len(gates) + 1
    assert w <= WIDEST, f"a finger of W={w} is out of the tap strips' reach: use more fingers"
    return {"w": snap(w), "l": l, "gates": gates, "columns": columns,
            "width": snap(2 * END + len(gates) * l + (len(gates) - 1) * GAP)}


def fingers(w, l, count, gate, first, second):
    """A device of count fingers on one strip, columns alternating first and second."""
    columns = [first if i % 2 == 0 else second for i in range(count + 1)]
    return strip(w / count, l, [gate] * count, columns)


def stack(w, l, gate, nets):
    """A series stack as one strip a segment, between consecutive nets."""
    return [strip(w, l, [gate], nets[i:i + 2]) for i in range(len(nets) - 1)]


def mirrored(item):
    """Side B's copy of a side A strip, for the mirror about the cell's axis."""
    rename = lambda net: SIDE_B.get(net, net)
    return strip(item["w"], item["l"], [rename(n) for n in reversed(item["gates"])],
                 [rename(n) for n in reversed(item["columns"])])


# ROWS

def track_order(nets):
    """Track order from the device out: side A's nets, side B's mirrored about the middle, then the rest."""
    sides = [pair for pair in reversed(SIDES) if pair[0] in nets or pair[1] in nets]
    order = [a for a, _ in sides] + [b for _, b in reversed(sides)]
    return order + [net for net in dict.fromkeys(nets) if net not in order]


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = []  # (net, y, stub xs)
        self.boxes = []  # diffusion of the pfet rows not yet in a well
        self.spines = {}  # met3 spines: net -> (xs, bottom, top)

    def row(self, items, top, flip, kind, tap_net, tap_span=None):
        """Places strips centred on x = 0 below top, and returns the row's bottom.

        Unflipped, the gates are contacted above the diffusion and the columns below it;
        each side has one met2 track per net, reached by met1 stubs. A tap strip on
        tap_net runs under the columns, contacted where a stub of its net crosses it;
        a tall row gets a second one over its gates."""
        wmax = max(item["w"] for item in items)
        head = wmax + HEAD
        top_tap = head + CONTACT + 0.08 + TAP_CLEAR + TAP if wmax > TALL else None
        gate_band = top_tap + TAP_CLEAR if top_tap else head + CONTACT
        column_nets = track_order([net for item in items for net in item["columns"] if net])
        gate_nets = track_order([net for item in items for net in item["gates"]])
        column_y = {net: -BAND - TRACK * (i + 1) for i, net in enumerate(column_nets)}
        gate_y = {net: gate_band + TRACK * (i + 1) for i, net in enumerate(gate_nets)}
        low = -BAND - TRACK * (len(column_nets) + 0.5)
        high = gate_band + TRACK * (len(gate_nets) + 0.5)
        to_y = (lambda y: top + low - y) if flip else (lambda y: top - high + y)
        box = lambda layer, x0, y0, x1, y1: rect(self.cell, layer, x0, to_y(y0), x1, to_y(y1))
        stubs = {}

        def column(x, w, net):
            count, offset = fit(w, 0.06)
            span = CONTACT + (count - 1) * PITCH
            for i in range(count):
                y = offset + i * PITCH
                box("licon", x, y, x + CONTACT, y + CONTACT)
                box("mcon", x, y, x + CONTACT, y + CONTACT)
            box("li", x, offset - 0.08, x + CONTACT, offset + span + 0.08)
            centre = x + CONTACT / 2
            box("met1", centre - STUB / 2, offset + span + 0.06, centre + STUB / 2, column_y[net] - STUB / 2)
            stubs.setdefault(("column", net, to_y(column_y[net])), []).append(centre)

        def gate(x, l, net):
            count, offset = fit(l, 0.08)
            span = CONTACT + (count - 1) * PITCH
            box("poly", x, -CAP, x + l, head + CONTACT + 0.08)
            for i in range(count):
                cx = x + offset + i * PITCH
                box("licon", cx, head, cx + CONTACT, head + CONTACT)
                box("mcon", cx, head, cx + CONTACT, head + CONTACT)
            box("li", x + offset - 0.08, head, x + offset + span + 0.08, head + CONTACT)
            box("met1", x + offset - 0.075, head - 0.075, x + offset + span + 0.075, head + CONTACT + 0.075)
            centre = x + l / 2
            box("met1", centre - STUB / 2, head, centre + STUB / 2, gate_y[net] + STUB / 2)
            stubs.setdefault(("gate", net, to_y(gate_y[net])), []).append(centre)

        def tap_strip(y, x0, x1):
            box("tap", x0, y, x1, y - TAP)
            box("nsdm" if kind == "pfet" else "psdm", x0 - IMPLANT, y + IMPLANT, x1 + IMPLANT, y - TAP - IMPLANT)
            box("li", x0, y, x1, y - TAP)
            cut_y = y - (TAP + CONTACT) / 2
            inner = (x0 + RING_CUT, x1 - RING_CUT) if tap_span else (x0, x1)
            count, offset = fit(inner[1] - inner[0], (TAP - CONTACT) / 2)
            for i in range(count):
                cx = inner[0] + offset + i * PITCH
                box("licon", cx, cut_y, cx + CONTACT, cut_y + CONTACT)
            return cut_y

        positions, x = [], 0
        for item in items:
            positions.append(x)
            x += item["width"] + STRIP_GAP
        positions = [snap(p - (x - STRIP_GAP) / 2) for p in positions]

        for x, item in zip(positions, items):
            w, l = item["w"], item["l"]
            box("diff", x, 0, x + item["width"], w)
            for i, net in enumerate(item["columns"]):
                if net:
                    column(x + END + i * (l + GAP) - 0.08 - CONTACT, w, net)
            for i, net in enumerate(item["gates"]):
                gate(x + END + i * (l + GAP), l, net)
            box("npc", x + END - 0.02, head - 0.1, x + item["width"] - END + 0.02, head + CONTACT + 0.1)

        left, right = positions[0], positions[-1] + items[-1]["width"]
        box("psdm" if kind == "pfet" else "nsdm", left - IMPLANT, -IMPLANT, right + IMPLANT, wmax + IMPLANT)

        # tap strips
        x0, x1 = tap_span or (left, right)
        cut_y = tap_strip(TAP_ROW, x0, x1)
        for (band, net, _), xs in stubs.items():
            for x in xs if (band, net) == ("column", tap_net) else []:
                box("mcon", x - CONTACT / 2, cut_y, x + CONTACT / 2, cut_y + CONTACT)
        if top_tap:
            tap_strip(top_tap, x0, x1)
        if kind == "pfet":
            self.boxes.append((left, to_y(TAP_ROW - TAP), right, to_y(top_tap or wmax)))
        self.tracks += [(net, y, xs) for (_, net, y), xs in stubs.items()]
        return to_y(high if flip else low)

    def well(self):
        """One nwell over the rows drawn since the last well."""
        x0 = min(min(b[0], b[2]) for b in self.boxes) - WELL
        x1 = max(max(b[0], b[2]) for b in self.boxes) + WELL
        y0 = min(min(b[1], b[3]) for b in self.boxes) - WELL
        y1 = max(max(b[1], b[3]) for b in self.boxes) + WELL
        rect(self.cell, "nwell", x0, y0, x1, y1)
        self.boxes = []

    # WIRES

    def ring(self, x0, y0, x1, y1):
        """P tap ring by its outer corners."""
        cell = self.cell
        sides = [(x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1), (x0, y0, x0 + TAP, y1), (x1 - TAP, y0, x1, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            for layer in ("tap", "li", "met1"):
                rect(cell, layer, sx0, sy0, sx1, sy1)
            rect(cell, "psdm", sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
        inset = (TAP - CONTACT) / 2
        cuts = []
        count, offset = fit(x1 - x0, inset)
        for i in range(count):
            cuts += [(x0 + offset + i * PITCH, y0 + inset), (x0 + offset + i * PITCH, y1 - TAP + inset)]
        count, offset = fit(y1 - y0 - 2 * TAP, 0.2)
        for i in range(count):
            cuts += [(x0 + inset, y0 + TAP + offset + i * PITCH), (x1 - TAP + inset, y0 + TAP + offset + i * PITCH)]
        for cx, cy in cuts:
            rect(cell, "licon", cx, cy, cx + CONTACT, cy + CONTACT)
            rect(cell, "mcon", cx, cy, cx + CONTACT, cy + CONTACT)

    def route(self, spines, ring_x, ring_net):
        """Every track with its vias, then a met3 spine for each net that has more than one track."""
        heights = {}
        for net, y, xs in self.tracks:
            heights.setdefault(net, []).append(y)
        spines = {net: xs for net, xs in spines.items() if len(heights.get(net, [])) > 1}
        for net, y, xs in self.tracks:
            vias = xs + (ring_x if net == ring_net else [])
            ends = vias + spines.get(net, [])
            rect(self.cell, "met2", min(ends) - 0.2, y - STUB / 2, max(ends) + 0.2, y + STUB / 2)
            for x in vias:
                rect(self.cell, "via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
            for x in spines.get(net, []):
                rect(self.cell, "via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
        for net, xs in spines.items():
            for x in xs:
                rect(self.cell, "met3", x - SPINE / 2, min(heights[net]) - 0.2, x + SPINE / 2, max(heights[net]) + 0.2)
            self.spines[net] = (xs, min(heights[net]) - 0.2, max(heights[net]) + 0.2)

    def label(self, net, layer="met2", at=None):
        if at is None:
            y, xs = next((y, xs) for n, y, xs in self.tracks if n == net)
            at = (sum(xs) / len(xs), y)
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap(at[0]), snap(at[1])), layer=layer, texttype=texttype))


# CELLS

LAYOUTS = {}  # the amplifiers' tracks and spines, for the top cell's wiring


def ota(name, sizes):
    layout = Layout(name)

    # mirror load, ABBA on shared diffusion
    w, l, count, _ = sizes["XM3"]
    columns = ["vdd" if j % 2 else ("da", "out")[j // 2 % 2] for j in range(2 * count + 1)]
    load = strip(w / count, l, ["da"] * 2 * count, columns)
    dummy = strip(w / count, l, ["vdd"], ["vdd", "vdd"])
    mirror_row = [dummy, load, dummy]

    # input pair, ABBA islands
    w, l, count, _ = sizes["XM1"]
    pair_row = [strip(w / count, l, ["vss"], ["vss", "vss"])]
    for i in range(2 * count):
        gate, source, drain = ("inp", "ta", "da") if "ABBA"[i % 4] == "A" else ("inn", "tb", "out")
        pair_row.append(strip(w / count, l, [gate], [source, drain] if i < count else [drain, source]))
    pair_row.append(pair_row[0])

    # replicas and diffusors a segment a row, side B's segment beside side A's, crossed row by row
    w, l, count, units = sizes["XMR"]
    assert count == 2
    stacks = [stack(w, l, "ga", ["ga", "ya", "ta"])] * units
    w, l, count, units = sizes["XMD"]
    stacks += [stack(w, l, "ga", ["ta"] + [f"xa{i}" for i in range(1, count)] + ["tb"])] * units
    replica_rows = [[item, mirrored(item)] if i % 2 == 0 else [mirrored(item), item]
                    for pieces in stacks for i, item in enumerate(pieces)]

    # replica feeds, common centroid of the series segments
    w, l, count, segments = sizes["XMP"]
    assert segments == 2
    feed = {(device, segment): fingers(w, l, count, "ir", drain, source)
            for device, segment, drain, source in
            [("0", 1, "ir", "p0"), ("0", 2, "p0", "vdd"), ("A", 1, "ga", "pa"), ("A", 2, "pa", "vdd")]}
    feed_rows = [[feed["A", 1], mirrored(feed["A", 1])],
                 [feed["0", 1], feed["0", 2]],
                 [mirrored(feed["A", 2]), feed["A", 2]]]

    # floorplan, top to bottom
    rows = [mirror_row, pair_row] + replica_rows + feed_rows
    edge = snap(max(sum(i["width"] + STRIP_GAP for i in r) for r in rows) / 2 + RING_GAP + TAP)
    side = edge - TAP / 2
    bottom = layout.row(mirror_row, 0, False, "pfet", "vdd")
    layout.well()
    ring_top = bottom - RING_GAP
    bottom = layout.row(pair_row, ring_top - TAP - RING_GAP, False, "nfet", "vss", (-edge, edge))
    for items in replica_rows:
        bottom = layout.row(items, bottom - ROW_GAP, True, "nfet", "vss", (-edge, edge))
    ring_bottom = bottom - RING_GAP - TAP
    layout.ring(-edge, ring_bottom, edge, ring_top)
    bottom = ring_bottom - RING_GAP
    for items in feed_rows:
        bottom = layout.row(items, bottom, True, "pfet", "vdd") - ROW_GAP
    layout.well()

    # tracks and spines
    spines = {"ir": [0], "vdd": [-side, side]}
    for i, (a, b) in enumerate(SIDES):
        spines[a], spines[b] = [-SPINE_PITCH * (i + 1)], [SPINE_PITCH * (i + 1)]
    layout.route(spines, [-side, side], "vss")
    layout.ring_box = (-edge, ring_bottom, edge, ring_top)

    # ports
    for net in ("inp", "inn", "out", "ta", "tb", "ir", "vdd"):
        layout.label(net)
    layout.label("vss", "met1", (-side, (ring_top + ring_bottom) / 2))
    LAYOUTS[name] = layout
    return layout.cell


# CAPACITOR PAIR
# A on c1 and B on c2, first row at the top
PATTERN = [
    "ABBA",
    "BAAB",
    "ABBA",
]
UNIT = 25.7            # capm side, 1.337 pF at tt
COLUMN_GAP = 1.0       # capm spacing on one plate
CHANNEL_GAP = 2.0      # row gap holding one met4 bus
VIA_SIZE = 0.2
VIA_PITCH = 0.5
VIA_INSET = 0.5        # via3 inside capm
VIA_ENCLOSURE = 0.1    # met4 around via3
CONTACT_WIDTH = 2.0    # top plate contact and its met4 stub
CONTACT_DEPTH = 1.5
MARGIN = 1.5           # met3 plate beyond the outer capm
BUS_WIDTH = 0.6
SPINE_GAP = 1.0        # spine outside the met3 plate
TIE_VIA = 0.4          # dummy tie via3 beyond its capm edge


def text(cell, layer, net, x, y):
    layer, texttype = TEXT[layer]
    cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=texttype))


def via_array(cell, x0, y0, x1, y1):
    x0, x1 = min(x0, x1), max(x0, x1)
    y0, y1 = min(y0, y1), max(y0, y1)
    columns = int((x1 - x0 - VIA_SIZE) / VIA_PITCH + 1e-9) + 1
    rows = int((y1 - y0 - VIA_SIZE) / VIA_PITCH + 1e-9) + 1
    left = x0 + (x1 - x0 - (columns - 1) * VIA_PITCH - VIA_SIZE) / 2
    bottom = y0 + (y1 - y0 - (rows - 1) * VIA_PITCH - VIA_SIZE) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * VIA_PITCH)
            y = snap(bottom + j * VIA_PITCH)
            rect(cell, "via3", x, y, x + VIA_SIZE, y + VIA_SIZE)


def mim_unit(cell, x, y, side, reach):
    # Via3 and met4 cover only a small contact at the wired side, because Magic
    # counts met4 over capm as met4 over the met3 plate (84 aF/um2).
    rect(cell, "capm", x, y, x + UNIT, y + UNIT)
    half = CONTACT_WIDTH / 2
    inner = VIA_INSET + CONTACT_DEPTH
    if side in ("top", "bottom"):
        centre = x + UNIT / 2
        edge, sign = (y + UNIT, 1) if side == "top" else (y, -1)
        via_array(cell, centre - half, edge - sign * VIA_INSET, centre + half, edge - sign * inner)
        rect(cell, "met4", centre - half - VIA_ENCLOSURE, edge - sign * (inner + VIA_ENCLOSURE),
            centre + half + VIA_ENCLOSURE, edge + sign * reach)
    else:
        centre = y + UNIT / 2
        edge, sign = (x + UNIT, 1) if side == "right" else (x, -1)
        via_array(cell, edge - sign * VIA_INSET, centre - half, edge - sign * inner, centre + half)
        rect(cell, "met4", edge - sign * (inner + VIA_ENCLOSURE), centre - half - VIA_ENCLOSURE,
            edge + sign * reach, centre + half + VIA_ENCLOSURE)
    return edge, sign


def dummy_unit(cell, x, y, side):
    # top plate to the met3 plate
    edge, sign = mim_unit(cell, x, y, side, TIE_VIA + VIA_SIZE + VIA_ENCLOSURE)
    half = CONTACT_WIDTH / 2
    near, far = edge + sign * TIE_VIA, edge + sign * (TIE_VIA + VIA_SIZE)
    if side in ("top", "bottom"):
        via_array(cell, x + UNIT / 2 - half, near, x + UNIT / 2 + half, far)
    else:
        via_array(cell, near, y + UNIT / 2 - half, far, y + UNIT / 2 + half)


def draw_cpair():
    cell = gdstk.Cell("nerlock_cpair")
    rows = len(PATTERN)
    columns = len(PATTERN[0])

    # equal even counts
    for net in "AB":
        count = sum(row.count(net) for row in PATTERN)
        if count % 2 or count != rows * columns // 2:
            raise ValueError(f"{count} units of {net}: each side needs half the array, an even count")

    # grid with one ring of dummies
    grid_rows = rows + 2
    grid_columns = columns + 2
    pitch_x = UNIT + COLUMN_GAP
    pitch_y = UNIT + CHANNEL_GAP
    width = grid_columns * pitch_x - COLUMN_GAP
    height = grid_rows * pitch_y - CHANNEL_GAP

    def origin(grid_row, grid_column):
        return grid_column * pitch_x, (grid_rows - 1 - grid_row) * pitch_y

    def channel_y(index):
        # channel index sits below grid row index, centred in the gap
        return origin(index, 0)[1] - CHANNEL_GAP / 2

    # bottom plate
    rect(cell, "met3", -MARGIN, -MARGIN, width + MARGIN, height + MARGIN)
    text(cell, "met3", "vss", width / 2, -MARGIN / 2)

    # dummy ring
    for grid_row in range(grid_rows):
        for grid_column in range(grid_columns):
            x, y = origin(grid_row, grid_column)
            if grid_row == 0:
                dummy_unit(cell, x, y, "top")
            elif grid_row == grid_rows - 1:
                dummy_unit(cell, x, y, "bottom")
            elif grid_column == 0:
                dummy_unit(cell, x, y, "left")
            elif grid_column == grid_columns - 1:
                dummy_unit(cell, x, y, "right")

    # active units
    # A units join the even channels (c1), B units the odd ones (c2)
    for row, pattern_row in enumerate(PATTERN):
        for column, net in enumerate(pattern_row):
            x, y = origin(row + 1, column + 1)
            upper = (net == "A") == (row % 2 == 0)
            mim_unit(cell, x, y, "top" if upper else "bottom", CHANNEL_GAP / 2)

    # buses and spines, c1 on the left and c2 mirrored on the right
    first_active = origin(0, 1)[0]
    last_active = origin(0, columns)[0] + UNIT
    left_spine = -MARGIN - SPINE_GAP - BUS_WIDTH
    right_spine = width + MARGIN + SPINE_GAP + BUS_WIDTH
    half = BUS_WIDTH / 2
    for net, parity in (("c1", 0), ("c2", 1)):
        channels = [index for index in range(rows + 1) if index % 2 == parity]
        if net == "c1":
            outer, inner = left_spine, last_active
        else:
            outer, inner = right_spine, first_active
        for index in channels:
            rect(cell, "met4", outer, channel_y(index) - half, inner, channel_y(index) + half)
        spine_top = channel_y(channels[0]) + half
        spine_bottom = channel_y(channels[-1]) - half
        spine_inner = outer + BUS_WIDTH if net == "c1" else outer - BUS_WIDTH
        rect(cell, "met4", outer, spine_bottom, spine_inner, spine_top)
        text(cell, "met4", net, (outer + spine_inner) / 2, (spine_top + spine_bottom) / 2)

    return cell


# TOP CELL
# The leaves keep met1-met3 to themselves (the capacitor pair and the buffer's Cc also met4).
# The section's nets run as met3 tracks in the two channels and met4 drops over the leaves,
# the supplies as met5 straps: vdd from the left edge, vss from the right, so the two never cross.
WIRE = 0.4             # met3 and met4 signal wires
WIRE_GAP = 0.6         # between two signal wires of the top cell
CLEAR = 0.4            # signal wire to leaf metal on the same layer
STRAP = 2.0            # met5 supply straps
STRAP_GAP = 2.0
CELL_GAP = 6.0         # leaf to leaf; the buffer's deep n-well needs 4.5 to other nwell
EDGE = 5.0             # leaves to the macro's edge, room for a supply trunk
BUFFER_GAP = 12.0      # A2 to the buffer: the deep n-well's 4.5 and the buffer's vss drop
CHANNEL_MARGIN = 3.0   # a channel's outer tracks to the leaves beside it
CHANNEL_PITCH = 1.0    # met3 tracks in a channel
VIA = {"via1": (0.15, "met1", "met2"), "via2": (0.2, "met2", "met3"),
       "via3": (0.2, "met3", "met4"), "via4": (0.8, "met4", "met5")}
PATCH = {  # metal around a via: (along x, along y)
    ("met1", "via1"): (0.32, 0.32), ("met2", "via1"): (0.48, 0.32), ("met2", "via2"): (0.48, 0.32),
    ("met3", "via2"): (0.5, 0.5), ("met3", "via3"): (0.5, 0.5), ("met4", "via3"): (0.5, 0.5),
    ("met4", "via4"): (1.2, 1.2), ("met5", "via4"): (2.0, 2.0),
}
STACK = ["met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LAYER.update({"met5": (72, 20), "via4": (71, 44)})
TEXT.update({"met5": (72, 5)})


class Top:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.leaves = {}      # instance -> (cell, x, y)
        self.references = {}
        self.shapes = []      # (layer, box, net) drawn here
        self._metal = {}

    def place(self, instance, leaf, left, top, rotation=0):
        """Places a leaf, turned by a multiple of 90 degrees, by its outline's upper left corner."""
        turned = gdstk.Reference(leaf, (0, 0), rotation=math.radians(rotation))
        (x0, _), (_, y1) = turned.bounding_box()
        reference = gdstk.Reference(leaf, (snap(left - x0), snap(top - y1)), rotation=math.radians(rotation))
        self.cell.add(reference)
        self.leaves[instance] = (leaf, *reference.origin)
        self.references[instance] = reference

    def outline(self, instance):
        (x0, y0), (x1, y1) = self.references[instance].bounding_box()
        return x0, y0, x1, y1

    def frame(self, instance, box):
        """A box of a leaf's own frame in the top cell's."""
        reference = self.references[instance]
        shape = gdstk.rectangle(box[:2], box[2:])
        shape.rotate(reference.rotation)
        shape.translate(*reference.origin)
        (x0, y0), (x1, y1) = shape.bounding_box()
        return snap(x0), snap(y0), snap(x1), snap(y1)

    def metal(self, layer):
        """The leaves' shapes on a layer, as boxes in the top cell's frame."""
        if layer not in self._metal:
            number, datatype = LAYER[layer]
            boxes = []
            for reference in self.references.values():
                for polygon in reference.get_polygons(layer=number, datatype=datatype):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    boxes.append((x0, y0, x1, y1))
            self._metal[layer] = boxes
        return self._metal[layer]

    def free(self, layer, box, margin):
        x0, y0, x1, y1 = box
        return not any(a < x1 + margin and c > x0 - margin and b < y1 + margin and d > y0 - margin
                       for a, b, c, d in self.metal(layer))

    def box(self, layer, x0, y0, x1, y1, net):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        rect(self.cell, layer, *box)
        self.shapes.append((layer, box, net))

    def wire(self, layer, x0, y0, x1, y1, net, width=WIRE):
        """A straight wire between two points, its ends squared off half a width beyond them."""
        h = width / 2
        self.box(layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h, net)

    def via(self, x, y, low, high, net):
        """A stack of vias at one point from metal low up to metal high, each with its patches."""
        levels = STACK[STACK.index(low):STACK.index(high) + 1]
        for i in range(1, len(levels), 2):
            cut = levels[i]
            size = VIA[cut][0]
            rect(self.cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for metal in (levels[i - 1], levels[i + 1]):
                w, h = PATCH[metal, cut]
                self.box(metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)

    def label(self, net, layer, x, y):
        text(self.cell, layer, net, x, y)

    def check(self):
        """Shapes of two nets drawn here keep their spacing on every layer."""
        spacing = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
        by_layer = {}
        for layer, box, net in self.shapes:
            by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            gap = spacing[layer]
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if net_a != net_b and a[0] < b[2] + gap and a[2] > b[0] - gap \
                            and a[1] < b[3] + gap and a[3] > b[1] - gap:
                        raise ValueError(f"top cell: {net_a} and {net_b} too close on {layer} at {a} {b}")


def pads(leaf):
    """A drawn leaf's ports: the met3 pad under each met3 label, in the leaf's frame."""
    number, datatype = LAYER["met3"]
    polygons = [p.bounding_box() for p in leaf.get_polygons(layer=number, datatype=datatype)]
    found = {}
    for label in leaf.labels:
        if (label.layer, label.texttype) != TEXT["met3"]:
            continue
        x, y = label.origin
        under = [(x0, y0, x1, y1) for (x0, y0), (x1, y1) in polygons if x0 <= x <= x1 and y0 <= y <= y1]
        if not under:
            raise ValueError(f"{leaf.name}: label {label.text} has no met3 pad under it")
        found[label.text] = min(under, key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return found


def landing(top, instance, net, toward, end="top"):
    """Where an amplifier port is reached from met4: its spine's top or bottom end, else a free
    place on its met2 track nearest to x = toward (in the top cell's frame)."""
    leaf, ox, oy = top.leaves[instance]
    layout = LAYOUTS[leaf.name]
    if net in layout.spines:
        xs, bottom, top_y = layout.spines[net]
        return ox + xs[0], oy + (top_y - 0.3 if end == "top" else bottom + 0.3), "met3"
    candidates = []
    for track, y, xs in layout.tracks:
        if track != net:
            continue
        x = min(xs)
        while x <= max(xs) + 1e-9:
            px, py = ox + x, oy + y
            clear_of_stubs = all(abs(x - stub) > 0.35 for stub in xs)
            if clear_of_stubs and top.free("met3", (px - 0.25, py - 0.25, px + 0.25, py + 0.25), 0.35):
                candidates.append((px, py))
            x = snap(x + 0.05)
    if not candidates:
        raise ValueError(f"{instance}.{net}: no free place on its track for a via to met3")
    x, y = min(candidates, key=lambda c: abs(c[0] - toward))
    return x, y, "met2"


def ring_landing(top, instance, toward):
    """A free place on an amplifier's P tap ring, bottom side, for the vss stack."""
    leaf, ox, oy = top.leaves[instance]
    x0, y0, x1, _ = LAYOUTS[leaf.name].ring_box
    y = oy + y0 + TAP / 2
    best = None
    x = x0 + 1.0
    while x <= x1 - 1.0:
        px = ox + x
        if top.free("met2", (px - 0.24, y - 0.16, px + 0.24, y + 0.16), 0.3) and \
                top.free("met3", (px - 0.25, y - 0.25, px + 0.25, y + 0.25), 0.35) and \
                top.free("met4", (px - 0.6, y - 0.6, px + 0.6, y + 0.6), 0.4):
            if best is None or abs(px - toward) < abs(best - toward):
                best = px
        x = snap(x + 0.1)
    if best is None:
        raise ValueError(f"{instance}: no free place on the tap ring for the vss stack")
    return best, y


def draw_nerlock():
    top = Top("nerlock")
    fwd = ota("nerlock_ota_fwd", OTA_FWD)
    fb = ota("nerlock_ota_fb", OTA_FB)
    import bias as bank_layout
    cpair = draw_cpair()
    bank = draw_bias()
    buffer = draw_buf()

    # FLOORPLAN
    # amplifier row A1, A3, A2 with their tops aligned, the pair above, the bank below,
    # the buffer turned on its side right of A2, its inputs facing the pair
    width = lambda cell: cell.bounding_box()[1][0] - cell.bounding_box()[0][0]
    row_top = 0.0
    left = 0.0
    for instance, amplifier in (("xa1", fwd), ("xa3", fb), ("xa2", fwd)):
        top.place(instance, amplifier, left, row_top)
        left += width(amplifier) + CELL_GAP
    row_left = top.outline("xa1")[0]
    row_bottom = min(top.outline(i)[1] for i in ("xa1", "xa2", "xa3"))
    row_right = top.outline("xa2")[2]
    middle = (row_left + row_right) / 2

    channel_a = [row_top + CHANNEL_MARGIN + CHANNEL_PITCH * i for i in range(2)]  # v2, v3
    cpair_top = channel_a[-1] + CHANNEL_MARGIN + (cpair.bounding_box()[1][1] - cpair.bounding_box()[0][1])
    top.place("xc", cpair, middle - width(cpair) / 2, cpair_top)

    top.place("xbuf", buffer, row_right + BUFFER_GAP, row_top, rotation=-90)
    buffer_pads = {net: top.frame("xbuf", box) for net, box in pads(buffer).items()}
    buf_left, buf_bottom, buf_right, _ = top.outline("xbuf")

    outputs = bank_layout.TOP_PORTS  # the bank's top edge, left to right
    channel_b = [row_bottom - CHANNEL_MARGIN - CHANNEL_PITCH * i for i in range(len(outputs))]
    top.place("xbias", bank, middle - width(bank) / 2, channel_b[-1] - CHANNEL_MARGIN)
    bank_pads = {net: top.frame("xbias", box) for net, box in pads(bank).items()}
    centre = lambda box: ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)

    # CHANNEL A: v2 and v3
    def drop(instance, port, net, channel_y, toward):
        x, y, layer = landing(top, instance, port, toward)
        top.via(x, y, layer, "met4", net)
        top.wire("met4", x, y, x, channel_y, net)
        top.via(x, channel_y, "met3", "met4", net)
        return x

    v2, v3 = channel_a
    xs = {"v2": [], "v3": []}
    drops = [
        ("xa1", "out", "v2"),
        ("xa1", "inn", "v2"),
        ("xa3", "inp", "v2"),
        ("xa3", "out", "v2"),
        ("xa2", "inp", "v2"),
        ("xa3", "inn", "v3"),
        ("xa2", "inn", "v3"),
        ("xa2", "out", "v3"),
    ]
    for instance, port, net in drops:
        _, ox, _ = top.leaves[instance]
        toward = ox - 10 if net == "v2" else ox + 10
        xs[net].append(drop(instance, port, net, {"v2": v2, "v3": v3}[net], toward))

    # capacitor plates: the pair's spines carried down into the channel
    _, px, py = top.leaves["xc"]
    for net, port, channel_y in (("v2", "c1", v2), ("v3", "c2", v3)):
        spine = next(l for l in cpair.labels if l.text == port)
        x = px + spine.origin[0]
        spine_bottom = min(b[1] for b in top.metal("met4") if b[0] <= x <= b[2] and b[3] > py)
        top.wire("met4", x, spine_bottom + 0.3, x, channel_y, net, 0.6)
        top.via(x, channel_y, "met3", "met4", net)
        xs[net].append(x)

    # v3 straight down into the buffer's input
    x, y = centre(buffer_pads["in"])
    y = buffer_pads["in"][3] - 0.5
    top.via(x, y, "met3", "met4", "v3")
    top.wire("met4", x, y, x, v3, "v3")
    top.via(x, v3, "met3", "met4", "v3")
    xs["v3"].append(x)
    for net, channel_y in (("v2", v2), ("v3", v3)):
        top.wire("met3", min(xs[net]), channel_y, max(xs[net]), channel_y, net)

    # buffer's x and g joined over its edge, under the channel
    strap_y = row_top + 1.2
    for port in ("x", "g"):
        x, y = centre(buffer_pads[port])
        top.wire("met3", x, y, x, strap_y, "bx")
    top.wire("met3", centre(buffer_pads["x"])[0], strap_y, centre(buffer_pads["g"])[0], strap_y, "bx")

    # CHANNEL B: the bank's outputs
    port_of = {"t1a": ("xa1", "ta"), "t1b": ("xa1", "tb"), "r1": ("xa1", "ir"),
               "t2a": ("xa2", "ta"), "t2b": ("xa2", "tb"), "r2": ("xa2", "ir"),
               "t3a": ("xa3", "ta"), "t3b": ("xa3", "tb"), "r3": ("xa3", "ir")}
    for net, channel_y in zip(outputs, channel_b):
        bank_x = centre(bank_pads[net])[0]
        bank_y = bank_pads[net][3] - 0.5
        top.via(bank_x, bank_y, "met3", "met4", net)
        top.wire("met4", bank_x, bank_y, bank_x, channel_y, net)
        top.via(bank_x, channel_y, "met3", "met4", net)
        if net == "ib":
            # up the buffer's far side into its corner pad, the last step on met3
            far_x = buf_right + 1.5
            pad_x, pad_y = centre(buffer_pads["ib"])
            top.wire("met4", far_x, channel_y, far_x, pad_y, net)
            top.via(far_x, pad_y, "met3", "met4", net)
            top.wire("met3", far_x, pad_y, pad_x, pad_y, net)
        else:
            instance, port = port_of[net]
            far_x, y, layer = landing(top, instance, port, None, "bottom")
            top.via(far_x, y, layer, "met4", net)
            top.wire("met4", far_x, y, far_x, channel_y, net)
        top.via(far_x, channel_y, "met3", "met4", net)
        top.wire("met3", min(bank_x, far_x), channel_y, max(bank_x, far_x), channel_y, net)

    # PORTS
    outlines = [top.outline(i) for i in top.leaves]
    left = min(o[0] for o in outlines) - EDGE
    right = max(o[2] for o in outlines) + EDGE

    x, y, layer = landing(top, "xa1", "inp", left)
    top.via(x, y, layer, "met4", "vin")
    top.wire("met4", left, y, x, y, "vin")
    top.label("vin", "met4", left + 0.5, y)

    x, y = centre(bank_pads["iref"])
    top.wire("met3", left, y, bank_pads["iref"][0] + 0.5, y, "iref")
    top.label("iref", "met3", left + 0.5, y)

    # out down from the buffer's lower edge, then across to the right edge on met3
    x, y = centre(buffer_pads["out"])
    y = buffer_pads["out"][1] + 0.5
    low = buf_bottom - 2.0
    top.via(x, y, "met3", "met4", "out")
    top.wire("met4", x, y, x, low, "out")
    top.via(x, low, "met3", "met4", "out")
    top.wire("met3", x, low, right, low, "out")
    top.label("out", "met3", right - 0.5, low)

    # SUPPLIES
    half = STRAP / 2
    vdd_x, vss_x = left + STRAP, right - STRAP
    bottom = min(o[1] for o in outlines) - EDGE

    # vdd: trunk on the left, a strap along the amplifiers' tops and down to the buffer's pad,
    # one more into the bank
    vdd_y = row_top - 1.2
    for instance in ("xa1", "xa3", "xa2"):
        leaf, ox, _ = top.leaves[instance]
        for x in LAYOUTS[leaf.name].spines["vdd"][0]:
            top.via(ox + x, vdd_y, "met3", "met5", "vdd")
    x, y = centre(buffer_pads["vdd"])
    top.via(x, y, "met3", "met5", "vdd")
    top.wire("met5", x, y, x, vdd_y, "vdd", STRAP)
    top.wire("met5", vdd_x, vdd_y, x, vdd_y, "vdd", STRAP)
    x, y = centre(bank_pads["vdd"])
    top.via(x, y, "met3", "met5", "vdd")
    top.wire("met5", vdd_x, y, x, y, "vdd", STRAP)
    top.wire("met5", vdd_x, bottom, vdd_x, vdd_y, "vdd", STRAP)
    top.label("vdd", "met5", vdd_x, bottom + half)

    # vss: trunk on the right, straps to the pair's plate, the amplifiers' rings and the bank;
    # the buffer's pad sits under the vdd strap, so it comes down the gap beside A2 on met4
    plate = max((b for b in top.metal("met3") if b[3] > py), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    cap_x = plate[2] - 0.6
    cap_y = next(y for y in (plate[1] + 2.0 + 0.5 * i for i in range(400))
                 if top.free("met4", (cap_x - 0.6, y - 0.6, cap_x + 0.6, y + 0.6), 0.5))
    top.via(cap_x, cap_y, "met3", "met5", "vss")
    top.wire("met5", cap_x, cap_y, vss_x, cap_y, "vss", STRAP)
    rings = []
    for instance in ("xa1", "xa3", "xa2"):
        _, ox, _ = top.leaves[instance]
        x, y = ring_landing(top, instance, ox - 8.0)
        top.via(x, y, "met1", "met5", "vss")
        rings.append((x, y))
    strap_y = channel_b[0] + 2.0 + half
    for x, y in rings:
        top.wire("met5", x, y, x, strap_y, "vss", STRAP)
    top.wire("met5", min(x for x, _ in rings), strap_y, vss_x, strap_y, "vss", STRAP)
    x, y = centre(bank_pads["vss"])
    top.via(x, y, "met3", "met5", "vss")
    top.wire("met5", x, y, vss_x, y, "vss", STRAP)
    x, y = centre(buffer_pads["vss"])
    gap_x = buf_left - 3.0
    top.wire("met3", gap_x, y, x, y, "vss")
    top.via(gap_x, y, "met3", "met4", "vss")
    top.wire("met4", gap_x, y, gap_x, strap_y, "vss")
    top.via(gap_x, strap_y, "met4", "met5", "vss")
    top.wire("met5", vss_x, bottom, vss_x, cap_y, "vss", STRAP)
    top.label("vss", "met5", vss_x, bottom + half)

    top.check()

    # origin at the lower left corner, for the LEF abstract
    (x0, y0), _ = top.cell.bounding_box()
    x0, y0 = snap(x0), snap(y0)
    for item in top.cell.references + top.cell.labels:
        item.origin = (snap(item.origin[0] - x0), snap(item.origin[1] - y0))
    for polygon in top.cell.polygons:
        polygon.translate(-x0, -y0)
    top.shapes = [(layer, (a - x0, b - y0, c - x0, d - y0), net) for layer, (a, b, c, d), net in top.shapes]
    write_lef(top, PINS)
    return top.cell


PINS = {  # port: (direction, use, layer of its pin)
    "vin": ("INPUT", "SIGNAL", "met4"), "out": ("OUTPUT", "SIGNAL", "met3"),
    "iref": ("INPUT", "SIGNAL", "met3"), "vdd": ("INOUT", "POWER", "met5"),
    "vss": ("INOUT", "GROUND", "met5"),
}
LEF = OUTPUT.parent / "lef"
OBSTRUCTED = ["li1", "met1", "met2", "met3", "met4", "met5"]


def write_lef(top, pins):
    """The macro's abstract: each port's wire on its metal as the pin, every metal layer obstructed."""
    cell = top.cell
    (x0, y0), (x1, y1) = cell.bounding_box()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {x1:.3f} BY {y1:.3f} ;"]
    for port, (direction, use, layer) in pins.items():
        rects = [box for shape_layer, box, net in top.shapes if net == port and shape_layer == layer]
        if not rects:
            raise ValueError(f"{cell.name}: port {port} has no wire on {layer}")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {layer} ;"]
        lines += [f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in rects]
        lines += ["    END", f"  END {port}"]
    lines += ["  OBS"]
    for layer in OBSTRUCTED:
        lines += [f"    LAYER {layer} ;", f"      RECT 0.000 0.000 {x1:.3f} {y1:.3f} ;"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    LEF.mkdir(parents=True, exist_ok=True)
    (LEF / f"{cell.name}.lef").write_text("\n".join(lines) + "\n")


def draw_buf():
    import buf
    return buf.draw_buf()


def draw_bias():
    import bias
    return bias.draw_bias()


CELLS = {
    "nerlock_ota_fwd": lambda: ota("nerlock_ota_fwd", OTA_FWD),
    "nerlock_ota_fb": lambda: ota("nerlock_ota_fb", OTA_FB),
    "nerlock_cpair": draw_cpair,
    "nerlock_buf": draw_buf,
    "nerlock_bias": draw_bias,
    "nerlock": draw_nerlock,
}


def main(names):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = CELLS[name]()
        library.add(cell, *cell.dependencies(True))
        library.write_gds(OUTPUT / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
