"""The logic's lint pass: Verilator's `--lint-only -Wall` on every file of ip/rtl, top dq_logic_top,
at each width in WIDTHS (the logic bench's 8 bits and the flow's 16), with the waivers of
ip/rtl/lint_waivers.vlt.

The waiver file holds one waiver a line, `lint_off -rule RULE -file "GLOB" -match "GLOB" // reason`
(Verilator's own configuration syntax, `*` and `?` its only wildcards), after its
`` `verilator_config `` line and comment lines. A line that is not such a waiver with its reason is
an error. The lint runs twice at each width: without the waivers (every warning the RTL gives) and
with them (what is left, which must be nothing). A waiver that matches no warning of the run without
waivers at any width is stale and fails; a warning that this module's matching of the waivers and
Verilator's disagree on fails too. Verilator missing, a run that ends with an error that is not its
count of warnings, or an output line that starts with `%` and is not understood raises LintError
(a check that cannot run fails)."""
from __future__ import annotations

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from bench.logic.sim import RTL, RTL_FILES

WAIVERS = RTL / "lint_waivers.vlt"
WIDTHS = (8, 16)
TOP = "dq_logic_top"
MIN_REASON = 12          # characters: a reason, not a word

_WAIVER = re.compile(r'^lint_off\s+-rule\s+([A-Z0-9_]+)\s+-file\s+"([^"]+)"\s+-match\s+"([^"]+)"'
                     r'\s*//\s*(.*?)\s*$')
_WARN = re.compile(r"^%(Warning|Error)-([A-Z0-9_]+): (.+?):(\d+):(\d+): (.*)$")
_EXIT = re.compile(r"^%Error: Exiting due to (\d+) warning\(s\)\s*$")


class LintError(RuntimeError):
    """The lint could not run, or its output was not understood."""


@dataclass(frozen=True)
class Waiver:
    line: int
    rule: str
    file: str
    match: str
    reason: str


@dataclass(frozen=True)
class LintWarning:
    rule: str
    file: str
    line: int
    text: str

    def short(self) -> str:
        return f"{self.rule} {Path(self.file).name}:{self.line}: {self.text}"


@dataclass
class LintResult:
    width: int
    raw: list = field(default_factory=list)        # warnings without the waivers
    left: list = field(default_factory=list)       # warnings with them
    disagree: list = field(default_factory=list)   # warnings the two matchings treat apart


def read_waivers(path: Path = WAIVERS) -> list[Waiver]:
    """The waivers of `path`; a missing file, a missing header or a line that is not a waiver
    with its reason raises ValueError naming the line."""
    if not Path(path).is_file():
        raise ValueError(f"waiver file {path} is missing")
    lines = Path(path).read_text().splitlines()
    body = [(n, s.strip()) for n, s in enumerate(lines, 1) if s.strip()]
    if not body or body[0][1] != "`verilator_config":
        raise ValueError(f"{path}: the first line must be `verilator_config")
    out = []
    for n, s in body[1:]:
        if s.startswith("//"):
            continue
        m = _WAIVER.match(s)
        if not m:
            raise ValueError(f"{path}:{n}: not a waiver (lint_off -rule R -file \"F\" -match \"M\" "
                             f"// reason): {s[:80]!r}")
        if len(m.group(4)) < MIN_REASON:
            raise ValueError(f"{path}:{n}: waiver of {m.group(1)} without its reason")
        out.append(Waiver(n, m.group(1), m.group(2), m.group(3), m.group(4)))
    return out


def _glob(pattern: str) -> re.Pattern:
    """Verilator's wildcard: `*` any run of characters, `?` one; everything else literal."""
    return re.compile("".join(".*" if c == "*" else "." if c == "?" else re.escape(c)
                              for c in pattern) + r"\Z", re.S)


def waiver_matches(w: Waiver, warn: LintWarning) -> bool:
    return (w.rule == warn.rule and bool(_glob(w.file).match(warn.file))
            and bool(_glob(w.match).match(warn.text)))


def parse_output(text: str) -> list[LintWarning]:
    """The warnings of a lint run's output (its note lines skipped); the closing count must agree
    with them, and any other line that starts with `%` raises LintError."""
    warns, count = [], None
    for s in text.splitlines():
        if not s.startswith("%"):
            continue
        m = _WARN.match(s)
        if m and m.group(1) == "Warning":
            warns.append(LintWarning(m.group(2), m.group(3), int(m.group(4)), m.group(6)))
            continue
        e = _EXIT.match(s)
        if e:
            count = int(e.group(1))
            continue
        raise LintError(f"lint output line not understood: {s[:160]!r}")
    if count is not None and count != len(warns):
        raise LintError(f"lint says {count} warning(s), {len(warns)} parsed")
    if count is None and warns:
        raise LintError(f"{len(warns)} warning(s) but no closing count")
    return warns


def run_lint(width: int, waivers: Path | None, files: list[Path] | None = None,
             top: str = TOP) -> list:
    """One lint run of `top` at `width` (with the waiver file, or without when None): its
    warnings."""
    if shutil.which("verilator") is None:
        raise LintError("verilator not on PATH: the logic's lint cannot run")
    files = files or [RTL / f for f in RTL_FILES]
    for f in files:
        if not Path(f).is_file():
            raise LintError(f"RTL source {f} is missing")
    cmd = ["verilator", "--lint-only", "-Wall", "--top-module", top, f"-GWidth={int(width)}"]
    cmd += ([str(Path(waivers).resolve())] if waivers is not None else [])
    cmd += [str(Path(f).resolve()) for f in files]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as e:
        raise LintError(f"lint at width {width} timed out") from e
    warns = parse_output(r.stdout + "\n" + r.stderr)
    if (r.returncode == 0) != (not warns):
        raise LintError(f"lint at width {width} exited {r.returncode} with {len(warns)} "
                        f"warning(s): {(r.stderr or r.stdout)[-400:]}")
    return warns


def lint_all(waiver_file: Path = WAIVERS, widths=WIDTHS, files=None,
             top: str = TOP) -> tuple[list, list, list]:
    """(the waivers, a LintResult a width, the stale waivers) of the whole lint pass."""
    waivers = read_waivers(waiver_file)
    results, used = [], set()
    for w in widths:
        res = LintResult(w, raw=run_lint(w, None, files, top),
                         left=run_lint(w, waiver_file, files, top))
        for warn in res.raw:
            hits = [v for v in waivers if waiver_matches(v, warn)]
            used.update(v.line for v in hits)
            if bool(hits) == (warn in res.left):
                res.disagree.append(warn)
        res.disagree += [x for x in res.left if x not in res.raw]
        results.append(res)
    stale = [v for v in waivers if v.line not in used]
    return waivers, results, stale
