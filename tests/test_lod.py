"""Tests of slodrive.lod: the parts list, the split and annotation of the netlist, bad input."""

import pytest

from slodrive import MeasureError, lod

NETLIST = """* test
.subckt slodrive_cascode g vb d vcas vss
XM2 d vcas s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=480 nf=240 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1 s1 g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=240 nf=120 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
.subckt slodrive_bias vbr rs vss
XMR rs vbr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=6 sa=0 sb=0 sd=0 mult=1 m=1
.ends
"""

LOD = """# LAYOUTNAME SCHEMATIC_DEVICE nf sa sb sd
m1a M1 60 0.31 0.52 0.33
m1b M1 60 0.52 0.31 0.33
xmr MR 6 0.31 0.31 0.33
"""


def test_read_lod():
    parts = lod.read_lod(LOD)
    assert [p["layout"] for p in parts] == ["m1a", "m1b", "xmr"]
    assert parts[0] == {"layout": "m1a", "device": "M1", "nf": 60, "sa": 0.31, "sb": 0.52, "sd": 0.33}


@pytest.mark.parametrize("text, words", [
    ("", "no part"),
    ("# only a header\n", "no part"),
    ("m1a M1 60 0.31 0.31\n", "5 fields"),
    ("m1a M1 sixty 0.31 0.31 0.33\n", "whole number"),
    ("m1a M1 60 0.31 x 0.33\n", "whole number"),
    ("m1a M1 60 0 0.31 0.33\n", "out of range"),
    ("m1a M1 60 0.31 0.31 -1\n", "out of range"),
    ("m1a M1 60 0.31 0.31 0\n", "sd 0"),
    ("m1a M1 60 0.31 0.31 0.33\nm1a M1 60 0.31 0.31 0.33\n", "twice"),
])
def test_read_lod_refuses(text, words):
    with pytest.raises(MeasureError, match=words):
        lod.read_lod(text)


def test_annotate_splits_as_drawn():
    text, notes = lod.annotate(NETLIST, lod.read_lod(LOD))
    lines = text.splitlines()
    m1 = [l for l in lines if l.startswith("XM1")]
    assert [l.split()[0] for l in m1] == ["XM1_m1a", "XM1_m1b"]
    # each part on M1's nodes, half the width and fingers, its own sa and sb (not swapped)
    assert all(l.split()[1:5] == ["s1", "g", "vss", "vss"] for l in m1)
    assert " W=120 " in m1[0] and " nf=60 " in m1[0] and " sa=0.31 sb=0.52 sd=0.33 " in m1[0]
    assert " sa=0.52 sb=0.31 sd=0.33 " in m1[1]
    # the expressions in quotes are kept, the continuation joined
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in m1[0] and "nrd='0.29 / W'" in m1[0]
    assert not any(l.startswith("+ nrd") and "XM1" in l for l in lines)
    # MR one part, M2 not listed: left as it was
    assert [l for l in lines if l.startswith("XMR")][0].startswith("XMR_xmr rs vbr vss vss")
    assert "XM2 d vcas s1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=480 nf=240" in text
    assert "+ nrd='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1" in text   # M2's continuation stays
    assert text.count(".ends") == 2
    assert "equivalent sa 5.62" in notes[0]


def test_annotate_plain_writes_no_stress():
    text, _ = lod.annotate(NETLIST, lod.read_lod(LOD), plain=True)
    m1 = [l for l in text.splitlines() if l.startswith("XM1_")]
    assert len(m1) == 2 and all(" sa=0 sb=0 sd=0 " in l and " nf=60 " in l for l in m1)


def test_annotate_refuses():
    with pytest.raises(MeasureError, match="drawn parts 60"):
        lod.annotate(NETLIST, lod.read_lod("m1a M1 60 0.31 0.31 0.33\n"))
    with pytest.raises(MeasureError, match="found 0 times"):
        lod.annotate(NETLIST, lod.read_lod("mx MX 6 0.31 0.31 0.33\n"))
    with pytest.raises(MeasureError, match="found 2 times"):
        lod.annotate(NETLIST + NETLIST, lod.read_lod(LOD))


def test_equivalent_sa():
    # one finger: sa itself; many fingers: BSIM4's average, the review's 5.6 um for 60 and 0.95 for 6
    assert lod.equivalent_sa(1, 0.31, 0.33, 0.15) == pytest.approx(0.31)
    assert lod.equivalent_sa(60, 0.31, 0.33, 0.15) == pytest.approx(5.617, abs=0.001)
    assert lod.equivalent_sa(6, 0.31, 0.33, 0.15) == pytest.approx(0.953, abs=0.001)


def test_table_and_command_line(tmp_path, capsys):
    plain = tmp_path / "plain.log"
    plain.write_text("core tt: idd_ma=16.0, vb_v=0.6\ncore ss_hot: idd_ma=15.0, vb_v=0.62\n")
    annotated = tmp_path / "annotated.log"
    annotated.write_text("core tt: idd_ma=17.0, vb_v=0.6\ncore ss_hot: idd_ma=16.5, vb_v=0.62\n")
    assert lod.main(["table", str(plain), str(annotated), "core"]) == 0
    out = capsys.readouterr().out
    assert "+1 (+6.25 %)" in out and "+1.5 (+10 %)" in out
    assert lod.main(["table", str(plain), str(tmp_path / "none.log"), "core"]) == 1
    (tmp_path / "lod.txt").write_text(LOD)
    (tmp_path / "net.spice").write_text(NETLIST)
    assert lod.main(["annotate", str(tmp_path / "lod.txt"), str(tmp_path / "net.spice"), str(tmp_path / "out.spice")]) == 0
    assert "XM1_m1b" in (tmp_path / "out.spice").read_text()
    (tmp_path / "bad.txt").write_text("m1a M1 60 0.31\n")
    assert lod.main(["annotate", str(tmp_path / "bad.txt"), str(tmp_path / "net.spice"), str(tmp_path / "o2.spice")]) == 1
    assert not (tmp_path / "o2.spice").exists()
    assert lod.main(["annotate", str(tmp_path / "missing.txt"), str(tmp_path / "net.spice"), str(tmp_path / "o3.spice")]) == 1
    assert "slodrive.lod" in capsys.readouterr().err


def test_check_of_the_sweep():
    core = {"kind": "analog", "kit": "sky130", "library": {"cells": ["c"], "schematic": "a"},
            "cell": [{"name": "c"}], "corner": [{"name": "tt"}], "bench": [{"name": "core", "deck": "d"}]}
    same = dict(core, library={"cells": ["c"], "schematic": "b"})
    assert lod.differences(same, core, "core") == []
    assert lod.differences(dict(same, corner=[{"name": "ss"}]), core, "core") == ["corner"]
    assert lod.differences(dict(same, bench=[{"name": "core", "deck": "e"}]), core, "core") == ["[[bench]] core"]


def test_instance_name_as_xschem_writes_it():
    text, _ = lod.annotate(NETLIST, lod.read_lod("m1a XM1 60 0.31 0.31 0.33\nm1b XM1 60 0.31 0.31 0.33\n"))
    assert [l.split()[0] for l in text.splitlines() if l.startswith("XM1")] == ["XM1_m1a", "XM1_m1b"]
