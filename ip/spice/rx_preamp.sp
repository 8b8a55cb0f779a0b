* rx_preamp: receive preamplifier; compares the pad with vref and drives both slicers differentially.
*
* Topology:
*   nmos differential pair (pad, vref) with resistor loads to vdd and an nmos tail current source.
*   outp is the drain of the vref device and outn the drain of the pad device, so outp rises above
*   outn when pad > vref. Bias made on chip: a pmos switch (gate en_b) and a resistor from vdd feed a
*   diode-connected nmos, mirrored 1:4 into the tail. en = 0 opens the switch and an nmos clamps the
*   mirror gate to vss: no static current. An inverter makes en_b from en.
*
* Ports, in order:
*   pad   in   vddq, 8 Gb/s   the DQ pin (about 0.32 to 0.7 V), gate load only
*   vref  in   analog, static from the Vref DAC (60 to 95 % of VDDQ), gate load only
*   en    in   vdd, static    1 powers the preamp
*   outp  out  analog         to both slicers' inp
*   outn  out  analog         to both slicers' inn
*   vdd vss   supplies
*
* Operating point: the bias branch carries a fifth of the supply current (1:4 mirror into the tail,
* about 19 uA and 76 uA at tt); 4 kohm loads.
* The bias current scales as 1/R and the load drop as R, so the spread of R leaves the output
* common mode and swing nearly unchanged. Simulated (block bench, both slicers as load):
*   corner | supply current | output common mode | gain | -3 dB    | swing at pad 0.35 / 0.7 V
*   tt     | 95 uA          | 0.550 V            | 2.53 | 9.3 GHz  | -268 / +304 mV
*   ss     | 73 uA          | 0.527 V            | 2.08 | 9.2 GHz  | -233 / +260 mV
*   ff     | 129 uA         | 0.573 V            | 2.76 | 9.4 GHz  | -292 / +334 mV
*   en = 0: 2.5 nA (tt), 26 nA (ss) of leakage. Pad load 0.63 fF (tt) with its wire. Delay pad
*   (crossing vref) to outp - outn (crossing 0): 9.9 ps (tt), 10.4 ps (ss), 9.4 ps (ff), chain bench.
*
* Sizing (ASAP7, l = 20 nm):
*   device        | nfin, m | role               | why this size
*   Nin_pad/_ref  | 12, 1   | input pair         | gm for a gain near 2.5 at ~3 uA per fin; small pad load
*   Ntail         | 16, 1   | tail current       | 4 x the diode: ~75 uA at ~5 uA per fin, Vds headroom ~0.2 V
*   Ndiode        | 4, 1    | bias diode         | sets the mirror gate from the bias resistor's current
*   Nsw_p         | 4, 1    | bias switch (pmos) | on-resistance well below the bias resistor
*   Nclamp        | 1, 1    | mirror gate clamp  | holds the tail off while en = 0
*   Nen_p / Nen_n | 1, 1    | en inverter        | static logic, no speed needed
*   Rload_p/_n    | 4 kohm  | loads              | gain and ~0.15 V common-mode drop; pole at ~9 GHz with both slicers
*   Rbias         | 16 kohm | bias resistor      | about 20 uA from vdd less one Vgs
*
* Wire load: every net made here carries C... net 0 {cwire}; resistors carry {rspread}.
* Known limits: a limiting preamp: the swing saturates at the values above for large pad swings, so
* the slicers see a compressed eye; the tail current follows vdd, the threshold and temperature over
* corners (-23 % at ss, +36 % at ff). Vref other than 0.5 V in .ac and 0.525 V in the chain bench
* was not simulated.
* Bench: bench/blocks/rx_preamp.sp (gain, bandwidth, output common mode, current, power-down);
* bench/blocks/rx_front.sp (delay in the chain).

.subckt rx_preamp pad vref en outp outn vdd vss
* enable inverter
Nen_p en_b en vdd vdd pmos_lvt nfin=1
Nen_n en_b en vss vss nmos_lvt nfin=1
* bias: switch, resistor, diode; clamp while disabled
Nsw_p bsw en_b vdd vdd pmos_lvt nfin=4
Rbias bsw nbias {16k*rspread}
Ndiode nbias nbias vss vss nmos_lvt nfin=4
Nclamp nbias en_b vss vss nmos_lvt nfin=1
* differential pair
Ntail tail nbias vss vss nmos_lvt nfin=16
Nin_pad outn pad tail vss nmos_lvt nfin=12
Nin_ref outp vref tail vss nmos_lvt nfin=12
Rload_p vdd outp {4k*rspread}
Rload_n vdd outn {4k*rspread}
* wire load on every local net
Cw_en_b en_b 0 {cwire}
Cw_bsw bsw 0 {cwire}
Cw_nbias nbias 0 {cwire}
Cw_tail tail 0 {cwire}
.ends rx_preamp
