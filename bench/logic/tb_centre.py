"""cocotb bench of read centring on the whole eye, its local search on a failing warm start, and
the drifted wake of the whole logic (Icarus).

Tests around read_centre alone (the `centre_whole_eye` simulation of bench/logic/run.py; a burst
a few cycles, its pass bit from a made-up passing region):
  centre_cuts     periodic eyes along delay (passing where the delay code lies within w codes of
                  c0 + n U, any integer n; Vref inside [10, 50]), with U codes per UI given on
                  codes_per_ui_i in quarter codes; each case's expected answer, derived from the rule, below:
                    cut at 0:     c0 10, w 18, U 48: runs [0, 28] and [40, 63]: the crossing at 34,
                                  the centre 34 - 24 = 10 (the eye's own centre), how_o 1;
                    cut at 0, codes per UI not known (0): the run's middle 14, how_o 0;
                    cut at 63:    c0 55, w 14, U 48: runs [0, 21] and [41, 63]: the crossing at 31,
                                  the centre 31 + 24 = 55, how_o 2;
                    cut at 0, its centre below code 0: c0 -5, w 20, U 60: runs [0, 15] and
                                  [35, 63]: the crossing at 25, 25 - 30 < 0, so the next eye's
                                  centre 25 + 30 = 55, how_o 2;
                    cut at 0, one eye only (no opening up to 63): the run [0, 20], the opening
                                  taken as 64, the crossing at 42, the centre 42 - 24 = 18, how_o 1;
                    cut at 0, the estimate fails (a failing code at 10 inside the run [0, 28]):
                                  the run's middle 14, how_o 0;
                    not cut, the run [5, 30]: its middle 17.5 rounded to the nearest code, 18,
                                  with the codes per UI known; 17, (lo + hi) >> 1 as before, without;
                  every case from a warm start (one burst there, then the refinement), Vref
                  centre 30; and a cold start (the map) on the cut-at-0 region. These regions
                  pass at any alignment offset (as the old receive checker, seeded from the
                  first bits received, passed in every eye).
  centre_cuts, aligned cases: the same periodic eyes as the receive checker sees them now (it
                  compares the burst at the alignment in use): eye n (the delay code within w
                  of c0 + n U) passes only at an alignment offset of -n bits (burst_align_o: the
                  strobe n UI later finds the burst n bits earlier in the stream); each answer
                  derived from the rule:
                    cut at 0:     as above, the next eye [40, 63] passes at -1 only: its opening
                                  40, the crossing (28 + 40) / 2 = 34, centre 10, how_o 1 (at
                                  offset 0 throughout, the opening is never seen, taken as 64,
                                  the crossing 46 and the centre 22);
                    cut at 0, cold start: the same, from the map: (30, 10), how_o 1;
                    cut at 63:    as above, the last eye [0, 21] passes at +1 only: its closure
                                  21, the crossing (21 + 41) / 2 = 31, centre 55, how_o 2 (at 0,
                                  the closure taken as -1, the crossing 20, the centre 44);
                    cut at 0, its centre below code 0: c0 -5, w 20, U 60: the crossing at 25,
                                  the next eye's centre 55 (how_o 2), tried and refined along
                                  Vref at offset -1: (30, 55);
                    cut at 63, its centre above code 63: c0 68, w 20, U 60: runs [0, 28] (eye
                                  -1, at +1) and [48, 63]: the crossing (28 + 48) / 2 = 38,
                                  38 + 30 > 63, so the last eye's centre 38 - 30 = 8 (how_o 1),
                                  tried and refined along Vref at offset +1: (30, 8);
                  a burst in the own eye passes only at offset 0.
  centre_local    a warm start whose point fails: the local search around it (rings of 4 codes,
                  LocalRings = 3) finds a passing point and the refinement starts there: the
                  region of the cut-at-0 case moved by +24 Vref codes (Vref [34, 74], clipped to
                  63): found in ring 1, centre (48, 10), 34 bursts against 321;
                  moved by +40 (Vref [50, 63]): no passing point within 12 codes, so the map runs
                  (more than 256 bursts), centre (56, 10).
  centre_restart  a search that the sequencer abandons: after three bursts of a cold start and
                  a stop, a warm start at (40, 20) asks first for its own burst and ends as
                  alone; an abort_i pulse mid-map leaves read_centre idle, and a cold start
                  then ends as alone.
  cpui_known_answer  bench.bringup.codes_per_ui_q4 on a made-up linear line: 2.5 ps a code at a
                  125 ps UI is 50 codes per UI, 200 quarter codes; both clock edges' lines
                  averaged; a line shorter than a UI, or too short a record, fails clearly.
Test of the whole logic (dq_logic_top, run after tb_top's `train` and `wake` in the same
simulation; bench.logic.train.train(..., wake=True)):
  wake_drift      the lane model's passing region moved by (+2 Vref, +4 delay) codes after
                  training, a warm start; then moved back to where it was, a second warm start
                  (a drift of -2, -4 from the first's centre); each must end trained at a point with
                  no model errors; the record holds each wake's cycles, bursts and centre.
Inputs change at falling edges of clk_i; the design takes them at rising edges.
"""
from __future__ import annotations

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

CLK_PS = 500
MAX_CODE = 63
DRIFT = ((2, 4), (0, 0))
ADDR_CENTRE = 16            # reg_block's CENTRE    # wake_drift: the region's shift (Vref, delay codes) at each warm start


async def reset(dut):
    for k in ("start_i", "abort_i", "warm_i", "warm_vref_i", "warm_delay_i", "burst_ack_i",
              "burst_pass_i", "codes_per_ui_i"):
        getattr(dut, k).value = 0
    dut.rst_ni.value = 0
    await ClockCycles(dut.clk_i, 2)
    await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1


async def centre_run(dut, passes, warm: bool, v0: int, d0: int, cpui_q4: int,
                     aligned: bool = False) -> tuple[int, int, int, int, int]:
    """One read_centre search around `passes`: (fail, vref, delay, how, bursts). With aligned,
    passes(v, d, a) also takes the burst's alignment offset (burst_align_o, signed); else
    passes(v, d), whatever the offset."""
    await FallingEdge(dut.clk_i)
    dut.codes_per_ui_i.value = cpui_q4
    dut.warm_i.value = int(warm)
    dut.warm_vref_i.value = v0
    dut.warm_delay_i.value = d0
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    bursts = 0
    for _ in range(40000):
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value):
            return (int(dut.fail_o.value), int(dut.vref_o.value), int(dut.delay_o.value),
                    int(dut.how_o.value), bursts)
        if int(dut.burst_req_o.value):
            v, d = int(dut.burst_vref_o.value), int(dut.burst_delay_o.value)
            a = int(dut.burst_align_o.value.to_signed())
            ok = passes(v, d, a) if aligned else passes(v, d)
            bursts += 1
            await FallingEdge(dut.clk_i)
            dut.burst_pass_i.value = int(ok)
            dut.burst_ack_i.value = 1
            await FallingEdge(dut.clk_i)
            dut.burst_ack_i.value = 0
            dut.burst_pass_i.value = 0
    raise AssertionError("read_centre did not end within 40000 cycles")


def eyes(c0: float, w: float, u: float, v_lo: int = 10, v_hi: int = 50, hole: int | None = None):
    """Passing where Vref lies in [v_lo, v_hi] and the delay code within w codes of c0 + n u."""
    def passes(v: int, d: int) -> bool:
        if not v_lo <= v <= v_hi or d == hole:
            return False
        n = round((d - c0) / u)
        return abs(d - (c0 + n * u)) <= w
    return passes


def aligned_eyes(c0: float, w: float, u: float, v_lo: int = 10, v_hi: int = 50):
    """As eyes, with the receive checker at the alignment in use: eye n (n = 0 the own eye)
    passes only at an alignment offset of -n bits."""
    def passes(v: int, d: int, a: int) -> bool:
        if not v_lo <= v <= v_hi:
            return False
        n = round((d - c0) / u)
        return abs(d - (c0 + n * u)) <= w and a == -n
    return passes


def one_eye(v: int, d: int) -> bool:
    return 10 <= v <= 50 and 0 <= d <= 20


@cocotb.test()
async def centre_cuts(dut):
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut)
    # (name, region, warm, start Vref, start delay, quarter codes per UI, expected (v, d, how))
    cases = [
        ("cut at 0", eyes(10, 18, 48), True, 30, 14, 4 * 48, (30, 10, 1)),
        ("cut at 0, codes per UI unknown", eyes(10, 18, 48), True, 30, 14, 0, (30, 14, 0)),
        ("cut at 63", eyes(55, 14, 48), True, 30, 52, 4 * 48, (30, 55, 2)),
        ("cut at 0, centre below 0", eyes(-5, 20, 60), True, 30, 8, 4 * 60, (30, 55, 2)),
        ("cut at 0, one eye", one_eye, True, 30, 10, 4 * 48, (30, 18, 1)),
        ("cut at 0, estimate fails", eyes(10, 18, 48, hole=10), True, 30, 16, 4 * 48,
         (30, 14, 0)),
        ("cut at 0, cold start", eyes(10, 18, 48), False, 0, 0, 4 * 48, (30, 10, 1)),
        ("not cut, odd sum", lambda v, d: 10 <= v <= 50 and 5 <= d <= 30, True, 30, 20, 4 * 48,
         (30, 18, 0)),
        ("not cut, odd sum, codes per UI unknown", lambda v, d: 10 <= v <= 50 and 5 <= d <= 30,
         True, 30, 20, 0, (30, 17, 0)),
    ]
    bad, log = [], []
    for name, passes, warm, v0, d0, q4, want in cases:
        fail, v, d, how, n = await centre_run(dut, passes, warm, v0, d0, q4)
        log.append(f"{name}: ({v}, {d}) how {how} in {n} bursts")
        if fail or (v, d, how) != want:
            bad.append(f"{name}: fail {fail}, ({v}, {d}) how {how}, expected {want}")
        if not passes(v, d):
            bad.append(f"{name}: the centre ({v}, {d}) fails")
    a_log, a_bad = await centre_aligned(dut)
    log += [f"aligned, {x}" for x in a_log]
    bad += [f"aligned, {x}" for x in a_bad]
    dut._log.info("; ".join(log))
    assert not bad, "; ".join(bad)


async def centre_aligned(dut) -> tuple[list[str], list[str]]:
    """The centre_aligned cases (run within centre_cuts): (log lines, misses)."""
    # (name, c0, w, U, warm, start delay, expected (v, d, how), offset of the centre's eye)
    cases = [
        ("cut at 0", 10, 18, 48, True, 14, (30, 10, 1), 0),
        ("cut at 0, cold start", 10, 18, 48, False, 0, (30, 10, 1), 0),
        ("cut at 63", 55, 14, 48, True, 52, (30, 55, 2), 0),
        ("cut at 0, centre below 0", -5, 20, 60, True, 8, (30, 55, 2), -1),
        ("cut at 63, centre above 63", 68, 20, 60, True, 56, (30, 8, 1), 1),
    ]
    bad, log = [], []
    for name, c0, w, u, warm, d0, want, a_want in cases:
        passes = aligned_eyes(c0, w, u)
        fail, v, d, how, n = await centre_run(dut, passes, warm, 30, d0, 4 * u, aligned=True)
        log.append(f"{name}: ({v}, {d}) how {how} in {n} bursts")
        if fail or (v, d, how) != want:
            bad.append(f"{name}: fail {fail}, ({v}, {d}) how {how}, expected {want}")
        if not passes(v, d, a_want):
            bad.append(f"{name}: the centre ({v}, {d}) fails at offset {a_want}")
    return log, bad


@cocotb.test()
async def centre_local(dut):
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut)
    bad, log = [], []
    for name, dv, want, near in (("moved by 24 Vref codes", 24, (48, 10), True),
                                 ("moved by 40 Vref codes", 40, (56, 10), False)):
        passes = eyes(10, 18, 48, v_lo=10 + dv, v_hi=50 + dv)
        fail, v, d, how, n = await centre_run(dut, passes, True, 30, 10, 4 * 48)
        log.append(f"{name}: ({v}, {d}) how {how} in {n} bursts")
        if fail or (v, d) != want or how != 1:
            bad.append(f"{name}: fail {fail}, ({v}, {d}) how {how}, expected {want} how 1")
        # Ring 1 has 8 points, the first passing at its sixth (Vref 34, delay 6); the 3 rings
        # hold 48 points, 41 of them inside the codes around (30, 10).
        if near and not n < 40:
            bad.append(f"{name}: {n} bursts, the local search should find it in ring 1")
        if not near and not n > 1 + 41 + 256:
            bad.append(f"{name}: {n} bursts, expected the warm burst, 41 local and the map")
    dut._log.info("; ".join(log))
    assert not bad, "; ".join(bad)


async def serve(dut, passes, n: int) -> list[tuple[int, int]]:
    """Serve read_centre's next n burst requests (as centre_run does) and stop: the sequencer
    abandoning the search. Returns the (Vref, delay) of each burst served."""
    served = []
    for _ in range(4000):
        if len(served) >= n:
            return served
        await FallingEdge(dut.clk_i)
        if int(dut.burst_req_o.value):
            v, d = int(dut.burst_vref_o.value), int(dut.burst_delay_o.value)
            served.append((v, d))
            await FallingEdge(dut.clk_i)
            dut.burst_pass_i.value = int(passes(v, d))
            dut.burst_ack_i.value = 1
            await FallingEdge(dut.clk_i)
            dut.burst_ack_i.value = 0
            dut.burst_pass_i.value = 0
    raise AssertionError(f"read_centre asked for {len(served)} of {n} bursts")


async def first_request(dut) -> tuple[int, int]:
    """(Vref, delay) of read_centre's next burst request."""
    for _ in range(100):
        await FallingEdge(dut.clk_i)
        if int(dut.burst_req_o.value):
            return int(dut.burst_vref_o.value), int(dut.burst_delay_o.value)
    raise AssertionError("read_centre asked for no burst within 100 cycles")


@cocotb.test()
async def centre_restart(dut):
    """A search abandoned by the sequencer is restarted: after three bursts of a cold start
    and a stop, a warm start at (40, 20) asks first for its own burst at (40, 20) and ends at
    the centre of the same warm start run alone; after an abort_i pulse in the middle of a
    search, read_centre is idle (no request, not busy, not done) and a cold start ends at the
    centre of a cold start run alone. Region: the cut-at-0 eyes of centre_cuts, codes per UI
    known (48, 192 quarter codes)."""
    Clock(dut.clk_i, CLK_PS, unit="ps").start()
    await reset(dut)
    passes = eyes(10, 18, 48)
    cpui = 4 * 48
    bad = []
    ref_warm = await centre_run(dut, passes, True, 40, 20, cpui)
    ref_cold = await centre_run(dut, passes, False, 0, 0, cpui)
    # Three bursts of a cold start, then the sequencer serves no more; a warm start at (40, 20).
    await FallingEdge(dut.clk_i)
    dut.warm_i.value = 0
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    got = await serve(dut, passes, 3)
    await ClockCycles(dut.clk_i, 20)
    await FallingEdge(dut.clk_i)
    dut.warm_i.value = 1
    dut.warm_vref_i.value = 40
    dut.warm_delay_i.value = 20
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    first = await first_request(dut)
    if first != (40, 20):
        bad.append(f"after 3 bursts {got} and a stop, the warm start asked first for {first}")
    res = await centre_run(dut, passes, True, 40, 20, cpui)
    if res[:4] != ref_warm[:4]:
        bad.append(f"warm start after a stop: {res}, alone {ref_warm}")
    # An abort in the middle of a cold start's map.
    await FallingEdge(dut.clk_i)
    dut.warm_i.value = 0
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    await serve(dut, passes, 5)
    await FallingEdge(dut.clk_i)
    dut.abort_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.abort_i.value = 0
    await FallingEdge(dut.clk_i)
    state = (int(dut.burst_req_o.value), int(dut.busy_o.value), int(dut.done_o.value))
    if state != (0, 0, 0):
        bad.append(f"after abort_i: burst_req {state[0]}, busy {state[1]}, done {state[2]}")
    res = await centre_run(dut, passes, False, 0, 0, cpui)
    if res[:4] != ref_cold[:4]:
        bad.append(f"cold start after an abort: {res}, alone {ref_cold}")
    dut._log.info(f"warm alone {ref_warm}, cold alone {ref_cold}")
    assert not bad, "; ".join(bad)


@cocotb.test()
async def cpui_known_answer(dut):
    from types import SimpleNamespace
    from bench.bringup import CodesPerUiError, codes_per_ui_q4
    codes = np.arange(64)
    line = lambda t0, step: t0 + step * codes
    p = SimpleNamespace(ui=125e-12, strobe=SimpleNamespace(t_out=line(300e-12, 2.5e-12),
                                                           t_outb=line(305e-12, 2.5e-12)))
    assert codes_per_ui_q4(p) == 200, f"2.5 ps a code at 125 ps: {codes_per_ui_q4(p)}, not 200"
    # Unequal lines: the average of their slopes, 2.0 and 3.0 ps a code, 2.5 ps.
    p.strobe.t_outb = line(305e-12, 3.0e-12)
    p.strobe.t_out = line(300e-12, 2.0e-12)
    assert codes_per_ui_q4(p) == 200, f"averaged slopes: {codes_per_ui_q4(p)}, not 200"
    p.strobe.t_out, p.strobe.t_outb = line(300e-12, 3.0e-12), line(305e-12, 2.0e-12)
    assert codes_per_ui_q4(p) == 200, f"averaged slopes, swapped: {codes_per_ui_q4(p)}, not 200"
    p.strobe.t_out = p.strobe.t_outb = line(300e-12, 1.0e-12)     # 63 ps: shorter than a UI
    for bad_p in (p, SimpleNamespace(ui=125e-12, strobe=SimpleNamespace(
            t_out=line(300e-12, 2.5e-12)[:10], t_outb=line(300e-12, 2.5e-12)[:10]))):
        try:
            codes_per_ui_q4(bad_p)
        except CodesPerUiError:
            continue
        raise AssertionError("a line shorter than a UI or a short record did not fail")


@cocotb.test()
async def wake_drift(dut):
    """After tb_top's train (and wake): warm starts with the lane model's region moved (DRIFT)."""
    from bench.logic import tb_top
    b = await tb_top.get_bench(dut)
    r = b.res
    assert r.get("trained") == 1, "no trained state to wake from"
    base = b.lane
    centre = await b.reg_read(ADDR_CENTRE)
    r["codes_per_ui_q4"] = centre & 0xFF
    r["centre_how"] = (centre >> 8) & 3     # the last centring's: the undrifted wake's
    rec = []
    try:
        for dv, dd in DRIFT:
            moved = tb_top.ShiftedLane(base, dv, dd)
            start = (int(await b.reg_read(tb_top.ADDR_READ)))
            b.lane = moved
            n0 = len(b.trace)
            res = await tb_top.run_training(b, 1 | (1 << 5))
            errs = int(moved.read_errors(res["vref"], res["delay"], b.read_sent))
            rec.append({"dv": dv, "dd": dd, "from_vref": start & 63, "from_delay": start >> 6,
                        "cycles": res["train_cycles"], "ns": res["train_ns"],
                        "bursts": res["train_bursts"], "trained": res["trained"],
                        "vref": res["vref"], "delay": res["delay"], "model_errors": errs,
                        "how": (int(await b.reg_read(ADDR_CENTRE)) >> 8) & 3,
                        "trace_from": n0})
    finally:
        b.lane = base
    r["wake_drift"] = rec
    tb_top.save(b)
    for w in rec:
        assert w["trained"] == 1, f"the warm start with the region moved by ({w['dv']}, " \
                                  f"{w['dd']}) failed: {w}"
        assert w["model_errors"] == 0, f"the drifted wake's centre has model errors: {w}"
