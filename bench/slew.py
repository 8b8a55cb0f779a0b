"""The slew bench: tx_driver's four slew settings (its 2-bit code sr1 sr0, 3 the fastest and the
lane's, 0 the slowest) on the codes of the ZQ calibration, as transistors: write bursts judged by
the DRAM's sampler, the pad's edges, the impedance, and the supply noise of four slices.

Steps, at the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST, all in $SIGNOFF_DIR:
  1. the ZQ calibration, as the zq bench runs it (the term bench's step 1): meas.zq_char.characterise
     (the replica and comparator on transistors -> model.zq.ZqModel), then the ZQ state machine
     (ip/rtl/zq_cal.sv) in Icarus on that model (bench.zq_fsm.run_fsm) -> the pull-up code pu and the
     pull-down code pd (tpu = pu); a flagged calibration fails the bench.
  2. at each setting 3, 2, 1, 0:
     a. the write block run (meas.blocks.write, the bring-up's: tx_mux4 + tx_driver into the channel
        and the DRAM's 40 ohm termination, its own fitting pattern of PRBS7 seed 0x35) with the driver
        at that setting, fitted as the bring-up fits it (meas.blocks.edges.fit_edge_pair); the
        model's write eye on it (model.lane_model.write_eye_quiet: the lane's write burst, both
        neighbours quiet as in the fitting run), and from that eye the DRAM sampler's phase and
        VrefDQ code as the lane bench takes them (bench.lane.write_sampler);
     b. the write burst (deck burst_sS.sp): tx_mux4 and tx_driver as transistors, the lane's write
        stream (8 preamble bits, 127 bits of PRBS7 of seed SEED_WRITE, one idle 1) and the lane's
        clocks and serialiser sources (model.timing), through the channel model into the DRAM's
        40 ohm termination (pod_end), both neighbours resting high (meas.blocks.common.quiet_
        neighbours); judged by the DRAM's sampler (meas.dram_sampler.judge) with the lane's mask
        (bench.lane.WRITE_MASK) at the phase and VrefDQ of step a, never from the waveform it judges.
  3. the impedance deck (impedance.sp): at each setting a pull-up instance (din = 1) and a pull-down
     instance (din = 0), tx_en = 1, on the ZQ codes, each pad held at VDDQ/2 by a source, every code
     and control through bench_level sources, the currents read after 1 ns of transient: the zq
     bench's driver deck (bench/zq.py) at each setting.
  4. the SSN decks (ssn_sS.sp, settings 3 and 0): four slices, each tx_mux4 + tx_driver on the ZQ
     codes with its own PRBS7 seed (SSN_SEEDS), each pad through its own channel model into the
     DRAM's termination (its neighbours resting high), the four slices' VDDQ and VSS each through one
     shared package path of 0.5 nH in series with 50 mohm (4:1:1) to the board's VDDQ source and
     ground, and 20 pF of on-die decoupling across the slices' VDDQ and VSS.
     VDD of the pre-drivers: each tx_driver's vdd port is tied to the slices' VDDQ net at the die,
     behind the shared package path. In this slice VDD and VDDQ are one 0.7 V rail (tx_leg_pu's
     header), and the pull-up switch's pmos has its source on VDDQ and its gate pulled up by its
     pre-driver on vdd: were the pre-drivers on a quiet supply of their own, a VDDQ that rings above
     it would turn the switches on, which no layout would allow; and the pre-drivers' current, which
     the slew setting shapes, belongs in the droop. The core side (each tx_mux4, its clocks and
     serialiser data, the static codes and tx_en) stands for logic on the same die: its vdd is a
     source of vdd from the slices' VSS at the die (the core's own supply and decoupling, outside
     the figure), and every bench source of a core signal is referenced to that VSS, so that the
     core's inputs and supply move with the slices' ground as on a die and its current returns
     through the shared VSS path. The board side (the VDDQ source, the DRAM's termination, the
     neighbours' ends) is referenced to ground; the wire loads go to ground, as in every block.
     The SSN deck starts from ngspice's operating point with every supply at its level (no power-up
     ramp): the package and the decoupling ring at 1 / (2 pi sqrt(1 nH x 20 pF)) = 1.13 GHz with a
     decay time 2L/R of 20 ns, so a ramp would ring on through the burst. Its clocks run from t = 0
     (running_clock, each behind 100 ohm as bench_clk), so a window of the mux is open at the
     operating point and every slice rests driving a 1.
Measures:
  write_errors: the sampler's errors summed over the four settings (the bits that break the mask);
    write_bits: the bits judged, 127 a setting.
  rise_ps_sS, fall_ps_sS: the pad's 20-80 % transition time (transition_times), mean over the
    burst's rising and over its falling edges that follow at least two equal bits, between the
    pad's settled levels (its mean over the half UI that ends half a UI before the 50 % crossing of
    the edge that ends the burst's longest run of ones, and of zeros);
  monotonic: 1 when rise and fall each grow at every step from setting 3 to 0 (monotonic);
  edge_ratio: the mean of rise and fall at setting 0 over the same mean at setting 3 (edge_ratio);
  pad_skew_ps_sS: the lane bench's pad skew (bench.lane.edge_delays: mux window opening to the pad's
    0.75 VDDQ crossing, mean rising less mean falling, in magnitude) over the whole burst;
  dead_rise_ps_sS, dead_fall_ps_sS, overlap_ps_sS: the driver edges bench's definitions (bench/
    driver_edges.py) over every dout edge of the burst: the time that neither leg block conducts in
    each edge's window (20 ps before its dout crossing to 20 ps before the next one's, at most 4
    UI), least over the rising and over the falling edges, and the longest time both conduct; a
    block conducts while the gate of its strongest enabled switch is past the switch's threshold
    (two one-fin threshold devices in the burst deck, their gates ramped over the run, at
    |Id| = 352.5 nA, |Vds| = 50 mV);
  details beside them (slew.json and the setting's detail line): the burst's own write eye about
    its own centre (model.eye.single_ended_eye over delays 0 to 0.8 ns), which the sampler does
    not use, as the lane bench prints its own;
  impedance_error_pct: the largest |Z - 40| / 40 over the pull-up and pull-down at the four
    settings (z_pu_ohm_sS, z_pd_ohm_sS);
  ssn_droop_mv_s3, ssn_droop_mv_s0: the peak droop of v(vddq_die) - v(vss_die), its mean over the
    0.4 ns before the burst's first window less its least from that window to the run's end;
    ssn_reduction_pct = 100 (droop_3 - droop_0) / droop_3 (positive when setting 0 droops less);
    details beside them: the slices' VSS bounce against ground (its largest rise over the same
    windows) and VDDQ's largest drop.
SSN bits: 64 bits a slice (SSN_BITS), the first half of a PRBS7 period from each slice's seed: runs
of up to 6 equal bits, against the package's ring of 1.13 GHz (about 7 bits a period), which the
pattern's runs drive. The bench held one period (127 bits) until commit ab98669; the SSN runs were
1,375 of the tt point's 2,769 CPU s and the points of the slew bench, the last the sign-off run
starts, set the end of its spec group; at 64 bits the SSN deck at tt, setting 3, took 478 CPU s
against 693 (the deck of the run of commit ab98669 and the same deck at 64 bits, run by `ngspice
-b` on that run's header), about 7 CPU minutes less a point. The first 64 bits of the 127-bit runs of commit 42b71b7 moved the figure by 2.4 % at tt
and 6.4 % at ss (docs/slew.md); the row it feeds, slew_ssn, is a stretch row.
Cost: every transient at a largest step of MAX_STEP = 2 ps (output on the 1 ps grid), the write block
run's; the burst and SSN decks with the lane's transient settings (.options klu and its Newton
tolerances, bench.lane.OPTIONS); `save` of the written vectors only; bits by count. See docs/slew.md
for the CPU of a point and what sets it.
Side by side: after step 1 the point's eleven runs (the write block runs, the bursts, the
impedance deck, the SSN runs) need nothing of each other (a burst's deck needs the codes only; the
sampler that judges it comes from the write run's fit, taken after both), so they run in a pool of
meas.pool.WORKERS = 4 threads (point_jobs: the SSN runs first, the longest), each ngspice run on
one thread in a folder of its own (char/write_sS, burst_sS, impedance, ssn_sS), and their results
are measured and printed in the one-by-one order: the same figures, lines and files. The first
failed run in that order fails the point, named. cpu_s_point still counts every simulation: each
thread reaps its ngspice child in this process (meas.pool, meas.ngspice.run_timed). At tt
(`signoff sim signoff/dataslice.toml slew --corner tt -j 1 --out build/sim-slew`): 2,095 s of wall
time and 2,083.3 CPU s at commit 4d26dfe (one run after another), 1,290 s and 2,268.9 CPU s at
commit e867c61 (the pool, on 8 cores shared with 6 to 9 other simulations), 1,358 s and 2,288.8
CPU s at commit 1b6e1c7 (the same), every figure the same (docs/cost-pool.md).
Figures are printed as `name = value`, each parsed from ngspice's own output or the RTL
simulation's; a failed simulation, a missing or garbled output or a flagged calibration exits
non-zero.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bench import driver_edges
from bench.lane import OPTIONS as LANE_OPTIONS
from bench.lane import WRITE_MASK, edge_delays, write_sampler, write_stream
from bench.zq_fsm import FsmError, run_fsm
from meas import characterise, dram_sampler, ngspice, zq_char
from meas import pool as run_pool
from meas.blocks import write as write_block
from meas.blocks.common import (CharacterisationError, Corner, control, head, instance, levels,
                                models, netlist_text, quiet_neighbours, supplies, tx_driver_file)
from model import eye, prbs
from model import timing as lane
from model.lane_model import write_eye_quiet

SETTINGS = (3, 2, 1, 0)       # fastest first: the order in which the transition time must grow
LANE_SETTING = 3
MAX_STEP = 2e-12              # s, largest internal step of the burst and SSN transients
OPTIONS = "klu " + LANE_OPTIONS   # the lane's transient settings: KLU and its Newton tolerances
UI = lane.UI
Z_TARGET = 40.0               # ohm
T_IMP = 1e-9                  # s, transient of the impedance deck; currents read at 0.95 of it
BURST = write_stream()        # the lane's write stream: preamble, PRBS7 (SEED_WRITE), one idle 1
SER = BURST + [1] * 4         # the serialiser's stream: one cycle of ones more, so that its sources
                              # hold ones after the burst (each holds its last bit, and the mux
                              # would send the last cycle again)
T_STOP_BURST = lane.T_CK0 + (len(BURST) + 6) * UI
OWN_DELAYS = np.arange(0.0, 0.8e-9, lane.STEP)   # s, delays of the burst's own eye (a detail)
W_BEFORE = driver_edges.W_BEFORE
W_MAX = driver_edges.W_MAX
LEGS = 6

# the SSN run
N_SLICES = 4
SSN_SEEDS = (lane.SEED_WRITE, lane.SEED_NEIGHBOURS["a1"], lane.SEED_NEIGHBOURS["a2"],
             lane.SEED_NEIGHBOURS_READ["a1"])
SSN_BITS = 64
SSN_SETTINGS = (3, 0)
L_PKG = 0.5e-9                # H, the shared package path of VDDQ, and that of VSS
R_PKG = 50e-3                 # ohm
C_DECAP = 20e-12              # F, on-die, across the four slices' VDDQ and VSS
T_SSN0 = 1.05e-9              # s, the first burst window (no clock edge at t = 0: running_clock)
T_SSN_REF = 0.4e-9            # s, the reference window before it
T_STOP_SSN = T_SSN0 + (SSN_BITS + 8) * UI
SSN_VSS = "vss_die"           # the slices' VSS at the die, behind the VSS package path


class BenchError(RuntimeError):
    """A waveform does not hold what a measure needs, or an input is garbled."""


def sr_bits(setting: int) -> list[int]:
    """[sr0, sr1] of a slew setting (sr0 the LSB); 3 is both at vdd (the write block run's rule)."""
    return write_block.slew_bits(setting)


def sr_levels(prefix: str, setting: int) -> list[str]:
    """bench_level sources for the nets PREFIX0 (sr0) and PREFIX1 (sr1) of a setting."""
    return [f"xl_{prefix}{k} {prefix}{k} 0 bench_level level={{vdd*{b}}}"
            for k, b in enumerate(sr_bits(setting))]


def driver_nets(din: str, tx_en: str, pad: str, sr: str, vddq: str = "vddq", vdd: str = "vdd",
                vss: str = "0", pu: str = "pu", pd: str = "pd", tpu: str = "pu") -> dict[str, str]:
    """tx_driver's ports by name: the codes on nets PU0.., PD0.., TPU0.., the slew code on SR0, SR1."""
    nets = {"din": din, "tx_en": tx_en, "pad": pad, "vddq": vddq, "vdd": vdd, "vss": vss}
    for name, p in (("pu", pu), ("pd", pd), ("tpu", tpu)):
        nets.update({f"{name}{k}": f"{p}{k}" for k in range(LEGS)})
    nets.update({f"sr{k}": f"{sr}{k}" for k in range(2)})
    return nets


def code_bits(code: int) -> list[int]:
    return lane.code_bits(code)


# ---------------------------------------------------------------------------------------------
# the write burst

def gate_waves(pu: int, pd: int, inst: str = "xdrv") -> tuple[list[str], list[str]]:
    """The switch gates of the enabled legs (not the lock's dummies): the pull-up pmos gates (gp_b,
    net gpbK of tx_driver) and the pull-down nmos gates (net onK of tx_driver, leg xpdK's port on)."""
    up = [f"v({inst}.gpb{k})" for k, b in enumerate(code_bits(pu)) if b]
    dn = [f"v({inst}.on{k})" for k, b in enumerate(code_bits(pd)) if b]
    if not up or not dn:
        raise ValueError(f"codes pu {pu}, pd {pd}: a block with no leg enabled has no edges to time")
    return up, dn


def burst_waves(pu: int, pd: int) -> list[str]:
    up, dn = gate_waves(pu, pd)
    return (["v(d_dq)", "v(pad)", "v(dout)", "v(vddq)", "v(gvn)", "v(gvp)", "i(vdn)", "i(vdp)"]
            + up + dn)


def serialiser(bits: list[int], t0: float, vdd: float, prefix: str = "d", ref: str = "0"
               ) -> list[str]:
    """The serialiser's four PWL sources (behind R_DATA, each from node ref) for a stream whose
    first window opens at t0: d_k holds bit 4n+k for cycle n, changing 250 ps after the start of
    its window (the lane's)."""
    if len(bits) % 4:
        raise ValueError(f"a stream of {len(bits)} bits is not whole cycles of four")
    L = []
    for k in range(4):
        times = [t0 + n * lane.T_CK + k * UI - 2 * UI for n in range(len(bits) // 4)]
        b = [bits[4 * n + k] for n in range(len(bits) // 4)]
        L.append(f"V{prefix}{k} {prefix}{k}_s {ref} "
                 + lane.bits_to_pwl(b, times, 1, vdd, lane.TR_DATA))
        L.append(f"R{prefix}{k} {prefix}{k}_s {prefix}{k} {lane.R_DATA:g}")
    return L


def threshold_devices(t_stop: float) -> list[str]:
    """Two one-fin devices at |Vds| = 50 mV whose gates ramp over the run (driver_edges'
    constant-current threshold), on sources of their own."""
    return ["* threshold devices (one fin each), gates ramped over the run, drain 50 mV off the source",
            f"vgn gvn 0 pwl(0 0 {t_stop:.4e} {{vdd}})", "vdn dvn 0 0.05",
            "Nvt_n dvn gvn 0 0 nmos_lvt nfin=1" + ngspice.junction(1),
            "vsp svp 0 {vdd}",
            f"vgp gvp 0 pwl(0 {{vdd}} {t_stop:.4e} 0)", "vdp dvp 0 {vdd-0.05}",
            "Nvt_p dvp gvp svp svp pmos_lvt nfin=1" + ngspice.junction(1)]


def deck_burst(c: Corner, pu: int, pd: int, setting: int, max_step: float = MAX_STEP) -> str:
    """The lane's write burst of tx_mux4 + tx_driver at a slew setting, through the channel into
    the DRAM's termination, from a powered-down start (the write block run's)."""
    text = netlist_text(c)
    L = head(c, f"slew bench: write burst at slew setting {setting} (pu {pu}, pd {pd}), tx_mux4 + "
             "tx_driver through the channel into the DRAM's 40 ohm termination (bench/slew.py)",
             tx_driver_file(c) + models(c))
    L += supplies(["vdd", "vddq", "vddq_dram", "vddq_nb"])
    L.append(instance("xmux", "tx_mux4", {"d0": "d0", "d1": "d1", "d2": "d2", "d3": "d3",
                                          "ck0": "ck0", "ck90": "ck90", "ck180": "ck180",
                                          "ck270": "ck270", "dout": "dout", "vdd": "vdd",
                                          "vss": "0"}, text))
    L.append(instance("xdrv", "tx_driver", driver_nets("dout", "tx_en", "pad", "sr"), text))
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["d0", "d1", "d2", "d3", "ck0", "ck90", "ck180",
                                               "ck270", "dout", "tx_en", "pad", "sr0", "sr1"]
          + [f"pu{k}" for k in range(LEGS)] + [f"pd{k}" for k in range(LEGS)]]
    L += levels("pu", pu) + levels("pd", pd) + sr_levels("sr", setting)
    L.append("xtxen tx_en 0 bench_level level={vdd} rs=100")
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        td = lane.T_CK0 - lane.T_CK - lane.TR_CLK / 2 + k * UI
        L.append(f"x{name} {name} 0 bench_clk per={lane.T_CK:.6e} td={td:.6e} "
                 f"tr={lane.TR_CLK:.6e} rs=100")
    L += serialiser(SER, lane.T_CK0, c.vdd)
    L += ["xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel",
          "xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40",
          "xl_dd dram_data 0 bench_level level={vdd} rs=100",
          "xl_dv dram_drv 0 bench_level level=0 rs=100"]
    L += quiet_neighbours(drive_controller=True)
    L += threshold_devices(T_STOP_BURST)
    L += control(T_STOP_BURST, burst_waves(pu, pd), f"burst_s{setting}.dat", t_max=max_step,
                 options=OPTIONS)
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# measures of the burst

def _crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which v crosses level in one direction, interpolated."""
    v = np.asarray(v, dtype=float)
    if rising:
        k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        k = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    return t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])


def _runs(bits: list[int], value: int) -> tuple[int, int]:
    """(length, index of the boundary that ends it) of the longest run of value that some other
    bit ends (the earliest of equal runs)."""
    best, end, run = 0, -1, 0
    for i in range(1, len(bits)):
        run = run + 1 if bits[i - 1] == value else 0
        if bits[i] != value and run > best:
            best, end = run, i
    return best, end


@dataclass
class Transitions:
    rise_ps: float          # mean 20-80 % time of the rising edges that follow two or more 0s
    fall_ps: float          # mean 80-20 % time of the falling edges that follow two or more 1s
    rise_edges: int
    fall_edges: int
    v_hi: float             # V, the pad's settled levels
    v_lo: float


def transition_times(t, v, t_first: float, ui: float, bits, mid: float) -> Transitions:
    """The 20-80 % transition times of a burst's edges that follow at least two equal bits.
    Bit i of `bits` leaves the source at t_first + i UI; each change of level at boundary i must
    cross mid (a level between the two, the swing's middle as the lane takes it) in its direction
    within 2 UI after the boundary. The settled levels: the mean of v over [tc - UI, tc - UI/2],
    tc the mid crossing of the edge that ends the longest run of ones (v_hi) and of zeros (v_lo),
    each at least 3 bits. Then, for each edge at boundary i >= 2 with bits[i-2] = bits[i-1] !=
    bits[i]: tc50 its crossing of (v_hi + v_lo)/2, and the last crossing of the 20 % (rising) or
    80 % (falling) level within the UI before tc50 and the first crossing of the other level within
    the UI after it, in the edge's direction. A missing crossing is an error."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    b = [int(x) for x in bits]
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise BenchError("transition times: t and v must be 1-D records of one length")
    if len(b) < 3 or any(x not in (0, 1) for x in b):
        raise BenchError("transition times: bits must be a record of 0 and 1, three or more")
    if not np.all(np.isfinite(v)):
        raise BenchError("transition times: the waveform holds a value that is not finite")

    def crossing_after(level, rising, t0, span, what):
        c = _crossings(t, v, level, rising)
        c = c[(c > t0) & (c < t0 + span)]
        if not c.size:
            raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                             f"within {span / ui:.3g} UI after {t0:.5g} s ({what})")
        return float(c[0])

    def level_before(tc):
        m = (t >= tc - ui) & (t <= tc - ui / 2)
        if m.sum() < 2:
            raise BenchError(f"no samples in the UI before {tc:.5g} s")
        return float(np.mean(v[m]))

    levels = {}
    for value in (1, 0):
        n, i = _runs(b, value)
        if n < 3:
            raise BenchError(f"the burst holds no run of three {'ones' if value else 'zeros'} "
                             "for the pad's settled level")
        tc = crossing_after(mid, rising=not value, t0=t_first + i * ui, span=2 * ui,
                            what=f"the edge at bit {i}")
        levels[value] = level_before(tc)
    v_hi, v_lo = levels[1], levels[0]
    if not v_hi - v_lo > 0.05:
        raise BenchError(f"settled levels {v_hi:.4f} V (high) and {v_lo:.4f} V (low) make no "
                         "swing of 50 mV")
    l20, l50, l80 = v_lo + 0.2 * (v_hi - v_lo), 0.5 * (v_hi + v_lo), v_lo + 0.8 * (v_hi - v_lo)
    out = {1: [], 0: []}
    for i in range(2, len(b)):
        if not (b[i - 2] == b[i - 1] != b[i]):
            continue
        rising = bool(b[i])
        tc = crossing_after(l50, rising, t_first + i * ui, 2 * ui, f"the edge at bit {i}")
        start, end = (l20, l80) if rising else (l80, l20)
        before = _crossings(t, v, start, rising)
        before = before[(before <= tc) & (before > tc - ui)]
        if not before.size:
            raise BenchError(f"no crossing of {start:.4g} V in the UI before the edge at bit {i}")
        t_end = crossing_after(end, rising, tc, ui, f"the edge at bit {i}")
        out[b[i]].append(t_end - float(before[-1]))
    if not out[1] or not out[0]:
        raise BenchError("the burst has no rising or no falling edge after two equal bits")
    return Transitions(rise_ps=float(np.mean(out[1])) * 1e12, fall_ps=float(np.mean(out[0])) * 1e12,
                       rise_edges=len(out[1]), fall_edges=len(out[0]), v_hi=v_hi, v_lo=v_lo)


@dataclass
class DeadTimes:
    dead_rise_ps: float     # least dead time over the rising dout edges
    dead_fall_ps: float     # least over the falling ones
    overlap_ps: float       # longest time both blocks conduct in any edge's window
    edges: int


def dead_times(t, dout, pu_drive, pd_drive, vdd: float, t_from: float, t_to: float,
               n_rise: int, n_fall: int) -> DeadTimes:
    """driver_edges' dead time and overlap over the dout edges between t_from and t_to: pu_drive
    and pd_drive are each block's strongest enabled switch's gate drive past its threshold (V,
    positive while it conducts). n_rise and n_fall are the edges the stream holds there: another
    count means a bit was lost, an error."""
    t = np.asarray(t, dtype=float)
    pu_on = np.asarray(pu_drive) > 0
    pd_on = np.asarray(pd_drive) > 0
    dead = (~pu_on) & (~pd_on)
    both = pu_on & pd_on
    d_rise, d_fall = driver_edges.crossings(t, np.asarray(dout, dtype=float), vdd / 2, t_from, t_to)
    if len(d_rise) != n_rise or len(d_fall) != n_fall:
        raise BenchError(f"dout has {len(d_rise)} rising and {len(d_fall)} falling edges, the "
                         f"stream {n_rise} and {n_fall}: a bit was lost")
    edges = sorted([(te, "r") for te in d_rise] + [(te, "f") for te in d_fall])
    deads = {"r": [], "f": []}
    ovl = 0.0
    for n, (te, kind) in enumerate(edges):
        nxt = edges[n + 1][0] if n + 1 < len(edges) else te + W_MAX
        a, b = te - W_BEFORE, min(nxt - W_BEFORE, te + W_MAX)
        try:
            deads[kind].append(driver_edges.integ(t, dead, a, b))
            ovl = max(ovl, driver_edges.integ(t, both, a, b))
        except driver_edges.BenchError as exc:
            raise BenchError(str(exc)) from exc
    if not deads["r"] or not deads["f"]:
        raise BenchError("dout has no rising or no falling edge to time")
    return DeadTimes(dead_rise_ps=min(deads["r"]) * 1e12, dead_fall_ps=min(deads["f"]) * 1e12,
                     overlap_ps=ovl * 1e12, edges=len(edges))


def stream_edges(bits: list[int]) -> tuple[int, int]:
    """(rising, falling) level changes of a stream after its first bit."""
    r = sum(1 for i in range(1, len(bits)) if bits[i] and not bits[i - 1])
    f = sum(1 for i in range(1, len(bits)) if bits[i - 1] and not bits[i])
    return r, f


@dataclass
class BurstResult:
    setting: int
    errors: int
    bits: int
    phase_ps: float
    vrefdq_code: int
    write_eye_height_mv: float      # at the sampler's fixed phase and VrefDQ (meas.dram_sampler)
    write_eye_width_ui: float
    mask_margin_mv: float
    mask_margin_ui: float
    model_eye_height_mv: float      # the model's write eye that placed the sampler
    model_eye_width_ui: float
    rise_ps: float
    fall_ps: float
    rise_edges: int
    fall_edges: int
    pad_high_v: float
    pad_low_v: float
    pad_rise_delay_ps: float
    pad_fall_delay_ps: float
    pad_skew_ps: float
    dead_rise_ps: float
    dead_fall_ps: float
    overlap_ps: float
    vth_n_mv: float
    vth_p_mv: float
    fit_rms_mv: float               # the write block run's fit
    own_eye_height_mv: float        # detail: the burst's own write eye about its own centre
    own_eye_width_ui: float         # (model.eye.single_ended_eye; not used by the sampler)
    own_centre_ps: float


T_PROBE = 1e-9   # s, the threshold probes are read from here on: past the power-up's charging of
                 # their terminals, with their gates still tens of mV from the rails


def threshold_after(t, vg, i_d, t0: float) -> float:
    """driver_edges' constant-current threshold (the gate level at which |i_d| first reaches I_VT)
    over the record from t0 on; a probe already past I_VT at t0, or never reaching it, is an error."""
    t = np.asarray(t, dtype=float)
    m = t >= t0
    if m.sum() < 2:
        raise BenchError(f"the threshold probe's record ends before {t0:.4g} s")
    try:
        return driver_edges.threshold(np.asarray(vg)[m], np.asarray(i_d)[m])
    except driver_edges.BenchError as exc:
        raise BenchError(f"threshold probe: {exc} (from {t0:.4g} s)") from exc


def gate_drives(wf: ngspice.Waveforms, pu: int, pd: int) -> tuple[np.ndarray, np.ndarray, float, float]:
    """Each block's strongest enabled switch's gate drive past its threshold (V), and the
    thresholds (V) from the burst deck's threshold devices."""
    vq = wf["v(vddq)"]
    vdd_src = float(wf["v(gvp)"][0])           # the pmos probe's gate starts at its source level
    vthn = threshold_after(wf.t, wf["v(gvn)"], wf["i(vdn)"], T_PROBE)
    vthp = vdd_src - threshold_after(wf.t, wf["v(gvp)"], wf["i(vdp)"], T_PROBE)
    up, dn = gate_waves(pu, pd)
    gpu = np.max([vq - wf[w] - vthp for w in up], axis=0)
    gpd = np.max([wf[w] - vthn for w in dn], axis=0)
    return gpu, gpd, vthn, vthp


def measure_burst(wf: ngspice.Waveforms, vdd: float, setting: int, pu: int, pd: int,
                  sampler, model_eye, fit_rms: float = 0.0) -> BurstResult:
    """Every figure of one setting's burst: the DRAM sampler's judgement at the given sampler (phase
    and VrefDQ from the model's write eye), the pad's transition times, skew and the dead time."""
    t = wf.t
    bits_w = prbs.prbs7(lane.N_PRBS, lane.SEED_WRITE)
    vref = dram_sampler.vrefdq(sampler.vrefdq_code, vdd)
    wj = dram_sampler.judge(t, wf["v(d_dq)"], lane.T_W_PRBS, UI, bits_w, sampler.phase, vref,
                            WRITE_MASK)
    own = eye.single_ended_eye(t, wf["v(d_dq)"], lane.T_W_PRBS, UI, bits_w, OWN_DELAYS)
    stream = [1] + SER                 # the idle 1 before the burst as bit 0 (the lane's)
    t_first = lane.T_CK0 - UI
    rise_d, fall_d = edge_delays(t, wf["v(pad)"], t_first, UI, stream, 0.75 * vdd)
    tr = transition_times(t, wf["v(pad)"], t_first, UI, stream, 0.75 * vdd)
    gpu, gpd, vthn, vthp = gate_drives(wf, pu, pd)
    n_r, n_f = stream_edges(stream)
    dt = dead_times(t, wf["v(dout)"], gpu, gpd, vdd, lane.T_CK0 - 5e-12,
                    lane.T_CK0 + len(BURST) * UI + UI, n_r, n_f)
    return BurstResult(
        setting=setting, errors=wj.errors, bits=len(bits_w), phase_ps=sampler.phase * 1e12,
        vrefdq_code=sampler.vrefdq_code, write_eye_height_mv=wj.eye_height * 1e3,
        write_eye_width_ui=wj.eye_width_ui, mask_margin_mv=wj.margin_v * 1e3,
        mask_margin_ui=wj.margin_ui, model_eye_height_mv=model_eye.height * 1e3,
        model_eye_width_ui=model_eye.width_ui, rise_ps=tr.rise_ps, fall_ps=tr.fall_ps,
        rise_edges=tr.rise_edges, fall_edges=tr.fall_edges, pad_high_v=tr.v_hi, pad_low_v=tr.v_lo,
        pad_rise_delay_ps=rise_d * 1e12, pad_fall_delay_ps=fall_d * 1e12,
        pad_skew_ps=abs(rise_d - fall_d) * 1e12, dead_rise_ps=dt.dead_rise_ps,
        dead_fall_ps=dt.dead_fall_ps, overlap_ps=dt.overlap_ps, vth_n_mv=vthn * 1e3,
        vth_p_mv=vthp * 1e3, fit_rms_mv=fit_rms * 1e3, own_eye_height_mv=own.height * 1e3,
        own_eye_width_ui=own.width_ui, own_centre_ps=own.centre_delay * 1e12)


# ---------------------------------------------------------------------------------------------
# the figures over the settings

def _by_setting(values: dict, what: str) -> list[float]:
    missing = [s for s in SETTINGS if s not in values]
    if missing:
        raise BenchError(f"{what}: no value at setting(s) {missing}")
    out = [float(values[s]) for s in SETTINGS]
    if not all(np.isfinite(x) and x > 0 for x in out):
        raise BenchError(f"{what}: a value that is not a positive number: {out}")
    return out


def monotonic(rise: dict, fall: dict) -> int:
    """1 when the rising and the falling transition times each grow at every step from setting 3
    to setting 0 ({setting: ps}), else 0."""
    r = _by_setting(rise, "rise times")
    f = _by_setting(fall, "fall times")
    ok = all(b > a for a, b in zip(r, r[1:])) and all(b > a for a, b in zip(f, f[1:]))
    return int(ok)


def edge_ratio(rise: dict, fall: dict) -> float:
    """The slowest setting's (0) transition time over the fastest's (3), each the mean of its
    rising and falling times."""
    _by_setting(rise, "rise times")
    _by_setting(fall, "fall times")
    return (rise[0] + fall[0]) / (rise[3] + fall[3])


def impedance_error_pct(z: dict) -> tuple[float, str]:
    """The largest |Z - 40| / 40 in % over {name: ohm}, and the name that sets it (the first of
    equal ones). An empty record or a value that is not a positive resistance is an error."""
    if not z:
        raise BenchError("no impedance to judge")
    worst, name = -1.0, ""
    for k, v in z.items():
        if not (np.isfinite(v) and 0 < v < 1e6):
            raise BenchError(f"{k} = {v}: not a resistance (a sign or an open)")
        e = abs(v - Z_TARGET) / Z_TARGET * 100.0
        if e > worst:
            worst, name = e, k
    return worst, name


def ssn_droop(t, v_diff, t0: float, t_ref: float, t_end: float) -> tuple[float, float, float]:
    """(droop V, reference V, instant s): the mean of v_diff over [t0 - t_ref, t0] less its least
    over [t0, t_end], and when that least falls."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v_diff, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise BenchError("SSN: the supply record is not a finite 1-D record of one length with t")
    ref_m = (t >= t0 - t_ref) & (t <= t0)
    win = (t >= t0) & (t <= t_end)
    if ref_m.sum() < 2 or win.sum() < 2:
        raise BenchError(f"SSN: the record [{t[0]:.4g}, {t[-1]:.4g}] s does not hold the "
                         f"reference and the burst windows ({t0 - t_ref:.4g} to {t_end:.4g} s)")
    ref = float(np.mean(v[ref_m]))
    k = int(np.argmin(np.where(win, v, np.inf)))
    return ref - float(v[k]), ref, float(t[k])


def ssn_reduction_pct(droop_fast: float, droop_slow: float) -> float:
    """100 (droop_fast - droop_slow) / droop_fast: positive when the slow setting droops less."""
    if not (np.isfinite(droop_fast) and np.isfinite(droop_slow)):
        raise BenchError("SSN: a droop that is not finite")
    if not droop_fast > 0:
        raise BenchError(f"SSN: the fast setting's droop is {droop_fast * 1e3:.4g} mV: no droop to "
                         "reduce (the run did not switch, or a sign is wrong)")
    return 100.0 * (droop_fast - droop_slow) / droop_fast


# ---------------------------------------------------------------------------------------------
# the impedance deck

def impedance_deck(c: Corner, pu: int, pd: int) -> str:
    """At each setting a pull-up (din = 1) and a pull-down (din = 0) instance, tx_en = 1, pads held
    at VDDQ/2; meas lines print each pad's current and voltage after T_IMP."""
    text = netlist_text(c)
    L = head(c, "slew bench: tx_driver's impedance at VDDQ/2 at each slew setting (bench/slew.py)",
             tx_driver_file(c) + [c.root / "bench/models/sources.sp"])
    L += ["Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vdd}",
          "xlo lo 0 bench_level level=0", "xhi hi 0 bench_level level={vdd}",
          "Cw_lo lo 0 {cwire}", "Cw_hi hi 0 {cwire}"]
    L += levels("pu", pu) + levels("pd", pd)
    L += [f"Cw_{n}{k} {n}{k} 0 {{cwire}}" for n in ("pu", "pd") for k in range(LEGS)]
    t_read = 0.95 * T_IMP
    meas = [f"meas tran v_q find v(vddq) at={t_read:.4e}"]
    for s in SETTINGS:
        L += sr_levels(f"s{s}_", s) + [f"Cw_s{s}_{k} s{s}_{k} 0 {{cwire}}" for k in range(2)]
        for kind, din in (("u", "hi"), ("d", "lo")):
            x = f"{kind}{s}"
            L.append(instance(f"x{x}", "tx_driver", driver_nets(din, "hi", f"pad_{x}", f"s{s}_"),
                              text))
            L += [f"V{x} pad_{x} 0 {{vdd/2}}", f"Cw_pad_{x} pad_{x} 0 {{cwire}}"]
            meas += [f"meas tran i_{x} find i(v{x}) at={t_read:.4e}",
                     f"meas tran v_{x} find v(pad_{x}) at={t_read:.4e}"]
    L += ["", ".control", "set num_threads=1", f"tran 1e-12 {T_IMP:.3e} 0 5e-12", "rusage all",
          *meas, "quit", ".endc", ".end", ""]
    return "\n".join(L)


def impedances(log_text: str) -> dict[str, float]:
    """{z_pu_ohm_sS, z_pd_ohm_sS} from the impedance deck's printed values: the pull-up's
    (VDDQ - v) / i (its current flows into the pad's source), the pull-down's v / -i."""
    names = ["v_q"] + [f"{p}_{k}{s}" for s in SETTINGS for k in ("u", "d") for p in ("i", "v")]
    vals = ngspice.parse_values(log_text, names)
    out = {}
    for s in SETTINGS:
        out[f"z_pu_ohm_s{s}"] = (vals["v_q"] - vals[f"v_u{s}"]) / vals[f"i_u{s}"] \
            if vals[f"i_u{s}"] else float("inf")
        out[f"z_pd_ohm_s{s}"] = vals[f"v_d{s}"] / -vals[f"i_d{s}"] if vals[f"i_d{s}"] else float("inf")
    return out


# ---------------------------------------------------------------------------------------------
# the SSN deck

def running_clock(name: str, t_rise: float, per: float, tr: float, vdd_expr: str = "{vdd}",
                  rs: float = 100.0, ref: str = "0") -> list[str]:
    """A 50 % clock of period per whose rising edges start at t_rise + n per for every integer n,
    running since before t = 0 (its level at t = 0 that of the endless clock), linear edges of tr,
    behind rs, from node ref: a pulse source starting low or high. t = 0 inside an edge is an
    error."""
    if not (per > 0 and 0 < tr < per / 2):
        raise ValueError(f"clock {name}: period {per} and edge {tr} do not make a 50 % clock")
    ph = t_rise % per                      # the first rising edge's start at or after 0
    if ph == 0 or ph > per - tr:
        raise ValueError(f"clock {name}: t = 0 falls inside a rising edge")
    fall = (ph + per / 2) % per            # the first falling edge's start at or after 0
    if fall == 0 or fall > per - tr:
        raise ValueError(f"clock {name}: t = 0 falls inside a falling edge")
    if ph < fall:                          # low at t = 0 (the last edge was a fall)
        src = f"pulse(0 {vdd_expr} {ph:.6e} {tr:.6e} {tr:.6e} {per / 2 - tr:.6e} {per:.6e})"
    else:                                  # high at t = 0
        src = f"pulse({vdd_expr} 0 {fall:.6e} {tr:.6e} {tr:.6e} {per / 2 - tr:.6e} {per:.6e})"
    return [f"V{name} {name}_s {ref} {src}", f"R{name} {name}_s {name} {rs:g}"]


def ssn_stream(seed: int) -> list[int]:
    """One slice's SSN stream: SSN_BITS of PRBS7 from its seed, then ones to whole cycles and one
    more cycle of idle ones."""
    b = prbs.prbs7(SSN_BITS, seed)
    return b + [1] * ((-len(b)) % 4 + 4)


def ssn_deck(c: Corner, pu: int, pd: int, setting: int, max_step: float = MAX_STEP) -> str:
    """Four slices at a slew setting on the shared package paths (the module's step 4): the core
    side (each tx_mux4's supply, clocks and data, and the static codes) referenced to the slices'
    VSS at the die, the board side (the VDDQ source, the DRAM, the neighbours) to ground."""
    text = netlist_text(c)
    L = head(c, f"slew bench: SSN, four slices at slew setting {setting} (pu {pu}, pd {pd}) on one "
             "package path of VDDQ and one of VSS with 20 pF on die (bench/slew.py)",
             tx_driver_file(c) + models(c))
    L += ["* the board's VDDQ, the DRAM's and the neighbours' supplies (to ground); the core's VDD",
          "* (tx_mux4) on the slices' VSS at the die",
          "Vvddq_brd vddq_brd 0 {vdd}", "Vdram vddq_dram 0 {vdd}", "Vnb vddq_nb 0 {vdd}",
          f"Vvdd vdd {SSN_VSS} {{vdd}}",
          "* the shared package paths (4:1:1) and the on-die decoupling",
          f"Rpkg_q vddq_brd pkg_q {R_PKG:g}", f"Lpkg_q pkg_q vddq_die {L_PKG:g}",
          f"Rpkg_s {SSN_VSS} pkg_s {R_PKG:g}", f"Lpkg_s pkg_s 0 {L_PKG:g}",
          f"Cdecap vddq_die {SSN_VSS} {C_DECAP:g}",
          "* static codes and controls from the core side, shared by the four slices"]
    for name, code in (("pu", pu), ("pd", pd)):
        L += [f"xl_{name}{k} {name}{k} {SSN_VSS} bench_level level={{vdd*{b}}}"
              for k, b in enumerate(code_bits(code))]
    L += [f"xl_sr{k} sr{k} {SSN_VSS} bench_level level={{vdd*{b}}}"
          for k, b in enumerate(sr_bits(setting))]
    L.append(f"xtxen tx_en {SSN_VSS} bench_level level={{vdd}} rs=100")
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["tx_en", "sr0", "sr1"]
          + [f"pu{k}" for k in range(LEGS)] + [f"pd{k}" for k in range(LEGS)]]
    L += ["xl_dd dram_data 0 bench_level level={vdd} rs=100",
          "xl_dv dram_drv 0 bench_level level=0 rs=100"]
    for j, seed in enumerate(SSN_SEEDS):
        p = f"s{j}_"
        L.append(f"* slice {j}: PRBS7 seed 0x{seed:02X}")
        ck = {n: f"{p}{n}" for n in ("ck0", "ck90", "ck180", "ck270")}
        for k, n in enumerate(("ck0", "ck90", "ck180", "ck270")):
            t_rise = T_SSN0 - lane.T_CK - lane.TR_CLK / 2 + k * UI
            L += running_clock(ck[n], t_rise, lane.T_CK, lane.TR_CLK, ref=SSN_VSS)
        L += serialiser(ssn_stream(seed), T_SSN0, c.vdd, prefix=f"{p}d", ref=SSN_VSS)
        L.append(instance(f"xmux{j}", "tx_mux4", {
            "d0": f"{p}d0", "d1": f"{p}d1", "d2": f"{p}d2", "d3": f"{p}d3", **ck,
            "dout": f"{p}dout", "vdd": "vdd", "vss": SSN_VSS}, text))
        L.append(instance(f"xdrv{j}", "tx_driver", driver_nets(
            f"{p}dout", "tx_en", f"{p}pad", "sr", vddq="vddq_die", vdd="vddq_die", vss=SSN_VSS),
            text))
        L += [f"Cw_{p}{n} {p}{n} 0 {{cwire}}" for n in ("d0", "d1", "d2", "d3", "ck0", "ck90",
                                                         "ck180", "ck270", "dout", "pad")]
        L += [f"xch{j} {p}pad {p}c_a1 {p}c_a2 {p}d_dq {p}d_a1 {p}d_a2 channel",
              f"xdram{j} {p}d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40"]
        for nb in ("a1", "a2"):
            L += [f"x{p}{nb}c {p}c_{nb} nb_hi nb_hi vddq_nb 0 pod_end ron=40 rtt=40",
                  f"x{p}{nb}d {p}d_{nb} nb_hi nb_lo vddq_nb 0 pod_end ron=34 rtt=40"]
    L += ["* the neighbours rest high: driven at their controller ends, terminated at the DRAM's",
          "xl_nbhi nb_hi 0 bench_level level={vdd} rs=100",
          "xl_nblo nb_lo 0 bench_level level=0 rs=100"]
    waves = ["v(vddq_die)", "v(vss_die)"] + [f"v(s{j}_pad)" for j in range(N_SLICES)]
    L += [f".options {OPTIONS}", ".control", "set num_threads=1",
          "save " + " ".join(lane.saved(w) for w in waves),
          f"tran {lane.STEP:.3e} {T_STOP_SSN:.6e} 0 {max_step:.3e}", "rusage all",
          "linearize " + " ".join(waves), "set wr_singlescale", "set wr_vecnames",
          f"wrdata ssn_s{setting}.dat " + " ".join(waves), "quit", ".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# the command

FIGURES = ["write_errors", "write_bits", "monotonic", "edge_ratio", "impedance_error_pct",
           "ssn_reduction_pct"]


def deck_run(c: Corner, name: str, text: str) -> tuple[str, float]:
    """Write the deck text as NAME.sp in the point's folder NAME (a folder a run, so that runs side
    by side share none) and run it there: (its log, its ngspice process's CPU seconds)."""
    d = c.run_dir / name
    d.mkdir(parents=True, exist_ok=True)
    dk = d / f"{name}.sp"
    dk.write_text(text)
    return ngspice.run_timed(dk, d / f"{name}.log")


def write_run(c: Corner, pu: int, pd: int, s: int):
    """Step 2a's block run and fit at setting s (meas.blocks.write, in char/write_sS)."""
    return write_block.measure(c, pu, pd, slew=s)


def burst_run(c: Corner, pu: int, pd: int, s: int, max_step: float) -> tuple[str, float]:
    """Step 2b's run at setting s: its deck needs the codes only, not step 2a's fit."""
    return deck_run(c, f"burst_s{s}", deck_burst(c, pu, pd, s, max_step))


def ssn_run(c: Corner, pu: int, pd: int, s: int, max_step: float) -> tuple[str, float]:
    return deck_run(c, f"ssn_s{s}", ssn_deck(c, pu, pd, s, max_step))


def impedance_run(c: Corner, pu: int, pd: int) -> tuple[str, float]:
    return deck_run(c, "impedance", impedance_deck(c, pu, pd))


def point_jobs(c: Corner, pu: int, pd: int, max_step: float) -> list[tuple[str, object, tuple]]:
    """The point's runs after the ZQ codes, none of which needs another's result, as (name,
    call, arguments) in the order they are submitted to the pool: the longest first (the SSN runs,
    then the write block runs, then the bursts, then the impedance deck), so that a pool of 4
    ends them soonest."""
    jobs = [(f"ssn_s{s}", ssn_run, (c, pu, pd, s, max_step)) for s in SSN_SETTINGS]
    jobs += [(f"write_s{s}", write_run, (c, pu, pd, s)) for s in SETTINGS]
    jobs += [(f"burst_s{s}", burst_run, (c, pu, pd, s, max_step)) for s in SETTINGS]
    jobs += [("impedance", impedance_run, (c, pu, pd))]
    return jobs


def run(c: Corner, max_step: float, workers: int = run_pool.WORKERS) -> dict:
    """Steps 1 to 4 of the module's docstring at the corner c; every figure, and details. After
    the ZQ codes, the runs of steps 2 to 4 go side by side in a pool of `workers` threads
    (point_jobs); their results are taken and measured in the one-by-one order (each setting's
    write run and burst, the impedance deck, the SSN runs), so that every figure, every printed
    line and every file is that of the runs one after the other. A failed run raises
    meas.pool.JobError naming it (the first failed in that order)."""
    rtl = c.root / "ip/rtl/zq_cal.sv"
    char = zq_char.characterise(c.header, c.netlist, c.run_dir / "zq", c.vdd, root=c.root)
    fsm = run_fsm(char.model, c.run_dir / "fsm", rtl)
    if fsm.fail:
        raise BenchError(f"the ZQ state machine flagged a failure ({fsm.fail_why})")
    pu, pd = fsm.pu, fsm.pd
    print(f"detail: ZQ state machine (Icarus) on the ZQ model: codes pu {pu}, pd {pd}, tpu {pu}",
          flush=True)
    with run_pool.Pool(workers) as p:
        jobs = {name: p.submit(name, fn, *args) for name, fn, args in point_jobs(c, pu, pd, max_step)}
        order = ([n for s in SETTINGS for n in (f"write_s{s}", f"burst_s{s}")] + ["impedance"]
                 + [f"ssn_s{s}" for s in SSN_SETTINGS])
        done = dict(zip(order, p.gather([jobs[n] for n in order])))
    bursts: dict[int, BurstResult] = {}
    # CPU seconds by run: each ngspice process's own (user + system; meas.ngspice.run_timed), not
    # ngspice's printed analysis time, a clock that counts the time a run waits for a core beside
    # the pool's other runs
    cpu = {"zq": sum(char.cpu_process_s.values())}
    for s in SETTINGS:
        edges, cost = done[f"write_s{s}"]
        cpu[f"write_s{s}"] = cost.cpu_s
        m_eye = write_eye_quiet(edges)
        sampler = write_sampler(m_eye, c.vdd)
        _, cpu[f"burst_s{s}"] = done[f"burst_s{s}"]
        wf = ngspice.read_wrdata(c.run_dir / f"burst_s{s}" / f"burst_s{s}.dat", t_end=T_STOP_BURST,
                                 step=lane.STEP)
        bursts[s] = measure_burst(wf, c.vdd, s, pu, pd, sampler, m_eye, edges.fit_rms)
        r = bursts[s]
        print(f"detail: setting {s}: write errors {r.errors} of {r.bits} (sampler at "
              f"{r.phase_ps:.1f} ps, VrefDQ code {r.vrefdq_code}, from the model's write eye "
              f"{r.model_eye_height_mv:.1f} mV x {r.model_eye_width_ui:.3f} UI); pad 20-80 % rise "
              f"{r.rise_ps:.2f} ps ({r.rise_edges} edges), fall {r.fall_ps:.2f} ps "
              f"({r.fall_edges}); pad skew {r.pad_skew_ps:.2f} ps; dead time rise "
              f"{r.dead_rise_ps:.1f} ps, fall {r.dead_fall_ps:.1f} ps, overlap "
              f"{r.overlap_ps:.1f} ps; the burst's own write eye (not used) {r.own_eye_height_mv:.1f} "
              f"mV x {r.own_eye_width_ui:.3f} UI about {r.own_centre_ps:.1f} ps", flush=True)
    text, cpu["impedance"] = done["impedance"]
    z = impedances(text)
    z_err, z_worst = impedance_error_pct(z)
    droops, bounce = {}, {}
    for s in SSN_SETTINGS:
        _, cpu[f"ssn_s{s}"] = done[f"ssn_s{s}"]
        wf = ngspice.read_wrdata(c.run_dir / f"ssn_s{s}" / f"ssn_s{s}.dat", t_end=T_STOP_SSN,
                                 step=lane.STEP)
        droops[s] = ssn_droop(wf.t, wf["v(vddq_die)"] - wf["v(vss_die)"], T_SSN0, T_SSN_REF,
                              T_STOP_SSN)
        bounce[s] = (ssn_droop(wf.t, -wf["v(vss_die)"], T_SSN0, T_SSN_REF, T_STOP_SSN)[0],
                     ssn_droop(wf.t, wf["v(vddq_die)"], T_SSN0, T_SSN_REF, T_STOP_SSN)[0])
        print(f"detail: SSN at setting {s}: peak droop of VDDQ less VSS {droops[s][0] * 1e3:.2f} mV "
              f"below {droops[s][1] * 1e3:.2f} mV at {droops[s][2] * 1e9:.3f} ns; VSS's largest "
              f"rise against ground {bounce[s][0] * 1e3:.1f} mV, VDDQ's largest drop "
              f"{bounce[s][1] * 1e3:.1f} mV", flush=True)
    rise = {s: b.rise_ps for s, b in bursts.items()}
    fall = {s: b.fall_ps for s, b in bursts.items()}
    fig = {
        "write_errors": sum(b.errors for b in bursts.values()),
        "write_bits": sum(b.bits for b in bursts.values()),
        "monotonic": monotonic(rise, fall),
        "edge_ratio": edge_ratio(rise, fall),
        "impedance_error_pct": z_err,
        "ssn_reduction_pct": ssn_reduction_pct(droops[3][0], droops[0][0]),
    }
    return {"codes": {"pu": pu, "pd": pd, "tpu": pu}, "figures": fig,
            "bursts": {s: asdict(b) for s, b in bursts.items()}, "impedance_ohm": z,
            "impedance_worst": z_worst,
            "ssn": {s: {"droop_mv": d * 1e3, "reference_mv": ref * 1e3, "at_ns": at * 1e9,
                        "vss_rise_mv": bounce[s][0] * 1e3, "vddq_drop_mv": bounce[s][1] * 1e3}
                    for s, (d, ref, at) in droops.items()},
            "cpu_s": cpu}


def figure_lines(res: dict) -> list[str]:
    """`name = value` lines: the rows' figures, then each setting's."""
    out = []
    for k in FIGURES:
        v = res["figures"][k]
        out.append(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    for s in SETTINGS:
        b = res["bursts"][s]
        for k in ("errors", "rise_ps", "fall_ps", "pad_skew_ps", "dead_rise_ps", "dead_fall_ps",
                  "overlap_ps", "mask_margin_mv", "mask_margin_ui"):
            name = "write_errors" if k == "errors" else k
            out.append(f"{name}_s{s} = {b[k]:.6g}")
        for k in ("z_pu_ohm", "z_pd_ohm"):
            out.append(f"{k}_s{s} = {res['impedance_ohm'][f'{k}_s{s}']:.6g}")
    for s in SSN_SETTINGS:
        out.append(f"ssn_droop_mv_s{s} = {res['ssn'][s]['droop_mv']:.6g}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--max-step-ps", type=float, default=MAX_STEP * 1e12,
                    help="largest internal time step of the burst and SSN transients, ps "
                    "(output stays on 1 ps)")
    args = ap.parse_args(argv)
    if not 1.0 <= args.max_step_ps <= 2.0:
        print(f"slew: --max-step-ps {args.max_step_ps} is outside 1..2 ps", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as exc:
        print(f"slew: environment variable {exc} is not set (run through signoff)", file=sys.stderr)
        return 2
    for f in [header, netlist, root / "ip/rtl/zq_cal.sv", root / "bench/models/sources.sp"]:
        if not f.is_file():
            print(f"slew: missing input file {f}", file=sys.stderr)
            return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    c = characterise.Corner(name=corner, vdd=vdd, header=header, netlist=netlist,
                            run_dir=run_dir, root=root)
    try:
        res = run(c, args.max_step_ps * 1e-12)
    except (ngspice.SimulationError, CharacterisationError, FsmError, BenchError,
            ValueError, run_pool.JobError) as exc:
        print(f"slew: FAILED: {exc}", file=sys.stderr)
        return 1
    res["max_step_ps"] = args.max_step_ps
    res["cpu_s_point"] = ngspice.cpu_seconds()
    (run_dir / "slew.json").write_text(json.dumps(res, indent=1))
    for line in figure_lines(res):
        print(line)
    print(f"detail: impedance worst {res['impedance_worst']}; CPU s by run (each ngspice process's) "
          + ", ".join(f"{k} {v:.1f}" for k, v in res["cpu_s"].items()))
    print(ngspice.point_cost_lines("this command and every simulation it ran", res["cpu_s_point"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
