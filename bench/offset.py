"""The offset bench: the preamp and both slicers with threshold mismatch on every device, each
slicer's trip point on the real preamp with both slicers clocked, Vref trained on the DAC's grid,
and each slicer's residual offset referred to its own input, worst over fixed mismatch seeds.

Mismatch: for each seed (1..N_SEEDS), the bench writes its own copy of the cells of
$SIGNOFF_NETLIST into $SIGNOFF_DIR: rx_preamp and two copies of rx_slicer (one for the even and one
for the odd slicer, so that each has its own draw), every device line with BSIM-CMG's instance
parameter delvtrand = sigma x z, sigma = sigma_vt2 x sqrt(2 / (nfin x m)), z a standard normal
drawn from numpy's generator seeded by (seed, CRC-32 of "instance.device"): the same seed gives
each device the same z whatever the sizes, so two sizings compare on the same draws. sigma_vt2 is
$SIGNOFF_SIGMA_VT2 or, without it, the header's sigma_vt2 parameter (both given must agree). A
block whose devices the bench cannot reach (a subcircuit call inside, a device with no nfin, a
delvtrand already set) is an error. The IP's files are never touched.

Deck of one seed (offset_sNN.sp), every stimulus a bench source through a real impedance:
  pad: a level source behind 40 ohm (the order of the DRAM driver and the channel) into the pad's
    200 fF; vref: the Vref DAC (ip/spice/vref_dac.sp as that file stands, included by the deck),
    instantiated as dq_slice instantiates it (xvref vr0..vr5 vref vddq vss), on the slice's vddq
    (a source at vdd, as in the lane), its six code bits from level sources behind 1 kohm
    (bench_level's), vref with its wire load and the preamp's gate as its only load; en: bench_level at vdd; the strobe: two complementary bench_clk at 4 GHz (20 ps edges, 100
    ohm), sclk clocking the even slicer and sclk_b the odd one, as strobe_delay's out and outb do;
    each slicer's q into a 2/2-fin inverter (the demux's inputs), every bench net with {cwire}.
  1. DC sweep of the pad (slicer clocks low: precharge) with the DAC on code c0, the grid's code
     nearest the data's centre v_c: the preamp's DC trip point; the code c1 that would centre it
     (nearest to v_c less the preamp's pad-referred offset from the DAC's own level at c0, vref at
     the sweep's point at v_c) is set on the DAC's code bits for the rest.
  2. DC sweep of the pad at vref(c1): the preamp's DC trip there (the searches' centre) and its DC
     transfer, written for a comparison of gains; vref at its point at v_c is the Vref the search
     runs on. Each sweep's first point is an operating point (the deck runs no other).
  3. Transient: each slicer's trip point found by bisection on the pad's level, the deck's own
     control loop steering the pad once every half strobe period (ngspice's stop / alter /
     resume). A slicer's threshold depends on the other slicer's last decision (the other's
     precharge kicks the shared preamp outputs as this one samples), so the other slicer's
     decision just before each measuring edge is forced: the pad moves to the forcing level
     (F_FORCE below or above the measuring level) T_FORCE after the measuring edge, 40 ps ahead of
     the other slicer's edge, and back to the next measuring level T_BACK after it, 100 ps ahead
     of the next measuring edge. Four searches in turn: the even slicer after the odd one's 0, after
     its 1, then the odd slicer after the even one's 0 and 1; each halves its bracket N_BISECT times
     (the second of a slicer N_BISECT1 times, in a bracket around its first trip cut on the same
     cells); a search whose decisions all came out alike moves to the next bracket over. The
     control loop reads each forced decision 210 ps after its edge: one that did not go as
     intended doubles F_FORCE (up to F_MAX) and the measuring decision after it steers nothing. The loop only steers the stimulus:
     every decision is read afterwards from the written waveforms (meas.offset), each measuring
     decision classed by the other slicer's actual last decision; decisions on a pad that moved
     within STEADY_WINDOW before the edge (the forced ones) are left out.
Each slicer's trip is read at the instant its clock crosses vdd/2 at its pin. Its trip for random
data is the mean of its two conditional trips; their difference is its hysteresis (printed, not
part of the offset). The forcing pulse's tail at the next measuring edge (about 0.6 % of F_FORCE
at the pad) pulls the two conditional trips apart in opposite directions and leaves the mean.
Training and referral (meas.offset.train): the Vref code whose threshold for the pair is nearest
v_c, each slicer's residual at the pad times the preamp's small-signal differential gain at that
slicer's trip point, measured on the same seed's netlist in the same transient: the slope of
v(outp) - v(outn) just ahead of the slicer's measuring edges against the pad's level there (its
search's levels, a few mV about its trip). The DC transfer's slope (step 2) is printed beside it:
in DC the slicers' floating tail nodes leak through their input gates, and at ss one seed's
transfer jumped by up to 2 mV between points. When the trained code differs from c1, the offsets measured at c1 stand for those at
the trained code (the preamp's input common mode moves by about 4 mV a code); the detail line
names both codes.
The data's centre v_c = VDDQ x (1 + 34 / (34 + 40)) / 2: the middle of the read levels with the
DRAM's 34 ohm driver against the 40 ohm termination to VDDQ.

ngspice reports the first pause of the `tran` command as "Too many iterations without convergence"
(the later ones as "pause requested"); check_pauses accepts exactly that one line at the first stop.
The DAC's levels (the levels that training picks from, its grid and INL at the corner): the DAC
carries no mismatch in the bench and its only load is the preamp's gate, so they are simulated
once a corner, not in every seed: a levels deck (offset_levels_first.sp) of the same circuit with
nominal cells runs one operating point at each code c0 - LEVELS_FIRST .. c0 + LEVELS_FIRST before
the seeds; a seed whose c1 - N_LEVELS .. c1 + N_LEVELS reaches beyond them gets them from a second
deck (offset_levels_more.sp) after the seeds. Each seed's own vref at c0 and at c1 (steps 1 and 2)
must agree with the levels deck's within LEVEL_TOL (10 uV), or the bench fails.
Known limits: the DAC's levels are its operating points with the slicers in precharge; the
trip points (and so the offsets) are measured on code c1 only and stand for those at the trained
code when it differs (the detail line names both). Vref moves with the slicers' kicks through the
DAC's own output impedance and decoupling, inside every transient decision.
Seeds: --seeds N (default N_SEEDS = 20, the sign-off count) runs seeds SEED0 .. SEED0 + N - 1, and
-j J runs J of them at once (default 1); the seed count is a count, never a time, and a seed's
figures do not depend on N or J.
Cost: about 22 to 30 measuring decisions and 6 to 8 ns of transient a seed. With the DAC's 144
devices in the deck each iteration costs several times the 62 devices' alone: the 20 seeds at tt
took 1,098 s of ngspice analysis time (`signoff sim signoff/dataslice.toml offset --corner tt -j 1`,
commit b8920d9, Sparse, on a loaded machine; 55 s a seed) against 174 s with the 1 kohm source it
replaced (the runs of rx_slicer.sp's table, KLU); at 20 seeds and three corners about 55 CPU
minutes against 13 (signoff/dataslice.toml gives the bench 45 minutes). Where a seed's time went
and what was cut (the DAC's levels once a corner, the seed deck's nine other operating points,
the quiet start, the second search's bracket, the tolerances): docs/cost-offset-delay.md.
Figures (each parsed from ngspice's own output: its printed values and the written waveforms):
  worst_mv       the largest residual magnitude at a slicer's input, either slicer, every seed
  seeds          seeds simulated (every seed must succeed: one failed seed fails the bench)
  sigma_vt2_mv   the two-fin threshold sigma drawn, as the deck's own source of {sigma_vt2} reads
  rms_mv         rms of the residuals at the slicers' inputs (both slicers, every seed)
  hysteresis_mv  the largest difference of a slicer's two conditional trips, at its input
  resolution_mv  the largest bracket (or overlap) that a trip was found in, at the slicer's input
  sigma_mv, sigma_one_mv, worst_hyst_mv, est999_mv, sigma_u95_mv, est999_u95_mv
                 meas.offset.offset_stats over the seeds (its comment block): the residuals' rms,
                 one slicer's own sigma, the worst residual plus half its slicer's hysteresis, the
                 99.9 % estimate, the sigma's upper 95 % bound and the estimate on it
  cpu_s          the CPU of every ngspice process of the bench (os.wait4: meas.ngspice.totals)
and one `detail:` line per seed.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from meas import ngspice
from meas import offset as om

N_SEEDS = 20              # the sign-off count; --seeds sets another
DAC_FILE = "ip/spice/vref_dac.sp"   # the Vref DAC, as it stands (dq_slice includes the same)
SEED0 = 1                 # seeds SEED0 .. SEED0 + N_SEEDS - 1
BLOCKS = {"xpre": ("rx_preamp", "rx_preamp_mm"), "xse": ("rx_slicer", "rx_slicer_me"),
          "xso": ("rx_slicer", "rx_slicer_mo")}
R_PAD = 40.0              # ohm
C_PAD = 200e-15           # F, times {cspread}
R_CODE = 1e3              # ohm, the code bits' source impedance (bench_level's)
N_LEVELS = 3              # training picks from the DAC's levels at c1 - N_LEVELS .. c1 + N_LEVELS
LEVELS_FIRST = N_LEVELS + 4   # the levels deck before the seeds: codes c0 +- LEVELS_FIRST; a
                          # seed whose c1 +- N_LEVELS reaches beyond gets them in a second deck
LEVEL_TOL = 10e-6         # V, Vref at c0 and at c1 in a seed's deck against the levels deck's
T_CLK = 250e-12           # s, 4 GHz strobe
TD_EVEN = 40e-12          # s, start of the first rising edge of sclk (50 % at 50 ps); the
                          # transient starts from its operating point, so the time before the
                          # first edge is quiet (290 ps before: 250 time points of nothing)
TR_CLK = 20e-12           # s
T_REF0 = 50e-12           # s, the first even edge (50 %): the search's first reference edge
T_FORCE = 85e-12          # s, after a measuring edge, the pad moves to the forcing level ...
T_BACK = 150e-12          # s, ... and back to the next measuring level (25 ps after the forced
                          # slicer's edge, 100 ps ahead of the next measuring edge)
T_TAIL = 20e-12           # s, after the last measuring edge's next edge
F_FORCE = 10e-3           # V at the pad, forcing level's distance from the measuring level,
F_MAX = 80e-3             # doubled each time the forced slicer did not decide as intended
B0 = 6e-3                 # V at the pad: a slicer's first bracket, the DC trip +- B0; its
B1 = 1.5e-3               # second, the first trip +- B1. A search whose decisions all come out
N_WIDEN_MAX = 6           # alike moves to the next bracket over, at most N_WIDEN_MAX times a seed
N_BISECT = 6              # halvings of the first bracket (12 mV / 2^6 = 0.1875 mV at the pad)
N_BISECT1 = 4             # halvings of the second (3 mV / 2^4, the same cells: its bracket is
                          # cut on the grid of the first trip +- k x 0.1875 mV). B1 was 3 mV
                          # with 5 halvings, whose first test (the first trip +- 1.5 mV) always
                          # came out towards the first trip: a slicer's hysteresis at the pad is
                          # under 1.1 mV (docs/cost-offset-delay.md)
N_STOPS_MAX = 240         # stops allowed a seed (two a strobe period)
T_MAX_STEP = 1e-12        # s, largest time step: on seed 1 (tt) 2 ps moved the odd slicer's trip by
                          # 1.7 mV at the pad, 1.5 ps by 0.4 mV, 1 ps by 0.05 mV against 0.5 ps
                          # (5 ps fails to converge as the slicers fire)
OPTIONS = [".options noopiter reltol=5e-3 abstol=1e-10"]
                          # noopiter: every operating point of this deck needs gmin stepping, so
                          # the direct attempt before it (100 iterations) is skipped; reltol and
                          # abstol as the lane's deck (docs/cost-offset-delay.md: the trip points
                          # of every seed against the default tolerances). Sparse: with the Vref
                          # DAC in the deck, KLU lost the operating point at a code change on seed
                          # 28 (ss; singular matrix), Sparse did not, in 51 s of analysis against
                          # about 65 s with KLU
DC1_SPAN, DC1_STEP = 60e-3, 2e-3       # V, first DC sweep: v_c +- span (its trip picks c1 only;
                                       # linear between 2 mV points it lies within 0.1 uV of
                                       # that at 0.25 mV, on the second sweeps of 20 seeds)
DC2_SPAN, DC2_STEP = 25e-3, 0.25e-3    # V, second DC sweep (the gain)
R_DRAM, R_TERM = 34.0, 40.0            # ohm, the read levels' divider


def data_centre(vddq: float) -> float:
    return vddq * (1 + R_DRAM / (R_DRAM + R_TERM)) / 2


# ---------------------------------------------------------------------------------------------
# the netlist copy with mismatch

class NetlistError(RuntimeError):
    """The cells cannot be given their mismatch."""


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_block(text: str, name: str) -> list[str]:
    """The logical lines of .subckt name ... .ends in a netlist."""
    lines = _logical_lines(text)
    start = [k for k, l in enumerate(lines)
             if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\s", l, re.I)]
    if len(start) != 1:
        raise NetlistError(f"the netlist holds {len(start)} definitions of {name}")
    for k in range(start[0] + 1, len(lines)):
        if re.match(r"^\s*\.ends\b", lines[k], re.I):
            return lines[start[0]:k + 1]
        if re.match(r"^\s*\.subckt\b", lines[k], re.I):
            break
    raise NetlistError(f"{name} has no .ends")


def _ends(line: str, new_name: str) -> str:
    """A renamed block's closing line: `.ends` with the block's new name, if it names one (the
    project's reader of decks, meas.devcount through meas.overstress, holds `.ends NAME` to the
    `.subckt` it closes)."""
    f = line.split()
    return f"{f[0]} {new_name}" if len(f) > 1 else line


def draw(seed: int, key: str) -> float:
    return float(np.random.default_rng([seed, zlib.crc32(key.encode())]).standard_normal())


def mismatched(block: list[str], new_name: str, inst: str, seed: int, sigma_vt2: float
               ) -> tuple[list[str], list[tuple[str, int, float]]]:
    """The block renamed, each N device with its delvtrand; and (device, fins, delvtrand) each."""
    out, devs = [], []
    for line in block:
        s = line.strip()
        if re.match(r"^\.subckt\b", s, re.I):
            f = s.split()
            f[1] = new_name
            out.append(" ".join(f))
            continue
        if re.match(r"^\.ends\b", s, re.I):
            out.append(_ends(s, new_name))
            continue
        if s[:1] in ("X", "x"):
            raise NetlistError(f"{block[0].split()[1]}: subcircuit call {s.split()[0]} inside; "
                               "its devices would get no mismatch")
        if s[:1] in ("M", "m"):
            raise NetlistError(f"{block[0].split()[1]}: device {s.split()[0]} is not a BSIM-CMG "
                               "(N) instance")
        if s[:1] in ("N", "n"):
            low = s.lower()
            if "delvtrand" in low:
                raise NetlistError(f"{s.split()[0]} already carries delvtrand")
            mf = re.search(r"\bnfin\s*=\s*([0-9.]+)", low)
            if not mf:
                raise NetlistError(f"{s.split()[0]} has no nfin")
            mm = re.search(r"\bm\s*=\s*([0-9.]+)", low)
            fins = float(mf.group(1)) * (float(mm.group(1)) if mm else 1.0)
            if not fins > 0:
                raise NetlistError(f"{s.split()[0]}: {fins} fins")
            name = s.split()[0]
            dv = sigma_vt2 * math.sqrt(2.0 / fins) * draw(seed, f"{inst}.{name.lower()}")
            devs.append((name, int(round(fins)), dv))
            out.append(f"{s} delvtrand={dv:.6e}")
            continue
        out.append(line)
    if not devs:
        raise NetlistError(f"{block[0].split()[1]} has no devices")
    return out, devs


def mismatch_netlist(text: str, seed: int, sigma_vt2: float) -> tuple[str, dict]:
    parts, devs = [f"* cells of the offset bench, seed {seed}: every device with delvtrand = "
                   f"{sigma_vt2 * 1e3:g} mV x sqrt(2 / nfin) x z (written by bench/offset.py)"], {}
    for inst, (cell, new) in BLOCKS.items():
        lines, d = mismatched(subckt_block(text, cell), new, inst, seed, sigma_vt2)
        parts += lines + [""]
        devs[inst] = d
    return "\n".join(parts) + "\n", devs


def nominal_netlist(text: str) -> str:
    """The bench's cells without mismatch (for the DAC's levels deck): each block of BLOCKS under
    its bench name, its device lines as the IP has them."""
    parts = ["* cells of the offset bench's levels deck: nominal, no mismatch "
             "(written by bench/offset.py)"]
    for inst, (cell, new) in BLOCKS.items():
        block = subckt_block(text, cell)
        f = block[0].split()
        f[1] = new
        body = [_ends(l.strip(), new) if re.match(r"^\s*\.ends\b", l, re.I) else l
                for l in block[1:]]
        parts += [" ".join(f)] + body + [""]
    return "\n".join(parts) + "\n"


def header_sigma(header_text: str) -> float | None:
    hits = re.findall(r"^\s*\.param\s+sigma_vt2\s*=\s*(\S+)", header_text, re.M | re.I)
    return float(hits[-1]) if hits else None


# ---------------------------------------------------------------------------------------------
# the deck

def code_bits(code: int) -> list[int]:
    """The six bits of a Vref code, least significant first."""
    if not 0 <= int(code) < om.N_CODES:
        raise ValueError(f"Vref code {code} is not a 6-bit code")
    return [(int(code) >> k) & 1 for k in range(6)]


def set_code_lines(var: str) -> list[str]:
    """Control lines that put the code held in the vector var on the DAC's six code sources."""
    L = [f"let cw = {var}"]
    for k in range(6):
        L += ["let bk = cw - 2 * floor(cw / 2)", "let cw = floor(cw / 2)",
              "let vb = bk * $vdds", "set vbs = \"$&vb\"", f"alter vb{k} dc = $vbs"]
    return L


def bench_lines(header: Path, cells: Path, sources: Path, dac: Path, vddq: float, title: str
                ) -> list[str]:
    """The bench's circuit (everything ahead of .control), shared by a seed's deck and the DAC's
    levels deck: cells holds rx_preamp_mm, rx_slicer_me and rx_slicer_mo (with a seed's mismatch,
    or nominal for the levels)."""
    vc = data_centre(vddq)
    c0 = om.nearest_code(vc, vddq)
    nets = ["pad", "vref", "en", "sclk", "sclk_b", "outp", "outn", "qe", "qeb", "qo", "qob",
            "qel", "qol"] + [f"vr{k}" for k in range(6)]
    return [title,
         f".include {header}", f".include {cells}", f".include {sources}", f".include {dac}", "",
         "Vdd vdd 0 {vdd}",
         "* the DAC's supply, as the lane's vddq",
         "Vvddq vddq 0 {vdd}",
         "* the header's sigma_vt2, for ngspice to print",
         "Vsig sig 0 {sigma_vt2}", "Rsig sig 0 1meg",
         f"Vlvl pad_s 0 dc {vc:.9g}", f"Rpad pad_s pad {R_PAD:g}",
         f"Cpad pad 0 {{{C_PAD:.4g}*cspread}}",
         "* the Vref DAC as dq_slice instantiates it, its code bits from level sources behind "
         f"{R_CODE:g} ohm",
         *(f"Vb{k} vr{k}_s 0 dc {{vdd*{b}}}" for k, b in enumerate(code_bits(c0))),
         *(f"Rb{k} vr{k}_s vr{k} {R_CODE:g}" for k in range(6)),
         "xvref vr0 vr1 vr2 vr3 vr4 vr5 vref vddq 0 vref_dac",
         "xen en 0 bench_level level={vdd}",
         f"xsclk sclk 0 bench_clk per={T_CLK:.4g} td={TD_EVEN:.4g} tr={TR_CLK:.3g} rs=100",
         f"xsclkb sclk_b 0 bench_clk per={T_CLK:.4g} td={TD_EVEN + T_CLK / 2:.4g} "
         f"tr={TR_CLK:.3g} rs=100",
         "xpre pad vref en outp outn vdd 0 rx_preamp_mm",
         "xse outp outn sclk qe qeb vdd 0 rx_slicer_me",
         "xso outp outn sclk_b qo qob vdd 0 rx_slicer_mo",
         "* the demux's inputs on q",
         "Nle_p qel qe vdd vdd pmos_lvt nfin=2" + ngspice.junction(2),
         "Nle_n qel qe 0 0 nmos_lvt nfin=2" + ngspice.junction(2),
         "Nlo_p qol qo vdd vdd pmos_lvt nfin=2" + ngspice.junction(2),
         "Nlo_n qol qo 0 0 nmos_lvt nfin=2" + ngspice.junction(2),
         *(f"Cw_{n} {n} 0 {{cwire}}" for n in nets),
         "* the output latches start decided (their DC problem also has the metastable state)",
         ".ic v(qe)=0 v(qeb)={vdd} v(qo)=0 v(qob)={vdd}",
         *OPTIONS]


def levels_deck(header: Path, cells: Path, sources: Path, dac: Path, vddq: float,
                codes: list[int], tag: str) -> str:
    """The DAC's levels deck: the bench's circuit with nominal cells (no mismatch: the DAC carries
    none in the bench, and its only load is the preamp's gate), one operating point at each code
    of codes, the code set on the DAC's code sources (slicer clocks low: precharge, as in a seed's
    DC sweeps), each printed as lvl_code_K / lvl_vref_K."""
    codes = [int(c) for c in codes]
    if not codes or len(set(codes)) != len(codes):
        raise ValueError(f"levels deck: codes {codes}: none, or one given twice")
    L = bench_lines(header, cells, sources, dac, vddq,
                    f"* offset bench, the Vref DAC's levels ({tag}): nominal rx_preamp and "
                    "rx_slicer, vref from vref_dac")
    L += ["", ".control", "set num_threads=1", "save v(vref) v(vdd) v(sig)"]
    for k, c in enumerate(codes):
        L += [f"alter vb{j} dc = {vddq * b:.9g}" for j, b in enumerate(code_bits(c))]
        L += ["op", f"let lvl_code_{k} = {c}", f"let lvl_vref_{k} = v(vref)",
              f"let lvl_vdd_{k} = v(vdd)", f"print lvl_code_{k} lvl_vref_{k} lvl_vdd_{k}"]
    L += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(L)


def read_levels(text: str, codes: list[int], vdd: float) -> dict[int, float]:
    """{code: V} from a levels deck's output: every code asked for, printed once, at vdd."""
    ngspice.check_log(text)
    names = [f"lvl_{x}_{k}" for k in range(len(codes)) for x in ("code", "vref", "vdd")]
    v = ngspice.parse_values(text, names)
    out: dict[int, float] = {}
    for k, c in enumerate(codes):
        if v[f"lvl_code_{k}"] != c:
            raise ngspice.SimulationError(f"the levels deck printed code {v[f'lvl_code_{k}']:g} "
                                          f"for its level {k}, code {c} asked")
        if abs(v[f"lvl_vdd_{k}"] - vdd) > 1e-6:
            raise ngspice.SimulationError(f"the levels deck ran at vdd {v[f'lvl_vdd_{k}']:.6g} V, "
                                          f"not {vdd:.6g} V")
        out[int(c)] = v[f"lvl_vref_{k}"]
    return out


def levels_first(vddq: float) -> list[int]:
    """The codes whose levels are simulated before the seeds: c0 +- LEVELS_FIRST (clipped to the
    code range), c0 the grid's code nearest the data's centre."""
    c0 = om.nearest_code(data_centre(vddq), vddq)
    return list(range(max(0, c0 - LEVELS_FIRST), min(om.N_CODES - 1, c0 + LEVELS_FIRST) + 1))


def codes_for(c1: int) -> list[int]:
    """The codes whose levels training may pick from for a seed searched on code c1."""
    return sorted({min(max(c1 + k, 0), om.N_CODES - 1) for k in range(-N_LEVELS, N_LEVELS + 1)})


def levels_about(levels: dict[int, float], c1: int) -> dict[int, float]:
    """The levels of codes_for(c1), each of which must have been simulated."""
    miss = [c for c in codes_for(c1) if c not in levels]
    if miss:
        raise ngspice.SimulationError(f"no simulated DAC level at code(s) {miss}")
    return {c: levels[c] for c in codes_for(c1)}


def deck(header: Path, cells: Path, sources: Path, dac: Path, vddq: float, seed: int) -> str:
    vc = data_centre(vddq)
    lsb = vddq * om.VREF_SPAN / (om.N_CODES - 1)
    v60 = vddq * om.VREF_LO
    t_end = T_REF0 + (N_STOPS_MAX + 4) * T_CLK
    k1 = int(round(DC1_SPAN / DC1_STEP))     # the DC sweeps' points at the data's centre
    k2 = int(round(DC2_SPAN / DC2_STEP))
    L = bench_lines(header, cells, sources, dac, vddq,
                    f"* offset bench, seed {seed}: rx_preamp and both rx_slicer with mismatch, "
                    "Vref from vref_dac")
    L += [
         "", ".control", "set num_threads=1",
         "save v(pad) v(pad_s) v(vref) v(outp) v(outn) v(sclk) v(sclk_b) v(qe) v(qo) v(vdd) v(sig)",
         "* the first DC sweep's first point is the deck's first operating point (code c0)",
         f"dc vlvl {vc - DC1_SPAN:.9g} {vc + DC1_SPAN:.9g} {DC1_STEP:.6g}",
         "let sigma_vt2_mv = v(sig)[0] * 1000",
         "let vdd_v = v(vdd)[0]",
         "* the DAC's level at c0 in this deck: vref at the sweep's point at the data's centre",
         f"let vref_c0 = v(vref)[{k1}]",
         "print sigma_vt2_mv vdd_v vref_c0",
         "* values that later plots need travel as variables",
         "set vdds = \"$&vdd_v\"", "set vref_c0s = \"$&vref_c0\"",
         "let vd = v(outp) - v(outn)",
         "meas dc tpre0 when vd=0 cross=1",
         "let opre = tpre0 - $vref_c0s",
         f"let c1 = floor(({vc:.9g} - opre - {v60:.9g}) / {lsb:.9g} + 0.5)",
         "if c1 lt 0", "  let c1 = 0", "end",
         f"if c1 gt {om.N_CODES - 1}", f"  let c1 = {om.N_CODES - 1}", "end",
         "print tpre0 c1",
         "set c1s = \"$&c1\"",
         *set_code_lines("$c1s"),
         "* the second DC sweep's first point is the operating point at code c1",
         f"dc vlvl {vc - DC2_SPAN:.9g} {vc + DC2_SPAN:.9g} {DC2_STEP:.6g}",
         "let vd = v(outp) - v(outn)",
         "meas dc tpre1 when vd=0 cross=1",
         "* Vref the search runs on: vref at the sweep's point at the data's centre (code c1)",
         f"let vr1 = v(vref)[{k2}]",
         "print vr1",
         "set wr_singlescale", "set wr_vecnames",
         f"wrdata offset_s{seed:02d}_dc.dat v(pad) vd",
         "set lvs = \"$&tpre1\"",
         "alter vlvl dc = $lvs",
         f"stop when time > {T_REF0 + T_FORCE:.6e}",
         f"tran 1e-12 {t_end:.6e} 0 {T_MAX_STEP:.3e}",
         "* the loop's vectors live in the transient's plot",
         "let c = $lvs",
         f"let vhalf = {vddq / 2:.6g}",
         f"let lo0 = c - {B0:.6e}", f"let hi0 = c + {B0:.6e}", "let lo = lo0", "let hi = hi0",
         "let lvl = c", "let ph = 0", "let nb = 0", "let n0 = 0", "let n1 = 0", "let nwide = 0",
         "let nwide0 = 0",
         "let skip = 1",
         f"let nbmax = {N_BISECT}",
         f"let ff = {F_FORCE:.6e}", "let fcond = -1", "let fsl = 1", "let bad = 0",
         "let sub = 0", "let nstop = 0", f"let m = {T_REF0:.6e}",
         "while ph lt 4",
         "  if sub eq 0",
         "    * did the last forcing hold? (the forced slicer's q, 210 ps after its edge)",
         "    if fcond ge 0",
         "      let kk = length(time) - 1",
         "      if fsl eq 1",
         "        let fq = v(qo)[kk] gt vhalf",
         "      else",
         "        let fq = v(qe)[kk] gt vhalf",
         "      end",
         "      if fq ne fcond",
         "        let bad = 1",
         "        let ff = 2 * ff",
         "      end",
         "    end",
         "    * just ahead of the other slicer's edge: the forcing level, below or above; for",
         "    * the next search's condition when the coming reading ends this search",
         "    let phn = ph",
         "    if nb eq nbmax - 1",
         "      if n0 * n1 gt 0",
         "        if ph eq 0",
         "          let phn = 1",
         "        end",
         "        if ph eq 2",
         "          let phn = 3",
         "        end",
         "      end",
         "    end",
         "    let cond = phn - 2 * floor(phn / 2)",
         "    let fcond = cond",
         "    if ph lt 2",
         "      let fsl = 1",
         "    else",
         "      let fsl = 0",
         "    end",
         "    let lf = lvl + ff * (2 * cond - 1)",
         "    set lvs = \"$&lf\"",
         "    alter vlvl dc = $lvs",
         "    let sub = 1",
         f"    let tstop = m + {T_BACK:.6e}",
         "  else",
         "    * just after the other slicer's edge: read the last decision, set the next level",
         "    let kk = length(time) - 1",
         "    if ph lt 2",
         "      let dd = v(qe)[kk] gt vhalf",
         "    else",
         "      let dd = v(qo)[kk] gt vhalf",
         "    end",
         "    let sw = 0",
         "    if skip + bad ge 1",
         "      * the first reading of a search, or one after a forcing that did not hold: no step",
         "      let skip = 0",
         "      let bad = 0",
         "    else",
         "      if dd eq 1",
         "        let hi = lvl",
         "        let n1 = n1 + 1",
         "      else",
         "        let lo = lvl",
         "        let n0 = n0 + 1",
         "      end",
         "      let nb = nb + 1",
         "      if nb ge nbmax",
         "        let nb = 0",
         "        if n0 * n1 gt 0",
         "          * bracketed: the next search",
         "          let ph = ph + 1",
         "          let c2 = (lo + hi) / 2",
         "          if ph eq 2",
         "            let sw = 1",
         "          end",
         "          if ph - 2 * floor(ph / 2) eq 1",
         "            * the slicer's other condition: around the trip just found",
         f"            let lo0 = c2 - {B1:.6e}",
         f"            let hi0 = c2 + {B1:.6e}",
         f"            let nbmax = {N_BISECT1}",
         "          else",
         f"            let lo0 = c - {B0:.6e}",
         f"            let hi0 = c + {B0:.6e}",
         f"            let nbmax = {N_BISECT}",
         "          end",
         "        else",
         "          * every decision alike: the trip lies beyond the bracket; the next one",
         "          * over, from the last level decided (which counts as one side's decision)",
         "          let w = hi0 - lo0",
         "          let nwide = nwide + 1",
         "          if n1 eq 0",
         "            let lo0 = lo",
         "            let hi0 = lo + w",
         "            let n0 = 1",
         "            let n1 = 0",
         "          else",
         "            let hi0 = hi",
         "            let lo0 = hi - w",
         "            let n0 = 0",
         "            let n1 = 1",
         "          end",
         "        end",
         "        let lo = lo0",
         "        let hi = hi0",
         "        if nwide eq nwide0",
         "          let n0 = 0",
         "          let n1 = 0",
         "        end",
         "        let nwide0 = nwide",
         "      end",
         "    end",
         "    if ph - 2 * floor(ph / 2) ne fcond",
         "      * the next measuring edge was forced for the other condition: no step on it",
         "      if sw eq 0",
         "        let skip = 1",
         "      end",
         "    end",
         f"    if nwide gt {N_WIDEN_MAX}",
         "      let ph = 8",
         "    end",
         f"    if ff gt {F_MAX:.6e}",
         "      let ph = 7",
         "    end",
         "    let lvl = (lo + hi) / 2",
         "    set lvs = \"$&lvl\"",
         "    alter vlvl dc = $lvs",
         "    let sub = 0",
         "    if sw eq 1",
         f"      let m = m + {T_CLK / 2:.6e}",
         "      let skip = 1",
         "      let fcond = -1",
         "    else",
         f"      let m = m + {T_CLK:.6e}",
         "    end",
         f"    let tstop = m + {T_FORCE:.6e}",
         "  end",
         "  let nstop = nstop + 1",
         f"  if nstop ge {N_STOPS_MAX}",
         "    let ph = 9",
         "  end",
         "  if ph lt 4",
         "    set tss = \"$&tstop\"",
         "    delete all",
         "    stop when time > $tss",
         "    resume",
         "  end",
         "end",
         "* one more period, so that the last decision is read ahead of the next edge",
         f"let tstop = m + {T_TAIL:.6e}",
         "set tss = \"$&tstop\"",
         "delete all",
         "stop when time > $tss",
         "resume",
         "let phase_end = ph",
         "let n_stops = nstop",
         "let f_force_mv = ff * 1000",
         "print phase_end n_stops f_force_mv",
         f"wrdata offset_s{seed:02d}.dat v(pad) v(pad_s) v(sclk) v(sclk_b) v(qe) v(qo) "
         "v(outp) v(outn) v(vref)",
         "rusage all",
         "quit", ".endc", ".end", ""]
    return "\n".join(L)


def _cpu(text: str) -> float:
    hits = re.findall(r"^\s*Total analysis time\s*(?:\(seconds\))?\s*=\s*(\S+)", text, re.M)
    if not hits:
        raise ngspice.SimulationError("ngspice printed no analysis time")
    return float(hits[-1])


def check_pauses(text: str) -> None:
    """ngspice reports the first pause of the `tran` command (its first stop) as "Too many
    iterations without convergence" followed by "tran simulation interrupted", and every later
    pause of `resume` as "pause requested". Exactly that one is accepted: the message anywhere
    else, or a pause reported any other way, fails the run."""
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    bad = [k for k, l in enumerate(lines) if "too many iterations without convergence" in l.lower()]
    met = [k for k, l in enumerate(lines) if "condition met: stop" in l.lower()]
    if len(bad) > 1 or not met:
        raise ngspice.SimulationError(f"ngspice log: {len(bad)} convergence failures, "
                                      f"{len(met)} pauses")
    if bad:
        k = bad[0]
        if not (k >= 1 and k - 1 == met[0] and k + 1 < len(lines)
                and lines[k + 1].lower() == "tran simulation interrupted"):
            raise ngspice.SimulationError(f"ngspice log: {lines[k]} (not at the first pause)")


def run_seed(seed: int, header: Path, netlist_text: str, sources: Path, dac: Path, run_dir: Path,
             vdd: float, sigma_vt2: float) -> tuple[str, dict]:
    """One seed's deck run: (ngspice's output, the draws {instance: [(device, fins, V)]})."""
    cells_text, devs = mismatch_netlist(netlist_text, seed, sigma_vt2)
    cells = run_dir / f"offset_s{seed:02d}_cells.sp"
    cells.write_text(cells_text)
    d = run_dir / f"offset_s{seed:02d}.sp"
    d.write_text(deck(header, cells, sources, dac, vdd, seed))
    return ngspice.run(d, run_dir / f"offset_s{seed:02d}.log"), devs


def run_levels(codes: list[int], tag: str, header: Path, netlist_text: str, sources: Path,
               dac: Path, run_dir: Path, vdd: float) -> tuple[dict[int, float], float]:
    """The DAC's levels at codes from one levels deck (offset_levels_TAG.sp, nominal cells):
    ({code: V}, ngspice's analysis time)."""
    cells = run_dir / "offset_nominal_cells.sp"
    cells.write_text(nominal_netlist(netlist_text))
    d = run_dir / f"offset_levels_{tag}.sp"
    d.write_text(levels_deck(header, cells, sources, dac, vdd, codes, tag))
    text = ngspice.run(d, run_dir / f"offset_levels_{tag}.log")
    return read_levels(text, codes, vdd), _cpu(text)


def levels_from_logs(run_dir: Path, vdd: float) -> dict[int, float]:
    """Every DAC level that the levels decks of a run folder printed (offset_levels_*.log, each
    read against its own deck's codes); a code read twice must agree within 1 nV."""
    out: dict[int, float] = {}
    logs = sorted(run_dir.glob("offset_levels_*.log"))
    if not logs:
        raise ngspice.SimulationError(f"{run_dir}: no levels deck's log (offset_levels_*.log)")
    for log in logs:
        deck_text = log.with_suffix(".sp").read_text()
        codes = [int(c) for c in re.findall(r"^let lvl_code_\d+ = (\d+)$", deck_text, re.M)]
        for c, x in read_levels(log.read_text(), codes, vdd).items():
            if c in out and abs(out[c] - x) > 1e-9:
                raise ngspice.SimulationError(f"the DAC's level at code {c} read twice differs")
            out[c] = x
    return out


def check_levels(seed: int, v: dict, levels: dict[int, float], vdd: float) -> dict[int, float]:
    """A seed's Vref at c0 (v["vref_c0"]) and at c1 (v["vr1"], code v["c1"]), read in its own
    deck, against the levels decks' levels (each within LEVEL_TOL); the levels training picks
    from (codes_for(c1)), each of which must have been simulated."""
    c0 = om.nearest_code(data_centre(vdd), vdd)
    c1 = int(v["c1"])
    for c, name in ((c0, "vref_c0"), (c1, "vr1")):
        if c not in levels:
            raise ngspice.SimulationError(f"seed {seed}: no simulated DAC level at code {c}")
        if not abs(levels[c] - v[name]) <= LEVEL_TOL:
            raise ngspice.SimulationError(
                f"seed {seed}: Vref at code {c} read {v[name] * 1e3:.6f} mV in the seed's deck "
                f"and {levels[c] * 1e3:.6f} mV in the levels deck (more than "
                f"{LEVEL_TOL * 1e6:g} uV apart)")
    return levels_about(levels, c1)


def seed_code(text: str) -> int:
    """The Vref code c1 that a seed's deck searched on, from its output."""
    c = ngspice.parse_values(text, ["c1"])["c1"]
    if c != int(c) or not 0 <= c < om.N_CODES:
        raise ngspice.SimulationError(f"the deck printed code {c:g} for c1")
    return int(c)


def read_seed(seed: int, text: str, run_dir: Path, vdd: float, sigma_vt2: float,
              levels: dict[int, float]) -> tuple[om.SeedResult, float, dict]:
    """One seed's result from its ngspice output (text) and the waveforms it wrote in run_dir,
    trained on levels ({code: V}, the levels decks' DAC levels): (result, ngspice's analysis
    time, the printed values). Every check of the run is made here."""
    ngspice.check_log(text)
    check_pauses(text)
    names = ["sigma_vt2_mv", "vdd_v", "vref_c0", "tpre0", "c1", "vr1", "phase_end", "n_stops"]
    v = ngspice.parse_values(text, names)
    if abs(v["vdd_v"] - vdd) > 1e-6:
        raise ngspice.SimulationError(f"the deck ran at vdd {v['vdd_v']:.6g} V, not {vdd:.6g} V")
    if abs(v["sigma_vt2_mv"] - sigma_vt2 * 1e3) > 1e-6:
        raise ngspice.SimulationError(f"the header's sigma_vt2 reads {v['sigma_vt2_mv']:.6g} mV in "
                                      f"ngspice; the draw used {sigma_vt2 * 1e3:.6g} mV")
    if v["phase_end"] != 4:
        raise ngspice.SimulationError(
            f"seed {seed}: the search did not end (phase {v['phase_end']:g} after "
            f"{v['n_stops']:g} stops, limit {N_STOPS_MAX})")
    vc = data_centre(vdd)
    c1 = int(v["c1"])
    lsb = vdd * om.VREF_SPAN / (om.N_CODES - 1)
    c1_want = int(np.clip(math.floor((vc - (v["tpre0"] - v["vref_c0"]) - vdd * om.VREF_LO) / lsb
                                     + 0.5), 0, om.N_CODES - 1))
    if c1 != v["c1"] or c1 != c1_want:
        raise ngspice.SimulationError(f"seed {seed}: the deck put Vref on code {v['c1']:g}; "
                                      f"its DC trip gives code {c1_want}")
    levels = check_levels(seed, v, levels, vdd)
    wf = ngspice.read_wrdata(run_dir / f"offset_s{seed:02d}.dat")
    dc = ngspice.read_wrdata(run_dir / f"offset_s{seed:02d}_dc.dat")
    res = om.seed_result(seed, wf, dc.t, dc["vd"], vdd, vdd, v["vr1"], c1, vc, levels=levels)
    return res, _cpu(text), v


def parse_args(argv: list[str] | None) -> argparse.Namespace:
    ap = argparse.ArgumentParser(prog="bench.offset", description="the slicers' offset after "
                                 "Vref training over fixed mismatch seeds")
    ap.add_argument("--seeds", type=int, default=N_SEEDS,
                    help=f"mismatch seeds, {SEED0} .. {SEED0} + SEEDS - 1 (default {N_SEEDS})")
    ap.add_argument("-j", "--jobs", type=int, default=1,
                    help="ngspice runs at once (default 1; each runs one thread)")
    a = ap.parse_args(argv)
    if a.seeds < 1:
        ap.error(f"--seeds {a.seeds}: at least 1")
    if a.jobs < 1:
        ap.error(f"--jobs {a.jobs}: at least 1")
    return a


def main(argv: list[str] | None = None) -> int:
    args = parse_args(argv)
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"offset: environment variable {exc} is not set (run through signoff)",
              file=sys.stderr)
        return 2
    sources = root / "bench/models/sources.sp"
    dac = root / DAC_FILE
    for f in (header, netlist, sources, dac):
        if not f.is_file():
            print(f"offset: missing input file {f}", file=sys.stderr)
            return 2
    s_env = os.environ.get("SIGNOFF_SIGMA_VT2")
    s_head = header_sigma(header.read_text())
    if s_env is None and s_head is None:
        print("offset: no sigma_vt2 ($SIGNOFF_SIGMA_VT2 unset, none in the header)", file=sys.stderr)
        return 2
    sigma = float(s_env) if s_env is not None else float(s_head)
    if s_env is not None and s_head is not None and abs(float(s_env) - s_head) > 1e-12:
        print(f"offset: $SIGNOFF_SIGMA_VT2 = {s_env} but the header's sigma_vt2 = {s_head}",
              file=sys.stderr)
        return 2
    if not sigma > 0:
        print(f"offset: sigma_vt2 = {sigma}: not positive", file=sys.stderr)
        return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    text = netlist.read_text()
    results, cpu, z_all, sig_read = [], 0.0, [], []
    seeds = list(range(SEED0, SEED0 + args.seeds))
    try:
        levels, cpu_lv = run_levels(levels_first(vdd), "first", header, text, sources, dac,
                                    run_dir, vdd)
    except (ngspice.SimulationError, NetlistError, ValueError) as exc:
        print(f"offset: FAILED in the DAC's levels deck: {exc}", file=sys.stderr)
        return 1
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futs = [pool.submit(run_seed, seed, header, text, sources, dac, run_dir, vdd, sigma)
                for seed in seeds]
        runs = []
        for seed, fu in zip(seeds, futs):
            try:
                runs.append(fu.result())
            except (ngspice.SimulationError, NetlistError, ValueError) as exc:
                for other in futs:
                    other.cancel()
                print(f"offset: FAILED at seed {seed}: {exc}", file=sys.stderr)
                return 1
    try:
        more = sorted({c for (t, _) in runs for c in codes_for(seed_code(t))} - set(levels))
        if more:
            lv2, c2 = run_levels(more, "more", header, text, sources, dac, run_dir, vdd)
            levels.update(lv2)
            cpu_lv += c2
    except (ngspice.SimulationError, ValueError) as exc:
        print(f"offset: FAILED in the DAC's second levels deck: {exc}", file=sys.stderr)
        return 1
    done = []
    for seed, (t, devs) in zip(seeds, runs):
        try:
            r, c, v = read_seed(seed, t, run_dir, vdd, sigma, levels)
        except (ngspice.SimulationError, ValueError) as exc:
            print(f"offset: FAILED at seed {seed}: {exc}", file=sys.stderr)
            return 1
        done.append((r, devs, c, v))
    cpu += cpu_lv
    print(f"detail: the DAC's levels (levels decks, nominal cells; ngspice {cpu_lv:.1f} s), "
          f"code: mV: " + ", ".join(f"{c}: {levels[c] * 1e3:.4f}" for c in sorted(levels)))
    for seed, (r, devs, c, v) in zip(seeds, done):
        results.append(r)
        cpu += c
        sig_read.append(v["sigma_vt2_mv"])
        for inst, dl in devs.items():
            z_all += [dv / (sigma * math.sqrt(2.0 / f)) for _, f, dv in dl]
        te, to = r.trip_even, r.trip_odd
        re_, ro = r.trained.residual_in
        print(f"detail: seed {seed}: trip points at the pad (after the other slicer's 0 / 1) "
              f"even {te.trip * 1e3:.3f} mV ({te.after0 * 1e3:.3f} / {te.after1 * 1e3:.3f}), odd "
              f"{to.trip * 1e3:.3f} mV ({to.after0 * 1e3:.3f} / {to.after1 * 1e3:.3f}); preamp DC "
              f"trip {v['tpre0'] * 1e3:.3f} mV at Vref code "
              f"{om.nearest_code(data_centre(vdd), vdd)}; search on code {r.code_run}, trained "
              f"code {r.trained.code} ({r.trained.vref * 1e3:.3f} mV); gain even "
              f"{r.gain_even:.4g}, odd {r.gain_odd:.4g} (DC transfer {r.gain_dc_even:.4g}, "
              f"{r.gain_dc_odd:.4g}); residual at the pad even "
              f"{r.trained.residual_pad[0] * 1e3:.3f}, odd {r.trained.residual_pad[1] * 1e3:.3f} "
              f"mV; at the slicer input even {re_ * 1e3:.3f}, odd {ro * 1e3:.3f} mV; hysteresis "
              f"at the input even {te.hysteresis * r.gain_even * 1e3:.3f}, odd "
              f"{to.hysteresis * r.gain_odd * 1e3:.3f} mV; {te.decisions + to.decisions} "
              f"decisions, {int(v['n_stops'])} stops; ngspice {c:.1f} s")
    w, ws, wside = om.worst(results)
    res_in = np.array([x for r in results for x in r.trained.residual_in])
    hyst = max(max(abs(r.trip_even.hysteresis * r.gain_even), abs(r.trip_odd.hysteresis * r.gain_odd))
               for r in results)
    resol = max(max(r.trip_even.resolution * r.gain_even, r.trip_odd.resolution * r.gain_odd)
                for r in results)
    z = np.array(z_all)
    print(f"detail: {len(results)} seeds, {len(z) // len(results)} devices a seed; the draws' "
          f"z over all devices and seeds: mean {z.mean():.3f}, sd {z.std():.3f}; worst at seed "
          f"{ws}, {wside} slicer; data centre {data_centre(vdd) * 1e3:.3f} mV at the pad")
    print(f"worst_mv = {w * 1e3:.6g}")
    print(f"seeds = {len(results)}")
    print(f"sigma_vt2_mv = {min(sig_read):.6g}")
    print(f"rms_mv = {float(np.sqrt(np.mean(res_in ** 2))) * 1e3:.6g}")
    print(f"hysteresis_mv = {hyst * 1e3:.6g}")
    print(f"resolution_mv = {resol * 1e3:.6g}")
    st = om.offset_stats([r.trained.residual_in for r in results],
                         [(r.trip_even.hysteresis * r.gain_even, r.trip_odd.hysteresis * r.gain_odd)
                          for r in results], [r.seed for r in results])
    print(f"sigma_mv = {st.sigma * 1e3:.6g}")
    print(f"sigma_one_mv = {st.sigma_one * 1e3:.6g}")
    print(f"worst_hyst_mv = {st.worst_with_hyst * 1e3:.6g}")
    print(f"est999_mv = {st.est_999 * 1e3:.6g}")
    print(f"sigma_u95_mv = {st.sigma_u95 * 1e3:.6g}")
    print(f"est999_u95_mv = {st.est_999_u95 * 1e3:.6g}")
    print(f"cpu_s = {ngspice.totals().cpu_s:.4g}")
    (run_dir / "offset.json").write_text(json.dumps(
        {"sigma_vt2": sigma, "vdd": vdd, "dac_levels": {str(c): levels[c] for c in sorted(levels)},
         "seeds": [r.to_json() for r in results]}, indent=1))
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
