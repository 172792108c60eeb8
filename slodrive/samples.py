"""Mismatch statistics of a `signoff sim` run: worst sample, mean and sigma of chosen figures.

    python3 -m slodrive.samples SPEC_FOLDER BENCH.FIGURE [BENCH.FIGURE ...]

SPEC_FOLDER is the `spec/` folder that `signoff sim ... --samples N` leaves: one folder a bench, and in
it one run folder a corner (CORNER) and a sample (CORNER_sample_K), each with the run's run.log, where
the deck printed its figures as `name = number`. For each figure and corner this prints the nominal
run, the number of samples, their mean and sigma (sample standard deviation, n - 1), and the least and
greatest with the sample that gave them. A missing run folder, log or figure exits 1 with one line on
stderr: a statistic that cannot be read is never printed.
"""

import math
import os
import re
import sys

from . import MeasureError
from .cli import print_lines

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


def figures(log_text):
    """The `name = number` figures of one run's log; a name printed twice keeps its last value."""
    found = {}
    for line in log_text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def runs(bench_folder):
    """{corner: {"nominal": folder or None, "samples": {k: folder}}} of one bench's run folders."""
    if not os.path.isdir(bench_folder):
        raise MeasureError(f"{bench_folder}: no such run folder")
    table = {}
    for name in sorted(os.listdir(bench_folder)):
        path = os.path.join(bench_folder, name)
        if not os.path.isdir(path):
            continue
        m = SAMPLE.match(name)
        corner, k = (m.group(1), int(m.group(2))) if m else (name, None)
        entry = table.setdefault(corner, {"nominal": None, "samples": {}})
        if k is None:
            entry["nominal"] = path
        else:
            entry["samples"][k] = path
    if not table:
        raise MeasureError(f"{bench_folder}: no runs")
    return table


def figure_of(run_folder, name):
    """The figure `name` that one run printed."""
    log = os.path.join(run_folder, "run.log")
    try:
        with open(log, errors="replace") as f:
            found = figures(f.read())
    except OSError as e:
        raise MeasureError(f"{log}: {e.strerror}") from None
    if name not in found or not math.isfinite(found[name]):
        raise MeasureError(f"{log}: no finite figure {name}")
    return found[name]


def statistics(values):
    """(mean, sigma with n - 1, (least, its key), (greatest, its key)) of {key: value}, two or more."""
    if len(values) < 2:
        raise MeasureError(f"{len(values)} sample(s): a spread needs two or more")
    xs = list(values.values())
    mean = sum(xs) / len(xs)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in xs) / (len(xs) - 1))
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    return mean, sigma, (values[least], least), (values[greatest], greatest)


def summary(spec_folder, figure):
    """Lines for BENCH.FIGURE at each corner of the run in spec_folder."""
    bench, _, name = figure.partition(".")
    if not bench or not name:
        raise MeasureError(f"{figure}: give BENCH.FIGURE")
    lines = []
    for corner, entry in runs(os.path.join(spec_folder, bench)).items():
        samples = {k: figure_of(p, name) for k, p in sorted(entry["samples"].items())}
        mean, sigma, (lo, klo), (hi, khi) = statistics(samples)
        nominal = f"{figure_of(entry['nominal'], name):.5g}" if entry["nominal"] else "-"
        lines.append(f"{figure} {corner}: nominal {nominal}, {len(samples)} samples, mean {mean:.5g}, "
                     f"sigma {sigma:.4g}, least {lo:.5g} (sample {klo}), greatest {hi:.5g} (sample {khi})")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    return print_lines("slodrive.samples", lambda: [line for figure in argv[1:] for line in summary(argv[0], figure)])


if __name__ == "__main__":
    sys.exit(main())
