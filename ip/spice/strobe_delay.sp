* strobe_delay: strobe delay line of inverters with switched gate loads, 6-bit code, gated by en; in
* the receive path between the read strobe input and the two slicers (out clocks the even slicer and
* the demux, outb the odd slicer).
*
* Topology:
*   in -> input inverter (n0) -> 8 inverter stages (n1..n8), the stage nodes carrying switched loads
*   -> output split: a1 = not n8 by an inverter, b1 = n8 by an always-on TG (about one inverter's
*   delay, so a1 and b1 align) -> a2 = nand(a1, en), b2 = nand(b1, en) -> output inverters: out
*   follows in (delayed), outb is its complement. en = 0 holds a2 and b2 high, so out and outb low
*   (both slicers precharge and the demux's clock is quiet); the line itself keeps running.
*   The odd nodes (n1, n3, n5, n7) rise with in's rising edge, the even ones fall.
*   A unit is a 5/5-fin TG switch from a stage node to a net of its own, and the gate of a 36-fin
*   nmos (channel from vss_ld to vss) on that net: a gate load behind a switch. A net holds 1 or 2
*   units (switch and load scaled by the count) and a one-fin keeper (gate: the switch's pmos gate)
*   that holds the net at vss while its switch is off, so no gate ever floats. The load's drain goes
*   to vss_ld, tied to vss by one always-on device, not to vss itself: a load with drain and source
*   on one net gave singular-matrix warnings in the operating point.
*   Code: the three lower bits c0..c2 are binary (1, 2 and 4 units); the three upper bits c3..c5
*   are decoded inside the block (static CMOS: nor3, nor2, aoi21, inverter, oai21, nand2, nand3,
*   each followed by an inverter) into a thermometer code t0..t6 (t<j> = 1 when c5 c4 c3, read as a
*   number, exceeds j; tb<j> its complement), and t<j> switches segment j of 8 units. So code
*   8 m + l switches segments 0..m-1 and the binary units of l: 63 units in 32 nets.
*     net          units  node |  net            units  node
*     bit 0 u0_8     1     n8   |  segment 0 s0*   4 x 2  n7, n7, n8, n8
*     bit 1 u1_7     2     n7   |  segments 1, 4   4 x 2  n5, n5, n6, n6
*     bit 2 u2_7     2     n7   |  segments 2, 5   4 x 2  n3, n3, n4, n4
*     bit 2 u2_8     2     n8   |  segments 3, 6   4 x 2  n1, n1, n2, n2
*   At code 63 the nodes carry 8 units each but n8 (7 units), as in the binary line before this one.
* Monotonic by construction, how: a segment once switched in stays in for every higher code, so no
*   step removes a segment. A step either adds bit 0 (one unit on n8, an even node), or is a carry
*   inside the lower bits or into the next segment, and then (in units, odd nodes / even nodes):
*     1 to 2 (each 8 m + 1 and 8 m + 5): bit 0 leaves n8 and bit 1 arrives on n7: odd +2, even -1;
*     3 to 4 (each 8 m + 3): bits 0 and 1 (2 odd, 1 even) give way to bit 2 (2 odd, 2 even):
*       even +1;
*     7 to 8 (each 8 m + 7): the seven units of the lower bits (4 odd, 3 even) give way to the next
*       segment's eight (4 odd, 4 even): even +1; into segment 0 on the same two nodes, n7 and n8.
*   So every step adds one unit, and at every step but the 1-to-2 kind the odd nodes keep their load
*   and the even nodes gain a unit. The number of switched-in nets never falls: each net carries
*   its own wire load ({cwire}) and keeper, and a carry switches out as many nets as it switches in
*   (1 for 1 at 1 to 2, 2 for 2 at 3 to 4, 4 for 4 at 7 to 8), so the step's sign does not rest on
*   the wire load being small against a unit. In the binary line before this one the carries into
*   bits 3, 4 and 5 switched out two nets more than they switched in and moved load to earlier
*   stages, and with 1 fF a net its step 7 to 8 went negative at ss (-0.09 ps on out, -0.17 on
*   outb; docs/failures.md names that run). What remains first-order: that a unit weighs about the
*   same on nodes of one kind along the line (at a carry into segments 1 to 6 the lower bits' units
*   move to earlier nodes), and at the 1-to-2 kind that two units on n7 outweigh one on n8 for both
*   edges. Bit 0 and the lower bits' even units sit on n8 because a unit there weighs least for
*   outb (its TG into b1): a draft of this line with bit 0 on n7 and bit 1 on n8 gave outb steps
*   of 0.01 ps at tt at the 1-to-2 kind (`signoff sim signoff/dataslice.toml delay --corner tt -j 1`
*   on an uncommitted draft over commit fd62d5a; docs/failures.md). The delay bench measures every
*   step of both outputs (table below).
*
* Ports, in order:
*   in          in   vdd, 4 GHz     read strobe (from the strobe pin), one 4/4-fin gate
*   c0..c5      in   vdd, static    delay code, c0 the LSB; code 0 is the shortest delay; c0..c2
*                                   each one 2/2-fin gate, c3..c5 the decoder's gates (c5: 44 fins
*                                   of gate, c4 40, c3 28)
*   out         out  vdd, 4 GHz     delayed strobe, same phase as in; clocks the even rx_slicer and
*                                   rx_demux; low while en = 0
*   outb        out  vdd, 4 GHz     complement of out; clocks the odd rx_slicer; low while en = 0
*   en          in   vdd, static    1 runs the outputs; 0 holds out and outb low (tied to rx_en)
*   vdd vss     supplies
*
* Operating point: vdd 0.7 V, CMOS, no static current but leakage. A unit's delay is set by the
* 12-fin stage inverter's drive against the unit's gate behind its switch: about 2.5 ps a code at
* tt (range over 63 codes in the table below).
* Figures (schematic, transistors; delay bench, `signoff sim signoff/dataslice.toml delay --corner C
* -j 1` on the circuit of commit dbee47f, 2026-12-20; tt and ff one point at a time, with `--at
* cwire=0.15e-15` and `--at cwire=0.30e-15`; out: in's rising edge to out's, outb: in's falling
* edge to outb's rising edge, both at vdd/2; steps and ranges the worse of the two outputs; every
* step of both outputs positive at all six points):
*   corner cwire  | code 0 out/outb | code 63 out/outb | range  | step max | step min | skew | out duty
*   tt  0.15 fF   |  60.6 /  59.8   | 228.9 / 224.3   | 164.5  | 4.80     | 1.45     | 5.7  | 49.2-51.3
*   tt  0.30 fF   |  64.2 /  63.3   | 238.2 / 233.4   | 170.1  | 4.82     | 1.46     | 5.9  | 49.3-51.3
*   ss  0.15 fF   |  78.7 /  77.7   | 284.6 / 278.2   | 200.5  | 6.05     | 1.86     | 6.6  | 49.3-51.3
*   ss  0.30 fF   |  83.8 /  82.5   | 297.0 / 290.4   | 207.8  | 6.19     | 1.75     | 7.0  | 49.4-51.4
*   ff  0.15 fF   |  49.3 /  48.8   | 196.0 / 192.3   | 143.5  | 4.56     | 0.95     | 5.0  | 49.2-51.3
*   ff  0.30 fF   |  51.9 /  51.3   | 202.8 / 199.0   | 147.7  | 4.56     | 0.95     | 5.3  | 49.2-51.3
*   (skew: the largest |outb - out| over the codes, outb's rise against half a period after out's.)
*   Smallest steps: out's at the 1-to-2 kind at tt and ff (code 2: 1.45 ps at tt, 0.95 at ff) and
*   where bit 0 alone is added at ss (code 49: 1.86 ps); outb's 1.34 to 2.36 ps (codes 1, 12, 20).
*   The delay rows (delay_step, delay_monotonic, delay_range, each also with every wire load
*   doubled) were met at all six points. The operating point at code 0 converged by dynamic gmin
*   stepping at every point.
*   The table's runs sampled out's rise 75 ps after each code change (the bench before commit
*   ccb69bb): at the carries into segments 4, 5 and 6 out's steps came in pairs, large then small
*   (ss: 5.10/2.65, 5.88/1.86, 5.75/1.90 ps at codes 40/41, 48/49, 56/57, against about 3.2 ps at
*   the other carries), since those segments' decoder outputs (oai21, nand2, nand3: stacked pull-downs)
*   had not settled by then; outb, sampled at 200 ps, showed no pair. The bench of commit ccb69bb
*   samples out's rise at 325 ps; on it ss (0.15 fF, same command) reads out's steps 2.37 to 4.43
*   ps, the row otherwise as in the table (smallest step of both outputs 2.30 ps, outb's); ss at
*   0.30 fF (`--at cwire=0.30e-15`) reads out's steps 2.44 to 4.38 ps, the worse of both 2.36 to
*   6.19, range 207.8 ps; tt and ff at 0.15 fF and ff at 0.30 fF read their rows exactly as in the
*   table; tt at 0.30 fF was not run on that bench.
*   With every wire load at 1 fF (ss; `signoff sim signoff/dataslice.toml delay --corner ss --at
*   cwire=1e-15 -j 1`, the command of `make delay-heavy-wire`, on the bench of commit ccb69bb;
*   docs/delay-1ff.md): monotonic on both outputs; out's steps 2.63 to 4.85 ps, outb's 2.45 to
*   7.13; range 239.5 ps; code 0 107.1 / 105.1 ps, code 63 351.4 / 344.6. (On the bench before, out
*   read 0.13 ps at code 49 and 8.28 ps at code 48: the pairs above.)
*   The binary line before this one, with the junction geometry (commit fd62d5a, delay bench at ss,
*   500 ps windows): code 0 79.8 / 79.0 ps, code 63 282.8 / 276.4, range 197.4, steps 1.81 to 5.97
*   ps (0.15 fF); at 0.30 fF code 63 reached 292.2 ps, steps 1.76 to 5.5; at 1 fF out's code 63
*   took 333.6 ps, past that bench's 300 ps bound (no figures), and its code lines showed steps
*   7 to 8 of -0.09 ps (out) and -0.17 ps (outb).
* Gating (bench/blocks/strobe_delay_en.sp, `signoff sim bench/blocks/blocks.toml blk_strobe_delay_en
* --corner C --at cwire=0.15e-15 -j 1` on the circuit of commit dbee47f, 2026-12-20, code 21):
* with en = 0, out and outb stayed below 0.82 mV (tt), 0.71 (ss), 0.96 (ff); once en = 1, out ran
* from -22.0 to 729.1 mV at tt (ss -18.2 to 690.7, ff -26.6 to 767.2: its lowest and highest
* levels), with four rising edges 250 ps apart at every corner.
* Strobe path (bench/blocks/strobe_path.sp, `signoff sim bench/blocks/blocks.toml blk_strobe_path
* --corner C --at cwire=0.15e-15 -j 1` on the circuit of commit dbee47f, 2026-12-20, code 21; the
* DRAM's strobe driver through the strobe's line): the pin swings 468.6 mV (tt; 115.4 to 584.0 mV),
* 445.2 (ss), 492.0 (ff) with a duty of 49.97 % at every corner; out's duty 50.88 % (tt), 50.73
* (ss), 51.01 (ff); launch to out 385.5 ps (tt), 418.1 (ss), 365.5 (ff), launch to outb 384.0,
* 414.8, 365.0, so outb's edge against out's (stb_dcd_ps) -1.49, -3.38, -0.56 ps; the first edge
* out of a long low 6.37 ps late at every corner.
* Phase placement, from what training chooses (the model bench's bring-up: the logic trains the
* codes in Icarus on the model, whose strobe delays per code come from this line's block run, so
* t_out below counts from the DRAM's strobe launch: its driver, the strobe's line and this line):
*   corner | run (schematic; nominal wire load)           | trained code | t_out there | above code 0 | below code 63
*   tt     | lane bench's bring-up (its model bench part)  | 52           | 469.8 ps    | 139.2 ps, 52 | 30.6 ps, 11
*   ss     | model bench                                   | 35           | 463.8       | 112.9, 35    | 94.0, 28
*   ff     | model bench                                   | 11           | 342.4       | 24.8, 11     | 123.4, 52
*   (margins in ps and in codes; commands `signoff sim signoff/dataslice.toml lane --corner tt -j 1
*   --at cwire=0.15e-15` and `signoff sim signoff/dataslice.toml model --corner C -j 1 --at
*   cwire=0.15e-15`, C = ss, ff, on commit dbee47f, 2026-12-20; the lane bench's first part is the
*   model bench's script, so its training at tt is the model bench's; t_out(0) and t_out(63): tt
*   330.6 / 500.4 ps, ss 350.9 / 557.8, ff 317.6 / 465.8; codes per UI as the logic took them:
*   47.25 at tt, 38.75 at ss, 54 at ff.) The clean-clone sign-off run of commit 32ed6cb (`bash .ci/run`)
*   trained the same codes, 52, 35 and 11, and with every wire load doubled 48 (tt), 31 (ss) and 9
*   (ff: 9 codes above code 0, the smallest margin in codes); every lane point 0 errors of 254 bits.
*   The smallest margin is 24.8 ps (ff, to code 0; 11 codes); at tt the other phase, a UI earlier,
*   would sit 14.2 ps above code 0 (469.8 - 125 - 330.6), and at ff a UI later it would lie 1.6 ps
*   past code 63, so at both the phase trained is the one with the larger margin. The trained codes moved
*   from the line before the junction geometry (tt code 9 in the clean-clone run of commit ef54c29):
*   this line's code 0 is 9.7 ps slower at tt than the binary line's before the junctions (60.6
*   against 50.9 ps), and the junctions load every other block of the lane too; the lane was not
*   run on commit fd62d5a with the binary line, so how much of the move is this line's is not
*   separated. At ff the range (143.5 ps) exceeds a UI by only 18.5 ps, so whatever the eye's
*   phase, one of the two phases lies inside with at least about 9 ps (half that excess).
*   The lane on this line at tt (`signoff sim signoff/dataslice.toml lane --corner tt -j 1 --at
*   cwire=0.15e-15` on commit dbee47f; schematic, 127 write and 127 read bits): 0 errors (prbs_all
*   met), read eye 193.4 mV x 0.800 UI (eye_height, eye_width met; the model's 207.4 mV x 0.816 UI),
*   both slicers 0.8 to 0.9 ps early of the read eye's centre, smallest margin at their instants
*   0.396 UI (even slicer, left), trained delay code 52 (code 9 in the run of commit ef54c29).
* Sizing (ASAP7, l = 21 nm: the `l` of the kit's model cards nmos_lvt and pmos_lvt):
*   device            | nfin, m         | role                 | why this size
*   Ncb<k>_p/_n       | 2, 1 (k = 0..2) | code complement cb_k | static; drives the pmos switch gates and
*                     |                 |                      | keepers of bit k (6 to 22 fins)
*   Nct<k>_p/_n       | 2, 1 (k = 0..2) | code true ct_k       | static; drives the nmos switch gates
*   Nd<j>_*           | 4 in a stack,   | decoder gates (tb_j) | static; each tb_j drives 4 pmos switch
*                     | 2 in parallel   |                      | gates and keepers (44 fins) and an
*                     |                 |                      | inverter; the stacks doubled so that no
*                     |                 |                      | gate settles much slower than another
*   Ntt<j>_p/_n       | 4, 1            | segment true t_j     | drives 4 nmos switch gates (40 fins)
*   Ntie              | 8, 1            | vss_ld tie           | carries only the loads' channel charge
*   Ni_p/_n           | 4, 1            | input inverter       | one small gate on the strobe line (100 ohm
*                     |                 |                      | source), fan-out 3 into the first stage
*   Ns<s>_p/_n        | 12, 1           | stage inverter       | drives up to 8 units (288 load fins)
*   Nt_<net>_n/_p     | 5 per unit, 1   | switch (TG)          | a seventh of the load's fins: its on-
*                     |                 |                      | resistance times the gate is small against
*                     |                 |                      | the edge, so the unit loads it; off, its
*                     |                 |                      | diffusion adds little to code 0
*   Ng_<net>          | 36 per unit, 1  | unit gate load       | about 2.5 ps a unit at tt behind a 12-fin
*                     |                 |                      | stage; a net of two units where the
*                     |                 |                      | net count allows it (the monotonic
*                     |                 |                      | argument), so fewer devices
*   Nk_<net>          | 1, 1            | keeper               | smallest device; the same on every net
*   Na1, Nb1_n/_p     | 4, 1            | split inverter, TG   | a light load on n8; the TG matches the
*                     |                 |                      | inverter's delay
*   Na2/Nb2 _pa _pe   | 4, 1            | NAND pull-ups        | as the split
*   Na2/Nb2 _na _ne   | 8, 1            | NAND pull-downs      | two in series, twice the fins
*   Nout, Noutb       | 8, 1            | output drivers       | the slicer's clock buffer (4/3 fins), on out
*                     |                 |                      | also the demux's clock gate (2/2), and wire
*   223 transistors (the binary line before this one: 131): the decoder and the segments' true
*   drivers add 48 and the three upper bits' code buffers go (12), and the loads take 32 nets of
*   4 devices (128) against 18 (72).
*
* Wire load: every net made here (code nets, decoder nets, vss_ld, stage nodes, unit nets, split and
* gate nodes) carries C... net 0 {cwire}. No ideal R or C in this block: the loads are transistor
* gates, so the ideal capacitor spread does not widen the spread of the step between corners.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: the step is not uniform (the units on even nodes weigh differently from those on odd
* nodes, so the 1-to-2 kind of step is the smallest for one output); out's and outb's ranges differ
* by a few ps, so their skew grows with the code (delay bench). The line keeps toggling while en = 0
* (only the outputs are held). The decoder adds a static gate delay to a code change (the code is
* static in the lane). No layout; wire loads are estimates (the doubled-wire rows rerun the bench).
* Benches: bench/delay.sp (one transient over all 64 codes; both outputs' step, monotonicity, range,
* code-0 delay, skew and duty; one line a code in the log); bench/blocks/strobe_delay_en.sp (en);
* bench/blocks/strobe_path.sp (the strobe from the DRAM's driver through the strobe's line).
.subckt strobe_delay in c0 c1 c2 c3 c4 c5 out outb en vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* code buffers, bits 0 to 2: cb<k> = not c<k> (pmos switch and keeper gates), ct<k> = c<k> (nmos switch gates)
Ncb0_p cb0 c0 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Ncb0_n cb0 c0 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct0_p ct0 cb0 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct0_n ct0 cb0 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Ncb1_p cb1 c1 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Ncb1_n cb1 c1 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct1_p ct1 cb1 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct1_n ct1 cb1 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Ncb2_p cb2 c2 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Ncb2_n cb2 c2 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct2_p ct2 cb2 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct2_n ct2 cb2 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
* thermometer decoder of c3..c5: tb<j> low (t<j> high) when the code's three upper bits exceed j
* tb0 = nor(c3, c4, c5)
Nd0_p1 d0x c5 vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nd0_p2 d0y c4 d0x vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd0_p3 tb0 c3 d0y vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd0_n3 tb0 c3 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nd0_n4 tb0 c4 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nd0_n5 tb0 c5 vss vss nmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
* tb1 = nor(c4, c5)
Nd1_p1 d1x c5 vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nd1_p2 tb1 c4 d1x vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd1_n4 tb1 c4 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nd1_n5 tb1 c5 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
* tb2 = not(c5 or (c4 and c3))
Nd2_p5 d2x c5 vdd vdd pmos_lvt nfin=4 adej={2/3*4*ja} pdej={2/3*4*jp} asej={4*ja} psej={4*jp}
Nd2_p4 tb2 c4 d2x vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={2/3*4*ja} psej={2/3*4*jp}
Nd2_p3 tb2 c3 d2x vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={2/3*4*ja} psej={2/3*4*jp}
Nd2_n5 tb2 c5 vss vss nmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nd2_n4 tb2 c4 d2y vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd2_n3 d2y c3 vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
* tb3 = not c5
Nd3_p tb3 c5 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nd3_n tb3 c5 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* tb4 = not(c5 and (c4 or c3))
Nd4_p5 tb4 c5 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nd4_p4 tb4 c4 d4x vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd4_p3 d4x c3 vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nd4_n5 tb4 c5 d4y vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={2/3*4*ja} psej={2/3*4*jp}
Nd4_n4 d4y c4 vss vss nmos_lvt nfin=4 adej={2/3*4*ja} pdej={2/3*4*jp} asej={4*ja} psej={4*jp}
Nd4_n3 d4y c3 vss vss nmos_lvt nfin=4 adej={2/3*4*ja} pdej={2/3*4*jp} asej={4*ja} psej={4*jp}
* tb5 = nand(c4, c5)
Nd5_p5 tb5 c5 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nd5_p4 tb5 c4 vdd vdd pmos_lvt nfin=2 adej={0.5*2*ja} pdej={0.5*2*jp} asej={2*ja} psej={2*jp}
Nd5_n5 tb5 c5 d5x vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd5_n4 d5x c4 vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
* tb6 = nand(c3, c4, c5)
Nd6_p5 tb6 c5 vdd vdd pmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nd6_p4 tb6 c4 vdd vdd pmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nd6_p3 tb6 c3 vdd vdd pmos_lvt nfin=2 adej={2/3*2*ja} pdej={2/3*2*jp} asej={2*ja} psej={2*jp}
Nd6_n5 tb6 c5 d6x vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd6_n4 d6x c4 d6y vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={0.5*4*ja} psej={0.5*4*jp}
Nd6_n3 d6y c3 vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
* t<j> = not tb<j> (nmos switch gates of segment j)
Ntt0_p t0 tb0 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt0_n t0 tb0 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt1_p t1 tb1 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt1_n t1 tb1 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt2_p t2 tb2 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt2_n t2 tb2 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt3_p t3 tb3 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt3_n t3 tb3 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt4_p t4 tb4 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt4_n t4 tb4 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt5_p t5 tb5 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt5_n t5 tb5 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt6_p t6 tb6 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ntt6_n t6 tb6 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* the load gates' drain rail: vss through one always-on device, so that no load has drain and source on one net
Ntie vss_ld vdd vss vss nmos_lvt nfin=8 adej={17/33*8*ja} pdej={17/33*8*jp} asej={8*ja} psej={8*jp}
* input inverter: the strobe pin sees one 4/4-fin gate
Ni_p n0 in vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ni_n n0 in vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* 8 delay stages: inverter s drives node n<s>
Ns1_p n1 n0 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns1_n n1 n0 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns2_p n2 n1 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns2_n n2 n1 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns3_p n3 n2 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns3_n n3 n2 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns4_p n4 n3 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns4_n n4 n3 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns5_p n5 n4 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns5_n n5 n4 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns6_p n6 n5 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns6_n n6 n5 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns7_p n7 n6 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns7_n n7 n6 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns8_p n8 n7 vdd vdd pmos_lvt nfin=12 adej={0.5*12*ja} pdej={0.5*12*jp} asej={12*ja} psej={12*jp}
Ns8_n n8 n7 vss vss nmos_lvt nfin=12 adej={0.5*12*ja} pdej={0.5*12*jp} asej={12*ja} psej={12*jp}
* bit 0: 1 unit on n8
Nt_u0_8_n n8 ct0 u0_8 vss nmos_lvt nfin=5 adej={0.5*5*ja} pdej={0.5*5*jp} asej={0.5*5*ja} psej={0.5*5*jp}
Nt_u0_8_p n8 cb0 u0_8 vdd pmos_lvt nfin=5 adej={0.5*5*ja} pdej={0.5*5*jp} asej={5*ja} psej={5*jp}
Ng_u0_8 vss_ld u0_8 vss vss nmos_lvt nfin=36 adej={17/33*36*ja} pdej={17/33*36*jp} asej={36*ja} psej={36*jp}
Nk_u0_8 u0_8 cb0 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 1: 2 units on n7
Nt_u1_7_n n7 ct1 u1_7 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_u1_7_p n7 cb1 u1_7 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_u1_7 vss_ld u1_7 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_u1_7 u1_7 cb1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 2: 4 units, 2 on n7 and 2 on n8
Nt_u2_7_n n7 ct2 u2_7 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_u2_7_p n7 cb2 u2_7 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_u2_7 vss_ld u2_7 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_u2_7 u2_7 cb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_u2_8_n n8 ct2 u2_8 vss nmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_u2_8_p n8 cb2 u2_8 vdd pmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={10*ja} psej={10*jp}
Ng_u2_8 vss_ld u2_8 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_u2_8 u2_8 cb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 0: 8 units, 2 nets of 2 on n7 and 2 on n8
Nt_s0a_7_n n7 t0 s0a_7 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s0a_7_p n7 tb0 s0a_7 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s0a_7 vss_ld s0a_7 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s0a_7 s0a_7 tb0 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s0b_7_n n7 t0 s0b_7 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s0b_7_p n7 tb0 s0b_7 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s0b_7 vss_ld s0b_7 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s0b_7 s0b_7 tb0 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s0a_8_n n8 t0 s0a_8 vss nmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s0a_8_p n8 tb0 s0a_8 vdd pmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={10*ja} psej={10*jp}
Ng_s0a_8 vss_ld s0a_8 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s0a_8 s0a_8 tb0 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s0b_8_n n8 t0 s0b_8 vss nmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s0b_8_p n8 tb0 s0b_8 vdd pmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={10*ja} psej={10*jp}
Ng_s0b_8 vss_ld s0b_8 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s0b_8 s0b_8 tb0 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 1: 8 units, 2 nets of 2 on n5 and 2 on n6
Nt_s1a_5_n n5 t1 s1a_5 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s1a_5_p n5 tb1 s1a_5 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s1a_5 vss_ld s1a_5 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s1a_5 s1a_5 tb1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s1b_5_n n5 t1 s1b_5 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s1b_5_p n5 tb1 s1b_5 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s1b_5 vss_ld s1b_5 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s1b_5 s1b_5 tb1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s1a_6_n n6 t1 s1a_6 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s1a_6_p n6 tb1 s1a_6 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s1a_6 vss_ld s1a_6 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s1a_6 s1a_6 tb1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s1b_6_n n6 t1 s1b_6 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s1b_6_p n6 tb1 s1b_6 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s1b_6 vss_ld s1b_6 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s1b_6 s1b_6 tb1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 2: 8 units, 2 nets of 2 on n3 and 2 on n4
Nt_s2a_3_n n3 t2 s2a_3 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s2a_3_p n3 tb2 s2a_3 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s2a_3 vss_ld s2a_3 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s2a_3 s2a_3 tb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s2b_3_n n3 t2 s2b_3 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s2b_3_p n3 tb2 s2b_3 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s2b_3 vss_ld s2b_3 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s2b_3 s2b_3 tb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s2a_4_n n4 t2 s2a_4 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s2a_4_p n4 tb2 s2a_4 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s2a_4 vss_ld s2a_4 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s2a_4 s2a_4 tb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s2b_4_n n4 t2 s2b_4 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s2b_4_p n4 tb2 s2b_4 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s2b_4 vss_ld s2b_4 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s2b_4 s2b_4 tb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 3: 8 units, 2 nets of 2 on n1 and 2 on n2
Nt_s3a_1_n n1 t3 s3a_1 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s3a_1_p n1 tb3 s3a_1 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s3a_1 vss_ld s3a_1 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s3a_1 s3a_1 tb3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s3b_1_n n1 t3 s3b_1 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s3b_1_p n1 tb3 s3b_1 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s3b_1 vss_ld s3b_1 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s3b_1 s3b_1 tb3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s3a_2_n n2 t3 s3a_2 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s3a_2_p n2 tb3 s3a_2 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s3a_2 vss_ld s3a_2 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s3a_2 s3a_2 tb3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s3b_2_n n2 t3 s3b_2 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s3b_2_p n2 tb3 s3b_2 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s3b_2 vss_ld s3b_2 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s3b_2 s3b_2 tb3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 4: 8 units, 2 nets of 2 on n5 and 2 on n6
Nt_s4a_5_n n5 t4 s4a_5 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s4a_5_p n5 tb4 s4a_5 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s4a_5 vss_ld s4a_5 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s4a_5 s4a_5 tb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s4b_5_n n5 t4 s4b_5 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s4b_5_p n5 tb4 s4b_5 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s4b_5 vss_ld s4b_5 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s4b_5 s4b_5 tb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s4a_6_n n6 t4 s4a_6 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s4a_6_p n6 tb4 s4a_6 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s4a_6 vss_ld s4a_6 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s4a_6 s4a_6 tb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s4b_6_n n6 t4 s4b_6 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s4b_6_p n6 tb4 s4b_6 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s4b_6 vss_ld s4b_6 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s4b_6 s4b_6 tb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 5: 8 units, 2 nets of 2 on n3 and 2 on n4
Nt_s5a_3_n n3 t5 s5a_3 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s5a_3_p n3 tb5 s5a_3 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s5a_3 vss_ld s5a_3 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s5a_3 s5a_3 tb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s5b_3_n n3 t5 s5b_3 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s5b_3_p n3 tb5 s5b_3 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s5b_3 vss_ld s5b_3 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s5b_3 s5b_3 tb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s5a_4_n n4 t5 s5a_4 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s5a_4_p n4 tb5 s5a_4 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s5a_4 vss_ld s5a_4 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s5a_4 s5a_4 tb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s5b_4_n n4 t5 s5b_4 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s5b_4_p n4 tb5 s5b_4 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s5b_4 vss_ld s5b_4 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s5b_4 s5b_4 tb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* segment 6: 8 units, 2 nets of 2 on n1 and 2 on n2
Nt_s6a_1_n n1 t6 s6a_1 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s6a_1_p n1 tb6 s6a_1 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s6a_1 vss_ld s6a_1 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s6a_1 s6a_1 tb6 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s6b_1_n n1 t6 s6b_1 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s6b_1_p n1 tb6 s6b_1 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s6b_1 vss_ld s6b_1 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s6b_1 s6b_1 tb6 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s6a_2_n n2 t6 s6a_2 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s6a_2_p n2 tb6 s6a_2 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s6a_2 vss_ld s6a_2 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s6a_2 s6a_2 tb6 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt_s6b_2_n n2 t6 s6b_2 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt_s6b_2_p n2 tb6 s6b_2 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng_s6b_2 vss_ld s6b_2 vss vss nmos_lvt nfin=72 adej={17/33*72*ja} pdej={17/33*72*jp} asej={72*ja} psej={72*jp}
Nk_s6b_2 s6b_2 tb6 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* output split: a1 = not n8 (inverter), b1 = n8 (always-on TG, about one inverter's delay)
Na1_p a1 n8 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Na1_n a1 n8 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nb1_n n8 vdd b1 vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nb1_p n8 vss b1 vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
* gating: a2 = nand(a1, en), b2 = nand(b1, en); en = 0 holds a2 and b2 high, so out and outb low
Na2_pa a2 a1 vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Na2_pe a2 en vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Na2_na a2 a1 a2x vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={0.5*8*ja} psej={0.5*8*jp}
Na2_ne a2x en vss vss nmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
Nb2_pa b2 b1 vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nb2_pe b2 en vdd vdd pmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nb2_na b2 b1 b2x vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={0.5*8*ja} psej={0.5*8*jp}
Nb2_ne b2x en vss vss nmos_lvt nfin=8 adej={0.5*8*ja} pdej={0.5*8*jp} asej={8*ja} psej={8*jp}
* output drivers: out = not a2 (follows in), outb = not b2 (its complement)
Nout_p out a2 vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nout_n out a2 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Noutb_p outb b2 vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Noutb_n outb b2 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
* wire load on every local net
Cw_cb0 cb0 vss {cwire}
Cw_ct0 ct0 vss {cwire}
Cw_cb1 cb1 vss {cwire}
Cw_ct1 ct1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_ct2 ct2 vss {cwire}
Cw_d0x d0x vss {cwire}
Cw_d0y d0y vss {cwire}
Cw_tb0 tb0 vss {cwire}
Cw_d1x d1x vss {cwire}
Cw_tb1 tb1 vss {cwire}
Cw_d2x d2x vss {cwire}
Cw_tb2 tb2 vss {cwire}
Cw_d2y d2y vss {cwire}
Cw_tb3 tb3 vss {cwire}
Cw_tb4 tb4 vss {cwire}
Cw_d4x d4x vss {cwire}
Cw_d4y d4y vss {cwire}
Cw_tb5 tb5 vss {cwire}
Cw_d5x d5x vss {cwire}
Cw_tb6 tb6 vss {cwire}
Cw_d6x d6x vss {cwire}
Cw_d6y d6y vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_vss_ld vss_ld vss {cwire}
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}
Cw_u0_8 u0_8 vss {cwire}
Cw_u1_7 u1_7 vss {cwire}
Cw_u2_7 u2_7 vss {cwire}
Cw_u2_8 u2_8 vss {cwire}
Cw_s0a_7 s0a_7 vss {cwire}
Cw_s0b_7 s0b_7 vss {cwire}
Cw_s0a_8 s0a_8 vss {cwire}
Cw_s0b_8 s0b_8 vss {cwire}
Cw_s1a_5 s1a_5 vss {cwire}
Cw_s1b_5 s1b_5 vss {cwire}
Cw_s1a_6 s1a_6 vss {cwire}
Cw_s1b_6 s1b_6 vss {cwire}
Cw_s2a_3 s2a_3 vss {cwire}
Cw_s2b_3 s2b_3 vss {cwire}
Cw_s2a_4 s2a_4 vss {cwire}
Cw_s2b_4 s2b_4 vss {cwire}
Cw_s3a_1 s3a_1 vss {cwire}
Cw_s3b_1 s3b_1 vss {cwire}
Cw_s3a_2 s3a_2 vss {cwire}
Cw_s3b_2 s3b_2 vss {cwire}
Cw_s4a_5 s4a_5 vss {cwire}
Cw_s4b_5 s4b_5 vss {cwire}
Cw_s4a_6 s4a_6 vss {cwire}
Cw_s4b_6 s4b_6 vss {cwire}
Cw_s5a_3 s5a_3 vss {cwire}
Cw_s5b_3 s5b_3 vss {cwire}
Cw_s5a_4 s5a_4 vss {cwire}
Cw_s5b_4 s5b_4 vss {cwire}
Cw_s6a_1 s6a_1 vss {cwire}
Cw_s6b_1 s6b_1 vss {cwire}
Cw_s6a_2 s6a_2 vss {cwire}
Cw_s6b_2 s6b_2 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_a2x a2x vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_b2x b2x vss {cwire}
.ends strobe_delay
