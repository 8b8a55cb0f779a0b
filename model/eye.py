"""Eye measurements on sampled waveforms, by the definitions of the page of blocks and ports.

A burst of known bits b_i (i = 0..N-1) leaves its source at t_first + i x UI. At the observation
point it is sampled at t_first + i x UI + d for every delay d of a grid (the delay holds the path's
latency and the sampling phase, so no bit alignment is assumed). For each d:
  differential eye (threshold 0):  margin(d) = min_i s_i x v_i(d),  s_i = +1 for a 1, -1 for a 0;
  single-ended eye (own centre):   top(d) = min over ones, bot(d) = max over zeros,
                                   centre(d) = (top + bot) / 2, margin(d) = (top - bot) / 2.
Height = margin at the best sampling instant (the d of the largest margin; the earliest such d when
several tie); negative when a bit lies on its wrong side at every d. Width = the widest span of
delays over which margin > 0, in UI, with both ends interpolated to the zero of margin.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class Eye:
    height: float          # V
    width_ui: float        # UI
    best_delay: float      # s, delay of the best sampling instant
    centre_delay: float    # s, middle of the widest open span (best_delay when closed)
    threshold: float       # V, decision level at centre_delay (0 for a differential eye)
    delays: np.ndarray     # s
    margin: np.ndarray     # V, one per delay


def sample(t: np.ndarray, v: np.ndarray, times: np.ndarray) -> np.ndarray:
    """Linear interpolation of v(t) at times, all of which must lie inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of the same length (>= 2)")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time record is not increasing")
    if not np.all(np.isfinite(v)):
        raise ValueError("waveform holds a value that is not finite")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError(f"sampling instants [{times.min():.4g}, {times.max():.4g}] s fall outside "
                         f"the record [{t[0]:.4g}, {t[-1]:.4g}] s")
    return np.interp(times, t, v)


def widest_open_span(delays: np.ndarray, margin: np.ndarray) -> tuple[float, float] | None:
    """(start, end) in s of the widest run of margin > 0, ends interpolated to margin = 0; the
    earliest of equal runs; None when margin > 0 nowhere."""
    d = np.asarray(delays, dtype=float)
    m = np.asarray(margin, dtype=float)
    open_ = m > 0
    best = None
    k = 0
    n = len(m)
    while k < n:
        if not open_[k]:
            k += 1
            continue
        j = k
        while j + 1 < n and open_[j + 1]:
            j += 1
        # interpolate the edges to the zero of margin
        a = d[k] if k == 0 else d[k - 1] + (d[k] - d[k - 1]) * (-m[k - 1]) / (m[k] - m[k - 1])
        b = d[j] if j == n - 1 else d[j] + (d[j + 1] - d[j]) * m[j] / (m[j] - m[j + 1])
        if best is None or (b - a) > (best[1] - best[0]):
            best = (a, b)
        k = j + 1
    return best


def _grid_samples(t, v, t_first, ui, n_bits, delays):
    idx = np.arange(n_bits)
    times = t_first + idx[None, :] * ui + np.asarray(delays)[:, None]
    return sample(t, v, times.ravel()).reshape(times.shape)


def _finish(delays, margin, ui, threshold_of):
    best = int(np.argmax(margin))
    span = widest_open_span(delays, margin)
    if span is None:
        width, centre = 0.0, float(delays[best])
    else:
        width, centre = (span[1] - span[0]) / ui, 0.5 * (span[0] + span[1])
    return Eye(height=float(margin[best]), width_ui=float(width), best_delay=float(delays[best]),
               centre_delay=centre, threshold=float(threshold_of(centre)),
               delays=np.asarray(delays), margin=margin)


def _check_bits(bits):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)):
        raise ValueError("bits must be a non-empty 1-D record of 0 and 1")
    return b


def _both_levels(t, v, t_first, ui, bits, delays):
    """The bits and their samples on the delay grid, for a single-ended signal: both levels needed."""
    b = _check_bits(bits)
    if b.all() or not b.any():
        raise ValueError("a single-ended eye needs both ones and zeros")
    return b, _grid_samples(t, v, t_first, ui, b.size, delays)


def differential_eye(t, v, t_first: float, ui: float, bits, delays) -> Eye:
    """Eye of a differential signal v (decision threshold 0)."""
    b = _check_bits(bits)
    s = 2.0 * b - 1.0
    samples = _grid_samples(t, v, t_first, ui, b.size, delays)
    margin = (samples * s[None, :]).min(axis=1)
    return _finish(delays, margin, ui, lambda d: 0.0)


def single_ended_eye(t, v, t_first: float, ui: float, bits, delays) -> Eye:
    """Eye of a single-ended signal v about its own vertical centre at each delay."""
    b, samples = _both_levels(t, v, t_first, ui, bits, delays)
    top = samples[:, b == 1].min(axis=1)
    bot = samples[:, b == 0].max(axis=1)
    margin = 0.5 * (top - bot)
    centre = 0.5 * (top + bot)
    d = np.asarray(delays, dtype=float)
    return _finish(delays, margin, ui, lambda x: float(np.interp(x, d, centre)))


def mean_centre(t, v, t_first: float, ui: float, bits, delays) -> tuple[float, float]:
    """Fallback sampling point of a closed single-ended eye: the delay of the largest separation
    of the means of ones and zeros, and the mid-point of the two means there. One bad bit moves
    it little, where it closes the eye of worst-case margins."""
    b, samples = _both_levels(t, v, t_first, ui, bits, delays)
    m1 = samples[:, b == 1].mean(axis=1)
    m0 = samples[:, b == 0].mean(axis=1)
    k = int(np.argmax(m1 - m0))
    return float(np.asarray(delays)[k]), float(0.5 * (m1[k] + m0[k]))


def decide(t, v, t_first: float, ui: float, n_bits: int, delay: float, threshold: float) -> list[int]:
    """Decisions of a sampler at t_first + i x UI + delay against threshold."""
    times = t_first + np.arange(n_bits) * ui + delay
    return [int(x > threshold) for x in sample(t, v, times)]


def rising_edges(t, v, level: float) -> np.ndarray:
    """Times (s) where v crosses level upwards, interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    k = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


@dataclass
class InstantMargins:
    """Margins of a sampler at the instants at which it really samples (one instant a bit).
    Per bit k with s_k = +1 for a 1, -1 for a 0:
      voltage:  s_k x (v(t_k) - threshold), V;
      left:     the largest x <= span with s_k x (v(t_k - x') - threshold) > 0 for every x' in
                [0, x], s (how far the instant can move earlier before the bit is on its wrong side);
      right:    the same towards later instants.
    A bit already on its wrong side at t_k has left = right = 0 (and a negative voltage margin); a
    bit that stays right over the whole span has the span. The figures are the least over the bits,
    each with the index of the bit that sets it (the earliest of equal ones)."""
    left: float            # s
    right: float           # s
    voltage: float         # V
    left_bit: int
    right_bit: int
    voltage_bit: int
    left_each: np.ndarray  # s, one a bit
    right_each: np.ndarray
    voltage_each: np.ndarray


def instant_margins(t, v, instants, bits, threshold: float, span: float,
                    resolution: float = 0.25e-12) -> InstantMargins:
    """InstantMargins of v sampled at instants[k] for bits[k], against threshold, searched over
    span (s) on either side on a grid of resolution (s), each crossing interpolated linearly. The
    instants +- span must lie inside the record."""
    b = _check_bits(bits)
    inst = np.asarray(instants, dtype=float)
    if inst.shape != b.shape:
        raise ValueError(f"{inst.size} instants for {b.size} bits")
    if not np.all(np.isfinite(inst)):
        raise ValueError("an instant is not finite")
    if span <= 0 or resolution <= 0:
        raise ValueError("span and resolution must be positive")
    s = 2.0 * b - 1.0
    x = np.linspace(0.0, span, int(np.ceil(span / resolution)) + 1)
    v0 = s * (sample(t, v, inst) - threshold)

    def side(sign: float) -> np.ndarray:
        times = inst[:, None] + sign * x[None, :]
        m = s[:, None] * (sample(t, v, times.ravel()).reshape(times.shape) - threshold)
        out = np.empty(b.size)
        for k in range(b.size):
            bad = np.nonzero(m[k] <= 0)[0]
            if bad.size == 0:
                out[k] = span
            elif bad[0] == 0:
                out[k] = 0.0
            else:
                j = bad[0]
                out[k] = x[j - 1] + (x[j] - x[j - 1]) * m[k, j - 1] / (m[k, j - 1] - m[k, j])
        return out

    left, right = side(-1.0), side(+1.0)
    kl, kr, kv = int(np.argmin(left)), int(np.argmin(right)), int(np.argmin(v0))
    return InstantMargins(left=float(left[kl]), right=float(right[kr]), voltage=float(v0[kv]),
                          left_bit=kl, right_bit=kr, voltage_bit=kv, left_each=left,
                          right_each=right, voltage_each=v0)
