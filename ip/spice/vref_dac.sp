* vref_dac: 6-bit resistor-string DAC for the receiver's reference, vref = VDDQ x (0.60 + 0.35 x
* code / 63); in the receive path, into the gate of rx_preamp's vref input.
*
* Topology:
*   vss - Rbot (108 Ru) - t0 - 63 x Ru - t63 - Rtop (9 Ru) - vddq: 180 Ru in all (Ru = 20 ohm), so
*   tap j sits at (108 + j) / 180 = 0.60 + 0.35 j / 63 of VDDQ. A tree of pmos switches in three
*   levels of 4:1 picks one tap: level 1 (c1 c0) joins tap 4g + j to node m1_g, level 2 (c3 c2)
*   joins m1_(4h + j) to m2_h, level 3 (c5 c4) joins m2_j to vref: three switches in series from
*   any tap, exactly one path on. Each level's two code bits go through a 2-to-4 decoder (two
*   inverters and four NAND2 on vddq) whose active-low select sk_bj turns on the switches of value
*   j. pmos alone suffice, since every tap sits at 60 % of VDDQ or more: the on switch has 0.40 V
*   (ss) or more of source-to-gate drive; an nmos half, as in a transmission gate, would have at
*   most 0.3 V (ff) and add little but devices.
*   The decoupling on vref, 1.5 pF in all, holds vref at the slicers' instants: the preamp's
*   48-fin vref device couples its source (the tail node, which follows the pad's data) and its
*   drain (outp, which carries the data and the slicers' kickback) onto its gate, so each bit
*   moves a charge onto vref, and vref moves by that charge over vref's capacitance: with 100 fF
*   vref spanned 4.05 mV over the slicers' instants of the read burst at tt and 4.14 mV with every
*   wire load doubled (vref_pp_mv; `signoff sim signoff/dataslice.toml lane --corner tt -j 1` with
*   the circuits of commit fd62d5a, schematic, 127 read bits; the doubled-wire point's figure
*   computed after the run by bench/lane.py's vref_pp_at_instants from its waveforms); at 1.5 pF
*   the same charge moves it 15 times less (lane figures of this version below).
*   The decoupling is split between vddq (Cdec_q, 1100 fF) and vss (Cdec_s, 400 fF) so that vref
*   follows VDDQ at high frequency as it does at DC: the read levels at the pad ride on VDDQ (the
*   termination is to VDDQ), so vref's share of a fast VDDQ step, the capacitive divider's
*   (Cdec_q + the parasitics to vddq) / (all of vref's capacitance), is made equal to the DC share
*   at the trained codes, 0.733 at code 24 (1100 / 1500; the parasitics, some 10 fF by estimate,
*   not isolated by a run, are below 1 % of it). The string (Ru 20 ohm, ten times less than before) and the wide switches
*   keep the output resistance at 0.8 to 2.1 kohm (tt), so that the 15 times larger capacitance
*   settles a code step about as fast as the 100 fF did behind tens of kohm.
*   Why no buffer: the block runs from vddq alone (0.665 V at ss) and vref reaches 95 % of VDDQ; an
*   nmos follower would need its gate above VDDQ, and a transistor OTA's output device would leave
*   saturation near the top codes; above a buffer's loop bandwidth the decoupling capacitor would
*   hold vref anyway. These are the reasons, not simulated buffers.
*
* Ports, in order:
*   c0..c5      in   vdd (= vddq level), static   Vref code, c0 the LSB; each sees one inverter
*                                                 and two NAND2 inputs (three 1-fin gates)
*   vref        out  analog, static               60 to 95 % of VDDQ, to rx_preamp's gate only
*   vddq vss    supplies (the string and the decoders run from vddq)
*
* Operating point: string 180 x 20 ohm = 3.6 kohm, so about 194 uA at 0.7 V (136 uW), drawn from
* vddq, which the lane's energy figure integrates (the slice's vddq source, in both bursts). Why
* this current: the tap's source resistance is at most 3.6k x 0.6 x 0.4 = 0.86 kohm (code 0), a
* share of the output resistance like the three switches'; with 1.5 pF on vref the settling is set
* by both. A lower current would slow the settling (at 200 ohm a unit, tap 0 alone gave 8.6 kohm
* and 1.5 pF x 8.6 kohm = 13 ns a time constant); a higher one buys little against the switches
* and costs supply current in every burst (here about 0.017 pJ a bit of the energy row's 254 bits
* over the bursts' 31.75 ns, from 136 uW; not simulated apart). The ratios hold over the resistor
* spread, so vref tracks VDDQ at every corner; the output carries no DC load (a gate), so the
* switches drop no DC voltage but for leakage.
* Block bench figures (schematic, transistors; rx_preamp's gate as load; runs `signoff sim
* bench/blocks/blocks.toml blk_vref_dac --corner C -j 1 --at cwire=0.15e-15` at commit 3e0fb56,
* C = tt, ss, ff; ss_2x: every wire load doubled, `--at cwire=0.30e-15`):
*   corner | inl_mv | dnl_mv | offset_mv | istring_ua | rout_kohm at code 0 / 24 / 63
*   tt     | 0.0046 | 0.0031 | 0.0007    | 194.4      | 2.11 / 1.60 / 0.83
*   ss     | 0.178  | 0.114  | 0.047     | 153.9      | 2.91 / 2.22 / 1.20
*   ss_2x  | 0.178  | 0.114  | 0.047     | 153.9      | 2.91 / 2.22 / 1.20
*   ff     | 0.0009 | 0.0006 | 0.00001   | 255.1      | 1.55 / 1.20 / 0.63
*   corner | settle_up_ns (0 -> 63) | settle_dn_ns (63 -> 0) | settle_small_ns | vq_follow_fast | vq_track_mv
*   tt     | 7.5                    | 16.8                   | 8.9 (4 -> 0)    | 0.997          | 0.15
*   ss     | 12.7                   | 27.4                   | 14.3 (4 -> 0)   | 0.998          | 0.10
*   ss_2x  | 12.7                   | 27.4                   | 14.3 (4 -> 0)   | 0.996          | 0.14
*   ff     | 4.6                    | 10.2                   | 5.4 (4 -> 0)    | 0.994          | 0.24
* (settling: from the code step until vref stays within 1 mV, either side, of the new code's
* operating-point value; one code step, lsb_mv, is 3.69 (ss) to 4.08 mV (ff). offset_mv: vref less
* VDDQ x (0.60 + 0.35 x 24 / 63) at code 24; no buffer, so no offset of one: the figure is the
* string's and the leakage's error. istring_ua: all that the block draws from vddq, at code 31.
* vq_follow_settled 0.9997 to 1.000.) The sequencer's burst engine waits 22 ns after a Vref step of
* up to four codes and 42 ns after a larger one (ip/rtl/sequencer.sv): 1.54x and 1.53x the ss
* figures. The version before (2-fin switches, Ru 200 ohm, 76 + 24 fF; the same bench at commit
* 130afce, before the junction geometry) settled in 15.8 / 26.5 / 9.4 ns (63 -> 0, tt / ss / ff)
* and 8.4 / 13.9 / 5.0 ns (4 -> 0), drew 19.4 / 15.4 / 25.5 uA, and tracked VDDQ with
* vq_follow_fast 0.984 / 1.000 / 0.965. Its output resistance, from this bench's deck at tt of
* commit 3e0fb56 with the vref_dac of commit fd62d5a in its copy of the cells (ngspice -b outside signoff):
* 30.3 / 22.4 / 13.0 kohm at codes 0 / 24 / 63 (settle_dn_ns 15.9, settle_small_ns 8.4,
* vq_follow_fast 0.988, istring_ua 19.4): 14 times this version's at code 24.
*
* In the lane (schematic, transistors; 254 bits, 127 of them read; `signoff sim
* signoff/dataslice.toml lane --corner tt -j 1 --at cwire=0.15e-15` at commit 292850e, against the
* same point with the circuits of commit fd62d5a, above): vref_pp_mv 0.276 (4.05 before); Vref
* less the DAC's own operating point -0.54 mV at 0.5 ns (8.93 before), 0.01 mV when rx_en rises
* (0.18), -0.22 to +0.12 mV over the read (-3.22 to +1.88); 0 errors; read eye 199.1 mV x 0.805 UI
* (196.7 x 0.800); energy 0.4623 pJ/bit (0.4470): the slice's vddq source, which the energy figure
* integrates and which feeds this block, gave 2.00 and 52.89 pJ over the write and the read burst
* (0.05 and 50.95), 1.95 and 1.94 pJ more, the string's extra 175 uA x 0.7 V x 15.875 ns.
* At ff (`signoff sim signoff/dataslice.toml lane --corner ff -j 1 --at cwire=0.15e-15`, commit
* 292850e with this header's comments edited): vref_pp_mv 0.377; Vref less its operating point -1.22 mV at 0.5 ns,
* 0.02 mV when rx_en rises, -0.28 to +0.20 mV over the read; 0 errors; read eye 240.2 mV x 0.804
* UI; energy 0.5085 pJ/bit. The ff point was not run with the circuits before. Not run on this
* version: the lane at ss and every doubled-wire lane point (tt, ss, ff), so the aim of at most
* 1 mV is shown at tt and ff with nominal wire only.
*
* Sizing (ASAP7, l = 21 nm: the `l` of the kit's model cards nmos_lvt and pmos_lvt):
*   device          | nfin, m | role                  | why this size
*   Rbot, Rs*, Rtop | 108, 1, 9 x 20 ohm | string     | ratios set the taps; 3.6 kohm in all sets
*                   |         |                       | 194 uA and at most 0.86 kohm at a tap
*   Nw1_*           | 20, 1   | tree switch, level 1  | no DC current flows, so the on-resistance
*   Nw2_*           | 40, 1   | tree switch, level 2  | into the 1.5 pF sets the settling. The three
*   Nw3_*           | 80, 1   | tree switch, level 3  | levels hold 64, 16 and 4 switches; for the
*                   |         | (all pmos)            | least series resistance at a given sum of
*                   |         |                       | fins each level's width goes as one over the
*                   |         |                       | square root of its count (1 : 2 : 4); 20 fins
*                   |         |                       | at level 1 put the three switches near 1.2
*                   |         |                       | kohm in series at code 0 (tt; rout_c0_kohm
*                   |         |                       | less the tap's 0.86 kohm); 2,240 fins in all
*                   |         |                       | (168 before); their leakage raises inl_mv at
*                   |         |                       | ss (table); other widths were not simulated
*   Ninv_c*         | 1/1, 1  | code complement       | static
*   Nd*_* (NAND2)   | 1/1, 1  | select decoder        | static; each select drives 16 switches of 20
*                   |         |                       | fins (level 1), 4 of 40 or 1 of 80 (about 17,
*                   |         |                       | 9 and 4 fF of gate): edges of a fraction of a
*                   |         |                       | ns, beside settling times of 5 to 30 ns
*   Cdec_q, Cdec_s  | 1100, 400 fF | vref decoupling  | 1.5 pF in all: vref's move at the slicers'
*                   |         |                       | instants scales as one over it (above); the
*                   |         |                       | split 0.733 : 0.267 is the DC share at code
*                   |         |                       | 24 (Vref trained 24 at tt and ss, 23 at ff,
*                   |         |                       | sign-off run of commit b3a891a; 0.719 to
*                   |         |                       | 0.739 over codes 23 to 25)
*
* Wire load: every net made here (taps, tree nodes, decoder nets and the NAND2 stack nodes) carries
* C... net 0 {cwire}; vref is a port, loaded by the level above. Ideal resistors carry {rspread},
* the capacitors {cspread}.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: the output resistance depends on the code (tap position and tree), 0.8 to 2.1 kohm
* at tt (table); fine for a gate, not for a resistive load. Code inputs are taken at vddq level
* (vdd = vddq). The capacitors are ideal (with their spread); 1.5 pF is a large capacitor for one
* lane's reference, and its area is not drawn on this kit.
* The split matches the DC share at one code: away from the trained codes vref's fast share of a
* VDDQ step stays about 0.73 while the DC share runs from 0.60 (code 0) to 0.95 (code 63), so the
* fast figure would be about 1.22 to 0.77 there (the divider's arithmetic; only code 24 is run).
* VDDQ noise above about 70 MHz (1 / (2 pi x 1.6 kohm x 1.5 pF), code 24 at tt) reaches vref at
* that share, as it reaches the read levels.
* vref starts with VDDQ: from 0 V on every node it follows a VDDQ ramp through the split; held at
* its operating point (an initial condition) while VDDQ rises from 0, it would be pushed up by
* about 0.73 x VDDQ and relax through the tree (time constant about 1.5 pF x the output
* resistance, a few ns).
* While the code changes, a level's decoder may briefly select two switches or none; the settling
* figures (all six bits stepping at once) include that.
* inl_mv is highest at ss (hot), where the off switches leak most; the bench does not separate the
* leakage's share from the string's.
* Bench: bench/blocks/vref_dac.sp (vref at all 64 codes: inl_mv, dnl_mv, istring_ua, offset_mv;
* the output resistance at codes 0, 24 and 63; settling; a VDDQ step at code 24: vq_follow_fast,
* vq_follow_settled, vq_track_mv); in the lane, vref_pp_mv (bench/lane.py: Vref at the slicers'
* real instants of the read burst).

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
Rbot vss t0 {2160*rspread}
Rs0 t0 t1 {20*rspread}
Rs1 t1 t2 {20*rspread}
Rs2 t2 t3 {20*rspread}
Rs3 t3 t4 {20*rspread}
Rs4 t4 t5 {20*rspread}
Rs5 t5 t6 {20*rspread}
Rs6 t6 t7 {20*rspread}
Rs7 t7 t8 {20*rspread}
Rs8 t8 t9 {20*rspread}
Rs9 t9 t10 {20*rspread}
Rs10 t10 t11 {20*rspread}
Rs11 t11 t12 {20*rspread}
Rs12 t12 t13 {20*rspread}
Rs13 t13 t14 {20*rspread}
Rs14 t14 t15 {20*rspread}
Rs15 t15 t16 {20*rspread}
Rs16 t16 t17 {20*rspread}
Rs17 t17 t18 {20*rspread}
Rs18 t18 t19 {20*rspread}
Rs19 t19 t20 {20*rspread}
Rs20 t20 t21 {20*rspread}
Rs21 t21 t22 {20*rspread}
Rs22 t22 t23 {20*rspread}
Rs23 t23 t24 {20*rspread}
Rs24 t24 t25 {20*rspread}
Rs25 t25 t26 {20*rspread}
Rs26 t26 t27 {20*rspread}
Rs27 t27 t28 {20*rspread}
Rs28 t28 t29 {20*rspread}
Rs29 t29 t30 {20*rspread}
Rs30 t30 t31 {20*rspread}
Rs31 t31 t32 {20*rspread}
Rs32 t32 t33 {20*rspread}
Rs33 t33 t34 {20*rspread}
Rs34 t34 t35 {20*rspread}
Rs35 t35 t36 {20*rspread}
Rs36 t36 t37 {20*rspread}
Rs37 t37 t38 {20*rspread}
Rs38 t38 t39 {20*rspread}
Rs39 t39 t40 {20*rspread}
Rs40 t40 t41 {20*rspread}
Rs41 t41 t42 {20*rspread}
Rs42 t42 t43 {20*rspread}
Rs43 t43 t44 {20*rspread}
Rs44 t44 t45 {20*rspread}
Rs45 t45 t46 {20*rspread}
Rs46 t46 t47 {20*rspread}
Rs47 t47 t48 {20*rspread}
Rs48 t48 t49 {20*rspread}
Rs49 t49 t50 {20*rspread}
Rs50 t50 t51 {20*rspread}
Rs51 t51 t52 {20*rspread}
Rs52 t52 t53 {20*rspread}
Rs53 t53 t54 {20*rspread}
Rs54 t54 t55 {20*rspread}
Rs55 t55 t56 {20*rspread}
Rs56 t56 t57 {20*rspread}
Rs57 t57 t58 {20*rspread}
Rs58 t58 t59 {20*rspread}
Rs59 t59 t60 {20*rspread}
Rs60 t60 t61 {20*rspread}
Rs61 t61 t62 {20*rspread}
Rs62 t62 t63 {20*rspread}
Rtop t63 vddq {180*rspread}
* switch tree, three levels of 4:1 pmos switches; a switch conducts while its select is low
* level 1 (c1 c0): taps 4g..4g+3 to node m1_g
Nw1_0_0 t0 s0_b0 m1_0 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_0_1 t1 s0_b1 m1_0 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_0_2 t2 s0_b2 m1_0 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_0_3 t3 s0_b3 m1_0 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_1_0 t4 s0_b0 m1_1 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_1_1 t5 s0_b1 m1_1 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_1_2 t6 s0_b2 m1_1 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_1_3 t7 s0_b3 m1_1 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_2_0 t8 s0_b0 m1_2 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_2_1 t9 s0_b1 m1_2 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_2_2 t10 s0_b2 m1_2 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_2_3 t11 s0_b3 m1_2 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_3_0 t12 s0_b0 m1_3 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_3_1 t13 s0_b1 m1_3 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_3_2 t14 s0_b2 m1_3 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_3_3 t15 s0_b3 m1_3 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_4_0 t16 s0_b0 m1_4 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_4_1 t17 s0_b1 m1_4 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_4_2 t18 s0_b2 m1_4 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_4_3 t19 s0_b3 m1_4 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_5_0 t20 s0_b0 m1_5 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_5_1 t21 s0_b1 m1_5 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_5_2 t22 s0_b2 m1_5 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_5_3 t23 s0_b3 m1_5 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_6_0 t24 s0_b0 m1_6 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_6_1 t25 s0_b1 m1_6 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_6_2 t26 s0_b2 m1_6 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_6_3 t27 s0_b3 m1_6 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_7_0 t28 s0_b0 m1_7 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_7_1 t29 s0_b1 m1_7 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_7_2 t30 s0_b2 m1_7 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_7_3 t31 s0_b3 m1_7 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_8_0 t32 s0_b0 m1_8 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_8_1 t33 s0_b1 m1_8 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_8_2 t34 s0_b2 m1_8 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_8_3 t35 s0_b3 m1_8 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_9_0 t36 s0_b0 m1_9 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_9_1 t37 s0_b1 m1_9 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_9_2 t38 s0_b2 m1_9 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_9_3 t39 s0_b3 m1_9 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_10_0 t40 s0_b0 m1_10 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_10_1 t41 s0_b1 m1_10 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_10_2 t42 s0_b2 m1_10 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_10_3 t43 s0_b3 m1_10 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_11_0 t44 s0_b0 m1_11 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_11_1 t45 s0_b1 m1_11 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_11_2 t46 s0_b2 m1_11 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_11_3 t47 s0_b3 m1_11 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_12_0 t48 s0_b0 m1_12 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_12_1 t49 s0_b1 m1_12 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_12_2 t50 s0_b2 m1_12 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_12_3 t51 s0_b3 m1_12 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_13_0 t52 s0_b0 m1_13 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_13_1 t53 s0_b1 m1_13 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_13_2 t54 s0_b2 m1_13 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_13_3 t55 s0_b3 m1_13 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_14_0 t56 s0_b0 m1_14 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_14_1 t57 s0_b1 m1_14 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_14_2 t58 s0_b2 m1_14 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_14_3 t59 s0_b3 m1_14 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_15_0 t60 s0_b0 m1_15 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_15_1 t61 s0_b1 m1_15 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_15_2 t62 s0_b2 m1_15 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
Nw1_15_3 t63 s0_b3 m1_15 vddq pmos_lvt nfin=20 adej={20*ja} pdej={20*jp} asej={0.6*20*ja} psej={0.6*20*jp}
* level 2 (c3 c2): nodes m1_4h..m1_4h+3 to node m2_h
Nw2_0_0 m1_0 s1_b0 m2_0 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_0_1 m1_1 s1_b1 m2_0 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_0_2 m1_2 s1_b2 m2_0 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_0_3 m1_3 s1_b3 m2_0 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_1_0 m1_4 s1_b0 m2_1 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_1_1 m1_5 s1_b1 m2_1 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_1_2 m1_6 s1_b2 m2_1 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_1_3 m1_7 s1_b3 m2_1 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_2_0 m1_8 s1_b0 m2_2 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_2_1 m1_9 s1_b1 m2_2 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_2_2 m1_10 s1_b2 m2_2 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_2_3 m1_11 s1_b3 m2_2 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_3_0 m1_12 s1_b0 m2_3 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_3_1 m1_13 s1_b1 m2_3 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_3_2 m1_14 s1_b2 m2_3 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
Nw2_3_3 m1_15 s1_b3 m2_3 vddq pmos_lvt nfin=40 adej={0.6*40*ja} pdej={0.6*40*jp} asej={0.6*40*ja} psej={0.6*40*jp}
* level 3 (c5 c4): nodes m2_0..m2_3 to vref
Nw3_0 m2_0 s2_b0 vref vddq pmos_lvt nfin=80 adej={0.6*80*ja} pdej={0.6*80*jp} asej={80*ja} psej={80*jp}
Nw3_1 m2_1 s2_b1 vref vddq pmos_lvt nfin=80 adej={0.6*80*ja} pdej={0.6*80*jp} asej={80*ja} psej={80*jp}
Nw3_2 m2_2 s2_b2 vref vddq pmos_lvt nfin=80 adej={0.6*80*ja} pdej={0.6*80*jp} asej={80*ja} psej={80*jp}
Nw3_3 m2_3 s2_b3 vref vddq pmos_lvt nfin=80 adej={0.6*80*ja} pdej={0.6*80*jp} asej={80*ja} psej={80*jp}
* decoupling on vref, split between vddq and vss (76 : 24, see the sizing table)
Cdec_q vref vddq {1100f*cspread}
Cdec_s vref vss {400f*cspread}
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
