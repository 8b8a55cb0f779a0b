"""Reset without a clock, in Icarus: dq_logic_top's outputs at their reset values within a few ns
of rst_ni falling while every clock is held still.

The logic's rule: reset needs no clock. At power-up the pad's driver and the receiver must be off
before any clock runs, so the flops whose outputs leave the logic take an asynchronous clear from
the controller domain's reset synchroniser (whose output rst_ni itself clears at once), and the
receive and transmit sides are cleared by rst_ni directly. Every output port is checked but
reg_rdata_o, the register bus's read data: a multiplexer of the register file (synchronous
reset) that the host reads at clk_i's edges; nothing of the slice hangs on it. Every output's
reset value is 0 (every leg off, the comparator's clock disabled, both enables low, the codes and
words 0, no status) but the driver's slew code slew_o's, 3 (RESET_VALUES: the fastest edges, the
lane's setting, from flops with an asynchronous set).

Tests (one simulation, in this order; each ends with every clock stopped and rst_ni low):
  power_up   from time 0 every clock held at 0 and never started, every input 0, rst_ni low:
             sampled SAMPLE_PS after time 0
  mission    clocks running, out of reset: ZQ_OVR and READ_OVR written with codes of ones and
             zeros (and ZQ_OVR's slew code 0, both bits away from their reset value) and
             CTRL.ovr_zq and ovr_read set, then a write burst and a read burst held (wr_req_i,
             rd_req_i high, tx_word_i and q_i changing each cycle) until tx_en_o, rx_en_o, the
             driver's and the read codes, d_o and a deserialised word are all non-zero and
             slew_o is 0 (a precondition: unmet, the case fails); then every clock stops where
             it is and rst_ni falls
  zq_step    a training started (CTRL.start) with the comparator reading 0: once the ZQ step is
             in its high level check (zq_sel_pd_o 1, zq_pu_o all-on, zq_cmp_en_o 1, step_o 1;
             a precondition), the clocks stop and rst_ni falls
  zq_failed  the same training left to fail by the level check's time-out (fail_o 1, a
             precondition); the clocks stop and rst_ni falls
In each, the outputs are sampled at each of SAMPLE_PS after rst_ni falls. The figures (result
JSON, out): unknown_bits (distinct output bits found x or z in any sample: the logic bench's
reset_unknowns adds them) and wrong_bits (known bits away from their reset value: RESET_VALUES,
else 0); each test fails when either is not 0."""
from __future__ import annotations

import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, Timer

from bench.logic.ports import module_ports
from bench.logic.sim import RTL, read_case

SAMPLE_PS = (1000, 5000)     # after rst_ni falls, clocks held
CLK_PS, CLK_FAST_PS = 2000, 500
EXEMPT = {"reg_rdata_o"}     # the register bus's combinational read data (above)
RESET_VALUES = {"slew_o": 3} # outputs whose reset value is not 0
SLEW_LSB = 12                # ZQ_OVR's slew field, bits 13:12
ADDR_CTRL, ADDR_ZQ_OVR, ADDR_READ_OVR, ADDR_ALIGN_OVR = 0, 3, 5, 7
PRECONDITION_CYCLES = 400    # clk_i cycles within which a test's precondition must be met

_STATE = {"res": {}, "clocks": []}


def outputs(dut) -> list[str]:
    ports = module_ports((RTL / "dq_logic_top.sv").read_text())
    return [p.name for p in ports if p.direction == "output" and p.name not in EXEMPT]


def bits_of(value) -> tuple[set[int], int]:
    """(unknown bit positions, the value with unknown bits as 0) of a signal's value."""
    s = str(value)
    n = len(s)
    unk = {n - 1 - i for i, ch in enumerate(s) if ch not in "01"}
    v = int("".join(ch if ch in "01" else "0" for ch in s), 2) if s else 0
    return unk, v


def wrong_bits(value: int, unknown: set[int], reset: int) -> set[int]:
    """Bit positions of a known value away from the reset value (unknown bits are counted apart)."""
    diff = value ^ reset
    return {i for i in range(diff.bit_length()) if diff >> i & 1 and i not in unknown}


def snapshot(dut, names) -> dict:
    return {n: str(getattr(dut, n).value) for n in names}


def start_clocks(dut):
    _STATE["clocks"] = [Clock(dut.clk_i, CLK_PS, unit="ps"), Clock(dut.clk_tx_i, CLK_FAST_PS, unit="ps"),
                        Clock(dut.clk_rx_i, CLK_FAST_PS, unit="ps")]
    for c in _STATE["clocks"]:
        c.start()


def stop_clocks():
    for c in _STATE["clocks"]:
        c.stop()
    _STATE["clocks"] = []


async def reg_write(dut, addr: int, data: int):
    await FallingEdge(dut.clk_i)
    dut.reg_addr_i.value = addr
    dut.reg_wdata_i.value = data
    dut.reg_wr_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.reg_wr_i.value = 0


def idle_inputs(dut):
    for n in ("reg_addr_i", "reg_wr_i", "reg_wdata_i", "zq_cmp_i", "wr_req_i", "tx_word_i",
              "rd_req_i", "q_i"):
        getattr(dut, n).value = 0


async def out_of_reset(dut):
    """Inputs idle, rst_ni low for 4 cycles of running clocks, then high for 4."""
    idle_inputs(dut)
    dut.rst_ni.value = 0
    start_clocks(dut)
    await ClockCycles(dut.clk_i, 4)
    dut.rst_ni.value = 1
    await ClockCycles(dut.clk_i, 4)


async def reset_held_clocks(dut, name: str, before: dict | None = None) -> dict:
    """Stop every clock where it stands, drop rst_ni, sample the outputs at SAMPLE_PS after it;
    record and judge."""
    names = outputs(dut)
    stop_clocks()
    held = {c: str(getattr(dut, c).value) for c in ("clk_i", "clk_tx_i", "clk_rx_i")}
    t0 = cocotb.utils.get_sim_time(unit="ps")
    dut.rst_ni.value = 0
    unknown: dict[str, set[int]] = {}
    wrong: dict[str, set[int]] = {}          # bits known and away from the reset value
    values: dict[str, list] = {}
    last = 0
    for t in SAMPLE_PS:
        await Timer(t - last, unit="ps")
        last = t
        for n in names:
            unk, v = bits_of(getattr(dut, n).value)
            away = wrong_bits(v, unk, RESET_VALUES.get(n, 0))
            if unk:
                unknown.setdefault(n, set()).update(unk)
            if away:
                wrong.setdefault(n, set()).update(away)
            if unk or away:
                values.setdefault(n, []).append((t, str(getattr(dut, n).value)))
    res = {"clocks_held_at": held, "reset_at_ps": int(t0), "samples_ps": list(SAMPLE_PS),
           "before": before or {}, "unknown": {k: sorted(v) for k, v in unknown.items()},
           "wrong": {k: sorted(v) for k, v in wrong.items()}, "values": values,
           "unknown_bits": sum(len(v) for v in unknown.values()),
           "wrong_bits": sum(len(v) for v in wrong.values())}
    _STATE["res"][name] = res
    case = read_case()
    total = {"unknown_bits": sum(r["unknown_bits"] for r in _STATE["res"].values()),
             "wrong_bits": sum(r["wrong_bits"] for r in _STATE["res"].values()),
             "outputs": len(names), "exempt": sorted(EXEMPT), "samples_ps": list(SAMPLE_PS),
             "tests": _STATE["res"]}
    Path(case["out"]).write_text(json.dumps(total))
    return res


def judge(res: dict, name: str):
    assert res["unknown_bits"] == 0 and res["wrong_bits"] == 0, (
        f"{name}: with the clocks held, at {SAMPLE_PS} ps after rst_ni fell: "
        f"{res['values']}")


async def wait_until(dut, what: str, cond):
    for _ in range(PRECONDITION_CYCLES):
        await FallingEdge(dut.clk_i)
        if cond():
            return
    raise AssertionError(f"precondition not met within {PRECONDITION_CYCLES} cycles: {what}; "
                         f"the outputs: {snapshot(dut, outputs(dut))}")


@cocotb.test()
async def power_up(dut):
    idle_inputs(dut)
    for c in ("clk_i", "clk_tx_i", "clk_rx_i"):
        getattr(dut, c).value = 0
    res = await reset_held_clocks(dut, "power_up")
    judge(res, "power_up")


@cocotb.test()
async def mission(dut):
    await out_of_reset(dut)
    pu, pd, vref, delay = 0b101011, 0b110101, 0b011011, 0b100111
    slew = 0                                                  # both bits away from reset's 3
    await reg_write(dut, ADDR_ZQ_OVR, pu | (pd << 6) | (slew << SLEW_LSB))
    await reg_write(dut, ADDR_READ_OVR, vref | (delay << 6))
    await reg_write(dut, ADDR_CTRL, (1 << 1) | (1 << 2))       # ovr_zq, ovr_read
    await ClockCycles(dut.clk_i, 4)
    dut.wr_req_i.value = 1
    dut.rd_req_i.value = 1
    width = len(dut.tx_word_i)

    async def stimulus():
        k = 0
        while True:
            await FallingEdge(dut.clk_rx_i)
            k += 1
            dut.q_i.value = (0b1011 * k + 5) & 0xF
            dut.tx_word_i.value = (0x9D3B * k + 0x5A5A) & ((1 << width) - 1)
    task = cocotb.start_soon(stimulus())

    def ready() -> bool:
        return (int(dut.tx_en_o.value) and int(dut.rx_en_o.value)
                and (int(dut.pu_o.value), int(dut.pd_o.value), int(dut.tpu_o.value),
                     int(dut.vref_o.value), int(dut.delay_o.value)) == (pu, pd, pu, vref, delay)
                and int(dut.d_o.value) != 0 and int(dut.rx_word_o.value) != 0
                and int(dut.slew_o.value) == slew)
    await wait_until(dut, "both bursts running on the overrides, a serialised nibble and a "
                          "deserialised word non-zero, the slew code 0", ready)
    await Timer(CLK_PS // 4, unit="ps")            # stop the clocks between their edges
    task.cancel()
    res = await reset_held_clocks(dut, "mission", snapshot(dut, outputs(dut)))
    judge(res, "mission")


@cocotb.test()
async def zq_step(dut):
    await out_of_reset(dut)
    await reg_write(dut, ADDR_CTRL, 1)
    await wait_until(dut, "the ZQ step's high level check (sel_pd 1, pull-up all-on, the "
                          "comparator enabled)",
                     lambda: (int(dut.zq_sel_pd_o.value), int(dut.zq_pu_o.value),
                              int(dut.zq_cmp_en_o.value), int(dut.step_o.value)) == (1, 63, 1, 1))
    res = await reset_held_clocks(dut, "zq_step", snapshot(dut, outputs(dut)))
    judge(res, "zq_step")


@cocotb.test()
async def zq_failed(dut):
    await out_of_reset(dut)
    await reg_write(dut, ADDR_CTRL, 1)
    await wait_until(dut, "the training failed (the level check's time-out)",
                     lambda: int(dut.fail_o.value) == 1)
    res = await reset_held_clocks(dut, "zq_failed", snapshot(dut, outputs(dut)))
    judge(res, "zq_failed")
