// Test input of the lint pass (tests/test_logic_lint.py): an unused input (UNUSEDSIGNAL) and a
// reset net read both as an asynchronous reset and as data (SYNCASYNCNET).
module lint_case #(
  parameter int unsigned Width = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] d_i,
  input  logic             spare_i,
  output logic [Width-1:0] q_o,
  output logic             r_o
);
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) q_o <= '0;
    else q_o <= d_i;
  end
  always_ff @(posedge clk_i) begin
    r_o <= !rst_ni;
  end
endmodule
