* rx_demux: 1:2 demux of each slicer output with a divide-by-two of the strobe; hands four bits at
* 2 GHz (q0 the earliest) and the word clock clk2 to the deserialiser. en = 0 resets the divider and
* the output flip-flops, so the word framing after en rises is fixed (below).
*
* Topology (static CMOS, transmission-gate latches; 104 devices):
*   clk -> two inverters -> ck_b / ck_t (the delayed strobe, 4 GHz, buffered inside)
*   en  -> two inverters -> en_b / en_t
*   ffo:  odd retimed on the rising edge of clk -> odd_rt (odd changes after the falling edge of
*         clk, so the rising edge samples it mid-bit); master open while clk is low, slave open
*         while clk is high and kept (feedback inverter and transmission gate) while clk is low
*   fdiv: toggle flip-flop on the falling edge of clk -> div_q -> inverters -> c2_t / c2_b and clk2
*         (2 GHz); its input is c2_b (the complement of div_q), so it needs no inverter of its own;
*         every edge of clk2 follows a falling edge of clk
*   lae, lao: latches open while clk2 is low, so each holds from the rising edge of clk2 what
*         even and odd_rt carry there -> even_rb, odd_rb (inverted); they replace flip-flops on the
*         rising edge of clk2, since their outputs are only taken while clk2 is high
*   ffq0, ffq1: odd_rb and even_rb retimed on the falling edge of clk2 -> q0, q1 (these two
*         flip-flops invert: their slave takes the master's keeper node)
*   ffq2, ffq3: odd_rt and even on the falling edge of clk2 -> q2, q3
*   Each flip-flop on clk2 has a kept master (open while clk2 is high) and a slave (open while clk2
*   is low) that drives the output inverter.
*   Timing, with clk rising at 0 and falling at 125 ps, clk2 rising after that fall: even holds
*   b(2k) from about 45 to 295 ps, odd holds b(2k-1) until about 170 ps; lae and lao close at
*   clk2's rise (125 ps plus clk2's delay) with b(2k) and b(2k-1); at clk2's fall (375 ps plus the
*   delay) ffq3 takes b(2k+2) from even (until about 545 ps) and ffq2 b(2k+1) from odd_rt (250 to
*   500 ps), and ffq0, ffq1 take the held bits from lao and lae. So a word is
*   q0..q3 = b(2k-1) b(2k) b(2k+1) b(2k+2): four consecutive bits, q0 the earliest. All four change
*   together just after the falling edge of clk2 and hold for 500 ps, so the deserialiser samples
*   them on the rising edge of clk2.
*   Idle clocks: where the clocks stop, clk and clk2 stop low (dq_slice: strobe_delay holds clk low
*   while rx_en = 0, and the strobe idles low before a read). With both low every node is driven or
*   kept: the latches and slaves open while the clock is low are transparent, and the ones open
*   while it is high (ffo's slave, fdiv's master and the four masters on clk2) have keepers. The
*   nodes without keepers are dynamic only in the high phase of their clock while it runs, 125 ps
*   (ffo_a, fdiv_x) or 250 ps (lae_a, lao_a, the slaves' x nodes), so the block may stop in the low
*   phase for any time and holds its state; it is not meant to stop with clk high.
*   Reset: in fdiv and ffq2, ffq3 the master's forward inverter is a NAND2 with en_t, in ffq0, ffq1
*   a NOR2 with en_b. While en = 0 each master is forced (fdiv: node b = 1; ffq0..ffq3: q = 0 through
*   the slave), clk2 goes low within half a clk period (at once while clk is low) and q0..q3 are 0
*   from then on, whether clk runs or not, since the slaves are open while clk2 is low; releasing en
*   changes no node while the masters are closed, so nothing glitches. ffo, lae and lao need no
*   reset: each is loaded again before its output is used (ffo at edge 0, lae and lao at clk2's
*   first rising edge).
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
*   first, 2.3 ns at its third, with the clock stopped); shorter leads were not swept (with too
*   short a lead the first toggle moves one clk period later, which moves the framing by two bits).
*
* Ports, in order:
*   even  in   vdd, 4 GHz   even slicer q (changes after the rising edge of clk); two
*                           transmission gates (lae, ffq3), as before this version
*   odd   in   vdd, 4 GHz   odd slicer q (changes after the falling edge of clk); one
*                           transmission gate (ffo)
*   clk   in   vdd, 4 GHz   delayed strobe (strobe_delay out), one inverter's gate (2/2 fins)
*   q0 q1 q2 q3  out  vdd, 2 GHz   word bits, q0 earliest, steady around the rising edge of clk2
*   clk2  out  vdd, 2 GHz   word clock to the deserialiser
*   en    in   vdd, static  1 runs the divider; 0 resets it (clk2 low) and holds q0..q3 low; one
*                           inverter's gate
*   vdd vss   supplies
*
* Operating point: vdd 0.7 V, static CMOS, no static current but leakage. Block bench
* (bench/blocks/rx_demux.sp, schematic, transistors, run `signoff sim bench/blocks/blocks.toml
* blk_rx_demux --corner C -j 1 --at cwire=0.15e-15`, and at tt with --at cwire=0.30e-15, runs of
* 2026-12-20 at commits 1b23631 and 91933ea, whose rx_demux and bench are those of commit fd62d5a,
* every device with its junction geometry):
* the framing above held at all three en rises (the third with the clock stopped low through en = 0
* and for 2.2 ns after en rose), 21 words, 0 bits wrong, at tt, ss, ff and tt with the wire loads
* doubled; clk falling edge to clk2 rising 38.9 ps (tt), 49.6 (ss), 32.2 (ff), 45.8 (tt, wires
* doubled); q0..q3 change 263.7 ps (tt), 269.3 (ss), 260.3 (ff), 267.4 (tt, wires doubled) after a
* rising edge of clk2, so the deserialiser has 230.7 to 239.7 ps of setup and 260.3 to 269.3 ps of
* hold at its pins (clk2 period 500 ps); q0..q3 and clk2 stayed below 1.8 mV (1.18 to 1.76) while
* en = 0 (clock running or stopped) and with en = 1 before the clock restarted. Before the junction
* geometry (runs of commit 8b58d60 at the same four points): clk2 36.8, 46.5, 30.7, 43.7 ps after
* clk's fall; q0..q3 263, 268, 260, 267 ps after clk2; below 1.9 mV while reset. The version before
* that: clk2 44 ps after clk at tt, 55 at ss, 37 at ff; q0..q3 269, 277, 265 ps after clk2.
*
* Sizing (ASAP7, l = 21 nm: the `l` of the kit's model cards nmos_lvt and pmos_lvt):
*   device                | nfin (n/p), m | role                  | why this size
*   ck1 / c2a             | 2/2, 1        | first clock inverter  | small gate on the strobe and divider outputs
*   ck2 / c2b             | 4/4, 1        | clock drivers         | ck_t, ck_b: 6 transmission gates; c2_t, c2_b: 14
*   c2o                   | 4/4, 1        | clk2 port driver      | the deserialiser's clock pin and a wire
*   en1 / en2             | 2/2, 1        | enable buffer         | en_t drives three NAND2s, en_b two NOR2s and en2
*   *_tm *_ts *_tmf *_tsf, lae_t, lao_t | 1/1, 1 | TG data / keeper | smallest device; loads are one gate
*   *_im *_fm *_fs, lae_i, lao_i | 1/1, 1  | latch inverters       | smallest device
*   *_im_* (NAND2)        | 2/1, 1        | master gate with reset | nmos doubled for the two in series
*   *_im_* (NOR2)         | 1/2, 1        | master gate with reset | pmos doubled for the two in series
*   ffo_is                | 2/2, 1        | odd_rt driver         | two transmission gates (lao, ffq2) and a wire
*   fdiv_o, ffq*_o        | 2/2, 1        | flip-flop output      | drives the clock inverters or the port
*   104 devices (180 in the version before, with a master-slave flip-flop, keepers and reset
*   in each of eight; lae and lao replace two of them, and only the nodes that the idle clocks
*   leave undriven keep a keeper).
*
* Wire load: every net made here carries C... net 0 {cwire}. No ideal R or C in this block.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: estimated from the clock arrangement, not swept: even and odd_rt are sampled about
* half a strobe period after they change, which holds while the slicers' clk-to-q stays under
* about 100 ps. The block is not meant to stop with clk high (the dynamic nodes above; how long
* they hold was not simulated; dq_slice never stops it there).
* Bench: bench/blocks/rx_demux.sp (framing after en rises, three times, one with the clock stopped;
* reset levels); bench/blocks/rx_front.sp (the receive chain, bits and delay); bench/blocks/rx_slicer.sp
* uses it as the slicer's load.

.subckt rx_demux even odd clk q0 q1 q2 q3 clk2 en vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* enable buffer: en_b and en_t hold the divider and the output flip-flops in reset while en = 0
Nen1_p en_b en vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nen1_n en_b en vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nen2_p en_t en_b vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nen2_n en_t en_b vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* clock buffer of the strobe
Nck1_p ck_b clk vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nck1_n ck_b clk vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nck2_p ck_t ck_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nck2_n ck_t ck_b vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* ffo: odd retimed onto the rising edge of clk -> odd_rt (master open while clk is low, slave
* open while clk is high, the slave kept while clk is low)
Nffo_tm_n odd ck_b ffo_a vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nffo_tm_p odd ck_t ffo_a vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nffo_im_p ffo_b ffo_a vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffo_im_n ffo_b ffo_a vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffo_ts_n ffo_b ck_t ffo_x vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffo_ts_p ffo_b ck_b ffo_x vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffo_is_p odd_rt ffo_x vdd vdd pmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nffo_is_n odd_rt ffo_x vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nffo_fs_p ffo_z odd_rt vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffo_fs_n ffo_z odd_rt vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffo_tsf_n ffo_z ck_b ffo_x vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffo_tsf_p ffo_z ck_t ffo_x vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
* fdiv: divide-by-two, toggles on the falling edge of clk (master open while clk is high, kept
* while clk is low; slave open while clk is low); its input is c2_b, the complement of div_q
Nfdiv_tm_n c2_b ck_t fdiv_a vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nfdiv_tm_p c2_b ck_b fdiv_a vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nfdiv_im_pa fdiv_b fdiv_a vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nfdiv_im_pb fdiv_b en_t vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nfdiv_im_na fdiv_b fdiv_a fdiv_bm vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nfdiv_im_nb fdiv_bm en_t vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nfdiv_fm_p fdiv_c fdiv_b vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nfdiv_fm_n fdiv_c fdiv_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nfdiv_tmf_n fdiv_c ck_b fdiv_a vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nfdiv_tmf_p fdiv_c ck_t fdiv_a vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nfdiv_ts_n fdiv_b ck_b fdiv_x vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nfdiv_ts_p fdiv_b ck_t fdiv_x vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nfdiv_o_p div_q fdiv_x vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nfdiv_o_n div_q fdiv_x vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* word clock: internal c2_t / c2_b and the clk2 port, each one inverter after c2_b
Nc2a_p c2_b div_q vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nc2a_n c2_b div_q vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nc2b_p c2_t c2_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nc2b_n c2_t c2_b vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nc2o_p clk2 c2_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nc2o_n clk2 c2_b vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* lae: even held from the rising edge of clk2 (open while clk2 is low) -> even_rb (inverted)
Nlae_t_n even c2_b lae_a vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nlae_t_p even c2_t lae_a vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nlae_i_p even_rb lae_a vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nlae_i_n even_rb lae_a vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* lao: odd_rt held from the rising edge of clk2 (open while clk2 is low) -> odd_rb (inverted)
Nlao_t_n odd_rt c2_b lao_a vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nlao_t_p odd_rt c2_t lao_a vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nlao_i_p odd_rb lao_a vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nlao_i_n odd_rb lao_a vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* ffq0: q0 = odd bit held from the rising edge of clk2, inverting (NOR2 master)
Nffq0_tm_n odd_rb c2_t ffq0_a vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq0_tm_p odd_rb c2_b ffq0_a vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq0_im_pa ffq0_bm en_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nffq0_im_pb ffq0_b ffq0_a ffq0_bm vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nffq0_im_na ffq0_b ffq0_a vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq0_im_nb ffq0_b en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq0_fm_p ffq0_c ffq0_b vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq0_fm_n ffq0_c ffq0_b vss vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq0_tmf_n ffq0_c c2_b ffq0_a vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq0_tmf_p ffq0_c c2_t ffq0_a vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq0_ts_n ffq0_c c2_b ffq0_x vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq0_ts_p ffq0_c c2_t ffq0_x vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq0_o_p q0 ffq0_x vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nffq0_o_n q0 ffq0_x vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* ffq1: q1 = even bit held from the rising edge of clk2, inverting (NOR2 master)
Nffq1_tm_n even_rb c2_t ffq1_a vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq1_tm_p even_rb c2_b ffq1_a vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq1_im_pa ffq1_bm en_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nffq1_im_pb ffq1_b ffq1_a ffq1_bm vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nffq1_im_na ffq1_b ffq1_a vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq1_im_nb ffq1_b en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq1_fm_p ffq1_c ffq1_b vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq1_fm_n ffq1_c ffq1_b vss vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq1_tmf_n ffq1_c c2_b ffq1_a vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq1_tmf_p ffq1_c c2_t ffq1_a vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq1_ts_n ffq1_c c2_b ffq1_x vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq1_ts_p ffq1_c c2_t ffq1_x vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq1_o_p q1 ffq1_x vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nffq1_o_n q1 ffq1_x vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* ffq2: q2 = odd bit at the falling edge of clk2 (NAND2 master)
Nffq2_tm_n odd_rt c2_t ffq2_a vss nmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq2_tm_p odd_rt c2_b ffq2_a vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq2_im_pa ffq2_b ffq2_a vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq2_im_pb ffq2_b en_t vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq2_im_na ffq2_b ffq2_a ffq2_bm vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nffq2_im_nb ffq2_bm en_t vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nffq2_fm_p ffq2_c ffq2_b vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq2_fm_n ffq2_c ffq2_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq2_tmf_n ffq2_c c2_b ffq2_a vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq2_tmf_p ffq2_c c2_t ffq2_a vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq2_ts_n ffq2_b c2_b ffq2_x vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq2_ts_p ffq2_b c2_t ffq2_x vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq2_o_p q2 ffq2_x vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nffq2_o_n q2 ffq2_x vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* ffq3: q3 = even bit at the falling edge of clk2 (NAND2 master)
Nffq3_tm_n even c2_t ffq3_a vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq3_tm_p even c2_b ffq3_a vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq3_im_pa ffq3_b ffq3_a vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq3_im_pb ffq3_b en_t vdd vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq3_im_na ffq3_b ffq3_a ffq3_bm vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nffq3_im_nb ffq3_bm en_t vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nffq3_fm_p ffq3_c ffq3_b vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq3_fm_n ffq3_c ffq3_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq3_tmf_n ffq3_c c2_b ffq3_a vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq3_tmf_p ffq3_c c2_t ffq3_a vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nffq3_ts_n ffq3_b c2_b ffq3_x vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nffq3_ts_p ffq3_b c2_t ffq3_x vdd pmos_lvt nfin=1 adej={2/3*1*ja} pdej={2/3*1*jp} asej={1*ja} psej={1*jp}
Nffq3_o_p q3 ffq3_x vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nffq3_o_n q3 ffq3_x vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* wire load on every local net
Cw_en_b en_b 0 {cwire}
Cw_en_t en_t 0 {cwire}
Cw_ck_b ck_b 0 {cwire}
Cw_ck_t ck_t 0 {cwire}
Cw_ffo_a ffo_a 0 {cwire}
Cw_ffo_b ffo_b 0 {cwire}
Cw_ffo_x ffo_x 0 {cwire}
Cw_odd_rt odd_rt 0 {cwire}
Cw_ffo_z ffo_z 0 {cwire}
Cw_c2_b c2_b 0 {cwire}
Cw_fdiv_a fdiv_a 0 {cwire}
Cw_fdiv_b fdiv_b 0 {cwire}
Cw_fdiv_bm fdiv_bm 0 {cwire}
Cw_fdiv_c fdiv_c 0 {cwire}
Cw_fdiv_x fdiv_x 0 {cwire}
Cw_div_q div_q 0 {cwire}
Cw_c2_t c2_t 0 {cwire}
Cw_lae_a lae_a 0 {cwire}
Cw_even_rb even_rb 0 {cwire}
Cw_lao_a lao_a 0 {cwire}
Cw_odd_rb odd_rb 0 {cwire}
Cw_ffq0_a ffq0_a 0 {cwire}
Cw_ffq0_bm ffq0_bm 0 {cwire}
Cw_ffq0_b ffq0_b 0 {cwire}
Cw_ffq0_c ffq0_c 0 {cwire}
Cw_ffq0_x ffq0_x 0 {cwire}
Cw_ffq1_a ffq1_a 0 {cwire}
Cw_ffq1_bm ffq1_bm 0 {cwire}
Cw_ffq1_b ffq1_b 0 {cwire}
Cw_ffq1_c ffq1_c 0 {cwire}
Cw_ffq1_x ffq1_x 0 {cwire}
Cw_ffq2_a ffq2_a 0 {cwire}
Cw_ffq2_b ffq2_b 0 {cwire}
Cw_ffq2_bm ffq2_bm 0 {cwire}
Cw_ffq2_c ffq2_c 0 {cwire}
Cw_ffq2_x ffq2_x 0 {cwire}
Cw_ffq3_a ffq3_a 0 {cwire}
Cw_ffq3_b ffq3_b 0 {cwire}
Cw_ffq3_bm ffq3_bm 0 {cwire}
Cw_ffq3_c ffq3_c 0 {cwire}
Cw_ffq3_x ffq3_x 0 {cwire}
.ends rx_demux
