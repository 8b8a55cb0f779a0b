"""Energy from supply currents written by ngspice."""
from __future__ import annotations

import numpy as np


def charge(t: np.ndarray, i: np.ndarray, t1: float, t2: float) -> float:
    """Charge (C) of current i (A) over [t1, t2] (s), trapezoidal, with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.shape != i.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and i must be 1-D arrays of the same length (>= 2)")
    if not (t[0] <= t1 < t2 <= t[-1]):
        raise ValueError(f"window [{t1}, {t2}] s is outside the record [{t[0]}, {t[-1]}] s")
    if not np.all(np.isfinite(i)):
        raise ValueError("current record holds a value that is not finite")
    inside = (t > t1) & (t < t2)
    tt = np.concatenate(([t1], t[inside], [t2]))
    ii = np.concatenate(([np.interp(t1, t, i)], i[inside], [np.interp(t2, t, i)]))
    return float(np.trapezoid(ii, tt))


def supply_energy(t, i_source, v_supply: float, t1: float, t2: float) -> float:
    """Energy (J) delivered by a voltage source of v_supply over [t1, t2].
    ngspice's branch current of a source is positive into its + node, so a source that delivers
    power has a negative current: energy = -v_supply x charge."""
    return -v_supply * charge(t, i_source, t1, t2)
