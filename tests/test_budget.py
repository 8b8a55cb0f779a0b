"""The budget generator on a made-up run with known terms, and on missing or garbled input; the
trained instants of the worst case on a model with closed-form ones."""
import json
from pathlib import Path

import numpy as np
import pytest

from _synth import params
from bench import worst_case
from bench.logic import train
from model.lane_model import LaneModel
from report import budget

ROOT = Path(__file__).resolve().parent.parent


def _wc(h_ideal=280.0, pda=(250.0, 240.0, 230.0), widths=(0.9, 0.86, 0.8), noise_mv=2.0,
        jit_ps=1.0):
    """A model.json worst case whose heights (no crosstalk and no kick, no kick, both) and widths
    are given."""
    return {"pda": {"read_noxtalk_nokick": {"height_mv": pda[0], "width_ui": widths[0]},
                    "read_nokick": {"height_mv": pda[1], "width_ui": widths[1]},
                    "read": {"height_mv": pda[2], "width_ui": widths[2]}},
            "budget_terms": {"ideal_mv": h_ideal, "preamp_gain_at_vref": 2.5,
                             "vref_step_mv": 4.0},
            "noise": {"noise_mv_rms": noise_mv, "jitter_ps_rms": jit_ps},
            "stateye": {"q": 7.0, "timing_margin_ui": 0.3, "bathtub_opening_ui": 0.7,
                        "instants": {"even": {"left_ui": 0.4, "right_ui": 0.3},
                                     "odd": {"left_ui": 0.45, "right_ui": 0.25}}}}


def _write(p: Path, text: str) -> None:
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)


def _run(tmp_path, with_ff=True):
    """A sign-off run folder: offsets 10 / 12 / 9 mV and delay steps 5 / 6 / 4 ps at tt / ss /
    ff; the slicers' instants 7 and -10 ps from the eye's centre; the model's terms of _wc."""
    run = tmp_path / "run"
    rows = ["row,where,value,unit,netlist"]
    for c, off, st in (("tt", 10.0, 5.0), ("ss", 12.0, 6.0), ("ff", 9.0, 4.0)):
        rows += [f"slicer_offset,{c},{off},mV,schematic", f"delay_step,{c},{st},ps,schematic"]
    _write(run / "spec" / "values.csv", "\n".join(rows) + "\n")
    for c in budget.CORNERS:
        lane = {"read_slicers": {"even": {"from_eye_centre_ps": 7.0},
                                 "odd": {"from_eye_centre_ps": -10.0}}}
        _write(run / "spec" / "lane" / c / "lane.json", json.dumps(lane))
        m = {"eye_height_mv": 1.0}
        if c != "ff" or with_ff:
            m["worst_case"] = _wc()
        _write(run / "spec" / "model" / c / "model.json", json.dumps(m))
    return run


def test_budget_terms_add_up_to_known_margins(tmp_path):
    run = _run(tmp_path, with_ff=False)
    t = budget.gather(run, {})
    v = budget._v_rows(t["tt"])
    # 280 - 30 (ISI) - 10 (crosstalk) - 10 (kick) = 230; less 10 offset, 5 half step, 14 noise
    assert v[:5] == pytest.approx([280.0, -30.0, -10.0, -10.0, 230.0])
    assert v[5:] == pytest.approx([-10.0, -5.0, -14.0, 201.0])
    tt = budget._t_rows(t["tt"])
    # 0.5 - 0.05 - 0.02 - 0.03 = 0.4; less 2.5 ps, the worse skew 10 ps, 7 ps of jitter
    assert tt == pytest.approx([0.5, -0.05, -0.02, -0.03, 0.4, -0.02, -0.08, -0.056, 0.244])
    assert budget._v_rows(t["ff"]) is None
    text = budget.section(t, run, "abc1234", {})
    assert text.startswith(budget.BEGIN) and text.endswith(budget.END)
    assert "| **= margin left** | 201.0 | 199.0 | - |" in text
    assert "| less the slicers' kickback at its worst (PDA) | -10.0 | -10.0 | - |" in text
    assert "holds no worst-case figures" in text and "abc1234" in text


def test_missing_or_garbled_input_stops_and_writes_nothing(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "docs" / "plots").mkdir(parents=True)
    head = root / "docs" / "datasheet.head.md"
    head.write_text(f"# head\n\n{budget.BEGIN}\nold\n{budget.END}\n")
    monkeypatch.setattr(budget, "ROOT", root)
    run = _run(tmp_path)
    (run / "spec" / "lane" / "ss" / "lane.json").write_text("{")
    with pytest.raises(budget.BudgetError, match="garbled"):
        budget.write(run, "abc", {}, "tt")
    (run / "spec" / "lane" / "ss" / "lane.json").unlink()
    with pytest.raises(budget.BudgetError, match="missing"):
        budget.write(run, "abc", {}, "tt")
    run2 = _run(tmp_path / "b")
    with pytest.raises(budget.BudgetError, match="bathtub.json"):     # no plot data
        budget.write(run2, "abc", {}, "tt")
    assert head.read_text() == f"# head\n\n{budget.BEGIN}\nold\n{budget.END}\n"
    assert list((root / "docs" / "plots").iterdir()) == []
    (run2 / "spec" / "values.csv").write_text("row,where,value\nslicer_offset,tt,ten\n")
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.gather(run2, {})


def test_plots_from_a_run_folder(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "docs" / "plots").mkdir(parents=True)
    (root / "docs" / "datasheet.head.md").write_text(f"{budget.BEGIN}\n{budget.END}\n")
    monkeypatch.setattr(budget, "ROOT", root)
    run = _run(tmp_path)
    mdir = run / "spec" / "model" / "tt"
    d = np.arange(250.0, 500.0, 0.5)
    ber = 10.0 ** (-40 * np.exp(-((d - 370) / 60) ** 2))
    (mdir / "bathtub.json").write_text(json.dumps(
        {"delays_ps": d.tolist(), "ber": ber.tolist(), "instants_ps": {"even": 368, "odd": 371},
         "target": 1e-12, "corner": "tt", "sigma_v_mv": 2.0, "sigma_t_ps": 1.0}))
    trace = [["read alignment", 32, 32, 57], ["read centring", 2, 2, 8],
             ["read centring", 25, 14, 0], ["read check", 25, 14, 0]]
    (mdir / "bringup.json").write_text(json.dumps({"trained": {"trace": trace, "vref": 25,
                                                               "delay": 14}}))
    budget.write(run, "abc", {}, "tt")
    assert (root / "docs" / "plots" / "bathtub.png").stat().st_size > 1000
    assert (root / "docs" / "plots" / "training_trace.png").stat().st_size > 1000
    text = (root / "docs" / "datasheet.head.md").read_text()
    assert "margin left" in text
    # the bathtub's opening (0.7) and the worse side at the trained instants (0.25), not the
    # timing margin row's figure (0.3) as the opening
    assert "tt: 0.700 UI open at 1e-12, the worse side at the trained instants 0.250 UI" in text


def test_trained_instants_are_the_clock_edge_plus_the_sampling_instant():
    t_out = 60e-12 + 1e-12 * np.arange(64)
    m = LaneModel(params(v_hi=0.7, v_lo=0.3, t_out=t_out, t_sample=10e-12))
    e = m.read_eye(20, 12)
    inst = worst_case.trained_instants(m, 12, e.centre_delay)
    lat = m.p.chan_flight
    assert inst["even"] == pytest.approx(lat + t_out[12] + 10e-12, abs=1e-15)
    assert inst["odd"] == pytest.approx(lat + t_out[12] + 10e-12, abs=1e-15)


def test_the_warm_start_is_split_from_the_cold_trace():
    res = {"trained": 1, "pu": 1, "pd": 2, "tpu": 1, "vref": 3, "delay": 4, "align_bits": 5,
           "deser_latency_cycles": 5, "zq_fail": 0, "zq_fail_why": 0, "fail_step": "",
           "trace": [["read centring", 1, 2, 0, 10.0], ["read check", 1, 2, 0, 20.0],
                     ["read alignment", 1, 2, 0, 30.0]],
           "wake_trace_from": 2, "wake_cycles": 100, "wake_ns": 204.0, "wake_bursts": 1,
           "wake_trained": 1, "wake_vref": 3, "wake_delay": 4}
    t = train.to_trained(res)
    assert len(t.trace) == 2
    w = train.wake_of(res, [])
    assert w["cycles"] == 100 and len(w["trace"]) == 1
    assert "error" in train.wake_of(res, ["wake"])
    del res["wake_cycles"]
    assert "error" in train.wake_of(res, [])
