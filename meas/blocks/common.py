"""What every block run shares: the corner, the deck's parts, the runner and the record's readers.

Each run is a deck written into the run folder that includes $SIGNOFF_HEADER (corner, models,
parameters) and $SIGNOFF_NETLIST (the leaf cells), and the levels above them that it uses
(ip/spice/tx_driver.sp). Every run is one transient or one DC sweep, its output written by wrdata
on a fixed grid and read by meas.ngspice, which fails on a missing, short or garbled file and on
any fatal line of the log. Sources are those of the lane bench (bench/models/sources.sp, PWL data
behind 100 ohm with 20 ps edges, the channel and the DRAM model). Each block's deck and fit is a
module of its own beside this one (meas/blocks/); meas.characterise runs them in turn.
SI units: seconds, volts, ohms.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import ngspice
from model import timing as lane


STEP = 1e-12            # s, transient step and output grid
UI = lane.UI
N_TAPS = 24             # UI of each fitted edge response; older edges count with their
                        # settled step
N_TAIL = 16             # UI of ones after a fitting pattern
T_START = 2.0e-9        # s, first bit window after power-up (supplies ramp, then settle)
TR_STROBE = 20e-12      # s, strobe source edges, as the lane's strobe
TR_SCLK = 8e-12         # s, edges of the slicers' clocks where the delay line does not drive
                        # them (its output drivers give edges of about 5 ps, 10-90 %, in the lane)
Q_LOAD = 1e-15          # F, lumped load on each slicer output in the read deck, standing for
                        # the demux input it drives (one 1/1-fin TG and inverter gate)
KLU = "klu"             # the block runs' solver (.options klu, in place of ngspice's Sparse
                        # solver) in the preamp, slicer, strobe, write and read runs, not in the
                        # vref sweep, which failed under it at ss ("The offset and delay benches'
                        # cost", section KLU in the block runs). Never in a deck with .noise,
                        # which KLU breaks (meas.noise refuses such a deck)


class CharacterisationError(RuntimeError):
    """A block run gave no usable answer."""


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    run_dir: Path
    root: Path


def subckt_ports(text: str, name: str) -> list[str]:
    """The port list of `.subckt name ...` in a netlist text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+(.*)$", joined, re.M | re.I)
    if not m:
        raise CharacterisationError(f"the netlist holds no subcircuit {name}")
    ports = []
    for tok in m.group(1).split():
        if tok.lower().startswith("params:") or "=" in tok:
            break
        ports.append(tok.lower())
    return ports


def instance(inst: str, cell: str, nets: dict[str, str], text: str) -> str:
    """An instance line of cell with its ports connected by name; an unknown or unconnected port
    is an error (so a port added to a block fails here rather than connecting by position)."""
    ports = subckt_ports(text, cell)
    missing = [p for p in ports if p not in nets]
    extra = [p for p in nets if p not in ports]
    if missing or extra:
        raise CharacterisationError(f"{cell}: ports {ports}; not connected {missing}, "
                                    f"unknown {extra}")
    return f"{inst} " + " ".join(nets[p] for p in ports) + f" {cell}"


def code_bits(code: int) -> list[int]:
    return lane.code_bits(code)


def levels(prefix: str, code: int) -> list[str]:
    return [f"xl_{prefix}{k} {prefix}{k} 0 bench_level level={{vdd*{b}}}"
            for k, b in enumerate(code_bits(code))]


def head(c: Corner, title: str, extra: list[Path]) -> list[str]:
    L = [f"* {title}", f".include {c.header}", f".include {c.netlist}"]
    L += [f".include {p}" for p in extra]
    return L


def tx_driver_file(c: Corner) -> list[Path]:
    p = c.root / "ip/spice/tx_driver.sp"
    if ".subckt tx_driver " in c.netlist.read_text().lower():
        return []
    if not p.is_file():
        raise CharacterisationError(f"missing {p}")
    return [p]


def models(c: Corner) -> list[Path]:
    out = [c.root / "bench/models/sources.sp", c.root / "bench/models/channel.sp",
           c.root / "bench/models/dram.sp"]
    for p in out:
        if not p.is_file():
            raise CharacterisationError(f"missing {p}")
    return out


def supplies(names: list[str]) -> list[str]:
    return [f"V{n} {n} 0 pwl(0 0 {lane.T_RAMP:.3e} {{vdd}})" for n in names]


def control(t_stop: float, waves: list[str], out: str, extra: list[str] | None = None,
            gear: bool = False, t_max: float = STEP, options: str = "") -> list[str]:
    """The deck's .control block: a transient to t_stop at a largest step of t_max from the
    initial conditions (uic), the waves linearized onto the STEP grid and written to out; gear
    for method=gear, options for an .options line of the run's own."""
    L = [".options method=gear"] if gear else []
    L += [f".options {options}"] if options else []
    # only the written vectors are kept (ngspice keeps every node's otherwise)
    L += [".control", "set num_threads=1", "save " + " ".join(lane.saved(w) for w in waves),
          f"tran {STEP:.3e} {t_stop:.6e} 0 {t_max:.3e} uic"]
    L += extra or []
    L += ["rusage all", "linearize " + " ".join(waves), "set wr_singlescale", "set wr_vecnames",
          f"wrdata {out} " + " ".join(waves), "quit", ".endc", ".end", ""]
    return L


def netlist_text(c: Corner) -> str:
    text = c.netlist.read_text()
    for p in tx_driver_file(c):
        text += "\n" + p.read_text()
    return text


def quiet_neighbours(drive_controller: bool) -> list[str]:
    """Both neighbours resting high: the driving end at 40 ohm (controller, writes) or 34 ohm
    (DRAM, reads), the other end terminating at 40 ohm, as in the lane bench between bursts."""
    L = []
    for nb in ("a1", "a2"):
        L += [f"xl_{nb}cd {nb}c_data 0 bench_level level={{vdd}} rs=100",
              f"xl_{nb}dd {nb}d_data 0 bench_level level={{vdd}} rs=100",
              f"xl_{nb}cv {nb}c_drv 0 bench_level level={{vdd*{int(drive_controller)}}} rs=100",
              f"xl_{nb}dv {nb}d_drv 0 bench_level level={{vdd*{int(not drive_controller)}}} rs=100",
              f"x{nb}c c_{nb} {nb}c_data {nb}c_drv vddq_nb 0 pod_end ron=40 rtt=40",
              f"x{nb}d d_{nb} {nb}d_data {nb}d_drv vddq_nb 0 pod_end ron=34 rtt=40"]
    return L


def read_table(path: Path) -> ngspice.Waveforms:
    """A wrdata file of a DC sweep (its first column need not increase): every row as many
    numbers as the header has names, all finite; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise ngspice.SimulationError(f"output file {path} is missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise ngspice.SimulationError(f"output file {path} is empty or truncated")
    names = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        f = line.split()
        if len(f) != len(names):
            raise ngspice.SimulationError(f"{path}:{n}: {len(f)} columns, header has {len(names)}")
        try:
            rows.append([float(x) for x in f])
        except ValueError as exc:
            raise ngspice.SimulationError(f"{path}:{n}: not a number") from exc
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ngspice.SimulationError(f"output file {path} holds a value that is not finite")
    return ngspice.Waveforms(names=names, data=data)


def _channel_param(root: Path, name: str) -> float:
    text = (root / "bench/models/channel.sp").read_text()
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise CharacterisationError(f"bench/models/channel.sp has no .param {name} line")
    return float(m.group(1))


def chan_flight(root: Path) -> float:
    """The channel model's flight time (DQ), from its generated file's .param line."""
    return _channel_param(root, "chan_flight")


def strobe_flight(root: Path) -> float:
    """The strobe's line's flight time, from the channel model's generated file."""
    return _channel_param(root, "strobe_flight")


def record_window(t: np.ndarray, v: np.ndarray, t0: float, n: int) -> np.ndarray:
    k0 = int(round((t0 - t[0]) / STEP))
    if k0 < 0 or k0 + n > t.size or abs(t[k0] - t0) > 0.01 * STEP:
        raise CharacterisationError(f"record [{t[0]:.4g}, {t[-1]:.4g}] s does not hold "
                                    f"{n} points from {t0:.4g} s")
    return np.asarray(v[k0:k0 + n], dtype=float)


def level_before(t: np.ndarray, v: np.ndarray, t_end: float, span: float = 50e-12) -> float:
    sel = (t > t_end - span) & (t <= t_end)
    if not sel.any():
        raise CharacterisationError(f"no samples before {t_end:.4g} s")
    return float(np.mean(v[sel]))


def rising_crossings(t: np.ndarray, v: np.ndarray, level: float, after: float) -> np.ndarray:
    k = np.nonzero((v[:-1] <= level) & (v[1:] > level))[0]
    tc = t[k] + (t[k + 1] - t[k]) * (level - v[k]) / (v[k + 1] - v[k])
    return tc[tc > after]


@dataclass
class RunCost:
    name: str
    cpu_s: float          # CPU seconds (user + system) of the run's ngspice process


def run_block(c: Corner, name: str, text: str, out: str, t_end: float | None
              ) -> tuple[str, ngspice.Waveforms, RunCost]:
    """Write the deck text as run.sp in the corner's char/NAME folder, run it, and read its output
    file out: a transient's on the STEP grid up to t_end, or a DC sweep's table (t_end None).
    Returns the log, the waveforms and the run's CPU time (its ngspice process's own, so that
    block runs side by side in a pool, meas.pool, each count their own)."""
    d = c.run_dir / "char" / name
    d.mkdir(parents=True, exist_ok=True)
    deck = d / "run.sp"
    deck.write_text(text)
    log, cpu = ngspice.run_timed(deck, d / "run.log")
    if t_end is not None:
        wf = ngspice.read_wrdata(d / out, t_end=t_end, step=STEP)
    else:
        wf = read_table(d / out)
    return log, wf, RunCost(name, cpu)
