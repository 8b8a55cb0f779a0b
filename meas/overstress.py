"""Device overstress: the largest of |Vgs|, |Vgd| and |Vds| of every transistor under an instance,
over a transient.

The specification's later work (No device overstressed) bounds the voltage between any two of a
device's drain, gate and source at 0.77 V (1.1 x the kit's 0.7 V rating) at every instant. This
module holds the whole measure, for any bench that runs the slice (the lane bench prints
lane.overstress_v; a DDR3 bench prints ddr3.overstress_v the same way):

- flatten(sources, instance): every transistor (N... element, models nmos_lvt and pmos_lvt) at or
  below an instance path of the deck (xdut, or xdut.xdrv), with its drain, gate and source nets as
  ngspice names them in the flattened run: a net made inside instance xdut.xdrv.xpd5 is
  xdut.xdrv.xpd5.sw, a port is the net its parent ties to it, 0 and gnd are ground (0), a .global
  net keeps its own name; names in lower case. The device's own name is ngspice's too
  (n.xdut.xdrv.xpd5.nsn). tests/cases/overstress_names.sp and the listing that ngspice itself
  expanded from it (`listing e`, tests/cases/overstress_names.listing, made by
  tests/cases/make_overstress_listing.sh) hold the naming to ngspice's.
- save_lines(devices): the `save` lines for every net that a device's drain, gate or source
  touches, and raw_write_lines(name): the control lines that write those vectors as a binary raw
  file after the transient (read_raw reads it with numpy).
- worst(devices, waves): over every time point of the waveforms, each device's largest |Vgs|,
  |Vgd| and |Vds| with the instant and both node voltages; the worst device first.
- overstress(sources, instance, waves): the two together, for another bench.
- figure_line and detail_lines: `overstress_v = X` and the `detail:` lines, as benches print them.

Nothing is guessed: a line of the netlists that cannot be read, a subcircuit that is not defined,
a transistor of another kind (M, Q, J, Z elements), a net of a device that the waveforms do not
hold, a value that is not finite, or a raw file that is missing, truncated or garbled is an error
(OverstressError) naming what failed.
"""
from __future__ import annotations

import json
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

MODELS = ("nmos_lvt", "pmos_lvt")
GROUND = ("0", "gnd")          # ngspice's ground: gnd is 0 in its flattened names
PAIRS = (("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s"))   # name, first node, second node
LIMIT_V = 0.77                 # the specification's bound (for the detail lines; the row judges)
# Element letters of transistors that this measure does not read: one of them under the instance
# would escape the figure, so it is an error rather than a silent skip.
OTHER_TRANSISTORS = "mqjz"


class OverstressError(RuntimeError):
    """The overstress measure cannot be made: netlist, waveform or raw file wrong or missing."""


@dataclass(frozen=True)
class Source:
    """A netlist text that is not (yet) a file: name is what errors call it."""
    name: str
    text: str


@dataclass(frozen=True)
class Device:
    name: str      # ngspice's flattened name: n.xdut.xdrv.xpd5.nsn
    model: str
    d: str         # flattened nets, as ngspice names the node vectors (lower case)
    g: str
    s: str
    b: str
    where: str     # file:line of its line


@dataclass
class _Subckt:
    name: str
    ports: list[str]
    elements: list[tuple]      # ("n", name, [d g s b], model, where) or ("x", name, nets, sub, where)
    where: str


@dataclass
class _Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def _logical_lines(text: str, name: str):
    """(where, line) of each logical line: '+' continuations joined, comments (whole-line '*',
    inline ';' and ' $') dropped, the .control block and everything after .end left out; lower
    case, as ngspice reads it."""
    out: list[list] = []
    in_control = False
    for n, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if in_control:
            if low.startswith(".endc"):
                in_control = False
            continue
        if low.startswith(".control"):
            in_control = True
            continue
        if s.startswith("+"):
            if not out:
                raise OverstressError(f"{name}:{n}: continuation line with nothing before it: "
                                      f"{raw.strip()[:80]}")
            out[-1][1] += " " + s[1:].strip()
            continue
        if low == ".end" or low.startswith(".end "):
            break
        out.append([f"{name}:{n}", s])
    for where, s in out:
        yield where, s.lower()


def _tokens(line: str, where: str) -> list[str]:
    """Whitespace tokens, a {...} expression (and k = v spread over spaces) kept as one token."""
    toks: list[str] = []
    cur = ""
    depth = 0
    for ch in line:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                raise OverstressError(f"{where}: unbalanced '}}': {line[:80]}")
        if ch.isspace() and depth == 0:
            if cur:
                toks.append(cur)
                cur = ""
        else:
            cur += ch
    if depth:
        raise OverstressError(f"{where}: unbalanced '{{': {line[:80]}")
    if cur:
        toks.append(cur)
    # join "k = v" and "k= v" and "k =v" into k=v
    out: list[str] = []
    i = 0
    while i < len(toks):
        t = toks[i]
        if t == "=" and out and i + 1 < len(toks):
            out[-1] += "=" + toks[i + 1]
            i += 2
            continue
        if t.endswith("=") and i + 1 < len(toks):
            out.append(t + toks[i + 1])
            i += 2
            continue
        if t.startswith("=") and out:
            out[-1] += t
            i += 1
            continue
        out.append(t)
        i += 1
    return out


_NET = re.compile(r"^[a-z0-9_#:\[\]<>.!|/+-]+$")


def _net(tok: str, where: str, line: str) -> str:
    if "=" in tok or "{" in tok or not _NET.match(tok):
        raise OverstressError(f"{where}: garbled net {tok!r} in: {line[:100]}")
    return tok


def _params_ok(toks: list[str], where: str, line: str) -> None:
    for t in toks:
        if t == "params:":
            continue
        k, eq, v = t.partition("=")
        if not eq or not k or not v:
            raise OverstressError(f"{where}: garbled parameter {t!r} in: {line[:100]}")


def _read(sources) -> _Netlist:
    nl = _Netlist()
    for src in sources:
        if isinstance(src, Source):
            name, text = src.name, src.text
        else:
            p = Path(src)
            if not p.is_file():
                raise OverstressError(f"netlist {p} is missing")
            name, text = str(p), p.read_text()
        cur: _Subckt | None = None
        for where, line in _logical_lines(text, name):
            toks = _tokens(line, where)
            head = toks[0]
            if head.startswith("."):
                if head == ".subckt":
                    if cur is not None:
                        raise OverstressError(f"{where}: .subckt inside .subckt {cur.name} "
                                              f"(nested definitions are not read)")
                    if len(toks) < 2:
                        raise OverstressError(f"{where}: .subckt without a name")
                    ports = []
                    rest = toks[2:]
                    k = 0
                    while k < len(rest) and "=" not in rest[k] and rest[k] != "params:":
                        ports.append(_net(rest[k], where, line))
                        k += 1
                    _params_ok(rest[k:], where, line)
                    if toks[1] in nl.subckts:
                        raise OverstressError(f"{where}: subcircuit {toks[1]} defined twice (also "
                                              f"at {nl.subckts[toks[1]].where})")
                    cur = _Subckt(toks[1], ports, [], where)
                elif head == ".ends":
                    if cur is None:
                        raise OverstressError(f"{where}: .ends without .subckt")
                    if len(toks) > 1 and toks[1] != cur.name:
                        raise OverstressError(f"{where}: .ends {toks[1]} closes .subckt {cur.name}")
                    nl.subckts[cur.name] = cur
                    cur = None
                elif head == ".global":
                    nl.globals.update(_net(t, where, line) for t in toks[1:])
                continue
            kind = head[0]
            if kind == "n":
                if len(toks) < 6:
                    raise OverstressError(f"{where}: garbled device line (drain, gate, source, "
                                          f"bulk and model needed): {line[:100]}")
                nets = [_net(t, where, line) for t in toks[1:5]]
                model = toks[5]
                if model not in MODELS:
                    raise OverstressError(f"{where}: device {head}: model {model!r} is not one of "
                                          f"{', '.join(MODELS)} (or the line is garbled): "
                                          f"{line[:100]}")
                _params_ok(toks[6:], where, line)
                el = ("n", head, nets, model, where)
            elif kind == "x":
                k = len(toks)
                while k > 1 and "=" in toks[k - 1]:
                    k -= 1
                if k >= 2 and toks[k - 1] == "params:":
                    k -= 1
                if k < 2:
                    raise OverstressError(f"{where}: garbled instance line: {line[:100]}")
                _params_ok(toks[k:], where, line)
                sub = toks[k - 1]
                nets = [_net(t, where, line) for t in toks[1:k - 1]]
                el = ("x", head, nets, sub, where)
            elif kind in OTHER_TRANSISTORS:
                el = ("?", head, [], "", where)
            else:
                continue
            (cur.elements if cur is not None else nl.top).append(el)
        if cur is not None:
            raise OverstressError(f"{name}: .subckt {cur.name} ({cur.where}) has no .ends")
    return nl


def _expand(nl: _Netlist, sub: _Subckt, path: str, netmap: dict, out: list, stack: tuple) -> None:
    def flat(net: str) -> str:
        if net in GROUND:
            return "0"
        if net in nl.globals:
            return net
        if net in netmap:
            return netmap[net]
        return f"{path}.{net}"

    for el in sub.elements:
        kind, name = el[0], el[1]
        if kind == "?":
            raise OverstressError(f"{el[4]}: element {name} under {path} is a transistor that "
                                  f"this measure does not read (only N elements of "
                                  f"{', '.join(MODELS)})")
        if kind == "n":
            d, g, s, b = (flat(n) for n in el[2])
            out.append(Device(f"n.{path}.{name}", el[3], d, g, s, b, el[4]))
        else:
            _instance(nl, el, f"{path}.{name}", [flat(n) for n in el[2]], out, stack)


def _instance(nl: _Netlist, el: tuple, path: str, nets: list[str], out: list, stack: tuple) -> None:
    sub_name = el[3]
    if sub_name not in nl.subckts:
        raise OverstressError(f"{el[4]}: instance {path}: subcircuit {sub_name!r} is not defined in "
                              f"the netlists given")
    if sub_name in stack:
        raise OverstressError(f"{el[4]}: instance {path}: subcircuit {sub_name} instantiates itself")
    sub = nl.subckts[sub_name]
    if len(nets) != len(sub.ports):
        raise OverstressError(f"{el[4]}: instance {path} ties {len(nets)} nets to {sub_name}, which "
                              f"has {len(sub.ports)} ports")
    _expand(nl, sub, path, dict(zip(sub.ports, nets)), out, stack + (sub_name,))


def flatten(sources, instance: str) -> list[Device]:
    """Every transistor at or below the instance path (dotted, from the deck's top level: xdut,
    xdut.xdrv) of the netlists (paths, or Source texts: the deck that holds the top instance and
    every file that defines a subcircuit under it), with its nets as ngspice's flattened names.
    No transistor under the instance is an error."""
    nl = _read(sources)
    parts = instance.lower().split(".")
    level = nl.top
    el = None
    nets: list[str] = []
    path = ""
    sub = None
    for k, part in enumerate(parts):
        hits = [e for e in level if e[0] == "x" and e[1] == part]
        if not hits:
            where = "the deck's top level" if k == 0 else f"subcircuit {sub.name}"
            raise OverstressError(f"instance {part!r} of {instance!r} is not in {where}")
        if len(hits) > 1:
            raise OverstressError(f"instance {part!r} of {instance!r} is defined twice "
                                  f"({hits[0][4]}, {hits[1][4]})")
        el = hits[0]
        if el[3] not in nl.subckts:
            raise OverstressError(f"{el[4]}: instance {part}: subcircuit {el[3]!r} is not defined "
                                  f"in the netlists given")
        if k == 0:
            nets = ["0" if n in GROUND else n for n in el[2]]
        else:
            m = dict(zip(sub.ports, nets))
            nets = [("0" if n in GROUND else n if n in nl.globals else m.get(n, f"{path}.{n}"))
                    for n in el[2]]
        path = part if k == 0 else f"{path}.{part}"
        sub = nl.subckts[el[3]]
        level = sub.elements
    out: list[Device] = []
    _instance(nl, el, path, nets, out, ())
    if not out:
        raise OverstressError(f"instance {instance} holds no transistor")
    return out


def listing_devices(text: str) -> dict[str, tuple[str, str, str, str, str]]:
    """{name: (d, g, s, b, model)} of every N element of ngspice's own expansion of a deck (the
    output of `listing e`: "  90 : n.xdut.xl1.n1 xdut.xl1.mid vdd 0 0 nmos_lvt nfin=..."), the
    names that the flattened run uses. A device listed twice is an error."""
    out: dict[str, tuple] = {}
    for m in re.finditer(r"^\s*\d+\s*:\s*(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                         text, re.M | re.I):
        name = m.group(1).lower()
        if name in out:
            raise OverstressError(f"ngspice's listing holds device {name} twice")
        out[name] = tuple(g.lower() for g in m.groups()[1:])
    return out


def check_listing(devices: list[Device], listed: dict, instance: str) -> None:
    """Every device of the flattener under the instance path against ngspice's own listing
    (listing_devices) under the same path: the same devices, each with the same drain, gate,
    source, bulk and model. Any difference is an error naming the first."""
    if not devices:
        raise OverstressError("no device to check")
    prefix = instance.lower() + "."
    mine = {dv.name: (dv.d, dv.g, dv.s, dv.b, dv.model) for dv in devices}
    theirs = {k: v for k, v in listed.items() if k.startswith("n." + prefix)}
    for k in sorted(set(mine) | set(theirs)):
        if k not in theirs:
            raise OverstressError(f"device {k}: in the flattened netlists, not in ngspice's listing")
        if k not in mine:
            raise OverstressError(f"device {k}: in ngspice's listing, not in the flattened netlists")
        if mine[k] != theirs[k]:
            raise OverstressError(f"device {k}: flattened d g s b model {' '.join(mine[k])}, "
                                  f"ngspice lists {' '.join(theirs[k])}")


def nets(devices: list[Device]) -> list[str]:
    """The nets that any device's drain, gate or source touches, ground left out, in first-seen
    order."""
    seen: dict[str, None] = {}
    for dv in devices:
        for n in (dv.d, dv.g, dv.s):
            if n != "0":
                seen.setdefault(n, None)
    return list(seen)


def save_lines(devices: list[Device], per_line: int = 40, exclude=()) -> list[str]:
    """ngspice `save` lines (control block) for every net of nets(devices) not in exclude (nets
    that the deck saves already), per_line a line."""
    ex = {n.lower() for n in exclude}
    ns = [n for n in nets(devices) if n not in ex]
    return ["save " + " ".join(ns[k:k + per_line]) for k in range(0, len(ns), per_line)]


def raw_write_lines(raw_name: str) -> list[str]:
    """Control lines, right after the transient (the transient's plot current), that write every
    saved vector of it as a binary raw file raw_name (read_raw reads it)."""
    return ["set filetype=binary", f"write {raw_name}", "set filetype=ascii"]


@dataclass
class RawWaves:
    """A transient's vectors from a raw file: t (s), and columns by name (v(net), i(source))."""
    names: list[str]
    data: np.ndarray     # (points, variables), column 0 time; a read-only memory map for a file
    path: str = ""

    @property
    def t(self) -> np.ndarray:
        return self.data[:, 0]


def read_raw(path: Path) -> RawWaves:
    """Read ngspice's binary raw file of one real transient plot: its header (No. Variables, No.
    Points, Variables, then Binary:) and the points as float64, point by point. A missing file, a
    header that cannot be read, a complex plot, a first variable that is not time, or fewer bytes
    than the header promises is an error."""
    path = Path(path)
    if not path.is_file():
        raise OverstressError(f"raw file {path} is missing")
    with path.open("rb") as f:
        head = f.read(1 << 20)
    k = head.find(b"Binary:\n")
    if k < 0:
        raise OverstressError(f"raw file {path}: no 'Binary:' line in its header (not a binary "
                              f"raw file, or truncated)")
    text = head[:k].decode("ascii", errors="replace")
    offset = k + len(b"Binary:\n")
    m_v = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    m_p = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    m_f = re.search(r"^Flags:\s*(.*)$", text, re.M)
    if not (m_v and m_p and m_f):
        raise OverstressError(f"raw file {path}: header without No. Variables, No. Points or Flags")
    if "complex" in m_f.group(1).lower():
        raise OverstressError(f"raw file {path}: a complex plot, not a transient")
    nvar, npts = int(m_v.group(1)), int(m_p.group(1))
    body = text.split("Variables:", 2)
    if len(body) < 3:
        raise OverstressError(f"raw file {path}: no Variables: list")
    names = []
    for line in body[2].strip("\n").splitlines():
        f_ = line.split()
        if len(f_) < 3 or not f_[0].isdigit() or int(f_[0]) != len(names):
            raise OverstressError(f"raw file {path}: garbled variable line {line.strip()!r}")
        names.append(f_[1].lower())
    if len(names) != nvar:
        raise OverstressError(f"raw file {path}: {len(names)} variables listed, header says {nvar}")
    if not names or names[0] != "time":
        raise OverstressError(f"raw file {path}: first variable is not time")
    if npts < 2:
        raise OverstressError(f"raw file {path}: {npts} points")
    need = offset + nvar * npts * 8
    size = path.stat().st_size
    if size < need:
        raise OverstressError(f"raw file {path}: {size} bytes, its header promises {need} "
                              f"(truncated)")
    data = np.memmap(path, dtype="<f8", mode="r", offset=offset, shape=(npts, nvar))
    return RawWaves(names=names, data=data, path=str(path))


@dataclass
class Stress:
    """One device's worst pair over the transient."""
    device: str
    model: str
    pair: str          # gs, gd or ds
    v: float           # |V(first) - V(second)|, V
    t: float           # s, the time point where it peaks
    node_a: str        # first node of the pair (g, g, d) and its voltage there
    v_a: float
    node_b: str        # second node (s, d, s) and its voltage there
    v_b: float
    pairs: dict        # {gs: V, gd: V, ds: V}: each pair's own largest


def _columns(waves, dev_nets: list[str], devices: list[Device]) -> dict[str, int]:
    names = [n.lower() for n in waves.names]
    index = {}
    for k, n in enumerate(names):
        m = re.fullmatch(r"v\((.+)\)", n)
        key = m.group(1) if m else n
        index.setdefault(key, k)
    col = {}
    for net in dev_nets:
        if net not in index:
            who = next(dv for dv in devices if net in (dv.d, dv.g, dv.s))
            term = [t for t in "dgs" if getattr(who, t) == net][0]
            raise OverstressError(
                f"device {who.name} ({who.where}): its {dict(d='drain', g='gate', s='source')[term]}"
                f" net {net} is not in the saved waveforms"
                + (f" ({waves.path})" if getattr(waves, "path", "") else ""))
        col[net] = index[net]
    if index.get("time", 0) != 0:
        raise OverstressError("the waveforms' first column is not time")
    return col


def worst(devices: list[Device], waves, chunk: int = 2048, t_from: float | None = None
          ) -> list[Stress]:
    """Each device's largest |Vgs|, |Vgd| and |Vds| over every time point of waves (an object
    with names, data of shape (points, columns), column 0 time: RawWaves, or meas.ngspice's
    Waveforms; voltages as v(net) or net; ground is 0 V), worst device first (ties in the
    devices' order); with t_from, over the time points at or after it only (a detail: the
    figure is over the whole record). A device net missing from waves, a value that is not finite,
    or no time point at or after t_from is an error."""
    if not devices:
        raise OverstressError("no device to measure")
    dev_nets = nets(devices)
    col = _columns(waves, dev_nets, devices)
    data = waves.data
    npts, ncol = data.shape
    if npts < 2:
        raise OverstressError("the waveforms hold fewer than two points")
    zero = ncol                                  # an appended column of 0 V for ground
    ix = {t: np.array([zero if getattr(dv, t) == "0" else col[getattr(dv, t)] for dv in devices])
          for t in "dgs"}
    used = sorted(set(col.values()) | {0})
    nd = len(devices)
    best = {p: np.full(nd, -1.0) for p, _, _ in PAIRS}
    at = {p: np.zeros(nd, dtype=np.int64) for p, _, _ in PAIRS}
    t_prev = -np.inf
    seen = False
    for r0 in range(0, npts, chunk):
        blk = np.asarray(data[r0:r0 + chunk])
        sub = blk[:, used]
        if not np.all(np.isfinite(sub)):
            bad = r0 + int(np.nonzero(~np.all(np.isfinite(sub), axis=1))[0][0])
            raise OverstressError(f"a saved value is not finite at point {bad}")
        tt = blk[:, 0]
        if tt[0] <= t_prev or np.any(np.diff(tt) <= 0):
            raise OverstressError(f"time does not increase near point {r0}")
        t_prev = tt[-1]
        if t_from is not None:
            if tt[-1] < t_from:
                continue
            seen = True
        blk = np.concatenate([blk, np.zeros((blk.shape[0], 1))], axis=1)
        for p, a, b in PAIRS:
            v = np.abs(blk[:, ix[a]] - blk[:, ix[b]])
            if t_from is not None:
                v[tt < t_from] = -1.0
            k = np.argmax(v, axis=0)
            m = v[k, np.arange(nd)]
            up = m > best[p]
            best[p][up] = m[up]
            at[p][up] = r0 + k[up]
    if t_from is not None and not seen:
        raise OverstressError(f"no time point at or after {t_from:g} s")
    out = []
    for i, dv in enumerate(devices):
        vals = {p: float(best[p][i]) for p, _, _ in PAIRS}
        p = max(PAIRS, key=lambda q: (vals[q[0]], -PAIRS.index(q)))   # first pair on a tie
        name, a, b = p
        row = int(at[name][i])
        na, nb = getattr(dv, a), getattr(dv, b)
        va = 0.0 if na == "0" else float(data[row, col[na]])
        vb = 0.0 if nb == "0" else float(data[row, col[nb]])
        out.append(Stress(dv.name, dv.model, name, vals[name], float(data[row, 0]), na, va, nb,
                          vb, vals))
    order = sorted(range(nd), key=lambda i: -out[i].v)      # stable: ties keep the devices' order
    return [out[i] for i in order]


def overstress(sources, instance: str, waves) -> list[Stress]:
    """flatten, then worst: every device under the instance, worst first (the figure is [0].v)."""
    return worst(flatten(sources, instance), waves)


def figure_line(stress: list[Stress]) -> str:
    """`overstress_v = X`: the worst device's largest pair, V (the bench's figure line; signoff
    names it BENCH.overstress_v)."""
    return f"overstress_v = {stress[0].v:.6g}"


def detail_lines(stress: list[Stress], n: int = 5, label: str = "") -> list[str]:
    """`detail:` lines: the worst n devices, each with its pair, instant and both node voltages,
    and how many devices exceed the limit; label (e.g. "after 1 ns") says over what span."""
    over = sum(1 for s in stress if s.v > LIMIT_V)
    tag = f"overstress{' ' + label if label else ''}"
    out = [f"detail: {tag} over {len(stress)} devices: {over} above {LIMIT_V} V; worst "
           f"{min(n, len(stress))}:"]
    for k, s in enumerate(stress[:n], start=1):
        out.append(f"detail: {tag} {k}: {s.device} ({s.model}) |v{s.pair}| {s.v:.4f} V at "
                   f"{s.t * 1e9:.4f} ns: v({s.node_a}) {s.v_a:.4f} V, v({s.node_b}) {s.v_b:.4f} "
                   f"V (gs {s.pairs['gs']:.4f}, gd {s.pairs['gd']:.4f}, ds {s.pairs['ds']:.4f})")
    return out


def write_json(stress: list[Stress], path: Path) -> None:
    """Every device's worst pair, worst first, as JSON (a run's record; not read back by benches)."""
    Path(path).write_text(json.dumps([asdict(s) for s in stress], indent=0))


def listing_deck(deck_text: str) -> str:
    """The deck with its .control block replaced by one that only expands it (`listing e`): what
    check_deck runs."""
    out, skip = [], False
    for line in deck_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".control"):
            skip = True
            continue
        if skip:
            if low.startswith(".endc"):
                skip = False
            continue
        if low == ".end":
            break
        out.append(line)
    return "\n".join(out + [".control", "set num_threads=1", "listing e", "quit", ".endc", ".end",
                            ""])


def check_deck(deck: Path, instance: str, files: list[Path], log: Path) -> int:
    """Flatten the instance of a deck (the deck and files) and hold every device to ngspice's own
    expansion of that deck (listing_deck, run beside it, its output in log). Returns the number of
    devices checked; a difference is an error."""
    import subprocess
    deck = Path(deck)
    chk = deck.with_name(deck.stem + ".listing.sp")
    chk.write_text(listing_deck(deck.read_text()))
    try:
        proc = subprocess.run(["ngspice", "-b", chk.name], cwd=chk.parent, capture_output=True,
                              text=True, timeout=600)
    except FileNotFoundError as exc:
        raise OverstressError("ngspice is not on PATH") from exc
    Path(log).write_text(proc.stdout + "\n" + proc.stderr)
    listed = listing_devices(proc.stdout)
    if not listed:
        raise OverstressError(f"ngspice listed no device (see {log})")
    devices = flatten([*files, deck], instance)
    check_listing(devices, listed, instance)
    return len(devices)


def _main(argv=None) -> int:
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="The overstress measure's flattener against "
                                 "ngspice's own expansion of a deck (`listing e`); ngspice needs "
                                 "SPICE_USERINIT_DIR set to a sign-off run's spice/ folder.")
    ap.add_argument("deck", type=Path, help="the deck that holds the top instance (e.g. a lane "
                    "point's run.sp)")
    ap.add_argument("instance", help="instance path, e.g. xdut")
    ap.add_argument("files", type=Path, nargs="*", help="netlists the deck includes that define "
                    "the subcircuits under the instance")
    ap.add_argument("--log", type=Path, default=None, help="ngspice's output (default beside the "
                    "deck)")
    a = ap.parse_args(argv)
    log = a.log or a.deck.with_name(a.deck.stem + ".listing.log")
    try:
        n = check_deck(a.deck, a.instance, a.files, log)
    except OverstressError as exc:
        print(f"overstress check: FAILED: {exc}", file=sys.stderr)
        return 1
    print(f"overstress check: {n} devices under {a.instance}, each with the drain, gate, source, "
          f"bulk and model that ngspice lists (log {log})")
    return 0


if __name__ == "__main__":
    raise SystemExit(_main())
