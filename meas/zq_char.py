"""ZQ characterisation: the replica's resistance per code and the comparator's trip point, on
transistors at the corner, made into model.zq.ZqModel.

Four ngspice decks, written into the run folder and run one after the other, each through
$SIGNOFF_HEADER (models, corner parameters) and $SIGNOFF_NETLIST (the cells), and each on the
slice's own ZQ block: instances of zq_cal (ip/spice/zq_cal.sp, the subcircuit that dq_slice
instantiates: zq_replica, zq_vref, the comparators on zq and on zqmid, their clock gate, the
selection by sel_pd and the pull-up code gate), included as a parent of those cells; no deck wires
the ZQ cells itself. zq_cal's ports: pu0..pu5 pd0..pd5 half en sel_pd clk out zq zqmid vddq vdd
vss; its comparators' output latches start decided in every deck (.ic or .nodeset: their DC
problem also has the metastable solution, which a transient leaves at full speed).

  replica (zq_replica.sp in the deck's folder): two zq_cal instances, each with one code counted
    0..63 by bench clocks (bit k a clock of period 2^(k+1) T_CODE behind 100 ohm, 20 ps edges; code n
    holds from n T_CODE to (n+1) T_CODE), the pull-up code through zq_cal's code gate (en = 1), the
    comparators' clock held low:
      xra: the pull-up code counted, pull-down off, the ZQ pin forced to VDDQ/2 by a source:
           R_pu(n) = (VDDQ - VDDQ/2) / I, I flowing out of the replica into the source;
      xrb: the pull-down code counted, pull-up off (its ZQ pin on the 240 ohm resistor), zqmid forced
           to VDDQ/2: R_pd(n) = (VDDQ/2) / I, I flowing from the source into the replica.
      xra and xrb hold half = 0: the tables are the code's legs alone, as the driver has them.

    Each current is read T_READ before the end of its step; the code bits are read there too and must
    spell the counted code (a swapped bit fails). Code 0 must carry under I_OFF_MAX (every leg off,
    the half legs too): its resistance is taken as inf.
  half (zq_half.sp): an operating point of two static zq_cal instances (en = 1), both codes at 1 (a half
    leg is on only while its side's code is not 0), the ZQ pin and zqmid forced to VDDQ/2, half = 1
    in xrh and 0 in xrh0: the difference of their currents is the half-weight leg's alone,
    R_h,pu = (VDDQ - VDDQ/2) / (I_h - I_h0) (into the ZQ pin's sources) and R_h,pd = (VDDQ/2) /
    (I_h - I_h0) (out of zqmid's sources; the 1X legs and replica B's 1X leg cancel in the
    difference). The model takes each half leg in parallel with its side's code (model/zq.py);
    its weight against the 1X leg is printed by the zq bench.
  kick (zq_kick.sp) and comparator (zq_cmp.sp): one zq_cal wired as dq_slice wires it (half and en
    on one net, high: calibration running), every replica leg off (both codes 0), sel_pd = 0, so
    that out is the comparator on zq, with inn from zq_cal's zq_vref and inp (the ZQ pin) driven by
    a source behind R_IN (the ZQ node's own source resistance, 240 ohm || 240 ohm). The clock from
    a bench source (500 MHz, 20 ps edges, 100 ohm) into zq_cal's clk, through its clock gate;
    zqmid (the second comparator's inp on the same zq_vref) held at 0.4 VDDQ behind R_IN, so that
    comparator decides at every edge and kicks vref as a decided comparator does; out (after the
    selection) into one inverter, standing for the logic's input. The replica's devices idle
    through both decks (the block is the top's own).
    Why two decks: zq_vref's node (1 kohm, 10 pF) settles from the comparators' kickback with a
    time constant of 10.4 ns at tt, 15.0 ns at ss and 6.7 ns at ff, to 155, 103 and 246 uV below
    VDDQ/2 at the sampling edges (the ramp decks of commit eb4553d, `signoff sim
    signoff/dataslice.toml zq --corner C -j 1`; schematic). In the lane the state machine's flips
    come hundreds of cycles after calibration starts, with that node settled. A deck that waits
    for it to within 5 uV spends 13 to 23 cycles on the wait (26, 36 and 45 ns at ff, tt and ss;
    the ramp deck before this one took 57 edges in all, and at ss its up trip still saw vref 9 to
    11 uV short of settled). Here:
    kick: the input held at VDDQ/2 - SEARCH_SPAN (every decision 0) for KICK_EDGES rising edges
      from the operating point; vref at its last three edges, as one time constant
      (v_k = v_s + c a^k), gives its settled level v_s and tau (vref_settling), and, the node's
      response to its own start being linear, the start v_ic that cancels c a^k.
    comparator: the same bench with `.ic v(xzq.vref) = v_ic`, so that vref sits at v_s from the
      second edge on (within 0.6 uV at tt), and a search in ngspice's control language, edge by
      edge: the transient stops T_DECIDE after each rising edge, reads out, chooses the next
      edge's input on the grid VDDQ/2 + n SEARCH_STEP (|n| <= N_SPAN) and extends the input
      source's PWL with an edge of TR_SRC starting T_CHANGE after this edge, then resumes.
      The search: N_WARM edges at the window's foot; then, whatever each edge's history, a test
      at the window's middle and tests 2, 4, 8, ... grid steps further on while the decision
      holds, then a bisection of the last two, down to a bracket of COARSE_STEPS grid steps; then
      up: a test one grid step above the highest input decided 0 after a 0, each test after a 0
      (after a 1, first an edge at an input that decided 0 after a 1, or COARSE_STEPS lower),
      until the input one step above it decides 1 after a 0; then down, the mirror image, until
      the input one step below the lowest 1 after a 1 decides 0 after a 1. A next input outside
      the window, or more than MAX_EDGES edges, ends the search and fails the characterisation.
      Six edges at tt and ff, seven at ss; with the kick deck the set of four decks takes 67 to
      68 % fewer device-iterations than with the ramp (the page "The ZQ comparator's cost: a kick
      deck and a search for the ramp").
    The measurement reads the waveform on its own: each rising clock edge's input (inp - VDDQ/2,
    VDDQ/2 being half the deck's own vddq), its decision T_READ_CMP after it (out must read
    clearly 0 or 1), and fails where the search's reading of an edge differs or the count of
    edges does. An edge after a decision 0 (the first edge too: the latches start at 0) belongs
    to the up trip, one after a 1 to the down trip (the state machine's passes meet the trip from
    below after 0s and from above after 1s); each trip is the middle of the highest input decided
    0 and the lowest decided 1 among its edges, and a trip without both fails (outside the
    window). offset = the mean of the up and down trips (input-referred, against the ideal
    VDDQ/2, so the divider's own error is in it), hysteresis = up minus down, resolution = the
    wider bracket (or an overlap of the two sides, as span). vref at the four edges that bound
    the brackets must lie within VREF_SETTLED_MAX of v_s, or the characterisation fails.
Units: SI (ohm, V, s).
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass, asdict, field
from pathlib import Path

import numpy as np

from meas import ngspice
from model.zq import ZqModel, N_CODES

T_CODE = 250e-12          # s, each code of the replica sweep
T_READ = 10e-12           # s, read this long before the end of a code's step
STEP_REPLICA = 10e-12     # s, time step (and written grid) of the replica deck (against 5 ps
                          # the resistances within 1e-5 of themselves at tt: the page "The bring-up's
                          # cost", Trials)
TR_SRC = 20e-12           # s, edges of the bench sources
I_OFF_MAX = 1e-6          # A, largest current of a replica with every leg off
R_ZQ = 240.0              # ohm, the ZQ resistor (a precision part off the chip: no spread)

F_CLK = 500e6             # Hz, comparator clock (the calibration logic's clock)
R_IN = 120.0              # ohm, source resistance of the search's input on inp
SEARCH_SPAN = 4e-3        # V, the search window: VDDQ/2 +- SEARCH_SPAN (the span of the earlier ramp)
SEARCH_STEP = 0.1e-3      # V, the grid of the search's inputs: the width of each final bracket
N_SPAN = round(SEARCH_SPAN / SEARCH_STEP)   # grid steps on each side of VDDQ/2 (40)
COARSE_STEPS = 2          # the shared search stops at a bracket of at most this many grid steps;
                          # the up walk's step back after a 1 when no input has decided 0 after a 1
N_WARM = 1                # edges at the window's foot (-SEARCH_SPAN) before the first test
MAX_EDGES = 32            # the search's edges at most (6 or 7 at tt, ss and ff)
T_DECIDE = 0.30e-9        # s after a rising edge: the search reads out (it settles 66 to 119 ps
                          # after the edge at 0.1 to 0.2 mV of overdrive in the ramp decks of commit
                          # eb4553d at tt, ss and ff)
T_CHANGE = 0.35e-9        # s after a rising edge: the next input starts its TR_SRC edge (the
                          # comparator's input filter, 2 kohm and 200 fF, 0.4 ns at tt, then has
                          # 1.63 ns to settle)
T_READ_CMP = 0.90e-9      # s after a rising edge: where the measurement reads the decision (before
                          # the falling edge at half a period)
KICK_EDGES = 6            # rising edges of the kick deck; vref's settling is fitted on the last three
VREF_SETTLED_MAX = 5e-6   # V, largest distance of vref from its settled level at an edge that
                          # bounds a trip's bracket (5 % of SEARCH_STEP)
V_IC_MAX = 5e-3           # V, largest start offset of vref that the fit may ask for
A_MAX = 0.99              # largest ratio of vref's successive steps taken as one time constant
                          # (tau up to 100 clock periods; 10.4 ns at tt is a ratio of 0.83)
STEP_CMP = 10e-12         # s, the print step of the kick and comparator decks' transients
TMAX_CMP = 3e-12          # s, largest time step of the kick and comparator decks (at 5 ps the
                          # BSIM-CMG devices fail to converge as the StrongARM fires, "timestep too
                          # small" at tt; 3 ps gave the same decisions as 2 ps on the ramp deck at
                          # tt, ss and ff, both wire loads: the page "The bring-up's cost", Trials;
                          # on these decks 3 ps the same as 2 ps at tt and ff, and 4 ps a trip
                          # 0.30 mV higher at ff: the page "The ZQ comparator's cost: a kick deck
                          # and a search for the ramp", Trials)
LOGIC_HI = 0.8            # share of vdd above which an output reads 1 ...
LOGIC_LO = 0.2            # ... and below which it reads 0


@dataclass
class TripResult:
    trip_up: float        # V, inp - VDDQ/2 where the comparator flips 0 -> 1 (edges after a 0)
    trip_down: float      # V, where it flips 1 -> 0 (edges after a 1)
    span_up: float        # V, highest input decided 0 less the lowest decided 1 among the up
    span_down: float      # trip's edges (negative: a gap, the bracket's width), and the down's
    step: float           # V, the wider of the two brackets (-span), as measured
    edges: int            # clock edges judged
    bracket_edges: tuple = ()   # indices of the edges that bound the brackets: up 0, up 1,
                                # down 0, down 1

    @property
    def offset(self) -> float:
        return 0.5 * (self.trip_up + self.trip_down)

    @property
    def hysteresis(self) -> float:
        return self.trip_up - self.trip_down

    @property
    def resolution(self) -> float:
        return max(self.step, self.span_up, self.span_down)


@dataclass
class ZqChar:
    model: ZqModel
    trip: TripResult
    vref_error: float                     # V, zq_cal's vref - VDDQ/2 at the kick deck's first
                                          # clock edge (the divider's own error, before any kick)
    vref: VrefSettling | None = None      # zq_vref's settling, from the kick deck
    vref_settled_dev: float = math.nan    # V, vref's largest distance from its settled level at
                                          # the comparator deck's bracket edges
    cpu_s: dict = field(default_factory=dict)          # ngspice's analysis time of each deck
    cpu_process_s: dict = field(default_factory=dict)  # CPU time (user + system) of each deck

    def node_steps(self) -> dict:
        """V, the replica node's step of one code at the model's flip codes (pull-up pass: ZQ pin;
        pull-down pass: zqmid at that pull-up code), for comparing with the comparator's offset and
        resolution."""
        m = self.model
        up = [m.cmp(0, c, 0) for c in range(N_CODES)]
        if 1 not in up[1:]:
            return {}
        cu = up.index(1, 1)
        dn = [m.cmp(1, cu, c) for c in range(N_CODES)]
        out = {"pu_code": cu, "pu_step": m.v_zq(cu) - m.v_zq(cu - 1)}
        if 0 in dn[1:]:
            cd = dn.index(0, 1)
            out.update(pd_code=cd, pd_step=m.v_zqmid(cu, cd - 1) - m.v_zqmid(cu, cd))
        return out

    def to_json(self) -> dict:
        d = {"model": self.model.to_json(), "trip": asdict(self.trip), "offset": self.trip.offset,
             "hysteresis": self.trip.hysteresis, "resolution": self.trip.resolution,
             "vref_error": self.vref_error,
             "vref_settling": asdict(self.vref) if self.vref is not None else None,
             "vref_settled_dev": self.vref_settled_dev, "cpu_s": self.cpu_s,
             "cpu_process_s": self.cpu_process_s, "node_steps": self.node_steps()}
        return d


# ---------------------------------------------------------------------------------------------
# decks

def _counter_sources(prefix: str) -> list[str]:
    """Bench clocks counting a 6-bit code, bit k on net {prefix}k: code n from n T_CODE on."""
    L = []
    for k in range(6):
        per = 2 ** (k + 1) * T_CODE
        td = 2 ** k * T_CODE
        L.append(f"x{prefix}{k} {prefix}{k} 0 bench_clk per={per:.6e} td={td:.6e} "
                 f"tr={TR_SRC:.3e} rs=100")
        L.append(f"Cw_{prefix}{k} {prefix}{k} 0 {{cwire}}")
    return L


def cal_line(name: str, pu: str, pd: str, half: str, en: str, sel_pd: str, clk: str, out: str,
             zq: str, zqmid: str) -> str:
    """One instance of zq_cal (ip/spice/zq_cal.sp, the subcircuit that dq_slice instantiates):
    pu and pd each a bus written `c_` (bits on nets c0..c5) or one net for all six bits."""
    def bus(x: str) -> str:
        return (" ".join(f"{x[:-1]}{k}" for k in range(6)) if x.endswith("_")
                else " ".join([x] * 6))
    return (f"x{name} {bus(pu)} {bus(pd)} {half} {en} {sel_pd} {clk} {out} {zq} {zqmid} "
            f"vddq vdd 0 zq_cal")


def latch_ic(card: str, names: tuple[str, ...]) -> str:
    """An .ic or .nodeset line that starts both comparators' output latches of each zq_cal
    instance x<name> decided (q low, qb high)."""
    if card not in (".ic", ".nodeset"):
        raise ValueError(f"latch_ic: {card!r} is neither .ic nor .nodeset")
    return card + " " + " ".join(f"v(x{n}.{c}.q)=0 v(x{n}.{c}.qb)={{vdd}}"
                                 for n in names for c in ("xcu", "xcd"))


def replica_deck(header: Path, netlist: Path, sources: Path, parents: list[Path] = ()) -> str:
    t_stop = N_CODES * T_CODE
    L = ["* zq_char replica: each replica's resistance at every code with its pin at VDDQ/2, on two",
         "* instances of zq_cal (the slice's ZQ block)",
         f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
         f".include {sources}", "",
         "Vvddq vddq 0 {vdd}", "Vvdd vdd 0 {vdd}",
         "xlo lo 0 bench_level level=0", "Cw_lo lo 0 {cwire}",
         "xhi hi 0 bench_level level={vdd}", "Cw_hi hi 0 {cwire}"]
    L += _counter_sources("c")
    L += ["* both: the code gate open (en = 1), the half legs off (half = 0), the comparators'",
          "* clock held low",
          "* pull-up: code counted, pull-down off, ZQ pin forced to VDDQ/2",
          cal_line("ra", "c_", "lo", "lo", "hi", "lo", "lo", "outa", "zqa", "zqmida"),
          "Vfa zqa 0 {vdd/2}",
          "* pull-down: code counted, pull-up off (ZQ pin on the ZQ resistor), zqmid",
          "* forced to VDDQ/2",
          cal_line("rb", "lo", "c_", "lo", "hi", "lo", "lo", "outb", "zqb", "zqmidb"),
          "Vfb zqmidb 0 {vdd/2}",
          f"Rzqb zqb 0 {R_ZQ:g}",
          *(f"Cw_{n} {n} 0 {{cwire}}" for n in ("outa", "outb")),
          "* the comparators' output latches start decided (their DC problem also has the",
          "* metastable solution, which the transient then leaves at full speed)",
          latch_ic(".ic", ("ra", "rb")),
          "", ".control", "set num_threads=1",
          f"tran {STEP_REPLICA:.3e} {t_stop:.6e} 0 {STEP_REPLICA:.3e}",
          "rusage all",
          "linearize v(vddq) v(zqa) v(zqmidb) i(vfa) i(vfb) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)",
          "set wr_singlescale", "set wr_vecnames",
          "wrdata zq_replica.dat v(vddq) v(zqa) v(zqmidb) i(vfa) i(vfb) v(c0) v(c1) v(c2) v(c3) "
          "v(c4) v(c5)",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


HALF_VALUES = ["v_q", "v_zqh", "v_zqmidh", "i_pu_on", "i_pu_off", "i_pd_on", "i_pd_off"]


def half_deck(header: Path, netlist: Path, sources: Path, parents: list[Path] = ()) -> str:
    L = ["* zq_char half: the half-weight legs' resistance, an operating point at VDDQ/2, on two",
         "* instances of zq_cal (the slice's ZQ block)",
         f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
         f".include {sources}", "",
         "Vvddq vddq 0 {vdd}", "Vvdd vdd 0 {vdd}",
         "xlo lo 0 bench_level level=0", "Cw_lo lo 0 {cwire}",
         "xhi hi 0 bench_level level={vdd}", "Cw_hi hi 0 {cwire}",
         "* both codes at 1, the code gate open (en = 1), half on (xrh) and off (xrh0), both pins",
         "* forced to VDDQ/2, the comparators' clock held low",
         "xrh hi lo lo lo lo lo hi lo lo lo lo lo hi hi lo lo outh zqh zqmidh vddq vdd 0 zq_cal",
         "Vfh zqh 0 {vdd/2}", "Vfhm zqmidh 0 {vdd/2}",
         "xrh0 hi lo lo lo lo lo hi lo lo lo lo lo lo hi lo lo outh0 zqh0 zqmidh0 vddq vdd 0 zq_cal",
         "Vfh0 zqh0 0 {vdd/2}", "Vfhm0 zqmidh0 0 {vdd/2}",
         *(f"Cw_{n} {n} 0 {{cwire}}" for n in ("zqh", "zqmidh", "zqh0", "zqmidh0", "outh",
                                                "outh0")),
         "* the comparators' output latches taken from a decided state (their DC problem also has",
         "* the metastable solution)",
         latch_ic(".nodeset", ("rh", "rh0")),
         "", ".control", "set num_threads=1", "op", "rusage all",
         "let v_q = v(vddq)", "let v_zqh = v(zqh)", "let v_zqmidh = v(zqmidh)",
         "let i_pu_on = i(vfh)", "let i_pu_off = i(vfh0)",
         "let i_pd_on = i(vfhm)", "let i_pd_off = i(vfhm0)",
         *(f'echo "{n} = $&{n}"' for n in HALF_VALUES),
         "quit", ".endc", ".end", ""]
    return "\n".join(L)


def half_resistances(vals: dict) -> tuple[float, float]:
    """ohm, (R_h,pu, R_h,pd) from the half deck's values: the ZQ pin's source current with half on
    less that with half off, VDDQ - v(zqh) across the pull-up half leg (current into the source:
    positive), and zqmid's, v(zqmidh) across the pull-down half leg (current out of the source:
    negative). A wrong sign, no current or a missing value fails."""
    missing = [n for n in HALF_VALUES if n not in vals]
    if missing:
        raise ngspice.SimulationError(f"half deck: no value for {', '.join(missing)}")
    i_pu = vals["i_pu_on"] - vals["i_pu_off"]
    i_pd = -(vals["i_pd_on"] - vals["i_pd_off"])
    out = []
    for name, i, v in (("pull-up", i_pu, vals["v_q"] - vals["v_zqh"]),
                       ("pull-down", i_pd, vals["v_zqmidh"])):
        if not i > I_OFF_MAX:
            raise ngspice.SimulationError(
                f"{name} half leg carries {i:.3g} A: wrong sign or no current")
        if not v > 0:
            raise ngspice.SimulationError(f"{name} half leg has {v:.3g} V across it")
        out.append(v / i)
    return out[0], out[1]


def t_edge(k: int) -> float:
    """s, the 50 % instant of the comparator clock's rising edge k (0, 1, ...): the bench clock's
    first edge starts at half a period and rises over TR_SRC."""
    return 0.5 / F_CLK + 0.5 * TR_SRC + k / F_CLK


def _cmp_circuit(vin: str, ics: list[str], header: Path, netlist: Path, sources: Path,
                 parents: list[Path], title: str) -> list[str]:
    """The comparator's bench, shared by the kick deck and the comparator deck: one zq_cal wired as
    dq_slice wires it, its clock from a bench source, the input vin (a source line on inp_s) behind
    R_IN, zqmid held at 0.4 VDDQ behind R_IN, out into one inverter (the logic's input)."""
    per = 1 / F_CLK
    return [title,
            f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
            f".include {sources}", "",
            "Vvddq vddq 0 {vdd}", "Vvdd vdd 0 {vdd}",
            "xlo lo 0 bench_level level=0", "Cw_lo lo 0 {cwire}",
            "xen en 0 bench_level level={vdd}", "Cw_en en 0 {cwire}",
            f"xck clk 0 bench_clk per={per:.6e} td={per / 2:.6e} tr={TR_SRC:.3e} rs=100",
            "* every replica leg off (both codes 0), calibration running (half = en = 1), sel_pd = 0:",
            "* out is the zq comparator's; zqmid held at 0.4 VDDQ behind the input's source resistance",
            vin,
            f"Rin inp_s inp {R_IN:g}",
            "Vin2 inp2_s 0 {0.4*vdd}", f"Rin2 inp2_s inp2 {R_IN:g}",
            cal_line("zq", "lo", "lo", "en", "en", "lo", "clk", "out", "inp", "inp2"),
            "* the logic's input",
            "Nl1_p outl out vdd vdd pmos_lvt nfin=2" + ngspice.junction(2),
            "Nl1_n outl out 0 0 nmos_lvt nfin=2" + ngspice.junction(2),
            *(f"Cw_{n} {n} 0 {{cwire}}" for n in ("clk", "out", "outl")),
            "* the latches start from a decided state (their DC problem also has the metastable one)",
            latch_ic(".ic", ("zq",)), *ics]


CMP_VECTORS = "v(vddq) v(clk) v(inp) v(xzq.vref) v(out)"


def kick_deck(header: Path, netlist: Path, sources: Path, vdd: float,
              parents: list[Path] = ()) -> str:
    """The kick deck: the comparator's bench with its input held at the window's foot
    (VDDQ/2 - SEARCH_SPAN, every decision 0) for KICK_EDGES rising edges, from the operating
    point: zq_vref's node as it settles from the comparators' kickback."""
    t_stop = t_edge(KICK_EDGES - 1) + 0.1 / F_CLK
    L = _cmp_circuit(f"Vin inp_s 0 {vdd / 2 - SEARCH_SPAN:.9g}", [], header, netlist, sources,
                     parents, "* zq_char kick: zq_vref's node settling from the comparators' "
                     "kickback (one zq_cal instance, the slice's ZQ block)")
    L += ["", ".control", "set num_threads=1", "set norefvalue",
          f"tran {STEP_CMP:.3e} {t_stop:.6e} 0 {TMAX_CMP:.3e}",
          "rusage all",
          "set wr_singlescale", "set wr_vecnames",
          f"wrdata zq_kick.dat {CMP_VECTORS}",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


def _search_script(vdd: float) -> list[str]:
    """The comparator deck's control block: the search, edge by edge (module docstring). After
    each rising edge's decision, read T_DECIDE after it, the next edge's input is chosen and the
    input source's PWL extended with an edge of TR_SRC from T_CHANGE after this edge; the
    transient then resumes. Levels are grid indices n (input VDDQ/2 + n SEARCH_STEP)."""
    per = 1 / F_CLK
    foot = vdd / 2 - SEARCH_SPAN
    t_stop = t_edge(MAX_EDGES) + per
    return [
        ".control", "set num_threads=1", "set norefvalue",
        f"let zs_vth = {vdd / 2:.9g}", f"let zs_mid = {vdd / 2:.9g}", f"let zs_dv = {SEARCH_STEP:.6e}",
        f"let zs_per = {per:.6e}", f"let zs_te = {t_edge(0) + T_DECIDE:.6e}",
        f"let zs_tc = {t_edge(0) + T_CHANGE:.6e}", f"let zs_trs = {TR_SRC:.6e}",
        f"let zs_nspan = {N_SPAN}", f"let zs_ncoarse = {COARSE_STEPS}", f"let zs_nwarm = {N_WARM}",
        f"let zs_kmax = {MAX_EDGES}",
        "let zs_k = 0", "let zs_n = 0 - zs_nspan", "let zs_prev = 0", "let zs_lo = 0 - zs_nspan", "let zs_hi = zs_nspan",
        "let zs_h0u = -1000", "let zs_l1u = 1000", "let zs_h0d = -1000", "let zs_l1d = 1000",
        "let zs_phase = 0", "let zs_outside = 0", "let zs_spent = 0",
        "let zs_gal = 1", "let zs_gdir = 0", "let zs_gstep = 2",
        f"set pts = ( 0 {foot:.9g} {t_edge(0):.6e} {foot:.9g} )",
        "alter @vin[pwl] = [ $pts ]",
        "stop when time > $&zs_te",
        f"tran {STEP_CMP:.3e} {t_stop:.6e} 0 {TMAX_CMP:.3e}",
        "while zs_phase < 4",
        "  let zs_vo = v(out)[length(time) - 1]",
        "  let zs_d = 0",
        "  if zs_vo > zs_vth",
        "    let zs_d = 1",
        "  end",
        '  echo "zq_search: edge $&zs_k level $&zs_n decision $&zs_d"',
        "  * the brackets: up from the edges after a 0, down from those after a 1",
        "  if zs_prev = 0",
        "    if zs_d = 0",
        "      if zs_n > zs_h0u",
        "        let zs_h0u = zs_n",
        "      end",
        "    else",
        "      if zs_n < zs_l1u",
        "        let zs_l1u = zs_n",
        "      end",
        "    end",
        "  else",
        "    if zs_d = 0",
        "      if zs_n > zs_h0d",
        "        let zs_h0d = zs_n",
        "      end",
        "    else",
        "      if zs_n < zs_l1d",
        "        let zs_l1d = zs_n",
        "      end",
        "    end",
        "  end",
        "  let zs_nx = zs_n",
        "  * phase 0: the warm-up edges at the window's foot",
        "  if zs_phase = 0",
        "    let zs_nx = 0 - zs_nspan",
        "    if zs_k >= zs_nwarm - 1",
        "      let zs_phase = 1",
        "    end",
        "  end",
        "  * phase 1, whatever the edge's history: from the window's middle, steps of 2, 4, 8, ...",
        "  * grid steps away from it while the decision holds, then a bisection of the last two",
        "  if zs_phase = 1",
        "    if zs_k >= zs_nwarm",
        "      if zs_d = 1",
        "        let zs_hi = zs_n",
        "      else",
        "        let zs_lo = zs_n",
        "      end",
        "      if zs_gal = 1",
        "        if zs_gdir = 0",
        "          let zs_gdir = 1",
        "          if zs_d = 1",
        "            let zs_gdir = -1",
        "          end",
        "        else",
        "          if zs_d = 1",
        "            if zs_gdir = 1",
        "              let zs_gal = 0",
        "            end",
        "          else",
        "            if zs_gdir = -1",
        "              let zs_gal = 0",
        "            end",
        "          end",
        "        end",
        "      end",
        "    end",
        "    if zs_gal = 1",
        "      if zs_gdir = 0",
        "        let zs_nx = 0",
        "      else",
        "        let zs_nx = zs_n + zs_gdir * zs_gstep",
        "        let zs_gstep = 2 * zs_gstep",
        "        if zs_nx > zs_nspan",
        "          let zs_nx = zs_nspan",
        "          if zs_n = zs_nspan",
        "            let zs_nx = zs_nspan + 1",
        "          end",
        "        end",
        "        if zs_nx <= zs_lo",
        "          let zs_gal = 0",
        "        end",
        "      end",
        "    end",
        "    if zs_gal = 0",
        "      if zs_hi - zs_lo > zs_ncoarse",
        "        let zs_nx = floor((zs_lo + zs_hi) / 2)",
        "      else",
        "        let zs_phase = 2",
        "      end",
        "    end",
        "  end",
        "  * phase 2: up: test one grid step above the highest 0 after a 0, each test after a 0;",
        "  * after a 1, first down to a level that decided 0 after a 1 (or a coarse step down)",
        "  if zs_phase = 2",
        "    if zs_l1u - zs_h0u > 1",
        "      if zs_d = 1",
        "        let zs_nx = zs_n - zs_ncoarse",
        "        if zs_h0d > -1000",
        "          if zs_h0d < zs_n",
        "            let zs_nx = zs_h0d",
        "          end",
        "        end",
        "      else",
        "        let zs_nx = zs_h0u + 1",
        "        if zs_prev = 1",
        "          if zs_n > zs_h0u",
        "            let zs_nx = zs_n",
        "          end",
        "        end",
        "      end",
        "    else",
        "      let zs_phase = 3",
        "    end",
        "  end",
        "  * phase 3: down, the mirror image: test one grid step below the lowest 1 after a 1, each",
        "  * test after a 1; after a 0, first up to a level that decided 1 after a 0",
        "  if zs_phase = 3",
        "    if zs_l1d - zs_h0d > 1",
        "      if zs_d = 0",
        "        let zs_nx = zs_n + zs_ncoarse",
        "        if zs_l1u < 1000",
        "          if zs_l1u > zs_n",
        "            let zs_nx = zs_l1u",
        "          end",
        "        end",
        "      else",
        "        let zs_nx = zs_l1d - 1",
        "        if zs_prev = 0",
        "          if zs_n < zs_l1d",
        "            let zs_nx = zs_n",
        "          end",
        "        end",
        "      end",
        "    else",
        "      let zs_phase = 4",
        "    end",
        "  end",
        "  if zs_phase < 4",
        "    if zs_nx > zs_nspan",
        "      let zs_outside = 1",
        "      let zs_phase = 4",
        "    end",
        "    if zs_nx < 0 - zs_nspan",
        "      let zs_outside = 1",
        "      let zs_phase = 4",
        "    end",
        "    if zs_k + 1 >= zs_kmax",
        "      let zs_spent = 1",
        "      let zs_phase = 4",
        "    end",
        "  end",
        "  if zs_phase < 4",
        "    let zs_lv0 = zs_mid + zs_n * zs_dv",
        "    let zs_lv1 = zs_mid + zs_nx * zs_dv",
        "    let zs_t1 = zs_tc",
        "    let zs_t2 = zs_tc + zs_trs",
        "    set pts = ( $pts $&zs_t1 $&zs_lv0 $&zs_t2 $&zs_lv1 )",
        "    alter @vin[pwl] = [ $pts ]",
        "    let zs_prev = zs_d",
        "    let zs_n = zs_nx",
        "    let zs_k = zs_k + 1",
        "    let zs_te = zs_te + zs_per",
        "    let zs_tc = zs_tc + zs_per",
        "    delete all",
        "    stop when time > $&zs_te",
        "    resume",
        "  end",
        "end",
        "* on to where the measurement reads the last edge's decision",
        f"let zs_tend = zs_te + {T_READ_CMP - T_DECIDE + 0.02e-9:.6e}",
        "delete all",
        "stop when time > $&zs_tend",
        "resume",
        "let zs_edges = zs_k + 1",
        'echo "zq_search_edges = $&zs_edges"',
        'echo "zq_search_outside = $&zs_outside"',
        'echo "zq_search_spent = $&zs_spent"',
        "rusage all",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata zq_cmp.dat {CMP_VECTORS}",
        "quit", ".endc", ".end", ""]


def comparator_deck(header: Path, netlist: Path, sources: Path, vdd: float, v_ic: float,
                    parents: list[Path] = ()) -> str:
    """The comparator deck: the kick deck's bench with zq_vref's node started at v_ic (V, from
    vref_settling on the kick deck), the input driven by the search of _search_script."""
    foot = vdd / 2 - SEARCH_SPAN
    L = _cmp_circuit(f"Vin inp_s 0 pwl(0 {foot:.9g} {t_edge(0):.6e} {foot:.9g})",
                     ["* zq_vref's node started where the kick deck's fit puts it, so that it sits",
                      "* at its settled level from the second edge on (module docstring)",
                      f".ic v(xzq.vref)={v_ic:.9g}"],
                     header, netlist, sources, parents,
                     "* zq_char comparator: trip points of zq_cal's comparator on zq against its "
                     "zq_vref, found by a search on the ZQ pin (one zq_cal instance)")
    return "\n".join(L + [""] + _search_script(vdd))



# ---------------------------------------------------------------------------------------------
# measurements

def resistance_table(wf: ngspice.Waveforms, current: str, node: str, pull: str) -> np.ndarray:
    """ohm per code 0..63 from the replica deck's waveforms: the current through the forcing source
    `current` at the end of each code's step, the pin `node` (pull 'up': VDDQ - v(node) across the
    replica, current positive into the source; 'down': v(node) across it, current negative).
    The code bits c0..c5 must spell the counted code at each reading, and the resistance must fall
    at every code step (each code adds conductance)."""
    if pull not in ("up", "down"):
        raise ValueError(f"pull must be 'up' or 'down', not {pull!r}")
    t = wf.t
    r = np.full(N_CODES, math.inf)
    sign = 1.0 if pull == "up" else -1.0
    for n in range(N_CODES):
        ts = (n + 1) * T_CODE - T_READ
        k = int(np.searchsorted(t, ts))
        if k > 0 and (k >= len(t) or abs(t[k - 1] - ts) < abs(t[k] - ts)):
            k -= 1
        if abs(t[k] - ts) > 0.6 * STEP_REPLICA:
            raise ngspice.SimulationError(f"replica waveform holds no point at {ts:.4g} s")
        vddq = wf["v(vddq)"][k]
        bits = [int(wf[f"v(c{b})"][k] > vddq / 2) for b in range(6)]
        levels = [wf[f"v(c{b})"][k] / vddq for b in range(6)]
        if any(LOGIC_LO < x < LOGIC_HI for x in levels):
            raise ngspice.SimulationError(f"code bits undecided at {ts:.4g} s: {levels}")
        code = sum(b << j for j, b in enumerate(bits))
        if code != n:
            raise ngspice.SimulationError(f"code bits read {code} where the sweep holds {n}")
        i = sign * wf[current][k]
        v = vddq - wf[node][k] if pull == "up" else wf[node][k]
        if n == 0:
            if abs(i) > I_OFF_MAX:
                raise ngspice.SimulationError(
                    f"{pull} replica carries {abs(i):.3g} A with every leg off")
            continue
        if not i > 0:
            raise ngspice.SimulationError(
                f"{pull} replica current at code {n} is {i:.3g} A: wrong sign or no current")
        r[n] = v / i
    # every code adds conductance to the one before (binary legs: leg k outweighs legs 0..k-1),
    # so a table that does not fall at each step holds a code bit that never reached the legs
    rise = [n for n in range(2, N_CODES) if not r[n] < r[n - 1]]
    if rise:
        raise ngspice.SimulationError(
            f"{pull} replica's resistance does not fall from code {rise[0] - 1} to {rise[0]} "
            f"({r[rise[0] - 1]:.6g} to {r[rise[0]]:.6g} ohm): a code bit not reaching the legs?")
    return r


def _crossings(t: np.ndarray, x: np.ndarray, level: float, rising: bool) -> np.ndarray:
    a, b = x[:-1] - level, x[1:] - level
    k = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[k] + (level - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def clock_edges(t: np.ndarray, clk: np.ndarray, vdd: float) -> np.ndarray:
    """s, the rising edges of the comparator clock (vdd/2 crossings); fewer than two fail."""
    edges = _crossings(t, clk, vdd / 2, rising=True)
    if len(edges) < 2:
        raise ngspice.SimulationError(f"comparator clock: {len(edges)} rising edges")
    return edges


def decisions(t: np.ndarray, clk: np.ndarray, vin: np.ndarray, out: np.ndarray, vdd: float,
              t_read: float = T_READ_CMP):
    """(edge instants, input at each rising clock edge, decision read t_read after it), for every
    edge whose reading lies inside the waveform. The output must read clearly 0 or 1."""
    edges = clock_edges(t, clk, vdd)
    e = edges[edges + t_read <= t[-1]]
    if len(e) == 0:
        raise ngspice.SimulationError("comparator: no edge with its decision inside the waveform")
    v = np.interp(e, t, vin)
    o = np.interp(e + t_read, t, out)
    bad = (o > LOGIC_LO * vdd) & (o < LOGIC_HI * vdd)
    if np.any(bad):
        k = int(np.nonzero(bad)[0][0])
        raise ngspice.SimulationError(
            f"comparator output undecided ({o[k]:.3f} V) after the edge at {e[k]:.4g} s")
    return e, v, (o > vdd / 2).astype(int)


def _bracket(v: np.ndarray, d: np.ndarray, sel: np.ndarray, name: str):
    """(index of the highest input decided 0, index of the lowest decided 1) among the edges sel."""
    zeros = np.nonzero(sel & (d == 0))[0]
    ones = np.nonzero(sel & (d == 1))[0]
    if len(zeros) == 0 or len(ones) == 0:
        raise ngspice.SimulationError(
            f"comparator: the {name} trip is not bracketed ({len(zeros)} zeros, {len(ones)} ones "
            f"among the edges after a {0 if name == 'up' else 1}): it lies outside the searched "
            f"window of VDDQ/2 +- {SEARCH_SPAN * 1e3:g} mV, or the search ran out of edges")
    return int(zeros[np.argmax(v[zeros])]), int(ones[np.argmin(v[ones])])


def trip_points(v: np.ndarray, d: np.ndarray) -> TripResult:
    """Trip points from the inputs v at the edges and their decisions d, in order. An edge after
    a decision 0 (the first edge too: the latches start at 0) belongs to the up trip, one after a 1
    to the down trip; each trip is the middle of the highest input decided 0 and the lowest
    decided 1 among its edges."""
    v = np.asarray(v, dtype=float)
    d = np.asarray(d, dtype=int)
    if v.shape != d.shape or v.ndim != 1 or len(v) < 4:
        raise ValueError("trip_points: v and d must be equal arrays of at least 4 edges")
    if np.any((d != 0) & (d != 1)):
        raise ValueError("trip_points: a decision is neither 0 nor 1")
    prev = np.concatenate([[0], d[:-1]])
    out = {}
    for name, p in (("up", 0), ("down", 1)):
        i0, i1 = _bracket(v, d, prev == p, name)
        out[name] = (0.5 * (v[i0] + v[i1]), v[i0] - v[i1], (i0, i1))
    (tu, su, bu), (td, sd, bd) = out["up"], out["down"]
    return TripResult(trip_up=tu, trip_down=td, span_up=su, span_down=sd, step=max(-su, -sd),
                      edges=len(v), bracket_edges=bu + bd)


@dataclass
class VrefSettling:
    v0: float             # V, zq_vref's node at the operating point (t = 0)
    v_settled: float      # V, its settled level at the rising edges
    tau: float            # s, the time constant it settles with
    v_ic: float           # V, the start that puts it at v_settled from the second edge on


def vref_settling(t_edges: np.ndarray, v_edges: np.ndarray, v0: float) -> VrefSettling:
    """zq_vref's settling from the kick deck: v_edges (V) at the rising edges t_edges (s) of a run
    from the operating point v0 (V). The last three edges give, as one time constant
    (v_k = v_s + c a^k), a = (v3 - v2) / (v2 - v1), v_s = v3 + (v3 - v2) a / (1 - a), tau = -T / ln a;
    the node's response to its start being linear, starting it at v_ic = v0 - (v3 - v_s) e^(t3 / tau)
    cancels the term c a^k. A node that moves by less than 0.1 uV an edge is taken as settled
    (v_ic = v0); a ratio outside (0, A_MAX) or a start further than V_IC_MAX away fails."""
    t = np.asarray(t_edges, dtype=float)
    v = np.asarray(v_edges, dtype=float)
    if t.shape != v.shape or len(v) < 3 or not np.all(np.isfinite(v)):
        raise ngspice.SimulationError("vref settling: fewer than three edges or a value not finite")
    (t1, t2, t3), (v1, v2, v3) = t[-3:], v[-3:]
    if not (t1 < t2 < t3) or abs((t3 - t2) - (t2 - t1)) > 1e-3 * (t3 - t2):
        raise ngspice.SimulationError("vref settling: the last three edges are not evenly spaced")
    d1, d2 = v2 - v1, v3 - v2
    if max(abs(d1), abs(d2)) < 1e-7:
        return VrefSettling(v0=v0, v_settled=v3, tau=0.0, v_ic=v0)
    a = d2 / d1 if d1 != 0 else math.inf
    if not 0 < a < A_MAX:
        raise ngspice.SimulationError(
            f"vref settling: successive steps {d1 * 1e6:.3f} and {d2 * 1e6:.3f} uV do not shrink "
            "as one time constant")
    v_s = v3 + d2 * a / (1 - a)
    tau = -(t3 - t2) / math.log(a)
    v_ic = v0 - (v3 - v_s) * math.exp(t3 / tau)
    if abs(v_ic - v0) > V_IC_MAX:
        raise ngspice.SimulationError(
            f"vref settling: the fit asks for a start {(v_ic - v0) * 1e3:.3f} mV away")
    return VrefSettling(v0=v0, v_settled=v_s, tau=tau, v_ic=v_ic)


SEARCH_LINE = re.compile(r"zq_search: edge (\S+) level (.+?) decision (\S+)\s*$", re.M)


def search_log(text: str) -> list[tuple[int, int, int]]:
    """(edge, level index, decision) of each line the comparator deck's search printed; none, a
    garbled line or edges out of order fail."""
    rows = []
    for m in SEARCH_LINE.finditer(text):
        try:
            k, n, d = (int(round(float(x))) for x in m.groups())
        except ValueError as exc:
            raise ngspice.SimulationError(f"garbled search line: {m.group(0)!r}") from exc
        rows.append((k, n, d))
    if not rows:
        raise ngspice.SimulationError("the comparator deck printed no search line")
    if [r[0] for r in rows] != list(range(len(rows))) or any(r[2] not in (0, 1) for r in rows):
        raise ngspice.SimulationError("the comparator deck's search lines are out of order or "
                                      "hold a decision that is neither 0 nor 1")
    return rows


def kick_result(dat: Path, vdd: float) -> tuple[VrefSettling, float]:
    """From the kick deck's waveform file: zq_vref's settling (vref_settling on its KICK_EDGES
    rising edges) and vref - VDDQ/2 at its first edge (the divider's own error, before any kick).
    A file that stops early or a clock with another count of edges fails."""
    wk = ngspice.read_wrdata(dat, t_end=t_edge(KICK_EDGES - 1))
    ek = clock_edges(wk.t, wk["v(clk)"], vdd)
    if len(ek) != KICK_EDGES:
        raise ngspice.SimulationError(f"kick deck: {len(ek)} rising edges, not {KICK_EDGES}")
    settle = vref_settling(ek, np.interp(ek, wk.t, wk["v(xzq.vref)"]),
                           float(wk["v(xzq.vref)"][0]))
    return settle, float(np.interp(ek[0], wk.t, wk["v(xzq.vref)"] - wk["v(vddq)"] / 2))


def comparator_result(text: str, dat: Path, vdd: float,
                      settle: VrefSettling) -> tuple[TripResult, float]:
    """The trip points from the comparator deck's log text and waveform file, and vref's largest
    distance (V) from settle.v_settled at the edges that bound the brackets. Fails on a search
    that left the window or ran out of edges, a search line that disagrees with the waveform's
    decision at its edge, a count of edges that differs, or vref off its settled level there."""
    flags = ngspice.parse_values(text, ["zq_search_edges", "zq_search_outside", "zq_search_spent"])
    rows = search_log(text)
    if flags["zq_search_outside"] != 0:
        raise ngspice.SimulationError(
            f"comparator: the search needed an input outside VDDQ/2 +- {SEARCH_SPAN * 1e3:g} mV "
            f"after edge {len(rows) - 1}: a trip outside the searched window")
    if flags["zq_search_spent"] != 0:
        raise ngspice.SimulationError(f"comparator: the search did not close its brackets within "
                                      f"{MAX_EDGES} edges")
    wc = ngspice.read_wrdata(dat)
    vq = wc["v(vddq)"]
    e, v, d = decisions(wc.t, wc["v(clk)"], wc["v(inp)"] - vq / 2, wc["v(out)"], vdd)
    if len(e) != len(rows) or len(rows) != int(flags["zq_search_edges"]):
        raise ngspice.SimulationError(
            f"comparator: {len(e)} edges measured, {len(rows)} searched "
            f"({int(flags['zq_search_edges'])} counted)")
    miss = [k for k, (_, _, dk) in enumerate(rows) if dk != d[k]]
    if miss:
        raise ngspice.SimulationError(f"comparator: the search read {rows[miss[0]][2]} at edge "
                                      f"{miss[0]}, the measurement {d[miss[0]]}")
    trip = trip_points(v, d)
    vr = np.interp(e, wc.t, wc["v(xzq.vref)"])
    dev = float(max(abs(vr[i] - settle.v_settled) for i in trip.bracket_edges))
    if dev > VREF_SETTLED_MAX:
        raise ngspice.SimulationError(
            f"comparator: zq_vref {dev * 1e6:.2f} uV from its settled level at an edge that "
            f"bounds a trip (at most {VREF_SETTLED_MAX * 1e6:g} uV)")
    return trip, dev


def _cpu(text: str) -> float:
    """ngspice's own analysis time from a log (its clock, not the process's CPU time)."""
    hits = re.findall(r"^\s*Total analysis time\s*(?:\(seconds\))?\s*=\s*(\S+)", text, re.M)
    return float(hits[-1]) if hits else float("nan")


def _run_cpu(deck: Path, log: Path) -> tuple[str, float]:
    """Run one deck; (its log, the CPU seconds of the ngspice process: user plus system time of
    the child, as meas.characterise counts its block runs: that process's own, so that it holds
    while other runs go on side by side, meas.pool)."""
    return ngspice.run_timed(deck, log)


CAL_FILE = "ip/spice/zq_cal.sp"   # the slice's ZQ block (dq_slice instantiates it), a parent of
                                  # zq_replica, zq_vref and zq_comparator: included, not a cell


def parents(root: Path, netlist_text: str) -> list[Path]:
    """zq_cal, the parent of the ZQ cells that every deck here instantiates, unless the netlist
    holds it already. A missing file fails."""
    if re.search(r"^\s*\.subckt\s+zq_cal\s", netlist_text, re.M | re.I):
        return []
    f = Path(root) / CAL_FILE
    if not f.is_file():
        raise ngspice.SimulationError(f"missing {f}")
    return [f]


def characterise(header: Path, netlist: Path, run_dir: Path, vdd: float,
                 root: Path | None = None) -> ZqChar:
    """Run the four decks in run_dir (one after the other) and build the ZQ model with its
    details."""
    root = Path(root) if root is not None else Path(__file__).resolve().parents[1]
    sources = root / "bench/models/sources.sp"
    for f in (Path(header), Path(netlist), sources):
        if not Path(f).is_file():
            raise ngspice.SimulationError(f"missing input file {f}")
    par = parents(root, Path(netlist).read_text())
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cpu, cpu_process = {}, {}

    deck = run_dir / "zq_replica.sp"
    deck.write_text(replica_deck(Path(header), Path(netlist), sources, par))
    text, cpu_process["replica"] = _run_cpu(deck, run_dir / "zq_replica.log")
    cpu["replica"] = _cpu(text)
    wf = ngspice.read_wrdata(run_dir / "zq_replica.dat", t_end=N_CODES * T_CODE, step=STEP_REPLICA)
    vddq = float(np.median(wf["v(vddq)"]))
    if abs(vddq - vdd) > 1e-3 * vdd:
        raise ngspice.SimulationError(f"replica deck ran at vddq {vddq:.4g} V, not {vdd:.4g} V")
    r_pu = resistance_table(wf, "i(vfa)", "v(zqa)", "up")
    r_pd = resistance_table(wf, "i(vfb)", "v(zqmidb)", "down")

    deck = run_dir / "zq_half.sp"
    deck.write_text(half_deck(Path(header), Path(netlist), sources, par))
    text, cpu_process["half"] = _run_cpu(deck, run_dir / "zq_half.log")
    cpu["half"] = _cpu(text)
    r_half_pu, r_half_pd = half_resistances(ngspice.parse_values(text, HALF_VALUES))

    deck = run_dir / "zq_kick.sp"
    deck.write_text(kick_deck(Path(header), Path(netlist), sources, vdd, par))
    text, cpu_process["kick"] = _run_cpu(deck, run_dir / "zq_kick.log")
    cpu["kick"] = _cpu(text)
    settle, vref_error = kick_result(run_dir / "zq_kick.dat", vdd)

    deck = run_dir / "zq_cmp.sp"
    deck.write_text(comparator_deck(Path(header), Path(netlist), sources, vdd, settle.v_ic, par))
    text, cpu_process["comparator"] = _run_cpu(deck, run_dir / "zq_cmp.log")
    cpu["comparator"] = _cpu(text)
    trip, dev = comparator_result(text, run_dir / "zq_cmp.dat", vdd, settle)

    model = ZqModel(r_pu=r_pu, r_pd=r_pd, vddq=vddq, offset=trip.offset, r_zq=R_ZQ,
                    r_half_pu=r_half_pu, r_half_pd=r_half_pd)
    res = ZqChar(model=model, trip=trip, vref_error=vref_error, vref=settle,
                 vref_settled_dev=dev, cpu_s=cpu, cpu_process_s=cpu_process)
    (run_dir / "zq_char.json").write_text(json.dumps(res.to_json(), indent=1))
    return res


def characterise_zq(header: Path, netlist: Path, run_dir: Path, vdd: float) -> ZqModel:
    """The ZQ model at the corner of header/netlist, from the four decks of characterise."""
    return characterise(header, netlist, run_dir, vdd).model
