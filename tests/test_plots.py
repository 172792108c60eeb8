"""doc/plots.py's data reduction (not its drawing): sweeps read right, the compress steps as the post
measures them, the run's own figures checked, and missing or disagreeing inputs failing."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import compress_vectors, write_raw
from slodrive import MeasureError
from slodrive.compression import measure

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

POST_CMD = ("cd /x && bash -e -o pipefail -c 'python3 -m slodrive.post compress --f0 2.45e9 --t0 5e-9 "
            "--step 10e-9 --window 5e-9 --first-dbm -25'\n")


def corner(tmp_path, name="tt"):
    """A corner's run folder with the deck's first line and an extracted C-only core."""
    d = tmp_path / name
    d.mkdir()
    (d / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n")
    (d / "cells.spice").write_text("* The cells of bench x\n* slodrive_core, extracted by Magic\n"
                                   ".subckt slodrive_core rfin g vb vbf d rfout vdd iref vss\n"
                                   "C0 g vss 1f\n.ends slodrive_core\n")
    return d


def test_sparam_curves_of_the_series_rc(tmp_path):
    """ng_sp.ngraw (30 ohm + 1 pF in series between 50 ohm ports) as both sweeps: S21 = 100/(Z+100), K = 1."""
    d = corner(tmp_path)
    for name in ("sp_wide.raw", "sp_band.raw"):
        shutil.copy(CASES / "ng_sp.ngraw", d / name)
    curves, figures, _ = plots.sparam_curves(str(d))
    f = curves["f"]
    assert len(f) == 21 and np.all(np.diff(f) > 0)  # the two copies merged into one sweep
    z = 30 + 1 / (2j * np.pi * f * 1e-12)
    assert np.allclose(curves["s21_db"], 20 * np.log10(np.abs(100 / (z + 100))), atol=1e-5)
    assert np.allclose(curves["k"], 1.0, atol=1e-6)  # a series element: K = 1 exactly
    assert figures["s21_min_db"] == pytest.approx(curves["s21_db"].min())  # the band file is the whole sweep


def test_zbias_curve_and_the_run_printed_figures(tmp_path):
    d = corner(tmp_path)
    f = np.logspace(3, np.log10(2e7), 87)
    z = 7 + 5e-6j * f
    write_raw(d / "zbias.raw", {"frequency": f + 0j, "zg": z})
    (d / "run.log").write_text(f"zmax_ohm            =  {abs(z[-1]):.6e} at=  2.000000e+07\n"
                               f"zmin_ohm            =  {abs(z[0]):.6e} at=  1.000000e+03\n")
    runs, note = plots.collect(str(tmp_path), ["tt"], plots.zbias_curve, ["zmax_ohm", "zmin_ohm"], "run.log")
    assert runs["tt"]["figures"]["zmax_ohm"] == pytest.approx(abs(z[-1]))
    assert runs["tt"]["words"] == "tt, 1.8 V, 27 C"
    assert note.startswith("extracted core (C only), 1 corner, signoff sim on ")
    (d / "run.log").write_text(f"zmax_ohm = {abs(z[-1]) * 1.01}\nzmin_ohm = {abs(z[0])}\n")
    with pytest.raises(MeasureError, match="zmax_ohm printed"):
        plots.collect(str(tmp_path), ["tt"], plots.zbias_curve, ["zmax_ohm"], "run.log")


def test_missing_inputs_fail(tmp_path):
    d = corner(tmp_path)
    with pytest.raises(MeasureError, match="no run folder for corner ss_hot"):
        plots.corner_dir(str(tmp_path), "ss_hot")
    with pytest.raises(MeasureError, match="zbias.raw: cannot read"):
        plots.zbias_curve(str(d))
    with pytest.raises(MeasureError, match="sp_wide.raw: cannot read"):
        plots.sparam_curves(str(d))
    with pytest.raises(MeasureError, match="post.log.cmd: cannot read"):
        plots.compress_curves(str(d))
    write_raw(d / "zbias.raw", {"frequency": np.array([1e3, 1e4]) + 0j, "zg": np.array([7, 8]) + 0j})
    (d / "run.log").write_text("Note: no measure printed\n")
    with pytest.raises(MeasureError, match="printed no zmax_ohm"):
        plots.collect(str(tmp_path), ["tt"], plots.zbias_curve, ["zmax_ohm"], "run.log")


def test_compress_steps_as_the_post_measures_them(tmp_path):
    """A Rapp amplifier: each step's gain is 4 g^2 at small signal; the figures are measure()'s own."""
    vectors, a_in = compress_vectors()
    d = corner(tmp_path)
    write_raw(d / "compress.raw", vectors)
    (d / "post.log.cmd").write_text(POST_CMD)
    steps, figures, _ = plots.compress_curves(str(d))
    assert figures == measure(vectors, "x", 2.45e9, 5e-9, 10e-9, 5e-9, -25.0)
    assert len(steps["pin_dbm"]) == len(a_in)
    assert np.allclose(steps["pin_dbm"], 10 * np.log10(a_in ** 2 / 400 / 1e-3), atol=0.01)
    assert steps["gain_db"][0] == pytest.approx(10 * np.log10(16), abs=0.01)
    assert np.allclose(steps["pout_dbm"] - steps["pin_dbm"], steps["gain_db"])


def test_post_options_refuse_another_post(tmp_path):
    d = corner(tmp_path)
    (d / "post.log.cmd").write_text("cd /x && bash -e -o pipefail -c 'python3 -m slodrive.post sparam'\n")
    with pytest.raises(MeasureError, match="not a `python3 -m slodrive.post compress` command"):
        plots.post_options(str(d))


def test_netlist_kind(tmp_path):
    d = corner(tmp_path)
    assert plots.netlist_kind(str(d)) == "extracted core (C only)"
    text = (d / "cells.spice").read_text().replace("C0 g vss 1f", "C0 g vss 1f\nR0 g g__1 2")
    (d / "cells.spice").write_text(text)
    assert plots.netlist_kind(str(d)) == "extracted core (RC)"
    (d / "cells.spice").write_text("* The cells of bench x\n* slodrive_core\n.subckt slodrive_core a\n.ends\n")
    assert plots.netlist_kind(str(d)) == "schematic core"
