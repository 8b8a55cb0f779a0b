"""ZQ characterisation: the replica's resistance per code and the comparator's trip point, on
transistors at the corner, made into model.zq.ZqModel.

Three ngspice decks, written into the run folder and run one after the other, each through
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
  comparator (zq_cmp.sp): one zq_cal wired as dq_slice wires it (half and en on one net, high:
    calibration running), every replica leg off (both codes 0), sel_pd = 0, so that out is the
    comparator on zq, with inn from zq_cal's zq_vref and inp (the ZQ pin) a slow ramp from a source
    behind R_IN (the ZQ node's own source resistance, 240 ohm || 240 ohm), up from VDDQ/2 - RAMP_SPAN
    to VDDQ/2 + RAMP_SPAN, held, then down again. The up ramp rises RAMP_STEP per clock cycle up to
    FINE_HI and RAMP_STEP_COARSE above it; the down ramp falls RAMP_STEP_COARSE a cycle down to
    FINE_HI, RAMP_STEP down to FINE_LO and RAMP_STEP_COARSE below (the trip points of every corner
    lie between FINE_LO and FINE_HI). The up ramp is fine from its start because zq_vref's node
    settles from the comparators' kickback over the first 60 ns or so (at its sampling edges about
    0.16 mV with today's 1 kohm and 10 pF, 1.3 mV with the earlier 10 kohm and 1 pF, a time constant
    near 12 ns, at tt), so the up trip keeps the timing of a ramp of RAMP_STEP over the whole span;
    the down ramp comes later, with the node nearly settled (at ss its trip came one RAMP_STEP
    higher than with the uniform ramp: docs/cost-bringup.md). The inputs at the clock edges between
    FINE_LO and FINE_HI are those of a ramp of RAMP_STEP over the whole span; a trip outside that
    window is found at the coarse step, and its resolution says so. The clock from a bench
    source (500 MHz, 20 ps edges, 100 ohm) into zq_cal's clk, through its clock gate; zqmid (the
    second comparator's inp on the same zq_vref) held at 0.4 VDDQ behind R_IN, so that comparator
    decides at every edge and kicks vref as a decided comparator does; out (after the selection) into
    one inverter, standing for the logic's input. Each rising clock edge's input (inp - VDDQ/2, VDDQ/2 being half
    the deck's own vddq) is paired with the output half a period later. The trip point of each ramp
    is the middle of the span between the highest input decided 0 and the lowest decided 1;
    offset = the mean of the up and down trips (input-referred, against the ideal VDDQ/2, so the
    divider's own error is in it), hysteresis = up minus down, resolution = the larger of the ramp's
    step at the trip points and their spans.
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
                          # the resistances within 1e-5 of themselves at tt: docs/cost-bringup.md)
TR_SRC = 20e-12           # s, edges of the bench sources
I_OFF_MAX = 1e-6          # A, largest current of a replica with every leg off
R_ZQ = 240.0              # ohm, the ZQ resistor (a precision part off the chip: no spread)

F_CLK = 500e6             # Hz, comparator clock (the calibration logic's clock)
R_IN = 120.0              # ohm, source resistance of the ramp on inp
RAMP_SPAN = 4e-3          # V, the ramp runs over VDDQ/2 +- RAMP_SPAN
RAMP_STEP = 0.2e-3        # V per clock cycle, inside the fine window
RAMP_STEP_COARSE = 1e-3   # V per clock cycle, outside it
FINE_LO = -3e-3           # V against VDDQ/2: the fine window, which holds the trip points of every
FINE_HI = 1e-3            # corner (-0.23 to -0.06 mV in the zq bench's runs at tt, ss and ff)
T_HOLD = 4e-9             # s, hold before the ramp, at its top and after it
STEP_CMP = 10e-12         # s, written grid of the comparator deck
TMAX_CMP = 3e-12          # s, largest time step of the comparator deck (at 5 ps the BSIM-CMG devices
                          # fail to converge as the StrongARM fires, "timestep too small" at tt;
                          # 3 ps gave the same decisions as 2 ps at tt, ss and ff, both wire
                          # loads: docs/cost-bringup.md)
LOGIC_HI = 0.8            # share of vdd above which an output reads 1 ...
LOGIC_LO = 0.2            # ... and below which it reads 0


@dataclass
class TripResult:
    trip_up: float        # V, inp - VDDQ/2 where the up ramp flips 0 -> 1
    trip_down: float      # V, where the down ramp flips 1 -> 0
    span_up: float        # V, width of the up ramp's undecided span (negative: no overlap)
    span_down: float      # V
    step: float           # V, the ramp's step between the edges at the trip points (the larger
                          # of the two ramps'), as measured
    edges: int            # clock edges judged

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
    vref_error: float                     # V, zq_cal's vref - VDDQ/2 at the first clock edge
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
             "vref_error": self.vref_error, "cpu_s": self.cpu_s,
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


def _cycles(dv: float, step: float) -> int:
    n = dv / step
    if n < 0.5 or abs(n - round(n)) > 1e-6:
        raise ValueError(f"a ramp segment of {dv * 1e3:.4g} mV is not a whole number of "
                         f"{step * 1e3:.4g} mV steps")
    return int(round(n))


def ramp_segments(up: bool = True) -> list[tuple[float, float]]:
    """(input against VDDQ/2, V; time from the start of the ramp, s) at the corners of the up ramp
    (fine to FINE_HI, coarse to +RAMP_SPAN) or of the down ramp (coarse to FINE_HI, fine to
    FINE_LO, coarse to -RAMP_SPAN). Each segment lasts a whole number of clock cycles, so the edges
    of the fine segments meet the inputs of a ramp of RAMP_STEP over the whole span."""
    per = 1 / F_CLK
    if up:
        pts, legs = [(-RAMP_SPAN, 0.0)], ((FINE_HI, RAMP_STEP), (RAMP_SPAN, RAMP_STEP_COARSE))
    else:
        pts, legs = [(RAMP_SPAN, 0.0)], ((FINE_HI, RAMP_STEP_COARSE), (FINE_LO, RAMP_STEP),
                                        (-RAMP_SPAN, RAMP_STEP_COARSE))
    for v, step in legs:
        v0, t0 = pts[-1]
        pts.append((v, t0 + _cycles(abs(v - v0), step) * per))
    return pts


def ramp_times() -> tuple[float, float, float, float, float]:
    """s: start of the up ramp, its end, start of the down ramp, its end, the stop time."""
    t0 = T_HOLD
    t1 = t0 + ramp_segments(True)[-1][1]
    t2 = t1 + T_HOLD
    t3 = t2 + ramp_segments(False)[-1][1]
    return t0, t1, t2, t3, t3 + T_HOLD


def ramp_pwl(vdd: float) -> str:
    """The ramp source's PWL: held at VDDQ/2 - RAMP_SPAN, up, held at the top, down, held."""
    t0, t1, t2, t3, _ = ramp_times()
    mid = vdd / 2
    pts = [(0.0, mid - RAMP_SPAN)]
    pts += [(t0 + t, mid + v) for v, t in ramp_segments(True)]
    pts += [(t2 + t, mid + v) for v, t in ramp_segments(False)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.9g}" for t, v in pts) + ")"


def comparator_deck(header: Path, netlist: Path, sources: Path, vdd: float,
                    parents: list[Path] = ()) -> str:
    t_stop = ramp_times()[4]
    per = 1 / F_CLK
    L = ["* zq_char comparator: trip point of zq_cal's comparator on zq against its zq_vref, slow ramp",
         "* up and down on the ZQ pin, one instance of zq_cal (the slice's ZQ block)",
         f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
         f".include {sources}", "",
         "Vvddq vddq 0 {vdd}", "Vvdd vdd 0 {vdd}",
         "xlo lo 0 bench_level level=0", "Cw_lo lo 0 {cwire}",
         "xen en 0 bench_level level={vdd}", "Cw_en en 0 {cwire}",
         f"xck clk 0 bench_clk per={per:.6e} td={per / 2:.6e} tr={TR_SRC:.3e} rs=100",
         "* every replica leg off (both codes 0), calibration running (half = en = 1), sel_pd = 0:",
         "* out is the zq comparator's; zqmid held at 0.4 VDDQ behind the ramp's source resistance",
         f"Vin inp_s 0 {ramp_pwl(vdd)}",
         f"Rin inp_s inp {R_IN:g}",
         "Vin2 inp2_s 0 {0.4*vdd}", f"Rin2 inp2_s inp2 {R_IN:g}",
         cal_line("zq", "lo", "lo", "en", "en", "lo", "clk", "out", "inp", "inp2"),
         "* the logic's input",
         "Nl1_p outl out vdd vdd pmos_lvt nfin=2" + ngspice.junction(2),
         "Nl1_n outl out 0 0 nmos_lvt nfin=2" + ngspice.junction(2),
         *(f"Cw_{n} {n} 0 {{cwire}}" for n in ("clk", "out", "outl")),
         "* the latches start from a decided state (their DC problem also has the metastable one)",
         latch_ic(".ic", ("zq",)),
         "", ".control", "set num_threads=1",
         f"tran {STEP_CMP:.3e} {t_stop:.6e} 0 {TMAX_CMP:.3e}",
         "rusage all",
         "linearize v(vddq) v(clk) v(inp) v(xzq.vref) v(out)",
         "set wr_singlescale", "set wr_vecnames",
         "wrdata zq_cmp.dat v(vddq) v(clk) v(inp) v(xzq.vref) v(out)",
         "quit", ".endc", ".end", ""]
    return "\n".join(L)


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


def decisions(t: np.ndarray, clk: np.ndarray, vin: np.ndarray, out: np.ndarray, vdd: float):
    """(input at each rising clock edge, decision read half a period later), for every edge that has
    a next edge. The output must read clearly 0 or 1."""
    edges = _crossings(t, clk, vdd / 2, rising=True)
    if len(edges) < 4:
        raise ngspice.SimulationError(f"comparator clock: {len(edges)} rising edges")
    half = 0.5 * np.diff(edges)
    e = edges[:-1]
    v = np.interp(e, t, vin)
    o = np.interp(e + half, t, out)
    bad = (o > LOGIC_LO * vdd) & (o < LOGIC_HI * vdd)
    if np.any(bad):
        k = int(np.nonzero(bad)[0][0])
        raise ngspice.SimulationError(
            f"comparator output undecided ({o[k]:.3f} V) after the edge at {e[k]:.4g} s")
    return v, (o > vdd / 2).astype(int)


def _trip(v: np.ndarray, d: np.ndarray, name: str) -> tuple[float, float, float]:
    """(trip point, span, the ramp's step there): the step is the largest input difference between
    consecutive edges of which one lies between the highest 0 and the lowest 1 (both included)."""
    ones, zeros = v[d == 1], v[d == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise ngspice.SimulationError(f"comparator: the {name} ramp never flips "
                                      f"({len(ones)} ones, {len(zeros)} zeros)")
    v0, v1 = zeros.max(), ones.min()
    lo, hi = min(v0, v1), max(v0, v1)
    inside = (v >= lo) & (v <= hi)
    near = inside[:-1] | inside[1:]
    dv = np.abs(np.diff(v))[near]
    return 0.5 * (v0 + v1), v0 - v1, float(dv.max()) if dv.size else 0.0


def trip_points(v: np.ndarray, d: np.ndarray) -> TripResult:
    """Trip points of a ramp that rises to its top and falls again: v the input at each edge,
    d the decisions. The up ramp is every edge up to the first at the top, the down ramp the rest."""
    v = np.asarray(v, dtype=float)
    d = np.asarray(d, dtype=int)
    if v.shape != d.shape or len(v) < 4:
        raise ValueError("trip_points: v and d must be equal arrays of at least 4 edges")
    top = int(np.argmax(v))
    up_v, up_d = v[:top + 1], d[:top + 1]
    dn_v, dn_d = v[top:], d[top:]
    tu, su, stu = _trip(up_v, up_d, "up")
    td, sd, std = _trip(dn_v, dn_d, "down")
    return TripResult(trip_up=tu, trip_down=td, span_up=su, span_down=sd, step=max(stu, std),
                      edges=len(v))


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
    """Run both decks in run_dir (one after the other) and build the ZQ model with its details."""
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

    deck = run_dir / "zq_cmp.sp"
    deck.write_text(comparator_deck(Path(header), Path(netlist), sources, vdd, par))
    text, cpu_process["comparator"] = _run_cpu(deck, run_dir / "zq_cmp.log")
    cpu["comparator"] = _cpu(text)
    t_stop = ramp_times()[4]
    wc = ngspice.read_wrdata(run_dir / "zq_cmp.dat", t_end=t_stop, step=STEP_CMP)
    vq = wc["v(vddq)"]
    v, d = decisions(wc.t, wc["v(clk)"], wc["v(inp)"] - vq / 2, wc["v(out)"], vdd)
    trip = trip_points(v, d)
    e0 = _crossings(wc.t, wc["v(clk)"], vdd / 2, True)[0]
    vref_error = float(np.interp(e0, wc.t, wc["v(xzq.vref)"] - vq / 2))

    model = ZqModel(r_pu=r_pu, r_pd=r_pd, vddq=vddq, offset=trip.offset, r_zq=R_ZQ,
                    r_half_pu=r_half_pu, r_half_pd=r_half_pd)
    res = ZqChar(model=model, trip=trip, vref_error=vref_error, cpu_s=cpu,
                 cpu_process_s=cpu_process)
    (run_dir / "zq_char.json").write_text(json.dumps(res.to_json(), indent=1))
    return res


def characterise_zq(header: Path, netlist: Path, run_dir: Path, vdd: float) -> ZqModel:
    """The ZQ model at the corner of header/netlist, from the replica and comparator decks."""
    return characterise(header, netlist, run_dir, vdd).model
