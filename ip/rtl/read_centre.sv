// read_centre: read centring: a two-dimensional search over the Vref code and the strobe delay code
// together, which maps the passing region and picks its centre.
//
// Each point is one read burst, run by the sequencer's burst engine (burst_req_o held until
// burst_ack_i); a point passes when the PRBS7 checker counted zero errors over its whole window
// (burst_pass_i). The search:
//   1. Map: a coarse grid of Cells x Cells points, codes k*StepCodes + StepCodes/2 on both axes
//      (Cells = 2^CodeWidth / StepCodes; for 6-bit codes and StepCodes = 4: 16 x 16 points, codes
//      2, 6, ..., 62), Vref outer, delay inner. Each Vref row keeps one passing run of cells along
//      delay, its longest (the first of equal ones): its first and last cell and whether it has one
//      (2 x CellW + 1 bits a row, in place of a pass bit a point). A row's other, shorter runs are
//      dropped: to the centring they fail.
//   2. Centre of the map: for every cell in its row's run, the passing run beyond it in each of the
//      four directions (+Vref, -Vref, +delay, -delay), up to the first cell outside its row's run
//      or the map's edge. Its margin is the least of the four runs; the cell of the largest margin
//      wins, a tie goes to the larger sum of the four runs, then to the first in scan order (Vref
//      outer, delay inner). No passing cell: fail_o. On a map whose rows hold one passing run each,
//      this is the centre of the whole map's pass bits.
//   3. Refinement at full resolution: at the winner's Vref code, the upper edge of the passing run
//      along delay from the winner's delay code, then its lower edge, and the delay code becomes the
//      middle of that run: (lo + hi) >> 1 with codes_per_ui_i = 0, rounded to the nearest code
//      (lo + hi + 1) >> 1 with it known, or the whole eye's centre of step 4; at that delay code,
//      the same along Vref ((lo + hi) >> 1). Each edge is found in coarse steps, then by bisection:
//      from the last passing code p, the code p +- StepCodes (clipped to the code range) is tried,
//      one burst each, until one fails (f) or the range's end passes (the edge is the end); then the
//      code midway between p and f, (p + f) >> 1, replaces whichever of them it agrees with, until
//      they are one code apart, and the edge is p. An edge takes about (run / StepCodes) +
//      log2(StepCodes) bursts, against one a code for a walk of one code a step. It finds the same
//      edge as that walk (the last passing code before the first failing one) whenever no code
//      within StepCodes beyond that first failing code passes, that is, when the run has no failing
//      hole narrower than a step next to its edge; a hole narrower than a step may be stepped over,
//      and the edge found lies beyond it. The result is a point that passed, in the middle of the
//      run found on each axis through it.
//   4. The whole eye (codes_per_ui_i, the strobe delay line's codes per UI in quarter codes, not
//      0): a delay run that touches code 0 but not the top code (or the top code but not 0) is cut
//      by the line's range. The same edge search, with a failing burst agreeing (seek), finds the
//      next eye's opening above the run (the first passing code, 64 when none) or the last eye's
//      closure below it (the last passing code, -1 when none); midway between it and the run's own
//      edge is the crossing between the eyes, and the delay centre is half a UI before it (cut at
//      0) or after it (cut at the top), rounded to the nearest code; when that falls outside the
//      codes, the other eye's centre, half a UI on the other side. That code is tried once
//      (StVerify); if it fails, or no estimate falls inside the codes, the run's middle. how_o says
//      which (0 the middle, 1 the crossing less half a UI, 2 the crossing plus half a UI).
//      The receive checker compares the burst at the alignment in use, and in the eye above the
//      strobe samples each bit one UI later (the burst starts one bit earlier in the stream; one
//      bit later in the eye below): the other eye's bursts (the seek, and the other eye's centre
//      with its tried burst and the Vref axis after it) ask for that eye's alignment offset,
//      burst_align_o, -1 above and +1 below; the sequencer's re-alignment then finds the start.
// Warm start (warm_i = 1 at start_i, for a wake from idle with codes trained before): one burst at
// (warm_vref_i, warm_delay_i); if it passes, step 3 starts there and steps 1 and 2 are skipped. If
// it fails, a local search: the points of square rings 1 .. LocalRings of StepCodes around the warm
// codes (8 k points in ring k, those outside the codes skipped; delay inner), one burst each; the
// first that passes starts step 3, and only when none does the search runs cold from step 1. The
// cold and warm starts share steps 3 and 4.
// Restart: start_i begins a new search from any state (a search in progress is dropped), and
// abort_i (the sequencer left its centring step, by a time-out) drops a search in progress and
// waits in idle; done and failed searches keep their result for the sequencer.
// Outputs vref_o, delay_o hold the centre once done_o = 1 (with fail_o = 0).
// burst_align_o: each burst's alignment offset in bits, two's complement (0, or -1 / +1 for a burst
// in the eye above / below the run's own); the sequencer adds it to the alignment in use for that
// burst only.
//
// Bench: the read-centring case of bench/logic/run.py (centre inside the model's passing region),
// block_read_centre of bench/logic/tb_blocks.py (the refinement against a reference), and
// bench/logic/tb_centre.py (the whole eye and the local search, with expected answers derived from the rule in its comments).

module read_centre #(
  parameter int unsigned CodeWidth = 6,
  parameter int unsigned StepCodes = 4,     // coarse grid step, codes (a power of 2, >= 2)
  parameter int unsigned LocalRings = 3,    // warm start: rings of the local search (0 to 7)
  parameter int unsigned CpuiWidth = 8      // codes per UI, in quarter codes
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,     // pulse: a new search, from any state
  input  logic                 abort_i,     // pulse: drop a search in progress (to idle)
  input  logic                 warm_i,      // with start_i: start from the warm codes
  input  logic [CodeWidth-1:0] warm_vref_i,
  input  logic [CodeWidth-1:0] warm_delay_i,
  input  logic [CpuiWidth-1:0] codes_per_ui_i, // codes per UI, quarter codes; 0: unknown
  output logic                 burst_req_o, // held until burst_ack_i
  output logic [CodeWidth-1:0] burst_vref_o,
  output logic [CodeWidth-1:0] burst_delay_o,
  output logic [1:0]           burst_align_o, // the burst's alignment offset, bits, signed (below)
  input  logic                 burst_ack_i, // pulse: burst_pass_i holds the burst's result
  input  logic                 burst_pass_i,
  output logic                 busy_o,
  output logic                 done_o,      // ended, either way; holds until the next start_i
  output logic                 fail_o,      // no passing point
  output logic [CodeWidth-1:0] vref_o,      // the centre
  output logic [CodeWidth-1:0] delay_o,
  output logic [1:0]           how_o        // the delay centre: 0 middle of the run, 1 crossing
                                            // less half a UI, 2 crossing plus half a UI
);

  localparam int unsigned NCodes  = 2 ** CodeWidth;
  localparam int unsigned Cells   = NCodes / StepCodes;
  localparam int unsigned CellW   = $clog2(Cells);
  localparam int unsigned Half    = StepCodes / 2;
  localparam logic [CodeWidth-1:0] MaxCode = {CodeWidth{1'b1}};
  localparam logic [CellW-1:0] LastCell = CellW'(Cells - 1);

  typedef enum logic [3:0] {
    StIdle,
    StWarm,      // one burst at the warm codes
    StLocal,     // warm start failed: next point of the local search (no burst)
    StLocalB,    // one burst at a point of the local search
    StMap,       // one burst a coarse grid point
    StScan,      // next cell of the map
    StWalk,      // passing run from the cell in direction dir
    StEdge,      // refinement: an edge's search starts from pass_q (no burst)
    StFine,      // one burst a code of the refinement
    StVerify,    // one burst at the delay centre from the crossing
    StDone,
    StFail
  } state_e;

  state_e                 state_d, state_q;
  logic [Cells-1:0][CellW-1:0] rlo_d, rlo_q;           // each row's kept run: first cell,
  logic [Cells-1:0][CellW-1:0] rhi_d, rhi_q;           // last cell,
  logic [Cells-1:0]       rhas_d, rhas_q;                // and whether it has one
  logic [CellW-1:0]       cur_lo_d, cur_lo_q;            // mapping: start of the run in progress
  logic                   in_run_d, in_run_q;            // the last cell passed
  logic [CellW-1:0]       blo_d, blo_q, bhi_d, bhi_q;    // the row's longest run so far
  logic                   bhas_d, bhas_q;
  logic [CellW-1:0]       iv_d, iv_q, id_d, id_q;          // cell (Vref, delay)
  logic [1:0]             dir_d, dir_q;
  logic [CellW:0]         k_d, k_q;                        // walk step
  logic [CellW:0]         run_d [4], run_q [4];
  logic                   have_d, have_q;
  logic [CellW:0]         best_m_d, best_m_q;              // best margin
  logic [CellW+2:0]       best_s_d, best_s_q;              // its sum of runs
  logic [CellW-1:0]       best_iv_d, best_iv_q, best_id_d, best_id_q;
  logic                   axis_d, axis_q;                  // refinement: 0 delay, 1 Vref
  logic                   fdir_d, fdir_q;                  // 0 up, 1 down
  logic                   bis_d, bis_q;                    // bisecting (a failing code found)
  logic [CodeWidth-1:0]   code_d, code_q;                  // code under test
  logic [CodeWidth-1:0]   pass_d, pass_q;                  // last passing code of the edge
  logic [CodeWidth-1:0]   fail_d, fail_q;                  // first failing code (bisecting)
  logic [CodeWidth-1:0]   hi_d, hi_q;                      // upper edge of the axis's run
  logic [CodeWidth-1:0]   vc_d, vc_q, dc_d, dc_q;          // centre
  logic                   seek_d, seek_q;                  // searching the next eye's opening
                                                           // (up) or the last eye's closure (down)
  logic [CodeWidth-1:0]   lo_d, lo_q;                      // lower edge of the delay run
  logic [1:0]             how_d, how_q;
  logic signed [1:0]      aoff_d, aoff_q;                  // the centre's eye: alignment offset
  logic [2:0]             lk_d, lk_q;                      // local search: ring,
  logic signed [3:0]      lv_d, lv_q, ld_d, ld_q;          // and offsets in steps (Vref, delay)

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q   <= StIdle;
      in_run_q  <= 1'b0;
      bhas_q    <= 1'b0;
      iv_q      <= '0;
      id_q      <= '0;
      dir_q     <= '0;
      have_q    <= 1'b0;
      axis_q    <= 1'b0;
      fdir_q    <= 1'b0;
      bis_q     <= 1'b0;
      vc_q      <= '0;
      dc_q      <= '0;
      seek_q    <= 1'b0;
      how_q     <= 2'd0;
      aoff_q    <= '0;
      code_q    <= '0;
    end else begin
      state_q   <= state_d;
      in_run_q  <= in_run_d;
      bhas_q    <= bhas_d;
      iv_q      <= iv_d;
      id_q      <= id_d;
      dir_q     <= dir_d;
      have_q    <= have_d;
      axis_q    <= axis_d;
      fdir_q    <= fdir_d;
      bis_q     <= bis_d;
      vc_q      <= vc_d;
      dc_q      <= dc_d;
      seek_q    <= seek_d;
      how_q     <= how_d;
      aoff_q    <= aoff_d;
      code_q    <= code_d;
    end
  end

  // Datapath registers, written before they are read in every search, so without reset: the map's
  // kept runs (cleared at start_i, each row written at its last cell), the run in progress (read
  // only while in_run_q, which start_i clears), the row's longest run (read only while bhas_q),
  // the lookup's step and the walk's runs (set on entering the scan and the walk), the best cell
  // (read only while have_q), the refinement's edges (set before the state that reads them) and
  // the local search's ring and offsets (set in StWarm). code_q keeps its reset: it feeds
  // burst_vref_o and burst_delay_o.
  always_ff @(posedge clk_i) begin
    rlo_q     <= rlo_d;
    rhi_q     <= rhi_d;
    rhas_q    <= rhas_d;
    cur_lo_q  <= cur_lo_d;
    blo_q     <= blo_d;
    bhi_q     <= bhi_d;
    k_q       <= k_d;
    for (int i = 0; i < 4; i++) run_q[i] <= run_d[i];
    best_m_q  <= best_m_d;
    best_s_q  <= best_s_d;
    best_iv_q <= best_iv_d;
    best_id_q <= best_id_d;
    pass_q    <= pass_d;
    fail_q    <= fail_d;
    hi_q      <= hi_d;
    lo_q      <= lo_d;
    lk_q      <= lk_d;
    lv_q      <= lv_d;
    ld_q      <= ld_d;
  end

  // Coarse code of a cell.
  function automatic logic [CodeWidth-1:0] cell_code(input logic [CellW-1:0] c);
    return CodeWidth'(c) * CodeWidth'(StepCodes) + CodeWidth'(Half);
  endfunction

  // Whether cell (row r, delay cell c) lies in row r's kept run.
  function automatic logic in_run(input logic [CellW-1:0] r, input logic [CellW-1:0] c,
                                  input logic [Cells-1:0][CellW-1:0] lo,
                                  input logic [Cells-1:0][CellW-1:0] hi,
                                  input logic [Cells-1:0] has);
    return has[r] && (c >= lo[r]) && (c <= hi[r]);
  endfunction

  // The neighbour k cells away in direction dir, and whether it is on the map and passing (with
  // k = 0, in the scan: the cell itself).
  logic           nb_pass;
  always_comb begin
    int nv, nd;
    nv = int'(iv_q);
    nd = int'(id_q);
    unique case (dir_q)
      2'd0: nv = int'(iv_q) + int'(k_q);
      2'd1: nv = int'(iv_q) - int'(k_q);
      2'd2: nd = int'(id_q) + int'(k_q);
      default: nd = int'(id_q) - int'(k_q);
    endcase
    if (nv < 0 || nv >= int'(Cells) || nd < 0 || nd >= int'(Cells)) begin
      nb_pass = 1'b0;
    end else begin
      nb_pass = in_run(CellW'(nv), CellW'(nd), rlo_q, rhi_q, rhas_q);
    end
  end

  // Margin and sum of the four runs once the walk of direction 3 ends at k_q.
  logic [CellW:0]   run3, margin;
  logic [CellW+2:0] rsum;
  always_comb begin
    run3   = k_q - 1'b1;
    margin = run_q[0];
    if (run_q[1] < margin) margin = run_q[1];
    if (run_q[2] < margin) margin = run_q[2];
    if (run3 < margin) margin = run3;
    rsum = (CellW+3)'(run_q[0]) + (CellW+3)'(run_q[1]) + (CellW+3)'(run_q[2]) + (CellW+3)'(run3);
  end

  // The delay run's middle: with the codes per UI known (whole-eye centring), rounded to the
  // nearest code (half up), as the cut run's centre is; else (lo + hi) >> 1, as before.
  function automatic logic [CodeWidth-1:0] d_middle(input logic [CodeWidth-1:0] lo,
                                                    input logic [CodeWidth-1:0] hi,
                                                    input logic whole_eye);
    logic [CodeWidth:0] sum;
    if (whole_eye) sum = {1'b0, lo} + {1'b0, hi} + 1'b1;
    else sum = {1'b0, lo} + {1'b0, hi};
    return sum[CodeWidth:1];
  endfunction

  // The axis under refinement: its centre code.
  logic [CodeWidth-1:0] centre_now;
  assign centre_now = axis_q ? vc_q : dc_q;

  // Refinement: the coarse step from the last passing code in the edge's direction (clipped to the
  // range; at_end: the last passing code is the range's end already), and the bisection's midpoint
  // between the last passing and the first failing code (one_apart: the edge is found).
  logic [CodeWidth:0]   up_sum, mid_wide;
  logic [CodeWidth-1:0] coarse, mid;
  logic                 at_end, one_apart;
  assign up_sum    = {1'b0, pass_q} + (CodeWidth+1)'(StepCodes);
  assign coarse    = fdir_q ? ((pass_q >= CodeWidth'(StepCodes)) ? pass_q - CodeWidth'(StepCodes)
                                                                 : '0)
                            : (up_sum[CodeWidth] ? MaxCode : up_sum[CodeWidth-1:0]);
  assign at_end    = fdir_q ? (pass_q == '0) : (pass_q == MaxCode);
  assign mid_wide  = {1'b0, pass_q} + {1'b0, fail_q};
  assign mid       = mid_wide[CodeWidth:1];
  assign one_apart = fdir_q ? (pass_q == fail_q + 1'b1) : (fail_q == pass_q + 1'b1);

  // A cut run's centre from the crossing between two eyes. Seeking up (the run starts at code 0),
  // pass_q is the last failing code above the run, so the next eye opens at pass_q + 1 (64 when
  // none passes up to the range's end); seeking down (the run ends at the top code), the last eye
  // closes at pass_q - 1 (-1 when none passes). The crossing is midway between that and the
  // run's own edge, x2 / 2 codes; the eye's centre lies half a UI from it, before it seeking up
  // (est_m) and after it seeking down (est_p); the other eye's centre is taken when that one falls
  // outside the codes. Quarter codes throughout, rounded to the nearest code at the end.
  logic signed [1:0]    seek_off;                          // the other eye's alignment offset
  logic [CodeWidth:0]   x2;                                // the crossing, twice in codes
  logic [CodeWidth+2:0] c4m, c4p;                          // centres, quarter codes (+ 2)
  logic                 ok_m, ok_p, est_ok;
  logic [CodeWidth-1:0] est;
  logic [1:0]           est_how;
  always_comb begin
    logic [CodeWidth+2:0] x4, half4;
    x2    = fdir_q ? ({1'b0, lo_q} + {1'b0, pass_q} - 1'b1)
                   : ({1'b0, hi_q} + {1'b0, pass_q} + 1'b1);
    x4    = (CodeWidth+3)'(x2) << 1;
    half4 = (CodeWidth+3)'(codes_per_ui_i >> 1);
    ok_m  = (x4 + (CodeWidth+3)'(2)) >= half4;
    c4m   = x4 + (CodeWidth+3)'(2) - half4;
    c4p   = x4 + (CodeWidth+3)'(2) + half4;
    ok_p  = c4p[CodeWidth+2:2] <= (CodeWidth+1)'(MaxCode);
    est_ok  = 1'b1;
    est     = '0;
    est_how = 2'd0;
    if ((!fdir_q && ok_m) || (fdir_q && !ok_p && ok_m)) begin
      est     = c4m[CodeWidth+1:2];
      est_how = 2'd1;
    end else if (ok_p) begin
      est     = c4p[CodeWidth+1:2];
      est_how = 2'd2;
    end else begin
      est_ok  = 1'b0;
    end
  end

  // The local search's point: the warm codes plus (lv, ld) coarse steps, on ring lk and inside
  // the codes; and the next point in ring order (delay inner), or the search's end.
  int                   lpv, lpd;
  logic                 lp_ok, l_last;
  logic [2:0]           lk_n;
  logic signed [3:0]    lv_n, ld_n;
  always_comb begin
    lpv   = int'(vc_q) + int'(lv_q) * int'(StepCodes);
    lpd   = int'(dc_q) + int'(ld_q) * int'(StepCodes);
    lp_ok = (lpv >= 0) && (lpv <= int'(MaxCode)) && (lpd >= 0) && (lpd <= int'(MaxCode)) &&
            ((lv_q == $signed({1'b0, lk_q})) || (lv_q == -$signed({1'b0, lk_q})) ||
             (ld_q == $signed({1'b0, lk_q})) || (ld_q == -$signed({1'b0, lk_q})));
    lk_n   = lk_q;
    lv_n   = lv_q;
    ld_n   = ld_q + 4'sd1;
    l_last = 1'b0;
    if (ld_q == $signed({1'b0, lk_q})) begin
      ld_n = -$signed({1'b0, lk_q});
      lv_n = lv_q + 4'sd1;
      if (lv_q == $signed({1'b0, lk_q})) begin
        lk_n = lk_q + 1'b1;
        lv_n = -$signed({1'b0, lk_n});
        ld_n = -$signed({1'b0, lk_n});
        l_last = (lk_q >= 3'(LocalRings));
      end
    end
  end

  always_comb begin
    logic                 next_cell;
    logic                 edge_done;   // the edge under search is found: pass_q
    logic [CodeWidth:0]   run_sum;
    logic [CellW-1:0]     run_lo;      // mapping: the first cell of the run this cell ends
    logic                 agree;       // refinement: the burst agrees with pass_q's result
    logic                 vref_axis;   // the Vref axis's refinement starts (from vc_q, dc_d)
    state_d   = state_q;
    rlo_d     = rlo_q;
    rhi_d     = rhi_q;
    rhas_d    = rhas_q;
    cur_lo_d  = cur_lo_q;
    in_run_d  = in_run_q;
    blo_d     = blo_q;
    bhi_d     = bhi_q;
    bhas_d    = bhas_q;
    iv_d      = iv_q;
    id_d      = id_q;
    dir_d     = dir_q;
    k_d       = k_q;
    for (int i = 0; i < 4; i++) run_d[i] = run_q[i];
    have_d    = have_q;
    best_m_d  = best_m_q;
    best_s_d  = best_s_q;
    best_iv_d = best_iv_q;
    best_id_d = best_id_q;
    axis_d    = axis_q;
    fdir_d    = fdir_q;
    bis_d     = bis_q;
    code_d    = code_q;
    pass_d    = pass_q;
    fail_d    = fail_q;
    hi_d      = hi_q;
    vc_d      = vc_q;
    dc_d      = dc_q;
    seek_d    = seek_q;
    lo_d      = lo_q;
    how_d     = how_q;
    aoff_d    = aoff_q;
    lk_d      = lk_q;
    lv_d      = lv_q;
    ld_d      = ld_q;
    agree     = burst_pass_i ^ seek_q;
    vref_axis = 1'b0;
    next_cell = 1'b0;
    edge_done = 1'b0;
    run_sum   = '0;
    run_lo    = '0;

    unique case (state_q)
      StIdle, StDone, StFail: ;     // start_i (below) leaves these states

      StWarm: begin
        if (burst_ack_i) begin
          if (burst_pass_i) begin
            state_d = StEdge;           // the delay axis's upper edge, from the warm codes
            axis_d  = 1'b0;
            fdir_d  = 1'b0;
            bis_d   = 1'b0;
            pass_d  = dc_q;
          end else if (LocalRings > 0) begin
            state_d = StLocal;          // the local search around the warm codes
            lk_d    = 3'd1;
            lv_d    = -4'sd1;
            ld_d    = -4'sd1;
          end else begin
            state_d = StMap;
          end
        end
      end

      StLocal: begin
        if (lp_ok) begin
          state_d = StLocalB;
        end else begin
          lk_d = lk_n;
          lv_d = lv_n;
          ld_d = ld_n;
          if (l_last) state_d = StMap;
        end
      end

      StLocalB: begin
        if (burst_ack_i) begin
          if (burst_pass_i) begin
            state_d = StEdge;           // the delay axis's upper edge, from the point found
            vc_d    = CodeWidth'(lpv);
            dc_d    = CodeWidth'(lpd);
            axis_d  = 1'b0;
            fdir_d  = 1'b0;
            bis_d   = 1'b0;
            pass_d  = CodeWidth'(lpd);
          end else begin
            if (l_last) state_d = StMap;
            else state_d = StLocal;
            lk_d    = lk_n;
            lv_d    = lv_n;
            ld_d    = ld_n;
          end
        end
      end

      StMap: begin
        if (burst_ack_i) begin
          // The row's longest run, with this cell's result.
          run_lo   = in_run_q ? cur_lo_q : id_q;
          in_run_d = burst_pass_i;
          cur_lo_d = run_lo;
          if (burst_pass_i && (!bhas_q || (id_q - run_lo > bhi_q - blo_q))) begin
            bhas_d = 1'b1;
            blo_d  = run_lo;
            bhi_d  = id_q;
          end
          if (id_q == LastCell) begin
            rhas_d[iv_q] = bhas_d;
            rlo_d[iv_q]  = blo_d;
            rhi_d[iv_q]  = bhi_d;
            in_run_d     = 1'b0;
            bhas_d       = 1'b0;
            id_d = '0;
            if (iv_q == LastCell) begin
              iv_d    = '0;
              k_d     = '0;
              state_d = StScan;
            end else begin
              iv_d = iv_q + 1'b1;
            end
          end else begin
            id_d = id_q + 1'b1;
          end
        end
      end

      // k_q = 0 here: nb_pass is the cell itself (the walk's lookup serves the scan too).
      StScan: begin
        if (nb_pass) begin
          state_d = StWalk;
          dir_d   = 2'd0;
          k_d     = (CellW+1)'(1);
        end else begin
          next_cell = 1'b1;
        end
      end

      StWalk: begin
        if (nb_pass) begin
          k_d = k_q + 1'b1;
        end else if (dir_q != 2'd3) begin
          run_d[dir_q] = k_q - 1'b1;
          dir_d        = dir_q + 1'b1;
          k_d          = (CellW+1)'(1);
        end else begin
          if (!have_q || margin > best_m_q || (margin == best_m_q && rsum > best_s_q)) begin
            have_d    = 1'b1;
            best_m_d  = margin;
            best_s_d  = rsum;
            best_iv_d = iv_q;
            best_id_d = id_q;
          end
          next_cell = 1'b1;
        end
      end

      // An edge's next burst from pass_q (and fail_q once bisecting), or the edge is found: a
      // coarse step while no code has failed (the range's end passing is the edge), else the
      // midpoint until the passing and failing codes are one apart (the edge is the passing one).
      StEdge: begin
        if (bis_q ? one_apart : at_end) begin
          edge_done = 1'b1;
        end else begin
          state_d = StFine;
          code_d  = bis_q ? mid : coarse;
        end
      end

      // One burst of an edge's search, at code_q (seeking, a failing burst agrees).
      StFine: begin
        if (burst_ack_i) begin
          state_d = StEdge;
          if (agree) begin
            pass_d = code_q;
          end else begin
            fail_d = code_q;
            bis_d  = 1'b1;
          end
        end
      end

      // The delay centre from the crossing, tried once at the run's Vref; if it fails, the run's
      // middle.
      StVerify: begin
        if (burst_ack_i) begin
          vref_axis = 1'b1;
          if (!burst_pass_i) begin
            dc_d    = d_middle(lo_q, hi_q, codes_per_ui_i != '0);
            how_d   = 2'd0;
            aoff_d  = '0;
          end
        end
      end

      default: begin
        state_d = StFail;
      end
    endcase

    // Next cell of the scan; after the last, the refinement starts at the best cell (or fails).
    if (next_cell) begin
      state_d = StScan;
      k_d     = '0;
      if (id_q == LastCell) begin
        id_d = '0;
        if (iv_q == LastCell) begin
          if (have_d) begin
            state_d = StEdge;          // the delay axis's upper edge, from the best cell
            vc_d    = cell_code(best_iv_d);
            dc_d    = cell_code(best_id_d);
            axis_d  = 1'b0;
            fdir_d  = 1'b0;
            bis_d   = 1'b0;
            pass_d  = cell_code(best_id_d);
          end else begin
            state_d = StFail;
          end
        end else begin
          iv_d = iv_q + 1'b1;
        end
      end else begin
        id_d = id_q + 1'b1;
      end
    end

    // Refinement: an edge found. After the upper edge, the lower edge from the axis's centre. After
    // the delay axis's lower edge: a run that touches code 0 (or the top code) but not both, with
    // the codes per UI known, is cut by the delay line's range, and the next eye's opening above it
    // (or the last eye's closure below it) is sought; the delay centre is half a UI from the
    // crossing (est), tried once (StVerify); otherwise, and when no estimate falls inside the
    // codes, the middle of the run. Then the Vref axis follows (from the new delay code); after
    // its lower edge, Vref is the middle of its run and the search ends.
    if (edge_done) begin
      if (seek_q) begin
        seek_d = 1'b0;
        if (est_ok) begin
          dc_d    = est;
          how_d   = est_how;
          state_d = StVerify;
          // The other eye's centre (seeking up, the crossing plus half a UI; seeking down, less
          // half a UI) is judged at that eye's alignment, as the search for its edge was.
          if (est_how == (fdir_q ? 2'd1 : 2'd2)) aoff_d = seek_off;
        end else begin
          dc_d      = d_middle(lo_q, hi_q, codes_per_ui_i != '0);
          how_d     = 2'd0;
          vref_axis = 1'b1;
        end
      end else if (!fdir_q) begin
        hi_d    = pass_q;
        fdir_d  = 1'b1;
        bis_d   = 1'b0;
        pass_d  = centre_now;
        state_d = StEdge;
      end else begin
        run_sum = {1'b0, pass_q} + {1'b0, hi_q};
        if (!axis_q) begin
          lo_d = pass_q;
          if ((codes_per_ui_i != '0) && (pass_q == '0) && (hi_q != MaxCode)) begin
            seek_d  = 1'b1;             // the next eye's opening, up from the failing hi + 1
            fdir_d  = 1'b0;
            bis_d   = 1'b0;
            pass_d  = hi_q + 1'b1;
            state_d = StEdge;
          end else if ((codes_per_ui_i != '0) && (hi_q == MaxCode) && (pass_q != '0)) begin
            seek_d  = 1'b1;             // the last eye's closure, down from the failing lo - 1
            fdir_d  = 1'b1;
            bis_d   = 1'b0;
            pass_d  = pass_q - 1'b1;
            state_d = StEdge;
          end else begin
            dc_d      = d_middle(pass_q, hi_q, codes_per_ui_i != '0);
            how_d     = 2'd0;
            vref_axis = 1'b1;
          end
        end else begin
          vc_d    = run_sum[CodeWidth:1];
          state_d = StDone;
        end
      end
    end

    if (vref_axis) begin
      axis_d  = 1'b1;
      fdir_d  = 1'b0;
      bis_d   = 1'b0;
      seek_d  = 1'b0;
      pass_d  = vc_q;
      state_d = StEdge;
    end

    // A start, from any state, begins a new search (a search in progress is dropped: the
    // sequencer abandoned it, say by a burst's time-out, and trains again); an abort (the
    // sequencer left its centring step) drops a search in progress and waits in idle.
    if (start_i) begin
      if (warm_i) state_d = StWarm;
      else state_d = StMap;
      vc_d     = warm_vref_i;
      dc_d     = warm_delay_i;
      rhas_d   = '0;
      in_run_d = 1'b0;
      bhas_d   = 1'b0;
      iv_d     = '0;
      id_d     = '0;
      k_d      = '0;
      have_d   = 1'b0;
      best_m_d = '0;
      best_s_d = '0;
      axis_d   = 1'b0;
      fdir_d   = 1'b0;
      bis_d    = 1'b0;
      seek_d   = 1'b0;
      how_d    = 2'd0;
      aoff_d   = '0;
    end else if (abort_i && (state_q != StDone) && (state_q != StFail)) begin
      state_d = StIdle;
      seek_d  = 1'b0;
      aoff_d  = '0;
    end
  end

  // The burst's alignment offset, added to the alignment in use by the sequencer for this burst
  // only. A delay code one UI later (the eye above) samples each bit one UI later, so the burst
  // starts one bit earlier in the received stream: -1; in the eye below, one bit later: +1. The
  // search for the other eye's edge (seeking) takes its eye's offset; the delay centre taken in
  // the other eye keeps that eye's offset for its tried burst and the Vref axis's bursts
  // (aoff_q); every other burst, 0. The strobe line's range is under 2 UI (at most one eye on
  // either side of the run).
  assign seek_off      = fdir_q ? 2'sd1 : -2'sd1;
  assign burst_align_o = seek_q ? seek_off : aoff_q;

  assign burst_req_o   = (state_q == StWarm) || (state_q == StLocalB) || (state_q == StMap) ||
                         (state_q == StFine) || (state_q == StVerify);
  assign burst_vref_o  = (state_q == StMap) ? cell_code(iv_q) :
                         (state_q == StLocalB) ? CodeWidth'(lpv) :
                         (state_q == StWarm || state_q == StVerify) ? vc_q :
                         (axis_q ? code_q : vc_q);
  assign burst_delay_o = (state_q == StMap) ? cell_code(id_q) :
                         (state_q == StLocalB) ? CodeWidth'(lpd) :
                         (state_q == StWarm || state_q == StVerify) ? dc_q :
                         (axis_q ? dc_q : code_q);
  assign busy_o        = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
  assign done_o        = (state_q == StDone) || (state_q == StFail);
  assign fail_o        = (state_q == StFail);
  assign vref_o        = vc_q;
  assign delay_o       = dc_q;
  assign how_o         = how_q;

endmodule
