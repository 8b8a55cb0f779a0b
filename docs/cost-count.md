# The run's cost by count: device-iterations

A CPU second does not compare two runs closely: machines of this kind differ by up to 1.7 times in
CPU a device evaluation, a run's CPU grows with the load beside it, and ngspice's own `Total
analysis time` is a wall clock (ngspice links libgomp and reads `omp_get_wtime`), not the
process's CPU. The project therefore counts what the simulator does, which no machine can move:

    device-iterations of an ngspice run = its Newton iterations x its deck's transistor count

Each Newton iteration evaluates every device of the circuit once, and device evaluation is most of
the time of every deck here (Known here: sign-off, ngspice, ASAP7 and the flow, section Budget and
cost). Two runs of the same deck give the same count on any machine under any load (the zq bench
at tt below: 24,577,957 in three runs whose CPU went from 193.7 to 234.8 s).

## How each figure is taken

| figure | where from | code |
|---|---|---|
| Newton iterations of a run | the run's log: `Total iterations = N`, printed by `rusage all` (or `rusage totiter`). ngspice counts every analysis of a circuit since it was loaded (an op, a dc sweep, each transient, each `resume` and a second `run` add to the same count: an RC deck's `.tran` run twice by `run` printed 4,035 then 8,070, ngspice-45 here), so a circuit's figure is its last line; a `reset` starts a new circuit at 0 after its own `Circuit:` line, so the run's figure is the sum over circuits of each one's last line | `meas.ngspice.newton_iterations` |
| transistor count of a deck | the deck that ngspice ran, with every file it includes (`.include`, resolved as ngspice does: absolute; the run's folder; the including file's folder; the project's root), expanded by the overstress measure's reader: the top level's N elements (OSDI instances of nmos_lvt, pmos_lvt) plus every N element under each top-level instance; a cell defined and not instantiated counts nothing | `meas.devcount.count_deck` |
| a run's process CPU | user + system CPU of that ngspice process alone, from `os.wait4` when it is reaped (it holds while other threads run their own simulations: meas.pool) | `meas.ngspice.run_costed` |
| a bench process's totals | every ngspice run the process reaped, added under a lock (runs, failed runs, iterations, device-iterations, ngspice CPU) | `meas.ngspice.totals` |
| `detail: cpu_s_point` | the command's own CPU and every child's it reaped (`getrusage` SELF + CHILDREN) | `meas.ngspice.cpu_seconds` |
| `detail: dev_iter_point` | the totals' device-iterations; `0 (this command ran no ngspice)` for a bench without ngspice (logic, flow) | `meas.ngspice.point_cost_lines` |
| `detail: ngspice_cpu_s_point` | the totals' ngspice CPU | the same |
| `detail: outside_cpu_s_point` | `cpu_s_point` less `ngspice_cpu_s_point`: the bench's own Python and any other tool (Icarus, Verilator, the flow) | the same |
| `detail: wall_s_point` | wall seconds since the command's process started (`/proc/self/stat` against `/proc/uptime`) | `meas.ngspice.wall_seconds` |
| the lane's `cpu_s_per_bit` | the lane transient's ngspice process's own CPU (`os.wait4`) over its 254 bits | `bench/lane.py`, `measure(..., transient_cpu_s=)` |
| the zq, term and offset benches' `cpu_s` | the CPU of the bench's ngspice processes (the totals), no longer the sum of ngspice's analysis times | bench/zq.py, term.py, offset.py |
| a deck point (delay, channel) | its run.log's iterations times run.sp's transistor count (run.sp is the deck signoff ran, with the netlist it gave, cells.spice, beside it); its wall is ngspice's `Total elapsed time`; its CPU is not stated (ngspice prints none and signoff records none for a point) | `report.perf.deck_point` |

Every run through `meas.ngspice.run` / `run_timed` / `run_costed` fails (SimulationError) when its
log has no iteration line, a garbled one, a count that falls within one circuit, or an analysis
after a circuit's last iteration line (its count would be short), and when its deck's devices
cannot be counted (a missing include, a `.lib`, an undefined cell, another kind of transistor). A
failed run still adds its process CPU to the totals, as a failed run without iterations. Each deck
writer that a search for `.control` finds in bench/, meas/ and meas/blocks/ was read: each prints
`rusage all` after its last analysis but the lane's Vref operating-point deck, which now does (the
runs below exercised the zq, term and delay decks; the others were read, not run); the decks of bench/blocks/ (run by `make blocks` and by
bench/block_codes.py) print `rusage all` at the end and `rusage totiter` before each `reset`
(vref_dac.sp); bench/channel.sp prints `rusage all` for `rusage`.

Held by tests:
- tests/test_devcount.py: the count of tests/cases/rusage/devcount.sp (three levels of cells, a
  cell without devices, an unused cell, an include by relative path, continuation lines, devices
  at the top level) is 19, as ngspice's own expansion of it (`listing e`, in devcount.log) lists;
  the inverter chain of the rusage decks is 10 (not 5 or 20); errors for each input that cannot be
  read.
- tests/test_ngspice.py: real ngspice logs (tests/cases/rusage/*.log, made by
  tests/cases/make_rusage_logs.sh): four analyses in one control block give 2,845 iterations
  (the last line, not the sum of the four lines); the same with a `reset` after the first gives
  263 + 2,582 = 2,845; an analysis left after the last `rusage all`, and a `reset` without one
  before it, fail; a missing, garbled or falling line fails; three runs in threads add up in the
  totals; the printed lines' known answers (outside = 42.5 - 30.0 = 12.5).
- tests/test_perf.py: a fake run folder (tests/cases/perf_run) with known totals (a factor of 2,
  a swapped column or a dropped point changes them), either order; each of the five lines
  missing, a garbled one, an outside figure that is not the difference, the process's and
  ngspice's CPU swapped, a deck point without its iterations, its deck or its cells: each fails.

Outside signoff, the device count was also held to ngspice's own listing (`listing e` of each deck
with SPICE_USERINIT_DIR set to a run's spice/ folder) on seven decks of the runs below: the zq
bench's four decks (440, 440, 222 and 789 devices), the delay deck at both wire loads (233, 233)
and the term bench's turnaround deck (263): the same count each time. The lane's deck was not,
since no lane point was run here.

## report.perf

`python -m report.perf RUN_FOLDER [COMMIT]` writes README.md's Performance section between its
markers from a whole sign-off run's folder (every [[fault]] of the configuration must have its
points). It gives a row a point (device-iterations, process CPU, CPU outside ngspice, wall), the
totals of each bench, of the spec group, of each fault's rerun, of the faults and of the whole run,
and the lane's CPU seconds a bit. `--stdout` prints the section and leaves README.md alone,
`--pending-line` prints the line for the open list's cost row, `--spec-only` reads a tree of
`signoff sim` points with no fault reruns. Deck points state no CPU: the CPU totals say how many
points they leave out.

## Runs

All on this machine beside other simulations (a load average of 12.8 on 8 cores when the zq run of
commit d479fa7 ended), each `signoff sim ... -j 1`, at most two of them at once, schematic
figures.

| run | command | commit | what it gave |
|---|---|---|---|
| zq before | `signoff sim signoff/dataslice.toml zq --corner tt -j 1 --out build/sim-count-zq-before` | eb4553d | cpu_s_point 193.7 s; the bench's cpu_s 216.4 (the sum of ngspice's analysis times, a clock); 3 min 39.5 s of wall for signoff sim; 24,577,957 device-iterations counted afterwards from its logs and decks by meas.ngspice.newton_iterations and meas.devcount |
| zq, new lines | the same with `--out build/sim-count-zq` | 36ae362 | the lines below; cpu_s 238.2 (still the analysis times at this commit) |
| zq, final | the same with `--out build/sim-count-zq2` | d479fa7 | the lines below; cpu_s 218.8 = ngspice_cpu_s_point |
| delay | `signoff sim signoff/dataslice.toml delay --corner tt -j 1 --out build/sim-count-delay-before` | eb4553d (the deck bench/delay.sp printed `rusage all` already and is unchanged here) | tt: 141,347 iterations x 233 devices = 32,933,851 device-iterations, 306.3 s of ngspice's elapsed time; tt with doubled wire loads: 140,386 x 233 = 32,709,938, 254.9 s; signoff sim over both points 8 min 41 s user + 1.1 s system |
| channel | `signoff sim signoff/dataslice.toml channel --corner tt -j 1 --out build/sim-count-channel` | 19baebe | 3 iterations x 0 devices = 0 device-iterations (the channel model has no transistor), 0.41 s |
| term | `signoff sim signoff/dataslice.toml term --corner tt -j 1 --out build/sim-count-term` | 19baebe | tt: dev_iter_point 30,098,590 (the ZQ calibration's three decks, 22,023,964 as in the zq bench, and term_turn.sp, 30,702 iterations x 263 devices = 8,074,626), cpu_s_point 390.8, ngspice_cpu_s_point 387.4 (= the bench's cpu_s), outside 3.4, wall 396.6; tt with doubled wire loads: 30,134,229, 354.0, 350.3, 3.7, 462.5 |
| logic | `signoff sim signoff/dataslice.toml logic --corner tt -j 1 --out build/sim-count-logic` | d479fa7 | `detail: dev_iter_point 0 (this command ran no ngspice)`, cpu_s_point 503.6 = outside_cpu_s_point (Icarus, Verilator and the cocotb Python), wall 691.3 |

The zq point's lines, commit 36ae362 (build/sim-count-zq/spec/zq/tt/command.log):

    detail: cpu_s_point 234.8 (this command and every simulation it ran)
    detail: dev_iter_point 24577957 (4 ngspice runs, 95852 Newton iterations, each run's times its deck's transistor count)
    detail: ngspice_cpu_s_point 232.1 (the 4 ngspice processes' own CPU, os.wait4)
    detail: outside_cpu_s_point 2.7 (cpu_s_point less ngspice's: this command's own Python and any other tool it ran)
    detail: wall_s_point 241.4 (since this command's process started)

and commit d479fa7 (build/sim-count-zq2/spec/zq/tt/command.log): cpu_s_point 221.2, dev_iter_point
24577957, ngspice_cpu_s_point 218.8, outside_cpu_s_point 2.4, wall_s_point 282.7 (a load of about
13 on 8 cores). The count by deck (the same in all three runs):

| deck | iterations | devices | device-iterations | ngspice analysis time (s, a clock) | process CPU (s, os.wait4) |
|---|---|---|---|---|---|
| zq_half (operating point) | 615 | 440 | 270,600 | 2.80 | 2.71 |
| zq_replica | 6,098 | 440 | 2,683,120 | 29.83 | 28.01 |
| zq_cmp (57-edge ramp) | 85,902 | 222 | 19,070,244 | 176.83 | 172.68 |
| zq_driver | 3,237 | 789 | 2,553,993 | 28.75 | - |

(the run of commit 36ae362; the process CPU by deck is zq_char.json's `cpu_process_s`, which
holds the three characterisation decks only.)

`report.perf` on a folder tree of these point folders (build/perf-tree/spec/BENCH/POINT, each a
link to the point folder of the run above; the zq point of commit d479fa7): `.venv/bin/python -m
report.perf build/perf-tree "eb4553d (delay), d479fa7 (zq, logic), 19baebe (channel, term)"
--stdout --spec-only --pending-line` at commit 04dbdf0 printed (its whole output):

    The run perf-tree at commit eb4553d (delay), d479fa7 (zq, logic), 19baebe (channel, term): 0.150 G device-iterations over 7 points (no fault reruns in the folder), 24.5 process CPU minutes, 8.6 of them outside ngspice; the CPU leaves out 3 deck points, whose ngspice states none (README, Performance; report.perf).
    Generated by `python -m report.perf` from the run folder perf-tree (`signoff run signoff/dataslice.toml` or points of `signoff sim`) at commit eb4553d (delay), d479fa7 (zq, logic), 19baebe (channel, term); each figure as the point's own output states it (docs/cost-count.md). Do not edit: rerun the generator.

    | part | bench | point | device-iterations (M) | process CPU (s) | CPU outside ngspice (s) | wall (s) |
    |---|---|---|---|---|---|---|
    | spec | channel | tt | 0.00 | not stated | not stated | 0.4 |
    | spec | delay | tt | 32.93 | not stated | not stated | 306.3 |
    | spec | delay | tt_cwire_3e-16 | 32.71 | not stated | not stated | 254.9 |
    | spec | logic | tt | 0.00 | 503.6 | 503.6 | 691.3 |
    | spec | term | tt | 30.10 | 390.8 | 3.4 | 396.6 |
    | spec | term | tt_cwire_3e-16 | 30.13 | 354.0 | 3.7 | 462.5 |
    | spec | zq | tt | 24.58 | 221.2 | 2.4 | 282.7 |

    | totals | points | device-iterations (M) | process CPU (min) | CPU outside ngspice (min) | wall, summed over points (min) |
    |---|---|---|---|---|---|
    | spec: channel | 1 | 0.00 | not stated | not stated | 0.0 |
    | spec: delay | 2 | 65.64 | not stated | not stated | 9.4 |
    | spec: logic | 1 | 0.00 | 8.4 | 8.4 | 11.5 |
    | spec: term | 2 | 60.23 | 12.4 | 0.1 | 14.3 |
    | spec: zq | 1 | 24.58 | 3.7 | 0.0 | 4.7 |
    | **spec group** | 7 | 150.45 | 24.5 (leaves out 3 deck points, not stated) | 8.6 | 39.9 |
    | **whole run** | 7 | 150.45 | 24.5 (leaves out 3 deck points, not stated) | 8.6 | 39.9 |

    Device-iterations: each ngspice run's Newton iterations (`rusage all`) times its deck's transistor count, summed; they do not move with the machine or its load. Process CPU: the command and every child it ran (user + system); a deck point's ngspice states none. Wall: a command's own process; a deck point's ngspice `Total elapsed time`; points of a run overlap, so their sum is not the run's wall time.

The README's Performance section and the open list's cost row were not regenerated: they stand
for a whole sign-off run, and none was made with this work.

## The whole run against the run of commit 84b14c7

The clean-clone sign-off run of commit 5fcfdd0 (`bash .ci/run`, CI=true, empty HOME, 8 cores,
nothing else running) is the first whole run with the count. It ended SIGNOFF FAIL (exit 2) on the
offset bench alone, which stopped at its first deck at every corner (docs/failures.md, the first
whole run with the count), so its offset points hold no figures; every other item failed only
under the open list, the faults passed 4 of 4, and every lane figure was as in the run of commit
e07a62d to the last digit printed (the trained codes the same). Its spec group took 3,915 s and
its faults 868 s (3,717 s and 1,198 s in the run of commit 84b14c7).

`report.perf` over that run's spec points without the offset bench (`python -m report.perf
build/perf-5fcfdd0 5fcfdd0 --stdout --spec-only`, a tree of links to the run's spec points), and
the fault points' own lines (schematic, transistors, M device-iterations):

| part | 84b14c7 | 5fcfdd0 | how |
|---|---|---|---|
| spec group, offset left out | about 2,147 less 208 = 1,939 (Known here, its kinds) | 1,650.7 | ZQ sets (kick deck and search), delay deck at 1.5 ps, the write run's lead |
| of it: lane points (bring-up and transient) | - | 772.4 | |
| of it: slew points | - | 429.4 | |
| of it: model points | - | 177.1 | |
| of it: delay, term, zq | 197, -, - | 151.7, 91.3, 28.8 | |
| offset | 208 | stopped in the run; 207.9 at tt, ss and ff together in `signoff sim signoff/dataslice.toml offset --corner C -j 1` at commit 86ebe91 (69.91, 69.88, 68.12) | its decks unchanged |
| faults | about 380 | 204.3 (preamp slip 176.6, ZQ slip 27.8, flow and logic slips 0) | the model and zq points' ZQ sets |
| whole run | 2,527 | 2,062.9 with the offset points of commit 86ebe91 | -18 % |

CPU outside ngspice: 76.8 minutes in the spec group (flow 47.7, logic 12.7, model 9.7, lane 5.7)
and 21.5 in the faults (logic slip 11.5, model points 7.8, flow slip 2.0), with the offset points' 0.2 of commit 86ebe91: 98.5 minutes, against
about 126 in the run of commit 84b14c7. The planted flow slip's rerun stopped before placement:
117.7 CPU s for 2,836.

Not tried: the lane transient's step at 3 ps (its condition, every figure within 1 % of a run at
1 ps, is already missed by today's 2 ps step, whose read eye lies 1.9 mV lower than 1 ps's: Known
here, Budget and cost), the read and read_kick block runs' length, and the strobe block runs'
length.
