// error_map: the self-test error map: read bursts over a grid of Vref and strobe delay codes, the
// PRBS7 checker's bit and error counts of each point handed to the register block one point at a
// time.
//
// After start_i, points run in order, Vref outer, delay inner, codes k*Step + Step/2 on both axes
// (Step = 2^step_log2_i; step_log2_i = 0 maps every code; a step_log2_i above MaxStepLog2 = 6, one
// point at the middle of both 64-code axes, is taken as 6). Each point is one burst of the
// sequencer's burst engine (burst_req_o held until burst_ack_i); its result is then held on
// point_*_o with point_valid_o = 1 until point_ack_i (the host has read it), and only then does the
// next point run, so no result is lost however slowly the host reads. A burst that times out ends
// the map with timeout_o = 1. The map uses the alignment that training found (the checker compares
// the burst's bits from it), so it is run after training.
//
// Bench: the error_map test of bench/logic/tb_top.py (every point's counts against a reference of
// the checker run on the same stream, bench/logic/refcheck.py).

module error_map #(
  parameter int unsigned CodeWidth = 6,
  parameter int unsigned CntWidth  = 16
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,        // pulse
  input  logic [2:0]           step_log2_i,    // grid step 2^step_log2_i codes (static while busy)
  output logic                 burst_req_o,
  output logic [CodeWidth-1:0] burst_vref_o,
  output logic [CodeWidth-1:0] burst_delay_o,
  input  logic                 burst_ack_i,
  input  logic                 burst_tmo_i,    // with burst_ack_i: the burst timed out
  input  logic [CntWidth-1:0]  burst_errs_i,
  input  logic [CntWidth-1:0]  burst_bits_i,
  output logic                 point_valid_o,
  output logic [CodeWidth-1:0] point_vref_o,
  output logic [CodeWidth-1:0] point_delay_o,
  output logic [CntWidth-1:0]  point_errs_o,
  output logic [CntWidth-1:0]  point_bits_o,
  input  logic                 point_ack_i,    // pulse: the point has been read
  output logic                 busy_o,
  output logic                 done_o,         // ended; holds until the next start_i
  output logic                 timeout_o
);

  typedef enum logic [1:0] {
    StIdle,
    StBurst,
    StPoint,
    StDone
  } state_e;

  state_e               state_d, state_q;
  logic [CodeWidth-1:0] iv_d, iv_q, id_d, id_q;     // grid indices
  logic [CntWidth-1:0]  errs_d, errs_q, bits_d, bits_q;
  logic                 tmo_d, tmo_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q <= StIdle;
      iv_q    <= '0;
      id_q    <= '0;
      errs_q  <= '0;
      bits_q  <= '0;
      tmo_q   <= 1'b0;
    end else begin
      state_q <= state_d;
      iv_q    <= iv_d;
      id_q    <= id_d;
      errs_q  <= errs_d;
      bits_q  <= bits_d;
      tmo_q   <= tmo_d;
    end
  end

  // The step, clamped to the code range (a larger one would wrap the grid's index arithmetic).
  localparam logic [2:0] MaxStepLog2 = 3'(CodeWidth);
  logic [2:0] step_log2;
  assign step_log2 = (step_log2_i > MaxStepLog2) ? MaxStepLog2 : step_log2_i;

  // Codes of the grid point; the last index of an axis.
  logic [CodeWidth-1:0] v_code, d_code, last_idx, half;
  assign half     = CodeWidth'((1 << step_log2) >> 1);
  assign v_code   = CodeWidth'(iv_q << step_log2) + half;
  assign d_code   = CodeWidth'(id_q << step_log2) + half;
  assign last_idx = CodeWidth'(((1 << CodeWidth) >> step_log2) - 1);

  always_comb begin
    state_d = state_q;
    iv_d    = iv_q;
    id_d    = id_q;
    errs_d  = errs_q;
    bits_d  = bits_q;
    tmo_d   = tmo_q;
    unique case (state_q)
      StIdle, StDone: begin
        if (start_i) begin
          state_d = StBurst;
          iv_d    = '0;
          id_d    = '0;
          tmo_d   = 1'b0;
        end
      end
      StBurst: begin
        if (burst_ack_i) begin
          if (burst_tmo_i) begin
            state_d = StDone;
            tmo_d   = 1'b1;
          end else begin
            state_d = StPoint;
            errs_d  = burst_errs_i;
            bits_d  = burst_bits_i;
          end
        end
      end
      StPoint: begin
        if (point_ack_i) begin
          state_d = StBurst;
          if (id_q == last_idx) begin
            id_d = '0;
            if (iv_q == last_idx) begin
              state_d = StDone;
            end else begin
              iv_d = iv_q + 1'b1;
            end
          end else begin
            id_d = id_q + 1'b1;
          end
        end
      end
      default: state_d = StIdle;
    endcase
  end

  assign burst_req_o   = (state_q == StBurst);
  assign burst_vref_o  = v_code;
  assign burst_delay_o = d_code;
  assign point_valid_o = (state_q == StPoint);
  assign point_vref_o  = v_code;
  assign point_delay_o = d_code;
  assign point_errs_o  = errs_q;
  assign point_bits_o  = bits_q;
  assign busy_o        = (state_q == StBurst) || (state_q == StPoint);
  assign done_o        = (state_q == StDone);
  assign timeout_o     = tmo_q;

endmodule
