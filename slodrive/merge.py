"""Magic's extraction with each group of equal MOS fingers written as one device of nf fingers.

    python3 -m slodrive.merge IN.spice OUT.spice

Magic writes one device a finger, and ngspice's time grows with the device count. A group is every
finger of one kit MOS model with the same gate and bulk, the same pair of drain and source nets in
either order (Magic alternates them finger by finger) and the same w and l. Each group becomes ONE
device named after its first finger, with that finger's drain and source, nf = the finger count,
w = the sum of the fingers' w, and ad, as, pd, ps summed; a finger written source-first has its ad
and as, pd and ps exchanged before they are added, so that each area lands on its own net. Never m:
copies made with m share one mismatch draw.

Everything else (capacitors, resistors, the parasitic C lines, comments, .subckt and .ends) is
written as Magic wrote it, in its place; each merged device stands where its first finger stood.
An empty netlist, one with no .subckt or no MOS, a garbled device line, a MOS line without each of
w, l, ad, as, pd, ps or with any other parameter (nf, m, ...), or a line of any other kind fails with a message.
"""

import re
import sys

from . import MeasureError

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps", "w")          # added over the fingers
SAME = ("l",)                                   # equal within a group (part of the key)
SWAP = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?$", re.IGNORECASE)


def number(text):
    """A SPICE number with its scale suffix (1.0299k = 1029.9); anything else fails."""
    m = NUMBER.match(text.strip())
    if not m:
        raise MeasureError(f"{text!r} is no number")
    return float(m[1]) * SUFFIX.get((m[2] or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines, each continuation (+) joined to the line before it."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not out:
                raise MeasureError(f"line {n}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line.rstrip()))
    return out


def finger(n, fields):
    """(name, d, g, s, b, model, {param: value}) of one MOS line; a garbled one fails."""
    if len(fields) < 6:
        raise MeasureError(f"line {n}: a MOS line needs four nets and a model: {' '.join(fields)}")
    name, d, g, s, b, model, *rest = fields
    params = {}
    for pair in rest:
        key, eq, value = pair.partition("=")
        key = key.lower()
        if not eq or not value:
            raise MeasureError(f"line {n}: {name}: {pair!r} is no name=value")
        if key not in SUMMED + SAME:
            raise MeasureError(f"line {n}: {name}: parameter {key} is neither summed nor kept (nf, m, ...)")
        if key in params:
            raise MeasureError(f"line {n}: {name}: {key} given twice")
        try:
            params[key] = number(value)
        except MeasureError as e:
            raise MeasureError(f"line {n}: {name}: {key}: {e}") from None
    for key in SUMMED + SAME:
        if key not in params:
            raise MeasureError(f"line {n}: {name}: no {key} (junction areas default to zero)")
    return name, d, g, s, b, model, params


def fmt(value):
    """A number as ngspice reads it, to ten significant digits."""
    return f"{value:.10g}"


def merge(text):
    """The netlist text with each group of equal MOS fingers as one nf device; returns (text, groups,
    fingers)."""
    lines = logical_lines(text)
    if not any(line.strip() and not line.lstrip().startswith("*") for _, line in lines):
        raise MeasureError("the netlist is empty (no line but comments)")
    out, groups, subckt, fingers = [], {}, 0, 0
    for n, line in lines:
        fields = line.split()
        first = fields[0].lower() if fields else ""
        if not fields or first.startswith("*"):
            out.append(line)
        elif first == ".subckt":
            subckt += 1
            out.append(line)
        elif first in (".ends", ".end"):
            out.append(line)
        elif first[0] in "cr":
            if len(fields) < 4:
                raise MeasureError(f"line {n}: a garbled capacitor or resistor: {line}")
            out.append(line)
        elif first[0] == "x":
            if len(fields) < 3:
                raise MeasureError(f"line {n}: a garbled instance: {line}")
            mos = len(fields) >= 6 and MOS.match(fields[5])
            if not mos:
                if any(MOS.match(f) for f in fields[1:]):
                    raise MeasureError(f"line {n}: a MOS line needs four nets and a model: {line}")
                out.append(line)
                continue
            name, d, g, s, b, model, params = finger(n, fields)
            fingers += 1
            key = (model.lower(), g, b, frozenset((d, s)), params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "l": params["l"],
                               "nf": 0, **{k: 0.0 for k in SUMMED}}
                out.append(key)
            group = groups[key]
            flipped = d != group["d"]          # written source-first: its areas belong the other way
            group["nf"] += 1
            for k in SUMMED:
                group[SWAP.get(k, k) if flipped else k] += params[k]
        else:
            raise MeasureError(f"line {n}: a line of no known kind: {line}")
    if not subckt:
        raise MeasureError("the netlist holds no .subckt")
    if not groups:
        raise MeasureError("the netlist holds no MOS device")

    def device(g):
        sums = " ".join(f"{k}={fmt(g[k])}" for k in ("ad", "pd", "as", "ps"))
        return (f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} {sums} w={fmt(g['w'])} "
                f"l={fmt(g['l'])} nf={g['nf']}")

    text = "\n".join(device(groups[x]) if isinstance(x, tuple) else x for x in out) + "\n"
    return text, len(groups), fingers


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("slodrive.merge: usage: python3 -m slodrive.merge IN.spice OUT.spice", file=sys.stderr)
        return 1
    try:
        with open(argv[0]) as f:
            text, groups, fingers = merge(f.read())
    except (OSError, MeasureError) as e:
        print(f"slodrive.merge: {argv[0]}: {e}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as f:
        f.write(f"* {argv[1]}: {argv[0]} with each group of equal MOS fingers as one device of nf fingers\n"
                f"* (python3 -m slodrive.merge): {fingers} fingers in {groups} devices; do not edit.\n")
        f.write(text)
    print(f"slodrive.merge: {argv[0]}: {fingers} MOS fingers in {groups} devices -> {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
