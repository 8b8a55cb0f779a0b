"""The worst case's timing margin: the smallest side at the trained instants, whichever slicer and
side it is, and an error with no instant."""
import pytest

from bench import worst_case
from model.stateye import Margins

UI = 125e-12


def test_timing_margin_is_the_smallest_side_in_either_order():
    a = {"even": Margins(60e-12, 40e-12, 25e-12, 1e-20),
         "odd": Margins(62e-12, 30e-12, 35e-12, 1e-20)}
    v, at = worst_case.timing_margin(a, UI)
    assert v == pytest.approx(0.2) and at == "even slicer, right"
    b = {"even": Margins(60e-12, 25e-12, 40e-12, 1e-20),      # the same, sides swapped
         "odd": Margins(62e-12, 35e-12, 30e-12, 1e-20)}
    v, at = worst_case.timing_margin(b, UI)
    assert v == pytest.approx(0.2) and at == "even slicer, left"
    c = {"odd": a["even"], "even": a["odd"]}                  # slicers swapped
    v, at = worst_case.timing_margin(c, UI)
    assert v == pytest.approx(0.2) and at == "odd slicer, right"


def test_timing_margin_is_not_the_opening_and_goes_negative_outside_it():
    # an opening of 0.7 UI with the instant 0.1 UI off its centre: the margin is 0.25 UI
    m = {"even": Margins(0.0, 0.25 * UI, 0.45 * UI, 1e-20)}
    assert worst_case.timing_margin(m, UI)[0] == pytest.approx(0.25)
    m = {"even": Margins(0.0, -0.05 * UI, 0.75 * UI, 1e-3)}  # the instant left of the opening
    assert worst_case.timing_margin(m, UI)[0] == pytest.approx(-0.05)
    with pytest.raises(worst_case.WorstCaseError):
        worst_case.timing_margin({}, UI)


def test_load_run_names_what_is_missing(tmp_path):
    with pytest.raises(worst_case.WorstCaseError, match="header.spice"):
        worst_case.load_run(tmp_path, tmp_path)


def _record(corner, codes):
    rows = []
    for d, ok in codes:
        if ok:
            rows.append({"code": d, "ok": True, "eye_height_mv": 170.0, "eye_width_ui": 0.82,
                         "figures": {"pda_height_mv": 149.0, "pda_width_ui": 0.77,
                                     "noise_mv_rms": 2.3, "jitter_ps_rms": 1.14,
                                     "timing_margin_ui": 0.315, "bathtub_opening_ui": 0.70}})
        else:
            rows.append({"code": d, "ok": False, "error": "NoiseError: no level | found"})
    return {"corner": corner, "trained": {"vref": 25, "delay": 41}, "codes": rows}


def test_page_lists_failures_and_missing_corners(tmp_path):
    import json
    (tmp_path / "ss.json").write_text(json.dumps(_record("ss", [(40, False), (41, True)])))
    out = tmp_path / "page.md"
    rc = worst_case.main(["page", "--corners", "ss", "tt", "--records", str(tmp_path), "--run",
                          "make worst-case-codes", "--commit", "abc1234", "--page", str(out)])
    text = out.read_text()
    assert rc == 1                                     # a corner without its record fails
    assert "abc1234" in text and "Do not edit by hand" in text
    assert "2 codes run, 1 ended with their figures, 1 failed: codes 40" in text
    assert "| 40 | failed: NoiseError: no level / found |" in text
    assert "| 41 (trained) | ok | 170.0 x 0.820 | 149.0 x 0.770 | 2.300 | 1.140 | 0.315 | 0.700 |" \
        in text
    assert "## tt" in text and "Failed: no record" in text
    (tmp_path / "tt.json").write_text(json.dumps(_record("ss", [(0, True)])))   # wrong corner
    assert worst_case.main(["page", "--corners", "tt", "--records", str(tmp_path), "--run", "x",
                            "--commit", "y", "--page", str(out)]) == 1


def test_sweep_refuses_bad_codes(tmp_path):
    assert worst_case.main(["sweep", str(tmp_path), "--out", str(tmp_path / "r.json"),
                            "--codes", "10-70"]) == 2


def test_page_names_each_corners_run_and_commit(tmp_path):
    import json
    for c in ("tt", "ff"):
        (tmp_path / f"{c}.json").write_text(json.dumps(_record(c, [(41, True)])))
    out = tmp_path / "page.md"
    assert worst_case.main(["page", "--corners", "tt", "ff", "--records", str(tmp_path),
                            "--run", "tt=make a", "--run", "ff=make b", "--commit", "tt=111",
                            "--commit", "ff=222", "--page", str(out)]) == 0
    head = out.read_text().splitlines()[2]
    assert "`make a` at commit 111 (tt)" in head and "`make b` at commit 222 (ff)" in head
    assert worst_case.main(["page", "--corners", "tt", "ff", "--records", str(tmp_path),
                            "--run", "tt=make a", "--commit", "111", "--page", str(out)]) == 2


def test_sweep_records_a_failed_code_and_goes_on(tmp_path, monkeypatch):
    """A code whose worst case fails is recorded with its error, the next code still runs, and
    the record on disk holds every code done so far."""
    import json
    from types import SimpleNamespace
    from _synth import params
    from meas import noise
    from model.lane_model import LaneModel
    p = params()
    bu = SimpleNamespace(params=p, model=LaneModel(p),
                         trained=SimpleNamespace(vref=30, delay=20, wake={"cycles": 1}))
    corner = worst_case.characterise.Corner("tt", 0.7, tmp_path / "h", tmp_path / "n", tmp_path,
                                            tmp_path)
    monkeypatch.setattr(worst_case, "load_run", lambda run_dir, root: (corner, bu))
    monkeypatch.setattr(noise, "front", lambda *a: SimpleNamespace(cpu_s={"preamp": 1.0}))
    monkeypatch.setattr(worst_case, "r_pad_of", lambda p: 20.0)

    def evaluate(c, b, reye, nk, weye, fr):
        if b.trained.delay == 3:
            raise noise.NoiseError("no level found")
        return SimpleNamespace(figures={"pda_height_mv": 1.0}, cpu_s={"noise preamp": 1.0,
                                                                       "pda": 0.1})
    monkeypatch.setattr(worst_case, "evaluate", evaluate)
    rec = worst_case.sweep_codes(tmp_path, tmp_path / "out", [3, 4], tmp_path,
                                 tmp_path / "r.json")
    assert [r["ok"] for r in rec["codes"]] == [False, True]
    assert "NoiseError: no level found" in rec["codes"][0]["error"]
    assert rec["codes"][1]["cpu_s"] == {"pda": 0.1}      # the front's runs counted once, apart
    disk = json.loads((tmp_path / "r.json").read_text())
    assert disk["done"] and len(disk["codes"]) == 2
