"""The write run: tx_mux4 + tx_driver (tx_en = 1, codes pu/pd) through the channel into the DRAM's
termination (pod_end, 40 ohm): from rest at 1 (supplies ramped from 0, the first bit window at
WRITE_T_START = 1.0 ns), 2 ones, the 127 bits of PRBS7 of a seed of its own (0x35, not the lane's),
16 ones; v(d_dq). The rising and falling edge responses are the least-squares fit of the
superposition to this record (meas.blocks.edges.fit_edge_pair). With a slew setting (the slew
bench's runs, bench/slew.py), the driver's slew code sr1 sr0 comes from bench_level sources at
that setting and the run has a folder of its own (char/write_sS); without one the deck is the
bring-up's.

The run's length: 145 bits from 1.0 ns and 2 UI more, 19.375 ns (it was 8 ones, the same 127 bits
and 16 ones from 2.0 ns, 21.125 ns, until the cut described in "The write block runs: cost and
trials", section The cut). Every time point costs alike (the largest step, WRITE_T_MAX, sets the
step everywhere), so the run's cost follows its length. What each part is for, from that page's
section Trials (the schematic's block runs, fitted here, and the model's write eye on them): the
whole PRBS7 period gives the fit every bit history of the lane's burst, which the superposition
does not follow exactly at the slow slew settings (a fit residual of 5.5 mV rms at setting 0 at tt,
9.7 mV at ss), so the fit depends on which histories it sees: the pure step pair (one falling and
one rising edge, 28 UI apart) gave a write eye 9 % higher at setting 0 at tt, the first 79 bits
1.5 % narrower there, the first 111 bits 1.3 % narrower at setting 0 at ss; the 16 ones after the
last bit pin the late taps of the last edges (8 fewer moved the model's write eye by 1.3 % at
setting 0 at tt). The ones before the PRBS bits and the rest before them only give the line's
resting level: at bit 0's window the DRAM pin lies within 2 mV of its final level (at tt), and 2
ones with 1.0 ns of rest for 8 ones with 2.0 ns held the model's write eye within 0.31 %, the
sampler's phase within 0.05 ps and the VrefDQ code at every slew setting at tt, ss and ff and at ss
with every wire load doubled, for 0.94 of the run's Newton iterations (the points and figures are
that page's).

The fitting bits and the bits they are compared on: the model's write eye is taken on the lane's
burst (PRBS7 of seed 0x7F, model.timing.SEED_WRITE) and the slew bench judges its own simulated
burst of those bits; this fit is made on another record, the same 127-bit PRBS7 cycle started 81
bits into the lane's (seed 0x35), so the model is never fitted on the waveform it is compared with.
"""
from __future__ import annotations

from model import prbs
from meas.blocks.common import (KLU, N_TAIL, N_TAPS, UI, control, Corner, head, instance, levels,
                                models, netlist_text, quiet_neighbours, run_block, RunCost,
                                supplies, tx_driver_file)
from meas.blocks.edges import fit_edge_pair
from model import timing as lane
from model.params import EdgePair


FIT_SEED_WRITE = 0x35   # PRBS7 seed of the fitting pattern: not the lane's seeds, so that the model
                        # is never fitted on the pattern it is compared on (the read run's: 0x4B)
WRITE_T_MAX = 2e-12     # s, largest time step of the write run (its output still on the STEP
                        # grid); against 1.5 ps the model's write eye moved by under 1 % at tt, ss
                        # and ff (docs/cost-bringup.md)
WRITE_T_START = 1.0e-9  # s, first bit window of the write run (the blocks' T_START is 2.0 ns): the
                        # supplies ramp over model.timing.T_RAMP and the clocks start one clock
                        # period before it
WRITE_ONES_FIRST = 2          # ones before the PRBS bits
WRITE_PRBS_BITS = prbs.PERIOD   # bits of PRBS7 from FIT_SEED_WRITE: its whole period
WRITE_BITS = ([1] * WRITE_ONES_FIRST + prbs.prbs7(WRITE_PRBS_BITS, FIT_SEED_WRITE)
              + [1] * N_TAIL)
WRITE_T_STOP = WRITE_T_START + (len(WRITE_BITS) + 2) * UI


def slew_bits(setting: int) -> list[int]:
    """[sr0, sr1] of a slew setting 0..3 (sr0 the LSB; 3, both at vdd, the fastest)."""
    if not (isinstance(setting, int) and 0 <= setting <= 3):
        raise ValueError(f"slew setting {setting!r} is not one of 0..3")
    return [setting & 1, (setting >> 1) & 1]


def deck_write(c: Corner, pu: int, pd: int, slew: int | None = None) -> str:
    text = netlist_text(c)
    L = head(c, f"write path: tx_mux4 + tx_driver (pu {pu}, pd {pd}) through the channel into "
             "the DRAM's 40 ohm termination", tx_driver_file(c) + models(c))
    L += supplies(["vdd", "vddq", "vddq_dram", "vddq_nb"])
    L.append(instance("xmux", "tx_mux4", {"d0": "d0", "d1": "d1", "d2": "d2", "d3": "d3",
                                          "ck0": "ck0", "ck90": "ck90", "ck180": "ck180",
                                          "ck270": "ck270", "dout": "dout", "vdd": "vdd",
                                          "vss": "0"}, text))
    nets = {"din": "dout", "tx_en": "tx_en", "pad": "pad", "vddq": "vddq", "vdd": "vdd", "vss": "0"}
    nets.update({f"pu{k}": f"pu{k}" for k in range(6)})
    nets.update({f"pd{k}": f"pd{k}" for k in range(6)})
    nets.update({f"tpu{k}": f"pu{k}" for k in range(6)})
    if slew is None:
        nets.update({"sr0": "vdd", "sr1": "vdd"})   # the slew code at 3, the lane's (the fastest)
    else:
        nets.update({f"sr{k}": f"sr{k}" for k in range(2)})
    L.append(instance("xdrv", "tx_driver", nets, text))
    if slew is not None:
        L += [f"xl_sr{k} sr{k} 0 bench_level level={{vdd*{b}}}" for k, b in enumerate(slew_bits(slew))]
        L += [f"Cw_sr{k} sr{k} 0 {{cwire}}" for k in range(2)]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["d0", "d1", "d2", "d3", "ck0", "ck90", "ck180",
                                               "ck270", "dout", "tx_en", "pad"]
          + [f"pu{k}" for k in range(6)] + [f"pd{k}" for k in range(6)]]
    L += levels("pu", pu) + levels("pd", pd)
    L.append("xtxen tx_en 0 bench_level level={vdd} rs=100")
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        td = WRITE_T_START - lane.T_CK - lane.TR_CLK / 2 + k * UI
        L.append(f"x{name} {name} 0 bench_clk per={lane.T_CK:.6e} td={td:.6e} "
                 f"tr={lane.TR_CLK:.6e} rs=100")
    w = WRITE_BITS + [1] * ((-len(WRITE_BITS)) % 4)
    for k in range(4):
        times = [WRITE_T_START + n * lane.T_CK + k * UI - 2 * UI for n in range(len(w) // 4)]
        bits = [w[4 * n + k] for n in range(len(w) // 4)]
        L.append(f"Vd{k} d{k}_s 0 " + lane.bits_to_pwl(bits, times, 1, c.vdd, lane.TR_DATA))
        L.append(f"Rd{k} d{k}_s d{k} {lane.R_DATA:g}")
    L += ["xch pad c_a1 c_a2 d_dq d_a1 d_a2 channel",
          "xdram d_dq dram_data dram_drv vddq_dram 0 pod_end ron=34 rtt=40",
          "xl_dd dram_data 0 bench_level level={vdd} rs=100",
          "xl_dv dram_drv 0 bench_level level=0 rs=100"]
    L += quiet_neighbours(drive_controller=True)
    L += control(WRITE_T_STOP, ["v(d_dq)", "v(pad)"], "write.dat", t_max=WRITE_T_MAX,
                 options=KLU)
    return "\n".join(L)


def measure(c: Corner, pu: int, pd: int, slew: int | None = None) -> tuple[EdgePair, RunCost]:
    """The write path's edge pair at the driver's codes pu, pd (and slew setting, when given)."""
    name = "write" if slew is None else f"write_s{slew}"
    _, wf, cost = run_block(c, name, deck_write(c, pu, pd, slew), "write.dat", WRITE_T_STOP)
    return fit_edge_pair(wf.t, wf["v(d_dq)"], WRITE_T_START, WRITE_BITS, 1, N_TAPS), cost
