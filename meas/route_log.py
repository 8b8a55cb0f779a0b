"""The detailed router's cost and result, read from its own step log (ORFS's 5_2_route.log).

    python -m meas.route_log LOG [LOG ...]

For each log: the step's wall and CPU seconds (ORFS's closing 'Elapsed time: ... CPU time: user U
sys S' line), the router's passes (violations after each, and each pass's CPU and wall seconds from
its 'cpu time = ..., elapsed time = ...' line, DRT-0267), the violations left, the routed wire length
(um) and the via count of the completed route, and the thread count that OpenROAD reports
(ORD-0030). The flow's thread-count comparison (docs/flow.md, Cost) is read with it.

Every reader raises RouteLogError, naming the log, on a log that is missing, empty, cut short (no
'Complete detail routing' line, no closing line of the step) or that it cannot parse.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path


class RouteLogError(RuntimeError):
    """A detailed router's log is missing, cut short or garbled."""


_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_PASS_TIME = re.compile(r"\[INFO DRT-0267\] cpu time = (\d+):(\d\d):(\d\d), elapsed time = (\d+):(\d\d):(\d\d),")
_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
_WIRE = re.compile(r"^Total wire length = ([0-9.]+) um\.\s*$")
_VIAS = re.compile(r"^Total number of vias = (\d+)\.\s*$")
_STEP = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                   r"CPU time: user ([0-9.]+) sys ([0-9.]+) ")
_THREADS = re.compile(r"\[INFO ORD-0030\] Using (\d+) thread\(s\)\.")
_START_PASS = re.compile(r"\[INFO DRT-0195\] Start \d+\w* [a-z ]*iteration\.")


@dataclass
class RouteCost:
    """One detailed route: its step's cost and its result."""
    wall_s: float                   # the step's wall time (ORFS's closing line)
    cpu_s: float                    # user + system of the step
    violations: int                 # left after the last pass
    wire_um: float                  # routed wire length of the completed route
    vias: int                       # vias of the completed route
    passes: list = field(default_factory=list)   # [(violations after, cpu s, wall s)] a pass
    threads: int | None = None      # OpenROAD's thread count (ORD-0030), where the log has it


def _hms(h: str, m: str, s: str) -> float:
    return int(h) * 3600 + int(m) * 60 + float(s)


def parse(text: str, where: str = "5_2_route.log") -> RouteCost:
    """The detailed route's cost and result from the text of its step log."""
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise RouteLogError(f"{where}: empty")
    done_at = next((n for n, line in enumerate(lines) if _DONE.search(line)), None)
    if done_at is None:
        raise RouteLogError(f"{where}: the router never says 'Complete detail routing'")
    passes: list = []
    counts: list[int] = []
    started = False
    for n, line in enumerate(lines[:done_at]):
        if _START_PASS.search(line):
            started = True
        m = _VIOLATIONS.search(line)
        if m:
            if not started:
                raise RouteLogError(f"{where}:{n + 1}: a violation count before any pass started")
            counts.append(int(m.group(1)))
            continue
        m = _PASS_TIME.search(line)
        if m and counts and len(passes) < len(counts):
            g = m.groups()
            passes.append((counts[-1], _hms(*g[0:3]), _hms(*g[3:6])))
    if not counts:
        raise RouteLogError(f"{where}: no 'Number of violations' line: detailed routing did not report")
    if len(passes) != len(counts):
        raise RouteLogError(f"{where}: {len(counts)} violation counts but {len(passes)} pass times")
    after = lines[done_at + 1:]
    wire = next((float(m.group(1)) for m in map(_WIRE.match, after) if m), None)
    vias = next((int(m.group(1)) for m in map(_VIAS.match, after) if m), None)
    if wire is None or vias is None:
        raise RouteLogError(f"{where}: no wire length or via count after 'Complete detail routing'")
    step = [m for m in map(_STEP.match, lines) if m]
    if not step:
        raise RouteLogError(f"{where}: no closing 'Elapsed time: ... CPU time' line: the step did not end")
    g = step[-1].groups()
    wall = _hms(g[0] or "0", g[1], g[2])
    threads = None
    for line in lines:
        m = _THREADS.search(line)
        if m:
            threads = int(m.group(1))
            break
    return RouteCost(wall_s=wall, cpu_s=float(g[3]) + float(g[4]), violations=counts[-1],
                     wire_um=wire, vias=vias, passes=passes, threads=threads)


def read(path: Path) -> RouteCost:
    path = Path(path)
    if not path.is_file():
        raise RouteLogError(f"{path}: missing")
    return parse(path.read_text(errors="replace"), str(path))


def line(cost: RouteCost) -> str:
    """One line of figures for a report."""
    passes = ", ".join(f"{v} ({c:.0f} CPU s, {w:.0f} s)" for v, c, w in cost.passes)
    threads = "threads not logged" if cost.threads is None else f"{cost.threads} threads"
    return (f"{threads}, wall {cost.wall_s:.0f} s, CPU {cost.cpu_s:.0f} s, violations {cost.violations}, "
            f"wire {cost.wire_um:.0f} um, vias {cost.vias}; passes: {passes}")


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print("usage: python -m meas.route_log LOG [LOG ...]", file=sys.stderr)
        return 2
    rc = 0
    for arg in args:
        try:
            print(f"{arg}: {line(read(Path(arg)))}")
        except RouteLogError as e:
            print(f"route_log: FAILED: {e}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
