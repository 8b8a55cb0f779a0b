"""Write docs/cost.md: the lane's cost at two largest time steps, every figure side by side.

Generator: `python -m report.lane_cost RUN_1PS RUN_2PS [COMMIT]`, where each RUN is the folder of one
lane run, `signoff sim signoff/dataslice.toml lane --corner tt -j 2 --at cwire=0.15e-15
[-D lane_max_step_ps=2] --out build/NAME`, that is build/NAME/spec/lane/tt_cwire_1.5e-16. It reads
each run's lane.json (the bench's figures) and run.log (ngspice's own rusage: CPU time of the
transient, time points, program size) and the deck's `tran` line (the largest step), and writes the
table with each figure's change against the first run, judged against ADOPT_PCT. A missing or
garbled input stops it with a message and writes nothing.
"""
from __future__ import annotations

import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ADOPT_PCT = 2.0      # a larger step is adopted only if every figure moves by less than this

# (key in lane.json, label, unit); every one is judged
FIGURES = [
    ("errors", "errors, write and read", "bits"),
    ("write_errors", "write errors (DRAM sampler, mask)", "bits"),
    ("read_errors", "read errors", "bits"),
    ("eye_height_mv", "read eye height at the slicer input", "mV"),
    ("eye_width_ui", "read eye width at the slicer input", "UI"),
    ("write_eye_height_mv", "write eye height at the DRAM's VrefDQ and phase", "mV"),
    ("write_eye_width_ui", "write eye width at the DRAM's VrefDQ", "UI"),
    ("write_mask_margin_mv", "write mask margin, height", "mV"),
    ("write_mask_margin_ui", "write mask margin, width", "UI"),
    ("energy_pj_per_bit", "energy per bit moved", "pJ/bit"),
    ("latency_pad_to_demux_ns", "latency, pad to demux (transistors' part)", "ns"),
    ("pad_rise_delay_ps", "pad rising edge, mux window to 0.75 VDDQ", "ps"),
    ("pad_fall_delay_ps", "pad falling edge, mux window to 0.75 VDDQ", "ps"),
]
COST = [("Transient analysis time", "CPU time of the transient", "s"),
        ("Transient timepoints", "time points", ""),
        ("Rejected timepoints", "rejected time points", ""),
        ("Maximum ngspice program size", "largest program size", "MB")]


class CostError(RuntimeError):
    """A run folder is missing a file or holds a garbled one."""


@dataclass
class Run:
    folder: Path
    max_step_ps: float
    figures: dict
    cost: dict


def read_run(folder: Path) -> Run:
    folder = Path(folder)
    for name in ("lane.json", "run.log", "run.sp"):
        if not (folder / name).is_file():
            raise CostError(f"{folder / name} is missing")
    try:
        figures = json.loads((folder / "lane.json").read_text())
    except ValueError as exc:
        raise CostError(f"{folder / 'lane.json'} is not JSON: {exc}") from None
    for key, _, _ in FIGURES:
        if not isinstance(figures.get(key), (int, float)) or isinstance(figures.get(key), bool):
            raise CostError(f"{folder / 'lane.json'} has no number {key}")
    m = re.search(r"^tran (\S+) (\S+) 0 (\S+) uic$", (folder / "run.sp").read_text(), re.M)
    if not m:
        raise CostError(f"{folder / 'run.sp'} has no `tran TSTEP TSTOP 0 TMAX uic` line")
    log = (folder / "run.log").read_text()
    cost = {}
    for key, _, _ in COST:
        hits = re.findall(rf"^{re.escape(key)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not hits:
            raise CostError(f"{folder / 'run.log'} has no rusage line {key!r}")
        cost[key] = float(hits[-1])
    return Run(folder, float(m.group(3)) * 1e12, figures, cost)


def change_pct(a: float, b: float) -> float | None:
    """Change of b against a, in % of |a|; 0 when both are 0, None (no ratio) when only a is 0."""
    if a == 0:
        return 0.0 if b == 0 else None
    return (b - a) / abs(a) * 100.0


def table(a: Run, b: Run) -> tuple[list[str], bool]:
    """Markdown rows of every figure, and whether every one moved by less than ADOPT_PCT."""
    rows = [f"| figure | unit | {a.max_step_ps:g} ps | {b.max_step_ps:g} ps | change | "
            f"under {ADOPT_PCT:g} % |", "|---|---|---|---|---|---|"]
    ok = True
    for key, label, unit in FIGURES:
        x, y = a.figures[key], b.figures[key]
        p = change_pct(x, y)
        good = p is not None and abs(p) < ADOPT_PCT
        ok &= good
        ch = "no ratio (0 before)" if p is None else f"{p:+.2f} %"
        rows.append(f"| {label} | {unit} | {x:.6g} | {y:.6g} | {ch} | {'yes' if good else 'NO'} |")
    return rows, ok


def render(a: Run, b: Run, commit: str) -> str:
    rows, ok = table(a, b)
    bits = a.figures["bits"]
    cost = [f"| cost | unit | {a.max_step_ps:g} ps | {b.max_step_ps:g} ps |", "|---|---|---|---|"]
    for key, label, unit in COST:
        cost.append(f"| {label} | {unit} | {a.cost[key]:.6g} | {b.cost[key]:.6g} |")
    ca, cb = a.cost["Transient analysis time"], b.cost["Transient analysis time"]
    cost.append(f"| CPU time a bit ({bits} bits) | s | {ca / bits:.3g} | {cb / bits:.3g} |")
    verdict = (f"every figure moved by less than {ADOPT_PCT:g} %: the {b.max_step_ps:g} ps step is "
               f"adopted" if ok else
               f"not every figure moved by less than {ADOPT_PCT:g} %: the {b.max_step_ps:g} ps step "
               f"is not adopted, and the lane keeps {a.max_step_ps:g} ps")
    return "\n".join([
        f"<!-- Generated by `python -m report.lane_cost {a.folder} {b.folder} {commit}`; "
        "do not edit by hand. -->",
        "# The lane's cost: largest time step",
        "",
        "Two lane runs at tt (the schematic, every block as transistors), the same deck but for the",
        "largest internal step of the transient (`tran 1p 39n 0 TMAX uic`; the output is linearised",
        f"onto the 1 ps grid either way), both with `.options klu` and `save` of the written vectors "
        f"only, from commit {commit}:",
        "",
        f"- `signoff sim signoff/dataslice.toml lane --corner tt -j 2 --at cwire=0.15e-15 "
        f"--out ...` with lane_max_step_ps = {a.max_step_ps:g} ({a.folder})",
        f"- the same with lane_max_step_ps = {b.max_step_ps:g} (`-D lane_max_step_ps="
        f"{b.max_step_ps:g}`; {b.folder})",
        "",
        "CPU time and program size are ngspice's own (`rusage all`, after the transient and the",
        "written waveforms). Figures are the bench's (lane.json of each run); a change is against",
        f"the {a.max_step_ps:g} ps run, in % of its value.",
        "",
        *cost,
        "",
        *rows,
        "",
        f"Verdict: {verdict}.",
        "",
    ])


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (2, 3):
        print("usage: python -m report.lane_cost RUN_1PS RUN_2PS [COMMIT]", file=sys.stderr)
        return 2
    try:
        a, b = read_run(Path(args[0])), read_run(Path(args[1]))
    except CostError as exc:
        print(f"lane_cost: {exc}", file=sys.stderr)
        return 1
    commit = args[2] if len(args) == 3 else subprocess.run(
        ["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
        text=True).stdout.strip()
    (ROOT / "docs" / "cost.md").write_text(render(a, b, commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
