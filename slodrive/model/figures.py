"""The model's figures: its compression curve, its OP1dB, and its two-tone IMD3 over tone spacing.

    compress_curve    the compress bench's staircase (benches/compress.sp: -20 dBm available, +1 dB
                      every 12 ns from 20 ns, ramps of 0.5 ns, each step measured over its last 20
                      whole cycles) through the model; gain of each step, dB
    op1db             the model's 1 dB compression point with a steady tone (its memory at DC)
    imd3              upper and lower IMD3 (dBc against the mean output tone) for two equal tones at
                      f1 = 2.40 GHz and f1 + spacing, each tone's output at a given level
    imd3_asym_db      the greatest |upper - lower| over SPACINGS, each tone OP1dB - 6 dB at the output
    compress_err_db   the greatest |model - transistor| gain over the steps from -20 dBm input up to
                      the transistors' input P1dB
"""

import os

import numpy as np
from scipy.optimize import brentq

from .. import MeasureError, compression
from ..rawfile import read
from .blocks import F0, R0

# the compress bench's staircase, as benches/compress.sp writes it (a test reads the deck to check)
COMPRESS_FIRST_DBM = -20.0
COMPRESS_STEPS = 24
COMPRESS_T0 = 20e-9
COMPRESS_STEP = 12e-9
COMPRESS_RAMP = 0.5e-9
COMPRESS_WINDOW = 8.163265306e-9
COMPRESS_DT = 0.25e-9        # the model's envelope step
COMPARE_FROM_DBM = -20.0     # compress_err_db: from this input up to the transistors' IP1dB

F1 = 2.40e9
SPACINGS = np.array([0.1e6, 0.2e6, 0.3e6, 0.5e6, 1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6])
TONE_BELOW_OP1DB = 6.0       # dB
TWO_TONE_POINTS = 256        # envelope samples over one period 2/spacing


def emf(p_dbm):
    """Peak EMF behind 50 ohm for an available power in dBm."""
    return np.sqrt(8 * R0 * 1e-3 * 10 ** (np.asarray(p_dbm) / 10))


def dbm_out(v_peak):
    """Power in the 50 ohm load, dBm, for a peak voltage."""
    return 10 * np.log10(np.abs(v_peak) ** 2 / (2 * R0) / 1e-3)


def staircase(steps=COMPRESS_STEPS):
    """(t, vs, windows): the compress bench's EMF staircase on the model's grid, its first `steps`
    steps, zero-padded to twice its length so that the periodic FFT starts each run from rest;
    windows are sample masks."""
    end = COMPRESS_T0 + steps * COMPRESS_STEP
    n = int(round(2 * end / COMPRESS_DT))
    t = np.arange(n) * COMPRESS_DT
    levels = emf(COMPRESS_FIRST_DBM + np.arange(steps))
    knots_t, knots_v = [0.0, COMPRESS_T0], [0.0, 0.0]
    for k, v in enumerate(levels):
        start = COMPRESS_T0 + k * COMPRESS_STEP
        knots_t += [start + COMPRESS_RAMP, start + COMPRESS_STEP]
        knots_v += [v, v]
    vs = np.interp(t, knots_t, knots_v, right=0.0)
    vs[t > end] = 0.0
    windows = []
    for k in range(steps):
        stop = COMPRESS_T0 + (k + 1) * COMPRESS_STEP
        cycles = np.floor(COMPRESS_WINDOW * F0 + 1e-6)
        windows.append((t >= stop - cycles / F0 - 1e-15) & (t < stop - 1e-15))
    return t, vs.astype(complex), windows


def compress_curve(model, last_dbm, memory=True):
    """(pin_dbm, gain_db) of each step of the staircase up to last_dbm available, from the model
    (the steps past it, which the model's stage table may not reach, are left out)."""
    steps = int(np.floor(last_dbm - COMPRESS_FIRST_DBM + 1e-9)) + 1
    if not 1 <= steps <= COMPRESS_STEPS:
        raise MeasureError(f"the staircase has no steps up to {last_dbm:.2f} dBm")
    t, vs, windows = staircase(steps)
    y = model.respond(vs, COMPRESS_DT, F0, memory=memory)
    pin = COMPRESS_FIRST_DBM + np.arange(steps)
    pout = np.array([10 * np.log10(np.mean(np.abs(y[w]) ** 2) / (2 * R0) / 1e-3) for w in windows])
    return pin, pout - pin


def steady_gain_db(model, p_dbm):
    """Transducer gain with a steady tone of p_dbm available (the memory at DC only)."""
    vs = np.full(8, emf(p_dbm), complex)
    y = model.respond(vs, 1e-9, F0)
    return dbm_out(y[0]) - p_dbm


def op1db(model):
    """(OP1dB, IP1dB) in dBm of a steady tone, the model's; IP1dB by root-finding on the gain."""
    g0 = steady_gain_db(model, -40.0)
    lo, hi = -40.0, -40.0
    while steady_gain_db(model, hi) > g0 - 1.0:
        lo, hi = hi, hi + 2.0
        if hi > 20:
            raise MeasureError("the model never compresses by 1 dB")
    ip = brentq(lambda p: steady_gain_db(model, p) - (g0 - 1.0), lo, hi, xtol=1e-4)
    return ip + g0 - 1.0, ip


def two_tone(model, spacing, p_tone_dbm):
    """Output spectrum lines of two equal tones of p_tone_dbm available each, at F1 and F1 + spacing:
    dict of the four lines' output powers, dBm (tone1, tone2, im3_lower, im3_upper)."""
    n = TWO_TONE_POINTS
    period = 2 / spacing
    dt = period / n
    t = np.arange(n) * dt
    fc = F1 + spacing / 2
    vs = emf(p_tone_dbm) * 2 * np.cos(np.pi * spacing * t)
    y = np.fft.fft(model.respond(vs.astype(complex), dt, fc)) / n
    # offsets of -spacing/2, +spacing/2, -3 spacing/2, +3 spacing/2 are bins -1, 1, -3, 3
    return {"tone1": dbm_out(y[-1]), "tone2": dbm_out(y[1]), "im3_lower": dbm_out(y[-3]),
            "im3_upper": dbm_out(y[3])}


def imd3(model, spacing, p_out_tone_dbm):
    """(upper dBc, lower dBc, input per tone dBm) with each output tone at p_out_tone_dbm (mean)."""
    def out(p_in):
        lines = two_tone(model, spacing, p_in)
        return (lines["tone1"] + lines["tone2"]) / 2

    g0 = steady_gain_db(model, -40.0)
    guess = p_out_tone_dbm - g0
    p_in = brentq(lambda p: out(p) - p_out_tone_dbm, guess - 3, guess + 6, xtol=1e-4)
    lines = two_tone(model, spacing, p_in)
    tone = (lines["tone1"] + lines["tone2"]) / 2
    return lines["im3_upper"] - tone, lines["im3_lower"] - tone, p_in


def asymmetry_sweep(model, op1db_dbm, spacings=SPACINGS):
    """[(spacing, upper dBc, lower dBc)] with each tone op1db_dbm - 6 dB at the output (the model's own
    OP1dB, from op1db), and that level (dBm out)."""
    level = op1db_dbm - TONE_BELOW_OP1DB
    rows = []
    for s in spacings:
        up, low, _ = imd3(model, s, level)
        rows.append((float(s), up, low))
    return rows, level


def imd3_asym_db(rows):
    """The greatest |upper - lower| of an asymmetry sweep's rows."""
    if not rows:
        raise MeasureError("no tone spacing in the sweep")
    return max(abs(up - low) for _, up, low in rows)


def compress_err_db(pin_model, gain_model, pin_tr, gain_tr, ip1db_tr):
    """The greatest |model - transistor| gain, dB, over the steps from COMPARE_FROM_DBM to ip1db_tr.

    Both curves must share their input steps (the same staircase)."""
    pin_model, pin_tr = np.asarray(pin_model), np.asarray(pin_tr)[:len(pin_model)]
    if len(pin_model) != len(pin_tr) or np.max(np.abs(pin_model - pin_tr)) > 0.2:
        raise MeasureError("the model's and the transistors' input steps differ")
    gain_tr = np.asarray(gain_tr)[:len(pin_model)]
    if pin_tr[-1] < ip1db_tr:
        raise MeasureError(f"the model's staircase stops at {pin_tr[-1]:.2f} dBm, below IP1dB {ip1db_tr:.2f} dBm")
    m = (pin_tr >= COMPARE_FROM_DBM - 0.2) & (pin_tr <= ip1db_tr)
    if m.sum() < 3:
        raise MeasureError(f"fewer than three steps from {COMPARE_FROM_DBM} dBm to IP1dB {ip1db_tr:.2f} dBm")
    return float(np.max(np.abs(np.asarray(gain_model)[m] - gain_tr[m])))


def transistor_curve(folder):
    """(pin_dbm, gain_db, ip1db_dbm) of each step of the transistors' compress run."""
    path = os.path.join(folder, "compress.raw")
    v = read(path)
    t, vsrc, vout, idd, vsup = (np.real(x) for x in compression.require(v, compression.VECTORS[:5], path))
    dt = compression.uniform_step(t, path)
    bounds = compression.step_bounds(t, COMPRESS_T0, COMPRESS_STEP, dt)
    pin, pout, pdc = compression.step_powers(t, vsrc, vout, vsup, idd, bounds, F0,
                                             COMPRESS_WINDOW, dt)
    compression.check_input_steps(compression.dbm(pin), COMPRESS_FIRST_DBM)
    figs, _ = compression.compression_figures(pin, pout, pdc, 3)
    return compression.dbm(pin), compression.dbm(pout) - compression.dbm(pin), figs["ip1db_dbm"]
