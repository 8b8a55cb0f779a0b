// dq_logic_top: the data slice's logic: sequencer, ZQ calibration, read training (alignment and
// centring), self-test error map, PRBS7 generator and checkers, serialiser, deserialiser and
// register block, joined.
//
// Clock domains:
//   clk_i     controller (the word clock, 500 MHz for 16-bit words): registers, sequencer, zq_cal,
//             read_centre, error_map, and the receive side's word checks: word_align and prbs7_chk
//             on the words of a burst's bank, one a cycle (the sequencer's scan). Its reset:
//             rst_ni asserts it at once and its release passes two flops of clk_i (rst_sync_q,
//             asynchronous assertion, synchronous release). Its output rst_n clears the flops
//             whose outputs leave the logic asynchronously (below: reset needs no clock) and is
//             every other flop's synchronous reset; both leave reset at the same clk_i edge.
//   clk_tx_i  2 GHz transmit clock: prbs7_gen and serialiser. clk_i is clk_tx_i divided by four
//             at their source, rising edges together (flow/dq_logic.sdc). tx_en is taken at a
//             falling edge of clk_tx_i and then passes three rising edges, the third releasing
//             their reset, so a write burst starts at the PRBS7 seed at the same clk_tx_i edge
//             whatever the phase between the clocks within 250 ps (the second stage gives
//             tx_word_ready_o's flop its look-ahead, below).
//   clk_rx_i  clk2 from rx_demux (runs only while the strobe does): the deserialiser alone (q_i
//             registered on entry, the history shift, the nibble counter and the framing). The
//             receive side is held in reset while rx_en = 0 (rx_en_o is a flop of clk_i); the
//             reset is released through two flops of clk2 (rst_rx_sync_q), which take the first
//             two clk2 edges of a burst: the deserialiser's stream index 0 is the first bit of the
//             demux's second nibble (RxLeadBits = 4 bits, a fixed shift that the alignment
//             absorbs). The deserialiser's bank holds words 0 .. PrbsWords-1 at the alignment in
//             use and its done flag (a register) is set once they are in; the sequencer takes the
//             flag through two flops and then scans the bank, static from then on (the bank's
//             last word is framed at the burst's last bit, so the burst needs no clk2 edge but
//             its own and the one after it that the entry register costs). In the
//             alignment step the alignment in use is 0 (or the previous training's), so the
//             burst's start must lie within its first (PrbsWords - 1) * Width bits.
// Codes to the slice: during training and the self-test map the sequencer's; afterwards the trained codes, or the
// register block's overrides (CTRL.ovr_zq, CTRL.ovr_read). The driver's termination code tpu_o is
// the pull-up code (the same legs terminate). The driver's slew code slew_o (its sr1 sr0, 3 the
// fastest) is the register block's ZQ_OVR.slew, always in force. Every output but the register
// bus's read data (reg_rdata_o, a multiplexer of the register file) leaves from a flop with an
// asynchronous clear (the slew code's from a flop with an asynchronous set, below): with rst_ni
// low every leg is off, both enables and the comparator's clock enable low, every code 0 but
// the slew code at 3 (the fastest, the lane's setting), whether or not any clock runs (at
// power-up the pad is not driven before the clock starts). The driver's and termination's codes
// and the slew code load only while both bursts' enables are low, the read codes, the alignment
// in use and the transmit source only while their burst's enable is low (below).
// Receive checks of a burst: prbs7_chk compares all PrbsBits bits of the words at the alignment
//   in use (stream bits align .. align + PrbsBits - 1) with PRBS7 from the training burst's known
//   seed, through a fixed mask a word (the bits past PrbsBits do not count). Its counts feed both
//   the sequencer's burst result (errs, bits) and the word counts (werrs, wbits).
//
// Bench: bench/logic/tb_top.py (training around the models, the loop-back, the self-test map, the
// registers, the warm start, the mission read's settle wait, the write burst's start at phases of
// clk_tx_i), bench/logic/tb_reset.py (the reset test), bench/logic/
// tb_reset_noclk.py (reset with every clock held) and bench/logic/structure.py (every output
// from an asynchronous-clear flop, as Yosys reads the RTL).

module dq_logic_top #(
  parameter int unsigned Width           = 16,   // bits a word (a multiple of 4, at least 8)
  parameter int unsigned CodeWidth       = 6,
  parameter int unsigned BitCntWidth     = 12,
  parameter int unsigned CntWidth        = 16,
  parameter int unsigned ZqSettleCycles  = 8,
  parameter int unsigned ZqCmpTimeoutCycles = 64,  // zq_cal: cycles to wait for a level check's
                                                   // and the pull-down pass's first level
  parameter int unsigned CentreStepCodes = 4,
  parameter int unsigned CentreLocalRings = 3,   // a failing warm start's local search, rings
  parameter int unsigned CentreCodesPerUiQ4 = 0, // CENTRE's reset: the strobe delay codes per UI
                                                 // in quarter codes (0: not known)
  parameter int unsigned MapPointTimeoutCycles = 16384, // a self-test map point's bound (its
                                                 // burst and the host's read), cycles of clk_i
  parameter int unsigned PrbsBits        = 127,  // the training burst's PRBS7 bits, all compared
  parameter int unsigned ReadSettleCycles = 21   // a mission read: cycles of clk_i from the last
                                                 // change of vref_o or delay_o to rx_en_o's rise
                                                 // (at least 1; below)
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   clk_tx_i,
  input  logic                   clk_rx_i,
  // register bus
  input  logic [4:0]             reg_addr_i,
  input  logic                   reg_wr_i,
  input  logic [15:0]            reg_wdata_i,
  output logic [15:0]            reg_rdata_o,
  // ZQ replica and comparator
  input  logic                   zq_cmp_i,
  output logic                   zq_cmp_en_o,
  output logic                   zq_sel_pd_o,
  output logic [CodeWidth-1:0]   zq_pu_o,
  output logic [CodeWidth-1:0]   zq_pd_o,
  // driver codes
  output logic [CodeWidth-1:0]   pu_o,
  output logic [CodeWidth-1:0]   pd_o,
  output logic [CodeWidth-1:0]   tpu_o,
  output logic [1:0]             slew_o,         // the driver's slew code: slew_o[1] = sr1,
                                                 // slew_o[0] = sr0; 3 the fastest (reset)
  // transmit
  input  logic                   wr_req_i,       // mission write burst (level)
  input  logic [Width-1:0]       tx_word_i,
  output logic                   tx_word_ready_o,
  output logic                   tx_en_o,
  output logic [3:0]             d_o,            // to tx_mux4: d_o[0] = d0, first
  // receive
  input  logic                   rd_req_i,       // mission read burst (level)
  input  logic [3:0]             q_i,            // from rx_demux: q_i[0] = q0, earliest
  output logic                   rx_en_o,
  output logic [CodeWidth-1:0]   vref_o,
  output logic [CodeWidth-1:0]   delay_o,
  output logic [Width-1:0]       rx_word_o,
  output logic                   rx_valid_o,
  output logic [7:0]             rx_word_idx_o,
  // status
  output logic                   trained_o,
  output logic                   fail_o,
  output logic [2:0]             step_o,
  output logic                   burst_ack_o
);

  localparam int unsigned PrbsWords = (PrbsBits + Width - 1) / Width;  // words of a burst's bank
  localparam int unsigned ScanWidth = 5;                                // PrbsWords < 32

  // ---------------------------------------------------------------- controller domain
  logic                   start;
  logic                   ovr_zq, ovr_read, tx_prbs, warm;
  logic [CodeWidth-1:0]   pu_ovr, pd_ovr, vref_ovr, delay_ovr, vref_init, delay_init;
  logic [1:0]             slew_reg;
  logic [BitCntWidth-1:0] align_ovr;
  logic                   zq_start, zq_abort, zq_busy, zq_done, zq_fail, zq_track;
  logic [CodeWidth-1:0]   zq_pu_from, zq_pd_from;
  logic [2:0]             zq_why;
  logic                   rc_start, rc_abort, rc_warm, rc_req, rc_ack, rc_pass, rc_busy, rc_done,
                          rc_fail;
  logic [CodeWidth-1:0]   rc_vref, rc_delay, rc_vref_c, rc_delay_c;
  logic [1:0]             rc_align;
  logic [7:0]             rc_cpui;
  logic [1:0]             rc_how;
  logic                   seq_rx_en, seq_busy, seq_done, seq_fail, seq_tmo, seq_trained;
  logic [2:0]             seq_fstep;
  logic [CodeWidth-1:0]   seq_vref, seq_delay;
  logic [BitCntWidth-1:0] seq_aref;
  logic [CodeWidth-1:0]   trained_pu, trained_pd, trained_vref, trained_delay;
  logic [BitCntWidth-1:0] trained_align;
  logic [CntWidth-1:0]    l_errs, l_bits, l_werrs, l_wbits;
  logic                   map_start, map_go, map_abort, map_ack_reg, map_req, map_ack, map_tmo;
  logic                   map_busy_seq;
  logic                   map_valid, map_busy, map_done, map_timeout;
  logic [2:0]             map_step;
  logic [CodeWidth-1:0]   map_vref, map_delay, map_pvref, map_pdelay;
  logic [CntWidth-1:0]    map_errs, map_bits;
  logic                   seq_codes;      // the sequencer drives the codes (training or map)
  logic                   rx_en_q, tx_en_q;

  // receive domain results
  logic                   rx_done, rx_found;
  logic [BitCntWidth-1:0] rx_align;
  logic [CntWidth-1:0]    rx_errs, rx_bits, rx_werrs, rx_wbits;
  logic                   scan_clear, scan_valid;
  logic [ScanWidth-1:0]   scan_idx;

  // The controller domain's reset: rst_ni asserts it at once (asynchronously) and its release
  // passes two flops of clk_i (rst_sync_q). rst_n is the asynchronous clear of the flops whose
  // outputs leave the logic (here, in zq_cal and in the sequencer: 54 bits at CodeWidth 6, the
  // slew code's two of them set rather than cleared, its reset value being 3) and
  // the synchronous reset of every other flop of clk_i; the domain's asynchronous flops are
  // those and these two (each asynchronous flop takes a tie cell in the layout).
  logic [1:0] rst_sync_q;
  logic       rst_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_sync_q <= '0;
    end else begin
      rst_sync_q <= {rst_sync_q[0], 1'b1};
    end
  end

  assign rst_n = rst_sync_q[1];

  reg_block #(
    .CodeWidth   (CodeWidth),
    .BitCntWidth (BitCntWidth),
    .CntWidth    (CntWidth),
    .CodesPerUiQ4Reset (CentreCodesPerUiQ4)
  ) u_regs (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .addr_i        (reg_addr_i),
    .wr_i          (reg_wr_i),
    .wdata_i       (reg_wdata_i),
    .rdata_o       (reg_rdata_o),
    .start_o       (start),
    .ovr_zq_o      (ovr_zq),
    .ovr_read_o    (ovr_read),
    .tx_prbs_o     (tx_prbs),
    .warm_o        (warm),
    .pu_ovr_o      (pu_ovr),
    .pd_ovr_o      (pd_ovr),
    .slew_o        (slew_reg),
    .vref_ovr_o    (vref_ovr),
    .delay_ovr_o   (delay_ovr),
    .align_ovr_o   (align_ovr),
    .vref_init_o   (vref_init),
    .delay_init_o  (delay_init),
    .codes_per_ui_o (rc_cpui),
    .centre_how_i   (rc_how),
    .map_start_o     (map_start),
    .map_step_log2_o (map_step),
    .map_ack_o       (map_ack_reg),
    .map_valid_i     (map_valid),
    .map_vref_i      (map_pvref),
    .map_delay_i     (map_pdelay),
    .map_errs_i      (map_errs),
    .map_bits_i      (map_bits),
    .map_done_i      (map_done),
    .map_tmo_i       (map_timeout),
    .map_busy_i      (map_busy),
    .busy_i        (seq_busy),
    .done_i        (seq_done),
    .fail_i        (seq_fail),
    .fail_step_i   (seq_fstep),
    .timeout_i     (seq_tmo),
    .zq_fail_i     (zq_fail),
    .zq_fail_why_i (zq_why),
    .pu_i          (trained_pu),
    .pd_i          (trained_pd),
    .vref_i        (trained_vref),
    .delay_i       (trained_delay),
    .align_i       (trained_align),
    .errs_i        (l_errs),
    .bits_i        (l_bits),
    .werrs_i       (l_werrs),
    .wbits_i       (l_wbits)
  );

  zq_cal #(
    .CodeWidth     (CodeWidth),
    .SettleCycles  (ZqSettleCycles),
    .TimeoutCycles (ZqCmpTimeoutCycles)
  ) u_zq (
    .clk_i      (clk_i),
    .rst_ni     (rst_n),
    .start_i    (zq_start),
    .abort_i    (zq_abort),
    .track_i    (zq_track),
    .pu_from_i  (zq_pu_from),
    .pd_from_i  (zq_pd_from),
    .cmp_i      (zq_cmp_i),
    .cmp_en_o   (zq_cmp_en_o),
    .sel_pd_o   (zq_sel_pd_o),
    .pu_code_o  (zq_pu_o),
    .pd_code_o  (zq_pd_o),
    .busy_o     (zq_busy),
    .done_o     (zq_done),
    .fail_o     (zq_fail),
    .fail_why_o (zq_why)
  );

  read_centre #(
    .CodeWidth (CodeWidth),
    .StepCodes  (CentreStepCodes),
    .LocalRings (CentreLocalRings),
    .CpuiWidth  (8)
  ) u_centre (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .start_i       (rc_start),
    .abort_i       (rc_abort),
    .warm_i        (rc_warm),
    .warm_vref_i   (trained_vref),
    .warm_delay_i  (trained_delay),
    .codes_per_ui_i (rc_cpui),
    .burst_req_o   (rc_req),
    .burst_vref_o  (rc_vref),
    .burst_delay_o (rc_delay),
    .burst_align_o (rc_align),
    .burst_ack_i   (rc_ack),
    .burst_pass_i  (rc_pass),
    .busy_o        (rc_busy),
    .done_o        (rc_done),
    .fail_o        (rc_fail),
    .vref_o        (rc_vref_c),
    .delay_o       (rc_delay_c),
    .how_o         (rc_how)
  );

  sequencer #(
    .CodeWidth       (CodeWidth),
    .BitCntWidth     (BitCntWidth),
    .CntWidth        (CntWidth),
    .PrbsBits        (PrbsBits),
    .PrbsWords       (PrbsWords),
    .ScanWidth       (ScanWidth)
  ) u_seq (
    .clk_i             (clk_i),
    .rst_ni            (rst_n),
    .start_i           (start),
    .warm_i            (warm),
    .zq_start_o        (zq_start),
    .zq_abort_o        (zq_abort),
    .zq_track_o        (zq_track),
    .zq_pu_from_o      (zq_pu_from),
    .zq_pd_from_o      (zq_pd_from),
    .zq_done_i         (zq_done),
    .zq_fail_i         (zq_fail),
    .zq_pu_i           (zq_pu_o),
    .zq_pd_i           (zq_pd_o),
    .rc_start_o        (rc_start),
    .rc_abort_o        (rc_abort),
    .rc_warm_o         (rc_warm),
    .rc_done_i         (rc_done),
    .rc_fail_i         (rc_fail),
    .rc_req_i          (rc_req),
    .rc_vref_i         (rc_vref),
    .rc_delay_i        (rc_delay),
    .rc_align_i        (rc_align),
    .rc_ack_o          (rc_ack),
    .rc_pass_o         (rc_pass),
    .rc_vref_centre_i  (rc_vref_c),
    .rc_delay_centre_i (rc_delay_c),
    .map_start_i       (map_start),
    .map_done_i        (map_done),
    .map_req_i         (map_req),
    .map_vref_i        (map_vref),
    .map_delay_i       (map_delay),
    .map_go_o          (map_go),
    .map_abort_o       (map_abort),
    .map_ack_o         (map_ack),
    .map_tmo_o         (map_tmo),
    .map_busy_o        (map_busy_seq),
    .vref_init_i       (vref_init),
    .delay_init_i      (delay_init),
    .rx_en_o           (seq_rx_en),
    .vref_o            (seq_vref),
    .delay_o           (seq_delay),
    .align_ref_o       (seq_aref),
    .rx_done_i         (rx_done),
    .scan_clear_o      (scan_clear),
    .scan_valid_o      (scan_valid),
    .scan_idx_o        (scan_idx),
    .rx_found_i        (rx_found),
    .rx_align_i        (rx_align),
    .rx_errs_i         (rx_errs),
    .rx_bits_i         (rx_bits),
    .rx_werrs_i        (rx_werrs),
    .rx_wbits_i        (rx_wbits),
    .busy_o            (seq_busy),
    .done_o            (seq_done),
    .fail_o            (seq_fail),
    .trained_o         (seq_trained),
    .fail_step_o       (seq_fstep),
    .timeout_o         (seq_tmo),
    .step_o            (step_o),
    .trained_pu_o      (trained_pu),
    .trained_pd_o      (trained_pd),
    .trained_vref_o    (trained_vref),
    .trained_delay_o   (trained_delay),
    .trained_align_o   (trained_align),
    .last_errs_o       (l_errs),
    .last_bits_o       (l_bits),
    .last_werrs_o      (l_werrs),
    .last_wbits_o      (l_wbits),
    .burst_ack_o       (burst_ack_o)
  );

  error_map #(
    .CodeWidth (CodeWidth),
    .CntWidth  (CntWidth),
    .PointTimeoutCycles (MapPointTimeoutCycles)
  ) u_map (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .start_i       (map_go),
    .abort_i       (map_abort),
    .step_log2_i   (map_step),
    .burst_req_o   (map_req),
    .burst_vref_o  (map_vref),
    .burst_delay_o (map_delay),
    .burst_ack_i   (map_ack),
    .burst_tmo_i   (map_tmo),
    .burst_errs_i  (l_errs),
    .burst_bits_i  (l_bits),
    .point_valid_o (map_valid),
    .point_vref_o  (map_pvref),
    .point_delay_o (map_pdelay),
    .point_errs_o  (map_errs),
    .point_bits_o  (map_bits),
    .point_ack_i   (map_ack_reg),
    .busy_o        (map_busy),
    .done_o        (map_done),
    .timeout_o     (map_timeout)
  );

  // rx_en and tx_en leave through flops: rx_en is also the receive side's reset. A mission read
  // (rd_req_i) raises rx_en only once ReadSettleCycles cycles of clk_i separate the last change
  // of the read codes on the slice (vref_q, delay_q) from rx_en_o's rise (read_settled, below);
  // the sequencer's bursts keep their own settle waits (sequencer.sv's header).
  logic rx_en_d, tx_en_d, read_settled;
  assign rx_en_d = seq_rx_en || (rd_req_i && !seq_codes && read_settled);
  assign tx_en_d = wr_req_i && !seq_codes;

  // What reaches the slice and the fast domains leaves from flops of clk_i:
  //   - the driver's and termination's codes (pu_q, pd_q, tpu_q: the trained ones or ZQ_OVR),
  //     which load only while both bursts' enables are low, now and in the next cycle: the legs
  //     hold still through a write burst (they drive) and a read burst (the pull-up legs
  //     terminate), so that ZQ_OVR or CTRL.ovr_zq written during a burst takes effect after it;
  //   - the driver's slew code (slew_q, ZQ_OVR.slew), which loads as the driver's codes do: a
  //     slew code written during a burst takes effect after it;
  //   - the read codes (vref_q, delay_q: the sequencer's while it trains or maps, else the
  //     trained ones or READ_OVR) and the alignment in use by the receive side (align_q), which
  //     load only while rx_en is low, now and in the next cycle: a burst's codes and the clk2
  //     framing compares' alignment hold still from before rx_en rises until after it falls, so
  //     the strobe delay line's code changes only while the strobe is idle, and a register written
  //     during a burst (READ_OVR, ALIGN_OVR, CTRL.ovr_read) takes effect after it;
  //   - the transmit words' source (tx_prbs_q, CTRL.tx_prbs), which loads only while tx_en is low
  //     now and in the next cycle.
  // Reset without a clock: the flops whose outputs leave the logic (the bursts' enables and the
  // codes to the analog blocks) take rst_n as an asynchronous clear. rst_n is the synchroniser's
  // output, itself cleared at once by rst_ni, so with rst_ni low they clear whether clk_i runs or
  // not (at power-up, before the clock starts, the driver is off and the receiver disabled), and
  // they leave reset at the same clk_i edge as every other flop of the domain. The slew code's
  // reset value is 3 (the fastest edges, the lane's setting), so its two flops take rst_n as an
  // asynchronous set rather than a clear. Storing the inverse in cleared flops would put an
  // inverter between the flop and slew_o, a gate on an output to the analog blocks, which the
  // logic's rule (every output bit from a flop, bench/logic/structure.py) does not allow; a
  // set flop is the same cell in the layout (the kit's asynchronous flop has a set and a clear
  // pin: the clear pin takes the tie cell instead of the set pin). align_q and
  // tx_prbs_q stay internal (they reach only the receive and transmit sides, both held in reset
  // while their enable is low, the transmit side from three clk_tx_i edges after tx_en's fall,
  // before tx_prbs_q can next load) and keep the synchronous reset.
  logic [CodeWidth-1:0]   pu_q, pd_q, tpu_q, vref_q, delay_q;
  logic [1:0]             slew_q;
  logic [BitCntWidth-1:0] align_q;
  logic                   tx_prbs_q;
  logic                   rx_idle, tx_idle;
  assign rx_idle = !rx_en_q && !rx_en_d;
  assign tx_idle = !tx_en_q && !tx_en_d;

  // The mission read's settle count: cycles of clk_i since the read codes on the slice last
  // changed (0 at the edge that loads a new code, and after reset), saturating at
  // ReadSettleCycles - 1, where read_settled lets rx_en rise at the next edge: the Vref DAC's
  // settling (27.4 ns at ss after a full-scale step, a schematic figure of the vref_dac block
  // bench at commit 3e0fb56, its command in sequencer.sv's header) is covered by 21 cycles
  // (42 ns at 500 MHz, 1.53x) from the code's change to rx_en_o's rise, before the DRAM's read
  // latency. While rd_req_i waits the codes still load (rx_en_d is
  // low), and each change starts the count again; a wait lasts at most ReadSettleCycles cycles
  // from the last change.
  localparam int unsigned SettleCntWidth = $clog2(ReadSettleCycles + 1);
  localparam logic [SettleCntWidth-1:0] SettleLast = SettleCntWidth'(ReadSettleCycles - 1);
  logic [SettleCntWidth-1:0] settle_q;
  logic [CodeWidth-1:0]      vref_next, delay_next;
  logic                      read_codes_move;
  assign vref_next       = seq_codes ? seq_vref : (ovr_read ? vref_ovr : trained_vref);
  assign delay_next      = seq_codes ? seq_delay : (ovr_read ? delay_ovr : trained_delay);
  assign read_codes_move = rx_idle && (vref_next != vref_q || delay_next != delay_q);
  assign read_settled    = (settle_q == SettleLast);

  always_ff @(posedge clk_i) begin
    if (!rst_n || read_codes_move) begin
      settle_q <= '0;
    end else if (settle_q != SettleLast) begin
      settle_q <= settle_q + 1'b1;
    end
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      rx_en_q   <= 1'b0;
      tx_en_q   <= 1'b0;
      pu_q      <= '0;
      pd_q      <= '0;
      tpu_q     <= '0;
      vref_q    <= '0;
      delay_q   <= '0;
    end else begin
      rx_en_q <= rx_en_d;
      tx_en_q <= tx_en_d;
      if (rx_idle && tx_idle) begin
        pu_q  <= ovr_zq ? pu_ovr : trained_pu;
        pd_q  <= ovr_zq ? pd_ovr : trained_pd;
        tpu_q <= ovr_zq ? pu_ovr : trained_pu;
      end
      if (rx_idle) begin
        vref_q  <= vref_next;
        delay_q <= delay_next;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      slew_q <= 2'd3;
    end else if (rx_idle && tx_idle) begin
      slew_q <= slew_reg;
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_n) begin
      align_q   <= '0;
      tx_prbs_q <= 1'b0;
    end else begin
      if (rx_idle) begin
        align_q <= seq_busy ? seq_aref : (ovr_read ? align_ovr : trained_align);
      end
      if (tx_idle) begin
        tx_prbs_q <= tx_prbs;
      end
    end
  end

  assign seq_codes = seq_busy || map_busy_seq;
  assign pu_o      = pu_q;
  assign pd_o      = pd_q;
  assign tpu_o     = tpu_q;
  assign slew_o    = slew_q;
  assign vref_o    = vref_q;
  assign delay_o   = delay_q;
  assign rx_en_o   = rx_en_q;
  assign tx_en_o   = tx_en_q;
  assign trained_o = seq_trained;
  assign fail_o    = seq_fail;

  // ---------------------------------------------------------------- receive domain (clk2)
  localparam int unsigned BankBits = PrbsWords * Width;
  logic                   rst_rx_async_n;
  logic [1:0]             rst_rx_sync_q;
  logic                   rst_rx_n;
  logic [BitCntWidth-1:0] align_use;
  logic                   w_valid;
  logic [Width-1:0]       w_word;
  logic [7:0]             w_idx;
  logic [BankBits-1:0]    bank;

  assign rst_rx_async_n = rst_ni && rx_en_q;
  assign align_use      = align_q;

  // The reset's release passes two flops of clk2; nothing reads their first stage but the
  // second. rst_ni clears them at once (so the deserialiser's outputs clear with no clk2 edge).
  always_ff @(posedge clk_rx_i or negedge rst_rx_async_n) begin
    if (!rst_rx_async_n) begin
      rst_rx_sync_q <= '0;
    end else begin
      rst_rx_sync_q <= {rst_rx_sync_q[0], 1'b1};
    end
  end

  assign rst_rx_n = rst_rx_sync_q[1];

  deserialiser #(
    .Width       (Width),
    .BitCntWidth (BitCntWidth),
    .BurstBits   (PrbsBits)
  ) u_deser (
    .clk_i      (clk_rx_i),
    .rst_ni     (rst_rx_n),
    .q_i        (q_i),
    .align_i    (align_use),
    .word_o     (w_word),
    .valid_o    (w_valid),
    .word_idx_o (w_idx),
    .bank_o     (bank),
    .done_o     (rx_done)
  );

  assign rx_word_o     = w_word;
  assign rx_valid_o    = w_valid;
  assign rx_word_idx_o = w_idx;

  // ---------------------------------------------------------------- receive checks (clk_i)
  // The bank is static while the sequencer scans it (after rx_done has passed two flops of clk_i).
  // Its last word ends at the burst's last bit: shifted down by LastShift, it is word
  // PrbsWords-1 at the alignment, its bits past the burst zero (the checker's mask drops them).
  localparam int unsigned LastShift = PrbsWords * Width - PrbsBits;
  logic [Width-1:0] scan_word;
  always_comb begin
    scan_word = bank[scan_idx * Width +: Width];
    if (scan_idx == ScanWidth'(PrbsWords - 1)) begin
      scan_word = bank[BankBits-1 -: Width] >> LastShift;
    end
  end

  word_align #(
    .Width       (Width),
    .BitCntWidth (BitCntWidth)
  ) u_align (
    .clk_i   (clk_i),
    .rst_ni  (rst_n),
    .clear_i (scan_clear),
    .valid_i (scan_valid),
    .word_i  (scan_word),
    .base_i  (align_use),
    .found_o (rx_found),
    .align_o (rx_align)
  );

  prbs7_chk #(
    .Width    (Width),
    .CntWidth (CntWidth),
    .Bits     (PrbsBits)
  ) u_chk (
    .clk_i   (clk_i),
    .rst_ni  (rst_n),
    .clear_i (scan_clear),
    .valid_i (scan_valid),
    .word_i  (scan_word),
    .bits_o  (rx_bits),
    .errs_o  (rx_errs)
  );

  assign rx_wbits = rx_bits;
  assign rx_werrs = rx_errs;

  // ---------------------------------------------------------------- transmit domain (2 GHz)
  // clk_i and clk_tx_i come from one source: clk_i is clk_tx_i divided by four, its rising edges
  // on rising edges of clk_tx_i (flow/dq_logic.sdc times the paths between them as synchronous
  // paths). A write burst starts from an event of clk_tx_i's own domain: tx_en_q, which changes
  // only at clk_i's rising edges, is taken at clk_tx_i's falling edge (tx_start_q), half a clk_tx_i
  // period from the edges at which it changes: the same falling edge takes it at every phase of
  // clk_tx_i against clk_i up to half a clk_tx_i period (250 ps) either way, less the path's
  // delay and setup (the flow times the path at the aligned phase), and no flop of the start
  // samples a changing input. From tx_start_q the start passes three
  // rising edges of clk_tx_i (rst_tx_sync_q): stage 2 is the serialiser's and the generator's
  // reset (rst_tx_n); stage 1, one cycle ahead of it, is the look-ahead that tx_word_ready_o's
  // flop reads (below); stage 0 and tx_start_q feed only the next stage (bench/logic/
  // structure.py checks both). The write burst's first nibble leaves d_o at the fourth rising
  // edge of clk_tx_i after the clk_i edge that raises tx_en_o (2,000 ps later at the aligned
  // phase), and a burst ends three rising edges of clk_tx_i after the falling edge that takes
  // tx_en low (by then in reset: tx_en_o disables the driver at once). rst_ni clears every flop
  // of the side at once (reset needs no clock); tx_en does not, so that no release of an
  // asynchronous clear from clk_i meets a clk_tx_i edge.
  logic       tx_start_q;
  logic [2:0] rst_tx_sync_q;
  logic       rst_tx_n;
  logic [Width-1:0] gen_word, ser_word;
  logic       word_ready, word_ready_next, tx_ready_q;

  always_ff @(negedge clk_tx_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tx_start_q <= 1'b0;
    end else begin
      tx_start_q <= tx_en_q;
    end
  end

  always_ff @(posedge clk_tx_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_tx_sync_q <= '0;
    end else begin
      rst_tx_sync_q <= {rst_tx_sync_q[1:0], tx_start_q};
    end
  end

  assign rst_tx_n = rst_tx_sync_q[2];

  prbs7_gen #(
    .Width (Width)
  ) u_gen (
    .clk_i  (clk_tx_i),
    .rst_ni (rst_tx_n),
    .load_i (1'b0),
    .next_i (word_ready),
    .word_o (gen_word)
  );

  assign ser_word = tx_prbs_q ? gen_word : tx_word_i;

  serialiser #(
    .Width (Width)
  ) u_ser (
    .clk_i             (clk_tx_i),
    .rst_ni            (rst_tx_n),
    .word_i            (ser_word),
    .word_ready_o      (word_ready),
    .word_ready_next_o (word_ready_next),
    .d_o               (d_o)
  );

  // tx_word_ready_o from a flop of clk_tx_i: high in the cycles in which the serialiser, out of
  // reset, takes tx_word_i (word_ready and rst_tx_n, one cycle ahead). It reads the start's later
  // stages only: stage 1 is rst_tx_n's next value, and stage 2 low means the serialiser is still
  // held in reset, where its counter stays at 0, so that it takes a word in its first cycle out
  // of reset. Stage 2 is rst_tx_n itself read as data; it changes only at clk_tx_i's rising edges
  // but for its asynchronous clear by rst_ni, which clears this flop too.
  always_ff @(posedge clk_tx_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tx_ready_q <= 1'b0;
    end else begin
      tx_ready_q <= rst_tx_sync_q[1] && (!rst_tx_sync_q[2] || word_ready_next);
    end
  end

  assign tx_word_ready_o = tx_ready_q;

endmodule
