"""report.driver_page: the driver edges table from run folders (known answers, both orders, bad input)."""
from pathlib import Path

import pytest

from report import driver_page as dp

BASE = {"seeds": 0, "nominal_pad_rise_delay_ps": 130.0, "nominal_pad_fall_delay_ps": 131.0,
        "nominal_pad_skew_ps": 1.0, "nominal_dead_rise_ps": 19.0, "nominal_dead_fall_ps": 39.0,
        "worst_overlap_ps": 0.0, "nominal_crowbar_ma": 0.0002, "worst_pu_on_min_ps": 66.0,
        "worst_pd_on_min_ps": 91.0}


def _run(tmp: Path, name: str, corner: str, slew: int, rise: float, fall: float, **over) -> Path:
    d = tmp / name / "spec/drv_edges" / corner
    d.mkdir(parents=True)
    fig = dict(BASE, slew=slew, nominal_t_rise_ps=rise, nominal_t_fall_ps=fall, **over)
    d.joinpath("command.log").write_text("detail: seed 0: x 1\n" + "".join(f"{k} = {v}\n" for k, v in fig.items()))
    return tmp / name


def test_ratio_and_monotonic_known_answer(tmp_path):
    # fastest mean (10 + 20) / 2 = 15, slowest (30 + 30) / 2 = 30: 2.00
    edges = {3: (10, 20), 2: (12, 22), 1: (15, 25), 0: (30, 30)}
    runs = {}
    for s, (r, f) in edges.items():
        c, code, fig = dp.read_run(_run(tmp_path, f"tt{s}", "tt", s, r, f))
        runs[(c, code)] = fig
    out = dp.ratios(runs)
    assert out == ["- tt: slowest over fastest 2.00; both edges slower at every step from 3 to 0: yes"]
    # a rise that shrinks at one step is not monotonic, in either position
    runs[("tt", 2)]["nominal_t_rise_ps"] = 9.0
    assert out != dp.ratios(runs) and dp.ratios(runs)[0].endswith("no")
    runs[("tt", 2)]["nominal_t_rise_ps"] = 12.0
    runs[("tt", 1)]["nominal_t_fall_ps"] = 21.0
    assert dp.ratios(runs)[0].endswith("no")


def test_crowbar_in_microamps_and_rows_in_code_order(tmp_path):
    runs = {}
    for s in (0, 3):
        c, code, fig = dp.read_run(_run(tmp_path, f"ss{s}", "ss", s, 10 + s, 20))
        runs[(c, code)] = fig
    t = dp.table(runs)
    assert t[2].startswith("| ss | 3 |") and t[3].startswith("| ss | 0 |")
    assert "| 0.2 |" in t[2]   # 0.0002 mA = 0.2 uA


def test_bad_inputs_fail_clearly(tmp_path):
    with pytest.raises(dp.PageError, match="expected one"):
        dp.read_run(tmp_path)
    p = _run(tmp_path, "a", "tt", 3, 10, 20)
    log = p / "spec/drv_edges/tt/command.log"
    log.write_text(log.read_text().replace("nominal_t_fall_ps = 20\n", ""))
    with pytest.raises(dp.PageError, match="nominal_t_fall_ps"):
        dp.read_run(p)
    q = _run(tmp_path, "b", "tt", 3, 10, 20, seeds=30)
    with pytest.raises(dp.PageError, match="mismatch seeds"):
        dp.read_run(q)
    r = _run(tmp_path, "c", "tt", 3, 10, 20)
    log = r / "spec/drv_edges/tt/command.log"
    log.write_text(log.read_text().replace("slew = 3", "slew = fast"))
    with pytest.raises(dp.PageError, match="not a number"):
        dp.read_run(r)


def test_page_written_only_from_every_run(tmp_path):
    page = tmp_path / "driver.md"
    page.write_text("# head\n<!-- driver-edges:begin -->\nold\n<!-- driver-edges:end -->\ntail\n")
    a = _run(tmp_path, "a", "tt", 3, 10, 20)
    b = _run(tmp_path, "b", "tt", 3, 11, 20)
    assert dp.main(["--page", str(page), "--run", "x", str(a), str(b)]) == 1
    assert "old" in page.read_text()
    assert dp.main(["--page", str(page), "--run", "x", str(a)]) == 0
    text = page.read_text()
    assert "old" not in text and "| tt | 3 |" in text and text.endswith("tail\n")
