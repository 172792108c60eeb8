"""Generates the datasheet's transistor-level plots from one `signoff sim` run (make datasheet-plots):

    doc/plot_sparam.png    |S21|, |S11|, |S22| in dB, 2.0-3.0 GHz      sparam bench: sp_wide.raw, sp_band.raw
    doc/plot_k.png         Rollett K and |delta|, 10 MHz-10 GHz          sparam bench: sp_wide.raw, sp_band.raw
    doc/plot_zbias.png     |Z| at M1's gate g, 1 kHz-20 MHz             zbias bench: zbias.raw
    doc/plot_compress.png  output power and gain against input power    compress bench: compress.raw

    python doc/plots.py --sparam DIR --zbias DIR --compress DIR --corners tt,ss_cold,... --commit HASH [--out doc]

Each DIR is one bench's folder of the run (build/signoff/NAME/spec/BENCH), one folder a corner in it.
The figures come from slodrive's measurement code (stability, compression) and are checked against
those the run's own post (post.log) or deck (run.log) printed: a disagreement fails. The compress
steps are measured with the post's own options, read from the run's post.log.cmd. The netlist each
title names (extracted core, C only or RC, or schematic) is read from the run's cells.spice, and the
date from its raw files. Prints each corner's figures; any missing or unusable input prints one
line on stderr, leaves that plot unwritten and exits 1.
"""

import argparse
import datetime
import math
import os
import re
import shlex
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from slodrive import MeasureError, compression, post, rawfile, stability  # noqa: E402

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple",
           "ff_cold": "tab:green", "ff_hot": "tab:red"}
BAND = (2.40e9, 2.50e9)
S21_MIN_DB, S11_MAX_DB, K_MIN, ZBIAS_MAX_OHM, OP1DB_MIN_DBM = 9.0, -7.0, 1.0, 25.0, 4.0
REL_TOL = 1e-6  # our figures against the run's printed ones (the post prints repr, ngspice 7 digits)


# ---- reading a run -------------------------------------------------------------------------------

def corner_dir(bench_dir, corner):
    """The run folder of one corner; it must exist."""
    path = os.path.join(bench_dir, corner)
    if not os.path.isdir(path):
        raise MeasureError(f"{path}: no run folder for corner {corner}")
    return path


def printed(path):
    """{name: value} of the `name = number` lines a post (post.log) or a deck's meas (run.log) printed."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
    found = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\b", text, re.M):
        found[m.group(1)] = float(m.group(2))
    return found


def agree(ours, path, names):
    """Each named figure of `ours` must equal the one printed in `path` (within REL_TOL)."""
    theirs = printed(path)
    for name in names:
        if name not in theirs:
            raise MeasureError(f"{path}: the run printed no {name}")
        if not math.isclose(ours[name], theirs[name], rel_tol=REL_TOL, abs_tol=1e-9):
            raise MeasureError(f"{path}: {name} printed {theirs[name]!r}, read here {ours[name]!r}")


def netlist_kind(folder):
    """What the run simulated: 'extracted core (C only)', 'extracted core (RC)' or 'schematic core'."""
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
    if "* slodrive_core, extracted by Magic" not in lines:
        return "schematic core"
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith(".subckt slodrive_core "))
        end = lines.index(".ends slodrive_core", start)
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: no whole .subckt slodrive_core") from None
    resistors = sum(1 for line in lines[start:end] if line[:1] in "Rr")
    return "extracted core (RC)" if resistors else "extracted core (C only)"


def corner_words(folder):
    """The corner as the run's deck states it: '* run at ss, 1.71 V, -40 C, ...' -> 'ss, 1.71 V, -40 C'."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path) as f:
            first = f.readline()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
    m = re.match(r"\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C", first, re.I)
    if not m:
        raise MeasureError(f"{path}: first line does not name the corner ({first.strip()!r})")
    return f"{m.group(1)}, {m.group(2)} V, {m.group(3)} C"


def run_date(path):
    """The UTC date a raw file was written (YYYY-MM-DD)."""
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")


def load(folder, name):
    """Read one raw file of a corner's run; return (vectors, path)."""
    path = os.path.join(folder, name)
    return rawfile.read(path), path


# ---- the benches' curves and figures -----------------------------------------------------------

def sparam_curves(folder):
    """S, K and |delta| of one corner, both sweeps merged in frequency, and the bench's figures."""
    (wide, wide_path), (band, band_path) = load(folder, "sp_wide.raw"), load(folder, "sp_band.raw")
    figures = stability.measure(wide, band, wide_path, band_path)
    parts = []
    for vectors, path in ((wide, wide_path), (band, band_path)):
        (f,) = rawfile.require(vectors, ["frequency"], path)
        s = rawfile.require(vectors, stability.S_NAMES, path)
        k = stability.rollett_k(*rawfile.require(vectors, stability.Y_NAMES, path))
        parts.append(np.column_stack([np.real(f), stability.db20(s[0]), stability.db20(s[2]),
                                      stability.db20(s[3]), k, stability.delta(*s)]))
    merged = np.concatenate(parts)
    merged = merged[np.argsort(merged[:, 0], kind="stable")]
    merged = merged[np.concatenate([[True], np.diff(merged[:, 0]) > 1e-9 * merged[1:, 0]])]
    names = ["f", "s11_db", "s21_db", "s22_db", "k", "delta"]
    return {n: merged[:, i] for i, n in enumerate(names)}, figures, wide_path


def zbias_curve(folder):
    """|Z| at g against frequency of one corner (zbias.raw: frequency and zg), and its greatest."""
    vectors, path = load(folder, "zbias.raw")
    f, z = rawfile.require(vectors, ["frequency", "zg"], path)
    zmag = np.abs(z)
    figures = {"zmax_ohm": float(zmag.max()), "zmin_ohm": float(zmag.min())}
    return {"f": np.real(f), "z": zmag}, figures, path


def post_options(folder, bench="compress"):
    """The options the run's post took, parsed from its command line (post.log.cmd)."""
    path = os.path.join(folder, "post.log.cmd")
    try:
        with open(path) as f:
            words = shlex.split(f.read())
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
    inner = words[words.index("-c") + 1] if "-c" in words else ""
    words = shlex.split(inner) or words
    if "slodrive.post" not in words or words[words.index("slodrive.post") + 1:][:1] != [bench]:
        raise MeasureError(f"{path}: not a `python3 -m slodrive.post {bench}` command")
    try:
        return post.parser().parse_args(["--dir", folder] + words[words.index("slodrive.post") + 1:])
    except SystemExit:
        raise MeasureError(f"{path}: the post's options do not parse") from None


def compress_steps(vectors, path, f0, t0, step, window, first_dbm, flat_steps=3):
    """Each 1 dB step's available input, output power and gain, and the post's figures.

    The steps are measured as slodrive.compression.measure measures them (the same functions);
    the figures are that function's own.
    """
    figures = compression.measure(vectors, path, f0, t0, step, window, first_dbm, flat_steps)
    t, vsrc, vout, idd, vsup = rawfile.require(vectors, ["time", "vsrc", "vout", "idd", "vsup"], path)
    t = np.real(t)
    dt = rawfile.uniform_step(t, path)
    bounds = compression.step_bounds(t, t0, step, dt)
    pin, pout, _ = compression.step_powers(t, vsrc, vout, vsup, idd, bounds, f0, window, dt)
    pin_dbm, pout_dbm = compression.dbm(pin), compression.dbm(pout)
    return {"pin_dbm": pin_dbm, "pout_dbm": pout_dbm, "gain_db": pout_dbm - pin_dbm}, figures


def compress_curves(folder):
    """compress_steps of one corner's run, with its post's options."""
    a = post_options(folder)
    vectors, path = load(folder, "compress.raw")
    steps, figures = compress_steps(vectors, path, a.f0, a.t0, a.step, a.window, a.first_dbm, a.flat_steps)
    return steps, figures, path


def collect(bench_dir, corners, reduce, check_names, printed_in):
    """reduce() each corner's folder; check its figures against the run's; return the runs and a title note."""
    runs, kinds, dates = {}, set(), set()
    for corner in corners:
        folder = corner_dir(bench_dir, corner)
        curves, figures, data_path = reduce(folder)
        agree(figures, os.path.join(folder, printed_in), check_names)
        kinds.add(netlist_kind(folder))
        dates.add(run_date(data_path))
        runs[corner] = {"curves": curves, "figures": figures, "words": corner_words(folder)}
    if len(kinds) != 1:
        raise MeasureError(f"{bench_dir}: the corners ran on different netlists ({', '.join(sorted(kinds))})")
    count = f"{len(corners)} corner{'' if len(corners) == 1 else 's'}"
    return runs, f"{kinds.pop()}, {count}, signoff sim on {', '.join(sorted(dates))}"


def table(title, runs, names, digits=6):
    """The figures of every corner as lines of text."""
    out = [f"== {title}", "corner    " + " ".join(f"{n:>12}" for n in names)]
    for corner, run in runs.items():
        out.append(f"{corner:<10}" + " ".join(f"{run['figures'][n]:>12.{digits}g}" for n in names))
    return out


# ---- the plots -----------------------------------------------------------------------------------

def figure(nrows=1, sharex=True):
    """An 800 x 500 px figure at 100 dpi."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8})
    fig, axes = plt.subplots(nrows, 1, figsize=(8, 5), dpi=100, sharex=sharex, squeeze=False)
    return fig, list(axes[:, 0])


def save(fig, path, ax, title):
    """Title the top axes ax, lay the figure out and write the PNG, its colours reduced to a 128-colour
    palette (a third of the bytes); close the figure."""
    import matplotlib.pyplot as plt
    from PIL import Image
    ax.set_title(title, loc="left")
    fig.tight_layout()
    fig.canvas.draw()
    image = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    image.quantize(colors=128).save(path, optimize=True)
    plt.close(fig)
    return f"wrote {path} ({os.path.getsize(path) // 1024} KB)"


def colour(corner, i):
    return COLOURS.get(corner, f"C{i}")


def corner_label(corner, run):
    return f"{corner} ({run['words']})"


def plot_sparam(runs, note, path):
    """|S21|, |S11|, |S22| in dB, 2.0-3.0 GHz: a style a parameter, a colour a corner; band and limits."""
    from matplotlib.lines import Line2D
    fig, (ax,) = figure()
    styles = {"s21_db": ("-", "|S21|"), "s11_db": ("--", "|S11|"), "s22_db": (":", "|S22|")}
    widths = {"-": 1.3, "--": 1.3, ":": 1.8}
    for i, (corner, run) in enumerate(runs.items()):
        c = run["curves"]
        m = (c["f"] >= 2.0e9 * (1 - 1e-9)) & (c["f"] <= 3.0e9 * (1 + 1e-9))
        for key, (ls, _) in styles.items():
            ax.plot(c["f"][m] / 1e9, c[key][m], ls=ls, color=colour(corner, i), lw=widths[ls])
    ax.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)
    ax.axhline(S21_MIN_DB, color="0.35", lw=0.9, ls="-.")
    ax.axhline(S11_MAX_DB, color="0.35", lw=0.9, ls="-.")
    ax.text(2.53, S21_MIN_DB + 0.6, f"S21 >= {S21_MIN_DB:g} dB in band", color="0.25", fontsize=8)
    ax.text(2.53, S11_MAX_DB + 0.6, f"S11 <= {S11_MAX_DB:g} dB in band", color="0.25", fontsize=8)
    ax.text(sum(BAND) / 2e9, 0.02, "2.40-2.50 GHz", transform=ax.get_xaxis_transform(),
            ha="center", va="bottom", fontsize=8, color="0.3")
    ax.set_xlim(2.0, 3.0)
    low = min(float(np.min(r["curves"]["s11_db"])) for r in runs.values())
    ax.set_ylim(min(-35.0, 5 * math.floor(low / 5) - 5), 35.0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("magnitude (dB)")
    ax.grid(True, color="0.85", lw=0.5)
    corners = [Line2D([], [], color=colour(c, i), lw=1.5, label=corner_label(c, r))
               for i, (c, r) in enumerate(runs.items())]
    params = [Line2D([], [], color="0.2", ls=ls, lw=widths[ls], label=name) for ls, name in styles.values()]
    first = ax.legend(handles=corners, loc="upper center", ncol=3, framealpha=0.9)
    ax.add_artist(first)
    ax.legend(handles=params, loc="lower right", framealpha=0.9)
    return save(fig, path, ax, f"|S21|, |S11|, |S22|, 50 ohm ports, band 2.40-2.50 GHz shaded\n{note}")


def plot_k(runs, note, path):
    """Rollett K (log y) and |delta| against frequency, 10 MHz-10 GHz, log x, with the K = 1 line."""
    fig, (ak, ad) = figure(2)
    for i, (corner, run) in enumerate(runs.items()):
        c = run["curves"]
        ak.plot(c["f"], c["k"], color=colour(corner, i), lw=1.2,
                label=f"{corner_label(corner, run)}: least K {run['figures']['k_min']:.3f}")
        ad.plot(c["f"], c["delta"], color=colour(corner, i), lw=1.2)
    ak.axhline(K_MIN, color="0.35", lw=0.9, ls="-.")
    ak.text(1.2e7, K_MIN * 1.15, "K = 1: K > 1 and |delta| < 1 for unconditional stability",
            color="0.25", fontsize=8)
    ak.set_yscale("log")
    ak.set_ylabel("Rollett K")
    handles, labels = ak.get_legend_handles_labels()
    ad.legend(handles, labels, loc="lower left", framealpha=0.9)
    ad.axhline(1.0, color="0.35", lw=0.9, ls="-.")
    ad.set_ylim(0, 1.1)
    ad.set_ylabel("|delta|")
    ad.set_xscale("log")
    ad.set_xlim(10e6, 10e9)
    ad.set_xlabel("frequency (Hz)")
    for ax in (ak, ad):
        ax.grid(True, which="both", color="0.88", lw=0.5)
    return save(fig, path, ak,
                f"Rollett K (from Y) and |delta|, 50 ohm ports, 10 MHz-10 GHz at 200 points a decade\n{note}")


def plot_zbias(runs, note, path):
    """|Z| at g against frequency, log x, every corner, the 25 ohm limit."""
    fig, (ax,) = figure()
    for i, (corner, run) in enumerate(runs.items()):
        c = run["curves"]
        ax.plot(c["f"], c["z"], color=colour(corner, i), lw=1.3,
                label=f"{corner_label(corner, run)}: greatest {run['figures']['zmax_ohm']:.2f} ohm")
    ax.axhline(ZBIAS_MAX_OHM, color="0.35", lw=0.9, ls="-.")
    lo, hi = min(r["curves"]["f"][0] for r in runs.values()), max(r["curves"]["f"][-1] for r in runs.values())
    ax.text(lo * 1.3, ZBIAS_MAX_OHM + 0.5, f"limit {ZBIAS_MAX_OHM:g} ohm", color="0.25", fontsize=8)
    ax.set_xscale("log")
    ax.set_xlim(lo, hi)
    ax.set_ylim(0, ZBIAS_MAX_OHM * 1.2)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|Z| at g (ohm)")
    ax.grid(True, which="both", color="0.88", lw=0.5)
    ax.legend(loc="center left", framealpha=0.9)
    return save(fig, path, ax,
                f"Gate-bias impedance |Z| at M1's gate g (bias through Lg), ports in 50 ohm\n{note}")


def plot_compress(runs, note, path):
    """Output power (top) and gain (bottom) against available input power; OP1dB/IP1dB marked."""
    fig, (ap, ag) = figure(2)
    for i, (corner, run) in enumerate(runs.items()):
        c, fg, col = run["curves"], run["figures"], colour(corner, i)
        ap.plot(c["pin_dbm"], c["pout_dbm"], "-", color=col, lw=1.2, marker=".", ms=3,
                label=f"{corner}: OP1dB {fg['op1db_dbm']:.2f} dBm at IP1dB {fg['ip1db_dbm']:.2f} dBm")
        ap.plot(fg["ip1db_dbm"], fg["op1db_dbm"], "o", mfc="none", mec=col, ms=7, mew=1.5)
        ag.plot(c["pin_dbm"], c["gain_db"], "-", color=col, lw=1.2, marker=".", ms=3)
        ag.plot(fg["ip1db_dbm"], fg["gain_ss_db"] - 1, "o", mfc="none", mec=col, ms=7, mew=1.5)
    ap.axhline(OP1DB_MIN_DBM, color="0.35", lw=0.9, ls="-.")
    lo = min(r["curves"]["pin_dbm"][0] for r in runs.values())
    ap.text(lo + 0.3, OP1DB_MIN_DBM + 0.6, f"OP1dB >= {OP1DB_MIN_DBM:g} dBm", color="0.25", fontsize=8)
    ap.set_ylabel("output power (dBm)")
    handles, labels = ap.get_legend_handles_labels()
    ag.legend(handles, labels, loc="lower left", framealpha=0.9)
    ag.set_ylabel("gain (dB)")
    ag.set_xlabel("available input power at 2.45 GHz from 50 ohm (dBm); circles: the 1 dB compression point")
    for ax in (ap, ag):
        ax.grid(True, color="0.88", lw=0.5)
    return save(fig, path, ap,
                f"Output power and gain at 2.45 GHz into 50 ohm, input in 1 dB steps of 20 ns\n{note}")


# ---- the command line ----------------------------------------------------------------------------

PLOTS = [
    # (source, output, reduce, names checked against the run, file they are printed in, plot, table)
    ("sparam", "plot_sparam.png", sparam_curves, ["s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max"],
     "post.log", plot_sparam, "sparam: least S21, greatest S11 and S22 in 2.40-2.50 GHz (dB)",
     ["s21_min_db", "s11_max_db", "s22_max_db"]),
    ("sparam", "plot_k.png", sparam_curves, [], "post.log", plot_k,
     "sparam: least K and greatest |delta|, 10 MHz-10 GHz", ["k_min", "k_min_band", "delta_max"]),
    ("zbias", "plot_zbias.png", zbias_curve, ["zmax_ohm", "zmin_ohm"], "run.log", plot_zbias,
     "zbias: greatest and least |Z| at g, 1 kHz-20 MHz (ohm)", ["zmax_ohm", "zmin_ohm"]),
    ("compress", "plot_compress.png", compress_curves,
     ["op1db_dbm", "ip1db_dbm", "gain_ss_db", "pae_pct", "vmax_v"], "post.log", plot_compress,
     "compress: OP1dB, IP1dB (dBm), small-signal gain (dB), PAE at OP1dB (%), device voltage (V)",
     ["op1db_dbm", "ip1db_dbm", "gain_ss_db", "pae_pct", "vmax_v"]),
]


def parser():
    p = argparse.ArgumentParser(prog="doc/plots.py", description=__doc__.splitlines()[0])
    p.add_argument("--sparam", required=True, help="the sparam bench's folder of the run")
    p.add_argument("--zbias", required=True, help="the zbias bench's folder (runs that write zbias.raw)")
    p.add_argument("--compress", required=True, help="the compress bench's folder of the run")
    p.add_argument("--corners", required=True, help="corners, with commas between them")
    p.add_argument("--commit", required=True, help="the commit the run was made from (git describe)")
    p.add_argument("--out", default="doc", help="folder for the PNGs (default doc)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    if not corners:
        print("doc/plots.py: FAILED: no corners given", file=sys.stderr)
        return 1
    failed, cache = [], {}
    for source, name, reduce, check, printed_in, plot, about, shown in PLOTS:
        try:
            if source not in cache:
                try:
                    cache[source] = collect(getattr(args, source), corners, reduce, check, printed_in)
                except MeasureError as e:
                    cache[source] = e
                    raise
            if isinstance(cache[source], MeasureError):
                raise MeasureError(f"its {source} runs failed above ({cache[source]})")
            runs, note = cache[source]
            print("\n".join(table(about, runs, shown)))
            print(plot(runs, f"{note}, commit {args.commit}", os.path.join(args.out, name)))
        except MeasureError as e:
            print(f"doc/plots.py: {name} not written: {e}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"doc/plots.py: FAILED: {', '.join(failed)} not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
