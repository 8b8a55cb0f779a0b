# The ZQ comparator's cost: a kick deck and a search for the ramp

The ZQ characterisation (`meas/zq_char.py`) runs on the slice's own ZQ block (`zq_cal`, 220
BSIM-CMG devices) in every bench that calibrates: zq, term, slew, and the bring-up of the model
and lane benches. In the clean-clone sign-off run of commit 84b14c7 its decks were the spec
group's largest kind, 462 M device-iterations over 21 sets, and the comparator deck was 86 % of a
set: a ramp of 57 clock edges over 116 ns on the whole block, at a largest step of 3 ps. This
page records what replaced that deck and holds every figure of the zq bench against the ramp,
back to back.

## What the decks do

Before (commit eb4553d, the same decks as commit 84b14c7): one comparator deck, a ramp on the ZQ
pin from VDDQ/2 - 4 mV up to VDDQ/2 + 4 mV and down again, 0.2 mV a cycle between -3 and +1 mV
and 1 mV a cycle outside, with 4 ns holds; the up ramp fine from its start so that zq_vref's node
had settled from the comparators' kickback by the up trip.

After (commit 9f6fcc9): two decks on the same bench (the same zq_cal instance, sources, load and
largest step):

- the kick deck: the input held at VDDQ/2 - 4 mV for six clock edges (11.2 ns). zq_vref's node at
  the last three edges, as one time constant, gives its settled level and time constant, and the
  start of the node that cancels its settling (the node's response to its own start is linear).
- the comparator deck: that start as `.ic v(xzq.vref)`, so that the node sits at its settled level
  from the second edge on, and a search in ngspice's control language, edge by edge (the
  transient stops 0.3 ns after each rising edge, reads the output, extends the input source's PWL
  with a 20 ps edge starting 0.35 ns after the edge, and resumes): one edge at the window's foot;
  a test at VDDQ/2 and steps of 2, 4, 8, ... grid steps of 0.1 mV while the decision holds, then a
  bisection to a bracket of 0.2 mV; then up one grid step a cycle after a 0, then down after a 1.
  Six edges at tt and ff, seven at ss (with either wire load), against 57.

What the ramp guaranteed, and how the search keeps it:

| the ramp | the search |
|---|---|
| trips with zq_vref settled as the state machine sees it in the lane (hundreds of cycles after calibration starts): by the up trip at 43 ns the node was 3 to 4 uV short of settled at tt, 9 to 11 uV at ss, 0.8 uV at ff (the ramp decks of the before-runs, edges 20 to 22 against edge 57) | the node started settled; at the four edges that bound the brackets it must lie within 5 uV of the settled level the kick deck found, or the characterisation fails (it lay within 0.46, 1.19, 0.62 and 1.24 uV at tt, ss, ff and ss with doubled wire loads in the runs below; the kick deck's fit put the settled level 155.22, 103.22, 246.08 and 102.85 uV below VDDQ/2, with time constants of 10.43, 15.02, 6.68 and 15.02 ns) |
| both directions: the up ramp meets the trip after 0s, the down ramp after 1s | each edge belongs to the direction of the decision before it (the latches start at 0): the up trip from the edges after a 0, the down trip from the edges after a 1 |
| a resolution of 0.2 mV in the fine window (printed `cmp_resolution_mv` 0.200018 to 0.200029) | brackets of one grid step, 0.1 mV (printed 0.09999 to 0.1095) |
| decided latches: every output read clearly 0 or 1 half a period after its edge | the same reading, 0.9 ns after each edge, on the waveform, apart from the search's own reading at 0.3 ns; any edge where the two differ fails |
| each trip between a 0 and a 1 on both sides; a trip outside the fine window found at the coarse step and its resolution saying so | each trip between a 0 and a 1 of its own direction; a search that needs an input outside VDDQ/2 +- 4 mV fails ("a trip outside the searched window"), as does a search that runs past 32 edges |

The model takes the offset only (`model.zq.ZqModel.offset`); the hysteresis and resolution are
printed. Both decks' inputs still read the pin (`v(inp)`) at the clock's 50 % instant, as before.

## Runs

- Before: `signoff sim signoff/dataslice.toml zq --corner C -j 1 --out build/sim-zq-C-before` at
  commit eb4553d, C = tt, ss, ff, and at ss with every wire load doubled (`--at cwire=0.3e-15`,
  folder `sim-zq-ss2w-before`).
- After: the same at commit 9f6fcc9 (tt, ff; the ff folder `sim-zq-ff-after2`) and at commit
  636777d (ss, both wire loads; its decks are those of commit 9f6fcc9, a comment apart).
- At ff with every wire load doubled (folders `sim-zq-ff2w-before` and `-after`, run last): before
  with `meas/zq_char.py` and `bench/zq.py` of commit eb4553d in the tree of commit 866e384 (every
  other file the bench reads is that of commit eb4553d but for a comment in zq_comparator.sp),
  after at commit 866e384.
- Row zq_overstress printed "not measured" in every before- and after-run (its measure is not
  built; it is on the open list); every other zq row was met in each of them.
- Two runs at a time, on a machine shared with other work (the CPU seconds move with its load;
  the device-iterations do not).
- The term bench at tt, after only: `signoff sim signoff/dataslice.toml term --corner tt -j 1
  --out build/sim-zq-term-tt-after` at commit 14f6f7d (its decks are those of commit 9f6fcc9, a
  comment apart). Its ZQ calibration at both of its wire loads: codes 33, 33, 33 (as the zq bench's
  before- and after-runs at tt); six search edges each; offsets -0.00737 and -0.00710 mV;
  hysteresis -0.00232 mV; zq_vref within 0.46 uV of its settled level at the bracket edges; the
  kick and comparator decks 8,828 and 9,250 iterations (nominal wire load), 8,844 and 9,844
  (doubled). Every term row of that run met but term_overstress, not measured (the row's measure
  is not built; it is on the open list).
- Not run: the slew, model and lane benches (they run their block runs in a pool of four
  simulations, more than the two this work ran at a time), which call the same `characterise`;
  no sign-off run.

<!-- zq-cost:begin -->
Generated by `python -m report.zq_cost` from the runs named below; rerun it to change these tables.

- tt: before `build/sim-zq-tt-before/spec/zq/tt` at commit eb4553d, after `build/sim-zq-tt-after/spec/zq/tt` at commit 9f6fcc9
- ss: before `build/sim-zq-ss-before/spec/zq/ss` at commit eb4553d, after `build/sim-zq-ss-after/spec/zq/ss` at commit 636777d
- ff: before `build/sim-zq-ff-before/spec/zq/ff` at commit eb4553d, after `build/sim-zq-ff-after2/spec/zq/ff` at commit 9f6fcc9
- ss, doubled wire: before `build/sim-zq-ss2w-before/spec/zq/ss_cwire_3e-16` at commit eb4553d, after `build/sim-zq-ss2w-after/spec/zq/ss_cwire_3e-16` at commit 636777d
- ff, doubled wire: before `build/sim-zq-ff2w-before/spec/zq/ff_cwire_3e-16` at commit eb4553d (zq_char, zq bench), after `build/sim-zq-ff2w-after/spec/zq/ff_cwire_3e-16` at commit 866e384

Each deck: devices (BSIM-CMG instances of the flattened deck) x Newton iterations (ngspice's `rusage all`, Total iterations) = device-iterations; time points; process CPU s (user + system of that ngspice, as the run states it: it moves with the machine's load).

| point | deck | devices | before: iterations | time points | M dev-it | CPU s | after: iterations | time points | M dev-it | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | zq_replica | 440 | 6,098 | 1,986 | 2.683 | 26.0 | 6,098 | 1,986 | 2.683 | 33.7 |
| tt | zq_half | 440 | 615 | 0 | 0.271 | 1.7 | 615 | 0 | 0.271 | 2.9 |
| tt | zq_kick | 222 | - | - | - | - | 8,828 | 3,816 | 1.960 | 25.6 |
| tt | zq_cmp | 222 | 85,902 | 39,440 | 19.070 | 157.7 | 9,250 | 4,078 | 2.054 | 27.0 |
| tt | zq_driver | 789 | 3,237 | 210 | 2.554 | - | 3,237 | 210 | 2.554 | - |
| ss | zq_replica | 440 | 5,856 | 1,986 | 2.577 | 24.7 | 5,856 | 1,986 | 2.577 | 34.7 |
| ss | zq_half | 440 | 461 | 0 | 0.203 | 1.9 | 461 | 0 | 0.203 | 2.6 |
| ss | zq_kick | 222 | - | - | - | - | 9,152 | 3,816 | 2.032 | 26.8 |
| ss | zq_cmp | 222 | 86,755 | 39,440 | 19.260 | 163.8 | 10,812 | 4,761 | 2.400 | 30.3 |
| ss | zq_driver | 789 | 3,226 | 210 | 2.545 | - | 3,226 | 210 | 2.545 | - |
| ff | zq_replica | 440 | 5,893 | 1,986 | 2.593 | 19.9 | 5,893 | 1,986 | 2.593 | 32.9 |
| ff | zq_half | 440 | 509 | 0 | 0.224 | 1.5 | 509 | 0 | 0.224 | 2.4 |
| ff | zq_kick | 222 | - | - | - | - | 9,078 | 3,816 | 2.015 | 25.4 |
| ff | zq_cmp | 222 | 85,635 | 39,440 | 19.011 | 146.3 | 9,640 | 4,078 | 2.140 | 28.2 |
| ff | zq_driver | 789 | 3,260 | 210 | 2.572 | - | 3,260 | 210 | 2.572 | - |
| ss, doubled wire | zq_replica | 440 | 5,858 | 1,986 | 2.578 | 25.1 | 5,858 | 1,986 | 2.578 | 35.8 |
| ss, doubled wire | zq_half | 440 | 461 | 0 | 0.203 | 1.4 | 461 | 0 | 0.203 | 2.5 |
| ss, doubled wire | zq_kick | 222 | - | - | - | - | 9,159 | 3,816 | 2.033 | 26.7 |
| ss, doubled wire | zq_cmp | 222 | 86,831 | 39,440 | 19.276 | 174.1 | 10,807 | 4,761 | 2.399 | 31.0 |
| ss, doubled wire | zq_driver | 789 | 3,226 | 210 | 2.545 | - | 3,226 | 210 | 2.545 | - |
| ff, doubled wire | zq_replica | 440 | 6,005 | 1,986 | 2.642 | 32.6 | 6,005 | 1,986 | 2.642 | 32.1 |
| ff, doubled wire | zq_half | 440 | 509 | 0 | 0.224 | 2.4 | 509 | 0 | 0.224 | 2.5 |
| ff, doubled wire | zq_kick | 222 | - | - | - | - | 9,097 | 3,816 | 2.020 | 27.8 |
| ff, doubled wire | zq_cmp | 222 | 85,862 | 39,440 | 19.061 | 245.7 | 9,725 | 4,078 | 2.159 | 26.2 |
| ff, doubled wire | zq_driver | 789 | 3,260 | 210 | 2.572 | - | 3,260 | 210 | 2.572 | - |

The ZQ characterisation's set (replica, half, kick, comparator decks; the zq bench's driver deck is not in it):

| point | before, M dev-it | after, M dev-it | change | aim (at least 60 % fewer) | comparator deck alone: before | after | change | zq bench point's CPU s: before | after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 22.024 | 6.967 | -68.4 % | met | 19.070 | 2.054 | -89.2 % | 205.6 | 121.5 |
| ss | 22.039 | 7.211 | -67.3 % | met | 19.260 | 2.400 | -87.5 % | 210.4 | 127.8 |
| ff | 21.828 | 6.972 | -68.1 % | met | 19.011 | 2.140 | -88.7 % | 194.7 | 122.2 |
| ss, doubled wire | 22.057 | 7.213 | -67.3 % | met | 19.276 | 2.399 | -87.6 % | 222.0 | 129.7 |
| ff, doubled wire | 21.928 | 7.045 | -67.9 % | met | 19.061 | 2.159 | -88.7 % | 314.6 | 115.8 |

The zq bench's figures (schematic; the codes from the ZQ state machine on the model, the impedances from the driver deck at those codes):

| point | figure | before | after | judged | verdict |
|---|---|---|---|---|---|
| tt | pu_code | 33 | 33 | equal | yes |
| tt | pd_code | 33 | 33 | equal | yes |
| tt | tpu_code | 33 | 33 | equal | yes |
| tt | drive_pu_ohm | 40.0942 | 40.0942 | within 1 % | yes |
| tt | drive_pd_ohm | 39.9359 | 39.9359 | within 1 % | yes |
| tt | term_ohm | 40.0942 | 40.0942 | within 1 % | yes |
| tt | cmp_offset_mv | -0.0562119 | -0.0073666 | within the before-run's resolution (0.2 mV) | yes |
| tt | cmp_hysteresis_mv | -0.00307212 | -0.00232417 | within the before-run's resolution (0.2 mV) | yes |
| tt | cmp_resolution_mv | 0.200029 | 0.10422 | no coarser | yes |
| ss | pu_code | 42 | 42 | equal | yes |
| ss | pd_code | 41 | 41 | equal | yes |
| ss | tpu_code | 42 | 42 | equal | yes |
| ss | drive_pu_ohm | 40.4077 | 40.4077 | within 1 % | yes |
| ss | drive_pd_ohm | 40.0559 | 40.0559 | within 1 % | yes |
| ss | term_ohm | 40.4076 | 40.4076 | within 1 % | yes |
| ss | cmp_offset_mv | -0.0103202 | -0.0129082 | within the before-run's resolution (0.2 mV) | yes |
| ss | cmp_hysteresis_mv | -0.00400919 | 0.0937206 | within the before-run's resolution (0.2 mV) | yes |
| ss | cmp_resolution_mv | 0.200027 | 0.109479 | no coarser | yes |
| ff | pu_code | 26 | 26 | equal | yes |
| ff | pd_code | 26 | 26 | equal | yes |
| ff | tpu_code | 26 | 26 | equal | yes |
| ff | drive_pu_ohm | 39.9024 | 39.9024 | within 1 % | yes |
| ff | drive_pd_ohm | 40.4169 | 40.4169 | within 1 % | yes |
| ff | term_ohm | 39.9024 | 39.9024 | within 1 % | yes |
| ff | cmp_offset_mv | -0.236538 | -0.186735 | within the before-run's resolution (0.2 mV) | yes |
| ff | cmp_hysteresis_mv | -0.00212693 | -3.4333e-05 | within the before-run's resolution (0.2 mV) | yes |
| ff | cmp_resolution_mv | 0.200018 | 0.0999857 | no coarser | yes |
| ss, doubled wire | pu_code | 42 | 42 | equal | yes |
| ss, doubled wire | pd_code | 41 | 41 | equal | yes |
| ss, doubled wire | tpu_code | 42 | 42 | equal | yes |
| ss, doubled wire | drive_pu_ohm | 40.4077 | 40.4077 | within 1 % | yes |
| ss, doubled wire | drive_pd_ohm | 40.0559 | 40.0559 | within 1 % | yes |
| ss, doubled wire | term_ohm | 40.4076 | 40.4076 | within 1 % | yes |
| ss, doubled wire | cmp_offset_mv | -0.0103915 | -0.012966 | within the before-run's resolution (0.2 mV) | yes |
| ss, doubled wire | cmp_hysteresis_mv | -0.00402747 | 0.0937244 | within the before-run's resolution (0.2 mV) | yes |
| ss, doubled wire | cmp_resolution_mv | 0.200027 | 0.109485 | no coarser | yes |
| ff, doubled wire | pu_code | 26 | 26 | equal | yes |
| ff, doubled wire | pd_code | 26 | 26 | equal | yes |
| ff, doubled wire | tpu_code | 26 | 26 | equal | yes |
| ff, doubled wire | drive_pu_ohm | 39.9024 | 39.9024 | within 1 % | yes |
| ff, doubled wire | drive_pd_ohm | 40.4169 | 40.4169 | within 1 % | yes |
| ff, doubled wire | term_ohm | 39.9024 | 39.9024 | within 1 % | yes |
| ff, doubled wire | cmp_offset_mv | -0.235818 | -0.185984 | within the before-run's resolution (0.2 mV) | yes |
| ff, doubled wire | cmp_hysteresis_mv | -0.00215325 | -3.04804e-05 | within the before-run's resolution (0.2 mV) | yes |
| ff, doubled wire | cmp_resolution_mv | 0.200017 | 0.0999858 | no coarser | yes |

Verdict: every figure within its rule and the aim met at every point.
<!-- zq-cost:end -->

## The figures

The codes and impedances are equal at every point. The offsets moved by 0.049 mV (tt), 0.003 mV
(ss) and 0.050 mV (ff): within the ramp's 0.2 mV resolution and within the search's 0.1 mV, the
ramp's brackets holding the search's (at tt the ramp put the up trip between -0.158 and +0.042 mV,
the search between -0.061 and +0.044 mV). The hysteresis at ss reads 0.094 mV: VDDQ/2 itself
decides 0 after a 0 and 1 after a 1 there, so each trip lies within one grid step of it on its own
side; the ramp's grid at ss straddled VDDQ/2 at -0.11 and +0.09 mV and read -0.004 mV.

## Trials: the largest step (not kept at 4 ps)

The kick and comparator decks as commit 9f6fcc9 writes them (`meas.zq_char.kick_deck` and
`comparator_deck`), on the before-runs' header and cells, run by `ngspice -b` outside signoff
(with `SPICE_USERINIT_DIR` on the run's `spice/` folder) with only `TMAX_CMP` changed; the trial
script is not kept in the project. Iterations of the kick and comparator decks, against 3 ps in
the after-runs above:

| largest step | point | kick deck iterations | comparator deck iterations | search (edges) | offset (mV) | verdict |
|---|---|---|---|---|---|---|
| 3 ps (kept) | tt | 8,828 | 9,250 | 6 | -0.00737 | |
| 4 ps | tt | 6,871 | 7,245 | 6, the same inputs and decisions | -0.00744 | equal |
| 4 ps | ss | 7,187 | 8,349 | 7, the same | -0.01300 (3 ps: -0.01291) | equal |
| 4 ps | ss, doubled wire | 7,199 | 8,529 | 7, the same | -0.01302 (3 ps: -0.01297) | equal |
| 4 ps | ff | 7,183 | 10,207 | 8: VDDQ/2 decides 0 after a 0 (1 at 3 ps) | +0.11337 (3 ps: -0.18674) | **no**: the trip 0.30 mV higher |
| 2 ps | tt | 12,682 | 13,865 | 6, the same as 3 ps | -0.00735 | equal |
| 2 ps | ff | 12,957 | 13,901 | 6, the same as 3 ps | -0.18676 | equal |

At 4 ps the kick deck's settled level stays within 0.1 uV of 3 ps at every point, but at ff the
comparator's own decision moves: the StrongARM's regeneration from a fraction of a millivolt is
not resolved at that step. 2 ps and 3 ps agree at tt and ff, so the decks keep 3 ps; 4 ps would
have cut the kick and comparator decks by about 22 %.

## Not done

- The 4 ps step was tried at tt, ss, ff and ss with doubled wire loads (above), not at tt or ff with
  doubled wire loads; it is not kept.
- The kick deck costs as much as the comparator deck (six edges from the operating point). Fitting
  on edges 2 to 4 instead of 3 to 5 (five edges) put the settled level 2.0 uV off at ss against
  0.03 uV (the ramp deck's vref at ss, fitted on its edges), too near the 5 uV bound: not built.
- The replica deck (2.6 M device-iterations a set, now a third of the set) and the half deck are
  as before.
