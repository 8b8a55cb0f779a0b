"""cocotb bench of zq_cal around a ZQ model (real or stand-in), one case a run.

The comparator is the model's: at each falling edge of clk_i, while cmp_en_o = 1, cmp_i takes
model.cmp(sel_pd_o, pu_code_o, pd_code_o) (or a stuck level); the FSM samples it at rising edges.
Case JSON (env LOGIC_CASE): zq (model spec), r_zq (ohm, None: the model's own), stuck (None, 0 or 1),
expect ('good', 'range' or 'timeout'), out (result file), and for a tracking calibration (a warm
start) track = True with r_zq_before (ohm, None: the model's own): first a full calibration at
r_zq_before, which must succeed, then the tracking calibration (track_i = 1) from its codes at r_zq.
Self-checking:
  good:    no failure; pull-up code within one of the model's best (|R_pu - R_zq| least) and pull-down
           code within one of the best against the calibrated pull-up's resistance; for a tracking
           case also the same codes as a full calibration at r_zq, run after it;
  range:   a flagged failure, fail_why 1 or 2, both codes at 0;
  timeout: a flagged failure, fail_why 3, both codes at 0.
"""
from __future__ import annotations

import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ClockCycles

from bench.logic.models import load_zq
from bench.logic.sim import read_case

CLK_PS = 2000            # 500 MHz controller clock
MAX_CYCLES = 40000       # bound on one calibration (64 codes x 4 searches x (settle + 1) is < 3000)


def best_code(r: np.ndarray, target: float) -> int:
    err = np.abs(np.where(np.isinf(r), 1e30, r) - target)
    return int(np.argmin(err))


async def calibrate(dut, model, stuck, track: bool = False, pu_from: int = 0,
                    pd_from: int = 0) -> dict:
    """One calibration from a start_i pulse to done_o: its codes, flags and cycles."""
    await FallingEdge(dut.clk_i)
    dut.track_i.value = int(track)
    dut.pu_from_i.value = pu_from
    dut.pd_from_i.value = pd_from
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    dut.track_i.value = 0
    cycles = 0
    while True:
        await FallingEdge(dut.clk_i)
        cycles += 1
        if int(dut.done_o.value) == 1:
            break
        if cycles > MAX_CYCLES:
            raise AssertionError(f"zq_cal did not end within {MAX_CYCLES} cycles")
        if int(dut.cmp_en_o.value):
            if stuck is None:
                c = model.cmp(int(dut.sel_pd_o.value), int(dut.pu_code_o.value),
                              int(dut.pd_code_o.value))
            else:
                c = int(stuck)
            dut.cmp_i.value = c
    return {"pu": int(dut.pu_code_o.value), "pd": int(dut.pd_code_o.value),
            "fail": int(dut.fail_o.value), "why": int(dut.fail_why_o.value), "cycles": cycles,
            "r_zq": model.r_zq, "busy_at_end": int(dut.busy_o.value)}


@cocotb.test()
async def zq_case(dut):
    case = read_case()
    model = load_zq(case["zq"])
    r_own = model.r_zq
    stuck = case.get("stuck")
    track = bool(case.get("track", False))
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    dut.rst_ni.value = 0
    dut.start_i.value = 0
    dut.track_i.value = 0
    dut.pu_from_i.value = 0
    dut.pd_from_i.value = 0
    dut.cmp_i.value = 0
    await ClockCycles(dut.clk_i, 3)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk_i, 2)
    before = None
    if track:
        before_r = case.get("r_zq_before")
        model.r_zq = float(before_r) if before_r is not None else r_own
        before = await calibrate(dut, model, None)
        assert before["fail"] == 0, f"the full calibration before tracking failed: {before}"
    model.r_zq = float(case["r_zq"]) if case.get("r_zq") is not None else r_own
    if track:
        res = await calibrate(dut, model, stuck, True, before["pu"], before["pd"])
        res["before"] = before
    else:
        res = await calibrate(dut, model, stuck)
    best_pu = best_code(model.r_pu, model.r_zq)
    res["best_pu"] = best_pu
    if res["fail"] == 0:
        res["best_pd"] = best_code(model.r_pd, float(model.r_pu[res["pu"]]))
    exp = case["expect"]
    if track and exp == "good":
        res["full"] = await calibrate(dut, model, stuck)
    Path(case["out"]).write_text(json.dumps(res))
    assert res["busy_at_end"] == 0, "busy_o still high with done_o"
    if exp == "good":
        assert res["fail"] == 0, f"calibration flagged a failure (why {res['why']})"
        assert abs(res["pu"] - best_pu) <= 1, f"pull-up code {res['pu']}, model's best {best_pu}"
        assert abs(res["pd"] - res["best_pd"]) <= 1, \
            f"pull-down code {res['pd']}, model's best {res['best_pd']}"
        if track:
            full = res["full"]
            assert (res["pu"], res["pd"]) == (full["pu"], full["pd"]), \
                f"tracking gave {res['pu']}/{res['pd']}, the full calibration {full['pu']}/" \
                f"{full['pd']}"
    elif exp == "range":
        assert res["fail"] == 1 and res["why"] in (1, 2), f"not flagged out of range: {res}"
        assert res["pu"] == 0 and res["pd"] == 0, f"codes not cleared on failure: {res}"
    elif exp == "timeout":
        assert res["fail"] == 1 and res["why"] == 3, f"not flagged as a time-out: {res}"
        assert res["pu"] == 0 and res["pd"] == 0, f"codes not cleared on failure: {res}"
    else:
        raise ValueError(f"unknown expectation {exp!r}")
    # A second start after the end must run again (done_o holds only until the next start_i).
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    await FallingEdge(dut.clk_i)
    assert int(dut.done_o.value) == 0 and int(dut.busy_o.value) == 1, "no restart on start_i"
