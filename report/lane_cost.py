"""Write docs/cost.md: the lane's cost in two or more runs, a baseline deck first and the cheaper
deck judged last, with every figure side by side.

Generator: `python -m report.lane_cost RUN_A COMMIT_A RUN_B COMMIT_B [RUN COMMIT ...]`, where each
RUN is the folder of one lane point at tt (`signoff sim signoff/dataslice.toml lane --corner tt -j 1
--at cwire=0.15e-15 --out DIR`, that is DIR/spec/lane/tt_cwire_1.5e-16; or DIR/spec/lane/tt, the
corner's own nominal wire load) and each COMMIT the commit it ran from. It reads each run's
lane.json (the bench's figures), run.log (ngspice's own rusage: CPU time of the transient, time
points, iterations, program size), run.sp (the `tran` line: its stop time and largest step; the
`.options` line; ck0's source: the write burst's start) and cells.spice (the devices of each
cell), and writes the tables with the last run's change in each figure against every earlier run,
each judged against ADOPT_PCT. A missing or garbled input stops it with a message and writes
nothing.
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ADOPT_PCT = 2.0      # the cheaper deck is adopted only if every judged figure moves by less than this

# (key in lane.json, label, unit); every one is judged
FIGURES = [
    ("errors", "errors, write and read", "bits"),
    ("write_errors", "write errors (DRAM sampler, mask)", "bits"),
    ("read_errors", "read errors", "bits"),
    ("eye_height_mv", "read eye height at the slicer input", "mV"),
    ("eye_width_ui", "read eye width at the slicer input", "UI"),
    ("write_eye_height_mv", "write eye one-sided height: a bit's smallest distance from VrefDQ at the DRAM's phase", "mV"),
    ("write_eye_width_ui", "write eye width at the DRAM's VrefDQ", "UI"),
    ("write_mask_margin_mv", "write mask margin, height", "mV"),
    ("write_mask_margin_ui", "write mask margin, width", "UI"),
    ("energy_pj_per_bit", "energy per bit moved", "pJ/bit"),
    ("latency_pad_to_demux_ns", "latency, pad to demux (transistors' part)", "ns"),
    ("pad_rise_delay_ps", "pad rising edge, mux window to 0.75 VDDQ", "ps"),
    ("pad_fall_delay_ps", "pad falling edge, mux window to 0.75 VDDQ", "ps"),
]
# details, shown but not judged: differences of two figures (a change in % of them means little) and
# the Vref start-up; each may be missing from an older run, and then shows as '-'
DETAILS = [
    ("height_error_pct", "model against transistors, read eye height", "%"),
    ("width_error_pct", "model against transistors, read eye width", "%"),
    ("vref_error_0p5ns_mv", "Vref less the DAC's operating point, at 0.5 ns", "mV"),
    ("vref_error_rx_en_mv", "Vref less the DAC's operating point, when rx_en rises", "mV"),
    ("vref_read_low_mv", "Vref less the DAC's operating point, lowest over the read", "mV"),
    ("vref_read_high_mv", "Vref less the DAC's operating point, highest over the read", "mV"),
    ("read_sample_delay_ps", "read eye's best sampling delay", "ps"),
    ("strobe_to_eye_centre_ps", "strobe edge less the read eye's centre", "ps"),
]
COST = [("Transient analysis time", "CPU time of the transient", "s"),
        ("Transient timepoints", "time points", ""),
        ("Transient iterations", "Newton iterations", ""),
        ("Rejected timepoints", "rejected time points", ""),
        ("Maximum ngspice program size", "largest program size", "MB")]
TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+) uic$", re.M)
CK0 = re.compile(r"^xck0 ck0 0 bench_clk per=(\S+) td=(\S+) tr=(\S+) ", re.M)


class CostError(RuntimeError):
    """A run folder is missing a file or holds a garbled one."""


@dataclass
class Run:
    folder: Path
    max_step_ps: float
    stop_ns: float
    write_start_ns: float    # the write burst's first window at the mux (ck0's cycle 0)
    options: str
    devices: dict            # cell -> devices (BSIM-CMG instances) in its subcircuit
    figures: dict
    cost: dict


def _seconds(text: str, where: Path) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([pn]?)", text)
    if not m:
        raise CostError(f"{where}: unreadable time {text!r}")
    try:
        v = float(m.group(1))
    except ValueError:
        raise CostError(f"{where}: unreadable time {text!r}") from None
    return v * {"": 1.0, "p": 1e-12, "n": 1e-9}[m.group(2)]


def cell_devices(text: str) -> dict:
    """Devices (instances whose name starts with N: the kit's OSDI transistors) in each subcircuit
    of a netlist; a subcircuit that is not closed is an error."""
    out, cell = {}, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        key = w[0].lower()
        if key == ".subckt":
            if cell is not None or len(w) < 2:
                raise CostError(f"cells: .subckt inside {cell} or without a name")
            cell, out[w[1]] = w[1], 0
        elif key == ".ends":
            if cell is None:
                raise CostError("cells: .ends without .subckt")
            cell = None
        elif cell is not None and key.startswith("n"):
            out[cell] += 1
    if cell is not None:
        raise CostError(f"cells: subcircuit {cell} is not closed")
    return out


def read_run(folder: Path) -> Run:
    folder = Path(folder)
    for name in ("lane.json", "run.log", "run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise CostError(f"{folder / name} is missing")
    try:
        figures = json.loads((folder / "lane.json").read_text())
    except ValueError as exc:
        raise CostError(f"{folder / 'lane.json'} is not JSON: {exc}") from None
    for key, _, _ in FIGURES + [("bits", "", "")]:
        if not isinstance(figures.get(key), (int, float)) or isinstance(figures.get(key), bool):
            raise CostError(f"{folder / 'lane.json'} has no number {key}")
    deck = (folder / "run.sp").read_text()
    m = TRAN.search(deck)
    if not m:
        raise CostError(f"{folder / 'run.sp'} has no `tran TSTEP TSTOP 0 TMAX uic` line")
    opts = re.search(r"^\.options (.*)$", deck, re.M)
    ck = CK0.search(deck)
    if not ck:
        raise CostError(f"{folder / 'run.sp'} has no `xck0 ck0 0 bench_clk per= td= tr=` line")
    # ck0's first rising edge comes one clock period before write cycle 0 (its 50 % point at td + tr/2)
    per, td, tr = (_seconds(x, folder / "run.sp") for x in ck.groups())
    log = (folder / "run.log").read_text()
    cost = {}
    for key, _, _ in COST:
        hits = re.findall(rf"^{re.escape(key)}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not hits:
            raise CostError(f"{folder / 'run.log'} has no rusage line {key!r}")
        cost[key] = float(hits[-1])
    if cost["Transient timepoints"] <= 0:
        raise CostError(f"{folder / 'run.log'}: no time points")
    return Run(folder, _seconds(m.group(3), folder / "run.sp") * 1e12,
               _seconds(m.group(2), folder / "run.sp") * 1e9, (td + tr / 2 + per) * 1e9,
               opts.group(1).strip() if opts else "", cell_devices((folder / "cells.spice").read_text()),
               figures, cost)


def change_pct(a: float, b: float) -> float | None:
    """Change of b against a, in % of |a|; 0 when both are 0, None (no ratio) when only a is 0."""
    if a == 0:
        return 0.0 if b == 0 else None
    return (b - a) / abs(a) * 100.0


def _letter(i: int) -> str:
    return "ABCDEFGH"[i]


def table(runs: list[Run]) -> tuple[list[str], bool]:
    """Markdown rows of every judged figure of every run, the last run's change against each
    earlier one, and whether every change moved by less than ADOPT_PCT."""
    *earlier, last = runs
    z = _letter(len(runs) - 1)
    cols = [_letter(i) for i in range(len(runs))]
    rows = ["| figure | unit | " + " | ".join(cols) + " | "
            + " | ".join(f"{z} against {_letter(i)}" for i in range(len(earlier)))
            + f" | all under {ADOPT_PCT:g} % |",
            "|---|---|" + "---|" * len(runs) + "---|" * len(earlier) + "---|"]
    ok = True
    for key, label, unit in FIGURES:
        vals = [r.figures[key] for r in runs]
        changes, good = [], True
        for r in earlier:
            p = change_pct(r.figures[key], last.figures[key])
            good &= p is not None and abs(p) < ADOPT_PCT
            changes.append("no ratio (0 before)" if p is None else f"{p:+.2f} %")
        ok &= good
        rows.append(f"| {label} | {unit} | " + " | ".join(f"{v:.6g}" for v in vals) + " | "
                    + " | ".join(changes) + f" | {'yes' if good else 'NO'} |")
    return rows, ok


def _num(d: dict, key: str) -> str:
    v = d.get(key)
    return f"{v:.4g}" if isinstance(v, (int, float)) and not isinstance(v, bool) else "-"


def _head(title: str, runs: list[Run]) -> list[str]:
    return ["| " + title + " | " + " | ".join(_letter(i) for i in range(len(runs))) + " |",
            "|---|" + "---|" * len(runs)]


def details(runs: list[Run]) -> list[str]:
    rows = ["| detail (not judged) | unit | " + " | ".join(_letter(i) for i in range(len(runs)))
            + " |", "|---|---|" + "---|" * len(runs)]
    rows += [f"| {label} | {unit} | " + " | ".join(_num(r.figures, k) for r in runs) + " |"
             for k, label, unit in DETAILS]
    return rows


def deck_rows(runs: list[Run]) -> list[str]:
    rows = _head("deck", runs)
    rows.append("| largest time step | " + " | ".join(f"{r.max_step_ps:g} ps" for r in runs) + " |")
    rows.append("| write burst's first window at the mux | "
                + " | ".join(f"{r.write_start_ns:.4g} ns" for r in runs) + " |")
    rows.append("| end of the transient | " + " | ".join(f"{r.stop_ns:.4g} ns" for r in runs) + " |")
    rows.append("| .options | " + " | ".join(r.options or "-" for r in runs) + " |")
    for cell in sorted(set().union(*(r.devices for r in runs))):
        counts = [r.devices.get(cell) for r in runs]
        if len(set(counts)) > 1:
            rows.append(f"| devices of {cell} | "
                        + " | ".join("-" if c is None else str(c) for c in counts) + " |")
    return rows


def cost_rows(runs: list[Run]) -> list[str]:
    first, bits = runs[0], runs[0].figures["bits"]
    z = _letter(len(runs) - 1)
    rows = ["| cost | unit | " + " | ".join(_letter(i) for i in range(len(runs))) + f" | {z} / A |",
            "|---|---|" + "---|" * len(runs) + "---|"]

    def row(label, unit, vals, fmt):
        ratio = f"{vals[-1] / vals[0]:.3f}" if vals[0] else "-"
        rows.append(f"| {label} | {unit} | " + " | ".join(fmt(v) for v in vals) + f" | {ratio} |")

    for key, label, unit in COST:
        row(label, unit, [r.cost[key] for r in runs], lambda v: f"{v:.6g}")
    row("iterations a time point", "", [r.cost["Transient iterations"]
                                         / r.cost["Transient timepoints"] for r in runs],
        lambda v: f"{v:.3g}")
    row("CPU time a Newton iteration", "ms", [r.cost["Transient analysis time"] * 1e3
                                              / r.cost["Transient iterations"] for r in runs],
        lambda v: f"{v:.3g}")
    row(f"CPU time a bit ({bits} bits)", "s",
        [r.cost["Transient analysis time"] / bits for r in runs], lambda v: f"{v:.3g}")
    return rows


def render(runs: list[Run], commits: list[str]) -> str:
    if len(runs) < 2 or len(runs) != len(commits) or len(runs) > 8:
        raise CostError("two to eight runs, each with its commit")
    rows, ok = table(runs)
    z = _letter(len(runs) - 1)
    verdict = (f"every judged figure of {z} moved by less than {ADOPT_PCT:g} % against every "
               f"other deck: deck {z} is adopted" if ok else
               f"not every judged figure of {z} moved by less than {ADOPT_PCT:g} % against every "
               f"other deck: deck {z} is not adopted")
    # Each run is named by its commit and its point (the folder's name, spec/lane/POINT in its run),
    # never by where the run was kept: a folder outside the project is no evidence a reader can open.
    args = " ".join(f"RUN_{_letter(i)} {c}" for i, c in enumerate(commits))
    return "\n".join([
        f"<!-- Generated by `python -m report.lane_cost {args}`; do not edit by hand. -->",
        "# The lane's cost: decks compared",
        "",
        f"Lane points at tt, {len(runs)} of them (the schematic, every block as transistors, on the codes "
        "that the",
        "bring-up trained at that point), each `signoff sim signoff/dataslice.toml lane --corner tt`",
        "at the nominal wire load:",
        "",
        *(f"- {_letter(i)}: commit {c}, its lane point {r.folder.name}"
          for i, (r, c) in enumerate(zip(runs, commits))),
        "",
        "The decks differ as below (devices: the cells whose transistor count differs, from each",
        "run's netlist). CPU time, time points, iterations and program size are ngspice's own",
        "(`rusage all`, after the transient and the written waveforms); the CPU time also depends",
        "on the machine's load while it ran, the time points and iterations do not. Figures are",
        f"the bench's (lane.json of each run); {z} is judged against each other run, a change in % "
        "of",
        "the other run's value.",
        "",
        *deck_rows(runs),
        "",
        *cost_rows(runs),
        "",
        *rows,
        "",
        *details(runs),
        "",
        f"Verdict: {verdict}.",
        "",
    ])


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 4 or len(args) % 2 or len(args) > 16:
        print("usage: python -m report.lane_cost RUN_A COMMIT_A RUN_B COMMIT_B [RUN COMMIT ...]"
              " (the last run is the deck judged)", file=sys.stderr)
        return 2
    try:
        runs = [read_run(Path(f)) for f in args[0::2]]
        text = render(runs, list(args[1::2]))
    except CostError as exc:
        print(f"lane_cost: {exc}", file=sys.stderr)
        return 1
    (ROOT / "docs" / "cost.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
