# The lane model

The lane model (`model/`) gives the read and write waveforms of the lane for any bit pattern, the
slicers' decisions, the demux's word stream and the eyes, from the blocks' responses measured at the
corner by short ngspice runs (`meas/characterise.py`, which runs the block modules of
`meas/blocks/`). It holds no ngspice: numpy and scipy only. SI units throughout (s, V).

## Modules

| file | what it holds |
|---|---|
| `model/params.py` | the dataclasses of the measured parameters (`EdgePair`, `Crosstalk`, `PreampParams`, `Kickback`, `StrobeParams`, `SlicerParams`, `LaneParams`), JSON to and from, `load_case` |
| `model/superposition.py` | `v_pattern`: a bit pattern as the sum of rising and falling edge responses; `v_pattern_at` (a first boundary between grid points); `transitions`, `pulse_response` |
| `model/preamp.py` | rx_preamp as a Hammerstein model (a static curve, then a linear filter): `F` (static transfer), `lowpass1`, `lowpass2`, `v_d` |
| `model/lane_model.py` | `LaneModel`: read and write waveforms with the neighbours' crosstalk (`Neighbours`: `ALIGNED`, `HALF_UI`, `QUIET`), strobe edges and sampling instants, decisions, the framing rule (`FramingRule`), `read_stream`, `read_errors`, `read_error_map`, `read_offset_bits`, `read_eye`, `write_stream`, `write_eye` |
| `model/eye.py`, `model/prbs.py` | the eye definitions (`differential_eye`, `single_ended_eye`, `instant_margins`) and PRBS7 (`prbs7`, `align`): with `model/timing.py` the lowest modules, which every layer imports |
| `meas/characterise.py` | the block runs in turn (`characterise(corner, pu, pd, tpu)`) |
| `meas/blocks/` | one module a block run, its deck and its extraction: `vref`, `preamp`, `slicer`, `strobe`, `write`, `read`, `xtalk`; `edges` (the edge fit of the write and read runs) and `common` (the corner, the decks' parts, the runner) |
| `bench/model.py` | the `model` command bench: the bring-up (`bench/bringup.py`: ZQ, block runs, the logic's training and its warm start), the model's eye, the self-test map, the worst case |
| `bench/selftest_map.py` | the self-test error map on the model: the logic's map in Icarus around the model over every code pair, held to `read_error_map`; the margins (`run_margin`) and the five transistor points (`pick_points`, `MapPoint`) |
| `model/pda.py` | peak-distortion analysis, double-edge: `extremes` (the least and greatest waveform over every pattern), `crosstalk_extremes`, `read_bounds`, `read_eye` (slicer input), `read_at_instants` and `earlier_kicks` (the margin at the trained instants), `write_eye` (DRAM pin), `pad_eye` |
| `model/stateye.py` | the statistical eye: `bathtub` (the error rate over the sampling phase with Gaussian noise and jitter), `Bathtub.opening`, `margins` |
| `meas/noise.py` | the noise and jitter runs: the preamp's `.noise` at its bias point, the slicer's integration window, the strobe delay line stage by stage, `measure` |
| `bench/worst_case.py` | the model bench's worst case: PDA, noise and jitter, the statistical eye at the trained instants, the wake time, the budget's terms; `sweep` (every delay code of a model run) and `page` (`docs/worst-case-codes.md`) |
| `report/budget.py` | the datasheet's voltage and timing budget and the bathtub and training-trace plots, from a sign-off run |
| `bench/model_compare.py` | the model against a lane run of the transistors (`--neighbours` for the model's neighbours) |
| `bench/model_case.py` | the generator of `tests/cases/lane_model_tt.json` |

## Equations

Write path (bits b_i at the mux from T_CK0 + i UI, the lane bench's write burst) and read path (bits
from the DRAM at T_R0 + i UI, PREAMBLE, the bits sent, one idle 1):

    v(t) = v_idle + sum_k s_dir(k)(t - t_k)

over the bit boundaries t_k where the level changes, s_rise for 0 -> 1, s_fall for 1 -> 0 (two
responses, so the duty-cycle distortion of each path is in the model); each response holds its last
value past its 24 UI record. The write waveform is v(d_dq) at the DRAM pin, the read waveform v(pad)
at the slice.

Crosstalk: each neighbour nb carries its own PRBS7 as the lane bench drives it (seeds
`SEED_NEIGHBOURS_READ` on reads, `SEED_NEIGHBOURS` on writes, as many bits as the victim's burst from
the burst's first bit boundary, resting high before), its boundaries offset by `offset_ui` UI:

    v_pad(t) += sum_nb sum_k c_nb,dir(k)(t - T_R0 - (k + offset_ui) UI)

with c_nb,rise and c_nb,fall the neighbour's edges measured at the victim's pad (reads) or at its
DRAM pin (writes, added to the write waveform from T_CK0). Each record ends at 0 and holds 0 (a
neighbour's level does not move the victim's settled level). An offset off the 1 ps grid (half a UI
is 62.5 ps) is taken by linear interpolation between samples. `Neighbours` sets the case: bit-aligned
(`ALIGNED`, the lane bench's sign-off case and the model's default), offset (`HALF_UI` = +0.5 UI,
later than the victim), or quiet (`QUIET`, resting high). A parameter record without crosstalk (a case
file from before it was measured) gives a model with quiet neighbours; asking it for any other case is
an error. The crosstalk enters the pad before the preamp's Hammerstein model, so the preamp's limiting acts
on it. The neighbours' own waveforms and the measurement are in `docs/crosstalk.md`.

Slicer input: `v_d(t) = h * F(v_pad(t), v_ref)`, F the preamp's DC transfer (outp - outn) over the pad
voltage and vref (a table, linear interpolation in both), h a delay t_d and two real poles tau1, tau2
fitted to the read run. Vref is the Vref DAC's measured level at the code.

Strobe: the DRAM's strobe driver launches rising edges at T_R0 + 2k UI and falling edges UI later;
t_out(code) and t_outb(code) are measured from the launch through the same driver, the strobe's own
line (strobe_flight) and strobe_delay, so the even slicer's clock (out) rises t_out(code) after a
rising launch and the odd slicer's (outb) t_outb(code) after a falling one:

    t_e(2k) = T_R0 + 2k UI + t_out(code)
    t_e(2k+1) = T_R0 + (2k+1) UI + t_outb(code)
    b(n) = [ v_d(t_e(n) + t_sample) > offset ]

Kickback (eyes only, when a delay code is given): in the UI after each clock edge t_e(n) the slicer
input carries K_b(n)(t - t_e(n)), measured for a decision of 1 and of 0.

Framing (rx_demux): a word q0..q3 = b(2m-1) b(2m) b(2m+1) b(2m+2) is presented at the rising edge of
clk2 after clk's falling edge m + 2; clk2 rises after the falling edges p, p + 2, ... (p, the divider's
state when the strobe starts: `FramingRule.first_fall`, 0 by default). The stream is every word after
rx_en rises: stream[i] = b(i + 2p - 5). Decisions before the first clock edge are the latches' state,
set to 0 (`PRE_STROBE_BIT`). The lane run of tt (below), whose divider powered up as it did, read its
first sent bit at stream position 12, as the model does with p = 0; once the demux's reset lands, p is
the state that reset sets, and `FramingRule` is the one place to change.

Eyes: `model.eye` (the definitions of the page of blocks and ports), on the lane's PRBS7 bits, delays
0 to 1.5 ns. Errors: the stream aligned to the bits sent as the lane bench's checker does (the fewest
errors over offsets 0..32). Noise and jitter: none in the model's eyes (both 0 in `LaneParams`); the
bench's `noise_mv_rms` and `jitter_ps_rms` are the worst case's (below), which the statistical eye
takes.

## Block runs (meas/blocks/, run by meas/characterise.py), each one deck in the run folder

| run | what | extraction | CPU s, tt |
|---|---|---|---|
| vref | vref_dac, DC sweep of a code source whose bits drive the code pins behind 1 kohm; the preamp's gate as load | vref at each code | 18.3 |
| preamp | rx_preamp with both slicers (clocks low), DC sweep of the pad (0.2 to 0.8 V, 5 mV) at vref 0.38 to 0.72 V (10 mV) | F table | 3.7 |
| slicer | both slicers, inputs behind 1 kohm, a decaying differential sine (254 ps, 200 to 10 mV) against a 4 GHz clock (8 ps edges); largest step 1.5 ps | the (sampling instant, offset) pair that fits every decision | 9.8 |
| strobe | strobe_delay with both slicers' clock buffers and the demux's input inverter as load, driven by the DRAM's strobe driver through the strobe's line (eight periods before the first code unmeasured), the code stepped through 0..63, each 125 ps (at a carry into the upper bits 312.5 ps, so that the line's thermometer decoder has settled) before its first measured edge reaches the pin and held until both measured edges are through; trapezoidal, largest step 2 ps | out rising after the strobe's rising launch, outb rising after its falling launch, per code | 109.0 |
| write | tx_mux4 + tx_driver at pu/pd through the channel into the DRAM's 40 ohm: from 1.0 ns 2 ones, PRBS7 of seed 0x35 (its 127-bit period), 16 ones (since commit ee9c96f; before it 8 ones from 2.0 ns, the run whose CPU is given here); largest step 2 ps | least-squares fit of the two edge responses (24 UI) | 48.3 |
| read | the DRAM's driver (34 ohm) through the channel into the termination (tx_driver, tx_en = 0, tpu) and rx_preamp (vref at the DAC's code 24) with both slicers: PRBS7 of seed 0x4B with the slicers' clocks low (largest step 2 ps); then, in a run of its own from rest at 1 ps (`read_kick`), a 4 GHz strobe with the pad resting high and then low | least-squares fit of the edges; filter fit; kickback by decision | 53.7 + 30.5 |
| xtalk | the channel and the DRAM model only (no transistors), two copies, one wired as on a read and one as on a write; the slice's termination and driver as resistors to VDDQ from the read and write runs' settled levels; each neighbour's falling and rising edge alone (24 UI each), then the victim's own falling read edge (8 UI) | each neighbour's edges at the victim's pad and DRAM pin | 6.4 |

CPU s at tt: the model bench's run `signoff sim signoff/dataslice.toml model --corner tt -j 1` at
commit bc97cbb (the ZQ decks: replica 8.6, comparator 32.1; 320.7 in all, against 608.9 at commit
df6edee on the same machine: docs/cost-bringup.md; the strobe run then with both whole slicers,
since commit 82a0e93 with their clock buffers). In the clean-clone sign-off run of commit ba1b84a
the block runs of a model point cost (CPU s at tt, the model bench's `detail:` line): ZQ replica
6.6, ZQ comparator 43.2, vref 11.7, preamp 2.8, slicer 15.0, strobe 114.4, write 55.6, read 87.2,
crosstalk 5.2, 341.7 in all; the whole model point 6.1 to 6.6 CPU minutes a corner (README,
Performance), all of them before the junction geometry and the thermometer-coded strobe line.
Windows of 500 ps with the code changed 62.5 ps ahead of the measured edge read the carries into the
upper segments (codes 40, 48, 56) 0.4 to 2.2 ps late, before the decoder had settled (working runs
of the strobe deck at ss on the merged netlists); the strobe run now gives a carry 312.5 ps and any
other change 125 ps, and holds each code only until its edges are through (docs/cost-bringup.md).
The fitting patterns have seeds of their own, not the lane's, so the model is never fitted on the
pattern it is compared on.

## The model against the transistors at tt

Transistors: `signoff sim signoff/dataslice.toml lane --corner tt -j 1 --at cwire=0.15e-15` at commit
5ec070e (the lane's codes fixed in the deck, not trained: pu 35, pd 36, tpu 35, Vref 24, delay 54). Model: the block
runs of the model bench's run at tt (above), evaluated at the same codes, pattern and bits by
`python -m bench.model_compare LANE_RUN MODEL_RUN`.

| eye | transistors | model | model against transistors |
|---|---|---|---|
| read, slicer input, height | 192.7 mV | 192.3 mV | -0.2 % |
| read, slicer input, width | 0.789 UI | 0.823 UI | +4.3 % |
| write, DRAM pin, half height about its centre | 79.8 mV | 78.6 mV | -1.5 % |
| write, DRAM pin, width | 0.793 UI | 0.840 UI | +5.9 % |

Both read the first sent bit at stream position 12 with no error; the model's delayed strobe edges lie
0.2 ps after the transistors' (median over the burst). Without the kickback the model's read eye is
199.3 mV x 0.819 UI.

## The model on the trained codes, against the transistors (the sign-off run of commit b3a891a)

Each lane point of `signoff run signoff/dataslice.toml` at commit b3a891a brought the slice up on the
model at its own corner and wire load (ZQ codes from the ZQ state machine, Vref, delay and word
alignment from the logic's training in Icarus), then ran the transistor lane on those codes. Read eye
at the slicer input, same codes, pattern, bits and definitions (model with the slicers' kickback).
A record of that one run (`signoff run signoff/dataslice.toml` at commit b3a891a, before the
junction geometry), typed in from its lane points and not rerun; the same figures of the last whole
run are in `docs/wire-loads.md` (each lane point's model and transistor eyes and their errors):

| point | codes pu / pd / tpu, Vref, delay, alignment | model | transistors | height, width error |
|---|---|---|---|---|
| tt | 33 / 34 / 33, 24, 16, 13 | 221.9 mV x 0.822 UI | 213.9 mV x 0.790 UI | 3.7 %, 4.0 % |
| ss | 43 / 42 / 43, 24, 45, 12 | 170.7 mV x 0.813 UI | 159.1 mV x 0.777 UI | 7.3 %, 4.6 % |
| ff | 26 / 27 / 26, 23, 20, 13 | 234.2 mV x 0.803 UI | 226.3 mV x 0.768 UI | 3.5 %, 4.6 % |
| tt, cwire 0.30 fF | 33 / 34 / 33, 24, 15, 13 | 215.3 mV x 0.821 UI | 211.4 mV x 0.791 UI | 1.9 %, 3.8 % |
| ss, cwire 0.30 fF | 43 / 42 / 43, 25, 41, 12 | 173.2 mV x 0.821 UI | 163.6 mV x 0.797 UI | 5.9 %, 3.0 % |
| ff, cwire 0.30 fF | 26 / 27 / 26, 24, 20, 13 | 245.4 mV x 0.821 UI | 239.0 mV x 0.789 UI | 2.7 %, 4.1 % |

At every point the model's word alignment equals the one training found, and the transistor lane
read its 127 bits at it with no error. The model's write eye at the DRAM pin (88.2 mV x 0.876 UI at
tt) gave the DRAM sampler's phase and VrefDQ.

## With the neighbours' crosstalk (model bench runs of commit 46c50cc)

`signoff sim signoff/dataslice.toml model --corner tt -j 1` and the
same at ss: the same trained codes as the sign-off run above (tt 33 /
34 / 33, 24, 16, 13; ss 43 / 42 / 43, 24, 45, 12). Read eye at the slicer input with the slicers'
kickback, model:

| corner | neighbours bit-aligned (the bench's figures) | both offset by +0.5 UI | quiet |
|---|---|---|---|
| tt | 221.8 mV x 0.796 UI | 219.8 mV x 0.804 UI | 221.9 mV x 0.822 UI |
| ss | 176.9 mV x 0.791 UI | 167.4 mV x 0.798 UI | 170.7 mV x 0.813 UI |

Against the transistors with the neighbours bit-aligned: tt (the lane run of commit d0426e3, 213.9 mV
x 0.790 UI, by `bench.model_compare`) 3.7 % and 0.7 % (quiet: 3.7 % and 4.0 %); ss (the sign-off
run's 159.1 mV x 0.777 UI) 11.2 % and 1.8 % (quiet: 7.3 % and 4.6 %). The xtalk run costs 5.6 (tt)
and 6.6 (ss) CPU s; the whole model bench point 409 and 408 CPU s in those runs. The half-UI case on
the transistors and the measurement are in `docs/crosstalk.md`.

## The model bench's figures before training was joined (model, on block runs of each corner; interim codes)

`signoff sim signoff/dataslice.toml model -j 2` at commit e75f3fd. ZQ codes: the driver block bench's
codes nearest 40 ohm (interim); Vref and delay: the interim search over the model's error map.

| corner | codes pu / pd / tpu, Vref, delay | read eye at the slicer input | write eye at the DRAM pin | map margins Vref / delay |
|---|---|---|---|---|
| tt | 35 / 36 / 35, 27, 47 | 213.5 mV x 0.823 UI | 78.6 mV x 0.840 UI | 21 / 17 codes |
| ss | 45 / 45 / 45, 26, 31 | 173.7 mV x 0.827 UI | 65.6 mV x 0.778 UI | 21 / 14 codes |
| ff | 27 / 28 / 27, 25, 16 | 242.9 mV x 0.827 UI | 85.5 mV x 0.859 UI | 23 / 17 codes |

The read eyes are with the slicers clocked at the trained delay code; without the kickback they are
190.6 (tt), 156.6 (ss) and 228.4 mV (ff). The block runs cost 1,085 s (tt), 1,054 s (ss) and 960 s
(ff) of CPU in that run.

## The worst case (bench/worst_case.py, in the model bench)

After the model's own eyes, the model bench makes the worst case on the same block runs and
trained codes. Its figures are model figures (PDA, statistical eye, wake) or schematic figures
(noise and jitter from ngspice runs of the blocks); none is a count of errors.

Peak-distortion analysis (`model/pda.py`, double-edge). For an instant t after the cursor bit's
boundary, v(t) = v_lo + b_-N D + sum_k e_k(t), where e_k is s_rise(t - k UI) for a 0 -> 1 change at
boundary k, s_fall(t - k UI) for 1 -> 0, and 0 otherwise: each term depends on two adjacent bits,
so the least and greatest v(t) over every pattern with the cursor fixed follow exactly from a
recursion over the bits (dynamic programming over the two states of each bit). Included: the read
path's two edge responses (the read run's fit, 24 UI), every other bit at its worst; each
neighbour's crosstalk at its own worst pattern, bit-aligned as in the lane bench; the slicers'
kickback at the trained delay code, the cursor's own edge by its decision and every other edge by
its more harmful one, for the cursor on either slicer. The preamp enters as a bound: with h >= 0
(a delay and two real poles) and F the static transfer, v_d(t) >= (h * F_dn(m1))(t) for a 1 and
v_d(t) <= (h * F_up(M0))(t) for a 0, m1 and M0 the least and greatest pad voltage at each instant;
it holds for every pattern and may be pessimistic by what the filter's few ps of memory let the
worst patterns of nearby instants differ. `pda_height_mv` is the margin about the slicer's
threshold (0) at the slicers' trained sampling instants (the smaller of the even and the odd
slicer's; `model.pda.read_at_instants`): the worst one and the worst zero there plus the kicks of
the earlier decisions only, each at its worst (`earlier_kicks`). The deciding slicer's own edge is
left out there: its kick follows its decision and cannot move it, and over the delays the eye
counts the part of it before the decision (which, at ss in the runs of commit 38a92a9 below, raised
the PDA eye without crosstalk from 164.5 to 172.2 mV). The PDA eye over the delays (with the kicks
as described above, the own edge's included) gives `pda_width_ui`, the span of phases with a
margin above 0, and the check against the PRBS7 eye; its height is a detail line. The write path's PDA eye at the DRAM pin (about its own centre) is a detail. The
bench fails when the PDA eye lies above the PRBS7 model eye at any delay. Tests: two known cursors
give main - |pre| - |post| with either sign of either; unequal rise and fall in both orders against
every pattern; a neighbour with a fractional offset against every pattern; no ISI gives the PRBS7
eye exactly; garbled records fail.

Noise and jitter (`meas/noise.py`, ngspice without KLU). At the slicer input: the preamp at its bias
point (the pad at the Vref DAC's level at the trained code behind the termination and the DRAM's
driver in parallel, vref from the real vref_dac, both slicers as load), `.noise v(outp, outn)` from
1 MHz to 1 THz, weighted by the slicer's aperture |H(f)|^2 (H the Fourier transform of the input
pair's g_m(t) over its window, H(0) = 1); and the slicer's own input-referred noise from its input
pair's channel noise over the window in which it integrates in saturation, sigma^2 = 2 k T gamma
(G_p + G_n) / ((G_p + G_n) / 2)^2 with G the integral of g_m over the window (one transient of the
slicer, g_m from BSIM-CMG's operating variables) and gamma from `.noise` of one input device's drain
current at the window's peak bias. `noise_mv_rms` is their rss at the slicer input; a detail line
gives the same referred to the pad (over the preamp's gain at its bias point) and the preamp run's
own input-referred total. Jitter: the strobe
delay line at the trained code stage by stage, each stage's own output noise with its input held at
its switching point (`.noise`, 1 MHz to 1 THz) over its edge's slew in a transient of the line driven
by the DRAM's strobe driver through the strobe's line, in rss along the chain to `out` and to
`outb`. The switching points come from a DC sweep (0.3 to 0.7 x vdd in 0.01 x vdd steps) of the held
inputs together, in a deck where the output of the stage after each measured stage is held at 0, so
that no chain of high-gain stages turns within one step (with the chains free, Newton lost the
sweep at some codes: code 40 at ss on the planted fault's copy in the clean-clone sign-off run of
commit ea71869); the operating point at those levels is then reached by continuation on the
circuit without those holds, and the noise runs start from it (a held follower has no gain, so its
gate, the stage's load, loses its Miller part: held in the noise runs too, they moved the stages'
output noise by +1.7 to +68 % at ss, delay code 41, in stage runs outside signoff on the block
runs of the ss model run of commit 7376cdb; so the noise runs hold none); and an ASSUMED
1.0 ps rms of the DRAM's strobe driver against its DQ drivers (the bench's DRAM has no noise). `jitter_ps_rms` is their rss (the worse output).

Statistical eye (`model/stateye.py`): the PRBS7 model eye at the slicer input on the trained codes
(with the kick), each bit's error probability with that Gaussian noise against the slicer's trip
point (the slicer run's offset) and that Gaussian jitter of the sampling instant, averaged over the
127 bits: BER(d) = (g * q)(d). `timing_margin_ui` is the smallest of the margins left and right of
each slicer's trained instant at 1e-12 (Q = 7.03; the trained instant is the clock edge at the
trained delay code plus the slicer's sampling instant), the side it is on in a detail line;
`bathtub_opening_ui` the bathtub's whole opening at 1e-12 wherever it lies (what
`timing_margin_ui` was before: 0.730 UI at tt and 0.700 UI at ss in the runs below, whose smallest
sides at the trained instants were 0.256 and 0.315 UI). An estimate with that noise and jitter, not
a count.

Every delay code: `make worst-case-codes` (corners `WC_CORNERS`, default tt ss ff) runs each
corner's model bench in its own folder, then `python -m bench.worst_case sweep` on it: the worst
case above at each of the 64 delay codes with the trained Vref code (the preamp's and slicer's
noise runs once, the delay line's at every code), each code's result or the error that stopped
it; `python -m bench.worst_case page` writes `docs/worst-case-codes.md` from those records.

Wake (`wake_us`): the warm start that follows the cold training in the same Icarus simulation
(CTRL.warm, tb_top's `wake` test), its cycles of the 500 MHz clock counted in the RTL run x 2 ns.
The settling the sequence waits for is inside those cycles: zq_cal's SettleCycles (8) after each ZQ
code step of its tracking calibration, the sequencer's settle wait after each burst's codes are set
(BurstSettleCycles, 9, or BurstSettleLongCycles, 19, after a Vref step of more than 4 codes and for
a start's first burst: rx_en 22 or 42 ns after the codes), and each burst's read latency (3 ns, the
bench's DRAM).

Runs: `signoff sim signoff/dataslice.toml model --corner tt -j 1`
and the same at ss, both at commit 38a92a9 (the runs of
commits 93ad4a7 and 9642658 gave the same
figures with the stage runs' operating points found from scratch). Trained codes tt: Vref 25, delay 14; ss: Vref 25, delay 41.

| figure | tt | ss |
|---|---|---|
| PRBS7 model read eye (the bench's eye_height_mv, eye_width_ui) | 217.8 mV x 0.838 UI | 171.3 mV x 0.824 UI |
| PDA read eye, crosstalk and kick at their worst (pda_height_mv, pda_width_ui) | 199.6 mV x 0.780 UI | 149.1 mV x 0.767 UI |
| PDA read eye without crosstalk / without the kick / without either | 211.6 x 0.867 / 199.6 x 0.766 / 211.9 mV x 0.860 UI | 172.2 x 0.856 / 154.2 x 0.759 / 164.5 mV x 0.853 UI |
| PDA opening, worst 1 - worst 0 | 400.1 mV | 301.5 mV |
| PDA write eye at the DRAM pin, with / without crosstalk (PRBS7 model) | 87.0 / 96.6 mV (96.3 mV) | 87.3 / 90.8 mV (94.4 mV) |
| preamp output noise through the aperture (1 MHz to 1 THz without it) | 1.77 mV (2.05 mV) | 1.90 mV (2.20 mV) |
| of it, without the aperture: preamp / Vref DAC / slicers / pad source | 1.87 / 0.50 / 0.61 / 0.30 mV | 2.03 / 0.42 / 0.68 / 0.26 mV |
| slicer input pair (gamma, window, integral of g_m) | 1.11 mV (1.60, 4.8 ps, 21.6 fF) | 1.32 mV (1.34, 5.4 ps, 16.0 fF) |
| noise_mv_rms (slicer input) | 2.08 mV | 2.31 mV |
| strobe delay line's jitter, out / outb | 0.290 / 0.310 ps | 0.550 / 0.552 ps |
| jitter_ps_rms (with the assumed 1.0 ps of the DRAM) | 1.05 ps | 1.14 ps |
| timing_margin_ui (bathtub at 1e-12, estimate) | 0.730 UI | 0.700 UI |
| even / odd slicer at the trained instant, left and right at 1e-12 | 0.452, 0.278 / 0.474, 0.256 UI | 0.330, 0.370 / 0.315, 0.385 UI |
| wake_us (cycles, bursts), with the full ZQ sweep and a one-code walk | 6.552 us (3,276, 83) | 6.752 us (3,376, 87) |

In those runs the wake missed the specification's 5 us at both corners (a stretch row): the warm
start reran the whole ZQ calibration (about 2.4 us) and then refined the centre one code a burst.
With the tracking ZQ calibration, the refinement's coarse steps and bisection and the settle waits
sized for the Vref DAC (docs/logic.md), at commit 130afce (`signoff sim signoff/dataslice.toml
model --corner tt -j 1`, and the same with `--corner ss`):

| figure | tt | ss |
|---|---|---|
| wake_us (cycles, bursts) | 2.090 us (1,045, 30) | 2.400 us (1,200, 35) |
| the warm start's centre | Vref 25, delay 14 (6.552 us run: 24, 15) | Vref 25, delay 41 (the same) |
| cold training: bursts, simulated time | 288, 24.86 us (341, 24.47 us before) | 288, 23.99 us (340, 23.55 us before) |
| trained codes pu / pd / tpu, Vref, delay, alignment | 33 / 34 / 33, 25, 14, 13 (as before) | 43 / 42 / 43, 25, 41, 12 (as before) |
| model point, CPU s (the command's own figure) | 365.7 | 345.5 |

Every other figure and detail line of those runs equals those of the runs of commit 38a92a9 to the
last printed digit: the cold training ended at the same codes with the new refinement. The cold training is
longer in time although shorter in bursts, since every burst now waits 22 ns instead of 12 ns
before rx_en. The
preamp's gain falls to 1/sqrt(2) at 24.0 GHz (tt) and 21.2 GHz (ss) in these decks, where the
slicers precharge and load the outputs lightly. The worst case cost 13.2 CPU s (tt) and 16.8 CPU s
(ss), of which the delay line's stage runs 8.3 and 12.2 s and its edge run 2.8 and 2.9 s; the warm
start adds its 83 or 87 bursts to the training's 341 or 340 in the same simulation (about 6 CPU s,
estimated from a run outside signoff: 28.9 CPU s for both); the
whole model point took 361.4 (tt) and 307.5 CPU s (ss), against 6.1 and 6.3 CPU minutes in the
sign-off run of commit ba1b84a (the machine's load moves these by tens of %).

With the PDA height and the timing margin taken at the trained instants (`make worst-case-codes
WC_CORNERS='tt ss'` at commit 7376cdb and `make worst-case-codes WC_CORNERS=ff` at commit 4ce82bb:
their model bench runs, `signoff sim signoff/dataslice.toml model --corner C -j 1` in their own
folders; at tt and ss the trained codes and every other figure as above; ff trained Vref 25, delay
18):

| figure | tt | ss | ff |
|---|---|---|---|
| pda_height_mv: PDA margin at the trained instants, even / odd slicer (model) | 194.7 / 189.7 mV | 151.4 / 149.6 mV | 227.2 / 226.7 mV |
| the same without crosstalk, even / odd (model) | 211.5 / 209.8 mV | 158.0 / 155.7 mV | 238.2 / 240.0 mV |
| the earlier decisions' kicks at those instants (model; the kick records last one UI) | 0.0 mV | 0.0 mV | 0.0 mV |
| timing_margin_ui: smallest side at a trained instant at 1e-12 (model estimate) | 0.256 UI (odd slicer, right) | 0.315 UI (odd slicer, left) | 0.306 UI (odd slicer, right) |
| bathtub_opening_ui (model estimate) | 0.730 UI | 0.700 UI | 0.722 UI |
| noise at the pad: noise_mv_rms over the preamp's gain (schematic) | 0.821 mV (2.082 / 2.54) | 1.112 mV (2.307 / 2.08) | 0.724 mV (2.007 / 2.77) |
| the preamp run's own input-referred total, no aperture, no slicer (schematic) | 3.380 mV | 4.254 mV | 2.957 mV |

## The self-test error map on the model

After the bring-up, the model bench runs the logic's self-test map (`ip/rtl/error_map.sv`,
started and read through `dq_logic_top`'s registers: INIT's map step 0, CTRL's map start,
MAP_POINT, MAP_ERRS, MAP_BITS) in Icarus around the lane model, after the same training in the
same simulation, over all 4,096 (Vref, delay) code pairs, one read burst a pair
(`bench/selftest_map.py`). Each point's count is the RTL's stream checker's: PRBS7 errors over the
104 bits it compares (stream bits align + 8 to align + 118, seeded from the first seven).
`error_map.txt` in the run folder holds those counts, `error_map_model.txt` the model's Python
map (`read_error_map`: the whole 127-bit burst at the best bit offset), `selftest_map.json` the
checks and costs. The margins `map_vref_margin_codes` and `map_delay_margin_codes` are those of
the trained point on the RTL's map.

The model's streams reach the simulation as a table made once by the model's own steps (a call of
`read_stream` would cost about 26 ms a burst); before it is used, its whole-burst counts must equal
`read_error_map` at every code pair and its streams `read_stream` at six code pairs. The bench
fails, printing how many points differ, unless at every point (1) the RTL's bits and errors equal
the checker's reference (`bench/logic/refcheck.py`) on the stream handed over, and (2) the RTL and
the Python map both pass or both fail once the Python map's count is taken over the bits that the
checker compares. Points that pass in the RTL while the whole burst errs only in bits outside the
checker's window are counted and printed, not failed: the checker does not look at those bits.

At tt (`signoff sim signoff/dataslice.toml model --corner tt -j 1`,
commit 651b92c; from the model, on block runs of tt): trained at Vref 25, delay 14, alignment 13;
104 bits compared at each of the 4,096 points; 0 points differ from the reference and 0 from the
Python map; 2,033 points pass in the RTL, 2,005 in the Python map over the whole burst; the 28
between them err at bit 7 of the burst alone (the first 0 after the PRBS7's seven 1s, before the
checker's window). The margins are Vref 25 and delay 15 codes on the RTL's map, as on the Python
map that gave them before (the clean-clone sign-off run of commit ba1b84a: 25 and 15). The map
cost 54.2 CPU s (the Python map 1.3, the table 1.0, Icarus 51.4 with the training again, about
12 s of it, the checks 0.4); the whole bench point 478.5 CPU s.

At every corner (tt as above; ss and ff by the same command with `--corner ss` and `--corner ff`,
commit 74fd699; between it and 651b92c only
the lane's map points changed):

| corner | trained Vref, delay, alignment | points passing: RTL / Python map, whole burst | passing in the RTL only, all at bit 7 | margins Vref / delay: RTL's map (the figures) | Python map, whole burst (the figures before) | map CPU s (Icarus) | bench point CPU s |
|---|---|---|---|---|---|---|---|
| tt | 25, 14, 13 | 2,033 / 2,005 | 28 | 25 / 15 | 25 / 15 | 54.2 (51.4) | 478.5 |
| ss | 25, 41, 12 | 1,706 / 1,686 | 20 | 24 / 17 | 24 / 16 | 38.6 (36.9) | 453.9 |
| ff | 25, 19, 13 | 1,828 / 1,798 | 30 | 26 / 20 | 26 / 20 | 48.5 (46.4) | 402.7 |

At every corner 0 points differ from the checker's reference and 0 from the Python map over the
checker's bits. At ss the delay margin on the RTL's map is one code wider than the whole burst's:
the delay code beyond the whole burst's edge errs at bit 7 alone, which the checker does not
compare. The map adds 39 to 54 CPU s a corner (the CPU figures are rusage's on a shared machine;
the same bench point cost 6.1 to 6.6 CPU minutes in the sign-off run of commit ba1b84a without the
map).

## Known limits

- The paths are fitted as linear with two edge responses on one pattern at one set of codes; the
  level's dependence on the pattern's history beyond 24 UI is held as a settled step.
- Crosstalk is measured on the channel with the slice's ends as resistors (`docs/crosstalk.md`): the
  slice's own pad capacitance is not in it, and the victim's level is taken as not changing the
  neighbours' edges (the channel is linear; the pod_end ends are linear at a fixed state). Each
  record is 24 UI; the lines' slow loss branches leave a tail of a few % of the peak beyond it, which
  is dropped.
- The kickback is taken by the decision of the slicer that fires; the other slicer's precharge is in
  the record as measured with both deciding alike.
- One sampling phase per mux window: the four windows of tx_mux4 are not told apart.
- The slicer offset is a figure of the bench: -2.9 mV with 8 ps clock edges, +2.9 mV with 20 ps.
- The worst case's jitter holds an assumed 1.0 ps rms for the DRAM's strobe driver, and its noise
  leaves out the slicers' latch and precharge, the slicers' clock buffers and any supply noise; the
  statistical eye takes both as Gaussian and the PRBS7 bits as the only patterns.
- The model takes the Vref DAC and the delay line as settled at every burst: `read_stream` sees a
  code's settled Vref however soon after the code change the burst starts, so the logic's bench
  cannot see a burst started too early. The sequencer's waits are sized from the DAC's block bench
  instead: rx_en rises 22 ns after a Vref step of up to 4 codes and 42 ns after a larger one,
  against 14.3 and 27.4 ns of settling to 1 mV at ss (docs/logic.md, the training sequence). How the
  model could carry it: the vref block run (a DC sweep today) would add the block bench's two
  settling transients (a full-scale and a four-code step), LaneParams would hold the settling time
  by step size, and tb_top's strobe process, which sees each burst's codes and the simulated time,
  would count a burst whose rx_en rose before the DAC settled from the last code change as a
  failure (or hand `read_stream` the Vref still in transit). The block bench's whole run (64
  operating points and about 540 ns of transients) took 67 CPU s at ss, so those two transients
  would add some 10 to 20 CPU s to each of the nine bring-ups of a sign-off run (three model and
  six lane points; an estimate, not run), and tests/cases/lane_model_tt.json would have to be
  regenerated; not built. The preamp's own pull on the vref net when rx_en powers it (the lane
  run's -1.3 to +0.3 mV over the read, docs/failures.md) is not in the model either.
