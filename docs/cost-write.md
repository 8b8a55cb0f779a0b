# The write block runs: cost and trials

The write block run (`meas/blocks/write.py`) drives tx_mux4 and tx_driver as transistors through
the channel into the DRAM's 40 ohm termination with a fitting pattern, and fits the rising and
falling edge responses of the model's write path to its record (`meas.blocks.edges.fit_edge_pair`).
It runs in two places of a sign-off run:

- the bring-up (`bench/bringup.py`, through `meas/characterise.py`), at the driver's fastest slew
  setting, in every model point and every lane point (tt, ss, ff; the lane also with every wire load
  doubled) and in the planted preamp fault's model points (tt, ss, ff): 12 runs;
- the slew bench (`bench/slew.py`, step 2a), once per slew setting 3, 2, 1, 0 at tt, ss and ff: 12
  runs, each fitted to place the DRAM's write sampler (phase and VrefDQ code) from the model's write
  eye for that setting's judged 127-bit burst.

Cost before this page (the clean-clone sign-off run of commit 84b14c7, M device-iterations, that
is ngspice's `Total iterations` times the deck's 325 transistors: tx_mux4's 62 and tx_driver's 263):
the slew bench's write block runs 140, the bring-up's in the spec group 104.

## The cut

| | before (commit eb4553d) | after (commit ee9c96f) |
|---|---|---|
| fitting pattern | 8 ones, the 127 bits of PRBS7 of seed 0x35, 16 ones (151 bits) | 2 ones, the same 127 bits, 16 ones (145 bits) |
| first bit window | 2.0 ns (the blocks' `T_START`) | 1.0 ns (`WRITE_T_START`) |
| transient | 21.125 ns | 19.375 ns |
| time points (every setting and point) | 11,445 | 10,537 |

Every time point costs alike: the largest step (2 ps) sets the step everywhere, also over the
resting stretches, so the run's cost follows its length. Nothing else changed: the deck, the
largest step, the fit (24-UI responses), the judged bursts (127 bits each, whole), the settings
and the corners.

Which bits are fitted and which are compared: the fit is made on the write run's own record of
PRBS7 from seed 0x35, the 127-bit cycle of the lane's write bits (seed 0x7F,
`model.timing.SEED_WRITE`) started 81 bits later; the model's write eye is taken on the lane's
bits, and the slew bench judges its own simulated burst of those bits, so the model is never
fitted on the waveform it is compared with (as before: the cut changes neither seed).

## Runs

- Slew bench at tt, before and after, one after the other: `signoff sim signoff/dataslice.toml
  slew --corner tt -j 1 --out build/sim-write-slew-tt-before` at commit eb4553d and the same with
  `--out build/sim-write-slew-tt-after` at commit ee9c96f (section Slew bench at tt).
- Model bench at tt, before and after: `signoff sim signoff/dataslice.toml model --corner tt -j 1`
  at commit ee9c96f (`--out build/sim-write-model-tt-after`), then on a tree of commit eb4553d
  (section Model bench at tt).
- Trials (section Trials): single write block runs outside signoff, `ngspice -b` with
  `SPICE_USERINIT_DIR` on the slew before-run's `spice/` folder, each deck written by
  `meas.blocks.write.deck_write` with the trial's pattern and first bit window (the script that set
  them is not kept in the project), and fitted by `fit_edge_pair` as `measure` fits it; the model's
  write eye on each fit is `model.lane_model.write_eye_quiet` and the sampler's phase and VrefDQ
  code `bench.lane.write_sampler`, as the slew bench takes them. At tt the before-fits are the slew
  before-run's own write block runs (refitted: the same figures as its detail lines); at ss, ff and
  ss with every wire load doubled the before-pattern ran beside the trials, on headers with the
  locked limits' corner parameters (`cwire` 0.30 fF for the doubled point) and the ZQ codes of the
  slew points of the clean-clone sign-off run of commit e07a62d (ss pu 42, pd 41; ff pu 26, pd 26;
  ss's codes also for the doubled point, whose own ZQ calibration was not run here). The kept
  pattern's trial decks are the decks `meas.blocks.write` writes at commit ee9c96f, character for
  character (compared at tt for all four settings).
- Device-iterations: `Total iterations` of each run's log times 325, the transistors of the write
  deck flattened (tx_mux4 62, tx_driver 263 with its 15 legs).
- At most two ngspice runs of this work at a time, beside other work on the same 8 cores (load
  average 12 to 15 during the trials), so CPU seconds are given only where two runs were made one
  after the other under about the same load; the counts do not move with the load.


## Trials

Each row: one write block run of the trial's pattern against the before-pattern's run at the same
point and slew setting (schematic, transistors; the model's figures on their fits). "Within 1 %":
the model's write eye height and width each within 1 % and the VrefDQ code the same; the sampler's
phase is shown in ps (1 % of a UI is 1.25 ps). The unrounded VrefDQ code is (the eye's vertical
centre / VDDQ - 0.60) / 0.0065, which `bench.lane.write_sampler` rounds.

| point | slew setting | pattern | model's write eye height, mV: before / trial | width, UI | sampler phase, ps | VrefDQ code (unrounded) | fit residual, mV rms | time points | Newton iterations | within 1 %, code equal |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 98.757 / 98.760 (+0.003 %) | 0.8883 / 0.8883 (-0.003 %) | 463.5 / 463.5 (+0.0) | 24 / 24 (23.82 / 23.80) | 0.63 / 0.65 | 11,445 / 10,537 | 35,584 / 33,419 (0.939) | yes |
| tt | 2 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 95.812 / 95.809 (-0.003 %) | 0.8740 / 0.8739 (-0.004 %) | 475.6 / 475.6 (+0.0) | 23 / 23 (23.32 / 23.31) | 1.38 / 1.41 | 11,445 / 10,537 | 35,831 / 33,738 (0.942) | yes |
| tt | 1 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 91.291 / 91.261 (-0.033 %) | 0.8495 / 0.8497 (+0.024 %) | 484.9 / 484.9 (-0.0) | 24 / 24 (23.52 / 23.51) | 3.27 / 3.34 | 11,445 / 10,537 | 35,912 / 33,813 (0.942) | yes |
| tt | 0 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 79.160 / 79.044 (-0.146 %) | 0.8128 / 0.8132 (+0.054 %) | 498.3 / 498.3 (-0.0) | 23 / 23 (22.83 / 22.81) | 5.54 / 5.64 | 11,445 / 10,537 | 36,081 / 33,954 (0.941) | yes |
| tt | 3 | 2 ones, first 111 bits, 16 ones from 1.0 ns | 98.757 / 98.785 (+0.029 %) | 0.8883 / 0.8892 (+0.098 %) | 463.5 / 463.4 (-0.1) | 24 / 24 (23.82 / 23.90) | 0.63 / 0.61 | 11,445 / 9,449 | 35,584 / 30,034 (0.844) | yes |
| tt | 2 | 2 ones, first 111 bits, 16 ones from 1.0 ns | 95.812 / 95.669 (-0.149 %) | 0.8740 / 0.8739 (-0.003 %) | 475.6 / 475.5 (-0.1) | 23 / 23 (23.32 / 23.46) | 1.38 / 1.37 | 11,445 / 9,449 | 35,831 / 30,312 (0.846) | yes |
| tt | 1 | 2 ones, first 111 bits, 16 ones from 1.0 ns | 91.291 / 91.037 (-0.278 %) | 0.8495 / 0.8472 (-0.273 %) | 484.9 / 484.7 (-0.2) | 24 / 24 (23.52 / 23.72) | 3.27 / 3.29 | 11,445 / 9,449 | 35,912 / 30,402 (0.847) | yes |
| tt | 0 | 2 ones, first 111 bits, 16 ones from 1.0 ns | 79.160 / 79.152 (-0.010 %) | 0.8128 / 0.8096 (-0.391 %) | 498.3 / 497.9 (-0.4) | 23 / 23 (22.83 / 22.62) | 5.54 / 5.58 | 11,445 / 9,449 | 36,081 / 30,476 (0.845) | yes |
| tt | 3 | 8 ones, first 79 bits, 16 ones from 2.0 ns | 98.757 / 98.853 (+0.097 %) | 0.8883 / 0.8886 (+0.030 %) | 463.5 / 463.5 (-0.0) | 24 / 24 (23.82 / 23.86) | 0.63 / 0.48 | 11,445 / 8,181 | 35,584 / 24,986 (0.702) | yes |
| tt | 0 | 8 ones, first 79 bits, 16 ones from 2.0 ns | 79.160 / 79.162 (+0.002 %) | 0.8128 / 0.8008 (-1.476 %) | 498.3 / 498.7 (+0.4) | 23 / 23 (22.83 / 23.18) | 5.54 / 4.48 | 11,445 / 8,181 | 36,081 / 25,247 (0.700) | **no** |
| tt | 3 | 8 ones, PRBS5 (31 bits), 24 zeros, 24 ones from 2.0 ns | 98.757 / 98.313 (-0.450 %) | 0.8883 / 0.8929 (+0.517 %) | 463.5 / 463.2 (-0.3) | 24 / 24 (23.82 / 23.78) | 0.63 / 0.34 | 11,445 / 7,093 | 35,584 / 20,502 (0.576) | yes |
| tt | 0 | 8 ones, PRBS5 (31 bits), 24 zeros, 24 ones from 2.0 ns | 79.160 / 81.950 (+3.525 %) | 0.8128 / 0.8354 (+2.785 %) | 498.3 / 498.6 (+0.3) | 23 / 23 (22.83 / 23.08) | 5.54 / 2.82 | 11,445 / 7,093 | 36,081 / 20,582 (0.570) | **no** |
| tt | 3 | step pair: 4 ones, 28 zeros, 28 ones from 2.0 ns | 98.757 / 98.275 (-0.488 %) | 0.8883 / 0.8913 (+0.333 %) | 463.5 / 462.9 (-0.6) | 24 / 24 (23.82 / 23.88) | 0.63 / 0.07 | 11,445 / 5,257 | 35,584 / 14,366 (0.404) | yes |
| tt | 0 | step pair: 4 ones, 28 zeros, 28 ones from 2.0 ns | 79.160 / 86.320 (+9.046 %) | 0.8128 / 0.8766 (+7.849 %) | 498.3 / 502.5 (+4.2) | 23 / 24 (22.83 / 23.73) | 5.54 / 0.07 | 11,445 / 5,257 | 36,081 / 14,331 (0.397) | **no** |
| tt | 3 | 8 ones, PRBS6 (63 bits), 16 ones from 2.0 ns | 98.757 / 95.761 (-3.034 %) | 0.8883 / 0.8805 (-0.885 %) | 463.5 / 463.2 (-0.3) | 24 / 24 (23.82 / 24.05) | 0.63 / 0.51 | 11,445 / 7,093 | 35,584 / 21,415 (0.602) | **no** |
| tt | 0 | 8 ones, PRBS6 (63 bits), 16 ones from 2.0 ns | 79.160 / 59.996 (-24.209 %) | 0.8128 / 0.6185 (-23.902 %) | 498.3 / 493.9 (-4.5) | 23 / 23 (22.83 / 22.81) | 5.54 / 5.04 | 11,445 / 7,093 | 36,081 / 21,627 (0.599) | **no** |
| ss | 3 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 91.833 / 91.818 (-0.016 %) | 0.8691 / 0.8693 (+0.020 %) | 501.2 / 501.2 (-0.0) | 24 / 24 (23.99 / 23.97) | 2.01 / 2.06 | 11,445 / 10,537 | 35,767 / 33,570 (0.939) | yes |
| ss | 2 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 83.859 / 83.927 (+0.081 %) | 0.8279 / 0.8282 (+0.036 %) | 514.0 / 514.0 (-0.0) | 24 / 24 (23.68 / 23.67) | 5.03 / 5.13 | 11,445 / 10,537 | 35,512 / 33,357 (0.939) | yes |
| ss | 1 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 80.311 / 80.277 (-0.042 %) | 0.8182 / 0.8185 (+0.042 %) | 526.3 / 526.3 (-0.0) | 24 / 24 (24.33 / 24.31) | 4.97 / 5.07 | 11,445 / 10,537 | 35,489 / 33,337 (0.939) | yes |
| ss | 0 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 57.288 / 57.316 (+0.048 %) | 0.7235 / 0.7257 (+0.301 %) | 540.8 / 540.8 (-0.0) | 24 / 24 (24.37 / 24.30) | 9.72 / 9.88 | 11,445 / 10,537 | 35,505 / 33,345 (0.939) | yes |
| ss | 0 | 2 ones, first 111 bits, 16 ones from 1.0 ns | 57.288 / 57.820 (+0.928 %) | 0.7235 / 0.7141 (-1.307 %) | 540.8 / 539.4 (-1.5) | 24 / 24 (24.37 / 24.11) | 9.72 / 9.66 | 11,445 / 9,449 | 35,505 / 29,897 (0.842) | **no** |
| ff | 3 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 103.527 / 103.518 (-0.009 %) | 0.8905 / 0.8905 (+0.001 %) | 440.6 / 440.6 (+0.0) | 24 / 24 (24.08 / 24.06) | 0.50 / 0.54 | 11,445 / 10,537 | 35,743 / 33,610 (0.940) | yes |
| ff | 2 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 101.340 / 101.344 (+0.004 %) | 0.8835 / 0.8835 (-0.004 %) | 452.1 / 452.1 (+0.0) | 24 / 24 (23.52 / 23.50) | 0.71 / 0.73 | 11,449 / 10,541 | 36,072 / 33,962 (0.942) | yes |
| ff | 1 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 98.994 / 98.994 (+0.000 %) | 0.8770 / 0.8769 (-0.005 %) | 461.1 / 461.1 (+0.0) | 24 / 24 (23.58 / 23.57) | 1.08 / 1.11 | 11,445 / 10,537 | 36,194 / 34,063 (0.941) | yes |
| ff | 0 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 86.464 / 86.385 (-0.092 %) | 0.8327 / 0.8330 (+0.036 %) | 474.4 / 474.4 (-0.0) | 22 / 22 (22.01 / 21.99) | 4.28 / 4.36 | 11,445 / 10,537 | 36,391 / 34,259 (0.941) | yes |
| ss, every wire load doubled | 3 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 75.691 / 75.732 (+0.054 %) | 0.7730 / 0.7736 (+0.074 %) | 522.1 / 522.1 (-0.0) | 24 / 24 (24.23 / 24.18) | 10.31 / 10.51 | 11,445 / 10,537 | 35,695 / 33,444 (0.937) | yes |
| ss, every wire load doubled | 2 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 80.429 / 80.486 (+0.070 %) | 0.8041 / 0.8045 (+0.049 %) | 539.1 / 539.1 (-0.0) | 24 / 24 (23.95 / 23.93) | 6.71 / 6.84 | 11,445 / 10,537 | 35,436 / 33,245 (0.938) | yes |
| ss, every wire load doubled | 1 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 76.012 / 76.065 (+0.070 %) | 0.7829 / 0.7835 (+0.077 %) | 551.8 / 551.7 (-0.0) | 25 / 25 (24.76 / 24.72) | 6.73 / 6.86 | 11,445 / 10,537 | 35,345 / 33,158 (0.938) | yes |
| ss, every wire load doubled | 0 | kept: 2 ones, 127 bits, 16 ones from 1.0 ns | 44.595 / 44.597 (+0.003 %) | 0.6519 / 0.6533 (+0.219 %) | 563.8 / 563.8 (-0.0) | 27 / 27 (26.86 / 26.77) | 12.98 / 13.18 | 11,445 / 10,537 | 35,430 / 33,243 (0.938) | yes |

What the trials show:

- The kept pattern (the whole PRBS7 period and its 16 ones, 2 ones before it from 1.0 ns) held
  the model's write eye within 0.31 % (height and width), the sampler's phase within 0.05 ps and
  the VrefDQ code at every one of the 16 settings and points, for 0.939 to 0.942 of the Newton
  iterations and 10,537 of 11,445 time points (10,541 of 11,449 at ff, setting 2).
- Every shorter pattern missed at the slowest setting: at slow settings the write path does not
  add up as edge responses (the fit's residual grows from 0.6 mV rms at setting 3 to 5.5 mV at
  setting 0 at tt, 9.7 mV at ss), so the least-squares responses depend on the bit histories the
  pattern holds, and only the whole period holds those of the lane's burst. The step pair (one
  falling, one rising edge, each 28 UI from the next) and PRBS5 with a step pair held setting 3
  within 1 % at tt and missed setting 0 by 9.0 and 3.5 % in height; PRBS6 missed both; the first
  79 bits of the period missed setting 0 by 1.5 % in width at tt, the first 111 bits by 1.3 % at
  ss (tt held). The shorter patterns were not run at the other points once they had missed.
- Refits of the slew before-run's records at tt (a record's first N bits are the record of those
  bits alone; a record from bit k on, with the line resting at 1 before it, is that of the pattern
  from bit k): 8 of the 16 trailing ones left out moved setting 0's eye by 1.3 % in height, 2 or 4
  left out moved setting 1's VrefDQ code (23 for 24); the first 6 leading ones left out (2 of the 8
  kept) moved no eye by more than 0.2 % (setting 0) and no code.
- The VrefDQ code is a rounding of a level, and some settings lie close to its boundary: setting 1
  at tt (23.52 before, 23.51 after) and setting 2 at ff (23.520 before, 23.504 after: 0.004 codes,
  0.02 mV, from it). Cutting the ones before the bits moves every unrounded code by -0.01 to -0.07 codes (-0.09 at
  setting 0 at ss with every wire load doubled): the line's resting level before the first bit. So
  any change of the write fit, this one included, can move those codes by one; both stayed.

## Cost

Device-iterations (M; `Total iterations` of each write block run's log times its 325 transistors),
the four slew settings summed at each point, from the runs above (tt: the slew before-run's own
write block runs and the kept pattern's trial runs, which are the after-run's decks; ss, ff and ss
with every wire load doubled: the trials):

| point | before | after | after / before |
|---|---|---|---|
| tt | 46.61 | 43.85 | 0.941 |
| ss | 46.24 | 43.42 | 0.939 |
| ff | 46.93 | 44.17 | 0.941 |
| the slew bench's write block runs in a sign-off run (tt + ss + ff) | 139.78 | 131.44 | 0.940 |
| ss, every wire load doubled (not a slew point of the sign-off run; shown for the trial) | 46.12 | 43.25 | 0.938 |

The slew bench's tt before-run's sum, 46.61 M, is the third of the 140 M that the clean-clone
sign-off run of commit 84b14c7 counted for the slew bench's write block runs; its ss and ff sums
are the trials' before-runs, not that run's logs. The bring-up's write block run is the same
circuit at setting 3 with the slew code tied to VDD: in the model bench at tt it took 33,381
iterations for 35,528 (0.940; 10.85 M device-iterations for 11.55 M; section Model bench at tt).
At that ratio (every trial's lies between 0.937 and 0.942) its 104 M in the spec group would come
to about 98 M, an estimate, not a count of a sign-off run; the planted preamp fault's three model
points count again.

Against the whole sign-off run (2.527 G device-iterations in the run of commit 84b14c7) the cut is
about 14 M, 0.6 %: the write block runs keep the whole PRBS7 period and its tail, which the fit
needs at the slow settings (section Trials).

## Model bench at tt

`signoff sim signoff/dataslice.toml model --corner tt -j 1` at commit ee9c96f (`--out
build/sim-write-model-tt-after`, 18:26 to 18:38) and then on a tree of commit eb4553d (`git
archive` of it, the same command, 18:38 to 18:50), one after the other; schematic block runs, the
model's figures. The bring-up's write block run is the one whose pattern changed; every other block
run is the same deck in both, with the same counts. The trained codes are equal, the read eye the
same to the last digit, the write eye +0.076 % in height and -0.009 % in width; the write block run
took 0.940 of its iterations and 0.979 of its CPU seconds (170.9 s for 174.6 s; the whole point
0.965, its unchanged runs moving by -10 to +6 % with the load).

<!-- write-model:begin -->
Generated by `python -m report.bringup_cost` from the runs named below. Do not edit by hand.

- tt: before `signoff sim signoff/dataslice.toml model --corner tt -j 1` at commit eb4553d, after the same at commit ee9c96f

Cost: CPU seconds (user and system) as each run states them (they move with the machine's load); time points and Newton iterations, ngspice's own counts, do not.

| corner | block runs' CPU s, before | after | after / before | after at before's CPU an iteration | / before | model point's CPU s, before | after | after / before | time points, before | after | after / before | iterations, before | after | after / before |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 996.2 | 962.0 | 0.966 | 984.9 | 0.989 | 1240.1 | 1196.5 | 0.965 | 112,089 | 111,181 | 0.992 | 295,588 | 293,441 | 0.993 |

Each block run, time points / iterations (CPU s):

| block run | tt before | tt after |
|---|---|---|
| zq_replica | 1,986 / 6,098 (34.4) | 1,986 / 6,098 (31.2) |
| zq_half | - / - (3.4) | - / - (2.9) |
| zq_comparator | 39,440 / 85,902 (245.2) | 39,440 / 85,902 (229.9) |
| vref | - / - (36.0) | - / - (35.9) |
| preamp | - / - (7.2) | - / - (7.0) |
| slicer | 12,219 / 32,852 (18.4) | 12,219 / 32,852 (19.8) |
| strobe | 22,271 / 76,128 (227.7) | 22,271 / 76,128 (209.3) |
| write | 11,445 / 35,528 (174.6) | 10,537 / 33,381 (170.9) |
| read | 10,960 / 28,848 (147.8) | 10,960 / 28,848 (150.6) |
| read_kick | 7,029 / 16,508 (82.8) | 7,029 / 16,508 (87.8) |
| xtalk | 6,739 / 13,724 (18.7) | 6,739 / 13,724 (16.7) |

Figures (the model's, on the trained codes: the bench's eye_height_mv, eye_width_ui, write_eye_height_mv, write_eye_width_ui):

| corner | trained codes pu, pd, tpu, vref, delay, alignment: before | after | equal | read eye height, before | after | change | read eye width, before | after | change | write eye height, before | after | change | write eye width, before | after | change | codes equal, eyes within 1 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 33, 33, 33, 24, 52, 12 | 33, 33, 33, 24, 52, 12 | yes | 206.86 mV | 206.86 mV | +0.000 % | 0.81678 UI | 0.81678 UI | +0.000 % | 98.17 mV | 98.245 mV | +0.076 % | 0.83295 UI | 0.83288 UI | -0.009 % | yes |

The model bench's other figures on the same block runs (not judged here):

| figure | tt before | tt after |
|---|---|---|
| self-test map's Vref margin (codes) | 25 | 25 |
| self-test map's delay margin (codes) | 12 | 12 |
| PDA height (mV) | 191.2 | 191.2 |
| PDA width (UI) | 0.76245 | 0.76245 |
| timing margin at 1e-12 (UI) | 0.32973 | 0.32973 |
| wake (us) | 3.17 | 3.17 |
| noise (mV) | 1.8194 | 1.8194 |
| jitter (ps) | 1.0963 | 1.0963 |

Verdict: at every corner the trained codes are equal and every eye moved by less than 1 %.
<!-- write-model:end -->

## Not done

- The read and read_kick block runs of the bring-up were not tried. The read fitting run
  (`meas/blocks/read.py`) has the same 8 leading ones from 2.0 ns as the write run had, and the
  same cut would take about 8 % of its time points; it feeds the read eye, the preamp's filter fit
  and the training, so the model bench at tt, ss and ff, before and after, would have to show its
  trained codes equal and its eyes within 1 %. Not run for lack of time.
- The model bench and the slew bench ran before and after at tt only (sections below); not at ss
  and ff. At ss and ff (and ss with every wire load doubled) the write block runs of the slew
  settings were run as trials, outside signoff; the bring-up's own write deck (the slew code tied
  to VDD, not through bench_level sources) was not run there.
- The trials at ss with every wire load doubled used ss's ZQ codes (pu 42, pd 41); that point's
  own ZQ calibration was not run.
- The trials' CPU seconds are not compared: they ran two at a time beside other work at a load
  average of 12 to 15, and the same deck's CPU moved by more than the cut between runs (the counts
  above are the measure). Four trial runs overlapped for about a minute and a half once, when the
  script of a stopped trial was still running.

## Slew bench at tt

`signoff sim signoff/dataslice.toml slew --corner tt -j 1 --out build/sim-write-slew-tt-before` at
commit eb4553d (16:45 to 16:59) and the same with `--out build/sim-write-slew-tt-after` at commit
ee9c96f (18:14 to 18:26), on this worktree; schematic (transistors). ZQ codes pu 33, pd 33 in both.

| row's figure | before | after |
|---|---|---|
| write_errors (4 x 127 bits judged) | 0 | 0 |
| write_bits | 508 | 508 |
| monotonic | 1 | 1 |
| edge_ratio | 2.14476 | 2.14476 |
| impedance_error_pct | 0.235444 | 0.235444 |
| ssn_reduction_pct | 3.94523 | 3.94523 |

| setting | errors | sampler phase, ps | VrefDQ code | model's write eye, mV x UI | mask margin, mV | mask margin, UI | write block run: time points / iterations |
|---|---|---|---|---|---|---|---|
| 3 | 0 / 0 | 463.52 / 463.52 | 24 / 24 | 98.757 x 0.88832 / 98.760 x 0.88829 | 93.390 / 93.392 | 0.48637 / 0.48638 | 11,445 / 35,584 ; 10,537 / 33,419 |
| 2 | 0 / 0 | 475.64 / 475.64 | 23 / 23 | 95.812 x 0.87397 / 95.809 x 0.87393 | 89.673 / 89.675 | 0.47038 / 0.47040 | 11,445 / 35,831 ; 10,537 / 33,738 |
| 1 | 0 / 0 | 484.87 / 484.85 | 24 / 24 | 91.291 x 0.84948 / 91.261 x 0.84968 | 86.093 / 86.059 | 0.40766 / 0.40791 | 11,445 / 35,912 ; 10,537 / 33,813 |
| 0 | 0 / 0 | 498.33 / 498.31 | 23 / 23 | 79.160 x 0.81278 / 79.044 x 0.81322 | 70.342 / 70.382 | 0.30493 / 0.30520 | 11,445 / 36,081 ; 10,537 / 33,954 |

(before / after in each cell.) The bursts, the impedance deck and the SSN runs are the same decks
in both runs and gave the same figures (pad edges, skew, dead time, droop). The write block runs'
counts are those of the trials at tt, run for run: the after-run's decks are the trials'.

CPU (each ngspice process's own, `slew.json`): the four write block runs 464.7 s before and 602.7
s after, the point 1,651.4 and 2,116.3 s; the runs whose decks did not change (ZQ, bursts,
impedance, SSN) 1,181.7 and 1,507.3 s, 1.276 times as much, from the load of the machine (other
work beside both runs). Scaled by that, the write block runs took 1.017 times their before-CPU,
against 0.940 of their iterations: the pair does not resolve a 6 % cut in CPU beside the spread of
single runs under that load (the unchanged runs' ratios lie between 1.17 and 1.37). Side by side
instead (setting 3's decks of both runs, started together at 18:52 outside signoff with `ngspice -b`
through `meas.ngspice.run_timed`, at a load average of about 3): 172.9 CPU s after, 182.3 before,
0.948, for 0.939 of the iterations (5.17 and 5.12 ms an iteration).
