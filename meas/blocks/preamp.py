"""The preamp run: a DC sweep of rx_preamp (both slicers as load, clocks low): outp - outn over the
pad voltage for a set of vref voltages (the preamp's static transfer curve, the table of
model.params.PreampParams; its filter is fitted to the read run, meas.blocks.read).
"""
from __future__ import annotations

import numpy as np

from meas.blocks.common import (KLU, CharacterisationError, Corner, head, instance, netlist_text,
                                run_block, RunCost)
from model.params import PreampParams


PREAMP_PAD = (0.20, 0.80, 5e-3)    # V, DC sweep of the pad voltage
PREAMP_VREF = (0.38, 0.72, 10e-3)  # V, vref voltages of the transfer curve


def deck_preamp_dc(c: Corner) -> str:
    text = netlist_text(c)
    L = head(c, "rx_preamp static transfer: outp - outn over the pad voltage at each vref, both "
             "slicers (clocks low) as load", [c.root / "bench/models/sources.sp"])
    L += ["Vdd vdd 0 {vdd}", "Vpad pad_s 0 0.5", "Rpad pad_s pad 40", "Vref vref_s 0 0.5",
          "Rref vref_s vref 1k", "xl_en en 0 bench_level level={vdd} rs=100",
          "xl_ck sclk 0 bench_level level=0 rs=100"]
    L.append(instance("xpre", "rx_preamp", {"pad": "pad", "vref": "vref", "en": "en",
                                            "outp": "outp", "outn": "outn", "vdd": "vdd",
                                            "vss": "0"}, text))
    for inst, q in (("xse", "even"), ("xso", "odd")):
        L.append(instance(inst, "rx_slicer", {"inp": "outp", "inn": "outn", "clk": "sclk",
                                              "q": q, "qb": q + "_b", "vdd": "vdd", "vss": "0"},
                          text))
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["pad", "vref", "en", "outp", "outn", "sclk"]]
    p0, p1, dp = PREAMP_PAD
    r0, r1, dr = PREAMP_VREF
    L += [f".options {KLU}", ".control", "set num_threads=1", "save pad vref outp outn",
          f"dc Vpad {p0:g} {p1:g} {dp:g} Vref {r0:g} {r1:g} {dr:g}", "rusage all",
          "let vd = v(outp) - v(outn)", "let vr = v(vref)", "let vp = v(pad)",
          "set wr_singlescale", "set wr_vecnames", "wrdata preamp.dat vp vr vd",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


def preamp_table(vp: np.ndarray, vr: np.ndarray, vd: np.ndarray
                 ) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    p0, p1, dp = PREAMP_PAD
    r0, r1, dr = PREAMP_VREF
    n_p = int(round((p1 - p0) / dp)) + 1
    n_r = int(round((r1 - r0) / dr)) + 1
    if vp.size != n_p * n_r:
        raise CharacterisationError(f"preamp sweep: {vp.size} points, {n_p} x {n_r} expected")
    vp2 = vp.reshape(n_r, n_p)
    vr2 = vr.reshape(n_r, n_p)
    if np.ptp(vr2, axis=1).max() > 1e-3 or np.any(np.diff(vp2[0]) <= 0):
        raise CharacterisationError("preamp sweep: grid is not pad inner, vref outer")
    return vp2[0].copy(), vr2[:, 0].copy(), vd.reshape(n_r, n_p).copy()


def measure(c: Corner) -> tuple[PreampParams, RunCost]:
    """The preamp's static table at the corner (its filter still zero: the read run fits it)."""
    _, wf, cost = run_block(c, "preamp", deck_preamp_dc(c), "preamp.dat", None)
    vp, vr, vd = preamp_table(wf["vp"], wf["vr"], wf["vd"])
    return PreampParams(v_pad=vp, v_ref=vr, v_d=vd, tau1=0.0, tau2=0.0, t_d=0.0,
                        fit_rms=0.0), cost
