"""A bench's independent simulations side by side: a pool of a fixed number of worker threads.

Each job is a call (a block run, a deck of a bench) that runs its simulation as a child process
(ngspice on one thread, `set num_threads=1` in every deck; Icarus through cocotb) in a run folder of
its own. The pool runs at most WORKERS jobs at once, in the order they were submitted; the bench
takes each result by its job (Pool.result, Pool.gather), so the order in which jobs end never
reaches a figure or a file: the bench does what follows a run (its fit, its figures, its printed
lines) in the order of the one-by-one bench.

The count is a constant, not chosen from the time, the machine's load or its core count; a
sign-off run on 8 cores runs several benches at once, so a bench's pool of 4 shares the machine
with them. WORKERS = 1 runs one job after another (the one-by-one order).

Threads, not processes, and why: every job waits for its own child process in this process
(meas.ngspice.run_timed reaps ngspice with os.wait4; subprocess reaps Icarus), so the kernel adds
each child's CPU time to this process's RUSAGE_CHILDREN as the child is reaped, and
meas.ngspice.cpu_seconds() (a point's cpu_s_point) still counts every simulation. A process pool
would not: its workers reap the simulators, and their CPU reaches this process only when a worker
itself ends and is reaped (a worker kept alive across jobs is not), and a worker started by a fork
server is not this process's child at all (tests/test_pool.py shows both). The jobs' own Python
work (fits, file reads) shares one interpreter; it is a small part of a block run's cost.

A failure: Pool.result and Pool.gather raise JobError naming the job, with the job's own error as
its cause; gather waits for every job it is given and raises for the first failed one in the
order given (not the first to end), so that the same inputs give the same error. Leaving the pool
(its `with` block) cancels the jobs not started and waits for those running.
"""
from __future__ import annotations

import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from typing import Any, Callable

WORKERS = 4   # jobs at once: a fixed count (a pool of 4 takes 4 of the machine's cores)


class JobError(RuntimeError):
    """A job of the pool failed: name is the job's, cause the error it raised."""

    def __init__(self, name: str, cause: BaseException):
        self.name = name
        self.cause = cause
        super().__init__(f"{name}: {cause}")


@dataclass
class Job:
    name: str
    future: Future


class Pool:
    """A pool of `workers` threads (WORKERS unless a caller fixes another count, a positive int)."""

    def __init__(self, workers: int = WORKERS):
        if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
            raise ValueError(f"a pool's worker count is a positive integer, not {workers!r}")
        self.workers = workers
        self._ex = ThreadPoolExecutor(max_workers=workers, thread_name_prefix="sim")
        self._names: set[str] = set()
        self._lock = threading.Lock()
        self._running = 0
        self.peak = 0          # the most jobs that ran at once (for the tests)

    def __enter__(self) -> "Pool":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def close(self) -> None:
        """Cancel the jobs not started and wait for those running."""
        self._ex.shutdown(wait=True, cancel_futures=True)

    def _call(self, fn: Callable, args: tuple, kwargs: dict) -> Any:
        with self._lock:
            self._running += 1
            self.peak = max(self.peak, self._running)
        try:
            return fn(*args, **kwargs)
        finally:
            with self._lock:
                self._running -= 1

    def submit(self, name: str, fn: Callable, *args, **kwargs) -> Job:
        """Queue fn(*args, **kwargs) as the job `name` (unique in the pool)."""
        if not isinstance(name, str) or not name:
            raise ValueError(f"a job needs a name, not {name!r}")
        if name in self._names:
            raise ValueError(f"a job named {name!r} is already in the pool")
        self._names.add(name)
        return Job(name, self._ex.submit(self._call, fn, args, kwargs))

    @staticmethod
    def result(job: Job) -> Any:
        """The job's value once it has ended; JobError naming it when it failed."""
        try:
            return job.future.result()
        except Exception as exc:        # the job's own error, named
            raise JobError(job.name, exc) from exc

    def gather(self, jobs: list[Job]) -> list[Any]:
        """The values of jobs in the order given, once all have ended; JobError for the first
        failed one in that order."""
        for j in jobs:
            try:
                j.future.result()
            except Exception:
                pass
        return [self.result(j) for j in jobs]


def run_all(named: list[tuple[str, Callable, tuple]], workers: int = WORKERS) -> list[Any]:
    """Run the (name, fn, args) calls in a pool, their values in the order given."""
    with Pool(workers) as p:
        return p.gather([p.submit(n, fn, *args) for n, fn, args in named])
