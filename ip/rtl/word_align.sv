// word_align: read training's word alignment: finds where the training burst's PRBS7 starts in the
// words of a burst, one word a cycle of the controller clock (the 500 MHz word domain).
//
// The DRAM's training burst is PRBS7 from seed Seed (1111111 000000 1 ... for 7'h7F) behind a lead
// (preamble and idle bits) whose length follows from the lane's latency and the demux's framing.
// The words come from the deserialiser's bank, framed at base_i (the alignment in use): word k
// holds stream bits base_i + k*Width ... + Width-1. The aligner keeps the last PatBits+Width-1 bits
// and, at each word, compares the PatBits-bit windows that end at each of its Width bits with the
// first PatBits bits of the burst. The first match (the earliest bit) sets found_o and align_o =
// the stream index of the burst's first bit; the aligner then freezes (no further word moves it)
// until clear_i. PatBits = 16 holds the run of six zeros that no idle line or preamble has, and a
// 16-bit window is unique within a PRBS7 period. No match: found_o stays 0. A window that would
// start before the first word is not compared.
//
// Bench: bench/logic/tb_blocks.py (every lead length), and the training in bench/logic/train.py.

module word_align #(
  parameter int unsigned Width       = 16,      // bits a word
  parameter int unsigned BitCntWidth = 12,      // width of stream bit indices
  parameter int unsigned PatBits     = 16,      // bits of the burst's start that must match
  parameter logic [6:0]  Seed        = 7'h7F    // the training burst's PRBS7 seed
) (
  input  logic                   clk_i,         // controller clock (the word domain)
  input  logic                   rst_ni,
  input  logic                   clear_i,       // a new burst: forget the last one's words
  input  logic                   valid_i,       // word_i holds the burst's next word
  input  logic [Width-1:0]       word_i,        // bit 0 first in time
  input  logic [BitCntWidth-1:0] base_i,        // stream index of word 0's first bit (static)
  output logic                   found_o,
  output logic [BitCntWidth-1:0] align_o        // stream index of the burst's first bit
);

  localparam int unsigned HistBits = PatBits + Width - 1;

  function automatic logic [PatBits-1:0] prbs7_start(input logic [6:0] seed);
    logic [6:0] s;
    logic [PatBits-1:0] p;
    s = seed;
    p = '0;
    for (int unsigned i = 0; i < PatBits; i++) begin
      p[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
    return p;
  endfunction

  localparam logic [PatBits-1:0] Pattern = prbs7_start(Seed);

  logic [HistBits-1:0]    hist_d, hist_q;       // newest bit at the top
  logic [BitCntWidth:0]   pos_d, pos_q;         // offset from base_i of the next word's first bit
  logic                   found_d, found_q;
  logic [BitCntWidth-1:0] align_d, align_q;

  // The history is datapath without reset, and clear_i leaves it as it is: a window that would
  // reach before the first word after clear_i is not compared.
  always_ff @(posedge clk_i) begin
    hist_q <= hist_d;
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      pos_q   <= '0;
      found_q <= 1'b0;
      align_q <= '0;
    end else begin
      pos_q   <= pos_d;
      found_q <= found_d;
      align_q <= align_d;
    end
  end

  // The windows that end at each bit of the new word: a match, counted only when the window starts
  // at or after the first word's first bit (its last bit's offset pos_q + j at least PatBits - 1, a
  // compare of pos_q with a constant for each j), and the earliest of them.
  logic [HistBits-1:0]      hist_new;           // the history with the new word
  logic [Width-1:0]         hit;
  logic [$clog2(Width)-1:0] first_j;
  assign hist_new = {word_i, hist_q[HistBits-1:Width]};
  always_comb begin
    for (int j = 0; j < Width; j++) begin
      hit[j] = ((j >= int'(PatBits) - 1) ||
                (pos_q >= (BitCntWidth + 1)'(int'(PatBits) - 1 - j))) &&
               (hist_new[j +: PatBits] == Pattern);
    end
    first_j = '0;
    for (int j = Width - 1; j >= 0; j--) begin  // the earliest match wins: j = 0 last assigned
      if (hit[j]) first_j = ($clog2(Width))'(j);
    end
  end

  always_comb begin
    hist_d   = hist_q;
    pos_d    = pos_q;
    found_d  = found_q;
    align_d  = align_q;
    if (clear_i) begin
      pos_d   = '0;
      found_d = 1'b0;
      align_d = '0;
    end else if (valid_i && !found_q) begin
      hist_d = hist_new;
      pos_d  = pos_q + (BitCntWidth + 1)'(Width);
      if (hit != '0) begin
        found_d = 1'b1;
        align_d = base_i + BitCntWidth'(pos_q + (BitCntWidth + 1)'(first_j) -
                                        (BitCntWidth + 1)'(PatBits - 1));
      end
    end
  end

  assign found_o = found_q;
  assign align_o = align_q;

endmodule
