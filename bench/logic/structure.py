"""The structure of the logic's top as synthesis sees it: which cell drives each output bit, and
which flops of the controller clock take an asynchronous clear.

Yosys reads ip/rtl as the flow does (read_slang, built in; Width 16 by default), then `proc;
flatten; opt_clean`, and writes its netlist as JSON (no optimisation that would merge or move
flops). The rules (`check`):
  - every output bit but the register bus's read data (reg_rdata_o, a multiplexer of the register
    file read at clk_i's edges) is driven by a flip-flop with an asynchronous clear, so that it is
    known at reset with every clock stopped (a clear or a set: an asynchronous load of a
    constant, as the slew code's flops, whose reset value is 3, take);
  - on clk_i, those flops take their clear from the controller domain's reset synchroniser's
    output (a flop whose own clear is rst_ni), and the domain's asynchronous-clear flops are the
    synchroniser's two and those that drive outputs: no other (the internal flops keep the
    synchronous reset, and each asynchronous one costs the layout a tie cell).
A missing Yosys, a failed run or a netlist without the top raises StructureError (a check that
cannot run fails)."""
from __future__ import annotations

import json
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from bench.logic.sim import RTL

TOP = "dq_logic_top"
NOT_REGISTERED = ("reg_rdata_o",)
FLOPS = {"$dff", "$adff", "$sdff", "$dffe", "$adffe", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
         "$aldff", "$aldffe"}
# Flops with an asynchronous clear, and the pin that clears them: Yosys's read_slang front end
# gives an asynchronous reset to a constant as an asynchronous load ($aldff) of that constant.
ASYNC_CLEAR = {"$adff": "ARST", "$adffe": "ARST", "$aldff": "ALOAD", "$aldffe": "ALOAD"}
SYNC_STAGES = 2          # the controller domain's reset synchroniser


class StructureError(RuntimeError):
    """Yosys could not run, or its netlist lacks what the check reads."""


@dataclass
class Structure:
    outputs: dict = field(default_factory=dict)       # name -> bits
    unregistered: dict = field(default_factory=dict)  # output -> its drivers' types that are
                                                      # no asynchronous-clear flop
    off_sync: list = field(default_factory=list)      # clk_i output bits cleared off the synchroniser
    clk_async_bits: int = 0                           # asynchronous-clear flop bits on clk_i
    clk_output_bits: int = 0                          # of them, driving an output
    sync_bits: int = 0                                # the synchroniser's (cleared by rst_ni)

    @property
    def ok(self) -> bool:
        return (not self.unregistered and not self.off_sync and self.sync_bits == SYNC_STAGES
                and self.clk_async_bits == self.clk_output_bits + self.sync_bits)


def netlist(width: int = 16, files=None) -> dict:
    """The flattened Yosys netlist of the top (JSON) at `width`."""
    if shutil.which("yosys") is None:
        raise StructureError("yosys not on PATH: the logic's structure cannot be checked")
    files = files or sorted(RTL.glob("*.sv"))
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "top.json"
        script = (f"read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions "
                  f"--top {TOP} {' '.join(str(f) for f in files)} -G Width={int(width)}; "
                  f"setattr -unset init; hierarchy -top {TOP}; proc; flatten; opt_clean; "
                  f"write_json {out}")
        try:
            r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                               timeout=600)
        except subprocess.TimeoutExpired as e:
            raise StructureError("yosys timed out") from e
        if r.returncode != 0 or not out.is_file():
            raise StructureError(f"yosys failed: {r.stderr[-2000:]}")
        try:
            net = json.loads(out.read_text())
        except json.JSONDecodeError as e:
            raise StructureError(f"yosys's netlist is garbled: {e}") from e
    if TOP not in net.get("modules", {}):
        raise StructureError(f"yosys's netlist has no module {TOP}")
    return net


def _width(cell) -> int:
    return int(str(cell["parameters"].get("WIDTH", "1")), 2)


def _clear(cell) -> list | None:
    """The net that clears an asynchronous-clear flop (its reset or load pin; a load must be of
    constants), else None."""
    pin = ASYNC_CLEAR.get(cell["type"])
    if pin is None:
        return None
    if pin == "ALOAD" and not all(b in ("0", "1") for b in cell["connections"].get("AD", [])):
        return None
    return cell["connections"].get(pin)


def check(net: dict) -> Structure:
    mod = net["modules"][TOP]
    ports = mod["ports"]
    for p in ("clk_i", "rst_ni"):
        if p not in ports:
            raise StructureError(f"the top has no port {p}")
    drv = {}
    for cell in mod["cells"].values():
        for port, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(port) == "output":
                for k, bit in enumerate(bits):
                    drv[bit] = (cell, port, k)
    clk = ports["clk_i"]["bits"]
    rst = ports["rst_ni"]["bits"]
    s = Structure()
    flops = [c for c in mod["cells"].values() if _clear(c) is not None]
    sync = [c for c in flops if c["connections"].get("CLK") == clk and _clear(c) == rst]
    s.sync_bits = sum(_width(c) for c in sync)
    sync_q = {b for c in sync for b in c["connections"]["Q"]}
    out_bits = set()
    for name, p in ports.items():
        if p["direction"] != "output":
            continue
        s.outputs[name] = len(p["bits"])
        if name in NOT_REGISTERED:
            continue
        types = set()
        for bit in p["bits"]:
            cell, port, _ = drv.get(bit, ({"type": "none", "connections": {}}, None, 0))
            if _clear(cell) is not None and port == "Q":
                out_bits.add(bit)
                if cell["connections"].get("CLK") == clk and not set(_clear(cell)) <= sync_q:
                    s.off_sync.append(f"{name}[{p['bits'].index(bit)}]")
            else:
                types.add(cell["type"])     # a gate, or a flop without an asynchronous clear
        if types:
            s.unregistered[name] = sorted(types)
    for c in flops:
        if c["connections"].get("CLK") != clk:
            continue
        n = _width(c)
        s.clk_async_bits += n
        s.clk_output_bits += sum(1 for b in c["connections"]["Q"] if b in out_bits)
    return s
