// word_align: read training's word alignment: finds where the training burst's PRBS7 starts in the
// stream that rx_demux hands over, four bits a clk2 cycle.
//
// The DRAM's training burst is PRBS7 from seed Seed (1111111 000000 1 ... for 7'h7F) behind a lead
// (preamble and idle bits) whose length follows from the lane's latency and the demux's framing. The
// aligner keeps the last PatBits+3 bits and, at every cycle, compares the PatBits-bit windows that
// end at each of the four new bits with the first PatBits bits of the burst. The first match (the
// earliest bit) sets found_o and align_o = the stream index (counted from the first nibble after
// reset) of the burst's first bit. PatBits = 16 holds the run of six zeros that no idle line or
// preamble has, and a 16-bit window is unique within a PRBS7 period. No match: found_o stays 0.
//
// Bench: bench/logic/tb_blocks.py (every lead length), and the training in bench/logic/train.py.

module word_align #(
  parameter int unsigned BitCntWidth = 12,      // width of stream bit indices
  parameter int unsigned PatBits     = 16,      // bits of the burst's start that must match
  parameter logic [6:0]  Seed        = 7'h7F    // the training burst's PRBS7 seed
) (
  input  logic                   clk_i,         // clk2 from rx_demux
  input  logic                   rst_ni,        // receive reset (low while rx_en = 0)
  input  logic [3:0]             q_i,           // q_i[0] = q0, earliest
  output logic                   found_o,
  output logic [BitCntWidth-1:0] align_o        // stream index of the burst's first bit
);

  localparam int unsigned HistBits = PatBits + 3;
  localparam int unsigned NibWidth = BitCntWidth - 2;
  localparam logic [NibWidth-1:0] NibMax = {NibWidth{1'b1}};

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
  logic [NibWidth-1:0]    nib_d, nib_q;
  logic                   found_d, found_q;
  logic [BitCntWidth-1:0] align_d, align_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q  <= '0;
      nib_q   <= '0;
      found_q <= 1'b0;
      align_q <= '0;
    end else begin
      hist_q  <= hist_d;
      nib_q   <= nib_d;
      found_q <= found_d;
      align_q <= align_d;
    end
  end

  always_comb begin
    logic [BitCntWidth-1:0] last_idx;
    last_idx = '0;
    hist_d  = {q_i, hist_q[HistBits-1:4]};
    nib_d   = (nib_q == NibMax) ? nib_q : nib_q + 1'b1;
    found_d = found_q;
    align_d = align_q;
    if (!found_q && nib_q != NibMax) begin
      for (int j = 3; j >= 0; j--) begin       // the earliest match wins: j = 0 last assigned
        last_idx = {nib_q, 2'b00} + BitCntWidth'(j);
        if (last_idx >= BitCntWidth'(PatBits - 1) && hist_d[j +: PatBits] == Pattern) begin
          found_d = 1'b1;
          align_d = last_idx - BitCntWidth'(PatBits - 1);
        end
      end
    end
  end

  assign found_o = found_q;
  assign align_o = align_q;

endmodule
