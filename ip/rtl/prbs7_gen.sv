// prbs7_gen: PRBS7 word generator of the data slice's transmit path (polynomial x^7 + x^6 + 1).
//
// The sequence is that of the Fibonacci register b[n] = b[n-6] xor b[n-7]: the state holds the next
// seven bits, state[6] first, so that the seed 7'h7F starts 1111111 000000 1 ... (the sequence of the
// project's PRBS7 measurement). word_o is the current word, bit 0 first in time (the serialiser sends
// word bit 0 as d0). next_i moves to the following word; load_i restarts from Seed.
//
// Bench: bench/logic/tb_blocks.py (words against the Python PRBS7), and the loop bench's lane case.

module prbs7_gen #(
  parameter int unsigned Width = 16,       // bits a word
  parameter logic [6:0]  Seed  = 7'h7F     // first seven bits, most significant first
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             load_i,         // restart: the next word is the sequence's first
  input  logic             next_i,         // advance to the next word
  output logic [Width-1:0] word_o          // current word, bit 0 first in time
);

  logic [6:0]       state_d, state_q;
  logic [6:0]       state_next;
  logic [Width-1:0] word;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
    end else begin
      state_q <= state_d;
    end
  end

  // Width bits from the state, and the state after them.
  always_comb begin
    logic [6:0] s;
    s = state_q;
    word = '0;
    for (int unsigned i = 0; i < Width; i++) begin
      word[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
    state_next = s;
  end

  always_comb begin
    state_d = state_q;
    if (load_i) begin
      state_d = Seed;
    end else if (next_i) begin
      state_d = state_next;
    end
  end

  assign word_o = word;

endmodule
