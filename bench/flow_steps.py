"""Each ORFS step's wall and CPU seconds, from the closing line of its own log, for one or more flow folders.

    python -m bench.flow_steps LABEL=FLOW_DIR [LABEL=FLOW_DIR ...]

FLOW_DIR is a flow's WORK_HOME (the flow bench's `flow` folder). For every step of the bench
(bench/flow.py's STEP_LOGS, and where their logs are there ORFS's 1_1_yosys_canonicalize, before
synthesis, and 6_1_merge, the final GDS) it reads
ORFS's closing line 'Elapsed time: [H:]M:S[h:]min:sec. CPU time: user U sys S' and prints a Markdown
table: one row a step, each folder's wall seconds and CPU seconds (user + system), then the sums.
The docs' step tables are made with it. Exit 1, naming the log, when a step's log is missing or has
no closing line (a step that did not end), so that no table comes out with a hole in it.
"""
from __future__ import annotations

import sys
from pathlib import Path

from bench import flow
from meas import route_log

# ORFS steps that the bench does not read: the RTL's canonical form before synthesis, the GDS merge
EXTRA = ["1_1_yosys_canonicalize", "6_1_merge"]


def steps() -> list[str]:
    return EXTRA[:1] + flow.STEP_LOGS + EXTRA[1:]


class StepLogError(RuntimeError):
    """A step's log is missing or did not end."""


def step_cost(text: str, where: str) -> tuple[float, float]:
    """(wall s, CPU s) from a step log's last closing line."""
    found = [m for m in map(route_log._STEP.match, text.splitlines()) if m]
    if not found:
        raise StepLogError(f"{where}: no closing 'Elapsed time: ... CPU time' line: the step did not end")
    g = found[-1].groups()
    return route_log._hms(g[0] or "0", g[1], g[2]), float(g[3]) + float(g[4])


def costs(work: Path) -> dict:
    """{step: (wall s, CPU s)} of a flow folder; the steps of EXTRA only where their log is there."""
    logs, _, _ = flow.folders(Path(work))
    out = {}
    for step in steps():
        log = logs / f"{step}.log"
        if not log.is_file():
            if step in EXTRA:
                continue
            raise StepLogError(f"{log}: missing")
        out[step] = step_cost(log.read_text(errors="replace"), str(log))
    return out


def table(runs: list[tuple[str, dict]]) -> str:
    names = [s for s in steps() if any(s in c for _, c in runs)]
    head = "| step | " + " | ".join(f"{label} wall s | {label} CPU s" for label, _ in runs) + " |"
    rule = "|---|" + "---|---|" * len(runs)
    rows = [head, rule]
    for step in names:
        cells = []
        for _, c in runs:
            cells += [f"{c[step][0]:.1f}", f"{c[step][1]:.1f}"] if step in c else ["-", "-"]
        rows.append(f"| {step} | " + " | ".join(cells) + " |")
    sums = []
    for _, c in runs:
        sums += [f"{sum(v[0] for v in c.values()):.1f}", f"{sum(v[1] for v in c.values()):.1f}"]
    rows.append("| sum of the steps | " + " | ".join(sums) + " |")
    return "\n".join(rows)


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args or any("=" not in a for a in args):
        print("usage: python -m bench.flow_steps LABEL=FLOW_DIR [LABEL=FLOW_DIR ...]", file=sys.stderr)
        return 2
    try:
        runs = [(a.split("=", 1)[0], costs(Path(a.split("=", 1)[1]))) for a in args]
    except StepLogError as e:
        print(f"flow_steps: FAILED: {e}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
