"""Training: the slice's logic (ip/rtl, dq_logic_top) in Icarus via cocotb, around the models.

train(zq, lane, work, width) builds the RTL at the given word width, runs the `train` test of
bench/logic/tb_top.py (one simulation) and returns what the RTL found, read back through its
register block: the ZQ codes, the read centre, the word alignment, the flags, and the deserialiser's
latency counted in the simulation. The models reach the simulation as pickles in `work` (the
simulation is another process); the bench gives the logic nothing but the comparator's level and
the read streams, so every code and the alignment are the RTL's own.

Cost: the whole sequence runs through the RTL, every burst bit by bit: ZQ (about 1,200 cycles of
the 500 MHz clock), alignment (one burst a try), the read-centring map (16 x 16 coarse points, one
burst each) and its refinement (coarse steps and bisection, about 30 bursts), re-alignment and the
check: about 290 bursts of 34 clk2 cycles; a warm start about 30 bursts more. On the stand-in models this takes about 10 s (build included); the real
lane model's read_stream is called once a burst. Deterministic: the models are, the RTL is, and the
cocotb seed is fixed.
"""
from __future__ import annotations

import json
import pickle
from dataclasses import dataclass, field
from pathlib import Path

from bench.logic import sim

TOP = "dq_logic_top"


@dataclass
class Trained:
    pu: int
    pd: int
    tpu: int                   # ZQ codes (tpu = pu: the same legs terminate)
    vref: int
    delay: int                 # read centring's centre
    align_bits: int            # word alignment that training found: the demux stream's index of
                               # the burst's first bit (the ALIGN register plus tb_top.RX_LEAD_BITS)
    deser_latency_cycles: int  # clk2 cycles from q0..q3 in to the word out, counted in the RTL run
    zq_fail: bool
    zq_fail_why: int
    read_fail: bool            # the read was not trained (its steps failed, or did not run)
    fail_step: str             # '' when trained, else the step ('zq', 'read alignment', ...)
    trace: list = field(default_factory=list)   # (step, vref, delay, errors[, ns]) a burst
    train_ns: float = 0.0      # simulated time from start to trained (or failed), ns
    bursts: int = 0
    t0_ns: float = 0.0         # simulated time at which training started, ns (the trace's origin)
    wake: dict | None = None   # the warm start after it, when asked for (train(..., wake=True)):
                               # cycles (of the 500 MHz clock, counted in the RTL run), ns,
                               # bursts, trained, trace; or {'error': why} when it failed


class TrainError(RuntimeError):
    """The training simulation could not run or ended without its results."""


def case_for(zq, lane, work: Path, expect: dict | None = None, **extra) -> dict:
    """A tb_top case with the two model objects pickled into `work`."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    zp, lp = work / "zq_model.pkl", work / "lane_model.pkl"
    zp.write_bytes(pickle.dumps(zq))
    lp.write_bytes(pickle.dumps(lane))
    case = {"zq": {"pickle": str(zp)}, "lane": {"pickle": str(lp)},
            "expect": expect or {"trained": True}, "out": str(work / "result.json")}
    case.update(extra)
    return case


def parse_result(path: Path) -> dict:
    if not path.is_file():
        raise TrainError(f"the training simulation wrote no result ({path})")
    try:
        res = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise TrainError(f"result {path} is garbled: {e}") from e
    for k in ("trained", "pu", "pd", "tpu", "vref", "delay", "align_bits",
              "deser_latency_cycles", "zq_fail", "zq_fail_why", "fail_step", "trace"):
        if k not in res:
            raise TrainError(f"result {path} lacks {k!r}")
    return res


def to_trained(res: dict) -> Trained:
    """The cold training's result (the trace up to a warm start's first burst, when one ran)."""
    n = res.get("wake_trace_from", len(res["trace"]))
    return Trained(pu=res["pu"], pd=res["pd"], tpu=res["tpu"], vref=res["vref"],
                   delay=res["delay"], align_bits=res["align_bits"],
                   deser_latency_cycles=res["deser_latency_cycles"],
                   zq_fail=bool(res["zq_fail"]), zq_fail_why=res["zq_fail_why"],
                   read_fail=not bool(res["trained"]), fail_step=res["fail_step"],
                   trace=[tuple(t) for t in res["trace"][:n]], train_ns=res.get("train_ns", 0.0),
                   bursts=res.get("train_bursts", 0), t0_ns=res.get("t0_ns", 0.0))


def wake_of(res: dict, failed_cases: list) -> dict:
    """The warm start's record from a result that ran the `wake` test after `train`: its cycles,
    time, bursts and trace, or {'error': ...} when it failed or left no record."""
    if failed_cases or "wake_cycles" not in res or "wake_trace_from" not in res:
        why = "failed" if failed_cases else "left no record"
        return {"error": f"the warm start {why} (cases {failed_cases})"}
    return {"cycles": int(res["wake_cycles"]), "ns": float(res["wake_ns"]),
            "bursts": int(res["wake_bursts"]), "trained": bool(res["wake_trained"]),
            "vref": res["wake_vref"], "delay": res["wake_delay"],
            "trace": [tuple(t) for t in res["trace"][res["wake_trace_from"]:]]}


def train(zq, lane, work: Path, width: int = 16, wake: bool = False) -> Trained:
    """Train the logic around the models; a simulation that cannot run raises TrainError. With
    wake, the same simulation then starts again warm (CTRL.warm: a wake from idle, from the
    trained codes; tb_top's `wake` test) and Trained.wake holds its record. The logic runs as
    it does without it: the warm start comes after the cold training has ended."""
    case = case_for(zq, lane, work, expect={"trained": True})
    try:
        r = sim.run(TOP, sim.RTL_FILES, "tb_top", Path(work), case, parameters={"Width": width},
                    testcase=["train", "wake"] if wake else "train")
    except sim.SimError as e:
        raise TrainError(str(e)) from e
    res = parse_result(Path(case["out"]))
    # A training that ends in a flagged failure is a result (the flags say so), not an error.
    tr = to_trained(res)
    if wake:
        tr.wake = wake_of(res, [n for n, ok in r.cases if not ok and n != "train"])
    return tr


def self_test_map(zq, lane, work: Path, width: int = 16, step_log2: int = 2,
                  tx_quiet: bool = False) -> dict:
    """Train, then run the RTL's self-test error map (every 2^step_log2-th code of both axes);
    tx_quiet stops the bench's transmit clock and ZQ comparator process while the map runs (both
    idle then; it saves about a third of the map's CPU time). Returns {'trained': Trained, 'points': [(vref, delay, errors, bits, model_errors)], 'map':
    array [vref index, delay index] of the RTL's error counts}; the counts are the RTL's, each held
    to a reference of its checker on the same stream by the bench (a mismatch fails the run)."""
    import numpy as np
    case = case_for(zq, lane, work, expect={"trained": True}, map_step_log2=step_log2,
                    map_tx_quiet=bool(tx_quiet))
    try:
        r = sim.run(TOP, sim.RTL_FILES, "tb_top", Path(work), case, parameters={"Width": width},
                    testcase=["train", "error_map"])
    except sim.SimError as e:
        raise TrainError(str(e)) from e
    res = parse_result(Path(case["out"]))
    if r.failed or "map" not in res:
        raise TrainError(f"self-test map failed: {r.cases}; see {r.log}")
    n = 64 >> step_log2
    m = np.full((n, n), -1, dtype=np.int64)
    for v, d, errs, _bits, _model in res["map"]:
        m[v >> step_log2, d >> step_log2] = errs
    return {"trained": to_trained(res), "points": [tuple(p) for p in res["map"]], "map": m}


def train_and_wake(zq, lane, work: Path, width: int = 16) -> tuple[Trained, float, int]:
    """Train from cold, then start again warm (CTRL.warm: a wake from idle, from the trained codes).
    Returns (the cold training, the wake's simulated time in ns, its bursts); a warm start that
    fails raises TrainError. The wake time includes ZQ calibration and the bench's read latency of
    3 ns a burst (tb_top.STROBE_LATENCY_PS)."""
    case = case_for(zq, lane, work, expect={"trained": True})
    try:
        r = sim.run(TOP, sim.RTL_FILES, "tb_top", Path(work), case, parameters={"Width": width},
                    testcase=["train", "wake"])
    except sim.SimError as e:
        raise TrainError(str(e)) from e
    res = parse_result(Path(case["out"]))
    if r.failed or "wake_ns" not in res:
        raise TrainError(f"the warm start failed: {r.cases}; see {r.log}")
    return to_trained(res), float(res["wake_ns"]), int(res["wake_bursts"])
