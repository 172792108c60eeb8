"""merge: equal MOS fingers become one nf device with summed w and junctions; bad input fails."""

import pytest

from slodrive import MeasureError
from slodrive.merge import main, merge, number

NFET = "sky130_fd_pr__nfet_01v8"
# four fingers of 2 um, Magic's alternating orientation; the source side (vss) is larger
FOUR = f"""* cell, extracted by Magic
.subckt cell d g vss
X0 d g vss vss {NFET} ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15
X1 vss g d vss {NFET} ad=0.5 pd=2.5 as=0.3 ps=2.3 w=2 l=0.15
X2 d g vss vss {NFET} ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15
X3 vss g d vss {NFET} ad=0.5 pd=2.5 as=0.3 ps=2.3 w=2 l=0.15
C0 d vss 1.5e-15
X4 d vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if "fet" in line]


def params(fields):
    return dict(p.split("=") for p in fields[6:])


def test_four_alternating_fingers_become_one_device():
    text, groups, fingers = merge(FOUR)
    assert (groups, fingers) == (1, 4)
    [dev] = devices(text)
    assert dev[:6] == ["X0", "d", "g", "vss", "vss", NFET]
    p = params(dev)
    assert p["w"] == "8" and p["nf"] == "4" and p["l"] == "0.15" and "m" not in p
    # the drain's areas stay on d and the source's on vss in both orientations
    assert float(p["ad"]) == pytest.approx(1.2) and float(p["as"]) == pytest.approx(2.0)
    assert float(p["pd"]) == pytest.approx(9.2) and float(p["ps"]) == pytest.approx(10.0)


def test_other_lines_stay_as_written_and_in_place():
    text, _, _ = merge(FOUR)
    lines = text.splitlines()
    assert lines[0] == "* cell, extracted by Magic" and lines[-1] == ".ends cell"
    assert lines[2].startswith("X0 ") and lines[3:5] == ["C0 d vss 1.5e-15",
                                                         "X4 d vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30"]


def test_first_finger_source_first_sets_the_orientation():
    text, _, _ = merge(FOUR.replace("X0 d g vss vss", "X9 vss g d vss").replace(
        "ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15\nX1", "ad=0.5 pd=2.5 as=0.3 ps=2.3 w=2 l=0.15\nX1", 1))
    [dev] = devices(text)
    assert dev[:4] == ["X9", "vss", "g", "d"]
    p = params(dev)
    assert float(p["ad"]) == pytest.approx(2.0) and float(p["as"]) == pytest.approx(1.2)


@pytest.mark.parametrize("odd", [
    f"X5 d g vss vss {NFET} ad=0.3 pd=2.3 as=0.5 ps=2.5 w=1 l=0.15",     # another w
    f"X5 d g vss vss {NFET} ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.3",      # another l
    f"X5 d vb vss vss {NFET} ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15",    # another gate
    f"X5 d g s1 vss {NFET} ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15",      # another source
    "X5 d g vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.3 as=0.5 ps=2.5 w=2 l=0.15",  # another model
])
def test_groups_that_differ_stay_apart(odd):
    text, groups, fingers = merge(FOUR.replace(".ends", odd + "\n.ends"))
    assert (groups, fingers) == (2, 5)
    first, second = devices(text)
    assert params(first)["nf"] == "4" and params(second)["nf"] == "1" and second[0] == "X5"


def test_suffixes_and_continuations():
    assert number("1.0299k") == pytest.approx(1029.9) and number("2u") == pytest.approx(2e-6)
    assert number("3meg") == 3e6
    text, _, _ = merge(FOUR.replace("as=0.5 ps=2.5 w=2 l=0.15\nX1", "as=0.5k ps=2.5\n+ w=2 l=0.15\nX1", 1))
    assert float(params(devices(text)[0])["as"]) == pytest.approx(500 + 1.5)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("* nothing\n\n", "empty"),
    (FOUR.replace(".subckt cell d g vss\n", ""), "no .subckt"),
    (".subckt cell a b\nC0 a b 1e-15\n.ends\n", "no MOS"),
    (FOUR.replace("X1 vss g d vss", "X1 vss g d"), "four nets"),                 # garbled device
    (FOUR.replace("ad=0.5 pd=2.5 as=0.3", "ad=0.5 pd=2.5 as=0.3 m=2", 1), "parameter m"),
    (FOUR.replace("ad=0.5 pd=2.5 as=0.3", "ad=0.5 pd=2.5 as=0.3 nf=2", 1), "parameter nf"),
    (FOUR.replace("ad=0.5 pd=2.5 ", "", 1), "no ad"),
    (FOUR.replace("w=2 l=0.15\nX2", "w=two l=0.15\nX2"), "no number"),
    (FOUR.replace("C0 d vss", "L0 d vss"), "no known kind"),
    (FOUR.replace("C0 d vss 1.5e-15", ".include other.spice"), "no known kind"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        merge(text)


def test_main_writes_the_file_and_fails_on_a_missing_one(tmp_path, capsys):
    src, out = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(FOUR)
    assert main([str(src), str(out)]) == 0
    assert "4 fingers in 1 devices" in out.read_text() and "nf=4" in out.read_text()
    assert main([str(tmp_path / "none.spice"), str(out)]) == 1
    assert "none.spice" in capsys.readouterr().err
