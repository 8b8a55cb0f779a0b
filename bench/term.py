"""The term bench: the termination's settling and the crowbar current at both turnarounds, on the
codes that the ZQ calibration finds at the corner.

Steps, at the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST, all in $SIGNOFF_DIR:
  1. the ZQ calibration, as the zq bench runs it (bench/zq.py): meas.zq_char.characterise (the
     replica and comparator on transistors -> model.zq.ZqModel), then the ZQ state machine
     (ip/rtl/zq_cal.sv) in Icarus on that model (bench.zq_fsm.run_fsm) -> the pull-down code pd and
     the pull-up code pu; the termination code tpu = pu (the same legs terminate). A flagged
     calibration fails the bench.
  2. the deck (term_turn.sp): two tx_driver instances at those codes, din held low, every control
     through a bench source with a real edge, the pad loaded by its 200 fF and the far end's 200 fF:
       xwr, write to read: tx_en falls at T_TURN (PWL behind 1 kohm, 20 ps edge); the far end holds
         the line low as a DRAM read begins (34 ohm to vss): the pull-downs release and the pull-up
         legs of code tpu turn on as the termination, and the pad rises to VDDQ x 34 / (34 + Z);
       xrw, read to write: tx_en rises at T_TURN; the far end is the DRAM's termination while it is
         written (40 ohm to VDDQ): the termination turns off and the pull-downs turn on, and the pad
         falls from VDDQ to VDDQ x Z_pd / (40 + Z_pd).
Measures (from the written waveforms; measure()):
  settle_ns (write to read; the row's figure) and settle_rw_ns (read to write): from tx_en crossing
    vdd/2 until the pad stays within 5 % of its final value (its value at T_STOP, where it is flat);
  pad_final_mv, term_ohm_est = 34 ohm x (VDDQ - v_final) / v_final (write to read: a large-signal
    estimate of the termination, not the VDDQ/2 figure of the zq bench);
  crowbar_wr_ma, crowbar_rw_ma: for each turnaround, the peak from T_TURN - 0.1 ns to T_STOP of
    min(I_pu, I_pd), I_pu the current from VDDQ into the pull-up switches (the channel currents of
    every pull-up leg's pmos and nmos at their vddq terminal: -ids, a pmos's and an nmos's source
    being on vddq), I_pd the current out of the pull-down switches to vss (+ids): the current that
    flows from VDDQ to ground through both blocks at once; crowbar_peak_ma the larger of the two;
  sign guards (known direction): at T_STOP, where every current is steady, the write-to-read
    instance's I_pu must carry the current of its legs' resistors (R1 sw pad: @r[i] is positive
    from sw to the pad) within 2 % and more than 1 mA, and the read-to-write instance's I_pd the
    current of its legs' resistors from the pad within 2 % and more than 1 mA; otherwise the bench
    fails.
Figures printed as `name = value`, each parsed from ngspice's own output or the RTL simulation's;
a failed simulation, a missing or garbled output or a failed guard exits non-zero.
"""
from __future__ import annotations

import os
import re
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from bench.zq_fsm import FsmError, run_fsm
from meas import ngspice, zq_char

T_TURN = 0.5e-9           # s, tx_en starts its edge
T_STOP = 3.0e-9           # s
T_STEP = 1e-12            # s
SETTLE_BAND = 0.05
R_DRAM = 34.0             # ohm, the DRAM's pull-down while it reads
R_ODT = 40.0              # ohm, the DRAM's termination to VDDQ while it is written
LEGS = 6
INSTANCES = ("xwr", "xrw")
GUARD_REL, GUARD_MIN_A = 0.02, 1e-3


class BenchError(RuntimeError):
    """The waveforms do not hold what the measures need, or a guard failed."""


def bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(LEGS)]


def saves() -> list[str]:
    v = ["v(vdd)"]
    for x in INSTANCES:
        v += [f"v(en_{x})", f"v(pad_{x})"]
        for k in range(LEGS):
            v += [f"@n.{x}.xpu{k}.nsp[ids]", f"@n.{x}.xpu{k}.nsn[ids]",
                  f"@n.{x}.xpd{k}.nsn[ids]", f"@n.{x}.xpd{k}.nsp[ids]",
                  f"@r.{x}.xpu{k}.r1[i]", f"@r.{x}.xpd{k}.r1[i]"]
    return v


def deck(header: Path, netlist: Path, parents: list[Path], sources: Path, pu: int, pd: int,
         tpu: int, out: str) -> str:
    L = ["* term bench: the termination's settling and the crowbar at both turnarounds (bench/term.py)",
         f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
         f".include {sources}", "",
         "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vdd}", "xlo lo 0 bench_level level=0", "Cw_lo lo 0 {cwire}",
         "* the slew code at 3, the lane's (the fastest)", "xhi hi 0 bench_level level={vdd}", "Cw_hi hi 0 {cwire}"]
    nets = {}
    for name, code in (("pu", pu), ("pd", pd), ("tp", tpu)):
        for k, b in enumerate(bits(code)):
            L += [f"x{name}{k} {name}{k} 0 bench_level level={{{b}*vdd}}", f"Cw_{name}{k} {name}{k} 0 {{cwire}}"]
        nets[name] = " ".join(f"{name}{k}" for k in range(LEGS))
    t0, t1 = T_TURN, T_TURN + 20e-12
    L += ["* write to read: tx_en falls; the far end holds the line low (the DRAM's pull-down)",
          f"ven_wr en_s_wr 0 pwl(0 {{vdd}} {t0:.4e} {{vdd}} {t1:.4e} 0)", "ren_wr en_s_wr en_xwr 1k",
          f"xwr lo en_xwr {nets['pu']} {nets['pd']} {nets['tp']} hi hi pad_xwr vddq vdd 0 tx_driver",
          "cpad_wr pad_xwr 0 200f", "cfar_wr pad_xwr 0 200f", f"rdram_wr pad_xwr 0 {R_DRAM:g}",
          "* read to write: tx_en rises; the far end terminates to VDDQ (the DRAM's termination)",
          f"ven_rw en_s_rw 0 pwl(0 0 {t0:.4e} 0 {t1:.4e} {{vdd}})", "ren_rw en_s_rw en_xrw 1k",
          f"xrw lo en_xrw {nets['pu']} {nets['pd']} {nets['tp']} hi hi pad_xrw vddq vdd 0 tx_driver",
          "cpad_rw pad_xrw 0 200f", "cfar_rw pad_xrw 0 200f", f"rodt_rw pad_xrw vddq {R_ODT:g}"]
    for x in INSTANCES:
        L += [f"Cw_en_{x} en_{x} 0 {{cwire}}", f"Cw_pad_{x} pad_{x} 0 {{cwire}}"]
    L += ["", ".control", "set num_threads=1", "save " + " ".join(saves()),
          f"tran {T_STEP * 1e12:g}p {T_STOP:.4e}", "rusage all",
          "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"wrdata {out} " + " ".join(saves()), "quit", ".endc", ".end", ""]
    return "\n".join(L)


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


def first_crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float) -> float:
    s = v - level
    ok = (s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0)
    idx = np.nonzero(ok & (t[1:] > after))[0]
    if idx.size == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after "
                         f"{after:.4g} s")
    i = idx[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i]))


def settle_time(t: np.ndarray, v: np.ndarray, t_start: float, band: float = SETTLE_BAND) -> tuple[float, float]:
    """(time from t_start until v stays within band x |v_final| of v_final, v_final = v at the end)."""
    vf = float(v[-1])
    if abs(vf) < 1e-6:
        raise BenchError("the pad's final value is 0: no band to settle into")
    out = np.abs(v - vf) > band * abs(vf)
    last = float(t[np.nonzero(out)[0][-1]]) if out.any() else float(t[0])
    return max(last - t_start, 0.0), vf


def block_currents(wf: ngspice.Waveforms, x: str) -> tuple[np.ndarray, np.ndarray]:
    """I_pu: from VDDQ into the pull-up switches (-ids: their sources sit on vddq); I_pd: out of
    the pull-down switches to vss (+ids: their sources sit on vss). ids runs from drain to source."""
    i_pu = -sum(wf[f"@n.{x}.xpu{k}.nsp[ids]"] + wf[f"@n.{x}.xpu{k}.nsn[ids]"] for k in range(LEGS))
    i_pd = sum(wf[f"@n.{x}.xpd{k}.nsn[ids]"] + wf[f"@n.{x}.xpd{k}.nsp[ids]"] for k in range(LEGS))
    return i_pu, i_pd


def crowbar(i_pu: np.ndarray, i_pd: np.ndarray) -> np.ndarray:
    """The current through both blocks at once: min(I_pu, I_pd), 0 where either is negative."""
    return np.maximum(np.minimum(i_pu, i_pd), 0.0)


def guard(name: str, i_sw: float, i_r: float) -> None:
    """A switch current against its legs' resistors' current in the known direction, both steady."""
    if not (i_r > GUARD_MIN_A and abs(i_sw - i_r) <= GUARD_REL * i_r):
        raise BenchError(f"{name} reads {i_sw * 1e3:.4g} mA at the end, its legs' resistors "
                         f"{i_r * 1e3:.4g} mA in the known direction: a sign or a device name is wrong")


def measure(wf: ngspice.Waveforms, vdd: float) -> TermResult:
    t = wf.t
    if t[-1] < T_STOP * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {t[-1]:.4g} s, before {T_STOP:.4g} s")
    vd = float(wf["v(vdd)"][0])
    ten_f = first_crossing(t, wf["v(en_xwr)"], vd / 2, rising=False, after=0.0)
    ten_r = first_crossing(t, wf["v(en_xrw)"], vd / 2, rising=True, after=0.0)
    s_wr, vf = settle_time(t, wf["v(pad_xwr)"], ten_f)
    s_rw, vf_rw = settle_time(t, wf["v(pad_xrw)"], ten_r)
    win = t >= T_TURN - 0.1e-9
    cb = {}
    for x in INSTANCES:
        i_pu, i_pd = block_currents(wf, x)
        cb[x] = float(crowbar(i_pu, i_pd)[win].max())
    # known directions at the end: the write-to-read instance terminates (its pull-ups carry the
    # current into the pad), the read-to-write one drives a 0 into the DRAM's termination
    pu_end = float(block_currents(wf, "xwr")[0][-1])
    r_pu = float(sum(wf[f"@r.xwr.xpu{k}.r1[i]"][-1] for k in range(LEGS)))
    guard("the write-to-read instance's I_pu", pu_end, r_pu)
    pd_end = float(block_currents(wf, "xrw")[1][-1])
    r_pd = -float(sum(wf[f"@r.xrw.xpd{k}.r1[i]"][-1] for k in range(LEGS)))
    guard("the read-to-write instance's I_pd", pd_end, r_pd)
    return TermResult(settle_ns=s_wr * 1e9, settle_rw_ns=s_rw * 1e9, pad_final_mv=vf * 1e3,
                      pad_final_rw_mv=vf_rw * 1e3, term_ohm_est=R_DRAM * (vd - vf) / vf,
                      crowbar_wr_ma=cb["xwr"] * 1e3, crowbar_rw_ma=cb["xrw"] * 1e3,
                      crowbar_peak_ma=max(cb.values()) * 1e3, guard_pu_ma=pu_end * 1e3,
                      guard_pd_ma=pd_end * 1e3)


def parents(root: Path, netlist_text: str) -> list[Path]:
    txd = root / "ip/spice/tx_driver.sp"
    if ".subckt tx_driver " in netlist_text.lower():
        return []
    if not txd.is_file():
        raise ngspice.SimulationError(f"missing {txd}")
    return [txd]


def _cpu(text: str) -> float:
    m = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    if not m:
        raise ngspice.SimulationError("ngspice printed no analysis time")
    return float(m[-1])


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
    sources = root / "bench/models/sources.sp"
    for f in (header, netlist, rtl, sources):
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
        dk.write_text(deck(header, netlist, parents(root, netlist.read_text()), sources, pu, pd,
                           tpu, "term_turn.dat"))
        text = ngspice.run(dk, run_dir / "term_turn.log")
        wf = ngspice.read_wrdata(run_dir / "term_turn.dat", t_end=T_STOP)
        r = measure(wf, vdd)
    except (ngspice.SimulationError, BenchError, ValueError) as exc:
        print(f"term: FAILED: {exc}", file=sys.stderr)
        return 1
    for k, v in asdict(r).items():
        print(f"{k} = {v:.6g}")
    print(f"pu_code = {pu}")
    print(f"pd_code = {pd}")
    print(f"tpu_code = {tpu}")
    print(f"cpu_s = {sum(char.cpu_s.values()) + _cpu(text):.4g}")
    print(f"detail: cpu_s_point {ngspice.cpu_seconds():.1f} (this command and every simulation it ran)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
