"""The strobe delay line with every wire load at 1 fF: docs/delay-1ff.md, from one delay bench point.

Generator: `python -m report.delay_1ff POINT --commit C [--out docs/delay-1ff.md]`, as `make
delay-heavy-wire` runs it after `signoff sim signoff/dataslice.toml delay --corner ss --at
cwire=1e-15 -j 1 --out build/signoff/delay_1ff` (POINT = build/signoff/delay_1ff/spec/delay/ss_cwire_1e-15). It reads
the point's run.log (bench/delay.sp: one line a code, `code N out_ps X outb_ps Y ...`, then its
figures) and writes, for each output (out, outb), whether every step is positive, the smallest and
the largest step with the codes where they fall, the range (code 63 less code 0) and the delays at
codes 0 and 63, all from the 64 code lines, and the codes whose step is not positive; each of
these agrees with the bench's own figures (step_X_ps, step_min_X_ps, range_X_ps, delay0_X_ps,
delay63_X_ps, monotonic_X) within 0.01 ps, or the generator stops. When the bench printed its
error line instead of figures (a delay outside its window), the page says so, copies that line and
gives no figures: the code lines after a failed search hold stale values. A missing run.log, one
without 64 code lines, or one with neither figures nor an error line is an error and writes
nothing.
"""
from __future__ import annotations

import argparse
import datetime
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from report.paths import shown

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "signoff sim signoff/dataslice.toml delay --corner ss --at cwire=1e-15 -j 1"
_NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
_CODE = re.compile(rf"^code (\d+) out_ps {_NUM} outb_ps {_NUM} ", re.M)


class DelayPageError(RuntimeError):
    """The point's log is missing or does not hold the 64 code lines."""


@dataclass
class EdgeSteps:
    """One output's figures over the 64 codes, ps."""
    delay: list[float]
    step_min: float
    code_min: int          # the step from code_min - 1 to code_min
    step_max: float
    code_max: int
    not_positive: list[int]

    @property
    def monotonic(self) -> bool:
        return not self.not_positive

    @property
    def range(self) -> float:
        return self.delay[63] - self.delay[0]


def edge_steps(delay: list[float]) -> EdgeSteps:
    """Steps delay[n] - delay[n - 1], n = 1..63: the smallest and largest with their codes, and
    the codes n whose step is zero or negative."""
    if len(delay) != 64:
        raise DelayPageError(f"{len(delay)} delays, 64 codes needed")
    steps = [delay[n] - delay[n - 1] for n in range(1, 64)]
    lo = min(range(63), key=lambda i: steps[i])
    hi = max(range(63), key=lambda i: steps[i])
    return EdgeSteps(delay=list(delay), step_min=steps[lo], code_min=lo + 1, step_max=steps[hi],
                     code_max=hi + 1, not_positive=[i + 1 for i, s in enumerate(steps) if s <= 0])


def _figure(text: str, name: str) -> float:
    m = re.search(rf"^{name} = {_NUM}\s*$", text, re.M)
    if not m:
        raise DelayPageError(f"no `{name} = ` line")
    return float(m.group(1))


def read_point(log: Path) -> tuple[EdgeSteps | None, EdgeSteps | None, str]:
    """(out, outb, the bench's `monotonic = ` line) from a delay bench run.log, or (None, None,
    its error line) when the bench gave no figures."""
    if not log.is_file():
        raise DelayPageError(f"{shown(log)} is missing")
    text = log.read_text(errors="replace")
    rows = _CODE.findall(text)
    codes = [int(r[0]) for r in rows]
    if codes != list(range(64)):
        raise DelayPageError(f"{shown(log)}: {len(rows)} code lines, codes 0..63 in order needed")
    err = re.search(r"^ERROR: .*$", text, re.M)
    if err:
        return None, None, err.group(0).strip()
    m = re.search(r"^monotonic = .*$", text, re.M)
    if not m:
        raise DelayPageError(f"{shown(log)}: neither a `monotonic = ` line nor an ERROR line")
    edges = []
    for k, name in ((1, "out"), (2, "outb")):
        e = edge_steps([float(r[k]) for r in rows])
        try:
            bench = {"step": _figure(text, f"step_{name}_ps"),
                     "step_min": _figure(text, f"step_min_{name}_ps"),
                     "range": _figure(text, f"range_{name}_ps"),
                     "d0": _figure(text, f"delay0_{name}_ps"),
                     "d63": _figure(text, f"delay63_{name}_ps"),
                     "mono": _figure(text, f"monotonic_{name}")}
        except DelayPageError as x:
            raise DelayPageError(f"{shown(log)}: {x}") from None
        mine = {"step": e.step_max, "step_min": e.step_min, "range": e.range, "d0": e.delay[0],
                "d63": e.delay[63], "mono": 1.0 if e.monotonic else 0.0}
        for key, v in mine.items():
            if abs(v - bench[key]) > 0.01:
                raise DelayPageError(f"{shown(log)}: {name} {key} from the code lines is {v:.3f},"
                                     f" the bench printed {bench[key]:.3f}")
        edges.append(e)
    return edges[0], edges[1], m.group(0).strip()


def page(out: EdgeSteps | None, outb: EdgeSteps | None, verdict: str, point: str, commit: str,
         date: str) -> str:
    L = ["# The strobe delay line with every wire load at 1 fF", "",
         f"Generated by `python -m report.delay_1ff` (`make delay-heavy-wire`) from the delay bench's point "
         f"{point}: the command `{COMMAND}` on commit {commit}, {date}. Schematic (transistors): "
         "bench/delay.sp on strobe_delay at the ss corner, every local wire load (`{cwire}`) at "
         "1 fF instead of ss's 0.15 fF; no row of the specification sits at this load, so the "
         "page is a margin, not a sign-off figure. Do not edit by hand.", ""]
    if out is None or outb is None:
        L += ["**Failed: the bench gave no figures.** Its line:", "", f"    {verdict}", "",
              "The code lines after a failed edge search hold stale values, so none is given "
              "here.", ""]
        return "\n".join(L)
    L += ["| output | monotonic | smallest step, ps (at code) | largest step, ps (at code) "
          "| range, ps | code 0, ps | code 63, ps |",
          "|---|---|---|---|---|---|---|"]
    for name, e in (("out", out), ("outb", outb)):
        L.append(f"| {name} | {'yes' if e.monotonic else 'no'} | {e.step_min:.2f} ({e.code_min}) "
                 f"| {e.step_max:.2f} ({e.code_max}) | {e.range:.1f} | {e.delay[0]:.1f} "
                 f"| {e.delay[63]:.1f} |")
    L += ["", "A step at code n is the delay at n less the delay at n - 1. out: in's rising edge to "
          "out's rising edge; outb: in's falling edge to outb's rising edge; both at vdd/2.", ""]
    for name, e in (("out", out), ("outb", outb)):
        L.append(f"- {name}: " + ("every step positive." if e.monotonic else
                 "steps not positive at codes " + ", ".join(map(str, e.not_positive)) + "."))
    L += ["", f"The bench's own line: `{verdict}`.", ""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("point", type=Path, help="the delay bench's point folder (its run.log)")
    ap.add_argument("--commit", required=True, help="the commit the run was made on")
    ap.add_argument("--out", type=Path, default=ROOT / "docs/delay-1ff.md")
    a = ap.parse_args(argv)
    try:
        out, outb, verdict = read_point(a.point / "run.log")
    except DelayPageError as e:
        print(f"report.delay_1ff: {e}", file=sys.stderr)
        return 1
    text = page(out, outb, verdict, shown(a.point), a.commit,
                datetime.date.today().isoformat())
    a.out.write_text(text)
    if out is None:
        print(f"wrote {shown(a.out)}: the bench gave no figures ({verdict})")
    else:
        print(f"wrote {shown(a.out)}: monotonic out {int(out.monotonic)}, outb {int(outb.monotonic)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
