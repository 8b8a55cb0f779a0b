* dq_slice: one DQ lane of the DRAM interface, transmit and receive, as the lane deck includes it.
*
* Topology (conventions in docs/interfaces.md):
*   write: d0..d3 (2 GHz) -> tx_mux4 (quarter-rate TG mux on ck0/90/180/270) -> dout (8 Gb/s)
*          -> tx_driver (POD, 6+6 binary legs behind TGs, codes pu/pd) -> pad
*   read:  pad -> rx_preamp (against vref from vref_dac) -> outp/outn -> two rx_slicer
*          (even on sclk, odd on sclk_b from strobe_delay) -> rx_demux (1:2 and /2) -> q0..q3, clk2
*   turnaround: tx_en = 0 leaves the pull-up legs of code tpu on as the receive termination to VDDQ.
*
* Ports, in order:
*   d0..d3        in   vdd, 2 GHz   serialiser bits, d0 goes out first
*   ck0..ck270    in   vdd, 2 GHz   quarter-rate phases, 125 ps apart
*   tx_en         in   vdd, static  1 drives the pad, 0 terminates it
*   pu0..pu5      in   vdd, static  pull-up drive code
*   pd0..pd5      in   vdd, static  pull-down drive code
*   tpu0..tpu5    in   vdd, static  termination (pull-up) code
*   sr0, sr1      in   vdd, static  slew code of tx_driver (sr0 the LSB; 3 the fastest, the lane's)
*   rx_en         in   vdd, static  1 powers the preamp and runs strobe_delay and rx_demux; 0 holds
*                                    both slicer clocks low (both slicers in precharge, also through
*                                    every write) and resets the demux's divide-by-two, so the word
*                                    framing after rx_en rises is rx_demux's rule
*   vr0..vr5      in   vdd, static  Vref code
*   dl0..dl5      in   vdd, static  strobe delay code
*   strobe        in   vdd, 4 GHz   read strobe from the DRAM
*   q0..q3        out  vdd, 2 GHz   received bits, q0 earliest
*   clk2          out  vdd, 2 GHz   word clock to the deserialiser
*   pad           io   vddq         the DQ pin
*   vddq vdd vss  supplies
*
* Inner nets carry {cwire} each, for the wire between two blocks.
* Benches: the lane bench (bench/lane.py) runs it whole.

.subckt dq_slice d0 d1 d2 d3 ck0 ck90 ck180 ck270 tx_en
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 sr0 sr1
+ rx_en vr0 vr1 vr2 vr3 vr4 vr5 dl0 dl1 dl2 dl3 dl4 dl5 strobe
+ q0 q1 q2 q3 clk2 pad vddq vdd vss

* transmit
xmux d0 d1 d2 d3 ck0 ck90 ck180 ck270 dout vdd vss tx_mux4
xdrv dout tx_en pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5
+ tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 sr0 sr1 pad vddq vdd vss tx_driver

* receive
xvref vr0 vr1 vr2 vr3 vr4 vr5 vref vddq vss vref_dac
xpre pad vref rx_en outp outn vdd vss rx_preamp
xdly strobe dl0 dl1 dl2 dl3 dl4 dl5 sclk sclk_b rx_en vdd vss strobe_delay
xse outp outn sclk even even_b vdd vss rx_slicer
xso outp outn sclk_b odd odd_b vdd vss rx_slicer
xdmx even odd sclk q0 q1 q2 q3 clk2 rx_en vdd vss rx_demux

* wire load on each net between two blocks
Cw_dout dout 0 {cwire}
Cw_vref vref 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_sclk sclk 0 {cwire}
Cw_sclk_b sclk_b 0 {cwire}
Cw_even even 0 {cwire}
Cw_even_b even_b 0 {cwire}
Cw_odd odd 0 {cwire}
Cw_odd_b odd_b 0 {cwire}
.ends dq_slice
