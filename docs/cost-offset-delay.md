# The offset and delay benches' cost: what was tried, kept and not kept

The `offset` bench (`bench/offset.py`: the preamp and both slicers with threshold mismatch over 20
fixed seeds, each slicer's trip with both slicers clocked, Vref from the Vref DAC in the deck) and
the `delay` bench (`bench/delay.sp`: the strobe delay line over all 64 codes, both outputs, one
transient) at tt, ss and ff. This page records where their time went, the cuts measured on them,
and which were kept. Every figure is the schematic's (transistors). Every table below is a record
of the runs named under Runs (each with its command and commit), typed in from their output; none
comes from a whole sign-off run, and none will be rerun.

## Runs

At most two simulations of this work at a time, one ngspice thread each, on a machine shared with
other work (load average 5 to 7 of 8 cores throughout). CPU is the command's user plus system
time (`/usr/bin/time`), which holds the bench's command and every ngspice run it started; the
iterations and time points are ngspice's own counts (`rusage all` in each deck's log), which do
not move with the machine's load.

- offset, before: `signoff sim signoff/dataslice.toml offset --corner C -j 1` on a tree of commit
  df6edee, C = tt, ss, ff (14:00 to 14:37).
- offset, after: the same command on a tree of commit 892d4a1 (14:37 to 14:57).
- delay, before: `signoff sim signoff/dataslice.toml delay --corner C -j 1` on a tree of commit
  df6edee, C = tt, ss, ff; each runs the nominal and the doubled-wire point (`cwire` 0.15 and
  0.30 fF) of the delay rows.
- delay, after: the same command on a tree of commit 9da24ca (largest step 1.1 ps), and before it
  on a tree of commit b9f9b32 (1.2 ps, not kept).
- single decks of those runs with one change each (the trials below), run outside signoff with `ngspice
  -b` and `SPICE_USERINIT_DIR` on the run's `spice/` folder (decks not kept in the project).

The before-runs' delay decks print ngspice's analysis time only (`rusage`); their counts are those
of the tt point with doubled wire loads, rerun with `ngspice -b` outside signoff with `rusage all`. The after-decks print
the counts themselves (`rusage all`).

## Offset bench

### Where a seed's time went

Seed 1 at tt, the deck of the before-run with `rusage all` after each analysis (`ngspice -b` outside signoff; 25,254
iterations, as in the run itself):

| part | iterations | share |
|---|---|---|
| operating point at code c0 (dynamic gmin stepping, after 100 failed direct iterations) | 494 | 2.0 % |
| first DC sweep, 241 points (its first point an operating point by gmin stepping) | 1,078 | 4.3 % |
| seven operating points, the DAC's levels at c1 - 3 .. c1 + 3 | 3,475 | 13.8 % |
| operating point at code c1 | 498 | 2.0 % |
| second DC sweep, 201 points (its first point as above) | 999 | 4.0 % |
| transient: its operating point and 6,636 time points at 1 ps (18,212 iterations) | 18,710 | 74.1 % |

Twelve operating points a seed took 5,900 iterations, each near 490 (each ran dynamic gmin
stepping after its direct attempt of 100 iterations failed). The transient took three
quarters: 24 strobe periods of 250 ps at a largest step of 1 ps, every iteration evaluating the
preamp's and slicers' 62 devices, the demux inputs' 4 and the Vref DAC's 144, which carries no
mismatch and switches nothing in the transient but is the DAC itself (Vref moves with the kicks
through its output impedance and decoupling), so it stays.

### Kept (commit 892d4a1)

| change | effect on the cost (seed 1 at tt) | effect on the figures |
|---|---|---|
| the DAC's levels once a corner: a levels deck of the same circuit with nominal cells runs one operating point at each code c0 - 7 .. c0 + 7 before the seeds (5,533 iterations, 5.5 s at tt), a second deck after them for any code a seed needs beyond; each seed's own vref at c0 and at c1 must agree with it within 10 uV | the seven level operating points of every seed gone | the seeds' vref against the levels deck's: at most 1.3 nV apart at tt (its levels against the seeds' own in the before-run, seeds 1, 11 and 12: within 1 nV) |
| no other operating point in the seed deck: vref at c0 and at c1 read from the DC sweeps' points at the data's centre, sigma and vdd from the first sweep's first point | two operating points a seed gone (the sweeps' first points are the operating points) | - |
| first DC sweep at 2 mV steps (0.5 before; it only picks the code c1) | 61 points for 241 | its trip, linear between 2 mV points, within 0.06 uV of that between 0.25 mV points (the second sweeps of the 20 seeds of the before-run at tt, subsampled) |
| the transient's first clock edge at 50 ps (300 before): it starts from its operating point, so the 250 ps before were quiet | 250 time points | trips equal (seeds 11 and 12 at tt, `ngspice -b` outside signoff) |
| the second search's bracket the first trip +- 1.5 mV with 4 halvings (+- 3 mV with 5 before): the same 0.1875 mV cells; the test it drops, at the first trip +- 1.5 mV, always came out towards it, since a slicer's hysteresis at the pad is at most 1.03 mV (before-runs) | 2 strobe periods a seed | trips equal; the gains, fitted through fewer search levels, 0.09 to 0.24 % higher |
| `.options noopiter reltol=5e-3 abstol=1e-10` (the lane's tolerances; noopiter skips the direct attempt that every operating point failed) | about 160 iterations an operating point; the transient 2.50 iterations a time point for 2.78 at the default tolerances (seed 12 at tt, `ngspice -b` outside signoff) | trips within 0.1 uV (seeds 11 and 12, the same runs) |

A seed at tt: 16,364 iterations for 25,254 (the transient 14,476 for 18,212, 5,850 time points for
6,636).

### Cost, before and after

| corner | CPU s before | after | CPU minutes before | after | iterations before | after | change |
|---|---|---|---|---|---|---|---|
| tt | 676.1 | 389.7 | 11.3 | 6.5 | 504,524 | 332,892 | -34.0 % |
| ss | 566.2 | 420.0 | 9.4 | 7.0 | 475,430 | 332,781 | -30.0 % |
| ff | 585.8 | 401.6 | 9.8 | 6.7 | 492,794 | 324,402 | -34.2 % |

(The iterations of every deck of the point, levels decks included; transient time points 132,720
before and 117,000 after at each corner.) Back to back at tt once more (the same two commands,
before then after, 15:12 to 15:37, load average about 7): 748.3 CPU s (12.5 minutes) before, 520.3
(8.7 minutes) after, -30.5 %, with the same figures as the runs above; the CPU an iteration rose
with the load from the first pair to this one, the counts did not.

### Figures, before and after

| figure | tt before | after | ss before | after | ff before | after | largest change |
|---|---|---|---|---|---|---|---|
| worst_mv | 9.14569 | 9.16604 | 9.03562 | 9.05744 | 9.07007 | 9.0799 | +0.24 % |
| hysteresis_mv | 2.56236 | 2.56423 | 2.09353 | 2.0996 | 2.75582 | 2.75663 | +0.29 % |
| rms_mv | 3.67003 | 3.67512 | 3.46687 | 3.46746 | 3.88043 | 3.88293 | +0.14 % |
| resolution_mv | 0.524023 | 0.524737 | 0.426244 | 0.427512 | 0.567289 | 0.567618 | +0.30 % |
| sigma_one_mv | 3.57052 | 3.57565 | 3.84555 | 3.83634 | 3.51876 | 3.52126 | -0.24 % |
| worst_hyst_mv | 9.71858 | 9.74021 | 9.69277 | 9.71615 | 9.94848 | 9.95926 | +0.24 % |
| est999_mv | 13.3575 | 13.3752 | 12.4546 | 12.4596 | 14.1466 | 14.1552 | +0.13 % |
| sigma_u95_mv | 4.98257 | 4.98948 | 4.70676 | 4.70756 | 5.26821 | 5.27161 | +0.14 % |
| est999_u95_mv | 17.6765 | 17.7001 | 16.5345 | 16.5402 | 18.7131 | 18.7247 | +0.13 % |
| seeds, sigma_vt2_mv | 20, 12 | 20, 12 | 20, 12 | 20, 12 | 20, 12 | 20, 12 | - |

Seed by seed (offset.json of each run): at tt and ff every trip of every seed (both slicers,
after the other's 0 and after its 1) within 0.012 uV, and every trained code the same. At ss one
trip moved: seed 12's odd slicer after the even one's 1, 482.136 to 482.323 mV at the pad, one
0.1875 mV cell (its search's level at 482.229 mV, within some uV of the trip, came out the other
way), which moves that slicer's residual at its input from -5.214 to -5.033 mV; the worst residual
(seed 12, even slicer) is not it. Each figure's change otherwise follows the gains.

### Tried, not kept

| change | effect | why not kept |
|---|---|---|
| `.options noopiter reltol=2e-3` in place of the lane's tolerances | seeds 11 and 12 at tt: 17,451 and 17,437 iterations (16,498 and 16,393 with the lane's), trips equal | the lane's tolerances gave the same trips for fewer iterations |
| `.nodeset` on the four latch outputs in the levels deck | 7,168 iterations for 15 codes against 8,045 (noopiter: 5,623) | noopiter saves more, on every operating point |
| a largest step above 1 ps | not run here: on seed 1 (tt) 2 ps moved the odd slicer's trip by 1.7 mV at the pad and 1.5 ps by 0.4 mV (the bench's comment) | the trips' cells are 0.19 mV |

### Not met

This work's aim, at most 6 CPU minutes a point (5 hoped for), is not met in these runs: 6.5, 7.0 and
6.7 CPU minutes at tt, ss and ff. What is left is the transient, 87 % of a seed's iterations:
5,850 time points at the 1 ps that the trips need, about 2.5 iterations each, over the 210
devices of which the Vref DAC's 144 do nothing but hold Vref. Shorter searches move the trips:
a bracket cut on other cells, or skipping periods, changes which levels are tried and so, for a
trip within a few uV of a level, its cell (one 0.1875 mV cell at the pad is about 0.23 mV, 2.5 %
of worst_mv, at the input), and measuring both slicers in one period would drop the forcing
pulse whose tail is part of today's hysteresis. None of those was run.

## Delay bench

### Where a point's time went

One transient of 48.75 ns: a warm-up window and 64 code windows of 750 ps (three strobe periods:
each code's two sampled edges come 200 and 325 ps after its change, so that the thermometer
decoder has settled, and each must leave the line before the next change). At tt with doubled wire
loads (the before-run's deck with `rusage all`, `ngspice -b` outside signoff): 51,416 time points (the largest step was
tran's step, 1 ps, everywhere, and about 2,700 more at the sources' corners), 162,215 iterations
(3.16 a point), 232.7 s of analysis, of which 93 % in evaluating the devices: the line's 223, the
two slicers' 54 and the demux input's 2. The windows cannot be shorter: the later sampled edge,
325 ps after the change, must leave the line before the next change, and code 63 takes 297 ps on
out at ss with doubled wire loads (351 ps at 1 fF a net, `make delay-heavy-wire`); a window of
500 ps would leave it 175 ps, one of 625 ps (two and a half periods, so the edges' order
alternates) 300 ps. Not run.

### Trials (`ngspice -b` outside signoff on the tt point with doubled wire loads, against the before-run's deck)

| change | time points | iterations | largest change of a figure | delays, code by code |
|---|---|---|---|---|
| KLU | 51,416 | 162,221 | 0 | equal |
| the lane's tolerances (reltol 5e-3, abstol 1e-10) | 51,416 | 156,195 | step_outb_ps -0.21 % | within 0.01 ps |
| each slicer as its clock buffer (rx_slicer's two clock inverters, 4 devices for 27) | 51,416 | 159,257 (233 devices for 279: 18 % fewer device evaluations) | 0 | within 0.01 ps |
| largest step 1.5 ps | 35,426 | 119,816 | step_min_outb_ps -2.15 % | out +0.21 ps on average, 0.47 at most |
| largest step 2 ps | 26,910 | 97,865 | step_min_outb_ps -3.28 % | out +0.42 ps on average, 0.93 at most |
| largest step 2 ps, trtol=1 | 27,329 | 99,112 | step_min_outb_ps -2.15 %, skew_ps +2.04 % | as at 2 ps |
| the clock buffers, the tolerances and 1.25 ps together | 41,729 | 125,496 | step_min_outb_ps -1.58 % | out +0.10 ps on average, 0.21 at most |

The delays move with the step nearly alike at every code (so the largest step, a difference, moves
little: delay_step within 0.05 ps at 1.5 and 2 ps), but the smallest steps, 0.9 to 2.4 ps, move
by some hundredths of a ps, which is 2 % of them.

### Kept

Commit 9da24ca (bench/delay.sp; tests/test_delay_bench.py holds the stand-in to rx_slicer's own
clock buffer and the step to 1.1 ps):

| change | effect on the cost | effect on the figures |
|---|---|---|
| each slicer as its clock buffer, rx_slicer's own two inverters (clk to clk_b, 4/3 fins, to clk_i, 24/16), each net with its wire load: the one path through which a slicer loads its clock, as the demux's clock input already stood for the demux | 233 devices for 279 | delays within 0.01 ps, figures equal (tt with doubled wire, `ngspice -b` outside signoff) |
| the lane's tolerances, reltol 5e-3 and abstol 1e-10 | 3.7 % fewer iterations | within 0.21 % (the same trial) |
| largest step 1.1 ps (tran's step, 1 ps, before) | 47,189 time points for 51,416 | below, at the six points |
| `rusage all` at the end of the deck | - | the counts in every log |

At 1.2 ps (commit b9f9b32, the same six points) out's smallest step at ff with doubled wire loads
read 0.927 ps against 0.948 (-2.22 %) and outb's at tt 1.6687 against 1.6966 (-1.64 %); every
other figure moved by less than 1 %, at 43,354 time points and 129,189 to 131,454 iterations
a point. Not kept for the first.

### Cost and figures, before and after

Analysis time is ngspice's own at the end of each point's log (the before-runs 13:59 to 15:17,
the after-runs 15:19 to 15:44, load average 5 to 7); each point's time points and iterations
after. Before, the tt point with doubled wire loads took 51,416 time points and 162,215 iterations
over 279 devices (45.3 million device evaluations); after, 47,189 and 140,386 over 233 (32.7
million, -27.7 %).

| point | analysis s before | after | CPU minutes before | after | time points after | iterations after |
|---|---|---|---|---|---|---|
| tt | 296.4 | 209.7 | 4.9 | 3.5 | 47,189 | 141,347 |
| tt, wire x2 | 269.8 | 242.7 | 4.5 | 4.0 | 47,189 | 140,386 |
| ss | 298.4 | 198.3 | 5.0 | 3.3 | 47,189 | 140,611 |
| ss, wire x2 | 266.9 | 240.6 | 4.4 | 4.0 | 47,189 | 140,179 |
| ff | 315.8 | 235.3 | 5.3 | 3.9 | 47,189 | 141,374 |
| ff, wire x2 | 347.2 | 231.0 | 5.8 | 3.9 | 47,189 | 140,854 |

| figure | tt | tt, wire x2 | ss | ss, wire x2 | ff | ff, wire x2 | largest change |
|---|---|---|---|---|---|---|---|
| step_ps | 4.8 / 4.79 | 4.82 / 4.82 | 6.05 / 6.04 | 6.19 / 6.17 | 4.56 / 4.56 | 4.56 / 4.56 | -0.32 % (ss, wire x2) |
| monotonic | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | +0.00 % (ff, wire x2) |
| range_ps | 164.461 / 164.389 | 170.121 / 170.058 | 200.518 / 200.46 | 207.835 / 207.785 | 143.526 / 143.425 | 147.693 / 147.607 | -0.07 % (ff) |
| step_out_ps | 3.91 / 3.91 | 3.9 / 3.91 | 4.43 / 4.43 | 4.38 / 4.38 | 3.55 / 3.55 | 3.56 / 3.56 | +0.26 % (tt, wire x2) |
| step_min_out_ps | 1.45 / 1.464 | 1.458 / 1.453 | 2.366 / 2.358 | 2.442 / 2.44 | 0.946 / 0.951 | 0.948 / 0.932 | -1.69 % (ff, wire x2) |
| range_out_ps | 168.308 / 168.235 | 174.058 / 173.97 | 205.865 / 205.812 | 213.256 / 213.186 | 146.662 / 146.589 | 150.921 / 150.828 | -0.06 % (ff, wire x2) |
| delay0_out_ps | 60.592 / 60.695 | 64.172 / 64.26 | 78.705 / 78.778 | 83.784 / 83.864 | 49.308 / 49.401 | 51.929 / 52.052 | +0.24 % (ff, wire x2) |
| delay63_out_ps | 228.9 / 228.93 | 238.23 / 238.23 | 284.57 / 284.59 | 297.04 / 297.05 | 195.97 / 195.99 | 202.85 / 202.88 | +0.01 % (ff, wire x2) |
| step_outb_ps | 4.8 / 4.79 | 4.82 / 4.82 | 6.05 / 6.04 | 6.19 / 6.17 | 4.56 / 4.56 | 4.56 / 4.56 | -0.32 % (ss, wire x2) |
| step_min_outb_ps | 1.6966 / 1.6896 | 1.768 / 1.762 | 2.296 / 2.304 | 2.36 / 2.36 | 1.3407 / 1.3184 | 1.4344 / 1.449 | -1.66 % (ff) |
| range_outb_ps | 164.461 / 164.389 | 170.121 / 170.058 | 200.518 / 200.46 | 207.835 / 207.785 | 143.526 / 143.425 | 147.693 / 147.607 | -0.07 % (ff) |
| delay0_outb_ps | 59.8394 / 59.9214 | 63.2587 / 63.3317 | 77.6518 / 77.7198 | 82.5351 / 82.6051 | 48.8043 / 48.9146 | 51.2766 / 51.3626 | +0.23 % (ff) |
| delay63_outb_ps | 224.3 / 224.31 | 233.38 / 233.39 | 278.17 / 278.18 | 290.37 / 290.39 | 192.33 / 192.34 | 198.97 / 198.97 | +0.01 % (ss, wire x2) |
| monotonic_out | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | +0.00 % (ff, wire x2) |
| monotonic_outb | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | +0.00 % (ff, wire x2) |
| skew_ps | 5.67 / 5.67 | 5.89 / 5.91 | 6.59 / 6.59 | 6.99 / 7 | 5.05 / 5.06 | 5.29 / 5.29 | +0.34 % (tt, wire x2) |
| duty_min_pct | 49.204 / 49.212 | 49.308 / 49.308 | 49.46 / 49.46 | 49.588 / 49.584 | 49.204 / 49.2 | 49.24 / 49.248 | +0.02 % (tt) |
| duty_max_pct | 51.2672 / 51.2568 | 51.322 / 51.3196 | 51.3376 / 51.3404 | 51.438 / 51.4396 | 51.2612 / 51.2548 | 51.284 / 51.276 | -0.02 % (tt) |

The figures are the bench's, before / after (commits df6edee / 9da24ca). delay_step, the row's
figure, moved by at most 0.02 ps (6.19 to 6.17 ps at ss with doubled wire loads; 6.05 to 6.04 at
ss). Back to back at tt once more (the same two commands, before then after, 15:38 to 15:57):
298.8 and 297.4 s of analysis at the nominal and doubled wire loads before (598.5 CPU s for the
command), 294.1 and 221.5 s after (516.1 CPU s), with the same counts and figures as the runs
above: the machine's load moved the CPU of an iteration by a third between the two after-points
of that pair (2.08 against 1.58 ms), so the CPU figures of single runs here are firm to no better
than that, and the counts are the measure.

### Not met

This work's aim, at most 3.5 CPU minutes a point (3 hoped for), is met at tt and ss (3.5 and 3.3
minutes of analysis) and not at the four others (3.9 to 4.0) in these runs on a loaded machine;
by the counts the point costs 27.7 % less. What is left is 47,189 time points at a step the
smallest steps need (at 1.2 ps one moved by 2.2 %), each about 3 iterations over 233 devices, 223
of them the line itself; the windows cannot be shorter (above).

## The delay bench at a largest step of 2 ps (tried, not kept)

An earlier trial on the tt point with doubled wire loads (section Trials above: 97,865 iterations
for 162,215 on the deck of commit df6edee, delay_step within 0.05 ps) asked whether a largest step
of 2 ps holds at every point of the delay rows against today's deck (1.1 ps, commit eb4553d). Runs
of 2026-12-21, 16:45 to 17:21, before and after side by side for each corner in turn (tt, ss, ff;
two ngspice runs of this work at a time, on a machine that other work loaded to 7 to 15 on its 8
cores): before `signoff sim signoff/dataslice.toml delay --corner C -j 1 --out
build/sim-delay-before-C` on a tree of commit eb4553d, after the same (`--out
build/sim-delay-after-C`) on a tree of commit eb4553d whose bench/delay.sp has `tran 1p 48.75n 0
2p`; each command runs the nominal and the doubled-wire point. The tables are
`python -m report.delay_step --corner C build/sim-delay-before-C@eb4553d
build/sim-delay-after-C@eb4553d ... --change "tran's largest step 2 ps" --part delay-step-2ps`.

<!-- delay-step-2ps:begin -->
Generated by `python -m report.delay_step` from the runs named below; rerun it to change it. Every figure is the schematic's (transistors).

- tt: before `signoff sim signoff/dataslice.toml delay --corner tt -j 1` at commit eb4553d, after the same on a tree of commit eb4553d with tran's largest step 2 ps
- ss: before `signoff sim signoff/dataslice.toml delay --corner ss -j 1` at commit eb4553d, after the same on a tree of commit eb4553d with tran's largest step 2 ps
- ff: before `signoff sim signoff/dataslice.toml delay --corner ff -j 1` at commit eb4553d, after the same on a tree of commit eb4553d with tran's largest step 2 ps

Cost: time points and Newton iterations are ngspice's own counts (`rusage all` at the end of each point's log); devices are the deck's transistors; CPU is the command's user plus system time (`/usr/bin/time -v`), both points and signoff's own work, and moves with the machine's load.

| point | time points, before | after | iterations, before | after | devices | device-iterations (M), before | after | after / before |
|---|---|---|---|---|---|---|---|---|
| tt | 47,189 | 26,910 | 141,347 | 86,587 | 233 | 32.93 | 20.17 | 0.613 |
| tt, wire x2 | 47,189 | 26,910 | 140,386 | 85,927 | 233 | 32.71 | 20.02 | 0.612 |
| ss | 47,189 | 26,910 | 140,611 | 84,843 | 233 | 32.76 | 19.77 | 0.603 |
| ss, wire x2 | 47,189 | 26,910 | 140,179 | 83,458 | 233 | 32.66 | 19.45 | 0.595 |
| ff | 47,189 | 26,910 | 141,374 | 86,694 | 233 | 32.94 | 20.20 | 0.613 |
| ff, wire x2 | 47,189 | 26,910 | 140,854 | 86,200 | 233 | 32.82 | 20.08 | 0.612 |

| corner | command CPU s, before | after | after / before |
|---|---|---|---|
| tt | 506.3 | 305.9 | 0.604 |
| ss | 560.3 | 329.3 | 0.588 |
| ff | 762.1 | 450.1 | 0.591 |

Figures, before / after (holds: delay_step within 0.05 ps, delay_range within 0.7 %, delay_monotonic 1):

| point | step_ps (change) | range_ps (change) | monotonic | step_min_out_ps | step_min_outb_ps | skew_ps | holds |
|---|---|---|---|---|---|---|---|
| tt | 4.79 / 4.82 (+0.030) | 164.389 / 163.613 (-0.47 %) | 1 / 1 | 1.464 / 1.424 | 1.6896 / 1.6749 | 5.67 / 5.8 | yes |
| tt, wire x2 | 4.82 / 4.87 (+0.050) | 170.058 / 169.352 (-0.42 %) | 1 / 1 | 1.453 / 1.448 | 1.762 / 1.7 | 5.91 / 6 | yes |
| ss | 6.04 / 5.96 (-0.080) | 200.46 / 199.831 (-0.31 %) | 1 / 1 | 2.358 / 2.345 | 2.304 / 2.2364 | 6.59 / 6.62 | no |
| ss, wire x2 | 6.17 / 6.1 (-0.070) | 207.785 / 207.211 (-0.28 %) | 1 / 1 | 2.44 / 2.411 | 2.36 / 2.35 | 7 / 7.02 | no |
| ff | 4.56 / 4.71 (+0.150) | 143.425 / 142.612 (-0.57 %) | 1 / 1 | 0.951 / 0.764 | 1.3184 / 1.1817 | 5.06 / 5.1 | no |
| ff, wire x2 | 4.56 / 4.63 (+0.070) | 147.607 / 146.894 (-0.48 %) | 1 / 1 | 0.932 / 0.915 | 1.449 / 1.3747 | 5.29 / 5.38 | no |

Every code's delay, after less before, ps (the mean over the 64 codes and the largest), and code 63's delay before / after:

| point | out, mean | out, largest | outb, mean | outb, largest | out_ps at 63 | outb_ps at 63 |
|---|---|---|---|---|---|---|
| tt | +0.402 | +0.887 (code 0) | +0.327 | +0.826 (code 0) | 228.93 / 229.13 | 224.31 / 224.36 |
| tt, wire x2 | +0.371 | +0.833 (code 0) | +0.299 | +0.807 (code 0) | 238.23 / 238.31 | 233.39 / 233.49 |
| ss | +0.337 | +0.761 (code 0) | +0.301 | +0.759 (code 0) | 284.59 / 284.76 | 278.18 / 278.31 |
| ss, wire x2 | +0.334 | +0.755 (code 0) | +0.307 | +0.704 (code 0) | 297.05 / 297.2 | 290.39 / 290.52 |
| ff | +0.398 | +0.862 (code 1) | +0.326 | +0.894 (code 0) | 195.99 / 196.15 | 192.34 / 192.42 |
| ff, wire x2 | +0.431 | +0.851 (code 1) | +0.321 | +0.854 (code 0) | 202.88 / 203.13 | 198.97 / 199.11 |

Verdict: the change does not hold at every point.
<!-- delay-step-2ps:end -->

Not kept. The counts fall by 39 to 41 % (device-iterations 0.595 to 0.613 of today's; the CPU of
the commands 0.588 to 0.604), but the figures move by more than the earlier trial said: delay_step
by -0.08 ps at ss, -0.07 at ss with doubled wire loads and +0.15 at ff (0.03 and 0.05 at the two tt
points, the only ones within 0.05 ps), the smallest step of out at ff from 0.951 to 0.764 ps
(-20 %), and every code's delay by +0.30 to +0.43 ps on average and up to +0.89 ps (code 0). Every
row would still be met (delay_step 4.63 to 6.10 ps against at most 8, delay_range 142.6 to 207.2 ps
against at least 125, monotonic at all six points), but the figures of a sign-off row would move by
more than its print's resolution for a cost, so bench/delay.sp does not take 2 ps (it takes 1.5
ps: next section).

## The delay bench at a largest step of 1.5 ps (kept)

The step between the two: the same command on a tree of commit eb4553d whose bench/delay.sp has
`tran 1p 48.75n 0 1.5p` (`--out build/sim-delay-step15-C`), 2026-12-21 17:44 to 18:06 (tt alone,
then ss and ff side by side), against the before-runs of the section above (the same trees, not
side by side with these: the counts and figures are the simulator's and do not move with the
load, the CPU does). The tables are `python -m report.delay_step --corner C
build/sim-delay-before-C@eb4553d build/sim-delay-step15-C@eb4553d ... --change "tran's largest
step 1.5 ps" --part delay-step-1p5ps`.

<!-- delay-step-1p5ps:begin -->
Generated by `python -m report.delay_step` from the runs named below; rerun it to change it. Every figure is the schematic's (transistors).

- tt: before `signoff sim signoff/dataslice.toml delay --corner tt -j 1` at commit eb4553d, after the same on a tree of commit eb4553d with tran's largest step 1.5 ps
- ss: before `signoff sim signoff/dataslice.toml delay --corner ss -j 1` at commit eb4553d, after the same on a tree of commit eb4553d with tran's largest step 1.5 ps
- ff: before `signoff sim signoff/dataslice.toml delay --corner ff -j 1` at commit eb4553d, after the same on a tree of commit eb4553d with tran's largest step 1.5 ps

Cost: time points and Newton iterations are ngspice's own counts (`rusage all` at the end of each point's log); devices are the deck's transistors; CPU is the command's user plus system time (`/usr/bin/time -v`), both points and signoff's own work, and moves with the machine's load.

| point | time points, before | after | iterations, before | after | devices | device-iterations (M), before | after | after / before |
|---|---|---|---|---|---|---|---|---|
| tt | 47,189 | 35,426 | 141,347 | 109,246 | 233 | 32.93 | 25.45 | 0.773 |
| tt, wire x2 | 47,189 | 35,426 | 140,386 | 108,817 | 233 | 32.71 | 25.35 | 0.775 |
| ss | 47,189 | 35,426 | 140,611 | 107,270 | 233 | 32.76 | 24.99 | 0.763 |
| ss, wire x2 | 47,189 | 35,426 | 140,179 | 106,116 | 233 | 32.66 | 24.73 | 0.757 |
| ff | 47,189 | 35,426 | 141,374 | 109,969 | 233 | 32.94 | 25.62 | 0.778 |
| ff, wire x2 | 47,189 | 35,426 | 140,854 | 109,657 | 233 | 32.82 | 25.55 | 0.779 |

| corner | command CPU s, before | after | after / before |
|---|---|---|---|
| tt | 506.3 | 617.0 | 1.219 |
| ss | 560.3 | 550.5 | 0.982 |
| ff | 762.1 | 567.8 | 0.745 |

Figures, before / after (holds: delay_step within 0.05 ps, delay_range within 0.7 %, delay_monotonic 1):

| point | step_ps (change) | range_ps (change) | monotonic | step_min_out_ps | step_min_outb_ps | skew_ps | holds |
|---|---|---|---|---|---|---|---|
| tt | 4.79 / 4.8 (+0.010) | 164.389 / 164.065 (-0.20 %) | 1 / 1 | 1.464 / 1.426 | 1.6896 / 1.6567 | 5.67 / 5.72 | yes |
| tt, wire x2 | 4.82 / 4.83 (+0.010) | 170.058 / 169.751 (-0.18 %) | 1 / 1 | 1.453 / 1.445 | 1.762 / 1.73 | 5.91 / 5.95 | yes |
| ss | 6.04 / 6 (-0.040) | 200.46 / 200.184 (-0.14 %) | 1 / 1 | 2.358 / 2.367 | 2.304 / 2.2643 | 6.59 / 6.6 | yes |
| ss, wire x2 | 6.17 / 6.14 (-0.030) | 207.785 / 207.537 (-0.12 %) | 1 / 1 | 2.44 / 2.439 | 2.36 / 2.35 | 7 / 7 | yes |
| ff | 4.56 / 4.59 (+0.030) | 143.425 / 143.096 (-0.23 %) | 1 / 1 | 0.951 / 0.896 | 1.3184 / 1.2754 | 5.06 / 5.11 | yes |
| ff, wire x2 | 4.56 / 4.56 (+0.000) | 147.607 / 147.276 (-0.22 %) | 1 / 1 | 0.932 / 0.884 | 1.449 / 1.42 | 5.29 / 5.35 | yes |

Every code's delay, after less before, ps (the mean over the 64 codes and the largest), and code 63's delay before / after:

| point | out, mean | out, largest | outb, mean | outb, largest | out_ps at 63 | outb_ps at 63 |
|---|---|---|---|---|---|---|
| tt | +0.175 | +0.380 (code 0) | +0.129 | +0.354 (code 0) | 228.93 / 229.01 | 224.31 / 224.34 |
| tt, wire x2 | +0.162 | +0.374 (code 0) | +0.129 | +0.347 (code 0) | 238.23 / 238.28 | 233.39 / 233.43 |
| ss | +0.145 | +0.324 (code 1) | +0.130 | +0.326 (code 0) | 284.59 / 284.67 | 278.18 / 278.23 |
| ss, wire x2 | +0.143 | +0.320 (code 0) | +0.129 | +0.308 (code 0) | 297.05 / 297.13 | 290.39 / 290.45 |
| ff | +0.192 | +0.441 (code 0) | +0.147 | +0.369 (code 0) | 195.99 / 196.11 | 192.34 / 192.38 |
| ff, wire x2 | +0.187 | +0.388 (code 0) | +0.142 | +0.372 (code 0) | 202.88 / 202.96 | 198.97 / 199.01 |

Verdict: the change holds at every point.
<!-- delay-step-1p5ps:end -->

Kept (bench/delay.sp's step, the deck that these runs ran; tests/test_delay_bench.py holds it):
at every point delay_step within 0.04 ps (the print's resolution is 0.01 ps), delay_range within
0.23 % (0.12 to 0.23 % lower), monotonic, for 35,426 time points against 47,189 and 22 to 24 %
fewer device-iterations (151.7 M against 196.8 M over the six points). What moves: every code's
delay, 0.13 to 0.19 ps later on average and at most 0.44 ps (code 0 at ff), and the smallest step,
most at ff (out's 0.951 to 0.896 ps, -5.8 %; with doubled wire loads 0.932 to 0.884, -5.2 %),
which no row holds (delay_monotonic asks for every step above zero). The CPU ratios of the table
(1.219 at tt, 0.982 at ss, 0.745 at ff) are of commands that did not run side by side on a machine
whose load moved between 11 and 16: they are no measure of the change; the counts are.

## KLU in the block runs

Of the model bench's block runs (meas/blocks/) that used ngspice's Sparse solver, the preamp
sweep and the slicer, strobe, write, read and read_kick transients now set `.options klu`
(meas.blocks.common.KLU; the xtalk run had it already); the vref sweep had it in the runs at tt
below and is back on Sparse, since under KLU it failed at ss (after the table). No deck with `.noise` sets it (KLU breaks
`.noise`; meas.noise refuses such a deck), and the decks outside meas/blocks/ (meas/zq_char.py,
meas/regeneration.py, the benches' own) are as they were. Runs of 2026-12-21, 17:21 to 17:45, side
by side on a machine loaded to about 15 on its 8 cores by other work: before `signoff sim
signoff/dataslice.toml model --corner tt -j 1 --out build/sim-delay-model-before` on a tree of
commit eb4553d, after the same (`--out build/sim-delay-model-after`) on a tree of commit d71cd2a
with KLU in those runs (committed as 8adf408); in both trees meas/pool.py's WORKERS was 1 (not
committed), so that each bench ran one simulation at a time (the pool's order does not reach a
figure: meas/pool.py). The table is `python -m report.klu_blocks
build/sim-delay-model-before/spec/model/tt@eb4553d build/sim-delay-model-after/spec/model/tt@d71cd2a
--change "KLU in the block runs"`.

<!-- klu-blocks:begin -->
Generated by `python -m report.klu_blocks` from the runs named below; rerun it to change it. Every figure is the schematic's (transistors) or the model's on them.

- before: the model bench's point at commit eb4553d; after: the same on a tree of commit d71cd2a with KLU in the block runs

Change: the largest over the block's parameters of max |after - before| over max |before|. Iterations are ngspice's (`rusage all` in each run's log), devices the deck's transistors, CPU the run's ngspice process's (user plus system, as the bench records it), which moves with the machine's load.

| block run | KLU, before / after | change | where | iterations, before | after | devices | device-iterations (M), before | after | after / before | CPU s, before | after | within 1 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vref | no / yes | 3.6e-07 % | v_ref | 23,641 | 23,879 | 152 | 3.59 | 3.63 | 1.010 | 38.9 | 40.5 | yes |
| preamp | no / yes | 9.8e-07 % | preamp.v_d | 11,406 | 11,198 | 62 | 0.71 | 0.69 | 0.982 | 7.3 | 6.9 | yes |
| slicer | no / yes | 0 % | slicer.t_sample | 32,852 | 32,845 | 54 | 1.77 | 1.77 | 1.000 | 19.8 | 19.4 | yes |
| strobe | no / yes | 3.1e-06 % | strobe.t_out | 76,128 | 76,174 | 233 | 17.74 | 17.75 | 1.001 | 231.6 | 222.0 | yes |
| write | no / yes | 7.2e-07 % | write.s_rise | 35,528 | 35,548 | 325 | 11.55 | 11.55 | 1.001 | 188.0 | 187.5 | yes |
| read | no / yes | 0.0083 % | preamp.tau1 | 28,848 | 28,847 | 325 | 9.38 | 9.38 | 1.000 | 145.1 | 143.5 | yes |
| read_kick | no / yes | 1.2e-05 % | kick.k_zero | 16,508 | 16,507 | 325 | 5.37 | 5.36 | 1.000 | 83.4 | 80.1 | yes |
| xtalk | yes / yes | 1e-07 % | xtalk.own_read_rms | 13,724 | 13,724 | 0 | 0.00 | 0.00 | 1.000 | 15.7 | 13.0 | yes |
| all | | | | | | | 50.10 | 50.14 | 1.001 | 729.8 | 712.9 | |

The model bench's figures, before / after:

| figure | before | after |
|---|---|---|
| bathtub_opening_ui | 0.706332 | 0.706332 |
| eye_height_mv | 206.861 | 206.861 |
| eye_width_ui | 0.816777 | 0.816777 |
| jitter_ps_rms | 1.09633 | 1.09633 |
| map_delay_margin_codes | 12 | 12 |
| map_vref_margin_codes | 25 | 25 |
| noise_mv_rms | 1.81941 | 1.81941 |
| pda_height_mv | 191.201 | 191.201 |
| pda_width_ui | 0.76245 | 0.76245 |
| timing_margin_ui | 0.329728 | 0.329728 |
| wake_drift_us | 3.254 | 3.254 |
| wake_us | 3.17 | 3.17 |
<!-- klu-blocks:end -->

At tt every block's parameters moved by at most 0.0083 % of their largest magnitude (the preamp
filter's tau1, fitted on the read run; every waveform and level within 11 nV, the strobe table
within 0.02 fs), and the model bench's ten rows and figures are the same. The iteration counts moved
a little both ways (vref +1.0 %, preamp -1.8 %, every transient within 0.06 %), so the
device-iterations are the same (50.10 M before, 50.14 M after); the CPU of the block runs fell by
2.3 % (729.8 to 712.9 s; the strobe run 4.1 %, the write run 0.3 %) in these two runs, under that
load, less than the about 9 % that KLU was expected to save. The strobe run after also carries the
later end of commit d71cd2a (40.272 ns for 40.25: section The strobe run's end).

Then at ss and ff, 2026-12-21 18:06 to 18:19, the block runs outside the model bench: a Python
script, not kept in the project, calling the blocks' own functions (meas.blocks.vref.measure,
preamp.measure, slicer.measure, strobe.measure, write.measure, read.measure_fit and
read.measure_kick) on point folders of ss and ff (signoff's header of the corner, that of the delay
bench's runs above, with the cells of the model bench's tt point), with `SPICE_USERINIT_DIR` on that
run's `spice/` folder, the write and read runs at tt's trained codes (pu = pd = tpu = 33, the read
run's Vref level 0.51333 V), not at the corner's own; vref, preamp and slicer on a tree of commit
eb4553d (Sparse) and of commit 267cea1 (KLU as at 8adf408), the transients on the latter only:

- vref under KLU failed at ss: at code 62 dynamic gmin stepping, source stepping and the transient
  operating point all failed ("Timestep too small; vcode = 62: trouble with node c0"), so a model
  bench at ss would have stopped; under Sparse the same sweep ran through. At ff it ran through with
  five singular-matrix warnings (levels within 3.4 nV of Sparse's). So the vref sweep is back on the
  Sparse solver (meas/blocks/vref.py), and KLU is kept in the other runs.
- preamp and slicer at ss and ff under KLU against Sparse: every recorded value within 3.9 nV
  (preamp) and 3.3 uV (the slicer's waveforms), the slicer's sampling instant and offset the same
  at ff (not extracted at ss), iterations the same within 2, the same gmin-stepping notes.
- strobe, write, read and read_kick at ss and ff under KLU ran through without a warning (16,282 to
  77,999 iterations a run); no Sparse run at those corners to set them against.

Not run: the points with doubled wire loads, the transients under Sparse at ss and ff, and the slew
bench, whose write block runs are the write run of meas/blocks/write.py and so run under KLU too.

## The strobe run's end

The strobe run (meas/blocks/strobe.py) steps its code on a schedule that follows the strobe
line's flight (strobe_flight, from the channel model's generated file), but it ended at a fixed
instant, the last code's first launch plus 1 ns (40.25 ns). Since commit d71cd2a it ends at
strobe_t_stop(flight): the last code's later measured edge, launched at 39.375 ns, reaches the
strobe pin a flight later and leaves strobe_delay within strobe_dmax(63) = 355.5 ps of that, as
the schedule reckons every code's bound, and the run goes on 300 ps more (STROBE_TAIL). At the
channel model's flight, 241.505 ps, that is 40.272 ns, 22 ps after the fixed end. The same commit
mends the count of edges that the record must hold: it asked for 157 rising edges of each output,
one beyond the last code's measured ones (code 63's falling launch, 39.375 ns, indexed as a rising
edge's, rounds to the next period's), so the answer to the strobe's fall at 39.625 ns, which no code
measures, had to arrive before the end; it now asks for 156 of each.

Runs (schematic):

- A line 100.07 ps slower at ss: `python -m meas.blocks.strobe POINT --out build/strobe-ss-long`,
  run from a tree of commit d71cd2a whose bench/models/channel.sp was written by the channel's
  generator (`bench.models.channel.write_netlist`) with the strobe's board trace 11.4 mm longer
  than DQ's (45.4 mm; the project's is 4 mm shorter, 30.0 mm), so strobe_flight 341.577 ps; POINT
  a folder with signoff's ss header (that of the delay bench's ss run above) and the cells of the
  model bench's tt point of commit eb4553d (the cells are the same at every corner), with
  `SPICE_USERINIT_DIR` on that run's `spice/` folder; 2026-12-21 17:45 to 17:51. It ends at
  40.372 ns: no code late, the least margin 30.0 ps (code 30, out; 34.2 ps at the project's
  flight, "The bring-up's cost", section The schedule's guard), t_out and t_outb at code 63
  661.929 and 660.768 ps from the launch (320.4 and 319.2 ps after the pin, within strobe_dmax's
  355.5 ps), 22,401 time points, 74,331 iterations, 223.8 CPU s. Its record read up to the fixed
  end, 40.25 ns, holds 157 out and 156 outb rising edges: outb's 157th, at 40.2858 ns, answers the
  strobe's fall at 39.625 ns, so the count before the fix stops the run there with "157 out and
  156 outb rising edges, 157 expected"; the last measured outb edge is at 40.0358 ns, so the mended
  count alone would have held at this flight (the end from the flight holds for any flight).
- At the project's flight, the strobe run of the model bench at tt before and after (section KLU
  in the block runs; the after-run also under KLU): 40.25 against 40.272 ns, 76,128 against 76,174
  iterations, every code's t_out and t_outb within 0.02 fs.

Not run: the slower line at ss with doubled wire loads or at the other corners, and the model
bench as a whole on the slower line.
