"""The behavioural model's own code: synthetic block tables with known answers.

- a memoryless cubic stage gives the cubic's IM3 exactly and no asymmetry;
- a drain impedance jX with an AM/PM sensitivity gives a known asymmetry, whose sign swaps with X;
- the bias's transfer from a first-order step response is the first-order pole;
- the figures pick their worst in either order and refuse what they cannot judge;
- a missing, garbled or wrong block-simulation output fails.
"""

import os
import re

import numpy as np
import pytest

from conftest import write_raw
from slodrive import MeasureError
from slodrive.model import blocks, figures
from slodrive.model.blocks import BiasEnv, Blocks, Baseband, Coils, Noise, Stage
from slodrive.model.envelope import Model

A1, A3 = 4.0, -2.0       # the stage g -> rfout: y = a1 x + a3 x^3, so F(A) = a1 + 3/4 a3 A^2
FB = np.linspace(2.30e9, 2.60e9, 31)


def synthetic(a3=A3, zdd=None, idr_c=0.0, kd=0.0, hb_step=None):
    """Blocks of a flat, memoryless cubic stage; optional drain impedance zdd(f), rectified drain
    current idr_c A^2 and drain sensitivity kd; optional bias step response."""
    amp = np.linspace(0.001, 0.6, 600)
    ytot = np.full(len(FB), 0.02 + 0.01j)
    z_lg = np.full(len(FB), 1e9 + 0j)            # no coil: Hin = Yc / Ytot = 1 below
    stage = Stage(amp=amp, gain=(A1 + 0.75 * a3 * amp ** 2).astype(complex),
                  ytot=np.full(len(amp), ytot[0]), yc=np.full(len(amp), ytot[0]),
                  idr=idr_c * amp ** 2, qg=np.zeros(len(amp)), kamp=np.array([0.0, 1.0]),
                  kg=np.zeros(2, complex), kd=np.full(2, kd, complex), f=FB,
                  t_ac=np.full(len(FB), A1 + 0j), ytot_ac=ytot, yc_ac=ytot - 1 / z_lg)
    fbb = np.geomspace(1e3, 1e9, 241)
    z = np.zeros((len(fbb), 2, 2), complex)
    z[:, 0, 0] = 10.0                              # a resistive gate feed, with no current to carry
    if zdd is not None:
        z[:, 1, 1] = zdd(fbb)
    t = np.arange(0, 250e-9, 0.41e-9)
    bias = BiasEnv(t=t, step=np.zeros(len(t)) if hb_step is None else hb_step(t), amp=0.3)
    noise = Noise(f=FB, out=np.ones(len(FB)), inp=np.ones(len(FB)), res_ratio=1.0, temp_k=300.0)
    return Blocks(stage=stage, coils=Coils(f=FB, z_lg=z_lg, z_ld=z_lg), baseband=Baseband(f=fbb, z=z),
                  bias=bias, noise=noise)


def two_tone_db(model, spacing, amp):
    """(tone, upper IM3, lower IM3) output amplitudes, dB of volts, for EMF tones of peak amp."""
    p_in = 10 * np.log10(amp ** 2 / (8 * 50) / 1e-3)
    lines = figures.two_tone(model, spacing, p_in)
    return lines["tone2"], lines["im3_upper"], lines["im3_lower"]


def test_memoryless_cubic_has_its_im3_and_no_asymmetry():
    m = Model.fit(synthetic())
    a = 0.05                                   # EMF per tone; g sees the same (Hin = 1)
    tone, up, low = two_tone_db(m, 1e6, a)
    exact_im3 = 0.75 * abs(A3) * a ** 3
    exact_tone = A1 * a + 2.25 * A3 * a ** 3
    to_dbm = lambda v: 10 * np.log10(v ** 2 / 100 / 1e-3)
    assert up == pytest.approx(to_dbm(exact_im3), abs=0.02)
    assert low == pytest.approx(to_dbm(exact_im3), abs=0.02)
    assert tone == pytest.approx(to_dbm(exact_tone), abs=0.01)
    assert abs(up - low) < 1e-6


def memory_case(sign):
    """Drain reactance X = sign * 2 pi f L, rectified current c A^2, kd = j kappa."""
    L, c, kappa = 1e-7, 0.05, 0.5
    b = synthetic(zdd=lambda f: 1j * sign * 2 * np.pi * f * L, idr_c=c, kd=1j * kappa)
    return Model.fit(b), L, c, kappa


@pytest.mark.parametrize("sign", [1, -1])
def test_drain_reactance_gives_the_known_asymmetry_and_its_sign(sign):
    m, L, c, kappa = memory_case(sign)
    a, spacing = 0.02, 1e6
    _, up, low = two_tone_db(m, spacing, a)
    # upper IM3 = (3/4 a3 + a1 kappa X c) A^3, lower = (3/4 a3 - a1 kappa X c) A^3 (module docstring)
    q = A1 * kappa * sign * 2 * np.pi * spacing * L * c
    expect = 20 * np.log10(abs(0.75 * A3 + q) / abs(0.75 * A3 - q))
    assert up - low == pytest.approx(expect, rel=0.05)
    assert np.sign(up - low) == -sign          # an inductive drain (sign 1) lowers the upper product
    assert abs(up - low) > 0.5


def test_first_order_step_response_gives_its_pole():
    tau, c = 40e-9, 1e-3
    env = BiasEnv(t=np.arange(0, 250e-9, 0.408e-9), step=None, amp=0.3)
    env.step = c * (1 - np.exp(-env.t / tau))
    f = np.array([0.0, 1e5, 1e6, 4e6, 2e7])
    h = blocks.bias_transfer(env, f)
    assert h == pytest.approx(c / (1 + 2j * np.pi * f * tau), rel=0.02)


def test_growing_step_response_fails():
    env = BiasEnv(t=np.arange(0, 250e-9, 0.408e-9), step=None, amp=0.3)
    env.step = 1e-5 * np.exp(env.t / 60e-9) * np.sin(2 * np.pi * 50e6 * env.t)
    with pytest.raises(MeasureError, match="grows"):
        blocks.bias_transfer(env, np.array([1e6]))


def test_envelope_past_the_stage_table_fails():
    m = Model.fit(synthetic())
    with pytest.raises(MeasureError, match="past the stage table"):
        figures.two_tone(m, 1e6, 20.0)


def test_imd3_asym_picks_the_worst_in_either_order():
    rows = [(1e6, -30.0, -30.2), (2e7, -30.0, -29.1)]
    assert figures.imd3_asym_db(rows) == pytest.approx(0.9)
    assert figures.imd3_asym_db(rows[::-1]) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        figures.imd3_asym_db([])


def test_compress_err_takes_the_worst_step_up_to_ip1db():
    pin = np.arange(-25.0, -2.0)
    g_tr = np.full(len(pin), 16.0)
    g_m = g_tr.copy()
    g_m[pin == -10] += 0.3
    g_m[pin == -15] -= 0.4                      # the worst, below the model's other miss
    g_m[pin == -22] += 2.0                      # below -20 dBm: not compared
    g_m[pin == -5] += 3.0                       # past IP1dB: not compared
    assert figures.compress_err_db(pin, g_m, pin, g_tr, -6.5) == pytest.approx(0.4)
    assert figures.compress_err_db(pin, g_tr, pin, g_m, -6.5) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        figures.compress_err_db(pin + 1, g_m, pin, g_tr, -6.5)
    with pytest.raises(MeasureError):
        figures.compress_err_db(pin[:10], g_m[:10], pin, g_tr, -6.5)


def deck_staircase(text):
    """(times, levels, params) of benches/compress.sp's envelope: its PWL knots evaluated with the
    deck's own .param defaults (SPICE suffixes n and p), and the EMF of its steps after env_scale."""
    suffix = lambda x: re.sub(r"(?<=[0-9.])n\b", "e-9", re.sub(r"(?<=[0-9.])p\b", "e-12", x))
    params = {}
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = value
    num = {k: float(suffix(v)) for k, v in params.items() if re.fullmatch(r"-?[0-9.e+-]+[np]?", v)}
    body = text[text.index("pwl(") + 4:text.index("+ )", text.index("pwl("))].replace("+ ", " ")
    words = body.split()
    value = lambda w: eval(suffix(w.strip("{}")), {"__builtins__": {}}, num)
    t = np.array([value(w) for w in words[0::2]])
    v = np.array([value(w) for w in words[1::2]])
    scale = 10 ** ((num["first_dbm"] + 25) / 20)
    return t, v * scale, num


def test_model_staircase_is_the_compress_decks():
    deck = os.path.join(os.path.dirname(__file__), "..", "benches", "compress.sp")
    t, v, num = deck_staircase(open(deck).read())
    levels = v[2::2][:int(num["nsteps"])]
    assert num["nsteps"] == figures.COMPRESS_STEPS
    assert num["first_dbm"] == figures.COMPRESS_FIRST_DBM
    assert levels == pytest.approx(figures.emf(figures.COMPRESS_FIRST_DBM + np.arange(figures.COMPRESS_STEPS)),
                                   rel=1e-5)
    assert t[1] == pytest.approx(figures.COMPRESS_T0)
    assert t[2] - t[1] == pytest.approx(figures.COMPRESS_RAMP)
    assert t[3] - t[1] == pytest.approx(figures.COMPRESS_STEP)
    assert np.all(np.diff(t) > 0)


def test_stage_table_refuses_missing_or_wrong_vectors(tmp_path):
    t = np.arange(0, blocks.stage_end_time() + 1e-12, 1 / blocks.F0 / 80)
    vg = 0.5 + 0.01 * np.sin(2 * np.pi * blocks.F0 * t)   # every step at 10 mV: most are wrong
    tran = {"time": t, "v(g)": vg, "ig": 0 * t, "v(rfout)": 4 * vg, "v(rfin)": 0 * t + 1e-3,
            "v(d)": 0 * t + 1.7, "v(vb)": 0 * t + 0.5, "i(vid)": 0 * t + 0.015}
    f = np.linspace(2.3e9, 2.6e9, 5)
    ac = {"frequency": f, "v(g)": 1 + 0 * f + 0j, "v(rfout)": 4 + 0 * f + 0j, "v(rfin)": 0.5 + 0 * f + 0j,
          "ig": 0.02 + 0 * f + 0j}
    with pytest.raises(MeasureError, match="amplitude at g"):
        blocks.read_stage(tran, ac, "stage.raw", "stage_ac.raw")
    del tran["i(vid)"]
    with pytest.raises(MeasureError, match="i\\(vid\\)"):
        blocks.read_stage(tran, ac, "stage.raw", "stage_ac.raw")


def test_missing_or_garbled_block_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_coils(*blocks.raw(tmp_path, "lmatch.raw"))       # missing
    (tmp_path / "lmatch.raw").write_bytes(b"Title: x\nNo. Variables: 9\ngarbage")
    with pytest.raises(MeasureError):
        blocks.read_coils(*blocks.raw(tmp_path, "lmatch.raw"))       # garbled
    f = np.linspace(2.3e9, 2.6e9, 4)
    write_raw(str(tmp_path / "lmatch.raw"), {"frequency": f + 0j, "s_1_1": 0 * f + 0.1j})
    with pytest.raises(MeasureError, match="missing"):
        blocks.read_coils(*blocks.raw(tmp_path, "lmatch.raw"))       # a vector short
    with pytest.raises(MeasureError):
        blocks.prepare(str(tmp_path / "run"), str(tmp_path / "nokit_header.spice"), "x", "y")


def test_coil_series_impedance_from_its_two_port():
    z = 7 + 70j
    s11 = z / (z + 100)
    s21 = 100 / (z + 100)
    got = blocks.series_impedance(np.array([2.45e9]), np.array([s11]), np.array([s21]), np.array([s21]),
                                  np.array([s11]))
    assert got[0] == pytest.approx(z, rel=1e-9)
