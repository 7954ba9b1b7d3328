"""nerlock.record: known answers from synthetic runs; a missing or garbled input fails."""
import math
import os

import numpy as np
import pytest

from nerlock import budget, measure, model, record
from nerlock.measure import MeasureError

F0 = 9.8e3
LOG = ("row f0, met on the schematic\n"
       "Not a sign-off. Schematic of nerlock_bias, nerlock_buf; runs in x\n")


def sine_record(mvpp, hd2_db=-60.0, hd3_db=-50.0, freq=F0):
    """10 periods from 2.2 ms, 256 points a period, both ends included, on a 0.4 V level."""
    per = 1.0 / freq
    t = 2.2e-3 + np.arange(10 * 256 + 1) * per / 256
    a1 = mvpp / 2e3
    w = 2 * math.pi * freq * (t - t[0])
    out = (0.4 + a1 * np.sin(w) + a1 * 10 ** (hd2_db / 20) * np.sin(2 * w + 0.3)
           + a1 * 10 ** (hd3_db / 20) * np.sin(3 * w + 1.1))
    return t, out


def known_thd(hd2_db=-60.0, hd3_db=-50.0):
    return 10 * math.log10(10 ** (hd2_db / 10) + 10 ** (hd3_db / 10))


def write_run(runs, name, rc=0):
    (runs / f"{name}.cmd").write_text(f"signoff sim x --out build/signoff/record/{name}\n")
    (runs / f"{name}.date").write_text("Fri Dec 25 02:00:00 UTC 2026\n")
    (runs / f"{name}.seconds").write_text("12\n")
    (runs / f"{name}.rc").write_text(f"{rc}\n")
    (runs / f"{name}.log").write_text(LOG)


def write_wrdata(path, names, columns):
    with open(path, "w") as fh:
        fh.write(" " + " ".join(names) + "\n")
        for row in zip(*columns):
            fh.write(" " + " ".join(f"{v:.10e}" for v in row) + "\n")


H_F0 = 3.78


def gain_change(target):
    """The synthetic sweep's gain change at target mVpp, in dB: -0.25 at 25, -4 at 400."""
    return -0.01 * target


def write_thd_run(runs, sims, corner, missed=()):
    """A sweep whose drive gives out with gain_change(target) against |H(f0)| = H_F0."""
    write_run(runs, f"thd_sweep_{corner}")
    folder = sims / f"thd_sweep_{corner}" / "spec" / "thd_sweep" / corner
    folder.mkdir(parents=True)
    lines = ["f0                  =  9.800000e+03", f"hf0                 =  {H_F0:.6e}"]
    for target in record.THD_TARGETS_MVPP:
        mvpp = 0.9 * target if target in missed else target
        t, out = sine_record(mvpp)
        write_wrdata(folder / f"thd_{target}.txt", ["time", "out"], [t, out])
        drive_mv = mvpp / 2 / (H_F0 * 10 ** (gain_change(target) / 20))
        lines += [f"drive_mv_{target} = {drive_mv:.8g}", f"out_mvpp_{target} = {mvpp:.5g}",
                  f"reached_{target} = {0 if target in missed else 1}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


F0_CENTRE = {"tt": 9.8, "slow_cold": 8.55, "fast_hot": 11.55}
SENSITIVITY = 0.96


def sample_figures(corner, count=record.SAMPLES, outliers=False):
    rng = np.random.default_rng(len(corner))
    q = np.round(3.9 + 0.2 * rng.standard_normal(count), 5)
    f0 = np.round(F0_CENTRE[corner] + 0.09 * rng.standard_normal(count), 5)
    if outliers:
        q[0], f0[1] = 6.7, 7.9
    return q, f0


def write_values(folder, where, q, f0):
    folder.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", f"f0,{where},{np.median(f0):.6g},kHz,schematic",
             f"q,{where},3.9,,schematic"]
    for row, values, unit in (("q_mismatch", q, ""), ("q_mismatch_corners", q, ""),
                              ("f0_mismatch", f0, "kHz")):
        lines += [f"{row},{where} sample {k},{v:.10g},{unit},schematic"
                  for k, v in enumerate(values, start=1)]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def write_ac300_run(runs, sims, corner, outliers=False):
    write_run(runs, f"ac300_{corner}")
    write_values(sims / f"ac300_{corner}" / "spec", corner, *sample_figures(corner,
                                                                         outliers=outliers))


def iref_scale(pct, end):
    return 1 - pct / 100 if end == "low" else 1 + pct / 100


def write_iref_run(runs, sims, pct, end, corner=None, scale=None):
    """300 samples with f0 moved by the reference scale to the power SENSITIVITY."""
    corner = corner or {"low": "slow_cold", "high": "fast_hot"}[end]
    scale = iref_scale(pct, end) if scale is None else scale
    q, f0 = sample_figures(corner)
    write_run(runs, f"iref{pct}_{end}")
    write_values(sims / f"iref{pct}_{end}" / "spec", f"{corner} irefscale={scale:g}", q,
                 np.round(f0 * scale ** SENSITIVITY, 5))


def widest_tolerance():
    """The tolerance by brute force over the synthetic samples."""
    widest = 0
    for pct in range(1, 20):
        low = sample_figures("slow_cold")[1] * iref_scale(pct, "low") ** SENSITIVITY
        high = sample_figures("fast_hot")[1] * iref_scale(pct, "high") ** SENSITIVITY
        if low.min() < 8 or high.max() > 12:
            return widest
        widest = pct
    raise AssertionError("no tolerance fails")


def write_ac_run(runs, sims, corner):
    write_run(runs, f"ac_{corner}")
    folder = sims / f"ac_{corner}" / "spec"
    (folder / "ac" / corner).mkdir(parents=True)
    (folder / "values.csv").write_text(f"row,where,value,unit,netlist\nf0,{corner},9.81896,kHz,"
                                       f"schematic\nq,{corner},3.86274,,schematic\n")
    f = np.logspace(np.log10(50), 6, 60)
    s = 1j * f / F0
    h = 1 / (s * s + s / 3.9 + 1)
    write_wrdata(folder / "ac" / corner / "ac.txt", ["frequency", "h", "h"], [f, h.real, h.imag])


# the macro's extraction: 20 fF of top-level wiring on v2 and on v3, leaves with no capacitors
EXTRACTED = """.subckt nerlock vin out iref vdd vss
Cw0 v2 vss 2e-14
Cw1 v3 vss 2e-14
.ends nerlock
.subckt nerlock_ota_fwd inp inn out ta tb ir vdd vss
.ends nerlock_ota_fwd
.subckt nerlock_ota_fb inp inn out ta tb ir vdd vss
.ends nerlock_ota_fb
.subckt nerlock_cpair c1 c2 vss
.ends nerlock_cpair
.subckt nerlock_bias iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd vss
.ends nerlock_bias
.subckt nerlock_buf in out ib x g vdd vss
.ends nerlock_buf
"""


def write_model_run(runs, sims, corner):
    """A model bench run on an ideal section: G 0.53 uS, G3 = 1.75 G, tanh curves, 8 pF."""
    write_run(runs, f"model_{corner}")
    folder = sims / f"model_{corner}" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* synthetic\n.temp 27\n")
    (folder / "cells.spice").write_text(EXTRACTED)
    g = {"a1": 5.3e-7, "a2": 5.3e-7, "a3": 9.275e-7}
    vl = {"a1": 0.29, "a2": 0.29, "a3": 0.126}
    lines = []
    for k in ("a1", "a2", "a3"):
        for i in ("p", "n", "o"):
            for j in ("p", "n", "o"):
                y = {("o", "p"): g[k], ("o", "n"): -g[k], ("o", "o"): -7e-9}.get((i, j), 0.0)
                lines.append(f"Y {k} {i} {j} {y} 0")
        lines += [f"G {k} {t} {g[k]}" for t in ("lo", "mid", "hi")]
        vid = np.arange(-0.8, 0.8 + 1e-9, 0.005)
        write_wrdata(folder / f"dc_{k}.txt", ["vid", "iout"], [vid, g[k] * vl[k] * np.tanh(vid / vl[k])])
        f = np.logspace(np.log10(50), np.log10(2e5), 20)
        write_wrdata(folder / f"noise_{k}.txt", ["frequency", "onoise_spectrum"], [f, np.full_like(f, 2e-13)])
    f = np.logspace(np.log10(50), np.log10(2e5), 20)
    write_wrdata(folder / "noise_buf.txt", ["frequency", "onoise_spectrum"], [f, np.full_like(f, 1e-7)])
    w = 2 * math.pi * 10e3
    lines += [f"Y c1 0 {w * 8e-12}", f"Y c2 0 {w * 8e-12}", "Y buf_yin 0 0", "Y buf_gain 0.996 0"]
    (folder / "model_blocks.log").write_text("\n".join(lines) + "\n")
    write_drive_records(folder, g, vl)


def write_drive_records(folder, g, vl, f0=10e3):
    """The model bench's section and driven-block records for tanh amplifiers at the ideal
    section's phasors per volt of out (v3 = out, v2 = (1 + j) v3, vin = 0.25j v3), with no
    input currents and a linear buffer."""
    unit = {"vin": 0.25j, "v2": 1 + 1j, "v3": 1 + 0j, "out": 1 + 0j}
    (folder / "model_section.log").write_text(
        f"F f0 {f0:g}\n" + "".join(f"P {n} {v.real:g} {v.imag:g}\n" for n, v in unit.items()))
    lines = ["LEVELS 0 0"]
    for k in ("a1", "a2", "a3"):
        inp, inn, _ = budget.CONNECT[k]
        iss = g[k] * (unit[inp] - unit[inn])
        lines += [f"OFFSET {k} {g[k]} 0", f"BALANCE {k} 0", f"ISS {k} {iss.real} {iss.imag}"]
        lines += [f"END {k} {v:g} {g[k] * vl[k] * np.tanh(v / vl[k])}" for v in (-0.8, -0.7, 0.7, 0.8)]
    (folder / "model_drive.log").write_text("\n".join(lines) + "\n")
    points = budget.POINTS_PER_PERIOD
    t = (budget.SETTLE_PERIODS + np.arange(budget.RECORD_PERIODS * points + 1) / points) / f0
    wave = np.exp(2j * math.pi * f0 * t)
    for a in model.DRIVE_MVPP:
        names, columns = ["time"], [t]
        for k in ("a1", "a2", "a3"):
            inp, inn, _ = budget.CONNECT[k]
            vd = np.real((unit[inp] - unit[inn]) * a / 2e3 * wave)
            names += [f"o_{k}", f"p_{k}", f"n_{k}"]
            columns += [g[k] * vl[k] * np.tanh(vd / vl[k]), 1e-12 * np.real(wave), 1e-12 * np.real(wave)]
        names.append("buf")
        columns.append(np.real(a / 2e3 * wave))
        write_wrdata(folder / budget.record_name(a), names, columns)


def write_record_tree(root, thd_corners=("tt",), missed=(), outliers=False, iref=None):
    """Every input of `make record` for the given THD corners; returns (runs, sims).

    iref: the tolerances (percent) run, by default the widest and the one above it."""
    runs, sims = root / "runs", root / "record"
    runs.mkdir()
    sims.mkdir()
    for corner in thd_corners:
        write_thd_run(runs, sims, corner, missed)
        write_model_run(runs, sims, corner)
    for corner in record.CORNERS:
        write_ac300_run(runs, sims, corner, outliers)
        write_ac_run(runs, sims, corner)
    if iref is None:
        iref = () if outliers else (widest_tolerance(), widest_tolerance() + 1)
    for pct in iref:
        for end in record.IREF_ENDS:
            write_iref_run(runs, sims, pct, end)
    return runs, sims


ROOT = __file__.rsplit("/tests/", 1)[0]


def run_main(root, runs, sims, corners="tt"):
    return record.main(["--runs", str(runs), "--sims", str(sims), "--thd-corners", corners,
                        "--model-corners", corners, "--root", ROOT,
                        "--out", str(root / "record.md")])


# ---- THD at any amplitude ----

@pytest.mark.parametrize("mvpp", [25, 100, 400])
def test_thd_known_harmonics(mvpp):
    fig = record.thd_at(*sine_record(mvpp), mvpp)
    assert abs(fig["thd_db"] - known_thd()) < 0.1
    assert abs(fig["hd3_db"] + 50.0) < 0.1
    assert abs(fig["out_mvpp"] - mvpp) < 0.01 * mvpp


def test_thd_at_100_mvpp_is_measure_thd():
    t, out = sine_record(100.0)
    expected = measure.measure_thd(t, out)["thd_db"]
    assert record.thd_at(t, out, 100)["thd_db"] == pytest.approx(expected)


def test_thd_off_target_fails():
    with pytest.raises(MeasureError, match="target"):
        record.thd_at(*sine_record(190.0), 200)


def test_thd_short_record_fails():
    t, out = sine_record(100.0)
    with pytest.raises(MeasureError):
        record.thd_at(t[:100], out[:100], 100)


# ---- Gain at f0 against amplitude ----

def test_gain_change_known():
    assert record.gain_change_db(100.0, 25.0, 2.0) == pytest.approx(0.0, abs=1e-12)
    assert record.gain_change_db(100.0, 25.0, 4.0) == pytest.approx(-6.0206, abs=1e-4)
    assert record.gain_change_db(100.0, 12.5, 2.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("args", [(100.0, 0.0, 2.0), (100.0, 25.0, -2.0),
                                  (float("nan"), 25.0, 2.0)])
def test_gain_change_bad_input_fails(args):
    with pytest.raises(MeasureError, match="gain"):
        record.gain_change_db(*args)


def test_gain_against_amplitude_known(tmp_path):
    runs, sims = write_record_tree(tmp_path, missed=(400,))
    _, points = record.thd_record(str(runs), str(sims), "tt")
    for p in points:
        assert p["gain_db"] == pytest.approx(gain_change(p["target"]), abs=0.01)
        assert p["h_f0"] == pytest.approx(H_F0)
    assert points[2]["gain"] == pytest.approx(H_F0 * 10 ** (-1.0 / 20), rel=1e-3)


def test_gain_in_document(tmp_path):
    runs, sims = write_record_tree(tmp_path)
    assert run_main(tmp_path, runs, sims) == 0
    text = (tmp_path / "record.md").read_text()
    assert "| tt | 3.780 | -0.25 | -0.50 | -1.00 | -2.00 | -3.00 | -4.00 |" in text
    assert "| -1.00 | reached |" in text


@pytest.mark.parametrize("old,new,message", [
    ("hf0                 =  3.780000e+00\n", "", "no line for hf0"),
    ("=  3.780000e+00", "=  3.78OOOOe+00", "is not a number"),
    ("=  3.780000e+00", "=  0", "|H(f0)| is 0"),
    ("drive_mv_100 = ", "drive_mv_100 = -", "the drive is -"),
])
def test_garbled_gain_input_fails(tmp_path, capsys, old, new, message):
    runs, sims = write_record_tree(tmp_path)
    path = sims / "thd_sweep_tt" / "spec" / "thd_sweep" / "tt" / "run.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    assert run_main(tmp_path, runs, sims) == 1
    assert message in capsys.readouterr().err


# ---- Mismatch spread ----

def test_mismatch_spread_known(tmp_path):
    runs, sims = write_record_tree(tmp_path, outliers=True)
    _, m = record.mismatch_record(str(runs), str(sims), "slow_cold")
    q, f0 = sample_figures("slow_cold", outliers=True)
    assert m["q"]["mean"] == pytest.approx(q.mean())
    assert m["q"]["sigma"] == pytest.approx(q.std(ddof=1))
    assert m["f0"]["max"] == pytest.approx(f0.max())
    assert m["sigma_1_alpha"] == pytest.approx(q.std(ddof=1) / (2 * q.mean() ** 2))
    assert m["q_out"] == int(np.sum((q < 2.8) | (q > 6.5))) >= 1
    assert m["f0_out"] == int(np.sum((f0 < 8) | (f0 > 12))) >= 1


# ---- The document ----

def test_document(tmp_path):
    runs, sims = write_record_tree(tmp_path)
    assert run_main(tmp_path, runs, sims) == 0
    text = (tmp_path / "record.md").read_text()
    assert "generated by nerlock/record.py (`make record`)" in text
    assert "Every target was reached." in text
    assert "The sweep was not run at slow_cold and fast_hot." in text
    assert "| tt | 400 | 400.0 |" in text
    assert "`signoff sim x --out build/signoff/record/ac300_fast_hot`" in text


def test_model_beside_the_sweep(tmp_path):
    runs, sims = write_record_tree(tmp_path)
    assert run_main(tmp_path, runs, sims) == 0
    text = (tmp_path / "record.md").read_text()
    assert "| tt | thd_sweep | " in text and "| tt | model | " in text
    assert "The model was not run at slow_cold and fast_hot." in text


def test_largest_output_known():
    points = [{"reached": True, "out_mvpp": 100.0, "thd_db": -43.0},
              {"reached": True, "out_mvpp": 200.0, "thd_db": -37.0}]
    assert record.largest_at(points) == pytest.approx(100 * math.sqrt(2), rel=1e-9)
    assert record.largest_at(points[:1]) is None


def test_missed_target_is_stated(tmp_path):
    runs, sims = write_record_tree(tmp_path, missed=(400,))
    assert run_main(tmp_path, runs, sims) == 0
    text = (tmp_path / "record.md").read_text()
    assert "At tt the 400 mVpp target was missed." in text
    assert "| tt | 400 | 360.0 |" in text and "| missed |" in text


# ---- Missing or garbled inputs ----

def test_missing_run_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    assert run_main(tmp_path, runs, sims, "tt fast_hot") == 1
    assert "thd_sweep_fast_hot.rc is missing" in capsys.readouterr().err
    assert not (tmp_path / "record.md").exists()


def test_failed_run_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    (runs / "ac300_tt.rc").write_text("1\n")
    assert run_main(tmp_path, runs, sims) == 1
    assert "exited with '1'" in capsys.readouterr().err


def test_garbled_values_fail(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    path = sims / "ac300_tt" / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    fields = lines[7].split(",")
    fields[2] = "3.9O"
    lines[7] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, runs, sims) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_sample_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    path = sims / "ac300_fast_hot" / "spec" / "values.csv"
    path.write_text("\n".join(ln for ln in path.read_text().splitlines()
                              if not ln.startswith("f0_mismatch,fast_hot sample 17,")) + "\n")
    assert run_main(tmp_path, runs, sims) == 1
    assert "299 samples of f0_mismatch at fast_hot" in capsys.readouterr().err


def test_garbled_thd_record_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    path = sims / "thd_sweep_tt" / "spec" / "thd_sweep" / "tt" / "thd_200.txt"
    lines = path.read_text().splitlines()
    lines[40] = " 2.3e-3 nan"
    path.write_text("\n".join(lines) + "\n")
    assert run_main(tmp_path, runs, sims) == 1
    assert "thd_200.txt" in capsys.readouterr().err


@pytest.mark.parametrize("folder,old,new,message", [
    ("thd_sweep_tt/spec/thd_sweep/tt/run.log", "reached_300 = 1\n", "", "no line for reached_300"),
    ("model_tt/spec/model/tt/model_blocks.log", "Y c2 0", "Y c2 x", "garbled"),
])
def test_edited_line_fails(tmp_path, capsys, folder, old, new, message):
    runs, sims = write_record_tree(tmp_path)
    path = sims / folder
    path.write_text(path.read_text().replace(old, new))
    assert run_main(tmp_path, runs, sims) == 1
    assert message in capsys.readouterr().err


# ---- The iref tolerance ----

def nominal(fmin, fmax, out=0):
    return [("tt", None, {"f0": {"min": 9.6, "max": 10.2}, "f0_out": 0}),
            ("slow_cold", None, {"f0": {"min": fmin, "max": 8.8}, "f0_out": out}),
            ("fast_hot", None, {"f0": {"min": 11.2, "max": fmax}, "f0_out": 0})]


@pytest.mark.parametrize("held,answer", [
    ({}, (0, 1)),
    ({1: True}, (1, 2)),
    ({1: True, 2: False}, (1, None)),
    ({1: False}, (0, None)),
    ({2: False}, (0, 1)),
    ({1: True, 4: False}, (1, 3)),
])
def test_tolerance_search_steps(held, answer):
    assert record.iref_tolerance(nominal(8.342, 11.842), held) == answer


def test_tolerance_first_step_from_the_nominal_extremes():
    # 12/11.5 leaves 4.3 %, 8.1/8 leaves 1.2 %: the low end binds
    assert record.iref_tolerance(nominal(8.1, 11.5), {}) == (0, 1)
    assert record.iref_tolerance(nominal(8.5, 11.5), {}) == (0, 4)


def test_tolerance_nominal_outside_has_none():
    assert record.iref_tolerance(nominal(7.9, 11.8, out=1), {}) == (None, None)


def test_tolerance_wider_holds_narrower_fails():
    with pytest.raises(record.RecordError, match="fails but"):
        record.iref_tolerance(nominal(8.342, 11.842), {2: False, 3: True})


def test_tolerance_known(tmp_path):
    runs, sims = write_record_tree(tmp_path)
    mismatch = [(c, *record.mismatch_record(str(runs), str(sims), c)) for c in record.CORNERS]
    iref = record.iref_record(str(runs), str(sims), mismatch)
    widest = widest_tolerance()
    assert 1 <= widest <= 5
    assert (iref["low"], iref["high"]) == ("slow_cold", "fast_hot")
    assert (iref["widest"], iref["next"]) == (widest, None)
    for _, fig in iref["tested"]:
        assert fig["sensitivity"]["mean"] == pytest.approx(SENSITIVITY, abs=2e-3)
    assert run_main(tmp_path, runs, sims) == 0
    text = (tmp_path / "record.md").read_text()
    assert (f"The widest whole-percent tolerance of iref that keeps every sample inside "
            f"f0 8-12 kHz is +/-{widest} %.") in text
    assert f"At +/-{widest + 1} % " in text and "samples at fast_hot leave it" in text
    assert f"| +/-{widest} % | low | slow_cold | {1 - widest / 100:.2f} |" in text


def test_iref_next_steps(tmp_path, capsys):
    widest = widest_tolerance()
    runs, sims = write_record_tree(tmp_path, iref=())
    assert record.main(["--iref-next", "--runs", str(runs), "--sims", str(sims)]) == 0
    first = int(capsys.readouterr().out.split()[0])
    assert first <= widest
    for pct in range(first, widest + 2):
        for end in record.IREF_ENDS:
            write_iref_run(runs, sims, pct, end)
    assert record.main(["--iref-next", "--runs", str(runs), "--sims", str(sims)]) == 0
    assert capsys.readouterr().out == ""
    os.remove(runs / f"iref{widest + 1}_high.cmd")
    os.remove(runs / f"iref{widest + 1}_low.cmd")
    assert record.main(["--iref-next", "--runs", str(runs), "--sims", str(sims)]) == 0
    assert capsys.readouterr().out == (f"{widest + 1} slow_cold {1 - (widest + 1) / 100:.2f} "
                                       f"fast_hot {1 + (widest + 1) / 100:.2f}\n")


def test_unbracketed_tolerance_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path, iref=(1,) if widest_tolerance() > 1 else ())
    assert run_main(tmp_path, runs, sims) == 1
    assert "do not bracket" in capsys.readouterr().err
    assert not (tmp_path / "record.md").exists()


def test_iref_scale_against_name_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path, iref=())
    write_iref_run(runs, sims, 1, "low", scale=0.98)
    write_iref_run(runs, sims, 1, "high")
    assert run_main(tmp_path, runs, sims) == 1
    assert "irefscale is 0.98, but run iref1_low is the low end" in capsys.readouterr().err


def test_iref_wrong_corner_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path, iref=())
    write_iref_run(runs, sims, 1, "low", corner="tt")
    write_iref_run(runs, sims, 1, "high")
    assert run_main(tmp_path, runs, sims) == 1
    assert "iref1_low is at tt, but the low end belongs at slow_cold" in capsys.readouterr().err


def test_iref_missing_end_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path, iref=())
    write_iref_run(runs, sims, 1, "low")
    assert run_main(tmp_path, runs, sims) == 1
    assert "expected iref1_low and iref1_high" in capsys.readouterr().err


def test_iref_garbled_scale_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    path = sims / f"iref{widest_tolerance()}_low" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("irefscale=0.", "irefscale=O."))
    assert run_main(tmp_path, runs, sims) == 1
    assert "is not a number" in capsys.readouterr().err


def test_iref_missing_sample_fails(tmp_path, capsys):
    runs, sims = write_record_tree(tmp_path)
    path = sims / f"iref{widest_tolerance() + 1}_high" / "spec" / "values.csv"
    path.write_text("\n".join(ln for ln in path.read_text().splitlines()
                              if " sample 300," not in ln) + "\n")
    assert run_main(tmp_path, runs, sims) == 1
    err = capsys.readouterr().err
    assert "299 samples of q_mismatch/q_mismatch_corners at fast_hot irefscale=" in err


def test_run_that_missed_a_row_is_read(tmp_path):
    # signoff sim exits 1 when samples miss a row; the samples outside explain it
    runs, sims = write_record_tree(tmp_path)
    (runs / f"iref{widest_tolerance() + 1}_high.rc").write_text("1\n")
    assert run_main(tmp_path, runs, sims) == 0
    (tmp_path / "outliers").mkdir()
    runs, sims = write_record_tree(tmp_path / "outliers", outliers=True)
    (runs / "ac300_slow_cold.rc").write_text("1\n")
    assert record.mismatch_record(str(runs), str(sims), "slow_cold")[1]["f0_out"] == 1


@pytest.mark.parametrize("name,rc", [("iref{w}_low", "1"), ("ac300_tt", "1"), ("iref{w}_low", "2")])
def test_run_exit_unexplained_fails(tmp_path, capsys, name, rc):
    runs, sims = write_record_tree(tmp_path)
    (runs / (name.format(w=widest_tolerance()) + ".rc")).write_text(rc + "\n")
    assert run_main(tmp_path, runs, sims) == 1
    err = capsys.readouterr().err
    assert ("with every sample inside" in err) if rc == "1" else ("exited with '2'" in err)
