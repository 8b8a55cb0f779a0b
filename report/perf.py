"""The cost of a whole sign-off run, point by point, planted faults included, by count: the
README's performance section and the open list's cost line.

Generator: `python -m report.perf RUN_FOLDER [COMMIT] [--stdout] [--pending-line] [--spec-only]`,
where RUN_FOLDER is what `signoff run signoff/dataslice.toml` leaves (build/signoff/dataslice),
or a tree of the same shape (--spec-only: spec/BENCH/POINT folders of `signoff sim` runs, no
fault reruns). It reads two groups of point folders:
  - the spec group: RUN_FOLDER/spec/BENCH/POINT/;
  - the faults: signoff reruns each [[fault]]'s row on a patched copy of the project with
    `--out RUN_FOLDER/faults/NAME/run`, so that run's points are
    RUN_FOLDER/faults/NAME/run/spec/BENCH/POINT/ (and a clean rerun, when signoff makes one, is
    RUN_FOLDER/faults/clean-CHECK/run/spec/BENCH/POINT/). Every [[fault]] of the configuration
    must have its points: a fault that left none is an error, not a zero.
For every point folder it reads what the point's own output states (docs/cost-count.md):
  - a command bench (command.log), the lines that meas.ngspice.point_cost_lines prints:
    `detail: cpu_s_point X` (the process CPU of the command and every child it ran),
    `detail: dev_iter_point N` (device-iterations: each ngspice run's Newton iterations times
    its deck's transistor count, summed), `detail: ngspice_cpu_s_point X` (the ngspice
    processes' own CPU), `detail: outside_cpu_s_point X` (which must equal the first less the
    third: a swapped or garbled line is caught) and `detail: wall_s_point X`; and, for the lane,
    `cpu_s_per_bit = X` (the transient process's own CPU over its bits);
  - a deck bench (run.log, the deck run.sp and the netlist signoff gave it beside it): the
    Newton iterations of ngspice's `rusage all` (meas.ngspice.newton_iterations) times the
    transistor count of run.sp and the files it includes (meas.devcount), and ngspice's
    `Total elapsed time` as its wall. ngspice states no process CPU, and signoff records none
    for a deck point: such a point's CPU is "not stated", and the CPU totals say how many
    points they leave out.
A point folder whose log is missing, lacks one of its lines, or holds a garbled one is an error:
the section is written whole or not at all.
It writes the part of README.md between `<!-- perf:begin -->` and `<!-- perf:end -->` (or, with
--stdout, prints it and leaves README.md alone): each point's device-iterations, process CPU,
CPU outside ngspice and wall; each bench's totals; the totals of the spec group, of each fault's
rerun, of the faults and of the whole run; the lane's CPU seconds a bit; with the run and
commit that made them. --pending-line prints the line for the open list's cost row.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- perf:begin -->", "<!-- perf:end -->"
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PerfError(RuntimeError):
    """A point folder states no cost, or the run folder is not a sign-off run's."""


SPEC = "spec"                # the group of the spec run's own points
COMMAND, DECK = "command", "deck"
# the lines of a command point, as meas.ngspice.point_cost_lines prints them
CMD_LINES = ("cpu_s_point", "dev_iter_point", "ngspice_cpu_s_point", "outside_cpu_s_point",
             "wall_s_point")
# the printed outside_cpu_s_point against cpu_s_point less ngspice_cpu_s_point: each is printed
# to 0.1 s, so they may differ by two roundings
OUTSIDE_TOL_S = 0.15


@dataclass
class Point:
    bench: str
    point: str
    kind: str                     # COMMAND or DECK
    dev_iter: int                 # device-iterations
    cpu_s: float | None           # process CPU (None: not stated, a deck point)
    ngspice_cpu_s: float | None   # the ngspice processes' own CPU (None: not stated)
    wall_s: float
    cpu_s_per_bit: float | None = None
    group: str = SPEC             # SPEC, or the fault folder's name (a [[fault]]'s, or clean-CHECK)

    @property
    def outside_cpu_s(self) -> float | None:
        if self.cpu_s is None or self.ngspice_cpu_s is None:
            return None
        return self.cpu_s - self.ngspice_cpu_s


def _detail(text: str, name: str, where: Path, integer: bool = False) -> float | int:
    """The value of the last `detail: NAME X` line of a command log; missing or garbled fails."""
    hits = re.findall(rf"^detail: {name} (\S+)", text, re.M)
    if not hits:
        raise PerfError(f"{where} states no `detail: {name}`")
    raw = hits[-1]
    if integer:
        if not re.fullmatch(r"\d+", raw):
            raise PerfError(f"{where}: garbled `detail: {name} {raw}`")
        return int(raw)
    if not re.fullmatch(_NUM, raw):
        raise PerfError(f"{where}: garbled `detail: {name} {raw}`")
    return float(raw)


def command_point(cmd: Path, group: str) -> Point:
    folder = cmd.parent
    text = cmd.read_text(errors="replace")
    v = {n: _detail(text, n, cmd, integer=(n == "dev_iter_point")) for n in CMD_LINES}
    if v["ngspice_cpu_s_point"] > v["cpu_s_point"] + OUTSIDE_TOL_S:
        raise PerfError(f"{cmd}: ngspice's CPU {v['ngspice_cpu_s_point']} s exceeds the point's "
                        f"{v['cpu_s_point']} s (swapped lines?)")
    if abs(v["cpu_s_point"] - v["ngspice_cpu_s_point"] - v["outside_cpu_s_point"]) > OUTSIDE_TOL_S:
        raise PerfError(f"{cmd}: outside_cpu_s_point {v['outside_cpu_s_point']} is not "
                        f"cpu_s_point {v['cpu_s_point']} less ngspice_cpu_s_point "
                        f"{v['ngspice_cpu_s_point']}")
    per_bit = re.findall(r"^cpu_s_per_bit = (\S+)", text, re.M)
    if per_bit and not re.fullmatch(_NUM, per_bit[-1]):
        raise PerfError(f"{cmd}: garbled `cpu_s_per_bit = {per_bit[-1]}`")
    return Point(folder.parent.name, folder.name, COMMAND, v["dev_iter_point"], v["cpu_s_point"],
                 v["ngspice_cpu_s_point"], v["wall_s_point"],
                 float(per_bit[-1]) if per_bit else None, group)


def deck_point(run: Path, group: str) -> Point:
    from meas import devcount, ngspice
    folder = run.parent
    deck = folder / "run.sp"
    text = run.read_text(errors="replace")
    try:
        iterations = ngspice.newton_iterations(text)
    except ngspice.SimulationError as exc:
        raise PerfError(f"{run}: {exc}") from exc
    if not deck.is_file():
        raise PerfError(f"{folder} holds run.log but not the deck run.sp that made it")
    try:
        devices = devcount.count_deck(deck)
    except devcount.DeviceCountError as exc:
        raise PerfError(f"{deck}: {exc}") from exc
    walls = re.findall(r"^\s*Total elapsed time \(seconds\) = (\S+)", text, re.M)
    if not walls:
        raise PerfError(f"{run} states no `Total elapsed time` (rusage all)")
    if not re.fullmatch(_NUM, walls[-1]):
        raise PerfError(f"{run}: garbled `Total elapsed time (seconds) = {walls[-1]}`")
    return Point(folder.parent.name, folder.name, DECK, iterations * devices, None, None,
                 float(walls[-1]), None, group)


def point_cost(folder: Path, group: str = SPEC) -> Point:
    """The cost of one point folder (.../spec/BENCH/POINT)."""
    cmd = folder / "command.log"
    run = folder / "run.log"
    if cmd.is_file():
        return command_point(cmd, group)
    if run.is_file():
        return deck_point(run, group)
    raise PerfError(f"{folder} holds neither command.log nor run.log")


def spec_points(spec: Path, group: str) -> list[Point]:
    """Every point folder spec/BENCH/POINT under one spec folder, in name order."""
    points = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for point in sorted(p for p in bench.iterdir() if p.is_dir()):
            points.append(point_cost(point, group))
    if not points:
        raise PerfError(f"{spec} holds no point folders")
    return points


def fault_names(config: Path) -> list[str]:
    """The [[fault]] names of a configuration (a fault without a name is named by its patch's
    stem, as signoff names it). A configuration that cannot be read is an error."""
    import tomllib
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise PerfError(f"cannot read the configuration {config}: {exc}") from exc
    names = []
    for entry in data.get("fault", []):
        name = entry.get("name") or (Path(entry["patch"]).stem if "patch" in entry else None)
        if not name:
            raise PerfError(f"{config}: a [[fault]] with neither name nor patch")
        names.append(name)
    return names


def run_costs(run_folder: Path, faults: list[str] | None = None) -> list[Point]:
    """The spec group's points, then each fault's (faults: the names that must be there; None
    reads the fault folders that the run left, if any), then any clean rerun's."""
    run_folder = Path(run_folder)
    spec = run_folder / "spec"
    if not spec.is_dir():
        raise PerfError(f"{run_folder} holds no spec/ folder (not a sign-off run's output)")
    points = spec_points(spec, SPEC)
    fdir = run_folder / "faults"
    present = sorted(p.name for p in fdir.iterdir() if p.is_dir()) if fdir.is_dir() else []
    clean = [n for n in present if n.startswith("clean-")]
    wanted = [n for n in present if n not in clean] if faults is None else list(faults)
    for name in wanted + clean:
        fspec = fdir / name / "run" / "spec"
        if not fspec.is_dir():
            raise PerfError(f"the fault {name} left no points ({fspec} is missing): its rerun did "
                            f"not run, so its cost is unknown")
        points += spec_points(fspec, name)
    return points


# ---------------------------------------------------------------- the section

@dataclass
class Sum:
    """Totals over points: CPU sums leave out the points that state no CPU (deck points)."""
    points: int
    dev_iter: int
    cpu_s: float
    outside_cpu_s: float
    wall_s: float
    cpu_unstated: int         # points whose CPU is not stated

    @classmethod
    def of(cls, points: list[Point]) -> "Sum":
        known = [p for p in points if p.cpu_s is not None]
        return cls(len(points), sum(p.dev_iter for p in points), sum(p.cpu_s for p in known),
                   sum(p.outside_cpu_s for p in known), sum(p.wall_s for p in points),
                   len(points) - len(known))


def _m(n: int) -> str:
    return f"{n / 1e6:,.2f}"


def _cpu(x: float | None) -> str:
    return "not stated" if x is None else f"{x:,.1f}"


def _groups(points: list[Point]) -> list[str]:
    out = []
    for p in points:
        if p.group != SPEC and p.group not in out:
            out.append(p.group)
    return out


def _points(n: int, what: str = "point") -> str:
    return f"{n} {what}{'' if n == 1 else 's'}"


def _sum_row(label: str, s: Sum) -> str:
    if s.cpu_unstated == s.points:
        cpu = outside = "not stated"
    else:
        note = (f" (leaves out {_points(s.cpu_unstated, 'deck point')}, not stated)"
                if s.cpu_unstated else "")
        cpu, outside = f"{s.cpu_s / 60:,.1f}{note}", f"{s.outside_cpu_s / 60:,.1f}"
    return (f"| {label} | {s.points} | {_m(s.dev_iter)} | {cpu} | {outside} | "
            f"{s.wall_s / 60:,.1f} |")


def table(points: list[Point], where: str) -> str:
    """The section: a row a point, then the totals of each bench, each part of the run and the
    whole run."""
    groups = _groups(points)
    lines = [where, "",
             "| part | bench | point | device-iterations (M) | process CPU (s) | CPU outside "
             "ngspice (s) | wall (s) |", "|---|---|---|---|---|---|---|"]
    for p in points:
        part = "spec" if p.group == SPEC else f"fault {p.group}"
        lines.append(f"| {part} | {p.bench} | {p.point} | {_m(p.dev_iter)} | {_cpu(p.cpu_s)} | "
                     f"{_cpu(p.outside_cpu_s)} | {p.wall_s:,.1f} |")
    lines += ["", "| totals | points | device-iterations (M) | process CPU (min) | CPU outside "
              "ngspice (min) | wall, summed over points (min) |", "|---|---|---|---|---|---|"]
    spec = [p for p in points if p.group == SPEC]
    benches: list[str] = []
    for p in spec:
        if p.bench not in benches:
            benches.append(p.bench)
    for b in benches:
        lines.append(_sum_row(f"spec: {b}", Sum.of([p for p in spec if p.bench == b])))
    lines.append(_sum_row("**spec group**", Sum.of(spec)))
    for g in groups:
        lines.append(_sum_row(f"fault {g}", Sum.of([p for p in points if p.group == g])))
    if groups:
        lines.append(_sum_row("**faults**", Sum.of([p for p in points if p.group != SPEC])))
    lines.append(_sum_row("**whole run**", Sum.of(points)))
    lines.append("")
    lines.append("Device-iterations: each ngspice run's Newton iterations (`rusage all`) times its "
                 "deck's transistor count, summed; they do not move with the machine or its load. "
                 "Process CPU: the command and every child it ran (user + system); a deck point's "
                 "ngspice states none. Wall: a command's own process; a deck point's ngspice "
                 "`Total elapsed time`; points of a run overlap, so their sum is not the run's "
                 "wall time.")
    lanes = [p for p in spec if p.cpu_s_per_bit is not None]
    if lanes:
        lines.append("Lane transient, CPU seconds a bit (the transient's ngspice process's own "
                     "CPU over its bits): " + ", ".join(f"{p.point} {p.cpu_s_per_bit:.2f}"
                                                        for p in lanes) + ".")
    return "\n".join(lines)


def pending_line(points: list[Point], run: str, commit: str) -> str:
    """The open list's cost row's figures, one line."""
    spec = Sum.of([p for p in points if p.group == SPEC])
    fpts = [p for p in points if p.group != SPEC]
    faults = Sum.of(fpts)
    whole = Sum.of(points)
    unstated = (f"; the CPU leaves out {_points(whole.cpu_unstated, 'deck point')}, whose "
                f"ngspice states none" if whole.cpu_unstated else "")
    lanes = [p for p in points if p.group == SPEC and p.cpu_s_per_bit is not None]
    lane = ""
    if lanes:
        lo, hi = min(p.cpu_s_per_bit for p in lanes), max(p.cpu_s_per_bit for p in lanes)
        lane = (f"; the lane {lo:.2f} CPU s a bit" if lo == hi else
                f"; the lane {lo:.2f} to {hi:.2f} CPU s a bit")
    if fpts:
        dev = (f"{whole.dev_iter / 1e9:,.3f} G device-iterations (spec group "
               f"{spec.dev_iter / 1e9:,.3f}, faults {faults.dev_iter / 1e9:,.3f})")
        cpu = (f"{whole.cpu_s / 60:,.1f} process CPU minutes (spec group {spec.cpu_s / 60:,.1f}, "
               f"faults {faults.cpu_s / 60:,.1f})")
    else:
        dev = (f"{whole.dev_iter / 1e9:,.3f} G device-iterations over "
               f"{_points(whole.points)} (no fault reruns in the folder)")
        cpu = f"{whole.cpu_s / 60:,.1f} process CPU minutes"
    return (f"The run {run} at commit {commit}: {dev}, {cpu}, {whole.outside_cpu_s / 60:,.1f} of "
            f"them outside ngspice{unstated}{lane} (README, Performance; report.perf).")


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    flags = [a for a in argv if a.startswith("--")]
    pos = [a for a in argv if not a.startswith("--")]
    bad = [f for f in flags if f not in ("--stdout", "--pending-line", "--spec-only")]
    if bad or not 1 <= len(pos) <= 2:
        print("usage: python -m report.perf RUN_FOLDER [COMMIT] [--stdout] [--pending-line] "
              "[--spec-only]", file=sys.stderr)
        return 2
    run = Path(pos[0])
    commit = pos[1] if len(pos) > 1 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    try:
        # every [[fault]] of the configuration must have its points, unless the tree is said to
        # hold none (--spec-only: points of `signoff sim`, no fault reruns)
        if "--spec-only" in flags:
            if (run / "faults").exists():
                raise PerfError(f"{run} holds faults/, but --spec-only says it holds none")
            faults = []
        else:
            faults = fault_names(ROOT / "signoff/dataslice.toml")
        pts = run_costs(run, faults)
    except PerfError as exc:
        print(f"perf: {exc}", file=sys.stderr)
        return 1
    where = (f"Generated by `python -m report.perf` from the run folder {run.name} (`signoff run "
             f"signoff/dataslice.toml` or points of `signoff sim`) at commit {commit}; each "
             f"figure as the point's own output states it (docs/cost-count.md). Do not edit: rerun "
             f"the generator.")
    text = table(pts, where)
    if "--pending-line" in flags:
        print(pending_line(pts, run.name, commit))
    if "--stdout" in flags:
        print(text)
        return 0
    readme = ROOT / "README.md"
    body = readme.read_text()
    if BEGIN not in body or END not in body:
        print(f"perf: README.md lacks the markers {BEGIN} {END}", file=sys.stderr)
        return 1
    a, b = body.index(BEGIN) + len(BEGIN), body.index(END)
    readme.write_text(body[:a] + "\n" + text + "\n" + body[b:])
    s = Sum.of(pts)
    print(f"perf: {len(pts)} points, {s.dev_iter / 1e9:.3f} G device-iterations, "
          f"{s.cpu_s / 60:.1f} process CPU minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
