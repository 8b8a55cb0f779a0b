# Design failures met, with cause and fix

One note each: what was seen, why, and what changed. Grouped by block; newest last in each group.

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
- **CPU figure missing:** ngspice prints "Transient analysis time =" with no unit. Fix: the parsed name.
- **One flipped write bit counted as 64 errors:** in a closed eye the tied negative margins picked a
  wrongly aligned phase. Fix: the write sampler falls back to the phase of the largest separation of the
  means of ones and zeros; a test covers it.
- **An eye test read 132 mV for 120:** the weak bit sat next to a bit of the same value, whose edges
  lifted the worst case. Fix: the test's weak bit is isolated and wide.
