"""Collects the crossings runs' printed figures and rows into one Markdown table (make crossings)."""
import argparse
import os
import re
import subprocess
import sys

FIGURES = re.compile(r"^(\w+) (\w+): (\w+=.*)$")
ROW = re.compile(r"^row (\w+), (.+?) on the (\w+): (.*)$")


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


def read_runs(folder):
    """{bench: {crossing: (rc, figures, rows)}} from BENCH.CROSSING.log and .rc files."""
    runs = {}
    logs = sorted(n for n in os.listdir(folder) if n.endswith(".log"))
    if not logs:
        raise CrossingsError(f"crossings: no run logs in {folder}")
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
    a = p.parse_args(argv)
    try:
        runs = read_runs(a.folder)
    except (OSError, CrossingsError) as e:
        print(e, file=sys.stderr)
        return 1

    body, failed, missed = table(runs, a.benches.split(","), a.crossings.split())
    head = ["# Nerlock crossings", "",
            f"`make crossings` on {revision()}, drawn cells extracted, bank and buffer schematic, "
            "no mismatch "
            "(`signoff sim signoff/crossings/nerlock_crossings.toml BENCH --corner C --samples 0`).", ""]
    summary = ["## Runs that failed", ""] + ([f"- {f}" for f in failed] or ["none"]) + [""]
    summary += ["## Rows missed", ""] + ([f"- {m}" for m in missed] or ["none"]) + [""]
    print("\n".join(head + summary + body))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
