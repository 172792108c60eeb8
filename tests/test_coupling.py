"""slodrive.coupling: the capacitance between two nets of Magic's C-only extraction."""

import pytest

from slodrive import MeasureError
from slodrive.coupling import between, caps, main, value

NETLIST = """* SPICE3 file created from slodrive_hv_m2.ext - technology: sky130A

C0 s1 d 61.5f
C1 s1 vcas 46.9f
C2 d vss 28.0f
C3 d s1 0.02p
X0 s1 vcas d vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.29 w=10 l=0.5
"""


def test_value_units():
    assert value("61.5f") == pytest.approx(61.5e-15)
    assert value("0.02p") == pytest.approx(20e-15)
    assert value("1.5e-14") == pytest.approx(15e-15)


def test_sum_both_orders_only_the_pair():
    # 61.5 fF (s1 d) + 20 fF (d s1): the d-vss and s1-vcas elements are not counted
    total, n = between(caps(NETLIST.splitlines()), "d", "s1")
    assert total == pytest.approx(81.5e-15) and n == 2
    assert between(caps(NETLIST.splitlines()), "s1", "d")[0] == pytest.approx(81.5e-15)


def test_cli_prints_ff(tmp_path, capsys):
    f = tmp_path / "m2.spice"
    f.write_text(NETLIST)
    assert main([str(f)]) == 0
    assert "cap_d_s1_ff = 81.50" in capsys.readouterr().out


@pytest.mark.parametrize("text", [
    "C0 s1 d\n",                       # no value
    "C0 s1 d 61.5q\n",                 # garbled value
    "X0 s1 g d vss nfet\n",            # no C element
    "C0 s1 vss 3f\nC1 d vss 3f\n",     # no element between d and s1
    "C0 x vss 3f\nC1 s1 vss 3f\n",     # d in no element
])
def test_garbled_fails(tmp_path, text):
    f = tmp_path / "bad.spice"
    f.write_text(text)
    assert main([str(f)]) == 1
    with pytest.raises(MeasureError):
        between(caps(text.splitlines()), "d", "s1")


def test_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.spice")]) == 1
