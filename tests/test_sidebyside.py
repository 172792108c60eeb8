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


# Two named runs judged against rows: the fingers' and the merged netlist's figures
CONFIG = '''[[spec]]
name = "s21"
figure = "sparam.s21_min_db"
min = 9
[[spec]]
name = "k"
figure = "sparam.k_min"
min = 1
[[spec]]
name = "s21_hot"
figure = "sparam.s21_min_db"
min = 12
corners = ["ss_hot"]
[[spec]]
name = "s21_iref"
figure = "sparam.s21_min_db"
min = 9
at = {iref = ["120u"]}
'''
FINGERS = "sparam tt: s21_min_db=16.1, k_min=1.5\nsparam ss_hot: s21_min_db=12.3, k_min=1.02\n"


def named_runs(tmp_path, merged):
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "fingers.sparam.log").write_text(FINGERS)
    (tmp_path / "merged.sparam.log").write_text(merged)
    return ["table", str(tmp_path), "sparam", "--runs", "fingers,merged", "--names", "Magic,merged",
            "--config", str(tmp_path / "c.toml")]


def test_named_runs_with_rows_met_on_both(tmp_path, capsys):
    args = named_runs(tmp_path, FINGERS.replace("16.1", "16.06").replace("1.02", "1.01"))
    assert sidebyside.main(args) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].split()[:6] == ["bench", "corner", "figure", "Magic", "merged", "moved"]
    tt = next(line for line in out if line.startswith("sparam  tt      s21_min_db"))
    assert "16.1" in tt and "16.06" in tt and "-0.04" in tt and "s21 >= 9: met" in tt and "s21_hot" not in tt
    hot = next(line for line in out if "ss_hot  s21_min_db" in line)
    assert "s21 >= 9: met; s21_hot >= 12: met" in hot
    assert "not judged in this table (mismatch samples, or corners or `at` values not in these runs): s21_iref" in out


@pytest.mark.parametrize("hot, k", [("11.9", "1.02"), ("12.3", "0.99")])
def test_a_row_crossed_either_way_fails(tmp_path, capsys, hot, k):
    # merged moves s21 at ss_hot below the row's 12 dB, or K below 1: both directions of a crossing
    merged = f"sparam tt: s21_min_db=16.1, k_min=1.5\nsparam ss_hot: s21_min_db={hot}, k_min={k}\n"
    assert sidebyside.main(named_runs(tmp_path, merged)) == 1
    crossed = [line for line in capsys.readouterr().out.splitlines() if line.startswith("CROSSED")]
    assert len(crossed) == 1 and "at ss_hot" in crossed[0] and "Magic" in crossed[0] and "merged" in crossed[0]
    # the other order: missed on Magic, met on merged
    args = named_runs(tmp_path, FINGERS)
    (tmp_path / "fingers.sparam.log").write_text(merged)
    assert sidebyside.main(args) == 1
    assert "Magic" in [line for line in capsys.readouterr().out.splitlines() if line.startswith("CROSSED")][0]


def test_a_row_with_no_figure_in_either_run_fails(tmp_path, capsys):
    args = named_runs(tmp_path, FINGERS)
    (tmp_path / "fingers.sparam.log").write_text(FINGERS.replace(", k_min=1.02", ""))
    (tmp_path / "merged.sparam.log").write_text(FINGERS.replace(", k_min=1.02", ""))
    assert sidebyside.main(args) == 1
    assert "no figure k_min for the row(s) k" in capsys.readouterr().err


def test_check_rows_and_other_free_keys():
    cell = {"name": "core", "layout": "a.gds", "parasitics": "c"}
    row = {"name": "op1db", "figure": "compress.op1db_dbm", "min": 4}
    signoff = {"library": {}, "cell": [cell | {"extracted": "m.spice"}], "spec": [row]}
    sweep = {"library": {}, "cell": [cell], "spec": [row]}
    assert sidebyside.differences(sweep, signoff, "core", [], ("extracted",), rows=True) == []
    assert sidebyside.differences(sweep, signoff, "core", []) == ["[[cell]] core (other than parasitics)"]
    sweep["spec"] = [row | {"min": 3}]
    assert sidebyside.differences(sweep, signoff, "core", [], ("extracted",), rows=True) == ["[[spec]] op1db"]


def test_a_run_at_a_rows_at_values_is_judged_by_that_row_alone(tmp_path, capsys):
    text = FINGERS + "sparam tt iref=120u: s21_min_db=8.5, k_min=1.4\n"
    args = named_runs(tmp_path, text.replace("8.5,", "9.5,"))
    (tmp_path / "fingers.sparam.log").write_text(text)
    assert sidebyside.main(args) == 1          # s21_iref: missed on Magic (8.5), met on merged (9.5)
    out = capsys.readouterr().out.splitlines()
    iref = [line for line in out if "tt iref=120u" in line and "s21_min_db" in line][0]
    assert "s21_iref >= 9: CROSSED" in iref and "s21 >=" not in iref
    assert [line for line in out if "iref=120u" in line and "k_min" in line][0].endswith("-")
    assert not any(line.startswith("not judged") for line in out)
