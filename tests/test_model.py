"""Tests of nerlock.model: biquads and decay laws with known answers, and block figures that
are missing or garbled."""
import math

import numpy as np
import pytest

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


def section(g3_ratio=1.75, phi_deg=0.0, vl3=0.12, noise=1e-30, curve=None, gamma=0.0):
    amps = {"a1": amplifier(G, phi_deg=phi_deg, curve=curve, gamma=gamma, noise=noise),
            "a2": amplifier(G, phi_deg=phi_deg, curve=curve, gamma=gamma, noise=noise),
            "a3": amplifier(g3_ratio * G, vl=vl3, curve=curve, gamma=gamma, noise=noise)}
    f = np.logspace(math.log10(50), math.log10(200e3), 50)
    return M.Blocks(amps, C, C, 1 + 0j, 0j, f, np.full_like(f, 1e-30), temp_c=27.0)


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
    assert M.thd(b, 0.2, f0) - M.thd(b, 0.1, f0) == pytest.approx(20 * math.log10(4), abs=0.1)


def test_common_mode_slope_gives_6_db_per_doubling():
    b = section(curve=lambda v: G * v, gamma=0.5)
    f0 = M.small_signal(b)["f0_khz"] * 1e3
    assert M.thd(b, 0.2, f0) - M.thd(b, 0.1, f0) == pytest.approx(20 * math.log10(2), abs=0.1)
    assert M.thd(section(curve=lambda v: G * v), 0.1, f0) < -150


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


def test_wire_loads_must_both_be_found():
    assert M.section_wire_loads("Cw_v2 v2 vss 20f\nCw_v3 v3 vss 25f\n") == pytest.approx((20e-15, 25e-15))
    with pytest.raises(M.ModelError):
        M.section_wire_loads("Cw_v2 v2 vss 20f\n")


def test_command_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert M.main() == 2
