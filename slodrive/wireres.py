"""The wiring's resistance from a port to the gain devices' fingers, from Magic's RC extraction.

    python3 -m slodrive.wireres NETLIST [--cell slodrive_core]

NETLIST is a netlist that holds the core's RC extraction as signoff writes it into a run folder: a run
of `signoff sim sweeps/rc.toml zbias --corner tt --samples 0 --out build/signoff/rc.zbias` leaves it as
build/signoff/rc.zbias/spec/zbias/tt/cells.spice, with the core as `.subckt slodrive_core` and every
piece of a net NET named NET__SUFFIX (the port itself is NET). Wiring is every R element of the cell;
the kit's resistors (X lines) are devices, not wiring.

Fingers. Magic extracts one device a finger. M1's fingers are the nfet_01v8 devices with l = 0.15 whose
gate is on a piece of g and one of whose channel terminals is on a piece of vss (that one is the
source; the other terminal's net is s1). M2's fingers are the l = 0.15 devices with one channel
terminal on a piece of s1 and the other on a piece of d (the drain). The replica, the follower's
shunt and the dummies have their gates on other nets, so none of them is taken.

Method (design review R26). For each port and terminal set: nodal analysis over the extracted
resistors alone, the port held at 0 V and the current I/N driven into the terminal node of each of
the N fingers (a node shared by k fingers takes k I/N). The effective resistance is the mean finger
node voltage over I, which equals the power dissipated in the wiring over I^2 (both are printed as
a check). s1 has no port: from M1's drains to M2's sources it is the same power over I^2 with I/N1
driven into each M1 drain and I/N2 drawn from each M2 source.

Prints g_to_m1_gates_ohm, vss_to_m1_sources_ohm, d_to_m2_drains_ohm, s1_m1_drains_to_m2_sources_ohm,
the finger counts, the resistor count and the method. A missing or garbled netlist, no finger found,
or a finger with no resistive path to its port exits 1 with one line on stderr.
"""

import argparse
import re
import sys

import numpy as np
import scipy.sparse as sp
import scipy.sparse.csgraph as csgraph
import scipy.sparse.linalg as spla

from . import MeasureError
from .cli import print_lines

M1_L = 0.15
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)

METHOD = ("nodal analysis over the extracted R elements of the cell (scipy sparse): the port at 0 V, "
          "I/N into each of the N fingers' terminal nodes; resistance = mean finger-node voltage / I "
          "(= power in the wiring / I^2); s1: I/N1 into each M1 drain, I/N2 out of each M2 source, "
          "power / I^2; fingers: M1 = nfet l 0.15, gate on g, a channel terminal on vss; M2 = l 0.15, "
          "channel terminals on s1 and d")


def number(text):
    """A SPICE number (1.5, 2e3, 4.7k, 10meg); anything else fails."""
    m = NUMBER.match(text.strip())
    if not m:
        raise MeasureError(f"not a number: {text!r}")
    return float(m[1]) * SUFFIX.get((m[2] or "").lower(), 1.0)


def lines_of(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise MeasureError("a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def read_cell(text, cell):
    """(ports, resistors [(a, b, ohm)], devices [(name, nodes, model, params)]) of `.subckt cell`."""
    ports, body, ended = None, [], False
    for line in lines_of(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise MeasureError(f"two .subckt {cell}")
            ports = [w for w in words[2:] if "=" not in w]
        elif ports is not None and not ended:
            if key == ".ends":
                ended = True
            else:
                body.append(words)
    if ports is None:
        raise MeasureError(f"no .subckt {cell}")
    if not ended:
        raise MeasureError(f".subckt {cell} has no .ends")
    resistors, devices = [], []
    for words in body:
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise MeasureError(f"resistor line too short: {' '.join(words)}")
            value = number(words[3].split("=")[-1])
            if not value > 0 or not np.isfinite(value):
                raise MeasureError(f"resistor {words[0]} is {value} ohm")
            resistors.append((words[1], words[2], value))
        elif kind in "XM":
            plain = [w for w in words[1:] if "=" not in w]
            params = {}
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    params[k.lower()] = v
            if len(plain) < 2:
                raise MeasureError(f"device line too short: {' '.join(words)}")
            devices.append((words[0], plain[:-1], plain[-1], params))
    return ports, resistors, devices


def net_of(node):
    """The net a node is a piece of: NET for NET and NET__SUFFIX."""
    return node.split("__", 1)[0]


def fingers(devices, ports):
    """M1's and M2's fingers: lists of (gate, source, drain) nodes, and the s1 net's name."""
    m1 = []
    for name, nodes, model, params in devices:
        if "nfet_01v8" not in model or len(nodes) != 4:
            continue
        try:
            length = number(params.get("l", "nan"))
        except MeasureError:
            raise MeasureError(f"device {name}: l is no number ({params.get('l')})") from None
        if abs(length - M1_L) > 1e-6:
            continue
        d, g, s, _ = nodes
        if net_of(g) != "g":
            continue
        if net_of(s) == "vss":
            m1.append((g, s, d))
        elif net_of(d) == "vss":
            m1.append((g, d, s))
    if not m1:
        raise MeasureError("no finger of M1 found (nfet_01v8, l 0.15, gate on g, a terminal on vss)")
    s1_nets = {net_of(d) for _, _, d in m1}
    if len(s1_nets) != 1:
        raise MeasureError(f"M1's drains lie on more than one net: {sorted(s1_nets)}")
    s1 = s1_nets.pop()
    m2 = []
    for name, nodes, model, params in devices:
        if "nfet_01v8" not in model or len(nodes) != 4 or abs(number(params.get("l", "0")) - M1_L) > 1e-6:
            continue
        d, g, s, _ = nodes
        if net_of(s) == s1 and net_of(d) == "d":
            m2.append((g, s, d))
        elif net_of(d) == s1 and net_of(s) == "d":
            m2.append((g, d, s))
    return m1, m2, s1


def spread_resistance(resistors, into, out_of):
    """Power / I^2 when I enters equally split over the nodes `into` (one entry a finger; repeats add)
    and leaves equally split over `out_of`, through the resistors [(a, b, ohm)] alone.

    With out_of a single port node this is the mean voltage of the `into` entries over I, the port at
    0 V. Returns (resistance, mean-voltage form, power form); the two must agree."""
    if not into or not out_of:
        raise MeasureError("no node to drive or to return the current")
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    for node in list(into) + list(out_of):
        if node not in index:
            raise MeasureError(f"node {node} touches no resistor")
    n = len(index)
    a = np.array([index[r[0]] for r in resistors])
    b = np.array([index[r[1]] for r in resistors])
    g = 1.0 / np.array([r[2] for r in resistors])
    lap = sp.coo_matrix((np.concatenate([g, g, -g, -g]),
                         (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))), shape=(n, n)).tocsr()
    current = np.zeros(n)
    for node in into:
        current[index[node]] += 1.0 / len(into)
    for node in out_of:
        current[index[node]] -= 1.0 / len(out_of)
    # only the part of the wiring that holds the driven nodes: it must be one connected piece
    ncomp, label = csgraph.connected_components(lap, directed=False)
    comp = label[index[out_of[0]]]
    apart = [node for node in list(into) + list(out_of) if label[index[node]] != comp]
    if apart:
        raise MeasureError(f"no resistive path from {out_of[0]} to {apart[0]}")
    keep = np.flatnonzero(label == comp)
    ground = index[out_of[0]]
    keep = keep[keep != ground]
    v = np.zeros(n)
    if keep.size:
        v[keep] = spla.spsolve(lap[keep][:, keep].tocsc(), current[keep])
    mean_form = np.mean([v[index[x]] for x in into]) - np.mean([v[index[x]] for x in out_of])
    power = float(np.sum(g * (v[a] - v[b]) ** 2))
    if not np.isfinite(power) or abs(power - mean_form) > 1e-6 * max(abs(power), 1e-12):
        raise MeasureError(f"the solution does not balance: power {power:.6g}, mean voltage {mean_form:.6g}")
    return power, mean_form, power


def measure(text, cell="slodrive_core"):
    """The figures: {name: value} (ohm and counts)."""
    ports, resistors, devices = read_cell(text, cell)
    for port in ("g", "vss", "d"):
        if port not in ports:
            raise MeasureError(f".subckt {cell} has no port {port}")
    if not resistors:
        raise MeasureError(f".subckt {cell} holds no resistor: not an RC extraction")
    m1, m2, _ = fingers(devices, ports)
    figures = {
        "g_to_m1_gates_ohm": spread_resistance(resistors, [f[0] for f in m1], ["g"])[0],
        "vss_to_m1_sources_ohm": spread_resistance(resistors, [f[1] for f in m1], ["vss"])[0],
    }
    if m2:
        figures["d_to_m2_drains_ohm"] = spread_resistance(resistors, [f[2] for f in m2], ["d"])[0]
        figures["s1_m1_drains_to_m2_sources_ohm"] = spread_resistance(
            resistors, [f[2] for f in m1], [f[1] for f in m2])[0]
    figures["m1_fingers"] = len(m1)
    figures["m2_fingers"] = len(m2)
    figures["resistors"] = len(resistors)
    return figures


def report(path, cell):
    """The printed lines for one netlist."""
    try:
        with open(path, errors="strict") as f:
            text = f.read()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text netlist") from None
    try:
        figures = measure(text, cell)
    except MeasureError as e:
        raise MeasureError(f"{path}: {e}") from None
    lines = [f"{k} = {v:.4g}" if k.endswith("_ohm") else f"{k} = {v}" for k, v in figures.items()]
    return lines + [f"method: {METHOD}"]


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m slodrive.wireres", description=__doc__.splitlines()[0])
    p.add_argument("netlist", help="the RC extraction as signoff writes it (a run's cells.spice)")
    p.add_argument("--cell", default="slodrive_core", help="the extracted cell's .subckt name")
    args = p.parse_args(argv)
    return print_lines("slodrive.wireres", lambda: report(args.netlist, args.cell))


if __name__ == "__main__":
    sys.exit(main())
