// read_centre: read centring: a two-dimensional search over the Vref code and the strobe delay code
// together, which maps the passing region and picks its centre.
//
// Each point is one read burst, run by the sequencer's burst engine (burst_req_o held until
// burst_ack_i); a point passes when the PRBS7 checker counted zero errors over its whole window
// (burst_pass_i). The search:
//   1. Map: a coarse grid of Cells x Cells points, codes k*StepCodes + StepCodes/2 on both axes
//      (Cells = 2^CodeWidth / StepCodes; for 6-bit codes and StepCodes = 4: 16 x 16 points, codes
//      2, 6, ..., 62), one pass bit a point.
//   2. Centre of the map: for every passing cell, the passing run beyond it in each of the four
//      directions (+Vref, -Vref, +delay, -delay), up to the first failing cell or the map's edge. Its
//      margin is the least of the four runs; the cell of the largest margin wins, a tie goes to the
//      larger sum of the four runs, then to the first in scan order (Vref outer, delay inner). No
//      passing cell: fail_o.
//   3. Refinement at full resolution: at the winner's Vref code, the delay code steps up from the
//      winner's delay code until a point fails (or the code range ends), then down; the delay code is
//      the middle of that passing run, (lo + hi) >> 1. At that delay code, the same along Vref.
//      Each step is a burst; the result is a point that passed, in the middle of the passing run on
//      each axis through it.
// Warm start (warm_i = 1 at start_i, for a wake from idle with codes trained before): one burst at
// (warm_vref_i, warm_delay_i); if it passes, step 3 starts there and steps 1 and 2 are skipped; if it
// fails, the search runs cold from step 1.
// Outputs vref_o, delay_o hold the centre once done_o = 1 (with fail_o = 0).
//
// Bench: the read-centring case of bench/logic/run.py (centre inside the model's passing region).

module read_centre #(
  parameter int unsigned CodeWidth = 6,
  parameter int unsigned StepCodes = 4      // coarse grid step, codes (a power of 2, >= 2)
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,     // pulse
  input  logic                 warm_i,      // with start_i: start from the warm codes
  input  logic [CodeWidth-1:0] warm_vref_i,
  input  logic [CodeWidth-1:0] warm_delay_i,
  output logic                 burst_req_o, // held until burst_ack_i
  output logic [CodeWidth-1:0] burst_vref_o,
  output logic [CodeWidth-1:0] burst_delay_o,
  input  logic                 burst_ack_i, // pulse: burst_pass_i holds the burst's result
  input  logic                 burst_pass_i,
  output logic                 busy_o,
  output logic                 done_o,      // ended, either way; holds until the next start_i
  output logic                 fail_o,      // no passing point
  output logic [CodeWidth-1:0] vref_o,      // the centre
  output logic [CodeWidth-1:0] delay_o
);

  localparam int unsigned NCodes  = 2 ** CodeWidth;
  localparam int unsigned Cells   = NCodes / StepCodes;
  localparam int unsigned CellW   = $clog2(Cells);
  localparam int unsigned MapBits = Cells * Cells;
  localparam int unsigned Half    = StepCodes / 2;
  localparam logic [CodeWidth-1:0] MaxCode = {CodeWidth{1'b1}};
  localparam logic [CellW-1:0] LastCell = CellW'(Cells - 1);

  typedef enum logic [3:0] {
    StIdle,
    StWarm,      // one burst at the warm codes
    StMap,       // one burst a coarse grid point
    StScan,      // next cell of the map
    StWalk,      // passing run from the cell in direction dir
    StFine,      // one burst a code of the refinement
    StDone,
    StFail
  } state_e;

  state_e                 state_d, state_q;
  logic [MapBits-1:0]     map_d, map_q;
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
  logic [CodeWidth-1:0]   code_d, code_q;                  // code under test
  logic [CodeWidth-1:0]   lo_d, lo_q, hi_d, hi_q;
  logic [CodeWidth-1:0]   vc_d, vc_q, dc_d, dc_q;          // centre

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= StIdle;
      map_q     <= '0;
      iv_q      <= '0;
      id_q      <= '0;
      dir_q     <= '0;
      k_q       <= '0;
      for (int i = 0; i < 4; i++) run_q[i] <= '0;
      have_q    <= 1'b0;
      best_m_q  <= '0;
      best_s_q  <= '0;
      best_iv_q <= '0;
      best_id_q <= '0;
      axis_q    <= 1'b0;
      fdir_q    <= 1'b0;
      code_q    <= '0;
      lo_q      <= '0;
      hi_q      <= '0;
      vc_q      <= '0;
      dc_q      <= '0;
    end else begin
      state_q   <= state_d;
      map_q     <= map_d;
      iv_q      <= iv_d;
      id_q      <= id_d;
      dir_q     <= dir_d;
      k_q       <= k_d;
      for (int i = 0; i < 4; i++) run_q[i] <= run_d[i];
      have_q    <= have_d;
      best_m_q  <= best_m_d;
      best_s_q  <= best_s_d;
      best_iv_q <= best_iv_d;
      best_id_q <= best_id_d;
      axis_q    <= axis_d;
      fdir_q    <= fdir_d;
      code_q    <= code_d;
      lo_q      <= lo_d;
      hi_q      <= hi_d;
      vc_q      <= vc_d;
      dc_q      <= dc_d;
    end
  end

  // Coarse code of a cell.
  function automatic logic [CodeWidth-1:0] cell_code(input logic [CellW-1:0] c);
    return CodeWidth'(c) * CodeWidth'(StepCodes) + CodeWidth'(Half);
  endfunction

  // The neighbour k cells away in direction dir, and whether it is on the map and passing.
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
      nb_pass = map_q[nv * int'(Cells) + nd];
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

  // The axis under refinement: its centre code.
  logic [CodeWidth-1:0] centre_now;
  logic [CodeWidth:0]   mid_sum;
  assign centre_now = axis_q ? vc_q : dc_q;
  assign mid_sum    = {1'b0, lo_q} + {1'b0, hi_q};

  always_comb begin
    logic next_cell;
    logic end_axis;
    logic go_down;
    state_d   = state_q;
    map_d     = map_q;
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
    code_d    = code_q;
    lo_d      = lo_q;
    hi_d      = hi_q;
    vc_d      = vc_q;
    dc_d      = dc_q;
    next_cell = 1'b0;
    end_axis  = 1'b0;
    go_down   = 1'b0;

    unique case (state_q)
      StIdle, StDone, StFail: begin
        if (start_i) begin
          if (warm_i) state_d = StWarm;
          else state_d = StMap;
          vc_d    = warm_vref_i;
          dc_d    = warm_delay_i;
          map_d   = '0;
          iv_d    = '0;
          id_d    = '0;
          have_d  = 1'b0;
          best_m_d = '0;
          best_s_d = '0;
        end
      end

      StWarm: begin
        if (burst_ack_i) begin
          if (burst_pass_i) begin
            state_d = StFine;
            axis_d  = 1'b0;
            fdir_d  = 1'b0;
            lo_d    = dc_q;
            hi_d    = dc_q;
            if (dc_q == MaxCode) begin
              fdir_d = 1'b1;
              code_d = dc_q - 1'b1;
            end else begin
              code_d = dc_q + 1'b1;
            end
          end else begin
            state_d = StMap;
          end
        end
      end

      StMap: begin
        if (burst_ack_i) begin
          map_d[{iv_q, id_q}] = burst_pass_i;
          if (id_q == LastCell) begin
            id_d = '0;
            if (iv_q == LastCell) begin
              iv_d    = '0;
              state_d = StScan;
            end else begin
              iv_d = iv_q + 1'b1;
            end
          end else begin
            id_d = id_q + 1'b1;
          end
        end
      end

      StScan: begin
        if (map_q[{iv_q, id_q}]) begin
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

      StFine: begin
        if (burst_ack_i) begin
          if (burst_pass_i) begin
            if (!fdir_q) begin
              hi_d = code_q;
              if (code_q == MaxCode) go_down = 1'b1;
              else code_d = code_q + 1'b1;
            end else begin
              lo_d = code_q;
              if (code_q == '0) end_axis = 1'b1;
              else code_d = code_q - 1'b1;
            end
          end else begin
            if (!fdir_q) go_down = 1'b1;
            else end_axis = 1'b1;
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
      if (id_q == LastCell) begin
        id_d = '0;
        if (iv_q == LastCell) begin
          if (have_d) begin
            state_d = StFine;
            vc_d    = cell_code(best_iv_d);
            dc_d    = cell_code(best_id_d);
            axis_d  = 1'b0;
            fdir_d  = 1'b0;
            lo_d    = cell_code(best_id_d);
            hi_d    = cell_code(best_id_d);
            if (cell_code(best_id_d) == MaxCode) begin
              fdir_d = 1'b1;
              code_d = cell_code(best_id_d) - 1'b1;
            end else begin
              code_d = cell_code(best_id_d) + 1'b1;
            end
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

    // Refinement: turn from the upward to the downward walk of the axis.
    if (go_down) begin
      if (centre_now == '0) begin
        end_axis = 1'b1;
      end else begin
        fdir_d = 1'b1;
        code_d = centre_now - 1'b1;
      end
    end

    // Refinement: the axis ends at the middle of its passing run.
    if (end_axis) begin
      if (!axis_q) begin
        dc_d   = mid_sum[CodeWidth:1];
        axis_d = 1'b1;
        fdir_d = 1'b0;
        lo_d   = vc_q;
        hi_d   = vc_q;
        if (vc_q == MaxCode) begin
          fdir_d = 1'b1;
          code_d = vc_q - 1'b1;
        end else begin
          code_d = vc_q + 1'b1;
        end
      end else begin
        vc_d    = mid_sum[CodeWidth:1];
        state_d = StDone;
      end
    end
  end

  assign burst_req_o   = (state_q == StWarm) || (state_q == StMap) || (state_q == StFine);
  assign burst_vref_o  = (state_q == StMap) ? cell_code(iv_q) :
                         (state_q == StWarm) ? vc_q : (axis_q ? code_q : vc_q);
  assign burst_delay_o = (state_q == StMap) ? cell_code(id_q) :
                         (state_q == StWarm) ? dc_q : (axis_q ? dc_q : code_q);
  assign busy_o        = (state_q != StIdle) && (state_q != StDone) && (state_q != StFail);
  assign done_o        = (state_q == StDone) || (state_q == StFail);
  assign fail_o        = (state_q == StFail);
  assign vref_o        = vc_q;
  assign delay_o       = dc_q;

endmodule
