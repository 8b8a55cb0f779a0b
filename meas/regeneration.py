"""The slicer's regeneration: clock-to-q over the input's size, one short block run of rx_slicer.

Deck (the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST): one rx_slicer, inputs behind 1 kohm
(the preamp's load resistance) about the preamp's output common mode, clocked at 4 GHz (8 ps
edges behind 100 ohm, as the bring-up's slicer run), loaded by rx_demux (q and qb into its even
and odd inputs) as in the block bench. The differential input steps 150 ps before each rising
clock edge (20 ps edges) to the trip point of the bring-up's slicer run (the model's offset) plus
+-m, m over MAGNITUDES, the sign alternating every edge, so that q changes at every edge.
Measured, for each decision n: the input at the pins less the trip point, T_BEFORE before the
clock's rising vdd/2 crossing (the clock edge's own kickback onto the pins comes before the
sampling instant, t_sample after the crossing, and is not the input), and the clock-to-q from that crossing
to q's vdd/2 crossing in the decided direction (before the next rising clock edge; a decision
that q does not take is an error). The WARMUP decisions before them set the latch and are not
measured.
Regeneration: t_cq = t_0(direction) + tau x ln(1 V / |v_in|), one tau and an intercept for q
rising and one for q falling (the output latch's two edges differ by some ps), fitted (least
squares) over the decisions with |v_in| <= FIT_MAX; the smallest input resolved within half a
UI is the |v_in| of the fit at t_cq = UI / 2 for the slower direction: exp((t_0 - UI / 2) / tau)
V (below the smallest magnitude run it is the fit's extrapolation, in a run without noise).
SI units (s, V).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from meas import ngspice
from model import eye
from meas.blocks import common as ch
from meas.blocks.slicer import SLICER_CM

MAGNITUDES = [100e-3, 50e-3, 20e-3, 10e-3, 5e-3]  # V, each with both signs (2 mV: a decision
                           # against the trip point that the block run gives is not sure)
ROUNDS = 1
FIT_MAX = 20e-3            # V, the largest input of the fit (above it the first phase dominates)
T0 = 1.0e-9                # s, 50 % instant of the first rising clock edge
T_LEAD = 150e-12           # s, the input settles this long before its edge
T_IN = 20e-12              # s, input edges
CM = SLICER_CM          # V
PERIOD = 2 * ch.UI         # s, 4 GHz
WARMUP = 2                 # decisions at +-MAGNITUDES[0] before the measured ones
T_BEFORE = 10e-12          # s, the input is read this long before the clock's edge


def inputs(offset: float) -> list[float]:
    """The differential input of each decision: WARMUP at the largest magnitude, then every
    magnitude with alternating signs (+m, -m), ROUNDS times; offset added to each."""
    seq = [MAGNITUDES[0] * (1 if k % 2 == 0 else -1) for k in range(WARMUP)]
    for _ in range(ROUNDS):
        for m in MAGNITUDES:
            seq += [m, -m]
    return [offset + v for v in seq]


def t_stop(n: int) -> float:
    return T0 + n * PERIOD + 0.1e-9


def deck(c: ch.Corner, offset: float) -> str:
    text = ch.netlist_text(c)
    v = inputs(offset)
    L = ch.head(c, "rx_slicer regeneration: clock-to-q over input magnitudes, demux as load",
                 [c.root / "bench/models/sources.sp"])
    L += ch.supplies(["vdd"])
    for name, sgn in (("p", 0.5), ("n", -0.5)):
        ch_ = [(T0 + n * PERIOD - T_LEAD, CM + sgn * x) for n, x in enumerate(v)]
        L.append(f"Vin{name} in{name}_s 0 " + _pwl(CM + sgn * v[0], ch_))
        L.append(f"Rin{name} in{name}_s in{name} 1k")
    L.append(f"xclk clk 0 bench_clk per={PERIOD:.6e} td={T0 - ch.TR_SCLK / 2:.6e} "
             f"tr={ch.TR_SCLK:.6e} rs=100")
    L.append(ch.instance("xdut", "rx_slicer", {"inp": "inp", "inn": "inn", "clk": "clk", "q": "q",
                                                "qb": "qb", "vdd": "vdd", "vss": "0"}, text))
    L.append("xl_en en 0 bench_level level={vdd}")
    L.append(ch.instance("xdmx", "rx_demux", {"even": "q", "odd": "qb", "clk": "clk", "q0": "l0",
                                               "q1": "l1", "q2": "l2", "q3": "l3", "clk2": "lclk2",
                                               "en": "en", "vdd": "vdd", "vss": "0"}, text))
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["inp", "inn", "clk", "q", "qb", "en"]]
    L += ch.control(t_stop(len(v)), ["v(clk)", "v(q)", "v(inp)", "v(inn)"], "regen.dat")
    return "\n".join(L)


def _pwl(v0: float, changes: list[tuple[float, float]]) -> str:
    pts = [(0.0, v0)]
    level = v0
    for t, x in changes:
        pts += [(t - T_IN / 2, level), (t + T_IN / 2, x)]
        level = x
    return "pwl(" + " ".join(f"{t:.6e} {x:.6g}" for t, x in pts) + ")"


@dataclass
class Regeneration:
    v_in: np.ndarray          # V, input less the trip point at each measured decision
    t_cq: np.ndarray          # s, clock-to-q of each
    tau: float                # s, regeneration time constant of the fit
    t_0: float                # s, the fit's clock-to-q at 1 V, the slower of q rising and falling
    fit_rms: float            # s
    v_half_ui: float          # V, |v_in| of the fit at t_cq = UI / 2
    t_cq_by_mv: dict          # {magnitude in mV: worst clock-to-q over its decisions, ps}


def measure(t, clk, q, vd, vdd: float, offset: float, n: int) -> Regeneration:
    """Regeneration from the records of the deck's run (n decisions: len(inputs(...)))."""
    edges = eye.rising_edges(t, clk, vdd / 2)
    edges = edges[edges > T0 - PERIOD / 2]
    if edges.size < n:
        raise ngspice.SimulationError(f"slicer regeneration: the clock rose {edges.size} times, "
                                      f"{n} expected")
    edges = edges[:n]
    up = eye.rising_edges(t, q, vdd / 2)
    down = eye.rising_edges(t, -np.asarray(q, dtype=float), -vdd / 2)
    v_in = eye.sample(t, vd, edges - T_BEFORE) - offset
    want = inputs(0.0)
    tcq = np.zeros(n)
    for k, te in enumerate(edges):
        if k < WARMUP:            # the latch's state before them is not set
            continue
        cross = up if want[k] > 0 else down
        nxt = edges[k + 1] if k + 1 < n else te + PERIOD
        hit = cross[(cross > te) & (cross < nxt)]
        if not hit.size:
            raise ngspice.SimulationError(
                f"slicer regeneration: q did not {'rise' if want[k] > 0 else 'fall'} after "
                f"decision {k} ({want[k] * 1e3:+.0f} mV)")
        if np.sign(v_in[k]) != np.sign(want[k]):
            raise ngspice.SimulationError(f"slicer regeneration: decision {k} saw "
                                          f"{v_in[k] * 1e3:+.2f} mV, {want[k] * 1e3:+.0f} mV set")
        tcq[k] = hit[0] - te
    v_in, tcq, want = v_in[WARMUP:], tcq[WARMUP:], np.asarray(want[WARMUP:])
    sel = np.abs(v_in) <= FIT_MAX
    if np.count_nonzero(sel) < 4:
        raise ValueError(f"slicer regeneration: {np.count_nonzero(sel)} decisions to fit, 4 needed")
    x = np.log(1.0 / np.abs(v_in[sel]))
    rise = (want[sel] > 0).astype(float)
    if rise.all() or not rise.any():
        raise ValueError("slicer regeneration: the fit needs decisions of both signs")
    A = np.column_stack([rise, 1.0 - rise, x])
    p, *_ = np.linalg.lstsq(A, tcq[sel], rcond=None)
    tau = float(p[2])
    if tau <= 0:
        raise ValueError(f"slicer regeneration: clock-to-q does not grow as the input shrinks "
                         f"(tau {tau * 1e12:.2f} ps)")
    rms = float(np.sqrt(np.mean((A @ p - tcq[sel]) ** 2)))
    t0 = float(max(p[0], p[1]))
    by = {f"{m * 1e3:g}": float(tcq[np.isclose(np.abs(want), m)].max()) * 1e12
          for m in MAGNITUDES}
    return Regeneration(v_in=v_in, t_cq=tcq, tau=float(tau), t_0=float(t0), fit_rms=rms,
                        v_half_ui=float(np.exp((t0 - ch.UI / 2) / tau)), t_cq_by_mv=by)


def run(c: ch.Corner, offset: float) -> tuple[Regeneration, float]:
    """The deck at the corner c, in c.run_dir/char/regen; (result, ngspice CPU s)."""
    n = len(inputs(0.0))
    (c.run_dir / "char" / "regen").mkdir(parents=True, exist_ok=True)
    log, wf, cost = ch.run_block(c, "regen", deck(c, offset), "regen.dat", t_stop(n))
    cpu = cost.cpu_s
    vd = wf["v(inp)"] - wf["v(inn)"]
    return measure(wf.t, wf["v(clk)"], wf["v(q)"], vd, c.vdd, offset, n), cpu
