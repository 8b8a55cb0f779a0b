"""The cost report: every figure judged against 2 %, zeros, and missing or garbled runs."""
import json

import pytest

from report import lane_cost

BASE = {"errors": 0, "write_errors": 0, "read_errors": 0, "eye_height_mv": 190.0,
        "eye_width_ui": 0.79, "write_eye_height_mv": 55.0, "write_eye_width_ui": 0.46,
        "write_mask_margin_mv": 24.0, "write_mask_margin_ui": 0.06, "energy_pj_per_bit": 0.382,
        "latency_pad_to_demux_ns": 0.813, "pad_rise_delay_ps": 110.0, "pad_fall_delay_ps": 150.0,
        "bits": 254}
LOG = ("Transient analysis time = {cpu}\nTransient timepoints = 41740\nRejected timepoints = 1\n"
       "Maximum ngspice program size =   45.812 MB.\n")


def _run(path, max_step_ps, cpu, **changes):
    path.mkdir()
    (path / "lane.json").write_text(json.dumps(BASE | changes))
    (path / "run.log").write_text(LOG.format(cpu=cpu))
    (path / "run.sp").write_text(f"* lane\ntran 1.000e-12 3.900000e-08 0 {max_step_ps}e-12 uic\n")
    return lane_cost.read_run(path)


def test_all_under_2_pct_adopted(tmp_path):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, eye_height_mv=190.0 * 0.981, pad_fall_delay_ps=150.0 * 1.019)
    assert (a.max_step_ps, b.max_step_ps) == (1.0, 2.0)
    assert a.cost["Maximum ngspice program size"] == pytest.approx(45.812)
    rows, ok = lane_cost.table(a, b)
    assert ok and len(rows) == 2 + len(lane_cost.FIGURES)
    text = lane_cost.render(a, b, "abc1234")
    assert "is adopted" in text and "| CPU time a bit (254 bits) | s | 6.3 | 3.66 |" in text


@pytest.mark.parametrize("key", ["eye_height_mv", "pad_fall_delay_ps"])   # first and last judged
@pytest.mark.parametrize("sign", [1, -1])
def test_one_figure_over_2_pct_refuses(tmp_path, key, sign):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, **{key: BASE[key] * (1 + sign * 0.021)})
    rows, ok = lane_cost.table(a, b)
    assert not ok
    assert sum(r.endswith("| NO |") for r in rows) == 1
    assert "is not adopted, and the lane keeps 1 ps" in lane_cost.render(a, b, "abc1234")


def test_zero_figures():
    assert lane_cost.change_pct(0, 0) == 0.0
    assert lane_cost.change_pct(0, 1) is None
    assert lane_cost.change_pct(-50.0, -49.0) == pytest.approx(2.0)   # of |a|, sign of the move


def test_errors_appearing_refuses(tmp_path):
    a = _run(tmp_path / "a", 1, 1600.0)
    b = _run(tmp_path / "b", 2, 930.0, errors=1, write_errors=1)
    rows, ok = lane_cost.table(a, b)
    assert not ok and "no ratio (0 before)" in "".join(rows)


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
    (a / "run.log").write_text(LOG.format(cpu=1))
    (a / "run.sp").write_text("tran 1p 39n\n")
    with pytest.raises(lane_cost.CostError, match="tran"):
        lane_cost.read_run(a)
