"""nerlock.plots: fails without the benches' records, draws from a known record."""
import os

import numpy as np

from nerlock import plots
from test_record import write_record_tree, write_wrdata

PNGS = ("ac_tt", "step_tt", "noise_tt", "ac_corners", "thd_amplitude")


def write_sim_records(build):
    ac = build / "nerlock.sim.ac" / "spec" / "ac" / "tt"
    st = build / "nerlock.sim.step" / "spec" / "step" / "tt"
    nz = build / "nerlock.sim.noise" / "spec" / "noise" / "tt"
    for folder in (ac, st, nz):
        folder.mkdir(parents=True)
    f = np.logspace(2, 5, 50)
    s = 2j * np.pi * f / (2 * np.pi * 1e4)
    h = 1 / (s * s + s / 4 + 1)
    write_wrdata(ac / "ac.txt", ["frequency", "h", "h"], [f, h.real, h.imag])
    t = np.linspace(0, 1e-2, 200)
    write_wrdata(st / "step.txt", ["time", "out", "v2", "v3"],
                 [t, np.full_like(t, 0.4), np.ones_like(t), np.ones_like(t)])
    write_wrdata(nz / "noise.txt", ["frequency", "onoise_spectrum"], [f, 1e-6 * np.abs(h)])


def plot_args(tmp_path, build, runs):
    return ["--build", str(build), "--runs", str(runs), "--thd-corners", "tt",
            "--out", str(tmp_path)]


def test_missing_records_fail(tmp_path):
    assert plots.main(["--build", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_draws_from_records(tmp_path):
    build = tmp_path / "b"
    build.mkdir()
    write_sim_records(build)
    runs, _ = write_record_tree(build, missed=(400,))
    assert plots.main(plot_args(tmp_path, build, runs)) == 0
    for name in PNGS:
        assert os.path.getsize(tmp_path / f"{name}.png") > 1000


def test_missing_record_run_fails(tmp_path):
    build = tmp_path / "b"
    build.mkdir()
    write_sim_records(build)
    runs, sims = write_record_tree(build)
    os.remove(sims / "ac_slow_cold" / "spec" / "ac" / "slow_cold" / "ac.txt")
    assert plots.main(plot_args(tmp_path, build, runs) + ["ac_corners"]) == 1
    assert not (tmp_path / "ac_corners.png").exists()
    assert plots.main(plot_args(tmp_path, build, runs) + ["--thd-corners", "tt fast_hot",
                                                          "thd_amplitude"]) == 1


def test_missing_noise_fails(tmp_path):
    build = tmp_path / "b"
    build.mkdir()
    write_sim_records(build)
    os.remove(build / "nerlock.sim.noise" / "spec" / "noise" / "tt" / "noise.txt")
    assert plots.main(["--build", str(build), "--out", str(tmp_path), "noise"]) == 1


def test_unknown_plot_fails(tmp_path):
    assert plots.main(["--out", str(tmp_path), "bode"]) == 1


def test_thd_amplitude_without_small_signal_gain_fails(tmp_path, capsys):
    build = tmp_path / "b"
    build.mkdir()
    write_sim_records(build)
    runs, sims = write_record_tree(build)
    log = sims / "thd_sweep_tt" / "spec" / "thd_sweep" / "tt" / "run.log"
    log.write_text("\n".join(ln for ln in log.read_text().splitlines()
                             if not ln.startswith("hf0 ")) + "\n")
    assert plots.main(plot_args(tmp_path, build, runs) + ["thd_amplitude"]) == 1
    assert "no line for hf0" in capsys.readouterr().err
    assert not (tmp_path / "thd_amplitude.png").exists()
