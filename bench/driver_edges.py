"""tx_driver fed from tx_mux4 as in the lane: dead time, overlap, pad edges and the crowbar current at
the switches' rail terminals, on the nominal devices or over fixed mismatch seeds.

Deck (one a seed, written into $SIGNOFF_DIR): tx_mux4 driven as the slice drives it (d0..d3 from
PWL sources behind 100 ohm with 20 ps edges, each bit steady around its window; ck0..ck270 from
bench_clk, 2 GHz, 20 ps edges, 100 ohm, rising edges 125 ps apart, ck0's first at T_CK0), its dout
into din of tx_driver (tx_en = 1, codes pu and pd and the slew code (--slew, 3 the lane's) from
bench_level sources, tpu = 0), the pad into
40 ohm to VDDQ plus 200 fF (the far end's termination and the pad's load, as in the lane), {cwire}
on every net the bench ties to a cell's port. The serial stream is STREAM; its first cycle starts
from the sources' initial levels, so the edges of bits FIRST_BIT and on are measured.
Mismatch: with a seed, every device of tx_driver and of each of its twelve legs and three dummy legs
(xsu, xsd, xdd; each leg instance its own copy, so that each has its own draw) gets BSIM-CMG's delvtrand = sigma x z, sigma =
sigma_vt2 x sqrt(2 / nfin), z a standard normal from numpy's generator seeded by (seed, CRC-32 of
"instance.device"), as the offset bench draws them (bench/offset.py). The IP's files are never
touched. Seed 0 is the nominal netlist (no delvtrand).
Measures (measure(), from the written waveforms):
  the switches' thresholds: two one-fin devices at |Vds| = 50 mV whose gates ramp over the run, the
    gate drive at which |Id| = 100 nA x W/L = 352.5 nA (constant-current threshold; W = 70.5 nm,
    L = 20 nm); a leg's switch threshold is that plus its own main device's delvtrand;
  a block conducts while the strongest switch of its enabled legs is above its threshold
    (pull-up: vddq - gate of the leg's pmos; pull-down: gate of the leg's nmos);
  dead_rise_ps, dead_fall_ps: for each dout edge, the time that neither block conducts within its
    window (from 20 ps before its crossing to 20 ps before the next edge's, at most 4 UI), least
    over the rising and over the falling edges (the margin: the smallest dead time); overlap_ps:
    the longest time both conduct in any edge's window;
  pu_on_min_ps, pd_on_min_ps: the shortest time that the block an edge turns on conducts before
    the next edge turns it off (counted up to 40 ps after that edge): the pull-up's in a 1, the
    pull-down's in a 0;
  t_rise_ps, t_fall_ps: the pad's 20-80 % transition times (its low level and VDDQ), mean over
    the edges between two runs of at least two equal bits (transition_times);
  pad_rise_delay_ps, pad_fall_delay_ps: the window's opening (its clock phase's source crossing
    vdd/2) to the pad crossing the middle of its swing, mean over the rising and over the falling
    edges; pad_skew_ps their difference's magnitude; dout_pad_rise_ps, dout_pad_fall_ps from dout;
  crowbar_ma: the peak over the edges of min(I_pu, I_pd), I_pu the current from VDDQ into the
    pull-up switches (the channel currents of every pull-up leg's pmos and nmos at their vddq
    terminal), I_pd the current out of the pull-down switches to vss (likewise): the current that
    flows from VDDQ to ground through both blocks at once;
  sign guards: I_pd on a steady 0 must carry VDDQ / (40 ohm + about 40 ohm) (between 0.5 and 1.5
    times VDDQ / 80 ohm), and I_pu, which can only push current into a pad below VDDQ, must peak
    between 0.02 and 1.5 times VDDQ / 40 ohm and never read below -5 % of its peak, or the bench
    fails.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from bench import offset as offset_bench
from meas import ngspice

UI = 125e-12
T_CK0 = 200e-12           # s, ck0's source starts its first rising edge here (50 % 10 ps later)
TR = 20e-12
STREAM = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 1, 0, 1, 0, 1, 0, 0, 1, 0, 0]
FIRST_BIT = 4
SENSES = ("xsu", "xsd", "xdd")   # tx_driver's dummy legs: the lock's two senses and din_d's delay
SLEW_FAST = 3             # the slew code of the lane: the fastest
T_END = T_CK0 + len(STREAM) * UI   # s, the stream's end: edges after it are left out
T_STOP = T_END + 100e-12
T_STEP = 1e-12           # s, the transient's step
I_VT = 352.5e-9           # A, constant-current threshold of a one-fin device
W_BEFORE = 20e-12         # s, an edge's window starts this much before its dout crossing
W_MAX = 4 * UI            # s, and ends before the next edge, at most this long after it
W_OFF = 40e-12            # s, a block's on-time is counted up to this much after the next edge
LEGS = 6
N_SEEDS = 30
SEED0 = 1


class BenchError(RuntimeError):
    """The deck cannot be written or its output does not hold what the measures need."""


def bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(LEGS)]


def t_open(j: int) -> float:
    """The opening of window j: its clock phase's source crossing vdd/2."""
    return T_CK0 + TR / 2 + j * UI


# ---------------------------------------------------------------------------------------------
# netlist copies with mismatch

def subckt_block(text: str, name: str) -> list[str]:
    """The logical lines of .subckt name ... .ends (the offset bench's reader)."""
    try:
        return offset_bench.subckt_block(text, name)
    except offset_bench.NetlistError as exc:
        raise BenchError(str(exc)) from exc


# each device's standard normal draw, keyed by (seed, CRC-32 of "instance.device"): the offset
# bench's, so one seed draws the same z for a device in both benches
draw = offset_bench.draw


def _params(block: list[str], given: dict[str, float]) -> dict[str, float]:
    """The numeric parameters of a block: its header's params: defaults, then its .param lines,
    with `given` (an instance's own values) over the defaults."""
    env: dict[str, float] = {}
    head = block[0]
    if "params:" in head.lower():
        for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", head.split("params:", 1)[1]):
            env[k.lower()] = float(v)
    env.update({k.lower(): v for k, v in given.items()})
    for line in block:
        s = line.strip()
        if s.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", s[6:]):
                env[k.lower()] = _eval(v, env)
    return env


def _eval(expr: str, env: dict[str, float]) -> float:
    e = expr.strip().strip("{}")
    if not re.fullmatch(r"[\w.+\-*/(), ]+", e):
        raise BenchError(f"cannot evaluate {expr!r}")
    try:
        # arithmetic, and the two functions the cells use (max, floor: ngspice's own)
        return float(eval(e, {"__builtins__": {}}, {"max": max, "floor": math.floor, **env}))  # noqa: S307
    except Exception as exc:  # a name the block does not define
        raise BenchError(f"cannot evaluate {expr!r}: {exc}") from exc


def mismatched(block: list[str], new_name: str, inst: str, seed: int, sigma_vt2: float,
               given: dict[str, float], calls: dict[str, str] | None = None
               ) -> tuple[list[str], dict[str, float]]:
    """The block renamed, every N device with its delvtrand (nfin evaluated at the instance's own
    parameters), its subcircuit calls renamed by `calls` (instance -> new cell); and
    {device: delvtrand}."""
    env = _params(block, given)
    out, devs = [], {}
    for line in block:
        s = line.strip()
        low = s.lower()
        if re.match(r"^\.subckt\b", s, re.I):
            f = s.split()
            f[1] = new_name
            out.append(" ".join(f))
            continue
        if s[:1] in "Xx":
            f = s.split()
            if calls is None or f[0].lower() not in calls:
                raise BenchError(f"{block[0].split()[1]}: subcircuit call {f[0]} is not mapped")
            cell_at = [k for k, tok in enumerate(f) if "=" not in tok][-1]
            f[cell_at] = calls[f[0].lower()]
            out.append(" ".join(f))
            continue
        if s[:1] in "Nn":
            if "delvtrand" in low:
                raise BenchError(f"{s.split()[0]} already carries delvtrand")
            mf = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|[0-9.]+)", low)
            if not mf:
                raise BenchError(f"{s.split()[0]} has no nfin")
            fins = _eval(mf.group(1), env)
            if not fins > 0:
                raise BenchError(f"{s.split()[0]}: {fins} fins")
            name = s.split()[0].lower()
            dv = sigma_vt2 * math.sqrt(2.0 / fins) * draw(seed, f"{inst}.{name}")
            devs[name] = dv
            out.append(f"{s} delvtrand={dv:.6e}")
            continue
        out.append(line)
    if not devs:
        raise BenchError(f"{block[0].split()[1]} has no devices")
    return out, devs


def leg_weights(driver: list[str]) -> dict[str, tuple[str, float]]:
    """instance -> (leg cell, w) of every leg call in tx_driver."""
    out = {}
    for line in driver:
        f = line.split()
        if f and f[0][:1] in "Xx":
            cell = [t for t in f if "=" not in t][-1].lower()
            m = re.search(r"\bw\s*=\s*([0-9.]+)", line)
            if cell not in ("tx_leg_pu", "tx_leg_pd") or not m:
                raise BenchError(f"tx_driver: unexpected call {line.strip()}")
            out[f[0].lower()] = (cell, float(m.group(1)))
    legs = sorted([f"xpu{k}" for k in range(LEGS)] + [f"xpd{k}" for k in range(LEGS)])
    if sorted(k for k in out if k not in SENSES) != legs or not set(SENSES) <= set(out):
        raise BenchError(f"tx_driver's legs are {sorted(out)}, not the twelve legs and the dummies "
                         f"{', '.join(SENSES)}")
    return out


def mismatch_cells(driver_text: str, netlist_text: str, seed: int, sigma_vt2: float
                   ) -> tuple[str, dict[str, dict[str, float]]]:
    """tx_driver_mm and its fifteen leg copies (twelve legs, three dummies) with delvtrand;
    {instance: {device: delvtrand}}."""
    drv = subckt_block(driver_text, "tx_driver")
    legs = leg_weights(drv)
    parts = [f"* tx_driver and its legs, mismatch seed {seed}: every device with delvtrand = "
             f"{sigma_vt2 * 1e3:g} mV x sqrt(2 / nfin) x z (written by bench/driver_edges.py)"]
    devs: dict[str, dict[str, float]] = {}
    calls = {}
    for inst, (cell, w) in sorted(legs.items()):
        new = f"{cell}_mm_{inst}"
        lines, d = mismatched(subckt_block(netlist_text, cell), new, f"xdrv.{inst}", seed,
                              sigma_vt2, {"w": w})
        parts += lines + [""]
        devs[inst] = d
        calls[inst] = new
    lines, d = mismatched(drv, "tx_driver_mm", "xdrv", seed, sigma_vt2, {}, calls)
    parts += lines + [""]
    devs["xdrv"] = d
    return "\n".join(parts) + "\n", devs


# ---------------------------------------------------------------------------------------------
# the deck

def data_pwl(k: int) -> str:
    """d_k: bit k first, then bit 4c + k from 250 ps after window 4(c-1) + k opens."""
    pts = [(0.0, STREAM[k])]
    c = 1
    while 4 * c + k < len(STREAM):
        t = T_CK0 + (4 * (c - 1) + k) * UI + 250e-12
        pts += [(t, STREAM[4 * (c - 1) + k]), (t + TR, STREAM[4 * c + k])]
        c += 1
    return " ".join(f"{t:.4e} {{{b}*vdd}}" for t, b in pts)


def saves() -> list[str]:
    v = ["v(dout)", "v(pad)", "v(vddq)", "v(gvn)", "v(gvp)", "i(vdn)", "i(vdp)", "i(vddq)"]
    for k in range(LEGS):
        v += [f"v(xdrv.gpb{k})", f"v(xdrv.on{k})",
              f"@n.xdrv.xpu{k}.nsp[ids]", f"@n.xdrv.xpu{k}.nsn[ids]",
              f"@n.xdrv.xpd{k}.nsn[ids]", f"@n.xdrv.xpd{k}.nsp[ids]",
              f"@r.xdrv.xpu{k}.r1[i]", f"@r.xdrv.xpd{k}.r1[i]"]
    return v


def deck(header: Path, netlist: Path, parents: list[Path], sources: Path, cells: Path | None,
         pu: int, pd: int, out: str, slew: int = SLEW_FAST) -> str:
    cell = "tx_driver_mm" if cells is not None else "tx_driver"
    L = ["* driver edges: tx_mux4 into tx_driver into 40 ohm to VDDQ plus 200 fF (bench/driver_edges.py)",
         f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
         *([f".include {cells}"] if cells is not None else []), f".include {sources}", "",
         "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}",
         "xlo lo 0 bench_level level=0", "xhi hi 0 bench_level level={vdd}"]
    if not 0 <= slew <= 3:
        raise ValueError(f"slew code {slew} is not a 2-bit code")
    for name, code in (("pu", pu), ("pd", pd), ("sr", slew)):
        for k, b in enumerate(bits(code)[:2] if name == "sr" else bits(code)):
            L.append(f"x{name}{k} {name}{k} 0 bench_level level={{{b}*vdd}}")
    for k in range(4):
        L += [f"vd{k} d{k}_s 0 pwl({data_pwl(k)})", f"rd{k} d{k}_s d{k} 100", f"Cw_d{k} d{k} 0 {{cwire}}"]
    for k, ph in enumerate(("ck0", "ck90", "ck180", "ck270")):
        L += [f"x{ph} {ph} 0 bench_clk td={(T_CK0 + k * UI) * 1e12:.1f}p", f"Cw_{ph} {ph} 0 {{cwire}}"]
    L += ["xmux d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd 0 tx_mux4", "Cw_dout dout 0 {cwire}",
          f"xdrv dout hi {' '.join(f'pu{k}' for k in range(6))} {' '.join(f'pd{k}' for k in range(6))}"
          f" lo lo lo lo lo lo sr0 sr1 pad vddq vdd 0 {cell}",
          "Cw_pad pad 0 {cwire}", "rterm pad vtt 40", "vtt vtt 0 {vdd}", "cpad pad 0 200f",
          "* threshold devices (one fin each), gates ramped over the run, drain 50 mV off the source",
          f"vgn gvn 0 pwl(0 0 {T_STOP:.4e} {{vdd}})", "vdn dvn 0 0.05",
          "Nvt_n dvn gvn 0 0 nmos_lvt nfin=1" + ngspice.junction(1),
          f"vgp gvp 0 pwl(0 {{vdd}} {T_STOP:.4e} 0)", "vdp dvp 0 {vdd-0.05}",
          "Nvt_p dvp gvp vdd vdd pmos_lvt nfin=1" + ngspice.junction(1),
          "", ".control", "set num_threads=1", "save " + " ".join(saves()),
          f"tran {T_STEP * 1e12:g}p {T_STOP:.4e}", "rusage all",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"wrdata {out} " + " ".join(saves()),
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


# ---------------------------------------------------------------------------------------------
# measures

@dataclass
class EdgeResult:
    vth_n_mv: float
    vth_p_mv: float
    dead_rise_ps: float
    dead_fall_ps: float
    dead_ps: float
    overlap_ps: float
    pad_rise_delay_ps: float
    pad_fall_delay_ps: float
    pad_skew_ps: float
    t_rise_ps: float
    t_fall_ps: float
    dout_pad_rise_ps: float
    dout_pad_fall_ps: float
    crowbar_ma: float
    pu_on_min_ps: float
    pd_on_min_ps: float
    ipd_low_ma: float
    ipu_peak_ma: float
    ipu_min_ma: float
    edges: int


def threshold(vg: np.ndarray, i_d: np.ndarray) -> float:
    """The gate level at which |i_d| first reaches I_VT (interpolated)."""
    a = np.abs(i_d)
    k = np.nonzero(a >= I_VT)[0]
    if k.size == 0 or k[0] == 0:
        raise BenchError("threshold device never crosses its threshold current")
    k = k[0]
    return float(vg[k - 1] + (I_VT - a[k - 1]) * (vg[k] - vg[k - 1]) / (a[k] - a[k - 1]))


def crossings(t: np.ndarray, v: np.ndarray, level: float, after: float, before: float = math.inf
              ) -> tuple[list[float], list[float]]:
    """Times of rising and falling crossings of level between `after` and `before` (linear
    interpolation)."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    rise, fall = [], []
    for i in idx:
        tc = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
        if not after <= tc < before:
            continue
        (rise if s[i + 1] > s[i] else fall).append(float(tc))
    return rise, fall


def integ(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    m = (t >= a) & (t <= b)
    if m.sum() < 2:
        raise BenchError(f"no samples between {a:.4g} and {b:.4g} s")
    return float(np.trapezoid(y[m].astype(float), t[m]))


def block_currents(wf: ngspice.Waveforms) -> tuple[np.ndarray, np.ndarray]:
    """I_pu: from VDDQ into the pull-up switches; I_pd: out of the pull-down switches to vss.
    ids is the channel current from drain to source: a pull-up switch has its source on vddq
    (I from VDDQ = -ids), a pull-down switch its source on vss (I to vss = +ids)."""
    i_pu = -sum(wf[f"@n.xdrv.xpu{k}.nsp[ids]"] + wf[f"@n.xdrv.xpu{k}.nsn[ids]"] for k in range(LEGS))
    i_pd = sum(wf[f"@n.xdrv.xpd{k}.nsn[ids]"] + wf[f"@n.xdrv.xpd{k}.nsp[ids]"] for k in range(LEGS))
    return i_pu, i_pd


def crowbar(i_pu: np.ndarray, i_pd: np.ndarray) -> np.ndarray:
    """The current through both blocks at once: min(I_pu, I_pd), and 0 where either is negative."""
    return np.maximum(np.minimum(i_pu, i_pd), 0.0)


def measure(wf: ngspice.Waveforms, vdd: float, pu: int, pd: int,
            dv: dict[str, dict[str, float]] | None = None) -> EdgeResult:
    t = wf.t
    vq = float(wf["v(vddq)"][0])
    vthn = threshold(wf["v(gvn)"], wf["i(vdn)"])
    vthp = vq - threshold(wf["v(gvp)"], wf["i(vdp)"])
    dv = dv or {}
    upk, dnk = bits(pu), bits(pd)
    if not any(upk) or not any(dnk):
        raise BenchError("a block with no leg enabled has no edges to time")
    gpu = np.full(t.shape, -1.0)
    gpd = np.full(t.shape, -1.0)
    for k in range(LEGS):
        if upk[k]:
            d = vq - wf[f"v(xdrv.gpb{k})"] - (vthp + dv.get(f"xpu{k}", {}).get("nsp", 0.0))
            gpu = np.maximum(gpu, d)
        if dnk[k]:
            d = wf[f"v(xdrv.on{k})"] - (vthn + dv.get(f"xpd{k}", {}).get("nsn", 0.0))
            gpd = np.maximum(gpd, d)
    pu_on, pd_on = gpu > 0, gpd > 0
    dead = (~pu_on) & (~pd_on)
    both = pu_on & pd_on
    t_first = t_open(FIRST_BIT) - 5e-12
    d_rise, d_fall = crossings(t, wf["v(dout)"], vdd / 2, t_first, T_END)
    want_r = sum(1 for j in range(FIRST_BIT, len(STREAM)) if STREAM[j] and not STREAM[j - 1])
    want_f = sum(1 for j in range(FIRST_BIT, len(STREAM)) if not STREAM[j] and STREAM[j - 1])
    if len(d_rise) != want_r or len(d_fall) != want_f:
        raise BenchError(f"dout has {len(d_rise)} rising and {len(d_fall)} falling edges, the stream "
                         f"{want_r} and {want_f}: a bit was lost")
    i_pu, i_pd = block_currents(wf)
    cb = crowbar(i_pu, i_pd)
    deads = {"r": [], "f": []}
    on_time = {"r": [], "f": []}
    ovl = 0.0
    cbmax = 0.0
    edges = sorted([(te, "r") for te in d_rise] + [(te, "f") for te in d_fall])
    for n, (te, kind) in enumerate(edges):
        # the edge's window: from just before it to just before the next edge (the bit or run
        # that follows), at most W_MAX
        nxt = edges[n + 1][0] if n + 1 < len(edges) else te + W_MAX
        a, b = te - W_BEFORE, min(nxt - W_BEFORE, te + W_MAX)
        deads[kind].append(integ(t, dead, a, b))
        # the time the block that this edge turns on conducts before the next edge turns it off
        on_time[kind].append(integ(t, pu_on if kind == "r" else pd_on, a, min(nxt + W_OFF, T_STOP)))
        ovl = max(ovl, integ(t, both, a, b))
        m = (t >= a) & (t <= b)
        cbmax = max(cbmax, float(cb[m].max()))
    # the pad: its low level on the longest run of zeros, the middle of its swing
    j0 = _longest_zero_run(STREAM)
    tl = t_open(j0) + 2.5 * UI
    vol = float(np.interp(tl, t, wf["v(pad)"]))
    ipd_low = float(np.interp(tl, t, i_pd))
    v50 = (vq + vol) / 2
    p_rise, p_fall = crossings(t, wf["v(pad)"], v50, t_first, T_END + 60e-12)
    if len(p_rise) != want_r or len(p_fall) != want_f:
        raise BenchError(f"the pad has {len(p_rise)} rising and {len(p_fall)} falling edges, the "
                         f"stream {want_r} and {want_f}")
    opens_r = [t_open(j) for j in range(FIRST_BIT, len(STREAM)) if STREAM[j] and not STREAM[j - 1]]
    opens_f = [t_open(j) for j in range(FIRST_BIT, len(STREAM)) if not STREAM[j] and STREAM[j - 1]]
    pr = float(np.mean(np.array(p_rise) - np.array(opens_r)))
    pf = float(np.mean(np.array(p_fall) - np.array(opens_f)))
    dr = float(np.mean(np.array(p_rise) - np.array(d_rise)))
    dfl = float(np.mean(np.array(p_fall) - np.array(d_fall)))
    # sign guards
    i_expect = vq / 80.0
    if not 0.5 * i_expect < ipd_low < 1.5 * i_expect:
        raise BenchError(f"I_pd on a steady 0 is {ipd_low * 1e3:.4g} mA, against about "
                         f"{i_expect * 1e3:.4g} mA: a sign or a device name is wrong")
    # the pull-up's direction: it can only push current into the pad (pad below VDDQ), so I_pu
    # never reads negative beyond 5 % of its peak, and its peak is a fraction of VDDQ / 40 ohm
    pk, lo = float(i_pu.max()), float(i_pu.min())
    if not (0.02 * vq / 40.0 < pk < 1.5 * vq / 40.0 and lo > -0.05 * pk):
        raise BenchError(f"I_pu runs from {lo * 1e3:.4g} to {pk * 1e3:.4g} mA: a sign or a device "
                         "name is wrong")
    # the pad's 20-80 % transition times, on the edges between two runs of at least two equal bits
    # (so that the pad starts from and reaches its levels)
    er = [j for j in range(FIRST_BIT, len(STREAM)) if STREAM[j] and not STREAM[j - 1]]
    ef = [j for j in range(FIRST_BIT, len(STREAM)) if not STREAM[j] and STREAM[j - 1]]
    tr = transition_times(t, wf["v(pad)"], vol, vq, [p for p, j in zip(p_rise, er) if settled(j)], True)
    tf = transition_times(t, wf["v(pad)"], vol, vq, [p for p, j in zip(p_fall, ef) if settled(j)], False)
    dmr, dmf = min(deads["r"]), min(deads["f"])
    return EdgeResult(
        vth_n_mv=vthn * 1e3, vth_p_mv=vthp * 1e3, dead_rise_ps=dmr * 1e12, dead_fall_ps=dmf * 1e12,
        dead_ps=min(dmr, dmf) * 1e12, overlap_ps=ovl * 1e12, pad_rise_delay_ps=pr * 1e12,
        pad_fall_delay_ps=pf * 1e12, pad_skew_ps=abs(pr - pf) * 1e12,
        t_rise_ps=tr * 1e12, t_fall_ps=tf * 1e12, dout_pad_rise_ps=dr * 1e12,
        dout_pad_fall_ps=dfl * 1e12, crowbar_ma=cbmax * 1e3,
        pu_on_min_ps=min(on_time['r']) * 1e12, pd_on_min_ps=min(on_time['f']) * 1e12, ipd_low_ma=ipd_low * 1e3,
        ipu_peak_ma=pk * 1e3, ipu_min_ma=lo * 1e3, edges=len(d_rise) + len(d_fall))


def settled(j: int) -> bool:
    """The edge into bit j of STREAM has two equal bits before it and two after it."""
    return (j >= 2 and j + 1 < len(STREAM) and STREAM[j - 2] == STREAM[j - 1]
            and STREAM[j] == STREAM[j + 1])


def transition_times(t: np.ndarray, v: np.ndarray, lo: float, hi: float, mids: list[float],
                     rising: bool, half: float = UI) -> float:
    """Mean 20-80 % time of the edges whose middle crossings are `mids`: for each, the last
    crossing of the 20 % level (rising; the 80 % level falling) before the middle and the first
    crossing of the other level after it, each within `half` of the middle."""
    if not mids:
        raise BenchError("no edge follows two equal bits")
    if not hi > lo:
        raise BenchError(f"the pad's swing is {lo:.4g} to {hi:.4g} V")
    l20, l80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    first, second = (l20, l80) if rising else (l80, l20)
    out = []
    for m in mids:
        r1, f1 = crossings(t, v, first, m - half, m)
        r2, f2 = crossings(t, v, second, m, m + half)
        a, b = (r1, r2) if rising else (f1, f2)
        if not a or not b:
            raise BenchError(f"the pad's edge at {m * 1e12:.1f} ps does not cross 20 and 80 % "
                             f"within {half * 1e12:.0f} ps of its middle")
        out.append(b[0] - a[-1])
    return float(np.mean(out))


def _longest_zero_run(s: list[int]) -> int:
    best, start, run = 0, 0, 0
    for j in range(FIRST_BIT, len(s)):
        run = run + 1 if s[j] == 0 else 0
        if run > best:
            best, start = run, j - run + 1
    if best < 3:
        raise BenchError("the stream holds no run of three zeros for the low level")
    return start


# ---------------------------------------------------------------------------------------------
# the command

def parents(root: Path, netlist_text: str) -> list[Path]:
    txd = root / "ip/spice/tx_driver.sp"
    if ".subckt tx_driver " in netlist_text.lower():
        return []
    if not txd.is_file():
        raise BenchError(f"missing {txd}")
    return [txd]


def run_seed(seed: int, header: Path, netlist: Path, root: Path, run_dir: Path, vdd: float,
             sigma: float, pu: int, pd: int, slew: int = SLEW_FAST) -> tuple[EdgeResult, float]:
    ntext = netlist.read_text()
    par = parents(root, ntext)
    cells = None
    dv = None
    if seed:
        drv_text = (par[0] if par else netlist).read_text()
        text, dv = mismatch_cells(drv_text, ntext, seed, sigma)
        cells = run_dir / f"driver_mm_s{seed:02d}.spice"
        cells.write_text(text)
    out = f"edges_s{seed:02d}.dat"
    dk = run_dir / f"edges_s{seed:02d}.sp"
    dk.write_text(deck(header, netlist, par, root / "bench/models/sources.sp", cells, pu, pd, out, slew))
    text = ngspice.run(dk, run_dir / f"edges_s{seed:02d}.log")
    wf = ngspice.read_wrdata(run_dir / out, t_end=T_STOP)
    return measure(wf, vdd, pu, pd, dv), _cpu(text)


def _cpu(text: str) -> float:
    m = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise ngspice.SimulationError("ngspice printed no analysis time")
    return float(m[-1])


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--pu", type=int, required=True, help="pull-up code")
    ap.add_argument("--pd", type=int, required=True, help="pull-down code")
    ap.add_argument("--seeds", type=int, default=N_SEEDS, help="mismatch seeds (0: nominal only)")
    ap.add_argument("--slew", type=int, default=SLEW_FAST, choices=range(4),
                    help="slew code (3, the lane's, the fastest)")
    a = ap.parse_args(argv)
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"driver_edges: environment variable {exc} is not set (run through signoff)", file=sys.stderr)
        return 2
    sigma = float(os.environ.get("SIGNOFF_SIGMA_VT2", "nan"))
    if a.seeds and not sigma > 0:
        print("driver_edges: no sigma_vt2 ($SIGNOFF_SIGMA_VT2)", file=sys.stderr)
        return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    results = []
    cpu = 0.0
    try:
        for seed in [0] + list(range(SEED0, SEED0 + a.seeds)):
            r, c = run_seed(seed, header, netlist, root, run_dir, vdd, sigma, a.pu, a.pd, a.slew)
            cpu += c
            results.append(r)
            print(f"detail: seed {seed}: " + ", ".join(f"{k} {v:.4g}" for k, v in asdict(r).items()),
                  flush=True)
    except (BenchError, ngspice.SimulationError, ValueError) as exc:
        print(f"driver_edges: FAILED: {exc}", file=sys.stderr)
        return 1
    nom = results[0]
    mm = results[1:] or results
    print(f"seeds = {len(results) - 1}")
    for k in ("dead_rise_ps", "dead_fall_ps", "dead_ps"):
        print(f"nominal_{k} = {getattr(nom, k):.6g}")
        print(f"worst_{k} = {min(getattr(r, k) for r in mm):.6g}")
    print(f"worst_overlap_ps = {max(r.overlap_ps for r in results):.6g}")
    print(f"worst_crowbar_ma = {max(r.crowbar_ma for r in results):.6g}")
    print(f"slew = {a.slew}")
    for k in ("pad_rise_delay_ps", "pad_fall_delay_ps", "pad_skew_ps", "t_rise_ps", "t_fall_ps",
              "dout_pad_rise_ps",
              "dout_pad_fall_ps", "crowbar_ma"):
        print(f"nominal_{k} = {getattr(nom, k):.6g}")
    print(f"worst_pad_skew_ps = {max(r.pad_skew_ps for r in results):.6g}")
    print(f"worst_pu_on_min_ps = {min(r.pu_on_min_ps for r in results):.6g}")
    print(f"worst_pd_on_min_ps = {min(r.pd_on_min_ps for r in results):.6g}")
    print(f"cpu_s = {cpu:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
