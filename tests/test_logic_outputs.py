"""Structure of the logic's top (bench/logic/structure.py, which the logic bench's `structure` case
runs too): every output but the register bus's read data leaves from a flop with an asynchronous
clear (reset needs no clock), those of the controller clock cleared by its reset synchroniser, and
that domain's asynchronous-clear flops are the synchroniser's two and those that drive outputs.
Each synchroniser's first stage, and the transmit start's first two, feed only the next stage.
Yosys reads ip/rtl as the flow does (read_slang, built in; Width 16). A missing Yosys fails (this
check cannot run without it). The known answers: small tops written here, one output or chain of
each kind, and the top with a planted slip (tests/cases/rtl/tx_ready_reads_stage0.patch, applied to
a copy of ip/rtl)."""
from __future__ import annotations

from pathlib import Path

import shutil
import subprocess

import pytest

from bench.logic import lint, structure

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def top():
    return structure.check(structure.netlist(16))


def test_outputs_from_async_clear_flops(top):
    assert not top.unregistered, f"outputs not driven by an asynchronous-clear flop: " \
                                 f"{top.unregistered}"
    assert not top.off_sync, f"clk_i outputs cleared off the synchroniser: {top.off_sync}"
    want = {"zq_cmp_en_o", "zq_sel_pd_o", "zq_pu_o", "zq_pd_o", "pu_o", "pd_o", "tpu_o", "slew_o",
            "rx_en_o", "tx_en_o", "vref_o", "delay_o", "trained_o", "fail_o", "step_o",
            "burst_ack_o", "tx_word_ready_o", "d_o", "rx_word_o", "rx_valid_o", "rx_word_idx_o"}
    assert want <= set(top.outputs) and set(top.outputs) - want == {"reg_rdata_o"}


def test_controller_domain_async_flops(top):
    """On clk_i: the synchroniser's two flops and the 54 output bits' flops (zq_cal's 14, the
    driver's and read codes' 30, the slew code's 2 (set, not cleared), the two enables, the
    status's 6), no other."""
    assert top.sync_bits == 2
    assert top.clk_output_bits == 54
    assert top.clk_async_bits == 56


def _check_case(tmp_path, text: str) -> structure.Structure:
    f = tmp_path / "dq_logic_top.sv"
    f.write_text(text)
    return structure.check(structure.netlist(16, [f]))


TOP_HEAD = """module dq_logic_top #(parameter int unsigned Width = 16) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic [15:0] reg_rdata_o,
  output logic a_o,
  output logic b_o
);
  logic [1:0] s_q;
  logic rst_n;
  always_ff @(posedge clk_i or negedge rst_ni) if (!rst_ni) s_q <= '0; else s_q <= {s_q[0], 1'b1};
  assign rst_n = s_q[1];
  assign reg_rdata_o = {16{d_i}};
"""


def test_known_answers(tmp_path):
    """Three small tops: both outputs from flops cleared by the synchroniser (passes); one a
    synchronous-reset flop and an internal flop with an asynchronous clear (both rules fail);
    one a gate (fails, its type named)."""
    good = _check_case(tmp_path, TOP_HEAD + """
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) begin a_o <= 0; b_o <= 0; end
    else begin a_o <= d_i; b_o <= !d_i; end
endmodule
""")
    assert good.ok and good.clk_async_bits == 4 and good.clk_output_bits == 2
    bad = _check_case(tmp_path, TOP_HEAD + """
  logic x_q;
  always_ff @(posedge clk_i) if (!rst_n) a_o <= 0; else a_o <= d_i;
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) x_q <= 0; else x_q <= d_i;
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) b_o <= 0; else b_o <= x_q;
endmodule
""")
    assert not bad.ok and set(bad.unregistered) == {"a_o"}
    assert bad.clk_async_bits == 4 and bad.clk_output_bits == 1     # x_q: not an output's
    gate = _check_case(tmp_path, TOP_HEAD + """
  logic x_q;
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) x_q <= 0; else x_q <= d_i;
  assign a_o = x_q & d_i;
  always_ff @(posedge clk_i or negedge rst_ni) if (!rst_ni) b_o <= 0; else b_o <= x_q;
endmodule
""")
    assert "a_o" in gate.unregistered and gate.off_sync == ["b_o[0]"]


def test_known_answer_set_flop(tmp_path):
    """An output from a flop that the synchroniser sets (reset value 1, as the slew code's)
    passes; the same value stored inverted in a cleared flop with an inverter to the output
    fails, the gate's type named."""
    setf = _check_case(tmp_path, TOP_HEAD + """
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) begin a_o <= 1; b_o <= 0; end
    else begin a_o <= d_i; b_o <= !d_i; end
endmodule
""")
    assert setf.ok and setf.clk_async_bits == 4 and setf.clk_output_bits == 2
    inv = _check_case(tmp_path, TOP_HEAD + """
  logic an_q;
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) begin an_q <= 0; b_o <= 0; end
    else begin an_q <= !d_i; b_o <= d_i; end
  assign a_o = !an_q;
endmodule
""")
    assert not inv.ok and set(inv.unregistered) == {"a_o"}
    assert inv.unregistered["a_o"] == ["$logic_not"] or inv.unregistered["a_o"] == ["$not"]


def test_no_yosys_fails(monkeypatch):
    monkeypatch.setattr(structure.shutil, "which", lambda name, *a, **k: None)
    with pytest.raises(structure.StructureError, match="yosys not on PATH"):
        structure.netlist(16)


def test_chains_of_the_top(top):
    """The controller's, the receive side's and the sequencer's synchronisers (a first stage
    each) and the transmit start (tx_start_q and its stage 0): five early stages, each read by
    the next stage alone."""
    assert top.chain_faults == [] and top.chain_stages == 5 and top.chains_ok


CHAIN = {"x": [("c_q", 0), ("c_q", 1)]}
CHAIN_HEAD = TOP_HEAD + """
  logic [1:0] c_q;
"""


def test_chain_known_answers(tmp_path):
    """A two-stage chain whose stage 0 feeds stage 1 alone passes, with or without a synchronous
    reset (its mux); the same with stage 0 also read by a gate or driving an output fails,
    naming the reader; a chain's net missing fails."""
    def case(body):
        f = tmp_path / "dq_logic_top.sv"
        f.write_text(CHAIN_HEAD + body + "endmodule\n")
        return structure.check(structure.netlist(16, [f]), chains=CHAIN)
    outs = """
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) begin a_o <= 0; b_o <= 0; end
    else begin a_o <= c_q[1]; b_o <= c_q[1]; end
"""
    good = case(outs + """
  always_ff @(posedge clk_i or negedge rst_ni) if (!rst_ni) c_q <= '0; else c_q <= {c_q[0], d_i};
""")
    assert good.chains_ok and good.chain_stages == 1
    sync_reset = case(outs + """
  always_ff @(posedge clk_i) if (!rst_n) c_q <= '0; else c_q <= {c_q[0], d_i};
""")
    assert sync_reset.chains_ok, sync_reset.chain_faults
    gate = case("""
  always_ff @(posedge clk_i or negedge rst_ni) if (!rst_ni) c_q <= '0; else c_q <= {c_q[0], d_i};
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) begin a_o <= 0; b_o <= 0; end
    else begin a_o <= c_q[1] & c_q[0]; b_o <= c_q[1]; end
""")
    assert not gate.chains_ok and len(gate.chain_faults) == 1
    fault = gate.chain_faults[0]
    assert "c_q[0] also feeds" in fault and ("$and" in fault or "$logic_and" in fault), fault
    other = case("""
  logic y_q;
  always_ff @(posedge clk_i or negedge rst_ni) if (!rst_ni) c_q <= '0; else c_q <= {c_q[0], d_i};
  always_ff @(posedge clk_i) y_q <= c_q[0];
  always_ff @(posedge clk_i or negedge rst_n) if (!rst_n) begin a_o <= 0; b_o <= 0; end
    else begin a_o <= c_q[1]; b_o <= y_q; end
""")
    assert not other.chains_ok and "c_q[0] also feeds $dff.D" in other.chain_faults[0]
    missing = structure.check(structure.netlist(16, [tmp_path / "dq_logic_top.sv"]),
                              chains={"y": [("no_such_q", 0), ("no_such_q", 1)]})
    assert not missing.chains_ok and "not in the netlist" in missing.chain_faults[0]


PLANTED = ROOT / "tests" / "cases" / "rtl" / "tx_ready_reads_stage0.patch"


def test_planted_stage0_read_fails_the_chain_rule(tmp_path):
    """The planted slip (tx_word_ready_o's flop reading the transmit start's stage 0) applied to
    a copy of ip/rtl: the chain rule fails on rst_tx_sync_q[0], while the output rules and the
    lint pass at Width 16 let it through (the reason the rule exists)."""
    assert PLANTED.read_text().startswith("deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("patch not on PATH: the planted slip cannot be applied")
    rtl = tmp_path / "ip" / "rtl"
    shutil.copytree(ROOT / "ip" / "rtl", rtl)
    r = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(PLANTED)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    files = sorted(rtl.glob("*.sv"))
    mut = structure.check(structure.netlist(16, files))
    assert mut.ok                                    # the output rules let it through
    assert not mut.chains_ok
    assert [f for f in mut.chain_faults if "rst_tx_sync_q[0] also feeds" in f], mut.chain_faults
    order = [rtl / f for f in lint.RTL_FILES]
    warns = lint.run_lint(16, lint.WAIVERS, order)
    assert warns == []                               # and so does the lint
