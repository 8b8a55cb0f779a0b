* tx_driver: voltage-mode pseudo-open-drain (POD) DQ driver with its code mux, break-before-make
* pre-drivers and six plus six binary-weighted resistive legs; the pull-ups double as the receive
* termination to VDDQ. It takes dout of tx_mux4 and drives the pad of the slice.
*
* Topology (three stages from din to every switch gate on either side):
*   tx_en -> INV -> ten_b -> INV -> ten
*   pull-up phase:   upd  = din AND ten      (NAND2, INV)       -> upd of the six tx_leg_pu
*   pull-down phase: dnd  = NOR(din, ten_b)  (NOR2)             -> dnd of the six tx_leg_pd
*   termination:     tsel = NOR(ten, dnd)    (NOR2, interlock)  -> txen_b of the six tx_leg_pu
*   xpu0..xpu5: tx_leg_pu, w = 1..32: AOI22 -> pmos gate: on when (upd AND pu_k) OR (tsel AND tpu_k)
*   xpd0..xpd5: tx_leg_pd, w = 1..32: NAND2 -> INV -> nmos gate: on when dnd AND pd_k
*   Each leg: a transmission-gate switch at its rail, in series with R = 1 kohm / w, to the pad.
*   Break-before-make without a lock: each side's last two stages are skewed to turn their switches
*   off fast and on slowly (tx_leg_pu: AOI22 with strong pmos, weak nmos; tx_leg_pd: inverter with
*   strong nmos, weak pmos), and both sides have the same depth from din, so on every edge the side
*   that turns off crosses its switches' threshold a few ps before the other side's crosses it.
*   The first stages set the balance of the pad's rising and falling delays: upd's inverter falls
*   fast (pull-up off), dnd's NOR rises and falls slowly (its weak nmos delays the pull-down's
*   release, which sets the pad's rise, to match the pull-down's turn-on, which sets its fall).
*   Turnaround: tsel rises only once ten is low AND dnd has fallen, and then goes through one AOI22
*   as dnd goes through a NAND2 and an inverter, so the termination comes on after the pull-downs
*   are off (interlocked, skewed the same way); when tx_en rises, dnd's rise pulls tsel low at once.
*   Every pre-driver stage scales with the leg weight, so all legs of a side switch together.
*
* Ports:
*   din          in   vdd, 8 Gb/s   serial data from tx_mux4 (1 drives the pad to VDDQ)
*   tx_en        in   vdd, static   1 drives the pad; 0 terminates it with the tpu legs, pull-downs off
*   pu0..pu5     in   vdd, static   pull-up drive code, binary, pu0 = 1X leg
*   pd0..pd5     in   vdd, static   pull-down drive code
*   tpu0..tpu5   in   vdd, static   termination code (pull-up legs while tx_en = 0)
*   pad          io   vddq          the DQ pad
*   vddq         supply             leg supply (I/O): the pull-up switches only
*   vdd          supply             pre-driver and logic supply
*   vss          supply             ground
*
* Operating point: the logic draws no static current; the legs carry the pad's current. The switch
* sizes are fixed so that the ZQ replica (zq_replica) is exactly one sixth of each leg: the driver's
* pull-up leg is pmos 24 w, nmos 6 w, 1000 / w ohm (replica 4 w, 1 w, 6000 / w), its pull-down leg
* nmos 18 w, pmos 6 w, 1000 / w ohm (replica 3 w, 1 w, 6000 / w).
* Codes nearest 40 ohm at VDDQ/2, every code swept (schematic, transistors; bench/blocks/tx_driver.sp,
* `signoff sim bench/blocks/blocks.toml blk_tx_driver --corner C -j 1 --at cwire=0.15e-15`). The
* logic's ZQ calibration picks the lane's codes; these are the block benches' and bench/term.sp's:
*   corner | pu (ohm)       | pd (ohm)       | tpu (ohm)
*   tt     | 33 (40.09)     | 33 (39.94)     | 33 (40.10)
*   ss     | 42 (40.41)     | 41 (40.06)     | 42 (40.41)
*   ff     | 26 (39.90)     | 26 (40.42)     | 26 (39.90)
* (ss: rspread 1.2, slow devices, 0.665 V, 100 C; ff: rspread 0.8, 0.735 V, 0 C.)
* Edges at those codes, pad into 40 ohm to VDDQ plus 200 fF (same runs; defined in the bench):
*   corner | din-pad rise | din-pad fall | skew     | dead time (rise / fall) | overlap | crowbar
*   tt     | 35.20 ps     | 33.67 ps     | +1.53 ps | 3.56 / 3.56 ps         | 0 ps    | 6.1 uA
*   ss     | 41.97 ps     | 42.14 ps     | -0.17 ps | 4.13 / 4.88 ps         | 0 ps    | 2.7 uA
*   ff     | 30.83 ps     | 28.94 ps     | +1.88 ps | 4.50 / 2.63 ps         | 0 ps    | 7.7 uA
* Switch thresholds used (constant-current, same runs): nmos 235 / 222 / 232 mV, pmos 241 / 211 / 247 mV
* (tt / ss / ff). Pad 20-80 % edges 10.8 / 9.4 ps (tt rise / fall).
*
* Sizing (leg devices are in tx_leg_pu and tx_leg_pd, every one scaled by the leg weight w):
*   device             | nfin, m | role                   | why this size
*   Nn_t1, Np_t1       | 2, 1    | tx_en inverter (ten_b) | static: drives the NOR2 of dnd (10 fins)
*   Nn_t2, Np_t2       | 4, 1    | ten                    | static: drives the NAND2 of upd and the NOR2 of tsel
*   Nn_u1, Np_u1       | 20 / 16, 1 | NAND2 din AND ten   | drives upd's inverter (160 fins), fan-out about 4
*   Nn_u3, Np_u3       | 120 / 40, 1 | upd inverter       | drives 630 fins of AOI22 inputs; strong nmos: fast fall (pull-up off), weak pmos: slower rise
*   Nn_d1, Np_d1       | 10 / 30, 1 | NOR2 din, ten_b (dnd) | drives 266 fins (NAND2 inputs, tsel); both edges slow on purpose, to balance the pad's rise and fall delays
*   Np_s1 / Np_s2      | 24 / 12, 1 | NOR2 tsel pmos (series) | drives 630 fins of AOI22 inputs: sets how fast the termination comes on; 12 fins on dnd
*   Nn_s1              | 2, 1    | NOR2 tsel, dnd input   | dnd's own pull of tsel (tx_en already high then)
*   Nn_s2              | 16, 1   | NOR2 tsel, ten input   | pulls tsel down as soon as tx_en rises: the termination turns off before the pull-downs can turn on
*
* Wire load: C... net 0 {cwire} on every net made here; the legs load their own nets.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Cells: the legs are the leaf cells tx_leg_pu and tx_leg_pd (their own files); a deck includes this file.
* Device count: 18 here, 12 in each pull-up leg and 8 in each pull-down leg: 138 in all.
* Known limits: pre-layout; no slew-rate control; legs are binary, so a code step near 40 ohm is about
* 3 %; the switch makes the leg resistance rise with the voltage across it (pull-down at its tt code:
* 39.4 ohm at 0.2 VDDQ, 40.9 ohm at 0.8 VDDQ, same run). din loads tx_mux4 with 76 fins of gates. The
* break-before-make margin rests on the skew of the pre-drivers, not on a feedback lock: it is
* measured at the codes nearest 40 ohm, with nominal wire load.
* Benches: bench/blocks/tx_driver.sp (impedance at VDDQ/2, code search, edges, dead time, overlap),
* bench/term.sp (termination settling and crowbar current at the turnaround).

.subckt tx_driver din tx_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 pad vddq vdd vss params: ntrunk=40
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* tx_en buffers: ten_b = NOT tx_en, ten = tx_en
Np_t1 ten_b tx_en vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_t1 ten_b tx_en vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_t2 ten ten_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_t2 ten ten_b vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* lock senses on the legs' own gates (legs 16X and 32X):
*   pu_on = NAND(gp_b of xpu4, gp_b of xpu5): 1 while either pull-up switch pmos is on
*   pd_on = NAND(on_b of xpd4, on_b of xpd5): 1 while either pull-down leg is on (its switch nmos's
*           gate is on = NOT on_b, one inverter later)
Np_k1 pu_on gpb4 vdd vdd pmos_lvt nfin=16 adej={0.5*16*ja} pdej={0.5*16*jp} asej={16*ja} psej={16*jp}
Np_k2 pu_on gpb5 vdd vdd pmos_lvt nfin=16 adej={0.5*16*ja} pdej={0.5*16*jp} asej={16*ja} psej={16*jp}
Nn_k1 pu_on gpb4 xk vss nmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={0.5*16*ja} psej={0.5*16*jp}
Nn_k2 xk gpb5 vss vss nmos_lvt nfin=16 adej={0.5*16*ja} pdej={0.5*16*jp} asej={16*ja} psej={16*jp}
Np_m1 pd_on onb4 vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Np_m2 pd_on onb5 vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nn_m1 pd_on onb4 xm vss nmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={0.5*32*ja} psej={0.5*32*jp}
Nn_m2 xm onb5 vss vss nmos_lvt nfin=32 adej={0.5*32*ja} pdej={0.5*32*jp} asej={32*ja} psej={32*jp}
* pull-up phase: upd = NOR(up_b, pd_on), up_b = NAND(din, ten): din AND tx_en AND no pull-down on;
* the NOR's parallel nmos turn the pull-up off fast
Np_u1 up_b din vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Np_u2 up_b ten vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nn_u1 up_b din xu vss nmos_lvt nfin=48 adej={48*ja} pdej={48*jp} asej={0.5*48*ja} psej={0.5*48*jp}
Nn_u2 xu ten vss vss nmos_lvt nfin=48 adej={0.5*48*ja} pdej={0.5*48*jp} asej={48*ja} psej={48*jp}
Np_v1 xv up_b vdd vdd pmos_lvt nfin=120 adej={0.5*120*ja} pdej={0.5*120*jp} asej={120*ja} psej={120*jp}
Np_v2 upd pd_on xv vdd pmos_lvt nfin=120 adej={120*ja} pdej={120*jp} asej={0.5*120*ja} psej={0.5*120*jp}
Nn_v1 upd up_b vss vss nmos_lvt nfin=60 adej={0.5*60*ja} pdej={0.5*60*jp} asej={60*ja} psej={60*jp}
Nn_v2 upd pd_on vss vss nmos_lvt nfin=40 adej={0.5*40*ja} pdej={0.5*40*jp} asej={40*ja} psej={40*jp}
* pull-down phase: dnd = NOR(din_d, ten_b, pu_on) = NOT din AND tx_en AND no pull-up on; din_d is din
* through two inverters, which sets the pad's rise (pull-down release) against its fall
Np_e1 din_b din vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_e1 din_b din vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_e2 din_d din_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_e2 din_d din_b vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Np_d1 xd ten_b vdd vdd pmos_lvt nfin=90 adej={0.5*90*ja} pdej={0.5*90*jp} asej={90*ja} psej={90*jp}
Np_d3 xd2 pu_on xd vdd pmos_lvt nfin=90 adej={0.5*90*ja} pdej={0.5*90*jp} asej={0.5*90*ja} psej={0.5*90*jp}
Np_d2 dnd din_d xd2 vdd pmos_lvt nfin=90 adej={90*ja} pdej={90*jp} asej={0.5*90*ja} psej={0.5*90*jp}
Nn_d1 dnd din_d vss vss nmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nn_d2 dnd ten_b vss vss nmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nn_d3 dnd pu_on vss vss nmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
* termination select, interlocked on the pull-downs' gates: tsel = NOR(ten, pd_on) = NOT tx_en AND
* both large pull-down switches off
Np_s1 xs ten vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Np_s2 tsel pd_on xs vdd pmos_lvt nfin=12 adej={12*ja} pdej={12*jp} asej={0.5*12*ja} psej={0.5*12*jp}
Nn_s1 tsel pd_on vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_s2 tsel ten vss vss nmos_lvt nfin=16 adej={0.5*16*ja} pdej={0.5*16*jp} asej={16*ja} psej={16*jp}
* pull-up legs (drive and termination)
xpu0 upd pu0 tsel tpu0 pad gpb0 vddq vdd vss tx_leg_pu w=1
xpu1 upd pu1 tsel tpu1 pad gpb1 vddq vdd vss tx_leg_pu w=2
xpu2 upd pu2 tsel tpu2 pad gpb2 vddq vdd vss tx_leg_pu w=4
xpu3 upd pu3 tsel tpu3 pad gpb3 vddq vdd vss tx_leg_pu w=8
xpu4 upd pu4 tsel tpu4 pad gpb4 vddq vdd vss tx_leg_pu w=16
xpu5 upd pu5 tsel tpu5 pad gpb5 vddq vdd vss tx_leg_pu w=32
* pull-down legs
xpd0 dnd pd0 pad onb0 vdd vss tx_leg_pd w=1
xpd1 dnd pd1 pad onb1 vdd vss tx_leg_pd w=2
xpd2 dnd pd2 pad onb2 vdd vss tx_leg_pd w=4
xpd3 dnd pd3 pad onb3 vdd vss tx_leg_pd w=8
xpd4 dnd pd4 pad onb4 vdd vss tx_leg_pd w=16
xpd5 dnd pd5 pad onb5 vdd vss tx_leg_pd w=32
* wire load on every net made here
C1 ten_b 0 {cwire}
C2 ten 0 {cwire}
C3 up_b 0 {cwire}
C4 xu 0 {cwire}
C10 xv 0 {cwire}
C6 xd 0 {cwire}
C8 xs 0 {cwire}
C11 xd2 0 {cwire}
C12 xk 0 {cwire}
C13 xm 0 {cwire}
C15 din_b 0 {cwire}
C16 din_d 0 {cwire}
* the trunks: upd, dnd and tsel run along all 63 units of legs, and the lock's senses run back from
* the 16X and 32X legs: each carries ntrunk local nets' worth of wire
C5 upd 0 {ntrunk*cwire}
C7 dnd 0 {ntrunk*cwire}
C9 tsel 0 {ntrunk*cwire}
C17 pu_on 0 {0.5*ntrunk*cwire}
C18 pd_on 0 {0.5*ntrunk*cwire}
.ends tx_driver
