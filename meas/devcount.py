"""The transistor count of an ngspice deck as the simulator reads it: every OSDI device instance
(N element, models nmos_lvt and pmos_lvt) after subcircuit expansion.

A run's cost by count (docs/cost-count.md) is its Newton iterations times this count: each
iteration evaluates every device once. The count is taken from the deck that ngspice ran, with
every file it includes:
  - `.include FILE` and `.inc FILE` (quoted or not) are followed as ngspice resolves them: an
    absolute path as it stands; a relative one in the run's working folder (the deck's own folder,
    where meas.ngspice runs ngspice and where signoff runs a deck), then in the folder of the file
    that holds the line, then in the project's root (signoff's `sourcepath`);
  - the netlist is read and expanded by the overstress measure's reader (meas.overstress), which
    holds its flattened names to ngspice's own expansion (`listing e`);
  - the count is the top level's N elements plus every N element under each top-level X instance,
    level by level; a subcircuit defined and not instantiated counts nothing.
Nothing is guessed: a missing include, a `.lib` (not read here), an include that includes itself,
a transistor element of another kind (M, Q, J, Z) at the top level or under an instance, and every
error of the reader (an undefined subcircuit, a port count that does not match, a garbled line) is
a DeviceCountError. tests/cases/devcount.sp and ngspice's own listing of it
(tests/cases/devcount.listing, made by tests/cases/make_devcount_listing.sh) hold the count to the
simulator's.
"""
from __future__ import annotations

import re
from pathlib import Path

from meas import overstress

ROOT = Path(__file__).resolve().parent.parent

_INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S.*?)\s*$", re.I)
_LIB = re.compile(r"^\s*\.lib\b", re.I)


class DeviceCountError(RuntimeError):
    """The deck's transistor count cannot be taken: a file missing, a line not read."""


def _resolve(name: str, including: Path, workdir: Path) -> Path:
    p = Path(name)
    if p.is_absolute():
        if p.is_file():
            return p
        raise DeviceCountError(f"{including}: included file {name} is missing")
    for base in (workdir, including.parent, ROOT):
        q = base / p
        if q.is_file():
            return q
    raise DeviceCountError(f"{including}: included file {name} is not in {workdir}, "
                           f"{including.parent} or {ROOT}")


def deck_sources(deck: Path, workdir: Path | None = None) -> list[overstress.Source]:
    """The deck and every file it includes, each once, in the order ngspice reads them (an
    included file's text stands as its own source, so that errors name it). workdir is the folder
    the simulator ran in (default: the deck's own)."""
    deck = Path(deck)
    if not deck.is_file():
        raise DeviceCountError(f"deck {deck} is missing")
    workdir = Path(workdir) if workdir is not None else deck.parent
    out: list[overstress.Source] = []

    def read(path: Path, stack: tuple) -> None:
        key = path.resolve()
        if key in stack:
            raise DeviceCountError(f"{path} includes itself (through {' > '.join(map(str, stack))})")
        text = path.read_text(errors="replace")
        own: list[str] = []
        in_control = False
        for n, line in enumerate(text.splitlines(), start=1):
            low = line.strip().lower()
            if low.startswith(".control"):
                in_control = True
            elif low.startswith(".endc"):
                in_control = False
            if in_control:
                own.append(line)
                continue
            if _LIB.match(line):
                raise DeviceCountError(f"{path}:{n}: a .lib line, which this count does not read: "
                                       f"{line.strip()[:80]}")
            m = _INCLUDE.match(line)
            if m:
                name = m.group(1).strip().strip("\"'")
                own.append("* (included: " + name + ")")
                # the text so far stands before the included file's, as ngspice splices it in
                out.append(overstress.Source(f"{path} (to line {n})", "\n".join(own)))
                own = []
                read(_resolve(name, path, workdir), stack + (key,))
                continue
            own.append(line)
        out.append(overstress.Source(str(path), "\n".join(own)))

    read(deck, ())
    return out


def count_sources(sources) -> int:
    """The OSDI device instances of netlist sources (paths or overstress.Source texts, the deck
    and everything it includes) after subcircuit expansion."""
    try:
        nl = overstress._read(sources)
        n = 0
        for el in nl.top:
            kind, name, where = el[0], el[1], el[4]
            if kind == "n":
                n += 1
            elif kind == "?":
                raise DeviceCountError(f"{where}: element {name} is a transistor that this count "
                                       f"does not read (only N elements of "
                                       f"{', '.join(overstress.MODELS)})")
            elif kind == "x":
                devices: list = []
                overstress._instance(nl, el, name, list(el[2]), devices, ())
                n += len(devices)
    except overstress.OverstressError as exc:
        raise DeviceCountError(str(exc)) from exc
    return n


def count_deck(deck: Path, workdir: Path | None = None) -> int:
    """The transistor count of a deck as ngspice runs it in workdir (default: its own folder)."""
    return count_sources(deck_sources(deck, workdir))
