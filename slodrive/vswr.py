"""Stability into a 2:1 VSWR load at eight phases (the `stress_vswr` bench, make stress).

The bench is the sparam deck: the amplifier's two-port S and Y parameters with 50 ohm ports,
10 MHz-10 GHz at 200 points a decade (sp_wide.raw) and 2.40-2.50 GHz (sp_band.raw). Port 2 is then
closed by a load of |GammaL| = 1/3 (VSWR 2:1) whose phase at f0 = 2.45 GHz is 0, 45, ... 315 deg:

    line load   a resistor R (100 ohm, GammaR = +1/3; or 25 ohm, GammaR = -1/3) behind a lossless
                50 ohm line of electrical length theta0 at f0, the shortest (0 <= theta0 < 180 deg)
                that gives the phase: GammaL(f) = GammaR exp(-j 2 theta0 f / f0). It rotates with
                frequency as a mismatched antenna lead does.
    flat load   GammaL = (1/3) exp(j phase) at every frequency (not physical; shown beside it).

With the 50 ohm source at port 1, for each load and frequency:

    Gamma_in = S11 + S12 S21 GammaL / (1 - S22 GammaL)
    mu_load  = Edwards-Sinsky's load-plane mu, (1 - |S11'|^2) / (|S22' - delta' conj(S11')| + |S12' S21'|),
               of S' = the two-port with port 2's reference moved to the load (power waves, from Y;
               then S11' = Gamma_in). It is the radius, in that chart, of the disc of loads around the
               actual one that leave |Gamma_in| < 1.

|Gamma_in| < 1 at every frequency says the amplifier, so loaded, is stable with any passive source;
mu_load > 1 says no passive load at all makes its input negative (unconditional stability), and its
size is the margin around this load. Both are judged over the two files together. Below about
1 GHz the DC blocks leave both ports nearly open and lossless, so |Gamma_in| -> 1 and mu_load -> 1
from the safe side as f -> 10 MHz whatever the load: the worst over 1-10 GHz is printed beside it.

    python3 -m slodrive.vswr post [--dir RUN] [--f0 2.45e9]      figures of one run ($SIGNOFF_DIR)
    python3 -m slodrive.vswr table --corners C1,C2,... BENCH_FOLDER [BENCH_FOLDER ...]
                                       each corner's figures from its run's post.log, then a verdict

A missing, garbled or unusable input exits 1 with one line on stderr and prints no figure.
"""

import argparse
import math
import os
import sys

import numpy as np

from . import MeasureError, rawfile
from .cli import print_figures, print_verdict, run_folder
from .stability import S_NAMES, Y_NAMES, frequency
from .stability import mu_load as mu

Z0 = 50.0
F0 = 2.45e9
PHASES_DEG = (0, 45, 90, 135, 180, 225, 270, 315)
R_LINE = 100.0            # ohm: GammaR = +1/3, VSWR 2:1
R_LINE_LOW = 25.0         # ohm: GammaR = -1/3, the same VSWR
BAND = (2.40e9, 2.50e9)
ABOVE = 1e9               # Hz: the worst is also given over ABOVE-10 GHz, away from the DC blocks
CONSISTENCY = 1e-6        # |S11' - Gamma_in| allowed: S and Y of one file must agree


def reflection(z, z0=Z0):
    """Reflection of an impedance z in a real reference z0."""
    return (np.asarray(z) - z0) / (np.asarray(z) + z0)


def impedance(gamma, z0=Z0):
    """Impedance whose reflection in a real reference z0 is gamma."""
    return z0 * (1 + np.asarray(gamma)) / (1 - np.asarray(gamma))


def line_length_deg(r_load, phase_deg, z0=Z0):
    """Electrical length at f0 (0 <= theta0 < 180 deg) of a lossless z0 line that turns the
    reflection of the resistor r_load to phase_deg: -2 theta0 = phase - arg(GammaR), mod 360."""
    arg_r = 0.0 if r_load > z0 else 180.0
    return ((arg_r - phase_deg) / 2.0) % 180.0


def line_load(f, r_load, phase_deg, f0=F0, z0=Z0):
    """GammaL(f) of the resistor r_load behind the lossless line of line_length_deg."""
    theta0 = math.radians(line_length_deg(r_load, phase_deg, z0))
    return reflection(r_load, z0) * np.exp(-2j * theta0 * np.asarray(f) / f0)


def flat_load(f, magnitude, phase_deg):
    """GammaL = magnitude exp(j phase) at every frequency of f."""
    return np.full(np.shape(f), magnitude * np.exp(1j * math.radians(phase_deg)))


def gamma_in(s11, s12, s21, s22, gl):
    """Input reflection with port 2 closed by gl: S11 + S12 S21 gl / (1 - S22 gl)."""
    return s11 + s12 * s21 * gl / (1 - s22 * gl)


def renormalise_port2(y11, y12, y21, y22, z2, z1=Z0):
    """Power-wave S of a two-port from its Y, with references z1 (port 1) and z2 (port 2, complex).

    S = F (I - Zr* Y)(I + Zr Y)^-1 F^-1, Zr = diag(z1, z2), F = diag(1 / (2 sqrt(Re z))): the
    Kurokawa definition S = F (Z - Zr*)(Z + Zr)^-1 F^-1 with Z = Y^-1, which needs no inverse of Y.
    Returns (s11, s12, s21, s22) as arrays.
    """
    n = np.broadcast(y11, y12, y21, y22, z2).shape
    y = np.empty(n + (2, 2), dtype=complex)
    y[..., 0, 0], y[..., 0, 1], y[..., 1, 0], y[..., 1, 1] = y11, y12, y21, y22
    zr = np.zeros(n + (2, 2), dtype=complex)
    zr[..., 0, 0], zr[..., 1, 1] = z1, z2
    if np.any(np.real(zr[..., 0, 0]) <= 0) or np.any(np.real(zr[..., 1, 1]) <= 0):
        raise MeasureError("a reference impedance has no positive real part (an active or reactive load)")
    eye = np.eye(2)
    s = (eye - np.conj(zr) @ y) @ np.linalg.inv(eye + zr @ y)
    g = np.sqrt(np.real(np.diagonal(zr, axis1=-2, axis2=-1)))  # sqrt(Re z) of each port
    s = s * g[..., None, :] / g[..., :, None]                  # F s F^-1: s_ij sqrt(Re zj) / sqrt(Re zi)
    return s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]


def mu_load(y11, y12, y21, y22, gl):
    """mu of the two-port with port 2's reference moved to the load whose reflection is gl."""
    return mu(*renormalise_port2(y11, y12, y21, y22, impedance(gl)))


def worst(values, f, pick):
    """(value, frequency) of the greatest (pick = 'max') or least (pick = 'min') of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or values.shape != np.shape(f):
        raise MeasureError(f"worst: {values.size} values against {np.size(f)} frequencies")
    j = int(np.argmax(values) if pick == "max" else np.argmin(values))
    return float(values[j]), float(np.asarray(f)[j])


def load_figures(f, s, y, gl, path):
    """(|Gamma_in| array, mu_load array) for one load gl over f; S11' from Y must equal Gamma_in."""
    gin = gamma_in(*s, gl)
    s_ren = renormalise_port2(*y, impedance(gl))
    bad = np.abs(s_ren[0] - gin)
    if bad.max() > CONSISTENCY:
        j = int(np.argmax(bad))
        raise MeasureError(f"{path}: S and Y disagree at {f[j]:.4g} Hz (|S11' - Gamma_in| = {bad[j]:.3g})")
    return np.abs(gin), mu(*s_ren)


def measure(wide, band, wide_path, band_path, f0=F0, phases=PHASES_DEG):
    """All stress_vswr figures from the two sparam files (see the module's docstring)."""
    f = np.concatenate([frequency(wide, wide_path, 10e6, 10e9), frequency(band, band_path, *BAND)])
    s = [np.concatenate(pair) for pair in zip(rawfile.require(wide, S_NAMES, wide_path),
                                               rawfile.require(band, S_NAMES, band_path))]
    y = [np.concatenate(pair) for pair in zip(rawfile.require(wide, Y_NAMES, wide_path),
                                               rawfile.require(band, Y_NAMES, band_path))]
    in_band = (f >= BAND[0] * (1 - 1e-9)) & (f <= BAND[1] * (1 + 1e-9))
    above = f >= ABOVE * (1 - 1e-9)
    figures, kinds = {}, {"": [], "_25": [], "_flat": []}
    for phase in phases:
        loads = {"": line_load(f, R_LINE, phase, f0), "_25": line_load(f, R_LINE_LOW, phase, f0),
                 "_flat": flat_load(f, abs(reflection(R_LINE)), phase)}
        for kind, gl in loads.items():
            gin, m = load_figures(f, s, y, gl, wide_path)
            kinds[kind].append((phase, gin, m))
        _, gin, m = kinds[""][-1]
        figures[f"gin_p{phase:03d}"] = worst(gin, f, "max")[0]
        figures[f"mu_p{phase:03d}"] = worst(m, f, "min")[0]
        figures[f"gin1g_p{phase:03d}"] = worst(gin[above], f[above], "max")[0]
        figures[f"mu1g_p{phase:03d}"] = worst(m[above], f[above], "min")[0]
    for kind, rows in kinds.items():
        gin_all = np.concatenate([gin for _, gin, _ in rows])
        mu_all = np.concatenate([m for _, _, m in rows])
        f_all = np.tile(f, len(rows))
        figures[f"gin_max{kind}"], f_gin = worst(gin_all, f_all, "max")
        figures[f"mu_min{kind}"], f_mu = worst(mu_all, f_all, "min")
        if kind == "":
            figures["gin_max_ghz"], figures["mu_min_ghz"] = f_gin / 1e9, f_mu / 1e9
            band_all, above_all = np.tile(in_band, len(rows)), np.tile(above, len(rows))
            figures["gin_max_band"] = float(gin_all[band_all].max())
            figures["gin_max_1g"], f_gin = worst(gin_all[above_all], f_all[above_all], "max")
            figures["mu_min_1g"], f_mu = worst(mu_all[above_all], f_all[above_all], "min")
            figures["gin_max_1g_ghz"], figures["mu_min_1g_ghz"] = f_gin / 1e9, f_mu / 1e9
    return figures


# -- the record: each corner's figures from signoff's run folders --------------------------------

def read_figures(log_path):
    """The `name = number` lines of a post.log."""
    try:
        with open(log_path, errors="replace") as fh:
            text = fh.read()
    except OSError as e:
        raise MeasureError(f"{log_path}: cannot read ({e.strerror}): the run is void") from None
    found = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{log_path}: garbled figure line {line!r}") from None
    if not found:
        raise MeasureError(f"{log_path}: no figures: the run is void")
    return found


def corner_runs(bench_folders, corners):
    """{corner: run folder} for each corner, from one or more bench folders of `signoff sim` (its
    spec/BENCH/): the run folder named CORNER, else the one named CORNER_<swept parameters> (as
    `--at` names it). A corner with no run folder, or more than one, fails."""
    names = []
    for folder in bench_folders:
        try:
            names += [(n, os.path.join(folder, n)) for n in sorted(os.listdir(folder))
                      if os.path.isdir(os.path.join(folder, n))]
        except OSError as e:
            raise MeasureError(f"{folder}: cannot list ({e.strerror})") from None
    found = {}
    for c in corners:
        hits = [p for n, p in names if n == c] or [p for n, p in names if n.startswith(c + "_")
                and not any(n == o or n.startswith(o + "_") for o in corners if len(o) > len(c))]
        if len(hits) != 1:
            raise MeasureError(f"corner {c}: {len(hits)} run folders in {', '.join(bench_folders)}"
                               f" ({', '.join(hits) or 'none'})")
        found[c] = hits[0]
    return found


def figure(figures, name, where):
    """figures[name], which must be there and finite."""
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{where}: figure {name} missing or not finite")
    return figures[name]


def corner_figures(bench_folders, corners):
    """{corner: its post.log's figures}, in the order of corners."""
    runs = corner_runs(bench_folders, corners)
    return {c: read_figures(os.path.join(runs[c], "post.log")) for c in corners}


def closing(out, judged, what, good, bad):
    """(ok, text): the table's lines out, the verdict's lines, and a last line `== what: good` or
    `== what: FAILED: bad`; judged is verdict()'s (ok, lines)."""
    ok, fails = judged
    return ok, "\n".join(out + fails + [f"== {what}: " + (good if ok else f"FAILED: {bad}")])


def verdict(table):
    """(ok, lines) for {corner: figures}: |Gamma_in| < 1 and mu_load > 1 for every load kind."""
    lines, ok = [], True
    for corner, fig in table.items():
        gins = [figure(fig, f"gin_max{k}", corner) for k in ("", "_25", "_flat")]
        mus = [figure(fig, f"mu_min{k}", corner) for k in ("", "_25", "_flat")]
        if max(gins) >= 1 or min(mus) <= 1:
            ok = False
            lines.append(f"{corner}: FAILS (greatest |Gamma_in| {max(gins):.6f}, least mu_load {min(mus):.4f})")
    return ok, lines


def table_text(bench_folders, corners):
    """(ok, text): per corner and phase the worst |Gamma_in| and least mu_load, then the verdict."""
    table = corner_figures(bench_folders, corners)
    out = [f"{'corner':8s}{'100 ohm line; phase at 2.45 GHz (deg):':42s}" + " ".join(f"{p:>9d}" for p in PHASES_DEG)
           + "   worst (at GHz)"]
    rows = (("|Gin| max, 10 MHz-10 GHz", "gin_p", "gin_max", "gin_max_ghz", "9.6f"),
            ("|Gin| max, 1-10 GHz", "gin1g_p", "gin_max_1g", "gin_max_1g_ghz", "9.6f"),
            ("mu_load min, 10 MHz-10 GHz", "mu_p", "mu_min", "mu_min_ghz", "9.6f"),
            ("mu_load min, 1-10 GHz", "mu1g_p", "mu_min_1g", "mu_min_1g_ghz", "9.6f"))
    for c, fig in table.items():
        for j, (label, per, total, at, fmt) in enumerate(rows):
            out.append(f"{c if j == 0 else '':8s}{label:42s}"
                       + " ".join(format(figure(fig, f"{per}{p:03d}", c), fmt) for p in PHASES_DEG)
                       + f"   {format(figure(fig, total, c), fmt)} ({figure(fig, at, c):.4g})")
        out.append(f"{'':8s}in band (2.40-2.50 GHz), 100 ohm line: |Gin| max {figure(fig, 'gin_max_band', c):.4f}; "
                   f"25 ohm line: |Gin| max {figure(fig, 'gin_max_25', c):.6f}, mu_load min "
                   f"{figure(fig, 'mu_min_25', c):.6f}; flat load: |Gin| max {figure(fig, 'gin_max_flat', c):.6f},"
                   f" mu_load min {figure(fig, 'mu_min_flat', c):.6f}")
    return closing(out, verdict(table), f"VSWR 2:1 at 8 phases, {len(corners)} corners",
                   "stable at every corner (|Gamma_in| < 1 and mu_load > 1 over 10 MHz-10 GHz, every load)",
                   "a load makes the input reflection reach 1 or mu_load fall to 1")


def post_and_table(module, doc, post_help):
    """(parser, post, table): the command line `post` (one run folder, --dir) and `table` (--corners and
    the spec/BENCH folders) that the stress posts share; each adds its own options."""
    p = argparse.ArgumentParser(prog=f"python3 -m {module}", description=doc.splitlines()[0])
    sub = p.add_subparsers(dest="what", required=True)
    post = sub.add_parser("post", help=post_help)
    post.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    t = sub.add_parser("table", help="each corner's figures and the verdict")
    t.add_argument("--corners", required=True, type=lambda s: s.split(","), help="corners, commas between")
    t.add_argument("bench_folders", nargs="+", help="signoff sim's spec/BENCH folders")
    return p, post, t


def parser():
    """The command line."""
    p, post, _ = post_and_table("slodrive.vswr", __doc__, "figures of one sparam run")
    post.add_argument("--f0", type=float, default=F0, help="frequency of the load's phases, Hz")
    return p


def main(argv=None):
    """post: print the figures; table: print the table and verdict, exit 1 unless stable."""
    args = parser().parse_args(argv)
    if args.what == "table":
        return print_verdict("slodrive.vswr table", lambda: table_text(args.bench_folders, args.corners))

    def compute():
        paths = [os.path.join(run_folder(args), n) for n in ("sp_wide.raw", "sp_band.raw")]
        return measure(rawfile.read(paths[0]), rawfile.read(paths[1]), *paths, f0=args.f0)

    return print_figures(f"slodrive.vswr {args.what}", compute)


if __name__ == "__main__":
    sys.exit(main())
