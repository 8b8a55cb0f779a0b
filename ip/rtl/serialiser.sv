// serialiser: the transmit path's word-to-quarter-rate serialiser: a word of Width bits at the word
// clock to four bits a 2 GHz cycle for tx_mux4 (d_o[0] = d0, sent first; word bit 0 first).
//
// The word clock is the 2 GHz clock divided by Width/4 inside: word_i is taken at the rising edge of
// a cycle in which word_ready_o = 1 (one cycle in Width/4), so the word source runs on the same
// enable. d_o is registered: word bits 4k..4k+3 leave on the k-th cycle after the word is taken.
// (In the slice, tx_mux4 samples d_o half a 2 GHz cycle after these flops launch it.)
//
// Bench: bench/logic/tb_blocks.py (bit order), and the loop bench's lane case.

module serialiser #(
  parameter int unsigned Width = 16        // bits a word: a multiple of 4, at least 8
) (
  input  logic             clk_i,          // 2 GHz transmit clock
  input  logic             rst_ni,
  input  logic [Width-1:0] word_i,         // bit 0 first in time
  output logic             word_ready_o,   // word_i is taken at this cycle's rising edge
  output logic             word_ready_next_o, // word_ready_o of the next cycle (out of reset)
  output logic [3:0]       d_o             // d_o[0] = d0 (first), d_o[3] = d3
);

  localparam int unsigned Nibbles  = Width / 4;
  localparam int unsigned CntWidth = (Nibbles > 1) ? $clog2(Nibbles) : 1;
  localparam logic [CntWidth-1:0] LastNibble = CntWidth'(Nibbles - 1);

  logic [CntWidth-1:0] cnt_d, cnt_q;
  logic [Width-1:0]    sh_d, sh_q;         // bits still to send, next nibble in [3:0]
  logic [3:0]          d_d, d_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cnt_q <= '0;
      sh_q  <= '0;
      d_q   <= '0;
    end else begin
      cnt_q <= cnt_d;
      sh_q  <= sh_d;
      d_q   <= d_d;
    end
  end

  always_comb begin
    cnt_d = (cnt_q == LastNibble) ? '0 : cnt_q + 1'b1;
    if (cnt_q == '0) begin
      d_d  = word_i[3:0];
      sh_d = word_i >> 4;
    end else begin
      d_d  = sh_q[3:0];
      sh_d = sh_q >> 4;
    end
  end

  assign word_ready_o      = (cnt_q == '0);
  assign word_ready_next_o = (cnt_d == '0);
  assign d_o          = d_q;

endmodule
