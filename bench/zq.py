"""The zq bench: ZQ calibration by the logic on the model, then the driver's impedance on transistors.

Steps, at the corner of $SIGNOFF_HEADER / $SIGNOFF_NETLIST, all in $SIGNOFF_DIR:
  1. meas.zq_char.characterise: the replica's resistance per code and the comparator's trip point on
     transistors (its replica, half, kick and comparator decks) -> model.zq.ZqModel;
  2. bench.zq_fsm.run_fsm: the ZQ state machine (ip/rtl/zq_cal.sv) in Icarus through cocotb, its
     comparator answered by the model -> the pull-up and pull-down codes and the flags; tpu = pu
     (the same legs terminate);
  3. the driver deck (zq_driver.sp): three tx_driver instances on transistors with those codes, each
     pad forced to VDDQ/2 by a source: din = 1, tx_en = 1 (pull-up: Z = (VDDQ - VDDQ/2) / I), din = 0,
     tx_en = 1 (pull-down: Z = VDDQ/2 / I), tx_en = 0 (termination of code tpu: Z = (VDDQ - VDDQ/2) / I);
     every code and control through bench_level sources, the currents read after 1 ns of transient.
Figures (each parsed from ngspice's or the RTL simulation's own output): drive_pu_ohm, drive_pd_ohm,
term_ohm (transistors), and pu_code, pd_code, tpu_code, zq_fail, zq_fail_why (the RTL's outputs),
cmp_offset_mv, cmp_hysteresis_mv, cmp_resolution_mv (the comparator's deck), replica_pu_ohm,
replica_pd_ohm (the replica deck at the codes found, the code's legs alone), replica_ratio_pu,
replica_ratio_pd (replica over driver: six by construction), half_weight_pu, half_weight_pd (the
half-weight legs' conductance over the 1X leg's, from the replica deck: 0.5 by design), best_pu_code,
best_pd_code (the model's nearest codes: |R_pu - R_zq| least, and |R_pd - R_pu| least at the pull-up
code found), node_step_mv (the ZQ pin's step of one code at the pull-up flip), cpu_s (the CPU
of the bench's ngspice processes, each its own by os.wait4: meas.ngspice.totals).
A flagged calibration failure, a failed simulation or an unparsed output exits non-zero.
"""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

from bench.zq_fsm import FsmError, run_fsm
from meas import ngspice, zq_char

T_DRV = 1e-9             # s, transient of the driver deck; the currents are read at its end
WHY = {0: "none", 1: "pull-up out of range", 2: "pull-down out of range", 3: "comparator time-out",
       4: "passes disagree"}


def bits(code: int) -> list[int]:
    if not 0 <= code < 64:
        raise ValueError(f"code {code} is not a 6-bit code")
    return [(code >> k) & 1 for k in range(6)]


def driver_deck(header: Path, netlist: Path, parents: list[Path], sources: Path, pu: int, pd: int,
                tpu: int) -> str:
    L = ["* zq driver: tx_driver's impedance at VDDQ/2 at the calibrated codes",
         f".include {header}", f".include {netlist}", *(f".include {p}" for p in parents),
         f".include {sources}", "",
         "Vvdd vdd 0 {vdd}", "Vvddq vddq 0 {vdd}",
         "xlo lo 0 bench_level level=0", "xhi hi 0 bench_level level={vdd}",
         "Cw_lo lo 0 {cwire}", "Cw_hi hi 0 {cwire}"]
    code_nets = []
    for name, code in (("pu", pu), ("pd", pd), ("tp", tpu)):
        for k, b in enumerate(bits(code)):
            L.append(f"x{name}{k} {name}{k} 0 bench_level level={{{b}*vdd}}")
            L.append(f"Cw_{name}{k} {name}{k} 0 {{cwire}}")
        code_nets.append(" ".join(f"{name}{k}" for k in range(6)))
    codes = " ".join(code_nets)
    for inst, din, en in (("dpu", "hi", "hi"), ("dpd", "lo", "hi"), ("dtm", "lo", "lo")):
        L += [f"x{inst} {din} {en} {codes} hi hi pad_{inst} vddq vdd 0 tx_driver",
              f"V{inst} pad_{inst} 0 {{vdd/2}}", f"Cw_pad_{inst} pad_{inst} 0 {{cwire}}"]
    t_read = 0.95 * T_DRV
    L += ["", ".control", "set num_threads=1",
          f"tran 1e-12 {T_DRV:.3e} 0 5e-12",
          "rusage all",
          f"meas tran i_pu find i(vdpu) at={t_read:.4e}",
          f"meas tran i_pd find i(vdpd) at={t_read:.4e}",
          f"meas tran i_tm find i(vdtm) at={t_read:.4e}",
          f"meas tran v_q find v(vddq) at={t_read:.4e}",
          f"meas tran v_pu find v(pad_dpu) at={t_read:.4e}",
          f"meas tran v_pd find v(pad_dpd) at={t_read:.4e}",
          f"meas tran v_tm find v(pad_dtm) at={t_read:.4e}",
          "let z_pu = (v_q - v_pu) / i_pu",
          "let z_pd = v_pd / (0 - i_pd)",
          "let z_tm = (v_q - v_tm) / i_tm",
          "echo \"drive_pu_ohm = $&z_pu\"",
          "echo \"drive_pd_ohm = $&z_pd\"",
          "echo \"term_ohm = $&z_tm\"",
          "quit", ".endc", ".end", ""]
    return "\n".join(L)


def parents(root: Path, netlist_text: str) -> list[Path]:
    """tx_driver, the parent of the leg cells, unless the netlist holds it already."""
    txd = root / "ip/spice/tx_driver.sp"
    if ".subckt tx_driver " in netlist_text.lower():
        return []
    if not txd.is_file():
        raise ngspice.SimulationError(f"missing {txd}")
    return [txd]


def main(argv: list[str] | None = None) -> int:
    root = Path.cwd()
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as exc:
        print(f"zq: environment variable {exc} is not set (run through signoff)", file=sys.stderr)
        return 2
    rtl = root / "ip/rtl/zq_cal.sv"
    sources = root / "bench/models/sources.sp"
    for f in (header, netlist, rtl, sources):
        if not f.is_file():
            print(f"zq: missing input file {f}", file=sys.stderr)
            return 2
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        char = zq_char.characterise(header, netlist, run_dir, vdd, root=root)
        model = char.model
        fsm = run_fsm(model, run_dir / "fsm", rtl)
    except (ngspice.SimulationError, FsmError, ValueError) as exc:
        print(f"zq: FAILED: {exc}", file=sys.stderr)
        return 1
    steps = char.node_steps()
    print(f"detail: comparator trip up {char.trip.trip_up * 1e3:.3f} mV, down "
          f"{char.trip.trip_down * 1e3:.3f} mV against VDDQ/2 over {char.trip.edges} clock edges; "
          f"zq_vref minus VDDQ/2 {char.vref_error * 1e6:.1f} uV")
    if char.vref is not None:
        print(f"detail: zq_vref settles {(char.vref.v_settled - model.vddq / 2) * 1e6:.2f} uV from "
              f"VDDQ/2 with a time constant of {char.vref.tau * 1e9:.2f} ns (kick deck); at the "
              f"edges that bound the trips within {char.vref_settled_dev * 1e6:.2f} uV of it")
    print(f"detail: ZQ state machine (Icarus) ended after {fsm.cycles} cycles, {fsm.samples} "
          f"comparator samples; codes pu {fsm.pu}, pd {fsm.pd}; fail {fsm.fail}, why "
          f"{fsm.fail_why} ({WHY.get(fsm.fail_why, 'unknown')})")
    print(f"zq_fail = {fsm.fail}")
    print(f"zq_fail_why = {fsm.fail_why}")
    print(f"cmp_offset_mv = {char.trip.offset * 1e3:.6g}")
    print(f"cmp_hysteresis_mv = {char.trip.hysteresis * 1e3:.6g}")
    print(f"cmp_resolution_mv = {char.trip.resolution * 1e3:.6g}")
    print(f"half_weight_pu = {model.half_weight_pu:.6g}")
    print(f"half_weight_pd = {model.half_weight_pd:.6g}")
    if "pu_step" in steps:
        print(f"node_step_mv = {steps['pu_step'] * 1e3:.6g}")
    if fsm.fail:
        print(f"zq: FAILED: the ZQ state machine flagged a failure ({fsm.fail_why}: "
              f"{WHY.get(fsm.fail_why, 'unknown')})", file=sys.stderr)
        return 1
    pu, pd = fsm.pu, fsm.pd
    tpu = pu
    deck = run_dir / "zq_driver.sp"
    try:
        deck.write_text(driver_deck(header, netlist, parents(root, netlist.read_text()), sources,
                                    pu, pd, tpu))
        text = ngspice.run(deck, run_dir / "zq_driver.log")
        z = ngspice.parse_values(text, ["drive_pu_ohm", "drive_pd_ohm", "term_ohm"])
    except (ngspice.SimulationError, ValueError) as exc:
        print(f"zq: FAILED: {exc}", file=sys.stderr)
        return 1
    for name, v in z.items():
        if not 0 < v < 1e6:
            print(f"zq: FAILED: {name} = {v}: not a resistance (sign or open)", file=sys.stderr)
            return 1
    r_pu, r_pd = float(model.r_pu[pu]), float(model.r_pd[pd])
    print(f"drive_pu_ohm = {z['drive_pu_ohm']:.6g}")
    print(f"drive_pd_ohm = {z['drive_pd_ohm']:.6g}")
    print(f"term_ohm = {z['term_ohm']:.6g}")
    print(f"pu_code = {pu}")
    print(f"pd_code = {pd}")
    print(f"tpu_code = {tpu}")
    print(f"replica_pu_ohm = {r_pu:.6g}")
    print(f"replica_pd_ohm = {r_pd:.6g}")
    print(f"replica_ratio_pu = {r_pu / z['drive_pu_ohm']:.6g}")
    print(f"replica_ratio_pd = {r_pd / z['drive_pd_ohm']:.6g}")
    best_pu, best_pd = model.best_pu(), model.best_pd(pu)
    print(f"best_pu_code = {best_pu}")
    print(f"best_pd_code = {best_pd}")
    print(f"detail: the model's nearest codes: pu {best_pu} ({float(model.r_pu[best_pu]):.2f} ohm "
          f"against R_zq {model.r_zq:g}), pd {best_pd} ({float(model.r_pd[best_pd]):.2f} ohm against "
          f"the pull-up's {r_pu:.2f}); the state machine's pu {pu}, pd {pd}")
    print(f"cpu_s = {ngspice.totals().cpu_s:.4g}")
    (run_dir / "zq.json").write_text(json.dumps(
        {"codes": {"pu": pu, "pd": pd, "tpu": tpu}, "fsm": fsm.__dict__, "impedance_ohm": z,
         "char": char.to_json()}, indent=1))
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
