"""Two runs side by side: the figures of the same benches and corners from two `signoff sim` runs.

    python3 -m slodrive.sidebyside check SWEEP.toml SIGNOFF.toml CELL [BENCH ...] [--except KEYS] [--rows]
    python3 -m slodrive.sidebyside table FOLDER [LOG:]BENCH ... [--runs A,B] [--names NAME_A,NAME_B]
                                         [--config CONFIG.toml]

check: SWEEP.toml repeats part of SIGNOFF.toml (signoff lets no included [[cell]] be overridden);
exits 1 naming each difference in [library] cells and schematic, in CELL's [[cell]] other than the
keys listed in --except (default parasitics), in each BENCH, and with --rows in the [[spec]] rows
that SIGNOFF.toml itself holds.
table: FOLDER holds A.BENCH.log and B.BENCH.log (A.LOG.log and B.LOG.log where LOG: is given; default
c and rc: the C-only and the RC extraction),
the printed output of `signoff sim` of two runs, where each run printed `BENCH CORNER: name=value, ...`.
Prints one line a bench, corner and figure: run A, run B under their names, and what moved (B - A;
also in % for figures not in dB). With --config, each line also names the rows of CONFIG (and the
files it includes) that judge the figure at that corner, met or missed on each run; a row met on one
run and missed on the other is printed as CROSSED and exits 1 after the table. A run at a row's `at`
values (CORNER NAME=VALUE) is judged by that row alone; rows over mismatch samples, and rows whose
corners or `at` values the runs do not hold, are not judged (listed at the end); a row's figure that neither run
printed at a corner of the runs exits 1. A missing log, a run with no figures, or a figure that one run
has and the other lacks exits 1 with one line on stderr.
"""

import argparse
import os
import re
import sys

from . import MeasureError
from .results import load, met, spec  # the configuration reader and a row's test, shared with make sim's table

RUN_LINE = re.compile(r"^(?P<bench>[A-Za-z_]\w*) (?P<corner>[A-Za-z_]\w*(?: \w+=[\w.+-]+)*): (?P<pairs>\w+=\S+(?:, \w+=\S+)*)$")


def log_text(path):
    """The text of a printed `signoff sim` log; a log that cannot be read fails."""
    try:
        with open(path, errors="replace") as f:
            return f.read()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None


def run_lines(text, bench):
    """(corner, {name: value}) of each of bench's `BENCH CORNER: name=value, ...` lines in text, in
    order; CORNER is the corner followed by NAME=VALUE for each --at parameter of the run."""
    for line in text.splitlines():
        m = RUN_LINE.match(line.strip())
        if not m or m["bench"] != bench:
            continue
        values = {}
        for pair in m["pairs"].split(", "):
            name, value = pair.split("=", 1)
            try:
                values[name] = float(value)
            except ValueError:
                raise MeasureError(f"{bench} {m['corner']}: {name} is no number ({value})") from None
        yield m["corner"], values


def figures(text, bench):
    """{(corner, name): value} of bench's `BENCH CORNER: name=value, ...` lines in text, in order."""
    return {(corner, name): v for corner, values in run_lines(text, bench) for name, v in values.items()}


def moved(name, c, rc):
    """What moved from c to rc: the difference, and for a figure not in dB or dBm also in %."""
    text = f"{rc - c:+.4g}"
    if not re.search(r"_db(m)?(_|$)", name) and c != 0:
        text += f" ({100 * (rc - c) / abs(c):+.3g} %)"
    return text


def table(c_found, rc_found, bench, names=("C only", "RC")):
    """The lines comparing one bench's figures from run A (c_found) and run B (rc_found)."""
    if not c_found or not rc_found:
        raise MeasureError(f"{bench}: a run printed no figures ({names[0]} {len(c_found)}, {names[1]} {len(rc_found)})")
    if set(c_found) != set(rc_found):
        odd = sorted(set(c_found) ^ set(rc_found))
        raise MeasureError(f"{bench}: figures in one run only: {odd}")
    return [(bench, corner, name, f"{c_found[(corner, name)]:.5g}", f"{rc_found[(corner, name)]:.5g}",
             moved(name, c_found[(corner, name)], rc_found[(corner, name)])) for corner, name in c_found]


def aligned(rows):
    """rows as text lines, each column padded to its widest cell."""
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows]


def differences(sweep, signoff, cell, benches, free=("parasitics",), rows=False):
    """What the sweep's repeated part does not share with signoff's (CELL's keys in free apart; with
    rows, also the [[spec]] rows of signoff's own file): a list of short texts."""
    out = []
    for key in ("cells", "schematic"):
        if sweep.get("library", {}).get(key) != signoff.get("library", {}).get(key):
            out.append(f"[library] {key}")
    one = lambda data: [c for c in data.get("cell", []) if c.get("name") == cell]
    a, b = one(sweep), one(signoff)
    if len(a) != 1 or len(b) != 1:
        out.append(f"[[cell]] {cell}: {len(a)} and {len(b)} entries, not one each")
    elif {k: v for k, v in a[0].items() if k not in free} != {k: v for k, v in b[0].items() if k not in free}:
        out.append(f"[[cell]] {cell} (other than {', '.join(free)})")
    for bench in benches:
        a = [x for x in sweep.get("bench", []) if x.get("name") == bench]
        b = [x for x in signoff.get("bench", []) if x.get("name") == bench]
        if len(a) != 1 or len(b) != 1 or a != b:
            out.append(f"[[bench]] {bench}")
    if rows:
        mine = {r.get("name"): r for r in sweep.get("spec", [])}
        theirs = {r.get("name"): r for r in signoff.get("spec", [])}
        out += [f"[[spec]] {name}" for name in sorted(set(mine) | set(theirs)) if mine.get(name) != theirs.get(name)]
    return out


def judged(rows, bench, corners):
    """{(corner, figure): [row, ...]} of the rows that judge bench's figures at each of corners, and
    the names of the rows of bench that judge none of them. A corner with parameters ("tt iref=120u",
    a run at a row's `at` values) is judged only by rows with those `at` values, a plain one only by
    rows with none; rows over mismatch samples are left out (the runs have --samples 0)."""
    found, used = {}, set()
    mine = [row for row in rows if row.get("figure", "").partition(".")[0] == bench]
    for corner in corners:
        base, *params = corner.split()
        params = dict(p.split("=", 1) for p in params)
        for row in mine:
            at = {k: [str(x) for x in (v if isinstance(v, list) else [v])] for k, v in row.get("at", {}).items()}
            if "samples" in row or (row.get("corners") is not None and base not in row["corners"]):
                continue
            if set(params) != set(at) or any(params[k] not in at[k] for k in at):
                continue
            found.setdefault((corner, row["figure"].partition(".")[2]), []).append(row)
            used.add(row["name"])
    return found, [row["name"] for row in mine if row["name"] not in used]


def verdicts(lines, a_found, b_found, rows, bench, names):
    """lines (from table) each with a column of the rows that judge it (met or missed on each run),
    the CROSSED lines, and the rows left out. A row's figure missing from both runs fails."""
    corners = list(dict.fromkeys(corner for corner, _ in a_found))
    rules, left = judged(rows, bench, corners)
    for corner, figure in rules:
        if (corner, figure) not in a_found:
            raise MeasureError(f"{bench} {corner}: no figure {figure} for the row(s) "
                               f"{', '.join(r['name'] for r in rules[(corner, figure)])}")
    out, crossed = [], []
    for line in lines:
        _, corner, figure = line[:3]
        a, b = a_found[(corner, figure)], b_found[(corner, figure)]
        words = []
        for row in rules.get((corner, figure), []):
            bounds = (row.get("min"), row.get("max"))
            ma, mb = met(a, bounds), met(b, bounds)
            limit = " ".join(f"{w} {row[k]:g}" for w, k in ((">=", "min"), ("<=", "max")) if row.get(k) is not None)
            verdict = "met" if ma and mb else "missed" if not ma and not mb else "CROSSED"
            words.append(f"{row['name']} {limit}: {verdict}")
            if ma != mb:
                crossed.append(f"CROSSED: row {row['name']} ({limit}) at {corner}: {names[0]} {a:.5g}, "
                               f"{'met' if ma else 'missed'}; {names[1]} {b:.5g}, {'met' if mb else 'missed'}")
        out.append((*line, "; ".join(words) or "-"))
    return out, crossed, left


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    p = argparse.ArgumentParser(prog="python3 -m slodrive.sidebyside")
    sub = p.add_subparsers(dest="verb")
    c = sub.add_parser("check")
    c.add_argument("sweep")
    c.add_argument("signoff")
    c.add_argument("cell")
    c.add_argument("benches", nargs="*")
    c.add_argument("--except", dest="free", default="parasitics", help="CELL's keys that may differ, commas between")
    c.add_argument("--rows", action="store_true", help="also compare SIGNOFF's own [[spec]] rows")
    t = sub.add_parser("table")
    t.add_argument("folder")
    t.add_argument("benches", nargs="+")
    t.add_argument("--runs", default="c,rc", help="the two logs' prefixes, A,B")
    t.add_argument("--names", default="C only,RC", help="the two runs' names in the heading, A,B")
    t.add_argument("--config", help="judge each figure against this configuration's rows")
    try:
        args = p.parse_args(argv)
    except SystemExit:
        return 1
    try:
        if args.verb == "check":
            diff = differences(load(args.sweep), load(args.signoff), args.cell, args.benches,
                               tuple(args.free.split(",")), args.rows)
            if diff:
                raise MeasureError(f"{args.sweep} differs from {args.signoff} in: " + "; ".join(diff))
            return 0
        if args.verb == "table":
            runs, names = args.runs.split(","), args.names.split(",")
            if len(runs) != 2 or len(names) != 2:
                raise MeasureError("--runs and --names take two entries each")
            rows = list(spec(args.config).values()) if args.config else None
            out = [("bench", "corner", "figure", names[0], names[1], f"moved ({names[1]} - {names[0]})")]
            if rows is not None:
                out[0] += ("rows: verdict on both",)
            crossed, left = [], []
            for entry in args.benches:
                log, _, bench = entry.rpartition(":")
                found = [figures(log_text(os.path.join(args.folder, f"{run}.{log or bench}.log")), bench) for run in runs]
                lines = table(*found, bench, names)
                if rows is not None:
                    lines, x, l = verdicts(lines, *found, rows, bench, names)
                    crossed += x
                    left += l
                out += lines
            print("\n".join(aligned(out)))
            if left:
                print(f"not judged in this table (mismatch samples, or corners or `at` values not in these runs): {', '.join(sorted(set(left)))}")
            for line in crossed:
                print(line)
            return 1 if crossed else 0
        raise MeasureError("usage: python3 -m slodrive.sidebyside check SWEEP SIGNOFF CELL [BENCH...] "
                           "| table FOLDER BENCH...")
    except MeasureError as e:
        print(f"slodrive.sidebyside: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
