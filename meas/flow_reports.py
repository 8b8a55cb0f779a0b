"""Reading the logic flow's own reports: each corner's slack, the derate in force, the router's violations.

The flow's final report (flow/final_corners.tcl, run by ORFS in its last OpenROAD run, after the routed
layout's SPEF is read) writes one file, 6_corners.rpt, in sections:

    == units                      OpenSTA's report_units
    == corner NAME setup          report_checks -path_delay max -scenes NAME (a path a path group)
    == corner NAME hold           report_checks -path_delay min -scenes NAME
    == all corners setup          report_worst_slack -max over every corner
    == all corners hold           report_worst_slack -min
    == derate (...)               the set_timing_derate lines of that run's write_sdc
    == end

parse_corners() reads it; each path's 'Corner:' and 'Path Type:' line must name the section's corner
and side, and the worst of the corners' slacks must be the run's own worst slack, so that a
swapped or missing section fails. derate_pct() turns the derate lines into the least early or late
derate on cell and net delays, in percent. route_violations() reads the detailed router's log.
Every reader raises FlowReportError, with the file and line, on anything missing or unreadable.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class FlowReportError(RuntimeError):
    """A flow report is missing, incomplete or garbled."""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_SLACK = re.compile(rf"^\s*({_NUM})\s+slack \((MET|VIOLATED)\)\s*$")
_CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
_PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
_WORST = re.compile(rf"^worst slack (max|min) ({_NUM})\s*$")
_UNIT = re.compile(r"^\s*time\s+1(f|p|n|u|m)?s\s*$")
_HEADER = re.compile(r"^== (.*)$")

_TO_NS = {"f": 1e-6, "p": 1e-3, "n": 1.0, "u": 1e3, "m": 1e6, None: 1e9}
SIDES = {"setup": "max", "hold": "min"}
# The derates that must be in force: the early and late derate of cell delays and of net delays.
DERATE_KINDS = ("cell_delay", "net_delay")


@dataclass
class CornerTiming:
    """The final timing as the flow's report gives it, times in ns."""
    slack_ns: dict = field(default_factory=dict)      # {(corner, "setup"|"hold"): worst slack}
    worst_ns: dict = field(default_factory=dict)      # {"setup"|"hold": the final timing's worst slack}
    paths: dict = field(default_factory=dict)         # {(corner, check): paths read}
    derates: list = field(default_factory=list)       # [(kind|None, early|late, clock|data|None, rise|fall|None, factor)]


def _sections(text: str, where: str) -> list[tuple[str, int, list[str]]]:
    out: list[tuple[str, int, list[str]]] = []
    for n, line in enumerate(text.splitlines(), 1):
        m = _HEADER.match(line)
        if m:
            out.append((m.group(1).strip(), n, []))
        elif out:
            out[-1][2].append(line)
        elif line.strip():
            raise FlowReportError(f"{where}:{n}: text before the first section: {line.strip()!r}")
    if not out or out[-1][0] != "end":
        raise FlowReportError(f"{where}: no '== end' line: the report is cut short")
    return out


def _time_scale(lines: list[str], where: str) -> float:
    for line in lines:
        m = _UNIT.match(line)
        if m:
            return _TO_NS[m.group(1)]
    raise FlowReportError(f"{where}: the units section gives no time unit")


def _paths(lines: list[str], corner: str, side: str, scale: float, where: str, start: int) -> list[float]:
    """Slacks (ns) of the paths of one report_checks section, each checked for its corner and side."""
    slacks: list[float] = []
    corner_seen = side_seen = None
    for k, line in enumerate(lines, start + 1):
        m = _CORNER.match(line)
        if m:
            corner_seen = m.group(1)
            if corner_seen != corner:
                raise FlowReportError(f"{where}:{k}: a path of corner {corner_seen} in the section of corner {corner}")
            continue
        m = _PATH_TYPE.match(line)
        if m:
            side_seen = m.group(1)
            if side_seen != side:
                raise FlowReportError(f"{where}:{k}: a path of type {side_seen} in a section of {side} paths")
            continue
        if "slack" in line:
            m = _SLACK.match(line)
            if not m:
                raise FlowReportError(f"{where}:{k}: unreadable slack line {line.strip()!r}")
            if corner_seen is None or side_seen is None:
                raise FlowReportError(f"{where}:{k}: a slack with no 'Corner:' or 'Path Type:' line before it")
            slacks.append(float(m.group(1)) * scale)
            corner_seen = side_seen = None
    if not slacks:
        raise FlowReportError(f"{where}:{start}: no path in the section of corner {corner}, {side} paths")
    return slacks


def parse_derate(line: str, where: str) -> tuple:
    """One set_timing_derate line of write_sdc: (kind, early|late, clock|data|None, rise|fall|None, factor).
    A line with no kind (OpenSTA writes one when cell and net delays share the factor) has kind None,
    which stands for cell and net delays both."""
    words = line.split()
    if not words or words[0] != "set_timing_derate" or len(words) < 3:
        raise FlowReportError(f"{where}: unreadable derate line {line.strip()!r}")
    try:
        factor = float(words[-1])
    except ValueError:
        raise FlowReportError(f"{where}: a derate line with no factor at its end: {line.strip()!r}") from None
    kind = side = path = edge = None
    for w in words[1:-1]:
        if w in ("-cell_delay", "-net_delay", "-cell_check"):
            kind = w[1:]
        elif w in ("-early", "-late"):
            side = w[1:]
        elif w in ("-clock", "-data"):
            path = w[1:]
        elif w in ("-rise", "-fall"):
            edge = w[1:]
        else:
            raise FlowReportError(f"{where}: unknown option {w!r} in derate line {line.strip()!r}")
    if side is None:
        raise FlowReportError(f"{where}: a derate line without -early or -late: {line.strip()!r}")
    if not 0.5 < factor < 2.0:
        raise FlowReportError(f"{where}: derate factor {factor} out of any sensible range: {line.strip()!r}")
    return kind, side, path, edge, factor


def parse_corners(text: str, corners: tuple[str, ...], where: str = "6_corners.rpt") -> CornerTiming:
    """Read the corners report; every corner named must have its setup and hold section."""
    out = CornerTiming()
    sections = _sections(text, where)
    names = [s[0] for s in sections]
    if "units" not in names:
        raise FlowReportError(f"{where}: no units section")
    scale = _time_scale(sections[names.index("units")][2], where)
    seen_derate = False
    for title, line_no, lines in sections:
        words = title.split()
        if title == "units" or title == "end":
            continue
        if len(words) == 3 and words[0] == "corner" and words[2] in SIDES:
            corner, check = words[1], words[2]
            if corner not in corners:
                raise FlowReportError(f"{where}:{line_no}: corner {corner} is not one of {', '.join(corners)}")
            if (corner, check) in out.slack_ns:
                raise FlowReportError(f"{where}:{line_no}: a second section for corner {corner}, {check}")
            slacks = _paths(lines, corner, SIDES[check], scale, where, line_no)
            out.slack_ns[(corner, check)] = min(slacks)
            out.paths[(corner, check)] = len(slacks)
        elif len(words) == 3 and words[:2] == ["all", "corners"] and words[2] in SIDES:
            check = words[2]
            found = [(m.group(1), float(m.group(2))) for m in map(_WORST.match, lines) if m]
            if len(found) != 1 or found[0][0] != SIDES[check]:
                raise FlowReportError(f"{where}:{line_no}: no single 'worst slack {SIDES[check]}' line "
                                      f"in the section of all corners, {check}")
            out.worst_ns[check] = found[0][1] * scale
        elif title == "unconstrained endpoints":
            continue                     # read by unconstrained_endpoints()
        elif title.startswith("derate"):
            seen_derate = True
            for k, line in enumerate(lines, line_no + 1):
                if line.strip():
                    out.derates.append(parse_derate(line, f"{where}:{k}"))
        else:
            raise FlowReportError(f"{where}:{line_no}: unknown section {title!r}")
    for corner in corners:
        for check in SIDES:
            if (corner, check) not in out.slack_ns:
                raise FlowReportError(f"{where}: no section for corner {corner}, {check}")
    for check in SIDES:
        if check not in out.worst_ns:
            raise FlowReportError(f"{where}: no section for all corners, {check}")
        worst = min(out.slack_ns[(c, check)] for c in corners)
        # report_checks and report_worst_slack both print 4 digits of the time unit.
        if abs(worst - out.worst_ns[check]) > 1e-3 * scale:
            raise FlowReportError(f"{where}: the corners' worst {check} slack {worst:.4f} ns is not the "
                                  f"final timing's {out.worst_ns[check]:.4f} ns: a corner or a path group is missing")
    if not seen_derate:
        raise FlowReportError(f"{where}: no derate section")
    return out


def derate_pct(derates: list) -> float:
    """The least derate in force, in percent: early (1 - factor) and late (factor - 1) of cell and net
    delays, clock and data paths, rising and falling. A kind or side with no line has no derate (0)."""
    least = None
    for kind in DERATE_KINDS:
        for side in ("early", "late"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factors = [f for k, s, p, e, f in derates
                               if k in (None, kind) and s == side and p in (None, path) and e in (None, edge)]
                    if not factors:
                        pct = 0.0
                    else:
                        # a later, narrower line wins in the SDC; the least of them is the bound here
                        pct = min((1.0 - f) if side == "early" else (f - 1.0) for f in factors) * 100.0
                    least = pct if least is None else min(least, pct)
    return round(least, 6)


_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")


def route_violations(log_text: str, where: str = "5_2_route.log") -> int:
    """The violations left by the detailed router: its last 'Number of violations' line, read once
    the router says that detail routing is complete."""
    counts = [int(m.group(1)) for m in map(_VIOLATIONS.search, log_text.splitlines()) if m]
    if not counts:
        raise FlowReportError(f"{where}: no 'Number of violations' line: detailed routing did not report")
    if not any(_ROUTE_DONE.search(line) for line in log_text.splitlines()):
        raise FlowReportError(f"{where}: the router never says 'Complete detail routing'")
    return counts[-1]


def read(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowReportError(f"{path}: empty")
    return text


# ---------------------------------------------------------------- design-rule checks and endpoints
# The final report of ORFS (6_finish.rpt) prints each count on a line of its own, under a heading
# line of the check's name ('finish max_slew_violation_count' and so on).
CHECK_COUNTS = {"slew": "max slew violation count", "cap": "max cap violation count",
                "fanout": "max fanout violation count"}
_COUNT = re.compile(r"^(max (?:slew|cap|fanout) violation count)\s+(\S+)\s*$")


def check_counts(text: str, where: str = "6_finish.rpt") -> dict:
    """{'slew'|'cap'|'fanout': violations} from the final report: each count's line must be there
    once, with a whole number."""
    found: dict = {}
    for n, line in enumerate(text.splitlines(), 1):
        m = _COUNT.match(line)
        if not m:
            if re.match(r"^\s*max (slew|cap|fanout) violation count", line):
                raise FlowReportError(f"{where}:{n}: unreadable count line {line.strip()!r}")
            continue
        label, value = m.group(1), m.group(2)
        if not re.fullmatch(r"\d+", value):
            raise FlowReportError(f"{where}:{n}: count {value!r} is not a whole number: {line.strip()!r}")
        if label in found:
            raise FlowReportError(f"{where}:{n}: a second {label!r} line")
        found[label] = int(value)
    out = {}
    for key, label in CHECK_COUNTS.items():
        if label not in found:
            raise FlowReportError(f"{where}: no {label!r} line: the final report's checks are missing")
        out[key] = found[label]
    return out


_UNC_HEAD = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?\.\s*$")
_UNC_NONE = re.compile(r"^unconstrained endpoints 0\s*$")


def unconstrained_endpoints(text: str, where: str = "6_corners.rpt") -> list[str]:
    """The unconstrained endpoints that the corners report's 'unconstrained endpoints' section lists
    (flow/final_corners.tcl: OpenSTA's check_setup -verbose -unconstrained_endpoints, then a line
    'unconstrained endpoints N' of its own count). The section must be there, its count line must
    agree with the endpoints listed, and no other line may stand in it."""
    sections = [s for s in _sections(text, where) if s[0] == "unconstrained endpoints"]
    if len(sections) != 1:
        raise FlowReportError(f"{where}: {len(sections)} 'unconstrained endpoints' sections, not one")
    _, line_no, lines = sections[0]
    listed: list[str] = []
    head = count = None
    for k, line in enumerate(lines, line_no + 1):
        if not line.strip():
            continue
        m = _UNC_HEAD.match(line.strip())
        if m:
            if head is not None:
                raise FlowReportError(f"{where}:{k}: a second unconstrained endpoints warning")
            head = int(m.group(1))
            continue
        m = re.match(r"^unconstrained endpoints (\d+)\s*$", line.strip())
        if m:
            if count is not None:
                raise FlowReportError(f"{where}:{k}: a second count line")
            count = int(m.group(1))
            continue
        if head is not None and line.startswith(" ") and len(line.split()) == 1 and count is None:
            listed.append(line.strip())
            continue
        raise FlowReportError(f"{where}:{k}: unreadable line in the unconstrained endpoints "
                              f"section: {line.strip()!r}")
    if count is None:
        raise FlowReportError(f"{where}:{line_no}: the unconstrained endpoints section has no count line")
    if head is None and count != 0:
        raise FlowReportError(f"{where}:{line_no}: count {count} with no endpoint listed")
    if head is not None and not (head == count == len(listed)):
        raise FlowReportError(f"{where}:{line_no}: the warning names {head} endpoints, the list "
                              f"holds {len(listed)}, the count says {count}")
    return listed


# ---------------------------------------------------------------- the derate read back at the floorplan
# flow/floorplan_derate.tcl writes 2_derate.rpt in the floorplan's OpenROAD run, before placement:
#
#   == units                         OpenSTA's report_units
#   == derate (...)                  the set_timing_derate lines of that run's write_sdc
#   == applied late|early CORNER     report_checks -path_delay max|min -scenes CORNER -fields {input_pin}
#   == dcalc late|early CORNER A B   report_dcalc from pin A to pin B (a cell stage of those paths)
#   == end
#
# The derate lines give every derate that OpenSTA holds (cell and net delays); the paths and the
# delay calculator give the cell derate that it applies: a cell stage's delay in the path over the
# delay calculator's delay of that arc. The two must agree.
SIDE_PATH = {"late": "max", "early": "min"}
_STAGE = re.compile(rf"^\s*({_NUM})\s+({_NUM})\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])\s*$")
_DELAY = re.compile(rf"^Delay = ({_NUM})\s*$")
_PIN_LINE = re.compile(r"\s[\^v]\s+\S+\s+\(\S+\)\s*$")     # what a stage line ends with
# A stage shorter than this (in the report's time unit, ps here) is left out of the ratio: at
# 5 digits its ratio would carry more than 1e-5 of rounding.
MIN_STAGE_DELAY = 1.0
# How far a stage's ratio may stand from the SDC's factor: both delays are printed to 5 digits
# after the point, so a stage of at least 1 ps carries at most 1e-5 of rounding.
RATIO_TOL = 1e-4


@dataclass
class Readback:
    """The derate read back from the floorplan's timing."""
    derates: list = field(default_factory=list)      # as CornerTiming.derates: the write_sdc lines
    ratios: dict = field(default_factory=dict)       # {(late|early, corner): [path delay / dcalc delay]}
    ambiguous: dict = field(default_factory=dict)    # {(side, corner): stages whose arcs gave several delays}


def _stages(lines: list[str], corner: str, side: str, where: str, start: int) -> list[tuple]:
    """The cell stages of one report_checks section's data paths: (from pin, from edge, to pin,
    to edge, delay in the path). A stage is two pin lines of one instance, one after the other."""
    out: list[tuple] = []
    prev = None
    corner_seen = side_seen = None
    in_data = False
    for k, line in enumerate(lines, start + 1):
        m = _CORNER.match(line)
        if m:
            if m.group(1) != corner:
                raise FlowReportError(f"{where}:{k}: a path of corner {m.group(1)} in the section of corner {corner}")
            corner_seen = m.group(1)
            continue
        m = _PATH_TYPE.match(line)
        if m:
            if m.group(1) != SIDE_PATH[side]:
                raise FlowReportError(f"{where}:{k}: a path of type {m.group(1)} in the section of {side} paths")
            side_seen = m.group(1)
            continue
        if line.strip().startswith("Delay") and "Time" in line and "Description" in line:
            if corner_seen is None or side_seen is None:
                raise FlowReportError(f"{where}:{k}: a path with no 'Corner:' or 'Path Type:' line before it")
            in_data, prev = True, None
            continue
        if not in_data:
            continue
        if "data arrival time" in line:
            in_data, prev = False, None
            corner_seen = side_seen = None
            continue
        m = _STAGE.match(line)
        if not m:
            if _PIN_LINE.search(line):
                raise FlowReportError(f"{where}:{k}: unreadable stage line {line.strip()!r}")
            prev = None                  # a clock, uncertainty or external delay line
            continue
        delay, pin, edge, cell = float(m.group(1)), m.group(4), m.group(3), m.group(5)
        here = (pin.rpartition("/")[0], pin, edge, delay, cell)
        if prev and prev[0] and prev[0] == here[0] and cell not in ("in", "out"):
            out.append((prev[1], prev[2], pin, edge, delay))
        prev = here
    if in_data:
        raise FlowReportError(f"{where}:{start}: a path of the section 'applied {side} {corner}' is cut short")
    return out


def _dcalc_delays(lines: list[str], from_pin: str, from_edge: str, to_pin: str, to_edge: str,
                  where: str) -> list[float]:
    """The delays that report_dcalc gives for the arc of that stage's ports and edges."""
    want = (from_pin.rpartition("/")[2], from_edge, to_pin.rpartition("/")[2], to_edge)
    delays: list[float] = []
    arc = None
    for line in lines:
        m = _ARC.match(line.strip())
        if m:
            arc = m.groups()
            continue
        m = _DELAY.match(line.strip())
        if not m and line.strip().startswith("Delay"):
            raise FlowReportError(f"{where}: unreadable delay line {line.strip()!r}")
        if m and arc is not None:
            if arc == want:
                delays.append(float(m.group(1)))
            arc = None                   # the first Delay line after an arc is its delay
    return delays


def parse_readback(text: str, corners: tuple[str, ...], where: str = "2_derate.rpt") -> Readback:
    """Read the floorplan's derate read-back: the write_sdc derates, and for each side and corner the
    ratio of each cell stage's delay in the path to its delay calculator's delay."""
    out = Readback()
    sections = _sections(text, where)
    names = [s[0] for s in sections]
    if "units" not in names:
        raise FlowReportError(f"{where}: no units section")
    _time_scale(sections[names.index("units")][2], where)
    derate_sections = [s for s in sections if s[0].startswith("derate")]
    if len(derate_sections) != 1:
        raise FlowReportError(f"{where}: {len(derate_sections)} derate sections, not one")
    _, line_no, lines = derate_sections[0]
    for k, line in enumerate(lines, line_no + 1):
        if line.strip():
            out.derates.append(parse_derate(line, f"{where}:{k}"))
    dcalc: dict = {}
    for title, line_no, lines in sections:
        words = title.split()
        if words and words[0] == "dcalc":
            if len(words) != 5 or words[1] not in SIDE_PATH:
                raise FlowReportError(f"{where}:{line_no}: unreadable dcalc section title {title!r}")
            dcalc[tuple(words[1:])] = lines
    for title, line_no, lines in sections:
        words = title.split()
        if not words or words[0] in ("units", "end", "dcalc") or title.startswith("derate"):
            continue
        if len(words) != 3 or words[0] != "applied" or words[1] not in SIDE_PATH:
            raise FlowReportError(f"{where}:{line_no}: unknown section {title!r}")
        side, corner = words[1], words[2]
        if corner not in corners:
            raise FlowReportError(f"{where}:{line_no}: corner {corner} is not one of {', '.join(corners)}")
        if (side, corner) in out.ratios:
            raise FlowReportError(f"{where}:{line_no}: a second section for {side} paths at corner {corner}")
        ratios: list[float] = []
        ambiguous = 0
        for a, ea, b, eb, delay in _stages(lines, corner, side, where, line_no):
            key = (side, corner, a, b)
            if key not in dcalc:
                raise FlowReportError(f"{where}:{line_no}: no dcalc section for the stage {a} -> {b} "
                                      f"of the {side} paths at corner {corner}")
            raw = _dcalc_delays(dcalc[key], a, ea, b, eb, f"{where}: the dcalc section of {a} -> {b}")
            if not raw:
                raise FlowReportError(f"{where}: the dcalc section of {a} -> {b} ({side}, {corner}) "
                                      f"gives no delay for the arc {ea} -> {eb}")
            if len(set(raw)) > 1:
                ambiguous += 1           # conditional arcs of several delays: which one is not known
                continue
            if raw[0] >= MIN_STAGE_DELAY:
                ratios.append(delay / raw[0])
        if not ratios:
            raise FlowReportError(f"{where}:{line_no}: no cell stage measured in the {side} paths at corner {corner}")
        out.ratios[(side, corner)] = ratios
        out.ambiguous[(side, corner)] = ambiguous
    for side in SIDE_PATH:
        for corner in corners:
            if (side, corner) not in out.ratios:
                raise FlowReportError(f"{where}: no section of {side} paths at corner {corner}")
    return out


def sdc_factor(derates: list, kind: str, side: str, path: str = "data", edge: str = "rise") -> float:
    """The factor that the derate lines set for one kind, side, path and edge (1.0 where none does);
    when several lines apply, the last one, as in the SDC."""
    factors = [f for k, s, p, e, f in derates
               if k in (None, kind) and s == side and p in (None, path) and e in (None, edge)]
    return factors[-1] if factors else 1.0


def check_readback(rb: Readback) -> dict:
    """{(side, corner): the cell derate that OpenSTA applied, the mean ratio of its stages}; raises
    when any stage's ratio stands off the write_sdc's cell derate for that side by more than
    RATIO_TOL, or the derate lines set a cell check derate (which derate_pct does not count)."""
    if any(k == "cell_check" and f != 1.0 for k, s, p, e, f in rb.derates):
        raise FlowReportError("the read-back derates set a cell check derate, which the specification does not name")
    applied = {}
    for (side, corner), ratios in rb.ratios.items():
        want = {sdc_factor(rb.derates, "cell_delay", side, "data", e) for e in ("rise", "fall")}
        off = [r for r in ratios if min(abs(r - w) for w in want) > RATIO_TOL]
        if off:
            raise FlowReportError(
                f"the {side} paths at corner {corner}: {len(off)} of {len(ratios)} cell stages apply a "
                f"derate of {off[0]:.5f}, where the read-back's write_sdc gives "
                f"{', '.join(f'{w:.4f}' for w in sorted(want))}")
        applied[(side, corner)] = sum(ratios) / len(ratios)
    return applied


def derate_is(derates: list, pct: float) -> bool:
    """True when every early and late derate on cell and net delays, clock and data paths, rising
    and falling, is pct percent (early 1 - pct/100, late 1 + pct/100) and no cell check derate is set."""
    if any(k == "cell_check" and f != 1.0 for k, s, p, e, f in derates):
        return False
    for kind in DERATE_KINDS:
        for side in ("early", "late"):
            want = 1.0 - pct / 100.0 if side == "early" else 1.0 + pct / 100.0
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    if abs(sdc_factor(derates, kind, side, path, edge) - want) > 1e-9:
                        return False
    return True
