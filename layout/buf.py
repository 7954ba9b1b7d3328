"""The output buffer nerlock_buf, drawn with the core's primitives."""
import gdstk

import core
from core import CONTACT, IMPLANT, PITCH, TAP, Layout, fit, rect, snap, strip, text, via_array

DEEP_NWELL = (64, 18)

# SIZES
MIRROR = (1, 10)  # XMPB and XMP1-10, W and L
FOLLOWER = (4, 4)  # XM1
SHUNT = (1, 10)  # XM2
UNIT = 15.65  # capm side: four units give 2.00 pF at tt with the kit's perimeter term
UNITS = 4

# RULES
HOLE_N = 0.34  # hole beyond N diffusion (diff/tap.9)
HOLE_P = 0.13  # hole beyond the P tap (diff/tap.11)
DNWELL = 1.03  # deep n-well beyond the hole (nwell.6)
RING = 0.4  # nwell beyond the deep n-well (nwell.5)
KEEPOUT = 4.5  # other nwell to the deep n-well, Magic's nwell.7 even on vdd
RING_TAP = 0.51  # nwell around the ring's N tap, centred in the ring
NDIFF_WELL = 0.34  # N diffusion outside to nwell (diff/tap.9)
WELL = 0.18  # nwell beyond the mirror's P diffusion and N taps
WIRE = 0.4  # met3 verticals
HALF = 0.16  # half a met2 track
PAD = 1.2  # signal pads, square
SUPPLY_PAD = (2.0, 1.2)  # vdd and vss pads, along and across the edge
PAD_GAP = 1.0  # no other met3 this close to a pad
CAPM_GAP = 1.0  # capm spacing on the shared plate
PLATE = 1.0  # met3 plate beyond capm
PLATE_GAP = 0.45  # other met3 to the plate: wide-metal spacing 0.4, and 1.34 from capm (Magic capm.11)
CONTACT_WIDTH = 2.0  # top plate via3 contact
CONTACT_DEPTH = 1.5
VIA_INSET = 0.5  # via3 inside capm
VIA_ENCLOSURE = 0.1  # met4 around via3


def place(cell, block, dx, dy):
    """Copies a block's shapes into the cell, and returns its tracks moved the same way."""
    dx, dy = snap(dx), snap(dy)
    for polygon in block.cell.polygons:
        cell.add(polygon.copy().translate(dx, dy))
    return [(net, snap(y + dy), [snap(x + dx) for x in xs]) for net, y, xs in block.tracks]


def extent(block, layer):
    """Bounding box of a block's shapes on one layer."""
    number, datatype = core.LAYER[layer]
    boxes = [p.bounding_box() for p in block.cell.polygons if (p.layer, p.datatype) == (number, datatype)]
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def track(tracks, net):
    """The y and stubs of a net's only track."""
    found = [(y, xs) for n, y, xs in tracks if n == net]
    assert len(found) == 1, f"{net} has {len(found)} tracks"
    return found[0]


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via1(cell, x, y):
    rect(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def line(cell, x0, x1, y):
    """A met2 track from x0 to x1."""
    rect(cell, "met2", min(x0, x1) - 0.2, y - HALF, max(x0, x1) + 0.2, y + HALF)


def vertical(cell, x, y0, y1):
    """A met3 wire from y0 to y1."""
    rect(cell, "met3", x - WIRE / 2, min(y0, y1) - 0.2, x + WIRE / 2, max(y0, y1) + 0.2)


def ring(cell, hole):
    """Nwell ring over a deep n-well around a p-well hole, with its N tap down the right side."""
    x0, y0, x1, y1 = hole
    deep = (x0 - DNWELL, y0 - DNWELL, x1 + DNWELL, y1 + DNWELL)
    outer = (deep[0] - RING, deep[1] - RING, deep[2] + RING, deep[3] + RING)
    cell.add(gdstk.rectangle((snap(deep[0]), snap(deep[1])), (snap(deep[2]), snap(deep[3])),
                             layer=DEEP_NWELL[0], datatype=DEEP_NWELL[1]))
    rect(cell, "nwell", outer[0], outer[1], x0, outer[3])
    rect(cell, "nwell", x1, outer[1], outer[2], outer[3])
    rect(cell, "nwell", x0, outer[1], x1, y0)
    rect(cell, "nwell", x0, y1, x1, outer[3])

    # N tap
    tap_x = outer[2] - RING_TAP - TAP
    tap_y0, tap_y1 = outer[1] + RING_TAP, outer[3] - RING_TAP
    for layer in ("tap", "li", "met1"):
        rect(cell, layer, tap_x, tap_y0, tap_x + TAP, tap_y1)
    rect(cell, "nsdm", tap_x - IMPLANT, tap_y0 - IMPLANT, tap_x + TAP + IMPLANT, tap_y1 + IMPLANT)
    count, offset = fit(tap_y1 - tap_y0, 0.2)
    cut_x = tap_x + (TAP - CONTACT) / 2
    for i in range(count):
        cut_y = tap_y0 + offset + i * PITCH
        rect(cell, "licon", cut_x, cut_y, cut_x + CONTACT, cut_y + CONTACT)
        rect(cell, "mcon", cut_x, cut_y, cut_x + CONTACT, cut_y + CONTACT)
    return outer, tap_x + TAP / 2


def mim(cell, x, y):
    """One cap_mim_m3_1 unit by its capm corner, with a via3 contact at its top edge."""
    rect(cell, "capm", x, y, x + UNIT, y + UNIT)
    centre = x + UNIT / 2
    top = y + UNIT
    via_array(cell, centre - CONTACT_WIDTH / 2, top - VIA_INSET,
              centre + CONTACT_WIDTH / 2, top - VIA_INSET - CONTACT_DEPTH)
    return centre, top - VIA_INSET - CONTACT_DEPTH - VIA_ENCLOSURE


def pad(cell, net, x0, y0, x1, y1):
    rect(cell, "met3", x0, y0, x1, y1)
    text(cell, "met3", net, (x0 + x1) / 2, (y0 + y1) / 2)


def draw_buf():
    cell = gdstk.Cell("nerlock_buf")

    # BLOCKS
    # pfet mirror, XMPB in the middle row between the XMP units, a dummy at each row end
    w, l = MIRROR
    outer = [strip(w, l, ["vdd", "ib", "ib", "ib", "ib", "vdd"], ["vdd", "vdd", "x", "vdd", "x", "vdd", "vdd"])]
    middle = [strip(w, l, ["vdd", "ib"], ["vdd", "vdd", "x"]), strip(w, l, ["ib"], ["vdd", "ib"]),
              strip(w, l, ["ib", "vdd"], ["x", "vdd", "vdd"])]
    mirror = Layout("mirror")
    bottom = mirror.row(outer, 0, False, "pfet", "vdd")
    bottom = mirror.row(middle, bottom - core.ROW_GAP, True, "pfet", "vdd")
    mirror_bottom = mirror.row(outer, bottom - core.ROW_GAP, False, "pfet", "vdd")
    mirror.well()
    row_left = snap(-outer[0]["width"] / 2)
    row_right = -row_left
    spine = {"x": row_left + 1.0, "ib": row_left + 2.2, "vdd": row_right - 2.4}
    mirror.route({net: [x] for net, x in spine.items()}, [], None)
    well_left = row_left - WELL
    well_right = row_right + WELL

    # follower in its own p-well, body tied to out by the tap strip
    follower = Layout("follower")
    follower.row([strip(*FOLLOWER, ["in"], ["x", "out"])], 0, False, "nfet", "out")
    follower.route({}, [], None)

    # shunt device on the substrate
    shunt = Layout("shunt")
    shunt.row([strip(*SHUNT, ["g"], ["vss", "out"])], 0, False, "nfet", "vss")
    shunt.route({}, [], None)

    # FLOORPLAN
    # The mirror's top is y = 0. Left edge pads top to bottom: ib, x, g, in.
    # The channel under the mirror carries x and out; the MIM plate lies below it.
    y_ib = 0.3
    y_x_pad = y_ib - 2.2
    y_g = y_x_pad - 3.4
    y_out = mirror_bottom - 0.3
    y_x = y_out - 0.6

    # follower: its x track on the channel, the deep n-well KEEPOUT from the mirror's nwell
    diffusion = extent(follower, "diff")
    tap = extent(follower, "tap")
    x_track, _ = track(follower.tracks, "x")
    dx = well_left - KEEPOUT - DNWELL - HOLE_N - diffusion[2]
    dy = y_x - x_track
    follower_tracks = place(cell, follower, dx, dy)
    hole = (diffusion[0] - HOLE_N + dx, tap[1] - HOLE_P + dy,
            diffusion[2] + HOLE_N + dx, diffusion[3] + HOLE_N + dy)
    ring_outer, ring_tap_x = ring(cell, hole)

    # shunt: gate track at y_g, its diffusion NDIFF_WELL from the mirror's nwell, the out and
    # vss drops beside it clear of the x spine
    diffusion = extent(shunt, "diff")
    g_track, _ = track(shunt.tracks, "g")
    _, (out_stub,) = track(shunt.tracks, "out")
    dx = well_left - NDIFF_WELL - diffusion[2]
    out_x = out_stub + dx
    vss_x = out_x + WIRE + 0.45
    assert vss_x + WIRE + 0.4 <= spine["x"]
    shunt_tracks = place(cell, shunt, dx, y_g - g_track)
    mirror_tracks = place(cell, mirror, 0, 0)

    left = ring_outer[0]
    right = well_right
    top = y_ib + PAD / 2
    plate_top = y_x - 0.9 - PLATE_GAP
    capm_top = plate_top - PLATE
    plate_bottom = capm_top - UNIT - PLATE

    # ROUTING
    # in: gate track to the left edge
    y, xs = track(follower_tracks, "in")
    line(cell, left + PAD / 2, xs[0], y)
    via2(cell, left + PAD / 2, y)
    pad(cell, "in", left, y - PAD / 2, left + PAD, y + PAD / 2)
    assert y + PAD / 2 + PAD_GAP <= y_g - PAD / 2

    # g: gate track to the left edge
    y, xs = track(shunt_tracks, "g")
    line(cell, left + PAD / 2, xs[0], y)
    via2(cell, left + PAD / 2, y)
    pad(cell, "g", left, y - PAD / 2, left + PAD, y + PAD / 2)

    # out: the follower's track runs the channel to the right edge, the shunt drops onto it
    y, xs = track(follower_tracks, "out")
    assert abs(y - y_out) < 1e-6
    line(cell, xs[0], right - PAD / 2, y)
    via2(cell, right - PAD / 2, y)
    pad(cell, "out", right - PAD, y - PAD / 2, right, y + PAD / 2)
    shunt_y, _ = track(shunt_tracks, "out")
    vertical(cell, out_x, shunt_y, y_out)
    via2(cell, out_x, shunt_y)
    via2(cell, out_x, y_out)

    # vss: the shunt's track carried right, then down onto the MIM plate
    y, xs = track(shunt_tracks, "vss")
    line(cell, xs[0], vss_x, y)
    via2(cell, vss_x, y)
    vertical(cell, vss_x, y, plate_top)

    # x: the follower's drain and the top pad line into the mirror's spine
    spine_x = spine["x"]
    x_tracks = [y for net, y, _ in mirror_tracks if net == "x"]
    land = (spine_x - WIRE / 2, y_x - 0.9, spine_x + 1.0, y_x - 0.3)
    vertical(cell, spine_x, y_x_pad, land[1] + 0.2)
    y, xs = track(follower_tracks, "x")
    line(cell, xs[0], spine_x, y)
    via2(cell, spine_x, y)
    line(cell, left + PAD / 2, spine_x, y_x_pad)
    via2(cell, left + PAD / 2, y_x_pad)
    via2(cell, spine_x, y_x_pad)
    pad(cell, "x", left, y_x_pad - PAD / 2, left + PAD, y_x_pad + PAD / 2)
    assert min(x_tracks) > y_x

    # ib: the mirror's spine up over the mirror and left to the pad
    ib_x = spine["ib"]
    ib_top = max(y for net, y, _ in mirror_tracks if net == "ib")
    vertical(cell, ib_x, ib_top, y_ib)
    via2(cell, ib_x, y_ib)
    line(cell, left + PAD / 2, ib_x, y_ib)
    via2(cell, left + PAD / 2, y_ib)
    pad(cell, "ib", left, y_ib - PAD / 2, left + PAD, y_ib + PAD / 2)

    # vdd: the ring's N tap joins a vdd column track beside it; the spine rises to the pad
    y = next(y for net, y, xs in mirror_tracks
             if net == "vdd" and min(xs) < row_left + 0.5 and ring_outer[1] + 1.0 < y < ring_outer[3] - 1.0)
    line(cell, ring_tap_x, row_left, y)
    via1(cell, ring_tap_x, y)
    vdd_x = spine["vdd"]
    vdd_low = min(y for net, y, _ in mirror_tracks if net == "vdd")
    width, height = SUPPLY_PAD
    vertical(cell, vdd_x, vdd_low, top - height / 2)
    pad(cell, "vdd", vdd_x - width / 2, top - height, vdd_x + width / 2, top)

    # CC
    # Four units on one vss plate; each top plate's contact rises to a met4 bus over the
    # plate's edge, and the bus rises to the landing on the x spine.
    rect(cell, "met3", left, plate_bottom, right, plate_top)
    pad(cell, "vss", left + 0.5, plate_bottom, left + 0.5 + width, plate_bottom + height)
    bus = (capm_top + 0.25, capm_top + 0.75)
    first = right - PLATE - UNITS * UNIT - (UNITS - 1) * CAPM_GAP
    ends = []
    for i in range(UNITS):
        centre, contact_bottom = mim(cell, first + i * (UNIT + CAPM_GAP), capm_top - UNIT)
        half = CONTACT_WIDTH / 2 + VIA_ENCLOSURE
        rect(cell, "met4", centre - half, contact_bottom, centre + half, bus[1])
        ends.append(centre + half)
    rect(cell, "met4", land[0], bus[0], max(ends), bus[1])
    rect(cell, "met3", *land)
    rect(cell, "met4", land[0], bus[0], land[2], land[3])
    via_array(cell, land[0] + 0.1, land[1] + 0.1, land[2] - 0.1, land[3] - 0.1)

    # ORIGIN at the lower left corner
    (x0, y0), _ = cell.bounding_box()
    for polygon in cell.polygons:
        polygon.translate(-x0, -y0)
    for label in cell.labels:
        label.origin = (snap(label.origin[0] - x0), snap(label.origin[1] - y0))
    return cell
