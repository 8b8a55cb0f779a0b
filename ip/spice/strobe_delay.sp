* strobe_delay: strobe delay line of inverters with switched gate loads, 6-bit code; in the receive
* path between the read strobe input and the two slicers (out clocks the even slicer, outb the odd).
*
* Topology:
*   in -> input inverter (n0) -> 16 inverter stages (n1..n16), each node carrying switched load units
*   -> output split: a1 = not n16 by an inverter, b1 = n16 by an always-on TG (matching one inverter's
*   delay), then two more inverters on each side: out follows in (delayed), outb is its complement.
*   (No cross-coupled keepers between the two sides: the bistable pair they form made the whole
*   lane's operating point fail to converge; the skew that they trimmed is printed by the delay
*   bench.)
*   A load unit is a TG (nmos gate ct_k, pmos gate cb_k) from a stage node to the gates of one nmos
*   (channel to vss) and one pmos (channel to vdd): a gate load that loads rising and falling edges
*   alike; a one-fin keeper (gate cb_k) holds the unit's node at vss while its switch is off, so that
*   no node floats. Code bit k switches 2^k identical units (63 in all), spread over the stages so that no
*   node changes by more than one unit at a carry:
*     bit 5: 2 units on every stage; bit 4: 1 unit on every stage; bit 3: 1 unit on stages 1..8;
*     bit 2: 1 unit on stages 9..12; bit 1: stages 13, 14; bit 0: stage 15.
*   Each stage then holds 3 or 4 units. Because every unit is the same device on a node of the same
*   kind, a step of the code changes the load of each stage by -1, 0 or +1 unit and the total by
*   exactly one unit: at the major carry (31 to 32) only stage 16 gains a unit and every other stage
*   keeps its count. Bits 1 to 5 sit on as many odd (rising) as even (falling) nodes, so both edges
*   of the strobe move together and the duty cycle holds over the code.
*
* Ports, in order:
*   in          in   vdd, 4 GHz     read strobe (from the strobe pin), one 2/2-fin gate
*   c0..c5      in   vdd, static    delay code, c0 the LSB; code 0 is the shortest delay
*   out         out  vdd, 4 GHz     delayed strobe, same phase as in; clocks the even rx_slicer
*   outb        out  vdd, 4 GHz     complement of out; clocks the odd rx_slicer
*   vdd vss     supplies
*
* Operating point: vdd 0.7 V, CMOS, no static current. The delay per unit is set by the stage
* inverter's drive against one unit's gate load behind its TG. Measured at tt: a unit on a node
* that rises with out's rising edge (odd stages) adds 2.4 ps at code 0 and 3.6 ps near code 63 (a
* heavier previous stage slows the input edge of the next); a unit on a falling node adds less, so
* the steps alternate between about 0.9 and 3.6 ps (average 2.7 ps). Code 0 gives 84 ps from in to
* out at tt, 109 ps at ss, 69 ps at ff. Figures per corner: the delay bench.
*
* Sizing (ASAP7, l = 20 nm):
*   device          | nfin, m | role                    | why this size
*   Ni0_p/_n        | 2, 1    | input inverter          | one small gate on the strobe line (100 ohm source)
*   Ns<s>_p/_n      | 3, 1    | stage inverter          | with 4 units of 4+4 fins, full-load edges stay well
*                   |         |                         | inside the 125 ps half period at ss
*   Nl*_n / Nl*_p   | 1, 1    | load switch (TG)        | smallest device; its on-resistance times the unit's
*                   |         |                         | gate capacitance is a few ps, so the unit loads the
*                   |         |                         | edge; identical in every unit
*   Nc*_n / Nc*_p   | 4, 1    | unit gate load          | 8 fins of gate: about 2.7 ps per unit at tt, so 63
*                   |         |                         | units give ~170 ps (tt), ~140 ps (ff), ~220 ps (ss)
*   Nk*             | 1, 1    | unit keeper (gate cb_k) | smallest device; holds an off unit's node at vss
*   Ncb<k>          | 2, 1    | code complement         | static; drives up to 32 pmos switch gates and keepers
*   Nct<k>          | 2 (k<4), 4 (k>=4) | code true      | static; bits 4 and 5 drive 16 and 32 nmos gates
*   Na1             | 3, 1    | split inverter          | as strong as a stage
*   Nb1_n/_p        | 3, 1    | split TG, gates tied on | delay of about one inverter, so a1 and b1 align
*   Na2, Nb2        | 3, 1    | second buffer           | fan-out 2 into the output inverter
*   Nout, Noutb     | 6, 1    | output drivers          | the slicer's clock input (a 3/2-fin gate) plus the
*                   |         |                         | wire between the blocks, edges of ~10 ps
*
* Wire load: every net made here (code nets, stage nodes, unit nodes, split nodes) carries
* C... net 0 {cwire}. No ideal R or C in this block: the loads are transistor gates, so the ideal
* capacitor spread does not widen the spread of the step between corners.
* Known limits: the step is not uniform (rising and falling nodes differ, and the step grows by
* about 1.5x from code 0 to code 63, the slew effect above); monotonic by construction of the unit
* loads; the delay bench measures it at every corner. out-vs-outb skew and duty cycle are printed
* by the delay bench. No layout; wire loads are estimates (the doubled-wire rows rerun the bench).
* The figures of code 0 and per code above were measured before the unit keepers were added and the
* cross-coupled keepers taken out; the delay bench's run is the current figure.
* Bench: bench/delay.sp (all 64 codes, in to out at vdd/2, prints step_ps, monotonic, range_ps,
* skew_ps, duty_min_pct, duty_max_pct).

.subckt strobe_delay in c0 c1 c2 c3 c4 c5 out outb vdd vss
* code buffers: ct_k follows c_k, cb_k is its complement (drive the switch gates)
Ncb0_p cb0 c0 vdd vdd pmos_lvt nfin=2
Ncb0_n cb0 c0 vss vss nmos_lvt nfin=2
Nct0_p ct0 cb0 vdd vdd pmos_lvt nfin=2
Nct0_n ct0 cb0 vss vss nmos_lvt nfin=2
Ncb1_p cb1 c1 vdd vdd pmos_lvt nfin=2
Ncb1_n cb1 c1 vss vss nmos_lvt nfin=2
Nct1_p ct1 cb1 vdd vdd pmos_lvt nfin=2
Nct1_n ct1 cb1 vss vss nmos_lvt nfin=2
Ncb2_p cb2 c2 vdd vdd pmos_lvt nfin=2
Ncb2_n cb2 c2 vss vss nmos_lvt nfin=2
Nct2_p ct2 cb2 vdd vdd pmos_lvt nfin=2
Nct2_n ct2 cb2 vss vss nmos_lvt nfin=2
Ncb3_p cb3 c3 vdd vdd pmos_lvt nfin=2
Ncb3_n cb3 c3 vss vss nmos_lvt nfin=2
Nct3_p ct3 cb3 vdd vdd pmos_lvt nfin=2
Nct3_n ct3 cb3 vss vss nmos_lvt nfin=2
Ncb4_p cb4 c4 vdd vdd pmos_lvt nfin=2
Ncb4_n cb4 c4 vss vss nmos_lvt nfin=2
Nct4_p ct4 cb4 vdd vdd pmos_lvt nfin=4
Nct4_n ct4 cb4 vss vss nmos_lvt nfin=4
Ncb5_p cb5 c5 vdd vdd pmos_lvt nfin=2
Ncb5_n cb5 c5 vss vss nmos_lvt nfin=2
Nct5_p ct5 cb5 vdd vdd pmos_lvt nfin=4
Nct5_n ct5 cb5 vss vss nmos_lvt nfin=4
* input inverter: the strobe source sees one small gate
Ni0_p n0 in vdd vdd pmos_lvt nfin=2
Ni0_n n0 in vss vss nmos_lvt nfin=2
* 16 delay stages: inverter s drives node n<s>
Ns1_p n1 n0 vdd vdd pmos_lvt nfin=3
Ns1_n n1 n0 vss vss nmos_lvt nfin=3
Ns2_p n2 n1 vdd vdd pmos_lvt nfin=3
Ns2_n n2 n1 vss vss nmos_lvt nfin=3
Ns3_p n3 n2 vdd vdd pmos_lvt nfin=3
Ns3_n n3 n2 vss vss nmos_lvt nfin=3
Ns4_p n4 n3 vdd vdd pmos_lvt nfin=3
Ns4_n n4 n3 vss vss nmos_lvt nfin=3
Ns5_p n5 n4 vdd vdd pmos_lvt nfin=3
Ns5_n n5 n4 vss vss nmos_lvt nfin=3
Ns6_p n6 n5 vdd vdd pmos_lvt nfin=3
Ns6_n n6 n5 vss vss nmos_lvt nfin=3
Ns7_p n7 n6 vdd vdd pmos_lvt nfin=3
Ns7_n n7 n6 vss vss nmos_lvt nfin=3
Ns8_p n8 n7 vdd vdd pmos_lvt nfin=3
Ns8_n n8 n7 vss vss nmos_lvt nfin=3
Ns9_p n9 n8 vdd vdd pmos_lvt nfin=3
Ns9_n n9 n8 vss vss nmos_lvt nfin=3
Ns10_p n10 n9 vdd vdd pmos_lvt nfin=3
Ns10_n n10 n9 vss vss nmos_lvt nfin=3
Ns11_p n11 n10 vdd vdd pmos_lvt nfin=3
Ns11_n n11 n10 vss vss nmos_lvt nfin=3
Ns12_p n12 n11 vdd vdd pmos_lvt nfin=3
Ns12_n n12 n11 vss vss nmos_lvt nfin=3
Ns13_p n13 n12 vdd vdd pmos_lvt nfin=3
Ns13_n n13 n12 vss vss nmos_lvt nfin=3
Ns14_p n14 n13 vdd vdd pmos_lvt nfin=3
Ns14_n n14 n13 vss vss nmos_lvt nfin=3
Ns15_p n15 n14 vdd vdd pmos_lvt nfin=3
Ns15_n n15 n14 vss vss nmos_lvt nfin=3
Ns16_p n16 n15 vdd vdd pmos_lvt nfin=3
Ns16_n n16 n15 vss vss nmos_lvt nfin=3
* switched load units: TG from the stage node to u<k>_<i>, gate load: one nmos (channel to vss) and one pmos (channel to vdd)
* bit 5: 32 units
Nl5_0_n n1 ct5 u5_0 vss nmos_lvt nfin=1
Nl5_0_p n1 cb5 u5_0 vdd pmos_lvt nfin=1
Nc5_0_n vss u5_0 vss vss nmos_lvt nfin=4
Nc5_0_p vdd u5_0 vdd vdd pmos_lvt nfin=4
Nk5_0 u5_0 cb5 vss vss nmos_lvt nfin=1
Nl5_1_n n1 ct5 u5_1 vss nmos_lvt nfin=1
Nl5_1_p n1 cb5 u5_1 vdd pmos_lvt nfin=1
Nc5_1_n vss u5_1 vss vss nmos_lvt nfin=4
Nc5_1_p vdd u5_1 vdd vdd pmos_lvt nfin=4
Nk5_1 u5_1 cb5 vss vss nmos_lvt nfin=1
Nl5_2_n n2 ct5 u5_2 vss nmos_lvt nfin=1
Nl5_2_p n2 cb5 u5_2 vdd pmos_lvt nfin=1
Nc5_2_n vss u5_2 vss vss nmos_lvt nfin=4
Nc5_2_p vdd u5_2 vdd vdd pmos_lvt nfin=4
Nk5_2 u5_2 cb5 vss vss nmos_lvt nfin=1
Nl5_3_n n2 ct5 u5_3 vss nmos_lvt nfin=1
Nl5_3_p n2 cb5 u5_3 vdd pmos_lvt nfin=1
Nc5_3_n vss u5_3 vss vss nmos_lvt nfin=4
Nc5_3_p vdd u5_3 vdd vdd pmos_lvt nfin=4
Nk5_3 u5_3 cb5 vss vss nmos_lvt nfin=1
Nl5_4_n n3 ct5 u5_4 vss nmos_lvt nfin=1
Nl5_4_p n3 cb5 u5_4 vdd pmos_lvt nfin=1
Nc5_4_n vss u5_4 vss vss nmos_lvt nfin=4
Nc5_4_p vdd u5_4 vdd vdd pmos_lvt nfin=4
Nk5_4 u5_4 cb5 vss vss nmos_lvt nfin=1
Nl5_5_n n3 ct5 u5_5 vss nmos_lvt nfin=1
Nl5_5_p n3 cb5 u5_5 vdd pmos_lvt nfin=1
Nc5_5_n vss u5_5 vss vss nmos_lvt nfin=4
Nc5_5_p vdd u5_5 vdd vdd pmos_lvt nfin=4
Nk5_5 u5_5 cb5 vss vss nmos_lvt nfin=1
Nl5_6_n n4 ct5 u5_6 vss nmos_lvt nfin=1
Nl5_6_p n4 cb5 u5_6 vdd pmos_lvt nfin=1
Nc5_6_n vss u5_6 vss vss nmos_lvt nfin=4
Nc5_6_p vdd u5_6 vdd vdd pmos_lvt nfin=4
Nk5_6 u5_6 cb5 vss vss nmos_lvt nfin=1
Nl5_7_n n4 ct5 u5_7 vss nmos_lvt nfin=1
Nl5_7_p n4 cb5 u5_7 vdd pmos_lvt nfin=1
Nc5_7_n vss u5_7 vss vss nmos_lvt nfin=4
Nc5_7_p vdd u5_7 vdd vdd pmos_lvt nfin=4
Nk5_7 u5_7 cb5 vss vss nmos_lvt nfin=1
Nl5_8_n n5 ct5 u5_8 vss nmos_lvt nfin=1
Nl5_8_p n5 cb5 u5_8 vdd pmos_lvt nfin=1
Nc5_8_n vss u5_8 vss vss nmos_lvt nfin=4
Nc5_8_p vdd u5_8 vdd vdd pmos_lvt nfin=4
Nk5_8 u5_8 cb5 vss vss nmos_lvt nfin=1
Nl5_9_n n5 ct5 u5_9 vss nmos_lvt nfin=1
Nl5_9_p n5 cb5 u5_9 vdd pmos_lvt nfin=1
Nc5_9_n vss u5_9 vss vss nmos_lvt nfin=4
Nc5_9_p vdd u5_9 vdd vdd pmos_lvt nfin=4
Nk5_9 u5_9 cb5 vss vss nmos_lvt nfin=1
Nl5_10_n n6 ct5 u5_10 vss nmos_lvt nfin=1
Nl5_10_p n6 cb5 u5_10 vdd pmos_lvt nfin=1
Nc5_10_n vss u5_10 vss vss nmos_lvt nfin=4
Nc5_10_p vdd u5_10 vdd vdd pmos_lvt nfin=4
Nk5_10 u5_10 cb5 vss vss nmos_lvt nfin=1
Nl5_11_n n6 ct5 u5_11 vss nmos_lvt nfin=1
Nl5_11_p n6 cb5 u5_11 vdd pmos_lvt nfin=1
Nc5_11_n vss u5_11 vss vss nmos_lvt nfin=4
Nc5_11_p vdd u5_11 vdd vdd pmos_lvt nfin=4
Nk5_11 u5_11 cb5 vss vss nmos_lvt nfin=1
Nl5_12_n n7 ct5 u5_12 vss nmos_lvt nfin=1
Nl5_12_p n7 cb5 u5_12 vdd pmos_lvt nfin=1
Nc5_12_n vss u5_12 vss vss nmos_lvt nfin=4
Nc5_12_p vdd u5_12 vdd vdd pmos_lvt nfin=4
Nk5_12 u5_12 cb5 vss vss nmos_lvt nfin=1
Nl5_13_n n7 ct5 u5_13 vss nmos_lvt nfin=1
Nl5_13_p n7 cb5 u5_13 vdd pmos_lvt nfin=1
Nc5_13_n vss u5_13 vss vss nmos_lvt nfin=4
Nc5_13_p vdd u5_13 vdd vdd pmos_lvt nfin=4
Nk5_13 u5_13 cb5 vss vss nmos_lvt nfin=1
Nl5_14_n n8 ct5 u5_14 vss nmos_lvt nfin=1
Nl5_14_p n8 cb5 u5_14 vdd pmos_lvt nfin=1
Nc5_14_n vss u5_14 vss vss nmos_lvt nfin=4
Nc5_14_p vdd u5_14 vdd vdd pmos_lvt nfin=4
Nk5_14 u5_14 cb5 vss vss nmos_lvt nfin=1
Nl5_15_n n8 ct5 u5_15 vss nmos_lvt nfin=1
Nl5_15_p n8 cb5 u5_15 vdd pmos_lvt nfin=1
Nc5_15_n vss u5_15 vss vss nmos_lvt nfin=4
Nc5_15_p vdd u5_15 vdd vdd pmos_lvt nfin=4
Nk5_15 u5_15 cb5 vss vss nmos_lvt nfin=1
Nl5_16_n n9 ct5 u5_16 vss nmos_lvt nfin=1
Nl5_16_p n9 cb5 u5_16 vdd pmos_lvt nfin=1
Nc5_16_n vss u5_16 vss vss nmos_lvt nfin=4
Nc5_16_p vdd u5_16 vdd vdd pmos_lvt nfin=4
Nk5_16 u5_16 cb5 vss vss nmos_lvt nfin=1
Nl5_17_n n9 ct5 u5_17 vss nmos_lvt nfin=1
Nl5_17_p n9 cb5 u5_17 vdd pmos_lvt nfin=1
Nc5_17_n vss u5_17 vss vss nmos_lvt nfin=4
Nc5_17_p vdd u5_17 vdd vdd pmos_lvt nfin=4
Nk5_17 u5_17 cb5 vss vss nmos_lvt nfin=1
Nl5_18_n n10 ct5 u5_18 vss nmos_lvt nfin=1
Nl5_18_p n10 cb5 u5_18 vdd pmos_lvt nfin=1
Nc5_18_n vss u5_18 vss vss nmos_lvt nfin=4
Nc5_18_p vdd u5_18 vdd vdd pmos_lvt nfin=4
Nk5_18 u5_18 cb5 vss vss nmos_lvt nfin=1
Nl5_19_n n10 ct5 u5_19 vss nmos_lvt nfin=1
Nl5_19_p n10 cb5 u5_19 vdd pmos_lvt nfin=1
Nc5_19_n vss u5_19 vss vss nmos_lvt nfin=4
Nc5_19_p vdd u5_19 vdd vdd pmos_lvt nfin=4
Nk5_19 u5_19 cb5 vss vss nmos_lvt nfin=1
Nl5_20_n n11 ct5 u5_20 vss nmos_lvt nfin=1
Nl5_20_p n11 cb5 u5_20 vdd pmos_lvt nfin=1
Nc5_20_n vss u5_20 vss vss nmos_lvt nfin=4
Nc5_20_p vdd u5_20 vdd vdd pmos_lvt nfin=4
Nk5_20 u5_20 cb5 vss vss nmos_lvt nfin=1
Nl5_21_n n11 ct5 u5_21 vss nmos_lvt nfin=1
Nl5_21_p n11 cb5 u5_21 vdd pmos_lvt nfin=1
Nc5_21_n vss u5_21 vss vss nmos_lvt nfin=4
Nc5_21_p vdd u5_21 vdd vdd pmos_lvt nfin=4
Nk5_21 u5_21 cb5 vss vss nmos_lvt nfin=1
Nl5_22_n n12 ct5 u5_22 vss nmos_lvt nfin=1
Nl5_22_p n12 cb5 u5_22 vdd pmos_lvt nfin=1
Nc5_22_n vss u5_22 vss vss nmos_lvt nfin=4
Nc5_22_p vdd u5_22 vdd vdd pmos_lvt nfin=4
Nk5_22 u5_22 cb5 vss vss nmos_lvt nfin=1
Nl5_23_n n12 ct5 u5_23 vss nmos_lvt nfin=1
Nl5_23_p n12 cb5 u5_23 vdd pmos_lvt nfin=1
Nc5_23_n vss u5_23 vss vss nmos_lvt nfin=4
Nc5_23_p vdd u5_23 vdd vdd pmos_lvt nfin=4
Nk5_23 u5_23 cb5 vss vss nmos_lvt nfin=1
Nl5_24_n n13 ct5 u5_24 vss nmos_lvt nfin=1
Nl5_24_p n13 cb5 u5_24 vdd pmos_lvt nfin=1
Nc5_24_n vss u5_24 vss vss nmos_lvt nfin=4
Nc5_24_p vdd u5_24 vdd vdd pmos_lvt nfin=4
Nk5_24 u5_24 cb5 vss vss nmos_lvt nfin=1
Nl5_25_n n13 ct5 u5_25 vss nmos_lvt nfin=1
Nl5_25_p n13 cb5 u5_25 vdd pmos_lvt nfin=1
Nc5_25_n vss u5_25 vss vss nmos_lvt nfin=4
Nc5_25_p vdd u5_25 vdd vdd pmos_lvt nfin=4
Nk5_25 u5_25 cb5 vss vss nmos_lvt nfin=1
Nl5_26_n n14 ct5 u5_26 vss nmos_lvt nfin=1
Nl5_26_p n14 cb5 u5_26 vdd pmos_lvt nfin=1
Nc5_26_n vss u5_26 vss vss nmos_lvt nfin=4
Nc5_26_p vdd u5_26 vdd vdd pmos_lvt nfin=4
Nk5_26 u5_26 cb5 vss vss nmos_lvt nfin=1
Nl5_27_n n14 ct5 u5_27 vss nmos_lvt nfin=1
Nl5_27_p n14 cb5 u5_27 vdd pmos_lvt nfin=1
Nc5_27_n vss u5_27 vss vss nmos_lvt nfin=4
Nc5_27_p vdd u5_27 vdd vdd pmos_lvt nfin=4
Nk5_27 u5_27 cb5 vss vss nmos_lvt nfin=1
Nl5_28_n n15 ct5 u5_28 vss nmos_lvt nfin=1
Nl5_28_p n15 cb5 u5_28 vdd pmos_lvt nfin=1
Nc5_28_n vss u5_28 vss vss nmos_lvt nfin=4
Nc5_28_p vdd u5_28 vdd vdd pmos_lvt nfin=4
Nk5_28 u5_28 cb5 vss vss nmos_lvt nfin=1
Nl5_29_n n15 ct5 u5_29 vss nmos_lvt nfin=1
Nl5_29_p n15 cb5 u5_29 vdd pmos_lvt nfin=1
Nc5_29_n vss u5_29 vss vss nmos_lvt nfin=4
Nc5_29_p vdd u5_29 vdd vdd pmos_lvt nfin=4
Nk5_29 u5_29 cb5 vss vss nmos_lvt nfin=1
Nl5_30_n n16 ct5 u5_30 vss nmos_lvt nfin=1
Nl5_30_p n16 cb5 u5_30 vdd pmos_lvt nfin=1
Nc5_30_n vss u5_30 vss vss nmos_lvt nfin=4
Nc5_30_p vdd u5_30 vdd vdd pmos_lvt nfin=4
Nk5_30 u5_30 cb5 vss vss nmos_lvt nfin=1
Nl5_31_n n16 ct5 u5_31 vss nmos_lvt nfin=1
Nl5_31_p n16 cb5 u5_31 vdd pmos_lvt nfin=1
Nc5_31_n vss u5_31 vss vss nmos_lvt nfin=4
Nc5_31_p vdd u5_31 vdd vdd pmos_lvt nfin=4
Nk5_31 u5_31 cb5 vss vss nmos_lvt nfin=1
* bit 4: 16 units
Nl4_0_n n1 ct4 u4_0 vss nmos_lvt nfin=1
Nl4_0_p n1 cb4 u4_0 vdd pmos_lvt nfin=1
Nc4_0_n vss u4_0 vss vss nmos_lvt nfin=4
Nc4_0_p vdd u4_0 vdd vdd pmos_lvt nfin=4
Nk4_0 u4_0 cb4 vss vss nmos_lvt nfin=1
Nl4_1_n n2 ct4 u4_1 vss nmos_lvt nfin=1
Nl4_1_p n2 cb4 u4_1 vdd pmos_lvt nfin=1
Nc4_1_n vss u4_1 vss vss nmos_lvt nfin=4
Nc4_1_p vdd u4_1 vdd vdd pmos_lvt nfin=4
Nk4_1 u4_1 cb4 vss vss nmos_lvt nfin=1
Nl4_2_n n3 ct4 u4_2 vss nmos_lvt nfin=1
Nl4_2_p n3 cb4 u4_2 vdd pmos_lvt nfin=1
Nc4_2_n vss u4_2 vss vss nmos_lvt nfin=4
Nc4_2_p vdd u4_2 vdd vdd pmos_lvt nfin=4
Nk4_2 u4_2 cb4 vss vss nmos_lvt nfin=1
Nl4_3_n n4 ct4 u4_3 vss nmos_lvt nfin=1
Nl4_3_p n4 cb4 u4_3 vdd pmos_lvt nfin=1
Nc4_3_n vss u4_3 vss vss nmos_lvt nfin=4
Nc4_3_p vdd u4_3 vdd vdd pmos_lvt nfin=4
Nk4_3 u4_3 cb4 vss vss nmos_lvt nfin=1
Nl4_4_n n5 ct4 u4_4 vss nmos_lvt nfin=1
Nl4_4_p n5 cb4 u4_4 vdd pmos_lvt nfin=1
Nc4_4_n vss u4_4 vss vss nmos_lvt nfin=4
Nc4_4_p vdd u4_4 vdd vdd pmos_lvt nfin=4
Nk4_4 u4_4 cb4 vss vss nmos_lvt nfin=1
Nl4_5_n n6 ct4 u4_5 vss nmos_lvt nfin=1
Nl4_5_p n6 cb4 u4_5 vdd pmos_lvt nfin=1
Nc4_5_n vss u4_5 vss vss nmos_lvt nfin=4
Nc4_5_p vdd u4_5 vdd vdd pmos_lvt nfin=4
Nk4_5 u4_5 cb4 vss vss nmos_lvt nfin=1
Nl4_6_n n7 ct4 u4_6 vss nmos_lvt nfin=1
Nl4_6_p n7 cb4 u4_6 vdd pmos_lvt nfin=1
Nc4_6_n vss u4_6 vss vss nmos_lvt nfin=4
Nc4_6_p vdd u4_6 vdd vdd pmos_lvt nfin=4
Nk4_6 u4_6 cb4 vss vss nmos_lvt nfin=1
Nl4_7_n n8 ct4 u4_7 vss nmos_lvt nfin=1
Nl4_7_p n8 cb4 u4_7 vdd pmos_lvt nfin=1
Nc4_7_n vss u4_7 vss vss nmos_lvt nfin=4
Nc4_7_p vdd u4_7 vdd vdd pmos_lvt nfin=4
Nk4_7 u4_7 cb4 vss vss nmos_lvt nfin=1
Nl4_8_n n9 ct4 u4_8 vss nmos_lvt nfin=1
Nl4_8_p n9 cb4 u4_8 vdd pmos_lvt nfin=1
Nc4_8_n vss u4_8 vss vss nmos_lvt nfin=4
Nc4_8_p vdd u4_8 vdd vdd pmos_lvt nfin=4
Nk4_8 u4_8 cb4 vss vss nmos_lvt nfin=1
Nl4_9_n n10 ct4 u4_9 vss nmos_lvt nfin=1
Nl4_9_p n10 cb4 u4_9 vdd pmos_lvt nfin=1
Nc4_9_n vss u4_9 vss vss nmos_lvt nfin=4
Nc4_9_p vdd u4_9 vdd vdd pmos_lvt nfin=4
Nk4_9 u4_9 cb4 vss vss nmos_lvt nfin=1
Nl4_10_n n11 ct4 u4_10 vss nmos_lvt nfin=1
Nl4_10_p n11 cb4 u4_10 vdd pmos_lvt nfin=1
Nc4_10_n vss u4_10 vss vss nmos_lvt nfin=4
Nc4_10_p vdd u4_10 vdd vdd pmos_lvt nfin=4
Nk4_10 u4_10 cb4 vss vss nmos_lvt nfin=1
Nl4_11_n n12 ct4 u4_11 vss nmos_lvt nfin=1
Nl4_11_p n12 cb4 u4_11 vdd pmos_lvt nfin=1
Nc4_11_n vss u4_11 vss vss nmos_lvt nfin=4
Nc4_11_p vdd u4_11 vdd vdd pmos_lvt nfin=4
Nk4_11 u4_11 cb4 vss vss nmos_lvt nfin=1
Nl4_12_n n13 ct4 u4_12 vss nmos_lvt nfin=1
Nl4_12_p n13 cb4 u4_12 vdd pmos_lvt nfin=1
Nc4_12_n vss u4_12 vss vss nmos_lvt nfin=4
Nc4_12_p vdd u4_12 vdd vdd pmos_lvt nfin=4
Nk4_12 u4_12 cb4 vss vss nmos_lvt nfin=1
Nl4_13_n n14 ct4 u4_13 vss nmos_lvt nfin=1
Nl4_13_p n14 cb4 u4_13 vdd pmos_lvt nfin=1
Nc4_13_n vss u4_13 vss vss nmos_lvt nfin=4
Nc4_13_p vdd u4_13 vdd vdd pmos_lvt nfin=4
Nk4_13 u4_13 cb4 vss vss nmos_lvt nfin=1
Nl4_14_n n15 ct4 u4_14 vss nmos_lvt nfin=1
Nl4_14_p n15 cb4 u4_14 vdd pmos_lvt nfin=1
Nc4_14_n vss u4_14 vss vss nmos_lvt nfin=4
Nc4_14_p vdd u4_14 vdd vdd pmos_lvt nfin=4
Nk4_14 u4_14 cb4 vss vss nmos_lvt nfin=1
Nl4_15_n n16 ct4 u4_15 vss nmos_lvt nfin=1
Nl4_15_p n16 cb4 u4_15 vdd pmos_lvt nfin=1
Nc4_15_n vss u4_15 vss vss nmos_lvt nfin=4
Nc4_15_p vdd u4_15 vdd vdd pmos_lvt nfin=4
Nk4_15 u4_15 cb4 vss vss nmos_lvt nfin=1
* bit 3: 8 units
Nl3_0_n n1 ct3 u3_0 vss nmos_lvt nfin=1
Nl3_0_p n1 cb3 u3_0 vdd pmos_lvt nfin=1
Nc3_0_n vss u3_0 vss vss nmos_lvt nfin=4
Nc3_0_p vdd u3_0 vdd vdd pmos_lvt nfin=4
Nk3_0 u3_0 cb3 vss vss nmos_lvt nfin=1
Nl3_1_n n2 ct3 u3_1 vss nmos_lvt nfin=1
Nl3_1_p n2 cb3 u3_1 vdd pmos_lvt nfin=1
Nc3_1_n vss u3_1 vss vss nmos_lvt nfin=4
Nc3_1_p vdd u3_1 vdd vdd pmos_lvt nfin=4
Nk3_1 u3_1 cb3 vss vss nmos_lvt nfin=1
Nl3_2_n n3 ct3 u3_2 vss nmos_lvt nfin=1
Nl3_2_p n3 cb3 u3_2 vdd pmos_lvt nfin=1
Nc3_2_n vss u3_2 vss vss nmos_lvt nfin=4
Nc3_2_p vdd u3_2 vdd vdd pmos_lvt nfin=4
Nk3_2 u3_2 cb3 vss vss nmos_lvt nfin=1
Nl3_3_n n4 ct3 u3_3 vss nmos_lvt nfin=1
Nl3_3_p n4 cb3 u3_3 vdd pmos_lvt nfin=1
Nc3_3_n vss u3_3 vss vss nmos_lvt nfin=4
Nc3_3_p vdd u3_3 vdd vdd pmos_lvt nfin=4
Nk3_3 u3_3 cb3 vss vss nmos_lvt nfin=1
Nl3_4_n n5 ct3 u3_4 vss nmos_lvt nfin=1
Nl3_4_p n5 cb3 u3_4 vdd pmos_lvt nfin=1
Nc3_4_n vss u3_4 vss vss nmos_lvt nfin=4
Nc3_4_p vdd u3_4 vdd vdd pmos_lvt nfin=4
Nk3_4 u3_4 cb3 vss vss nmos_lvt nfin=1
Nl3_5_n n6 ct3 u3_5 vss nmos_lvt nfin=1
Nl3_5_p n6 cb3 u3_5 vdd pmos_lvt nfin=1
Nc3_5_n vss u3_5 vss vss nmos_lvt nfin=4
Nc3_5_p vdd u3_5 vdd vdd pmos_lvt nfin=4
Nk3_5 u3_5 cb3 vss vss nmos_lvt nfin=1
Nl3_6_n n7 ct3 u3_6 vss nmos_lvt nfin=1
Nl3_6_p n7 cb3 u3_6 vdd pmos_lvt nfin=1
Nc3_6_n vss u3_6 vss vss nmos_lvt nfin=4
Nc3_6_p vdd u3_6 vdd vdd pmos_lvt nfin=4
Nk3_6 u3_6 cb3 vss vss nmos_lvt nfin=1
Nl3_7_n n8 ct3 u3_7 vss nmos_lvt nfin=1
Nl3_7_p n8 cb3 u3_7 vdd pmos_lvt nfin=1
Nc3_7_n vss u3_7 vss vss nmos_lvt nfin=4
Nc3_7_p vdd u3_7 vdd vdd pmos_lvt nfin=4
Nk3_7 u3_7 cb3 vss vss nmos_lvt nfin=1
* bit 2: 4 units
Nl2_0_n n9 ct2 u2_0 vss nmos_lvt nfin=1
Nl2_0_p n9 cb2 u2_0 vdd pmos_lvt nfin=1
Nc2_0_n vss u2_0 vss vss nmos_lvt nfin=4
Nc2_0_p vdd u2_0 vdd vdd pmos_lvt nfin=4
Nk2_0 u2_0 cb2 vss vss nmos_lvt nfin=1
Nl2_1_n n10 ct2 u2_1 vss nmos_lvt nfin=1
Nl2_1_p n10 cb2 u2_1 vdd pmos_lvt nfin=1
Nc2_1_n vss u2_1 vss vss nmos_lvt nfin=4
Nc2_1_p vdd u2_1 vdd vdd pmos_lvt nfin=4
Nk2_1 u2_1 cb2 vss vss nmos_lvt nfin=1
Nl2_2_n n11 ct2 u2_2 vss nmos_lvt nfin=1
Nl2_2_p n11 cb2 u2_2 vdd pmos_lvt nfin=1
Nc2_2_n vss u2_2 vss vss nmos_lvt nfin=4
Nc2_2_p vdd u2_2 vdd vdd pmos_lvt nfin=4
Nk2_2 u2_2 cb2 vss vss nmos_lvt nfin=1
Nl2_3_n n12 ct2 u2_3 vss nmos_lvt nfin=1
Nl2_3_p n12 cb2 u2_3 vdd pmos_lvt nfin=1
Nc2_3_n vss u2_3 vss vss nmos_lvt nfin=4
Nc2_3_p vdd u2_3 vdd vdd pmos_lvt nfin=4
Nk2_3 u2_3 cb2 vss vss nmos_lvt nfin=1
* bit 1: 2 units
Nl1_0_n n13 ct1 u1_0 vss nmos_lvt nfin=1
Nl1_0_p n13 cb1 u1_0 vdd pmos_lvt nfin=1
Nc1_0_n vss u1_0 vss vss nmos_lvt nfin=4
Nc1_0_p vdd u1_0 vdd vdd pmos_lvt nfin=4
Nk1_0 u1_0 cb1 vss vss nmos_lvt nfin=1
Nl1_1_n n14 ct1 u1_1 vss nmos_lvt nfin=1
Nl1_1_p n14 cb1 u1_1 vdd pmos_lvt nfin=1
Nc1_1_n vss u1_1 vss vss nmos_lvt nfin=4
Nc1_1_p vdd u1_1 vdd vdd pmos_lvt nfin=4
Nk1_1 u1_1 cb1 vss vss nmos_lvt nfin=1
* bit 0: 1 units
Nl0_0_n n15 ct0 u0_0 vss nmos_lvt nfin=1
Nl0_0_p n15 cb0 u0_0 vdd pmos_lvt nfin=1
Nc0_0_n vss u0_0 vss vss nmos_lvt nfin=4
Nc0_0_p vdd u0_0 vdd vdd pmos_lvt nfin=4
Nk0_0 u0_0 cb0 vss vss nmos_lvt nfin=1
* output split: a1 = not m by an inverter, b1 = m by an always-on TG; both buffered twice
Na1_p a1 n16 vdd vdd pmos_lvt nfin=3
Na1_n a1 n16 vss vss nmos_lvt nfin=3
Nb1_n b1 vdd n16 vss nmos_lvt nfin=3
Nb1_p b1 vss n16 vdd pmos_lvt nfin=3
Na2_p a2 a1 vdd vdd pmos_lvt nfin=3
Na2_n a2 a1 vss vss nmos_lvt nfin=3
Nb2_p b2 b1 vdd vdd pmos_lvt nfin=3
Nb2_n b2 b1 vss vss nmos_lvt nfin=3
Nout_p out a2 vdd vdd pmos_lvt nfin=6
Nout_n out a2 vss vss nmos_lvt nfin=6
Noutb_p outb b2 vdd vdd pmos_lvt nfin=6
Noutb_n outb b2 vss vss nmos_lvt nfin=6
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
Cw_n0 n0 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_n4 n4 vss {cwire}
Cw_n5 n5 vss {cwire}
Cw_n6 n6 vss {cwire}
Cw_n7 n7 vss {cwire}
Cw_n8 n8 vss {cwire}
Cw_n9 n9 vss {cwire}
Cw_n10 n10 vss {cwire}
Cw_n11 n11 vss {cwire}
Cw_n12 n12 vss {cwire}
Cw_n13 n13 vss {cwire}
Cw_n14 n14 vss {cwire}
Cw_n15 n15 vss {cwire}
Cw_n16 n16 vss {cwire}
Cw_u0_0 u0_0 vss {cwire}
Cw_u1_0 u1_0 vss {cwire}
Cw_u1_1 u1_1 vss {cwire}
Cw_u2_0 u2_0 vss {cwire}
Cw_u2_1 u2_1 vss {cwire}
Cw_u2_2 u2_2 vss {cwire}
Cw_u2_3 u2_3 vss {cwire}
Cw_u3_0 u3_0 vss {cwire}
Cw_u3_1 u3_1 vss {cwire}
Cw_u3_2 u3_2 vss {cwire}
Cw_u3_3 u3_3 vss {cwire}
Cw_u3_4 u3_4 vss {cwire}
Cw_u3_5 u3_5 vss {cwire}
Cw_u3_6 u3_6 vss {cwire}
Cw_u3_7 u3_7 vss {cwire}
Cw_u4_0 u4_0 vss {cwire}
Cw_u4_1 u4_1 vss {cwire}
Cw_u4_2 u4_2 vss {cwire}
Cw_u4_3 u4_3 vss {cwire}
Cw_u4_4 u4_4 vss {cwire}
Cw_u4_5 u4_5 vss {cwire}
Cw_u4_6 u4_6 vss {cwire}
Cw_u4_7 u4_7 vss {cwire}
Cw_u4_8 u4_8 vss {cwire}
Cw_u4_9 u4_9 vss {cwire}
Cw_u4_10 u4_10 vss {cwire}
Cw_u4_11 u4_11 vss {cwire}
Cw_u4_12 u4_12 vss {cwire}
Cw_u4_13 u4_13 vss {cwire}
Cw_u4_14 u4_14 vss {cwire}
Cw_u4_15 u4_15 vss {cwire}
Cw_u5_0 u5_0 vss {cwire}
Cw_u5_1 u5_1 vss {cwire}
Cw_u5_2 u5_2 vss {cwire}
Cw_u5_3 u5_3 vss {cwire}
Cw_u5_4 u5_4 vss {cwire}
Cw_u5_5 u5_5 vss {cwire}
Cw_u5_6 u5_6 vss {cwire}
Cw_u5_7 u5_7 vss {cwire}
Cw_u5_8 u5_8 vss {cwire}
Cw_u5_9 u5_9 vss {cwire}
Cw_u5_10 u5_10 vss {cwire}
Cw_u5_11 u5_11 vss {cwire}
Cw_u5_12 u5_12 vss {cwire}
Cw_u5_13 u5_13 vss {cwire}
Cw_u5_14 u5_14 vss {cwire}
Cw_u5_15 u5_15 vss {cwire}
Cw_u5_16 u5_16 vss {cwire}
Cw_u5_17 u5_17 vss {cwire}
Cw_u5_18 u5_18 vss {cwire}
Cw_u5_19 u5_19 vss {cwire}
Cw_u5_20 u5_20 vss {cwire}
Cw_u5_21 u5_21 vss {cwire}
Cw_u5_22 u5_22 vss {cwire}
Cw_u5_23 u5_23 vss {cwire}
Cw_u5_24 u5_24 vss {cwire}
Cw_u5_25 u5_25 vss {cwire}
Cw_u5_26 u5_26 vss {cwire}
Cw_u5_27 u5_27 vss {cwire}
Cw_u5_28 u5_28 vss {cwire}
Cw_u5_29 u5_29 vss {cwire}
Cw_u5_30 u5_30 vss {cwire}
Cw_u5_31 u5_31 vss {cwire}
Cw_a1 a1 vss {cwire}
Cw_b1 b1 vss {cwire}
Cw_a2 a2 vss {cwire}
Cw_b2 b2 vss {cwire}
.ends strobe_delay
