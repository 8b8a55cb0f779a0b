"""Waveforms of a bit pattern as the superposition of rising and falling edge responses.

A pattern b_i (i = 0..N-1) leaves its source with bit i from t_first + i x UI; before t_first the
line rests at the level of `idle`. Every change of level at a bit boundary t_k adds one edge
response: s_rise(t - t_k) for a 0 -> 1 change, s_fall(t - t_k) for a 1 -> 0 change, so that

    v(t) = v_idle + sum_k s_{dir(k)}(t - t_k),

with v_idle = v_hi or v_lo. Different rising and falling responses carry the path's duty-cycle
distortion (a falling edge later than a rising one narrows the ones). Each response holds its last
value past the end of its record, so that after any edge the level settles at v_hi or v_lo.
SI units: s, V.
"""
from __future__ import annotations

from typing import Sequence

import numpy as np

from model.params import EdgePair


class PatternError(ValueError):
    """A bit pattern or a time grid the superposition cannot take."""


def transitions(bits: Sequence[int], idle: int) -> tuple[np.ndarray, np.ndarray]:
    """Indices of the bit boundaries with a 0 -> 1 change and with a 1 -> 0 change (boundary i
    lies before bit i; boundary 0 compares bit 0 with idle)."""
    b = np.asarray(list(bits), dtype=int)
    if b.ndim != 1 or b.size == 0 or not np.all((b == 0) | (b == 1)) or idle not in (0, 1):
        raise PatternError("bits must be a non-empty record of 0 and 1, idle 0 or 1")
    prev = np.concatenate([[idle], b[:-1]])
    return np.nonzero((prev == 0) & (b == 1))[0], np.nonzero((prev == 1) & (b == 0))[0]


def _on_grid(x: float, dt: float, what: str) -> int:
    k = int(round(x / dt))
    if abs(k * dt - x) > 1e-6 * dt + 1e-18:
        raise PatternError(f"{what} = {x:.6g} s is not on the {dt:.3g} s grid")
    return k


def v_pattern(edge: EdgePair, bits: Sequence[int], t_first: float, ui: float, t0: float,
              n: int, idle: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """(t, v): n samples from t0 on the grid of edge.dt of the waveform of bits."""
    dt = edge.dt
    k_first = _on_grid(t_first - t0, dt, "t_first - t0")
    k_ui = _on_grid(ui, dt, "ui")
    rise, fall = transitions(bits, idle)
    v = np.full(n, edge.v_hi if idle else edge.v_lo, dtype=float)
    for idx, s in ((rise, edge.s_rise), (fall, edge.s_fall)):
        if idx.size == 0:
            continue
        imp = np.zeros(n)
        pos = k_first + idx * k_ui
        pos = pos[(pos >= 0) & (pos < n)]
        if pos.size != idx.size:
            raise PatternError("an edge of the pattern falls outside the time grid")
        imp[pos] = 1.0
        d = s - s[-1]                       # finite part: zero past the record
        v += np.convolve(imp, d)[:n] + s[-1] * np.cumsum(imp)
    return t0 + dt * np.arange(n), v


def pulse_response(edge: EdgePair, ui: float) -> np.ndarray:
    """Response to one 1 between zeros (from a line resting low), on edge.dt from its start:
    p(tau) = s_rise(tau) + s_fall(tau - UI), held past the records as v_pattern holds them."""
    k = _on_grid(ui, edge.dt, "ui")
    r = np.concatenate([edge.s_rise, np.full(k, edge.s_rise[-1])])
    f = np.concatenate([np.zeros(k), edge.s_fall])
    return r + f


def v_pattern_at(edge: EdgePair, bits: Sequence[int], t_first: float, ui: float, t0: float,
                 n: int, idle: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """As v_pattern, for a t_first that may lie between grid points (a neighbour offset by a
    fraction of a sample): the pattern from the grid point at or before t_first, delayed by the
    remainder f (0 <= f < 1 sample) by linear interpolation, v(j) = (1 - f) v'(j) + f v'(j - 1),
    with the resting level before the record. All edges share that remainder (UI is on the grid),
    so the result is each edge response delayed by the same fraction."""
    dt = edge.dt
    x = (t_first - t0) / dt
    k = int(np.floor(x + 1e-6))
    f = x - k
    if abs(f) < 1e-6:
        return v_pattern(edge, bits, t0 + k * dt, ui, t0, n, idle)
    t, v = v_pattern(edge, bits, t0 + k * dt, ui, t0, n, idle)
    prev = np.concatenate([[edge.v_hi if idle else edge.v_lo], v[:-1]])
    return t, (1 - f) * v + f * prev
