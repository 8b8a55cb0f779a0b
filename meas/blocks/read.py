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
from meas.blocks.common import (KLU, N_TAIL, N_TAPS, Q_LOAD, STEP, T_START, TR_SCLK, UI,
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
# The fitting part: the pattern with the slicers' clocks held low, to READ_FIT_T_STOP
READ_FIT_T_STOP = T_START + len(READ_BITS) * UI + 0.3e-9  # s, end of the fitting part's run
READ_FIT_T_MAX = 2e-12  # s, largest time step of the fitting part (its output on the STEP grid;
                        # against 1 ps the model's read eye moved by under 1 % at tt, ss and ff:
                        # docs/cost-bringup.md)
# The kickback part: a run of its own, the pad resting high from the start, then low
KICK_REST = 0.5e-9      # s, the pad rests high from T_START this long before the first strobe edge
KICK_REST_LO = N_TAIL * UI + 0.3e-9  # s, and low from its falling edge before the low window
READ_T_CLK = T_START + KICK_REST                    # s, first strobe edge of the high window
READ_T_LOW = READ_T_CLK + KICK_PERIODS * 2 * UI     # s, the pad is driven low
READ_T_CLK_LO = READ_T_LOW + KICK_REST_LO           # s, start of the low kickback window
READ_T_STOP = READ_T_CLK_LO + KICK_PERIODS * 2 * UI + 0.1e-9
READ_KICK_T_MAX = STEP  # s, largest time step of the kickback part (at 1.5 ps in one run with
                        # the fitting part the kickback moved by up to 5.3 mV: docs/cost-bringup.md)


def _deck_read(c: Corner, tpu: int, pu: int, pd: int, v_ref: float, title: str,
               bits: list[int], clock: list[tuple[float, float]], t_stop: float, t_max: float,
               waves: list[str], out: str) -> str:
    """The read path's deck: the DRAM sends bits from T_START (resting high before and after
    them); both slicers are clocked over each (first edge, last edge + 1 UI) window of clock, a
    4 GHz strobe (sclk rising at each period's start, sclk_b half a period later), and held low
    (precharged) everywhere else."""
    text = netlist_text(c)
    L = head(c, f"read path, {title}: DRAM driver through the channel into the termination "
             f"(tpu {tpu}) and rx_preamp (vref {v_ref:.4f} V), both slicers as load",
             tx_driver_file(c) + models(c))
    L += supplies(["vdd", "vddq", "vddq_dram", "vddq_nb"])
    nets = {"din": "din", "tx_en": "tx_en", "pad": "pad", "vddq": "vddq", "vdd": "vdd", "vss": "0"}
    nets.update({f"pu{k}": f"pu{k}" for k in range(6)})
    nets.update({f"pd{k}": f"pd{k}" for k in range(6)})
    nets.update({f"tpu{k}": f"tpu{k}" for k in range(6)})
    nets.update({"sr0": "vdd", "sr1": "vdd"})   # the slew code at 3, the lane's (the fastest)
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
    ch = []
    chb = []
    for t0, t1 in clock:
        for n in range(int(round((t1 - t0) / (2 * UI)))):
            a, b = t0 + 2 * UI * n, t0 + 2 * UI * n + UI
            ch += [(a, 1), (b, 0)]
            chb += [(b, 1), (b + UI, 0)]
    for src, node, changes in (("Vsclk", "sclk", ch), ("Vsclkb", "sclk_b", chb)):
        wave = lane.pwl(0.0, [(t, v * c.vdd) for t, v in changes], TR_SCLK) if changes else "0"
        L += [f"{src} {node}_s 0 {wave}", f"R{src[1:]} {node}_s {node} 100"]
    times = [T_START + i * UI for i in range(len(bits))]
    L.append("Vdram_data dram_data_s 0 " + lane.bits_to_pwl(bits, times, 1, c.vdd,
                                                           lane.TR_DATA))
    L.append("Rdram_data dram_data_s dram_data 100")
    L += ["xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel",
          "xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40",
          "xl_dv dram_drv 0 bench_level level={vdd} rs=100"]
    L += quiet_neighbours(drive_controller=False)
    L += control(t_stop, waves, out, t_max=t_max, options=KLU)
    return "\n".join(L)


def deck_read_fit(c: Corner, tpu: int, pu: int, pd: int, v_ref: float) -> str:
    """The fitting part: READ_BITS with the slicers' clocks held low (precharge), to
    READ_FIT_T_STOP at a largest step of READ_FIT_T_MAX; v(pad), v(outp), v(outn)."""
    return _deck_read(c, tpu, pu, pd, v_ref, "fitting pattern", READ_BITS, [], READ_FIT_T_STOP,
                      READ_FIT_T_MAX, ["v(pad)", "v(outp)", "v(outn)"], "read.dat")


def deck_read_kick(c: Corner, tpu: int, pu: int, pd: int, v_ref: float) -> str:
    """The kickback part: the pad resting high from the start, a 4 GHz strobe on both slicers
    over KICK_PERIODS periods from READ_T_CLK, the pad driven low at READ_T_LOW, the strobe again
    from READ_T_CLK_LO; at a largest step of READ_KICK_T_MAX. v(outp), v(outn), v(sclk),
    v(sclk_b)."""
    bits = [1] * int(round((READ_T_LOW - T_START) / UI)) + [0]
    clock = [(READ_T_CLK, READ_T_CLK + KICK_PERIODS * 2 * UI),
             (READ_T_CLK_LO, READ_T_CLK_LO + KICK_PERIODS * 2 * UI)]
    return _deck_read(c, tpu, pu, pd, v_ref, "slicers' kickback", bits, clock, READ_T_STOP,
                      READ_KICK_T_MAX, ["v(outp)", "v(outn)", "v(sclk)", "v(sclk_b)"],
                      "kick.dat")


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


def measure_fit(c: Corner, tpu: int, pu: int, pd: int, pp: PreampParams, v_ref: float
                ) -> tuple[EdgePair, PreampParams, RunCost]:
    """The read run's fitting part (deck_read_fit): the read path's edge pair and the preamp pp
    with its filter fitted (pp's static table from the preamp run; vref at v_ref)."""
    _, wf, cost = run_block(c, "read", deck_read_fit(c, tpu, pu, pd, v_ref), "read.dat",
                            READ_FIT_T_STOP)
    read = fit_edge_pair(wf.t, wf["v(pad)"], T_START, READ_BITS, 1, N_TAPS)
    vd = wf["v(outp)"] - wf["v(outn)"]
    tau1, tau2, td, rms = fit_preamp_filter(wf.t, wf["v(pad)"], vd,
                                            lambda x: pre.F(pp, x, v_ref),
                                            T_START, READ_FIT_T_STOP - 20e-12)
    pp.tau1, pp.tau2, pp.t_d, pp.fit_rms = tau1, tau2, td, rms
    return read, pp, cost


def measure_kick(c: Corner, tpu: int, pu: int, pd: int, v_ref: float
                 ) -> tuple[Kickback, RunCost]:
    """The read run's kickback part (deck_read_kick), a run of its own that needs nothing from
    the fitting part: the two can run side by side (meas.characterise)."""
    _, wk, cost = run_block(c, "read_kick", deck_read_kick(c, tpu, pu, pd, v_ref), "kick.dat",
                            READ_T_STOP)
    k_one, k_zero = kickback(wk.t, wk["v(outp)"] - wk["v(outn)"], wk["v(sclk)"], wk["v(sclk_b)"],
                             c.vdd)
    return Kickback(dt=STEP, k_one=k_one, k_zero=k_zero), cost


def measure(c: Corner, tpu: int, pu: int, pd: int, pp: PreampParams, v_ref: float
            ) -> tuple[EdgePair, PreampParams, Kickback, list[RunCost]]:
    """The read path's edge pair, the preamp pp with its filter fitted (pp's static table from the
    preamp run; vref at v_ref) and the kickback, from the read run's two parts (deck_read_fit,
    deck_read_kick) at the termination code tpu, one after the other."""
    read, pp, cost_fit = measure_fit(c, tpu, pu, pd, pp, v_ref)
    kick, cost_kick = measure_kick(c, tpu, pu, pd, v_ref)
    return read, pp, kick, [cost_fit, cost_kick]
