"""The strobe guard's page generator on made-up strobe.json files with known answers (codes late,
least margin, the table's largest change in both signs), and its failures on missing or garbled
input."""
import json

import numpy as np
import pytest

from report import strobe_guard as sg


def _run(tmp_path, name, margins_ps, d_ps=0.0, code=5, at=None, record=False, cpu=150.0):
    d = tmp_path / name
    d.mkdir()
    t_out = 100e-12 + 3e-12 * np.arange(64)
    t_outb = t_out + 1e-12
    t_outb[code] += d_ps * 1e-12
    later = ["out" if k % 2 else "outb" for k in range(63)]
    (d / "strobe.json").write_text(json.dumps({
        "corner": "ss", "at": at or {}, "record": record, "code_edge_s": 20e-12,
        "t_stop_s": 40.25e-9, "t_out_s": t_out.tolist(), "t_outb_s": t_outb.tolist(),
        "margins_s": (np.asarray(margins_ps) * 1e-12).tolist(), "later": later,
        "codes_late": int(np.sum(np.asarray(margins_ps) < 0)), "time_points": 22191,
        "iterations": 75665, "cpu_s": cpu}))
    return d


def test_table_counts_late_codes_and_the_least_margin(tmp_path):
    mb = np.full(63, 30.0)
    mb[[15, 30, 32]] = [-19.9, -3.0, -11.3]
    ma = np.full(63, 40.0)
    ma[15] = 10.1
    b = sg.read_run(f"{_run(tmp_path, 'b', mb, record=True, cpu=None)}@aaaaaaa")
    a = sg.read_run(f"{_run(tmp_path, 'a', ma, d_ps=0.2)}@bbbbbbb")
    text, ok = sg.tables([("ss", b, a)])
    assert ok
    assert ("| ss | 3: 19.9 ps at most (code 15, out) | -19.9 ps (code 15, out) | 0 | "
            "10.1 ps (code 15, out) | 22,191 | 22,191 | 75,665 | 75,665 | - | 150.0 | "
            "+0.000 ps (code 0) | +0.200 ps (code 5) | yes |") in text
    assert "read again" in text and "commit aaaaaaa" in text and "commit bbbbbbb" in text


@pytest.mark.parametrize("d_ps", [0.6, -0.6])
def test_a_moved_table_fails_the_verdict_in_both_signs(tmp_path, d_ps):
    m = np.full(63, 30.0)
    b = sg.read_run(f"{_run(tmp_path, 'b', m)}@aaaaaaa")
    a = sg.read_run(f"{_run(tmp_path, 'a', m, d_ps=d_ps, code=40)}@bbbbbbb")
    text, ok = sg.tables([("tt", b, a)])
    assert not ok and f"{d_ps:+.3f} ps (code 40)" in text and "| no |" in text
    _, ok2 = sg.tables([("tt", a, b)])     # the other order: the same verdict
    assert not ok2


def test_a_late_code_after_fails_the_verdict(tmp_path):
    m = np.full(63, 30.0)
    late = m.copy()
    late[62] = -0.1
    b = sg.read_run(f"{_run(tmp_path, 'b', m)}@aaaaaaa")
    a = sg.read_run(f"{_run(tmp_path, 'a', late, at={'cwire': '0.30e-15'})}@bbbbbbb")
    text, ok = sg.tables([("ff, wire doubled", b, a)])
    assert not ok and "1: 0.1 ps at most (code 62, outb)" in text
    assert "at commit bbbbbbb, `python -m meas.blocks.strobe POINT --at cwire=0.30e-15 --out DIR`" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(sg.GuardError, match="missing"):
        sg.read_run(f"{tmp_path / 'none'}@aaaaaaa")
    with pytest.raises(sg.GuardError, match="DIR@COMMIT"):
        sg.read_run(str(tmp_path))
    d = _run(tmp_path, "b", np.full(62, 30.0))
    with pytest.raises(sg.GuardError, match="63 margins"):
        sg.read_run(f"{d}@aaaaaaa")
    (d / "strobe.json").write_text("{not json")
    with pytest.raises(sg.GuardError, match="not JSON"):
        sg.read_run(f"{d}@aaaaaaa")
    (d / "strobe.json").write_text(json.dumps({"at": {}}))
    with pytest.raises(sg.GuardError, match="lacks"):
        sg.read_run(f"{d}@aaaaaaa")


def test_page_part_replaced_and_the_rest_kept(tmp_path):
    page = tmp_path / "p.md"
    b, e = "<!-- strobe-guard:begin -->", "<!-- strobe-guard:end -->"
    page.write_text(f"# Title\n{b}\nold\n{e}\ntail\n")
    sg.write_page(page, "new")
    assert page.read_text() == f"# Title\n{b}\nnew\n{e}\ntail\n"
    page.write_text("no markers\n")
    with pytest.raises(sg.GuardError):
        sg.write_page(page, "new")
    assert page.read_text() == "no markers\n"
    with pytest.raises(sg.GuardError, match="missing"):
        sg.write_page(tmp_path / "none.md", "new")


def test_a_record_without_its_key_is_told_by_its_missing_cpu(tmp_path):
    d = _run(tmp_path, "b", np.full(63, 30.0), cpu=None)
    data = json.loads((d / "strobe.json").read_text())
    del data["record"]
    (d / "strobe.json").write_text(json.dumps(data))
    assert sg.read_run(f"{d}@aaaaaaa").record
    d2 = _run(tmp_path, "a", np.full(63, 30.0), cpu=100.0)
    data = json.loads((d2 / "strobe.json").read_text())
    del data["record"]
    (d2 / "strobe.json").write_text(json.dumps(data))
    assert not sg.read_run(f"{d2}@aaaaaaa").record
