"""The read run: the DRAM's driver (pod_end, 34 ohm) through the channel into the slice's
termination (tx_driver at tx_en = 0, code tpu) and rx_preamp (vref from a bench source), loaded by
both rx_slicer instances; the same kind of fitting pattern as the write run's with the slicers'
clocks held low (precharge), then a 4 GHz strobe on both slicers while the pad rests high and then
low (the slicers' kickback onto outp - outn, for each decision). v(pad), v(outp), v(outn). From it:
the read path's edge pair (fit_edge_pair on v(pad)), the preamp's filter (fit_preamp_filter, the
static curve from meas.blocks.preamp) and the kickback by decision (kickback).
"""
from __future__ import annotations

import numpy as np

from model import prbs
from meas.blocks.common import (N_TAIL, N_TAPS, Q_LOAD, STEP, T_START, TR_SCLK, UI,
                                CharacterisationError, control, Corner, head, instance,
                                level_before, levels, models, netlist_text, quiet_neighbours,
                                rising_crossings, run_block, RunCost, supplies, tx_driver_file)
from meas.blocks.edges import fit_edge_pair
from model import preamp as pre
from model import timing as lane
from model.params import EdgePair, Kickback, PreampParams


FIT_SEED_READ = 0x4B    # PRBS7 seed of the fitting pattern: not the lane's seeds, so that the model
                        # is never fitted on the pattern it is compared on (the write run's: 0x35)
KICK_PERIODS = 4        # strobe periods at each resting level (the first one is not used)
READ_BITS = [1] * 8 + prbs.prbs7(prbs.PERIOD, FIT_SEED_READ) + [1] * N_TAIL
READ_T_CLK = T_START + len(READ_BITS) * UI + 0.3e-9  # s, first strobe edge (kickback part)
READ_T_LOW = READ_T_CLK + KICK_PERIODS * 2 * UI     # s, the pad is driven low again
READ_T_CLK_LO = READ_T_LOW + N_TAIL * UI + 0.3e-9   # s, start of the low kickback window
READ_T_STOP = READ_T_CLK_LO + KICK_PERIODS * 2 * UI + 0.1e-9


def deck_read(c: Corner, tpu: int, pu: int, pd: int, v_ref: float) -> str:
    text = netlist_text(c)
    L = head(c, f"read path: DRAM driver through the channel into the termination (tpu {tpu}) "
             f"and rx_preamp (vref {v_ref:.4f} V), both slicers as load",
             tx_driver_file(c) + models(c))
    L += supplies(["vdd", "vddq", "vddq_dram", "vddq_nb"])
    nets = {"din": "din", "tx_en": "tx_en", "pad": "pad", "vddq": "vddq", "vdd": "vdd", "vss": "0"}
    nets.update({f"pu{k}": f"pu{k}" for k in range(6)})
    nets.update({f"pd{k}": f"pd{k}" for k in range(6)})
    nets.update({f"tpu{k}": f"tpu{k}" for k in range(6)})
    L.append(instance("xdrv", "tx_driver", nets, text))
    L += levels("pu", pu) + levels("pd", pd) + levels("tpu", tpu)
    L += ["xl_din din 0 bench_level level={vdd} rs=100",
          "xl_txen tx_en 0 bench_level level=0 rs=100",
          "xl_en en 0 bench_level level={vdd} rs=100",
          f"xl_vref vref 0 bench_level level={v_ref:.6g}"]
    L.append(instance("xpre", "rx_preamp", {"pad": "pad", "vref": "vref", "en": "en",
                                            "outp": "outp", "outn": "outn", "vdd": "vdd",
                                            "vss": "0"}, text))
    for inst, ck, q in (("xse", "sclk", "even"), ("xso", "sclk_b", "odd")):
        L.append(instance(inst, "rx_slicer", {"inp": "outp", "inn": "outn", "clk": ck, "q": q,
                                              "qb": q + "_b", "vdd": "vdd", "vss": "0"}, text))
        L += [f"Cl_{q} {q} 0 {Q_LOAD:g}", f"Cl_{q}_b {q}_b 0 {Q_LOAD:g}"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["din", "tx_en", "pad", "en", "vref", "outp", "outn",
                                               "sclk", "sclk_b", "even", "even_b", "odd", "odd_b"]
          + [f"{p}{k}" for p in ("pu", "pd", "tpu") for k in range(6)]]
    # strobe on both slicers in the two resting windows only: the edges see precharged slicers
    hi = [(READ_T_CLK + 2 * UI * n, READ_T_CLK + 2 * UI * n + UI)
          for n in range(KICK_PERIODS)]
    lo = [(READ_T_CLK_LO + 2 * UI * n, READ_T_CLK_LO + 2 * UI * n + UI)
          for n in range(KICK_PERIODS)]
    ch = []
    chb = []
    for a, b in hi + lo:
        ch += [(a, 1), (b, 0)]
        chb += [(b, 1), (b + UI, 0)]
    L.append("Vsclk sclk_s 0 " + lane.pwl(0.0, [(t, v * c.vdd) for t, v in ch], TR_SCLK))
    L.append("Rsclk sclk_s sclk 100")
    L.append("Vsclkb sclkb_s 0 " + lane.pwl(0.0, [(t, v * c.vdd) for t, v in chb], TR_SCLK))
    L.append("Rsclkb sclkb_s sclk_b 100")
    bits = READ_BITS + [1] * int(round((READ_T_LOW - T_START) / UI) - len(READ_BITS)) + [0]
    times = [T_START + i * UI for i in range(len(bits))]
    L.append("Vdram_data dram_data_s 0 " + lane.bits_to_pwl(bits, times, 1, c.vdd,
                                                           lane.TR_DATA))
    L.append("Rdram_data dram_data_s dram_data 100")
    L += ["xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel",
          "xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40",
          "xl_dv dram_drv 0 bench_level level={vdd} rs=100"]
    L += quiet_neighbours(drive_controller=False)
    L += control(READ_T_STOP, ["v(pad)", "v(outp)", "v(outn)", "v(sclk)", "v(sclk_b)"],
                 "read.dat")
    return "\n".join(L)


def fit_preamp_filter(t: np.ndarray, v_pad: np.ndarray, v_d: np.ndarray, f_static,
                      t0: float, t1: float) -> tuple[float, float, float, float]:
    """(tau1, tau2, t_d, rms) of the filter that takes F(v_pad(t)) to v_d(t) over [t0, t1)."""
    from scipy.optimize import least_squares
    from model.preamp import lowpass2
    sel = (t >= t0) & (t < t1)
    x = f_static(v_pad[sel])
    y = v_d[sel]

    def resid(p):
        return lowpass2(x, STEP, p[0] * 1e-12, p[1] * 1e-12, p[2] * 1e-12) - y
    best = None
    for guess in ([10.0, 3.0, 2.0], [20.0, 0.5, 5.0], [5.0, 5.0, 0.0]):
        r = least_squares(resid, guess, bounds=([0.05, 0.05, -20.0], [200.0, 200.0, 100.0]))
        if best is None or r.cost < best.cost:
            best = r
    tau1, tau2, td = (float(v) * 1e-12 for v in best.x)
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return tau1, tau2, td, rms


def kickback(t: np.ndarray, v_d: np.ndarray, sclk: np.ndarray, sclk_b: np.ndarray, vdd: float
             ) -> tuple[np.ndarray, np.ndarray]:
    n = int(round(UI / STEP))
    out = []
    for t_clk in (READ_T_CLK, READ_T_CLK_LO):
        base = level_before(t, v_d, t_clk - 20e-12, 100e-12)
        t_end = t_clk + KICK_PERIODS * 2 * UI
        edges = np.concatenate([rising_crossings(t, sclk, vdd / 2, t_clk + 2 * UI - 30e-12),
                                rising_crossings(t, sclk_b, vdd / 2, t_clk + 2 * UI - 30e-12)])
        edges = np.sort(edges[edges < t_end - 10e-12])
        if edges.size < 2 * (KICK_PERIODS - 1) - 1:
            raise CharacterisationError(f"kickback window at {t_clk:.4g} s: {edges.size} clock "
                                        "edges")
        recs = [np.interp(te + np.arange(n) * STEP, t, v_d) - base for te in edges]
        out.append(np.mean(recs, axis=0))
    return out[0], out[1]     # (decision 1: pad resting high, decision 0: resting low)


def measure(c: Corner, tpu: int, pu: int, pd: int, pp: PreampParams, v_ref: float
            ) -> tuple[EdgePair, PreampParams, Kickback, RunCost]:
    """The read path's edge pair, the preamp pp with its filter fitted (pp's static table from the
    preamp run; vref at v_ref) and the kickback, from one read run at the termination code tpu."""
    _, wf, cost = run_block(c, "read", deck_read(c, tpu, pu, pd, v_ref), "read.dat", READ_T_STOP)
    read = fit_edge_pair(wf.t, wf["v(pad)"], T_START, READ_BITS, 1, N_TAPS)
    vd = wf["v(outp)"] - wf["v(outn)"]
    tau1, tau2, td, rms = fit_preamp_filter(wf.t, wf["v(pad)"], vd,
                                            lambda x: pre.F(pp, x, v_ref),
                                            T_START, READ_T_CLK - 20e-12)
    pp.tau1, pp.tau2, pp.t_d, pp.fit_rms = tau1, tau2, td, rms
    k_one, k_zero = kickback(wf.t, vd, wf["v(sclk)"], wf["v(sclk_b)"], c.vdd)
    return read, pp, Kickback(dt=STEP, k_one=k_one, k_zero=k_zero), cost
