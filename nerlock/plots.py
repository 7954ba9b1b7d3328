"""Plots for the README and the datasheet, from the benches' own output files.

`make plots` (after `make sim`) runs `python3 -m nerlock.plots`: it reads the ac and step
records that `signoff sim signoff/nerlock.toml BENCH --corner tt --samples 0` left under
build/signoff/ and writes doc/ac_tt.png and doc/step_tt.png. The PNGs are generated files,
committed with this generator; each names in its title the bench and corner that made it.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nerlock.measure import MeasureError, read_wrdata, _column  # noqa: E402


def _record(build, bench, corner, name):
    path = os.path.join(build, f"nerlock.sim.{bench}", "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise MeasureError(f"plots: {path} is missing: run `make sim` first")
    return read_wrdata(path), path


def plot_ac(build, corner, out):
    cols, path = _record(build, "ac", corner, "ac.txt")
    f = _column(cols, "frequency", path)
    h = _column(cols, "h", path, True)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    a1.semilogx(f, 20 * np.log10(np.abs(h)))
    a1.set_ylabel("|out/src| (dB)")
    a1.grid(True, which="both", alpha=0.3)
    a2.semilogx(f, np.degrees(np.unwrap(np.angle(h))))
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a2.grid(True, which="both", alpha=0.3)
    a1.set_title(f"Nerlock AC response, ac bench, {corner}, extracted core")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_step(build, corner, out):
    cols, path = _record(build, "step", corner, "step.txt")
    t = _column(cols, "time", path) * 1e3
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for name in ("v2", "v3", "out"):
        ax.plot(t, _column(cols, name, path), label=name, lw=0.8)
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("V")
    ax.legend(loc="upper right", fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.set_title(f"Full-supply input steps, step bench, {corner}, extracted core")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--build", default="build/signoff")
    p.add_argument("--corner", default="tt")
    p.add_argument("--out", default="doc")
    a = p.parse_args(argv)
    try:
        plot_ac(a.build, a.corner, os.path.join(a.out, f"ac_{a.corner}.png"))
        plot_step(a.build, a.corner, os.path.join(a.out, f"step_{a.corner}.png"))
    except MeasureError as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
