"""Whether a job of `signoff sim` ran: the exit status of the make targets that call it.

    python -m bench.sim_job LOG --status S --bench BENCH (--point LABEL ... | --points N)
                            [--figures FILE]

`signoff sim` judges the rows of the bench it runs and exits 1 whenever one of them is not met or
not measured, whether or not the open list (`signoff/pending`) holds that row: only `signoff run`
reads the open list. So its exit status cannot tell a make target whether the job ran. This reads
what it printed (LOG, its standard output and error as `tee` kept them) and its exit status S, and
decides that alone: the job ran when every expected point of BENCH printed its figures line
("BENCH LABEL: name=value, ...") and S is 0 or 1. The points are named (--point LABEL, as signoff
names them: "tt", "tt cwire=3e-16"), or counted (--points N: exactly N points, whatever their
labels, for a target whose --at options signoff labels in its own way).
It judges no row: the rows stand in LOG as signoff printed them, met, failed or not measured.

Exit 0 when the job ran (with FILE, the figures lines are written to it); exit 1, with the reason
on standard error, when a point's command failed or printed no figures, a point line cannot be
parsed, a point is missing, LOG is missing or empty, or S is another status (2: a configuration
that signoff cannot read; anything else: signoff itself stopped). FILE is not written then.
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

_FIGURE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=\S+$")


class JobError(Exception):
    """The job did not run to its figures."""


def point_lines(text: str, bench: str) -> dict[str, str]:
    """{label: the rest of the line} for every line that signoff prints for a point of bench
    ("BENCH LABEL: ..."); a label seen twice is an error."""
    out: dict[str, str] = {}
    pat = re.compile(rf"^{re.escape(bench)} ([^:]+): (.*)$")
    for line in text.splitlines():
        m = pat.match(line)
        if not m:
            continue
        label, rest = m.group(1).strip(), m.group(2).strip()
        if label in out:
            raise JobError(f"point '{bench} {label}' printed twice")
        out[label] = rest
    return out


def figures(rest: str) -> list[str]:
    """The name=value pairs of a point's figures line; an error when it is not one (a command that
    failed, or a line that does not parse)."""
    if rest.startswith("the command of bench"):
        raise JobError(rest)
    pairs = [p.strip() for p in rest.split(",")]
    bad = [p for p in pairs if not _FIGURE.match(p)]
    if not pairs or bad:
        raise JobError(f"not a figures line: {rest[:200]}")
    return pairs


def judge(text: str, status: int, bench: str, points: list[str] | int) -> list[str]:
    """The figures lines of the expected points (labels, in their order, or a count: every point
    printed, in the order printed); JobError when the job did not run to them."""
    if not text.strip():
        raise JobError("signoff sim printed nothing")
    lines = point_lines(text, bench)
    if isinstance(points, int):
        if len(lines) != points:
            raise JobError(f"{len(lines)} points printed a line, {points} expected")
        points = list(lines)
    out = []
    for label in points:
        if label not in lines:
            raise JobError(f"point '{bench} {label}' printed no line")
        try:
            figures(lines[label])
        except JobError as e:
            raise JobError(f"point '{bench} {label}': {e}") from None
        out.append(f"{bench} {label}: {lines[label]}")
    extra = sorted(set(lines) - set(points))
    if extra:
        raise JobError(f"points not expected: {', '.join(extra)}")
    if status not in (0, 1):
        raise JobError(f"signoff sim exited with {status}")
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log", type=Path)
    ap.add_argument("--status", type=int, required=True, help="signoff sim's exit status")
    ap.add_argument("--bench", required=True)
    which = ap.add_mutually_exclusive_group(required=True)
    which.add_argument("--point", action="append", help="a point's label, as signoff names it")
    which.add_argument("--points", type=int, help="the number of points, whatever their labels")
    ap.add_argument("--figures", type=Path, help="file that takes the figures lines when the job ran")
    a = ap.parse_args(argv)
    points = a.point if a.point else a.points
    if isinstance(points, int) and points < 1:
        ap.error("--points must be at least 1")
    where = (f"{a.bench} ({', '.join(points)})" if a.point else f"{a.bench} ({points} points)")
    try:
        if not a.log.is_file():
            raise JobError(f"{a.log}: missing")
        got = judge(a.log.read_text(errors="replace"), a.status, a.bench, points)
    except JobError as e:
        print(f"sim_job: {where}: the job did not run: {e}", file=sys.stderr)
        return 1
    if a.figures:
        a.figures.parent.mkdir(parents=True, exist_ok=True)
        a.figures.write_text("\n".join(got) + "\n")
    tail = ("every row of the bench met" if a.status == 0 else
            "signoff sim exited 1: a row above is not met or not measured (signoff's verdict, "
            "as printed; only `signoff run` reads the open list, signoff/pending)")
    print(f"sim_job: {where}: the job ran, every point printed its figures; {tail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
