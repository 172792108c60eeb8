"""stability: K and |delta| against closed forms, R6's rounding trap, and the band/wide worst picks."""

from pathlib import Path

import numpy as np
import pytest
import skrf

from conftest import sp_vectors_from_y
from slodrive import MeasureError
from slodrive.rawfile import read
from slodrive.stability import delta, measure, rollett_k

CASES = Path(__file__).parent / "cases"


def k_of(y):
    """K from a (n, 2, 2) Y array."""
    return rollett_k(y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1])


def k_textbook(s):
    """K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|): the form R6 warns against."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))


def round6(s):
    """S printed at 6 significant digits, as a .print or .meas would give it."""
    return np.vectorize(lambda z: complex(float(f"{z.real:.6g}"), float(f"{z.imag:.6g}")))(s)


@pytest.mark.parametrize("loss_db", [0.5, 3.0, 6.0, 20.0])
def test_matched_attenuator(loss_db):
    """S11 = S22 = 0, S21 = S12 = a: K = (1 + a^4) / (2 a^2), |delta| = a^2."""
    a = 10 ** (-loss_db / 20)
    s = np.array([[[0, a], [a, 0]]], dtype=complex)
    y = skrf.network.s2y(s, z0=50)
    assert k_of(y)[0] == pytest.approx((1 + a ** 4) / (2 * a ** 2), rel=1e-12)
    assert delta(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])[0] == pytest.approx(a ** 2, rel=1e-12)


def near_open_pi(f=10e6, g=np.sqrt(0.025) * 1e-9, c_shunt=0.8e-12, b_couple=1e-9):
    """Y of a pi: g + j w c_shunt at each port, j b_couple between: K = 1 + 2 g^2 / b_couple^2."""
    ya = g + 2j * np.pi * f * c_shunt
    yc = 1j * b_couple
    return np.array([[[ya + yc, -yc], [-yc, ya + yc]]]), 1 + 2 * g ** 2 / b_couple ** 2


def test_near_open_two_port_k_from_y_where_six_digit_s_fails():
    """R6: nearly lossless, nearly open ports (1 - |S11|^2 ~ 3e-8, |S12 S21| ~ 1e-14), K = 1.05.

    From Y in double precision K is exact; from S at 6 digits it is nonsense (here ~28), and even
    converting those 6-digit S back to Y cannot recover it: the digits are gone.
    """
    y, k_true = near_open_pi()
    assert k_true == pytest.approx(1.05)
    assert k_of(y)[0] == pytest.approx(k_true, rel=1e-9)
    s6 = round6(skrf.network.y2s(y, z0=50))
    assert abs(k_textbook(s6)[0] - k_true) > 1
    assert abs(k_of(skrf.network.s2y(s6, z0=50))[0] - k_true) > 1


def test_near_open_ngspice_case_gives_k_from_its_y():
    """The same pi simulated by ngspice (tests/cases/near_open.sp): its Y gives K = 1.05 to 1e-6,
    while the textbook form on its double-precision S is already ~3% off."""
    d = read(CASES / "near_open.ngraw")
    k = rollett_k(d["y_1_1"], d["y_1_2"], d["y_2_1"], d["y_2_2"])[0]
    assert k == pytest.approx(1.05, rel=1e-6)
    s = np.array([[[d["s_1_1"][0], d["s_1_2"][0]], [d["s_2_1"][0], d["s_2_2"][0]]]])
    assert abs(k_textbook(s)[0] - 1.05) > 0.01


def test_potentially_unstable_two_port_has_k_below_one():
    """A transconductance with feedback, y = [[g, -jb], [gm, g]]: K = (2 g^2 - Re(-j b gm)) / (b gm)."""
    g, b, gm = 1e-3, 2e-3, 80e-3
    k = rollett_k(g, -1j * b, gm, g)
    assert k == pytest.approx(2 * g ** 2 / (b * gm))
    assert k < 1


def test_unilateral_two_port_fails():
    with pytest.raises(MeasureError, match="unilateral"):
        rollett_k(np.array([1e-3]), np.array([0j]), np.array([0.08]), np.array([1e-3]))


def sp_vectors(f, s21, k_scale=1.0):
    """A band or wide file's vectors: S21 as given, small S11/S22 rising with index; Y from skrf, K set by k_scale."""
    n = len(f)
    s = np.zeros((n, 2, 2), complex)
    s[:, 1, 0] = s21
    s[:, 0, 1] = 0.01 * k_scale
    s[:, 0, 0] = 0.1 + 0.2 * np.arange(n) / n
    s[:, 1, 1] = 0.3 - 0.2 * np.arange(n) / n
    y = skrf.network.s2y(s, z0=50)
    names = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    vec = {"frequency": f + 0j}
    vec.update({nm: s[:, i, j] for nm, (i, j) in zip(names, [(0, 0), (0, 1), (1, 0), (1, 1)])})
    vec.update({"y" + nm[1:]: y[:, i, j] for nm, (i, j) in zip(names, [(0, 0), (0, 1), (1, 0), (1, 1)])})
    return vec, k_of(y), delta(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])


BAND = np.linspace(2.40e9, 2.50e9, 11)
WIDE = np.logspace(7, 10, 61)


@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_picks_in_both_orders(order):
    """S21 least, S11 and S22 greatest over the band, whichever end or middle holds them."""
    s21 = np.array([4.0, 3.9, 3.7, 3.5, 3.2, 3.3, 3.6, 3.8, 4.1, 4.2, 4.3])[::order]
    band, k_band, d_band = sp_vectors(BAND, s21)
    band["s_1_1"], band["s_2_2"] = band["s_1_1"][::order], band["s_2_2"][::order]
    wide, k_wide, d_wide = sp_vectors(WIDE, np.full(61, 3.0))
    fig = measure(wide, band, "wide", "band")
    assert fig["s21_min_db"] == pytest.approx(20 * np.log10(3.2))
    assert fig["s11_max_db"] == pytest.approx(20 * np.log10(np.abs(band["s_1_1"]).max()))
    assert fig["s22_max_db"] == pytest.approx(20 * np.log10(0.3))
    assert fig["k_min_band"] == pytest.approx(k_band.min())


@pytest.mark.parametrize("worse", ["wide", "band"])
def test_k_min_and_delta_max_over_both_files(worse):
    """k_min and delta_max take the worse of the wide and the band file, whichever it is."""
    band, k_band, d_band = sp_vectors(BAND, np.full(11, 3.0), k_scale=2.0 if worse == "band" else 1.0)
    wide, k_wide, d_wide = sp_vectors(WIDE, np.linspace(1.0, 3.0, 61), k_scale=2.0 if worse == "wide" else 1.0)
    fig = measure(wide, band, "wide", "band")
    k_all = np.concatenate([k_wide, k_band])
    assert fig["k_min"] == pytest.approx(k_all.min())
    assert fig["k_min"] == pytest.approx((k_wide if worse == "wide" else k_band).min())
    assert fig["delta_max"] == pytest.approx(np.concatenate([d_wide, d_band]).max())
    assert fig["k_min_band"] == pytest.approx(k_band.min())


def test_band_file_must_cover_the_band():
    band, _, _ = sp_vectors(BAND[:-2], np.full(9, 3.0))
    wide, _, _ = sp_vectors(WIDE, np.full(61, 3.0))
    with pytest.raises(MeasureError, match="not 2.4e\\+09-2.5e\\+09 Hz"):
        measure(wide, band, "wide", "band")


# ---- the wide sweep to any stop frequency (make stability-60g): load-plane mu, K's spans, |S22|

from slodrive.stability import k_spans, mu_load, wide_figures  # noqa: E402


def mu_by_search(s11, s12, s21, s22, n=4000):
    """mu's meaning, searched: the least |Gamma_L| at which |Gamma_in| reaches 1 (Gamma_in = S11 +
    S12 S21 GL / (1 - S22 GL)), found by bisection on the radius over n angles."""
    angles = np.exp(2j * np.pi * np.arange(n) / n)

    def reaches(r):
        gl = r * angles
        return np.max(np.abs(s11 + s12 * s21 * gl / (1 - s22 * gl))) >= 1

    lo, hi = 0.0, 1.0
    while not reaches(hi):
        lo, hi = hi, 2 * hi
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if reaches(mid) else (mid, hi)
    return hi


def test_mu_matched_attenuator():
    """S11 = S22 = 0, S12 = S21 = a: mu = 1 / a^2 (no load at all reaches |Gamma_in| = 1 within 1/a^2)."""
    for a in (0.5, 0.9):
        assert mu_load(0, a, a, 0) == pytest.approx(1 / a ** 2, rel=1e-12)


@pytest.mark.parametrize("s", [(0.5 + 0.2j, 0.08 - 0.05j, 2.0 + 1.5j, 0.3 - 0.6j),
                               (0.3 - 0.6j, 0.3 + 0.1j, 2.0 + 1.5j, 0.5 + 0.2j),
                               (-0.7 + 0.1j, 0.05j, 4.0 - 1.0j, 0.8 + 0.1j)])
def test_mu_is_the_load_plane_distance(s):
    """Against the search of its meaning, on amplifiers with unequal complex S11 and S22: a swap of the
    ports (the source-plane mu'), a lost conjugate or a sign on delta gives another number."""
    s11, s12, s21, s22 = s
    want = mu_by_search(*s)
    assert mu_load(*s) == pytest.approx(want, rel=1e-6)
    d = s11 * s22 - s12 * s21
    source_plane = (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + abs(s12 * s21))
    no_conj = (1 - abs(s11) ** 2) / (abs(s22 - d * s11) + abs(s12 * s21))
    plus_delta = (1 - abs(s11) ** 2) / (abs(s22 + d * np.conj(s11)) + abs(s12 * s21))
    for wrong in (source_plane, no_conj, plus_delta):
        assert abs(wrong - want) > 1e-3 * want
    # S12 and S21 enter as their product: exchanging them changes nothing (a reversed two-port does)
    assert mu_load(s11, s21, s12, s22) == pytest.approx(want, rel=1e-6)
    assert abs(mu_load(s22, s21, s12, s11) - want) > 1e-3 * want


def test_mu_below_one_where_a_load_oscillates():
    """|S22| > 1 at the output: a load near 1/S22* makes the input reach 1: mu < 1."""
    s = (0.2, 0.1, 3.0, 1.003)
    assert mu_load(*s) < 1
    assert mu_load(*s) == pytest.approx(mu_by_search(*s), rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_k_spans_in_both_orders(order):
    f = np.arange(1.0, 11.0)
    k = np.array([2, 1.5, 1.01, 0.96, 0.99, 1.2, 3, 1.0, 1.1, 1.2])[::order]
    spans = k_spans(f, k)
    if order == 1:
        assert spans == [(1, 3), (6, 7), (9, 10)]   # K = 1 exactly is not K > 1
    else:
        assert spans == [(1, 2), (4, 5), (8, 10)]
    assert k_spans(f, np.full(10, 0.5)) == []
    assert k_spans(f, np.full(10, 2.0)) == [(1, 10)]


def wide_case(f, k_dip_at=None):
    """A wide file: a passive-ish amplifier whose feedback conductance rises near k_dip_at (Hz)."""
    w = 2 * np.pi * f
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = 0.02 + 1j * w * 0.3e-12
    y[:, 1, 1] = 0.02 + 1j * w * 0.2e-12
    y[:, 0, 1] = -1j * w * 20e-15 - 1e-4
    y[:, 1, 0] = 0.08 - 1j * w * 20e-15
    if k_dip_at is not None:
        y[:, 1, 1] -= 0.0195 * np.exp(-((np.log(f / k_dip_at)) / 0.05) ** 2)
    vec, s = sp_vectors_from_y(f, y)
    return vec, s, k_of(y)


def test_wide_figures_to_60_ghz():
    f = np.logspace(7, np.log10(60e9), 757)
    vec, s, k = wide_case(f, k_dip_at=30e9)
    fig = wide_figures(vec, "w", (10e6, 60e9))
    assert fig["k_min"] == pytest.approx(k.min()) and fig["k_min"] < 1
    assert fig["k_min_ghz"] == pytest.approx(f[np.argmin(k)] / 1e9)
    assert 25 < fig["k_min_ghz"] < 35
    mu = mu_load(s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1])
    assert fig["mu_min"] == pytest.approx(mu.min()) and fig["mu_min"] < 1
    assert fig["s22_max"] == pytest.approx(np.abs(s[:, 1, 1]).max())
    first_bad = f[np.flatnonzero(k <= 1)[0]]
    assert fig["k_gt1_to_ghz"] * 1e9 < first_bad and fig["k_gt1_to_ghz"] > 20
    assert fig["k_le1_points"] == np.count_nonzero(k <= 1) > 0
    assert fig["f_stop_ghz"] == pytest.approx(60)
    # stable everywhere: K > 1 to the sweep's end, no failing point
    vec, _, k = wide_case(f)
    fig = wide_figures(vec, "w", (10e6, 60e9))
    assert fig["k_min"] > 1 and fig["k_gt1_to_ghz"] == pytest.approx(60) and fig["k_le1_points"] == 0


def test_wide_figures_refuse_a_short_sweep():
    vec, _, _ = wide_case(np.logspace(7, 10, 601))
    with pytest.raises(MeasureError, match="not 1e\\+07-6e\\+10 Hz"):
        wide_figures(vec, "w", (10e6, 60e9))


def test_corner_of_labels():
    from slodrive.stability import corner_of
    corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corner_of("ss_hot_fstop_60000000000.0", corners) == "ss_hot"
    assert corner_of("tt", corners) == "tt" and corner_of("ttx", corners) is None


def test_table_reads_each_corners_run(tmp_path):
    from conftest import write_raw
    from slodrive.stability import main
    f = np.logspace(7, np.log10(60e9), 757)
    for ext, dip in (("c", 30e9), ("rc", None)):
        for corner in ("tt", "ss_hot"):
            d = tmp_path / ext / f"{corner}_fstop_60000000000.0"
            d.mkdir(parents=True)
            write_raw(d / "sp_wide.raw", wide_case(f, k_dip_at=dip)[0])
    args = ["table", str(tmp_path / "c"), str(tmp_path / "rc"), "--corners", "tt,ss_hot", "--names", "C only", "RC"]
    assert main(args) == 0
    assert main(["table", str(tmp_path / "c"), "--corners", "tt,ff_cold", "--names", "C only"]) == 1
    assert main(["table", str(tmp_path / "c"), "--corners", "tt", "--names", "C only", "RC"]) == 1


def test_table_lines(tmp_path):
    from conftest import write_raw
    from slodrive.stability import table
    f = np.logspace(7, np.log10(60e9), 757)
    (tmp_path / "c" / "tt").mkdir(parents=True)
    write_raw(tmp_path / "c" / "tt" / "sp_wide.raw", wide_case(f, k_dip_at=30e9)[0])
    (tmp_path / "rc" / "tt").mkdir(parents=True)
    write_raw(tmp_path / "rc" / "tt" / "sp_wide.raw", wide_case(f)[0])
    lines = table([str(tmp_path / "c"), str(tmp_path / "rc")], ["C only", "RC"], ["tt"])
    assert lines[1].startswith("C only") and "GHz" in lines[1] and not lines[1].endswith("all (0.01-60 GHz)")
    assert lines[2].startswith("RC") and lines[2].endswith("all (0.01-60 GHz)")
