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
