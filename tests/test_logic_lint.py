"""The logic's lint pass (bench/logic/lint.py) and the logic bench's bookkeeping of the cases it
asked for: known answers on a small module (tests/cases/rtl/lint_case.sv: one UNUSEDSIGNAL and one
SYNCASYNCNET), waiver files made here, garbled waiver lines and lint output."""
from __future__ import annotations

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from bench.logic import lint, run, sim

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "rtl" / "lint_case.sv"
HEAD = "`verilator_config\n// waivers of the lint case\n"
W_UNUSED = ('lint_off -rule UNUSEDSIGNAL -file "*/lint_case.sv" -match "*\'spare_i\'" '
            "// a spare input, kept for the test\n")
W_SYNC = ('lint_off -rule SYNCASYNCNET -file "*/lint_case.sv" -match "*\'rst_ni\'" '
          "// the reset read as data, on purpose here\n")
W_STALE = ('lint_off -rule WIDTHTRUNC -file "*/lint_case.sv" -match "*" '
           "// a rule the case never breaks\n")


def need_verilator():
    if shutil.which("verilator") is None:
        pytest.fail("verilator not on PATH: the lint cannot run")


def test_read_waivers(tmp_path):
    f = tmp_path / "w.vlt"
    f.write_text(HEAD + W_UNUSED + "\n" + W_SYNC)
    ws = lint.read_waivers(f)
    assert [(w.rule, w.line) for w in ws] == [("UNUSEDSIGNAL", 3), ("SYNCASYNCNET", 5)]
    assert ws[0].reason == "a spare input, kept for the test"
    f.write_text(HEAD + W_UNUSED.split("//")[0] + "\n")
    with pytest.raises(ValueError, match="not a waiver"):
        lint.read_waivers(f)
    f.write_text(HEAD + W_UNUSED.split("//")[0] + "// ok\n")
    with pytest.raises(ValueError, match="without its reason"):
        lint.read_waivers(f)
    f.write_text(W_UNUSED)
    with pytest.raises(ValueError, match="first line"):
        lint.read_waivers(f)
    with pytest.raises(ValueError, match="missing"):
        lint.read_waivers(tmp_path / "none.vlt")


def test_the_trees_waivers_are_well_formed():
    ws = lint.read_waivers()
    assert ws and all(len(w.reason) >= lint.MIN_REASON for w in ws)


def test_waiver_matching_is_verilators_wildcard():
    warn = lint.LintWarning("UNUSEDSIGNAL", "/x/zq_cal.sv", 7,
                            "Bits of signal are not used: 'avg_sum'[0]")
    w = lint.Waiver(1, "UNUSEDSIGNAL", "*/zq_cal.sv", "*'avg_sum'[0]", "why it is so")
    assert lint.waiver_matches(w, warn)                      # brackets are literal
    assert not lint.waiver_matches(replace(w, match="*'avg_sum'0"), warn)
    assert not lint.waiver_matches(replace(w, match="*'avg_sum'[1]"), warn)
    assert not lint.waiver_matches(lint.Waiver(1, "WIDTH", "*/zq_cal.sv", "*", "why it is so"),
                                   warn)
    assert not lint.waiver_matches(lint.Waiver(1, "UNUSEDSIGNAL", "*/zq.sv", "*", "why it is so"),
                                   warn)


def test_parse_output():
    out = ("%Warning-UNUSEDSIGNAL: /a/b.sv:9:28: Signal is not used: 'spare_i'\n"
           "                      : ... note: In instance 'b'\n"
           "%Warning-SYNCASYNCNET: /a/b.sv:7:28: Signal flopped as both synchronous and async: "
           "'rst_ni'\n%Error: Exiting due to 2 warning(s)\n")
    ws = lint.parse_output(out)
    assert [(w.rule, w.line) for w in ws] == [("UNUSEDSIGNAL", 9), ("SYNCASYNCNET", 7)]
    assert lint.parse_output("- V e r i l a t i o n   R e p o r t\n") == []
    with pytest.raises(lint.LintError, match="says 3"):
        lint.parse_output(out.replace("due to 2", "due to 3"))
    with pytest.raises(lint.LintError, match="not understood"):
        lint.parse_output("%Error: /a/b.sv:3:1: syntax error\n")
    with pytest.raises(lint.LintError, match="no closing count"):
        lint.parse_output(out.splitlines()[0])


def test_lint_known_answers(tmp_path):
    need_verilator()
    f = tmp_path / "w.vlt"
    f.write_text(HEAD + W_UNUSED + W_SYNC)
    ws, res, stale = lint.lint_all(f, widths=(8,), files=[CASE], top="lint_case")
    assert len(ws) == 2 and not stale
    assert sorted(w.rule for w in res[0].raw) == ["SYNCASYNCNET", "UNUSEDSIGNAL"]
    assert res[0].left == [] and res[0].disagree == []
    f.write_text(HEAD + W_UNUSED + W_STALE)                  # SYNCASYNCNET left, one stale
    ws, res, stale = lint.lint_all(f, widths=(8,), files=[CASE], top="lint_case")
    assert [w.rule for w in res[0].left] == ["SYNCASYNCNET"] and res[0].disagree == []
    assert [w.rule for w in stale] == ["WIDTHTRUNC"]


def test_lint_of_a_missing_source_fails(tmp_path):
    need_verilator()
    with pytest.raises(lint.LintError, match="missing"):
        lint.run_lint(8, None, files=[tmp_path / "none.sv"])


def test_no_verilator_fails(monkeypatch):
    monkeypatch.setattr(lint.shutil, "which", lambda name, *a, **k: None)
    with pytest.raises(lint.LintError, match="verilator not on PATH"):
        lint.run_lint(8, None)


def test_verilator_build_reads_the_waivers_and_warnings_are_fatal():
    assert "-Wno-fatal" not in sim.VERILATOR_BUILD_ARGS
    assert str(lint.WAIVERS) in sim.VERILATOR_BUILD_ARGS


def test_cases_missing():
    """A case asked for that did not run, and one that ran unasked, are each reported (the
    bench counts both as failed cases); unequal lists in both orders."""
    assert run.cases_missing(["a", "b"], [("a", True), ("b", False)]) == ([], [])
    assert run.cases_missing(["a", "b"], [("a", True)]) == (["b"], [])
    assert run.cases_missing(["a"], [("a", True), ("b_renamed", True)]) == ([], ["b_renamed"])
    assert run.cases_missing(["b", "a"], [("b_renamed", True), ("a", True)]) == \
        (["b"], ["b_renamed"])


def test_skipped_case_is_not_a_pass(tmp_path):
    x = tmp_path / "r.xml"
    x.write_text('<testsuites><testsuite name="s"><testcase name="a"><skipped/></testcase>'
                 '</testsuite></testsuites>')
    assert sim.parse_results(x) == (1, 1, [("a", False)])
