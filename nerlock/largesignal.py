"""Nerlock large signal: the section's two node equations in time, driven by the step bench.

    C1 dv2/dt = r(v2, I1(vin - v2) - g1 (v2 - VCM)) + r(v2, I3(v2 - v3) - g3 (v2 - VCM))
    C2 dv3/dt = r(v3, I2(v2 - v3) - g2 (v3 - VCM))

I_k is amplifier k's DC curve from the model's block deck (its output held at VCM), g_k its
output conductance there, and r the rails' cut of an output current. C1 and C2 carry the
gates and outputs that load each node. vin is the step bench's source, since the 50 kOhm
resistor feeds only A1's gate. The ringing is the bench's own figure, the peak-to-peak at out
(the buffer's gain times v3) in the windows 2-4 ms after each step. The section cycles where
that ringing exceeds the ringing row's 5 mV. The settling time tells a ring that dies late
from a cycle that holds to the end of the record.

The DC curves hold no excess phase and no common-mode range, so the section here has the Q of
its DC slopes and its nodes swing between the supply rails.
"""
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import root

from nerlock.measure import STEP_TIMES, STEP_WINDOW, MeasureError, measure_step, ota_figures

AMPLIFIERS = ("a1", "a2", "a3")
MIN_POINTS = 21
RING_LIMIT_MV = 5.0     # the ringing row's limit
PLAIN_RATIO = 1.75      # the classic section's A3: G3 = 1.75 G1, so alpha = a = 0.875
SAMPLE = 2e-6           # record step, as the step bench's tran
RTOL = 1e-6
ATOL = 1e-9             # V: the decayed section reads microvolts
K_B = 1.380649e-23
Q_E = 1.602176634e-19
# An output runs out of drain voltage at the rail it drives: its pfet mirror when it sources,
# its input nfet and tail sink when it sinks. We cut its current by the weak-inversion drain
# law, 1 - exp(-V_DS/UT), with V_DS the room left to that rail. The node then cannot leave the
# rails, and the equations stay continuous for the stiff solver, which a clamp with a switch
# at each rail would not. On the step bench v2 comes within a few tens of mV of the rails, but
# v3 stays inside the amplifiers' input common-mode range, which the curves at VCM do not hold.
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class LargeSignalError(Exception):
    """A large-signal run that cannot be made: the message says why."""


@dataclass
class Section:
    c1: float           # node capacitance of v2 (F), loads included
    c2: float           # node capacitance of v3 (F), loads included
    curves: dict        # a1, a2, a3 -> (vid, iout): DC curve, current out of the output (A)
    g_out: dict         # a1, a2, a3 -> output conductance (S)
    buf_gain: float     # out/v3, small signal
    v_hold: float       # output voltage at which the curves were taken (V)
    temp_c: float = 27.0


# ---------------------------------------------------------------------------
# Curves and rails
# ---------------------------------------------------------------------------

def curve(name, vid, iout):
    """I(vd) through the points, held at its end values beyond them."""
    try:
        vid = np.asarray(vid, dtype=float)
        iout = np.asarray(iout, dtype=float)
    except (TypeError, ValueError) as exc:
        raise LargeSignalError(f"large signal: {name}'s DC curve is garbled") from exc
    if vid.ndim != 1 or vid.shape != iout.shape:
        raise LargeSignalError(f"large signal: {name}'s DC curve has {vid.shape} and {iout.shape} points")
    if len(vid) < MIN_POINTS:
        raise LargeSignalError(f"large signal: {name}'s DC curve has {len(vid)} points, needs {MIN_POINTS}")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(iout))):
        raise LargeSignalError(f"large signal: {name}'s DC curve is not finite")
    order = np.argsort(vid, kind="stable")
    vid, iout = vid[order], iout[order]
    if np.any(np.diff(vid) <= 0):
        raise LargeSignalError(f"large signal: {name}'s DC curve repeats an input value")
    if not vid[0] < 0 < vid[-1]:
        raise LargeSignalError(f"large signal: {name}'s DC curve {vid[0]:g}..{vid[-1]:g} V does not straddle 0")
    if not iout[-1] > iout[0]:
        raise LargeSignalError(f"large signal: {name}'s output current does not rise with its input")
    spline = PchipInterpolator(vid, iout, extrapolate=False)
    lo, hi = vid[0], vid[-1]
    return lambda v: spline(np.clip(v, lo, hi))


def rail(i, v, vdd, vss, ut):
    """An output current as far as the output's devices can push it at node voltage v."""
    room = np.where(i > 0, vdd - v, v - vss)
    return i * -np.expm1(-np.maximum(room, 0.0) / ut)


# ---------------------------------------------------------------------------
# The step bench's source
# ---------------------------------------------------------------------------

def spice_number(token, params):
    """A SPICE number (1.5m, 10u) or a {param} of the deck."""
    brace = re.fullmatch(r"\{(\w+)\}", token)
    if brace:
        if brace.group(1).lower() not in params:
            raise LargeSignalError(f"large signal: the step source names an unknown {token}")
        return params[brace.group(1).lower()]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", token.lower())
    if not m:
        raise LargeSignalError(f"large signal: unparsed number {token!r} in the step source")
    return float(m.group(1)) * SPICE_SCALE.get(m.group(2), 1.0)


def step_source(deck, vdd):
    """(t, v) of the step bench's pwl source vsrc, with {vcm} from the deck and {vdd} given."""
    cards = []
    for line in deck.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line)
    params = {"vdd": float(vdd)}
    for card in cards:
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card) if card.lower().startswith(".param") else ():
            params[name.lower()] = spice_number(value, params)
    found = [c for c in cards if re.match(r"\s*vsrc\s+src\s+0\s+pwl\s*\(", c, re.I)]
    if len(found) != 1:
        raise LargeSignalError("large signal: the step bench has no single source 'vsrc src 0 pwl(...)'")
    body = re.search(r"pwl\s*\(([^)]*)\)", found[0], re.I)
    if not body:
        raise LargeSignalError("large signal: the step source's pwl is not closed")
    values = [spice_number(tok, params) for tok in body.group(1).split()]
    if len(values) < 4 or len(values) % 2:
        raise LargeSignalError("large signal: the step source's pwl has no (time, value) pairs")
    t, v = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(t) <= 0):
        raise LargeSignalError("large signal: the step source's times do not rise")
    return t, v


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def simulate(section, source, t_start, t_end, vdd, vss=0.0):
    """t, v2, v3 on a SAMPLE grid from t_start to t_end, from the operating point at vin(t_start).

    Each piece of the pwl source is its own solve_ivp run, so no edge falls inside a step.
    """
    if not (section.c1 > 0 and section.c2 > 0):
        raise LargeSignalError(f"large signal: node capacitances not positive ({section.c1:.4g}, {section.c2:.4g} F)")
    missing = [k for k in AMPLIFIERS if k not in section.curves or k not in section.g_out]
    if missing:
        raise LargeSignalError(f"large signal: no DC curve or output conductance for {', '.join(missing)}")
    if any(len(section.curves[k]) != 2 for k in AMPLIFIERS):
        raise LargeSignalError("large signal: a DC curve is not a (vid, iout) pair")
    i1, i2, i3 = (curve(k, *section.curves[k]) for k in AMPLIFIERS)
    g1, g2, g3 = (float(section.g_out[k]) for k in AMPLIFIERS)
    if not all(math.isfinite(g) for g in (g1, g2, g3)):
        raise LargeSignalError("large signal: an output conductance is not finite")
    c1, c2, vh = section.c1, section.c2, section.v_hold
    ut = K_B * (section.temp_c + 273.15) / Q_E
    t_src, v_src = source

    def nodes(vin, v2, v3):
        dv2 = (rail(i1(vin - v2) - g1 * (v2 - vh), v2, vdd, vss, ut)
               + rail(i3(v2 - v3) - g3 * (v2 - vh), v2, vdd, vss, ut)) / c1
        dv3 = rail(i2(v2 - v3) - g2 * (v3 - vh), v3, vdd, vss, ut) / c2
        return np.array([dv2, dv3])

    # operating point with the input at its value at t_start
    v0 = float(np.interp(t_start, t_src, v_src))
    op = root(lambda y: nodes(v0, *y) * 1e-6, [v0, v0], method="hybr")
    if not op.success or not np.all(np.abs(nodes(v0, *op.x)) * 1e-6 < 1e-9):
        raise LargeSignalError(f"large signal: no operating point at vin = {v0:g} V ({op.message})")

    # pwl pieces, held at the last value; each piece also returns its end, the next one's start
    if not t_start < t_end:
        raise LargeSignalError(f"large signal: run from {t_start:g} s to {t_end:g} s")
    edges = np.unique(np.concatenate([[t_start], t_src[(t_src > t_start) & (t_src < t_end)], [t_end]]))
    grid = t_start + SAMPLE * np.arange(round((t_end - t_start) / SAMPLE) + 1)
    y = op.x
    t_out, y_out = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        va, vb = np.interp([a, b], t_src, v_src)
        vin = lambda t, a=a, b=b, va=va, vb=vb: va + (vb - va) * (t - a) / (b - a)   # noqa: E731
        pts = np.append(grid[(grid >= a) & (grid < b)], b)
        sol = solve_ivp(lambda t, x: nodes(vin(t), *x), (a, b), y, method="Radau",
                        t_eval=pts, rtol=RTOL, atol=ATOL)
        if sol.status != 0 or sol.t.size != pts.size:
            raise LargeSignalError(f"large signal: the solver stopped at {a * 1e3:.4g} ms ({sol.message})")
        y = sol.y[:, -1]
        t_out.append(sol.t[:-1])
        y_out.append(sol.y[:, :-1])
    t_out.append([edges[-1]])
    y_out.append(y[:, None])
    t = np.concatenate(t_out)
    v = np.concatenate(y_out, axis=1)
    if not np.all(np.isfinite(v)):
        raise LargeSignalError("large signal: the node voltages are not finite")
    return t, v[0], v[1]


def settling(t, out, source):
    """Longest time (s) from the input's return to VCM before each window until out stays
    within half the ringing row's limit of its value at the window's end."""
    t_src, _ = source
    times = []
    for tk in STEP_TIMES:
        a, b = tk + STEP_WINDOW[0], tk + STEP_WINDOW[1]
        back = t_src[t_src <= a]
        if back.size == 0:
            raise LargeSignalError(f"large signal: the source has no edge before {a * 1e3:g} ms")
        m = (t >= back[-1]) & (t <= b)
        if not m.any():
            raise LargeSignalError(f"large signal: no record from {back[-1] * 1e3:g} ms to {b * 1e3:g} ms")
        away = np.abs(out[m] - np.interp(b, t, out)) > RING_LIMIT_MV / 2 * 1e-3
        times.append(t[m][away][-1] - back[-1] if away.any() else 0.0)
    return float(max(times))


def ringing(section, source, vdd, vss=0.0):
    """The step bench's ring_mv at out, 1.0 where it exceeds the row's limit, and the settling time (ms).

    The run starts at the first step from the operating point there: before it the bench's
    input stands at VCM, and its power-up is not modelled. A settling time as long as the
    window's end minus the input's return (3 ms) means out still rings at the end.
    """
    t_end = STEP_TIMES[-1] + STEP_WINDOW[1]
    t, v2, v3 = simulate(section, source, STEP_TIMES[0], t_end, vdd, vss)
    out = section.buf_gain * v3
    try:
        ring = measure_step(t, out, v2, v3)["ring_mv"]
    except MeasureError as exc:
        raise LargeSignalError(f"large signal: {exc}") from exc
    return ring, float(ring > RING_LIMIT_MV), settling(t, out, source) * 1e3


# ---------------------------------------------------------------------------
# Sections from the model's blocks
# ---------------------------------------------------------------------------

def from_blocks(b, f_block, v_hold):
    """The section as built, from the model's Blocks (Y parameters at f_block, DC curves).

    Holding a curve at its end values is fair only where it is saturated there, which
    ota_figures checks (each end's slope under 10 % of G).
    """
    w = 2 * math.pi * f_block
    amps = b.amps
    for k in AMPLIFIERS:
        try:
            ota_figures(amps[k].vid, amps[k].iout, what=k)
        except MeasureError as exc:
            raise LargeSignalError(f"large signal: {exc}") from exc
    cap = lambda y: y.imag / w   # noqa: E731
    c1 = (b.c1 + b.wire_v2 + cap(amps["a1"].yo) + cap(amps["a3"].yo)
          + cap(amps["a1"].y[("n", "n")]) + cap(amps["a2"].y[("p", "p")]) + cap(amps["a3"].y[("p", "p")]))
    c2 = (b.c2 + b.wire_v3 + cap(amps["a2"].yo)
          + cap(amps["a2"].y[("n", "n")]) + cap(amps["a3"].y[("n", "n")]) + cap(b.buf_yin))
    return Section(c1, c2, {k: (amps[k].vid, amps[k].iout) for k in AMPLIFIERS},
                   {k: amps[k].yo.real for k in AMPLIFIERS}, abs(b.buf_gain), v_hold, b.temp_c)


def plain(section):
    """The classic section, alpha = a = 0.875: A3 is PLAIN_RATIO copies of A1.

    A3 takes 1.75 times A1's DC curve and output conductance, as A1's circuit at 1.75 times its
    current would have. With A3's own output conductance the classic section's ring lasts longer.
    """
    vid, iout = section.curves["a1"]
    curves = dict(section.curves, a3=(vid, PLAIN_RATIO * np.asarray(iout, dtype=float)))
    g_out = dict(section.g_out, a3=PLAIN_RATIO * section.g_out["a1"])
    return Section(section.c1, section.c2, curves, g_out, section.buf_gain, section.v_hold, section.temp_c)


def figures(b, f_block, v_hold, vdd, step_deck):
    """ls_ring_mv, ls_cycle, ls_settle_ms of the section as built and ls_plain_* of the classic section."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError) as exc:
        raise LargeSignalError(f"large signal: supply {vdd!r} is not a number") from exc
    try:
        deck = open(step_deck).read()
    except OSError as exc:
        raise LargeSignalError(f"large signal: {exc}") from exc
    source = step_source(deck, vdd)
    built = from_blocks(b, f_block, v_hold)
    out = {}
    for tag, section in (("ls", built), ("ls_plain", plain(built))):
        ring, cycle, settle = ringing(section, source, vdd)
        out.update({f"{tag}_ring_mv": ring, f"{tag}_cycle": cycle, f"{tag}_settle_ms": settle})
    return out
