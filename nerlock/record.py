"""The long record: doc/record.md from the runs that `make record` leaves.

`make record` runs each record through `signoff sim` and keeps, in build/record, for each
run NAME: NAME.cmd (the command), NAME.date (`date` at its start), NAME.seconds (wall
time), NAME.rc (exit status) and NAME.log. The run itself is in build/signoff/record/NAME.
The runs irefPCT_low and irefPCT_high take the bench reference to the ends of +/-PCT %;
`--iref-next` tells `make record` which tolerance to run next.
Any missing, failed or garbled input stops the generator with a message and exit status 1.
"""
import argparse
import csv
import math
import os
import re
import sys

import numpy as np

from nerlock import measure, model
from nerlock.measure import MeasureError

CORNERS = ("tt", "slow_cold", "fast_hot")
THD_TARGETS_MVPP = (25, 50, 100, 200, 300, 400)
THD_TOL = measure.THD_MVPP_TOL
SAMPLES = 300
Q_RANGE = (2.8, 6.5)
F0_RANGE_KHZ = (8.0, 12.0)
Q_ROWS = ("q_mismatch", "q_mismatch_corners")
F0_ROWS = ("f0_mismatch",)
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
IREF_ENDS = ("low", "high")
IREF_PARAM = "irefscale"
IREF_MAX_PCT = 20


class RecordError(Exception):
    """A record that cannot be read: the message says why."""


# ---------------------------------------------------------------------------
# THD at any amplitude
# ---------------------------------------------------------------------------

def fundamental_mvpp(t, out):
    """Peak-to-peak of out's fundamental as measure_thd takes it: DFT bin 10 of the record
    without its last sample."""
    t = measure._check_increasing(t, "thd: time", measure.THD_MIN_SAMPLES + 1)
    out = np.asarray(out, dtype=float)
    measure._same_length("thd", t, out)
    measure._finite(out, what="thd: out")
    x = out[:-1]
    spec = np.fft.rfft(x - x.mean())
    return 2.0 * 2.0 * abs(spec[measure.THD_CYCLES]) / x.size * 1e3


def thd_at(t, out, target_mvpp=None):
    """measure_thd's figures for a record whose fundamental is target_mvpp within 2 %
    (any amplitude when target_mvpp is None).

    measure_thd holds its record to 100 mVpp. THD and the harmonics are ratios, so the
    record is scaled about its mean to 100 mVpp of fundamental and measured there;
    out_mvpp is the record's own amplitude.
    """
    mvpp = fundamental_mvpp(t, out)
    if mvpp <= 0:
        raise MeasureError("thd: no fundamental")
    if target_mvpp is not None and abs(mvpp - target_mvpp) > target_mvpp * THD_TOL:
        raise MeasureError(f"thd: out's fundamental is {mvpp:.4g} mVpp, the target is "
                           f"{target_mvpp:g} mVpp +/- {100 * THD_TOL:g}%")
    out = np.asarray(out, dtype=float)
    scaled = out.mean() + (out - out.mean()) * (measure.THD_MVPP / mvpp)
    figures = measure.measure_thd(t, scaled)
    figures["out_mvpp"] = mvpp
    return figures


def gain_change_db(out_mvpp, drive_mv, h_f0):
    """Gain at f0 (out's fundamental over the drive's amplitude) against the small-signal
    |H(f0)|, in dB; out_mvpp is peak to peak and drive_mv is the drive's peak."""
    for name, value in (("out's fundamental", out_mvpp), ("the drive", drive_mv),
                        ("|H(f0)|", h_f0)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"gain: {name} is {value:g}, expected a positive number")
    return 20.0 * math.log10(out_mvpp / (2.0 * drive_mv) / h_f0)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def _read_text(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing: run `make record` first")
    with open(path, encoding="utf-8", errors="replace") as fh:
        return fh.read()


def read_run(runs, name, missed_ok=False):
    """Command, date, wall time and log of run NAME; fails unless it exited 0.

    signoff sim exits 1 when a row misses its limits. With missed_ok such a run is read, and
    the caller must find the samples that missed."""
    base = os.path.join(runs, name)
    rc = _read_text(base + ".rc").strip()
    if rc != "0" and not (missed_ok and rc == "1"):
        raise RecordError(f"{base}.rc: run {name} exited with {rc!r}; see {base}.log")
    seconds = _read_text(base + ".seconds").strip()
    if not seconds.isdigit():
        raise RecordError(f"{base}.seconds: {seconds!r} is not a whole number of seconds")
    command = _read_text(base + ".cmd").strip()
    date = _read_text(base + ".date").strip()
    if not command or "\n" in command:
        raise RecordError(f"{base}.cmd: expected the one command line of the run")
    if not date or "\n" in date:
        raise RecordError(f"{base}.date: expected one line from `date`")
    log = _read_text(base + ".log")
    m = re.search(r"Schematic of ([^;]+);", log)
    if not m:
        raise RecordError(f"{base}.log: no line says which cells ran as schematics")
    return {"name": name, "command": command, "date": date, "seconds": int(seconds),
            "schematic": m.group(1).strip(), "rc": int(rc)}


def _missed_explained(run, outside):
    """A run that exited 1 must have samples outside its rows' limits."""
    if run["rc"] and not outside:
        raise RecordError(f"run {run['name']} exited with '{run['rc']}' with every sample "
                          "inside its rows' limits; see its log")


def read_figures(path, names):
    """Values of `name = number` lines in an ngspice log, one line for each name."""
    found = {}
    for lineno, line in enumerate(_read_text(path).splitlines(), start=1):
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m or m.group(1) not in names:
            continue
        if m.group(1) in found:
            raise RecordError(f"{path}: line {lineno}: {m.group(1)} is printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise RecordError(f"{path}: line {lineno}: {m.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {lineno}: {m.group(1)} is not finite")
        found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise RecordError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_values(path):
    """Rows of a signoff spec/values.csv: (row, where, value)."""
    text = _read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    rows = []
    for lineno, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RecordError(f"{path}: line {lineno} has {len(fields)} fields, expected "
                              f"{len(VALUES_HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            raise RecordError(f"{path}: line {lineno}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: line {lineno}: value is not finite")
        rows.append((fields[0], fields[1], value))
    return rows


def sample_values(rows, row_names, corner, count, path):
    """Per-sample values of a figure at corner, numbered 1..count.

    Where two rows judge the same figure, they must agree sample by sample."""
    pattern = re.compile(rf"{re.escape(corner)} sample (\d+)")
    values = {}
    for row, where, value in rows:
        if row not in row_names:
            continue
        m = pattern.fullmatch(where)
        if not m:
            continue
        k = int(m.group(1))
        if k in values and values[k] != value:
            raise RecordError(f"{path}: sample {k} of {'/'.join(row_names)} at {corner} "
                              f"reads {values[k]:g} and {value:g}")
        values[k] = value
    if sorted(values) != list(range(1, count + 1)):
        raise RecordError(f"{path}: {len(values)} samples of {'/'.join(row_names)} at "
                          f"{corner}, expected samples 1 to {count}")
    return np.array([values[k] for k in range(1, count + 1)])


def nominal_value(rows, row_name, corner, path):
    hits = [v for r, w, v in rows if r == row_name and w == corner]
    if len(hits) != 1:
        raise RecordError(f"{path}: {len(hits)} values of row {row_name} at {corner}, expected 1")
    return hits[0]


def spread(x):
    """min, max, mean and sample standard deviation (n - 1)."""
    x = np.asarray(x, dtype=float)
    if x.size < 2:
        raise RecordError(f"spread of {x.size} values")
    return {"min": float(x.min()), "max": float(x.max()), "mean": float(x.mean()),
            "sigma": float(x.std(ddof=1))}


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def thd_record(runs, out_root, corner):
    run = read_run(runs, f"thd_sweep_{corner}")
    folder = os.path.join(out_root, run["name"], "spec", "thd_sweep", corner)
    # hf0 is the deck's small-signal |out/src| at f0, printed by its meas line
    names = ["hf0"] + [f"{k}_{t}" for t in THD_TARGETS_MVPP for k in ("drive_mv", "reached")]
    figures = read_figures(os.path.join(folder, "run.log"), names)
    points = []
    for target in THD_TARGETS_MVPP:
        path = os.path.join(folder, f"thd_{target}.txt")
        cols = measure.read_wrdata(path)
        t = measure._column(cols, "time", path)
        out = measure._column(cols, "out", path)
        reached = figures[f"reached_{target}"]
        if reached not in (0.0, 1.0):
            raise RecordError(f"{folder}/run.log: reached_{target} = {reached:g}, expected 0 or 1")
        point = {"target": target, "reached": bool(reached),
                 "drive_mv": figures[f"drive_mv_{target}"], "unmeasured": None}
        try:
            point.update(thd_at(t, out, target if reached else None))
        except MeasureError as e:
            if reached:
                raise RecordError(f"{path}: {e}") from None
            # a missed target's record may be too distorted to measure; the miss stands
            point.update(unmeasured=str(e), out_mvpp=fundamental_mvpp(t, out))
        try:
            point["gain_db"] = gain_change_db(point["out_mvpp"], point["drive_mv"],
                                              figures["hf0"])
        except MeasureError as e:
            raise RecordError(f"{folder}/run.log: {e}") from None
        point["gain"] = point["out_mvpp"] / (2.0 * point["drive_mv"])
        point["h_f0"] = figures["hf0"]
        points.append(point)
    return run, points


def _outside(x, limits):
    return int(np.sum((x < limits[0]) | (x > limits[1])))


def mismatch_record(runs, out_root, corner, count=SAMPLES):
    run = read_run(runs, f"ac300_{corner}", missed_ok=True)
    path = os.path.join(out_root, run["name"], "spec", "values.csv")
    rows = read_values(path)
    q = sample_values(rows, Q_ROWS, corner, count, path)
    f0 = sample_values(rows, F0_ROWS, corner, count, path)
    qs, fs = spread(q), spread(f0)
    figures = {
        "count": count, "q": qs, "f0": fs, "f0_samples": f0,
        "sigma_1_alpha": qs["sigma"] / (2.0 * qs["mean"] ** 2),
        "q_out": _outside(q, Q_RANGE), "f0_out": _outside(f0, F0_RANGE_KHZ),
    }
    _missed_explained(run, figures["q_out"] + figures["f0_out"])
    return run, figures


def iref_values(rows, count, path):
    """Corner, reference scale and per-sample Q and f0 of an ac run made with --at irefscale=S."""
    pattern = re.compile(rf"(\w+) {IREF_PARAM}=(\S+) sample \d+")
    found = {m.groups() for _, where, _ in rows if (m := pattern.fullmatch(where))}
    if len(found) != 1:
        raise RecordError(f"{path}: samples at {len(found)} pairs of corner and {IREF_PARAM}, "
                          "expected one")
    corner, text = found.pop()
    if corner not in CORNERS:
        raise RecordError(f"{path}: corner {corner} is not one of {', '.join(CORNERS)}")
    try:
        scale = float(text)
    except ValueError:
        raise RecordError(f"{path}: {IREF_PARAM}={text} is not a number") from None
    if not (math.isfinite(scale) and scale > 0):
        raise RecordError(f"{path}: {IREF_PARAM}={text} is not a positive number")
    where = f"{corner} {IREF_PARAM}={text}"
    return (corner, scale, sample_values(rows, Q_ROWS, where, count, path),
            sample_values(rows, F0_ROWS, where, count, path))


def iref_run(runs, out_root, pct, end, count=SAMPLES):
    """Run irefPCT_END: 300 samples of ac with the reference at one end of +/-PCT %."""
    run = read_run(runs, f"iref{pct}_{end}", missed_ok=True)
    path = os.path.join(out_root, run["name"], "spec", "values.csv")
    corner, scale, q, f0 = iref_values(read_values(path), count, path)
    expected = 1.0 - pct / 100.0 if end == "low" else 1.0 + pct / 100.0
    if abs(scale - expected) > 1e-9:
        raise RecordError(f"{path}: {IREF_PARAM} is {scale:g}, but run {run['name']} is the "
                          f"{end} end of +/-{pct} %, {expected:g}")
    figures = {"pct": pct, "end": end, "corner": corner, "scale": scale, "f0_samples": f0,
               "f0": spread(f0), "f0_out": _outside(f0, F0_RANGE_KHZ),
               "q_out": _outside(q, Q_RANGE)}
    _missed_explained(run, figures["q_out"] + figures["f0_out"])
    return run, figures


def iref_tested(runs):
    """Whole percents of the irefPCT_low and irefPCT_high runs under runs; both ends each."""
    if not os.path.isdir(runs):
        raise RecordError(f"{runs} is missing: run `make record` first")
    ends = {}
    for name in os.listdir(runs):
        m = re.fullmatch(r"iref(\d+)_(\w+)\.cmd", name)
        if m:
            ends.setdefault(int(m.group(1)), set()).add(m.group(2))
    for pct, found in sorted(ends.items()):
        if found != set(IREF_ENDS) or not 1 <= pct <= IREF_MAX_PCT:
            raise RecordError(f"{runs}: runs of +/-{pct} % of iref at the ends "
                              f"{', '.join(sorted(found))}, expected iref{pct}_low and "
                              f"iref{pct}_high, 1 to {IREF_MAX_PCT} %")
    return sorted(ends)


def iref_corners(mismatch):
    """The corners of the lowest and of the highest f0 in the nominal-reference samples."""
    low = min(mismatch, key=lambda c: c[2]["f0"]["min"])[0]
    high = max(mismatch, key=lambda c: c[2]["f0"]["max"])[0]
    return low, high


def iref_tolerance(mismatch, held):
    """Widest whole-percent tolerance of iref found so far, and the next one to run.

    mismatch: [(corner, run, figures)] at the nominal reference; held: {pct: True when every
    sample at both ends stays inside f0 8-12 kHz}. f0 rises with iref, so a tolerance that
    fails makes every wider one fail. Returns (widest, next): next is None once widest + 1
    has failed, and widest is None when the nominal reference already fails.
    """
    if any(m["f0_out"] for _, _, m in mismatch):
        return None, None
    held = {0: True, **held}
    widest = max(p for p, ok in held.items() if ok)
    narrower = sorted(p for p, ok in held.items() if not ok and p < widest)
    if narrower:
        raise RecordError(f"iref: +/-{narrower[0]} % fails but +/-{widest} % holds")
    failed = [p for p, ok in held.items() if not ok]
    if failed and min(failed) == widest + 1:
        return widest, None
    if failed:
        return widest, min(failed) - 1
    if widest > 0:
        return widest, widest + 1
    # first step: f0 taken one for one with iref from the nominal extremes
    fmin = min(m["f0"]["min"] for _, _, m in mismatch)
    fmax = max(m["f0"]["max"] for _, _, m in mismatch)
    margin = min(1.0 - F0_RANGE_KHZ[0] / fmin, F0_RANGE_KHZ[1] / fmax - 1.0)
    return widest, max(1, math.floor(100.0 * margin))


def iref_record(runs, out_root, mismatch):
    """The runs of every tested tolerance, checked against the nominal samples' corners."""
    low, high = iref_corners(mismatch)
    nominal = {corner: m for corner, _, m in mismatch}
    tested = []
    for pct in iref_tested(runs):
        for end, corner in zip(IREF_ENDS, (low, high)):
            run, fig = iref_run(runs, out_root, pct, end)
            if fig["corner"] != corner:
                raise RecordError(f"run {run['name']} is at {fig['corner']}, but the {end} end "
                                  f"belongs at {corner}")
            # the same seeds give the same samples, so each sample is its own reference
            ratio = fig["f0_samples"] / nominal[corner]["f0_samples"]
            fig["sensitivity"] = spread(np.log(ratio) / math.log(fig["scale"]))
            tested.append((run, fig))
    held = {}
    for _, fig in tested:
        held[fig["pct"]] = held.get(fig["pct"], True) and fig["f0_out"] == 0
    widest, step = iref_tolerance(mismatch, held)
    return {"low": low, "high": high, "tested": tested, "widest": widest, "next": step}


def ac_record(runs, out_root, corner):
    run = read_run(runs, f"ac_{corner}")
    path = os.path.join(out_root, run["name"], "spec", "values.csv")
    rows = read_values(path)
    return run, {"f0": nominal_value(rows, "f0", corner, path),
                 "q": nominal_value(rows, "q", corner, path)}


def largest_at(points, level=model.THD_LIMIT_DB):
    """Output (mVpp) where a THD sweep first rises through level, linear in log amplitude."""
    met = [p for p in points if p["reached"]]
    for lo, hi in zip(met, met[1:]):
        if lo["thd_db"] < level <= hi["thd_db"]:
            x = (level - lo["thd_db"]) / (hi["thd_db"] - lo["thd_db"])
            return math.exp(math.log(lo["out_mvpp"]) + x * math.log(hi["out_mvpp"] / lo["out_mvpp"]))
    return None


def model_record(runs, out_root, corner, root="."):
    """The model's THD at the sweep's targets and its largest output, from the model bench's run."""
    run = read_run(runs, f"model_{corner}")
    folder = os.path.join(out_root, run["name"], "spec", "model", corner)
    m = re.search(r"^\.temp\s+(\S+)\s*$", _read_text(os.path.join(folder, "header.spice")), re.M)
    if not m:
        raise RecordError(f"{folder}/header.spice: no .temp line")
    try:
        wires = model.section_wire_loads(_read_text(os.path.join(folder, "cells.spice")),
                                         _read_text(os.path.join(root, "cells", "nerlock.spice")))
        blocks = model.read_blocks(folder, _read_text(os.path.join(folder, "model_blocks.log")),
                                   *wires, temp_c=float(m.group(1)))
        f0 = model.small_signal(blocks)["f0_khz"] * 1e3
        thd = {t: model.thd(blocks, t / 1e3, f0) for t in THD_TARGETS_MVPP}
        vmax, limited = model.largest_output(blocks, f0)
    except (model.ModelError, ValueError) as e:
        raise RecordError(f"{folder}: {e}") from None
    return run, {"thd": thd, "vmax_mvpp": vmax * 1e3, "swing_limited": limited}


# ---------------------------------------------------------------------------
# Document
# ---------------------------------------------------------------------------

def _runs_lines(runs):
    lines = ["| run | command | started | wall time |", "|---|---|---|---|"]
    for r in runs:
        lines.append(f"| {r['name']} | `{r['command']}` | {r['date']} | {r['seconds']} s |")
    return lines


def _views(runs):
    views = {r["schematic"] for r in runs}
    if len(views) != 1:
        raise RecordError("the runs differ in which cells ran as schematics: "
                          + "; ".join(sorted(views)))
    return views.pop()


def iref_lines(iref):
    low, high = iref["low"], iref["high"]
    out = ["## f0 against the reference's tolerance", "",
           "f0 follows iref. The ac bench runs the same 300 fixed-seed samples with the bench "
           f"reference scaled by {IREF_PARAM} (`--at {IREF_PARAM}=S`), the low end of each "
           f"tolerance at {low}, where f0 is lowest, and the high end at {high}, where it is "
           "highest. The search starts from the whole percent that the nominal extremes allow "
           "with f0 taken one for one with iref, and widens or narrows by one percent until one "
           "tolerance holds and the next fails. The sensitivity is d ln f0 / d ln iref of each "
           "sample against its own f0 at the nominal reference.", "",
           "| tolerance | end | corner | iref scale | f0 min (kHz) | f0 max (kHz) "
           "| outside f0 8-12 kHz | sensitivity mean (min-max) |",
           "|---|---|---|---|---|---|---|---|"]
    for _, fig in iref["tested"]:
        f, k = fig["f0"], fig["sensitivity"]
        out.append(f"| +/-{fig['pct']} % | {fig['end']} | {fig['corner']} | {fig['scale']:.2f} "
                   f"| {f['min']:.3f} | {f['max']:.3f} | {fig['f0_out']} of {SAMPLES} "
                   f"| {k['mean']:.3f} ({k['min']:.3f}-{k['max']:.3f}) |")
    out.append("")
    widest = iref["widest"]
    if widest is None:
        out.append("At the nominal reference some samples already leave f0 8-12 kHz, so no "
                   "tolerance of iref keeps every sample inside.")
    else:
        failed = [fig for _, fig in iref["tested"] if fig["pct"] == widest + 1]
        out.append("The widest whole-percent tolerance of iref that keeps every sample inside "
                   + (f"f0 8-12 kHz is +/-{widest} %." if widest else
                      "f0 8-12 kHz is under 1 %."))
        for fig in failed:
            if fig["f0_out"]:
                edge = fig["f0"]["min"] if fig["end"] == "low" else fig["f0"]["max"]
                out.append(f"At +/-{widest + 1} % {fig['f0_out']} of {SAMPLES} samples at "
                           f"{fig['corner']} leave it ({edge:.3f} kHz at the {fig['end']} end).")
    out += [""] + _runs_lines([r for r, _ in iref["tested"]]) + [""]
    return out


def write_markdown(thd, mismatch, ac, models, iref):
    """thd, mismatch, ac, models: lists of (corner, run, figures); iref: iref_record's."""
    all_runs = [r for part in (thd, mismatch, ac, models) for _, r, _ in part]
    all_runs += [r for r, _ in iref["tested"]]
    out = ["# Nerlock long record", "",
           "This file is generated by nerlock/record.py (`make record`) from the runs under "
           "build/signoff/record. Every run simulates A1/A2, A3 and the capacitor pair from "
           f"their Magic extractions and {_views(all_runs)} from their netlists, as "
           "signoff/nerlock.toml does.", ""]

    out += ["## THD against output amplitude at f0", "",
            "The thd_sweep bench drives the section at its own f0 through 50 kOhm into 2 pF "
            "after a power-up ramp, and rescales the drive until out's fundamental is within "
            "0.5 % of each target (at most 10 runs, at most 0.5 V peak). THD is harmonics 2 to "
            "9 of a 10-period record, as in the thd bench. The gain is out's fundamental over "
            "the drive's amplitude, and its change is against the small-signal |out/src| at f0 "
            "from the same deck's AC analysis.", "",
            "| corner | target (mVpp) | out (mVpp) | drive (mV peak) | THD (dB) | HD2 (dB) "
            "| HD3 (dB) | gain | gain change (dB) | target |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner, _, points in thd:
        for p in points:
            state = "reached" if p["reached"] else "missed"
            if p["unmeasured"]:
                figures = "not measured | | "
            else:
                figures = f"{p['thd_db']:.1f} | {p['hd2_db']:.1f} | {p['hd3_db']:.1f}"
            out.append(f"| {corner} | {p['target']} | {p['out_mvpp']:.1f} | {p['drive_mv']:.3f} "
                       f"| {figures} | {p['gain']:.3f} | {p['gain_db']:.2f} | {state} |")
            if p["reached"]:
                continue
            miss = (f"At {corner} the {p['target']} mVpp target was missed. The last run, at "
                    f"{p['drive_mv']:.1f} mV peak of drive, gave {p['out_mvpp']:.1f} mVpp")
            if p["unmeasured"]:
                miss += f", and its THD could not be measured ({p['unmeasured']})."
            else:
                miss += ", and its THD is given at that amplitude."
            misses.append(miss)
    out.append("")
    for miss in misses or ["Every target was reached."]:
        out += [miss, ""]
    done = [c for c, _, _ in thd]
    left = [c for c in CORNERS if c not in done]
    if left:
        out += [f"The sweep was not run at {' and '.join(left)}.", ""]
    out += ["The next table gives the gain at f0 against the small-signal gain, in dB, at each "
            "target. A missed target shows the gain at the amplitude it reached.", "",
            "| corner | small-signal |H(f0)| | " + " | ".join(f"{t} mVpp" for t in THD_TARGETS_MVPP)
            + " |", "|---|---|" + "---|" * len(THD_TARGETS_MVPP)]
    for corner, _, points in thd:
        out.append(f"| {corner} | {points[0]['h_f0']:.3f} | "
                   + " | ".join(f"{p['gain_db']:.2f}" for p in points) + " |")
    out += [""] + _runs_lines([r for _, r, _ in thd]) + [""]

    out += ["## The model against the THD sweep", "",
            "The model (nerlock/model.py) drives the amplifiers, the buffer and the input pins "
            "in block simulations at the corner with the section's own phasors at f0, and takes "
            "each harmonic and gain change from them. The largest output at -40 dB THD is "
            "interpolated in log amplitude between the sweep's points.", "",
            "| corner | source | " + " | ".join(f"{t} mVpp" for t in THD_TARGETS_MVPP)
            + " | largest output at -40 dB THD (mVpp) |",
            "|---|---|" + "---|" * (len(THD_TARGETS_MVPP) + 1)]
    sweeps = {corner: points for corner, _, points in thd}
    for corner, _, mod in models:
        if corner in sweeps:
            by_target = {p["target"]: p for p in sweeps[corner]}
            cells = [f"{by_target[t]['thd_db']:.1f}" if by_target[t]["reached"] else "missed"
                     for t in THD_TARGETS_MVPP]
            largest = largest_at(sweeps[corner])
            cells.append(f"{largest:.0f}" if largest else "not crossed in the sweep")
            out.append(f"| {corner} | thd_sweep | " + " | ".join(cells) + " |")
        cells = [f"{mod['thd'][t]:.1f}" for t in THD_TARGETS_MVPP]
        cells.append(f"{mod['vmax_mvpp']:.0f}" + (" (swing limit)" if mod["swing_limited"] else ""))
        out.append(f"| {corner} | model | " + " | ".join(cells) + " |")
    out.append("")
    left = [c for c in CORNERS if c not in [c for c, _, _ in models]]
    if left:
        out += [f"The model was not run at {' and '.join(left)}.", ""]
    out += _runs_lines([r for _, r, _ in models]) + [""]

    out += [f"## Q and f0 over {SAMPLES} mismatch samples", "",
            "Fixed-seed mismatch samples of the ac bench. Sigma is the sample standard "
            "deviation, and sigma(1-alpha) is sigma_Q / (2 Q^2) at the mean Q.", "",
            "| corner | Q min | Q max | Q mean | Q sigma | sigma(1-alpha) | f0 min (kHz) "
            "| f0 max (kHz) | f0 mean (kHz) | f0 sigma (kHz) | outside Q 2.8-6.5 "
            "| outside f0 8-12 kHz |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, _, m in mismatch:
        q, f = m["q"], m["f0"]
        out.append(f"| {corner} | {q['min']:.3f} | {q['max']:.3f} | {q['mean']:.3f} "
                   f"| {q['sigma']:.3f} | {m['sigma_1_alpha']:.5f} | {f['min']:.3f} "
                   f"| {f['max']:.3f} | {f['mean']:.3f} | {f['sigma']:.3f} "
                   f"| {m['q_out']} of {m['count']} | {m['f0_out']} of {m['count']} |")
    out += [""] + _runs_lines([r for _, r, _ in mismatch]) + [""]

    out += iref_lines(iref)

    out += ["## AC response at three corners", "",
            "These runs have no mismatch. Their curves are in doc/ac_corners.png "
            "(`make plots`).", "",
            "| corner | f0 (kHz) | Q |", "|---|---|---|"]
    for corner, _, a in ac:
        out.append(f"| {corner} | {a['f0']:.3f} | {a['q']:.3f} |")
    out += [""] + _runs_lines([r for _, r, _ in ac]) + [""]
    return "\n".join(out)


def iref_next(runs, sims):
    try:
        mismatch = [(c, *mismatch_record(runs, sims, c)) for c in CORNERS]
        iref = iref_record(runs, sims, mismatch)
    except (RecordError, MeasureError) as e:
        print(f"record: FAILED: {e}", file=sys.stderr)
        return 1
    pct = iref["next"]
    if pct is not None:
        if pct > IREF_MAX_PCT:
            print(f"record: FAILED: iref tolerance search passed {IREF_MAX_PCT} %", file=sys.stderr)
            return 1
        print(f"{pct} {iref['low']} {1 - pct / 100:.2f} {iref['high']} {1 + pct / 100:.2f}")
    return 0


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--runs", default="build/record", help="command, date and status files")
    p.add_argument("--sims", default="build/signoff/record", help="the signoff sim folders")
    p.add_argument("--thd-corners", default=" ".join(CORNERS),
                   help="corners of the THD sweep, separated by spaces")
    p.add_argument("--model-corners", default=" ".join(CORNERS),
                   help="corners of the model runs, separated by spaces (none leaves them out)")
    p.add_argument("--root", default=".", help="the project, for the section's netlist")
    p.add_argument("--out", default="doc/record.md")
    p.add_argument("--iref-next", action="store_true",
                   help="print the next tolerance of iref to run (percent, then the low end's "
                   "corner and scale and the high end's), nothing once the widest is found")
    a = p.parse_args(argv)
    if a.iref_next:
        return iref_next(a.runs, a.sims)
    thd_corners = a.thd_corners.split()
    model_corners = a.model_corners.split()
    unknown = [c for c in thd_corners + model_corners if c not in CORNERS]
    if not thd_corners or unknown:
        print(f"record: corners {a.thd_corners!r}, {a.model_corners!r}: expected some of "
              f"{', '.join(CORNERS)}", file=sys.stderr)
        return 1
    try:
        thd = [(c, *thd_record(a.runs, a.sims, c)) for c in thd_corners]
        mismatch = [(c, *mismatch_record(a.runs, a.sims, c)) for c in CORNERS]
        ac = [(c, *ac_record(a.runs, a.sims, c)) for c in CORNERS]
        models = [(c, *model_record(a.runs, a.sims, c, a.root)) for c in model_corners]
        iref = iref_record(a.runs, a.sims, mismatch)
        if iref["next"] is not None:
            raise RecordError(f"the iref runs do not bracket the widest tolerance: +/-"
                              f"{iref['next']} % is still to run (make record runs it)")
        text = write_markdown(thd, mismatch, ac, models, iref)
    except (RecordError, MeasureError) as e:
        print(f"record: FAILED: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w", encoding="utf-8") as fh:
        fh.write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
