"""Write docs/cost.md: the lane's cost in two runs, a baseline deck and a cheaper one, with every
figure side by side.

Generator: `python -m report.lane_cost RUN_A RUN_B COMMIT_A COMMIT_B`, where each RUN is the folder
of one lane point at tt (`signoff sim signoff/dataslice.toml lane --corner tt -j 1
--at cwire=0.15e-15 --out DIR`, that is DIR/spec/lane/tt_cwire_1.5e-16; or DIR/spec/lane/tt, the
corner's own nominal wire load) and COMMIT_A, COMMIT_B the commits they ran from. It reads each
run's lane.json (the bench's figures), run.log (ngspice's own rusage: CPU time of the transient,
time points, iterations, program size), run.sp (the `tran` line: its stop time and largest step;
the `.options` line; ck0's source: the write burst's start) and cells.spice (the devices of each cell), and writes the tables with each
figure's change against the first run, judged against ADOPT_PCT. A missing or garbled input stops
it with a message and writes nothing.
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
    ("write_eye_height_mv", "write eye height at the DRAM's VrefDQ and phase", "mV"),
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


def table(a: Run, b: Run) -> tuple[list[str], bool]:
    """Markdown rows of every judged figure, and whether every one moved by less than ADOPT_PCT."""
    rows = [f"| figure | unit | A | B | change | under {ADOPT_PCT:g} % |", "|---|---|---|---|---|---|"]
    ok = True
    for key, label, unit in FIGURES:
        x, y = a.figures[key], b.figures[key]
        p = change_pct(x, y)
        good = p is not None and abs(p) < ADOPT_PCT
        ok &= good
        ch = "no ratio (0 before)" if p is None else f"{p:+.2f} %"
        rows.append(f"| {label} | {unit} | {x:.6g} | {y:.6g} | {ch} | {'yes' if good else 'NO'} |")
    return rows, ok


def _num(d: dict, key: str) -> str:
    v = d.get(key)
    return f"{v:.4g}" if isinstance(v, (int, float)) and not isinstance(v, bool) else "-"


def details(a: Run, b: Run) -> list[str]:
    rows = ["| detail (not judged) | unit | A | B |", "|---|---|---|---|"]
    rows += [f"| {label} | {unit} | {_num(a.figures, k)} | {_num(b.figures, k)} |"
             for k, label, unit in DETAILS]
    return rows


def deck_rows(a: Run, b: Run) -> list[str]:
    rows = ["| deck | A | B |", "|---|---|---|",
            f"| largest time step | {a.max_step_ps:g} ps | {b.max_step_ps:g} ps |",
            f"| write burst's first window at the mux | {a.write_start_ns:.4g} ns | "
            f"{b.write_start_ns:.4g} ns |",
            f"| end of the transient | {a.stop_ns:.4g} ns | {b.stop_ns:.4g} ns |",
            f"| .options | {a.options or '-'} | {b.options or '-'} |"]
    for cell in sorted(set(a.devices) | set(b.devices)):
        da, db = a.devices.get(cell), b.devices.get(cell)
        if da != db:
            rows.append(f"| devices of {cell} | {'-' if da is None else da} | "
                        f"{'-' if db is None else db} |")
    return rows


def render(a: Run, b: Run, commit_a: str, commit_b: str) -> str:
    rows, ok = table(a, b)
    bits = a.figures["bits"]
    cost = ["| cost | unit | A | B | B / A |", "|---|---|---|---|---|"]
    for key, label, unit in COST:
        x, y = a.cost[key], b.cost[key]
        ratio = f"{y / x:.3f}" if x else "-"
        cost.append(f"| {label} | {unit} | {x:.6g} | {y:.6g} | {ratio} |")
    ia = a.cost["Transient iterations"] / a.cost["Transient timepoints"]
    ib = b.cost["Transient iterations"] / b.cost["Transient timepoints"]
    cost.append(f"| iterations a time point | | {ia:.3g} | {ib:.3g} | {ib / ia:.3f} |")
    ca, cb = a.cost["Transient analysis time"], b.cost["Transient analysis time"]
    cost.append(f"| CPU time a bit ({bits} bits) | s | {ca / bits:.3g} | {cb / bits:.3g} | "
                f"{cb / ca:.3f} |")
    verdict = (f"every judged figure moved by less than {ADOPT_PCT:g} %: deck B is adopted" if ok
               else f"not every judged figure moved by less than {ADOPT_PCT:g} %: deck B is not "
                    f"adopted")
    return "\n".join([
        f"<!-- Generated by `python -m report.lane_cost {a.folder} {b.folder} {commit_a} "
        f"{commit_b}`; do not edit by hand. -->",
        "# The lane's cost: two decks",
        "",
        "Two lane points at tt (the schematic, every block as transistors, on the codes that the",
        "bring-up trained at that point), each `signoff sim signoff/dataslice.toml lane --corner tt`",
        "at the nominal wire load:",
        "",
        f"- A: commit {commit_a}, {a.folder}",
        f"- B: commit {commit_b}, {b.folder}",
        "",
        "The decks differ as below (devices: the cells whose transistor count differs, from each",
        "run's netlist). CPU time, time points, iterations and program size are ngspice's own",
        "(`rusage all`, after the transient and the written waveforms); the CPU time also depends",
        "on the machine's load while it ran, the time points and iterations do not. Figures are",
        "the bench's (lane.json of each run); a change is against A, in % of its value.",
        "",
        *deck_rows(a, b),
        "",
        *cost,
        "",
        *rows,
        "",
        *details(a, b),
        "",
        f"Verdict: {verdict}.",
        "",
    ])


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 4:
        print("usage: python -m report.lane_cost RUN_A RUN_B COMMIT_A COMMIT_B", file=sys.stderr)
        return 2
    try:
        a, b = read_run(Path(args[0])), read_run(Path(args[1]))
    except CostError as exc:
        print(f"lane_cost: {exc}", file=sys.stderr)
        return 1
    (ROOT / "docs" / "cost.md").write_text(render(a, b, args[2], args[3]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
