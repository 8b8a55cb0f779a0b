# Data slice datasheet

One DQ lane of a DDR4-style DRAM interface for a memory controller: 8 Gb/s per pin, a combo transceiver
(a ZQ-calibrated pseudo-open-drain driver whose pull-up legs become the receive termination), a
quarter-rate transmit mux, and a receiver of a preamp and two StrongARM slicers on a delayed strobe and a
trained Vref. Transistor level on ASAP7 low-threshold FinFETs; pre-layout (nothing analog is drawn; the
runs with every wire load doubled stand in for layout).

## Blocks

| block | file | function |
|---|---|---|
| tx_mux4 | ip/spice/tx_mux4.sp | transmission-gate 4:1 mux at quarter rate, four bits at 2 GHz to one at 8 Gb/s on four 2 GHz phases |
| tx_driver | ip/spice/tx_driver.sp | pseudo-open-drain driver: 6 + 6 binary-weighted resistive legs behind transmission gates, break-before-make pre-drivers, code mux; its pull-up legs terminate the pad when tx_en is low |
| rx_preamp | ip/spice/rx_preamp.sp | compares the pad with Vref and drives both slicers differentially |
| rx_slicer | ip/spice/rx_slicer.sp | StrongARM comparator with output latch; two instances, one on each strobe edge |
| rx_demux | ip/spice/rx_demux.sp | 1:2 demux of each slicer with a divide-by-two: four bits at 2 GHz and clk2 |
| strobe_delay | ip/spice/strobe_delay.sp | 6-bit strobe delay line of buffers with switched loads |
| vref_dac | ip/spice/vref_dac.sp | 6-bit resistor-string DAC, 60 to 95 % of VDDQ |
| dq_slice | ip/spice/dq_slice.sp | the top: every block above and the ZQ block, wired |
| zq_cal | ip/spice/zq_cal.sp | the ZQ block that dq_slice instantiates: the replica, the reference and the two comparators below, the comparators' clock gate, the selection between them by sel_pd and the gate of the replica's pull-up code |
| zq_replica | ip/spice/zq_replica.sp | the driver's pull-up and pull-down legs at one sixth of their conductance, on the ZQ pin and on zqmid, with a half-weight leg on each compared side that puts calibration on the nearest code |
| zq_comparator, zq_vref | ip/spice/zq_comparator.sp, zq_vref.sp | clocked comparator of the ZQ calibration against VDDQ/2 from a ratioed divider |
| logic | ip/rtl/*.sv | serialiser, deserialiser, PRBS7, ZQ state machine, read centring, sequencer, registers (docs/logic.md) |

## Ports of dq_slice

| port | direction | domain | function |
|---|---|---|---|
| d0 d1 d2 d3 | in | vdd, 2 GHz | serialiser bits, d0 goes out first |
| ck0 ck90 ck180 ck270 | in | vdd, 2 GHz | quarter-rate clock phases, 125 ps apart |
| tx_en | in | vdd, static | 1 drives the pad, 0 terminates it |
| pu0..pu5, pd0..pd5 | in | vdd, static | pull-up and pull-down drive codes |
| tpu0..tpu5 | in | vdd, static | termination code (pull-up legs) |
| rx_en | in | vdd, static | 1 powers the preamp and runs the strobe line's outputs and the demux; 0 holds both slicer clocks low and resets the demux's divider |
| vr0..vr5 | in | vdd, static | Vref code: Vref = VDDQ x (0.60 + 0.35 x code / 63) |
| dl0..dl5 | in | vdd, static | strobe delay code |
| strobe | in | vdd, 4 GHz | read strobe from the DRAM |
| zqpu0..zqpu5, zqpd0..zqpd5 | in | vdd, static | the ZQ replica's own pull-up and pull-down codes (the logic's zq_pu_o, zq_pd_o) |
| zq_en | in | vdd, static | 1 while ZQ calibration runs (the logic's cmp_en): the replica's half legs, its code gate and the comparators' clock gate |
| zq_sel | in | vdd, static | the logic's sel_pd: 0 the comparator on the ZQ pin, 1 the one on zqmid |
| zq_clk | in | vdd, 500 MHz | the calibration clock (the logic's clk_i), gated inside by zq_en |
| q0 q1 q2 q3 | out | vdd, 2 GHz | received bits, q0 earliest |
| clk2 | out | vdd, 2 GHz | word clock to the deserialiser |
| zq_cmp | out | vdd | the selected ZQ comparator's decision (the logic's zq_cmp_i) |
| pad | inout | vddq | the DQ pin |
| zq | inout | vddq | the ZQ pin: 240 ohm to vss on the board |
| vddq, vdd, vss | supply | | I/O supply, core supply, ground |

## Operating conditions

| corner | process | supply | temperature | R and C spread | wire load a net |
|---|---|---|---|---|---|
| tt | typical | 0.700 V | 25 C | 1.0 | 0.15 fF |
| ss | slow | 0.665 V | 100 C | 1.2 | 0.15 fF |
| ff | fast | 0.735 V | 0 C | 0.8 | 0.15 fF |

Each corner runs again with every wire load doubled (0.30 fF a net). Threshold mismatch: 12 mV sigma on a
two-fin device, scaled by the square root of 2 / fins. The channel and the DRAM are the bench's own
models (docs/interfaces.md); no compliance with a standard is claimed. A transient of 127 + 127 bits
proves no low error rate: the error counts below are counts over the bits simulated.

## What the energy per bit counts

The rows energy and energy_wire2x are the lane bench's `energy_pj_per_bit` (`bench/lane.py`; the
energy of each supply is its voltage times the charge it delivers, integrated from the supply
currents that ngspice writes, `meas/energy.py`), on the schematic (transistors). It counts five
terms, which each lane point prints on its `detail: energy pJ` line, and divides their sum by the
254 PRBS bits of the two bursts (127 written, 127 read):

| term | source | window |
|---|---|---|
| slice_vdd_write, slice_vdd_read | the slice's vdd: the mux (its clock buffers too), the driver's pre-drivers and code logic, the preamp, both slicers, the demux with its divider and the 2 fF loads on q0..q3 and clk2, the strobe delay line | the 127 UI of the write's PRBS bits at the slice; the 127 UI of the read's PRBS bits, one channel flight later |
| slice_vddq_write, slice_vddq_read | the slice's vddq: the driver's pull-up legs (on the read, the termination's current into the DRAM's driver), the Vref DAC's string (about 194 uA at tt), the idle ZQ block's zq_vref divider (175 uA at tt; the replica's legs are off while idle) | the same two windows |
| dram_term_write | the DRAM model's supply: its 40 ohm termination to VDDQ while it terminates the write | the write's 127 UI, one channel flight later |

It leaves out:
- the ZQ calibration while it runs: the ZQ block (`zq_cal`) is in `dq_slice` but idle through the
  lane transient (calibration ended: `zq_en` low, the comparators' clock gated off, the replica's
  legs off), so only its idle current is counted (above); the bring-up calibrates on the ZQ decks
  before the transient (the replica's 2.9 mA and the comparators' clock while calibration runs
  are counted by no run). The results below come from a sign-off run of commit ab98669, before the
  ZQ block joined `dq_slice`: their energy rows hold no ZQ current at all;
- what the bench's own sources drive: the four 2 GHz clock phases (`bench_clk` sources behind
  100 ohm), the serialiser's bits d0..d3 (PWL sources behind 100 ohm), the enables and the static
  code levels, so the charge of the slice's input gates and of the wire loads on those ports is
  not counted; and the read strobe, sent by the DRAM's strobe driver from a supply of its own;
- the logic (`ip/rtl`: serialiser, deserialiser, PRBS checker, training, ZQ state machine,
  sequencer), which is not in the transient; no run gives its power;
- the DRAM's supply while it drives the read, the neighbours' supplies and the channel;
- the preambles, the turnaround and the time before, between and after the bursts' PRBS bits.

No run has measured the terms left out.

## The write burst's judge: the DRAM's receiver (the bench's own)

The lane bench judges the write burst at the DRAM pad with a sampler as a DRAM has one
(`meas/dram_sampler.py`): its phase and its VrefDQ come from outside the waveform it judges and stay
fixed over the burst (from the model's write eye at the corner, found before the transistor run:
the phase at its widest open span's middle, VrefDQ the code nearest its vertical centre there),
VrefDQ in steps of
0.65 % of VDDQ (60 % to 92.5 %). A write bit passes only when the pad stays on its side of VrefDQ
and outside the mask VrefDQ +- h/2 over the sampling instant +- a/2:

| mask | value | why |
|---|---|---|
| h | 60 mV (VrefDQ +- 30 mV) | the receiver's input offset after its VrefDQ training, taken as 15 mV (the bound the specification sets for the controller's own slicers), half a VrefDQ step (2.3 mV at 0.7 V), and about 13 mV for the supply noise and crosstalk that a noiseless transient does not carry; about a sixth of the 350 mV nominal write swing (VDDQ against the 40 ohm termination) |
| a | 25 ps (0.2 UI at 8 Gb/s) | the sampler's aperture (a few ps) and the DQS-to-DQ skew and jitter left after write levelling |

The write eye it reports is taken at that fixed phase and VrefDQ (height: the smallest distance
of any bit from VrefDQ at the sampling instant; width: the span of phases about it over which every
bit stays on its side), and the write mask margin says how far the mask could grow, in mV of height
and in UI of width, before a bit breaks it (negative when one does).

## Bring-up: what the logic does, in order, with its time-outs

Every lane point of the sign-off run and every model point bring the slice up on the model first
(`bench/bringup.py`), and the transistor lane then runs on what the logic found (`trained_codes = 1`):

1. ZQ model: the replica's pull-up and pull-down resistance at every code near VDDQ/2, its two
   half-weight legs' resistance, and the comparator's trip point, from their transistor decks at the
   corner (`meas/zq_char.py`).
2. ZQ calibration (`zq_cal`, in Icarus around that model): level checks first (the comparator must read
   0 with the pull-up off and 1 with zqmid at VDDQ, each within 64 cycles, else a flagged time-out),
   then two passes each for the pull-up against the 240 ohm resistor and for the pull-down against the
   calibrated pull-up: add legs from all-off until the comparator flips, remove legs from all-on until it
   flips back, average the two codes (rounded half up); the two flip codes more than 4 apart are a
   flagged failure (passes disagree). The replica's half-weight legs, on while calibration runs, move
   each flip by half a code, so a clean comparator's flip is the code nearest to the target and the
   average returns it. No flip over the range, or a flip at the first step, is a flagged
   out-of-range failure; the codes then return to 0. The termination code is the pull-up code.
3. Lane model: every block of the data path measured at those codes (`meas/characterise.py`).
4. Training (`sequencer` of `dq_logic_top`, in Icarus around both models), each step with its bound:

| step | what | time-out / bound |
|---|---|---|
| ZQ | as 2 (the sequencer runs zq_cal again; its codes must equal those the model was measured at); on a warm start the tracking calibration instead: the same level checks, then each pass from its stored code, a code a step away until the comparator flips and back until it flips again, averaged; the same out-of-range flags | 16,384 cycles |
| read alignment | bursts on the centring's grid, centre outwards (from the trained codes on a warm start), until the word aligner finds the PRBS7's start | 256 bursts, each 256 cycles |
| read centring | a 16 x 16 coarse map of Vref x delay (pass: zero errors in the window), the cell deepest inside the passing region, then along delay and then Vref each edge of the passing run in steps of 4 codes and by bisection, taking the middle of each run; a warm start tries the trained codes first and, when they pass, skips the map | 262,144 cycles, each burst 256 cycles |
| re-alignment | one burst at the centre | 256 cycles |
| check | one burst at the centre: same alignment, zero errors in the stream and word checkers | 256 cycles |

Every burst sets its codes and waits before rx_en rises: 22 ns when Vref moves by at most 4 codes,
42 ns after a larger step and for the first burst of a training or a self-test map, against the Vref
DAC's settling to 1 mV at ss of 14.3 ns after a four-code step and 27.4 ns after a full-scale step
(its block bench, rx_preamp's gate as the load; 1.54x and 1.53x, before the DRAM's read latency). A
mission read (the controller's rd_req) waits in the logic too: rx_en rises ReadSettleCycles = 21
cycles of the 500 MHz clock (42 ns, 1.53x the full-scale settling) after the last change of the
Vref or delay code (READ_OVR, CTRL.ovr_read, or the trained codes' return after a training or a
self-test map), and at once when neither changed in that time. The logic's controller clock must be
the 2 GHz transmit clock divided by four from one source, rising edges together: a write burst's
first nibble then leaves the serialiser at the fourth rising edge of the transmit clock after the
controller edge that raises tx_en, the same edge at every phase between the two clocks within
250 ps either way (less the timed path's margins; the logic page's section on the write burst's
start). A
warm start (CTRL.warm: a wake from idle) runs the same steps with the same time-outs. A failure
names its step (STATUS) and says whether it was a time-out. The training's word alignment
and the deserialiser's latency in clk2 cycles (counted in the RTL run) go to the lane bench, which
checks the read words at that alignment and adds those cycles to the pad-to-demux time. Details:
docs/logic.md.

## Voltage and timing budget

The worst case of the read path at each corner, from the model on the corner's block runs (its
peak-distortion analysis over every bit pattern, the noise and jitter of the preamp, the slicers
and the strobe delay line from ngspice `.noise` runs of their schematics, `docs/model.md`), the
offset and delay benches (schematic) and the lane (schematic). Generated by `python -m
report.budget` from a sign-off run; the plots are the typical corner's bathtub (the statistical
eye at the trained Vref over the sampling phase) and its training's read-centring search. The
model bench's `timing_margin_ui` is the smaller side, left or right, at the slicers' trained
sampling instants at 1e-12 (the bathtub's whole opening is `bathtub_opening_ui`), and its
`pda_height_mv` the PDA margin at those instants with the kicks of the earlier decisions only;
its detail lines give the receive path's noise at the slicer input and referred to the pad.

<!-- budget:begin -->
Generated by `python -m report.budget` on 2026-12-21 from the sign-off run `signoff run signoff/dataslice.toml` of commit e07a62d (RUN: the offset, delay and lane figures and the model's). Do not edit by hand.

Voltage, at the slicer input (outp - outn), the worse side's margin about the slicer's threshold:

| term (mV) | tt | ss | ff | from |
|---|---|---|---|---|
| eye with no ISI: the settled read levels through the preamp at the trained Vref | 283.0 | 242.2 | 316.6 | model |
| less ISI, every pattern (PDA, no crosstalk, no kickback) | -78.9 | -80.1 | -82.9 | model |
| less the neighbours' crosstalk at its worst (PDA) | -12.8 | -10.8 | -14.4 | model |
| less the slicers' kickback at its worst (PDA) | -1.6 | -4.0 | +0.0 | model |
| **= PDA eye height, over every delay (the row pda_height is the margin at the trained instants)** | 189.7 | 147.3 | 219.2 | model |
| less the slicer's offset after Vref training, worst of the mismatch seeds (slicer_offset) | -9.2 | -9.1 | -9.1 | offset bench, schematic with mismatch |
| less half a Vref step: the DAC's step at the trained code x the preamp's gain / 2 | -4.9 | -3.8 | -5.7 | model (Vref and preamp block runs) |
| less noise at 1e-12: Q = 7.03 x noise rms (noise_assumed) | -12.8 | -14.2 | -12.3 | schematic (.noise, slicer window) |
| **= margin left** | 162.8 | 120.3 | 192.2 |  |

Timing, the worse side's margin about the trained sampling instant (the instant the slicers really sample):

| term (UI) | tt | ss | ff | from |
|---|---|---|---|---|
| half a UI | 0.500 | 0.500 | 0.500 |  |
| less half the ISI closing: (1 - PDA width, no crosstalk or kickback) / 2 | -0.078 | -0.078 | -0.078 | model |
| less half the crosstalk's closing (PDA) | -0.046 | -0.046 | -0.046 | model |
| less half the kickback's closing (PDA) | +0.006 | +0.007 | +0.003 | model |
| **= half the PDA eye width (pda_width / 2)** | 0.381 | 0.383 | 0.378 | model |
| less half a delay step (delay_step / 2) | -0.019 | -0.024 | -0.018 | delay bench, schematic |
| less the DQ-to-strobe skew left after training: the trained instant from the read eye's centre, worse slicer | -0.007 | -0.038 | -0.035 | lane, schematic |
| less jitter at 1e-12: Q x jitter rms (jitter_assumed; the DRAM's part assumed) | -0.062 | -0.064 | -0.058 | schematic (.noise, slews) and an assumption |
| **= margin left on the worse side** | 0.293 | 0.257 | 0.266 |  |

The statistical eye on the PRBS7 model eye (a model estimate over its 127 bits with the noise and jitter above, not a count): tt: 0.706 UI open at 1e-12, the worse side at the trained instants 0.330 UI, with 1.82 mV and 1.10 ps rms; ss: 0.703 UI open at 1e-12, the worse side at the trained instants 0.342 UI, with 2.02 mV and 1.14 ps rms; ff: 0.709 UI open at 1e-12, the worse side at the trained instants 0.347 UI, with 1.75 mV and 1.03 ps rms. The budget's PDA terms are a worst case over every pattern, the statistical eye takes the PRBS7 bits only, so the budget's margins lie below its.

No spread of the DQ-to-strobe skew (length matching, the two drivers' mismatch) is in the bench's channel and DRAM, so none is in the timing budget; the half Vref step overlaps the offset bench's figure, which already holds the DAC's step after its training, so the voltage budget counts it twice. No compliance with a standard is claimed.

![bathtub](plots/bathtub.png) ![training trace](plots/training_trace.png)
<!-- budget:end -->

## Plots

Each plot is written by its generator from a run; the last column names the commit that last
changed the file and the run it was drawn from. A PNG that a later run's pages did not change
(equal bytes, or not redrawn) keeps the earlier commit. The pages of the clean-clone sign-off run
of commit 8289ce0 (`make datasheet RUN=...`, `make plots` on its lane point at tt and `make
flow-png` on its flow folder) drew every plot of a sign-off run again: the bathtub and the layout
changed (the commit that follows 8289ce0 and commits them, titled "Results, datasheet ... generated
from the clean-clone run of commit 8289ce0"); the read eyes, the write eye and the training trace
came out byte for byte as before. The pages of the run of commit fb89b88 (commit 6e8f720) had
changed the bathtub, the write eye and the layout; those of the run of commit 32ed6cb (commit
df65e13) the read eyes and the training trace.

| plot | what | generator | last changed in, from the run |
|---|---|---|---|
| ![channel loss](plots/channel_loss.png) | the channel's insertion loss, pad to pad (bench model) | `python -m bench.models.channel --plot` (an `.ac` run of `bench/models/channel.sp`) | commit dec008a, from that commit's channel model |
| ![read eye](plots/read_eye_tt.png) | the read eye at the slicer input, transistors and model, tt | `python -m report.plots` (`make lane`, `make plots`) | commit df65e13, the lane point at tt of the clean-clone sign-off run of commit 32ed6cb (drawn the same from that of commit 8289ce0) |
| ![write eye](plots/write_eye_tt.png) | the write eye at the DRAM pin with its mask, tt | `python -m report.plots` (`make lane`, `make plots`) | commit 6e8f720, the lane point at tt of the clean-clone sign-off run of commit fb89b88 (drawn the same from that of commit 8289ce0) |
| ![read eye at ss, every wire load doubled](plots/wire_read_eye_ss_2x.png) | the read eye at ss with every wire load doubled, the slicers' actual instants marked | `python -m report.wire_loads` (docs/wire-loads.md) | commit df65e13, the lane point ss_cwire_3e-16 of the clean-clone sign-off run of commit 32ed6cb (so is `wire_read_eye_ss_1x.png`, its point ss; both drawn the same from that of commit 8289ce0) |
| ![bathtub](plots/bathtub.png) | the statistical eye's bathtub at the trained Vref (model estimate, with its noise and jitter) | `python -m report.budget` (the budget above) | the commit that follows 8289ce0, the model point at tt of the clean-clone sign-off run of commit 8289ce0 |
| ![error map](plots/selftest_map.png) | the self-test error map on the model at tt, with the five transistor points | `python -m report.selftest_map` (docs/selftest-map.md) | commit 44b294d, the five lane runs of `make selftest-map` at commit 74fd699 |
| ![training trace](plots/training_trace.png) | the read-centring search of the training at tt, code by code | `python -m report.budget` (the budget above) | commit df65e13, the model point at tt of the clean-clone sign-off run of commit 32ed6cb (drawn the same from that of commit 8289ce0) |
| ![layout of the logic](plots/flow_layout.png) | the logic placed and routed by the kit's stock OpenROAD flow, metals M2 to M7 | `flow/layout_png.py`, run by `flow/Makefile` (`make flow-png`; docs/flow.md) | the commit that follows 8289ce0, the flow point of the clean-clone sign-off run of commit 8289ce0 |
