# Crosstalk: the two neighbours, in the model and on the transistors

The victim DQ line runs between two coupled neighbours, a1 and a2, in the bench's channel model
(`bench/models/channel.sp`, subcircuit `channel`: `c_dq c_a1 c_a2 d_dq d_a1 d_a2`; k_L 0.07 and k_C
0.05 between the victim and each neighbour on the board). This page says how the lane bench drives
them, how the model takes their crosstalk in, and what the eyes are with the neighbours bit-aligned,
offset by half a UI, and quiet. Each figure names the run that made it and whether it comes from the
model or from the transistors. No figure here is an error rate: the transistor runs carry 127 read
bits and 127 write bits, and the model assumes no random noise or jitter.

## The neighbours in the lane bench (transistors)

`bench/lane.py` gives each neighbour two `pod_end` ends of the DRAM model (`bench/models/dram.sp`),
each from its own supply:
- writes: driven from the controller end (40 ohm) by its own PRBS7 (seed 0x25 for a1, 0x5B for a2,
  `SEED_NEIGHBOURS`), terminated at the DRAM end (40 ohm);
- reads: the controller ends stop driving when tx_en falls and terminate (40 ohm); the DRAM ends
  drive (34 ohm) from 19.6 ns with their own PRBS7 (0x13 for a1, 0x6E for a2,
  `SEED_NEIGHBOURS_READ`).
Each neighbour carries as many bits as the victim's burst (136: preamble, 127 PRBS bits, the idle
bit), resting high before and holding its last bit after; the sources are PWL behind 100 ohm with
20 ps edges, like the victim's. By default their bit boundaries are those of the victim's sources
(the mux's windows on writes, the DRAM's bits on reads): the sign-off case. The option
`--neighbour-offset-ui X` shifts both neighbours' bit times by X UI (positive: later; at most 1 UI
either way) and changes nothing else; the bench prints the offset as a `detail:` line.

## The crosstalk responses (block run `xtalk`, model)

`meas/blocks/xtalk.py`, `deck_crosstalk` and `crosstalk_responses`: one transient of the channel and
the DRAM model alone (no transistors), run after the read and write block runs at the corner. Two
copies of the channel, one wired as on a read and one as on a write:
- read copy: the victim's DRAM end drives a steady 1 (34 ohm); each neighbour is driven from its DRAM
  end (34 ohm) and terminated at its controller end (40 ohm); the victim's pad is recorded;
- write copy: the victim's DRAM end terminates (40 ohm); each neighbour is driven from its
  controller end (40 ohm) and terminated at its DRAM end (40 ohm); the victim's DRAM pin is recorded.

The slice's own end is a resistor to VDDQ, behind the channel's 200 fF pad, standing for the
transistors:
- on reads, the termination (the pull-up legs at code tpu): r_term = 34 ohm x (VDDQ - v_lo) / v_lo,
  the resistance that gives the read block run's own settled low level v_lo against the DRAM's
  34 ohm pull-down;
- on writes, the driver holding a 1: r_drive = 40 ohm x v_lo / (VDDQ - v_lo) from the write block
  run's settled low level against the DRAM's 40 ohm termination (the pull-up legs, calibrated to the
  same impedance by ZQ, take the pull-down's value).

The channel's DC resistance (under 0.5 ohm a line) and the slice's own pad capacitance (its legs'
drains, the preamp's gate) are left out. As a check, the run ends with the victim's own falling read
edge through the equivalent, which the bench sets against the read block run's fitted edge (rms over
8 UI). Each neighbour's falling and then rising edge comes alone, 24 UI apart; each record (24 UI
from the neighbour's source boundary) is the victim's voltage less its level just before the edge.
The run starts from its operating point, at a largest step of 2 ps, output on the 1 ps grid.

| corner | r_term | r_drive | own read edge against the read run | read: peak, a1 rising / falling | write: peak, a1 rising / falling | run CPU s |
|---|---|---|---|---|---|---|
| tt | 37.1 ohm | 40.0 ohm | 9.8 mV rms (of a 365 mV step) | -6.80 / +6.79 mV | -6.44 / +6.43 mV | 5.6 |
| ss | 36.4 ohm | 40.3 ohm | 9.2 mV rms | -6.40 / +6.40 mV | -6.11 / +6.11 mV | 6.6 |

Runs: the model bench, `signoff sim signoff/dataslice.toml model --corner tt -j 1` and the same
with `--corner ss`, at commit 46c50cc. a2's peaks equal a1's within 0.01 mV (the channel is symmetric). The equivalent's own
read edge is 3.1 to 4.1 % smaller than the read run's fitted edge over its first 8 UI, at both
corners; a termination a few % off the line's 40 ohm changes the crosstalk at the pad by about half
as much.

The shape (tt, read, a1 rising): far-end crosstalk, a negative pulse peaking at 269 ps after the
neighbour's source boundary, 36 ps wide at half height (251 to 287 ps), then a positive lobe of
+1.6 mV near 370 ps and a slow tail from the lines' loss branches. The victim's own read edge crosses
50 % 300 ps after its boundary, so with the neighbours bit-aligned the pulse falls on the victim's
edges (it moves them: the eye narrows); half a UI later it peaks 31 ps after the victim's crossing,
still before the middle of its bit. The tail left after 24 UI is 2 to 3 % of the peak; the run fails
if it is over 5 %, and what is left is ramped out, so that each record ends at 0.

## In the model

`model/lane_model.py`: each neighbour's own PRBS7, with the seeds above and bit times offset by
`Neighbours.offset_ui`, is superposed from its two records and added to the victim's pad waveform
before the preamp's Hammerstein model (a static curve, then a filter) (reads), and to the DRAM pin's waveform (writes); equations in
`docs/model.md`. `ALIGNED` (the default when the parameters hold crosstalk, as the lane drives them),
`HALF_UI` (+0.5 UI) and `QUIET`. The model bench prints its three read eyes and write eyes as
`detail:` lines; its figures and the lane's model rows are those with the neighbours bit-aligned.

Model, read eye at the slicer input with the slicers' kickback, on the codes that the logic trained on
the model (tt: pu/pd/tpu 33/34/33, Vref 24, delay 16; ss: 43/42/43, 24, 45; the same codes as the
sign-off run of commit 67bae2e), and the write eye at the DRAM pin (half height about its centre);
runs as above:

| corner | neighbours bit-aligned | both offset by +0.5 UI | quiet |
|---|---|---|---|
| tt, read | 221.8 mV x 0.796 UI | 219.8 mV x 0.804 UI | 221.9 mV x 0.822 UI |
| tt, write | 86.8 mV x 0.868 UI | 87.0 mV x 0.865 UI | 88.2 mV x 0.876 UI |
| ss, read | 176.9 mV x 0.791 UI | 167.4 mV x 0.798 UI | 170.7 mV x 0.813 UI |
| ss, write | 80.9 mV x 0.863 UI | 78.0 mV x 0.872 UI | 82.9 mV x 0.876 UI |

The aligned neighbours narrow the read eye (0.026 UI at tt, 0.022 UI at ss) and leave its height at
tt; at ss they raise it by 6.2 mV: the worst bit of the quiet eye (the first 0 after the seven 1s that
open the PRBS) comes with neighbour edges whose crosstalk (-9.7 mV at the pad) pushes it further
from the threshold. With
the neighbours half a UI late, the pulses fall after the victim's edges and the ss eye is 9.5 mV lower
than aligned. The ff corner was not run.

## The model against the transistors

`python -m bench.model_compare LANE_RUN MODEL_RUN --neighbours CASE`, at commit 46c50cc (the model's
eye on the lane run's codes, pattern and bits; |model - transistors| / transistors).

At tt, the transistor lane of commit d0426e3 (`signoff sim
signoff/dataslice.toml lane --corner tt -j 1`, point tt, neighbours bit-aligned,
transistors 213.9 mV x 0.790 UI, write eye 87.35 mV x 0.877 UI) against the model of the model
bench's run at tt above:

| model | read eye | height, width error | write eye | height, width error |
|---|---|---|---|---|
| quiet neighbours (the model before crosstalk) | 221.9 mV x 0.822 UI | 3.7 %, 4.0 % | 88.2 mV x 0.876 UI | 1.0 %, 0.0 % |
| bit-aligned, as the lane | 221.8 mV x 0.796 UI | 3.7 %, 0.7 % | 86.8 mV x 0.868 UI | 0.6 %, 1.0 % |

At ss with the neighbours aligned, against the sign-off run of commit 67bae2e (transistors 159.1 mV x
0.777 UI, same codes; its waveforms were not kept, so the figures are set side by side): the model
bit-aligned gives 176.9 mV x 0.791 UI, 11.2 % and 1.8 % (quiet: 170.7 mV x 0.813 UI, 7.3 % and 4.6 %).
Crosstalk brings the widths together at both corners and leaves the height error of tt; at ss it
widens the height error, since the model's neighbour edge helps its worst bit.

## Both neighbours half a UI late, on the transistors (ss)

`signoff sim signoff/dataslice.toml lane --corner ss --at cwire=0.15e-15 -j 1 -D 'lane_max_step_ps=1
--neighbour-offset-ui 0.5'` at commit b459de2: the sign-off
command unchanged, with the `[vars]` entry `lane_max_step_ps` set on the command line so that the
bench's command reads `.venv/bin/python -m bench.lane --max-step-ps 1 --neighbour-offset-ui 0.5`
(its `command.log.cmd` holds that line); `--at cwire=0.15e-15` keeps to the nominal wire load (point
`ss_cwire_1.5e-16`). The bring-up of that commit trained on the model without crosstalk and found the
sign-off run's codes (pu/pd/tpu 43/42/43, Vref 24, delay 45, word alignment 12). 0 errors in 127 write
and 127 read bits; the point cost 1,415 CPU s, its transient 823 CPU s (3.24 CPU s a bit).
A record of two runs, not rerun: the run above (`signoff sim signoff/dataslice.toml lane --corner
ss --at cwire=0.15e-15 -j 1 -D 'lane_max_step_ps=1 --neighbour-offset-ui 0.5'` at commit b459de2),
and the lane point at ss of the sign-off run of commit 67bae2e (`signoff run
signoff/dataslice.toml`), typed in from its figures:

| ss, transistors | read eye at the slicer input | write eye at the DRAM pin (own centre) |
|---|---|---|
| neighbours bit-aligned (sign-off run of commit 67bae2e) | 159.1 mV x 0.777 UI | not compared (waveforms not kept) |
| both neighbours +0.5 UI (the run above) | 146.9 mV x 0.780 UI | 78.7 mV x 0.874 UI |
| change | -12.2 mV (-7.7 %), +0.003 UI | |

The model on the same codes (`python -m bench.model_compare LANE_RUN MODEL_RUN --neighbours 0.5`,
LANE_RUN the point ss_cwire_1.5e-16 of the run above, MODEL_RUN the point ss of the model bench's
run at ss above): 167.4 mV x 0.798 UI, 14.0 % and 2.3 %
against the transistors; write eye 78.0 mV x 0.872 UI, 0.9 % and 0.2 % (quiet neighbours: 82.9 mV,
5.4 %). The model puts the half-UI case 9.5 mV below the aligned one where the transistors put it
12.2 mV below, and its width change +0.007 UI against +0.003 UI. The lane's own model rows of that
run (height_error_pct 16.2 %, width_error_pct 4.3 %) compare the transistors' half-UI eye with the
model of that commit, which had no crosstalk (170.7 mV x 0.813 UI).

Most of the height error at ss lies in one bit, not in the crosstalk: at the transistors' best
sampling delay (388 ps) the model's margins of the 127 read bits differ from the transistors' by
+0.5 mV on average and 6.9 mV rms, and the transistors' worst bit, the first 0 after the seven 1s, is
at 146.9 mV on the transistors and 175.2 mV in the model (the path's long-run history, which two
fitted edge responses do not hold; `docs/model.md`, Known limits). The crosstalk itself changes those
margins by 1.1 mV rms in the model. (Scratch analysis of the two runs' outputs above, not kept.)

## Not done

- The half-UI case on the transistors at ss only, at nominal wire load; no transistor run with the
  neighbours quiet, so the model's aligned-against-quiet change is not checked on the transistors.
- Other offsets: the model puts the crosstalk pulse at the middle of the victim's bit near +0.75 UI
  (not run).
- One pattern per neighbour (the lane's seeds); no search for the worst neighbour pattern.
