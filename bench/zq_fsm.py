"""The ZQ state machine (ip/rtl/zq_cal.sv) in Icarus, through cocotb, around a ZqModel.

run_fsm builds the RTL with cocotb's runner, runs the test of bench/zq_fsm_tb.py and returns what the
RTL put out (codes, flags, cycles), read from the simulation's own result file. A build or test that
fails, a result that is missing or garbled, or a state machine that never ends raises FsmError.
"""
from __future__ import annotations

import json
import os
from dataclasses import dataclass
from pathlib import Path

from model.zq import ZqModel

CLK_NS = 2.0            # ns, the calibration clock (500 MHz, as the comparator's transistor deck)
MAX_CYCLES = 20000      # bound on one calibration (the state machine needs about 2,500 cycles)


class FsmError(RuntimeError):
    """The RTL simulation failed or left no usable result."""


@dataclass
class FsmResult:
    pu: int
    pd: int
    fail: int
    fail_why: int
    cycles: int
    samples: int


def run_fsm(model: ZqModel, work: Path, rtl: Path, settle_cycles: int = 8,
            timeout_cycles: int = 64) -> FsmResult:
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as exc:
        raise FsmError("cocotb is not installed") from exc
    work = Path(work).resolve()
    rtl = Path(rtl).resolve()
    if not rtl.is_file():
        raise FsmError(f"missing RTL file {rtl}")
    work.mkdir(parents=True, exist_ok=True)
    model_json = work / "zq_model.json"
    result_json = work / "zq_fsm_result.json"
    if result_json.exists():
        result_json.unlink()
    model_json.write_text(json.dumps(model.to_json()))
    root = Path(__file__).resolve().parents[1]
    params = {"SettleCycles": settle_cycles, "TimeoutCycles": timeout_cycles}
    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel="zq_cal", build_dir=work / "sim_build",
                     parameters=params, always=True, timescale=("1ns", "1ps"), log_file=work / "icarus_build.log")
        xml = runner.test(test_module="bench.zq_fsm_tb", hdl_toplevel="zq_cal",
                          build_dir=work / "sim_build", test_dir=work,
                          extra_env={"ZQ_MODEL_JSON": str(model_json),
                                     "ZQ_RESULT_JSON": str(result_json),
                                     "ZQ_CLK_NS": str(CLK_NS), "ZQ_MAX_CYCLES": str(MAX_CYCLES),
                                     "PYTHONPATH": os.pathsep.join(
                                         [str(root), os.environ.get("PYTHONPATH", "")])},
                          seed=1, log_file=work / "icarus_test.log")
    except SystemExit as exc:          # the runner exits on a failed build
        raise FsmError(f"Icarus build or run failed (see {work})") from exc
    except Exception as exc:
        raise FsmError(f"Icarus build or run failed: {exc}") from exc
    n_tests, n_fail = get_results(xml)
    if n_tests != 1 or n_fail != 0:
        raise FsmError(f"cocotb: {n_fail} of {n_tests} tests failed (see {work / 'icarus_test.log'})")
    if not result_json.is_file():
        raise FsmError("the cocotb test wrote no result")
    try:
        r = json.loads(result_json.read_text())
        res = FsmResult(pu=int(r["pu"]), pd=int(r["pd"]), fail=int(r["fail"]),
                        fail_why=int(r["fail_why"]), cycles=int(r["cycles"]),
                        samples=int(r["samples"]))
    except (ValueError, KeyError, TypeError) as exc:
        raise FsmError(f"garbled result of the cocotb test: {exc}") from exc
    if not r.get("done"):
        raise FsmError(f"zq_cal did not end within {MAX_CYCLES} cycles")
    return res
