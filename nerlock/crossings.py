"""Collects the crossings runs' printed figures and rows into one Markdown table (make crossings)."""
import argparse
import os
import re
import subprocess
import sys

FIGURES = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
ROW = re.compile(r"^row (\w+), (.+?) on the (\w+): (.*)$")
# a run with samples: the spread of each figure, and each sampled row's worst sample
SPREAD = re.compile(r"^(\w+) (\w+) mismatch: (\w+=.*)$")
SPREAD_ITEM = re.compile(r"(\w+)=(\S+?)\.\.(\S+)\(sigma (\S+)\)")
SAMPLED_ROW = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limits>[^)]*)\) at "
                         r"(?P<crossing>\w+) sample (?P<sample>\d+); (?P<count>\d+) values from "
                         r"\S+ to \S+?(?:, (?P<outside>\d+) outside)?$")


class CrossingsError(Exception):
    pass


def read_run(log_path):
    """Figures {name: text} and rows [(name, status, text)] that one run printed."""
    figures, rows = {}, []
    with open(log_path) as f:
        for line in f:
            line = line.rstrip("\n")
            m = FIGURES.match(line)
            if m and not line.startswith("row "):
                for item in m.group(3).split(", "):
                    name, _, value = item.partition("=")
                    figures[name.strip()] = value.strip()
                continue
            m = ROW.match(line)
            if m:
                rows.append((m.group(1), m.group(2), m.group(4)))
    return figures, rows


def sampled_run(folder, run, count):
    """Rows over the samples and the spread of each figure that one sampled run printed.

    signoff sim exits 1 when a row other than a stretch row is missed, so a sampled run may
    exit 1 only with one of its sampled rows missed."""
    bench, _, crossing = run.partition(".")
    log_path = os.path.join(folder, run + ".log")
    try:
        with open(os.path.join(folder, run + ".rc")) as f:
            rc = int(f.read().strip())
    except (OSError, ValueError):
        rc = None
    if rc not in (0, 1) or not os.path.isfile(log_path):
        raise CrossingsError(f"{bench} at {crossing} with samples (exit {rc}, log samples/{run}.log)")
    nominal, rows = read_run(log_path)
    spreads = {}
    with open(log_path) as f:
        for line in f:
            m = SPREAD.match(line.rstrip("\n"))
            if m and (m.group(1), m.group(2)) == (bench, crossing):
                for item in m.group(3).split(", "):
                    spread = SPREAD_ITEM.fullmatch(item.strip())
                    if not spread:
                        raise CrossingsError(f"{log_path}: {item!r} is not NAME=LOW..HIGH(sigma S)")
                    spreads[spread.group(1)] = spread.groups()[1:]
    sampled = []
    for name, status, text in rows:
        m = SAMPLED_ROW.match(text)
        if not m:
            continue
        if (m.group("crossing"), int(m.group("count"))) != (crossing, count):
            raise CrossingsError(f"{log_path}: row {name} holds {m.group('count')} values at "
                                 f"{m.group('crossing')}, expected {count} at {crossing}")
        row = {"row": name, "status": status, **m.groupdict()}
        row["unit"] = f" {row['unit']}" if row["unit"] else ""
        sampled.append(row)
    if not spreads or not sampled:
        raise CrossingsError(f"{log_path}: no spread over the samples or no sampled row")
    if rc == 1 and all(r["status"] == "met" for r in sampled):
        raise CrossingsError(f"{bench} at {crossing} with samples exited 1 with every sampled "
                             f"row met (log samples/{run}.log)")
    return {"bench": bench, "crossing": crossing, "count": count, "nominal": nominal,
            "spreads": spreads, "rows": sampled,
            "missed": [f"{bench} at {crossing}, {count} samples: row {r['row']} {r['status']}: "
                       f"{r['value']}{r['unit']} ({r['limits']}) at sample {r['sample']}, "
                       f"{r['outside'] or 0} of {count} outside"
                       for r in sampled if r["status"] != "met"]}


def sampled_table(folder, sampled, count):
    """Markdown lines for the sampled runs, the runs that failed and the rows missed."""
    found, failed = [], []
    for run in sampled:
        try:
            found.append(sampled_run(folder, run, count))
        except (OSError, CrossingsError) as e:
            failed.append(str(e))
    missed = [m for r in found for m in r["missed"]]
    if not found:
        return [], failed, missed
    out = ["## Mismatch samples", "",
           "| run | samples | row | limit | worst (sample) | samples outside | status |",
           "|---|---|---|---|---|---|---|"]
    for r in found:
        for row in r["rows"]:
            out.append(f"| {r['bench']} at {r['crossing']} | {r['count']} | {row['row']} "
                       f"| {row['limits']} | {row['value']}{row['unit']} ({row['sample']}) "
                       f"| {row['outside'] or 0} of {r['count']} | {row['status']} |")
    out.append("")
    for r in found:
        out += [f"| figure, {r['bench']} at {r['crossing']} | nominal | least | greatest "
                f"| sigma over {r['count']} samples |", "|---|---|---|---|---|"]
        for name, (lo, hi, sigma) in r["spreads"].items():
            out.append(f"| {name} | {r['nominal'].get(name, '-')} | {lo} | {hi} | {sigma} |")
        out.append("")
    return out, failed, missed


def read_runs(folder):
    """{bench: {crossing: (rc, figures, rows)}} from BENCH.CROSSING.log and .rc files."""
    runs = {}
    logs = sorted(n for n in os.listdir(folder) if n.endswith(".log"))
    for name in logs:
        bench, _, crossing = name[:-4].partition(".")
        rc_path = os.path.join(folder, name[:-4] + ".rc")
        try:
            with open(rc_path) as f:
                rc = int(f.read().strip())
        except (OSError, ValueError):
            rc = None
        figures, rows = read_run(os.path.join(folder, name))
        runs.setdefault(bench, {})[crossing] = (rc, figures, rows)
    return runs


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown revision"
    return f"commit {head}" + (" with local changes" if dirty else "")


def table(runs, order, columns):
    out, failed, missed = [], [], []
    # every bench found is tabled, the listed ones first; a listed bench with no run fails
    order = list(order) + sorted(b for b in runs if b not in order)
    for bench in order:
        if bench not in runs:
            failed.append(f"{bench}: no run at any crossing")
            continue
        crossings = [c for c in columns if c in runs[bench]]
        crossings += [c for c in runs[bench] if c not in crossings]
        names = []
        for crossing in crossings:
            rc, figures, rows = runs[bench][crossing]
            if rc != 0 or not figures:
                failed.append(f"{bench} at {crossing} (exit {rc}, log {bench}.{crossing}.log)")
            for row, status, text in rows:
                if status != "met":
                    missed.append(f"{bench} at {crossing}: row {row} {status}: {text}")
            names += [n for n in figures if n not in names]

        out += [f"## {bench}", "", "| figure | " + " | ".join(crossings) + " |",
                "|---|" + "---|" * len(crossings)]
        for name in names:
            cells = [runs[bench][c][1].get(name, "-") for c in crossings]
            out.append(f"| {name} | " + " | ".join(cells) + " |")
        cells = []
        for c in crossings:
            rc, figures, rows = runs[bench][c]
            if rc != 0 or not figures:
                cells.append("**run failed**")
            else:
                bad = [row for row, status, _ in rows if status != "met"]
                cells.append("**missed: " + ", ".join(bad) + "**" if bad else "met" if rows else "no row")
        out += ["| rows | " + " | ".join(cells) + " |", ""]
    return out, failed, missed


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("folder", help="build/crossings, one BENCH.CROSSING.log and .rc a run")
    p.add_argument("--benches", default="ota,bias,buf,ac,step,thd")
    p.add_argument("--crossings", default="", help="column order, spaces between names")
    p.add_argument("--sampled", default="", help="runs BENCH.CROSSING with mismatch samples, "
                   "spaces between names; each has its log and .rc in FOLDER/samples")
    p.add_argument("--samples", type=int, default=30, help="samples of each sampled run")
    a = p.parse_args(argv)
    benches = [b for b in a.benches.split(",") if b]
    try:
        runs = read_runs(a.folder)
    except OSError as e:
        print(e, file=sys.stderr)
        return 1
    if not runs and (benches or not a.sampled.split()):
        print(f"crossings: no run logs in {a.folder}", file=sys.stderr)
        return 1

    body, failed, missed = table(runs, benches, a.crossings.split())
    sampled, sampled_failed, sampled_missed = sampled_table(
        os.path.join(a.folder, "samples"), a.sampled.split(), a.samples)
    failed += sampled_failed
    missed = sampled_missed + missed
    body = sampled + body
    head = ["# Nerlock crossings", "",
            f"`make crossings` on {revision()}, drawn cells extracted, bank and buffer schematic, "
            "no mismatch "
            "(`signoff sim signoff/crossings/nerlock_crossings.toml BENCH --corner C --samples 0`)"
            + (f", except the sampled runs, which take {a.samples} fixed-seed mismatch samples "
               f"(`--samples {a.samples}`)" if a.sampled.split() else "") + ".", ""]
    summary = ["## Runs that failed", ""] + ([f"- {f}" for f in failed] or ["none"]) + [""]
    summary += ["## Rows missed", ""] + ([f"- {m}" for m in missed] or ["none"]) + [""]
    print("\n".join(head + summary + body))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
