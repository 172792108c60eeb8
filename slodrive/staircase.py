"""The staircase study (make staircase-study): the compress figures on one staircase set beside those
on another, each judged against a tolerance fixed before the study was run.

    python3 -m slodrive.staircase compare SHORT.log LONG.log [--bench BENCH] [--report]

SHORT.log is the printed output of `signoff sim sweeps/staircase.toml compress_stair ...`, whose lines
read `compress_stair CORNER first_dbm=.. nsteps=.. ts=.. [iref=..]: name=value, ...`; LONG.log holds
the other staircase's lines of BENCH (compress_stair, or compress for a committed record of CI's
bench). Runs are paired by their corner and every --at parameter other than the staircase's own
(first_dbm, nsteps, ts). Prints one line a run and figure, short, long, short - long and the verdict,
and exits 1 if any figure moves by more than its tolerance (with --report the lines are printed and a
move is not judged); a run of the short log without its partner, a missing figure or a log with no
runs exits 1 in either case (a study that cannot be judged fails).
"""

import sys

from . import MeasureError
from .cli import print_lines, print_verdict
from .sidebyside import log_text, run_lines

# the staircase's own parameters, which the two runs of a pair differ in
STAIRCASE = ("first_dbm", "nsteps", "ts")
# figure: the largest |short - full| that counts as equal, fixed before the study ran, when OP1dB's
# margin over its limit was 2.9 dB at the worst corner and the device voltage's 0.056 V
# (device_voltage_iref on the staircase from -25 dBm; 0.013 V on CI's from -20 dBm, design note ND4).
TOLERANCE = {"op1db_dbm": 0.1, "ip1db_dbm": 0.1, "gain_ss_db": 0.1, "pae_pct": 0.5, "vmax_v": 0.01}


def paired(text, bench):
    """{key: {name: value}} of bench's runs, key the corner and its parameters other than STAIRCASE."""
    found = {}
    for label, values in run_lines(text, bench):
        corner, *params = label.split()
        key = " ".join([corner] + [p for p in params if p.split("=", 1)[0] not in STAIRCASE])
        if key in found:
            raise MeasureError(f"{bench}: two runs at {key}")
        found[key] = values
    if not found:
        raise MeasureError(f"no '{bench} CORNER: name=value' line")
    return found


def compare(short_text, full_text, bench="compress_stair"):
    """(ok, text): one line a run and figure, and the verdict; bench names the long log's runs."""
    short, full = paired(short_text, "compress_stair"), paired(full_text, bench)
    rows, ok = [], True
    for key, values in short.items():
        if key not in full:
            raise MeasureError(f"no {bench} run at {key} in the long log")
        for name, tol in TOLERANCE.items():
            if name not in values or name not in full[key]:
                raise MeasureError(f"{key}: no {name} in both runs")
            d = values[name] - full[key][name]
            met = abs(d) <= tol
            ok &= met
            rows.append(f"{key:22s} {name:11s} short {values[name]:<9.5g} long {full[key][name]:<9.5g} "
                        f"short - long {d:+.4f} (tolerance {tol}) {'equal' if met else 'MOVED'}")
    moved = sum(r.endswith("MOVED") for r in rows)
    rows.append(f"== {len(rows) - moved} of {len(rows)} figures equal within tolerance"
                + (f", {moved} MOVED" if moved else ""))
    return ok, "\n".join(rows)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args, report, bench = list(argv), "--report" in argv, "compress_stair"
    if report:
        args.remove("--report")
    if "--bench" in args[:-1]:
        i = args.index("--bench")
        bench = args[i + 1]
        del args[i:i + 2]
    if len(args) == 3 and args[0] == "compare":
        def run():
            return compare(log_text(args[1]), log_text(args[2]), bench)
        if report:
            return print_lines("slodrive.staircase", lambda: [run()[1]])
        return print_verdict("slodrive.staircase", run)
    print("usage: python3 -m slodrive.staircase compare SHORT.log LONG.log [--bench BENCH] [--report]",
          file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
