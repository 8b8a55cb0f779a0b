"""Tests of the flow bench's report readers (meas/flow_reports.py, bench/flow.py): known reports give
their known figures; a swapped corner or side, a cut or garbled report, a missing corner fails."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from bench import flow
from meas import flow_reports as fr

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ("slow", "fast")


def ok_text() -> str:
    return (CASES / "corners_ok.rpt").read_text()


# ---------------------------------------------------------------- corners report
def test_known_report_gives_known_figures():
    t = fr.parse_corners(ok_text(), CORNERS)
    # the worst of each section's two paths, whichever comes first, in ns
    assert t.slack_ns[("slow", "setup")] == pytest.approx(-0.0125)      # second path the worse
    assert t.slack_ns[("slow", "hold")] == pytest.approx(0.0155)
    assert t.slack_ns[("fast", "setup")] == pytest.approx(0.15025)      # first path the worse
    assert t.slack_ns[("fast", "hold")] == pytest.approx(0.00875)
    assert t.worst_ns == {"setup": pytest.approx(-0.0125), "hold": pytest.approx(0.00875)}
    assert fr.derate_pct(t.derates) == pytest.approx(5.0)


def test_real_report_cut():
    """Cut from the flow's own 6_corners.rpt (see cases/flow/README.md)."""
    t = fr.parse_corners((CASES / "corners_real_cut.rpt").read_text(), CORNERS)
    assert t.slack_ns[("slow", "setup")] == pytest.approx(REAL["slow_setup"])
    assert t.slack_ns[("slow", "hold")] == pytest.approx(REAL["slow_hold"])
    assert t.slack_ns[("fast", "setup")] == pytest.approx(REAL["fast_setup"])
    assert t.slack_ns[("fast", "hold")] == pytest.approx(REAL["fast_hold"])
    assert fr.derate_pct(t.derates) == pytest.approx(5.0)


def test_time_unit_is_read():
    t = fr.parse_corners(ok_text().replace(" time 1ps", " time 1ns"), CORNERS)
    assert t.slack_ns[("slow", "setup")] == pytest.approx(-12.5)         # the same numbers, in ns
    assert t.worst_ns["hold"] == pytest.approx(8.75)
    with pytest.raises(fr.FlowReportError, match="no time unit"):
        fr.parse_corners(ok_text().replace(" time 1ps", " time ps"), CORNERS)


def test_swapped_corner_fails():
    text = ok_text().replace("== corner slow setup", "== corner XX setup")
    text = text.replace("== corner fast setup", "== corner slow setup").replace("== corner XX setup",
                                                                                 "== corner fast setup")
    with pytest.raises(fr.FlowReportError, match="a path of corner"):
        fr.parse_corners(text, CORNERS)


def test_swapped_setup_and_hold_fail():
    text = ok_text().replace("== corner slow setup", "== corner slow XX")
    text = text.replace("== corner slow hold", "== corner slow setup").replace("== corner slow XX",
                                                                               "== corner slow hold")
    with pytest.raises(fr.FlowReportError, match="a path of type"):
        fr.parse_corners(text, CORNERS)


def test_missing_corner_fails():
    text = ok_text()
    start = text.index("== corner fast hold")
    end = text.index("== all corners setup")
    with pytest.raises(fr.FlowReportError, match="no section for corner fast, hold"):
        fr.parse_corners(text[:start] + text[end:], CORNERS)
    with pytest.raises(fr.FlowReportError, match="not one of"):
        fr.parse_corners(ok_text(), ("slow", "typical"))


def test_missing_path_group_fails():
    """A section that lost its worst path no longer matches the final timing's worst slack."""
    text = ok_text()
    i = text.index("== corner slow setup")
    j = text.index("Startpoint", text.index("Startpoint", i) + 1)    # the second, worse path
    k = text.index("== corner slow hold")
    with pytest.raises(fr.FlowReportError, match="not the final timing's"):
        fr.parse_corners(text[:j] + text[k:], CORNERS)


def test_cut_or_garbled_report_fails():
    text = ok_text()
    with pytest.raises(fr.FlowReportError, match="cut short"):
        fr.parse_corners(text[: text.index("== derate")], CORNERS)
    with pytest.raises(fr.FlowReportError, match="unreadable slack"):
        fr.parse_corners(text.replace("-12.5000   slack (VIOLATED)", "-12.5x00   slack (VIOLATED)"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="no path"):
        i = text.index("== corner fast setup")
        j = text.index("== corner fast hold")
        fr.parse_corners(text[:i] + "== corner fast setup\nNo paths found.\n" + text[j:], CORNERS)
    with pytest.raises(fr.FlowReportError, match="single 'worst slack max'"):
        fr.parse_corners(text.replace("worst slack max -12.5000", "worst slack max"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="unknown section"):
        fr.parse_corners(text.replace("== all corners hold", "== all corner hold"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="before the first section"):
        fr.parse_corners("garbage\n" + text, CORNERS)
    with pytest.raises(fr.FlowReportError, match="no derate section"):
        i = text.index("== derate")
        fr.parse_corners(text[:i] + "== end\n", CORNERS)


# ---------------------------------------------------------------- derates
def derates(*lines):
    return [fr.parse_derate(line, "case") for line in lines]


def test_derate_percent():
    assert fr.derate_pct(derates("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")) \
        == pytest.approx(5.0)
    # written as 1.005 and 0.995: half a percent
    assert fr.derate_pct(derates("set_timing_derate -early 0.9950", "set_timing_derate -late 1.0050")) \
        == pytest.approx(0.5)
    # a smaller late than early derate, and the other way round: the least counts
    assert fr.derate_pct(derates("set_timing_derate -early 0.9000", "set_timing_derate -late 1.0300")) \
        == pytest.approx(3.0)
    assert fr.derate_pct(derates("set_timing_derate -early 0.9700", "set_timing_derate -late 1.0800")) \
        == pytest.approx(3.0)
    # by kind, and net data paths less derated than the rest
    assert fr.derate_pct(derates("set_timing_derate -cell_delay -early 0.9300",
                                 "set_timing_derate -net_delay -early 0.9500",
                                 "set_timing_derate -cell_delay -late 1.0500",
                                 "set_timing_derate -net_delay -late -clock 1.0500",
                                 "set_timing_derate -net_delay -late -data 1.0400")) == pytest.approx(4.0)


def test_missing_derate_counts_none():
    assert fr.derate_pct(derates("set_timing_derate -late 1.0500")) == 0.0          # no early derate
    assert fr.derate_pct(derates("set_timing_derate -cell_delay -early 0.95",
                                 "set_timing_derate -cell_delay -late 1.05")) == 0.0   # nets not derated
    assert fr.derate_pct([]) == 0.0


def test_garbled_derate_fails():
    for bad in ("set_timing_derate -early", "set_timing_derate -sooner 0.95",
                "set_timing_derate -cell_delay 1.05", "set_timing_derate -late 105",
                "set_timing_derate -late x1.05", "set_load 3"):
        with pytest.raises(fr.FlowReportError):
            fr.parse_derate(bad, "case")


# ---------------------------------------------------------------- router
def test_route_violations():
    log = (CASES / "route_ok.log").read_text()
    assert fr.route_violations(log) == 0                    # the last count, not the first
    assert fr.route_violations(log.replace("Number of violations = 0.", "Number of violations = 7.")) == 7
    with pytest.raises(fr.FlowReportError, match="never says"):
        fr.route_violations(log.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(fr.FlowReportError, match="no 'Number of violations'"):
        fr.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# ---------------------------------------------------------------- the bench's reading of a flow folder
def fake_flow(tmp_path: Path, drc: str = "", route: str | None = None, finish: str | None = None
              ) -> Path:
    logs, reports, _ = flow.folders(tmp_path)
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    done = "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.10 (99%). Peak memory: 1KB.\n"
    for step in flow.STEP_LOGS:
        (logs / f"{step}.log").write_text(done)
    (logs / "5_2_route.log").write_text((route or (CASES / "route_ok.log").read_text()) + done)
    (logs / "6_report.log").write_text(
        "Cell type report:                       Count       Area\n"
        "  Fill cell                               100      10.00\n"
        "  Tap cell                                 34       1.00\n"
        "  Multi-Input combinational cell         1100     300.00\n"
        "  Total                                  1234     311.00\n"
        "Design area 321.5 um^2 45% utilization.\n" + done)
    (reports / "6_corners.rpt").write_text(ok_text())
    (reports / "6_finish.rpt").write_text(finish or (CASES / "finish_ok.rpt").read_text()
                                          .replace("count 2", "count 0").replace("count 1", "count 0"))
    (reports / "5_route_drc.rpt").write_text(drc)
    return tmp_path


def test_bench_figures(tmp_path):
    fig = flow.figures(fake_flow(tmp_path))
    assert fig["setup_slack_ss_ns"] == pytest.approx(-0.0125)
    assert fig["hold_slack_ss_ns"] == pytest.approx(0.0155)
    assert fig["setup_slack_ff_ns"] == pytest.approx(0.15025)
    assert fig["hold_slack_ff_ns"] == pytest.approx(0.00875)
    assert fig["route_violations"] == 0
    assert fig["derate_pct"] == pytest.approx(5.0)
    assert (fig["_cells"], fig["_area_um2"]) == (1100, 321.5)      # fill and tap cells left out
    assert fig["_counts"] == {"slew": 0, "cap": 0, "fanout": 0}
    assert fig["_unconstrained"] == []
    assert flow.check_failures(fig) == []


def test_bench_fails_on_violation_counts_and_unconstrained(tmp_path):
    fig = flow.figures(fake_flow(tmp_path / "a", finish=(CASES / "finish_ok.rpt").read_text()))
    assert fig["_counts"] == {"slew": 0, "cap": 1, "fanout": 2}
    why = flow.check_failures(fig)
    assert len(why) == 2 and any("1 max cap" in w for w in why) and any("2 max fanout" in w for w in why)
    fig["_counts"] = {"slew": 0, "cap": 0, "fanout": 0}
    fig["_unconstrained"] = ["rx_valid_o"]
    assert flow.check_failures(fig) == ["1 unconstrained endpoint (rx_valid_o)"]


def test_check_counts():
    text = (CASES / "finish_ok.rpt").read_text()
    assert fr.check_counts(text) == {"slew": 0, "fanout": 2, "cap": 1}
    with pytest.raises(fr.FlowReportError, match="no 'max cap violation count'"):
        fr.check_counts(text.replace("max cap violation count 1", ""))
    with pytest.raises(fr.FlowReportError, match="not a whole number"):
        fr.check_counts(text.replace("max slew violation count 0", "max slew violation count x"))
    with pytest.raises(fr.FlowReportError, match="a second"):
        fr.check_counts(text + "max slew violation count 0\n")
    with pytest.raises(fr.FlowReportError, match="unreadable"):
        fr.check_counts(text.replace("max slew violation count 0", "max slew violation count"))


def test_unconstrained_endpoints():
    assert fr.unconstrained_endpoints(ok_text()) == []
    two = (CASES / "unconstrained_two.rpt").read_text()
    assert fr.unconstrained_endpoints(two) == ["rx_valid_o", "u_deser.word_q[3]$_DFF_PN0_/D"]
    with pytest.raises(fr.FlowReportError, match="holds 1"):          # a pin lost
        fr.unconstrained_endpoints(two.replace("  rx_valid_o\n", ""))
    with pytest.raises(fr.FlowReportError, match="count 2 with no endpoint"):
        fr.unconstrained_endpoints(ok_text().replace("unconstrained endpoints 0",
                                                     "unconstrained endpoints 2"))
    with pytest.raises(fr.FlowReportError, match="no count line"):
        fr.unconstrained_endpoints(two.replace("unconstrained endpoints 2\n", ""))
    with pytest.raises(fr.FlowReportError, match="unreadable line"):
        fr.unconstrained_endpoints(ok_text().replace("unconstrained endpoints 0",
                                                     "unconstrained endpoints 0\nError: x"))
    with pytest.raises(fr.FlowReportError, match="0 'unconstrained endpoints' sections"):
        fr.unconstrained_endpoints(ok_text().replace("== unconstrained endpoints\n", ""))


def test_bench_fails_on_missing_or_unfinished(tmp_path):
    work = fake_flow(tmp_path / "a")
    logs, reports, _ = flow.folders(work)
    (reports / "6_corners.rpt").unlink()
    with pytest.raises(fr.FlowReportError, match="missing"):
        flow.figures(work)
    work = fake_flow(tmp_path / "b")
    logs, _, _ = flow.folders(work)
    (logs / "4_1_cts.log").write_text("[ERROR RSZ-0001] something\n")
    with pytest.raises(fr.FlowReportError, match="did not run to its end"):
        flow.figures(work)
    work = fake_flow(tmp_path / "c", drc="violation type: Short\n  srcs: net1 net2\n")
    with pytest.raises(fr.FlowReportError, match="lists 1"):
        flow.figures(work)


# The worst slacks of the real cut, in ns, as its report prints them in ps.
REAL = {"slow_setup": -0.1888453, "slow_hold": 0.0291707, "fast_setup": 0.0062390, "fast_hold": 0.0116025}


def test_real_cuts_of_the_checks():
    """Cut from the flow bench's run of commit 5b6e03f (see cases/flow/README.md)."""
    assert fr.check_counts((CASES / "finish_real_cut.rpt").read_text()) == \
        {"slew": 0, "cap": 0, "fanout": 0}
    assert fr.unconstrained_endpoints((CASES / "corners_real_unconstrained_cut.rpt").read_text()) == []
