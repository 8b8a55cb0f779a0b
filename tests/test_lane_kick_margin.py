"""bench.lane's read margin without the deciding slicer's own kick (own_kick, kick_free_margin):
known answers, both orders where the worst bit is picked, the kick's sign, and a record that
cannot serve failing."""
import numpy as np
import pytest

from bench import lane
from model.params import Kickback


def record(k1, k0, dt=1e-12, n=20):
    return Kickback(dt=dt, k_one=np.full(n, k1), k_zero=np.full(n, k0))


def test_own_kick_interpolates_the_record_at_t_sample():
    k = Kickback(dt=1e-12, k_one=np.arange(10) * -1e-3, k_zero=np.arange(10) * 2e-3)
    got = lane.own_kick(k, 2.5e-12, [1, 0, 1])
    assert got == pytest.approx([-2.5e-3, 5e-3, -2.5e-3])
    with pytest.raises(ValueError):
        lane.own_kick(k, 9.5e-12, [1])
    with pytest.raises(ValueError):
        lane.own_kick(Kickback(dt=1e-12, k_one=np.zeros(5), k_zero=np.zeros(4)), 1e-12, [1])


def _wave(levels, t_bit=125e-12):
    t = np.arange(0, len(levels) * t_bit, 1e-12)
    v = np.repeat(levels, int(round(t_bit / 1e-12)))[:t.size]
    inst = (np.arange(len(levels)) + 0.5) * t_bit
    return t, v, inst


def test_kick_free_margin_known_answer_and_both_orders():
    # ones at +100 mV, zeros at -80 mV; the own kick -20 mV on a one and +30 mV on a zero (each
    # against its decision): taken out, the ones stand at 120 mV and the zeros at -110 mV
    bits = np.array([1, 0, 1, 1, 0])
    t, v, inst = _wave(np.where(bits == 1, 0.1, -0.08))
    m, k = lane.kick_free_margin(t, v, inst, bits, 0.0, record(-0.02, 0.03), 5e-12)
    assert m == pytest.approx(0.11) and bits[k] == 0
    t2, v2, inst2 = _wave(np.where(bits[::-1] == 1, 0.1, -0.08))
    m2, k2 = lane.kick_free_margin(t2, v2, inst2, bits[::-1], 0.0, record(-0.02, 0.03), 5e-12)
    assert m2 == pytest.approx(0.11) and bits[::-1][k2] == 0
    # a threshold of +10 mV: the ones lose 10 mV, the zeros gain it
    m3, k3 = lane.kick_free_margin(t, v, inst, bits, 0.01, record(-0.02, 0.03), 5e-12)
    assert m3 == pytest.approx(0.11) and bits[k3] == 1
    # with the kick's signs swapped (a kick that helped the decision) the margin falls
    m4, _ = lane.kick_free_margin(t, v, inst, bits, 0.0, record(0.02, -0.03), 5e-12)
    assert m4 == pytest.approx(0.05)
    # no kick: the margin at the instants as it stands
    m5, _ = lane.kick_free_margin(t, v, inst, bits, 0.0, record(0.0, 0.0), 5e-12)
    assert m5 == pytest.approx(0.08)
