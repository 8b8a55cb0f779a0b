* rx_demux: 1:2 demux of each slicer output with a divide-by-two of the strobe; hands four bits at
* 2 GHz (q0 the earliest) and the word clock clk2 to the deserialiser. en = 0 resets the divider and
* the output flip-flops, so the word framing after en rises is fixed (below).
*
* Topology (static CMOS, transmission-gate master-slave flip-flops, each with keepers):
*   clk -> two inverters -> ck_t / ck_b (the delayed strobe, 4 GHz, buffered inside)
*   en  -> two inverters -> en_b / en_t
*   ffo:  odd retimed on the rising edge of clk -> odd_rt (odd changes after the falling edge of
*         clk, so the rising edge samples it mid-bit)
*   fdiv: toggle flip-flop on the falling edge of clk -> div_q -> inverters -> c2_t / c2_b and clk2
*         (2 GHz); every edge of clk2 follows a falling edge of clk
*   ffa, ffb: even and odd_rt on the rising edge of clk2 -> even_r, odd_r
*   ffq0, ffq1: odd_r and even_r retimed on the falling edge of clk2 -> q0, q1
*   ffq2, ffq3: odd_rt and even on the falling edge of clk2 -> q2, q3
*   Reset: in fdiv and ffq0..ffq3 the master latch's forward inverter is a NAND2 with en_t and the
*   slave latch's a NOR2 with en_b. While en = 0 both latches of each are forced (master node b = 1,
*   slave node x = 1) in either phase of its clock, so div_q = 0 (clk2 low) and q0..q3 = 0 whether
*   clk runs or not; releasing en changes no node, so nothing glitches. ffo, ffa and ffb need no
*   reset: each is loaded again before its output is used (ffo at edge 0, ffa and ffb at clk2's
*   first rising edge).
*   With b(2k) = the even decision at rising edge k of clk and b(2k+1) = the odd decision half a
*   period later, a word is q0..q3 = b(2k-1) b(2k) b(2k+1) b(2k+2): four consecutive bits, q0 the
*   earliest. All four change together just after the falling edge of clk2 and hold for 500 ps, so
*   the deserialiser samples them on the rising edge of clk2.
*
* Framing after en rises (the lane's checker and the model rely on it):
*   The divider first toggles at the first falling edge of clk after en rises: clk2 rises just
*   after that edge. Edge 0 is the rising edge of clk just before that falling edge; b(2j) is the
*   even slicer's decision at rising edge j and b(2j+1) the odd slicer's half a period later, so
*   b(-1) is the odd slicer's bit held at edge 0. At clk2's rising edge n after en rises
*   (n = 0, 1, 2, ...) the deserialiser takes
*     n = 0:   q0..q3 = 0 0 0 0 (the reset level)
*     n >= 1:  q0..q3 = b(4n-5) b(4n-4) b(4n-3) b(4n-2)
*   so the first word is b(-1) b(0) b(1) b(2), k = 2n - 2 above, and q0 always carries an odd
*   slicer's bit. In dq_slice clk is low while rx_en = 0 (strobe_delay holds out and outb low), so
*   edge 0 is the first rising edge of clk after rx_en rises and en leads the falling edge by more
*   than half a strobe period. en must lead that falling edge by the delay of the enable buffer and
*   a NAND2: the block bench had en's 50 % point 95 ps ahead at its second rise (and 188 ps at its
*   first); shorter leads were not swept (with too short a lead the first toggle moves one clk
*   period later, which moves the framing by two bits).
*
* Ports, in order:
*   even  in   vdd, 4 GHz   even slicer q (changes after the rising edge of clk)
*   odd   in   vdd, 4 GHz   odd slicer q (changes after the falling edge of clk)
*   clk   in   vdd, 4 GHz   delayed strobe (strobe_delay out), one inverter's gate
*   q0 q1 q2 q3  out  vdd, 2 GHz   word bits, q0 earliest, steady around the rising edge of clk2
*   clk2  out  vdd, 2 GHz   word clock to the deserialiser
*   en    in   vdd, static  1 runs the divider; 0 resets it (clk2 low) and holds q0..q3 low; one
*                           inverter's gate
*   vdd vss   supplies
*
* Operating point: vdd 0.7 V, static CMOS, no static current but leakage. Block bench
* (bench/blocks/rx_demux.sp, schematic, transistors, run `signoff sim bench/blocks/blocks.toml
* blk_rx_demux --corner C -j 1 --at cwire=0.15e-15`): the framing above held at both en rises,
* 14 words, 0 bits wrong, at tt, ss and ff; clk falling edge to clk2 rising 44 ps (tt), 55 (ss),
* 37 (ff); q0..q3 change 269 ps (tt), 277 (ss), 265 (ff) after a rising edge of clk2, so the
* deserialiser has 223 to 235 ps of setup and 265 to 277 ps of hold at its pins (clk2 period
* 500 ps); q0..q3 and clk2 stayed below 0.55 mV while en = 0 with clk running.
*
* Sizing (ASAP7, l = 20 nm):
*   device                | nfin (n/p), m | role                  | why this size
*   ck1 / c2a             | 2/2, 1        | first clock inverter  | small gate on the strobe and divider outputs
*   ck2 / c2b             | 4/4, 1        | clock drivers         | each drives 2 to 6 flip-flops' TG gates (fan-out ~4)
*   c2o                   | 4/4, 1        | clk2 port driver      | the deserialiser's clock pin and a wire
*   en1 / en2             | 2/2, 1        | enable buffer         | en_b and en_t each drive five reset gates
*   *_tm *_ts *_tmf *_tsf | 1/1, 1        | TG data / keeper      | smallest device; loads are one inverter gate
*   *_im *_fm *_is *_fs   | 1/1, 1        | latch inverters       | smallest device
*   *_im_* (NAND2)        | 2/1, 1        | master gate with reset | nmos doubled for the two in series
*   *_is_* (NOR2)         | 1/2, 1        | slave gate with reset | pmos doubled for the two in series
*   *_o                   | 2/2, 1        | flip-flop output      | drives the next flip-flop or the port
*   180 devices (156 before en was added).
*
* Wire load: every net made here carries C... net 0 {cwire}. No ideal R or C in this block.
* Known limits: estimated from the clock arrangement, not swept: even and odd_rt are sampled about
* half a strobe period after they change, which holds while the slicers' clk-to-q stays under
* about 100 ps.
* Bench: bench/blocks/rx_demux.sp (framing after en rises, twice; reset levels);
* bench/blocks/rx_front.sp (the receive chain, bits and delay); bench/blocks/rx_slicer.sp uses it
* as the slicer's load.

.subckt rx_demux even odd clk q0 q1 q2 q3 clk2 en vdd vss
* enable buffer: en_b and en_t reset the divider and the output flip-flops while en = 0
Nen1_p en_b en vdd vdd pmos_lvt nfin=2
Nen1_n en_b en vss vss nmos_lvt nfin=2
Nen2_p en_t en_b vdd vdd pmos_lvt nfin=2
Nen2_n en_t en_b vss vss nmos_lvt nfin=2
* clock buffer of the strobe
Nck1_p ck_b clk vdd vdd pmos_lvt nfin=2
Nck1_n ck_b clk vss vss nmos_lvt nfin=2
Nck2_p ck_t ck_b vdd vdd pmos_lvt nfin=4
Nck2_n ck_t ck_b vss vss nmos_lvt nfin=4
* ffo: retimes the odd slicer onto the rising edge of clk
Nffo_tm_n odd ck_b ffo_a vss nmos_lvt nfin=1
Nffo_tm_p odd ck_t ffo_a vdd pmos_lvt nfin=1
Nffo_im_p ffo_b ffo_a vdd vdd pmos_lvt nfin=1
Nffo_im_n ffo_b ffo_a vss vss nmos_lvt nfin=1
Nffo_fm_p ffo_c ffo_b vdd vdd pmos_lvt nfin=1
Nffo_fm_n ffo_c ffo_b vss vss nmos_lvt nfin=1
Nffo_tmf_n ffo_c ck_t ffo_a vss nmos_lvt nfin=1
Nffo_tmf_p ffo_c ck_b ffo_a vdd pmos_lvt nfin=1
Nffo_ts_n ffo_b ck_t ffo_x vss nmos_lvt nfin=1
Nffo_ts_p ffo_b ck_b ffo_x vdd pmos_lvt nfin=1
Nffo_is_p ffo_y ffo_x vdd vdd pmos_lvt nfin=1
Nffo_is_n ffo_y ffo_x vss vss nmos_lvt nfin=1
Nffo_fs_p ffo_z ffo_y vdd vdd pmos_lvt nfin=1
Nffo_fs_n ffo_z ffo_y vss vss nmos_lvt nfin=1
Nffo_tsf_n ffo_z ck_b ffo_x vss nmos_lvt nfin=1
Nffo_tsf_p ffo_z ck_t ffo_x vdd pmos_lvt nfin=1
Nffo_o_p odd_rt ffo_x vdd vdd pmos_lvt nfin=2
Nffo_o_n odd_rt ffo_x vss vss nmos_lvt nfin=2
* fdiv: divide-by-two, toggles on the falling edge of clk
Nfdiv_tm_n div_d ck_t fdiv_a vss nmos_lvt nfin=1
Nfdiv_tm_p div_d ck_b fdiv_a vdd pmos_lvt nfin=1
Nfdiv_im_pa fdiv_b fdiv_a vdd vdd pmos_lvt nfin=1
Nfdiv_im_pb fdiv_b en_t vdd vdd pmos_lvt nfin=1
Nfdiv_im_na fdiv_b fdiv_a fdiv_bm vss nmos_lvt nfin=2
Nfdiv_im_nb fdiv_bm en_t vss vss nmos_lvt nfin=2
Nfdiv_fm_p fdiv_c fdiv_b vdd vdd pmos_lvt nfin=1
Nfdiv_fm_n fdiv_c fdiv_b vss vss nmos_lvt nfin=1
Nfdiv_tmf_n fdiv_c ck_b fdiv_a vss nmos_lvt nfin=1
Nfdiv_tmf_p fdiv_c ck_t fdiv_a vdd pmos_lvt nfin=1
Nfdiv_ts_n fdiv_b ck_b fdiv_x vss nmos_lvt nfin=1
Nfdiv_ts_p fdiv_b ck_t fdiv_x vdd pmos_lvt nfin=1
Nfdiv_is_pa fdiv_ym en_b vdd vdd pmos_lvt nfin=2
Nfdiv_is_pb fdiv_y fdiv_x fdiv_ym vdd pmos_lvt nfin=2
Nfdiv_is_na fdiv_y fdiv_x vss vss nmos_lvt nfin=1
Nfdiv_is_nb fdiv_y en_b vss vss nmos_lvt nfin=1
Nfdiv_fs_p fdiv_z fdiv_y vdd vdd pmos_lvt nfin=1
Nfdiv_fs_n fdiv_z fdiv_y vss vss nmos_lvt nfin=1
Nfdiv_tsf_n fdiv_z ck_t fdiv_x vss nmos_lvt nfin=1
Nfdiv_tsf_p fdiv_z ck_b fdiv_x vdd pmos_lvt nfin=1
Nfdiv_o_p div_q fdiv_x vdd vdd pmos_lvt nfin=2
Nfdiv_o_n div_q fdiv_x vss vss nmos_lvt nfin=2
Ndinv_p div_d div_q vdd vdd pmos_lvt nfin=1
Ndinv_n div_d div_q vss vss nmos_lvt nfin=1
* word clock: internal c2/c2_b and the clk2 port, each one inverter after c2_b
Nc2a_p c2_b div_q vdd vdd pmos_lvt nfin=2
Nc2a_n c2_b div_q vss vss nmos_lvt nfin=2
Nc2b_p c2_t c2_b vdd vdd pmos_lvt nfin=4
Nc2b_n c2_t c2_b vss vss nmos_lvt nfin=4
Nc2o_p clk2 c2_b vdd vdd pmos_lvt nfin=4
Nc2o_n clk2 c2_b vss vss nmos_lvt nfin=4
* ffa: even bit at the rising edge of clk2
Nffa_tm_n even c2_b ffa_a vss nmos_lvt nfin=1
Nffa_tm_p even c2_t ffa_a vdd pmos_lvt nfin=1
Nffa_im_p ffa_b ffa_a vdd vdd pmos_lvt nfin=1
Nffa_im_n ffa_b ffa_a vss vss nmos_lvt nfin=1
Nffa_fm_p ffa_c ffa_b vdd vdd pmos_lvt nfin=1
Nffa_fm_n ffa_c ffa_b vss vss nmos_lvt nfin=1
Nffa_tmf_n ffa_c c2_t ffa_a vss nmos_lvt nfin=1
Nffa_tmf_p ffa_c c2_b ffa_a vdd pmos_lvt nfin=1
Nffa_ts_n ffa_b c2_t ffa_x vss nmos_lvt nfin=1
Nffa_ts_p ffa_b c2_b ffa_x vdd pmos_lvt nfin=1
Nffa_is_p ffa_y ffa_x vdd vdd pmos_lvt nfin=1
Nffa_is_n ffa_y ffa_x vss vss nmos_lvt nfin=1
Nffa_fs_p ffa_z ffa_y vdd vdd pmos_lvt nfin=1
Nffa_fs_n ffa_z ffa_y vss vss nmos_lvt nfin=1
Nffa_tsf_n ffa_z c2_b ffa_x vss nmos_lvt nfin=1
Nffa_tsf_p ffa_z c2_t ffa_x vdd pmos_lvt nfin=1
Nffa_o_p even_r ffa_x vdd vdd pmos_lvt nfin=2
Nffa_o_n even_r ffa_x vss vss nmos_lvt nfin=2
* ffb: odd bit at the rising edge of clk2
Nffb_tm_n odd_rt c2_b ffb_a vss nmos_lvt nfin=1
Nffb_tm_p odd_rt c2_t ffb_a vdd pmos_lvt nfin=1
Nffb_im_p ffb_b ffb_a vdd vdd pmos_lvt nfin=1
Nffb_im_n ffb_b ffb_a vss vss nmos_lvt nfin=1
Nffb_fm_p ffb_c ffb_b vdd vdd pmos_lvt nfin=1
Nffb_fm_n ffb_c ffb_b vss vss nmos_lvt nfin=1
Nffb_tmf_n ffb_c c2_t ffb_a vss nmos_lvt nfin=1
Nffb_tmf_p ffb_c c2_b ffb_a vdd pmos_lvt nfin=1
Nffb_ts_n ffb_b c2_t ffb_x vss nmos_lvt nfin=1
Nffb_ts_p ffb_b c2_b ffb_x vdd pmos_lvt nfin=1
Nffb_is_p ffb_y ffb_x vdd vdd pmos_lvt nfin=1
Nffb_is_n ffb_y ffb_x vss vss nmos_lvt nfin=1
Nffb_fs_p ffb_z ffb_y vdd vdd pmos_lvt nfin=1
Nffb_fs_n ffb_z ffb_y vss vss nmos_lvt nfin=1
Nffb_tsf_n ffb_z c2_b ffb_x vss nmos_lvt nfin=1
Nffb_tsf_p ffb_z c2_t ffb_x vdd pmos_lvt nfin=1
Nffb_o_p odd_r ffb_x vdd vdd pmos_lvt nfin=2
Nffb_o_n odd_r ffb_x vss vss nmos_lvt nfin=2
* ffq0: q0 = odd bit of the rising edge, retimed to the falling edge
Nffq0_tm_n odd_r c2_t ffq0_a vss nmos_lvt nfin=1
Nffq0_tm_p odd_r c2_b ffq0_a vdd pmos_lvt nfin=1
Nffq0_im_pa ffq0_b ffq0_a vdd vdd pmos_lvt nfin=1
Nffq0_im_pb ffq0_b en_t vdd vdd pmos_lvt nfin=1
Nffq0_im_na ffq0_b ffq0_a ffq0_bm vss nmos_lvt nfin=2
Nffq0_im_nb ffq0_bm en_t vss vss nmos_lvt nfin=2
Nffq0_fm_p ffq0_c ffq0_b vdd vdd pmos_lvt nfin=1
Nffq0_fm_n ffq0_c ffq0_b vss vss nmos_lvt nfin=1
Nffq0_tmf_n ffq0_c c2_b ffq0_a vss nmos_lvt nfin=1
Nffq0_tmf_p ffq0_c c2_t ffq0_a vdd pmos_lvt nfin=1
Nffq0_ts_n ffq0_b c2_b ffq0_x vss nmos_lvt nfin=1
Nffq0_ts_p ffq0_b c2_t ffq0_x vdd pmos_lvt nfin=1
Nffq0_is_pa ffq0_ym en_b vdd vdd pmos_lvt nfin=2
Nffq0_is_pb ffq0_y ffq0_x ffq0_ym vdd pmos_lvt nfin=2
Nffq0_is_na ffq0_y ffq0_x vss vss nmos_lvt nfin=1
Nffq0_is_nb ffq0_y en_b vss vss nmos_lvt nfin=1
Nffq0_fs_p ffq0_z ffq0_y vdd vdd pmos_lvt nfin=1
Nffq0_fs_n ffq0_z ffq0_y vss vss nmos_lvt nfin=1
Nffq0_tsf_n ffq0_z c2_t ffq0_x vss nmos_lvt nfin=1
Nffq0_tsf_p ffq0_z c2_b ffq0_x vdd pmos_lvt nfin=1
Nffq0_o_p q0 ffq0_x vdd vdd pmos_lvt nfin=2
Nffq0_o_n q0 ffq0_x vss vss nmos_lvt nfin=2
* ffq1: q1 = even bit of the rising edge, retimed to the falling edge
Nffq1_tm_n even_r c2_t ffq1_a vss nmos_lvt nfin=1
Nffq1_tm_p even_r c2_b ffq1_a vdd pmos_lvt nfin=1
Nffq1_im_pa ffq1_b ffq1_a vdd vdd pmos_lvt nfin=1
Nffq1_im_pb ffq1_b en_t vdd vdd pmos_lvt nfin=1
Nffq1_im_na ffq1_b ffq1_a ffq1_bm vss nmos_lvt nfin=2
Nffq1_im_nb ffq1_bm en_t vss vss nmos_lvt nfin=2
Nffq1_fm_p ffq1_c ffq1_b vdd vdd pmos_lvt nfin=1
Nffq1_fm_n ffq1_c ffq1_b vss vss nmos_lvt nfin=1
Nffq1_tmf_n ffq1_c c2_b ffq1_a vss nmos_lvt nfin=1
Nffq1_tmf_p ffq1_c c2_t ffq1_a vdd pmos_lvt nfin=1
Nffq1_ts_n ffq1_b c2_b ffq1_x vss nmos_lvt nfin=1
Nffq1_ts_p ffq1_b c2_t ffq1_x vdd pmos_lvt nfin=1
Nffq1_is_pa ffq1_ym en_b vdd vdd pmos_lvt nfin=2
Nffq1_is_pb ffq1_y ffq1_x ffq1_ym vdd pmos_lvt nfin=2
Nffq1_is_na ffq1_y ffq1_x vss vss nmos_lvt nfin=1
Nffq1_is_nb ffq1_y en_b vss vss nmos_lvt nfin=1
Nffq1_fs_p ffq1_z ffq1_y vdd vdd pmos_lvt nfin=1
Nffq1_fs_n ffq1_z ffq1_y vss vss nmos_lvt nfin=1
Nffq1_tsf_n ffq1_z c2_t ffq1_x vss nmos_lvt nfin=1
Nffq1_tsf_p ffq1_z c2_b ffq1_x vdd pmos_lvt nfin=1
Nffq1_o_p q1 ffq1_x vdd vdd pmos_lvt nfin=2
Nffq1_o_n q1 ffq1_x vss vss nmos_lvt nfin=2
* ffq2: q2 = odd bit at the falling edge of clk2
Nffq2_tm_n odd_rt c2_t ffq2_a vss nmos_lvt nfin=1
Nffq2_tm_p odd_rt c2_b ffq2_a vdd pmos_lvt nfin=1
Nffq2_im_pa ffq2_b ffq2_a vdd vdd pmos_lvt nfin=1
Nffq2_im_pb ffq2_b en_t vdd vdd pmos_lvt nfin=1
Nffq2_im_na ffq2_b ffq2_a ffq2_bm vss nmos_lvt nfin=2
Nffq2_im_nb ffq2_bm en_t vss vss nmos_lvt nfin=2
Nffq2_fm_p ffq2_c ffq2_b vdd vdd pmos_lvt nfin=1
Nffq2_fm_n ffq2_c ffq2_b vss vss nmos_lvt nfin=1
Nffq2_tmf_n ffq2_c c2_b ffq2_a vss nmos_lvt nfin=1
Nffq2_tmf_p ffq2_c c2_t ffq2_a vdd pmos_lvt nfin=1
Nffq2_ts_n ffq2_b c2_b ffq2_x vss nmos_lvt nfin=1
Nffq2_ts_p ffq2_b c2_t ffq2_x vdd pmos_lvt nfin=1
Nffq2_is_pa ffq2_ym en_b vdd vdd pmos_lvt nfin=2
Nffq2_is_pb ffq2_y ffq2_x ffq2_ym vdd pmos_lvt nfin=2
Nffq2_is_na ffq2_y ffq2_x vss vss nmos_lvt nfin=1
Nffq2_is_nb ffq2_y en_b vss vss nmos_lvt nfin=1
Nffq2_fs_p ffq2_z ffq2_y vdd vdd pmos_lvt nfin=1
Nffq2_fs_n ffq2_z ffq2_y vss vss nmos_lvt nfin=1
Nffq2_tsf_n ffq2_z c2_t ffq2_x vss nmos_lvt nfin=1
Nffq2_tsf_p ffq2_z c2_b ffq2_x vdd pmos_lvt nfin=1
Nffq2_o_p q2 ffq2_x vdd vdd pmos_lvt nfin=2
Nffq2_o_n q2 ffq2_x vss vss nmos_lvt nfin=2
* ffq3: q3 = even bit at the falling edge of clk2
Nffq3_tm_n even c2_t ffq3_a vss nmos_lvt nfin=1
Nffq3_tm_p even c2_b ffq3_a vdd pmos_lvt nfin=1
Nffq3_im_pa ffq3_b ffq3_a vdd vdd pmos_lvt nfin=1
Nffq3_im_pb ffq3_b en_t vdd vdd pmos_lvt nfin=1
Nffq3_im_na ffq3_b ffq3_a ffq3_bm vss nmos_lvt nfin=2
Nffq3_im_nb ffq3_bm en_t vss vss nmos_lvt nfin=2
Nffq3_fm_p ffq3_c ffq3_b vdd vdd pmos_lvt nfin=1
Nffq3_fm_n ffq3_c ffq3_b vss vss nmos_lvt nfin=1
Nffq3_tmf_n ffq3_c c2_b ffq3_a vss nmos_lvt nfin=1
Nffq3_tmf_p ffq3_c c2_t ffq3_a vdd pmos_lvt nfin=1
Nffq3_ts_n ffq3_b c2_b ffq3_x vss nmos_lvt nfin=1
Nffq3_ts_p ffq3_b c2_t ffq3_x vdd pmos_lvt nfin=1
Nffq3_is_pa ffq3_ym en_b vdd vdd pmos_lvt nfin=2
Nffq3_is_pb ffq3_y ffq3_x ffq3_ym vdd pmos_lvt nfin=2
Nffq3_is_na ffq3_y ffq3_x vss vss nmos_lvt nfin=1
Nffq3_is_nb ffq3_y en_b vss vss nmos_lvt nfin=1
Nffq3_fs_p ffq3_z ffq3_y vdd vdd pmos_lvt nfin=1
Nffq3_fs_n ffq3_z ffq3_y vss vss nmos_lvt nfin=1
Nffq3_tsf_n ffq3_z c2_t ffq3_x vss nmos_lvt nfin=1
Nffq3_tsf_p ffq3_z c2_b ffq3_x vdd pmos_lvt nfin=1
Nffq3_o_p q3 ffq3_x vdd vdd pmos_lvt nfin=2
Nffq3_o_n q3 ffq3_x vss vss nmos_lvt nfin=2
* wire load on every local net
Cw_ck_b ck_b 0 {cwire}
Cw_ck_t ck_t 0 {cwire}
Cw_ffo_a ffo_a 0 {cwire}
Cw_ffo_b ffo_b 0 {cwire}
Cw_ffo_c ffo_c 0 {cwire}
Cw_ffo_x ffo_x 0 {cwire}
Cw_ffo_y ffo_y 0 {cwire}
Cw_ffo_z ffo_z 0 {cwire}
Cw_fdiv_a fdiv_a 0 {cwire}
Cw_fdiv_b fdiv_b 0 {cwire}
Cw_fdiv_c fdiv_c 0 {cwire}
Cw_fdiv_x fdiv_x 0 {cwire}
Cw_fdiv_y fdiv_y 0 {cwire}
Cw_fdiv_z fdiv_z 0 {cwire}
Cw_odd_rt odd_rt 0 {cwire}
Cw_div_q div_q 0 {cwire}
Cw_div_d div_d 0 {cwire}
Cw_c2_b c2_b 0 {cwire}
Cw_c2_t c2_t 0 {cwire}
Cw_ffa_a ffa_a 0 {cwire}
Cw_ffa_b ffa_b 0 {cwire}
Cw_ffa_c ffa_c 0 {cwire}
Cw_ffa_x ffa_x 0 {cwire}
Cw_ffa_y ffa_y 0 {cwire}
Cw_ffa_z ffa_z 0 {cwire}
Cw_ffb_a ffb_a 0 {cwire}
Cw_ffb_b ffb_b 0 {cwire}
Cw_ffb_c ffb_c 0 {cwire}
Cw_ffb_x ffb_x 0 {cwire}
Cw_ffb_y ffb_y 0 {cwire}
Cw_ffb_z ffb_z 0 {cwire}
Cw_ffq0_a ffq0_a 0 {cwire}
Cw_ffq0_b ffq0_b 0 {cwire}
Cw_ffq0_c ffq0_c 0 {cwire}
Cw_ffq0_x ffq0_x 0 {cwire}
Cw_ffq0_y ffq0_y 0 {cwire}
Cw_ffq0_z ffq0_z 0 {cwire}
Cw_ffq1_a ffq1_a 0 {cwire}
Cw_ffq1_b ffq1_b 0 {cwire}
Cw_ffq1_c ffq1_c 0 {cwire}
Cw_ffq1_x ffq1_x 0 {cwire}
Cw_ffq1_y ffq1_y 0 {cwire}
Cw_ffq1_z ffq1_z 0 {cwire}
Cw_ffq2_a ffq2_a 0 {cwire}
Cw_ffq2_b ffq2_b 0 {cwire}
Cw_ffq2_c ffq2_c 0 {cwire}
Cw_ffq2_x ffq2_x 0 {cwire}
Cw_ffq2_y ffq2_y 0 {cwire}
Cw_ffq2_z ffq2_z 0 {cwire}
Cw_ffq3_a ffq3_a 0 {cwire}
Cw_ffq3_b ffq3_b 0 {cwire}
Cw_ffq3_c ffq3_c 0 {cwire}
Cw_ffq3_x ffq3_x 0 {cwire}
Cw_ffq3_y ffq3_y 0 {cwire}
Cw_ffq3_z ffq3_z 0 {cwire}
Cw_even_r even_r 0 {cwire}
Cw_en_b en_b 0 {cwire}
Cw_en_t en_t 0 {cwire}
Cw_fdiv_bm fdiv_bm 0 {cwire}
Cw_fdiv_ym fdiv_ym 0 {cwire}
Cw_ffq0_bm ffq0_bm 0 {cwire}
Cw_ffq0_ym ffq0_ym 0 {cwire}
Cw_ffq1_bm ffq1_bm 0 {cwire}
Cw_ffq1_ym ffq1_ym 0 {cwire}
Cw_ffq2_bm ffq2_bm 0 {cwire}
Cw_ffq2_ym ffq2_ym 0 {cwire}
Cw_ffq3_bm ffq3_bm 0 {cwire}
Cw_ffq3_ym ffq3_ym 0 {cwire}
Cw_odd_r odd_r 0 {cwire}
.ends rx_demux
