"""Edge responses from a record: the pair measured alone and the least-squares fit of a
fitting pattern, on records with known edges, and the failures on a short or unsettled one."""
import numpy as np
import pytest

from meas.blocks import common
from meas.blocks import edges


def _ramp_record(v_hi, v_lo, lat_f, lat_r, tr, t_fall, t_rise, t_end):
    t = np.arange(0.0, t_end, common.STEP)
    v = np.full(t.size, v_hi)
    f = np.clip((t - t_fall - lat_f) / tr, 0, 1)
    r = np.clip((t - t_rise - lat_r) / tr, 0, 1)
    return t, v - (v_hi - v_lo) * f + (v_hi - v_lo) * r


def test_edge_pair_recovers_both_edges_and_their_difference():
    t_f, t_r = 2e-9, 4e-9
    t, v = _ramp_record(0.7, 0.3, 330e-12, 300e-12, 30e-12, t_f, t_r, 6.2e-9)
    e = edges.edge_pair(t, v, t_f, t_r, 16)
    assert (e.v_hi, e.v_lo) == (pytest.approx(0.7), pytest.approx(0.3))
    tau = common.STEP * np.arange(e.s_rise.size)
    half_r = tau[np.argmax(e.s_rise > 0.2)]
    half_f = tau[np.argmax(e.s_fall < -0.2)]
    assert half_r == pytest.approx(315e-12, abs=1.5e-12)
    assert half_f - half_r == pytest.approx(30e-12, abs=1.5e-12)   # the falling edge is later
    assert e.s_rise[-1] == pytest.approx(0.4) and e.s_fall[-1] == pytest.approx(-0.4)


def test_edge_pair_fails_on_an_unsettled_or_missing_edge():
    t_f, t_r = 2e-9, 4e-9
    t, v = _ramp_record(0.7, 0.3, 330e-12, 300e-12, 30e-12, t_f, t_r, 6.2e-9)
    v_slow = v + 0.1 * np.sin(2 * np.pi * t / 3e-9) * (t > t_f)
    with pytest.raises(common.CharacterisationError):
        edges.edge_pair(t, v_slow, t_f, t_r, 16)
    with pytest.raises(common.CharacterisationError):
        edges.edge_pair(t, np.full(t.size, 0.5), t_f, t_r, 16)
    with pytest.raises(common.CharacterisationError):
        edges.edge_pair(t[:4000], v[:4000], t_f, t_r, 16)   # record too short


@pytest.mark.parametrize("dcd", [15e-12, -15e-12])
def test_fit_edge_pair_recovers_known_edges_from_a_prbs_record(dcd):
    from _synth import edges as synthetic_edges
    from model import prbs
    from model import superposition
    e = synthetic_edges(0.7, 0.33, 280e-12, 35e-12, dcd=dcd)
    # a slow tail on both edges, settled inside the taps
    tau = common.STEP * np.arange(e.s_rise.size)
    tail = 0.06 * (1 - np.exp(-np.clip(tau - 300e-12, 0, None) / 0.2e-9))
    e.s_rise = e.s_rise * 0.85 + tail * (0.37 * 0.15 / 0.06)
    e.s_fall = -e.s_rise.copy()
    e.s_fall = np.interp(tau - dcd, tau, e.s_fall)
    bits = [1] * 8 + prbs.prbs7(127, 0x4B) + [1] * 16
    t, v = superposition.v_pattern(e, bits, 2e-9, common.UI, 0.0,
                                   int(round((2e-9 + 160 * common.UI) / common.STEP)))
    fit = edges.fit_edge_pair(t, v, 2e-9, bits, 1, 16)
    n = 16 * 125
    assert np.max(np.abs(fit.s_rise[:n] - e.s_rise[:n])) < 2e-3
    assert np.max(np.abs(fit.s_fall[:n] - e.s_fall[:n])) < 2e-3
    assert fit.v_hi == pytest.approx(0.7, abs=1e-3)
    assert fit.fit_rms < 1e-3
    # the fitted pair reproduces the record
    t2, v2 = superposition.v_pattern(fit, bits, 2e-9, common.UI, 0.0, t.size)
    assert np.max(np.abs(v2 - v)) < 3e-3


def test_fit_edge_pair_fails_on_a_record_too_short():
    from model import prbs
    bits = [1] * 8 + prbs.prbs7(127, 0x4B)
    t = np.arange(0.0, 5e-9, common.STEP)
    with pytest.raises(common.CharacterisationError):
        edges.fit_edge_pair(t, np.zeros(t.size), 2e-9, bits, 1, 24)
