* tx_leg_pd: one binary-weighted pull-down leg of tx_driver, with its pre-driver and code gate.
*
* Function: with dnd = 1 (the driver's break-before-make pull-down phase) and code bit pd = 1, the leg
* connects pad to vss through R = r1x / w behind a transmission-gate switch; otherwise it is open.
* Six instances, w = 1, 2, 4, 8, 16, 32, form the pull-down block of tx_driver.
*
* Topology:
*   dnd, pd -> NAND2 -> on_b --+--> gate of the TG's pmos (small)
*                              +--> INV --> on --> gate of the TG's nmos (main device)
*   vss --[ TG: nmos nfin 14w || pmos nfin 2w ]-- sw --[ R = r1x/w ]-- pad
*   The switch sits at the vss side, where its nmos sees the full gate drive (Vgs = vdd); the pmos half
*   carries little current there and only keeps the switch a TG.
*
* Ports:
*   dnd   in   vdd, 8 Gb/s   pull-down phase from the driver's break-before-make lock (1 = pull down)
*   pd    in   vdd, static   this leg's bit of the pull-down code
*   pad   io   vddq          the DQ pad
*   vdd   supply             pre-driver supply
*   vss   supply             ground
*
* Parameters: w = leg weight (2^k), s = pre-driver size (fins of its unit), r1x = resistor of the 1X leg.
*
* Operating point: at pad = VDDQ/2 = 0.35 V (tt) the 1X leg is about 1.42 kohm (code 36 gave 39.4 ohm in
* the driver bench): 1 kohm of resistor and about 0.42 kohm of switch, so the switch drops under a third
* of the leg (linearity against the pad voltage: 38.6 ohm at 0.2 VDDQ, 41.1 ohm at 0.8 VDDQ, tt).
*
* Sizing (w = leg weight, s = pre-driver size):
*   device    | nfin, m      | role                 | why this size
*   Nsn       | 14w, 1       | switch nmos          | ~0.42 kohm at 1X (about 5.9 kohm per fin in this leg at tt), under a third of the leg
*   Nsp       | 2w, 1        | switch pmos          | completes the TG; small, since it conducts little at vss
*   Nna1,Nna2 | 3s, 1        | NAND2 pull-down      | series pair drives on_b: the switch pmos plus the inverter
*   Npa1,Npa2 | 3s, 1        | NAND2 pull-up        | as the nmos pair; rise of on_b turns the leg off
*   Nni, Npi  | 5s, 1        | inverter to on       | fan-out about 5 to 6 into the switch nmos gate (14w fins, s = w/4)
*
* Wire load: C... net 0 {cwire} on every net made here (on_b, on, sw). The resistor carries {rspread}.
* Known limits: pre-layout; no slew-rate control; the resistor is ideal.
* Bench: bench/blocks/tx_driver.sp (impedance at VDDQ/2, edges), bench/term.sp.

.subckt tx_leg_pd dnd pd pad vdd vss params: w=1 s=1 r1x=1000
* code gate: on_b = NAND(dnd, pd)
Npa1 on_b dnd vdd vdd pmos_lvt nfin={3*s}
Npa2 on_b pd vdd vdd pmos_lvt nfin={3*s}
Nna1 on_b dnd na vss nmos_lvt nfin={3*s}
Nna2 na pd vss vss nmos_lvt nfin={3*s}
* pre-driver inverter to the switch nmos
Npi on on_b vdd vdd pmos_lvt nfin={5*s}
Nni on on_b vss vss nmos_lvt nfin={5*s}
* transmission-gate switch at the vss side
Nsn sw on vss vss nmos_lvt nfin={14*w}
Nsp sw on_b vss vdd pmos_lvt nfin={2*w}
* leg resistor
R1 sw pad {r1x/w*rspread}
C1 on_b 0 {cwire}
C2 on 0 {cwire}
C3 sw 0 {cwire}
C4 na 0 {cwire}
.ends tx_leg_pd
