import math

import pytest

from nerlock import attribute

CELL = """
.subckt amp inp inn out vdd vss
XM1A da inp ta vss sky130_fd_pr__nfet_01v8 W=16 L=4 ad=1 as=1 pd=1 ps=1
XM3A da da vdd vdd sky130_fd_pr__pfet_01v8 W=42 L=5.6
.ends amp
.subckt other a b
XMX a b a b sky130_fd_pr__nfet_01v8 W=1 L=1
.ends other
"""


def test_sigma_vt_pfet_is_plain_pelgrom():
    assert attribute.sigma_vt("pfet", 4, 25) == pytest.approx(5.856e-3 / 10)


def test_sigma_vt_nfet_carries_the_kits_geometry_factor():
    w, l = 16, 4
    factor = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    assert attribute.sigma_vt("nfet", w, l) == pytest.approx(3.356e-3 / 8 * factor)
    # four times the area halves it, near enough
    ratio = attribute.sigma_vt("nfet", 32, 8) / attribute.sigma_vt("nfet", 16, 4)
    assert ratio == pytest.approx(0.5, rel=0.02)


def test_sigma_vt_rejects_a_zero_size():
    with pytest.raises(ValueError):
        attribute.sigma_vt("nfet", 0, 4)


def test_read_devices_takes_one_subcircuit():
    devices = attribute.read_devices(CELL, "amp")
    assert devices == [("xm1a", "nfet", 16.0, 4.0), ("xm3a", "pfet", 42.0, 5.6)]


def test_read_devices_fails_on_a_missing_subcircuit():
    with pytest.raises(ValueError, match="not found"):
        attribute.read_devices(CELL, "nothere")


def test_read_devices_fails_on_a_garbled_line():
    garbled = CELL.replace("XM3A da da vdd vdd sky130_fd_pr__pfet_01v8", "XM3A da da sky130_fd_pr__pfet_01v8")
    with pytest.raises(ValueError, match="unreadable"):
        attribute.read_devices(garbled, "amp")


def test_read_devices_fails_without_sizes():
    with pytest.raises(ValueError, match="W and L"):
        attribute.read_devices(CELL.replace(" W=42 L=5.6", ""), "amp")


def test_group_of_names_the_device_groups():
    groups = attribute.AMPLIFIER_GROUPS
    assert attribute.group_of("xm1a", groups) == "pair"
    assert attribute.group_of("xmdb", groups) == "diffusors"
    assert attribute.group_of("xmp0_2", groups) == "feeds"
    assert attribute.group_of("x0", groups) is None


def test_parse_log_reads_every_tag():
    text = "noise\nnominal 5.0E-07 9.0E-07\nfwd.xm1a up 5.1e-07 9.0e-07\n"
    assert attribute.parse_log(text, ["nominal", "fwd.xm1a up"]) == {
        "nominal": (5e-7, 9e-7), "fwd.xm1a up": (5.1e-7, 9e-7)}


def test_parse_log_fails_on_a_missing_tag():
    with pytest.raises(ValueError, match="missing"):
        attribute.parse_log("nominal 1 2\n", ["nominal", "fwd.xm1a up"])


def test_parse_log_fails_on_a_repeated_or_bad_value():
    with pytest.raises(ValueError, match="twice"):
        attribute.parse_log("nominal 1 2\nnominal 1 2\n", ["nominal"])
    with pytest.raises(ValueError, match="non-finite"):
        attribute.parse_log("nominal nan 2\n", ["nominal"])
    with pytest.raises(ValueError, match="unparsed"):
        attribute.parse_log("nominal 1 2e\n", ["nominal"])


def synthetic(dg_fwd, dg_fb, owner):
    """One device whose +/-1 mV shift moves G_fwd and G_fb by the given relative amounts."""
    g_fwd, g_fb = 0.5e-6, 0.9e-6
    results = {
        "nominal": (g_fwd, g_fb),
        "d up": (g_fwd * (1 + dg_fwd), g_fb * (1 + dg_fb)),
        "d down": (g_fwd * (1 - dg_fwd), g_fb * (1 - dg_fb)),
    }
    devices = [("d", owner, "group", 2e-3)]
    return attribute.attribute(devices, results)


def test_a_forward_device_counts_once_in_g_and_twice_halved_in_alpha():
    table, alpha = synthetic(0.01, 0.0, "fwd")
    row = table["fwd_group"]
    # 1 %/mV over 2 mV of sigma
    assert math.sqrt(row["g_fwd"]) == pytest.approx(0.02)
    assert row["g_fb"] == 0
    assert alpha == pytest.approx(0.9)
    assert math.sqrt(row["one_minus_alpha"]) == pytest.approx(0.9 * 0.02 / 2 * math.sqrt(2))
    assert math.sqrt(row["f0"]) == pytest.approx(0.02 / 2 * math.sqrt(2))


def test_a_feedback_device_moves_alpha_alone():
    table, alpha = synthetic(0.0, 0.01, "fb")
    row = table["fb_group"]
    assert math.sqrt(row["one_minus_alpha"]) == pytest.approx(alpha * 0.02)
    assert row["f0"] == 0


def test_a_shared_device_cancels_in_alpha():
    table, _ = synthetic(0.01, 0.01, "shared")
    row = table["shared_group"]
    assert row["one_minus_alpha"] == pytest.approx(0)
    assert math.sqrt(row["f0"]) == pytest.approx(0.02)
    # unequal moves, in both orders, leave the difference
    for first, second in ((0.01, 0.004), (0.004, 0.01)):
        table, alpha = synthetic(first, second, "shared")
        assert math.sqrt(table["shared_group"]["one_minus_alpha"]) == pytest.approx(alpha * 0.012)


def test_attribute_fails_on_a_non_positive_nominal():
    results = {"nominal": (0.0, 1e-6), "d up": (0, 0), "d down": (0, 0)}
    with pytest.raises(ValueError):
        attribute.attribute([("d", "fwd", "g", 1e-3)], results)
