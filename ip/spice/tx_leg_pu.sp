* tx_leg_pu: one binary-weighted pull-up leg of tx_driver, with its pre-driver and code mux.
*
* Function: the leg connects pad to vddq through R = r1x / w behind a transmission-gate switch when
* (upd = 1 and pu = 1) or (txen_b = 1 and tpu = 1): the first term drives a one on the pad, the second
* is the receive termination to VDDQ while tx_en = 0. Six instances, w = 1..32, form the pull-up block.
*
* Topology:
*   upd, pu, txen_b, tpu -> AOI22 -> en_b -> INV -> en --+--> gate of the TG's nmos (small)
*                                                        +--> INV (large) -> gp_b -> gate of the TG's pmos
*   vddq --[ TG: pmos nfin 20w || nmos nfin 2w ]-- sw --[ R = r1x/w ]-- pad
*   The switch sits at the vddq side, where its pmos sees the full gate drive.
*
* Ports:
*   upd     in   vdd, 8 Gb/s   pull-up phase from the driver's break-before-make lock (1 = pull up)
*   pu      in   vdd, static   this leg's bit of the pull-up (drive) code
*   txen_b  in   vdd, static   inverse of tx_en: 1 while the pad is received and terminated
*   tpu     in   vdd, static   this leg's bit of the termination code
*   pad     io   vddq          the DQ pad
*   vddq    supply             I/O supply of the leg
*   vdd     supply             pre-driver supply
*   vss     supply             ground
*
* Parameters: w = leg weight (2^k), s = pre-driver size, r1x = resistor of the 1X leg.
*
* Operating point: at pad = VDDQ/2 (tt) the 1X leg is about 1.39 kohm (code 35 gave 39.8 ohm in the
* driver bench): 1 kohm of resistor and about 0.39 kohm of switch, under a third of the leg.
* vddq and vdd are the same 0.7 V rail in this slice, so the pmos gate swings over the full vddq range.
*
* Sizing (w = leg weight, s = pre-driver size):
*   device        | nfin, m | role               | why this size
*   Nsp           | 20w, 1  | switch pmos        | ~0.39 kohm at 1X (about 7.9 kohm per fin in this leg at tt), under a third of the leg
*   Nsn           | 2w, 1   | switch nmos        | completes the TG; conducts little at the vddq side
*   Nno1..Nno4    | 2s, 1   | AOI22 nmos         | two series pairs; drive en_b into one inverter
*   Npo1..Npo4    | 2s, 1   | AOI22 pmos         | two series pairs
*   Nna, Npa      | 3s, 1   | inverter en        | drives the switch nmos (2w) and the large inverter
*   Nnb, Npb      | 6s, 1   | inverter gp_b      | fan-out about 7 into the switch pmos gate (20w fins, s = w/4)
*
* Wire load: C... net 0 {cwire} on every net made here. The resistor carries {rspread}.
* Known limits: pre-layout; no slew-rate control; the resistor is ideal.
* Bench: bench/blocks/tx_driver.sp (impedance at VDDQ/2, edges), bench/term.sp (termination settling).

.subckt tx_leg_pu upd pu txen_b tpu pad vddq vdd vss params: w=1 s=1 r1x=1000
* code mux: en_b = NOT((upd AND pu) OR (txen_b AND tpu))
Npo1 pa upd vdd vdd pmos_lvt nfin={2*s}
Npo2 pa pu vdd vdd pmos_lvt nfin={2*s}
Npo3 en_b txen_b pa vdd pmos_lvt nfin={2*s}
Npo4 en_b tpu pa vdd pmos_lvt nfin={2*s}
Nno1 en_b upd na1 vss nmos_lvt nfin={2*s}
Nno2 na1 pu vss vss nmos_lvt nfin={2*s}
Nno3 en_b txen_b na2 vss nmos_lvt nfin={2*s}
Nno4 na2 tpu vss vss nmos_lvt nfin={2*s}
* pre-driver inverters
Npa en en_b vdd vdd pmos_lvt nfin={3*s}
Nna en en_b vss vss nmos_lvt nfin={3*s}
Npb gp_b en vdd vdd pmos_lvt nfin={6*s}
Nnb gp_b en vss vss nmos_lvt nfin={6*s}
* transmission-gate switch at the vddq side
Nsp sw gp_b vddq vddq pmos_lvt nfin={20*w}
Nsn sw en vddq vss nmos_lvt nfin={2*w}
* leg resistor
R1 sw pad {r1x/w*rspread}
C1 pa 0 {cwire}
C2 en_b 0 {cwire}
C3 na1 0 {cwire}
C4 na2 0 {cwire}
C5 en 0 {cwire}
C6 gp_b 0 {cwire}
C7 sw 0 {cwire}
.ends tx_leg_pu
