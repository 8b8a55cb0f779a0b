* rx_preamp: receive preamplifier; compares the pad with vref and drives both slicers differentially.
*
* Topology:
*   nmos differential pair (pad, vref) with resistor loads to vdd and an nmos tail current source.
*   outp is the drain of the vref device and outn the drain of the pad device, so outp rises above
*   outn when pad > vref. Bias made on chip: a pmos switch (gate en_b) and a resistor from vdd feed a
*   diode-connected nmos, mirrored 1:16 into the tail. en = 0 opens the switch and an nmos clamps the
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
* Operating point: the bias branch carries 19 uA at tt, mirrored 1:16 into the tail (about 300 uA),
* so each side carries about 150 uA through its 1 kohm load. The bias current scales as 1/R and the
* load drop as R, so the spread of R leaves the output common mode and swing nearly unchanged.
* Simulated (schematic, with every device's junctions: block bench, both slicers as load; `signoff
* sim bench/blocks/blocks.toml blk_rx_preamp --corner C -j 1 --at cwire=0.15e-15`, C = tt, ss, ff,
* on this file as it stands at commit fd62d5a):
*   corner | supply current | output common mode | gain | -3 dB    | swing at pad 0.35 / 0.7 V
*   tt     | 320 uA         | 0.550 V            | 2.53 | 8.78 GHz | -268 / +304 mV
*   ss     | 245 uA         | 0.527 V            | 2.08 | 8.82 GHz | -233 / +260 mV
*   ff     | 433 uA         | 0.573 V            | 2.76 | 8.85 GHz | -292 / +334 mV
*   en = 0: 7.5 nA (tt), 71 nA (ss), 3.8 nA (ff) of leakage. Pad load 2.09 fF (tt) with its wire.
*   The same bench at commit b854130 (before the junction geometry, and before the other changes
*   up to fd62d5a, which were not run apart) gave -3 dB points of 9.1 (tt), 9.2 (ss) and 9.1 GHz
*   (ff), the rest as above to the digits shown, and 10.1 ps of delay (tt). Delay pad (crossing vref) to outp -
*   outn (crossing 0): 10.5 ps (tt), 11.3 ps (ss), 10.1 ps (ff), chain bench (`signoff sim
*   bench/blocks/blocks.toml blk_rx_front --corner C -j 1 --at cwire=0.15e-15`, commit fd62d5a).
*   The loads were 4 kohm with a 12-fin pair and a 16-fin tail (95 uA at tt), into slicers with a
*   32-fin input pair: the same common mode, gain and swing, 9.3 GHz. The slicers' input pairs are
*   now 128 fins (their offset, rx_slicer's header), four times the gate load, so the loads are a
*   quarter and the current four times: the pole stays near 9 GHz, and gm x R (pair four times as
*   wide at the same current per fin) keeps the gain.
* Kickback (chain bench, bench/blocks/rx_front.sp at tt, rxf_kick_cm_mv and rxf_kick_mv: the
* largest dip of the slicer inputs' common mode, and of either input, within 60 ps after a rising
* strobe edge, 40 edges; `signoff sim bench/blocks/blocks.toml blk_rx_front --corner tt -j 1
* --at cwire=0.15e-15` on the netlists of commit d0426e3, on them with 2 kohm loads at twice the
* current, and on those of commit b854130): as a slicer's clock rises its input pair's channel forms and xp / xn fall,
* pulling charge out of both preamp outputs for about 10 ps, faster than the outputs' RC can
* supply it, so the dip is set mostly by the slicers' gate charge against the output nodes'
* capacitance, and the load resistance sets how soon it recovers:
*   loads, slicer pair                         | common-mode dip | either input
*   4 kohm, 32 fins (before)                   | 98 mV           | 136 mV
*   2 kohm and twice the current, 32 fins      | 78 mV           | 118 mV
*   1 kohm and four times the current, 128 fins (this one) | 137 mV | 186 mV
*   the same with every device's junctions (commit fd62d5a) | 116 mV (tt), 107 (ss), 124 (ff) | 164, 147, 175 mV
* (the last row: `signoff sim bench/blocks/blocks.toml blk_rx_front --corner C -j 1 --at
* cwire=0.15e-15`, C = tt, ss, ff, on the netlists of commit fd62d5a and the bench of commit
* f62d21a.) On outp - outn, the differential kick at the deciding slicer's instant (the chain
* bench's rxf_kick_res1_mv / rxf_kick_res0_mv, its header: the disturbance, pad held steady, when
* the slicer's StrongARM outputs have split by vdd/2) is -71.9 / +60.1 mV at tt, -52.7 / +41.1 at
* ss, -86.3 / +75.0 at ff (pad high / low), and up to 105.6, 90.1 and 114.3 mV anywhere from the
* clock edge to that instant (rxf_kick_win_mv): about a quarter of the preamp's swing, each in the
* sense that shrinks the input's differential. Not cured (docs/failures.md, the slicers' kick at
* the deciding instant).
* The dip is common mode and lasts about 10 ps, while the kicking slicer integrates (its effect
* on that decision is in the offset and clk-to-q figures, measured with it); the other slicer is
* precharging then and samples 125 ps later, when the outputs have recovered (time constant about
* 18 ps). The wider slicers make it larger than before: not cured (docs/failures.md).
* In the lane at tt (schematic; `signoff sim signoff/dataslice.toml lane --corner tt -j 1`, its tt
* point, commit 39ac7ed, every device with its junctions): read eye at the slicer input 196.7 mV x
* 0.800 UI, the model 205.7 mV x 0.816 UI; 0 errors of 254 bits; energy 0.447 pJ/bit; the read
* margin at the slicers' real instants 163.6 mV (even) and 163.2 mV (odd), and 199.2 / 198.9 mV
* with the deciding slicer's own kick at its instant taken out (the bring-up block run's kickback
* record at t_sample, 17.5 ps: bench/lane.py, kick_free_margin). Before the junctions (commit
* b854130): 191.7 mV x 0.788 UI, the model 195.3 mV x 0.825 UI, 0.439 pJ/bit; with the sizing before
* (commit d0426e3) 213.9 mV x 0.790 UI and 221.9 mV x 0.822 UI, 0.425 pJ/bit. The 48-fin vref
* device carries the kick onto vref as well: over the read Vref moved -3.22 to +1.88 mV about the
* DAC's operating point (-3.3 to +1.8 at commit b854130, -0.8 to +0.4 mV with the sizing before).
*
* Sizing (ASAP7, l = 21 nm: the `l` of the kit's model cards nmos_lvt and pmos_lvt):
*   device        | nfin, m | role               | why this size
*   Nin_pad/_ref  | 48, 1   | input pair         | gm for a gain near 2.5 at ~3 uA per fin, with 1 kohm loads
*   Ntail         | 64, 1   | tail current       | 16 x the diode: ~300 uA at ~5 uA per fin, Vds headroom ~0.2 V
*   Ndiode        | 4, 1    | bias diode         | sets the mirror gate from the bias resistor's current
*   Nsw_p         | 4, 1    | bias switch (pmos) | on-resistance well below the bias resistor
*   Nclamp        | 1, 1    | mirror gate clamp  | holds the tail off while en = 0
*   Nen_p / Nen_n | 1, 1    | en inverter        | static logic, no speed needed
*   Rload_p/_n    | 1 kohm  | loads              | gain and ~0.15 V common-mode drop; pole at ~9 GHz with both slicers
*   Rbias         | 16 kohm | bias resistor      | about 20 uA from vdd less one Vgs
*
* Wire load: every net made here carries C... net 0 {cwire}; resistors carry {rspread}.
* Junctions: every device carries its source/drain junction area and perimeter (adej, pdej, asej,
* psej) by the house style's rule (docs/house-style.md, junction geometry): one diffusion a terminal,
* and where k terminals of one type meet on an inner net they share ceil(k/2) diffusions (a stack's
* inner node: half each); a drain adds about 0.013 fF a fin (bench/blocks/junction.sp).
* Known limits: a limiting preamp: the swing saturates at the values above for large pad swings, so
* the slicers see a compressed eye; the tail current follows vdd, the threshold and temperature over
* corners (-23 % at ss, +36 % at ff). Vref other than 0.5 V in .ac and 0.525 V in the chain bench
* was not simulated here (the offset bench runs it from the Vref DAC at its trained codes).
* Its own offset is common to both slicers and trained away with Vref (bench/offset.py).
* Bench: bench/blocks/rx_preamp.sp (gain, bandwidth, output common mode, current, power-down);
* bench/blocks/rx_front.sp (delay in the chain, kickback); bench/offset.py (its gain at each trip).

.subckt rx_preamp pad vref en outp outn vdd vss
* source/drain junctions a fin (docs/house-style.md, junction geometry): area fin pitch x diffusion
* length (27 nm x 33 nm), perimeter one fin pitch
.param ja=8.91e-16 jp=27e-9
* enable inverter
Nen_p en_b en vdd vdd pmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
Nen_n en_b en vss vss nmos_lvt nfin=1 adej={1*ja} pdej={1*jp} asej={1*ja} psej={1*jp}
* bias: switch, resistor, diode; clamp while disabled
Nsw_p bsw en_b vdd vdd pmos_lvt nfin=4 adej={4*ja} pdej={4*jp} asej={4*ja} psej={4*jp}
Rbias bsw nbias {16k*rspread}
Ndiode nbias nbias vss vss nmos_lvt nfin=4 adej={0.5*4*ja} pdej={0.5*4*jp} asej={4*ja} psej={4*jp}
Nclamp nbias en_b vss vss nmos_lvt nfin=1 adej={0.5*1*ja} pdej={0.5*1*jp} asej={1*ja} psej={1*jp}
* differential pair
Ntail tail nbias vss vss nmos_lvt nfin=64 adej={2/3*64*ja} pdej={2/3*64*jp} asej={64*ja} psej={64*jp}
Nin_pad outn pad tail vss nmos_lvt nfin=48 adej={48*ja} pdej={48*jp} asej={2/3*48*ja} psej={2/3*48*jp}
Nin_ref outp vref tail vss nmos_lvt nfin=48 adej={48*ja} pdej={48*jp} asej={2/3*48*ja} psej={2/3*48*jp}
Rload_p vdd outp {1k*rspread}
Rload_n vdd outn {1k*rspread}
* wire load on every local net
Cw_en_b en_b 0 {cwire}
Cw_bsw bsw 0 {cwire}
Cw_nbias nbias 0 {cwire}
Cw_tail tail 0 {cwire}
.ends rx_preamp
