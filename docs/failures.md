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
- **Switches that the ZQ replica could not copy.** The 20-fin pmos / 2-fin nmos pull-up switch and
  the 14 / 2-fin pull-down switch of the 1X leg have no integer one-sixth, so a replica at one sixth
  of the conductance could not be built from the same devices. Fix: the switch sizes fixed so that the
  replica is exactly a sixth (pull-up pmos 24 w, nmos 6 w; pull-down nmos 18 w, pmos 6 w; 1000 / w ohm), pre-drivers
  resized for the larger gates; 40 ohm now falls at code 33 at tt (driver bench).
- **Duty-cycle distortion and dead time hidden by a mean.** The driver bench printed only the mean of
  the rising and falling din-to-pad delays; they differed by 43 / 54 / 37 ps (tt / ss / ff), 0.3 to
  0.43 UI at the pad, and both leg blocks were off together for 31 to 66 ps. Cause: the open-loop
  break-before-make lock (cross-coupled NOR2s fed through four loaded inverters) delayed every
  turn-on by the length of its chain, and the two sides had different depths (8 stages to the
  pull-up gate, 7 to the pull-down gate). Fix: no lock; three stages from din on either side, the
  last two of each skewed to turn off fast and on slowly, the first stages sized to balance the
  pad's rise against its fall; the bench now prints both delays, their skew, the dead time, the
  overlap and the crowbar current. 186 devices became 138.
- **Overlap on the falling edges in the first skewed cut** (scratch runs of the edge instance, tt):
  with a 6-fin AOI22 pmos and a 60-fin phase inverter nmos, the pull-up turned off 6.7 ps after the
  pull-down turned on (a 7 ps overlap at the switches' thresholds, 5 uA of crowbar). Cause: the
  pull-up's phase drives 630 fins of AOI22 inputs, slower than the pull-down's 252. Fix: a stronger
  upd inverter nmos (120 fins) and AOI22 pmos (7 w), a slower dnd NOR2 and a weaker NAND2 nmos in the
  pull-down legs. (The 5 uA carries a sign error: the driver bench then took min(ipub, ipdb) of
  the legs' resistor currents, which reads negative while both blocks conduct; see the note 'The crowbar figures measured nothing' under tx_driver's lock and its turnarounds, below.
  The overlap in ps is a timing measure and stands.)
- **Termination on before the pull-downs released.** tx_en's inverse went straight to the pull-up
  legs' termination select, bypassing the lock: with din low the termination turned on 19 ps before
  the pull-downs released, 7.2 mA from VDDQ to ground. Fix: the select is tsel = NOR(ten, dnd), so
  it rises only after the pull-down phase has fallen and reaches the pull-up gates through as many
  stages as dnd reaches the pull-down gates; bench/term.sp prints the crowbar peak. (How the
  7.2 mA was read is not recorded; the crowbar peak that bench/term.sp printed from then on took
  min(ipub, ipdb) of the legs' resistor currents and carries a sign error: see the note 'The crowbar figures measured nothing' under tx_driver's lock and its turnarounds, below.)
- **The interlocked termination came on slowly.** The first tsel NOR2, 2-fin series pmos into the
  630 fins of AOI22 inputs, gave settle_ns = 0.53 ns at tt in bench/term.sp (0.074 ns before the
  interlock), half the specification's 1 ns. Fix: 24 / 12-fin series pmos (12 fins on dnd):
  0.15 ns at tt, 0.20 ns at ss, 0.13 ns at ff, crowbar peak 2.4 / 1.3 / 7.6 uA. (The crowbar peaks
  carry a sign error: min(ipub, ipdb) of the legs' resistor currents, which reads negative while
  both blocks conduct; see the note 'The crowbar figures measured nothing' under tx_driver's lock and its turnarounds, below, and the term
  bench's figures at the switches' rail terminals in tx_driver's header. The settling times stand.)
- **The clock duty moved the mux's data.** Each window opened on one phase's rising edge and closed
  on another's falling edge (window 0 = ck0 AND ck270), so at 53 % duty adjacent windows overlapped by
  21 ps and dout came 8 to 11 ps late. Fix: windows from rising edges only (window k = ck_k AND NOT
  ck_(k+90)), gates skewed to close fast and open slowly; the mux bench runs 50 % and 53 % duty side
  by side and prints dout's shift and the windows' overlap.
- **Thresholds lost between analyses.** In the driver bench the switch thresholds measured in the
  code sweep's plot were not found after the edge transient opened a new plot ("vector vthp is not
  available"), so the dead time and overlap measures failed. Fix: the values carried as control
  variables (`set vthn_s = "$&vthn"`).
- **Edge times not stored in the mux bench.** `let tw$dc[$&j] = te` read `$dc[...]` as an indexed
  control variable and silently stored nothing, so the 53 % against 50 % shift printed 0. Fix: the
  vector named in full in each branch (`let tw50[$&j] = te`); `vector(n)` also counts 0..n-1, so the
  vectors start as `vector(40)*0`.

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
- **Word framing not fixed after a strobe restart.** The demux's divide-by-two had no reset, so it
  restarted in either state and the first word could begin on either of two bit pairs. Fix: port
  `en` resets the divider and the output flip-flops (NAND2 / NOR2 in their latches); the rule for
  the first word after en rises is in the block's header, and bench/blocks/rx_demux.sp checks it at
  two en rises (0 of 56 bits wrong at tt, ss and ff, `signoff sim bench/blocks/blocks.toml
  blk_rx_demux --corner C -j 1 --at cwire=0.15e-15`).
- **Odd slicer in evaluation through every write.** With the strobe idle low, strobe_delay's outb (the
  complement of out) sat high, so the odd slicer stayed in its evaluation phase outside reads. Fix: dq_slice ties
  strobe_delay's new `en` to rx_en, which holds out and outb low. The lane runs it: rx_en is 0 through
  the write and rises at 18.0 ns (bench/lane.py), and the gating is measured on its own by
  bench/blocks/strobe_delay_en.sp.
- **Demux too large for the lane's cost.** Eight master-slave flip-flops, every latch with a keeper
  and five with reset gates, took 180 of the lane's 717 devices, the largest block (the lane's CPU
  time goes with devices x time points x Newton iterations). Fix: the two flip-flops on clk2's rising
  edge became latches open while clk2 is low, since their outputs are only taken while clk2 is high;
  the divider takes c2_b as its input (no inverter of its own); keepers stay only on the latches that
  the idle clocks (both low) leave undriven. 104 devices, the same framing (the block bench, with a
  third en rise while the clock is stopped low: 21 words, 0 bits wrong at tt, ss, ff and tt with the
  wires doubled, commit 8b58d60).
- **Slicer offset table wrong.** The header gave the 16-fin nmos latch 3.0 mV sigma, the input pair's
  figure; 12 mV x sqrt(2/16) = 4.2 mV. Fix: the table recomputed from the sizes with referral
  factors, the nmos latch pair 61.5 % of the variance (a calculation; the offset bench is not built).
- **Slicer trip point of the block run off by more than 2 mV.** In the regeneration run (one
  rx_slicer and the demux, inputs stepped between decisions, tt, nominal wire load), an input 2 mV
  below the trip point that the bring-up's vernier run gives (+2.48 mV) was decided as a 1, so the
  trip point in that run lies below +0.48 mV. Cause not established: the vernier run fits one trip
  point to a sine whose kickback and decision history it averages; the regeneration run steps the
  input 150 ps before each edge. Fix: the regeneration run uses inputs of 5 mV and more about that
  trip point (meas/regeneration.py); the read margins are taken against it and say so.

- **A shared ramp measured the wrong threshold.** The first offset bench ramped the pad up and
  down under both slicers and read a trip point and a hysteresis of 2 mV at the pad (about 5 mV
  at the slicer input) per slicer (working runs of that first bench; no run of it is recorded); with the odd slicer's clock held low the even slicer showed no
  hysteresis and a trip 1.5 mV away. Cause: each slicer's threshold follows the other slicer's
  last decision (the other's precharge, as its clock falls while this one's rises, kicks the
  shared preamp outputs through its input pair, and the kick's differential part depends on which
  of its sp / sn was low), and on a common ramp the slicer that flips second always sees the other
  already flipped, so its up and down trips are the same conditional one. Fix: the bench forces
  the other slicer's decision just ahead of every measuring edge (a 65 ps step of the pad by 10 mV
  or more, below or above) and finds each slicer's trip after the other's 0 and after its 1 by
  bisection; the offset is their mean, the hysteresis their difference (bench/offset.py).
- **Offset bench's time step.** With a largest step of 2 ps the odd slicer's trip on seed 1 moved
  by 1.7 mV at the pad against 0.5 ps (1.5 ps: 0.4 mV, 1 ps: 0.05 mV); the bench runs at 1 ps.
- **Slicer offset over the limit, and the latch not the lever.** The offset bench (20 seeds, tt)
  gave 16.3 mV worst after Vref training (the row allows 15), one slicer's sigma 7.3 mV
  (the offset bench at tt on commit d0426e3's netlists). Runs with mismatch on one device pair
  only showed the nmos latch pair's share nearly independent of its own size (4.5 to 5.2 mV sigma
  at 16, 32 and 64 fins on a 64-fin pair): its threshold reaches the input multiplied by the ratio
  of its gm to the input pair's, which falls as xp / xn collapse, and a wider latch adds to their
  capacitance. A wider pair and a stronger tail divide it down (3.1 mV with a 128-fin pair and a
  96-fin tail). Fix: 128-fin pair, 32-fin nmos and 24-fin pmos latch, 96-fin tail, 8-fin
  precharge; 9.9 mV worst at tt, 10.2 mV at ss, 9.7 mV at ff, one slicer's sigma 4.1 mV
  (the offset bench at tt, ss and ff, commit cd487df). Clk-to-q at 5 mV: 45.5 ps at tt
  against 41.2 ps before in the same block bench.
- **Cross-slicer hysteresis.** The same kick leaves each slicer's threshold lower after the other
  slicer decided 1 than after it decided 0: 3.9 to 6.0 mV at its input with the sizing before
  (tt), 1.1 to 2.7 mV with this sizing (tt; ss 0.9 to 2.5, ff 1.4 to 2.8; the offset bench,
  `signoff sim signoff/dataslice.toml offset --corner C -j 1`, at commit cd487df, before the
  junction geometry and the Vref DAC in the bench; the sizing before on commit d0426e3's
  netlists; today's figures: Known limits, Kickback): about +-1 mV of threshold that
  follows the previous bit, which Vref training cannot remove. Equalising pmos between xp / xn
  and sp / sn during precharge did not reduce it (10 seeds); 12-fin precharge pmos with a larger
  clock buffer doubled it. Not fixed; the offset bench prints it (hysteresis_mv).
- **Kickback dip not cured by the loads.** The chain bench's new kickback figures: the slicer
  inputs' common mode dips by 98 mV (either input by 136 mV) within 60 ps after a strobe edge with
  4 kohm loads and 32-fin slicer pairs; 2 kohm with twice the current cuts that to 78 / 118 mV
  (`signoff sim bench/blocks/blocks.toml blk_rx_front --corner tt -j 1 --at cwire=0.15e-15`,
  on commit d0426e3's netlists, before and with the old 2 kohm loads). Cause: the dip comes from the
  kicking slicer's input pair (its channel forms and xp / xn fall in about 10 ps), faster than the
  outputs' RC, so it is set mostly by the slicers' gate charge against the output capacitance;
  the load resistance sets the recovery. With the 128-fin slicer pairs (for the offset) and 1 kohm
  loads at four times the current (the same 9 GHz and gain), the dip is 137 / 186 mV
  (the same block bench, commit b854130's netlists). 500 ohm at eight times the current cut a working deck's dip by
  a quarter (100 to 77 mV), and two 64-fin neutralising capacitors from the inputs to the slicer's
  clock by a quarter too; neither was kept. Not cured: the dip lasts about 10 ps while the kicking
  slicer integrates (its effect is in the measured offset and clk-to-q) and has recovered by the
  other slicer's sampling edge, 125 ps later.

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
- **Vref DAC's DNL read only one side.** In bench/blocks/vref_dac.sp, `maximum(abs(a), abs(b))`
  makes one complex number of its two arguments in ngspice, and echo printed its real part: dnl_mv
  took the largest step's error and never the smallest step's. At ss the pmos tree's first run (`ngspice -b` outside signoff on a copy of the
  sign-off deck) printed dnl_mv 0.0057 with step_min_mv 0.042 mV under lsb_mv. Fix: both errors
  compared with `if`; the settling measure now also counts a departure on either side of the final
  value and fails the run when vref has not settled by the end of a longer (120 ns) transient.
- **Vref DAC too large for the lane's cost.** Its tree of transmission gates took 276 devices, the
  second-largest block. Fix: three levels of 4:1 pmos switches with 2-to-4 decoders, 144 devices
  (the taps sit at 60 % of VDDQ or more, so pmos alone pass them); settling 0 -> 63 / 63 -> 0 is now
  7.6 / 15.6 ns at tt, 13.2 / 26.2 at ss, 4.6 / 9.3 at ff (blk_vref_dac, each corner).
- **Vref did not follow a fast VDDQ step as the read levels do.** All of Vref's 100 fF went to vss,
  while the read levels at the pad ride on VDDQ (the termination is to VDDQ). On a 35 mV step of
  VDDQ in 100 ps at code 24, Vref took 0.047 (tt), 0.026 (ss) and 0.082 (ff) of VDDQ's fractional
  change 0.1 ns after the edge, and was up to 25.5 mV off VDDQ's share for several ns
  (`signoff sim bench/blocks/blocks.toml blk_vref_dac --corner C -j 1 --at cwire=0.15e-15`, commit
  a1d1358). Cause: tens of kohm of tap and tree into a capacitor to
  vss alone, so above about 15 MHz Vref held still. Fix: the decoupling split 76 fF to vddq, 24 fF
  to vss, so that the capacitive share, with the parasitics (about 3.7 fF to vddq, 5.5 fF to vss),
  equals the DC share at code 24 (0.733); half and half gave 0.67 at tt. Now 0.997 / 1.010 / 0.982,
  at most 0.27 / 0.50 / 0.50 mV off, settling and DC figures unchanged (the same block bench at commit
  7e24744).

- **Merged per-stage binary loads were not monotonic** (trial netlist, a run of `ngspice -b` outside signoff at tt with static codes,
  not kept): each stage carried bits 0..5 as nets of 1..32 fins. Every net has its own wire load and
  keeper, a constant that does not scale with the bit, and with a 1-fin LSB it outweighed the binary
  step (the cause as reasoned, not isolated by a run): code 15 gave 130.4 ps and code 16 125.1 ps. Fix: one LSB net for the whole line, 36-fin units
  (large against a net's wire), nets placed so that a carry loses at most two nets' constants.
- **A bit once set stayed set** in the one-transient bench (trial netlist, `ngspice -b` outside signoff at tt: codes 16 to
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
  `ngspice -b` outside signoff at tt): the first code step was 43 ps and the later ones about 1.6 ps. Not used.

## channel and DRAM models
- **`vm()` and `vdb()` not parsed in `.meas ac`** by ngspice-45, and `find v(x)` returned the real part.
  Fix: a `.control` block with `let` on `mag(v())`, `meas` on that vector, and `echo`.
- **First channel cut too heavy:** 86 sections and 2067 nodes took 92 s of CPU per 40 ns. Fix: a shorter,
  lossier board, the DC resistance lumped once per segment, fewer loss branches on the neighbours: 896
  nodes and about 30 s.
- **K elements warned of an incomplete set of couplings** with only victim-to-neighbour terms. Fix: the
  neighbour-to-neighbour coupling added.
- **Skin law without a cross-section:** the board's R_ac was 172 times its R_dc at 4 GHz (1.2 kohm/m
  against 7.1 ohm/m), so the sqrt(f) law held down to 100 MHz, and the skin ladder's internal
  inductance lifted sqrt(L/C) to 74 ohm at DC and 58 ohm at 100 MHz. Cause: R_dc and R_ac set apart,
  not from one trace. Fix: R_dc, R(f) and the internal inductance from one microstrip cross-section
  per trace (bench/models/channel.py), the skin law leaving R_dc where the skin depth is half the
  copper thickness.
- **Hammerstad and Jensen's high-frequency resistance carried down to f_skin made the internal
  inductance too large** (trial fits of the narrow board trace): a ladder fitted to 2 R_s K_i K_r / w
  from 121 MHz had 490 to 600 nH/m of internal inductance at DC against 216 nH/m of external, and
  sqrt(L/C) 70 ohm at 1 MHz; even held to the strip's own DC value (mu0 t / 3w) the ladder could not
  follow the sqrt(f) law above 1 GHz. Cause: a causal R-L ladder's DC inductance is fixed by its
  resistance's rise (the Kramers-Kronig relation), and that formula is for a skin depth well below
  the thickness. Fix: the strip's own internal impedance with its current on both faces,
  (kt/2) coth(kt/2), its excess over R_dc scaled by their factors; 46.6 ohm at DC, 40 ohm at 4 GHz.
- **Far-end crosstalk near zero with k_L above k_C:** the K elements coupled only the external
  inductance L0, so the effective inductive coupling was k_L L0 / L_tot = 0.057 against k_C = 0.05
  once the internal inductance was in the ladder. Fix: K = k_L L_tot / L0, so that the mutual
  inductance is k_L of the section's whole inductance (the internal inductance itself does not
  couple).
- **The pulse-against-FFT test passed with k_L and k_C swapped:** it compared ngspice with ngspice on
  the victim alone. Fix: the netlist against a numpy cascade of the segment values, with NEXT and
  FEXT as complex numbers, and far-end crosstalk against the weak-coupling law; both shown to fail on
  swapped copies of the generator (tests/test_channel_abcd.py).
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
- **Lane transient over its CPU budget:** 4.3 to 5.1 CPU s a bit in the sign-off run of commit
  67bae2e (target 2). Cause: the transient's cost goes as devices x time points x Newton iterations
  (717 BSIM-CMG devices, 41,736 time points at a 1 ps largest step, 3.15 iterations a point at tt);
  Newton's tolerances barely matter (reltol 5e-3 and abstol 1e-10 A: 4 to 9 % fewer iterations in
  scratch windows of the deck, waveforms within 0.3 mV), and a 2 ps step had moved the write mask
  margins by 5.6 and 16.6 % when they were 21 mV and 0.075 UI. Fix: rx_demux on 104 devices
  (its note above), the write burst from 1 ns (0.8 ns after the ramp), the run's end at 37.65 ns,
  a 2 ps largest step and those tolerances; with the present driver's margins (68.7 mV, 0.448 UI)
  every figure moved by less than 2 % against the lane of commit d0426e3 at tt and against the same
  deck at 1 ps (the 2 ps step alone moved the mask margin's width by -1.96 %, the most), and the
  transient took 0.48 of its CPU time, 21,384 time points and 70,459 iterations (docs/cost.md: 1.28
  against 2.65 CPU s a bit, runs an hour apart on this machine with about seven cores busy). The
  same deck ran at ff and ss without a time-step failure, 0 errors at each (1.13 and 1.05 CPU s a
  bit; at ss a read eye of 159.0 mV x 0.778 UI, where the 1 ps sign-off run of commit 67bae2e had
  159.1 mV x 0.777 UI; lane points at ff and ss, commit 96b18e1).
- **One flipped write bit counted as 64 errors:** in a closed eye the tied negative margins picked a
  wrongly aligned phase. Fix: the write sampler falls back to the phase of the largest separation of the
  means of ones and zeros; a test covers it.
- **An eye test read 132 mV for 120:** the weak bit sat next to a bit of the same value, whose edges
  lifted the worst case. Fix: the test's weak bit is isolated and wide.
- **Read errors with every wire load doubled** (sign-off run of commit c8da564): 7 of 127 read bits at
  tt and 1 at ss. Cause: the strobe delay line carries a wire load on each of its stage and unit nodes,
  so doubling them slows every code; at the delay codes fixed in the deck for nominal wires the strobe lands
  51 ps (tt) and 53 ps (ss) after the read eye's centre, near its edge, while the eye itself moves
  little (192.7 to 195.7 mV and 0.789 to 0.780 UI at tt). Not fixed yet: read centring by the logic
  retrains the code at each point; the row stays open (signoff/pending).
- **No centre code at ff in the same phase** (same run): at code 60 of 63 the strobe lands 19.7 ps
  before the read eye's centre at ff, and the centre would need about code 67. The lane still reads
  every bit at ff; the centre one UI earlier (about code 18, the other slicer's phase) is in range, and
  training is to pick it. A line with more fixed delay would centre both phases at every corner.


## ZQ calibration (zq_replica, zq_comparator, zq_vref, the zq bench)
The figures of these notes come from working runs of the ZQ characterisation decks
(meas/zq_char.py) and short scans of the comparator at tt while it was designed, which were not kept.
- **Comparator stuck in its operating point.** The NAND set-reset latch has a metastable DC solution
  (q = qb = 0.31 V at tt), which the operating point found, and the transient then stopped at the
  first clock edge ("timestep too small"). Fix: the characterisation deck starts both latches from a
  decided state (.ic), as a latch holds its last decision in the slice.
- **"Timestep too small" as the StrongARM fires.** With a largest step of 5 ps or more the BSIM-CMG
  devices failed to converge about 30 ps after a rising clock edge (named nodes: the clock pin or the
  first clock inverter), with trapezoidal and with gear integration, and with looser tolerances; an
  inverter chain alone ran at 50 ps. Fix: a largest step of 2 ps in the comparator deck (about 95 CPU s
  of the bench's 150 s at tt).
- **Kickback offset of about -7 mV.** The first comparator had its 64-fin input pair straight on its
  pins: the pair's drains rise by the supply in some 20 ps as it fires, and the charge kicked back
  through the gate-drain capacitance moved inp (behind the ZQ node's 120 ohm) but hardly inn (on the
  divider's 1 pF), so inp read high: the trip point sat between -9 and -6 mV against an ideal VDDQ/2,
  more than one code's node step (about 5 mV). Fix: equal RC filters (2 kohm, then 100 fF; 200 fF
  after the pair grew) on both inputs inside the comparator, so that the kick lands on equal local
  capacitors whatever drives the pins: the trip point moved to within +-0.5 mV for 0, 120 ohm and
  1 kohm of source resistance.

- **A shorter comparator ramp moved the down trip at ss.** With the ramp coarse (1 mV a cycle)
  outside -3..+1 mV both ways, the trip points at tt and ff came out as before but the down trip at
  ss moved by one 0.2 mV step (offset -0.37 to -0.27 mV; codes unchanged). Cause: zq_vref's node
  settles from the two comparators' kickback over the deck's first 60 to 150 ns (1.27 mV at tt,
  0.89 mV at ss, a time constant of some 12 ns at tt and longer at ss), so a trip taken earlier sees
  another Vref; the up trip is taken while it still settles (about 0.1 mV from its final value).
  Fix: the up ramp keeps the fine step from its start (its trip at the same instant and input as
  before); the down ramp is coarse outside the window. The down trip at ss still moves by that step
  (docs/cost-bringup.md); a deck whose Vref had settled before either trip would measure both
  without it. Runs: the comparator decks of the base model runs' corners, run again outside signoff; not kept.

## logic (ip/rtl, bench/logic)
- **A receive burst that never ends on the lane.** The first top declared a burst done after a fixed
  64 clk2 cycles; clk2 runs only while the strobe does, which in the lane bench's read burst (strobe
  from 20 ns plus the flight time to the record's end at 39 ns) is about 37 cycles, so
  every burst would have timed out there (the bench's harness first ran clk2 on while rx_en was
  high and hid it). Fix: the receive side is done once the nibble holding its last checked bit is in
  (DoneBits after the alignment in use), and the harness stops clk2 after the model's stream.
- **A stuck comparator read as a resistor out of range.** Waiting only for the first level of each
  pass (0 at pull-up all-off) lets a comparator stuck at 0 through, and the pull-up pass then ends
  with no flip (fail_why 1, not a time-out). Fix: two level checks first (0 with the pull-up off, 1
  with the pull-up on over the pull-down off), each with its time-out (cmp_stuck_0 and cmp_stuck_1
  cases of the logic bench).
- **Reset test checking 2 of 8 outputs.** The port list parser took the `);` inside a port's comment
  in zq_cal.sv as the list's end. Fix: comments stripped before parsing; a pytest holds zq_cal's
  parsed ports to its documented port list, and another feeds a module with an unreset output.
- **Tests after the first stopped.** cocotb ends a test's clocks and coroutines when it ends, so the
  state-carrying tests of tb_top ended with "simulation ended prematurely". Fix: each test starts
  the clocks and the bench's processes again (the design keeps its state).
- **Alignment missing a narrow eye.** The alignment search stepped every 8th code from (32, 32); on a
  stand-in lane whose passing Vref codes were 18 to 22, no point of its grid read the burst's start
  intact, and training failed at the alignment step while the centring's grid (every 4th code)
  would have found the eye.
  Fix: the alignment searches every 4th code, centre outwards from the initial codes.

- **Vref 12 mV low at start-up.** Under `uic` the `.ic` on the Vref node alone did not hold: in the
  lane run at tt before this change Vref read 12 mV low at 0.5 ns and 0.6 mV low when the read
  started. Cause: the DAC's tap tree started at
  0 V and took its charge from Vref's 100 fF, and the supplies' 200 ps ramp from 0 pulls the string's
  taps to ground while it lasts. Fix: a short operating point of the DAC alone at the corner and code
  (`vref_op.sp`, its node names read from ngspice's own listing), and an `.ic` on every node of
  `xdut.xvref`. Left (lane run at tt of commit 56c733c, `--out build/lane_final_1ps`): 7.3 mV low at
  0.5 ns and 0.4 mV when rx_en rises, since the taps still follow the ramp; over the read Vref moves
  -1.3 to +0.3 mV, from the preamp's coupling once rx_en rises. A 2 ns trial of the same deck with
  vddq present from t = 0 (not adopted) still read 2.3 mV low at 0.5 ns: that part is charge drawn by
  the preamp's input devices on the vref net as they power up, outside the DAC.
  No longer so: since the DAC's 1.5 pF of decoupling behind its low-resistance string (commit
  3e0fb56), the same `.ic` start reads -0.54 mV at 0.5 ns, 0.00 mV when rx_en rises and -0.22 to
  +0.12 mV over the read at tt (the clean-clone sign-off run of commit 32ed6cb, its lane point's
  `detail:` line); the `.ic` on every node of the DAC stays.
- **The write sampler hid the driver's duty-cycle distortion.** It sat at the write eye's own
  centre with a threshold moved at every delay, so the eye read 79.8 mV x 0.79 UI (half-height, about
  its own centre) at tt (a lane run at tt with that sampler, `--out build/lane_step1ps`). At a fixed
  VrefDQ from the DC levels (0.7495 VDDQ, 0.525 V) and a fixed phase the same waveform's eye is
  54.6 mV x 0.46 UI, and the 60 mV x 0.2 UI mask clears it by 21.3 mV and 0.075 UI (lane run at tt of
  commit 56c733c, `--out build/lane_final_1ps`). Cause: the driver's falling edge reaches the pad
  43 ps after its rising edge (133.2 against 90.5 ps from the mux window to 0.75 VDDQ, same run), and
  the slow fall keeps the zeros from settling, which lifts the eye's centre to 0.547 V, 22 mV above
  the mid-point of the DC levels. Change: the bench's write sampler is now a DRAM's (fixed phase and
  VrefDQ, a mask), and prints the write eye and the mask margin; the driver itself is unchanged.

- **The wake from idle took 6.55 us (tt) and 6.75 us (ss) against the specification's 5 us.** The
  warm start reran the whole ZQ sweep from all-off and all-on (about 1,200 cycles, 2.4 us) and the
  read centring's refinement walked each passing run one code a burst, 83 and 87 bursts of about
  50 ns (model bench runs of commit 38a92a9, at tt and ss).
  Fix: on a warm start zq_cal runs a tracking calibration from the stored codes (three comparator
  reads a pass when nothing drifted: 81 cycles against 1,197), and the refinement, cold and warm,
  finds each edge in steps of 4 codes and then by bisection (about n / 4 + 2 bursts for a run of n
  codes). The figures after it are in docs/model.md (the worst case).
- **Bursts started before the Vref DAC settled.** The burst engine waited 4 cycles after setting the
  codes, so rx_en rose 12 ns after them (and the strobe 3 ns later in the bench), while the DAC,
  loaded by the preamp's 48-fin gate, takes 13.9 ns to settle to 1 mV after a four-code step and
  26.5 ns after a full-scale step at ss (`signoff sim bench/blocks/blocks.toml blk_vref_dac --corner
  ss --at cwire=0.15e-15 -j 1`, commit 130afce), and training moved
  Vref by up to 60 codes between bursts (the alignment search's rows, the jump from the map's last
  row to its centre). The lane model takes the DAC as settled, so the logic bench could not see it.
  Fix: a short wait (rx_en 22 ns after the codes) for Vref steps of at most 4 codes and a long one
  (42 ns) for larger steps and the first burst of a start, 1.58x the settling at ss each; the cold
  training at 8-bit width on the tt case model went from 24.47 to 24.85 us with 288 bursts instead
  of 341 (the refinement above).
- **The refinement's centre one code high when a run reached code 0.** When the downward walk passed
  at code 0, the centre (lo + hi) >> 1 was taken from lo's register before it held 0 (the code
  before it, 1): the warm start of the tt model run of commit 38a92a9 ended at delay 15 for the run
  0..29, whose middle is 14 (its trace). Fix: the new refinement takes the centre from the edge
  just found; that warm start now ends at delay 14, as the cold training.

- **The checkers' counts too deep for 2 GHz.** In the first run of the logic flow (logic flow,
  attempt 1, below) the word checker's bit count at Width 16 was a path of about 8 ns against
  clk2's 500 ps: prbs7_chk counted each compared bit with a saturating increment of its own, so a
  word made a chain of 16 increments of 16 bits (4 in the stream checker). Fix: the loop marks the
  compared and the differing bits, and each count adds their ones at once, saturating
  (min(count + n, CntMax), which is what n saturating increments give). Checked against the version
  before: Yosys's equivalence check (equiv_make, equiv_simple, equiv_induct) proves the two equal at
  Width 4 with 6-bit counters; at Width 16 it had not finished after 15 minutes and was stopped;
  300,000 random cycles in Icarus (clear, valid, masks and all-zero words at random) at Widths 16,
  8 and 4, with 16-, 6- and 5-bit counters (the short ones saturating), gave no mismatch of any
  output; the logic bench passes (32 cases, 0 failures: `signoff sim signoff/dataslice.toml logic
  --corner tt -j 1`, on the tree of commit 6764ef1).

## logic flow (flow/, bench/flow.py)
Attempts at the rows flow_setup_ss and flow_setup_ff (worst setup slack after routing, slow and
fast Liberty, 5 % derate; both at least 0). Attempts 1 to 5 ran flow/Makefile from this branch's
working tree before the flow's first commit, each in a build folder of its own; the reports of
attempts 4 and 5 were not kept in the project. In every attempt hold was met
at both corners (at least 11.2 ps), the router left 0 violations and the derate read back was 5 %.
1. RTL of commit aac53d0, the kit's RVT cells, the platform's adder map, 45 % utilisation,
   density 0.60, repair at ORFS's defaults, port budgets of 40 % (controller) and 50 % (2 GHz
   ports) outside: ss -6.673 ns, ff -2.798 ns (the chain of increments in prbs7_chk, above).
   71 CPU minutes, 36 of them in detailed routing after the repair had buffered the hopeless
   paths. Its final report stopped in the corners hook (report_units takes no redirection; fixed),
   so its figures come from the same hook run afterwards on its final layout and SPEF.
2. prbs7_chk counting at once (commit 6764ef1), LVT cells, Yosys's own adders, the port budgets
   of the committed SDC: ss -0.447 ns, ff -0.065 ns; 45 CPU minutes.
3. As 2, 35 % utilisation, density 0.50, setup repair on the worst 10 % of the violating endpoints
   without its last gasp: ss -0.453 ns, ff -0.080 ns; 39 CPU minutes.
4. As 3 with a site of padding either side of each cell (35 % and 0.50 with two sites in global
   placement: ss -0.462, ff -0.082; 40 % and 0.55 with one: ss -0.463, ff -0.081); 33 CPU minutes
   each. Padding and utilisation hardly move the detailed router's first two passes (about 10
   CPU minutes each, some 1,700 to 2,000 violations after the first).
5. As 4 (40 %, 0.55), LVT and SLVT cells: ss -0.189 ns, ff +0.006 ns; 34 CPU minutes. This is the
   configuration of the committed flow (figures of its own run in docs/flow.md).
What is left at ss after attempt 5 (72 endpoints, all on clk2): the word checker (15 endpoints,
worst -189 ps: last_q to the prediction, the compared bits' count and the saturating add in one
clk2 cycle), the stream checker (43, -187 ps: the window mask from the 12-bit compares of the
nibble count, then the same count), a register of the receive side named by synthesis (-175 ps),
and word_align (13, -130 ps: q_i, 250 ps after the edge by the port budget, through the four
16-bit pattern compares to the alignment). Closing them needs the receive side's RTL pipelined for
clk2 (the window mask and the done flag a cycle ahead, the checkers' per-word counts registered
before they are added, the aligner comparing a registered history), which moves the cycle at
which the results settle; kept pending.
On the logic as merged with the warm start (a larger zq_cal, read_centre and sequencer, all in
the 500 MHz domain), the clean-clone sign-off run of commit ea71869 gave ss -0.262 ns and ff
-0.035 ns of setup slack (hold +0.028 and +0.003 ns, 0 violations, derate 5 %): the placement
moved, and the fast corner's 6 ps of margin went. Both rows are pending; the same clk2 paths of the
receive side are the cause.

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
- **Crosstalk records did not settle** (the first crosstalk run, channel and DRAM model only, at tt;
  scratch, not kept). Started as the other block runs are, from the powered-down state (supplies
  ramped from 0, `uic`), the lines were still 0.6 mV below VDDQ and rising at 2 ns, so each record's
  rest level drifted, and a neighbour's falling edge left 0.7 mV after 24 UI of a 7 mV peak; the run
  cost 26 CPU s. Cause: the channel's slow loss branches (time constants of 1 to 2 ns) settle the
  power-up step slowly. Fix: the run starts from its operating point (it has no transistors), first
  edge at 0.3 ns, largest step 2 ps (1 ps gave the same records within 0.01 mV, 5 ps peaks 4 % low),
  one victim edge for the check instead of two, `.options klu`: about 6 CPU s. What the same slow
  branches leave after 24 UI (0.13 to 0.22 mV, 2 to 3 % of the peak) is ramped out of each record.
- **Delays short at the carries into bits 4 and 5 with a short code lead.** The delay bench with
  codes 0 to 31 in 375 ps windows and the code changing 62.5 ps (not 75 ps) before the sampled edge
  read out's delay up to 0.22 ps short at codes 16, 32 and 48 and up to 0.06 ps at code 8 (tt);
  outb, sampled 125 ps later, moved by at most 0.01 ps (a copy of the delay
  deck with the code lead changed, against the sign-off deck; not kept). Cause: the code lead (code 48 sits in a 500 ps window in both decks, and with the
  75 ps lead the same deck's delays moved by at most 0.01 ps, a second copy of the deck; not kept); the
  buffers of bits 4 and 5 drive 80 fins and more of switch gates, so those switches are probably
  still turning when the edge enters the line (not probed). Fix: the delay bench keeps one code
  every 500 ps with its 75 ps lead. The strobe block run changes its code 62.5 ps ahead, as before,
  with one code every 500 ps; its delays at those codes may carry the same shortfall.
- **The delay line's jitter from one `.noise` run of the whole line.** With the line biased at its
  switching point by a slow feedback from outb to in, the operating point failed (gmin and source
  stepping gave up, 25 s) or, with the feedback from n8, gave an output noise of 3.9e6 V at n8: every
  stage linear at once multiplies the first stages' noise by the chain's gain, which no edge sees.
  Fix: stage by stage (meas/noise.py), each stage's input held at its switching point and its own
  output noise read over its own slew; 0.29 ps rms at tt over 12 stages (the model bench,
  `signoff sim signoff/dataslice.toml model --corner tt -j 1` at commit 93ad4a7; docs/model.md,
  The worst case). Holding inputs with a
  stage two further on free still left long free chains, and each noise run's operating point took
  gmin stepping (66 CPU s for the line); a stage held at a rail where a chain would run three stages
  free, and the noise runs started from a first pass's operating point (.nodeset), took it to 18 s.
- **The preamp's output noise not band-limited by 100 GHz.** With the slicers precharging (the
  preamp's bias point) the output density was still 2.8 nV/sqrt(Hz) at 100 GHz, so an integral to
  100 GHz depended on where it stopped. Fix: the sweep runs to 1 THz and the density is weighted by
  the slicer's aperture (the transform of its input pair's g_m over its window): 1.77 mV against
  2.05 mV unweighted at tt (the model bench at tt, `signoff sim signoff/dataslice.toml model
  --corner tt -j 1` at commit 93ad4a7; docs/model.md, The worst case).
- **The 1e-12 crossing of the bathtub off by a quarter of a ps.** The jitter's Gaussian sampled on
  the 0.25 ps grid misplaced the crossing (its tail falls by a factor of six between samples at
  7 sigma). Fix: a 0.05 ps grid, each point weighted by the jitter's probability over its bin; the
  tests hold both ends within 0.05 ps of Q sigma.

- **Model one Vref code optimistic at the top of the read eye.** The self-test map's transistor
  points at tt (`make selftest-map` at commit 74fd699, one run folder a point, page
  `docs/selftest-map.md`): at Vref 49, delay 14 (the highest passing Vref code of the model's map
  at the trained delay) the transistors read bit 25 wrong, 1 of 127 bits, where the model reads all
  127; the model errs from Vref 50 (bits 13 and 25). The other four points agree (0 and 0). Cause:
  not found; the model's eye at the slicer input there is 10.6 mV x 0.111 UI against the
  transistors' 4.0 mV x 0.085 UI, so a few mV of model error move the edge by a code. No fix yet:
  the map's edges on the model are good to about a code, not exactly.

## worst case in the model bench (meas/noise.py)
- **A planted fault not caught.** In the clean-clone sign-off run of commit ea71869 the fault
  circuit_preamp_half_load trained the ss corner to delay code 40 (41 unpatched); there the DC sweep
  of the strobe delay line's held stages (stages1_op) found no trip point in its range, all five of its
  measures failed, and the model bench stopped before printing model_eye_height, so the fault counted
  as not caught. Cause: the sweep's fixed range does not hold every code's trip points. Not mended
  yet (signoff/pending); the same could stop an unpatched corner that trains to such a code.

## main job, cost report and imports (Makefile, report/perf.py, model/timing.py)
- **`make lane` stopped on a fresh clone before its plots.** Its recipe piped signoff's output into
  `build/lane-tt.log` before anything had made `build/`, so `tee` failed, make stopped after the lane
  had run, and the plots were never drawn; without `pipefail` a failed `signoff sim` would not have
  stopped it either. Fix: `mkdir -p build` and `set -o pipefail` in the recipe; the plotting step is
  one recipe (`plot_eyes`) that `lane`, `plots` and `check` share, and `check` draws its own run's
  lane point at tt into `build/plots`, so CI runs the main job's plotting on every landing.
- **A trap of `make -n`.** A recipe line that holds `$(MAKE)` runs even under `make -n`; a first
  version of `check` called the plots through `$(MAKE)` on the same line as `signoff run`, and
  `make -n check` started the whole run (stopped at once: its `tee` had no `build/`). Fix: no
  recursive make in `check`; the shared recipe is a `call`.
- **Imports in a circle.** The lane model, the block characterisation and the noise runs imported
  the lane bench for its times and PWL writer, and the lane bench imported them back. Fix: the
  lane's timing and stimulus in `model/timing.py`, which imports nothing of the project;
  `tests/test_imports.py` holds the direction. One cycle is left inside `bench/`: `bench/lane.py`
  imports `bench/selftest_map.py` in its `main()`, and that module reads the lane's constants from
  `bench.lane` (they are in `model.timing`; its import line is not changed here). The behavioural
  stand-ins of `bench/standins/` (in no run and no test) are removed, so the note above that
  `bench/standins/standins.toml` keeps them runnable no longer holds.
## model bench: the worst case at every delay code and the preamp's filter (meas/noise.py, meas/characterise.py)
- **The strobe delay line's stage sweep lost Newton at some codes.** The DC sweep of the five held
  stage inputs of a deck on one base (0.01 x vdd steps) turns several high-gain chains (a held
  input, its stage, then up to two free stages) within one step; at code 40 at ss (the planted
  fault circuit_preamp_half_load's trained code, above) Newton lost the sweep and the model bench
  stopped before its figures. Fix: the levels come from a deck in which the output of the stage
  after each measured stage is held at 0 (each measured output is one stage's; a gate draws no DC
  current, so the level is the same), then the operating point of the circuit without those holds
  is reached by continuation at those levels, and the noise runs start from it as before (they
  hold no follower: a held follower has no gain, so its gate loses its Miller part; held there
  too, they moved the stages' output noise by +1.7 to +68 % at ss, code 41, stage runs outside
  signoff on the ss model run of commit 7376cdb). The stage
  runs alone (outside signoff, on the header and netlist of the model bench's ss run of commit
  4705b6e) converged at all 64 codes at ss, 9 to 19 s a code; `make worst-case-codes` runs the
  whole worst case at every code (docs/worst-case-codes.md).
- **The preamp's filter fitted with the slicers clocked: not adopted.** The filter (a delay and two
  real poles after the static curve) is fitted with both slicers idle (ss: 6.0 / 6.0 ps, delay
  -3.0 ps, fit 1.4 mV rms). Tried on the read run with a 4 GHz strobe on both slicers over the
  fitting pattern (edges near the bits' centres), at ss on the block runs of the model bench's ss
  run of commit 4705b6e (trained Vref 25, delay 41; scratch runs, not kept): (1) fitted to outp -
  outn less the kicks as the model adds them (each edge's resting kick record by its decision):
  8.94 / 8.94 ps, delay -4.48 ps, fit 5.6 mV rms; the model's read eye with the kick 173.3 mV x
  0.818 UI (171.3 x 0.824 with the idle fit; the transistors' 165.0 mV in the sign-off run of
  commit ea71869), without the kick 165.2 mV (169.6); (2) fitted to outp - outn with the kicks in
  it: 11.93 / 0.06 ps, delay +2.39 ps (near the 11.8 ps of one pole that a fit to the transistor
  lane's own waveform gives; that fit was not rerun here), fit 16.4 mV rms;
  eye 177.9 mV with the model's kick added on top (the kick then counts twice), 166.5 mV without;
  (3) one pole of 11.8 ps, no delay: 173.5 mV with the kick. A slower filter lowers the eye without
  the kick by 3 to 4 mV but raises the eye with the kick by 2 to 7 mV, since the kick records
  (measured with the pad at rest) then add more at the eye's best phase; so none brings the
  model's read eye at ss nearer the transistors', and the idle fit stays. Cause, as far as found:
  the kick that the slicers leave during data is not the resting kick the model superposes (the
  fit's residual with the kicks taken out is four times that of the idle fit). Not tried: fitting
  the filter and a scale of the kick records together, or kick records measured during data.
- **The PDA eye above the PRBS7 model eye at delay codes far from the trained one.** In the sweep
  of `make worst-case-codes WC_CORNERS='tt ss'` at commit 7376cdb (docs/worst-case-codes.md; model,
  on the block runs of each corner's model bench) the stage noise runs converged at all 64 codes at
  tt and at ss, and the worst case ended with its figures at 55 codes at tt and 51 at ss; at the
  others (tt 30 to 38; ss 19 to 25 and 58 to 63) it stopped on its own check: the PDA eye with the
  kick lay above the PRBS7 model eye at one delay, by 31 to 48 mV at 317 to 445 ps (outside the
  eye's open span, whose edges lie near 313 and 403 ps) and by 7.3 mV at 813 ps (ss, code 61). The
  trained codes (tt 14, ss 41) pass. Cause, not proven: the PDA takes each cursor's own clock edge
  as the one whose sampling instant lies nearest the eye's centre and gives that edge's kick the
  cursor's decision; at these codes the instants lie near the bits' edges, where the slicer's
  decision in the PRBS7 eye need not be the cursor's value, so the kick that the PRBS7 eye carries
  there is not the one the bound assumes. Not mended; the check stays (it fails the model bench
  only at a trained code, and no corner has trained to one of these codes).
## ZQ to the nearest code (zq_replica's half-weight legs, zq_vref's impedance)
Figures from the zq bench (`signoff sim signoff/dataslice.toml zq --corner C -j 1`): codes from the
ZQ state machine on the model, impedances on transistors; "before" at commit 4705b6e, "after" at
commit f9b2a10; trial decks as named.
- **Calibration one code strong.** The comparator tells only on which side of the target a code
  lies, so the two searches of a clean comparator flip at c_up and c_up - 1 and their average is
  c_up, the weakest code on the strong side: at tt the pull-down landed on 34 (232.56 ohm at the
  replica against the pull-up's 240.55; 33 gives 239.61), the driver's pull-down 38.761 ohm; at ff on
  27 (233.51 against 239.41; 26 gives 242.50). Fix: a half-weight leg on each compared side
  (zq_replica: the 1X leg's switch twice in series and twice its resistor), on while calibrating,
  which puts each flip half a code weak of the target. A reference half a step off was not tried:
  the node's step of one code runs from 3.9 mV (ss) to 7.2 mV (ff), and the half leg follows the
  legs over the corners. Trial deck of the half leg at tt (operating point, schematic): pmos 2 fins
  with nmos 1 fin gave 1.99998 times the 1X leg's resistance, the stacked 1X switch 1.9928 (pull-down:
  1.9863); the stacked switch was kept, built from the 1X leg's own devices.
- **The comparator's offset moved a flip off the nearest code.** With the half legs alone (a working
  run of the same design before the next fix) ff's pull-down still landed on 27 against the model's
  nearest 26: the comparator's offset against VDDQ/2, -1.63 mV at ff (-0.76 tt, -0.27 ss), is 0.23 of
  a code's step there. Cause: vref, behind 10 kohm and 1 pF, sat 1.29 mV (tt) to 1.89 mV (ff) below
  VDDQ/2 at the sampling edges after the reset edge's kickback, while the ZQ node behind 120 ohm
  recovered within the reset phase. Fix: zq_vref at 2 kohm / 2 kohm and 10 pF (the same time
  constant, a tenth of the dip): trial decks of the comparator deck gave -0.056 mV (tt) and -0.233 mV
  (ff), the zq bench then -0.056, -0.067 and -0.233 mV; every corner's codes are now the model's
  nearest (tt 33 / 33, ss 42 / 41, ff 26 / 26).
- **The level check timed out on a very high ZQ resistor.** The pull-up half leg alone (15.8 kohm at
  tt) against the logic bench's zq_high resistor (15.9 kohm) held the ZQ pin at VDDQ/2 with the
  pull-up all-off, so the first level check timed out (fail_why 3) where an out-of-range flag
  (1 or 2) is due (tb_zq, zq_track_high, on a working model). Fix: each half leg is on only while its
  side's code is not 0 (static gates in zq_replica), so code 0 is every leg off as before; the half
  legs' resistance is then measured as the difference of two static instances at code 1 with half
  on and off (an operating point). That measure also shows what the earlier measure at code 0 held:
  the off legs' leakage at ss (pull-up half weight 0.510 at code 0, 0.4948 as the difference).
- **Known limit, not a failure of a row.** Nearest in conductance is what the half leg gives; the
  model's best is the nearest in resistance; the two differ within about 1 % of an LSB of a middle,
  and with the offset and the half weights' error (up to 1 % of an LSB) a flip can still land one
  off where the target lies within some 3 % of an LSB of a middle (R_zq swept 200 to 280 ohm on the
  runs' models: header of zq_replica). The comparator's mismatch (about 2.1 mV sigma by the
  specification's rule) is not simulated and would move flips far more; there is no offset trim.
- **Cost.** The replica deck grew from 68 to 112 devices a replica (the half legs and their gates)
  and the half legs' operating-point deck was added: the zq bench read cpu_s 121 / 125 / 137 at
  tt / ss / ff against 77 / 84 / 93 before, on a machine with a load average near 8 during the
  after-runs (the comparator deck, the same in a working run and in the run of f9b2a10, read 74 and
  85 CPU s at tt).
## read centring on the whole eye (ip/rtl/read_centre.sv)
- **The read margins at the slicers' instants under 0.40 UI: tt and ff on the transistors, ss on the model.** Before:
  the delay run at the trained Vref reaches code 0 at tt and ff, its middle sampled late (tt lane
  point of the sign-off run of commit ea71869: odd slicer 0.491 / 0.335 UI left / right, 9.7 ps
  late). Fix built: a cut run is centred half a UI from the crossing to the next eye (docs/logic.md,
  read centring, step 4). On the model it centres both slicers within 0.004 UI at tt (commit
  d16c5c1, trained Vref 24, delay 9: 0.426 / 0.413 and 0.406 / 0.409 UI, noise-free, the lane's
  way of taking them on the model's waveform). On the transistors, the lane point
  `signoff sim signoff/dataslice.toml lane --corner tt --at cwire=0.15e-15 -j 1` at commit 80352d8
  (the same codes, 24 and 9): 0 errors of 254 bits, lane_trained 1, even slicer left 0.393 / right
  0.438 UI, odd 0.367 / 0.435 UI, 4.4 and 4.2 ps (0.035 UI) early of the transistors' read eye's
  centre, so within 0.05 UI but under 0.40 UI. At ff (the same command at `--corner ff`, commit
  074e49c, trained 25 and 14, the model's centre within 0.034 UI for both slicers): 0 errors of
  254 bits, even slicer 0.369 / 0.476 UI, 8.2 ps (0.066 UI) early, odd 0.373 / 0.443 UI, 4.4 ps
  early: worse than the run's middle before (delay 18: smallest 0.386 UI). Cause: the transistors' eye centre lies about
  4.3 ps (1.7 delay codes) later than the model's at tt and 4 to 8 ps later at ff (and the even
  and odd slicers' clocks differ by 3.9 ps at ff, so no one code centres both), and the odd slicer's left margin is set
  by bit 7 of the burst, which the stream checker does not compare (its window skips the first 8
  bits), so no passing run the logic sees holds it. Tried: (1) the crossing estimate with the
  run's middle rounded down (as before) when not cut; (2) the middle rounded to the nearest code;
  (3) the delay axis once more at the trained Vref (commit 626e1cb; at ss on the model the run at
  the map's Vref 22 is [26, 56], middle 41, and the slicers sample 2 to 4 ps early at the trained
  Vref 25): the run at Vref 25 on the checker's window is [25, 57] (the whole burst's is
  [26, 57]), its middle 41 again, while the wake grew from 2.40 to 3.27 us (49 bursts; model
  bench at ss, `signoff sim signoff/dataslice.toml model --corner ss -j 1`), so it was taken out
  (commit b8f058e). At ss on the model the trained point (25, 41) gives, noise-free at the
  slicers' instants, 0.392 / 0.431 UI (even) and 0.399 / 0.447 UI (odd): under 0.40 UI, and code
  42 would give 0.408; the statistical eye at 1e-12 there: 0.330 / 0.370 and 0.315 / 0.385 UI. Not tried: a checker window
  that holds bit 7 (the receive checkers are not this block's), or an offset for the model's
  timing error (a sampler phase would then come from a comparison with the transistors, not from
  training).
- **A cut run centred late on the receive side's known-seed checker.** Seen: on the merged logic
  (the receive checker comparing all 127 bits against the known PRBS7 at the alignment in use)
  the model bench at tt trained delay code 21 from the run [0, 28], and the tt lane point
  (`signoff sim signoff/dataslice.toml lane --corner tt --at cwire=0.15e-15 -j 1`, schematic)
  printed the even slicer 23.6 ps late of the read eye's centre, margins 0.629 / 0.227 UI left /
  right, odd 0.602 / 0.226 UI, and the model's timing margin at the trained instant 0.157 UI at
  1e-12 (the timing_margin row: at least 0.3, missed). Cause: the search for the next eye's
  opening judged its bursts at the alignment of the run's own eye. In the eye above the strobe
  samples each bit one UI later, so the burst starts one bit earlier in the stream (the lane
  model of tests/cases/lane_model_tt.json at Vref 25: alignment 13 at delay codes 0 to 28, 12 at
  40 to 62, 64 errors a bit off either way); the old checker, seeded from the first bits
  received, passed there at any alignment, the new one failed every burst, so the opening was
  taken as 64, the crossing at (hi + 64) / 2 and the centre half a UI before it, late. Fix
  (commit 391da6f): read_centre gives each burst an alignment offset (burst_align_o: -1 while
  seeking the eye above a run cut at 0, +1 while seeking the eye below a run cut at 63, else 0),
  which the sequencer adds to `align_ref` for that burst only; a centre taken in the other eye
  keeps its eye's offset for the tried burst and the Vref axis that follows, and the
  re-alignment step finds the burst's start there as before. tb_centre's known-answer cases now
  hold eyes that pass only at their own offset (both cuts, and both cases of a centre outside the
  codes); at offset 0 throughout they give the late answers (22 for 10, 44 for 55).
  Figures after the fix, on commit 967dbde (the fix and its docs): the logic bench (`signoff sim
  signoff/dataslice.toml logic --corner tt -j 1`, on the working tree of commit 391da6f less two
  comment edits): 0 failures of 48 cases. The model bench (`signoff sim signoff/dataslice.toml model
  --corner C -j 1`, model figures): tt trained Vref 24, delay 9 (the crossing to the next eye less
  half a UI; before the fix 21), the statistical eye at 1e-12 at the trained instants 0.349 / 0.357
  UI (even) and 0.351 / 0.355 UI (odd), timing margin 0.349 UI (row timing_margin met), the PDA read
  margin 191.3 and 191.5 mV; ss Vref 25, delay 41 (the run not cut: its middle, as before), the
  statistical eye at 1e-12 at the trained instants 0.336 / 0.375 UI (even, left / right) and 0.320 /
  0.391 UI (odd), timing margin 0.320 UI, the PDA read margin 154.9 and 153.1 mV; ff Vref 25, delay
  15 (the wake's delay centre from the crossing to the next eye), 0.348 / 0.372 and 0.370 / 0.351
  UI, timing margin 0.348 UI, PDA 223.7 and 226.0 mV. The tt lane point (schematic): trained Vref
  24, delay 9, 0 errors of 254 bits, lane_trained 1; even slicer 4.4 ps early of the transistors'
  read eye's centre, margins 0.393 / 0.438 UI; odd 4.2 ps early, 0.367 / 0.435 UI: the same codes
  and figures as the whole-eye centring's on the old checker (the note above). So each slicer is within
  0.05 UI (0.035) of the eye's centre, but the smaller margin, 0.367 UI, stays under the 0.40 UI
  aimed at, for the cause in the note above (the transistors' eye centre about 4.3 ps later than the
  model's, which training sees); not mended here.
## logic at its clocks (the receive side's RTL, flow/, bench/flow.py)
- **A self-test map stuck in the burst engine's gap state.** With the read override and ALIGN_OVR
  = 3977, the old top's combinational done compare summed the alignment and its 119 bits in 12
  bits (3977 + 119 = 4096 = 0), so done was true even in reset, and the gap state, which waited
  for the synchronised done to fall with no limit, never ended. Fix: done is a register of the
  receive side (reset with it), the framing compares are a bit wider than the stream index (a
  first or last word past its end is never made, so the burst ends by its time-out), the gap state
  ends after at most 64 cycles as a time-out, and the map's step is clamped to 2^6. The logic
  bench's `map_align_wrap` (commit fd9d6ba on) ends flagged.
- **Read centring time-outs at the top delay codes.** The first run of the logic bench on the
  new receive side in the working tree before commit fd9d6ba (every bank word framed at its own
  last bit, the last at the burst's bit 127) failed training with a read centring time-out after 20 bursts: with
  q_i registered on entry a word needs the clk2 edge after the nibble that holds its last bit, and
  the lane model's stream at delay codes 62 and 63 has 36 nibbles, one too few at an alignment of
  13 bits. Fix: the bank's last word is framed at the burst's last bit (126), one bit earlier, and
  shifted into place by the scan; the stream then needs no edge but its own and the entry
  register's (tests/cases/lane_model_tt.json: 0 nibbles to spare at delay 62 and 63).
- **The flow's cost, not met (12 CPU minutes a run aimed at).** Attempts, each a flow bench run
  (or flow/Makefile) at 2 threads on this machine, loaded by other work throughout (load average
  about 8.8 on 8 cores):
  1. The working tree before commit fd9d6ba (an earlier form of the receive side at its clocks:
     its bank unreset and its last word framed at bit 127; before the merge of logic-ctl), the
     platform's uniform layer adjustment: stopped in its detailed router's first pass (to free the
     cores for the merged logic) after 11.4 CPU minutes of steps before it; the global router put
     92 % of its usage on M2 and M3, the detailed router had 1,053 violations at 80 % of its
     first pass; its global-route timing already met setup (worst +30.6 ps over both corners).
  2. Commit 5b6e03f (merged with logic-ctl), M2 and M3 derated to 0.55 and 0.45 in the global
     router (flow/fastroute.tcl): every flow row met (ss setup +0.0679, ff +0.1803, hold +0.0308
     and +0.0227 ns, 0 violations, derate 5 %; docs/flow.md), 68.5 CPU minutes, 50.8 of them in
     the detailed router (1,638 violations after its first pass, against 1,914 in the run of
     commit e70df0a; M2 and M3 77 % of the global routes' usage). The rest of the flow alone is
     14.8 CPU minutes: about 15 steps each load both Liberty corners before they start.
  3. The same commit without the adjustments (`make -f flow/Makefile
     FASTROUTE_TCL=$FLOW_HOME/platforms/asap7/fastroute.tcl`, the platform's script, in
     build/flow-noadj, at the same machine load): the steps before the detailed router 11.8 CPU
     minutes (708 s; 12.3, 737 s, with the adjustments), M2 and M3 90 % of the global routes' usage; the
     detailed router's first pass 18.4 CPU minutes with 1,880 violations after it (1,410 on M2),
     against 17.7 and 1,638 with the adjustments; its second pass 21.1 CPU minutes with 159
     left (21.7 and 119 with them), then 49, 1, 1, 0; the detailed router 50.8 CPU minutes in all
     (50.8 with them) and the whole run 4,077 CPU s, 67.9 CPU minutes (`/usr/bin/time` of the
     make; 4,112 s for the bench's run with them, its Python included); every row met as well (ss
     setup +0.0667, ff +0.1803, hold +0.0316 and +0.0229 ns, 0 violations, the final report's
     checks 0, no unconstrained endpoint, read by bench.flow.figures from its folder). So the
     adjustments cut the first pass's violations by 13 % and left the router's time where it was:
     far from the cost aimed at. They stay in the flow, whose committed figures are the run's
     with them.
  Cause: the detailed router's first two passes on M2 (eolKeepOut, shorts and rechecks, 1,217 of
  the first pass's 1,638 violations), which the layer adjustments do not remove, plus the
  per-step cost of loading Liberty. Not tried: fewer ORFS steps (the floorplan's four and the
  placement's five each load the libraries), a detailed router limited in passes (it would leave
  violations). Kept pending.
- **The PDA eye above the PRBS7 model eye at delay codes far from the trained one.** In the sweeps
  of `make -o .venv/stamp worst-case-codes WC_CORNERS='tt ss'` at commit 7376cdb and `... WC_CORNERS=ff`
  at commit 4ce82bb (docs/worst-case-codes.md; model, on the block runs of each corner's model
  bench) the stage noise runs converged at all 64 codes at tt, ss and ff, and the worst case ended
  with its figures at 55 codes at tt, 51 at ss and 55 at ff; at the others (tt 30 to 38; ss 19 to
  25 and 58 to 63; ff 39 to 47) it stopped on its own check: the PDA eye with the kick lay above
  the PRBS7 model eye at one delay, by 31 to 50 mV at 313 to 445 ps (about the edges of the eye's
  open span, near 312 and 403 ps), by 7.3 mV at 813 ps (ss, code 61) and by 18.0 mV at 56 ps (ff,
  code 42). The trained codes (tt 14, ss 41, ff 18; 40 on the planted fault's copy at ss) pass.
  Cause, not proven: the PDA takes each cursor's own clock edge as the one whose sampling instant
  lies nearest the eye's centre and gives that edge's kick the cursor's decision; at these codes
  the instants lie near the bits' edges, where the slicer's decision in the PRBS7 eye need not be
  the cursor's value, so the kick that the PRBS7 eye carries there is not the one the bound
  assumes. Not mended; the check stays (in the model bench it runs at the trained code only).

## The flow's cost at fewer cells (ip/rtl resets and widths, flow/)
- **Not met: 12 CPU minutes a flow run aimed at.** Attempts, each measured on this machine,
  loaded by other work (load average about 7 on 8 cores):
  1. Datapath registers without reset, a shared lookup in read_centre, one adder in word_align,
     narrower counters in the sequencer and prbs7_chk (commit b6d805a; docs/logic.md, resets and
     the logic's size). Synthesis alone: 7,882 to 6,871 cells, resets 909 to 587 (the flow's own
     synthesis, a copy of each commit's tree). The logic bench at tt on it: 0 failures of 48
     cases, reset_unknowns 0; the model bench at tt: trained at pu 33, pd 33, Vref 25, delay 21,
     alignment 13 bits in 296 bursts (as before). The flow bench (`signoff sim
     signoff/dataslice.toml flow --corner tt -j 1 --out build/flow-a`): every flow row met (ss
     setup +0.0773, ff +0.1784, hold +0.0286 and +0.0225 ns, 0 violations, derate 5 %), 7,501
     cells, 53.5 CPU minutes (68.5 at commit 5b6e03f), 39.8 of them in the detailed router (50.8
     before): its first pass still ends with 1,519 violations (1,638 before), 1,096 of them on M2
     (645 eolKeepOut, 366 rechecks, 85 shorts), and the first two passes cost 16.3 and 16.2 CPU
     minutes. The rest of the flow: 13.7 CPU minutes (14.8 before).
  2. A first try of attempt 1 also left the deserialiser's bank and last word and read_centre's
     code under test without reset: the logic bench's reset test counted 134 unknown output bits
     (128 of bank_o at 8-bit width, 6 of the burst codes) and 2 failures; those registers feed
     module outputs, so they keep their reset.
  3. Flow knob on a copy of the tree of commit b6d805a: a core utilisation of 30 % and a placement
     density of 0.45 (flow/Makefile's ORFS call, `make -C $FLOW_HOME -f $FLOW_HOME/Makefile
     DESIGN_CONFIG=COPY/flow/config.mk DQ_ROOT=COPY WORK_HOME=COPY/work NUM_CORES=1
     CORE_UTILIZATION=30 PLACE_DENSITY=0.45 finish`, one thread, since the run of attempt 1 held
     two cores): the placer's utilisation 41.9 % with padding (core 3,010 um^2, 2,261 in attempt 1),
     global routes 41.3 mm (39.2 mm); the steps before the detailed router 477.5 CPU s (655 s in
     attempt 1 at two threads, so part of that is the second thread's overhead, not the knob). The
     router's first pass: 15.7 CPU minutes (16.3) and 1,432 violations after it (1,519): M2 603
     eolKeepOut, 291 rechecks, 86 shorts (645, 366, 85). Its second pass: 16.1 CPU minutes (16.2) and 101
     violations after it (111). The run was stopped in the router's third pass, so its slacks and
     its whole cost are not known. The knob does not touch the first pass's cost,
     so it is not taken into flow/config.mk.
  Cause: the router's first two passes on M2 pin access (eolKeepOut, rechecks and shorts), which
  the cell count moves little; and every step loads both Liberty corners (about 13 CPU s each, about
  15 steps), and the flow bench requires every step's log, so no step can be dropped from flow/
  alone. With padding, the placer's utilisation was 57 % against a target density of 0.55
  (GPL-0302: the target too low for the free area), so the density alone does not spread the cells
  at 40 % core utilisation. Not tried in the flow: the kit's smaller flop without reset (DFFHQNx1
  in place of Yosys's DFFHQx4, `DFFHQx4*` added to DONT_USE_CELLS: in a synthesis alone of commit
  b6d805a 6,861 cells and 894.1 um^2 against 6,871 and 906.9), a detailed router limited in passes
  (it would leave violations). Kept pending.

## The strobe delay line's monotonic margin (ip/spice/strobe_delay.sp, bench/delay.sp)
- **The binary line's carries at heavy wire load.** With the junction geometry, the binary line of
  commit fd62d5a at ss with every wire load at 1 fF (`signoff sim signoff/dataslice.toml delay
  --corner ss --at cwire=1e-15 -j 1` on that commit) took 333.6 ps at code 63 on out, past the
  bench's bound of 300 ps (then windows of 500 ps), so the bench gave no figures; its code lines
  showed the step 7 to 8 at -0.09 ps (out) and -0.17 ps (outb), and 15 to 16 at +0.07 ps (out).
  Cause: the carries into bits 3, 4 and 5 switched out two nets (each with its wire load and
  keeper) more than they switched in, and moved load to earlier stages. Fix: the three upper bits
  thermometer coded inside the block, segments of 4 nets, so no step removes a segment and no carry
  switches out more nets than it switches in (strobe_delay's header); the bench's windows 750 ps.
- **A draft of the thermometer line with bit 0 on n7 and bit 1 on n8** (the 1-to-2 kind of step
  moving one unit off an odd node and two onto n8): outb's steps at codes 42, 50 and 58 were 0.01
  to 0.02 ps at tt and 0.66 ps at ss (delay bench at tt and ss on an uncommitted draft over commit
  fd62d5a); out's were 2.6 to 3.1 ps. Cause: a unit on n8, the node before the split's TG into b1,
  weighs least for outb. Fix: bit 0 on n8 and bit 1 on n7, so the 1-to-2 kind moves one unit off
  n8 and two onto n7 (commit dbee47f: outb's smallest step 1.70 ps at tt).
- **out's steps in pairs at the carries into segments 4, 5 and 6.** In the delay bench on commit
  dbee47f out's step was large at codes 40, 48 and 56 and small at 41, 49 and 57: at ss 5.10/2.65,
  5.88/1.86, 5.75/1.90 ps (nominal wire load) and 6.05/2.38, 8.28/0.13, 7.91/0.83 ps with every wire
  load at 1 fF, against about 3.2 ps (nominal) at the other carries; outb showed no such pair.
  Cause: those segments' decoder outputs (oai21, nand2, nand3, with stacked pull-downs) settled
  after out's sampled edge, which the bench launched 75 ps after the code change (outb's 200 ps).
  Fix (commit ccb69bb): out's rise sampled 325 ps after the change; at ss out's steps then read
  2.37 to 4.43 ps (nominal) and 2.63 to 4.85 ps (1 fF), and the 1 fF point's largest step 7.13 ps
  (outb) against 8.28 before. Not tried: wider decoder stacks (the code is static in the lane).

## The slicers' kick at the deciding instant, and the offset bench on the Vref DAC (rx_slicer, rx_preamp, bench/offset.py)

- **Kick at the deciding slicer's instant not brought to 5 mV.** The measure (the chain bench,
  bench/blocks/rx_front.sp, its header): the disturbance of outp - outn, with the pad held steady,
  at the instant the deciding slicer's StrongARM outputs have split by vdd/2, against its value 5 ps
  before the clock edge; and its largest magnitude anywhere from the edge to that instant. On the
  netlists of commit fd62d5a (every device's junctions), `signoff sim bench/blocks/blocks.toml
  blk_rx_front --corner C -j 1 --at cwire=0.15e-15` with the bench of commit f62d21a (schematic):
  -71.9 / +60.1 mV (pad high / low) at tt, -52.7 / +41.1 at ss, -86.3 / +75.0 at ff; up to 105.6,
  90.1, 114.3 mV in the window. Cause: as the slicer's tail turns on, its 128-fin input pair's
  channel forms and its drains xp / xn fall, the side with the larger input first; the charge drawn
  through the pair's gate-to-channel and gate-to-drain capacitance from the preamp's outputs (1 kohm,
  about 18 ps of time constant) is larger on the side that is more on, so the kick shrinks the
  differential by about a quarter of its size, within some 10 ps. Tried (a deck written for the trial, of the
  preamp and both slicers, pad at 0.70 V or 0.35 V behind 40 ohm with its 200 fF, Vref 0.525 V
  behind 1 kohm, the chain bench's clocks, ngspice run outside signoff on the netlists of commit
  fd62d5a with the devices added in its copy of rx_slicer; the same measure, read from its
  waveforms; not kept in the project):
  1. Cross-coupled neutralising capacitors, inp to xn and inn to xp (ideal C): 2 fF -60.8 / +36.9
     mV at tt; 3 fF -46.7 / +16.0 (tt), -45.7 / +9.0 (ss), -54.5 / +30.5 (ff); 4 fF -32.3 / -4.3
     (tt), -33.0 / -9.8 (ss), -39.7 / +10.7 (ff), window 32.2, 33.0, 38.9 mV; 8 fF +15.7 / -66.5 and
     16 fF +69.5 / -124.5 (tt). The first 5 ps of the kick cancel near 4 fF, but the pair's two
     drains fall at different times, so the capacitor on the later side kicks after the pair's
     own; the pad-high side is left with about -32 mV at every value that helps the low side.
  2. Dummy devices as the neutralising capacitance (nmos, gate on inp, drain and source on xn, and
     the mirror; the pair's own gate-channel charge, turning on as xn falls): 16 fins -71.2 / +58.4,
     32 fins -66.8 / +52.6, 64 fins -54.4 / +37.2 mV (tt).
  3. (Before, Known limits, Kickback, and the section on the kickback dip above: the preamp's loads and current,
     which set how soon the outputs recover, not the kick at the instant.)
  In the lane model's own record (the bring-up's read block run, model parameters of the lane's tt
  point, `signoff sim signoff/dataslice.toml lane --corner tt -j 1`, commit 39ac7ed) the kick at
  the slicers' sampling instant (17.5 ps after the clock edge) is -41.8 / +35.7 mV for a decision
  1 / 0, against -17.3 / +12.3 mV at 15.3 ps before the junctions: the instant moved 2.2 ps later,
  further up the kick's steep edge. The lane's read margin at the slicers' instants, 163.6 / 163.2
  mV (even / odd), is 199.2 / 198.9 mV with that kick taken out.
  What is left to try: an input stage for each slicer (a source follower or a small differential
  stage between the preamp and the pair), or a cascode between the pair and xp / xn together with
  neutralisation of the pair's own channel charge. Its cost in power and the preamp's bandwidth was
  not measured, since no attempt was kept.
- **The offset bench at 200 seeds at ss, first run lost at seed 28.** With the Vref DAC in the deck
  (commit 60f8eaa, `signoff sim bench/offset_stats.toml offset_stats --corner ss -j 1`), seed 28's
  operating point after a change of the DAC's code failed under KLU (a singular matrix at the
  slicers' output latches; gmin and source stepping failed) and so did its transient's, and the
  bench stopped (one failed seed fails it). Fix: the Sparse solver (commit b8920d9): seed 28
  then ran in 51 s of analysis. Cost: 55 to 62 s of ngspice analysis a seed with the DAC (three
  runs at once on a loaded machine), so 200 seeds take about 65 minutes on three cores; the
  20-seed sign-off bench about 18 CPU minutes a corner, against 4 to 5 before the DAC. The second
  run's figures: docs/offset-statistics.md.

## tx_driver's lock and its turnarounds (ip/spice/tx_driver.sp, tx_leg_pu.sp, tx_leg_pd.sp)
Working runs of bench/driver_edges.py (tx_mux4 into tx_driver into 40 ohm to VDDQ plus 200 fF, the
nominal netlist, codes 33/33 at tt and 42/41 at ss), on working copies before commit cf3792e; their
folders were not kept. Every figure is the schematic's.
- **The crowbar figures measured nothing.** The driver and term benches took min(ipub, ipdb) of the
  legs' resistor currents, which read negative whenever both blocks conduct (`@r[i]` runs from the
  resistor's first node, sw, to the pad), so the printed microamps were a sign error. Fix: the
  crowbar is now min(I_pu, I_pd) of the switches' own channel currents at their rail terminals
  (ids: a pull-up switch's source on vddq, a pull-down's on vss), 0 where either is negative, with
  guards of known direction: the term bench holds each side's steady current to its legs' resistors
  within 2 %, the driver benches hold the pull-down's current on a steady 0 to VDDQ / 80 ohm and the
  pull-up's to one direction, and the block bench prints the ratio to its pad source's current.
  A first guard that compared the pull-up's charge with the VDDQ source's, or with its resistors'
  over the run, did not hold: the switch recharges its own drain (about 12 fF on the 32X leg) each
  time it turns on, so the channel carries about four times the resistors' charge.
- **The lock, first form (commit cf3792e's working copy before its sizing): too slow.** Senses
  NOR2(on4, on5) and NAND2(gp_b4, gp_b5), the pull-up trunk a NAND3 and an inverter, din_d through
  two weak inverters (1 and 3 fins): at tt the dead time was 49.5 / 53.5 ps (rise / fall) and the
  pad's skew 19.6 ps. Larger trunk and leg devices (the AOI22's nmos 4w, the pull-down NAND2's
  nmos and its inverter's pmos 3w) gave 35 / 39 ps and a skew of 0.5 ps at tt, but 20.4 ps at ss,
  where the pull-up did not turn on within an isolated 1 (the lock's rising path was four gates
  behind the pull-downs' gates, about 50 ps at ss). Fix: the pull-down sense on on_b (one inverter
  before the switch gate) and the pull-up trunk as one NOR2 of up_b and pd_on, one gate less in the
  lock's path: 19.1 / 35.0 ps and 3.4 ps of skew at tt, 19.5 / 47.0 ps and 4.3 ps at ss.
- **din_d is a steep knob.** Its second inverter's pmos at 3 fins in place of 4 moved the skew by
  8.5 ps at tt; its first inverter's nmos at 1 fin in place of 2 moved it by 5.5 ps at tt and, at
  ss with every wire doubled, made the pull-downs' release 105 ps after dout (the dead time of a
  rising edge 0.5 ps in a window of 105 ps). Kept: 2 and 4 fins, the skew left at a few ps.
- **The small legs lagged the lock.** At ss with every wire doubled, the smallest rising-edge dead
  time was 6.5 ps: the lock sees the 16X and 32X legs, and a 1X or 2X pull-down leg, whose fixed
  wire load weighs most, turned off later. Fix: two fins more on each pull-down leg's off path (its
  NAND2 pmos and inverter nmos): 11.5 ps; four fins more gave 11.5 ps too, so two are kept.
- **The pad's rise/fall skew is not at 3 ps.** The lane's own pad-edge figures (window opening to the
  pad's 0.75 VDDQ crossing, write burst) at tt, commit 5744b7e (`signoff sim signoff/dataslice.toml
  lane --corner tt --at cwire=0.15e-15 -j 1`, schematic, 254 bits, 0 errors): 125.4 ps rising,
  130.0 ps falling, pad_skew_ps 4.54 against the 3 ps aimed at (before the lock, in the clean-clone
  sign-off run of commit ef54c29: 5.5 ps at tt, 5.6 at ss, 4.8 at ff, 6.0 to 7.6 with every wire
  doubled, from its lane points' pad-edge detail lines). The driver edges bench (40 ohm to VDDQ plus 200 fF, every wire doubled,
  nominal devices) reads 4.9 ps at tt, 2.3 ps at ss and 4.1 ps at ff, and up to 7.0 ps over 30
  mismatch seeds (docs/driver-mismatch.md). Cause: the rise is the pull-downs' release through
  din_d's two small inverters, the fall their turn-on behind the lock's three gates, and the two
  paths do not track over corners and loads; the knob that balances them (din_d's inverters) moves
  the skew by 5.5 to 8.5 ps a fin (above). Tried: din_d at 1 / 3 fins (tt skew -0.5 ps, ss 20.4 ps
  on the first form of the lock), 2 / 3, 1 / 4 and 2 / 4 fins (the last kept). Not tried: a
  balancing delay made of the same gates as the lock's path (a NAND2 and a NOR-type stage), which
  would track it over the corners.
- **Not done: the mux block bench on the ZQ calibration's codes.** bench/blocks/tx_mux4.sp still picks
  its load's codes by the corner's rspread (33/33, 42/41, 26/26, the codes nearest 40 ohm of the
  driver's block bench); a bench that runs the calibration must be a command bench, and the block
  benches' configuration (bench/blocks/blocks.toml) lists it as a deck. The term bench does run the
  calibration (bench/term.py) and lands on the same codes at every corner. (Done since: commit
  b31908c runs the mux bench through bench/block_codes.py, which runs the ZQ calibration at the
  corner first; tx_mux4's header gives its figures on those codes.)
- **Not run again: the driver block bench at ff after its crossing count was fixed.** Its run of
  commit 47cc9e4 at ff counted one pad crossing before the first bit, so its window-to-pad delays
  read -333 ps; the bench now counts from 300 ps (commit 5d1137e), and tx_driver's header leaves
  those two ff figures out.

## The model's strobe table at the thermometer line's carries (meas/characterise.py)
- **Three codes read late.** With the thermometer-coded strobe line, the characterisation's strobe
  run (codes stepped every 500 ps, each change 62.5 ps before its window's first edge reached the
  pin) read out's delay at codes 40, 48 and 56, the carries into segments 5, 6 and 7, 0.42, 1.77
  and 2.24 ps off the settled figure, so the model's largest step read 6.52 ps against 4.36 ps:
  the decoder had not settled when the measured edge went through (working runs of the strobe deck
  at ss, on the netlists of the merge of the strobe line, outside signoff; folders not kept).
  Fix: windows of three strobe periods (750 ps) with the code changed 312.5 ps ahead of the
  measured edge, still 437.5 ps after the window before began; out's other codes move by at most
  0.3 ps and outb's by at most 0.11 ps, at 30 % more analysis time for that run (408
  against 314 s at ss).

## Logic: resets, restarts, registered outputs, Verilator (ip/rtl, bench/logic)
- **The reset test read unknowns on the synchronous reset.** With the controller domain's flops on
  a synchronous reset behind its synchroniser, the reset test of dq_logic_top counted 48 unknown
  output bits (the codes, reg_rdata_o, rx_en_o): it sampled at the first falling edge after the
  clock's first rising edge, which comes at time 0 with rst_ni and the flops still unknown, before
  any edge with the reset low. Fix: the test samples from the second rising edge of clk_i with
  rst_ni low (a synchronous reset acts at an edge); the planted fault logic_unreset_word still gives
  reset_unknowns = 32 (`python -m bench.logic.run --require-models`, a copy with the patch).
- **The point time-out case first saw the last map's flag.** map_point_timeout read MAP_POINT at
  once after its map start and found the done flag of the map before it (map_align_wrap's), so it
  ended at once, 1 cycle, unflagged by its own point. Fix: it waits 4 cycles for the old flag to
  clear, as map_align_wrap does.
- **A second Verilator run without its build failed to start.** cocotb's runner keeps its build's
  settings in the runner object, so a fresh runner's test() of an earlier build stopped ("no
  attribute '_vhdl_sources'"). Fix: bench.logic.sim keeps the runner that built each model and
  runs the later seeds on it; a run with no such build fails (SimError), never rebuilds silently.

## Restarts from any state: sequencer, error_map, zq_cal (ip/rtl, bench/logic)
- **The sequencer's drop did not build in Icarus.** The burst engine's drop and the map's rest
  were first written as conditional expressions of enum values (`cond ? StBIdle : StBDrop`);
  Icarus 13 stops at elaboration ("This assignment requires an explicit cast"). Fix: if/else
  assignments (no change of logic).
- **The bench's strobe ran on through a dropped burst.** tb_top's strobe process handed over the
  whole stream of a burst once it began, so after a start dropped a burst clk2 kept running with
  rx_en low, and the read codes, which the top loads once rx_en has been low a cycle, would have
  changed under a running strobe (a breach of codes_idle). In the slice rx_demux and the strobe
  delay line are held by rx_en, so clk2 stops with it: the bench now stops clk2 at the first nibble
  after rx_en falls (a burst's record notes where). No earlier case changes: every other burst's
  stream ends before its rx_en falls.
- **The ZQ restart's length was first counted from two origins.** train_restart compared the ZQ
  step after the start in it (counted from the register write) with the one after the last start
  (counted from rx_en's fall, 2 cycles after its write) and found 1,200 against 1,198 cycles.
  Fix: both counted from the register write's return.

## The offset and delay benches' cost (bench/offset.py, bench/delay.sp)
Every attempt, kept or not, with its runs: `docs/cost-offset-delay.md`.
- **The offset bench's target not met.** At most 6 CPU minutes a point was aimed at (5 hoped for);
  after the cuts the points took 6.5 (tt), 7.0 (ss) and 6.7 (ff) CPU minutes, against 11.3, 9.4 and
  9.8 on the tree before, on a machine with a load average of 5 to 7 (`signoff sim
  signoff/dataslice.toml offset --corner C -j 1`, commits df6edee and 892d4a1; back to back at tt
  once more, 12.5 and 8.7 minutes at a load average of about 7). Cause: the
  transient is 87 % of a seed's iterations after the cuts, at the 1 ps step the trips need, and
  every iteration evaluates the Vref DAC's 144 devices beside the 66 others. Not done: a shorter
  search (it changes which levels are tried, and a trip within some uV of a level changes its
  0.19 mV cell; at ss one seed's trip moved by one cell even with the search kept).
- **The delay bench at a largest step of 1.5 and 2 ps** (runs of `ngspice -b` outside signoff on the deck of the tt point with doubled wire
  loads of the before-run): 1.5 ps moved outb's smallest step by -2.15 % and out's delays by +0.21
  ps on average (0.47 at most), 2 ps outb's smallest step by -3.28 %, the skew by +1.87 % and code
  0's delay by +1.45 %; with `trtol=1` at 2 ps about the same (-2.15 %, +2.04 % on the skew, +1.45
  %: the step is held at its largest, not by the truncation error). A step of 1.2 ps, with the
  slicers' clock buffers and the lane's tolerances, read out's smallest step at ff with doubled
  wire loads 0.927 ps against 0.948 (-2.22 %; `signoff sim signoff/dataslice.toml delay --corner ff
  -j 1`, commit b9f9b32). Fix: 1.1 ps (commit 9da24ca), every figure at the six points within
  1.7 %.
- **The delay bench's target met at two points of six.** At most 3.5 CPU minutes a point was aimed
  at; after the cuts the points took 3.3 to 4.0 minutes of analysis (3.5 at tt, 3.3 at ss, 3.9 to
  4.0 at the other four) on a loaded machine, 27.7 % fewer device evaluations by the counts.
  Cause: 48.75 ns at a step that the smallest code steps need, over the line's 223 devices.
- **KLU and the tolerances alone in the delay bench**: KLU gave the same figures and iterations
  (factor and solve are 4 % of its time); the lane's tolerances alone 3.7 % fewer iterations. Kept
  the tolerances, not KLU.

## The bring-up's cost, second round (meas/blocks/, meas/zq_char.py)
Trials on the block runs of the model bench's runs of commit df6edee (`signoff sim
signoff/dataslice.toml model --corner C -j 1`), each block's deck rerun with `ngspice -b` outside signoff with one change; the
figures and counts are in docs/cost-bringup.md.
- **The strobe's first nanoseconds.** Stepping the codes faster moved codes 1 to 7 by up to
  0.156 ps against the same codes in 750 ps windows. Cause: the strobe's line settles from its
  start (code 0 held: out's delay rose 1.0, 0.5 and 0.2 ps a period over the strobe's 3rd to 6th
  period), so the codes measured in the first 2 ns read early; the before-run's code 0, on the 3rd
  period, read out 1.8 ps early and outb 1.0 to 1.2 ps late at tt, ss and ff. Fix: 8 warm-up
  periods; the codes per UI that training takes moved by a quarter code at ff (54.25 for 54.00),
  the trained codes not.
- **Larger steps that aborted.** ZQ comparator at 5 ps ("timestep too small" at 21.04 ns at tt),
  slicer at 3 ps (at 8.02 ns at tt). Fix: 3 and 1.5 ps, a step below the largest that ran (4 and
  2 ps) for margin.
- **Larger steps that moved the figures.** Strobe trapezoidal at 3 ps (delays 0.67 ps later on
  average, the codes per UI a quarter code up at tt), write at 3 ps (responses 4.5 mV apart, write
  eye -0.57 %), the read's fitting part at 2.5 ps with the kickback's low rest at 1 ns (a decision
  0's kick 1.88 mV apart: the pad had not settled low). Not kept: 2 ps trapezoidal, 2 ps, 2 ps with
  2.3 ns.
- **The Vref sweep stays as it was.** Eight points a code (each bit ramped over the middle half of
  its step): gmin and source stepping failed at an intermediate code. Gray order (one bit a step),
  `rshunt=1e12`, or no `noopiter` (itl2 10 or 30): every one of the 64 points still went through
  gmin stepping (23,512 to 33,924 iterations against 23,641). Cause not found.
- **No `reltol` saving.** The strobe run with `reltol=5e-3`: 6 % fewer iterations. Not kept.
- **A strobe table from fewer codes.** On the before-runs' full tables the lower bits' weight
  depends on the segments switched in: an additive table from 15 codes misses outb by up to 4.47 ps
  at tt, one from 34 codes (the lower bits at segments 0, 1 and 7, the top lower code at every
  segment) by 0.27 ps at tt and 0.20 ps at ss. Not built.

## The strobe run's schedule guard (meas/blocks/strobe.py)
The figures and runs are in the bring-up's cost page, section The schedule's guard.
- **A guard held to the wrong instant.** The strobe run's extraction failed a record only when a
  measured edge left strobe_delay after the next code's change, the centre of the code sources'
  100 ps PWL edges, while those sources begin to move 50 ps earlier. Held to that earlier instant
  (commit ff8e4db), the model bench's strobe run of commit cb624d9 at ss had 3 codes late (19.9 ps
  at most, code 15: `signoff sim signoff/dataslice.toml model --corner ss -j 1` at commit cb624d9,
  its record read again by `python -m meas.blocks.strobe POINT --record` at commit ff8e4db), and the
  strobe run alone at ss with every wire load doubled 9 codes (27.6 ps at most: `python -m
  meas.blocks.strobe POINT --at cwire=0.30e-15 --out DIR` at commit ff8e4db). Cause: the guard and
  the schedule's bound strobe_dmax both took the change's centre, and the slow code edges spent half
  their length before it. Fix (commit 20cbb17): the guard at the instant the sources begin to move,
  the schedule's bound taken to the same instant, code edges of 20 ps: no code late at tt, ss and ff
  with both wire loads (24.6 ps to spare at the least, ss with doubled wire loads), the strobe
  table within 0.069 ps, the trained codes equal and the model's eyes within 0.0002 %.
- **The longer window alone** (100 ps edges, the bound taken to the instant the sources begin to
  move: 42.875 ns for 40.0 ns), on a copy of commit 20cbb17 at ss with every wire load doubled: no
  code late, but 6.7 % more time points and 6.4 % more iterations than the quicker edges. Not kept.

## The flow's cost at 20 CPU minutes a point (flow/, bench/flow.py)
- **Not met on the merged logic: at most 20 CPU minutes a flow point aimed at (15 hoped for),
  every flow check as before.** Attempts, each on this machine at 2 threads while other work ran
  (load average 5 to 8 on 8 cores; CPU seconds of one deck move by up to 2x with the load, so runs
  far apart in time compare loosely). Each flow bench run is `signoff sim signoff/dataslice.toml
  flow --corner tt -j 1 --out build/flow-X` on the tree of the commit named (attempts 3 and 5:
  the working tree that was then committed as it ran, save two comments reworded in attempt 5;
  attempt 6: that tree with its change, not committed); its figure is the bench's own
  `cpu_s_point`.
  1. ABC for area, synthesis alone (not taken). The flow's synthesis on commit df6edee (`make -C
     $FLOW_HOME -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk DQ_ROOT=. WORK_HOME=build/syn-X
     NUM_CORES=2 [ABC_AREA=1] [ASAP7_USE_VT=LVT] synth`): as committed (ABC for speed, LVT and
     SLVT) 6,862 cells and 903.5 um^2 in 46 CPU s; ABC_AREA=1 7,465 cells and 917.2 um^2 (31 s);
     LVT alone 6,944 and 909.9 (33 s); both 7,433 and 918.5 (25 s). ABC's area script gives more
     cells and more area here, so more for the placer and the router, not less.
  2. Liberty loads, measured alone (decompression not taken). OpenROAD reading both corners'
     Liberty and nothing else (`read_liberty -corner`, `openroad -no_init`): the 20 files of LVT
     and SLVT 11.3 CPU s, the 10 of LVT 5.4 s, the same 10 decompressed beforehand 5.4 s. The
     parse costs, not the gzip; only fewer files help.
  3. LVT alone, ORFS's report_metrics left out before the final report, the PNG out of the bench
     (kept, commit 17e085a; the logic of commit df6edee). build/flow-A, load about 6:
     cpu_s_point 1254.3 (20.9 CPU minutes, 735 s wall); every flow row met (ss setup +0.0648,
     hold +0.0287, ff setup +0.1730, hold +0.0229 ns, 0 violations, derate 5 %), the final
     report's checks 0, no unconstrained endpoint; 7,552 cells. The steps before the detailed
     router 225 s, the router 951 s (passes 355, 418, 123 and 15 s; 1,305 violations after the
     first, then 104, 26, 0), fill and the final report 50 s. The PNG itself costs 0.8 s (`make
     flow-png` on that run's folder): it is out of the bench because the bench does not need it.
  4. The logic's reset synchroniser (merge commit 57bc169, flow/ as in attempt 3). The merge
     brings 209 asynchronous-reset flops against 589 (212 tie cells against 591), and the logic's
     outputs from flops (910 registers against 854): synthesis 7,518 cells, 974.8 um^2. build/flow-B,
     load about 6: cpu_s_point 1446.5 (24.1 CPU minutes, 837 s wall); the router 1,144 s (passes
     421, 495, 149, 30 s; 1,427 violations after the first, then 78, 53, 0); every flow row met (ss
     setup +0.0466, hold +0.0231, ff setup +0.2055, hold +0.0243 ns, 0 violations, derate 5 %);
     7,533 cells, 1,010.0 um^2. The tie cells went, the grown logic took their place, and the
     router's first pass met more violations.
  5. Routing on M2 to M5 and DFFHQNx1 in place of DFFHQx4 (kept, commit c75a035). build/flow-C,
     load about 7: cpu_s_point 1346.6 (22.4 CPU minutes, 778 s wall); the router 1,081 s (passes
     399, 456, 140, 34, 2 s; 1,470 violations after the first, then 113, 48, 3, 0); the rest 266 s;
     every flow row met (ss setup +0.0348, hold +0.0246, ff setup +0.2035, hold +0.0223 ns, 0
     violations, derate 5 %); synthesis 7,462 cells and 917.7 um^2, the final report 7,482 cells
     and 955.0 um^2.
  6. A smaller core (not taken): 55 % of the core in cells, placement density 0.62, no padding,
     on the tree of commit c75a035 (build/flow-D, load about 7). Core 1,651 um^2 against 2,286,
     global routes 35.6 mm against 40.0 mm; the router's first pass 357 s with 1,526 violations
     (399 s, 1,470), its second 534 s with 145 left (456 s, 113), then 253 s (96 left) and 65 s
     (3 left); its stubborn-tiles pass still held one violation after about 2 minutes, and the run
     was stopped there, the router at more than 1,210 s against 1,081 with the padding. The
     router's cost follows its violations, not the core's area.
  7. The same settings again, on commit c75a035 itself (build/flow-E, load about 6 to 7; the
     run of docs/flow.md's figures): every figure of attempt 5 to the last digit and the same
     violations pass by pass, at cpu_s_point 1608.4 (26.8 CPU minutes, 933 s wall; the router
     1,293 s, passes 453, 583, 157, 42, 1 s): the same work cost 19 % more with the machine's
     load.
  8. The flow as it stood, back to back (commit df6edee, its own bench on a copy of its tree
     outside the project, load falling from about 5 to 1): cpu_s_point 1810.1 (30.2 CPU minutes,
     1,087 s wall), every figure as in the sign-off run of commit 32ed6cb; steps before the router
     379 s, the router 1,321 s (passes 501, 626, 125, 17 s; 1,284 violations after the first),
     fill and the final report 79 s. Against attempt 3 on the same logic: 20.9 CPU minutes, -31 %.
  Cause: the detailed router's first two passes (400 to 580 CPU s each: the second costs as much
  as the first however few violations the first left) over a logic of about 7,500 cells, at 0.14
  to 0.17 CPU s a cell in the router (the stock asap7 gcd design on this machine: 0.18,
  docs/flow.md, Cost), most of the first pass's violations M2 end-of-line keep-outs at pin
  access; the rest of the flow is 4.4 to 5.3 CPU minutes. Not tried: a detailed-router schedule
  of the flow's own in place of OpenROAD's fixed one; ORFS's single-run floorplan-to-place target
  (its results do not enter the Makefile's chain of steps, which would then run the floorplan and
  the placement again); leaving out the final report's pictures (ORFS draws them after the
  corners hook, about a dozen, with no switch to turn them off). Kept pending.

## The main job's exit status (Makefile, bench/sim_job.py)
- **`make lane` failed on a fresh clone though both lane points ran.** On commit cb624d9 (fresh
  clone, empty HOME) make exited 2 and drew no eye plot, with 0 errors in 254 bits at both points:
  `signoff sim` exits 1 whenever a row of its bench is not measured, whether or not the open list
  holds it (only `signoff run` reads `signoff/pending`), and the lane bench carries the
  specification's part-two rows `read_margin`, `model_centre` and `lane_overstress`, not built yet;
  the recipe's `set -o pipefail` then stopped make. The pipefail of the note "main job, cost report
  and imports" had made
  the main job's exit follow signoff's verdict of its rows, which breaks as soon as a row is locked
  before it is built. Fix: the recipe keeps signoff's output as it printed it and
  `bench/sim_job.py` decides from it and from signoff's exit status whether the job ran (both points
  printed their figures, signoff did not stop); the other make targets that call `signoff sim` use
  it too. tests/test_main_job.py runs the recipes with a stand-in for signoff that replays recorded
  outputs of each kind (every row met; the open list's rows not measured; a point without figures).
  `make lane JOBS=2` in fresh clones of commits 8e81dbb and 5a8c969 with an empty HOME: exit 0,
  both PNGs drawn, the five open-list rows not measured.

## Logic design check of commit cb624d9: reset without a clock and other repairs (ip/rtl, bench/logic)
- **Reset needed a running clock.** tx_en_o, rx_en_o, the driver's, termination's and read codes
  and zq_cal's outputs were synchronous-reset flops behind clk_i's reset synchroniser: with clk_i
  stopped and rst_ni low they kept their values (tx_en_o = 1 and rx_en_o = 1 in a burst) or, at
  power-up, stayed unknown, so the pad could be driven before the clock ran. The reset test
  sampled from the second clock edge and could not see it. Fix: those flops (and trained_o,
  fail_o, step_o, burst_ack_o: every flop whose output leaves the logic, 52 bits) take the
  synchroniser's output as an asynchronous clear; the internal flops keep the synchronous reset.
  Case: reset_no_clock (every clock held): on the logic of commit cb624d9 4 of 4 failed, 49 bits
  unknown at power-up and 32 bits away from reset in the other three resets.
- **tx_word_ready_o's flop read the transmit synchroniser's first stage** (and the reset net as
  data: Verilator's SYNCASYNCNET on rst_tx_n), which may go metastable as tx_en rises. Fix: a
  third stage; the flop reads stages 1 and 2, never 0. Case: verilator_lint.
- **The driver's codes loaded in every cycle**, so ZQ_OVR or CTRL.ovr_zq written during a burst
  moved the legs mid-burst. Fix: pu, pd and tpu load only while both enables are low. Case:
  driver_codes_hold (failed on commit cb624d9: the override on the legs during the write burst,
  the trained codes back during the read burst).
- **fail_o, step_o and burst_ack_o were decodes of the sequencer's state**, fail_o free to
  glitch on Check to Done and Map to Done. Fix: flops of the next state's decode (in step with
  the decodes, so no cycle moves). Case: structure (outputs_async_flops).
- **The Verilator build ran with -Wno-fatal and nothing read its log.** Fix: the lint pass
  (verilator_lint, -Wall at widths 8 and 16) with its waivers listed one a line with a reason
  (ip/rtl/lint_waivers.vlt; a stale waiver fails), the build reads the same waivers and any other
  warning fails it; the bench also fails a case asked for that did not run.
- While building the cases: reset_no_clock's burst precondition first asked for rx_valid_o and
  tx_word_ready_o seen high at clk_i's falling edges, where those 2 GHz pulses never are (the
  precondition failed on the new logic); it asks for the held d_o and rx_word_o non-zero instead.
  The waiver file's first comment began with the tool's name, which Verilator took for a
  directive (a syntax error); the comments avoid it. Yosys's read_slang gives an asynchronous
  reset as an asynchronous load of a constant ($aldff): the structure check first knew only
  $adff and flagged every output; it takes both.

## The flow's hold slack under its own repair margin (flow/config.mk, flow/post_cts.tcl)
- **Missed: the flow's own hold-repair margin of 25 ps (`HOLD_SLACK_MARGIN = 25`) after routing.**
  The flow bench on commit cb624d9's logic (`signoff sim signoff/dataslice.toml flow --corner tt
  -j 1 --out build/flow-t2`, commit cb624d9; and at 4 threads, `--out build/flow-t4`, commit
  4a3b74f) ends with hold +23.7 ps at ss and +22.8 ps at ff; the rows (at least 0) are met.
  Cause, from that run's logs and `flow/hold_stages.tcl` on its databases (docs/flow.md, hold
  slack under the flow's own repair margin): the repair after the clock tree reached +25.015 ps
  on placement-estimated parasitics and stopped at its margin (no setup violation, no RSZ-0064,
  no buffer cap: 191 buffers), the global route's repair found no endpoint under 25 ps (worst
  +25.76 ps), and no step repairs after the detailed route, whose extracted parasitics make the
  short hold paths 3 to 4 ps faster than the global route's estimate. Fix, not tried (it would
  move the figures): a hold repair on the extracted parasitics after the detailed route, or a
  margin larger by what the paths lose after routing.

## tx_driver's slew code and its lock on dummies (ip/spice/tx_driver.sp, tx_leg_pd.sp)
Trials: the driver edges bench's deck and measures (bench/driver_edges.py `deck` and `measure`,
tx_mux4 into tx_driver, pad into 40 ohm to VDDQ plus 200 fF, codes 33 / 33) run by `ngspice -b`
on variant netlists of commit e309dc5's parents, with the headers of `signoff sim
bench/driver_edges.toml drv_edges --corner C -D seeds=0 -j 1` at tt, ss and ff (not kept in the
project); the kept design's figures are docs/driver.md's.
- **Missed: a slew footer on the pull-up legs' AOI22 and a footer and header on the pull-down
  legs' inverter, 1, 2, 4, 10 strengths.** At code 0 the pad's fall slowed from 11 to 22 ps at tt
  and its rise not at all (17.8 to 18.1 ps). Cause: the pad's rise in POD is the pull-downs'
  release against the far end's 40 ohm into the pad's load, an RC of its own; the legs'
  resistors (1 kohm / w against 0.32 kohm of switch) make the conductance fall in a step when
  the gate passes the threshold, whatever its slope. Fix: footer weights that leave the rise's
  steps apart (0.4, 0.55, 0.8, 8 fins a unit of w) and the fall's header at 0.5, 1, 2, 8.
- **Missed: the rise not monotonic** with the footer at 0.5, 1, 2, 8: 22.2, 18.1, 17.3, 17.8 ps
  (codes 0 to 3, tt). Cause as above: at 2 fins a unit the release is still under the pad's RC.
  Fix: the weights above (24.9, 21.3, 19.0, 17.8 ps).
- **Missed: at code 0 the pull-up legs never conducted in an isolated 1, and the pad's rise came
  40 ps after its fall** with the footer at 0.25 of a unit (tt; the 32X leg's gate took 110 ps to
  fall). Cause: too weak a footer. With a footer on the pull-up legs as well, their turn-on was
  later still. Fix: the pull-up legs are not starved; their trunk's release (upd falling) runs
  through a slew footer of its own (Nn_va..Nn_vd), which delays the pad's fall at the slow codes
  as the starved release delays its rise. With 15, 8, 14, 200 fins that footer gave 51 ps of
  overlap and 2.9 mA of crowbar at ss, code 0: the pull-downs turned on too late to finish in an
  isolated 0, and the dummy xsd, loaded 1.6 times a leg's gate, released from a lower level than
  the legs and let the pull-up in while they still conducted. With 30, 15, 30, 200 fins: no
  overlap, 4.7 uA of crowbar at ss, code 0; the pad's rise and fall delays differ by up to 14.7 ps
  at tt, code 0 (docs/driver.md), the price of that margin.
- **Missed: a range of 1.97 at ff** (slowest over fastest, mean of rise and fall, in this deck)
  with the header's always-on device at 0.5 of a unit; 0.4 made it 2.26 but left the fall at ss,
  code 0, unable to reach 20 % of its swing within one UI (the edge after three 1s into an
  isolated 0). Kept: 0.5. The driver edges bench's runs of commit 1fc99f5 (docs/driver.md's
  first table) read 1.98 at ff with the footer's always-on device at 0.4 of a unit; at 0.3 (and
  the t1 device at 0.2, so that code 1 keeps its step) the trials read 2.11 at ff, 2.37 at tt and
  3.0 at ss, the rise at code 0 later than the fall by 22 ps at tt (14 ps before). Cause of that
  skew: at the fall dnd waits for din_d's own fall, not the lock's pu_on, so the trunk footer
  (Nn_va..Nn_vd) no longer delays the fall unless it is weak enough to make the lock the later
  input again (15 fins: the overlap at ss above). Kept: 0.3 and 0.2, the range before the skew;
  the slew bench prints the pad skew at each code (docs/slew.md). Fix of that skew: a slew footer
  under din_d's falling inverter (Nn_e4: 2 fins always on, 1 at code 2 and up, 100 at code 3), so
  the fall waits at the slow codes on the path that limits it; trials read 5.8 / 3.8 / 3.8 ps at
  codes 0 / 1 / 2 at tt (25.1 / 21.6 / 6.4 before), 8.7 / 3.2 / 5.0 at ss, 14.9 / 6.0 / 6.4 at ff.
  With 1 fin always on the fall came 20 ps after the rise at tt, code 0; with a device at code 1
  too (2 + 1 fins) code 1 kept 10.7 ps.
- The first din_d of the lock's gate types (NAND2, INV, xdd, INV at 24 / 12 fins) made the pad's
  rise 12.9 ps early at tt and 19.9 ps at ss; 7 / 12 fins for the last inverter gave 0.7, 1.9 and
  1.5 ps at tt, ss and ff (code 3).

## The crowbar at every termination code (bench/term.py, rows term_crowbar and _wire2x)
- **Missed on the driver of commit 9cf2d4f: 1.76 mA at termination code 8 against 300 uA.** The
  term bench's run over the termination codes (`signoff sim signoff/dataslice.toml term --corner
  tt -j 1`, the bench of commit 3862ad2 on the netlists of commit 9cf2d4f;
  schematic, transistors) reads at tx_en rising (read to write) 238 uA at code 1, 469 at 2, 917
  at 4 and 1,757 at 8 (1,769 with every wire load doubled), and at most 0.25 uA at codes 16, 32,
  63 and the ZQ code (33) and at every tx_en falling edge. Cause: the driver's lock senses only
  the 16X and 32X legs' gates (pu_on, pd_on), so at a code below 16 pu_on never rises: the
  pull-downs turn on as soon as tx_en does, while the termination's legs are still on. The peak
  doubles with each code step, as the termination's width does. Fix: in the driver (the lock's
  sense on an always-enabled dummy leg, tx_driver's redesign); this bench does not change it.
- **The bench's own steadiness guard failed at code 1 with every wire load doubled (commit
  633323d).** `signoff sim signoff/dataslice.toml term --corner tt -j 1` on the driver of commit
  e309dc5: at tt cwire=3e-16 the pad was 2.06 mV under VDDQ 100 ps before tx_en rose at code 1
  (1.71 mV at code 2), over the bench's 2 mV, and the bench failed. Cause: after the far end turns to
  its 40 ohm termination, the pad rises to VDDQ with a time constant of about 20 ps behind pod_end's
  30 ps edge at the weakest codes, so 0.25 ns of quiet before each edge left a few mV. Fix: 0.3 ns
  of quiet (commit b31e66b; the pad within 0.2 mV 0.2 ns after the far end's step). The same run's
  tt point printed crowbar_all_codes_ua = 0.2086, which signoff took for a figure without its unit's
  prefix (three orders under 300 uA); the figure is in uA (tests/test_term.py, a 310e-6 A peak
  prints 310), and the term bench lists it in `as_printed`.
- **Met on the driver of commit e309dc5** (the lock on dummy legs that every code shares) and on
  that of commit fb4f9c2 (din_d through a slew footer, the legs' sizes of commit 6980d88):
  `signoff sim signoff/dataslice.toml term --corner C -j 1` for tt, ss and ff, each with its
  cwire=3e-16 point, at commit b31e66b and again at commit a16ec7b (schematic, transistors). At
  commit a16ec7b crowbar_all_codes_ua is 0.2086 / 0.2069 uA at tt (nominal / every wire load
  doubled), 3.630 / 3.608 at ss and 0.0698 / 0.0690 at ff (at commit b31e66b each within 0.1 %
  of these). At every code and both turnarounds the peak is of the size of the off block's leakage:
  at tt 0.17 to 0.21 uA, against a steady 0.20 uA just before each falling edge and 0.16 uA at the
  end of each rising edge's hold. At all six points the largest is at code 63 as tx_en falls, and
  at every code the falling turnaround's peak is above the rising one's.

## The benches' gate length (bench/blocks/tx_mux4.sp, bench/blocks/tx_driver.sp, bench/driver_edges.py)
- **The constant-current threshold took an L of 20 nm.** The mux, driver and driver edges benches
  read a switch's threshold where |Id| = 100 nA x W/L a fin, and took an L of 20 nm (352.5 nA); the
  kit's model cards nmos_lvt and pmos_lvt give l = 21 nm at every corner (335.7 nA), and six
  blocks' sizing notes and the interfaces page said 20 nm too. Cause: the length was typed in, not
  read from the cards. Fix: 21 nm everywhere, with W = 2 hfin + tfin of the typical card
  (70.5 nm; the slow and fast cards' fins give 66 and 75 nm, and the criterion keeps the typical
  width at every corner); `tests/test_gate_length.py` reads the cards and holds the constant and
  the decks to them. What moved (schematic, transistors): the thresholds only, 1.6 mV lower for
  the nmos and 2.0 mV for the pmos at tt. The mux bench (`signoff sim bench/blocks/blocks.toml
  blk_tx_mux4 --corner tt -j 1` at commits 9cf2d4f and 6e21c6c): 234.93 / 240.94 mV to 233.32 /
  238.95 mV, every other figure the same to its last printed digit (windows' overlap 0 ps, gap
  3 ps). The driver bench (the same command with blk_tx_driver, at commit 456b7e0): 233.24 /
  238.83 mV against 235 / 241 mV in tx_driver's header (commit 47cc9e4, the same circuits), dead
  time 20 / 36.06 ps, overlap 0 ps and every impedance as in the header. The driver edges bench
  on the nominal devices (`signoff sim bench/driver_edges.toml drv_edges --corner tt --at
  cwire=0.30e-15 -j 1 -D pu=33 -D pd=33 -D seeds=0` at commit 456b7e0), its waveforms measured
  with both currents: thresholds 235.00 / 241.04 mV to 233.39 / 239.05 mV, dead time 23 / 42 ps,
  overlap, pad delays, crowbar and on-times unchanged. Not run again with 21 nm: the driver bench
  at ss and ff and `make driver-mismatch` (30 seeds at each corner).

## The slew bench (bench/slew.py)
- **The serialiser's last cycle sent twice.** The bench's first run (at tt, on a copy of the tree
  of commit 77063b0 whose tx_driver carried sr0 and sr1 as ports without effect, before the slew
  code landed; not kept) stopped with "dout has 36 rising and 37 falling edges, the stream 36 and
  36: a bit was lost". Cause: each serialiser source holds its last bit, so once the burst ended
  the mux sent the last cycle's four bits again. Fix: the serialiser's stream carries one more
  cycle of ones (SER); the bits judged are the same.
- **The SSN run's core side on the board's ground.** In the same copy's run, with tx_mux4's supply,
  its clocks, its data and the static codes all referenced to ground, the slices' VSS rose by up to
  0.33 V against ground at setting 3, and that rise came between the mux and its own supply and
  inputs, which no die sees. Fix: the core side is referenced to the slices' VSS at the die (its
  supply a source of vdd on that VSS, every core-side source from it); the board side stays on
  ground.
- **Missed: slew_write_errors at ss.** `make slew-edges CORNER=ss` (`signoff sim
  signoff/dataslice.toml slew --corner ss -j 1 --out build/slew/ss`) at commit 42b71b7: 4 errors
  of 127 at setting 1 and 11 at setting 0 (0 at settings 3 and 2, and 0 at every setting at tt,
  the same target at CORNER=tt). Cause: at ss, code 0, the pad's fall is 54.0 ps 20-80 % (33.3 ps
  rise) against 14.2 ps at code 3, and the write eye at the DRAM closes under the lane's mask.
  The burst's own eye (model.eye.single_ended_eye on that run's burst_s0.dat, about its own
  centre; not a figure of the bench) is 40.4 mV from its centre each way and 0.573 UI wide, and
  meas.dram_sampler.judge at that centre and its nearest VrefDQ code still counts 11 bits inside
  the 60 mV x 0.2 UI mask: no placement of the sampler saves setting 0. At setting 1 the burst's
  own eye clears the mask (16.4 mV and 0.058 UI of margin at its own centre, the same functions on
  burst_s1.dat), and the 4 errors come from the sampler that the model's write eye places 2.9 ps
  later and one VrefDQ code higher (the model's eye 59.9 mV x 0.734 UI against the burst's own
  59.1 mV x 0.710 UI). The range at tt is 2.01 (row slew_range, at least 2) and 2.48 at ss: the
  slowest setting slows more at ss than the write eye there can take, and barely enough at tt.
  Not fixed here: the slew code is the driver's (ip/spice/tx_driver.sp, tx_leg_pd.sp), not this
  bench's.

## The driver edges bench's dead-time window cut by the driver's own delay (bench/driver_edges.py)
- **Missed: dead time 0.0 ps at ss with every wire load doubled (nominal and every seed), `make
  driver-mismatch DM_SEEDS=30` at commit fb4f9c2 (docs/driver-mismatch.md), and 0 at the slow slew
  codes (docs/driver.md, docs/slew.md), with no overlap and the crowbar at the switches' leakage.**
  Cause: each edge's window runs from 20 ps before its dout crossing to 20 ps before the next
  edge's, but at ss with doubled wire the driver's own delay from dout to the pull-ups' turn-on is
  more than a UI (the slew code adds to it), so in an isolated 1 the window closes before the
  pull-ups turn on, and the dead interval it holds is cut at the window's end. The same deck's
  waveforms at ss, doubled wire, seed 0 (the driver edges bench's deck run by `ngspice -b` on the
  header of that run, codes 42 / 41): the pull-down legs below their threshold 188.5 ps after the
  bit's window opens, the dummy xsd at 192.5 ps, the pull-up legs above theirs at 217.5 ps: 29 ps of
  dead time at every rising edge. Fix, not built: windows anchored on the driver's own hand-off (the
  pad's crossing), and a window that a block's turn-on outruns flagged, not read as 0. Until then
  the 0 figures of those pages are a cut window (the open list, driver_dead_time_window).

## The slew bench's CPU by run in the pool (bench/slew.py, meas/pool.py)
- **Missed: the point's `CPU s by run` detail gave 226 to 290 s for bursts of about 157 CPU s and
  913 to 971 s for SSN runs of about 410, `signoff sim signoff/dataslice.toml slew --corner tt -j 1
  --out build/sim-slew` at commit e867c61 (the first run with the pool).** Cause: the bursts', the
  impedance deck's and the SSN runs' figures were ngspice's printed analysis time, a clock, which
  counts the time a run waits for a core beside the pool's other runs (the figures and cpu_s_point
  were not affected). Fix: each run's ngspice process's own CPU from `os.wait4`
  (meas.ngspice.run_timed), commit 1b6e1c7; the same command there gave 155.0 to 160.4 CPU s a
  burst and 401.9, 413.6 an SSN run (docs/cost-pool.md). The block runs' costs had the like fault
  waiting (a difference of RUSAGE_CHILDREN around a run takes in the runs that end beside it) and
  took `os.wait4`'s figure before any pool run.

## The ZQ decks on the slice's ZQ block (meas/zq_char.py, ip/spice/zq_cal.sp)
- **Missed: the first replica deck on two zq_cal instances aborted, "Timestep too small; time =
  9.28e-11 ... trouble with node lo"** (`signoff sim signoff/dataslice.toml zq --corner tt -j 1` on
  the ZQ block's working tree after commit 4d26dfe, before commit 8886f24). Cause: each zq_cal holds two
  comparators whose output latch (two NAND2) has a metastable DC solution; the deck's operating
  point found it, and the transient left it at full speed under the deck's 10 ps step. Fix: every
  ZQ deck starts both latches of each instance decided (`.ic` in the transient decks, `.nodeset`
  in the half deck's operating point: `meas.zq_char.latch_ic`), as the comparator deck already did.
- **Missed: the decks' code buses written as nets c_0..c_5, which nothing drove** (the same working
  tree; found by `tests/test_zq_char.py` before a figure was taken). A replica whose code never
  arrives carries its leakage at every code, which the resistance table took without complaint
  (positive current, code 0 under 1 uA) and handed on as 5 Mohm at every code. Fix: the bus
  writer, and `resistance_table` now fails where the resistance does not fall from one code to
  the next (each code adds conductance: at least 1.6 % a step in the zq bench's tables at tt, ss
  and ff of the clean-clone run of commit ab98669).
- **Missed: the zq bench's cost kept.** On zq_cal the comparator deck evaluates 222 BSIM-CMG
  devices at every time point for 66 before (the replica's 112 and the block's gates, 46, join
  the two comparators), and the replica deck 2 x 220 for 2 x 112: the zq bench at tt took 277.1
  CPU s (`cpu_s_point`) against 102.8 for the same bench before, both on this machine under a
  load of about 6 (`signoff sim signoff/dataslice.toml zq --corner tt -j 1` at commits 4d26dfe
  and 8886f24;
  ngspice's analysis time: comparator deck 211.1 s against 55.4, replica 38.4 against 14.9, half
  3.6 against 0.5, its operating point taking 615 iterations). Attempts on the comparator deck
  (its 39,440 time points are set by its largest step, 3 ps, over 116 ns): a largest step of 5 ps
  aborted ("Timestep too small" at 25.05 ns, as 5 ps did on the old deck); `.options klu` took
  192.5 s against 181.2 s for the same deck on the same load, no gain. Not tried: the top
  instantiating zq_replica and a block of the rest side by side, so that the comparator deck
  could leave the replica out (about 1.7 times the old deck's devices instead of 3.4), which
  would have the replica deck drive the replica's codes without the code gate.

## The slice's devices over 0.77 V at tt (row lane_overstress; meas/overstress.py)
- **Missed: lane.overstress_v 0.805454 V at tt (n.xdut.xdrv.np_d2, |Vds|, 9.174 ns) with 15 of the
  858 devices over 0.77 V, and 0.798011 V (9 over) at tt with every wire load doubled, `signoff sim
  signoff/dataslice.toml lane --corner tt -j 2 --out build/sim-lane` at commit c6a575b (schematic;
  docs/overstress.md).** Cause: nodes that no device holds are kicked past VDD by coupling:
  xd2, the inner node of tx_driver's NOR3 (dnd) pmos stack, 106 mV over VDD when Np_d3 (pu_on) and
  Np_d2 (din_d), 90 fins each, are both off and their gates rise; the inner nodes of the slicers'
  NOR2 latch stacks (q_m, qb_m), 81 mV; the StrongARM's precharged outputs (sp, sn) at the clock's
  rising edge, 75 mV; the code input pu5 and the thermometer bit t3, 70 mV. Fix, not built (this
  work changed no circuit): keep those nodes held or kicked less, e.g. the NOR3's static input
  (ten_b) next to dnd so that its inner node follows dnd through the bursts, smaller stack devices
  against the node's own capacitance, a precharge that does not lift sp and sn past VDD; each to
  be judged by the lane bench at tt, ss and ff (at ff the pad-side switches, 0.768 V at tt, are
  likely over as well).

## The run's cost by count (meas/ngspice.py, meas/devcount.py, report/perf.py)
- **Missed: cost figures that were a clock.** ngspice's `Total analysis time` reads
  `omp_get_wtime` (a wall clock), and it stood as CPU in the lane's `cpu_s_per_bit`, in the zq,
  term and offset benches' `cpu_s`, and in report.perf's deck points: the zq bench at tt printed
  `cpu_s = 216.4` beside `cpu_s_point 193.7` (`signoff sim signoff/dataslice.toml zq --corner tt
  -j 1 --out build/sim-count-zq-before` at commit eb4553d). Fix: those figures from the ngspice
  processes' own CPU (`os.wait4`; commits 743372d and d479fa7: the same command at d479fa7 gave
  `cpu_s = 218.8` = `ngspice_cpu_s_point 218.8`), and every point's cost as device-iterations
  beside its CPU (docs/cost-count.md).
- **Missed: the generator of the rusage logs (tests/cases/make_rusage_logs.sh) stopped at its first
  run.** Cause: ngspice exits 1 for a deck that runs no analysis (devcount.sp asks only for
  `listing e`); a first version of that deck with an `op` did not converge (gmin and source
  stepping failed on its odd ties). Fix: the script accepts that deck's exit status and checks its
  listing instead; the `op` is gone.
- **Open: a deck point's CPU is not stated.** ngspice prints no process CPU and signoff records
  none for a deck point (delay, channel): report.perf gives their device-iterations and ngspice's
  elapsed time, and its CPU totals say how many points they leave out.
- **Open: not counted.** bench/models/channel.py's own ngspice runs (the channel model's checks,
  not a sign-off bench) and meas/overstress.check_deck's listing run start ngspice themselves, not
  through meas.ngspice, so no total holds them. report/lane_cost.py (docs/cost.md) and
  report/offset_stats.py still call ngspice's analysis time CPU. The lane deck's transistor count
  was not held to ngspice's listing in a run (no lane point was run with this work: its bring-up's
  pool runs four ngspice processes at once).

## The ZQ comparator deck's cost (meas/zq_char.py: the kick deck and the search)
- **Missed: the first search looped at ss.** Symptom: `signoff sim signoff/dataslice.toml zq
  --corner ss -j 1` on the uncommitted tree before commit cdd4229 failed with "the search did not
  close its brackets within 32 edges": after the coarse search the up walk stepped back, after
  each 1, to the highest input decided 0 after a 0 (VDDQ/2), and at ss VDDQ/2 decides 0 after a 0
  but 1 after a 1, so the step back decided 1 again, 27 times. Cause: a step back that assumed an
  input decides alike after either history. Fix (commit cdd4229): the walk steps back to an input
  that decided 0 after a 1, or two grid steps lower when there is none (the mirror for the down
  walk); the stand-in test (tests/cases/zq_cal_standin.sp) holds a trip on a grid input with a
  hysteresis that straddles it.
- **Missed: control variables named as nodes.** Symptom: the first tt trial of the search printed
  edge levels that were whole waveforms ("level 20 20 20 ... 19 19"), and ngspice warned of PWL time
  points that do not increase. Cause: the control block's `lo` named the deck's node lo as well, so
  `floor((lo + hi) / 2)` took the node's vector. Fix (before commit cdd4229): every control variable
  of the search starts with `zs_`.
- **Near miss: the set at ff 60.6 % below the ramp deck.** At commit cdd4229 the coarse search was a
  bisection of the whole window down to five grid steps, and the walks then took up to five edges
  more: 9 and 11 edges at ss and ff, the set's device-iterations 64.3 % lower at ss and 60.6 % at
  ff (the zq bench at ss and ff, `signoff sim signoff/dataslice.toml zq --corner C -j 1`, commits
  eb4553d and cdd4229); 8 edges at tt in the trial of the uncommitted tree before commit cdd4229,
  whose search takes the same steps there. Fix (commit 9f6fcc9): from the window's middle, steps of 2, 4, 8,
  ... grid steps while the decision holds, then a bisection down to two grid steps (docs page
  "The ZQ comparator's cost: a kick deck and a search for the ramp").
- **Missed: a largest step of 4 ps on the kick and comparator decks.** Symptom: at ff the
  comparator deck's search read VDDQ/2 as 0 after a 0 where 3 ps and 2 ps read 1, and put the
  offset at +0.113 mV against -0.187 mV (tt, ss and ss with doubled wire loads equal to 3 ps; the
  decks of commit 9f6fcc9 on the before-runs' header and cells, run by ngspice outside signoff with
  only TMAX_CMP changed). Cause: the StrongARM's regeneration from a fraction of a millivolt is
  not resolved at 4 ps at ff. Kept: 3 ps (the same decisions as 2 ps at tt and ff); the 22 % that
  4 ps would have taken off the two decks stays open.

## The delay bench's step, the strobe run's end and KLU in the block runs (bench/delay.sp, meas/blocks/)
- **Not kept: a largest step of 2 ps in the delay bench.** Symptom: against today's 1.1 ps (`signoff
  sim signoff/dataslice.toml delay --corner C -j 1`, C = tt, ss, ff, on trees of commit eb4553d,
  side by side; "The offset and delay benches' cost", section The delay bench at a largest step of 2
  ps) delay_step moved by -0.08 ps at ss and +0.15 ps at ff, out's smallest step at ff from 0.951 to
  0.764 ps, every code's delay by +0.3 to +0.4 ps on average, for 39 to 41 % fewer
  device-iterations. Cause: the line's small steps (0.9 to 2.4 ps) are a few time steps of 2 ps; the
  earlier trial that found delay_step within 0.05 ps was one point (tt, doubled wire). Fix: a step
  of 1.5 ps, which holds at the six points (delay_step within 0.04 ps, delay_range within 0.23 %,
  22 to 24 % fewer device-iterations; same page, section The delay bench at a largest step of 1.5
  ps).
- **The strobe run lost its last outb edge on a slower strobe line.** Symptom: "157 out and 156
  outb rising edges, 157 expected" (the bring-up stops) on a line about 100 ps slower: the strobe
  run alone at ss on a line 100.07 ps slower (commit d71cd2a's tree with the channel generator's
  strobe trace 11.4 mm longer than DQ's) holds 157 out and 156 outb rising edges up to the old
  end, 40.25 ns ("The offset and delay benches' cost", section The strobe run's end). Cause: two
  things at once. The run ended at a fixed instant (the last launch plus 1 ns) while the code
  schedule follows the line's flight, and the count of edges asked for one edge of each output
  beyond the last code's measured ones (the index of code 63's falling launch, 39.375 ns, taken as
  a rising edge's, rounds to the next period's), so the answer to the strobe's fall at 39.625 ns,
  which no code measures, had to arrive before 40.25 ns. Fix (commit d71cd2a): the end from the
  flight (strobe_t_stop: the last measured edge's launch, the flight, strobe_dmax(63), 300 ps),
  and the count up to the last code's measured edges; tests/test_blocks_strobe.py holds both on
  made-up records of a line 100 and 300 ps slower.
- **The vref sweep under KLU lost code 62 at ss.** Symptom: with `.options klu` the vref block
  run at ss stopped ("Timestep too small; vcode = 62: trouble with node c0", after dynamic gmin
  stepping, source stepping and the transient operating point failed); at ff it ran with five
  singular-matrix warnings; at tt it ran, within 2.4 nV of Sparse. Cause: not found; the same
  sweep under Sparse runs through at all three, as the offset bench's seed 28 did (section above).
  Fix (commit 3620b1f): the vref sweep stays on Sparse; KLU only in the preamp, slicer, strobe,
  write and read runs, which ran through at ss and ff ("The offset and delay benches' cost",
  section KLU in the block runs).

## The flow's derate read back before placement (flow/floorplan_derate.tcl, bench/flow.py)
- **Missed: the first clean run of the read-back stopped in the floorplan.** `signoff sim
  signoff/dataslice.toml flow -j 1 --out build/sim-flow-clean` at commit 46376af exited 1 after
  63 s: `2_1_floorplan: Error: floorplan.tcl, 157 can't read "::dq_rpt": no such variable`, every
  flow row not measured. Cause: ORFS sources POST_FLOORPLAN_TCL inside a procedure
  (`source_env_var_if_exists`), so the hook's variables are that procedure's locals, and its
  section writer read the report's path as a global; the trial before it had sourced the hook at
  the top level of an ORFS `run` script, where the two are the same. Fix (commit bae2374): the
  section writer takes the path as an argument, and the trial sources the hook inside a procedure
  as ORFS does; the bench failed plainly (exit 1, the step's error line), as it should.
- **Open: the detailed router's CPU under `OMP_WAIT_POLICY=PASSIVE`.** flow/Makefile exports it
  since commit 59ee33b: global placement's step 3_3_place_gp took 69.2 and 74.0 CPU s against 172.5
  and 168.0 with libgomp's default, back to back on one 3_2_place_iop.odb, the same placement byte
  for byte, and the whole flow bench at commit 59ee33b (`signoff sim signoff/dataslice.toml flow -j 1
  --out build/sim-flow-passive`) gave every step's product of the clean run of commit bae2374 byte
  for byte. The router's share is not settled: its first pass alone, back to back, 787 against 841
  CPU s (-6 %), while the whole route in the two benches was 2,352 against 2,185 CPU s (+8 %) on a
  machine whose single-threaded steps ran 1.5 to 1.8 times slower in the later bench (other
  workers' load). To settle: the two policies' whole benches back to back on a quiet machine
  (docs/flow.md, Cost: OpenMP's wait policy).

## The logic's repairs of commit 6707842 (ip/rtl, bench/logic, flow/dq_logic.sdc)
Findings of Icarus and Verilator runs on the logic of commit 84b14c7, each with the case that now
shows it (the logic page, "The runs of the repairs of commit 6707842", has the runs and their figures).
- **The write burst's start crossed clk_i -> clk_tx_i with no phase relation.** The SDC bounded the
  crossing to one controller period with no hold check, as between unrelated clocks, and tx_en's
  rise released an asynchronous clear of a three-flop synchroniser on clk_tx_i: near the phase
  where clk_i's edge meets a rising edge of clk_tx_i the release resolves either way from burst
  to burst, moving the first word by one clk_tx_i cycle (4 UI). In the RTL: 2,000 ps from tx_en_o's
  rise to the first nibble with the clocks' rising edges together, 1,501 ps with clk_tx_i 1 ps
  late (the new `tx_phase` case on the logic of commit eb4553d: edge 4 at -240 to 0 ps, edge 3 at
  +1 to +240 ps). Fix: clk_i is declared clk_tx_i / 4 of one source (flow/dq_logic.sdc times the
  paths between them, no exception), tx_en is taken at the falling edge of clk_tx_i half a period
  from the edges at which it changes (tx_start_q), then passes three rising edges; rst_ni alone
  clears the side at once. The first nibble is at edge 4 at every phase from -240 to +240 ps and
  in every burst; at +-260 ps one edge off (the window's ends, known answers of the case).
- **A mission read could raise rx_en one clk_i cycle after the read codes moved.** The top loaded
  vref_o and delay_o whenever rx_en was low and raised rx_en for rd_req_i at the next edge; the
  Vref DAC needs 14.3 to 27.4 ns at ss (the sequencer's bursts already waited 22 or 42 ns). The
  lane case of the old logic has such a read itself: the registers case's read came 26 ns after
  the self-test map's end moved Vref 35 codes back to the trained code. Fix: the top's settle count
  (ReadSettleCycles = 21, 42 ns, a parameter the datasheet states): a mission read's rx_en rises
  21 cycles after the last change of either code. Case `mission_settle` (1 cycle on the old logic,
  21 now) and the settle watch below.
- **The 325 ps settle check could not fail on its own.** tb_top checked that delay_o changed at
  least 325 ps before the strobe's first edge; the codes load only while rx_en is low and the
  bench's strobe starts 3 ns after rx_en rises, so only a code change with rx_en high (the other
  check) could miss it. Replaced by the settle watch at each rise of rx_en_o: at least 1.5 times
  the DAC's settling for the Vref step since the last burst (21.45 ns up to 4 codes, 41.1 ns
  above) from the last change of either code. It fails on the old logic (the two mission reads
  above and the registers case's) and on two mutants of the new logic: ReadSettleCycles = 1, and
  the sequencer's BurstSettleLongCycles one cycle short (18).
- **Nothing guarded the synchronisers' first stages.** A mutant of tx_word_ready_o's flop reading
  the transmit start's stage 0 passed the lint and the structure case. Fix: the structure case's
  rule sync_first_stages (each synchroniser's first stage and the transmit start's first two read
  by the next stage alone), with the planted slip tests/cases/rtl/tx_ready_reads_stage0.patch,
  which tests/test_logic_outputs.py applies to a copy of ip/rtl: the rule fails on it while the
  output rules and the lint at width 16 pass.
- **Verilator's unknown initial values reached the lane's training and restarts only.** The ZQ
  failure cases, strobe_dead, the map, the wake and ZQ tracking ran in Icarus alone, whose x
  resolves optimistically under `if`. Fix: Verilator runs of each (the failure cases in the top's
  build on one seed each; map, wake and drifted wake after training on seeds 3 and 4; zq_cal's four
  tracking cases in a build of zq_cal alone), each result equal to its Icarus case's.
- **The sequencer's trained pull-down was tpd_q**, the name the DDR3 termination pull-down code
  will take. Renamed: pu_trained_q, pd_trained_q, vref_trained_q and delay_trained_q in the
  sequencer, trained_pu .. trained_align in the top; nothing outside ip/rtl named them.
- **Missed: the first SDC of the one-source clocks timed rst_ni into clk_tx_i as a synchronous
  path.** The flow bench on commit 6707842 (`signoff sim signoff/dataslice.toml flow -j 1`)
  missed flow_setup_ss at -0.4415 ns and flow_setup_ff at -0.4137 ns: the recovery check of the
  reset input (600 ps of input budget on clk_i) into tx_start_q against clk_tx_i's falling edge,
  which the old exception on all of clk_i into clk_tx_i had covered. Fix (commit bff7d25): rst_ni
  into clk_tx_i bounded to one controller period with no removal check, its release meeting the
  transmit side's flops with their data at 0; the flow bench on commit bff7d25 met every row
  (setup +0.0282 ns at ss, the logic page has the figures).
- **Missed: the first "before" run of the logic bench read the tree while it was being edited.**
  The bench builds ip/rtl at each simulation's start, so a run on the working tree during edits
  mixes two logics; it was stopped and run again on a copy of commit eb4553d (and the "after" run
  on a copy of its commit).

## The write block run's fitting pattern made shorter (meas/blocks/write.py; "The write block runs: cost and trials")
- **Missed: a designed or shorter fitting pattern for the write run.** Symptom: every pattern
  shorter than the whole PRBS7 period moved the model's write eye by more than 1 % at the slow
  slew settings: the step pair (one falling and one rising edge 28 UI apart, 60 bits) +9.0 % in
  height and +7.8 % in width at setting 0 at tt (and the VrefDQ code 24 for 23); 63 bits of PRBS6
  -24 % in height at setting 0 at tt; 31 bits of PRBS5 then the step pair +3.5 % in height; the
  first 79 bits of the period with the 16 ones after them -1.5 % in width at setting 0 at tt; the
  first 111 bits (2 ones before them, from 1.0 ns) -1.3 % in width at setting 0 at ss; refits of
  the full record cut short (8 of the 16 ones left out) -1.3 % in height at setting 0 at tt. Cause:
  at slow settings the write path does not add up as edge responses (the fit's residual, 0.6 mV
  rms at setting 3 at tt, is 5.5 mV at setting 0 at tt and 9.7 mV at ss), so the least-squares
  responses depend on the bit histories the pattern holds, and only the whole period holds those
  of the lane's burst. What was kept: the whole period and its 16 ones, with 2 ones before it for 8
  and the first bit at 1.0 ns for 2.0 ns (19.375 ns for 21.125 ns, about 6 % of the run's Newton
  iterations; the model's write eye within 0.31 % and every VrefDQ code the same at the 16
  settings and points tried). Also found: the DRAM sampler's VrefDQ code lies close to its rounding
  boundary at setting 1 at tt (23.52 before, 23.51 after) and setting 2 at ff (23.520 before,
  23.504 after, 0.02 mV from it), so any change of the write fit can move it by a code; open.

## The first whole run with the count: the offset bench stopped, the flow's slip printed no count (bench/offset.py, bench/flow.py)

- **Symptom**: the clean-clone sign-off run of commit 5fcfdd0 (`bash .ci/run`, CI=true, empty HOME,
  8 cores) ended SIGNOFF FAIL, exit 2: rows slicer_offset, offset_seeds and offset_sigma gave no
  value at tt, ss and ff ("offset: FAILED in the DAC's levels deck: the transistor count of
  offset_levels_first.sp: offset_nominal_cells.sp:19: .ends rx_preamp closes .subckt
  rx_preamp_mm"). Every other item failed only under the open list, and the faults passed 4 of 4.
- **Cause**: the offset bench writes the preamp and slicers into its decks under bench names
  (rx_preamp_mm, rx_slicer_me, rx_slicer_mo) and renamed only the `.subckt` line; the `.ends` line
  kept the IP's name. ngspice pairs `.ends` by nesting and ran such decks, but the transistor
  count (meas.devcount, on meas/overstress.py's reader), which every ngspice run takes since
  commit bb81fdf, holds `.ends NAME` to the block it closes and refused the deck. The offset bench
  was not among the benches run at a corner after the count was built (zq, term and logic were).
- **Fix**: a renamed block closes under its new name (bench/offset.py, `_ends`), with a test
  (tests/test_offset_dac.py) that the nominal and the mismatched cells close under their new names
  and that the count reads them (it fails on the code before the fix). The offset bench was then
  run alone at tt, ss and ff (`signoff sim signoff/dataslice.toml offset --corner C -j 1`; its
  figures in the open list's cost row and README).
- **Second find of the same run**: the planted flow slip's point printed `cpu_s_point` alone,
  because the flow bench's early exits (a failed floorplan or read-back, and the stop before
  placement) kept the old line while the full flow's path printed the count's lines; report.perf
  refuses such a point. The early exits now print the same lines (bench/flow.py).
