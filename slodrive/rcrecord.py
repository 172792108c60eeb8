"""The RC record's targets (make rc-extraction; design review R23, R26, R27), judged from its run logs.

    python3 -m slodrive.rcrecord targets FOLDER
    python3 -m slodrive.rcrecord shortening FOLDER

FOLDER holds what make rc-extraction wrote: wireres.txt (python3 -m slodrive.wireres on the RC
netlist) and the printed output of each `signoff sim` run, KIND.BENCH.log with KIND c (C only) or rc:
sparam at the five corners, zbias at tt and ss_hot, compress_short (the shortened staircase) at tt and
ss_hot. A run prints `BENCH LABEL: name=value, ...`, where LABEL is the corner, followed by NAME=VALUE
for each --at parameter. Prints one line a target, met or MISSED, and exits 1 if any is
missed; a missing log, figure or corner exits 1 as well (a target that cannot be judged fails).

shortening: what the short staircase costs, from c.compress_short.log against ci.compress.log (CI's
full staircase, C only): each compress figure at tt and ss_hot, short - full.

Targets: g to M1's gates <= 2 ohm and vss to M1's sources <= 0.4 ohm (wireres); S21 (least in band)
on RC within 1.0 dB of C only at tt and ss_hot; the gate-bias impedance on RC <= 20 ohm at ss_hot;
K > 1 and |delta| < 1 on RC at every corner; OP1dB on RC >= 4 dBm at tt and ss_hot.
"""

import os
import re
import sys

from . import MeasureError
from .cli import print_lines, print_verdict
from .sidebyside import log_text, run_lines

FIVE = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TWO = ("tt", "ss_hot")


# Parameters that another row of the configuration runs the same bench at (device_voltage_iref's
# iref = 120u): signoff sim runs them too, and this record compares the reference condition only.
OTHER_ROWS = ("iref",)


def runs(text, bench):
    """{corner: {name: value}} of bench's lines; a label CORNER NAME=VALUE... counts for CORNER,
    except one that names a parameter of OTHER_ROWS (a run at another row's condition)."""
    found = {}
    for label, values in run_lines(text, bench):
        corner, *params = label.split()
        if any(p.split("=", 1)[0] in OTHER_ROWS for p in params):
            continue
        if corner in found:
            raise MeasureError(f"{bench}: two runs at {corner}")
        found[corner] = values
    return found


def figure(found, corner, name, what):
    try:
        return found[corner][name]
    except KeyError:
        raise MeasureError(f"{what}: no {name} at {corner}") from None


def read_log(folder, kind, bench):
    return runs(log_text(os.path.join(folder, f"{kind}.{bench}.log")), bench)


def read_wireres(folder):
    path = os.path.join(folder, "wireres.txt")
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"{path}: cannot read ({e.strerror})") from None
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text))
    try:
        return {k: float(values[k]) for k in ("g_to_m1_gates_ohm", "vss_to_m1_sources_ohm")}
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no g_to_m1_gates_ohm or vss_to_m1_sources_ohm") from None


def judge(folder):
    """[(target, value text, met)] for every target."""
    out = []
    w = read_wireres(folder)
    out.append(("g to M1's gates <= 2 ohm (wireres)", f"{w['g_to_m1_gates_ohm']:.4g} ohm", w["g_to_m1_gates_ohm"] <= 2))
    out.append(("vss to M1's sources <= 0.4 ohm (wireres)", f"{w['vss_to_m1_sources_ohm']:.4g} ohm",
                w["vss_to_m1_sources_ohm"] <= 0.4))
    c_sp, rc_sp = read_log(folder, "c", "sparam"), read_log(folder, "rc", "sparam")
    for corner in TWO:
        c = figure(c_sp, corner, "s21_min_db", "sparam, C only")
        rc = figure(rc_sp, corner, "s21_min_db", "sparam, RC")
        out.append((f"S21 on RC within 1.0 dB of C only at {corner}",
                    f"RC {rc:.4g} dB, C only {c:.4g} dB: {rc - c:+.3f} dB", abs(rc - c) <= 1.0))
    z = figure(read_log(folder, "rc", "zbias"), "ss_hot", "zmax_ohm", "zbias, RC")
    out.append(("gate-bias impedance on RC <= 20 ohm at ss_hot", f"{z:.4g} ohm", z <= 20))
    for corner in FIVE:
        k = figure(rc_sp, corner, "k_min", "sparam, RC")
        d = figure(rc_sp, corner, "delta_max", "sparam, RC")
        out.append((f"K > 1 and |delta| < 1 on RC at {corner}", f"K {k:.4g}, |delta| {d:.6g}", k > 1 and d < 1))
    rc_cp = read_log(folder, "rc", "compress_short")
    for corner in TWO:
        p = figure(rc_cp, corner, "op1db_dbm", "compress_short, RC")
        out.append((f"OP1dB on RC >= 4 dBm at {corner} (short staircase)", f"{p:.4g} dBm", p >= 4))
    return out


def verdict(folder):
    rows = judge(folder)
    width = max(len(t) for t, _, _ in rows)
    lines = [f"{t.ljust(width)}  {'met   ' if ok else 'MISSED'}  {v}" for t, v, ok in rows]
    missed = sum(not ok for _, _, ok in rows)
    lines.append(f"== {len(rows) - missed} of {len(rows)} targets met" + (f", {missed} MISSED" if missed else ""))
    return missed == 0, "\n".join(lines)


def shortening(folder):
    """Lines: each compress figure on C only, the short staircase against CI's full one."""
    short, full = read_log(folder, "c", "compress_short"), read_log(folder, "ci", "compress")
    lines = []
    for corner in TWO:
        for name in ("op1db_dbm", "ip1db_dbm", "gain_ss_db", "pae_pct", "vmax_v"):
            a = figure(short, corner, name, "compress_short, C only")
            b = figure(full, corner, name, "compress, CI's full staircase")
            lines.append(f"{corner:7s} {name:11s} short {a:<9.5g} full {b:<9.5g} short - full {a - b:+.4g}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "targets":
        return print_verdict("slodrive.rcrecord", lambda: verdict(argv[1]))
    if len(argv) == 2 and argv[0] == "shortening":
        return print_lines("slodrive.rcrecord", lambda: shortening(argv[1]))
    print("usage: python3 -m slodrive.rcrecord targets|shortening FOLDER", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
