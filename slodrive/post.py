"""The benches' post scripts: read a run's raw files and print its figures as `name = number`.

    python3 -m slodrive.post sparam
    python3 -m slodrive.post sparam_wide [--fstop 60e9] [--per-decade 200]
    python3 -m slodrive.post compress --t0 T0 --step S --window W --first-dbm DBM [--f0 2.45e9]
                                      [--flat-steps 3] [--vlimit V]
    python3 -m slodrive.post twotone [--f1 2.40e9] [--f2 2.42e9 | --spacing 20e6] [--periods 1]
    python3 -m slodrive.post asymmetry [--f1 2.40e9] [--f2 2.42e9 | --spacing 20e6] [--periods 1]

The run folder is $SIGNOFF_DIR (or --dir). Files: sparam sp_wide.raw and sp_band.raw; sparam_wide
sp_wide.raw alone, which must reach its last grid point at or below --fstop (K, load-plane mu and
|S22| over it: make stability-60g); compress
compress.raw; twotone tt_a.raw and tt_b.raw (the two low levels); asymmetry tt_hi.raw (the high
level). A missing, garbled or unusable input exits 1 with one line on stderr and prints no figure.
"""

import argparse
import os
import sys

from . import MeasureError, compression, rawfile, stability, twotone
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
    return stability.measure(wide, band, wide_path, band_path)


def run_sparam_wide(folder, args):
    """Figures of the wide sweep to --fstop: K, mu and |S22| (stability.wide_figures)."""
    wide, path = load(folder, "sp_wide.raw")
    # a sweep of N points a decade from 10 MHz ends on its last point at or below fstop
    return naming(path, stability.wide_figures, wide, path, (10e6, args.fstop * 10 ** (-1 / args.per_decade)))


def run_compress(folder, args):
    """Figures of the compress bench."""
    vectors, path = load(folder, "compress.raw")
    return naming(path, compression.measure, vectors, path, args.f0, args.t0, args.step, args.window,
                  args.first_dbm, args.flat_steps, args.vlimit)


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
    run = {"sparam": run_sparam, "sparam_wide": run_sparam_wide, "compress": run_compress, "twotone": run_twotone,
           "asymmetry": run_asymmetry}[args.bench]
    return print_figures(f"slodrive.post {args.bench}", lambda: run(run_folder(args), args))


if __name__ == "__main__":
    sys.exit(main())
