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

import numpy as np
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
    wake_drift: list | dict | None = None  # with wake: the warm starts with the region moved
                               # (tb_centre's wake_drift: dv, dd, cycles, ns, bursts, trained,
                               # vref, delay, model_errors each), or {'error': why}
    codes_per_ui_q4: int = 0   # the CENTRE register's value the training ran with (0: unknown)
    centre_how: int | None = None  # how the wake's delay centre was found (reg_block CENTRE
                               # [9:8], read by tb_centre's wake_drift; None without wake)


class CodesPerUiError(ValueError):
    """The strobe line's record gives no usable codes per UI."""


def codes_per_ui_q4(params) -> int:
    """The strobe delay line's codes per UI in quarter codes, for the CENTRE register:
    4 UI / s, with s the line's mean step (s) over its codes, (t(63) - t(0)) / 63, averaged
    over both clock edges' lines (t_out and t_outb of model.params.StrobeParams, measured on the
    transistors at the corner by meas.characterise). Raises CodesPerUiError on a record of other
    than 64 codes, a line that does not rise, or one shorter than a UI (more than 63.75 codes
    a UI does not fit the register's 8 bits)."""
    spans = []
    for name in ("t_out", "t_outb"):
        t = np.asarray(getattr(params.strobe, name), dtype=float)
        if t.shape != (64,) or not np.all(np.isfinite(t)):
            raise CodesPerUiError(f"strobe line {name}: {t.size} codes recorded, 64 expected")
        if not t[-1] > t[0]:
            raise CodesPerUiError(f"strobe line {name} does not rise from code 0 to 63")
        spans.append(float(t[-1] - t[0]))
    step = float(np.mean(spans)) / 63.0
    q4 = int(round(4.0 * float(params.ui) / step))
    if not 1 <= q4 <= 255:
        raise CodesPerUiError(f"{q4 / 4:.2f} codes per UI ({step * 1e12:.2f} ps a code): the "
                              "line is shorter than a UI, or the register cannot hold it")
    return q4


def codes_per_ui_of(lane) -> int:
    """codes_per_ui_q4 of a lane model's measured strobe line (lane.p, or lane.model.p for a
    wrapper such as bench.selftest_map.TabulatedLane); 0 (not known) for a model without one,
    such as the stand-in."""
    for obj in (lane, getattr(lane, "model", None)):
        p = getattr(obj, "p", None)
        if p is not None and getattr(p, "strobe", None) is not None:
            return codes_per_ui_q4(p)
    return 0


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


def drift_of(res: dict, failed_cases: list) -> list | dict:
    """The drifted warm starts' records (tb_centre's wake_drift), or {'error': ...}."""
    if "wake_drift" in failed_cases or "wake_drift" not in res:
        why = "failed" if "wake_drift" in failed_cases else "left no record"
        return {"error": f"the drifted warm starts {why} (cases {failed_cases})"}
    return list(res["wake_drift"])


def train(zq, lane, work: Path, width: int = 16, wake: bool = False,
          codes_per_ui_q4: int | None = None) -> Trained:
    """Train the logic around the models; a simulation that cannot run raises TrainError. With
    wake, the same simulation then starts again warm (CTRL.warm: a wake from idle, from the
    trained codes; tb_top's `wake` test) and Trained.wake holds its record, then twice more with
    the region moved (tb_centre's `wake_drift`: Trained.wake_drift). The logic runs as it does
    without them: the warm starts come after the cold training has ended. codes_per_ui_q4 is
    the CENTRE register's value (the strobe delay line's codes per UI in quarter codes,
    bench.bringup.codes_per_ui_q4; 0: unknown, and a run cut by the delay range is centred on its
    middle): the logic is built with it as the register's reset value (CentreCodesPerUiQ4), since
    tb_top writes no CENTRE register."""
    case = case_for(zq, lane, work, expect={"trained": True})
    params = {"Width": width, "CentreCodesPerUiQ4": int(codes_per_ui_q4)}
    # tb_top's tests, then tb_centre's wake_drift (which drives tb_top's bench), in one simulation.
    modules = "tb_top,bench.logic.tb_centre" if wake else "tb_top"
    try:
        r = sim.run(TOP, sim.RTL_FILES, modules, Path(work), case, parameters=params,
                    testcase=["train", "wake", "wake_drift"] if wake else "train")
    except sim.SimError as e:
        raise TrainError(str(e)) from e
    res = parse_result(Path(case["out"]))
    # A training that ends in a flagged failure is a result (the flags say so), not an error.
    tr = to_trained(res)
    tr.codes_per_ui_q4 = int(codes_per_ui_q4)
    tr.centre_how = int(res["centre_how"]) if "centre_how" in res else None
    if wake:
        failed = [n for n, ok in r.cases if not ok and n != "train"]
        tr.wake = wake_of(res, [n for n in failed if n != "wake_drift"])
        tr.wake_drift = drift_of(res, failed)
    return tr


def self_test_map(zq, lane, work: Path, width: int = 16, step_log2: int = 2,
                  tx_quiet: bool = False, codes_per_ui_q4: int | None = None) -> dict:
    """Train, then run the RTL's self-test error map (every 2^step_log2-th code of both axes);
    tx_quiet stops the bench's transmit clock and ZQ comparator process while the map runs (both
    idle then; it saves about a third of the map's CPU time). Returns {'trained': Trained, 'points': [(vref, delay, errors, bits, model_errors)], 'map':
    array [vref index, delay index] of the RTL's error counts}; the counts are the RTL's, each held
    to a reference of its checker on the same stream by the bench (a mismatch fails the run)."""
    import numpy as np
    if codes_per_ui_q4 is None:            # the read centring as train() runs it
        codes_per_ui_q4 = codes_per_ui_of(lane)
    case = case_for(zq, lane, work, expect={"trained": True}, map_step_log2=step_log2,
                    map_tx_quiet=bool(tx_quiet))
    try:
        r = sim.run(TOP, sim.RTL_FILES, "tb_top", Path(work), case,
                    parameters={"Width": width, "CentreCodesPerUiQ4": int(codes_per_ui_q4)},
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
    params = {"Width": width, "CentreCodesPerUiQ4": codes_per_ui_of(lane)}
    try:
        r = sim.run(TOP, sim.RTL_FILES, "tb_top", Path(work), case, parameters=params,
                    testcase=["train", "wake"])
    except sim.SimError as e:
        raise TrainError(str(e)) from e
    res = parse_result(Path(case["out"]))
    if r.failed or "wake_ns" not in res:
        raise TrainError(f"the warm start failed: {r.cases}; see {r.log}")
    return to_trained(res), float(res["wake_ns"]), int(res["wake_bursts"])
