* rx_slicer: clocked StrongARM comparator with a NOR set-reset output latch; two instances in the
* receive path (even slicer on the delayed strobe, odd slicer on its complement), each at 4 GHz.
*
* Topology:
*   clk -> inverter -> inverter -> clk_i (the clock is buffered inside, so the source sees one gate)
*   StrongARM: tail switch on clk_i; input pair inp/inn into xp/xn; cross-coupled nmos (xp/xn to
*   sp/sn) and pmos (sp/sn to vdd); four pmos precharge sp, sn, xp, xn to vdd while clk_i is low.
*   When clk_i rises the side with the larger input discharges first: inp > inn pulls sp low.
*   Output latch: sp and sn each drive one inverter (set, rst), so both see the same load whatever
*   the latch holds; then two cross-coupled NOR2, q = nor(rst, qb), qb = nor(set, q). set and rst are
*   both low during precharge, so the latch holds the last decision for the whole clock period.
*
* Ports, in order:
*   inp  in   analog, 4 GHz data   preamp outp (common mode 0.53 to 0.57 V over corners)
*   inn  in   analog, 4 GHz data   preamp outn
*   clk  in   vdd, 4 GHz           sample on the rising edge
*   q    out  vdd                  1 when inp > inn at the last rising edge of clk
*   qb   out  vdd                  complement of q
*   vdd vss   supplies
*
* Operating point: vdd 0.7 V; no static current (dynamic comparator, CMOS latch). The input pair
* works from the preamp's output common mode. Simulated (schematic, with every device's junctions:
* block bench, 4 GHz, 0.55 V common mode, inputs behind 1 kohm, demux as load; `signoff sim
* bench/blocks/blocks.toml blk_rx_slicer --corner C -j 1 --at cwire=0.15e-15`, C = tt, ss, ff, on
* this file as it stands at commit fd62d5a):
* clk-to-q 50 % to 50 % after a 5 mV input 50.4 ps (tt), 64.2 ps (ss), 42.1 ps (ff); after 20 mV
* 48.2, 61.2, 40.4 ps; 0 of 10 decisions wrong at each corner. The same bench at commit b854130
* (before the junction geometry, and before the other changes up to fd62d5a, the demux load's
* among them, which were not run apart): 45.5, 57.4, 38.3 ps after 5 mV and 43.4, 54.6, 36.7 after
* 20 mV. The sizing before that (32-fin pair, 16 / 8-fin latch, 24-fin tail) gave 41.2 ps (tt).
* Sizing (ASAP7, l = 21 nm: the `l` of the kit's model cards nmos_lvt and pmos_lvt):
*   device        | nfin, m | role                     | why this size
*   Nin_p, Nin_n  | 128, 1  | input pair               | offset: the input pair's own 12 mV x sqrt(2/128) =
*                 |         |                          | 1.5 mV sigma each, and it sets how far the nmos
*                 |         |                          | latch's mismatch is divided down (below)
*   Ntail         | 96, 1   | clocked tail             | a stronger first phase: with the 64-fin pair, 48
*                 |         |                          | fins against 24 cut the latch's share (below)
*   Nlat_p/_n     | 32, 1   | cross-coupled nmos       | its share hardly depends on its own size (below);
*                 |         |                          | 32 fins: the clk-to-q above
*   Nplat_p/_n    | 24, 1   | cross-coupled pmos       | 12 mV x sqrt(2/24) = 3.5 mV sigma each, reaching
*                 |         |                          | the input at about 0.44 (measured, below)
*   Nppre_s*      | 8, 1    | precharge sp, sn         | resets sp/sn within the 125 ps low phase; 12 fins
*                 |         |                          | (with a larger clock buffer) gave about twice
*                 |         |                          | the hysteresis (below) and no faster decision
*   Nppre_x*      | 8, 1    | precharge xp, xn         | removes the memory of the last decision
*   Nbs_*, Nbr_*  | 2, 1    | sp/sn buffers            | equal, state-independent load on sp and sn
*   NOR2 (n, p)   | 2, 4    | set-reset latch          | pmos stack doubled; drives the demux inputs and a wire
*   clock buffer  | 3/4 then 16/24 (n/p) | clk to clk_i | the strobe still sees the same 3/4-fin gate; the
*                 |         |                          | second stage drives 96 + 32 fins of clocked gates
* Offset (schematic, mismatch: the offset bench, `signoff sim signoff/dataslice.toml offset --corner
* C -j 1`, 20 seeds, every device of the preamp and both slicers with delvtrand of 12 mV x
* sqrt(2/nfin); the residual after Vref training, at the slicer's input; before: commit d0426e3's
* netlists under a working version of the bench (the same conditioned bisection, each bracket
* tested at both ends first; its waveforms read again with the meas/offset.py of cd487df give the
* same 16.3 mV); this one: commit cd487df):
*   sizing (pair / nmos latch / pmos latch / tail; preamp load) | worst | rms  | one slicer's sigma | run
*   32 / 16 / 8 / 24; 4 kohm (before)     | 16.3 mV (over 15) | 5.8 mV | 7.3 mV | offset bench at tt, d0426e3
*   128 / 32 / 24 / 96; 1 kohm (this one) | 9.9 mV at tt, 10.2 at ss, 9.7 at ff | 4.1 mV (tt) | 4.1 mV | offset bench, cd487df
*   the same, every device's junctions, Vref from the Vref DAC | 9.0 mV at tt | 3.6 mV (tt) | 3.6 mV | offset bench at tt, b8920d9
*   the same at ss, 200 seeds | 9.47 mV | 3.11 mV | 3.10 mV | offset_stats at ss, cab1c31
*   (the 200 seeds at ss: hysteresis up to 2.53 mV at the input; the 99.9 % estimate, 3.29 sigma plus half the
*   largest hysteresis, 11.49 mV, 12.41 mV on sigma's upper 95 % bound of 3.39 mV: docs/offset-statistics.md,
*   `signoff sim bench/offset_stats.toml offset_stats --corner ss -j 1`, commit cab1c31)
*   (one slicer's sigma: sqrt(2) x the rms of half the two slicers' difference; the rest of the
*   residual is the Vref DAC's step: the trained code leaves the pair's mean up to half a code,
*   2 mV at the pad, 4.9 mV at the slicer's input, from the data's centre. The row's chance of a
*   worst of 20 seeds over 15 mV, from a model of the residual (the slicers' difference normal,
*   the DAC's step uniform), is about 31 % before and 0.14 % with this sizing: an estimate.)
* Where the offset comes from (tt, mismatch on one device pair only, the offset bench's code run
* outside signoff on hand-made cell files, 20 or the first 10 seeds; seven runs, one a sizing, not
* kept in the project):
* the nmos latch pair, on a 64-fin pair with a 48-fin tail and 2 kohm preamp loads, gave 4.8 mV
* sigma at 64 fins, 4.5 at 32 and 5.2 at 16: its threshold reaches the input multiplied by 1.6,
* 1.1 and 0.9, since the pair's gm falls as xp / xn collapse and a wider latch adds to their
* capacitance; at 64 fins with a 24-fin tail 7.6 mV; at 32 fins with a 96-fin tail 4.0 mV, and
* with a 128-fin pair as well 3.1 mV. The pmos latch pair gave 2.6 mV at 16 fins (a = 0.44). With
* every device drawn, the 64-fin pair, 64 / 16-fin latch gave 6.2 mV: the rest, 3.0 mV, is what the
* pair alone gives at a = 1. So the pair and the tail, not the latch, cut the latch's share. The
* table of the sizing before (a calculation with a = 1 for the nmos latch) gave 7.6 mV sigma
* against the 7.3 mV measured.
* Hysteresis: each slicer's threshold moves with the other slicer's last decision: the other's
* precharge (its clock falls as this one's rises) kicks the shared preamp outputs through its
* input pair while this one integrates, and the kick's differential part depends on which of its
* sp / sn was low. Measured by the offset bench (a slicer's trip after the other's 0 less after
* its 1, at the input): 3.9 to 6.0 mV before (tt), 1.1 to 2.7 (tt), 0.9 to 2.5 (ss), 1.4 to 2.8 mV
* (ff) with this sizing: about +-1 mV of threshold that follows the previous bit, not trained
* away, not in the offset above. With every device's junctions and Vref from the Vref DAC (the
* offset bench at tt, 20 seeds, commit b8920d9): 1.1 to 2.5 mV (mean 1.9) at the input.
* The same pair, latch and tail with 12-fin precharge pmos and a 4/6 then 24/36 clock buffer gave
* up to 4.9 mV (mean 4.2, 20 seeds); adding equalising pmos between xp / xn and sp / sn during
* precharge to that did not help (up to 5.5 mV, mean 4.9, 10 seeds).
*
* Wire load: every net made here carries C... net 0 {cwire}. No ideal R or C in this block.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: no offset trim inside (Vref training cancels the common part). Inputs below 5 mV and
* common modes other than 0.55 V were not simulated in the block bench. The wide input pair loads
* the preamp with four 128-fin gates: the preamp's loads are 1 kohm (rx_preamp's header), and the
* kick of a slicer's first phase on its inputs is larger than before (rx_preamp's header).
* Bench: bench/blocks/rx_slicer.sp (decisions of both signs, clk-to-q at 4 GHz); bench/blocks/rx_front.sp;
* bench/offset.py (offset after Vref training, hysteresis).

.subckt rx_slicer inp inn clk q qb vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* clock buffer
Nckb_p clk_b clk vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nckb_n clk_b clk vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Ncki_p clk_i clk_b vdd vdd pmos_lvt nfin=24 adej={24*ja} pdej={24*jp} asej={24*ja} psej={24*jp}
Ncki_n clk_i clk_b vss vss nmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
* StrongARM core
Ntail tail clk_i vss vss nmos_lvt nfin=96 adej={2/3*96*ja} pdej={2/3*96*jp} asej={96*ja} psej={96*jp}
Nin_p xp inp tail vss nmos_lvt nfin=128 adej={0.5*128*ja} pdej={0.5*128*jp} asej={2/3*128*ja} psej={2/3*128*jp}
Nin_n xn inn tail vss nmos_lvt nfin=128 adej={0.5*128*ja} pdej={0.5*128*jp} asej={2/3*128*ja} psej={2/3*128*jp}
Nlat_p sp sn xp vss nmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={0.5*32*ja} psej={0.5*32*jp}
Nlat_n sn sp xn vss nmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={0.5*32*ja} psej={0.5*32*jp}
Nplat_p sp sn vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nplat_n sn sp vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nppre_sp sp clk_i vdd vdd pmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
Nppre_sn sn clk_i vdd vdd pmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
Nppre_xp xp clk_i vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nppre_xn xn clk_i vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
* buffers: each StrongARM output sees one inverter whatever the latch holds
Nbs_p set sp vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nbs_n set sp vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nbr_p rst sn vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nbr_n rst sn vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* NOR2 set-reset latch: q = nor(rst, qb), qb = nor(set, q)
Nq_pa q_m rst vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nq_pb q qb q_m vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nq_na q rst vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nq_nb q qb vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nqb_pa qb_m set vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nqb_pb qb q qb_m vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nqb_na qb set vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nqb_nb qb q vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* wire load on every local net
Cw_clk_b clk_b 0 {cwire}
Cw_clk_i clk_i 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_xp xp 0 {cwire}
Cw_xn xn 0 {cwire}
Cw_sp sp 0 {cwire}
Cw_sn sn 0 {cwire}
Cw_set set 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_q_m q_m 0 {cwire}
Cw_qb_m qb_m 0 {cwire}
.ends rx_slicer
