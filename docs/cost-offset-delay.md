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
