"""One-tone compression from a stepped transient (the `compress` bench).

The source's EMF vsrc steps up by 1 dB every `step` seconds from `t0` on. Over the last whole
cycles of each step (`window` seconds, rounded down to whole cycles of f0):

    Pin  = |Vsrc|^2 / (8 * 50)     available power, from the measured fundamental of the EMF
    Pout = |Vout|^2 / (2 * 50)     power in the 50 ohm load
    Pdc  = mean(vsup * idd)        supply power
    gain = Pout / Pin,  compression = gain_ss - gain (dB),  PAE = (Pout - Pin) / Pdc

gain_ss is the mean gain of the first (lowest) steps, which must agree within 0.2 dB. IP1dB is the
input where compression reaches 1 dB, interpolated in dB between the steps either side;
OP1dB = IP1dB + gain_ss - 1; PAE is interpolated there. vmax is the greatest device voltage over the
whole step where the 1 dB point lies (the first step at or past 1 dB of compression).

Given the run's MOS devices (slodrive.devices: each with its kind and its drain, gate and source nets,
whose voltages the raw file holds), also vmax_thin_v and vmax_5v_v: the greatest |Vds|, |Vgs|, |Vgd| of
every thin and of every 5 V device over the same step (design review HV1). A kind with no device prints
no figure; a device of another kind, or a net missing from the file, fails.

Given a device-voltage limit (vlimit), also the absolute-maximum input: the greatest step whose
device voltage, and every lower step's, stays within the limit (pin_vlimit_dbm, its available input,
and vmax_vlimit_v, its device voltage). A deck whose first step is already over the limit, or whose
last step is still within it, cannot give that step, and fails.
"""

import numpy as np

from . import MeasureError
from .rawfile import require, uniform_step

R0 = 50.0          # ohm, the ports' reference
FLAT_DB = 0.2      # the first steps' gains must agree within this
STEP_DB = 1.0      # the deck's input step
STEP_TOL_DB = 0.1  # measured input steps must be STEP_DB within this
FIRST_TOL_DB = 0.5 # the first step's measured input must be --first-dbm within this
VECTORS = ["time", "vsrc", "vout", "idd", "vsup", "vd", "vs1", "vg", "vcas"]


def dbm(p_w):
    """Power in dBm from watts."""
    return 10 * np.log10(np.asarray(p_w) / 1e-3)


def fourier(t, x, f0, nharm):
    """Return (mean, complex peak amplitude at f0) of x over its samples.

    A least-squares fit of x = c0 + sum_h Re(c_h exp(j 2 pi h f0 t)), h = 1..nharm. Over whole
    cycles this is the Fourier series, c_h = (2/T) integral x exp(-j 2 pi h f0 t) dt, and c0 the
    mean; the fit keeps that exact when the window is not a whole number of samples.
    """
    w = 2 * np.pi * f0 * np.outer(t - t[0], np.arange(1, nharm + 1))
    basis = np.hstack([np.ones((len(t), 1)), np.cos(w), np.sin(w)])
    c, *_ = np.linalg.lstsq(basis, x, rcond=None)
    return c[0], (c[1] - 1j * c[1 + nharm]) * np.exp(-2j * np.pi * f0 * t[0])


def harmonics_below_nyquist(f0, dt, most=8):
    """How many harmonics of f0 the fit uses: up to `most`, all below 0.45/dt; at least 3."""
    n = min(most, int(0.45 / (f0 * dt)))
    if n < 3:
        raise MeasureError(f"sampling too coarse: step {dt:.3g} s gives fewer than 3 harmonics of {f0:.4g} Hz")
    return n


def step_bounds(t, t0, step, dt):
    """Return [(start, end)] of every whole step from t0 to the end of the data; a short step fails."""
    span = t[-1] - t0
    n = int(round(span / step))
    if t0 < t[0] or n < 1:
        raise MeasureError(f"no whole step: data {t[0]:.4g}-{t[-1]:.4g} s, t0 {t0:.4g} s, step {step:.4g} s")
    if abs(span - n * step) > 1.5 * dt:
        raise MeasureError(f"a step is short: the data end {span - (n - 1) * step:.4g} s into a step of {step:.4g} s")
    return [(t0 + j * step, t0 + (j + 1) * step) for j in range(n)]


def window_mask(t, end, window, f0, dt):
    """Samples in the last whole cycles of f0 that fit in `window` seconds before `end`."""
    cycles = int(np.floor(window * f0 + 1e-6))
    if cycles < 1:
        raise MeasureError(f"window {window:.4g} s holds no whole cycle of {f0:.4g} Hz")
    eps = 1e-3 * dt
    return (t >= end - cycles / f0 - eps) & (t < end - eps)


def step_powers(t, vsrc, vout, vsup, idd, bounds, f0, window, dt):
    """Return arrays (Pin, Pout, Pdc) in watts, one entry per step, over each step's window."""
    if window > bounds[0][1] - bounds[0][0]:
        raise MeasureError(f"window {window:.4g} s is longer than a step")
    nharm = harmonics_below_nyquist(f0, dt)
    pin, pout, pdc = [], [], []
    for _, end in bounds:
        m = window_mask(t, end, window, f0, dt)
        pin.append(abs(fourier(t[m], vsrc[m], f0, nharm)[1]) ** 2 / (8 * R0))
        pout.append(abs(fourier(t[m], vout[m], f0, nharm)[1]) ** 2 / (2 * R0))
        pdc.append(fourier(t[m], vsup[m] * idd[m], f0, nharm)[0])
    return np.array(pin), np.array(pout), np.array(pdc)


def check_input_steps(pin_dbm, first_dbm):
    """The measured input must start near first_dbm and rise by 1 dB a step."""
    if abs(pin_dbm[0] - first_dbm) > FIRST_TOL_DB:
        raise MeasureError(f"first step's input {pin_dbm[0]:.2f} dBm, expected about {first_dbm:.2f} dBm: "
                           "check --first-dbm, --t0 and --step")
    rise = np.diff(pin_dbm)
    bad = np.flatnonzero(np.abs(rise - STEP_DB) > STEP_TOL_DB)
    if bad.size:
        j = bad[0]
        raise MeasureError(f"input rises {rise[j]:.3f} dB from step {j} to {j + 1}, not {STEP_DB} dB: check --t0/--step")


def small_signal_gain(gain_db, flat_steps):
    """Mean gain of the first `flat_steps` steps, which must agree within FLAT_DB."""
    first = np.asarray(gain_db[:flat_steps])
    if len(gain_db) <= flat_steps:
        raise MeasureError(f"{len(gain_db)} steps: need more than the {flat_steps} small-signal steps")
    if first.max() - first.min() > FLAT_DB:
        raise MeasureError(f"gain not flat over the first {flat_steps} steps: {first.min():.3f} to {first.max():.3f} dB")
    return first.mean()


def first_at_or_past(values, level):
    """Index of the first value >= level; fails if none reaches it."""
    hit = np.flatnonzero(np.asarray(values) >= level)
    if not hit.size:
        raise MeasureError(f"never reaches {level:g} (greatest {np.max(values):.3f})")
    return int(hit[0])


def interpolate_at(x, y, j, level):
    """x where y crosses `level`, by a straight line between points j-1 and j."""
    if j < 1:
        raise MeasureError("crossing at the first point: nothing below it to interpolate from")
    return x[j - 1] + (level - y[j - 1]) * (x[j] - x[j - 1]) / (y[j] - y[j - 1])


def device_vmax(vd, vs1, vg, vcas):
    """Greatest |Vds|, |Vgs|, |Vgd| of M1 (d=vs1, g=vg, s=0) and M2 (d=vd, g=vcas, s=vs1)."""
    pairs = [vd - vs1, vcas - vs1, vd - vcas, vs1, vg, vs1 - vg]
    return max(float(np.max(np.abs(v))) for v in pairs)


def step_mask(t, start, end, dt):
    """The samples of one whole step, start to end (each edge a thousandth of a sample early)."""
    return (t >= start - 1e-3 * dt) & (t < end - 1e-3 * dt)


def step_vmax(t, vd, vs1, vg, vcas, bounds, dt):
    """device_vmax over each whole step (start to end), one value a step."""
    out = []
    for start, end in bounds:
        m = step_mask(t, start, end, dt)
        out.append(device_vmax(vd[m], vs1[m], vg[m], vcas[m]))
    return np.array(out)


KIND_FIGURES = {"thin": "vmax_thin_v", "5v": "vmax_5v_v"}


def net_voltage(vectors, net, n, path):
    """The voltage of a net as ngspice names it (0 is ground), real."""
    if net == "0":
        return np.zeros(n)
    return np.real(require(vectors, [net], path)[0])


def kind_peaks(vectors, devices, masks, path):
    """{kind: [greatest |Vds|, |Vgs|, |Vgd| of its devices over each mask]}, for the kinds thin and 5v
    that have a device; a device of any other kind fails (it would go unjudged)."""
    other = [d for d in devices if d["kind"] not in KIND_FIGURES]
    if other:
        raise MeasureError(f"{path}: {other[0]['path']} ({other[0]['model']}) is neither a thin nor a 5 V device")
    if not devices:
        raise MeasureError(f"{path}: no MOS device in the run's netlist")
    n, peaks, done = len(masks[0]), {}, set()
    for d in devices:
        key = (d["kind"], d["d"], d["g"], d["s"])
        if key in done:
            continue   # fingers or parallel devices on the same nets
        done.add(key)
        vd, vg, vs = (net_voltage(vectors, d[t], n, path) for t in ("d", "g", "s"))
        v = np.maximum(np.maximum(np.abs(vd - vs), np.abs(vg - vs)), np.abs(vg - vd))
        here = [float(np.max(v[m])) if m.any() else np.nan for m in masks]
        if any(np.isnan(x) for x in here):
            raise MeasureError(f"{path}: a window holds no sample")
        old = peaks.get(d["kind"])
        peaks[d["kind"]] = here if old is None else [max(a, b) for a, b in zip(old, here)]
    return peaks


def greatest_within(vmax, limit):
    """Index of the greatest step that, with every step below it, keeps vmax <= limit."""
    vmax = np.asarray(vmax, dtype=float)
    if not np.all(np.isfinite(vmax)) or not np.isfinite(limit) or limit <= 0:
        raise MeasureError(f"device voltages or limit not usable (limit {limit})")
    over = np.flatnonzero(vmax > limit)
    if not over.size:
        raise MeasureError(f"the device voltage stays within {limit:g} V up to the last step "
                           f"({vmax[-1]:.4g} V): the deck does not reach the limit")
    if over[0] == 0:
        raise MeasureError(f"the first step's device voltage {vmax[0]:.4g} V is already over {limit:g} V")
    return int(over[0] - 1)


def compression_figures(pin_w, pout_w, pdc_w, flat_steps):
    """Return (figures, index of the 1 dB step) from the per-step powers."""
    pin_dbm, pout_dbm = dbm(pin_w), dbm(pout_w)
    gain_db = pout_dbm - pin_dbm
    gain_ss = small_signal_gain(gain_db, flat_steps)
    comp_db = gain_ss - gain_db
    try:
        j = first_at_or_past(comp_db, 1.0)
    except MeasureError:
        raise MeasureError(f"compression never reaches 1 dB (greatest {comp_db.max():.3f} dB)") from None
    ip1db = interpolate_at(pin_dbm, comp_db, j, 1.0)
    pae = 100 * (pout_w - pin_w) / pdc_w
    pae_1db = interpolate_at(pae, pin_dbm, j, ip1db)
    figures = {
        "op1db_dbm": ip1db + gain_ss - 1.0,
        "ip1db_dbm": ip1db,
        "pae_pct": pae_1db,
        "gain_ss_db": gain_ss,
        "comp_max_db": comp_db.max(),
    }
    return figures, j


def measure(vectors, path, f0, t0, step, window, first_dbm, flat_steps=3, vlimit=None, devices=None):
    """All compress figures from the bench's vectors (see the module's docstring); with vlimit (V),
    the absolute-maximum input step too; with devices (slodrive.devices rows), the thin and 5 V
    device voltages over the 1 dB step."""
    t, vsrc, vout, idd, vsup, vd, vs1, vg, vcas = require(vectors, VECTORS, path)
    t = np.real(t)
    dt = uniform_step(t, path)
    bounds = step_bounds(t, t0, step, dt)
    pin, pout, pdc = step_powers(t, vsrc, vout, vsup, idd, bounds, f0, window, dt)
    if np.any(pdc <= 0) or np.any(pin <= 0) or np.any(pout <= 0):
        raise MeasureError(f"{path}: a step has no input, no output or no supply power")
    check_input_steps(dbm(pin), first_dbm)
    figures, j = compression_figures(pin, pout, pdc, flat_steps)
    vmax = step_vmax(t, vd, vs1, vg, vcas, bounds, dt)
    figures["vmax_v"] = vmax[j]
    if devices is not None:
        peaks = kind_peaks(vectors, devices, [step_mask(t, *bounds[j], dt)], path)
        figures.update({name: peaks[kind][0] for kind, name in KIND_FIGURES.items() if kind in peaks})
    if vlimit is not None:
        k = greatest_within(vmax, vlimit)
        figures["pin_vlimit_dbm"] = float(dbm(pin[k]))
        figures["vmax_vlimit_v"] = vmax[k]
    return figures
