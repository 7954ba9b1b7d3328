"""nerlock.bank and layout/bias.py: the committed bias bank is the generator's output, its netlist
is whole, and the drawing follows the same unit table."""
import collections
import os
import sys

import pytest

from nerlock import bank

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import bias  # noqa: E402

MET3 = (70, 20)
MET3_TEXT = (70, 5)


def test_committed_bank_is_generated():
    with open(os.path.join(ROOT, "cells", "nerlock_bias.spice")) as f:
        committed = f.read()
    assert committed == bank.netlist(), "cells/nerlock_bias.spice is stale: run make bank"


def test_unit_counts_and_strings():
    devices = [line.split() for line in bank.netlist().splitlines() if line[:1] == "x"]
    names = [d[0] for d in devices]
    assert len(names) == len(set(names))

    for tag, units, _ in bank.GROUPS:
        drain = "iref" if tag == "ref" else tag
        cascodes = [d for d in devices if d[0].startswith("xc_") and d[1] == drain]
        assert len(cascodes) == units

    # every inner string node joins exactly two segments
    inner = collections.Counter(n for d in devices for n in d[1:4] if n.startswith("n_"))
    assert inner and set(inner.values()) == {2}


def test_drawn_bank_has_no_wire_load_estimates():
    assert not [line for line in bank.netlist().splitlines() if line[:1] in ("C", "c")]


# PLACEMENT

def placed(ranks):
    count = collections.Counter(tag for pair in ranks for tag in pair if tag)
    return dict(count)


def centroids(ranks):
    rows = bias.half_rows(ranks)
    ys = {}
    for k, (upper, lower) in enumerate(ranks):
        d = rows["ranks"][k] + bias.SEGMENT_W / 2
        for tag, y in ((upper, d), (lower, -d)):
            if tag:
                ys.setdefault(tag, []).append(y)
    return {tag: sum(y) / len(y) for tag, y in ys.items()}


def test_every_unit_is_placed_once():
    assert placed(bias.placement()) == dict(bias.strings())


@pytest.mark.parametrize("t3a, t3b", [(6, 5), (7, 7), (8, 8)])
def test_placement_follows_the_table(monkeypatch, t3a, t3b):
    groups = [(tag, {"t3a": t3a, "t3b": t3b}.get(tag, units), label)
              for tag, units, label in bank.GROUPS]
    monkeypatch.setattr(bank, "GROUPS", groups)
    assert placed(bias.placement())["t3a"] == t3a
    assert placed(bias.placement())["t3b"] == t3b
    assert sum(line.startswith("xc_t3a") for line in bank.netlist().splitlines()) == t3a
    labels = {label.text for label in bias.draw_bias().get_labels()}
    assert labels == set(bank.PORTS.split())


def test_ports_share_the_centre():
    ranks = bias.placement()
    centre = centroids(ranks)
    counts = dict(bias.strings())
    for tag, units in counts.items():
        if units % 2 == 0:
            assert centre[tag] == pytest.approx(0, abs=1e-9)
    for side_a, side_b in (("t1a", "t1b"), ("t2a", "t2b"), ("t3a", "t3b")):
        assert centre[side_a] == pytest.approx(-centre[side_b], abs=1e-9)
        assert 0 < abs(centre[side_a]) < 1.5
    assert abs(centre["ref"]) < 0.5
    assert ranks[0][0] == "ref"


def test_a_port_missing_from_the_top_edge_fails(monkeypatch):
    monkeypatch.setattr(bank, "GROUPS", bank.GROUPS + [("t4a", 5, "A4 tail side a")])
    with pytest.raises(AssertionError):
        bias.cascode_order()


# INTERFACE FOR THE TOP CELL

@pytest.fixture(scope="module")
def cell():
    return bias.draw_bias()


def pads(cell):
    """Each met3 label with the met3 polygon's box around it."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=MET3[0], datatype=MET3[1])]
    found = {}
    for label in cell.get_labels(layer=MET3_TEXT[0], texttype=MET3_TEXT[1]):
        x, y = label.origin
        inside = [b for b in boxes if b[0][0] <= x <= b[1][0] and b[0][1] <= y <= b[1][1]]
        assert len(inside) == 1, f"{label.text} is on no single met3 pad"
        found[label.text] = inside[0]
    return found, boxes


def test_ports_on_met3_pads_at_the_edges(cell):
    (left, bottom), (right, top) = cell.bounding_box()
    found, boxes = pads(cell)
    assert sorted(found) == sorted(bank.PORTS.split())
    assert len(boxes) == len(found), "met3 other than the pads"

    for net, ((x0, y0), (x1, y1)) in found.items():
        assert x1 - x0 >= 1.0 and y1 - y0 >= 1.0, net
        if net in bias.TOP_PORTS:
            assert y1 == pytest.approx(top), net
        elif net == "iref":
            assert x0 == pytest.approx(left)
        else:
            assert x1 == pytest.approx(right) and y1 - y0 >= 2.0, net

    order = sorted(bias.TOP_PORTS, key=lambda net: found[net][0][0])
    assert order == bias.TOP_PORTS
    for a, b in zip(order, order[1:]):
        assert found[b][0][0] - found[a][1][0] >= 2.0, (a, b)

    # no met3 within 1 um of a pad
    items = list(found.values())
    for i, (a0, a1) in enumerate(items):
        for b0, b1 in items[i + 1:]:
            gap = max(b0[0] - a1[0], a0[0] - b1[0], b0[1] - a1[1], a0[1] - b1[1])
            assert gap >= 1.0


def test_nothing_on_met4_or_above(cell):
    layers = {(p.layer, p.datatype) for p in cell.get_polygons()}
    assert layers and not layers & {(70, 44), (71, 20), (71, 44), (72, 20), (89, 44)}


def test_bank_fits_under_three_amplifiers(cell):
    (left, _), (right, _) = cell.bounding_box()
    assert right - left <= 150
