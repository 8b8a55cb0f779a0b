* tx_driver: voltage-mode pseudo-open-drain (POD) DQ driver with its code mux, break-before-make
* pre-drivers locked against each other, a 2-bit slew code on the pull-down legs' pre-drivers, and six
* plus six binary-weighted resistive legs; the pull-ups double as the receive termination to VDDQ.
* It takes dout of tx_mux4 and drives the pad of the slice.
*
* Topology:
*   tx_en -> INV -> ten_b -> INV -> ten
*   pull-up trunk:   up_b = NAND2(din, ten); upd = NOR2(up_b, pd_on)      -> upd of the six tx_leg_pu
*   pull-down trunk: dnd = NOR3(din_d, ten_b, pu_on)                      -> dnd of the six tx_leg_pd
*   termination:     tsel = NOR2(ten, pd_on)                              -> txen_b of the six tx_leg_pu
*   din_d: din through a NAND2, an INV, a dummy pull-up leg's pre-driver (xdd, w = 4) and an INV:
*     the gate types of the pad's other edge (below), so that the two din-to-pad paths track
*   the lock's senses, on dummy legs that every code shares (always enabled, on the trunks' far end):
*     pu_on = NOT(gp_b of xsu, a pull-up leg, w = 8): 1 while the pull-up switches' pmos are on
*     pd_on = on of xsd (a pull-down leg, w = 16): its switch nmos's own gate, 1 while the pull-down
*             switches are on
*   slew decoder: sr1 sr0 -> thermometer t1 t2 t3 (tb1 tb2 tb3) -> the pull-down legs' pre-driver
*     header and footer, and the footer of upd's release (Nn_va..Nn_vd)
*   xpu0..xpu5: tx_leg_pu, w = 1..32: AOI22 -> pmos gate: on when (upd AND pu_k) OR (tsel AND tpu_k)
*   xpd0..xpd5: tx_leg_pd, w = 1..32: NAND2 -> INV (slew-starved) -> nmos gate: on when dnd AND pd_k
*   Each leg: a transmission-gate switch at its rail, in series with R = 1 kohm / w, to the pad.
*   Break-before-make by a non-overlap lock: each block's trunk waits for the other block's switch
*   gates, as the dummies show them, to be off. On a rising din the pull-downs release (dnd falls),
*   pd_on falls and only then upd rises; on a falling din the pull-ups release (upd falls, gp_b
*   rises), pu_on falls and only then dnd rises. The termination waits the same way at both
*   turnarounds: tsel rises (tx_en falling) only once pd_on has fallen, and dnd rises (tx_en rising)
*   only once the termination's legs are off (pu_on low: xsu takes tsel as every pull-up leg does).
*   Why dummies: a sense on the real legs sees only the legs its code enables (the senses on the 16X
*   and 32X legs of commit 9cf2d4f were blind below code 16, and the termination code is a register
*   that may hold any of 1..63); a dummy switches at every code, and because every pre-driver device
*   and every leg net's wire scales with w, it switches as each enabled leg does.
*   Why pd_on at the switch's own gate: the earlier sense on on_b, one inverter ahead of the switch
*   nmos's gate, made the rising edge's guarantee a race of two delays (9.5 ps of dead time at ss over
*   mismatch, docs/driver-mismatch.md of that driver).
*   Slew (the specification's later work, slew-rate control): the code starves the pull-down legs'
*   last pre-driver stage (on, the switch nmos's gate) at both edges; the pad's fall in POD is the
*   pull-downs' turn-on and its rise their release against the far end's termination, so those two
*   set the pad's edges; the pull-up legs' pre-drivers are not starved (the pull-up moves a POD pad
*   little; their turn-on comes after the lock). Code 3 is the fastest and the lane's; 0 the
*   slowest. The legs' impedance does not depend on the code (the switches' gates reach the rails).
*
* Ports:
*   din          in   vdd, 8 Gb/s   serial data from tx_mux4 (1 drives the pad to VDDQ)
*   tx_en        in   vdd, static   1 drives the pad; 0 terminates it with the tpu legs, pull-downs off
*   pu0..pu5     in   vdd, static   pull-up drive code, binary, pu0 = 1X leg
*   pd0..pd5     in   vdd, static   pull-down drive code
*   tpu0..tpu5   in   vdd, static   termination code (pull-up legs while tx_en = 0)
*   sr0, sr1     in   vdd, static   slew code, binary, sr0 the LSB: 3 the fastest (the lane's), 0 the
*                                   slowest (the specification's later work adds it)
*   pad          io   vddq          the DQ pad
*   vddq         supply             leg supply (I/O): the pull-up switches only
*   vdd          supply             pre-driver and logic supply
*   vss          supply             ground
*
* Operating point: the logic draws no static current; the legs carry the pad's current. The switch
* sizes are fixed so that the ZQ replica (zq_replica) is exactly one sixth of each leg: the driver's
* pull-up leg is pmos 24 w, nmos 6 w, 1000 / w ohm (replica 4 w, 1 w, 6000 / w), its pull-down leg
* nmos 18 w, pmos 6 w, 1000 / w ohm (replica 3 w, 1 w, 6000 / w); neither the lock nor the slew code
* changed a switch or a resistor, so zq_replica is unchanged.
* Figures: docs/driver.md holds this driver's figures, each with the run that made it (the edges, dead
* time and pad skew at each slew code and corner from the driver edges bench, the termination's
* crowbar from the term bench, the slew bench's rows). The figures that this file held for the
* driver of commit 9cf2d4f (its lock on the 16X and 32X legs) are superseded and not repeated here.
*
* Sizing (leg devices are in tx_leg_pu and tx_leg_pd, every one scaled by the leg weight w):
*   device              | nfin      | gate                        | why this size
*   Np_t1 / Nn_t1       | 2 / 2     | INV tx_en (ten_b)           | static; drives the NOR3 of dnd (114 fins) and its wire: a slow edge only at a turnaround
*   Np_t2 / Nn_t2       | 4 / 4     | INV ten_b (ten)             | static; drives the NAND2s of up_b and din_d and tsel's NOR2
*   Np_u1,2 / Nn_u1,2   | 24 / 48   | NAND2 din, ten (up_b)       | drives the trunk NOR2's up_b input (180 fins), fan-out about 3
*   Np_v1,2 / Nn_v1,2   | 120 / 60, 40 | NOR2 up_b, pd_on (upd)   | drives the seven pull-up legs' AOI22 inputs (781 fins) and the trunk's wire; series pmos for the pull-up's turn-on, parallel nmos for its release
*   Nn_va..Nn_vd        | 30, 15, 30, 200 | slew footer of Nn_v1 (vdd, t1, t2, t3) | 30 fins alone delay upd's release at code 0 by about the starved pull-downs' later release on the other edge; 275 at code 3 leave Nn_v1 (60) nearly unstarved
*   Np_e1,2 / Nn_e1,2   | 6 / 12    | NAND2 din, ten (dd1)        | up_b's gate type at a quarter of its size (din_d's delay)
*   Np_e3 / Nn_e3       | 24 / 12   | INV dd1 (dd2)               | as upd's NOR2, into xdd's AOI22 inputs (44 fins)
*   xdd                 | leg w = 4 | tx_leg_pu, pu = 1, tpu = 0  | the legs' own AOI22 and switch gate (dd3)
*   Np_e4 / Nn_e4       | 7 / 12    | INV dd3 (din_d)             | as pu_on's high-threshold inverter, into the NOR3's din_d input (114 fins); 7 fins set the pad's rise against its fall at code 3 (driver edges bench, tt, ss and ff)
*   Np_d1..3 / Nn_d1..3 | 90 / 24   | NOR3 din_d, ten_b, pu_on (dnd) | drives the seven pull-down legs' NAND2 inputs (409 fins) and the trunk's wire; three series pmos for the pull-downs' turn-on (after the lock), parallel nmos for their release
*   Np_k1 / Nn_k1       | 24 / 12   | INV gpbs (pu_on)            | high threshold (pmos twice the nmos): pu_on falls once gpbs is near vddq; drives the NOR3's pu_on input (114 fins) and its return wire
*   xsu                 | leg w = 8 | tx_leg_pu, pu = tpu = 1     | the pull-up legs' own pre-driver and switch gate; gpbs loaded by its switch and the 36-fin sense (5 % more than an 8X leg's gate)
*   xsd                 | leg w = 16 | tx_leg_pd, pd = 1          | the pull-down legs' own pre-driver; its gate carries its switch and the two NOR2s' pd_on inputs (174 fins)
*   Np_s1 / Np_s2       | 24 / 12   | NOR2 ten, pd_on (tsel) pmos | series; drives the seven pull-up legs' AOI22 inputs (781 fins): sets how fast the termination comes on
*   Nn_s1 / Nn_s2       | 2 / 16    | NOR2 tsel nmos              | pd_on's own pull of tsel (tx_en already high then) / tsel down as soon as tx_en rises
*   Np_r*, Nn_r*        | 2         | slew decoder (NOR2, NAND2, INVs) | static
*
* Wire load: C... net 0 {cwire} on every local net made here; the trunks upd, dnd and tsel and the slew
* decoder's outputs, which run along all 63 units of legs, carry ntrunk = 40 local nets' worth
* ({ntrunk*cwire}, 6 fF at cwire = 0.15 fF), and the senses pu_on and pd_on, which run back from the
* dummies, half that. The estimate: a leg unit about 1 um long (its switch, resistor and pre-driver),
* so a trunk of about 63 um, against about 1.5 um for a local net; inside a leg every net scales with
* the leg's length (tx_leg_pu, tx_leg_pd: w / 1.5 local nets' worth, at least one).
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Cells: the legs are the leaf cells tx_leg_pu and tx_leg_pd (their own files); a deck includes this file.
* Device count: 52 here, 12 in each pull-up leg (eight with the dummies xsu and xdd) and 16 in each
* pull-down leg (seven with xsd): 52 + 8 x 12 + 7 x 16 = 260 in all (154 before the slew code and the
* dummies).
* Known limits: pre-layout; legs are binary, so a code step near 40 ohm is about 3 %; the switch makes
* the leg resistance rise with the voltage across it. The slew code acts on the pull-downs only; at the
* slowest code the pull-up legs barely turn on in an isolated 1 (the pad still reaches VDDQ through
* the far end's termination), and the pad's rise and fall delays differ by more than at code 3
* (docs/driver.md). din_d tracks the lock's path with the same gate types at other sizes.
* Benches: bench/blocks/tx_driver.sp (impedance at VDDQ/2, code search, edges fed from tx_mux4, dead
* time, overlap, crowbar at the switches' rail terminals), bench/driver_edges.py with
* bench/driver_edges.toml (dead time, pad skew and the pad's 20-80 % times at a slew code, over
* mismatch seeds: `make driver-mismatch`), bench/term.py (the termination at both turnarounds, and the
* crowbar over termination codes), bench/slew.py (the slew bench).

.subckt tx_driver din tx_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 sr0 sr1 pad vddq vdd vss params: ntrunk=40
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* tx_en buffers: ten_b = NOT tx_en, ten = tx_en
Np_t1 ten_b tx_en vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_t1 ten_b tx_en vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_t2 ten ten_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nn_t2 ten ten_b vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* pull-up phase: upd = NOR(up_b, pd_on), up_b = NAND(din, ten): din AND tx_en AND no pull-down on;
* the NOR's parallel nmos turn the pull-up off fast; Nn_v1, the data's release of upd, runs through
* the slew footer Nn_va..Nn_vd (30, +15, +30, +200 fins at codes 0..3): at the slow codes the pull-up
* releases later, by about as much as the starved pull-down releases later on the other edge, so the
* pad's rise and fall delays move together (pd_on's release, Nn_v2, is not starved)
Np_u1 up_b din vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Np_u2 up_b ten vdd vdd pmos_lvt nfin=24 adej={0.5*24*ja} pdej={0.5*24*jp} asej={24*ja} psej={24*jp}
Nn_u1 up_b din xu vss nmos_lvt nfin=48 adej={48*ja} pdej={48*jp} asej={0.5*48*ja} psej={0.5*48*jp}
Nn_u2 xu ten vss vss nmos_lvt nfin=48 adej={0.5*48*ja} pdej={0.5*48*jp} asej={48*ja} psej={48*jp}
Np_v1 xv up_b vdd vdd pmos_lvt nfin=120 adej={0.5*120*ja} pdej={0.5*120*jp} asej={120*ja} psej={120*jp}
Np_v2 upd pd_on xv vdd pmos_lvt nfin=120 adej={120*ja} pdej={120*jp} asej={0.5*120*ja} psej={0.5*120*jp}
Nn_v1 upd up_b xvs vss nmos_lvt nfin=60 adej={0.5*60*ja} pdej={0.5*60*jp} asej={0.5*60*ja} psej={0.5*60*jp}
Nn_va xvs vdd vss vss nmos_lvt nfin=30 adej={0.5*30*ja} pdej={0.5*30*jp} asej={30*ja} psej={30*jp}
Nn_vb xvs t1 vss vss nmos_lvt nfin=15 adej={0.5*15*ja} pdej={0.5*15*jp} asej={15*ja} psej={15*jp}
Nn_vc xvs t2 vss vss nmos_lvt nfin=30 adej={0.5*30*ja} pdej={0.5*30*jp} asej={30*ja} psej={30*jp}
Nn_vd xvs t3 vss vss nmos_lvt nfin=200 adej={0.5*200*ja} pdej={0.5*200*jp} asej={200*ja} psej={200*jp}
Nn_v2 upd pd_on vss vss nmos_lvt nfin=40 adej={0.5*40*ja} pdej={0.5*40*jp} asej={40*ja} psej={40*jp}
* pull-down phase: dnd = NOR(din_d, ten_b, pu_on) = NOT din AND tx_en AND no pull-up on
* din_d: din through the lock's own gate types, so that the pad's rise (din_d -> dnd) tracks its
* fall (din -> up_b -> upd -> gp_b -> pu_on -> dnd): NAND2 (as up_b), INV (as upd), a pull-up leg's
* pre-driver (xdd, its AOI22 and switch as the dummy xsu's) and a high-threshold inverter (as pu_on)
Np_e1 dd1 din vdd vdd pmos_lvt nfin=6 adej={0.5*6*ja} pdej={0.5*6*jp} asej={6*ja} psej={6*jp}
Np_e2 dd1 ten vdd vdd pmos_lvt nfin=6 adej={0.5*6*ja} pdej={0.5*6*jp} asej={6*ja} psej={6*jp}
Nn_e1 dd1 din xe vss nmos_lvt nfin=12 adej={12*ja} pdej={12*jp} asej={0.5*12*ja} psej={0.5*12*jp}
Nn_e2 xe ten vss vss nmos_lvt nfin=12 adej={0.5*12*ja} pdej={0.5*12*jp} asej={12*ja} psej={12*jp}
Np_e3 dd2 dd1 vdd vdd pmos_lvt nfin=24 adej={24*ja} pdej={24*jp} asej={24*ja} psej={24*jp}
Nn_e3 dd2 dd1 vss vss nmos_lvt nfin=12 adej={12*ja} pdej={12*jp} asej={12*ja} psej={12*jp}
xdd dd2 vdd vss vss vddq dd3 vddq vdd vss tx_leg_pu w=4
Np_e4 din_d dd3 vdd vdd pmos_lvt nfin=7 adej={7*ja} pdej={7*jp} asej={7*ja} psej={7*jp}
Nn_e4 din_d dd3 vss vss nmos_lvt nfin=12 adej={12*ja} pdej={12*jp} asej={12*ja} psej={12*jp}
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
xpd0 dnd pd0 t1 t2 t3 tb1 tb2 tb3 pad on0 vdd vss tx_leg_pd w=1
xpd1 dnd pd1 t1 t2 t3 tb1 tb2 tb3 pad on1 vdd vss tx_leg_pd w=2
xpd2 dnd pd2 t1 t2 t3 tb1 tb2 tb3 pad on2 vdd vss tx_leg_pd w=4
xpd3 dnd pd3 t1 t2 t3 tb1 tb2 tb3 pad on3 vdd vss tx_leg_pd w=8
xpd4 dnd pd4 t1 t2 t3 tb1 tb2 tb3 pad on4 vdd vss tx_leg_pd w=16
xpd5 dnd pd5 t1 t2 t3 tb1 tb2 tb3 pad on5 vdd vss tx_leg_pd w=32
* the lock's senses: dummy legs, always enabled, whose gates switch at every code
*   xsu (pull-up leg, w = 8; pu = tpu = 1, its pad on vddq): gpbs falls with upd or tsel as every
*   enabled pull-up leg's gp_b does; pu_on = NOT gpbs through a high-threshold inverter (24 / 12 fins):
*   pu_on falls only once gpbs is well above vddq - |Vtp|, the switch pmos off
*   xsd (pull-down leg, w = 16; pd = 1, its pad on vss): its switch nmos's own gate is pd_on, which feeds
*   the trunk NOR2 (upd) and tsel's NOR2 directly; their 174 fins of input load the dummy's gate
*   about 1.6 times as much as a 16X leg's own, so the dummy releases later than the legs it stands for
xsu upd vdd tsel vdd vddq gpbs vddq vdd vss tx_leg_pu w=8
xsd dnd vdd t1 t2 t3 tb1 tb2 tb3 vss pd_on vdd vss tx_leg_pd w=16
Np_k1 pu_on gpbs vdd vdd pmos_lvt nfin=24 adej={24*ja} pdej={24*jp} asej={24*ja} psej={24*jp}
Nn_k1 pu_on gpbs vss vss nmos_lvt nfin=12 adej={12*ja} pdej={12*jp} asej={12*ja} psej={12*jp}
* slew decoder (static): code s = 2 sr1 + sr0 as a thermometer, t1 = (s >= 1) = sr0 OR sr1,
* t2 = (s >= 2) = sr1, t3 = (s = 3) = sr0 AND sr1, and tb1..tb3 their complements; each drives the
* seven pull-down legs' slew gates and the trunk footer (two-fin gates: the nets are static)
Np_r1 xr sr0 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_r2 tb1 sr1 xr vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nn_r1 tb1 sr0 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_r2 tb1 sr1 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_r3 t1 tb1 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_r3 t1 tb1 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_r4 tb2 sr1 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_r4 tb2 sr1 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_r5 t2 tb2 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_r5 t2 tb2 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Np_r6 tb3 sr0 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_r7 tb3 sr1 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nn_r6 tb3 sr0 xr2 vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nn_r7 xr2 sr1 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Np_r8 t3 tb3 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nn_r8 t3 tb3 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
C19 xvs 0 {cwire}
C20 xr 0 {cwire}
C21 xr2 0 {cwire}
C22 gpbs 0 {cwire}
C23 t1 0 {ntrunk*cwire}
C24 t2 0 {ntrunk*cwire}
C25 t3 0 {ntrunk*cwire}
C26 tb1 0 {ntrunk*cwire}
C27 tb2 0 {ntrunk*cwire}
C28 tb3 0 {ntrunk*cwire}
C29 sr0 0 {cwire}
C30 sr1 0 {cwire}
* wire load on every net made here
C1 ten_b 0 {cwire}
C2 ten 0 {cwire}
C3 up_b 0 {cwire}
C4 xu 0 {cwire}
C10 xv 0 {cwire}
C6 xd 0 {cwire}
C8 xs 0 {cwire}
C11 xd2 0 {cwire}
C15 dd1 0 {cwire}
C14 dd2 0 {cwire}
C31 dd3 0 {cwire}
C32 xe 0 {cwire}
C16 din_d 0 {cwire}
* the trunks: upd, dnd and tsel run along all 63 units of legs and the dummies, and the lock's senses run
* back from the dummies at the trunks' far end: each trunk carries ntrunk local nets' worth of wire, a
* sense half that; the slew decoder's six outputs run along the pull-down legs as the trunks do
C5 upd 0 {ntrunk*cwire}
C7 dnd 0 {ntrunk*cwire}
C9 tsel 0 {ntrunk*cwire}
C17 pu_on 0 {0.5*ntrunk*cwire}
C18 pd_on 0 {0.5*ntrunk*cwire}
.ends tx_driver
