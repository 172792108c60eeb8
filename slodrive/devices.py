"""The MOS devices of a deck, each with its kind and its nets as the simulator names them.

    python3 -m slodrive.devices saves DECK [CELLS.spice ...] --kinds thin,5v -o FILE.save [--table FILE.tsv]
    python3 -m slodrive.devices table DECK [CELLS.spice ...]

`flatten` reads a deck (its .include files followed, the kit's absolute model paths and the generated
save lists, *.save, left out), the extra cell netlists given, and expands every instance from the top
level down to the kit's devices. Each MOS comes out as one row: its instance path (xcore.xcas.xm1),
its model, its kind and its drain, gate, source and bulk nets as ngspice names them (a port takes the
net of its parent, an inner net is INSTANCE.PATH.NET, ground is 0). The kinds (design review HV1):

    thin   nfet_01v8, pfet_01v8 and their lvt and hvt kin (thin oxide, held to 1.95 V)
    5v     nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt (thick oxide, held to 5.5 V)
    3v3    nfet_03v3_nvt (the product's native follower)

`saves` writes the .save lines of every MOS net that a deck must keep for the device voltages (make
runs it on the variant's decks), and the table beside them; --kinds names the kinds the deck may hold,
so that a device of any other kind fails the build instead of going unjudged. The compress and startup
posts read the run's own netlist (signoff's run.sp and cells.spice) with the same `flatten`, so that
the devices judged are those simulated.

A kit MOS of no known kind, a subcircuit used but never defined, one defined twice with different
bodies, a missing include or an instance with too few nets raises MeasureError.
"""

import argparse
import os
import re
import sys

from . import MeasureError

PREFIX = "sky130_fd_pr__"
KINDS = {
    "nfet_01v8": "thin", "nfet_01v8_lvt": "thin", "pfet_01v8": "thin", "pfet_01v8_lvt": "thin",
    "pfet_01v8_hvt": "thin",
    "nfet_g5v0d10v5": "5v", "pfet_g5v0d10v5": "5v", "nfet_05v0_nvt": "5v",
    "nfet_03v3_nvt": "3v3",
}
GROUND = {"0", "gnd"}
QUOTED = re.compile(r"'[^']*'|\"[^\"]*\"|\{[^}]*\}")


def kind_of(model):
    """The kind of a kit MOS model (thin, 5v, 3v3); None for a kit device that is no MOS; an unknown
    MOS fails."""
    name = model.lower()
    if not name.startswith(PREFIX):
        return None
    base = name[len(PREFIX):]
    if base in KINDS:
        return KINDS[base]
    if "fet" in base:
        raise MeasureError(f"kit MOS {model} has no kind (thin or 5v): add it to slodrive.devices.KINDS")
    return None


def logical_lines(text):
    """The netlist's lines with continuations joined, comments and .control blocks dropped."""
    out, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control or not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|^;|\s\$\s", line)[0].strip()
        if line.startswith("+"):
            if not out:
                raise MeasureError("a continuation line '+' with nothing before it")
            out[-1] += " " + line[1:].strip()
        elif line:
            out.append(line)
    return out


def read_netlist(path, seen=None):
    """Lines of the file at path with its includes expanded in place (see the module's docstring)."""
    seen = set() if seen is None else seen
    real = os.path.realpath(path)
    if real in seen:
        return []
    seen.add(real)
    try:
        with open(path, errors="strict") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot read ({e})") from None
    out = []
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) >= 2:
            name = words[1].strip("'\"")
            if os.path.isabs(name) or name.endswith(".save"):
                continue   # the kit's models, read by name; a generated save list holds no device
            out += read_netlist(os.path.join(os.path.dirname(path), name), seen)
        elif words[0].lower() == ".lib":
            continue
        else:
            out.append(line)
    return out


def parse(lines, where="netlist"):
    """Return (subckts {name: (ports, body lines)}, top-level lines)."""
    subckts, top, current = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MeasureError(f"{where}: .subckt {words[1]} inside .subckt {current[0]}")
            if len(words) < 2:
                raise MeasureError(f"{where}: a .subckt line with no name")
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise MeasureError(f"{where}: .ends with no .subckt")
            name, ports, body = current
            if name in subckts and subckts[name] != (ports, body):
                raise MeasureError(f"{where}: subcircuit {name} defined twice, differently")
            subckts[name] = (ports, body)
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasureError(f"{where}: .subckt {current[0]} has no .ends")
    return subckts, top


def instance_words(line):
    """(instance name, nets, model or subcircuit name) of an X or M line."""
    words = QUOTED.sub("", line).split()
    plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
    if not plain:
        raise MeasureError(f"instance with nothing after its name: {line}")
    return words[0].lower(), [w.lower() for w in plain[:-1]], plain[-1].lower()


def flatten(subckts, top, where="netlist"):
    """Every MOS below the top level: dicts with path, model, kind, d, g, s, b (ngspice's net names)."""
    found = []

    def walk(lines, prefix, nets, stack):
        def net(n):
            if n in GROUND:
                return "0"
            return nets.get(n, prefix + n)

        for line in lines:
            letter = line[0].lower()
            if letter not in "xm":
                continue
            name, pins, target = instance_words(line)
            path = prefix + name
            kind = kind_of(target)
            if kind is not None:
                if len(pins) != 4:
                    raise MeasureError(f"{where}: MOS {path} has {len(pins)} nets, not d g s b")
                d, g, s, b = (net(p) for p in pins)
                found.append(dict(path=path, model=target, kind=kind, d=d, g=g, s=s, b=b))
            elif letter == "m":
                raise MeasureError(f"{where}: MOS {path} of model {target}, which is no kit MOS")
            elif target.startswith(PREFIX):
                continue   # a kit resistor, capacitor or diode
            elif target in subckts:
                if target in stack:
                    raise MeasureError(f"{where}: subcircuit {target} instantiates itself")
                ports, body = subckts[target]
                if len(pins) != len(ports):
                    raise MeasureError(f"{where}: {path} gives {len(pins)} nets to {target}, "
                                       f"which has {len(ports)} ports")
                inner = {port: net(p) for port, p in zip(ports, pins)}
                walk(body, path + ".", inner, stack + [target])
            else:
                raise MeasureError(f"{where}: {path} instantiates {target}, which is not defined")

    walk(top, "", {}, [])
    return found


def devices_of(paths):
    """The MOS devices of the deck or run netlist paths[0] with the cell netlists paths[1:]."""
    lines = []
    for p in paths:
        lines += read_netlist(p)
    subckts, top = parse(lines, paths[0])
    return flatten(subckts, top, paths[0])


def check_kinds(devices, allowed, where):
    """Every device's kind must be one of allowed; at least one device."""
    if not devices:
        raise MeasureError(f"{where}: no MOS device below the top level")
    bad = [d for d in devices if d["kind"] not in allowed]
    if bad:
        raise MeasureError(f"{where}: {bad[0]['path']} ({bad[0]['model']}) is a {bad[0]['kind']} device, "
                           f"not one of {', '.join(sorted(allowed))}")


def terminal_nets(devices):
    """The drain, gate and source nets of the devices, ground left out, in first-seen order."""
    seen = {}
    for d in devices:
        for n in (d["d"], d["g"], d["s"]):
            if n != "0":
                seen.setdefault(n, None)
    return list(seen)


def save_lines(devices, per_line=8):
    """.save lines for every terminal net."""
    nets = [f"v({n})" for n in terminal_nets(devices)]
    return [".save " + " ".join(nets[i:i + per_line]) for i in range(0, len(nets), per_line)]


def table_lines(devices):
    """The device table: one tab-separated row a MOS."""
    rows = ["path\tmodel\tkind\td\tg\ts\tb"]
    rows += ["\t".join(d[k] for k in ("path", "model", "kind", "d", "g", "s", "b")) for d in devices]
    return rows


def write(path, lines):
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m slodrive.devices", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="command", required=True)
    s = sub.add_parser("saves", help="write the .save lines (and the table) of a deck's MOS nets")
    s.add_argument("files", nargs="+", help="the deck, then the cell netlists it instantiates")
    s.add_argument("-o", "--output", required=True, help="the .save file")
    s.add_argument("--table", help="also write the device table here")
    s.add_argument("--kinds", default="thin,5v", help="the kinds the deck may hold, comma-separated")
    t = sub.add_parser("table", help="print the device table of a deck")
    t.add_argument("files", nargs="+")
    args = p.parse_args(argv)

    def run():
        devices = devices_of(args.files)
        if args.command == "table":
            return table_lines(devices)
        check_kinds(devices, set(args.kinds.split(",")), args.files[0])
        head = f"* Generated by 'python3 -m slodrive.devices saves' from {' '.join(args.files)}: do not edit."
        write(args.output, [head, f"* the drain, gate and source nets of its {len(devices)} MOS devices"]
              + save_lines(devices))
        if args.table:
            write(args.table, [f"# {head[2:]}"] + table_lines(devices))
        counts = {k: sum(d["kind"] == k for d in devices) for k in sorted({d["kind"] for d in devices})}
        return [f"{args.output}: {len(devices)} MOS ("
                + ", ".join(f"{n} {k}" for k, n in counts.items()) + f"), {len(terminal_nets(devices))} nets"]
    # stdlib only (make runs this before the venv exists): one line on stderr and exit 1 on a bad input
    try:
        print("\n".join(run()))
    except (MeasureError, OSError) as e:
        print(f"slodrive.devices: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
