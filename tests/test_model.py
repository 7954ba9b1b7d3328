"""Tests of nerlock.model: biquads and decay laws with known answers, and block figures that
are missing or garbled."""
import math

import numpy as np
import pytest

from scipy.optimize import brentq

from nerlock import model as M

G = 0.63e-6
C = 10e-12
K_B = 1.380649e-23


def amplifier(g, vl=0.3, phi_deg=0.0, gamma=0.0, noise=1e-30, curve=None):
    """An amplifier with G = g (lagging phi), no output conductance, tanh DC curve of range vl."""
    gp = g * complex(math.cos(math.radians(phi_deg)), -math.sin(math.radians(phi_deg)))
    y = {(i, j): 0j for i in M.PORTS for j in M.PORTS}
    y[("o", "p")], y[("o", "n")] = gp, -gp
    vid = np.arange(-0.8, 0.8 + 1e-9, 0.005)
    iout = curve(vid) if curve else g * vl * np.tanh(vid / vl)
    f = np.logspace(math.log10(50), math.log10(200e3), 50)
    return M.Amplifier(y, vid, iout, gamma, f, np.full_like(f, noise))


def drive(amp):
    """Block runs of an amplifier driven by vd = x cos(wt) through its DC curve, no common mode."""
    x = np.geomspace(2e-3, 0.8, 25)
    theta = 2 * math.pi * np.arange(256) / 256
    spectra = np.array([2 * np.fft.fft(np.interp(v * np.cos(theta), amp.vid, amp.iout)) / 256 for v in x])
    quiet = np.full((x.size, 8), 1e-30 + 0j)
    return M.Drive(x, spectra[:, 1] / x / amp.g, {"o": spectra[:, 2:10], "p": quiet, "n": quiet})


def square_law(x, k):
    """Block runs whose describing function is 1 + k x^2, with no harmonics."""
    x = np.asarray(x, dtype=float)
    quiet = np.full((x.size, 8), 1e-30 + 0j)
    return M.Drive(x, 1 + k * x ** 2 + 0j, {"o": quiet, "p": quiet, "n": quiet})


def section(g3_ratio=1.75, phi_deg=0.0, vl3=0.12, noise=1e-30, curve=None, drives_given=None):
    amps = {"a1": amplifier(G, phi_deg=phi_deg, curve=curve, noise=noise),
            "a2": amplifier(G, phi_deg=phi_deg, curve=curve, noise=noise),
            "a3": amplifier(g3_ratio * G, vl=vl3, curve=curve, noise=noise)}
    f = np.logspace(math.log10(50), math.log10(200e3), 50)
    drives = {k: drive(amps[k]) for k in M.AMPLIFIERS} | {"buf": square_law([1e-3, 1.0], 0.0)}
    drives |= drives_given or {}
    return M.Blocks(amps, C, C, 1 + 0j, 0j, f, np.full_like(f, 1e-30), temp_c=27.0, drive=drives)


# ---------------------------------------------------------------------------
# Small signal
# ---------------------------------------------------------------------------

def test_biquad_closed_form():
    f0, q = M.biquad(C, C, G, G, 1.75 * G)
    assert f0 == pytest.approx(G / (2 * math.pi * C), rel=1e-9)
    assert f0 == pytest.approx(10.027e3, rel=1e-3)
    assert q == pytest.approx(4.0, rel=1e-9)


def test_biquad_unequal_capacitors():
    # C1 = 2C: s^2 2C^2 + s (C G + 2C G - C G3) + G^2, w0 = G/(C sqrt 2), Q = sqrt(2) C G / (3 C G - C G3)
    f0, q = M.biquad(2 * C, C, G, G, G)
    assert f0 == pytest.approx(G / (C * math.sqrt(2)) / (2 * math.pi), rel=1e-9)
    assert q == pytest.approx(math.sqrt(2) / 2, rel=1e-9)


@pytest.mark.parametrize("ratio,q", [(1.75, 4.0), (1.5, 2.0), (1.0, 1.0)])
def test_section_gives_the_biquad(ratio, q):
    ss = M.small_signal(section(g3_ratio=ratio))
    f0, q_ref = M.biquad(C, C, G, G, ratio * G)
    assert q_ref == pytest.approx(q)
    assert ss["stable"]
    assert ss["q"] == pytest.approx(q, rel=0.01)
    assert ss["f0_khz"] * 1e3 == pytest.approx(f0, rel=0.01)
    assert ss["q_pole"] == pytest.approx(q, rel=0.01)


def test_excess_phase_raises_q():
    # 1/Q = 2 - G3/G - 2 phi: one degree of lag in A1 and A2 takes Q 4 to about 4.65
    ss = M.small_signal(section(phi_deg=1.0))
    assert ss["q"] == pytest.approx(1 / (0.25 - 2 * math.radians(1.0)), rel=0.03)


def test_unstable_section_reads_negative_q():
    ss = M.small_signal(section(g3_ratio=2.1))
    assert not ss["stable"]
    assert ss["q"] < 0


def test_transconductance_matches_its_phasor():
    for g0 in (G * complex(math.cos(0.02), -math.sin(0.02)), -G * complex(math.cos(0.02), -math.sin(0.02))):
        poly = np.polynomial.Polynomial(M.transconductance(g0)[::-1])
        assert poly(2j * math.pi * M.F_BLOCK) == pytest.approx(g0, rel=1e-9)


# ---------------------------------------------------------------------------
# Large signal
# ---------------------------------------------------------------------------

def test_decay_law_flips_at_0809():
    root = (1 + math.sqrt(5)) / 4
    assert root == pytest.approx(0.809, abs=1e-3)
    assert M.decay_rate(root) == pytest.approx(0.0, abs=1e-12)
    assert M.decay_rate(0.80) < 0 < M.decay_rate(0.82)
    assert M.decay_rate(0.35) < 0


@pytest.mark.parametrize("a", [0.3, 0.6, 0.75, 0.809, 0.875, 0.95])
def test_general_decay_law_agrees_for_equal_blocks(a):
    assert M.decay_rate_general(1.0, 1.0, 2 * a, C, C) == pytest.approx(M.decay_rate(a), abs=1e-9)


def test_general_decay_law_with_a_larger_c1():
    # twice C1 halves v2's slopes, so the same currents decay where the equal case would grow
    assert M.decay_rate(0.875) > 0
    assert M.decay_rate_general(1.0, 1.0, 1.75, 2 * C, C) < 0


def test_limit_cycle():
    assert M.limit_cycle(0.875, 0.875)        # the plain section
    assert not M.limit_cycle(0.35, 0.875)     # Nerlock
    assert M.limit_cycle(0.35, 1.02)          # small-signal unstable


# ---------------------------------------------------------------------------
# Noise and distortion
# ---------------------------------------------------------------------------

def test_source_resistor_noise_through_the_biquad():
    # only the 50 kOhm source is noisy: 4kTR times the lowpass's noise bandwidth pi Q f0 / 2
    b = section()
    f0, q = M.biquad(C, C, G, G, 1.75 * G)
    _, _, vn = M.noise(b)
    expected = math.sqrt(4 * K_B * 300.15 * M.RS * math.pi * q * f0 / 2)
    assert vn == pytest.approx(expected, rel=0.01)


def test_amplifier_noise_adds():
    quiet = M.noise(section())[2]
    loud = M.noise(section(noise=2e-13))[2]
    assert loud > 5 * quiet


def test_cubic_thd_rises_12_db_per_doubling():
    curve = lambda v: G * (v - v ** 3 / 0.5)   # noqa: E731
    b = section(curve=curve)
    f0 = M.small_signal(b)["f0_khz"] * 1e3
    assert M.thd(b, 0.1, f0) - M.thd(b, 0.05, f0) == pytest.approx(20 * math.log10(4), abs=0.1)


def test_square_law_gives_6_db_per_doubling():
    b = section(curve=lambda v: G * (v + v ** 2 / 2))
    f0 = M.small_signal(b)["f0_khz"] * 1e3
    assert M.thd(b, 0.1, f0) - M.thd(b, 0.05, f0) == pytest.approx(20 * math.log10(2), abs=0.1)
    assert M.thd(section(curve=lambda v: G * v), 0.1, f0) < -150


def test_expanding_a3_raises_the_gain_at_f0():
    # A2 linear keeps |v2 - v3| = |v3| at f0 (w0 C = G), so A3 sees 50 mV at 100 mVpp and
    # n3 = 1 + 8 * 0.05^2 = 1.02; Q goes from 1/(2 - 1.75) = 4 to 1/(2 - 1.75 n3) at the same f0
    b = section(drives_given={"a1": square_law([1e-3, 1.0], 0.0), "a2": square_law([1e-3, 1.0], 0.0),
                        "a3": square_law([1e-3, 1.0], 8.0)})
    f0 = G / (2 * math.pi * C)
    op = M.operating_point(b, 0.1, f0)
    assert abs(op["vd"]["a3"]) == pytest.approx(0.05, rel=1e-9)
    assert op["n"]["a3"] == pytest.approx(1.02, rel=1e-9)
    assert M.compression(b, 0.1, f0) == pytest.approx(20 * math.log10(1 / (2 - 1.75 * 1.02) / 4), abs=1e-6)


def test_expanding_a2_sets_a_known_gain_change():
    # with G2' = n2 G, |v2 - v3| = |v3|/n2 at w0 C = G, so n2 = 1 + k (|v3|/n2)^2, and the biquad
    # at w0 gives H = n2 / ((n2 - 1) + j (n2 - 0.75)) against Q = 4
    k, a = 20.0, 0.1
    b = section(drives_given={"a1": square_law([1e-3, 1.0], 0.0), "a2": square_law([1e-3, 1.0], k),
                        "a3": square_law([1e-3, 1.0], 0.0)})
    n2 = brentq(lambda n: n - 1 - k * (a / 2 / n) ** 2, 1.0, 2.0)
    f0 = G / (2 * math.pi * C)
    assert M.operating_point(b, a, f0)["n"]["a2"] == pytest.approx(n2, rel=1e-8)
    expected = 20 * math.log10(abs(n2 / ((n2 - 1) + 1j * (n2 - 0.75))) / 4)
    assert expected == pytest.approx(-1.173, abs=0.001)
    assert M.compression(b, a, f0) == pytest.approx(expected, abs=1e-6)


def test_input_current_at_vin_reaches_out_through_the_source_resistor():
    # A1 alone draws 2 f0 current q |vd1|^2 from vin. With w0 C = G, vin = 0.25j v3 and
    # v2 = (1 + j) v3, so |vd1| = 1.25 |v3|; vin = RS i, and out/vin at 2 f0 is 1/(-3 + 0.5j).
    x, q = np.array([1e-3, 1.0]), 1e-7
    quiet = np.full((2, 8), 1e-30 + 0j)
    a1 = M.Drive(x, np.ones(2) + 0j, {"o": quiet, "p": np.c_[q * x ** 2, quiet[:, 1:]], "n": quiet})
    b = section(drives_given={"a1": a1, "a2": square_law(x, 0.0), "a3": square_law(x, 0.0)})
    f0 = G / (2 * math.pi * C)
    i2 = q * (1.25 * 0.05) ** 2
    assert M.thd(b, 0.1, f0) == pytest.approx(20 * math.log10(M.RS * i2 / abs(-3 + 0.5j) / 0.05), abs=1e-6)


def test_input_beyond_the_block_runs():
    runs = square_law([1e-3, 0.02], 0.0)
    with pytest.raises(M.OutOfRange):
        runs.at(0.03)
    b = section(drives_given={k: square_law([1e-3, 0.04], 0.0) for k in M.AMPLIFIERS})
    f0 = M.small_signal(b)["f0_khz"] * 1e3
    vmax, limited = M.largest_output(b, f0)
    assert limited
    widest = max(abs(v) for v in M.operating_point(b, vmax, f0)["vd"].values())
    assert widest == pytest.approx(0.04, rel=1e-3)


def test_figures_of_an_ideal_section():
    fig = M.figures(section())
    assert fig["q"] == pytest.approx(4.0, rel=0.01)
    assert fig["alpha"] == pytest.approx(0.875)
    assert fig["a"] == pytest.approx(1.75 * 0.12 / (2 * 0.3), rel=0.01)
    assert fig["limit_cycle"] == 0.0
    assert fig["vl1_mv"] == pytest.approx(300, rel=0.01)
    assert M.THD_LIMIT_DB - 0.1 < M.thd(section(), fig["vmax_mvpp"] / 1e3, fig["f0_khz"] * 1e3) < M.THD_LIMIT_DB + 0.1
    assert fig["dr_db"] == pytest.approx(
        20 * math.log10(fig["vmax_mvpp"] / 1e3 / (2 * math.sqrt(2)) / (fig["vn_uv"] * 1e-6)), rel=1e-9)


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------

def block_log():
    lines = []
    for k in M.AMPLIFIERS:
        for i in M.PORTS:
            for j in M.PORTS:
                value = (5.3e-7 if i == "o" and j == "p" else -5.3e-7 if i == "o" and j == "n" else 1e-9)
                lines.append(f"Y {k} {i} {j} {value} -1e-9")
        lines += [f"G {k} {t} 5.3e-07" for t in ("lo", "mid", "hi")]
    lines += ["Y c1 0 5.08e-7", "Y c2 0 5.08e-7", "Y buf_yin 0 2e-10", "Y buf_gain 0.996 -0.0002"]
    return "\n".join(lines) + "\n"


def test_block_log_parses():
    found = M.parse_blocks_log("noise of ngspice\n" + block_log())
    assert found[("Y", "a3", "o", "p")] == complex(5.3e-7, -1e-9)
    assert found[("G", "a2", "hi")] == 5.3e-7
    assert all(k in found for k in M.required_keys())


def test_garbled_block_figure_fails():
    with pytest.raises(M.ModelError, match="garbled"):
        M.parse_blocks_log(block_log().replace("Y c2 0 5.08e-7", "Y c2 0 5.08e-7x"))
    with pytest.raises(M.ModelError, match="unparsed"):
        M.parse_blocks_log(block_log() + "Y c1 0\n")
    with pytest.raises(M.ModelError, match="twice"):
        M.parse_blocks_log(block_log() + "G a1 lo 5e-7\n")
    with pytest.raises(M.ModelError, match="not finite"):
        M.parse_blocks_log(block_log().replace("G a1 lo 5.3e-07", "G a1 lo nan"))


def test_missing_block_figure_fails(tmp_path):
    text = block_log().replace("Y buf_gain 0.996 -0.0002\n", "")
    with pytest.raises(M.ModelError, match="missing, first: Y buf_gain"):
        M.read_blocks(str(tmp_path), text)


def test_missing_block_record_fails(tmp_path):
    with pytest.raises(M.ModelError, match="dc_a1.txt"):
        M.read_blocks(str(tmp_path), block_log())


MACRO = """.subckt nerlock vin out iref vdd vss
Cw0 v2 vss 3e-14
Cw1 v2 v3 2f
Cw2 v3 vss 2.5e-14
.ends nerlock
.subckt nerlock_cpair c1 c2 vss
Cw0 c1 vss 1e-14
Cw1 c2 vss 5f
.ends nerlock_cpair
.subckt amp inp inn out
Cw0 inp out 1f
.ends amp
"""
SECTION = """.subckt nerlock vin out iref vdd vss
xa1 vin v2 v2 amp  $ follower
xc v2 v3 vss nerlock_cpair
.ends nerlock
"""


def test_wire_loads_are_the_macro_less_its_leaves():
    # v2: 30 + 2 on the macro, 1 (A's out) + 10 (c1) in the leaves; v3: 2 + 25, less 5 (c2)
    assert M.section_wire_loads(MACRO, SECTION) == pytest.approx((21e-15, 22e-15))


def test_wire_loads_need_the_extracted_macro():
    leaves_only = MACRO[MACRO.index(".subckt nerlock_cpair"):]
    with pytest.raises(M.ModelError, match="no extracted nerlock macro"):
        M.section_wire_loads(leaves_only, SECTION)
    with pytest.raises(M.ModelError, match="no extracted amp"):
        M.section_wire_loads(MACRO.replace("subckt amp", "subckt other"), SECTION)
    with pytest.raises(M.ModelError, match="unreadable capacitor"):
        M.section_wire_loads(MACRO.replace("2.5e-14", "lots"), SECTION)


def test_command_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert M.main() == 2


def test_drive_tables_turn_each_run_to_its_own_vd():
    unit = {"vin": 0.25j, "v2": 1 + 1j, "v3": 1 + 0j, "out": 1 + 0j}
    runs = {}
    for k in M.AMPLIFIERS:
        inp, inn, _ = M.budget.CONNECT[k]
        per_volt = unit[inp] - unit[inn]
        pins = {}
        for a in (50.0, 100.0):
            vd = per_volt * a / 2e3
            turned = np.exp(1j * np.arange(2, 10) * np.angle(vd))
            pins[a] = {"o": np.r_[1.05 * G * vd, 1e-10 * turned * np.exp(0.3j)],
                       "p": np.r_[1e-9, 1e-12 * turned], "n": np.r_[1e-9, -1e-12 * turned]}
        runs[k] = {"iss": G * per_volt, "pins": pins}
    runs["buf"] = {a: np.r_[a / 2e3, 1e-7 * np.ones(8)] for a in (50.0, 100.0)}
    drives = M.drive_tables(unit, runs)
    assert drives["buf"].x == pytest.approx([0.025, 0.05])
    assert drives["buf"].c["o"] == pytest.approx(np.full((2, 8), 1e-7 + 0j))
    assert drives["a2"].x == pytest.approx([0.025, 0.05])
    assert drives["a1"].x == pytest.approx([0.025 * abs(0.25j - 1 - 1j), 0.05 * abs(0.25j - 1 - 1j)])
    assert drives["a1"].n == pytest.approx([1.05, 1.05])
    assert np.angle(drives["a1"].c["o"]) == pytest.approx(np.full((2, 8), 0.3))
    assert drives["a3"].c["n"] == pytest.approx(np.full((2, 8), -1e-12 + 0j))


def test_garbled_or_missing_drive_records_fail(tmp_path):
    with pytest.raises(M.ModelError, match="model_section.log"):
        M.read_drive(str(tmp_path))
    (tmp_path / "model_section.log").write_text("F f0 98o0\n")
    (tmp_path / "model_drive.log").write_text("")
    with pytest.raises(M.ModelError, match="garbled"):
        M.read_drive(str(tmp_path))
    (tmp_path / "model_section.log").write_text("F f0 9800\nP vin 1 0\nP v2 3.7 -3.8\nP v3 0 -3.8\n")
    with pytest.raises(M.ModelError, match="missing, first: P out"):
        M.read_drive(str(tmp_path))
