"""The read run's extraction: the preamp's filter fitted to known poles and delay, and the
slicers' kickback by decision on a record with known kicks."""
import numpy as np
import pytest

from _synth import square

from meas.blocks import common
from meas.blocks import read
from model import preamp

VDD = 0.7


def _square(t, rises, falls):
    return square(t, rises, falls, VDD)


def test_preamp_filter_fit_recovers_known_poles_and_delay():
    t = np.arange(0.0, 3e-9, common.STEP)
    pad = 0.5 + 0.2 * np.clip((t - 1e-9) / 30e-12, 0, 1) - 0.4 * np.clip((t - 2e-9) / 30e-12, 0, 1)

    def f(x):
        return 0.3 * np.tanh((x - 0.55) / 0.08)
    y = preamp.lowpass2(f(pad), common.STEP, 14e-12, 4e-12, 6e-12)
    tau1, tau2, td, rms = read.fit_preamp_filter(t, pad, y, f, 0.5e-9, 2.9e-9)
    assert sorted([tau1, tau2]) == [pytest.approx(4e-12, abs=0.3e-12),
                                    pytest.approx(14e-12, abs=0.3e-12)]
    assert td == pytest.approx(6e-12, abs=0.3e-12)
    assert rms < 1e-3


def test_kickback_by_decision():
    t = np.arange(0.0, read.READ_T_STOP, common.STEP)
    vd = np.where(t < read.READ_T_LOW + 0.1e-9, 0.3, -0.3)
    ck, ckb = [], []
    for t_clk in (read.READ_T_CLK, read.READ_T_CLK_LO):
        for n in range(read.KICK_PERIODS):
            ck.append(t_clk + 2 * common.UI * n + 2e-12)
            ckb.append(t_clk + 2 * common.UI * n + common.UI + 2e-12)
    for te in ck + ckb:
        sign = -1 if te < read.READ_T_LOW else 1
        sel = (t >= te + 5e-12) & (t < te + 25e-12)
        vd = vd + sign * 0.04 * sel
    sclk = _square(t, ck, [x + common.UI for x in ck])
    sclkb = _square(t, ckb, [x + common.UI for x in ckb])
    k1, k0 = read.kickback(t, vd, sclk, sclkb, VDD)
    assert k1.min() == pytest.approx(-0.04, abs=1e-6) and k1.max() == pytest.approx(0, abs=1e-6)
    assert k0.max() == pytest.approx(0.04, abs=1e-6)
    assert np.argmin(k1) == pytest.approx(5, abs=2)
