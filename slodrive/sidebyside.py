"""Two extractions side by side: the figures of the same benches and corners from two `signoff sim` runs.

    python3 -m slodrive.sidebyside check SWEEP.toml SIGNOFF.toml CELL [BENCH ...]
    python3 -m slodrive.sidebyside table FOLDER BENCH [BENCH ...]

check: SWEEP.toml repeats part of SIGNOFF.toml (signoff lets no included [[cell]] be overridden);
exits 1 naming each difference in [library] cells and schematic, in CELL's [[cell]] other than its
parasitics, and in each BENCH.
table: FOLDER holds c.BENCH.log and rc.BENCH.log, the printed output of `signoff sim` on the C-only
and the RC extraction, where each run printed `BENCH CORNER: name=value, ...`. Prints one line a
bench, corner and figure: C only, RC, and what moved (RC - C; also in % for figures not in dB).
A missing log, a run with no figures, or a figure that one run has and the other lacks exits 1
with one line on stderr.
"""

import os
import re
import sys
import tomllib

from . import MeasureError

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


def table(c_found, rc_found, bench):
    """The lines comparing one bench's figures from the C-only run and the RC run."""
    if not c_found or not rc_found:
        raise MeasureError(f"{bench}: a run printed no figures (C only {len(c_found)}, RC {len(rc_found)})")
    if set(c_found) != set(rc_found):
        odd = sorted(set(c_found) ^ set(rc_found))
        raise MeasureError(f"{bench}: figures in one run only: {odd}")
    return [(bench, corner, name, f"{c_found[(corner, name)]:.5g}", f"{rc_found[(corner, name)]:.5g}",
             moved(name, c_found[(corner, name)], rc_found[(corner, name)])) for corner, name in c_found]


def aligned(rows):
    """rows as text lines, each column padded to its widest cell."""
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows]


def load(path):
    try:
        with open(path, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{path}: cannot read ({e})") from None


def differences(sweep, signoff, cell, benches):
    """What the sweep's repeated part does not share with signoff's: a list of short texts."""
    out = []
    for key in ("cells", "schematic"):
        if sweep.get("library", {}).get(key) != signoff.get("library", {}).get(key):
            out.append(f"[library] {key}")
    one = lambda data: [c for c in data.get("cell", []) if c.get("name") == cell]
    a, b = one(sweep), one(signoff)
    if len(a) != 1 or len(b) != 1:
        out.append(f"[[cell]] {cell}: {len(a)} and {len(b)} entries, not one each")
    elif {k: v for k, v in a[0].items() if k != "parasitics"} != {k: v for k, v in b[0].items() if k != "parasitics"}:
        out.append(f"[[cell]] {cell} (other than parasitics)")
    for bench in benches:
        a = [x for x in sweep.get("bench", []) if x.get("name") == bench]
        b = [x for x in signoff.get("bench", []) if x.get("name") == bench]
        if len(a) != 1 or len(b) != 1 or a != b:
            out.append(f"[[bench]] {bench}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) >= 4 and argv[0] == "check":
            diff = differences(load(argv[1]), load(argv[2]), argv[3], argv[4:])
            if diff:
                raise MeasureError(f"{argv[1]} differs from {argv[2]} in: " + "; ".join(diff))
            return 0
        if len(argv) >= 3 and argv[0] == "table":
            rows = [("bench", "corner", "figure", "C only", "RC", "moved (RC - C)")]
            for bench in argv[2:]:
                runs = []
                for kind in ("c", "rc"):
                    runs.append(figures(log_text(os.path.join(argv[1], f"{kind}.{bench}.log")), bench))
                rows += table(*runs, bench)
            print("\n".join(aligned(rows)))
            return 0
        raise MeasureError("usage: python3 -m slodrive.sidebyside check SWEEP SIGNOFF CELL [BENCH...] "
                           "| table FOLDER BENCH...")
    except MeasureError as e:
        print(f"slodrive.sidebyside: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
