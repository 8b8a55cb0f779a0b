"""Build and run the logic's RTL in Icarus through cocotb_tools.runner.

Each run gets its own build folder under the caller's work folder; nothing is shared between runs.
A run that cannot build or that ends without a results file raises SimError (never a pass)."""
from __future__ import annotations

import json
import os
import shutil
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "ip" / "rtl"
BENCH = Path(__file__).resolve().parent

# Every RTL file of the slice's logic, in dependency order (leaves first).
RTL_FILES = ["zq_cal.sv", "prbs7_gen.sv", "prbs7_chk.sv", "serialiser.sv", "deserialiser.sv",
             "error_map.sv",
             "word_align.sv", "read_centre.sv", "sequencer.sv", "reg_block.sv", "dq_logic_top.sv"]


class SimError(RuntimeError):
    """The simulation could not run, or ended without its own results."""


@dataclass
class SimResult:
    tests: int
    failed: int
    results_xml: Path
    log: Path
    cases: list        # per-test (name, passed) from the results file


def _iverilog_check() -> None:
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise SimError("iverilog/vvp not on PATH: the logic's simulations cannot run")


def _verilator_check() -> None:
    if shutil.which("verilator") is None:
        raise SimError("verilator not on PATH: the logic's Verilator runs cannot run")


# Verilator: every variable starts at a value drawn from the run's seed (--x-initial unique at
# the build, +verilator+rand+reset+2 and +verilator+seed+N at the run), so a flop read before it
# is written shows up as a seed-dependent result, where Icarus's x resolves optimistically under
# `if`. The build reads the lint waivers (ip/rtl/lint_waivers.vlt, bench/logic/lint.py) and any
# other warning fails it (Verilator's warnings are fatal: no -Wno-fatal). The model is compiled
# without optimisation and one job at a time: the runs' time goes to the Python bench, not to
# the model.
VERILATOR_WAIVERS = RTL / "lint_waivers.vlt"
VERILATOR_BUILD_ARGS = ["--x-initial", "unique", str(VERILATOR_WAIVERS)]
VERILATOR_MAKEFLAGS = "OPT_FAST=-O0 OPT_GLOBAL=-O0"


_BUILT: dict = {}    # (simulator, build folder, top) -> the runner that built it


def verilator_plusargs(seed: int) -> list[str]:
    """The run-time arguments of a Verilator run with its variables initialised from `seed`."""
    return [f"+verilator+seed+{int(seed)}", "+verilator+rand+reset+2"]


def parse_results(xml: Path) -> tuple[int, int, list]:
    """Tests, failures and (name, passed) from a cocotb results file; a missing or garbled file raises."""
    if not xml.is_file():
        raise SimError(f"simulation ended without its results file {xml}")
    try:
        root = ElementTree.parse(xml).getroot()
    except ElementTree.ParseError as e:
        raise SimError(f"results file {xml} is garbled: {e}") from e
    cases = []
    for tc in root.iter("testcase"):
        # a skipped test did not run: never a pass
        bad = any(tc.find(k) is not None for k in ("failure", "error", "skipped"))
        cases.append((tc.get("name"), not bad))
    if not cases:
        raise SimError(f"results file {xml} holds no test case")
    return len(cases), sum(1 for _, ok in cases if not ok), cases


def run(top: str, sources: list[str], test_module: str, work: Path, case: dict,
        parameters: dict | None = None, testcase: str | None = None,
        simulator: str = "icarus", build_dir: Path | None = None, build: bool = True,
        plusargs: list[str] | None = None) -> SimResult:
    """Build `top` from ip/rtl `sources` (file names) and run cocotb `test_module` (in bench.logic)
    with `case` passed as a JSON file (env LOGIC_CASE). Returns the parsed results. simulator:
    "icarus" or "verilator" (VERILATOR_BUILD_ARGS); build_dir (default work/build) may be shared
    by runs of one build: build=False runs the model built there before (a missing one fails).
    plusargs go to the simulation (verilator_plusargs for a seed)."""
    import cocotb_tools.runner as cocotb_runner
    from cocotb_tools.runner import get_runner
    if simulator == "icarus":
        _iverilog_check()
    elif simulator == "verilator":
        _verilator_check()
        if not VERILATOR_WAIVERS.is_file():
            raise SimError(f"the lint waivers {VERILATOR_WAIVERS} are missing")
        cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    else:
        raise SimError(f"unknown simulator {simulator!r}")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    build_dir = Path(build_dir).resolve() if build_dir is not None else work / "build"
    build_dir.mkdir(parents=True, exist_ok=True)
    case_file = work / "case.json"
    case_file.write_text(json.dumps(case))
    runner = get_runner(simulator)
    srcs = [RTL / s for s in sources]
    for s in srcs:
        if not s.is_file():
            raise SimError(f"RTL source {s} is missing")
    log_build = work / "build.log"
    if build:
        args = ["-g2012"] if simulator == "icarus" else list(VERILATOR_BUILD_ARGS)
        saved = os.environ.get("MAKEFLAGS")
        if simulator == "verilator":
            os.environ["MAKEFLAGS"] = VERILATOR_MAKEFLAGS
        try:
            runner.build(sources=srcs, hdl_toplevel=top, build_dir=build_dir, always=True,
                         parameters=parameters or {}, build_args=args,
                         timescale=("1ps", "1ps"), log_file=log_build)
        except BaseException as e:  # the runner raises (or exits) on a compile error
            if isinstance(e, KeyboardInterrupt):
                raise
            raise SimError(f"build of {top} failed ({e}); see {log_build}") from e
        finally:
            if simulator == "verilator":
                if saved is None:
                    os.environ.pop("MAKEFLAGS", None)
                else:
                    os.environ["MAKEFLAGS"] = saved
    else:
        # a run of an earlier build (of this process) takes the runner that built it: the runner
        # object holds its build's settings
        runner = _BUILT.get((simulator, str(build_dir), top))
        if runner is None or (simulator == "verilator" and not (build_dir / top).is_file()):
            raise SimError(f"no {simulator} build of {top} in {build_dir}: build it first")
    _BUILT[(simulator, str(build_dir), top)] = runner
    xml = work / "results.xml"
    if xml.exists():
        xml.unlink()
    log = work / "sim.log"
    env = {"LOGIC_CASE": str(case_file),
           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    # Under pytest the runner would judge the results itself (and exit on a failed test); the
    # results are judged here in every case, so it runs as it does outside pytest.
    under_pytest = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        runner.test(test_module=f"bench.logic.{test_module}", hdl_toplevel=top,
                    build_dir=build_dir, test_dir=work, results_xml=str(xml), extra_env=env,
                    testcase=testcase, seed=1, log_file=log, timescale=("1ps", "1ps"),
                    plusargs=list(plusargs or []))
    except SystemExit as e:    # the simulator exited with an error code
        raise SimError(f"simulation of {top} exited with code {e.code}; see {log}") from e
    except Exception as e:
        raise SimError(f"simulation of {top} failed to run ({e}); see {log}") from e
    finally:
        if under_pytest is not None:
            os.environ["PYTEST_CURRENT_TEST"] = under_pytest
    tests, failed, cases = parse_results(xml)
    return SimResult(tests, failed, xml, log, cases)


def read_case() -> dict:
    """In a cocotb test module: the case JSON that run() wrote."""
    path = os.environ.get("LOGIC_CASE")
    if not path or not Path(path).is_file():
        raise SimError("LOGIC_CASE does not name a case file")
    return json.loads(Path(path).read_text())
