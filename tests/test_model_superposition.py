"""Superposition of edge responses: closed-form answers."""
import numpy as np
import pytest

from _synth import DT, UI, edges, ramp
from model import superposition as S
from model.params import EdgePair


def smooth_step(swing, n=2000):
    tau = DT * np.arange(n)
    return swing * (1 - np.exp(-np.clip(tau - 200e-12, 0, None) / 30e-12))


def test_single_edge_returns_the_edge():
    e = EdgePair(dt=DT, s_rise=smooth_step(0.4), s_fall=-smooth_step(0.4), v_hi=0.7, v_lo=0.3)
    t, v = S.v_pattern(e, [0] * 5 + [1] * 30, 1e-9, UI, 0.0, 6000, idle=0)
    k0 = int(round((1e-9 + 5 * UI) / DT))
    assert np.allclose(v[:k0], 0.3)
    assert np.allclose(v[k0:k0 + 2000], 0.3 + e.s_rise, atol=1e-12)
    # a falling edge alone, from a line resting high
    t, v = S.v_pattern(e, [1] * 3 + [0] * 30, 1e-9, UI, 0.0, 6000, idle=1)
    k0 = int(round((1e-9 + 3 * UI) / DT))
    assert np.allclose(v[k0:k0 + 2000], 0.7 + e.s_fall, atol=1e-12)


def test_pulse_responses_sum_to_the_step_response():
    s = smooth_step(0.4)
    e = EdgePair(dt=DT, s_rise=s, s_fall=-s, v_hi=0.7, v_lo=0.3)
    p = S.pulse_response(e, UI)
    k = int(round(UI / DT))
    total = np.zeros(s.size)
    for j in range(s.size // k + 1):
        seg = p[:max(0, s.size - j * k)]
        total[j * k:j * k + seg.size] += seg
    assert np.allclose(total, s, atol=1e-9)


def test_pattern_of_pulses_is_the_sum_of_shifted_pulses():
    s = smooth_step(0.4)
    e = EdgePair(dt=DT, s_rise=s, s_fall=-s, v_hi=0.7, v_lo=0.3)
    bits = [0, 0, 1, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    t, v = S.v_pattern(e, bits, 0.0, UI, 0.0, 4000, idle=0)
    p = S.pulse_response(e, UI)
    ref = np.full(4000, 0.3)
    for i in (2, 6):
        k = i * 125
        ref[k:k + p.size] += p[:4000 - k]
    assert np.allclose(v, ref, atol=1e-9)


@pytest.mark.parametrize("dcd", [10e-12, -10e-12])
def test_known_dcd_widens_the_ones_by_its_shift(dcd):
    e = edges(0.7, 0.3, 200e-12, 20e-12, dcd=dcd)
    bits = [0, 1] * 20
    t, v = S.v_pattern(e, bits, 0.0, UI, 0.0, 6000, idle=0)
    mid = 0.5
    up = t[1:][(v[:-1] <= mid) & (v[1:] > mid)]
    dn = t[1:][(v[:-1] > mid) & (v[1:] <= mid)]
    width_one = np.median(dn[:10] - up[:10])
    assert width_one == pytest.approx(UI + dcd, abs=1.5e-12)   # falling later: wider ones


def test_levels_hold_after_many_edges():
    e = edges(0.7, 0.3, 200e-12, 20e-12, dcd=7e-12)
    bits = list(np.random.default_rng(1).integers(0, 2, 200)) + [1] * 20
    t, v = S.v_pattern(e, bits, 0.0, UI, 0.0, 220 * 125 + 2000, idle=1)
    assert v[-1] == pytest.approx(0.7, abs=1e-9)


def test_bad_patterns_fail():
    e = edges(0.7, 0.3, 200e-12, 20e-12)
    with pytest.raises(S.PatternError):
        S.v_pattern(e, [0, 2, 1], 0.0, UI, 0.0, 3000)
    with pytest.raises(S.PatternError):
        S.v_pattern(e, [], 0.0, UI, 0.0, 3000)
    with pytest.raises(S.PatternError):
        S.v_pattern(e, [0, 1], 0.5e-12, UI, 0.0, 3000)   # off the grid
    with pytest.raises(S.PatternError):
        S.v_pattern(e, [0, 1, 0, 1], 0.0, UI, 0.0, 200)  # edges past the record
