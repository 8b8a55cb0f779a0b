// zq_cal: ZQ calibration FSM of the data slice. It drives the codes of the ZQ replica
// (zq_replica) and reads the clocked ZQ comparator (zq_comparator), and hands the calibrated
// pull-up and pull-down codes to the driver (the register block may override them).
//
// Sequence, after a start_i pulse (every code change is followed by SettleCycles clk cycles before
// the comparator is sampled):
//   1. level check, low:  sel_pd = 0, pull-up all-off. The ZQ pin sits at ground, so the comparator
//      must read 0; the FSM waits up to TimeoutCycles cycles for it, else fail_why = 3 (time-out).
//   2. level check, high: sel_pd = 1, pull-up all-on, pull-down all-off. zqmid sits at VDDQ, so the
//      comparator must read 1; again at most TimeoutCycles cycles, else fail_why = 3.
//      (Checks 1 and 2 together catch a comparator stuck at either level as a time-out; a comparator
//      stuck at 0 would otherwise look like a ZQ resistor out of range.)
//   3. pull-up pass (sel_pd = 0, pull-up replica against the 240 ohm ZQ resistor):
//      up:   code 1, 2, ... until cmp reads 1; c_up = that code (the first code with R_pu < R_zq);
//      down: code MaxCode (must read 1), then MaxCode-1, ... until cmp reads 0; c_dn = that code
//            (the first code with R_pu > R_zq coming down).
//      Out of range: no flip up to MaxCode, a flip at the first step (c_up = 1 or c_dn = MaxCode-1),
//      all-on reading 0, or a down pass that reaches code 0 -> fail_why = 1.
//   4. pull-down pass (sel_pd = 1, the second pull-up replica at the calibrated pull-up code over the
//      pull-down replica): first the FSM waits (at most TimeoutCycles) for cmp = 1 at pull-down
//      all-off, else fail_why = 3; then the same two searches with the levels swapped (up until cmp
//      reads 0, down from all-on until it reads 1); out of range -> fail_why = 2.
//   Each pass's code is the average of its two flip codes, rounded half up:
//      code = (c_up + c_dn + 1) >> 1.
//   For a clean comparator c_dn = c_up - 1 and the code is c_up: the weakest code on the strong side
//   of the trip point. Comparator hysteresis or noise moves c_up and c_dn apart in opposite
//   directions; the average sits between them. When |c_up - c_dn| > DisagreeCodes the passes
//   disagree -> fail_why = 4.
// End: done_o = 1 (held until the next start_i). On success pu_code_o / pd_code_o hold the codes.
// On a failure fail_o = 1, fail_why_o says why, and both code outputs return to 0 (every leg off), so
// that no code at an end of the range is ever presented as a result.
//
// cmp_i is taken as synchronous to clk_i: the comparator is clocked by clk_i gated with cmp_en_o,
// and SettleCycles covers the replica's settling and the comparator's clock-to-out.
//
// Bench: bench/logic/test_zq_cal.py (cocotb, Icarus), and the ZQ cases of bench/logic/run.py.

module zq_cal #(
  parameter int unsigned CodeWidth     = 6,
  parameter int unsigned SettleCycles  = 8,   // clk cycles from a code change to the sample
  parameter int unsigned TimeoutCycles = 64   // cycles to wait for the first expected level
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,     // pulse: run pull-up then pull-down calibration
  input  logic                 cmp_i,       // comparator out (1 = selected node above VDDQ/2)
  output logic                 cmp_en_o,    // 1 while the comparator is to be clocked
  output logic                 sel_pd_o,    // 0: ZQ pin (pull-up vs 240 ohm); 1: zqmid
  output logic [CodeWidth-1:0] pu_code_o,   // replica pull-up code (the driver's, once done)
  output logic [CodeWidth-1:0] pd_code_o,   // replica pull-down code
  output logic                 busy_o,
  output logic                 done_o,      // ended, either way; holds until the next start_i
  output logic                 fail_o,      // flagged failure
  output logic [2:0]           fail_why_o   // 0 none, 1 pull-up out of range, 2 pull-down out
                                            // of range, 3 comparator time-out, 4 passes disagree
);

  localparam logic [CodeWidth-1:0] MaxCode  = {CodeWidth{1'b1}};
  localparam logic [CodeWidth-1:0] OneCode  = CodeWidth'(1);
  localparam logic [CodeWidth-1:0] ZeroCode = '0;
  localparam int unsigned DisagreeCodes = 4;  // largest |c_up - c_dn| taken as one trip point
  localparam int unsigned CntMax = SettleCycles + TimeoutCycles;
  localparam int unsigned CntWidth = $clog2(CntMax + 2);

  localparam logic [2:0] WhyNone    = 3'd0;
  localparam logic [2:0] WhyPuRange = 3'd1;
  localparam logic [2:0] WhyPdRange = 3'd2;
  localparam logic [2:0] WhyTimeout = 3'd3;
  localparam logic [2:0] WhyDisagree = 3'd4;

  typedef enum logic [3:0] {
    StIdle,
    StChkLo,     // sel_pd = 0, pu all-off: wait for cmp = 0
    StChkHi,     // sel_pd = 1, pu all-on, pd all-off: wait for cmp = 1
    StPuUp,      // add pull-up legs until cmp = 1
    StPuAllOn,   // pull-up all-on: must read 1
    StPuDn,      // remove pull-up legs until cmp = 0
    StPdWait,    // sel_pd = 1, pu calibrated, pd all-off: wait for cmp = 1
    StPdUp,      // add pull-down legs until cmp = 0
    StPdAllOn,   // pull-down all-on: must read 0
    StPdDn,      // remove pull-down legs until cmp = 1
    StDone,
    StFail
  } state_e;

  state_e               state_d, state_q;
  logic [CntWidth-1:0]  cnt_d, cnt_q;
  logic                 sel_pd_d, sel_pd_q;
  logic [CodeWidth-1:0] pu_d, pu_q;
  logic [CodeWidth-1:0] pd_d, pd_q;
  logic [CodeWidth-1:0] c_up_d, c_up_q;
  logic [2:0]           why_d, why_q;

  // The state register: nothing but reset and the next state.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= StIdle;
      cnt_q    <= '0;
      sel_pd_q <= 1'b0;
      pu_q     <= '0;
      pd_q     <= '0;
      c_up_q   <= '0;
      why_q    <= WhyNone;
    end else begin
      state_q  <= state_d;
      cnt_q    <= cnt_d;
      sel_pd_q <= sel_pd_d;
      pu_q     <= pu_d;
      pd_q     <= pd_d;
      c_up_q   <= c_up_d;
      why_q    <= why_d;
    end
  end

  // Settled: SettleCycles cycles since the last code change. Timed out: TimeoutCycles more.
  logic settled, timed_out;
  assign settled   = (cnt_q >= CntWidth'(SettleCycles));
  assign timed_out = (cnt_q >= CntWidth'(CntMax));

  // Average of the two flip codes, rounded half up, and the disagreement test. `code_now` is the
  // code being searched in the current pass (the down pass's flip code).
  logic [CodeWidth-1:0] code_now;
  logic [CodeWidth:0]   avg_sum;
  logic [CodeWidth-1:0] avg_code;
  logic [CodeWidth-1:0] spread;
  logic                 disagree;
  assign code_now = sel_pd_q ? pd_q : pu_q;
  assign avg_sum  = {1'b0, c_up_q} + {1'b0, code_now} + {{CodeWidth{1'b0}}, 1'b1};
  assign avg_code = avg_sum[CodeWidth:1];
  assign spread   = (c_up_q >= code_now) ? (c_up_q - code_now) : (code_now - c_up_q);
  assign disagree = (spread > CodeWidth'(DisagreeCodes));

  always_comb begin
    // Defaults: hold everything, count settle cycles.
    state_d  = state_q;
    cnt_d    = (cnt_q == CntWidth'(CntMax + 1)) ? cnt_q : cnt_q + 1'b1;
    sel_pd_d = sel_pd_q;
    pu_d     = pu_q;
    pd_d     = pd_q;
    c_up_d   = c_up_q;
    why_d    = why_q;

    unique case (state_q)
      StIdle, StDone, StFail: begin
        cnt_d = '0;
        if (start_i) begin
          state_d  = StChkLo;
          sel_pd_d = 1'b0;
          pu_d     = ZeroCode;
          pd_d     = ZeroCode;
          c_up_d   = ZeroCode;
          why_d    = WhyNone;
        end
      end

      StChkLo: begin
        if (settled) begin
          if (!cmp_i) begin
            state_d  = StChkHi;
            cnt_d    = '0;
            sel_pd_d = 1'b1;
            pu_d     = MaxCode;
            pd_d     = ZeroCode;
          end else if (timed_out) begin
            state_d = StFail;
            why_d   = WhyTimeout;
          end
        end
      end

      StChkHi: begin
        if (settled) begin
          if (cmp_i) begin
            state_d  = StPuUp;
            cnt_d    = '0;
            sel_pd_d = 1'b0;
            pu_d     = OneCode;
            pd_d     = ZeroCode;
          end else if (timed_out) begin
            state_d = StFail;
            why_d   = WhyTimeout;
          end
        end
      end

      StPuUp: begin
        if (settled) begin
          cnt_d = '0;
          if (cmp_i) begin
            if (pu_q == OneCode) begin        // flipped at the first step
              state_d = StFail;
              why_d   = WhyPuRange;
            end else begin
              state_d = StPuAllOn;
              c_up_d  = pu_q;
              pu_d    = MaxCode;
            end
          end else if (pu_q == MaxCode) begin // no flip over the whole range
            state_d = StFail;
            why_d   = WhyPuRange;
          end else begin
            pu_d = pu_q + 1'b1;
          end
        end
      end

      StPuAllOn: begin
        if (settled) begin
          cnt_d = '0;
          if (cmp_i) begin
            state_d = StPuDn;
            pu_d    = MaxCode - 1'b1;
          end else begin
            state_d = StFail;
            why_d   = WhyPuRange;
          end
        end
      end

      StPuDn: begin
        if (settled) begin
          cnt_d = '0;
          if (!cmp_i) begin
            if (pu_q == MaxCode - 1'b1) begin // flipped back at the first step
              state_d = StFail;
              why_d   = WhyPuRange;
            end else if (disagree) begin
              state_d = StFail;
              why_d   = WhyDisagree;
            end else begin
              state_d  = StPdWait;
              pu_d     = avg_code;
              sel_pd_d = 1'b1;
              pd_d     = ZeroCode;
            end
          end else if (pu_q == ZeroCode) begin // never flipped back
            state_d = StFail;
            why_d   = WhyPuRange;
          end else begin
            pu_d = pu_q - 1'b1;
          end
        end
      end

      StPdWait: begin
        if (settled) begin
          if (cmp_i) begin
            state_d = StPdUp;
            cnt_d   = '0;
            pd_d    = OneCode;
          end else if (timed_out) begin
            state_d = StFail;
            why_d   = WhyTimeout;
          end
        end
      end

      StPdUp: begin
        if (settled) begin
          cnt_d = '0;
          if (!cmp_i) begin
            if (pd_q == OneCode) begin
              state_d = StFail;
              why_d   = WhyPdRange;
            end else begin
              state_d = StPdAllOn;
              c_up_d  = pd_q;
              pd_d    = MaxCode;
            end
          end else if (pd_q == MaxCode) begin
            state_d = StFail;
            why_d   = WhyPdRange;
          end else begin
            pd_d = pd_q + 1'b1;
          end
        end
      end

      StPdAllOn: begin
        if (settled) begin
          cnt_d = '0;
          if (!cmp_i) begin
            state_d = StPdDn;
            pd_d    = MaxCode - 1'b1;
          end else begin
            state_d = StFail;
            why_d   = WhyPdRange;
          end
        end
      end

      StPdDn: begin
        if (settled) begin
          cnt_d = '0;
          if (cmp_i) begin
            if (pd_q == MaxCode - 1'b1) begin
              state_d = StFail;
              why_d   = WhyPdRange;
            end else if (disagree) begin
              state_d = StFail;
              why_d   = WhyDisagree;
            end else begin
              state_d = StDone;
              pd_d    = avg_code;
            end
          end else if (pd_q == ZeroCode) begin
            state_d = StFail;
            why_d   = WhyPdRange;
          end else begin
            pd_d = pd_q - 1'b1;
          end
        end
      end

      default: begin
        state_d = StFail;
        why_d   = WhyTimeout;
      end
    endcase

    // A failure leaves every leg off: no end-of-range code is presented as a result.
    if (state_d == StFail && state_q != StFail) begin
      pu_d     = ZeroCode;
      pd_d     = ZeroCode;
      sel_pd_d = 1'b0;
    end
  end

  assign cmp_en_o   = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
  assign busy_o     = cmp_en_o;
  assign done_o     = (state_q == StDone) || (state_q == StFail);
  assign fail_o     = (state_q == StFail);
  assign fail_why_o = why_q;
  assign sel_pd_o   = sel_pd_q;
  assign pu_code_o  = pu_q;
  assign pd_code_o  = pd_q;

endmodule
