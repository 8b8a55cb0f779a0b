// deserialiser: the receive path's quarter-rate-to-word deserialiser: four bits a clk2 cycle from
// rx_demux to words of Width bits (bit 0 first in time), and the bank of a training burst's words.
//
// Only what must run at 2 GHz is here: q_i registered on entry, the history shift, the nibble
// counter and the framing. q_q takes the nibble at each rising edge; the stream index counts from
// the nibble that q_q holds in the first cycle after reset (rst_ni is released through the top's
// two-flop synchroniser on clk2, which takes the first nibble of a burst: a fixed shift of four
// bits that the alignment absorbs).
// The framing comes from read training: align_i is the index, in that stream, of word 0's first
// bit, as word_align found it. It is static while the deserialiser runs (a controller register:
// the last bit's nibble, the mux select and the word count's end are derived from it outside the
// 2 GHz paths). Word k holds stream bits align_i + k*Width ... + Width-1. A history of Width+3
// bits lets a word start at any bit of a nibble. The framing flag hit_q is a register, set one
// cycle ahead from a compare of the nibble counter with a static value (first word) and from a
// down-counter of the nibbles of a word (the words after it). The word is registered: it is on
// word_o, with valid_o = 1, for the one cycle after the rising edge of clk2 that takes it from the
// history (one edge after the edge that takes the nibble holding its last bit); word_idx_o is k
// (saturating). Bits before align_i make no word. The nibble count saturates at 2^BitCntWidth / 4
// nibbles, after which no word is made (a first word that would end there is never made).
// Bank: the training burst's BurstBits bits from align_i, for the controller side's checks. Words
// 0 .. BankWords-2 shift into bank_o as they are made (word 0 at the bottom once all are in); the
// last word is taken apart, by its own framing flag, at the nibble that holds the burst's last bit
// (align_i + BurstBits - 1), so that no clk2 edge after the burst's own is needed: it holds stream
// bits align_i + BurstBits - Width ... align_i + BurstBits - 1, at the top of bank_o. done_o is set,
// a register, at the edge that takes it (every other bank word ends earlier); bank and flag are then
// static until reset (the controller side reads the bank after done_o has passed its two flops).
//
// Bench: bench/logic/tb_blocks.py (every alignment against a known stream), the loop bench.

module deserialiser #(
  parameter int unsigned Width       = 16, // bits a word: a multiple of 4, at least 8
  parameter int unsigned BitCntWidth = 12, // width of stream bit indices
  parameter int unsigned BurstBits   = 127  // bits of a training burst (more than 2 * Width)
) (
  input  logic                       clk_i,    // clk2 from rx_demux (2 GHz)
  input  logic                       rst_ni,   // receive reset (synchronised release)
  input  logic [3:0]                 q_i,      // q_i[0] = q0, earliest
  input  logic [BitCntWidth-1:0]     align_i,  // stream index of word 0's first bit (static)
  output logic [Width-1:0]           word_o,   // bit 0 first in time
  output logic                       valid_o,
  output logic [7:0]                 word_idx_o,
  output logic [(BurstBits+Width-1)/Width*Width-1:0] bank_o,  // words 0 .. BankWords-2, the last
  output logic                       done_o    // the bank is full (a register)
);

  localparam int unsigned BankWords = (BurstBits + Width - 1) / Width;
  localparam int unsigned HistBits = Width + 3;
  localparam int unsigned NibWidth = BitCntWidth - 2;
  localparam int unsigned NibWord  = Width / 4;                 // nibbles a word
  localparam int unsigned CntW     = (NibWord > 1) ? $clog2(NibWord) : 1;
  localparam logic [NibWidth-1:0] NibMax = {NibWidth{1'b1}};
  localparam int unsigned ShiftBits = (BankWords - 1) * Width;   // the bank's shifted words

  // Static values from align_i (widened by a bit: a first word past the count's end never hits).
  logic [BitCntWidth:0] last_bit;                               // stream index of word 0's last bit
  logic [NibWidth:0]    first_nib_m1;                           // its nibble's index, minus one
  logic [1:0]           sel;                                    // its place in that nibble
  assign last_bit     = {1'b0, align_i} + (BitCntWidth + 1)'(Width - 1);
  assign first_nib_m1 = last_bit[BitCntWidth:2] - 1'b1;         // >= 1 - 1: Width >= 8
  assign sel          = last_bit[1:0];
  // The same for the burst's last bit, which ends the bank's last word.
  logic [BitCntWidth:0] end_bit;
  logic [NibWidth:0]    end_nib_m1;
  logic [1:0]           end_sel;
  assign end_bit    = {1'b0, align_i} + (BitCntWidth + 1)'(BurstBits - 1);
  assign end_nib_m1 = end_bit[BitCntWidth:2] - 1'b1;
  assign end_sel    = end_bit[1:0];

  logic [3:0]          q_q;                                     // the nibble taken, registered
  logic [HistBits-1:0] hist_d, hist_q;                          // newest bit at the top
  logic [NibWidth-1:0] nib_d, nib_q;                            // index of the nibble in q_q
  logic                hit_d, hit_q;                            // q_q holds a word's last bit
  logic [CntW-1:0]     cnt_d, cnt_q;                            // nibbles to the next word's end
  logic                started_d, started_q;
  logic [Width-1:0]    word_d, word_q;
  logic                valid_q;
  logic [7:0]          idx_d, idx_q, idx_out_d, idx_out_q;
  logic [ShiftBits-1:0] bank_d, bank_q;
  logic                 full_d, full_q;    // the shifted words are in
  logic                 last_hit_d, last_hit_q;  // q_q holds the burst's last bit
  logic [Width-1:0]     last_d, last_q;    // the bank's last word
  logic                 done_d, done_q;

  // Datapath registers without reset. The entry register: its first value after reset is the
  // burst's first nibble that the synchroniser leaves, and nothing reads it before the history
  // does. The history: a word is taken from it only at its framing flag, and every bit of a word
  // (from align_i on) is a stream bit shifted in after reset. The word register, the bank and its
  // last word keep their reset: they feed word_o and bank_o directly.
  always_ff @(posedge clk_i) begin
    q_q    <= q_i;
    hist_q <= hist_d;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      nib_q     <= '0;
      hit_q     <= 1'b0;
      cnt_q     <= '0;
      started_q <= 1'b0;
      word_q    <= '0;
      valid_q   <= 1'b0;
      idx_q     <= '0;
      idx_out_q <= '0;
      full_q    <= 1'b0;
      bank_q    <= '0;
      last_hit_q <= 1'b0;
      last_q    <= '0;
      done_q    <= 1'b0;
    end else begin
      nib_q     <= nib_d;
      hit_q     <= hit_d;
      cnt_q     <= cnt_d;
      started_q <= started_d;
      word_q    <= word_d;
      valid_q   <= hit_q;
      idx_q     <= idx_d;
      idx_out_q <= idx_out_d;
      full_q    <= full_d;
      bank_q    <= bank_d;
      last_hit_q <= last_hit_d;
      last_q    <= last_d;
      done_q    <= done_d;
    end
  end

  always_comb begin
    hist_d    = {q_q, hist_q[HistBits-1:4]};
    nib_d     = (nib_q == NibMax) ? nib_q : nib_q + 1'b1;
    started_d = started_q || hit_q;
    cnt_d     = hit_q ? CntW'(NibWord - 1) : cnt_q - 1'b1;
    // Next cycle's framing flag: the first word at its nibble, the words after it every NibWord
    // nibbles, none once the nibble count has saturated.
    if (started_d) begin
      hit_d = (cnt_d == '0) && (nib_q != NibMax) && (nib_d != NibMax);
    end else begin
      hit_d = ({1'b0, nib_q} == first_nib_m1) && (nib_d != NibMax);
    end
    word_d    = word_q;
    idx_d     = idx_q;
    idx_out_d = idx_out_q;
    bank_d    = bank_q;
    full_d    = full_q;
    last_hit_d = !done_q && ({1'b0, nib_q} == end_nib_m1) && (nib_d != NibMax);
    last_d    = last_q;
    done_d    = done_q;
    if (last_hit_q) begin
      last_d = Width'(hist_d >> end_sel);     // hist_d[end_sel +: Width]
      done_d = 1'b1;
    end
    if (hit_q) begin
      // The word's last bit is bit sel of the nibble in q_q, at hist_d[HistBits-4+sel].
      word_d    = Width'(hist_d >> sel);      // hist_d[sel +: Width]
      idx_out_d = idx_q;
      idx_d     = (idx_q == 8'hFF) ? idx_q : idx_q + 1'b1;
      if (!full_q) begin
        bank_d = {word_d, bank_q[ShiftBits-1:Width]};
        full_d = (idx_q == 8'(BankWords - 2));
      end
    end
  end

  assign word_o     = word_q;
  assign valid_o    = valid_q;
  assign word_idx_o = idx_out_q;
  assign bank_o     = {last_q, bank_q};
  assign done_o     = done_q;

endmodule
