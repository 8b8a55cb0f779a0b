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


# What `rusage all` prints (tests/cases/rusage/*.log are real logs, ngspice-45): "Total iterations =
# N" counts the Newton iterations of every analysis of the circuit since it was loaded (an op, a
# dc sweep, each transient, its resumptions and each `run` add up), and a new circuit (after a
# `reset`) starts again from 0 after its own "Circuit: TITLE" line. Each analysis, and each
# `resume`, begins with "Doing analysis at TEMP". `rusage totiter` prints the iteration line alone.
_ITER_LINE = re.compile(r"^\s*Total iterations\s*=\s*(.*?)\s*$", re.M)
_CIRCUIT_LINE = re.compile(r"^Circuit: ", re.M)
_ANALYSIS_LINE = re.compile(r"^Doing analysis at TEMP", re.M)


def newton_iterations(text: str) -> int:
    """The Newton iterations of a whole ngspice run from its log: for each circuit (from one
    "Circuit:" line to the next) the last `Total iterations` that `rusage all` printed, summed.
    An error (SimulationError): no iteration line at all, a garbled one, a count that falls within
    one circuit, and an analysis after a circuit's last iteration line (its count would be short:
    the deck prints no `rusage all` after its last analysis or before a `reset`)."""
    starts = [m.start() for m in _CIRCUIT_LINE.finditer(text)]
    if not starts:
        starts = [0]
    bounds = list(zip(starts, starts[1:] + [len(text)]))
    if _ITER_LINE.search(text[:bounds[0][0]]) or _ANALYSIS_LINE.search(text[:bounds[0][0]]):
        raise SimulationError("ngspice log: an analysis or an iteration count before the first "
                              "'Circuit:' line")
    total = 0
    seen = False
    for k, (a, b) in enumerate(bounds, start=1):
        seg = text[a:b]
        hits = list(_ITER_LINE.finditer(seg))
        last_analysis = max((m.start() for m in _ANALYSIS_LINE.finditer(seg)), default=-1)
        if not hits:
            if last_analysis >= 0:
                raise SimulationError(f"ngspice log: circuit {k} ran an analysis and printed no "
                                      f"'Total iterations' line (the deck needs `rusage all` after "
                                      f"its last analysis)")
            continue
        if last_analysis > hits[-1].start():
            raise SimulationError(f"ngspice log: circuit {k} ran an analysis after its last "
                                  f"'Total iterations' line (the deck needs `rusage all` after "
                                  f"its last analysis)")
        prev = 0
        for m in hits:
            raw = m.group(1)
            if not re.fullmatch(r"\d+", raw):
                raise SimulationError(f"ngspice log: garbled iteration count {raw!r}")
            n = int(raw)
            if n < prev:
                raise SimulationError(f"ngspice log: the iteration count of circuit {k} falls "
                                      f"from {prev} to {n}")
            prev = n
        total += prev
        seen = True
    if not seen:
        raise SimulationError("ngspice log: no 'Total iterations' line (the deck prints no "
                              "`rusage all`)")
    return total


@dataclass(frozen=True)
class RunCost:
    """One ngspice run's cost: its Newton iterations, its deck's transistor count and its
    process's own CPU seconds (user + system, os.wait4)."""
    iterations: int
    devices: int
    cpu_s: float

    @property
    def device_iterations(self) -> int:
        return self.iterations * self.devices


@dataclass(frozen=True)
class Totals:
    """What this process's ngspice runs cost so far (every run that run_timed reaped)."""
    runs: int                 # ngspice processes reaped
    failed: int               # of them, runs that failed (their CPU counted, no iterations)
    iterations: int
    device_iterations: int
    cpu_s: float              # the ngspice processes' own CPU seconds


class _Tally:
    def __init__(self) -> None:
        self._lock = threading.Lock()
        self.reset()

    def reset(self) -> None:
        self.runs = self.failed = self.iterations = self.device_iterations = 0
        self.cpu_s = 0.0

    def add(self, cpu_s: float, cost: "RunCost | None") -> None:
        with self._lock:
            self.runs += 1
            self.cpu_s += cpu_s
            if cost is None:
                self.failed += 1
            else:
                self.iterations += cost.iterations
                self.device_iterations += cost.device_iterations

    def snapshot(self) -> Totals:
        with self._lock:
            return Totals(self.runs, self.failed, self.iterations, self.device_iterations,
                          self.cpu_s)


_TALLY = _Tally()


def totals() -> Totals:
    """The totals of every ngspice run of this process so far (thread-safe: meas.pool runs
    simulations in threads)."""
    return _TALLY.snapshot()


def run_costed(deck: Path, log: Path, timeout_s: float = 3600.0) -> tuple[str, RunCost]:
    """Run `ngspice -b deck` in the deck's folder, write its output to log, check it; return it
    and its cost: the Newton iterations of its log (newton_iterations), the deck's transistor
    count (meas.devcount, the deck and every file it includes as ngspice reads them), and the CPU
    seconds (user + system) of that ngspice process alone. The child is reaped here by os.wait4,
    which gives its own resource use, so the figure holds while other threads run simulations of
    their own (meas.pool); the kernel still adds it to this process's RUSAGE_CHILDREN
    (cpu_seconds). Every reaped run adds to this process's totals (totals()): a failed run its
    CPU, a good one its iterations too. Past timeout_s the process is killed and the run fails;
    a log without an iteration line, or a deck whose devices cannot be counted, fails the run."""
    from meas import devcount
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
    cpu = ru.ru_utime + ru.ru_stime
    cost = None
    try:
        Path(log).write_text(text)
        if state["killed"]:
            raise SimulationError(f"ngspice ran past {timeout_s} s")
        check_log(text)
        if proc.returncode != 0:
            raise SimulationError(f"ngspice exited with code {proc.returncode} (see {log})")
        iterations = newton_iterations(text)
        try:
            devices = devcount.count_deck(deck)
        except devcount.DeviceCountError as exc:
            raise SimulationError(f"the transistor count of {deck.name}: {exc}") from exc
        cost = RunCost(iterations, devices, cpu)
    finally:
        _TALLY.add(cpu, cost)
    return text, cost


def run_timed(deck: Path, log: Path, timeout_s: float = 3600.0) -> tuple[str, float]:
    """run_costed's log and the CPU seconds of that ngspice process alone."""
    text, cost = run_costed(deck, log, timeout_s)
    return text, cost.cpu_s


def run(deck: Path, log: Path, timeout_s: float = 3600.0) -> str:
    """Run `ngspice -b deck` in the deck's folder, write its output to log, check it, return it
    (run_costed without the cost, which still adds to totals())."""
    return run_costed(deck, log, timeout_s)[0]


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


def wall_seconds() -> float:
    """Wall seconds since this process started (Linux: its start time in /proc/self/stat against
    the system's uptime, 10 ms ticks). A /proc that cannot be read is an error."""
    try:
        stat = Path("/proc/self/stat").read_text()
        uptime = float(Path("/proc/uptime").read_text().split()[0])
        start_ticks = int(stat[stat.rindex(")") + 2:].split()[19])   # field 22, starttime
    except (OSError, ValueError, IndexError) as exc:
        raise RuntimeError(f"cannot read this process's start time from /proc: {exc}") from exc
    return max(0.0, uptime - start_ticks / os.sysconf("SC_CLK_TCK"))


def point_cost_lines(what: str = "this command and every simulation it ran",
                     cpu_s: float | None = None) -> str:
    """The `detail:` lines of a command bench's cost, one string (docs/cost-count.md):
      detail: cpu_s_point X          CPU of this process and every child it reaped (cpu_seconds;
                                     cpu_s when the bench took that figure itself), `what` in
                                     brackets;
      detail: dev_iter_point N       Newton iterations times each run's transistor count, summed
                                     over every ngspice run of this process (0, said plainly,
                                     when it ran none);
      detail: ngspice_cpu_s_point X  the ngspice processes' own CPU (os.wait4);
      detail: outside_cpu_s_point X  cpu_s_point less ngspice's: this command's Python and any
                                     other tool (Icarus, the flow);
      detail: wall_s_point X         wall seconds since this process started."""
    cpu = cpu_seconds() if cpu_s is None else float(cpu_s)
    t = totals()
    wall = wall_seconds()
    lines = [f"detail: cpu_s_point {cpu:.1f} ({what})"]
    if t.runs == 0:
        lines.append("detail: dev_iter_point 0 (this command ran no ngspice)")
    else:
        short = (f"; {t.failed} failed runs, whose iterations are not counted" if t.failed
                 else "")
        lines.append(f"detail: dev_iter_point {t.device_iterations} ({t.runs} ngspice runs, "
                     f"{t.iterations} Newton iterations, each run's times its deck's transistor "
                     f"count{short})")
    lines.append(f"detail: ngspice_cpu_s_point {t.cpu_s:.1f} (the {t.runs} ngspice processes' "
                 f"own CPU, os.wait4)")
    lines.append(f"detail: outside_cpu_s_point {cpu - t.cpu_s:.1f} (cpu_s_point less ngspice's: "
                 f"this command's own Python and any other tool it ran)")
    lines.append(f"detail: wall_s_point {wall:.1f} (since this command's process started)")
    return "\n".join(lines)
