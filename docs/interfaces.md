# Slice conventions: levels, timing and wiring between the blocks

What every block of the slice and every bench assumes of its neighbours. The ports are those of the page
of blocks and ports in the specification; this page fixes the levels, edges and phases between them.

## Supplies, levels, codes
- `vdd` (core) and `vddq` (I/O) are separate ports so that energy splits by supply; the benches feed both
  from `{vdd}` (0.7 V at tt, 0.665 V at ss, 0.735 V at ff) through their own sources. `vss` is 0.
- Every digital signal swings rail to rail on `vdd`. Codes are binary, bit 0 the least significant
  (`pu0`, `c0`); a code bit at 1 turns its leg or step on. Codes are static during a burst.
- Analog device: `nmos_lvt` and `pmos_lvt` only, sized by `nfin` (ASAP7: l = 21 nm fixed by the kit's
  model cards nmos_lvt and pmos_lvt at every corner; `nfin` and `m` are the sizes).
- Ideal resistors carry `{rspread}` and ideal capacitors `{cspread}` (R = nominal * rspread).
- Wire load: every subcircuit puts `C... net 0 {cwire}` on each net it makes inside itself; the level that
  joins two blocks puts it on the net that joins them (dq_slice on its inner nets, a bench on the nets it
  ties to the slice's ports, supplies aside).

## Write path (8 Gb/s, UI = 125 ps)
- Quarter-rate clocks `ck0 ck90 ck180 ck270`: 2 GHz (500 ps), 50 % duty, ck90 lags ck0 by 125 ps,
  ck180 = not ck0, ck270 = not ck90. Each block that takes a clock buffers it inside, so that the bench's
  source sees only a gate.
- tx_mux4 passes d0 from the rising edge of ck0 to the rising edge of ck90 (the 125 ps after ck0 rises),
  d1 from ck90's rise to ck180's, d2 from ck180's to ck270's, d3 from ck270's to ck0's: d0 goes out
  first. Only rising edges bound the windows, so the clocks' duty does not move the data; what must
  hold is the 125 ps between the four rising edges (a ck180 made as the complement of ck0 would carry
  ck0's duty into its rising edge).
  The bench changes `d_k` 250 ps after the start of its window, so each input is steady for 125 ps on
  either side of its window (the serialiser's flops launch on the opposite phase).
- `dout` is a full-swing serial bit stream at 8 Gb/s into `tx_driver.din`.
- tx_driver, `tx_en = 1`: pad driven high by the pull-up legs of code `pu`, low by the pull-down legs of
  code `pd` (pseudo-open-drain: high is VDDQ, low is set by the divider against the far end's termination
  to VDDQ). `tx_en = 0`: the pull-up legs of code `tpu` stay on as the termination to VDDQ and every
  pull-down is off.

## Read path
- The DRAM sends its read data with a 4 GHz strobe, edge-aligned: each strobe edge leaves the DRAM with the
  start of a bit. The strobe is single-ended, rail to rail on the DRAM's VDDQ: the DRAM's strobe driver
  (bench/models/dram.sp, `dqs_end`: 40 ohm push-pull, the same pre-driver as its DQ driver's, always
  driving) launches half the swing into its own line (`strobe_line` in bench/models/channel.sp: DQ's
  package, board and connector cross-sections, uncoupled), and the slice's `strobe` pin is unterminated:
  its 200 fF of pad, the wire load and strobe_delay's input inverter (4/4 fins). The wave doubles at the
  open pin to the full swing, and its reflection is absorbed in the driver's ron (source-series
  termination). Before the read burst the strobe is driven low.
- rx_preamp: `outp` rises above `outn` when the pad is above `vref`. Its outputs are the slicers' inputs;
  the eye (height and width) is measured on `outp - outn`.
- strobe_delay: `out` is the strobe delayed by the code's delay, `outb` its complement. Code 0 is the
  shortest delay; every code step adds delay. `en` (rx_en in dq_slice) = 0 holds both `out` and `outb`
  low, so both slicers sit in precharge and the demux's clock is quiet, also through every write.
- rx_slicer: samples `inp - inn` on the rising edge of its `clk`; `q` is 1 when `inp > inn`, held by the
  output latch for the whole clock period. The even slicer is clocked by `out`, the odd slicer by `outb`.
- rx_demux: `clk` is the delayed strobe (`out`); it divides it by two into `clk2` (2 GHz) and hands the
  deserialiser four bits `q0..q3`, q0 the earliest, steady around the rising edge of `clk2`. `en`
  (rx_en) = 0 resets the divider, `clk2` and `q0..q3` low. Framing: with edge 0 the first rising edge
  of `clk` after rx_en rises, b(2j) the even slicer's decision at rising edge j and b(2j+1) the odd
  slicer's half a period later, the deserialiser finds 0 0 0 0 at clk2's first rising edge and
  q0..q3 = b(4n-5) b(4n-4) b(4n-3) b(4n-2) at its rising edge n >= 1: the first word is
  b(-1) b(0) b(1) b(2), and q0 always carries an odd slicer's bit (rx_demux's header has the rule).
- vref_dac: `vref = VDDQ x (0.60 + 0.35 x code / 63)`, into the preamp's gate only. After a code
  change it settles to 1 mV in at most 14.3 ns for a step of four codes (4 -> 0) and 27.4 ns for a
  full-scale step (63 -> 0) at ss, the same with every wire load doubled (8.9 and 16.8 ns at tt, 5.4
  and 10.2 ns at ff; schematic, transistors, its block bench with the preamp's gate as load, the DAC
  with its 1.5 pF of decoupling: `signoff sim bench/blocks/blocks.toml blk_vref_dac --corner C -j 1
  --at cwire=0.15e-15`, C = tt, ss, ff, and `--corner ss --at cwire=0.30e-15`, at commit 3e0fb56;
  the table in `ip/spice/vref_dac.sp`). The sequencer raises rx_en 22 ns after a Vref step of up to
  four codes and 42 ns after a larger one or at a training's or map's first burst
  (ip/rtl/sequencer.sv; `docs/logic.md`, Training sequence): 1.54x and 1.53x the ss figures.
  The figures before (13.9 and 26.5 ns at ss, 8.4 and 15.8 ns at tt) were those of the DAC before
  its decoupling and before the junction geometry (the same bench at commit 130afce).

### Read timing
- Flight times (bench/models/channel.sp at commit dec008a, `.param chan_flight` and `.param
  strobe_flight`, written by bench/models/channel.py from its cross-sections): DQ 267.5 ps pad to pad,
  the strobe 241.5 ps.
- DQ-to-strobe skew: the strobe's board trace is 4 mm shorter than DQ's (`STROBE_EXTRA`, at 6.50 ps/mm
  on the board), so the strobe reaches the slice 26.0 ps before the data bits it leaves the DRAM with.
  A routing choice: both leave the DRAM through the same pre-driver (about 22 ps from its input to the
  pad), which the ideal bench strobe that came before did not have, and the line's rounded edge adds a
  few ps in strobe_delay's input stage; the shorter trace keeps the trained delay code where it was
  (code 15 at tt, against 16 on the ideal strobe: the model bench, `signoff sim signoff/dataslice.toml
  model --corner tt -j 1` at commit dec008a, against the logic's
  model case of main's tt run).
- The static part of the skew is absorbed by the trained strobe delay code: t_out(code) and t_outb(code)
  of the lane model count from the DRAM's launch of a strobe edge through the same driver, line and
  strobe_delay (meas/blocks/strobe.py, the strobe run), so training places the slicers' clocks in the
  eye with the skew in them. What the timing budget must still hold is the skew's spread (length
  matching, the two drivers' mismatch, the line's spread): the bench's channel and DRAM are one fixed
  model with no spread, so none is modelled, and none is claimed.
- At the strobe pin and strobe_delay's outputs (block bench bench/blocks/strobe_path.sp, `signoff sim
  bench/blocks/blocks.toml blk_strobe_path --corner C --at cwire=0.15e-15 -j 1`, code 21, commit dec008a,
  C = tt, ss, ff; schematic of strobe_delay, slicers and demux on the bench's driver
  and line):

  | corner | pin low / high | pin swing | pin duty at vdd/2 | out duty | launch to out | outb against out | first edge |
  |---|---|---|---|---|---|---|---|
  | tt (0.700 V) | 115 / 584 mV | 469 mV | 49.97 % | 51.15 % | 370.6 ps | -0.17 ps | +6.4 ps |
  | ss (0.665 V) | 110 / 555 mV | 445 mV | 49.97 % | 50.89 % | 398.0 ps | -1.91 ps | +6.4 ps |
  | ff (0.735 V) | 121 / 613 mV | 492 mV | 49.97 % | 51.26 % | 354.6 ps | +0.59 ps | +6.4 ps |

  The pin swings two thirds of VDDQ about its middle at every corner, and strobe_delay's outputs swing
  rail to rail from it. The duty-cycle distortion that driver and line bring is 0.03 % of the period
  at the pin (0.08 ps); out's duty stays within the 49.1 to 51.3 % that strobe_delay shows on an ideal
  strobe (its header), and outb's edge against out's half a period later moves by under 2 ps; the lane
  model carries both through t_out and t_outb. The first rising edge after the strobe has been low comes
  6.4 ps later at the pin than the steady ones (the line's DC level still building up): the read
  preamble's four strobe periods absorb it, and the characterisation's strobe run launches two periods
  before its first code window.
- In the lane at tt on these codes (`signoff sim signoff/dataslice.toml lane --corner tt -j 1` at commit
  dec008a; transistors): 0 errors in the 254 bits simulated, the
  delayed strobe's rising edges 5.6 ps before the read eye's centre (median over the burst).

## Far end (bench's own DRAM)
- DRAM driver on reads: 34 ohm pull-up and pull-down (POD), edges from a pre-driver of finite rise time.
- DRAM termination on writes: 40 ohm to VDDQ.
- DRAM strobe driver on reads: 40 ohm push-pull, the DQ driver's pre-driver (read timing, above).
- Channel: the controller's package trace (4 mm, 45 ohm), a 40 ohm board trace (34 mm) and the module
  connector (48 ohm, lumped), 200 fF of pad and ESD at each end; the victim runs between two coupled
  neighbours. The traces are microstrips from one cross-section each (bench/models/channel.py): the
  board's 27 um x 12 um copper over 9.8 um of an FR-4-class laminate (er 4.2, tan d 0.02, 1 um rms
  roughness), whose R(f), internal inductance and G(f) follow from it. Loss at 4 GHz 5.51 dB pad to pad
  in a 40 ohm reference (`signoff sim signoff/dataslice.toml channel --corner tt -j 1` at commit
  dec008a); the board line's sqrt(L/C) 46.6 ohm at DC, 43.2 at 1 GHz, 40.0
  at 4 GHz, 38.2 at 10 GHz (the generator's header). The strobe has its own line of the same segments
  (read timing).

## ZQ calibration
- The ZQ cells sit in the slice as one block, `zq_cal` (`ip/spice/zq_cal.sp`), which `dq_slice`
  instantiates: `zq_replica`, `zq_vref`, the two `zq_comparator` instances, their clock gate, the
  selection between their outputs and the gate of the replica's pull-up code, each built of
  transistors. `dq_slice`'s ZQ ports: `zqpu0..zqpu5`, `zqpd0..zqpd5` (the replica's codes, the
  logic's `zq_pu_o`, `zq_pd_o`), `zq_en` (the logic's `zq_cmp_en_o`), `zq_sel` (`zq_sel_pd_o`),
  `zq_clk` (the calibration clock, the logic's `clk_i`, ungated), `zq_cmp` (to the logic's
  `zq_cmp_i`) and `zq`, the ZQ pin (240 ohm to vss on the board, and on the lane bench).
- The replica has its own code buses, not the driver's `pu`/`pd`: the state machine sweeps them
  over the whole range while it calibrates (and a tracking calibration runs between bursts), and
  on the driver's buses each step would reach the driver and the termination (`tpu` follows
  `pu`); the driver holds the logic's `pu_o`, `pd_o`, `tpu_o`, loaded only while both bursts'
  enables are low.
- `zq_replica` takes the codes at vdd level (vddq-level inverters inside make the complements); its
  pull-up code passes `zq_cal`'s code gate (a transmission gate a bit, open while `zq_en` = 1, and an
  nmos that holds the bit at vss while `zq_en` = 0). The logic keeps its last codes on `zq_pu_o`
  and `zq_pd_o` once calibration has ended; without the gate the replica would then draw about
  2.9 mA from vddq at tt (replica A into the ZQ resistor, replica B through the pull-down replica).
  With it both pull-up replicas are off outside calibration and no leg current flows. `zq` is the
  ZQ pin; `zqmid` stays inside the slice (a port of `zq_cal` only, which the characterisation decks
  force).
- `zq_replica`'s `half` (vdd level) is the state machine's `cmp_en_o` (`zq_cmp_en_o` of the logic's
  top, `zq_en` of the slice): 1 while calibration runs, when a half-weight pull-up leg on `zq` and a half-weight pull-down
  leg on `zqmid` are on, each while its side's code is not 0 (static gates inside the replica), so
  code 0 is every leg off as the level checks need. Each moves its pass's trip point by half a code (half the 1X leg's
  conductance), so the flip of a clean comparator is the code nearest to the target (R_zq for the
  pull-up, the calibrated pull-up for the pull-down) and the state machine's average of its two flip
  codes returns it unchanged. The driver and the second pull-up replica (over the pull-down) have no
  half leg, so the code's legs are what the driver uses. The model takes each half leg in parallel
  with its side's code (`model/zq.py`); the zq bench prints its weight against the 1X leg
  (`half_weight_pu`, `half_weight_pd`: 0.5015 and 0.5035 at tt, schematic, the zq bench at commit
  f9b2a10). `zq_cal` has `half` and `en` as two ports, both on `zq_en` in the slice: the
  characterisation's replica deck needs the code's legs without the half legs (`en` = 1,
  `half` = 0), a state that calibration never makes.
- `zq_vref` makes VDDQ/2 from vddq for the comparators' `inn` (DC, 1 kohm source, 10 pF split
  equally to vss and to vddq, so that vref follows VDDQ/2 through a ramp of the supply). It has
  no enable: its 175 uA flow from vddq also while the block is idle.
- Two `zq_comparator` instances, `inp` on `zq` and on `zqmid`, both with `inn` on the one `zq_vref`.
  Both are clocked by the calibration clock gated by `zq_en` (`zq_cal`'s clock gate: a latch,
  transparent while the clock is low, holds `zq_en` while it is high, and the gated clock is the
  clock AND the latched enable, so it carries whole pulses only; `zq_en` comes from a flop on the
  clock's rising edge, so it changes while the latch holds). The state
  machine's `cmp_i` is the output of the comparator that `sel_pd` names: `zq`'s when `sel_pd = 0`,
  `zqmid`'s when `sel_pd = 1` (`zq_cal`'s selection: a transmission gate after each comparator's
  output, then two inverters; no switch in front of an analog input). Each output changes within a cycle of the clock's rising edge and holds
  for the whole cycle, so the state machine reads it as synchronous to its clock.
- A code change reaches `cmp_i` at the second rising edge after it (the replica's node settles and
  the comparator's input filters settle within one 2 ns cycle), inside the state machine's
  `SettleCycles`.
- Idle (calibration ended: `zq_en` = 0, the codes held, the clock gated low): no leg current, the
  comparators in reset, `zq_vref`'s 175 uA. The lane bench ties the block so (`bench/lane.py`:
  the calibrated codes held, `zq_en` 0, `zq_sel` 1, `zq_clk` low, `zq` through 240 ohm to vss).
- The ZQ decks (`meas/zq_char.py`: the replica, half and comparator decks, run by the zq bench, by
  the term bench's and the bring-up's calibration and by `bench/block_codes.py`) instantiate
  `zq_cal` itself, as the slice does; the comparator deck wires its `half` and `en` together as
  the slice does.

## Logic (ip/rtl/dq_logic_top.sv)
- Transmit: `d_o[0..3]` are tx_mux4's `d0..d3`, d0 sent first; word bit 0 is sent first. The 2 GHz
  transmit clock launches them; the serialiser's word clock is that clock divided by Width / 4.
- Receive: `q_i[0..3]` are rx_demux's `q0..q3`, q0 the earliest, taken at the rising edge of clk2
  (`clk_rx_i`). `rx_en_o` resets the receive side while low and is the `rx_en` that holds the demux and
  the strobe delay line; stream bit 0 is q0 of the first clk2 edge after rx_en rises.
- Codes: during training and the self-test map, `vref_o` and `delay_o` change only while rx_en is
  low, at least 22 ns (Vref steps of up to four codes) or 42 ns (larger steps, and the first burst
  of a start) before rx_en rises.
- Codes: `pu_o`, `pd_o`, `tpu_o` (= `pu_o`) to tx_driver; `vref_o` to vref_dac; `delay_o` to
  strobe_delay; `zq_pu_o`, `zq_pd_o` to zq_replica; `zq_sel_pd_o` selects zq (0) or zqmid (1) for
  zq_comparator, clocked while `zq_cmp_en_o` = 1; `zq_cmp_i` is its `out`.
- Slew code: `slew_o[1:0]` to tx_driver's (and dq_slice's) `sr1 sr0`, `slew_o[0]` = `sr0`, binary:
  3 the fastest edges (the lane's setting), 0 the slowest. It is the register block's ZQ_OVR bits
  13:12 (reset 3), always in force, and leaves from two flops that the controller domain's reset
  synchroniser sets: 3 while rst_ni is low, whether or not a clock runs. Like `pu_o`, `pd_o` and
  `tpu_o` it loads only while `tx_en_o` and `rx_en_o` are both low, now and in the next cycle, so it
  is static through every write and read burst and a code written during one reaches the driver
  after it. In tx_driver it starves the pull-down legs' last pre-driver stage (the header of
  `ip/spice/tx_driver.sp`); the legs' impedance does not depend on it. The lane bench ties `sr0`
  and `sr1` to vdd (code 3, the register's reset value) and does not take them from the logic.
- Registers (`reg_block`, 16-bit words, 5-bit address; the bit fields are in the header of
  `ip/rtl/reg_block.sv`): 0 CTRL (start, ovr_zq, ovr_read, tx_prbs, map start, warm), 1 STATUS,
  2 ZQ (trained pu, pd), 3 ZQ_OVR (override pu in bits 5:0 and pd in 11:6, in force with
  CTRL.ovr_zq; the slew code in bits 13:12, reset 3, always in force: a write of the override
  codes writes it too), 4 READ, 5 READ_OVR, 6 ALIGN, 7 ALIGN_OVR, 8 to 11 the last burst's counts,
  12 INIT, 13 to 15 the self-test map's point, 16 CENTRE.
