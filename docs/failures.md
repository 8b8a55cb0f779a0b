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
- **Merged per-stage binary loads were not monotonic** (trial netlist, hand run at tt with static codes,
  not kept): each stage carried bits 0..5 as nets of 1..32 fins. Every net has its own wire load and
  keeper, a constant that does not scale with the bit, and with a 1-fin LSB it outweighed the binary
  step (the cause as reasoned, not isolated by a run): code 15 gave 130.4 ps and code 16 125.1 ps. Fix: one LSB net for the whole line, 36-fin units
  (large against a net's wire), nets placed so that a carry loses at most two nets' constants.
- **A bit once set stayed set** in the one-transient bench (trial netlist, hand run at tt: codes 16 to
  31 all about 186 ps): the load gates' drains were on the code-complement line (to avoid a load with
  drain and source on one net), and when the bit turned off, the loads, their gates still following
  the stage, held that line low against its 2-fin buffer, so the switches never opened. Fix: the
  drains on vss_ld, tied to vss by one always-on device.
- **MOS-capacitor loads and the operating point** (trial netlists, hand `op` runs): loads with drain,
  source and bulk on one net gave singular-matrix warnings on their internal nodes during gmin
  stepping even with a driven gate; without keepers, the floating load gates made dynamic and true
  gmin stepping fail (source stepping then converged). Gate-driven varactor loads (no floating node)
  switched only as much capacitance as they kept when off (at tt, 32 fins: 6.7 ps on, 6.5 ps off
  against a 3-fin stage), which would have doubled the code-0 delay. Fix: a keeper per net and the
  vss_ld drain rail; in the delay bench dynamic gmin stepping completes at tt, ss and ff at both wire
  loads with no singular-matrix warning (a hand `op` of the line alone at ss still showed one, on a
  load's internal node).
- **Shared-node loads (binary switches onto one load per stage) were far from linear** (trial netlist,
  hand run at tt): the first code step was 43 ps and the later ones about 1.6 ps. Not used.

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

