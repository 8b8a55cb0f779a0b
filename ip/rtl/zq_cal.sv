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
//   of the trip point. The replica's half-weight legs (zq_replica, on while calibrating: half = 1)
//   add half an LSB to the compared side, so the trip point lies half a code weak of the target
//   and c_up is the code nearest to it. Comparator hysteresis or noise moves c_up and c_dn apart
//   in opposite directions; the average sits between them (where it falls on a whole code, the
//   trip lay within the hysteresis of a middle between two codes, and either is within half a
//   code and the hysteresis of the target). When |c_up - c_dn| > DisagreeCodes the passes
//   disagree -> fail_why = 4.
// Tracking calibration (track_i = 1 with start_i; a warm start, from the codes calibrated before,
// pu_from_i and pd_from_i): the same level checks 1 and 2 and the same pull-down wait of step 4,
// but each pass starts at its stored code instead of sweeping from all-off and all-on:
//   first:  the stored code (code 0 is taken as 1), read the comparator;
//   out:    step away from it, one code a step, towards the other side of the trip point (weaker
//           when the stored code reads strong, stronger when it reads weak) until the comparator
//           flips: the first flip code;
//   back:   step back, one code a step, from the code next to the first flip until the
//           comparator flips again: the second flip code.
//   "Strong" is cmp = 1 in the pull-up pass (R_pu < R_zq) and cmp = 0 in the pull-down pass. The
//   two flip codes are the c_up and c_dn of the full sweep (the weakest strong code coming from
//   the weak side and the strongest weak code coming from the strong side), so for a comparator
//   without memory the result is the full sweep's, from 3 comparator reads a pass when nothing
//   drifted (about 90 cycles for both passes with SettleCycles = 8, against about 1,200).
//   Out of range, as in the full sweep (fail_why 1 pull-up, 2 pull-down): strong at code 1 (one
//   leg is already strong: the full sweep's flip at its first step), weak at MaxCode (all-on does
//   not reach the trip point), or a strong flip code of MaxCode (the full sweep's down pass
//   flipping back at its first step). The flip codes disagreeing by more than DisagreeCodes:
//   fail_why 4. The tracking walk never visits code 0, and a drift of any size is followed, one
//   code a step, up to the end of the range.
// End: done_o = 1 (held until the next start_i). On success pu_code_o / pd_code_o hold the codes.
// On a failure fail_o = 1, fail_why_o says why, and both code outputs return to 0 (every leg off), so
// that no code at an end of the range is ever presented as a result.
// Restart: start_i begins a new calibration from any state (one in progress is dropped: the codes
// and sel_pd start again from the level check's, all-off); abort_i (the sequencer left its ZQ
// step, by its time-out or a new start or map) drops a calibration in progress and waits in idle
// with every leg off, sel_pd = 0 and cmp_en_o low; done and failed calibrations keep their result.
// Every wait is bounded: a level by TimeoutCycles, a search by the code range.
//
// cmp_i is taken as synchronous to clk_i: the comparator is clocked by clk_i gated with cmp_en_o,
// a flop (the busy decode of the next state, so high in the same cycles as the state machine is
// busy). cmp_i passes one flop (cmp_q) before the next-state logic; SettleCycles, counted from a
// code change to the sample of cmp_q, covers the replica's settling, the comparator's
// clock-to-out and that cycle. The replica's half input is cmp_en_o (the half-weight legs on
// while the state machine calibrates).
//
// Bench: bench/logic/tb_zq.py (cocotb, Icarus: the model's comparator, and one with hysteresis or
// seeded noise for the average and the passes-disagree flag), and the ZQ cases of
// bench/logic/run.py.

module zq_cal #(
  parameter int unsigned CodeWidth     = 6,
  parameter int unsigned SettleCycles  = 8,   // clk cycles from a code change to the sample
  parameter int unsigned TimeoutCycles = 64   // cycles to wait for the first expected level
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,     // pulse: run pull-up then pull-down calibration
                                            // (from any state: one in progress is dropped)
  input  logic                 abort_i,     // pulse: drop a calibration in progress (to idle)
  input  logic                 track_i,     // with start_i: tracking from pu_from_i, pd_from_i
  input  logic [CodeWidth-1:0] pu_from_i,   // stored codes (tracking only)
  input  logic [CodeWidth-1:0] pd_from_i,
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
    StTrk,       // tracking: a pass from its stored code (tph_q: the phase)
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
  logic                 trk_d, trk_q;       // tracking calibration
  logic                 tup_d, tup_q;       // tracking: stepping stronger (1) or weaker (0)
  logic [CodeWidth-1:0] pdf_d, pdf_q;       // tracking: the pull-down pass's stored code
  typedef enum logic [1:0] {
    TrkFirst,    // the stored code
    TrkOut,      // away from it until cmp flips
    TrkBack      // back until cmp flips again
  } tph_e;
  tph_e                 tph_d, tph_q;
  logic                 cmp_q;              // the comparator's output, registered once
  logic                 cmp_en_q;           // the comparator's enable, a flop

  // The comparator's output passes one flop before the next-state logic (its SettleCycles wait
  // absorbs the cycle), and its clock enable leaves from a flop: the busy decode of the next
  // state, so it is high in exactly the cycles that the state register is out of rest.
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      cmp_q    <= 1'b0;
    end else begin
      cmp_q    <= cmp_i;
    end
  end

  // The flops whose outputs leave the logic (to the ZQ replica and comparator: cmp_en_o,
  // sel_pd_o, pu_code_o, pd_code_o): rst_ni, the top's reset synchroniser's output, clears them
  // asynchronously, so the replica's legs are off and the comparator's clock disabled during
  // reset whether clk_i runs or not (dq_logic_top's header); they leave reset at the same edge as
  // the state register, which keeps the synchronous reset.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cmp_en_q <= 1'b0;
      sel_pd_q <= 1'b0;
      pu_q     <= '0;
      pd_q     <= '0;
    end else begin
      cmp_en_q <= (state_d != StIdle) && (state_d != StDone) && (state_d != StFail);
      sel_pd_q <= sel_pd_d;
      pu_q     <= pu_d;
      pd_q     <= pd_d;
    end
  end

  // The state register: nothing but reset and the next state.
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q  <= StIdle;
      cnt_q    <= '0;
      c_up_q   <= '0;
      why_q    <= WhyNone;
      trk_q    <= 1'b0;
      tup_q    <= 1'b0;
      pdf_q    <= '0;
      tph_q    <= TrkFirst;
    end else begin
      state_q  <= state_d;
      cnt_q    <= cnt_d;
      c_up_q   <= c_up_d;
      why_q    <= why_d;
      trk_q    <= trk_d;
      tup_q    <= tup_d;
      pdf_q    <= pdf_d;
      tph_q    <= tph_d;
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

  // Tracking: the comparator reads the strong side of the trip point (cmp = 1 on the pull-up pass,
  // 0 on the pull-down pass); the strong flip code (of the two, the one that read strong).
  logic                 is_strong;
  logic [CodeWidth-1:0] strong_flip;
  assign is_strong   = sel_pd_q ? !cmp_q : cmp_q;
  assign strong_flip = tup_q ? code_now : c_up_q;   // back stepping stronger: this code

  // One incrementer and one decrementer of the code under test, shared by every search.
  logic [CodeWidth-1:0] code_up, code_dn;
  logic                 at_max, at_one;
  assign code_up = code_now + 1'b1;
  assign code_dn = code_now - 1'b1;
  assign at_max  = (code_now == MaxCode);
  assign at_one  = (code_now == OneCode);

  always_comb begin
    logic trk_step;   // tracking: step the code under test one code ...
    logic trk_dir;    // ... stronger (1) or weaker (0)
    trk_step = 1'b0;
    trk_dir  = 1'b0;
    // Defaults: hold everything, count settle cycles.
    state_d  = state_q;
    cnt_d    = (cnt_q == CntWidth'(CntMax + 1)) ? cnt_q : cnt_q + 1'b1;
    sel_pd_d = sel_pd_q;
    pu_d     = pu_q;
    pd_d     = pd_q;
    c_up_d   = c_up_q;
    why_d    = why_q;
    trk_d    = trk_q;
    tup_d    = tup_q;
    pdf_d    = pdf_q;
    tph_d    = tph_q;

    unique case (state_q)
      StIdle, StDone, StFail: begin
        cnt_d = '0;                   // start_i (below) leaves these states
      end

      StChkLo: begin
        if (settled) begin
          if (!cmp_q) begin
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
          if (cmp_q) begin
            state_d  = StPuUp;
            if (trk_q) state_d = StTrk;
            cnt_d    = '0;
            sel_pd_d = 1'b0;
            pu_d     = trk_q ? c_up_q : OneCode;   // tracking: the stored pull-up code
            tph_d    = TrkFirst;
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
          if (cmp_q) begin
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
            pu_d = code_up;
          end
        end
      end

      StPuAllOn: begin
        if (settled) begin
          cnt_d = '0;
          if (cmp_q) begin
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
          if (!cmp_q) begin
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
            pu_d = code_dn;
          end
        end
      end

      StPdWait: begin
        if (settled) begin
          if (cmp_q) begin
            state_d = StPdUp;
            if (trk_q) state_d = StTrk;
            cnt_d   = '0;
            pd_d    = trk_q ? pdf_q : OneCode;      // tracking: the stored pull-down code
            tph_d   = TrkFirst;
          end else if (timed_out) begin
            state_d = StFail;
            why_d   = WhyTimeout;
          end
        end
      end

      StPdUp: begin
        if (settled) begin
          cnt_d = '0;
          if (!cmp_q) begin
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
            pd_d = code_up;
          end
        end
      end

      StPdAllOn: begin
        if (settled) begin
          cnt_d = '0;
          if (!cmp_q) begin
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
          if (cmp_q) begin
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
            pd_d = code_dn;
          end
        end
      end

      // Tracking (both passes; sel_pd_q says which): code_now is the code under test. Each
      // search step goes one code in the direction trk_dir (1 stronger, 0 weaker), or is out of
      // range when the code is already at that end (MaxCode, or code 1).
      StTrk: begin
        if (settled) begin
          cnt_d = '0;
          if (tph_q == TrkFirst) begin         // the stored code: weak steps stronger,
            tup_d    = !is_strong;             // strong steps weaker
            tph_d    = TrkOut;
            trk_step = 1'b1;
            trk_dir  = !is_strong;
          end else if (is_strong != tup_q) begin  // not flipped yet: keep stepping
            trk_step = 1'b1;
            trk_dir  = tup_q;
          end else if (tph_q == TrkOut) begin  // the first flip: turn back (the code next to
            c_up_d   = code_now;               // the flip on the start's side exists: the
            tup_d    = !tup_q;                 // walk came from there)
            tph_d    = TrkBack;
            trk_step = 1'b1;
            trk_dir  = !tup_q;
          end else if (strong_flip == MaxCode) begin
            state_d = StFail;                  // only all-on reaches the trip point
            why_d   = sel_pd_q ? WhyPdRange : WhyPuRange;
          end else if (disagree) begin
            state_d = StFail;
            why_d   = WhyDisagree;
          end else if (!sel_pd_q) begin        // pull-up done: on to the pull-down pass
            state_d  = StPdWait;
            pu_d     = avg_code;
            sel_pd_d = 1'b1;
            pd_d     = ZeroCode;
          end else begin
            state_d = StDone;
            pd_d    = avg_code;
          end
        end
      end

      default: begin
        state_d = StFail;
        why_d   = WhyTimeout;
      end
    endcase

    // Tracking: one step of the pass under test, or out of range on its side.
    if (trk_step) begin
      if (trk_dir ? at_max : at_one) begin
        state_d = StFail;
        why_d   = sel_pd_q ? WhyPdRange : WhyPuRange;
      end else if (sel_pd_q) begin
        pd_d = trk_dir ? code_up : code_dn;
      end else begin
        pu_d = trk_dir ? code_up : code_dn;
      end
    end

    // A failure leaves every leg off: no end-of-range code is presented as a result.
    if (state_d == StFail && state_q != StFail) begin
      pu_d     = ZeroCode;
      pd_d     = ZeroCode;
      sel_pd_d = 1'b0;
    end

    // A start, from any state, begins a new calibration (one in progress is dropped); an abort
    // (the sequencer left its ZQ step) drops one in progress and waits in idle with every leg
    // off and the comparator's enable low. Done and failed calibrations keep their result.
    if (start_i) begin
      state_d  = StChkLo;
      cnt_d    = '0;
      sel_pd_d = 1'b0;
      pu_d     = ZeroCode;
      pd_d     = ZeroCode;
      why_d    = WhyNone;
      trk_d    = track_i;
      // Tracking: c_up holds the pull-up pass's stored code until its first flip, pdf the
      // pull-down pass's; code 0 is taken as 1 (the walk never visits code 0).
      c_up_d   = !track_i ? ZeroCode : (pu_from_i == ZeroCode) ? OneCode : pu_from_i;
      pdf_d    = (pd_from_i == ZeroCode) ? OneCode : pd_from_i;
    end else if (abort_i && busy_o) begin
      state_d  = StIdle;
      cnt_d    = '0;
      sel_pd_d = 1'b0;
      pu_d     = ZeroCode;
      pd_d     = ZeroCode;
    end
  end

  assign cmp_en_o   = cmp_en_q;
  assign busy_o     = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
  assign done_o     = (state_q == StDone) || (state_q == StFail);
  assign fail_o     = (state_q == StFail);
  assign fail_why_o = why_q;
  assign sel_pd_o   = sel_pd_q;
  assign pu_code_o  = pu_q;
  assign pd_code_o  = pd_q;

endmodule
