"""Nerlock model: the section's equations with parameters from its blocks at one corner.

Small signal (C. Mead, "Analog VLSI and Neural Systems", chapter "Second-Order Section",
the small-signal analysis). Each amplifier k drives its output with

    i_k = gp_k v_inp + gn_k v_inn - yo_k v_out        (gp ~ G, gn ~ -G, yo = g_o + s C_o)

and draws yp_k v_inp, yn_k v_inn at its inputs. The nodes v2 and v3 then obey

    [ y11   -gn3 ] [v2]   [gp1 vin]     y11 = s C1 + yo1 - gn1 + yo3 - gp3 + (loads on v2)
    [ -gp2   y22 ] [v3] = [   0   ]     y22 = s C2 + yo2 - gn2 + (loads on v3)

so that  v3/vin = gp1 gp2 / (y11 y22 - gn3 gp2).  With gp = G, gn = -G and no loads this is

    v3/vin = G1 G2 / (s^2 C1 C2 + s (C2 G1 + C1 G2 - C2 G3) + G1 G2).

Each G is complex at f0: its excess phase phi enters as G(s) = G_dc (1 - s tau), tau = tan(phi)/w.
out = A_buf v3, and vin = src / (1 + R_s yp1) behind the 50 kOhm source.

Large signal (same chapter, "Large-Signal Behavior"): slewing amplifiers give v2 the slopes
(I3 + I1)/C1 below the input and (I3 - I1)/C1 above it, v3 the slope I2/C2; the amplitude changes
by 4a^2 - 2a - 1 of itself each half-cycle (a = I3/(I1 + I2), equal I and C): negative decays,
positive grows into the rail-to-rail limit cycle. The root is a = (1 + sqrt 5)/4 = 0.809.

Noise: each amplifier's output current noise (its bank sinks included) reaches out through the
node impedances, the source resistor's 4kTR through H, the buffer adds its own.
Distortion and compression: block runs (nerlock.budget) drive A1, A2, A3 and the buffer on one
bank at f0 with the transistor section's own phasors on every port, at output amplitudes from
25 to 600 mVpp. Each amplifier's runs give its describing function n(|vd|), the fundamental output
current over the differential input's against the small-signal G, and its harmonic currents,
both against the amplitude |vd| of its differential input. At an output amplitude the G's
scaled by their n enter the node equations at f0 until the phasors they give set the same n's,
and the gain at f0 against the small-signal gain is the compression. The harmonic currents of
each amplifier's pins, turned to its own vd, reach out through the node impedances at h f0,
and the buffer's harmonics add at out.
Dynamic range: the largest output at f0 with -40 dB THD over the integrated noise.

Command bench `model` (signoff/nerlock.toml): simulates the blocks through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST at the corner, then the section's AC Q and phasors and the driven blocks, and
prints q_err_pct, dr_db and the model's figures. Any failed simulation, missing or garbled
block figure exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import control
import numpy as np
from scipy.optimize import brentq

from nerlock import budget, largesignal
from nerlock.measure import MeasureError, _column, measure_ac, ota_figures, read_wrdata

F_BLOCK = 10e3          # block admittances are taken at the design's f0
VCM = 1.0               # input common mode
DVCM = 0.05             # common-mode step for G's slope
RS = 50e3               # source resistance
K_B = 1.380649e-23
BAND = (100.0, 100e3)   # noise band of the specification
THD_LIMIT_DB = -40.0    # dynamic range: largest output at this THD
SWING_PP = (0.01, 1.2)  # output amplitudes searched (Vpp)
HARMONICS = range(2, 10)
DRIVE_MVPP = (25.0, 50.0, 100.0, 200.0, 400.0, 600.0)   # block runs at the section's phasors
SELF_TOL = 1e-10        # describing functions agree with the phasors they give
SELF_STEPS = 400
SELF_DAMPING = 0.5
AMPLIFIERS = ("a1", "a2", "a3")
PORTS = ("p", "n", "o")


class ModelError(Exception):
    """A model that cannot be made: the message says why."""


class OutOfRange(ModelError):
    """An amplifier's input beyond its block runs."""


@dataclass
class Amplifier:
    y: dict             # y[(i, j)] per volt at port j: current into input i, or out of the output (i = o)
    vid: np.ndarray     # DC curve, differential input (V)
    iout: np.ndarray    # DC curve, output current (A)
    gamma: float        # (1/G) dG/dVcm (1/V)
    noise_f: np.ndarray
    noise_i: np.ndarray  # output current noise density (A/sqrt(Hz))

    @property
    def gp(self):
        return self.y[("o", "p")]

    @property
    def gn(self):
        return self.y[("o", "n")]

    @property
    def yo(self):
        return -self.y[("o", "o")]

    @property
    def g(self):
        """Differential G at F_BLOCK (complex)."""
        return 0.5 * (self.gp - self.gn)


@dataclass
class Blocks:
    amps: dict          # a1, a2, a3 -> Amplifier
    c1: float
    c2: float
    buf_gain: complex   # out/in of the buffer into 2 pF at F_BLOCK
    buf_yin: complex
    buf_noise_f: np.ndarray
    buf_noise_v: np.ndarray  # buffer output noise density (V/sqrt(Hz))
    wire_v2: float = 0.0
    wire_v3: float = 0.0
    temp_c: float = 27.0
    drive: dict = None  # a1, a2, a3 -> Drive


@dataclass
class Drive:
    """One amplifier's block runs at the section's phasors, one row a run.

    x: amplitude of its differential input (V peak, rising); n: describing function over the
    small-signal G; c: {pin: harmonics 2..9 (A)} of the current out of its output (o) and out of
    its inputs (p, n) into their nodes, turned to vd at phase 0.
    """
    x: np.ndarray
    n: np.ndarray
    c: dict

    def at(self, x):
        """n and c at input amplitude x.

        (n - 1)/x^2 and c_h/x^h vary slowly: they are interpolated linearly in log x and held
        at the first run's values below it. Above the last run the block runs say nothing.
        """
        if not x > 0:
            raise ModelError("model: an amplifier's input amplitude is not positive")
        if x > self.x[-1] * (1 + 1e-9):
            raise OutOfRange(f"model: an amplifier's input of {x * 1e3:.4g} mV peak is beyond its "
                             f"block runs ({self.x[-1] * 1e3:.4g} mV)")
        h = np.array(list(HARMONICS))
        lx, q = np.log(self.x), math.log(x)

        def lerp(v):
            return np.interp(q, lx, v.real) + 1j * np.interp(q, lx, v.imag)
        n = 1 + lerp((self.n - 1) / self.x ** 2) * x ** 2
        c = {pin: np.array([lerp(v[:, j] / self.x ** h[j]) for j in range(h.size)]) * x ** h
             for pin, v in self.c.items()}
        return n, c


# ---------------------------------------------------------------------------
# Small signal
# ---------------------------------------------------------------------------

def biquad(c1, c2, g1, g2, g3):
    """f0 (Hz) and Q of G1 G2 / (s^2 C1 C2 + s (C2 G1 + C1 G2 - C2 G3) + G1 G2)."""
    w0 = math.sqrt(g1 * g2 / (c1 * c2))
    damping = c2 * g1 + c1 * g2 - c2 * g3
    return w0 / (2 * math.pi), w0 * c1 * c2 / damping


def admittance(y0, f0=F_BLOCK):
    """g + s C, matched to y0 at f0: polynomial coefficients in s, highest first."""
    w0 = 2 * math.pi * f0
    return np.array([y0.imag / w0, y0.real])


def transconductance(g0, f0=F_BLOCK):
    """G_dc (1 - s tau), matched to g0 = |G| exp(-j phi) at f0: tau = tan(phi)/w0."""
    w0 = 2 * math.pi * f0
    phi = -math.atan2(g0.imag, g0.real) if g0.real >= 0 else -math.atan2(-g0.imag, -g0.real)
    g_dc = abs(g0) * math.cos(phi) * (1 if g0.real >= 0 else -1)
    tau = math.tan(phi) / w0
    return np.array([-g_dc * tau, g_dc])


def _poly(c):
    """Highest-first coefficients -> numpy Polynomial (lowest first)."""
    return np.polynomial.Polynomial(np.asarray(c, dtype=float)[::-1])


def nodal(b):
    """y11, y22, gp1, gp2, gn3, ypin as Polynomials in s (the module docstring's matrix)."""
    a1, a2, a3 = (b.amps[k] for k in AMPLIFIERS)
    s = np.polynomial.Polynomial([0.0, 1.0])
    y = lambda v: _poly(admittance(v))          # noqa: E731
    g = lambda v: _poly(transconductance(v))    # noqa: E731
    loads_v2 = y(a1.y[("n", "n")]) + y(a2.y[("p", "p")]) + y(a3.y[("p", "p")]) + b.wire_v2
    loads_v3 = y(a2.y[("n", "n")]) + y(a3.y[("n", "n")]) + y(b.buf_yin) + b.wire_v3
    y11 = s * b.c1 + y(a1.yo) - g(a1.gn) + y(a3.yo) - g(a3.gp) + loads_v2
    y22 = s * b.c2 + y(a2.yo) - g(a2.gn) + loads_v3
    return y11, y22, g(a1.gp), g(a2.gp), g(a3.gn), y(a1.y[("p", "p")])


def section_tf(b):
    """H(s) = out/src as a control.TransferFunction."""
    y11, y22, gp1, gp2, gn3, yp1 = nodal(b)
    a_buf = _poly(transconductance(b.buf_gain))
    det = y11 * y22 - gn3 * gp2
    num = a_buf * gp1 * gp2
    den = det * (1 + RS * yp1)
    return control.tf(num.coef[::-1], den.coef[::-1])


def node_impedances(b, freq):
    """Z32, Z33 (v3 per amp injected at v2, at v3), A_buf and H at each frequency."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y11, y22, gp1, gp2, gn3, yp1 = (p(s) for p in nodal(b))
    det = y11 * y22 - gn3 * gp2
    a_buf = _poly(transconductance(b.buf_gain))(s)
    h = a_buf * gp1 * gp2 / det / (1 + RS * yp1)
    return gp2 / det, y11 / det, a_buf, h


def small_signal(b):
    """f0 and Q as the ac bench defines them, and the dominant poles' f0 and Q.

    An unstable section has no Q to measure: its f0 and q are then its poles' own, q negative.
    """
    poles = control.poles(section_tf(b))
    pair = [p for p in poles if p.imag > 0]
    if not pair:
        raise ModelError("model: no complex pole pair")
    p = min(pair, key=lambda x: abs(x.real) / abs(x))
    q_pole = abs(p) / (-2 * p.real) if p.real != 0 else math.inf
    f0_pole = abs(p) / (2 * math.pi) / 1e3
    stable = bool(np.all(poles.real < 0))
    if not stable:
        return {"f0_khz": f0_pole, "q": q_pole, "f0_pole_khz": f0_pole, "q_pole": q_pole, "stable": False}
    freq = np.logspace(math.log10(50.0), 6.0, 1 + 100 * 5)
    _, _, _, h = node_impedances(b, freq)
    try:
        ac = measure_ac(freq, h)
    except MeasureError as exc:
        raise ModelError(f"model response: {exc}") from exc
    return {"f0_khz": ac["f0_khz"], "q": ac["q"], "f0_pole_khz": f0_pole, "q_pole": q_pole, "stable": True}


# ---------------------------------------------------------------------------
# Large signal
# ---------------------------------------------------------------------------

def decay_rate(a):
    """4a^2 - 2a - 1: change of the slewing amplitude per half-cycle, equal I1, I2 and C1, C2."""
    return 4 * a * a - 2 * a - 1


def decay_rate_general(i1, i2, i3, c1, c2):
    """The same change for any currents and capacitors.

    Slopes of v2 normalised to v3's I2/C2: s_up = (I3 + I1)/C1 below the input, s_dn = (I3 - I1)/C1
    above it. v3 reaches v2 when V_l/s_up + V_h/s_dn = V_l + V_h, so V_h/V_l = r = num/den with
    num = (1/s_up - 1) s_dn, den = s_dn - 1, and the rate is (r - 1)/(r + 1).
    """
    slope3 = i2 / c2
    s_up = (i3 + i1) / c1 / slope3
    s_dn = (i3 - i1) / c1 / slope3
    num = (1 / s_up - 1) * s_dn
    den = s_dn - 1
    return (num - den) / (num + den)


def limit_cycle(a, alpha):
    """True where a full-supply step locks into the rail-to-rail cycle (or the section is unstable)."""
    return alpha >= 1.0 or decay_rate(a) >= 0.0


# ---------------------------------------------------------------------------
# Noise and distortion
# ---------------------------------------------------------------------------

def _loglog(f_grid, f, x):
    if np.any(np.asarray(x) <= 0):
        raise ModelError("model: a noise density is not positive")
    return np.exp(np.interp(np.log(f_grid), np.log(f), np.log(x)))


def noise(b, freq=None):
    """Output noise density (V/sqrt(Hz)) on freq and its integral over BAND (V rms)."""
    if freq is None:
        freq = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 601)
    z32, z33, a_buf, h = node_impedances(b, freq)
    s_i = {k: _loglog(freq, b.amps[k].noise_f, b.amps[k].noise_i) ** 2 for k in AMPLIFIERS}
    s_rs = 4 * K_B * (b.temp_c + 273.15) * RS
    s_out = (np.abs(a_buf * z32) ** 2 * (s_i["a1"] + s_i["a3"]) + np.abs(a_buf * z33) ** 2 * s_i["a2"]
             + np.abs(h) ** 2 * s_rs + _loglog(freq, b.buf_noise_f, b.buf_noise_v) ** 2)
    return freq, np.sqrt(s_out), math.sqrt(np.trapezoid(s_out, freq))


def _terms(b, freq):
    """The node equations' terms at freq, with gn1, gp3 and gn2 apart so that each G can be scaled."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    y11, y22, gp1, gp2, gn3, yp1 = (p(s) for p in nodal(b))
    g = {v: _poly(transconductance(b.amps[k].y[("o", j)]))(s) for v, k, j in
         (("gn1", "a1", "n"), ("gp3", "a3", "p"), ("gn2", "a2", "n"))}
    return {"y11": y11, "y22": y22, "gp1": gp1, "gp2": gp2, "gn3": gn3, "yp1": yp1, **g,
            "a_buf": _poly(transconductance(b.buf_gain))(s)}


def _scaled(t, n):
    """y11, y22, gp1, gp2, gn3 with each amplifier's G times n[k]: y11 holds -gn1 and -gp3, y22 -gn2."""
    return (t["y11"] - (n["a1"] - 1) * t["gn1"] - (n["a3"] - 1) * t["gp3"],
            t["y22"] - (n["a2"] - 1) * t["gn2"], n["a1"] * t["gp1"], n["a2"] * t["gp2"], n["a3"] * t["gn3"])


def operating_point(b, vout_pp, f0_hz):
    """Phasors at f0 for vout_pp at out (out at phase 0), with each G scaled by its describing
    function at its own input amplitude until the two agree.

    Returns {"vin", "v2", "v3", "src": phasors, "vd": {k: differential input}, "n": {k: n}}.
    """
    if not b.drive:
        raise ModelError("model: no block runs at the section's phasors")
    t = _terms(b, f0_hz)
    v3 = vout_pp / 2 / t["a_buf"]
    n = {k: 1.0 + 0j for k in AMPLIFIERS}
    for _ in range(SELF_STEPS):
        y11, y22, gp1, gp2, gn3 = _scaled(t, n)
        v2 = y22 * v3 / gp2
        vin = (y11 * v2 - gn3 * v3) / gp1
        vd = {"a1": vin - v2, "a2": v2 - v3, "a3": v2 - v3}
        new = {k: b.drive[k].at(abs(vd[k]))[0] for k in AMPLIFIERS}
        if max(abs(new[k] - n[k]) for k in AMPLIFIERS) < SELF_TOL:
            return {"vin": vin, "v2": v2, "v3": v3, "src": vin * (1 + RS * t["yp1"]), "vd": vd, "n": new}
        n = {k: n[k] + SELF_DAMPING * (new[k] - n[k]) for k in AMPLIFIERS}
    raise ModelError(f"model: the describing functions at {vout_pp * 1e3:.4g} mVpp did not settle "
                     f"in {SELF_STEPS} steps")


def compression(b, vout_pp, f0_hz):
    """Gain at f0 for vout_pp at out over the small-signal gain there (dB)."""
    op = operating_point(b, vout_pp, f0_hz)
    h = node_impedances(b, [f0_hz])[3][0]
    return 20 * math.log10(vout_pp / 2 / abs(op["src"]) / abs(h))


def thd(b, vout_pp, f0_hz):
    """THD (dB) of out for a sine at f0 with vout_pp peak-to-peak at out.

    Each amplifier's harmonic currents enter the nodes on its output and its inputs, and the
    buffer adds its own harmonics at out. A harmonic
    rides on the swing at f0, so the node impedances at h f0 take each G's average over the
    cycle. Where the describing function is G (1 + k x^2), that average is G (1 + 2 k x^2), so
    each G enters as 1 + 2 (n - 1) of itself.
    """
    op = operating_point(b, vout_pp, f0_hz)
    h = np.array(list(HARMONICS))
    t = _terms(b, f0_hz * h)
    y11, y22, gp1, gp2, gn3 = _scaled(t, {k: 1 + 2 * (op["n"][k] - 1) for k in AMPLIFIERS})
    det = y11 * y22 - gn3 * gp2
    # v3 per amp into v2, into v3, and into vin behind the source resistor
    z = {"v2": gp2 / det, "v3": y11 / det, "vin": RS / (1 + RS * t["yp1"]) * gp1 * gp2 / det}
    out_h = np.zeros(h.size, dtype=complex)
    for k in AMPLIFIERS:
        vd = op["vd"][k]
        for pin, c in b.drive[k].at(abs(vd))[1].items():
            out_h += t["a_buf"] * z[budget.pin_node(k, pin)] * c * np.exp(1j * h * np.angle(vd))
    out_h += b.drive["buf"].at(abs(op["v3"]))[1]["o"] * np.exp(1j * h * np.angle(op["v3"]))
    return 20 * math.log10(math.sqrt(np.sum(np.abs(out_h) ** 2)) / (vout_pp / 2))


def largest_output(b, f0_hz):
    """Largest output (Vpp) at f0 with THD at THD_LIMIT_DB, and whether the swing limit set it.

    The search stops at SWING_PP's top, or where an amplifier's input would leave its block runs.
    """
    lo, hi = SWING_PP

    def inside(v):
        try:
            operating_point(b, v, f0_hz)
        except OutOfRange:
            return False
        return True
    if not inside(lo):
        raise ModelError(f"model: an amplifier's input leaves its block runs below {lo * 1e3:g} mVpp")
    if not inside(hi):
        a, c = math.log(lo), math.log(hi)
        while c - a > 1e-4:
            m = 0.5 * (a + c)
            a, c = (m, c) if inside(math.exp(m)) else (a, m)
        hi = math.exp(a)
    f = lambda v: thd(b, v, f0_hz) - THD_LIMIT_DB    # noqa: E731
    if f(lo) >= 0:
        raise ModelError(f"model: THD above {THD_LIMIT_DB} dB already at {lo * 1e3:g} mVpp")
    if f(hi) < 0:
        return hi, True
    return math.exp(brentq(lambda x: f(math.exp(x)), math.log(lo), math.log(hi), xtol=1e-4)), False


def figures(b):
    """The model's figures at one corner; an unstable section gets no noise, THD or range."""
    ss = small_signal(b)
    a1, a2, a3 = (b.amps[k] for k in AMPLIFIERS)
    try:
        imax = {k: ota_figures(b.amps[k].vid, b.amps[k].iout, what=k) for k in AMPLIFIERS}
    except MeasureError as exc:
        raise ModelError(f"model: {exc}") from exc
    a = imax["a3"]["imax"] / (imax["a1"]["imax"] + imax["a2"]["imax"])
    alpha = abs(a3.g) / (abs(a1.g) + abs(a2.g))
    phi = {k: -math.degrees(math.atan2(b.amps[k].g.imag, b.amps[k].g.real)) for k in AMPLIFIERS}
    out = {
        "q": ss["q"], "f0_khz": ss["f0_khz"], "q_pole": ss["q_pole"], "f0_pole_khz": ss["f0_pole_khz"],
        "alpha": alpha, "a": a, "decay": decay_rate(a),
        "decay_general": decay_rate_general(imax["a1"]["imax"], imax["a2"]["imax"],
                                            imax["a3"]["imax"], b.c1, b.c2),
        "limit_cycle": float(limit_cycle(a, alpha) or not ss["stable"]),
        "g1_us": abs(a1.g) * 1e6, "g2_us": abs(a2.g) * 1e6, "g3_us": abs(a3.g) * 1e6,
        "phi1_deg": phi["a1"], "phi2_deg": phi["a2"], "phi3_deg": phi["a3"],
        "vl1_mv": imax["a1"]["vl"] * 1e3, "vl3_mv": imax["a3"]["vl"] * 1e3,
        "c1_pf": b.c1 * 1e12, "c2_pf": b.c2 * 1e12, "buf_gain": abs(b.buf_gain),
        "gamma1_per_v": a1.gamma, "gamma2_per_v": a2.gamma, "gamma3_per_v": a3.gamma,
    }
    if not ss["stable"]:
        return out
    f0_hz = ss["f0_khz"] * 1e3
    _, _, vn = noise(b)
    vmax_pp, swing_limited = largest_output(b, f0_hz)
    out.update({
        "vn_uv": vn * 1e6, "thd_100mvpp_db": thd(b, 0.1, f0_hz),
        "compress_100mvpp_db": compression(b, 0.1, f0_hz),
        "vmax_mvpp": vmax_pp * 1e3, "swing_limited": float(swing_limited),
        "dr_db": 20 * math.log10(vmax_pp / (2 * math.sqrt(2)) / vn),
    })
    return out


# ---------------------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------------------

AMP_CELL = {"a1": ("nerlock_ota_fwd", "t1a t1b r1"), "a2": ("nerlock_ota_fwd", "t2a t2b r2"),
            "a3": ("nerlock_ota_fb", "t3a t3b r3")}


def blocks_deck(header, netlist):
    """The block deck: bank, A1, A2, A3 with every port held by a source, the pair, the buffer."""
    lines = [
        "Nerlock model blocks: Y parameters at 10 kHz, DC curves and current noise of A1-A3, C1, C2, buffer",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vrs vrs 0 {vdd}",
        "bref vrs iref i=100n*(temper+273.15)/300.15",
        "xb iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd 0 nerlock_bias",
        f"vcm cm 0 {VCM}",
        "vid vid 0 0",
    ]
    for k in AMPLIFIERS:
        cell, bank = AMP_CELL[k]
        lines += [
            f"* {k.upper()}: inputs at VCM -/+ vid/2 through AC sources, output held at VCM",
            f"b{k}p m{k}p cm v=v(vid)/2", f"v{k}p {k}p m{k}p dc 0 ac 0",
            f"b{k}n m{k}n cm v=-v(vid)/2", f"v{k}n {k}n m{k}n dc 0 ac 0",
            f"v{k}o {k}o cm dc 0 ac 0",
            f"x{k} {k}p {k}n {k}o {bank} vdd 0 {cell}",
            f"h{k} i{k} 0 v{k}o 1",
        ]
    lines += [
        "* capacitor pair, plates held at VCM",
        "vc1 c1 cm dc 0 ac 0", "vc2 c2 cm dc 0 ac 0", "xc c1 c2 0 nerlock_cpair",
        "* buffer into the 2 pF load",
        "vbi bi cm dc 0 ac 0", "xbuf bi bo ib bx bx vdd 0 nerlock_buf",
        f".include {budget.ESTIMATES}", "cpw bo vdd {cpw}",
        "xcl bo 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    f = f"{F_BLOCK:g}"
    for k in AMPLIFIERS:
        for j in PORTS:
            lines += [f"alter v{k}{j} acmag = 1", f"ac lin 1 {f} {f}"]
            for i in PORTS:
                # current into the network at port i: into the amplifier's pin, or out of its output
                sign = "" if i == "o" else "-"
                lines += [f"let y = {sign}i(v{k}{i})", "let yr = real(y)", "let yi = imag(y)",
                          f"echo \"Y {k} {i} {j} $&yr $&yi\""]
            lines += [f"alter v{k}{j} acmag = 0"]
    for name, src, sign in (("c1", "vc1", "-"), ("c2", "vc2", "-"), ("buf_yin", "vbi", "-")):
        lines += [f"alter {src} acmag = 1", f"ac lin 1 {f} {f}",
                  f"let y = {sign}i({src})", "let yr = real(y)", "let yi = imag(y)",
                  f"echo \"Y {name} $&yr $&yi\""]
        if name == "buf_yin":
            lines += ["let y = v(bo)", "let yr = real(y)", "let yi = imag(y)",
                      "echo \"Y buf_gain $&yr $&yi\""]
        lines += [f"alter {src} acmag = 0"]
    # output current noise of each amplifier, the buffer's output noise
    for k in AMPLIFIERS:
        lines += [f"noise v(i{k}) v{k}p dec 20 50 200k", "setplot previous",
                  f"wrdata noise_{k}.txt onoise_spectrum"]
    lines += ["noise v(bo) vbi dec 20 50 200k", "setplot previous", "wrdata noise_buf.txt onoise_spectrum"]
    # DC curves: 5 mV steps, since signoff's ngspice start-up (ngbehavior=hsa) makes each point slow
    lines += ["dc vid -0.8 0.8 0.005", "let vid = v(vid)"]
    for k in AMPLIFIERS:
        lines += [f"let iout = i(v{k}o)", f"wrdata dc_{k}.txt vid iout"]
    # G's common-mode slope from +/-1 mV at VCM -/+ DVCM
    for tag, vc in (("lo", VCM - DVCM), ("mid", VCM), ("hi", VCM + DVCM)):
        lines += [f"alter vcm dc = {vc:g}", "dc vid -0.001 0.001 0.002"]
        for k in AMPLIFIERS:
            lines += [f"let g = (i(v{k}o)[1] - i(v{k}o)[0])/0.002", f"echo \"G {k} {tag} $&g\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _number(text, what):
    try:
        value = float(text)
    except ValueError as exc:
        raise ModelError(f"model: garbled {what}: {text!r}") from exc
    if not math.isfinite(value):
        raise ModelError(f"model: {what} is not finite")
    return value


def parse_blocks_log(text):
    """{('Y', k, i, j): complex, ('Y', name): complex, ('G', k, tag): float}."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] not in ("Y", "G"):
            continue
        if parts[0] == "Y" and len(parts) in (4, 6):
            key = tuple(parts[:-2])
            value = complex(_number(parts[-2], line), _number(parts[-1], line))
        elif parts[0] == "G" and len(parts) == 4:
            key = tuple(parts[:-1])
            value = _number(parts[-1], line)
        else:
            raise ModelError(f"model: unparsed block line: {line.strip()}")
        if key in found:
            raise ModelError(f"model: block figure {' '.join(key)} printed twice")
        found[key] = value
    return found


def required_keys():
    keys = [("Y", k, i, j) for k in AMPLIFIERS for i in PORTS for j in PORTS]
    keys += [("Y", n) for n in ("c1", "c2", "buf_yin", "buf_gain")]
    keys += [("G", k, t) for k in AMPLIFIERS for t in ("lo", "mid", "hi")]
    return keys


def read_blocks(directory, log_text, wire_v2=0.0, wire_v3=0.0, temp_c=27.0):
    """Blocks from the block deck's echo lines and wrdata files; anything missing or garbled fails."""
    found = parse_blocks_log(log_text)
    missing = [" ".join(k) for k in required_keys() if k not in found]
    if missing:
        raise ModelError(f"model: {len(missing)} block figures missing, first: {missing[0]}")
    w = 2 * math.pi * F_BLOCK
    amps = {}
    try:
        for k in AMPLIFIERS:
            cols, path = read_wrdata(os.path.join(directory, f"dc_{k}.txt")), f"dc_{k}.txt"
            vid, iout = _column(cols, "vid", path), _column(cols, "iout", path)
            cols, path = read_wrdata(os.path.join(directory, f"noise_{k}.txt")), f"noise_{k}.txt"
            nf, ni = _column(cols, "frequency", path), _column(cols, "onoise_spectrum", path)
            g_lo, g_mid, g_hi = (found[("G", k, t)] for t in ("lo", "mid", "hi"))
            if not g_mid > 0:
                raise ModelError(f"model: {k}'s G at VCM is not positive ({g_mid:.4g})")
            y = {(i, j): found[("Y", k, i, j)] for i in PORTS for j in PORTS}
            amps[k] = Amplifier(y, vid, iout, (g_hi - g_lo) / (2 * DVCM * g_mid), nf, ni)
        cols, path = read_wrdata(os.path.join(directory, "noise_buf.txt")), "noise_buf.txt"
        bf, bv = _column(cols, "frequency", path), _column(cols, "onoise_spectrum", path)
    except MeasureError as exc:
        raise ModelError(f"model: {exc}") from exc
    for k in AMPLIFIERS:
        if not amps[k].g.real > 0:
            raise ModelError(f"model: {k}'s G at {F_BLOCK:g} Hz has no positive real part")
    c1, c2 = found[("Y", "c1")].imag / w, found[("Y", "c2")].imag / w
    if not (c1 > 0 and c2 > 0):
        raise ModelError(f"model: capacitors not positive ({c1:.4g}, {c2:.4g} F)")
    return Blocks(amps, c1, c2, found[("Y", "buf_gain")], found[("Y", "buf_yin")], bf, bv,
                  wire_v2, wire_v3, temp_c, read_drive(directory))


def drive_tables(unit, runs):
    """Each amplifier's Drive from budget.read_blocks' runs, and the buffer's against |v3| with
    its output's harmonics as c["o"]; unit: phasors per volt of out peak."""
    h = np.array(list(HARMONICS))
    amplitudes = sorted(runs["buf"])
    v3 = np.array([unit["v3"] * a / 2e3 for a in amplitudes])
    turn = np.exp(-1j * np.outer(np.angle(v3), h))
    drives = {"buf": Drive(np.abs(v3), np.ones(v3.size) + 0j,
                           {"o": np.array([runs["buf"][a][1:] for a in amplitudes]) * turn})}
    for k in AMPLIFIERS:
        inp, inn, _ = budget.CONNECT[k]
        per_volt = unit[inp] - unit[inn]
        g = runs[k]["iss"] / per_volt
        amplitudes = sorted(runs[k]["pins"])
        vd = np.array([per_volt * a / 2e3 for a in amplitudes])
        x = np.abs(vd)
        if x.size < 2 or np.any(np.diff(x) <= 0):
            raise ModelError(f"model: {k}'s block runs do not rise in amplitude")
        turn = np.exp(-1j * np.outer(np.angle(vd), h))
        pins = [runs[k]["pins"][a] for a in amplitudes]
        n = np.array([p["o"][0] for p in pins]) / vd / g
        drives[k] = Drive(x, n, {pin: np.array([p[pin][1:] for p in pins]) * turn for pin in budget.PINS})
    return drives


def read_drive(directory):
    """Drive tables from the section and driven-block decks' logs and records in directory.

    drive_decks has checked the section deck's f0 against its AC sweep when it ran."""
    try:
        texts = [open(os.path.join(directory, n + ".log")).read() for n in ("model_section", "model_drive")]
        f0, phasors = budget.read_phasors(texts[0])
        runs = budget.read_blocks(directory, texts[1], f0, DRIVE_MVPP, as_section=True)
    except (budget.BudgetError, OSError) as exc:
        raise ModelError(f"model: {exc}") from exc
    return drive_tables(budget.drive_phasors(phasors, 2.0), runs)


def drive_decks(workdir, header, netlist, root):
    """The section's AC with its phasors at f0 (the ac bench's deck, so ac.txt too), then
    A1, A2, A3 and the buffer on one bank, as in the section, driven with those phasors at
    DRIVE_MVPP on every port: a held output would miss its own swing against its signal current."""
    try:
        text = budget.section_deck(header, netlist, root)
        f0, phasors, _ = budget.read_section(workdir, ngspice(workdir, "model_section", text))
        text = budget.blocks_deck(header, netlist, f0, budget.drive_phasors(phasors, 2.0), DRIVE_MVPP,
                                  as_section=True)
    except budget.BudgetError as exc:
        raise ModelError(f"model: {exc}") from exc
    ngspice(workdir, "model_drive", text)


SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)\s*$(.*?)^\.ends\b", re.I | re.M | re.S)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def _subckts(text):
    """Subcircuits of a netlist: name -> (ports, body lines)."""
    return {m.group(1).lower(): (m.group(2).lower().split(), m.group(3).splitlines())
            for m in SUBCKT.finditer(text)}


def _capacitance(lines, node):
    """Every capacitor on a node of one subcircuit body (F)."""
    total = 0.0
    for line in lines:
        fields = line.lower().split()
        if len(fields) < 4 or not fields[0].startswith("c") or node not in fields[1:3]:
            continue
        if fields[1] == fields[2]:
            continue
        m = re.fullmatch(r"([0-9.eE+-]+)([fpnua]?)", fields[3])
        if not m:
            raise ModelError(f"model: unreadable capacitor line: {line.strip()}")
        total += float(m.group(1)) * SCALE.get(m.group(2), 1.0)
    return total


def section_wire_loads(netlist, schematic):
    """The top level's own capacitance on v2 and v3 (F): every capacitor on the net in the
    macro's extraction, less what the leaves' own extractions put on their ports there."""
    cells = _subckts(netlist)
    if "nerlock" not in cells:
        raise ModelError("model: the netlist has no extracted nerlock macro")
    section = _subckts(schematic).get("nerlock")
    if section is None:
        raise ModelError("model: the section's schematic has no .subckt nerlock")
    loads = []
    for net in ("v2", "v3"):
        total = _capacitance(cells["nerlock"][1], net)
        if total <= 0:
            raise ModelError(f"model: the macro's extraction has no capacitance on {net}")
        leaves = 0.0
        for line in section[1]:
            fields = line.lower().split("$")[0].split()
            if not fields or not fields[0].startswith("x") or net not in fields[1:-1]:
                continue
            if fields[-1] not in cells:
                raise ModelError(f"model: no extracted {fields[-1]} in the netlist")
            ports, body = cells[fields[-1]]
            for port, node in zip(ports, fields[1:-1]):
                if node == net:
                    leaves += _capacitance(body, port)
        loads.append(total - leaves)
    return tuple(loads)


def ngspice(workdir, name, text):
    """Run one deck, one thread; its log text, or ModelError."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(workdir, name + ".log"), "w") as log:
        rc = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    output = open(os.path.join(workdir, name + ".log")).read()
    if rc != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise ModelError(f"model: ngspice failed on {name}.sp (see {name}.log)")
    return output


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (header and netlist and workdir and temp):
        print("model: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP must be set",
              file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        wires = section_wire_loads(open(netlist).read(),
                                   open(os.path.join(root, "cells", "nerlock.spice")).read())
        log = ngspice(workdir, "model_blocks", blocks_deck(header, netlist))
        drive_decks(workdir, header, netlist, root)
        b = read_blocks(workdir, log, *wires, temp_c=float(temp))
        cols = read_wrdata(os.path.join(workdir, "ac.txt"))
        ac = measure_ac(_column(cols, "frequency", "ac.txt"), _column(cols, "h", "ac.txt", True))
        fig = figures(b)
        fig.update(largesignal.figures(b, F_BLOCK, VCM, os.environ.get("SIGNOFF_VDD"),
                                       os.path.join(root, "benches", "step.sp")))
    except (ModelError, MeasureError, OSError, largesignal.LargeSignalError) as exc:
        print(f"model: FAILED: {exc}", file=sys.stderr)
        return 1
    if "dr_db" not in fig:
        print("model: the section is unstable: no noise, THD or dynamic range", file=sys.stderr)
    fig = {"q_err_pct": 100 * abs(fig["q"] - ac["q"]) / ac["q"], **fig,
           "q_ac": ac["q"], "f0_ac_khz": ac["f0_khz"]}
    for name, value in fig.items():
        if not math.isfinite(value):
            print(f"model: FAILED: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
