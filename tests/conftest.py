"""Shared test helpers (imported by the tests as `from conftest import ...`): an ngspice binary raw writer and the synthetic bench signals.

The signals stand in for the benches' decks with known answers:
  compress_vectors: a Rapp amplifier (AM/AM only) driven in 1 dB steps, the `compress` contract's vectors;
  twotone_vectors:  y = a1 x + a3 x^3 + a5 x^5 + c xq s, two tones, the `twotone` contract's vectors,
                    where xq is x shifted by 90 deg and s = A^2 sin(2 pi (f2 - f1) t) the envelope's
                    quadrature: a memory term that makes the lower and upper IM3 unequal.
"""

import numpy as np
import skrf

R0 = 50.0


def write_raw(path, vectors, title="slodrive test"):
    """Write {name: array} as one ngspice binary raw plot (complex if any vector is complex)."""
    names = list(vectors)
    is_complex = any(np.iscomplexobj(v) for v in vectors.values())
    n = len(vectors[names[0]])
    lines = [f"Title: {title}", "Date: today", "Plotname: test",
             f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {n}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if name == 'time' else 'voltage'}" for i, name in enumerate(names)]
    lines.append("Binary:")
    cols = [np.asarray(vectors[k], dtype=complex if is_complex else float) for k in names]
    data = np.column_stack(cols)
    if is_complex:
        data = np.stack([data.real, data.imag], axis=-1).reshape(n, -1)
    with open(path, "wb") as f:
        f.write(("\n".join(lines) + "\n").encode("ascii"))
        f.write(data.astype("<f8").tobytes())
    return path


def sp_vectors_from_y(f, y):
    """The vectors of an ngspice sp plot (frequency, S and Y) of the two-port with Y (n, 2, 2); S from skrf."""
    s = skrf.network.y2s(y, z0=50)
    vec = {"frequency": f + 0j}
    for i in range(2):
        for j in range(2):
            vec[f"s_{i + 1}_{j + 1}"] = s[:, i, j]
            vec[f"y_{i + 1}_{j + 1}"] = y[:, i, j]
    return vec, s


def rapp(a, gain, asat, p):
    """Rapp AM/AM: output amplitude for input amplitude a."""
    return gain * a / (1 + (gain * a / asat) ** (2 * p)) ** (1 / (2 * p))


def compress_vectors(f0=2.45e9, t0=5e-9, step=10e-9, nsteps=28, dt=5e-12, first_dbm=-25.0,
                     gain=2.0, asat=1.0, p=2.0, step_db=1.0):
    """The compress bench's vectors for a Rapp amplifier; returns (vectors, per-step input amplitudes)."""
    t = np.arange(int(round((t0 + nsteps * step) / dt)) + 1) * dt
    a_in = np.sqrt(8 * R0 * 1e-3 * 10 ** ((first_dbm + step_db * np.arange(nsteps)) / 10))
    j = np.clip(np.floor((t - t0) / step + 1e-6).astype(int), -1, nsteps - 1)
    a = np.where(j >= 0, a_in[np.maximum(j, 0)], 0.0)
    w = 2 * np.pi * f0 * t
    a_out = rapp(a, gain, asat, p)
    vout = a_out * np.cos(w + 0.7) + 0.05 * a_out * np.cos(2 * w)   # a harmonic the fit must ignore
    vectors = {
        "time": t,
        "vsrc": a * np.sin(w),
        "vout": vout,
        "idd": 0.015 + 0.002 * np.cos(w),          # mean(vsup * idd) = 27 mW over whole cycles
        "vsup": 1.8 + 0.01 * np.cos(2 * w),
        "vd": 1.8 - a_out * np.cos(w + 0.7),        # |vd - vs1| peaks at 1.25 + a_out: the largest
        "vs1": np.full_like(t, 0.55),
        "vg": 0.93 + 0.3 * a * np.sin(w),
        "vcas": np.full_like(t, 1.45),
    }
    return vectors, a_in


def twotone_vectors(amp, a1=4.0, a3=-16 / 3, a5=0.0, c=0.0, f1=2.40e9, f2=2.42e9, dt=5e-12,
                    periods=1, lead=10e-9):
    """The twotone bench's vectors: tones of peak `amp` each into y = a1 x + a3 x^3 + a5 x^5 + c xq s."""
    t = np.arange(int(round((lead + periods / (f2 - f1)) / dt)) + 1) * dt
    w1, w2 = 2 * np.pi * f1 * t, 2 * np.pi * f2 * t
    x = amp * (np.cos(w1) + np.cos(w2))
    xq = amp * (np.sin(w1) + np.sin(w2))
    s = amp ** 2 * np.sin(w2 - w1)
    return {"time": t, "vsrc": x, "vout": a1 * x + a3 * x ** 3 + a5 * x ** 5 + c * xq * s}


def dbm_of_peak(a):
    """dBm of a peak amplitude a across 50 ohm."""
    return 10 * np.log10(a ** 2 / (2 * R0) / 1e-3)
