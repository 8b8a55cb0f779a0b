# Planted faults

Each planted fault is a slip that a designer could make, kept as a patch under `tests/faults/` whose
first lines say that it is a deliberate test bug, with a `[[fault]]` entry in
`signoff/dataslice.toml`. The sign-off applies the patch (`patch -p1`) to a copy of the project,
reruns the bench of the named row at every corner of that row, and the row must turn from met to
failed by a printed figure that misses its limit; a crash, a bench that exits non-zero or a missing
figure does not count as a catch. No fault is a switch in the product.

| fault | slip | caught by | figures with the patch |
|---|---|---|---|
| `logic_unreset_word` | the deserialiser's word register without its reset (`ip/rtl/deserialiser.sv`) | `logic_reset` (logic bench's reset test) | on the stand-in models at commit 072a505: failures = 2, reset_unknowns = 32 (`docs/logic.md`) |
| `circuit_preamp_half_load` | rx_preamp's two loads written as 500 ohm, the 1 kohm of its sizing split over the two sides (`ip/spice/rx_preamp.sp`) | `model_eye_height` (model bench), at ss | model read eye height 90.3 mV at ss (limit at least 100; unpatched 171.3 mV); tt 112.6 mV, ff 128.6 mV still meet it |
| `circuit_zq_replica_no_spread` | zq_replica's 18 leg resistors written without `{rspread}`, which the driver's leg resistors carry (`ip/spice/zq_replica.sp`) | `zq_drive_pu` (zq bench), at ss and ff | pull-up 44.66 ohm at ss, 33.47 ohm at ff (limits 36 to 44; unpatched worst 39.469 ohm at ss); tt unchanged, 40.09 ohm |
| layout fault | not built yet: it comes from the layout flow, and stands in `signoff/pending` (`fault_layout`) | | |

## circuit_preamp_half_load

With loads of half the value, the preamp's static transfer (the model bench's DC sweep at tt,
`/work/runs/faults_model_tt`, the slope at pad = vref = 0.5 V) has a gain of 1.31 against 2.53 in
the preamp's header, and its output limits at about -0.14 / +0.17 V at that vref. The model
bench measures the preamp at the corner, so the model's eye shrinks with it, while the ZQ
calibration, the block runs and the logic's training all run to the end at every corner (the
model's error map leaves 25 to 26 Vref codes and 14 to 19 delay codes of margin about the trained
point). At ss, where the unpatched preamp's gain is lowest (2.08, its header), the row is missed:

| corner | eye height (model) | eye width (model) | trained Vref, delay | CPU s |
|---|---|---|---|---|
| tt | 112.6 mV | 0.835 UI | 25, 13 | 424.3 |
| ss | 90.3 mV (missed, limit at least 100) | 0.823 UI | 25, 40 | 416.0 |
| ff | 128.6 mV | 0.832 UI | 25, 18 | 484.5 |

Unpatched, the worst model eye height over the three corners is 171.3 mV at ss (the sign-off run
of commit ba1b84a; no file of ip/, bench/, meas/ or model/ changed since). The model_eye_width row
is not moved (0.82 UI and more at every corner). Runs:
`signoff sim signoff/dataslice.toml model --corner C -j 1 --out /work/runs/faults_model_C`, from a
copy of commit aac53d0 with the patch applied (`/work/runs/faults_copy_model`), C = tt, ss, ff. The
fault's rerun costs 1,325 CPU s (22 CPU minutes) over its three corners, each point's
`cpu_s_point`.

## circuit_zq_replica_no_spread

The replica is built so that each of its legs carries one sixth of the current of the driver's leg
at the same pin voltage, the resistors carrying `{rspread}` as the driver's do. Written as plain
values, the replica's resistors stay nominal while the driver's move by +20 % (ss) or -20 % (ff),
so the code that makes a replica 240 ohm no longer makes the driver 40 ohm. The ZQ state machine
still ends without a flag at every corner (its up and down passes agree: the replica stays
monotonic in its code):

| corner | pu code | pd code | drive_pu_ohm | drive_pd_ohm | term_ohm | replica / driver (pu) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 33 | 34 | 40.094 | 38.761 | 40.094 | 5.9997 | 63.0 |
| ss | 38 | 37 | 44.661 (missed) | 44.388 (missed) | 44.661 (missed) | 5.3266 | 46.9 |
| ff | 31 | 32 | 33.467 (missed) | 32.840 (missed) | 33.467 (missed) | 7.1379 | 49.8 |

Limits: 36 to 44 ohm for each. The fault names row zq_drive_pu (0.66 ohm over at ss, 2.53 ohm
under at ff); zq_drive_pd and zq_term miss as well. Unpatched (the codes and impedances in the
header of `ip/spice/zq_replica.sp`): codes 33 / 34 at tt, 43 / 42 at ss, 26 / 27 at ff, every
impedance 38.7 to 40.1 ohm; worst pull-up 39.469 ohm at ss in the sign-off run of commit ba1b84a.
Runs: `signoff sim signoff/dataslice.toml zq --corner C -j 1 --out /work/runs/faults_zq_C`, from a
copy of commit aac53d0 with the patch applied (`/work/runs/faults_copy_zq`), C = tt, ss, ff. The
fault's rerun costs 160 CPU s over its three corners.
