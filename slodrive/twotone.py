"""Two-tone intermodulation from an FFT over whole beat periods (the `twotone` and `asymmetry` benches).

Tones at f1 < f2; third-order products at 2 f1 - f2 (lower) and 2 f2 - f1 (upper). Over K whole
beat periods, K / (f2 - f1), every tone and product is a whole number of cycles and falls on a bin
when f1 is a whole multiple of f2 - f1 and the window a whole number of samples, so no window
function is needed; `fft_window` checks both. Amplitudes from the FFT: A_k = 2 |X_k| / N.

    P(f)      = A^2 / (2 * 50)  at the load (vout),  A^2 / (8 * 50) available from the source (vsrc)
    OIP3_side = Ptone + (Ptone - P_IM3,side) / 2, Ptone the mean of the two tones' output (dBm);
                oip3 is the mean of the two sides
    im3_slope = d P_IM3 / d Pin_tone between the two low levels (dB/dB), 3 in the cubic region
    IMD3_side (dBc) = P_IM3,side - Ptone;  asymmetry = |upper - lower|
"""

import numpy as np

from . import MeasureError
from .compression import R0, dbm
from .rawfile import require, uniform_step

SLOPE_RANGE = (2.5, 3.5)  # dB/dB: the low levels must be in the cubic region
LEVEL_STEP_DB = 6.0       # tt_b's tones are this far above tt_a's
LEVEL_TOL_DB = 0.5


def fft_window(t, f1, f2, periods, path):
    """Return N, the samples in the last `periods` beat periods; each tone and product must fall on a bin."""
    dt = uniform_step(t, path)
    df = f2 - f1
    if not df > 0 or abs(f1 / df - round(f1 / df)) > 1e-6:
        raise MeasureError(f"f1 {f1:.6g} Hz is not a whole multiple of f2 - f1 = {df:.6g} Hz: tones miss the bins")
    if 0.5 / dt < 3 * f2:
        raise MeasureError(f"sampling too coarse: step {dt:.3g} s, Nyquist below 3 f2")
    exact = periods / df / dt
    n = int(round(exact))
    if abs(exact - n) > 1e-6 * n:
        raise MeasureError(f"{periods} beat periods are {exact:.6f} samples, not whole: products miss the bins")
    if n > len(t):
        raise MeasureError(f"{path}: {len(t)} samples, fewer than {periods} beat periods ({n})")
    return n


def amplitudes(x, n):
    """Peak amplitude of each FFT bin of the last n samples of x: 2 |X_k| / n."""
    return 2 * np.abs(np.fft.rfft(np.real(x[-n:]))) / n


def bin_of(f, n, dt):
    """The FFT bin of frequency f over n samples of step dt (f must fall on a bin)."""
    return int(round(f * n * dt))


def tone_levels(vectors, path, f1, f2, periods):
    """Return dict of dBm: 'in1', 'in2' (available), 'out1', 'out2', 'im3_lower', 'im3_upper' (load)."""
    t, vsrc, vout = require(vectors, ["time", "vsrc", "vout"], path)
    t = np.real(t)
    n = fft_window(t, f1, f2, periods, path)
    dt = uniform_step(t, path)
    a_in, a_out = amplitudes(vsrc, n), amplitudes(vout, n)
    freqs = {"1": f1, "2": f2, "im3_lower": 2 * f1 - f2, "im3_upper": 2 * f2 - f1}
    k = {name: bin_of(f, n, dt) for name, f in freqs.items()}
    levels = {
        "in1": dbm(a_in[k["1"]] ** 2 / (8 * R0)),
        "in2": dbm(a_in[k["2"]] ** 2 / (8 * R0)),
        "out1": dbm(a_out[k["1"]] ** 2 / (2 * R0)),
        "out2": dbm(a_out[k["2"]] ** 2 / (2 * R0)),
        "im3_lower": dbm(a_out[k["im3_lower"]] ** 2 / (2 * R0)),
        "im3_upper": dbm(a_out[k["im3_upper"]] ** 2 / (2 * R0)),
    }
    if not all(np.isfinite(v) for v in levels.values()):
        raise MeasureError(f"{path}: a tone or product is exactly zero")
    return levels


def tone_out(lv):
    """Output per tone, dBm: the mean of the two tones."""
    return (lv["out1"] + lv["out2"]) / 2


def tone_in(lv):
    """Available input per tone, dBm: the mean of the two tones."""
    return (lv["in1"] + lv["in2"]) / 2


def oip3_dbm(lv):
    """Mean over the two sides of Ptone + (Ptone - P_IM3) / 2."""
    p = tone_out(lv)
    return np.mean([p + (p - lv[side]) / 2 for side in ("im3_lower", "im3_upper")])


def im3_slopes(lv_a, lv_b):
    """IM3 rise per dB of input tone level from a to b, for (lower, upper)."""
    rise = tone_in(lv_b) - tone_in(lv_a)
    if abs(rise - LEVEL_STEP_DB) > LEVEL_TOL_DB:
        raise MeasureError(f"tt_b's tones are {rise:.2f} dB above tt_a's, not {LEVEL_STEP_DB:g} dB")
    return tuple((lv_b[s] - lv_a[s]) / rise for s in ("im3_lower", "im3_upper"))


def imd3_dbc(lv, side):
    """IM3 on one side relative to the output per tone, dBc."""
    return lv[side] - tone_out(lv)


def intercept(lv_a, lv_b):
    """OIP3 and the IM3 slope from the two low levels' tone_levels (the `twotone` bench)."""
    slopes = im3_slopes(lv_a, lv_b)
    lo, hi = SLOPE_RANGE
    if not all(lo <= s <= hi for s in slopes):
        raise MeasureError(
            f"IM3 slope {slopes[0]:.2f} (lower), {slopes[1]:.2f} (upper) dB/dB, outside {lo}-{hi}: "
            "the low levels are not in the cubic region")
    return {"oip3_dbm": oip3_dbm(lv_b), "im3_slope": float(np.mean(slopes))}


def asymmetry(lv_hi, spacing_hz=20e6):
    """Output per tone, IMD3 on each side and their asymmetry at the high level (the `asymmetry` bench).

    The asymmetry is named imd3_asym_20mhz_db at the bench's 20 MHz spacing; at any other spacing it
    is imd3_asym_db, given with spacing_mhz."""
    upper, lower = imd3_dbc(lv_hi, "im3_upper"), imd3_dbc(lv_hi, "im3_lower")
    figures = {"pout_tone_hi_dbm": tone_out(lv_hi), "imd3_upper_hi_dbc": upper, "imd3_lower_hi_dbc": lower}
    if abs(spacing_hz - 20e6) <= 1.0:
        figures["imd3_asym_20mhz_db"] = abs(upper - lower)
    else:
        figures["imd3_asym_db"] = abs(upper - lower)
        figures["spacing_mhz"] = spacing_hz / 1e6
    return figures
