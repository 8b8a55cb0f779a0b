// reg_block: the data slice's register block: control, status, the trained codes (readable), their
// overrides (writable), the initial codes of training, and the last burst's bit and error counts.
//
// A simple synchronous bus: a write of wdata_i to addr_i when wr_i = 1 at a rising edge of clk_i;
// rdata_o is the register at addr_i (combinational). Unused bits read 0; unknown addresses read 0.
//   0 CTRL      RW  [0] start (a write of 1 makes one start_o pulse; reads 0)
//                   [1] ovr_zq (the driver takes ZQ_OVR), [2] ovr_read (the receive side takes
//                   READ_OVR and ALIGN_OVR), [3] tx_prbs (the transmit words come from the PRBS7
//                   generator, else from tx_word_i), [4] map start (a write of 1 starts the
//                   self-test map; reads 0), [5] warm (a start with warm = 1, from a trained
//                   state, re-trains from the trained codes: a wake from idle)
//   1 STATUS    RO  [0] busy [1] done [2] fail [5:3] fail step [6] time-out [9:7] ZQ fail_why
//                   [10] ZQ fail
//   2 ZQ        RO  [5:0] trained pull-up code, [11:6] trained pull-down code
//   3 ZQ_OVR    RW  [5:0] pull-up, [11:6] pull-down (the driver takes them with CTRL.ovr_zq),
//                   [13:12] slew: the driver's slew code (sr1 sr0, 3 the fastest, 0 the
//                   slowest; reset 3, the lane's setting), always in force: no override bit,
//                   and no start or pulse bit shares the register (a field of CTRL would take
//                   the slew code of every start's write)
//   4 READ      RO  [5:0] trained Vref code, [11:6] trained strobe delay code
//   5 READ_OVR  RW  [5:0] Vref, [11:6] delay
//   6 ALIGN     RO  [11:0] trained word alignment, bits
//   7 ALIGN_OVR RW  [11:0]
//   8 ERRS      RO  last burst's stream-checker errors;  9 BITS  RO  its bits checked
//  10 WERRS     RO  last burst's word-checker errors;   11 WBITS RO  its bits checked
//  12 INIT      RW  [5:0] initial Vref code (reset 32), [11:6] initial delay code (reset 32),
//                   [14:12] self-test map step, log2 of codes (reset 2: every 4th code)
//  13 MAP_POINT RO  [5:0] Vref code, [11:6] delay code of the point held, [12] point valid,
//                   [13] map done, [14] map time-out, [15] map busy; a write (any data) says the
//                   point has been read, and the next point runs
//  14 MAP_ERRS  RO  the point's errors;  15 MAP_BITS  RO  its bits checked
//  16 CENTRE    RW  [7:0] the strobe delay line's codes per UI, in quarter codes (reset
//                   CodesPerUiQ4Reset; 0: not known, and read centring takes a cut run's middle);
//                   RO [9:8] how the trained delay centre was found (0 the middle of the run, 1 the
//                   crossing to the next eye less half a UI, 2 the crossing to the last eye plus
//                   half a UI)
//
// Bench: bench/logic/tb_top.py (register read-back and overrides) and the reset test.

module reg_block #(
  parameter int unsigned CodeWidth   = 6,
  parameter int unsigned BitCntWidth = 12,
  parameter int unsigned CntWidth    = 16,
  parameter int unsigned CodesPerUiQ4Reset = 0   // CENTRE's reset value
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic [4:0]             addr_i,
  input  logic                   wr_i,
  input  logic [15:0]            wdata_i,
  output logic [15:0]            rdata_o,
  // control
  output logic                   start_o,
  output logic                   ovr_zq_o,
  output logic                   ovr_read_o,
  output logic                   tx_prbs_o,
  output logic                   warm_o,
  output logic [CodeWidth-1:0]   pu_ovr_o,
  output logic [CodeWidth-1:0]   pd_ovr_o,
  output logic [1:0]             slew_o,          // ZQ_OVR.slew
  output logic [CodeWidth-1:0]   vref_ovr_o,
  output logic [CodeWidth-1:0]   delay_ovr_o,
  output logic [BitCntWidth-1:0] align_ovr_o,
  output logic [CodeWidth-1:0]   vref_init_o,
  output logic [CodeWidth-1:0]   delay_init_o,
  output logic [7:0]             codes_per_ui_o,
  input  logic [1:0]             centre_how_i,
  output logic                   map_start_o,
  output logic [2:0]             map_step_log2_o,
  output logic                   map_ack_o,
  input  logic                   map_valid_i,
  input  logic [CodeWidth-1:0]   map_vref_i,
  input  logic [CodeWidth-1:0]   map_delay_i,
  input  logic [CntWidth-1:0]    map_errs_i,
  input  logic [CntWidth-1:0]    map_bits_i,
  input  logic                   map_done_i,
  input  logic                   map_tmo_i,
  input  logic                   map_busy_i,
  // status
  input  logic                   busy_i,
  input  logic                   done_i,
  input  logic                   fail_i,
  input  logic [2:0]             fail_step_i,
  input  logic                   timeout_i,
  input  logic                   zq_fail_i,
  input  logic [2:0]             zq_fail_why_i,
  input  logic [CodeWidth-1:0]   pu_i,
  input  logic [CodeWidth-1:0]   pd_i,
  input  logic [CodeWidth-1:0]   vref_i,
  input  logic [CodeWidth-1:0]   delay_i,
  input  logic [BitCntWidth-1:0] align_i,
  input  logic [CntWidth-1:0]    errs_i,
  input  logic [CntWidth-1:0]    bits_i,
  input  logic [CntWidth-1:0]    werrs_i,
  input  logic [CntWidth-1:0]    wbits_i
);

  localparam logic [4:0] AddrCtrl     = 5'd0;
  localparam logic [4:0] AddrStatus   = 5'd1;
  localparam logic [4:0] AddrZq       = 5'd2;
  localparam logic [4:0] AddrZqOvr    = 5'd3;
  localparam logic [4:0] AddrRead     = 5'd4;
  localparam logic [4:0] AddrReadOvr  = 5'd5;
  localparam logic [4:0] AddrAlign    = 5'd6;
  localparam logic [4:0] AddrAlignOvr = 5'd7;
  localparam logic [4:0] AddrErrs     = 5'd8;
  localparam logic [4:0] AddrBits     = 5'd9;
  localparam logic [4:0] AddrWerrs    = 5'd10;
  localparam logic [4:0] AddrWbits    = 5'd11;
  localparam logic [4:0] AddrInit     = 5'd12;
  localparam logic [4:0] AddrMapPoint = 5'd13;
  localparam logic [4:0] AddrMapErrs  = 5'd14;
  localparam logic [4:0] AddrMapBits  = 5'd15;
  localparam logic [4:0] AddrCentre   = 5'd16;
  localparam logic [CodeWidth-1:0] InitCode = CodeWidth'(2 ** (CodeWidth - 1));
  localparam logic [1:0]           SlewReset = 2'd3;     // the fastest edges: the lane's setting
  localparam int unsigned          SlewLsb   = 12;       // ZQ_OVR's slew field, bits 13:12

  logic                   start_d, start_q;
  logic                   mstart_d, mstart_q, mack_d, mack_q;
  logic [2:0]             mstep_d, mstep_q;
  logic [3:0]             ctrl_d, ctrl_q;              // warm, tx_prbs, ovr_read, ovr_zq
  logic [CodeWidth-1:0]   pu_ovr_d, pu_ovr_q, pd_ovr_d, pd_ovr_q;
  logic [1:0]             slew_d, slew_q;
  logic [CodeWidth-1:0]   vref_ovr_d, vref_ovr_q, delay_ovr_d, delay_ovr_q;
  logic [BitCntWidth-1:0] align_ovr_d, align_ovr_q;
  logic [CodeWidth-1:0]   vref_init_d, vref_init_q, delay_init_d, delay_init_q;
  logic [7:0]             cpui_d, cpui_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      start_q      <= 1'b0;
      mstart_q     <= 1'b0;
      mack_q       <= 1'b0;
      mstep_q      <= 3'd2;
      ctrl_q       <= '0;
      pu_ovr_q     <= '0;
      pd_ovr_q     <= '0;
      slew_q       <= SlewReset;
      vref_ovr_q   <= '0;
      delay_ovr_q  <= '0;
      align_ovr_q  <= '0;
      vref_init_q  <= InitCode;
      delay_init_q <= InitCode;
      cpui_q       <= 8'(CodesPerUiQ4Reset);
    end else begin
      start_q      <= start_d;
      mstart_q     <= mstart_d;
      mack_q       <= mack_d;
      mstep_q      <= mstep_d;
      ctrl_q       <= ctrl_d;
      pu_ovr_q     <= pu_ovr_d;
      pd_ovr_q     <= pd_ovr_d;
      slew_q       <= slew_d;
      vref_ovr_q   <= vref_ovr_d;
      delay_ovr_q  <= delay_ovr_d;
      align_ovr_q  <= align_ovr_d;
      vref_init_q  <= vref_init_d;
      delay_init_q <= delay_init_d;
      cpui_q       <= cpui_d;
    end
  end

  always_comb begin
    start_d      = 1'b0;
    mstart_d     = 1'b0;
    mack_d       = 1'b0;
    mstep_d      = mstep_q;
    ctrl_d       = ctrl_q;
    pu_ovr_d     = pu_ovr_q;
    pd_ovr_d     = pd_ovr_q;
    slew_d       = slew_q;
    vref_ovr_d   = vref_ovr_q;
    delay_ovr_d  = delay_ovr_q;
    align_ovr_d  = align_ovr_q;
    vref_init_d  = vref_init_q;
    delay_init_d = delay_init_q;
    cpui_d       = cpui_q;
    if (wr_i) begin
      unique case (addr_i)
        AddrCtrl: begin
          start_d  = wdata_i[0];
          ctrl_d   = {wdata_i[5], wdata_i[3:1]};
          mstart_d = wdata_i[4];
        end
        AddrZqOvr: begin
          pu_ovr_d = wdata_i[CodeWidth-1:0];
          pd_ovr_d = wdata_i[2*CodeWidth-1:CodeWidth];
          slew_d   = wdata_i[SlewLsb+1:SlewLsb];
        end
        AddrReadOvr: begin
          vref_ovr_d  = wdata_i[CodeWidth-1:0];
          delay_ovr_d = wdata_i[2*CodeWidth-1:CodeWidth];
        end
        AddrAlignOvr: align_ovr_d = wdata_i[BitCntWidth-1:0];
        AddrInit: begin
          vref_init_d  = wdata_i[CodeWidth-1:0];
          delay_init_d = wdata_i[2*CodeWidth-1:CodeWidth];
          mstep_d      = wdata_i[14:12];
        end
        AddrMapPoint: mack_d = 1'b1;
        AddrCentre:   cpui_d = wdata_i[7:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      AddrCtrl:     begin rdata_o[3:1] = ctrl_q[2:0]; rdata_o[5] = ctrl_q[3]; end
      AddrStatus:   rdata_o[10:0] = {zq_fail_i, zq_fail_why_i, timeout_i, fail_step_i, fail_i,
                                     done_i, busy_i};
      AddrZq:       rdata_o[2*CodeWidth-1:0] = {pd_i, pu_i};
      AddrZqOvr:    rdata_o[SlewLsb+1:0] = {slew_q, pd_ovr_q, pu_ovr_q};
      AddrRead:     rdata_o[2*CodeWidth-1:0] = {delay_i, vref_i};
      AddrReadOvr:  rdata_o[2*CodeWidth-1:0] = {delay_ovr_q, vref_ovr_q};
      AddrAlign:    rdata_o[BitCntWidth-1:0] = align_i;
      AddrAlignOvr: rdata_o[BitCntWidth-1:0] = align_ovr_q;
      AddrErrs:     rdata_o[CntWidth-1:0] = errs_i;
      AddrBits:     rdata_o[CntWidth-1:0] = bits_i;
      AddrWerrs:    rdata_o[CntWidth-1:0] = werrs_i;
      AddrWbits:    rdata_o[CntWidth-1:0] = wbits_i;
      AddrInit:     rdata_o[14:0] = {mstep_q, delay_init_q, vref_init_q};
      AddrMapPoint: rdata_o = {map_busy_i, map_tmo_i, map_done_i, map_valid_i,
                               map_delay_i, map_vref_i};
      AddrMapErrs:  rdata_o[CntWidth-1:0] = map_errs_i;
      AddrMapBits:  rdata_o[CntWidth-1:0] = map_bits_i;
      AddrCentre:   rdata_o[9:0] = {centre_how_i, cpui_q};
      default:      rdata_o = '0;
    endcase
  end

  assign start_o      = start_q;
  assign map_start_o     = mstart_q;
  assign map_step_log2_o = mstep_q;
  assign map_ack_o       = mack_q;
  assign ovr_zq_o     = ctrl_q[0];
  assign ovr_read_o   = ctrl_q[1];
  assign tx_prbs_o    = ctrl_q[2];
  assign warm_o       = ctrl_q[3];
  assign pu_ovr_o     = pu_ovr_q;
  assign pd_ovr_o     = pd_ovr_q;
  assign slew_o       = slew_q;
  assign vref_ovr_o   = vref_ovr_q;
  assign delay_ovr_o  = delay_ovr_q;
  assign align_ovr_o  = align_ovr_q;
  assign vref_init_o  = vref_init_q;
  assign delay_init_o = delay_init_q;
  assign codes_per_ui_o = cpui_q;

endmodule
