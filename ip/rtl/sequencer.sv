// sequencer: brings the data slice up, step by step, each step with a time-out, and says which step
// failed. It also runs the read bursts of training (its burst engine).
//
// Steps (fail_step_o when one fails; timeout_o = 1 when it failed by its time-out):
//   1 ZQ          zq_cal runs (pull-up, then pull-down); must end within ZqStepTimeoutCycles and
//                 without its failure flag. The codes it found become the driver's (trained_pu_o/
//                 pd_o); on a failure the driver's codes return to 0. A warm start runs zq_cal's
//                 tracking calibration from the trained codes instead of its full sweep.
//   2 alignment   read bursts at a grid of points around the initial codes (vref_init_i,
//                 delay_init_i; for a warm start, the codes trained before), centre outwards in
//                 steps of AlignStepCodes (offsets 0, -s, +s, -2s, +2s, ... modulo the code range;
//                 delay inner, Vref outer), until word_align finds the burst's start; at most
//                 AlignTries bursts.
//   3 centring    read_centre maps the passing region and picks its centre (warm start: refines
//                 around the codes trained before when they still pass); the checker compares the
//                 burst's PrbsBits bits from the alignment of step 2. Within CentreTimeoutCycles.
//   4 re-alignment one burst at the centre: word_align must find the start again; its alignment is
//                 the trained one (trained_align_o), set into the deserialiser.
//   5 check       one burst at the centre: the aligner finds the same alignment, and the checker
//                 counts zero errors over all PrbsBits bits of the burst.
// Self-test map (not a training step): on map_start_i the bursts that error_map asks for run
// through the same engine at its codes, with the trained alignment; map_busy_o is high meanwhile,
// and the sequencer returns to the rest state it left (idle, done or failed; idle when the map
// ended a training).
// Restart from any state: start_i (train) and map_start_i (map) are taken in every state, start_i
// first when both come. What runs is ended cleanly first, in the cycle that takes the start: a
// burst in flight is dropped (rx_en_o low at once, the engine's drop phase then waits, as its gap,
// at least GapCycles and until the receive side's done flag has gone, at most GapTimeoutCycles,
// and gives no acknowledgement), the step's child is aborted (zq_abort_o for zq_cal, which leaves
// the replica's legs off and its comparator disabled; rc_abort_o for read_centre; map_abort_o for
// error_map) and no child's start of that cycle goes out; then the new training or map begins as
// from rest (a warm start needs the trained state: done, or a map left from done). The first
// burst after a start takes the long settle wait. There is no abort from the host: a new start
// is the way to end a training or a map.
// Every burst (burst engine): codes set (the word checks cleared), a settle wait for the Vref DAC
// and the delay line (below), rx_en_o high until the receive side says done (rx_done_i, a register
// of clk2 set once the deserialiser's bank holds the burst's PrbsWords words, synchronised here by
// two flops) or BurstTimeoutCycles pass (a time-out of the step that asked for the burst); then the
// scan: the bank's words, static once done, one a cycle (scan_valid_o, scan_idx_o) into word_align
// and prbs7_chk, whose results are taken the cycle after the last; then rx_en_o low for at least
// GapCycles, until the receive side's done flag has gone (it resets while rx_en = 0), or
// GapTimeoutCycles pass: a done flag that does not fall ends the burst as a time-out.
// Settle wait: rx_en reaches the slice W + 2 cycles after the burst's codes do (the top passes the
// codes through one more flop, CodeRegCycles, which the count includes; one cycle from the
// count's end to rx_en_o, one in the top's rx_en flop), W = BurstSettleCycles when the Vref code
// moves by at most SettleStepCodes from the previous burst's, else BurstSettleLongCycles; the first
// burst after the sequencer leaves rest (a training or a self-test map starting) always takes the
// long wait, since the codes on the slice before it were the registers' (trained or overridden).
// Why these figures: the Vref DAC (vref_dac, rx_preamp's gate as its load) settles to 1 mV of its
// new level in at most 14.3 ns after a four-code step (4 -> 0, at the bottom of the range, where
// the switch tree has the least drive) and 27.4 ns after a full-scale step (63 -> 0) at ss, the
// slow corner (the same with every wire load doubled; 8.9 and 16.8 ns at tt, 5.4 and 10.2 ns at
// ff): the vref_dac block bench, `signoff sim bench/blocks/blocks.toml blk_vref_dac --corner C
// --at cwire=0.15e-15 -j 1` and, at ss, `--at cwire=0.30e-15`, at commit 3e0fb56 (the DAC with
// its 1.5 pF of decoupling; the table of ip/spice/vref_dac.sp's header). At 500 MHz, 9 + 2
// cycles = 22 ns covers the four-code step by 1.54x and 19 + 2 cycles = 42 ns the full-scale step
// by 1.53x, counted to rx_en alone: the DRAM's read latency (3 ns in the bench) and the read
// preamble's bits add to that margin and are not counted on. The strobe delay line's code changes
// only while the strobe is idle: the top loads its code register only while rx_en is low (now and
// in the next cycle), so a burst's delay code is on the line at least W + 2 cycles (22 ns) and the
// read latency before the strobe's first edge. Its thermometer decoder needs more than 75 ps at ss
// (the delay bench, sampling out's rise 75 ps after each code change, read the carries into
// segments 4 to 6 unsettled: steps in pairs, 5.10 / 2.65 ps at codes 40 / 41 against about 3.2 ps
// at the other carries; it samples 325 ps after the change since commit ccb69bb:
// ip/spice/strobe_delay.sp's header), far inside the wait. The logic bench asserts the waits
// (bench/logic/tb_top.py's settle watch: every change of the delay and Vref codes while rx_en is
// low and the strobe idle, and at each rise of rx_en 1.5 times the DAC's settling above for the
// burst's Vref step, 21.45 or 41.1 ns, from the last change of either code). Mission reads
// (rd_req_i) wait in the top (dq_logic_top's ReadSettleCycles). The map's rows, the
// refinement's coarse steps and its bisection move Vref by at most four codes; the alignment
// search's rows, the refinement's turns and the jumps between steps take the long wait.
//
// Bench: bench/logic/train.py (the whole sequence around the models) and the failure cases of
// bench/logic/run.py.

module sequencer #(
  parameter int unsigned CodeWidth           = 6,
  parameter int unsigned BitCntWidth         = 12,
  parameter int unsigned CntWidth            = 16,
  parameter int unsigned ZqStepTimeoutCycles = 16384,  // the ZQ step's bound (zq_cal's own wait
                                                       // for a level is dq_logic_top's
                                                       // ZqCmpTimeoutCycles)
  parameter int unsigned BurstSettleCycles   = 9,   // Vref step <= SettleStepCodes (above)
  parameter int unsigned BurstSettleLongCycles = 19, // a larger Vref step, or the first burst
  parameter int unsigned SettleStepCodes     = 4,
  parameter int unsigned BurstTimeoutCycles  = 256,
  parameter int unsigned GapCycles           = 4,
  parameter int unsigned GapTimeoutCycles    = 64,
  parameter int unsigned AlignStepCodes      = 4,
  parameter int unsigned AlignTries          = 256,  // at most 256 (an 8-bit count)
  parameter int unsigned CentreTimeoutCycles = 262144,
  parameter int unsigned PrbsBits            = 127,  // bits of the training burst, all compared
  parameter int unsigned PrbsWords           = 8,    // words that hold them (the bank's words)
  parameter int unsigned ScanWidth           = 5     // width of the scan index (PrbsWords < 32)
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,          // pulse: train
  input  logic                   warm_i,           // with start_i: a warm start (wake from idle)
  // ZQ calibration
  output logic                   zq_start_o,
  output logic                   zq_abort_o,       // pulse: the ZQ step is left (zq_cal drops a
                                                   // calibration in progress)
  output logic                   zq_track_o,       // with zq_start_o: tracking from the stored
  output logic [CodeWidth-1:0]   zq_pu_from_o,     // codes (a warm start)
  output logic [CodeWidth-1:0]   zq_pd_from_o,
  input  logic                   zq_done_i,
  input  logic                   zq_fail_i,
  input  logic [CodeWidth-1:0]   zq_pu_i,
  input  logic [CodeWidth-1:0]   zq_pd_i,
  // read centring
  output logic                   rc_start_o,
  output logic                   rc_abort_o,       // pulse: the centring step is left (read_centre
                                                   // drops a search in progress)
  output logic                   rc_warm_o,
  input  logic                   rc_done_i,
  input  logic                   rc_fail_i,
  input  logic                   rc_req_i,
  input  logic [CodeWidth-1:0]   rc_vref_i,
  input  logic [CodeWidth-1:0]   rc_delay_i,
  input  logic [1:0]             rc_align_i,       // read_centre's burst: alignment offset (signed)
  output logic                   rc_ack_o,
  output logic                   rc_pass_o,
  input  logic [CodeWidth-1:0]   rc_vref_centre_i,
  input  logic [CodeWidth-1:0]   rc_delay_centre_i,
  // self-test map
  input  logic                   map_start_i,
  input  logic                   map_done_i,
  input  logic                   map_req_i,
  input  logic [CodeWidth-1:0]   map_vref_i,
  input  logic [CodeWidth-1:0]   map_delay_i,
  output logic                   map_go_o,         // pulse: error_map starts
  output logic                   map_abort_o,      // pulse: the map is left (error_map drops a
                                                   // map in progress)
  output logic                   map_ack_o,
  output logic                   map_tmo_o,
  output logic                   map_busy_o,
  // initial codes of the alignment search
  input  logic [CodeWidth-1:0]   vref_init_i,
  input  logic [CodeWidth-1:0]   delay_init_i,
  // read bursts
  output logic                   rx_en_o,
  output logic [CodeWidth-1:0]   vref_o,
  output logic [CodeWidth-1:0]   delay_o,
  output logic [BitCntWidth-1:0] align_ref_o,      // alignment in use by the receive side
  input  logic                   rx_done_i,        // receive domain, a register
  output logic                   scan_clear_o,     // the word checks forget the last burst
  output logic                   scan_valid_o,     // the bank's word scan_idx_o to the checks
  output logic [ScanWidth-1:0]   scan_idx_o,
  input  logic                   rx_found_i,       // receive domain, static once done
  input  logic [BitCntWidth-1:0] rx_align_i,
  input  logic [CntWidth-1:0]    rx_errs_i,
  input  logic [CntWidth-1:0]    rx_bits_i,
  input  logic [CntWidth-1:0]    rx_werrs_i,
  input  logic [CntWidth-1:0]    rx_wbits_i,
  // results
  output logic                   busy_o,
  output logic                   done_o,
  output logic                   fail_o,           // a flop: failed
  output logic                   trained_o,        // a flop: done without failure
  output logic [2:0]             fail_step_o,      // 0 none, 1 ZQ, 2 alignment, 3 centring,
                                                   // 4 re-alignment, 5 check
  output logic                   timeout_o,
  output logic [2:0]             step_o,           // a flop: the step running now (codes as
                                                   // fail_step_o)
  output logic [CodeWidth-1:0]   trained_pu_o,
  output logic [CodeWidth-1:0]   trained_pd_o,
  output logic [CodeWidth-1:0]   trained_vref_o,
  output logic [CodeWidth-1:0]   trained_delay_o,
  output logic [BitCntWidth-1:0] trained_align_o,
  output logic [CntWidth-1:0]    last_errs_o,      // last burst: the checker's errors
  output logic [CntWidth-1:0]    last_bits_o,
  output logic [CntWidth-1:0]    last_werrs_o,     // last burst: rx_werrs_i, rx_wbits_i
  output logic [CntWidth-1:0]    last_wbits_o,
  output logic                   burst_ack_o       // a flop, a pulse: a burst ended (its results
                                                   // are out)
);

  localparam logic [2:0] StepNone    = 3'd0;
  localparam logic [2:0] StepZq      = 3'd1;
  localparam logic [2:0] StepAlign   = 3'd2;
  localparam logic [2:0] StepCentre  = 3'd3;
  localparam logic [2:0] StepRealign = 3'd4;
  localparam logic [2:0] StepCheck   = 3'd5;
  localparam int unsigned AlignN     = (2 ** CodeWidth) / AlignStepCodes;  // points an axis
  localparam int unsigned TmoWidth   = 20;
  // The top registers the codes once more on their way to the slice (dq_logic_top: vref_o,
  // delay_o): the settle wait counts that cycle too, so that rx_en still reaches the slice
  // W + 2 cycles after the codes do.
  localparam int unsigned CodeRegCycles = 1;
  // The burst engine's cycle count needs to reach the longest of its waits only (it saturates).
  localparam int unsigned BcntWaitMax = (BurstTimeoutCycles > GapTimeoutCycles) ?
                                        BurstTimeoutCycles : GapTimeoutCycles;
  localparam int unsigned BcntMax    = (BurstSettleLongCycles + CodeRegCycles > BcntWaitMax) ?
                                       BurstSettleLongCycles + CodeRegCycles : BcntWaitMax;
  localparam int unsigned BcntWidth  = $clog2(BcntMax + 1);
  localparam logic [CntWidth-1:0] StreamBitsExp = CntWidth'(PrbsBits);
  localparam logic [CntWidth-1:0] WordBitsExp   = CntWidth'(PrbsBits);

  typedef enum logic [3:0] {
    StIdle,
    StZqGo,
    StZq,
    StAlign,
    StCentreGo,
    StCentre,
    StRealign,
    StCheck,
    StDone,
    StFail,
    StMapGo,     // one cycle: error_map sees its start
    StMap
  } state_e;

  typedef enum logic [2:0] {
    StBIdle,
    StBSettle,
    StBRun,
    StBScan,
    StBTake,
    StBGap,
    StBAck,
    StBDrop      // a burst left by a restart: rx_en low, as the gap, then idle without an ack
  } bstate_e;

  state_e                 state_d, state_q;
  state_e                 rest_d, rest_q;      // the rest state a self-test map returns to
  bstate_e                bst_d, bst_q;
  logic [TmoWidth-1:0]    tmo_d, tmo_q;        // cycles in the current step
  logic [BcntWidth-1:0]   bcnt_d, bcnt_q;      // cycles in the current burst phase
  logic [ScanWidth-1:0]   scan_d, scan_q;      // the bank's word being scanned
  logic [7:0]             try_d, try_q;
  logic                   warm_d, warm_q;
  logic [2:0]             fstep_d, fstep_q;
  logic                   ftmo_d, ftmo_q;
  logic [CodeWidth-1:0]   vref_d, vref_q, delay_d, delay_q;
  logic [BitCntWidth-1:0] aref_d, aref_q;
  // The trained codes (the driver's pull-up and pull-down, the read codes), named apart from the
  // top's termination codes (tpu_o, and tpd for a termination pull-down code).
  logic [CodeWidth-1:0]   pu_trained_d, pu_trained_q, pd_trained_d, pd_trained_q;
  logic [CodeWidth-1:0]   vref_trained_d, vref_trained_q, delay_trained_d, delay_trained_q;
  logic                   b_found_d, b_found_q, b_tmo_d, b_tmo_q;
  logic [BitCntWidth-1:0] b_align_d, b_align_q;
  logic [CntWidth-1:0]    b_errs_d, b_errs_q, b_bits_d, b_bits_q, b_werrs_d, b_werrs_q,
                          b_wbits_d, b_wbits_q;
  logic [1:0]             done_sync_q;         // rx_done_i through two flops
  logic                   long_d, long_q;      // this burst waits BurstSettleLongCycles
  logic                   fresh_d, fresh_q;    // no burst yet since the sequencer left rest
  // The status outputs, each a flop of the next state's decode (so in step with the state
  // register, and free of the decode's glitches): trained_q is state_q == StDone, fail_q
  // state_q == StFail, step_q the step of state_q, ack_q bst_q == StBAck.
  logic                   trained_q, fail_q, ack_q;
  logic [2:0]             step_d, step_q;
  logic                   restart;             // a start (training or map) this cycle
  logic                   in_map;              // the sequencer runs a self-test map

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q     <= StIdle;
      rest_q      <= StIdle;
      bst_q       <= StBIdle;
      tmo_q       <= '0;
      bcnt_q      <= '0;
      scan_q      <= '0;
      try_q       <= '0;
      warm_q      <= 1'b0;
      fstep_q     <= StepNone;
      ftmo_q      <= 1'b0;
      vref_q      <= '0;
      delay_q     <= '0;
      aref_q      <= '0;
      pu_trained_q <= '0;
      pd_trained_q <= '0;
      vref_trained_q <= '0;
      delay_trained_q <= '0;
      b_found_q   <= 1'b0;
      b_tmo_q     <= 1'b0;
      b_align_q   <= '0;
      b_errs_q    <= '0;
      b_bits_q    <= '0;
      b_werrs_q   <= '0;
      b_wbits_q   <= '0;
      done_sync_q <= '0;
      long_q      <= 1'b1;
      fresh_q     <= 1'b1;
    end else begin
      state_q     <= state_d;
      rest_q      <= rest_d;
      bst_q       <= bst_d;
      tmo_q       <= tmo_d;
      bcnt_q      <= bcnt_d;
      scan_q      <= scan_d;
      try_q       <= try_d;
      warm_q      <= warm_d;
      fstep_q     <= fstep_d;
      ftmo_q      <= ftmo_d;
      vref_q      <= vref_d;
      delay_q     <= delay_d;
      aref_q      <= aref_d;
      pu_trained_q <= pu_trained_d;
      pd_trained_q <= pd_trained_d;
      vref_trained_q <= vref_trained_d;
      delay_trained_q <= delay_trained_d;
      b_found_q   <= b_found_d;
      b_tmo_q     <= b_tmo_d;
      b_align_q   <= b_align_d;
      b_errs_q    <= b_errs_d;
      b_bits_q    <= b_bits_d;
      b_werrs_q   <= b_werrs_d;
      b_wbits_q   <= b_wbits_d;
      done_sync_q <= {done_sync_q[0], rx_done_i};
      long_q      <= long_d;
      fresh_q     <= fresh_d;
    end
  end

  // Burst requests: the sequencer's own (alignment, re-alignment, check) and read_centre's.
  logic                 own_req, req;
  logic [CodeWidth-1:0] req_vref, req_delay;
  logic                 b_ack;                 // the burst engine's result is in b_*_q this cycle
  logic [CodeWidth-1:0] try_vref, try_delay;
  logic                 b_pass;                // the checker clean over the whole burst

  assign own_req   = (state_q == StAlign) || (state_q == StRealign) || (state_q == StCheck);
  assign req       = own_req || ((state_q == StCentre) && rc_req_i) ||
                     ((state_q == StMap) && map_req_i);
  logic [CodeWidth-1:0] base_vref, base_delay;
  assign base_vref  = warm_q ? vref_trained_q : vref_init_i;
  assign base_delay = warm_q ? delay_trained_q : delay_init_i;
  // Offset of the k-th point of an axis, centre outwards: 0, -s, +s, -2s, +2s, ...
  function automatic logic [CodeWidth-1:0] centre_out(input int unsigned k);
    logic [CodeWidth-1:0] mag;
    mag = CodeWidth'(((k + 1) / 2) * AlignStepCodes);
    return (k % 2 == 1) ? CodeWidth'(0) - mag : mag;
  endfunction
  assign try_vref   = base_vref + centre_out(int'(try_q) / AlignN);
  assign try_delay  = base_delay + centre_out(int'(try_q) % AlignN);
  assign b_ack     = (bst_q == StBAck);
  assign restart   = start_i || map_start_i;
  assign in_map    = (state_q == StMapGo) || (state_q == StMap);
  assign b_pass    = !b_tmo_q && b_errs_q == '0 && b_bits_q == StreamBitsExp;

  always_comb begin
    unique case (state_q)
      StAlign:   begin req_vref = try_vref;  req_delay = try_delay;  end
      StCentre:  begin req_vref = rc_vref_i; req_delay = rc_delay_i; end
      StMap:     begin req_vref = map_vref_i; req_delay = map_delay_i; end
      default:   begin req_vref = vref_trained_q; req_delay = delay_trained_q; end
    endcase
  end

  // The Vref step of the burst asked for, against the codes of the last one (on the slice now).
  logic [CodeWidth-1:0] vstep;
  assign vstep = (req_vref >= vref_q) ? (req_vref - vref_q) : (vref_q - req_vref);

  // The burst engine.
  always_comb begin
    bst_d     = bst_q;
    long_d    = long_q;
    bcnt_d    = (bcnt_q == {BcntWidth{1'b1}}) ? bcnt_q : bcnt_q + 1'b1;
    scan_d    = '0;
    vref_d    = vref_q;
    delay_d   = delay_q;
    b_found_d = b_found_q;
    b_tmo_d   = b_tmo_q;
    b_align_d = b_align_q;
    b_errs_d  = b_errs_q;
    b_bits_d  = b_bits_q;
    b_werrs_d = b_werrs_q;
    b_wbits_d = b_wbits_q;
    if (restart) begin
      // A start drops the burst in flight (none starts in this cycle); its results are not
      // taken, and the last burst's stay.
      if (bst_q == StBIdle || bst_q == StBAck) bst_d = StBIdle;
      else bst_d = StBDrop;
      bcnt_d = '0;
    end else begin
      unique case (bst_q)
        StBIdle: begin
          bcnt_d = '0;
          if (req) begin
            bst_d   = StBSettle;
            vref_d  = req_vref;
            delay_d = req_delay;
            long_d  = fresh_q || (vstep > CodeWidth'(SettleStepCodes));
          end
        end
        StBSettle: begin
          if (bcnt_q >= (long_q ? BcntWidth'(BurstSettleLongCycles + CodeRegCycles)
                                : BcntWidth'(BurstSettleCycles + CodeRegCycles))) begin
            bst_d  = StBRun;
            bcnt_d = '0;
          end
        end
        StBRun: begin
          if (done_sync_q[1]) begin
            bst_d  = StBScan;
            bcnt_d = '0;
          end else if (bcnt_q >= BcntWidth'(BurstTimeoutCycles)) begin
            bst_d     = StBGap;
            bcnt_d    = '0;
            b_tmo_d   = 1'b1;
            b_found_d = 1'b0;
          end
        end
        StBScan: begin
          scan_d = scan_q + 1'b1;
          if (scan_q == ScanWidth'(PrbsWords - 1)) begin
            bst_d = StBTake;
          end
        end
        StBTake: begin
          bst_d     = StBGap;
          bcnt_d    = '0;
          b_tmo_d   = 1'b0;
          b_found_d = rx_found_i;
          b_align_d = rx_align_i;
          b_errs_d  = rx_errs_i;
          b_bits_d  = rx_bits_i;
          b_werrs_d = rx_werrs_i;
          b_wbits_d = rx_wbits_i;
        end
        StBGap: begin
          if (bcnt_q >= BcntWidth'(GapCycles) && !done_sync_q[1]) begin
            bst_d = StBAck;
          end else if (bcnt_q >= BcntWidth'(GapTimeoutCycles)) begin
            bst_d     = StBAck;              // the done flag did not fall: the burst is not trusted
            b_tmo_d   = 1'b1;
            b_found_d = 1'b0;
          end
        end
        StBAck: begin
          bst_d = StBIdle;
        end
        StBDrop: begin
          if ((bcnt_q >= BcntWidth'(GapCycles) && !done_sync_q[1]) ||
              bcnt_q >= BcntWidth'(GapTimeoutCycles)) begin
            bst_d = StBIdle;
          end
        end
        default: bst_d = StBIdle;
      endcase
    end
  end

  // The steps.
  always_comb begin
    state_d  = state_q;
    rest_d   = rest_q;
    tmo_d    = (tmo_q == {TmoWidth{1'b1}}) ? tmo_q : tmo_q + 1'b1;
    try_d    = try_q;
    warm_d   = warm_q;
    fstep_d  = fstep_q;
    ftmo_d   = ftmo_q;
    aref_d   = aref_q;
    pu_trained_d    = pu_trained_q;
    pd_trained_d    = pd_trained_q;
    vref_trained_d  = vref_trained_q;
    delay_trained_d = delay_trained_q;
    fresh_d  = fresh_q;
    if (bst_q == StBIdle && req) fresh_d = 1'b0;

    unique case (state_q)
      StIdle, StDone, StFail: begin
        tmo_d = '0;                   // start_i and map_start_i (below) leave these states
      end

      StMapGo: begin
        state_d = StMap;
      end

      StMap: begin
        if (map_done_i) begin
          state_d = rest_q;
        end
      end

      StZqGo: begin
        state_d = StZq;
        tmo_d   = '0;
      end

      StZq: begin
        if (zq_done_i) begin
          if (zq_fail_i) begin
            state_d = StFail;
            fstep_d = StepZq;
            pu_trained_d = '0;             // no calibrated codes: every leg off, as zq_cal's
            pd_trained_d = '0;
          end else begin
            state_d = StAlign;
            pu_trained_d = zq_pu_i;
            pd_trained_d = zq_pd_i;
            try_d   = '0;
            tmo_d   = '0;
          end
        end else if (tmo_q >= TmoWidth'(ZqStepTimeoutCycles)) begin
          state_d = StFail;
          fstep_d = StepZq;
          ftmo_d  = 1'b1;
          pu_trained_d = '0;
          pd_trained_d = '0;
        end
      end

      StAlign: begin
        if (b_ack) begin
          if (b_tmo_q) begin
            state_d = StFail;
            fstep_d = StepAlign;
            ftmo_d  = 1'b1;
          end else if (b_found_q) begin
            state_d = StCentreGo;
            aref_d  = b_align_q;
          end else if (try_q == 8'(AlignTries - 1)) begin
            state_d = StFail;
            fstep_d = StepAlign;
          end else begin
            try_d = try_q + 1'b1;
          end
        end
      end

      StCentreGo: begin
        state_d = StCentre;
        tmo_d   = '0;
      end

      StCentre: begin
        if (b_ack && b_tmo_q) begin
          state_d = StFail;
          fstep_d = StepCentre;
          ftmo_d  = 1'b1;
        end else if (rc_done_i) begin
          if (rc_fail_i) begin
            state_d = StFail;
            fstep_d = StepCentre;
          end else begin
            state_d  = StRealign;
            vref_trained_d  = rc_vref_centre_i;
            delay_trained_d = rc_delay_centre_i;
          end
        end else if (tmo_q >= TmoWidth'(CentreTimeoutCycles)) begin
          state_d = StFail;
          fstep_d = StepCentre;
          ftmo_d  = 1'b1;
        end
      end

      StRealign: begin
        if (b_ack) begin
          if (b_found_q && !b_tmo_q) begin
            state_d = StCheck;
            aref_d  = b_align_q;
          end else begin
            state_d = StFail;
            fstep_d = StepRealign;
            ftmo_d  = b_tmo_q;
          end
        end
      end

      StCheck: begin
        if (b_ack) begin
          if (b_pass && b_found_q && b_align_q == aref_q && b_werrs_q == '0 &&
              b_wbits_q == WordBitsExp) begin
            state_d = StDone;
          end else begin
            state_d = StFail;
            fstep_d = StepCheck;
            ftmo_d  = b_tmo_q;
          end
        end
      end

      default: begin
        state_d = StFail;
        fstep_d = StepNone;
      end
    endcase

    // A start, from any state (what runs is ended: the burst engine drops its burst, the
    // outputs below abort the step's child): training first, else a map.
    if (start_i) begin
      state_d = StZqGo;
      fresh_d = 1'b1;
      fstep_d = StepNone;
      ftmo_d  = 1'b0;
      try_d   = '0;
      aref_d  = '0;
      // warm only from a trained state: done, or a map that left it
      warm_d  = warm_i && (state_q == StDone || (in_map && rest_q == StDone));
    end else if (map_start_i) begin
      state_d = StMapGo;
      fresh_d = 1'b1;
      if (!in_map) begin            // a map restarted keeps the rest its first start left
        if (state_q == StDone || state_q == StFail) rest_d = state_q;
        else rest_d = StIdle;
      end
    end
  end

  always_comb begin
    unique case (state_d)
      StZqGo, StZq:          step_d = StepZq;
      StAlign:               step_d = StepAlign;
      StCentreGo, StCentre:  step_d = StepCentre;
      StRealign:             step_d = StepRealign;
      StCheck:               step_d = StepCheck;
      default:               step_d = StepNone;
    endcase
  end

  // These flops leave the logic (trained_o, fail_o, step_o and burst_ack_o reach the top's
  // ports): rst_ni, the top's reset synchroniser's output, clears them asynchronously, so they
  // are known during reset without a clock (dq_logic_top's header); they leave reset at the
  // same edge as the state register.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trained_q <= 1'b0;
      fail_q    <= 1'b0;
      step_q    <= StepNone;
      ack_q     <= 1'b0;
    end else begin
      trained_q <= (state_d == StDone);
      fail_q    <= (state_d == StFail);
      step_q    <= step_d;
      ack_q     <= (bst_d == StBAck);
    end
  end

  // A child's start goes out only when the sequencer moves on to that step (not in a cycle that
  // takes a new start); a child is aborted whenever the sequencer leaves its step (it ignores the
  // abort when it has ended).
  assign zq_start_o      = (state_q == StZqGo) && (state_d == StZq);
  assign zq_abort_o      = (state_q == StZq) && (state_d != StZq);
  assign zq_track_o      = warm_q;
  assign zq_pu_from_o    = pu_trained_q;
  assign zq_pd_from_o    = pd_trained_q;
  assign rc_start_o      = (state_q == StCentreGo) && (state_d == StCentre);
  assign rc_abort_o      = (state_q == StCentre) && (state_d != StCentre);
  assign rc_warm_o       = warm_q;
  assign rc_ack_o        = (state_q == StCentre) && b_ack;
  assign map_go_o        = (state_q == StMapGo) && (state_d == StMap);
  assign map_abort_o     = (state_q == StMap) && (state_d != StMap);
  assign map_ack_o       = (state_q == StMap) && b_ack;
  assign map_tmo_o       = b_tmo_q;
  assign map_busy_o      = in_map;
  assign rc_pass_o       = b_pass;
  assign rx_en_o         = (bst_q == StBRun) || (bst_q == StBScan) || (bst_q == StBTake);
  assign scan_clear_o    = (bst_q == StBSettle);
  assign scan_valid_o    = (bst_q == StBScan);
  assign scan_idx_o      = scan_q;
  assign vref_o          = vref_q;
  assign delay_o         = delay_q;
  // A centring burst's alignment: the alignment in use plus read_centre's offset for that burst
  // (held with its request until the burst's end).
  assign align_ref_o     = (state_q == StCentre) ?
                           aref_q + {{(BitCntWidth-2){rc_align_i[1]}}, rc_align_i} : aref_q;
  assign busy_o          = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail) &&
                           !map_busy_o;
  assign done_o          = (state_q == StDone) || (state_q == StFail);
  assign fail_o          = fail_q;
  assign trained_o       = trained_q;
  assign step_o          = step_q;
  assign fail_step_o     = fstep_q;
  assign timeout_o       = ftmo_q;
  assign trained_pu_o    = pu_trained_q;
  assign trained_pd_o    = pd_trained_q;
  assign trained_vref_o  = vref_trained_q;
  assign trained_delay_o = delay_trained_q;
  assign trained_align_o = aref_q;
  assign last_errs_o     = b_errs_q;
  assign last_bits_o     = b_bits_q;
  assign last_werrs_o    = b_werrs_q;
  assign last_wbits_o    = b_wbits_q;
  assign burst_ack_o     = ack_q;

endmodule
