"""Edge responses of a path from its record: the least-squares fit to a fitting pattern (the write
and read runs), and the pair of edges measured alone from settled levels.

The path is not linear (the driver's and the termination's legs), and edges measured alone from
settled levels missed the pattern's levels by some 20 mV on the read path: the write and read runs
fit the superposition (model.superposition) to their whole record instead (fit_edge_pair).
"""
from __future__ import annotations

import numpy as np

from meas.blocks.common import (STEP, UI, CharacterisationError, level_before, record_window)
from model.params import EdgePair


def edge_pair(t: np.ndarray, v: np.ndarray, t_fall: float, t_rise: float, n_ui: int) -> EdgePair:
    """Falling response from t_fall and rising response from t_rise, each n_ui long, from a
    record that rests high before t_fall and low before t_rise (each edge has settled before
    the next starts). Each is scaled by less than its own settling error so that its final value
    is exactly the level step (v_hi - v_lo, or its negative); the responses then add up to a
    steady level after any number of edge pairs."""
    n = int(round(n_ui * UI / STEP))
    v_hi = level_before(t, v, t_fall)
    v_lo = level_before(t, v, t_rise)
    if v_hi - v_lo < 0.05:
        raise CharacterisationError(f"levels {v_hi:.4f} V (high) and {v_lo:.4f} V (low) do not "
                                    "make a swing of 50 mV")
    s_fall = record_window(t, v, t_fall, n) - v_hi
    s_rise = record_window(t, v, t_rise, n) - v_lo
    for s, target, name in ((s_fall, v_lo - v_hi, "falling"), (s_rise, v_hi - v_lo, "rising")):
        end = float(np.mean(s[-20:]))
        tail = s[-int(round(100e-12 / STEP)):]
        if abs(end - target) > 0.05 * abs(target) or np.ptp(tail) > 0.01 * abs(target):
            raise CharacterisationError(f"{name} edge has not settled: {end:.4f} V of "
                                        f"{target:.4f} V after {n_ui} UI")
        s *= target / end
    return EdgePair(dt=STEP, s_rise=s_rise, s_fall=s_fall, v_hi=v_hi, v_lo=v_lo)


def fit_edge_pair(t: np.ndarray, v: np.ndarray, t_first: float, bits: list[int], idle: int,
                  n_taps: int) -> EdgePair:
    """Rising and falling edge responses (n_taps UI each) whose superposition (model.superposition)
    best fits, in least squares, the record v of the pattern bits (bit i from t_first + i UI, the
    line resting at idle before). Edges on the UI grid split the fit into one small problem per
    sampling phase phi (0..UI/STEP-1):
        v(t_first + j UI + phi) = v_idle + sum_m [r(j-m) a_m(phi) + f(j-m) g_m(phi)]
                                  + (b(j-n_taps) - idle) D,
    with r, f the rising and falling transitions at each bit boundary, a and g the responses, D the
    settled step that older edges leave. v_idle and D are fitted per phase, then fixed at their
    mean over the phases for a second fit of a and g. Past its n_taps UI each response holds D
    (rising) or -D (falling), as model.superposition holds a record's last value."""
    b = np.asarray(bits, dtype=int)
    nb = b.size
    k_ui = int(round(UI / STEP))
    prev = np.concatenate([[idle], b[:-1]])
    r = ((prev == 0) & (b == 1)).astype(float)
    f = ((prev == 1) & (b == 0)).astype(float)

    def lag(x, m, fill):
        out = np.full(nb, fill, dtype=float)
        out[m:] = x[:nb - m] if m else x
        return out
    R = np.column_stack([lag(r, m, 0.0) for m in range(n_taps)])
    F = np.column_stack([lag(f, m, 0.0) for m in range(n_taps)])
    old = lag(b.astype(float), n_taps, float(idle)) - idle
    k0 = int(round((t_first - t[0]) / STEP))
    if k0 < 0 or k0 + nb * k_ui > t.size:
        raise CharacterisationError("fitting record does not cover the pattern")
    V = np.asarray(v[k0:k0 + nb * k_ui], dtype=float).reshape(nb, k_ui)
    A1 = np.column_stack([R, F, old, np.ones(nb)])
    sol = np.linalg.lstsq(A1, V, rcond=None)[0]           # one column per phase
    D = float(np.mean(sol[-2]))
    c = float(np.mean(sol[-1]))
    A2 = np.column_stack([R, F])
    sol2, *_ = np.linalg.lstsq(A2, V - c - D * old[:, None], rcond=None)
    resid = V - c - D * old[:, None] - A2 @ sol2
    a = sol2[:n_taps].reshape(-1)          # (m, phi) row-major: tau = m UI + phi STEP
    g = sol2[n_taps:].reshape(-1)
    s_rise = np.concatenate([a, np.full(k_ui, D)])
    s_fall = np.concatenate([g, np.full(k_ui, -D)])
    v_hi, v_lo = (c, c - D) if idle else (c + D, c)
    if D < 0.05:
        raise CharacterisationError(f"fitted step {D:.4f} V is under 50 mV")
    return EdgePair(dt=STEP, s_rise=s_rise, s_fall=s_fall, v_hi=v_hi, v_lo=v_lo,
                    fit_rms=float(np.sqrt(np.mean(resid ** 2))))
