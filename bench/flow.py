"""The `flow` bench: the logic through the stock OpenROAD flow on asap7, and the figures of its reports.

    python -m bench.flow [--work DIR]

Runs flow/Makefile's `floorplan` target (Yosys synthesis of ip/rtl at Width 16, then the ORFS asap7
floorplan, whose OpenROAD run reads the SDC and writes the derate read-back 2_derate.rpt through
flow/floorplan_derate.tcl), reads the derate back, and only when it is the specification's goes on
with the `flow` target (place, CTS, route, finish, each OpenROAD step at flow/Makefile's fixed 4
threads; not the layout's PNG, a make target of its own that the bench does not need) in DIR,
which is emptied first (default $SIGNOFF_DIR/flow, else build/flow-bench).
Nothing is kept from an earlier run. Figures, each parsed from the flow's own reports
(meas/flow_reports.py):
  setup_slack_ss_ns  hold_slack_ss_ns  worst setup and hold slack at the slow Liberty corner (ss:
                                       the kit's SS tables, 0.63 V, 100 C), after routing, with the
                                       extracted parasitics and the SDC's derate in force
  setup_slack_ff_ns  hold_slack_ff_ns  the same at the fast corner (ff: the FF tables, 0.77 V, 0 C)
  route_violations                     violations left by the detailed router
  derate_pct                           the least early or late derate on cell and net delays, the
                                       smaller of the floorplan's read-back and the final timing's
                                       (each read from its own run's write_sdc)
The floorplan's read-back (2_derate.rpt) holds OpenSTA's write_sdc derates and, for the worst path
of each path group at each corner, late and early, each cell stage's delay beside its delay
calculator's delay: their ratio is the cell derate that OpenSTA applied, and it must agree with
the write_sdc's factor within meas/flow_reports.RATIO_TOL, or the bench fails. When the read-back
is not the specification's derate (SPEC_DERATE_PCT early and late on cell and net delays), the
flow stops before placement: the bench prints derate_pct from the read-back alone, names every
other figure as not run (no value), and exits 0, since the figure it printed is the measurement.
Detail lines give the CPU time of the flow (user and system of every process it ran), the cell
count and the area, the final report's max slew, max capacitance and max fanout violation counts
(6_finish.rpt) and the unconstrained endpoints (the corners report's check_setup section), and
`detail: cpu_s_point X`, the CPU seconds (user + system) of this command and every process it ran.
Exit 1, with the reason, when the flow fails, a report is missing, cut short or unreadable, the
read-back's write_sdc and applied delays disagree, or a violation count or the unconstrained
endpoints are not zero.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from meas import flow_reports as fr
from meas import ngspice

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "dq_logic"
CORNERS = {"ss": "slow", "ff": "fast"}      # the figure's tag: the flow's corner
# The derate that the specification names ("The data slice: specification", its paragraph on the
# sign-off check: "no negative slack at slow and fast corners with a 5% derate"), in percent, early
# and late; row flow_derate holds the figure to at least this.
SPEC_DERATE_PCT = 5.0
# Every figure of the bench; all but derate_pct need the routed layout.
FIGURES = ["setup_slack_ss_ns", "hold_slack_ss_ns", "setup_slack_ff_ns", "hold_slack_ff_ns",
           "route_violations", "derate_pct"]
# The flow's steps, each with its log; every one must have run to its end.
STEP_LOGS = ["1_2_yosys", "1_synth", "2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell",
             "2_4_floorplan_pdn", "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp",
             "3_4_place_resized", "3_5_place_dp", "4_1_cts", "5_1_grt", "5_2_route",
             "5_3_fillcell", "6_1_fill", "6_report"]
FLOORPLAN_STEPS = STEP_LOGS[:STEP_LOGS.index("2_4_floorplan_pdn") + 1]
_DONE = re.compile(r"^Elapsed time: .*CPU time: user")
_AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.")
_CELLS = re.compile(r"^\s*Cell type report:\s+Count\s+Area\s*$")
_ROW = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+([0-9.]+)\s*$")
_DRC_ENTRY = re.compile(r"^\s*violation type:", re.I)


def folders(work: Path) -> tuple[Path, Path, Path]:
    base = Path("asap7") / DESIGN / "base"
    return work / "logs" / base, work / "reports" / base, work / "results" / base


def check_steps(logs: Path, steps: list[str] = STEP_LOGS) -> None:
    """Every step's log is there and ends with ORFS's timing line (a step that stopped has none)."""
    for step in steps:
        log = logs / f"{step}.log"
        text = fr.read(log)
        if not any(_DONE.match(line) for line in text.splitlines()):
            raise fr.FlowReportError(f"{log}: the step did not run to its end")


def drc_count(report: Path) -> int:
    """Violations listed in the detailed router's DRC report (an empty report lists none)."""
    if not report.is_file():
        raise fr.FlowReportError(f"{report}: missing")
    return sum(1 for line in report.read_text(errors="replace").splitlines() if _DRC_ENTRY.match(line))


def design_size(report_log: str, where: str) -> tuple[dict, float]:
    """({cell type: count} and the design area in um^2) from the final report's report_cell_usage
    and report_design_area; the types include 'Total', and 'Fill cell' and 'Tap cell' where placed."""
    area = None
    types: dict = {}
    in_usage = False
    for line in report_log.splitlines():
        m = _AREA.match(line)
        if m:
            area = float(m.group(1))
        if _CELLS.match(line):
            in_usage, types = True, {}
        elif in_usage:
            m = _ROW.match(line)
            if not m:
                raise fr.FlowReportError(f"{where}: unreadable line in the cell type report: {line.strip()!r}")
            types[m.group(1)] = int(m.group(2))
            if m.group(1) == "Total":
                in_usage = False
    if in_usage or "Total" not in types:
        raise fr.FlowReportError(f"{where}: no cell type report with its total in the final report")
    if area is None:
        raise fr.FlowReportError(f"{where}: no design area in the final report")
    return types, area


def readback(work: Path) -> tuple[fr.Readback, dict, float]:
    """The floorplan's derate read-back: (what it holds, {(side, corner): the applied cell derate},
    derate_pct of its write_sdc lines); raises FlowReportError."""
    logs, reports, _ = folders(work)
    check_steps(logs, FLOORPLAN_STEPS)
    rb = fr.parse_readback(fr.read(reports / "2_derate.rpt"), tuple(CORNERS.values()),
                           str(reports / "2_derate.rpt"))
    applied = fr.check_readback(rb)
    return rb, applied, fr.derate_pct(rb.derates)


def figures(work: Path) -> dict:
    """Every figure of a finished flow in work, read from its reports; raises FlowReportError."""
    logs, reports, _ = folders(work)
    check_steps(logs)
    timing = fr.parse_corners(fr.read(reports / "6_corners.rpt"), tuple(CORNERS.values()),
                              str(reports / "6_corners.rpt"))
    routed = fr.route_violations(fr.read(logs / "5_2_route.log"), str(logs / "5_2_route.log"))
    listed = drc_count(reports / "5_route_drc.rpt")
    if listed != routed:
        raise fr.FlowReportError(f"the router's log says {routed} violations, its DRC report lists {listed}")
    types, area = design_size(fr.read(logs / "6_report.log"), str(logs / "6_report.log"))
    counts = fr.check_counts(fr.read(reports / "6_finish.rpt"), str(reports / "6_finish.rpt"))
    unconstrained = fr.unconstrained_endpoints(fr.read(reports / "6_corners.rpt"),
                                               str(reports / "6_corners.rpt"))
    cells = types["Total"] - types.get("Fill cell", 0) - types.get("Tap cell", 0)
    out = {}
    for tag, corner in CORNERS.items():
        out[f"setup_slack_{tag}_ns"] = timing.slack_ns[(corner, "setup")]
        out[f"hold_slack_{tag}_ns"] = timing.slack_ns[(corner, "hold")]
    out["route_violations"] = routed
    out["derate_pct"] = fr.derate_pct(timing.derates)
    out["_cells"] = cells
    out["_types"] = types
    out["_area_um2"] = area
    out["_paths"] = timing.paths
    out["_counts"] = counts
    out["_unconstrained"] = unconstrained
    return out


def check_failures(fig: dict) -> list[str]:
    """Why the flow's final checks fail: each design-rule count that is not zero, and the
    unconstrained endpoints when there are any (empty when all is clean)."""
    why = [f"{n} max {k} violation{'s' if n != 1 else ''} in the final report"
           for k, n in fig["_counts"].items() if n != 0]
    unc = fig["_unconstrained"]
    if unc:
        why.append(f"{len(unc)} unconstrained endpoint{'s' if len(unc) != 1 else ''} "
                   f"({', '.join(unc[:5])}{', ...' if len(unc) > 5 else ''})")
    return why


def run_flow(work: Path, target: str = "flow") -> tuple[int, float, float]:
    """make -f flow/Makefile TARGET in work, its output appended to flow.log: (exit code, user s,
    system s of all its processes)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(work / "flow.log", "a") as log:
        proc = subprocess.run(["make", "-f", "flow/Makefile", target, f"WORK={work}"],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return proc.returncode, after.ru_utime - before.ru_utime, after.ru_stime - before.ru_stime


def failed_step(work: Path) -> str:
    """The first step whose log holds an error line, for the message of a failed flow."""
    logs, _, _ = folders(work)
    for step in STEP_LOGS:
        for log in (logs / f"{step}.log", logs / f"{step}.tmp.log"):
            if log.is_file():
                for line in log.read_text(errors="replace").splitlines():
                    if re.search(r"\bERROR\b|^Error:", line):
                        return f"{step}: {line.strip()}"
    return "no step's log names an error (see flow.log)"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", type=Path, default=None,
                    help="work folder, emptied first (default $SIGNOFF_DIR/flow, else build/flow-bench)")
    args = ap.parse_args(argv)
    if args.work is not None:
        work = args.work
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow-bench"
    work = work.resolve()
    if not os.environ.get("FLOW_HOME"):
        print("flow: FAILED: FLOW_HOME is not set, so the ORFS flow cannot run", file=sys.stderr)
        return 1
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    t0 = time.time()
    rc, user, system = run_flow(work, "floorplan")
    print(f"detail: synthesis and floorplan in {work}, {time.time() - t0:.0f} s wall, CPU "
          f"{user + system:.0f} s (user {user:.0f} s, system {system:.0f} s, every process)")
    if rc != 0:
        print(ngspice.point_cost_lines("this command and every process it ran"))
        print(f"flow: FAILED: the flow's floorplan exited with code {rc}; {failed_step(work)}", file=sys.stderr)
        return 1
    try:
        rb, applied, fp_pct = readback(work)
    except fr.FlowReportError as e:
        print(ngspice.point_cost_lines("this command and every process it ran"))
        print(f"flow: FAILED: the derate read-back after the floorplan: {e}", file=sys.stderr)
        return 1
    stages = ", ".join(f"{side} {corner} {applied[(side, corner)]:.5f} over {len(rb.ratios[(side, corner)])} "
                       f"stages" for side, corner in sorted(applied))
    print(f"detail: derate read back after the floorplan (OpenSTA's write_sdc in the floorplan's run): "
          f"{fp_pct:.4f} %; cell derate applied (path delay over the delay calculator's): {stages}")
    if not fr.derate_is(rb.derates, SPEC_DERATE_PCT):
        print(f"detail: the flow stops before placement: the floorplan's timing applies a derate of "
              f"{fp_pct:.4f} % where the specification names {SPEC_DERATE_PCT:g} % early and late")
        print(f"derate_pct = {fp_pct:.4f}")
        for name in FIGURES:
            if name != "derate_pct":
                print(f"detail: {name} not run (the flow stopped before placement)")
        print(ngspice.point_cost_lines("this command and every process it ran"))
        return 0
    t1 = time.time()
    rc, user2, system2 = run_flow(work, "flow")
    user, system = user + user2, system + system2
    print(f"detail: flow in {work}, {time.time() - t0:.0f} s wall ({time.time() - t1:.0f} s after the "
          f"floorplan), CPU {user + system:.0f} s (user {user:.0f} s, system {system:.0f} s, every process "
          f"of the flow)")
    if rc != 0:
        print(ngspice.point_cost_lines("this command and every process it ran"))
        print(f"flow: FAILED: the flow exited with code {rc}; {failed_step(work)}", file=sys.stderr)
        return 1
    try:
        fig = figures(work)
    except fr.FlowReportError as e:
        print(ngspice.point_cost_lines("this command and every process it ran"))
        print(f"flow: FAILED: {e}", file=sys.stderr)
        return 1
    print(f"detail: derate_pct from the final timing {fig['derate_pct']:.4f}, from the floorplan's "
          f"read-back {fp_pct:.4f}: the smaller is the figure")
    fig["derate_pct"] = min(fig["derate_pct"], fp_pct)
    paths = ", ".join(f"{c} {k} {n}" for (c, k), n in sorted(fig["_paths"].items()))
    kinds = ", ".join(f"{k.lower()} {n}" for k, n in fig["_types"].items() if k != "Total")
    print(f"detail: {fig['_cells']} cells without fill and tap cells, design area "
          f"{fig['_area_um2']:.1f} um^2 (the final report; {kinds}); path groups read: {paths}")
    c = fig["_counts"]
    print(f"detail: final report's checks: max slew violations {c['slew']}, max capacitance "
          f"violations {c['cap']}, max fanout violations {c['fanout']}; unconstrained endpoints "
          f"{len(fig['_unconstrained'])} (check_setup)")
    for name, value in fig.items():
        if not name.startswith("_"):
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(ngspice.point_cost_lines("this command and every process it ran"))
    why = check_failures(fig)
    if why:
        print(f"flow: FAILED: {'; '.join(why)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
