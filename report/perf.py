"""The cost of a whole sign-off run, point by point, planted faults included: the README's
performance table.

Generator: `python -m report.perf RUN_FOLDER [COMMIT]`, where RUN_FOLDER is what
`signoff run signoff/dataslice.toml` leaves (build/signoff/dataslice). It reads two groups of
point folders:
  - the spec group: RUN_FOLDER/spec/BENCH/POINT/;
  - the faults: signoff reruns each [[fault]]'s row on a patched copy of the project with
    `--out RUN_FOLDER/faults/NAME/run`, so that run's points are
    RUN_FOLDER/faults/NAME/run/spec/BENCH/POINT/ (and a clean rerun, when signoff makes one, is
    RUN_FOLDER/faults/clean-CHECK/run/spec/BENCH/POINT/). Every [[fault]] of the configuration
    must have its points: a fault that left none is an error, not a zero.
For every point folder it reads the CPU seconds that the point's own output states:
  - a command bench (command.log): the line `detail: cpu_s_point X`, the CPU time of the command
    and of every simulation or tool it ran (meas.ngspice.cpu_seconds; the flow bench's the same);
  - a deck bench (run.log): ngspice's `rusage` line `Total analysis time (seconds) = X`;
and, for the lane, `cpu_s_per_bit = X` (the transient's CPU a bit). A point folder whose log is
missing or states neither is an error: the table is written whole or not at all.
It writes the part of README.md between `<!-- perf:begin -->` and `<!-- perf:end -->`: each
bench's points with their CPU minutes, the largest point, the lane's CPU seconds a bit, each
fault's rerun, and the totals of the spec group, the faults and the whole run, with the run and
commit that made them.
"""
from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- perf:begin -->", "<!-- perf:end -->"
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class PerfError(RuntimeError):
    """A point folder states no cost, or the run folder is not a sign-off run's."""


SPEC = "spec"                # the group of the spec run's own points


@dataclass
class Point:
    bench: str
    point: str
    cpu_s: float
    cpu_s_per_bit: float | None = None
    group: str = SPEC        # SPEC, or the fault folder's name (a [[fault]]'s, or clean-CHECK)


def point_cost(folder: Path, group: str = SPEC) -> Point:
    """The CPU seconds of one point folder (.../spec/BENCH/POINT)."""
    bench, point = folder.parent.name, folder.name
    cmd = folder / "command.log"
    run = folder / "run.log"
    if cmd.is_file():
        text = cmd.read_text(errors="replace")
        hits = re.findall(rf"^detail: cpu_s_point {_NUM}", text, re.M)
        if not hits:
            raise PerfError(f"{cmd} states no `detail: cpu_s_point`")
        per_bit = re.findall(rf"^cpu_s_per_bit = {_NUM}", text, re.M)
        return Point(bench, point, float(hits[-1]), float(per_bit[-1]) if per_bit else None,
                     group)
    if run.is_file():
        hits = re.findall(rf"Total analysis time \(seconds\) = {_NUM}", run.read_text(errors="replace"))
        if not hits:
            raise PerfError(f"{run} states no `Total analysis time` (rusage)")
        return Point(bench, point, float(hits[-1]), group=group)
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


def _bench_rows(points: list[Point], label: str) -> list[str]:
    by = {}
    for p in points:
        by.setdefault(p.bench, []).append(p)
    rows = []
    for bench, ps in by.items():
        each = ", ".join(f"{p.point} {p.cpu_s / 60:.1f}" for p in ps)
        rows.append(f"| {label}{bench} | {len(ps)} | {each} | {max(p.cpu_s for p in ps) / 60:.1f} | "
                    f"{sum(p.cpu_s for p in ps) / 60:.1f} |")
    return rows


def table(points: list[Point], where: str) -> str:
    spec = [p for p in points if p.group == SPEC]
    groups = []
    for p in points:
        if p.group != SPEC and p.group not in groups:
            groups.append(p.group)
    lines = [where, "", "| bench | points | CPU minutes, each point | largest point | bench total |",
             "|---|---|---|---|---|"]
    lines += _bench_rows(spec, "")
    for g in groups:
        lines += _bench_rows([p for p in points if p.group == g], f"fault {g}: ")
    total = sum(p.cpu_s for p in points) / 60
    spec_total = sum(p.cpu_s for p in spec) / 60
    lines.append("")
    if groups:
        fault_pts = [p for p in points if p.group != SPEC]
        lines.append(f"Spec group: {spec_total:.1f} CPU minutes over {len(spec)} points. Faults: "
                     f"{total - spec_total:.1f} CPU minutes over {len(fault_pts)} points of "
                     f"{len(groups)} reruns.")
    lines.append(f"Whole run: {total:.1f} CPU minutes over {len(points)} points.")
    lanes = [p for p in spec if p.cpu_s_per_bit is not None]
    if lanes:
        lines.append("Lane transient, CPU seconds a bit (ngspice's own analysis time over the 254 "
                     "bits): " + ", ".join(f"{p.point} {p.cpu_s_per_bit:.2f}" for p in lanes) + ".")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not 1 <= len(argv) <= 2:
        print("usage: python -m report.perf RUN_FOLDER [COMMIT]", file=sys.stderr)
        return 2
    run = Path(argv[0])
    commit = argv[1] if len(argv) > 1 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT).stdout.strip()
    try:
        pts = run_costs(run, fault_names(ROOT / "signoff/dataslice.toml"))
    except PerfError as exc:
        print(f"perf: {exc}", file=sys.stderr)
        return 1
    where = (f"Generated by `python -m report.perf` from the run `signoff run signoff/dataslice.toml` "
             f"at commit {commit}; CPU seconds as each point's own output states them. Do not edit "
             f"by hand.")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"perf: README.md lacks the markers {BEGIN} {END}", file=sys.stderr)
        return 1
    a, b = text.index(BEGIN) + len(BEGIN), text.index(END)
    readme.write_text(text[:a] + "\n" + table(pts, where) + "\n" + text[b:])
    print(f"perf: {len(pts)} points, {sum(p.cpu_s for p in pts) / 60:.1f} CPU minutes, "
          f"{sum(p.cpu_s for p in pts if p.group != SPEC) / 60:.1f} of them in the faults")
    return 0


if __name__ == "__main__":
    sys.exit(main())
