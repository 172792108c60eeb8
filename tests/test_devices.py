"""devices: the MOS of a deck with their kinds and nets as ngspice names them, and the refusals."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slodrive import MeasureError
from slodrive.compression import kind_peaks
from slodrive.devices import devices_of, kind_of, save_lines

ROOT = Path(__file__).resolve().parent.parent

CELLS = """* two leaves: a cascode of a thin M1 under a 5 V M2, and a bias with a 5 V pfet and a thin nfet
.subckt cas g d vc vss
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XM2 d vc s1 vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
XR1 g vss vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends
.subckt bias vc vdd vss
XP1 vc pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=5
MN1 pg pg vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
C1 vc vss 1p
.ends
"""

DECK = """* a deck: the top level from an include, the cells from elsewhere
.include top.spice
.include /opt/somewhere/models.spice
.include gen.save
Vdd vdd 0 3.3
xdut in out vdd 0 top
.control
xnever a b nothing
.endc
.end
"""

TOP = """.subckt top in out vdd vss
xcore in out vc vss cas
xb vc vdd vss bias
.ends
"""


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "top.spice").write_text(TOP)
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "deck.sp").write_text(DECK)
    return tmp_path


def test_a_known_hierarchy(deck):
    """Ports take their parent's nets, inner nets their instance path, vss at the top is ground; the
    continuation line, the quoted parameters, the kit's resistor, the capacitor, the absolute and .save
    includes and the .control block are all passed over."""
    devs = devices_of([deck / "deck.sp", deck / "cells.spice"])
    got = [(d["path"], d["kind"], d["d"], d["g"], d["s"], d["b"]) for d in devs]
    assert got == [
        ("xdut.xcore.xm1", "thin", "xdut.xcore.s1", "in", "0", "0"),
        ("xdut.xcore.xm2", "5v", "out", "xdut.vc", "xdut.xcore.s1", "0"),
        ("xdut.xb.xp1", "5v", "xdut.vc", "xdut.xb.pg", "vdd", "vdd"),
        ("xdut.xb.mn1", "thin", "xdut.xb.pg", "xdut.xb.pg", "0", "0"),
    ]
    assert save_lines(devs, per_line=3) == [".save v(xdut.xcore.s1) v(in) v(out)",
                                            ".save v(xdut.vc) v(xdut.xb.pg) v(vdd)"]


@pytest.mark.parametrize("model, kind", [("sky130_fd_pr__nfet_01v8", "thin"), ("SKY130_FD_PR__PFET_01V8_HVT", "thin"),
                                         ("sky130_fd_pr__pfet_g5v0d10v5", "5v"), ("sky130_fd_pr__nfet_03v3_nvt", "3v3"),
                                         ("sky130_fd_pr__cap_mim_m3_1", None), ("slodrive_coil", None)])
def test_kinds(model, kind):
    assert kind_of(model) == kind


@pytest.mark.parametrize("change, message", [
    (("xb vc vdd vss bias", "xb vc vdd vss biass"), "not defined"),
    (("xb vc vdd vss bias", "xb vc vdd bias"), "has 3 ports"),
    (("xcore in out vc vss cas", "xcore in out vc vss cas\nxq a b c sky130_fd_pr__nfet_20v0 L=1 W=1"), "has no kind"),
    (("xcore in out vc vss cas", "xcore in out vc vss cas\nxq a b c sky130_fd_pr__nfet_01v8 L=1 W=1"), "3 nets"),
    ((".ends", ""), "no .ends|inside .subckt"),
])
def test_a_garbled_netlist_fails(deck, change, message):
    (deck / "top.spice").write_text(TOP.replace(*change))
    with pytest.raises(MeasureError, match=message):
        devices_of([deck / "deck.sp", deck / "cells.spice"])


def test_a_subcircuit_defined_twice_differently_fails(deck):
    (deck / "more.spice").write_text(CELLS.replace("W=10 nf=1", "W=20 nf=2"))
    with pytest.raises(MeasureError, match="defined twice"):
        devices_of([deck / "deck.sp", deck / "cells.spice", deck / "more.spice"])


def test_a_missing_include_or_netlist_fails(deck):
    (deck / "top.spice").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        devices_of([deck / "deck.sp", deck / "cells.spice"])
    with pytest.raises(MeasureError, match="cannot read"):
        devices_of([deck / "nothere.sp"])


def test_the_command_writes_saves_and_table_and_refuses_a_kind_not_allowed(deck):
    out = deck / "out.save"
    run = [sys.executable, "-m", "slodrive.devices", "saves", str(deck / "deck.sp"), str(deck / "cells.spice"),
           "-o", str(out), "--table", str(deck / "out.tsv")]
    r = subprocess.run(run, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "4 MOS (2 5v, 2 thin), 6 nets" in r.stdout
    assert out.read_text().splitlines()[2] == ".save v(xdut.xcore.s1) v(in) v(out) v(xdut.vc) v(xdut.xb.pg) v(vdd)"
    assert len((deck / "out.tsv").read_text().splitlines()) == 6
    out.unlink()
    r = subprocess.run(run + ["--kinds", "thin"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "5v device, not one of thin" in r.stderr and not out.exists()


def test_the_products_compress_deck(deck):
    """The product's compress deck on its leaf netlists (make netlist): M1 and M2 on the nets that the
    post's vmax_v reads, the follower's natives of kind 3v3."""
    netlists = [ROOT / "build" / "netlist" / f"slodrive_{c}.spice"
                for c in ("cascode", "bias", "mimnet", "lmatch_in", "lmatch_out", "coil")]
    devs = {d["path"]: d for d in devices_of([ROOT / "benches" / "compress.sp", *netlists])}
    m1, m2 = devs["xcore.xcas.xm1"], devs["xcore.xcas.xm2"]
    assert (m1["d"], m1["g"], m1["s"]) == ("xcore.xcas.s1", "g", "0")
    assert (m2["d"], m2["g"], m2["s"]) == ("d", "xcore.vcas", "xcore.xcas.s1")
    assert devs["xcore.xbias.xmf"]["kind"] == "3v3" and devs["xcore.xbias.xmf"]["s"] == "vb"


def two_devices(thin, five):
    """Vectors of one thin and one 5 V device, each with its own nets, and their rows."""
    devs = [dict(path="a", model="m", kind="thin", d="ad", g="ag", s="as", b="0"),
            dict(path="b", model="m", kind="5v", d="bd", g="bg", s="0", b="0")]
    n = 10
    vec = {f"v({k})": np.full(n, 0.2) for k in ("ad", "ag", "as")}
    vec.update({f"v({k})": np.zeros(n) for k in ("bd", "bg")})
    for node, value in thin.items():
        vec[f"v(a{node})"][4] = value
    for node, value in five.items():
        vec[f"v(b{node})"][6] = value
    return vec, devs, n


@pytest.mark.parametrize("which", ["d", "g"])
@pytest.mark.parametrize("sign", [1, -1])
def test_kind_peaks_judge_each_kind_on_its_own_devices(which, sign):
    """A thin device at 1.5 V beside a 5 V one at 4.0 V, and the other way round: each figure is its own
    kind's, in either sign, from Vds or Vgs (the thin device's other nets at 0.2 V, the 5 V one's at 0)."""
    vec, devs, n = two_devices({which: 0.2 + 1.5 * sign}, {which: 4.0 * sign})
    peaks = kind_peaks(vec, devs, [np.ones(n, bool)], "test")
    assert peaks["thin"][0] == pytest.approx(1.5) and peaks["5v"][0] == pytest.approx(4.0)
    vec, devs, n = two_devices({which: 0.2 + 4.0 * sign}, {which: 1.5 * sign})
    peaks = kind_peaks(vec, devs, [np.ones(n, bool)], "test")
    assert peaks["thin"][0] == pytest.approx(4.0) and peaks["5v"][0] == pytest.approx(1.5)


def test_kind_peaks_over_windows_and_vgd():
    """Each window its own greatest: a gate 1.0 V below its drain and source (both at 0.2 V) in the
    first window only."""
    vec, devs, n = two_devices({"g": -0.8}, {})
    first, second = np.arange(n) < 5, np.arange(n) >= 5
    peaks = kind_peaks(vec, devs, [first, second], "test")
    assert peaks["thin"] == [pytest.approx(1.0), pytest.approx(0.0)]


def test_kind_peaks_refuse_a_missing_net_another_kind_or_no_device():
    vec, devs, n = two_devices({}, {})
    del vec["v(bg)"]
    with pytest.raises(MeasureError, match="'bg' missing"):
        kind_peaks(vec, devs, [np.ones(n, bool)], "test")
    vec, devs, n = two_devices({}, {})
    devs[1]["kind"] = "3v3"
    with pytest.raises(MeasureError, match="neither a thin nor a 5 V"):
        kind_peaks(vec, devs, [np.ones(n, bool)], "test")
    with pytest.raises(MeasureError, match="no MOS"):
        kind_peaks(vec, [], [np.ones(n, bool)], "test")


def test_a_kind_with_no_device_gives_no_figure():
    vec, devs, n = two_devices({}, {})
    peaks = kind_peaks(vec, devs[:1], [np.ones(n, bool)], "test")
    assert list(peaks) == ["thin"]
