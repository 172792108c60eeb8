"""The results table of `make sim`: signoff's values.csv of each bench, one line a row and condition.

    python3 -m slodrive.results CONFIG VALUES.csv [VALUES.csv ...]

Values print with four significant digits, or more where four would put a value on the other side
of its limit (|delta| = 0.999964 prints as 0.99996, not as 1). A row run over mismatch samples
prints its worst sample (the greatest for a row with a max, the least for one with a min), the mean
and the sample sigma. Each row's limit comes from CONFIG and the files it includes. A missing file,
a file with no value, a row that CONFIG does not hold or a value that is no number exits 1 with one
line on stderr.
"""

import csv
import re
import statistics
import sys
import tomllib

from . import MeasureError
from .cli import print_lines

SAMPLE = re.compile(r"^(?P<where>.*?)\s+sample\s+(?P<n>\d+)$")


def limits(config):
    """{row: (min, max)} of every [[spec]] row in config and the files that it includes."""
    try:
        with open(config, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{config}: cannot read ({e})") from None
    found = {}
    include = data.get("include", [])
    for part in [include] if isinstance(include, str) else include:  # paths from the project's root
        found |= limits(part)
    for row in data.get("spec", []):
        found[row["name"]] = (row.get("min"), row.get("max"))
    return found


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


def lines(rows, table):
    """The table's lines: one a row and condition; mismatch samples as worst, mean and sigma."""
    groups = {}
    for name, where, value, unit, netlist in rows:
        if name not in table:
            raise MeasureError(f"the row {name} is in no [[spec]] of the configuration")
        sample = SAMPLE.match(where)
        key = (name, sample["where"] if sample else where, bool(sample))
        groups.setdefault(key, []).append((value, sample["n"] if sample else None, unit, netlist))
    out = [("row", "where", "value", "unit", "limit", "netlist")]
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
            text = digits(values[0], bounds)
        out.append((name, where, text, unit, limit, netlist))
    widths = [max(len(line[i]) for line in out) for i in range(len(out[0]))]
    return ["  ".join(cell.ljust(w) for cell, w in zip(line, widths)).rstrip() for line in out]


def main(argv=None):
    """Print the table; on any unusable input, one line on stderr and exit 1."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("slodrive.results: usage: python3 -m slodrive.results CONFIG VALUES.csv [VALUES.csv ...]",
              file=sys.stderr)
        return 1
    return print_lines("slodrive.results", lambda: lines(read_values(argv[1:]), limits(argv[0])))


if __name__ == "__main__":
    sys.exit(main())
