* tx_leg_pd: one binary-weighted pull-down leg of tx_driver, with its code gate and pre-driver.
*
* Function: with dnd = 1 (the driver's pull-down phase) and code bit pd = 1, the leg connects pad to
* vss through R = r1x / w behind a transmission-gate switch; otherwise it is open. Six instances,
* w = 1, 2, 4, 8, 16, 32, form the pull-down block of tx_driver. The ZQ replica's pull-down leg k
* (zq_replica) is exactly one sixth of this leg: nmos 3 w, pmos 1 w, 6000 / w ohm against nmos 18 w,
* pmos 6 w, 1000 / w ohm here.
*
* Topology:
*   dnd, pd -> NAND2 -> on_b --+--> gate of the TG's pmos; a port: the driver's lock senses it
*                              |    (the 16X and 32X legs)
*                              +--> INV --> on --> gate of the TG's nmos (main device)
*   vss --[ TG: nmos nfin 18w || pmos nfin 6w ]-- sw --[ R = r1x/w ]-- pad
*   The switch sits at the vss side, where its nmos sees the full gate drive (Vgs = vdd); the pmos half
*   carries little current there. The inverter is skewed: its nmos pulls on down fast (switch off),
*   its pmos pulls it up more slowly (switch on), so the leg turns off faster than it turns on; the
*   break-before-make itself is the driver's lock (tx_driver), which holds dnd low until the pull-up
*   legs are off. The off path (NAND2 pmos, inverter nmos) carries two fins more than its w share, so
*   that the small legs, whose fixed wire load weighs most, turn off with the 16X and 32X legs that
*   the lock senses.
*
* Ports:
*   dnd   in   vdd, 8 Gb/s   pull-down phase from the driver: NOT din AND tx_en (1 = pull down)
*   pd    in   vdd, static   this leg's bit of the pull-down code
*   pad   io   vddq          the DQ pad
*   on_b  out  vdd           the code gate's output (1 = leg off), for the driver's lock
*   vdd   supply             pre-driver supply
*   vss   supply             ground
*
* Parameters: w = leg weight (2^k); r1x = resistor of the 1X leg (1000 ohm). Every pre-driver device
* scales with w, so each leg switches at the same time.
*
* Operating point: at VDDQ/2 (tt) all 63 legs' worth (code 63) is 20.92 ohm, so the 1X leg is about
* 1.32 kohm: 1 kohm of resistor and about 0.32 kohm of switch
* (bench/blocks/tx_driver.sp, `signoff sim bench/blocks/blocks.toml blk_tx_driver --corner tt --at
* cwire=0.15e-15 -j 1`, commit 5744b7e, schematic); the codes nearest 40 ohm at each corner
* are in tx_driver's table.
*
* Sizing (w = leg weight):
*   device    | nfin, m | role                 | why this size
*   Nsn       | 18w, 1  | switch nmos          | fixed so that the ZQ replica (3 w) is exactly a sixth
*   Nsp       | 6w, 1   | switch pmos          | fixed likewise (replica 1 w); conducts little at vss
*   Nna1,Nna2 | 3w, 1   | NAND2 nmos (series)  | pulls on_b down (switch on) into about 13w fins (2w before the lock: the turn-on after the lock must stay within a UI at ss)
*   Npa1,Npa2 | 2w+2, 1 | NAND2 pmos           | pulls on_b up (switch off) fast; two fins more than the w share for the small legs' wire load
*   Nni       | 4w+2, 1 | inverter nmos        | fast fall of on (switch off) into the 18w switch gate; two fins more likewise
*   Npi       | 3w, 1   | inverter pmos        | weaker than Nni: on rises (switch on) slower than it falls (2w before the lock)
*
* Wire load: C... net 0 {cwire} on every net made here (on_b, on, sw, na). The resistor carries {rspread}.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: pre-layout; no slew-rate control; the resistor is ideal.
* Bench: bench/blocks/tx_driver.sp (impedance at VDDQ/2 over every code, edges, dead time),
* bench/driver_edges.py (dead time over mismatch seeds), bench/term.py (termination settling and
* crowbar at both turnarounds).

.subckt tx_leg_pd dnd pd pad on_b vdd vss params: w=1 r1x=1000
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* code gate: on_b = NAND(dnd, pd); dnd nearest the output
Npa1 on_b dnd vdd vdd pmos_lvt nfin={2*w+2} adej={0.5*(2*w+2)*ja} pdej={0.5*(2*w+2)*jp} asej={(2*w+2)*ja} psej={(2*w+2)*jp}
Npa2 on_b pd vdd vdd pmos_lvt nfin={2*w+2} adej={0.5*(2*w+2)*ja} pdej={0.5*(2*w+2)*jp} asej={(2*w+2)*ja} psej={(2*w+2)*jp}
Nna1 on_b dnd na vss nmos_lvt nfin={3*w} adej={(3*w)*ja} pdej={(3*w)*jp} asej={0.5*(3*w)*ja} psej={0.5*(3*w)*jp}
Nna2 na pd vss vss nmos_lvt nfin={3*w} adej={0.5*(3*w)*ja} pdej={0.5*(3*w)*jp} asej={(3*w)*ja} psej={(3*w)*jp}
* pre-driver inverter to the switch nmos: strong nmos (fast off), weak pmos (slow on)
Npi on on_b vdd vdd pmos_lvt nfin={3*w} adej={(3*w)*ja} pdej={(3*w)*jp} asej={(3*w)*ja} psej={(3*w)*jp}
Nni on on_b vss vss nmos_lvt nfin={4*w+2} adej={(4*w+2)*ja} pdej={(4*w+2)*jp} asej={(4*w+2)*ja} psej={(4*w+2)*jp}
* transmission-gate switch at the vss side
Nsn sw on vss vss nmos_lvt nfin={18*w} adej={(18*w)*ja} pdej={(18*w)*jp} asej={(18*w)*ja} psej={(18*w)*jp}
Nsp sw on_b vss vdd pmos_lvt nfin={6*w} adej={(6*w)*ja} pdej={(6*w)*jp} asej={(6*w)*ja} psej={(6*w)*jp}
* leg resistor
R1 sw pad {r1x/w*rspread}
C1 on_b 0 {cwire}
C2 on 0 {cwire}
C3 sw 0 {cwire}
C4 na 0 {cwire}
.ends tx_leg_pd
