"""The lane bench: the bring-up on the model, then the whole slice through pads, channel and DRAM
in one ngspice transient on the codes that the logic found, and the model against the transistors.

First (bench.bringup, the same steps as the model bench, at this corner and wire load): the ZQ
model and the ZQ state machine's codes, every block run, the lane model, and the logic's training
in Icarus around the models (ZQ, read alignment, read centring). The transient then runs on those
codes (pu, pd, tpu, Vref, strobe delay: trained_codes = 1), the read words are checked at the word
alignment that training found, the DRAM's write sampler takes its phase and VrefDQ from the
model's write eye, and latency_ns adds the deserialiser's cycles counted in the RTL run.
height_error_pct and width_error_pct hold the model's read eye at the slicer input (same codes,
pattern, bits and definitions, with the slicers' kickback at the trained delay code) against the
transistors': |model - transistors| / transistors.

Sequence (times at the bench's sources; UI = 125 ps, 8 Gb/s):
  0 - 0.2 ns      power-up: every supply ramps from 0 to vdd; the transient starts from that powered-
                  down state (uic) rather than from an operating point, which ngspice does not find
                  for the whole lane at every corner; the Vref DAC rides the VDDQ ramp through its
                  vddq-side decoupling and is within about 0.1 mV of its own operating point (vref_op.sp,
                  a short deck of the DAC alone at the corner and code) by the time rx_en rises
  0 - 1 ns        settle: clocks run from 0.5 ns, data idle high, tx_en = 1, DRAM terminating,
                  rx_en = 0
  1 - 18 ns       write: 8 preamble bits 10101010, 127 bits of PRBS7 (2.0 - 17.875 ns), 1 idle bit,
                  the serialiser's bits as four 2 GHz PWL sources d0..d3 (100 ohm, 20 ps edges,
                  each changing 250 ps after the start of its window); neighbours driven from the
                  controller side (40 ohm), terminated at the DRAM (40 ohm)
  18.0 ns         rx_en rises (50 ps edge behind 100 ohm)
  18.3 ns         turnaround: tx_en falls (50 ps edge behind 100 ohm); the pull-ups of code tpu
                  become the termination
  18.6 ns         the DRAM and the neighbours' DRAM ends start driving (34 ohm), the controller ends
                  of the neighbours terminate (40 ohm)
  19 - 36 ns      read: 8 preamble bits, 127 bits of PRBS7 (20.0 - 35.875 ns), 1 idle bit, with the
                  4 GHz strobe launched from 19 ns by the DRAM's strobe driver, edge-aligned with
                  the DRAM's bits, through its own line to the slice's strobe pin
  36 - 37.65 ns   the demux empties (the run ends where the read eye's delay search and the demux
                  words of the read burst end, T_STOP)
Figures, each parsed from ngspice's own output (the wrdata file and its log):
  write_bits, write errors: the DRAM's write sampler (meas.dram_sampler) at the DRAM pad, at the
    phase and VrefDQ of the model's write eye (write_sampler); a bit is an error unless the pad stays outside VrefDQ +- h/2 over the
    sampling instant +- a/2 (WRITE_MASK).
  write_eye_height_mv, write_eye_width_ui: the write eye at that fixed phase and VrefDQ; its height
    is one-sided, the smallest distance of any bit from VrefDQ on its own side (meas.dram_sampler),
    not the distance between the eye's upper and lower edges;
    write_mask_margin_mv, write_mask_margin_ui: how far the mask could grow before a bit breaks it
    (negative when broken); write_sampler_from_model: 1 when phase and VrefDQ came from the model.
  read_bits, read errors: q0..q3 sampled at each rising edge of clk2 after rx_en rises, words
    joined into a stream, checked at the word alignment that read training found (no search).
  eye_height_mv, eye_width_ui: read burst, v(xdut.outp) - v(xdut.outn), by model.eye.
  energy_pj_per_bit: integrated from the written supply currents: the slice's vdd and vddq
    sources over the write and the read burst's 127 UI (the read window shifted by chan_flight),
    plus the DRAM's supply over the write burst (shifted by chan_flight), over the 254 bits moved.
    Counted with the slice's vddq: the idle ZQ block's current (zq_cal in dq_slice, tied idle as the
    logic leaves it once calibration has ended: zq_vref's divider; the replica's legs are off).
    Not counted (docs/datasheet.md, What the energy per bit counts): the ZQ calibration while it
    runs (not in the transient), the bench's own sources (clock phases, d0..d3, enables, codes, the DRAM's strobe
    driver), the DRAM's supply on the read, the neighbours, and the logic (not in the transient).
  latency_pad_to_demux_ns: worst over the read burst, from a bit's centre at the pad (the centre
    of the pad's own read eye) to the rising edge of clk2 at which the demux word holding it is
    sampled: the transistors' part of the pad-to-word latency. latency_ns = that + the
    deserialiser's cycles (counted in the RTL's training run) x T_CLK2.
  vref_pp_mv: Vref at the preamp's reference input (v(xdut.vref)) at the instants at which the
    slicers really sample the read PRBS bits (read_instants, below), largest less smallest
    (vref_pp_at_instants).
  overstress_v: the largest |Vgs|, |Vgd| or |Vds| of any transistor of the slice (xdut and
    everything below it) at any time point of the whole transient, power-up included
    (meas.overstress): every net that a device's drain, gate or source touches is saved beside
    WAVES, written right after the transient as the binary raw file STRESS_RAW, read with numpy
    and then removed; overstress.json holds every device's worst pair, lane.json the worst ten
    and the measure's cost, and detail lines name the worst five with their pair, instant and
    node voltages (docs/overstress.md).
  details (not figures): the delayed strobe's rising edges (xdut.sclk) against the read eye's
    centre; Vref at the read against the DAC's operating point.
  read_slicers (lane.json and details): for the even slicer (xdut.sclk) and the odd one
    (xdut.sclk_b), the instants at which each really samples outp - outn, its clock's rising edge
    in the transistors plus the sampling delay of the slicer block run (the model's t_sample),
    each read bit to the decision that the trained word alignment gives it (read_instants); at
    those instants, against the block run's trip point, the left and right timing margins (UI)
    and the voltage margin (mV) over the bits of that slicer (model.eye.instant_margins); beside
    it margin_nokick_mv, the voltage margin with the deciding slicer's own kick at its instant
    taken out (the bring-up block run's kickback record at t_sample, for the bit's decision:
    kick_free_margin), the input's margin without the kick that follows the decision.
  slicer_regen (lane.json and a detail): the slicer's clock-to-q over the input's size and its
    regeneration time constant, from one short block run of rx_slicer at this corner after the
    bring-up (meas.regeneration; about 20 CPU s at tt, against some 2,000 of the point).
  rate_gbps = 1 / UI of the transient; cpu_s_per_bit = the transient's ngspice process's own CPU
    (user + system, os.wait4: meas.ngspice.run_costed) / bits.
Self-test map points (--map-point, `make selftest-map`; none, the default, is the sign-off run):
the model's error map of this bring-up (model.read_error_map, every code pair, the 127 read bits)
gives five points (bench.selftest_map.pick_points): the trained centre, and the last passing code
of the passing run through it at each end along the trained delay line (vref_low, vref_high) and
along the trained Vref line (delay_low, delay_high). The transient runs at the chosen point's Vref
and delay codes (the ZQ codes and the word alignment stay the trained ones; trained_codes is 1
only at the centre), and map_point.json holds the point, the map, the model's read errors at that
point over the same 127 bits at the trained alignment, and, once the transient has run, the
transistors' read errors (or the failure's reason).
Cost: .options klu and OPTIONS, `save` of exactly the written vectors, largest step MAX_STEP, a 1 ns
settle before the write and the run's end at T_STOP (docs/cost.md).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from bench import bringup
from meas import characterise, dram_sampler, energy, ngspice, overstress, regeneration
from model import eye, prbs
from model.lane_model import Neighbours
from model.timing import (MAX_ALIGN_BITS, MAX_DELAY, MAX_NEIGHBOUR_OFFSET_UI, MIN_OPEN_UI,  # noqa: F401
                          MIN_OPEN_V, N_PRBS, PREAMBLE, R_DATA, SEED_NEIGHBOURS,
                          SEED_NEIGHBOURS_READ, SEED_READ, SEED_WRITE, STEP, T_CK, T_CK0, T_CLK2,
                          T_DRV_ON, T_R0, T_R_PRBS, T_RAMP, T_RX_EN, T_STOP, T_TX_EN_FALL,
                          T_W_PRBS, TR_CLK, TR_DATA, TR_EN, UI, bits_to_pwl, code_bits, pwl, saved)

# The lane's times, patterns and PWL writer are in model.timing (the lowest module, shared with the
# model and the block runs); the names above stay importable from here for the benches that read
# them. What follows is the lane deck's own: its simulator settings.
SLEW_BITS = (1, 1)          # sr0, sr1: slew code 3, the fastest, the lane's setting (tx_driver)
OPTIONS = "reltol=5e-3 abstol=1e-10"   # Newton's tolerances (defaults 1e-3 and 1e-12 A): 4 to 9 %
                             # fewer iterations in scratch windows of this deck; docs/cost.md has
                             # the figures' change
MAX_STEP = 2e-12             # s, largest internal step of the transient (docs/cost.md: every figure
                             # within 2 % of the same deck's at 1 ps; the write mask margin's width
                             # moved most, by -1.96 %, so a change that adds to it needs a new look)

R_ZQ = 240.0                 # ohm, the ZQ resistor on the board (a precision part: no spread)
ZQ_IDLE = (("zq_en", 0), ("zq_sel", 1), ("zq_clk", 0))   # the ZQ block's controls once calibration
                             # has ended (ip/rtl/zq_cal.sv: cmp_en low, sel_pd left at the pull-down
                             # pass's 1); the calibration clock held low

# Codes: every code of the transistor run comes from the bring-up on the model at this corner
# (bench.bringup: the ZQ state machine on the ZQ model, then the logic's read training on the lane
# model), so the bench prints trained_codes = 1; it has no codes of its own.


def write_stream() -> list[int]:
    return PREAMBLE + prbs.prbs7(N_PRBS, SEED_WRITE) + [1]


def read_stream() -> list[int]:
    return PREAMBLE + prbs.prbs7(N_PRBS, SEED_READ) + [1]


# The overstress measure (meas.overstress): every transistor under the slice's instance, its
# nets saved beside WAVES and written after the transient as this binary raw file, which the bench
# reads, measures and then removes (overstress.json keeps every device's worst pair).
STRESS_INSTANCE = "xdut"
STRESS_RAW = "stress.raw"

WAVES = ["v(d_dq)", "v(pad)", "v(xdut.outp)", "v(xdut.outn)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
         "v(clk2)", "v(strobe)", "v(xdut.sclk)", "v(xdut.sclk_b)", "v(xdut.vref)", "i(vvdd)",
         "i(vvddq)", "i(vdram)"]


def vref_op_deck(header: Path, netlist: Path, sources: Path, code: int) -> str:
    """The Vref DAC alone at the corner (the header's parameters) and the lane's Vref code: one
    operating point, every node of the instance printed: the reference that the lane's Vref is
    compared with."""
    L = ["* lane reference: operating point of vref_dac alone at the lane's Vref code",
         f".include {header}", f".include {netlist}", f".include {sources}",
         "Vvddq vddq 0 {vdd}"]
    L += [f"xl_vr{k} vr{k} 0 bench_level level={{vdd*{b}}}" for k, b in enumerate(code_bits(code))]
    L += ["xvref vr0 vr1 vr2 vr3 vr4 vr5 vref vddq 0 vref_dac",
          ".control", "set num_threads=1", "op", "print all", "rusage all", "quit", ".endc", ".end",
          ""]
    return "\n".join(L)


def vref_op_nodes(log_text: str) -> dict[str, float]:
    """Node voltages of the DAC instance (and its output vref) from the operating point's
    `print all`: {name inside the DAC: V}, names as the netlist has them (device-internal nodes,
    which hold a '#', left out). No node, or a garbled value, is an error."""
    out = {}
    for m in re.finditer(r"^\s*(xvref\.[^\s#=]+|vref)\s*=\s*(\S+)\s*$", log_text, re.M | re.I):
        name, raw = m.group(1).lower(), m.group(2)
        try:
            v = float(raw)
        except ValueError:
            raise ngspice.SimulationError(f"Vref operating point: garbled value {name} = {raw!r}")
        if not np.isfinite(v):
            raise ngspice.SimulationError(f"Vref operating point: {name} = {raw}")
        out["vref" if name == "vref" else name[len("xvref."):]] = v
    if "vref" not in out or len(out) < 2:
        raise ngspice.SimulationError("Vref operating point: ngspice printed no node of xvref")
    return out


def deck(header: Path, netlist: Path, parents: list[Path], models: list[Path], vdd: float,
         codes: dict[str, int], max_step: float = MAX_STEP,
         neighbour_offset_ui: float = 0.0, stress_saves: list[str] = ()) -> str:
    """The lane deck. stress_saves: the overstress measure's `save` lines (meas.overstress.
    save_lines: every net that a device of the slice touches); with them the deck also writes the
    transient's saved vectors as the binary raw file STRESS_RAW right after the transient, before
    the lane's own linearize and wrdata, which stay as they are."""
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
             + [f"tpu{k}" for k in range(6)] + ["sr0", "sr1"] + ["rx_en"] + [f"vr{k}" for k in range(6)]
             + [f"dl{k}" for k in range(6)] + ["strobe"]
             + [f"zqpu{k}" for k in range(6)] + [f"zqpd{k}" for k in range(6)]
             + ["zq_en", "zq_sel", "zq_clk", "q0", "q1", "q2", "q3", "clk2", "zq_cmp", "pad", "zq"])
    L += ["", "xdut " + " ".join(ports) + " vddq vdd 0 dq_slice"]
    L += ["* wire load on each net the bench ties to the slice"]
    L += [f"Cw_{p} {p} 0 {{cwire}}" for p in ports]
    L += ["* the deserialiser's inputs as loads of the demux outputs, the ZQ state machine's input",
          "* as the load of zq_cmp"]
    L += [f"Cl_{p} {p} 0 2f" for p in ("q0", "q1", "q2", "q3", "clk2", "zq_cmp")]
    L += ["* the ZQ pin: the board's 240 ohm to vss"]
    L += [f"Rzq zq 0 {R_ZQ:g}"]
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
    L += ["* the slew code: 3, the fastest, the lane's setting (the register's reset value)"]
    L += [f"xl_sr{k} sr{k} 0 bench_level level={{vdd*{b}}}" for k, b in enumerate(SLEW_BITS)]
    L += ["* the ZQ block idle, as the logic leaves it once calibration has ended: the replica's codes",
          "* held at the calibration's (zq_pu_o, zq_pd_o), cmp_en low, sel_pd 1 (the pull-down pass",
          "* came last), the calibration clock low"]
    for name, code in (("zqpu", codes["pu"]), ("zqpd", codes["pd"])):
        for k, b in enumerate(code_bits(code)):
            L.append(f"xl_{name}{k} {name}{k} 0 bench_level level={{vdd*{b}}}")
    L += [f"xl_{n} {n} 0 bench_level level={{vdd*{b}}}" for n, b in ZQ_IDLE]
    L += ["", "* channel: victim between two neighbours",
          "xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel"]
    L += ["", "* DRAM: driver (34 ohm) on reads, termination (40 ohm) on writes"]
    r_times = [T_R0 + i * UI for i in range(len(r))]
    L.append("Vdram_data dram_data_s 0 " + bits_to_pwl(r, r_times, 1, vdd, TR_DATA))
    L.append("Rdram_data dram_data_s dram_data 100")
    L.append("Vdram_drv dram_drv_s 0 " + pwl(0.0, [(T_DRV_ON, vdd)], TR_EN))
    L.append("Rdram_drv dram_drv_s dram_drv 100")
    L.append("xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40")
    L += ["", "* neighbours: driven from the controller end on writes, from the DRAM end on reads;",
          f"* their bit times {neighbour_offset_ui:+g} UI from the victim's (0: bit-aligned)"]
    if not abs(neighbour_offset_ui) <= MAX_NEIGHBOUR_OFFSET_UI:
        raise ValueError(f"neighbour offset {neighbour_offset_ui} UI is outside "
                         f"+-{MAX_NEIGHBOUR_OFFSET_UI} UI")
    w_times = [T_CK0 + (i + neighbour_offset_ui) * UI for i in range(len(w))]
    rn_times = [T_R0 + (i + neighbour_offset_ui) * UI for i in range(len(r))]
    for nb in ("a1", "a2"):
        bw = prbs.prbs7(len(w), SEED_NEIGHBOURS[nb])
        br = prbs.prbs7(len(r), SEED_NEIGHBOURS_READ[nb])
        L.append(f"V{nb}c_data {nb}c_data_s 0 " + bits_to_pwl(bw, w_times, 1, vdd, TR_DATA))
        L.append(f"R{nb}c_data {nb}c_data_s {nb}c_data 100")
        L.append(f"V{nb}c_drv {nb}c_drv_s 0 " + pwl(vdd, [(T_TX_EN_FALL, 0.0)], TR_EN))
        L.append(f"R{nb}c_drv {nb}c_drv_s {nb}c_drv 100")
        L.append(f"x{nb}c c_{nb} {nb}c_data {nb}c_drv vddq_nbc 0 pod_end ron=40 rtt=40")
        L.append(f"V{nb}d_data {nb}d_data_s 0 " + bits_to_pwl(br, rn_times, 1, vdd, TR_DATA))
        L.append(f"R{nb}d_data {nb}d_data_s {nb}d_data 100")
        L.append(f"V{nb}d_drv {nb}d_drv_s 0 " + pwl(0.0, [(T_DRV_ON, vdd)], TR_EN))
        L.append(f"R{nb}d_drv {nb}d_drv_s {nb}d_drv 100")
        L.append(f"x{nb}d d_{nb} {nb}d_data {nb}d_drv vddq_nbd 0 pod_end ron=34 rtt=40")
    L += ["", "* read strobe: the DRAM's strobe driver (dqs_end, 40 ohm push-pull, its own supply), "
          "toggling at 4 GHz,", "* rising with each even bit's start at the DRAM (its input as the "
          "DRAM's data input), through its own line", "* (strobe_line) to the slice's strobe pin, "
          "unterminated", "Vdqs vddq_dqs 0 pwl(0 0 " + f"{T_RAMP:.3e}" + " {vdd})",
          f"xstrobe dqs_data 0 bench_clk per={2 * UI:.6e} td={T_R0 - TR_CLK / 2:.6e} "
          f"tr={TR_CLK:.6e} rs=100", "xdqs d_dqs dqs_data vddq_dqs 0 dqs_end ron=40",
          "xsline strobe d_dqs strobe_line"]
    L += ["* chan_flight as a node, so that ngspice prints it",
          "Vflight flight 0 {chan_flight}", "Rflight flight 0 1meg"]
    L += ["", f".options klu {OPTIONS}", ".control", "set num_threads=1",
          "save flight " + " ".join(saved(w) for w in WAVES),
          *stress_saves,
          f"tran {STEP:.3e} {T_STOP:.6e} 0 {max_step:.3e} uic",
          "meas tran chan_flight_s find v(flight) at=1e-9",
          *(overstress.raw_write_lines(STRESS_RAW) if stress_saves else ()),
          "linearize " + " ".join(WAVES),
          "set wr_singlescale", "set wr_vecnames",
          "wrdata lane.dat " + " ".join(WAVES),
          "rusage all",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


# The DRAM's write sampler (meas.dram_sampler): its mask, and its phase and VrefDQ by corner.
# Mask, as a DRAM designer would set it for a swing of about 350 mV (VDDQ against the 40 ohm
# termination) at 8 Gb/s:
#   h = 60 mV (VrefDQ +- 30 mV): the receiver's input offset after its VrefDQ training, taken as
#     15 mV (the bound the specification sets for the controller's own slicers), half a VrefDQ step
#     (0.65 % x 0.7 V / 2 = 2.3 mV), and about 13 mV for supply noise and crosstalk that the
#     noiseless transient does not carry; about a sixth of the nominal swing.
#   a = 25 ps (0.2 UI; the sampling instant +- 12.5 ps): the sampler's aperture (a few ps for a
#     StrongARM at this node) and the DQS-to-DQ skew and jitter left after write levelling.
WRITE_MASK = dram_sampler.Mask(height=60e-3, width=0.2 * UI)
# Phase (from a write bit's window start at the mux to the DRAM's sampling instant) and VrefDQ
# code: from the MODEL's write eye at this corner, found before the transistor run (write_sampler):
# the phase is the middle of its widest open span, VrefDQ the DRAM's code nearest its vertical
# centre there, as a DRAM's VrefDQ training would place them; never from the waveform judged.


@dataclass(frozen=True)
class WriteSampler:
    phase: float             # s, from a write bit's window start at the mux (T_W_PRBS + i UI)
    vrefdq_code: int         # meas.dram_sampler VrefDQ code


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
    latency_ns: float | None          # None until the deserialiser's cycles are given
    deser_latency_cycles: int | None
    cpu_s_per_bit: float
    write_eye_height_mv: float        # at the DRAM sampler's fixed phase and VrefDQ
    write_eye_width_ui: float
    write_mask_margin_mv: float
    write_mask_margin_ui: float
    write_sampler_from_model: int
    write_phase_ps: float
    write_vrefdq_v: float
    write_worst_bit: int
    write_centre_own_ps: float        # detail: the write eye's centre about its own vertical
    write_level_own_v: float          # centre (the old sampler's phase and level), for the table
    pad_rise_delay_ps: float          # write burst: mux window start to the pad's 0.75 VDDQ crossing,
    pad_fall_delay_ps: float          # mean over its rising and over its falling edges
    pad_skew_ps: float                # |pad_rise_delay_ps - pad_fall_delay_ps|: the pad's rise/fall skew
    read_sample_delay_ps: float
    read_align_bits: int
    strobe_to_eye_centre_ps: float
    chan_flight_ps: float
    vref_error_0p5ns_mv: float        # v(xdut.vref) less the DAC's own operating point: at 0.5 ns,
    vref_error_rx_en_mv: float        # when rx_en rises (what is left of the start-up),
    vref_read_low_mv: float           # and its lowest and highest over the read PRBS at the pad
    vref_read_high_mv: float
    vref_pp_mv: float                 # Vref's peak to peak over the slicers' real instants of the
                                      # read PRBS (vref_pp_at_instants)
    energy_pj: dict
    read_t_sample_ps: float           # the slicers' sampling delay after their clock's vdd/2
    read_threshold_mv: float          # crossing, and their trip point (block run: the model's)
    read_slicers: dict                # {"even": {...}, "odd": {...}}: read_slicer_margins()


def edge_delays(t, v, t_first: float, ui: float, bits, level: float) -> tuple[float, float]:
    """Mean delay (s) of a burst's rising and falling edges: from each bit boundary where the bits
    change (t_first + i x UI) to the first crossing of level in that direction after it; the
    delay must be under 2 UI (so that no earlier edge of the same direction can be taken). An edge
    with no crossing inside 2 UI is an error."""
    rises = eye.rising_edges(t, v, level)
    falls = eye.rising_edges(t, -np.asarray(v, dtype=float), -level)
    out = {1: [], 0: []}
    for i in range(1, len(bits)):
        if bits[i] == bits[i - 1]:
            continue
        tb = t_first + i * ui
        cross = rises if bits[i] else falls
        after = cross[(cross > tb) & (cross < tb + 2 * ui)]
        if not after.size:
            raise ValueError(f"no {'rising' if bits[i] else 'falling'} crossing of {level:.4g} V "
                             f"within 2 UI of bit {i}")
        out[bits[i]].append(after[0] - tb)
    if not out[1] or not out[0]:
        raise ValueError("edge delays need both rising and falling edges")
    return float(np.mean(out[1])), float(np.mean(out[0]))


# The demux stream's position s holds the slicers' decision b(s - FRAME_LAG), b(2j) the even
# slicer's at the j-th rising edge of its clock (xdut.sclk) after rx_en rises and b(2j + 1) the
# odd slicer's at the next rising edge of xdut.sclk_b (the slice conventions, Read path: rx_demux;
# the model's FramingRule with first_fall = 0).
FRAME_LAG = 5


def read_instants(t, sclk, sclk_b, vdd: float, align_bits: int, t_sample: float
                  ) -> tuple[np.ndarray, np.ndarray]:
    """(instants, slicer) for the read PRBS bits i = 0..N_PRBS-1: the instant (s) at which the
    slicer that decides bit i samples its input, its clock's rising vdd/2 crossing plus t_sample,
    and which slicer (0 even, 1 odd). Bit i is decision b(align_bits + len(PREAMBLE) + i -
    FRAME_LAG), at the word alignment that training found (align_bits: the stream position of the
    read burst's first bit). Too few clock edges, or edges that do not alternate, are an error."""
    even = eye.rising_edges(t, sclk, vdd / 2)
    even = even[even > T_RX_EN]
    if even.size == 0:
        raise ngspice.SimulationError("xdut.sclk never rose after rx_en")
    odd = eye.rising_edges(t, sclk_b, vdd / 2)
    odd = odd[odd > even[0]]
    n = align_bits + len(PREAMBLE) + np.arange(N_PRBS) - FRAME_LAG
    if n[0] < 0:
        raise ValueError(f"alignment {align_bits} puts read bit 0 before the first clock edge")
    j, par = n // 2, n % 2
    for name, edges, need in (("xdut.sclk", even, j[par == 0].max() + 1),
                              ("xdut.sclk_b", odd, j[par == 1].max() + 1)):
        if edges.size < need:
            raise ngspice.SimulationError(f"{name} rose {edges.size} times after rx_en, "
                                          f"{need} needed for the read burst")
    m = min(even.size, odd.size + 1)
    if np.any(odd[:m - 1] <= even[:m - 1]) or np.any(odd[:m - 1] >= even[1:m]):
        raise ngspice.SimulationError("xdut.sclk and xdut.sclk_b do not rise in turn")
    inst = np.where(par == 0, even[np.minimum(j, even.size - 1)], odd[np.minimum(j, odd.size - 1)])
    return inst + t_sample, par


def vref_pp_at_instants(t, vref, instants) -> float:
    """Peak to peak (V) of Vref at the given instants (s): v(xdut.vref), the preamp's reference
    input, interpolated at each instant at which a slicer samples a read bit (read_instants), the
    largest less the smallest. No instant, an instant that is not finite or lies outside the
    record, or a Vref record that is not finite is an error."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0:
        raise ValueError("Vref peak to peak: no sampling instant given")
    if not np.all(np.isfinite(instants)):
        raise ValueError("Vref peak to peak: a sampling instant is not finite")
    v = eye.sample(t, vref, instants)
    return float(v.max() - v.min())


def own_kick(kick, t_sample: float, bits) -> np.ndarray:
    """V, the deciding slicer's own kick on outp - outn at its sampling instant for each bit: the
    block run's kickback record (model.params.Kickback, a grid of kick.dt from the clock's vdd/2
    crossing) at t_sample, k_one for a bit 1 and k_zero for a 0 (with the bit decided right, the
    bit is the decision the kick follows). An instant outside the record is an error."""
    b = np.asarray(bits)
    n = len(kick.k_one)
    if len(kick.k_zero) != n or n < 2 or not kick.dt > 0:
        raise ValueError("own_kick: the kick record's two halves differ or are empty")
    x = t_sample / kick.dt
    if not 0 <= x <= n - 1:
        raise ValueError(f"own_kick: t_sample {t_sample * 1e12:.2f} ps is outside the kick "
                         f"record (0 to {(n - 1) * kick.dt * 1e12:.2f} ps)")
    g = np.arange(n)
    k1 = float(np.interp(x, g, kick.k_one))
    k0 = float(np.interp(x, g, kick.k_zero))
    return np.where(b == 1, k1, k0)


def kick_free_margin(t, vdiff, instants, bits, threshold: float, kick, t_sample: float
                     ) -> tuple[float, int]:
    """(V, bit index) the voltage margin at the instants with the deciding slicer's own kick taken
    out: min over the bits of s x (vdiff(instant) - own_kick - threshold), s = +1 for a 1 and -1
    for a 0, and the bit that sets it."""
    b = np.asarray(bits)
    v = eye.sample(t, vdiff, np.asarray(instants, dtype=float)) - own_kick(kick, t_sample, b)
    m = (2.0 * b - 1.0) * (v - threshold)
    k = int(np.argmin(m))
    return float(m[k]), k


def read_slicer_margins(t, vdiff, instants, slicer, bits, threshold: float, centre: float,
                        kick=None, t_sample: float | None = None) -> dict:
    """For each slicer (even, odd) over the read bits it decides: the margins at its real
    instants (model.eye.instant_margins, searched over 1 UI each way; timing in UI, voltage in mV,
    each with the read PRBS index of the bit that sets it), and its instants as delays after each
    bit's launch at the DRAM (T_R_PRBS + i UI, the read eye's axis): median, least, largest, and
    the median less the read eye's centre (centre, s)."""
    bits = np.asarray(bits)
    out = {}
    for k, name in ((0, "even"), (1, "odd")):
        idx = np.nonzero(slicer == k)[0]
        if idx.size == 0:
            raise ValueError(f"the {name} slicer decides no read bit")
        im = eye.instant_margins(t, vdiff, instants[idx], bits[idx], threshold, UI)
        d = instants[idx] - (T_R_PRBS + idx * UI)
        out[name] = {
            "bits": int(idx.size), "instant_ps": float(np.median(d)) * 1e12,
            "instant_min_ps": float(d.min()) * 1e12, "instant_max_ps": float(d.max()) * 1e12,
            "from_eye_centre_ps": float(np.median(d) - centre) * 1e12,
            "left_ui": im.left / UI, "right_ui": im.right / UI, "margin_mv": im.voltage * 1e3,
            "left_bit": int(idx[im.left_bit]), "right_bit": int(idx[im.right_bit]),
            "margin_bit": int(idx[im.voltage_bit])}
        if kick is not None:
            mk, kb = kick_free_margin(t, vdiff, instants[idx], bits[idx], threshold, kick,
                                      t_sample)
            out[name].update(margin_nokick_mv=mk * 1e3, margin_nokick_bit=int(idx[kb]))
    return out


def demux_stream(wf: ngspice.Waveforms, vdd: float) -> tuple[np.ndarray, list[int]]:
    """The bits the demux hands the deserialiser: q0..q3 at each rising edge of clk2 after rx_en
    rises, q0 first, and the times of those edges."""
    edges = eye.rising_edges(wf.t, wf["v(clk2)"], vdd / 2)
    edges = edges[edges > T_RX_EN]
    if edges.size < (N_PRBS + 3) // 4 + 1:
        raise ngspice.SimulationError(f"clk2 rose {edges.size} times in the read burst, too few")
    stream = []
    for te in edges:
        for q in ("v(q0)", "v(q1)", "v(q2)", "v(q3)"):
            stream.append(int(eye.sample(wf.t, wf[q], np.array([te]))[0] > vdd / 2))
    return edges, stream


def write_sampler(write_eye: eye.Eye, vdd: float) -> WriteSampler:
    """The DRAM sampler's phase and VrefDQ from the model's write eye (model.eye.Eye of the write
    burst at the DRAM pin): the phase at the middle of its widest open span, VrefDQ the code nearest
    the eye's vertical centre there. A closed model eye is an error (nothing to train on)."""
    if write_eye.width_ui <= 0 or write_eye.height <= 0:
        raise ValueError(f"the model's write eye is closed ({write_eye.height * 1e3:.1f} mV x "
                         f"{write_eye.width_ui:.3f} UI): no phase or VrefDQ to train")
    code = round((write_eye.threshold / vdd - dram_sampler.VREFDQ_MIN) / dram_sampler.VREFDQ_STEP)
    code = int(min(max(code, 0), dram_sampler.VREFDQ_CODES - 1))
    return WriteSampler(phase=float(write_eye.centre_delay), vrefdq_code=code)


def measure(wf: ngspice.Waveforms, log_text: str, vdd: float, sampler: WriteSampler,
            align_bits: int, vref_op: float, t_sample: float, slicer_threshold: float,
            deser_cycles: int | None = None, trained: int = 0,
            sampler_from_model: int = 0, kick=None,
            transient_cpu_s: float | None = None) -> LaneResult:
    """Every figure of the lane from its waveforms and ngspice log. The write burst is judged by
    the DRAM's sampler at its given phase and VrefDQ code; the read words are checked at the given
    alignment (the index in the demux stream of the read burst's first bit), with no search here;
    latency_ns adds deser_cycles x T_CLK2 to the transistors' part when the cycles are given;
    vref_op is the DAC's own operating point at the code, which Vref is compared with; t_sample
    (s) and slicer_threshold (V) are the slicers' sampling delay and trip point from their block
    run (the model's), at which the read margins are taken at the slicers' real instants;
    transient_cpu_s is the transient's ngspice process's own CPU (os.wait4, meas.ngspice.run_costed),
    which cpu_s_per_bit divides by the bits (ngspice's `Total analysis time` is a wall clock)."""
    if transient_cpu_s is None or not transient_cpu_s > 0:
        raise ValueError(f"the lane transient's process CPU is needed for cpu_s_per_bit, not "
                         f"{transient_cpu_s!r}")
    vals = ngspice.parse_values(log_text, ["chan_flight_s"])
    flight = vals["chan_flight_s"]
    cpu = float(transient_cpu_s)
    t = wf.t
    delays = np.arange(0.0, MAX_DELAY, STEP)
    bits_w = prbs.prbs7(N_PRBS, SEED_WRITE)
    bits_r = prbs.prbs7(N_PRBS, SEED_READ)

    # write: the DRAM's sampler, phase and VrefDQ from outside this waveform
    vref_w = dram_sampler.vrefdq(sampler.vrefdq_code, vdd)
    wj = dram_sampler.judge(t, wf["v(d_dq)"], T_W_PRBS, UI, bits_w, sampler.phase, vref_w,
                            WRITE_MASK)
    own = eye.single_ended_eye(t, wf["v(d_dq)"], T_W_PRBS, UI, bits_w, delays)   # detail only
    # the driver's edges at the controller pad over the whole write burst (preamble on)
    # (the idle 1 before the burst as bit 0, so the first preamble bit's edge counts)
    pad_rise, pad_fall = edge_delays(t, wf["v(pad)"], T_CK0 - UI, UI, [1] + write_stream(),
                                     0.75 * vdd)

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

    # read data: the demux words at the given alignment
    edges, stream = demux_stream(wf, vdd)
    first = align_bits + len(PREAMBLE)          # index of the first PRBS bit in the stream
    if first < 0 or first + N_PRBS > len(stream):
        raise ValueError(f"alignment {align_bits} puts the read PRBS outside the demux stream of "
                         f"{len(stream)} bits")
    err_r = prbs.count_errors(bits_r, stream[first:first + N_PRBS])

    # margins at the instants at which the slicers really sample: their clocks' edges in the
    # transistors plus the block run's sampling delay, bits by the trained alignment
    inst, which = read_instants(t, wf["v(xdut.sclk)"], wf["v(xdut.sclk_b)"], vdd, align_bits,
                                t_sample)
    slicers = read_slicer_margins(t, vdiff, inst, which, bits_r, slicer_threshold,
                                  reye.centre_delay, kick, t_sample)
    # Vref at the preamp's reference input at those same instants
    vref_pp = vref_pp_at_instants(t, wf["v(xdut.vref)"], inst)

    # latency: bit centre at the pad to the clk2 edge that presents its word
    peye = eye.single_ended_eye(t, wf["v(pad)"], T_R_PRBS, UI, bits_r, delays)
    lat = max(edges[(first + i) // 4] - (T_R_PRBS + i * UI + peye.centre_delay)
              for i in range(N_PRBS))
    if deser_cycles is not None and deser_cycles < 0:
        raise ValueError(f"deserialiser latency of {deser_cycles} cycles")
    lat_ns = None if deser_cycles is None else (lat + deser_cycles * T_CLK2) * 1e9

    # Vref against the DAC's own operating point (vref_op.sp, a deck of the DAC alone): at 0.5 ns (the
    # supplies have just ramped), when rx_en rises, and over the read PRBS at the pad
    vr = wf["v(xdut.vref)"] - vref_op
    v_r = eye.sample(t, vr, np.array([0.5e-9, T_RX_EN]))
    rd = (t >= T_R_PRBS + flight) & (t <= T_R_PRBS + flight + N_PRBS * UI)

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
        errors=wj.errors + err_r, bits=n_bits, write_bits=N_PRBS, read_bits=N_PRBS,
        write_errors=wj.errors, read_errors=err_r, rate_gbps=1e-9 / UI,
        trained_codes=trained, eye_height_mv=reye.height * 1e3, eye_width_ui=reye.width_ui,
        energy_pj_per_bit=sum(e_pj.values()) / n_bits, latency_pad_to_demux_ns=lat * 1e9,
        latency_ns=lat_ns, deser_latency_cycles=deser_cycles, cpu_s_per_bit=cpu / n_bits,
        write_eye_height_mv=wj.eye_height * 1e3, write_eye_width_ui=wj.eye_width_ui,
        write_mask_margin_mv=wj.margin_v * 1e3, write_mask_margin_ui=wj.margin_ui,
        write_sampler_from_model=sampler_from_model, write_phase_ps=sampler.phase * 1e12,
        write_vrefdq_v=vref_w, write_worst_bit=wj.worst_bit,
        write_centre_own_ps=own.centre_delay * 1e12, write_level_own_v=own.threshold,
        pad_rise_delay_ps=pad_rise * 1e12, pad_fall_delay_ps=pad_fall * 1e12,
        pad_skew_ps=abs(pad_rise - pad_fall) * 1e12,
        read_sample_delay_ps=reye.best_delay * 1e12, read_align_bits=align_bits,
        strobe_to_eye_centre_ps=strobe_off * 1e12, chan_flight_ps=flight * 1e12,
        vref_error_0p5ns_mv=float(v_r[0]) * 1e3, vref_error_rx_en_mv=float(v_r[1]) * 1e3,
        vref_read_low_mv=float(vr[rd].min()) * 1e3, vref_read_high_mv=float(vr[rd].max()) * 1e3,
        vref_pp_mv=vref_pp * 1e3,
        energy_pj=e_pj, read_t_sample_ps=t_sample * 1e12,
        read_threshold_mv=slicer_threshold * 1e3, read_slicers=slicers)


# The figures the bench prints. latency_ns is the pad-to-word latency, the transistors' pad-to-demux
# time plus the deserialiser's cycles (from the RTL); without those cycles the bench prints the
# transistors' part alone, under its own name, and no latency_ns.
FIGURES = ["errors", "bits", "write_bits", "read_bits", "rate_gbps", "trained_codes",
           "eye_height_mv", "eye_width_ui", "energy_pj_per_bit", "latency",
           "write_eye_height_mv", "write_eye_width_ui", "write_mask_margin_mv",
           "write_mask_margin_ui", "write_sampler_from_model", "vref_pp_mv", "pad_skew_ps",
           "cpu_s_per_bit"]


def figure_lines(res: LaneResult) -> list[str]:
    """`name = value` lines of FIGURES."""
    d = asdict(res)
    out = []
    for name in FIGURES:
        if name == "latency":
            name = "latency_pad_to_demux_ns" if res.latency_ns is None else "latency_ns"
        v = d[name]
        out.append(f"{name} = {v:.6g}" if isinstance(v, float) else f"{name} = {v}")
    return out


def stress_devices(netlist: Path, parents: list[Path], deck_path: Path, deck_text: str
                   ) -> list[overstress.Device]:
    """Every transistor of the slice (STRESS_INSTANCE and everything below it) with its nets as
    the flattened run names them: the cells' netlist, the parent levels and the deck's own top
    line (deck_text, the deck as it will be written to deck_path)."""
    return overstress.flatten([netlist, *parents, overstress.Source(str(deck_path), deck_text)],
                              STRESS_INSTANCE)


def stress_saves(devices: list[overstress.Device]) -> list[str]:
    """The `save` lines of the overstress measure: every net of the devices that the deck's own
    save line (WAVES) does not already hold."""
    have = {saved(w) for w in WAVES if w.startswith("v(")}
    return overstress.save_lines([d for d in devices], exclude=have)


def measure_stress(devices: list[overstress.Device], raw: Path, t_end: float
                   ) -> tuple[list[overstress.Stress], list[overstress.Stress], dict]:
    """The overstress measure on the raw file of the run: every device's worst pair (worst first)
    over the whole transient (the figure), the same from T_CK0 on (after the power-up and the
    settle: a detail, which says what the power-up adds), and the measure's cost; the raw file is
    removed once measured. A raw file that stops before t_end is an error."""
    import resource
    import time
    c0 = time.process_time()
    waves = overstress.read_raw(raw)
    if waves.t[-1] < t_end * (1 - 1e-6):
        raise overstress.OverstressError(f"raw file {raw} stops at {waves.t[-1]:.4g} s, before "
                                         f"{t_end:.4g} s")
    stress = overstress.worst(devices, waves)
    after = overstress.worst(devices, waves, t_from=T_CK0)
    cost = {"devices": len(devices), "nets": len(overstress.nets(devices)),
            "points": int(waves.data.shape[0]), "raw_mb": raw.stat().st_size / 1e6,
            "cpu_s": time.process_time() - c0,
            "ngspice_maxrss_mb": resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024}
    del waves
    raw.unlink()
    return stress, after, cost


def parents(root: Path, netlist_text: str) -> list[Path]:
    """Levels above the leaf cells that the deck must include: tx_driver when it exists as a
    parent file (and is not itself a cell of the netlist), zq_cal (the ZQ block) likewise, and
    dq_slice."""
    out = []
    for cell in ("tx_driver", "zq_cal"):
        f = root / f"ip/spice/{cell}.sp"
        if f.is_file() and f".subckt {cell} " not in netlist_text.lower():
            out.append(f)
    out.append(root / "ip/spice/dq_slice.sp")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--channel", default="bench/models/channel.sp", help="channel model file")
    ap.add_argument("--dram", default="bench/models/dram.sp", help="DRAM model file")
    ap.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                    help="largest internal time step of the transient, ps (output stays on 1 ps)")
    ap.add_argument("--map-point", default="none",
                    help="run at a point of the model's self-test map: none (the trained codes, the "
                    "sign-off run), centre, vref_low, vref_high, delay_low or delay_high")
    ap.add_argument("--neighbour-offset-ui", type=float, default=0.0,
                    help="shift of both neighbours' bit times against the victim's, UI (default 0, "
                    "bit-aligned: the sign-off case; positive is later)")
    args = ap.parse_args(argv)
    if not STEP * 1e12 <= args.max_step_ps <= 4.0:
        print(f"lane: --max-step-ps {args.max_step_ps} is outside 1..4 ps", file=sys.stderr)
        return 2
    if not abs(args.neighbour_offset_ui) <= MAX_NEIGHBOUR_OFFSET_UI:
        print(f"lane: --neighbour-offset-ui {args.neighbour_offset_ui} is outside "
              f"+-{MAX_NEIGHBOUR_OFFSET_UI:g} UI", file=sys.stderr)
        return 2
    from bench import selftest_map   # here, not at the top: it reads this module's names
    if args.map_point not in ("none",) + selftest_map.POINTS:
        print(f"lane: --map-point {args.map_point!r} is none or one of "
              f"{', '.join(selftest_map.POINTS)}", file=sys.stderr)
        return 2
    print(f"detail: both neighbours' bit times {args.neighbour_offset_ui:+g} UI from the victim's "
          f"(0: bit-aligned, the sign-off case)")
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
    models = [root / "bench/models/sources.sp", root / args.channel, root / args.dram]
    for f in [header, netlist] + models:
        if not f.is_file():
            print(f"lane: missing input file {f}", file=sys.stderr)
            return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    c = characterise.Corner(name=corner, vdd=vdd, header=header, netlist=netlist,
                            run_dir=run_dir, root=root)
    try:
        bu = bringup.bring_up(c)
    except bringup.BringUpError as exc:
        print(f"lane: FAILED in the bring-up on the model: {exc}", file=sys.stderr)
        return 1
    tr, model = bu.trained, bu.model
    if args.neighbour_offset_ui:
        # the model against the transistors with the same neighbours (training stays on the
        # sign-off case, bit-aligned neighbours)
        model = model.with_neighbours(Neighbours(offset_ui=args.neighbour_offset_ui))
    try:
        regen, regen_cpu = regeneration.run(c, bu.params.slicer.offset)
    except (ngspice.SimulationError, characterise.CharacterisationError, ValueError) as exc:
        print(f"lane: FAILED in the slicer's regeneration run: {exc}", file=sys.stderr)
        return 1
    codes = {"pu": tr.pu, "pd": tr.pd, "tpu": tr.tpu, "vr": tr.vref, "dl": tr.delay}
    align = tr.align_bits - len(PREAMBLE)   # training aligns on the PRBS; measure() on the burst
    mp = None
    if args.map_point != "none":
        try:
            mp = selftest_map.MapPoint.at(model, tr, args.map_point)
        except ValueError as exc:
            print(f"lane: FAILED in picking the self-test map point: {exc}", file=sys.stderr)
            return 1
        codes["vr"], codes["dl"] = mp.vref, mp.delay
        mp.save(run_dir / "map_point.json")
        print(mp.describe())
    try:
        m_weye = model.write_eye()
        sampler = write_sampler(m_weye, vdd)
        m_reye = model.read_eye(codes["vr"], codes["dl"])
        op_path = run_dir / "vref_op.sp"
        op_path.write_text(vref_op_deck(header, netlist, models[0], codes["vr"]))
        vref_op = vref_op_nodes(ngspice.run(op_path, run_dir / "vref_op.log"))["vref"]
        deck_path = run_dir / "run.sp"
        pars = parents(root, netlist.read_text())
        deck_args = (header, netlist, pars, models, vdd, codes, args.max_step_ps * 1e-12,
                     args.neighbour_offset_ui)
        devs = stress_devices(netlist, pars, deck_path, deck(*deck_args))
        deck_path.write_text(deck(*deck_args, stress_saves=stress_saves(devs)))
        text, lane_cost = ngspice.run_costed(deck_path, run_dir / "run.log")
        wf = ngspice.read_wrdata(run_dir / "lane.dat", t_end=T_STOP, step=STEP)
        res = measure(wf, text, vdd, sampler, align, vref_op,
                      bu.params.slicer.t_sample, bu.params.slicer.offset,
                      tr.deser_latency_cycles, sampler_from_model=1,
                      trained=int((codes["vr"], codes["dl"]) == (tr.vref, tr.delay)),
                      kick=bu.params.kick, transient_cpu_s=lane_cost.cpu_s)
        stress, stress_after, stress_cost = measure_stress(devs, run_dir / STRESS_RAW, T_STOP)
        overstress.write_json(stress, run_dir / "overstress.json")
    except (ngspice.SimulationError, ValueError, overstress.OverstressError) as exc:
        if mp is not None:
            mp.failed(str(exc))
            mp.save(run_dir / "map_point.json")
        print(f"lane: FAILED: {exc}", file=sys.stderr)
        return 1
    if mp is not None:
        mp.done(res.read_errors, res.read_bits, res.write_errors, res.eye_height_mv,
                res.eye_width_ui, m_reye.height * 1e3, m_reye.width_ui, ngspice.cpu_seconds())
        mp.save(run_dir / "map_point.json")
    h_err = abs(m_reye.height * 1e3 - res.eye_height_mv) / abs(res.eye_height_mv) * 100
    w_err = (abs(m_reye.width_ui - res.eye_width_ui) / res.eye_width_ui * 100
             if res.eye_width_ui > 0 else float("inf"))
    (run_dir / "lane.json").write_text(json.dumps(
        {**asdict(res), "codes": codes, "model_eye_height_mv": m_reye.height * 1e3,
         "model_eye_width_ui": m_reye.width_ui, "height_error_pct": h_err,
         "width_error_pct": w_err, "model_write_eye_height_mv": m_weye.height * 1e3,
         "model_write_eye_width_ui": m_weye.width_ui, "bringup_cpu_s": bu.cpu_s,
         "slicer_regen": {"tau_ps": regen.tau * 1e12, "t_0_ps": regen.t_0 * 1e12,
                          "fit_rms_ps": regen.fit_rms * 1e12,
                          "v_half_ui_uv": regen.v_half_ui * 1e6,
                          "t_cq_worst_ps_by_mv": regen.t_cq_by_mv, "cpu_s": regen_cpu},
         "overstress": {"overstress_v": stress[0].v, "cost": stress_cost,
                        "worst": [asdict(x) for x in stress[:10]],
                        "from_t_ck0_v": stress_after[0].v,
                        "worst_from_t_ck0": [asdict(x) for x in stress_after[:10]]}},
        indent=1))
    for line in figure_lines(res):
        print(line)
    print(f"height_error_pct = {h_err:.6g}")
    print(f"width_error_pct = {w_err:.6g}")
    print(overstress.figure_line(stress))
    # details, not figures (no '=')
    if mp is not None:
        print(mp.describe())
    print(f"detail: trained codes pu {tr.pu} pd {tr.pd} tpu {tr.tpu} vref {tr.vref} delay "
          f"{tr.delay}, the run's vref {codes['vr']} delay {codes['dl']}, word alignment {tr.align_bits} bits into the demux stream for the first PRBS "
          f"bit (the model's own: {model.read_offset_bits(tr.delay, tr.vref)}), deserialiser "
          f"{tr.deser_latency_cycles} clk2 cycles (RTL run)")
    print(f"detail: model read eye {m_reye.height * 1e3:.1f} mV x {m_reye.width_ui:.3f} UI, "
          f"transistors {res.eye_height_mv:.1f} mV x {res.eye_width_ui:.3f} UI; model write eye "
          f"at the DRAM pin {m_weye.height * 1e3:.1f} mV x {m_weye.width_ui:.3f} UI")
    print(f"detail: write errors {res.write_errors}, read errors {res.read_errors}; write sampler "
          f"from the model's write eye at {res.write_phase_ps:.1f} ps, VrefDQ code "
          f"{sampler.vrefdq_code} ({res.write_vrefdq_v:.4f} V), worst bit {res.write_worst_bit}; "
          f"the transistors' write eye's own centre {res.write_centre_own_ps:.1f} ps, "
          f"{res.write_level_own_v:.4f} V (not used)")
    print(f"detail: read sample delay {res.read_sample_delay_ps:.1f} ps, chan_flight "
          f"{res.chan_flight_ps:.1f} ps, strobe edge minus read eye centre "
          f"{res.strobe_to_eye_centre_ps:.1f} ps; pad edges {res.pad_rise_delay_ps:.1f} ps rising, "
          f"{res.pad_fall_delay_ps:.1f} ps falling")
    print(f"detail: Vref less the DAC's operating point: {res.vref_error_0p5ns_mv:.2f} mV at "
          f"0.5 ns, {res.vref_error_rx_en_mv:.2f} mV when rx_en rises, {res.vref_read_low_mv:.2f} "
          f"to {res.vref_read_high_mv:.2f} mV over the read")
    for name, m in res.read_slicers.items():
        print(f"detail: {name} slicer at its real instants ({m['bits']} read bits; clock edge plus "
              f"{res.read_t_sample_ps:.1f} ps, trip point {res.read_threshold_mv:.2f} mV, block "
              f"run): {m['instant_ps']:.1f} ps after the bit leaves the DRAM (from "
              f"{m['instant_min_ps']:.1f} to {m['instant_max_ps']:.1f}), "
              f"{m['from_eye_centre_ps']:+.1f} ps from the read eye's centre; margins left "
              f"{m['left_ui']:.3f} UI (bit {m['left_bit']}), right {m['right_ui']:.3f} UI (bit "
              f"{m['right_bit']}), {m['margin_mv']:.1f} mV (bit {m['margin_bit']})"
              + (f"; without its own kick (the block run's record at the instant) "
                 f"{m['margin_nokick_mv']:.1f} mV (bit {m['margin_nokick_bit']})"
                 if "margin_nokick_mv" in m else ""))
    print("detail: energy pJ " + ", ".join(f"{k} {v:.2f}" for k, v in res.energy_pj.items()))
    print("detail: bring-up block runs CPU s " + ", ".join(f"{k} {v:.1f}" for k, v in
                                                             bu.cpu_s.items()))
    print(f"detail: slicer regeneration run: clock-to-q (worst of q rising and falling) "
          + ", ".join(f"{v:.1f} ps at {k} mV" for k, v in regen.t_cq_by_mv.items())
          + f"; tau {regen.tau * 1e12:.2f} ps (fit rms {regen.fit_rms * 1e12:.2f} ps), smallest "
          f"input resolved within half a UI {regen.v_half_ui * 1e6:.3g} uV (the fit, extrapolated)")
    for line in overstress.detail_lines(stress, label="over the whole transient"):
        print(line)
    for line in overstress.detail_lines(stress_after, label=f"from {T_CK0 * 1e9:g} ns on (after "
                                        f"the power-up and settle)"):
        print(line)
    print(f"detail: overstress measure: {stress_cost['devices']} devices, {stress_cost['nets']} "
          f"nets saved, {stress_cost['points']} time points, raw file {stress_cost['raw_mb']:.1f} "
          f"MB (removed after the measure), read and measured in {stress_cost['cpu_s']:.1f} CPU s; "
          f"largest resident size of the simulations this command ran {stress_cost['ngspice_maxrss_mb']:.1f} MB")
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
