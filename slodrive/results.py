"""The results table of `make sim`: signoff's values.csv of each bench, one line a row and condition.

    python3 -m slodrive.results CONFIG VALUES.csv [VALUES.csv ...] [--pending signoff/pending]

Values print with four significant digits, or more where four would put a value on the other side
of its limit (|delta| = 0.999964 prints as 0.99996, not as 1). A row run over mismatch samples
prints its worst sample (the greatest for a row with a max, the least for one with a min), the mean
and the sample sigma. Each row's limit comes from CONFIG and the files it includes. Each line says
whether the row is met or missed (a stretch row's miss gates nothing); the whole table is printed
first, then each missed row with the reason that the pending file gives it under NAME:spec:ROW (NAME
the configuration's name, `*` allowed in NAME and ROW, NAME:spec alone covering every row), or as not
pending. Exit 0 when every missed row is pending or stretch, 1 when one is not. A missing file, a file
with no value, a row that CONFIG does not hold or a value that is no number exits 1 with one line on
stderr and no table.
"""

import argparse
import csv
import fnmatch
import os
import re
import statistics
import sys
import tomllib

from . import MeasureError
from .cli import print_lines

SAMPLE = re.compile(r"^(?P<where>.*?)\s+sample\s+(?P<n>\d+)$")


def load(config):
    try:
        with open(config, "rb") as f:
            return tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{config}: cannot read ({e})") from None


def spec(config):
    """{row: its [[spec]] table} of every row in config and the files that it includes."""
    data, found = load(config), {}
    include = data.get("include", [])
    for part in [include] if isinstance(include, str) else include:  # paths from the project's root
        found |= spec(part)
    for row in data.get("spec", []):
        found[row["name"]] = row
    return found


def row_bounds(table):
    """{row: (min, max)} of the [[spec]] rows in table (as spec gives them)."""
    return {name: (row.get("min"), row.get("max")) for name, row in table.items()}


def limits(config):
    """{row: (min, max)} of every [[spec]] row in config and the files that it includes."""
    return row_bounds(spec(config))


def config_name(config):
    """The configuration's name as signoff and the pending file use it: its name key, or the file's name."""
    return load(config).get("name") or os.path.splitext(os.path.basename(config))[0]


def pending(path, name):
    """{row pattern: reason} of the pending file's NAME:spec[:ROW] keys whose NAME matches name."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
    found = {}
    for line in text.splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            found[parts[2] if len(parts) == 3 else "*"] = reason.strip()
    return found


def reason(row, waived):
    """The pending reason of row (a pattern may match it), or None."""
    return next((text for pattern, text in waived.items() if fnmatch.fnmatchcase(row, pattern)), None)


def met(value, bounds):
    """Whether value lies within bounds, (min, max), either None for no bound."""
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def read_values(paths):
    """[(row, where, value, unit, netlist)] from signoff's values.csv files, in their order."""
    rows = []
    for path in paths:
        try:
            with open(path, newline="") as f:
                table = list(csv.DictReader(f))
        except OSError as e:
            raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
        if not table:
            raise MeasureError(f"{path}: holds no value")
        for line in table:
            try:
                rows.append((line["row"], line["where"], float(line["value"]), line["unit"], line["netlist"]))
            except (KeyError, TypeError, ValueError):
                raise MeasureError(f"{path}: garbled line {line}") from None
    return rows


def digits(value, bounds):
    """value with four significant digits, or more until it falls on the same side of each bound."""
    for n in range(4, 16):
        text = f"{value:#.{n}g}".rstrip(".")
        if all(b is None or (float(text) - b) * (value - b) > 0 or value == b for b in bounds):
            return text
    return repr(value)


def worst(values, bounds):
    """The worst of values against (min, max): the least margin to either bound."""
    low, high = bounds
    if low is None and high is None:
        raise MeasureError("a row with neither min nor max has no worst value")
    margin = lambda v: min(v - low if low is not None else float("inf"), high - v if high is not None else float("inf"))
    return min(values, key=margin)


def lines(rows, table, stretch=(), missed=None):
    """The table's lines: one a row and condition; mismatch samples as worst, mean and sigma; each
    with its verdict. Each missed row is appended to missed (a list) as (row, where, text, limit)."""
    groups = {}
    for name, where, value, unit, netlist in rows:
        if name not in table:
            raise MeasureError(f"the row {name} is in no [[spec]] of the configuration")
        sample = SAMPLE.match(where)
        key = (name, sample["where"] if sample else where, bool(sample))
        groups.setdefault(key, []).append((value, sample["n"] if sample else None, unit, netlist))
    out = [("row", "where", "value", "unit", "limit", "netlist", "verdict")]
    for (name, where, samples), found in groups.items():
        bounds, unit, netlist = table[name], found[0][2], found[0][3]
        limit = " ".join(f"{word} {b:g}" for word, b in zip((">=", "<="), bounds) if b is not None)
        values = [value for value, *_ in found]
        if samples:
            if len(values) < 2:
                raise MeasureError(f"the row {name} at {where} has one mismatch sample, no spread")
            bad = worst(values, bounds)
            n = found[values.index(bad)][1]
            text = (f"worst {digits(bad, bounds)} (sample {n}), mean {digits(statistics.mean(values), bounds)},"
                    f" sigma {statistics.stdev(values):#.4g}")
            where = f"{where}, {len(values)} samples"
        elif len(values) > 1:
            raise MeasureError(f"the row {name} has {len(values)} values at {where}")
        else:
            bad = values[0]
            text = digits(bad, bounds)
        verdict = "met" if met(bad, bounds) else "missed (stretch)" if name in stretch else "MISSED"
        if verdict != "met" and missed is not None:
            missed.append((name, where, text, unit, limit, name in stretch))
        out.append((name, where, text, unit, limit, netlist, verdict))
    widths = [max(len(line[i]) for line in out) for i in range(len(out[0]))]
    return ["  ".join(cell.ljust(w) for cell, w in zip(line, widths)).rstrip() for line in out]


def report(config, paths, pending_file=None):
    """(lines, ok): the table, then each missed row with its pending reason; ok unless a missed row
    that is neither stretch nor pending."""
    table = spec(config)
    stretch = {name for name, row in table.items() if row.get("stretch")}
    missed = []
    out = lines(read_values(paths), row_bounds(table), stretch, missed)
    waived = pending(pending_file, config_name(config)) if pending_file else {}
    ok = True
    for name, where, text, unit, limit, is_stretch in missed:
        why = reason(name, waived)
        head = f"missed: {name} at {where}: {text} {unit} ({limit})".replace("  ", " ")
        if is_stretch:
            out.append(f"{head}; a stretch row, gating nothing")
        elif why:
            out.append(f"{head}; pending: {why}")
        else:
            out.append(f"{head}; NOT PENDING")
            ok = False
    if not missed:
        out.append("every row met")
    return out, ok


def main(argv=None):
    """Print the table and the missed rows; exit 1 on a missed row that is not pending. On any
    unusable input, one line on stderr and exit 1."""
    p = argparse.ArgumentParser(prog="python3 -m slodrive.results")
    p.add_argument("config")
    p.add_argument("values", nargs="+")
    p.add_argument("--pending", help="the pending file (signoff/pending): its reasons for missed rows")
    try:
        args = p.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit:
        return 1
    result = {}

    def make():
        out, result["ok"] = report(args.config, args.values, args.pending)
        return out
    status = print_lines("slodrive.results", make)
    if status == 0 and not result["ok"]:
        print("slodrive.results: a missed row is not in the pending file", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
