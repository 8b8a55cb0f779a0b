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


# ---------------------------------------------------------------- the faults and the flow

def _fault_point(tmp_path, fault, bench, point, name, text):
    d = tmp_path / "faults" / fault / "run" / "spec" / bench / point
    d.mkdir(parents=True)
    (d / name).write_text(text)
    return d


FLOW_LOG = ("wns_slow_ns = -0.262\nviolations = 0\n"
            "detail: cpu_s_point 2190.0 (this command and every tool it ran)\n")


def test_flow_point_reads_its_cpu_line(tmp_path):
    # the flow bench's command.log, as every command bench's: 2190 s = 36.5 minutes
    _point(tmp_path, "flow", "tt", "command.log", FLOW_LOG)
    (pt,) = perf.run_costs(tmp_path, faults=[])
    assert (pt.bench, pt.point, pt.cpu_s, pt.group) == ("flow", "tt", 2190.0, perf.SPEC)
    assert "| flow | 1 | tt 36.5 | 36.5 | 36.5 |" in perf.table([pt], "w")


def test_flow_point_without_its_cpu_line_fails(tmp_path):
    _point(tmp_path, "flow", "tt", "command.log", "wns_slow_ns = -0.262\nviolations = 0\n")
    with pytest.raises(perf.PerfError, match=r"flow/tt/command.log states no `detail: cpu_s_point`"):
        perf.run_costs(tmp_path, faults=[])


def test_fault_points_counted_apart_and_in_the_total(tmp_path):
    _point(tmp_path, "logic", "tt", "command.log", "detail: cpu_s_point 84.0\n")
    _point(tmp_path, "flow", "tt", "command.log", FLOW_LOG)
    _fault_point(tmp_path, "logic_unreset_word", "logic", "tt", "command.log",
                 "logic_reset = 32\ndetail: cpu_s_point 90.0\n")
    _fault_point(tmp_path, "flow_derate_slip", "flow", "tt", "command.log",
                 "detail: cpu_s_point 2250.0\n")
    for zq_point, cpu in (("ss", 47.0), ("tt", 63.0)):
        _fault_point(tmp_path, "circuit_zq_replica_no_spread", "zq", zq_point, "command.log",
                     f"detail: cpu_s_point {cpu}\n")
    pts = perf.run_costs(tmp_path, faults=["logic_unreset_word", "circuit_zq_replica_no_spread",
                                            "flow_derate_slip"])
    assert [(p.group, p.bench, p.point) for p in pts] == [
        ("spec", "flow", "tt"), ("spec", "logic", "tt"),
        ("logic_unreset_word", "logic", "tt"),
        ("circuit_zq_replica_no_spread", "zq", "ss"), ("circuit_zq_replica_no_spread", "zq", "tt"),
        ("flow_derate_slip", "flow", "tt")]
    t = perf.table(pts, "w")
    assert "| fault logic_unreset_word: logic | 1 | tt 1.5 | 1.5 | 1.5 |" in t
    assert "| fault circuit_zq_replica_no_spread: zq | 2 | ss 0.8, tt 1.1 | 1.1 | 1.8 |" in t
    assert "| fault flow_derate_slip: flow | 1 | tt 37.5 | 37.5 | 37.5 |" in t
    # spec 2274 s = 37.9 min; faults 2450 s = 40.8 min; whole 4724 s = 78.7 min
    assert "Spec group: 37.9 CPU minutes over 2 points. Faults: 40.8 CPU minutes over 4 points " \
           "of 3 reruns." in t
    assert "Whole run: 78.7 CPU minutes over 6 points." in t


def test_fault_folders_read_when_not_named(tmp_path):
    _point(tmp_path, "logic", "tt", "command.log", "detail: cpu_s_point 60.0\n")
    _fault_point(tmp_path, "logic_unreset_word", "logic", "tt", "command.log",
                 "detail: cpu_s_point 120.0\n")
    _fault_point(tmp_path, "clean-spec", "logic", "tt", "command.log", "detail: cpu_s_point 30.0\n")
    pts = perf.run_costs(tmp_path)
    assert [(p.group, p.cpu_s) for p in pts] == [
        ("spec", 60.0), ("logic_unreset_word", 120.0), ("clean-spec", 30.0)]


def test_a_fault_that_left_no_points_fails(tmp_path):
    _point(tmp_path, "logic", "tt", "command.log", "detail: cpu_s_point 60.0\n")
    (tmp_path / "faults" / "flow_derate_slip").mkdir(parents=True)
    (tmp_path / "faults" / "flow_derate_slip" / "patch.log").write_text("patching file\n")
    with pytest.raises(perf.PerfError, match="flow_derate_slip left no points"):
        perf.run_costs(tmp_path, faults=["flow_derate_slip"])
    # a fault of the configuration with no folder at all fails the same way
    with pytest.raises(perf.PerfError, match="logic_unreset_word left no points"):
        perf.run_costs(tmp_path, faults=["logic_unreset_word"])


def test_a_fault_point_without_its_cost_fails(tmp_path):
    _point(tmp_path, "logic", "tt", "command.log", "detail: cpu_s_point 60.0\n")
    _fault_point(tmp_path, "logic_unreset_word", "logic", "tt", "command.log", "logic_reset = 32\n")
    with pytest.raises(perf.PerfError, match="cpu_s_point"):
        perf.run_costs(tmp_path, faults=["logic_unreset_word"])


def test_fault_names_from_the_configuration(tmp_path):
    names = perf.fault_names(perf.ROOT / "signoff/dataslice.toml")
    assert "flow_derate_slip" in names and "logic_unreset_word" in names
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[fault]]\npatch = "tests/faults/x_y.patch"\nfails = "spec:a"\n')
    assert perf.fault_names(cfg) == ["x_y"]
    cfg.write_text("[[fault]\n")
    with pytest.raises(perf.PerfError, match="cannot read"):
        perf.fault_names(cfg)
