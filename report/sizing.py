"""Write the sizing table in a SPICE subcircuit's header from its device lines and their tags.

Generator: `python -m report.sizing FILE ...` writes the table of each FILE;
`python -m report.sizing --check FILE ...` writes nothing and exits 1 naming every difference
between a file's table and the one its netlist gives; `--all` (with or without --check) takes
every file of ip/spice that carries the markers or a tag (`make sizing` writes them all).

Tags. Inside the subcircuit's body, a tag line

    * size: GATE | REASON
    * size+: more of the reason, joined to it with a space (as many such lines as needed)

names the gate that the device lines right below it form and why they have their sizes. Its
group is every transistor line that follows it (an instance whose name starts with N, as the
kit's OSDI devices do, or M; with its `+` continuation lines), up to the first line that is
neither: a comment, a blank line, a `.param`, a capacitor or another tag ends it. A subcircuit
instance (a dummy leg) that stands in a tag's group joins it, shown with its cell as the model and
its parameters as its size (`tx_leg_pu | w=4`); an instance under no tag needs none. Every
transistor of the subcircuit must stand in one group, and every tag must head one transistor at
least; GATE holds no `|`. A later tag `* size: GATE` alone (no reason) for a gate that an earlier
tag gave with its reason adds its devices to that gate's row (the same gate in four places, one
row); the same gate with another reason is an error.

Table. Between the header's marker lines `* <!-- sizing:begin -->` and `* <!-- sizing:end -->`
(each once, above the `.subckt` line), a line that says which command made it, then one row a
group: its devices, each device's model and nfin as the netlist writes them (braces and spaces
dropped, and `24*w` for a parameter w of the subcircuit shown as `24w`), its m (1 when the line
sets none), the group's gate and its reason. Devices of one group that differ in model, nfin or m
are shown in parts, in the order of their first line: `Np_a, Np_b / Nn_a | pmos_lvt / nmos_lvt |
2 / 3 | 1 / 1`. The subcircuit is the one named as the file (tx_leg_pu.sp: tx_leg_pu), or the
file's only one.

A missing file, markers that are not so, a garbled device line, an untagged device or an empty
tag stops it with a message and writes nothing.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from report.pages import markers, replace_part
from report.paths import shown

ROOT = Path(__file__).resolve().parent.parent
PART = "sizing"
COMMENT = "* "
BEGIN, END = markers(PART, COMMENT)
TAG = re.compile(r"^\*\s*size:\s*(.*)$", re.I)
TAG_MORE = re.compile(r"^\*\s*size\+:\s*(.*)$", re.I)
PARAM = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
HEAD = ("device", "model", "nfin", "m", "gate", "why this size")
ROW_LEAD = "*   "
PAD = 48            # characters: the widest that a column is padded to


class SizingError(RuntimeError):
    """An input is missing or garbled, or a device is untagged."""


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple[str, ...]
    model: str
    nfin: str       # as the table shows it
    m: str
    line: int       # 1-based line of the device in the file


@dataclass(frozen=True)
class Group:
    gate: str
    reason: str
    devices: tuple[Device, ...]
    line: int       # the tag's line


def is_device(line: str) -> bool:
    return line[:1] in ("N", "n", "M", "m") and len(line.split()) > 1


def is_instance(line: str) -> bool:
    return line[:1] in ("X", "x") and len(line.split()) > 1


def parse_instance(text: str, line: int, where: str) -> Device:
    """A subcircuit instance line (its continuations joined): NAME NETS... CELL key=value ...,
    shown with its cell as the model and its parameters as written (w=4) as its size."""
    name, _, rest = text.partition(" ")
    first = re.search(r"[A-Za-z_]\w*\s*=", rest)
    positional = (rest[:first.start()] if first else rest).split()
    keys = rest[first.start():] if first else ""
    if positional and positional[-1].lower() == "params:":
        positional = positional[:-1]
    if len(positional) < 2:
        raise SizingError(f"{where}:{line}: instance {name}: no nets and cell: {text!r}")
    found, pos = [], 0
    for mt in PARAM.finditer(keys):
        if mt.start() != pos:
            break
        found.append(f"{mt.group(1)}={size_shown(mt.group(2), ())}")
        pos = mt.end()
    if keys[pos:].strip():
        raise SizingError(f"{where}:{line}: instance {name}: garbled parameters at "
                          f"{keys[pos:].strip()!r}")
    return Device(name=name, nets=tuple(positional[:-1]), model=positional[-1],
                  nfin=" ".join(found) if found else "-", m="1", line=line)


def size_shown(raw: str, params: tuple[str, ...]) -> str:
    """A size as the table shows it: braces and spaces dropped, and NUMBER*P or P*NUMBER for a
    parameter P of the subcircuit written NUMBERP (`{24*w}` -> `24w`, `{w*7}` -> `7w`,
    `{3*w+2}` -> `3w+2`); anything else as written."""
    s = raw.strip()
    if s.startswith("{") and s.endswith("}"):
        s = s[1:-1]
    s = s.replace(" ", "")
    while s.startswith("(") and s.endswith(")") and _balanced(s[1:-1]):
        s = s[1:-1]
    for p in params:
        s = re.sub(rf"(?<![\w.])(\d+(?:\.\d+)?)\*{p}(?![\w.])", rf"\g<1>{p}", s)
        s = re.sub(rf"(?<![\w.]){p}\*(\d+(?:\.\d+)?)(?![\w.])", rf"\g<1>{p}", s)
    if not s:
        raise SizingError(f"empty size {raw!r}")
    return s


def _balanced(s: str) -> bool:
    depth = 0
    for ch in s:
        depth += {"(": 1, ")": -1}.get(ch, 0)
        if depth < 0:
            return False
    return depth == 0


def parse_device(text: str, line: int, params: tuple[str, ...], where: str) -> Device:
    """One transistor line (its continuations joined): NAME D G S B MODEL key=value ..."""
    name, _, rest = text.partition(" ")
    first = re.search(r"[A-Za-z_]\w*\s*=", rest)
    positional = (rest[:first.start()] if first else rest).split()
    keys = rest[first.start():] if first else ""
    if len(positional) != 5:
        raise SizingError(f"{where}:{line}: device {name}: {len(positional)} nets and model, "
                          f"not four nets (d g s b) and a model: {text!r}")
    found, pos = {}, 0
    for mt in PARAM.finditer(keys):
        if mt.start() != pos:
            break
        found[mt.group(1).lower()] = mt.group(2)
        pos = mt.end()
    if keys[pos:].strip():
        raise SizingError(f"{where}:{line}: device {name}: garbled parameters at "
                          f"{keys[pos:].strip()!r}")
    if "nfin" not in found:
        raise SizingError(f"{where}:{line}: device {name} has no nfin")
    return Device(name=name, nets=tuple(positional[:4]), model=positional[4],
                  nfin=size_shown(found["nfin"], params),
                  m=size_shown(found["m"], params) if "m" in found else "1", line=line)


def subckt_span(lines: list[str], name: str | None, where: str,
                stem: str | None = None) -> tuple[str, int, int, tuple[str, ...]]:
    """(name, index of the .subckt line, index of its .ends line, its parameter names) of the
    subcircuit name; when name is the file's stem and no subcircuit has it, the file's only one."""
    found = []
    i = 0
    while i < len(lines):
        if re.match(r"^\.subckt\s", lines[i], re.I):
            head, j = lines[i], i + 1
            while j < len(lines) and lines[j].startswith("+"):
                head += " " + lines[j][1:]
                j += 1
            sub = head.split()[1]
            end = next((k for k in range(j, len(lines))
                        if re.match(r"^\.ends\b", lines[k], re.I)), None)
            if end is None:
                raise SizingError(f"{where}: .subckt {sub} has no .ends")
            pnames = ()
            if re.search(r"\bparams:", head, re.I):
                tail = re.split(r"\bparams:", head, flags=re.I)[1]
                pnames = tuple(mt.group(1) for mt in PARAM.finditer(tail))
            found.append((sub, i, end, pnames))
            i = end + 1
        else:
            i += 1
    if not found:
        raise SizingError(f"{where}: no .subckt")
    if name is not None:
        hits = [f for f in found if f[0].lower() == name.lower()]
        if hits:
            return hits[0]
        if len(found) == 1 and name == stem:
            return found[0]
        raise SizingError(f"{where}: no .subckt {name} (has {', '.join(f[0] for f in found)})")
    if len(found) == 1:
        return found[0]
    raise SizingError(f"{where}: {len(found)} subcircuits; name one")


def groups(text: str, where: str, subckt: str | None = None,
           stem: str | None = None) -> tuple[str, list[Group]]:
    """The subcircuit's name and its tagged groups, in order; every device must be in one. The
    subcircuit is subckt, else the one named stem (the file's), else the file's only one."""
    lines = text.splitlines()
    name, start, end, params = subckt_span(lines, subckt or stem, where, None if subckt else stem)
    out: list[Group] = []
    untagged: list[str] = []
    tag = None          # (gate, reason parts, line) of the open tag
    devices: list[Device] = []
    k = start + 1
    while k < end and lines[k].startswith("+"):
        k += 1          # the .subckt line's continuations

    known: dict[str, str] = {}      # gate: its reason, from the first tag that gave it

    def close() -> None:
        nonlocal tag, devices
        if tag is not None:
            if not devices:
                raise SizingError(f"{where}:{tag[2]}: the tag `size: {tag[0]}` heads no device "
                                  f"line")
            gate, reason = tag[0], " ".join(tag[1])
            if gate in known and reason and reason != known[gate]:
                raise SizingError(f"{where}:{tag[2]}: the gate `{gate}` tagged again with another "
                                  f"reason (tag it again as `* size: {gate}` alone)")
            known.setdefault(gate, reason)
            out.append(Group(gate, known[gate], tuple(devices), tag[2]))
        tag, devices = None, []

    while k < end:
        raw = lines[k]
        t = raw.strip()
        more = TAG_MORE.match(t)
        mt = TAG.match(t)
        if more:
            if tag is None or devices or not tag[1]:
                raise SizingError(f"{where}:{k + 1}: `size+:` follows no tag line with a reason")
            tag[1].append(more.group(1).strip())
            k += 1
            continue
        if mt:
            close()
            body = mt.group(1)
            if "|" not in body:
                gate = body.strip()
                if gate not in known:
                    raise SizingError(f"{where}:{k + 1}: a tag is `* size: GATE | REASON`, or "
                                      f"`* size: GATE` for a gate that an earlier tag gave with "
                                      f"its reason: {raw!r}")
                tag = (gate, [], k + 1)
            else:
                gate, reason = (s.strip() for s in body.split("|", 1))
                if not gate or not reason:
                    raise SizingError(f"{where}:{k + 1}: a tag needs a gate and a reason: {raw!r}")
                tag = (gate, [reason], k + 1)
            k += 1
            continue
        if is_device(raw) or (is_instance(raw) and tag is not None):
            full, j = raw.strip(), k + 1
            while j < end and lines[j].startswith("+"):
                full += " " + lines[j][1:].strip()
                j += 1
            full = " ".join(full.split())
            dev = (parse_device(full, k + 1, params, where) if is_device(raw)
                   else parse_instance(full, k + 1, where))
            if tag is None:
                untagged.append(dev.name)
            else:
                devices.append(dev)
            k = j
            continue
        close()
        k += 1
    close()
    if untagged:
        raise SizingError(f"{where}: untagged device{'s' if len(untagged) > 1 else ''} "
                          f"{', '.join(untagged)} (each transistor needs a `* size: GATE | "
                          f"REASON` line above its group)")
    seen: dict[str, int] = {}
    for g in out:
        for d in g.devices:
            if d.name.lower() in seen:
                raise SizingError(f"{where}:{d.line}: device {d.name} twice")
            seen[d.name.lower()] = d.line
    merged: dict[str, Group] = {}   # the groups of one gate as one, where its first tag stands
    for g in out:
        m = merged.get(g.gate)
        merged[g.gate] = g if m is None else Group(m.gate, m.reason, m.devices + g.devices, m.line)
    return name, list(merged.values())


def parts(g: Group) -> list[tuple[tuple[str, str, str], list[str]]]:
    """The group's devices split by (model, nfin, m), in the order of their first line."""
    out: dict[tuple[str, str, str], list[str]] = {}
    for d in g.devices:
        out.setdefault((d.model, d.nfin, d.m), []).append(d.name)
    return list(out.items())


def rows(gs: list[Group]) -> list[tuple[str, ...]]:
    out = []
    for g in gs:
        ps = parts(g)
        out.append((" / ".join(", ".join(names) for _, names in ps),
                    " / ".join(key[0] for key, _ in ps), " / ".join(key[1] for key, _ in ps),
                    " / ".join(key[2] for key, _ in ps), g.gate, g.reason))
    return out


def table(path: Path, text: str | None = None, subckt: str | None = None) -> str:
    """The text between the markers that the generator writes for the netlist at path."""
    where = shown(path)
    if text is None:
        text = _read(path)
    name, gs = groups(text, where, subckt, Path(path).stem)
    body = [HEAD] + rows(gs)
    # each column as wide as its widest cell, up to PAD: a longer cell (a gate of many devices)
    # stands out of line rather than widen every row
    widths = [min(PAD, max(len(r[c]) for r in body)) for c in range(len(HEAD) - 1)]
    lines = [f"* Sizing of {name}, generated by `python -m report.sizing {where}`",
             "* from the `* size:` tags beside its devices (nfin as the netlist writes it); do not "
             "edit by hand."]
    for r in body:
        lines.append((ROW_LEAD + " | ".join(c.ljust(w) for c, w in zip(r, widths))
                      + " | " + r[-1]).rstrip())
    return "\n".join(lines)


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise SizingError(f"missing {path}") from None


def committed(text: str, where: str) -> str:
    """The text between the file's markers; they must stand once each, begin first, above the
    first .subckt line."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SizingError(f"{where}: needs one `{BEGIN}` line before one `{END}` line")
    sub = re.search(r"^\.subckt\s", text, re.M | re.I)
    if sub is None or text.index(END) > sub.start():
        raise SizingError(f"{where}: the sizing markers must stand above the .subckt line")
    inside = text.split(BEGIN, 1)[1].split(END, 1)[0]
    return inside.strip("\n")


def _table_devices(tab: str) -> dict[str, tuple[str, str, str]]:
    """{device: (model, nfin, m)} of the rows of a table as the generator writes it."""
    out = {}
    for line in tab.splitlines():
        if not line.startswith(ROW_LEAD):
            continue
        cells = [c.strip() for c in line[len(ROW_LEAD):].split(" | ", 5)]
        if len(cells) < 4 or cells[0] == HEAD[0]:
            continue
        names = [n.split(", ") for n in cells[0].split(" / ")]
        cols = [cells[c].split(" / ") for c in (1, 2, 3)]
        for i, group in enumerate(names):
            vals = tuple(col[i] if i < len(col) else "?" for col in cols)
            for n in group:
                out[n.strip()] = vals
    return out


def check(path: Path, subckt: str | None = None) -> list[str]:
    """What differs between the file's committed table and the one its netlist gives (nothing:
    equal). A device of the netlist missing from the table, one the netlist does not have, and a
    model, nfin or m that differs are each named; any other difference is named by its line."""
    where = shown(path)
    text = _read(path)
    have = committed(text, where)
    want = table(path, text, subckt)
    if have == want:
        return []
    problems = []
    h, w = _table_devices(have), _table_devices(want)
    for name, vals in w.items():
        if name not in h:
            problems.append(f"{where}: device {name} is missing from the sizing table")
        elif h[name] != vals:
            for label, a, b in zip(("model", "nfin", "m"), h[name], vals):
                if a != b:
                    problems.append(f"{where}: device {name}: the table has {label} {a}, the "
                                    f"netlist {b}")
    for name in h:
        if name not in w:
            problems.append(f"{where}: the sizing table lists {name}, which the netlist's "
                            f"subcircuit does not have")
    if not problems:
        hl, wl = have.splitlines(), want.splitlines()
        n = next((i for i in range(max(len(hl), len(wl)))
                  if i >= len(hl) or i >= len(wl) or hl[i] != wl[i]), 0)
        problems.append(f"{where}: the sizing table differs from the generator's at its line "
                        f"{n + 1} (a gate, a reason, the order or the layout): table "
                        f"{hl[n] if n < len(hl) else '(none)'!r}, generator "
                        f"{wl[n] if n < len(wl) else '(none)'!r}")
    return problems


def write(path: Path, subckt: str | None = None) -> None:
    where = shown(path)
    text = _read(path)
    committed(text, where)
    replace_part(path, table(path, text, subckt), PART, SizingError, COMMENT)


def marked(root: Path = ROOT) -> list[Path]:
    """The files of ip/spice that carry a sizing marker or a tag."""
    out = []
    for p in sorted((root / "ip" / "spice").glob("*.sp")):
        t = p.read_text()
        if "<!-- sizing:" in t or any(TAG.match(line.strip()) for line in t.splitlines()):
            out.append(p)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m report.sizing", description=__doc__.split("\n")[0])
    ap.add_argument("files", nargs="*", type=Path)
    ap.add_argument("--all", action="store_true", help="every file of ip/spice with markers or tags")
    ap.add_argument("--check", action="store_true", help="write nothing; exit 1 on a difference")
    ap.add_argument("--subckt", help="the subcircuit, when the file's name does not say it")
    a = ap.parse_args(argv)
    files = list(a.files) + (marked() if a.all else [])
    if not files:
        if a.all:
            print("sizing: no file of ip/spice carries the sizing markers or a `* size:` tag")
            return 0
        ap.error("name a FILE or give --all")
    bad = 0
    for f in files:
        try:
            if a.check:
                problems = check(f, a.subckt)
                for p in problems:
                    print(f"sizing: {p}", file=sys.stderr)
                bad += bool(problems)
                if not problems:
                    print(f"sizing: {shown(f)}: the table equals its netlist's")
            else:
                write(f, a.subckt)
                print(f"sizing: {shown(f)}: table written")
        except SizingError as exc:
            print(f"sizing: {exc}", file=sys.stderr)
            bad += 1
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
