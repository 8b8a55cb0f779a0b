# dataslice: one DQ lane of a DDR4-style DRAM interface, 8 Gb/s, ASAP7

The data slice is the analog heart of one DQ pin of a memory controller's DRAM interface: a combo
transceiver at 8 Gb/s per pin on the ASAP7 kit's low-threshold FinFETs (0.7 V +-5 %, 0 to 100 C).
On writes, a quarter-rate transmission-gate mux serialises four 2 GHz bits onto a voltage-mode
pseudo-open-drain (POD) driver of six plus six binary-weighted resistive legs; on reads, the same pull-up
legs turn into the 40 ohm termination to VDDQ, and a preamp compares the pad with a trained Vref and feeds
two StrongARM slicers on both edges of a delayed 4 GHz strobe, then a 1:2 demux hands four bits at 2 GHz to
the logic. Every block is hand-written SPICE at transistor level (`ip/spice/`); the channel and the DRAM
at the far end are the bench's own models (`bench/models/`).

```
 controller logic                             the slice (transistors)                       bench
 ┌───────────┐ d0..d3 ┌─────────┐ dout  ┌──────────────────────────┐  pad  ┌──────────────┐   ┌──────────┐
 │serialiser ├───────►│ tx_mux4 ├──────►│ tx_driver                ├───┬───┤ channel:     ├───┤ DRAM     │
 │ 16 -> 4   │ 2 GHz  └────▲────┘ 8Gb/s │ code mux, break-before-  │   │   │ package,     │   │ model:   │
 └───────────┘   ck0/90/180/270 (bench) │ make pre-drivers, 6+6    │   │   │ trace,       │   │ POD drive│
                                        │ binary legs behind TGs;  │   │   │ connector,   │   │ + ODT    │
                                        │ pull-ups terminate (POD) │   │   │ 200 fF/end,  │   └──────────┘
 ┌───────────┐ q0..q3 ┌──────────┐ even └──────────────────────────┘   │   │ 2 coupled    │
 │deserial.  │◄───────┤ rx_demux │◄──┬──┌──────────┐  ┌────────────┐   │   │ neighbours   │
 │ 4 -> 16   │ clk2   │ 1:2, /2  │odd└──┤ rx_slicer├◄─┤ rx_preamp  ├◄──┘   └──────────────┘
 └───────────┘ 2 GHz  └────▲─────┘      │ x2       │  └─────▲──────┘
                           │            └────▲─────┘        │ vref
                      strobe_delay ──────────┘        ┌─────┴─────┐
                      ▲ 4 GHz strobe (bench)          │ vref_dac  │ 60-95 % VDDQ
                      │ code c0..c5                   └───────────┘
```

## Results

Only `SIGNOFF PASS` is signed off; the run below ended as it says, with every open item on
`signoff/pending`. Each figure comes from the schematic (transistors) unless its row says otherwise; an
error count is a count over the bits simulated, not an error rate.

<!-- results:begin -->
(no whole sign-off run recorded yet)
<!-- results:end -->

## How the lane is run

The `lane` bench (`model/lane.py`, run by `signoff` at every corner) writes one ngspice transient of
the whole slice (`ip/spice/dq_slice.sp` with every block as ASAP7 transistors) through the channel
model to the DRAM model, 39 ns at a 1 ps step: the supplies ramp up (the transient starts powered down,
since ngspice finds no operating point of the whole lane at every corner), then a write burst of 8
preamble bits and 127 bits of PRBS7 from the quarter-rate mux, the turnaround (tx_en falls and the
pull-up legs become the 40 ohm termination), and the DRAM's read burst of 127 bits of PRBS7 with its 4 GHz
strobe, while both neighbours carry PRBS of their own seeds. The bench counts write errors with a
sampler in the DRAM at the write eye's centre, and read errors on the demux outputs after a bounded
word alignment; it measures the read eye at the slicer input, the energy per bit from the supply
currents, and the pad-to-demux time. Drive, termination, Vref and delay codes are set by hand for each
corner for now (their reasons are in `model/lane.py`), so the bench prints `trained_codes = 0` and
the row `lane_trained` stays open until the logic trains them on the model. 254 bits per corner prove
no low error rate: an error count is a count over those bits.

## What is not built yet

The logic (serialiser, deserialiser, PRBS, sequencer, ZQ state machine, read centring, self-test map,
registers), the model and its training, the ZQ replica and comparator, the offset bench, the four planted
faults and the flow. Each stands in `signoff/pending` with its reason, as does every row that is not met.
Design failures met so far are in `docs/failures.md`; the levels and phases between the blocks are in
`docs/interfaces.md`.

## Known limits of this first cut

- Codes are set by hand for each corner at nominal wire load; with every wire load doubled the strobe
  lands about 51 ps after the read eye's centre and the lane misreads bits (see `signoff/pending`).
- At ff the delay line's range ends before the read eye's centre in the phase used; the lane reads
  every bit there 19.7 ps early.
- The slicers' kickback shows at the slicer input as a dip of some 50 mV just after each strobe edge
  (`docs/plots/read_eye_tt.png`).
- Cost: the lane costs about 7 CPU s a bit (ngspice with BSIM-CMG on some 1,100 devices), and the
  delay bench about 30 CPU minutes a point, so the whole sign-off run takes about an hour on 8 cores,
  over the 30 minutes aimed at. The delay line (450 devices) and the Vref DAC's tap tree (276) are
  most of the lane's devices.

## Use

Two commands do all the set-up on a fresh machine (they make `.venv` with the Python packages of
`requirements.txt`):

- `make lane`: the main job. The whole lane as transistors at the typical corner (and again with every
  wire load doubled), through pads, channel and the DRAM model: a write burst, the turnaround, a read
  burst, 127 bits of PRBS7 each; then small PNGs of the read eye at the slicer input and the write eye at
  the DRAM in `docs/plots/`.
- `make check`: the test command, as CI runs it: the pytest tests, then `signoff run
  signoff/dataslice.toml` whole (every bench at the typical, slow and fast corners, and with every wire
  load doubled).

`make help` lists the other targets. `signoff sim signoff/dataslice.toml BENCH --corner tt` runs one bench
at one corner while working.

## Tools this project needs

- `signoff`, the machine's sign-off command: it runs the benches at each corner and holds every figure to
  the specification's rows (`signoff/dataslice.limits.toml`, a locked copy, never edited). Its last line is
  the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is
  on the open list `signoff/pending`, each with its reason.
- ngspice (with the ASAP7 BSIM-CMG model through OSDI, which `signoff` loads), GNU make, Python 3.11 with
  numpy, scipy, matplotlib and pytest (installed by make).

## Layout of the project

```
ip/spice/       the blocks, one a file; dq_slice.sp is the top
bench/          ngspice decks (channel, delay, term, blocks/), bench/models/ (channel, DRAM, sources)
model/          Python: the lane bench command, its measurements, the channel generator, the datasheet
signoff/        dataslice.toml, the locked limits, pending (the open list)
tests/          pytest; tests/cases/ (inputs written here)
docs/           datasheet.md, failures.md, interfaces.md, plots/
```
