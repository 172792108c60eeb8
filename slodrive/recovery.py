"""Recovery after overdrive (the `stress_overdrive` bench, make stress).

The source's EMF vsrc is a tone at f0, small (--small-dbm available) until t_up, then overdriven
(--od-dbm) until t_down, then small again to the end of the run; each change ramps in `ramp`. The
gain is measured over back-to-back windows of whole cycles (--window, rounded down), each by the
fundamental of vsrc and vout (a least-squares Fourier fit, compression.fourier):

    gain = Pout / Pavailable = (|Vout|^2 / (2 * 50)) / (|Vsrc|^2 / (8 * 50)),  in dB

gain_pre is the gain over the last window before t_up (the one before it must agree within
PRE_FLAT_DB: the bias has settled). After t_down + ramp each window's deviation gain - gain_pre is
taken; t_recover is the end of the last window that lies more than --tol-db off, counted from
t_down (the end of the first window when none does: an upper bound at the window's resolution).
The gain has recovered (recovered = 1) when the last window of the run lies within --tol-db; a run
that ends less than --after past t_down cannot show it and fails.

    python3 -m slodrive.recovery post --t-up T --t-down T --window W --small-dbm P --od-dbm P
                                      [--f0 2.45e9] [--tol-db 0.1] [--after 1e-6] [--dir RUN]
    python3 -m slodrive.recovery table --limit-ns 1000 --corners C1,C2 BENCH_FOLDER [BENCH_FOLDER ...]

post prints the figures of one run ($SIGNOFF_DIR/stress_overdrive.raw); table prints each corner's
from its run's post.log and a verdict, and exits 1 unless every corner recovered within the limit.
A missing, garbled or unusable input exits 1 with one line on stderr and prints no figure.
"""

import math
import os
import sys

import numpy as np

from . import MeasureError, rawfile
from .compression import fourier, harmonics_below_nyquist
from .cli import print_figures, print_verdict, run_folder
from .vswr import closing, corner_figures, figure, post_and_table

R0 = 50.0
RAMP = 0.5e-9       # s, each level change of the deck
PRE_FLAT_DB = 0.02  # the two windows before the overdrive must agree within this
LEVEL_TOL_DB = 0.5  # measured input levels must be the asked ones within this
VECTORS = ["time", "vsrc", "vout", "idd", "vg"]
RAW = "stress_overdrive.raw"


def gain_db(vsrc1, vout1):
    """Transducer gain in dB from the complex fundamentals of the EMF and the output: 20 log 2|Vo|/|Vs|."""
    if abs(vsrc1) == 0:
        raise MeasureError("no input tone in a window")
    return 20 * math.log10(2 * abs(vout1) / abs(vsrc1))


def available_dbm(vsrc1):
    """Available power of an EMF of peak |vsrc1| behind 50 ohm, in dBm."""
    return 10 * math.log10(abs(vsrc1) ** 2 / (8 * R0) / 1e-3)


def windows(start, stop, window, f0):
    """[(a, b)]: back-to-back windows of the whole cycles of f0 that fit in `window`, from start to stop."""
    cycles = int(math.floor(window * f0 + 1e-6))
    if cycles < 1:
        raise MeasureError(f"window {window:.4g} s holds no whole cycle of {f0:.4g} Hz")
    length = cycles / f0
    n = int(math.floor((stop - start) / length + 1e-6))
    return [(start + k * length, start + (k + 1) * length) for k in range(n)]


def window_figures(t, vsrc, vout, idd, vg, bounds, f0, dt):
    """Per window: (gain dB, input dBm, mean idd, mean vg) as arrays."""
    nharm = harmonics_below_nyquist(f0, dt)
    eps = 1e-3 * dt
    out = []
    for a, b in bounds:
        m = (t >= a - eps) & (t < b - eps)
        if m.sum() < 10:
            raise MeasureError(f"window {a:.4g}-{b:.4g} s holds {m.sum()} samples")
        vs1 = fourier(t[m], vsrc[m], f0, nharm)[1]
        vo1 = fourier(t[m], vout[m], f0, nharm)[1]
        out.append((gain_db(vs1, vo1), available_dbm(vs1), float(np.mean(idd[m])), float(np.mean(vg[m]))))
    return tuple(np.array(col) for col in zip(*out))


def recovery_time(ends, dev_db, tol_db):
    """(t_recover, recovered): the end of the last window more than tol_db off (else the first
    window's end), and whether the last window is within tol_db. `ends` count from the step down."""
    ends, dev = np.asarray(ends, dtype=float), np.abs(np.asarray(dev_db, dtype=float))
    if ends.size == 0 or ends.shape != dev.shape:
        raise MeasureError(f"recovery: {ends.size} window ends against {dev.size} deviations")
    off = np.flatnonzero(dev > tol_db)
    t_rec = float(ends[off[-1]]) if off.size else float(ends[0])
    return t_rec, bool(dev[-1] <= tol_db)


def check_level(measured, asked, what):
    """A measured input level must be the asked one within LEVEL_TOL_DB."""
    if abs(measured - asked) > LEVEL_TOL_DB:
        raise MeasureError(f"{what} input {measured:.2f} dBm, asked {asked:.2f} dBm: check the deck and --at pod")


def measure(vectors, path, f0, t_up, t_down, window, small_dbm, od_dbm, tol_db=0.1, after=1e-6, ramp=RAMP):
    """All stress_overdrive figures from the bench's vectors (see the module's docstring)."""
    t, vsrc, vout, idd, vg = rawfile.require(vectors, VECTORS, path)
    t = np.real(t)
    dt = rawfile.uniform_step(t, path)
    if not t[0] < t_up - 2 * window < t_up < t_down < t[-1]:
        raise MeasureError(f"{path}: times do not fit the run ({t[0]:.4g}-{t[-1]:.4g} s): "
                           f"t_up {t_up:.4g}, t_down {t_down:.4g}, window {window:.4g}")
    if t[-1] - t_down < after:
        raise MeasureError(f"{path}: the run ends {(t[-1] - t_down) * 1e9:.1f} ns after the step down, "
                           f"less than {after * 1e9:.0f} ns: it cannot show the recovery")
    length = windows(0, window, window, f0)[0][1]
    pre = [(t_up - 2 * length, t_up - length), (t_up - length, t_up)]
    g_pre, p_pre, i_pre, v_pre = window_figures(t, vsrc, vout, idd, vg, pre, f0, dt)
    if abs(g_pre[1] - g_pre[0]) > PRE_FLAT_DB:
        raise MeasureError(f"{path}: gain before the overdrive not settled: {g_pre[0]:.4f} then {g_pre[1]:.4f} dB")
    g_od, p_od, i_od, v_od = window_figures(t, vsrc, vout, idd, vg, [(t_down - length, t_down)], f0, dt)
    post = windows(t_down + ramp, t[-1] + 0.5 * dt, window, f0)
    g, p, i, v = window_figures(t, vsrc, vout, idd, vg, post, f0, dt)
    check_level(p_pre[1], small_dbm, "small level before the overdrive:")
    check_level(p_od[0], od_dbm, "overdrive:")
    check_level(p[0], small_dbm, "small level after the overdrive:")
    check_level(p[-1], small_dbm, "small level at the end:")
    dev = g - g_pre[1]
    ends = np.array([b for _, b in post]) - t_down
    t_rec, recovered = recovery_time(ends, dev, tol_db)
    late = ends - length >= after                     # windows that begin `after` past the step down
    j = int(np.argmax(np.abs(dev)))
    return {
        "pin_small_dbm": p_pre[1],
        "pin_od_dbm": p_od[0],
        "gain_pre_db": g_pre[1],
        "comp_od_db": g_pre[1] - g_od[0],
        "dev_first_db": dev[0],
        "dev_worst_db": dev[j],
        "dev_after_1us_db": float(dev[late][np.argmax(np.abs(dev[late]))]) if late.any() else math.nan,
        "dev_end_db": dev[-1],
        "t_recover_ns": t_rec * 1e9,
        "recovered": 1.0 if recovered else 0.0,
        "idd_pre_ma": i_pre[1] * 1e3,
        "idd_od_ma": i_od[0] * 1e3,
        "idd_end_ma": i[-1] * 1e3,
        "vg_pre_v": v_pre[1],
        "dvg_od_mv": (v_od[0] - v_pre[1]) * 1e3,
        "dvg_end_mv": (v[-1] - v_pre[1]) * 1e3,
    }


# -- the record: each corner's figures from signoff's run folders --------------------------------

COLUMNS = (("pin_od_dbm", "overdrive dBm", ".2f"), ("comp_od_db", "compression dB", ".2f"),
           ("gain_pre_db", "gain before dB", ".3f"), ("dev_first_db", "first window dB", "+.3f"),
           ("dev_after_1us_db", "after 1 us dB", "+.4f"), ("t_recover_ns", "t_recover ns", ".1f"),
           ("recovered", "recovered", ".0f"), ("idd_pre_ma", "idd before mA", ".3f"),
           ("idd_od_ma", "idd overdriven mA", ".3f"), ("dvg_od_mv", "g moved mV", "+.2f"))


def verdict(table, limit_ns):
    """(ok, lines): every corner recovered, and within limit_ns."""
    ok, lines = True, []
    for corner, fig in table.items():
        t_rec, rec = figure(fig, "t_recover_ns", corner), figure(fig, "recovered", corner)
        if rec != 1 or t_rec > limit_ns:
            ok = False
            lines.append(f"{corner}: FAILS (recovered {rec:.0f}, t_recover {t_rec:.1f} ns, limit {limit_ns:g} ns)")
    return ok, lines


def table_text(bench_folders, corners, limit_ns):
    """(ok, text): each corner's figures, then the verdict."""
    table = corner_figures(bench_folders, corners)
    out = ["corner  " + "  ".join(f"{label:>{max(len(label), 8)}s}" for _, label, _ in COLUMNS)]
    for c, fig in table.items():
        out.append(f"{c:8s}" + "  ".join(f"{format(figure(fig, name, c), fmt):>{max(len(label), 8)}s}"
                                        for name, label, fmt in COLUMNS))
    return closing(out, verdict(table, limit_ns), f"recovery after overdrive, {len(corners)} corners",
                   f"the gain is back within 0.1 dB and stays there within {limit_ns:g} ns at every corner",
                   f"the gain is not back within 0.1 dB to stay within {limit_ns:g} ns")


def parser():
    """The command line."""
    p, c, t = post_and_table("slodrive.recovery", __doc__, "figures of one stress_overdrive run")
    c.add_argument("--f0", type=float, default=2.45e9, help="tone, Hz")
    c.add_argument("--t-up", type=float, required=True, help="start of the step up, s")
    c.add_argument("--t-down", type=float, required=True, help="start of the step down, s")
    c.add_argument("--window", type=float, required=True, help="each window, s (rounded down to whole cycles)")
    c.add_argument("--small-dbm", type=float, required=True, help="small level, dBm available")
    c.add_argument("--od-dbm", type=float, required=True, help="overdrive level, dBm available")
    c.add_argument("--tol-db", type=float, default=0.1, help="recovered: gain within this of its value before")
    c.add_argument("--after", type=float, default=1e-6, help="the run must last this long after the step down, s")
    t.add_argument("--limit-ns", type=float, required=True, help="recovery within this, ns")
    return p


def main(argv=None):
    """post: print the figures; table: print the table and verdict, exit 1 unless all recovered."""
    args = parser().parse_args(argv)
    if args.what == "table":
        return print_verdict("slodrive.recovery table",
                             lambda: table_text(args.bench_folders, args.corners, args.limit_ns))

    def compute():
        path = os.path.join(run_folder(args), RAW)
        return measure(rawfile.read(path), path, args.f0, args.t_up, args.t_down, args.window,
                       args.small_dbm, args.od_dbm, args.tol_db, args.after)

    return print_figures(f"slodrive.recovery {args.what}", compute)


if __name__ == "__main__":
    sys.exit(main())
