// prbs7_chk: PRBS7 checker of the data slice's receive path (x^7 + x^6 + 1) on a burst's words, one
// word a cycle of the controller clock (the 500 MHz word domain), from a known seed.
//
// The training burst is Bits bits of PRBS7 from seed Seed; its words come aligned (word k holds
// the burst's bits k*Width ... k*Width + Width-1, bit 0 first in time). After clear_i the checker
// expects the sequence from Seed: each word is compared with the next Width bits of its own
// generator (b[n] = b[n-6] xor b[n-7], the state taking its own prediction, not the received bit,
// so one line error counts once), through a fixed mask for the word's index: the bits of the
// burst (k*Width + i < Bits) count, those after it do not. Every compared bit counts in bits_o, and
// in errs_o when it differs; so all Bits bits are compared, the seed's seven included, and a line
// stuck at either level shows errors. Counters saturate; words after the burst's last count
// nothing.
//
// Bench: bench/logic/tb_blocks.py (known streams with counted errors), and the loop bench.

module prbs7_chk #(
  parameter int unsigned Width    = 16,    // bits a word
  parameter int unsigned CntWidth = 16,    // width of the bit and error counters
  parameter int unsigned Bits     = 127,   // bits of the burst (at most 255)
  parameter logic [6:0]  Seed     = 7'h7F  // its first seven bits, most significant first
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                clear_i,     // a new burst: zero the counts, restart from Seed
  input  logic                valid_i,     // word_i holds the burst's next word
  input  logic [Width-1:0]    word_i,      // bit 0 first in time
  output logic [CntWidth-1:0] bits_o,      // bits compared
  output logic [CntWidth-1:0] errs_o       // bits that differed from the sequence
);

  // The counts never pass Bits, so the counters are $clog2(Bits + 1) bits wide (CntWidth if that is
  // narrower, and then they saturate); the outputs are CntWidth bits wide.
  localparam int unsigned BitsW = $clog2(Bits + 1);
  localparam int unsigned CntW  = (CntWidth < BitsW) ? CntWidth : BitsW;
  localparam logic [CntW-1:0] CntMax = {CntW{1'b1}};

  logic [6:0]          state_d, state_q;   // the next seven expected bits, state_q[6] first
  logic [7:0]          rem_d, rem_q;       // bits of the burst still to come
  logic [CntW-1:0]     bits_d, bits_q;
  logic [CntW-1:0]     errs_d, errs_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q <= Seed;
      rem_q   <= 8'(Bits);
      bits_q  <= '0;
      errs_q  <= '0;
    end else begin
      state_q <= state_d;
      rem_q   <= rem_d;
      bits_q  <= bits_d;
      errs_q  <= errs_d;
    end
  end

  // The expected word, the state after it, and the word's fixed mask (bits of the burst).
  logic [Width-1:0] expect_w, mask, err;
  logic [6:0]       state_next;

  always_comb begin
    logic [6:0] s;
    s = state_q;
    expect_w = '0;
    for (int unsigned i = 0; i < Width; i++) begin
      expect_w[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
      mask[i] = (rem_q > 8'(i));
    end
    state_next = s;
  end

  assign err = (word_i ^ expect_w) & mask;

  logic [CntW:0] bits_sum, errs_sum;
  assign bits_sum = {1'b0, bits_q} + (CntW + 1)'($countones(mask));
  assign errs_sum = {1'b0, errs_q} + (CntW + 1)'($countones(err));

  always_comb begin
    state_d = state_q;
    rem_d   = rem_q;
    bits_d  = bits_q;
    errs_d  = errs_q;
    if (clear_i) begin
      state_d = Seed;
      rem_d   = 8'(Bits);
      bits_d  = '0;
      errs_d  = '0;
    end else if (valid_i) begin
      state_d = state_next;
      rem_d   = (rem_q > 8'(Width)) ? rem_q - 8'(Width) : 8'd0;
      bits_d  = bits_sum[CntW] ? CntMax : bits_sum[CntW-1:0];
      errs_d  = errs_sum[CntW] ? CntMax : errs_sum[CntW-1:0];
    end
  end

  assign bits_o = CntWidth'(bits_q);
  assign errs_o = CntWidth'(errs_q);

endmodule
