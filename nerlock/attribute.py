import math
import os
import re
import subprocess
import sys
from collections import OrderedDict

DELTA_V = 1e-3
VID = 1e-3
VCM = 1.0

# Pelgrom coefficients of the kit's threshold mismatch (sw_mm_vth0, V*um)
AVT = {"nfet": 3.356e-3, "pfet": 5.856e-3}

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet)_01v8\b(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)", re.I)

AMPLIFIER_GROUPS = OrderedDict([
    ("pair", r"^xm1"),
    ("loads", r"^xm3"),
    ("replicas", r"^xmr"),
    ("diffusors", r"^xmd"),
    ("feeds", r"^xmp"),
])

# bank units by the port they feed
BANK_GROUPS = {
    "fwd": OrderedDict([("tails", r"^x[cs]_t1[ab]"), ("feed_sink", r"^x[cs]_r1")]),
    "fb": OrderedDict([("tails", r"^x[cs]_t3[ab]"), ("feed_sink", r"^x[cs]_r3")]),
    "shared": OrderedDict([("reference", r"^x[cs]_ref"), ("cascode_bias", r"^x([cs]_fd|[cs]_vb|p_)")]),
}
BANK_UNUSED = r"^x[cs]_(t2[ab]|r2|ib)"


def sigma_vt(kind, w, l):
    """Threshold sigma of one kit device (V), as the kit's mismatch model scales it."""
    if w <= 0 or l <= 0:
        raise ValueError(f"bad device size w={w} l={l}")
    sigma = AVT[kind] / math.sqrt(w * l)
    if kind == "nfet":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


def read_devices(text, subckt):
    """Devices of one subcircuit: list of (name, kind, w, l)."""
    inside = False
    devices = []
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt") and word.split()[1] == subckt:
            inside = True
            continue
        if inside and word.startswith(".ends"):
            break
        if not inside or not word.startswith("x"):
            continue
        match = DEVICE.match(line.strip())
        if not match:
            raise ValueError(f"{subckt}: unreadable device line: {line.strip()}")
        sizes = {k.lower(): float(v) for k, v in SIZE.findall(match.group(7))}
        if "w" not in sizes or "l" not in sizes:
            raise ValueError(f"{subckt}: device without W and L: {line.strip()}")
        devices.append((match.group(1).lower(), match.group(6).lower(), sizes["w"], sizes["l"]))
    if not inside:
        raise ValueError(f"subcircuit {subckt} not found")
    if not devices:
        raise ValueError(f"subcircuit {subckt} holds no kit devices")
    return devices


def group_of(name, groups):
    for group, pattern in groups.items():
        if re.match(pattern, name):
            return group
    return None


def deck(header, netlist, probes):
    lines = [
        "Nerlock mismatch attribution: G of A1/A2 and A3 against each device's threshold",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 {vdd}",
        "vrs vrs 0 {vdd}",
        "bref vrs iref i=100n*(temper+273.15)/300.15",
        "vtr rterm 0 1.0",
        "vtt tterm 0 0.45",
        "xb iref t1a t1b tterm tterm t3a t3b r1 rterm r3 rterm vdd 0 nerlock_bias",
        "vid vid 0 0",
        f"bp p 0 v={VCM} + v(vid)/2",
        f"bn n 0 v={VCM} - v(vid)/2",
        "xf p n of t1a t1b r1 vdd 0 nerlock_ota_fwd",
        f"vof of 0 {VCM}",
        "xr p n or t3a t3b r3 vdd 0 nerlock_ota_fb",
        f"vor or 0 {VCM}",
        ".control",
        "set num_threads=1",
    ]

    def measure(tag):
        return [
            f"dc vid {-VID / 2} {VID / 2} {VID}",
            f"let gf = (i(vof)[1] - i(vof)[0])/{VID}",
            f"let gr = (i(vor)[1] - i(vor)[0])/{VID}",
            f"echo \"{tag} $&gf $&gr\"",
            "destroy all",
        ]

    lines += measure("nominal")
    for tag, instance in probes:
        param = f"@{instance}[delvto]"
        lines += [f"let d0 = {param}", f"alter {param} = d0 + {DELTA_V}"]
        lines += measure(tag + " up")
        lines += [f"alter {param} = d0 - {DELTA_V}"]
        lines += measure(tag + " down")
        lines += [f"alter {param} = d0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text, tags):
    """{tag: (g_fwd, g_fb)} from the echo lines; every tag must be there once, finite."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) < 3:
            continue
        tag = " ".join(parts[:-2])
        if tag not in tags:
            continue
        try:
            values = (float(parts[-2]), float(parts[-1]))
        except ValueError as error:
            raise ValueError(f"unparsed result line: {line}") from error
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"non-finite result: {line}")
        if tag in found:
            raise ValueError(f"result {tag} printed twice")
        found[tag] = values
    missing = [t for t in tags if t not in found]
    if missing:
        raise ValueError(f"{len(missing)} results missing, first: {missing[0]}")
    return found


def attribute(devices, results):
    """Relative sigma contributions (squared) of each group to G_fwd, G_fb, 1-alpha and f0.

    devices: list of (tag, owner, group, sigma_vt); owner is fwd, fb or shared.
    results: {tag up/down: (g_fwd, g_fb)} and {"nominal": ...}.
    """
    g_fwd, g_fb = results["nominal"]
    if g_fwd <= 0 or g_fb <= 0:
        raise ValueError(f"nominal G not positive: {g_fwd}, {g_fb}")
    alpha = g_fb / (2 * g_fwd)
    table = OrderedDict()
    for tag, owner, group, sigma in devices:
        up, down = results[tag + " up"], results[tag + " down"]
        s_fwd = (up[0] - down[0]) / (2 * DELTA_V) / g_fwd * sigma
        s_fb = (up[1] - down[1]) / (2 * DELTA_V) / g_fb * sigma
        key = f"{owner}_{group}"
        row = table.setdefault(key, {"g_fwd": 0.0, "g_fb": 0.0, "one_minus_alpha": 0.0, "f0": 0.0})
        # alpha = G3/(G1 + G2), f0 ~ sqrt(G1*G2); A1 and A2 each hold one copy of a fwd device
        if owner == "fwd":
            row["g_fwd"] += s_fwd ** 2
            row["one_minus_alpha"] += 2 * (alpha * s_fwd / 2) ** 2
            row["f0"] += 2 * (s_fwd / 2) ** 2
        elif owner == "fb":
            row["g_fb"] += s_fb ** 2
            row["one_minus_alpha"] += (alpha * s_fb) ** 2
        else:
            row["g_fwd"] += s_fwd ** 2
            row["g_fb"] += s_fb ** 2
            row["one_minus_alpha"] += (alpha * (s_fb - s_fwd)) ** 2
            row["f0"] += s_fwd ** 2
    return table, alpha


def read_figures(path):
    """Printed figures {name: value} of one attribution run; every line must parse."""
    figures = {}
    for line in open(path):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"{path}: unparsed line: {line.strip()}")
        figures[name.strip()] = float(value)
    for name in ("sigma_g_fwd_pct", "sigma_g_fb_pct", "sigma_one_minus_alpha", "sigma_f0_pct"):
        if name not in figures:
            raise ValueError(f"{path}: {name} missing")
    return figures


def markdown_table(paths):
    """Markdown table: each group's share of sigma(G) and sigma(1-alpha), one column pair a run."""
    runs = [read_figures(p) for p in paths]
    names = [os.path.splitext(os.path.basename(p))[0] for p in paths]
    keys = [k[len("s1ma_"):] for k in runs[0] if k.startswith("s1ma_")]
    lines = ["| group | " + " | ".join(f"{n}: sigma G (%) | {n}: sigma(1-alpha)" for n in names) + " |",
             "|---|" + "---|---|" * len(runs)]
    for key in keys:
        cells = []
        for run in runs:
            g = max(run.get(f"sg_fwd_{key}_pct", 0.0), run.get(f"sg_fb_{key}_pct", 0.0))
            cells += [f"{g:.2f}", f"{run[f's1ma_{key}']:.4f}"]
        lines.append(f"| {key.replace('_', ' ')} | " + " | ".join(cells) + " |")
    for label, name, digits in (("total, G of A1/A2", "sigma_g_fwd_pct", 2), ("total, G of A3", "sigma_g_fb_pct", 2)):
        lines.append(f"| {label} | " + " | ".join(f"{r[name]:.{digits}f} | " for r in runs) + " |")
    lines.append("| total, 1-alpha | " + " | ".join(f" | {r['sigma_one_minus_alpha']:.4f}" for r in runs) + " |")
    lines.append("| total, f0 (%) | " + " | ".join(f"{r['sigma_f0_pct']:.2f} | " for r in runs) + " |")
    return "\n".join(lines)


def main():
    if sys.argv[1:2] == ["--table"]:
        print(markdown_table(sys.argv[2:]))
        return 0
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR", ".")
    if not header or not netlist:
        print("ERROR: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    text = open(netlist).read()

    devices, probes = [], []
    for cell, owner, instance in (("nerlock_ota_fwd", "fwd", "xf"), ("nerlock_ota_fb", "fb", "xr")):
        for name, kind, w, l in read_devices(text, cell):
            group = group_of(name, AMPLIFIER_GROUPS) or "other"
            tag = f"{owner}.{name}"
            devices.append((tag, owner, group, sigma_vt(kind, w, l)))
            probes.append((tag, f"m.{instance}.{name}.msky130_fd_pr__{kind}_01v8"))
    for name, kind, w, l in read_devices(text, "nerlock_bias"):
        if re.match(BANK_UNUSED, name):
            continue
        owner, group = next(((o, g) for o, groups in BANK_GROUPS.items()
                             for g in [group_of(name, groups)] if g), ("shared", "other"))
        tag = f"bank.{name}"
        devices.append((tag, owner, "bank_" + group, sigma_vt(kind, w, l)))
        probes.append((tag, f"m.xb.{name}.msky130_fd_pr__{kind}_01v8"))

    # one ngspice run a job, one thread each
    jobs = max(1, int(os.environ.get("NERLOCK_JOBS", "1")))
    chunks = [probes[i::jobs] for i in range(jobs)]
    runs = []
    for index, chunk in enumerate(chunks):
        path = os.path.join(workdir, f"attribute{index}.sp")
        with open(path, "w") as handle:
            handle.write(deck(header, netlist, chunk))
        log = open(os.path.join(workdir, f"attribute{index}.log"), "w")
        notes = open(os.path.join(workdir, f"attribute{index}.err"), "w")
        runs.append((subprocess.Popen(["ngspice", "-b", path], cwd=workdir, stdout=log,
                                      stderr=notes), log))
    output = ""
    for index, (process, log) in enumerate(runs):
        failed = process.wait() != 0
        log.close()
        text_run = open(log.name).read()
        errors = open(log.name[:-4] + ".err").read()
        if failed or re.search(r"^\s*error", text_run + errors, re.I | re.M):
            print(f"ERROR: ngspice failed, see {log.name}", file=sys.stderr)
            return 1
        # every run prints its own nominal; keep the first
        if index:
            text_run = "\n".join(l for l in text_run.splitlines() if not l.startswith("nominal "))
        output += text_run + "\n"
    tags = ["nominal"] + [t + d for t, *_ in devices for d in (" up", " down")]
    results = parse_log(output, tags)
    table, alpha = attribute(devices, results)

    totals = {k: 0.0 for k in ("g_fwd", "g_fb", "one_minus_alpha", "f0")}
    print(f"g_fwd_us = {results['nominal'][0] * 1e6:.5g}")
    print(f"g_fb_us = {results['nominal'][1] * 1e6:.5g}")
    print(f"alpha = {alpha:.5g}")
    for key, row in table.items():
        for figure, variance in row.items():
            totals[figure] += variance
        print(f"sg_fwd_{key}_pct = {100 * math.sqrt(row['g_fwd']):.4g}")
        print(f"sg_fb_{key}_pct = {100 * math.sqrt(row['g_fb']):.4g}")
        print(f"s1ma_{key} = {math.sqrt(row['one_minus_alpha']):.4g}")
    print(f"sigma_g_fwd_pct = {100 * math.sqrt(totals['g_fwd']):.4g}")
    print(f"sigma_g_fb_pct = {100 * math.sqrt(totals['g_fb']):.4g}")
    print(f"sigma_one_minus_alpha = {math.sqrt(totals['one_minus_alpha']):.4g}")
    print(f"sigma_f0_pct = {100 * math.sqrt(totals['f0']):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
