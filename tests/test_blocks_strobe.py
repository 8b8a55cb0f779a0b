"""The strobe run's extraction: the delay of out and outb at every code, on a record with known
delays and warm-up edges, and the failure on a record without edges."""
import numpy as np
import pytest

from meas.blocks import common
from meas.blocks import strobe

VDD = 0.7


def _square(t, rises, falls):
    v = np.zeros(t.size)
    ev = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    for x, lev in ev:
        v[t >= x] = lev * VDD
    return v


def test_strobe_delays_per_code_out_and_outb():
    t = np.arange(0.0, strobe.STROBE_T_STOP, common.STEP)
    d_out = 80e-12 + 3e-12 * np.arange(64) + 0.3e-12
    d_outb = d_out + 1.5e-12
    rises, falls, rb, fb = [], [], [], []
    # the warm-up's periods before the first code window: edges that must not be counted as its
    for k in range(strobe.STROBE_WARM, 0, -1):
        tr = strobe.STROBE_T0 - k * 2 * common.UI
        rises.append(tr + 90e-12)
        falls.append(tr + common.UI + 90e-12)
        fb.append(tr + 91e-12)
        rb.append(tr + common.UI + 91e-12)
    for n in range(64):
        tr, tf = strobe.strobe_edge_times(n)
        rises.append(tr + d_out[n])
        falls.append(tf + d_out[n])
        fb.append(tr + d_outb[n] - 0.0)
        rb.append(tf + d_outb[n])
        # the window's later periods
        for j in range(1, strobe.STROBE_PERIODS_PER_CODE):
            rises.append(tr + 2 * j * common.UI + d_out[n])
            falls.append(tf + 2 * j * common.UI + d_out[n])
            fb.append(tr + 2 * j * common.UI + d_outb[n])
            rb.append(tf + 2 * j * common.UI + d_outb[n])
    sclk = _square(t, rises, falls)
    sclkb = _square(t, rb, [0.3e-9] + fb)
    sclkb[t < 0.3e-9] = VDD
    s = strobe.strobe_delays(t, sclk, sclkb, VDD)
    assert np.allclose(s.t_out, d_out, atol=1.01e-12)
    assert np.allclose(s.t_outb, d_outb, atol=1.01e-12)
    with pytest.raises(common.CharacterisationError):
        strobe.strobe_delays(t, np.zeros(t.size), sclkb, VDD)
