"""The 1 fF delay page's reader (report.delay_1ff): known steps, the worst picked in both orders,
the bench's own figures cross-checked, and a missing, short or failed log."""
from pathlib import Path

import pytest

from report import delay_1ff as D


def _log(out, outb, figures=True, extra="") -> str:
    L = [f"code {n} out_ps {o} outb_ps {b} skew_ps 0 duty_pct 50" for n, (o, b)
         in enumerate(zip(out, outb))]
    if figures:
        for name, d in (("out", out), ("outb", outb)):
            s = [d[n] - d[n - 1] for n in range(1, 64)]
            L += [f"step_{name}_ps = {max(s)}", f"step_min_{name}_ps = {min(s)}",
                  f"monotonic_{name} = {int(min(s) > 0)}", f"range_{name}_ps = {d[63] - d[0]}",
                  f"delay0_{name}_ps = {d[0]}", f"delay63_{name}_ps = {d[63]}"]
        L.append(f"monotonic = {int(min(min(out[n] - out[n - 1], outb[n] - outb[n - 1]) for n in range(1, 64)) > 0)}")
    return "\n".join(L) + "\n" + extra


def _point(tmp_path: Path, text: str) -> Path:
    (tmp_path / "run.log").write_text(text)
    return tmp_path / "run.log"


def test_known_steps_and_the_codes_where_they_fall(tmp_path):
    out = [50.0 + 2.5 * n for n in range(64)]
    outb = [49.0 + 2.0 * n for n in range(64)]
    out[8] = out[7] - 0.5              # step at code 8: -0.5, at code 9: +5.5
    outb[40] = outb[39] + 6.0          # step at code 40: +6.0, at 41: -2.0
    for n in range(41, 64):
        outb[n] = outb[40] + 2.0 * (n - 40) - 4.0
    o, b, verdict = D.read_point(_point(tmp_path, _log(out, outb)))
    assert (o.step_min, o.code_min, o.step_max, o.code_max) == pytest.approx((-0.5, 8, 5.5, 9))
    assert o.not_positive == [8] and not o.monotonic
    assert o.range == pytest.approx(157.5) and o.delay[0] == 50.0
    assert (b.step_min, b.code_min, b.step_max, b.code_max) == pytest.approx((-2.0, 41, 6.0, 40))
    assert b.not_positive == [41]
    assert verdict == "monotonic = 0"
    page = D.page(o, b, verdict, "POINT", "abc1234", "2026-12-20")
    assert "| out | no | -0.50 (8) | 5.50 (9) | 157.5 | 50.0 | 207.5 |" in page
    assert "steps not positive at codes 8." in page and "abc1234" in page


def test_the_smallest_step_in_both_orders():
    up = [float(n) for n in range(64)]
    a = list(up)
    a[10] = a[9] + 0.2                 # small step first, large later
    b = list(up)
    b[50] = b[49] + 0.2
    assert D.edge_steps(a).code_min == 10 and D.edge_steps(b).code_min == 50
    assert D.edge_steps(a).step_min == pytest.approx(0.2) == D.edge_steps(b).step_min


def test_a_monotonic_line_reads_yes(tmp_path):
    out = [40.0 + 2.2 * n for n in range(64)]
    o, b, verdict = D.read_point(_point(tmp_path, _log(out, out)))
    assert o.monotonic and b.monotonic and verdict == "monotonic = 1"
    assert "every step positive." in D.page(o, b, verdict, "P", "c", "d")


def test_a_figure_unlike_the_code_lines_stops(tmp_path):
    out = [40.0 + 2.2 * n for n in range(64)]
    text = _log(out, out).replace(f"range_out_ps = {out[63] - out[0]}", "range_out_ps = 70.0")
    with pytest.raises(D.DelayPageError, match="range"):
        D.read_point(_point(tmp_path, text))


def test_a_missing_or_short_log_stops(tmp_path):
    with pytest.raises(D.DelayPageError, match="missing"):
        D.read_point(tmp_path / "run.log")
    out = [40.0 + 2.2 * n for n in range(64)]
    short = "\n".join(_log(out, out).splitlines()[1:])       # code 0 lost
    with pytest.raises(D.DelayPageError, match="63 code lines"):
        D.read_point(_point(tmp_path, short))
    with pytest.raises(D.DelayPageError, match="neither"):
        D.read_point(_point(tmp_path, _log(out, out, figures=False)))


def test_a_failed_bench_gives_a_failure_page_and_no_figures(tmp_path):
    out = [40.0 + 2.2 * n for n in range(64)]
    outb = list(out)
    outb[63] = -500.0                  # a failed search's stale value
    err = "ERROR: a delay outside 0 to 550 ps: a code's window does not hold its edge; no figures\n"
    o, b, verdict = D.read_point(_point(tmp_path, _log(out, outb, figures=False, extra=err)))
    assert o is None and b is None and verdict.startswith("ERROR: a delay outside")
    page = D.page(o, b, verdict, "P", "c", "d")
    assert "Failed: the bench gave no figures" in page and "-500" not in page


def test_main_writes_nothing_on_a_bad_point(tmp_path):
    out_md = tmp_path / "page.md"
    assert D.main([str(tmp_path), "--commit", "c", "--out", str(out_md)]) == 1
    assert not out_md.exists()
