"""Write the block runs' solver comparison of docs/cost-offset-delay.md: the model bench's block
runs at one corner before and after a change of their solver (Sparse against KLU), block by
block: how far each block's parameters moved, each run's Newton iterations, devices,
device-iterations and process CPU, and the model bench's printed figures.

Generator: `python -m report.klu_blocks BEFORE@COMMIT AFTER@COMMIT [--change TEXT] [--page
docs/cost-offset-delay.md] [--part klu-blocks]`, where BEFORE and AFTER are model point folders of
`signoff sim signoff/dataslice.toml model --corner C -j 1 --out DIR` (DIR/spec/model/C: its
model_params.json, bringup.json, command.log, and each block run's deck and log in char/NAME/) and
COMMIT the commit it ran from (with --change, the tree was that commit's with TEXT). A block's
change is the largest over its parameters of max |after - before| over max |before| (each array
or number against its own largest magnitude, so that a waveform starting at 0 is held to its
swing); a block holds when that is at most LIMIT_PCT. A missing or garbled input stops it with a
message and writes nothing.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from report.delay_step import count_devices
from report.pages import replace_part

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "docs/cost-offset-delay.md"
PART = "klu-blocks"
LIMIT_PCT = 1.0     # %, how far a block's parameters may move
# each block run's folder (char/NAME) and the parameters of model_params.json that it makes
BLOCKS = {"vref": ["v_ref"], "preamp": ["preamp.v_d"], "slicer": ["slicer"], "strobe": ["strobe"],
          "write": ["write"], "read": ["read", "preamp.tau1", "preamp.tau2", "preamp.t_d",
                                       "preamp.fit_rms"],
          "read_kick": ["kick"], "xtalk": ["xtalk"]}


class KluError(RuntimeError):
    """An input is missing or garbled."""


def deck_text(deck: Path, seen: tuple = ()) -> str:
    """A deck's text with every .include inlined (model cards, *.pm, left out: they hold no
    instances); a missing include is an error."""
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise KluError(f"missing {deck}") from None
    out = []
    for ln in text.splitlines():
        m = re.match(r"^\s*\.include\s+(\S+)", ln, re.I)
        if not m:
            out.append(ln)
            continue
        p = Path(m.group(1).strip("'\""))
        if not p.is_absolute():
            p = deck.parent / p
        if p.suffix == ".pm":
            continue
        if p in seen:
            raise KluError(f"{p} includes itself")
        out.append(deck_text(p, seen + (p,)))
    return "\n".join(out)


def leaves(d, prefix: str = "") -> dict[str, np.ndarray]:
    """Every number or list of numbers in a nested dict, by its dotted name."""
    out = {}
    if isinstance(d, dict):
        for k, v in d.items():
            out.update(leaves(v, f"{prefix}.{k}" if prefix else k))
    elif isinstance(d, (int, float)) and not isinstance(d, bool):
        out[prefix] = np.array([float(d)])
    elif isinstance(d, list) and d and not isinstance(d[0], str):
        out[prefix] = np.asarray(d, dtype=float)
    return out


def change(before: np.ndarray, after: np.ndarray) -> float:
    """max |after - before| over max |before|, in % (0 where both are all zero)."""
    if before.shape != after.shape:
        raise KluError(f"shapes {before.shape} before, {after.shape} after")
    scale = float(np.max(np.abs(before)))
    diff = float(np.max(np.abs(after - before)))
    if scale == 0.0:
        return 0.0 if diff == 0.0 else float("inf")
    return diff / scale * 100


@dataclass
class Point:
    commit: str
    folder: Path
    params: dict
    cpu: dict              # block run -> CPU s
    figures: dict          # the model bench's printed figures
    runs: dict             # block run -> (iterations, devices, KLU set in its deck)


def read_point(spec: str) -> Point:
    m = re.fullmatch(r"(.+)@([0-9a-f]{7,40})", spec)
    if not m:
        raise KluError(f"not DIR@COMMIT: {spec!r}")
    folder, commit = Path(m.group(1)), m.group(2)
    try:
        params = json.loads((folder / "model_params.json").read_text())
        cpu = json.loads((folder / "bringup.json").read_text())["cpu_s"]
        log = (folder / "command.log").read_text()
    except FileNotFoundError as exc:
        raise KluError(f"missing {exc.filename}") from None
    except (json.JSONDecodeError, KeyError) as exc:
        raise KluError(f"{folder}: garbled record ({exc})") from None
    figures = {k: float(v) for k, v in re.findall(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)\s*$", log,
                                                  re.M)}
    if not figures:
        raise KluError(f"{folder}/command.log: no figures")
    runs = {}
    for name in BLOCKS:
        d = folder / "char" / name
        try:
            rl = (d / "run.log").read_text()
        except FileNotFoundError:
            raise KluError(f"missing {d / 'run.log'}") from None
        hits = re.findall(r"^\s*Total iterations\s*=\s*(\d+)\s*$", rl, re.M)
        if len(hits) != 1:
            raise KluError(f"{d}/run.log: {len(hits)} lines 'Total iterations = N', 1 expected")
        if name not in cpu:
            raise KluError(f"{folder}/bringup.json: no CPU of {name}")
        deck = deck_text(d / "run.sp")
        klu = bool(re.search(r"^\s*\.options?\b[^\n]*\bklu\b", deck, re.I | re.M))
        runs[name] = (int(hits[0]), count_devices(deck), klu)
    return Point(commit=commit, folder=folder, params=params, cpu=cpu, figures=figures, runs=runs)


def block_change(b: Point, a: Point, name: str) -> tuple[float, str]:
    """(the block's change in %, the parameter where it is largest)."""
    lb, la = leaves(b.params), leaves(a.params)
    worst, where = -1.0, ""
    for key in BLOCKS[name]:
        names = [k for k in lb if k == key or k.startswith(key + ".")]
        if not names:
            raise KluError(f"model_params.json has no {key}")
        for k in names:
            if k not in la:
                raise KluError(f"{k} before, not after")
            c = change(lb[k], la[k])
            if c > worst:
                worst, where = c, k
    return worst, where


def table(b: Point, a: Point, change_text: str = "") -> tuple[str, dict]:
    tree = f"on a tree of commit {a.commit} with {change_text}" if change_text else \
        f"at commit {a.commit}"
    lines = [f"- before: the model bench's point at commit {b.commit}; after: the same {tree}",
             "", "Change: the largest over the block's parameters of max |after - before| over "
             "max |before|. Iterations are ngspice's (`rusage all` in each run's log), devices the "
             "deck's transistors, CPU the run's ngspice process's (user plus system, as the "
             "bench records it), which moves with the machine's load.", "",
             "| block run | KLU, before / after | change | where | iterations, before | after | "
             "devices | device-iterations (M), before | after | after / before | CPU s, before | "
             f"after | within {LIMIT_PCT:g} % |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    verdict = {}
    tot = [0, 0, 0.0, 0.0]
    for name in BLOCKS:
        c, where = block_change(b, a, name)
        (ib, db, kb_), (ia, da, ka) = b.runs[name], a.runs[name]
        if db != da:
            raise KluError(f"{name}: {db} devices before, {da} after")
        verdict[name] = c <= LIMIT_PCT
        tot[0] += ib * db
        tot[1] += ia * da
        tot[2] += b.cpu[name]
        tot[3] += a.cpu[name]
        yn = {True: "yes", False: "no"}
        lines.append(f"| {name} | {yn[kb_]} / {yn[ka]} | {c:.2g} % | {where} | {ib:,} | {ia:,} | "
                     f"{db} | {ib * db / 1e6:.2f} | {ia * da / 1e6:.2f} | {ia / ib:.3f} | "
                     f"{b.cpu[name]:.1f} | {a.cpu[name]:.1f} | "
                     f"{'yes' if verdict[name] else 'no'} |")
    lines.append(f"| all | | | | | | | {tot[0] / 1e6:.2f} | {tot[1] / 1e6:.2f} | "
                 f"{tot[1] / tot[0]:.3f} | {tot[2]:.1f} | {tot[3]:.1f} | |")
    lines += ["", "The model bench's figures, before / after:", "", "| figure | before | after |",
              "|---|---|---|"]
    for k in sorted(set(b.figures) | set(a.figures)):
        fb, fa = b.figures.get(k), a.figures.get(k)
        lines.append(f"| {k} | {'-' if fb is None else f'{fb:.6g}'} | "
                     f"{'-' if fa is None else f'{fa:.6g}'} |")
    return "\n".join(lines), verdict


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("before")
    ap.add_argument("after")
    ap.add_argument("--change", default="")
    ap.add_argument("--page", type=Path, default=PAGE)
    ap.add_argument("--part", default=PART)
    args = ap.parse_args(argv)
    try:
        text, _ = table(read_point(args.before), read_point(args.after), args.change)
        head = ("Generated by `python -m report.klu_blocks` from the runs named below; rerun it "
                "to change it. Every figure is the schematic's (transistors) or the model's on "
                "them.\n\n")
        replace_part(args.page, head + text, args.part, KluError)
    except KluError as exc:
        print(f"klu_blocks: {exc}", file=sys.stderr)
        return 2
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
