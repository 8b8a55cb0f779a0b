* tx_leg_pd: one binary-weighted pull-down leg of tx_driver, with its code gate and pre-driver.
*
* Function: with dnd = 1 (the driver's pull-down phase) and code bit pd = 1, the leg connects pad to
* vss through R = r1x / w behind a transmission-gate switch; otherwise it is open. Six instances,
* w = 1, 2, 4, 8, 16, 32, form the pull-down block of tx_driver. The ZQ replica's pull-down leg k
* (zq_replica) is exactly one sixth of this leg: nmos 3 w, pmos 1 w, 6000 / w ohm against nmos 18 w,
* pmos 6 w, 1000 / w ohm here. tx_driver's dummy xsd is one more instance, always enabled.
*
* Topology:
*   dnd, pd -> NAND2 -> on_b --+--> gate of the TG's pmos
*                              +--> INV (slew-starved) --> on --> gate of the TG's nmos (main device);
*                                   a port: the driver's lock senses it on its dummy (xsd)
*   vss --[ TG: nmos nfin 18w || pmos nfin 6w ]-- sw --[ R = r1x/w ]-- pad
*   The switch sits at the vss side, where its nmos sees the full gate drive (Vgs = vdd); the pmos half
*   carries little current there. The inverter is skewed: its nmos pulls on down fast (switch off),
*   its pmos pulls it up more slowly (switch on), so the leg turns off faster than it turns on; the
*   break-before-make itself is the driver's lock (tx_driver), which holds dnd low until the pull-up
*   legs are off. The off path (NAND2 pmos, inverter nmos) carries two fins more than its w share, so
*   that the small legs, whose fixed wire load weighs most, turn off with the rest.
*   Slew: the inverter's pmos sources from vdh, a header of four pmos to vdd, and its nmos into vsl, a
*   footer of four nmos to vss; one of each is always on, the other three are enabled by the driver's
*   slew thermometer (tb1..tb3 for the header, t1..t3 for the footer). The slowest code leaves only
*   the always-on pair: the gate's ramp, and so the pad's edge, slows; at code 3 the footer and
*   header are 8 fins a unit of w against the inverter's 4w+2 and 3w, and the edge is nearly as
*   without them. The footer sets the pad's rise (the leg's release), the header its fall (its
*   turn-on); the switch's gate still reaches vdd and vss, so the impedance is the same at every code.
*
* Ports:
*   dnd    in   vdd, 8 Gb/s   pull-down phase from the driver: NOT din AND tx_en (1 = pull down)
*   pd     in   vdd, static   this leg's bit of the pull-down code
*   t1..t3 in   vdd, static   slew thermometer from the driver (footer enables: code >= 1, >= 2, = 3)
*   tb1..tb3 in vdd, static   their complements (header enables, active low)
*   pad    io   vddq          the DQ pad
*   on     out  vdd           the switch nmos's gate (1 = leg on), for the driver's lock (its dummy)
*   vdd    supply             pre-driver supply
*   vss    supply             ground
*
* Parameters: w = leg weight (2^k); r1x = resistor of the 1X leg (1000 ohm). Every pre-driver device
* scales with w, so each leg switches at the same time.
*
* Operating point: at VDDQ/2 (tt) all 63 legs' worth (code 63) is 20.92 ohm, so the 1X leg is about
* 1.32 kohm: 1 kohm of resistor and about 0.32 kohm of switch
* (bench/blocks/tx_driver.sp, `signoff sim bench/blocks/blocks.toml blk_tx_driver --corner tt --at
* cwire=0.15e-15 -j 1`, commit 5744b7e, schematic, before the slew code, which moved no switch or
* resistor); the impedance at each slew code is the slew bench's (docs/driver.md).
*
* Sizing (w = leg weight):
*   device    | nfin, m | role                 | why this size
*   Nsn       | 18w, 1  | switch nmos          | fixed so that the ZQ replica (3 w) is exactly a sixth
*   Nsp       | 6w, 1   | switch pmos          | fixed likewise (replica 1 w); conducts little at vss
*   Nna1,Nna2 | 3w, 1   | NAND2 nmos (series)  | pulls on_b down (switch on) into about 13w fins (the turn-on after the lock must stay within a UI at ss)
*   Npa1,Npa2 | 2w+2, 1 | NAND2 pmos           | pulls on_b up (switch off) fast; two fins more than the w share for the small legs' wire load
*   Nni       | 4w+2, 1 | inverter nmos        | fast fall of on (switch off) into the 18w switch gate; two fins more likewise
*   Npi       | 3w, 1   | inverter pmos        | weaker than Nni: on rises (switch on) slower than it falls
*   Nfa..Nfd  | 0.4w, 0.15w, 0.25w, 7.2w (rounded, at least 1) | footer: always on, t1, t2, t3 | 0.4, 0.55, 0.8 and 8 fins a unit of w at codes 0..3: the rise's steps stay apart where the pad's own RC (40 ohm into its load) sets most of the edge (driver edges bench runs at tt, ss and ff, docs/driver.md)
*   Nha..Nhd  | 0.5w, 0.5w, w, 6w (rounded, at least 1) | header: always on, tb1, tb2, tb3 | 0.5, 1, 2 and 8 a unit of w: the fall doubles at each step from 3 to 1; 0.5 at code 0 is as slow as the turn-on may be and still end within a UI at ss
*
* Wire load: C... net 0 {kw*cwire} on every net made here (on_b, on, sw, na, vsl, vdh): a leg of weight
* w is about w leg units long (tx_driver: a unit about 1 um, a local net about 1.5 um), so each of its
* nets carries kw = w / 1.5 local nets' worth, at least one (21 at w = 32). The resistor carries {rspread}.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: pre-layout; the resistor is ideal; the slew footer and header rounded to whole fins
* make the 1X and 2X legs a little faster than the rest at the slow codes.
* Bench: bench/blocks/tx_driver.sp (impedance at VDDQ/2 over every code, edges, dead time),
* bench/driver_edges.py (dead time and the pad's edges at a slew code, over mismatch seeds),
* bench/term.py (termination settling and crowbar at both turnarounds), bench/slew.py (the slew bench).

.subckt tx_leg_pd dnd pd t1 t2 t3 tb1 tb2 tb3 pad on vdd vss params: w=1 r1x=1000
.param ja=8.91e-16 jp=27e-9
.param kw={max(1,w/1.5)}
.param nfa={max(1,floor(0.4*w+0.5))}
.param nfb={max(1,floor(0.15*w+0.5))}
.param nfc={max(1,floor(0.25*w+0.5))}
.param nfd={max(1,floor(7.2*w+0.5))}
.param nha={max(1,floor(0.5*w+0.5))}
.param nhb={max(1,floor(0.5*w+0.5))}
.param nhc={max(1,floor(w+0.5))}
.param nhd={max(1,floor(6*w+0.5))}
Npa1 on_b dnd vdd vdd pmos_lvt nfin={2*w+2} adej={0.5*(2*w+2)*ja} pdej={0.5*(2*w+2)*jp} asej={(2*w+2)*ja} psej={(2*w+2)*jp}
Npa2 on_b pd vdd vdd pmos_lvt nfin={2*w+2} adej={0.5*(2*w+2)*ja} pdej={0.5*(2*w+2)*jp} asej={(2*w+2)*ja} psej={(2*w+2)*jp}
Nna1 on_b dnd na vss nmos_lvt nfin={3*w} adej={(3*w)*ja} pdej={(3*w)*jp} asej={0.5*(3*w)*ja} psej={0.5*(3*w)*jp}
Nna2 na pd vss vss nmos_lvt nfin={3*w} adej={0.5*(3*w)*ja} pdej={0.5*(3*w)*jp} asej={(3*w)*ja} psej={(3*w)*jp}
Npi on on_b vdh vdd pmos_lvt nfin={3*w} adej={(3*w)*ja} pdej={(3*w)*jp} asej={0.5*(3*w)*ja} psej={0.5*(3*w)*jp}
Nni on on_b vsl vss nmos_lvt nfin={4*w+2} adej={(4*w+2)*ja} pdej={(4*w+2)*jp} asej={0.5*(4*w+2)*ja} psej={0.5*(4*w+2)*jp}
* slew header and footer
Nha vdh vss vdd vdd pmos_lvt nfin={nha} adej={0.5*nha*ja} pdej={0.5*nha*jp} asej={nha*ja} psej={nha*jp}
Nhb vdh tb1 vdd vdd pmos_lvt nfin={nhb} adej={0.5*nhb*ja} pdej={0.5*nhb*jp} asej={nhb*ja} psej={nhb*jp}
Nhc vdh tb2 vdd vdd pmos_lvt nfin={nhc} adej={0.5*nhc*ja} pdej={0.5*nhc*jp} asej={nhc*ja} psej={nhc*jp}
Nhd vdh tb3 vdd vdd pmos_lvt nfin={nhd} adej={0.5*nhd*ja} pdej={0.5*nhd*jp} asej={nhd*ja} psej={nhd*jp}
Nfa vsl vdd vss vss nmos_lvt nfin={nfa} adej={0.5*nfa*ja} pdej={0.5*nfa*jp} asej={nfa*ja} psej={nfa*jp}
Nfb vsl t1 vss vss nmos_lvt nfin={nfb} adej={0.5*nfb*ja} pdej={0.5*nfb*jp} asej={nfb*ja} psej={nfb*jp}
Nfc vsl t2 vss vss nmos_lvt nfin={nfc} adej={0.5*nfc*ja} pdej={0.5*nfc*jp} asej={nfc*ja} psej={nfc*jp}
Nfd vsl t3 vss vss nmos_lvt nfin={nfd} adej={0.5*nfd*ja} pdej={0.5*nfd*jp} asej={nfd*ja} psej={nfd*jp}
Nsn sw on vss vss nmos_lvt nfin={18*w} adej={(18*w)*ja} pdej={(18*w)*jp} asej={(18*w)*ja} psej={(18*w)*jp}
Nsp sw on_b vss vdd pmos_lvt nfin={6*w} adej={(6*w)*ja} pdej={(6*w)*jp} asej={(6*w)*ja} psej={(6*w)*jp}
R1 sw pad {r1x/w*rspread}
C1 on_b 0 {kw*cwire}
C2 on 0 {kw*cwire}
C3 sw 0 {kw*cwire}
C4 na 0 {kw*cwire}
C5 vsl 0 {kw*cwire}
C6 vdh 0 {kw*cwire}
.ends tx_leg_pd
