"""The pool of block runs (meas.pool): results in the order given whatever the order the jobs end,
a failed job named (the first failed in the order given), the worker count fixed, and the CPU of
the children counted by meas.ngspice.cpu_seconds (threads do, a process pool does not)."""
import concurrent.futures as cf
import multiprocessing
import os
import resource
import subprocess
import sys
import threading

import pytest

from meas import ngspice
from meas import pool as run_pool

WAIT_S = 20.0      # every wait below is bounded


def _children_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def test_results_come_in_the_order_given_not_the_order_jobs_end():
    # job k waits for job k+1 to end: the last submitted ends first, the first last
    ev = [threading.Event() for _ in range(4)]
    ended = []

    def job(k):
        if k < 3:
            assert ev[k + 1].wait(WAIT_S)
        ended.append(k)
        ev[k].set()
        return 10 * k + 1

    with run_pool.Pool() as p:
        jobs = [p.submit(f"j{k}", job, k) for k in range(4)]
        assert p.gather(jobs) == [1, 11, 21, 31]
        assert p.gather(list(reversed(jobs))) == [31, 21, 11, 1]
    assert ended == [3, 2, 1, 0]


def test_run_all_gives_the_same_values_as_one_by_one():
    calls = [(f"c{k}", pow, (k, 3)) for k in range(9)]
    assert run_pool.run_all(calls) == run_pool.run_all(calls, workers=1) == [k ** 3 for k in range(9)]


def test_a_failed_job_fails_with_its_name_and_cause():
    def bad():
        raise ngspice.SimulationError("ngspice log: Error: unknown subckt")

    with run_pool.Pool() as p:
        ok, j = p.submit("fine", lambda: 1), p.submit("burst_s2", bad)
        with pytest.raises(run_pool.JobError, match=r"^burst_s2: ngspice log: Error") as e:
            p.gather([ok, j])
        assert e.value.name == "burst_s2"
        assert isinstance(e.value.cause, ngspice.SimulationError)
        with pytest.raises(run_pool.JobError, match="burst_s2"):
            p.result(j)
        assert p.result(ok) == 1


def test_gather_raises_the_first_failed_in_the_order_given_not_the_first_to_end():
    late = threading.Event()

    def fail_late():
        assert late.wait(WAIT_S)
        raise ValueError("late")

    def fail_first():
        late.set()
        raise ValueError("first")

    for order in ("ab", "ba"):
        late.clear()
        with run_pool.Pool() as p:
            a, b = p.submit("a", fail_late), p.submit("b", fail_first)
            jobs = [a, b] if order == "ab" else [b, a]
            with pytest.raises(run_pool.JobError) as e:
                p.gather(jobs)
            assert e.value.name == order[0]


def test_the_worker_count_is_fixed_and_does_not_follow_the_machine(monkeypatch):
    assert run_pool.WORKERS == 4
    for cores in (1, 64):
        monkeypatch.setattr(os, "cpu_count", lambda: cores)
        with run_pool.Pool() as p:
            assert p.workers == 4
    for bad in (0, -1, 2.5, True, "4", None):
        with pytest.raises(ValueError):
            run_pool.Pool(bad)


@pytest.mark.parametrize("workers", [1, 4])
def test_never_more_jobs_at_once_than_workers(workers):
    # with 4 workers four jobs meet at a barrier (so 4 ran at once); 8 jobs never make 5
    barrier = threading.Barrier(workers, timeout=WAIT_S)
    with run_pool.Pool(workers) as p:
        assert p.gather([p.submit(f"j{k}", barrier.wait) for k in range(8)]) is not None
        assert p.peak == workers


def test_a_job_name_is_unique_and_given():
    with run_pool.Pool() as p:
        p.submit("write", int)
        with pytest.raises(ValueError, match="already"):
            p.submit("write", int)
        with pytest.raises(ValueError):
            p.submit("", int)


BURN = ("import time\nx = 0\nfor i in range({n}): x += i * i\n"
        "print(time.process_time())")


def _burn(n=3_000_000) -> float:
    """A child process that burns CPU by a count; its own CPU seconds as it reports them."""
    out = subprocess.run([sys.executable, "-c", BURN.format(n=n)], capture_output=True, text=True,
                         check=True, timeout=120)
    return float(out.stdout.split()[-1])


def test_a_thread_pool_counts_every_childs_cpu():
    c0 = _children_cpu()
    own = run_pool.run_all([(f"b{k}", _burn, ()) for k in range(4)])
    assert sum(own) > 0.05
    assert _children_cpu() - c0 >= 0.95 * sum(own)


def test_a_process_pool_misses_its_workers_childrens_cpu():
    # the workers reap the children: their CPU reaches this process only when a worker ends (not
    # while the pool is alive), and a fork server's workers are not this process's children at all
    c0 = _children_cpu()
    with cf.ProcessPoolExecutor(4, mp_context=multiprocessing.get_context("fork")) as ex:
        own = list(ex.map(_burn, [3_000_000] * 4))
        alive = _children_cpu() - c0
    assert alive < 0.2 * sum(own)
    assert _children_cpu() - c0 >= 0.95 * sum(own)        # counted once the workers were reaped
    c1 = _children_cpu()
    with cf.ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("forkserver")) as ex:
        own = list(ex.map(_burn, [3_000_000] * 2))
    assert _children_cpu() - c1 < 0.2 * sum(own)


RC_DECK = """rc
V1 a 0 pwl(0 0 99.5p 0 100.5p 1)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 1p {t_stop} 0 1p
rusage all
quit
.endc
.end
"""


def test_run_timed_gives_each_runs_own_cpu_side_by_side(tmp_path):
    decks = []
    for k in range(3):
        d = tmp_path / f"r{k}"
        d.mkdir()
        (d / "rc.sp").write_text(RC_DECK.format(t_stop="20n"))
        decks.append(d / "rc.sp")
    c0 = _children_cpu()
    res = run_pool.run_all([(f"r{k}", ngspice.run_timed, (dk, dk.parent / "rc.log"))
                            for k, dk in enumerate(decks)])
    total = _children_cpu() - c0
    cpus = [c for _, c in res]
    assert all(c > 0 for c in cpus)
    # each figure is one process's own: they add up to what the kernel counted for the children
    assert sum(cpus) == pytest.approx(total, rel=0.02, abs=0.02)
    assert all((dk.parent / "rc.log").is_file() for dk in decks)


def test_run_timed_kills_a_run_past_its_time_and_fails(tmp_path):
    deck = tmp_path / "long.sp"
    deck.write_text(RC_DECK.format(t_stop="100u"))
    with pytest.raises(ngspice.SimulationError, match="ran past 0.5 s"):
        ngspice.run_timed(deck, tmp_path / "long.log", timeout_s=0.5)


def test_run_timed_fails_on_a_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.format(t_stop="1n"))
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run_timed(deck, tmp_path / "rc.log")
