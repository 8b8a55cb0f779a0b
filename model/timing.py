"""The lane's timing and stimulus: bit times, edges, patterns and the PWL writer, shared by the lane
model (model/), the block characterisation (meas/) and the lane bench (bench/lane.py).

This module is the lowest of the project: it imports nothing of it, so that every import runs one
way (bench -> meas -> model -> this module; README, "Layout of the project"). The lane bench's deck
(bench/lane.py) is written on these times; the model's records and the block runs of the
characterisation use the same ones, so that model and transistors see one sequence.

Sequence (times at the bench's sources; UI = 125 ps, 8 Gb/s):
  0 - T_RAMP      every supply ramps from 0 to vdd (the lane starts powered down)
  T_CK0           ck0's first write window (write cycle 0); 8 preamble bits, then the write PRBS
                  from T_W_PRBS
  T_RX_EN         rx_en rises; T_TX_EN_FALL: tx_en falls (the turnaround); T_DRV_ON: the DRAM
                  ends start driving
  T_R0            the first read preamble bit leaves the DRAM; the read PRBS from T_R_PRBS
  T_STOP          the end of the lane's transient
"""
from __future__ import annotations

UI = 125e-12                 # s, 8 Gb/s
T_CK = 4 * UI                # s, quarter-rate clock period
T_CLK2 = 4 * UI              # s, the demux's word clock (the 4 GHz strobe divided by two)
STEP = 1e-12                 # s, the transient's tstep and the fixed step of the written waveforms
TR_DATA = 20e-12             # s, edge of the serialiser's data sources
R_DATA = 100.0               # ohm, their source impedance
TR_CLK = 20e-12              # s, clock edges (bench_clk)
TR_EN = 50e-12               # s, tx_en / rx_en / drv edges
T_RAMP = 200e-12             # s, supply ramp at power-up
T_CK0 = 1.0e-9               # s, start of ck0's first write window (cycle 0): 0.8 ns after the ramp
                             # (docs/cost.md, deck B against A: the write figures within 0.9 %)
T_RX_EN = 18.0e-9            # s, rx_en rises: one idle bit after the write burst's last bit
T_TX_EN_FALL = 18.3e-9       # s, tx_en falls
T_DRV_ON = 18.6e-9           # s, the DRAM ends start driving
T_R0 = 19.0e-9               # s, first read preamble bit leaves the DRAM (rx_en leads the read PRBS
                             # by 2 ns, for the preamp's and Vref's start)
T_STOP = 37.65e-9            # s, end of the run, T_R0 + 18.65 ns: past the read eye's delay search
                             # (T_R0 + 1 ns + 126 UI + MAX_DELAY = T_R0 + 18.25 ns) and, at tt, the
                             # demux's 37th word after rx_en (clk2 at about T_R0 + 18.54 ns), the
                             # words that the 39 ns run gave the alignment search (bench and model)

# Patterns: 8 preamble bits, then one period of PRBS7 (model.prbs, x^7 + x^6 + 1) from each seed
PREAMBLE = [1, 0, 1, 0, 1, 0, 1, 0]
N_PRBS = 2 ** 7 - 1          # bits, one period of PRBS7
SEED_WRITE = 0x7F
SEED_READ = 0x7F
SEED_NEIGHBOURS = {"a1": 0x25, "a2": 0x5B}       # own seed for each neighbour
SEED_NEIGHBOURS_READ = {"a1": 0x13, "a2": 0x6E}
MAX_NEIGHBOUR_OFFSET_UI = 1.0   # UI, the largest shift of the neighbours' bit times

T_W_PRBS = T_CK0 + len(PREAMBLE) * UI     # s, first PRBS write bit's window at the mux
T_R_PRBS = T_R0 + len(PREAMBLE) * UI      # s, first PRBS read bit leaves the DRAM

# Windows of the eye measurements, the same for the model and the transistors
MAX_DELAY = 1.5e-9           # s, delay search span of the eye measurements
MAX_ALIGN_BITS = 32          # bit offsets tried by the read word alignment
MIN_OPEN_V = 1e-3            # V, a write eye lower than this counts as closed for the sampler ...
MIN_OPEN_UI = 0.02           # UI, ... and so does one narrower than this (rounding dust is no eye)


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
    """PWL text of a bit stream: idle x vdd first, then bit k's level (0 or vdd) from times[k]."""
    return pwl(idle * vdd, [(t, b * vdd) for t, b in zip(times, bits)], edge)


def code_bits(code: int) -> list[int]:
    """The six bits of a static code, least significant first."""
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(6)]


def saved(wave: str) -> str:
    """ngspice's `save` name of a written vector: v(node) -> node, i(vsrc) -> vsrc#branch."""
    kind, name = wave[0], wave[2:-1]
    if wave[1] != "(" or wave[-1] != ")" or kind not in "vi":
        raise ValueError(f"not a v() or i() vector: {wave!r}")
    return name if kind == "v" else f"{name}#branch"
