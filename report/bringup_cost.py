"""Write the tables of docs/cost-bringup.md: the bring-up's cost and figures at each corner, before
and after, from model bench runs.

Generator: `python -m report.bringup_cost --before C=DIR@COMMIT ... --after C=DIR@COMMIT ...
[--page docs/cost-bringup.md] [--part NAME]`, where each DIR is the folder of one model point (`signoff sim
signoff/dataslice.toml model --corner C -j 1 --out OUT`, that is OUT/spec/model/C) and COMMIT the
commit it ran from; every corner given before must be given after. It reads each run's
bringup.json (each block run's CPU, the trained codes), model.json (the model's eyes), command.log
(the point's CPU, `cpu_s_point`) and each block run's ngspice log (zq/zq_replica.log, zq/zq_cmp.log,
char/NAME/run.log: ngspice's own `rusage` counts, time points and iterations, which do not move with
the machine's load), and replaces the part of the page between `<!-- NAME:begin -->` and `<!-- NAME:end -->` (NAME
bringup-cost by default). The trained codes
must be equal and every eye within EYE_PCT for the verdict to say so; the tables are written either
way. A missing or garbled input stops it with a message and writes nothing.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from report.pages import replace_part

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "docs/cost-bringup.md"
PART = "bringup-cost"
EYE_PCT = 1.0        # the model's eyes after may move by less than this, in % of before
CODES = ("pu", "pd", "tpu", "vref", "delay", "align_bits")
EYES = [("eye_height_mv", "read eye height", "mV"), ("eye_width_ui", "read eye width", "UI"),
        ("write_eye_height_mv", "write eye height", "mV"),
        ("write_eye_width_ui", "write eye width", "UI")]
# the model bench's other figures on the same block runs: shown, not judged ('-' when missing)
DETAILS = [("map_vref_margin_codes", "self-test map's Vref margin", "codes"),
           ("map_delay_margin_codes", "self-test map's delay margin", "codes"),
           ("pda_height_mv", "PDA height", "mV"), ("pda_width_ui", "PDA width", "UI"),
           ("timing_margin_ui", "timing margin at 1e-12", "UI"), ("wake_us", "wake", "us"),
           ("noise_mv_rms", "noise", "mV"), ("jitter_ps_rms", "jitter", "ps")]
# the block runs' logs, by the name bringup.json gives their CPU (the DC sweeps' logs hold no
# time points; the ZQ half-leg deck is an operating point)
ZQ_LOGS = {"zq_replica": "zq/zq_replica.log", "zq_kick": "zq/zq_kick.log",
           "zq_comparator": "zq/zq_cmp.log"}
NO_TRAN = {"zq_half", "vref", "preamp"}


class CostError(RuntimeError):
    """An input is missing or garbled."""


@dataclass
class Point:
    corner: str
    commit: str
    folder: Path
    cpu: dict            # CPU s of each block run (bringup.json)
    points: dict         # time points of each transient block run (None for the others)
    iterations: dict     # its iterations (None for the others)
    cpu_point: float     # CPU s of the whole model point
    codes: dict
    eyes: dict
    details: dict        # DETAILS' figures that model.json holds


def _json(path: Path) -> dict:
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise CostError(f"missing {path}") from None
    except json.JSONDecodeError as exc:
        raise CostError(f"{path}: not JSON ({exc})") from None


def _count(text: str, key: str, path: Path) -> int:
    hits = re.findall(rf"^\s*{key}\s*=\s*(\d+)\s*$", text, re.M)
    if not hits:
        raise CostError(f"{path}: no '{key} = N' line (rusage)")
    return int(hits[-1])


def read_point(corner: str, folder: Path, commit: str) -> Point:
    folder = Path(folder)
    bu = _json(folder / "bringup.json")
    model = _json(folder / "model.json")
    try:
        cpu = {k: float(v) for k, v in bu["cpu_s"].items()}
        tr = bu["trained"]
        codes = {k: int(tr[k]) for k in CODES}
        eyes = {k: float(model[k]) for k, _, _ in EYES}
    except (KeyError, TypeError, ValueError) as exc:
        raise CostError(f"{folder}: bringup.json or model.json lacks {exc}") from None
    if not cpu:
        raise CostError(f"{folder}/bringup.json: no block run's CPU")
    log = folder / "command.log"
    if not log.is_file():
        raise CostError(f"missing {log}")
    hits = re.findall(r"cpu_s_point ([0-9.]+)", log.read_text())
    if not hits:
        raise CostError(f"{log}: no cpu_s_point")
    points, iterations = {}, {}
    for name in cpu:
        if name in NO_TRAN:
            points[name] = iterations[name] = None
            continue
        path = folder / ZQ_LOGS.get(name, f"char/{name}/run.log")
        if not path.is_file():
            raise CostError(f"missing {path}")
        text = path.read_text()
        points[name] = _count(text, "Transient timepoints", path)
        iterations[name] = _count(text, "Total iterations", path)
    details = {k: float(model[k]) for k, _, _ in DETAILS if isinstance(model.get(k), (int, float))}
    return Point(corner, commit, folder, cpu, points, iterations, float(hits[-1]), codes, eyes,
                 details)


def _pct(a: float, b: float) -> float:
    return 100.0 * (b - a) / a


def _n(x) -> str:
    return "-" if x is None else f"{x:,}"


def normalised_cpu(b: Point, a: Point) -> float:
    """s, the after-run's block runs at the before-run's CPU an iteration, block run by block run
    (a run that the before-run split differently takes the CPU an iteration of the before-run's
    run of the same name's first word, read_kick that of read); a run without iterations counts
    its own CPU."""
    out = 0.0
    for n, cpu in a.cpu.items():
        ref = n if n in b.cpu else n.split("_")[0]
        if a.iterations.get(n) is None or b.iterations.get(ref) is None:
            out += cpu
        else:
            out += a.iterations[n] * b.cpu[ref] / b.iterations[ref]
    return out


def tables(before: dict[str, Point], after: dict[str, Point]) -> tuple[str, bool]:
    """The page's generated part, and whether every corner kept its codes and its eyes."""
    corners = list(before)
    L = [f"Generated by `python -m report.bringup_cost` from the runs named below. Do not edit by "
         "hand.", ""]
    for c in corners:
        b, a = before[c], after[c]
        L.append(f"- {c}: before `signoff sim signoff/dataslice.toml model --corner {c} -j 1` at "
                 f"commit {b.commit}, after the same at commit {a.commit}")
    L += ["", "Cost: CPU seconds (user and system) as each run states them (they move with the "
          "machine's load); time points and Newton iterations, ngspice's own counts, do not.", "",
          "| corner | block runs' CPU s, before | after | after / before | after at before's CPU "
          "an iteration | / before | model point's CPU s, before | after | after / before | time "
          "points, before | after | after / before | iterations, before | after | after / before |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in corners:
        b, a = before[c], after[c]
        cb, ca = sum(b.cpu.values()), sum(a.cpu.values())
        pb = sum(v for v in b.points.values() if v is not None)
        pa = sum(v for v in a.points.values() if v is not None)
        ib = sum(v for v in b.iterations.values() if v is not None)
        ia = sum(v for v in a.iterations.values() if v is not None)
        en = normalised_cpu(b, a)
        L.append(f"| {c} | {cb:.1f} | {ca:.1f} | {ca / cb:.3f} | {en:.1f} | {en / cb:.3f} | "
                 f"{b.cpu_point:.1f} | "
                 f"{a.cpu_point:.1f} | {a.cpu_point / b.cpu_point:.3f} | {pb:,} | {pa:,} | "
                 f"{pa / pb:.3f} | {ib:,} | {ia:,} | {ia / ib:.3f} |")
    names = []
    for p in list(before.values()) + list(after.values()):
        names += [n for n in p.cpu if n not in names]
    L += ["", "Each block run, time points / iterations (CPU s):", "",
          "| block run | " + " | ".join(f"{c} before | {c} after" for c in corners) + " |",
          "|---|" + "---|---|" * len(corners)]
    for n in names:
        row = [n]
        for c in corners:
            for p in (before[c], after[c]):
                if n not in p.cpu:
                    row.append("-")
                else:
                    row.append(f"{_n(p.points[n])} / {_n(p.iterations[n])} ({p.cpu[n]:.1f})")
        L.append("| " + " | ".join(row) + " |")
    ok_all = True
    L += ["", "Figures (the model's, on the trained codes: the bench's eye_height_mv, eye_width_ui, "
          "write_eye_height_mv, write_eye_width_ui):", "",
          "| corner | trained codes pu, pd, tpu, vref, delay, alignment: before | after | equal | "
          + " | ".join(f"{lab}, before | after | change" for _, lab, _ in EYES)
          + f" | codes equal, eyes within {EYE_PCT:g} % |",
          "|---|---|---|---|" + "---|---|---|" * len(EYES) + "---|"]
    for c in corners:
        b, a = before[c], after[c]
        kb = ", ".join(str(b.codes[k]) for k in CODES)
        ka = ", ".join(str(a.codes[k]) for k in CODES)
        same = b.codes == a.codes
        row = [c, kb, ka, "yes" if same else "no"]
        within = True
        for k, _, unit in EYES:
            d = _pct(b.eyes[k], a.eyes[k])
            within &= abs(d) < EYE_PCT
            row += [f"{b.eyes[k]:.5g} {unit}", f"{a.eyes[k]:.5g} {unit}", f"{d:+.3f} %"]
        ok = same and within
        ok_all &= ok
        row.append("yes" if ok else "no")
        L.append("| " + " | ".join(row) + " |")
    L += ["", "The model bench's other figures on the same block runs (not judged here):", "",
          "| figure | " + " | ".join(f"{c} before | {c} after" for c in corners) + " |",
          "|---|" + "---|---|" * len(corners)]
    for k, lab, unit in DETAILS:
        row = [f"{lab} ({unit})"]
        for c in corners:
            row += [f"{p.details[k]:.5g}" if k in p.details else "-" for p in (before[c], after[c])]
        L.append("| " + " | ".join(row) + " |")
    L += ["", ("Verdict: at every corner the trained codes are equal and every eye moved by less "
               f"than {EYE_PCT:g} %." if ok_all else
               "Verdict: at a corner the trained codes differ or an eye moved by "
               f"{EYE_PCT:g} % or more (the row that says no).")]
    return "\n".join(L), ok_all


def write_page(page: Path, text: str, part: str = PART) -> None:
    replace_part(page, text, part, CostError)


def _spec(s: str) -> tuple[str, Path, str]:
    m = re.fullmatch(r"([a-z]{2}(?:_\S+)?)=(.+)@([0-9a-f]{7,40})", s)
    if not m:
        raise CostError(f"not CORNER=DIR@COMMIT: {s!r}")
    return m.group(1), Path(m.group(2)), m.group(3)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--before", nargs="+", required=True)
    ap.add_argument("--after", nargs="+", required=True)
    ap.add_argument("--page", type=Path, default=PAGE)
    ap.add_argument("--part", default=PART)
    args = ap.parse_args(argv)
    try:
        before = {c: read_point(c, d, k) for c, d, k in map(_spec, args.before)}
        after = {c: read_point(c, d, k) for c, d, k in map(_spec, args.after)}
        if set(before) != set(after):
            raise CostError(f"corners before {sorted(before)} and after {sorted(after)} differ")
        text, _ = tables(before, after)
        write_page(args.page, text, args.part)
    except CostError as exc:
        print(f"bringup_cost: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
