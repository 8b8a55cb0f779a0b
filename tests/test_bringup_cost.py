"""The bring-up's cost page generator on made-up run folders with known answers, and its failures
on missing or garbled input."""
import json

import pytest

from report import bringup_cost as bc

CODES = {"pu": 33, "pd": 33, "tpu": 33, "vref": 24, "delay": 52, "align_bits": 12}
EYES = {"eye_height_mv": 200.0, "eye_width_ui": 0.8, "write_eye_height_mv": 100.0,
        "write_eye_width_ui": 0.85}


def _log(points, iters):
    return f"Total iterations = {iters}\nTransient timepoints = {points}\nRejected timepoints = 0\n"


def _run(tmp_path, name, strobe, cpu_strobe, codes=None, eyes=None, point_cpu=500.0):
    d = tmp_path / name
    (d / "zq").mkdir(parents=True)
    (d / "char/strobe").mkdir(parents=True)
    (d / "char/vref").mkdir(parents=True)
    cpu = {"zq_replica": 10.0, "zq_comparator": 50.0, "vref": 20.0, "strobe": cpu_strobe}
    (d / "bringup.json").write_text(json.dumps({"cpu_s": cpu, "trained": codes or CODES}))
    (d / "model.json").write_text(json.dumps(eyes or EYES))
    (d / "command.log").write_text(f"detail: cpu_s_point {point_cpu} (this command)\n")
    (d / "zq/zq_replica.log").write_text(_log(3586, 9588))
    (d / "zq/zq_cmp.log").write_text(_log(58696, 124058))
    (d / "char/strobe/run.log").write_text(_log(*strobe))
    (d / "char/vref/run.log").write_text("no counts in a DC sweep's log\n")
    return d


def test_point_reads_counts_and_cpu(tmp_path):
    p = bc.read_point("tt", _run(tmp_path, "b", (52351, 166432), 300.0), "abc1234")
    assert p.points == {"zq_replica": 3586, "zq_comparator": 58696, "vref": None,
                        "strobe": 52351}
    assert p.iterations["strobe"] == 166432 and p.cpu["strobe"] == 300.0
    assert p.cpu_point == 500.0 and p.codes == CODES


def test_point_reads_the_zq_kick_deck_where_the_run_has_one(tmp_path):
    # since the kick deck joined the ZQ characterisation, bringup.json names zq_kick too
    d = _run(tmp_path, "k", (52351, 166432), 300.0)
    bu = json.loads((d / "bringup.json").read_text())
    bu["cpu_s"]["zq_kick"] = 5.0
    (d / "bringup.json").write_text(json.dumps(bu))
    with pytest.raises(bc.CostError, match="zq_kick.log"):
        bc.read_point("tt", d, "abc1234")
    (d / "zq/zq_kick.log").write_text(_log(3816, 8828))
    p = bc.read_point("tt", d, "abc1234")
    assert p.points["zq_kick"] == 3816 and p.iterations["zq_kick"] == 8828


def test_tables_give_the_ratios_and_judge_codes_and_eyes(tmp_path):
    b = bc.read_point("tt", _run(tmp_path, "b", (50000, 160000), 300.0), "aaaaaaa")
    a = bc.read_point("tt", _run(tmp_path, "a", (20000, 80000), 100.0, point_cpu=250.0),
                      "bbbbbbb")
    text, ok = bc.tables({"tt": b}, {"tt": a})
    assert ok
    # block runs 380 s -> 180 s; time points 112,282 -> 82,282; iterations 293,646 -> 213,646
    # at before's CPU an iteration: 10 + 50 + 20 + 80,000 x 300 / 160,000 = 230 s
    assert "| tt | 380.0 | 180.0 | 0.474 | 230.0 | 0.605 | 500.0 | 250.0 | 0.500 | 112,282 |" \
           " 82,282 | 0.733 | 293,646 | 213,646 | 0.728 |" in text
    assert "| strobe | 50,000 / 160,000 (300.0) | 20,000 / 80,000 (100.0) |" in text
    assert "commit aaaaaaa" in text and "commit bbbbbbb" in text


@pytest.mark.parametrize("change", ["code", "eye_up", "eye_down"])
def test_a_moved_code_or_eye_fails_the_verdict(tmp_path, change):
    codes, eyes = dict(CODES), dict(EYES)
    if change == "code":
        codes["delay"] = 53
    else:
        eyes["write_eye_width_ui"] *= 1.011 if change == "eye_up" else 0.989
    b = bc.read_point("tt", _run(tmp_path, "b", (50000, 160000), 300.0), "aaaaaaa")
    a = bc.read_point("tt", _run(tmp_path, "a", (20000, 80000), 100.0, codes, eyes), "bbbbbbb")
    text, ok = bc.tables({"tt": b}, {"tt": a})
    assert not ok and "| no |" in text
    # and the other order: the same verdict
    _, ok2 = bc.tables({"tt": a}, {"tt": b})
    assert not ok2


def test_missing_or_garbled_input_fails(tmp_path):
    d = _run(tmp_path, "b", (50000, 160000), 300.0)
    (d / "char/strobe/run.log").write_text("Total iterations = 1\n")
    with pytest.raises(bc.CostError, match="Transient timepoints"):
        bc.read_point("tt", d, "aaaaaaa")
    (d / "bringup.json").write_text("{not json")
    with pytest.raises(bc.CostError):
        bc.read_point("tt", d, "aaaaaaa")
    with pytest.raises(bc.CostError, match="missing"):
        bc.read_point("tt", tmp_path / "none", "aaaaaaa")
    with pytest.raises(bc.CostError):
        bc._spec("tt=somewhere")


def test_page_part_replaced_and_the_rest_kept(tmp_path):
    page = tmp_path / "p.md"
    b, e = "<!-- bringup-cost:begin -->", "<!-- bringup-cost:end -->"
    page.write_text(f"# Title\nabove\n{b}\nold\n{e}\n<!-- x:begin -->\nkept\n<!-- x:end -->\n")
    bc.write_page(page, "new")
    assert page.read_text() == f"# Title\nabove\n{b}\nnew\n{e}\n<!-- x:begin -->\nkept\n" \
                               "<!-- x:end -->\n"
    bc.write_page(page, "other", "x")
    assert "<!-- x:begin -->\nother\n<!-- x:end -->" in page.read_text()
    page.write_text("no markers\n")
    with pytest.raises(bc.CostError):
        bc.write_page(page, "new")
    assert page.read_text() == "no markers\n"
