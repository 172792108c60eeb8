"""twotone: polynomial amplifiers with known IM3, OIP3 and asymmetry; the bin and slope checks refuse.

The twotone bench's two low levels give OIP3 and the slope (intercept); the asymmetry bench's high
level gives IMD3 on each side (asymmetry). The tests join both on one amplifier."""

import numpy as np
import pytest

from conftest import dbm_of_peak, twotone_vectors
from slodrive import MeasureError
from slodrive.twotone import asymmetry, intercept, tone_levels

F1, F2 = 2.40e9, 2.42e9
A1, A3 = 4.0, -16 / 3          # IIP3 amplitude sqrt(4 a1 / (3 |a3|)) = 1 V per tone (EMF)
LEVELS = (0.01, 0.02, 0.1)     # tt_a, tt_b (6 dB up), tt_hi: tone amplitudes, V


def figures(c=0.0, a3=A3, a5=0.0, levels=LEVELS, **kw):
    """Figures of y = a1 x + a3 x^3 + a5 x^5 + c xq s at the three levels."""
    lv = [tone_levels(twotone_vectors(a, a3=a3, a5=a5, c=c, **kw), f"tt{a}", F1, F2, kw.get("periods", 1))
          for a in levels]
    return intercept(lv[0], lv[1]) | asymmetry(lv[2])


def cubic_answer(amp, c=0.0, a1=A1, a3=A3):
    """Exact output amplitudes of tones and IM3 for tones of peak `amp` (see conftest.twotone_vectors):
    tones a1 A + 9/4 a3 A^3 +- c/2 A^3; lower IM3 (3/4 a3 + c/2) A^3, upper (3/4 a3 - c/2) A^3."""
    core = a1 * amp + 2.25 * a3 * amp ** 3
    return (abs(core + c / 2 * amp ** 3), abs(core - c / 2 * amp ** 3),
            abs(0.75 * a3 + c / 2) * amp ** 3, abs(0.75 * a3 - c / 2) * amp ** 3)


def test_cubic_polynomial_known_answer():
    """OIP3 = (a1 A_IIP3)^2 / (2 * 50) = 22.04 dBm; slope 3; equal sides; dBc from the cubic term."""
    fig = figures()
    assert fig["oip3_dbm"] == pytest.approx(dbm_of_peak(A1 * 1.0), abs=0.05)
    t1, t2, lo, up = cubic_answer(LEVELS[1])
    p = dbm_of_peak(t1)
    assert fig["oip3_dbm"] == pytest.approx(p + (p - dbm_of_peak(lo)) / 2, abs=1e-6)
    assert fig["im3_slope"] == pytest.approx(3.0, abs=1e-6)
    t1, t2, lo, up = cubic_answer(LEVELS[2])
    assert fig["pout_tone_hi_dbm"] == pytest.approx(dbm_of_peak(t1), abs=1e-6)
    assert fig["imd3_upper_hi_dbc"] == pytest.approx(20 * np.log10(up / t1), abs=1e-6)
    assert fig["imd3_lower_hi_dbc"] == pytest.approx(20 * np.log10(lo / t1), abs=1e-6)
    assert fig["imd3_asym_20mhz_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("c", [0.4, -0.4])
def test_memory_term_makes_sides_unequal(c):
    """c xq s adds -+c/2 A^3 to the lower/upper IM3: |-4 + 0.2| against |-4 - 0.2|, 0.87 dB apart;
    c > 0 raises the upper side, c < 0 the lower one, and the asymmetry is a magnitude either way."""
    fig = figures(c=c)
    t1, t2, lo, up = cubic_answer(LEVELS[2], c=c)
    tone = (dbm_of_peak(t1) + dbm_of_peak(t2)) / 2
    assert fig["imd3_upper_hi_dbc"] == pytest.approx(dbm_of_peak(up) - tone, abs=1e-6)
    assert fig["imd3_lower_hi_dbc"] == pytest.approx(dbm_of_peak(lo) - tone, abs=1e-6)
    assert (fig["imd3_upper_hi_dbc"] > fig["imd3_lower_hi_dbc"]) == (c > 0)
    assert fig["imd3_asym_20mhz_db"] == pytest.approx(20 * np.log10(4.2 / 3.8), abs=1e-6)


def test_two_beat_periods_give_the_same_answer():
    assert figures(c=0.4, periods=2) == pytest.approx(figures(c=0.4), abs=1e-6)


def test_fifth_order_low_levels_fail_the_slope_check():
    """IM3 from a5 x^5 rises 5 dB/dB: the low levels are not in the cubic region."""
    with pytest.raises(MeasureError, match="not in the cubic region"):
        figures(a3=0.0, a5=-50.0)


def test_levels_not_six_db_apart_fail():
    with pytest.raises(MeasureError, match="not 6 dB"):
        figures(levels=(0.01, 0.03, 0.1))


@pytest.mark.parametrize("kw, message", [
    (dict(dt=3e-12), "not whole"),                       # 50 ns is 16666.67 samples: off the bins
    (dict(f2=2.47e9), "not a whole multiple"),           # f1 / (f2 - f1) = 34.3
    (dict(dt=80e-12), "sampling too coarse"),
])
def test_tones_off_the_bins_fail(kw, message):
    f2 = kw.get("f2", F2)
    v = twotone_vectors(0.01, **kw)
    with pytest.raises(MeasureError, match=message):
        tone_levels(v, "off", F1, f2, 1)


def test_too_few_samples_for_the_periods_fail():
    v = twotone_vectors(0.01, periods=1, lead=0.0)
    with pytest.raises(MeasureError, match="fewer than 2 beat periods"):
        tone_levels(v, "few", F1, F2, 2)


def test_asymmetry_is_named_by_its_spacing():
    """At 20 MHz the row's name; at any other spacing imd3_asym_db with spacing_mhz, never the 20 MHz name."""
    lv = tone_levels(twotone_vectors(0.1, c=0.4, f2=2.405e9), "hi5", F1, 2.405e9, 1)
    fig = asymmetry(lv, spacing_hz=5e6)
    assert "imd3_asym_20mhz_db" not in fig
    assert fig["spacing_mhz"] == pytest.approx(5.0)
    assert fig["imd3_asym_db"] == pytest.approx(20 * np.log10(4.2 / 3.8), abs=1e-6)
