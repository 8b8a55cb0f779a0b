"""Block characterisation for the lane model: short ngspice runs at one corner, parsed strictly.

Each block's deck and fit is a module of meas/blocks/ (its docstring says what the run drives and
what it reads); characterise() runs them at one corner and gathers their parameters into
model.params.LaneParams: vref, preamp, slicer, strobe, write, read (which fits the preamp's filter
on the preamp run's static curve, at the Vref DAC's level of VREF_CODE_READ) and xtalk (on the
slice's ends that the read and write runs' settled levels give).

The runs go side by side in a pool of meas.pool.WORKERS threads, each ngspice run on one thread in
its own folder (char/NAME), and what depends on a run waits for it:
  - vref, preamp, slicer, strobe need nothing but the corner (start(): the bring-up submits them
    beside the ZQ decks, before the ZQ codes are known);
  - write needs the codes pu, pd; read (its fitting part: deck and edge fit) the codes, the Vref
    DAC's level at VREF_CODE_READ and, for its preamp filter fit, the preamp run's static curve;
    read_kick the codes and that level (finish());
  - xtalk needs the read and write runs' fitted edges.
Each result is taken by its run, never in the order the runs end, so the parameters, the files
and the list of costs (in the order vref, preamp, slicer, strobe, write, read, read_kick, xtalk)
are those of the runs one after the other.
"""
from __future__ import annotations

from dataclasses import dataclass

from meas import pool as run_pool
from meas.blocks import preamp, read, slicer, strobe, vref, write, xtalk
# Corner, CharacterisationError and RunCost: the interface of characterise(), for its callers
from meas.blocks.common import (UI, CharacterisationError, Corner, RunCost,  # noqa: F401
                                chan_flight, strobe_flight)
from model.params import LaneParams

VREF_CODE_READ = 24   # the Vref code whose measured level the read run uses (mid read swing)


@dataclass
class Started:
    """The runs that need nothing but the corner, as submitted to a pool (start())."""
    strobe: run_pool.Job
    vref: run_pool.Job
    slicer: run_pool.Job
    preamp: run_pool.Job


def start(p: run_pool.Pool, c: Corner) -> Started:
    """Submit the runs that need no code to the pool p: the strobe run first (the longest)."""
    return Started(strobe=p.submit("strobe", strobe.measure, c),
                   vref=p.submit("vref", vref.measure, c),
                   slicer=p.submit("slicer", slicer.measure, c),
                   preamp=p.submit("preamp", preamp.measure, c))


def finish(p: run_pool.Pool, c: Corner, started: Started, pu: int, pd: int, tpu: int
           ) -> tuple[LaneParams, list[RunCost]]:
    """The rest of the block runs at the codes pu, pd and termination tpu, in the pool p beside
    those of start(); the parameters and each run's CPU time in the one-by-one order. A failed
    run raises meas.pool.JobError naming it (the first failed in that order)."""
    v_ref, cost_vref = p.result(started.vref)
    pp, cost_preamp = p.result(started.preamp)
    level = float(v_ref[VREF_CODE_READ])
    j_write = p.submit("write", write.measure, c, pu, pd)
    j_read = p.submit("read", read.measure_fit, c, tpu, pu, pd, pp, level)
    j_kick = p.submit("read_kick", read.measure_kick, c, tpu, pu, pd, level)
    try:
        (wr, cost_write), (rd, pp, cost_read) = p.gather([j_write, j_read])
    except run_pool.JobError:
        # the error the one-by-one order would meet first: slicer and strobe come before write
        p.gather([started.slicer, started.strobe, j_write, j_read])
        raise
    j_xtalk = p.submit("xtalk", xtalk.measure, c, rd, wr)
    (sl, cost_slicer), (st, cost_strobe), (kick, cost_kick), (xt, cost_xtalk) = p.gather(
        [started.slicer, started.strobe, j_kick, j_xtalk])
    costs = [cost_vref, cost_preamp, cost_slicer, cost_strobe, cost_write, cost_read, cost_kick,
             cost_xtalk]
    params = LaneParams(
        corner=c.name, vdd=c.vdd, ui=UI, chan_flight=chan_flight(c.root),
        strobe_flight=strobe_flight(c.root), pu=pu, pd=pd, tpu=tpu,
        write=wr, read=rd, preamp=pp, kick=kick, strobe=st, v_ref=v_ref, slicer=sl, xtalk=xt)
    return params, costs


def characterise(c: Corner, pu: int, pd: int, tpu: int,
                 workers: int = run_pool.WORKERS) -> tuple[LaneParams, list[RunCost]]:
    """Every block run at the corner c, with the driver's codes pu, pd and termination tpu, in a
    pool of its own; the parameters and each run's CPU time, in the one-by-one order."""
    with run_pool.Pool(workers) as p:
        return finish(p, c, start(p, c), pu, pd, tpu)
