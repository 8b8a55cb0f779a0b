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
        bad = tc.find("failure") is not None or tc.find("error") is not None
        cases.append((tc.get("name"), not bad))
    if not cases:
        raise SimError(f"results file {xml} holds no test case")
    return len(cases), sum(1 for _, ok in cases if not ok), cases


def run(top: str, sources: list[str], test_module: str, work: Path, case: dict,
        parameters: dict | None = None, testcase: str | None = None) -> SimResult:
    """Build `top` from ip/rtl `sources` (file names) and run cocotb `test_module` (in bench.logic)
    with `case` passed as a JSON file (env LOGIC_CASE). Returns the parsed results."""
    from cocotb_tools.runner import get_runner
    _iverilog_check()
    work = Path(work).resolve()
    build_dir = work / "build"
    build_dir.mkdir(parents=True, exist_ok=True)
    case_file = work / "case.json"
    case_file.write_text(json.dumps(case))
    runner = get_runner("icarus")
    srcs = [RTL / s for s in sources]
    for s in srcs:
        if not s.is_file():
            raise SimError(f"RTL source {s} is missing")
    log_build = work / "build.log"
    try:
        runner.build(sources=srcs, hdl_toplevel=top, build_dir=build_dir, always=True,
                     parameters=parameters or {}, build_args=["-g2012"],
                     timescale=("1ps", "1ps"), log_file=log_build)
    except Exception as e:  # the runner raises on a compile error
        raise SimError(f"build of {top} failed ({e}); see {log_build}") from e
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
                    testcase=testcase, seed=1, log_file=log, timescale=("1ps", "1ps"))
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
