* vref_dac: 6-bit resistor-string DAC for the receiver's reference, vref = VDDQ x (0.60 + 0.35 x
* code / 63); in the receive path, into the gate of rx_preamp's vref input.
*
* Topology:
*   vss - Rbot (108 Ru) - t0 - 63 x Ru - t63 - Rtop (9 Ru) - vddq: 180 Ru in all, so tap j sits at
*   (108 + j) / 180 = 0.60 + 0.35 j / 63 of VDDQ. A binary tree of transmission gates picks one tap:
*   level 1 (bit c0) joins each tap pair, level 2 (c1) each pair of those, ..., level 6 (c5) gives
*   vref: six TGs in series from any tap, exactly one path on. Code inverters on vddq make cb_k
*   and ct_k for the TG gates. A small decoupling capacitor on vref holds it against the preamp's
*   kickback through its gate-drain capacitance.
*
* Ports, in order:
*   c0..c5      in   vdd (= vddq level), static   Vref code, c0 the LSB
*   vref        out  analog, static               60 to 95 % of VDDQ, to rx_preamp's gate only
*   vddq vss    supplies (the string and the code inverters run from vddq)
*
* Operating point: string 180 x 200 ohm = 36 kohm, so about 19.4 uA at 0.7 V (14 uW). Why this
* current: the tap's source resistance is at most 36k x 0.6 x 0.4 = 8.6 kohm, small beside the six
* series TGs, so settling is set by the tree, not the string; a lower current would slow settling
* and raise the error from the off TGs' leakage into the taps; a higher one buys nothing for a
* static gate load and costs supply current in every burst. Measured settling to 1 mV, code 0 to
* 63 / 63 to 0: 27 / 37 ns at tt, 48 / 63 ns at ss, 16 / 21 ns at ff (block bench), inside the
* 100 ns that training allows for a code change. String current 19.4 uA tt, 15.4 ss, 25.5 ff.
* The ratios hold over the resistor spread, so vref tracks VDDQ at every corner; the output carries
* no DC load (a gate), so the TGs drop no DC voltage.
*
* Sizing (ASAP7, l = 20 nm):
*   device          | nfin, m | role                    | why this size
*   Rbot, Rs*, Rtop | 108, 1, 9 x 200 ohm | string      | ratios set the taps; 36 kohm total sets 19.4 uA
*   Nt*_n / Nt*_p   | 1, 1    | tree TG                 | smallest device: no DC current flows, so only the
*                   |         |                         | settling time (tens of kohm against ~100 fF) counts,
*                   |         |                         | and small TGs keep the tree's leakage and cap low
*   Ncb<k>          | 1, 1    | code complement         | static
*   Nct<k>          | 2, 1    | code true               | static; drives up to 32 TG gates per side
*   Cdec            | 100 fF  | vref decoupling         | kickback from the preamp below 1 mV; time constant
*                   |         |                         | of several ns with the tree
*
* Wire load: every net made here (taps, tree nodes, code nets) carries C... net 0 {cwire}; vref is
* a port, loaded by the level above. Ideal resistors carry {rspread}, the capacitor {cspread}.
* Known limits: the output resistance depends on the code (tap position and tree), tens of kohm;
* fine for a gate, not for a resistive load. Code inputs are taken at vddq level (vdd = vddq).
* Bench: bench/blocks/vref_dac.sp (vref at all 64 codes: inl_mv, dnl_mv, istring_ua; settling).

.subckt vref_dac c0 c1 c2 c3 c4 c5 vref vddq vss
* code buffers on vddq: cb_k = not c_k, ct_k = c_k
Ncb0_p cb0 c0 vddq vddq pmos_lvt nfin=1
Ncb0_n cb0 c0 vss vss nmos_lvt nfin=1
Nct0_p ct0 cb0 vddq vddq pmos_lvt nfin=2
Nct0_n ct0 cb0 vss vss nmos_lvt nfin=2
Ncb1_p cb1 c1 vddq vddq pmos_lvt nfin=1
Ncb1_n cb1 c1 vss vss nmos_lvt nfin=1
Nct1_p ct1 cb1 vddq vddq pmos_lvt nfin=2
Nct1_n ct1 cb1 vss vss nmos_lvt nfin=2
Ncb2_p cb2 c2 vddq vddq pmos_lvt nfin=1
Ncb2_n cb2 c2 vss vss nmos_lvt nfin=1
Nct2_p ct2 cb2 vddq vddq pmos_lvt nfin=2
Nct2_n ct2 cb2 vss vss nmos_lvt nfin=2
Ncb3_p cb3 c3 vddq vddq pmos_lvt nfin=1
Ncb3_n cb3 c3 vss vss nmos_lvt nfin=1
Nct3_p ct3 cb3 vddq vddq pmos_lvt nfin=2
Nct3_n ct3 cb3 vss vss nmos_lvt nfin=2
Ncb4_p cb4 c4 vddq vddq pmos_lvt nfin=1
Ncb4_n cb4 c4 vss vss nmos_lvt nfin=1
Nct4_p ct4 cb4 vddq vddq pmos_lvt nfin=2
Nct4_n ct4 cb4 vss vss nmos_lvt nfin=2
Ncb5_p cb5 c5 vddq vddq pmos_lvt nfin=1
Ncb5_n cb5 c5 vss vss nmos_lvt nfin=1
Nct5_p ct5 cb5 vddq vddq pmos_lvt nfin=2
Nct5_n ct5 cb5 vss vss nmos_lvt nfin=2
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
* switch tree: level k (bit c_k) picks one of two nodes of level k-1; a TG a node
* level 1, bit c0
Nt1_0_ln t0 cb0 s1_0 vss nmos_lvt nfin=1
Nt1_0_lp t0 ct0 s1_0 vddq pmos_lvt nfin=1
Nt1_0_hn t1 ct0 s1_0 vss nmos_lvt nfin=1
Nt1_0_hp t1 cb0 s1_0 vddq pmos_lvt nfin=1
Nt1_1_ln t2 cb0 s1_1 vss nmos_lvt nfin=1
Nt1_1_lp t2 ct0 s1_1 vddq pmos_lvt nfin=1
Nt1_1_hn t3 ct0 s1_1 vss nmos_lvt nfin=1
Nt1_1_hp t3 cb0 s1_1 vddq pmos_lvt nfin=1
Nt1_2_ln t4 cb0 s1_2 vss nmos_lvt nfin=1
Nt1_2_lp t4 ct0 s1_2 vddq pmos_lvt nfin=1
Nt1_2_hn t5 ct0 s1_2 vss nmos_lvt nfin=1
Nt1_2_hp t5 cb0 s1_2 vddq pmos_lvt nfin=1
Nt1_3_ln t6 cb0 s1_3 vss nmos_lvt nfin=1
Nt1_3_lp t6 ct0 s1_3 vddq pmos_lvt nfin=1
Nt1_3_hn t7 ct0 s1_3 vss nmos_lvt nfin=1
Nt1_3_hp t7 cb0 s1_3 vddq pmos_lvt nfin=1
Nt1_4_ln t8 cb0 s1_4 vss nmos_lvt nfin=1
Nt1_4_lp t8 ct0 s1_4 vddq pmos_lvt nfin=1
Nt1_4_hn t9 ct0 s1_4 vss nmos_lvt nfin=1
Nt1_4_hp t9 cb0 s1_4 vddq pmos_lvt nfin=1
Nt1_5_ln t10 cb0 s1_5 vss nmos_lvt nfin=1
Nt1_5_lp t10 ct0 s1_5 vddq pmos_lvt nfin=1
Nt1_5_hn t11 ct0 s1_5 vss nmos_lvt nfin=1
Nt1_5_hp t11 cb0 s1_5 vddq pmos_lvt nfin=1
Nt1_6_ln t12 cb0 s1_6 vss nmos_lvt nfin=1
Nt1_6_lp t12 ct0 s1_6 vddq pmos_lvt nfin=1
Nt1_6_hn t13 ct0 s1_6 vss nmos_lvt nfin=1
Nt1_6_hp t13 cb0 s1_6 vddq pmos_lvt nfin=1
Nt1_7_ln t14 cb0 s1_7 vss nmos_lvt nfin=1
Nt1_7_lp t14 ct0 s1_7 vddq pmos_lvt nfin=1
Nt1_7_hn t15 ct0 s1_7 vss nmos_lvt nfin=1
Nt1_7_hp t15 cb0 s1_7 vddq pmos_lvt nfin=1
Nt1_8_ln t16 cb0 s1_8 vss nmos_lvt nfin=1
Nt1_8_lp t16 ct0 s1_8 vddq pmos_lvt nfin=1
Nt1_8_hn t17 ct0 s1_8 vss nmos_lvt nfin=1
Nt1_8_hp t17 cb0 s1_8 vddq pmos_lvt nfin=1
Nt1_9_ln t18 cb0 s1_9 vss nmos_lvt nfin=1
Nt1_9_lp t18 ct0 s1_9 vddq pmos_lvt nfin=1
Nt1_9_hn t19 ct0 s1_9 vss nmos_lvt nfin=1
Nt1_9_hp t19 cb0 s1_9 vddq pmos_lvt nfin=1
Nt1_10_ln t20 cb0 s1_10 vss nmos_lvt nfin=1
Nt1_10_lp t20 ct0 s1_10 vddq pmos_lvt nfin=1
Nt1_10_hn t21 ct0 s1_10 vss nmos_lvt nfin=1
Nt1_10_hp t21 cb0 s1_10 vddq pmos_lvt nfin=1
Nt1_11_ln t22 cb0 s1_11 vss nmos_lvt nfin=1
Nt1_11_lp t22 ct0 s1_11 vddq pmos_lvt nfin=1
Nt1_11_hn t23 ct0 s1_11 vss nmos_lvt nfin=1
Nt1_11_hp t23 cb0 s1_11 vddq pmos_lvt nfin=1
Nt1_12_ln t24 cb0 s1_12 vss nmos_lvt nfin=1
Nt1_12_lp t24 ct0 s1_12 vddq pmos_lvt nfin=1
Nt1_12_hn t25 ct0 s1_12 vss nmos_lvt nfin=1
Nt1_12_hp t25 cb0 s1_12 vddq pmos_lvt nfin=1
Nt1_13_ln t26 cb0 s1_13 vss nmos_lvt nfin=1
Nt1_13_lp t26 ct0 s1_13 vddq pmos_lvt nfin=1
Nt1_13_hn t27 ct0 s1_13 vss nmos_lvt nfin=1
Nt1_13_hp t27 cb0 s1_13 vddq pmos_lvt nfin=1
Nt1_14_ln t28 cb0 s1_14 vss nmos_lvt nfin=1
Nt1_14_lp t28 ct0 s1_14 vddq pmos_lvt nfin=1
Nt1_14_hn t29 ct0 s1_14 vss nmos_lvt nfin=1
Nt1_14_hp t29 cb0 s1_14 vddq pmos_lvt nfin=1
Nt1_15_ln t30 cb0 s1_15 vss nmos_lvt nfin=1
Nt1_15_lp t30 ct0 s1_15 vddq pmos_lvt nfin=1
Nt1_15_hn t31 ct0 s1_15 vss nmos_lvt nfin=1
Nt1_15_hp t31 cb0 s1_15 vddq pmos_lvt nfin=1
Nt1_16_ln t32 cb0 s1_16 vss nmos_lvt nfin=1
Nt1_16_lp t32 ct0 s1_16 vddq pmos_lvt nfin=1
Nt1_16_hn t33 ct0 s1_16 vss nmos_lvt nfin=1
Nt1_16_hp t33 cb0 s1_16 vddq pmos_lvt nfin=1
Nt1_17_ln t34 cb0 s1_17 vss nmos_lvt nfin=1
Nt1_17_lp t34 ct0 s1_17 vddq pmos_lvt nfin=1
Nt1_17_hn t35 ct0 s1_17 vss nmos_lvt nfin=1
Nt1_17_hp t35 cb0 s1_17 vddq pmos_lvt nfin=1
Nt1_18_ln t36 cb0 s1_18 vss nmos_lvt nfin=1
Nt1_18_lp t36 ct0 s1_18 vddq pmos_lvt nfin=1
Nt1_18_hn t37 ct0 s1_18 vss nmos_lvt nfin=1
Nt1_18_hp t37 cb0 s1_18 vddq pmos_lvt nfin=1
Nt1_19_ln t38 cb0 s1_19 vss nmos_lvt nfin=1
Nt1_19_lp t38 ct0 s1_19 vddq pmos_lvt nfin=1
Nt1_19_hn t39 ct0 s1_19 vss nmos_lvt nfin=1
Nt1_19_hp t39 cb0 s1_19 vddq pmos_lvt nfin=1
Nt1_20_ln t40 cb0 s1_20 vss nmos_lvt nfin=1
Nt1_20_lp t40 ct0 s1_20 vddq pmos_lvt nfin=1
Nt1_20_hn t41 ct0 s1_20 vss nmos_lvt nfin=1
Nt1_20_hp t41 cb0 s1_20 vddq pmos_lvt nfin=1
Nt1_21_ln t42 cb0 s1_21 vss nmos_lvt nfin=1
Nt1_21_lp t42 ct0 s1_21 vddq pmos_lvt nfin=1
Nt1_21_hn t43 ct0 s1_21 vss nmos_lvt nfin=1
Nt1_21_hp t43 cb0 s1_21 vddq pmos_lvt nfin=1
Nt1_22_ln t44 cb0 s1_22 vss nmos_lvt nfin=1
Nt1_22_lp t44 ct0 s1_22 vddq pmos_lvt nfin=1
Nt1_22_hn t45 ct0 s1_22 vss nmos_lvt nfin=1
Nt1_22_hp t45 cb0 s1_22 vddq pmos_lvt nfin=1
Nt1_23_ln t46 cb0 s1_23 vss nmos_lvt nfin=1
Nt1_23_lp t46 ct0 s1_23 vddq pmos_lvt nfin=1
Nt1_23_hn t47 ct0 s1_23 vss nmos_lvt nfin=1
Nt1_23_hp t47 cb0 s1_23 vddq pmos_lvt nfin=1
Nt1_24_ln t48 cb0 s1_24 vss nmos_lvt nfin=1
Nt1_24_lp t48 ct0 s1_24 vddq pmos_lvt nfin=1
Nt1_24_hn t49 ct0 s1_24 vss nmos_lvt nfin=1
Nt1_24_hp t49 cb0 s1_24 vddq pmos_lvt nfin=1
Nt1_25_ln t50 cb0 s1_25 vss nmos_lvt nfin=1
Nt1_25_lp t50 ct0 s1_25 vddq pmos_lvt nfin=1
Nt1_25_hn t51 ct0 s1_25 vss nmos_lvt nfin=1
Nt1_25_hp t51 cb0 s1_25 vddq pmos_lvt nfin=1
Nt1_26_ln t52 cb0 s1_26 vss nmos_lvt nfin=1
Nt1_26_lp t52 ct0 s1_26 vddq pmos_lvt nfin=1
Nt1_26_hn t53 ct0 s1_26 vss nmos_lvt nfin=1
Nt1_26_hp t53 cb0 s1_26 vddq pmos_lvt nfin=1
Nt1_27_ln t54 cb0 s1_27 vss nmos_lvt nfin=1
Nt1_27_lp t54 ct0 s1_27 vddq pmos_lvt nfin=1
Nt1_27_hn t55 ct0 s1_27 vss nmos_lvt nfin=1
Nt1_27_hp t55 cb0 s1_27 vddq pmos_lvt nfin=1
Nt1_28_ln t56 cb0 s1_28 vss nmos_lvt nfin=1
Nt1_28_lp t56 ct0 s1_28 vddq pmos_lvt nfin=1
Nt1_28_hn t57 ct0 s1_28 vss nmos_lvt nfin=1
Nt1_28_hp t57 cb0 s1_28 vddq pmos_lvt nfin=1
Nt1_29_ln t58 cb0 s1_29 vss nmos_lvt nfin=1
Nt1_29_lp t58 ct0 s1_29 vddq pmos_lvt nfin=1
Nt1_29_hn t59 ct0 s1_29 vss nmos_lvt nfin=1
Nt1_29_hp t59 cb0 s1_29 vddq pmos_lvt nfin=1
Nt1_30_ln t60 cb0 s1_30 vss nmos_lvt nfin=1
Nt1_30_lp t60 ct0 s1_30 vddq pmos_lvt nfin=1
Nt1_30_hn t61 ct0 s1_30 vss nmos_lvt nfin=1
Nt1_30_hp t61 cb0 s1_30 vddq pmos_lvt nfin=1
Nt1_31_ln t62 cb0 s1_31 vss nmos_lvt nfin=1
Nt1_31_lp t62 ct0 s1_31 vddq pmos_lvt nfin=1
Nt1_31_hn t63 ct0 s1_31 vss nmos_lvt nfin=1
Nt1_31_hp t63 cb0 s1_31 vddq pmos_lvt nfin=1
* level 2, bit c1
Nt2_0_ln s1_0 cb1 s2_0 vss nmos_lvt nfin=1
Nt2_0_lp s1_0 ct1 s2_0 vddq pmos_lvt nfin=1
Nt2_0_hn s1_1 ct1 s2_0 vss nmos_lvt nfin=1
Nt2_0_hp s1_1 cb1 s2_0 vddq pmos_lvt nfin=1
Nt2_1_ln s1_2 cb1 s2_1 vss nmos_lvt nfin=1
Nt2_1_lp s1_2 ct1 s2_1 vddq pmos_lvt nfin=1
Nt2_1_hn s1_3 ct1 s2_1 vss nmos_lvt nfin=1
Nt2_1_hp s1_3 cb1 s2_1 vddq pmos_lvt nfin=1
Nt2_2_ln s1_4 cb1 s2_2 vss nmos_lvt nfin=1
Nt2_2_lp s1_4 ct1 s2_2 vddq pmos_lvt nfin=1
Nt2_2_hn s1_5 ct1 s2_2 vss nmos_lvt nfin=1
Nt2_2_hp s1_5 cb1 s2_2 vddq pmos_lvt nfin=1
Nt2_3_ln s1_6 cb1 s2_3 vss nmos_lvt nfin=1
Nt2_3_lp s1_6 ct1 s2_3 vddq pmos_lvt nfin=1
Nt2_3_hn s1_7 ct1 s2_3 vss nmos_lvt nfin=1
Nt2_3_hp s1_7 cb1 s2_3 vddq pmos_lvt nfin=1
Nt2_4_ln s1_8 cb1 s2_4 vss nmos_lvt nfin=1
Nt2_4_lp s1_8 ct1 s2_4 vddq pmos_lvt nfin=1
Nt2_4_hn s1_9 ct1 s2_4 vss nmos_lvt nfin=1
Nt2_4_hp s1_9 cb1 s2_4 vddq pmos_lvt nfin=1
Nt2_5_ln s1_10 cb1 s2_5 vss nmos_lvt nfin=1
Nt2_5_lp s1_10 ct1 s2_5 vddq pmos_lvt nfin=1
Nt2_5_hn s1_11 ct1 s2_5 vss nmos_lvt nfin=1
Nt2_5_hp s1_11 cb1 s2_5 vddq pmos_lvt nfin=1
Nt2_6_ln s1_12 cb1 s2_6 vss nmos_lvt nfin=1
Nt2_6_lp s1_12 ct1 s2_6 vddq pmos_lvt nfin=1
Nt2_6_hn s1_13 ct1 s2_6 vss nmos_lvt nfin=1
Nt2_6_hp s1_13 cb1 s2_6 vddq pmos_lvt nfin=1
Nt2_7_ln s1_14 cb1 s2_7 vss nmos_lvt nfin=1
Nt2_7_lp s1_14 ct1 s2_7 vddq pmos_lvt nfin=1
Nt2_7_hn s1_15 ct1 s2_7 vss nmos_lvt nfin=1
Nt2_7_hp s1_15 cb1 s2_7 vddq pmos_lvt nfin=1
Nt2_8_ln s1_16 cb1 s2_8 vss nmos_lvt nfin=1
Nt2_8_lp s1_16 ct1 s2_8 vddq pmos_lvt nfin=1
Nt2_8_hn s1_17 ct1 s2_8 vss nmos_lvt nfin=1
Nt2_8_hp s1_17 cb1 s2_8 vddq pmos_lvt nfin=1
Nt2_9_ln s1_18 cb1 s2_9 vss nmos_lvt nfin=1
Nt2_9_lp s1_18 ct1 s2_9 vddq pmos_lvt nfin=1
Nt2_9_hn s1_19 ct1 s2_9 vss nmos_lvt nfin=1
Nt2_9_hp s1_19 cb1 s2_9 vddq pmos_lvt nfin=1
Nt2_10_ln s1_20 cb1 s2_10 vss nmos_lvt nfin=1
Nt2_10_lp s1_20 ct1 s2_10 vddq pmos_lvt nfin=1
Nt2_10_hn s1_21 ct1 s2_10 vss nmos_lvt nfin=1
Nt2_10_hp s1_21 cb1 s2_10 vddq pmos_lvt nfin=1
Nt2_11_ln s1_22 cb1 s2_11 vss nmos_lvt nfin=1
Nt2_11_lp s1_22 ct1 s2_11 vddq pmos_lvt nfin=1
Nt2_11_hn s1_23 ct1 s2_11 vss nmos_lvt nfin=1
Nt2_11_hp s1_23 cb1 s2_11 vddq pmos_lvt nfin=1
Nt2_12_ln s1_24 cb1 s2_12 vss nmos_lvt nfin=1
Nt2_12_lp s1_24 ct1 s2_12 vddq pmos_lvt nfin=1
Nt2_12_hn s1_25 ct1 s2_12 vss nmos_lvt nfin=1
Nt2_12_hp s1_25 cb1 s2_12 vddq pmos_lvt nfin=1
Nt2_13_ln s1_26 cb1 s2_13 vss nmos_lvt nfin=1
Nt2_13_lp s1_26 ct1 s2_13 vddq pmos_lvt nfin=1
Nt2_13_hn s1_27 ct1 s2_13 vss nmos_lvt nfin=1
Nt2_13_hp s1_27 cb1 s2_13 vddq pmos_lvt nfin=1
Nt2_14_ln s1_28 cb1 s2_14 vss nmos_lvt nfin=1
Nt2_14_lp s1_28 ct1 s2_14 vddq pmos_lvt nfin=1
Nt2_14_hn s1_29 ct1 s2_14 vss nmos_lvt nfin=1
Nt2_14_hp s1_29 cb1 s2_14 vddq pmos_lvt nfin=1
Nt2_15_ln s1_30 cb1 s2_15 vss nmos_lvt nfin=1
Nt2_15_lp s1_30 ct1 s2_15 vddq pmos_lvt nfin=1
Nt2_15_hn s1_31 ct1 s2_15 vss nmos_lvt nfin=1
Nt2_15_hp s1_31 cb1 s2_15 vddq pmos_lvt nfin=1
* level 3, bit c2
Nt3_0_ln s2_0 cb2 s3_0 vss nmos_lvt nfin=1
Nt3_0_lp s2_0 ct2 s3_0 vddq pmos_lvt nfin=1
Nt3_0_hn s2_1 ct2 s3_0 vss nmos_lvt nfin=1
Nt3_0_hp s2_1 cb2 s3_0 vddq pmos_lvt nfin=1
Nt3_1_ln s2_2 cb2 s3_1 vss nmos_lvt nfin=1
Nt3_1_lp s2_2 ct2 s3_1 vddq pmos_lvt nfin=1
Nt3_1_hn s2_3 ct2 s3_1 vss nmos_lvt nfin=1
Nt3_1_hp s2_3 cb2 s3_1 vddq pmos_lvt nfin=1
Nt3_2_ln s2_4 cb2 s3_2 vss nmos_lvt nfin=1
Nt3_2_lp s2_4 ct2 s3_2 vddq pmos_lvt nfin=1
Nt3_2_hn s2_5 ct2 s3_2 vss nmos_lvt nfin=1
Nt3_2_hp s2_5 cb2 s3_2 vddq pmos_lvt nfin=1
Nt3_3_ln s2_6 cb2 s3_3 vss nmos_lvt nfin=1
Nt3_3_lp s2_6 ct2 s3_3 vddq pmos_lvt nfin=1
Nt3_3_hn s2_7 ct2 s3_3 vss nmos_lvt nfin=1
Nt3_3_hp s2_7 cb2 s3_3 vddq pmos_lvt nfin=1
Nt3_4_ln s2_8 cb2 s3_4 vss nmos_lvt nfin=1
Nt3_4_lp s2_8 ct2 s3_4 vddq pmos_lvt nfin=1
Nt3_4_hn s2_9 ct2 s3_4 vss nmos_lvt nfin=1
Nt3_4_hp s2_9 cb2 s3_4 vddq pmos_lvt nfin=1
Nt3_5_ln s2_10 cb2 s3_5 vss nmos_lvt nfin=1
Nt3_5_lp s2_10 ct2 s3_5 vddq pmos_lvt nfin=1
Nt3_5_hn s2_11 ct2 s3_5 vss nmos_lvt nfin=1
Nt3_5_hp s2_11 cb2 s3_5 vddq pmos_lvt nfin=1
Nt3_6_ln s2_12 cb2 s3_6 vss nmos_lvt nfin=1
Nt3_6_lp s2_12 ct2 s3_6 vddq pmos_lvt nfin=1
Nt3_6_hn s2_13 ct2 s3_6 vss nmos_lvt nfin=1
Nt3_6_hp s2_13 cb2 s3_6 vddq pmos_lvt nfin=1
Nt3_7_ln s2_14 cb2 s3_7 vss nmos_lvt nfin=1
Nt3_7_lp s2_14 ct2 s3_7 vddq pmos_lvt nfin=1
Nt3_7_hn s2_15 ct2 s3_7 vss nmos_lvt nfin=1
Nt3_7_hp s2_15 cb2 s3_7 vddq pmos_lvt nfin=1
* level 4, bit c3
Nt4_0_ln s3_0 cb3 s4_0 vss nmos_lvt nfin=1
Nt4_0_lp s3_0 ct3 s4_0 vddq pmos_lvt nfin=1
Nt4_0_hn s3_1 ct3 s4_0 vss nmos_lvt nfin=1
Nt4_0_hp s3_1 cb3 s4_0 vddq pmos_lvt nfin=1
Nt4_1_ln s3_2 cb3 s4_1 vss nmos_lvt nfin=1
Nt4_1_lp s3_2 ct3 s4_1 vddq pmos_lvt nfin=1
Nt4_1_hn s3_3 ct3 s4_1 vss nmos_lvt nfin=1
Nt4_1_hp s3_3 cb3 s4_1 vddq pmos_lvt nfin=1
Nt4_2_ln s3_4 cb3 s4_2 vss nmos_lvt nfin=1
Nt4_2_lp s3_4 ct3 s4_2 vddq pmos_lvt nfin=1
Nt4_2_hn s3_5 ct3 s4_2 vss nmos_lvt nfin=1
Nt4_2_hp s3_5 cb3 s4_2 vddq pmos_lvt nfin=1
Nt4_3_ln s3_6 cb3 s4_3 vss nmos_lvt nfin=1
Nt4_3_lp s3_6 ct3 s4_3 vddq pmos_lvt nfin=1
Nt4_3_hn s3_7 ct3 s4_3 vss nmos_lvt nfin=1
Nt4_3_hp s3_7 cb3 s4_3 vddq pmos_lvt nfin=1
* level 5, bit c4
Nt5_0_ln s4_0 cb4 s5_0 vss nmos_lvt nfin=1
Nt5_0_lp s4_0 ct4 s5_0 vddq pmos_lvt nfin=1
Nt5_0_hn s4_1 ct4 s5_0 vss nmos_lvt nfin=1
Nt5_0_hp s4_1 cb4 s5_0 vddq pmos_lvt nfin=1
Nt5_1_ln s4_2 cb4 s5_1 vss nmos_lvt nfin=1
Nt5_1_lp s4_2 ct4 s5_1 vddq pmos_lvt nfin=1
Nt5_1_hn s4_3 ct4 s5_1 vss nmos_lvt nfin=1
Nt5_1_hp s4_3 cb4 s5_1 vddq pmos_lvt nfin=1
* level 6, bit c5
Nt6_0_ln s5_0 cb5 vref vss nmos_lvt nfin=1
Nt6_0_lp s5_0 ct5 vref vddq pmos_lvt nfin=1
Nt6_0_hn s5_1 ct5 vref vss nmos_lvt nfin=1
Nt6_0_hp s5_1 cb5 vref vddq pmos_lvt nfin=1
* decoupling on vref
Cdec vref vss {100f*cspread}
* wire load on every local net (vref is a port: the level above loads it)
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
Cw_s1_0 s1_0 vss {cwire}
Cw_s1_1 s1_1 vss {cwire}
Cw_s1_2 s1_2 vss {cwire}
Cw_s1_3 s1_3 vss {cwire}
Cw_s1_4 s1_4 vss {cwire}
Cw_s1_5 s1_5 vss {cwire}
Cw_s1_6 s1_6 vss {cwire}
Cw_s1_7 s1_7 vss {cwire}
Cw_s1_8 s1_8 vss {cwire}
Cw_s1_9 s1_9 vss {cwire}
Cw_s1_10 s1_10 vss {cwire}
Cw_s1_11 s1_11 vss {cwire}
Cw_s1_12 s1_12 vss {cwire}
Cw_s1_13 s1_13 vss {cwire}
Cw_s1_14 s1_14 vss {cwire}
Cw_s1_15 s1_15 vss {cwire}
Cw_s1_16 s1_16 vss {cwire}
Cw_s1_17 s1_17 vss {cwire}
Cw_s1_18 s1_18 vss {cwire}
Cw_s1_19 s1_19 vss {cwire}
Cw_s1_20 s1_20 vss {cwire}
Cw_s1_21 s1_21 vss {cwire}
Cw_s1_22 s1_22 vss {cwire}
Cw_s1_23 s1_23 vss {cwire}
Cw_s1_24 s1_24 vss {cwire}
Cw_s1_25 s1_25 vss {cwire}
Cw_s1_26 s1_26 vss {cwire}
Cw_s1_27 s1_27 vss {cwire}
Cw_s1_28 s1_28 vss {cwire}
Cw_s1_29 s1_29 vss {cwire}
Cw_s1_30 s1_30 vss {cwire}
Cw_s1_31 s1_31 vss {cwire}
Cw_s2_0 s2_0 vss {cwire}
Cw_s2_1 s2_1 vss {cwire}
Cw_s2_2 s2_2 vss {cwire}
Cw_s2_3 s2_3 vss {cwire}
Cw_s2_4 s2_4 vss {cwire}
Cw_s2_5 s2_5 vss {cwire}
Cw_s2_6 s2_6 vss {cwire}
Cw_s2_7 s2_7 vss {cwire}
Cw_s2_8 s2_8 vss {cwire}
Cw_s2_9 s2_9 vss {cwire}
Cw_s2_10 s2_10 vss {cwire}
Cw_s2_11 s2_11 vss {cwire}
Cw_s2_12 s2_12 vss {cwire}
Cw_s2_13 s2_13 vss {cwire}
Cw_s2_14 s2_14 vss {cwire}
Cw_s2_15 s2_15 vss {cwire}
Cw_s3_0 s3_0 vss {cwire}
Cw_s3_1 s3_1 vss {cwire}
Cw_s3_2 s3_2 vss {cwire}
Cw_s3_3 s3_3 vss {cwire}
Cw_s3_4 s3_4 vss {cwire}
Cw_s3_5 s3_5 vss {cwire}
Cw_s3_6 s3_6 vss {cwire}
Cw_s3_7 s3_7 vss {cwire}
Cw_s4_0 s4_0 vss {cwire}
Cw_s4_1 s4_1 vss {cwire}
Cw_s4_2 s4_2 vss {cwire}
Cw_s4_3 s4_3 vss {cwire}
Cw_s5_0 s5_0 vss {cwire}
Cw_s5_1 s5_1 vss {cwire}
.ends vref_dac
