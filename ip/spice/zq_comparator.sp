* zq_comparator: clocked comparator of the ZQ calibration: compares a replica node (zq or zqmid of
* zq_replica) with VDDQ/2 from zq_vref, and hands the decision to the ZQ state machine.
*
* Topology:
*   inp, inn -> equal RC filters (2 kohm, 200 fF) -> inp_g, inn_g: the input pair's kickback charge
*   lands on equal local capacitors whatever drives the pins (the ZQ node behind 120 ohm, the divider
*   behind 1 kohm and 10 pF), so it moves both gates alike
*   clk -> three inverters -> ck_b (= NOT clk, buffered inside, so the clock's source sees one small gate)
*   pmos-input StrongARM (the inputs sit at VDDQ/2, 0.33 to 0.37 V, where a pmos pair has as much
*   gate drive as an nmos pair and its tail switch takes the full supply):
*     tail pmos from vdd, gate ck_b: on while clk is high (evaluation starts at clk's rising edge);
*     input pair inp_g -> xp, inn_g -> xn; cross-coupled pmos xp -> sp, xn -> sn; cross-coupled nmos
*     sp, sn to vss; four nmos reset sp, sn, xp, xn to vss while clk is low.
*     The side with the lower input conducts more: inp > inn charges sn first, so sn rises, sp stays low.
*   Output latch: sp and sn each drive one inverter (rst_b, set_b: both high while reset, so the latch
*   holds), then two cross-coupled NAND2, q = nand(set_b, qb), qb = nand(rst_b, q); out = NOT qb.
*   out holds the decision of the last rising edge of clk for the whole clock period.
* Selection between zq and zqmid: two comparators, one on each node, both against the same zq_vref;
* the logic takes the output of the one that sel_pd names (no switch in front of the analog inputs,
* so neither node sees a series switch or its charge injection).
*
* Ports, in order:
*   inp   in   analog (vddq domain)   replica node: zq (pull-up pass) or zqmid (pull-down pass)
*   inn   in   analog (vddq domain)   VDDQ/2 from zq_vref (the ratio of two equal ideal resistors)
*   clk   in   vdd, calibration clock sample on the rising edge (the ZQ state machine's clock, 500 MHz)
*   out   out  vdd                    1 when inp > inn at the last rising edge of clk
*   vdd vss    supplies
*
* Operating point: vdd 0.7 V; no static current (dynamic comparator, CMOS latch). Input common mode
* VDDQ/2. The filters settle in 5 x 0.4 ns, within one 2 ns clock cycle.
* Measured by the ZQ characterisation (meas/zq_char.py, run by the zq bench: `signoff sim
* signoff/dataslice.toml zq --corner C`, records in build/signoff/dataslice.sim.zq/spec/zq/C/zq_char.json),
* schematic, trip point against the ideal VDDQ/2 through zq_vref (1 kohm, 10 pF), the ramp of 0.2 mV a
* cycle inside the fine window (runs of the zq bench at commit f9b2a10; run again at commit fd62d5a,
* every device with its junction geometry: offsets -0.056 / -0.067 / -0.233 mV and hysteresis
* -0.003 / -0.004 / -0.002 mV at tt / ss / ff, the same to the digits shown):
*   corner | offset (mV) | hysteresis (mV) | node step of one code at the pull-up flip (mV)
*   tt     | -0.056      | -0.003          | 5.30
*   ss     | -0.067      | -0.004          | 3.96
*   ff     | -0.233      | -0.002          | 7.07
* Before zq_vref went from 20 kohm / 20 kohm and 1 pF to 2 kohm / 2 kohm and 10 pF the offsets were
* -0.76 (tt), -0.27 (ss) and -1.63 mV (ff): vref, behind 10 kohm, had not recovered from the reset
* edge's kickback at the sampling edge (zq_vref's header). The offset now (at most 0.03 of a step,
* ff) and the 0.2 mV resolution are small against the node step of one code; the hysteresis is
* within one ramp step.
*
* Sizing (ASAP7, l = 21 nm: the `l` of the kit's model cards nmos_lvt and pmos_lvt):
*   device          | nfin, m | role                     | why this size
*   Np_in_p/_n      | 128, 1  | input pair               | offset: 12 mV x sqrt(2/128) = 1.5 mV sigma each (the
*                   |         |                          | specification's mismatch rule), small against the ~4 to 5 mV node step
*   Np_tail         | 64, 1   | clocked tail             | half the pair: the pair, not the tail, sets the first phase
*   Np_lat_p/_n     | 32, 1   | cross-coupled pmos       | second stage of the offset (3 mV sigma each, divided by the pair's gain)
*   Nn_lat_p/_n     | 16, 1   | cross-coupled nmos       | regenerates sp/sn to vss
*   Nn_rs_*         | 8, 1    | reset of sp, sn, xp, xn  | clears the last decision within the low phase
*   Rf_p/_n, Cf_p/_n| 2 kohm, 200 fF | input filters     | equal local capacitors for the kick, large against the
*                   |         |                          | pair's gates; 0.4 ns settles within a cycle
*   Nn_b*/Np_b*     | 2, 1    | sp/sn inverters          | equal, state-independent load on sp and sn
*   NAND2 (n, p)    | 4, 2    | set-reset latch          | nmos stack doubled
*   Nn_o/Np_o       | 2, 2    | output inverter          | drives the logic's input and a wire
*   clock chain     | 2/2, 6/6, 24/24 (n/p) | clk to ck_b | fan-out about 4 per stage into the tail and resets (96 fins)
*
* Wire load: every net made here carries C... net 0 {cwire}. Rf carries {rspread}, Cf {cspread}, equal
* on both sides.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Mismatch: none is drawn on this block in any bench: the zq bench's comparator deck runs every
* device at its nominal threshold (no delvtrand), so the offsets above are those of a matched pair
* (its systematic offset from the clock's kick and the filters), and the logic's ZQ benches
* (bench/logic/tb_zq.py) draw hysteresis and noise on the ZQ model, not here.
* Known limits: no offset trim; mismatch is not simulated (the kit has no mismatch models; the sigma
* above is the specification's rule applied to the sizes, not a run): the pair's 1.5 mV sigma each,
* about 2.1 mV input-referred, is 0.3 to 0.5 of a code's node step, so on a die the flip is the
* nearest code only where the target lies that far from a middle between codes; an input within the measured
* resolution of the trip point may be decided either way. Its DC problem has a metastable solution
* (q = qb), so a deck without a history starts the latch decided (.ic), as the characterisation does.
* Bench: bench/zq.py (meas/zq_char.py: inp driven through 120 ohm, against zq_vref shared with a
* second comparator, the clock from a bench source at 500 MHz; since commit cdd4229 a search edge by
* edge on a 0.1 mV grid with zq_vref started settled, before it the slow ramp up then down that the
* figures above come from).

.subckt zq_comparator inp inn clk out vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* input filters: equal on both sides, so the pair's kickback charge lands on equal local capacitors
Rf_p inp inp_g {2k*rspread}
Rf_n inn inn_g {2k*rspread}
Cf_p inp_g vss {200f*cspread}
Cf_n inn_g vss {200f*cspread}
* clock chain: ck_b = NOT clk
Np_c1 ck1 clk vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_c1 ck1 clk vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_c2 ck2 ck1 vdd vdd pmos_lvt nfin=6 adej={6*ja} pdej={6*jp} asej={6*ja} psej={6*jp}
Nn_c2 ck2 ck1 vss vss nmos_lvt nfin=6 adej={6*ja} pdej={6*jp} asej={6*ja} psej={6*jp}
Np_c3 ck_b ck2 vdd vdd pmos_lvt nfin=24 adej={24*ja} pdej={24*jp} asej={24*ja} psej={24*jp}
Nn_c3 ck_b ck2 vss vss nmos_lvt nfin=24 adej={24*ja} pdej={24*jp} asej={24*ja} psej={24*jp}
* pmos-input StrongARM
Np_tail tail ck_b vdd vdd pmos_lvt nfin=64 adej={2/3*64*ja} pdej={2/3*64*jp} asej={64*ja} psej={64*jp}
Np_in_p xp inp_g tail vdd pmos_lvt nfin=128 adej={0.5*128*ja} pdej={0.5*128*jp} asej={2/3*128*ja} psej={2/3*128*jp}
Np_in_n xn inn_g tail vdd pmos_lvt nfin=128 adej={0.5*128*ja} pdej={0.5*128*jp} asej={2/3*128*ja} psej={2/3*128*jp}
Np_lat_p sp sn xp vdd pmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={0.5*32*ja} psej={0.5*32*jp}
Np_lat_n sn sp xn vdd pmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={0.5*32*ja} psej={0.5*32*jp}
Nn_lat_p sp sn vss vss nmos_lvt nfin=16 adej={0.5*16*ja} pdej={0.5*16*jp} asej={16*ja} psej={16*jp}
Nn_lat_n sn sp vss vss nmos_lvt nfin=16 adej={0.5*16*ja} pdej={0.5*16*jp} asej={16*ja} psej={16*jp}
Nn_rs_sp sp ck_b vss vss nmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
Nn_rs_sn sn ck_b vss vss nmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
Nn_rs_xp xp ck_b vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nn_rs_xn xn ck_b vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
* sp/sn inverters: set_b = NOT sn (inp > inn), rst_b = NOT sp
Np_bs set_b sn vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_bs set_b sn vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_br rst_b sp vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_br rst_b sp vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* NAND2 set-reset latch: q = nand(set_b, qb), qb = nand(rst_b, q)
Np_qa q set_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_qb q qb vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_qa q set_b q_m vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nn_qb q_m qb vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Np_qba qb rst_b vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_qbb qb q vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_qba qb rst_b qb_m vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nn_qbb qb_m q vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
* output inverter: out = NOT qb = q
Np_o out qb vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_o out qb vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* wire load on every local net
Cw_inp_g inp_g 0 {cwire}
Cw_inn_g inn_g 0 {cwire}
Cw_ck1 ck1 0 {cwire}
Cw_ck2 ck2 0 {cwire}
Cw_ck_b ck_b 0 {cwire}
Cw_tail tail 0 {cwire}
Cw_xp xp 0 {cwire}
Cw_xn xn 0 {cwire}
Cw_sp sp 0 {cwire}
Cw_sn sn 0 {cwire}
Cw_set_b set_b 0 {cwire}
Cw_rst_b rst_b 0 {cwire}
Cw_q q 0 {cwire}
Cw_qb qb 0 {cwire}
Cw_q_m q_m 0 {cwire}
Cw_qb_m qb_m 0 {cwire}
.ends zq_comparator
