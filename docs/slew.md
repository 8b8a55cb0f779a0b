# The slew bench: tx_driver's four slew settings

The slew bench (`bench/slew.py`, command bench `slew` in `signoff/dataslice.toml`; rows `slew_*`,
the specification's later work, section 3) judges the driver's 2-bit slew code (sr1 sr0: 3 the
fastest and the lane's, 0 the slowest) through the channel. At each corner it runs:

1. the ZQ calibration as the zq bench runs it (the replica and comparator on transistors, the ZQ
   state machine in Icarus on that model): the codes pu, pd (tpu = pu) of every run below;
2. at each setting 3, 2, 1, 0: the write block run of the bring-up (`meas/blocks/write.py`:
   tx_mux4 + tx_driver through the channel into the DRAM's 40 ohm termination, its own PRBS7 fitting
   pattern) with the driver at that setting, fitted as the bring-up fits it; the model's write eye
   on it (both neighbours quiet, as in that run) gives the DRAM sampler's phase and VrefDQ code as
   the lane bench takes them; then the lane's write burst (8 preamble bits, 127 bits of PRBS7, one
   idle 1) of tx_mux4 and tx_driver as transistors through the channel into the DRAM model, judged
   by the DRAM's sampler with the lane's mask (60 mV x 0.2 UI) at that phase and VrefDQ, never from
   the waveform it judges; on the same burst the pad's 20-80 % transition times of the edges that
   follow at least two equal bits, the lane's pad skew and the driver edges bench's dead time;
3. the pull-up and pull-down impedance at VDDQ/2 at each setting on the ZQ codes (the zq bench's
   driver deck at each setting);
4. the SSN run at settings 3 and 0: four slices' tx_mux4 + tx_driver, each on its own PRBS7 seed
   (0x7F, 0x25, 0x5B, 0x13; 127 bits each), each pad through its own channel into the DRAM's
   termination, their VDDQ and VSS each through one shared package path of 0.5 nH and 50 mohm
   (4:1:1), 20 pF of on-die decoupling across them, the core side (the muxes, their clocks and
   data, the codes) on the slices' VSS; the peak droop of VDDQ less VSS at the slices.

The bench's docstring says how each figure is measured, how the pre-drivers' VDD is fed in the SSN
run (from the slices' VDDQ at the die: the pull-up switch's gate must reach its own source's rail)
and why the SSN run holds 127 bits a slice; its measures are tested on known answers in
`tests/test_slew_bench.py`.

## Figures

Each figure below is the schematic's (transistors), from the run named with it. The generated part
(`make slew-page`, `report/slew_page.py`) holds the tables of points that ran to their figures
(`make slew-edges CORNER=C` at tt, ss and ff); none has yet, so it is empty.

<!-- slew-runs:begin -->
<!-- slew-runs:end -->

### The runs of commit 42b71b7 (tt and ss; ff not run)

`make slew-edges CORNER=tt` and `make slew-edges CORNER=ss` (`signoff sim signoff/dataslice.toml
slew --corner C -j 1 --out build/slew/C`) at commit 42b71b7, the driver of commit c40c8d3 (main).
Both points stopped at the bench's time-out, then 45 minutes of wall time, in their SSN run at
setting 0: after the ZQ calibration, the four settings' write block runs and bursts, the
impedance deck and the SSN run at setting 3, so signoff read no figure and every slew row reads
"not measured" there. The figures below are those points' own: each setting's detail line of the
bench (command.log), the impedance deck's log read by `bench.slew.impedances`, and the SSN decks'
outputs read by `bench.slew.ssn_droop` (setting 3: the point's own run; setting 0: `ngspice -b
ssn_s0.sp`, the deck the point wrote, run in the point's folder with its .spiceinit). ff was not
run: the write row already fails at ss, and the slew code is the driver's to change before a
third point is worth its cost. The bench's time-out is 90 minutes since (signoff/dataslice.toml).

| row | figure | limit | tt | ss |
|---|---|---|---|---|
| slew_write_errors | slew.write_errors | at most 0 | 0 | 15 (4 at setting 1, 11 at setting 0) |
| slew_write_bits | slew.write_bits | at least 508 | 508 | 508 |
| slew_monotonic | slew.monotonic | at least 1 | 1 | 1 |
| slew_range | slew.edge_ratio | at least 2 | 2.014 | 2.479 |
| slew_impedance | slew.impedance_error_pct | at most 10 % | 0.235 | 1.019 |
| slew_ssn (stretch) | slew.ssn_reduction_pct | at least 30 % | -0.85 | 3.45 |

Each setting's burst (127 bits of PRBS7 judged by the DRAM's sampler with the lane's mask; the
model's write eye, the write block run's fit at that setting, is its single-ended eye about its own
centre: the distance each way from its centre, and its width), the pad's 20-80 % times of the
edges after at least two equal bits (16 rising, 17 falling), the lane's pad skew, the driver edges
bench's dead time and overlap (0 dead time where a release so slow leaves no time before the next
edge's window, with no overlap), and the impedance at VDDQ/2 on the ZQ codes (tt pu 33, pd 33; ss
pu 42, pd 41):

| corner | setting | write errors | sampler phase (ps) | VrefDQ code | model's write eye | 20-80 % rise (ps) | 20-80 % fall (ps) | pad skew (ps) | dead, rise (ps) | dead, fall (ps) | overlap (ps) | Z pull-up (ohm) | Z pull-down (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0 | 463.5 | 24 | 98.8 mV x 0.888 UI | 20.47 | 12.27 | 1.16 | 19.0 | 37.0 | 0.0 | 40.09 | 39.94 |
| tt | 2 | 0 | 473.5 | 23 | 95.7 mV x 0.873 UI | 21.97 | 15.72 | 6.84 | 13.5 | 40.0 | 0.0 | 40.09 | 39.94 |
| tt | 1 | 0 | 477.0 | 22 | 75.9 mV x 0.777 UI | 23.91 | 22.19 | 18.01 | 2.5 | 44.0 | 0.0 | 40.09 | 39.94 |
| tt | 0 | 0 | 487.8 | 22 | 65.9 mV x 0.738 UI | 27.22 | 38.72 | 13.91 | 0.0 | 47.0 | 0.0 | 40.09 | 39.94 |
| ss | 3 | 0 | 501.2 | 24 | 91.8 mV x 0.869 UI | 21.08 | 14.17 | 0.87 | 9.5 | 49.0 | 0.0 | 40.41 | 40.06 |
| ss | 2 | 0 | 508.7 | 23 | 68.5 mV x 0.766 UI | 24.00 | 19.77 | 18.51 | 0.0 | 53.0 | 0.0 | 40.41 | 40.06 |
| ss | 1 | 4 | 518.1 | 22 | 59.9 mV x 0.734 UI | 27.87 | 29.76 | 18.16 | 0.0 | 49.5 | 0.0 | 40.41 | 40.06 |
| ss | 0 | 11 | 529.7 | 23 | 44.0 mV x 0.657 UI | 33.34 | 54.03 | 9.21 | 0.0 | 42.5 | 0.0 | 40.41 | 40.06 |

Reading it: the slew code slows both edges at every step at both corners, the fall (the
pull-downs' turn-on, the starved stage) far more than the rise (their release against the far
end's termination): at tt code 0 the fall is 3.2 times code 3's and the rise 1.3 times, so the
range, a mean of the two, is 2.01 against the row's 2; the pad's rise and fall delays part by up
to 18.5 ps at the middle codes. The break-before-make holds at every setting (no overlap); the
rising edges' dead time falls to 0 at the slow codes. At ss codes 1 and 0 the write burst fails the
DRAM's mask (docs/failures.md, the slew bench): at code 0 the burst's own eye does not clear it
anywhere, at code 1 the model's eye places the sampler 2.9 ps and one VrefDQ code away from where
the burst's own eye would clear it. The impedance does not move with the code (within 0.001 ohm).

SSN (four slices, 127 bits each): the peak droop of VDDQ less VSS at the slices is 100.7 mV at
setting 3 and 101.6 mV at setting 0 at tt (8.87 and 10.96 ns), 97.1 and 93.7 mV at ss. The droop
is the 20 pF's: with 1 nH of loop inductance the package rings at 1.13 GHz, whose drive is the
pattern's, not the edges' (a ramp of 40 ps drives a 1.13 GHz ring 0.3 % less than a step does),
so the slew code cannot lower it; what it lowers is the slices' ground bounce against the board, which no
row judges: VSS rises by up to 288.1 mV at setting 3 and 127.6 mV at setting 0 at tt (253.2 and
115.1 mV at ss), VDDQ drops by 259.4 and 214.5 mV (235.4 and 155.3 at ss). Within the first 64 bits
of the same runs (`bench.slew.ssn_droop` to 64 + 8 UI) the droops are 100.7 / 98.3 mV at tt and
97.1 / 90.9 mV at ss: a shorter burst would have moved the figure (2.4 and 6.4 % for -0.85 and
3.45), so the bench keeps one PRBS7 period.

![the pad's edges at the four settings, tt](plots/slew_edges_tt.png)
![the pad's edges at the four settings, ss](plots/slew_edges_ss.png)

The PNGs: `python -m report.slew_plot build/slew/C/spec/slew/C docs/plots/slew_edges_C.png --run
... --commit 42b71b7` on those points' burst files (the plot step of `make slew-edges`, which did
not reach it after the time-out).

## Cost

The tt point of commit 42b71b7 spent 2,769 CPU s (46.2 CPU minutes) in ngspice's analyses (each
deck's "Total analysis time" in its log): the ZQ decks 70.3 s, the four write block runs 140.0, 191.4, 187.0
and 179.2 s (settings 3 to 0), the four bursts 142.0, 146.4, 153.9 and 147.3 s, the impedance deck
36.7 s, the SSN runs 692.8 s (setting 3) and 682.2 s (setting 0). The first ten of those ran on
this machine beside other workers' simulations (a load of about 5 to 9 on its 8 cores), the last
under a load of about 2 to 3; the lane's
points read about twice the CPU under full load (Known here: budget and cost). No point has yet
printed its `cpu_s_point`.

That is about four times the 12 CPU minutes aimed at. What sets it: ten transients of BSIM-CMG
devices at a largest step of 2 ps (9,761 to 11,445 time points and 30,500 to 36,200 Newton
iterations each):
eight of one slice (tx_mux4's 62 devices and tx_driver's 260) over 18.75 to 21 ns, about 1,290 s,
and two of four slices (1,288 devices, four channel models) over 17.9 ns, about 1,375 s. The
specification fixes the settings, the bursts' length, the fitting run per setting and the four
slices; the write block run is the bring-up's (its fitting pattern, 151 bits after 2 ns); what the
bench chose is the SSN run's 127 bits (above: 64 bits would have moved the figure) and the 2 ps
step, whose check against 1 ps was not run.
