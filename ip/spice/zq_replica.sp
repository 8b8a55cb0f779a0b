* zq_replica: the driver's pull-up and pull-down legs at one sixth of its conductance, for ZQ
* calibration against the 240 ohm resistor on the ZQ pin (sits beside tx_driver in the slice; the code
* that makes a replica 240 ohm makes the driver 40 ohm), and a half-weight leg on each compared node
* that moves the comparator's flip by half a code, so that calibration lands on the nearest code.
*
* Topology:
*   pu0..pu5, pd0..pd5 -> vddq inverters -> pu_b0..pu_b5, pd_b0..pd_b5 (the pmos gates)
*   half and each side's code -> static vddq gates -> hpu = half AND (pu code not 0), hpd = half AND
*   (pd code not 0), and their complements hpu_b, hpd_b (two NOR3, a NAND2, a NAND2 and an inverter
*   a side): a half leg is off while its side's code is all-off, so the level checks of the state
*   machine (the ZQ pin at ground with the pull-up all-off, zqmid at VDDQ with the pull-down
*   all-off) see no half leg whatever R_zq is (the pull-up half leg alone against a ZQ resistor of
*   its own 15.8 kohm would hold the pin at VDDQ/2)
*   pull-up replica A (on the ZQ pin), leg k, w = 2^k:
*     vddq --[ TG: pmos nfin 4w (gate pu_b_k) || nmos nfin 1w (gate pu_k) ]-- sa_k --[ 6000/w ohm ]-- zq
*   pull-up replica B (over the pull-down replica), the same legs on the same code:
*     vddq --[ TG: pmos 4w || nmos 1w ]-- sb_k --[ 6000/w ohm ]-- zqmid
*   pull-down replica, leg k:
*     vss --[ TG: nmos nfin 3w (gate pd_k) || pmos nfin 1w (gate pd_b_k) ]-- sd_k --[ 6000/w ohm ]-- zqmid
*   half-weight legs, on while hpu / hpd = 1, each the 1X leg's own switch twice in series and twice
*   its resistor, so half its conductance:
*     pull-up, on the ZQ pin:  vddq --[ TG 4 || 1 ]-- mha --[ TG 4 || 1 ]-- sha --[ 12000 ohm ]-- zq
*     pull-down, on zqmid:     vss  --[ TG 3 || 1 ]-- mhd --[ TG 3 || 1 ]-- shd --[ 12000 ohm ]-- zqmid
*   Each leg is tx_driver's leg (tx_leg_pu: pmos 24w, nmos 6w, 1000/w ohm; tx_leg_pd: nmos 18w,
*   pmos 6w, 1000/w ohm) with every fin count divided by six and the resistor multiplied by six, with
*   the switch at the rail and the resistor at the pin as there: at the same pin voltage every node
*   of a replica leg sits at the voltage of the driver's, and its current is one sixth.
*
* Why the half-weight legs: the comparator tells only on which side of R_zq (pull-up pass) or of
* the pull-up (pull-down pass) a code lies, so without them the state machine finds the weakest code
* on the strong side of the trip point, up to one code (one LSB) strong. With half an LSB of
* conductance G_h added to the compared node, the pull-up pass flips at the first code with
* G(c) + G_h > 1 / R_zq, that is G(c) > 1 / R_zq - G_1 / 2 (G_1 the 1X leg), and that code is the one
* nearest to 1 / R_zq; likewise the pull-down pass against the pull-up at its code. The driver has no
* half leg, and replica B none either, so the pull-down pass compares the pull-down with the pull-up
* code as the driver will use it. A reference moved by half a step instead would be a fixed voltage,
* while the node's step of one code runs from 3.9 mV (ss) to 7.2 mV (ff); the half leg's conductance
* follows the 1X leg's over the corners. The half legs' own resistance is measured at every corner
* (zq bench, half_weight_pu / half_weight_pd: the 1X leg's resistance over the half leg's).
*
* Ports:
*   pu0..pu5  in   vdd, static    pull-up code, binary, pu0 = the 1X leg (1 = leg on); both pull-up replicas
*   pd0..pd5  in   vdd, static    pull-down code
*   half      in   vdd, static    1 = each half-weight leg on while its side's code is not 0 (while
*                                 calibration runs: the state machine's cmp_en_o), 0 = both off
*   zq        io   vddq, analog   the ZQ pin: pull-up replica A and its half leg; 240 ohm to vss outside (bench)
*   zqmid     out  vddq, analog   pull-up replica B over the pull-down replica and its half leg
*   vddq      supply              legs and code inverters (vdd = vddq in this slice, so the code levels
*                                 from the vdd logic drive these gates fully)
*   vss       supply              ground
*
* Operating point: no static current but the legs' own: at zq = VDDQ/2 near the calibrated code a
* replica carries VDDQ/2 / 240 ohm, 1.46 mA at tt; two replicas and the ZQ resistor draw about 2.9 mA
* from vddq while calibration runs, the half legs about 22 uA each (the codes and half can be set to 0
* afterwards: no current then; the enable gates are static CMOS).
* Replica against driver near VDDQ/2, schematic, at the codes the ZQ state machine found on the model
* (zq bench: `signoff sim signoff/dataslice.toml zq --corner C`, records in
* build/signoff/dataslice.sim.zq/spec/zq/C/zq.json; tx_leg_pu's switch 24w / 6w, tx_leg_pd's 18w / 6w;
* the replica's resistance is its code's legs alone, without the half leg):
*   corner | pu code | replica R_pu | driver pu  | ratio  | pd code | replica R_pd | driver pd  | ratio
*   tt     | 33      | 240.55 ohm   | 40.094 ohm | 5.9997 | 33      | 239.61 ohm   | 39.936 ohm | 5.9998
*   ss     | 42      | 242.40 ohm   | 40.409 ohm | 5.9986 | 41      | 240.33 ohm   | 40.056 ohm | 5.9998
*   ff     | 26      | 239.41 ohm   | 39.902 ohm | 5.9999 | 26      | 242.50 ohm   | 40.417 ohm | 5.9999
* (runs of the zq bench at commit f9b2a10, codes from the ZQ state machine on the model, impedances and
* replica resistances on transistors; run again at commit fd62d5a, every device with its junction
* geometry, at tt, ss and ff: the same codes and the same figures to the digits shown, as the
* calibration is a DC measure). Every code is the model's nearest (best_pu_code, best_pd_code:
* |R_pu - 240 ohm| least, |R_pd - R_pu| least). Without the half legs (commit 4705b6e, the same bench)
* the codes were the strong side of each flip: 33 / 34 at tt (pull-down 38.761 ohm), 43 / 42 at ss
* (39.466 / 39.102 ohm), 26 / 27 at ff (39.902 / 38.920 ohm).
* Half weights (the half leg's conductance over the 1X leg's, same runs): pull-up 0.5015 (tt),
* 0.4948 (ss), 0.5015 (ff); pull-down 0.5035, 0.5091, 0.5031: within 2 % of half, 1 % of an LSB.
* One code near these steps the ZQ pin by 5.4 mV (tt), 3.9 mV (ss), 7.2 mV (ff).
*
* Sizing (w = 2^k, k = 0..5):
*   device        | nfin, m | role                      | why this size
*   Nua_p, Nub_p  | 4w, 1   | pull-up switch pmos       | tx_leg_pu's 24w / 6: the same drain-source voltage at 1/6 current
*   Nua_n, Nub_n  | 1w, 1   | pull-up switch nmos       | tx_leg_pu's 6w / 6
*   Rua, Rub      | 6000/w  | pull-up leg resistor      | tx_leg_pu's 1000/w x 6
*   Nd_n          | 3w, 1   | pull-down switch nmos     | tx_leg_pd's 18w / 6
*   Nd_p          | 1w, 1   | pull-down switch pmos     | tx_leg_pd's 6w / 6
*   Rd            | 6000/w  | pull-down leg resistor    | tx_leg_pd's 1000/w x 6
*   Nha1/Nha2 p,n | 4 / 1   | pull-up half leg switches | the 1X pull-up leg's TG, two in series: half its conductance
*                 |         |                           | from devices of the 1X leg's own size (no fin count halves
*                 |         |                           | 1 or 3 fins); the upper TG sees its source 40 mV off the rail,
*                 |         |                           | so the pair is not exactly half (the half weights above)
*   Rha           | 12000   | pull-up half leg resistor | the 1X leg's 6000 x 2
*   Nhd1/Nhd2 n,p | 3 / 1   | pull-down half leg switches | the 1X pull-down leg's TG, two in series
*   Rhd           | 12000   | pull-down half leg resistor | the 1X leg's 6000 x 2
*   Niu/Nid (n,p) | 2s, 1   | code inverters (vddq)     | s = 1 up to 8X, 2 at 16X, 4 at 32X: static codes, each drives
*                 |         |                           | the pmos gates of its legs (up to 2 x 128 fins) well within a cycle
*   half enables  | 2, 1    | NOR3, NAND2, NAND2, INV   | static gates at vddq: each drives at most 8 fins of a
*                 |         | a side (vddq)             | half leg's switch, settling far within a 2 ns cycle
* The pull-down leg's pmos has its bulk on vddq (tx_leg_pd puts it on vdd, the same rail here); a FinFET's
* bulk terminal barely acts on it.
*
* Wire load: C... net 0 {cwire} on every net made here (the complements, every switch node, the
* half legs' middle nodes and every node of their enable gates). Every leg resistor, the half legs' too, carries {rspread}, as the driver's
* do, so that the ratio of six and the half weight hold at every corner. Junctions: as the
* driver's legs (below), by the same rule, so that each replica leg stays the driver's leg at one sixth
* (a sixth of the fins, a sixth of the junction).
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Mismatch: none is drawn on this block in any bench. The zq bench runs every device at its nominal
* threshold (the kit has no mismatch models, and the zq bench gives no device a delvtrand), so the
* ratio of six above is that of nominal devices; a die's replica-to-driver ratio under threshold
* mismatch is not measured. The logic's ZQ benches (bench/logic/tb_zq.py) draw comparator hysteresis
* and noise on the ZQ model, not on these transistors.
* Known limits: pre-layout; replica and driver match by construction and by the device model's scaling
* with nfin, not by a drawn layout (no mismatch models on this kit); the replica sits at a DC pin, so
* its edges are not characterised. The pull-up pass loads zq with the comparator's gate only. The
* half leg moves the flip by half an LSB of conductance, so the code found is the nearest in
* conductance; the nearest in resistance differs from it only where 1 / R_zq lies within 1 % of an
* LSB of the middle between two codes; the comparator's offset (up to 0.03 of a code's step, ff) and
* the half weights' error (up to 1 % of an LSB) move the flip by as much again. Over R_zq = 200 to
* 280 ohm in 0.5 ohm steps (161 values) on the models of those runs the pull-up pass's flip is off
* the nearest code by one at 5 values at tt, 3 at ss and 5 at ff, and the pull-down pass's at 0, 9
* (R_zq 214.5 to 218.5 ohm: pull-up code 47, 216.62 ohm, lies 0.04 ohm off the middle of pull-down
* codes 45 and 46 in resistance, and on the other side of their middle in conductance) and 0
* (a check in Python on those models' tables, not kept as a test). The comparator's mismatch is not simulated (its header).
* Bench: bench/zq.py (meas/zq_char.py: each replica's resistance at every code with its pin at VDDQ/2,
* and each half leg's from two static instances at code 1 with half on and off).

.subckt zq_replica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 half zq zqmid vddq vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9

* code complements: vddq-level inverters
Niu0_p pu_b0 pu0 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu0_n pu_b0 pu0 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu1_p pu_b1 pu1 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu1_n pu_b1 pu1 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu2_p pu_b2 pu2 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu2_n pu_b2 pu2 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu3_p pu_b3 pu3 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu3_n pu_b3 pu3 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Niu4_p pu_b4 pu4 vddq vddq pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Niu4_n pu_b4 pu4 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Niu5_p pu_b5 pu5 vddq vddq pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Niu5_n pu_b5 pu5 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nid0_p pd_b0 pd0 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid0_n pd_b0 pd0 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid1_p pd_b1 pd1 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid1_n pd_b1 pd1 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid2_p pd_b2 pd2 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid2_n pd_b2 pd2 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid3_p pd_b3 pd3 vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid3_n pd_b3 pd3 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nid4_p pd_b4 pd4 vddq vddq pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nid4_n pd_b4 pd4 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nid5_p pd_b5 pd5 vddq vddq pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nid5_n pd_b5 pd5 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
* pu half leg's enable: hpu = half AND (pu0..pu5 not all 0), hpu_b its complement
Nnpua1_p npua_1 pu0 vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nnpua2_p npua_2 pu1 npua_1 vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpua3_p zpua_b pu2 npua_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpua1_n zpua_b pu0 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpua2_n zpua_b pu1 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpua3_n zpua_b pu2 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpub1_p npub_1 pu3 vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nnpub2_p npub_2 pu4 npub_1 vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpub3_p zpub_b pu5 npub_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpub1_n zpub_b pu3 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpub2_n zpub_b pu4 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpub3_n zpub_b pu5 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Napu_pa any_pu zpua_b vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Napu_pb any_pu zpub_b vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Napu_na any_pu zpua_b apu_m vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Napu_nb apu_m zpub_b vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nhpu_pa hpu_b half vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nhpu_pb hpu_b any_pu vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nhpu_na hpu_b half hpu_m vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nhpu_nb hpu_m any_pu vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nipu_p hpu hpu_b vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nipu_n hpu hpu_b vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* pd half leg's enable: hpd = half AND (pd0..pd5 not all 0), hpd_b its complement
Nnpda1_p npda_1 pd0 vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nnpda2_p npda_2 pd1 npda_1 vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpda3_p zpda_b pd2 npda_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpda1_n zpda_b pd0 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpda2_n zpda_b pd1 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpda3_n zpda_b pd2 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpdb1_p npdb_1 pd3 vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nnpdb2_p npdb_2 pd4 npdb_1 vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpdb3_p zpdb_b pd5 npdb_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nnpdb1_n zpdb_b pd3 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpdb2_n zpdb_b pd4 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nnpdb3_n zpdb_b pd5 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Napd_pa any_pd zpda_b vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Napd_pb any_pd zpdb_b vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Napd_na any_pd zpda_b apd_m vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Napd_nb apd_m zpdb_b vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nhpd_pa hpd_b half vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nhpd_pb hpd_b any_pd vddq vddq pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nhpd_na hpd_b half hpd_m vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.5*2*ja} psej={0.5*2*jp}
Nhpd_nb hpd_m any_pd vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nipd_p hpd hpd_b vddq vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nipd_n hpd hpd_b vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}

* pull-up replica A on the ZQ pin
Nua0_p sa0 pu_b0 vddq vddq pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nua0_n sa0 pu0 vddq vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Rua0 sa0 zq {6000*rspread}
Nua1_p sa1 pu_b1 vddq vddq pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nua1_n sa1 pu1 vddq vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Rua1 sa1 zq {3000*rspread}
Nua2_p sa2 pu_b2 vddq vddq pmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Nua2_n sa2 pu2 vddq vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Rua2 sa2 zq {1500*rspread}
Nua3_p sa3 pu_b3 vddq vddq pmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={32*ja} psej={32*jp}
Nua3_n sa3 pu3 vddq vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Rua3 sa3 zq {750*rspread}
Nua4_p sa4 pu_b4 vddq vddq pmos_lvt nfin=64 adej={64*ja} pdej={64*jp} asej={64*ja} psej={64*jp}
Nua4_n sa4 pu4 vddq vss nmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Rua4 sa4 zq {375*rspread}
Nua5_p sa5 pu_b5 vddq vddq pmos_lvt nfin=128 adej={128*ja} pdej={128*jp} asej={128*ja} psej={128*jp}
Nua5_n sa5 pu5 vddq vss nmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={32*ja} psej={32*jp}
Rua5 sa5 zq {187.5*rspread}

* pull-up replica B over the pull-down replica
Nub0_p sb0 pu_b0 vddq vddq pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nub0_n sb0 pu0 vddq vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Rub0 sb0 zqmid {6000*rspread}
Nub1_p sb1 pu_b1 vddq vddq pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nub1_n sb1 pu1 vddq vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Rub1 sb1 zqmid {3000*rspread}
Nub2_p sb2 pu_b2 vddq vddq pmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Nub2_n sb2 pu2 vddq vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Rub2 sb2 zqmid {1500*rspread}
Nub3_p sb3 pu_b3 vddq vddq pmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={32*ja} psej={32*jp}
Nub3_n sb3 pu3 vddq vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Rub3 sb3 zqmid {750*rspread}
Nub4_p sb4 pu_b4 vddq vddq pmos_lvt nfin=64 adej={64*ja} pdej={64*jp} asej={64*ja} psej={64*jp}
Nub4_n sb4 pu4 vddq vss nmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Rub4 sb4 zqmid {375*rspread}
Nub5_p sb5 pu_b5 vddq vddq pmos_lvt nfin=128 adej={128*ja} pdej={128*jp} asej={128*ja} psej={128*jp}
Nub5_n sb5 pu5 vddq vss nmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={32*ja} psej={32*jp}
Rub5 sb5 zqmid {187.5*rspread}

* pull-down replica
Nd0_n sd0 pd0 vss vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={3*ja} psej={3*jp}
Nd0_p sd0 pd_b0 vss vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Rd0 sd0 zqmid {6000*rspread}
Nd1_n sd1 pd1 vss vss nmos_lvt nfin=6 adej={6*ja} pdej={6*jp} asej={6*ja} psej={6*jp}
Nd1_p sd1 pd_b1 vss vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Rd1 sd1 zqmid {3000*rspread}
Nd2_n sd2 pd2 vss vss nmos_lvt nfin=12 adej={12*ja} pdej={12*jp} asej={12*ja} psej={12*jp}
Nd2_p sd2 pd_b2 vss vddq pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Rd2 sd2 zqmid {1500*rspread}
Nd3_n sd3 pd3 vss vss nmos_lvt nfin=24 adej={24*ja} pdej={24*jp} asej={24*ja} psej={24*jp}
Nd3_p sd3 pd_b3 vss vddq pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Rd3 sd3 zqmid {750*rspread}
Nd4_n sd4 pd4 vss vss nmos_lvt nfin=48 adej={48*ja} pdej={48*jp} asej={48*ja} psej={48*jp}
Nd4_p sd4 pd_b4 vss vddq pmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Rd4 sd4 zqmid {375*rspread}
Nd5_n sd5 pd5 vss vss nmos_lvt nfin=96 adej={96*ja} pdej={96*jp} asej={96*ja} psej={96*jp}
Nd5_p sd5 pd_b5 vss vddq pmos_lvt nfin=32 adej={32*ja} pdej={32*jp} asej={32*ja} psej={32*jp}
Rd5 sd5 zqmid {187.5*rspread}

* half-weight pull-up leg on the ZQ pin: the 1X leg's TG twice in series, twice its resistor
Nha1_p mha hpu_b vddq vddq pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nha1_n mha hpu vddq vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nha2_p sha hpu_b mha vddq pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nha2_n sha hpu mha vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Rha sha zq {12000*rspread}

* half-weight pull-down leg on zqmid: the 1X leg's TG twice in series, twice its resistor
Nhd1_n mhd hpd vss vss nmos_lvt nfin=3 adej={0.5*3*ja} pdej={0.5*3*jp} asej={3*ja} psej={3*jp}
Nhd1_p mhd hpd_b vss vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nhd2_n shd hpd mhd vss nmos_lvt nfin=3 adej={3*ja} pdej={3*jp} asej={0.5*3*ja} psej={0.5*3*jp}
Nhd2_p shd hpd_b mhd vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Rhd shd zqmid {12000*rspread}

* wire load on every net made here
Cw_pub0 pu_b0 0 {cwire}
Cw_pub1 pu_b1 0 {cwire}
Cw_pub2 pu_b2 0 {cwire}
Cw_pub3 pu_b3 0 {cwire}
Cw_pub4 pu_b4 0 {cwire}
Cw_pub5 pu_b5 0 {cwire}
Cw_pdb0 pd_b0 0 {cwire}
Cw_pdb1 pd_b1 0 {cwire}
Cw_pdb2 pd_b2 0 {cwire}
Cw_pdb3 pd_b3 0 {cwire}
Cw_pdb4 pd_b4 0 {cwire}
Cw_pdb5 pd_b5 0 {cwire}
Cw_sa0 sa0 0 {cwire}
Cw_sa1 sa1 0 {cwire}
Cw_sa2 sa2 0 {cwire}
Cw_sa3 sa3 0 {cwire}
Cw_sa4 sa4 0 {cwire}
Cw_sa5 sa5 0 {cwire}
Cw_sb0 sb0 0 {cwire}
Cw_sb1 sb1 0 {cwire}
Cw_sb2 sb2 0 {cwire}
Cw_sb3 sb3 0 {cwire}
Cw_sb4 sb4 0 {cwire}
Cw_sb5 sb5 0 {cwire}
Cw_sd0 sd0 0 {cwire}
Cw_sd1 sd1 0 {cwire}
Cw_sd2 sd2 0 {cwire}
Cw_sd3 sd3 0 {cwire}
Cw_sd4 sd4 0 {cwire}
Cw_sd5 sd5 0 {cwire}
Cw_npua_1 npua_1 0 {cwire}
Cw_npua_2 npua_2 0 {cwire}
Cw_zpua_b zpua_b 0 {cwire}
Cw_npub_1 npub_1 0 {cwire}
Cw_npub_2 npub_2 0 {cwire}
Cw_zpub_b zpub_b 0 {cwire}
Cw_any_pu any_pu 0 {cwire}
Cw_apu_m apu_m 0 {cwire}
Cw_hpu_b hpu_b 0 {cwire}
Cw_hpu_m hpu_m 0 {cwire}
Cw_hpu hpu 0 {cwire}
Cw_npda_1 npda_1 0 {cwire}
Cw_npda_2 npda_2 0 {cwire}
Cw_zpda_b zpda_b 0 {cwire}
Cw_npdb_1 npdb_1 0 {cwire}
Cw_npdb_2 npdb_2 0 {cwire}
Cw_zpdb_b zpdb_b 0 {cwire}
Cw_any_pd any_pd 0 {cwire}
Cw_apd_m apd_m 0 {cwire}
Cw_hpd_b hpd_b 0 {cwire}
Cw_hpd_m hpd_m 0 {cwire}
Cw_hpd hpd 0 {cwire}
Cw_mha mha 0 {cwire}
Cw_sha sha 0 {cwire}
Cw_mhd mhd 0 {cwire}
Cw_shd shd 0 {cwire}
.ends zq_replica
