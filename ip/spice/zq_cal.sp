* zq_cal: the slice's ZQ calibration cells as one block: the replica (zq_replica), VDDQ/2 (zq_vref), the
* two clocked comparators on zq and on zqmid (zq_comparator), the comparators' clock gate, the
* selection between their outputs by sel_pd, and the gate of the replica's pull-up code. dq_slice
* instantiates it; the ZQ characterisation decks (meas/zq_char.py: the zq bench, the term bench's
* and the bring-up's calibration, bench/block_codes.py) instantiate this same subcircuit.
*
* Topology (conventions in docs/interfaces.md, ZQ calibration):
*   pu0..pu5 -> code gate (a transmission gate each, on while en = 1, and an nmos that holds the
*     gated bit at vss while en = 0) -> pg0..pg5 -> zq_replica's pull-up code (both pull-up
*     replicas); pd0..pd5 -> zq_replica's pull-down code directly; half -> zq_replica's half
*   zq_replica: pull-up replica A and its half leg on zq (the pin: 240 ohm to vss on the board),
*     pull-up replica B over the pull-down replica and its half leg on zqmid
*   zq_vref -> vref (VDDQ/2) -> inn of both comparators
*   xcu: zq_comparator, inp = zq    (the pull-up pass)  -> cu
*   xcd: zq_comparator, inp = zqmid (the pull-down pass) -> cd
*   clock gate (a latch and an AND, the usual glitch-free gate): the latch is transparent while
*     clk is low and holds en while clk is high; gclk = clk AND the latched en. en is a flop of
*     the logic on clk's rising edge, so it changes while clk is high, when the latch holds: gclk
*     carries whole clock pulses only. Both comparators run on gclk.
*   selection: out = cu while sel_pd = 0, cd while sel_pd = 1 (two transmission gates after the
*     comparators' outputs, then two inverters): the selection sits after the comparators, so no
*     switch stands in front of an analog input.
* Why the code gate: the logic (ip/rtl/zq_cal.sv) keeps its last codes on zq_pu_o and zq_pd_o
* once calibration has ended, and at those codes the replica draws about 2.9 mA from vddq at tt
* (replica A into the ZQ resistor, replica B through the pull-down replica). With the pull-up code
* gated by en (the logic's cmp_en, low once calibration has ended), both pull-up replicas are off
* outside calibration and no leg current flows, whatever the pull-down code. The gate passes the
* logic's full vdd level (vdd = vddq), so each leg's switch gate sits where it sat without it.
* Why half and en are two ports: in dq_slice both are the logic's cmp_en (zq_en). The
* characterisation's replica deck needs the code's legs without the half legs, that is the code
* gate open (en = 1) with half = 0, a state that calibration never makes; no other difference.
*
* Ports, in order:
*   pu0..pu5  in   vdd, static    the replica's pull-up code (the logic's zq_pu_o), pu0 the 1X leg
*   pd0..pd5  in   vdd, static    the replica's pull-down code (the logic's zq_pd_o)
*   half      in   vdd, static    zq_replica's half (the logic's cmp_en in dq_slice)
*   en        in   vdd, static    1 while calibration runs: opens the code gate and the clock gate
*                                 (the logic's cmp_en in dq_slice)
*   sel_pd    in   vdd, static    0: out is the comparator on zq; 1: the comparator on zqmid
*   clk       in   vdd, 500 MHz   the calibration clock (the logic's clk_i), ungated
*   out       out  vdd            the selected comparator's decision (the logic's zq_cmp_i): 1 when
*                                 the selected node was above VDDQ/2 at gclk's last rising edge
*   zq        io   vddq, analog   the ZQ pin
*   zqmid     io   vddq, analog   the replica's middle node; in dq_slice a net of its own inside the
*                                 slice (the characterisation decks force it, as they force zq)
*   vddq vdd vss  supplies (the replica and zq_vref on vddq, the comparators and gates on vdd)
*
* Operating point: idle (en = 0, clk low or running): no leg current; zq_vref's divider draws its
*   175 uA from vddq always (it has no enable); the comparators and gates draw leakage only.
*   While calibration runs: the replica's 2.9 mA and the divider's 175 uA at tt.
* Timing (by the sizes, not measured on its own): gclk follows clk by a NAND2 and an inverter; a
*   code change reaches the replica through the code gate within a small part of a 2 ns cycle (the
*   replica deck's 250 ps code steps read the same resistances as without the gate to about 1e-4);
*   out follows the selected comparator's output through two inverters. The logic reads out one
*   cycle after the edge that decided it (docs/interfaces.md, ZQ calibration).
* Measured through the ZQ decks (zq bench at tt, `signoff sim signoff/dataslice.toml zq --corner tt
*   -j 1` at commit 8886f24; schematic): the same codes, impedances and replica resistances as the
*   cells wired by the bench before (commit 4d26dfe); the comparator on zq, clocked through the
*   clock gate and read through the selection, trips at -0.056 mV (offset) with -0.003 mV of
*   hysteresis (Known limits, the ZQ block in the top).
*
* Sizing (ASAP7, l = 21 nm):
*   device          | nfin (n/p) | role                          | why this size
*   Nn_g0..3/Np_g0..3 | 2 / 2    | code gate transmission gates  | a bit's load: 6 to 24 fins of gate
*   Nn_g4/Np_g4     | 4 / 4      |                               | 44 fins (pu4)
*   Nn_g5/Np_g5     | 8 / 8      |                               | 84 fins (pu5, both 32X legs' nmos and
*                   |            |                               | their inverter): about a tenth of the
*                   |            |                               | load a bit, so the characterisation's
*                   |            |                               | 250 ps code steps settle as before
*   Nn_z*           | 1          | hold a gated bit at vss       | static; off while en = 1
*   Nn_e/Np_e       | 4 / 4      | en_b inverter                 | fans out to the six gates (32 fins)
*   Nn_k/Np_k       | 2 / 2      | ckb = NOT clk                 | drives the latch's two gates (8 fins)
*   Nn_li/Np_li     | 2 / 2      | latch input gate              | transparent while clk is low
*   Nn_l1/Np_l1     | 2 / 2      | latch inverter                | lb = NOT l
*   Nn_l2/Np_l2     | 1 / 1      | latch keeper inverter         | weak: the input gate writes over it
*   Nn_lf/Np_lf     | 1 / 1      | latch feedback gate           | closed while clk is high
*   Nn_a*/Np_a*     | 4 / 2      | NAND2 (clk, l)                | nmos stack doubled
*   Nn_c/Np_c       | 4 / 4      | gclk inverter                 | drives both comparators' clock inputs (8 fins)
*   Nn_s/Np_s       | 2 / 2      | selb = NOT sel_pd             | drives the selection's two gates
*   Nn_mu*/Nn_md*   | 2 / 2      | selection transmission gates  | into one inverter's gate
*   Nn_o1/Np_o1,    | 2 / 2      | output inverters              | the logic's input and a wire
*   Nn_o2/Np_o2     |            |                               |
*
* Wire load: C... net 0 {cwire} on every net made here (the gated codes, en_b, the clock gate's and
* the selection's nets, vref, the comparators' outputs, gclk) and on zq and zqmid, each a net
* between two blocks (replica and comparator) inside this one.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions.
* Block bench (bench/blocks/zq_cal.sp, `signoff sim bench/blocks/blocks.toml blk_zq_cal --corner tt
*   -j 1`; schematic, the codes at 33 and 33): 175.1 uA from vddq idle, before and after a
*   calibration window (zq_vref's divider: the replica's legs are off), 3.11 mA while zq_en is high;
*   the gated clock carries the seven whole pulses expected, the narrowest 1,002 ps at VDD/2, with
*   zq_en falling in the middle of a high phase and rising in a low one; out reads the comparator
*   on zq (1) with sel_pd = 0 and the one on zqmid (0) with sel_pd = 1.
* Known limits: pre-layout; the block bench runs at tt only; no run holds the clock gate against
* zq_en changing within its latch's closing time after clk's rising edge (the logic's en comes from
* a flop of the same clock, so it changes a clock-to-q after the edge). zq_vref draws its 175 uA
* while idle (it has no enable).
* Bench: bench/zq.py (meas/zq_char.py's replica, half and comparator decks, each on this subcircuit);
* the lane bench ties it idle in dq_slice (en = 0, clk low, the calibrated codes held).

.subckt zq_cal pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 half en sel_pd clk out zq zqmid
+ vddq vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9

* the cells
xrep pg0 pg1 pg2 pg3 pg4 pg5 pd0 pd1 pd2 pd3 pd4 pd5 half zq zqmid vddq vss zq_replica
xref vref vddq vss zq_vref
xcu zq vref gclk cu vdd vss zq_comparator
xcd zqmid vref gclk cd vdd vss zq_comparator

* en_b = NOT en
Np_e en_b en vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_e en_b en vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* code gate: pg_k = pu_k while en = 1, vss while en = 0
Nn_g0 pg0 en pu0 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_g0 pg0 en_b pu0 vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_z0 pg0 en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_g1 pg1 en pu1 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_g1 pg1 en_b pu1 vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_z1 pg1 en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_g2 pg2 en pu2 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_g2 pg2 en_b pu2 vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_z2 pg2 en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_g3 pg3 en pu3 vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_g3 pg3 en_b pu3 vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_z3 pg3 en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_g4 pg4 en pu4 vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Np_g4 pg4 en_b pu4 vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_z4 pg4 en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_g5 pg5 en pu5 vss nmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
Np_g5 pg5 en_b pu5 vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nn_z5 pg5 en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}

* clock gate: latch l (transparent while clk = 0), gclk = clk AND l
Np_k ckb clk vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_k ckb clk vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_li l ckb en vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_li l clk en vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_l1 lb l vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_l1 lb l vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_l2 lf lb vdd vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_l2 lf lb vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nn_lf l clk lf vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Np_lf l ckb lf vdd pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Np_a1 gb clk vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_a2 gb l vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_a1 gb clk gm vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nn_a2 gm l vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Np_c gclk gb vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_c gclk gb vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}

* selection: m = cu while sel_pd = 0, cd while sel_pd = 1; out = m through two inverters
Np_s selb sel_pd vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_s selb sel_pd vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_mu m selb cu vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_mu m sel_pd cu vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_md m sel_pd cd vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_md m selb cd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_o1 mb m vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_o1 mb m vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_o2 out mb vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_o2 out mb vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}

* wire load on every net made here, and on zq and zqmid (replica to comparator)
Cw_pg0 pg0 0 {cwire}
Cw_pg1 pg1 0 {cwire}
Cw_pg2 pg2 0 {cwire}
Cw_pg3 pg3 0 {cwire}
Cw_pg4 pg4 0 {cwire}
Cw_pg5 pg5 0 {cwire}
Cw_en_b en_b 0 {cwire}
Cw_ckb ckb 0 {cwire}
Cw_l l 0 {cwire}
Cw_lb lb 0 {cwire}
Cw_lf lf 0 {cwire}
Cw_gb gb 0 {cwire}
Cw_gm gm 0 {cwire}
Cw_gclk gclk 0 {cwire}
Cw_selb selb 0 {cwire}
Cw_m m 0 {cwire}
Cw_mb mb 0 {cwire}
Cw_cu cu 0 {cwire}
Cw_cd cd 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_zq zq 0 {cwire}
Cw_zqmid zqmid 0 {cwire}
.ends zq_cal
