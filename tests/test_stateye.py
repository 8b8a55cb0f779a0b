"""The statistical eye on waveforms with closed-form error rates, and on garbled input."""
import numpy as np
import pytest
from scipy.special import ndtr, ndtri

from model import stateye

UI = 125e-12
DT = 0.05e-12
A = 0.2


def square(bits, lat=40e-12, rise=0.2e-12, dcd=0.0):
    """+-A for each bit from lat after it leaves (bit i from 0 + i UI), linear edges of `rise`;
    a falling edge comes dcd later than a rising one."""
    n = int(round((len(bits) + 2) * UI / DT))
    t = DT * np.arange(n) - UI
    v = np.full(n, -A if bits[0] == 0 else A)
    prev = bits[0]
    for i, b in enumerate(bits):
        if b == prev:
            continue
        t0 = i * UI + lat + (dcd if b == 0 else 0.0)
        x = np.clip((t - t0) / rise, 0.0, 1.0)
        v = np.where(t >= t0, (-A + 2 * A * x) if b else (A - 2 * A * x), v)
        prev = b
    return t, v


ALT = [0, 1] * 32


def test_noise_alone_gives_the_gaussian_tail_at_the_centre():
    t, v = square(ALT)
    for q in (7.034, 5.0):
        bt = stateye.bathtub(t, v, 0.0, UI, ALT, 40e-12 + UI / 2, A / q, 0.0)
        assert bt.at(40e-12 + UI / 2) == pytest.approx(ndtr(-q), rel=1e-3)
    assert stateye.Q_1E12 == pytest.approx(7.0345, abs=1e-3)


@pytest.mark.parametrize("sigma_t", [1e-12, 2e-12])
def test_jitter_alone_closes_each_side_by_q_sigma(sigma_t):
    t, v = square(ALT)
    bt = stateye.bathtub(t, v, 0.0, UI, ALT, 40e-12 + UI / 2, 0.0, sigma_t)
    left, right = bt.opening(1e-12)
    edge = 40e-12 + 0.1e-12                 # every crossing: lat plus half the 0.2 ps edge
    assert left - edge == pytest.approx(stateye.Q_1E12 * sigma_t, abs=0.05e-12)
    assert edge + UI - right == pytest.approx(stateye.Q_1E12 * sigma_t, abs=0.05e-12)
    # at the eye's edge half of each bit's instants land on the wrong side (the first bit has no
    # edge before it: 63 of 64)
    assert bt.at(edge) == pytest.approx(0.5 * 63 / 64, abs=0.01)


@pytest.mark.parametrize("dcd", [10e-12, -10e-12])
def test_margins_at_an_instant_off_centre_in_both_orders(dcd):
    """A falling edge dcd later than a rising one moves the right end for the ones; the margins
    at a fixed instant change sides with the sign."""
    bits = ALT
    t, v = square(bits, dcd=dcd)
    bt = stateye.bathtub(t, v, 0.0, UI, bits, 40e-12 + UI / 2, 0.0, 1e-12)
    left, right = bt.opening(1e-12)
    q1 = stateye.Q_1E12 * 1e-12             # an end that every bit meets
    q2 = -ndtri(2e-12) * 1e-12              # an end that half the bits meet: 2e-12 each
    edge = 40e-12 + 0.1e-12
    if dcd > 0:                 # zeros start dcd later, and end at the next rise: both ends theirs
        assert left == pytest.approx(edge + dcd + q2, abs=0.05e-12)
        assert right == pytest.approx(edge + UI - q2, abs=0.05e-12)
    else:                       # ones end early (their fall), and start at the rise: both theirs
        assert left == pytest.approx(edge + q2, abs=0.05e-12)
        assert right == pytest.approx(edge + UI + dcd - q2, abs=0.05e-12)
    assert q2 < q1
    m = stateye.margins(bt, 40e-12 + UI / 2)
    assert m.left == pytest.approx(40e-12 + UI / 2 - left, abs=1e-15)
    assert m.right == pytest.approx(right - 40e-12 - UI / 2, abs=1e-15)


def test_a_floor_above_the_target_has_no_opening():
    t, v = square(ALT)
    bt = stateye.bathtub(t, v, 0.0, UI, ALT, 40e-12 + UI / 2, A / 3.0, 0.0)
    assert bt.opening(1e-12) is None
    m = stateye.margins(bt, 100e-12)
    assert (m.left, m.right) == (0.0, 0.0) and m.ber > 1e-12


def test_garbled_input_fails_clearly():
    t, v = square(ALT)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(stateye.StatEyeError, match="finite"):
        stateye.bathtub(t, bad, 0.0, UI, ALT, 100e-12, 1e-3, 1e-12)
    with pytest.raises(stateye.StatEyeError, match="sigma_v"):
        stateye.bathtub(t, v, 0.0, UI, ALT, 100e-12, -1e-3, 1e-12)
    with pytest.raises(stateye.StatEyeError, match="outside"):
        stateye.bathtub(t, v, 0.0, UI, ALT + [1] * 10, 100e-12, 1e-3, 1e-12)
    with pytest.raises(stateye.StatEyeError, match="bits"):
        stateye.bathtub(t, v, 0.0, UI, [0, 2, 1], 100e-12, 1e-3, 1e-12)
    bt = stateye.bathtub(t, v, 0.0, UI, ALT, 100e-12, 1e-3, 1e-12)
    with pytest.raises(stateye.StatEyeError, match="target"):
        bt.opening(2.0)
