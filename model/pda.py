"""Peak-distortion analysis (PDA): the worst-case eye over every bit pattern, from edge responses.

Double-edge form. A path's waveform is the superposition of its rising and falling edge responses
(model.superposition). With bit boundary k at k UI after the cursor bit's boundary (k = 0, the
cursor b_0 leaving its source), at an instant t:

    v(t) = v_lo + b_{-N} D + sum_{k = -N+1}^{K} e_k(t),
    e_k(t) = s_rise(t - k UI)   if b_{k-1} = 0 and b_k = 1,
           = s_fall(t - k UI)   if b_{k-1} = 1 and b_k = 0,
           = 0                  otherwise,

with D = v_hi - v_lo, N the record's length in UI plus one (an older edge holds its settled step,
and those steps add up to b_{-N} D) and K the last boundary at or before t (a response is zero
before its boundary). Each term depends on two adjacent bits only, so the least and the greatest
v(t) over every pattern, with the cursor fixed, follow exactly from a recursion along the bits
(dynamic programming over the two states of b_k):

    W_{-N}(b) = v_lo + b D,
    W_k(b)    = min over b' of [W_{k-1}(b') + e_k(t; b' -> b)],   W_0(b) = +inf for b != b_0,
    worst one(t)  = min_b W_K(b) with b_0 = 1,
    worst zero(t) = max_b W_K(b) with b_0 = 0 (max in place of min).

Rising and falling responses stay apart, so a slow rise and a fast fall (or the reverse) each meet
their own worst neighbours: the double-edge form of PDA (B. Casper, M. Haycock, R. Mooney, "An
accurate and efficient analysis method for multi-Gb/s chip-to-chip signaling schemes", Symposium
on VLSI Circuits, 2002). With s_fall = -s_rise it is single-edge PDA on the pulse response
p(t) = s_rise(t) + s_fall(t - UI): worst one - worst zero = p_0 - sum_{k != 0} |p_k|.

Crosstalk: each neighbour's edges at the victim (model.params.Crosstalk) start and end at 0, and
each neighbour carries a pattern of its own: the same recursion with W_{-N}(b) = 0 and no bit fixed
gives each neighbour's least and greatest contribution at t, added to the victim's (every
neighbour at its own worst, independently). Bit boundaries offset_ui UI after the victim's, as
model.lane_model.Neighbours says (bit-aligned in the lane bench).

Read path at the slicer input (rx_preamp, model.preamp: v_d = h * F(v_pad, v_ref), h a delay and
two real poles, so h >= 0 with unit area; F the static transfer). For every pattern with the
cursor at 1, v_pad(u) >= m1(u) at each instant u, with m1 the least pad voltage at u (victim and
neighbours at their worst), so F(v_pad(u)) >= F_dn(m1(u)), F_dn(x) = min over y >= x of F(y), and

    v_d(t) >= (h * F_dn(m1))(t),     and for a cursor at 0   v_d(t) <= (h * F_up(M0))(t),

with M0 the greatest pad voltage and F_up(x) = max over y <= x of F(y). Both bounds hold for every
pattern; they may be pessimistic by what the filter's memory (a few ps) lets the worst patterns of
nearby instants differ. The slicers' kickback (model.params.Kickback), when a delay code is given,
is added in the UI after each clock edge as in the model's eye: the kick of the cursor's own edge
by the cursor's decision, every other edge's by its worst decision (kick_one or kick_zero, the
more harmful one at each instant), for the cursor sampled by the even slicer and by the odd one
(the worse of the two at each instant). That eye over the delays counts the own edge's kick
before its decision, which the deciding slicer cannot see: at the trained sampling instants
(read_at_instants) the bounds take the kicks of the earlier decisions only, each at its worst.

Eyes, as model.eye defines them over the delay d after the cursor leaves its source:
  differential (slicer input, threshold 0): margin(d) = min(worst one, -worst zero);
  single-ended (own centre):                margin(d) = (worst one - worst zero) / 2;
height = the largest margin (at the best delay), width = the widest span of delays with margin > 0.
Every pattern's eye lies at or inside the PDA eye's bounds, so the PDA eye is at or below the eye of
any one pattern (the lane's PRBS7) on the same delays.
SI units: s, V.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from model import timing as L
from model import eye
from model import preamp
from model.params import EdgePair

T_LEAD = 100e-12          # s, instants before the cursor's launch at which the filter starts


class PdaError(ValueError):
    """Edge responses, a grid or a code that the analysis cannot take."""


@dataclass
class PdaEye:
    delays: np.ndarray        # s after the cursor bit leaves its source
    worst_one: np.ndarray     # V, the least value of a 1 at each delay
    worst_zero: np.ndarray    # V, the greatest value of a 0 at each delay
    margin: np.ndarray        # V
    height: float             # V, the largest margin
    width_ui: float           # UI, the widest span of margin > 0
    best_delay: float         # s
    centre_delay: float       # s, middle of the widest open span (best_delay when closed)
    opening: float            # V, worst one - worst zero at best_delay
    kind: str                 # 'differential' or 'single-ended'


def _check_edge(e: EdgePair, name: str, zero_levels: bool = False) -> None:
    for s in (e.s_rise, e.s_fall):
        s = np.asarray(s, dtype=float)
        if s.ndim != 1 or s.size < 2 or not np.all(np.isfinite(s)):
            raise PdaError(f"{name}: edge responses must be finite 1-D records")
    if np.asarray(e.s_rise).shape != np.asarray(e.s_fall).shape:
        raise PdaError(f"{name}: rising and falling records differ in length")
    if not (e.dt > 0 and np.isfinite(e.v_hi) and np.isfinite(e.v_lo)):
        raise PdaError(f"{name}: dt and levels must be finite, dt > 0")
    step = 0.0 if zero_levels else e.v_hi - e.v_lo
    tol = 1e-6 + 1e-3 * abs(step)
    if abs(e.s_rise[-1] - step) > tol or abs(e.s_fall[-1] + step) > tol:
        raise PdaError(f"{name}: the records end at {e.s_rise[-1]:.4g} / {e.s_fall[-1]:.4g} V, "
                       f"not at the step {step:.4g} / {-step:.4g} V between the levels")


def _grid(x: float, dt: float, what: str) -> int:
    k = int(round(x / dt))
    if abs(k * dt - x) > 1e-6 * dt + 1e-18:
        raise PdaError(f"{what} = {x:.6g} s is not on the {dt:.3g} s grid")
    return k


def _response(s: np.ndarray, idx: np.ndarray) -> np.ndarray:
    """s at sample indices idx: 0 before the boundary, the last value held past the record."""
    out = s[np.clip(idx, 0, s.size - 1)]
    return np.where(idx < 0, 0.0, out)


def extremes(edge: EdgePair, ui: float, t: np.ndarray, cursor: int | None,
             start: float | None = None, offset: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """(least, greatest) of the waveform at the instants t (s after the cursor's boundary, on the
    records' grid) over every pattern with b_0 = cursor (None: every bit free). The pattern starts
    at rest at b_{-N}: v_lo + b_{-N} (v_hi - v_lo), or `start` (V) for both states (0 for a
    neighbour's crosstalk). Boundaries lie offset s after the victim's (a neighbour's)."""
    dt = edge.dt
    s_r = np.asarray(edge.s_rise, dtype=float)
    s_f = np.asarray(edge.s_fall, dtype=float)
    k_ui = _grid(ui, dt, "ui")
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size == 0:
        raise PdaError("instants must be a non-empty 1-D array")
    it = np.round(t / dt).astype(np.int64)
    if np.max(np.abs(it * dt - t)) > 1e-6 * dt:
        raise PdaError(f"instants are not on the {dt:.3g} s grid")
    x_off = offset / dt
    if abs(x_off - round(x_off)) < 1e-6:
        i_off, f_off = int(round(x_off)), 0.0
    else:                        # an offset between samples: each response interpolated linearly
        i_off = int(np.floor(x_off))
        f_off = x_off - i_off
    if cursor not in (None, 0, 1):
        raise PdaError(f"cursor {cursor!r} is neither 0, 1 nor None")
    n_back = int(np.ceil(s_r.size / k_ui)) + 1
    k_last = int(np.floor((it.max() - i_off) / k_ui)) + 1
    if start is None:
        w0 = np.full(t.size, edge.v_lo), np.full(t.size, edge.v_hi)
    else:
        w0 = np.full(t.size, float(start)), np.full(t.size, float(start))
    out = []
    for op in (np.minimum, np.maximum):
        bad = np.inf if op is np.minimum else -np.inf
        w_lo, w_hi = w0[0].copy(), w0[1].copy()          # W(b = 0), W(b = 1)
        for k in range(-n_back + 1, k_last + 1):
            idx = it - i_off - k * k_ui
            e_r = _response(s_r, idx)
            e_f = _response(s_f, idx)
            if f_off:
                e_r = (1 - f_off) * e_r + f_off * _response(s_r, idx - 1)
                e_f = (1 - f_off) * e_f + f_off * _response(s_f, idx - 1)
            n_lo = op(w_lo, w_hi + e_f)                 # b_k = 0: from 0 (no edge) or 1 (fall)
            n_hi = op(w_hi, w_lo + e_r)                 # b_k = 1: from 1 or from 0 (rise)
            if k == 0 and cursor is not None:
                if cursor == 1:
                    n_lo = np.full(t.size, bad)
                else:
                    n_hi = np.full(t.size, bad)
            w_lo, w_hi = n_lo, n_hi
        out.append(op(w_lo, w_hi))
    return out[0], out[1]


def crosstalk_extremes(model, path: str, t: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Sum over the model's neighbours of each one's (least, greatest) crosstalk at the victim at
    t (s after the victim's boundary): 'read' at the pad, 'write' at the DRAM pin; zeros when the
    neighbours are quiet."""
    if path not in ("read", "write"):
        raise PdaError(f"path {path!r} is neither 'read' nor 'write'")
    lo, hi = np.zeros(len(t)), np.zeros(len(t))
    if model.neighbours.quiet:
        return lo, hi
    x = model.p.xtalk
    rise = x.read_rise if path == "read" else x.write_rise
    fall = x.read_fall if path == "read" else x.write_fall
    for i, nb in enumerate(x.neighbours):
        e = EdgePair(dt=x.dt, s_rise=rise[i], s_fall=fall[i], v_hi=0.0, v_lo=0.0)
        _check_edge(e, f"crosstalk of {nb} ({path})", zero_levels=True)
        a, b = extremes(e, model.ui, t, None, start=0.0,
                        offset=model.neighbours.offset_ui * model.ui)
        lo += a
        hi += b
    return lo, hi


def _delays(dt: float) -> np.ndarray:
    n = _grid(L.MAX_DELAY, dt, "MAX_DELAY")
    return dt * np.arange(n)


def _finish(delays, one, zero, margin, ui, kind) -> PdaEye:
    best = int(np.argmax(margin))
    span = eye.widest_open_span(delays, margin)
    if span is None:
        width, centre = 0.0, float(delays[best])
    else:
        width, centre = (span[1] - span[0]) / ui, 0.5 * (span[0] + span[1])
    return PdaEye(delays=delays, worst_one=one, worst_zero=zero, margin=margin,
                  height=float(margin[best]), width_ui=float(width),
                  best_delay=float(delays[best]), centre_delay=float(centre),
                  opening=float(one[best] - zero[best]), kind=kind)


def single_ended_eye(edge: EdgePair, ui: float, delays: np.ndarray,
                     xt: tuple[np.ndarray, np.ndarray] | None = None) -> PdaEye:
    """PDA eye of a single-ended path about its own centre at each delay; xt: the crosstalk's
    (least, greatest) on the same delays, added."""
    _check_edge(edge, "path")
    one, _ = extremes(edge, ui, delays, 1)
    _, zero = extremes(edge, ui, delays, 0)
    if xt is not None:
        one, zero = one + xt[0], zero + xt[1]
    return _finish(delays, one, zero, 0.5 * (one - zero), ui, "single-ended")


def write_eye(model, crosstalk: bool = True) -> PdaEye:
    """The write path's PDA eye at the DRAM pin (single-ended, about its own centre), with the
    neighbours' crosstalk at its worst (as model.neighbours sets them) unless crosstalk is False."""
    p = model.p
    d = _delays(p.write.dt)
    xt = crosstalk_extremes(model, "write", d) if crosstalk else None
    return single_ended_eye(p.write, model.ui, d, xt)


def pad_eye(model, crosstalk: bool = True) -> PdaEye:
    """The read path's PDA eye at the slice's pad (single-ended, about its own centre)."""
    p = model.p
    d = _delays(p.read.dt)
    xt = crosstalk_extremes(model, "read", d) if crosstalk else None
    return single_ended_eye(p.read, model.ui, d, xt)


def _envelope(pp, v_ref: float, kind: str):
    """F_dn (kind 'dn': min over y >= x) or F_up ('up': max over y <= x) of the preamp's static
    transfer at v_ref, as a function of the pad voltage."""
    row = preamp.F(pp, pp.v_pad, v_ref)
    env = np.minimum.accumulate(row[::-1])[::-1] if kind == "dn" else np.maximum.accumulate(row)

    def f(x):
        x = np.asarray(x, dtype=float)
        if x.min() < pp.v_pad[0] or x.max() > pp.v_pad[-1]:
            raise PdaError(f"worst-case pad voltage {x.min():.3f} .. {x.max():.3f} V lies outside "
                           f"the preamp's swept {pp.v_pad[0]:.3f} .. {pp.v_pad[-1]:.3f} V")
        return np.interp(x, pp.v_pad, env)
    return f


def _kick_bounds(model, delay_code: int, delays: np.ndarray, centre: float
                 ) -> list[tuple[np.ndarray, np.ndarray]]:
    """For the cursor sampled by the even slicer and by the odd one: (added to a worst one,
    added to a worst zero) on the delays, from the kicks of the clock edges around it."""
    p = model.p
    k = p.kick
    if not 0 <= delay_code < 64:
        raise PdaError(f"delay code {delay_code} is not a 6-bit code")
    nk = k.k_one.size
    tau_k = k.dt * np.arange(nk)
    lo_k = np.minimum(k.k_one, k.k_zero)
    hi_k = np.maximum(k.k_one, k.k_zero)
    t_par = (float(p.strobe.t_out[delay_code]), float(p.strobe.t_outb[delay_code]))
    ui = model.ui
    out = []
    for par in (0, 1):
        # the cursor's own edge: the one whose sampling instant lies nearest the eye's centre
        lag = int(round((t_par[par] + p.slicer.t_sample - centre) / ui))
        t_c = t_par[par] - lag * ui
        add1, add0 = np.zeros(delays.size), np.zeros(delays.size)
        j_lo = int(np.floor((delays[0] - t_c) / ui)) - 2
        j_hi = int(np.ceil((delays[-1] - t_c) / ui)) + 1
        for j in range(j_lo, j_hi + 1):
            t_j = t_c + j * ui + t_par[(par + j) % 2] - t_par[par]
            i0 = int(np.ceil((t_j - delays[0]) / k.dt - 1e-9))
            i1 = min(i0 + nk, delays.size)
            i0c = max(i0, 0)
            if i0c >= i1:
                continue
            tau = delays[i0c:i1] - t_j
            if j == 0:
                add1[i0c:i1] += np.interp(tau, tau_k, k.k_one)
                add0[i0c:i1] += np.interp(tau, tau_k, k.k_zero)
            else:
                add1[i0c:i1] += np.interp(tau, tau_k, lo_k)
                add0[i0c:i1] += np.interp(tau, tau_k, hi_k)
        out.append((add1, add0))
    return out


@dataclass
class InstantMargin:
    """The PDA bounds at one slicer's trained sampling instant, with the kicks of the earlier
    decisions only (read_at_instants)."""
    instant: float            # s after the cursor bit leaves its source
    worst_one: float          # V
    worst_zero: float         # V
    kick_one: float           # V, the earlier decisions' kicks added to the worst one
    kick_zero: float          # V, ... to the worst zero
    margin: float             # V, min(worst one, -worst zero), kicks included


def earlier_kicks(model, delay_code: int, slicer: str, instant: float) -> tuple[float, float]:
    """At the instant s (after the cursor leaves its source) at which the slicer ('even' on out,
    'odd' on outb) decides the cursor at the delay code: the sum of the kicks of every earlier
    clock edge of either slicer at s, each at its worst decision (added to a worst one, added to
    a worst zero). The deciding slicer's own edge (at s - t_sample) is left out: its kick follows
    its decision, so it cannot move the decision it follows from; later edges' kicks start after
    s."""
    p = model.p
    k = p.kick
    if not 0 <= delay_code < 64:
        raise PdaError(f"delay code {delay_code} is not a 6-bit code")
    if slicer not in ("even", "odd"):
        raise PdaError(f"no slicer {slicer!r} (even or odd)")
    par = 0 if slicer == "even" else 1
    t_par = (float(p.strobe.t_out[delay_code]), float(p.strobe.t_outb[delay_code]))
    nk = k.k_one.size
    tau_k = k.dt * np.arange(nk)
    lo_k = np.minimum(k.k_one, k.k_zero)
    hi_k = np.maximum(k.k_one, k.k_zero)
    t_c = instant - p.slicer.t_sample           # the deciding slicer's own edge
    add1 = add0 = 0.0
    j = -1
    while True:
        t_j = t_c + j * model.ui + t_par[(par + j) % 2] - t_par[par]
        tau = instant - t_j
        if tau >= tau_k[-1]:
            break
        if tau >= 0:
            add1 += float(np.interp(tau, tau_k, lo_k))
            add0 += float(np.interp(tau, tau_k, hi_k))
        j -= 1
    return add1, add0


def read_at_instants(model, vref_code: int, delay_code: int, instants: dict,
                     crosstalk: bool = True) -> dict:
    """The read path's PDA margin at each slicer's trained sampling instant ({'even': s,
    'odd': s}, after the cursor leaves its source): the worst one and worst zero there (the
    module's bounds, crosstalk at its worst unless crosstalk is False) plus the kicks of the
    earlier decisions only (earlier_kicks). {slicer: InstantMargin}."""
    d, one, zero = read_bounds(model, vref_code, crosstalk)
    out = {}
    for name, s in instants.items():
        if not d[0] <= s <= d[-1]:
            raise PdaError(f"the {name} slicer's instant {s * 1e12:.1f} ps lies outside the "
                           f"analysed delays")
        w1, w0 = float(np.interp(s, d, one)), float(np.interp(s, d, zero))
        k1, k0 = earlier_kicks(model, delay_code, name, s)
        out[name] = InstantMargin(instant=float(s), worst_one=w1, worst_zero=w0, kick_one=k1,
                                  kick_zero=k0, margin=min(w1 + k1, -(w0 + k0)))
    return out


def read_bounds(model, vref_code: int, crosstalk: bool = True
                ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(delays, worst one, worst zero) of the read path at the slicer input at the Vref code,
    without the slicers' kickback (the module's bounds)."""
    p = model.p
    _check_edge(p.read, "read path")
    dt = p.read.dt
    d = _delays(dt)
    n_lead = _grid(T_LEAD, dt, "T_LEAD")
    u = dt * np.arange(-n_lead, d.size)
    m1, _ = extremes(p.read, model.ui, u, 1)
    _, m0 = extremes(p.read, model.ui, u, 0)
    if crosstalk:
        x_lo, x_hi = crosstalk_extremes(model, "read", u)
        m1, m0 = m1 + x_lo, m0 + x_hi
    v_ref = model.v_ref(vref_code)
    pp = p.preamp
    one = preamp.lowpass2(_envelope(pp, v_ref, "dn")(m1), dt, pp.tau1, pp.tau2, pp.t_d)[n_lead:]
    zero = preamp.lowpass2(_envelope(pp, v_ref, "up")(m0), dt, pp.tau1, pp.tau2, pp.t_d)[n_lead:]
    return d, one, zero


def read_eye(model, vref_code: int, delay_code: int | None = None, crosstalk: bool = True
             ) -> PdaEye:
    """The read path's PDA eye at the slicer input (outp - outn, threshold 0) at the Vref code,
    with the neighbours' crosstalk at its worst unless crosstalk is False, and with the slicers'
    kickback at its worst when a delay code is given (the module's docstring)."""
    d, one, zero = read_bounds(model, vref_code, crosstalk)
    if delay_code is not None:
        base = _finish(d, one, zero, np.minimum(one, -zero), model.ui, "differential")
        bounds = _kick_bounds(model, delay_code, d, base.centre_delay)
        one = np.minimum(*(one + b[0] for b in bounds))
        zero = np.maximum(*(zero + b[1] for b in bounds))
    return _finish(d, one, zero, np.minimum(one, -zero), model.ui, "differential")
