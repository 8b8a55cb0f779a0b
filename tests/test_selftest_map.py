"""The self-test map: the trained point's margins and the five points on small maps with known
answers, the RTL-against-Python check on a made-up table, and the page's generator on good, failed,
missing and garbled run folders."""
import json
from pathlib import Path

import numpy as np
import pytest

from bench import selftest_map as S
from report import selftest_map as R


def _line(lo, hi, n=64):
    e = np.ones(n, dtype=int)
    e[lo:hi + 1] = 0
    return e


def _box(v_lo, v_hi, d_lo, d_hi, n=64):
    m = np.full((n, n), 5, dtype=int)
    m[v_lo:v_hi + 1, d_lo:d_hi + 1] = 0
    return m


# --- margins ------------------------------------------------------------------------------------

def test_margin_to_the_nearer_erring_code_in_both_orders():
    # clean from 10 to 30: from 14 the nearer erring code is 9 (5 codes), from 27 it is 31 (4)
    assert S.run_margin(_line(10, 30), 14) == 5
    assert S.run_margin(_line(10, 30), 27) == 4
    a = _line(10, 30)
    assert S.run_margin(a, 20) == S.run_margin(a[::-1], 63 - 20) == 11


def test_margin_at_the_code_ranges_end_counts_one_past_it():
    assert S.run_margin(_line(0, 40), 3) == 4          # no erring code below: 3 + 1
    assert S.run_margin(_line(20, 63), 60) == 4        # none above: 64 - 60
    assert S.run_margin(_line(0, 40), 38) == 3         # the erring code 41 is nearer


def test_margin_on_a_line_with_no_error():
    z = np.zeros(64, dtype=int)
    assert S.run_margin(z, 10) == 11
    assert S.run_margin(z, 50) == 14


def test_margin_of_a_code_off_the_line_is_an_error():
    with pytest.raises(ValueError):
        S.run_margin(_line(0, 40), 64)


# --- the five points ----------------------------------------------------------------------------

def test_points_on_a_box_with_unequal_distances_in_both_orders():
    m = _box(10, 40, 5, 30)
    # Vref: 20 codes down, 10 up; delay: 7 down, 18 up
    p = S.pick_points(m, 30, 12)
    assert p == {"centre": (30, 12), "vref_low": (10, 12), "vref_high": (40, 12),
                 "delay_low": (30, 5), "delay_high": (30, 30)}
    # the other order: Vref 5 down, 25 up; delay 20 down, 5 up
    p = S.pick_points(m, 15, 25)
    assert (p["vref_low"], p["vref_high"], p["delay_low"], p["delay_high"]) == \
        ((10, 25), (40, 25), (15, 5), (15, 30))


def test_points_follow_the_trained_lines_not_the_region_or_an_island():
    m = _box(10, 40, 5, 30)
    m[41:50, 12] = 0          # the region bulges upward at delay 12 only
    m[30, 31] = 3             # an erring code, then a passing island beyond it
    m[30, 32:45] = 0
    p = S.pick_points(m, 30, 12)
    assert p["vref_high"] == (49, 12)       # along delay 12 the run goes on to 49
    assert p["delay_high"] == (30, 30)      # the island beyond code 31 is not the run
    p = S.pick_points(m, 30, 20)
    assert p["vref_high"] == (40, 20)


def test_points_at_the_code_ranges_end():
    m = _box(20, 63, 0, 25)
    p = S.pick_points(m, 40, 10)
    assert p["vref_high"] == (63, 10) and p["delay_low"] == (40, 0)
    assert p["vref_low"] == (20, 10) and p["delay_high"] == (40, 25)


def test_points_on_a_map_with_no_error():
    p = S.pick_points(np.zeros((64, 64), dtype=int), 25, 14)
    assert p == {"centre": (25, 14), "vref_low": (0, 14), "vref_high": (63, 14),
                 "delay_low": (25, 0), "delay_high": (25, 63)}


def test_an_erring_trained_point_is_an_error():
    m = _box(10, 40, 5, 30)
    with pytest.raises(ValueError, match="errors"):
        S.pick_points(m, 50, 12)


# --- the RTL's map against the Python map -------------------------------------------------------

class _Table:
    """A made-up table: four code pairs, streams of the sent bits after a lead of `lead` bits."""

    def __init__(self, sent, lead, flips):
        self.sent = list(sent)
        self.streams = [[None, None], [None, None]]
        self.errors = np.zeros((2, 2), dtype=int)
        self.offsets = np.zeros((2, 2), dtype=int)
        for (v, d), pos in flips.items():
            s = np.array([1] * lead + self.sent + [1] * 8, dtype=np.int8)
            for j in pos:
                s[lead + j] ^= 1
            self.streams[v][d] = s
            self.offsets[v, d], self.errors[v, d] = S.best_alignment(
                s.astype(np.int64), np.asarray(self.sent))


def test_compare_finds_each_kind_of_point():
    from bench.logic.refcheck import burst_counts
    from model import prbs
    sent = prbs.prbs7(127, 0x7F)
    lead = 13
    t = _Table(sent, lead, {(0, 0): [], (0, 1): [7], (1, 0): [60], (1, 1): [60]})
    pts = []
    for v, d in ((0, 0), (0, 1), (1, 0), (1, 1)):
        bits, errs = burst_counts(t.streams[v][d].tolist(), lead)
        pts.append((v, d, errs, bits))
    pts[3] = (1, 1, 0, pts[3][3])           # an RTL that missed the error at bit 60
    mism, dis, other = S.compare(t, pts, lead)
    assert [m[:2] for m in mism] == [(1, 1)]          # its counts are not the reference's
    assert [x[:2] for x in dis] == [(1, 1)]           # and it passes where the model errs
    assert other == []                                # every point at the trained framing
    assert pts[1][2] == 1 and pts[2][2] == 1          # bits 7 and 60: each counted once
    # A point framed one bit later on the model (its best offset 14): the RTL must fail there; a
    # pass is a disagreement, a failure where the model passes is the next bit's eye.
    t.offsets[0, 0] = lead + 1
    mism, dis, other = S.compare(t, [(0, 0, 0, 127)], lead)
    assert [x[:2] for x in dis] == [(0, 0)]
    _, dis, other = S.compare(t, [(0, 0, 5, 127)], lead)
    assert dis == [] and other == [(0, 0)]


def test_margin_reaching_the_range_end_is_flagged():
    line = np.zeros(64, dtype=int)
    line[40:] = 3                                      # errors from code 40 up; none below
    assert S.run_margin(line, 10) == 11                # to one past code 0: a lower bound
    assert S.margin_reaches_end(line, 10)
    assert "map_delay_margin_codes >= 11" in S.margin_text("map_delay_margin_codes", line, 10,
                                                           "delay")
    assert S.run_margin(line, 35) == 5 and not S.margin_reaches_end(line, 35)
    assert S.margin_text("m", line, 35, "delay") is None
    line2 = np.zeros(64, dtype=int)
    line2[:5] = 1                                      # errors below only; the top is clean
    assert S.run_margin(line2, 60) == 4 and S.margin_reaches_end(line2, 60)
    assert S.run_margin(line2, 10) == 6 and not S.margin_reaches_end(line2, 10)
    line3 = np.zeros(8, dtype=int)
    line3[0] = 1                                       # a tie: 3 codes to the error and the end
    assert S.run_margin(line3, 3) == 3 and not S.margin_reaches_end(line3, 3)


# --- the generator ------------------------------------------------------------------------------

def _runs(tmp_path, emap=None, trained=(30, 12), status=None, t_errs=None):
    emap = _box(10, 40, 5, 30) if emap is None else emap
    pts = S.pick_points(emap, *trained)
    runs = []
    for k in S.POINTS:
        v, d = pts[k]
        mp = S.MapPoint(name=k, vref=v, delay=d, trained_vref=trained[0],
                        trained_delay=trained[1], align_bits=13,
                        points={n: list(p) for n, p in pts.items()},
                        vref_run=list(S.passing_run(emap[:, trained[1]], trained[0])),
                        delay_run=list(S.passing_run(emap[trained[0], :], trained[1])),
                        at_range_end=False, model_read_errors=0,
                        model_map_errors=int(emap[v, d]), model_map=emap.tolist())
        st = (status or {}).get(k, "done")
        if st == "done":
            mp.done((t_errs or {}).get(k, 0), 127, 0, 150.0, 0.8, 155.0, 0.82, 660.0)
        elif st == "failed":
            mp.failed("ngspice aborted (timestep too small)")
        run = tmp_path / "runs" / k
        (run / R.POINT_DIR).mkdir(parents=True)
        mp.save(run / R.POINT_FILE)
        (run / R.CMD_FILE).write_text(f"cd /x && bash -e -o pipefail -c '.venv/bin/python -m "
                                      f"bench.lane --max-step-ps 2 --map-point {k}'\n")
        runs.append(run)
    return runs


def _outs(tmp_path):
    (tmp_path / "docs/plots").mkdir(parents=True)
    return tmp_path / "docs/selftest-map.md", tmp_path / "docs/plots/selftest_map.png"


def _main(runs, md, png):
    return R.main([str(r) for r in runs] + ["--commit", "abc1234", "--out", str(md),
                                            "--plot", str(png)])


def _fake_bits(d):
    """Erring bits as the waveforms would give them (the made-up runs have no lane.dat)."""
    t = list(range(d["transistor_read_errors"]))
    beyond = None if d["name"] == "centre" else ((d["vref"] + 1, d["delay"]), [13, 25])
    return {"transistors": t, "model": [], "beyond": beyond}


def test_page_lists_every_point_failures_and_disagreements_too(tmp_path, monkeypatch):
    monkeypatch.setattr(R, "error_bits", _fake_bits)
    runs = _runs(tmp_path, status={"vref_low": "failed"}, t_errs={"delay_high": 3})
    md, png = _outs(tmp_path)
    assert _main(runs, md, png) == 0
    text = md.read_text()
    assert png.stat().st_size > 1000
    for k in S.POINTS:
        assert f"| {k} |" in text
    assert "FAILED: ngspice aborted" in text
    assert "differ (+3)" in text
    assert "3 of 5 points" in text              # centre, vref_high, delay_low agree
    assert "prove no low error rate" in text and "abc1234" in text
    assert "Vref 10..40" in text and "delay 5..30" in text
    assert "| 0, 1, 2; none |" in text                 # delay_high's three erring bits
    assert "errs at bits 13, 25" in text
    assert str(tmp_path) not in text          # runs outside the project are named RUN, never by path


def test_a_done_point_without_its_model_or_waveforms_is_an_error_and_nothing_is_written(
        tmp_path, capsys):
    runs = _runs(tmp_path)
    md, png = _outs(tmp_path)
    assert _main(runs, md, png) == 1
    assert "no model_params.json" in capsys.readouterr().err
    for r in runs:
        (r / R.POINT_DIR / "model_params.json").write_text("{}")
    assert _main(runs, md, png) == 1
    assert "does not load" in capsys.readouterr().err
    case = json.loads((Path(__file__).parent / "cases/lane_model_tt.json").read_text())
    for r in runs:
        (r / R.POINT_DIR / "model_params.json").write_text(json.dumps(case["params"]))
    assert _main(runs, md, png) == 1
    assert "lane.dat" in capsys.readouterr().err
    assert not md.exists() and not png.exists()


def test_a_missing_run_folder_is_an_error_and_nothing_is_written(tmp_path, capsys):
    runs = _runs(tmp_path)
    md, png = _outs(tmp_path)
    runs[2] = tmp_path / "runs" / "nowhere"
    assert _main(runs, md, png) == 1
    assert "does not exist" in capsys.readouterr().err
    assert not md.exists() and not png.exists()
    assert list((tmp_path / "docs").rglob("*")) == [tmp_path / "docs/plots"]


def test_a_garbled_or_incomplete_run_folder_is_an_error_and_nothing_is_written(tmp_path, capsys):
    md, png = _outs(tmp_path)
    runs = _runs(tmp_path)
    (runs[1] / R.POINT_FILE).write_text('{"name": "vref_low", "vref": ')
    assert _main(runs, md, png) == 1
    assert "garbled" in capsys.readouterr().err
    d = json.loads((runs[3] / R.POINT_FILE).read_text())
    (runs[1] / R.POINT_FILE).write_text(json.dumps({k: v for k, v in d.items()
                                                    if k != "model_read_errors"}))
    assert _main(runs, md, png) == 1
    (runs[1] / R.POINT_FILE).unlink()
    assert _main(runs, md, png) == 1
    assert f"no {R.POINT_FILE}" in capsys.readouterr().err
    assert not md.exists() and not png.exists()


def test_runs_from_different_maps_or_a_point_twice_are_errors(tmp_path, capsys):
    md, png = _outs(tmp_path)
    runs = _runs(tmp_path)
    other = _runs(tmp_path / "b", emap=_box(10, 41, 5, 30))
    assert _main(runs[:4] + other[4:], md, png) == 1
    assert "differ in model_map" in capsys.readouterr().err
    assert _main(runs + runs[:1], md, png) == 1
    assert "comes twice" in capsys.readouterr().err
    assert _main(runs[:4], md, png) == 1
    assert "delay_high" in capsys.readouterr().err
    assert not md.exists() and not png.exists()
