"""The strobe run: strobe_delay (both slicers' clocks and the demux's clock as load) driven as in
the lane, by the DRAM's strobe driver (dqs_end) through the strobe's line (strobe_line), with the
code stepped through 0..63 by PWL every 750 ps (three strobe periods; the code changes 312.5 ps
ahead of its window's first edge, so strobe_delay's decoder has settled): the delay of out rising
after the strobe's rising edge and of outb rising after its falling edge, per code, from the 50 %
instant of the driver's input (the DRAM's launch), so that driver and line are in it.
"""
from __future__ import annotations

import numpy as np

from meas import ngspice
from meas.blocks.common import (Q_LOAD, TR_STROBE, UI, CharacterisationError, control, Corner,
                                head, instance, models, netlist_text, rising_crossings, run_block,
                                RunCost, strobe_flight, subckt_ports, supplies)
from model import timing as lane
from model.params import StrobeParams


STROBE_PERIODS_PER_CODE = 3  # strobe periods a delay code holds in the strobe run
STROBE_CODE_STEP = STROBE_PERIODS_PER_CODE * 2 * UI   # s, 750 ps: one delay code per three periods
STROBE_T0 = 1.0e-9          # s, first code window (after the ramp and settling)
STROBE_T_MAX = 1e-12        # s, largest time step of the strobe run (2 ps: "timestep too small"
                            # at a code change at ff)
STROBE_CODE_LEAD = STROBE_CODE_STEP - 3.5 * UI  # s, 312.5 ps: a code changes this long before its
                             # window's first rising edge reaches the strobe pin (a strobe_flight
                             # after its launch), while the strobe there is low: 437.5 ps after the
                             # window before began, when its measured edges are through (outb's
                             # rising edge comes up to about 300 ps after its strobe edge at ss),
                             # and long enough ahead for strobe_delay's thermometer decoder to
                             # settle (it took more than 75 ps at the carries into segments 4 to 6
                             # in the delay bench) before the measured edge enters the line
STROBE_WARM = 2             # strobe periods launched before the first code window (unmeasured), so
                            # that the measured edges see the line in its steady state
STROBE_T_STOP = STROBE_T0 + 64 * STROBE_CODE_STEP + 0.6e-9


def deck_strobe(c: Corner) -> str:
    text = netlist_text(c)
    L = head(c, f"strobe_delay: out and outb delays at every code (code stepped every "
             f"{STROBE_CODE_STEP * 1e12:.0f} ps), "
             "slicers and demux as load, the strobe from the DRAM's strobe driver through its "
             "line", models(c))
    L += supplies(["vdd"])
    nets = {"in": "strobe", "out": "sclk", "outb": "sclk_b", "vdd": "vdd", "vss": "0",
            "en": "en"}
    nets.update({f"c{k}": f"dl{k}" for k in range(6)})
    if "en" not in subckt_ports(text, "strobe_delay"):
        del nets["en"]
    L.append(instance("xdly", "strobe_delay", nets, text))
    L += ["xl_en en 0 bench_level level={vdd} rs=100",
          "xl_sp sp 0 bench_level level=0.56", "xl_sn sn 0 bench_level level=0.54"]
    for inst, ck, q in (("xse", "sclk", "even"), ("xso", "sclk_b", "odd")):
        L.append(instance(inst, "rx_slicer", {"inp": "sp", "inn": "sn", "clk": ck, "q": q,
                                              "qb": q + "_b", "vdd": "vdd", "vss": "0"}, text))
        L += [f"Cl_{q} {q} 0 {Q_LOAD:g}", f"Cl_{q}_b {q}_b 0 {Q_LOAD:g}"]
    # the demux's clock input: its first inverter (2/2 fins), the rest of the demux left out
    L += ["Ndmx_p dmx_ck sclk vdd vdd pmos_lvt nfin=2" + ngspice.junction(2),
    "Ndmx_n dmx_ck sclk 0 0 nmos_lvt nfin=2" + ngspice.junction(2),
          "Cl_dmx dmx_ck 0 {cwire}"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["strobe", "sclk", "sclk_b", "en", "sp", "sn",
                                               "even", "even_b", "odd", "odd_b"]
          + [f"dl{k}" for k in range(6)]]
    # the strobe as in the lane: the DRAM's strobe driver (dqs_end) launching at 4 GHz from
    # STROBE_WARM periods before STROBE_T0, through strobe_line to the strobe pin (unterminated)
    L += ["Vdqs vddq_dqs 0 pwl(0 0 " + f"{lane.T_RAMP:.3e}" + " {vdd})",
          f"xstrobe dqs_data 0 bench_clk per={2 * UI:.6e} "
          f"td={STROBE_T0 - STROBE_WARM * 2 * UI - TR_STROBE / 2:.6e} tr={TR_STROBE:.6e} rs=100",
          "xdqs d_dqs dqs_data vddq_dqs 0 dqs_end ron=40", "xsline strobe d_dqs strobe_line"]
    # code n holds from STROBE_T0 + n x STROBE_CODE_STEP - STROBE_CODE_LEAD + strobe_flight
    # (changing while the strobe at the pin is low)
    flight = strobe_flight(c.root)
    for k in range(6):
        ch = [(STROBE_T0 + n * STROBE_CODE_STEP - STROBE_CODE_LEAD + flight, ((n >> k) & 1) * c.vdd)
              for n in range(1, 64)]
        L.append(f"Vdl{k} dl{k}_s 0 " + lane.pwl(0.0, ch, lane.TR_DATA))
        L.append(f"Rdl{k} dl{k}_s dl{k} 1k")
    L += control(STROBE_T_STOP, ["v(sclk)", "v(sclk_b)"], "strobe.dat", gear=True,
                 t_max=STROBE_T_MAX)
    return "\n".join(L)


def strobe_edge_times(n: int) -> tuple[float, float]:
    """50 % instants of the strobe's launch (the DRAM strobe driver's input) for the edges measured
    for code n: the first rising edge of its window (its edge reaches the strobe pin
    STROBE_CODE_LEAD after the code changed, plus the driver's delay) and the falling edge after it;
    the next code change comes STROBE_CODE_STEP - STROBE_CODE_LEAD (437.5 ps) after the rising
    edge, at the pin. So t_out and t_outb count from the DRAM's
    launch: the driver, the strobe's line and strobe_delay together."""
    t_rise = STROBE_T0 + n * STROBE_CODE_STEP
    return t_rise, t_rise + UI


def strobe_delays(t: np.ndarray, sclk: np.ndarray, sclk_b: np.ndarray, vdd: float
                  ) -> StrobeParams:
    """Edge i of out answers rising edge i of the strobe, edge i of outb its falling edge i (the
    line starts at rest with the strobe low, so no edge is lost or added); the first STROBE_WARM
    edges of each are the warm-up's."""
    t0 = STROBE_T0 - STROBE_WARM * 2 * UI
    c_out = rising_crossings(t, sclk, vdd / 2, t0)
    c_outb = rising_crossings(t, sclk_b, vdd / 2, t0)
    need = STROBE_WARM + STROBE_PERIODS_PER_CODE * 63 + 1
    if c_out.size < need or c_outb.size < need:
        raise CharacterisationError(f"strobe_delay: {c_out.size} out and {c_outb.size} outb "
                                    f"rising edges, {need} expected")
    t_out, t_outb = np.zeros(64), np.zeros(64)
    for n in range(64):
        i = STROBE_WARM + STROBE_PERIODS_PER_CODE * n
        tr, tf = strobe_edge_times(n)
        t_out[n] = c_out[i] - tr
        t_outb[n] = c_outb[i] - tf
    if np.any(t_out <= 0) or np.any(t_outb <= 0):
        raise CharacterisationError("strobe_delay: a delay at or below zero")
    return StrobeParams(t_out=t_out, t_outb=t_outb)


def measure(c: Corner) -> tuple[StrobeParams, RunCost]:
    """The strobe table (t_out, t_outb at every code) at the corner."""
    _, wf, cost = run_block(c, "strobe", deck_strobe(c), "strobe.dat", STROBE_T_STOP)
    return strobe_delays(wf.t, wf["v(sclk)"], wf["v(sclk_b)"], c.vdd), cost
