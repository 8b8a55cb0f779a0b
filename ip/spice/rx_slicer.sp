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
* works from the preamp's output common mode. Simulated (block bench, 4 GHz, 0.55 V common mode,
* demux as load): clk-to-q 50 % to 50 % after a 5 mV input 43 ps (tt), 54 ps (ss), 36 ps (ff).
*
* Sizing (ASAP7, l = 20 nm):
*   device        | nfin, m | role                     | why this size
*   Nin_p, Nin_n  | 32, 1   | input pair               | offset: 12 mV x sqrt(2/32) = 3.0 mV sigma each
*   Ntail         | 24, 1   | clocked tail             | fast first phase with the wide pair
*   Nlat_p/_n     | 16, 1   | cross-coupled nmos       | 12 mV x sqrt(2/16) = 4.2 mV sigma each, reaching the
*                 |         |                          | input almost unattenuated: the largest share (below)
*   Nplat_p/_n    | 8, 1    | cross-coupled pmos       | holds the losing side at vdd; 6.0 mV sigma each, a
*                 |         |                          | small share at the input (below)
*   Nppre_s*      | 6, 1    | precharge sp, sn         | resets sp/sn well within the 125 ps low phase
*   Nppre_x*      | 4, 1    | precharge xp, xn         | removes the memory of the last decision
*   Nbs_*, Nbr_*  | 2, 1    | sp/sn buffers            | equal, state-independent load on sp and sn
*   NOR2 (n, p)   | 2, 4    | set-reset latch          | pmos stack doubled; drives the demux inputs and a wire
*   clock buffer  | 3/4 then 8/12 (n/p) | clk to clk_i | one small gate on the strobe line, fan-out ~4
* Offset budget (a calculation from the sizes, not a simulation): each device's threshold sigma is
* 12 mV x sqrt(2 / nfin); it reaches the input multiplied by a referral factor a, the ratio of its
* transconductance to the input pair's at the decision; the two devices of a pair add in variance.
*   devices     | nfin | sigma_vt, mV | a    | at the input, mV | variance, mV^2 (2 devices) | share
*   Nin_p/_n    | 32   | 3.0          | 1    | 3.0              | 18.0                       | 30.8 %
*   Nlat_p/_n   | 16   | 4.24         | 1    | 4.24             | 36.0                       | 61.5 %
*   Nplat_p/_n  | 8    | 6.0          | 1/4  | 1.5              | 4.5                        | 7.7 %
*   sum                                                          | 58.5, so 7.6 mV sigma       |
*   The factors: the nmos latch pair carries the input pair's drain current in series, and with
*   gm taken to follow the current (as in weak to moderate inversion), its threshold shift acts on
*   the decision as an equal shift at the input would: a = 1. The pmos latch pair conducts only once
*   sp or sn has fallen a threshold below vdd, when the nmos latch has already amplified the
*   imbalance; a = 1/4 (its fins over the input pair's) is an estimate, not derived. With a from
*   0 to 1/2 the nmos latch's share goes from 67 % to 50 %. The tail, precharge, buffer and latch
*   devices are left out: the tail is common to both sides, the precharge devices are off while
*   the slicer decides, and the buffers and NOR latch see full-swing sp / sn.
* Scratch runs at tt, not a project bench: 20 fixed seeds with delvtrand of 12 mV x sqrt(2/nfin)
* sigma on every device gave an input-referred offset of 6 mV rms, worst 13 mV (2 mV steps), below
* the 7.6 mV of the calculation (an rms of 20 samples is uncertain by about 16 %, and a = 1 for the
* nmos latch is the upper end). With 16/8 fins for the pair/latch the same seeds gave 9 mV rms,
* worst 17 mV.
*
* Wire load: every net made here carries C... net 0 {cwire}. No ideal R or C in this block.
* Known limits: no offset trim inside (Vref training cancels the common part); the project's offset
* bench, not the budget or the scratch runs above, is the measurement of record for the offset. Inputs below 5 mV and
* common modes other than 0.55 V were not simulated in the block bench.
* Bench: bench/blocks/rx_slicer.sp (decisions of both signs, clk-to-q at 4 GHz); bench/blocks/rx_front.sp.

.subckt rx_slicer inp inn clk q qb vdd vss
* clock buffer
Nckb_p clk_b clk vdd vdd pmos_lvt nfin=4
Nckb_n clk_b clk vss vss nmos_lvt nfin=3
Ncki_p clk_i clk_b vdd vdd pmos_lvt nfin=12
Ncki_n clk_i clk_b vss vss nmos_lvt nfin=8
* StrongARM core
Ntail tail clk_i vss vss nmos_lvt nfin=24
Nin_p xp inp tail vss nmos_lvt nfin=32
Nin_n xn inn tail vss nmos_lvt nfin=32
Nlat_p sp sn xp vss nmos_lvt nfin=16
Nlat_n sn sp xn vss nmos_lvt nfin=16
Nplat_p sp sn vdd vdd pmos_lvt nfin=8
Nplat_n sn sp vdd vdd pmos_lvt nfin=8
Nppre_sp sp clk_i vdd vdd pmos_lvt nfin=6
Nppre_sn sn clk_i vdd vdd pmos_lvt nfin=6
Nppre_xp xp clk_i vdd vdd pmos_lvt nfin=4
Nppre_xn xn clk_i vdd vdd pmos_lvt nfin=4
* buffers: each StrongARM output sees one inverter whatever the latch holds
Nbs_p set sp vdd vdd pmos_lvt nfin=2
Nbs_n set sp vss vss nmos_lvt nfin=2
Nbr_p rst sn vdd vdd pmos_lvt nfin=2
Nbr_n rst sn vss vss nmos_lvt nfin=2
* NOR2 set-reset latch: q = nor(rst, qb), qb = nor(set, q)
Nq_pa q_m rst vdd vdd pmos_lvt nfin=4
Nq_pb q qb q_m vdd pmos_lvt nfin=4
Nq_na q rst vss vss nmos_lvt nfin=2
Nq_nb q qb vss vss nmos_lvt nfin=2
Nqb_pa qb_m set vdd vdd pmos_lvt nfin=4
Nqb_pb qb q qb_m vdd pmos_lvt nfin=4
Nqb_na qb set vss vss nmos_lvt nfin=2
Nqb_nb qb q vss vss nmos_lvt nfin=2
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
