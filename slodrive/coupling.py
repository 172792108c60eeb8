"""The capacitance between two nets in Magic's C-only extraction (design review HV6: M2's d-s1 coupling).

    python3 -m slodrive.coupling NETLIST [--nets d s1]

NETLIST is Magic's ext2spice output, flat (ext2spice hierarchy off, cthresh 0), as make hv-m2-coupling
writes it to build/hvlayout/slodrive_hv_m2.spice. The figure is the sum of every capacitor element
(C lines: Cname n1 n2 value) that joins the two nets, in either order; elements to any third net are
left out. Prints `cap_NET1_NET2_ff = VALUE`, the element count and the file's total of C elements.
A missing or unreadable file, a C line that does not parse, a netlist with no C element or no
element between the two nets, or a net named in no element fails (exit 1, one line on stderr).
"""

import argparse
import sys

from . import MeasureError
from .cli import print_lines

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE capacitance ('61.4f', '1.2e-14', '0.3p') in farads."""
    t = text.strip().lower()
    if t and t[-1] in SUFFIX:
        return float(t[:-1]) * SUFFIX[t[-1]]
    return float(t)


def caps(lines):
    """Every C element of a netlist as (n1, n2, farads); a C line that does not parse raises."""
    out = []
    for k, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line[0] != "C" and line[0] != "c":
            continue
        f = line.split()
        if len(f) < 4:
            raise MeasureError(f"line {k}: a C element needs two nodes and a value: {line!r}")
        try:
            out.append((f[1], f[2], value(f[3])))
        except ValueError:
            raise MeasureError(f"line {k}: no capacitance in {f[3]!r}") from None
    if not out:
        raise MeasureError("no capacitor element: not a C extraction")
    return out


def between(elements, a, b):
    """The sum (farads) and count of the elements joining nets a and b, in either order."""
    if a == b:
        raise MeasureError(f"the two nets are one: {a}")
    named = {n for n1, n2, _ in elements for n in (n1, n2)}
    for n in (a, b):
        if n not in named:
            raise MeasureError(f"net {n} is in no capacitor element")
    hits = [c for n1, n2, c in elements if {n1, n2} == {a, b}]
    if not hits:
        raise MeasureError(f"no capacitor element between {a} and {b}")
    return sum(hits), len(hits)


def report(path, a, b):
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text netlist") from None
    try:
        elements = caps(lines)
        total, n = between(elements, a, b)
    except MeasureError as e:
        raise MeasureError(f"{path}: {e}") from None
    yield f"cap_{a}_{b}_ff = {total * 1e15:.2f}"
    yield f"elements_{a}_{b} = {n}"
    yield f"elements_total = {len(elements)}"


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m slodrive.coupling", description=__doc__.splitlines()[0])
    p.add_argument("netlist", help="Magic's flat C-only ext2spice output")
    p.add_argument("--nets", nargs=2, default=["d", "s1"], metavar=("A", "B"))
    args = p.parse_args(argv)
    return print_lines("slodrive.coupling", lambda: report(args.netlist, *args.nets))


if __name__ == "__main__":
    sys.exit(main())
