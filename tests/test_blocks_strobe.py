"""The strobe run's schedule and extraction: each code's lead and bound, the delay of out and outb at
every code on a record with known delays and warm-up edges, and the failures on a record without
edges, with swapped outputs, or with an edge that leaves the line after the next code's sources
begin to move (the guard: known answers just before and just after that instant, for out and for
outb, and the later of the two taken in both orders); the code sources' PWL against the guard's
instant; the strobe run's command line helpers."""
from pathlib import Path

import numpy as np
import pytest

from _synth import square

from meas.blocks import common
from meas.blocks import strobe

VDD = 0.7
ROOT = Path(__file__).resolve().parents[1]


def _square(t, rises, falls):
    return square(t, rises, falls, VDD)


def _record(d_out, d_outb, flight=0.0):
    """out and outb of a line whose delays follow the code in effect when each strobe edge is
    launched, on the strobe run's schedule, up to the run's end (strobe_t_stop). With flight (s)
    the strobe's line of that flight: every edge and every code change a flight later (the code
    sources follow the flight, strobe_change), so a delay d_out[n] from the strobe pin reads
    flight + d_out[n] from the launch."""
    t_stop = strobe.strobe_t_stop(flight)
    t = np.arange(0.0, t_stop, common.STEP)
    changes = [strobe.STROBE_SCHEDULE[n] - strobe.strobe_lead(n) for n in range(64)]

    def code_at(x):
        return max(0, int(np.searchsorted(changes, x, side="right")) - 1)
    t0 = strobe.STROBE_T0 - strobe.STROBE_WARM * 2 * common.UI
    rises, falls, rb, fb = [], [], [], []
    x = t0
    while x < t_stop - flight - 0.5e-9:
        n = code_at(x)
        rises.append(x + flight + d_out[n])
        falls.append(x + flight + common.UI + d_out[n])
        rb.append(x + flight + common.UI + d_outb[code_at(x + common.UI)])
        fb.append(x + flight + 2 * common.UI + d_outb[code_at(x + common.UI)] - 0.01e-9)
        x += 2 * common.UI
    sclk = _square(t, rises, falls)
    sclkb = _square(t, rb, [0.3e-9] + fb)
    sclkb[t < 0.3e-9] = VDD
    return t, sclk, sclkb


def test_strobe_schedule_leaves_each_code_its_lead_and_bound():
    s = strobe.STROBE_SCHEDULE
    assert len(s) == 64 and s[0] == strobe.STROBE_T0
    for n in range(1, 64):
        # code n's sources begin to move (half a code edge before its change) a bound after code
        # n - 1's second measured edge, and no strobe edge earlier
        start = s[n] - strobe.strobe_lead(n) - strobe.STROBE_CODE_EDGE / 2
        assert start >= s[n - 1] + common.UI + strobe.strobe_dmax(n - 1) - 1e-15
        assert start - common.UI < s[n - 1] + common.UI + strobe.strobe_dmax(n - 1)  # no slack
    # both edges of a code: one rising and one falling, the first at the schedule's instant
    for n in (0, 1, 7, 8, 63):
        tr, tf = strobe.strobe_edge_times(n)
        assert min(tr, tf) == s[n] and abs(tr - tf) == pytest.approx(common.UI)
    assert strobe.strobe_lead(8) > strobe.strobe_lead(9)   # a carry waits for the decoder


def test_strobe_delays_per_code_out_and_outb():
    d_out = 80e-12 + 3e-12 * np.arange(64) + 0.3e-12
    d_outb = d_out + 1.5e-12
    t, sclk, sclkb = _record(d_out, d_outb)
    s = strobe.strobe_delays(t, sclk, sclkb, VDD, 0.0)
    assert np.allclose(s.t_out, d_out, atol=1.01e-12)
    assert np.allclose(s.t_outb, d_outb, atol=1.01e-12)
    # swapped outputs: out's edges then come a UI after the edges counted for outb, and leave
    # the line after the next code's change: an error, not a table
    with pytest.raises(common.CharacterisationError):
        strobe.strobe_delays(t, sclkb, sclk, VDD, 0.0)
    with pytest.raises(common.CharacterisationError):
        strobe.strobe_delays(t, np.zeros(t.size), sclkb, VDD, 0.0)


OLD_T_STOP = strobe.STROBE_SCHEDULE[-1] + 1.0e-9   # s, the fixed end that strobe_t_stop replaced


def test_strobe_run_ends_a_tail_after_the_last_edge_s_bound_on_the_line_s_flight():
    flight = common.strobe_flight(ROOT)
    assert flight == pytest.approx(241.505e-12, abs=1e-15)   # bench/models/channel.sp
    # the known answer: the last code's later measured edge is launched at 39.375 ns (code 63 at
    # 39.25 ns, its other edge a UI later), reaches the strobe pin a flight later and leaves
    # strobe_delay within strobe_dmax(63) = 135 + 63 x 3.5 = 355.5 ps; the run ends 300 ps after
    assert max(strobe.strobe_edge_times(63)) == pytest.approx(39.375e-9, abs=1e-15)
    assert strobe.strobe_dmax(63) == pytest.approx(355.5e-12, abs=1e-16)
    assert strobe.strobe_t_stop(flight) == pytest.approx(
        39.375e-9 + 241.505e-12 + 355.5e-12 + 300e-12, abs=1e-15)
    # at the channel model's flight the run ends no earlier than the fixed end before
    assert OLD_T_STOP == pytest.approx(40.25e-9, abs=1e-15)
    assert OLD_T_STOP <= strobe.strobe_t_stop(flight) < OLD_T_STOP + 25e-12
    # a slower line (a longer board) ends it as much later; a faster one as much earlier
    assert strobe.strobe_t_stop(flight + 100e-12) - strobe.strobe_t_stop(flight) == \
        pytest.approx(100e-12, abs=1e-16)
    assert strobe.strobe_t_stop(0.0) == pytest.approx(strobe.strobe_t_stop(flight) - flight,
                                                      abs=1e-16)
    # every code's later edge is bounded by the end less the tail, code 63's exactly
    for f in (0.0, flight, flight + 100e-12):
        ends = [max(strobe.strobe_edge_times(n)) + f + strobe.strobe_dmax(n) for n in range(64)]
        assert max(ends) == ends[63]
        assert strobe.strobe_t_stop(f) - ends[63] == pytest.approx(strobe.STROBE_TAIL, abs=1e-16)
    for bad in (-1e-12, float("nan"), float("inf")):
        with pytest.raises(common.CharacterisationError, match="flight"):
            strobe.strobe_t_stop(bad)


def _bound_delays():
    """Delays from the strobe pin within the schedule's bound, code 63's next to it."""
    d_out = 80e-12 + 3e-12 * np.arange(64)
    d_out[63] = strobe.strobe_dmax(63) - 1.5e-12
    return d_out, d_out + 1.5e-12


def test_strobe_edges_need_the_last_code_s_measured_edges_and_no_more():
    flight = common.strobe_flight(ROOT)
    d_out, d_outb = _bound_delays()
    t, sclk, sclkb = _record(d_out, d_outb, flight)
    # the last measured edges: out's answers the strobe's rise at 39.25 ns, outb's its fall at
    # 39.375 ns; with the 8 warm-up periods each is edge number 156 of its output
    tr, tf = strobe.strobe_edge_times(63)
    assert (tr, tf) == (pytest.approx(39.25e-9, abs=1e-15), pytest.approx(39.375e-9, abs=1e-15))
    last_out, last_outb = tr + flight + d_out[63], tf + flight + d_outb[63]
    # a record that ends 2 ps after outb's last measured edge gives the whole table ...
    keep = t < last_outb + 2e-12
    s = strobe.strobe_delays(t[keep], sclk[keep], sclkb[keep], VDD, flight)
    assert np.allclose(s.t_outb, flight + d_outb, atol=1.01e-12)
    # ... one that ends 2 ps before it is short of that edge, and one that ends before out's
    # last measured edge of both
    keep = t < last_outb - 2e-12
    with pytest.raises(common.CharacterisationError,
                       match=r"156 out and 155 outb rising edges, 156 and 156 expected"):
        strobe.strobe_delays(t[keep], sclk[keep], sclkb[keep], VDD, flight)
    keep = t < last_out - 2e-12
    with pytest.raises(common.CharacterisationError,
                       match=r"155 out and 155 outb rising edges, 156 and 156 expected"):
        strobe.strobe_delays(t[keep], sclk[keep], sclkb[keep], VDD, flight)


@pytest.mark.parametrize("slower", [100e-12, 300e-12])
def test_strobe_table_on_a_slower_line_to_the_run_s_end_and_at_the_fixed_end(slower):
    """A line 100 ps and 300 ps slower than the channel model's (a longer board): the table over
    the run to strobe_t_stop; cut at the fixed end it replaced (40.25 ns), the 100 ps slower
    line's record still holds every measured edge, the 300 ps slower one's not outb's last."""
    flight = common.strobe_flight(ROOT) + slower
    d_out, d_outb = _bound_delays()
    t, sclk, sclkb = _record(d_out, d_outb, flight)
    assert t[-1] > strobe.strobe_t_stop(flight) - 1.01 * common.STEP
    s = strobe.strobe_delays(t, sclk, sclkb, VDD, flight)
    assert np.allclose(s.t_out, flight + d_out, atol=1.01e-12)
    assert np.allclose(s.t_outb, flight + d_outb, atol=1.01e-12)
    # outb's last measured edge leaves at 39.375 ns + flight + 355.5 ps, after 40.25 ns once the
    # line is more than 277.9 ps slower than the channel model's
    last = max(strobe.strobe_edge_times(63)) + flight + d_outb[63]
    keep = t < OLD_T_STOP
    if slower == 100e-12:
        assert last < OLD_T_STOP
        s_old = strobe.strobe_delays(t[keep], sclk[keep], sclkb[keep], VDD, flight)
        assert np.allclose(s_old.t_outb, s.t_outb, atol=1e-15)
    else:
        assert last > OLD_T_STOP
        with pytest.raises(common.CharacterisationError,
                           match=r"156 out and 155 outb rising edges, 156 and 156 expected"):
            strobe.strobe_delays(t[keep], sclk[keep], sclkb[keep], VDD, flight)


def test_strobe_delays_fail_on_an_edge_past_the_next_code_change():
    d_out = 80e-12 + 3e-12 * np.arange(64)
    d_out[20] = strobe.strobe_dmax(20) + 60e-12       # leaves the line after code 21 changes
    t, sclk, sclkb = _record(d_out, d_out + 1e-12)
    with pytest.raises(common.CharacterisationError, match="code 20"):
        strobe.strobe_delays(t, sclk, sclkb, VDD, 0.0)


def _pwl_points(line):
    nums = [float(x) for x in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(nums[0::2], nums[1::2]))


def test_code_sources_begin_to_move_half_an_edge_before_the_change():
    flight = 0.123e-9
    lines = strobe.code_sources(flight, VDD)
    assert len(lines) == 12 and lines[1] == "Rdl0 dl0_s dl0 1k"
    pts = _pwl_points(lines[0])            # c0 changes at every code
    assert pts[0] == (0.0, 0.0) and len(pts) == 1 + 2 * 63
    for n in range(1, 64):
        (ta, va), (tb, vb) = pts[2 * n - 1], pts[2 * n]
        assert ta == pytest.approx(strobe.strobe_move_start(n, flight), abs=1e-14)
        assert tb - ta == pytest.approx(strobe.STROBE_CODE_EDGE, abs=1e-14)
        assert (ta + tb) / 2 == pytest.approx(strobe.strobe_change(n, flight), abs=1e-14)
        assert (va, vb) == ((n - 1) % 2 * VDD, n % 2 * VDD)
    # every other bit moves at some of these instants and at no other
    starts = {round(strobe.strobe_move_start(n, flight), 14) for n in range(1, 64)}
    for k in range(1, 6):
        pk = _pwl_points(lines[2 * k])
        assert {round(t, 14) for t, _ in pk[1::2]} <= starts
    assert strobe.strobe_move_start(5, 0.0) == pytest.approx(
        strobe.STROBE_SCHEDULE[5] - strobe.STROBE_LEAD - strobe.STROBE_CODE_EDGE / 2)


def _move_start(n, flight):
    """The known answer: code n's sources begin to move half a code edge before its change, which
    comes strobe_lead(n) before its first measured edge reaches the strobe pin."""
    return strobe.STROBE_SCHEDULE[n] - strobe.strobe_lead(n) + flight - strobe.STROBE_CODE_EDGE / 2


def _late_record(n, which, late):
    """A record in which code n's second measured edge (out's or outb's, which) leaves the line
    late s after code n + 1's sources begin to move (negative: before), the other edges on time."""
    d_out, d_outb = _base_delays()
    tr, tf = strobe.strobe_edge_times(n)
    start = _move_start(n + 1, 0.0)
    if which == "out":
        assert tr > tf                      # out's edge is code n's second
        d_out[n] = start + late - tr
    else:
        assert tf > tr
        d_outb[n] = start + late - tf
    return d_out, d_outb, _record(d_out, d_outb)


def _base_delays():
    d_out = 80e-12 + 3e-12 * np.arange(64)
    return d_out, d_out + 1e-12


def _second_edge_code(which):
    """The first code from 10 on whose second measured edge is out's (a falling first edge) or
    outb's (a rising one), and whose late delay lies less than 100 ps above the next code's (so
    that the made-up record keeps its edges in order)."""
    d_out, _ = _base_delays()
    for n in range(10, 63):
        tr, tf = strobe.strobe_edge_times(n)
        late = _move_start(n + 1, 0.0) - max(tr, tf)
        if (tr > tf) == (which == "out") and late - d_out[n + 1] < 100e-12:
            return n
    raise AssertionError(f"no code with {which}'s edge second")


@pytest.mark.parametrize("which", ["out", "outb"])
def test_strobe_guard_known_answer_at_the_move_start(which):
    n = _second_edge_code(which)
    # 3 ps before the next code's sources begin to move: a table, the late edge's delay as set
    d_out, d_outb, (t, sclk, sclkb) = _late_record(n, which, -3e-12)
    s = strobe.strobe_delays(t, sclk, sclkb, VDD, 0.0)
    assert np.allclose(s.t_out, d_out, atol=1.01e-12)
    assert np.allclose(s.t_outb, d_outb, atol=1.01e-12)
    margins, later = strobe.strobe_leave_margins(s.t_out, s.t_outb, 0.0)
    assert margins[n] == pytest.approx(3e-12, abs=1.01e-12) and later[n] == which
    # 3 ps after: an error naming the code, its output and how late, although the edge still
    # leaves before the change's centre (the anchor the guard had before)
    d_out, d_outb, (t, sclk, sclkb) = _late_record(n, which, 3e-12)
    assert strobe.STROBE_CODE_EDGE / 2 > 3e-12
    with pytest.raises(common.CharacterisationError,
                       match=rf"code {n}'s {which} edge left the line (2\.\d|3\.\d) ps after "
                             rf"code {n + 1}'s sources began to move \(1 codes late"):
        strobe.strobe_delays(t, sclk, sclkb, VDD, 0.0)


@pytest.mark.parametrize("late_out, late_outb", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_strobe_guard_takes_the_later_of_out_and_outb(late_out, late_outb):
    flight = 0.2e-9
    n = 30
    tr, tf = strobe.strobe_edge_times(n)
    start = _move_start(n + 1, flight)
    t_out = np.full(64, 150e-12)
    t_outb = np.full(64, 150e-12)
    t_out[n] = start + late_out - tr
    t_outb[n] = start + late_outb - tf
    margins, later = strobe.strobe_leave_margins(t_out, t_outb, flight)
    worst = "out" if late_out > late_outb else "outb"
    assert margins[n] == pytest.approx(-max(late_out, late_outb), abs=1e-15)
    assert later[n] == worst
    assert np.all(np.delete(margins, n) > 0)
    with pytest.raises(common.CharacterisationError,
                       match=rf"code {n}'s {worst} edge left the line 9\.0 ps after code {n + 1}"):
        strobe.check_leave(t_out, t_outb, flight)
    # the guard counts from the line's far end: without the flight the same edges are far late
    margins0, _ = strobe.strobe_leave_margins(t_out, t_outb, 0.0)
    assert margins0[n] == pytest.approx(margins[n] - flight, abs=1e-15)


def test_point_header_sets_a_param_and_fails_on_a_missing_one(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=0.63\n.param cwire=1.5e-16\n")
    name, vdd, text = strobe.point_header(tmp_path, {"cwire": "0.30e-15"})
    assert (name, vdd) == ("ss", 0.63)
    assert ".param cwire=0.30e-15" in text and "1.5e-16" not in text
    with pytest.raises(common.CharacterisationError, match="sigma"):
        strobe.point_header(tmp_path, {"sigma": "1"})
    with pytest.raises(ValueError):
        strobe.point_header(tmp_path, {"cwire": "x"})
    with pytest.raises(common.CharacterisationError, match="missing"):
        strobe.point_header(tmp_path / "none", {})


def test_run_counts_read_the_log_and_fail_without_them():
    log = "  Transient timepoints = 22191\n  Total iterations = 75665\n"
    assert strobe.run_counts(log) == (22191, 75665)
    with pytest.raises(common.CharacterisationError, match="Total iterations"):
        strobe.run_counts("  Transient timepoints = 22191\n")
