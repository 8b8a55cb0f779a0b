// Test input of the reset test (tests/test_logic_bench.py): a module whose output q_o comes from a
// flop with no reset, so it is unknown after reset, and whose output ok_o is reset.
module unreset_out (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       d_i,
  output logic [1:0] q_o,
  output logic       ok_o
);
  logic [1:0] q_q;
  logic       ok_q;
  always_ff @(posedge clk_i) begin
    if (d_i) q_q <= 2'b11;
  end
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) ok_q <= 1'b0;
    else ok_q <= 1'b1;
  end
  assign q_o  = q_q;
  assign ok_o = ok_q;
endmodule
