"""The term bench: the termination's settling and the crowbar current at both turnarounds, on the
codes that the ZQ calibration finds at the corner and at the termination codes of the
specification's later work (section 2, break-before-make at every termination code).

Steps, at the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST, all in $SIGNOFF_DIR:
  1. the ZQ calibration, as the zq bench runs it (bench/zq.py): meas.zq_char.characterise (the
     replica and comparator on transistors -> model.zq.ZqModel), then the ZQ state machine
     (ip/rtl/zq_cal.sv) in Icarus on that model (bench.zq_fsm.run_fsm) -> the pull-down code pd and
     the pull-up code pu; the termination code tpu = pu (the same legs terminate). A flagged
     calibration fails the bench.
  2. one transient (term_turn.sp) of one tx_driver instance, din held low, drive codes pu and pd
     of the ZQ calibration, the slew code at 3 (sr1 sr0 at vdd, the lane's setting), every control
     through a bench source with a real edge (1 kohm into the driver, 100 ohm into the far end as
     the lane bench drives it; tx_en, the termination code's bits and the far end's drive enable
     from PWL sources with 20 ps edges), the pad loaded by its 200 fF, the far end's 200 fF and the
     far end, the bench's DRAM pin (bench/models/dram.sp, pod_end: 34 ohm to vss while it drives a
     0, 40 ohm to VDDQ while it terminates). For each termination code of entries() (the ZQ
     calibration's tpu first, then 1, 2, 4, 8, 16, 32, 63), in turn:
       write to read: tx_en falls while the far end holds the line low (a DRAM read begins): the
         pull-downs release and the pull-up legs of the code turn on as the termination, and the
         pad rises to VDDQ x 34 / (34 + Z); after the hold the far end turns to its termination;
       read to write: tx_en rises while the far end terminates to VDDQ (the DRAM is written): the
         termination turns off and the pull-downs turn on, and the pad falls to VDDQ x Z_pd /
         (40 + Z_pd); after the hold, while tx_en = 1, the termination code steps to the next one
         and the far end turns back to driving a 0.
     Each edge comes T_QUIET after the last step of the far end or the code (the first at T_TURN);
     the hold, from an edge to the next step, is T_HOLD_ZQ at the ZQ code (long enough for its
     settling figures' final value) and T_HOLD at the others (their currents settle to 1 % within
     about 0.25 ns at tt).
Measures (from the written waveforms; measure()):
  each turnaround's window runs from T_PRE before its edge to the end of its hold; in it tx_en must
    cross vdd/2 once, the way the schedule says, and not the other way, and the pad must be steady
    (within STEADY_V) over the T_PRE before the edge;
  crowbar: min(I_pu, I_pd), I_pu the current from VDDQ into the pull-up switches (the channel
    currents of every pull-up leg's switch devices at their vddq terminal: -ids where a device's
    source is on vddq), I_pd the current out of the pull-down switches to vss (+ids where the
    source is on vss): the current that flows from VDDQ to ground through both blocks at once, 0
    where either is negative; its peak in each turnaround's window (crowbar_<entry>_fall_ua,
    _rise_ua). The switches and the legs' pad resistors are read from the netlists
    (switch_probes: every tx_leg_pu and tx_leg_pd instance of tx_driver, each device between its
    rail and a node that a resistor joins to the pad), so that no leg is left out;
  crowbar_all_codes_ua, the row's figure: the largest of those peaks over every entry and both
    turnarounds; crowbar_worst_code the termination code where it is; crowbar_steps_ua the peak
    between the windows (the far end's and the code's steps, no turnaround), printed to be seen;
  on the ZQ code, as before: settle_ns (write to read) and settle_rw_ns (read to write), from tx_en
    crossing vdd/2 until the pad stays within 5 % of its final value (its value at the end of the
    hold, where it is flat); pad_final_mv, pad_final_rw_mv; term_ohm_est = 34 ohm x (VDDQ -
    v_final) / v_final (write to read: a large-signal estimate of the termination, not the VDDQ/2
    figure of the zq bench); crowbar_wr_ma, crowbar_rw_ma, crowbar_peak_ma its two peaks and the
    larger;
  sign guards (known direction), at the end of every hold, where every current is steady: after
    tx_en falls, I_pu must carry the current of the pull-up legs' resistors into the pad (R1 sw
    pad: @r[i] is positive from sw to the pad) within 2 % and more than GUARD_MIN_A (GUARD_MIN_ROW_A at the
    row's codes, whose weakest leg, 1 kohm, carries about 0.6 mA into the far end's 34 ohm); after
    tx_en rises, I_pd the current of the pull-down legs' resistors from the pad within 2 % and
    more than GUARD_MIN_A; otherwise the bench fails. guard_pu_ma, guard_pd_ma are the ZQ code's.
Figures printed as `name = value`, each parsed from ngspice's own output or the RTL simulation's;
a failed simulation, a missing or garbled output or a failed guard exits non-zero.
"""
from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import offset as offset_bench
from bench.zq_fsm import FsmError, run_fsm
from meas import ngspice, zq_char

ROW_CODES = (1, 2, 4, 8, 16, 32, 63)   # the termination codes of row term_crowbar
T_TURN = 0.5e-9           # s, tx_en starts its first edge
T_HOLD_ZQ = 1.0e-9        # s, from an edge of the ZQ code to the far end's or the code's next step
T_HOLD = 0.4e-9           # s, the same at the row's codes
T_QUIET = 0.3e-9          # s, from a step of the far end or the code to the next edge (the pad
                          # reaches VDDQ within 0.2 mV 0.2 ns after the far end turns to its
                          # termination at code 1, tt with every wire load doubled)
T_PRE = 0.1e-9            # s, a turnaround's window starts this long before its edge
T_EDGE = 20e-12           # s, every PWL source's edge (0 to 100 %)
T_STEP = 1e-12            # s
SETTLE_BAND = 0.05
STEADY_V = 2e-3           # V, the pad's largest move over the T_PRE before an edge
R_DRAM = 34.0             # ohm, the DRAM's pull-down while it reads
R_ODT = 40.0              # ohm, the DRAM's termination to VDDQ while it is written
R_SRC = "1k"              # the impedance of the bench's sources into the driver's inputs
R_FAR_SRC = "100"         # into the far end's inputs, as the lane bench drives them (pod_end reads
                          # its inputs as a share of VDDQ across its own 1 Mohm: 1 kohm would leave
                          # 0.1 % of its termination on while it drives)
LEGS = 6
X = "xt"                  # the driver's instance
GUARD_REL, GUARD_MIN_A, GUARD_MIN_ROW_A = 0.02, 1e-3, 0.2e-3


class BenchError(RuntimeError):
    """The waveforms do not hold what the measures need, or a guard failed."""


def bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(LEGS)]


@dataclass(frozen=True)
class Turn:
    """One turnaround of the schedule."""
    label: str          # the entry: "zq" (the ZQ calibration's code) or "c<code>"
    code: int           # the termination code
    rising: bool        # tx_en rising (read to write) or falling (write to read)
    t_edge: float       # s, tx_en's source starts its edge
    t_hold: float       # s, end of the hold and of the window: the far end (and after a rising
                        # edge the code) steps

    @property
    def name(self) -> str:
        return f"crowbar_{self.label}_{'rise' if self.rising else 'fall'}_ua"

    @property
    def t_start(self) -> float:
        return self.t_edge - T_PRE


@dataclass(frozen=True)
class Plan:
    turns: tuple[Turn, ...]
    t_stop: float


def entries(tpu: int) -> list[tuple[str, int]]:
    """(label, code): the ZQ calibration's termination code first, then the row's codes."""
    bits(tpu)
    return [("zq", tpu)] + [(f"c{c}", c) for c in ROW_CODES]


def plan(ents: list[tuple[str, int]], hold_zq: float = T_HOLD_ZQ, hold: float = T_HOLD,
         quiet: float = T_QUIET, t_first: float = T_TURN) -> Plan:
    """The schedule: for each entry a falling then a rising edge of tx_en, each held, each after
    T_QUIET of quiet."""
    if not ents:
        raise ValueError("no termination code to run")
    if quiet <= T_PRE or min(hold, hold_zq) <= 0 or t_first <= T_PRE:
        raise ValueError("the schedule's quiet spans must be longer than a window's lead")
    turns = []
    t = t_first
    for label, code in ents:
        bits(code)
        h = hold_zq if label == "zq" else hold
        for rising in (False, True):
            turns.append(Turn(label, code, rising, t, t + h))
            t += h + quiet
    return Plan(tuple(turns), turns[-1].t_hold)


def pwl(steps: list[tuple[float, int]], first: int) -> str:
    """A PWL of 0 / vdd levels: `first` at 0, each (t, level) a T_EDGE ramp from t."""
    lv = lambda b: "{vdd}" if b else "0"
    pts, cur = [f"0 {lv(first)}"], first
    for t, b in steps:
        if b == cur:
            continue
        pts += [f"{t:.5e} {lv(cur)}", f"{t + T_EDGE:.5e} {lv(b)}"]
        cur = b
    return "pwl(" + " ".join(pts) + ")"


def sources(p: Plan) -> dict[str, str]:
    """The PWLs of tx_en, the far end's drive enable (1: drives a 0, 0: terminates) and the
    termination code's bits tp0..tp5."""
    t = p.turns
    en = [(x.t_edge, 1 if x.rising else 0) for x in t]
    drv = [(x.t_hold, 0 if not x.rising else 1) for x in t if x.t_hold < p.t_stop]
    out = {"en": pwl(en, 1), "drv": pwl(drv, 1)}
    codes = [(x.t_hold, t[i + 1].code) for i, x in enumerate(t) if x.rising and i + 1 < len(t)]
    for k in range(LEGS):
        out[f"tp{k}"] = pwl([(tc, bits(c)[k]) for tc, c in codes], bits(t[0].code)[k])
    return out


def driver_ports(text: str) -> list[str]:
    """The ports of .subckt tx_driver in a netlist's text, in order."""
    lines = text.splitlines()
    for i, line in enumerate(lines):
        if re.match(r"^\s*\.subckt\s+tx_driver\s", line, re.I):
            toks = line.split()[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                toks += nxt[1:].split()
            ports = []
            for tok in toks:
                if tok.lower().startswith("params:") or "=" in tok:
                    break
                ports.append(tok)
            return ports
    raise BenchError("no .subckt tx_driver in the driver's netlist")


def port_nets(ports: list[str]) -> dict[str, str]:
    """The bench's net on each of tx_driver's ports; a port the bench does not know fails."""
    fixed = {"din": "lo", "tx_en": f"en_{X}", "pad": f"pad_{X}", "vddq": "vddq", "vdd": "vdd",
             "vss": "0", "sr0": "sr0", "sr1": "sr1"}
    for k in range(LEGS):
        fixed.update({f"pu{k}": f"pu{k}", f"pd{k}": f"pd{k}", f"tpu{k}": f"tp{k}"})
    unknown = [p for p in ports if p.lower() not in fixed]
    if unknown:
        raise BenchError(f"tx_driver has ports this bench does not know: {', '.join(unknown)}")
    for need in ("din", "tx_en", "pad", "vddq", "vdd", "vss", *(f"tpu{k}" for k in range(LEGS))):
        if need not in [p.lower() for p in ports]:
            raise BenchError(f"tx_driver has no port {need}")
    return {p: fixed[p.lower()] for p in ports}


@dataclass(frozen=True)
class Probe:
    """A saved vector and the sign that turns it into a block's current in its known direction."""
    vector: str
    sign: float


@dataclass(frozen=True)
class Probes:
    """What the crowbar and the guards read, derived from the netlists (switch_probes)."""
    pu: tuple[Probe, ...]      # the pull-up switches' channel currents from VDDQ
    pd: tuple[Probe, ...]      # the pull-down switches' channel currents into vss
    r_pu: tuple[Probe, ...]    # the pull-up legs' resistors' current into the pad
    r_pd: tuple[Probe, ...]    # the pull-down legs' resistors' current from the pad


def _fields(line: str) -> list[str]:
    return [f for f in line.split() if "=" not in f and not f.lower().startswith("params:")]


def _ports(block: list[str]) -> list[str]:
    return _fields(block[0])[2:]


def switch_probes(text: str, x: str = X) -> Probes:
    """The switches and pad resistors of every tx_leg_pu and tx_leg_pd instance of tx_driver.
    A leg's switches are its devices with a channel terminal on its rail port (vddq for a pull-up
    leg, vss for a pull-down leg) and the other on a node that a resistor joins to its pad port;
    ids runs from drain to source, so a switch whose source is on the rail reads -ids from VDDQ
    (pull-up) and +ids into vss (pull-down), one whose drain is the other way; @r[i] runs from a
    resistor's first node to its second. Every device of a pull-up leg on vddq must be such a
    switch, every leg's instance must join its rail port to the driver's own and its pad port to
    the driver's pad (a dummy leg, its pad port on its own rail, carries nothing from VDDQ to vss
    and is left out), and each block must have switches: a netlist that the measure would read
    short fails here."""
    try:
        drv = offset_bench.subckt_block(text, "tx_driver")
        cells = {c: offset_bench.subckt_block(text, c) for c in ("tx_leg_pu", "tx_leg_pd")}
    except offset_bench.NetlistError as exc:
        raise BenchError(f"the driver's netlist: {exc}") from exc
    dports = _ports(drv)
    out: dict[str, list[Probe]] = {"pu": [], "pd": [], "r_pu": [], "r_pd": []}
    for line in drv[1:]:
        f = _fields(line)
        if not f or f[0][:1].lower() != "x" or f[-1] not in cells:
            continue
        cell, inst = f[-1], f[0].lower()
        block = "pu" if cell == "tx_leg_pu" else "pd"
        rail = "vddq" if block == "pu" else "vss"
        cports = _ports(cells[cell])
        if len(f) - 2 != len(cports):
            raise BenchError(f"tx_driver's {f[0]} has {len(f) - 2} nets for {cell}'s {len(cports)} ports")
        conn = dict(zip(cports, f[1:-1]))
        if conn.get(rail) != rail or rail not in dports:
            raise BenchError(f"tx_driver's {f[0]} joins {cell}'s {rail} to {conn.get(rail)}, "
                             f"not to the driver's own {rail}")
        if conn.get("pad") == rail:
            # a dummy leg (the lock's sense or a delay) with its pad on its own rail: its switch
            # and resistor join the rail to itself, no path through the pad
            continue
        if conn.get("pad") != "pad" or "pad" not in dports:
            raise BenchError(f"tx_driver's {f[0]} joins {cell}'s pad to {conn.get('pad')}, "
                             "not to the driver's own pad nor to its own rail")
        res = {}
        for cl in cells[cell][1:]:
            g = _fields(cl)
            if g and g[0][:1].lower() == "r" and "pad" in g[1:3] and g[1] != g[2]:
                node = g[2] if g[1] == "pad" else g[1]
                res.setdefault(node, []).append((g[0].lower(), 1.0 if g[2] == "pad" else -1.0))
        n_sw = 0
        for cl in cells[cell][1:]:
            g = _fields(cl)
            if not g or g[0][:1].lower() != "n" or len(g) < 5:
                continue
            d, s_ = g[1], g[3]
            if rail not in (d, s_):
                continue
            other = d if s_ == rail else s_
            if other not in res:
                if block == "pu":
                    raise BenchError(f"{cell}'s {g[0]} joins vddq to {other}, no pad resistor's "
                                     "node: the bench does not know what it carries")
                continue
            # from VDDQ into the device (pull-up) or out of it into vss (pull-down)
            sign = (-1.0 if s_ == rail else 1.0) * (1.0 if block == "pu" else -1.0)
            out[block].append(Probe(f"@n.{x}.{inst}.{g[0].lower()}[ids]", sign))
            n_sw += 1
        if n_sw == 0:
            raise BenchError(f"{cell} ({f[0]}) has no switch from {rail} to a pad resistor")
        for node, rs in res.items():
            for name, into_pad in rs:
                out["r_" + block].append(Probe(f"@r.{x}.{inst}.{name}[i]",
                                               into_pad if block == "pu" else -into_pad))
    if not out["pu"] or not out["pd"]:
        raise BenchError("tx_driver instantiates no tx_leg_pu or no tx_leg_pd")
    return Probes(*(tuple(out[k]) for k in ("pu", "pd", "r_pu", "r_pd")))


def saves(pr: Probes) -> list[str]:
    v = ["v(vdd)", f"v(en_{X})", f"v(pad_{X})"]
    return v + [q.vector for q in pr.pu + pr.pd + pr.r_pu + pr.r_pd]


def _wrap(head: str, body: str, width: int = 100) -> list[str]:
    """A long source line split into ngspice continuation lines."""
    out, cur = [], head
    for tok in body.split(" "):
        if len(cur) + len(tok) + 1 > width:
            out.append(cur)
            cur = "+"
        cur += " " + tok
    return out + [cur]


def deck(header: Path, netlist: Path, parents: list[Path], sources_sp: Path, dram: Path,
         ports: list[str], probes: Probes, pu: int, pd: int, p: Plan, out: str) -> str:
    nets = port_nets(ports)
    src = sources(p)
    L = ["* term bench: the termination's settling and the crowbar at both turnarounds, each code",
         f".include {header}", f".include {netlist}", *(f".include {q}" for q in parents),
         f".include {sources_sp}", f".include {dram}", "",
         "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}", "xlo lo 0 bench_level level=0", "Cw_lo lo 0 {cwire}"]
    for name, code in (("pu", pu), ("pd", pd)):
        for k, b in enumerate(bits(code)):
            L += [f"x{name}{k} {name}{k} 0 bench_level level={{{b}*vdd}}", f"Cw_{name}{k} {name}{k} 0 {{cwire}}"]
    if "sr0" in nets.values():
        L += ["* slew code 3 (sr1 sr0 both at vdd): the fastest, the lane's setting"]
        for k in range(2):
            L += [f"xsr{k} sr{k} 0 bench_level level={{vdd}}", f"Cw_sr{k} sr{k} 0 {{cwire}}"]
    L += ["* the termination code's bits, stepped while tx_en = 1"]
    for k in range(LEGS):
        L += _wrap(f"vtp{k} tp_s{k} 0", src[f"tp{k}"]) + [f"rtp{k} tp_s{k} tp{k} {R_SRC}",
                                                         f"Cw_tp{k} tp{k} 0 {{cwire}}"]
    L += ["* tx_en: a falling and a rising turnaround at each code"]
    L += _wrap("ven en_s 0", src["en"]) + [f"ren en_s en_{X} {R_SRC}", f"Cw_en en_{X} 0 {{cwire}}"]
    L += _wrap(X, " ".join(nets[q] for q in ports) + " tx_driver")
    L += [f"cpad pad_{X} 0 200f", f"cfar pad_{X} 0 200f", f"Cw_pad pad_{X} 0 {{cwire}}",
          "* the far end, the DRAM's pin: drives a 0 (34 ohm to vss) at each falling turnaround,",
          "* terminates (40 ohm to VDDQ) at each rising one",
          f"xfdata fdata 0 bench_level level=0 rs={R_FAR_SRC}", "Cw_fdata fdata 0 {cwire}"]
    L += _wrap("vdrv drv_s 0", src["drv"]) + [f"rdrv drv_s drv {R_FAR_SRC}", "Cw_drv drv 0 {cwire}",
          f"xfar pad_{X} fdata drv vddq 0 pod_end ron={R_DRAM:g} rtt={R_ODT:g}"]
    L += ["", ".control", "set num_threads=1", "save " + " ".join(saves(probes)),
          f"tran {T_STEP * 1e12:g}p {p.t_stop:.5e}", "rusage all",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"wrdata {out} " + " ".join(saves(probes)), "quit", ".endc", ".end", ""]
    return "\n".join(L)


@dataclass
class TurnPeak:
    turn: Turn
    crowbar_ua: float     # peak of min(I_pu, I_pd) in the window
    t_peak_s: float
    guard_ma: float       # the steady current of the block that the turnaround turned on
    guard_r_ma: float     # its legs' resistors' current in the known direction


@dataclass
class TermResult:
    settle_ns: float
    settle_rw_ns: float
    pad_final_mv: float
    pad_final_rw_mv: float
    term_ohm_est: float
    crowbar_wr_ma: float
    crowbar_rw_ma: float
    crowbar_peak_ma: float
    guard_pu_ma: float
    guard_pd_ma: float
    crowbar_all_codes_ua: float
    crowbar_worst_code: int
    crowbar_steps_ua: float
    worst: TurnPeak
    peaks: list[TurnPeak]

    def figures(self) -> list[tuple[str, float]]:
        f = [(k, getattr(self, k)) for k in ("settle_ns", "settle_rw_ns", "pad_final_mv",
             "pad_final_rw_mv", "term_ohm_est", "crowbar_wr_ma", "crowbar_rw_ma", "crowbar_peak_ma",
             "guard_pu_ma", "guard_pd_ma", "crowbar_all_codes_ua")]
        f += [(q.turn.name, q.crowbar_ua) for q in self.peaks]
        return f + [("crowbar_worst_code", self.crowbar_worst_code),
                    ("crowbar_steps_ua", self.crowbar_steps_ua)]


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[list[float], list[float]]:
    """(rising, falling) crossings of level, linearly interpolated."""
    s = v - level
    up = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    dn = np.nonzero((s[:-1] >= 0) & (s[1:] < 0))[0]
    at = lambda i: float(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]))
    return [at(i) for i in up], [at(i) for i in dn]


def settle_time(t: np.ndarray, v: np.ndarray, t_start: float, band: float = SETTLE_BAND) -> tuple[float, float]:
    """(time from t_start until v stays within band x |v_final| of v_final, v_final = v at the end)."""
    vf = float(v[-1])
    if abs(vf) < 1e-6:
        raise BenchError("the pad's final value is 0: no band to settle into")
    out = np.abs(v - vf) > band * abs(vf)
    last = float(t[np.nonzero(out)[0][-1]]) if out.any() else float(t[0])
    return max(last - t_start, 0.0), vf


def total(wf: ngspice.Waveforms, probes: tuple[Probe, ...]) -> np.ndarray:
    """The sum of the probes' vectors, each in its known direction."""
    return sum(q.sign * wf[q.vector] for q in probes)


def block_currents(wf: ngspice.Waveforms, pr: Probes) -> tuple[np.ndarray, np.ndarray]:
    """I_pu: from VDDQ into the pull-up switches; I_pd: out of the pull-down switches into vss."""
    return total(wf, pr.pu), total(wf, pr.pd)


def crowbar(i_pu: np.ndarray, i_pd: np.ndarray) -> np.ndarray:
    """The current through both blocks at once: min(I_pu, I_pd), 0 where either is negative."""
    return np.maximum(np.minimum(i_pu, i_pd), 0.0)


def guard(name: str, i_sw: float, i_r: float, i_min: float = GUARD_MIN_A) -> None:
    """A switch current against its legs' resistors' current in the known direction, both steady."""
    if not (i_r > i_min and abs(i_sw - i_r) <= GUARD_REL * i_r):
        raise BenchError(f"{name} reads {i_sw * 1e3:.4g} mA at the end, its legs' resistors "
                         f"{i_r * 1e3:.4g} mA in the known direction (at least {i_min * 1e3:.3g} mA "
                         "expected): a sign or a device name is wrong")


def _at(t: np.ndarray, when: float) -> int:
    """Index of the last sample at or before when."""
    i = int(np.searchsorted(t, when * (1 + 1e-9), side="right")) - 1
    if i < 0:
        raise BenchError(f"no sample at or before {when:.4g} s")
    return i


def measure(wf: ngspice.Waveforms, vdd: float, p: Plan, pr: Probes) -> TermResult:
    t = wf.t
    if t[-1] < p.t_stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, before {p.t_stop:.4g} s")
    vd = float(wf["v(vdd)"][0])
    en, pad = wf[f"v(en_{X})"], wf[f"v(pad_{X})"]
    i_pu, i_pd = block_currents(wf, pr)
    cb = crowbar(i_pu, i_pd)
    r_pu, r_pd = total(wf, pr.r_pu), total(wf, pr.r_pd)
    peaks, settle = [], {}
    for turn in p.turns:
        what = f"code {turn.code} ({turn.label}), tx_en {'rising' if turn.rising else 'falling'}"
        win = (t >= turn.t_start) & (t <= turn.t_hold)
        if win.sum() < 2:
            raise BenchError(f"{what}: no samples in its window")
        up, dn = crossings(t[win], en[win], vd / 2)
        want, other = (up, dn) if turn.rising else (dn, up)
        if len(want) != 1 or other:
            raise BenchError(f"{what}: tx_en crosses vdd/2 {len(up)} times rising and {len(dn)} "
                             "falling in its window, not once the way the schedule has it")
        pre = (t >= turn.t_start) & (t <= turn.t_edge)
        move = float(np.ptp(pad[pre])) if pre.any() else float("inf")
        if move > STEADY_V:
            raise BenchError(f"{what}: the pad moves {move * 1e3:.3g} mV in the {T_PRE * 1e12:.0f} "
                             "ps before the edge: the state before the turnaround is not steady")
        j = int(np.argmax(np.where(win, cb, -1.0)))
        h = _at(t, turn.t_hold)
        i_min = GUARD_MIN_A if turn.label == "zq" else GUARD_MIN_ROW_A
        if turn.rising:
            guard(f"{what}: I_pd", float(i_pd[h]), float(r_pd[h]), GUARD_MIN_A)
            g, gr = float(i_pd[h]), float(r_pd[h])
        else:
            guard(f"{what}: I_pu", float(i_pu[h]), float(r_pu[h]), i_min)
            g, gr = float(i_pu[h]), float(r_pu[h])
        peaks.append(TurnPeak(turn, float(cb[j]) * 1e6, float(t[j]), g * 1e3, gr * 1e3))
        if turn.label == "zq":
            sel = (t >= turn.t_start) & (t <= t[h])
            settle[turn.rising] = settle_time(t[sel], pad[sel], want[0])
    zq = {q.turn.rising: q for q in peaks if q.turn.label == "zq"}
    if set(zq) != {False, True}:
        raise BenchError("the schedule holds no turnaround of the ZQ calibration's code")
    gaps = np.zeros_like(t, dtype=bool)
    for a, b in zip(p.turns[:-1], p.turns[1:]):
        gaps |= (t > a.t_hold) & (t < b.t_start)
    steps = float(cb[gaps].max()) if gaps.any() else 0.0
    worst = peaks[0]
    for q in peaks[1:]:
        if q.crowbar_ua > worst.crowbar_ua:
            worst = q
    (s_wr, vf), (s_rw, vf_rw) = settle[False], settle[True]
    return TermResult(settle_ns=s_wr * 1e9, settle_rw_ns=s_rw * 1e9, pad_final_mv=vf * 1e3,
                      pad_final_rw_mv=vf_rw * 1e3, term_ohm_est=R_DRAM * (vd - vf) / vf,
                      crowbar_wr_ma=zq[False].crowbar_ua * 1e-3, crowbar_rw_ma=zq[True].crowbar_ua * 1e-3,
                      crowbar_peak_ma=max(zq[False].crowbar_ua, zq[True].crowbar_ua) * 1e-3,
                      guard_pu_ma=zq[False].guard_ma, guard_pd_ma=zq[True].guard_ma,
                      crowbar_all_codes_ua=worst.crowbar_ua, crowbar_worst_code=worst.turn.code,
                      crowbar_steps_ua=steps * 1e6,
                      worst=worst, peaks=peaks)


def parents(root: Path, netlist_text: str) -> list[Path]:
    txd = root / "ip/spice/tx_driver.sp"
    if ".subckt tx_driver " in netlist_text.lower():
        return []
    if not txd.is_file():
        raise ngspice.SimulationError(f"missing {txd}")
    return [txd]


def report(r: TermResult, pu: int, pd: int, tpu: int) -> list[str]:
    """The bench's output lines: figures as `name = value`, then the detail lines."""
    out = [f"{k} = {v:.6g}" for k, v in r.figures()]
    out += [f"pu_code = {pu}", f"pd_code = {pd}", f"tpu_code = {tpu}"]
    for q in r.peaks:
        side = "I_pd" if q.turn.rising else "I_pu"
        out.append(f"detail: termination code {q.turn.code} ({q.turn.label}), tx_en "
                   f"{'rising (read to write)' if q.turn.rising else 'falling (write to read)'}: "
                   f"crowbar peak {q.crowbar_ua:.4g} uA at {q.t_peak_s * 1e9:.4f} ns; steady {side} "
                   f"{q.guard_ma:.4g} mA, its legs' resistors {q.guard_r_ma:.4g} mA")
    w = r.worst
    out.append(f"detail: worst crowbar {w.crowbar_ua:.4g} uA at termination code {w.turn.code} "
               f"({w.turn.label}), tx_en {'rising' if w.turn.rising else 'falling'}")
    return out


def main(argv: list[str] | None = None) -> int:
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"term: environment variable {exc} is not set (run through signoff)", file=sys.stderr)
        return 2
    rtl = root / "ip/rtl/zq_cal.sv"
    sources_sp = root / "bench/models/sources.sp"
    dram = root / "bench/models/dram.sp"
    for f in (header, netlist, rtl, sources_sp, dram):
        if not f.is_file():
            print(f"term: missing input file {f}", file=sys.stderr)
            return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        char = zq_char.characterise(header, netlist, run_dir / "zq", vdd, root=root)
        fsm = run_fsm(char.model, run_dir / "fsm", rtl)
    except (ngspice.SimulationError, FsmError, ValueError) as exc:
        print(f"term: FAILED: the ZQ calibration: {exc}", file=sys.stderr)
        return 1
    if fsm.fail:
        print(f"term: FAILED: the ZQ state machine flagged a failure ({fsm.fail_why})", file=sys.stderr)
        return 1
    pu, pd = fsm.pu, fsm.pd
    tpu = pu
    print(f"detail: ZQ state machine (Icarus) on the ZQ model: codes pu {pu}, pd {pd}, tpu {tpu}")
    dk = run_dir / "term_turn.sp"
    try:
        netlist_text = netlist.read_text()
        par = parents(root, netlist_text)
        all_text = "\n".join([netlist_text] + [q.read_text() for q in par])
        ports = driver_ports(all_text)
        probes = switch_probes(all_text)
        p = plan(entries(tpu))
        dk.write_text(deck(header, netlist, par, sources_sp, dram, ports, probes, pu, pd, p,
                           "term_turn.dat"))
        text = ngspice.run(dk, run_dir / "term_turn.log")
        wf = ngspice.read_wrdata(run_dir / "term_turn.dat", t_end=p.t_stop)
        r = measure(wf, vdd, p, probes)
    except (ngspice.SimulationError, BenchError, ValueError) as exc:
        print(f"term: FAILED: {exc}", file=sys.stderr)
        return 1
    for line in report(r, pu, pd, tpu):
        print(line)
    print(f"cpu_s = {ngspice.totals().cpu_s:.4g}")
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
