"""The `logic` bench: the logic's self-checking cocotb benches in Icarus, around the models.

    python -m bench.logic.run [--require-models] [--work DIR]

Simulations (each its own build and run under DIR, default $SIGNOFF_DIR/logic or build/logic):
  lane         dq_logic_top at 8-bit width around the ZQ and lane models: tests train, zq_codes
               (ZQ at 240 ohm within one code of the model's best), read_centre (the centre inside
               the model's passing region, the alignment equal to the model's offset),
               error_map (the self-test map, 8 x 8 points, every count equal to a reference
               checker's on the same stream), registers (trained codes readable, overrides in
               force), map_align_wrap (the map with ALIGN_OVR = 3977 on the read override
               and a grid step of 2^7: it must end, flagged as a time-out), wake (a warm start
               from the trained state), wake_moved (a warm start
               after the passing region moved), serialiser_prbs (PRBS7 through
               the serialiser), lane_loopback (write through the
               model, DRAM loop-back, read through the model and the deserialiser, zero errors),
               wake_zq_drift (a warm start with R_zq at zq_low's: a flagged ZQ failure, codes 0)
  zq_low       R_zq at half the pull-up's all-on resistance: ZQ must end in a flagged failure
  zq_high      R_zq at twice the pull-up's one-leg resistance: the same
  cmp_stuck_1  comparator stuck at 1: a flagged ZQ comparator time-out
  cmp_stuck_0  comparator stuck at 0: the same
  strobe_dead  no clk2 from the receive side: a flagged time-out of the read alignment step
  centre_retry clk2 stops after three bursts of read centring: a flagged centring time-out; with
               the strobe back, a new start trains from the beginning and ends trained
  zq_track     zq_cal alone (tb_zq): a full calibration, then the tracking calibration of a warm
               start from its codes: the same codes as a full calibration
  zq_track_drift  the same with R_zq 10 % low at the tracking calibration (codes move): the same
               codes as a full calibration at that resistor
  zq_track_low, zq_track_high  the tracking calibration with R_zq at zq_low's and zq_high's:
               a flagged failure (fail_why 1 or 2), codes 0
  block_*      known-answer tests of the data-path blocks (tb_blocks): PRBS7 generator and checker,
               serialiser and deserialiser at 8 and 16 bits, word alignment, read centring around
               made-up passing regions against a reference of its refinement
  reset_*      the reset test of every module (tb_reset): no output bit unknown after reset
Figures, each parsed from the simulations' own results (cocotb's results files and the JSON
results that the tests write):
  failures         failed tests, all simulations
  cases            tests run, all simulations
  zq_fail_flagged  out-of-range resistor cases that ended in a flagged failure: zq_low and zq_high
                   (full calibration), zq_track_low and zq_track_high (tracking), and the lane's
                   wake_zq_drift (a warm start of the whole logic)
  reset_unknowns   output bits unknown (x or z) after reset, all modules
The models: tests/cases/zq_model_tt.json and tests/cases/lane_model_tt.json when they exist; while one
is missing, its stand-in (bench/logic/standin.py, made up, judging nothing) and a detail line saying
so; --require-models makes a missing file an error. Exit 1 when a simulation cannot run.
"""
from __future__ import annotations

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from bench.logic import models, sim
from meas import ngspice

WIDTH = 8

TOP_CASES = ["train", "zq_codes", "read_centre", "error_map", "serialiser_prbs", "lane_loopback",
             "registers", "quasi_static", "map_align_wrap", "wake", "wake_moved",
             "wake_zq_drift", "codes_idle"]
ZQ_DRIFT = 0.9           # zq_track_drift: R_zq at the tracking calibration over the model's own


def zq_range_resistors(zq) -> tuple[float, float]:
    """(too low, too high): half the all-on pull-up resistance, twice the one-leg resistance."""
    r = np.asarray(zq.r_pu, dtype=float)
    return 0.5 * float(r[-1]), 2.0 * float(r[1])


def top_case(name: str, zq_spec: dict, lane_spec: dict, work: Path, expect: dict, **extra) -> dict:
    case = {"zq": zq_spec, "lane": lane_spec, "expect": expect, "out": str(work / "result.json")}
    case.update(extra)
    return case


def read_json(path: Path) -> dict:
    if not path.is_file():
        raise sim.SimError(f"simulation wrote no result {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise sim.SimError(f"result {path} is garbled: {e}") from e


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--require-models", action="store_true",
                    help="a missing model parameter file is an error (no stand-in)")
    ap.add_argument("--work", type=Path, default=None,
                    help="work folder (default: $SIGNOFF_DIR/logic, else build/logic)")
    ap.add_argument("--only", default=None,
                    help="comma-separated simulation names to run (while working: a partial run "
                         "prints its figures but exits 2, never a pass)")
    args = ap.parse_args(argv)
    work = (args.work or Path(os.environ.get("SIGNOFF_DIR", "build")) / "logic").resolve()
    t0 = time.time()
    try:
        zq_spec = models.zq_spec(require=args.require_models)
        lane_spec = models.lane_spec(require=args.require_models)
    except models.ModelError as e:
        print(f"logic: FAILED: {e}", file=sys.stderr)
        return 1
    for what, spec in (("ZQ", zq_spec), ("lane", lane_spec)):
        if spec["kind"] == "standin":
            print(f"detail: {what} model: STAND-IN from {spec['source']} (made-up figures; its "
                  f"parameter file is missing, so this run judges nothing for sign-off)")
        else:
            print(f"detail: {what} model: parameters from {spec['source']}")
    zq = models.load_zq(zq_spec)
    r_low, r_high = zq_range_resistors(zq)

    runs = []   # (name, top, sources, test module, case, parameters, testcase)
    top_srcs = sim.RTL_FILES
    def add_top(name, expect, testcase, **extra):
        w = work / name
        runs.append((name, "dq_logic_top", top_srcs, "tb_top", w,
                     top_case(name, zq_spec, lane_spec, w, expect, **extra), {"Width": WIDTH},
                     testcase))
    add_top("lane", {"trained": True}, TOP_CASES, r_zq_drift=r_low)
    add_top("zq_low", {"trained": False, "fail_step_code": 1, "zq_fail_why": [1, 2]}, "train",
            r_zq=r_low)
    add_top("zq_high", {"trained": False, "fail_step_code": 1, "zq_fail_why": [1, 2]}, "train",
            r_zq=r_high)
    add_top("cmp_stuck_1", {"trained": False, "fail_step_code": 1, "zq_fail_why": [3]}, "train",
            stuck=1)
    add_top("cmp_stuck_0", {"trained": False, "fail_step_code": 1, "zq_fail_why": [3]}, "train",
            stuck=0)
    add_top("strobe_dead", {"trained": False, "fail_step_code": 2, "timeout": 1}, "train",
            strobe_dead=True)
    add_top("centre_retry", {"trained": True}, "centre_retry", strobe_die_centre_after=3)
    for name, r_zq, expect in (("zq_track", None, "good"),
                               ("zq_track_drift", ZQ_DRIFT * float(zq.r_zq), "good"),
                               ("zq_track_low", r_low, "range"), ("zq_track_high", r_high, "range")):
        w = work / name
        runs.append((name, "zq_cal", ["zq_cal.sv"], "tb_zq", w,
                     {"zq": zq_spec, "r_zq": r_zq, "r_zq_before": None, "stuck": None,
                      "track": True, "expect": expect, "out": str(w / "result.json")}, None, None))
    for mod, width in (("prbs7_gen", 8), ("prbs7_chk", 8), ("prbs7_chk", 16), ("serialiser", 8),
                       ("serialiser", 16), ("deserialiser", 8), ("deserialiser", 16),
                       ("word_align", 8), ("word_align", 16), ("read_centre", None)):
        name = f"block_{mod}" + (f"_{width}" if width else "")
        w = work / name
        runs.append((name, mod, [f"{mod}.sv"], "tb_blocks", w, {"out": str(w / "result.json")},
                     {"Width": width} if width else {}, f"block_{mod}"))
    runs.append(("centre_whole_eye", "read_centre", ["read_centre.sv"], "tb_centre", work / "centre_whole_eye", {"out": str(work / "centre_whole_eye" / "result.json")}, {}, ["centre_cuts", "centre_local", "centre_restart", "cpui_known_answer"]))
    for f in sim.RTL_FILES:
        mod = f[:-3]
        w = work / f"reset_{mod}"
        srcs = sim.RTL_FILES if mod == "dq_logic_top" else [f]
        runs.append((f"reset_{mod}", mod, srcs, "tb_reset", w,
                     {"rtl": f, "out": str(w / "result.json")}, None, None))

    if args.only:
        keep = set(args.only.split(","))
        unknown = keep - {r[0] for r in runs}
        if unknown:
            print(f"logic: FAILED: --only names no simulation {sorted(unknown)}", file=sys.stderr)
            return 1
        runs = [r for r in runs if r[0] in keep]
    failures = cases = flagged = unknowns = 0
    try:
        for name, top, srcs, tmod, w, case, params, testcase in runs:
            r = sim.run(top, srcs, tmod, w, case, parameters=params, testcase=testcase)
            cases += r.tests
            failures += r.failed
            bad = [n for n, ok in r.cases if not ok]
            if tmod in ("tb_blocks", "tb_centre"):
                line = "known-answer test of the block"
            elif tmod == "tb_zq":
                res = read_json(w / "result.json")
                bef = res["before"]
                line = (f"full calibration pu {bef['pu']} pd {bef['pd']} in {bef['cycles']} "
                        f"cycles; tracking at R_zq {res['r_zq']:.1f} ohm: fail {res['fail']} why "
                        f"{res['why']}, pu {res['pu']} pd {res['pd']} in {res['cycles']} cycles")
                if "full" in res:
                    line += f"; full calibration there pu {res['full']['pu']} pd {res['full']['pd']}"
                if (case["expect"] == "range" and dict(r.cases).get("zq_case")
                        and res["fail"] == 1 and res["why"] in (1, 2)):
                    flagged += 1
            elif tmod == "tb_reset":
                res = read_json(w / "result.json")
                unknowns += int(res["unknown_bits"])
                line = f"{res['output_bits']} output bits, {res['unknown_bits']} unknown"
            else:
                res = read_json(w / "result.json")
                line = (f"trained {res['trained']}, fail step '{res['fail_step']}', ZQ pu "
                        f"{res['pu']} pd {res['pd']} (fail {res['zq_fail']} why "
                        f"{res['zq_fail_why']}), vref {res['vref']} delay {res['delay']}, "
                        f"align {res['align_bits']} bits, {res.get('train_bursts', 0)} bursts, "
                        f"{res['train_ns'] / 1000:.2f} us simulated")
                if name == "centre_retry":
                    line += (f"; first attempt: fail step {res.get('first_fail_step_code')} "
                             f"time-out {res.get('first_timeout')} after "
                             f"{res.get('first_bursts')} bursts, retry's start as the first's "
                             f"{res.get('retry_same_start')}, model errors at its centre "
                             f"{res.get('model_errors_at_centre')}")
                if name in ("zq_low", "zq_high"):
                    line += f", R_zq {case['r_zq']:.1f} ohm"
                    if (dict(r.cases).get("train") and res["zq_fail"] == 1
                            and res["zq_fail_why"] in (1, 2) and res["trained"] == 0):
                        flagged += 1
                if name == "lane":
                    if (dict(r.cases).get("wake_zq_drift") and res.get("drift_fail") == 1
                            and res.get("drift_zq_fail_why") in (1, 2)):
                        flagged += 1
                    line += (f"; best pu {res.get('best_pu')} pd {res.get('best_pd')}, model "
                             f"errors at centre {res.get('model_errors_at_centre')}, model "
                             f"passing runs vref {res.get('model_vref_run')} delay "
                             f"{res.get('model_delay_run')}, deserialiser latency "
                             f"{res.get('deser_latency_cycles')} clk2 cycles, loop-back words "
                             f"{res.get('read_words')} bad {res.get('bad_words')}, self-test map "
                             f"{res.get('map_points')} points ({res.get('map_zero_points')} "
                             f"error-free, {res.get('map_mismatched')} off the reference), wake "
                             f"{res.get('wake_ns', 0) / 1000:.2f} us simulated in "
                             f"{res.get('wake_bursts')} bursts ({res.get('wake_cycles')} "
                             f"cycles), moved region's wake {res.get('moved_ns', 0) / 1000:.2f} us "
                             f"in {res.get('moved_bursts')} bursts, wake after R_zq drifted to "
                             f"{res.get('drift_r_zq', 0):.1f} ohm: fail step "
                             f"{res.get('drift_fail_step_code')} why {res.get('drift_zq_fail_why')}"
                             f" pu {res.get('drift_pu')} pd {res.get('drift_pd')}, write errors "
                             f"{res.get('write_errors')}, serialised bits {res.get('tx_bits')} "
                             f"errors {res.get('tx_bit_errors')}")
            status = "pass" if not bad else "FAIL " + ",".join(bad)
            print(f"detail: {name}: {r.tests} tests, {status}; {line}")
    except (sim.SimError, KeyError) as e:
        print(f"logic: FAILED: a simulation could not run or its result is incomplete: {e}",
              file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"zq_fail_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"detail: {len(runs)} simulations in {time.time() - t0:.0f} s wall")
    print(f"detail: cpu_s_point {ngspice.cpu_seconds():.1f} (this command and every simulation it ran)")
    if args.only:
        print("logic: PARTIAL: --only ran some simulations; these figures judge nothing",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
