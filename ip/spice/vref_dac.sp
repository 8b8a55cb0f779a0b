* vref_dac: 6-bit resistor-string DAC for the receiver's reference, vref = VDDQ x (0.60 + 0.35 x
* code / 63); in the receive path, into the gate of rx_preamp's vref input.
*
* Topology:
*   vss - Rbot (108 Ru) - t0 - 63 x Ru - t63 - Rtop (9 Ru) - vddq: 180 Ru in all, so tap j sits at
*   (108 + j) / 180 = 0.60 + 0.35 j / 63 of VDDQ. A tree of pmos switches in three levels of 4:1
*   picks one tap: level 1 (c1 c0) joins tap 4g + j to node m1_g, level 2 (c3 c2) joins m1_(4h + j)
*   to m2_h, level 3 (c5 c4) joins m2_j to vref: three switches in series from any tap, exactly one
*   path on. Each level's two code bits go through a 2-to-4 decoder (two inverters and four NAND2
*   on vddq) whose active-low select sk_bj turns on the switches of value j. pmos alone suffice,
*   since every tap sits at 60 % of VDDQ or more: the on switch has 0.40 V (ss) or more of
*   source-to-gate drive; an nmos half, as in a transmission gate, would have at most 0.3 V (ff) and
*   add little but devices. The decoupling on vref, 100 fF in all, holds it against the preamp's
*   kickback through its gate-drain capacitance, and is split between vddq (Cdec_q, 76 fF) and vss
*   (Cdec_s, 24 fF) so that vref follows VDDQ at high frequency as it does at DC: the read levels
*   at the pad ride on VDDQ (the termination is to VDDQ), and with all of it to vss vref stopped
*   following VDDQ above about 15 MHz (tens of kohm of tree and tap into 100 fF). With the split,
*   vref's share of a fast VDDQ step is the capacitive divider's, (Cdec_q + the parasitics to
*   vddq) / (all of vref's capacitance), made equal to the DC share at the trained codes: the
*   resistive path and the capacitive one then agree, and vref moves with VDDQ at once and stays.
*
* Ports, in order:
*   c0..c5      in   vdd (= vddq level), static   Vref code, c0 the LSB; each sees one inverter
*                                                 and two NAND2 inputs (three 1-fin gates)
*   vref        out  analog, static               60 to 95 % of VDDQ, to rx_preamp's gate only
*   vddq vss    supplies (the string and the decoders run from vddq)
*
* Operating point: string 180 x 200 ohm = 36 kohm, so about 19.4 uA at 0.7 V (14 uW). Why this
* current: the tap's source resistance is at most 36k x 0.6 x 0.4 = 8.6 kohm, small beside the
* three series switches at the low taps, so settling is set by the tree, not the string; a lower
* current would slow settling and raise the error from the off switches' leakage into the taps; a
* higher one buys nothing for a static gate load and costs supply current in every burst. The
* ratios hold over the resistor spread, so vref tracks VDDQ at every corner; the output carries no
* DC load (a gate), so the switches drop no DC voltage but for leakage.
* Block bench figures (schematic, transistors; the preamp's gate as load; runs `signoff sim
* bench/blocks/blocks.toml blk_vref_dac --corner C -j 1 --at cwire=0.15e-15` on this file at
* commit 7e24744):
*   corner | inl_mv | dnl_mv | istring_ua | settle_up_ns (0 -> 63) | settle_dn_ns (63 -> 0)
*   tt     | 0.0022 | 0.0011 | 19.4       | 7.6                    | 15.6
*   ss     | 0.086  | 0.042  | 15.4       | 13.2                   | 26.2
*   ff     | 0.0004 | 0.0004 | 25.5       | 4.6                    | 9.3
* (settling: from the code step until vref stays within 1 mV, either side, of the new code's
* operating-point value; one code step, lsb_mv, is 3.69 (ss) to 4.08 mV (ff).)
* The same bench with rx_preamp's present input pair (48-fin gates, 12 before) as the load and the
* four-code steps added (4 -> 0, 0 -> 4, 16 -> 12, 12 -> 16; settle_small_ns the worst), at commit
* 130afce (this file unchanged; ss_2x: every wire load doubled, `--at cwire=0.30e-15`):
*   corner | settle_up_ns | settle_dn_ns | settle_small_ns | vq_follow_fast | vq_track_mv
*   tt     | 7.6          | 15.8         | 8.4 (4 -> 0)    | 0.984          | 0.45
*   ss     | 13.3         | 26.5         | 13.9 (4 -> 0)   | 1.000          | 0.24
*   ss_2x  | 13.3         | 26.6         | 13.9 (4 -> 0)   | 0.988          | 0.59
*   ff     | 4.7          | 9.4          | 5.0 (4 -> 0)    | 0.965          | 0.90
* inl, dnl and the string current as in the table above. The sequencer's burst engine waits 22 ns
* after a Vref step of up to four codes and 42 ns after a larger one (ip/rtl/sequencer.sv), 1.58x
* the ss figures. With the present preamp as the load, vq_follow_fast moved from 0.997 / 1.010 /
* 0.982 (tt / ss / ff, table above) to 0.984 / 1.000 / 0.965 and vq_track_mv to at most 0.90 mV
* (ff); which of the preamp's changes moved them was not isolated, and the split decoupling was not
* resized for it.
* VDDQ step of 35 mV in 100 ps behind 1 ohm at code 24, same runs: vref's fractional change over
* VDDQ's 0.1 ns after the edge (fast) and 58 ns after the step (settled), and the worst error
* against vref0 x vddq / vddq0 (the read levels' fractional change is VDDQ's, 1):
*   corner | fast: all to vss, split | settled: all to vss, split | track_mv: all to vss, split
*   tt     | 0.047, 0.997            | 1.000, 1.000               | 25.3, 0.27
*   ss     | 0.026, 1.010            | 0.9999, 0.9999             | 25.5, 0.50
*   ff     | 0.082, 0.982            | 1.000, 1.000               | 25.1, 0.50
* ("all to vss": 100 fF from vref to vss, the same bench on the previous version of this file at
* commit a1d1358; its other figures equal the table above's
* within 0.001 ns and 0.2 uV.)
* The block took 276 devices with a six-level transmission-gate tree; it now takes 144 (84 switches,
* 60 in the decoders), and two capacitors.
*
* Sizing (ASAP7, l = 20 nm):
*   device          | nfin, m | role                  | why this size
*   Rbot, Rs*, Rtop | 108, 1, 9 x 200 ohm | string    | ratios set the taps; 36 kohm total sets 19.4 uA
*   Nw1_*, Nw2_*, Nw3_* | 2, 1 | tree switch (pmos)  | no DC current flows, so only the settling time
*                   |         |                       | counts: the weakest path (tap 0, 0.40 V of drive
*                   |         |                       | at ss) into Cdec_* (120 fF at ss) settles in
*                   |         |                       | 26 ns with 2 fins (table above), a margin of
*                   |         |                       | more than 3x on 100 ns; wider switches add
*                   |         |                       | leakage and node capacitance for a margin not
*                   |         |                       | needed (the device count does not change with
*                   |         |                       | nfin; other fin counts were not simulated)
*   Ninv_c*         | 1/1, 1  | code complement       | static
*   Nd*_* (NAND2)   | 1/1, 1  | select decoder        | static; each select drives 16 (level 1), 4
*                   |         |                       | (level 2) or 1 (level 3) switch gates, a few fF
*   Cdec_q, Cdec_s  | 76, 24 fF | vref decoupling     | 100 fF in all holds vref against the preamp's
*                   |         |                       | kickback (not measured on its own here); time
*                   |         |                       | constant about 3 ns at tt with the tree
*                   |         |                       | (settle_dn_ns / ln 245). The split: vref's
*                   |         |                       | fast share of VDDQ is (Cdec_q + Pq) / (100 fF
*                   |         |                       | + Pq + Ps), to equal the DC share 0.60 + 0.35 x
*                   |         |                       | 24 / 63 = 0.733 at code 24 (Vref trained 24 at
*                   |         |                       | tt and ss, 23 at ff, sign-off run of commit
*                   |         |                       | b3a891a; 0.719 to 0.739 over codes 23 to 25).
*                   |         |                       | The parasitics, from the bench's fast figure
*                   |         |                       | at tt on three splits: Pq about 3.7 fF (most
*                   |         |                       | likely the level-3 switches' bodies and off
*                   |         |                       | gates, on vddq; not isolated by a run), Ps
*                   |         |                       | about 5.5 fF (the preamp's gate, the wires);
*                   |         |                       | so 0.733 x 109 fF - 3.7 fF = 76 fF (below).
* The splits tried (Cdec_q : Cdec_s, fF; the bench at tt; fast figure, track_mv): 0 : 100 gave
* 0.047, 25.3 mV (commit a1d1358); 50 : 50 gave 0.672, 8.5 mV; 73 : 27 (the
* DC share alone) 0.960, 1.06 mV (the bench's deck at tt of commit 7e24744 with the two capacitors
* edited in its copy of the cells, ngspice by hand);
* 76 : 24 gives 0.997, 0.27 mV. Half and half is not close: vref would take only two thirds of
* VDDQ's fractional change at first, and 8.5 mV of a 35 mV step would reach the read as an error
* of vref against the read levels' middle for a few ns.
*
* Wire load: every net made here (taps, tree nodes, decoder nets and the NAND2 stack nodes) carries
* C... net 0 {cwire}; vref is a port, loaded by the level above. Ideal resistors carry {rspread},
* the capacitors {cspread}.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: the output resistance depends on the code (tap position and tree), tens of kohm;
* fine for a gate, not for a resistive load. Code inputs are taken at vddq level (vdd = vddq).
* The split matches the DC share at one code: away from the trained codes vref's fast share of a
* VDDQ step stays about 0.73 while the DC share runs from 0.60 (code 0) to 0.95 (code 63), so the
* fast figure would be about 1.22 to 0.77 there (the divider's arithmetic; only code 24 is run).
* VDDQ noise above about 15 MHz now reaches vref at that share, as it reaches the read levels.
* vref starts with VDDQ: from 0 V on every node it follows a VDDQ ramp; held at its operating
* point (an initial condition) while VDDQ rises from 0, it is pushed up by about 0.73 x VDDQ and
* relaxes through the tree (time constant a few ns).
* While the code changes, a level's decoder may briefly select two switches or none; the settling
* figures (all six bits stepping at once) include that.
* inl_mv is highest at ss (hot), where the off switches leak most; the bench does not separate the
* leakage's share from the string's.
* Bench: bench/blocks/vref_dac.sp (vref at all 64 codes: inl_mv, dnl_mv, istring_ua; settling;
* a VDDQ step at code 24: vq_follow_fast, vq_follow_settled, vq_track_mv).

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* code decoders on vddq: pair k = (c[2k+1], c[2k]) gives four active-low selects sk_b0..sk_b3;
* sk_bj is low when the pair's value is j (NAND2 of the true or complement bits)
* decoder 0: c0 c1
Ninv_c0_p c0_b c0 vddq vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c0_n c0_b c0 vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c1_p c1_b c1 vddq vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c1_n c1_b c1 vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nd0_0_pa s0_b0 c0_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_0_pb s0_b0 c1_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_0_na s0_b0 c0_b d0_0_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd0_0_nb d0_0_m c1_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_1_pa s0_b1 c0 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_1_pb s0_b1 c1_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_1_na s0_b1 c0 d0_1_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd0_1_nb d0_1_m c1_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_2_pa s0_b2 c0_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_2_pb s0_b2 c1 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_2_na s0_b2 c0_b d0_2_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd0_2_nb d0_2_m c1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_3_pa s0_b3 c0 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_3_pb s0_b3 c1 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd0_3_na s0_b3 c0 d0_3_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd0_3_nb d0_3_m c1 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* decoder 1: c2 c3
Ninv_c2_p c2_b c2 vddq vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c2_n c2_b c2 vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c3_p c3_b c3 vddq vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c3_n c3_b c3 vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nd1_0_pa s1_b0 c2_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_0_pb s1_b0 c3_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_0_na s1_b0 c2_b d1_0_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd1_0_nb d1_0_m c3_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_1_pa s1_b1 c2 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_1_pb s1_b1 c3_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_1_na s1_b1 c2 d1_1_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd1_1_nb d1_1_m c3_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_2_pa s1_b2 c2_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_2_pb s1_b2 c3 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_2_na s1_b2 c2_b d1_2_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd1_2_nb d1_2_m c3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_3_pa s1_b3 c2 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_3_pb s1_b3 c3 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd1_3_na s1_b3 c2 d1_3_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd1_3_nb d1_3_m c3 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* decoder 2: c4 c5
Ninv_c4_p c4_b c4 vddq vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c4_n c4_b c4 vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c5_p c5_b c5 vddq vddq pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Ninv_c5_n c5_b c5 vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nd2_0_pa s2_b0 c4_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_0_pb s2_b0 c5_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_0_na s2_b0 c4_b d2_0_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd2_0_nb d2_0_m c5_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_1_pa s2_b1 c4 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_1_pb s2_b1 c5_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_1_na s2_b1 c4 d2_1_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd2_1_nb d2_1_m c5_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_2_pa s2_b2 c4_b vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_2_pb s2_b2 c5 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_2_na s2_b2 c4_b d2_2_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd2_2_nb d2_2_m c5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_3_pa s2_b3 c4 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_3_pb s2_b3 c5 vddq vddq pmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
Nd2_3_na s2_b3 c4 d2_3_m vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={0.5*1*ja} psej={0.5*1*jp}
Nd2_3_nb d2_3_m c5 vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* resistor string: 108 units below tap 0, 63 units between taps 0 and 63, 9 units above tap 63
Rbot vss t0 {21600*rspread}
Rs0 t0 t1 {200*rspread}
Rs1 t1 t2 {200*rspread}
Rs2 t2 t3 {200*rspread}
Rs3 t3 t4 {200*rspread}
Rs4 t4 t5 {200*rspread}
Rs5 t5 t6 {200*rspread}
Rs6 t6 t7 {200*rspread}
Rs7 t7 t8 {200*rspread}
Rs8 t8 t9 {200*rspread}
Rs9 t9 t10 {200*rspread}
Rs10 t10 t11 {200*rspread}
Rs11 t11 t12 {200*rspread}
Rs12 t12 t13 {200*rspread}
Rs13 t13 t14 {200*rspread}
Rs14 t14 t15 {200*rspread}
Rs15 t15 t16 {200*rspread}
Rs16 t16 t17 {200*rspread}
Rs17 t17 t18 {200*rspread}
Rs18 t18 t19 {200*rspread}
Rs19 t19 t20 {200*rspread}
Rs20 t20 t21 {200*rspread}
Rs21 t21 t22 {200*rspread}
Rs22 t22 t23 {200*rspread}
Rs23 t23 t24 {200*rspread}
Rs24 t24 t25 {200*rspread}
Rs25 t25 t26 {200*rspread}
Rs26 t26 t27 {200*rspread}
Rs27 t27 t28 {200*rspread}
Rs28 t28 t29 {200*rspread}
Rs29 t29 t30 {200*rspread}
Rs30 t30 t31 {200*rspread}
Rs31 t31 t32 {200*rspread}
Rs32 t32 t33 {200*rspread}
Rs33 t33 t34 {200*rspread}
Rs34 t34 t35 {200*rspread}
Rs35 t35 t36 {200*rspread}
Rs36 t36 t37 {200*rspread}
Rs37 t37 t38 {200*rspread}
Rs38 t38 t39 {200*rspread}
Rs39 t39 t40 {200*rspread}
Rs40 t40 t41 {200*rspread}
Rs41 t41 t42 {200*rspread}
Rs42 t42 t43 {200*rspread}
Rs43 t43 t44 {200*rspread}
Rs44 t44 t45 {200*rspread}
Rs45 t45 t46 {200*rspread}
Rs46 t46 t47 {200*rspread}
Rs47 t47 t48 {200*rspread}
Rs48 t48 t49 {200*rspread}
Rs49 t49 t50 {200*rspread}
Rs50 t50 t51 {200*rspread}
Rs51 t51 t52 {200*rspread}
Rs52 t52 t53 {200*rspread}
Rs53 t53 t54 {200*rspread}
Rs54 t54 t55 {200*rspread}
Rs55 t55 t56 {200*rspread}
Rs56 t56 t57 {200*rspread}
Rs57 t57 t58 {200*rspread}
Rs58 t58 t59 {200*rspread}
Rs59 t59 t60 {200*rspread}
Rs60 t60 t61 {200*rspread}
Rs61 t61 t62 {200*rspread}
Rs62 t62 t63 {200*rspread}
Rtop t63 vddq {1800*rspread}
* switch tree, three levels of 4:1 pmos switches; a switch conducts while its select is low
* level 1 (c1 c0): taps 4g..4g+3 to node m1_g
Nw1_0_0 t0 s0_b0 m1_0 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_0_1 t1 s0_b1 m1_0 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_0_2 t2 s0_b2 m1_0 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_0_3 t3 s0_b3 m1_0 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_1_0 t4 s0_b0 m1_1 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_1_1 t5 s0_b1 m1_1 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_1_2 t6 s0_b2 m1_1 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_1_3 t7 s0_b3 m1_1 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_2_0 t8 s0_b0 m1_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_2_1 t9 s0_b1 m1_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_2_2 t10 s0_b2 m1_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_2_3 t11 s0_b3 m1_2 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_3_0 t12 s0_b0 m1_3 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_3_1 t13 s0_b1 m1_3 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_3_2 t14 s0_b2 m1_3 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_3_3 t15 s0_b3 m1_3 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_4_0 t16 s0_b0 m1_4 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_4_1 t17 s0_b1 m1_4 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_4_2 t18 s0_b2 m1_4 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_4_3 t19 s0_b3 m1_4 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_5_0 t20 s0_b0 m1_5 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_5_1 t21 s0_b1 m1_5 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_5_2 t22 s0_b2 m1_5 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_5_3 t23 s0_b3 m1_5 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_6_0 t24 s0_b0 m1_6 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_6_1 t25 s0_b1 m1_6 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_6_2 t26 s0_b2 m1_6 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_6_3 t27 s0_b3 m1_6 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_7_0 t28 s0_b0 m1_7 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_7_1 t29 s0_b1 m1_7 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_7_2 t30 s0_b2 m1_7 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_7_3 t31 s0_b3 m1_7 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_8_0 t32 s0_b0 m1_8 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_8_1 t33 s0_b1 m1_8 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_8_2 t34 s0_b2 m1_8 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_8_3 t35 s0_b3 m1_8 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_9_0 t36 s0_b0 m1_9 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_9_1 t37 s0_b1 m1_9 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_9_2 t38 s0_b2 m1_9 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_9_3 t39 s0_b3 m1_9 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_10_0 t40 s0_b0 m1_10 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_10_1 t41 s0_b1 m1_10 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_10_2 t42 s0_b2 m1_10 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_10_3 t43 s0_b3 m1_10 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_11_0 t44 s0_b0 m1_11 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_11_1 t45 s0_b1 m1_11 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_11_2 t46 s0_b2 m1_11 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_11_3 t47 s0_b3 m1_11 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_12_0 t48 s0_b0 m1_12 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_12_1 t49 s0_b1 m1_12 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_12_2 t50 s0_b2 m1_12 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_12_3 t51 s0_b3 m1_12 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_13_0 t52 s0_b0 m1_13 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_13_1 t53 s0_b1 m1_13 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_13_2 t54 s0_b2 m1_13 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_13_3 t55 s0_b3 m1_13 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_14_0 t56 s0_b0 m1_14 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_14_1 t57 s0_b1 m1_14 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_14_2 t58 s0_b2 m1_14 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_14_3 t59 s0_b3 m1_14 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_15_0 t60 s0_b0 m1_15 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_15_1 t61 s0_b1 m1_15 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_15_2 t62 s0_b2 m1_15 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw1_15_3 t63 s0_b3 m1_15 vddq pmos_lvt nfin=2 adej={2*ja} pdej={2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
* level 2 (c3 c2): nodes m1_4h..m1_4h+3 to node m2_h
Nw2_0_0 m1_0 s1_b0 m2_0 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_0_1 m1_1 s1_b1 m2_0 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_0_2 m1_2 s1_b2 m2_0 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_0_3 m1_3 s1_b3 m2_0 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_1_0 m1_4 s1_b0 m2_1 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_1_1 m1_5 s1_b1 m2_1 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_1_2 m1_6 s1_b2 m2_1 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_1_3 m1_7 s1_b3 m2_1 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_2_0 m1_8 s1_b0 m2_2 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_2_1 m1_9 s1_b1 m2_2 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_2_2 m1_10 s1_b2 m2_2 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_2_3 m1_11 s1_b3 m2_2 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_3_0 m1_12 s1_b0 m2_3 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_3_1 m1_13 s1_b1 m2_3 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_3_2 m1_14 s1_b2 m2_3 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
Nw2_3_3 m1_15 s1_b3 m2_3 vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={0.6*2*ja} psej={0.6*2*jp}
* level 3 (c5 c4): nodes m2_0..m2_3 to vref
Nw3_0 m2_0 s2_b0 vref vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={2*ja} psej={2*jp}
Nw3_1 m2_1 s2_b1 vref vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={2*ja} psej={2*jp}
Nw3_2 m2_2 s2_b2 vref vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={2*ja} psej={2*jp}
Nw3_3 m2_3 s2_b3 vref vddq pmos_lvt nfin=2 adej={0.6*2*ja} pdej={0.6*2*jp} asej={2*ja} psej={2*jp}
* decoupling on vref, split between vddq and vss (76 : 24, see the sizing table)
Cdec_q vref vddq {76f*cspread}
Cdec_s vref vss {24f*cspread}
* wire load on every local net (vref is a port: the level above loads it)
Cw_c0_b c0_b vss {cwire}
Cw_c1_b c1_b vss {cwire}
Cw_c2_b c2_b vss {cwire}
Cw_c3_b c3_b vss {cwire}
Cw_c4_b c4_b vss {cwire}
Cw_c5_b c5_b vss {cwire}
Cw_s0_b0 s0_b0 vss {cwire}
Cw_d0_0_m d0_0_m vss {cwire}
Cw_s0_b1 s0_b1 vss {cwire}
Cw_d0_1_m d0_1_m vss {cwire}
Cw_s0_b2 s0_b2 vss {cwire}
Cw_d0_2_m d0_2_m vss {cwire}
Cw_s0_b3 s0_b3 vss {cwire}
Cw_d0_3_m d0_3_m vss {cwire}
Cw_s1_b0 s1_b0 vss {cwire}
Cw_d1_0_m d1_0_m vss {cwire}
Cw_s1_b1 s1_b1 vss {cwire}
Cw_d1_1_m d1_1_m vss {cwire}
Cw_s1_b2 s1_b2 vss {cwire}
Cw_d1_2_m d1_2_m vss {cwire}
Cw_s1_b3 s1_b3 vss {cwire}
Cw_d1_3_m d1_3_m vss {cwire}
Cw_s2_b0 s2_b0 vss {cwire}
Cw_d2_0_m d2_0_m vss {cwire}
Cw_s2_b1 s2_b1 vss {cwire}
Cw_d2_1_m d2_1_m vss {cwire}
Cw_s2_b2 s2_b2 vss {cwire}
Cw_d2_2_m d2_2_m vss {cwire}
Cw_s2_b3 s2_b3 vss {cwire}
Cw_d2_3_m d2_3_m vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_t3 t3 vss {cwire}
Cw_t4 t4 vss {cwire}
Cw_t5 t5 vss {cwire}
Cw_t6 t6 vss {cwire}
Cw_t7 t7 vss {cwire}
Cw_t8 t8 vss {cwire}
Cw_t9 t9 vss {cwire}
Cw_t10 t10 vss {cwire}
Cw_t11 t11 vss {cwire}
Cw_t12 t12 vss {cwire}
Cw_t13 t13 vss {cwire}
Cw_t14 t14 vss {cwire}
Cw_t15 t15 vss {cwire}
Cw_t16 t16 vss {cwire}
Cw_t17 t17 vss {cwire}
Cw_t18 t18 vss {cwire}
Cw_t19 t19 vss {cwire}
Cw_t20 t20 vss {cwire}
Cw_t21 t21 vss {cwire}
Cw_t22 t22 vss {cwire}
Cw_t23 t23 vss {cwire}
Cw_t24 t24 vss {cwire}
Cw_t25 t25 vss {cwire}
Cw_t26 t26 vss {cwire}
Cw_t27 t27 vss {cwire}
Cw_t28 t28 vss {cwire}
Cw_t29 t29 vss {cwire}
Cw_t30 t30 vss {cwire}
Cw_t31 t31 vss {cwire}
Cw_t32 t32 vss {cwire}
Cw_t33 t33 vss {cwire}
Cw_t34 t34 vss {cwire}
Cw_t35 t35 vss {cwire}
Cw_t36 t36 vss {cwire}
Cw_t37 t37 vss {cwire}
Cw_t38 t38 vss {cwire}
Cw_t39 t39 vss {cwire}
Cw_t40 t40 vss {cwire}
Cw_t41 t41 vss {cwire}
Cw_t42 t42 vss {cwire}
Cw_t43 t43 vss {cwire}
Cw_t44 t44 vss {cwire}
Cw_t45 t45 vss {cwire}
Cw_t46 t46 vss {cwire}
Cw_t47 t47 vss {cwire}
Cw_t48 t48 vss {cwire}
Cw_t49 t49 vss {cwire}
Cw_t50 t50 vss {cwire}
Cw_t51 t51 vss {cwire}
Cw_t52 t52 vss {cwire}
Cw_t53 t53 vss {cwire}
Cw_t54 t54 vss {cwire}
Cw_t55 t55 vss {cwire}
Cw_t56 t56 vss {cwire}
Cw_t57 t57 vss {cwire}
Cw_t58 t58 vss {cwire}
Cw_t59 t59 vss {cwire}
Cw_t60 t60 vss {cwire}
Cw_t61 t61 vss {cwire}
Cw_t62 t62 vss {cwire}
Cw_t63 t63 vss {cwire}
Cw_m1_0 m1_0 vss {cwire}
Cw_m1_1 m1_1 vss {cwire}
Cw_m1_2 m1_2 vss {cwire}
Cw_m1_3 m1_3 vss {cwire}
Cw_m1_4 m1_4 vss {cwire}
Cw_m1_5 m1_5 vss {cwire}
Cw_m1_6 m1_6 vss {cwire}
Cw_m1_7 m1_7 vss {cwire}
Cw_m1_8 m1_8 vss {cwire}
Cw_m1_9 m1_9 vss {cwire}
Cw_m1_10 m1_10 vss {cwire}
Cw_m1_11 m1_11 vss {cwire}
Cw_m1_12 m1_12 vss {cwire}
Cw_m1_13 m1_13 vss {cwire}
Cw_m1_14 m1_14 vss {cwire}
Cw_m1_15 m1_15 vss {cwire}
Cw_m2_0 m2_0 vss {cwire}
Cw_m2_1 m2_1 vss {cwire}
Cw_m2_2 m2_2 vss {cwire}
Cw_m2_3 m2_3 vss {cwire}
.ends vref_dac
