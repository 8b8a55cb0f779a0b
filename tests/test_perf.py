"""The performance section's reader (report.perf): each point's own cost lines, known answers on a
fake run folder (tests/cases/perf_run), missing, garbled and swapped lines."""
import shutil
from pathlib import Path

import pytest

from report import perf

RUN = Path(__file__).parent / "cases" / "perf_run"
FAULTS = ["logic_unreset_word", "circuit_zq_replica_no_spread"]


def _by(points):
    return {(p.group, p.bench, p.point): p for p in points}


def test_points_of_the_fake_run_known_answers():
    pts = _by(perf.run_costs(RUN, FAULTS))
    zq = pts[("spec", "zq", "tt")]
    assert (zq.kind, zq.dev_iter, zq.cpu_s, zq.ngspice_cpu_s, zq.wall_s) == \
        (perf.COMMAND, 24_577_957, 193.7, 180.2, 219.5)
    assert zq.outside_cpu_s == pytest.approx(13.5)           # 193.7 less 180.2, not their sum
    lane = pts[("spec", "lane", "tt")]
    assert lane.cpu_s_per_bit == 4.55
    logic = pts[("spec", "logic", "tt")]
    assert (logic.dev_iter, logic.ngspice_cpu_s, logic.outside_cpu_s) == (0, 0.0, 470.0)
    delay = pts[("spec", "delay", "tt")]
    # run.log's 141,347 iterations times run.sp's 9 devices (2 cells of 4 and 1 of its own)
    assert (delay.kind, delay.dev_iter, delay.cpu_s, delay.wall_s) == \
        (perf.DECK, 141_347 * 9, None, 306.303)
    assert pts[("circuit_zq_replica_no_spread", "zq", "ss")].dev_iter == 20_000_000


def test_totals_known_answers_in_either_order():
    pts = perf.run_costs(RUN, FAULTS)
    for order in (pts, list(reversed(pts))):
        s = perf.Sum.of([p for p in order if p.group == perf.SPEC])
        assert s.dev_iter == 24_577_957 + 71_486_000 + 0 + 141_347 * 9
        assert s.cpu_s == pytest.approx(193.7 + 1962.0 + 470.0)        # the deck point left out
        assert s.outside_cpu_s == pytest.approx(13.5 + 162.0 + 470.0)
        assert s.wall_s == pytest.approx(219.5 + 1200.0 + 300.0 + 306.303)
        assert s.cpu_unstated == 1
    t = perf.table(pts, "W")
    assert "| spec | zq | tt | 24.58 | 193.7 | 13.5 | 219.5 |" in t
    assert "| spec | delay | tt | 1.27 | not stated | not stated | 306.3 |" in t
    assert "| spec: delay | 1 | 1.27 | not stated | not stated | 5.1 |" in t
    # spec group: 2625.4 s = 43.8 min of CPU, 645.5 s = 10.8 min outside, 2025.8 s = 33.8 min wall
    assert ("| **spec group** | 4 | 97.34 | 43.8 (leaves out 1 deck point, not stated) | 10.8 | "
            "33.8 |") in t
    # faults: 20 M; 540 s = 9.0 min; 400 s = 6.7 min outside; 400 s = 6.7 min wall
    assert "| **faults** | 2 | 20.00 | 9.0 | 6.7 | 6.7 |" in t
    assert "| **whole run** | 6 | 117.34 | 52.8 (leaves out 1 deck point, not stated) | 17.4 |" in t
    assert "tt 4.55" in t
    line = perf.pending_line(pts, "R", "C")
    assert "0.117 G device-iterations (spec group 0.097, faults 0.020)" in line
    assert "52.8 process CPU minutes (spec group 43.8, faults 9.0), 17.4 of them outside" in line


def _copy(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(RUN, dst)
    return dst


@pytest.mark.parametrize("name", perf.CMD_LINES)
def test_a_command_point_without_one_of_its_lines_fails(tmp_path, name):
    run = _copy(tmp_path)
    log = run / "spec" / "zq" / "tt" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines()
                             if not l.startswith(f"detail: {name} ")))
    with pytest.raises(perf.PerfError, match=rf"zq/tt/command.log states no `detail: {name}`"):
        perf.run_costs(run, FAULTS)


@pytest.mark.parametrize("old, new, what", [
    ("dev_iter_point 24577957", "dev_iter_point 2.4e7", "garbled"),
    ("wall_s_point 219.5", "wall_s_point 21x9.5", "garbled"),
    ("outside_cpu_s_point 13.5", "outside_cpu_s_point 27.0", "is not cpu_s_point"),
    # the process CPU and ngspice's swapped
    ("cpu_s_point 193.7 (", "cpu_s_point 180.2 (", "is not cpu_s_point"),
])
def test_garbled_or_inconsistent_lines_fail(tmp_path, old, new, what):
    run = _copy(tmp_path)
    log = run / "spec" / "zq" / "tt" / "command.log"
    log.write_text(log.read_text().replace(f"detail: {old}", f"detail: {new}"))
    with pytest.raises(perf.PerfError, match=what):
        perf.run_costs(run, FAULTS)


def test_swapped_cpu_lines_fail(tmp_path):
    run = _copy(tmp_path)
    log = run / "spec" / "zq" / "tt" / "command.log"
    text = log.read_text().replace("cpu_s_point 193.7 (", "cpu_s_point X (")
    text = text.replace("ngspice_cpu_s_point 180.2", "ngspice_cpu_s_point 193.7")
    log.write_text(text.replace("cpu_s_point X (", "cpu_s_point 180.2 ("))
    with pytest.raises(perf.PerfError, match="exceeds"):
        perf.run_costs(run, FAULTS)


@pytest.mark.parametrize("edit, what", [
    (lambda d: (d / "run.log").write_text("Circuit: x\nDoing analysis at TEMP = 25\n"
                                          "Total elapsed time (seconds) = 3\n"), "Total iterations"),
    (lambda d: (d / "run.log").write_text((d / "run.log").read_text().replace(
        "Total iterations = 141347", "Total iterations = 14l347")), "garbled"),
    (lambda d: (d / "run.log").write_text((d / "run.log").read_text().replace(
        "Total elapsed time (seconds) = 306.303\n", "")), "Total elapsed time"),
    (lambda d: (d / "run.sp").unlink(), "run.sp"),
    (lambda d: (d / "cells.spice").unlink(), "cells.spice"),
])
def test_a_deck_point_without_its_count_fails(tmp_path, edit, what):
    run = _copy(tmp_path)
    edit(run / "spec" / "delay" / "tt")
    with pytest.raises(perf.PerfError, match=what):
        perf.run_costs(run, FAULTS)


def test_a_point_folder_without_a_log_fails(tmp_path):
    run = _copy(tmp_path)
    (run / "spec" / "term" / "tt").mkdir(parents=True)
    with pytest.raises(perf.PerfError, match="neither command.log nor run.log"):
        perf.run_costs(run, FAULTS)


def test_not_a_run_folder(tmp_path):
    with pytest.raises(perf.PerfError, match="spec/"):
        perf.run_costs(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(perf.PerfError, match="no point folders"):
        perf.run_costs(tmp_path)


def test_a_fault_that_left_no_points_fails():
    with pytest.raises(perf.PerfError, match="flow_derate_slip left no points"):
        perf.run_costs(RUN, FAULTS + ["flow_derate_slip"])


def test_fault_folders_read_when_not_named():
    pts = perf.run_costs(RUN)
    assert [p.group for p in pts if p.group != perf.SPEC] == ["circuit_zq_replica_no_spread",
                                                              "logic_unreset_word"]


def test_fault_names_from_the_configuration(tmp_path):
    names = perf.fault_names(perf.ROOT / "signoff/dataslice.toml")
    assert "flow_derate_slip" in names and "logic_unreset_word" in names
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[fault]]\npatch = "tests/faults/x_y.patch"\nfails = "spec:a"\n')
    assert perf.fault_names(cfg) == ["x_y"]
    cfg.write_text("[[fault]\n")
    with pytest.raises(perf.PerfError, match="cannot read"):
        perf.fault_names(cfg)


def test_main_prints_and_leaves_the_readme(tmp_path, capsys):
    readme = perf.ROOT / "README.md"
    before = readme.read_text()
    # the fake run lacks two of the configuration's faults: an error, README untouched
    assert perf.main([str(RUN), "abc1234", "--stdout"]) == 1
    assert "left no points" in capsys.readouterr().err
    run = _copy(tmp_path)
    shutil.rmtree(run / "faults")
    assert perf.main([str(run), "abc1234", "--stdout", "--pending-line", "--spec-only"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("The run run at commit abc1234: 0.097 G device-iterations")
    assert "| **whole run** | 4 | 97.34 |" in out
    assert readme.read_text() == before
    assert perf.main([str(RUN), "--spec-only", "--stdout"]) == 1      # it holds faults/
    assert perf.main([str(RUN), "--bogus"]) == 2
