"""Generates the datasheet's model plots (make model-plots) from the recorded sweeps' run folders.

    doc/plot_linearity.png  gain and AM/PM against available input at every corner (model, steady
                            tone, bench model_sweep), with the transistors' compress steps at tt
    doc/plot_spacing.png    IMD3 upper less lower against tone spacing at every corner (model), with
                            the transistor two-tone runs; and the follower A/B at tt, model and
                            transistors, with the product's feed and with the resistive feed

Inputs: the model_sweep runs' model_sweep.json (make linearity, spacing, follower-ab), the compress
run's compress.raw (make linearity) and the transistor asymmetry runs' post.log (make spacing,
follower-ab), all on the drawn core's C-only extraction. A missing input exits 1 with one line on
stderr and writes no plot.
"""

import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from slodrive import MeasureError  # noqa: E402
from slodrive.model import figures, report  # noqa: E402

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green",
           "ff_hot": "tab:red"}


def transistor_points(pattern):
    found = {}
    for spec in sorted(glob.glob(pattern)):
        found.update(report.transistor_asymmetry(spec))
    if not found:
        raise MeasureError(f"no transistor asymmetry runs under {pattern}")
    return found


def plot_linearity(plt, sweeps, tr, title, path):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner in report.CORNERS:
        if corner not in sweeps:
            continue
        lin = sweeps[corner]["linearity"]
        pin = [r["pin_dbm"] for r in lin]
        ax1.plot(pin, [r["pout_dbm"] - r["pin_dbm"] for r in lin], color=COLOURS[corner],
                 label=f"{corner} model, OP1dB {sweeps[corner]['op1db_dbm']:.1f} dBm")
        ph0 = lin[0]["phase_deg"]
        ax2.plot(pin, [(r["phase_deg"] - ph0 + 180) % 360 - 180 for r in lin], color=COLOURS[corner])
    pin_tr, gain_tr, ip1 = tr
    keep = pin_tr <= ip1 + 4
    ax1.plot(pin_tr[keep], gain_tr[keep], "o", mfc="none", color="black", ms=4,
             label=f"tt transistors (compress), IP1dB {ip1:.1f} dBm")
    ax1.set_xlabel("available input power (dBm)")
    ax1.set_ylabel("transducer gain (dB)")
    ax1.legend(fontsize=7, loc="lower left")
    ax1.grid(alpha=0.3)
    ax2.set_xlabel("available input power (dBm)")
    ax2.set_ylabel("AM/PM: output phase change (deg)")
    ax2.grid(alpha=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_spacing(plt, sweeps, tr, ab_model, ab_tr, title, path):
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(8, 5), dpi=100)
    for corner in report.CORNERS:
        if corner not in sweeps:
            continue
        rows = sweeps[corner]["spacing"]
        ax1.semilogx([r["spacing_hz"] / 1e6 for r in rows], [r["upper_dbc"] - r["lower_dbc"] for r in rows],
                     color=COLOURS[corner], label=f"{corner} model")
        pts = sorted((m, u - lo) for (c, m), (u, lo) in tr.items() if c == corner)
        if pts:
            ax1.semilogx(*zip(*pts), "o", mfc="none", color=COLOURS[corner], label=f"{corner} transistors")
    ax1.set_xlabel("tone spacing (MHz)")
    ax1.set_ylabel("IMD3 upper less lower (dB)")
    ax1.set_title("every corner; limit |1 dB|, off the scale", fontsize=8)
    ax1.legend(fontsize=7)
    ax1.grid(alpha=0.3, which="both")
    # the two feeds' model curves lie almost on each other: the follower's wide and grey, the
    # resistive feed's thin and dashed on top of it
    for (label, rec), (style, colour, width) in zip(ab_model.items(), (("-", "0.6", 3.0), ("--", "black", 1.2))):
        rows = rec["spacing"]
        ax2.semilogx([r["spacing_hz"] / 1e6 for r in rows], [r["upper_dbc"] - r["lower_dbc"] for r in rows],
                     style, color=colour, lw=width, label=f"{label}, model")
    for (label, pts), marker in zip(ab_tr.items(), ("o", "s")):
        pts = sorted((m, u - lo) for (c, m), (u, lo) in pts.items() if c == "tt")
        ax2.semilogx(*zip(*pts), marker, mfc="none", color="tab:orange", label=f"{label}, transistors")
    ax2.set_xlabel("tone spacing (MHz)")
    ax2.set_title("follower A/B at tt", fontsize=8)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3, which="both")
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    p.add_argument("--linearity", required=True, help="spec/ folder of the linearity model_sweep runs")
    p.add_argument("--compress", required=True, help="the tt compress run's folder")
    p.add_argument("--spacing", required=True, help="spec/ folder of the spacing model_sweep runs")
    p.add_argument("--spacing-transistors", required=True, help="prefix of the spacing transistor runs")
    p.add_argument("--ab-model", nargs=2, required=True, help="spec/ folders: follower, resistive feed")
    p.add_argument("--ab-transistors", required=True, help="prefix of the follower-ab transistor runs")
    p.add_argument("--commit", required=True)
    p.add_argument("--out", default="doc")
    a = p.parse_args(argv)
    try:
        lin = report.load_sweeps(a.linearity)
        tr_curve = figures.transistor_curve(a.compress)
        sp = report.load_sweeps(a.spacing)
        sp_tr = transistor_points(a.spacing_transistors + ".*/spec")
        ab_model = {"follower": report.load_sweeps(a.ab_model[0])["tt"],
                    "2 kohm + 30 pF": report.load_sweeps(a.ab_model[1])["tt"]}
        ab_tr = {"follower": transistor_points(a.ab_transistors + ".twotone_spacing.*/spec"),
                 "2 kohm + 30 pF": transistor_points(a.ab_transistors + ".asymmetry_rfeed.*/spec")}
    except (MeasureError, OSError, KeyError, ValueError) as e:
        print(f"doc/plot_model.py: {e}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    src = f"model (block simulations, extracted core C only) and transistors (extracted core), commit {a.commit}"
    plot_linearity(plt, lin, tr_curve, "Gain and AM/PM against input, 5 corners\n" + src,
                   os.path.join(a.out, "plot_linearity.png"))
    plot_spacing(plt, sp, sp_tr, ab_model, ab_tr,
                 "IMD3 asymmetry against tone spacing, each tone OP1dB - 6 dB\n" + src,
                 os.path.join(a.out, "plot_spacing.png"))
    print(f"wrote {a.out}/plot_linearity.png, {a.out}/plot_spacing.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
