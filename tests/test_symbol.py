"""The whole amplifier's symbol xschem/slodrive.sym: an instance netlists to `slodrive`, each pin on its
own net, and brings the SPICE level that defines every subcircuit below it.

tests/cases/slodrive_symbol.sch wires each pin of one instance to a net named after the pin (n_rfin,
...). xschem must be installed (the test fails without it), and `make netlist` must have written
build/netlist/slodrive.spice, the file that the symbol includes.
"""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHEET = os.path.join(ROOT, "tests", "cases", "slodrive_symbol.sch")
PORTS = ["rfin", "rfout", "vdd", "iref", "vss"]
KIT = "sky130_fd_pr__"


def netlist(sheet, folder):
    """Netlist `sheet` with xschem and the project's xschemrc into `folder`; return the text."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed: the symbol cannot be checked"
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"), exist_ok=True)
    env = dict(os.environ, HOME=home)
    run = subprocess.run([xschem, "-n", "-s", "-q", "-x", "--rcfile", os.path.join(ROOT, "xschemrc"),
                          "--tcl", "set undo_type memory", "-o", folder, sheet],
                         cwd=folder, env=env, capture_output=True, text=True, timeout=60)
    out = os.path.join(folder, os.path.splitext(os.path.basename(sheet))[0] + ".spice")
    assert run.returncode == 0 and os.path.isfile(out), f"xschem failed: {run.stdout}{run.stderr}"
    with open(out) as f:
        return f.read()


def subckt_ports(text, name):
    """Port list of `.subckt name ...` in text (parameters left out); None if it is not there."""
    for line in text.splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == name:
            return [p for p in w[2:] if "=" not in p]
    return None


def pin_map(text):
    """{port: net} of the one instance of `slodrive` in the netlist, by the .subckt's port order;
    also the file that the netlist includes for it."""
    inst = [ln.split() for ln in text.splitlines() if ln.split() and ln.split()[-1] == "slodrive"]
    assert len(inst) == 1, f"expected one instance of slodrive, found {len(inst)}"
    inc = re.findall(r"^\.include\s+(\S+)", text, re.M)
    assert len(inc) == 1, f"expected one .include of the amplifier's SPICE level, found {inc}"
    assert os.path.isfile(inc[0]), f"the symbol includes {inc[0]}, which does not exist: run make netlist"
    with open(inc[0]) as f:
        level = f.read()
    ports = subckt_ports(level, "slodrive")
    assert ports == PORTS, f"{inc[0]}: .subckt slodrive ports {ports}"
    nets = inst[0][1:-1]
    assert len(nets) == len(ports), f"instance has {len(nets)} nets for {len(ports)} ports"
    return dict(zip(ports, nets)), level


def undefined_subckts(level):
    """Subcircuits instantiated in the SPICE level but defined neither there nor in the kit."""
    defined = {ln.split()[1].lower() for ln in level.splitlines()
               if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    joined = re.sub(r"\n\+", " ", level)                   # continuation lines
    used = set()
    for ln in joined.splitlines():
        w = [t for t in re.sub(r"'[^']*'", "", ln).split() if "=" not in t]   # no parameters
        if w and w[0][0] in "xX" and len(w) > 2:
            used.add(w[-1].lower())
    return sorted(u for u in used if u not in defined and not u.startswith(KIT))


def test_instance_netlists_to_slodrive_with_each_pin_on_its_net(tmp_path):
    pins, level = pin_map(netlist(SHEET, str(tmp_path)))
    assert pins == {p: f"n_{p}" for p in PORTS}
    assert undefined_subckts(level) == []
    assert {"slodrive_core", "slodrive_cascode", "slodrive_bias", "slodrive_mimnet",
            "slodrive_lmatch_in", "slodrive_lmatch_out", "slodrive_coil"} <= {
        ln.split()[1] for ln in level.splitlines() if ln.startswith(".subckt")}


def test_a_sheet_with_two_pins_swapped_is_caught(tmp_path):
    """The same sheet with vdd's and vss's wires swapped: the check must see it."""
    with open(SHEET) as f:
        text = f.read()
    swapped = text.replace("lab=n_vdd", "lab=TMP").replace("lab=n_vss", "lab=n_vdd").replace("lab=TMP", "lab=n_vss")
    sheet = tmp_path / "swapped.sch"
    sheet.write_text(swapped)
    pins, _ = pin_map(netlist(str(sheet), str(tmp_path)))
    assert pins["vdd"] == "n_vss" and pins["vss"] == "n_vdd"
    assert pins != {p: f"n_{p}" for p in PORTS}


def test_a_subcircuit_missing_from_the_level_is_caught():
    level = ".subckt slodrive rfin rfout vdd iref vss\nxcore a b c d e f g h i slodrive_core\n.ends\n"
    assert undefined_subckts(level) == ["slodrive_core"]
