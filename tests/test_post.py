"""post: the command line as the sign-off runs it, from the repository root with SIGNOFF_DIR set.

Every figure prints as `name = number`; a missing file, a truncated raw, a missing vector or NaN in
the data exits non-zero with one line on stderr and prints no figure.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import compress_vectors, sp_vectors_from_y, twotone_vectors, write_raw

ROOT = Path(__file__).resolve().parent.parent
COMPRESS_ARGS = ["compress", "--t0", "5e-9", "--step", "10e-9", "--window", "5e-9", "--first-dbm", "-25"]


def post(folder, *args, env_dir=True):
    """Run `python3 -m slodrive.post ARGS` from the repository root; return (code, figures, stderr)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    r = subprocess.run([sys.executable, "-m", "slodrive.post", *args], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=120)
    figures = {}
    for line in r.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return r.returncode, figures, r.stderr


def sp_file(path, f, y):
    """Write an sp raw file of the two-port with Y (n, 2, 2), and its S from skrf."""
    vec, _ = sp_vectors_from_y(f, y)
    return write_raw(path, vec)


def amplifier_y(f, gm=0.08, cf=20e-15, g=0.02):
    """A transconductance stage with feedback capacitance and 50 ohm-ish port conductances."""
    w = 2 * np.pi * f
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = g + 1j * w * (0.3e-12 + cf)
    y[:, 0, 1] = -1j * w * cf
    y[:, 1, 0] = gm - 1j * w * cf
    y[:, 1, 1] = g + 1j * w * (0.2e-12 + cf)
    return y


@pytest.fixture
def sparam_dir(tmp_path):
    sp_file(tmp_path / "sp_wide.raw", np.logspace(7, 10, 61), amplifier_y(np.logspace(7, 10, 61)))
    sp_file(tmp_path / "sp_band.raw", np.linspace(2.40e9, 2.50e9, 11), amplifier_y(np.linspace(2.40e9, 2.50e9, 11)))
    return tmp_path


@pytest.fixture(scope="module")
def compress_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compress")
    write_raw(folder / "compress.raw", compress_vectors()[0])
    return folder


@pytest.fixture
def twotone_dir(tmp_path):
    for name, amp in (("a", 0.01), ("b", 0.02), ("hi", 0.1)):
        write_raw(tmp_path / f"tt_{name}.raw", twotone_vectors(amp, c=0.4))
    return tmp_path


def test_sparam_prints_every_figure(sparam_dir):
    code, fig, err = post(sparam_dir, "sparam")
    assert code == 0, err
    assert list(fig) == ["s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max", "k_min_band", "s21_max_db"]
    f = np.linspace(2.40e9, 2.50e9, 11)
    s = skrf.network.y2s(amplifier_y(f), z0=50)
    assert fig["s21_min_db"] == pytest.approx(np.min(20 * np.log10(np.abs(s[:, 1, 0]))), abs=1e-9)
    assert fig["s21_max_db"] == pytest.approx(np.max(20 * np.log10(np.abs(s[:, 1, 0]))), abs=1e-9)
    assert fig["k_min"] <= fig["k_min_band"]


def test_k_just_below_one_is_not_printed_as_one(tmp_path):
    """Printing keeps every digit: K = 1 - 1e-9 must not read as 1, which would pass K >= 1.

    y11 = y22 = g, y12 = y21 = b exp(j theta): K = (2 g^2 - b^2 cos 2 theta) / b^2.
    """
    g, b = 1e-3, 1e-2
    theta = np.arccos(-(1 - 1e-9 - 2 * g ** 2 / b ** 2)) / 2
    y = np.array([[[g, b * np.exp(1j * theta)], [b * np.exp(1j * theta), g]]] * 11, dtype=complex)
    k = (2 * g ** 2 - np.real(y[0, 0, 1] * y[0, 1, 0])) / abs(y[0, 0, 1] * y[0, 1, 0])
    sp_file(tmp_path / "sp_wide.raw", np.logspace(7, 10, 11), y)
    sp_file(tmp_path / "sp_band.raw", np.linspace(2.40e9, 2.50e9, 11), y)
    code, fig, err = post(tmp_path, "sparam")
    assert code == 0, err
    assert k == pytest.approx(1 - 1e-9, abs=1e-12)
    assert fig["k_min"] == pytest.approx(k, abs=1e-15)
    assert fig["k_min"] < 1


def test_compress_prints_every_figure(compress_dir):
    code, fig, err = post(compress_dir, *COMPRESS_ARGS)
    assert code == 0, err
    assert list(fig) == ["op1db_dbm", "ip1db_dbm", "pae_pct", "gain_ss_db", "comp_max_db", "vmax_v"]
    assert fig["op1db_dbm"] == pytest.approx(7.84, abs=0.05)


def test_compress_with_a_voltage_limit_prints_the_absolute_maximum_input(compress_dir):
    """The Rapp bench's step at 0 dBm has vmax 1.25 + 0.9209 V, the one at +1 dBm 1.25 + 0.9464 V."""
    code, fig, err = post(compress_dir, *COMPRESS_ARGS, "--vlimit", "2.18")
    assert code == 0, err
    assert fig["pin_vlimit_dbm"] == pytest.approx(0.0, abs=0.01)
    assert fig["vmax_vlimit_v"] == pytest.approx(2.1709, abs=2e-3)
    code, fig, err = post(compress_dir, *COMPRESS_ARGS, "--vlimit", "9")
    assert code == 1 and not fig and "does not reach" in err


def test_twotone_prints_every_figure(twotone_dir):
    code, fig, err = post(twotone_dir, "twotone", "--f1", "2.40e9", "--f2", "2.42e9", "--periods", "1")
    assert code == 0, err
    assert list(fig) == ["oip3_dbm", "im3_slope"]
    assert fig["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_twotone_needs_no_high_level(twotone_dir):
    (twotone_dir / "tt_hi.raw").unlink()
    code, fig, err = post(twotone_dir, "twotone")
    assert code == 0, err


def test_asymmetry_prints_every_figure(twotone_dir):
    code, fig, err = post(twotone_dir, "asymmetry", "--f1", "2.40e9", "--f2", "2.42e9", "--periods", "1")
    assert code == 0, err
    assert list(fig) == ["pout_tone_hi_dbm", "imd3_upper_hi_dbc", "imd3_lower_hi_dbc", "imd3_asym_20mhz_db"]
    assert fig["imd3_upper_hi_dbc"] > fig["imd3_lower_hi_dbc"]   # c > 0 raises the upper side
    assert fig["imd3_asym_20mhz_db"] == pytest.approx(20 * np.log10(4.2 / 3.8), abs=1e-6)


def test_asymmetry_needs_only_the_high_level(twotone_dir):
    for name in ("tt_a.raw", "tt_b.raw"):
        (twotone_dir / name).unlink()
    code, fig, err = post(twotone_dir, "asymmetry")
    assert code == 0, err


def test_asymmetry_names_the_asymmetry_by_its_spacing(tmp_path):
    # 5 MHz spacing, given as --spacing: the 20 MHz name must not appear, and the memory term's known
    # asymmetry must come out as at 20 MHz (it does not depend on the spacing).
    write_raw(tmp_path / "tt_hi.raw", twotone_vectors(0.1, c=0.4, f2=2.405e9))
    code, fig, err = post(tmp_path, "asymmetry", "--f1", "2.40e9", "--spacing", "5e6", "--periods", "1")
    assert code == 0, err
    assert "imd3_asym_20mhz_db" not in fig
    assert fig["spacing_mhz"] == pytest.approx(5.0)
    assert fig["imd3_asym_db"] == pytest.approx(20 * np.log10(4.2 / 3.8), abs=1e-6)


def test_asymmetry_spacing_longer_than_the_record_fails(twotone_dir):
    # the files hold one 50 ns beat period of 20 MHz spacing; told 5 MHz, a beat period is 200 ns,
    # longer than the record, so there is no whole period to analyse
    code, fig, err = post(twotone_dir, "asymmetry", "--f1", "2.40e9", "--spacing", "5e6", "--periods", "1")
    assert code != 0 and not fig and err


def truncate(path):
    path.write_bytes(path.read_bytes()[:-1000])


def drop_vector(path, name):
    """Rewrite the raw file without one vector."""
    from slodrive.rawfile import read
    vec = read(path)
    del vec[name]
    write_raw(path, vec)


def put_nan(path, name):
    from slodrive.rawfile import read
    vec = read(path)
    vec[name][len(vec[name]) // 2] = np.nan
    write_raw(path, vec)


@pytest.mark.parametrize("bench, args, file, vector", [
    ("sparam", ["sparam"], "sp_band.raw", "y_2_1"),
    ("compress", COMPRESS_ARGS, "compress.raw", "idd"),
    ("twotone", ["twotone"], "tt_b.raw", "vout"),
    ("twotone", ["asymmetry"], "tt_hi.raw", "vsrc"),
])
@pytest.mark.parametrize("fault, message", [
    ("missing", "cannot read"), ("truncated", "truncated"), ("vector", "missing"), ("nan", "NaN"),
])
def test_bad_input_exits_non_zero_with_one_line(tmp_path, request, bench, args, file, vector, fault, message):
    source = request.getfixturevalue(f"{bench}_dir")
    for p in source.glob("*.raw"):
        (tmp_path / p.name).write_bytes(p.read_bytes())
    path = tmp_path / file
    if fault == "missing":
        path.unlink()
    elif fault == "truncated":
        truncate(path)
    elif fault == "vector":
        drop_vector(path, vector)
    else:
        put_nan(path, vector)
    code, fig, err = post(tmp_path, *args)
    assert code != 0
    assert fig == {}
    assert len(err.strip().splitlines()) == 1
    assert message in err and (file in err or fault == "vector" and vector in err)


def test_no_run_folder_fails(tmp_path):
    code, fig, err = post(tmp_path, "sparam", env_dir=False)
    assert code != 0 and fig == {} and "SIGNOFF_DIR" in err


def test_sparam_wide_prints_its_figures_and_refuses_a_short_sweep(tmp_path):
    f = np.logspace(7, np.log10(60e9), 757)
    sp_file(tmp_path / "sp_wide.raw", f, amplifier_y(f))
    code, fig, err = post(tmp_path, "sparam_wide", "--fstop", "60e9")
    assert code == 0, err
    assert list(fig) == ["k_min", "k_min_ghz", "mu_min", "mu_min_ghz", "mu_min_1g", "mu_min_1g_ghz",
                         "s22_max", "s22_max_ghz", "k_gt1_to_ghz", "k_le1_points", "f_stop_ghz"]
    assert fig["f_stop_ghz"] == pytest.approx(60)
    code, fig, err = post(tmp_path, "sparam_wide", "--fstop", "100e9")
    assert code == 1 and not fig and "not 1e+07-9.886e+10 Hz" in err


def test_sparam_wide_takes_the_last_grid_point_below_fstop(tmp_path):
    """sp dec 200 10meg 60g ends at 59.57 GHz, the last point of its grid: that covers --fstop 60e9."""
    f = 10 ** (7 + np.arange(0, 756) / 200)
    assert 59.5e9 < f[-1] < 60e9
    sp_file(tmp_path / "sp_wide.raw", f, amplifier_y(f))
    code, fig, err = post(tmp_path, "sparam_wide", "--fstop", "60e9")
    assert code == 0, err
    assert fig["f_stop_ghz"] == pytest.approx(f[-1] / 1e9)
    sp_file(tmp_path / "sp_wide.raw", f[:-2], amplifier_y(f[:-2]))
    code, fig, err = post(tmp_path, "sparam_wide", "--fstop", "60e9")
    assert code == 1 and not fig
