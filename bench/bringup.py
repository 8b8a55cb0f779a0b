"""Bring-up of the slice at one corner, on the model: what the `model` and `lane` benches share.

Steps, each from the corner's own $SIGNOFF_HEADER and $SIGNOFF_NETLIST (no result is shared with
another bench or kept between runs):
  1. ZQ model: the replica's resistance at every code and the comparator's trip point, from their
     transistor decks (meas.zq_char.characterise_zq).
  2. ZQ codes: the ZQ state machine (ip/rtl/zq_cal.sv) in Icarus around that model
     (bench.zq_fsm.run_fsm); the termination code is the pull-up code (the same legs terminate).
  3. Lane model: every block of the data path measured at those codes (meas.characterise), the
     model built from them (model.lane_model.LaneModel).
  4. Training: the whole logic (ip/rtl/dq_logic_top.sv) in Icarus around both models
     (bench.logic.train.train): ZQ again, read alignment, read centring over Vref and strobe delay,
     re-alignment and the check. The read centring is given the strobe delay line's codes per UI
     measured in step 3 (codes_per_ui_q4: the line's delay at every code on the transistors at
     this corner), as firmware would write it into the CENTRE register. Its ZQ codes must equal those of step 2, on which the model was
     measured; a flagged failure of any step ends the bench.
Steps 1 and 3 run side by side in a pool of meas.pool.WORKERS threads (each ngspice run on one
thread, in its own folder): the ZQ decks (one job, their three decks one after the other) beside the
block runs that need no code (the strobe, Vref, slicer and preamp runs); step 2 when the ZQ decks
have ended; then the runs that need the codes (write, read, read_kick) and, after write and read,
xtalk (meas.characterise). Each result is taken by its run, in the one-by-one order, so every
figure and file is that of the runs one after the other; a failed run fails the bring-up, naming
the run. The model point at tt (`signoff sim signoff/dataslice.toml model --corner tt -j 1 --out
build/sim-model`): the block runs took 700 s of wall time at commit 4d26dfe (one after another)
and 457 s at commit e867c61 (the pool, on 8 cores shared with other work), the point 884 s and
630 s, every figure the same (docs/cost-pool.md).
Raises BringUpError (with the step) when a simulation fails or training flags a failure.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, asdict
from pathlib import Path

from bench.logic.train import CodesPerUiError, Trained, TrainError, codes_per_ui_q4, train
from bench.zq_fsm import FsmError, FsmResult, run_fsm
from meas import characterise, ngspice, zq_char
from meas import pool as run_pool
from model.lane_model import LaneModel
from model.params import LaneParams
from model.zq import ZqModel

WIDTH = 16   # the product's word width (the logic's loop bench runs at 8)


class BringUpError(RuntimeError):
    """A step of the bring-up could not run or ended in a flagged failure."""


@dataclass
class BringUp:
    zq: ZqModel
    fsm: FsmResult
    params: LaneParams
    model: LaneModel
    trained: Trained
    cpu_s: dict            # CPU seconds (user + system) of each block run's ngspice process


def bring_up(c: characterise.Corner, wake: bool = False) -> BringUp:
    """Steps 1 to 4 of the module's docstring at the corner c; writes bringup.json in its folder.
    With wake, step 4's simulation then starts the logic again warm (a wake from idle,
    bench.logic.train.train), recorded in trained.wake."""
    rtl = c.root / "ip/rtl/zq_cal.sv"
    with run_pool.Pool() as p:
        # the ZQ decks (one job: its three decks one after the other, in run_dir/zq) beside the
        # block runs that need no code (meas.characterise.start)
        j_zq = p.submit("zq", zq_char.characterise, c.header, c.netlist, c.run_dir / "zq", c.vdd,
                        root=c.root)
        started = characterise.start(p, c)
        try:
            zc = p.result(j_zq)
        except run_pool.JobError as exc:
            if isinstance(exc.cause, (ngspice.SimulationError, ValueError)):
                raise BringUpError(f"ZQ characterisation: {exc.cause}") from exc
            raise
        try:
            fsm = p.result(p.submit("zq_fsm", run_fsm, zc.model, c.run_dir / "zq_fsm", rtl))
        except run_pool.JobError as exc:
            if isinstance(exc.cause, FsmError):
                raise BringUpError(f"ZQ state machine: {exc.cause}") from exc
            raise
        if fsm.fail:
            raise BringUpError(f"ZQ state machine flagged a failure (why {fsm.fail_why})")
        pu, pd = fsm.pu, fsm.pd
        try:
            params, costs = characterise.finish(p, c, started, pu, pd, pu)
        except run_pool.JobError as exc:
            if isinstance(exc.cause, (ngspice.SimulationError, characterise.CharacterisationError,
                                      ValueError)):
                raise BringUpError(f"block characterisation: {exc}") from exc
            raise
    params.source = (f"block runs of the corner {c.name} in {c.run_dir.name}, at the ZQ codes "
                     f"pu {pu}, pd {pd}, tpu {pu} of the ZQ state machine")
    (c.run_dir / "model_params.json").write_text(json.dumps(params.to_json()))
    model = LaneModel(params)
    try:
        cpui = codes_per_ui_q4(params)
    except CodesPerUiError as exc:
        raise BringUpError(f"codes per UI: {exc}") from exc
    try:
        tr = train(zc.model, model, c.run_dir / "train", width=WIDTH, wake=wake,
                   codes_per_ui_q4=cpui)
    except TrainError as exc:
        raise BringUpError(f"training: {exc}") from exc
    if tr.zq_fail or tr.read_fail or tr.fail_step:
        raise BringUpError(f"training flagged a failure at the step {tr.fail_step!r} (ZQ why "
                           f"{tr.zq_fail_why})")
    if (tr.pu, tr.pd, tr.tpu) != (pu, pd, pu):
        raise BringUpError(f"training's ZQ codes {tr.pu}/{tr.pd}/{tr.tpu} differ from those the "
                           f"model was measured at ({pu}/{pd}/{pu})")
    cpu = {"zq_" + k: v for k, v in zc.cpu_process_s.items()}
    cpu.update({k.name: k.cpu_s for k in costs})
    (c.run_dir / "bringup.json").write_text(json.dumps(
        {"zq_fsm": asdict(fsm), "trained": asdict(tr), "cpu_s": cpu}, indent=1, default=str))
    return BringUp(zq=zc.model, fsm=fsm, params=params, model=model, trained=tr, cpu_s=cpu)
