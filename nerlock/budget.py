"""Nerlock distortion budget: A1, A2 and A3 driven one at a time with the section's own phasors.

An AC of the section (the ac bench's deck) gives f0, where out/src lags 90 deg, the phasors of
vin, v2, v3 and out there, and the transimpedance to out from a current into v2 or v3 at f0 to
9 f0. Each amplifier then runs as its own instance on its own bank and PTAT reference, with its
output held by a voltage source. Its ports sit at their DC levels in a section made of these
copies (A2 at its balance, A3 at A2's input, A1 carrying A3's current), and sines at f0 with the
section's phasors, scaled to each output amplitude, ride on them. The output current's
fundamental over the differential input's is the describing function, and over the
small-signal current at the same phasors (an AC of the same block) it gives the change of G.
The model (nerlock.model) runs the same deck as in the section: one bank for the three and
the buffer, each output swinging with its node's phasor, and the buffer driven with v3.

    python -m nerlock.budget [--amplitudes 50,100,200]     the command bench, under signoff
    python -m nerlock.budget --table RUN [RUN ...]         Markdown table of the runs' figures

Figures print as `name = value`. With one amplitude they are a1_hd2_db, a1_dg_pct and so on,
and with several each name carries its amplitude, as a1_hd2_100mvpp_db.
"""
import argparse
import glob
import math
import os
import re
import sys

import numpy as np

from nerlock.measure import MeasureError, _column, measure_ac, read_wrdata

ESTIMATES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches", "estimates.sp")

VCM = 1.0
AMPLITUDES_MVPP = (100.0,)
AMPLIFIERS = ("a1", "a2", "a3")
NODES = ("vin", "v2", "v3", "out")
PROBES = {"vin": "vin", "v2": "x1.v2", "v3": "x1.v3", "out": "out"}
# inputs (p, n) and output of each amplifier in the section
CONNECT = {"a1": ("vin", "v2", "v2"), "a2": ("v2", "v3", "v3"), "a3": ("v2", "v3", "v2")}
PINS = ("o", "p", "n")   # output, then the inputs: CONNECT's order turned
CELL = {"a1": ("nerlock_ota_fwd", ("t1a", "t1b", "r1")), "a2": ("nerlock_ota_fwd", ("t2a", "t2b", "r2")),
        "a3": ("nerlock_ota_fb", ("t3a", "t3b", "r3"))}
BANK_PORTS = ("t1a", "t1b", "t2a", "t2b", "t3a", "t3b", "r1", "r2", "r3", "ib")
TAIL_HOLD = 0.45        # unused tail sinks, as the ota bench holds them
FEED_HOLD = 1.0         # unused feed sinks
HARMONICS = 9
# The output current repeats to 4 digits from the second period on (tt, 100 mVpp), so a few
# periods of settling do; the record's two halves must agree (SETTLED). The solver's own
# noise of a few pA reached 1.1e-4 of the fundamental at 4 to 8 f0 in a fast_hot sample.
SETTLE_PERIODS = 4
RECORD_PERIODS = 6
POINTS_PER_PERIOD = 128
SETTLED = 3e-4          # largest phasor change between the record's halves, over the fundamental
NEWTON_STEPS = 4
STEP_V = 1e-3           # differential step for each amplifier's G
ENDS_V = (0.7, 0.8)     # differential inputs where the output current has saturated
END_SLOPE = 0.10        # saturated: slope between the ends below 10 % of G, as the ota bench
BALANCE_TOL_A = 1e-11   # residual output current at the section's DC
F0_TOL = 2e-3           # the deck's f0 against measure_ac's on the same sweep


class BudgetError(Exception):
    """A budget that cannot be made: the message says why."""


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def harmonic_phasors(t, x, f0, count=HARMONICS):
    """Phasors X_h (h = 0..count) of a record over whole periods of f0: x = sum Re(X_h e^(j h w t)).

    The record has a uniform step and both ends (as ngspice's linearize writes it); its last
    sample repeats the first and is dropped. Time is absolute, so phases refer to t = 0.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise BudgetError(f"budget: time and record differ in shape ({t.shape}, {x.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise BudgetError("budget: a record holds a NaN or infinite value")
    if t.size < 2:
        raise BudgetError("budget: a record of fewer than two samples")
    dt = np.diff(t)
    step = (t[-1] - t[0]) / (t.size - 1)
    if np.any(dt <= 0) or np.max(np.abs(dt - step)) > 0.01 * step:
        raise BudgetError("budget: the record's time step is not uniform")
    periods = (t[-1] - t[0]) * f0
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise BudgetError(f"budget: the record spans {periods:.4f} periods of {f0:g} Hz, not a whole number")
    if (t.size - 1) / periods < 2 * count + 2:
        raise BudgetError(f"budget: {(t.size - 1) / periods:.3g} samples a period, too few for "
                          f"{count} harmonics")
    tt, xx = t[:-1], x[:-1]
    w = 2 * math.pi * f0
    out = np.array([2 * np.mean(xx * np.exp(-1j * h * w * tt)) for h in range(count + 1)])
    out[0] /= 2
    return out


def settled_phasors(t, x, f0, count=HARMONICS, scale=None):
    """Harmonics 1..count of the whole record, after checking that its two halves agree within
    SETTLED of scale (default: the record's own fundamental)."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.size < 3 or t.size % 2 == 0:
        raise BudgetError(f"budget: a record of {t.size} samples does not split into two halves")
    mid = t.size // 2
    whole = harmonic_phasors(t, x, f0, count)[1:]
    first = harmonic_phasors(t[:mid + 1], x[:mid + 1], f0, count)[1:]
    second = harmonic_phasors(t[mid:], x[mid:], f0, count)[1:]
    scale = abs(whole[0]) if scale is None else scale
    if not scale > 0:
        raise BudgetError("budget: a record has no fundamental")
    change = np.max(np.abs(first - second)) / scale
    if change > SETTLED:
        raise BudgetError(f"budget: a record has not settled (its halves differ by {change:.2g} "
                          "of the fundamental)")
    return whole


def describing_function(i1, vd1, i_ss, vd_ss):
    """(N, N/G - 1): fundamental current over the differential input's fundamental, and its
    change against the small-signal G = i_ss/vd_ss at the same phasors."""
    if vd1 == 0 or vd_ss == 0 or i_ss == 0:
        raise BudgetError("budget: a zero phasor in the describing function")
    n = i1 / vd1
    return n, n / (i_ss / vd_ss) - 1


def hd_db(ih, i1):
    if ih == 0 or i1 == 0:
        raise BudgetError("budget: a harmonic or fundamental is exactly zero")
    return 20 * math.log10(abs(ih) / abs(i1))


def thd_db(harmonics, fundamental):
    """THD of harmonics 2..9 (array index 1.. of h = 1..9) over the fundamental."""
    harm = math.sqrt(float(np.sum(np.abs(np.asarray(harmonics)[1:]) ** 2)))
    if harm == 0 or fundamental == 0:
        raise BudgetError("budget: no harmonic or no fundamental")
    return 20 * math.log10(harm / abs(fundamental))


def drive_phasors(phasors, vout_pp):
    """The section's node phasors scaled and turned so that out is vout_pp/2 at phase 0."""
    if phasors.get("out", 0) == 0:
        raise BudgetError("budget: out's phasor is zero")
    scale = vout_pp / 2 / phasors["out"]
    return {n: v * scale for n, v in phasors.items()}


def linear_range(g, ends):
    """imax and VL = imax/G from the output current at -/+ENDS_V, saturated at both ends.

    ends: {v: current} at -ENDS_V[1], -ENDS_V[0], ENDS_V[0], ENDS_V[1]."""
    lo, hi = ENDS_V
    if not g > 0:
        raise BudgetError(f"budget: G is not positive ({g:.4g})")
    for sign in (-1, 1):
        slope = abs(ends[sign * hi] - ends[sign * lo]) / (hi - lo)
        if slope > END_SLOPE * g:
            raise BudgetError(f"budget: the output current is not saturated at {sign * hi:+g} V "
                              f"(slope {100 * slope / g:.3g} % of G)")
    imax = 0.5 * (ends[hi] - ends[-hi])
    if not imax > 0:
        raise BudgetError("budget: the output current does not change sign over the input")
    return imax, imax / g


def amplifier_figures(name, ih, iss, unit, drive, z, vl):
    """One amplifier at one amplitude.

    ih: its output current's harmonics 1..9; iss: the small-signal current at f0 per volt of
    out peak for the phasors unit (an AC); drive: the phasors of this record (out real);
    z: {node: out per amp into node at h f0}; vl: its linear range.
    """
    inp, inn, node = CONNECT[name]
    vd = drive[inp] - drive[inn]
    n, dg = describing_function(ih[0], vd, iss, unit[inp] - unit[inn])
    share = np.asarray(z[node]) * np.asarray(ih)
    return {
        "hd2_db": hd_db(ih[1], ih[0]), "hd3_db": hd_db(ih[2], ih[0]),
        "dg_pct": 100 * (abs(1 + dg) - 1), "dphi_deg": math.degrees(np.angle(1 + dg)),
        "vd_mv": abs(vd) * 1e3, "swing_vl": abs(vd) / vl,
        "hd2_out_db": hd_db(share[1], drive["out"]), "hd3_out_db": hd_db(share[2], drive["out"]),
    }


def pin_node(k, pin):
    """The section's node on amplifier k's pin o, p or n."""
    inp, inn, out = CONNECT[k]
    return {"o": out, "p": inp, "n": inn}[pin]


def section_figures(currents, z, drive):
    """The blocks' harmonics at out through the section's transimpedances, summed with phase.

    currents: {k: {pin: harmonics 1..9 of the current out of that pin into its node}}. The
    input pins' currents are the nonlinear part of the inputs' charge, small beside the outputs'."""
    share = {pin: sum(np.asarray(z[pin_node(k, pin)]) * np.asarray(c[pin]) for k, c in currents.items())
             for pin in PINS}
    total = share["o"] + share["p"] + share["n"]
    return {"sum_hd2_db": hd_db(total[1], drive["out"]), "sum_hd3_db": hd_db(total[2], drive["out"]),
            "sum_thd_db": thd_db(total, drive["out"]),
            "inputs_hd2_db": hd_db(share["p"][1] + share["n"][1], drive["out"])}


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def section_deck(header, netlist, root):
    """The ac bench's deck with a current source on vin, v2 and v3, then the node phasors
    and the transimpedances at f0."""
    body = open(os.path.join(root, "benches", "ac.sp")).read().splitlines()
    include = ".include cells/nerlock.spice"
    if include not in body or ".control" not in body or ".endc" not in body:
        raise BudgetError("budget: benches/ac.sp no longer has its include, .control and .endc lines")
    if not re.search(r"^\.subckt\s+nerlock\s", open(netlist).read(), re.I | re.M):
        raise BudgetError(f"budget: {netlist} has no nerlock macro")
    lines = ["Nerlock budget: the section's AC, its node phasors at f0 and the transimpedances to out",
             f".include {header}", f".include {netlist}"]
    for line in body[1:]:
        if line.strip() == include:
            continue
        if line.startswith(".include "):
            line = f".include {os.path.join(root, line.split(None, 1)[1].strip())}"
        if line.strip() == ".control":
            lines += ["* currents into vin, v2 and v3 for the transimpedances"]
            lines += [f"i{node} 0 {PROBES[node]} dc 0 ac 0" for node in NODES[:3]] + [""]
        if line.strip() == ".endc":
            lines += ["", "* f0 and the node phasors per volt of source",
                      "let ph = 180/pi*cph(h)", "meas ac f0 when ph=-90", "echo \"F f0 $&f0\"",
                      "set fsig = \"$&f0\"", f"let fh = {HARMONICS}*f0", "set fh = \"$&fh\"",
                      "ac lin 1 $fsig $fsig"]
            for name in NODES:
                lines += [f"let p = v({PROBES[name]})", "let pr = real(p)", "let pj = imag(p)",
                          f"echo \"P {name} $&pr $&pj\""]
            lines += ["", "* out per amp into vin, v2, v3, at f0 to 9 f0", "alter vsrc acmag = 0"]
            for node in NODES[:3]:
                lines += [f"alter i{node} acmag = 1", f"ac lin {HARMONICS} $fsig $fh", "let z = v(out)",
                          f"wrdata z_{node}.txt z", f"alter i{node} acmag = 0"]
        lines.append(line)
    return "\n".join(lines) + "\n"


def _bank(k=None):
    """A bank and PTAT reference: amplifier k's own (its unused sinks held), or one for all."""
    tag = f"_{k}" if k else ""
    used = CELL[k][1] if k else BANK_PORTS
    ports = [p + tag if p in used else ("tail" if p.startswith("t") else "feed") for p in BANK_PORTS]
    return [f"vrs{tag} vrs{tag} 0 {{vdd}}", f"bref{tag} vrs{tag} iref{tag} i=100n*(temper+273.15)/300.15",
            f"xb{tag} iref{tag} {' '.join(ports)} vdd 0 nerlock_bias"]


def _ac(v):
    return f"ac {abs(v):.9g} {math.degrees(np.angle(v)):.9g}"


def _sin(v, f0):
    # ngspice's SIN phase is a sine's, a phasor's that of a cosine
    return f"0 {abs(v):.9g} {f0:.9g} 0 0 {math.degrees(np.angle(v)) + 90:.9g}"


def record_name(a):
    return f"drive_{a:g}".replace(".", "p") + "mvpp.txt"


def blocks_deck(header, netlist, f0, unit, amplitudes_mvpp, as_section=False):
    """A1, A2, A3: offsets, the section's DC, the AC at the phasors, the saturated ends, and a
    transient at each amplitude. unit: node phasors per volt of out peak.

    Apart (the budget bench), each amplifier sits on its own bank with its output held at its
    DC level. As in the section (the model), one bank feeds the three and the buffer, each
    output swings with its node's phasor too, and the buffer is driven with v3 into its 2 pF
    load. One bank also takes about a third of the time, since a bank holds 358 transistors
    and an amplifier 26."""
    own = not as_section
    lines = [f"Nerlock budget blocks: A1, A2, A3 driven at f0 with the section's phasors, "
             f"{'each apart' if own else 'as in the section'}",
             f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", f"vtail tail 0 {TAIL_HOLD}", f"vfeed feed 0 {FEED_HOLD}", "vid vid 0 0"]
    if as_section:
        lines += ["", "* one bank and reference for the three and the buffer"] + _bank()
        lines += ["", "* buffer driven with v3 into the 2 pF load", f"vbq bq 0 dc {VCM}",
                  f"vbs bi bq dc 0 sin(0 0 {f0:.9g} 0 0 0)", "xbuf bi bo ib bx bx vdd 0 nerlock_buf",
                  f".include {ESTIMATES}", "cpw bo vdd {cpw}",
                  "xcl bo 0 sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4"]
    for k in AMPLIFIERS:
        cell, used = CELL[k]
        inp, inn, _ = CONNECT[k]
        lines += ["", f"* {k.upper()}" + (" on its own bank and reference" if own else "")]
        lines += _bank(k) if own else []
        for port, node, sign in (("p", inp, ""), ("n", inn, "-")):
            v = unit[node]
            lines += [f"vl_{k}{port} l_{k}{port} 0 dc {VCM}",
                      f"bd_{k}{port} d_{k}{port} l_{k}{port} v={sign}v(vid)/2",
                      f"vs_{k}{port} {k}{port} d_{k}{port} dc 0 {_ac(v)} sin(0 0 {f0:.9g} 0 0 0)"]
        bank = " ".join(p + (f"_{k}" if own else "") for p in used)
        lines += [f"vq_{k} q_{k} 0 dc {VCM}",
                  f"vo_{k} {k}o q_{k} dc 0 {_ac(0j if own else unit[CONNECT[k][2]])} "
                  f"sin(0 0 {f0:.9g} 0 0 0)",
                  f"x{k} {k}p {k}n {k}o {bank} vdd 0 {cell}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "",
              "* each amplifier's own offset and G with every port at VCM"]
    for tag, vid in (("0", 0.0), ("1", STEP_V)):
        lines += [f"alter vid dc = {vid:g}", "op"]
        for k in AMPLIFIERS:
            lines += [f"let x = i(vo_{k})", f"set i{tag}_{k} = \"$&x\""]
    lines += ["alter vid dc = 0"]
    for k in AMPLIFIERS:
        lines += [f"let g = (($i1_{k}) - ($i0_{k}))/{STEP_V:g}", f"set g_{k} = \"$&g\"",
                  "let x = -($i0_" + k + ")/g", f"echo \"OFFSET {k} $&g $&x\""]
    # d2 = v2 - v3 sets A2's current to zero and is A3's input too; d1 = vin - v2 lets A1 carry
    # A3's current
    lines += ["", "* the section's DC: A2 at balance, A1 carrying A3's current",
              "set d1 = 0", "set d2 = 0", f"repeat {NEWTON_STEPS}", "op",
              "let r2 = i(vo_a2)", "let r13 = i(vo_a1) + i(vo_a3)", "let s2 = -r2/($g_a2)",
              "let s1 = -(r13 + ($g_a3)*s2)/($g_a1)", "let n1 = ($d1) + s1", "let n2 = ($d2) + s2",
              f"let w2 = {VCM} - n1", "let w3 = w2 - n2", "set d1 = \"$&n1\"", "set d2 = \"$&n2\""]
    levels = {"v2": "w2", "v3": "w3"}
    for k in AMPLIFIERS:
        inp, inn, out = CONNECT[k]
        for src, node in ((f"vl_{k}p", inp), (f"vl_{k}n", inn), (f"vq_{k}", out)):
            if node in levels:
                lines.append(f"alter {src} dc = $&{levels[node]}")
    lines += ["alter vbq dc = $&w3"] if as_section else []
    lines += ["end", "op"]
    for k in AMPLIFIERS:
        lines += [f"let x = i(vo_{k})", f"echo \"BALANCE {k} $&x\""]
    lines += ["echo \"LEVELS $d1 $d2\"", "",
              "* small-signal output current at f0 for the phasors per volt of out",
              f"ac lin 1 {f0:.9g} {f0:.9g}"]
    for k in AMPLIFIERS:
        lines += [f"let x = i(vo_{k})", "let xr = real(x)", "let xj = imag(x)",
                  f"echo \"ISS {k} $&xr $&xj\""]
    lines += ["", "* saturated output currents about the section's DC"]
    ends = (-ENDS_V[1], -ENDS_V[0], ENDS_V[0], ENDS_V[1])
    for v in ends:
        lines += [f"alter vid dc = {v:g}", "op"]
        for k in AMPLIFIERS:
            lines += [f"let x = i(vo_{k})", f"echo \"END {k} {v:g} $&x\""]
    lines += ["alter vid dc = 0"]
    period = 1 / f0
    step = period / POINTS_PER_PERIOD
    start = SETTLE_PERIODS * period
    stop = start + RECORD_PERIODS * period
    branches = " ".join(f"v{'o' if pin == 'o' else 's'}_{k}{'' if pin == 'o' else pin}#branch"
                        for k in AMPLIFIERS for pin in PINS) + (" bo" if as_section else "")
    lines += ["", f"* driven records: {RECORD_PERIODS} periods after {SETTLE_PERIODS}, "
              f"{POINTS_PER_PERIOD} points a period", "save " + branches]
    for a in amplitudes_mvpp:
        for k in AMPLIFIERS:
            inp, inn, out = CONNECT[k]
            for port, node in (("p", inp), ("n", inn)):
                lines.append(f"alter @vs_{k}{port}[sin] = [ {_sin(unit[node] * a / 2e3, f0)} ]")
            if as_section:
                lines.append(f"alter @vo_{k}[sin] = [ {_sin(unit[out] * a / 2e3, f0)} ]")
        if as_section:
            lines.append(f"alter @vbs[sin] = [ {_sin(unit['v3'] * a / 2e3, f0)} ]")
        lines += [f"tran {step:.9g} {stop:.9g} {start:.9g} {step:.9g}", "linearize " + branches]
        # current out of each pin into its node: the output's, and each input source's
        for k in AMPLIFIERS:
            lines += [f"let o_{k} = i(vo_{k})", f"let p_{k} = i(vs_{k}p)", f"let n_{k} = i(vs_{k}n)"]
        columns = " ".join(f"{pin}_{k}" for k in AMPLIFIERS for pin in PINS)
        lines += ["let buf = v(bo)", f"wrdata {record_name(a)} {columns} buf"] if as_section else \
            [f"wrdata {record_name(a)} {columns}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

# record -> (fields before the values, number of values)
RECORDS = {"F": (1, 1), "P": (1, 2), "OFFSET": (1, 2), "BALANCE": (1, 1), "LEVELS": (0, 2),
           "ISS": (1, 2), "END": (2, 1)}


def parse_log(text):
    """{(kind, names...): [values]} from the decks' echo lines; garbled or repeated lines fail."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] not in RECORDS:
            continue
        names, count = RECORDS[parts[0]]
        if len(parts) != 1 + names + count:
            raise BudgetError(f"budget: unparsed record line: {line.strip()}")
        values = []
        for tok in parts[1 + names:]:
            try:
                value = float(tok)
            except ValueError:
                raise BudgetError(f"budget: garbled record line: {line.strip()}") from None
            if not math.isfinite(value):
                raise BudgetError(f"budget: a value is not finite: {line.strip()}")
            values.append(value)
        key = tuple(parts[:1 + names])
        if key in found:
            raise BudgetError(f"budget: record {' '.join(key)} printed twice")
        found[key] = values
    return found


def _need(found, keys):
    missing = [" ".join(k) for k in keys if k not in found]
    if missing:
        raise BudgetError(f"budget: {len(missing)} records missing, first: {missing[0]}")


def read_phasors(log_text):
    """f0 (Hz) and the node phasors per volt of source from the section deck's log."""
    found = parse_log(log_text)
    _need(found, [("F", "f0")] + [("P", n) for n in NODES])
    return found[("F", "f0")][0], {n: complex(*found[("P", n)]) for n in NODES}


def read_section(directory, log_text):
    """f0 (Hz), node phasors per volt of source, and z {node: out per amp into node at h f0},
    with the deck's f0 checked against the ac measurement of its own sweep."""
    f0, phasors = read_phasors(log_text)
    z = {}
    try:
        cols = read_wrdata(os.path.join(directory, "ac.txt"))
        ac = measure_ac(_column(cols, "frequency", "ac.txt"), _column(cols, "h", "ac.txt", True))
        for node in NODES[:3]:
            path = os.path.join(directory, f"z_{node}.txt")
            cols = read_wrdata(path)
            freq, zz = _column(cols, "frequency", path), _column(cols, "z", path, True)
            if freq.size != HARMONICS or np.max(np.abs(freq / (f0 * np.arange(1, HARMONICS + 1)) - 1)) > 1e-5:
                raise BudgetError(f"budget: {path} does not hold f0 to {HARMONICS} f0")
            z[node] = zz
    except MeasureError as exc:
        raise BudgetError(f"budget: {exc}") from exc
    if abs(ac["f0_khz"] * 1e3 / f0 - 1) > F0_TOL:
        raise BudgetError(f"budget: the deck's f0 {f0:.6g} Hz and the ac measurement's "
                          f"{ac['f0_khz'] * 1e3:.6g} Hz differ")
    return f0, phasors, z


def read_blocks(directory, log_text, f0, amplitudes_mvpp, as_section=False):
    """Per amplifier: G, own offset, DC input and current in the section, small-signal current,
    imax and VL, and at each amplitude the harmonics of the current out of each pin. As in the
    section, "buf" holds the harmonics of the buffer's output at each amplitude too."""
    found = parse_log(log_text)
    ends = (-ENDS_V[1], -ENDS_V[0], ENDS_V[0], ENDS_V[1])
    _need(found, [(r, k) for r in ("OFFSET", "BALANCE", "ISS") for k in AMPLIFIERS] + [("LEVELS",)]
          + [("END", k, f"{v:g}") for k in AMPLIFIERS for v in ends])
    d1, d2 = found[("LEVELS",)]
    if abs(found[("BALANCE", "a2")][0]) > BALANCE_TOL_A or \
            abs(found[("BALANCE", "a1")][0] + found[("BALANCE", "a3")][0]) > BALANCE_TOL_A:
        raise BudgetError("budget: the amplifiers did not reach the section's DC")
    blocks = {}
    for k in AMPLIFIERS:
        g, vos = found[("OFFSET", k)]
        imax, vl = linear_range(g, {v: found[("END", k, f"{v:g}")][0] for v in ends})
        blocks[k] = {"g": g, "vos": vos, "vd_dc": d1 if k == "a1" else d2,
                     "i_dc": found[("BALANCE", k)][0], "iss": complex(*found[("ISS", k)]),
                     "imax": imax, "vl": vl, "pins": {}}
    try:
        for a in amplitudes_mvpp:
            path = os.path.join(directory, record_name(a))
            cols = read_wrdata(path)
            t = _column(cols, "time", path)
            currents = {(k, pin): _column(cols, f"{pin}_{k}", path) for k in AMPLIFIERS for pin in PINS}
            for k in AMPLIFIERS:
                # an input's current is a fraction of a nA, near the solver's current tolerance,
                # and it adds to its node beside the outputs' currents, so it settles on their scale
                out = settled_phasors(t, currents[k, "o"], f0)
                blocks[k]["pins"][a] = {pin: settled_phasors(t, currents[k, pin], f0, scale=abs(out[0]))
                                        for pin in PINS[1:]}
                blocks[k]["pins"][a]["o"] = out
            if as_section:
                blocks.setdefault("buf", {})[a] = settled_phasors(t, _column(cols, "buf", path), f0)
    except MeasureError as exc:
        raise BudgetError(f"budget: {exc}") from exc
    return blocks


def figures(f0, phasors, z, blocks, amplitudes_mvpp):
    """The bench's figures: per amplifier and amplitude, then the section's sums and DC figures."""
    unit = drive_phasors(phasors, 2.0)
    many = len(amplitudes_mvpp) > 1
    out = {"f0_khz": f0 / 1e3}
    for a in amplitudes_mvpp:
        drive = drive_phasors(phasors, a / 1e3)
        tag = f"_{a:g}mvpp".replace(".", "p") if many else ""
        for k in AMPLIFIERS:
            fig = amplifier_figures(k, blocks[k]["pins"][a]["o"], blocks[k]["iss"], unit, drive, z,
                                    blocks[k]["vl"])
            for name, value in fig.items():
                base, unit_name = name.rsplit("_", 1)
                out[f"{k}_{base}{tag}_{unit_name}"] = value
        for name, value in section_figures({k: blocks[k]["pins"][a] for k in AMPLIFIERS}, z, drive).items():
            base, unit_name = name.rsplit("_", 1)
            out[f"{base}{tag}_{unit_name}"] = value
    for k in AMPLIFIERS:
        b = blocks[k]
        out.update({f"{k}_g_us": b["g"] * 1e6, f"{k}_vl_mv": b["vl"] * 1e3, f"{k}_vos_mv": b["vos"] * 1e3,
                    f"{k}_vdc_mv": b["vd_dc"] * 1e3, f"{k}_off_mv": (b["vd_dc"] - b["vos"]) * 1e3,
                    f"{k}_idc_na": b["i_dc"] * 1e9})
    return out


# ---------------------------------------------------------------------------
# Command bench and table
# ---------------------------------------------------------------------------

def ngspice(workdir, name, text):
    """Run one deck, one thread, as the model does; its log text, or BudgetError."""
    from nerlock import model
    try:
        return model.ngspice(workdir, name, text)
    except model.ModelError as exc:
        raise BudgetError(str(exc).replace("model:", "budget:", 1)) from exc


def parse_amplitudes(text):
    try:
        values = tuple(float(v) for v in text.split(","))
    except ValueError:
        raise BudgetError(f"budget: amplitudes {text!r} are not numbers separated by commas") from None
    if not values or any(not (math.isfinite(v) and v > 0) for v in values) or len(set(values)) != len(values):
        raise BudgetError(f"budget: amplitudes {text!r} must be distinct positive mVpp")
    return values


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_run_figures(path):
    """`name = value` lines of one command log; none, a repeat or a garbled value fails."""
    if not os.path.isfile(path):
        raise BudgetError(f"budget: {path} is missing")
    found = {}
    for line in open(path, encoding="utf-8", errors="replace"):
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise BudgetError(f"budget: {path}: {m.group(2)!r} is not a number") from None
        if not math.isfinite(value) or m.group(1) in found:
            raise BudgetError(f"budget: {path}: {m.group(1)} is not finite or printed twice")
        found[m.group(1)] = value
    if not found:
        raise BudgetError(f"budget: {path} holds no figures")
    return found


def table(runs):
    """Markdown table of every corner and sample of the given `signoff sim` folders."""
    columns = []
    for run in runs:
        logs = sorted(glob.glob(os.path.join(run, "spec", "budget", "*", "command.log")),
                      key=lambda p: [int(s) if s.isdigit() else s for s in re.split(r"(\d+)", p)])
        if not logs:
            raise BudgetError(f"budget: no budget run under {run}")
        for path in logs:
            name, fig = os.path.basename(os.path.dirname(path)), read_run_figures(path)
            # a sample run repeats its corner's nominal run, which is tabled once
            seen = dict(columns).get(name)
            if seen is None:
                columns.append((name, fig))
            elif seen != fig:
                raise BudgetError(f"budget: two runs of {name} differ ({path})")
    names = []
    for _, fig in columns:
        names += [n for n in fig if n not in names]
    lines = ["| figure | " + " | ".join(c for c, _ in columns) + " |", "|---|" + "---|" * len(columns)]
    for n in names:
        cells = [f"{fig[n]:.4g}" if n in fig else "-" for _, fig in columns]
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--amplitudes", default=",".join(f"{a:g}" for a in AMPLITUDES_MVPP),
                   help="output amplitudes in mVpp, separated by commas")
    p.add_argument("--table", nargs="+", metavar="RUN", help="table the figures of these runs")
    a = p.parse_args(argv)
    if a.table:
        try:
            print(table(a.table))
        except BudgetError as exc:
            print(f"budget: FAILED: {exc}", file=sys.stderr)
            return 1
        return 0
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and workdir):
        print("budget: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        amplitudes = parse_amplitudes(a.amplitudes)
        log = ngspice(workdir, "budget_section", section_deck(header, netlist, os.getcwd()))
        f0, phasors, z = read_section(workdir, log)
        unit = drive_phasors(phasors, 2.0)
        log = ngspice(workdir, "budget_blocks", blocks_deck(header, netlist, f0, unit, amplitudes))
        fig = figures(f0, phasors, z, read_blocks(workdir, log, f0, amplitudes), amplitudes)
    except (BudgetError, OSError) as exc:
        print(f"budget: FAILED: {exc}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        if not math.isfinite(value):
            print(f"budget: FAILED: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
