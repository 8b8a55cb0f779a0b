* zq_replica: the driver's pull-up and pull-down legs at one sixth of its conductance, for ZQ
* calibration against the 240 ohm resistor on the ZQ pin (sits beside tx_driver in the slice; the code
* that makes a replica 240 ohm makes the driver 40 ohm).
*
* Topology:
*   pu0..pu5 -> vddq inverters -> pu_b0..pu_b5 (the pmos gates); pd0..pd5 -> vddq inverters -> pd_b0..pd_b5
*   pull-up replica A (on the ZQ pin), leg k, w = 2^k:
*     vddq --[ TG: pmos nfin 4w (gate pu_b_k) || nmos nfin 1w (gate pu_k) ]-- sa_k --[ 6000/w ohm ]-- zq
*   pull-up replica B (over the pull-down replica), the same legs on the same code:
*     vddq --[ TG: pmos 4w || nmos 1w ]-- sb_k --[ 6000/w ohm ]-- zqmid
*   pull-down replica, leg k:
*     vss --[ TG: nmos nfin 3w (gate pd_k) || pmos nfin 1w (gate pd_b_k) ]-- sd_k --[ 6000/w ohm ]-- zqmid
*   Each leg is tx_driver's leg (tx_leg_pu: pmos 24w, nmos 6w, 1000/w ohm; tx_leg_pd: nmos 18w,
*   pmos 6w, 1000/w ohm) with every fin count divided by six and the resistor multiplied by six, with
*   the switch at the rail and the resistor at the pin as there: at the same pin voltage every node
*   of a replica leg sits at the voltage of the driver's, and its current is one sixth.
*
* Ports:
*   pu0..pu5  in   vdd, static    pull-up code, binary, pu0 = the 1X leg (1 = leg on); both pull-up replicas
*   pd0..pd5  in   vdd, static    pull-down code
*   zq        io   vddq, analog   the ZQ pin: pull-up replica A; 240 ohm to vss outside (bench)
*   zqmid     out  vddq, analog   pull-up replica B over the pull-down replica
*   vddq      supply              legs and code inverters (vdd = vddq in this slice, so the code levels
*                                 from the vdd logic drive these gates fully)
*   vss       supply              ground
*
* Operating point: no static current but the legs' own: at zq = VDDQ/2 near the calibrated code a
* replica carries VDDQ/2 / 240 ohm, 1.46 mA at tt; two replicas and the ZQ resistor draw about 2.9 mA
* from vddq while calibration runs (the codes can be set to 0 afterwards: no current then).
* Replica against driver near VDDQ/2, schematic, at the codes the ZQ state machine found on the model
* (zq bench: `signoff sim signoff/dataslice.toml zq --corner C`, records in
* build/signoff/dataslice.sim.zq/spec/zq/C/zq.json; tx_leg_pu's switch 24w / 6w, tx_leg_pd's 18w / 6w):
*   corner | pu code | replica R_pu | driver pu  | ratio  | pd code | replica R_pd | driver pd  | ratio
*   tt     | 33      | 240.55 ohm   | 40.094 ohm| 5.9997 | 34      | 232.56 ohm   | 38.761 ohm| 5.9998
*   ss     | 43      | 236.76 ohm   | 39.466 ohm| 5.9992 | 42      | 234.60 ohm   | 39.102 ohm| 5.9998
*   ff     | 26      | 239.41 ohm   | 39.902 ohm| 5.9999 | 27      | 233.51 ohm   | 38.920 ohm| 5.9999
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
*   Niu/Nid (n,p) | 2s, 1   | code inverters (vddq)     | s = 1 up to 8X, 2 at 16X, 4 at 32X: static codes, each drives
*                 |         |                           | the pmos gates of its legs (up to 2 x 128 fins) well within a cycle
* The pull-down leg's pmos has its bulk on vddq (tx_leg_pd puts it on vdd, the same rail here); a FinFET's
* bulk terminal barely acts on it.
*
* Wire load: C... net 0 {cwire} on every net made here (the complements and every switch node). The leg
* resistors carry {rspread}, as the driver's do, so that the ratio of six holds at every corner.
* Known limits: pre-layout; replica and driver match by construction and by the device model's scaling
* with nfin, not by a drawn layout (no mismatch models on this kit); the replica sits at a DC pin, so
* its edges are not characterised. The pull-up pass loads zq with the comparator's gate only.
* Bench: bench/zq.py (meas/zq_char.py: each replica's resistance at every code with its pin at VDDQ/2).

.subckt zq_replica pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 zq zqmid vddq vss

* code complements: vddq-level inverters
Niu0_p pu_b0 pu0 vddq vddq pmos_lvt nfin=2
Niu0_n pu_b0 pu0 vss vss nmos_lvt nfin=2
Niu1_p pu_b1 pu1 vddq vddq pmos_lvt nfin=2
Niu1_n pu_b1 pu1 vss vss nmos_lvt nfin=2
Niu2_p pu_b2 pu2 vddq vddq pmos_lvt nfin=2
Niu2_n pu_b2 pu2 vss vss nmos_lvt nfin=2
Niu3_p pu_b3 pu3 vddq vddq pmos_lvt nfin=2
Niu3_n pu_b3 pu3 vss vss nmos_lvt nfin=2
Niu4_p pu_b4 pu4 vddq vddq pmos_lvt nfin=4
Niu4_n pu_b4 pu4 vss vss nmos_lvt nfin=4
Niu5_p pu_b5 pu5 vddq vddq pmos_lvt nfin=8
Niu5_n pu_b5 pu5 vss vss nmos_lvt nfin=8
Nid0_p pd_b0 pd0 vddq vddq pmos_lvt nfin=2
Nid0_n pd_b0 pd0 vss vss nmos_lvt nfin=2
Nid1_p pd_b1 pd1 vddq vddq pmos_lvt nfin=2
Nid1_n pd_b1 pd1 vss vss nmos_lvt nfin=2
Nid2_p pd_b2 pd2 vddq vddq pmos_lvt nfin=2
Nid2_n pd_b2 pd2 vss vss nmos_lvt nfin=2
Nid3_p pd_b3 pd3 vddq vddq pmos_lvt nfin=2
Nid3_n pd_b3 pd3 vss vss nmos_lvt nfin=2
Nid4_p pd_b4 pd4 vddq vddq pmos_lvt nfin=4
Nid4_n pd_b4 pd4 vss vss nmos_lvt nfin=4
Nid5_p pd_b5 pd5 vddq vddq pmos_lvt nfin=8
Nid5_n pd_b5 pd5 vss vss nmos_lvt nfin=8

* pull-up replica A on the ZQ pin
Nua0_p sa0 pu_b0 vddq vddq pmos_lvt nfin=4
Nua0_n sa0 pu0 vddq vss nmos_lvt nfin=1
Rua0 sa0 zq {6000*rspread}
Nua1_p sa1 pu_b1 vddq vddq pmos_lvt nfin=8
Nua1_n sa1 pu1 vddq vss nmos_lvt nfin=2
Rua1 sa1 zq {3000*rspread}
Nua2_p sa2 pu_b2 vddq vddq pmos_lvt nfin=16
Nua2_n sa2 pu2 vddq vss nmos_lvt nfin=4
Rua2 sa2 zq {1500*rspread}
Nua3_p sa3 pu_b3 vddq vddq pmos_lvt nfin=32
Nua3_n sa3 pu3 vddq vss nmos_lvt nfin=8
Rua3 sa3 zq {750*rspread}
Nua4_p sa4 pu_b4 vddq vddq pmos_lvt nfin=64
Nua4_n sa4 pu4 vddq vss nmos_lvt nfin=16
Rua4 sa4 zq {375*rspread}
Nua5_p sa5 pu_b5 vddq vddq pmos_lvt nfin=128
Nua5_n sa5 pu5 vddq vss nmos_lvt nfin=32
Rua5 sa5 zq {187.5*rspread}

* pull-up replica B over the pull-down replica
Nub0_p sb0 pu_b0 vddq vddq pmos_lvt nfin=4
Nub0_n sb0 pu0 vddq vss nmos_lvt nfin=1
Rub0 sb0 zqmid {6000*rspread}
Nub1_p sb1 pu_b1 vddq vddq pmos_lvt nfin=8
Nub1_n sb1 pu1 vddq vss nmos_lvt nfin=2
Rub1 sb1 zqmid {3000*rspread}
Nub2_p sb2 pu_b2 vddq vddq pmos_lvt nfin=16
Nub2_n sb2 pu2 vddq vss nmos_lvt nfin=4
Rub2 sb2 zqmid {1500*rspread}
Nub3_p sb3 pu_b3 vddq vddq pmos_lvt nfin=32
Nub3_n sb3 pu3 vddq vss nmos_lvt nfin=8
Rub3 sb3 zqmid {750*rspread}
Nub4_p sb4 pu_b4 vddq vddq pmos_lvt nfin=64
Nub4_n sb4 pu4 vddq vss nmos_lvt nfin=16
Rub4 sb4 zqmid {375*rspread}
Nub5_p sb5 pu_b5 vddq vddq pmos_lvt nfin=128
Nub5_n sb5 pu5 vddq vss nmos_lvt nfin=32
Rub5 sb5 zqmid {187.5*rspread}

* pull-down replica
Nd0_n sd0 pd0 vss vss nmos_lvt nfin=3
Nd0_p sd0 pd_b0 vss vddq pmos_lvt nfin=1
Rd0 sd0 zqmid {6000*rspread}
Nd1_n sd1 pd1 vss vss nmos_lvt nfin=6
Nd1_p sd1 pd_b1 vss vddq pmos_lvt nfin=2
Rd1 sd1 zqmid {3000*rspread}
Nd2_n sd2 pd2 vss vss nmos_lvt nfin=12
Nd2_p sd2 pd_b2 vss vddq pmos_lvt nfin=4
Rd2 sd2 zqmid {1500*rspread}
Nd3_n sd3 pd3 vss vss nmos_lvt nfin=24
Nd3_p sd3 pd_b3 vss vddq pmos_lvt nfin=8
Rd3 sd3 zqmid {750*rspread}
Nd4_n sd4 pd4 vss vss nmos_lvt nfin=48
Nd4_p sd4 pd_b4 vss vddq pmos_lvt nfin=16
Rd4 sd4 zqmid {375*rspread}
Nd5_n sd5 pd5 vss vss nmos_lvt nfin=96
Nd5_p sd5 pd_b5 vss vddq pmos_lvt nfin=32
Rd5 sd5 zqmid {187.5*rspread}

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
.ends zq_replica
