"""The staircase study's comparison: pairing, tolerance both ways, and inputs that must fail."""

import pytest

from slodrive import MeasureError
from slodrive.staircase import compare, main

FULL = """compress tt: op1db_dbm=8.5, ip1db_dbm=-6.8, pae_pct=20.5, gain_ss_db=16.3, vmax_v=1.72
compress ff_cold iref=120u: op1db_dbm=9.8, ip1db_dbm=-7.0, pae_pct=22.7, gain_ss_db=17.9, vmax_v=1.89
"""


def short(op1_tt=8.52, vmax_ff=1.892):
    return (f"compress_stair tt first_dbm=-20 nsteps=24 ts=12e-9: op1db_dbm={op1_tt}, ip1db_dbm=-6.8, "
            "pae_pct=20.5, gain_ss_db=16.3, vmax_v=1.72\n"
            "compress_stair ff_cold first_dbm=-20 iref=120u nsteps=24 ts=12e-9: op1db_dbm=9.8, "
            f"ip1db_dbm=-7.0, pae_pct=22.7, gain_ss_db=17.9, vmax_v={vmax_ff}\n")


def test_equal_runs_pair_by_corner_and_other_parameters():
    ok, text = compare(short(), FULL, "compress")
    assert ok
    assert "tt " in text and "ff_cold iref=120u" in text
    assert "10 of 10 figures equal" in text
    assert "short - long +0.0200" in text


def test_a_move_past_tolerance_fails_either_way():
    for op1 in (8.5 + 0.11, 8.5 - 0.11):
        ok, text = compare(short(op1_tt=op1), FULL, "compress")
        assert not ok and "1 MOVED" in text
    ok, _ = compare(short(vmax_ff=1.89 + 0.02), FULL, "compress")
    assert not ok
    ok, _ = compare(short(vmax_ff=1.89 - 0.005), FULL, "compress")
    assert ok


def test_inputs_that_cannot_be_judged_fail(tmp_path):
    with pytest.raises(MeasureError):
        compare(short(), FULL.splitlines()[0], "compress")          # no full run at ff_cold iref=120u
    with pytest.raises(MeasureError):
        compare("nothing here\n", FULL, "compress")
    with pytest.raises(MeasureError):
        compare(short().replace("vmax_v=1.72", "vmax_x=1.72"), FULL, "compress")
    with pytest.raises(MeasureError):
        compare(short().replace("op1db_dbm=8.52", "op1db_dbm=garbled"), FULL, "compress")
    assert main(["compare", str(tmp_path / "missing.log"), str(tmp_path / "missing.log")]) == 1
    assert main(["compare"]) == 1


def test_report_prints_a_move_without_judging_it_and_the_cli_reads_files(tmp_path, capsys):
    a, b = tmp_path / "short.log", tmp_path / "long.log"
    a.write_text(short(op1_tt=8.9))
    b.write_text(FULL)
    assert main(["compare", str(a), str(b), "--bench", "compress"]) == 1
    assert main(["compare", str(a), str(b), "--bench", "compress", "--report"]) == 0
    assert "MOVED" in capsys.readouterr().out
    b.write_text(FULL.replace("compress ", "compress_stair "))
    assert main(["compare", str(a), str(b)]) == 1
    assert main(["compare", str(a), str(b), "--bench", "compress", "--report"]) == 1   # no such runs
