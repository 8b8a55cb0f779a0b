"""Block characterisation for the lane model: short ngspice runs at one corner, parsed strictly.

Each run is a deck written into the run folder that includes $SIGNOFF_HEADER (corner, models,
parameters) and $SIGNOFF_NETLIST (the leaf cells), and the levels above them that it uses
(ip/spice/tx_driver.sp). Every run is one transient or one DC sweep, its output written by wrdata
on a fixed grid and read by meas.ngspice, which fails on a missing, short or garbled file and on
any fatal line of the log. Sources are those of the lane bench (bench/models/sources.sp, PWL data
behind 100 ohm with 20 ps edges, the channel and the DRAM model).

  write   tx_mux4 + tx_driver (tx_en = 1, codes pu/pd) through the channel into the DRAM's
          termination (pod_end, 40 ohm): 8 ones, 127 bits of PRBS7 (a seed of its own, not the
          lane's), 16 ones; v(d_dq). The rising and falling edge responses are the least-squares
          fit of the superposition to this record (fit_edge_pair): the path is not linear (the
          driver's and the termination's legs), and edges measured alone from settled levels
          missed the pattern's levels by some 20 mV on the read path.
  read    the DRAM's driver (pod_end, 34 ohm) through the channel into the slice's termination
          (tx_driver at tx_en = 0, code tpu) and rx_preamp (vref from a bench source), loaded by
          both rx_slicer instances; the same kind of fitting pattern with the slicers' clocks held
          low (precharge), then a 4 GHz strobe on both slicers while the pad rests high and then
          low (the slicers' kickback onto outp - outn, for each decision). v(pad), v(outp),
          v(outn).
  preamp  DC sweep of rx_preamp (both slicers as load, clocks low): outp - outn over the pad
          voltage for a set of vref voltages (the preamp's static transfer curve).
  strobe  strobe_delay (both slicers' clocks and the demux's clock as load) driven as in the lane,
          by the DRAM's strobe driver (dqs_end) through the strobe's line (strobe_line), with the
          code stepped through 0..63 by PWL every 750 ps (three strobe periods; the code changes
          312.5 ps ahead of its window's first edge, so strobe_delay's decoder has settled): the
          delay of out rising after the
          strobe's rising edge and of outb rising after its falling edge, per code, from the 50 %
          instant of the driver's input (the DRAM's launch), so that driver and line are in it.
  vref    vref_dac (the preamp's gate as load), DC sweep of a code source whose bits drive the
          code pins through 1 kohm: vref at each of the 64 codes.
  slicer  both rx_slicer instances (inputs behind 1 kohm, the preamp's load resistance, demux as
          load) on a 4 GHz clock: a differential sine of 254 ps period slides 4 ps a clock
          against the clock (vernier): the zero crossings of the decisions give the sampling
          instant after the clock's edge at vdd/2; then a slow differential ramp gives the offset.
  xtalk   the channel and the DRAM model alone (no transistors), one copy wired as on a read and
          one as on a write, the slice's termination and driver as resistors to VDDQ whose values
          the read and write runs' settled levels give (slice_equivalents): each neighbour's
          falling and rising edge alone, at the victim's pad (read copy) and DRAM pin (write
          copy); then the victim's own falling read edge, set against the read run's fit.
SI units: seconds, volts, ohms.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import timing as lane
from meas import ngspice, prbs
from model.params import (Crosstalk, EdgePair, LaneParams, Kickback, PreampParams,
                          SlicerParams, StrobeParams)

STEP = 1e-12            # s, transient step and output grid
WRITE_T_MAX = 1.5e-12   # s, largest time step of the write run (its output still on the STEP
                        # grid): against 1 ps it moved the model's write eye by at most 0.14 % in
                        # height and 0.28 % in width at tt, ss and ff; the read run keeps 1 ps (at
                        # 1.5 ps its slicers' kickback moved by up to 5.3 mV: docs/cost-bringup.md)
UI = lane.UI
N_TAPS = 24             # UI of each fitted edge response; older edges count with their
                        # settled step
N_TAIL = 16             # UI of ones after a fitting pattern
FIT_SEED_WRITE = 0x35   # PRBS7 seeds of the fitting patterns: not the lane's seeds, so that the
FIT_SEED_READ = 0x4B    # model is never fitted on the pattern it is compared on
T_START = 2.0e-9        # s, first bit window after power-up (supplies ramp, then settle)
TR_STROBE = 20e-12      # s, strobe source edges, as the lane's strobe
TR_SCLK = 8e-12         # s, edges of the slicers' clocks where the delay line does not drive
                        # them (its output drivers give edges of about 5 ps, 10-90 %, in the lane)
STROBE_PERIODS_PER_CODE = 3  # strobe periods a delay code holds in the strobe run
STROBE_CODE_STEP = STROBE_PERIODS_PER_CODE * 2 * UI   # s, 750 ps: one delay code per three periods
SLICER_SINE_PERIOD = 254e-12  # s, vernier against the 250 ps clock: 4 ps a clock period
SLICER_SINE_AMP = 0.2   # V, differential amplitude of the vernier sine at t = 0 ...
SLICER_SINE_AMP_END = 0.01   # V, ... decaying to this at its end (the small end resolves the offset)
SLICER_N_SINE = 64      # clock periods of the vernier sine
SLICER_CM = 0.55        # V, input common mode (the preamp's output common mode at tt)
PREAMP_PAD = (0.20, 0.80, 5e-3)    # V, DC sweep of the pad voltage
PREAMP_VREF = (0.38, 0.72, 10e-3)  # V, vref voltages of the transfer curve
KICK_PERIODS = 4        # strobe periods at each resting level (the first one is not used)
Q_LOAD = 1e-15          # F, lumped load on each slicer output in the read deck, standing for
                        # the demux input it drives (one 1/1-fin TG and inverter gate)


class CharacterisationError(RuntimeError):
    """A block run gave no usable answer."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    run_dir: Path
    root: Path


# ---------------------------------------------------------------------------------------------
# building the decks

def subckt_ports(text: str, name: str) -> list[str]:
    """The port list of `.subckt name ...` in a netlist text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.M | re.I)
    if not m:
        raise CharacterisationError(f"the netlist holds no subcircuit {name}")
    ports = []
    for tok in m.group(1).split():
        if tok.lower().startswith("params:") or "=" in tok:
            break
        ports.append(tok.lower())
    return ports


def instance(inst: str, cell: str, nets: dict[str, str], text: str) -> str:
    """An instance line of cell with its ports connected by name; an unknown or unconnected port
    is an error (so a port added to a block fails here rather than connecting by position)."""
    ports = subckt_ports(text, cell)
    missing = [p for p in ports if p not in nets]
    extra = [p for p in nets if p not in ports]
    if missing or extra:
        raise CharacterisationError(f"{cell}: ports {ports}; not connected {missing}, "
                                    f"unknown {extra}")
    return f"{inst} " + " ".join(nets[p] for p in ports) + f" {cell}"


def code_bits(code: int) -> list[int]:
    return lane.code_bits(code)


def _levels(prefix: str, code: int) -> list[str]:
    return [f"xl_{prefix}{k} {prefix}{k} 0 bench_level level={{vdd*{b}}}"
            for k, b in enumerate(code_bits(code))]


def _head(c: Corner, title: str, extra: list[Path]) -> list[str]:
    L = [f"* {title}", f".include {c.header}", f".include {c.netlist}"]
    L += [f".include {p}" for p in extra]
    return L


def _tx_driver_file(c: Corner) -> list[Path]:
    p = c.root / "ip/spice/tx_driver.sp"
    if ".subckt tx_driver " in c.netlist.read_text().lower():
        return []
    if not p.is_file():
        raise CharacterisationError(f"missing {p}")
    return [p]


def _models(c: Corner) -> list[Path]:
    out = [c.root / "bench/models/sources.sp", c.root / "bench/models/channel.sp",
           c.root / "bench/models/dram.sp"]
    for p in out:
        if not p.is_file():
            raise CharacterisationError(f"missing {p}")
    return out


def _supplies(names: list[str]) -> list[str]:
    return [f"V{n} {n} 0 pwl(0 0 {lane.T_RAMP:.3e} {{vdd}})" for n in names]


def _control(t_stop: float, waves: list[str], out: str, extra: list[str] | None = None,
             gear: bool = False, t_max: float = STEP) -> list[str]:
    L = [".options method=gear"] if gear else []
    # only the written vectors are kept (ngspice keeps every node's otherwise)
    L += [".control", "set num_threads=1", "save " + " ".join(lane.saved(w) for w in waves),
          f"tran {STEP:.3e} {t_stop:.6e} 0 {t_max:.3e} uic"]
    L += extra or []
    L += ["rusage all", "linearize " + " ".join(waves), "set wr_singlescale", "set wr_vecnames",
          f"wrdata {out} " + " ".join(waves), "quit", ".endc", ".end", ""]
    return L


def _netlist_text(c: Corner) -> str:
    text = c.netlist.read_text()
    for p in _tx_driver_file(c):
        text += "\n" + p.read_text()
    return text


# ---------------------------------------------------------------------------------------------
# write path

WRITE_BITS = [1] * 8 + prbs.prbs7(prbs.PERIOD, FIT_SEED_WRITE) + [1] * N_TAIL
WRITE_T_STOP = T_START + (len(WRITE_BITS) + 2) * UI


def deck_write(c: Corner, pu: int, pd: int) -> str:
    text = _netlist_text(c)
    L = _head(c, f"write path: tx_mux4 + tx_driver (pu {pu}, pd {pd}) through the channel into "
              "the DRAM's 40 ohm termination", _tx_driver_file(c) + _models(c))
    L += _supplies(["vdd", "vddq", "vddq_dram", "vddq_nb"])
    L.append(instance("xmux", "tx_mux4", {"d0": "d0", "d1": "d1", "d2": "d2", "d3": "d3",
                                          "ck0": "ck0", "ck90": "ck90", "ck180": "ck180",
                                          "ck270": "ck270", "dout": "dout", "vdd": "vdd",
                                          "vss": "0"}, text))
    nets = {"din": "dout", "tx_en": "tx_en", "pad": "pad", "vddq": "vddq", "vdd": "vdd", "vss": "0"}
    nets.update({f"pu{k}": f"pu{k}" for k in range(6)})
    nets.update({f"pd{k}": f"pd{k}" for k in range(6)})
    nets.update({f"tpu{k}": f"pu{k}" for k in range(6)})
    L.append(instance("xdrv", "tx_driver", nets, text))
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["d0", "d1", "d2", "d3", "ck0", "ck90", "ck180",
                                               "ck270", "dout", "tx_en", "pad"]
          + [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)]]
    L += _levels("pu", pu) + _levels("pd", pd)
    L.append("xtxen tx_en 0 bench_level level={vdd} rs=100")
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        td = T_START - lane.T_CK - lane.TR_CLK / 2 + k * UI
        L.append(f"x{name} {name} 0 bench_clk per={lane.T_CK:.6e} td={td:.6e} "
                 f"tr={lane.TR_CLK:.6e} rs=100")
    w = WRITE_BITS + [1] * ((-len(WRITE_BITS)) % 4)
    for k in range(4):
        times = [T_START + n * lane.T_CK + k * UI - 2 * UI for n in range(len(w) // 4)]
        bits = [w[4 * n + k] for n in range(len(w) // 4)]
        L.append(f"Vd{k} d{k}_s 0 " + lane.bits_to_pwl(bits, times, 1, c.vdd, lane.TR_DATA))
        L.append(f"Rd{k} d{k}_s d{k} {lane.R_DATA:g}")
    L += ["xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel",
          "xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40",
          "xl_dd dram_data 0 bench_level level={vdd} rs=100",
          "xl_dv dram_drv 0 bench_level level=0 rs=100"]
    L += _quiet_neighbours(drive_controller=True)
    L += _control(WRITE_T_STOP, ["v(d_dq)", "v(pad)"], "write.dat", t_max=WRITE_T_MAX)
    return "\n".join(L)


def _quiet_neighbours(drive_controller: bool) -> list[str]:
    """Both neighbours resting high: the driving end at 40 ohm (controller, writes) or 34 ohm
    (DRAM, reads), the other end terminating at 40 ohm, as in the lane bench between bursts."""
    L = []
    for nb in ("a1", "a2"):
        L += [f"xl_{nb}cd {nb}c_data 0 bench_level level={{vdd}} rs=100",
              f"xl_{nb}dd {nb}d_data 0 bench_level level={{vdd}} rs=100",
              f"xl_{nb}cv {nb}c_drv 0 bench_level level={{vdd*{int(drive_controller)}}} rs=100",
              f"xl_{nb}dv {nb}d_drv 0 bench_level level={{vdd*{int(not drive_controller)}}} rs=100",
              f"x{nb}c c_{nb} {nb}c_data {nb}c_drv vddq_nb 0 pod_end ron=40 rtt=40",
              f"x{nb}d d_{nb} {nb}d_data {nb}d_drv vddq_nb 0 pod_end ron=34 rtt=40"]
    return L


# ---------------------------------------------------------------------------------------------
# read path

READ_BITS = [1] * 8 + prbs.prbs7(prbs.PERIOD, FIT_SEED_READ) + [1] * N_TAIL
READ_T_CLK = T_START + len(READ_BITS) * UI + 0.3e-9  # s, first strobe edge (kickback part)
READ_T_LOW = READ_T_CLK + KICK_PERIODS * 2 * UI     # s, the pad is driven low again
READ_T_CLK_LO = READ_T_LOW + N_TAIL * UI + 0.3e-9   # s, start of the low kickback window
READ_T_STOP = READ_T_CLK_LO + KICK_PERIODS * 2 * UI + 0.1e-9


def deck_read(c: Corner, tpu: int, pu: int, pd: int, v_ref: float) -> str:
    text = _netlist_text(c)
    L = _head(c, f"read path: DRAM driver through the channel into the termination (tpu {tpu}) "
              f"and rx_preamp (vref {v_ref:.4f} V), both slicers as load",
              _tx_driver_file(c) + _models(c))
    L += _supplies(["vdd", "vddq", "vddq_dram", "vddq_nb"])
    nets = {"din": "din", "tx_en": "tx_en", "pad": "pad", "vddq": "vddq", "vdd": "vdd", "vss": "0"}
    nets.update({f"pu{k}": f"pu{k}" for k in range(6)})
    nets.update({f"pd{k}": f"pd{k}" for k in range(6)})
    nets.update({f"tpu{k}": f"tpu{k}" for k in range(6)})
    L.append(instance("xdrv", "tx_driver", nets, text))
    L += _levels("pu", pu) + _levels("pd", pd) + _levels("tpu", tpu)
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
    L += _quiet_neighbours(drive_controller=False)
    L += _control(READ_T_STOP, ["v(pad)", "v(outp)", "v(outn)", "v(sclk)", "v(sclk_b)"],
                  "read.dat")
    return "\n".join(L)


def deck_preamp_dc(c: Corner) -> str:
    text = _netlist_text(c)
    L = _head(c, "rx_preamp static transfer: outp - outn over the pad voltage at each vref, both "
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
    L += [".control", "set num_threads=1", "save pad vref outp outn",
          f"dc Vpad {p0:g} {p1:g} {dp:g} Vref {r0:g} {r1:g} {dr:g}",
          "let vd = v(outp) - v(outn)", "let vr = v(vref)", "let vp = v(pad)",
          "set wr_singlescale", "set wr_vecnames", "wrdata preamp.dat vp vr vd",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# strobe line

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
    text = _netlist_text(c)
    L = _head(c, f"strobe_delay: out and outb delays at every code (code stepped every "
              f"{STROBE_CODE_STEP * 1e12:.0f} ps), "
              "slicers and demux as load, the strobe from the DRAM's strobe driver through its "
              "line", _models(c))
    L += _supplies(["vdd"])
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
    L += _control(STROBE_T_STOP, ["v(sclk)", "v(sclk_b)"], "strobe.dat", gear=True,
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


# ---------------------------------------------------------------------------------------------
# Vref DAC

def deck_vref(c: Corner) -> str:
    text = _netlist_text(c)
    L = _head(c, "vref_dac: vref at each code (DC sweep of the code), preamp gate as load",
              [c.root / "bench/models/sources.sp"])
    L += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}", "Vcode code 0 0", "Rcode code 0 1meg"]
    for k in range(6):
        L += [f"Bc{k} c{k}_s 0 V = {{vdd}} * (floor(V(code) / {2 ** k} + 0.01) - "
              f"2 * floor(V(code) / {2 ** (k + 1)} + 0.005))",
              f"Rc{k} c{k}_s c{k} 1k"]
    L.append(instance("xdac", "vref_dac", {**{f"c{k}": f"c{k}" for k in range(6)},
                                           "vref": "vref", "vddq": "vddq", "vss": "0"}, text))
    L += ["xl_pad pad 0 bench_level level=0.5", "xl_en en 0 bench_level level={vdd}"]
    L.append(instance("xpre", "rx_preamp", {"pad": "pad", "vref": "vref", "en": "en",
                                            "outp": "outp", "outn": "outn", "vdd": "vdd",
                                            "vss": "0"}, text))
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["vref", "pad", "en", "outp", "outn"]
          + [f"c{k}" for k in range(6)]]
    # every code's point needs gmin stepping: a direct attempt of 10 iterations (not 50) before it,
    # and none before the first point (the levels moved by 0.02 uV at tt, at 70 % of the CPU)
    L += [".options noopiter itl2=10"]
    L += [".control", "set num_threads=1", "save code vref", "dc Vcode 0 63 1", "let vc = v(code)",
          "let vr = v(vref)", "set wr_singlescale", "set wr_vecnames", "wrdata vref.dat vc vr",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# slicers

SLICER_T0 = 1.0e-9                  # s, 50 % instant of the first rising clock edge
SLICER_T_STOP = SLICER_T0 + SLICER_N_SINE * 2 * UI + 0.2e-9
SLICER_THETA = np.log(SLICER_SINE_AMP / SLICER_SINE_AMP_END) / (SLICER_N_SINE * 2 * UI)  # 1/s


def deck_slicer(c: Corner) -> str:
    text = _netlist_text(c)
    L = _head(c, "rx_slicer x2: sampling instant and offset from a decaying vernier sine",
              [c.root / "bench/models/sources.sp"])
    L += _supplies(["vdd"])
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
    L += _control(SLICER_T_STOP, ["v(even)", "v(odd)", "v(sclk)", "v(sclk_b)", "v(inp)",
                                  "v(inn)"], "slicer.dat")
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# crosstalk: each neighbour's edges at the victim (channel and DRAM model only, no transistors)

XTALK_N_UI = N_TAPS         # UI of each crosstalk record (the edge responses' length)
XTALK_OWN_UI = 8            # UI of the victim's own falling edge, the check of the termination's
                            # equivalent against the read run
XTALK_T0 = 0.3e-9           # s, first edge (the run starts from its operating point)
XTALK_T_MAX = 2e-12         # s, largest time step of the crosstalk run (output on the 1 ps grid)
XTALK_NEIGHBOURS = ("a1", "a2")
# (neighbour, 0 falling / 1 rising); every line rests high (idle 1) and each edge has XTALK_N_UI UI
# to itself; then the victim's own falling edge on the read copy (the check of the termination's
# equivalent, not used by the model)
XTALK_EDGES = [(nb, d) for nb in XTALK_NEIGHBOURS for d in (0, 1)]
XTALK_T_OWN = XTALK_T0 + len(XTALK_EDGES) * XTALK_N_UI * UI
XTALK_T_STOP = XTALK_T_OWN + XTALK_OWN_UI * UI + 0.1e-9
R_DRAM_ON = 34.0            # ohm, the DRAM model's driver (pod_end ron), as in the read run
R_DRAM_TT = 40.0            # ohm, the DRAM model's termination (pod_end rtt), as in the write run


def xtalk_edge_time(k: int) -> float:
    """Bit boundary (50 % instant of the source's edge) of the k-th edge of XTALK_EDGES."""
    return XTALK_T0 + k * XTALK_N_UI * UI


def slice_equivalents(read: EdgePair, write: EdgePair, vdd: float) -> tuple[float, float]:
    """(r_term, r_drive), ohm: the slice's termination on reads and its driver on writes as
    resistors to VDDQ, from the settled levels of the read and write runs: on a read the DRAM's
    34 ohm pull-down against the termination gives v_lo = VDDQ x 34 / (34 + r_term); on a write the
    driver's pull-down against the DRAM's 40 ohm gives v_lo = VDDQ x r_drive / (r_drive + 40). The
    pull-up legs, calibrated to the same impedance by ZQ, take the pull-down's value. The
    channel's DC resistance (under 0.5 ohm a line) is left out."""
    if not 0 < read.v_lo < vdd or not 0 < write.v_lo < vdd:
        raise CharacterisationError(f"settled low levels {read.v_lo:.4f} V (read) and "
                                    f"{write.v_lo:.4f} V (write) are not inside 0 .. {vdd} V")
    r_term = R_DRAM_ON * (vdd - read.v_lo) / read.v_lo
    r_drive = R_DRAM_TT * write.v_lo / (vdd - write.v_lo)
    for name, r in (("termination", r_term), ("driver", r_drive)):
        if not 10.0 <= r <= 200.0:
            raise CharacterisationError(f"the slice's {name} equivalent of {r:.1f} ohm is not a "
                                        "plausible impedance")
    return r_term, r_drive


def deck_crosstalk(c: Corner, r_term: float, r_drive: float) -> str:
    """Each neighbour's falling and rising edge, alone, at the victim: two copies of the channel,
    one wired as on a read, one as on a write, each neighbour's two ends a pod_end of its own as
    in the lane bench; the slice's ends are resistors to VDDQ (r_term on
    reads, r_drive on writes, slice_equivalents) behind the channel's own 200 fF pads.
      read copy (suffix r): the victim's DRAM end drives a steady 1 (34 ohm, the read burst's
        idle level), its controller end is r_term; each neighbour is driven from its DRAM end
        (34 ohm) and terminated at its controller end (40 ohm); v(pad_r) is the victim's pad.
      write copy (suffix w): the victim's controller end is r_drive (holding a 1), its DRAM end
        terminates (40 ohm); each neighbour is driven from its controller end (40 ohm) and
        terminated at its DRAM end (40 ohm); v(d_dq_w) is the victim's DRAM pin.
    The data sources are those of the lane bench (PWL behind 100 ohm, 20 ps edges); the edges of
    XTALK_EDGES follow one another XTALK_N_UI UI apart, a1's and a2's in both copies at once, then
    the victim's own falling read edge from its DRAM end at XTALK_T_OWN. The run starts from its
    operating point (no transistors, so ngspice finds it at once), at a largest step of
    XTALK_T_MAX with its output on the 1 ps grid."""
    L = [f"* crosstalk: each neighbour's edges at the victim, channel and DRAM model only (no "
         f"transistors); the slice's termination {r_term:.2f} ohm (reads) and driver "
         f"{r_drive:.2f} ohm (writes) as resistors to VDDQ", f".include {c.header}"]
    L += [f".include {p}" for p in _models(c)]
    L.append("Vvddq vddq 0 {vdd}")
    changes = {nb: [] for nb in XTALK_NEIGHBOURS + ("dq",)}
    for k, (nb, d) in enumerate(XTALK_EDGES):
        changes[nb].append((xtalk_edge_time(k), d * c.vdd))
    changes["dq"].append((XTALK_T_OWN, 0.0))

    def data(name: str, nb: str) -> list[str]:
        return [f"V{name} {name}_s 0 " + lane.pwl(c.vdd, changes[nb], lane.TR_DATA),
                f"R{name} {name}_s {name} {lane.R_DATA:g}"]
    L += ["xl_on on 0 bench_level level={vdd} rs=100", "xl_off off 0 bench_level level=0 rs=100",
          "xl_one one 0 bench_level level={vdd} rs=100"]
    # read copy
    L += ["xchr pad_r c_a1_r c_a2_r d_dq_r d_a1_r d_a2_r channel",
          f"Rterm_r pad_r vddq {r_term:.6g}"]
    L += data("dq_r_data", "dq")
    L.append("xdram_r d_dq_r dq_r_data on vddq 0 pod_end ron=34 rtt=40")
    for nb in XTALK_NEIGHBOURS:
        L += data(f"{nb}_r_data", nb)
        L += [f"x{nb}c_r c_{nb}_r one off vddq 0 pod_end ron=40 rtt=40",
              f"x{nb}d_r d_{nb}_r {nb}_r_data on vddq 0 pod_end ron=34 rtt=40"]
    # write copy
    L += ["xchw pad_w c_a1_w c_a2_w d_dq_w d_a1_w d_a2_w channel",
          f"Rdrv_w pad_w vddq {r_drive:.6g}",
          "xdram_w d_dq_w one off vddq 0 pod_end ron=34 rtt=40"]
    for nb in XTALK_NEIGHBOURS:
        L += data(f"{nb}_w_data", nb)
        L += [f"x{nb}c_w c_{nb}_w {nb}_w_data on vddq 0 pod_end ron=40 rtt=40",
              f"x{nb}d_w d_{nb}_w one off vddq 0 pod_end ron=34 rtt=40"]
    # from the operating point (no transistors: it is found at once), unlike the other runs
    waves = ["v(pad_r)", "v(d_dq_w)"]
    L += [".options klu", ".control", "set num_threads=1",
          "save " + " ".join(w[2:-1] for w in waves),
          f"tran {STEP:.3e} {XTALK_T_STOP:.6e} 0 {XTALK_T_MAX:.3e}", "rusage all",
          "linearize " + " ".join(waves), "set wr_singlescale", "set wr_vecnames",
          "wrdata xtalk.dat " + " ".join(waves), "quit", ".endc", ".end", ""]
    return "\n".join(L)


def crosstalk_responses(t: np.ndarray, v_read: np.ndarray, v_write: np.ndarray, r_term: float,
                        r_drive: float) -> tuple[Crosstalk, np.ndarray]:
    """The crosstalk records of deck_crosstalk's run, and the victim's own falling read edge of the
    equivalent (XTALK_OWN_UI UI, to set against the read run's). Each record is the victim's
    voltage less its level in the 30 ps before the edge, XTALK_N_UI UI from the neighbour's bit
    boundary. The lines' slow loss branches leave a tail: over the record's last 100 ps it must
    lie within 0.05 mV, or 5 % of the record's peak, of zero, else the run is an error; what is
    left is taken out by a ramp from 0 at the edge to the end value at the record's end, so that
    the record ends at 0 (model.superposition holds it there)."""
    n = int(round(XTALK_N_UI * UI / STEP))
    m = int(round(100e-12 / STEP))
    recs = {}
    for path, v in (("read", v_read), ("write", v_write)):
        for k, (nb, d) in enumerate(XTALK_EDGES):
            t_e = xtalk_edge_time(k)
            s = _window(t, v, t_e, n) - _level(t, v, t_e - 30e-12, 30e-12)
            peak = float(np.max(np.abs(s)))
            tail = s[-m:]
            if np.max(np.abs(tail)) > max(0.05e-3, 0.05 * peak):
                raise CharacterisationError(
                    f"crosstalk of {nb} ({'rising' if d else 'falling'}) on the {path} path has "
                    f"not settled: {np.max(np.abs(tail)) * 1e3:.3f} mV of a {peak * 1e3:.3f} mV "
                    f"peak after {XTALK_N_UI} UI")
            recs[(path, nb, d)] = s - float(s[-1]) * np.arange(n) / (n - 1)

    def rows(path: str, d: int) -> np.ndarray:
        return np.array([recs[(path, nb, d)] for nb in XTALK_NEIGHBOURS])
    x = Crosstalk(dt=STEP, neighbours=list(XTALK_NEIGHBOURS), read_rise=rows("read", 1),
                  read_fall=rows("read", 0), write_rise=rows("write", 1),
                  write_fall=rows("write", 0), r_term=r_term, r_drive=r_drive)
    own = _window(t, v_read, XTALK_T_OWN, int(round(XTALK_OWN_UI * UI / STEP))) \
        - _level(t, v_read, XTALK_T_OWN - 30e-12, 30e-12)
    return x, own


def own_edge_rms(own_fall: np.ndarray, read: EdgePair) -> float:
    """V, rms difference of the equivalent's own falling read edge and the read run's fitted one
    over the own record's length."""
    n = own_fall.size
    if read.s_fall.size < n:
        raise CharacterisationError("the read run's falling edge is shorter than the check")
    return float(np.sqrt(np.mean((own_fall - read.s_fall[:n]) ** 2)))


# ---------------------------------------------------------------------------------------------
# extraction from the runs' output

def _window(t: np.ndarray, v: np.ndarray, t0: float, n: int) -> np.ndarray:
    k0 = int(round((t0 - t[0]) / STEP))
    if k0 < 0 or k0 + n > t.size or abs(t[k0] - t0) > 0.01 * STEP:
        raise CharacterisationError(f"record [{t[0]:.4g}, {t[-1]:.4g}] s does not hold "
                                    f"{n} points from {t0:.4g} s")
    return np.asarray(v[k0:k0 + n], dtype=float)


def _level(t: np.ndarray, v: np.ndarray, t_end: float, span: float = 50e-12) -> float:
    sel = (t > t_end - span) & (t <= t_end)
    if not sel.any():
        raise CharacterisationError(f"no samples before {t_end:.4g} s")
    return float(np.mean(v[sel]))


def edge_pair(t: np.ndarray, v: np.ndarray, t_fall: float, t_rise: float, n_ui: int) -> EdgePair:
    """Falling response from t_fall and rising response from t_rise, each n_ui long, from a
    record that rests high before t_fall and low before t_rise (each edge has settled before
    the next starts). Each is scaled by less than its own settling error so that its final value
    is exactly the level step (v_hi - v_lo, or its negative); the responses then add up to a
    steady level after any number of edge pairs."""
    n = int(round(n_ui * UI / STEP))
    v_hi = _level(t, v, t_fall)
    v_lo = _level(t, v, t_rise)
    if v_hi - v_lo < 0.05:
        raise CharacterisationError(f"levels {v_hi:.4f} V (high) and {v_lo:.4f} V (low) do not "
                                    "make a swing of 50 mV")
    s_fall = _window(t, v, t_fall, n) - v_hi
    s_rise = _window(t, v, t_rise, n) - v_lo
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


def rising_crossings(t: np.ndarray, v: np.ndarray, level: float, after: float) -> np.ndarray:
    k = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    tc = t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])
    return tc[tc > after]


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


def vref_levels(vc: np.ndarray, vr: np.ndarray) -> np.ndarray:
    codes = np.round(vc).astype(int)
    if codes.size != 64 or not np.array_equal(codes, np.arange(64)):
        raise CharacterisationError(f"vref sweep gave codes {codes[:5]}... ({codes.size} points)")
    return np.asarray(vr, dtype=float)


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
        base = _level(t, v_d, t_clk - 20e-12, 100e-12)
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


# ---------------------------------------------------------------------------------------------
# the runs

@dataclass
class RunCost:
    name: str
    cpu_s: float


def _run(c: Corner, name: str, text: str, out: str, t_end: float | None) -> tuple[str, object]:
    import resource
    d = c.run_dir / "char" / name
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "run.sp"
    deck.write_text(text)
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = ngspice.run(deck, d / "run.log")
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    if t_end is not None:
        wf = ngspice.read_wrdata(d / out, t_end=t_end, step=STEP)
    else:
        wf = read_table(d / out)
    _COSTS.append(RunCost(name, cpu))
    return log, wf


_COSTS: list[RunCost] = []


def read_table(path: Path) -> ngspice.Waveforms:
    """A wrdata file of a DC sweep (its first column need not increase): every row as many
    numbers as the header has names, all finite; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"output file {path} is missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ngspice.SimulationError(f"output file {path} is empty or truncated")
    names = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        f = line.split()
        if len(f) != len(names):
            raise ngspice.SimulationError(f"{path}:{n}: {len(f)} columns, header has {len(names)}")
        try:
            rows.append([float(x) for x in f])
        except ValueError as exc:
            raise ngspice.SimulationError(f"{path}:{n}: not a number") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"output file {path} holds a value that is not finite")
    return ngspice.Waveforms(names=names, data=data)


def _channel_param(root: Path, name: str) -> float:
    text = (root / "bench/models/channel.sp").read_text()
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise CharacterisationError(f"bench/models/channel.sp has no .param {name} line")
    return float(m.group(1))


def chan_flight(root: Path) -> float:
    """The channel model's flight time (DQ), from its generated file's .param line."""
    return _channel_param(root, "chan_flight")


def strobe_flight(root: Path) -> float:
    """The strobe's line's flight time, from the channel model's generated file."""
    return _channel_param(root, "strobe_flight")


VREF_CODE_READ = 24   # the Vref code whose measured level the read run uses (mid read swing)


def characterise(c: Corner, pu: int, pd: int, tpu: int) -> tuple[LaneParams, list[RunCost]]:
    """Every block run at the corner c, with the driver's codes pu, pd and termination tpu."""
    from model import preamp as pre
    _COSTS.clear()
    vdd = c.vdd
    _, wf = _run(c, "vref", deck_vref(c), "vref.dat", None)
    v_ref = vref_levels(wf["vc"], wf["vr"])
    _, wf = _run(c, "preamp", deck_preamp_dc(c), "preamp.dat", None)
    vp_grid, vr_grid, vd_tab = preamp_table(wf["vp"], wf["vr"], wf["vd"])
    _, wf = _run(c, "slicer", deck_slicer(c), "slicer.dat", SLICER_T_STOP)
    slicer = slicer_timing(wf.t, wf, vdd)
    _, wf = _run(c, "strobe", deck_strobe(c), "strobe.dat", STROBE_T_STOP)
    strobe = strobe_delays(wf.t, wf["v(sclk)"], wf["v(sclk_b)"], vdd)
    _, wf = _run(c, "write", deck_write(c, pu, pd), "write.dat", WRITE_T_STOP)
    write = fit_edge_pair(wf.t, wf["v(d_dq)"], T_START, WRITE_BITS, 1, N_TAPS)
    vr_read = float(v_ref[VREF_CODE_READ])
    _, wf = _run(c, "read", deck_read(c, tpu, pu, pd, vr_read), "read.dat", READ_T_STOP)
    read = fit_edge_pair(wf.t, wf["v(pad)"], T_START, READ_BITS, 1, N_TAPS)
    vd = wf["v(outp)"] - wf["v(outn)"]
    pp = PreampParams(v_pad=vp_grid, v_ref=vr_grid, v_d=vd_tab, tau1=0.0, tau2=0.0, t_d=0.0,
                      fit_rms=0.0)
    tau1, tau2, td, rms = fit_preamp_filter(wf.t, wf["v(pad)"], vd,
                                            lambda x: pre.F(pp, x, vr_read),
                                            T_START, READ_T_CLK - 20e-12)
    pp.tau1, pp.tau2, pp.t_d, pp.fit_rms = tau1, tau2, td, rms
    k_one, k_zero = kickback(wf.t, vd, wf["v(sclk)"], wf["v(sclk_b)"], vdd)
    r_term, r_drive = slice_equivalents(read, write, vdd)
    _, wf = _run(c, "xtalk", deck_crosstalk(c, r_term, r_drive), "xtalk.dat", XTALK_T_STOP)
    xtalk, own = crosstalk_responses(wf.t, wf["v(pad_r)"], wf["v(d_dq_w)"], r_term, r_drive)
    xtalk.own_read_rms = own_edge_rms(own, read)
    params = LaneParams(
        corner=c.name, vdd=vdd, ui=UI, chan_flight=chan_flight(c.root),
        strobe_flight=strobe_flight(c.root), pu=pu, pd=pd, tpu=tpu,
        write=write, read=read, preamp=pp, kick=Kickback(dt=STEP, k_one=k_one, k_zero=k_zero),
        strobe=strobe, v_ref=v_ref, slicer=slicer, xtalk=xtalk)
    return params, list(_COSTS)
