# Design failures met, with cause and fix

One note each: what was seen, why, and what changed. Grouped by block; newest last in each group.
The figures of the block notes come from working runs of each block's own bench (bench/blocks/,
bench/delay.sp, bench/term.sp) while it was designed, which were not kept; the lane notes name their
run where one was kept (the sign-off run of commit c8da564).

## tx_driver and tx_mux4
- **Codes too high at tt.** The first sizing (switch 8 nmos / 10 pmos fins) put 40 ohm at codes 47/45 at
  tt, the switch about 45 % of a leg, leaving no room for the slow corner. Cause: the triode resistance
  per fin in a leg (about 5.9 to 7.9 kohm) was underestimated. Fix: 14 / 20 fin switches and larger
  pre-drivers; 40 ohm now falls at codes 35/36 at tt, 45 at ss, 27/28 at ff.
- **Crowbar at ss.** The first overlap check looked at the 32X legs only and read 0.2 mV at ff, because
  code 28 leaves that leg off; checking the strongest enabled leg on each side showed 270 mV of gate-drive
  overlap at ss. Cause: the break-before-make lock took its feedback straight from the leg inputs, which
  does not cover the pre-driver's own delay. Fix: four loaded inverters in each feedback path; overlap is
  now 23 to 27 mV at every corner, for about 35 ps more on the falling edge.
- **Code sweep died.** Repeated `op` in a `.control` loop lost its vectors (each analysis starts a new
  plot) and took 3 s a code. Fix: one transient with a 6-bit counter on the codes, read at each step.
- **Wrong counts in the benches.** `>` inside `let` is output redirection in ngspice control, which wrote
  stray files and gave a mux error count of 5.4. Fix: `gt` and `lt`.

## rx_preamp, rx_slicer, rx_demux
- **Slicer q stuck at 0 for +-5 mV.** The NAND latch loaded the two StrongARM outputs unequally,
  depending on the stored state. Fix: an inverter on each output node, then a NOR set-reset latch.
- **Slicer offset too high.** The first sizing (16-fin input pair, 8-fin latch) gave 9 mV rms and 17 mV
  worst over 20 scratch seeds, over the 15 mV the specification allows. Fix: 32-fin pair and 16-fin
  latch (6 mV rms, 13 mV worst in the same scratch runs; the offset bench is not built yet).
- **Bigger slicers cut the preamp's bandwidth** from 17 to 9.3 GHz and moved the eye centre by 5 ps.
  Fix: the strobe placement of the chain bench swept again.
- **Chain clk-to-q read 287 ps.** It was timed from the wrong strobe edge. Fix: the first strobe edge
  after the pad's edge.

## strobe_delay and vref_dac
- **Too much spread between corners with ideal load capacitors.** The capacitor spread (+-20 %) added to
  the devices' spread: the ss/ff delay ratio was 2.45, giving a 7.05 ps step at ss against a range of only
  130 ps at ff. Fix: transistor gate loads behind the switches (ratio about 1.55).
- **ff run aborted** ("Timestep too small") with trapezoidal integration at a 2 ps step. Fix: gear, 1 ps.
- **Floating load nodes.** A load unit whose switch is off left its gate load floating on leakage, so
  every code's operating point failed gmin stepping and fell back to source stepping, and the lane bench
  saw singular-matrix warnings on those nodes. Fix: a one-fin keeper on each unit node, on while the
  unit is off.
- **The whole lane found no operating point.** With every block as transistors, ngspice's gmin and
  source stepping and its transient operating point all failed ("timestep too small", first at the tx
  mux's clock buffer). Trying the lane's operating point with one block at a time back on its
  behavioural stand-in pointed at strobe_delay; inside it, the weak cross-coupled inverters between
  the out and outb sides (a bistable pair fighting the main path) were the cause: without them the
  operating point converged at tt. Fix: the keepers taken out; the delay bench then read an out-to-outb
  skew of 0.9 ps at tt, better than with them, since the split's TG already matches one inverter.
- **Measures lost in the delay bench.** Vectors made after `op` vanish once `tran` switches plots, and
  `$&dly[i]` cannot be echoed. Fix: vdd/2 computed in the transient, results kept in the `const` plot,
  indexed values copied to scalars first.

## channel and DRAM models
- **`vm()` and `vdb()` not parsed in `.meas ac`** by ngspice-45, and `find v(x)` returned the real part.
  Fix: a `.control` block with `let` on `mag(v())`, `meas` on that vector, and `echo`.
- **First channel cut too heavy:** 86 sections and 2067 nodes took 92 s of CPU per 40 ns. Fix: a shorter,
  lossier board, the DC resistance lumped once per segment, fewer loss branches on the neighbours: 896
  nodes and about 30 s.
- **K elements warned of an incomplete set of couplings** with only victim-to-neighbour terms. Fix: the
  neighbour-to-neighbour coupling added.
- **The DRAM end's operating point failed** gmin and source stepping: its pre-driver read its inputs by a
  tanh threshold 10 mV wide, steep enough to make Newton's steps stiff. Fix: the inputs read as shares of
  VDDQ, clamped to 0..1, and rounded by the two pre-driver poles.

## lane bench
- **The stand-in lane stalled.** On the behavioural stand-ins with the bench's channel and DRAM models
  together, the time step collapsed to about 2 fs at 21.9 ns and the run never ended; either model with
  an early copy of the other ran. Not resolved: the transistor lane does not stall, and the stand-ins
  are no longer in any sign-off run (bench/standins/standins.toml keeps them runnable).
- **No operating point at ff, even without the keepers.** The lane's operating point still failed at
  ff; with the MOS gate loads (drain, source and bulk on one rail) of strobe_delay and tx_driver
  swapped for ideal capacitors it converged, so these loads make the DC problem hard for the
  BSIM-CMG model, while the transient is well behaved. Fix: the lane transient starts from the
  powered-down state (`uic`) with every supply ramping up in 200 ps and 2 ns of settling before the
  first burst, rather than from an operating point; only the Vref node starts at its code's value,
  since the DAC's 100 fF takes tens of ns to charge through the tap tree and would still be moving
  during the read burst. The loads themselves were kept: they track the process corner, where ideal
  capacitors add the spread of the capacitors to the devices'.
- **A one-bit write error read as seven.** With one bit flipped, the write eye's margin was zero but for
  rounding, so the sampler took that eye's "centre" at a phase of no meaning. Fix: a write eye lower than
  1 mV or narrower than 0.02 UI counts as closed, and the sampler falls back to the means.
- **CPU figure missing:** ngspice prints "Transient analysis time =" with no unit. Fix: the parsed name.
- **One flipped write bit counted as 64 errors:** in a closed eye the tied negative margins picked a
  wrongly aligned phase. Fix: the write sampler falls back to the phase of the largest separation of the
  means of ones and zeros; a test covers it.
- **An eye test read 132 mV for 120:** the weak bit sat next to a bit of the same value, whose edges
  lifted the worst case. Fix: the test's weak bit is isolated and wide.
- **Read errors with every wire load doubled** (sign-off run of commit c8da564): 7 of 127 read bits at
  tt and 1 at ss. Cause: the strobe delay line carries a wire load on each of its stage and unit nodes,
  so doubling them slows every code; at the delay codes set by hand for nominal wires the strobe lands
  51 ps (tt) and 53 ps (ss) after the read eye's centre, near its edge, while the eye itself moves
  little (192.7 to 195.7 mV and 0.789 to 0.780 UI at tt). Not fixed yet: read centring by the logic
  retrains the code at each point; the row stays open (signoff/pending).
- **No centre code at ff in the same phase** (same run): at code 60 of 63 the strobe lands 19.7 ps
  before the read eye's centre at ff, and the centre would need about code 67. The lane still reads
  every bit at ff; the centre one UI earlier (about code 18, the other slicer's phase) is in range, and
  training is to pick it. A line with more fixed delay would centre both phases at every corner.


## lane model (model/, meas/characterise.py, bench/model.py)
The figures of these notes come from working runs at tt with the lane run's header and netlist
(scratch, not kept) and the lane run `signoff sim signoff/dataslice.toml lane --corner tt -j 1
--at cwire=0.15e-15` of commit 5ec070e.
- **Read pad levels 20 mV high in the model.** Edge responses measured alone from settled levels (a
  fall after 2 ns of ones, a rise after 2 ns of zeros) put the model's pad some 20 mV above the
  transistors' in the lane's PRBS, for ones and zeros alike; a block run of the same read path driven
  by the lane's PRBS matched the lane within 2.6 mV rms, so the superposition, not the block run, was
  wrong: the path is not linear (the termination's legs), and the fall settles slowly (0.364 V 1 ns
  after the edge, 0.331 V after 5 ns). The read eye at the slicer input came out 11 % low. Fix: the
  two edge responses are fitted by least squares to a PRBS7 record of a seed of their own (24 UI
  each, older edges as a settled step); the model's read eye is now within 1 % in height.
- **Vref DAC sweep in Gray order failed.** To speed the DC sweep (40 s, gmin stepping at every code),
  the code was stepped in Gray order; ngspice then failed ("Transient op failed") after 12 points.
  Fix: back to the binary order.
- **Slicer timing run took 327 s:** its input was a PWL of 12,500 points, each a breakpoint. Fix: a
  damped SIN source (20 s).
- **Strobe run over 10 minutes** with the demux as the load of out. Fix: the demux's input inverter
  (2/2 fins) stands for it. A largest step of 2 ps cut the run to 317 s (delays 0.9 ps later on average
  than at 1 ps, tt) but aborted at ff ("Timestep too small" on a code buffer node at the first code
  change; model bench, `signoff sim signoff/dataslice.toml model -j 2`): back to 1 ps, as the delay
  bench found for this line.
- **Slicer offset changed sign with the clock's edge:** +2.9 mV with 20 ps clock edges, -2.9 mV with
  8 ps. Not a design change: the model takes the figure of its run, whose clock edges are near those
  of the delay line's outputs.
