"""Tests of slodrive.rcrecord: the RC record's targets from its logs."""

import pytest

from slodrive import MeasureError, rcrecord

FIVE = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def write_folder(tmp_path, k_ff_cold=1.6, s21_rc_tt=16.0, z=15.0, op=6.0, g=1.5, vss=0.3, delta=0.99996):
    (tmp_path / "wireres.txt").write_text(
        f"g_to_m1_gates_ohm = {g}\nvss_to_m1_sources_ohm = {vss}\nd_to_m2_drains_ohm = 0.7\nmethod: nodal\n")
    for kind in ("c", "rc"):
        lines = []
        for c in FIVE:
            s21 = 16.5 if kind == "c" else (s21_rc_tt if c == "tt" else 14.0 if c == "ss_hot" else 15.0)
            if kind == "c" and c == "ss_hot":
                s21 = 14.9
            k = k_ff_cold if (kind == "rc" and c == "ff_cold") else 1.8
            d = delta if (kind == "rc" and c == "tt") else 0.99996
            lines.append(f"sparam {c}: s21_min_db={s21}, s11_max_db=-12, k_min={k}, delta_max={d}")
        (tmp_path / f"{kind}.sparam.log").write_text("\n".join(lines) + "\nrow s21, met\n")
        (tmp_path / f"{kind}.zbias.log").write_text(
            f"zbias tt: zmax_ohm=12.3, zmin_ohm=6.7\nzbias ss_hot: zmax_ohm={z if kind == 'rc' else 15.7}, zmin_ohm=6.8\n")
        (tmp_path / f"{kind}.compress_short.log").write_text(
            f"compress_short tt first_dbm=-14.0 nsteps=14.0: op1db_dbm={op + 2}, ip1db_dbm=-7\n"
            f"compress_short ss_hot first_dbm=-14.0 nsteps=14.0: op1db_dbm={op}, ip1db_dbm=-8\n")
    return tmp_path


def test_all_met(tmp_path, capsys):
    assert rcrecord.main(["targets", str(write_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "MISSED" not in out and "== 12 of 12 targets met" in out
    assert "OP1dB on RC >= 4 dBm at ss_hot (short staircase)  met     6 dBm" in out


@pytest.mark.parametrize("change, line", [
    ({"k_ff_cold": 0.962}, "K > 1 and |delta| < 1 on RC at ff_cold"),
    ({"k_ff_cold": 1.0}, "K > 1 and |delta| < 1 on RC at ff_cold"),
    ({"delta": 1.0}, "K > 1 and |delta| < 1 on RC at tt"),
    ({"s21_rc_tt": 15.4}, "S21 on RC within 1.0 dB of C only at tt"),
    ({"s21_rc_tt": 17.6}, "S21 on RC within 1.0 dB of C only at tt"),
    ({"z": 20.01}, "gate-bias impedance on RC <= 20 ohm at ss_hot"),
    ({"op": 3.99}, "OP1dB on RC >= 4 dBm at ss_hot"),
    ({"g": 2.01}, "g to M1's gates <= 2 ohm"),
    ({"vss": 0.41}, "vss to M1's sources <= 0.4 ohm"),
])
def test_a_missed_target_is_printed_and_fails(tmp_path, capsys, change, line):
    assert rcrecord.main(["targets", str(write_folder(tmp_path, **change))]) == 1
    out = capsys.readouterr().out
    missed = [l for l in out.splitlines() if "MISSED" in l and not l.startswith("==")]
    assert len(missed) == 1 and missed[0].startswith(line)
    assert "1 MISSED" in out


def test_missing_or_garbled_input_fails(tmp_path, capsys):
    folder = write_folder(tmp_path)
    (folder / "rc.compress_short.log").write_text("compress_short tt: op1db_dbm=8\n")   # ss_hot lost
    assert rcrecord.main(["targets", str(folder)]) == 1
    assert "no op1db_dbm at ss_hot" in capsys.readouterr().err
    (folder / "rc.zbias.log").unlink()
    assert rcrecord.main(["targets", str(folder)]) == 1
    folder = write_folder(tmp_path)
    (folder / "wireres.txt").write_text("g_to_m1_gates_ohm = nan-ish\n")
    assert rcrecord.main(["targets", str(folder)]) == 1
    assert rcrecord.main(["targets"]) == 1


def test_labels_with_parameters_count_for_their_corner():
    found = rcrecord.runs("compress_short ss_hot first_dbm=-14.0 nsteps=14.0: op1db_dbm=6.1\n"
                          "compress_short ss_cold: op1db_dbm=7\n", "compress_short")
    assert found == {"ss_hot": {"op1db_dbm": 6.1}, "ss_cold": {"op1db_dbm": 7.0}}
    with pytest.raises(MeasureError, match="two runs at tt"):
        rcrecord.runs("sparam tt: k_min=1\nsparam tt x=1: k_min=2\n", "sparam")


@pytest.mark.parametrize("order", [0, 1])
def test_runs_at_another_rows_reference_current_are_left_to_that_row(order):
    lines = ["compress tt: op1db_dbm=8.5", "compress tt iref=120u: op1db_dbm=9.2"]
    found = rcrecord.runs("\n".join(lines[::1 if order else -1]) + "\n", "compress")
    assert found == {"tt": {"op1db_dbm": 8.5}}


def test_shortening(tmp_path, capsys):
    folder = write_folder(tmp_path)
    (folder / "ci.compress.log").write_text(
        "compress tt: op1db_dbm=7.75, ip1db_dbm=-7.2, pae_pct=20, gain_ss_db=16.6, vmax_v=1.75\n"
        "compress ss_hot: op1db_dbm=6.25, ip1db_dbm=-8.0, pae_pct=13, gain_ss_db=15.0, vmax_v=1.64\n")
    for kind in ("c",):
        (folder / f"{kind}.compress_short.log").write_text(
            "compress_short tt first_dbm=-18.0 nsteps=18.0: op1db_dbm=8.0, ip1db_dbm=-6.9, pae_pct=21,"
            " gain_ss_db=16.5, vmax_v=1.78\n"
            "compress_short ss_hot first_dbm=-18.0 nsteps=18.0: op1db_dbm=6.0, ip1db_dbm=-7.7, pae_pct=14,"
            " gain_ss_db=14.9, vmax_v=1.64\n")
    assert rcrecord.main(["shortening", str(folder)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("tt") and out[0].endswith("short - full +0.25")
    assert out[5].startswith("ss_hot") and out[5].endswith("short - full -0.25")
    (folder / "ci.compress.log").write_text("compress tt: op1db_dbm=7.75\n")
    assert rcrecord.main(["shortening", str(folder)]) == 1
