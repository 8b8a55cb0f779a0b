# dataslice: one DQ lane of a DDR4-style DRAM interface, 8 Gb/s, ASAP7

The data slice is the analog heart of one DQ pin of a memory controller's DRAM interface: a combo
transceiver at 8 Gb/s per pin on the ASAP7 kit's low-threshold FinFETs (0.7 V +-5 %, 0 to 100 C).
On writes, a quarter-rate transmission-gate mux serialises four 2 GHz bits onto a voltage-mode
pseudo-open-drain (POD) driver of six plus six binary-weighted resistive legs; on reads, the same pull-up
legs turn into the 40 ohm termination to VDDQ, and a preamp compares the pad with a trained Vref and feeds
two StrongARM slicers on both edges of a delayed 4 GHz strobe, then a 1:2 demux hands four bits at 2 GHz to
the logic. Every block is a SPICE netlist at transistor level, written as source (`ip/spice/`); the channel and the DRAM
at the far end are the bench's own models (`bench/models/`).

```
 controller logic                             the slice (transistors)                       bench
 ┌───────────┐ d0..d3 ┌─────────┐ dout  ┌──────────────────────────┐  pad  ┌──────────────┐   ┌──────────┐
 │serialiser ├───────►│ tx_mux4 ├──────►│ tx_driver                ├───┬───┤ channel:     ├───┤ DRAM     │
 │ 16 -> 4   │ 2 GHz  └────▲────┘ 8Gb/s │ code mux, break-before-  │   │   │ package,     │   │ model:   │
 └───────────┘   ck0/90/180/270 (bench) │ make pre-drivers, 6+6    │   │   │ trace,       │   │ POD drive│
                                        │ binary legs behind TGs;  │   │   │ connector,   │   │ + ODT    │
                                        │ pull-ups terminate (POD) │   │   │ 200 fF/end,  │   └──────────┘
 ┌───────────┐ q0..q3 ┌──────────┐ even └──────────────────────────┘   │   │ 2 coupled    │
 │deserial.  │◄───────┤ rx_demux │◄──┬──┌──────────┐  ┌────────────┐   │   │ neighbours   │
 │ 4 -> 16   │ clk2   │ 1:2, /2  │odd└──┤ rx_slicer├◄─┤ rx_preamp  ├◄──┘   └──────────────┘
 └───────────┘ 2 GHz  └────▲─────┘      │ x2       │  └─────▲──────┘
                           │            └────▲─────┘        │ vref
                      strobe_delay ──────────┘        ┌─────┴─────┐
                      ▲ 4 GHz strobe (DRAM, own line) │ vref_dac  │ 60-95 % VDDQ
                      │ code c0..c5                   └───────────┘
```

## Results

Only `SIGNOFF PASS` is signed off. The run below (clean clone of commit fb89b88, `bash .ci/run`,
empty HOME, 8 cores) ended SIGNOFF OPEN: every row of the specification's part one passed (46 of
its 46 items) and 4 of 4 planted faults were caught, with the spec group in 1,922 s and the faults
in 959 s; what failed is the 30 items of the part-two rows, not built yet, each on the open list
(`signoff/pending`) with the project's own rows. Against the run of commit 32ed6cb (SIGNOFF PASS,
the same circuits; its tables are those of commit df65e13), row by row of the table below: the
rows that moved by more than 0.5 % are three of the model's agreement figures, model_width 1.8204 %
for 1.7457 % (+4.3 %), model_height_wire2x 4.0766 % for 4.3026 % (-5.3 %) and model_width_wire2x
1.8087 % for 1.7277 % (+4.7 %) (differences of two eyes: the model eyes moved by at most 0.4 %;
at single points more, so that the height error at ff with nominal wire, worked out from the
wire-load pages' eye heights, went from 2.84 % to 2.47 %, -13 %); `wake` 3.254 us for 3.182 (+2.3
%; one cycle a burst more, since the codes to the analog blocks now leave from registers);
logic_cases 69 for 48; and the flow's slacks, with its new settings (`docs/flow.md`): ss setup
0.0426 ns for 0.076 and hold 0.0237 for 0.0362, ff setup 0.2018 for 0.1775 and hold 0.0228 for
0.0209. Every other row moved by less than 0.5 % (model_height 7.3355 % for 7.3015 %, +0.47 %;
slicer_offset 9.166 mV for 9.1457; the delay line's, the model eyes' and the other stretch rows'
within 0.35 %, delay_step_wire2x 6.17 ps for 6.19 the most) or not at all: every row of the
lane's transistors and of the term, zq and channel benches is the same to its last digit, and the trained codes are equal at every point. The causes: the
bring-up's cheaper block runs (`docs/cost-bringup.md`) and the cheaper delay and offset benches
(`docs/cost-offset-delay.md`). Beyond the rows (`docs/wire-loads.md`, the same two runs): the write
eye at the DRAM, which is transistors judged by a sampler whose phase and VrefDQ come from the
model, moved by up to 1.1 % (its mask margin at ff 91.1 mV for 90.2 and 0.380 UI for 0.376, with
every wire doubled 98.5 mV for 98.0 and 0.410 UI for 0.407; at ss doubled 0.274 UI for 0.276; at
tt doubled 0.439 UI for 0.436); the model's strobe line from its block runs by up to 7.4 % (the
trained code's delay above code 0 at ff 23.1 ps for 24.8 and 19.9 for 21.5 doubled; its other
figures up to 3.1 %); the budget's model terms by up to 0.6 % but for its small kick and crosstalk
terms (the datasheet's budget). The commits after it change the docs, the open list, comments
(the configuration's, and those of `ip/rtl/read_centre.sv`, `ip/spice/vref_dac.sp` and
`bench/logic/tb_centre.py`), tests and the page generators of `report/`; none changes what the
sign-off run simulates.
Each figure comes from the schematic (transistors) unless its row says otherwise; an error count is
a count over the bits simulated, not an error rate. How each margin moves with every wire load
doubled, corner by corner (the strobe delay line and the slicers first, the read margins at the
slicers' actual sampling instants), is in `docs/wire-loads.md`, generated by `python -m
report.wire_loads` from the same sign-off run as this table.

<!-- results:begin -->
Generated by `python -m report.datasheet` from the run `signoff run signoff/dataslice.toml` at commit fb89b88, 2026-12-20; that run ended SIGNOFF OPEN. Do not edit by hand.

| row | what | limit | worst | unit | corner | status | from |
|---|---|---|---|---|---|---|---|
| prbs_tt | PRBS7 errors, write and read bursts, whole lane as transistors, typical corner | at most 0 | 0 | bits | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| prbs_all | PRBS7 errors, write and read bursts, whole lane as transistors | at most 0 | 0 | bits | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| prbs_all_wire2x | PRBS7 errors, write and read, every wire load doubled | at most 0 | 0 | bits | tt cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| prbs_write_bits | bits of the write burst compared with those sent | at least 127 | 127 | bits | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| prbs_read_bits | bits of the read burst compared with those sent | at least 127 | 127 | bits | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| lane_rate | bit rate of the lane transient | at least 8 | 8 | Gb/s | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| lane_trained | 1 when the lane runs on the codes that the logic found on the model at this corner, else 0 | at least 1 | 1 |  | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| eye_height | read eye height at the slicer input, transistors | at least 100 | 150.75 | mV | ss | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| eye_width | read eye width at the slicer input, transistors | at least 0.5 | 0.80678 | UI | ss | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| eye_height_wire2x | read eye height at the slicer input, every wire load doubled | at least 100 | 152.86 | mV | ss cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| eye_width_wire2x | read eye width at the slicer input, every wire load doubled | at least 0.5 | 0.8062 | UI | ss cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| energy | energy per bit moved, equal write and read bursts: every supply of the slice, plus the DRAM termination's supply while it terminates writes | at most 1.5 | 0.45904 | pJ/bit | tt | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| energy_wire2x | energy per bit moved, every wire load doubled | at most 1.5 | 0.46022 | pJ/bit | tt cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| latency | pad-to-word latency: transistors from pad to demux, plus the deserialiser's cycles | at most 12 | 3.7807 | ns | ff | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| latency_wire2x | pad-to-word latency, every wire load doubled | at most 12 | 3.7843 | ns | ff cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| model_height | model against transistors, eye height at the slicer input: /model - transistors/ / transistors | at most 20 | 7.3355 | % | ss | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| model_width | model against transistors, eye width at the slicer input: /model - transistors/ / transistors | at most 20 | 1.8204 | % | ss | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| model_height_wire2x | model against transistors, eye height, every wire load doubled | at most 20 | 4.0766 | % | ff cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| model_width_wire2x | model against transistors, eye width, every wire load doubled | at most 20 | 1.8087 | % | ss cwire=3e-16 | met on the schematic | schematic, transistors (model_* rows: the model against them) |
| model_eye_height | read eye height at the slicer input, model on trained codes | at least 100 | 161.81 | mV | ss | met on the schematic | model |
| model_eye_width | read eye width at the slicer input, model on trained codes | at least 0.5 | 0.81329 | UI | ff | met on the schematic | model |
| channel_loss | insertion loss /S21/ at 4 GHz, pad to pad with the 200 fF at each end, in a 40 ohm reference | at least 5, at most 6 | 5.5104 | dB | tt | met | bench model (RLGC) |
| delay_step | largest step of the strobe delay line over all codes | at most 8 | 6.04 | ps | ss | met on the schematic | schematic, transistors |
| delay_monotonic | 1 when every code step of the strobe delay line adds delay, else 0 | at least 1 | 1 |  | tt | met on the schematic | schematic, transistors |
| delay_range | strobe delay line range, last code against first | at least 125 | 143.43 | ps | ff | met on the schematic | schematic, transistors |
| delay_step_wire2x | largest strobe delay step, every wire load doubled | at most 8 | 6.17 | ps | ss cwire=3e-16 | met on the schematic | schematic, transistors |
| delay_monotonic_wire2x | strobe delay line monotonic, every wire load doubled | at least 1 | 1 |  | tt cwire=3e-16 | met on the schematic | schematic, transistors |
| delay_range_wire2x | strobe delay line range, every wire load doubled | at least 125 | 147.61 | ps | ff cwire=3e-16 | met on the schematic | schematic, transistors |
| term_settle | time from tx_en falling until the termination stays within 5 % of its final value | at most 1 | 0.27318 | ns | ss | met on the schematic | schematic, transistors |
| term_settle_wire2x | termination settling after tx_en falls, every wire load doubled | at most 1 | 0.29803 | ns | ss cwire=3e-16 | met on the schematic | schematic, transistors |
| zq_drive_pu | driver pull-up impedance at VDDQ/2 after ZQ calibration | at least 36, at most 44 | 40.408 | ohm | ss | met on the schematic | codes on the model, impedance on transistors |
| zq_drive_pd | driver pull-down impedance at VDDQ/2 after ZQ calibration | at least 36, at most 44 | 40.417 | ohm | ff | met on the schematic | codes on the model, impedance on transistors |
| zq_term | receive termination impedance at VDDQ/2 after ZQ calibration | at least 36, at most 44 | 40.408 | ohm | ss | met on the schematic | codes on the model, impedance on transistors |
| logic_failures | failed checks of the logic's self-checking bench around the model | at most 0 | 0 |  | tt | met | logic around the model |
| logic_cases | cases run: calibration and training that succeed, and ZQ resistors out of range both ways | at least 3 | 69 |  | tt | met | logic around the model |
| logic_zq_flagged | out-of-range ZQ resistor cases (too low, too high) that ended in a flagged failure | at least 2 | 5 |  | tt | met | logic around the model |
| logic_reset | output bits unknown (x or z) after reset in the Icarus reset test | at most 0 | 0 |  | tt | met | logic around the model |
| slicer_offset | offset of either slicer, referred to its input, after Vref training, worst over the mismatch seeds | at most 15 | 9.166 | mV | tt | met on the schematic | schematic, mismatch |
| offset_seeds | mismatch seeds simulated by the offset bench | at least 20 | 20 |  | tt | met on the schematic | schematic, mismatch |
| offset_sigma | threshold sigma that the offset bench draws for a two-fin device | at least 12 | 12 | mV | tt | met on the schematic | schematic, mismatch |
| timing_margin (stretch) | timing margin at a bit error rate of 1e-12, model estimate with its stated noise and jitter | at least 0.3 | 0.32845 | UI | tt | met on the schematic (stretch) | model estimate (statistical eye, stated noise and jitter) |
| noise_assumed (stretch) | input-referred random noise that the error-rate estimate assumes | no limit | 1.8194 | mV | tt | measured on the schematic (stretch) | schematic (.noise of the preamp, the slicer's window) |
| jitter_assumed (stretch) | random jitter that the error-rate estimate assumes | no limit | 1.0963 | ps | tt | measured on the schematic (stretch) | schematic (the strobe delay line's stages) and an assumed DRAM strobe jitter |
| pda_height (stretch) | worst-case eye height by peak-distortion analysis of block pulse responses | no limit | 191.46 | mV | tt | measured on the schematic (stretch) | model (peak-distortion analysis) |
| pda_width (stretch) | worst-case eye width by peak-distortion analysis of block pulse responses | no limit | 0.76258 | UI | tt | measured on the schematic (stretch) | model (peak-distortion analysis) |
| wake (stretch) | wake from idle to trained, logic around the model | at most 5 | 3.254 | us | ff | met on the schematic (stretch) | logic around the model |
| map_vref_margin (stretch) | self-test error map: Vref codes from the trained point to the nearest erring point | no limit | 25 |  | tt | measured on the schematic (stretch) | the logic's self-test map in Icarus around the model |
| map_delay_margin (stretch) | self-test error map: delay codes from the trained point to the nearest erring point | no limit | 12 |  | tt | measured on the schematic (stretch) | the logic's self-test map in Icarus around the model |
| flow_setup_ss | worst setup slack after routing, slow Liberty corner, 5 % derate | at least 0 | 0.0426 | ns | tt | met | the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty) |
| flow_hold_ss | worst hold slack after routing, slow Liberty corner, 5 % derate | at least 0 | 0.0237 | ns | tt | met | the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty) |
| flow_setup_ff | worst setup slack after routing, fast Liberty corner, 5 % derate | at least 0 | 0.2018 | ns | tt | met | the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty) |
| flow_hold_ff | worst hold slack after routing, fast Liberty corner, 5 % derate | at least 0 | 0.0228 | ns | tt | met | the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty) |
| flow_violations | violations left by the detailed router | at most 0 | 0 |  | tt | met | the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty) |
| flow_derate | on-chip variation derate, early and late, that the flow's timing applied | at least 5 | 5 | % | tt | met | the logic's layout (stock OpenROAD flow, the kit's slow and fast Liberty) |
| read_margin | read timing margin at the slicers' actual sampling instants: the smaller of the left and right margins of each slicer, the smaller slicer, transistors | at least 0.35 | - | UI | - | not measured | schematic, transistors (model_* rows: the model against them) |
| read_margin_wire2x | read timing margin at the slicers' actual sampling instants, every wire load doubled | at least 0.35 | - | UI | - | not measured | schematic, transistors (model_* rows: the model against them) |
| model_centre | model against transistors in time: the model's read eye centre less the transistors', in magnitude, at the trained Vref | at most 3 | - | ps | - | not measured | schematic, transistors (model_* rows: the model against them) |
| model_centre_wire2x | model against transistors in time, every wire load doubled | at most 3 | - | ps | - | not measured | schematic, transistors (model_* rows: the model against them) |
| term_crowbar | crowbar at both turnarounds (the smaller of the pull-up block's current from VDDQ and the pull-down block's into VSS, at its peak), worst over termination codes 1, 2, 4, 8, 16, 32, 63 and the ZQ calibration's | at most 300 | - | uA | - | not measured | schematic, transistors |
| term_crowbar_wire2x | crowbar at both turnarounds over the termination codes, every wire load doubled | at most 300 | - | uA | - | not measured | schematic, transistors |
| slew_write_errors | PRBS7 write-burst errors at the DRAM sampler, summed over the four slew settings; mux and driver as transistors through the channel | at most 0 | - | bits | - | not measured | schematic, transistors |
| slew_write_bits | write bits compared over the four slew settings, 127 each | at least 508 | - | bits | - | not measured | schematic, transistors |
| slew_monotonic | 1 when the pad's 20-80 % transition time grows at each step from the fastest setting to the slowest, rising and falling edges alike, else 0 | at least 1 | - |  | - | not measured | schematic, transistors |
| slew_range | the slowest setting's pad 20-80 % transition time over the fastest's, mean of rising and falling edges | at least 2 | - |  | - | not measured | schematic, transistors |
| slew_impedance | largest deviation from 40 ohm of the pull-up or pull-down impedance at VDDQ/2 over the four slew settings, on the ZQ codes | at most 10 | - | % | - | not measured | schematic, transistors |
| slew_ssn (stretch) | reduction of the peak supply droop at the slices from the fastest setting to the slowest: four slices switching PRBS7 through one shared package VDDQ and VSS path (4:1:1) | at least 30 | - | % | - | not measured (stretch) | schematic, transistors |
| lane_overstress | largest voltage between any two of the drain, gate and source of any device of the slice over the lane transient (1.1 x the kit's 0.7 V) | at most 0.77 | - | V | - | not measured | schematic, transistors (model_* rows: the model against them) |
| ddr3_prbs | PRBS7 errors, write and read bursts, whole lane as transistors, DDR3-voltage mode | at most 0 | - | bits | - | not measured | schematic, transistors |
| ddr3_write_bits | bits of the DDR3-mode write burst compared with those sent | at least 127 | - | bits | - | not measured | schematic, transistors |
| ddr3_read_bits | bits of the DDR3-mode read burst compared with those sent | at least 127 | - | bits | - | not measured | schematic, transistors |
| ddr3_rate | bit rate of the DDR3-mode lane transient | at least 8 | - | Gb/s | - | not measured | schematic, transistors |
| ddr3_trained | 1 when the DDR3-mode lane runs on the codes that the logic found on the model in that mode, else 0 | at least 1 | - |  | - | not measured | schematic, transistors |
| ddr3_drive_pu | driver pull-up impedance at VDDQ/2 after ZQ calibration, DDR3-voltage mode | at least 36, at most 44 | - | ohm | - | not measured | schematic, transistors |
| ddr3_drive_pd | driver pull-down impedance at VDDQ/2 after ZQ calibration, DDR3-voltage mode | at least 36, at most 44 | - | ohm | - | not measured | schematic, transistors |
| ddr3_ctt | centre-tapped receive termination, Thevenin resistance at the pad after ZQ calibration, DDR3-voltage mode | at least 36, at most 44 | - | ohm | - | not measured | schematic, transistors |
| ddr3_vtt | the centre-tapped termination's open-circuit pad voltage, as a share of VDDQ | at least 48, at most 52 | - | % | - | not measured | schematic, transistors |
| ddr3_vref_low | lowest Vref of the DAC in DDR3-voltage mode, as a share of VDDQ | at most 42 | - | % | - | not measured | schematic, transistors |
| ddr3_vref_high | highest Vref of the DAC in DDR3-voltage mode, as a share of VDDQ | at least 58 | - | % | - | not measured | schematic, transistors |
| ddr3_eye_height | DDR3-mode read eye height at the slicer input, transistors | at least 100 | - | mV | - | not measured | schematic, transistors |
| ddr3_eye_width | DDR3-mode read eye width at the slicer input, transistors | at least 0.5 | - | UI | - | not measured | schematic, transistors |
| ddr3_energy | DDR3-mode energy per bit moved, equal write and read bursts: every supply of the slice, plus the DRAM termination's supply while it terminates writes | at most 1.5 | - | pJ/bit | - | not measured | schematic, transistors |
| ddr3_latency | DDR3-mode pad-to-word latency: transistors from pad to demux, plus the deserialiser's cycles | at most 12 | - | ns | - | not measured | schematic, transistors |
| ddr3_model_height | DDR3 mode, model against transistors, eye height at the slicer input: /model - transistors/ / transistors | at most 20 | - | % | - | not measured | schematic, transistors |
| ddr3_model_width | DDR3 mode, model against transistors, eye width at the slicer input | at most 20 | - | % | - | not measured | schematic, transistors |
| ddr3_overstress | largest voltage between any two of the drain, gate and source of any device of the slice over the DDR3-mode lane transient (1.1 x the kit's 0.7 V) | at most 0.77 | - | V | - | not measured | schematic, transistors |
<!-- results:end -->

## How the lane is run

The `lane` bench (`bench/lane.py`, run by `signoff` at every corner and again with every wire load
doubled) first brings the slice up on the model at its own corner and wire load (`bench/bringup.py`,
the same steps as the `model` bench): the ZQ replica and comparator on transistors give the ZQ model,
the ZQ state machine (`ip/rtl/zq_cal.sv`, in Icarus) finds the drive and termination codes on it, every
block of the data path is measured at those codes (`meas/characterise.py`) into the lane model
(`model/`), and the whole logic (`ip/rtl/dq_logic_top.sv`, in Icarus through cocotb) trains Vref, the
strobe delay and the word alignment around that model. The bench then writes one ngspice transient of
the whole slice (`ip/spice/dq_slice.sp`, every block as ASAP7 transistors) on those codes
(`trained_codes = 1`), through the channel model to the DRAM model, 37.65 ns at a largest step of
2 ps (against the same deck at 1 ps every figure moved by less than 2 %, `docs/cost.md`): the supplies ramp up (the
transient starts powered down, since ngspice finds no operating point of the whole lane at every
corner; the Vref DAC rides the VDDQ ramp through its split decoupling), a write burst of 8 preamble bits and 127 bits
of PRBS7 from the quarter-rate mux, the turnaround (tx_en falls and the pull-up legs become the
termination), and the DRAM's read burst of 8 preamble bits and 127 bits of PRBS7 with its 4 GHz
strobe (sent by the DRAM's strobe driver through its own line), while both neighbours carry PRBS of their own seeds. The write burst is judged by the DRAM's
own sampler (`meas/dram_sampler.py`) at the phase and VrefDQ of the model's write eye, with a mask of
60 mV x 0.2 UI that every bit must clear; the read words on the demux outputs are checked at the word
alignment that training found, with no search of the bench's own. The bench measures the read eye at
the slicer input, the write eye and mask margin at the DRAM, the energy per bit from the supply
currents, and the pad-to-word latency (the transistors' pad-to-demux time plus the deserialiser's
cycles counted in the RTL run), and compares the model's read eye with the transistors'
(`height_error_pct`, `width_error_pct`). 254 bits per point prove no low error rate: an error count
is a count over those bits. The bring-up's steps and time-outs are in `docs/datasheet.md`; the logic
in `docs/logic.md`; the model in `docs/model.md`; the crosstalk cases in `docs/crosstalk.md`.

The `offset` bench (`bench/offset.py`) draws the threshold of every device of the preamp and both
slicers with `delvtrand` (sigma_vt2 x sqrt(2 / fins), 12 mV for two fins) over 20 fixed seeds, in its
own copy of the netlist; on each seed it finds each slicer's trip at the pad on the real preamp with
both slicers clocked (after the other slicer's 0 and after its 1), with Vref from the Vref DAC itself
in the deck (`ip/spice/vref_dac.sp`, as the slice instantiates it), trains one Vref code for both on
the DAC's simulated levels, and refers each slicer's residual to its own input by the preamp's gain
measured in the same transient; `worst_mv` is the worst over the seeds. The seed count is a
parameter: `make offset-200` runs 200 seeds at ss and pages the residuals' statistics
(`docs/offset-statistics.md`).

## Performance

The cost of the sign-off run, point by point, from each point's own output (command benches: the CPU
of the command and every simulation it ran; deck benches: ngspice's own analysis time). The targets:
the lane at most 2 CPU seconds a bit, no bench point over 15 CPU minutes, the whole run at most 180
CPU minutes (so that it ends within two hours on two cores).

<!-- perf:begin -->
Generated by `python -m report.perf` from the run `signoff run signoff/dataslice.toml` at commit fb89b88; CPU seconds as each point's own output states them. Do not edit by hand.

| bench | points | CPU minutes, each point | largest point | bench total |
|---|---|---|---|---|
| channel | 1 | tt 0.0 | 0.0 | 0.0 |
| delay | 6 | ff 3.2, ff_cwire_3e-16 4.3, ss 3.5, ss_cwire_3e-16 4.0, tt 3.6, tt_cwire_3e-16 3.8 | 4.3 | 22.5 |
| flow | 1 | tt 26.6 | 26.6 | 26.6 |
| lane | 6 | ff 13.2, ff_cwire_3e-16 13.9, ss 12.8, ss_cwire_3e-16 13.3, tt 13.9, tt_cwire_3e-16 13.5 | 13.9 | 80.6 |
| logic | 1 | tt 4.0 | 4.0 | 4.0 |
| model | 3 | ff 8.3, ss 7.6, tt 7.5 | 8.3 | 23.4 |
| offset | 3 | ff 7.9, ss 7.9, tt 7.4 | 7.9 | 23.1 |
| term | 6 | ff 0.9, ff_cwire_3e-16 1.3, ss 1.0, ss_cwire_3e-16 1.4, tt 0.9, tt_cwire_3e-16 1.3 | 1.4 | 6.8 |
| zq | 3 | ff 1.1, ss 1.2, tt 1.3 | 1.3 | 3.7 |
| fault logic_unreset_word: logic | 1 | tt 4.6 | 4.6 | 4.6 |
| fault circuit_preamp_half_load: model | 3 | ff 7.8, ss 8.1, tt 8.4 | 8.4 | 24.3 |
| fault circuit_zq_replica_no_spread: zq | 3 | ff 0.9, ss 1.0, tt 0.9 | 1.0 | 2.9 |
| fault flow_derate_slip: flow | 1 | tt 25.5 | 25.5 | 25.5 |

Spec group: 190.8 CPU minutes over 30 points. Faults: 57.3 CPU minutes over 8 points of 4 reruns.
Whole run: 248.1 CPU minutes over 38 points.
Lane transient, CPU seconds a bit (ngspice's own analysis time over the 254 bits): ff 1.56, ff_cwire_3e-16 1.61, ss 1.56, ss_cwire_3e-16 1.53, tt 1.72, tt_cwire_3e-16 1.58.
<!-- perf:end -->

## What is not built yet

The specification's part two (its later work, with rows added to the locked limits on 2026-12-20) is
not built yet, and every one of its rows stands in `signoff/pending` with its reason: the read margin
and the model's centre at the slicers' instants (`read_margin`, `model_centre`, each with `_wire2x`),
the crowbar at every termination code (`term_crowbar`, `term_crowbar_wire2x`), slew-rate control and
its bench (`slew_*`, key `slew_rate_control`), the overstress of the lane's devices (`lane_overstress`)
and the DDR3-voltage mode with its bench (`ddr3_*`, key `ddr3_voltage_mode`). Until they are met the
verdict is SIGNOFF OPEN. Of part one, the ZQ cells are not in the top: the specification's page of
blocks has `dq_slice` instantiate every block, and its later-work table gives `dq_slice` the ZQ
cells (zq_replica, zq_comparator, zq_vref) with a zq port, but `ip/spice/dq_slice.sp` holds neither
(`signoff/pending`, key `zq_in_top`); the ZQ cells are exercised today on decks of their own, by the
zq bench, the term bench's calibration and the bring-up of every model and lane point, and the lane
runs on the codes found there. Built since the clean-clone run of commit 32ed6cb: the logic's
resets, restarts and registered outputs (`docs/logic.md`): clk_i's reset through a two-flop
synchroniser (asynchronous assert, synchronous release) with every other clk_i flop on a synchronous
reset behind it (209 asynchronous-reset flops in the flow's synthesis for 589); every state machine
restarts from any state (the sequencer, zq_cal, read_centre and error_map on a start or an abort,
the rest by their burst's enable or clear; the page's table); the ZQ comparator's output registered
before the state machine and its clock enable from a flop; each self-test map point bounded
(16,384 cycles, then the map ends flagged); the fields written during a burst held until its enable
falls; the codes to the analog blocks, trained_o and tx_word_ready_o from flops; the delay code
changed only while the strobe is idle, asserted by the bench; the logic bench's lane case also in
Verilator with `--x-initial unique` on four seeds, its codes held to Icarus'. The flow on the kit's
LVT cells alone, routed on M2 to M5, its layout PNG a make target of its own (`make flow-png`,
`docs/flow.md`). The bring-up's block runs one block a module (`meas/blocks/`), with PRBS7 and the
eye definitions in `model/`, and cut to 0.62 of their time points at every corner with the trained
codes equal (`docs/cost-bringup.md`); the offset and delay benches cut by 30 and 28 % of their
iterations (`docs/cost-offset-delay.md`). Built since the clean-clone run of commit fb89b88:
the logic's reset without a clock (the flops whose outputs leave the logic cleared at once by
clk_i's reset synchroniser, every other clk_i flop still on its synchronous reset), the driver's
and termination's codes held through bursts, fail_o, step_o and burst_ack_o from flops, a third
stage in the transmit reset synchroniser, and in the logic bench Verilator's lint pass with its
listed waivers, the structure case, the restart cases in Verilator and a check that every case
asked for ran (`docs/logic.md`). Built since the clean-clone run of commit ef54c29:
source/drain junction geometry on every device (`docs/house-style.md`); the driver's non-overlap
lock at both turnarounds, with the term bench on the ZQ calibration's codes at both turnarounds and
the crowbar measured at the switches' rail terminals, the driver's block bench fed from tx_mux4 and
`make driver-mismatch` (`docs/driver-mismatch.md`); the strobe line's three upper code bits
thermometer coded, monotonic at ss with every wire at 1 fF (`make delay-heavy-wire`,
`docs/delay-1ff.md`); the Vref DAC's 1.5 pF of decoupling behind a low-resistance string, and the
lane's `vref_pp_mv`; the offset bench on the Vref DAC, with `make offset-200`
(`docs/offset-statistics.md`); the kick at the deciding slicer's instant in the chain bench and the
lane's margin without it; the mux block bench on the ZQ calibration's codes. Built before, since the
clean-clone run of commit ea71869:
the receive logic at its clocks (only the deserialiser's entry register, history, nibble counter and
framing run on clk2; word alignment and the PRBS7 checker of all 127 bits of a burst run on the
500 MHz word clock; clk2's reset is released through two flops), which meets setup at both Liberty
corners of the flow with the 5 % derate; bounded waits in the burst engine; the read centring on
per-row runs of its coarse map, centring a delay run cut by the line's range half a UI from the
crossing to the next eye (found at that eye's own alignment), with the strobe line's codes per UI
measured on the transistors by the bring-up (`docs/logic.md`); a local search on a failing warm start
and the wake under a stated drift (`wake_drift_us`); ZQ calibration to the nearest code (half-weight
replica legs, `ip/spice/zq_replica.sp`); the model bench's stage levels found with each follower held
railed, then the operating point of the unchanged circuit by continuation, and `make
worst-case-codes` over every delay code (`docs/worst-case-codes.md`); the timing margin at the
trained instants (`timing_margin_ui`) beside the bathtub's opening (`bathtub_opening_ui`); datapath
registers without reset (13 % fewer cells in the flow); one-way imports (bench -> meas -> model,
with the lane's timing and stimulus in `model/timing.py`). What is not met stands in
`signoff/pending` with its reason and its attempts: the cost of the whole run (248.1 CPU minutes
and 48 minutes on 8 cores in the run of commit fb89b88, against the specification's aim of 30
minutes and the budget of 180 CPU minutes in Performance above), the preamp filter
fitted with the slicers clocked, the read margin aimed at the slicers' instants, the pad's
rise/fall skew and the kick at the deciding slicer's instant. Design failures met so far are in `docs/failures.md`; the levels and phases between the
blocks are in `docs/interfaces.md`.

## Known limits

- Cost: the clean-clone run of commit fb89b88 took 248.1 CPU minutes by each point's own output
  (190.8 in the spec group, 57.3 in the faults) and 2,881 s of signoff's run on 8 cores (49 min 24 s
  for the whole of `.ci/run`), against 472.9 CPU minutes and 5,862 s in the run of commit 32ed6cb:
  over the budget in Performance above (180 CPU minutes) and the specification's aim for CI of 30
  minutes (about 200 CPU minutes would no longer end within CI's 120 minutes on 2 cores:
  `signoff/pending`, cost_sign_off_run, with its attempts). On a machine of this kind about 1.6
  times slower, the clean-clone run of commit cb624d9 (the same command) took 400.6 CPU minutes
  and 81.6 minutes (its pages are not committed). Its largest point is a flow
  point, 26.6 CPU minutes (25.5 in its planted fault), over the 15 a point; the lane points 12.8 to
  13.9 CPU minutes and 1.53 to 1.72 CPU s a bit; the model points 7.5 to 8.3; the offset points
  7.4 to 7.9. signoff starts the commands that simulate no corner (the logic and the flow) after
  every corner point, so the flow's 15 minutes (at 2 threads in that run; the flow runs 4 since
  commit 4a3b74f, its detailed route 650 s of wall against 1,124 s at 2 threads on one global
  route, `docs/flow.md`, Cost) end the spec group, and the flow's planted fault sets the faults
  group's time. On 2 cores the run would need at least 124 minutes.
- Cost: the clean-clone sign-off run of commit ba1b84a (`bash .ci/run`, empty HOME, 8 cores) took
  109.5 CPU minutes in all (target 180), its largest point 11.7 CPU minutes (a lane point; target 15)
  and the lane transient 1.03 to 1.26 CPU s a bit (target 2); the spec group ran for 1,122 s on 8
  cores; a second clean-clone run, at commit 24a9713 (generated docs and report code since ba1b84a),
  gave the same worst figure for every row and 108.3 CPU minutes. The cuts since the run of commit 67bae2e (308.6 CPU minutes): rx_demux on 104 devices, the
  lane's run 37.65 ns at a largest step of 2 ps with Newton tolerances reltol 5e-3 and abstol 1e-10
  (`docs/cost.md`: every figure within 2 % of the same deck at 1 ps), cheaper bring-up block runs
  and a delay bench loaded by the demux's clock input (`docs/cost-bringup.md`). CPU seconds of the
  same deck moved by up to 2x with the machine's load in working runs, so a loaded machine may read
  higher.
- Vref starts powered down with the rest of the lane and rides the VDDQ ramp through the 1.1 pF of its
  decoupling that goes to vddq (1.5 pF in all, split by the DC share at code 24); the lane bench
  prints how far it is from the DAC's own operating point when rx_en rises and over the read
  (`detail:` lines of each lane point) and its peak to peak at the slicers' instants (`vref_pp_mv`:
  0.21 to 0.38 mV at the six lane points of the clean-clone run of commit 32ed6cb, each point's
  lane.json, against the 1 mV aimed at; the committed pages of the run of commit fb89b88, on the
  same circuits, do not hold it, and `docs/wire-loads.md` does from the next run on; 4.05 mV at tt
  before the decoupling, a lane run at tt on commit 070cff2).
  There is no Vref buffer: the block's only supply is VDDQ and Vref reaches 95 % of it, so the DAC
  holds Vref with a low-resistance string (3.6 kohm, about 194 uA at tt) and its decoupling instead
  (`ip/spice/vref_dac.sp`).
- The model takes the Vref DAC as settled at every read burst, so the logic's bench cannot see a
  burst started too early; the sequencer's settle waits (rx_en 22 ns after a Vref step of up to four
  codes, 42 ns after a larger one) are sized from the DAC's block bench, 1.54x and 1.53x its settling
  to 1 mV at ss, 14.3 and 27.4 ns (schematic, transistors: `signoff sim bench/blocks/blocks.toml
  blk_vref_dac --corner ss -j 1 --at cwire=0.15e-15` at commit 3e0fb56, the table in
  `ip/spice/vref_dac.sp`; `docs/logic.md`, `docs/interfaces.md`, `docs/model.md`).
- The ZQ cells are not placed in `dq_slice` (`signoff/pending`, zq_in_top): the lane runs on the
  codes that calibration found on them, and the `zq` bench judges the driver at those codes; the
  selection between the two comparators and their clock gate are described in
  `docs/interfaces.md`, not built.
- The driver's break-before-make rests on a non-overlap lock fed back from the 16X and 32X legs' own
  switch gates (each block's trunk waits for the other block's switches to be off, the termination
  for the pull-downs' at both turnarounds): over 30 mismatch seeds with every wire load doubled and an
  estimated trunk load, its dead time is at least 9.5 ps with no overlap at tt, ss and ff
  (`docs/driver-mismatch.md`, `make driver-mismatch`); codes below 16 leave the lock blind (no sensed
  leg is on). The pad's rise/fall skew (`pad_skew_ps`) is 0.33 to 6.36 ps at the six lane points
  of the clean-clone run of commit 32ed6cb (each point's lane.json), over the 3 ps aimed at at four
  of them (`signoff/pending`, driver_pad_skew). The term bench's crowbar at both turnarounds, at the
  switches' rail terminals, peaks at 0.2 uA (tt), 3.6 uA (ss) and 0.07 uA (ff) in that run (its
  command.log), against 0.3 mA. The committed pages of the run of commit fb89b88, on the same
  circuits, hold neither figure; `docs/wire-loads.md` holds both from the next run on.
- The model adds the neighbours' crosstalk by superposition of their edge responses through the
  channel model, taken with a linear equivalent of the termination (`docs/crosstalk.md`); it assumes
  no random noise or jitter and holds one edge shape for all four mux windows.
- The error-rate figures of the worst case are model estimates: the statistical eye takes the
  PRBS7 model eye with 1.75 to 2.02 mV rms of noise at the slicer input and 1.03 to 1.14 ps rms of
  jitter (from `.noise` runs of the preamp, slicer and strobe delay line on the schematic, plus 1.0
  ps rms assumed for the DRAM's strobe driver, whose model in the bench has no noise: the model
  bench's points at tt, ss and ff of the clean-clone sign-off run of commit fb89b88, rows
  noise_assumed and jitter_assumed and the datasheet's budget); no run counts errors at a low rate.
- The PRBS7 checker compares all 127 bits of a burst against PRBS7 from its known seed at the
  alignment in use; a self-test map margin that reaches the end of a code range prints a flag line
  (`>= N`) beside its figure (`docs/logic.md`).
- Read centring is trained on the model, whose read eye's centre lies earlier than the
  transistors': in the clean-clone run of commit fb89b88 (`docs/wire-loads.md`; the same figures as
  in the run of commit 32ed6cb) every slicer samples 0.7 to 10.4 ps early
  of the transistors' read eye's centre (0.7 ps at tt, 10.4 ps for the odd slicer at ss with every
  wire doubled), and the smaller margin at the slicers' instants is 0.345 to 0.399 UI at the six
  lane points against the 0.40 aimed at (`signoff/pending`, read_centre_instant_margin).
- The self-test map's five transistor points (`docs/selftest-map.md`) are those of `make
  selftest-map` at commit 74fd699, on the logic before its receive side moved to the word clock and
  its checker to all 127 bits; they were not run again on the logic as it is now (a run of five lane
  points costs about 60 CPU minutes). The model bench runs the logic's map on the model at every
  sign-off run.
- ZQ lands on the nearest code in conductance by its half-weight replica legs; where the target lies
  within a fraction of an ohm of the middle between two codes, the code found may be one off the
  nearest in resistance (a sweep of the ZQ resistor on each corner's model, `ip/spice/zq_replica.sp`).
- The logic's layout (the stock ORFS asap7 flow, `docs/flow.md`) meets setup and hold at both
  Liberty corners with the 5 % derate and leaves 0 router violations; `docs/plots/flow_layout.png`
  is the layout of the clean-clone sign-off run of commit fb89b88 (`make flow-png` on its flow
  folder). That point cost 26.6 CPU minutes (the flow bench alone at commit c75a035: 26.8, and 22.4
  in a run before it of the same settings), over the budget's 15 a point (Performance); most of it is the
  detailed router's first two passes (`docs/flow.md`, Cost).
- Kickback is not cured. Each slicer's clock edges kick the preamp's outputs, which both slicers share:
  a common-mode dip of 116 mV at tt with the junction geometry (rx_front block bench, `signoff sim
  bench/blocks/blocks.toml blk_rx_front --corner tt`, commit b8920d9; 137 mV before it, commit
  cd487df), and at the instant the deciding slicer's outputs resolve, -71.9 / +60.1 mV on
  outp - outn at tt (pad high / low; ss -52.7 / +41.1, ff -86.3 / +75.0) against the 5 mV aimed at
  (`signoff/pending`, slicer_kick_at_instant, with the neutralisation attempts). The lane prints its
  read margin at the slicers' instants both with the kick and without the deciding slicer's own kick
  (`margin_nokick_mv`). Tried before: the preamp's load at a quarter (1 kohm) with four times the current (kept: on the old
  slicers it took the dip from 98 to 78 mV), 500 ohm, and neutralising capacitors (each about a
  quarter less in working decks; not kept). The dip lasts about 10 ps; the offset bench measures each
  slicer's trip after the other slicer's 0 and 1 and prints the difference as `hysteresis_mv`, which
  Vref training cannot remove: at the slicer input, the largest over 20 seeds (schematic with
  mismatch, the junction geometry and the Vref DAC in the bench), 2.564 mV at tt, 2.100 at ss and
  2.757 at ff (`signoff sim signoff/dataslice.toml offset --corner C -j 1` on a tree of commit
  892d4a1, `docs/cost-offset-delay.md`), and 2.53 mV over 200 seeds at ss (`make offset-200` at
  commit cab1c31, `docs/offset-statistics.md`); no sign-off run's page records it. The model's kick
  record at the slicers' sampling instant is -41.7 / +35.7 mV at tt (model, the block runs of the tt
  lane point of the clean-clone sign-off run of commit fb89b88, `docs/wire-loads.md`). A buffer for each slicer, or an input
  stage in the slicer, would be the cure; it is not built.
- Every device carries its source/drain junction area and perimeter since commit fd62d5a, by the
  rule of `docs/house-style.md` (0.0126 fF a fin at a drain against 0.0129 fF in the kit's extracted
  INVx1); the figures of runs before it, where a page still cites one, come from circuits without
  it.
- The offset bench runs with the Vref DAC in its deck and trains on its simulated levels; `make
  offset-200` runs it at 200 seeds at ss (`docs/offset-statistics.md`: worst 9.47 mV, 99.9 %
  estimate 11.49 mV with half the hysteresis, 12.41 mV on the sigma's upper 95 % bound, against the
  15 mV of the slicer_offset row; schematic, commit cab1c31, whose Vref DAC is the one before its
  1.5 pF of decoupling: the 200 seeds were not run again on the DAC as it is now; the sign-off
  run's 20 seeds are).

## Use

Two commands do all the set-up on a fresh machine (they make `.venv` with the Python packages of
`requirements.txt`):

- `make lane`: the main job. The bring-up on the model, then the whole lane as transistors at the
  typical corner (and again with every wire load doubled) on the trained codes, through pads, channel
  and the DRAM model: a write burst, the turnaround, a read burst, 127 bits of PRBS7 each; then small
  PNGs of the read eye at the slicer input and the write eye at the DRAM of the typical point in
  `docs/plots/` (`read_eye_tt.png`, `write_eye_tt.png`). It shows what signoff printed, every row as
  signoff printed it (met, failed or not measured), and judges no row itself: signoff judges rows,
  and only `SIGNOFF PASS` of `signoff run` signs them off. Its exit says whether the job ran: 0 when
  both lane points printed their figures and the plots were drawn, non-zero when a lane point did
  not print its figures (a simulation or the bring-up failed), signoff itself stopped, or the plots
  failed (`bench/sim_job.py` reads signoff's output and exit status; `signoff sim` exits 1 whenever a
  row of its bench is not met or not measured, whether or not the open list holds it). Five lane
  rows read "not measured" today, each on the open list (`signoff/pending`) as not built yet: the
  read margin at the slicers' instants and the model's centre error (`read_margin`, `model_centre`,
  each with `_wire2x`; the lane bench prints neither figure yet) and the devices' overstress
  (`lane_overstress`; no overstress measure yet). In a fresh clone of commit 8e81dbb with an empty
  HOME, `make lane JOBS=2` ended 0 with both PNGs drawn, every row of part one met and those five
  not measured, in 24 minutes of wall time and 46.2 CPU minutes (user and system of the whole make,
  the venv's set-up included; the points' own 1,369.6 CPU s at tt and 1,349.0 at tt with doubled
  wire, 2.66 and 2.55 CPU s a bit) on a machine loaded by other runs beside it (load 6 to 8.5 on 8
  cores). signoff's log is in `build/lane-tt.log`. The other targets that call `signoff sim`
  (`model`, `worst-case-codes`, `driver-mismatch`, `delay-heavy-wire`, `selftest-map`,
  `offset-200`) judge their jobs the same way; `blocks` runs benches that hold no row.
- `make check`: the test command, as CI runs it: the pytest tests, then `signoff run
  signoff/dataslice.toml` whole (every bench at the typical, slow and fast corners, and with every wire
  load doubled, then the planted faults), then the main job's plotting step on that run's own lane
  point at tt, into `build/plots/` (so every landing runs the recipe of `make lane`'s plots; nothing
  in `docs/` changes). It ends with signoff's status, or fails if the plots fail.

`make help` lists the other targets; `make plots PLOT_RUN=FOLDER PLOT_OUT=DIR` draws the eyes of any
lane point folder. `signoff sim signoff/dataslice.toml BENCH --corner tt` runs one bench
at one corner while working.

## Tools this project needs

- `signoff`, the machine's sign-off command: it runs the benches at each corner and holds every figure to
  the specification's rows (`signoff/dataslice.limits.toml`, a locked copy, never edited). Its last line is
  the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the open list `signoff/pending`, each with its reason.
- ngspice (with the ASAP7 BSIM-CMG model through OSDI, which `signoff` loads), GNU make, Python 3.11 with
  numpy, scipy, matplotlib, pytest and cocotb (installed by make), Icarus Verilog 13 (`iverilog`,
  `vvp`) for the logic's benches, and Verilator 5 for the logic bench's lint pass and its runs with
  unknown initial values (`--x-initial unique`).
- The OpenROAD flow scripts in `$FLOW_HOME` (asap7 platform) with OpenROAD and Yosys (read_slang built
  in) for the logic's layout (Yosys also reads the RTL in the logic bench's `structure` case and its
  test: every output leaves a flop with an asynchronous clear), and KLayout's Python module
  (`$PYTHON_EXE`) for its PNG (`make flow-png`, not part of the sign-off run).

## Layout of the project

```
ip/spice/       the blocks, one a file; dq_slice.sp is the top
ip/rtl/         the logic, SystemVerilog, one module a file; dq_logic_top.sv is its top
flow/           the logic's layout: the stock ORFS asap7 flow's configuration, SDC, hooks and the layout PNG script
bench/logic/    the logic's cocotb benches (Icarus; the lane case and the restarts in Verilator too), its lint pass and structure check, the training function, the `logic` bench command
bench/          ngspice decks (channel, delay, blocks/), bench/models/ (channel, DRAM, sources)
model/          Python: the lane model alone (equations over the blocks' measured responses; docs/model.md)
model/timing.py the lane's timing and stimulus (bit times, edges, patterns, the PWL writer), and beside it
model/prbs.py   PRBS7 (generator, checker, alignment) and model/eye.py, the eye definitions: the lowest modules
meas/           Python: ngspice runner and reader, energy, the DRAM's sampler, the noise runs, the block
                characterisation (meas/characterise.py, which runs meas/blocks/: one block's deck and fit a module)
bench/*.py      the command benches (lane, model, zq, term, offset), the bring-up they share, the
                driver's mismatch edges, the block benches on ZQ codes (block_codes), the generators
report/         the datasheet, README tables and plots, generated from a sign-off run
signoff/        dataslice.toml, the locked limits, pending (the open list)
tests/          pytest; tests/cases/ (inputs written here)
docs/           datasheet.md, wire-loads.md, failures.md, faults.md, interfaces.md, model.md, crosstalk.md, cost*.md,
                house-style.md (the circuits' rules: wire load, junction geometry), delay-1ff.md,
                driver-mismatch.md, offset-statistics.md (pages of make targets), plots/
```

Imports run one way: `report/` -> `bench/` -> `meas/` -> `model/` -> the lowest modules
`model/timing.py`, `model/prbs.py` and `model/eye.py`, which import nothing of the project, so every
layer takes the lane's timing, PRBS7 and the eye definitions from below it. No module of `model/`
imports `meas/`, `bench/` or `report/`, and no module of `meas/` imports `bench/` or `report/`.
`tests/test_imports.py` reads every import of the four folders from the source and holds them to
this, and fails on any import cycle (none stands).
