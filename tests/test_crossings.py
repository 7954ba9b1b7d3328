"""nerlock.crossings: figures and rows from run logs; a failed or empty run fails the table."""
from nerlock import crossings

LOG = """ac ss_1v62_0c: op_v3_v=0.99, f0_khz=8.1, q=6.7
row f0, met on the schematic: 8.1 kHz (at least 8, at most 12) at ss_1v62_0c
row q, missed on the schematic: 6.7 (at least 2.8, at most 6.5) at ss_1v62_0c
Not a sign-off. Schematic of nerlock_bias; runs in build/signoff/crossings/ac.ss_1v62_0c/spec
"""


def write(folder, name, text, rc):
    (folder / f"{name}.log").write_text(text)
    (folder / f"{name}.rc").write_text(f"{rc}\n")


def test_figures_and_missed_row(tmp_path, capsys):
    write(tmp_path, "ac.ss_1v62_0c", LOG, 0)
    assert crossings.main([str(tmp_path), "--benches", "ac"]) == 0
    out = capsys.readouterr().out
    assert "| f0_khz | 8.1 |" in out
    assert "**missed: q**" in out
    assert "row q missed" in out


def test_failed_run_fails(tmp_path, capsys):
    write(tmp_path, "ac.ss_1v62_0c", LOG, 0)
    write(tmp_path, "ac.ff_1v98_0c", "ERROR: no such device\n", 1)
    assert crossings.main([str(tmp_path), "--crossings", "ff_1v98_0c ss_1v62_0c"]) == 1
    out = capsys.readouterr().out
    assert "| figure | ff_1v98_0c | ss_1v62_0c |" in out
    assert "**run failed**" in out


def test_run_without_figures_or_rc_fails(tmp_path):
    write(tmp_path, "ac.ss_1v62_0c", LOG, 0)
    (tmp_path / "buf.ss_1v62_0c.log").write_text("buf ss_1v62_0c: gain=0.99\n")
    assert crossings.main([str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert crossings.main([str(tmp_path)]) == 1


def test_unlisted_bench_is_tabled(tmp_path, capsys):
    write(tmp_path, "ac.ss_1v62_0c", LOG, 0)
    write(tmp_path, "thd.ss_1v62_0c", "thd ss_1v62_0c: thd_db=-43.5\n", 0)
    assert crossings.main([str(tmp_path), "--benches", "ac"]) == 0
    out = capsys.readouterr().out
    assert "## thd" in out
    assert "| thd_db | -43.5 |" in out


def test_listed_bench_without_runs_fails(tmp_path, capsys):
    write(tmp_path, "ac.ss_1v62_0c", LOG, 0)
    assert crossings.main([str(tmp_path), "--benches", "ac,thd"]) == 1
    assert "thd: no run at any crossing" in capsys.readouterr().out


SAMPLED = """thd ff_1v98_0c: f0=9718, thd_db=-41.718, hd2_db=-43.961
thd ff_1v98_0c mismatch: f0=9542.7..9989.2(sigma 97.7), thd_db=-42.936..-38.898(sigma 0.946), hd2_db=-45.789..-40.017(sigma 1.4)
row thd, met on the schematic: -41.7178 dB (at most -40) at ff_1v98_0c
row thd_stretch, missed on the schematic: -41.7178 dB (at most -50) at ff_1v98_0c
row thd_mismatch_crossing, missed on the schematic: -38.8977 dB (at most -40) at ff_1v98_0c sample 2; 30 values from -42.936 to -38.898, 2 outside
Not a sign-off. Schematic of nerlock_bias, nerlock_buf; runs in build/signoff/crossings/thd.ff_1v98_0c.samples/spec
"""
MET = "row thd_mismatch_crossing, met on the schematic: -40.5 dB (at most -40) at ff_1v98_0c sample 4; 30 values from -42.9 to -40.5\n"


def sampled_main(folder, count=30):
    return crossings.main([str(folder), "--benches", "", "--sampled", "thd.ff_1v98_0c",
                           "--samples", str(count)])


def write_sampled(folder, text, rc):
    (folder / "samples").mkdir()
    write(folder / "samples", "thd.ff_1v98_0c", text, rc)


def test_sampled_run_worst_and_outside(tmp_path, capsys):
    write_sampled(tmp_path, SAMPLED, 1)
    assert sampled_main(tmp_path) == 0
    out = capsys.readouterr().out
    assert ("| thd at ff_1v98_0c | 30 | thd_mismatch_crossing | at most -40 | -38.8977 dB (2) "
            "| 2 of 30 | missed |") in out
    assert "| thd_db | -41.718 | -42.936 | -38.898 | 0.946 |" in out
    assert "row thd_mismatch_crossing missed: -38.8977 dB (at most -40) at sample 2" in out


def test_sampled_run_met_has_none_outside(tmp_path, capsys):
    text = "\n".join(ln for ln in SAMPLED.splitlines() if "thd_mismatch" not in ln) + "\n" + MET
    write_sampled(tmp_path, text, 0)
    assert sampled_main(tmp_path) == 0
    assert "| -40.5 dB (4) | 0 of 30 | met |" in capsys.readouterr().out


def test_sampled_run_exit_1_with_rows_met_fails(tmp_path, capsys):
    text = "\n".join(ln for ln in SAMPLED.splitlines() if "thd_mismatch" not in ln) + "\n" + MET
    write_sampled(tmp_path, text, 1)
    assert sampled_main(tmp_path) == 1
    assert "exited 1 with every sampled row met" in capsys.readouterr().out


def test_sampled_run_crashed_fails(tmp_path, capsys):
    write_sampled(tmp_path, "ERROR: ngspice died\n", 2)
    assert sampled_main(tmp_path) == 1
    assert "thd at ff_1v98_0c with samples (exit 2" in capsys.readouterr().out


def test_sampled_run_missing_fails(tmp_path, capsys):
    (tmp_path / "samples").mkdir()
    assert sampled_main(tmp_path) == 1
    assert "exit None" in capsys.readouterr().out


def test_sampled_run_wrong_count_fails(tmp_path, capsys):
    write_sampled(tmp_path, SAMPLED, 1)
    assert sampled_main(tmp_path, count=300) == 1
    assert "holds 30 values at ff_1v98_0c, expected 300" in capsys.readouterr().out


def test_sampled_run_garbled_spread_fails(tmp_path, capsys):
    write_sampled(tmp_path, SAMPLED.replace("-42.936..-38.898", "-42.936-38.898"), 1)
    assert sampled_main(tmp_path) == 1
    assert "is not NAME=LOW..HIGH(sigma S)" in capsys.readouterr().out


def test_sampled_run_without_spread_fails(tmp_path, capsys):
    write_sampled(tmp_path, "\n".join(ln for ln in SAMPLED.splitlines()
                                      if " mismatch: " not in ln) + "\n", 1)
    assert sampled_main(tmp_path) == 1
    assert "no spread over the samples" in capsys.readouterr().out
