"""Slodrive's behavioural model: a stage with AM/AM and AM/PM and a memory of its baseband impedances.

Complex envelopes about a carrier fc, uniformly sampled and periodic (FFT). With vs(t) the source's
EMF (peak, behind 50 ohm) and f the offset from fc:

  Input      vg(t) = IFFT[ Hin(fc+f) Vs(f) ] * c(|vg|),   Hin = Yc / (Ytot + 1/Z_Lg)
             c(A) = (Ytot(A0) + 1/Z_Lg) / (Ytot(A) + 1/Z_Lg)   (the gate's large-signal admittance)
  Envelope   A(t) = |vg(t)|
  currents   id(t) = Idr(A),  ig(t) = d/dt Qg(A),  r(t) = A^2 / Ab^2
  Baseband   [ug, ud](f) = -Z'(f) [ig, id](f) + [1, Zdg/Zgg](f) Hb(f) R(f)
             Z' = Z with Zdd(0) taken out of Zdd: the drain's DC drop is in F already
  Stage      y0(t) = F(A) vg(t) (1 + kg(A) ug(t) + kd(A) ud(t))
  Output     y(t) = IFFT[ T(fc+f)/T(f0) Y0(f) ],  the voltage at rfout into 50 ohm

F, Idr, Qg, kg, kd come from the stage's transient at f0 = 2.45 GHz with g held stiff (stage.sp);
Ytot, Yc, T from its small-signal sweep; Z_Lg from the coil's two-port (lmatch.sp); Z from the
baseband sweep of the amplifier at idle (baseband.sp); Hb from the bias's step response (bias_envelope.sp).
No parameter is taken from the whole amplifier's compression or two-tone runs.

A baseband voltage is real, so each impedance at -f is the conjugate of that at f. Below the sweeps'
first point the first point stands (the DC value), above their last the last. An amplitude beyond the
stage table is an error: the model does not extrapolate a compression curve.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from .. import MeasureError
from .blocks import F0, bias_tail, bias_transfer

INPUT_ITERATIONS = 60     # fixed-point passes for vg = vg_lin c(|vg|)
INPUT_TOL = 1e-9          # V: converged when no sample moves by more than this


def _interp_complex(x, xs, ys):
    """Complex y at x, linear between the table's points, its end values outside."""
    return np.interp(x, xs, ys.real) + 1j * np.interp(x, xs, ys.imag)


@dataclass
class Model:
    """The fitted model at one corner. Build it with Model.fit(blocks)."""
    blocks: object

    @classmethod
    def fit(cls, blocks):
        m = cls(blocks)
        st = blocks.stage
        if np.any(np.diff(st.amp) <= 0):
            raise MeasureError("the stage's amplitudes do not rise")
        a = np.concatenate([[0.0], st.amp])
        m._amax = st.amp[-1]

        def table(y):
            """Pchip of a complex column against A, flat below the first level (small signal)."""
            y = np.concatenate([[y[0]], y])
            return PchipInterpolator(a, y.real), PchipInterpolator(a, y.imag)

        m._gain, m._ytot = table(st.gain), table(st.ytot)
        m._idr = PchipInterpolator(a, np.concatenate([[0.0], st.idr]))
        m._qg = PchipInterpolator(a, np.concatenate([[0.0], st.qg]))
        m._ylg0 = 1 / _interp_complex(F0, blocks.coils.f, blocks.coils.z_lg)
        m._ytot0 = st.ytot[0]
        m._t0 = _interp_complex(F0, st.f, st.t_ac)
        m._bias_tail = bias_tail(blocks.bias)  # fitted once: respond() is called many times
        return m

    # --- the stage's tables -------------------------------------------------------------------------
    def check_range(self, amp):
        if np.max(amp) > self._amax * (1 + 1e-9):
            raise MeasureError(f"the envelope reaches {np.max(amp):.4g} V at g, past the stage table's "
                               f"{self._amax:.4g} V")

    def gain(self, amp):
        """F(A): rfout over g at 2.45 GHz, complex."""
        return self._gain[0](amp) + 1j * self._gain[1](amp)

    def ytot(self, amp):
        return self._ytot[0](amp) + 1j * self._ytot[1](amp)

    def kg(self, amp):
        st = self.blocks.stage
        return _interp_complex(amp, st.kamp, st.kg)

    def kd(self, amp):
        st = self.blocks.stage
        return _interp_complex(amp, st.kamp, st.kd)

    # --- linear networks ----------------------------------------------------------------------------
    def h_in(self, f_rf):
        """Hin = Yc / (Ytot + 1/Z_Lg): g's voltage per volt of source EMF, small signal."""
        st, co = self.blocks.stage, self.blocks.coils
        ylg = 1 / _interp_complex(f_rf, co.f, co.z_lg)
        return _interp_complex(f_rf, st.f, st.yc_ac) / (_interp_complex(f_rf, st.f, st.ytot_ac) + ylg)

    def t_ratio(self, f_rf):
        """T(f)/T(f0): the stage's output response about the carrier, small signal."""
        st = self.blocks.stage
        return _interp_complex(f_rf, st.f, st.t_ac) / self._t0

    def input_factor(self, amp):
        """c(A): the gate voltage's change with the gate's large-signal admittance."""
        return (self._ytot0 + self._ylg0) / (self.ytot(amp) + self._ylg0)

    def z_baseband(self, f):
        """The 2x2 baseband impedance at offsets f (Hz, either sign), with Zdd(0) taken out of Zdd."""
        bb = self.blocks.baseband
        fa = np.abs(f)
        z = np.empty((len(f), 2, 2), complex)
        for i in range(2):
            for j in range(2):
                zz = _interp_complex(np.log10(np.maximum(fa, bb.f[0])), np.log10(bb.f), bb.z[:, i, j])
                z[:, i, j] = np.where(f < 0, np.conj(zz), zz)
        z[:, 1, 1] -= bb.z[0, 1, 1].real
        return z

    def h_bias(self, f):
        """Hb(f) at offsets f, conjugate at -f."""
        h = bias_transfer(self.blocks.bias, np.abs(f), self._bias_tail)
        return np.where(np.asarray(f) < 0, np.conj(h), h)

    # --- the response ---------------------------------------------------------------------------------
    def respond(self, vs, dt, fc, memory=True):
        """Output envelope y(t) (V peak at rfout) for the source EMF envelope vs(t), sampled every dt,
        periodic, about the carrier fc. memory=False leaves the baseband terms out (the static stage)."""
        vs = np.asarray(vs, complex)
        n = len(vs)
        f = np.fft.fftfreq(n, dt)
        vg_lin = np.fft.ifft(self.h_in(fc + f) * np.fft.fft(vs))
        vg = vg_lin.copy()
        for _ in range(INPUT_ITERATIONS):
            amp = np.abs(vg)
            self.check_range(amp)
            new = vg_lin * self.input_factor(amp)
            moved = np.max(np.abs(new - vg))
            vg = new
            if moved < INPUT_TOL:
                break
        else:
            raise MeasureError("the gate's large-signal admittance did not converge")
        amp = np.abs(vg)
        self.check_range(amp)
        y0 = self.gain(amp) * vg
        if memory:
            ug, ud = self.baseband(amp, dt)
            y0 = y0 * (1 + self.kg(amp) * ug + self.kd(amp) * ud)
        return np.fft.ifft(self.t_ratio(fc + f) * np.fft.fft(y0))

    def baseband(self, amp, dt):
        """(ug, ud): the gate's and the drain's baseband voltages for the envelope amplitude amp(t)."""
        n = len(amp)
        f = np.fft.fftfreq(n, dt)
        i_d = np.fft.fft(self._idr(amp))
        i_g = 2j * np.pi * f * np.fft.fft(self._qg(amp))
        r = np.fft.fft(amp ** 2 / self.blocks.bias.amp ** 2)
        z = self.z_baseband(f)
        hb = self.h_bias(f) * r
        ug = -(z[:, 0, 0] * i_g + z[:, 0, 1] * i_d) + hb
        ud = -(z[:, 1, 0] * i_g + z[:, 1, 1] * i_d) + z[:, 1, 0] / z[:, 0, 0] * hb
        return np.fft.ifft(ug).real, np.fft.ifft(ud).real
