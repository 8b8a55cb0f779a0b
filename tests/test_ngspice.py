"""ngspice runner and readers: a real short run with a known answer; missing or garbled output."""
from pathlib import Path

import numpy as np
import pytest

from meas import ngspice

CASES = Path(__file__).parent / "cases"


def test_real_rc_run_known_answer(tmp_path):
    # 1 kohm into 1 pF from a 1 V step at 100 ps: v(b) = 1 - exp(-(t - 100 ps) / 1 ns)
    deck = tmp_path / "rc.sp"
    deck.write_text("""rc test
V1 a 0 pwl(0 0 99.5p 0 100.5p 1)
R1 a b 1k
C1 b 0 1p
.control
tran 1p 3n 0 1p
meas tran vb_at_1n1 find v(b) at=1.1e-9
linearize v(a) v(b) i(v1)
set wr_singlescale
set wr_vecnames
wrdata rc.dat v(a) v(b) i(v1)
rusage all
quit
.endc
.end
""")
    text = ngspice.run(deck, tmp_path / "rc.log")
    vals = ngspice.parse_values(text, ["vb_at_1n1"])
    assert vals["vb_at_1n1"] == pytest.approx(1 - np.exp(-1.0), rel=2e-3)
    wf = ngspice.read_wrdata(tmp_path / "rc.dat", t_end=3e-9, step=1e-12)
    assert wf.t[-1] == pytest.approx(3e-9)
    k = int(round(2.1e-9 / 1e-12))
    assert wf["v(b)"][k] == pytest.approx(1 - np.exp(-2.0), rel=2e-3)
    # the source delivers the capacitor's current: i(v1) = -(1 - v(b)) / 1 kohm
    assert wf["i(v1)"][k] == pytest.approx(-(1 - wf["v(b)"][k]) / 1e3, rel=1e-2)


def test_deck_with_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nx1 a 0 no_such_subckt\nR1 a 0 1k\n.control\ntran 1p 10p\nquit\n.endc\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path / "bad.log")


def test_aborted_log_fails_even_if_exit_code_was_0():
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.check_log((CASES / "ngspice_aborted.log").read_text())


def test_error_line_fails():
    with pytest.raises(ngspice.SimulationError, match="unknown subckt"):
        ngspice.check_log((CASES / "ngspice_error.log").read_text())


def test_clean_log_passes_and_values_parse():
    text = (CASES / "ngspice_clean.log").read_text()
    ngspice.check_log(text)
    v = ngspice.parse_values(text, ["chan_flight_s", "Transient analysis time"])
    assert v == {"chan_flight_s": 2.5e-10, "Transient analysis time": 56.198}


def test_missing_value_fails():
    with pytest.raises(ngspice.SimulationError, match="no value for eye_x"):
        ngspice.parse_values("a = 1\n", ["eye_x"])


def test_garbled_value_fails():
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.parse_values("a = 1.2.3e\n", ["a"])


def test_ok_file_reads():
    wf = ngspice.read_wrdata(CASES / "ngspice_ok.dat", t_end=3e-12, step=1e-12)
    assert wf.names == ["time", "v(a)", "i(v1)"]
    assert wf["v(a)"][3] == pytest.approx(0.3)
    with pytest.raises(ngspice.SimulationError, match="no vector"):
        wf["v(zz)"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("name, msg", [("ngspice_garbled.dat", "not a number"),
                                       ("ngspice_ragged.dat", "columns"),
                                       ("ngspice_nan.dat", "not finite")])
def test_garbled_files_fail(name, msg):
    with pytest.raises(ngspice.SimulationError, match=msg):
        ngspice.read_wrdata(CASES / name)


def test_short_transient_fails():
    with pytest.raises(ngspice.SimulationError, match="before its end"):
        ngspice.read_wrdata(CASES / "ngspice_ok.dat", t_end=38e-9, step=1e-12)


def test_wrong_step_fails():
    with pytest.raises(ngspice.SimulationError, match="fixed"):
        ngspice.read_wrdata(CASES / "ngspice_ok.dat", step=2e-12)


def test_junction_geometry_scales_with_fins():
    """Two fins: area 2 x 27 nm x 33 nm, perimeter 2 x 27 nm, the same at drain and source."""
    j = ngspice.junction(2)
    parts = dict(p.split("=") for p in j.split())
    assert set(parts) == {"adej", "pdej", "asej", "psej"}
    assert float(parts["adej"]) == pytest.approx(1.782e-15, rel=1e-6)
    assert float(parts["asej"]) == pytest.approx(1.782e-15, rel=1e-6)
    assert float(parts["pdej"]) == pytest.approx(5.4e-8, rel=1e-6)
    assert float(parts["psej"]) == pytest.approx(5.4e-8, rel=1e-6)
    assert j.startswith(" ")
    # four times the fins, four times each figure (not twice: the perimeter is not the rectangle's)
    assert float(dict(p.split("=") for p in ngspice.junction(8).split())["pdej"]) == \
        pytest.approx(4 * 5.4e-8, rel=1e-6)


@pytest.mark.parametrize("bad", [0, -3, 2.5, "2", None])
def test_junction_geometry_rejects_a_bad_fin_count(bad):
    with pytest.raises(ValueError):
        ngspice.junction(bad)


# ---------------------------------------------------------------- the run's cost by count

RUSAGE = CASES / "rusage"


def test_iterations_of_several_analyses_are_the_last_count():
    # op 263, then each analysis adds: 1182, 1780, 2845 (ngspice's count is cumulative)
    assert ngspice.newton_iterations((RUSAGE / "rusage_multi.log").read_text()) == 2845


def test_iterations_across_a_reset_add_up():
    # the same analyses with a reset after the op: 263 in the first circuit, 2582 in the second;
    # their sum is the run without the reset's, not 2582 (the last line) or 3108 (every line)
    assert ngspice.newton_iterations((RUSAGE / "rusage_reset.log").read_text()) == 263 + 2582 == 2845


@pytest.mark.parametrize("log, what", [("rusage_short.log", "after its last"),
                                       ("rusage_reset_short.log", "circuit 1 ran an analysis")])
def test_an_analysis_left_uncounted_fails(log, what):
    with pytest.raises(ngspice.SimulationError, match=what):
        ngspice.newton_iterations((RUSAGE / log).read_text())


def test_no_or_garbled_iteration_line_fails():
    with pytest.raises(ngspice.SimulationError, match="no 'Total iterations'"):
        ngspice.newton_iterations((CASES / "ngspice_clean.log").read_text())
    text = (RUSAGE / "rusage_multi.log").read_text().replace("Total iterations = 2845",
                                                             "Total iterations = 28x5")
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.newton_iterations(text)
    text = (RUSAGE / "rusage_multi.log").read_text().replace("Total iterations = 1780",
                                                             "Total iterations = 17")
    with pytest.raises(ngspice.SimulationError, match="falls"):
        ngspice.newton_iterations(text)


def _rc(tmp_path, name, rusage=True):
    d = tmp_path / name
    d.mkdir()
    (d / "rc.sp").write_text("rc\nV1 a 0 pwl(0 0 99.5p 0 100.5p 1)\nR1 a b 1k\nC1 b 0 1p\n"
                             ".control\nset num_threads=1\ntran 1p 2n 0 1p\n"
                             + ("rusage all\n" if rusage else "") + "quit\n.endc\n.end\n")
    return d / "rc.sp"


def test_run_costed_and_the_totals(tmp_path):
    from meas import pool
    t0 = ngspice.totals()
    decks = [_rc(tmp_path, f"r{k}") for k in range(3)]
    res = pool.run_all([(f"r{k}", ngspice.run_costed, (dk, dk.parent / "rc.log"))
                        for k, dk in enumerate(decks)], workers=2)
    t1 = ngspice.totals()
    for (text, cost), dk in zip(res, decks):
        assert cost.iterations == ngspice.newton_iterations(text) > 0
        assert cost.devices == 0 and cost.device_iterations == 0   # no transistor in an RC
        assert cost.cpu_s > 0
    # three runs in two threads, each counted once
    assert (t1.runs - t0.runs, t1.failed - t0.failed) == (3, 0)
    assert t1.iterations - t0.iterations == sum(c.iterations for _, c in res)
    assert t1.cpu_s - t0.cpu_s == pytest.approx(sum(c.cpu_s for _, c in res))
    # a deck without `rusage all` fails, and its process's CPU still counts (as a failed run)
    bad = _rc(tmp_path, "bad", rusage=False)
    with pytest.raises(ngspice.SimulationError, match="Total iterations"):
        ngspice.run_costed(bad, bad.parent / "rc.log")
    t2 = ngspice.totals()
    assert (t2.runs - t1.runs, t2.failed - t1.failed, t2.iterations) == (1, 1, t1.iterations)
    assert t2.cpu_s > t1.cpu_s


def test_point_cost_lines_known_answers(monkeypatch):
    monkeypatch.setattr(ngspice, "totals", lambda: ngspice.Totals(4, 0, 1000, 250_000, 30.0))
    monkeypatch.setattr(ngspice, "wall_seconds", lambda: 60.0)
    text = ngspice.point_cost_lines("this command", cpu_s=42.5)
    lines = text.splitlines()
    assert lines[0] == "detail: cpu_s_point 42.5 (this command)"
    assert lines[1].startswith("detail: dev_iter_point 250000 (4 ngspice runs, 1000 Newton")
    assert lines[2].startswith("detail: ngspice_cpu_s_point 30.0 ")
    assert lines[3].startswith("detail: outside_cpu_s_point 12.5 ")      # 42.5 less 30.0
    assert lines[4].startswith("detail: wall_s_point 60.0 ")
    monkeypatch.setattr(ngspice, "totals", lambda: ngspice.Totals(0, 0, 0, 0, 0.0))
    text = ngspice.point_cost_lines("x", cpu_s=7.0)
    assert "detail: dev_iter_point 0 (this command ran no ngspice)" in text
    assert "detail: outside_cpu_s_point 7.0 " in text


def test_wall_seconds_of_this_process():
    import time
    w0 = ngspice.wall_seconds()
    time.sleep(0.3)
    assert ngspice.wall_seconds() - w0 == pytest.approx(0.3, abs=0.05)
    assert w0 > 0
