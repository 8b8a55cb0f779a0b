"""cocotb bench of zq_cal around a ZQ model (real or stand-in), one case a run.

The comparator is the model's: at each falling edge of clk_i, while cmp_en_o = 1, cmp_i takes
model.cmp(sel_pd_o, pu_code_o, pd_code_o) (or a stuck level); the FSM samples it at rising edges.
Case JSON (env LOGIC_CASE): zq (model spec), r_zq (ohm, None: the model's own), stuck (None, 0 or 1),
expect ('good', 'range' or 'timeout'), out (result file), and for a tracking calibration (a warm
start) track = True with r_zq_before (ohm, None: the model's own): first a full calibration at
r_zq_before, which must succeed, then the tracking calibration (track_i = 1) from its codes at r_zq.

Three tests run on every case (the third, zq_cmp_registered, drives cmp_i itself):
  zq_case: self-checking against the model's clean comparator:
    good:    no failure; the pull-up code equal to the model's best (|R_pu - R_zq| least) and the
             pull-down code equal to the model's best against the calibrated pull-up's resistance
             (the replica's half-weight legs put the flip on the nearest code; a model without
             them, the stand-in, within one code of each); for a tracking case also the same codes
             as a full calibration at r_zq, run after it;
    range:   a flagged failure, fail_why 1 or 2, both codes at 0;
    timeout: a flagged failure, fail_why 3, both codes at 0.
  zq_comparator_memory: the same case's resistor with comparators that have memory or noise
    (ComparatorPair: one model.zq.ZqComparator on each node, as the slice has two comparators;
    hysteresis and noise in units of the ZQ pin's step of one code at the model's best pull-up
    code, the noise drawn from fixed seeds, one calibration a seed). Each
    calibration's codes and flag must equal what its own walk gives: the bench records the codes
    the state machine visited, takes each pass's two flip codes from that walk (the full sweep: the
    last code before the jump to all-on, and the last code of the way down; the tracking walk: the
    code where it turns, and its last code) and holds the state machine to their average rounded
    half up, or to the passes-disagree flag (fail_why 4, codes 0) when they lie more than
    DISAGREE_CODES apart. For a good case:
      HYST_AGREE   full calibration: no flag, and in both passes the flip codes at least 2 apart
                   (the average is what decides), each code within one of the model's best;
      HYST_DISAGREE  full calibration, then tracking from the clean codes: the passes-disagree flag;
      HYST_AGREE   tracking from the clean codes: no flag, the average of its walk;
      NOISE_RMS    full calibrations over NOISE_SEEDS: each the average of its walk or flagged 4;
                   an unflagged one within one of the model's best.
    For a range case every one of those calibrations must end flagged 1 or 2 with codes 0.
  zq_cmp_registered: cmp_i held at 1 in the low level check, then dropped at a falling edge: the
    state machine leaves the check at the second rising edge after it (cmp_i's flop, then the
    state register); cmp_en_o high in exactly the cycles that busy_o is (every calibration of
    the other tests checks that too, at every cycle).
"""
from __future__ import annotations

import json
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge

from bench.logic.models import load_zq
from bench.logic.sim import read_case
from model.zq import ZqComparator, ZqModel

CLK_PS = 2000            # 500 MHz controller clock
MAX_CYCLES = 40000       # bound on one calibration (64 codes x 4 searches x (settle + 1) is < 3000)
DISAGREE_CODES = 4       # zq_cal's DisagreeCodes: the largest flip-code spread taken as one trip
HYST_AGREE = 1.5         # hysteresis, node steps of one code: flips 2 or 3 codes apart, no flag
HYST_DISAGREE = 6.0      # hysteresis, node steps: flips about 7 codes apart, the disagree flag
NOISE_RMS = 0.5          # noise, node steps rms
NOISE_SEEDS = (1, 2, 3)  # one full calibration a seed
MAX_CODE = 63


def best_code(r: np.ndarray, target: float) -> int:
    """The code (1..63) whose resistance is nearest to target (model.zq.ZqModel.nearest)."""
    return ZqModel.nearest(np.where(np.isinf(r), 1e30, r), target)


class ModelComparator:
    """The model's clean comparator, or one stuck at a level (the ZqComparator interface)."""

    def __init__(self, model, stuck=None) -> None:
        self.model, self.stuck = model, stuck

    def __call__(self, sel_pd: int, pu: int, pd: int) -> int:
        return int(self.stuck) if self.stuck is not None else self.model.cmp(sel_pd, pu, pd)


class ComparatorPair:
    """The slice's two comparators, one on the ZQ pin and one on zqmid, each with its own memory
    and noise (model.zq.ZqComparator; noise seeds `seed` and seed + 1000): both decide at every
    clocked edge, and cmp_i is the one that sel_pd names."""

    def __init__(self, model, hysteresis: float, noise_rms: float, seed: int) -> None:
        self.on_zq = ZqComparator(model, hysteresis=hysteresis, noise_rms=noise_rms, seed=seed)
        self.on_zqmid = ZqComparator(model, hysteresis=hysteresis, noise_rms=noise_rms,
                                     seed=seed + 1000)

    @property
    def decisions(self) -> int:
        return self.on_zq.decisions + self.on_zqmid.decisions

    def __call__(self, sel_pd: int, pu: int, pd: int) -> int:
        a = self.on_zq(0, pu, pd)
        b = self.on_zqmid(1, pu, pd)
        return b if sel_pd else a


async def calibrate(dut, model, stuck=None, track: bool = False, pu_from: int = 0,
                    pd_from: int = 0, cmp=None) -> dict:
    """One calibration from a start_i pulse to done_o: its codes, flags, cycles, and the walk (the
    (sel_pd, pu, pd) the state machine put out, each change once). cmp: the comparator, a callable
    (sel_pd, pu, pd) -> 0/1 asked at each falling edge while cmp_en_o = 1 (default: the model's,
    or stuck at `stuck`)."""
    if cmp is None:
        cmp = ModelComparator(model, stuck)
    await FallingEdge(dut.clk_i)
    dut.track_i.value = int(track)
    dut.pu_from_i.value = pu_from
    dut.pd_from_i.value = pd_from
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    dut.track_i.value = 0
    cycles = 0
    walk = []
    while True:
        await FallingEdge(dut.clk_i)
        cycles += 1
        if int(dut.done_o.value) == 1:
            break
        if cycles > MAX_CYCLES:
            raise AssertionError(f"zq_cal did not end within {MAX_CYCLES} cycles")
        if int(dut.cmp_en_o.value) != int(dut.busy_o.value):
            raise AssertionError(f"cmp_en_o {int(dut.cmp_en_o.value)} while busy_o "
                                 f"{int(dut.busy_o.value)}, cycle {cycles}")
        if int(dut.cmp_en_o.value):
            sel, pu, pd = (int(dut.sel_pd_o.value), int(dut.pu_code_o.value),
                           int(dut.pd_code_o.value))
            if not walk or walk[-1] != (sel, pu, pd):
                walk.append((sel, pu, pd))
            dut.cmp_i.value = cmp(sel, pu, pd)
    return {"pu": int(dut.pu_code_o.value), "pd": int(dut.pd_code_o.value),
            "fail": int(dut.fail_o.value), "why": int(dut.fail_why_o.value), "cycles": cycles,
            "r_zq": model.r_zq, "busy_at_end": int(dut.busy_o.value), "walk": walk}


def _avg(a: int, b: int) -> int:
    return (a + b + 1) >> 1


def _flips(codes: list, track: bool) -> tuple:
    """The two flip codes of one pass's walk (its codes in the order visited)."""
    if len(codes) < 2:
        raise AssertionError(f"a pass of {len(codes)} codes: {codes}")
    if not track:
        if MAX_CODE not in codes[1:]:
            raise AssertionError(f"full sweep without its all-on step: {codes}")
        k = codes.index(MAX_CODE, 1)
        return codes[k - 1], codes[-1]
    d0 = codes[1] - codes[0]
    for k in range(1, len(codes) - 1):
        if (codes[k + 1] - codes[k]) * d0 < 0:
            return codes[k], codes[-1]
    raise AssertionError(f"tracking walk that never turns: {codes}")


def expected_from_walk(walk: list, track: bool) -> dict:
    """What zq_cal must end with, from its own walk: each pass's average of its two flip codes,
    or the disagree flag at the first pass whose flips lie more than DISAGREE_CODES apart.
    The level checks come first: (0, 0, 0), then (1, 63, 0); the pull-up pass is the run of
    sel_pd = 0 after them, the pull-down pass the run of sel_pd = 1 after that, whose first entry
    (pd = 0) is the wait for the level."""
    k = 0
    while k < len(walk) and walk[k][0] == 0:
        k += 1
    while k < len(walk) and walk[k][0] == 1:       # the high level check
        k += 1
    pu_codes = []
    while k < len(walk) and walk[k][0] == 0:
        pu_codes.append(walk[k][1])
        k += 1
    a, b = _flips(pu_codes, track)
    out = {"pu_flips": [a, b]}
    if abs(a - b) > DISAGREE_CODES:
        return {**out, "fail": 1, "why": 4, "pu": 0, "pd": 0}
    pu = _avg(a, b)
    rest = walk[k:]
    if not rest or rest[0][1] != pu or any(w[0] != 1 or w[1] != pu for w in rest):
        raise AssertionError(f"the pull-down pass does not run at the pull-up code {pu}: {rest[:4]}")
    pd_codes = [w[2] for w in rest]
    if pd_codes and pd_codes[0] == 0:                # the wait at pull-down all-off
        pd_codes = pd_codes[1:]
    c, d = _flips(pd_codes, track)
    out["pd_flips"] = [c, d]
    if abs(c - d) > DISAGREE_CODES:
        return {**out, "fail": 1, "why": 4, "pu": 0, "pd": 0}
    return {**out, "fail": 0, "why": 0, "pu": pu, "pd": _avg(c, d)}


def has_half_legs(model) -> bool:
    """True for a model of the replica with its half-weight legs (model.zq.ZqModel from the
    characterisation); the stand-in has none, so its calibration lands on the strong side of the
    trip point, within one code of its best."""
    return all(np.isfinite(getattr(model, n, np.inf)) for n in ("r_half_pu", "r_half_pd"))


def node_step(model) -> float:
    """V, the ZQ pin's step of one code at the model's best pull-up code."""
    c = best_code(model.r_pu, model.r_zq)
    return model.v_zq(c) - model.v_zq(c - 1)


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
        tol = 0 if has_half_legs(model) else 1
        assert abs(res["pu"] - best_pu) <= tol, f"pull-up code {res['pu']}, model's best {best_pu}"
        assert abs(res["pd"] - res["best_pd"]) <= tol, \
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


@cocotb.test()
async def zq_comparator_memory(dut):
    case = read_case()
    model = load_zq(case["zq"])
    exp = case["expect"]
    if case.get("stuck") is not None or exp == "timeout":
        raise ValueError("zq_comparator_memory runs on a resistor case, not a stuck comparator")
    step = node_step(model)
    if case.get("r_zq") is not None:
        model.r_zq = float(case["r_zq"])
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
    best_pu = best_code(model.r_pu, model.r_zq)

    runs = []
    clean = await calibrate(dut, model) if exp == "good" else None
    if clean is not None:
        assert clean["fail"] == 0, f"the clean calibration failed: {clean}"
    plan = [("hyst_agree", HYST_AGREE, 0.0, 1, False),
            ("hyst_disagree", HYST_DISAGREE, 0.0, 1, False)]
    if clean is not None:
        plan += [("track_hyst_disagree", HYST_DISAGREE, 0.0, 1, True),
                 ("track_hyst_agree", HYST_AGREE, 0.0, 1, True)]
    plan += [(f"noise_seed{s}", 0.0, NOISE_RMS, s, False) for s in NOISE_SEEDS]
    for name, hyst, noise, seed, track in plan:
        cmp = ComparatorPair(model, hysteresis=hyst * step, noise_rms=noise * step, seed=seed)
        r = await calibrate(dut, model, track=track, pu_from=clean["pu"] if track else 0,
                            pd_from=clean["pd"] if track else 0, cmp=cmp)
        r.update(name=name, hysteresis_steps=hyst, noise_steps=noise, seed=seed, track=track,
                 decisions=cmp.decisions)
        runs.append(r)
    out = Path(case["out"]).with_name("memory_result.json")
    out.write_text(json.dumps({"node_step_v": step, "best_pu": best_pu, "clean": clean,
                               "runs": runs}))
    for r in runs:
        assert r["busy_at_end"] == 0, f"{r['name']}: busy_o still high with done_o"
        got = (r["fail"], r["why"], r["pu"], r["pd"])
        if exp == "range":
            assert r["fail"] == 1 and r["why"] in (1, 2) and r["pu"] == 0 and r["pd"] == 0, \
                f"{r['name']}: not flagged out of range: {got}"
            continue
        e = expected_from_walk(r["walk"], r["track"])
        r["expected"] = e
        assert got == (e["fail"], e["why"], e["pu"], e["pd"]), \
            f"{r['name']}: zq_cal ended {got}, its walk gives {e}"
        if not r["fail"]:
            best_pd = best_code(model.r_pd, float(model.r_pu[r["pu"]]))
            assert abs(r["pu"] - best_pu) <= 1 and abs(r["pd"] - best_pd) <= 1, \
                f"{r['name']}: codes {r['pu']}/{r['pd']}, the model's best {best_pu}/{best_pd}"
        if r["name"] == "hyst_agree":
            assert r["fail"] == 0, f"hyst_agree flagged: {e}"
            assert all(abs(x - y) >= 2 for x, y in (e["pu_flips"], e["pd_flips"])), \
                f"hyst_agree: flips {e['pu_flips']} / {e['pd_flips']} do not test the average"
        if r["name"] == "track_hyst_agree":
            assert r["fail"] == 0, f"track_hyst_agree flagged: {e}"
        if r["name"] in ("hyst_disagree", "track_hyst_disagree"):
            assert (r["fail"], r["why"]) == (1, 4), f"{r['name']}: not the disagree flag: {got}"
    out.write_text(json.dumps({"node_step_v": step, "best_pu": best_pu, "clean": clean,
                               "runs": runs}))


@cocotb.test()
async def zq_cmp_registered(dut):
    """The comparator's output passes one flop before the state machine's next-state logic: in
    the low level check (sel_pd 0, all legs off, cmp_i held at 1 past the settle wait), cmp_i
    falling at a falling edge moves the state machine to the high level check (sel_pd_o, a flop,
    rises) at the second rising edge after it, not the first; cmp_en_o (a flop) is high in
    exactly the cycles that busy_o is."""
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    dut.rst_ni.value = 0
    for k in ("start_i", "track_i", "pu_from_i", "pd_from_i"):
        getattr(dut, k).value = 0
    dut.cmp_i.value = 1
    await ClockCycles(dut.clk_i, 3)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk_i, 2)
    await FallingEdge(dut.clk_i)
    assert int(dut.cmp_en_o.value) == 0 and int(dut.busy_o.value) == 0, "busy before start_i"
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    for _ in range(12):                      # past SettleCycles (8), short of the time-out (64)
        await FallingEdge(dut.clk_i)
        assert int(dut.cmp_en_o.value) == 1 == int(dut.busy_o.value), "not busy in the check"
        assert int(dut.sel_pd_o.value) == 0, "left the low level check with cmp_i at 1"
    dut.cmp_i.value = 0
    edges = 0
    for _ in range(4):
        await RisingEdge(dut.clk_i)
        edges += 1
        await ReadOnly()
        if int(dut.sel_pd_o.value) == 1:
            break
    assert edges == 2, (f"sel_pd_o rose {edges} rising edge(s) after cmp_i fell (2 expected: "
                        "the comparator's flop, then the state register)")
