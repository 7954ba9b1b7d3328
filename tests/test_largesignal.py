"""Tests of nerlock.largesignal: a linear section decays as its biquad, the classic section
cycles, Nerlock's ratio decays, and curves or decks that are missing or garbled fail."""
import math
import os

import numpy as np
import pytest

from nerlock import largesignal as L
from nerlock import model as M

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP_DECK = os.path.join(ROOT, "benches", "step.sp")
G = 0.53e-6
C = 8.5e-12
VDD = 1.8
VCM = 1.0
VID = np.arange(-0.8, 0.8 + 1e-9, 0.005)


def tanh_section(vl1, vl3, ratio=1.75, g_out=0.0):
    """A1, A2 of G and range vl1, A3 of ratio G and range vl3, equal C."""
    curves = {"a1": (VID, G * vl1 * np.tanh(VID / vl1)), "a2": (VID, G * vl1 * np.tanh(VID / vl1)),
              "a3": (VID, ratio * G * vl3 * np.tanh(VID / vl3))}
    return L.Section(C, C, curves, {"a1": g_out, "a2": g_out, "a3": ratio * g_out}, 1.0, VCM)


def bench_source():
    return L.step_source(open(STEP_DECK).read(), VDD)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_linear_section_decays_as_its_biquad():
    # I = G vd, G3 = 1.75 G: w0 = G/C, Q = 4, envelope exp(-w0 t / (2Q)), ringing at w0 sqrt(1 - 1/(4Q^2))
    curves = {k: (VID, r * G * VID) for k, r in (("a1", 1.0), ("a2", 1.0), ("a3", 1.75))}
    section = L.Section(C, C, curves, {"a1": 0.0, "a2": 0.0, "a3": 0.0}, 1.0, VCM)
    source = (np.array([0.0, 1e-4, 1.01e-4, 1e-3]), np.array([VCM, VCM, VCM + 0.02, VCM + 0.02]))
    t, _, v3 = L.simulate(section, source, 0.0, 1e-3, VDD)
    x = v3 - (VCM + 0.02)
    peaks = [i for i in range(1, len(x) - 1) if t[i] > 1.1e-4 and abs(x[i]) >= abs(x[i - 1]) and abs(x[i]) > abs(x[i + 1])]
    tp, ap = t[peaks], np.abs(x[peaks])
    keep = ap > 1e-3 * ap[0]
    sigma = -np.polyfit(tp[keep], np.log(ap[keep]), 1)[0]
    w0, q = G / C, 4.0
    assert sigma == pytest.approx(w0 / (2 * q), rel=0.02)
    half_period = np.mean(np.diff(tp[keep]))
    assert math.pi / half_period == pytest.approx(w0 * math.sqrt(1 - 1 / (4 * q * q)), rel=0.01)


def test_output_conductance_damps():
    # g_o on both nodes adds (g1 + g3)/C1 + g2/C2 to 2 sigma
    g_out = 0.02 * G
    curves = {k: (VID, r * G * VID) for k, r in (("a1", 1.0), ("a2", 1.0), ("a3", 1.75))}
    section = L.Section(C, C, curves, {"a1": g_out, "a2": g_out, "a3": g_out}, 1.0, VCM)
    source = (np.array([0.0, 1e-4, 1.01e-4, 1e-3]), np.array([VCM, VCM, VCM + 0.02, VCM + 0.02]))
    t, _, v3 = L.simulate(section, source, 0.0, 1e-3, VDD)
    final = v3[-1]
    x = v3 - final
    peaks = [i for i in range(1, len(x) - 1) if t[i] > 1.1e-4 and abs(x[i]) >= abs(x[i - 1]) and abs(x[i]) > abs(x[i + 1])]
    tp, ap = t[peaks], np.abs(x[peaks])
    keep = ap > 1e-3 * ap[0]
    sigma = -np.polyfit(tp[keep], np.log(ap[keep]), 1)[0]
    assert sigma == pytest.approx((0.25 * G + 3 * g_out) / (2 * C), rel=0.03)


def test_classic_section_cycles():
    # alpha = a = 0.875 with sharp curves (VL 0.1 V, near Mead's slewing): the cycle holds to the end
    ring, cycle, settle = L.ringing(tanh_section(0.1, 0.1), bench_source(), VDD)
    assert cycle == 1.0
    assert ring > 1000.0
    assert settle == pytest.approx(3.0, abs=0.01)


def test_nerlock_ratio_decays():
    # the same sharp A1, A3's range 2.3 times narrower: a = 0.875/2.3 = 0.38
    ring, cycle, settle = L.ringing(tanh_section(0.1, 0.1 / 2.3), bench_source(), VDD)
    assert cycle == 0.0
    assert ring < 0.1 * L.RING_LIMIT_MV
    assert settle < 1.0
    ring, cycle, _ = L.ringing(tanh_section(0.3, 0.3 / 2.3, g_out=7e-9), bench_source(), VDD)
    assert cycle == 0.0


def test_nodes_stay_between_the_rails():
    t, v2, v3 = L.simulate(tanh_section(0.1, 0.1), bench_source(), 1e-3, 10e-3, VDD)
    for v in (v2, v3):
        assert v.min() > -1e-3 and v.max() < VDD + 1e-3
        assert v.max() > VDD - 0.1 and v.min() < 0.1


# ---------------------------------------------------------------------------
# The step bench's source
# ---------------------------------------------------------------------------

def test_step_source_is_the_benchs():
    t, v = bench_source()
    at = lambda x: float(np.interp(x, t, v))   # noqa: E731
    assert at(0.5e-3) == pytest.approx(VCM)
    assert at(1.2e-3) == pytest.approx(0.0)
    assert at(1.7e-3) == pytest.approx(VDD)
    assert at(3e-3) == pytest.approx(VCM)
    assert at(6.2e-3) == pytest.approx(VDD)
    assert at(6.7e-3) == pytest.approx(0.0)
    assert at(9e-3) == pytest.approx(VCM)
    assert np.isclose(t, 1.001e-3, rtol=1e-9).any() and np.isclose(t, 6.501e-3, rtol=1e-9).any()


@pytest.mark.parametrize("deck", [
    "title\nrs src vin 50k\n",
    "title\nvsrc src 0 pwl(0 0 1m {vcx})\n",
    "title\n.param vcm=1.0\nvsrc src 0 pwl(0 0 1q {vcm})\n",
    "title\n.param vcm=1.0\nvsrc src 0 pwl(0 0 1m\n",
    "title\n.param vcm=1.0\nvsrc src 0 pwl(0 0 1m {vcm} 0.5m 0)\n",
    "title\n.param vcm=1.0\nvsrc src 0 pwl(0 0 1m)\n",
])
def test_garbled_step_source_fails(deck):
    with pytest.raises(L.LargeSignalError):
        L.step_source(deck, VDD)


# ---------------------------------------------------------------------------
# Missing or garbled curves
# ---------------------------------------------------------------------------

def garble(kind):
    s = tanh_section(0.3, 0.13)
    vid, iout = s.curves["a2"]
    if kind == "nan":
        iout = iout.copy()
        iout[40] = np.nan
    elif kind == "short":
        vid, iout = vid[::20], iout[::20]
    elif kind == "lengths":
        iout = iout[:-1]
    elif kind == "one_side":
        vid, iout = vid[vid > 0], iout[vid > 0]
    elif kind == "sign":
        iout = -iout
    elif kind == "repeat":
        vid = vid.copy()
        vid[10] = vid[11]
    elif kind == "text":
        iout = ["x"] * len(vid)
    elif kind == "missing":
        del s.curves["a2"]
        return s
    s.curves["a2"] = (vid, iout)
    return s


@pytest.mark.parametrize("kind", ["nan", "short", "lengths", "one_side", "sign", "repeat", "text", "missing"])
def test_garbled_curve_fails(kind):
    with pytest.raises(L.LargeSignalError):
        L.ringing(garble(kind), bench_source(), VDD)


@pytest.mark.parametrize("g", [None, math.nan])
def test_missing_output_conductance_fails(g):
    s = tanh_section(0.3, 0.13)
    if g is None:
        del s.g_out["a3"]
    else:
        s.g_out["a3"] = g
    with pytest.raises(L.LargeSignalError):
        L.ringing(s, bench_source(), VDD)


def test_curve_that_is_not_a_pair_fails():
    s = tanh_section(0.3, 0.13)
    s.curves["a1"] = (VID,)
    with pytest.raises(L.LargeSignalError):
        L.ringing(s, bench_source(), VDD)


# ---------------------------------------------------------------------------
# From the model's blocks
# ---------------------------------------------------------------------------

def blocks(vl1=0.3, vl3=0.13, g_out=7e-9, c_in=0.1e-12):
    w = 2 * math.pi * M.F_BLOCK
    amps = {}
    for k, ratio, vl in (("a1", 1.0, vl1), ("a2", 1.0, vl1), ("a3", 1.75, vl3)):
        y = {(i, j): 0j for i in M.PORTS for j in M.PORTS}
        y[("o", "p")], y[("o", "n")] = ratio * G, -ratio * G
        y[("o", "o")] = -complex(g_out, 0.0)
        y[("p", "p")] = y[("n", "n")] = complex(0.0, w * c_in)
        f = np.logspace(math.log10(50), math.log10(200e3), 50)
        amps[k] = M.Amplifier(y, VID, ratio * G * vl * np.tanh(VID / vl), 0.0, f, np.full_like(f, 1e-30))
    f = np.logspace(math.log10(50), math.log10(200e3), 50)
    return M.Blocks(amps, C, C, 0.99 + 0j, complex(0.0, w * c_in), f, np.full_like(f, 1e-30),
                    wire_v2=20e-15, wire_v3=20e-15)


def test_section_from_blocks():
    s = L.from_blocks(blocks(), M.F_BLOCK, VCM)
    # v2: C1, the wire, A1's inn, A2's inp, A3's inp; v3: C2, the wire, A2's inn, A3's inn, the buffer
    assert s.c1 == pytest.approx(C + 20e-15 + 3 * 0.1e-12, rel=1e-9)
    assert s.c2 == pytest.approx(C + 20e-15 + 3 * 0.1e-12, rel=1e-9)
    assert s.g_out == pytest.approx({"a1": 7e-9, "a2": 7e-9, "a3": 7e-9})
    assert s.buf_gain == pytest.approx(0.99)
    p = L.plain(s)
    assert np.allclose(p.curves["a3"][1], 1.75 * s.curves["a1"][1])
    assert p.g_out["a3"] == pytest.approx(1.75 * 7e-9)
    assert np.array_equal(p.curves["a1"][1], s.curves["a1"][1])


def test_figures_from_blocks():
    fig = L.figures(blocks(vl1=0.2, vl3=0.2 / 2.3, g_out=0.0), M.F_BLOCK, VCM, str(VDD), STEP_DECK)
    assert set(fig) == {f"{t}_{n}" for t in ("ls", "ls_plain") for n in ("ring_mv", "cycle", "settle_ms")}
    assert fig["ls_cycle"] == 0.0 and fig["ls_plain_cycle"] == 1.0


def test_unsaturated_curve_fails():
    # held at its end values, a curve still rising at the sweep's end would cut the slew current
    with pytest.raises(L.LargeSignalError, match="widen the sweep"):
        L.from_blocks(blocks(vl1=2.0), M.F_BLOCK, VCM)


@pytest.mark.parametrize("vdd,deck", [(None, STEP_DECK), ("1.8x", STEP_DECK), ("1.8", "/nonexistent/step.sp")])
def test_missing_supply_or_deck_fails(vdd, deck):
    with pytest.raises(L.LargeSignalError):
        L.figures(blocks(), M.F_BLOCK, VCM, vdd, deck)
