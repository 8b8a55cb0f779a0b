* dq_slice: one DQ lane of the DRAM interface, transmit and receive, as the lane deck includes it.
*
* Topology (conventions in docs/interfaces.md):
*   write: d0..d3 (2 GHz) -> tx_mux4 (quarter-rate TG mux on ck0/90/180/270) -> dout (8 Gb/s)
*          -> tx_driver (POD, 6+6 binary legs behind TGs, codes pu/pd) -> pad
*   read:  pad -> rx_preamp (against vref from vref_dac) -> outp/outn -> two rx_slicer
*          (even on sclk, odd on sclk_b from strobe_delay) -> rx_demux (1:2 and /2) -> q0..q3, clk2
*   turnaround: tx_en = 0 leaves the pull-up legs of code tpu on as the receive termination to VDDQ.
*   ZQ calibration: zq_cal (ip/spice/zq_cal.sp: zq_replica, zq_vref, the comparators on zq and on
*          zqmid, their clock gate and the selection by sel_pd) on the ZQ pin zq, driven by the
*          logic's ZQ state machine: its own replica codes zqpu/zqpd (the logic's zq_pu_o, zq_pd_o),
*          zq_en (cmp_en: the half legs, the code gate and the clock gate), zq_sel (sel_pd) and the
*          calibration clock zq_clk; zq_cmp back to the logic (zq_cmp_i).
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
*   zqpu0..zqpu5  in   vdd, static  the ZQ replica's pull-up code (the logic's zq_pu_o), its own bus:
*                                    the state machine sweeps it while the driver holds pu/pd/tpu
*   zqpd0..zqpd5  in   vdd, static  the ZQ replica's pull-down code (the logic's zq_pd_o)
*   zq_en         in   vdd, static  the logic's cmp_en: 1 while calibration runs (the replica's half
*                                    legs, its pull-up code gate and the comparators' clock gate)
*   zq_sel        in   vdd, static  the logic's sel_pd: 0 the comparator on zq, 1 the one on zqmid
*   zq_clk        in   vdd, 500 MHz the calibration clock (the logic's clk_i), gated inside by zq_en
*   q0..q3        out  vdd, 2 GHz   received bits, q0 earliest
*   clk2          out  vdd, 2 GHz   word clock to the deserialiser
*   zq_cmp        out  vdd          the selected ZQ comparator's decision (the logic's zq_cmp_i)
*   pad           io   vddq         the DQ pin
*   zq            io   vddq         the ZQ pin (240 ohm to vss on the board)
*   vddq vdd vss  supplies
*
* Inner nets carry {cwire} each, for the wire between two blocks.
* Why the ZQ replica has its own code buses (zqpu, zqpd) and not the driver's pu/pd: the state machine
* sweeps the replica's codes over the whole range while it calibrates, and a tracking calibration
* runs between bursts; on the driver's buses every step of that sweep would reach the driver and the
* termination (tpu follows pu), while with its own buses the driver holds its codes (the logic's
* pu_o, pd_o, tpu_o, loaded only while both bursts' enables are low) and takes the result only when
* the logic hands it over. The logic has the two sets of outputs for that (ip/rtl/dq_logic_top.sv).
* Benches: the lane bench (bench/lane.py) runs it whole, the ZQ block idle (zq_en = 0, zq_clk low,
* the calibrated codes held, zq through 240 ohm to vss); the ZQ decks (meas/zq_char.py) run zq_cal
* itself.

.subckt dq_slice d0 d1 d2 d3 ck0 ck90 ck180 ck270 tx_en
+ pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 tpu0 tpu1 tpu2 tpu3 tpu4 tpu5 sr0 sr1
+ rx_en vr0 vr1 vr2 vr3 vr4 vr5 dl0 dl1 dl2 dl3 dl4 dl5 strobe
+ zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zq_en zq_sel zq_clk
+ q0 q1 q2 q3 clk2 zq_cmp pad zq vddq vdd vss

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

* ZQ calibration: half and en both on zq_en (the logic's cmp_en)
xzq zqpu0 zqpu1 zqpu2 zqpu3 zqpu4 zqpu5 zqpd0 zqpd1 zqpd2 zqpd3 zqpd4 zqpd5 zq_en zq_en zq_sel
+ zq_clk zq_cmp zq zqmid vddq vdd vss zq_cal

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
