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
  - each synchroniser's first stage, and the transmit start's first two (SYNC_CHAINS), feeds the
    next stage of its chain and nothing else: no gate, no other flop, no output reads a stage that
    may go metastable (or, on the transmit start, a stage ahead of the one its readers are timed
    for); a chain's net missing from the netlist, or a stage that is no flop, fails the same way.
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
# The chains whose early stages must feed only the next stage, each as its stages in order
# (Yosys's net name after flatten, bit); every stage but the last of a list is held to the rule.
SYNC_CHAINS = {
    "controller reset synchroniser (rst_ni into clk_i)": [("rst_sync_q", 0), ("rst_sync_q", 1)],
    "receive reset synchroniser (rx_en into clk2)": [("rst_rx_sync_q", 0), ("rst_rx_sync_q", 1)],
    "sequencer's rx_done synchroniser (clk2 into clk_i)": [("u_seq.done_sync_q", 0),
                                                           ("u_seq.done_sync_q", 1)],
    "transmit start (tx_en into clk_tx_i)": [("tx_start_q", 0), ("rst_tx_sync_q", 0),
                                             ("rst_tx_sync_q", 1)],
}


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
    chain_faults: list = field(default_factory=list)  # early stages read off their chain
    chain_stages: int = 0                             # early stages checked

    @property
    def chains_ok(self) -> bool:
        return not self.chain_faults and self.chain_stages > 0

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


def _stage_name(stage) -> str:
    return f"{stage[0]}[{stage[1]}]"


def check_chains(mod: dict, chains: dict, s: "Structure") -> None:
    """Each early stage of each chain: driven by a flop's Q, read only by the D input of the flop
    whose Q is the next stage (at the same bit of the cell). Faults go to s.chain_faults."""
    nets = mod.get("netnames", {})
    drv, readers = {}, {}
    for cname, cell in mod["cells"].items():
        dirs = cell.get("port_directions", {})
        for port, bits in cell["connections"].items():
            for k, bit in enumerate(bits):
                if dirs.get(port) == "output":
                    drv[bit] = (cell, port, k)
                elif dirs.get(port) == "input":
                    readers.setdefault(bit, []).append((cname, cell, port, k))
    out_bits = {b for p in mod["ports"].values() if p["direction"] == "output" for b in p["bits"]}

    def bit_of(stage):
        name, k = stage
        if name not in nets or k >= len(nets[name]["bits"]):
            return None
        return nets[name]["bits"][k]

    for what, stages in chains.items():
        bits = [bit_of(st) for st in stages]
        missing = [_stage_name(st) for st, b in zip(stages, bits) if b is None]
        if missing:
            s.chain_faults.append(f"{what}: {', '.join(missing)} not in the netlist")
            continue
        for i, (st, bit) in enumerate(zip(stages[:-1], bits[:-1])):
            s.chain_stages += 1
            cell, port, _ = drv.get(bit, ({"type": "none"}, None, 0))
            if cell["type"] not in FLOPS or port != "Q":
                s.chain_faults.append(f"{what}: {_stage_name(st)} is driven by "
                                      f"{cell['type']}, not a flop")
                continue
            nxt = bits[i + 1]
            ok_readers, other = 0, []
            todo = [bit]
            while todo:                 # the stage's bit, and a synchronous reset's mux after it
                b = todo.pop()
                if b in out_bits:
                    other.append("an output port")
                for cname, rc, rport, k in readers.get(b, []):
                    q = rc["connections"].get("Q", [])
                    con = rc["connections"]
                    if rc["type"] in FLOPS and rport == "D" and k < len(q) and q[k] == nxt:
                        ok_readers += 1
                    elif (rc["type"] == "$mux" and rport in ("A", "B")
                          and con["B" if rport == "A" else "A"][k] in ("0", "1")):
                        todo.append(con["Y"][k])   # a constant on the other side: a reset
                    else:
                        other.append(f"{rc['type']}.{rport}")
            if other:
                s.chain_faults.append(f"{what}: {_stage_name(st)} also feeds "
                                      f"{', '.join(sorted(set(other)))}")
            elif ok_readers != 1:
                s.chain_faults.append(f"{what}: {_stage_name(st)} does not feed "
                                      f"{_stage_name(stages[i + 1])}")


def check(net: dict, chains: dict | None = None) -> Structure:
    """The rules above on Yosys's netlist; chains (default SYNC_CHAINS) for the chains' rule."""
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
    check_chains(mod, SYNC_CHAINS if chains is None else chains, s)
    return s
