import sys
from pathlib import Path

import gdstk

GRID = 0.005
OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds"

# LAYERS
MET3 = (70, 20)
MET3_TEXT = (70, 5)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)
MET4_TEXT = (71, 5)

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


def snap(value):
    return round(value / GRID) * GRID


# PRIMITIVES
def box(cell, layer, x0, y0, x1, y1):
    corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
    corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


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
            box(cell, VIA3, x, y, x + VIA_SIZE, y + VIA_SIZE)


def mim_unit(cell, x, y, side, reach):
    # Via3 and met4 cover only a small contact at the wired side, because Magic
    # counts met4 over capm as met4 over the met3 plate (84 aF/um2).
    box(cell, CAPM, x, y, x + UNIT, y + UNIT)
    half = CONTACT_WIDTH / 2
    inner = VIA_INSET + CONTACT_DEPTH
    if side in ("top", "bottom"):
        centre = x + UNIT / 2
        edge, sign = (y + UNIT, 1) if side == "top" else (y, -1)
        via_array(cell, centre - half, edge - sign * VIA_INSET, centre + half, edge - sign * inner)
        box(cell, MET4, centre - half - VIA_ENCLOSURE, edge - sign * (inner + VIA_ENCLOSURE),
            centre + half + VIA_ENCLOSURE, edge + sign * reach)
    else:
        centre = y + UNIT / 2
        edge, sign = (x + UNIT, 1) if side == "right" else (x, -1)
        via_array(cell, edge - sign * VIA_INSET, centre - half, edge - sign * inner, centre + half)
        box(cell, MET4, edge - sign * (inner + VIA_ENCLOSURE), centre - half - VIA_ENCLOSURE,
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


# DRAW CPAIR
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
    box(cell, MET3, -MARGIN, -MARGIN, width + MARGIN, height + MARGIN)
    label(cell, MET3_TEXT, "vss", width / 2, -MARGIN / 2)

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
            box(cell, MET4, outer, channel_y(index) - half, inner, channel_y(index) + half)
        spine_top = channel_y(channels[0]) + half
        spine_bottom = channel_y(channels[-1]) - half
        spine_inner = outer + BUS_WIDTH if net == "c1" else outer - BUS_WIDTH
        box(cell, MET4, outer, spine_bottom, spine_inner, spine_top)
        label(cell, MET4_TEXT, net, (outer + spine_inner) / 2, (spine_top + spine_bottom) / 2)

    return cell


def main():
    cells = {
        "nerlock_cpair": draw_cpair,
    }
    names = sys.argv[1:] or list(cells)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cells[name]())
        library.write_gds(OUTPUT / f"{name}.gds")


if __name__ == "__main__":
    main()
