"""The drawn geometry's length-of-diffusion (LOD) parameters on the gain array's schematic devices.

    python3 -m slodrive.lod annotate LOD.txt NETLIST OUT [--plain]
    python3 -m slodrive.lod table PLAIN.log ANNOTATED.log BENCH
    python3 -m slodrive.lod check SWEEP.toml CORE.toml BENCH

Magic's extraction writes no sa or sb, so the kit's stress terms (kvth0, ku0; saref = sbref = 3 um)
never act in the extracted netlist (design review R25). LOD.txt lists the drawn parts of the gain
array's devices, one line a part (lengths in um, '#' starts a comment line):

    LAYOUTNAME SCHEMATIC_DEVICE nf sa sb sd

sa and sb run from the part's outermost gate edges to the ends of its diffusion, sd between its
fingers, as BSIM4 takes them: for nf fingers it averages 1/(sa + L/2 + i (sd + L)), i = 0..nf-1 (and
the same with sb) itself. annotate rewrites the drawn core's schematic netlist (NETLIST, e.g.
build/netlist/slodrive_core.spice): each listed schematic device (XM1 for M1) becomes one instance
a drawn part (XM1_m1a, ...), on the same nodes, with the part's nf, W = nf times the schematic's
finger width, and the part's sa, sb, sd; the parts' fingers must add up to the schematic's nf.
Parts are split as drawn because one device of nf fingers is one diffusion to BSIM4: two drawn rows
of 60 are not one of 120. --plain writes the same split with sa = sb = sd = 0 (no stress), so the
two netlists differ in the annotation alone. Devices not listed are left as they are.

table prints one bench's figures at each corner from two `signoff sim` logs (plain and annotated)
and what the annotation moved. check fails unless SWEEP.toml repeats CORE.toml's [[cell]] entries,
corners, rows ([[spec]]), kind, kit, library cells and the bench BENCH unchanged (its schematic path may differ). A missing or garbled file, a device not found once, or fingers that
do not add up exits 1 with one line on stderr.
"""

import re
import sys

from . import MeasureError
from .cli import print_lines
from .sidebyside import aligned, figures, load, moved

FIELDS = ("layout", "device", "nf", "sa", "sb", "sd")


def read_lod(text, path="lod.txt"):
    """The parts: a list of dicts with the FIELDS, in file order."""
    parts = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(FIELDS):
            raise MeasureError(f"{path}:{n}: {len(words)} fields, not {len(FIELDS)} ({' '.join(FIELDS)})")
        try:
            nf = int(words[2])
            sa, sb, sd = (float(w) for w in words[3:])
        except ValueError:
            raise MeasureError(f"{path}:{n}: nf must be a whole number and sa sb sd numbers: {line}") from None
        if nf < 1 or not sa > 0 or not sb > 0 or not sd >= 0 or max(sa, sb, sd) > 1000:
            raise MeasureError(f"{path}:{n}: nf {nf}, sa {sa}, sb {sb}, sd {sd} um: out of range")
        if nf > 1 and not sd > 0:
            raise MeasureError(f"{path}:{n}: {nf} fingers with sd 0")
        parts.append(dict(zip(FIELDS, (words[0], words[1], nf, sa, sb, sd))))
    if not parts:
        raise MeasureError(f"{path}: no part listed")
    names = [p["layout"] for p in parts]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a layout name listed twice")
    return parts


def equivalent_sa(nf, sa, sd, l_um):
    """The single-finger sa that gives BSIM4's finger average: 1/mean(1/(sa + L/2 + i (sd + L))) - L/2."""
    inv = sum(1.0 / (sa + l_um / 2 + i * (sd + l_um)) for i in range(nf)) / nf
    return 1.0 / inv - l_um / 2


def logical_lines(text):
    """[(first line index, last line index, joined text)] with '+' continuations joined."""
    raw, out = text.splitlines(), []
    for i, line in enumerate(raw):
        if line.startswith("+") and out:
            first, _, joined = out[-1]
            out[-1] = (first, i, joined + " " + line[1:].strip())
        else:
            out.append((i, i, line))
    return raw, out


def param(line, key):
    """The value text of key=VALUE on an instance line (key at a word's start)."""
    m = re.search(rf"(?i)(?<=\s){key}=(\S+)", line)
    if not m:
        raise MeasureError(f"no {key}= on: {line[:60]}")
    return m[1]


def set_param(line, key, value):
    return re.sub(rf"(?i)(?<=\s){key}=\S+", f"{key}={value}", line, count=1)


def annotate(netlist, parts, plain=False):
    """(netlist text with each listed device split into its drawn parts (see the docstring), a line a
    part saying what it was given, with its single-finger equivalent sa and sb)."""
    raw, lines = logical_lines(netlist)
    notes = []
    by_device = {}
    for p in parts:
        by_device.setdefault(p["device"], []).append(p)
    replace = {}
    for device, its_parts in by_device.items():
        # the schematic device as xschem names its instance: M1 is XM1 (XM1 itself is taken as it is)
        inst = device if device.upper().startswith("XM") else f"X{device}"
        found = [(a, b, t) for a, b, t in lines if t.split() and t.split()[0] == inst]
        if len(found) != 1:
            raise MeasureError(f"instance {inst} found {len(found)} times in the netlist, not once")
        a, b, text = found[0]
        try:
            nf = int(float(param(text, "nf")))
            w = float(param(text, "W"))
            l_um = float(param(text, "L"))
        except ValueError:
            raise MeasureError(f"{inst}: W, L or nf is not a number") from None
        drawn = sum(p["nf"] for p in its_parts)
        if drawn != nf:
            raise MeasureError(f"{inst}: schematic nf {nf}, drawn parts {drawn} fingers")
        new = []
        for p in its_parts:
            line = re.sub(r"^\S+", f"{inst}_{p['layout']}", text)
            line = set_param(line, "W", f"{w / nf * p['nf']:g}")
            line = set_param(line, "nf", str(p["nf"]))
            for key in ("sa", "sb", "sd"):
                line = set_param(line, key, "0" if plain else f"{p[key]:g}")
            new.append(line)
            notes.append(f"{inst}_{p['layout']}: nf {p['nf']}, W {w / nf * p['nf']:g}, L {l_um:g}, sa {p['sa']:g}, "
                         f"sb {p['sb']:g}, sd {p['sd']:g} um (single-finger equivalent sa "
                         f"{equivalent_sa(p['nf'], p['sa'], p['sd'], l_um):.3g}, sb "
                         f"{equivalent_sa(p['nf'], p['sb'], p['sd'], l_um):.3g} um)" + (": written as 0" if plain else ""))
        replace[a] = (b, [f"* {inst} (W={w:g} L={l_um:g} nf={nf}) split as drawn"
                          + (" (no stress: sa sb sd 0)" if plain else ", with the drawn sa sb sd (um)")] + new)
    out, i = [], 0
    while i < len(raw):
        if i in replace:
            last, new = replace[i]
            out += new
            i = last + 1
        else:
            out.append(raw[i])
            i += 1
    return "\n".join(out) + "\n", notes


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read ({e})") from None


def table(plain_text, annotated_text, bench):
    """Lines: bench, corner, figure, plain, annotated, moved."""
    a, b = figures(plain_text, bench), figures(annotated_text, bench)
    if not a or not b:
        raise MeasureError(f"{bench}: a run printed no figures (plain {len(a)}, annotated {len(b)})")
    if set(a) != set(b):
        raise MeasureError(f"{bench}: figures in one run only: {sorted(set(a) ^ set(b))}")
    rows = [("bench", "corner", "figure", "no stress", "drawn sa sb sd", "moved")]
    rows += [(bench, c, n, f"{a[(c, n)]:.5g}", f"{b[(c, n)]:.5g}", moved(n, a[(c, n)], b[(c, n)])) for c, n in a]
    return aligned(rows)


def differences(sweep, core, bench):
    """What the sweep's repeated part does not share with the core's configuration."""
    out = [key for key in ("kind", "kit", "cell", "corner", "spec") if sweep.get(key) != core.get(key)]
    if sweep.get("library", {}).get("cells") != core.get("library", {}).get("cells"):
        out.append("[library] cells")
    one = lambda data: [b for b in data.get("bench", []) if b.get("name") == bench]
    if len(one(sweep)) != 1 or one(sweep) != one(core):
        out.append(f"[[bench]] {bench}")
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def run():
        if len(argv) in (4, 5) and argv[0] == "annotate" and argv[4:] in ([], ["--plain"]):
            parts = read_lod(read(argv[1]), argv[1])
            text, notes = annotate(read(argv[2]), parts, plain=bool(argv[4:]))
            try:
                with open(argv[3], "w") as f:
                    f.write(text)
            except OSError as e:
                raise MeasureError(f"{argv[3]}: cannot write ({e.strerror})") from None
            return [f"{argv[3]}:"] + notes
        if len(argv) == 4 and argv[0] == "check":
            diff = differences(load(argv[1]), load(argv[2]), argv[3])
            if diff:
                raise MeasureError(f"{argv[1]} differs from {argv[2]} in: " + ", ".join(diff))
            return [f"{argv[1]} repeats {argv[2]}'s cell, corners, rows and bench {argv[3]}"]
        if len(argv) == 4 and argv[0] == "table":
            return table(read(argv[1]), read(argv[2]), argv[3])
        raise MeasureError("usage: python3 -m slodrive.lod annotate LOD.txt NETLIST OUT [--plain] "
                           "| table PLAIN.log ANNOTATED.log BENCH | check SWEEP.toml CORE.toml BENCH")
    return print_lines("slodrive.lod", run)


if __name__ == "__main__":
    sys.exit(main())
