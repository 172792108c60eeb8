"""Two-port stability: Rollett's K from Y parameters and |delta| from S parameters (design review R6).

At 10 MHz the DC blocks leave both ports nearly open: |S11|, |S22| -> 1 and |S12 S21| ~ 1e-14, so the
textbook K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|) is a difference of numbers near 1
divided by a tiny one, and rounding decides its sign. K is the same in any immittance form; from
Y parameters it has no such cancellation:

    K = (2 Re y11 Re y22 - Re(y12 y21)) / |y12 y21|

Both take arrays (one value per frequency) and keep double precision. `measure` gives the sparam
bench's figures: S21 least, S11 and S22 greatest over the band file; K least and |delta| greatest
over both files (10 MHz-10 GHz and the band), and K least over the band alone.

`wide_figures` reads the wide sweep alone, to any stop frequency (make stability-60g, design review
R23): K least and where, Edwards-Sinsky's load-plane mu,

    mu = (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|),

the distance from the centre of the load's Smith chart to the nearest load that makes |Gamma_in|
reach 1 (mu > 1: no passive load does), least over the sweep and above 1 GHz, |S22| greatest, and
the spans where K > 1 holds (`k_spans`).
"""

import argparse
import os
import sys

import numpy as np

from . import MeasureError, rawfile
from .cli import print_lines
from .rawfile import require


def rollett_k(y11, y12, y21, y22):
    """Rollett's stability factor from Y parameters: (2 Re y11 Re y22 - Re(y12 y21)) / |y12 y21|."""
    y12y21 = np.asarray(y12) * np.asarray(y21)
    if np.any(np.abs(y12y21) == 0):
        raise MeasureError("K undefined: y12 y21 = 0 (a unilateral two-port) at some frequency")
    return (2 * np.real(y11) * np.real(y22) - np.real(y12y21)) / np.abs(y12y21)


def delta(s11, s12, s21, s22):
    """|delta| = |S11 S22 - S12 S21|."""
    return np.abs(np.asarray(s11) * s22 - np.asarray(s12) * s21)


def mu_load(s11, s12, s21, s22):
    """Edwards-Sinsky's load-plane mu: (1 - |S11|^2) / (|S22 - delta conj(S11)| + |S12 S21|)."""
    s11, s12, s21, s22 = (np.asarray(x) for x in (s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def k_spans(f, k):
    """[(first, last)] frequencies of each run of consecutive points where K > 1, in order."""
    f, above = np.asarray(f), np.asarray(k) > 1
    spans, start = [], None
    for i, ok in enumerate(above):
        if ok and start is None:
            start = i
        if start is not None and (not ok or i == len(above) - 1):
            spans.append((f[start], f[i if ok else i - 1]))
            start = None
    return spans


def db20(x):
    """20 log10 |x|, in dB."""
    return 20 * np.log10(np.abs(x))


S_NAMES = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
Y_NAMES = ["y_1_1", "y_1_2", "y_2_1", "y_2_2"]


def frequency(vectors, path, lo, hi):
    """The real frequency vector, which must cover lo..hi."""
    (f,) = require(vectors, ["frequency"], path)
    if np.any(np.imag(f) != 0):
        raise MeasureError(f"{path}: frequency is not real")
    f = np.real(f)
    if f.min() > lo * (1 + 1e-6) or f.max() < hi * (1 - 1e-6):
        raise MeasureError(f"{path}: covers {f.min():.4g}-{f.max():.4g} Hz, not {lo:.4g}-{hi:.4g} Hz")
    return f


def measure(wide, band, wide_path, band_path, wide_span=(10e6, 10e9), band_span=(2.40e9, 2.50e9)):
    """All sparam figures: S in band from `band`; K and |delta| worst over both files."""
    frequency(wide, wide_path, *wide_span)
    frequency(band, band_path, *band_span)
    s_band = require(band, S_NAMES, band_path)
    k_band = rollett_k(*require(band, Y_NAMES, band_path))
    k_wide = rollett_k(*require(wide, Y_NAMES, wide_path))
    d_all = np.concatenate([delta(*require(wide, S_NAMES, wide_path)), delta(*s_band)])
    return {
        "s21_min_db": float(np.min(db20(s_band[2]))),
        "s11_max_db": float(np.max(db20(s_band[0]))),
        "s22_max_db": float(np.max(db20(s_band[3]))),
        "k_min": float(min(k_wide.min(), k_band.min())),
        "delta_max": float(d_all.max()),
        "k_min_band": float(k_band.min()),
    }


def wide_figures(wide, path, span=(10e6, 10e9), above_hz=1e9):
    """Figures of the wide sweep alone (see the module's docstring); frequencies in GHz."""
    f = frequency(wide, path, *span)
    s11, s12, s21, s22 = require(wide, S_NAMES, path)
    k = rollett_k(*require(wide, Y_NAMES, path))
    mu = mu_load(s11, s12, s21, s22)
    high = f > above_hz
    if not high.any():
        raise MeasureError(f"{path}: no point above {above_hz:.3g} Hz")
    ik, imu, imu1, is22 = np.argmin(k), np.argmin(mu), np.flatnonzero(high)[np.argmin(mu[high])], np.argmax(np.abs(s22))
    spans = k_spans(f, k)
    return {
        "k_min": float(k[ik]), "k_min_ghz": f[ik] / 1e9,
        "mu_min": float(mu[imu]), "mu_min_ghz": f[imu] / 1e9,
        "mu_min_1g": float(mu[imu1]), "mu_min_1g_ghz": f[imu1] / 1e9,
        "s22_max": float(np.abs(s22[is22])), "s22_max_ghz": f[is22] / 1e9,
        # K > 1 from the sweep's start up to here (0 if K <= 1 at the start), and the points where it fails
        "k_gt1_to_ghz": spans[0][1] / 1e9 if spans and spans[0][0] == f[0] else 0.0,
        "k_le1_points": float(np.count_nonzero(k <= 1)),
        "f_stop_ghz": f[-1] / 1e9,
    }


def spans_text(f, k):
    """K's spans above 1 as text, in GHz: 'all', 'none' or 'a-b, c-d'."""
    spans = k_spans(f, k)
    if len(spans) == 1 and spans[0] == (f[0], f[-1]):
        return f"all ({f[0] / 1e9:.3g}-{f[-1] / 1e9:.4g} GHz)"
    return ", ".join(f"{a / 1e9:.4g}-{b / 1e9:.4g}" for a, b in spans) + " GHz" if spans else "none"


def corner_of(label, corners):
    """The corner a run folder's label belongs to: CORNER, or CORNER_PARAM_VALUE... of an --at run
    (the longest corner that fits, so that ss_hot_x is ss_hot's); None if none fits."""
    fits = [c for c in corners if label == c or label.startswith(c + "_")]
    return max(fits, key=len) if fits else None


def run_raw(bench_folder, corner, corners):
    """The sp_wide.raw of one corner's run folder in bench_folder (spec/BENCH)."""
    labels = sorted(os.listdir(bench_folder)) if os.path.isdir(bench_folder) else []
    found = [x for x in labels if corner_of(x, corners) == corner]
    if len(found) != 1:
        raise MeasureError(f"{bench_folder}: {len(found)} runs at {corner}, not one")
    return os.path.join(bench_folder, found[0], "sp_wide.raw")


def table(bench_folders, names, corners):
    """The stability-60g record's table: one line a corner and extraction."""
    rows = [("extraction", "corner", "K least (GHz)", "mu least (GHz)", "mu least >1 GHz (GHz)",
             "|S22| greatest (GHz)", "K > 1 over (GHz)")]
    for folder, name in zip(bench_folders, names):
        for corner in corners:
            path = run_raw(folder, corner, corners)
            wide = rawfile.read(path)
            f = frequency(wide, path, 10e6, 10e6)
            fig = wide_figures(wide, path, (10e6, f[-1]))
            k = rollett_k(*require(wide, Y_NAMES, path))
            rows.append((name, corner, f"{fig['k_min']:.4g} ({fig['k_min_ghz']:.4g})",
                         f"{fig['mu_min']:.5g} ({fig['mu_min_ghz']:.4g})",
                         f"{fig['mu_min_1g']:.4g} ({fig['mu_min_1g_ghz']:.4g})",
                         f"{fig['s22_max']:.4g} ({fig['s22_max_ghz']:.4g})", spans_text(f, k)))
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]


def main(argv=None):
    """python3 -m slodrive.stability table FOLDER [FOLDER ...] --corners C,C,... --names NAME [NAME ...]"""
    p = argparse.ArgumentParser(prog="python3 -m slodrive.stability", description=main.__doc__)
    p.add_argument("command", choices=["table"])
    p.add_argument("folders", nargs="+", help="a bench folder (spec/BENCH) of each extraction")
    p.add_argument("--corners", required=True)
    p.add_argument("--names", nargs="+", required=True)
    args = p.parse_args(sys.argv[1:] if argv is None else argv)
    if len(args.names) != len(args.folders):
        print("slodrive.stability: one --names entry a folder", file=sys.stderr)
        return 1
    return print_lines("slodrive.stability", lambda: table(args.folders, args.names, args.corners.split(",")))


if __name__ == "__main__":
    sys.exit(main())
