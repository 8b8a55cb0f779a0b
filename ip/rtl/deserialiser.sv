// deserialiser: the receive path's quarter-rate-to-word deserialiser: four bits a clk2 cycle from
// rx_demux (q_i[0] = q0, the earliest) to words of Width bits (bit 0 first in time).
//
// The word framing comes from read training: align_i is the index, in the stream counted from the
// first nibble after reset (rx_en rising), of word 0's first bit, as word_align found it. It is
// static while the deserialiser runs. Word k holds stream bits align_i + k*Width ... + Width-1.
// A history of Width+3 bits lets a word start at any bit of a nibble. The word is registered: it is
// on word_o, with valid_o = 1, for the one cycle after the rising edge of clk2 that takes the nibble
// holding the word's last bit; word_idx_o is k (saturating). Bits before align_i make no word. The
// nibble count saturates at 2^BitCntWidth / 4 nibbles, after which no word is made.
//
// Bench: bench/logic/tb_blocks.py (every alignment against a known stream), the loop bench.

module deserialiser #(
  parameter int unsigned Width       = 16, // bits a word: a multiple of 4, at least 8
  parameter int unsigned BitCntWidth = 12  // width of stream bit indices
) (
  input  logic                   clk_i,    // clk2 from rx_demux (2 GHz)
  input  logic                   rst_ni,   // receive reset (low while rx_en = 0)
  input  logic [3:0]             q_i,      // q_i[0] = q0, earliest
  input  logic [BitCntWidth-1:0] align_i,  // stream index of word 0's first bit
  output logic [Width-1:0]       word_o,   // bit 0 first in time
  output logic                   valid_o,
  output logic [7:0]             word_idx_o
);

  localparam int unsigned HistBits = Width + 3;
  localparam int unsigned NibWidth = BitCntWidth - 2;
  localparam logic [NibWidth-1:0] NibMax = {NibWidth{1'b1}};

  logic [HistBits-1:0]    hist_d, hist_q;  // newest bit at the top
  logic [NibWidth-1:0]    nib_d, nib_q;    // index of the nibble arriving this cycle
  logic [BitCntWidth-1:0] end_d, end_q;    // stream index of the next word's last bit
  logic                   started_d, started_q;
  logic [Width-1:0]       word_d, word_q;
  logic                   valid_d, valid_q;
  logic [7:0]             idx_d, idx_q, idx_out_d, idx_out_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      hist_q    <= '0;
      nib_q     <= '0;
      end_q     <= '0;
      started_q <= 1'b0;
      word_q    <= '0;
      valid_q   <= 1'b0;
      idx_q     <= '0;
      idx_out_q <= '0;
    end else begin
      hist_q    <= hist_d;
      nib_q     <= nib_d;
      end_q     <= end_d;
      started_q <= started_d;
      word_q    <= word_d;
      valid_q   <= valid_d;
      idx_q     <= idx_d;
      idx_out_q <= idx_out_d;
    end
  end

  logic [BitCntWidth-1:0] e;
  logic                   hit;
  assign e   = started_q ? end_q : (align_i + BitCntWidth'(Width - 1));
  assign hit = (e[BitCntWidth-1:2] == nib_q) && (nib_q != NibMax);

  always_comb begin
    hist_d    = {q_i, hist_q[HistBits-1:4]};
    nib_d     = (nib_q == NibMax) ? nib_q : nib_q + 1'b1;
    started_d = 1'b1;
    end_d     = e;
    word_d    = word_q;
    valid_d   = 1'b0;
    idx_d     = idx_q;
    idx_out_d = idx_out_q;
    if (hit) begin
      // The word's last bit is bit e[1:0] of this nibble, at hist_d[HistBits-4+e[1:0]].
      word_d    = hist_d[{3'b000, e[1:0]} +: Width];
      valid_d   = 1'b1;
      end_d     = e + BitCntWidth'(Width);
      idx_out_d = idx_q;
      idx_d     = (idx_q == 8'hFF) ? idx_q : idx_q + 1'b1;
    end
  end

  assign word_o     = word_q;
  assign valid_o    = valid_q;
  assign word_idx_o = idx_out_q;

endmodule
