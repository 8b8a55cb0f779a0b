# Known limits

What the slice, its benches and its model leave out or do not show yet, each with the run that
shows it. Every figure names its run (its command and commit) and says whether it is the model's or
the schematic's. This page holds the README's section Known limits as it stood at commit eb4553d,
one section an item, with the same figures and runs; the cost of earlier sign-off runs moved to
History of the runs (`docs/history.md`). The README's Results and Performance hold the figures of
the last whole sign-off run.

## What the energy rows count

The energy rows (energy, energy_wire2x) are the energy that the slice's own two supplies, vdd and
vddq, deliver over the 127 PRBS bits of the write and the 127 of the read, plus what the DRAM
model's supply delivers over the write (its termination), divided by those 254 bits. In the run of
the README's results table (then that of commit ab98669) they leave out the ZQ calibration (its
cells were not in `dq_slice` then; since then the ZQ block sits in `dq_slice`, idle through the lane
transient, and the lane's vddq carries its idle current, zq_vref's divider: 0.483691 pJ/bit at tt
for 0.468356, Known limits, the ZQ block in the top), everything that the bench's own sources drive
(the four clock phases, the serialiser's bits d0..d3, the enables, the static codes: the charge of
the slice's input gates and of the wire on those ports), the DRAM's strobe driver and its read
driver, and the logic (`ip/rtl`, not in the transient); no run has measured those
(`docs/datasheet.md`, What the energy per bit counts).

The README's table is now that of the clean-clone sign-off run of commit e07a62d, in which
the ZQ block already sat in `dq_slice`, idle: its energy, 0.48369 pJ/bit at tt, holds zq_vref's
idle current (History of the runs, the run of commit e07a62d against the run before it).

## Cost

The cost of the last whole sign-off run (the clean-clone run of commit e07a62d) is in the README's
Performance and on the open list (`signoff/pending`, cost_sign_off_run, with its attempts). The cost
of the earlier clean-clone runs of commits 8289ce0, fb89b88, cb624d9, ba1b84a and 24a9713 is in
History of the runs, Cost of earlier sign-off runs.

## The Vref DAC's start and decoupling

Vref starts powered down with the rest of the lane and rides the VDDQ ramp through the 1.1 pF of its
decoupling that goes to vddq (1.5 pF in all, split by the DC share at code 24); the lane bench
prints how far it is from the DAC's own operating point when rx_en rises and over the read
(`detail:` lines of each lane point) and its peak to peak at the slicers' instants (`vref_pp_mv`:
0.21 to 0.38 mV at the six lane points of the clean-clone run of commit 8289ce0,
`docs/wire-loads.md`, as in that of commit 32ed6cb, against the 1 mV aimed at; 4.05 mV at tt
before the decoupling, a lane run at tt on commit 070cff2).
There is no Vref buffer: the block's only supply is VDDQ and Vref reaches 95 % of it, so the DAC
holds Vref with a low-resistance string (3.6 kohm, about 194 uA at tt) and its decoupling instead
(`ip/spice/vref_dac.sp`).

## The Vref DAC's settling in the model

The model takes the Vref DAC as settled at every read burst, so the logic's bench cannot see a
burst started too early; the sequencer's settle waits (rx_en 22 ns after a Vref step of up to four
codes, 42 ns after a larger one) are sized from the DAC's block bench, 1.54x and 1.53x its settling
to 1 mV at ss, 14.3 and 27.4 ns (schematic, transistors: `signoff sim bench/blocks/blocks.toml
blk_vref_dac --corner ss -j 1 --at cwire=0.15e-15` at commit 3e0fb56, the table in
`ip/spice/vref_dac.sp`; `docs/logic.md`, `docs/interfaces.md`, `docs/model.md`).

## The ZQ block in the top

The ZQ block in the top (`zq_cal` in `dq_slice`). The zq bench at tt on it (`signoff sim
signoff/dataslice.toml zq --corner tt -j 1`, commit 8886f24, against commit 4d26dfe; schematic,
codes from the ZQ state machine on the model) gives the same codes (pu 33, pd 33), driver
impedances (40.0942, 39.9359 and 40.0942 ohm), replica resistances and ratios and nearest codes
as before; the comparator's offset reads -0.0562 mV for -0.0557 and its hysteresis -0.0031 for
-0.0029 (within its 0.2 mV resolution: the ramp node at the clock edges now carries the
replica's legs and the comparator runs on the clock gate), the half weights 0.501498 and
0.503555 for 0.501553 and 0.503524 and node_step_mv 5.3095 for 5.3048 (the replica deck reads
each code 10 ps before its 250 ps step ends, where the current still settles by about 1e-4 of
itself over the last 60 ps, as in the old deck; the code gate changes each code's edge). At ss
(the same command at ss, commit 68971d2, against the clean-clone sign-off run of commit ab98669)
the codes (42, 41) and impedances (40.408, 40.056 and 40.408 ohm) are the same and the offset
reads -0.0103 mV for -0.0671: at 100 C the replica's off legs leak 0.50 uA into the pin, which
lifts the ramp's node by 60 uV behind its 120 ohm and so moves the 0.2 mV grid of inputs that
the clock edges sample, not the decisions. Its
cost is not kept: 277.1 CPU s at tt for 102.8 (242.3 on a second run at commit 9ab07a2, with
zq_vref's split decoupling, every figure the same; 3.4 times the devices in the comparator deck;
every bring-up pays the same, `docs/failures.md`, the ZQ decks on the slice's ZQ block). The
term bench on the same decks (`signoff sim signoff/dataslice.toml term --corner tt -j 1` at
commit e371701, its tt and doubled-wire points) gives the codes (33, 33, 33) and figures
(term_settle 0.22015 ns, term_crowbar 0.208593 uA) of the clean-clone sign-off run of commit
ab98669, at 395.6 CPU s for the tt point against 187.8.
The lane at tt with the block idle in `dq_slice` (`signoff sim signoff/dataslice.toml lane
--corner tt -j 2` at commit 8859337, its tt and tt doubled-wire points; schematic, against the
same points of the clean-clone sign-off run of commit ab98669): 0 errors over 254 bits, the
same trained codes, read eye (195.939 mV x 0.804739 UI; 205.554 x 0.824112 doubled), latency
(3.29027 ns), model errors (5.57385 and 1.49591 %), vref_pp (0.275765 mV) and write mask
margins to the digits printed but for noise (write eye width 0.795233 for 0.795245 UI, pad skew
1.23702 for 1.23626 ps; doubled: mask margin 87.6593 for 87.6567 mV, pad skew 0.268971 for
0.269348 ps). The energy per bit reads 0.483691 pJ for 0.468356 (0.485696 for 0.470362
doubled): zq_vref has no enable, and its divider's 175 uA from vddq over the 254 bits' 31.75 ns
is 0.0153 pJ a bit, the whole move (vddq 1.94 and 1.95 pJ more in the write and read windows).
A first run at commit 8886f24, with zq_vref's 10 pF all to vss, read 0.48752 pJ: the lane
starts powered down and vref charged through 1 kohm during the run; the capacitor is now split
between vss and vddq (`ip/spice/zq_vref.sp`), with the zq bench's figures unchanged (the
comparator's offset -0.0562119 mV in both, the lane's bring-up at tt). The lane's cost: 20,498
time points and 66,313 iterations for 20,498 and 66,244, on 1,078 devices of the slice for 858
(zq_cal's 220), so about a quarter more CPU on the same load; measured, 1,167.2 CPU s of
transient (4.59 CPU s a bit) and 1,991.3 for the point against 737.1 (2.90) and 1,523.1 in the
clean-clone run, on a machine shared with other runs (the two lane points side by side, beside
other simulations), so the measured ratio, 1.58, holds the load too. The replica's legs are off
while idle (its pull-up code gated by zq_en), where the logic, which holds its last codes, would
otherwise leave 2.9 mA flowing: the block bench `signoff sim bench/blocks/blocks.toml blk_zq_cal --corner tt -j 1`
(schematic) reads 175.1 uA from vddq idle and 3.11 mA while zq_en is high, seven whole pulses of
the gated clock (the narrowest 1,002 ps) with zq_en falling in a high phase and rising in a low
one, and the selection's out on each comparator by sel_pd. No run simulates the calibration
with the ZQ block's transistors clocked by the logic (the state machine runs on the model of the
decks), the clock gate with zq_en changing within its latch's closing time after the clock's
edge, or the trip point of the comparator on zqmid (the comparator deck judges the one on zq;
both are one cell).

## The driver's break-before-make

The driver's break-before-make rests on a non-overlap lock fed back from dummy legs that every
code shares (tx_driver: xsu, a pull-up leg always enabled, and xsd, a pull-down leg whose switch
gate is the sense itself; until commit e309dc5 the lock sensed the 16X and 32X legs, so that codes
below 16 left it blind, 1.76 mA of crowbar at termination code 8 as tx_en rose, `docs/failures.md`,
the crowbar at every termination code). Over 30 mismatch seeds with every wire load doubled, at
slew code 3: no overlap at tt, ss and ff, the crowbar at the switches' leakage (at most 3.6 uA),
dead time at least 21 ps at tt and 16.8 ps at ff (`make driver-mismatch DM_SEEDS=30` at commit
fb4f9c2, `docs/driver-mismatch.md`); at ss with doubled wire that page reads 0.0 ps, a window of
the measure cut by the driver's own delay (29 ps in the deck's waveforms; `signoff/pending`,
driver_dead_time_window). At every termination code of row term_crowbar (1, 2, 4, 8, 16, 32, 63
and the ZQ calibration's) the crowbar stays at the off switches' leakage at both turnarounds: at
most 0.209 uA at tt, 3.63 uA at ss and 0.0698 uA at ff, no higher with every wire load doubled
(`signoff sim signoff/dataslice.toml term --corner C -j 1`, commit a16ec7b; schematic,
transistors). The pad's rise/fall skew at code 3 is 0.7, 1.8 and 1.5 ps at tt, ss and ff on the
driver edges bench (`docs/driver.md`; din_d built from the lock's own gate types), 1.03 to 2.28 ps
with doubled wire at tt and ff and 11.8 ps at ss doubled (`docs/driver-mismatch.md`); the lane's
own figures are in `docs/wire-loads.md`.

## The slew code

The slew code (2 bits on the pull-down legs' last pre-driver stage, 3 the fastest and the
lane's) uses one set of weights at every corner. In the clean-clone sign-off run of commit e07a62d
(slew bench; schematic, transistors; `docs/slew.md`; the same as in that of commit ab98669) every write burst at every setting and corner
was error-free (508 bits a corner) and the range, slowest over fastest, is 2.14 at tt, 2.72 at ss
and 2.08 at ff: ff is the corner with the least to spare, and at ss the slowest setting's model
write eye is 57.3 mV x 0.724 UI. At the slow codes the pad's rise and fall delays differ by up to
16.0 ps (ff, code 0; the slew bench through the channel), the pull-up legs do not turn on in an
isolated 1 at code 0 (the far end's termination brings the pad to VDDQ), and the slew code does
not lower the slices' supply droop in the SSN run: the stretch row slew_ssn is not met (its
figures in `docs/slew.md`; the package and decoupling ring at 1.13 GHz, driven by the pattern,
sets the droop), though the slices' VSS bounce falls. A slew setting that follows the corner (the
ZQ code is a measure of it) would widen ff's margin; it is not built.

## Crosstalk in the model

The model adds the neighbours' crosstalk by superposition of their edge responses through the
channel model, taken with a linear equivalent of the termination (`docs/crosstalk.md`); it assumes
no random noise or jitter and holds one edge shape for all four mux windows.

## The error-rate figures

The error-rate figures of the worst case are model estimates: the statistical eye takes the
PRBS7 model eye with 1.75 to 2.02 mV rms of noise at the slicer input and 1.03 to 1.14 ps rms of
jitter (from `.noise` runs of the preamp, slicer and strobe delay line on the schematic, plus 1.0
ps rms assumed for the DRAM's strobe driver, whose model in the bench has no noise: the model
bench's points at tt, ss and ff of the clean-clone sign-off run of commit 8289ce0, rows
noise_assumed and jitter_assumed and the datasheet's budget); no run counts errors at a low rate.

## The PRBS7 checker

The PRBS7 checker compares all 127 bits of a burst against PRBS7 from its known seed at the
alignment in use; a self-test map margin that reaches the end of a code range prints a flag line
(`>= N`) beside its figure (`docs/logic.md`).

## Read centring

Read centring is trained on the model, whose read eye's centre lies earlier than the
transistors': in the clean-clone run of commit 8289ce0 (`docs/wire-loads.md`; the same figures as
in the runs of commits fb89b88 and 32ed6cb) every slicer samples 0.7 to 10.4 ps early
of the transistors' read eye's centre (0.7 ps at tt, 10.4 ps for the odd slicer at ss with every
wire doubled), and the smaller margin at the slicers' instants is 0.345 to 0.399 UI at the six
lane points against the 0.40 aimed at (`signoff/pending`, read_centre_instant_margin).

## The self-test map's transistor points

The self-test map's five transistor points (`docs/selftest-map.md`) are those of `make
selftest-map` at commit 74fd699, on the logic before its receive side moved to the word clock and
its checker to all 127 bits; they were not run again on the logic as it is now (a run of five lane
points costs about 60 CPU minutes). The model bench runs the logic's map on the model at every
sign-off run.

## The ZQ code

ZQ lands on the nearest code in conductance by its half-weight replica legs; where the target lies
within a fraction of an ohm of the middle between two codes, the code found may be one off the
nearest in resistance (a sweep of the ZQ resistor on each corner's model, `ip/spice/zq_replica.sp`).

## The logic's layout

The logic's layout (the stock ORFS asap7 flow, `docs/flow.md`) meets setup and hold at both
Liberty corners with the 5 % derate and leaves 0 router violations; `docs/plots/flow_layout.png`
is the layout of the clean-clone sign-off run of commit 8289ce0 (`make flow-png` on its flow
folder). That point cost 56.7 CPU minutes on this machine (26.6 in the run of commit fb89b88 on
a faster one), over the budget's 15 a point (Performance); most of it is the
detailed router's first two passes (`docs/flow.md`, Cost).

## Kickback

Kickback is not cured. Each slicer's clock edges kick the preamp's outputs, which both slicers share:
a common-mode dip of 116 mV at tt with the junction geometry (rx_front block bench, `signoff sim
bench/blocks/blocks.toml blk_rx_front --corner tt`, commit b8920d9; 137 mV before it, commit
cd487df), and at the instant the deciding slicer's outputs resolve, -71.9 / +60.1 mV on
outp - outn at tt (pad high / low; ss -52.7 / +41.1, ff -86.3 / +75.0) against the 5 mV aimed at
(`signoff/pending`, slicer_kick_at_instant, with the neutralisation attempts). The lane prints its
read margin at the slicers' instants both with the kick and without the deciding slicer's own kick
(`margin_nokick_mv`). Tried before: the preamp's load at a quarter (1 kohm) with four times the current (kept: on the old
slicers it took the dip from 98 to 78 mV), 500 ohm, and neutralising capacitors (each about a
quarter less in working decks; not kept). The dip lasts about 10 ps; the offset bench measures each
slicer's trip after the other slicer's 0 and 1 and prints the difference as `hysteresis_mv`, which
Vref training cannot remove: at the slicer input, the largest over 20 seeds (schematic with
mismatch, the junction geometry and the Vref DAC in the bench), 2.564 mV at tt, 2.100 at ss and
2.757 at ff (`signoff sim signoff/dataslice.toml offset --corner C -j 1` on a tree of commit
892d4a1, `docs/cost-offset-delay.md`), and 2.53 mV over 200 seeds at ss (`make offset-200` at
commit cab1c31, `docs/offset-statistics.md`); no sign-off run's page records it. The model's kick
record at the slicers' sampling instant is -41.7 / +35.7 mV at tt (model, the block runs of the tt
lane point of the clean-clone sign-off run of commit 8289ce0, `docs/wire-loads.md`). A buffer for each slicer, or an input
stage in the slicer, would be the cure; it is not built.

## Junction geometry

Every device carries its source/drain junction area and perimeter since commit fd62d5a, by the
rule of `docs/house-style.md` (0.0126 fF a fin at a drain against 0.0129 fF in the kit's extracted
INVx1); the figures of runs before it, where a page still cites one, come from circuits without
it.

## The offset bench's seeds

The offset bench runs with the Vref DAC in its deck and trains on its simulated levels; `make
offset-200` runs it at 200 seeds at ss (`docs/offset-statistics.md`: worst 9.47 mV, 99.9 %
estimate 11.49 mV with half the hysteresis, 12.41 mV on the sigma's upper 95 % bound, against the
15 mV of the slicer_offset row; schematic, commit cab1c31, whose Vref DAC is the one before its
1.5 pF of decoupling: the 200 seeds were not run again on the DAC as it is now; the sign-off
run's 20 seeds are).
