"""recovery: the windowed gain, the recovery time of a known exponential, bad inputs, the verdict."""

import math

import numpy as np
import pytest

from conftest import write_raw
from slodrive import MeasureError, recovery

F0 = 2.45e9
DT = 1 / (80 * F0)
WINDOW = 20 / F0
T_UP, T_DOWN = 60e-9, 160e-9


def emf(dbm):
    """Peak EMF of `dbm` available from 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def bench_vectors(g0=2.0, comp_db=3.0, dev0_db=1.0, tau=100e-9, offset_db=0.0, end=760e-9,
                  small=-20.0, od=-3.0, drift_db=0.0):
    """The deck's vectors for an amplifier of voltage gain g0 (transducer gain 20 log 2 g0) that
    compresses by comp_db while overdriven and comes back as dev0_db exp(-(t - t_down) / tau) + offset_db."""
    t = np.arange(int(round(end / DT)) + 1) * DT
    a = np.where(t < 20e-9, 0.0, emf(small))
    a = np.where((t >= T_UP) & (t < T_DOWN), emf(od), a)
    gain_db = np.where((t >= T_UP) & (t < T_DOWN), -comp_db, 0.0) + drift_db * t / T_UP * (t < T_UP)
    after = t >= T_DOWN
    gain_db = np.where(after, dev0_db * np.exp(-(t - T_DOWN) / tau) + offset_db, gain_db)
    w = 2 * np.pi * F0 * t
    vout = g0 * 10 ** (gain_db / 20) * a * np.cos(w + 0.4) + 0.03 * a * np.cos(2 * w)
    return {"time": t, "vsrc": a * np.sin(w), "vout": vout, "idd": np.full_like(t, 0.0165),
            "vg": 0.9 + 0.01 * after}


def measure(vectors, **kw):
    args = dict(f0=F0, t_up=T_UP, t_down=T_DOWN, window=WINDOW, small_dbm=-20, od_dbm=-3, tol_db=0.1,
                after=500e-9, ramp=0.0)
    args.update(kw)
    return recovery.measure(vectors, "test.raw", **args)


def test_gain_and_levels_known_answer():
    """Voltage gain 2 behind 50 ohm: transducer gain 20 log 4 = 12.04 dB; 3 dB compressed when overdriven."""
    fig = measure(bench_vectors())
    assert fig["gain_pre_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert fig["comp_od_db"] == pytest.approx(3.0, abs=1e-6)
    assert fig["pin_small_dbm"] == pytest.approx(-20, abs=1e-6)
    assert fig["pin_od_dbm"] == pytest.approx(-3, abs=1e-6)
    assert fig["dvg_od_mv"] == pytest.approx(0, abs=1e-9)
    assert fig["dvg_end_mv"] == pytest.approx(10, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_recovery_time_of_an_exponential(sign):
    """1 dB off, decaying with tau 100 ns: within 0.1 dB after tau ln(1 dB / 0.1 dB) (in amplitude),
    about 232 ns; the windowed answer lies within one window of it, whichever way the gain is off."""
    tau, dev0 = 100e-9, sign * 1.0
    x = tau * math.log(1.0 / 0.1)          # the deviation is exponential in dB here
    fig = measure(bench_vectors(dev0_db=dev0, tau=tau))
    assert x - WINDOW <= fig["t_recover_ns"] * 1e-9 <= x + WINDOW
    assert fig["recovered"] == 1
    assert fig["dev_first_db"] == pytest.approx(dev0 * math.exp(-WINDOW / 2 / tau), rel=0.01)
    assert abs(fig["dev_after_1us_db"]) < 0.01


def test_no_recovery_when_the_gain_stays_off():
    fig = measure(bench_vectors(offset_db=-0.2))
    assert fig["recovered"] == 0
    assert fig["t_recover_ns"] == pytest.approx(600, abs=WINDOW * 1e9)


def test_recovery_time_picks_the_last_window_off_in_both_orders():
    ends = [10, 20, 30, 40, 50]
    assert recovery.recovery_time(ends, [0.3, 0.05, 0.2, 0.05, 0.01], 0.1) == (30.0, True)
    assert recovery.recovery_time(ends, [0.01, 0.05, -0.2, 0.05, 0.3], 0.1) == (50.0, False)
    assert recovery.recovery_time(ends, [0.01, 0.02, 0.0, -0.05, 0.01], 0.1) == (10.0, True)
    with pytest.raises(MeasureError):
        recovery.recovery_time([], [], 0.1)


def test_windows_are_whole_cycles():
    w = recovery.windows(0.0, 100e-9, 8.2e-9, F0)
    assert len(w) == int(100e-9 // (20 / F0))
    assert w[1][0] == pytest.approx(20 / F0) and w[0][1] - w[0][0] == pytest.approx(20 / F0)


@pytest.mark.parametrize("change, message", [
    (dict(od_dbm=-5), "overdrive"),          # the deck's level is not the asked one
    (dict(after=1e-6), "cannot show"),       # the run is too short for the criterion
    (dict(t_down=900e-9), "do not fit"),
])
def test_measure_refuses_what_it_cannot_judge(change, message):
    with pytest.raises(MeasureError, match=message):
        measure(bench_vectors(), **change)


def test_measure_refuses_an_unsettled_start():
    with pytest.raises(MeasureError, match="not settled"):
        measure(bench_vectors(drift_db=0.5))


def test_post_fails_on_missing_or_garbled_input(tmp_path):
    args = ["post", "--dir", str(tmp_path), "--t-up", "60e-9", "--t-down", "160e-9", "--window", str(WINDOW),
            "--small-dbm", "-20", "--od-dbm", "-3", "--after", "5e-7"]
    assert recovery.main(args) == 1                                        # no file
    (tmp_path / recovery.RAW).write_bytes(b"\x00garbage")
    assert recovery.main(args) == 1                                        # garbled
    v = bench_vectors()
    del v["vg"]
    write_raw(tmp_path / recovery.RAW, v)
    assert recovery.main(args) == 1                                        # a vector missing


def test_post_prints_the_figures(tmp_path, capsys):
    write_raw(tmp_path / recovery.RAW, bench_vectors())
    args = ["post", "--dir", str(tmp_path), "--t-up", "60e-9", "--t-down", "160e-9", "--window", str(WINDOW),
            "--small-dbm", "-20", "--od-dbm", "-3", "--after", "5e-7"]
    assert recovery.main(args) == 0
    assert "t_recover_ns = " in capsys.readouterr().out


def post_log(folder, **fig):
    base = {name: 1.0 for name, _, _ in recovery.COLUMNS}
    base.update(t_recover_ns=300.0, recovered=1.0)
    base.update(fig)
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{k} = {v!r}\n" for k, v in base.items()))


def test_table_verdict(tmp_path, capsys):
    post_log(tmp_path / "tt_pod_-3.18")
    post_log(tmp_path / "ss_hot_pod_-4.0", t_recover_ns=1200.0)
    assert recovery.main(["table", "--limit-ns", "1000", "--corners", "tt", str(tmp_path)]) == 0
    assert recovery.main(["table", "--limit-ns", "1000", "--corners", "tt,ss_hot", str(tmp_path)]) == 1
    assert "ss_hot: FAILS" in capsys.readouterr().out
    post_log(tmp_path / "ff_hot", recovered=0.0, t_recover_ns=100.0)
    assert recovery.main(["table", "--limit-ns", "1000", "--corners", "ff_hot", str(tmp_path)]) == 1


def test_table_fails_on_a_void_run(tmp_path):
    (tmp_path / "tt_pod_-3").mkdir()
    assert recovery.main(["table", "--limit-ns", "1000", "--corners", "tt", str(tmp_path)]) == 1
    assert recovery.main(["table", "--limit-ns", "1000", "--corners", "ss_hot", str(tmp_path)]) == 1


def test_table_reads_one_bench_folder_a_corner(tmp_path, capsys):
    """make stress runs each corner into its own folder: the table joins them."""
    post_log(tmp_path / "a" / "tt_pod_-3.18", t_recover_ns=120.0)
    post_log(tmp_path / "b" / "ss_hot_pod_-4.0", t_recover_ns=450.0)
    assert recovery.main(["table", "--limit-ns", "1000", "--corners", "tt,ss_hot",
                          str(tmp_path / "a"), str(tmp_path / "b")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].startswith("tt") and "120.0" in out[1] and out[2].startswith("ss_hot") and "450.0" in out[2]
