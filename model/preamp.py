"""rx_preamp as a Hammerstein model: a static transfer curve followed by a linear filter.

    v_d(t) = h * F(v_pad(t), v_ref),   h: delay t_d, then two real poles tau1, tau2,

with F = outp - outn from the preamp's DC sweep (both slicers as load), interpolated linearly in
v_pad and in v_ref between the swept vref voltages. The input pair limits (F saturates), the
output pole sits at the load resistors; the filter's three numbers are fitted to the read edges
at the slicer input. SI units: s, V.
"""
from __future__ import annotations

import numpy as np
from scipy.signal import lfilter

from model.params import PreampParams


def lowpass1(x: np.ndarray, dt: float, tau: float) -> np.ndarray:
    """First-order low pass, y' = (x - y) / tau, exact for x held over each step, starting
    settled at x[0]."""
    x = np.asarray(x, dtype=float)
    if tau <= 0:
        return x.copy()
    a = np.exp(-dt / tau)
    y, _ = lfilter([1 - a], [1, -a], x, zi=[a * x[0]])
    return y


def delay(x: np.ndarray, dt: float, t_d: float) -> np.ndarray:
    """x shifted later by t_d (linear interpolation; the first value held before the start)."""
    n = np.arange(x.size)
    return np.interp(n - t_d / dt, n, x)


def lowpass2(x: np.ndarray, dt: float, tau1: float, tau2: float, t_d: float) -> np.ndarray:
    return delay(lowpass1(lowpass1(x, dt, tau1), dt, tau2), dt, t_d)


def F(p: PreampParams, v_pad: np.ndarray, v_ref: float) -> np.ndarray:
    """Static transfer outp - outn at v_ref (V) for each pad voltage (V)."""
    v_pad = np.asarray(v_pad, dtype=float)
    if not p.v_ref[0] <= v_ref <= p.v_ref[-1]:
        raise ValueError(f"vref {v_ref:.4f} V lies outside the swept {p.v_ref[0]:.3f} .. "
                         f"{p.v_ref[-1]:.3f} V")
    if v_pad.min() < p.v_pad[0] or v_pad.max() > p.v_pad[-1]:
        raise ValueError(f"pad voltage {v_pad.min():.3f} .. {v_pad.max():.3f} V lies outside the "
                         f"swept {p.v_pad[0]:.3f} .. {p.v_pad[-1]:.3f} V")
    j = int(np.clip(np.searchsorted(p.v_ref, v_ref) - 1, 0, p.v_ref.size - 2))
    w = (v_ref - p.v_ref[j]) / (p.v_ref[j + 1] - p.v_ref[j])
    row = (1 - w) * p.v_d[j] + w * p.v_d[j + 1]
    return np.interp(v_pad, p.v_pad, row)


def v_d(p: PreampParams, v_pad: np.ndarray, v_ref: float, dt: float) -> np.ndarray:
    """outp - outn (V) for a pad waveform on a grid of dt."""
    return lowpass2(F(p, v_pad, v_ref), dt, p.tau1, p.tau2, p.t_d)
