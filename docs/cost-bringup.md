# The bring-up's cost: what was tried, kept and not kept

Every lane point and every model point of the sign-off run first brings the slice up on the model
(`bench/bringup.py`): the ZQ decks (`meas/zq_char.py`), then the block runs (`meas/characterise.py`).
It runs nine times in a whole sign-off run (the model bench at tt, ss and ff, the lane bench at those
corners with both wire loads). The delay bench (`bench/delay.sp`, all 64 codes, both outputs, one
transient) runs at six points. This page records the cuts measured on them, each against the tree
of commit d0426e3 ("before"), and which were kept (commit 8b6a827's bench files, "after").

## Runs

Before: a worktree of commit d0426e3; after: this tree at commit 8b6a827 (the bench and measurement
files of those runs; later commits change comments and documents only). At most two ngspice
processes of this work at a time, one thread each, on a machine shared with other work.

- model bench, each corner C of tt, ss, ff: `signoff sim signoff/dataslice.toml model --corner C -j 1`
  on each tree (before, after); at tt once more before, and once more back to back on both trees,
  before then after.
- delay bench, both wire loads at each corner: `signoff sim signoff/dataslice.toml delay --corner C
  -j 1` on each tree; at tt the two decks of those runs once more back to back under the `time`
  command.
- single decks of the runs above with one change each (the trials below), run by hand with
  `ngspice -b` and `SPICE_USERINIT_DIR` on the run's `spice/` folder (not kept in the project); the
  model's eyes of a trial are the model bench's `LaneModel` on the run's `model_params.json` with the
  trial's block refitted as `meas/characterise.py` fits it, at the run's trained codes.

CPU time is that of the ngspice process (user plus system, from `getrusage` of the child; the
before-runs' ZQ figures are ngspice's own analysis time, which reads its clock and runs high under
load). The same deck's CPU moved by up to a factor of 2 between runs at different hours on this
machine (the read run: 72.5 s in `bringup_base2_model_tt` at 11:50, 160.4 s in
`bringup_pair_base_model_tt` at 12:50, the same 62,550 iterations), so the iteration and time-point
counts, which do not move, are the firmer measure, and only CPU figures of runs made back to back
compare closely.

## Cost, block by block

At tt, back to back (`bringup_pair_*_model_tt`); iterations and time points from each run's log
(the DC sweeps print none):

| block run | CPU s before | CPU s after | iterations before | after | time points before | after |
|---|---|---|---|---|---|---|
| zq_replica | 6.7 | 7.1 | 8744 | 8744 | 3586 | 3586 |
| zq_comparator | 77.3 | 51.2 | 183530 | 123917 | 87032 | 58696 |
| vref | 27.8 | 18.1 | - | - | - | - |
| preamp | 3.9 | 4.3 | - | - | - | - |
| slicer | 15.3 | 15.2 | 46359 | 46359 | 17995 | 17995 |
| strobe | 148.1 | 118.0 | 115707 | 101927 | 35496 | 31304 |
| write | 127.1 | 81.0 | 61777 | 43655 | 22085 | 14997 |
| read | 160.4 | 131.1 | 62550 | 62550 | 26088 | 26088 |
| bring-up | 566.7 | 426.1 | | | | |
| model bench point | 595.2 | 456.1 | | | | |

The same runs at each corner (not back to back: the before-runs at 11:00 to 11:40, the after-runs at
12:05 to 12:25):

| corner | bring-up CPU s before | after | model point before | after |
|---|---|---|---|---|
| tt | 608.0 | 284.3 | 639.0 | 305.9 |
| ss | 516.2 | 279.7 | 539.5 | 300.8 |
| ff | 462.3 | 326.1 | 452.7 | 349.1 |

By the counts, the cuts take 25 % of the bring-up at tt: about 33 % of the comparator's iterations,
12 % of the strobe run's, 29 % of the write run's, and about a third of the Vref sweep's CPU; the read,
slicer, preamp and replica runs are as before.

Delay bench, at tt with 0.15 fF wire loads, back to back: 337.4 CPU s before, 115.6 s after. At
every point (ngspice's analysis time in the runs above, not back to back), before and after: tt
253.7 and 119.2 s, tt with doubled wire loads 243.9 and 117.0, ss 214.8 and 115.2, ss doubled 231.3
and 127.7, ff 273.8 and 121.8, ff doubled 214.2 and 134.4.

## Accuracy: before against after

Model bench (the after-runs against the before-runs at each corner):

| corner | trained codes pu, pd, tpu, vref, delay, align (before = after) | read eye height, width | write eye height, width | ZQ trip up / down (mV) before | after |
|---|---|---|---|---|---|
| tt | 33, 34, 33, 24, 16, 13 | +0.000 %, +0.000 % | -0.140 %, +0.258 % | -0.6574 / -0.8546 | -0.6574 / -0.8545 |
| ss | 43, 42, 43, 24, 45, 12 | +0.000 %, +0.000 % | -0.129 %, +0.226 % | -0.2686 / -0.4648 | -0.2686 / -0.2648 |
| ff | 26, 27, 26, 23, 20, 13 | +0.000 %, +0.000 % | -0.128 %, +0.283 % | -1.6344 / -1.6325 | -1.6344 / -1.6325 |

The ZQ state machine's codes are equal at every corner; the map margins (Vref 20 / 18 / 18 codes,
delay 17 / 15 / 21 codes at tt / ss / ff) are equal. The only moves are the write eye (the write
run's largest step, below) and the down trip at ss (one 0.2 mV step: the ZQ offset -0.367 mV before,
-0.267 mV after; the codes' smallest margin at ss is 1.2 mV). With every wire load doubled the ZQ
decks of both trees gave the same trip points and codes at tt, ss and ff (33/34, 43/42, 26/27;
the ZQ decks of the model bench's runs above, rerun by hand with every `{cwire}` doubled).

Delay bench: step, range and monotonicity equal at all six points (tt 4.82 / 155.218 ps, tt doubled
wire 4.76 / 158.583, ss 5.98 / 188.613, ss doubled 5.51 / 193.009, ff 4.43 / 136.965, ff doubled
4.44 / 139.356, monotonic 1 everywhere); every code's out and outb delay within 0.011 ps, the skew
within 0.02 ps and out's duty within 0.004 %.

## Kept

The strobe run's shorter windows (codes 0..31 held for three strobe edges, 375 ps, in these trials:
31,304 time points for 35,496, delays within 0.0007 ps) were measured on the strobe run as it was then,
from an ideal-edged bench clock at the strobe pin; the strobe run now drives strobe_delay from the
DRAM's strobe driver through its own line, and the shorter windows were not carried over to it (not
measured there), so that run keeps one code every 500 ps.

| change | where | effect on the cost | effect on the figures |
|---|---|---|---|
| ZQ comparator ramp: 0.2 mV a clock cycle from -4 mV up to +1 mV, 1 mV a cycle above; down: 1 mV a cycle to +1 mV, 0.2 mV to -3 mV, 1 mV below; the fine inputs at the clock edges are the uniform ramp's; the resolution is the ramp's step at the trip | meas/zq_char.py | 57 clock edges for 85; 58,696 time points for 87,032 | the same trip points at tt and ff, the down trip at ss one 0.2 mV step higher (above) |
| Vref sweep with `.options noopiter itl2=10`: every code's point needs gmin stepping, and the direct attempt before it now takes 10 iterations, not 50 | meas/characterise.py | 13.6 s for 19.7 s (a rerun of the same deck, tt) | levels within 0.02 uV (itl2=5 took 49.8 s: more points went to source stepping) |
| `save` of the written vectors only, in every block run | meas/characterise.py | a few % of each transient | outputs the same |
| write run at a largest step of 1.5 ps (output still on the 1 ps grid) | meas/characterise.py | 43,655 iterations for 61,777 | write eye -0.13 to -0.14 % in height and +0.23 to +0.28 % in width at tt, ss, ff and ff with doubled wire loads; the fitted responses within 1.4 mV |
| delay bench: the demux's clock input (its first inverter, 2/2 fins) stands for the demux as the load of out, as in the strobe block run; a test holds it to rx_demux's own clock input | bench/delay.sp | about half the bench's CPU (187 devices for 365) | above: figures equal, delays within 0.011 ps |
| the ZQ decks' CPU in the bring-up's report is the process's CPU time, as for the block runs (the zq bench's figure stays ngspice's analysis time) | meas/zq_char.py, bench/bringup.py | - | - |

## Tried, not kept

| change | effect | why not kept |
|---|---|---|
| shorter write and read fitting patterns | refits of the before-runs' records cut after N bits (a record's first N bits are those of a shorter pattern): N = 147, 143 (the ones tail 12 and 8 bits): read eye -0.33 to -0.44 % in height at tt, ss, ff, the read responses 1.5 to 1.7 mV apart; N = 135, 127 (PRBS7 cut): read eye -0.47 to -0.89 %; N = 110, 95: read eye -0.49 to -1.14 %, write eye up to +0.67 %, responses 2 to 7 mV apart | the fitted responses are not the same: the path is not linear, and the fit weighs every bit and the tail's settling; the read eye moves by a third of the 1 % bound for 4 bits less |
| strobe run at a largest step of 1.5 ps | delays 0.20 ps (out) and 0.17 ps (outb) later on average, 0.53 ps at most (tt) | delays must hold within 0.05 ps |
| strobe run with `reltol=2e-3` | delays within 0.002 ps, but 112,854 iterations for 115,707 | no saving |
| read run at a largest step of 1.5 ps | read eye within +0.06 % at tt, ss, ff; the slicers' kickback records 3.3 to 5.3 mV apart (peaks 72 to 104 mV); 3 or 4 of the model's 4,096 error-map cells changed | the kickback is not the same, and the map's edge moved (training reads that map); a 2 ps step aborted at ff in an earlier trial, in the kickback part |
| ZQ comparator at a largest step of 5 or 10 ps (trapezoidal or gear, `trtol=1`, `xmu=0.4`) | "timestep too small" within the first 1 to 3 clock edges at tt | aborts |
| ZQ comparator ramp coarse outside -3..+1 mV in both directions | 53 clock edges; at tt the same trip points, but the up trip taken 8 ns earlier while zq_vref still settles (Vref about 90 uV from its state at the uniform ramp's up trip, read from the before-run's record); not run at ss and ff | a trip taken at another Vref: at tt the pull-down code's node lies 66 uV from the trip point, so an offset 0.1 mV off would change that code |
| delay bench with codes 0..31 in 375 ps windows and a code lead of 62.5 ps | out's delay up to 0.22 ps short at codes 16, 32 and 48 | the code lead: with the bench's 75 ps the bound of a 375 ps window is 175 ps, 11 ps above code 31 at ss with doubled wire loads (163.7 ps); the bench keeps 500 ps and 75 ps |
| code windows of 250 ps (two edges) | not run: a code's rise and fall are 125 ps apart and each must leave the line (up to 270 ps at ss) before the next code changes, 62.5 ps ahead of the next window | cannot hold both edges |

Earlier trials on a working branch (not merged, from the first version of this page, runs of
commit b4a438f side by side on a loaded machine): the comparator ramp coarse outside -3..+1 mV
(about 35 s; the ss offset moved 0.10 mV, as above), the Vref sweep's options (about 19 s), `save`
in every run (about 5 % of each transient), KLU in the read run (no saving), a 2 ps step in the read
run (aborted at ff, "timestep too small" at 21.3 ns), a 2 ps step in the write run (write eye width
+0.64 % at ff), a 4 ps step in the comparator run (aborted at tt and ff).

## Not met

The bring-up's target, about 4 CPU minutes a point at tt with the same accuracy, is not met: the cuts
that hold take a quarter of it (426 s of 567 s at tt back to back; 284 s in the after-run at tt).
The strobe, write and read runs are three quarters of what is left, and each is bound by its 1 ps step (the
write's 1.5 ps) and its record: 64 codes of at least three strobe edges each, and the 151-bit fitting
patterns, which any cut above moves. The model bench's target, about 5 CPU minutes at tt, is about met
in one after-run at tt (305.9 s) and missed in the back-to-back one (456.1 s). The delay bench's target,
about 3 CPU minutes a point, is met at every point.
