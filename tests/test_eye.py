"""Eye measurements on synthetic waveforms with a known opening."""
import numpy as np
import pytest

from model import eye, prbs

UI = 125e-12
STEP = 1e-12
T0 = 200e-12
TR = 20e-12       # linear edges, 0-100 %
JIT = 10e-12      # every second edge late by JIT, the others early by JIT
DELAYS = np.arange(0.0, 400e-12, STEP)
LAG = 150e-12     # path delay of the synthetic waveform


def nrz(levels, t_end):
    """Piecewise-linear NRZ: bit k holds levels[k] from T0 + LAG + k UI; edge k (before bit k)
    shifted by +JIT for odd k and -JIT for even k."""
    knots_t, knots_v = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        tb = T0 + LAG + k * UI + (JIT if k % 2 else -JIT)
        knots_t += [tb - TR / 2, tb + TR / 2]
        knots_v += [levels[k - 1], levels[k]]
    t = np.arange(0.0, t_end, STEP)
    return t, np.interp(t, knots_t, knots_v)


def levels_with_weak(bits, weak_index, hi, lo, weak_level):
    lv = [hi if b else lo for b in bits]
    lv[weak_index] = weak_level
    return lv


BITS = prbs.prbs7(127)
T_END = T0 + LAG + 130 * UI


def _isolated(value, first):
    """An isolated bit (both neighbours opposite) of the given value at an even index, whose
    edges the jitter pattern moves outwards, so that its own slower crossing stays inside the
    eye and the weak bit sets the height alone."""
    ks = [k for k in range(2, 124, 2)
          if BITS[k] == value and BITS[k - 1] != value and BITS[k + 1] != value]
    return ks[0] if first else ks[-1]


def _weak_one(first):
    return _isolated(1, first)


def _weak_zero(first):
    return _isolated(0, first)


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("weak_one", [True, False])
def test_differential_eye_height_and_width(first, weak_one):
    A = 0.2
    k = _weak_one(first) if weak_one else _weak_zero(first)
    weak = 0.6 * A if weak_one else -0.6 * A
    t, v = nrz(levels_with_weak(BITS, k, A, -A, weak), T_END)
    e = eye.differential_eye(t, v, T0, UI, BITS, DELAYS)
    assert e.height == pytest.approx(0.6 * A, rel=0.01)          # the weak bit sets it
    assert e.width_ui == pytest.approx((UI - 2 * JIT) / UI, abs=0.01)   # 0.84 UI
    assert LAG + JIT < e.centre_delay < LAG + UI - JIT
    assert e.centre_delay == pytest.approx(LAG + UI / 2, abs=2e-12)
    assert e.threshold == 0.0


def test_inverted_signal_is_closed():
    A = 0.2
    t, v = nrz([A if b else -A for b in BITS], T_END)
    e = eye.differential_eye(t, -v, T0, UI, BITS, DELAYS)
    assert e.height < 0
    assert e.width_ui == 0.0


@pytest.mark.parametrize("first", [True, False])
def test_single_ended_eye_centre_and_height(first):
    hi, lo = 0.7, 0.3
    k = _weak_one(first)
    t, v = nrz(levels_with_weak(BITS, k, hi, lo, 0.62), T_END)
    e = eye.single_ended_eye(t, v, T0, UI, BITS, DELAYS)
    assert e.height == pytest.approx((0.62 - 0.3) / 2, rel=0.01)
    assert e.threshold == pytest.approx((0.62 + 0.3) / 2, abs=0.005)
    dec = eye.decide(t, v, T0, UI, len(BITS), e.centre_delay, e.threshold)
    assert prbs.count_errors(BITS, dec) == 0
    # sampled on the edge instead, the sampler errs
    dec = eye.decide(t, v, T0, UI, len(BITS), LAG, e.threshold)
    assert prbs.count_errors(BITS, dec) > 0


@pytest.mark.parametrize("wide_first", [True, False])
def test_widest_span_in_both_orders(wide_first):
    narrow = [-1, 1, 1, 1, -1]          # 3 open points
    wide = [-1, 1, 1, 1, 1, 1, 1, -1]   # 6 open points
    m = np.array((wide + narrow) if wide_first else (narrow + wide), dtype=float)
    d = np.arange(m.size) * 1.0
    a, b = eye.widest_open_span(d, m)
    assert b - a == pytest.approx(6.0)  # 5 grid steps plus half a step at each interpolated end
    start = 0 if wide_first else len(narrow)
    assert a == pytest.approx(start + 0.5)


def test_worst_bit_in_both_orders():
    # a record with two weak bits of unequal margin, swapped: the height is the smaller each time
    bits = [1, 0] * 20
    for order in ((0.05, 0.1), (0.1, 0.05)):
        lv = [0.2 if b else -0.2 for b in bits]
        lv[4], lv[30] = order
        t = np.arange(0, 60 * UI, STEP)
        v = np.interp(t, T0 + np.arange(len(bits)) * UI + UI / 2, lv)
        e = eye.differential_eye(t, v, T0, UI, bits, np.arange(0, UI, STEP))
        assert e.height == pytest.approx(0.05, abs=0.002)


def test_out_of_record_sampling_fails():
    t, v = nrz([0.2 if b else -0.2 for b in BITS], T0 + 50 * UI)
    with pytest.raises(ValueError, match="outside"):
        eye.differential_eye(t, v, T0, UI, BITS, DELAYS)


def test_bad_inputs_fail():
    t = np.arange(0, 100) * STEP
    with pytest.raises(ValueError):
        eye.differential_eye(t, np.zeros(99), 0, UI, [1, 0], [0.0])
    with pytest.raises(ValueError):
        eye.differential_eye(t, np.zeros(100), 0, UI, [1, 2], [0.0])
    v = np.zeros(100)
    v[3] = np.inf
    with pytest.raises(ValueError):
        eye.sample(t, v, np.array([1e-12]))


def test_rising_edges():
    t = np.arange(0, 1001) * STEP
    v = np.where((t % 250e-12) < 125e-12, 0.0, 0.7)
    e = eye.rising_edges(t, v, 0.35)
    assert len(e) == 4
    assert e[0] == pytest.approx(124.5e-12, abs=1e-12)


def test_mean_centre_survives_one_bad_bit():
    hi, lo = 0.7, 0.3
    lv = [hi if b else lo for b in BITS]
    k = _weak_one(False)
    lv[k] = lo                                   # a one received as a zero: the eye is closed
    t, v = nrz(lv, T_END)
    e = eye.single_ended_eye(t, v, T0, UI, BITS, DELAYS)
    assert e.width_ui == 0.0
    d, thr = eye.mean_centre(t, v, T0, UI, BITS, DELAYS)
    assert LAG + JIT < d < LAG + UI - JIT
    assert thr == pytest.approx(0.5, abs=0.01)
    dec = eye.decide(t, v, T0, UI, len(BITS), d, thr)
    assert prbs.count_errors(BITS, dec) == 1


# ---- margins at given instants ------------------------------------------------------------------
def _square(bits, t_end, lag=LAG, tr=TR, hi=0.2, lo=-0.2):
    knots_t, knots_v = [0.0], [hi if bits[0] else lo]
    for k in range(1, len(bits)):
        tb = T0 + lag + k * UI
        knots_t += [tb - tr / 2, tb + tr / 2]
        knots_v += [knots_v[-1], hi if bits[k] else lo]
    t = np.arange(0.0, t_end, STEP)
    return t, np.interp(t, knots_t, knots_v)


def test_instant_margins_known_answer():
    bits = BITS[:40]
    t, v = _square(bits, T0 + LAG + 45 * UI)
    centre = T0 + LAG + np.arange(40) * UI + UI / 2
    m = eye.instant_margins(t, v, centre + 20e-12, bits, 0.0, UI)
    # 20 ps late: 82.5 ps to the left edge's zero, 42.5 ps to the right one's
    assert m.left == pytest.approx(82.5e-12, abs=0.1e-12)
    assert m.right == pytest.approx(42.5e-12, abs=0.1e-12)
    assert m.voltage == pytest.approx(0.2)
    # a bit with no change either side within the span keeps the whole span
    assert m.left_each.max() == pytest.approx(UI)


@pytest.mark.parametrize("k", [13, 37])    # isolated bits (both neighbours opposite)
def test_instant_margins_worst_bit_either_end(k):
    bits = BITS[:40]
    t, v = _square(bits, T0 + LAG + 45 * UI)
    inst = T0 + LAG + np.arange(40) * UI + UI / 2
    inst[k] += 30e-12                   # one late instant
    m = eye.instant_margins(t, v, inst, bits, 0.0, UI)
    assert bits[k] != bits[k + 1] and bits[k] != bits[k - 1]
    assert m.right == pytest.approx(32.5e-12, abs=0.1e-12) and m.right_bit == k
    assert m.left_each[k] == pytest.approx(92.5e-12, abs=0.1e-12)
    assert m.left == pytest.approx(62.5e-12, abs=0.1e-12)


def test_instant_margins_wrong_side_and_threshold():
    bits = BITS[:40]
    t, v = _square(bits, T0 + LAG + 45 * UI)
    centre = T0 + LAG + np.arange(40) * UI + UI / 2
    flipped = list(bits)
    flipped[5] ^= 1
    m = eye.instant_margins(t, v, centre, flipped, 0.0, UI)
    assert m.voltage == pytest.approx(-0.2) and m.voltage_bit == 5
    assert m.left_each[5] == 0.0 and m.right_each[5] == 0.0 and m.left == 0.0
    m = eye.instant_margins(t, v, centre, bits, 0.05, UI)
    assert m.voltage == pytest.approx(0.15) and bits[m.voltage_bit] == 1


def test_instant_margins_bad_input():
    bits = BITS[:40]
    t, v = _square(bits, T0 + LAG + 45 * UI)
    centre = T0 + LAG + np.arange(40) * UI + UI / 2
    with pytest.raises(ValueError, match="instants"):
        eye.instant_margins(t, v, centre[:-1], bits, 0.0, UI)
    with pytest.raises(ValueError, match="outside"):
        eye.instant_margins(t, v, centre + 10 * UI, bits, 0.0, UI)
    v2 = v.copy()
    v2[100] = np.nan
    with pytest.raises(ValueError, match="finite"):
        eye.instant_margins(t, v2, centre, bits, 0.0, UI)
