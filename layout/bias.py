"""The bias bank nerlock_bias, drawn from the unit table that nerlock/bank.py types out."""
import sys
from pathlib import Path

import gdstk

from core import CAP, CONTACT, END, GAP, IMPLANT, PITCH, STUB, TAP, TRACK, VIA1, VIA2, fit, rect, snap, text

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nerlock import bank  # noqa: E402


def size(device):
    fields = dict(field.split("=") for field in device.split()[1:])
    return float(fields["W"]), float(fields["L"])


SEGMENT_W, SEGMENT_L = size(bank.SEGMENT)
CASCODE_W, CASCODE_L = size(bank.CASCODE)
PFET_W, PFET_L = size(bank.PFET)

# TOP EDGE, LEFT TO RIGHT (the top cell places A1, A3, A2 and the buffer above in this order)
TOP_PORTS = ["t1a", "r1", "t1b", "t3a", "r3", "t3b", "t2a", "r2", "t2b", "ib"]

# RULES
DIFF_SPACE = 0.28  # between strings
SLOT = 0.64  # diffusion gap around a row of poly contacts, 0.235 to each side
POLY_SPACE = 0.25
CUT_SPACE = {"nfet": 0.19, "pfet": 0.235}  # poly contact to diffusion
TAP_SPACE = 0.3  # poly or diffusion to a tap
TAP_GAP = 0.4  # diffusion to the cascode and pfet tap strips, implants apart
COLUMN_GAP = 0.3  # between device columns
BUS_GAP = 0.5  # string end to the vss bus, implants apart
TRACK_START = 1.0  # string start to the first left track
CHANNEL_MARGIN = 1.0
PAD = 1.2  # signal pad side
SUPPLY_PAD = 2.4  # vdd and vss pad side
PAD_MARGIN = 0.5  # pads beyond every other shape
SUPPLY_DEPTH = 1.5  # supply pads beyond every other shape
BAND_MARGIN = 0.3  # band contacts clear of the drain and source bars
VIA_PAD = 0.25  # half side of a met2 landing for a via1 and via2 stack


def reach(kind):
    """Poly beyond diffusion to hold a poly contact."""
    return CUT_SPACE[kind] + CONTACT + 0.05


# PLACEMENT

def strings():
    """Unit strings by tag: the GROUPS table, then the feeder and the cascode replica."""
    return [(tag, units) for tag, units, _ in bank.GROUPS] + [("fd", 1), ("vb", 1)]


def placement():
    """Ranks from the middle tap outward, each (upper string, lower string), None for an empty place.

    Pairs of one tag sit at mirrored ranks, so each port's centroid is the array's. The odd units
    share mirrored ranks two by two: the reference's innermost, then the others next to the
    reference's pairs, and a place left over goes to the outermost rank."""
    counts = dict(strings())
    odd = [tag for tag, units in strings() if units % 2 and tag != "ref"]
    inner, singles = [], []
    if counts["ref"] % 2:
        inner.append(("ref", odd.pop() if odd else None))
    inner += [("ref", "ref")] * (counts["ref"] // 2)
    while odd:
        singles.append((odd.pop(0), odd.pop(0) if odd else None))
    outer = [pair for pair in singles if None in pair]
    singles = [pair for pair in singles if None not in pair]

    # remaining pairs round-robin in table order: A1 and A2 interleave, each amplifier's sides adjoin
    left = {tag: units // 2 for tag, units in strings() if tag != "ref"}
    spread = []
    while any(left.values()):
        for tag in left:
            if left[tag]:
                spread.append((tag, tag))
                left[tag] -= 1
    return inner + singles + spread + outer


def top_net(tag):
    return {"ref": "s_ref", "fd": "pg", "vb": "y"}.get(tag, f"s_{tag}")


def cascode_order():
    counts = dict(strings())
    assert sorted(TOP_PORTS) == sorted(tag for tag, _, _ in bank.GROUPS if tag != "ref")
    return [tag for tag in ["ref"] + TOP_PORTS + ["vb"] for _ in range(counts[tag])]


# SMALL SHAPES

def contact(cell, x, y, mcon):
    rect(cell, "licon", x, y, x + CONTACT, y + CONTACT)
    if mcon:
        rect(cell, "mcon", x, y, x + CONTACT, y + CONTACT)


def contact_row(cell, x0, x1, y, margin, mcon):
    """Contacts centred along [x0, x1] with their bottom at y; li over them, 0.08 beyond the ends."""
    count, offset = fit(x1 - x0, margin)
    first = x0 + offset
    last = first + (count - 1) * PITCH + CONTACT
    for i in range(count):
        contact(cell, first + i * PITCH, y, mcon)
    rect(cell, "li", first - 0.08, y, last + 0.08, y + CONTACT)
    return first, last


def npc_round(cell, x0, y0, x1, y1):
    """NPC 0.1 beyond a block of poly contacts (licon.15)."""
    rect(cell, "npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def contact_column(cell, x, y0, y1, margin, mcon):
    count, offset = fit(y1 - y0, margin)
    first = y0 + offset
    last = first + (count - 1) * PITCH + CONTACT
    for i in range(count):
        contact(cell, x, first + i * PITCH, mcon)
    rect(cell, "li", x, first - 0.08, x + CONTACT, last + 0.08)
    return first, last


def via1(cell, x, y):
    rect(cell, "via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)


def via_stack(cell, x, y):
    """via1 and via2 stacked on a met2 landing."""
    via1(cell, x, y)
    rect(cell, "met2", x - VIA_PAD, y - VIA_PAD, x + VIA_PAD, y + VIA_PAD)
    rect(cell, "via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)


def via_field(cell, x0, y0, x1, y1):
    """Arrays of via1 and via2 over a supply pad's met1, met2 and met3."""
    for layer, side, pitch in (("via1", VIA1, 0.4), ("via2", VIA2, 0.5)):
        columns = int((x1 - x0 - 0.4 - side) / pitch) + 1
        rows = int((y1 - y0 - 0.4 - side) / pitch) + 1
        left = (x0 + x1 - (columns - 1) * pitch - side) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - side) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                rect(cell, layer, x, y, x + side, y + side)


def tap_strip(cell, x0, y0, x1, y1, kind, metal):
    """A tap strip contacted along its length; li over it, met1 too when metal is set."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    rect(cell, "li", x0, y0, x1, y1)
    inset = (min(x1 - x0, y1 - y0) - CONTACT) / 2
    if x1 - x0 > y1 - y0:
        count, offset = fit(x1 - x0, inset)
        cuts = [(x0 + offset + i * PITCH, y0 + inset) for i in range(count)]
    else:
        count, offset = fit(y1 - y0, inset)
        cuts = [(x0 + inset, y0 + offset + i * PITCH) for i in range(count)]
    for x, y in cuts:
        contact(cell, x, y, metal)
    if metal:
        rect(cell, "met1", x0, y0, x1, y1)


# DEVICE COLUMNS

def column_row(cell, x0, y0, width, length, count, kind, upper_mcon=True):
    """A row of count device columns under one gate band, a tied-off dummy column at each end.

    The diffusion runs up, so W is a column's width and L the band's height. Each end of the band
    carries a column of poly contacts, each dummy its own poly with a contact on its outer side.
    Returns the places that the caller wires: columns, contact rows, band ends and dummies' li."""
    pitch = width + COLUMN_GAP
    band = (y0 + END, y0 + END + length)
    below, above = band[0] - 0.08 - CONTACT, band[1] + 0.08
    top = band[1] + END
    implant = "nsdm" if kind == "nfet" else "psdm"

    space, extension = CUT_SPACE[kind], reach(kind)
    dummy_left = x0 + extension
    first = dummy_left + width + CAP + POLY_SPACE + extension
    columns = [snap(first + i * pitch) for i in range(count)]
    last = columns[-1] + width
    dummy_right = last + extension + POLY_SPACE + CAP

    # active columns and their contact rows
    for x in columns:
        rect(cell, "diff", x, y0, x + width, top)
        contact_row(cell, x, x + width, below, 0.06, True)
        contact_row(cell, x, x + width, above, 0.06, upper_mcon)

    # gate band, contacted at both ends
    rect(cell, "poly", first - extension, band[0], last + extension, band[1])
    ends = []
    for x in (first - space - CONTACT, last + space):
        low, high = contact_column(cell, x, band[0], band[1], BAND_MARGIN, True)
        npc_round(cell, x, low, x + CONTACT, high)
        rect(cell, "met1", x + CONTACT / 2 - STUB / 2, low - 0.06, x + CONTACT / 2 + STUB / 2, high + 0.06)
        ends.append(x + CONTACT / 2)

    # dummies: gate, both sides and bulk on the rail, joined by li
    dummies = []
    for x, poly_x0, poly_x1, cut_x in (
            (dummy_left, x0, dummy_left + width + CAP, x0 + 0.05),
            (dummy_right, dummy_right - CAP, dummy_right + width + extension, dummy_right + width + space)):
        rect(cell, "diff", x, y0, x + width, top)
        rect(cell, "poly", poly_x0, band[0], poly_x1, band[1])
        for y in (below, above):
            contact_row(cell, x, x + width, y, 0.06, False)
        low, high = contact_column(cell, cut_x, band[0], band[1], BAND_MARGIN, False)
        npc_round(cell, cut_x, low, cut_x + CONTACT, high)
        li_x0 = min(cut_x, x + 0.115)
        li_x1 = max(cut_x + CONTACT, x + width - 0.115)
        dummies.append((li_x0, li_x1))

    rect(cell, implant, dummy_left - IMPLANT, y0 - IMPLANT, dummy_right + width + IMPLANT, top + IMPLANT)
    return {"columns": columns, "below": below, "above": above, "band": band, "top": top,
            "ends": ends, "dummies": dummies, "right": dummy_right + width + extension}


# STRING ARRAY

def half_rows(ranks):
    """Distances from the middle tap's centre line for one half of the array."""
    d = TAP / 2 + TAP_SPACE + reach("nfet")
    rows = {"inner_dummy": d}
    d += SEGMENT_W + CAP + POLY_SPACE + CAP
    rows["plate_low"] = d - CAP
    slot_after = len(ranks) // 2 - 1
    rows["ranks"] = []
    for k in range(len(ranks)):
        rows["ranks"].append(d)
        d += SEGMENT_W
        if k == slot_after:
            rows["slot"] = d + (SLOT - CONTACT) / 2
            d += SLOT
        elif k < len(ranks) - 1:
            d += DIFF_SPACE
    rows["plate_high"] = d + CAP
    d += CAP + POLY_SPACE + CAP
    rows["outer_dummy"] = d
    d += SEGMENT_W + reach("nfet") + TAP_SPACE
    rows["outer_tap"] = d
    rows["height"] = d + TAP
    return rows


def draw_bias():
    cell = gdstk.Cell("nerlock_bias")
    ranks = placement()
    rows = half_rows(ranks)
    height = rows["height"]
    plates = [snap(END + k * (SEGMENT_L + GAP)) for k in range(bank.SEGMENTS)]
    length = snap(2 * END + bank.SEGMENTS * SEGMENT_L + (bank.SEGMENTS - 1) * GAP)
    bus = (length + BUS_GAP, length + BUS_GAP + TAP)
    end_left = END - 0.08 - CONTACT
    end_right = length - END + 0.08

    # left tracks: the one nearest the strings turns lowest into the channel, so no met2 crosses
    channel = ["pg", "y"] + [top_net(tag) for tag in reversed(dict.fromkeys(cascode_order()))
                             if tag != "vb"]
    track_x = {net: -(TRACK_START + i * TRACK) for i, net in enumerate(channel)}
    iref_x = -(TRACK_START + len(channel) * TRACK)
    channel_y = {net: height + CHANNEL_MARGIN + i * TRACK for i, net in enumerate(channel)}
    track_low = {}

    def span(d0, d1, side):
        return (d0, d1) if side > 0 else (-d1, -d0)

    # strings, upper half and its mirror
    slot_ys = []
    for side in (1, -1):
        for k, pair in enumerate(ranks):
            tag = pair[0] if side > 0 else pair[1]
            if tag is None:
                continue
            y0, y1 = span(rows["ranks"][k], rows["ranks"][k] + SEGMENT_W, side)
            centre = (y0 + y1) / 2
            cut = centre - CONTACT / 2
            rect(cell, "diff", 0, y0, length, y1)

            # top end to its left track
            net = top_net(tag)
            contact(cell, end_left, cut, True)
            rect(cell, "li", end_left, cut - 0.12, end_left + CONTACT, cut + CONTACT + 0.12)
            rect(cell, "met1", track_x[net] - 0.2, centre - STUB / 2, end_left + CONTACT + 0.06, centre + STUB / 2)
            via1(cell, track_x[net], centre)
            track_low[net] = min(track_low.get(net, centre), centre)

            # bottom end to the vss bus
            contact(cell, end_right, cut, False)
            rect(cell, "li", end_right - 0.08, cut, bus[0] + TAP / 2, cut + CONTACT)

        # gate plates on iref
        y0, y1 = span(rows["plate_low"], rows["plate_high"], side)
        for x in plates:
            rect(cell, "poly", x, y0, x + SEGMENT_L, y1)

        # poly contact slot, out to the iref track
        y, _ = span(rows["slot"], rows["slot"] + CONTACT, side)
        cuts = [contact_row(cell, x, x + SEGMENT_L, y, 0.08, True) for x in plates]
        npc_round(cell, cuts[0][0], y, cuts[-1][1], y + CONTACT)
        rect(cell, "met1", iref_x - 0.2, y + CONTACT / 2 - STUB / 2, plates[-1] + SEGMENT_L, y + CONTACT / 2 + STUB / 2)
        via1(cell, iref_x, y + CONTACT / 2)
        slot_ys.append(y + CONTACT / 2)

        # dummy strings, each segment shorted, own gates on vss, li out to the tap strip
        for key, toward_tap in (("inner_dummy", -1), ("outer_dummy", 1)):
            d0 = rows[key]
            y0, y1 = span(d0, d0 + SEGMENT_W, side)
            rect(cell, "diff", 0, y0, length, y1)
            cut = (y0 + y1) / 2 - CONTACT / 2
            for x in [end_left, end_right] + [x + SEGMENT_L + (GAP - CONTACT) / 2 for x in plates[:-1]]:
                contact(cell, x, cut, False)
            extension = reach("nfet")
            if toward_tap * side > 0:
                poly = (y0 - CAP, y1 + extension)
                poly_cut = y1 + CUT_SPACE["nfet"]
                tap_edge = y1 + extension + TAP_SPACE
                li = (cut, tap_edge + 0.1)
            else:
                poly = (y0 - extension, y1 + CAP)
                poly_cut = y0 - CUT_SPACE["nfet"] - CONTACT
                tap_edge = y0 - extension - TAP_SPACE
                li = (tap_edge - 0.1, cut + CONTACT)
            cuts = []
            for x in plates:
                rect(cell, "poly", x, poly[0], x + SEGMENT_L, poly[1])
                cuts.append(contact_row(cell, x, x + SEGMENT_L, poly_cut, 0.08, False))
            npc_round(cell, cuts[0][0], poly_cut, cuts[-1][1], poly_cut + CONTACT)
            rect(cell, "li", end_left - 0.08, li[0], bus[0] + TAP / 2, li[1])

        # implant over the half's strings
        y0, y1 = span(rows["inner_dummy"], rows["outer_dummy"] + SEGMENT_W, side)
        rect(cell, "nsdm", -IMPLANT, y0 - IMPLANT, length + IMPLANT, y1 + IMPLANT)

    # tap strips and the vss bus
    for y0, y1 in ((-TAP / 2, TAP / 2), (rows["outer_tap"], height), (-height, -rows["outer_tap"])):
        tap_strip(cell, 0, y0, bus[0], y1, "p", False)
    tap_strip(cell, bus[0], -height, bus[1], height, "p", True)

    # channel and left tracks
    for net in channel:
        rect(cell, "met2", track_x[net] - STUB / 2, track_low[net] - 0.2, track_x[net] + STUB / 2,
             channel_y[net] + STUB / 2)
    channel_top = max(channel_y.values()) + STUB / 2

    # cascodes, one row on a shared vc band
    order = cascode_order()
    row_tap = channel_top + 0.5
    row = column_row(cell, 0, row_tap + TAP + TAP_GAP, CASCODE_W, CASCODE_L, len(order), "nfet")
    tap_strip(cell, 0, row_tap, row["right"], row_tap + TAP, "p", False)
    for li_x0, li_x1 in row["dummies"]:
        rect(cell, "li", li_x0, row_tap, li_x1, row["above"] + CONTACT)
    band_y = sum(row["band"]) / 2
    for x in row["ends"]:
        via1(cell, x, band_y)

    drain_y = row["above"] + CONTACT / 2
    source_y = row["below"] + CONTACT / 2
    groups = {}
    for x, tag in zip(row["columns"], order):
        groups.setdefault(tag, []).append(x)
    outputs = {}
    for tag, xs in groups.items():
        x0, x1 = xs[0] + 0.135, xs[-1] + CASCODE_W - 0.135
        centre = snap((xs[0] + xs[-1] + CASCODE_W) / 2)
        rect(cell, "met1", x0, drain_y - STUB / 2, x1, drain_y + STUB / 2)
        rect(cell, "met1", x0, source_y - STUB / 2, x1, source_y + STUB / 2)

        # source down to its channel line
        net = top_net(tag)
        rect(cell, "met1", centre - STUB / 2, channel_y[net] - STUB / 2, centre + STUB / 2, source_y)
        via1(cell, centre, channel_y[net])
        rect(cell, "met2", track_x[net] - STUB / 2, channel_y[net] - STUB / 2, centre + 0.2, channel_y[net] + STUB / 2)

        # drain to iref, vc or a top pad
        if tag == "ref":
            rect(cell, "met1", iref_x - 0.2, drain_y - STUB / 2, x0, drain_y + STUB / 2)
            via1(cell, iref_x, drain_y)
        elif tag == "vb":
            via1(cell, centre, drain_y)
            rect(cell, "met2", centre - STUB / 2, band_y - STUB / 2, centre + STUB / 2, drain_y + STUB / 2)
        else:
            via_stack(cell, centre, drain_y)
            outputs[tag] = (centre, drain_y)

    # iref track from the lower slot to the reference's drains
    rect(cell, "met2", iref_x - STUB / 2, min(slot_ys) - 0.2, iref_x + STUB / 2, drain_y + 0.2)

    # pfet diode and mirror, interleaved, in one nwell right of the cascodes
    mirror = bank.PFET_MIRROR
    diode = bank.PFET_DIODE
    drains = sorted([((i + 0.5) / diode, "pg") for i in range(diode)] +
                    [((i + 0.5) / mirror, "vc") for i in range(mirror)])
    vc_x = row["right"] + 1.0
    pfet_line = {"pg": channel_y["pg"], "vc": channel_y["pg"] + TRACK}
    pfets = column_row(cell, vc_x + 1.0, pfet_line["vc"] + STUB / 2 + 0.6, PFET_W, PFET_L, len(drains), "pfet",
                       upper_mcon=False)
    ntap = pfets["top"] + TAP_GAP
    tap_strip(cell, pfets["dummies"][0][0], ntap, pfets["right"], ntap + TAP, "n", True)
    for li_x0, li_x1 in pfets["dummies"]:
        rect(cell, "li", li_x0, pfets["below"], li_x1, ntap + 0.1)
    for x, (_, net) in zip(pfets["columns"], drains):
        rect(cell, "li", x + 0.115, pfets["above"], x + PFET_W - 0.115, ntap + 0.1)
        centre = x + PFET_W / 2
        rect(cell, "met1", x + 0.175, pfets["below"] - 0.075, x + PFET_W - 0.175, pfets["below"] + CONTACT + 0.075)
        rect(cell, "met1", centre - STUB / 2, pfet_line[net] - STUB / 2, centre + STUB / 2, pfets["below"] + CONTACT)
        via1(cell, centre, pfet_line[net])
    for x in pfets["ends"]:
        rect(cell, "met1", x - STUB / 2, pfet_line["pg"] - STUB / 2, x + STUB / 2, sum(pfets["band"]) / 2)
        via1(cell, x, pfet_line["pg"])
    rect(cell, "nwell", pfets["dummies"][0][0] - 0.4, pfets["below"] - 0.5, pfets["right"] + 0.2, ntap + TAP + 0.3)

    # vc from the band to the mirror's drains, pg from the channel to the diode's
    rect(cell, "met2", row["ends"][0] - 0.2, band_y - STUB / 2, vc_x + STUB / 2, band_y + STUB / 2)
    rect(cell, "met2", vc_x - STUB / 2, pfet_line["vc"] - STUB / 2, vc_x + STUB / 2, band_y + STUB / 2)
    rect(cell, "met2", vc_x - STUB / 2, pfet_line["vc"] - STUB / 2, pfets["right"], pfet_line["vc"] + STUB / 2)
    rect(cell, "met2", track_x["pg"] - STUB / 2, channel_y["pg"] - STUB / 2, pfets["right"],
         channel_y["pg"] + STUB / 2)

    # PADS
    box = cell.bounding_box()
    right = box[1][0] + SUPPLY_DEPTH
    for net, (y, x0) in {"vss": (0.0, bus[0]), "vdd": (ntap + TAP / 2, pfets["right"] - 0.3)}.items():
        y0, y1 = y - SUPPLY_PAD / 2, y + SUPPLY_PAD / 2
        for layer in ("met1", "met2", "met3"):
            rect(cell, layer, x0, y0, right, y1)
        via_field(cell, x0, y0, right, y1)
        label(cell, net, (x0 + right) / 2, y)

    box = cell.bounding_box()
    left = box[0][0] - PAD_MARGIN
    y = snap((channel_top + drain_y) / 2)
    rect(cell, "met2", iref_x - STUB / 2, y - VIA_PAD, iref_x + STUB / 2, y + VIA_PAD)
    rect(cell, "via2", iref_x - VIA2 / 2, y - VIA2 / 2, iref_x + VIA2 / 2, y + VIA2 / 2)
    rect(cell, "met3", left, y - PAD / 2, iref_x + 0.3, y + PAD / 2)
    label(cell, "iref", (left + iref_x) / 2, y)

    top = cell.bounding_box()[1][1] + PAD_MARGIN
    for tag, (x, y) in outputs.items():
        rect(cell, "met3", x - PAD / 2, y - 0.3, x + PAD / 2, top)
        label(cell, tag, x, top - PAD / 2)
    return cell


def label(cell, net, x, y):
    text(cell, "met3", net, x, y)
