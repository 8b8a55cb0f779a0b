"""The slicer run: both rx_slicer instances (inputs behind 1 kohm, the preamp's load resistance,
demux as load) on a 4 GHz clock: a differential sine of 254 ps period slides 4 ps a clock against
the clock (vernier), decaying from 200 to 10 mV: the (sampling instant after the clock's edge at
vdd/2, offset) pair that fits every decision.
"""
from __future__ import annotations

import numpy as np

from meas.blocks.common import (KLU, Q_LOAD, TR_SCLK, UI, CharacterisationError, control,
                                Corner, head, instance, netlist_text, rising_crossings,
                                run_block, RunCost, supplies)
from model.params import SlicerParams


SLICER_SINE_PERIOD = 254e-12  # s, vernier against the 250 ps clock: 4 ps a clock period
SLICER_SINE_AMP = 0.2   # V, differential amplitude of the vernier sine at t = 0 ...
SLICER_SINE_AMP_END = 0.01   # V, ... decaying to this at its end (the small end resolves the offset)
SLICER_N_SINE = 64      # clock periods of the vernier sine
SLICER_CM = 0.55        # V, input common mode (the preamp's output common mode at tt)
SLICER_T_MAX = 1.5e-12              # s, largest time step of the slicer run (its output on the
                                    # STEP grid): against 1 ps the same sampling instant and
                                    # offset at tt, ss and ff; at 3 ps "timestep too small" at tt
SLICER_T0 = 1.0e-9                  # s, 50 % instant of the first rising clock edge
SLICER_T_STOP = SLICER_T0 + SLICER_N_SINE * 2 * UI + 0.2e-9
SLICER_THETA = np.log(SLICER_SINE_AMP / SLICER_SINE_AMP_END) / (SLICER_N_SINE * 2 * UI)  # 1/s


def deck_slicer(c: Corner) -> str:
    text = netlist_text(c)
    L = head(c, "rx_slicer x2: sampling instant and offset from a decaying vernier sine",
             [c.root / "bench/models/sources.sp"])
    L += supplies(["vdd"])
    f = 1.0 / SLICER_SINE_PERIOD
    for name, sgn in (("p", 1), ("n", -1)):
        L.append(f"Vin{name} in{name}_s 0 sin({SLICER_CM:g} {sgn * SLICER_SINE_AMP / 2:g} {f:.6e} "
                 f"0 {SLICER_THETA:.6e})")
        L.append(f"Rin{name} in{name}_s in{name} 1k")
    L.append(f"xclk sclk 0 bench_clk per={2 * UI:.6e} td={SLICER_T0 - TR_SCLK / 2:.6e} "
             f"tr={TR_SCLK:.6e} rs=100")
    L.append(f"xclkb sclk_b 0 bench_clk per={2 * UI:.6e} "
             f"td={SLICER_T0 + UI - TR_SCLK / 2:.6e} tr={TR_SCLK:.6e} rs=100")
    for inst, ck, q in (("xse", "sclk", "even"), ("xso", "sclk_b", "odd")):
        L.append(instance(inst, "rx_slicer", {"inp": "inp", "inn": "inn", "clk": ck, "q": q,
                                              "qb": q + "_b", "vdd": "vdd", "vss": "0"}, text))
        L += [f"Cl_{q} {q} 0 {Q_LOAD:g}", f"Cl_{q}_b {q}_b 0 {Q_LOAD:g}"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["inp", "inn", "sclk", "sclk_b", "even", "even_b",
                                               "odd", "odd_b"]]
    L += control(SLICER_T_STOP, ["v(even)", "v(odd)", "v(sclk)", "v(sclk_b)", "v(inp)",
                                  "v(inn)"], "slicer.dat", t_max=SLICER_T_MAX, options=KLU)
    return "\n".join(L)


def slicer_timing(t: np.ndarray, wf, vdd: float) -> SlicerParams:
    """Sampling instant and offset: the pair (t_sample, offset) for which the decisions
    [v_d(t_edge + t_sample) > offset] best match the slicers' outputs, where v_d is the
    differential input at the pins fitted by the decaying sine of the source (the kickback
    averages out of the fit). The large early swings fix t_sample, the small late ones the offset.
    """
    vd = wf["v(inp)"] - wf["v(inn)"]
    te_l, dk_l = [], []
    for ck, q in (("v(sclk)", "v(even)"), ("v(sclk_b)", "v(odd)")):
        edges = rising_crossings(t, wf[ck], vdd / 2, SLICER_T0 - 30e-12)
        edges = edges[edges < SLICER_T_STOP - 2 * UI]
        qv = np.interp(edges + 0.8 * 2 * UI, t, wf[q])
        if np.any((qv > 0.2 * vdd) & (qv < 0.8 * vdd)):
            raise CharacterisationError("slicer: an output between levels when read")
        te_l.append(edges)
        dk_l.append((qv > vdd / 2).astype(int))
    te = np.concatenate(te_l)
    dk = np.concatenate(dk_l)
    keep = te > SLICER_T0 + 2 * UI
    te, dk = te[keep], dk[keep]
    if te.size < SLICER_N_SINE:
        raise CharacterisationError(f"slicer: {te.size} decisions, {SLICER_N_SINE} at least expected")
    w = 2 * np.pi / SLICER_SINE_PERIOD
    sel = (t > SLICER_T0) & (t < SLICER_T_STOP - 0.2e-9)
    env = np.exp(-SLICER_THETA * t[sel])
    A = np.column_stack([env * np.sin(w * t[sel]), env * np.cos(w * t[sel]), np.ones(sel.sum())])
    cs, cc, c0 = np.linalg.lstsq(A, vd[sel], rcond=None)[0]
    taps = np.arange(-60e-12, 120e-12, 0.2e-12)
    offs = np.arange(-10e-3, 10e-3, 0.05e-3)
    best = None
    for d in taps:
        x = te + d
        v = np.exp(-SLICER_THETA * x) * (cs * np.sin(w * x) + cc * np.cos(w * x)) + c0
        err = np.sum((v[None, :] > offs[:, None]).astype(int) != dk[None, :], axis=1)
        e = int(err.min())
        if best is None or e < best[0]:
            best = (e, [d], [offs[np.nonzero(err == e)[0]]])
        elif e == best[0]:
            best[1].append(d)
            best[2].append(offs[np.nonzero(err == e)[0]])
    e, ds, os_ = best
    if e > 2:
        raise CharacterisationError(f"slicer: no sampling instant and offset fit the decisions "
                                    f"({e} mismatches at best)")
    t_sample = 0.5 * (min(ds) + max(ds))
    o_all = np.concatenate(os_)
    return SlicerParams(t_sample=float(t_sample), offset=float(0.5 * (o_all.min() + o_all.max())))


def measure(c: Corner) -> tuple[SlicerParams, RunCost]:
    """The slicers' sampling instant and offset at the corner."""
    _, wf, cost = run_block(c, "slicer", deck_slicer(c), "slicer.dat", SLICER_T_STOP)
    return slicer_timing(wf.t, wf, c.vdd), cost
