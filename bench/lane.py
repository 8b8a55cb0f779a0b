"""The lane bench: the whole slice through pads, channel and DRAM in one ngspice transient.

Sequence (times at the bench's sources; UI = 125 ps, 8 Gb/s):
  0 - 0.2 ns      power-up: every supply ramps from 0 to vdd; the transient starts from that powered-
                  down state (uic) rather than from an operating point, which ngspice does not find
                  for the whole lane at every corner; only the Vref node starts at its code's value
                  (.ic), standing for the DAC's settling over the microseconds before a burst
  0 - 2 ns        settle: clocks run, data idle high, tx_en = 1, DRAM terminating, rx_en = 0
  2 - 19 ns       write: 8 preamble bits 10101010, 127 bits of PRBS7 (3.0 - 18.875 ns), 1 idle bit,
                  the serialiser's bits as four 2 GHz PWL sources d0..d3 (100 ohm, 20 ps edges,
                  each changing 250 ps after the start of its window); neighbours driven from the
                  controller side (40 ohm), terminated at the DRAM (40 ohm)
  19.0 ns         rx_en rises (50 ps edge behind 100 ohm)
  19.3 ns         turnaround: tx_en falls (50 ps edge behind 100 ohm); the pull-ups of code tpu
                  become the termination
  19.6 ns         the DRAM and the neighbours' DRAM ends start driving (34 ohm), the controller ends
                  of the neighbours terminate (40 ohm)
  20 - 37 ns      read: 8 preamble bits, 127 bits of PRBS7 (21.0 - 36.875 ns), 1 idle bit, with the
                  4 GHz strobe from 20 ns + chan_flight, edge-aligned with the DRAM's bits
  37 - 39 ns      the demux empties
Figures, each parsed from ngspice's own output (the wrdata file and its log):
  write_bits, write errors: the write sampler at the DRAM pad, at the middle of the widest open span
    of the write eye (single-ended, about its own vertical centre), against that centre as the
    DRAM's Vref; decisions compared with the bits sent. When that eye is closed, at the delay of
    the largest separation of the means of ones and zeros, against the mid-point of the means.
  read_bits, read errors: q0..q3 sampled at each rising edge of clk2, words joined into a stream,
    aligned to the sent PRBS7 by a search over bit offsets 0..MAX_ALIGN_BITS, every bit compared.
  eye_height_mv, eye_width_ui: read burst, v(xdut.outp) - v(xdut.outn), by meas.eye.
  energy_pj_per_bit: integrated from the written supply currents (not by meas): the slice's vdd and
    vddq sources over the write and the read burst's 127 UI (the read window shifted by
    chan_flight), plus the DRAM's supply over the write burst (shifted by chan_flight), divided by
    the 254 bits moved.
  latency_pad_to_demux_ns: worst over the read burst, from a bit's centre at the pad (the centre
    of the pad's own read eye) to the rising edge of clk2 at which the demux word holding it is
    sampled: the transistors' part of the pad-to-word latency (latency_ns adds the deserialiser's
    cycles, and is not printed until the deserialiser exists).
  detail (not a figure): the delayed strobe's rising edges (xdut.sclk) against the read eye's
    centre, median over the burst, for centring the delay code.
  rate_gbps = 1 / UI of the transient; cpu_s_per_bit = ngspice's transient analysis time / bits.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from meas import eye, energy, ngspice, prbs

UI = 125e-12                 # s, 8 Gb/s
T_CK = 4 * UI                # s, quarter-rate clock period
STEP = 1e-12                 # s, transient time step and the fixed step of the written waveforms
TR_DATA = 20e-12             # s, edge of the serialiser's data sources
R_DATA = 100.0               # ohm, their source impedance
TR_CLK = 20e-12              # s, clock edges (bench_clk)
TR_EN = 50e-12               # s, tx_en / rx_en / drv edges
T_RAMP = 200e-12             # s, supply ramp at power-up
T_CK0 = 2.0e-9               # s, start of ck0's first write window (cycle 0)
T_RX_EN = 19.0e-9            # s, rx_en rises
T_TX_EN_FALL = 19.3e-9       # s, tx_en falls
T_DRV_ON = 19.6e-9           # s, the DRAM ends start driving
T_R0 = 20.0e-9               # s, first read preamble bit leaves the DRAM
T_STOP = 39.0e-9             # s
PREAMBLE = [1, 0, 1, 0, 1, 0, 1, 0]
N_PRBS = prbs.PERIOD
SEED_WRITE = 0x7F
SEED_READ = 0x7F
SEED_NEIGHBOURS = {"a1": 0x25, "a2": 0x5B}       # own seed for each neighbour
SEED_NEIGHBOURS_READ = {"a1": 0x13, "a2": 0x6E}
MAX_DELAY = 1.5e-9           # s, delay search span of the eye measurements
MAX_ALIGN_BITS = 32          # bit offsets tried by the read word alignment
MIN_OPEN_V = 1e-3            # V, a write eye lower than this counts as closed for the sampler ...
MIN_OPEN_UI = 0.02           # UI, ... and so does one narrower than this (rounding dust is no eye)

# Codes, set by hand for each corner until the logic trains them on the model (so
# trained_codes = 0). Reasons:
#   pu, pd, tpu: the codes nearest 40 ohm at VDDQ/2 in the driver's block bench
#     (bench/blocks/tx_driver.sp, every code swept at each corner); one code set does not hold
#     40 ohm +-10 % over the corners (code 35 is about 51 ohm at ss).
#   vr: vref = VDDQ x (0.60 + 0.35 x 24 / 63) = 0.733 VDDQ, the middle of the read swing between
#     VDDQ and the 34 ohm DRAM pull-down against the 40 ohm termination (0.46 VDDQ); a share of
#     VDDQ, so the same code at every corner.
#   dl: the delay code whose strobe edge lands nearest the read eye's centre at the slicer input:
#     a first lane run at codes 47 (tt) and 30 (ss) put the delayed strobe 19.5 ps and 25.7 ps
#     before that centre (the lane's strobe edge minus read eye centre), and the delay bench's mean
#     step near those codes (2.7 ps at tt, 3.5 ps at ss) gives 7 codes more at both. The even
#     slicer then samples the bits that start 125 ps after a strobe edge, and the odd one the
#     others; the word alignment takes either order.
CODES_BY_CORNER = {
    "tt": {"pu": 35, "pd": 36, "tpu": 35, "vr": 24, "dl": 54},
    "ss": {"pu": 45, "pd": 45, "tpu": 45, "vr": 24, "dl": 37},
    "ff": {"pu": 27, "pd": 28, "tpu": 27, "vr": 24, "dl": 60},
}
TRAINED_CODES = 0


def write_stream() -> list[int]:
    return PREAMBLE + prbs.prbs7(N_PRBS, SEED_WRITE) + [1]


def read_stream() -> list[int]:
    return PREAMBLE + prbs.prbs7(N_PRBS, SEED_READ) + [1]


T_W_PRBS = T_CK0 + len(PREAMBLE) * UI     # s, first PRBS write bit's window at the mux
T_R_PRBS = T_R0 + len(PREAMBLE) * UI      # s, first PRBS read bit leaves the DRAM


def pwl(initial: float, changes: list[tuple[float, float]], edge: float) -> str:
    """PWL text: initial level, then each (time, level) change as a linear edge centred on time."""
    pts = [(0.0, initial)]
    level = initial
    for t, v in changes:
        if v == level:
            continue
        pts += [(t - edge / 2, level), (t + edge / 2, v)]
        level = v
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def bits_to_pwl(bits: list[int], times: list[float], idle: int, vdd: float, edge: float) -> str:
    return pwl(idle * vdd, [(t, b * vdd) for t, b in zip(times, bits)], edge)


def code_bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(6)]


WAVES = ["v(d_dq)", "v(pad)", "v(xdut.outp)", "v(xdut.outn)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
         "v(clk2)", "v(strobe)", "v(xdut.sclk)", "i(vvdd)", "i(vvddq)", "i(vdram)"]


def deck(header: Path, netlist: Path, parents: list[Path], models: list[Path], vdd: float,
         codes: dict[str, int]) -> str:
    w = write_stream()
    r = read_stream()
    L = ["* lane: the data slice through pads, channel and DRAM; write, turnaround, read",
         f".include {header}", f".include {netlist}"]
    L += [f".include {p}" for p in parents + models]
    L += ["", "* supplies: the slice's vdd and vddq, the DRAM's, the neighbours' two ends",
          *(f"V{name} {node} 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})" for name, node in
            (("vdd", "vdd"), ("vddq", "vddq"), ("dram", "vddq_dram"), ("nbc", "vddq_nbc"),
             ("nbd", "vddq_nbd")))]
    ports = (["d0", "d1", "d2", "d3", "ck0", "ck90", "ck180", "ck270", "tx_en"]
             + [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)]
             + [f"tpu{k}" for k in range(6)] + ["rx_en"] + [f"vr{k}" for k in range(6)]
             + [f"dl{k}" for k in range(6)] + ["strobe", "q0", "q1", "q2", "q3", "clk2", "pad"])
    L += ["", "xdut " + " ".join(ports) + " vddq vdd 0 dq_slice"]
    L += ["* wire load on each net the bench ties to the slice"]
    L += [f"Cw_{p} {p} 0 {{cwire}}" for p in ports]
    L += ["* the deserialiser's inputs as loads of the demux outputs"]
    L += [f"Cl_{p} {p} 0 2f" for p in ("q0", "q1", "q2", "q3", "clk2")]
    L += ["", "* quarter-rate clocks, first rising edge one cycle before write cycle 0"]
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        td = T_CK0 - T_CK - TR_CLK / 2 + k * UI
        L.append(f"x{name} {name} 0 bench_clk per={T_CK:.6e} td={td:.6e} tr={TR_CLK:.6e} rs=100")
    L += ["", "* serialiser bits: d_k holds bit 4n+k of the write stream for cycle n, changing 250 ps"
          " after the start of its window"]
    n_cyc = len(w) // 4
    for k in range(4):
        times = [T_CK0 + n * T_CK + k * UI - 2 * UI for n in range(n_cyc)]
        bits = [w[4 * n + k] for n in range(n_cyc)]
        L.append(f"Vd{k} d{k}_s 0 " + bits_to_pwl(bits, times, 1, vdd, TR_DATA))
        L.append(f"Rd{k} d{k}_s d{k} {R_DATA:g}")
    L += ["", "* enables"]
    L.append(f"Vtxen tx_en_s 0 " + pwl(vdd, [(T_TX_EN_FALL, 0.0)], TR_EN))
    L.append("Rtxen tx_en_s tx_en 100")
    L.append(f"Vrxen rx_en_s 0 " + pwl(0.0, [(T_RX_EN, vdd)], TR_EN))
    L.append("Rrxen rx_en_s rx_en 100")
    L += ["", "* codes, static, each bit from a bench_level"]
    for name, code in codes.items():
        for k, b in enumerate(code_bits(code)):
            L.append(f"xl_{name}{k} {name}{k} 0 bench_level level={{vdd*{b}}}")
    L += ["", "* channel: victim between two neighbours",
          "xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel"]
    L += ["", "* DRAM: driver (34 ohm) on reads, termination (40 ohm) on writes"]
    r_times = [T_R0 + i * UI for i in range(len(r))]
    L.append("Vdram_data dram_data_s 0 " + bits_to_pwl(r, r_times, 1, vdd, TR_DATA))
    L.append("Rdram_data dram_data_s dram_data 100")
    L.append("Vdram_drv dram_drv_s 0 " + pwl(0.0, [(T_DRV_ON, vdd)], TR_EN))
    L.append("Rdram_drv dram_drv_s dram_drv 100")
    L.append("xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40")
    L += ["", "* neighbours: driven from the controller end on writes, from the DRAM end on reads"]
    w_times = [T_CK0 + i * UI for i in range(len(w))]
    for nb in ("a1", "a2"):
        bw = prbs.prbs7(len(w), SEED_NEIGHBOURS[nb])
        br = prbs.prbs7(len(r), SEED_NEIGHBOURS_READ[nb])
        L.append(f"V{nb}c_data {nb}c_data_s 0 " + bits_to_pwl(bw, w_times, 1, vdd, TR_DATA))
        L.append(f"R{nb}c_data {nb}c_data_s {nb}c_data 100")
        L.append(f"V{nb}c_drv {nb}c_drv_s 0 " + pwl(vdd, [(T_TX_EN_FALL, 0.0)], TR_EN))
        L.append(f"R{nb}c_drv {nb}c_drv_s {nb}c_drv 100")
        L.append(f"x{nb}c c_{nb} {nb}c_data {nb}c_drv vddq_nbc 0 pod_end ron=40 rtt=40")
        L.append(f"V{nb}d_data {nb}d_data_s 0 " + bits_to_pwl(br, r_times, 1, vdd, TR_DATA))
        L.append(f"R{nb}d_data {nb}d_data_s {nb}d_data 100")
        L.append(f"V{nb}d_drv {nb}d_drv_s 0 " + pwl(0.0, [(T_DRV_ON, vdd)], TR_EN))
        L.append(f"R{nb}d_drv {nb}d_drv_s {nb}d_drv 100")
        L.append(f"x{nb}d d_{nb} {nb}d_data {nb}d_drv vddq_nbd 0 pod_end ron=34 rtt=40")
    L += ["", "* read strobe: 4 GHz, rising with each even bit's start at the DRAM, one channel "
          "flight later", f"xstrobe strobe 0 bench_clk per={2 * UI:.6e} "
          f"td={{{T_R0 - TR_CLK / 2:.6e}+chan_flight}} tr={TR_CLK:.6e} rs=100"]
    L += ["", "* the Vref node starts at its code's value: the DAC has settled before a burst",
          f".ic v(xdut.vref)={vdd * (0.60 + 0.35 * codes['vr'] / 63):.6g}"]
    L += ["* chan_flight as a node, so that ngspice prints it",
          "Vflight flight 0 {chan_flight}", "Rflight flight 0 1meg"]
    L += ["", ".control", "set num_threads=1",
          f"tran {STEP:.3e} {T_STOP:.6e} 0 {STEP:.3e} uic",
          "meas tran chan_flight_s find v(flight) at=1e-9",
          "rusage all",
          "linearize " + " ".join(WAVES),
          "set wr_singlescale", "set wr_vecnames",
          "wrdata lane.dat " + " ".join(WAVES),
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


@dataclass
class LaneResult:
    errors: int
    bits: int
    write_bits: int
    read_bits: int
    write_errors: int
    read_errors: int
    rate_gbps: float
    trained_codes: int
    eye_height_mv: float
    eye_width_ui: float
    energy_pj_per_bit: float
    latency_pad_to_demux_ns: float
    cpu_s_per_bit: float
    write_eye_height_mv: float
    write_eye_width_ui: float
    write_sample_delay_ps: float
    write_vref_v: float
    read_sample_delay_ps: float
    read_align_offset_bits: int
    strobe_to_eye_centre_ps: float
    chan_flight_ps: float
    energy_pj: dict


def measure(wf: ngspice.Waveforms, log_text: str, vdd: float) -> LaneResult:
    """Every figure of the lane from its waveforms and ngspice log."""
    vals = ngspice.parse_values(log_text, ["chan_flight_s", "Transient analysis time"])
    flight = vals["chan_flight_s"]
    cpu = vals["Transient analysis time"]
    t = wf.t
    delays = np.arange(0.0, MAX_DELAY, STEP)
    bits_w = prbs.prbs7(N_PRBS, SEED_WRITE)
    bits_r = prbs.prbs7(N_PRBS, SEED_READ)

    # write: the sampler in the DRAM
    weye = eye.single_ended_eye(t, wf["v(d_dq)"], T_W_PRBS, UI, bits_w, delays)
    if weye.height > MIN_OPEN_V and weye.width_ui > MIN_OPEN_UI:
        w_delay, w_vref = weye.centre_delay, weye.threshold
    else:   # closed: the sampler still needs a phase and a Vref to count the errors
        w_delay, w_vref = eye.mean_centre(t, wf["v(d_dq)"], T_W_PRBS, UI, bits_w, delays)
    dec_w = eye.decide(t, wf["v(d_dq)"], T_W_PRBS, UI, N_PRBS, w_delay, w_vref)
    err_w = prbs.count_errors(bits_w, dec_w)

    # read eye at the slicer input
    vdiff = wf["v(xdut.outp)"] - wf["v(xdut.outn)"]
    reye = eye.differential_eye(t, vdiff, T_R_PRBS, UI, bits_r, delays)

    # where the delayed strobe samples, against the read eye's centre (median over the burst)
    sclk = eye.rising_edges(t, wf["v(xdut.sclk)"], vdd / 2)
    sclk = sclk[(sclk > T_R_PRBS) & (sclk < T_R_PRBS + N_PRBS * UI)]
    if sclk.size:
        d = sclk - T_R_PRBS - reye.centre_delay
        strobe_off = float(np.median(d - np.round(d / UI) * UI))
    else:
        strobe_off = float("nan")

    # read data: the demux words at the rising edges of clk2
    edges = eye.rising_edges(t, wf["v(clk2)"], vdd / 2)
    edges = edges[edges > T_R0]
    if edges.size < (N_PRBS + 3) // 4 + 1:
        raise ngspice.SimulationError(f"clk2 rose {edges.size} times in the read burst, too few")
    stream = []
    for te in edges:
        for q in ("v(q0)", "v(q1)", "v(q2)", "v(q3)"):
            stream.append(int(eye.sample(t, wf[q], np.array([te]))[0] > vdd / 2))
    al = prbs.align(stream, bits_r, MAX_ALIGN_BITS)

    # latency: bit centre at the pad to the clk2 edge that presents its word
    peye = eye.single_ended_eye(t, wf["v(pad)"], T_R_PRBS, UI, bits_r, delays)
    lat = 0.0
    for i in range(N_PRBS):
        t_centre = T_R_PRBS + i * UI + peye.centre_delay
        lat = max(lat, edges[(al.offset + i) // 4] - t_centre)

    # energy
    tw = (T_W_PRBS, T_W_PRBS + N_PRBS * UI)
    tr = (T_R_PRBS + flight, T_R_PRBS + flight + N_PRBS * UI)
    e = {
        "slice_vdd_write": energy.supply_energy(t, wf["i(vvdd)"], vdd, *tw),
        "slice_vddq_write": energy.supply_energy(t, wf["i(vvddq)"], vdd, *tw),
        "slice_vdd_read": energy.supply_energy(t, wf["i(vvdd)"], vdd, *tr),
        "slice_vddq_read": energy.supply_energy(t, wf["i(vvddq)"], vdd, *tr),
        "dram_term_write": energy.supply_energy(t, wf["i(vdram)"], vdd, tw[0] + flight,
                                                tw[1] + flight),
    }
    e_pj = {k: v * 1e12 for k, v in e.items()}
    n_bits = 2 * N_PRBS
    return LaneResult(
        errors=err_w + al.errors, bits=n_bits, write_bits=N_PRBS, read_bits=N_PRBS,
        write_errors=err_w, read_errors=al.errors, rate_gbps=1e-9 / UI,
        trained_codes=TRAINED_CODES, eye_height_mv=reye.height * 1e3, eye_width_ui=reye.width_ui,
        energy_pj_per_bit=sum(e_pj.values()) / n_bits, latency_pad_to_demux_ns=lat * 1e9,
        cpu_s_per_bit=cpu / n_bits, write_eye_height_mv=weye.height * 1e3,
        write_eye_width_ui=weye.width_ui, write_sample_delay_ps=w_delay * 1e12,
        write_vref_v=w_vref, read_sample_delay_ps=reye.best_delay * 1e12,
        read_align_offset_bits=al.offset, strobe_to_eye_centre_ps=strobe_off * 1e12, chan_flight_ps=flight * 1e12, energy_pj=e_pj)


# latency_ns is the pad-to-word latency, which adds the deserialiser's cycles to the transistors'
# pad-to-demux time; until the deserialiser exists the lane prints the transistors' part alone,
# under its own name, and no latency_ns.
FIGURES = ["errors", "bits", "write_bits", "read_bits", "rate_gbps", "trained_codes",
           "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "latency_pad_to_demux_ns",
           "cpu_s_per_bit"]


def parents(root: Path, netlist_text: str) -> list[Path]:
    """Levels above the leaf cells that the deck must include: tx_driver when it exists as a
    parent file (and is not itself a cell of the netlist), and dq_slice."""
    out = []
    txd = root / "ip/spice/tx_driver.sp"
    if txd.is_file() and ".subckt tx_driver " not in netlist_text.lower():
        out.append(txd)
    out.append(root / "ip/spice/dq_slice.sp")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", default="bench/models/channel.sp", help="channel model file")
    ap.add_argument("--dram", default="bench/models/dram.sp", help="DRAM model file")
    args = ap.parse_args(argv)
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as exc:
        print(f"lane: environment variable {exc} is not set (run through signoff)", file=sys.stderr)
        return 2
    if corner not in CODES_BY_CORNER:
        print(f"lane: no codes for the corner {corner!r} (known: {', '.join(CODES_BY_CORNER)})",
              file=sys.stderr)
        return 2
    models = [root / "bench/models/sources.sp", root / args.channel, root / args.dram]
    for f in [header, netlist] + models:
        if not f.is_file():
            print(f"lane: missing input file {f}", file=sys.stderr)
            return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / "run.sp"
    deck_path.write_text(deck(header, netlist, parents(root, netlist.read_text()), models, vdd,
                                   CODES_BY_CORNER[corner]))
    try:
        text = ngspice.run(deck_path, run_dir / "run.log")
        wf = ngspice.read_wrdata(run_dir / "lane.dat", t_end=T_STOP, step=STEP)
        res = measure(wf, text, vdd)
    except (ngspice.SimulationError, ValueError) as exc:
        print(f"lane: FAILED: {exc}", file=sys.stderr)
        return 1
    (run_dir / "lane.json").write_text(json.dumps(asdict(res), indent=1))
    d = asdict(res)
    for name in FIGURES:
        v = d[name]
        print(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")
    # details, not figures (no '=')
    print(f"detail: write errors {res.write_errors}, read errors {res.read_errors}, "
          f"write eye {res.write_eye_height_mv:.1f} mV x {res.write_eye_width_ui:.3f} UI, "
          f"write Vref {res.write_vref_v:.4f} V at {res.write_sample_delay_ps:.1f} ps, "
          f"read sample delay {res.read_sample_delay_ps:.1f} ps, word offset "
          f"{res.read_align_offset_bits} bits, chan_flight {res.chan_flight_ps:.1f} ps, "
          f"strobe edge minus read eye centre {res.strobe_to_eye_centre_ps:.1f} ps")
    print("detail: energy pJ " + ", ".join(f"{k} {v:.2f}" for k, v in res.energy_pj.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
