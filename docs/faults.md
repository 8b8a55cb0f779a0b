# Planted faults

Each planted fault is a slip that a designer could make, kept as a patch under `tests/faults/` whose
first lines say that it is a deliberate test bug, with a `[[fault]]` entry in
`signoff/dataslice.toml`. The sign-off applies the patch (`patch -p1`) to a copy of the project,
reruns the bench of the named row at every corner of that row, and the row must turn from met to
failed by a printed figure that misses its limit; a crash, a bench that exits non-zero or a missing
figure does not count as a catch. No fault is a switch in the product.

## In the last whole run

The table between the markers is written by `python -m report.faults` (`make datasheet`) from a
whole run's report.json: each fault's result and signoff's own words.

<!-- faults:begin -->
Not generated yet: the generator came after the last whole run, the clean-clone sign-off run of
commit fb89b88 (`bash .ci/run`, empty HOME, 8 cores), whose pages say that 4 of 4 planted faults
were caught (README, Results); `make datasheet` writes this table from the next whole run.
<!-- faults:end -->

## The slips, and their figures in runs of their own

The last column is a record of runs of each fault on a patched copy of an older tree, each named by
its command and commit; none was rerun on the tree as it is now, and none of these figures comes
from a whole sign-off run.

| fault | slip | caught by | figures with the patch, in its own runs |
|---|---|---|---|
| `logic_unreset_word` | the deserialiser's word register without its reset (`ip/rtl/deserialiser.sv`) | `logic_reset` (logic bench's reset test) | `signoff sim signoff/dataslice.toml logic --corner tt -j 1` on a patched copy of commit 1d8be18: failures = 2, reset_unknowns = 32, rows logic_failures and logic_reset missed (`docs/logic.md`, the restart change's runs); before, on the stand-in models at commit 072a505, the same two counts |
| `circuit_preamp_half_load` | rx_preamp's two loads written as 500 ohm, the 1 kohm of its sizing split over the two sides (`ip/spice/rx_preamp.sp`) | `model_eye_height` (model bench), at ss | `signoff sim signoff/dataslice.toml model --corner C -j 1`, C = tt, ss, ff, on a patched copy of commit aac53d0, before the worst case was in the model bench and before the junction geometry: model read eye height 90.3 mV at ss (limit at least 100; unpatched 171.3 mV), tt 112.6 mV, ff 128.6 mV (below) |
| `circuit_zq_replica_no_spread` | zq_replica's 18 leg resistors written without `{rspread}`, which the driver's leg resistors carry (`ip/spice/zq_replica.sp`) | `zq_drive_pu` (zq bench), at ss and ff | `signoff sim signoff/dataslice.toml zq --corner C -j 1` on a patched copy of commit aac53d0: pull-up 44.66 ohm at ss, 33.47 ohm at ff (limits 36 to 44; unpatched worst 39.469 ohm at ss in the sign-off run of commit ba1b84a); tt unchanged, 40.09 ohm (below) |
| `flow_derate_slip` | the layout's on-chip-variation derate written as 0.995 and 1.005 where 0.95 and 1.05 were meant (`flow/dq_logic.sdc`) | `flow_derate` (flow bench) | `signoff sim signoff/dataslice.toml flow --corner tt -j 1` on a patched copy of commit c75a035, and before on one of commit e70df0a: the flow's final timing applies derate_pct = 0.5 (limit at least 5) (`docs/flow.md`) |

## circuit_preamp_half_load

**Caught in the last two whole runs**: the clean-clone sign-off runs of commit fb89b88 (`bash
.ci/run`, empty HOME, 8 cores; SIGNOFF OPEN, 4 of 4 planted faults caught; README, Results) and of
commit 32ed6cb (the same command; SIGNOFF PASS, 4 of 4 planted faults passed). In the run of commit
32ed6cb the patched copy's model bench missed row model_eye_height at ss, the row this fault names;
neither run's committed pages record the patched figure itself. Before them, in the clean-clone
sign-off run of commit ea71869, the fault was
not caught: the patched copy trained the ss corner to delay code 40 (41 unpatched); there the
model bench's worst case (`meas/noise.py`) swept the strobe delay line's held stages at DC to find
their trip points, found none in its swept range (all five of its measures failed), and the bench
stopped with exit 1 before it printed model_eye_height, so the row did not turn from met to failed
by a figure: a crash is no catch. The sweep was mended after that run (`docs/failures.md`, the
model bench's worst case at every delay code). The figures below are from before the worst case
was added to the model bench.

With loads of half the value, the preamp's static transfer (the model bench's DC sweep at tt, the
slope at pad = vref = 0.5 V) has a gain of 1.31 against 2.53 in
the preamp's header, and its output limits at about -0.14 / +0.17 V at that vref. The model
bench measures the preamp at the corner, so the model's eye shrinks with it, while the ZQ
calibration, the block runs and the logic's training all run to the end at every corner (the
model's error map leaves 25 to 26 Vref codes and 14 to 19 delay codes of margin about the trained
point). At ss, where the unpatched preamp's gain is lowest (2.08, its header), the row is missed.
A record of the runs `signoff sim signoff/dataslice.toml model --corner C -j 1`, C = tt, ss, ff,
on a patched copy of commit aac53d0, not rerun:

| corner | eye height (model) | eye width (model) | trained Vref, delay | CPU s |
|---|---|---|---|---|
| tt | 112.6 mV | 0.835 UI | 25, 13 | 424.3 |
| ss | 90.3 mV (missed, limit at least 100) | 0.823 UI | 25, 40 | 416.0 |
| ff | 128.6 mV | 0.832 UI | 25, 18 | 484.5 |

Unpatched, the worst model eye height over the three corners is 171.3 mV at ss (the sign-off run
of commit ba1b84a; no file of ip/, bench/, meas/ or model/ changed between it and commit aac53d0). The model_eye_width row
is not moved (0.82 UI and more at every corner). Runs:
`signoff sim signoff/dataslice.toml model --corner C -j 1`, C = tt, ss, ff, each from a copy of
the tree of commit aac53d0 with the patch applied (`patch -p1`). The
fault's rerun cost 1,325 CPU s (22 CPU minutes) over its three corners in those runs, each point's
`cpu_s_point`; in the clean-clone sign-off run of commit fb89b88 it cost 24.3 CPU minutes (README,
Performance).

## circuit_zq_replica_no_spread

The replica is built so that each of its legs carries one sixth of the current of the driver's leg
at the same pin voltage, the resistors carrying `{rspread}` as the driver's do. Written as plain
values, the replica's resistors stay nominal while the driver's move by +20 % (ss) or -20 % (ff),
so the code that makes a replica 240 ohm no longer makes the driver 40 ohm. The ZQ state machine
still ends without a flag at every corner (its up and down passes agree: the replica stays
monotonic in its code). A record of the runs `signoff sim signoff/dataslice.toml zq --corner C -j
1`, C = tt, ss, ff, on a patched copy of commit aac53d0, not rerun:

| corner | pu code | pd code | drive_pu_ohm | drive_pd_ohm | term_ohm | replica / driver (pu) | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 33 | 34 | 40.094 | 38.761 | 40.094 | 5.9997 | 63.0 |
| ss | 38 | 37 | 44.661 (missed) | 44.388 (missed) | 44.661 (missed) | 5.3266 | 46.9 |
| ff | 31 | 32 | 33.467 (missed) | 32.840 (missed) | 33.467 (missed) | 7.1379 | 49.8 |

Limits: 36 to 44 ohm for each. The fault names row zq_drive_pu (0.66 ohm over at ss, 2.53 ohm
under at ff); zq_drive_pd and zq_term miss as well. Unpatched (the codes and impedances in the
header of `ip/spice/zq_replica.sp`): codes 33 / 34 at tt, 43 / 42 at ss, 26 / 27 at ff, every
impedance 38.7 to 40.1 ohm; worst pull-up 39.469 ohm at ss in the sign-off run of commit ba1b84a.
Runs: `signoff sim signoff/dataslice.toml zq --corner C -j 1`, C = tt, ss, ff, each from a copy of
the tree of commit aac53d0 with the patch applied (`patch -p1`). The
fault's rerun cost 160 CPU s over its three corners in those runs; 2.9 CPU minutes in the
clean-clone sign-off run of commit fb89b88 (README, Performance).

## flow_derate_slip

The layout's SDC (`flow/dq_logic.sdc`) sets the on-chip-variation derate that the flow keeps
through repair and the final timing; the patch writes half a percent where five were meant, so
every setup and hold slack that the flow reports is easier than the specification's. The flow
bench reads the derate that the final timing applied from the flow's own report and prints it as
derate_pct; row flow_derate (at least 5 %) then fails. Run: `signoff sim signoff/dataslice.toml
flow --corner tt -j 1` on a copy of the tree of commit c75a035 with the patch applied: derate_pct
= 0.5 and row flow_derate missed, its other figures ss setup 0.0546 and hold 0.0330 ns, ff setup
0.2095 and hold 0.0230 ns, 0 violations (`docs/flow.md`); on a copy of the tree of commit e70df0a
before, derate_pct = 0.5 as well. The flow's rows have one point (no analog corner bears on them),
so the fault's rerun is one more whole flow run: 26.4 CPU minutes in the run of commit c75a035's
copy (41 in that of commit e70df0a), 25.5 in the clean-clone sign-off run of commit fb89b88
(README, Performance).

## Cost of the faults

Each fault reruns its row's bench on a patched copy, at every corner of the row. signoff writes
each rerun under the run's folder as `faults/NAME/run/spec/BENCH/POINT/` (the rerun is a
`signoff run --out faults/NAME/run` of that row alone), and `python -m report.perf` reads those
points beside the spec group's, so the README's performance table has a line for each fault's
rerun and the totals of the spec group, the faults and the whole run.
