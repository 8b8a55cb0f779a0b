"""Running ngspice in batch mode and reading what it writes, failing loudly on anything wrong."""
from __future__ import annotations

import os
import re
import signal
import subprocess
import tempfile
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np


# Source/drain junction geometry a fin, by the house style's rule (docs/house-style.md, junction
# geometry): the area of one diffusion is the fin pitch by the diffusion's length between gates
# (27 nm x (54 - 21) nm), its perimeter one fin pitch.
JUNCTION_AREA_M2_PER_FIN = 27e-9 * 33e-9
JUNCTION_PERIMETER_M_PER_FIN = 27e-9


def junction(nfin: int) -> str:
    """The instance parameters of a device of nfin fins with its own source and drain diffusion
    (no diffusion shared with a neighbour), led by a space, to append to a device line."""
    if not isinstance(nfin, int) or nfin < 1:
        raise ValueError(f"junction: nfin must be a positive integer, not {nfin!r}")
    a = f"{nfin * JUNCTION_AREA_M2_PER_FIN:.6g}"
    p = f"{nfin * JUNCTION_PERIMETER_M_PER_FIN:.6g}"
    return f" adej={a} pdej={p} asej={a} psej={p}"


class SimulationError(RuntimeError):
    """ngspice failed, aborted, or left a missing or garbled output."""


# Lines of ngspice's log that void a run (case-insensitive). A "singular matrix" warning while the
# operating point is sought is not among them: ngspice goes on to gmin and source stepping, then to a
# transient operating point, and a run whose operating point is never found stops with an error
# or stops short of its end time, which read_wrdata catches.
FATAL_PATTERNS = [
    re.compile(r"^\s*error\b", re.I),
    re.compile(r"\berror:", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"transient op failed", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (subckt|model|device)", re.I),
    re.compile(r"no such vector", re.I),
    re.compile(r"\bfatal\b", re.I),
]

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def check_log(text: str) -> None:
    """Raise SimulationError naming the first line of the log that voids the run."""
    for line in text.splitlines():
        for pat in FATAL_PATTERNS:
            if pat.search(line):
                raise SimulationError(f"ngspice log: {line.strip()}")


def run_timed(deck: Path, log: Path, timeout_s: float = 3600.0) -> tuple[str, float]:
    """Run `ngspice -b deck` in the deck's folder, write its output to log, check it; return it
    and the CPU seconds (user + system) of that ngspice process alone. The child is reaped here
    by os.wait4, which gives its own resource use, so the figure holds while other threads run
    simulations of their own (meas.pool); the kernel still adds it to this process's
    RUSAGE_CHILDREN (cpu_seconds). Past timeout_s the process is killed and the run fails."""
    deck = Path(deck)
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        try:
            proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                    stderr=err)
        except FileNotFoundError as exc:
            raise SimulationError("ngspice is not on PATH") from exc
        lock = threading.Lock()
        state = {"done": False, "killed": False}

        def kill() -> None:
            with lock:
                if not state["done"]:          # not reaped yet: the pid is still this child's
                    os.kill(proc.pid, signal.SIGKILL)
                    state["killed"] = True
        timer = threading.Timer(timeout_s, kill)
        timer.daemon = True
        timer.start()
        try:
            os.waitid(os.P_PID, proc.pid, os.WEXITED | os.WNOWAIT)   # ended, not reaped
            with lock:
                state["done"] = True
        finally:
            timer.cancel()
            _, status, ru = os.wait4(proc.pid, 0)                    # reaped: its own rusage
            proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text = (out.read().decode(errors="replace") + "\n" + err.read().decode(errors="replace"))
    Path(log).write_text(text)
    if state["killed"]:
        raise SimulationError(f"ngspice ran past {timeout_s} s")
    check_log(text)
    if proc.returncode != 0:
        raise SimulationError(f"ngspice exited with code {proc.returncode} (see {log})")
    return text, ru.ru_utime + ru.ru_stime


def run(deck: Path, log: Path, timeout_s: float = 3600.0) -> str:
    """Run `ngspice -b deck` in the deck's folder, write its output to log, check it, return it
    (run_timed without the CPU figure)."""
    return run_timed(deck, log, timeout_s)[0]


def parse_values(text: str, names: list[str]) -> dict[str, float]:
    """The last `name = number` line of each name in ngspice's output; a missing or garbled one
    is an error."""
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not hits:
            raise SimulationError(f"ngspice printed no value for {name}")
        raw = hits[-1].rstrip(",")
        if not re.fullmatch(_NUMBER, raw):
            raise SimulationError(f"ngspice printed a garbled value for {name}: {raw!r}")
        out[name] = float(raw)
    return out


@dataclass
class Waveforms:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    names: list[str]
    data: np.ndarray   # shape (points, columns); column 0 is time

    @property
    def t(self) -> np.ndarray:
        return self.data[:, 0]

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        for k, n in enumerate(self.names):
            if n.lower() == key:
                return self.data[:, k]
        raise SimulationError(f"waveform file holds no vector {name} (has {', '.join(self.names)})")


def read_wrdata(path: Path, t_end: float | None = None, step: float | None = None) -> Waveforms:
    """Read a wrdata file (one time column, wr_vecnames header). Fail when the file is missing,
    empty, ragged or not numeric, holds a value that is not finite, its time does not increase,
    or (when given) it stops before t_end or its step is not the fixed step."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"waveform file {path} is empty or truncated")
    names = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise SimulationError(f"{path}:{n}: {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise SimulationError(f"{path}:{n}: not a number: {line.strip()[:60]}") from exc
    data = np.array(rows)
    if data.shape[0] < 2:
        raise SimulationError(f"waveform file {path} holds fewer than two points")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"waveform file {path} holds a value that is not finite")
    t = data[:, 0]
    dt = np.diff(t)
    if np.any(dt <= 0):
        raise SimulationError(f"waveform file {path}: time does not increase")
    if step is not None and (abs(dt.max() - step) > 0.01 * step or abs(dt.min() - step) > 0.01 * step):
        raise SimulationError(f"waveform file {path}: step is not the fixed {step:g} s")
    if t_end is not None and t[-1] < t_end * (1 - 1e-6) - (step or 0.0):
        raise SimulationError(f"transient stopped at {t[-1]:.4g} s, before its end {t_end:.4g} s")
    return Waveforms(names=names, data=data)


def cpu_seconds() -> float:
    """CPU seconds of this process and of every child it has waited for (ngspice, Icarus): the
    cost of a command bench's point, printed by the benches as a detail."""
    import resource
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime
