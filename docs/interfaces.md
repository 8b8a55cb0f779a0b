# Slice conventions: levels, timing and wiring between the blocks

What every block of the slice and every bench assumes of its neighbours. The ports are those of the page
of blocks and ports in the specification; this page fixes the levels, edges and phases between them.

## Supplies, levels, codes
- `vdd` (core) and `vddq` (I/O) are separate ports so that energy splits by supply; the benches feed both
  from `{vdd}` (0.7 V at tt, 0.665 V at ss, 0.735 V at ff) through their own sources. `vss` is 0.
- Every digital signal swings rail to rail on `vdd`. Codes are binary, bit 0 the least significant
  (`pu0`, `c0`); a code bit at 1 turns its leg or step on. Codes are static during a burst.
- Analog device: `nmos_lvt` and `pmos_lvt` only, sized by `nfin` (ASAP7: l = 20 nm fixed by the model
  card; `nfin` and `m` are the sizes).
- Ideal resistors carry `{rspread}` and ideal capacitors `{cspread}` (R = nominal * rspread).
- Wire load: every subcircuit puts `C... net 0 {cwire}` on each net it makes inside itself; the level that
  joins two blocks puts it on the net that joins them (dq_slice on its inner nets, a bench on the nets it
  ties to the slice's ports, supplies aside).

## Write path (8 Gb/s, UI = 125 ps)
- Quarter-rate clocks `ck0 ck90 ck180 ck270`: 2 GHz (500 ps), 50 % duty, ck90 lags ck0 by 125 ps,
  ck180 = not ck0, ck270 = not ck90. Each block that takes a clock buffers it inside, so that the bench's
  source sees only a gate.
- tx_mux4 passes d0 while ck0 and ck270 are both high (the 125 ps after ck0 rises), d1 while ck0 and ck90
  are high, d2 while ck90 and ck180 are, d3 while ck180 and ck270 are: d0 goes out first.
  The bench changes `d_k` 250 ps after the start of its window, so each input is steady for 125 ps on
  either side of its window (the serialiser's flops launch on the opposite phase).
- `dout` is a full-swing serial bit stream at 8 Gb/s into `tx_driver.din`.
- tx_driver, `tx_en = 1`: pad driven high by the pull-up legs of code `pu`, low by the pull-down legs of
  code `pd` (pseudo-open-drain: high is VDDQ, low is set by the divider against the far end's termination
  to VDDQ). `tx_en = 0`: the pull-up legs of code `tpu` stay on as the termination to VDDQ and every
  pull-down is off.

## Read path
- The DRAM sends its read data with a 4 GHz strobe, edge-aligned: each strobe edge leaves the DRAM with the
  start of a bit. The bench's strobe reaches the slice's `strobe` input one channel flight time later, as
  over a matched strobe trace, with its own edges and source impedance.
- rx_preamp: `outp` rises above `outn` when the pad is above `vref`. Its outputs are the slicers' inputs;
  the eye (height and width) is measured on `outp - outn`.
- strobe_delay: `out` is the strobe delayed by the code's delay, `outb` its complement. Code 0 is the
  shortest delay; every code step adds delay. `en` (vdd level, tied to rx_en) = 0 holds both `out` and
  `outb` low, so both slicers sit in precharge and the demux's clock is quiet; en = 1 runs them.
- rx_slicer: samples `inp - inn` on the rising edge of its `clk`; `q` is 1 when `inp > inn`, held by the
  output latch for the whole clock period. The even slicer is clocked by `out`, the odd slicer by `outb`.
- rx_demux: `clk` is the delayed strobe (`out`); it divides it by two into `clk2` (2 GHz) and hands the
  deserialiser four bits `q0..q3`, q0 the earliest, steady around the rising edge of `clk2`.
- vref_dac: `vref = VDDQ x (0.60 + 0.35 x code / 63)`, into the preamp's gate only.

## Far end (bench's own DRAM)
- DRAM driver on reads: 34 ohm pull-up and pull-down (POD), edges from a pre-driver of finite rise time.
- DRAM termination on writes: 40 ohm to VDDQ.
- Channel: 40 ohm board trace between the controller's package and the module connector, 200 fF of pad
  and ESD at each end; the victim runs between two coupled neighbours.
