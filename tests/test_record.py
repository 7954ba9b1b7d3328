"""nerlock.record: known answers from synthetic runs; a missing or garbled input fails."""
import math

import numpy as np
import pytest

from nerlock import measure, record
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


def write_thd_run(runs, sims, corner, missed=()):
    write_run(runs, f"thd_sweep_{corner}")
    folder = sims / f"thd_sweep_{corner}" / "spec" / "thd_sweep" / corner
    folder.mkdir(parents=True)
    lines = []
    for target in record.THD_TARGETS_MVPP:
        mvpp = 0.9 * target if target in missed else target
        t, out = sine_record(mvpp)
        write_wrdata(folder / f"thd_{target}.txt", ["time", "out"], [t, out])
        lines += [f"drive_mv_{target} = {target / 7:.5g}", f"out_mvpp_{target} = {mvpp:.5g}",
                  f"reached_{target} = {0 if target in missed else 1}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def sample_figures(corner, count=record.SAMPLES):
    rng = np.random.default_rng(len(corner))
    q = np.round(3.9 + 0.2 * rng.standard_normal(count), 5)
    f0 = np.round(9.8 + 0.1 * rng.standard_normal(count), 5)
    q[0], f0[1] = 6.7, 7.9
    return q, f0


def write_ac300_run(runs, sims, corner):
    write_run(runs, f"ac300_{corner}")
    folder = sims / f"ac300_{corner}" / "spec"
    folder.mkdir(parents=True)
    q, f0 = sample_figures(corner)
    lines = ["row,where,value,unit,netlist", f"f0,{corner},9.8,kHz,schematic",
             f"q,{corner},3.9,,schematic"]
    for row, values, unit in (("q_mismatch", q, ""), ("q_mismatch_corners", q, ""),
                              ("f0_mismatch", f0, "kHz")):
        lines += [f"{row},{corner} sample {k},{v:.10g},{unit},schematic"
                  for k, v in enumerate(values, start=1)]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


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


def write_model_run(runs, sims, corner):
    """A model bench run on an ideal section: G 0.53 uS, G3 = 1.75 G, tanh curves, 8 pF."""
    write_run(runs, f"model_{corner}")
    folder = sims / f"model_{corner}" / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* synthetic\n.temp 27\n")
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


def write_record_tree(root, thd_corners=("tt",), missed=()):
    """Every input of `make record` for the given THD corners; returns (runs, sims)."""
    runs, sims = root / "runs", root / "record"
    runs.mkdir()
    sims.mkdir()
    for corner in thd_corners:
        write_thd_run(runs, sims, corner, missed)
        write_model_run(runs, sims, corner)
    for corner in record.CORNERS:
        write_ac300_run(runs, sims, corner)
        write_ac_run(runs, sims, corner)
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


# ---- Mismatch spread ----

def test_mismatch_spread_known(tmp_path):
    runs, sims = write_record_tree(tmp_path)
    _, m = record.mismatch_record(str(runs), str(sims), "slow_cold")
    q, f0 = sample_figures("slow_cold")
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
