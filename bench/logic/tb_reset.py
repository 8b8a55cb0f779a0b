"""Reset test in Icarus: every output of a module known (no x or z bit) after reset.

Case JSON (env LOGIC_CASE): rtl (the module's file under ip/rtl), out (result JSON). The output ports
come from the module's own port list (bench.logic.ports). Sequence: from time 0 every input at 0 and
rst_ni low, each clock input (name starting clk) toggling at 2 GHz; after two rising edges of clk_i
(a synchronous reset acts at an edge: the controller domain's internal flops take theirs from the
top's reset synchroniser, whose asynchronous assertion reaches them at once), outputs sampled at 8
falling edges of clk_i during reset, then rst_ni high and 32 more samples with the inputs idle. The
figure is the number of distinct output bits found unknown in any sample; the test fails when it
is not 0. Reset with every clock held is bench/logic/tb_reset_noclk.py's (the top's outputs)."""
from __future__ import annotations

import json
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from bench.logic.ports import module_ports
from bench.logic.sim import RTL, read_case

CLK_PS = 500


def unknown_bits(value) -> set[int]:
    s = str(value)
    n = len(s)
    return {n - 1 - i for i, ch in enumerate(s) if ch not in "01"}


@cocotb.test()
async def reset_outputs(dut):
    case = read_case()
    ports = module_ports((RTL / case["rtl"]).read_text())
    ins = [p for p in ports if p.direction == "input"]
    outs = [p for p in ports if p.direction == "output"]
    assert outs, "no output port parsed"
    clocks = [p.name for p in ins if p.name.startswith("clk")]
    assert "clk_i" in clocks and any(p.name == "rst_ni" for p in ins), "no clk_i / rst_ni port"
    for p in ins:
        if p.name not in clocks:
            getattr(dut, p.name).value = 0
    for c in clocks:
        Clock(getattr(dut, c), CLK_PS, unit="ps").start()
    bad: dict[str, set[int]] = {}
    samples = 0
    async def sample(n: int):
        nonlocal samples
        for _ in range(n):
            await FallingEdge(dut.clk_i)
            samples += 1
            for p in outs:
                u = unknown_bits(getattr(dut, p.name).value)
                if u:
                    bad.setdefault(p.name, set()).update(u)
    await ClockCycles(dut.clk_i, 2)
    await sample(8)
    dut.rst_ni.value = 1
    await sample(32)
    n_bad = sum(len(v) for v in bad.values())
    res = {"module": case["rtl"], "outputs": len(outs),
           "output_bits": sum(len(getattr(dut, p.name)) for p in outs),
           "samples": samples, "unknown_bits": n_bad,
           "unknown": {k: sorted(v) for k, v in bad.items()}}
    Path(case["out"]).write_text(json.dumps(res))
    assert n_bad == 0, f"unknown output bits after reset: {res['unknown']}"
