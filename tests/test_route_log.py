"""Tests of the detailed router's log reader (meas/route_log.py): a known log gives its known cost
and result; each pass keeps its own count and times; a cut, garbled or missing log fails."""
from __future__ import annotations

from pathlib import Path

import pytest

from meas import route_log as rl

CASE = Path(__file__).resolve().parent / "cases" / "flow" / "route_cost.log"


def text() -> str:
    return CASE.read_text()


def test_known_log_gives_known_figures():
    c = rl.parse(text())
    assert c.threads == 4
    assert c.wall_s == pytest.approx(3776.21)              # 1 h 02 min 56.21 s, hours counted
    assert c.cpu_s == pytest.approx(2537.21 + 82.02)        # user plus system, not user alone
    assert c.violations == 0                                # the last pass's count, not the first
    assert c.wire_um == 27927 and c.vias == 69307           # the completed route's, not a pass's
    assert c.passes == [(1457, 892, 477), (132, 4661, 541), (1, 47, 29), (0, 128, 65)]
    assert "4 threads, wall 3776 s, CPU 2619 s, violations 0, wire 27927 um, vias 69307" in rl.line(c)


def test_cpu_and_wall_not_swapped():
    c = rl.parse(text())
    # the first pass ran 14:52 of CPU in 7:57 of wall; the second 1:17:41 in 9:01
    assert c.passes[0][1] > c.passes[0][2] and c.passes[1][1] == 4661 and c.passes[1][2] == 541


def test_cut_or_garbled_log_fails():
    t = text()
    with pytest.raises(rl.RouteLogError, match="never says"):
        rl.parse(t.replace("[INFO DRT-0198] Complete detail routing.", ""))
    with pytest.raises(rl.RouteLogError, match="did not end"):
        rl.parse(t.replace("Elapsed time: 1:02:56.21", "Elapsed: 1:02:56.21"))
    with pytest.raises(rl.RouteLogError, match="wire length or via count"):
        rl.parse(t.replace("Total number of vias = 69307.", "vias: 69307"))
    with pytest.raises(rl.RouteLogError, match="pass times"):
        rl.parse(t.replace("cpu time = 00:02:08, elapsed time = 00:01:05", "cpu time = ?"))
    with pytest.raises(rl.RouteLogError, match="before any pass"):
        rl.parse("[INFO DRT-0199]   Number of violations = 3.\n" + t)
    with pytest.raises(rl.RouteLogError, match="empty"):
        rl.parse("\n \n")


def test_missing_log_fails(tmp_path):
    with pytest.raises(rl.RouteLogError, match="missing"):
        rl.read(tmp_path / "5_2_route.log")
    assert rl.main([str(tmp_path / "5_2_route.log")]) == 1


def test_threads_not_logged():
    c = rl.parse(text().replace("[INFO ORD-0030] Using 4 thread(s).\n", ""))
    assert c.threads is None and "threads not logged" in rl.line(c)
