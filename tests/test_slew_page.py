"""docs/slew.md's generator on a made-up run folder: the tables from the bench's record, and a
missing commit, record or a log that disagrees with the record failing clearly."""
import json
from pathlib import Path

import pytest

from report import slew_page

FIG = {"write_errors": 0, "write_bits": 508, "monotonic": 1, "edge_ratio": 2.345,
       "impedance_error_pct": 1.5, "ssn_reduction_pct": 3.25}


def _run(tmp_path: Path, corner="tt", commit="abc1234", fig=FIG, printed=None) -> Path:
    d = tmp_path / corner
    p = d / "spec" / "slew" / corner
    p.mkdir(parents=True)
    burst = {k: 1.0 for k, _, _ in slew_page.COLUMNS}
    burst.update(errors=0, vrefdq_code=24, rise_ps=17.5, fall_ps=11.25)
    rec = {"codes": {"pu": 33, "pd": 34, "tpu": 33}, "figures": fig,
           "bursts": {str(s): dict(burst, rise_ps=17.5 + 10 * (3 - s)) for s in slew_page.SETTINGS},
           "impedance_ohm": {f"z_{k}_ohm_s{s}": 40.0 + s for s in slew_page.SETTINGS for k in ("pu", "pd")},
           "ssn": {"3": {"droop_mv": 100.0, "at_ns": 9.0, "vss_rise_mv": 300.0, "vddq_drop_mv": 200.0},
                   "0": {"droop_mv": 96.75, "at_ns": 9.5, "vss_rise_mv": 250.0, "vddq_drop_mv": 180.0}},
           "cpu_s_point": 1800.0}
    (p / "slew.json").write_text(json.dumps(rec))
    lines = [f"{k} = {v}" for k, v in (printed or fig).items()]
    (p / "command.log").write_text("detail: something\n" + "\n".join(lines) + "\n")
    if commit is not None:
        (tmp_path / f"{corner}.commit").write_text(commit + "\n")
    return d


def test_page_tables_from_a_run(tmp_path):
    page = tmp_path / "slew.md"
    page.write_text("head\n<!-- slew-runs:begin -->\nold\n<!-- slew-runs:end -->\ntail\n")
    assert slew_page.main(["--page", str(page), str(_run(tmp_path))]) == 0
    text = page.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith("tail\n")
    assert "at commit abc1234" in text and "30.0 CPU minutes" in text
    assert "| slew_range | slew.edge_ratio | at least 2 | 2.345 |" in text
    assert "| slew_write_bits | slew.write_bits | at least 508 | 508 |" in text
    # setting 0's rise is 30 ps slower than setting 3's, in the row of setting 0
    assert "| 3 | 0 |" in text and "| 47.50 |" in text.split("| 0 | 0 |")[1].split("\n")[0]
    assert "100.0 mV at setting 3" in text and "96.8 mV at setting 0" in text


def test_page_fails_on_a_missing_commit_or_a_log_that_disagrees(tmp_path):
    page = tmp_path / "slew.md"
    page.write_text("<!-- slew-runs:begin -->\n<!-- slew-runs:end -->\n")
    with pytest.raises(slew_page.PageError, match="commit"):
        slew_page.read_run(_run(tmp_path / "a", commit=None))
    with pytest.raises(slew_page.PageError, match="edge_ratio"):
        slew_page.read_run(_run(tmp_path / "b", printed={**FIG, "edge_ratio": 1.2}))
    with pytest.raises(slew_page.PageError, match="slew.json"):
        slew_page.read_run(tmp_path / "nothing")
    bad = _run(tmp_path / "c")
    rec = bad / "spec/slew/tt/slew.json"
    d = json.loads(rec.read_text())
    del d["bursts"]["2"]
    rec.write_text(json.dumps(d))
    with pytest.raises(slew_page.PageError, match="not a whole"):
        slew_page.read_run(bad)
    assert slew_page.main(["--page", str(page), str(_run(tmp_path / "d")),
                           str(_run(tmp_path / "e"))]) == 1          # two runs of tt


def test_edges_plot_draws_from_a_run_and_fails_without_one(tmp_path):
    import numpy as np
    from bench import slew
    from model import timing as lane
    from report import slew_plot
    from tests.test_slew_bench import pad_wave
    d = tmp_path / "point"
    d.mkdir()
    (d / "header.spice").write_text("* tt\n.param vdd=0.7\n.param cwire=1.5e-16\n")
    stream = [1] + slew.SER
    for s in slew_page.SETTINGS:
        t, v = pad_wave(stream, lane.T_CK0 - lane.UI, slew.T_STOP_BURST + 2e-12, 100e-12,
                        {1: (30 + 10 * (3 - s)) * 1e-12, 0: 20e-12})
        body = "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v))
        (d / f"burst_s{s}").mkdir()
        (d / f"burst_s{s}" / f"burst_s{s}.dat").write_text("time v(pad)\n" + body + "\n")
    times, _ = slew_plot.load(d, 0.7)
    assert times[0]["rise_ps"] == pytest.approx(0.6 * 60, abs=0.1)       # 20-80 % of a 60 ps ramp
    assert times[3]["fall_ps"] == pytest.approx(0.6 * 20, abs=0.1)
    assert slew_plot.main([str(d), str(tmp_path / "edges.png"), "--run", "x", "--commit", "y"]) == 0
    assert (tmp_path / "edges.png").stat().st_size > 1000
    (d / "burst_s1" / "burst_s1.dat").unlink()
    assert slew_plot.main([str(d), str(tmp_path / "e2.png"), "--run", "x", "--commit", "y"]) == 1
    assert not (tmp_path / "e2.png").exists()
    (d / "header.spice").unlink()
    assert slew_plot.main([str(d), str(tmp_path / "e3.png"), "--run", "x", "--commit", "y"]) == 1


def test_page_names_another_run_when_given(tmp_path):
    page = tmp_path / "slew.md"
    page.write_text("<!-- slew-runs:begin -->\n<!-- slew-runs:end -->\n")
    run = "`bash .ci/run` (the sign-off run's slew point at {c})"
    assert slew_page.main(["--page", str(page), "--run", run, str(_run(tmp_path))]) == 0
    text = page.read_text()
    assert "Run: `bash .ci/run` (the sign-off run's slew point at tt) at commit abc1234" in text
    assert "make slew-edges" not in text
