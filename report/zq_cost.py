"""Write the run tables of docs/cost-zq.md: the ZQ characterisation's decks before and after, their
cost in device-iterations, and the zq bench's figures side by side.

Generator: `python -m report.zq_cost LABEL BEFORE_DIR BEFORE_COMMIT AFTER_DIR AFTER_COMMIT
[LABEL ...]` (five arguments a point), each DIR the folder of one zq bench point (OUT/spec/zq/POINT
of `signoff sim signoff/dataslice.toml zq --corner C -j 1 --out OUT`, with `--at cwire=0.3e-15`
for the doubled wire load) and each COMMIT the commit it ran from. It reads each point's
command.log (the bench's figures and its `detail: cpu_s_point`), zq.json (each deck's process CPU),
and each deck's .sp and .log: ngspice's own counts (`rusage all`: Total iterations, Transient
timepoints) and the deck's devices, counted by flattening its instances through the subcircuits
of the files it includes (BSIM-CMG instances, whose names start with N). It replaces the block
between the markers BEGIN and END in docs/cost-zq.md. A missing or garbled input stops it with a
message and writes nothing.
"""
from __future__ import annotations

import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PAGE = ROOT / "docs" / "cost-zq.md"
BEGIN, END = "<!-- zq-cost:begin -->", "<!-- zq-cost:end -->"
SET_DECKS = ["zq_replica", "zq_half", "zq_kick", "zq_cmp"]     # the ZQ characterisation's set
OTHER_DECKS = ["zq_driver"]                                   # the zq bench's own, not in the set
AIM_PCT = 60.0        # the set's device-iterations at least this much lower at every point
IMPEDANCE_PCT = 1.0   # drive and termination impedances within this
FIGURES = ["pu_code", "pd_code", "tpu_code", "drive_pu_ohm", "drive_pd_ohm", "term_ohm",
           "cmp_offset_mv", "cmp_hysteresis_mv", "cmp_resolution_mv"]


class CostError(RuntimeError):
    """A run folder is missing a file or holds a garbled one."""


def _joined(text: str) -> list[str]:
    """Lines with SPICE continuations (+) joined, comments and blanks dropped."""
    out: list[str] = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise CostError("a continuation line with nothing before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _subckt_name(words: list[str]) -> str:
    """The subcircuit an X line names: the last word before its parameters."""
    plain = [w for w in words[1:] if "=" not in w and w.lower() != "params:"]
    if not plain:
        raise CostError(f"an instance line without a subcircuit: {' '.join(words)}")
    return plain[-1].lower()


def devices(deck: Path) -> int:
    """BSIM-CMG instances (names starting with N) of a deck, flattened through the subcircuits of
    the deck and of the files it includes (recursively); an instance of an unknown subcircuit or
    a missing include fails."""
    subckts: dict[str, list[list[str]]] = {}
    top: list[list[str]] = []

    def read(f: Path, seen: set) -> None:
        if f in seen:
            return
        seen.add(f)
        if not f.is_file():
            raise CostError(f"{deck}: included file {f} is missing")
        cur = None
        for s in _joined(f.read_text(errors="replace")):
            w = s.split()
            key = w[0].lower()
            if key == ".include":
                inc = Path(w[1].strip("'\""))
                read(inc if inc.is_absolute() else f.parent / inc, seen)
            elif key == ".subckt":
                cur = w[1].lower()
                subckts[cur] = []
            elif key == ".ends":
                cur = None
            elif key == ".control":
                cur = "__control__"
            elif key == ".endc":
                cur = None
            elif key[0] in "nx" and cur != "__control__":
                (subckts[cur] if cur else top).append(w)

    read(deck, set())
    memo: dict[str, int] = {}

    def count(lines: list[list[str]], stack: tuple) -> int:
        n = 0
        for w in lines:
            if w[0][0] in "nN":
                n += 1
            else:
                name = _subckt_name(w)
                if name not in subckts:
                    raise CostError(f"{deck}: no subcircuit {name}")
                if name in stack:
                    raise CostError(f"{deck}: subcircuit {name} instantiates itself")
                if name not in memo:
                    memo[name] = count(subckts[name], stack + (name,))
                n += memo[name]
        return n
    return count(top, ())


def rusage(log: Path) -> dict:
    text = log.read_text(errors="replace")
    out = {}
    for key in ("Total iterations", "Transient timepoints"):
        hits = re.findall(rf"^{key}\s*=\s*([0-9]+)", text, re.M)
        if not hits:
            raise CostError(f"{log}: no rusage line {key!r}")
        out[key] = int(hits[-1])
    return out


@dataclass
class Point:
    folder: Path
    commit: str
    decks: dict          # deck -> {"devices", "iterations", "points", "cpu_s"}
    figures: dict
    cpu_point_s: float

    def set_total(self) -> float:
        return sum(d["devices"] * d["iterations"] for k, d in self.decks.items() if k in SET_DECKS)


def read_point(folder: Path, commit: str) -> Point:
    folder = Path(folder)
    for name in ("command.log", "zq.json"):
        if not (folder / name).is_file():
            raise CostError(f"{folder / name} is missing")
    log = (folder / "command.log").read_text(errors="replace")
    figures = {}
    for key in FIGURES:
        hits = re.findall(rf"^{key} = (\S+)$", log, re.M)
        if not hits:
            raise CostError(f"{folder / 'command.log'} has no figure {key}")
        try:
            figures[key] = float(hits[-1])
        except ValueError:
            raise CostError(f"{folder / 'command.log'}: {key} = {hits[-1]!r}") from None
    m = re.findall(r"^detail: cpu_s_point (\S+) ", log, re.M)
    if not m:
        raise CostError(f"{folder / 'command.log'} has no `detail: cpu_s_point`")
    try:
        cpu_proc = json.loads((folder / "zq.json").read_text())["char"]["cpu_process_s"]
    except (ValueError, KeyError) as exc:
        raise CostError(f"{folder / 'zq.json'}: no char.cpu_process_s ({exc})") from None
    names = {"zq_replica": "replica", "zq_half": "half", "zq_kick": "kick", "zq_cmp": "comparator"}
    decks = {}
    for deck in SET_DECKS + OTHER_DECKS:
        sp, lg = folder / f"{deck}.sp", folder / f"{deck}.log"
        if not sp.is_file() and deck == "zq_kick":
            continue                       # the ramp deck's set had no kick deck
        if not sp.is_file() or not lg.is_file():
            raise CostError(f"{sp} or {lg} is missing")
        r = rusage(lg)
        decks[deck] = {"devices": devices(sp), "iterations": r["Total iterations"],
                       "points": r["Transient timepoints"],
                       "cpu_s": cpu_proc.get(names.get(deck, ""), float("nan"))}
    return Point(folder, commit, decks, figures, float(m[-1]))


def _m(x: float) -> str:
    return f"{x / 1e6:.3f}"


def render(points: list[tuple[str, Point, Point]]) -> tuple[str, bool]:
    L = [BEGIN, "Generated by `python -m report.zq_cost` from the runs named below; rerun it to "
         "change these tables.", ""]
    for label, b, a in points:
        L.append(f"- {label}: before `{_rel(b.folder)}` at commit {b.commit}, after "
                 f"`{_rel(a.folder)}` at commit {a.commit}")
    L += ["", "Each deck: devices (BSIM-CMG instances of the flattened deck) x Newton iterations "
          "(ngspice's `rusage all`, Total iterations) = device-iterations; time points; process "
          "CPU s (user + system of that ngspice, as the run states it: it moves with the "
          "machine's load).", "",
          "| point | deck | devices | before: iterations | time points | M dev-it | CPU s | "
          "after: iterations | time points | M dev-it | CPU s |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for label, b, a in points:
        for deck in SET_DECKS + OTHER_DECKS:
            db, da = b.decks.get(deck), a.decks.get(deck)
            if not db and not da:
                continue
            dev = (da or db)["devices"]
            if db and da and db["devices"] != da["devices"]:
                raise CostError(f"{label} {deck}: {db['devices']} devices before, "
                                f"{da['devices']} after")

            def cells(d):
                if not d:
                    return ["-", "-", "-", "-"]
                cpu = d["cpu_s"]
                return [f"{d['iterations']:,}", f"{d['points']:,}",
                        _m(d["devices"] * d["iterations"]), "-" if cpu != cpu else f"{cpu:.1f}"]
            L.append(f"| {label} | {deck} | {dev} | " + " | ".join(cells(db) + cells(da)) + " |")
    L += ["", "The ZQ characterisation's set (replica, half, kick, comparator decks; the zq bench's "
          "driver deck is not in it):", "",
          "| point | before, M dev-it | after, M dev-it | change | aim (at least "
          f"{AIM_PCT:g} % fewer) | comparator deck alone: before | after | change | zq bench "
          "point's CPU s: before | after |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    ok = True
    for label, b, a in points:
        sb, sa = b.set_total(), a.set_total()
        ch = 100 * (sa / sb - 1)
        met = -ch >= AIM_PCT
        ok &= met
        cb = b.decks["zq_cmp"]["devices"] * b.decks["zq_cmp"]["iterations"]
        ca = a.decks["zq_cmp"]["devices"] * a.decks["zq_cmp"]["iterations"]
        L.append(f"| {label} | {_m(sb)} | {_m(sa)} | {ch:+.1f} % | {'met' if met else 'not met'} "
                 f"| {_m(cb)} | {_m(ca)} | {100 * (ca / cb - 1):+.1f} % | {b.cpu_point_s:.1f} | "
                 f"{a.cpu_point_s:.1f} |")
    L += ["", "The zq bench's figures (schematic; the codes from the ZQ state machine on the "
          "model, the impedances from the driver deck at those codes):", "",
          "| point | figure | before | after | judged | verdict |", "|---|---|---|---|---|---|"]
    for label, b, a in points:
        fb, fa = b.figures, a.figures
        res = fb["cmp_resolution_mv"]
        for key in FIGURES:
            x, y = fb[key], fa[key]
            if key.endswith("_code"):
                rule, good = "equal", x == y
            elif key.endswith("_ohm"):
                rule, good = f"within {IMPEDANCE_PCT:g} %", abs(y / x - 1) * 100 <= IMPEDANCE_PCT
            elif key == "cmp_resolution_mv":
                rule, good = "no coarser", y <= x
            else:
                rule, good = f"within the before-run's resolution ({res:.4g} mV)", abs(y - x) <= res
            ok &= good
            L.append(f"| {label} | {key} | {x:.6g} | {y:.6g} | {rule} | "
                     f"{'yes' if good else 'no'} |")
    L += ["", f"Verdict: {'every figure within its rule and the aim met at every point' if ok else 'NOT every figure within its rule or the aim missed at a point: see the tables'}.",
          END]
    return "\n".join(L), ok


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return Path(p).name


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or len(argv) % 5:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        points = []
        for i in range(0, len(argv), 5):
            label, bd, bc, ad, ac = argv[i:i + 5]
            points.append((label, read_point(Path(bd), bc), read_point(Path(ad), ac)))
        block, _ = render(points)
        page = PAGE.read_text()
        if page.count(BEGIN) != 1 or page.count(END) != 1:
            raise CostError(f"{PAGE} must hold the markers {BEGIN} and {END} once each")
        a, b = page.index(BEGIN), page.index(END) + len(END)
        PAGE.write_text(page[:a] + block + page[b:])
    except (CostError, OSError) as exc:
        print(f"zq_cost: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
