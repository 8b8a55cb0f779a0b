* tx_driver: voltage-mode pseudo-open-drain (POD) DQ driver with its code mux, break-before-make
* pre-drivers and six plus six binary-weighted resistive legs; the pull-ups double as the receive
* termination to VDDQ. It takes dout of tx_mux4 and drives the pad of the slice.
*
* Topology:
*   din, tx_en -> NAND2 pair -> a_up = NOT(din AND tx_en), a_dn = NOT(NOT din AND tx_en)
*   break-before-make lock (cross-coupled NOR2 through the leg buffers and a delay):
*       upg = NOR(a_up, dnfb) -> 2 inverters -> upd  (pull-up phase, to the six pull-up legs)
*       dng = NOR(a_dn, upfb) -> 2 inverters -> dnd  (pull-down phase, to the six pull-down legs)
*       upfb, dnfb: upd, dnd through four inverters loaded by 12-fin gate capacitors
*     a phase rises only after the other phase, buffered as the legs see it and delayed by about a leg
*     pre-driver, has fallen, so one block's legs turn on only after the other's have turned off.
*   tx_en -> 3 inverters -> txen_b (termination select of the pull-up legs); ten (buffered tx_en).
*   xpu0..xpu5: tx_leg_pu, w = 1..32: on when (upd AND pu_k) OR (txen_b AND tpu_k)
*   xpd0..xpd5: tx_leg_pd, w = 1..32: on when dnd AND pd_k
*   Each leg: a transmission-gate switch at its rail, in series with R = 1 kohm / w, to the pad.
*
* Ports:
*   din          in   vdd, 8 Gb/s   serial data from tx_mux4 (1 drives the pad to VDDQ)
*   tx_en        in   vdd, static   1 drives the pad; 0 terminates it with the tpu legs, pull-downs off
*   pu0..pu5     in   vdd, static   pull-up drive code, binary, pu0 = 1X leg
*   pd0..pd5     in   vdd, static   pull-down drive code
*   tpu0..tpu5   in   vdd, static   termination code (pull-up legs while tx_en = 0)
*   pad          io   vddq          the DQ pad
*   vddq         supply             leg supply (I/O)
*   vdd          supply             pre-driver and logic supply
*   vss          supply             ground
*
* Operating point: 1X leg about 1.4 kohm at pad = VDDQ/2 (tt), so code c gives about 1.4 kohm / c.
* Codes nearest 40 ohm at VDDQ/2, measured by the driver bench on the schematic (all 63 codes swept):
*   corner | pu (ohm)   | pd (ohm)   | tpu (ohm)
*   tt     | 35 (39.8)  | 36 (39.4)  | 35 (39.8)
*   ss     | 45 (40.2)  | 45 (39.7)  | 45 (40.2)
*   ff     | 27 (40.3)  | 28 (40.4)  | 27 (40.3)
* (ss: rspread 1.2, slow devices, 0.665 V, 100 C; ff: rspread 0.8, 0.735 V, 0 C.) The logic draws no
* static current; the legs carry the pad's current.
* Break-before-make: in the driver bench's 8 Gb/s transient the strongest pull-up and pull-down gate
* drives overlap by at most 25 mV (tt), 27 mV (ss), 23 mV (ff), far under a threshold voltage. din to
* pad: 52 ps rising, 95 ps falling (tt); the lock delay lengthens the falling edge's path.
*
* Sizing (leg devices are in tx_leg_pu and tx_leg_pd):
*   device             | nfin, m | role                     | why this size
*   Nn_db, Np_db       | 2, 1    | din inverter             | din sees about 8 fins: light load on the mux
*   Nn_au*, Np_au*     | 2, 1    | NAND2 din AND ten        | small: drives one NOR input
*   Nn_ad*, Np_ad*     | 2, 1    | NAND2 din_b AND ten      | as above
*   Nn_ug*, Np_ug*     | 2 / 4, 1 | NOR2 to upg (n / p)     | pmos pair in series, twice as wide
*   Nn_u1, Np_u1       | 4, 1    | upg buffer, stage 1      | fan-out about 3
*   Nn_u2, Np_u2       | 16, 1   | upg buffer, stage 2      | drives six AOI22 inputs (about 70 fins) and the lock
*   Nn_d1.. Np_d2      | as upg  | dng buffer               | drives six NAND2 inputs (about 100 fins) and the lock
*   Nn_uf*, Np_uf*, .. | 2, 1    | lock delay inverters     | slow on purpose: each drives a 12-fin gate load
*   Nc_uf*, Nc_df*     | 12, 1   | lock delay load (MOS cap) | sets the lock delay near a leg pre-driver's (fan-out 6)
*   Nn_t1.. Np_t3      | 2,4,12  | tx_en buffers            | txen_b drives six AOI22 inputs; ten drives two NANDs
*   leg pre-driver s   | 1,1,1,2,4,8 | per leg, w = 1..32   | fan-out about 5 to 6 into the switch gates
*
* Wire load: C... net 0 {cwire} on every net made here; the legs load their own nets.
* Cells: the legs are the leaf cells tx_leg_pu and tx_leg_pd (their own files); a deck includes this file.
* Known limits: pre-layout; no slew-rate control; legs are binary, so a code step near 40 ohm is about
* 3 %; the switch makes the leg resistance rise with the voltage across it (pull-down at its tt code:
* 38.6 ohm at 0.2 VDDQ, 41.1 ohm at 0.8 VDDQ). tpu equals pu at every corner measured, since the same legs
* and switches serve both.
* Benches: bench/blocks/tx_driver.sp (impedance at VDDQ/2, code search, edges), bench/term.sp.

.subckt tx_driver din tx_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 pad vddq vdd vss

* tx_en buffers: ten = tx_en (to the data gates), txen_b = NOT tx_en (termination select)
Np_t1 t1 tx_en vdd vdd pmos_lvt nfin=2
Nn_t1 t1 tx_en vss vss nmos_lvt nfin=2
Np_t2 ten t1 vdd vdd pmos_lvt nfin=4
Nn_t2 ten t1 vss vss nmos_lvt nfin=4
Np_t3 txen_b ten vdd vdd pmos_lvt nfin=12
Nn_t3 txen_b ten vss vss nmos_lvt nfin=12

* data: din_b, then a_up = NAND(din, ten), a_dn = NAND(din_b, ten)
Np_db din_b din vdd vdd pmos_lvt nfin=2
Nn_db din_b din vss vss nmos_lvt nfin=2
Np_au1 a_up din vdd vdd pmos_lvt nfin=2
Np_au2 a_up ten vdd vdd pmos_lvt nfin=2
Nn_au1 a_up din xau vss nmos_lvt nfin=2
Nn_au2 xau ten vss vss nmos_lvt nfin=2
Np_ad1 a_dn din_b vdd vdd pmos_lvt nfin=2
Np_ad2 a_dn ten vdd vdd pmos_lvt nfin=2
Nn_ad1 a_dn din_b xad vss nmos_lvt nfin=2
Nn_ad2 xad ten vss vss nmos_lvt nfin=2

* break-before-make lock: upg = NOR(a_up, dnd), dng = NOR(a_dn, upd)
Np_ug1 xug a_up vdd vdd pmos_lvt nfin=4
Np_ug2 upg dnfb xug vdd pmos_lvt nfin=4
Nn_ug1 upg a_up vss vss nmos_lvt nfin=2
Nn_ug2 upg dnfb vss vss nmos_lvt nfin=2
Np_dg1 xdg a_dn vdd vdd pmos_lvt nfin=4
Np_dg2 dng upfb xdg vdd pmos_lvt nfin=4
Nn_dg1 dng a_dn vss vss nmos_lvt nfin=2
Nn_dg2 dng upfb vss vss nmos_lvt nfin=2

* phase buffers to the legs
Np_u1 upg_b upg vdd vdd pmos_lvt nfin=4
Nn_u1 upg_b upg vss vss nmos_lvt nfin=4
Np_u2 upd upg_b vdd vdd pmos_lvt nfin=16
Nn_u2 upd upg_b vss vss nmos_lvt nfin=16
Np_d1 dng_b dng vdd vdd pmos_lvt nfin=4
Nn_d1 dng_b dng vss vss nmos_lvt nfin=4
Np_d2 dnd dng_b vdd vdd pmos_lvt nfin=16
Nn_d2 dnd dng_b vss vss nmos_lvt nfin=16

* lock delay: each phase reaches the other side's NOR through four inverters loaded by gate capacitors
* (about the delay of a leg's pre-driver plus margin), so one block's switches are off before the other
* block's pre-drivers start
Np_uf1 uf1 upd vdd vdd pmos_lvt nfin=2
Nn_uf1 uf1 upd vss vss nmos_lvt nfin=2
Nc_uf1 vss uf1 vss vss nmos_lvt nfin=12
Np_uf2 uf2 uf1 vdd vdd pmos_lvt nfin=2
Nn_uf2 uf2 uf1 vss vss nmos_lvt nfin=2
Nc_uf2 vss uf2 vss vss nmos_lvt nfin=12
Np_uf3 uf3 uf2 vdd vdd pmos_lvt nfin=2
Nn_uf3 uf3 uf2 vss vss nmos_lvt nfin=2
Nc_uf3 vss uf3 vss vss nmos_lvt nfin=12
Np_uf4 upfb uf3 vdd vdd pmos_lvt nfin=2
Nn_uf4 upfb uf3 vss vss nmos_lvt nfin=2
Np_df1 df1 dnd vdd vdd pmos_lvt nfin=2
Nn_df1 df1 dnd vss vss nmos_lvt nfin=2
Nc_df1 vss df1 vss vss nmos_lvt nfin=12
Np_df2 df2 df1 vdd vdd pmos_lvt nfin=2
Nn_df2 df2 df1 vss vss nmos_lvt nfin=2
Nc_df2 vss df2 vss vss nmos_lvt nfin=12
Np_df3 df3 df2 vdd vdd pmos_lvt nfin=2
Nn_df3 df3 df2 vss vss nmos_lvt nfin=2
Nc_df3 vss df3 vss vss nmos_lvt nfin=12
Np_df4 dnfb df3 vdd vdd pmos_lvt nfin=2
Nn_df4 dnfb df3 vss vss nmos_lvt nfin=2

* pull-up legs (drive and termination)
xpu0 upd pu0 txen_b tpu0 pad vddq vdd vss tx_leg_pu w=1 s=1
xpu1 upd pu1 txen_b tpu1 pad vddq vdd vss tx_leg_pu w=2 s=1
xpu2 upd pu2 txen_b tpu2 pad vddq vdd vss tx_leg_pu w=4 s=1
xpu3 upd pu3 txen_b tpu3 pad vddq vdd vss tx_leg_pu w=8 s=2
xpu4 upd pu4 txen_b tpu4 pad vddq vdd vss tx_leg_pu w=16 s=4
xpu5 upd pu5 txen_b tpu5 pad vddq vdd vss tx_leg_pu w=32 s=8

* pull-down legs
xpd0 dnd pd0 pad vdd vss tx_leg_pd w=1 s=1
xpd1 dnd pd1 pad vdd vss tx_leg_pd w=2 s=1
xpd2 dnd pd2 pad vdd vss tx_leg_pd w=4 s=1
xpd3 dnd pd3 pad vdd vss tx_leg_pd w=8 s=2
xpd4 dnd pd4 pad vdd vss tx_leg_pd w=16 s=4
xpd5 dnd pd5 pad vdd vss tx_leg_pd w=32 s=8

* wire load on every net made here
C1 t1 0 {cwire}
C2 ten 0 {cwire}
C3 txen_b 0 {cwire}
C4 din_b 0 {cwire}
C5 a_up 0 {cwire}
C6 a_dn 0 {cwire}
C7 xau 0 {cwire}
C8 xad 0 {cwire}
C9 xug 0 {cwire}
C10 xdg 0 {cwire}
C11 upg 0 {cwire}
C12 dng 0 {cwire}
C13 upg_b 0 {cwire}
C14 dng_b 0 {cwire}
C15 upd 0 {cwire}
C16 dnd 0 {cwire}
C17 uf1 0 {cwire}
C18 uf2 0 {cwire}
C19 uf3 0 {cwire}
C20 upfb 0 {cwire}
C21 df1 0 {cwire}
C22 df2 0 {cwire}
C23 df3 0 {cwire}
C24 dnfb 0 {cwire}
.ends tx_driver
