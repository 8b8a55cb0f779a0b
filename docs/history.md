# History of the runs

Earlier sign-off runs, the main job's fresh-clone runs, and what was built between them. This page
holds the parts of the README that told that history as the README stood at commit eb4553d: every
figure stays with the run it names and is as it stood there. The README's Results and Performance
hold the last whole sign-off run (the clean-clone run of commit e07a62d); the open list
(`signoff/pending`) holds what is not met today.

## The run of commit e07a62d against the run before it

The README's results table is the clean-clone sign-off run of commit e07a62d (README, Results).
The spec group took 4,063 s and the faults 840 s. Against the clean-clone run of commit ab98669
(README of commit d217c73), the ZQ block in the top (`zq_cal` in `dq_slice`, idle through the lane)
left every lane figure where it was but for the energy, 0.48369 pJ/bit at tt for 0.46836 (zq_vref's
divider current, Known limits, the ZQ block in the top): the ss read eye 150.72 mV x 0.80654 UI,
term_settle 0.28918 ns at ss, every lane point 0 errors on its trained codes, logic_cases 84, the
flow's slacks as before (ss setup 0.0324 ns, hold 0.0303; ff setup 0.2022, hold 0.0220). The run
cost 628.9 CPU minutes (README, Performance) for 609.0, and 84 minutes for 121: the slew bench's and
the bring-up's runs side by side in a pool of 4 threads (`docs/cost-pool.md`) cut the wall time, the
SSN run at 64 bits a slice the slew bench's CPU, while the ZQ block's devices in every lane and ZQ
deck raised the CPU (the open list's cost row).

## The main job in fresh clones

Runs of `make lane` (README, Use) in fresh clones. The four rows not measured are `read_margin`,
`model_centre` and their `_wire2x`, on the open list as not built yet. In a fresh clone of commit 392dc5d with an empty
HOME (`make lane JOBS=2`, nothing else running on the 8 cores of the machine that ran the sign-off
run of commit e07a62d) the job ended 0 with both PNGs drawn, every row of part one met, the four
rows not measured and lane_overstress missed (0.805454 V), in 20.4 minutes of wall time and 50.3 CPU
minutes (user and system of the whole make, the venv's set-up included; the points' own 1,505.1 CPU
s at tt and 1,479.5 at tt with doubled wire); fresh clones of commit 5a8c969 (before the overstress
measure and the ZQ block in the top: 23.3 minutes, 45.4 CPU minutes) and of commit 8e81dbb, before
the logic's and the strobe run's repairs, had ended the same way.

## What was built, run by run

Each paragraph names the clean-clone sign-off run since which what it lists was built, in the
order the README gave them.

Built since the clean-clone run of commit ab98669, and in the run of commit e07a62d: the ZQ cells in
the top, as the specification's page of blocks and its later-work table have them (`zq_cal`,
`ip/spice/zq_cal.sp`: zq_replica, zq_vref and the two zq_comparator, with the comparators' clock
gate, the selection between them by sel_pd and a gate of the replica's pull-up code, all
transistors; `dq_slice` instantiates it with the ZQ pin `zq` and the ports that the logic drives,
the replica's own code buses among them; `docs/interfaces.md`, ZQ calibration). The zq bench, the
term bench's and the bring-up's calibration and `bench/block_codes.py` run their ZQ decks on
`zq_cal` itself, and the lane ties it idle (Known limits, the ZQ block in the top).

Built since the clean-clone run of commit 8289ce0: the driver's slew code as a register of the logic
(ZQ_OVR bits 13:12, reset 3, the fastest; `slew_o` from flops that the reset synchroniser sets, held
through bursts; `docs/logic.md`, `docs/interfaces.md`).

Built since the clean-clone run of commit 32ed6cb: the logic's resets, restarts and registered
outputs (`docs/logic.md`): clk_i's reset through a two-flop synchroniser (asynchronous assert,
synchronous release) with every other clk_i flop on a synchronous reset behind it (209
asynchronous-reset flops in the flow's synthesis for 589); every state machine restarts from any
state (the sequencer, zq_cal, read_centre and error_map on a start or an abort, the rest by their
burst's enable or clear; the page's table); the ZQ comparator's output registered before the state
machine and its clock enable from a flop; each self-test map point bounded (16,384 cycles, then the
map ends flagged); the fields written during a burst held until its enable falls; the codes to the
analog blocks, trained_o and tx_word_ready_o from flops; the delay code changed only while the
strobe is idle, asserted by the bench; the logic bench's lane case also in Verilator with
`--x-initial unique` on four seeds, its codes held to Icarus'. The flow on the kit's LVT cells
alone, routed on M2 to M5, its layout PNG a make target of its own (`make flow-png`,
`docs/flow.md`). The bring-up's block runs one block a module (`meas/blocks/`), with PRBS7 and the
eye definitions in `model/`, and cut to 0.62 of their time points at every corner with the trained
codes equal (`docs/cost-bringup.md`); the offset and delay benches cut by 30 and 28 % of their
iterations (`docs/cost-offset-delay.md`).

Built since the clean-clone run of commit fb89b88, and run in that of commit 8289ce0: the main job's
exit status, which says whether both lane points ran and leaves the rows to signoff (`make lane`,
README, Use; `bench/sim_job.py`); the logic's reset without a clock (the flops whose outputs leave
the logic cleared at once by clk_i's reset synchroniser, every other clk_i flop still on its
synchronous reset), the driver's and termination's codes held through bursts, fail_o, step_o and
burst_ack_o from flops, a third stage in the transmit reset synchroniser, and in the logic bench
Verilator's lint pass with its listed waivers, the structure case, the restart cases in Verilator
and a check that every case asked for ran (`docs/logic.md`); the strobe run's schedule guard held to
the instant the next code's sources begin to move, with 20 ps code edges (`docs/cost-bringup.md`,
The schedule's guard); the flow at a fixed 4 threads (`docs/flow.md`, Cost).

Built since the clean-clone run of commit ef54c29: source/drain junction geometry on every device
(`docs/house-style.md`); the driver's non-overlap lock at both turnarounds, with the term bench on
the ZQ calibration's codes at both turnarounds and the crowbar measured at the switches' rail
terminals, the driver's block bench fed from tx_mux4 and `make driver-mismatch`
(`docs/driver-mismatch.md`); the strobe line's three upper code bits thermometer coded, monotonic at
ss with every wire at 1 fF (`make delay-heavy-wire`, `docs/delay-1ff.md`); the Vref DAC's 1.5 pF of
decoupling behind a low-resistance string, and the lane's `vref_pp_mv`; the offset bench on the Vref
DAC, with `make offset-200` (`docs/offset-statistics.md`); the kick at the deciding slicer's instant
in the chain bench and the lane's margin without it; the mux block bench on the ZQ calibration's
codes.

Built before, since the clean-clone run of commit ea71869: the receive logic at its clocks (only the
deserialiser's entry register, history, nibble counter and framing run on clk2; word alignment and
the PRBS7 checker of all 127 bits of a burst run on the 500 MHz word clock; clk2's reset is released
through two flops), which meets setup at both Liberty corners of the flow with the 5 % derate;
bounded waits in the burst engine; the read centring on per-row runs of its coarse map, centring a
delay run cut by the line's range half a UI from the crossing to the next eye (found at that eye's
own alignment), with the strobe line's codes per UI measured on the transistors by the bring-up
(`docs/logic.md`); a local search on a failing warm start and the wake under a stated drift
(`wake_drift_us`); ZQ calibration to the nearest code (half-weight replica legs,
`ip/spice/zq_replica.sp`); the model bench's stage levels found with each follower held railed, then
the operating point of the unchanged circuit by continuation, and `make worst-case-codes` over every
delay code (`docs/worst-case-codes.md`); the timing margin at the trained instants
(`timing_margin_ui`) beside the bathtub's opening (`bathtub_opening_ui`); datapath registers without
reset (13 % fewer cells in the flow); one-way imports (bench -> meas -> model, with the lane's
timing and stimulus in `model/timing.py`).

What is not met stands in `signoff/pending` with its reason and its attempts: the cost of the whole
run (448.4 CPU minutes and 79.5 minutes on 8 cores in the run of commit 8289ce0 on this machine;
248.1 and 48 in the run of commit fb89b88 on a faster one; against the specification's aim of 30
minutes and the budget of 180 CPU minutes in the README's Performance), the preamp filter fitted
with the slicers clocked, the read margin aimed at the slicers' instants, the pad's rise/fall skew
and the kick at the deciding slicer's instant.

## The slew bench's first points

The `slew` bench (README, How the lane is run). Its points at tt and ss of commit 42b71b7 stopped at
the bench's time-out, then 45 minutes of wall time (90 since), after every burst, at 46.2 CPU
minutes for the tt point: at ss the slowest two settings fail the write row (15 errors), and the
range is 2.01 at tt (`signoff/pending`).

## Cost of earlier sign-off runs

The cost of the last whole sign-off run is in the README's Performance.

The clean-clone run of commit 8289ce0 (`bash .ci/run`, CI=true, empty HOME, 8 cores,
nothing else running) took 448.4 CPU minutes by each point's own output (343.1 in the spec group,
105.2 in the faults; 451.9 CPU minutes of user and system time for the whole of `.ci/run`) and
2,976 s plus 1,650 s of signoff's run (79.5 minutes for the whole of `.ci/run`). This machine is
slower than the one that ran commit fb89b88 (248.1 CPU minutes, 2,881 s, 49 min 24 s): the same
lane point took 21.8 to 25.6 CPU minutes here against 12.8 to 13.9 there, and the clean-clone
run of commit cb624d9 on a machine of this kind about 1.6 times slower took 400.6 CPU minutes and
81.6 minutes (its pages are not committed). Both are over the budget in the README's Performance (180 CPU
minutes) and the specification's aim for CI of 30 minutes (about 200 CPU minutes would no longer
end within CI's 120 minutes on 2 cores: `signoff/pending`, cost_sign_off_run, with its attempts).
The largest point is a flow point, 56.7 CPU minutes (51.8 in its planted fault), over the 15 a
point; the lane points 21.8 to 25.6 CPU minutes and 2.68 to 2.97 CPU s a bit; the model points
13.2 to 15.2; the offset points 12.6 to 13.7. signoff starts the commands that simulate no corner
(the logic and the flow) after every corner point, so the flow ends the spec group, and the flow's
planted fault sets the faults group's time; the flow runs 4 threads since commit 4a3b74f (its
detailed route 650 s of wall against 1,124 s at 2 threads on one global route, `docs/flow.md`,
Cost).

The clean-clone sign-off run of commit ba1b84a (`bash .ci/run`, empty HOME, 8 cores) took
109.5 CPU minutes in all (target 180), its largest point 11.7 CPU minutes (a lane point; target 15)
and the lane transient 1.03 to 1.26 CPU s a bit (target 2); the spec group ran for 1,122 s on 8
cores; a second clean-clone run, at commit 24a9713 (generated docs and report code since ba1b84a),
gave the same worst figure for every row and 108.3 CPU minutes. The cuts since the run of commit 67bae2e (308.6 CPU minutes): rx_demux on 104 devices, the
lane's run 37.65 ns at a largest step of 2 ps with Newton tolerances reltol 5e-3 and abstol 1e-10
(`docs/cost.md`: every figure within 2 % of the same deck at 1 ps), cheaper bring-up block runs
and a delay bench loaded by the demux's clock input (`docs/cost-bringup.md`). CPU seconds of the
same deck moved by up to 2x with the machine's load in working runs, so a loaded machine may read
higher.
