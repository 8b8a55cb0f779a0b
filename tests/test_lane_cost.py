"""The cost report: every figure judged against 2 %, zeros, the decks' differences, and missing or
garbled runs."""
import json

import pytest

from report import lane_cost

BASE = {"errors": 0, "write_errors": 0, "read_errors": 0, "eye_height_mv": 190.0,
        "eye_width_ui": 0.79, "write_eye_height_mv": 55.0, "write_eye_width_ui": 0.46,
        "write_mask_margin_mv": 24.0, "write_mask_margin_ui": 0.06, "energy_pj_per_bit": 0.382,
        "latency_pad_to_demux_ns": 0.813, "pad_rise_delay_ps": 110.0, "pad_fall_delay_ps": 150.0,
        "bits": 254, "height_error_pct": 1.9, "vref_error_rx_en_mv": 0.04}
LOG = ("Transient analysis time = {cpu}\nTransient timepoints = {points}\n"
       "Transient iterations = {iters}\nTransient iterations for the last time point = 0\n"
       "Rejected timepoints = 1\nMaximum ngspice program size =   45.812 MB.\n")
CK0 = "xck0 ck0 0 bench_clk per=5.000000e-10 td={td} tr=2.000000e-11 rs=100"
CELLS = (".subckt rx_demux a b\nNm1 a b 0 0 nmos_lvt nfin=1\nNm2 a b 0 0 nmos_lvt nfin=1\n"
         "Cw a 0 1f\n.ends rx_demux\n.subckt rx_preamp a b\nNp1 a b 0 0 nmos_lvt nfin=1\n"
         ".ends rx_preamp\n")


def _run(path, max_step_ps, cpu, points=41740, iters=129000, stop="3.900000e-08", cells=CELLS,
         td="1.490000e-09", **changes):
    path.mkdir()
    (path / "lane.json").write_text(json.dumps(BASE | changes))
    (path / "run.log").write_text(LOG.format(cpu=cpu, points=points, iters=iters))
    (path / "run.sp").write_text(f"* lane\n{CK0.format(td=td)}\n.options klu\n"
                                 f"tran 1.000e-12 {stop} 0 {max_step_ps}e-12 uic\n")
    (path / "cells.spice").write_text(cells)
    return lane_cost.read_run(path)


def test_all_under_2_pct_adopted(tmp_path):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, points=20000, iters=64000, stop="3.765000e-08", td="4.9e-10",
             cells=CELLS.replace("Nm2 a b 0 0 nmos_lvt nfin=1\n", ""),
             eye_height_mv=190.0 * 0.981, pad_fall_delay_ps=150.0 * 1.019)
    assert (a.max_step_ps, b.max_step_ps) == (1.0, 2.0)
    assert (a.stop_ns, b.stop_ns) == (pytest.approx(39.0), pytest.approx(37.65))
    assert (a.write_start_ns, b.write_start_ns) == (pytest.approx(2.0), pytest.approx(1.0))
    assert a.cost["Maximum ngspice program size"] == pytest.approx(45.812)
    assert a.cost["Transient iterations"] == 129000          # not the last time point's line
    assert (a.devices, b.devices) == ({"rx_demux": 2, "rx_preamp": 1},
                                      {"rx_demux": 1, "rx_preamp": 1})
    rows, ok = lane_cost.table([a, b])
    assert ok and len(rows) == 2 + len(lane_cost.FIGURES)
    text = lane_cost.render([a, b], ["abc1234", "def5678"])
    assert "deck B is adopted" in text
    assert "| CPU time a bit (254 bits) | s | 6.3 | 3.66 | 0.581 |" in text
    assert "| iterations a time point |  | 3.09 | 3.2 | 1.035 |" in text
    assert "| devices of rx_demux | 2 | 1 |" in text and "devices of rx_preamp" not in text
    assert "| end of the transient | 39 ns | 37.65 ns |" in text
    assert "| write burst's first window at the mux | 2 ns | 1 ns |" in text
    assert "| model against transistors, read eye width | % | - | - |" in text   # missing: '-'
    assert "commit abc1234" in text and "commit def5678" in text


@pytest.mark.parametrize("key", ["eye_height_mv", "pad_fall_delay_ps"])   # first and last judged
@pytest.mark.parametrize("sign", [1, -1])
def test_one_figure_over_2_pct_refuses(tmp_path, key, sign):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, **{key: BASE[key] * (1 + sign * 0.021)})
    rows, ok = lane_cost.table([a, b])
    assert not ok
    assert sum(r.endswith("| NO |") for r in rows) == 1
    assert "deck B is not adopted" in lane_cost.render([a, b], ["abc1234", "abc1234"])


def test_details_are_not_judged(tmp_path):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, height_error_pct=5.0, vref_error_rx_en_mv=-3.0)
    assert lane_cost.table([a, b])[1]
    assert "deck B is adopted" in lane_cost.render([a, b], ["x", "y"])


def test_zero_figures():
    assert lane_cost.change_pct(0, 0) == 0.0
    assert lane_cost.change_pct(0, 1) is None
    assert lane_cost.change_pct(-50.0, -49.0) == pytest.approx(2.0)   # of |a|, sign of the move


def test_errors_appearing_refuses(tmp_path):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, errors=1, write_errors=1)
    rows, ok = lane_cost.table([a, b])
    assert not ok and "no ratio (0 before)" in "".join(rows)


def test_cell_devices():
    assert lane_cost.cell_devices(CELLS) == {"rx_demux": 2, "rx_preamp": 1}
    with pytest.raises(lane_cost.CostError, match="not closed"):
        lane_cost.cell_devices(".subckt x a\nN1 a a 0 0 nmos_lvt\n")
    with pytest.raises(lane_cost.CostError, match=".ends without"):
        lane_cost.cell_devices(".ends x\n")


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(lane_cost.CostError, match="missing"):
        lane_cost.read_run(tmp_path / "none")
    a = tmp_path / "a"
    _run(a, 1, 1600.0)
    (a / "lane.json").write_text("{not json")
    with pytest.raises(lane_cost.CostError, match="not JSON"):
        lane_cost.read_run(a)
    (a / "lane.json").write_text(json.dumps({k: v for k, v in BASE.items() if k != "eye_width_ui"}))
    with pytest.raises(lane_cost.CostError, match="eye_width_ui"):
        lane_cost.read_run(a)
    (a / "lane.json").write_text(json.dumps(BASE))
    (a / "run.log").write_text("Transient analysis time = 12\n")
    with pytest.raises(lane_cost.CostError, match="Transient timepoints"):
        lane_cost.read_run(a)
    (a / "run.log").write_text(LOG.format(cpu=1, points=10, iters=20).replace(
        "Transient iterations = 20\n", ""))
    with pytest.raises(lane_cost.CostError, match="Transient iterations"):
        lane_cost.read_run(a)
    (a / "run.log").write_text(LOG.format(cpu=1, points=10, iters=20))
    (a / "run.sp").write_text("tran 1p 39n\n")
    with pytest.raises(lane_cost.CostError, match="tran"):
        lane_cost.read_run(a)
    (a / "run.sp").write_text(CK0.format(td="1.49e-09") + "\ntran 1.000e-12 3.9x-08 0 1e-12 uic\n")
    with pytest.raises(lane_cost.CostError, match="unreadable time"):
        lane_cost.read_run(a)
    (a / "run.sp").write_text("tran 1.000e-12 3.9e-08 0 1e-12 uic\n")
    with pytest.raises(lane_cost.CostError, match="xck0"):
        lane_cost.read_run(a)
    (a / "run.sp").write_text(CK0.format(td="1.49e-09") + "\ntran 1.000e-12 3.9e-08 0 1e-12 uic\n")
    (a / "cells.spice").unlink()
    with pytest.raises(lane_cost.CostError, match="cells.spice is missing"):
        lane_cost.read_run(a)


def test_main_writes_nothing_on_error(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_cost, "ROOT", tmp_path)
    (tmp_path / "docs").mkdir()
    assert lane_cost.main([str(tmp_path / "none"), "a", str(tmp_path / "none"), "b"]) == 1
    assert not (tmp_path / "docs" / "cost.md").exists()
    assert lane_cost.main(["only", "two"]) == 2
    assert lane_cost.main(["a", "1", "b", "2", "odd"]) == 2
    _run(tmp_path / "a", 1, 1600.0)
    _run(tmp_path / "b", 2, 930.0)
    assert lane_cost.main([str(tmp_path / "a"), "c1", str(tmp_path / "b"), "c2"]) == 0
    assert "deck B is adopted" in (tmp_path / "docs" / "cost.md").read_text()


def test_last_run_judged_against_each_earlier(tmp_path):
    # C within 2 % of A but 2.5 % off B (or the other way round): not adopted either way
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 1, 1500.0, write_mask_margin_ui=0.06 * 1.01)
    c = _run(tmp_path / "c", 2, 900.0, write_mask_margin_ui=0.06 * 1.01 * 0.975)
    rows, ok = lane_cost.table([a, b, c])
    assert not ok and sum(r.endswith("| NO |") for r in rows) == 1
    row = next(r for r in rows if r.startswith("| write mask margin, width"))
    assert "| -1.52 % | -2.50 % | NO |" in row
    rows, ok = lane_cost.table([b, a, c])
    assert not ok
    c2 = _run(tmp_path / "c2", 2, 900.0, write_mask_margin_ui=0.06 * 1.005)
    assert lane_cost.table([a, b, c2])[1]
    text = lane_cost.render([a, b, c2], ["x", "y", "z"])
    assert "deck C is adopted" in text and "| C against A | C against B |" in text
    assert "| CPU time a bit (254 bits) | s | 6.3 | 5.91 | 3.54 | 0.562 |" in text
    with pytest.raises(lane_cost.CostError, match="two to eight"):
        lane_cost.render([a], ["x"])


def test_page_names_runs_by_commit_and_point_not_folder(tmp_path):
    for d in ("keep", "other"):
        (tmp_path / d / "spec" / "lane").mkdir(parents=True)
    a = _run(tmp_path / "keep" / "spec" / "lane" / "tt", 1.0, 900.0)
    b = _run(tmp_path / "other" / "spec" / "lane" / "tt_cwire_1.5e-16", 2.0, 500.0)
    text = lane_cost.render([a, b], ["abc1234", "def5678"])
    assert str(tmp_path) not in text
    assert "- A: commit abc1234, its lane point tt\n" in text
    assert "- B: commit def5678, its lane point tt_cwire_1.5e-16\n" in text
    assert "`python -m report.lane_cost RUN_A abc1234 RUN_B def5678`" in text
