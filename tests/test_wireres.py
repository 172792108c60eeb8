"""Tests of slodrive.wireres: hand networks with known answers, finger finding, bad input."""

import pytest

from slodrive import MeasureError, wireres

NFET = "sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15"


def cell(body):
    return ".subckt slodrive_core rfin g vb vbf d rfout vdd iref vss\n" + body + "\n.ends\n"


def test_ladder_with_fingers_at_its_taps():
    # g -R1- a -R2- b -R3- c, one finger at each tap, I/3 into each:
    # v(a) = R1 I, v(b) = v(a) + R2 2I/3, v(c) = v(b) + R3 I/3
    for r1, r2, r3, want in ((1, 1, 1, (1 + 5 / 3 + 2) / 3),
                             (1, 2, 3, (1 + 7 / 3 + 10 / 3) / 3),
                             (3, 2, 1, (3 + 13 / 3 + 14 / 3) / 3)):
        res = [("g", "a", r1), ("a", "b", r2), ("b", "c", r3)]
        r, mean_form, power_form = wireres.spread_resistance(res, ["a", "b", "c"], ["g"])
        assert r == pytest.approx(want, rel=1e-9)
        assert mean_form == pytest.approx(power_form, rel=1e-9)


def test_two_fingers_in_parallel():
    # equal current into each: (Ra + Rb) / 4; 1 ohm for 2 + 2 (their parallel value), 1 ohm for 1 + 3
    # (where the parallel value would be 0.75), in both orders
    assert wireres.spread_resistance([("g", "a", 2), ("g", "b", 2)], ["a", "b"], ["g"])[0] == pytest.approx(1.0)
    assert wireres.spread_resistance([("g", "a", 1), ("g", "b", 3)], ["a", "b"], ["g"])[0] == pytest.approx(1.0)
    assert wireres.spread_resistance([("g", "a", 3), ("g", "b", 1)], ["a", "b"], ["g"])[0] == pytest.approx(1.0)


def test_shared_node_takes_both_fingers_current():
    # two fingers on node a, one on b: a gets 2I/3; v(a) = 3 * 2/3, v(b) = 1 * 1/3; mean (2+2+1/3)/3
    r = wireres.spread_resistance([("g", "a", 3), ("g", "b", 1)], ["a", "a", "b"], ["g"])[0]
    assert r == pytest.approx((2 + 2 + 1 / 3) / 3)


def test_between_two_sets():
    # s1: two drains joined by 2 ohm, each 1 ohm from one source: I/2 into each drain, I out of the
    # source node; by symmetry no current in the 2 ohm: power (2 (I/2)^2 1) / I^2 = 0.5
    res = [("x1", "x2", 2), ("x1", "y", 1), ("x2", "y", 1)]
    assert wireres.spread_resistance(res, ["x1", "x2"], ["y"])[0] == pytest.approx(0.5)


def test_cell_read_and_fingers_found():
    body = "\n".join([
        "Rw0 g g__1 1.0",
        "Rw1 g__1 g__2 2",
        "Rw2 vss vss__1 0.5",
        "Rw3 vss__1 vss__2 500m",
        "Rw4 d d__1 1",
        "Rw5 xcas_s1__1 xcas_s1__2 4",
        f"X0 xcas_s1__1 g__1 vss__1 vss__9 {NFET}",    # M1, source on vss
        f"X1 vss__2 g__2 xcas_s1__2 vss__9 {NFET}",    # M1, drawn the other way round
        f"X2 d__1 vcas__1 xcas_s1__1 vss__9 {NFET}",   # M2
        f"X3 vss__1 vss__2 vss__1 vss__9 {NFET}",      # a dummy: gate on vss
        f"X4 rs__1 vbr__1 vss__1 vss__9 {NFET}",       # the replica: gate on vbr
        "X5 xcas_s1__1 g__1 vss__1 vss__9 sky130_fd_pr__nfet_01v8 w=2",
        "+ l=0.5",                                     # another length: not M1
        "X6 g vb vss sky130_fd_pr__res_high_po_5p73 l=3",
    ])
    f = wireres.measure(cell(body))
    assert f["m1_fingers"] == 2 and f["m2_fingers"] == 1 and f["resistors"] == 6
    # g: g__1 at 1 ohm, g__2 at 3 ohm, I/2 each: (1 + 2 1/2 ... ) -> v1 = 1, v2 = 1 + 2/2 = 2: mean 1.5
    assert f["g_to_m1_gates_ohm"] == pytest.approx(1.5)
    # vss: sources vss__1 (0.5) and vss__2 (1.0): v1 = 0.5, v2 = 0.5 + 0.5/2: mean 0.625
    assert f["vss_to_m1_sources_ohm"] == pytest.approx(0.625)
    assert f["d_to_m2_drains_ohm"] == pytest.approx(1.0)
    # s1: I/2 into xcas_s1__1 and __2, I out of xcas_s1__1: I/2 through 4 ohm: power 4/4 = 1
    assert f["s1_m1_drains_to_m2_sources_ohm"] == pytest.approx(1.0)


@pytest.mark.parametrize("body, words", [
    ("Rw0 g g__1 abc", "not a number"),
    ("Rw0 g g__1 -1", "ohm"),
    ("Rw0 g g__1", "too short"),
    ("Rw0 g g__1 1\nRw1 vss vss__1 1", "no finger"),
    (f"Rw0 g g__1 1\nRw1 vss vss__9 1\nX0 xcas_s1__1 g__1 vss__1 vss__1 {NFET}", "touches no resistor"),
    (f"Rw0 g g__1 1\nRw1 vss vss__9 1\nRw2 vss__1 vss__2 1\nX0 xcas_s1__1 g__1 vss__1 vss__1 {NFET}",
     "no resistive path"),
    (f"X0 xcas_s1__1 g__1 vss__1 vss__1 {NFET}", "no resistor"),
])
def test_bad_cells_fail(body, words):
    with pytest.raises(MeasureError, match=words):
        wireres.measure(cell(body))


def test_no_cell_and_no_ends_fail():
    with pytest.raises(MeasureError, match="no .subckt"):
        wireres.measure("* nothing\nR1 a b 1\n")
    with pytest.raises(MeasureError, match="no .ends"):
        wireres.measure(".subckt slodrive_core g vss d\nR1 g a 1\n")


def test_command_line(tmp_path, capsys):
    good = tmp_path / "cells.spice"
    good.write_text("* cells\n" + cell("\n".join([
        "Rw0 g g__1 2", "Rw1 vss vss__1 0.25", "Rw2 d d__1 1", "Rw3 xcas_s1 xcas_s1__1 1",
        f"X0 xcas_s1 g__1 vss__1 vss {NFET}", f"X1 d__1 vcas xcas_s1__1 vss {NFET}"])))
    assert wireres.main([str(good)]) == 0
    out = capsys.readouterr().out
    assert "g_to_m1_gates_ohm = 2\n" in out and "vss_to_m1_sources_ohm = 0.25\n" in out and "method:" in out
    assert wireres.main([str(tmp_path / "missing.spice")]) == 1
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(cell("Rw0 g g__1 1x2"))
    assert wireres.main([str(garbled)]) == 1
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\xff\xfe\x00garbage")
    assert wireres.main([str(binary)]) == 1
    assert "slodrive.wireres" in capsys.readouterr().err
