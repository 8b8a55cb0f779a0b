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
*   A unit is a 5/5-fin TG switch (gates ct_k / cb_k) from a stage node to its own net u<k>_<s>, and
*   the gate of a 36-fin nmos (channel from vss_ld to vss) on that net: a gate load behind a switch.
*   A net holds 1, 2 or 4 units of one bit on one stage (switch and load scaled by the count) and a
*   one-fin keeper (gate cb_k) that holds the net at vss while the bit is 0, so no gate ever floats.
*   The load's drain goes to vss_ld, tied to vss by one always-on device, not to vss itself: a load
*   with drain and source on one net gave singular-matrix warnings in the operating point.
*   Code bit k switches 2^k units (63 in all) in 18 nets:
*     stage      1    2    3    4    5    6    7        8
*     bit 5      4    4    4    4    4    4    4        4
*     bit 4      4    4    4    4
*     bit 3                          4    4
*     bit 2                                    2        2
*     bit 1                                    2
*     bit 0                                             1
*   Every stage carries 8 units at code 63 (stage 8: 7), so no edge is much slower than another.
* Monotonic by construction, how: a code step either adds the bit-0 net (one unit, on n8) or is a
*   carry into bit k, which removes the 2^k - 1 units of bits 0..k-1 and adds the 2^k units of bit k.
*   The units are identical, so the load rises by one unit at every step, and where it sits:
*     into bit 5 (31 to 32): every stage keeps its load and n8 gains a unit;
*     into bit 2 (3 to 4):   n7 keeps its load (2 units for 2), n8 gains a unit;
*     into bit 4 (15 to 16): the 15 units on n5..n8 give way to 16 on n1..n4, four stages earlier
*       on nodes of the same kind (odd: 8 for 8, even: 7 for 8);
*     into bit 3 (7 to 8): the 7 units on n7, n8 give way to 8 on n5, n6 (odd: 4 for 4, even: 3 for 4);
*     into bit 1 (1 to 2): one unit leaves n8 (even) and two arrive on n7 (odd).
*   So at every step but 1 to 2 the load on the odd nodes is unchanged and the load on the even
*   nodes grows by one unit, and each bit's units sit half on odd and half on even nodes from bit 2
*   up, so out's and outb's edges move alike. What a carry loses is at most two nets' own wire load
*   and keeper (18 nets: bits 0..k-1 use at most two nets more than bit k), against the one unit of
*   36 gate fins gained. The remaining first-order assumptions are that a unit weighs the same on
*   nodes of one kind along the line, and (at 1 to 2 only) that two units on an odd node outweigh
*   one on an even node; the delay bench measures every step of both outputs (smallest steps in the
*   table: 0.82 ps at ff, at the carry into bit 1).
*
* Ports, in order:
*   in          in   vdd, 4 GHz     read strobe (from the strobe pin), one 4/4-fin gate
*   c0..c5      in   vdd, static    delay code, c0 the LSB; code 0 is the shortest delay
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
* -j 1` on this netlist, 2026-12-19; out: in's rising edge to out's, outb: in's falling edge to
* outb's rising edge, both at vdd/2; steps and ranges the worse of the two outputs):
*   corner cwire  | code 0 out/outb | code 63 out/outb | range  | step max | step min | skew | out duty
*   tt  0.15 fF   |  50.9 / 50.3 ps |  209.8 / 205.6   | 155.2  | 4.82     | 1.27     | 5.7  | 49.1-51.2 %
*   tt  0.30 fF   |  54.5 / 53.7    |  216.8 / 212.3   | 158.6  | 4.76     | 1.05     | 6.0  | 49.1-51.3
*   ss  0.15 fF   |  64.7 / 63.9    |  258.5 / 252.5   | 188.6  | 5.98     | 1.97     | 6.7  | 49.2-51.3
*   ss  0.30 fF   |  69.8 / 68.8    |  268.1 / 261.8   | 193.0  | 5.51     | 1.51     | 7.0  | 49.4-51.3
*   ff  0.15 fF   |  42.3 / 42.0    |  182.2 / 178.9   | 137.0  | 4.43     | 0.82     | 5.1  | 49.1-51.2
*   ff  0.30 fF   |  44.9 / 44.5    |  187.4 / 183.8   | 139.4  | 4.44     | 0.82     | 5.4  | 49.1-51.2
*   (skew: the largest |outb - out| over the codes, outb's rise against half a period after out's.)
*   The operating point at code 0 converged by dynamic gmin stepping at all six points, with no
*   singular-matrix warning in these runs.
* Gating (bench/blocks/strobe_delay_en.sp, `signoff sim bench/blocks/blocks.toml blk_strobe_delay_en
* --corner C`, code 21, 2026-12-19): with en = 0, out and outb stayed below 1.7 mV at tt, ss and ff;
* once en = 1, out swung rail to rail with a 250 ps period.
* Phase placement: with the earlier line, the lane bench (sign-off run of commit c8da564) put the read
* eye's centre about 230 ps (tt), 239 (ss), 221 (ff) from in to out's rising edge in the phase it
* used, or 125 ps less, 105 / 114 / 96 ps, in the other, where the even and odd slicers swap (the
* logic's word alignment takes either). This line's code 63 lies below the first set at tt and ff
* (209.8 ps against 230, 182.2 against 221), so the second is the one phase for every corner.
* Arithmetic, from the table:
*   tt: 105 - 50.9 = 54 ps above code 0, 209.8 - 105 = 105 ps below code 63 (about code 24);
*       doubled wire 105 - 54.5 = 50 and 216.8 - 105 = 112 ps (about code 22);
*   ss: 114 - 64.7 = 49 and 258.5 - 114 = 144 ps (code 18); doubled wire 44 and 154 ps (code 15);
*   ff:  96 - 42.3 = 54 and 182.2 - 96 = 86 ps (code 27); doubled wire 51 and 91 ps (code 25).
*   The smallest margin is 44 ps (ss, doubled wire), 15 codes. The earlier line ran about 51 ps slower
*   at tt with every wire load doubled; this one runs 3.6 ps slower at code 0 and 7 ps at code 63.
*
* Sizing (ASAP7, l = 20 nm):
*   device            | nfin, m         | role                 | why this size
*   Ncb<k>_p/_n       | 2,2,2,4,8,16, 1 | code complement cb_k | static; drives the pmos switch gates and
*                     |                 |                      | keepers of bit k (5 to 160 fins)
*   Nct<k>_p/_n       | 2,2,2,2,4,8, 1  | code true ct_k       | static; drives the nmos switch gates
*   Ntie              | 8, 1            | vss_ld tie           | carries only the loads' channel charge
*   Ni_p/_n           | 4, 1            | input inverter       | one small gate on the strobe line (100 ohm
*                     |                 |                      | source), fan-out 3 into the first stage
*   Ns<s>_p/_n        | 12, 1           | stage inverter       | drives up to 8 units (288 load fins); out's
*                     |                 |                      | duty stays within 49 to 52 % at ss (table)
*   Nt<k>_<s>_n/_p    | 5 per unit, 1   | switch (TG)          | a seventh of the load's fins: its on-
*                     |                 |                      | resistance times the gate is small against
*                     |                 |                      | the edge, so the unit loads it; off, its
*                     |                 |                      | diffusion adds little to code 0
*   Ng<k>_<s>         | 36 per unit, 1  | unit gate load       | large against a net's wire load (the
*                     |                 |                      | monotonic argument), about 2.5 ps a unit
*                     |                 |                      | at tt behind a 12-fin stage
*   Nk<k>_<s>         | 1, 1            | keeper (gate cb_k)   | smallest device; the same on every net
*   Na1, Nb1_n/_p     | 4, 1            | split inverter, TG   | a light load on n8; the TG matches the
*                     |                 |                      | inverter's delay
*   Na2/Nb2 _pa _pe   | 4, 1            | NAND pull-ups        | as the split
*   Na2/Nb2 _na _ne   | 8, 1            | NAND pull-downs      | two in series, twice the fins
*   Nout, Noutb       | 8, 1            | output drivers       | the slicer's clock buffer (4/3 fins), on out
*                     |                 |                      | also the demux's clock gate (2/2), and wire
*   131 transistors.
*
* Wire load: every net made here (code nets, vss_ld, stage nodes, unit nets, split and gate nodes)
* carries C... net 0 {cwire}. No ideal R or C in this block: the loads are transistor gates, so the
* ideal capacitor spread does not widen the spread of the step between corners.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: the step is not uniform (the units on even nodes weigh differently from those on odd
* nodes, and the carries into bits 3 and 4 move load along the line); out's and outb's ranges differ
* by a few ps, so their skew grows with the code (delay bench). The line keeps toggling while en = 0
* (only the outputs are held). No layout; wire loads are estimates (the doubled-wire rows rerun the
* bench).
* Benches: bench/delay.sp (one transient over all 64 codes; both outputs' step, monotonicity, range,
* code-0 delay, skew and duty; one line a code in the log); bench/blocks/strobe_delay_en.sp (en).
.subckt strobe_delay in c0 c1 c2 c3 c4 c5 out outb en vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* code buffers: cb<k> = not c<k> (pmos switch gates, keeper gates), ct<k> = c<k> (nmos switch gates)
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
Ncb3_p cb3 c3 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ncb3_n cb3 c3 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nct3_p ct3 cb3 vdd vdd pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Nct3_n ct3 cb3 vss vss nmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={2*ja} psej={2*jp}
Ncb4_p cb4 c4 vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Ncb4_n cb4 c4 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nct4_p ct4 cb4 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nct4_n ct4 cb4 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ncb5_p cb5 c5 vdd vdd pmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Ncb5_n cb5 c5 vss vss nmos_lvt nfin=16 adej={16*ja} pdej={16*jp} asej={16*ja} psej={16*jp}
Nct5_p ct5 cb5 vdd vdd pmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
Nct5_n ct5 cb5 vss vss nmos_lvt nfin=8 adej={8*ja} pdej={8*jp} asej={8*ja} psej={8*jp}
* the load gates' drain rail: vss through one always-on device, so that no load has drain and source on one net
Ntie vss_ld vdd vss vss nmos_lvt nfin=8 adej={0.5263*8*ja} pdej={0.5263*8*jp} asej={8*ja} psej={8*jp}
* input inverter: the strobe pin sees one 4/4-fin gate
Ni_p n0 in vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Ni_n n0 in vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
* 8 delay stages: inverter s drives node n<s>
Ns1_p n1 n0 vdd vdd pmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns1_n n1 n0 vss vss nmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns2_p n2 n1 vdd vdd pmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns2_n n2 n1 vss vss nmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns3_p n3 n2 vdd vdd pmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns3_n n3 n2 vss vss nmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns4_p n4 n3 vdd vdd pmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns4_n n4 n3 vss vss nmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns5_p n5 n4 vdd vdd pmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns5_n n5 n4 vss vss nmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns6_p n6 n5 vdd vdd pmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns6_n n6 n5 vss vss nmos_lvt nfin=12 adej={2/3*12*ja} pdej={2/3*12*jp} asej={12*ja} psej={12*jp}
Ns7_p n7 n6 vdd vdd pmos_lvt nfin=12 adej={0.5*12*ja} pdej={0.5*12*jp} asej={12*ja} psej={12*jp}
Ns7_n n7 n6 vss vss nmos_lvt nfin=12 adej={0.5*12*ja} pdej={0.5*12*jp} asej={12*ja} psej={12*jp}
Ns8_p n8 n7 vdd vdd pmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
Ns8_n n8 n7 vss vss nmos_lvt nfin=12 adej={0.6*12*ja} pdej={0.6*12*jp} asej={12*ja} psej={12*jp}
* switched loads: one net u<k>_<s> for bit k on stage s, m units (nfin = m x 5 per switch device, m x 36 load)
*   switch (TG, gates ct<k> / cb<k>) from n<s> to u<k>_<s>; load gate (nmos, channel from vss_ld to vss);
*   keeper (gate cb<k>) holds u<k>_<s> at vss while the bit is 0
* bit 0: 1 unit
Nt0_8_n n8 ct0 u0_8 vss nmos_lvt nfin=5 adej={0.6*5*ja} pdej={0.6*5*jp} asej={0.5*5*ja} psej={0.5*5*jp}
Nt0_8_p n8 cb0 u0_8 vdd pmos_lvt nfin=5 adej={0.6*5*ja} pdej={0.6*5*jp} asej={5*ja} psej={5*jp}
Ng0_8 vss_ld u0_8 vss vss nmos_lvt nfin=36 adej={0.5263*36*ja} pdej={0.5263*36*jp} asej={36*ja} psej={36*jp}
Nk0_8 u0_8 cb0 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 1: 2 units
Nt1_7_n n7 ct1 u1_7 vss nmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt1_7_p n7 cb1 u1_7 vdd pmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={10*ja} psej={10*jp}
Ng1_7 vss_ld u1_7 vss vss nmos_lvt nfin=72 adej={0.5263*72*ja} pdej={0.5263*72*jp} asej={72*ja} psej={72*jp}
Nk1_7 u1_7 cb1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 2: 4 units
Nt2_7_n n7 ct2 u2_7 vss nmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt2_7_p n7 cb2 u2_7 vdd pmos_lvt nfin=10 adej={0.5*10*ja} pdej={0.5*10*jp} asej={10*ja} psej={10*jp}
Ng2_7 vss_ld u2_7 vss vss nmos_lvt nfin=72 adej={0.5263*72*ja} pdej={0.5263*72*jp} asej={72*ja} psej={72*jp}
Nk2_7 u2_7 cb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt2_8_n n8 ct2 u2_8 vss nmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={0.5*10*ja} psej={0.5*10*jp}
Nt2_8_p n8 cb2 u2_8 vdd pmos_lvt nfin=10 adej={0.6*10*ja} pdej={0.6*10*jp} asej={10*ja} psej={10*jp}
Ng2_8 vss_ld u2_8 vss vss nmos_lvt nfin=72 adej={0.5263*72*ja} pdej={0.5263*72*jp} asej={72*ja} psej={72*jp}
Nk2_8 u2_8 cb2 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 3: 8 units
Nt3_5_n n5 ct3 u3_5 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt3_5_p n5 cb3 u3_5 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng3_5 vss_ld u3_5 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk3_5 u3_5 cb3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt3_6_n n6 ct3 u3_6 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt3_6_p n6 cb3 u3_6 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng3_6 vss_ld u3_6 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk3_6 u3_6 cb3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 4: 16 units
Nt4_1_n n1 ct4 u4_1 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt4_1_p n1 cb4 u4_1 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng4_1 vss_ld u4_1 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk4_1 u4_1 cb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt4_2_n n2 ct4 u4_2 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt4_2_p n2 cb4 u4_2 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng4_2 vss_ld u4_2 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk4_2 u4_2 cb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt4_3_n n3 ct4 u4_3 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt4_3_p n3 cb4 u4_3 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng4_3 vss_ld u4_3 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk4_3 u4_3 cb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt4_4_n n4 ct4 u4_4 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt4_4_p n4 cb4 u4_4 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng4_4 vss_ld u4_4 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk4_4 u4_4 cb4 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* bit 5: 32 units
Nt5_1_n n1 ct5 u5_1 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_1_p n1 cb5 u5_1 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng5_1 vss_ld u5_1 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_1 u5_1 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_2_n n2 ct5 u5_2 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_2_p n2 cb5 u5_2 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng5_2 vss_ld u5_2 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_2 u5_2 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_3_n n3 ct5 u5_3 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_3_p n3 cb5 u5_3 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng5_3 vss_ld u5_3 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_3 u5_3 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_4_n n4 ct5 u5_4 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_4_p n4 cb5 u5_4 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng5_4 vss_ld u5_4 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_4 u5_4 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_5_n n5 ct5 u5_5 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_5_p n5 cb5 u5_5 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng5_5 vss_ld u5_5 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_5 u5_5 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_6_n n6 ct5 u5_6 vss nmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_6_p n6 cb5 u5_6 vdd pmos_lvt nfin=20 adej={2/3*20*ja} pdej={2/3*20*jp} asej={20*ja} psej={20*jp}
Ng5_6 vss_ld u5_6 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_6 u5_6 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_7_n n7 ct5 u5_7 vss nmos_lvt nfin=20 adej={0.5*20*ja} pdej={0.5*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_7_p n7 cb5 u5_7 vdd pmos_lvt nfin=20 adej={0.5*20*ja} pdej={0.5*20*jp} asej={20*ja} psej={20*jp}
Ng5_7 vss_ld u5_7 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_7 u5_7 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nt5_8_n n8 ct5 u5_8 vss nmos_lvt nfin=20 adej={0.6*20*ja} pdej={0.6*20*jp} asej={0.5*20*ja} psej={0.5*20*jp}
Nt5_8_p n8 cb5 u5_8 vdd pmos_lvt nfin=20 adej={0.6*20*ja} pdej={0.6*20*jp} asej={20*ja} psej={20*jp}
Ng5_8 vss_ld u5_8 vss vss nmos_lvt nfin=144 adej={0.5263*144*ja} pdej={0.5263*144*jp} asej={144*ja} psej={144*jp}
Nk5_8 u5_8 cb5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* output split: a1 = not n8 (inverter), b1 = n8 (always-on TG, about one inverter's delay)
Na1_p a1 n8 vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Na1_n a1 n8 vss vss nmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Nb1_n n8 vdd b1 vss nmos_lvt nfin=4 adej={0.6*4*ja} pdej={0.6*4*jp} asej={4*ja} psej={4*jp}
Nb1_p n8 vss b1 vdd pmos_lvt nfin=4 adej={0.6*4*ja} pdej={0.6*4*jp} asej={4*ja} psej={4*jp}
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
Cw_cb1 cb1 vss {cwire}
Cw_cb2 cb2 vss {cwire}
Cw_cb3 cb3 vss {cwire}
Cw_cb4 cb4 vss {cwire}
Cw_cb5 cb5 vss {cwire}
Cw_ct0 ct0 vss {cwire}
Cw_ct1 ct1 vss {cwire}
Cw_ct2 ct2 vss {cwire}
Cw_ct3 ct3 vss {cwire}
Cw_ct4 ct4 vss {cwire}
Cw_ct5 ct5 vss {cwire}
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
Cw_u3_5 u3_5 vss {cwire}
Cw_u3_6 u3_6 vss {cwire}
Cw_u4_1 u4_1 vss {cwire}
Cw_u4_2 u4_2 vss {cwire}
Cw_u4_3 u4_3 vss {cwire}
Cw_u4_4 u4_4 vss {cwire}
Cw_u5_1 u5_1 vss {cwire}
Cw_u5_2 u5_2 vss {cwire}
Cw_u5_3 u5_3 vss {cwire}
Cw_u5_4 u5_4 vss {cwire}
Cw_u5_5 u5_5 vss {cwire}
Cw_u5_6 u5_6 vss {cwire}
Cw_u5_7 u5_7 vss {cwire}
Cw_u5_8 u5_8 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
Cw_a2x a2x vss {cwire}
Cw_b2x b2x vss {cwire}
.ends strobe_delay
