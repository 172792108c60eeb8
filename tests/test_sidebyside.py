"""sidebyside: the figures of two signoff sim runs side by side, and the repeated configuration's check."""

import pytest

from slodrive import MeasureError, sidebyside

C_LOG = """zbias tt: zmax_ohm=11.86, zmin_ohm=6.7806, z20meg_ohm=11.86
zbias ss_hot: zmax_ohm=18.6, zmin_ohm=7, z20meg_ohm=18.6
row zbias, met on the schematic: 18.6 ohm (at most 25) at ss_hot
"""
RC_LOG = C_LOG.replace("11.86", "23.72").replace("18.6,", "20.46,")


def test_figures_reads_the_bench_lines_only():
    found = sidebyside.figures(C_LOG, "zbias")
    assert found[("tt", "zmax_ohm")] == 11.86
    assert found[("ss_hot", "zmin_ohm")] == 7.0
    assert len(found) == 6
    assert sidebyside.figures(C_LOG, "sparam") == {}


def test_moved_in_percent_except_decibels():
    assert sidebyside.moved("zmax_ohm", 10.0, 12.0) == "+2 (+20 %)"
    assert sidebyside.moved("s21_min_db", 16.0, 15.5) == "-0.5"
    assert sidebyside.moved("op1db_dbm", 8.0, 8.25) == "+0.25"


def test_table_known_answer():
    rows = sidebyside.table(sidebyside.figures(C_LOG, "zbias"), sidebyside.figures(RC_LOG, "zbias"), "zbias")
    assert rows[0] == ("zbias", "tt", "zmax_ohm", "11.86", "23.72", "+11.86 (+100 %)")
    assert rows[3][3:] == ("18.6", "20.46", "+1.86 (+10 %)")


def test_table_fails_on_a_void_run_or_a_lost_figure():
    c = sidebyside.figures(C_LOG, "zbias")
    with pytest.raises(MeasureError):
        sidebyside.table(c, {}, "zbias")
    with pytest.raises(MeasureError):
        sidebyside.table(c, {k: v for k, v in c.items() if k != ("tt", "zmin_ohm")}, "zbias")


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    (tmp_path / "c.zbias.log").write_text(C_LOG)
    assert sidebyside.main(["table", str(tmp_path), "zbias"]) == 1
    assert "rc.zbias.log" in capsys.readouterr().err


def test_differences_ignore_parasitics_only():
    cell = {"name": "core", "layout": "a.gds", "parasitics": "c"}
    bench = {"name": "zbias", "deck": "benches/zbias.sp"}
    signoff = {"library": {"cells": ["core"]}, "cell": [cell], "bench": [bench, {"name": "loop"}]}
    sweep = {"library": {"cells": ["core"]}, "cell": [cell | {"parasitics": "rc"}], "bench": [bench]}
    assert sidebyside.differences(sweep, signoff, "core", ["zbias"]) == []
    sweep["bench"] = [bench | {"post": "python3 -m slodrive.post zbias"}]
    sweep["cell"] = [cell | {"layout": "b.gds"}]
    assert sidebyside.differences(sweep, signoff, "core", ["zbias"]) == ["[[cell]] core (other than parasitics)",
                                                                          "[[bench]] zbias"]


def test_figures_of_runs_with_parameters():
    from slodrive.sidebyside import figures
    text = ("compress_short tt first_dbm=-18.0 nsteps=18.0: op1db_dbm=4.4448, ip1db_dbm=-7.8997\n"
            "compress_short ss_hot first_dbm=-18.0 nsteps=18.0: op1db_dbm=1.0191, ip1db_dbm=-9.3762\n")
    found = figures(text, "compress_short")
    assert found[("tt first_dbm=-18.0 nsteps=18.0", "op1db_dbm")] == 4.4448
    assert found[("ss_hot first_dbm=-18.0 nsteps=18.0", "ip1db_dbm")] == -9.3762
