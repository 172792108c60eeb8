"""The benches' post scripts: read a run's raw files and print its figures as `name = number`.

    python3 -m slodrive.post sparam
    python3 -m slodrive.post sparam_wide [--fstop 60e9] [--per-decade 200]
    python3 -m slodrive.post compress --t0 T0 --step S --window W --first-dbm DBM [--f0 2.45e9]
                                      [--flat-steps 3] [--vlimit V] [--devices run.sp]
    python3 -m slodrive.post startup [--devices run.sp] [--pd 3e-6 6e-6] [--ramp 11e-6 12.1e-6]
    python3 -m slodrive.post startup_rf --devices run.sp [--on 0.1e-6 1.1e-6] [--re 2.1e-6 3.1e-6]
    python3 -m slodrive.post twotone [--f1 2.40e9] [--f2 2.42e9 | --spacing 20e6] [--periods 1]
    python3 -m slodrive.post asymmetry [--f1 2.40e9] [--f2 2.42e9 | --spacing 20e6] [--periods 1]

The run folder is $SIGNOFF_DIR (or --dir). Files: sparam sp_wide.raw and sp_band.raw; sparam_wide
sp_wide.raw alone, which must reach its last grid point at or below --fstop (K, load-plane mu and
|S22| over it: make stability-60g); compress
compress.raw; startup startup.raw; startup_rf startup_rf.raw; twotone tt_a.raw and tt_b.raw (the two low levels); asymmetry tt_hi.raw (the high
level). --devices names the run's netlist (signoff's run.sp, which includes its cells.spice), whose
MOS devices (slodrive.devices) give the thin and 5 V device voltages: compress prints vmax_thin_v and
vmax_5v_v over its 1 dB step, startup vmax_thin_pd_v, vmax_5v_pd_v over its power-down window and
vmax_thin_ramp_v, vmax_5v_ramp_v over its supply ramp with iref held off, startup_rf (RF at the
absolute-maximum input, design review HV7) vmax_thin_on_v, vmax_thin_re_v over power-on and re-enable
and vmax_thin_sw_v, the worse of the two, and the same for 5v (a kind with no device prints nothing). sparam also prints s21_max_db, the greatest S21 in band (the gain ceiling, design review HV2).
A missing, garbled or unusable input exits 1 with one line on stderr and prints no figure.
"""

import argparse
import os
import sys

import numpy as np

from . import MeasureError, compression, devices, rawfile, stability, twotone
from .cli import print_figures, run_folder


def load(folder, name):
    """Read one raw file of the run; return (vectors, path)."""
    path = os.path.join(folder, name)
    return rawfile.read(path), path


def naming(path, measure, *args):
    """measure(*args), with `path` named in any MeasureError it raises."""
    try:
        return measure(*args)
    except MeasureError as e:
        raise MeasureError(str(e) if str(e).startswith(path) else f"{path}: {e}") from None


def run_sparam(folder, args):
    """Figures of the sparam bench."""
    (wide, wide_path), (band, band_path) = load(folder, "sp_wide.raw"), load(folder, "sp_band.raw")
    figures = stability.measure(wide, band, wide_path, band_path)
    s21 = stability.require(band, ["s_2_1"], band_path)[0]
    figures["s21_max_db"] = float(np.max(stability.db20(s21)))
    return figures


def run_sparam_wide(folder, args):
    """Figures of the wide sweep to --fstop: K, mu and |S22| (stability.wide_figures)."""
    wide, path = load(folder, "sp_wide.raw")
    # a sweep of N points a decade from 10 MHz ends on its last point at or below fstop
    return naming(path, stability.wide_figures, wide, path, (10e6, args.fstop * 10 ** (-1 / args.per_decade)))


def run_compress(folder, args):
    """Figures of the compress bench."""
    vectors, path = load(folder, "compress.raw")
    return naming(path, compression.measure, vectors, path, args.f0, args.t0, args.step, args.window,
                  args.first_dbm, args.flat_steps, args.vlimit, run_devices(folder, args))


def run_devices(folder, args):
    """The MOS devices of the run's netlist --devices (None without it)."""
    if args.devices is None:
        return None
    return devices.devices_of([os.path.join(folder, args.devices)])


def window(t, span, name, path):
    """Samples of t in span = (start, end), which must lie inside the run."""
    start, end = span
    if not start < end or start < t[0] or end > t[-1] * (1 + 1e-9):
        raise MeasureError(f"{path}: {name} window {start:.4g}-{end:.4g} s is not inside the run "
                           f"({t[0]:.4g}-{t[-1]:.4g} s)")
    return (t >= start) & (t <= end)


def window_peaks(folder, args, bench, spans):
    """{kind: [peak in each span]} of the thin and 5 V device voltages in BENCH.raw, each span a
    ((start, end), name) pair."""
    vectors, path = load(folder, f"{bench}.raw")
    if args.devices is None:
        raise MeasureError(f"{bench}: --devices (the run's netlist) is needed for the device voltages")
    t = np.real(rawfile.require(vectors, ["time"], path)[0])
    masks = [window(t, span, name, path) for span, name in spans]
    return naming(path, compression.kind_peaks, vectors, run_devices(folder, args), masks, path)


def run_startup(folder, args):
    """Figures of the startup bench: the thin and 5 V device voltages in power-down and on the ramp."""
    peaks = window_peaks(folder, args, "startup", [(args.pd, "power-down"), (args.ramp, "ramp")])
    figures = {}
    for kind in compression.KIND_FIGURES:
        if kind in peaks:
            figures[f"vmax_{kind}_pd_v"], figures[f"vmax_{kind}_ramp_v"] = peaks[kind]
    return figures


def run_startup_rf(folder, args):
    """Figures of the startup_rf bench: the thin and 5 V device voltages over power-on and re-enable
    with RF present, and the worse of the two windows."""
    peaks = window_peaks(folder, args, "startup_rf", [(args.on, "power-on"), (args.re, "re-enable")])
    return switch_on_figures(peaks)


def switch_on_figures(peaks):
    """{kind: [power-on peak, re-enable peak]} as vmax_KIND_on_v, vmax_KIND_re_v and vmax_KIND_sw_v
    (the greater)."""
    figures = {}
    for kind in compression.KIND_FIGURES:
        if kind in peaks:
            on, re_ = peaks[kind]
            figures[f"vmax_{kind}_on_v"], figures[f"vmax_{kind}_re_v"] = on, re_
            figures[f"vmax_{kind}_sw_v"] = max(on, re_)
    return figures


def upper_tone(args):
    """f2: f1 + --spacing where given, else --f2."""
    return args.f1 + args.spacing if args.spacing is not None else args.f2


def levels(folder, args, names):
    """tone_levels of each named level's raw file tt_NAME.raw."""
    f2, found = upper_tone(args), []
    for level in names:
        vectors, path = load(folder, f"tt_{level}.raw")
        found.append(naming(path, twotone.tone_levels, vectors, path, args.f1, f2, args.periods))
    return found


def run_twotone(folder, args):
    """Figures of the twotone bench: OIP3 and the IM3 slope from the two low levels."""
    return twotone.intercept(*levels(folder, args, ("a", "b")))


def run_asymmetry(folder, args):
    """Figures of the asymmetry bench: IMD3 on each side at the high level, at the spacing f2 - f1."""
    return twotone.asymmetry(*levels(folder, args, ("hi",)), spacing_hz=upper_tone(args) - args.f1)


def parser():
    """The command line."""
    p = argparse.ArgumentParser(prog="python3 -m slodrive.post", description=__doc__.splitlines()[0])
    p.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    sub = p.add_subparsers(dest="bench", required=True)
    sub.add_parser("sparam", help="S21, S11, S22 in band; K and |delta| over 10 MHz-10 GHz")
    w = sub.add_parser("sparam_wide", help="K, load-plane mu and |S22| from 10 MHz to --fstop")
    w.add_argument("--fstop", type=float, default=60e9, help="the sweep's stop frequency, Hz")
    w.add_argument("--per-decade", type=int, default=200, help="the sweep's points a decade")
    c = sub.add_parser("compress", help="OP1dB, IP1dB, PAE, small-signal gain, device voltage")
    c.add_argument("--f0", type=float, default=2.45e9, help="tone, Hz")
    c.add_argument("--t0", type=float, required=True, help="start of the first step, s")
    c.add_argument("--step", type=float, required=True, help="length of each 1 dB step, s")
    c.add_argument("--window", type=float, required=True,
                   help="measured end of each step, s (rounded down to whole cycles of f0)")
    c.add_argument("--first-dbm", type=float, required=True, help="first step's available input, dBm")
    c.add_argument("--flat-steps", type=int, default=3, help="steps that give the small-signal gain")
    c.add_argument("--vlimit", type=float, help="device-voltage limit, V: also print the greatest input step "
                   "within it (pin_vlimit_dbm, the absolute-maximum input) and its device voltage (vmax_vlimit_v)")
    c.add_argument("--devices", help="the run's netlist (in the run folder, e.g. run.sp): also print the thin "
                   "and 5 V device voltages over the 1 dB step (vmax_thin_v, vmax_5v_v)")
    s = sub.add_parser("startup", help="thin and 5 V device voltages in power-down and on the supply ramp")
    s.add_argument("--devices", help="the run's netlist (in the run folder, e.g. run.sp)")
    s.add_argument("--pd", type=float, nargs=2, default=[3e-6, 6e-6], metavar=("START", "END"),
                   help="power-down window (iref off, supply up), s")
    s.add_argument("--ramp", type=float, nargs=2, default=[11e-6, 12.1e-6], metavar=("START", "END"),
                   help="supply ramp with iref held off, s")
    r = sub.add_parser("startup_rf", help="thin and 5 V device voltages over power-on and re-enable with RF")
    r.add_argument("--devices", help="the run's netlist (in the run folder, e.g. run.sp)")
    r.add_argument("--on", type=float, nargs=2, default=[0.1e-6, 1.1e-6], metavar=("START", "END"),
                   help="power-on window, s")
    r.add_argument("--re", type=float, nargs=2, default=[2.1e-6, 3.1e-6], metavar=("START", "END"),
                   help="re-enable window (iref on again, supply held), s")
    for name, about in (("twotone", "OIP3 and the IM3 slope from the two low levels"),
                        ("asymmetry", "IMD3 on each side and its asymmetry at the high level")):
        t = sub.add_parser(name, help=about)
        t.add_argument("--f1", type=float, default=2.40e9, help="lower tone, Hz")
        upper = t.add_mutually_exclusive_group()
        upper.add_argument("--f2", type=float, default=2.42e9, help="upper tone, Hz")
        upper.add_argument("--spacing", type=float, help="tone spacing, Hz: the upper tone is f1 + spacing")
        t.add_argument("--periods", type=int, default=1, help="whole beat periods in the FFT")
    return p


def main(argv=None):
    """Print the figures; on any unusable input, one line on stderr and exit 1."""
    args = parser().parse_args(argv)
    run = {"sparam": run_sparam, "sparam_wide": run_sparam_wide, "compress": run_compress, "startup": run_startup,
           "startup_rf": run_startup_rf,
           "twotone": run_twotone, "asymmetry": run_asymmetry}[args.bench]
    return print_figures(f"slodrive.post {args.bench}", lambda: run(run_folder(args), args))


if __name__ == "__main__":
    sys.exit(main())
