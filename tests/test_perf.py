"""The performance table's reader: each point's own cost line, known answers, missing and garbled logs."""
import pytest

from report import perf


def _point(tmp_path, bench, point, name, text):
    d = tmp_path / "spec" / bench / point
    d.mkdir(parents=True)
    (d / name).write_text(text)
    return d


def test_command_and_deck_points(tmp_path):
    _point(tmp_path, "lane", "tt", "command.log",
           "errors = 0\ncpu_s_per_bit = 3.25\ndetail: cpu_s_point 1800.0 (this command)\n")
    _point(tmp_path, "term", "ss", "run.log",
           "settle_ns = 0.2\nTotal analysis time (seconds) = 12.5\nTotal elapsed time (seconds) = 99\n")
    pts = perf.run_costs(tmp_path)
    assert [(p.bench, p.point, p.cpu_s, p.cpu_s_per_bit) for p in pts] == [
        ("lane", "tt", 1800.0, 3.25), ("term", "ss", 12.5, None)]
    t = perf.table(pts, "run X")
    assert "| lane | 1 | tt 30.0 | 30.0 | 30.0 |" in t      # 1800 s = 30 minutes, not 60 or 15
    assert "Whole run: 30.2 CPU minutes over 2 points." in t
    assert "tt 3.25" in t


def test_largest_point_in_either_order(tmp_path):
    _point(tmp_path, "delay", "a", "run.log", "Total analysis time (seconds) = 600\n")
    _point(tmp_path, "delay", "b", "run.log", "Total analysis time (seconds) = 120\n")
    t = perf.table(perf.run_costs(tmp_path), "w")
    assert "| delay | 2 | a 10.0, b 2.0 | 10.0 | 12.0 |" in t
    t2 = perf.table(list(reversed(perf.run_costs(tmp_path))), "w")
    assert "| 10.0 | 12.0 |" in t2


def test_a_point_without_its_cost_fails(tmp_path):
    _point(tmp_path, "model", "tt", "command.log", "eye_height_mv = 200\n")
    with pytest.raises(perf.PerfError, match="cpu_s_point"):
        perf.run_costs(tmp_path)


def test_a_deck_without_rusage_fails(tmp_path):
    _point(tmp_path, "term", "tt", "run.log", "Total analysis time (seconds) = garbled\n")
    with pytest.raises(perf.PerfError, match="rusage"):
        perf.run_costs(tmp_path)


def test_not_a_run_folder(tmp_path):
    with pytest.raises(perf.PerfError, match="spec/"):
        perf.run_costs(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(perf.PerfError, match="no point folders"):
        perf.run_costs(tmp_path)
