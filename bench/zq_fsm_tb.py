"""cocotb test (run by bench/zq_fsm.py on Icarus): the ZQ state machine zq_cal around model.zq.ZqModel.

The comparator model: the replica's codes and sel_pd that the state machine puts out after a rising
clk edge set the replica's node during that cycle; at the next rising edge, when cmp_en_o was 1 (the
comparator's clock is clk gated by cmp_en), the comparator samples that node, and cmp_i takes the
model's decision CMP_DELAY_NS later; while cmp_en_o is 0 the comparator is not clocked and cmp_i
holds. So a code change reaches cmp_i two edges later, within the state machine's SettleCycles.

Inputs (environment): ZQ_MODEL_JSON (the model, ZqModel.to_json), ZQ_RESULT_JSON (where the result
goes), ZQ_CLK_NS (clock period), ZQ_MAX_CYCLES (bound on the run: the state machine must end).
The result holds what the RTL put out, read from the simulation: codes, flags, cycles to done.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from model.zq import ZqModel

CMP_DELAY_NS = 0.5     # ns, the comparator's clock-to-out: the characterisation reads each decision
                       # half a 2 ns period after its edge, so the transistors' is under 1 ns


def _int(sig, name: str) -> int:
    v = sig.value
    if not v.is_resolvable:
        raise AssertionError(f"{name} is not resolvable: {v}")
    return int(v)


@cocotb.test()
async def zq_cal_on_model(dut):
    model = ZqModel.from_json(json.loads(Path(os.environ["ZQ_MODEL_JSON"]).read_text()))
    out_path = Path(os.environ["ZQ_RESULT_JSON"])
    clk_ns = float(os.environ.get("ZQ_CLK_NS", "2"))
    max_cycles = int(os.environ.get("ZQ_MAX_CYCLES", "20000"))

    Clock(dut.clk_i, clk_ns, unit="ns").start()
    dut.rst_ni.value = 0
    dut.start_i.value = 0
    dut.track_i.value = 0          # the full calibration (no stored codes to track from)
    dut.pu_from_i.value = 0
    dut.pd_from_i.value = 0
    dut.cmp_i.value = 0
    for _ in range(4):
        await RisingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    for _ in range(2):
        await RisingEdge(dut.clk_i)
    dut.start_i.value = 1
    await RisingEdge(dut.clk_i)
    dut.start_i.value = 0

    trace = []          # (cycle, sel_pd, pu, pd, cmp) at each comparator sample
    pending = None      # codes seen after the last edge, sampled at the next one
    cmp_out = 0
    cycles = 0
    done = False
    while cycles < max_cycles:
        await RisingEdge(dut.clk_i)
        cycles += 1
        if pending is not None and pending["en"]:
            cmp_out = model.cmp(pending["sel"], pending["pu"], pending["pd"])
            trace.append((cycles, pending["sel"], pending["pu"], pending["pd"], cmp_out))
        await ReadOnly()
        pending = {"en": _int(dut.cmp_en_o, "cmp_en_o"), "sel": _int(dut.sel_pd_o, "sel_pd_o"),
                   "pu": _int(dut.pu_code_o, "pu_code_o"), "pd": _int(dut.pd_code_o, "pd_code_o")}
        done = bool(_int(dut.done_o, "done_o"))
        await Timer(CMP_DELAY_NS, unit="ns")
        dut.cmp_i.value = cmp_out
        if done:
            break
    await ReadOnly()
    result = {"done": done, "cycles": cycles,
              "pu": _int(dut.pu_code_o, "pu_code_o"), "pd": _int(dut.pd_code_o, "pd_code_o"),
              "fail": _int(dut.fail_o, "fail_o"), "fail_why": _int(dut.fail_why_o, "fail_why_o"),
              "busy": _int(dut.busy_o, "busy_o"), "samples": len(trace), "trace": trace}
    out_path.write_text(json.dumps(result))
    assert done, f"zq_cal did not end within {max_cycles} cycles"
