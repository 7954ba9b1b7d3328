"""Plots for the README and the datasheet, from the benches' own output files.

`make plots` (after `make sim` and `make record`) runs `python3 -m nerlock.plots`. It reads
the ac, step and noise records that `signoff sim signoff/nerlock.toml BENCH --corner tt
--samples 0` left under build/signoff/, and the record's runs under build/signoff/record/,
and writes doc/ac_tt.png, doc/step_tt.png, doc/noise_tt.png, doc/ac_corners.png and
doc/thd_amplitude.png (THD, and the gain at f0 against the small-signal gain, against
amplitude). The PNGs are generated files, committed with this generator; each
names in its title the bench, corner and run that made it.
"""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

from nerlock import record  # noqa: E402
from nerlock.measure import MeasureError, read_wrdata, _column  # noqa: E402

PLOTS = ("ac", "step", "noise", "ac_corners", "thd_amplitude")


def _record(build, bench, corner, name, run=None, make="make sim"):
    """The wrdata file NAME of a run (default nerlock.sim.BENCH), and the run's folder."""
    folder = os.path.join(build, run or f"nerlock.sim.{bench}")
    path = os.path.join(folder, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise MeasureError(f"plots: {path} is missing: run `{make}` first")
    return read_wrdata(path), path, folder


def _save(fig, out):
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    plt.close(fig)


def plot_ac(build, corner, out):
    cols, path, run = _record(build, "ac", corner, "ac.txt")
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
    a1.set_title(f"Nerlock AC response, ac bench, {corner}, extracted macro\nrun {run}", fontsize=9)
    _save(fig, out)


def plot_step(build, corner, out):
    cols, path, run = _record(build, "step", corner, "step.txt")
    t = _column(cols, "time", path) * 1e3
    fig, ax = plt.subplots(figsize=(6, 3.2))
    for name in ("v2", "v3", "out"):
        ax.plot(t, _column(cols, name, path), label=name, lw=0.8)
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("V")
    ax.legend(loc="upper right", fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.set_title(f"Full-supply input steps, step bench, {corner}, extracted macro\nrun {run}",
                 fontsize=9)
    _save(fig, out)


def plot_noise(build, corner, out):
    cols, path, run = _record(build, "noise", corner, "noise.txt")
    f = _column(cols, "frequency", path)
    density = _column(cols, "onoise_spectrum", path)
    if np.any(density <= 0):
        raise MeasureError(f"plots: {path}: the noise density is not positive everywhere")
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.loglog(f, density * 1e6)
    ax.yaxis.set_minor_locator(ticker.LogLocator(subs=(2.0, 5.0)))
    ax.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (uV/rtHz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"Output noise density, noise bench, {corner}, extracted macro\nrun {run}",
                 fontsize=9)
    _save(fig, out)


def plot_ac_corners(build, out, corners=record.CORNERS):
    curves = []
    for corner in corners:
        cols, path, _ = _record(build, "ac", corner, "ac.txt", run=f"record/ac_{corner}",
                                make="make record")
        curves.append((corner, _column(cols, "frequency", path), _column(cols, "h", path, True)))
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True)
    for corner, f, h in curves:
        a1.semilogx(f, 20 * np.log10(np.abs(h)), label=corner, lw=0.9)
        a2.semilogx(f, np.degrees(np.unwrap(np.angle(h))), label=corner, lw=0.9)
    a1.set_ylabel("|out/src| (dB)")
    a1.legend(loc="lower left", fontsize=7)
    a1.grid(True, which="both", alpha=0.3)
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("frequency (Hz)")
    a2.grid(True, which="both", alpha=0.3)
    runs = os.path.join(build, "record", "ac_CORNER")
    a1.set_title(f"Nerlock AC response, ac bench, {', '.join(corners)}, extracted core\n"
                 f"runs {runs}", fontsize=9)
    _save(fig, out)


def plot_thd_amplitude(build, runs, corners, out):
    if not corners:
        raise MeasureError("plots: no corners for the THD sweep")
    sims = os.path.join(build, "record")
    curves = []
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        for corner in corners:
            curves.append((corner, record.thd_record(runs, sims, corner)[1],
                           record.model_record(runs, sims, corner, root)[1]))
    except record.RecordError as e:
        raise MeasureError(f"plots: {e}") from None
    fig, (ax, a2) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                 gridspec_kw={"height_ratios": (3, 2)})
    for corner, points, mod in curves:
        met = [p for p in points if p["reached"]]
        line, = ax.semilogx([p["out_mvpp"] for p in met], [p["thd_db"] for p in met],
                            "o-", ms=4, lw=0.9, label=corner)
        ax.semilogx(record.THD_TARGETS_MVPP, [mod["thd"][t] for t in record.THD_TARGETS_MVPP],
                    "--", lw=0.9, color=line.get_color(), label=f"{corner}, model")
        a2.semilogx([p["out_mvpp"] for p in met], [p["gain_db"] for p in met], "o-", ms=4,
                    lw=0.9, color=line.get_color(), label=corner)
        # a missed target shows at the amplitude it reached, hollow
        missed = [p for p in points if not p["reached"] and not p["unmeasured"]]
        if missed:
            ax.semilogx([p["out_mvpp"] for p in missed], [p["thd_db"] for p in missed], "o",
                        ms=4, mfc="none", color=line.get_color(), label=f"{corner}, missed")
        missed = [p for p in points if not p["reached"]]
        if missed:
            a2.semilogx([p["out_mvpp"] for p in missed], [p["gain_db"] for p in missed], "o",
                        ms=4, mfc="none", color=line.get_color())
    ax.axhline(-40.0, color="k", lw=0.6, ls=":", label="thd row limit at 100 mVpp")
    ax.set_ylabel("THD (dB)")
    ax.legend(loc="upper left", fontsize=7, ncol=2)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"THD and gain against amplitude, thd_sweep bench (dashed: model), extracted "
                 f"core\nruns {os.path.join(sims, 'thd_sweep_CORNER')} and model_CORNER",
                 fontsize=9)
    a2.axhline(0.0, color="k", lw=0.6)
    a2.set_xticks(record.THD_TARGETS_MVPP)
    a2.xaxis.set_major_formatter(ticker.ScalarFormatter())
    a2.xaxis.set_minor_formatter(ticker.NullFormatter())
    a2.set_xlabel("output amplitude at f0 (mVpp)")
    a2.set_ylabel("gain over |H(f0)| (dB)")
    a2.legend(loc="lower left", fontsize=7)
    a2.grid(True, which="both", alpha=0.3)
    _save(fig, out)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--build", default="build/signoff")
    p.add_argument("--corner", default="tt")
    p.add_argument("--out", default="doc")
    p.add_argument("--runs", default="build/record", help="the record's command and status files")
    p.add_argument("--thd-corners", default=" ".join(record.CORNERS),
                   help="corners of the record's THD sweep, separated by spaces")
    p.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} "
                   "(default: all)")
    a = p.parse_args(argv)
    unknown = [name for name in a.plots if name not in PLOTS]
    if unknown:
        print(f"plots: unknown plot {', '.join(unknown)} (plots: {', '.join(PLOTS)})",
              file=sys.stderr)
        return 1
    c = a.corner
    draw = {
        "ac": lambda: plot_ac(a.build, c, os.path.join(a.out, f"ac_{c}.png")),
        "step": lambda: plot_step(a.build, c, os.path.join(a.out, f"step_{c}.png")),
        "noise": lambda: plot_noise(a.build, c, os.path.join(a.out, f"noise_{c}.png")),
        "ac_corners": lambda: plot_ac_corners(a.build, os.path.join(a.out, "ac_corners.png")),
        "thd_amplitude": lambda: plot_thd_amplitude(
            a.build, a.runs, a.thd_corners.split(), os.path.join(a.out, "thd_amplitude.png")),
    }
    try:
        for name in a.plots or PLOTS:
            draw[name]()
    except MeasureError as e:
        print(e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
