* tx_driver: voltage-mode pseudo-open-drain (POD) DQ driver with its code mux, break-before-make
* pre-drivers locked against each other, and six plus six binary-weighted resistive legs; the pull-ups
* double as the receive termination to VDDQ. It takes dout of tx_mux4 and drives the pad of the slice.
*
* Topology:
*   tx_en -> INV -> ten_b -> INV -> ten
*   pull-up trunk:   up_b = NAND2(din, ten); upd = NOR2(up_b, pd_on)      -> upd of the six tx_leg_pu
*   pull-down trunk: din -> INV -> din_b -> INV -> din_d; dnd = NOR3(din_d, ten_b, pu_on)
*                                                                         -> dnd of the six tx_leg_pd
*   termination:     tsel = NOR2(ten, pd_on)                              -> txen_b of the six tx_leg_pu
*   lock senses on the legs' own gates (the 16X and 32X legs):
*     pu_on = NAND2(gp_b of xpu4, gp_b of xpu5): 1 while either of their switch pmos is on
*     pd_on = NAND2(on_b of xpd4, on_b of xpd5): 1 while either of their pull-down legs is on
*   xpu0..xpu5: tx_leg_pu, w = 1..32: AOI22 -> pmos gate: on when (upd AND pu_k) OR (tsel AND tpu_k)
*   xpd0..xpd5: tx_leg_pd, w = 1..32: NAND2 -> INV -> nmos gate: on when dnd AND pd_k
*   Each leg: a transmission-gate switch at its rail, in series with R = 1 kohm / w, to the pad.
*   Break-before-make by a non-overlap lock: each block's trunk waits for the other block's switch
*   gates to be off. On a rising din the pull-downs release (dnd falls), their on_b rise, pd_on
*   falls and only then upd rises; on a falling din the pull-ups release (upd falls, gp_b rises),
*   pu_on falls and only then dnd rises. The termination waits the same way at both turnarounds:
*   tsel rises (tx_en falling) only once pd_on has fallen, and dnd rises (tx_en rising) only once
*   the termination's legs are off (pu_on low: the termination drives the same gp_b). din_d, din
*   through two small inverters, delays the pull-downs' release on a rising din by about as much
*   as the lock delays their turn-on on a falling din, so the pad's rise and fall delays match
*   (the pad's rise is the pull-downs' release, its fall their turn-on, in POD against the far
*   end's termination to VDDQ).
*   Why a lock and not a retune: the skew-only break-before-make left 2.8 to 3.6 ps of dead time
*   at ff and none with the trunks loaded (working runs of the driver bench on the driver of commit
*   ef54c29, before the junction geometry; their folders were not kept); a
*   lock's dead time is the delay of its own path (sense, trunk, leg stage: three to four gates)
*   and so follows the corner, the wire and the mismatch instead of a difference of two delays.
*   Why the 16X and 32X legs: every code of the calibrated range (16 and up, 82 ohm and down at tt)
*   enables one of them; the smaller legs switch with them (every pre-driver device scales with w,
*   and each pull-down leg's off path carries two fins more, so that its fixed wire load does not
*   make the small legs lag).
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
* nmos 18 w, pmos 6 w, 1000 / w ohm (replica 3 w, 1 w, 6000 / w); the lock changed no switch or
* resistor, so zq_replica is unchanged.
* Figures (schematic, transistors), each from the run named with it:
* Dead time, over 30 mismatch seeds (delvtrand on every device of the driver and its legs, sigma =
* sigma_vt2 x sqrt(2 / nfin)), every wire load doubled (cwire = 0.3 fF) and the trunk load below, fed
* from tx_mux4, pad into 40 ohm to VDDQ plus 200 fF (`make driver-mismatch DM_SEEDS=30`: tt and ss at
* commit dd59385, ff at commit 5d1451d; docs/driver-mismatch.md):
*   corner | codes pu/pd | dead rise, nominal / worst | dead fall, nominal / worst | overlap | crowbar
*   tt     | 33 / 33     | 23.0 / 23.0 ps            | 42.0 / 41.0 ps            | 0 ps    | 0.20 uA
*   ss     | 42 / 41     | 11.5 / 9.5 ps             | 56.0 / 55.0 ps            | 0 ps    | 3.7 uA
*   ff     | 26 / 26     | 18.0 / 18.0 ps            | 33.0 / 33.0 ps            | 0 ps    | 0.069 uA
*   (pad skew, window opening to the pad's middle, nominal / worst: 4.9 / 6.3, 2.3 / 7.0, 4.1 / 5.0 ps;
*   the pull-up's shortest on-time in an isolated 1: 62, 35, 75 ps at tt, ss, ff.)
* Turnarounds, din low, on the ZQ calibration's codes (bench/term.py, `signoff sim
* signoff/dataslice.toml term --corner C -j 1`, commit 5d1451d; nominal / doubled wire):
*   corner | codes pu/pd/tpu | settle, tx_en falling | settle, tx_en rising | crowbar peak, falling / rising
*   tt     | 33 / 33 / 33    | 0.208 / 0.225 ns      | 0.179 / 0.191 ns     | 0.20 / 0.19 uA
*   ss     | 42 / 41 / 42    | 0.273 / 0.298 ns      | 0.222 / 0.239 ns     | 3.6 / 3.6 uA
*   ff     | 26 / 26 / 26    | 0.176 / 0.188 ns      | 0.154 / 0.164 ns     | 0.066 / 0.054 uA
*   (crowbar: min of the current from VDDQ into the pull-up switches and out of the pull-down
*   switches to vss, at their rail terminals; working runs on the driver of commit ef54c29, before
*   the lock, read 2.9 to 3.3 mA at tx_en rising, tt; their folders were not kept.)
* In the lane at tt (`signoff sim signoff/dataslice.toml lane --corner tt --at cwire=0.15e-15 -j 1`,
* commit 5d1451d, 254 bits, 0 errors): pad edges 125.4 ps rising, 130.0 ps falling from the mux
* window's start to 0.75 VDDQ, pad_skew_ps 4.54 (aimed at 3); energy 0.4436 pJ/bit.
* Codes nearest 40 ohm at VDDQ/2, every code swept (bench/blocks/tx_driver.sp, `signoff sim
* bench/blocks/blocks.toml blk_tx_driver --corner C --at cwire=0.15e-15 -j 1 --out DIR`, commit 47cc9e4;
* the codes by which the block benches and the driver edges bench run; the lane and the term bench
* run on the ZQ calibration's):
*   corner | pu (ohm)       | pd (ohm)       | tpu (ohm)
*   tt     | 33 (40.09)     | 33 (39.94)     | 33 (40.10)
*   ss     | 42 (40.41)     | 41 (40.06)     | 42 (40.41)
*   ff     | 26 (39.90)     | 26 (40.42)     | 26 (39.90)
* Edges at those codes, fed from tx_mux4, pad into 40 ohm to VDDQ plus 200 fF, nominal devices and wire
* (same runs; dead time in the UI from 20 ps before each dout crossing, smallest over the edges):
*   corner | dout-pad rise | dout-pad fall | window-pad rise / fall | pad skew | dead rise / fall | overlap | crowbar
*   tt     | 69.75 ps     | 74.13 ps     | 123.2 / 127.2 ps        | 3.92 ps  | 20.0 / 36.1 ps    | 0 ps    | 0.19 uA
*   ss     | 89.36 ps     | 95.36 ps     | 158.4 / 163.5 ps        | 5.09 ps  | 22.0 / 47.4 ps    | 0 ps    | 3.7 uA
*   ff     | 58.53 ps     | 61.78 ps     | n.a.                   | n.a.     | 15.9 / 28.9 ps    | 0 ps    | 0.067 uA
* (ff's window-to-pad delays and skew are not given: that run's count of the pad's crossings took in
* one before the first bit; the bench now counts from 300 ps, not run again at ff.)
* (ss: rspread 1.2, slow devices, 0.665 V, 100 C; ff: rspread 0.8, 0.735 V, 0 C.)
* thresholds nmos 235 / 222 / 232 mV, pmos 241 / 211 / 247 mV (tt / ss / ff, the same runs);
* pad 20-80 % edges 16.7 / 9.6 ps (tt rise / fall); pull-down at its tt code 39.4 ohm at 0.2 VDDQ, 40.9 at 0.8 VDDQ;
* sign checks (rail-terminal currents over the pad source's, code 63) 0.9999 / 0.9999, 0.9993 / 0.9989, 1.0000 / 1.0000
* zpu/zpd at codes 16, 32, 63 (tt): 82.69, 41.35, 21.00 / 82.37, 41.18, 20.92
*
* Sizing (leg devices are in tx_leg_pu and tx_leg_pd, every one scaled by the leg weight w):
*   device             | nfin, m | role                    | why this size
*   Nn_t1, Np_t1       | 2, 1    | tx_en inverter (ten_b)  | static: drives the NOR3 of dnd (16 fins)
*   Nn_t2, Np_t2       | 4, 1    | ten                     | static: drives the NAND2 of up_b and the NOR2 of tsel
*   Np_u1,2 / Nn_u1,2  | 24 / 48, 1 | NAND2 din, ten (up_b) | drives the trunk NOR2's up_b input (180 fins), fan-out about 3
*   Np_v1,2 / Nn_v1,2  | 120 / 60, 40, 1 | NOR2 up_b, pd_on (upd) | drives 693 fins of AOI22 inputs and the trunk's wire; two series pmos of 120 for the pull-up's turn-on, parallel nmos for its fast release
*   Np_e1 / Nn_e1      | 2 / 2, 1 | din_b                 | a light load on din
*   Np_e2 / Nn_e2      | 4 / 4, 1 | din_d                 | drives the NOR3's din_d input (76 fins) slowly on purpose: the delay that matches the pad's rise to its fall
*   Np_d1..3 / Nn_d1..3 | 60 / 16, 1 | NOR3 (dnd)          | drives 327 fins of NAND2 inputs and the trunk's wire; three series pmos for the pull-downs' turn-on (after the lock), parallel nmos for their release
*   Np_k1,2 / Nn_k1,2  | 16 / 16, 1 | NAND2 pu_on (sense)  | drives the NOR3's pu_on input (76 fins) and its return wire; loads gp_b of the 16X and 32X legs by 32 fins (against 400 and 800)
*   Np_m1,2 / Nn_m1,2  | 24 / 32, 1 | NAND2 pd_on (sense)  | drives the trunk NOR2's pd_on input (160 fins), tsel's NOR2 and its return wire; its series nmos set how soon the pull-ups may turn on
*   Np_s1 / Np_s2      | 24 / 12, 1 | NOR2 tsel pmos (series) | drives 693 fins of AOI22 inputs: sets how fast the termination comes on; 12 fins on pd_on
*   Nn_s1              | 2, 1    | NOR2 tsel, pd_on input  | pd_on's own pull of tsel (tx_en already high then)
*   Nn_s2              | 16, 1   | NOR2 tsel, ten input    | pulls tsel down as soon as tx_en rises
*
* Wire load: C... net 0 {cwire} on every local net made here; the trunks upd, dnd and tsel, which run
* along all 63 units of legs, carry ntrunk = 40 local nets' worth ({ntrunk*cwire}, 6 fF at cwire =
* 0.15 fF), and the senses' outputs pu_on and pd_on, which run back from the 16X and 32X legs, half
* that. The estimate: a leg unit about 1 um long (its switch, resistor and pre-driver), so a trunk
* of about 63 um, against about 1.5 um for a local net; the legs load their own nets.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Cells: the legs are the leaf cells tx_leg_pu and tx_leg_pd (their own files); a deck includes this file.
* Device count: 34 here (18 before the lock: 16 added), 12 in each pull-up leg and 8 in each
* pull-down leg: 154 in all.
* Known limits: pre-layout; no slew-rate control; legs are binary, so a code step near 40 ohm is about
* 3 %; the switch makes the leg resistance rise with the voltage across it. The lock senses the 16X
* and 32X legs only: a code below 16 (above about 82 ohm) leaves it blind and falls back on the
* pre-drivers' skew. The lock's path sets the dead time and adds to the pad's delay: din to pad is
* about 75 ps at tt (about 35 ps before the lock). din_d is a delay of small inverters that tracks
* the lock's gates only roughly over the corners (the pad skew in the figures above).
* Benches: bench/blocks/tx_driver.sp (impedance at VDDQ/2, code search, edges fed from tx_mux4, dead
* time, overlap, crowbar at the switches' rail terminals), bench/driver_edges.py with
* bench/driver_edges.toml (`make driver-mismatch`: dead time over mismatch seeds, docs/driver-mismatch.md),
* bench/term.py (the termination at both turnarounds on the ZQ calibration's codes).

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
