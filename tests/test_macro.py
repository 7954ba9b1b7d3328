"""layout/core.py's top cell: its leaves, LEF abstract, own spacing check and the npc round poly contacts."""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import core  # noqa: E402

LEAVES = {"nerlock_ota_fwd": 2, "nerlock_ota_fb": 1, "nerlock_cpair": 1, "nerlock_bias": 1, "nerlock_buf": 1}


@pytest.fixture(scope="module")
def macro(tmp_path_factory):
    lef = tmp_path_factory.mktemp("lef")
    saved = core.LEF
    core.LEF = lef
    try:
        cell = core.draw_nerlock()
    finally:
        core.LEF = saved
    return cell, (lef / "nerlock.lef").read_text()


def test_every_leaf_is_placed(macro):
    cell, _ = macro
    placed = {}
    for reference in cell.references:
        placed[reference.cell.name] = placed.get(reference.cell.name, 0) + 1
    assert placed == LEAVES


def test_ports_are_labelled_on_metal(macro):
    cell, _ = macro
    labels = {label.text: (label.layer, label.texttype) for label in cell.labels}
    assert labels == {"vin": core.TEXT["met4"], "out": core.TEXT["met3"], "iref": core.TEXT["met3"],
                      "vdd": core.TEXT["met5"], "vss": core.TEXT["met5"]}


def test_lef_size_and_pins(macro):
    cell, lef = macro
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0))
    size = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", lef)
    assert size and float(size.group(1)) == pytest.approx(x1, abs=1e-3)
    assert float(size.group(2)) == pytest.approx(y1, abs=1e-3)

    pins = dict(re.findall(r"PIN (\w+)\n(?:.*\n)*?      LAYER (\w+) ;", lef))
    assert pins == {"vin": "met4", "out": "met3", "iref": "met3", "vdd": "met5", "vss": "met5"}

    # every pin reaches the macro's outline
    for port in pins:
        block = lef[lef.index(f"PIN {port}"):lef.index(f"END {port}")]
        rects = [tuple(map(float, r)) for r in re.findall(r"RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)", block)]
        assert any(a <= 1e-3 or b <= 1e-3 or c >= x1 - 1e-3 or d >= y1 - 1e-3 for a, b, c, d in rects), port

    assert lef.count("LAYER met3 ;") >= 3 and "  OBS" in lef


def test_spacing_check_catches_two_nets_too_close():
    top = core.Top("scratch")
    top.wire("met3", 0, 0, 10, 0, "v2")
    top.wire("met3", 0, 0.8, 10, 0.8, "v3")  # 0.4 um apart, over met3's 0.3
    top.check()
    top.wire("met3", 0, 1.4, 10, 1.4, "vin")  # 0.2 um from v3
    with pytest.raises(ValueError, match="too close on met3"):
        top.check()


def test_pad_without_metal_fails():
    cell = core.gdstk.Cell("scratch_leaf")
    core.rect(cell, "met3", 0, 0, 1, 1)
    core.text(cell, "met3", "in", 0.5, 0.5)
    assert core.pads(cell) == {"in": (0, 0, 1, 1)}
    core.text(cell, "met3", "out", 5, 5)
    with pytest.raises(ValueError, match="label out has no met3 pad"):
        core.pads(cell)


def test_npc_encloses_every_poly_contact_by_0p1(macro):
    # licon.15 of the kit's KLayout deck (FEOL group); signoff's drc passed the bank at 0.08 um
    cell, _ = macro
    flat = cell.copy("flat", deep_copy=True).flatten()

    def layer(name):
        number, datatype = core.LAYER[name]
        return [p for p in flat.polygons if (p.layer, p.datatype) == (number, datatype)]

    poly_contacts = core.gdstk.boolean(layer("licon"), layer("poly"), "and")
    assert len(poly_contacts) > 100
    grown = core.gdstk.offset(poly_contacts, 0.1 - 1e-4, join="miter")
    bare = core.gdstk.boolean(grown, layer("npc"), "not")
    where = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[0][1], 3)) for p in bare})
    assert not where, f"{len(where)} places with under 0.1 um of npc round a poly contact, first at {where[:3]}"
