"""Structure of the logic's top (bench/logic/structure.py, which the logic bench's `structure` case
runs too): every output but the register bus's read data leaves from a flop with an asynchronous
clear (reset needs no clock), those of the controller clock cleared by its reset synchroniser, and
that domain's asynchronous-clear flops are the synchroniser's two and those that drive outputs.
Yosys reads ip/rtl as the flow does (read_slang, built in; Width 16). A missing Yosys fails (this
check cannot run without it). The known answers: small modules of tests/cases/rtl, one output of
each kind."""
from __future__ import annotations

from pathlib import Path

import pytest

from bench.logic import structure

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
