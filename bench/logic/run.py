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
               wake_zq_drift (a warm start with R_zq at zq_low's: a flagged ZQ failure, codes 0),
               quasi_static and driver_codes_hold (registers written during a burst act after
               it: the read codes, the alignment and the transmit source; the driver's and the
               termination's codes), the restart cases (map_restart, map_in_training,
               train_restart), mission_settle (a mission read one cycle after the read codes
               moved: rx_en_o 21 cycles after the change) and codes_idle (tb_top's header)
  slew         dq_logic_top at 8-bit width, untrained: test slew_code (the driver's slew code,
               ZQ_OVR bits 13:12 and slew_o: its reset value 3 with and without a clock edge,
               write and read-back of each code, the code held through a write and a read burst)
  tx_phase     dq_logic_top at 8-bit width, untrained: test tx_start_phase (write bursts with
               clk_tx_i's rising edges -240 to +240 ps from clk_i's: the first nibble on d_o at
               the same clk_tx_i edge after tx_en_o's rise at every phase and in every burst; at
               -260 and +260 ps one edge later and earlier, the window's ends)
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
               made-up passing regions against a reference of its refinement, the self-test map
               alone with its restarts (a start while a point is under way, an abort)
  verilator_lint  Verilator's lint pass (--lint-only -Wall) of the whole logic at widths 8 and 16
               (bench/logic/lint.py): cases lint_w8 and lint_w16 fail on any warning that the
               waivers of ip/rtl/lint_waivers.vlt (one a line, each with its reason) leave, and
               lint_waivers on a waiver that matches no warning (stale) or a line that is not a
               waiver with its reason
  structure    the top as Yosys reads it (bench/logic/structure.py, width 16): outputs_async_flops
               (every output bit but reg_rdata_o from a flop with an asynchronous clear or set,
               those of clk_i cleared by its reset synchroniser), clk_async_flops (no other
               asynchronous-clear flop on clk_i than the synchroniser's and those) and
               sync_first_stages (each synchroniser's first stage, and the transmit start's
               first two, read by the next stage alone)
  verilator_seed1 .. 4  the lane case's training (tb_top's train) in Verilator, built once
               with --x-initial unique and the lint waivers (any other warning fails the build)
               and run with every variable initialised from seed 1, 2, 3 and 4: trained, and the
               trained codes (pu, pd, tpu, vref, delay, alignment) equal to Icarus's lane case's
               (a difference is a failed case); on seeds 1 and 2 train_restart follows it in the
               same run (its own checks: trained at train's codes through train's bursts)
  verilator_centre_retry_seed3, 4  centre_retry in the same build on seeds 3 and 4: the retry's
               codes equal to Icarus's centre_retry's. On seeds 3 and 4 the lane case's training
               is followed by error_map, wake and wake_zq_drift (the self-test map's points, the
               warm start's codes, bursts and cycles, the drifted wake's flagged failure: each
               equal to Icarus's lane case's)
  verilator_<case>_seedN  the failure cases zq_low, zq_high, cmp_stuck_1, cmp_stuck_0 and
               strobe_dead in the same build, each on one seed (VERILATOR_FAIL_SEEDS), and
               zq_cal's tracking cases zq_track, zq_track_drift, zq_track_low, zq_track_high
               (tb_zq's zq_case) in one build of zq_cal alone (VERILATOR_ZQ_SEEDS): each result
               (the flags, codes, bursts and cycles; the calibrations' walks) equal to its Icarus
               case's. A missing Verilator, a build that fails or a run that ends without its
               results makes the command exit 1.
  reset_*      the reset test of every module (tb_reset): no output bit unknown after reset
  reset_no_clock  reset with every clock held (tb_reset_noclk, dq_logic_top): at power-up, in a
               write and a read burst on the overrides, in the ZQ step and after a failed
               training, every output but reg_rdata_o at its reset value 1 and 5 ns after rst_ni
               falls
Every simulation's cocotb tests are named: a test asked for that did not run (renamed, missing)
and one that ran unasked each count as a failed case.
Figures, each parsed from the simulations' own results (cocotb's results files and the JSON
results that the tests write):
  failures         failed tests, all simulations
  cases            tests run, all simulations
  zq_fail_flagged  out-of-range resistor cases that ended in a flagged failure: zq_low and zq_high
                   (full calibration), zq_track_low and zq_track_high (tracking), and the lane's
                   wake_zq_drift (a warm start of the whole logic)
  reset_unknowns   output bits unknown (x or z) after reset, all modules, and during reset with
                   every clock held (reset_no_clock)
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

from bench.logic import lint, models, sim, structure
from meas import ngspice

WIDTH = 8

TOP_CASES = ["train", "zq_codes", "read_centre", "error_map", "serialiser_prbs", "lane_loopback",
             "registers", "quasi_static", "driver_codes_hold", "map_align_wrap",
             "map_point_timeout", "wake", "wake_moved", "map_restart", "map_in_training",
             "train_restart", "wake_zq_drift", "mission_settle", "codes_idle"]
ZQ_CASES = ["zq_case", "zq_comparator_memory", "zq_cmp_registered", "zq_restart"]   # tb_zq's
NOCLK_CASES = ["power_up", "mission", "zq_step", "zq_failed"]                       # tb_reset_noclk's
ZQ_DRIFT = 0.9           # zq_track_drift: R_zq at the tracking calibration over the model's own
VERILATOR_SEEDS = (1, 2, 3, 4)   # the lane case's training in Verilator (one build), these seeds
VERILATOR_RESTART_SEEDS = (1, 2) # ... and train_restart after it in the same run, these seeds
VERILATOR_RETRY_SEEDS = (3, 4)   # centre_retry in Verilator, these seeds
VERILATOR_MISSION_SEEDS = (3, 4) # ... the map, the wake and the wake with R_zq drifted after the
                                 # lane case's training, these seeds
# The failure cases in the same build, each on one seed (the Icarus case of that name its
# reference), and zq_cal's tracking cases (tb_zq) in a build of zq_cal alone.
VERILATOR_FAIL_SEEDS = {"zq_low": 1, "zq_high": 2, "cmp_stuck_1": 3, "cmp_stuck_0": 4,
                        "strobe_dead": 1}
VERILATOR_ZQ_SEEDS = {"zq_track": 1, "zq_track_drift": 2, "zq_track_low": 3, "zq_track_high": 4}
TRAINED_KEYS = ("pu", "pd", "tpu", "vref", "delay", "align_bits")
FAIL_KEYS = ("trained", "fail_step_code", "timeout", "zq_fail", "zq_fail_why", "pu", "pd", "tpu",
             "train_bursts", "train_cycles")
MISSION_KEYS = ("map", "map_timeout", "wake_trained", "wake_pu", "wake_pd", "wake_vref",
                "wake_delay", "wake_align", "wake_bursts", "wake_cycles", "drift_trained",
                "drift_fail_step_code", "drift_zq_fail", "drift_zq_fail_why", "drift_pu",
                "drift_pd", "drift_cycles")
ZQ_KEYS = ("before", "fail", "why", "pu", "pd", "cycles", "full")


STRUCTURE_CASES = ["outputs_async_flops", "clk_async_flops", "sync_first_stages"]
STRUCTURE_WIDTH = 16     # the flow's


def run_structure_case(asked) -> tuple[sim.SimResult, str]:
    """The top's structure as Yosys reads it (bench/logic/structure.py), as three cases:
    outputs_async_flops (every output bit but the register bus's read data from a flop with an
    asynchronous clear, those of clk_i cleared by its reset synchroniser), clk_async_flops
    (no other asynchronous-clear flop on clk_i than the synchroniser's and those) and
    sync_first_stages (each synchroniser's first stage and the transmit start's first two read
    by the next stage alone)."""
    st = structure.check(structure.netlist(STRUCTURE_WIDTH))
    cases = [("outputs_async_flops", not st.unregistered and not st.off_sync),
             ("clk_async_flops", st.sync_bits == structure.SYNC_STAGES
              and st.clk_async_bits == st.clk_output_bits + st.sync_bits),
             ("sync_first_stages", st.chains_ok)]
    line = (f"Yosys at width {STRUCTURE_WIDTH}: {len(st.outputs)} outputs, "
            f"{sum(st.outputs.values())} bits; not from an asynchronous-clear flop: "
            + (", ".join(f"{k} ({'/'.join(v)})" for k, v in st.unregistered.items()) or "none")
            + f" (not judged: {', '.join(structure.NOT_REGISTERED)}); on clk_i cleared off the "
            f"synchroniser: {', '.join(st.off_sync) or 'none'}; asynchronous-clear flop bits on "
            f"clk_i {st.clk_async_bits}: the synchroniser's {st.sync_bits}, driving outputs "
            f"{st.clk_output_bits}; early stages of {len(structure.SYNC_CHAINS)} chains "
            f"(synchronisers, the transmit start) read off their chain: "
            f"{'; '.join(st.chain_faults) or 'none'} of {st.chain_stages}")
    return sim.SimResult(len(cases), sum(1 for _, ok in cases if not ok), None, None, cases), line


def cases_missing(asked, ran) -> tuple[list, list]:
    """(the tests asked for that did not run, the tests that ran but were not asked for), from
    the asked names and a results file's (name, passed) pairs: each is a failed case."""
    names = [n for n, _ in ran]
    return [n for n in asked if n not in names], [n for n in names if n not in asked]


def run_lint_case(asked) -> tuple[sim.SimResult, str]:
    """The lint pass as cases: one a width (no warning left with the waivers, and the waivers'
    matching and Verilator's the same) and lint_waivers (the file well-formed, no waiver
    stale). A file line that is not a waiver with its reason fails lint_waivers and leaves the
    widths unrun (they count as missing)."""
    try:
        waivers, results, stale = lint.lint_all()
    except ValueError as e:
        return sim.SimResult(1, 1, None, None, [("lint_waivers", False)]), f"waiver file: {e}"
    cases, parts = [], []
    for r in results:
        ok = not r.left and not r.disagree
        cases.append((f"lint_w{r.width}", ok))
        parts.append(f"width {r.width}: {len(r.raw)} warnings without the waivers, {len(r.left)} "
                     f"left with them" + ("" if not r.left else ": " + "; ".join(
                         x.short() for x in r.left[:6]))
                     + ("" if not r.disagree else f", {len(r.disagree)} matched apart"))
    cases.append(("lint_waivers", not stale))
    parts.append(f"{len(waivers)} waivers ({lint.WAIVERS.name}), stale "
                 + (", ".join(f"line {v.line} {v.rule} {v.match}" for v in stale) or "none"))
    return (sim.SimResult(len(cases), sum(1 for _, ok in cases if not ok), None, None, cases),
            "Verilator --lint-only -Wall: " + "; ".join(parts))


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

    # Each simulation: (name, top, sources, test module, work folder, case, parameters, the
    # cocotb tests it runs: every one must run and report, under its own name).
    runs = []
    top_srcs = sim.RTL_FILES
    def add_top(name, expect, testcase, **extra):
        w = work / name
        runs.append((name, "dq_logic_top", top_srcs, "tb_top", w,
                     top_case(name, zq_spec, lane_spec, w, expect, **extra), {"Width": WIDTH},
                     list(testcase)))
    add_top("lane", {"trained": True}, TOP_CASES, r_zq_drift=r_low)
    add_top("slew", {}, ["slew_code"])
    add_top("tx_phase", {}, ["tx_start_phase"])
    add_top("zq_low", {"trained": False, "fail_step_code": 1, "zq_fail_why": [1, 2]}, ["train"],
            r_zq=r_low)
    add_top("zq_high", {"trained": False, "fail_step_code": 1, "zq_fail_why": [1, 2]}, ["train"],
            r_zq=r_high)
    add_top("cmp_stuck_1", {"trained": False, "fail_step_code": 1, "zq_fail_why": [3]}, ["train"],
            stuck=1)
    add_top("cmp_stuck_0", {"trained": False, "fail_step_code": 1, "zq_fail_why": [3]}, ["train"],
            stuck=0)
    add_top("strobe_dead", {"trained": False, "fail_step_code": 2, "timeout": 1}, ["train"],
            strobe_dead=True)
    add_top("centre_retry", {"trained": True}, ["centre_retry"], strobe_die_centre_after=3)
    for name, r_zq, expect in (("zq_track", None, "good"),
                               ("zq_track_drift", ZQ_DRIFT * float(zq.r_zq), "good"),
                               ("zq_track_low", r_low, "range"), ("zq_track_high", r_high, "range")):
        w = work / name
        runs.append((name, "zq_cal", ["zq_cal.sv"], "tb_zq", w,
                     {"zq": zq_spec, "r_zq": r_zq, "r_zq_before": None, "stuck": None,
                      "track": True, "expect": expect, "out": str(w / "result.json")}, None,
                     list(ZQ_CASES)))
    for mod, width in (("prbs7_gen", 8), ("prbs7_chk", 8), ("prbs7_chk", 16), ("serialiser", 8),
                       ("serialiser", 16), ("deserialiser", 8), ("deserialiser", 16),
                       ("word_align", 8), ("word_align", 16), ("read_centre", None),
                       ("error_map", None)):
        name = f"block_{mod}" + (f"_{width}" if width else "")
        w = work / name
        runs.append((name, mod, [f"{mod}.sv"], "tb_blocks", w, {"out": str(w / "result.json")},
                     {"Width": width} if width else {}, [f"block_{mod}"]))
    runs.append(("centre_whole_eye", "read_centre", ["read_centre.sv"], "tb_centre",
                 work / "centre_whole_eye",
                 {"out": str(work / "centre_whole_eye" / "result.json")}, {},
                 ["centre_cuts", "centre_local", "centre_restart", "cpui_known_answer"]))
    # The lint pass (bench/logic/lint.py): Verilator's -Wall at each width, the waivers' file.
    runs.append(("verilator_lint", None, None, "lint", work / "verilator_lint", {}, None,
                 [f"lint_w{w}" for w in lint.WIDTHS] + ["lint_waivers"]))
    # The top's structure (bench/logic/structure.py): its outputs from flops with an asynchronous
    # clear, the controller domain's asynchronous flops those and its synchroniser's.
    runs.append(("structure", None, None, "structure", work / "structure", {}, None,
                 list(STRUCTURE_CASES)))
    # Verilator with every variable initialised from a seed (one build of the top, one of
    # zq_cal): the lane case's training on every seed of VERILATOR_SEEDS, train_restart after it
    # on VERILATOR_RESTART_SEEDS, the map, the wake and the drifted wake after it on
    # VERILATOR_MISSION_SEEDS, centre_retry on VERILATOR_RETRY_SEEDS, the failure cases and the
    # ZQ tracking cases each on its seed; each result must equal its Icarus case's (vl_seeds:
    # name -> (seed, the Icarus case, the keys compared, the build)).
    vl_seeds = {}
    by_name = {r[0]: r for r in runs}
    for seed in VERILATOR_SEEDS:
        name = f"verilator_seed{seed}"
        w = work / name
        mission = seed in VERILATOR_MISSION_SEEDS
        vl_seeds[name] = (seed, "lane", TRAINED_KEYS + (MISSION_KEYS if mission else ()), "top")
        runs.append((name, "dq_logic_top", top_srcs, "tb_top", w,
                     top_case(name, zq_spec, lane_spec, w, {"trained": True},
                              r_zq_drift=r_low), {"Width": WIDTH},
                     ["train"] + (["train_restart"] if seed in VERILATOR_RESTART_SEEDS else [])
                     + (["error_map", "wake", "wake_zq_drift"] if mission else [])))
    for seed in VERILATOR_RETRY_SEEDS:
        name = f"verilator_centre_retry_seed{seed}"
        w = work / name
        vl_seeds[name] = (seed, "centre_retry", TRAINED_KEYS, "top")
        runs.append((name, "dq_logic_top", top_srcs, "tb_top", w,
                     top_case(name, zq_spec, lane_spec, w, {"trained": True},
                              strobe_die_centre_after=3), {"Width": WIDTH}, ["centre_retry"]))
    for ref, seed in VERILATOR_FAIL_SEEDS.items():
        name = f"verilator_{ref}_seed{seed}"
        w = work / name
        _, top, srcs, tmod, _, case, params, testcase = by_name[ref]
        case = dict(case, out=str(w / "result.json"))
        vl_seeds[name] = (seed, ref, FAIL_KEYS, "top")
        runs.append((name, top, srcs, tmod, w, case, params, list(testcase)))
    for ref, seed in VERILATOR_ZQ_SEEDS.items():
        name = f"verilator_{ref}_seed{seed}"
        w = work / name
        _, top, srcs, tmod, _, case, params, _ = by_name[ref]
        case = dict(case, out=str(w / "result.json"))
        vl_seeds[name] = (seed, ref, ZQ_KEYS, "zq_cal")
        runs.append((name, top, srcs, tmod, w, case, params, ["zq_case"]))
    for f in sim.RTL_FILES:
        mod = f[:-3]
        w = work / f"reset_{mod}"
        srcs = sim.RTL_FILES if mod == "dq_logic_top" else [f]
        runs.append((f"reset_{mod}", mod, srcs, "tb_reset", w,
                     {"rtl": f, "out": str(w / "result.json")}, None, ["reset_outputs"]))
    w = work / "reset_no_clock"
    runs.append(("reset_no_clock", "dq_logic_top", top_srcs, "tb_reset_noclk", w,
                 {"out": str(w / "result.json")}, None, list(NOCLK_CASES)))

    if args.only:
        keep = set(args.only.split(","))
        unknown = keep - {r[0] for r in runs}
        if unknown:
            print(f"logic: FAILED: --only names no simulation {sorted(unknown)}", file=sys.stderr)
            return 1
        runs = [r for r in runs if r[0] in keep]
    failures = cases = flagged = unknowns = 0
    vl_builds = {"top": work / "verilator_build", "zq_cal": work / "verilator_zq_build"}
    vl_built = set()
    try:
        for name, top, srcs, tmod, w, case, params, testcase in runs:
            cpu0 = ngspice.cpu_seconds()
            if tmod == "lint":
                r, line = run_lint_case(testcase)
            elif tmod == "structure":
                r, line = run_structure_case(testcase)
            elif name in vl_seeds:
                build = vl_seeds[name][3]
                r = sim.run(top, srcs, tmod, w, case, parameters=params, testcase=testcase,
                            simulator="verilator", build_dir=vl_builds[build],
                            build=build not in vl_built,
                            plusargs=sim.verilator_plusargs(vl_seeds[name][0]))
                vl_built.add(build)
            else:
                r = sim.run(top, srcs, tmod, w, case, parameters=params, testcase=testcase)
            missing, extra = cases_missing(testcase, r.cases)
            cases += r.tests + len(missing)
            failures += r.failed + len(missing) + len(extra)
            bad = [n for n, ok in r.cases if not ok]
            bad += [f"{n} did not run" for n in missing] + [f"{n} not asked for" for n in extra]
            if tmod in ("lint", "structure"):
                pass
            elif name in vl_seeds:
                seed, ref_name, keys, _ = vl_seeds[name]
                res = read_json(w / "result.json")
                ref = read_json(work / ref_name / "result.json")
                # a key that neither has is the same (zq_cal's full calibration after a failed
                # tracking one is not run); one that only one has differs
                diff = [k for k in keys if (k in res) != (k in ref) or res.get(k) != ref.get(k)]
                if diff and not bad:
                    failures += 1
                    bad.append("results differ from Icarus's")
                shown = [k for k in keys if k != "map"]

                def summary(v):
                    """A calibration's result as its codes and cycles (its walk is compared
                    whole, not printed)."""
                    if isinstance(v, dict):
                        return {k: v.get(k) for k in ("pu", "pd", "fail", "cycles") if k in v}
                    return v
                line = (f"Verilator, --x-initial unique, seed {seed}, as Icarus's {ref_name} "
                        f"({', '.join(testcase)}): " + ", ".join(
                            f"{k} {summary(res.get(k))}" for k in shown)
                        + (f", map {len(res.get('map') or [])} points" if "map" in keys else "")
                        + ("; the same as Icarus's" if not diff else
                           "; DIFFERENT from Icarus's in " + ", ".join(
                               f"{k} ({summary(ref.get(k)) if k != 'map' else 'its map'})"
                               for k in diff)))
                if "train_restart" in testcase:
                    line += (f"; train_restart: trained {res.get('restart_codes')}, the same "
                             f"bursts as train {res.get('restart_same_bursts')}")
                if ref_name == "centre_retry":
                    line += (f"; first attempt: fail step {res.get('first_fail_step_code')} "
                             f"time-out {res.get('first_timeout')}, the retry's start as the "
                             f"first's {res.get('retry_same_start')}")
            elif name == "slew":
                sl = read_json(w / "result.json")["slew"]
                wb, rb = sl["write_burst"], sl["read_burst"]
                line = (f"slew_o and ZQ_OVR after reset {sl['after_bench_reset']}; with 0 "
                        f"written, rst_ni low: {sl['reset_no_edge']} before a clock edge, "
                        f"{sl['in_reset']} through it, {sl['after_reset']} after it; written "
                        + ", ".join(f"{x['code']} -> read {x['read']:#06x}, slew_o {x['after']}"
                                    for x in sl["writes"])
                        + f"; write burst {wb['before']} -> {wb['in_burst']} in it ("
                        f"{wb['edges']} edges, ZQ_OVR {wb['read']:#06x}) -> {wb['after']} "
                        f"after; read burst {rb['before']} -> {rb['in_burst']} in it ("
                        f"{rb['edges']} edges, ZQ_OVR {rb['read']:#06x}) -> {rb['after']} after")
            elif name == "tx_phase":
                tp = read_json(w / "result.json")["tx_phase"]
                by = {}
                for x in tp:
                    by.setdefault(x["phase_ps"], set()).add(
                        (x["first_ps"], x["first_edge"], x["stop_ps"], x["stop_edge"]))
                line = ("write bursts by clk_tx_i's phase against clk_i: first nibble after "
                        "tx_en_o's rise (ps, clk_tx_i edge), in reset after its fall (ps, edge): "
                        + "; ".join(f"{p:+d} ps: " + ", ".join(
                            f"{a:g} ps edge {e:g}, {c:g} ps edge {f:g}"
                            for a, e, c, f in sorted(v)) + f" ({len([x for x in tp if x['phase_ps'] == p])} bursts)"
                            for p, v in by.items()))
            elif tmod in ("tb_blocks", "tb_centre"):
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
            elif tmod == "tb_reset_noclk":
                res = read_json(w / "result.json")
                unknowns += int(res["unknown_bits"])
                line = (f"every clock held, {len(res['tests'])} resets: {res['outputs']} outputs "
                        f"checked (not {', '.join(res['exempt'])}), {res['unknown_bits']} bits "
                        f"unknown and {res['wrong_bits']} away from reset "
                        f"{res['samples_ps']} ps after rst_ni fell; " + "; ".join(
                            f"{k}: {v['unknown_bits']} unknown, {v['wrong_bits']} away"
                            + (f" ({', '.join(sorted(set(v['unknown']) | set(v['wrong'])))})"
                               if v["unknown_bits"] or v["wrong_bits"] else "")
                            for k, v in res["tests"].items()))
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
                             f"errors {res.get('tx_bit_errors')}, mission reads after a code "
                             f"move: rx_en_o {res.get('mission_settle_cycles')} cycles later, "
                             f"least time from a read code's change to rx_en_o's rise "
                             f"{res.get('settle_min_ps')} ps (Vref step up to 4 codes / more)")
            status = "pass" if not bad else "FAIL " + ",".join(bad)
            print(f"detail: {name}: {r.tests} tests, {status}; {line}; "
                  f"{ngspice.cpu_seconds() - cpu0:.1f} CPU s with its build")
    except (sim.SimError, lint.LintError, structure.StructureError, KeyError) as e:
        print(f"logic: FAILED: a simulation could not run or its result is incomplete: {e}",
              file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"zq_fail_flagged = {flagged}")
    print(f"reset_unknowns = {unknowns}")
    print(f"detail: {len(runs)} simulations in {time.time() - t0:.0f} s wall")
    print(ngspice.point_cost_lines("this command and every simulation it ran"))
    if args.only:
        print("logic: PARTIAL: --only ran some simulations; these figures judge nothing",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
