"""compression: a Rapp amplifier in 1 dB steps with a known 1 dB point, the worst picks, and the refusals."""

import numpy as np
import pytest

from conftest import compress_vectors, dbm_of_peak, rapp
from slodrive import MeasureError
from slodrive.compression import (compression_figures, device_vmax, first_at_or_past, fourier,
                                  greatest_within, interpolate_at, measure)

F0, T0, STEP, WINDOW = 2.45e9, 5e-9, 10e-9, 5e-9


def rapp_1db_input(gain=2.0, asat=1.0, p=2.0):
    """Input amplitude where the Rapp gain is 1 dB down: (g a / asat)^(2p) = 10^(p/10) - 1."""
    return asat / gain * (10 ** (p / 10) - 1) ** (1 / (2 * p))


def test_rapp_known_answer():
    """gain = 4 g^2 (EMF to load, 50 ohm both): 12.04 dB; IP1dB -3.21 dBm; OP1dB 7.84 dBm; PAE 20.7%."""
    vectors, a_in = compress_vectors()
    fig = measure(vectors, "rapp", F0, T0, STEP, WINDOW, first_dbm=-25.0)
    a1 = rapp_1db_input()
    ip1db = 10 * np.log10(a1 ** 2 / (8 * 50) / 1e-3)
    op1db = dbm_of_peak(rapp(a1, 2.0, 1.0, 2.0))
    assert fig["gain_ss_db"] == pytest.approx(10 * np.log10(4 * 2.0 ** 2), abs=0.01)
    assert fig["ip1db_dbm"] == pytest.approx(ip1db, abs=0.05)
    assert fig["op1db_dbm"] == pytest.approx(op1db, abs=0.05)
    assert fig["op1db_dbm"] - fig["ip1db_dbm"] == pytest.approx(fig["gain_ss_db"] - 1)
    pae = 100 * (10 ** (op1db / 10) - 10 ** (ip1db / 10)) * 1e-3 / 27e-3
    assert fig["pae_pct"] == pytest.approx(pae, rel=0.02)
    # vmax is |vd - vs1| = 1.25 + a_out over the first step at or past 1 dB, not the one before or after
    comp = 20 * np.log10(2.0 * a_in / rapp(a_in, 2.0, 1.0, 2.0))
    j = int(np.argmax(comp >= 1))
    assert fig["vmax_v"] == pytest.approx(1.25 + rapp(a_in[j], 2.0, 1.0, 2.0), abs=2e-3)
    assert abs(fig["vmax_v"] - 1.25 - rapp(a_in[j - 1], 2.0, 1.0, 2.0)) > 0.02
    assert fig["comp_max_db"] == pytest.approx(comp[-1], abs=0.02)


def test_fourier_on_a_window_of_whole_cycles_not_whole_samples():
    """12 cycles of 2.45 GHz at 7 ps steps (not a whole number of samples): mean and fundamental exact."""
    t = 3e-9 + np.arange(int(12 / F0 / 7e-12)) * 7e-12
    x = 0.2 + 0.5 * np.cos(2 * np.pi * F0 * t + 1.0) + 0.1 * np.cos(4 * np.pi * F0 * t)
    mean, c1 = fourier(t, x, F0, 5)
    assert mean == pytest.approx(0.2, abs=1e-9)
    assert c1 == pytest.approx(0.5 * np.exp(1j), abs=1e-9)


@pytest.mark.parametrize("values, index", [([0.0, 0.4, 1.3, 2.5], 2), ([0.0, 1.0, 0.6, 2.0], 1),
                                           ([0.1, 0.9, 0.99, 1.01], 3)])
def test_first_step_at_or_past(values, index):
    assert first_at_or_past(values, 1.0) == index


def test_first_step_at_or_past_fails_when_none_reaches():
    with pytest.raises(MeasureError, match="never reaches"):
        first_at_or_past([0.1, 0.5, 0.9], 1.0)


@pytest.mark.parametrize("y, expected", [([0.2, 1.6], -20 + 0.8 / 1.4), ([1.6, 0.2], -20 + 0.6 / 1.4)])
def test_interpolate_at_either_slope(y, expected):
    assert interpolate_at(np.array([-21.0, -20.0, -19.0]), np.array([0.0, *y]), 2, 1.0) == pytest.approx(expected)


@pytest.mark.parametrize("which", range(6))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("where", [0, 2, 4])
def test_device_vmax_picks_each_voltage_in_either_sign(which, sign, where):
    """Each of |vd-vs1|, |vcas-vs1|, |vd-vcas|, |vs1|, |vg|, |vs1-vg| in turn the largest (2.5 V; the others
    at most 1.25 V there), positive or negative, at the start, middle or end of the step."""
    h, f = 1.25 * sign, 2.5 * sign
    peaks = [dict(vd=f, vs1=0, vg=0, vcas=h), dict(vd=h, vs1=0, vg=0, vcas=f), dict(vd=h, vs1=0, vg=0, vcas=-h),
             dict(vd=f, vs1=f, vg=h, vcas=f), dict(vd=h, vs1=h, vg=f, vcas=h), dict(vd=h, vs1=h, vg=-h, vcas=h)]
    v = {"vd": np.full(5, 1.0), "vs1": np.full(5, 0.5), "vg": np.full(5, 0.9), "vcas": np.full(5, 1.3)}
    for node, value in peaks[which].items():
        v[node][where] = value
    assert device_vmax(v["vd"], v["vs1"], v["vg"], v["vcas"]) == pytest.approx(2.5)


def steps(gain_db, pin0=-25.0, pdc=0.03):
    """Per-step powers (W) for the given gains, input rising 1 dB a step."""
    pin_dbm = pin0 + np.arange(len(gain_db))
    return 1e-3 * 10 ** (pin_dbm / 10), 1e-3 * 10 ** ((pin_dbm + np.asarray(gain_db)) / 10), np.full(len(gain_db), pdc)


@pytest.mark.parametrize("gains, j, ip1db", [
    ([12, 12, 12, 11.8, 11.4, 10.6, 9.0], 5, -21 + 0.4 / 0.8),              # between steps 4 and 5
    ([12, 12, 12, 10.8, 11.5, 10.0, 9.0], 3, -23 + 1 / 1.2),                # a later recovery does not move it
    ([12, 12.1, 11.95, 12.3, 11.5, 10.5], 5, -21 + 1 - (36.05 / 3 - 11.5)),  # expansion, then compression
])
def test_one_db_step_and_interpolation(gains, j, ip1db):
    figures, step = compression_figures(*steps(gains), flat_steps=3)
    assert step == j
    assert figures["ip1db_dbm"] == pytest.approx(ip1db)
    assert figures["gain_ss_db"] == pytest.approx(np.mean(gains[:3]))
    assert figures["comp_max_db"] == pytest.approx(np.mean(gains[:3]) - min(gains))


def test_never_compresses_fails():
    vectors, _ = compress_vectors(asat=100.0)
    with pytest.raises(MeasureError, match="never reaches 1 dB"):
        measure(vectors, "lin", F0, T0, STEP, WINDOW, first_dbm=-25.0)


def test_gain_not_flat_over_first_steps_fails():
    vectors, _ = compress_vectors(first_dbm=-7.0, nsteps=14)  # 0.2 to 0.5 dB compressed already
    with pytest.raises(MeasureError, match="not flat"):
        measure(vectors, "steep", F0, T0, STEP, WINDOW, first_dbm=-7.0)


def test_short_last_step_fails():
    vectors, _ = compress_vectors()
    cut = {k: v[:-400] for k, v in vectors.items()}
    with pytest.raises(MeasureError, match="short"):
        measure(cut, "short", F0, T0, STEP, WINDOW, first_dbm=-25.0)


@pytest.mark.parametrize("t0, step, first, message", [
    (T0, 20e-9, -24.0, "input rises"),        # the deck's step is 10 ns, the option says 20 ns
    (T0 + 5e-9, STEP, -25.0, "short|input rises"),
    (T0, STEP, -20.0, "first step's input"),
])
def test_options_that_do_not_match_the_deck_fail(t0, step, first, message):
    vectors, _ = compress_vectors()
    with pytest.raises(MeasureError, match=message):
        measure(vectors, "opts", F0, t0, step, WINDOW, first_dbm=first)


def test_window_longer_than_a_step_or_under_a_cycle_fails():
    vectors, _ = compress_vectors(nsteps=6)
    with pytest.raises(MeasureError, match="longer than a step"):
        measure(vectors, "w", F0, T0, STEP, 12e-9, first_dbm=-25.0)
    with pytest.raises(MeasureError, match="no whole cycle"):
        measure(vectors, "w", F0, T0, STEP, 0.3e-9, first_dbm=-25.0)


def test_absolute_maximum_input_is_the_step_before_the_limit():
    """vmax of each step is 1.25 + a_out (the Rapp output's peak): a limit between two steps' values
    gives the lower step, its input and its device voltage; the 1 dB figures are unchanged."""
    vectors, a_in = compress_vectors()
    v_step = 1.25 + rapp(a_in, 2.0, 1.0, 2.0)
    k = 20
    limit = (v_step[k] + v_step[k + 1]) / 2
    plain = measure(vectors, "rapp", F0, T0, STEP, WINDOW, first_dbm=-25.0)
    fig = measure(vectors, "rapp", F0, T0, STEP, WINDOW, first_dbm=-25.0, vlimit=limit)
    assert fig["pin_vlimit_dbm"] == pytest.approx(-25.0 + k, abs=0.01)
    assert fig["vmax_vlimit_v"] == pytest.approx(v_step[k], abs=2e-3)
    assert {n: fig[n] for n in plain} == plain


@pytest.mark.parametrize("vmax, index", [([1.0, 1.2, 1.4, 2.0], 2), ([1.0, 1.2, 2.0, 1.1], 1),
                                         ([1.4, 1.0, 1.6, 1.2], 1)])
def test_greatest_within_stops_at_the_first_step_over(vmax, index):
    """A step back within the limit after one over it does not count (an absolute maximum holds below it)."""
    assert greatest_within(vmax, 1.5) == index


@pytest.mark.parametrize("vmax, limit, message", [
    ([1.6, 1.7, 1.8], 1.5, "already over"),
    ([1.0, 1.2, 1.4], 1.5, "does not reach"),
    ([1.0, float("nan"), 1.8], 1.5, "not usable"),
    ([1.0, 1.2, 1.8], float("nan"), "not usable"),
])
def test_greatest_within_refuses_what_cannot_give_the_step(vmax, limit, message):
    with pytest.raises(MeasureError, match=message):
        greatest_within(vmax, limit)
