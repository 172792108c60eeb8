"""post: the thin and 5 V device voltages (compress --devices, startup) and the gain ceiling (sparam)."""

import numpy as np
import pytest

from conftest import compress_vectors, rapp, write_raw
from test_post import COMPRESS_ARGS, amplifier_y, post, sp_file

RUN = """* run.sp as signoff writes it: the kit's models by absolute path, the cells from cells.spice
.include /opt/pdk/models.spice
.include cells.spice
xdut vd vs1 vg vcas stage
"""
CELLS = """.subckt stage vd vs1 vg vcas
XM1 vs1 vg 0 0 sky130_fd_pr__{m1} L=0.15 W=1 nf=1
XM2 vd vcas vs1 0 sky130_fd_pr__{m2} L=0.5 W=1 nf=1
.ends
"""
THIN, FIVE = "nfet_01v8", "nfet_g5v0d10v5"


def compress_run(folder, m1=THIN, m2=FIVE):
    vectors, a_in = compress_vectors()
    write_raw(folder / "compress.raw", vectors)
    (folder / "run.sp").write_text(RUN)
    (folder / "cells.spice").write_text(CELLS.format(m1=m1, m2=m2))
    return a_in


def one_db_step(a_in):
    comp = 20 * np.log10(2.0 * a_in / rapp(a_in, 2.0, 1.0, 2.0))
    return int(np.argmax(comp >= 1))


def test_compress_prints_each_kinds_voltage_over_the_1db_step(tmp_path):
    """M1 (thin) sees |vg| = 0.93 + 0.3 a at most, M2 (5 V) |vd - vs1| = 1.25 + a_out, the same as vmax_v;
    with the kinds swapped the figures swap."""
    a_in = compress_run(tmp_path)
    j = one_db_step(a_in)
    code, fig, err = post(tmp_path, *COMPRESS_ARGS, "--devices", "run.sp")
    assert code == 0, err
    assert list(fig)[-2:] == ["vmax_thin_v", "vmax_5v_v"]
    assert fig["vmax_thin_v"] == pytest.approx(0.93 + 0.3 * a_in[j], abs=1e-3)
    assert fig["vmax_5v_v"] == pytest.approx(fig["vmax_v"], abs=1e-12)
    assert fig["vmax_5v_v"] == pytest.approx(1.25 + rapp(a_in[j], 2.0, 1.0, 2.0), abs=2e-3)
    compress_run(tmp_path, m1=FIVE, m2=THIN)
    code, swapped, err = post(tmp_path, *COMPRESS_ARGS, "--devices", "run.sp")
    assert code == 0, err
    assert swapped["vmax_thin_v"] == pytest.approx(fig["vmax_5v_v"]) and swapped["vmax_5v_v"] == pytest.approx(fig["vmax_thin_v"])


def test_compress_prints_no_figure_for_a_kind_with_no_device(tmp_path):
    compress_run(tmp_path, m1=THIN, m2=THIN)
    code, fig, err = post(tmp_path, *COMPRESS_ARGS, "--devices", "run.sp")
    assert code == 0, err
    assert "vmax_thin_v" in fig and "vmax_5v_v" not in fig


@pytest.mark.parametrize("fault, message", [("no run.sp", "cannot read"), ("garbled", "not defined"),
                                            ("a net missing", "'vcas' missing"), ("native", "neither a thin")])
def test_compress_devices_refuse_a_missing_or_garbled_netlist(tmp_path, fault, message):
    compress_run(tmp_path, m2="nfet_03v3_nvt" if fault == "native" else FIVE)
    if fault == "no run.sp":
        (tmp_path / "run.sp").unlink()
    elif fault == "garbled":
        (tmp_path / "run.sp").write_text(RUN.replace("stage", "stag"))
    elif fault == "a net missing":
        vectors, _ = compress_vectors()
        vectors["vcasx"] = vectors.pop("vcas")
        write_raw(tmp_path / "compress.raw", vectors)
    code, fig, err = post(tmp_path, *COMPRESS_ARGS, "--devices", "run.sp")
    assert code == 1 and fig == {} and message in err and len(err.strip().splitlines()) == 1


def startup_run(folder):
    """A thin device on net a and a 5 V one on net b (all else at 0): a peaks 2.5 V at 1 us (outside both
    windows), 1.0 V at 4 us (power-down), 1.7 V at 11.5 us (ramp); b 3.0 V at 5 us and 3.6 V at 11.2 us."""
    t = np.concatenate([np.linspace(0, 12.1e-6, 2000), [1e-6, 4e-6, 5e-6, 11.2e-6, 11.5e-6]])
    t.sort()
    a, b = np.zeros_like(t), np.zeros_like(t)
    for where, value, vec in ((1e-6, 2.5, a), (4e-6, 1.0, a), (11.5e-6, -1.7, a), (5e-6, 3.0, b), (11.2e-6, 3.6, b)):
        vec[np.argmin(np.abs(t - where))] = value
    write_raw(folder / "startup.raw", {"time": t, "a": a, "b": b, "xdut.xlout.xld.m": np.zeros_like(t)})
    (folder / "run.sp").write_text("* run\nXM1 a 0 0 0 sky130_fd_pr__pfet_01v8 W=1 L=1\n"
                                   "XM2 0 b 0 0 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1\n")


def test_startup_prints_each_kind_in_each_window(tmp_path):
    startup_run(tmp_path)
    code, fig, err = post(tmp_path, "startup", "--devices", "run.sp")
    assert code == 0, err
    assert fig == pytest.approx({"vmax_thin_pd_v": 1.0, "vmax_thin_ramp_v": 1.7, "vmax_5v_pd_v": 3.0,
                                 "vmax_5v_ramp_v": 3.6})
    assert list(fig) == ["vmax_thin_pd_v", "vmax_thin_ramp_v", "vmax_5v_pd_v", "vmax_5v_ramp_v"]


@pytest.mark.parametrize("args, message", [([], "--devices"), (["--devices", "none.sp"], "cannot read"),
                                           (["--devices", "run.sp", "--ramp", "11e-6", "13e-6"], "not inside the run")])
def test_startup_refuses_no_netlist_or_a_window_outside_the_run(tmp_path, args, message):
    startup_run(tmp_path)
    code, fig, err = post(tmp_path, "startup", *args)
    assert code == 1 and fig == {} and message in err


def test_startup_with_no_raw_fails(tmp_path):
    startup_run(tmp_path)
    (tmp_path / "startup.raw").unlink()
    code, fig, err = post(tmp_path, "startup", "--devices", "run.sp")
    assert code == 1 and fig == {} and "startup.raw" in err


def test_sparam_s21_max_is_the_greatest_in_band(tmp_path):
    """gm peaks mid-band: s21_max_db is that peak, s21_min_db an edge's, unlike each other."""
    f = np.linspace(2.40e9, 2.50e9, 11)
    gm = 0.08 * (1 + 0.5 * np.sin(np.pi * (f - 2.40e9) / 0.1e9))
    sp_file(tmp_path / "sp_wide.raw", np.logspace(7, 10, 61), amplifier_y(np.logspace(7, 10, 61)))
    sp_file(tmp_path / "sp_band.raw", f, amplifier_y(f, gm=gm))
    import skrf
    s21 = 20 * np.log10(np.abs(skrf.network.y2s(amplifier_y(f, gm=gm), z0=50)[:, 1, 0]))
    code, fig, err = post(tmp_path, "sparam")
    assert code == 0, err
    assert fig["s21_max_db"] == pytest.approx(s21.max(), abs=1e-9) and np.argmax(s21) == 5
    assert fig["s21_min_db"] == pytest.approx(s21.min(), abs=1e-9) and s21.max() - s21.min() > 2


def startup_rf_run(folder, thin_on=1.2, thin_re=1.6, five_on=4.1, five_re=3.7):
    """A thin device on net a, a 5 V one on net b: a peaks 2.5 V at 1.5 us (between the windows),
    thin_on at 0.5 us (power-on) and -thin_re at 2.5 us (re-enable); b five_on at 0.8 us, five_re at 2.9 us."""
    t = np.linspace(0, 3.1e-6, 3101)
    a, b = np.zeros_like(t), np.zeros_like(t)
    for where, value, vec in ((1.5e-6, 2.5, a), (0.5e-6, thin_on, a), (2.5e-6, -thin_re, a),
                              (0.8e-6, five_on, b), (2.9e-6, five_re, b)):
        vec[np.argmin(np.abs(t - where))] = value
    write_raw(folder / "startup_rf.raw", {"time": t, "a": a, "b": b})
    (folder / "run.sp").write_text("* run\nXM1 a 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=1\n"
                                   "XM2 0 b 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1\n")


def test_startup_rf_prints_each_window_and_the_worse_in_both_orders(tmp_path):
    startup_rf_run(tmp_path)
    code, fig, err = post(tmp_path, "startup_rf", "--devices", "run.sp")
    assert code == 0, err
    assert fig == pytest.approx({"vmax_thin_on_v": 1.2, "vmax_thin_re_v": 1.6, "vmax_thin_sw_v": 1.6,
                                 "vmax_5v_on_v": 4.1, "vmax_5v_re_v": 3.7, "vmax_5v_sw_v": 4.1})
    startup_rf_run(tmp_path, thin_on=1.6, thin_re=1.2, five_on=3.7, five_re=4.1)
    code, fig, err = post(tmp_path, "startup_rf", "--devices", "run.sp")
    assert code == 0, err
    assert fig["vmax_thin_sw_v"] == pytest.approx(1.6) and fig["vmax_5v_sw_v"] == pytest.approx(4.1)
    assert fig["vmax_thin_on_v"] == pytest.approx(1.6) and fig["vmax_5v_re_v"] == pytest.approx(4.1)


@pytest.mark.parametrize("args, message", [([], "--devices"), (["--devices", "none.sp"], "cannot read"),
                                           (["--devices", "run.sp", "--re", "2.1e-6", "4e-6"], "not inside the run")])
def test_startup_rf_refuses_no_netlist_or_a_window_outside_the_run(tmp_path, args, message):
    startup_rf_run(tmp_path)
    code, fig, err = post(tmp_path, "startup_rf", *args)
    assert code == 1 and fig == {} and message in err


def test_startup_rf_with_no_raw_fails(tmp_path):
    startup_rf_run(tmp_path)
    (tmp_path / "startup_rf.raw").unlink()
    code, fig, err = post(tmp_path, "startup_rf", "--devices", "run.sp")
    assert code == 1 and fig == {} and "startup_rf.raw" in err
