"""Tests of the derate read back after the floorplan (flow/floorplan_derate.tcl, meas/flow_reports.py's
parse_readback, check_readback and derate_is, bench/flow.py's stop before placement): known reports
give their known factors; the planted slip's half percent stops the flow with exit 0 and its figure;
a swapped side, a factor of 2, a wrong edge, a missing or garbled read-back fail."""
from __future__ import annotations

from pathlib import Path

import pytest

from bench import flow
from meas import flow_reports as fr

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ("slow", "fast")


def ok_text() -> str:
    return (CASES / "readback_ok.rpt").read_text()


def slip_text() -> str:
    """readback_ok.rpt as the planted slip gives it: the derate 0.995 and 1.005, and every measured
    stage's path delay its delay calculator's times that factor."""
    text = ok_text().replace("-early 0.9500", "-early 0.9950").replace("-late 1.0500", "-late 1.0050")
    for old, new in [("  63.00000   63.00000 v a_q/QN", "  60.30000   63.00000 v a_q/QN"),     # 60 x 1.005
                     ("  10.50000   73.50000 ^ u1/Y", "  10.05000   73.50000 ^ u1/Y"),        # 10 x 1.005
                     ("  21.00000  222.00000 v u4/Y", "  20.10000  222.00000 v u4/Y"),        # 20 x 1.005
                     ("  19.00000   19.00000 ^ a_q/QN", "  19.90000   19.00000 ^ a_q/QN"),    # 20 x 0.995
                     ("   7.60000    7.60000 ^ e_q/QN", "   7.96000    7.60000 ^ e_q/QN"),    # 8 x 0.995
                     ("  28.50000   79.50000 v u5/Y", "  29.85000   79.50000 v u5/Y")]:       # 30 x 0.995
        assert old in text
        text = text.replace(old, new)
    return text


# ---------------------------------------------------------------- known answers
def test_known_readback():
    rb = fr.parse_readback(ok_text(), CORNERS)
    # late slow: CLK^->QNv 63/60 and A v->Y^ 10.5/10; the conditional OA21 (12 or 14 ps) is left out
    # as ambiguous, the 0.5 ps buffer as too short to read
    assert rb.ratios[("late", "slow")] == [pytest.approx(1.05), pytest.approx(1.05)]
    assert rb.ambiguous[("late", "slow")] == 1
    assert rb.ratios[("late", "fast")] == [pytest.approx(1.05)]
    assert rb.ratios[("early", "slow")] == [pytest.approx(0.95)]
    assert rb.ratios[("early", "fast")] == [pytest.approx(0.95), pytest.approx(0.95)]   # two path groups
    applied = fr.check_readback(rb)
    assert applied == {("late", "slow"): pytest.approx(1.05), ("late", "fast"): pytest.approx(1.05),
                       ("early", "slow"): pytest.approx(0.95), ("early", "fast"): pytest.approx(0.95)}
    assert fr.derate_pct(rb.derates) == pytest.approx(5.0)
    assert fr.derate_is(rb.derates, 5.0)


def test_real_readback_cut():
    """Cut from the floorplan's 2_derate.rpt of a flow bench run (see cases/flow/README.md): OpenSTA's
    own delays, e.g. the INVx1 of the fast hold path 4.38249 ps from its delay calculator and 4.16337 ps
    (x 0.95) in the path."""
    rb = fr.parse_readback((CASES / "readback_real_cut.rpt").read_text(), CORNERS)
    applied = fr.check_readback(rb)
    for (side, corner), factor in applied.items():
        assert factor == pytest.approx(1.05 if side == "late" else 0.95, abs=1e-5), (side, corner)
    assert fr.derate_pct(rb.derates) == pytest.approx(5.0)
    assert fr.derate_is(rb.derates, 5.0)


def test_planted_slip_reads_half_a_percent():
    rb = fr.parse_readback(slip_text(), CORNERS)
    applied = fr.check_readback(rb)
    assert applied[("late", "slow")] == pytest.approx(1.005)
    assert applied[("early", "fast")] == pytest.approx(0.995)
    assert fr.derate_pct(rb.derates) == pytest.approx(0.5)
    assert not fr.derate_is(rb.derates, 5.0)


def test_derate_is():
    def d(*lines):
        return [fr.parse_derate(line, "case") for line in lines]
    assert fr.derate_is(d("set_timing_derate -early 0.95", "set_timing_derate -late 1.05"), 5.0)
    assert not fr.derate_is(d("set_timing_derate -early 0.95", "set_timing_derate -late 1.06"), 5.0)
    assert not fr.derate_is(d("set_timing_derate -early 0.94", "set_timing_derate -late 1.05"), 5.0)
    assert not fr.derate_is(d("set_timing_derate -late 1.05"), 5.0)                     # no early derate
    assert not fr.derate_is(d("set_timing_derate -cell_delay -early 0.95",
                              "set_timing_derate -cell_delay -late 1.05"), 5.0)          # nets not derated
    assert not fr.derate_is(d("set_timing_derate -early 0.95", "set_timing_derate -late 1.05",
                              "set_timing_derate -cell_check -late 1.10"), 5.0)
    assert not fr.derate_is(d("set_timing_derate -early 1.05", "set_timing_derate -late 0.95"), 5.0)
    assert fr.derate_is(d("set_timing_derate -cell_delay -early 0.95", "set_timing_derate -net_delay -early 0.95",
                          "set_timing_derate -late 1.05"), 5.0)


# ---------------------------------------------------------------- what must fail
def test_sdc_and_applied_disagree_fails():
    """write_sdc says 5 %, the paths apply half a percent (or the other way round)."""
    text = slip_text().replace("-early 0.9950", "-early 0.9500").replace("-late 1.0050", "-late 1.0500")
    with pytest.raises(fr.FlowReportError, match="apply a derate of 1.00500"):
        fr.check_readback(fr.parse_readback(text, CORNERS))
    text = ok_text().replace("-early 0.9500", "-early 0.9950").replace("-late 1.0500", "-late 1.0050")
    with pytest.raises(fr.FlowReportError, match="apply a derate of 1.05000"):
        fr.check_readback(fr.parse_readback(text, CORNERS))


def test_swapped_early_and_late_fail():
    # the derate lines swapped: early 1.05, late 0.95
    text = ok_text().replace("-early 0.9500", "-early X").replace("-late 1.0500", "-late 0.9500")
    text = text.replace("-early X", "-early 1.0500")
    with pytest.raises(fr.FlowReportError, match="the late paths"):
        fr.check_readback(fr.parse_readback(text, CORNERS))
    # the sections' sides swapped: a max path in the section of early paths
    text = ok_text().replace("== applied late slow", "== applied XX slow")
    text = text.replace("== applied early slow", "== applied late slow").replace("== applied XX slow",
                                                                                "== applied early slow")
    with pytest.raises(fr.FlowReportError, match="a path of type"):
        fr.parse_readback(text, CORNERS)


def test_factor_of_two_and_wrong_edge_fail():
    # the delay calculator's delay of u1's A v -> Y ^ doubled
    text = ok_text().replace("Table value = 10.00000\nPVT scale factor = 1.00000\nDelay = 10.00000",
                             "Table value = 10.00000\nPVT scale factor = 1.00000\nDelay = 20.00000")
    with pytest.raises(fr.FlowReportError, match="apply a derate of 0.52500"):
        fr.check_readback(fr.parse_readback(text, CORNERS))
    # u1's path edges swapped (A ^ -> Y v): its delay calculator's 9 ps, a ratio of 1.1667
    text = ok_text().replace("v u1/A (INV", "^ u1/A (INV").replace("^ u1/Y (INV", "v u1/Y (INV")
    with pytest.raises(fr.FlowReportError, match="apply a derate of 1.16667"):
        fr.check_readback(fr.parse_readback(text, CORNERS))


def test_missing_or_garbled_readback_fails():
    text = ok_text()
    with pytest.raises(fr.FlowReportError, match="cut short"):
        fr.parse_readback(text[: text.index("== applied early fast")], CORNERS)
    with pytest.raises(fr.FlowReportError, match="no section of early paths at corner fast"):
        i = text.index("== applied early fast")
        fr.parse_readback(text[:i] + "== end\n", CORNERS)
    with pytest.raises(fr.FlowReportError, match="no dcalc section for the stage u1/A -> u1/Y"):
        fr.parse_readback(text.replace("== dcalc late slow u1/A u1/Y", "== dcalc late slow u9/A u9/Y"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="gives no delay for the arc"):
        fr.parse_readback(text.replace("B ^ -> Y v", "B ^ -> Y ^"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="unreadable delay line"):
        fr.parse_readback(text.replace("Delay = 60.00000", "Delay = 60.0.0"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="unreadable stage line"):
        fr.parse_readback(text.replace("  10.50000   73.50000 ^ u1/Y", "  10.5O000   73.50000 ^ u1/Y"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="0 derate sections"):
        fr.parse_readback(text.replace("== derate (write_sdc of the floorplan's timing)\n", ""), CORNERS)
    with pytest.raises(fr.FlowReportError, match="unknown option"):
        fr.parse_readback(text.replace("set_timing_derate -early 0.9500", "set_timing_derate -soon 0.9500"),
                          CORNERS)
    with pytest.raises(fr.FlowReportError, match="no factor"):
        fr.parse_readback(text.replace("set_timing_derate -late 1.0500", "set_timing_derate -late 1.05x"),
                          CORNERS)
    with pytest.raises(fr.FlowReportError, match="no units section"):
        fr.parse_readback(text.replace("== units\n", "== unitz\n"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="a path of corner fast"):
        fr.parse_readback(text.replace("Path Type: max\nCorner: slow", "Path Type: max\nCorner: fast"), CORNERS)
    with pytest.raises(fr.FlowReportError, match="before the first section"):
        fr.parse_readback("Error: something\n" + text, CORNERS)
    with pytest.raises(fr.FlowReportError, match="no cell stage measured"):
        # the fast late path's one stage is gone
        fr.parse_readback(text.replace("  21.00000  222.00000 v u4/Y (NAND2x1_ASAP7_75t_L)\n", ""), CORNERS)
    with pytest.raises(fr.FlowReportError, match="cell check derate"):
        fr.check_readback(fr.parse_readback(text.replace(
            "set_timing_derate -late 1.0500", "set_timing_derate -late 1.0500\nset_timing_derate -cell_check -late 1.1"),
            CORNERS))


# ---------------------------------------------------------------- the bench: stop before placement
DONE = "Elapsed time: 0:01.00[h:]min:sec. CPU time: user 1.00 sys 0.10 (99%). Peak memory: 1KB.\n"


def fake_run(readback: str | None, calls: list):
    """A stand-in for bench.flow.run_flow: the floorplan target writes the floorplan's step logs and
    the read-back (none when readback is None), the flow target the rest of a finished flow's logs
    and reports (cases of tests/cases/flow)."""
    def run(work: Path, target: str = "flow"):
        calls.append(target)
        logs, reports, _ = flow.folders(work)
        logs.mkdir(parents=True, exist_ok=True)
        reports.mkdir(parents=True, exist_ok=True)
        if target == "floorplan":
            for step in flow.FLOORPLAN_STEPS:
                (logs / f"{step}.log").write_text(DONE)
            if readback is not None:
                (reports / "2_derate.rpt").write_text(readback)
            return 0, 1.0, 0.1
        for step in flow.STEP_LOGS:
            (logs / f"{step}.log").write_text(DONE)
        (logs / "5_2_route.log").write_text((CASES / "route_ok.log").read_text() + DONE)
        (logs / "6_report.log").write_text(
            "Cell type report:                       Count       Area\n"
            "  Multi-Input combinational cell         1100     300.00\n"
            "  Total                                  1100     300.00\n"
            "Design area 321.5 um^2 45% utilization.\n" + DONE)
        (reports / "6_corners.rpt").write_text((CASES / "corners_ok.rpt").read_text())
        (reports / "6_finish.rpt").write_text((CASES / "finish_ok.rpt").read_text()
                                              .replace("count 2", "count 0").replace("count 1", "count 0"))
        (reports / "5_route_drc.rpt").write_text("")
        return 0, 10.0, 1.0
    return run


def run_bench(monkeypatch, tmp_path, readback, capsys):
    calls: list = []
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "orfs"))
    monkeypatch.setattr(flow, "run_flow", fake_run(readback, calls))
    rc = flow.main(["--work", str(tmp_path / "work")])
    out = capsys.readouterr()
    return rc, calls, out.out, out.err


def figure_lines(out: str) -> dict:
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in out.splitlines() if " = " in line
            and not line.startswith("detail:")}


def test_bench_stops_before_placement_on_the_slip(monkeypatch, tmp_path, capsys):
    rc, calls, out, err = run_bench(monkeypatch, tmp_path, slip_text(), capsys)
    assert rc == 0, err
    assert calls == ["floorplan"]                         # the flow never went on to placement
    assert figure_lines(out) == {"derate_pct": "0.5000"}  # the one figure, from the read-back
    for name in flow.FIGURES:
        if name != "derate_pct":
            assert f"detail: {name} not run" in out
    assert "stops before placement" in out


def test_bench_routes_on_the_specified_derate(monkeypatch, tmp_path, capsys):
    rc, calls, out, err = run_bench(monkeypatch, tmp_path, ok_text(), capsys)
    assert rc == 0, err
    assert calls == ["floorplan", "flow"]
    figs = figure_lines(out)
    assert set(figs) == set(flow.FIGURES)
    assert float(figs["derate_pct"]) == pytest.approx(5.0)
    assert float(figs["setup_slack_ss_ns"]) == pytest.approx(-0.0125)


def test_bench_takes_the_smaller_derate(monkeypatch, tmp_path, capsys):
    """The read-back says 5 %, the final timing 4 % (a derate changed after the floorplan): 4."""
    real = flow.figures

    def four(work):
        fig = real(work)
        fig["derate_pct"] = 4.0
        return fig
    monkeypatch.setattr(flow, "figures", four)
    rc, calls, out, err = run_bench(monkeypatch, tmp_path, ok_text(), capsys)
    assert float(figure_lines(out)["derate_pct"]) == pytest.approx(4.0)


def test_bench_fails_on_a_missing_or_garbled_readback(monkeypatch, tmp_path, capsys):
    for i, (text, why) in enumerate([(None, "missing"), ("", "empty"),
                                     (ok_text()[: ok_text().index("== applied early")], "cut short"),
                                     (ok_text().replace("Delay = 9.00000", "Delay = 9.0x"), "unreadable delay line"),
                                     (slip_text().replace("-late 1.0050", "-late 1.0500")
                                      .replace("-early 0.9950", "-early 0.9500"), "apply a derate")]):
        rc, calls, out, err = run_bench(monkeypatch, tmp_path / str(i), text, capsys)
        assert rc == 1, (i, out)
        assert calls == ["floorplan"]
        assert "derate_pct =" not in out
        assert "flow: FAILED: the derate read-back" in err
        import re
        assert re.search(why, err), (i, err)


# ---------------------------------------------------------------- the steps' cost table (bench/flow_steps.py)
def test_step_costs(tmp_path):
    from bench import flow_steps
    logs, _, _ = flow.folders(tmp_path)
    logs.mkdir(parents=True)
    for step in flow.STEP_LOGS:
        (logs / f"{step}.log").write_text(DONE)
    (logs / "5_2_route.log").write_text(
        "Elapsed time: 1:02:56.21[h:]min:sec. CPU time: user 2537.21 sys 82.02 (190%). Peak memory: 1KB.\n")
    c = flow_steps.costs(tmp_path)
    assert c["1_2_yosys"] == (pytest.approx(1.0), pytest.approx(1.1))
    assert c["5_2_route"] == (pytest.approx(3776.21), pytest.approx(2619.23))   # 1 h 2 min 56.21 s
    assert "6_1_merge" not in c
    t = flow_steps.table([("a", c), ("b", c)])
    assert "| 5_2_route | 3776.2 | 2619.2 | 3776.2 | 2619.2 |" in t
    total_cpu = 1.1 * (len(flow.STEP_LOGS) - 1) + 2619.23
    assert f"{total_cpu:.1f}" in t.splitlines()[-1]
    (logs / "4_1_cts.log").write_text("[ERROR RSZ-0001] something\n")
    with pytest.raises(flow_steps.StepLogError, match="did not end"):
        flow_steps.costs(tmp_path)
    (logs / "4_1_cts.log").unlink()
    with pytest.raises(flow_steps.StepLogError, match="missing"):
        flow_steps.costs(tmp_path)
