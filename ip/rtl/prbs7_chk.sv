// prbs7_chk: self-seeding PRBS7 checker of the data slice's receive path (x^7 + x^6 + 1).
//
// After clear_i, the first seven bits it is given (valid_i and mask_i) are its seed: they load the
// register of the last seven bits. From then on it is locked: each further bit is predicted as
// b[n] = b[n-6] xor b[n-7] from its own register (which takes the prediction, not the received bit,
// so one line error counts once), compared with the received bit, and counted in bits_o, and in
// errs_o when it differs. A seed of seven zeros locks the register at zero, where a stuck line would
// check clean: then every further bit counts as an error (zero_seed_o = 1). Counters saturate.
// Within a word, bit 0 is first in time; mask_i selects the bits of the word that are checked (a
// window of the stream at bit resolution).
//
// Bench: bench/logic/tb_blocks.py (known streams with counted errors), and the loop bench.

module prbs7_chk #(
  parameter int unsigned Width    = 16,    // bits a word
  parameter int unsigned CntWidth = 16     // width of the bit and error counters
) (
  input  logic                clk_i,
  input  logic                rst_ni,
  input  logic                clear_i,     // zero the counts; the next seven bits are the seed
  input  logic                valid_i,     // word_i holds a word this cycle
  input  logic [Width-1:0]    word_i,      // bit 0 first in time
  input  logic [Width-1:0]    mask_i,      // bits of word_i to take (1 = take)
  output logic [CntWidth-1:0] bits_o,      // bits compared (the seed excluded)
  output logic [CntWidth-1:0] errs_o,      // bits that differed from the prediction
  output logic                locked_o,    // seeded
  output logic                zero_seed_o  // the seed was all zero: every further bit is an error
);

  localparam logic [CntWidth-1:0] CntMax = {CntWidth{1'b1}};

  logic [6:0]          last_d, last_q;     // last seven bits, last_q[0] the newest
  logic [2:0]          nseed_d, nseed_q;   // seed bits taken, 0..7
  logic                zero_d, zero_q;
  logic [CntWidth-1:0] bits_d, bits_q;
  logic [CntWidth-1:0] errs_d, errs_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q  <= '0;
      nseed_q <= '0;
      zero_q  <= 1'b0;
      bits_q  <= '0;
      errs_q  <= '0;
    end else begin
      last_q  <= last_d;
      nseed_q <= nseed_d;
      zero_q  <= zero_d;
      bits_q  <= bits_d;
      errs_q  <= errs_d;
    end
  end

  // Bits of this word that are compared (chk) and that differed (err); the counts add their ones
  // at once, saturating, which is what one saturating count a bit gives: min(count + n, CntMax).
  // Every compared bit follows the seed, so the zero-seed flag it sees is the word's final one.
  logic [Width-1:0]    chk, err;
  logic [CntWidth:0]   bits_sum, errs_sum;

  always_comb begin
    logic pred;
    pred    = 1'b0;
    last_d  = last_q;
    nseed_d = nseed_q;
    zero_d  = zero_q;
    chk     = '0;
    err     = '0;
    if (!clear_i && valid_i) begin
      for (int unsigned i = 0; i < Width; i++) begin
        if (mask_i[i]) begin
          if (nseed_d < 3'd7) begin
            last_d  = {last_d[5:0], word_i[i]};
            nseed_d = nseed_d + 3'd1;
            if (nseed_d == 3'd7 && last_d == 7'd0) begin
              zero_d = 1'b1;
            end
          end else begin
            pred   = last_d[6] ^ last_d[5];
            last_d = {last_d[5:0], pred};
            chk[i] = 1'b1;
            err[i] = (pred != word_i[i]);
          end
        end
      end
    end
    err = chk & (err | {Width{zero_d}});
    if (clear_i) begin
      last_d  = '0;
      nseed_d = '0;
      zero_d  = 1'b0;
    end
  end

  assign bits_sum = {1'b0, bits_q} + (CntWidth + 1)'($countones(chk));
  assign errs_sum = {1'b0, errs_q} + (CntWidth + 1)'($countones(err));
  assign bits_d   = clear_i ? '0 : (bits_sum[CntWidth] ? CntMax : bits_sum[CntWidth-1:0]);
  assign errs_d   = clear_i ? '0 : (errs_sum[CntWidth] ? CntMax : errs_sum[CntWidth-1:0]);

  assign bits_o      = bits_q;
  assign errs_o      = errs_q;
  assign locked_o    = (nseed_q == 3'd7);
  assign zero_seed_o = zero_q;

endmodule
