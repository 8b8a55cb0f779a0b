"""The strobe run's schedule and extraction: each code's lead and bound, the delay of out and outb at
every code on a record with known delays and warm-up edges, and the failures on a record without
edges, with swapped outputs, or with an edge that leaves the line after the next code's change."""
import numpy as np
import pytest

from _synth import square

from meas.blocks import common
from meas.blocks import strobe

VDD = 0.7


def _square(t, rises, falls):
    return square(t, rises, falls, VDD)


def _record(d_out, d_outb):
    """out and outb of a line whose delays follow the code in effect when each strobe edge is
    launched (the strobe's line of zero flight), on the strobe run's schedule."""
    t = np.arange(0.0, strobe.STROBE_T_STOP, common.STEP)
    changes = [strobe.STROBE_SCHEDULE[n] - strobe.strobe_lead(n) for n in range(64)]

    def code_at(x):
        return max(0, int(np.searchsorted(changes, x, side="right")) - 1)
    t0 = strobe.STROBE_T0 - strobe.STROBE_WARM * 2 * common.UI
    rises, falls, rb, fb = [], [], [], []
    x = t0
    while x < strobe.STROBE_T_STOP - 0.5e-9:
        n = code_at(x)
        rises.append(x + d_out[n])
        falls.append(x + common.UI + d_out[n])
        rb.append(x + common.UI + d_outb[code_at(x + common.UI)])
        fb.append(x + 2 * common.UI + d_outb[code_at(x + common.UI)] - 0.01e-9)
        x += 2 * common.UI
    sclk = _square(t, rises, falls)
    sclkb = _square(t, rb, [0.3e-9] + fb)
    sclkb[t < 0.3e-9] = VDD
    return t, sclk, sclkb


def test_strobe_schedule_leaves_each_code_its_lead_and_bound():
    s = strobe.STROBE_SCHEDULE
    assert len(s) == 64 and s[0] == strobe.STROBE_T0
    for n in range(1, 64):
        change = s[n] - strobe.strobe_lead(n)
        assert change >= s[n - 1] + common.UI + strobe.strobe_dmax(n - 1) - 1e-15
        assert change - common.UI < s[n - 1] + common.UI + strobe.strobe_dmax(n - 1)  # no slack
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


def test_strobe_delays_fail_on_an_edge_past_the_next_code_change():
    d_out = 80e-12 + 3e-12 * np.arange(64)
    d_out[20] = strobe.strobe_dmax(20) + 60e-12       # leaves the line after code 21 changes
    t, sclk, sclkb = _record(d_out, d_out + 1e-12)
    with pytest.raises(common.CharacterisationError, match="code 20"):
        strobe.strobe_delays(t, sclk, sclkb, VDD, 0.0)
