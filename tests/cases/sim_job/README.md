# Recorded outputs of `signoff sim` for the main job's tests (tests/test_main_job.py)

Each file is what `signoff sim` printed (standard output and error), with the run folder's path
written as the project's default where the run had another (`build/...`).

| file | what it is | exit status of that run |
|---|---|---|
| `lane_pending_not_measured.log` | `make lane JOBS=2` in a fresh clone of commit 8e81dbb with an empty HOME (`build/lane-tt.log`): both lane points printed their figures, every row of part one met, and the five lane rows of the open list (read_margin, model_centre, each with `_wire2x`, lane_overstress) not measured | 1 |
| `lane_all_met.log` | made here from `lane_pending_not_measured.log` with its five "not measured" lines taken out: the output of a lane bench with every row met (no recorded run of today's rows has one) | 0, as signoff gives when every row is met |
| `lane_point_failed.log` | `signoff sim signoff/dataslice.toml lane --corner tt -j 2 -D lane_max_step_ps=bogus` on commit cb624d9: both lane points' command failed before a simulation, so no point printed figures | 1 |
| `term_pending_not_measured.log` | `signoff sim signoff/dataslice.toml term --corner tt -j 2` on commit cb624d9: both term points printed their figures, rows term_crowbar and term_crowbar_wire2x not measured | 1 |
