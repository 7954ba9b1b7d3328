"""nerlock.budget: known harmonics and describing functions from synthetic currents; records
that are missing or garbled fail."""
import math
import re

import numpy as np
import pytest

from nerlock import budget as B

F0 = 9.8e3
G1 = 0.53e-6


def record(current, periods=B.RECORD_PERIODS, start=B.SETTLE_PERIODS, points=B.POINTS_PER_PERIOD, f0=F0):
    """current(wt) over whole periods from start, both ends included, as linearize writes it."""
    t = (start + np.arange(periods * points + 1) / points) / f0
    return t, current(2 * math.pi * f0 * t)


def cubic(vd, g2, g3):
    """i = G1 v + g2 v^2 + g3 v^3 for v = Re(vd e^(j wt))."""
    def current(wt):
        v = np.real(vd * np.exp(1j * wt))
        return G1 * v + g2 * v ** 2 + g3 * v ** 3
    return current


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

def test_harmonic_phasors_read_back_known_phasors():
    x = {0: 0.3, 1: 2 - 1j, 2: 0.01j, 3: -0.02 + 0.005j, 9: 1e-4}
    t, y = record(lambda wt: sum((v * np.exp(1j * h * wt)).real for h, v in x.items()))
    got = B.harmonic_phasors(t, y, F0)
    for h in range(B.HARMONICS + 1):
        assert got[h] == pytest.approx(x.get(h, 0), abs=1e-12)


def test_harmonic_phasors_refuse_bad_records():
    t, y = record(np.cos)
    with pytest.raises(B.BudgetError, match="whole number"):
        B.harmonic_phasors(t[:-40], y[:-40], F0)
    bent = t.copy()
    bent[5] += 0.3 * (t[1] - t[0])
    with pytest.raises(B.BudgetError, match="uniform"):
        B.harmonic_phasors(bent, y, F0)
    y[7] = np.nan
    with pytest.raises(B.BudgetError, match="NaN"):
        B.harmonic_phasors(t, y, F0)
    with pytest.raises(B.BudgetError, match="too few"):
        B.harmonic_phasors(*record(np.cos, points=12), F0)


def test_a_record_that_still_moves_is_not_settled():
    t, y = record(np.cos)
    assert abs(B.settled_phasors(t, y, F0)[0]) == pytest.approx(1.0)
    with pytest.raises(B.BudgetError, match="not settled"):
        B.settled_phasors(t, y * (1 + 0.01 * t / t[-1]), F0)


def test_known_distortion_and_describing_function():
    # v = V cos(wt + p): fundamental G1 V + 3/4 g3 V^3, second harmonic g2 V^2/2, third g3 V^3/4
    vd = 0.06 * np.exp(0.7j)
    g2, g3 = 2e-6, -40e-6
    amp = abs(vd)
    ih = B.settled_phasors(*record(cubic(vd, g2, g3)), F0)
    n, dg = B.describing_function(ih[0], vd, G1 * 0.1, 0.1)
    assert n.imag == pytest.approx(0, abs=1e-12 * G1)
    assert dg.real == pytest.approx(0.75 * g3 * amp ** 2 / G1, rel=1e-9)
    assert dg.real == pytest.approx(-0.2038, abs=1e-4)           # a compressing cubic: G falls
    fund = G1 * amp + 0.75 * g3 * amp ** 3
    assert B.hd_db(ih[1], ih[0]) == pytest.approx(20 * math.log10(g2 * amp ** 2 / 2 / fund), abs=1e-9)
    assert B.hd_db(ih[2], ih[0]) == pytest.approx(20 * math.log10(abs(g3) * amp ** 3 / 4 / fund), abs=1e-9)
    assert np.angle(ih[1]) == pytest.approx(1.4, abs=1e-9)       # the 2 f0 term turns twice as fast


def test_amplifier_figures_of_a_known_current():
    # A2 between v2 and v3; its harmonics reach out through z(v3) = 2 MOhm at every harmonic
    unit = {"vin": 0.25j, "v2": 1 + 1j, "v3": 1 + 0j, "out": 1 + 0j}
    drive = B.drive_phasors(unit, 0.1)
    vd = drive["v2"] - drive["v3"]
    g3 = 30e-6
    ih = B.settled_phasors(*record(cubic(vd, 0.0, g3)), F0)
    z = {"v2": np.full(B.HARMONICS, 1e6), "v3": np.full(B.HARMONICS, 2e6)}
    fig = B.amplifier_figures("a2", ih, G1 * (unit["v2"] - unit["v3"]), unit, drive, z, vl=0.3)
    assert fig["vd_mv"] == pytest.approx(50.0)
    assert fig["swing_vl"] == pytest.approx(0.05 / 0.3)
    assert fig["dg_pct"] == pytest.approx(100 * 0.75 * g3 * 0.05 ** 2 / G1, rel=1e-6)
    assert fig["dphi_deg"] == pytest.approx(0, abs=1e-6)
    assert fig["hd2_db"] < -200
    assert fig["hd3_out_db"] == pytest.approx(20 * math.log10(2e6 * g3 * 0.05 ** 3 / 4 / 0.05), abs=1e-6)


def test_shares_add_with_their_phases():
    drive = {"out": 0.05 + 0j}
    z = {"vin": np.full(B.HARMONICS, 3e4), "v2": np.full(B.HARMONICS, 1e6), "v3": np.full(B.HARMONICS, 1e6)}
    ih = np.full(B.HARMONICS, 1e-10, dtype=complex)
    ih[0] = 30e-9
    quiet = {"p": 1e-9 * ih, "n": 1e-9 * ih}
    same = B.section_figures({"a1": {"o": ih, **quiet}, "a2": {"o": ih, **quiet}}, z, drive)
    assert same["sum_hd2_db"] == pytest.approx(20 * math.log10(2e6 * 1e-10 / 0.05), abs=1e-6)
    assert same["sum_thd_db"] == pytest.approx(same["sum_hd2_db"] + 10 * math.log10(8), abs=1e-6)
    opposite = B.section_figures({"a1": {"o": ih, **quiet}, "a2": {"o": -0.999 * ih, **quiet}}, z, drive)
    assert opposite["sum_hd2_db"] == pytest.approx(same["sum_hd2_db"] - 20 * math.log10(2000), abs=1e-3)
    # A1's input current at vin goes through 30 kOhm, A2's at v3 through 1 MOhm
    inputs = B.section_figures({"a1": {"o": 1e-9 * ih, "p": ih, "n": 1e-9 * ih},
                                "a2": {"o": 1e-9 * ih, "p": 1e-9 * ih, "n": ih}}, z, drive)
    assert inputs["inputs_hd2_db"] == pytest.approx(20 * math.log10(1.03e6 * 1e-10 / 0.05), abs=1e-6)


def test_linear_range():
    g = 0.5e-6
    ends = {-0.8: -150e-9, -0.7: -149e-9, 0.7: 149e-9, 0.8: 150e-9}
    imax, vl = B.linear_range(g, ends)
    assert imax == pytest.approx(150e-9)
    assert vl == pytest.approx(0.3)
    with pytest.raises(B.BudgetError, match="not saturated at \\+0.8"):
        B.linear_range(g, {**ends, 0.8: 160e-9})


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def test_deck_drives_each_input_with_its_phasor():
    unit = {"vin": 0.25j, "v2": 1 + 1j, "v3": 1 + 0j, "out": 1 + 0j}
    deck = B.blocks_deck("h.spice", "n.spice", F0, unit, (50.0, 200.0))
    alters = re.findall(r"alter @vs_a1p\[sin\] = \[ 0 (\S+) (\S+) 0 0 (\S+) \]", deck)
    assert len(alters) == 2
    amp, freq, phase = (float(x) for x in alters[1])
    # SIN(0 A f 0 0 phi) is A sin(wt + phi) = Re(A e^(j(phi - 90 deg)) e^(jwt))
    assert amp * np.exp(1j * math.radians(phase - 90)) == pytest.approx(0.1 * unit["vin"])
    assert freq == pytest.approx(F0)
    assert "wrdata drive_50mvpp.txt o_a1 p_a1 n_a1 o_a2 p_a2 n_a2 o_a3 p_a3 n_a3" in deck
    assert "xb_a3 iref_a3 tail tail tail tail t3a_a3 t3b_a3 feed feed r3_a3 feed vdd 0 nerlock_bias" in deck
    assert "alter @vo_" not in deck


def test_as_in_the_section():
    unit = {"vin": 0.25j, "v2": 1 + 1j, "v3": 1 + 0j, "out": 1 + 0j}
    deck = B.blocks_deck("h.spice", "n.spice", F0, unit, (100.0,), as_section=True)
    assert deck.count("nerlock_bias") == 1
    assert "xb iref t1a t1b t2a t2b t3a t3b r1 r2 r3 ib vdd 0 nerlock_bias" in deck
    assert "xa2 a2p a2n a2o t2a t2b r2 vdd 0 nerlock_ota_fwd" in deck
    assert "xbuf bi bo ib bx bx vdd 0 nerlock_buf" in deck
    assert "wrdata drive_100mvpp.txt o_a1 p_a1 n_a1 o_a2 p_a2 n_a2 o_a3 p_a3 n_a3 buf" in deck
    amp, phase = (float(x) for x in re.findall(r"alter @vbs\[sin\] = \[ 0 (\S+) \S+ 0 0 (\S+) \]", deck)[0])
    assert amp * np.exp(1j * math.radians(phase - 90)) == pytest.approx(0.05 * unit["v3"])
    # A1's output is v2: its AC and its sine carry v2's phasor
    assert "vo_a1 a1o q_a1 dc 0 ac 1.41421356 45 " in deck
    amp, phase = (float(x) for x in re.findall(r"alter @vo_a1\[sin\] = \[ 0 (\S+) \S+ 0 0 (\S+) \]", deck)[0])
    assert amp * np.exp(1j * math.radians(phase - 90)) == pytest.approx(0.05 * unit["v2"])


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def blocks_log():
    lines = ["LEVELS 0.0003 0.0015"]
    for k in B.AMPLIFIERS:
        lines += [f"OFFSET {k} 5.3E-07 0.0015", f"ISS {k} 1e-7 -5e-7"]
        for v, i in ((-0.8, -1.5e-7), (-0.7, -1.49e-7), (0.7, 1.49e-7), (0.8, 1.5e-7)):
            lines.append(f"END {k} {v:g} {i}")
    lines += ["BALANCE a1 -6.4E-10", "BALANCE a2 4.7E-13", "BALANCE a3 6.4E-10"]
    return "\n".join(lines) + "\n"


def write_records(folder, amplitude=100.0):
    t, y = record(np.cos)
    with open(folder / B.record_name(amplitude), "w") as fh:
        fh.write(" time " + " ".join(f"{pin}_{k}" for k in B.AMPLIFIERS for pin in B.PINS) + "\n")
        for row in zip(t, *[y] * 9):
            fh.write(" " + " ".join(f"{v:.12e}" for v in row) + "\n")


def test_blocks_read(tmp_path):
    write_records(tmp_path)
    blocks = B.read_blocks(str(tmp_path), "Note: gmin stepping\n" + blocks_log(), F0, (100.0,))
    assert blocks["a3"]["vl"] == pytest.approx(1.5e-7 / 5.3e-7)
    assert blocks["a1"]["vd_dc"] == pytest.approx(3e-4)
    assert blocks["a3"]["vd_dc"] == pytest.approx(1.5e-3)
    assert abs(blocks["a2"]["pins"][100.0]["n"][0]) == pytest.approx(1.0)


def test_garbled_or_missing_block_records_fail(tmp_path):
    write_records(tmp_path)
    with pytest.raises(B.BudgetError, match="garbled"):
        B.read_blocks(str(tmp_path), blocks_log().replace("ISS a2 1e-7", "ISS a2 1e-7x"), F0, (100.0,))
    with pytest.raises(B.BudgetError, match="unparsed"):
        B.read_blocks(str(tmp_path), blocks_log() + "BALANCE a1\n", F0, (100.0,))
    with pytest.raises(B.BudgetError, match="twice"):
        B.read_blocks(str(tmp_path), blocks_log() + "OFFSET a1 5e-7 0\n", F0, (100.0,))
    with pytest.raises(B.BudgetError, match="not finite"):
        B.read_blocks(str(tmp_path), blocks_log().replace("LEVELS 0.0003", "LEVELS nan"), F0, (100.0,))
    with pytest.raises(B.BudgetError, match="missing, first: ISS a3"):
        B.read_blocks(str(tmp_path), blocks_log().replace("ISS a3 1e-7 -5e-7\n", ""), F0, (100.0,))
    with pytest.raises(B.BudgetError, match="section's DC"):
        B.read_blocks(str(tmp_path), blocks_log().replace("BALANCE a2 4.7E-13", "BALANCE a2 4.7E-10"),
                      F0, (100.0,))
    with pytest.raises(B.BudgetError, match="drive_200mvpp.txt"):
        B.read_blocks(str(tmp_path), blocks_log(), F0, (100.0, 200.0))
    (tmp_path / B.record_name(100.0)).write_text(" time o_a1 p_a1\n 0 1 2\n")
    with pytest.raises(B.BudgetError, match="n_a1"):
        B.read_blocks(str(tmp_path), blocks_log(), F0, (100.0,))


def test_missing_section_records_fail(tmp_path):
    log = "F f0 9800\nP vin 1 0\nP v2 3.7 -3.8\nP v3 0 -3.8\n"
    with pytest.raises(B.BudgetError, match="missing, first: P out"):
        B.read_section(str(tmp_path), log)
    with pytest.raises(B.BudgetError, match="ac.txt"):
        B.read_section(str(tmp_path), log + "P out 0 -3.78\n")


def test_run_figures_and_table(tmp_path):
    for name, text in (("fast_hot", "a1_hd2_db = -40.3\nx = 1\n"), ("fast_hot_sample_2", "a1_hd2_db = -39\n"),
                       ("fast_hot_sample_10", "a1_hd2_db = -41\n")):
        folder = tmp_path / "run" / "spec" / "budget" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("budget: note\n" + text)
    again = tmp_path / "again" / "spec" / "budget" / "fast_hot"
    again.mkdir(parents=True)
    (again / "command.log").write_text("a1_hd2_db = -40.3\nx = 1\n")
    text = B.table([str(tmp_path / "run"), str(tmp_path / "again")])
    assert text.splitlines()[0] == "| figure | fast_hot | fast_hot_sample_2 | fast_hot_sample_10 |"
    assert "| a1_hd2_db | -40.3 | -39 | -41 |" in text
    assert "| x | 1 | - | - |" in text
    (again / "command.log").write_text("a1_hd2_db = -40.4\nx = 1\n")
    with pytest.raises(B.BudgetError, match="differ"):
        B.table([str(tmp_path / "run"), str(tmp_path / "again")])
    (tmp_path / "run" / "spec" / "budget" / "fast_hot" / "command.log").write_text("a1_hd2_db = -4o\n")
    with pytest.raises(B.BudgetError, match="not a number"):
        B.table([str(tmp_path / "run")])
    with pytest.raises(B.BudgetError, match="no budget run"):
        B.table([str(tmp_path / "none")])


def test_amplitudes_and_command_without_signoff(monkeypatch):
    assert B.parse_amplitudes("50,100,200") == (50.0, 100.0, 200.0)
    for bad in ("50,x", "50,-1", "50,50", ""):
        with pytest.raises(B.BudgetError):
            B.parse_amplitudes(bad)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert B.main([]) == 2


def test_an_input_current_settles_on_its_outputs_scale():
    t, y = record(np.cos)
    moving = 1e-3 * y * (1 + 0.01 * t / t[-1])
    with pytest.raises(B.BudgetError, match="not settled"):
        B.settled_phasors(t, moving, F0)
    assert abs(B.settled_phasors(t, moving, F0, scale=1.0)[0]) == pytest.approx(1e-3, rel=0.01)
