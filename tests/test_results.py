"""results: the `make sim` table from signoff's values.csv, with known answers; bad input fails."""

import statistics

import pytest

from slodrive import MeasureError
from slodrive.results import digits, limits, lines, main, read_values, worst

CONFIG = '''include = "{limits}"
[[spec]]
name = "device_voltage"
figure = "compress.vmax_v"
max = 1.95
'''
LIMITS = '''[[spec]]
name = "op1db"
figure = "compress.op1db_dbm"
min = 4
[[spec]]
name = "delta"
figure = "sparam.delta_max"
max = 1
[[spec]]
name = "zbias_mismatch"
figure = "zbias.zmax_ohm"
max = 25
[[spec]]
name = "gain_low"
figure = "function.gain_db"
min = 9
[[spec]]
name = "oip3"
figure = "twotone.oip3_dbm"
min = 13
stretch = true
'''


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "main.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    return tmp_path / "main.toml"


def values_csv(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v!r},{u},schematic\n" for r, w, v, u in rows))
    return path


def test_limits_follow_the_include(config):
    assert limits(config) == {"device_voltage": (None, 1.95), "op1db": (4, None), "delta": (None, 1),
                              "zbias_mismatch": (None, 25), "gain_low": (9, None), "oip3": (13, None)}


def test_four_significant_digits():
    assert digits(8.489925259193953, (4, None)) == "8.490"
    assert digits(-21.55312, (None, -7)) == "-21.55"
    assert digits(1234.5678, (None, None)) == "1235"


def test_more_digits_where_four_would_cross_the_limit():
    assert digits(0.999964, (None, 1)) == "0.99996"       # 1.000 would read as the limit
    assert digits(1.000004, (1, None)) == "1.000004"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_far_side_of_either_bound(order):
    assert worst([11.3, 11.6, 11.4][::order], (None, 25)) == 11.6   # a max: the greatest
    assert worst([9.8, 9.1, 9.5][::order], (9, None)) == 9.1        # a min: the least


def test_worst_needs_a_bound():
    with pytest.raises(MeasureError, match="neither"):
        worst([1.0, 2.0], (None, None))


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_row_prints_worst_mean_and_sigma(tmp_path, config, order):
    z = [11.40306, 11.58, 11.30, 11.43799][::order]
    samples = [("zbias_mismatch", f"tt sample {n + 1}", v, "ohm") for n, v in enumerate(z)]
    path = values_csv(tmp_path / "v.csv", [("op1db", "tt", 8.489925, "dBm"), *samples])
    out = lines(read_values([path]), limits(config))
    assert len(out) == 3                                       # the heading, op1db, one mismatch line
    assert out[1].split()[:3] == ["op1db", "tt", "8.490"]
    n = z.index(11.58) + 1
    assert f"worst 11.58 (sample {n}), mean {statistics.mean(z):.4g}, sigma {statistics.stdev(z):#.4g}" in out[2]
    assert "tt, 4 samples" in out[2] and "<= 25" in out[2]


def test_main_prints_the_table(tmp_path, config, capsys):
    path = values_csv(tmp_path / "v.csv", [("device_voltage", "tt", 1.779715181644974, "V")])
    assert main([str(config), str(path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["device_voltage", "tt", "1.780", "V", "<=", "1.95", "schematic", "met"]
    assert out[-1] == "every row met"


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),                                                     # missing file
    ("row,where,value,unit,netlist\n", "no value"),                             # the bench judged nothing
    ("row,where,value,unit,netlist\nop1db,tt,eight,dBm,schematic\n", "garbled"),  # no number
    ("row,where\nop1db,tt\n", "garbled"),                                      # columns missing
    ("row,where,value,unit,netlist\nnot_a_row,tt,1.0,dB,schematic\n", "no [[spec]]"),
    ("row,where,value,unit,netlist\nzbias_mismatch,tt sample 1,11.4,ohm,schematic\n", "one mismatch sample"),
])
def test_bad_input_fails(tmp_path, config, capsys, text, message):
    path = tmp_path / "v.csv"
    if text is not None:
        path.write_text(text)
    assert main([str(config), str(path)]) == 1
    err = capsys.readouterr().err
    assert message in err and len(err.strip().splitlines()) == 1


def test_missing_config_fails(tmp_path, capsys):
    path = values_csv(tmp_path / "v.csv", [("op1db", "tt", 8.49, "dBm")])
    assert main([str(tmp_path / "none.toml"), str(path)]) == 1
    assert "cannot read" in capsys.readouterr().err


PENDING = """hv-layout-core  a project key with no colon, ignored
main:spec:device_voltage  the switch-on overshoot is not mended yet
other:spec:op1db  another configuration's row, which does not cover this one
"""


def run(tmp_path, config, capsys, rows, pending_text=PENDING):
    path = values_csv(tmp_path / "v.csv", rows)
    (tmp_path / "pending").write_text(pending_text)
    status = main([str(config), str(path), "--pending", str(tmp_path / "pending")])
    out = capsys.readouterr()
    return status, out.out.splitlines(), out.err


def test_a_missed_pending_row_is_printed_with_its_reason_and_passes(tmp_path, config, capsys):
    status, out, err = run(tmp_path, config, capsys, [("device_voltage", "tt", 2.066, "V"), ("op1db", "tt", 8.49, "dBm")])
    assert status == 0 and err == ""
    assert out[1].split()[-1] == "MISSED" and out[2].split()[-1] == "met"
    assert out[-1] == "missed: device_voltage at tt: 2.066 V (<= 1.95); pending: the switch-on overshoot is not mended yet"


def test_a_missed_row_not_pending_fails_after_the_table(tmp_path, config, capsys):
    # op1db is pending for another configuration only; both orders of the rows
    for rows in ([("device_voltage", "tt", 2.066, "V"), ("op1db", "tt", 3.9, "dBm")],
                 [("op1db", "tt", 3.9, "dBm"), ("device_voltage", "tt", 2.066, "V")]):
        status, out, err = run(tmp_path, config, capsys, rows)
        assert status == 1 and "not in the pending file" in err
        assert "missed: op1db at tt: 3.900 dBm (>= 4); NOT PENDING" in out
        assert any(line.startswith("missed: device_voltage") and "pending:" in line for line in out)


def test_a_missing_pending_key_or_wildcards(tmp_path, config, capsys):
    rows = [("op1db", "tt", 3.9, "dBm")]
    assert run(tmp_path, config, capsys, rows, "")[0] == 1
    assert run(tmp_path, config, capsys, rows, "ma*:spec:op*  a reason in words\n")[0] == 0
    assert run(tmp_path, config, capsys, rows, "main:spec  every row of this configuration\n")[0] == 0


def test_a_missed_stretch_row_gates_nothing(tmp_path, config, capsys):
    status, out, _ = run(tmp_path, config, capsys, [("oip3", "tt", 12.5, "dBm")])
    assert status == 0 and out[1].split()[-2:] == ["missed", "(stretch)"]
    assert out[-1].endswith("a stretch row, gating nothing")


@pytest.mark.parametrize("order", [1, -1])
def test_a_mismatch_row_is_judged_on_its_worst_sample(tmp_path, config, capsys, order):
    z = [11.4, 25.3, 12.0][::order]
    status, out, _ = run(tmp_path, config, capsys, [("zbias_mismatch", f"tt sample {n + 1}", v, "ohm") for n, v in enumerate(z)])
    assert status == 1 and "MISSED" in out[1] and "worst 25.30" in out[1]


def test_a_missing_values_file_fails_even_with_pending(tmp_path, config, capsys):
    (tmp_path / "pending").write_text(PENDING)
    assert main([str(config), str(tmp_path / "none.csv"), "--pending", str(tmp_path / "pending")]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err and captured.out == ""
