"""Structure of the logic's top: the outputs that reach the analog blocks and the status outputs
leave from flops, and the controller domain has two asynchronous-reset flops only (its reset
synchroniser). Yosys reads ip/rtl as the flow does (read_slang, built in; Width 16), then `proc;
flatten; opt_clean` and writes its netlist as JSON; each output bit's driver must be a flip-flop
cell. A missing Yosys fails (this check cannot run without it)."""
from __future__ import annotations

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "ip" / "rtl").glob("*.sv"))
# Outputs driven by a flop: the codes to the analog blocks, the bursts' enables, trained_o and
# tx_word_ready_o.
REGISTERED = ["pu_o", "pd_o", "tpu_o", "vref_o", "delay_o", "zq_cmp_en_o", "zq_sel_pd_o",
              "zq_pu_o", "zq_pd_o", "rx_en_o", "tx_en_o", "trained_o", "tx_word_ready_o"]
FLOPS = {"$dff", "$adff", "$sdff", "$dffe", "$adffe", "$sdffe", "$sdffce", "$dffsr", "$dffsre",
         "$aldff", "$aldffe"}


def drivers(netlist: dict, top: str) -> tuple[dict, dict]:
    """(bit -> driving cell's type, the module's cells) of a Yosys JSON netlist's module."""
    mod = netlist["modules"][top]
    drv = {}
    for cell in mod["cells"].values():
        for port, bits in cell["connections"].items():
            if cell.get("port_directions", {}).get(port) == "output":
                for bit in bits:
                    drv[bit] = cell["type"]
    return drv, mod["cells"]


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("yosys") is None:
        pytest.fail("yosys not on PATH: the logic's structure cannot be checked")
    out = tmp_path_factory.mktemp("yosys") / "top.json"
    files = " ".join(str(f) for f in RTL)
    script = (f"read_slang -D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions "
              f"--top dq_logic_top {files} -G Width=16; setattr -unset init; "
              f"hierarchy -top dq_logic_top; proc; flatten; opt_clean; write_json {out}")
    r = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                       timeout=600)
    assert r.returncode == 0, f"yosys failed: {r.stderr[-2000:]}"
    return json.loads(out.read_text())


def test_outputs_from_flops(netlist):
    drv, _ = drivers(netlist, "dq_logic_top")
    ports = netlist["modules"]["dq_logic_top"]["ports"]
    bad = {}
    for name in REGISTERED:
        assert name in ports, f"no output {name}"
        types = {drv.get(bit, "none") for bit in ports[name]["bits"]}
        if not types <= FLOPS:
            bad[name] = sorted(types)
    assert not bad, f"outputs not driven by a flop: {bad}"


def test_controller_domain_async_flops(netlist):
    """The only asynchronous-reset flops on clk_i are the two of its reset synchroniser."""
    mod = netlist["modules"]["dq_logic_top"]
    clk = mod["ports"]["clk_i"]["bits"]
    n = sum(cell["parameters"].get("WIDTH", 0) and int(str(cell["parameters"]["WIDTH"]), 2)
            for cell in mod["cells"].values()
            if cell["type"] in ("$adff", "$adffe", "$aldff", "$aldffe", "$dffsr", "$dffsre")
            and cell["connections"].get("CLK") == clk)
    assert n == 2, f"{n} asynchronous-reset flop bits on clk_i (the synchroniser's 2 expected)"
