"""The strobe run: strobe_delay (both slicers' clock inputs and the demux's as load) driven as in
the lane, by the DRAM's strobe driver (dqs_end) through the strobe's line (strobe_line), a 4 GHz
strobe from STROBE_WARM periods before the first code on, with the code stepped through 0..63 by
PWL sources (behind 1 kohm, edges of STROBE_CODE_EDGE centred on each change) on a schedule
(strobe_schedule): each code changes 125 ps before its first measured edge reaches the strobe pin
(312.5 ps at a carry into the upper bits, so that strobe_delay's thermometer decoder has settled)
and holds until both its measured edges (that edge and the opposite one UI later) are through, 500
to 875 ps. From the record: the delay of out rising after the strobe's rising edge and of outb
rising after its falling edge, per code, from the 50 % instant of the driver's input (the DRAM's
launch), so that driver and line are in it.

The guard (check_leave, on every record): a measured edge that leaves strobe_delay after the next
code's sources begin to move (strobe_move_start, half a code edge before the change) is an error.
Held to the change itself, with edges of 100 ps, it let 9 codes at ss with every wire load doubled
leave up to 27.6 ps after the next code's sources had begun to move (3 codes, 19.9 ps, at ss);
with edges of 20 ps and the schedule's bound reckoned to that instant every point of tt, ss and ff
with both wire loads keeps each code clear of the next (the bring-up's cost page, section The
schedule's guard). Run alone: `python -m meas.blocks.strobe POINT --out DIR` (main).
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

from meas import ngspice
from meas.blocks.common import (KLU, STEP, TR_STROBE, UI, CharacterisationError, control,
                                Corner, head, instance, models, netlist_text, rising_crossings,
                                run_block, RunCost, strobe_flight, subckt_ports, supplies)
from model import timing as lane
from model.params import StrobeParams


STROBE_T0 = 2.5e-9          # s, launch of the first code's first measured edge (after the ramp
                            # and STROBE_WARM periods of the strobe)
STROBE_T_MAX = 2e-12        # s, largest time step of the strobe run (its output on the STEP
                            # grid), trapezoidal: against 1 ps and gear the delays about 0.1 ps
                            # later on average (gear at 1.5 ps: 0.2 to 0.35 ps), the model's eyes
                            # within 1 % and the trained codes the same (docs/cost-bringup.md)
# The code schedule (strobe_schedule): each code holds from its change until both its measured
# edges (the first strobe edge launched STROBE_LEAD or more after the change reaches the strobe
# pin, rising or falling, and the opposite edge after it) have left strobe_delay, a bound of
# strobe_delay's own delay later; the next code's sources begin to move then (strobe_move_start:
# their PWL edges, STROBE_CODE_EDGE long, are centred on the change, so they start half an edge
# before it), and its first measured edge is the next strobe edge at least its lead after its
# change. The guard (check_leave, on every record) holds each code's measured edges to that
# instant, not to the change itself.
STROBE_LEAD = 125e-12       # s, a change of the lower bits only (c0..c2, each a switch's gate
                            # behind 1 kohm) comes this long before the measured edge reaches the
                            # strobe pin
STROBE_LEAD_CARRY = 312.5e-12  # s, the same at a carry into the upper bits (codes 8, 16, .. 56):
                            # strobe_delay's thermometer decoder settles first (it took more than
                            # 75 ps at the carries into segments 4 to 6 in the delay bench)
STROBE_DMAX0 = 135e-12      # s, the bound of a measured edge's delay from its arrival at the
STROBE_DMAX_PER_CODE = 3.5e-12  # strobe pin, as the schedule reckons it (launch + strobe_flight),
                            # to out or outb at code n: STROBE_DMAX0 + n x this; over strobe_delay's
                            # own 83.8 to 297.0 ps at ss with every wire load doubled (its header)
                            # and the DRAM driver's delay (about 30 ps at ss: t_out(0) less
                            # strobe_flight and strobe_delay's delay); check_leave fails when an
                            # edge leaves after the next code's sources begin to move
STROBE_GEAR = False         # method=gear when True (else ngspice's default, trapezoidal)
STROBE_CODE_EDGE = 20e-12   # s, edges of the code sources (behind 1 kohm), as the data sources'
                            # (gear at 2 ps with 20 ps edges gave "timestep too small" at a code
                            # change at ff in an earlier trial; trapezoidal, in use, runs through
                            # at tt, ss and ff with both wire loads). With 100 ps edges 9 codes
                            # at ss with every wire load doubled left up to 27.6 ps after the next
                            # code's sources began to move; with 20 ps and the schedule's bound
                            # taken to that instant, none (24.6 ps to spare at the least), the
                            # table within 0.069 ps, 0.36 % more time points. Edges of 100 ps
                            # with the bound taken there hold too, at 6.7 % more time points
                            # (the bring-up's cost page, section The schedule's guard)
STROBE_WARM = 8             # strobe periods launched before the first code window (unmeasured), so
                            # that the measured edges see the strobe's line in its steady state: at
                            # code 0 out's delay still grew by 1.0, 0.5, 0.2 ps a period over the
                            # 3rd to 6th period after the strobe's start (its line's slow loss
                            # branches), so a code measured 2 periods in read 1.7 ps early
                            # (docs/cost-bringup.md)


def strobe_lead(n: int) -> float:
    """s, how long code n's change comes before its first measured edge reaches the strobe pin."""
    return STROBE_LEAD_CARRY if n % 8 == 0 else STROBE_LEAD


def strobe_dmax(n: int) -> float:
    """s, the bound that the schedule leaves at code n for a measured edge's delay from its
    arrival at the strobe pin (launch + strobe_flight) to out or outb."""
    return STROBE_DMAX0 + n * STROBE_DMAX_PER_CODE


def strobe_schedule() -> list[float]:
    """s, the launch instant (the DRAM strobe driver's input at 50 %) of each code's first
    measured edge: a rising edge when it lies an even number of UI after STROBE_T0, else a falling
    one. Code n + 1's first measured edge is the first strobe edge launched at least
    strobe_lead(n + 1) + STROBE_CODE_EDGE / 2 after code n's second measured edge (UI after its
    first) plus strobe_dmax(n): so code n + 1's sources begin to move (strobe_move_start, half a
    code edge before its change) no earlier than strobe_dmax(n) after code n's second measured
    edge reaches the strobe pin, the instant that check_leave holds the record to."""
    out = [STROBE_T0]
    for n in range(1, 64):
        earliest = out[-1] + UI + strobe_dmax(n - 1) + STROBE_CODE_EDGE / 2 + strobe_lead(n)
        out.append(STROBE_T0 + UI * math.ceil((earliest - STROBE_T0) / UI - 1e-9))
    return out


STROBE_SCHEDULE = strobe_schedule()
STROBE_TAIL = 0.3e-9        # s, how long the run goes on after the last code's later measured edge
                            # leaves strobe_delay by the schedule's bound (strobe_t_stop): the
                            # guard (check_leave) holds codes 0..62 to that bound, not code 63,
                            # whose edge the tail lets through late. At the channel model's
                            # strobe_flight (241.5 ps) the end is 40.272 ns, 22 ps after the fixed
                            # end it replaces (the last launch plus 1 ns, 40.25 ns), so the run
                            # ends no earlier where that end held


def strobe_t_stop(flight: float) -> float:
    """s, the strobe run's end for a strobe's line of flight time flight (s): the last code's later
    measured edge (launched at max(strobe_edge_times(63))) reaches the strobe pin a flight after
    its launch and leaves strobe_delay within strobe_dmax(63) of that, as the schedule reckons
    every code's bound; the run ends STROBE_TAIL after. It follows the flight as the code sources
    do (strobe_change), so a slower line (a longer board) ends the run later. A flight that is not
    a finite time at or above zero is an error."""
    if not math.isfinite(flight) or flight < 0:
        raise CharacterisationError(f"strobe_t_stop: a flight time of {flight!r} s")
    return max(strobe_edge_times(63)) + flight + strobe_dmax(63) + STROBE_TAIL


SLICER_CLOCK_GATES = ("clk", "clk_b")   # rx_slicer's clock buffer: its devices gated by these


def slicer_clock_input(text: str, inst: str, clk: str) -> list[str]:
    """rx_slicer's clock buffer as it stands in the netlist text (its devices gated by clk and by
    clk_b, the two inverters clk -> clk_b -> clk_i, with their junction geometry, and the wire
    loads of clk_b and clk_i), its clk on the net clk and its inner nets named inst_NET: it stands
    for the slicer as the load of clk, whose only load in the slicer is the buffer's first
    inverter; the StrongARM behind the second inverter (clk_i's gates) is left out (against both
    whole slicers, every code's delays within 0.005 ps at tt: docs/cost-bringup.md). A pin clk
    that reaches a device other than by its gate is an error."""
    m = re.search(r"^\s*\.subckt\s+rx_slicer\b(.*?)^\s*\.ends", re.sub(r"\n\+", " ", text),
                  re.M | re.S | re.I)
    if not m:
        raise CharacterisationError("the netlist holds no subcircuit rx_slicer")
    body = m.group(1).splitlines()
    ports = subckt_ports(text, "rx_slicer")
    params = {}
    for ln in body:
        if ln.strip().lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln):
                params[k] = float(v)
    nets = {"clk": clk, "vdd": "vdd", "vss": "0"}

    def net(n: str) -> str:
        n = n.lower()
        if n in nets:
            return nets[n]
        if n in ports:
            raise CharacterisationError(f"rx_slicer's clock buffer reaches its port {n}")
        return f"{inst}_{n}"

    def value(m_: re.Match) -> str:
        return f"{eval(m_.group(1), {'__builtins__': {}}, params):.6g}"
    out, inner = [], []
    for ln in body:
        f = ln.split()
        if not f or not f[0].upper().startswith("N"):
            continue
        d, g, src, b = (x.lower() for x in f[1:5])
        if "clk" in (d, src, b):
            raise CharacterisationError(f"rx_slicer's clk reaches {f[0]} other than by its gate")
        if g not in SLICER_CLOCK_GATES:
            continue
        rest = re.sub(r"\{([^}]*)\}", value, " ".join(f[5:]))
        out.append(f"{f[0]}_{inst} {net(d)} {net(g)} {net(src)} {net(b)} {rest}")
        inner += [n for n in (d, g) if n not in nets and n not in inner]
    if not any(ln.split()[2] == clk for ln in out):
        raise CharacterisationError("no device of rx_slicer is gated by clk")
    return out + [f"Cw_{inst}_{n} {inst}_{n} 0 {{cwire}}" for n in inner]


def strobe_change(n: int, flight: float) -> float:
    """s, the instant of code n's change (n >= 1) at its sources, the centre of their edges:
    strobe_lead(n) before its first measured edge reaches the strobe pin (a strobe_flight, flight,
    after its launch)."""
    return STROBE_SCHEDULE[n] - strobe_lead(n) + flight


def strobe_move_start(n: int, flight: float) -> float:
    """s, the instant at which code n's sources begin to move (n >= 1): lane.pwl centres each edge
    of STROBE_CODE_EDGE on strobe_change(n), so its first point is half an edge before that."""
    return strobe_change(n, flight) - STROBE_CODE_EDGE / 2


def code_sources(flight: float, vdd: float) -> list[str]:
    """The code's sources c0..c5 (PWL, each behind 1 kohm to strobe_delay's pin dlK): code 0 from
    the start, code n from strobe_change(n) on, each edge STROBE_CODE_EDGE long and centred there."""
    L = []
    for k in range(6):
        ch = [(strobe_change(n, flight), ((n >> k) & 1) * vdd) for n in range(1, 64)]
        L.append(f"Vdl{k} dl{k}_s 0 " + lane.pwl(0.0, ch, STROBE_CODE_EDGE))
        L.append(f"Rdl{k} dl{k}_s dl{k} 1k")
    return L


def deck_strobe(c: Corner) -> str:
    text = netlist_text(c)
    L = head(c, "strobe_delay: out and outb delays at every code (each code held until its two "
             "measured edges are through), slicers and demux as load, the strobe from the DRAM's "
             "strobe driver through its line", models(c))
    L += supplies(["vdd"])
    nets = {"in": "strobe", "out": "sclk", "outb": "sclk_b", "vdd": "vdd", "vss": "0",
            "en": "en"}
    nets.update({f"c{k}": f"dl{k}" for k in range(6)})
    if "en" not in subckt_ports(text, "strobe_delay"):
        del nets["en"]
    L.append(instance("xdly", "strobe_delay", nets, text))
    L.append("xl_en en 0 bench_level level={vdd} rs=100")
    # each slicer's clock input: its clock buffer (slicer_clock_input), the rest of it left out
    for inst, ck in (("se", "sclk"), ("so", "sclk_b")):
        L += slicer_clock_input(text, inst, ck)
    # the demux's clock input: its first inverter (2/2 fins), the rest of the demux left out
    L += ["Ndmx_p dmx_ck sclk vdd vdd pmos_lvt nfin=2" + ngspice.junction(2),
    "Ndmx_n dmx_ck sclk 0 0 nmos_lvt nfin=2" + ngspice.junction(2),
          "Cl_dmx dmx_ck 0 {cwire}"]
    L += [f"Cw_{n} {n} 0 {{cwire}}" for n in ["strobe", "sclk", "sclk_b", "en"]
          + [f"dl{k}" for k in range(6)]]
    # the strobe as in the lane: the DRAM's strobe driver (dqs_end) launching at 4 GHz from
    # STROBE_WARM periods before STROBE_T0, through strobe_line to the strobe pin (unterminated)
    L += ["Vdqs vddq_dqs 0 pwl(0 0 " + f"{lane.T_RAMP:.3e}" + " {vdd})",
          f"xstrobe dqs_data 0 bench_clk per={2 * UI:.6e} "
          f"td={STROBE_T0 - STROBE_WARM * 2 * UI - TR_STROBE / 2:.6e} tr={TR_STROBE:.6e} rs=100",
          "xdqs d_dqs dqs_data vddq_dqs 0 dqs_end ron=40", "xsline strobe d_dqs strobe_line"]
    flight = strobe_flight(c.root)
    L += code_sources(flight, c.vdd)
    L += control(strobe_t_stop(flight), ["v(sclk)", "v(sclk_b)"], "strobe.dat",
                 gear=STROBE_GEAR, t_max=STROBE_T_MAX, options=KLU)
    return "\n".join(L)


def strobe_edge_times(n: int) -> tuple[float, float]:
    """(rising, falling): the launch instants (the DRAM strobe driver's input at 50 %) of the
    edges measured for code n, the first of them at STROBE_SCHEDULE[n] and the other UI later. So
    t_out and t_outb count from the DRAM's launch: the driver, the strobe's line and strobe_delay
    together."""
    e = STROBE_SCHEDULE[n]
    q = int(round((e - STROBE_T0) / UI))
    return (e, e + UI) if q % 2 == 0 else (e + UI, e)


def _edge_index(t_launch: float) -> int:
    """The index, from the first warm-up edge, of the rising (or falling) strobe edge launched at
    t_launch, among the rising (or falling) ones."""
    return int(round((t_launch - STROBE_T0) / (2 * UI))) + STROBE_WARM


def strobe_edges(t: np.ndarray, sclk: np.ndarray, sclk_b: np.ndarray, vdd: float
                 ) -> tuple[np.ndarray, np.ndarray]:
    """(t_out, t_outb), s, per code: edge i of out answers rising edge i of the strobe, edge i of
    outb its falling edge i (the line starts at rest with the strobe low, so no edge is lost or
    added); the first STROBE_WARM edges of each are the warm-up's. Each delay counts from its
    edge's launch (strobe_edge_times) to out's or outb's rising vdd/2 crossing. Fewer edges than
    up to the last code's measured ones is an error (edges after those are not needed: the count
    once asked for one more of each, the answers to the strobe edges a period after the last
    code's, which a run ending at a fixed instant lost on a slower line); the schedule is not
    checked here (strobe_leave_margins)."""
    t0 = STROBE_T0 - STROBE_WARM * 2 * UI
    c_out = rising_crossings(t, sclk, vdd / 2, t0)
    c_outb = rising_crossings(t, sclk_b, vdd / 2, t0)
    tr63, tf63 = strobe_edge_times(63)
    need_out, need_outb = _edge_index(tr63) + 1, _edge_index(tf63 - UI) + 1
    if c_out.size < need_out or c_outb.size < need_outb:
        raise CharacterisationError(f"strobe_delay: {c_out.size} out and {c_outb.size} outb "
                                    f"rising edges, {need_out} and {need_outb} expected (up to "
                                    f"the last code's measured edges)")
    t_out, t_outb = np.zeros(64), np.zeros(64)
    for n in range(64):
        tr, tf = strobe_edge_times(n)
        t_out[n] = c_out[_edge_index(tr)] - tr
        t_outb[n] = c_outb[_edge_index(tf - UI)] - tf
    return t_out, t_outb


def strobe_leave_margins(t_out: np.ndarray, t_outb: np.ndarray, flight: float
                         ) -> tuple[np.ndarray, list[str]]:
    """For codes 0..62, s: how long before code n + 1's sources begin to move
    (strobe_move_start) the later of code n's two measured edges leaves strobe_delay (out or
    outb at vdd/2, its launch plus its delay); negative when it leaves after. And which of the two
    is the later ('out' or 'outb'), code by code."""
    margins, which = np.zeros(63), []
    for n in range(63):
        tr, tf = strobe_edge_times(n)
        leave_out, leave_outb = tr + t_out[n], tf + t_outb[n]
        margins[n] = strobe_move_start(n + 1, flight) - max(leave_out, leave_outb)
        which.append("out" if leave_out >= leave_outb else "outb")
    return margins, which


def check_leave(t_out: np.ndarray, t_outb: np.ndarray, flight: float) -> None:
    """The schedule's guard: a measured edge of code n that leaves strobe_delay after code n + 1's
    sources begin to move is an error (the schedule's bound of strobe_delay's delay, strobe_dmax,
    did not hold), naming the first such code, its output and how late it left."""
    margins, which = strobe_leave_margins(t_out, t_outb, flight)
    late = np.nonzero(margins < 0)[0]
    if late.size:
        n = int(late[0])
        raise CharacterisationError(
            f"strobe_delay: code {n}'s {which[n]} edge left the line {-margins[n] * 1e12:.1f} ps "
            f"after code {n + 1}'s sources began to move ({late.size} codes late, "
            f"{-margins.min() * 1e12:.1f} ps at most; strobe_dmax too short)")


def strobe_delays(t: np.ndarray, sclk: np.ndarray, sclk_b: np.ndarray, vdd: float,
                  flight: float) -> StrobeParams:
    """The strobe table from the record (strobe_edges), held to the schedule (check_leave, with
    flight the strobe's line's, s): a measured edge that leaves strobe_delay after the next code's
    sources begin to move is an error, and so is a delay at or below zero."""
    t_out, t_outb = strobe_edges(t, sclk, sclk_b, vdd)
    check_leave(t_out, t_outb, flight)
    if np.any(t_out <= 0) or np.any(t_outb <= 0):
        raise CharacterisationError("strobe_delay: a delay at or below zero")
    return StrobeParams(t_out=t_out, t_outb=t_outb)


def measure(c: Corner) -> tuple[StrobeParams, RunCost]:
    """The strobe table (t_out, t_outb at every code) at the corner."""
    flight = strobe_flight(c.root)
    _, wf, cost = run_block(c, "strobe", deck_strobe(c), "strobe.dat", strobe_t_stop(flight))
    return strobe_delays(wf.t, wf["v(sclk)"], wf["v(sclk_b)"], c.vdd, flight), cost


# The strobe run alone, outside the model bench: `python -m meas.blocks.strobe POINT [--at
# NAME=VALUE ...] --out DIR` on a model (or lane) point folder of signoff, with SPICE_USERINIT_DIR
# on that run's spice/ folder (its .spiceinit loads the ASAP7 OSDI), or `--record` to read the
# point's own strobe run again (no simulation).

def point_header(point: Path, at: dict[str, str]) -> tuple[str, float, str]:
    """(corner name, vdd, header text) of a signoff point folder's header.spice, each `.param
    NAME=...` of at set to its value; a name that the header does not set is an error, and so is
    a header without its corner's name or vdd."""
    path = point / "header.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharacterisationError(f"missing {path}") from None
    m = re.match(r"\*\s*(\w+)", text)
    if not m:
        raise CharacterisationError(f"{path}: no corner name in its first line")
    for name, value in at.items():
        float(value)    # a garbled value fails here (ValueError)
        text, k = re.subn(rf"^(\s*\.param\s+{re.escape(name)}\s*=\s*)\S+", rf"\g<1>{value}",
                          text, flags=re.M | re.I)
        if k != 1:
            raise CharacterisationError(f"{path}: {k} lines '.param {name}=...', 1 expected")
    v = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    if len(v) != 1:
        raise CharacterisationError(f"{path}: {len(v)} lines '.param vdd=...', 1 expected")
    return m.group(1), float(v[0]), text


def run_counts(log: str) -> tuple[int, int]:
    """(time points, iterations) from an ngspice log's `rusage all` lines."""
    out = []
    for key in ("Transient timepoints", "Total iterations"):
        hits = re.findall(rf"^\s*{key}\s*=\s*(\d+)\s*$", log, re.M)
        if not hits:
            raise CharacterisationError(f"the strobe run's log has no '{key} = N' line")
        out.append(int(hits[-1]))
    return out[0], out[1]


def main(argv: list[str] | None = None) -> int:
    import argparse
    import json
    ap = argparse.ArgumentParser(description="The strobe run alone at a signoff point: the "
                                 "strobe table, each code's margin to the next code's move and "
                                 "the run's counts.")
    ap.add_argument("point", type=Path, help="a model or lane point folder of signoff (its "
                    "header.spice and cells.spice)")
    ap.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                    help="set a .param of the point's header in this run's copy of it "
                    "(cwire=0.30e-15: every wire load doubled)")
    ap.add_argument("--out", type=Path, help="folder of this run (its header.spice, "
                    "char/strobe/ and strobe.json; with --record, of strobe.json alone)")
    ap.add_argument("--record", action="store_true", help="no simulation: read the point's own "
                    "strobe run (char/strobe/), made on this schedule and these code sources")
    args = ap.parse_args(argv)
    root = Path.cwd()
    try:
        at = dict(a.split("=", 1) for a in args.at)
    except ValueError:
        print(f"strobe: --at takes NAME=VALUE, not {args.at}", file=sys.stderr)
        return 2
    try:
        flight = strobe_flight(root)
        if args.record:
            if at:
                raise CharacterisationError("--record reads the point's own run: no --at")
            name, vdd, _ = point_header(args.point, {})
            d = args.point / "char" / "strobe"
            deck = (d / "run.sp").read_text()
            missing = [ln for ln in code_sources(flight, vdd) if ln not in deck.splitlines()]
            if missing:
                raise CharacterisationError(f"{d}/run.sp was not made on this schedule and these "
                                            f"code sources ({missing[0][:60]}...)")
            log = (d / "run.log").read_text()
            wf = ngspice.read_wrdata(d / "strobe.dat", t_end=strobe_t_stop(flight), step=STEP)
            cpu = None
        else:
            if not args.out:
                raise CharacterisationError("--out is needed for a run")
            name, vdd, text = point_header(args.point, at)
            args.out.mkdir(parents=True, exist_ok=True)
            (args.out / "header.spice").write_text(text)
            c = Corner(name=name, vdd=vdd, header=(args.out / "header.spice").resolve(),
                       netlist=(args.point / "cells.spice").resolve(),
                       run_dir=args.out.resolve(), root=root)
            log, wf, cost = run_block(c, "strobe", deck_strobe(c), "strobe.dat",
                                      strobe_t_stop(flight))
            cpu = cost.cpu_s
        points, iterations = run_counts(log)
        t_out, t_outb = strobe_edges(wf.t, wf["v(sclk)"], wf["v(sclk_b)"], vdd)
    except (CharacterisationError, FileNotFoundError, ValueError, ngspice.SimulationError) as exc:
        print(f"strobe: {exc}", file=sys.stderr)
        return 2
    margins, which = strobe_leave_margins(t_out, t_outb, flight)
    for n in range(64):
        m = f", margin {margins[n] * 1e12:.1f} ps ({which[n]})" if n < 63 else ""
        print(f"strobe code {n}: t_out {t_out[n] * 1e12:.3f} ps, t_outb {t_outb[n] * 1e12:.3f} ps{m}")
    k = int(np.argmin(margins))
    late = int(np.sum(margins < 0))
    print(f"strobe {' '.join([name] + args.at)}: least margin {margins[k] * 1e12:.1f} ps at code "
          f"{k} ({which[k]}), codes late {late}"
          + (f", {-margins.min() * 1e12:.1f} ps at most" if late else "")
          + f"; time points {points}, iterations {iterations}"
          + (f", cpu_s {cpu:.1f}" if cpu is not None else ""))
    if args.out:
        args.out.mkdir(parents=True, exist_ok=True)
        (args.out / "strobe.json").write_text(json.dumps({
            "corner": name, "at": at, "record": bool(args.record),
            "code_edge_s": STROBE_CODE_EDGE, "t_stop_s": strobe_t_stop(flight),
            "t_out_s": t_out.tolist(),
            "t_outb_s": t_outb.tolist(), "margins_s": margins.tolist(), "later": which,
            "codes_late": late, "time_points": points, "iterations": iterations, "cpu_s": cpu},
            indent=1))
    if late:
        try:
            check_leave(t_out, t_outb, flight)
        except CharacterisationError as exc:
            print(f"strobe: FAILED: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
