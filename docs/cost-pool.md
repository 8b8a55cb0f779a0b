# Block runs side by side: the slew bench's runs and the bring-up's

The slew bench's point and the bring-up (every model and lane point) ran their ngspice runs one
after another. Most of those runs need nothing of each other, so they now run side by side in a
pool of a fixed number of worker threads (`meas/pool.py`, `WORKERS = 4`: a count, not taken from
the time, the load or the machine's core count), each ngspice run on one thread (`set
num_threads=1`) in its own run folder. Each result is taken by its run and everything that follows
a run (its fit, the figures, the printed lines, the files) is done in the one-by-one order, so the
figures and files are those of the runs one after the other. A failed run fails the point with the
run's name (`meas.pool.JobError`, the first failed run in the one-by-one order, not the first to
end).

## What runs beside what

The slew bench (`bench/slew.py`): the ZQ decks and the ZQ state machine first, one after the other
(every run after them needs the codes); then its eleven runs at once in the pool, submitted longest
first: the SSN runs at settings 3 and 0, the write block runs at settings 3, 2, 1, 0, the bursts at
those settings, the impedance deck. A burst's deck needs only the codes; the DRAM sampler that
judges it comes from the write run's fit and is applied after both have ended. The bursts, the
impedance deck and the SSN runs now run in folders of their own (`burst_sS/`, `impedance/`,
`ssn_sS/` in the point's folder; `report/slew_plot.py` reads `burst_sS/burst_sS.dat`).

The bring-up (`bench/bringup.py`, `meas/characterise.py`):

| run | waits for |
|---|---|
| ZQ decks (replica, half, comparator: one job, one after the other, `meas/zq_char.py` as it was) | nothing |
| strobe, vref, slicer, preamp | nothing (submitted beside the ZQ decks) |
| ZQ state machine (Icarus) | the ZQ decks |
| write | the ZQ codes |
| read (its fitting part, the edge fit and the preamp's filter fit) | the ZQ codes, the Vref DAC's level at code 24 (vref), the preamp's static curve (preamp) |
| read_kick | the ZQ codes, the Vref DAC's level at code 24 |
| xtalk | the write and read runs' fitted edges |
| training (Icarus), then the rest of the model or lane bench | every run above |

The read run's two parts, one after the other in `meas.blocks.read.measure` until now, are
`measure_fit` and `measure_kick`, so that they run side by side. No deck changed.

## The CPU count: threads, not processes

`meas.ngspice.cpu_seconds()` (a point's `cpu_s_point`) counts this process and every child it has
reaped (`RUSAGE_CHILDREN`). In the pool each thread starts its ngspice run and reaps it in this
process (`meas.ngspice.run_timed`, by `os.wait4`), so every run's CPU is counted; `os.wait4` also
gives that one process's own CPU, which each block run's cost now records (`run_block`'s earlier
difference of `RUSAGE_CHILDREN` before and after a run would have taken in the runs that ended
beside it). A process pool would not keep the count: its workers reap the simulators, and their
CPU reaches this process only when a worker ends and is reaped, and a fork server's workers are
not this process's children at all. `tests/test_pool.py` shows both: four CPU-bound children in
the thread pool add their whole CPU to `RUSAGE_CHILDREN`; in a process pool (fork) under a fifth
of it while the pool is alive, all of it once its workers are reaped; in a fork server's pool
under a fifth of it even after.

## Before and after at tt

Commands, from the project's root: `signoff sim signoff/dataslice.toml slew --corner tt -j 1 --out
build/sim-slew` and `signoff sim signoff/dataslice.toml model --corner tt -j 1 --out
build/sim-model`, each under GNU time (`time -v`; its elapsed time is the wall time below). Before:
main's commit 4d26dfe (a clean export of that commit), the slew and model points started
together (two simulations, one core each). After: commit e867c61 (the model point, then the slew
point) and commit 1b6e1c7 (the slew point again, after its CPU by run was taken from each ngspice
process; no other change), each run alone of this project's work (the pool's four runs). Other
work shared the machine throughout: a load average of about 6 during the before-runs, 7 to 13
during the after-runs (`uptime`), so the CPU seconds, which grow with the load (the lane's points
read 1.9 to 2.7 CPU s a bit under full load against 1.0 to 1.3 on a quiet machine), do not compare
closely, and the wall times of the after-runs are those of a pool that shared 8 cores with 6 to 9
other simulations.

| point | commit | wall time, s | cpu_s_point | bring-up's or point's runs after the ZQ codes, wall s |
|---|---|---|---|---|
| model tt, before | 4d26dfe | 884 | 874.4 | block runs 700 (ZQ deck written to xtalk's log) |
| model tt, after | e867c61 | 630 | 996.7 | block runs 457 |
| slew tt, before | 4d26dfe | 2,095 | 2,083.3 | 2,015 (ZQ state machine's result to slew.json) |
| slew tt, after | e867c61 | 1,290 | 2,268.9 | 1,199 |
| slew tt, after | 1b6e1c7 | 1,358 | 2,288.8 | 1,284 |

The slew point's CPU by run, before / after (commit 1b6e1c7, each ngspice process's own; the
before-run's figures for the bursts, the impedance deck and the SSN runs are ngspice's printed
analysis time, a clock: about the process's CPU for a run alone, but not beside the pool's other
runs, where commit e867c61 printed 226 to 290 s for bursts of about 157 CPU s): zq 73.7 / 67.8,
write_s3 183.9 / 180.3, burst_s3 136.1 / 157.0, write_s2 179.2 / 180.0, burst_s2 147.1 / 155.0,
write_s1 161.3 / 183.8, burst_s1 148.8 / 160.4, write_s0 154.0 / 186.2, burst_s0 148.4 / 158.4,
impedance 37.3 / 37.7, ssn_s3 333.1 / 413.6, ssn_s0 377.8 / 401.9.

The model point's block runs' own CPU (each ngspice process's): 690.4 s before, 822.8 after, by
run zq_replica 17.3 / 16.8, zq_half 0.7 / 0.4, zq_comparator 58.6 / 63.5, vref 34.3 / 36.9, preamp
8.3 / 6.9, slicer 19.9 / 18.8, strobe 167.4 / 230.1, write 167.0 / 189.4, read 121.7 / 162.3,
read_kick 85.1 / 86.6, xtalk 10.0 / 11.0; the rest of the point (self-test map, worst case,
training, Python) 184.0 / 173.9. The pool adds no CPU of its own: the point's CPU outside the
block runs, the self-test map's Icarus and the worst case was 63.5 s before and 65.2 after.

Figures: identical. `diff` of the figure lines of each point's `command.log` (every line that is
not a `detail:` line: 12 for the model point, 52 for the slew point) finds none that differs, and of
every `detail:` line but those that give CPU seconds, none. ngspice's own counts (time points and
Newton iterations, `rusage all` in each log) are equal run by run: the model point's 11 block runs
and the slew point's 14 (its ZQ decks, write runs, bursts, SSN runs and impedance deck). Every file
either point wrote (`cmp`, with the tree's path in the decks' `.include` lines and the point's
folder set equal) is the same but for the logs (times), the CPU and analysis-time figures in
`bringup.json`, `model.json`, `selftest_map.json`, `slew.json` and `zq/zq_char.json`, and Icarus's
build and result files (`sim.vvp`, `results.xml`); the decks, the waveform files,
`model_params.json` and the trained codes are byte for byte the same.

On a quiet machine the pool of 4 would end the slew point's eleven runs in about the longest of
its workers' shares (the SSN runs, then a write run and a burst each: about 530 s at the
before-run's CPU by run, against 2,015 one after the other), and the bring-up's block runs in about
the ZQ decks, the state machine, the write run and xtalk (about 260 s against 700): estimates from
the before-run's CPU by run, not runs.

## What else sets the sign-off run's wall time (not changed here)

- The slew bench is the last bench in `signoff/dataslice.toml` and its points were the last
  signoff started in the spec group (about 1,950 s into it, in the run of commit ab98669); listed
  earlier, they would start beside the other corner points. Not tried.
- In the faults group the planted preamp fault reruns the model bench at three corners, and signoff
  started the third only when the first two had ended; the layout fault reruns the flow (4 threads)
  in the same group.
- The flow (4 threads, no corner) starts after every corner point and runs its detailed route in
  series with the tail of the spec group.
- The slew point's ZQ decks (about 75 CPU s at tt, the comparator 59) and the bring-up's run one
  after the other before anything that needs the codes: in the bring-up the ZQ decks, the state
  machine, the write run and xtalk are now its longest chain, longer than the strobe run.
- The model bench's self-test map (Icarus, about 80 to 90 CPU s) and worst case (about 33 CPU s)
  run after the bring-up, one after the other.
- The lane bench's transient (one ngspice run a point) follows its bring-up and cannot be split.
