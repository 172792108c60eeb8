"""vswr: Gamma_in and mu_load against closed forms, the line-rotated load, worst picks, bad inputs."""

import math

import numpy as np
import pytest
import skrf

from conftest import write_raw
from slodrive import MeasureError, vswr


def two_port(s11, s12, s21, s22, n=1):
    """(n, 2, 2) S array of one two-port repeated n times."""
    return np.tile(np.array([[s11, s12], [s21, s22]], dtype=complex), (n, 1, 1))


def split(m):
    """The four entries of a (n, 2, 2) array."""
    return m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]


def test_gamma_in_hand_computed():
    """S11 0.2, S12 0.1, S21 2, S22 0.5: with gl 0.5, 0.2 + 0.1 / 0.75; with gl -0.5, 0.2 - 0.1 / 1.25."""
    assert vswr.gamma_in(0.2, 0.1, 2.0, 0.5, 0.5) == pytest.approx(0.2 + 0.1 / 0.75, rel=1e-12)
    assert vswr.gamma_in(0.2, 0.1, 2.0, 0.5, -0.5) == pytest.approx(0.12, rel=1e-12)


@pytest.mark.parametrize("gl", [0.0, 1 / 3, -0.25j, 0.3 * np.exp(2j)])
def test_gamma_in_unilateral_is_s11(gl):
    """S12 = 0: the load cannot reach the input, Gamma_in = S11 exactly."""
    assert vswr.gamma_in(0.3 - 0.4j, 0.0, 4.0 + 1j, 0.7j, gl) == 0.3 - 0.4j


def test_gamma_in_matched_load_is_s11():
    assert vswr.gamma_in(0.1 + 0.2j, 0.05, 3.0, 0.6, 0.0) == 0.1 + 0.2j


def test_mu_attenuator_and_unilateral():
    """Matched attenuator S12 = S21 = a: mu = 1 / a^2. Unilateral: mu = 1 / |S22|."""
    a = 0.5
    assert vswr.mu(*split(two_port(0, a, a, 0)))[0] == pytest.approx(4.0, rel=1e-12)
    assert vswr.mu(*split(two_port(0.4, 0, 3.0, 0.8j)))[0] == pytest.approx(1 / 0.8, rel=1e-12)


def random_two_port(n=6, seed=3):
    rng = np.random.default_rng(seed)
    return 0.45 * (rng.normal(size=(n, 2, 2)) + 1j * rng.normal(size=(n, 2, 2)))


def test_renormalise_port2_against_skrf_and_gamma_in():
    """S' from Y with port 2 at a complex load equals scikit-rf's power-wave renormalisation,
    and its S11' is Gamma_in with that load."""
    s = random_two_port()
    y = skrf.network.s2y(s, z0=50)
    zl = np.array([30 + 20j, 100, 80 - 40j, 50, 12 + 5j, 25])
    mine = np.stack(vswr.renormalise_port2(*split(y), zl), axis=-1).reshape(-1, 2, 2)
    ref = skrf.network.renormalize_s(s, 50, np.stack([np.full(6, 50.0), zl], axis=1), s_def="power")
    assert np.max(np.abs(mine - ref)) < 1e-12
    assert np.max(np.abs(mine[:, 0, 0] - vswr.gamma_in(*split(s), vswr.reflection(zl)))) < 1e-12
    back = np.stack(vswr.renormalise_port2(*split(y), 50.0), axis=-1).reshape(-1, 2, 2)
    assert np.max(np.abs(back - s)) < 1e-12


def test_mu_load_matched_is_mu():
    s = random_two_port()
    y = skrf.network.s2y(s, z0=50)
    assert np.allclose(vswr.mu_load(*split(y), np.zeros(6)), vswr.mu(*split(s)), rtol=1e-12)


def test_renormalise_refuses_a_reactive_reference():
    y = skrf.network.s2y(random_two_port(1), z0=50)
    with pytest.raises(MeasureError):
        vswr.renormalise_port2(*split(y), np.array([-5 + 20j]))


@pytest.mark.parametrize("r_load", [100.0, 25.0])
@pytest.mark.parametrize("phase", vswr.PHASES_DEG)
def test_line_load_phase_at_f0_and_transmission_line(r_load, phase):
    """|GammaL| = 1/3 with the asked phase at f0, GammaR at f = 0, and the textbook line input
    Z0 (R + j Z0 tan t) / (Z0 + j R tan t) at 1.7 f0."""
    f0 = 2.45e9
    g = vswr.line_load(np.array([0.0, f0, 1.7 * f0]), r_load, phase, f0)
    assert abs(g[1]) == pytest.approx(1 / 3, rel=1e-12)
    assert math.remainder(math.degrees(np.angle(g[1])) - phase, 360) == pytest.approx(0, abs=1e-9)
    assert g[0] == pytest.approx((r_load - 50) / (r_load + 50), rel=1e-12)
    t = math.radians(vswr.line_length_deg(r_load, phase)) * 1.7
    z = 50 * (r_load + 50j * math.tan(t)) / (50 + 1j * r_load * math.tan(t))
    assert g[2] == pytest.approx(vswr.reflection(z), abs=1e-12)


def test_line_lengths():
    assert [vswr.line_length_deg(100, p) for p in (0, 45, 90, 180, 315)] == [0, 157.5, 135, 90, 22.5]
    assert [vswr.line_length_deg(25, p) for p in (0, 180, 270)] == [90, 0, 135]


def test_flat_load():
    g = vswr.flat_load(np.array([1e7, 1e10]), 1 / 3, 90)
    assert np.allclose(g, [1j / 3, 1j / 3], atol=1e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    v = np.array([0.3, 0.9, 0.5, 0.1, 0.7])[::order]
    f = np.array([1.0, 2.0, 3.0, 4.0, 5.0])[::order]
    assert vswr.worst(v, f, "max") == (0.9, 2.0)
    assert vswr.worst(v, f, "min") == (0.1, 4.0)


def test_worst_refuses_mismatched_lengths():
    with pytest.raises(MeasureError):
        vswr.worst([0.1, 0.2], [1.0], "max")


def write_sparam(folder, s_of_f, swap_y=False):
    """sp_wide.raw (10 MHz-10 GHz, 200 a decade) and sp_band.raw of a two-port, S and Y."""
    for name, f in (("sp_wide.raw", np.logspace(7, 10, 601)), ("sp_band.raw", np.linspace(2.4e9, 2.5e9, 11))):
        s = s_of_f(f)
        y = skrf.network.s2y(s, z0=50)
        if swap_y:
            y = y[:, ::-1, :]
        vec = {"frequency": f.astype(complex)}
        for i in (1, 2):
            for j in (1, 2):
                vec[f"s_{i}_{j}"] = s[:, i - 1, j - 1]
        for i in (1, 2):
            for j in (1, 2):
                vec[f"y_{i}_{j}"] = y[:, i - 1, j - 1]
        write_raw(folder / name, vec)
    return folder


def attenuator(a):
    return lambda f: two_port(0, a, a, 0, len(f))


def test_measure_attenuator(tmp_path):
    """A matched 6 dB attenuator: Gamma_in = a^2 GammaL, so |Gamma_in| = 1 / 12 at every load;
    mu_load is the mu of the attenuator renormalised to each load."""
    write_sparam(tmp_path, attenuator(0.5))
    assert vswr.main(["post", "--dir", str(tmp_path)]) == 0
    fig = vswr.measure(*(vswr.rawfile.read(tmp_path / n) for n in ("sp_wide.raw", "sp_band.raw")), "w", "b")
    for p in vswr.PHASES_DEG:
        assert fig[f"gin_p{p:03d}"] == pytest.approx(1 / 12, rel=1e-9)
        assert fig[f"mu_p{p:03d}"] > 1
    assert fig["gin_max_flat"] == pytest.approx(1 / 12, rel=1e-9)
    y = skrf.network.s2y(two_port(0, 0.5, 0.5, 0), z0=50)
    want = vswr.mu_load(*split(y), np.array([1 / 3]))[0]   # 100 ohm at phase 0: no line, flat
    assert fig["mu_p000"] == pytest.approx(want, rel=1e-9)


def test_measure_finds_a_load_that_makes_the_input_active(tmp_path):
    """A two-port with S12 S21 large enough that some phase of 1/3 pushes |Gamma_in| past 1."""
    write_sparam(tmp_path, lambda f: two_port(0.5, 0.6, 3.0, 0.2, len(f)))
    fig = vswr.measure(*(vswr.rawfile.read(tmp_path / n) for n in ("sp_wide.raw", "sp_band.raw")), "w", "b")
    # at phase 0 (flat): 0.5 + 1.8 (1/3) / (1 - 0.2/3) = 0.5 + 0.6 / (14/15) = 1.142857
    assert fig["gin_p000"] == pytest.approx(0.5 + 0.6 * 15 / 14, rel=1e-9)
    assert fig["gin_max"] > 1 and fig["mu_min"] < 1


def test_post_fails_on_missing_garbled_or_inconsistent_input(tmp_path, capsys):
    assert vswr.main(["post", "--dir", str(tmp_path)]) == 1                  # no files
    write_sparam(tmp_path, attenuator(0.5))
    (tmp_path / "sp_band.raw").write_bytes(b"Title: x\ngarbage\n")
    assert vswr.main(["post", "--dir", str(tmp_path)]) == 1                  # garbled
    write_sparam(tmp_path, lambda f: two_port(0.1, 0.05, 3.0, 0.4, len(f)), swap_y=True)
    assert vswr.main(["post", "--dir", str(tmp_path)]) == 1                  # Y is not S's
    assert "disagree" in capsys.readouterr().err


def post_log(folder, figures):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{k} = {v!r}\n" for k, v in figures.items()))


def good_figures(**change):
    fig = {}
    for p in vswr.PHASES_DEG:
        fig.update({f"gin_p{p:03d}": 0.99, f"mu_p{p:03d}": 1.01, f"gin1g_p{p:03d}": 0.9, f"mu1g_p{p:03d}": 1.05})
    for k in ("", "_25", "_flat"):
        fig.update({f"gin_max{k}": 0.99, f"mu_min{k}": 1.01})
    fig.update(gin_max_ghz=0.01, mu_min_ghz=0.01, gin_max_band=0.2, gin_max_1g=0.9, mu_min_1g=1.05,
               gin_max_1g_ghz=1.0, mu_min_1g_ghz=10.0)
    fig.update(change)
    return fig


def test_table_verdict(tmp_path, capsys):
    post_log(tmp_path / "ss", good_figures())
    post_log(tmp_path / "ss_hot", good_figures(mu_min_flat=0.98))
    assert vswr.main(["table", "--corners", "ss", str(tmp_path)]) == 0
    assert vswr.main(["table", "--corners", "ss,ss_hot", str(tmp_path)]) == 1
    assert "ss_hot: FAILS" in capsys.readouterr().out
    post_log(tmp_path / "tt", good_figures(gin_max_25=1.0))
    assert vswr.main(["table", "--corners", "tt", str(tmp_path)]) == 1


def test_table_fails_on_a_void_or_missing_run(tmp_path):
    (tmp_path / "tt").mkdir()
    assert vswr.main(["table", "--corners", "tt", str(tmp_path)]) == 1                    # no post.log
    post_log(tmp_path / "ff_hot", {"gin_max": 0.5})
    assert vswr.main(["table", "--corners", "ff_hot", str(tmp_path)]) == 1                # figures missing
    assert vswr.main(["table", "--corners", "ss_cold", str(tmp_path)]) == 1               # no run folder
