# House style of the circuits

The rules that every block in `ip/spice` follows, stated once here; each block's header restates
the ones it uses in its sizing notes.

## Wire load and spreads
Every net that a block makes carries `C... net 0 {cwire}` (0.15 fF at every corner; the rows
marked "every wire load doubled" rerun with 0.30 fF). Ideal resistors carry `{rspread}`, ideal
capacitors `{cspread}`. Nothing analog is drawn on this kit, so these stand in for the layout.

## Junction geometry
The kit's model cards leave their junction section empty, and the kit's own cell netlists give no
device its source/drain geometry, so a bare device has only its overlap capacitance at its drain.
Every device here carries its junction area and perimeter as BSIM-CMG instance parameters (`adej`,
`pdej` for the drain, `asej`, `psej` for the source), from the kit's pitches:

- fin pitch 27 nm (`fpitch` of the model card), gate pitch 54 nm, gate length 21 nm (`l` of the
  card), so the diffusion between two gates is 54 - 21 = 33 nm long;
- one diffusion of a device of n fins: area n x 27 nm x 33 nm (`ja` = 8.91e-16 m^2 a fin) and
  perimeter n x 27 nm (`jp` = 27e-9 m a fin): the one edge across the fins that faces the diffusion
  break. The edge at the gate is the gate's own (overlap) capacitance, and the two short ends are
  left out, so that the added capacitance matches the kit's extraction (below); the rectangle's
  whole perimeter, 2 (n x 27 + 33) nm, would give about 2.6 times the extraction at 3 fins;
- each device is one finger with its own diffusion at each terminal. A wide device laid out as
  fingers would share its drains between fingers and carry up to half as much: for the large
  devices (the driver's switches, the preamp's pair) the figure is on the heavy side;
- on a net inside a block where k source/drain terminals of devices of one type meet (a stack's
  inner node, the two parallel devices of a NAND's output), the layout abuts them and they share
  ceil(k/2) diffusions, each diffusion serving the gate on either side: each device carries
  ceil(k/2)/k of its own figure at that terminal (half at a two-device stack's inner node). A
  block's ports and the rails (vdd, vddq, vss) get one diffusion a terminal, since what meets them
  lies outside the block (at the rails the junction sees no signal).

The geometry switches on the model's junction with its own default coefficients, since the card
sets none. The block bench `blk_junction` (bench/blocks/junction.sp; `make blocks`) reads what a
drain gets from an `.ac` at 1 GHz with the drain at VDDQ/2: 0.0126 fF a fin for nmos and pmos alike,
at 3 and at 48 fins, against 0.0129 fF a fin (0.0388 fF at 3 fins) from each drain's diffusion node
to ground in the kit's extracted INVx1 (ASAP7 7.5-track library, extracted netlist of
INVx1_ASAP7_75t_L, Calibre xACT, typical): a ratio of 0.975 (`signoff sim bench/blocks/blocks.toml
blk_junction --corner tt`). The extraction adds 0.0087 fF at the contact, which the wire load
stands in for.

The benches' own devices (load inverters, threshold probes, the noise bench's single device) carry
the same geometry, one diffusion a terminal (`meas.ngspice.junction`).

## Sizing tables
A block's header may carry its sizing table as a generated part: the lines between
`* <!-- sizing:begin -->` and `* <!-- sizing:end -->` (each once, above the `.subckt` line) are
written by `python -m report.sizing FILE` (`make sizing` for every file of `ip/spice` that carries
them) from the netlist's own device lines and a tag beside each group of devices:

```
* size: NAND2 din, ten (up_b) | drives the trunk NOR2's up_b input (180 fins), fan-out about 3
* size+: (a longer reason goes on over as many `size+:` lines as it needs)
Np_u1 up_b din vdd vdd pmos_lvt nfin=24 ...
Np_u2 up_b ten vdd vdd pmos_lvt nfin=24 ...
Nn_u1 up_b din xu vss nmos_lvt nfin=48 ...
Nn_u2 xu ten vss vss nmos_lvt nfin=48 ...
```

A tag names the gate that the transistor lines right below it form (the part before `|`, which
holds no `|` of its own) and the reason for their sizes; its group ends at the first line that is
not a transistor line or its `+` continuation (a comment, a blank line, a capacitor, another tag).
A subcircuit instance inside a tag's group (a dummy leg) joins it, with its cell as the model and
its parameters as written as its size (`tx_leg_pu | w=4`); an instance under no tag needs none.
Every transistor of the subcircuit stands in one group. A gate that stands in several places (the
mux's four window gates) is tagged with its reason once and then as `* size: GATE` alone before
each other group, and the table gives it one row. The table gives each group's devices
with their model, nfin as the netlist writes it (`{24*w}` as `24w`) and m, split by size in the
order of the lines (`Np_u1, Np_u2 / Nn_u1, Nn_u2 | pmos_lvt / nmos_lvt | 24 / 48`), then the gate
and the reason. The subcircuit is the one named as the file, or the file's only one. The test
`tests/test_sizing.py` holds every such file's table to what the generator makes of its netlist
and fails on a device missing from the table, a size that differs and an untagged device.
`ip/spice/tx_mux4.sp` carries its table so.
