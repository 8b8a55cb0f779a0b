* tx_leg_pu: one binary-weighted pull-up leg of tx_driver, with its code mux and pre-driver.
*
* Function: the leg connects pad to vddq through R = r1x / w behind a transmission-gate switch when
* (upd = 1 and pu = 1) or (txen_b = 1 and tpu = 1): the first term drives a one on the pad, the second
* is the receive termination to VDDQ while tx_en = 0. Six instances, w = 1..32, form the pull-up block.
* The ZQ replica's pull-up leg k (zq_replica) is exactly one sixth of this leg: pmos 4 w, nmos 1 w,
* 6000 / w ohm against pmos 24 w, nmos 6 w, 1000 / w ohm here.
*
* Topology:
*   upd, pu, txen_b, tpu -> AOI22 -> gp_b --+--> gate of the TG's pmos (main device); a port: the
*                                           |    driver's lock senses it on its dummy (xsu)
*                                           +--> INV -> en -> gate of the TG's nmos
*   vddq --[ TG: pmos nfin 24w || nmos nfin 6w ]-- sw --[ R = r1x/w ]-- pad
*   The switch sits at the vddq side, where its pmos sees the full gate drive. The AOI22 is skewed:
*   its pmos pair pulls gp_b up fast (switch off), its nmos pair pulls it down slowly (switch on), so
*   the pull-up turns off faster than it turns on; the break-before-make itself is the driver's
*   lock (tx_driver), which holds upd and txen_b low until the pull-down legs are off.
*
* Ports:
*   upd     in   vdd, 8 Gb/s   pull-up phase of the driver: din AND tx_en (1 = pull up)
*   pu      in   vdd, static   this leg's bit of the pull-up (drive) code
*   txen_b  in   vdd, static   termination select: 1 while tx_en = 0 and the driver's pull-down phase
*                              has fallen (the driver's interlock; the port keeps its earlier name)
*   tpu     in   vdd, static   this leg's bit of the termination code
*   pad     io   vddq          the DQ pad
*   gp_b    out  vddq          the switch pmos's gate (0 = on), for the driver's lock
*   vddq    supply             I/O supply of the leg (the switch only)
*   vdd     supply             pre-driver supply
*   vss     supply             ground
*
* Parameters: w = leg weight (2^k); r1x = resistor of the 1X leg (1000 ohm). Every pre-driver device
* scales with w, so each leg switches at the same time (the same fan-out at every weight).
*
* Operating point: vddq and vdd are the same 0.7 V rail in this slice, so the pmos gate swings over
* the full vddq range. At VDDQ/2 (tt) all 63 legs' worth (code 63) is 21.00 ohm, so the 1X leg is
* about 1.32 kohm: 1 kohm of resistor and about 0.32 kohm of switch
* (bench/blocks/tx_driver.sp, `signoff sim bench/blocks/blocks.toml blk_tx_driver --corner tt --at
* cwire=0.15e-15 -j 1`, commit 5744b7e, schematic); the codes nearest 40 ohm at each corner
* are in tx_driver's table.
*
* Sizing (w = leg weight):
*   device        | nfin, m | role               | why this size
*   Nsp           | 24w, 1  | switch pmos        | fixed so that the ZQ replica (4 w) is exactly a sixth
*   Nsn           | 6w, 1   | switch nmos        | fixed likewise (replica 1 w); conducts little at the vddq side
*   Npo1..Npo4    | 7w, 1   | AOI22 pmos         | two in series: fast rise of gp_b (switch off) into 26w fins
*   Nno1..Nno4    | 4w, 1   | AOI22 nmos         | two in series, weaker than the pmos: gp_b falls (switch on) slower than it rises; 4w (3w before the lock) so that the turn-on after the lock stays within a UI at ss
*   Nna, Npa      | 1w, 1   | inverter en        | drives the 6w switch nmos (fan-out 3)
*
* Wire load: C... net 0 {kw*cwire} on every net made here: a leg of weight w is about w leg units
* long (tx_driver: a unit about 1 um, a local net about 1.5 um), so each of its nets carries
* kw = w / 1.5 local nets' worth, at least one (21 at w = 32). The resistor carries {rspread}.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: pre-layout; no slew control of its own (tx_driver's slew code acts on the pull-down
* legs); the resistor is ideal; upd loads the driver's trunk
* by 11 w fins a leg.
* Bench: bench/blocks/tx_driver.sp (impedance at VDDQ/2 over every code, edges, dead time),
* bench/driver_edges.py (dead time over mismatch seeds), bench/term.py (termination settling and
* crowbar at both turnarounds).

.subckt tx_leg_pu upd pu txen_b tpu pad gp_b vddq vdd vss params: w=1 r1x=1000
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
.param kw={max(1,w/1.5)}
* code mux, AOI22: gp_b = NOT((upd AND pu) OR (txen_b AND tpu)); strong pmos (fast off), weak nmos
Npo3 pa txen_b vdd vdd pmos_lvt nfin={7*w} adej={0.5*(7*w)*ja} pdej={0.5*(7*w)*jp} asej={(7*w)*ja} psej={(7*w)*jp}
Npo4 pa tpu vdd vdd pmos_lvt nfin={7*w} adej={0.5*(7*w)*ja} pdej={0.5*(7*w)*jp} asej={(7*w)*ja} psej={(7*w)*jp}
Npo1 gp_b upd pa vdd pmos_lvt nfin={7*w} adej={0.5*(7*w)*ja} pdej={0.5*(7*w)*jp} asej={0.5*(7*w)*ja} psej={0.5*(7*w)*jp}
Npo2 gp_b pu pa vdd pmos_lvt nfin={7*w} adej={0.5*(7*w)*ja} pdej={0.5*(7*w)*jp} asej={0.5*(7*w)*ja} psej={0.5*(7*w)*jp}
Nno1 gp_b upd na1 vss nmos_lvt nfin={4*w} adej={0.5*(4*w)*ja} pdej={0.5*(4*w)*jp} asej={0.5*(4*w)*ja} psej={0.5*(4*w)*jp}
Nno2 na1 pu vss vss nmos_lvt nfin={4*w} adej={0.5*(4*w)*ja} pdej={0.5*(4*w)*jp} asej={(4*w)*ja} psej={(4*w)*jp}
Nno3 gp_b txen_b na2 vss nmos_lvt nfin={4*w} adej={0.5*(4*w)*ja} pdej={0.5*(4*w)*jp} asej={0.5*(4*w)*ja} psej={0.5*(4*w)*jp}
Nno4 na2 tpu vss vss nmos_lvt nfin={4*w} adej={0.5*(4*w)*ja} pdej={0.5*(4*w)*jp} asej={(4*w)*ja} psej={(4*w)*jp}
* inverter to the switch nmos
Npa en gp_b vdd vdd pmos_lvt nfin={1*w} adej={(1*w)*ja} pdej={(1*w)*jp} asej={(1*w)*ja} psej={(1*w)*jp}
Nna en gp_b vss vss nmos_lvt nfin={1*w} adej={(1*w)*ja} pdej={(1*w)*jp} asej={(1*w)*ja} psej={(1*w)*jp}
* transmission-gate switch at the vddq side
Nsp sw gp_b vddq vddq pmos_lvt nfin={24*w} adej={(24*w)*ja} pdej={(24*w)*jp} asej={(24*w)*ja} psej={(24*w)*jp}
Nsn sw en vddq vss nmos_lvt nfin={6*w} adej={(6*w)*ja} pdej={(6*w)*jp} asej={(6*w)*ja} psej={(6*w)*jp}
* leg resistor
R1 sw pad {r1x/w*rspread}
C1 pa 0 {kw*cwire}
C2 gp_b 0 {kw*cwire}
C3 na1 0 {kw*cwire}
C4 na2 0 {kw*cwire}
C5 en 0 {kw*cwire}
C6 sw 0 {kw*cwire}
.ends tx_leg_pu
