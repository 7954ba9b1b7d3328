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

    def label(self, net, layer="met2", at=None):
        if at is None:
            y, xs = next((y, xs) for n, y, xs in self.tracks if n == net)
            at = (sum(xs) / len(xs), y)
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(net, (snap(at[0]), snap(at[1])), layer=layer, texttype=texttype))


# CELLS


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

    # ports
    for net in ("inp", "inn", "out", "ta", "tb", "ir", "vdd"):
        layout.label(net)
    layout.label("vss", "met1", (-side, (ring_top + ring_bottom) / 2))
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


CELLS = {
    "nerlock_ota_fwd": lambda: ota("nerlock_ota_fwd", OTA_FWD),
    "nerlock_ota_fb": lambda: ota("nerlock_ota_fb", OTA_FB),
    "nerlock_cpair": draw_cpair,
}


def main(names):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in names or CELLS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(CELLS[name]())
        library.write_gds(OUTPUT / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
