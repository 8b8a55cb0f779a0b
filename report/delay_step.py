"""Write the delay bench's step comparison of docs/cost-offset-delay.md: at each point of the delay
rows (tt, ss, ff, each at the nominal and the doubled wire load), the bench before and after a
change of its deck: its time points, Newton iterations, devices and
device-iterations, the command's process CPU, the rows' figures (delay_step, delay_range,
delay_monotonic) and every code's delay of out and outb.

Generator: `python -m report.delay_step --corner NAME BEFORE@COMMIT AFTER@COMMIT ... [--change
TEXT] [--page docs/cost-offset-delay.md] [--part delay-step]`, where BEFORE and AFTER are the --out
folders of `signoff sim signoff/dataslice.toml delay --corner NAME -j 1 --out DIR` (each point's
deck and log in spec/delay/POINT/, the command's `/usr/bin/time -v` output in cpu.txt) and COMMIT
the commit it ran from (with --change, the after-runs' tree was that commit's with TEXT, a trial
not committed). It replaces the part of the page between `<!-- PART:begin -->` and
`<!-- PART:end -->`. The verdict holds when at every point delay_step moved by at most STEP_PS,
delay_range by at most RANGE_PCT and delay_monotonic stayed 1; the tables are written either way.
A missing or garbled input stops it with a message and writes nothing.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from report.pages import replace_part

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "docs/cost-offset-delay.md"
PART = "delay-step"
STEP_PS = 0.05      # ps, how far delay_step may move between before and after
RANGE_PCT = 0.7     # %, how far delay_range may move
FIGURES = ("step_ps", "range_ps", "monotonic", "step_out_ps", "step_min_out_ps", "range_out_ps",
           "step_outb_ps", "step_min_outb_ps", "range_outb_ps", "skew_ps", "duty_min_pct",
           "duty_max_pct")
CODE_LINE = re.compile(r"^code (\d+) out_ps (\S+) outb_ps (\S+) skew_ps (\S+) duty_pct (\S+)\s*$",
                       re.M)


class StepError(RuntimeError):
    """An input is missing or garbled."""


@dataclass
class Point:
    name: str              # the point's folder: tt, tt_cwire_3e-16, ...
    out_ps: np.ndarray     # ps, out's delay at codes 0..63
    outb_ps: np.ndarray    # ps, outb's
    figures: dict          # FIGURES, as the deck prints them
    points: int            # transient time points
    iterations: int        # Newton iterations ('Total iterations')
    devices: int           # transistors in the deck

    @property
    def device_iterations(self) -> int:
        return self.iterations * self.devices


def _number(text: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise StepError(f"{what}: not a number: {text!r}") from None


def _subckts(text: str) -> dict[str, list[list[str]]]:
    """Each subcircuit's element lines (fields, lower case, continuations joined), and the top
    level's under the key ''."""
    out: dict[str, list[list[str]]] = {"": []}
    stack = [""]
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        k = f[0].lower()
        if k == ".subckt":
            if len(f) < 2:
                raise StepError(f"a .subckt line without a name: {ln!r}")
            stack.append(f[1].lower())
            out[stack[-1]] = []
        elif k == ".ends":
            if len(stack) == 1:
                raise StepError("an .ends without its .subckt")
            stack.pop()
        elif k == ".control":
            stack.append(".control")
            out[".control"] = []
        elif k == ".endc":
            stack.pop()
        elif not k.startswith("."):
            out[stack[-1]].append([x.lower() for x in f])
    if len(stack) != 1:
        raise StepError(f"subcircuit {stack[-1]} has no .ends")
    return out


def count_devices(text: str) -> int:
    """Transistors (instances whose name starts with N, the OSDI devices) in a deck's text, every
    subcircuit instance (X) expanded; an instance of an undefined subcircuit is an error."""
    sub = _subckts(text)
    memo: dict[str, int] = {}

    def count(name: str, seen: tuple) -> int:
        if name in seen:
            raise StepError(f"subcircuit {name} instantiates itself")
        if name not in memo:
            n = 0
            for f in sub[name]:
                if f[0].startswith("n"):
                    n += 1
                elif f[0].startswith("x"):
                    cell = next((x for x in reversed(f[1:]) if "=" not in x
                                 and not x.startswith("params:")), None)
                    if cell not in sub:
                        raise StepError(f"{f[0]}: no subcircuit {cell}")
                    n += count(cell, seen + (name,))
            memo[name] = n
        return memo[name]
    return count("", ())


def read_point(folder: Path) -> Point:
    """The deck (run.sp, with the cells.spice it includes) and log (run.log) of one point."""
    try:
        log = (folder / "run.log").read_text()
        deck = (folder / "run.sp").read_text()
        cells = (folder / "cells.spice").read_text()
    except FileNotFoundError as exc:
        raise StepError(f"missing {exc.filename}") from None
    rows = CODE_LINE.findall(log)
    if [int(r[0]) for r in rows] != list(range(64)):
        raise StepError(f"{folder}/run.log: code lines {[r[0] for r in rows][:5]}..., "
                        "codes 0 to 63 expected once each")
    out = np.array([_number(r[1], f"{folder} code {r[0]} out_ps") for r in rows])
    outb = np.array([_number(r[2], f"{folder} code {r[0]} outb_ps") for r in rows])
    figs = {}
    for k in FIGURES:
        hits = re.findall(rf"^{k} = (\S+)\s*$", log, re.M)
        if len(hits) != 1:
            raise StepError(f"{folder}/run.log: {len(hits)} lines '{k} = ...', 1 expected")
        figs[k] = _number(hits[0], f"{folder} {k}")
    counts = []
    for key in ("Transient timepoints", "Total iterations"):
        hits = re.findall(rf"^\s*{key}\s*=\s*(\d+)\s*$", log, re.M)
        if len(hits) != 1:
            raise StepError(f"{folder}/run.log: {len(hits)} lines '{key} = N', 1 expected")
        counts.append(int(hits[0]))
    return Point(name=folder.name, out_ps=out, outb_ps=outb, figures=figs, points=counts[0],
                 iterations=counts[1], devices=count_devices(deck + "\n" + cells))


def read_cpu(path: Path) -> float:
    """s, user plus system time from a `/usr/bin/time -v` output, whose command must have exited
    with status 0."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise StepError(f"missing {path}") from None
    vals = []
    for key in ("User time (seconds)", "System time (seconds)", "Exit status"):
        m = re.search(rf"^\s*{re.escape(key)}: (\S+)\s*$", text, re.M)
        if not m:
            raise StepError(f"{path}: no '{key}' line")
        vals.append(_number(m.group(1), f"{path} {key}"))
    if vals[2] != 0:
        raise StepError(f"{path}: the command exited with status {vals[2]:g}")
    return vals[0] + vals[1]


@dataclass
class Run:
    commit: str
    folder: Path
    cpu_s: float
    points: dict           # point name -> Point


def read_run(spec: str) -> Run:
    m = re.fullmatch(r"(.+)@([0-9a-f]{7,40})", spec)
    if not m:
        raise StepError(f"not DIR@COMMIT: {spec!r}")
    folder, commit = Path(m.group(1)), m.group(2)
    base = folder / "spec" / "delay"
    if not base.is_dir():
        raise StepError(f"missing {base}")
    pts = {p.name: read_point(p) for p in sorted(base.iterdir()) if p.is_dir()}
    if len(pts) != 2:
        raise StepError(f"{base}: {len(pts)} points, 2 expected (nominal and doubled wire)")
    return Run(commit=commit, folder=folder, cpu_s=read_cpu(folder / "cpu.txt"), points=pts)


def largest_change(before: np.ndarray, after: np.ndarray) -> tuple[float, int]:
    """(after - before at the code where |after - before| is largest, that code)."""
    d = np.asarray(after, float) - np.asarray(before, float)
    k = int(np.argmax(np.abs(d)))
    return float(d[k]), k


def label(point: str) -> str:
    return point.replace("_cwire_3e-16", ", wire x2")


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def table(pairs: list[tuple[str, Run, Run]], change: str = "") -> tuple[str, bool]:
    """The page's part and the verdict; change, when given, says how the after-run's tree
    differed from its commit (a trial not committed)."""
    lines = []
    tree = f" on a tree of commit {{}} with {change}" if change else " at commit {}"
    for corner, b, a in pairs:
        lines.append(f"- {corner}: before `signoff sim signoff/dataslice.toml delay --corner "
                     f"{corner} -j 1` at commit {b.commit}, after the same"
                     + tree.format(a.commit))
    lines += ["", "Cost: time points and Newton iterations are ngspice's own counts (`rusage all` "
              "at the end of each point's log); devices are the deck's transistors; CPU is the "
              "command's user plus system time (`/usr/bin/time -v`), both points and signoff's "
              "own work, and moves with the machine's load.", "",
              "| point | time points, before | after | iterations, before | after | devices | "
              "device-iterations (M), before | after | after / before |",
              "|---|---|---|---|---|---|---|---|---|"]
    rows_fig, rows_code, ok = [], [], True
    for corner, b, a in pairs:
        if set(b.points) != set(a.points):
            raise StepError(f"{corner}: points {sorted(b.points)} before, {sorted(a.points)} after")
        for name in sorted(b.points, key=lambda n: (len(n), n)):
            pb, pa = b.points[name], a.points[name]
            if pb.devices != pa.devices:
                raise StepError(f"{name}: {pb.devices} devices before, {pa.devices} after")
            lines.append(f"| {label(name)} | {pb.points:,} | {pa.points:,} | {pb.iterations:,} | "
                         f"{pa.iterations:,} | {pb.devices} | {pb.device_iterations / 1e6:.2f} | "
                         f"{pa.device_iterations / 1e6:.2f} | "
                         f"{pa.device_iterations / pb.device_iterations:.3f} |")
            fb, fa = pb.figures, pa.figures
            dstep = fa["step_ps"] - fb["step_ps"]
            drange = (fa["range_ps"] / fb["range_ps"] - 1) * 100
            holds = abs(dstep) <= STEP_PS and abs(drange) <= RANGE_PCT and fa["monotonic"] == 1
            ok = ok and holds
            rows_fig.append(
                f"| {label(name)} | {_fmt(fb['step_ps'])} / {_fmt(fa['step_ps'])} ({dstep:+.3f}) | "
                f"{_fmt(fb['range_ps'])} / {_fmt(fa['range_ps'])} ({drange:+.2f} %) | "
                f"{fb['monotonic']:g} / {fa['monotonic']:g} | "
                f"{_fmt(fb['step_min_out_ps'])} / {_fmt(fa['step_min_out_ps'])} | "
                f"{_fmt(fb['step_min_outb_ps'])} / {_fmt(fa['step_min_outb_ps'])} | "
                f"{_fmt(fb['skew_ps'])} / {_fmt(fa['skew_ps'])} | {'yes' if holds else 'no'} |")
            co, ko = largest_change(pb.out_ps, pa.out_ps)
            cb, kb = largest_change(pb.outb_ps, pa.outb_ps)
            rows_code.append(
                f"| {label(name)} | {np.mean(pa.out_ps - pb.out_ps):+.3f} | "
                f"{co:+.3f} (code {ko}) | "
                f"{np.mean(pa.outb_ps - pb.outb_ps):+.3f} | {cb:+.3f} (code {kb}) | "
                f"{_fmt(pb.out_ps[63])} / {_fmt(pa.out_ps[63])} | "
                f"{_fmt(pb.outb_ps[63])} / {_fmt(pa.outb_ps[63])} |")
    lines += ["", "| corner | command CPU s, before | after | after / before |",
              "|---|---|---|---|"]
    for corner, b, a in pairs:
        lines.append(f"| {corner} | {b.cpu_s:.1f} | {a.cpu_s:.1f} | {a.cpu_s / b.cpu_s:.3f} |")
    lines += ["", f"Figures, before / after (holds: delay_step within {STEP_PS} ps, delay_range "
              f"within {RANGE_PCT} %, delay_monotonic 1):", "",
              "| point | step_ps (change) | range_ps (change) | monotonic | step_min_out_ps | "
              "step_min_outb_ps | skew_ps | holds |", "|---|---|---|---|---|---|---|---|"]
    lines += rows_fig
    lines += ["", "Every code's delay, after less before, ps (the mean over the 64 codes and the "
              "largest), and code 63's delay before / after:", "",
              "| point | out, mean | out, largest | outb, mean | outb, largest | out_ps at 63 | "
              "outb_ps at 63 |", "|---|---|---|---|---|---|---|"]
    lines += rows_code
    lines += ["", "Verdict: " + ("the change holds at every point." if ok else
                                 "the change does not hold at every point.")]
    return "\n".join(lines), ok


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs=3, action="append", required=True,
                    metavar=("NAME", "BEFORE@COMMIT", "AFTER@COMMIT"))
    ap.add_argument("--change", default="", help="how the after-runs' tree differed from its "
                    "commit, for a trial not committed (e.g. \"tran's largest step 2 ps\")")
    ap.add_argument("--page", type=Path, default=PAGE)
    ap.add_argument("--part", default=PART)
    args = ap.parse_args(argv)
    try:
        pairs = [(c, read_run(b), read_run(a)) for c, b, a in args.corner]
        text, ok = table(pairs, args.change)
        head = ("Generated by `python -m report.delay_step` from the runs named below; rerun it "
                "to change it. Every figure is the schematic's (transistors).\n\n")
        replace_part(args.page, head + text, args.part, StepError)
    except StepError as exc:
        print(f"delay_step: {exc}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
