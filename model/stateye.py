"""Statistical eye: the bit error rate over the sampling phase (a bathtub), an estimate from the
model's waveform at the slicer input with a stated Gaussian noise and jitter.

For bit i of a burst (s_i = +1 for a 1, -1 for a 0), sampled at the delay d after it leaves its
source, against the slicer's threshold v_th, with random noise n ~ N(0, sigma_v) at the slicer
input and random jitter j ~ N(0, sigma_t) of the sampling instant:

    P_i(d) = E_j[ Phi(-s_i (v_i(d + j) - v_th) / sigma_v) ],
    BER(d) = (1 / N) sum_i P_i(d)        (every bit of the burst equally likely),

Phi the standard normal distribution (a step when sigma_v = 0). The expectation is linear, so
BER(d) = (g * q)(d) with q(d) = (1 / N) sum_i Phi(-s_i (v_i(d) - v_th) / sigma_v) and g the
jitter's Gaussian density: one convolution over d (each point of the FINE grid weighted by the
jitter's probability over its bin). The opening at a target rate is the span of d
around the bathtub's floor where BER(d) <= target, its ends interpolated in log10(BER); at 1e-12
one Gaussian tail lies Q = 7.03 sigma out (Q_1E12). The bits are the burst's (the lane's PRBS7:
127 patterns); the rate is a model estimate with the noise and jitter it is given, not a count.
SI units: s, V.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr, ndtri

from model import eye

Q_1E12 = float(-ndtri(1e-12))   # 7.034: one Gaussian tail holds 1e-12 beyond Q_1E12 sigma
FINE = 0.05e-12                 # s, the bathtub's delay grid
SPAN = 8.0                      # the jitter's density is taken over +-SPAN sigma_t


class StatEyeError(ValueError):
    """A waveform, a noise figure or a target the statistical eye cannot take."""


@dataclass
class Bathtub:
    delays: np.ndarray      # s after each bit leaves its source
    ber: np.ndarray         # estimated bit error rate at each delay
    sigma_v: float          # V rms, noise at the slicer input
    sigma_t: float          # s rms, jitter of the sampling instant
    threshold: float        # V
    n_bits: int

    def opening(self, target: float = 1e-12) -> tuple[float, float] | None:
        """(left, right) delays (s) of the span around the floor where BER <= target; None
        when the floor lies above the target."""
        if not 0 < target < 0.5:
            raise StatEyeError(f"target {target} is not a rate in (0, 0.5)")
        k = int(np.argmin(self.ber))
        if self.ber[k] > target:
            return None
        lb = np.log10(np.maximum(self.ber, 1e-300))
        lt = np.log10(target)
        i = k
        while i > 0 and self.ber[i - 1] <= target:
            i -= 1
        j = k
        while j < self.ber.size - 1 and self.ber[j + 1] <= target:
            j += 1
        if i == 0 or j == self.ber.size - 1:
            raise StatEyeError("the open span reaches the end of the delays searched")
        d = self.delays
        left = d[i - 1] + (d[i] - d[i - 1]) * (lb[i - 1] - lt) / (lb[i - 1] - lb[i])
        right = d[j] + (d[j + 1] - d[j]) * (lt - lb[j]) / (lb[j + 1] - lb[j])
        return float(left), float(right)

    def at(self, delay: float) -> float:
        return float(np.interp(delay, self.delays, self.ber))


def bathtub(t, v, t_first: float, ui: float, bits, centre: float, sigma_v: float,
            sigma_t: float, threshold: float = 0.0, half_span: float | None = None) -> Bathtub:
    """The bathtub of the waveform v(t) (bit i from t_first + i UI) over delays centre +-
    half_span (default one UI) on the FINE grid."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise StatEyeError("bits must be a non-empty record of 0 and 1")
    for name, x in (("sigma_v", sigma_v), ("sigma_t", sigma_t)):
        if not (np.isfinite(x) and x >= 0):
            raise StatEyeError(f"{name} = {x!r} is not a finite figure >= 0")
    half = ui if half_span is None else half_span
    n_j = int(np.ceil(SPAN * sigma_t / FINE)) if sigma_t > 0 else 0
    d = centre + FINE * np.arange(-int(round(half / FINE)), int(round(half / FINE)) + 1)
    d_ext = centre + FINE * np.arange(-int(round(half / FINE)) - n_j,
                                      int(round(half / FINE)) + n_j + 1)
    times = t_first + np.arange(b.size)[None, :] * ui + d_ext[:, None]
    try:
        vs = eye.sample(t, v, times.ravel()).reshape(times.shape)
    except ValueError as exc:
        raise StatEyeError(str(exc)) from exc
    s = 2.0 * b - 1.0
    m = s[None, :] * (vs - threshold)
    if sigma_v > 0:
        q = ndtr(-m / sigma_v).mean(axis=1)
    else:
        q = (m <= 0).mean(axis=1).astype(float)
    if n_j:
        # each grid point weighs the jitter's probability over its own bin (x +- FINE / 2): the
        # tails of the density, sampled, would misplace the 1e-12 crossing by a fraction of a bin
        x = FINE * np.arange(-n_j, n_j + 1)
        g = ndtr((x + FINE / 2) / sigma_t) - ndtr((x - FINE / 2) / sigma_t)
        g /= g.sum()
        ber = np.convolve(q, g, mode="valid")
    else:
        ber = q
    return Bathtub(delays=d, ber=ber, sigma_v=float(sigma_v), sigma_t=float(sigma_t),
                   threshold=float(threshold), n_bits=int(b.size))


@dataclass
class Margins:
    """The bathtub's opening at a target rate against one sampling instant (s after the bit
    leaves its source): left = instant - left end, right = right end - instant (negative when
    the instant lies outside); both 0 when the bathtub never reaches the target."""
    instant: float
    left: float
    right: float
    ber: float              # the estimate at the instant


def margins(bt: Bathtub, instant: float, target: float = 1e-12) -> Margins:
    span = bt.opening(target)
    if span is None:
        return Margins(instant, 0.0, 0.0, bt.at(instant))
    return Margins(instant, instant - span[0], span[1] - instant, bt.at(instant))
